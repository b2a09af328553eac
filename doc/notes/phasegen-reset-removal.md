# ENA was released inside the counter's removal window

ENA rises about 0.5 ns after the CLK rise that clocks the synchroniser, and it first reset every flip-flop, including the wait counter on the same edge. The kit's Liberty gives dfrtp_1 a removal time of 0.68 ns at ss, -40 C, 1.60 V, so the release came too soon for the counter. The transistor runs still counted eight periods, but a reset released that close to the edge is a timing violation that the flow would report, and the count could come out one short on silicon. A copy of ENA retimed to the CLK fall (ena_fall) now resets the rising-edge registers, and ENA resets only the falling-edge ones, so each release is half a period from its clock edge.

Shown by the removal_rising table of sky130_fd_sc_hd__dfrtp_1 in sky130_fd_sc_hd__ss_n40C_1v60.lib, set against ena_rise_s from `signoff sim signoff/sugar_lift.toml phases --corner ss_cold`.
