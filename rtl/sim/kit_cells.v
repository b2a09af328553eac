// Behavioural models of the kit cells that rtl/ instantiates, for simulation only

module sky130_fd_sc_hd__clkinv_2 (input A, output Y);
    assign Y = !A;
endmodule

module sky130_fd_sc_hd__and2_4 (input A, input B, output X);
    assign X = A & B;
endmodule

// Latch transparent while CLK is low, ANDed with CLK
module sky130_fd_sc_hd__dlclkp_1 (input CLK, input GATE, output GCLK);
    reg enable;
    always @(CLK or GATE)
        if (!CLK)
            enable <= GATE;
    assign GCLK = CLK & enable;
endmodule
