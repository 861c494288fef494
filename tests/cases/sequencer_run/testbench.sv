// Sequencer with a behavioural DAC and comparator, to write the golden log sequencer.log
`timescale 1ns/1ps

module testbench;

    // clock and reset, read by the unit tests as well
    localparam real CLOCK_PERIOD_NS = 1000.0 / 60.0;
    localparam real FIRST_EDGE_NS = 10.0;
    localparam real RELEASE_NS = 40.0;

    localparam int N_DELAY = 6;
    localparam int CONVERSIONS = 16;
    localparam real AMPLITUDE_LSB = 400.0;
    localparam real SIGNAL_MHZ = 0.331;
    localparam real NOISE_LSB = 0.3;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic outp = 1'b0;
    logic outn = 1'b1;
    logic [27:0] controls;

    // A table of its own, so the golden log does not follow the committed typical one
    // (sigma 0.455 mV, LSB 2.3176 mV: -2, -1 x 4, 0 x 9, +1 x 4, +2).
    sequencer_cosim #(.RESIDUE_TABLE(95'h082108400000000001fffffe)) dut (
        .in({clk, rst_n, outp, outn, 4'(N_DELAY)}), .out(controls));

    wire       sample = controls[27];
    wire [9:1] ctlp = controls[25:17];
    wire [9:1] ctln = controls[16:8];
    wire [4:1] injp = controls[7:4];
    wire [4:1] injn = controls[3:0];

    // Each edge waits for its own absolute time, so the 1 ps rounding of a half period never adds up.
    // Rising edge k lies at FIRST_EDGE_NS + k CLOCK_PERIOD_NS.
    initial
        for (int half = 0; ; half++) begin
            #(FIRST_EDGE_NS + half * CLOCK_PERIOD_NS / 2 - $realtime);
            clk = (half % 2 == 0);
        end

    initial begin
        #(RELEASE_NS);
        rst_n = 1'b1;
    end

    // input held on the top plates when the sampler opens
    real held;

    always @(negedge sample)
        held = AMPLITUDE_LSB * $sin(2.0 * PI * SIGNAL_MHZ * 1e-3 * $realtime);

    // Top-plate differential in LSB: a bottom plate on vrefp lifts its side by its weight, and
    // each injection unit on vrefn lowers its side by a quarter.
    function automatic real differential();
        real value = held;
        for (int bit_index = 1; bit_index <= 9; bit_index++)
            value += (2.0 ** (bit_index - 1)) * (real'(ctlp[bit_index]) - real'(ctln[bit_index]));
        for (int unit = 1; unit <= 4; unit++)
            value += 0.25 * (real'(!injn[unit]) - real'(!injp[unit]));
        return value;
    endfunction

    // comparator, deciding 0.3 ns into each evaluation half
    integer seed = 7;

    always @(negedge clk) begin
        #0.3;
        outp = (differential() + NOISE_LSB * $dist_normal(seed, 0, 1000) / 1000.0) > 0.0;
        outn = !outp;
    end

    // stop once CONVERSIONS conversions are logged, each at the end of cycle 1 of the next
    initial begin
        #(RELEASE_NS + (CONVERSIONS * 30 + 6) * CLOCK_PERIOD_NS);
        $finish;
    end

endmodule
