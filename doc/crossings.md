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

The run below is on the extracted comparator (the configuration's layout key) and the schematic of
the other blocks, at 8218ba5 with only signoff/pending and documents changed, so the comparator is
the revised one with the 1/0.5 um pair and the PMOS bias load. Every block works at every crossing and every row is met
apart from comparator_noise, which misses its 1.0 mV floor at each crossing as at the corners and
stands in signoff/pending. Every figure the benches printed is listed, and a failed run is listed
with its message. A range (from to) is a figure that the bench printed more than once. No row judges
the nominal comparator offset here, because the offset rows are sigmas over 40 mismatch samples.

<!-- begin: written by make crossings (tools/crossings.py) -->

### Runs

| Crossing | MOS | Resistors and capacitors | vdd and vref | Temperature | Started | Exit status |
|---|---|---|---|---|---|---|
| ss_wcs_1v32_cold | ss | wcs and wcs | 1.32 V and 1.32 V | -40 C | 2026-12-25 04:44 UTC | 1 |
| ff_bcs_1v08_hot | ff | bcs and bcs | 1.08 V and 1.08 V | 85 C | 2026-12-25 04:45 UTC | 1 |
| ss_bcs_1v08_cold | ss | bcs and bcs | 1.08 V and 1.08 V | -40 C | 2026-12-25 04:46 UTC | 1 |
| ff_wcs_1v32_hot | ff | wcs and wcs | 1.32 V and 1.32 V | 85 C | 2026-12-25 04:47 UTC | 1 |

Commits: 8218ba585ea5618b1e5475627086eaabd5eb9a80, 8218ba585ea5618b1e5475627086eaabd5eb9a80 with local changes.

Views: Schematic of sg13g2_inv_1, sampler, sg13g2_inv_16, sg13g2_buf_1, dac_drivers and 1 more.

Commands:

```
signoff sim tools/crossings.toml startup sampler_stress dac_settling injection_steps comparator_delay comparator_noise comparator_offset --corner ss_wcs_1v32_cold --samples 0 -j 4 --out build/crossings/ss_wcs_1v32_cold
signoff sim tools/crossings.toml startup sampler_stress dac_settling injection_steps comparator_delay comparator_noise comparator_offset --corner ff_bcs_1v08_hot --samples 0 -j 4 --out build/crossings/ff_bcs_1v08_hot
signoff sim tools/crossings.toml startup sampler_stress dac_settling injection_steps comparator_delay comparator_noise comparator_offset --corner ss_bcs_1v08_cold --samples 0 -j 4 --out build/crossings/ss_bcs_1v08_cold
signoff sim tools/crossings.toml startup sampler_stress dac_settling injection_steps comparator_delay comparator_noise comparator_offset --corner ff_wcs_1v32_hot --samples 0 -j 4 --out build/crossings/ff_wcs_1v32_hot
```

### Rows

| Row | Figure | Limit | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|---|---|
| startup | startup.boost_cycles | at most 2 | 0 samples, met | 0 samples, met | 0 samples, met | 0 samples, met |
| decision_time | comparator_delay.decision_ns | at most 5 | 2.5454 ns, met | 3.6143 ns, met | 4.0551 ns, met | 2.7496 ns, met |
| comparator_noise | comparator_noise.noise_mv | at least 1, at most 3 | **0.8507 mV rms, missed** | **0.8564 mV rms, missed** | **0.74648 mV rms, missed** | **0.98967 mV rms, missed** |
| dac_settling | dac_settling.error_lsb | at most 0.5 | 0.0042279 LSB, met | 0.0080593 LSB, met | 0.0054993 LSB, met | 0.0055854 LSB, met |
| capture_hold | comparator_delay.hold_ns | at least 0.5 | 9.8761 ns, met | 10.474 ns, met | 10.651 ns, met | 10.018 ns, met |
| dac_settling_corners | dac_settling.error_lsb | at most 0.5 | 0.0042279 LSB, met | 0.0080593 LSB, met | 0.0054993 LSB, met | 0.0055854 LSB, met |
| injection_steps | injection_steps.error_lsb | at most 0.125 | 0.0029627 LSB, met | 0.0054688 LSB, met | 0.0054155 LSB, met | 0.0028815 LSB, met |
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
| full_edge | 1.3011e-07 | 1.3011e-07 | 1.3013e-07 | 1.301e-07 |
| full_early | 0.65429 | 0.53447 | 0.53434 | 0.65441 |
| full_settled | 0.65428 | 0.53445 | 0.53433 | 0.6544 |
| full_before | -0.65425 | -0.53413 | -0.53429 | -0.6541 |
| full_late | 0.65428 | 0.53446 | 0.53433 | 0.6544 |
| full_quiet | 0.65428 | 0.53447 | 0.53434 | 0.65441 |
| msb_edge | 2.4011e-07 | 2.4011e-07 | 2.4014e-07 | 2.401e-07 |
| msb_early | -2.5067e-06 | 0.00015733 | 1.6452e-05 | 0.00013018 |
| msb_settled | -1.5486e-06 | 0.00015725 | 1.6437e-05 | 0.00013022 |
| msb_before | 0.65427 | 0.53445 | 0.53433 | 0.65439 |
| msb_late | -1.5281e-06 | 0.00015727 | 1.644e-05 | 0.00013024 |
| msb_quiet | -1.466e-06 | 0.00015733 | 1.6444e-05 | 0.00013031 |
| fs_step_lsb | 507.55 | 506.59 | 506.61 | 507.54 |
| msb_step_lsb | 253.78 | 253.29 | 253.3 | 253.78 |
| error_fs_lsb | 0.0042279 | 0.0080593 | 0.0054993 | 0.0055854 |
| error_msb_lsb | 0.00037163 | 4.0913e-05 | 7.187e-06 | 1.4817e-05 |
| error_lsb | 0.0042279 | 0.0080593 | 0.0054993 | 0.0055854 |
| droop_lsb | 0.003297 | 0.0057363 | 0.004077 | 0.0040727 |

#### injection_steps

| Figure | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|
| before_p | 0.65951 to 1.3131 | 0.53946 to 1.0731 | 0.53774 to 1.0714 | 0.65943 to 1.3131 |
| before_n | 0.65951 to 1.3131 | 0.53946 to 1.0731 | 0.53775 to 1.0714 | 0.65943 to 1.3131 |
| after_p | 0.65697 to 1.3131 | 0.53737 to 1.0731 | 0.53565 to 1.0714 | 0.65689 to 1.3131 |
| after_n | 0.65698 to 1.3131 | 0.53738 to 1.0731 | 0.53566 to 1.0714 | 0.6569 to 1.3131 |
| error_lsb | 0.0029627 | 0.0054688 | 0.0054155 | 0.0028815 |
| plus_four_lsb | 0.99704 | 1.0055 | 1.0054 | 0.99712 |
| minus_four_lsb | -0.99708 | -1.0054 | -1.0054 | -0.99712 |
| lsb_mv | 2.5533 | 2.0847 | 2.0847 | 2.5533 |

#### comparator_delay

| Figure | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|
| preset_rising | 8.3564e-09 to 8.3572e-09 | 6.9412e-06 to 6.9414e-06 | 5.4789e-09 to 5.5599e-09 | 6.6621e-06 |
| held_rising | 1.32 | 1.08 | 1.08 | 1.32 |
| delay_rising | 2.2226e-09 to 2.5454e-09 | 3.2286e-09 to 3.6143e-09 | 3.4413e-09 to 4.0551e-09 | 2.4626e-09 to 2.7496e-09 |
| capture_rising | 2.6073e-08 | 2.6073e-08 | 2.6093e-08 to 2.6094e-08 | 2.6062e-08 |
| lost_rising | 3.5949e-08 to 3.6182e-08 | 3.6547e-08 to 3.6817e-08 | 3.6744e-08 to 3.7163e-08 | 3.6081e-08 to 3.6291e-08 |
| evaluate_rising | 3.4412e-08 | 3.4411e-08 | 3.4436e-08 | 3.4399e-08 |
| preset_falling | 8.3564e-09 to 8.3571e-09 | 6.9447e-06 | 5.48e-09 to 5.5647e-09 | 6.6645e-06 to 6.6646e-06 |
| held_falling | 1.32 | 1.08 | 1.08 | 1.32 |
| delay_falling | 2.2161e-09 to 2.5415e-09 | 3.2249e-09 to 3.6089e-09 | 3.4375e-09 to 4.0457e-09 | 2.4593e-09 to 2.7482e-09 |
| capture_falling | 2.6073e-08 | 2.6073e-08 | 2.6093e-08 to 2.6094e-08 | 2.6063e-08 |
| lost_falling | 3.5953e-08 to 3.6187e-08 | 3.6553e-08 to 3.6823e-08 | 3.6751e-08 to 3.7171e-08 | 3.6085e-08 to 3.6295e-08 |
| evaluate_falling | 3.4412e-08 | 3.4411e-08 | 3.4436e-08 | 3.4399e-08 |
| decision_ns | 2.5454 | 3.6143 | 4.0551 | 2.7496 |
| hold_ns | 9.8761 | 10.474 | 10.651 | 10.018 |
| response_ns | 1.5369 | 2.1362 | 2.3082 | 1.6814 |

#### comparator_noise

| Figure | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|
| integration_start | 1.4234e-09 | 1.4159e-09 | 1.6897e-09 | 1.3068e-09 |
| takeover | 2.4798e-09 | 3.2649e-09 | 3.208e-09 | 2.7521e-09 |
| start_level | 1.3294 | 1.0928 | 1.0852 | 1.3389 |
| takeover_level | 0.7223 | 0.61658 | 0.60207 | 0.75601 |
| integration_ns | 1.0564 | 1.849 | 1.5182 | 1.4452 |
| noise_mv | 0.8507 | 0.8564 | 0.74648 | 0.98967 |

#### comparator_offset

| Figure | ss_wcs_1v32_cold | ff_bcs_1v08_hot | ss_bcs_1v08_cold | ff_wcs_1v32_hot |
|---|---|---|---|---|
| offset_mv | -0.25095 | -0.17771 | -0.14109 | -0.3364 |
| shift_highest_mv | 0.0051172 | -0.033945 | -0.02418 | -0.033945 |
| shift_final_mv | 0.0051172 | -0.02418 | -0.02418 | -0.02418 |

<!-- end: written by make crossings -->

## Open cases

comparator_noise misses its 1.0 mV floor at every crossing (0.74 to 0.98 mV), as at the
configuration's corners. It stands in signoff/pending with the comparator's other open rows.

## Mended cases

**Top plates joined through the comparator's noise devices (dac_settling, injection_steps).**
dac_settling stops at all four crossings with "step sizes ... LSB are off" (387.55 and 240.25 LSB
at ss_wcs_1v32_cold against at least 400 and 200). In its log the differential top-plate voltage
after the full-scale step falls from 0.857 V at 7 ns to 0.810 V at 20 ns and 0.573 V at 100 ns,
a decay with a time constant of about 230 ns. injection_steps misses its 0.125 LSB row at
ff_bcs_1v08_hot (0.170 LSB) and ss_bcs_1v08_cold (0.137 LSB), and reads 0.083 and 0.106 LSB at the
other two. The cause was in circuits/comparator.sp: xmiddlep and xmiddlen (rhigh, 0.5/10 um) run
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

The comparator's noise devices and their two resistors were removed. The run above gives
dac_settling errors of 0.005 to 0.008 LSB and injection_steps errors of 0.003 to 0.005 LSB at the
four crossings.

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
