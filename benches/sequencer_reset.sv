// Reset test of the sequencer: reset at power-up and three times in mid-run, outputs checked for unknowns
`timescale 1ns/1ps

module sequencer_reset;

    localparam real CLOCK_PERIOD_NS = 1000.0 / 60.0;
    localparam real FIRST_EDGE_NS = 10.0;
    localparam int CYCLES = 30;

    // Every output bit is sampled 1 ns after each edge of clk and 1 ns after each edge of rst_n,
    // power-up's included, to the end of the run, so every register has settled since its last edge.
    localparam real SAMPLE_DELAY_NS = 1.0;

    // the comparator answers this long after cmp_clk rises and holds until its next evaluation
    localparam real DECISION_NS = 3.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] n_delay = 4'd6;
    logic       decision = 1'b0;

    logic       sample, cmp_clk, dout_valid;
    logic [9:1] ctlp, ctln;
    logic [4:1] injp, injn;
    logic [9:0] dout;
    logic [3:0] est;
    logic [4:0] ones;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .cmp_outp(decision), .cmp_outn(~decision), .n_delay(n_delay),
        .sample(sample), .cmp_clk(cmp_clk), .ctlp(ctlp), .ctln(ctln), .injp(injp), .injn(injn),
        .dout(dout), .dout_valid(dout_valid), .est(est), .ones(ones)
    );

    // clock, rising edge k at FIRST_EDGE_NS + k CLOCK_PERIOD_NS
    initial
        for (int half = 0; ; half++) begin
            #(FIRST_EDGE_NS + half * CLOCK_PERIOD_NS / 2 - $realtime);
            clk = (half % 2 == 0);
        end

    function automatic real edge_time(int rising);
        return FIRST_EDGE_NS + rising * CLOCK_PERIOD_NS;
    endfunction

    // decisions from a 5-bit LFSR, one step an evaluation, so the counts and estimates vary
    logic [4:0] pattern = 5'b00001;

    always @(posedge cmp_clk) begin
        pattern <= {pattern[3:0], pattern[4] ^ pattern[2]};
        decision <= #(DECISION_NS) pattern[4];
    end

    // counts, and the first failed samples shown
    localparam int SHOWN = 10;

    int samples = 0;
    int unknown_outputs = 0;
    int release_errors = 0;

    // schedule
    // start is the rising edge that begins the first conversion after the last release: the
    // synchroniser takes two edges, and the counter, parked in its last cycle, wraps at the third.
    int start = 0;
    int injection_free_until = 0;
    int asserted = 0;

    task automatic wait_until(real time_ns);
        #(time_ns - $realtime);
    endtask

    task automatic release_reset(real time_ns);
        int first_edge;
        wait_until(time_ns);
        rst_n = 1'b1;
        first_edge = $rtoi($ceil(($realtime - FIRST_EDGE_NS) / CLOCK_PERIOD_NS));
        start = first_edge + 2;
        // the delay line is cleared, so the first N conversions inject nothing (N = 0 never does)
        injection_free_until = (n_delay == 4'd0) ? 1 << 30
                             : start + CYCLES * ((n_delay > 4'd8) ? 8 : int'(n_delay));
    endtask

    // asserted in cycle `cycle` of conversion `conversion` since the last release, `offset` after its edge
    task automatic assert_reset(int conversion, int cycle, real offset, logic [3:0] next_delay);
        wait_until(edge_time(start + CYCLES * conversion + cycle) + offset);
        rst_n = 1'b0;
        n_delay = next_delay;
        asserted++;
    endtask

    initial begin
        // power-up, N = 6, ten conversions
        // rst_n starts unknown and falls once every process waits on it, so the registers see an edge.
        #0 rst_n = 1'b0;
        asserted = 1;
        release_reset(edge_time(3) + 4.0);

        // in the trials, cycle 6, while the comparator evaluates; N = 1, four conversions
        assert_reset(10, 6, 11.0, 4'd1);
        release_reset(edge_time(start + CYCLES * 10 + 9) + 4.0);

        // in the firings, cycle 20, while the comparator evaluates; N = 3, five conversions
        assert_reset(4, 20, 11.0, 4'd3);
        release_reset(edge_time(start + CYCLES * 4 + 23) + 4.0);

        // a 4 ns pulse in the track phase with no clock edge inside; N = 15 acts as 8, ten conversions
        assert_reset(5, 0, 2.0, 4'd15);
        release_reset($realtime + 4.0);

        wait_until(edge_time(start + CYCLES * 10 + 2));
        $display("summary resets=%0d samples=%0d unknown_outputs=%0d release_errors=%0d",
                 asserted, samples, unknown_outputs, release_errors);
        $finish(0);
    end

    // checks
    wire [47:0] outputs = {sample, cmp_clk, ctlp, ctln, injp, injn, dout, dout_valid, est, ones};

    task automatic check_outputs();
        int unknown = 0;
        int rising = $rtoi($floor(($realtime - FIRST_EDGE_NS) / CLOCK_PERIOD_NS));

        samples++;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        if (unknown > 0 && unknown_outputs < SHOWN)
            $display("unknown %0.3f sample=%b cmp_clk=%b ctlp=%b ctln=%b injp=%b injn=%b dout=%b dout_valid=%b est=%b ones=%b",
                     $realtime, sample, cmp_clk, ctlp, ctln, injp, injn, dout, dout_valid, est, ones);
        unknown_outputs += unknown;

        // In reset and until the first full conversion has ended, the sampler holds, the cleared
        // delay line injects nothing, and no result is published.
        if (!rst_n || rising < start) begin
            if (sample !== 1'b0) begin
                release_errors++;
                $display("release %0.3f sample=%b before the first conversion", $realtime, sample);
            end
        end
        if (!rst_n || rising < start + CYCLES) begin
            if (dout_valid !== 1'b0) begin
                release_errors++;
                $display("release %0.3f dout_valid=%b before the first full conversion", $realtime, dout_valid);
            end
        end
        if (!rst_n || rising < injection_free_until) begin
            if (injp !== 4'b1111 || injn !== 4'b1111) begin
                release_errors++;
                $display("release %0.3f injp=%b injn=%b from the cleared delay line", $realtime, injp, injn);
            end
        end
    endtask

    always @(clk) #(SAMPLE_DELAY_NS) check_outputs();
    always @(rst_n) #(SAMPLE_DELAY_NS) check_outputs();

endmodule
