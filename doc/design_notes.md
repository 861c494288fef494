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

**Solver stall in mismatch samples.** The operating point left the output latch balanced, and its
fall early in the run stopped the transient with a timestep too small. The first cut put a
`.nodeset` on the latch in each bench, which never took: a nodeset is only a first guess, and the
solver still settled the symmetric latch at state = stateb = 0.60 V (comparator_offset, fast,
sample 3 of 40), whose fall at 0.45 ns stopped the run in 2 of 40 fast samples. The benches now hold
the latch with `.ic` through the operating point, and all 40 fast samples run. In a related case
the first bisection step applied exactly zero input and the symmetric nominal latch stayed balanced
for a whole evaluation, so the bisection bracket is off centre.

**Noise below its floor.** The estimator needs at least 1.0 mV of comparator noise to dither the 18
firings. The first cut gave 0.38 to 0.55 mV: for an integrating first stage sigma^2 is about
4kT gamma / (A C), with a gain A of about 7 on a few fF. Lowering A alone raises the second stage's
offset at the input, so we added noise that does not come through the gain. The figures below come
from single-corner runs of the comparator_noise deck (schematic) on candidate netlists, except where
a signoff run is named.

- A rhigh resistor in series with each gate of the 2 um2 pair gave at most 0.82 mV at slow. Its
  noise at the gate is bounded by kT/C of the gate node, and the window average passes only 0.6 to
  0.7 of that when the RC is near the integration time.
- Shrinking the pair to 0.7/0.7 um (7.9 mV of pair offset) with a 30 um resistor and a biased tail
  gives 1.03 mV at slow, 1.17 at tt and 1.30 at fast (`signoff sim signoff/adc.toml
  comparator_noise`, schematic). This was the circuit first drawn. The resistor's part saturates near
  0.85 mV at slow, because a longer resistor adds about 15 aF/kohm to the gate node, and making it
  20 to 80 um long moved the figure by under 5 %.
- Slow sits 3 % above the 1.0 mV floor and under the architecture's 1.2 mV aim. A smaller pair costs
  the offset row, and a gain cut through the second stage (wider xtop, larger hold devices) gave no
  more than 1.02 mV at slow while the offset at fast grew past 13 mV (16 seeds).

**Noise devices that joined the top plates.** Two NMOS with their gates on the input common mode
carried a fixed share of the tail into the integrating nodes and added their shot noise: 1.14, 1.18
and 1.20 mV at slow, tt and fast, with 8.6 to 10.8 mV of offset (16 seeds). The common mode came from
two rhigh resistors between inp and inn, and those resistors joined the two held top plates. The dc
bench at tt then read 470 for an input of -0.625 LSB, and dac_settling stopped at every corner and
crossing, because the held difference decayed with a time constant of about 230 ns. We removed the
devices. Noise devices with a fixed bias current (their own current source, or a replica that sets
their gate from the common source) gave 13 to 20 mV of offset at the same noise, because their share
of the current, and so the gain, no longer tracks the pair's as the common mode moves.

**Offset at fast.** The first-stage gain is lowest at fast (85 C, and about three times the slow bias
current), so the second stage's offset weighs most there. With the hold devices at 0.3/0.39 um, 16
seeds gave 8.3 mV at tt and 13.2 mV at fast. Hold devices of 0.45/0.39 um brought fast to 8.4 mV, and
took the noise at slow to 0.99 mV. We kept the noise then, and the drawn circuit later reversed that
choice (see below).

**Offset shift over the trajectory (met since the current revision).** The signed shifts missed
their 0.5 mV budget until the second stage and bias were revised (see below). Three
attempts are on record, all schematic:

1. First cut, triode tail, 16 seeds at fast: sigma 0.55 mV (highest less start) and 0.51 mV (final
   less start). Its noise was 2.7 times under the floor.
2. Biased current-source tail, gate resistors, 0.49 um2 pair, noise devices, 0.45/0.39 um hold
   devices and a 1.5/0.2 um cascode, 40 samples: 1.27 and 0.57 mV at fast, 0.62 and 0.34 mV at tt, 0.48
   and 0.33 mV at slow. The cascode's share of the shift had been 0.8 mV at tt. This circuit joined the
   top plates (see above) and was dropped.
3. The 0.49 um2 pair with gate resistors, 16 seeds: 0.76 and 0.51 mV at tt, 1.04 and 0.63 mV at fast,
   0.78 and 0.61 mV at slow; drawn and extracted, 1.43 and 0.94 mV at tt over 40 samples.
4. The previous revision (1 um2 pair, larger second stage), 40 samples, extracted: 0.66 and 0.48 mV at
   tt, 0.72 and 0.57 mV at slow, 0.53 and 0.36 mV at fast. Before the gate wiring was shortened the
   same netlist gave 0.56, 0.49 and 0.33 mV (highest less start), so the drawn gate nets, which
   differ by about 56 aF where they cross, may carry part of it.
5. The current revision (strong-inversion latch PMOS, 1/0.5 um hold devices, PMOS bias load),
   40 samples, extracted: 0.31 and 0.20 mV at tt, 0.41 and 0.32 mV at slow, 0.45 and 0.24 mV at
   fast (CI run of 57d15f6), all within the budget.

The cause is headroom at both ends of the trajectory. At slow the start common mode, 0.54 V, leaves
the tail's current source about 50 mV, so the pair's current there is lower than at the top. At fast
the highest common mode, 0.99 V, lifts the common source to about 0.4 to 0.5 V, and the pair nears the
edge of saturation as the integrating nodes fall to the takeover level. Either way the first-stage
gain changes along the trajectory and the second stage's referred offset moves. A remedy needs a
second stage whose offset is much smaller, or a tail and takeover level that track the common mode.
The model bench carries each seed's trip points into the SNDR rows, and the model's linearity run
shows what the shift costs (Model figures, below).

