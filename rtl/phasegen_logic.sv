// Enable sequence and pulse-skip gate of the phase generator. EN is synchronised to the CLK
// rise into ENA, and an eight-period wait then lets the comparator's decision DEC toggle the
// pump, twice a period in the start-up burst and once after the first low decision. Every
// register is clocked through a kit clock gate, so the sequence registers stop once settled
// and the pump toggles only in periods whose decision reads high.

module phasegen_logic (
    input  logic clk,
    input  logic en,
    input  logic dec,
    output logic ena,
    output logic pha,
    output logic phb
);

    logic clk_n;
    logic gclk_wait, gclk_flag, gclk_fall, gclk_rise;
    logic sync1, ena_fall;
    logic [2:0] count;
    logic wait_done, wait_fall, flag;
    logic gate_fall, gate_rise;
    logic tog_fall, tog_rise, toggled;

    // clock inverter and gates
    // Each sequence gate takes its enable from a register of its own group, which EN low
    // clears, so a re-enable always finds both gates open. The falling-edge gate also stays
    // open until ena_fall is set, because ena_fall is clocked through it: a part powered up
    // with EN high and the flag set would otherwise hold ena_fall low, and the wait with it,
    // for good.
    sky130_fd_sc_hd__clkinv_2 clkinv (.A(clk), .Y(clk_n));
    sky130_fd_sc_hd__dlclkp_1 cgwait (.CLK(clk), .GATE(!wait_done), .GCLK(gclk_wait));
    sky130_fd_sc_hd__dlclkp_1 cgflag (.CLK(clk_n), .GATE(!(flag & ena_fall)), .GCLK(gclk_flag));

    // DEC enters both pump gates straight from the comparator's latch. A register here
    // reaches the gate one edge late and makes the pump fire twice.
    assign gate_fall = dec & wait_done;
    assign gate_rise = dec & wait_fall & !flag;
    sky130_fd_sc_hd__dlclkp_1 cgfall (.CLK(clk_n), .GATE(gate_fall), .GCLK(gclk_fall));
    sky130_fd_sc_hd__dlclkp_1 cgrise (.CLK(clk), .GATE(gate_rise), .GCLK(gclk_rise));

    // enable synchroniser
    always_ff @(posedge gclk_wait or negedge en) begin
        if (!en) begin
            sync1 <= 1'b0;
            ena <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            ena <= sync1;
        end
    end

    // ENA is released inside the removal window of the rising-edge registers, so they are
    // reset by a copy of ENA retimed to the CLK fall.
    always_ff @(posedge gclk_flag or negedge en) begin
        if (!en)
            ena_fall <= 1'b0;
        else
            ena_fall <= ena;
    end

    // enable wait
    always_ff @(posedge gclk_wait or negedge ena_fall) begin
        if (!ena_fall) begin
            count <= 3'd0;
            wait_done <= 1'b0;
        end else if (!wait_done) begin
            count <= count + 3'd1;
            wait_done <= &count;
        end
    end

    // start-up flag and wait state, falling edge
    always_ff @(posedge gclk_flag or negedge ena) begin
        if (!ena) begin
            flag <= 1'b0;
            wait_fall <= 1'b0;
        end else begin
            flag <= flag | (wait_done & !dec);
            wait_fall <= wait_done;
        end
    end

    // pump toggles
    always_ff @(posedge gclk_fall or negedge ena) begin
        if (!ena)
            tog_fall <= 1'b0;
        else
            tog_fall <= !tog_fall;
    end

    always_ff @(posedge gclk_rise or negedge ena_fall) begin
        if (!ena_fall)
            tog_rise <= 1'b0;
        else
            tog_rise <= !tog_rise;
    end

    // pump phases
    // The doubler transfers less charge a toggle on slow phase edges, and the flow would
    // drive them from an and2_1 and a nor2_1, so both are kit and2_4 cells. An and2_2 gave
    // 0.36 ns at the slow corner into the doubler's own pins and their wiring.
    assign toggled = tog_fall ^ tog_rise;
    sky130_fd_sc_hd__and2_4 phadrv (.A(toggled), .B(ena), .X(pha));
    sky130_fd_sc_hd__and2_4 phbdrv (.A(!toggled), .B(ena), .X(phb));

endmodule
