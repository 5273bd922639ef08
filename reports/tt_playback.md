# Waveforms and playback on unseen nets at tt

## 1 Runs

The figures below come from the runs in this table, made on this machine (8 cores) on 2026-12-20 with ngspice-45 (libngspice), on the kit's schematic netlist.

| Run | Command | Work |
|---|---|---|
| characterisation | `make models` (`oblique-trace characterise --config config/default.toml`) | gpio_strong and gpio_input at tt: DC sweeps, C_comp ramps and threshold sweeps as before, and four edge runs of gpio_strong into the two fixtures |
| playback | `make models` (`signoff run signoff/gpio.toml --only spec -D ibs=models/sky130_gpio.ibs -D nets=all`) | the committed file against the transistor pad on all five nets |
| CI | `.ci/run` on a clean clone with an empty HOME | section 6 |

## 2 Written models

The table below gives the rows and values of `models/sky130_gpio.ibs`.

| Item | gpio_strong | gpio_input |
|---|---|---|
| Model_type | I/O | Input |
| [Pulldown], [Pullup] rows | 33, 32 | none |
| [GND Clamp], [POWER Clamp] rows | 39, 45 | 32, 34 |
| [Rising Waveform] rows, into 50 ohm to 0 V and to Vio | 36, 36 | none |
| [Falling Waveform] rows, into 50 ohm to 0 V and to Vio | 36, 36 | none |
| [Ramp] dV/dt_r | 0.9073 V / 1.916 ns | none |
| [Ramp] dV/dt_f | 1.5417 V / 5.583 ns | none |
| C_comp | 0.6100 pF | 0.6106 pF |
| Vinl, Vinh | 1.315 V, 1.915 V | 1.315 V, 1.915 V |

Each waveform runs 150.4 ns from OUT's 50% crossing. The rising edge into 50 ohm to ground ends at 1.5122 V and the falling edge into 50 ohm to Vio at 0.7306 V, and the rule check holds both to the levels that the I-V tables give against their fixtures. The pad makes most of each edge within a few ns and the rest with a time constant near 20 ns (method section 5), so the 20 to 80% time of [Ramp] is long beside the fast part of the edge.

## 3 Crossing times

The table below gives the crossing times from OUT's 50% crossing (from the source's for gpio_input) to the far end's midway threshold, for the transistor pad, the waveform playback and the [Ramp]-only playback, with their crossing ratios.

| Model | Net | Edge | Transistor (ps) | Waveforms (ps) | crossing_ratio | [Ramp] only (ps) | [Ramp]-only ratio |
|---|---|---|---|---|---|---|---|
| gpio_strong | mid_term | rise | 1152.8 | 1172.9 | 0.349 | 2114.2 | 16.679 |
| gpio_strong | mid_term | fall | 2380.5 | 2181.0 | 1.676 | 3354.7 | 8.185 |
| gpio_strong | series_10cm | rise | 3868.4 | 3858.8 | 0.050 | 3579.5 | 1.494 |
| gpio_strong | series_10cm | fall | 4415.6 | 4323.8 | 0.416 | 4561.5 | 0.661 |
| gpio_strong | open_30cm | rise | 4709.0 | 4708.6 | 0.001 | 4517.6 | 0.813 |
| gpio_strong | open_30cm | fall | 5035.7 | 5087.2 | 0.204 | 5372.3 | 1.337 |
| gpio_strong | rc_long | rise | 12661.7 | 12639.9 | 0.034 | 12380.4 | 0.444 |
| gpio_strong | rc_long | fall | 12630.6 | 12522.9 | 0.171 | 13140.3 | 0.807 |
| gpio_strong | cap_10p | rise | 3274.7 | 3274.6 | 0.001 | 2971.5 | 1.852 |
| gpio_strong | cap_10p | fall | 3542.4 | 3547.5 | 0.029 | 3723.4 | 1.022 |
| gpio_input | series_10cm | rise | 684.4 | 693.6 | 0.271 | none | none |
| gpio_input | series_10cm | fall | 686.5 | 693.6 | 0.206 | none | none |

