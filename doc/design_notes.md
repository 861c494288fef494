# Design notes

Each design failure met while building the converter, with its cause and the fix. Figures are from
the schematic at the corner named.

## Comparator

**Decision memory from the output latch.** A NOR latch driven straight from the latch outputs loaded
them unequally depending on the held state, and the trip point moved by about 0.9 mV over the
common-mode trajectory with no mismatch at all. Inverters ahead of a NAND latch give equal loads and
removed it.

**Slow start of the first stage.** With the pair's common source floating high during reset, the
current started near 10 % and ramped up, which delayed integration and lengthened the second
stage's current burst. A weak always-on NMOS now keeps the pair near its operating point.

**Gain falling at the high common mode.** With the cascode gate at vdd, the pair and cascode lost
headroom when the latch took over late. The first-stage gain fell 20 to 30 % at vref/2 + vref/4 and
the offset shift exceeded 1 mV. Sizing the second-stage tail against the pull-downs makes the latch
take over earlier, and the gain now stays within about 10 % over the trajectory.

**Second-stage offset of about 10 mV at the input.** Minimum-length latch PMOS carry the tail current
into pull-downs in deep triode before takeover, so their mismatch was magnified. Latch PMOS of
2/0.39 um and pull-downs of 0.3/0.39 um brought it to about 3.5 mV.

**Solver stall in one fast mismatch sample.** The operating point left the output latch balanced,
and its later fall stopped the run with a timestep too small. A `.nodeset` on the latch in each
bench fixed it. In a related case the first bisection step applied exactly zero input and the
symmetric nominal latch stayed balanced for a whole evaluation, so the bisection bracket is now off
centre.

**Noise below its floor (open).** The comparator must be noisy enough to dither the 18 firings, at
least 1.0 mV. The first cut gives 0.38 to 0.55 mV over the corners. For an integrating first stage
sigma^2 is about 4kT gamma / (A C), and this cut has a gain A of about 7 with about 10 fF on the
integrating node. Lowering A raises the second-stage offset and its shift over the trajectory, and
the node cannot go much below 2 fF, so no sizing of this topology was found that meets noise,
offset and shift together. The row stays pending with its figure.

## Sampler

**Hold leakage three times the budget.** A single bootstrapped switch with its gate at vss and one
input near vss leaked 6.5 nA at ff, 85 C, which is 0.30 LSB of droop over the 475 ns hold. A
longer channel leaks more in this kit, and a two-device stack only cut it to 0.6 times. We added a
cross-coupled dummy switch on each top plate, held off and fed from the opposite input, so the
leakage becomes common mode. The nominal droop is now 0.003 LSB, and 8 mismatch samples gave
sigma 0.033 LSB.

**Boot capacitor bottom pushed below vss.** When the bottom-plate ground switch released together
with the pass device, the bootstrap loop floated for a moment and the rising gate pushed the bottom
plate to -0.28 V. The ground release now goes through a 1 um-channel delay stage, so it lasts until
the follow device takes over (-0.08 V).

**Input pulled at the sampling instant.** With the ground switch on the same phase as the gate
pulldown, it pulled the input pin down through the still-on follow device by 6 mV. The late ground
cut this to 2.8 mV.

## Whole-converter benches

**Every clock edge counted twice.** The first conversion runs logged a conversion every 250 ns.
The adc_bridge had a band between in_low and in_high, so the clock crossed 0, x, 1 on each rising
edge, and Icarus treats both 0 to x and x to 1 as rising edges. Clock, reset and the static pins now
cross at a single threshold of vdd/2. The comparator outputs keep the band, so an undecided output
still reaches the sequencer as x and fails the run.

**Operating point failed with the sampler attached.** At the operating point the bootstrap nodes
and the held top plates have no DC path. The configuration sets rshunt to 1 Tohm, which adds 1 pA
per volt to each node, far below the device leakage that the hold budget counts.

**Loop bench too slow for its budget.** The first whole conversion took about 70 s of CPU, which
would put the loop bench over 15 minutes. The transient's step limit had defaulted to the 0.1 ns
print step, and the 28 sequencer outputs each went through a kit buffer (four devices) where an
inverter serves. A 2 ns step limit and inverters brought a conversion to about 55 s. We then tried
reltol 1e-3, which halved the time again and kept the top-plate differential within 0.002 LSB of a
1e-4 run. It was dropped because the comparator then decided a residue of +0.13 mV as negative and
the dc bench counted two count errors, which a 1e-4 run of the same input did not. The benches keep
the configuration's reltol 1e-4, and the loop bench runs 2 warm-up and 12 measured conversions, so
it stays under 15 minutes on one thread.

**Every dc input in an even code.** The first cut's four DC inputs all landed in even codes, so
all 36 conversions counted no ones and every estimate was 0. A sequencer that never counts a one, or
a comparator stuck low after the tenth trial, passed both dc rows. Two inputs now land in odd codes
and two in even ones, and the count must follow the residue's side of the comparator's trip point,
which the bench finds by bisection at the firing common mode on the same netlist (-0.013 mV at tt).
Own rows hold the count of odd codes and of conversions that inject a non-zero code.

**An input 21 uV from its threshold.** In the first choice of the new inputs the one near full
scale sat in an odd code at 3/8 of its bin. At slow the injected quarter moved its ideal residue to
+0.125 LSB, and the top plates' residue error of -0.12 LSB left 0.010 LSB, about 21 uV, above a
trip point of -0.7 uV. The count was still right, but a little kickback would have turned it into
a count error. That residue error always has the input's opposite sign, so the odd codes now take
the two negative inputs and the even codes the positive ones. Every residue then stays at least
0.125 LSB from the trip point at tt and slow.