**Noise against offset on the drawn comparator.** Once drawn, the 0.49 um2 pair gave 12.2 mV of
offset at tt over 40 samples (the specification's limit is 10 mV), 20.4 mV at fast, and only 0.74,
0.86 and 0.97 mV of noise at slow, tt and fast (`signoff run signoff/adc.toml`, extracted). The
wiring adds about 4.9 fF to each gate node and 3.6 fF to each integrating node, and the kit's
mismatch model draws a 4 nm width error for each device, not scaled by its area, so the four
half-width devices of the cross-quad carry more current mismatch than two full-width ones.

The gate resistor cannot give both rows at once. Its noise at the gate is at most kT/Cg, while the
pair's offset goes as 3.9 mV um over the square root of its area. With about 6 fF of gate per um2,
sqrt(2kT/Cg) is 1.2 mV over sqrt(WL in um2) and the pair's own offset is 5.5 mV over sqrt(WL), so
the resistor's noise never reaches a quarter of the pair's offset, and less with wiring. A noise floor
of 1.0 mV with a 10 mV offset ceiling leaves no pair size. Raising the tail current shortens the
window and adds noise, but the gain then moves more along the trajectory: 1.5 and 2 times the tail
current raised the noise by 6 to 8 % and took the shift to 1.06 mV at tt and 1.07 mV at fast (16
seeds, schematic with the extracted wiring added as capacitors).

We put the offset first. In the previous revision a 1/1 um pair, a 1.5/0.26 um cascode, 4/0.39 um latch PMOS, 0.8/0.18 um
latch NMOS and 0.55/0.39 um hold devices, with xtop at 0.7 um, give on the extracted comparator
with the shortened gate and integrating wiring (Comparator layout, below), from `signoff sim
signoff/adc.toml BENCH --corner C`:

| Figure | slow | tt | fast |
| --- | --- | --- | --- |
| noise, mV rms | 0.77 | 0.87 | 0.96 |
| offset, mV (40 samples) | 7.0 | 9.0 | 15.6 |
| shift, highest less start, mV | 0.72 | 0.66 | 0.53 |
| shift, final less start, mV | 0.57 | 0.48 | 0.36 |
| decision time, ns (worst of 40) | 4.14 | | |

On the first drawing, with 4.9 fF on each gate node, the same netlist gave 0.65, 0.75 and 0.83 mV
of noise and 4.96 ns of decision at slow. The older 0.49 um2 pair on the shortened wiring gives 0.91,
1.05 and 1.18 mV of noise, but 12.8 mV of offset at tt.

Hold devices of 0.7/0.5 um and latch PMOS of 4/0.5 um held the offset at fast to 8.0 mV, but the
decision at slow took 5.7 ns. A wider xtop (1.6 um) speeds the decision and lets the latch take over
before the first stage has gained, and at fast the offset reached 30 mV (16 seeds). The noise and
the offset at fast stayed in the pending list then. A noise source that is not bounded by kT/C of the gate,
such as a large-area, weakly inverted current source on each integrating node, is the next
candidate; its noise grows with its transconductance and its offset falls with its area, so the
two can be set apart. A hand estimate shows its cost. Its shot noise matches the pair's own only
when it carries about the pair's current, and the 0.83 mV that the 1.2 mV aim still lacks at tt
needs roughly three times that, about 8 uA on each node. The discharge then runs faster, which
lowers the first-stage gain and raises the second stage's offset at the input, and at 2 % current
mismatch (20 um2 in weak inversion) the sources alone would add about 4 mV of offset. Devices of
about 200 um2 each would bring that near 1 mV, which is several times the present core. Such a
source also shortens the integration as it adds noise, so it trades against the second stage's
offset much as a lower gain does (Noise against offset, the bound, below), and we did not build it.

**Second stage and bias, current revision.** Sensitivity runs found the second stage holding the
offset at fast. We shifted one device's threshold by 10 mV with a source in series with its gate
and found the trip point by the offset deck's bisection, on the schematic with the extracted wiring
added as capacitors to ground. One latch PMOS moved the trip point by 6.5, 10.7 and 21 mV at slow,
tt and fast, and one hold device by 2.1, 3.0 and 4.6 mV. The wide 4/0.39 um PMOS ran starved behind
the 0.7 um xtop, close to weak inversion, so each millivolt of its threshold became a large current
error. With a 3 um xtop the latch PMOS carry their own current in strong inversion.

Runs with the kit's mismatch switched off on all but one group of devices (instance parameter
`mm_ok=0`, 16 to 24 samples at fast) then showed the hold devices' share, 6.0 mV of offset and
0.78 mV of shift at 0.55/0.39 um. The kit draws a 4 nm width and a 2 nm length error for each
device whatever its area, so small devices carry more current mismatch than their threshold term
suggests. The hold devices are now 1/0.5 um.

The shift (highest less start) follows the level at which the latch takes over from the hold
devices. A 10 mV threshold shift of one hold device moved the shift by 4.6 mV when the integrating
nodes fell to 0.35 V at fast before takeover, and by 0.44 mV when they stopped at 0.64 V. The 2/0.39 um latch PMOS keep
that level near 0.74 V at fast. A longer or narrower PMOS lowers the level and the shift grows.

More tail current also moved the shift at fast. Halving the tail gave 0.24 mV against 0.41 mV (40
samples, schematic), but the decision at slow then took 5.24 ns. The resistor from vdd set 1.33,
2.41 and 4.25 uA at slow, tt and fast, because both the supply and the resistor's corner push it
the same way. A 0.15/3 um PMOS in triode sets 1.48, 1.89 and 2.33 uA (operating point of the bias
alone), so slow keeps its speed and fast runs on half the current. The tail's drain step also
reached biasn through its gate-drain capacitance and moved it by 12 mV between the start and highest
common modes at fast. A 2/2 um MOS capacitor on biasn holds it, and without it the shift at fast was
0.50 mV against 0.41 mV (40 samples, schematic).

