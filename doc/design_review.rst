Design review
=============

The architecture was reviewed before any circuit existed, by reviewers who saw only the
specification and the architecture and worked concrete failing cases through it. A second reading
of both added cases 1 to 5 below. This table keeps each serious finding, what was changed,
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
     - dc bench for error and counts. Model agreement is *not covered yet*, because the model is
       not built.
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
     - comparator_delay on the schematic. The extracted run is *not covered yet*, because the
       comparator is not drawn.
   * - L3
     - serious
     - A bench at slow or fast using the committed typical table maps counts with the wrong sigma.
       A model noise-off switch that zeroes the table with the noise hides this.
     - Every bench that runs the sequencer builds its own table in its run folder, from the sigma
       it measures in the same run at the same corner. The committed table serves synthesis and
       Icarus only.
     - dc and loop benches (noise run, table, then conversions). residue_table tests (sigma off by
       two, reversed count, malformed record). The model part is *not covered yet*.
   * - B1
     - serious
     - From 0.54 to 0.81 V at slow the first-stage gain falls, so the latch offset moves the input
       offset by about 1 LSB over the trials. That is a bit-weight error beyond what the estimate
       absorbs.
     - Offset shift held to sigma 0.5 mV, latch offset sigma about 3 mV, first-stage gain at least
       6 at the high end. The offset bench prints the shift.
     - comparator_offset (offset_mv, shift_mv) with the row offset_shift of our own configuration.
       The per-trial offset in the model is *not covered yet*.
   * - B2
     - serious
     - Offset found by slow ramps takes 40 to 90 CPU minutes over 120 mismatch runs.
     - Trip points by bisection in the offset and delay benches.
     - CI log of each bench's run time (tools/cpu_report.py). In the last CI run the 40 offset
       samples took 721 s together and no offset run took more than 23 s.
   * - B3
     - serious
     - DAC unit mismatch of 0.43 % per Cu is not shaped. A model with nominal weights would claim
       linearity it lacks.
     - The model runs 10 fixed unit-mismatch seeds with the kit's cmim sigma and prints the worst.
     - *Not covered yet*: the model is not built. The cdac netlist already gives every unit its
       own instance, so each draws its own mismatch.
   * - B4
     - serious
     - Injection gain has little margin: 3.5 dB in the behavioural loop against the 3 dB row.
     - Comparator noise 1.2 to 2.0 mV and offset shift 0.5 mV kept as hard budgets.
     - comparator_noise at every corner and offset_shift. The gain itself needs the model and is
       *not covered yet*.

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
     - *Not covered yet*: the model is not built. The rule stands in the pending list.
   * - 2
     - serious
     - The conversion from .noise to sigma was undefined. A held bias point read as output noise
       over DC gain gives half the true rms, and a factor of 2 passes every row.
     - sigma squared is the white input-referred density from .noise divided by 2T, with T the
       integration time measured in a transient at the same corner and common mode.
     - comparator_noise and its post script, with tests that include a resistor of known noise.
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
       configuration holds it to at least 0.5 ns (9.42 ns at slow).
       Timing cmp_outp and cmp_outn in the flow is *not covered yet*, because the flow is not built.
   * - 5
     - serious
     - Comparator rows that bind after extraction can pass on the schematic.
     - A klayout.db script for the comparator core and a configuration of kind analog that
       repeats its rows on the extracted netlist.
     - *Not covered yet*: nothing is drawn. The rows are listed as pending.
