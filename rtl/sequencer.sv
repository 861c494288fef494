// Sequencer for the band-pass SAR converter.
//
// A conversion is 30 clock cycles: the sampler tracks for 1.5 cycles, the injection code is applied,
// ten trials run the bidirectional single-side search, and 18 more firings count the ones left by the
// residue. The count is mapped through the residue table, moved to the centre of the final code bin,
// clipped and pushed into an eight-deep delay line whose tap N becomes the injection code of the next
// conversion. The comparator is clocked by a gated copy of the low half of clk, and every decision is
// taken at the following rising edge of clk.

`timescale 1ns/1ps

`include "residue_table.svh"

module sequencer #(
    // 19 signed 5-bit entries in quarter LSB, entry k at [5k+4:5k]
    parameter logic [94:0] RESIDUE_TABLE = `RESIDUE_TABLE_TYPICAL
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_outp,
    input  logic       cmp_outn,
    input  logic [3:0] n_delay,
    output logic       sample,
    output logic       cmp_clk,
    output logic [9:1] ctlp,
    output logic [9:1] ctln,
    output logic [4:1] injp,
    output logic [4:1] injn,
    output logic [9:0] dout,
    output logic       dout_valid,
    output logic [3:0] est,
    output logic [4:0] ones
);

    // cycle numbers of the timing table
    localparam int LAST_CYCLE   = 29;
    localparam int INJECT_CYCLE = 2;
    localparam int FIRST_TRIAL  = 2;
    localparam int LAST_TRIAL   = 11;

    // bit 9 is an up bit (starts on vrefn), bit 8 a down bit (starts on vrefp), and so on
    localparam logic [9:1] START = 9'b010101010;

    logic [4:0] cycle;
    logic       track;
    logic       track_closed;
    logic       cmp_enable;
    logic [9:0] code;
    logic [4:0] count;
    logic       begun;
    logic       primed;
    logic signed [3:0] delay_line [0:7];

    // cmp_outn only balances the comparator's load; the latch keeps the pair complementary
    wire decision = cmp_outp;

    // reset, asserted asynchronously and released on a clock edge
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // cycle counter
    // Reset parks the counter in the last cycle, so the first edge after release starts a full
    // track phase while the sampler has been holding, and the boot capacitors charging, since power-up.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)
            cycle <= 5'(LAST_CYCLE);
        else
            cycle <= (cycle == LAST_CYCLE) ? 5'd0 : cycle + 5'd1;

    // sampling window, cycles 0 to 1.5
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)
            track <= 1'b0;
        else
            track <= (cycle == LAST_CYCLE) || (cycle == 5'd0);

    always_ff @(negedge clk or negedge run_n)
        if (!run_n)
            track_closed <= 1'b0;
        else
            track_closed <= (cycle == 5'd1);

    assign sample = track & ~track_closed;

    // comparator clock, high in the low half of cycles 2 to 29
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)
            cmp_enable <= 1'b0;
        else
            cmp_enable <= (cycle >= FIRST_TRIAL - 1) && (cycle < LAST_CYCLE);

    // The kit's clock gate latches its enable while its clock input is low and has no reset, so
    // run_n also holds that input low. Reset then stops cmp_clk at once and cmp_clk stays known
    // from power-up, as with the plain gate cmp_enable & ~clk.
    wire gate_clock = ~clk & run_n;

    sequencer_clock_gate comparator_gate (.clk(gate_clock), .enable(cmp_enable), .gated(cmp_clk));

    // trials and bottom plates
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            code <= '0;
            ctlp <= START;
            ctln <= START;
        end else if (cycle == LAST_CYCLE) begin
            ctlp <= START;
            ctln <= START;
        end else if (cycle >= FIRST_TRIAL && cycle <= LAST_TRIAL) begin
            code[LAST_TRIAL - cycle] <= decision;
            // after a decision the higher side moves down or the lower side moves up
            if (cycle < LAST_TRIAL) begin
                ctlp[LAST_TRIAL - cycle] <= ~decision;
                ctln[LAST_TRIAL - cycle] <= decision;
            end
        end

    // residue firings
    always_ff @(posedge clk or negedge run_n)
        if (!run_n)
            count <= '0;
        else if (cycle == INJECT_CYCLE)
            count <= '0;
        else if (cycle > LAST_TRIAL)
            count <= count + {4'd0, decision};

    // first full conversion
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            begun <= 1'b0;
            primed <= 1'b0;
        end else begin
            if (cycle == 5'd0)
                begun <= 1'b1;
            if (cycle == LAST_CYCLE && begun)
                primed <= 1'b1;
        end

    // estimate, moved to the bin centre and clipped
    wire signed [4:0] table_entry = RESIDUE_TABLE[5 * count +: 5];
    wire signed [5:0] centred = code[0] ? table_entry - 6'sd2 : table_entry + 6'sd2;
    wire signed [3:0] estimate = (centred > 6'sd4) ? 4'sd4 : (centred < -6'sd4) ? -4'sd4 : 4'(centred);

    // output register and delay line, cycle 0 of the next conversion
    wire publish = primed && (cycle == 5'd0);

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            dout <= '0;
            dout_valid <= 1'b0;
            est <= '0;
            ones <= '0;
            for (int tap = 0; tap < 8; tap++)
                delay_line[tap] <= '0;
        end else begin
            dout_valid <= publish;
            if (publish) begin
                dout <= code;
                est <= estimate;
                ones <= count;
                delay_line[0] <= estimate;
                for (int tap = 1; tap < 8; tap++)
                    delay_line[tap] <= delay_line[tap - 1];
            end
        end

    // injection code from tap N
    logic [3:0] taps;
    logic signed [3:0] inject;

    always_comb begin
        taps = (n_delay > 4'd8) ? 4'd8 : n_delay;
        inject = (taps == 4'd0) ? 4'sd0 : delay_line[taps - 4'd1];
    end

    // +k moves k quarter units of the n side to vrefn, -k k units of the p side
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            injp <= '1;
            injn <= '1;
        end else if (cycle == LAST_CYCLE) begin
            injp <= '1;
            injn <= '1;
        end else if (cycle == INJECT_CYCLE - 1) begin
            for (int unit = 1; unit <= 4; unit++) begin
                injp[unit] <= !(inject < 0 && unit <= -inject);
                injn[unit] <= !(inject > 0 && unit <= inject);
            end
        end

endmodule

// Clock gate: the kit's latch-based cell in synthesis, and the same latch and AND gate in simulation
module sequencer_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic held;

    always_latch
        if (!clk)
            held = enable;

    assign gated = clk & held;
`endif

endmodule
