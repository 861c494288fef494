Design review
=============

The architecture was reviewed before any circuit existed, by reviewers who saw only the
specification and the architecture and worked concrete failing cases through it. A second reading
of both added cases 1 to 5 below. After the first whole converter landed, a review of its netlists,
benches and logs found C1 to C12, a review of the revised architecture found R1 to R5, and later offset runs found C13. This table keeps each serious finding, what was changed,
and the test or run that now covers it. A finding marked *not covered yet* has no test in this
tree, and the reason is given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1
     - serious
     - Top-plate parasitics shrink the full scale, FS = vref Ca / (Ca + Ctop). Codes near full
       scale then sit 3 to 10 LSB off an ideal drawn from vref although the converter is right.
     - FS and the LSB come from a weight run of adc_core with every block attached. Ctop is held
       under 2 % of Ca, and the gain error against vref is a datasheet figure.
     - dc bench: weight run, then every code judged against that FS (figures full_scale_mv and
       gain_error_pct).
   * - O2
     - serious
     - With a noiseless comparator and N = 1 the count is 0 or 18, the injection toggles by about
       1 LSB, and model and transistors can part by up to 3 LSB after a few conversions.
     - Each DC input starts from reset and runs three conversions. Error and counts are judged on
       every conversion, model agreement on the first two.
     - dc bench for error and counts, and for model agreement (model_diff_lsb, the model with
       noise off on the same inputs, weights, table and nominal trip points, first two codes of
       each input).
   * - O3
     - serious
     - A literal 1 mV input measures the offset. Half the mismatch samples then decide fast the
       wrong way, and some sit near metastability.
     - The trip point is found by bisection for each sample. Trip plus and minus 1 mV is applied at
       both ends of the common-mode trajectory, the sign is checked and the slower case printed.
     - comparator_delay, at every corner and in the 40-sample run at slow.
   * - L1
     - serious
     - Even 10 fF of Ctop moves a code at 0.9 FS by 1.2 LSB (same root as O1).
     - As O1. The four DC inputs are named in the bench, one of them at 0.9 FS.
     - dc bench (input full_plus, 460.625 LSB).
   * - L2
     - serious
     - The extracted comparator has a systematic offset that a fixed 1 mV input can swamp.
     - Bisection in every delay run, schematic and extracted.
     - comparator_delay in both configurations, on the extracted comparator
       (signoff/comparator.toml, and signoff/adc.toml through the comparator's layout key).
   * - L3
     - serious
     - A bench at slow or fast using the committed typical table maps counts with the wrong sigma.
       A model noise-off switch that zeroes the table with the noise hides this.
     - Every bench that runs the sequencer builds its own table in its run folder, from the sigma
       it measures in the same run at the same corner. The committed table serves synthesis and
       Icarus only.
     - dc, loop and model benches (noise run, table, then conversions). residue_table tests (sigma
       off by two, reversed count, malformed record). The model's noise switch zeroes only its draws
       (tests/test_model.py runs it noise-off with the table in use).
   * - B1
     - serious
     - From 0.54 to 0.81 V at slow the first-stage gain falls, so the latch offset moves the input
       offset by about 1 LSB over the trials. That is a bit-weight error beyond what the estimate
       absorbs.
     - Offset shift held to sigma 0.5 mV, latch offset sigma about 3 mV, first-stage gain at least
       6 at the high end. The offset bench prints the shift.
     - comparator_offset (offset_mv and the signed shifts) with our rows offset_shift_highest and
       offset_shift_final. The model bench takes each mismatch seed's trip points at the start,
       highest and final common modes and interpolates them at every comparison. The shift is met
       since the second stage's revision (see C10). make model-figures at 44791cc showed the cost
       of a large one on the previous comparator: seed 8, whose trip point rose by 1.68 mV, had
       0.61 LSB of INL, and 0.12 LSB with its trip point held. At 315055a the worst INL is
       0.230 LSB (seed 4).
   * - B2
     - serious
     - Offset found by slow ramps takes 40 to 90 CPU minutes over 120 mismatch runs.
     - Trip points by bisection in the offset and delay benches.
     - CI log of each bench's run time (tools/cpu_report.py). In the CI run of 9ef99e0 the 120
       offset runs (40 samples at tt, slow and fast) took 2838 s of wall time together on 8 busy
       cores, and none took more than 55 s.
   * - B3
     - serious
     - DAC unit mismatch of 0.43 % per Cu is not shaped. A model with nominal weights would claim
       linearity it lacks.
     - The model runs 10 fixed unit-mismatch seeds with the kit's cmim sigma and prints the worst.
     - model bench: ten seeds, each array drawn from the kit's cap_cmim coefficient read from the
       kit's model file, at every corner. The worst seed limits SFDR to 76.1 dB at tt in the CI run of 57d15f6 (stretch row,
       missed). make model-figures at 315055a: DAC-alone INL at most 0.181 LSB and DNL 0.273 LSB over the ten
       seeds.
   * - B4
     - serious
     - Injection gain has little margin: 3.5 dB in the behavioural loop against the 3 dB row.
     - Comparator noise 1.2 to 2.0 mV and offset shift 0.5 mV kept as hard budgets.
     - model bench, row injection_gain at every corner: 3.03, 2.86 and 2.82 dB at tt, slow and fast
       in the CI run of 57d15f6. *Still missed* at slow and fast, on the comparator noise under its
       floor and the worst seed's DAC mismatch (design notes); it stands in signoff/pending.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - The chip carries only the typical table, yet each corner is judged with its own. At the
       fast corner sigma is about 0.47 LSB, and the typical table reads the bin-centre count as
       0.9 LSB, so the injection gain could fall to about 1 dB.
     - The model must also run at every corner with the synthesised typical table, and the SNDR
       and gain rows take the worse result. If that misses, corner tables are synthesised and
       chosen by static pins.
     - model bench: every seed runs with the corner's table and with the committed typical table,
       and sndr_db and sndr_gain_db take the worse. At this comparator's sigma the two tables are
       equal at every corner.
   * - 2
     - serious
     - The conversion from .noise to sigma was undefined. A held bias point read as output noise
       over DC gain gives half the true rms, and a factor of 2 passes every row.
     - The .noise spectrum of the pinned first stage, referred to the input by its low-frequency
       gain, is averaged over a boxcar of the integration time T measured in a transient at the same
       corner and common mode (a white density S gives S / 2T). The gate resistors filter their own
       noise, so the spectrum is not white.
     - comparator_noise and benches/noise_sigma.py, whose tests hold a white and a one-pole spectrum
       to their closed forms, catch a factor of 2 in T or S, and run a resistor into a capacitor in
       ngspice.
   * - 3
     - serious
     - A full-scale step moves every group together and only charges the top-plate parasitic, so
       a driver twice too weak still passes. Bit 9 alone charges 256 Cu through the other 256 Cu.
     - dac_settling also steps bit 9 alone from its start state and prints the worse error.
     - dac_settling (error_fs_lsb, error_msb_lsb, error_lsb), with a project row at every corner.
   * - 4
     - serious
     - The comparator resets right after the capture edge, and a routed clock tree reaching the
       flop 0.4 ns late captures the reset level.
     - The comparator's output stage holds the decision through reset, until the next evaluation
       decides, so the capture edge can be late by almost half a clock period.
     - comparator_delay prints hold_ns, the time from the capture edge until a next evaluation
       100 mV on the other side of the trip point turns the output, and the row capture_hold of our
       configuration holds it to at least 0.5 ns. In the stock flow, cmp_outp and cmp_outn carry
       input delays from the cmp_clk output, measured on the extracted comparator at slow and fast
       (make comparator-delays), and the routed sequencer is timed with its clock tree
       (sequencer_flow: 0.288 ns at slow and 0.122 ns at fast, the worse of setup and hold, and no router
       violation).
   * - 5
     - serious
     - Comparator rows that bind after extraction can pass on the schematic.
     - A klayout.db script for the comparator core and a configuration of kind analog that
       repeats its rows on the extracted netlist.
     - layout/comparator.py and signoff/comparator.toml (kind analog): DRC, LVS and the extracted
       decision time, SIGNOFF PASS. signoff/adc.toml simulates the extracted comparator.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - C1
     - serious
     - All four dc inputs landed in even codes, so every count was 0 and est was 0 at tt and fast.
       A sequencer that never counts a one passed both dc rows.
     - Two inputs in odd codes (zero_minus, msb_minus, 18 ones) and two in even. Counts are judged
       against the comparator's trip point at the final common mode, found on the same netlist in
       the same run. The analog error read from the top plates is printed.
     - dc bench: dc_count, and our rows dc_odd_codes and dc_injection (at least one non-zero
       injection at every corner). Figures trip_mv and ideal_dac_residue_error_lsb.
   * - C2
     - serious
     - The injection was measured on plus and minus one quarter step only, against the decoded
       code. A wrong tap or swapped injp and injn passed.
     - A deck steps every code from -4 to +4 from its start state. The loop bench checks each
       injected code against the estimate N conversions earlier, sign included.
     - injection_steps at every corner (our row injection_steps), and loop (our row injection_tap
       at tt), with unit tests that plant a wrong tap and swapped sides into a golden log.
   * - C3
     - serious
     - sample stayed high through reset, so the boot capacitors never charged, and the startup
       bench measured the supply ramp.
     - The sequencer holds sample low in reset and parks its counter in the last cycle, so the
       first edge after release starts a full track phase. The startup deck counts from power-up,
       with the clock held as in reset, and measures the drive against the instantaneous supply.
       One run has the input near vref at fast.
     - startup at every corner (row startup).
   * - C4
     - serious
     - At fast the delay node swung from -0.52 to +1.91 V, and the pull-down cascode saw 1.98 V
       across it while conducting.
     - The switch, follow, hold and cascode devices sit in isolated p-wells, and the delay stage is
       loaded instead of long.
     - sampler_stress at every corner: our rows sampler_terminal_voltage (at most 1.65 V, the
       rating of the thin-oxide devices) and track_time_constant.
   * - C5
     - minor
     - dac_settling held the inputs at 0 V, where the open switch leaks most, and read droop as
       settling.
     - Inputs at vref/2, droop printed apart.
     - dac_settling (error_lsb, droop_lsb), rows dac_settling and dac_settling_corners.
   * - C6
     - serious
     - hold_ns was the length of the window, two measures failed in every run, and the latch's
       .nodeset did not take.
     - A third evaluation 100 mV on the other side of the trip point follows, and hold_ns runs to
       the output's real turn. The dead measures are gone. The benches hold the latch with .ic
       through the operating point, which takes where the nodeset did not.
     - comparator_delay (our row capture_hold), and the 40-sample offset run at fast, which now
       completes every sample.
   * - C7
     - minor
     - The committed typical table could go stale against the table the typical run builds.
     - The dc bench compares them.
     - dc at tt: figure table_differences, our row committed_table.
   * - C8
     - minor
     - test_first_edge_from_log built its times with the code's own formula.
     - A golden log from an Icarus run of the sequencer, with the true start of cycle 0 from the
       testbench's clock.
     - tests/test_measure.py on tests/cases/sequencer_run, regenerated and compared by make check.
   * - C9
     - serious
     - Comparator noise was 2.7 times under its floor (0.376 mV at slow), because the gain and the
       integrating node were too large for the pair's own noise.
     - rhigh resistors in series with the gates, whose RC is near the integration time, and a
       biased current-source tail. The bench averages the spectrum over the window (second reading,
       case 2). A 0.49 um2 pair reached 1.03 mV at slow on the schematic but 12.8 mV of offset at tt
       once drawn. The revised second stage freed offset margin, and the pair is now 1/0.5 um.
     - comparator_noise at every corner, extracted: 0.81, 0.88 and 0.90 mV at slow, tt and fast
       (CI run of 57d15f6). *Still missed*; it stands in signoff/pending with four recorded attempts and
       the bound that ties the noise to the offset (design notes).
   * - C10
     - serious
     - offset_shift took the sigma of a range, which is never negative, and ran at 27 C only.
     - Two signed shifts (highest less start, final less start), the sigma of each, at every
       corner. The offset is also judged at slow and fast over the same 40 seeds.
     - comparator_offset: our rows offset_shift_highest, offset_shift_final and
       comparator_offset_corners, 40 samples, extracted. The offset is 6.5, 6.3 and 6.2 mV at slow,
       tt and fast, the highest shift 0.41, 0.31 and 0.45 mV and the final shift 0.32, 0.20 and
       0.24 mV (CI run of 57d15f6), all met since the latch PMOS, hold devices and bias were revised
       (design notes). The model bench takes each seed's trip points into its SNDR rows.
   * - C11
     - serious
     - The table's end counts, half a count in, bias the estimate, and the best bound depends on
       sigma.
     - The model chooses the bound by an in-loop figure, pinned by a test.
     - model bench: both bounds' tables, the model run with each, the smaller rms error of the
       estimate against the residue kept (figures bound_half_count_lsb and bound_mean_residue_lsb).
       At this comparator's sigma both round to the same table at every corner. tests/test_model.py
       holds known end entries (2 and 3 quarters at 0.455 mV, 5 at 2.0 mV).
   * - C12
     - serious
     - 0.1 fF between firstp and firstn is about 1 mV of offset, latch PMOS mismatch is divided
       only by the gain, and benches probe inner nets by name.
     - A cross-quad pair with dummies, mirrored integrating and latch nodes, labels on probed nets,
       and an extraction check of the matched nets.
     - make layout-check in CI: firstp and firstn 5.3 aF apart, latchp and latchn 10.4 aF apart on
       the extraction (limit 20 aF). signoff/comparator.toml: DRC, LVS and the extracted decision
       time at its corners, SIGNOFF PASS. The benches of signoff/adc.toml simulate the extracted
       comparator. The layout's planted fault (a substrate tap left out) is caught by kit_rules.
   * - C13
     - minor
     - The documented offset sigma is one draw of 40 seeds. Mismatch is drawn in instance order,
       and other draws come close to the 10 mV limit.
     - Documents say one draw, with no margin.
     - *Not covered yet*: no bench varies the draw.

