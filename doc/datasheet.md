# bitresidue-sar datasheet

bitresidue-sar is a fully differential 10-bit SAR ADC at 2 MS/s whose residue is shaped by
1 - z^-N. After the ten bit trials the comparator fires 18 more times on the residue held on the
DAC top plates, the count of ones is mapped to a residue estimate in quarter LSB, and the estimate
is injected N conversions later through a section of four quarter-unit capacitors. With N = 6 the
shaping has its zero at fs/6, the centre of the 79 kHz signal band.

This is a first cut. The comparator core is drawn (see Comparator layout below), and the other
blocks are not. The Performance table comes from schematic runs made before the comparator was
drawn, with junction areas and estimated wire loads. The real-number model, which carries SNDR and
SFDR, is not built yet.

## Ports

| Port | Direction | Description |
| --- | --- | --- |
| vinp, vinn | in | input, common mode vref/2, full scale about +-vref differential (FS below) |
| vrefp, vrefn | in | DAC references, vrefp = vref (equal to vdd), vrefn = 0 V |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| clk | in | 60 MHz, 30 cycles a conversion |
| rst_n | in | asynchronous assert, released on a clock edge; clears the delay line |
| n_delay[3:0] | in | static N, 1 to 8; 0 turns injection off, 9 to 15 act as 8 |
| dout[9:0], dout_valid | out | offset-binary code, valid for one clock after each conversion |
| est[3:0], ones[4:0] | out | last estimate (signed quarter LSB) and firing count, for test |

## Timing

| Cycles | Action |
| --- | --- |
| 0 to 1.5 | track (25 ns); bottom plates return to their start state; estimate of the last conversion formed |
| 1 | code, estimate and count registered, dout_valid high for one clock, estimate pushed into the delay line |
| 2 | injection code from delay tap N applied |
| 2.5 to 11.5 | ten trials, one per cycle in the low half of clk; each decision moves the next bit at the following rising edge |
| 12.5 to 29.5 | eighteen firings on the residue |

The comparator holds each decision in a set-reset latch until the next evaluation decides, so the
decision stays valid for the whole reset half after the capture edge. The bench measures that hold
up to the moment a next evaluation 100 mV on the other side of the trip point turns the output
(hold_ns below).

## Performance

