// ngspice d_cosim wrapper of the sequencer, one input and one output vector
`timescale 1ns/1ps

module sequencer_cosim #(
    parameter logic [94:0] RESIDUE_TABLE = `RESIDUE_TABLE_TYPICAL,
    parameter real OUTPUT_DELAY_NS = 0.25
) (
    input  logic [7:0]  in,
    output logic [27:0] out
);

    logic       sample, cmp_clk, dout_valid;
    logic [9:1] ctlp, ctln;
    logic [4:1] injp, injn;
    logic [9:0] dout;
    logic [3:0] est;
    logic [4:0] ones;

    sequencer #(.RESIDUE_TABLE(RESIDUE_TABLE)) dut (
        .clk(in[7]), .rst_n(in[6]), .cmp_outp(in[5]), .cmp_outn(in[4]), .n_delay(in[3:0]),
        .sample(sample), .cmp_clk(cmp_clk), .ctlp(ctlp), .ctln(ctln), .injp(injp), .injn(injn),
        .dout(dout), .dout_valid(dout_valid), .est(est), .ones(ones)
    );

    // clock-to-output delay of the synthesised logic
    assign #(OUTPUT_DELAY_NS) out = {sample, cmp_clk, ctlp, ctln, injp, injn};

    // conversion log for the benches, in the simulator's working folder
    integer log_file;
    initial log_file = $fopen("sequencer.log", "w");

    always @(posedge in[7]) begin
        if (dut.cmp_enable && (in[5] !== ~in[4] || $isunknown(in[5:4])))
            $fdisplay(log_file, "unknown %0.3f outp=%b outn=%b", $realtime, in[5], in[4]);
        if (dout_valid)
            $fdisplay(log_file, "conversion %0.3f dout=%0d est=%0d ones=%0d", $realtime, dout, $signed(est), ones);
        if (dut.cycle == 5'd2)
            $fdisplay(log_file, "inject %0.3f injp=%b injn=%b", $realtime, injp, injn);
        $fflush(log_file);
    end

endmodule
