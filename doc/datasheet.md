# bitresidue-sar datasheet

bitresidue-sar is a fully differential 10-bit SAR ADC at 2 MS/s whose residue is shaped by
1 - z^-N. After the ten bit trials the comparator fires 18 more times on the residue held on the
DAC top plates, the count of ones is mapped to a residue estimate in quarter LSB, and the estimate
is injected N conversions later through a section of four quarter-unit capacitors. With N = 6 the
shaping has its zero at fs/6, the centre of the 79 kHz signal band.

The comparator core is drawn (see Comparator layout below), and the other blocks are not yet. The
Performance table comes from one CI run with the comparator extracted and the other blocks from
their schematics, with junction areas and estimated wire loads. SNDR, SFDR and linearity come from
the real-number model (model/adc_model.sv), whose parameters are taken from block runs at the same
corner, and each such figure says so.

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

Every figure is from the CI run of commit 57d15f6 on a clean clone (`bash .ci/run`), at the corners
named (tt: 1.2 V, 27 C; slow: ss, 1.08 V, -40 C; fast: ff, 1.32 V, 85 C, with the kit's resistor and
capacitor corners). The comparator is simulated extracted from its drawn core, and the sampler, DAC
and drivers from their schematics. Rows whose source is the model bench come from the real-number
model with those block runs as its parameters, and the sequencer rows from the RTL in Icarus and the
stock flow. A blank cell was not run.

| Quantity | tt | slow | fast | Limit | Margin | Source |
| --- | --- | --- | --- | --- | --- | --- |
| full scale FS, differential | 1187.3 mV | 1069.6 mV | 1304.6 mV | | | dc, weight run |
| gain error against vref | -1.06 % | -0.97 % | -1.17 % | | | dc, weight run |
| DC error, four inputs, three conversions each | 0.125 LSB | 0.125 LSB | 0.125 LSB | at most 2 LSB | 1.875 LSB | dc |
| count errors against the trip point | 0 | 0 | 0 | 0 | met | dc |
| model codes against the transistors, first two conversions | 0 LSB | 0 LSB | 0 LSB | at most 1 LSB | 1 LSB | dc (model, noise off) |
| comparator trip point at the firing common mode | -0.257 mV | -0.184 mV | -0.318 mV | | | dc |
| residue against an ideal DAC, worst | 0.027 LSB | 0.086 LSB | 0.023 LSB | | | dc |
| conversions in an odd code | 6 | 6 | 6 | at least 1 | 5 | dc |
| conversions injecting a non-zero code | 8 | 8 | 8 | at least 1 | 7 | dc |
| estimation error | 0.187 LSB rms | | | at most 0.5 LSB rms | 0.313 LSB | loop |
| injection error | 0.0017 LSB | | | at most 0.125 LSB | 0.123 LSB | loop |
| injection codes other than the estimate N earlier | 0 | | | 0 | met | loop |
| supply plus reference current | 34.0 uA | | | at most 60 uA | 26.0 uA | loop |
| injection step error, codes -4 to +4 | 0.0009 LSB | 0.0029 LSB | 0.0054 LSB | at most 0.125 LSB | 0.120 LSB | injection_steps |
| bootstrap start-up | 0 samples | 0 samples | 0 samples | at most 2 | 2 | startup |
| largest sampler terminal voltage | 1.349 V | 1.251 V | 1.461 V | at most 1.65 V | 0.189 V | sampler_stress |
| sampler track time constant | 1.71 ns | 2.39 ns | 1.45 ns | at most 3 ns | 0.61 ns | sampler_stress |
| comparator decision time, 1 mV past trip | 3.11 ns | 4.11 ns | 2.73 ns | at most 5 ns | 0.89 ns | comparator_delay |
| decision time, worst of 40 mismatch samples | | 4.31 ns | | at most 5 ns | 0.69 ns | comparator_delay |
| decision held after the capture edge | 10.21 ns | 10.67 ns | 10.00 ns | at least 0.5 ns | 9.50 ns | comparator_delay |
| comparator noise, input-referred | 0.879 mV | 0.814 mV | 0.901 mV | 1.0 to 3.0 mV | **missed by 0.186 mV** | comparator_noise |
| comparator offset, sigma of 40 samples | 6.33 mV | 6.51 mV | 6.24 mV | at most 10 mV | not established by one draw | comparator_offset |
| offset shift, highest less start, sigma of 40 | 0.309 mV | 0.410 mV | 0.447 mV | at most 0.5 mV | 0.053 mV | comparator_offset |
| offset shift, final less start, sigma of 40 | 0.196 mV | 0.322 mV | 0.242 mV | at most 0.5 mV | 0.178 mV | comparator_offset |
| DAC error 7 ns after a driver edge | 0.0061 LSB | 0.0048 LSB | 0.0072 LSB | at most 0.5 LSB | 0.493 LSB | dac_settling |
| band-pass SNDR, -1 dBFS, N = 6, worst of ten seeds | 69.84 dB | 69.57 dB | 69.99 dB | at least 62 dB | 7.57 dB | model bench (model) |
| injection gain on the same seed and table | 3.03 dB | 2.86 dB | 2.82 dB | at least 3 dB | 0.03 dB at tt, **missed at slow and fast** | model bench (model) |
| SFDR in the band, worst of ten seeds | 76.1 dB | 75.6 dB | 75.9 dB | stretch, at least 78 dB | **missed (stretch)** | model bench (model) |
| sequencer against the model, N = 1, 6, 0 and 12 | 0 failures of 1968 checks | | | 0 | met | sequencer_bench (RTL in Icarus) |
| unknown outputs after reset | 0 | | | 0 | met | sequencer_reset (RTL in Icarus) |
| results or injections before the first full conversion (own row) | 0 | | | 0 | met | sequencer_reset |
| sequencer slack, worse of setup and hold, 5 % derate | | 0.288 ns | 0.122 ns | at least 0 | 0.122 ns | sequencer_flow (routed, kit Liberty) |
| routed sequencer, router violations | 0 | | | 0 | met | sequencer_flow |

