# Corners ss, ff and ff_m55

## 1 Runs

The figures below come from the runs in this table, made on this machine (8 cores) on 2026-12-20 with ngspice-45 (libngspice), on the kit's schematic netlist.

| Run | Command | Work |
|---|---|---|
| characterisation | `make models` (`oblique-trace characterise --config config/default.toml`) | gpio_strong and gpio_input at tt, ss, ff and ff_m55, written to `models/sky130_gpio.ibs` (tt, ss, ff) and `models/sky130_gpio_m55.ibs` (tt, ss, ff_m55) |
| playback | `make models` (`signoff run signoff/gpio.toml --only spec -D ibs=models/sky130_gpio.ibs -D ibs_m55=models/sky130_gpio_m55.ibs -D nets=all`) | both committed files against the transistor pad on all five nets at every corner |
| CI, default workers | `.ci/run` on a clean clone with an empty HOME | section 6 |
| CI, two workers | `.ci/run --jobs 2` on a clean clone with an empty HOME | section 6 |

## 2 Written files

The table below gives the models of the two files and the corner of each column.

| File | Models | typ | min | max |
|---|---|---|---|---|
| `sky130_gpio.ibs` | gpio_strong, gpio_input | tt | ss | ff |
| `sky130_gpio_m55.ibs` | gpio_input | tt | ss | ff_m55 |

gpio_strong is left out of `sky130_gpio_m55.ibs`, because its [POWER Clamp] with the columns tt, ss and ff_m55 needs 101 rows under the local bound of the method, more than the 100 of IBIS (`brief:m55_gpio_strong`). In `sky130_gpio.ibs` the same table holds 99 rows.

The table below gives the rows and the corner values of `sky130_gpio.ibs`.

| Item | gpio_strong | gpio_input |
|---|---|---|
| [Pulldown], [Pullup] rows | 38, 41 | none |
| [GND Clamp], [POWER Clamp] rows | 91, 99 | 74, 72 |
| waveform rows, each of the four | 62 (rising), 64 (falling) | none |
| C_comp typ, min, max | 0.6100, 0.6036 (ss), 0.6205 (ff) pF | 0.6106, 0.6037 (ss), 0.6196 (ff) pF |
| [Ramp] dt_r at tt, ss, ff | 1.922, 2.221, 5.258 ns | none |
| [Ramp] dt_f at tt, ss, ff | 5.601, 11.710, 3.423 ns | none |
| Vinl, Vinh under [Model] | 1.2300 V, 2.0175 V | 1.2279 V, 2.0175 V |
| [Model Spec] Vinl at tt, ss, ff | 1.3068, 1.2300, 1.3752 V | 1.3068, 1.2279, 1.3752 V |
| [Model Spec] Vinh at tt, ss, ff | 1.9125, 1.7875, 2.0175 V | 1.9125, 1.7875, 2.0175 V |
| [Model Spec] Vmeas and Vref at tt, ss, ff | 1.65, 1.50, 1.80 V | none |

Both files pass `oblique-trace check`, with numbers in every min and max column of every table.

## 3 Figures at every corner

The table below gives the worst of each figure over files, models, nets and edges at each corner, from the playback run of `make models` on all five nets. The worst corner of each bounded figure is in bold.

| Figure | Bound | tt | ss | ff | ff_m55 |
|---|---|---|---|---|---|
| iv_error_pct | 2 | 0.470 | **0.525** | 0.479 | 0.072 |
| iv_local_error_pct | 2 | 0.502 | **0.622** | 0.499 | 0.376 |
| ccomp_error_pct | 3 | 0.424 | **0.958** | 0.330 | 0.183 |
| crossing_ratio, all nets | 1 | 1.639 | 1.027 | **4.854** | 0.271 |
| crossing_ratio without mid_term | 1 | 0.500 | 0.287 | 0.272 | 0.271 |
| kit_ccomp_error_pct | none | 45.40 | 48.10 | 40.69 | not compared |
| ramp_crossing_ratio | none | 16.79 | 23.49 | 106.44 | none (input alone) |

