# Corner crossings

The configuration's corners move process, supply, temperature and passives together: slow is ss
MOS at 1.08 V and -40 C with wcs resistors and capacitors, fast is ff at 1.32 V and 85 C with bcs.
A block can fail where the ranges cross instead, for example where the highest threshold meets the
highest supply. Before the corners count as closed, we run the shortest benches of each block once
at four crossings: slow and cold at high supply (ss_wcs_1v32_cold), fast and hot at low supply
(ff_bcs_1v08_hot), and slow and fast MOS against the opposite passives (ss_bcs_1v08_cold,
ff_wcs_1v32_hot). The references follow the supply (vref = vdd), as at the configuration's
corners. The Runs table below gives each crossing in full.

The benches are the sampler's (startup, sampler_stress), those of the DAC with its drivers
(dac_settling, injection_steps) and the comparator's (comparator_delay, comparator_noise,
comparator_offset without mismatch). The whole-converter benches (dc, loop) are not run here.

## Running

`make crossings` runs one `signoff sim` call per crossing with every bench, two ngspice runs at a
time, and takes about 10 minutes. tools/crossings.toml includes signoff/adc.toml and adds only the
four corners, so the cells, views, spice options, decks and rows are exactly those of the
converter's configuration. `--corner` puts each row at the crossing in place of its own corners, so
every figure is judged by signoff against the row and limit that judge it there. Rows over mismatch
samples are left out by `--samples 0`. The configuration lives outside signoff/ because CI runs
every configuration there.

The printed output of each call goes to build/crossings, and tools/crossings.py turns it into the
tables below. The script stops, leaving this file as it was, when a run is missing or did not
finish, when a line cannot be read, or when a bench or row is absent. `make crossings-doc` rewrites
the tables from the last run without simulating again.

## Results

The run below is on the schematic, at 93a6af7. That commit is main at 8059e86 with the sampler's
gate pulldown split between two cascodes (Mended cases, below), so the comparator is still the
resized one before its layout, with its common-mode resistors. The first run, at 6552155 with the
single cascode, gave the same comparator figures, and injection_steps errors within 0.0001 LSB of
these. Every figure the benches printed is listed, and a failed run is listed with its message. A
range (from to) is a figure that the bench printed more than once. The nominal comparator offset is
-0.0007 mV at every crossing and the shifts are 0 or -0.006 mV, the resolution of the bisection. No
row judges them here, because the offset rows are sigmas over 40 mismatch samples.

<!-- begin: written by make crossings (tools/crossings.py) -->

### Runs

| Crossing | MOS | Resistors and capacitors | vdd and vref | Temperature | Started | Exit status |
|---|---|---|---|---|---|---|
| ss_wcs_1v32_cold | ss | wcs and wcs | 1.32 V and 1.32 V | -40 C | 2026-12-24 16:49 UTC | 1 |
| ff_bcs_1v08_hot | ff | bcs and bcs | 1.08 V and 1.08 V | 85 C | 2026-12-24 16:51 UTC | 1 |
| ss_bcs_1v08_cold | ss | bcs and bcs | 1.08 V and 1.08 V | -40 C | 2026-12-24 16:53 UTC | 1 |
| ff_wcs_1v32_hot | ff | wcs and wcs | 1.32 V and 1.32 V | 85 C | 2026-12-24 16:56 UTC | 1 |

Commits: 93a6af72b27810473876dde4c8e139fda842b44c.

Views: Schematic of sg13g2_inv_1, sampler, sg13g2_inv_16, sg13g2_buf_1, dac_drivers and 2 more.

Commands:

```
signoff sim tools/crossings.toml startup sampler_stress dac_settling injection_steps comparator_delay comparator_noise comparator_offset --corner ss_wcs_1v32_cold --samples 0 -j 2 --out build/crossings/ss_wcs_1v32_cold
signoff sim tools/crossings.toml startup sampler_stress dac_settling injection_steps comparator_delay comparator_noise comparator_offset --corner ff_bcs_1v08_hot --samples 0 -j 2 --out build/crossings/ff_bcs_1v08_hot
signoff sim tools/crossings.toml startup sampler_stress dac_settling injection_steps comparator_delay comparator_noise comparator_offset --corner ss_bcs_1v08_cold --samples 0 -j 2 --out build/crossings/ss_bcs_1v08_cold
signoff sim tools/crossings.toml startup sampler_stress dac_settling injection_steps comparator_delay comparator_noise comparator_offset --corner ff_wcs_1v32_hot --samples 0 -j 2 --out build/crossings/ff_wcs_1v32_hot
```