The wider 1/0.5 um pair stays nearer weak inversion, so its gain holds the second stage's offset,
and its 0.5 um2 of gate lets the resistor add more noise. `signoff sim signoff/adc.toml
comparator_noise comparator_offset comparator_delay --corner tt,slow,fast` on the extracted
comparator gave:

| Figure | slow | tt | fast |
| --- | --- | --- | --- |
| noise, mV rms | 0.81 | 0.88 | 0.90 |
| offset, mV (40 samples) | 6.5 | 6.3 | 6.2 |
| shift, highest less start, mV | 0.41 | 0.31 | 0.45 |
| shift, final less start, mV | 0.32 | 0.20 | 0.24 |
| decision time, ns (nominal, worst of 40) | 4.11, 4.31 | 3.12 | 2.73 |

The layout grew to 42 by 54 um, because the bias load sits in the pull-ups' well with an equal gap
at the other end of the row to keep it centred.

The revision costs supply current. A transient of the extracted comparator at tt with 2 mV of input
(a scratch deck, not committed) took 374 fC from the supply over one evaluation half-cycle against
252 fC before, mostly the second stage's current through the wide xtop and the latch PMOS while the
hold devices still conduct. At 28 evaluations a conversion that is 6.8 uA, and the loop bench's
supply current rose from 27.4 to 34.0 uA (CI runs of b8a031d and 57d15f6), against the 60 uA limit.

**Noise against offset, the bound.** The noise row stays missed, and the runs above show why it
cannot be traded back from the offset margin. The pair's own noise goes as 4kT gamma / (A C), where
A is the first-stage gain and C the integrating node, while the second stage's offset reaches the
input divided by A, and its input devices sit on that node, so their offset falls only as
1/sqrt(C). With about 2 fF of cascode drain, reset drain and wiring on each integrating node, 1.2 mV
at slow needs A C near 7 fF, which leaves hold devices of about 1 fF with 17 mV of threshold offset
over a gain of about 3. The gate resistor's share stays under kT/Cg, and a smaller pair buys noise
at a poor rate: going from 0.7 to 0.5 um2 added 0.04 mV of noise at slow and 1 mV of offset at fast
(schematic, 40 samples). The noise row is the fourth attempt on record (the first cut, the gate
resistors on the 0.49 um2 pair, the 1 um2 pair, this revision), and it stays in the pending list with
its best figure.

## Sampler

**Hold leakage three times the budget.** A single bootstrapped switch with its gate at vss and one
input near vss leaked 6.5 nA at ff, 85 C, which is 0.30 LSB of droop over the 475 ns hold. A
longer channel leaks more in this kit, and a two-device stack only cut it to 0.6 times. We added a
cross-coupled dummy switch on each top plate, held off and fed from the opposite input, so the
leakage becomes common mode. The nominal droop is now 0.003 LSB, and 8 mismatch samples gave
sigma 0.033 LSB.