gpio_strong misses crossing_ratio on mid_term falling at tt, ss and ff. The net is left out of the CI sample and stood on the pending list with these figures (`brief:net_mid_term`, removed when four waveform fixtures met the net, `reports/extraction.md` section 8). Every other net and edge is within 0.50 at every corner. At ff_m55 the bench plays back `sky130_gpio_m55.ibs` alone, which holds gpio_input.

The table below gives the crossing times of mid_term falling, from OUT's 50% crossing.

| Corner | Transistor (ps) | Waveforms (ps) | crossing_ratio |
|---|---|---|---|
| tt | 2380.9 | 2185.8 | 1.639 |
| ss | 3421.6 | 3245.9 | 1.027 |
| ff | 1702.9 | 1289.6 | 4.854 |

kit_ccomp_error_pct compares the file's C_comp with the kit Liberty of the same supplies and temperature at tt (1.1172 pF) and ss (1.1630 pF). At ff it compares the C_comp of a second ramp at the kit view's own Vio of 5.50 V (0.6214 pF) with that view (1.0478 pF), because the kit has no ff view at 3.60 V. At ff_m55 it is not compared, because the kit publishes no view of the pad below -40 C. The figure has no bound while the models are characterised on the schematic netlist (`brief:extracted_netlist`).

## 4 Crossing errors on all nets

The histograms below are those that the playback bench printed in the `make models` run for each corner (model minus transistor, ps). At tt and ss both files are played back, so gpio_input appears twice.

tt, 14 edges:

```
[ -195.057,  -146.293) #      1
[ -146.293,   -97.529) ##     2
[  -97.529,   -48.764)        0
[  -48.764,     0.000) #####  5
[    0.000,    48.764) ###### 6
[   48.764,    97.529)        0
[   97.529,   146.293)        0
[  146.293,   195.057]        0
worst: sky130_gpio.ibs:gpio_strong/mid_term_fall -195.057 ps
```

ss, 14 edges:

```
[ -202.255,  -151.691) ##     2
[ -151.691,  -101.128)        0
[ -101.128,   -50.564) ####   4
[  -50.564,     0.000) ##     2
[    0.000,    50.564) ###### 6
[   50.564,   101.128)        0
[  101.128,   151.691)        0
[  151.691,   202.255]        0
worst: sky130_gpio.ibs:gpio_strong/rc_long_fall -202.255 ps
```

ff, 12 edges:

```
[ -413.257,  -309.942) #      1
[ -309.942,  -206.628)        0
[ -206.628,  -103.314)        0
[ -103.314,     0.000) ###### 6
[    0.000,   103.314) #####  5
[  103.314,   206.628)        0
[  206.628,   309.942)        0
[  309.942,   413.257]        0
worst: gpio_strong/mid_term_fall -413.257 ps
```

ff_m55, 2 edges:

```
[   -9.351,    -7.013)   0
[   -7.013,    -4.675)   0
[   -4.675,    -2.338)   0
[   -2.338,     0.000)   0
[    0.000,     2.338)   0
[    2.338,     4.675)   0
[    4.675,     7.013) # 1
[    7.013,     9.351] # 1
worst: gpio_input/series_10cm_rise +9.351 ps
```

## 5 CI sample

CI characterises the sample (gpio_strong and gpio_input) at all four corners and plays back series_10cm and open_30cm for gpio_strong and series_10cm for gpio_input. The table below gives the figures that the playback bench printed in the clean-clone CI run with the default workers (section 6). The run with two workers printed the same figures.

| Figure | Bound | tt | ss | ff | ff_m55 |
|---|---|---|---|---|---|
| iv_error_pct | 2 | 0.470 | **0.525** | 0.479 | 0.072 |
| iv_local_error_pct | 2 | 0.502 | **0.622** | 0.499 | 0.376 |
| ccomp_error_pct | 3 | 0.424 | **0.958** | 0.330 | 0.183 |
| crossing_ratio | 1 | **0.500** | 0.272 | 0.272 | 0.271 |
| kit_ccomp_error_pct | none | 45.40 | 48.10 | 40.69 | not compared |
| ramp_crossing_ratio | none | 1.454 | 7.337 | 32.097 | not printed |

