# Design notes

Each design failure met while building the converter, with its cause and the fix. Figures are from
the schematic at the corner named.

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
would put the 18-conversion loop bench over 15 minutes. Three causes were found. The transient's
step limit defaulted to the 0.1 ns print step, the 28 sequencer outputs each went through a kit
buffer (four devices) where an inverter serves, and reltol 1e-4 doubled the Newton work. With a
2 ns step limit, inverters and reltol 1e-3 in the whole-converter decks, a conversion takes about
23 s. On one conversion the top-plate differential agreed with the reltol 1e-4 run within 0.002 LSB
(median, away from edges), so the looser tolerance costs nothing that the benches measure.

## DAC

**A failed measure looked like a number.** `if length(x) = 0` on a vector that a failed meas never
created gives only a warning and skips the branch. The dac_settling deck sets a sentinel with `let`
before each measure and tests it afterwards.

**Leakage read as settling at fast.** At 85 C the floating top plate drifts by about 2 nA through
the off reset switch, which dominates the 7 ns error reading. The deck fails if the last 20 ns of a
step move by more than 0.05 LSB, so a drifting plate is never taken as a settling figure.