The noise is the .noise output spectrum of the first stage at its mid-integration point, at the
firing common mode, referred to the input by the low-frequency gain and averaged through a boxcar of
the integration time measured in a transient at the same corner. ngspice has no periodic noise
analysis and its devices are silent in transient, so the loop bench's noise source is sized from
this figure. The missed noise row stands in signoff/pending with its attempts.

The offset figures are one fixed draw of 40 seeds. The kit draws each device's mismatch in the order
of the deck's instances, so the same seeds in another deck draw other values. Other draws of this
comparator, extracted, in runs outside the project's benches, give a sigma close to the 10 mV limit.

The injection steps follow the capacitor corner, because the kit's corners scale the area term of
cap_cmim only and the quarter units carry a larger perimeter share than Cu. The residue that the dc
bench reads on the top plates differs from an ideal DAC's by up to 0.086 LSB at slow, always with
the sign opposite to the input's. Its cause is not known yet.

The model bench runs its own weight run, comparator_noise deck, array capacitance and offset
bisection over ten mismatch seeds at each corner, draws each seed's DAC unit mismatch from the kit's
cap_cmim coefficient, and runs 8192 conversions of a -1 dBFS tone near fs/6 with the corner's
table, with the chip's typical table, and without injection. The rows take the worst seed and the
worse table. Seed 3 is the worst at tt and fast and seed 4 at slow. At tt and fast the corner's
table equals the typical one, and at slow the typical table gives 69.70 dB against the corner
table's 69.57 dB. The injection gain misses at slow and fast because the comparator's noise, under its floor,
leaves the estimate coarse, and because the worst seed's DAC mismatch is not shaped (design notes,
Model). The sequencer's slack is taken from the routed layout of `flow/sequencer_flow.py`, timed at
the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with cmp_outp and cmp_outn
constrained from the cmp_clk output by the extracted comparator's delays (flow/comparator_delays.sdc).

## Model figures

These figures are from the real-number model at tt, recorded by `make model-figures` at commit
315055a in doc/model_figures.md, with its parameters from one model bench run at tt (comparator
extracted, the other blocks schematic). Unless a row says otherwise they use seed 3, the model
bench's worst seed, and 65536 conversions.

| Figure | seed 3 | seed 1 |
| --- | --- | --- |
| SNDR, N = 6, 79 kHz band at fs/6, -1 dBFS | 69.49 dB | 71.46 dB |
| SNDR, plain SAR (N = 0), same band | 66.69 dB | 67.72 dB |
| SNDR, plain SAR (N = 0), whole Nyquist band | 56.58 dB | 56.74 dB |
| SNDR, low-pass mode (N = 1), DC to 79 kHz, 19.9 kHz tone | 71.61 dB | 73.11 dB |
| SFDR, N = 6, in the band | 75.51 dB | 95.49 dB |