The waveform playback is within the bound of 1 on every net but mid_term falling (1.676). The [Ramp]-only playback exceeds 1 on six of the ten edges of gpio_strong, and by up to 16.7 on mid_term. No row of Ku and Kd was taken from its neighbours.

The histogram below is the one that the playback bench printed for all twelve edges (model minus transistor, ps).

```
[ -199.440,  -149.580) #    1
[ -149.580,   -99.720) #    1
[  -99.720,   -49.860) #    1
[  -49.860,     0.000) #### 4
[    0.000,    49.860) #### 4
[   49.860,    99.720) #    1
[   99.720,   149.580)      0
[  149.580,   199.440]      0
worst: gpio_strong/mid_term_fall -199.440 ps
```

## 4 The mid_term miss

On mid_term the transistor pad falls from 2.552 V with a shelf near 1.5 V between 2.5 and 3 ns after OUT's crossing, close to the midway threshold of 1.435 V, and the playback places the shelf of this load lower, so it crosses 199 ps early. gpio_strong is kept in the file, because it meets the bound on the other four nets, and mid_term is left out of the CI sample and listed as `brief:net_mid_term` on the pending list, a row removed when four waveform fixtures met the net (`reports/extraction.md`, section 8). The figure does not come from the time step. With a step limit of 80 ps in place of 20 ps the same edge gave 2.097 (a `make models` run of 2026-12-20 before the step limit was set), and with 10 ps in the characterisation and the playback it gave 1.820 (transistor 2382.5 ps, model 2165.7 ps; `oblique-trace characterise --config config/ci.toml` and `oblique-trace verify --net-choice mid_term,series_10cm` in a scratch copy of the project with the step limit halved, not kept). The other edges of that run moved by at most 0.04 in ratio.

## 5 Other figures

The table below gives the other figures that the same playback printed.

| Figure | Value | Bound | Worst item |
|---|---|---|---|
| iv_error_pct | 0.487 | 2 | gpio_strong [Pullup] |
| iv_local_error_pct | 1.148 | 2 | gpio_strong driver off |
| ccomp_error_pct | 0.424 | 3 | gpio_strong, C_comp by ramp 0.6126 pF |
| kit_ccomp_error_pct | 45.40 | none | kit Liberty PAD capacitance 1.1172 pF |

## 6 Cost and CI

The transistor runs of the playback take 65 to 80 s for a net of 150 ns window at the 20 ps step limit, about 110 s for the input edges through series_10cm and about 150 s for rc_long, in the `make models` run above, where each net had a job of its own. The four edge runs of the characterisation took 65 to 76 s each.

The table below gives the jobs of `.ci/run` on a clean clone of the change that added this report (commit "Report: the mid_term miss against the step limit"), beside the locked specification, with an empty HOME and an empty cache, on 2026-12-20 with no other run on the machine. It ended with SIGNOFF PASS (lock 2 of 2, spec 4 of 4, faults 3 of 3) and exit 0 after 749 s of wall time.

| Job | Load (s) | Analyses (s) |
|---|---|---|
| characterise tt_gpio_strong (DC sweeps, C_comp ramp, thresholds) | 11.7 | 52.5 |
| characterise tt_gpio_input | 11.6 | 32.0 |
| characterise tt_gpio_strong_rise (two fixtures) | 11.5 | 131.8 |
| characterise tt_gpio_strong_fall (two fixtures) | 11.8 | 109.9 |
| playback verify_tt_nets (series_10cm and open_30cm for gpio_strong, series_10cm for gpio_input, one load) | 13.7 | 530.0 |

The spec check took 544 s and the faults 27 s, because the faults' transistor runs come from the cache. The one job of the corner's nets is the longest part, because every net of a corner runs in one loaded circuit (method section 7.3).
