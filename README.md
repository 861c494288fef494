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
| comparator | circuits/comparator.sp | double-tail dynamic comparator, cascoded NMOS pair, decision held in a set-reset latch |
| adc_core | circuits/adc_core.sp | the four blocks wired, with estimated wire loads |
| sequencer | rtl/sequencer.sv | timing, SAR register, firing count, residue table, delay line, injection code |

## Results

Every figure below is from the schematic (no block is drawn yet). The rows of the dc, loop,
injection_steps and comparator_delay benches come from single-corner `signoff sim` runs of this
commit (dc at tt and slow, loop at tt, the two decks at tt, slow and fast). The other rows come from
the CI run of `signoff run signoff/adc.toml` on the first cut. Rows that miss their limit are
listed in signoff/pending with their figures.

| Row | Limit | Figure | Corners | Bench |
| --- | --- | --- | --- | --- |
| DC error, four inputs, every conversion | at most 2 LSB | 0.125 LSB | tt, slow | dc |
| ones counts against the residue's side of the trip point | 0 | 0 | tt, slow | dc |
| dc conversions in an odd code (own row) | at least 1 | 6 of 12 | tt, slow | dc |
| dc conversions injecting a non-zero code (own row) | at least 1 | **0 at tt, missed**, 8 at slow | tt, slow | dc |
| committed typical table against the typical run's (own row) | 0 entries differ | 0 | tt | dc |
| estimation error | at most 0.5 LSB rms | 0.278 LSB rms | tt | loop |
| injection error | at most 0.125 LSB | 0.0033 LSB | tt | loop |
| injection code against the estimate N conversions earlier (own row) | 0 mismatches | 0 | tt | loop |
| supply plus reference current | at most 60 uA | 16.0 uA | tt | loop |
| injection steps -4 to +4 against k quarter units (own row) | at most 0.125 LSB | 0.0054 LSB (fast) | tt, slow, fast | injection_steps |
| start-up of the bootstrap | at most 2 samples | 1 | tt, slow, fast | startup |
| decision time at 1 mV past the trip point | at most 5 ns | 2.40 ns (1.63 at fast) | tt, slow, fast | comparator_delay |
| decision time, 40 mismatch samples | at most 5 ns | 2.53 ns | slow | comparator_delay |
| comparator noise | 1.0 to 3.0 mV rms | **0.38 to 0.55 mV, missed** | tt, slow, fast | comparator_noise |
| comparator offset | sigma at most 10 mV | 5.2 mV | tt, 40 samples | comparator_offset |
| offset shift over the trajectory (own row) | sigma at most 0.5 mV | 0.29 mV | tt, 40 samples | comparator_offset |
| decision held after the capture edge, until a 100 mV next decision (own row) | at least 0.5 ns | 9.09 ns (fast) | tt, slow, fast | comparator_delay |
| settled DAC error, full scale and bit 9 | at most 0.5 LSB | 0.0033 LSB | slow | dac_settling |
| the same at every corner (own row) | at most 0.5 LSB | 0.171 LSB (fast) | tt, slow, fast | dac_settling |
| model agreement, band-pass SNDR, injection gain | | not built | | model |
| sequencer bench, reset, slack, routing | | not built | | sequencer |

The full scale from the weight run is 1186.6 mV at tt, a gain error of -1.12 % against vref
(1068.9 mV and -1.03 % at slow, 1303.9 mV and -1.22 % at fast). The comparator noise behind the
loop bench's noise source is the 0.455 mV that the same run measured. The dc bench also reads the
residue on the top plates against what an ideal DAC would leave for the same code and input
(ideal_dac_residue_error_lsb): at most 0.070 LSB at tt and 0.125 LSB at slow, with the sign opposite
to the input's.

The comparator's noise is below the specification's floor of 1.0 mV at every corner, so the
estimator gets less dither than it was planned for. doc/design_notes.md explains why and what was
tried. The real-number model, the sequencer's own benches and flow, and every layout are not built
yet, so the SNDR rows and the model agreement have no figure.

## Use

The tools are ngspice 45 with Icarus Verilog (for the sequencer inside ngspice through d_cosim),
Yosys with read_slang, Python 3 with NumPy, and the IHP SG13G2 kit under `PDK_ROOT`. The project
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
| `bash .ci/run` | installs what is missing, runs `make check`, runs `signoff run` on every configuration in signoff/ with each bench's run time, and prints signoff/pending |

`make noise-record` refreshes rtl/noise_tt.rec from a typical comparator_noise run, and
`make rtl/residue_table.svh` rebuilds the committed table from it.

## Layout of the tree

| Folder | Contents |
| --- | --- |
| circuits/ | one block a file, and the DAC generator |
| rtl/ | the sequencer, its d_cosim wrapper and the generated typical residue table |
| benches/ | ngspice decks, the whole-converter benches (dc.py, loop.py) and their measurement code |
| tools/ | the residue table tool, the CI run-time report and the datasheet plots |
| signoff/ | the configuration, the specification's limits (a copy of the locked file) and the pending list |
| tests/ | unit tests; tests/cases/ holds the inputs we wrote |
| doc/ | datasheet, design review table and design notes |