### Rows

| Row | Figure | Limit | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|---|---|
| startup | startup.boost_cycles | at most 2 | 0 samples, met | 0 samples, met | 0 samples, met | 0 samples, met |
| decision_time | comparator_delay.decision_ns | at most 5 | 2.0068 ns, met | 2.134 ns, met | 2.6003 ns, met | 2.0488 ns, met |
| comparator_noise | comparator_noise.noise_mv | at least 1, at most 3 | 1.1314 mV rms, met | 1.1956 mV rms, met | 1.0619 mV rms, met | 1.2607 mV rms, met |
| dac_settling | dac_settling.error_lsb | at most 0.5 | **not measured** | **not measured** | **not measured** | **not measured** |
| capture_hold | comparator_delay.hold_ns | at least 0.5 | 9.4702 ns, met | 9.6326 ns, met | 9.701 ns, met | 9.5725 ns, met |
| dac_settling_corners | dac_settling.error_lsb | at most 0.5 | **not measured** | **not measured** | **not measured** | **not measured** |
| injection_steps | injection_steps.error_lsb | at most 0.125 | 0.083119 LSB, met | **0.17048 LSB, missed** | **0.13657 LSB, missed** | 0.10627 LSB, met |
| sampler_terminal_voltage | sampler_stress.sampler_terminal_v | at most 1.65 | 1.528 V, met | 1.1937 V, met | 1.2089 V, met | 1.4939 V, met |
| track_time_constant | sampler_stress.track_tau_ns | at most 3 | 1.5361 ns, met | 1.9139 ns, met | 2.1567 ns, met | 1.6911 ns, met |

Rows over mismatch samples, left out by --samples 0: decision_time_mismatch, comparator_offset, offset_shift_highest, offset_shift_final, comparator_offset_corners.

### Figures

#### startup

| Figure | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|
| powered | 5e-07 | 5e-07 | 5e-07 | 5e-07 |
| track_end | 9.7536e-07 to 3.4754e-06 | 9.7536e-07 to 3.4754e-06 | 9.7539e-07 to 3.4754e-06 | 9.7534e-07 to 3.4753e-06 |
| gate_p | 2.3278 to 2.3808 | 1.832 to 1.8728 | 1.8708 to 1.9118 | 2.2935 to 2.3463 |
| gate_n | 1.1608 to 1.218 | 0.91877 to 0.96363 | 0.94333 to 0.9886 | 1.1401 to 1.1967 |
| input_p | 1.3 | 1.06 | 1.06 | 1.3 |
| input_n | 0.019999 to 0.020002 | 0.02 to 0.020003 | 0.019999 to 0.020001 | 0.02 to 0.020004 |
| supply | 1.2868 to 1.32 | 1.0528 to 1.08 | 1.0529 to 1.08 | 1.2868 to 1.32 |
| boost_cycles | 0 | 0 | 0 | 0 |

#### sampler_stress

| Figure | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|
| far | 1.0402e-07 to 2.1043e-06 | 1.0465e-07 to 2.1052e-06 | 1.0527e-07 to 2.1062e-06 | 1.0418e-07 to 2.1045e-06 |
| near | 1.0755e-07 to 2.108e-06 | 1.0905e-07 to 2.1099e-06 | 1.1023e-07 to 2.1118e-06 | 1.0807e-07 to 2.1085e-06 |
| drop | 0.026796 to 0.053055 | 0.023244 to 0.046176 | 0.02364 to 0.046768 | 0.02718 to 0.054028 |
| source_drop | 0.0051953 to 0.011057 | 0.0027394 to 0.005935 | 0.0023329 to 0.0053454 | 0.0047857 to 0.0099768 |
| held_begin | -0.31222 to 0.31222 | -0.2523 to 0.2523 | -0.2523 to 0.2523 | -0.31222 to 0.31222 |
| held_end | -0.31222 to 0.31222 | -0.2523 to 0.2523 | -0.2523 to 0.2523 | -0.31222 to 0.31222 |
| track_tau_p_ns | 1.5339 | 1.9108 | 2.1501 | 1.6897 |
| track_tau_n_ns | 1.5361 | 1.9139 | 2.1567 | 1.6911 |
| track_tau_ns | 1.5361 | 1.9139 | 2.1567 | 1.6911 |
| switch_ohm | 257.89 | 424.31 | 506.65 | 283.98 |
| hold_droop_lsb | 7.7576e-05 | 0.024557 | 4.7407e-05 | 0.020131 |
| sampler_terminal_v | 1.528 | 1.1937 | 1.2089 | 1.4939 |

