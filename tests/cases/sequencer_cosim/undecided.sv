// d_cosim wrapper driven with complementary decisions, and with both outputs unknown at one edge
`timescale 1ns/1ps

module undecided;

    localparam real CLOCK_PERIOD_NS = 1000.0 / 60.0;
    localparam real FIRST_EDGE_NS = 10.0;
    localparam real RELEASE_NS = 40.0;

    // rising edge 70 lies in cycle 6 of the third conversion, while the comparator is clocked
    localparam int UNDECIDED_EDGE = 70;
    localparam int LAST_EDGE = 160;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic outp = 1'b0;
    logic outn = 1'b1;
    logic [27:0] controls;

    sequencer_cosim dut (.in({clk, rst_n, outp, outn, 4'd6}), .out(controls));

    initial
        for (int half = 0; half < 2 * LAST_EDGE; half++) begin
            #(FIRST_EDGE_NS + half * CLOCK_PERIOD_NS / 2 - $realtime);
            clk = (half % 2 == 0);
        end

    initial begin
        #(RELEASE_NS);
        rst_n = 1'b1;
    end

    // a new complementary decision 0.3 ns into every low half, both unknown around one edge
    integer seed = 3;

    always @(negedge clk) begin
        #0.3;
        if ($realtime > FIRST_EDGE_NS + (UNDECIDED_EDGE - 1) * CLOCK_PERIOD_NS
            && $realtime < FIRST_EDGE_NS + UNDECIDED_EDGE * CLOCK_PERIOD_NS) begin
            outp = 1'bx;
            outn = 1'bx;
        end else begin
            outp = $random(seed) & 1;
            outn = !outp;
        end
    end

endmodule