| Figure | Value |
| --- | --- |
| peak SNDR against level, N = 6 | 69.50 dB at -1 dBFS (16384-point sweep, seed 3) |
| dynamic range, SNDR at -60 dBFS plus 60 dB | 72.9 dB with injection, 68.7 dB without |
| injection gain from -60 to -10 dBFS | 3.20 to 4.16 dB |
| INL and DNL, worst of ten seeds, noise off, N = 0 | 0.230 and 0.297 LSB (seed 4), no missing code |
| INL and DNL of the DAC alone (trip point held) | 0.181 and 0.273 LSB |
| power, supply plus reference, logic excluded | 40.8 uW (34.02 uA at 1.2 V, loop bench at tt) |
| Schreier figure of merit, SNDR + 10 log10(BW / P), BW = 79 kHz | 162.7 dB |

The DAC's unit mismatch and the comparator's trip point share the linearity. Seed 4's trip point
falls by 0.84 mV from the start to the highest common mode, and with it held at its start value the
same seed's INL falls from 0.230 to 0.168 LSB.

![Output spectrum at N = 6 with and without injection](plots/model_spectrum_n6.png)

![SNDR against input level](plots/model_sndr_level.png)

![Count of ones against the Gaussian model](plots/model_ones_histogram.png)

The count histogram is the model's 18 firings over seed 3's record against the counts that a
Gaussian comparator predicts from the residues that the same run logged (chi-square per degree of
freedom 0.74). These three plots are written by tools/model_figures.py from that run.

## Comparator layout

The comparator core is 42.4 x 53.7 um (2275 um2 in the sign-off's area figure), drawn by
layout/comparator.py from the kit's PCells. The bleed device stands upright under the tail switch,
and the two gate resistors hang right beside the tail and pair rows, their gate ends about 3.5 um
from the nearer gate. Above come the tail row with the bias capacitor at its left end, the input
pair as a cross-quad with dummies at both ends, the second stage with the clock buffer and the bias
load (in the pull-ups' well, at the left end of their row), and the set-reset latch with the output
drivers. Each row of the cross-quad faces its own channel, and the gap between the two rows carries
only the gate wiring. Every row is a mirror image about the vertical axis, apart from the tail row,
xtop on the axis and the bias load. The drains, latchp/latchn and state/stateb cross as twisted
pairs. The kit's DRC deck finds no error, LVS matches, and tools/kit_rules.py finds no LU.b or
wide-metal violation.

The extraction (`make layout-check`) gives the wiring below, summed over every capacitor on the net.

| Net | Wiring | Mismatch between the two sides |
| --- | --- | --- |
| gatep, gaten | 1.66 and 1.71 fF | 50 aF, where the gate nets cross |
| firstp, firstn | 1.79 and 1.78 fF | 5.3 aF (limit 20 aF) |
| drainp, drainn | 2.44 and 2.39 fF | |
| common | 4.4 fF | |
| latchp, latchn | 10.5 fF | 10.4 aF (limit 20 aF) |

signoff/comparator.toml judges the decision time on the extraction at its corners: 3.11, 4.11 and
2.73 ns at tt, slow and fast (limit 5 ns), SIGNOFF PASS in the same CI run.

![Comparator layout](plots/comparator_layout.png)

The picture is written by `make layout-plot` (tools/layout_plot.py) from the built GDS.

## Plots

![Top-plate differential through one conversion](plots/conversion_tt.png)

The top plates through the first conversion of the dc bench's input nearest zero at typical:
the ten trials halve the differential each cycle, and the 18 firings then read the held residue.

![Estimate against the residue](plots/estimate_tt.png)

The loop bench at typical: each conversion's estimate against the residue read on the top plates
just before the firings, measured from the bin centre. With the comparator's noise below its floor
(0.879 mV at tt in the run above, about 0.38 LSB), the typical table's codes reach only -3 and +3
quarters (rtl/residue_table.svh), so no estimate can follow a residue beyond about 0.75 LSB. The six
conversions of the run stay within 0.5 LSB and give 0.19 LSB rms of estimation error. This is why
the specification puts a floor of 1.0 mV on the comparator's noise, and it is the comparator's main
open item.

Both plots are written by tools/datasheet_plots.py from the folders of the CI run above.