#### dac_settling

| Figure | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|
| (none) | failed | failed | failed | failed |

At ss_wcs_1v32_cold the run failed: ngspice: error: step sizes 387.55 and 240.246 LSB are off; see build/crossings/ss_wcs_1v32_cold/spec/dac_settling/ss_wcs_1v32_cold/run.log

At ff_bcs_1v08_hot the run failed: ngspice: error: step sizes 215.36 and 163.257 LSB are off; see build/crossings/ff_bcs_1v08_hot/spec/dac_settling/ff_bcs_1v08_hot/run.log

At ss_bcs_1v08_cold the run failed: ngspice: error: step sizes 275.604 and 197.145 LSB are off; see build/crossings/ss_bcs_1v08_cold/spec/dac_settling/ss_bcs_1v08_cold/run.log

At ff_wcs_1v32_hot the run failed: ngspice: error: step sizes 348.202 and 228.306 LSB are off; see build/crossings/ff_wcs_1v32_hot/spec/dac_settling/ff_wcs_1v32_hot/run.log

#### injection_steps

| Figure | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|
| before_p | 0.65928 to 1.3118 | 0.53915 to 1.0719 | 0.53745 to 1.07 | 0.65916 to 1.3119 |
| before_n | 0.6594 to 1.3116 | 0.53928 to 1.0717 | 0.53756 to 1.0697 | 0.65928 to 1.3117 |
| after_p | 0.65711 to 1.3118 | 0.53772 to 1.0719 | 0.53591 to 1.07 | 0.65709 to 1.3119 |
| after_n | 0.65723 to 1.3116 | 0.53777 to 1.0717 | 0.53598 to 1.0697 | 0.65721 to 1.3117 |
| error_lsb | 0.083119 | 0.17048 | 0.13657 | 0.10627 |
| plus_four_lsb | 0.92556 | 0.84135 | 0.87618 | 0.90456 |
| minus_four_lsb | -0.91688 | -0.82952 | -0.86343 | -0.89373 |
| lsb_mv | 2.5476 | 2.0795 | 2.0786 | 2.5483 |

#### comparator_delay

| Figure | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|
| preset_rising | 8.5139e-09 | 6.9443e-06 | 5.5416e-09 | 6.6688e-06 |
| held_rising | 1.32 | 1.08 | 1.08 | 1.32 |
| delay_rising | 1.6785e-09 to 2.0068e-09 | 1.9808e-09 to 2.134e-09 | 2.3135e-09 to 2.6003e-09 | 1.8406e-09 to 2.0488e-09 |
| capture_rising | 2.6049e-08 to 2.605e-08 | 2.6049e-08 | 2.6056e-08 to 2.6057e-08 | 2.6044e-08 |
| lost_rising | 3.552e-08 to 3.5788e-08 | 3.5682e-08 to 3.5836e-08 | 3.5758e-08 to 3.6067e-08 | 3.5616e-08 to 3.5803e-08 |
| preset_falling | 8.5143e-09 | 6.9486e-06 to 6.9487e-06 | 5.5417e-09 | 6.6718e-06 to 6.672e-06 |
| held_falling | 1.32 | 1.08 | 1.08 | 1.32 |
| delay_falling | 1.6769e-09 to 2.0046e-09 | 1.98e-09 to 2.1328e-09 | 2.3075e-09 to 2.5966e-09 | 1.8405e-09 to 2.0486e-09 |
| capture_falling | 2.6049e-08 | 2.6049e-08 | 2.6057e-08 to 2.6058e-08 | 2.6044e-08 |
| lost_falling | 3.552e-08 to 3.5788e-08 | 3.5682e-08 to 3.5836e-08 | 3.5758e-08 to 3.6067e-08 | 3.5616e-08 to 3.5803e-08 |
| decision_ns | 2.0068 | 2.134 | 2.6003 | 2.0488 |
| hold_ns | 9.4702 | 9.6326 | 9.701 | 9.5725 |

#### comparator_noise

