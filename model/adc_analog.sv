// Analog part of the converter around the sequencer, in real numbers, on the model's own equations.
//
// The sampled top plates take the same two kT/C draws as adc_model's convert(), and every rising edge
// of cmp_clk takes one decision, so a conversion of 28 comparator clocks draws in the same order as
// convert() does and an adc_model loaded with the same seed sees the same noise.

`timescale 1ns/1ps

module adc_analog #(
    // comparator decision after the cmp_clk edge, well inside the 8.33 ns evaluate half
    parameter real DECISION_NS = 2.0
) (
    input  logic       sample,
    input  logic       cmp_clk,
    input  logic [9:1] ctlp,
    input  logic [9:1] ctln,
    input  logic [4:1] injp,
    input  logic [4:1] injn,
    output logic       cmp_outp,
    output logic       cmp_outn
);

    adc_model model ();

    // differential input in V, set by the testbench
    real vin = 0.0;

    real sampled_p = 0.0;
    real sampled_n = 0.0;
    integer decisions = 0;
    integer unknown_controls = 0;

    logic decision;
    logic last_sample = 1'b0;
    logic last_clock = 1'b0;

    initial begin
        cmp_outp = 1'b0;
        cmp_outn = 1'b1;
    end

    // hold on the falling edge of sample
    // Only a 0 to 1 and 1 to 0 change counts as an edge, so the unknown outputs before reset draw nothing.
    always @(sample) begin
        if (last_sample === 1'b1 && sample === 1'b0) begin
            sampled_p = model.common_start + vin / 2.0 + model.draw(model.sigma_ktc);
            sampled_n = model.common_start - vin / 2.0 + model.draw(model.sigma_ktc);
        end
        last_sample = sample;
    end

    // one decision per rising edge of cmp_clk, on the plates as the controls set them now
    always @(cmp_clk) begin
        if (last_clock === 1'b0 && cmp_clk === 1'b1) begin
            // Icarus 13 can return 1 from $isunknown on a known concatenation, so the parity is used
            if ((^{ctlp, ctln, injp, injn}) === 1'bx)
                unknown_controls++;
            decision = model.decide(sampled_p + model.dac({ctlp, injp}, 1'b0), sampled_n + model.dac({ctln, injn}, 1'b1));
            decisions++;
            cmp_outp <= #(DECISION_NS) decision;
            cmp_outn <= #(DECISION_NS) !decision;
        end
        last_clock = cmp_clk;
    end

endmodule
