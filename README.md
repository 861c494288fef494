# bitresidue-sar

bitresidue-sar is a band-pass SAR ADC macro on IHP SG13G2 for the low-IF channel of a narrowband
receiver: 2 MS/s from 1.2 V, aiming at 62 dB SNDR over a 79 kHz band centred at fs/6. After its ten
bit trials it fires the comparator 18 more times on the residue left on the DAC, maps the count of
ones to a maximum-likelihood estimate of that residue, and injects the estimate N conversions
later into the DAC through a quarter-LSB capacitor section. The residue is then shaped by
1 - z^-N, and with N = 6 the noise transfer function has its zero at fs/6.

```
            sample                   cmp_clk            cmp_outp/n
   vinp ---[sampler]---+-- topp ---[comparator]------------+
   vinn ---[sampler]---+-- topn --------'                   |
                       |                                    v
                    [cdac] <-- bottom plates -- [dac_drivers] <-- ctl, inj -- [sequencer] -- dout, est
                                                   vrefp/vrefn                  clk, rst_n, n_delay
```

| Block | Source | Contents |
| --- | --- | --- |
| sampler | circuits/sampler.sp | two bootstrapped NMOS top-plate switches in isolated p-wells, cross-coupled dummies, 250 fF boot capacitors, shared clock buffer |
| cdac | circuits/cdac.sp, written by circuits/cdac_gen.py | 515 cap_cmim a side, every unit its own instance, 10-bit array plus four quarter units |
| dac_drivers | circuits/dac_drivers.sp | one bottom-plate inverter per group on vrefp and vrefn, tapered predrivers on vdd |
| comparator | circuits/comparator.sp, drawn by layout/comparator.py | double-tail dynamic comparator, cascoded NMOS pair behind rhigh gate resistors, tail mirrored from a PMOS-loaded bias, decision held in a set-reset latch; simulated extracted |
| adc_core | circuits/adc_core.sp | the four blocks wired, with estimated wire loads |
| sequencer | rtl/sequencer.sv | timing, SAR register, firing count, residue table, delay line, injection code, the kit's clock gate for the comparator clock |
| model | model/adc_model.sv, model/adc_analog.sv | real-number model of the converter, and its analog part around the RTL sequencer |

## Results

Every figure below is from the CI run of commit 57d15f6 on a clean clone (`bash .ci/run`, which ran
`signoff run signoff/adc.toml` and `signoff run signoff/comparator.toml`). The comparator is
simulated extracted from its drawn core; the sampler, DAC and drivers are simulated from their
schematics, with adc_core's estimated wire loads. Rows from the model bench come from the real-number
model with those block runs as its parameters, and the sequencer rows from the RTL in Icarus and
the routed layout of the stock flow. The adc configuration ended in SIGNOFF OPEN and the
comparator's in SIGNOFF PASS. Rows that miss their limit are listed in signoff/pending with their
figures.

| Row | Limit | Figure | Corners | Bench |
| --- | --- | --- | --- | --- |
| DC error, four inputs, every conversion | at most 2 LSB | 0.125 LSB | tt, slow, fast | dc |
| ones counts against the residue's side of the trip point | 0 | 0 | tt, slow, fast | dc |
| model codes with noise off against the transistors | at most 1 LSB | 0 LSB | tt, slow, fast | dc (model) |
| dc conversions in an odd code (own row) | at least 1 | 6 of 12 | tt, slow, fast | dc |
| dc conversions injecting a non-zero code (own row) | at least 1 | 8 of 12 | tt, slow, fast | dc |
| committed typical table against the typical run's (own row) | 0 entries differ | 0 | tt | dc |
| estimation error | at most 0.5 LSB rms | 0.187 LSB rms | tt | loop |
| injection error | at most 0.125 LSB | 0.0017 LSB | tt | loop |
| injection code against the estimate N conversions earlier (own row) | 0 mismatches | 0 | tt | loop |
| supply plus reference current | at most 60 uA | 34.0 uA | tt | loop |
| injection steps -4 to +4 against k quarter units (own row) | at most 0.125 LSB | 0.0054 LSB (fast) | tt, slow, fast | injection_steps |
| start-up of the bootstrap | at most 2 samples | 0 | tt, slow, fast | startup |
| largest voltage across two terminals of a sampler device (own row) | at most 1.65 V | 1.461 V (fast) | tt, slow, fast | sampler_stress |
| sampler track time constant (own row) | at most 3 ns | 2.39 ns (slow) | tt, slow, fast | sampler_stress |
| decision time at 1 mV past the trip point | at most 5 ns | 4.11 ns (slow) | tt, slow, fast | comparator_delay |
| decision time, 40 mismatch samples | at most 5 ns | 4.31 ns | slow | comparator_delay |
| decision held after the capture edge (own row) | at least 0.5 ns | 10.00 ns (fast) | tt, slow, fast | comparator_delay |
| comparator noise | 1.0 to 3.0 mV rms | **0.81 mV (slow), 0.88 (tt), 0.90 (fast), missed** | tt, slow, fast | comparator_noise |
| comparator offset | sigma at most 10 mV | 6.33 mV, one draw of 40 seeds | tt | comparator_offset |
| comparator offset at slow and fast (own row) | sigma at most 10 mV | 6.51 mV (slow), 6.24 mV (fast), one draw of 40 seeds | slow, fast | comparator_offset |
| offset shift, highest less start (own row) | sigma at most 0.5 mV | 0.31 (tt), 0.41 (slow), 0.45 mV (fast) | 40 samples each | comparator_offset |
| offset shift, final less start (own row) | sigma at most 0.5 mV | 0.20 (tt), 0.32 (slow), 0.24 mV (fast) | 40 samples each | comparator_offset |
| settled DAC error, full scale and bit 9 | at most 0.5 LSB | 0.0048 LSB | slow | dac_settling |
| the same at every corner (own row) | at most 0.5 LSB | 0.0072 LSB (fast) | tt, slow, fast | dac_settling |
| kit rules LU.b and wide-metal spacing on the comparator's GDS (own rows) | 0 violations | 0 | drawn layout | kit_rules |
| comparator core: DRC, LVS, decision time extracted | clean, match, at most 5 ns | clean, match, 4.11 ns (slow) | tt, slow, fast | comparator.toml |
| band-pass SNDR, -1 dBFS, N = 6, worst of ten seeds | at least 62 dB | 69.57 dB (slow) | tt, slow, fast | model (model) |
| injection gain on the same seed and table | at least 3 dB | 3.03 dB (tt), **2.86 (slow), 2.82 (fast), missed** | tt, slow, fast | model (model) |
| SFDR in the band (stretch) | at least 78 dB | 75.6 dB (slow), missed | tt, slow, fast | model (model) |
| sequencer against the model, N = 1, 6, 0 and 12 | 0 failures | 0 of 1968 checks | RTL | sequencer_bench |
| unknown outputs after reset | 0 | 0 | RTL | sequencer_reset |
| results or injections before the first full conversion (own row) | 0 | 0 | RTL | sequencer_reset |
| sequencer slack at slow and fast, 5 % derate | at least 0 ns | 0.288 ns (slow), 0.122 ns (fast) | routed | sequencer_flow |
| routed sequencer, router violations | 0 | 0 | routed | sequencer_flow |

