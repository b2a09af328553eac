# sugar-lift

sugar-lift is a regulated charge-pump doubler, a hard macro for the SkyWater SKY130 process. It makes a 2.80 V rail for a microcontroller's 3 V-class analog peripherals from the 1.62 to 1.98 V core supply, trimmed to ±50 mV with at most 35 mV of ripple, for loads up to 50 uA from -40 to 85 C. A clocked comparator compares a divided copy of the output with the 1.20 V reference once every 20 MHz clock period and lets the doubler make one charge transfer when the output is low (pulse skipping). The comparator cancels its own offset in an offset phase before every tracking phase, so a trim made at one corner holds at every corner.

The whole macro is hand-written SPICE on the kit's devices and simulates in ngspice as transistors, the phase generator included (kit standard cells, simulated from the kit's SPICE).

## Block diagram

```
            VDD                                                VOUT (2.80 V, to 50 uA)
             |                                                   |
   PHA,PHB   v                                                   |
  +------->[ doubler: drivers, 2 x 12 pF Cfly, switches, 700 pF Cout ]
  |                                                              |
  |                                      TRIM[3:0]               |
  |                                         v                    |
  |                      TAP  [ divider: res_high_po string, 16 taps, TG tree, TAP capacitors ]
  |                       |
  |                       v
  |   VREF (1.20 V) --->[ core: comparator + offset-cancellation loop + bias ]
  |                       |  DEC              ^ PHOS, PHL, ENA
  |                       v                   |
  +--------------------[ phasegen: sky130_fd_sc_hd cells ]<--- CLK (20 MHz), EN
```

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | core supply |
| VSS | ground | 0 V | |
| VOUT | output | 2.80 V | regulated rail, 0 to 50 uA |
| VREF | input | 1.20 V | reference, a gate load only |
| CLK | input | 0/VDD, 20 MHz | decision and pump clock |
| EN | input | 0/VDD | asynchronous enable, active high |
| TRIM0..TRIM3 | input | 0/VDD | trim code, static; each higher code lowers VOUT by 18 mV |

## Results

RESULTS_TABLE

## Running it

The whole macro regulating at typical, printing its figures:

    make regulate

The project's tests, which CI runs (CI then runs the whole sign-off):

    make test

Other targets: `make trim` runs the production trim at typical and writes the typical-trim code to trim/typical_trim.spice, and `make signoff` runs the whole sign-off.

## Tools

The project needs the `signoff` command, the sign-off tool installed on the design machines, together with ngspice 45, Tcl 8.6 and the sky130A kit under `$PDK_ROOT`. `signoff run signoff/sugar_lift.toml` simulates every bench at the typical, slow-cold and fast-hot corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file; cells/sugar_lift.spice only wires the blocks |
| benches/ | plain ngspice testbenches, one for each figure group |
| measure/ | Tcl that reads the whole-macro records and gives their figures |
| trim/ | the production trim procedure in Tcl and the generated typical-trim include |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | tests of the project's own measurement and trim code |
| doc/ | the design review table and the design notes |