All figures are from the schematic, at the corners named (tt: 1.2 V, 27 C; slow: ss, 1.08 V,
-40 C; fast: ff, 1.32 V, 85 C, with the kit's resistor and capacitor corners). The dc, loop,
injection_steps and comparator_delay rows come from single-corner `signoff sim` runs of the current
benches, the others from the CI run of `signoff run signoff/adc.toml` on the first cut. A blank
cell was not run.

| Quantity | tt | slow | fast | Limit | Source |
| --- | --- | --- | --- | --- | --- |
| full scale FS, differential | 1186.6 mV | 1068.9 mV | 1303.9 mV | | dc, weight run |
| gain error against vref | -1.12 % | -1.03 % | -1.22 % | | dc, weight run |
| LSB, FS / 512 | 2.318 mV | 2.088 mV | 2.547 mV | | dc, weight run |
| DC error, four inputs, three conversions each | 0.125 LSB | 0.125 LSB | | at most 2 LSB | dc |
| count errors against the trip point | 0 | 0 | | 0 | dc |
| comparator trip point at the firing common mode | -0.013 mV | -0.0007 mV | | | dc |
| residue against an ideal DAC, worst | 0.070 LSB | 0.125 LSB | | | dc |
| conversions injecting a non-zero code | 0 | 8 | | at least 1 | dc |
| estimation error | 0.278 LSB rms | | | at most 0.5 LSB rms | loop |
| injection error | 0.0033 LSB | | | at most 0.125 LSB | loop |
| injection codes other than the estimate N earlier | 0 | | | 0 | loop |
| supply plus reference current | 16.0 uA | | | at most 60 uA | loop |
| injection step error, codes -4 to +4 | 0.0009 LSB | 0.0028 LSB | 0.0054 LSB | at most 0.125 LSB | injection_steps |
| bootstrap start-up | 1 sample | 1 sample | 1 sample | at most 2 | startup |
| comparator decision time, 1 mV past trip | 1.89 ns | 2.40 ns | 1.63 ns | at most 5 ns | comparator_delay |
| decision time, worst of 40 mismatch samples | | 2.53 ns | | at most 5 ns | comparator_delay |
| decision held after the capture edge | 9.20 ns | 9.42 ns | 9.09 ns | at least 0.5 ns | comparator_delay |
| comparator noise, input-referred | 0.455 mV | 0.376 mV | 0.551 mV | 1.0 to 3.0 mV, missed | comparator_noise |
| comparator offset, sigma of 40 samples | 5.2 mV | | | at most 10 mV | comparator_offset |
| offset shift over the trajectory, sigma of 40 samples | 0.29 mV | | | at most 0.5 mV | comparator_offset |
| DAC error 7 ns after a driver edge | 0.0115 LSB | 0.0033 LSB | 0.171 LSB | at most 0.5 LSB | dac_settling |

The noise is an estimate from .noise on the first stage, held at its mid-integration point at the
firing common mode: sigma squared is the white input-referred density divided by twice the
integration time measured in a transient at the same corner, because ngspice has no periodic noise
analysis and its devices are silent in transient. The loop bench's noise source is sized from it.
At fast the floating top plate drifts by about 4.5 uV/ns after the full-scale step (0.09 mV over the
last 20 ns of the reading), which over the 93 ns from the 7 ns point to the settled reading accounts
for the 0.17 LSB. The bench drives that plate to 1.3 V above a 0 V input, so the off sampler switch
sees its largest drain voltage there.

The injection steps follow the capacitor corner. Code +4 moves the top plates by 1.0009 LSB at tt,
0.9973 LSB at slow and 1.0054 LSB at fast, because the kit's corners scale the area term of
cap_cmim only and the quarter units carry a larger perimeter share than Cu. The residue that the dc
bench reads on the top plates differs from an ideal DAC's by up to 0.070 LSB at tt and 0.125 LSB at
slow, always with the sign opposite to the input's and about as large at 256 LSB as at 460 LSB.
Its cause is not known yet. At tt no dc conversion injects anything, because with the low comparator
noise every count of 0 or 18 maps to an estimate of 0.

The band-pass SNDR, the injection gain, SFDR and the model's agreement with the transistors need
the real-number model, which is not built yet.

## Comparator layout

The comparator core is 32.0 x 59.4 um (1899 um2), drawn by layout/comparator.py from the kit's
PCells. The resistor bank takes the lower half: the two gate resistors, each between two dummies,
stand under the input pair as mirror images, with the bleed device upright between them and the bias
resistor (four straight 25 um pieces in series) on the left. Above it come the tail row, the input
pair as a cross-quad with dummies at both ends, the second stage with the clock buffer, and the
set-reset latch with the output drivers. Every row is a mirror image about the vertical axis, apart
from the tail row and xtop on the axis, so firstp/firstn, latchp/latchn and state/stateb are mirror
images. latchp/latchn and
state/stateb cross on the axis as twisted pairs. The kit's DRC deck finds no error, LVS matches, and
tools/kit_rules.py finds no LU.b or wide-metal violation.

The extraction (`make layout-check`) puts 3.56 fF of wiring on firstp and firstn (1.3 aF apart) and
9.93 fF on latchp and latchn (13 aF apart), against a limit of 20 aF. The clock nets carry 11 to 23
fF, the gate nodes 4.9 fF.

| Quantity | tt | slow | fast | Limit | Run |
| --- | --- | --- | --- | --- | --- |
| decision time, extracted | 2.96 ns | 4.43 ns | 2.16 ns | at most 5 ns | comparator_delay |
| decision time, schematic without wire loads | 1.44 ns | 2.11 ns | 1.10 ns | | comparator_delay |
| noise, extracted | 0.86 mV | 0.74 mV | 0.97 mV | 1.0 to 3.0 mV, missed | comparator_noise |
| noise, schematic without wire loads | 1.20 mV | 1.05 mV | 1.33 mV | | comparator_noise |
| nominal trip point, extracted | -0.14 mV | -0.15 mV | -0.12 mV | | comparator_offset |
| nominal trip point, schematic without wire loads | -0.013 mV | -0.0007 mV | 0.011 mV | | comparator_offset |

Each figure is from one `signoff sim signoff/adc.toml BENCH --corner CORNER --samples 0 -j 1` run,
extracted or with `--schematic`, on the same sources. The wiring roughly doubles the decision time
and takes the noise below its floor at every corner; the design notes say where the noise goes.

![Comparator layout](plots/comparator_layout.png)

The picture is written by `make layout-plot` (tools/layout_plot.py) from the built GDS.

## Plots

![Top-plate differential through one conversion](plots/conversion_tt.png)

The top plates through the first conversion of the dc bench's input nearest zero at typical:
the ten trials halve the differential each cycle, and the 18 firings then read the held residue.

![Estimate against the residue](plots/estimate_tt.png)

The loop bench at typical: each conversion's estimate against the residue read on the top plates
just before the firings, measured from the bin centre. With the comparator's low noise (0.455 mV,
about 0.2 LSB) the counts saturate within about 0.4 LSB of the threshold, so most estimates come out
as zero and the injection is rarely used. This is why the specification puts a floor of 1.0 mV on
the comparator's noise, and it is the main open item of this cut.

Both plots are written by tools/datasheet_plots.py from the CI run's folders.