| Figure | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|
| integration_start | 1.1116e-09 | 1.1124e-09 | 1.16e-09 | 1.0898e-09 |
| takeover | 2.2333e-09 | 2.284e-09 | 2.2903e-09 | 2.3737e-09 |
| start_level | 1.3545 | 1.1221 | 1.1031 | 1.3775 |
| takeover_level | 0.71004 | 0.57029 | 0.55683 | 0.71801 |
| integration_ns | 1.1217 | 1.1717 | 1.1303 | 1.2838 |
| noise_mv | 1.1314 | 1.1956 | 1.0619 | 1.2607 |

#### comparator_offset

| Figure | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|
| offset_mv | -0.00070801 | -0.00070801 | -0.00070801 | -0.00070801 |
| shift_highest_mv | 0 | 0 | -0.0061035 | 0 |
| shift_final_mv | 0 | 0 | -0.0061035 | 0 |

<!-- end: written by make crossings -->

## Open cases

The first run found two cases. The sampler's is mended (below). No circuit was changed for the
comparator's.

**Top plates joined through the comparator's noise devices (dac_settling, injection_steps).**
dac_settling stops at all four crossings with "step sizes ... LSB are off" (387.55 and 240.25 LSB
at ss_wcs_1v32_cold against at least 400 and 200). In its log the differential top-plate voltage
after the full-scale step falls from 0.857 V at 7 ns to 0.810 V at 20 ns and 0.573 V at 100 ns,
a decay with a time constant of about 230 ns. injection_steps misses its 0.125 LSB row at
ff_bcs_1v08_hot (0.170 LSB) and ss_bcs_1v08_cold (0.137 LSB), and reads 0.083 and 0.106 LSB at the
other two. The cause is in circuits/comparator.sp: xmiddlep and xmiddlen (rhigh, 0.5/10 um) run
from inp and inn to the shared node middle, so the two held top plates are tied together through
two resistors in series and the held differential residue leaks away. The bcs crossings, with the
lower rhigh resistance, are the worst. The case is not special to the crossings. The first run's
commit, 6552155, fails the same way at the configuration's own corners:

    signoff sim signoff/adc.toml dac_settling injection_steps --corner tt,slow,fast --samples 0 -j 2 --out build/crossings-control

dac_settling stopped at tt, slow and fast (step sizes 319.1 and 217.1 LSB at tt), and injection_steps
read 0.118, 0.084 and 0.170 LSB, missing at fast. As a check, the saved decks of dac_settling at tt
and injection_steps at fast were run again by hand with the two resistors replaced by 1 Tohm, in
a scratch copy of the run folder. dac_settling then gave steps of 507.3 and 253.7 LSB and an error
of 0.0059 LSB, and injection_steps gave 0.0055 LSB. The dc and loop benches hold the residue over
the 18 firings, so they can be expected to suffer from the same leak. They were not run here.

## Mended cases

**Sampler cascode above its rating at ss_wcs_1v32_cold (sampler_stress).** In the first run the
largest terminal voltage was 1.726 V against the 1.65 V row (sampler_terminal_voltage). The
post-processing log named xcascode_p, drain to source, at 625 ns, on the gate pulldown of a
sampling edge. At this crossing the cascode's threshold is highest while its gate sits at
vdd = 1.32 V, so its source (discharge_p) fell to 0.60 V while its drain, the boosted gate, was
still at 2.33 V. The configuration's own corners on the same commit gave 1.490, 1.490 and 1.483 V
at tt, slow and fast (on xcascode_p, xcascode_n and xswitch_n):

    signoff sim signoff/adc.toml sampler_stress --corner tt,slow,fast --samples 0 -j 2 --out build/crossings-control-sampler

so the miss appeared only at the crossing. The pulldown now has a second cascode above the first,
gated from the boot capacitor's top plate, so the one gated from vdd drops only about vin (design
notes, Sampler). The run above gives 1.528, 1.194, 1.209 and 1.494 V at the four crossings, on the
switch from drain to gate as track starts, except at ff_bcs_1v08_hot (a clock buffer stage). The
configuration's own corners on 93a6af7 give 1.349, 1.251 and 1.461 V at tt, slow and fast:

    signoff sim signoff/adc.toml sampler_stress startup dac_settling --corner tt,slow,fast --samples 0 -j 1 --out build/sampler-check

sampler_stress stays in `make crossings`, so the case is checked at every crossing with each run.
