# Phase generator: the flow's clock tree and port buffers

The first pass of the phase generator's logic through the OpenROAD flow, with the platform's defaults, gave 50 cells where the hand-placed netlist had about 30. TritonCTS built three trees (on CLK, on the register branch of CLK and on gclk_wait) out of nine clkbuf_8, added two more clkbuf_8 as delay buffers to balance them, and the resizer put a clkdlybuf4s15_1 on every port, so PHA and PHB would have reached the doubler through a delay cell. The clock nets hold about ten pins within 50 um, so the trees only add supply current on every edge and time points to every period of a whole-macro run. With CTS_BUF_LIST set to clkbuf_2 the count went the wrong way (fourteen clkbuf_2).

We now point TritonCTS at gclk_rise alone (CTS_ARGS = -clk_nets gclk_rise), a net with one pin that it skips, so no tree is built, and set DONT_BUFFER_PORTS. The clocks are still propagated in timing, and the routed netlist meets setup and hold at both corners. The flow's clock-inverter cloning still runs, so clk_buf drives two clkinv_2, one for each falling-edge clock gate.

Shown by `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow PROJECT_ROOT=$PWD finish` with each setting, counting the cells of 6_final.v.