**Boot capacitor bottom pushed below vss.** When the bottom-plate ground switch released together
with the pass device, the bootstrap loop floated for a moment and the rising gate pushed the bottom
plate to -0.28 V. The ground release now goes through a delay stage, so it lasts until the follow
device has nearly taken over. In the sampler_stress deck at fast the bottom plate dips to -0.14 V
(-0.10 V for the first cut's sampler in a trial run of the same deck), which forward-biases no
junction measurably.

**Input pulled at the sampling instant.** With the ground switch on the same phase as the gate
pulldown, it pulled the input pin down through the still-on follow device by 6 mV. The late ground
cut this to 2.8 mV.

**Boot capacitors empty after reset.** In the first cut the sequencer held `sample` high through
reset, so the boot capacitors never charged. The review of the first cut found the boot capacitor at
0.08 V at fast with vinp at 1.30 V, and the first code 105 LSB low. The startup bench had missed
this because it ran the clock through the supply ramp, and its count of 1 was only the supply at
910 ns over its final value. The sequencer now holds `sample` low in reset and parks its counter in
the last cycle, so the boot capacitors charge from power-up and the first edge after release starts
a full track phase. The startup deck clocks the sampler the same way and reads the gate drive
against the supply at the same instant. With the p input 20 mV under vref, the first track phase
already has its full drive within 2.3 % at every corner (0.776 against 0.793 of the supply at
fast), so boost_cycles is 0 at tt, slow and fast.

**Delay node beyond the rails.** The 1 um-channel stage that delays the ground release swung its
output from -0.52 to 1.91 V at fast. The long channels' gate capacitance coupled each input edge
into a node that only one small inverter loaded. A stage with 0.5 um channels, 0.3 and 0.6 um wide,
driving a 7.6 fF cmim gives the same delay (0.34 ns after sample_buf at fast, against 0.35 ns) and
keeps the node between -0.13 and 1.46 V (sampler_stress at fast).

**Gate and drain above the device rating.** With every NMOS bulk on vss, the switch, follow and
hold devices had the whole boosted gate, vin + vdd, between gate and bulk, and the pulldown cascode
had it on its drain. The review of the first cut found 1.98 V from drain to source on the
conducting cascode, and the first cut's sampler gives 2.46 V from gate to bulk on the switch in a
trial run of the sampler_stress deck at fast. The thin-oxide devices are rated for 1.65 V (SG13G2
Process Specification, sections 2.1 to 2.3). The switch, follow and hold devices of each side now
sit in an isolated p-well (the kit's isolbox, the process's iNMOS) tied to the boot capacitor's
bottom plate, which is the input in track and vss in hold. The cascode has its own isolated well on
its source, and grew to 4 um with a 0.26 um discharge device, so that its source stays near
vdd - Vth while it carries the pulldown current. The largest voltage between two terminals of any
sampler device was then 1.49 V at tt and slow (cascode, drain to source) and 1.48 V at fast (switch,
drain to gate as track starts). Without body effect the switch could shrink from 4 to 3 um. It
measured 390 ohm at slow with vin near vref, and the track time constant was 2.23 ns at slow, 1.62
ns at tt and 1.40 ns at fast, inside the 550 ohm and 3 ns budgets. The single cascode later failed
at a corner crossing (pulldown cascode above its rating, below).

The stress figure holds for input steps between samples of up to one amplitude of a full-scale tone
at fs/6, which is what the deck applies. A rail-to-rail step between two samples, which only
full-scale content far outside the band can make, puts 1.85 V from drain to gate for about 0.6 ns as
track starts at fast (trial run). An upward step also forward-biases the switch's drain junction to
its well, by up to 0.40 V for about 0.6 ns at fast. The kit's model carries that junction but not
the vertical NPN of the isolated well, whose collector is the NWell ring on vdd.

The isolated wells hardly move the top plate. The narrower switch and dummy raise the full scale at
tt from 1186.6 to 1186.9 mV (gain error -1.09 % against -1.12 %, dc bench). The hold droop over a
conversion with the inputs 20 mV from the rails is 0.025 LSB at fast in sampler_stress, against
0.035 LSB for the first cut's sampler on the same deck, and dac_settling's droop at fast is 0.0126
LSB against 0.0128 LSB.

**Pulldown cascode above its rating at high supply and slow MOS.** The corner crossings found
1.726 V from drain to source on xcascode_p at ss, 1.32 V, -40 C (ss_wcs_1v32_cold), on the gate
pulldown of a sampling edge, while tt, slow and fast gave at most 1.490 V. With its gate at vdd,
the cascode's source fell to vdd less its Vgs at the pulldown current (0.60 V, a Vgs of 0.72 V)
while its drain, the boosted gate, was still at 2.33 V. Its drop is the gate's lift over vdd plus
that Vgs, so the highest supply and the highest threshold together push it up, and a wider cascode
only trims the Vgs (8 um gave 1.64 V in a trial run). The drop is now split between two cascodes.
The upper one is gated from the boot capacitor's top plate, which stays near the gate until the
pass device lets go, so it drops about its own Vgs. The lower one keeps its 4 um and its gate at
vdd, and drops about vin whatever the thresholds. The upper one's isolated well rises to about 2 V
in track, above vdd, so its NWell ring is on boot_top_p. The discharge device is now 0.13 um long
instead of 0.26 um, since the current no longer needs holding back, and the upper cascode is 8 um
wide so that the gate still falls fast near vss, where its own gate starts only vdd up.

The largest terminal voltage is now 1.349, 1.251 and 1.461 V at tt, slow and fast, and 1.528, 1.194,
1.209 and 1.494 V at the four crossings (`make crossings` on 93a6af7), on the switch from drain to
gate as track starts or on a clock buffer stage. No pulldown device goes above 1.40 V (xcascode_p at
ff_wcs_1v32_hot). The ring loads the boot capacitor and lowers the lift (gate_p 2.38 against 2.42 V
in startup at ss_wcs_1v32_cold), so the track time constant rose to 1.71, 2.39 and 1.45 ns at tt,
slow and fast (from 1.63, 2.23 and 1.40 ns) and is 2.16 ns at ss_bcs_1v08_cold, the worst crossing.
Without the ring it would be 2.20 ns at slow (trial run). The switch measures 442 ohm at slow and
507 ohm at ss_bcs_1v08_cold. The gate reaches vin + 0.4 V within 184 to 228 ps of sample falling at
tt (167 to 190 ps before) and 247 to 296 ps at slow (217 to 244 ps). The pulldown draws more from
the input as it starts, so the pin dips by up to 6.8 mV through its 50 ohm at fast (4.2 mV before),
but the held samples stay within 0.05 mV of a straight line against the input at tt, slow and fast
(0.03 mV before, our own reading of the sampler_stress waveforms). startup still gives 0 cycles at
every corner and crossing, and hold_droop_lsb is 0.025 at fast. All figures are from sampler_stress
and startup on the schematic (build/sampler-check and the crossings run). dac_settling stops at tt,
slow and fast on the comparator's common-mode resistors (Corner crossings, below), with the same
step sizes as before the change (319.065 and 217.144 LSB at tt). With those two resistors opened in
a scratch copy it reads 0.0060, 0.0039 and 0.0061 LSB, and droop_lsb 0.0044, 0.0027 and 0.0044.

**DAC settling read as droop.** The dac_settling deck held both inputs at 0 V, where the open switch
leaks most at fast, and its 7 ns reading of 0.171 LSB there was mostly droop of the floating plate.
The inputs now sit at vref/2, and the plate's movement from 20 to 100 ns after each edge is printed
apart as droop_lsb. The 7 ns reading is 0.018 LSB at tt, 0.013 at slow and 0.020 at fast, and
droop_lsb is 0.012, 0.008 and 0.013. That droop is nearly the same at -40 C and fell to 0.0013 LSB
at slow with the comparator taken off the plates (trial run), so it is a slow tail of the
comparator's input charge rather than switch leakage.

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
the configuration's reltol 1e-4. The repaired sampler (isolated wells) and the comparator's rhigh
resistors raised a conversion to about 106 s of CPU (dc at tt, schematic), and a loop run of 14
conversions took 1122 s. The loop bench now runs 1 warm-up and 6 measured conversions to stay under 15
minutes on one thread, so its tap check sees one conversion six after another.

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
integrating node, which this kit's devices do not give. The noise now comes mostly from the gate
resistors, and the first-stage gain falls below 6 at fast (see the comparator's notes).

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

## Corner crossings

**Top plates leaking through the comparator.** The noise devices' gates took the input common mode
from two rhigh resistors, xmiddlep and xmiddlen, which ran from inp and inn to one node. They joined
the two held top plates through about twice one resistor, so the held differential decayed with a
time constant of about 230 ns at ss_wcs_1v32_cold. dac_settling stopped on its step-size check at
every corner and crossing, and injection_steps missed 0.125 LSB at fast and at the bcs crossings.
With the two resistors opened in a scratch copy, both benches read as before (0.0059 and 0.0055 LSB).
The noise devices and their resistors are gone from the comparator (see the comparator's notes).

**Sampler cascode at high supply and slow MOS (mended).** At ss, 1.32 V, -40 C the pulldown cascode
xcascode_p saw 1.726 V from drain to source on a sampling edge, above the 1.65 V rating, while the
configuration's corners gave at most 1.490 V. A second cascode above it, gated from the boot
capacitor's top plate, now takes the part of the drop that followed the threshold (Sampler, above),
and the crossings run gives 1.528 V there, on the switch from drain to gate as track starts.

## Comparator layout

**Cross-coupled nets on two track heights.** The latch nodes first ran on two neighbouring Metal3
tracks, one net a height. Each track then had different neighbours, and the extraction put 59 aF
more on the upper one (the sign followed the height when the two were swapped). The pair now twists
at the axis: each net runs low on its own half and high on the other, and the only difference left
is the short jumper at the crossing, one net on Metal2 and the other on Metal4. With the layout as
it now stands, latchp and latchn differ by about 10 aF and firstp and firstn by about 4 aF.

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

**Wiring on the gate and integrating nodes.** The first drawn layout put 4.85 fF of wiring on each
gate node, 3.56 fF on firstp and firstn, 6.4 fF on the drains and 8.4 fF on common, and the
extracted noise was 0.86, 0.74 and 0.97 mV at tt, slow and fast against the 1.0 mV floor. Splitting
the nets at their vias and extracting each piece showed where it went. The gate lines ran about
12 um on Metal4 from the resistor bank up through five full-width supply tracks, and every channel
packed its tracks at the least pitch, where Magic's sidewall model gives about 0.18 fF/um between
two neighbours. The layout now keeps that wiring local:

- The pair's rows face their own channels and take their gate contacts on the far end of the poly,
  so the channel between the rows holds nothing but the gate wiring, level with the contacts on
  Metal2. The gate resistors hang right beside the tail and pair rows with their gate end on the
  gate track, about 3.5 um from the nearer gate.
- The drains rise on Metal4 over the upper drain strips and cross as a twisted pair in the lower
  channel; common goes down over the source strips, and the bleed device stands under the switch so
  common reaches it in a straight line.
- The hold device sits beside the cascode with its gate joined to the cascode's drain on Metal2, so
  the integrating node reaches its channel once, and empty tracks keep it, common and the drains
  off their neighbours.

`make layout-check` then gave 1.56 and 1.62 fF on gatep and gaten, 1.70 fF on firstp and firstn,
2.28 and 2.24 fF on the drains and 4.1 fF on common, with the 0.49 um2 pair. The datasheet gives the
figures for the comparator as built.

**Systematic offset from the crossings.** The first cut of that layout had the drains on two
separate tracks, one of them next to common, so drainn carried 0.2 fF more than drainp, and gatep
stepped between its tracks on Metal3 beside the drain risers. The nominal trip point at tt was
0.75 mV on the extracted netlist (comparator_offset, no mismatch), against -0.14 mV before. With the
drains twisted it was 0.22 mV. Stepping gatep on Metal2 and gaten around it on Metal3, with the
drain risers moved off the axis, brought it to -0.001, -0.013 and -0.043 mV at tt, slow and fast.
gatep and gaten still differ by about 56 aF, since mirror images that cross cannot be drawn alike.

**The cascodes' gate stubs unbalanced the latch.** Once the cascodes turned their gate contacts
toward the axis, their vdd stubs passed the latch pair's crossing on its Metal4 side only, and latchp
and latchn differed by 103 aF, over the 20 aF limit. A 2 um gap between the cascodes brought it to
6 aF.

**Dummy gates on the gate tracks.** The pair's dummies first kept their gate Via1, which lands on
the gate tracks once those run over the rows' backs, and LVS found gatep and gaten on vss. A tied
dummy now has no Via1, its gate being joined to both strips on Metal1.

**Gate resistors beside the tail row.** With the resistors 0.7 um from the tail row, the kit's deck
found pSD.b and EXTB.c at the tail row's taps. The script now places them from the PCell's outline,
0.32 um clear of the widest row.

**The bias capacitor moved common's riser.** Adding xbiascap at one end of the tail row shifted the
centred row by half its width, so the switch, and common's Metal4 line rising from the bleed device
under it, came to 0.1 um from a drain line of the pair (the script's own spacing check stopped at
Via3 and Metal4, at x = 1.61 um, then at -1.64 um with the capacitor at the other end). The
capacitor now stands at the left end with a gap of its width at the right end, so the switch keeps
its place. The bias load in the pull-ups' row has the same counterweight.

**Noise below its floor after extraction (open).** With the wiring above and the 0.49 um2 pair, the
comparator_noise bench gave 1.05, 0.91 and 1.18 mV at tt, slow and fast on the extracted netlist (one
`signoff sim` run at each corner), against 1.20, 1.05 and 1.33 mV on the schematic without wire
loads. That pair gave 12.8 mV of offset at tt, so the comparator then took the 1 um2 pair, with 0.87,
0.77 and 0.96 mV. The current revision has a 1/0.5 um pair behind a revised second stage (Comparator,
above). A longer gate resistor does not help: with its RC already past
the integration time, doubling it moved the noise by under 2 % (schematic with the extracted wiring
added as capacitors).

## Operating point of the whole-converter runs on the extracted comparator

Failure: once sign-off read the extracted comparator, the loop bench stopped before its first step
("Transient op failed, timestep too small", every node NaN, the trouble reported in the sampler's
isolated-well diode). The same deck without its noise source, or with the schematic comparator,
found its operating point. One ohm in series with the noise source let the loop run at tt (0.271 LSB
rms of estimation error, 806 s of CPU), but after the comparator was resized the dc bench's
conversion runs failed the same way at tt with no noise source at all.

Cause: the boot capacitors' bottom plates and the isolated p-wells tied to them have no DC path
while the sampler is off, and the gmin and source stepping of the operating point does not converge
on them reliably; which netlist converges is a matter of chance.

Fix: the conversion runs of the dc and loop benches start from rest (`uic`, every node at 0 V with the
supplies on) inside the sequencer's reset. The startup bench shows the bootstrap charged within one
sample after power-up, and the dc bench's first conversion follows a full track phase. With the start from rest the
one-ohm resistor was no longer needed, and the noise source is a bare source again.

## Sequencer bench

The sequencer bench runs rtl/sequencer.sv in Icarus with adc_analog, the analog part in real
numbers on adc_model's own functions, and compares every published conversion with a second
adc_model whose convert() gets the same input. Both models load one parameter file (a typical
corner's figures typed for the test, in tests/cases/sequencer_bench; the model's loader now skips
comment lines starting with #), so they share the table and the seed. The analog part takes the two
kT/C draws when `sample` falls and one comparator draw on each rising edge of cmp_clk, 28 a
conversion, which is the order in which convert() draws. The runs with noise on therefore compare
draw for draw, and a sequencer that clocked the comparator once too often would put the draws out
of step and fail the conversions after it.

The bench runs N = 1, 6, 0 and 12, each with noise off and on, over 32 conversions after reset. For
each conversion it checks dout, est, ones and the injection code read from injp and injn at the
first trial against the model. It also checks that dout_valid comes exactly 28 decisions after the
last one, and, without the model, that the injection code equals the published estimate N
conversions earlier (8 for N = 12, and 0 for N = 0 or before the line has filled). Each run fails if
no conversion tells tap N from tap N + 1, since a 1 - z^-7 sequencer would then pass, and if the
estimates do not take both signs. It also fails if anything publishes before the first full
conversion after reset, or if the sequencer's table differs from the parameter file's. A run of
`signoff sim signoff/adc.toml sequencer_bench --corner tt --samples 0 -j 1` (RTL in Icarus with the
real-number model) gave 1968 checks and 0 failures. With the planted fault, which reads tap N + 1,
applied in a temporary copy, the bench command found 564 failures, none of them in the two N = 0
runs. In temporary copies, swapped
injection sides, a dout_valid without the reset flag and N = 12 clamped to 7 also failed, and so did
an analog part that skipped one kT/C draw, in the runs with noise on only.

**Unknown outputs that were known.** The first run failed the unknown check in every conversion,
although dout, est and ones matched the model under ===. Icarus 13.0 returned 1 from
`$isunknown({dout, est, ones})` on known values, and in a small test the result depended on the
operands and on where the call stood. The bench and adc_analog now compare the reduction XOR of a
concatenation with x, which gave the right answer in every case of that test.

## Model

model/adc_model.sv follows the converter one conversion at a time. The input and the delayed
injection are sampled with a kT/C draw on each plate, and the ten trials move the group steps that
the weight run measured on each side, exactly as the sequencer moves the controls. Every comparison
adds a fresh Gaussian draw of the firing sigma and compares against the trip point at its own
common mode, interpolated between the start, highest and final trip points of one mismatch seed.
The 18 firings count ones on the held residue, and the table, centring, clipping and delay line are
those of the sequencer. The noise switch zeroes the draws and nothing else.

The model bench takes every parameter from its own block runs at the corner: the weight run of
adc_core, the comparator_noise deck, an ac run of the array for the sampled capacitance (4.4 pF a
side, 30.6 uV of kT/C at tt), and the comparator_offset deck with the kit's mismatch libraries and
seeds 1 to 10. Each seed's trip points go with one array drawn from the kit's cap_cmim mismatch
coefficient (1 % over the square root of the area, read from the kit's model file), so the seed
carries both the comparator's shift and the DAC's unit mismatch. For each seed the model runs 64
conversions of warm-up and 8192 of a -1 dBFS sine at 1365/8192 fs (333.25 kHz), with the corner's
table, with the typical table of the chip, and with injection off. SNDR and SFDR are read in the
79 kHz band around fs/6 from an unwindowed FFT of the codes. The bench prints the worst seed and the
worse table, and the gain on that same seed and table.

**Unit mismatch sets the worst seed.** At tt the worst of ten seeds gives 69.8 dB with injection and
66.8 dB without (CI run of 57d15f6). Seed 3 is the worst at tt and fast and seed 4 at slow, and the
worst seed's drawn array limits the SFDR to 76.1 dB at tt (73.7 dB on the previous comparator, whose
trip points moved more along the trajectory). A tone near fs/6 makes the DAC's error pattern
repeat every six samples, so its odd harmonics alias back into the band around fs/6 instead of
spreading over the Nyquist band, and the unshaped DAC error weighs on the band-pass SNDR more than
it would on a low-pass one.

**Injection gain under 3 dB at slow and fast (open).** The model bench gives 3.03, 2.86 and 2.82 dB
at tt, slow and fast on the worst seed (CI run of 57d15f6, extracted comparator, the other blocks
schematic), against 2.60, 2.72 and 2.55 dB on the previous comparator, whose offset shifts were
larger. The injection removes only the part of the residue that the estimate knows.
With 0.88 mV of firing noise, 0.38 LSB, the counts saturate at 0 or 18 for residues more than about
0.8 LSB from the threshold, and the estimate's in-loop error is 0.25 LSB rms at tt. On the previous
comparator the same seed with a larger sigma (and its own table) gave 3.36 dB at 1.2 mV and 4.28 dB
at 1.5 mV, while the band-pass SNDR stayed above 66 dB. The DAC's unit mismatch takes a
further part, because it is not shaped: at fast, the ten seeds redrawn with half the kit's cmim
sigma give 3.27 dB on the worst seed, and with none 3.35 dB (the block runs of one model bench run
at fast, the model rerun by hand). The gain row therefore waits on the comparator noise, which stays
under its floor (Comparator, above), and a larger unit capacitor would add margin once the array is
drawn.

**End counts of the table.** tools/residue_table.py has two bounds for the counts 0 and 18: half a
count inside, and the mean residue within one LSB that gives the count, never inside its
neighbour's entry. The model bench builds both tables at the corner's sigma, runs the model with
each, and keeps the one with the smaller rms error of the estimate against the residue that the
firings see, every conversion included (residues beyond one LSB too). At the sigmas of this
comparator the two bounds round to the same entries (3 quarters for 18 ones at every corner), so
both give 0.248 LSB at tt in the CI run of 57d15f6, and the bench keeps half a count, which is also the committed table's
bound. The bounds part at larger sigma: at 2.0 mV the mean residue is 3.4 quarters and the
neighbour's 5.4, and at 0.455 mV the mean residue gives 3 against 2.

**Agreement with the transistors.** The dc bench runs the model with noise off on its own four
inputs, with its own weight run, table and nominal trip points at the three common modes, and
compares the first two codes of each input. At tt the codes are equal (model_diff_lsb = 0).

**Residue read against the trip point.** The first model bench printed an rms estimate error of
8.8 LSB. The model logged the top-plate residue against the last threshold, while the firings see it
against the comparator's trip point, and a seed's trip point of -19 mV is about 8 LSB. The model now
logs the residue less the trip point at the final common mode.

**Parameter file in Icarus.** The model's first loader chose each parameter with a `case` on the
name it had read, and vvp stopped with an operand width error on the string compare. A task that
took an unpacked real array as a port did not compile either. The loader now compares the name in
an if-chain and reads each value through a small function that fails on an unreadable number.

**The kit's cmim coefficient read twice.** The model bench first searched the whole capacitor
mismatch file for the area coefficient and found two, because cap_rfcmim has its own. It now reads
the coefficient from the cap_cmim subcircuit alone, and fails unless it finds exactly one.

**Model speed.** Icarus took 15 s for 16384 conversions when every comparison summed the thirteen
group steps of each side. The trials now add the step of the group that moves, as the circuit does,
which halved the time, and the record is 8192 conversions. The whole bench takes about 310 to 380 s
of CPU at a corner, most of it in the ten offset runs, which run four at a time.

## Sequencer in the stock flow

flow/sequencer_flow.py runs the kit's stock OpenROAD flow on rtl/sequencer.sv with flow/config.mk,
then times the routed layout in one OpenSTA session for each corner, with that corner's Liberty
alone and the flow's own extraction. The constraints are in flow/constraint.sdc. The clock is
60 MHz, the flow repairs against the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
together, and a 5 % derate (early 0.95, late 1.05) on every cell and net delay is part of the SDC,
so the repairs and the reported slack both include it. rst_n and n_delay are false paths, since the
release of rst_n goes through the two-stage synchroniser and n_delay is static.

cmp_clk leaves the sequencer as a forwarded clock, a generated clock on its output port, and the
comparator's outputs count from its rising edge. The comparator evaluates while cmp_clk is high and
holds its decision until its next evaluation decides, so cmp_outp and cmp_outn change only between
a least and a largest delay after that edge:

| Delay | Value | Derived from |
| --- | --- | --- |
| largest | 4.372 ns | decision at 1 mV past the trip point, 3.974 ns at slow, plus 10 % |
| least | 1.061 ns | response to 100 mV of the opposite sign, 1.327 ns at fast, less 20 % |

Both come from comparator_delay on the extracted comparator (`make comparator-delays`, which runs
signoff/comparator.toml at slow and fast and writes flow/comparator_delays.sdc). The decision is
timed to 90 % of the output swing and the response to half the supply. The 10 % covers mismatch,
since the worst of 40 samples at slow decided in 4.14 ns against 3.98 ns nominal in the CI run of
commit 9ef99e0. The response is the third evaluation that the deck already ran for the hold
measure, now also printed as response_ns. A full-scale first trial decides somewhat faster than
100 mV, which the 20 % covers. After a change to the comparator, the include must be made again.

The clock gate `cmp_enable & ~clk` is now the kit's latch-based gate sg13g2_lgcp_1 in synthesis
(`ifdef SYNTHESIS`), and the same latch and AND gate in simulation. Its clock input is `~clk & run_n`.
The latch has no reset and holds its enable while its clock input is low, so without run_n a reset
in the low half of clk would leave cmp_clk high until the next rising edge, and cmp_clk would be
unknown from power-up until the first one. With run_n, cmp_clk behaves at the ports exactly as the
plain gate did (the golden Icarus log of tests/cases/sequencer_run is unchanged). Yosys in
`make rtl` reads the kit's Liberty as black boxes, because yosys-slang defines SYNTHESIS itself.

The sequencer_flow bench at tt (`signoff sim signoff/adc.toml sequencer_flow --corner tt --samples 0
-j 1`) gave these figures, in 126 s wall and 174 s CPU on two cores:

| Corner | Setup slack | Hold slack | Reported |
| --- | --- | --- | --- |
| slow | 2.255 ns | 0.288 ns | 0.288 ns |
| fast | 3.249 ns | 0.122 ns | 0.122 ns |

The detailed router left no violation. Hold sets both figures, and the worst setup path at slow
runs from cmp_outp into the firing count. The outputs to the analog blocks carry no output delay in
the flow. Read from the same routed layout at slow, the DAC controls reach their ports 1.17 to
1.22 ns after the rising clock edge and cmp_clk rises 0.71 ns after the falling edge, so the DAC
has about 7.8 ns from a control edge, less its drivers' delay, before the comparator is clocked.
The d_cosim wrapper assumes 0.25 ns for both, a window of 8.33 ns.

**Comparator clock latency through the reset register.** The first run defined cmp_clk with
`-divide_by 1 -invert`. OpenSTA then took as its latency a path from clk through the run_n register
and its buffer chain into the gate, 3.64 ns at slow against 0.72 ns through the clock path alone.
The flow saw -0.91 ns on the comparator paths after global routing, spent 89 s in repair and could
not fix it. cmp_clk is now a `-combinational` generated clock, which follows only the clock path
through the gate, and the same layout gave +2.52 ns on that path.

**Flow time.** At 35 % core utilization the flow took 184 s, 93 s of it in detailed routing, where
a few routing regions took most of the time. At 50 % it took 235 s. At 25 % (the setting kept) it
took 151 s on a loaded machine and 126 s in the signoff run above, with the same figures.

## Sequencer reset test

benches/sequencer_reset.sv asserts reset at power-up and three more times while the sequencer runs
from a 5-bit LFSR pattern of complementary decisions: in cycle 6 of a conversion during the trials,
in cycle 20 during the firings (both while cmp_clk is high), and as a 4 ns pulse in the track phase
with no clock edge inside. n_delay is 6, 1, 3 and 15 after the four resets. Every output bit is
sampled 1 ns after each edge of clk and 1 ns after each edge of rst_n, and every unknown bit counts
in unknown_outputs. The same samples give release_errors: until the first full conversion after a
release has ended, the sampler must hold, dout_valid must stay low, and no conversion within the
first N may inject (the delay line is cleared). The run gives 0 and 0.

tests/test_sequencer_reset.py patches a copy of the RTL with two deliberate bugs and runs the bench
on it. With est's reset removed it finds 304 unknown bits, and with the flag that holds back the
first result dropped it finds release errors and no unknown bit.

## Model figures

**No comparator GDS in a fresh tree.** The first model bench run for the datasheet figures stopped
before any simulation, because the comparator has a layout key and build/gds/comparator.gds did not
exist yet. Only `make layout` writes it, so `make model-figures` now depends on that target.

**Model runs given a relative path.** The first figures run failed on its first model run with
"Unable to open input file". model_runner starts vvp inside the run folder, and the compiled model
had been named relative to the project's root. tools/model_figures.py now makes its folders
absolute before it compiles the model.

**Linearity set by the trip point's shift.** With noise off and N = 0, the worst of the ten seeds
(seed 8) gives 0.61 LSB of INL and 0.67 LSB of DNL. Its trip point rises by 1.68 mV (0.72 LSB) from
the start to the highest common mode, so the early and late trials compare against different
thresholds, which acts as a bit-weight error. With the same seed's trip point held at its start
value, the INL falls to 0.12 LSB, and the DAC's unit mismatch alone gives at most 0.20 LSB of INL
and 0.27 LSB of DNL over the ten seeds (`make model-figures` at 44791cc, previous comparator). Once
the revised second stage met the shift rows, `make model-figures` at 315055a gave 0.230 LSB of INL
and 0.297 LSB of DNL at worst (seed 4, whose trip point falls by 0.84 mV), 0.168 LSB of INL for the
same seed with its trip point held, and at most 0.181 LSB from the DAC alone.

**Injection gain that falls with level.** On the model bench's worst seed (seed 3) the injection
gained 2.9 to 4.0 dB from -60 to -10 dBFS, but only 2.5 dB at -1 dBFS (`make model-figures` at
44791cc, previous comparator; 3.20 to 4.16 dB and 2.66 dB at 315055a), the level of the
specification's row, while seed 1 gained 3.6 dB there. Seed 3 had the lowest SFDR of the ten (74.9
dB on the 65536-sample record, against 94.0 dB for seed 1) and the largest DNL of the DAC alone. The
fifth and seventh harmonics of a tone at fs/6 fold back beside it (333.28 and 333.41 kHz, at -75.9
and -81.9 dBFS), and they are the same with and without injection, because the shaping acts on the
residue only. As the harmonics grow with level they take a larger share of the in-band error, so
the gain falls. On that comparator the row at tt therefore missed mostly on this seed's DAC mismatch
rather than on the estimator, whose gain averaged 3.6 dB from -60 to -10 dBFS.

## CI time

The CI run of b6baaf7 took 31 minutes on this machine's 8 cores, with signoff/adc.toml at 1842 s
(1592 s for the benches, 249 s for the four faults). The benches keep every core busy, so the loop
bench, the longest single run (973 s of ngspice CPU), took 1590 s of wall time. We then cut the
largest time step where the figures allow it: the trip-point firings to 100 ps, the delay runs to
50 ps and the DAC settling run to 100 ps. On one core at slow this took the delay deck from 27 to
19 s, the offset deck from 15.5 to 12.5 s and dac_settling from 121 to 33 s, and moved the
decision time by 6 ps, the trip points by under 0.01 mV (the bisection's resolution) and the settling
error by under 0.001 LSB. The CI run of b8a031d, with these steps, took 31 minutes as well
(signoff/adc.toml 1713 s: 1508 s for the benches, 204 s for the faults). The loop bench, 1507 s of
wall time, still sets the length, because the other benches keep every core busy. The CI run of
57d15f6, after the comparator's revision, took 30 minutes from its launch to its end (signoff/adc.toml
1670 s, 242 s of it for the faults), with the loop bench at 1426 s of wall time for 895 s of ngspice
CPU.