The full scale from the weight run is 1187.3 mV at tt, a gain error of -1.06 % against vref
(1069.6 mV and -0.97 % at slow, 1304.6 mV and -1.17 % at fast). The loop bench's noise source is
sized from the 0.879 mV that the same run's comparator_noise deck gave at tt.

The comparator's noise is below the specification's floor of 1.0 mV at every corner. Its offset and
its shifts over the common-mode trajectory meet their rows at every corner since its second stage
and bias were revised. The noise that the pair adds through its gain and the second stage's offset
trade at a rate that leaves no sizing with 1.0 mV at slow inside the 10 mV offset limit, and
doc/design_notes.md gives the numbers and the attempts. The real-number model meets the band-pass
SNDR row at every corner, and the injection gains 3.03 dB at tt but only 2.86 and 2.82 dB at slow
and fast on the worst of its ten seeds: the estimate stays coarse while the noise is under its floor,
and the worst seed's DAC unit mismatch is not shaped. The model's longer records
(SNDR against level, the N = 1 and N = 0 modes, linearity, power and figure of merit) are in
doc/datasheet.md, recorded by `make model-figures`. The DAC array's layout is later work.

## Use

The tools are ngspice 45 with Icarus Verilog (for the sequencer inside ngspice through d_cosim, and
for the model), Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`,
Python 3 with NumPy, and the IHP SG13G2 kit under `PDK_ROOT`. The project
also needs `signoff`, the sign-off command of this workplace, which runs the benches at every
corner and mismatch sample and judges each figure against signoff/adc.limits.toml. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending.

From a fresh clone:

| Command | What it does |
| --- | --- |
| `make converter` | the converter at typical: the dc bench (weight run, four DC inputs through the sequencer) and the loop bench (noise run, table, 7 conversions of a sine with injection), printing their figures |
| `make check` | the tests of the scripts and the residue table tool, a compile of the sequencer in Icarus and Yosys, and a check that generated files equal their generators' output |
| `make crossings` | the block benches once at four corner crossings, outside CI, with the figures written into doc/crossings.md |
| `make layout-check` | draws the comparator core into build/gds/comparator.gds, extracts it and checks its matched nodes |
| `make layout-plot` | writes doc/plots/comparator_layout.png from the GDS |
| `make model-figures` | runs the model bench once at tt and then the model's longer records (SNDR against level, the N = 1 and N = 0 modes, linearity, count histogram), writing doc/model_figures.md and its plots |
| `make comparator-delays` | times the extracted comparator at slow and fast and writes the sequencer flow's input delays, flow/comparator_delays.sdc |
| `make sequencer-flow` | the sequencer through the kit's stock OpenROAD flow in build/flow, printing slack and router violations |
| `bash .ci/run` | installs what is missing, runs `make check` and `make layout-check`, runs `signoff run` on every configuration in signoff/ with each bench's run time, and prints signoff/pending |

`make noise-record` refreshes rtl/noise_tt.rec from a typical comparator_noise run, and
`make rtl/residue_table.svh` rebuilds the committed table from it.

## Layout of the tree

| Folder | Contents |
| --- | --- |
| circuits/ | one block a file, and the DAC generator |
| rtl/ | the sequencer, its d_cosim wrapper and the generated typical residue table |
| model/ | the real-number model, its runner for lists of inputs, and its analog part for the sequencer bench |
| flow/ | the stock-flow script of the sequencer, its settings and constraints |
| benches/ | ngspice decks, the whole-converter benches (dc.py, loop.py), the model bench (model.py), the sequencer's Icarus benches and their measurement code |
| layout/ | the comparator core's layout script |
| tools/ | the residue table tool, the kit-rule check, the matched-node check, the crossings tables, the CI run-time report and the plots |
| signoff/ | the configuration, the specification's limits (a copy of the locked file) and the pending list |
| tests/ | unit tests; tests/cases/ holds the inputs we wrote |
| doc/ | datasheet, design review table and design notes |