Review of the revised architecture
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A gate resistor alone cannot reach the floor with the 2 um2 pair (0.71 mV at slow in total).
     - A smaller pair and the resistor's RC near the integration time, measured with noise and
       offset together. Noise devices that would have reached the 1.2 mV aim at slow joined the top
       plates through their common-mode resistors and were dropped. The resistor's noise is bounded
       by kT/C of the gate, under a quarter of the pair's own offset, so the offset was put first
       (design notes).
     - comparator_noise and comparator_offset at every corner, extracted. The offset rows are met,
       the noise is *still missed* (see C9).
   * - R2
     - serious
     - A triode tail lets the pair's current follow the common-mode step, and nominal trip points
       show no shift.
     - A biased current-source tail, and signed shifts per mismatch seed.
     - comparator_offset, signed shifts at every corner, met (see C10). The tail still runs out of
       headroom at the start common mode at slow, so a capacitor on the tail's bias, a flatter bias
       current and a takeover level that stays high keep the second stage's share from moving. The
       model bench takes each seed's own trip points.
   * - R3
     - serious
     - An ABBA pair cannot be mirrored, so firstp and firstn differ by 0.4 to 0.6 fF.
     - A cross-quad pair; the extraction check holds firstp and firstn within 20 aF; dc counts are
       judged against the trip point at the final common mode.
     - The cross-quad is drawn (layout/comparator.py), and make layout-check holds firstp and
       firstn to 3.9 aF in CI. The dc bench's count check against the trip point at the final
       common mode runs at every corner (row dc_count).
   * - R4
     - serious
     - Least rms error of one count picks the worse end bound.
     - The bound is chosen by an in-loop figure and pinned by a test.
     - As C11.
   * - R5
     - minor
     - The timing row read as if the estimate took 17 firings.
     - The row says the 18th firing is counted at the last edge of cycle 29 and pushed at edge 0.
     - dc with odd-code inputs (18 ones counted). sequencer_bench asserts that the injection of
       each conversion is the estimate exactly N conversions earlier, for N = 1, 6, 0 and 12, and
       fails a run in which tap N and tap N + 1 cannot be told apart. The planted fault
       injection_tap_late (tap N + 1) is caught.