The worst items are the [Pullup] of gpio_strong for iv_error_pct at every corner but ff_m55, series_10cm falling of gpio_strong for crossing_ratio at tt, and gpio_input through series_10cm at ss, ff and ff_m55. The histograms below are those of the same run.

tt, 8 edges:

```
[ -110.286,   -82.714) #     1
[  -82.714,   -55.143)       0
[  -55.143,   -27.571)       0
[  -27.571,     0.000) ##    2
[    0.000,    27.571) ##### 5
[   27.571,    55.143)       0
[   55.143,    82.714)       0
[   82.714,   110.286]       0
worst: sky130_gpio.ibs:gpio_strong/series_10cm_fall -110.286 ps
```

ss, 8 edges:

```
[  -70.439,   -52.830) ###   3
[  -52.830,   -35.220)       0
[  -35.220,   -17.610)       0
[  -17.610,     0.000)       0
[    0.000,    17.610) ##### 5
[   17.610,    35.220)       0
[   35.220,    52.830)       0
[   52.830,    70.439]       0
worst: sky130_gpio.ibs:gpio_strong/open_30cm_fall -70.439 ps
```

ff, 6 edges:

```
[  -43.011,   -32.258) #   1
[  -32.258,   -21.506) #   1
[  -21.506,   -10.753)     0
[  -10.753,     0.000) #   1
[    0.000,    10.753) ### 3
[   10.753,    21.506)     0
[   21.506,    32.258)     0
[   32.258,    43.011]     0
worst: gpio_strong/series_10cm_fall -43.011 ps
```

ff_m55, 2 edges: the histogram of section 4, because the sample holds the one net of gpio_input.

The planted fault swap_min_max, which exchanges the min and max columns of the tables, waveforms and [Ramp] with their fixture voltages and Vio, was caught by both rows on a value in the CI run with two workers (read from its `report.json`): iv_error_pct 115.31% at ff, with 3 of the 4 corners outside the bound, and crossing_ratio 21.03 at ff, with ss and ff outside the bound. The other faults were caught as before: ccomp_with_package by ccomp_error_pct (96.39% at ff_m55, every corner outside), and sign_flip and pullup_absolute by the rule check (waveform-ends).

## 6 CI wall time

Both runs were made on a clean clone of the commit "Committed models at tt, ss and ff, and the -55 C file, from make models; the mid_term miss at every corner", beside the locked specification, with an empty HOME and an empty cache, one after the other with no other run on the machine. The table below gives their wall times. `--jobs 2` sets two worker processes for the characterisation and for each corner's playback bench, and `signoff` runs the four corners side by side, so the bench then runs eight workers in all.

| Run | Wall time | spec (signoff) | faults (signoff) | build, tests and characterisation | Verdict |
|---|---|---|---|---|---|
| `.ci/run` (one worker a core, 8) | 891 s | 341 s | 71 s | 479 s | SIGNOFF PASS, exit 0 |
| `.ci/run --jobs 2` | 1980 s | 403 s | 65 s | 1512 s | SIGNOFF PASS, exit 0 |

Both are within the 60 minutes that CI allows. The characterisation of both runs simulated 72 points in 16 jobs, with 553 to 556 s of circuit loads and 2144 to 2262 s of analyses summed over the jobs, so with two workers it takes about 23 minutes of the 33. The two runs printed the same figures. The longest jobs of the playback bench are the nets jobs of gpio_strong, 316 to 340 s each with the default workers, and the C_comp job at the kit view's Vio of 5.50 V at ff, 294 s.

The sample did not shrink for the corners: every corner characterises and plays back gpio_strong and gpio_input. mid_term is left out of the CI nets as before (section 3), and `make models` plays back all five nets at every corner. The two changes that keep the run short are described in the method: each edge is simulated as a fast run of 20 ns at a uniform 20 ps step joined to a full run at a 1 ns limit (section 5), and each net edge as a fast run with its final level from an operating point (section 7.3).
