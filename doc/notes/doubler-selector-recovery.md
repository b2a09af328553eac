# The edge selector's clamp drained the well and forward-biased its own drain

The edge selector gate (SELA) was returned to the well by an always-on thick PMOS. After a lone rising edge at ss_cold the cross-coupled selector lost its grip once the rising node had fallen to within a threshold of the other node, and the clamp then recharged SELA from the well, which sagged 0.34 V below the flying node. The clamp's drain is also a p+ diffusion in the well, and SELA is kicked up by about VDD when its plate falls, so that junction was forward-biased by 1.1 to 1.2 V on every toggle. The clamp is now a 20 kOhm res_high_po (w=0.35, l=20), which has no junction, so SELA may swing above the well. Shorter resistors let the selector turn off too early (320 mV at ss_cold for 4 kOhm), longer ones hold it on into the discharge (368 mV for 40 kOhm).

Shown by scratch ngspice runs of the pump bench at ss_cold, with the resistor length swept.
