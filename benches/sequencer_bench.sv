// Sequencer with the real-number analog part, checked conversion by conversion against adc_model
`timescale 1ns/1ps

`include "residue_table.svh"

module sequencer_bench;

    localparam real CLOCK_PERIOD_NS = 1000.0 / 60.0;
    localparam real CONVERSION_NS = 30 * CLOCK_PERIOD_NS;
    localparam real FIRST_EDGE_NS = 10.0;
    localparam real RESET_NS = 2.0;
    localparam real RELEASE_NS = 40.0;
    localparam int DECISIONS = 28;
    localparam int DEPTH = 8;
    localparam int MAX_CONVERSIONS = 256;
    localparam int REPORTED_FAILURES = 20;
    localparam logic [94:0] TABLE = `RESIDUE_TABLE_TYPICAL;

    // input tone, 0.331 MHz at 2 MS/s: a little off fs/6, so the residues wander
    localparam real AMPLITUDE_V = 0.7;
    localparam real CYCLES_PER_CONVERSION = 0.1655;
    localparam real PI = 3.14159265358979;

    // checks
    typedef enum int {
        TABLE_ENTRY, RESET_PUBLISH, PUBLISH, UNKNOWN, DOUT, EST, ONES, INJECTION, TAP, TAP_DISTINCT, BOTH_SIGNS,
        KINDS
    } check_kind;

    string names [0:KINDS-1];
    integer checks [0:KINDS-1];
    integer failures [0:KINDS-1];
    integer reported = 0;

    // run settings
    string params;
    integer n_delay, noise, conversions, taps;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic sample, cmp_clk, cmp_outp, cmp_outn, dout_valid;
    logic [9:1] ctlp, ctln;
    logic [4:1] injp, injn;
    logic [9:0] dout;
    logic [3:0] est;
    logic [4:0] ones;

    sequencer #(.RESIDUE_TABLE(TABLE)) dut (
        .clk(clk), .rst_n(rst_n), .cmp_outp(cmp_outp), .cmp_outn(cmp_outn), .n_delay(4'(n_delay)),
        .sample(sample), .cmp_clk(cmp_clk), .ctlp(ctlp), .ctln(ctln), .injp(injp), .injn(injn),
        .dout(dout), .dout_valid(dout_valid), .est(est), .ones(ones)
    );

    adc_analog analog (
        .sample(sample), .cmp_clk(cmp_clk), .ctlp(ctlp), .ctln(ctln), .injp(injp), .injn(injn),
        .cmp_outp(cmp_outp), .cmp_outn(cmp_outn)
    );

    adc_model reference ();

    // per conversion: input, injection code read from the ports, published estimate
    real inputs [0:MAX_CONVERSIONS-1];
    integer injected [0:MAX_CONVERSIONS-1];
    logic injection_known [0:MAX_CONVERSIONS-1];
    integer estimates [0:MAX_CONVERSIONS-1];

    integer started = 0;
    integer held = 0;
    integer published = 0;
    integer early_publishes = 0;
    integer unknown_before = 0;
    logic running = 1'b0;
    logic awaiting_injection = 1'b0;
    logic done = 1'b0;

    task automatic tally(input check_kind kind, input logic passed, input string detail);
        checks[kind]++;
        if (passed !== 1'b1) begin
            failures[kind]++;
            if (reported < REPORTED_FAILURES)
                $display("FAIL %s %s", names[kind], detail);
            reported++;
        end
    endtask

    // clock, each edge at its own absolute time so the rounding of a half period never adds up
    initial
        for (int half = 0; ; half++) begin
            #(FIRST_EDGE_NS + half * CLOCK_PERIOD_NS / 2 - $realtime);
            clk = (half % 2 == 0);
        end

    // settings, parameters, reset
    initial begin
        names[TABLE_ENTRY] = "table";
        names[RESET_PUBLISH] = "reset_publish";
        names[PUBLISH] = "publish";
        names[UNKNOWN] = "unknown";
        names[DOUT] = "dout";
        names[EST] = "est";
        names[ONES] = "ones";
        names[INJECTION] = "injection";
        names[TAP] = "tap";
        names[TAP_DISTINCT] = "tap_distinct";
        names[BOTH_SIGNS] = "both_signs";
        for (int kind = 0; kind < KINDS; kind++) begin
            checks[kind] = 0;
            failures[kind] = 0;
        end

        if (!$value$plusargs("params=%s", params) || !$value$plusargs("n_delay=%d", n_delay)
                || !$value$plusargs("noise=%d", noise) || !$value$plusargs("conversions=%d", conversions))
            $fatal(1, "sequencer_bench: give +params=FILE +n_delay=N +noise=0|1 +conversions=COUNT");
        if (n_delay < 0 || n_delay > 15 || conversions < 1 || conversions > MAX_CONVERSIONS)
            $fatal(1, "sequencer_bench: n_delay or conversions out of range");
        taps = (n_delay > DEPTH) ? DEPTH : n_delay;

        // both models from one file, so their seeds and tables agree
        analog.model.load(params);
        reference.load(params);
        analog.model.noise_on = noise;
        reference.noise_on = noise;
        reference.n_delay = n_delay;

        for (int entry = 0; entry < 19; entry++)
            tally(TABLE_ENTRY, $signed(TABLE[5 * entry +: 5]) == reference.table_quarters[entry],
                  $sformatf("entry %0d: sequencer %0d, parameter file %0d", entry,
                            $signed(TABLE[5 * entry +: 5]), reference.table_quarters[entry]));

        #(RESET_NS);
        rst_n = 1'b0;
        #1 running = 1'b1;
        #(RELEASE_NS - RESET_NS - 1);
        rst_n = 1'b1;
    end

    // input of each conversion, set when its track phase starts
    always @(posedge sample)
        if (running && started < MAX_CONVERSIONS) begin
            inputs[started] = AMPLITUDE_V * $sin(2.0 * PI * CYCLES_PER_CONVERSION * started);
            analog.vin = inputs[started];
            started++;
        end

    // injection code at the first trial, after it was applied at cycle 2
    always @(negedge sample)
        if (running) begin
            held++;
            awaiting_injection = 1'b1;
        end

    always @(posedge cmp_clk)
        if (running && awaiting_injection) begin
            awaiting_injection = 1'b0;
            // unknown bits found by parity, since $isunknown misreads concatenations in Icarus 13
            if (held <= MAX_CONVERSIONS) begin
                injection_known[held - 1] = (^{injp, injn}) !== 1'bx && (injp == 4'hf || injn == 4'hf);
                injected[held - 1] = $countones(~injn) - $countones(~injp);
            end
        end

    // published conversions, read in the low half of the clock that dout_valid is high
    always @(negedge clk)
        if (running && !done) begin
            if (dout_valid !== 1'b0 && dout_valid !== 1'b1) begin
                tally(UNKNOWN, 1'b0, $sformatf("dout_valid unknown at %0.3f ns", $realtime));
            end else if (dout_valid) begin
                if (analog.decisions < DECISIONS)
                    early_publishes++;
                check_conversion();
            end
        end

    task automatic check_conversion;
        integer index, code, model_ones, model_est, model_injected, expected_tap;
        string at;

        index = published;
        at = $sformatf("conversion %0d at %0.3f ns", index, $realtime);

        tally(PUBLISH, analog.decisions == DECISIONS * (index + 1),
              $sformatf("%s: published after %0d decisions, expected %0d", at, analog.decisions,
                        DECISIONS * (index + 1)));
        tally(UNKNOWN, analog.unknown_controls == unknown_before && (^{dout, est, ones}) !== 1'bx,
              $sformatf("%s: unknown controls or outputs", at));
        unknown_before = analog.unknown_controls;

        if (index >= started) begin
            tally(DOUT, 1'b0, $sformatf("%s: published before any input was sampled", at));
            tally(EST, 1'b0, at);
            tally(ONES, 1'b0, at);
            tally(INJECTION, 1'b0, at);
            tally(TAP, 1'b0, at);
            estimates[index] = 0;
        end else begin
            reference.convert(inputs[index], code, model_ones, model_est, model_injected);
            estimates[index] = $signed(est);

            tally(DOUT, dout === 10'(code), $sformatf("%s: dout %0d, model %0d", at, dout, code));
            tally(EST, est === 4'(model_est), $sformatf("%s: est %0d, model %0d", at, $signed(est), model_est));
            tally(ONES, ones === 5'(model_ones), $sformatf("%s: ones %0d, model %0d", at, ones, model_ones));
            tally(INJECTION, injection_known[index] && injected[index] == model_injected,
                  $sformatf("%s: injection code %0d (readable %b), model %0d", at, injected[index],
                            injection_known[index], model_injected));

            // tap N of the published estimates alone, without the model
            expected_tap = (taps == 0 || index < taps) ? 0 : estimates[index - taps];
            tally(TAP, injection_known[index] && injected[index] == expected_tap,
                  $sformatf("%s: injection code %0d, tap %0d holds %0d", at, injected[index], taps, expected_tap));
        end

        published++;
        if (published == conversions)
            finish();
    endtask

    // a run that stalls counts every conversion it never published as failed
    initial begin
        wait (conversions > 0);
        #(RELEASE_NS + (conversions + 4) * CONVERSION_NS);
        if (!done) begin
            for (int kind = PUBLISH; kind <= TAP; kind++)
                for (int missing = published; missing < conversions; missing++)
                    tally(check_kind'(kind), 1'b0, $sformatf("conversion %0d never published", missing));
            finish();
        end
    end

    // end of the run: reset, tap and sign checks over the whole record, then the counts
    task automatic finish;
        integer distinct, positive, negative, total_checks, total_failures;
        string told;

        done = 1'b1;
        tally(RESET_PUBLISH, early_publishes == 0,
              $sformatf("%0d publishes before the first full conversion", early_publishes));

        // Tap N must differ from tap N + 1 somewhere, or a 1 - z^-(N+1) sequencer would pass. With
        // injection off, some estimate must be non-zero, or an injecting sequencer would pass.
        distinct = 0;
        positive = 0;
        negative = 0;
        for (int index = 0; index < published; index++) begin
            if (taps == 0)
                distinct += (estimates[index] != 0);
            else if (index > taps)
                distinct += (estimates[index - taps] != estimates[index - taps - 1]);
            positive += (estimates[index] > 0);
            negative += (estimates[index] < 0);
        end
        tally(TAP_DISTINCT, distinct > 0, "no conversion tells tap N from tap N + 1");
        tally(BOTH_SIGNS, positive > 0 && negative > 0,
              $sformatf("%0d positive and %0d negative estimates", positive, negative));

        told = (taps == 0) ? "non-zero estimates left out" : "where tap N and N + 1 differ";
        $display("record: %0d conversions published, %0d %s, %0d positive and %0d negative estimates", published,
                 distinct, told, positive, negative);
        total_checks = 0;
        total_failures = 0;
        for (int kind = 0; kind < KINDS; kind++) begin
            $display("check %s checks=%0d failures=%0d", names[kind], checks[kind], failures[kind]);
            total_checks += checks[kind];
            total_failures += failures[kind];
        end
        $display("summary checks=%0d failures=%0d", total_checks, total_failures);
        $finish(0);
    endtask

endmodule