**A hold time that could not fail.** comparator_delay stopped at 34 ns, before the next
evaluation, and set the time of the lost decision to 34 ns before searching for it. The search
never found anything, so hold_ns was the window length less the capture edge (7.94 ns at slow). The
deck now runs a third evaluation 100 mV on the other side of the trip point, the search starts from
-1 and must land after the capture edge, and the output must end on the new side. The hold is 9.20,
9.42 and 9.09 ns at tt, slow and fast, half a clock period plus the fast decision.

**A timing test that could not fail.** The test of first_edge built its log times with the same
formula that first_edge inverts. It now reads a log that the real sequencer wrote in Icarus
(tests/cases/sequencer_run) and checks the result against the third clock edge after reset release,
taken from the testbench's own constants. The first testbench waited each half period rounded to
1 ps, which drifted by 0.02 ns a conversion, so each edge now waits for its own absolute time.

## DAC

**A failed measure looked like a number.** `if length(x) = 0` on a vector that a failed meas never
created gives only a warning and skips the branch. The dac_settling deck sets a sentinel with `let`
before each measure and tests it afterwards.

**Leakage read as settling at fast.** At 85 C the floating top plate drifts by about 2 nA through
the off reset switch, which dominates the 7 ns error reading. The deck fails if the last 20 ns of a
step move by more than 0.05 LSB, so a drifting plate is never taken as a settling figure.

## Budgets that did not hold

**Cq/Cu at the capacitor corners.** The architecture expected the cap corners to move Cq/Cu by under
0.1 %, because they scale the area term only. The perimeter share of the small Cq is larger, so the
ratio Cu/Cq is 3.9948 at typical, 4.0100 at slow (+0.38 %) and 3.9765 at fast (-0.46 %), read from
the cmim model with the area term scaled by 10 % either way. The injection step moves by about 0.004 LSB, far inside
its 0.125 LSB budget. The injection_steps deck measures a worst step error of 0.0009, 0.0028 and
0.0054 LSB at tt, slow and fast.

**Comparator noise with gain.** The budget asks for 1.2 to 2.0 mV of noise and a first-stage gain of
at least 6 together. With sigma^2 about 4kT gamma / (A C), that needs under about 1.3 fF on the
integrating node, which this kit's devices do not give (see the comparator's noise note above).

## Kit rules on the layout

**Two wide lines hid each other.** tools/kit_rules.py first found no M1.e error between two 1 um
Metal1 lines 0.2 um apart. The wide part of a line shares its edges with the line itself, and with
KLayout's shielding on, those coincident edges shield the facing pair. The script runs its
separation check unshielded. The kit's own deck keeps shielding on and misses the same case, which
a run of its metal1 table on a test layout confirmed, so only our script guards wide-to-wide spacing.

**LU.b in the kit's deck.** The deck flags an N+ area only when no part of it lies within 20 um of a
tie. The layout rules ask that every part does, so a long N+ strip that starts near a tie and runs
30 um past it passes the deck and fails our script. The script also counts a P+ active in PWell as a
tie only where it carries a contact, and measures the Euclidean distance on a 0.1 nm grid.

## Comparator layout

**Cross-coupled nets on two track heights.** The latch nodes first ran on two neighbouring Metal3
tracks, one net a height. Each track then had different neighbours, and the extraction put 59 aF
more on the upper one (the sign followed the height when the two were swapped). The pair now twists
at the axis: each net runs low on its own half and high on the other, and the only difference left
is the short jumper at the crossing, one net on Metal2 and the other on Metal4. latchp and latchn
now differ by about 13 aF, firstp and firstn by about 1 aF.

**Clock nets across the whole cell.** With the clock buffer at one end of the output rows and clke
and clkb on risers at both edges, clke carried 49 fF and clkb 32 fF of wiring, and the extracted
decision time at slow was 5.24 ns against the 5 ns limit. The clock buffer now sits in the
second-stage rows, each device drawn as two mirrored halves in parallel, so clk, clkb and clke stay
in one channel and only clke goes down to the tail switch. With the set devices of the output latch
placed over the set inverters and top on a Metal1 rail behind the pull-ups, the extracted decision
time at slow is 4.43 ns.

**PCell fingers off the grid.** Drawing xtop as two halves gave 0.225 um fingers. The kit's PCell
draws no contacts for a finger under 0.3 um that is no multiple of 10 nm, so LVS found both
halves' strips floating. xtop stays whole, and the layout script now refuses any PCell strip
without contacts.

**A tap that was no connection.** The bleed device's source was tied to a substrate tap by Metal1
only, and LVS refuses a terminal that reaches its net through the substrate. The tap's metal now
has its own pin to the vss track.

**Noise below its floor after extraction (open).** The comparator_noise bench gives 0.86, 0.74 and
0.97 mV at tt, slow and fast on the extracted netlist, against 1.20, 1.05 and 1.33 mV on the
schematic without wire loads, and the limit is at least 1.0 mV. Adding the extracted wiring to the
schematic one group at a time at tt showed where it goes: 4.9 fF on each gate node costs 0.15 mV,
3.6 fF on each integrating node 0.11 mV, the drains 0.06 mV, the latch nodes and common 0.04 mV
each. At slow the schematic is only 0.05 mV above the floor, so the wiring of any drawn layout takes
it below. The noise has to come from the circuit, for example a longer gate resistor, rather than
from a shorter route.
