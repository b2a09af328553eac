# Clock gates on the enable sequence did not cut the run cost

We stopped the clocks of the synchroniser, the wait counter, ena_fall, wait_fall and the flag once each can no longer change, expecting fewer time points as well as less current. The current fell by 1.6 uA at tt (17.95 to 16.38 uA for the phase generator alone in a 20-period regulation window), but the iterations did not move (18 437 against 18 427) and neither did the accepted points (2 569 against 2 565). The stopped flip-flops switched at the same instants as clk_buf, the tracking delay chain and the phase gates, so they added devices to evaluate but no time points of their own. A whole-macro regulate run at tt and 50 uA went from 48 099 to 47 404 iterations with the same 6 465 accepted points. The run cost must therefore come down in the tracking delay, where each delay cell adds its own edge to every period.

A smaller clock buffer (clkbuf_2 for clkbuf_4, and clkinv_1 for clkinv_2) now that clk_buf drives six pins instead of fourteen saved a further 0.27 uA in the same window (16.10 uA). It is not taken, because clk_buf also drives the tracking delay, whose timing would move.

Shown by a scratch copy of benches/phases.sp with the phase generator on its own supply, run by `signoff sim` on a scratch configuration at tt, ss_cold and ff_hot before and after the change (the page Phase generator, section Supply current and simulation cost, gives the pattern and every figure), and by `signoff sim signoff/sugar_lift.toml regulate --corner tt --at iload=50u -j 1` before and after.
