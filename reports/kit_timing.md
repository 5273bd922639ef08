# Kit timing tables: report

This report compares the committed models with the OUT to PAD timing tables of the kit Liberty (method section 7.4). Sections 1 to 7 give the files of the previous release, whose output model held the ground and Vio pair alone, and section 8 gives the files of this release with four waveforms an edge. Every figure of sections 1 to 7 comes from four runs of `oblique-trace kit` of 2026-12-20 on this machine, at commit "Kit bench windows from the kit's own delay and transition, ...", on the committed files `models/sky130_gpio.ibs` and `models/sky130_gpio_m55.ibs` and on the reduced extraction that their [Source] names (SHA-256 4af3bf74...). The listings are the standard error of those runs, copied unchanged. Times are in ns, loads in pF and errors in % of the kit value.

## 1 Runs

The table below lists the runs. Each ran with two workers in its own run folder, and the four ran side by side on the eight cores.

| Run | Command | Wall time |
|---|---|---|
| tt, index_2 less PAD | `SIGNOFF_DIR=FOLDER oblique-trace kit --corner tt --ibs models/sky130_gpio.ibs --ibs models/sky130_gpio_m55.ibs --netlist build/extracted/sky130_fd_io__top_gpiov2.spice --index-2 less-pad --jobs 2` | 485 s |
| ss, index_2 less PAD | `SIGNOFF_DIR=FOLDER oblique-trace kit --corner ss --ibs models/sky130_gpio.ibs --ibs models/sky130_gpio_m55.ibs --netlist build/extracted/sky130_fd_io__top_gpiov2.spice --index-2 less-pad --jobs 2` | 467 s |
| tt, index_2 whole | `SIGNOFF_DIR=FOLDER oblique-trace kit --corner tt --ibs models/sky130_gpio.ibs --ibs models/sky130_gpio_m55.ibs --netlist build/extracted/sky130_fd_io__top_gpiov2.spice --index-2 whole --jobs 2` | 482 s |
| ss, index_2 whole | `SIGNOFF_DIR=FOLDER oblique-trace kit --corner ss --ibs models/sky130_gpio.ibs --ibs models/sky130_gpio_m55.ibs --netlist build/extracted/sky130_fd_io__top_gpiov2.spice --index-2 whole --jobs 2` | 473 s |

Each run loads the extraction twice (about 83 s each) and simulates 14 edges of the transistor pad, 51 to 58 s each with all eight cores busy. Run alone with four workers, the first version of the bench took 391 s at tt.

## 2 Figures

The table below gives kit_median_error_pct of gpio_strong, the only output model of the files, for both readings of index_2, beside the same median of the transistor pad. The bench uses the first reading.

| Corner | File | less PAD: model | less PAD: transistor | whole: model | whole: transistor |
|---|---|---|---|---|---|
| tt | sky130_gpio.ibs | 6.79 | 4.53 | 8.18 | 11.99 |
| tt | sky130_gpio_m55.ibs | 6.80 | 4.53 | 8.19 | 11.99 |
| ss | sky130_gpio.ibs | 6.10 | 4.66 | 5.41 | 5.02 |
| ss | sky130_gpio_m55.ibs | 6.05 | 4.66 | 5.28 | 5.02 |

Both files meet the bound of 10 at tt and ss, so no model is withheld. The table below gives the median of each table for `sky130_gpio.ibs`, model and transistor.

| Corner | Reading | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| tt | less PAD | 2.20 / 2.58 | 7.59 / 8.90 | 11.34 / 3.46 | 7.31 / 16.77 |
| ss | less PAD | 5.48 / 4.48 | 2.34 / 1.11 | 17.39 / 7.45 | 11.83 / 7.91 |
| tt | whole | 7.55 / 9.49 | 12.88 / 14.38 | 0.46 / 11.79 | 8.96 / 25.36 |
| ss | whole | 4.97 / 5.44 | 2.87 / 4.71 | 9.50 / 4.40 | 5.45 / 16.25 |

## 3 Reading of index_2

The grid itself gives the reading: the first index_2 value at tt, 1.12721 pF, is 0.01 pF plus the view's PAD capacitance of 1.117215 pF, and the template names the variable total_output_net_capacitance. The transistor pad measures the reading without the model. With the external load equal to index_2 less the PAD capacitance, its median is 4.53% at tt and 4.66% at ss. With the external load equal to index_2 it is 11.99% at tt and 5.02% at ss, and its smallest-load cell_rise at tt lies 17.1% above the kit against 2.6%. The first reading is therefore kept.

## 4 Findings

Into the kit's smallest loads the model's 20 to 80% time is shorter than the transistor pad's, while their delays agree within 2.7% at every load. At 0.01 pF the model's transition is 19.1% (tt, rising), 22.9% (tt, falling), 21.3% (ss, rising) and 23.1% (ss, falling) shorter than the pad's. At 2.345 pF the difference is 9.3 to 12.5%, and from 14.46 pF on it is below 10% on both edges at both corners. The model's waveforms are taken into 50 ohm fixtures, where the driver's own edge rate is hidden by the load, so the light-load edge rests on Ku and Kd alone. No figure bounds the 20 to 80% time at the kit's loads. On the playback nets far_slew_rise_ratio is held to 1, and far_slew_fall_ratio is printed without a bound (method section 7.3). Section 8 gives the same comparison for the files with four waveforms an edge.

The transistor pad's falling transition at the four smallest loads lies 16.8 to 18.9% above the kit at tt, and its rising transition lies 4.8 to 8.9% below the kit at every load at ss. These are differences of the extraction from the kit's own netlist, which the models share.

## 5 CI

`.ci/run` on a clean clone of the commit "Kit::pad_capacitance had no caller: the kit view gives the PAD capacitance", alone on the machine with the default eight workers, ended in SIGNOFF PASS after 1976 s. Its CI sample is gpio_strong and gpio_input at the four corners, whose files equal the committed ones but for the run named in [Source]. Its bench printed kit_median_error_pct = 6.797529 at tt and 6.102705 at ss, the figures of section 2, and at ff and ff_m55 the reason that the figure is not compared. The spec check took 814 s and the faults 70 s. The same commit with two workers (`.ci/run --jobs 2`), run after it and alone, ended in SIGNOFF PASS after 4229 s, with the spec check in 892 s and the faults in 74 s. The table below gives the transistor jobs of the bench at tt and ss from the same run. They ran beside the bench jobs of the other corners (13 transistor jobs on eight cores), and the bench's wall time was set by the DC job at ff_m55 (813 s).

| Job | Points | Load (s) | Analyses (s) | Total (s) |
|---|---|---|---|---|
| kit_tt_rise | 7 | 141.6 | 514.4 | 656.3 |
| kit_tt_fall | 7 | 142.3 | 553.2 | 695.8 |
| kit_ss_rise | 7 | 135.0 | 528.6 | 663.7 |
| kit_ss_fall | 7 | 135.4 | 524.3 | 660.0 |
| verify_tt (DC) | 6 | 138.8 | 558.1 | 697.2 |
| verify_tt_nets | 4 | 135.2 | 258.3 | 393.7 |

## 6 Listings, index_2 less PAD capacitance

The listing below is that of `sky130_gpio.ibs` at tt.

```
sky130_gpio.ibs:gpio_strong at tt: kit, model and transistor, ns, errors in %
table                load pF        kit      model        pad   model%     pad%
cell_rise            0.01000     3.1114     3.1578     3.1918    +1.49    +2.58
cell_rise            0.06167     3.1404     3.1771     3.2148    +1.17    +2.37
cell_rise            0.38030     3.2873     3.2967     3.3553    +0.29    +2.07
cell_rise            2.34520     3.7391     3.8342     3.9173    +2.54    +4.76
cell_rise           14.46249     4.9135     5.0915     5.1013    +3.62    +3.82
cell_rise           89.18718    10.3611    10.1329    10.1706    -2.20    -1.84
cell_rise          549.99979    40.3345    38.3766    38.7419    -4.85    -3.95
cell_fall            0.01000     3.3366     3.5898     3.6336    +7.59    +8.90
cell_fall            0.06167     3.3500     3.6044     3.6544    +7.59    +9.08
cell_fall            0.38030     3.4303     3.6889     3.7591    +7.54    +9.59
cell_fall            2.34520     3.7950     4.0974     4.1672    +7.97    +9.81
cell_fall           14.46249     5.2915     5.6232     5.6368    +6.27    +6.53
cell_fall           89.18718     9.7296    10.5141    10.3693    +8.06    +6.58
cell_fall          549.99979    21.8624    23.1479    22.5383    +5.88    +3.09
rise_transition      0.01000     1.2040     0.9998     1.2355   -16.96    +2.62
rise_transition      0.06167     1.2100     1.0139     1.2437   -16.21    +2.78
rise_transition      0.38030     1.2463     1.0884     1.2894   -12.67    +3.46
rise_transition      2.34520     1.3196     1.3094     1.4429    -0.77    +9.35
rise_transition     14.46249     2.0313     1.9544     1.9844    -3.79    -2.31
rise_transition     89.18718     9.8492     8.7323     9.2144   -11.34    -6.45
rise_transition    549.99979    51.0137    47.0727    48.8248    -7.73    -4.29
fall_transition      0.01000     0.8423     0.7675     0.9950    -8.88   +18.13
fall_transition      0.06167     0.8499     0.7754     1.0012    -8.77   +17.81
fall_transition      0.38030     0.8721     0.8226     1.0366    -5.68   +18.87
fall_transition      2.34520     1.0228     1.0590     1.1944    +3.53   +16.77
fall_transition     14.46249     2.5252     2.3237     2.5762    -7.98    +2.02
fall_transition     89.18718     5.2630     5.6479     5.6792    +7.31    +7.91
fall_transition    549.99979    17.8629    17.1957    17.6672    -3.74    -1.10
median cell_rise: model 2.20%, transistor 2.58%
median cell_fall: model 7.59%, transistor 8.90%
median rise_transition: model 11.34%, transistor 3.46%
median fall_transition: model 7.31%, transistor 16.77%
median of 28 values: model 6.79%, transistor 4.53%
signed error of the model against the kit, (model - kit) / kit, %, 28 entries
[  -16.964,   -12.723) ##       2
[  -12.723,    -8.482) ####     4
[   -8.482,    -4.241) ####     4
[   -4.241,     0.000) ####     4
[    0.000,     4.241) ######   6
[    4.241,     8.482) ######## 8
[    8.482,    12.723)          0
[   12.723,    16.964]          0
worst: rise_transition 0.01000 pF -16.964 %
```

The listing below is that of `sky130_gpio.ibs` at ss.

```
sky130_gpio.ibs:gpio_strong at ss: kit, model and transistor, ns, errors in %
table                load pF        kit      model        pad   model%     pad%
cell_rise            0.01000     4.5995     4.3995     4.4420    -4.35    -3.42
cell_rise            0.06166     4.6328     4.4240     4.4715    -4.51    -3.48
cell_rise            0.38029     4.8382     4.5748     4.6517    -5.44    -3.86
cell_rise            2.34520     5.7390     5.3359     5.4821    -7.02    -4.48
cell_rise           14.46249     7.5758     7.1079     7.1524    -6.18    -5.59
cell_rise           89.18719    14.2464    13.4651    13.4710    -5.48    -5.44
cell_rise          549.99999    52.7040    49.1639    49.7495    -6.72    -5.61
cell_fall            0.01000     5.1321     5.0118     5.0692    -2.34    -1.22
cell_fall            0.06166     5.1549     5.0319     5.0977    -2.39    -1.11
cell_fall            0.38029     5.2814     5.1497     5.2543    -2.49    -0.51
cell_fall            2.34520     5.8212     5.7229     5.8458    -1.69    +0.42
cell_fall           14.46249     7.8623     7.7810     7.8223    -1.03    -0.51
cell_fall           89.18719    14.9061    14.5171    14.5326    -2.61    -2.51
cell_fall          549.99999    32.2318    31.8191    31.0899    -1.28    -3.54
rise_transition      0.01000     1.8722     1.3662     1.7349   -27.03    -7.34
rise_transition      0.06166     1.8884     1.3882     1.7477   -26.49    -7.45
rise_transition      0.38029     1.9730     1.5049     1.8182   -23.73    -7.85
rise_transition      2.34520     2.2596     1.8666     2.0747   -17.39    -8.18
rise_transition     14.46249     3.0098     2.7014     2.7417   -10.25    -8.91
rise_transition     89.18719    12.0776    10.9978    11.4931    -8.94    -4.84
rise_transition    549.99999    69.7648    61.7711    64.5966   -11.46    -7.41
fall_transition      0.01000     1.3244     1.0986     1.4292   -17.05    +7.91
fall_transition      0.06166     1.3318     1.1110     1.4388   -16.58    +8.03
fall_transition      0.38029     1.3801     1.1798     1.4924   -14.51    +8.14
fall_transition      2.34520     1.5829     1.5097     1.7252    -4.62    +8.99
fall_transition     14.46249     3.6559     3.2233     3.5339   -11.83    -3.34
fall_transition     89.18719     8.4480     7.9387     8.1530    -6.03    -3.49
fall_transition    549.99999    25.3399    23.9167    24.2470    -5.62    -4.31
median cell_rise: model 5.48%, transistor 4.48%
median cell_fall: model 2.34%, transistor 1.11%
median rise_transition: model 17.39%, transistor 7.45%
median fall_transition: model 11.83%, transistor 7.91%
median of 28 values: model 6.10%, transistor 4.66%
signed error of the model against the kit, (model - kit) / kit, %, 28 entries
[  -27.029,   -20.272) ###              3
[  -20.272,   -13.515) ####             4
[  -13.515,    -6.757) #####            5
[   -6.757,     0.000) ################ 16
[    0.000,     6.757)                  0
[    6.757,    13.515)                  0
[   13.515,    20.272)                  0
[   20.272,    27.029]                  0
worst: rise_transition 0.01000 pF -27.029 %
```

## 7 Listings, index_2 whole

The listing below is that of `sky130_gpio.ibs` at tt with the external load equal to index_2.

```
sky130_gpio.ibs:gpio_strong at tt: kit, model and transistor, ns, errors in %
table                load pF        kit      model        pad   model%     pad%
cell_rise            1.12721     3.1114     3.5492     3.6418   +14.07   +17.05
cell_rise            1.17888     3.1404     3.5641     3.6570   +13.49   +16.45
cell_rise            1.49751     3.2873     3.6496     3.7411   +11.02   +13.80
cell_rise            3.46242     3.7391     4.0213     4.0939    +7.55    +9.49
cell_rise           15.57970     4.9135     5.1765     5.1824    +5.35    +5.47
cell_rise           90.30440    10.3611    10.2061    10.2452    -1.50    -1.12
cell_rise          551.11700    40.3345    38.4416    38.8073    -4.69    -3.79
cell_fall            1.12721     3.3366     3.8620     3.9406   +15.74   +18.10
cell_fall            1.17888     3.3500     3.8729     3.9532   +15.61   +18.00
cell_fall            1.49751     3.4303     3.9383     4.0187   +14.81   +17.15
cell_fall            3.46242     3.7950     4.2839     4.3409   +12.88   +14.38
cell_fall           15.57970     5.2915     5.7399     5.7548    +8.47    +8.76
cell_fall           90.30440     9.7296    10.5637    10.4143    +8.57    +7.04
cell_fall          551.11700    21.8624    23.1735    22.5638    +6.00    +3.21
rise_transition      1.12721     1.2040     1.2043     1.3702    +0.03   +13.81
rise_transition      1.17888     1.2100     1.2104     1.3747    +0.03   +13.61
rise_transition      1.49751     1.2463     1.2439     1.3983    -0.20   +12.20
rise_transition      3.46242     1.3196     1.3619     1.4751    +3.21   +11.79
rise_transition     15.57970     2.0313     2.0406     2.0725    +0.46    +2.03
rise_transition     90.30440     9.8492     8.8347     9.3233   -10.30    -5.34
rise_transition    551.11700    51.0137    47.1604    48.9143    -7.55    -4.12
fall_transition      1.12721     0.8423     0.9195     1.1050    +9.17   +31.19
fall_transition      1.17888     0.8499     0.9260     1.1092    +8.96   +30.52
fall_transition      1.49751     0.8721     0.9630     1.1342   +10.43   +30.06
fall_transition      3.46242     1.0228     1.1801     1.2822   +15.38   +25.36
fall_transition     15.57970     2.5252     2.4258     2.7100    -3.94    +7.32
fall_transition     90.30440     5.2630     5.6782     5.7070    +7.89    +8.44
fall_transition    551.11700    17.8629    17.2258    17.6986    -3.57    -0.92
median cell_rise: model 7.55%, transistor 9.49%
median cell_fall: model 12.88%, transistor 14.38%
median rise_transition: model 0.46%, transistor 11.79%
median fall_transition: model 8.96%, transistor 25.36%
median of 28 values: model 8.18%, transistor 11.99%
signed error of the model against the kit, (model - kit) / kit, %, 28 entries
[  -15.744,   -11.808)         0
[  -11.808,    -7.872) #       1
[   -7.872,    -3.936) ###     3
[   -3.936,     0.000) ###     3
[    0.000,     3.936) ####    4
[    3.936,     7.872) ###     3
[    7.872,    11.808) ####### 7
[   11.808,    15.744] ####### 7
worst: cell_fall 1.12721 pF +15.744 %
```

The listing below is that of `sky130_gpio.ibs` at ss with the external load equal to index_2.

```
sky130_gpio.ibs:gpio_strong at ss: kit, model and transistor, ns, errors in %
table                load pF        kit      model        pad   model%     pad%
cell_rise            1.17301     4.5995     4.9339     5.0803    +7.27   +10.45
cell_rise            1.22467     4.6328     4.9550     5.1037    +6.95   +10.16
cell_rise            1.54330     4.8382     5.0789     5.2317    +4.97    +8.13
cell_rise            3.50821     5.7390     5.6213     5.7526    -2.05    +0.24
cell_rise           15.62550     7.5758     7.2281     7.2671    -4.59    -4.07
cell_rise           90.35020    14.2464    13.5590    13.5662    -4.83    -4.78
cell_rise          551.16300    52.7040    49.2513    49.8383    -6.55    -5.44
cell_fall            1.17301     5.1321     5.4073     5.5385    +5.36    +7.92
cell_fall            1.22467     5.1549     5.4226     5.5539    +5.19    +7.74
cell_fall            1.54330     5.2814     5.5139     5.6457    +4.40    +6.90
cell_fall            3.50821     5.8212     5.9882     6.0954    +2.87    +4.71
cell_fall           15.62550     7.8623     7.9435     7.9857    +1.03    +1.57
cell_fall           90.35020    14.9061    14.5878    14.5986    -2.14    -2.06
cell_fall          551.16300    32.2318    31.8554    31.1253    -1.17    -3.43
rise_transition      1.17301     1.8722     1.6995     1.9546    -9.23    +4.40
rise_transition      1.22467     1.8884     1.7091     1.9618    -9.50    +3.89
rise_transition      1.54330     1.9730     1.7626     2.0012   -10.67    +1.43
rise_transition      3.50821     2.2596     1.9651     2.1399   -13.03    -5.30
rise_transition     15.62550     3.0098     2.8105     2.8512    -6.62    -5.27
rise_transition     90.35020    12.0776    11.1311    11.6363    -7.84    -3.65
rise_transition    551.16300    69.7648    61.8949    64.7242   -11.28    -7.23
fall_transition      1.17301     1.3244     1.3251     1.6001    +0.05   +20.81
fall_transition      1.22467     1.3318     1.3334     1.6062    +0.12   +20.60
fall_transition      1.54330     1.3801     1.3855     1.6427    +0.39   +19.03
fall_transition      3.50821     1.5829     1.6849     1.8401    +6.44   +16.25
fall_transition     15.62550     3.6559     3.3746     3.7295    -7.70    +2.01
fall_transition     90.35020     8.4480     7.9827     8.1920    -5.51    -3.03
fall_transition    551.16300    25.3399    23.9590    24.2911    -5.45    -4.14
median cell_rise: model 4.97%, transistor 5.44%
median cell_fall: model 2.87%, transistor 4.71%
median rise_transition: model 9.50%, transistor 4.40%
median fall_transition: model 5.45%, transistor 16.25%
median of 28 values: model 5.41%, transistor 5.02%
signed error of the model against the kit, (model - kit) / kit, %, 28 entries
[  -13.034,    -9.776) ###    3
[   -9.776,    -6.517) ###### 6
[   -6.517,    -3.259) ####   4
[   -3.259,     0.000) ###    3
[    0.000,     3.259) #####  5
[    3.259,     6.517) #####  5
[    6.517,     9.776) ##     2
[    9.776,    13.034]        0
worst: rise_transition 3.50821 pF -13.034 %
```

## 8 Files with four waveforms an edge

The committed files of this release hold four waveforms an edge for gpio_strong (method section 5). The figures below were printed by the playback bench of `make models` of 2026-12-20 (`reports/extraction.md`, section 8), which runs the same kit bench as `oblique-trace kit --index-2 less-pad`. Its transistor runs are those of sections 1 to 7, so the transistor's medians are unchanged. The listings were not copied into this report.

| Corner | File | Model | Transistor |
|---|---|---|---|
| tt | sky130_gpio.ibs | 6.95 | 4.53 |
| tt | sky130_gpio_m55.ibs | 6.50 | 4.53 |
| ss | sky130_gpio.ibs | 2.84 | 4.66 |
| ss | sky130_gpio_m55.ibs | 2.72 | 4.66 |

The table below gives the median of each table for `sky130_gpio.ibs`, model and transistor.

| Corner | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| tt | 6.43 / 2.58 | 12.33 / 8.90 | 2.93 / 3.46 | 6.45 / 16.77 |
| ss | 3.23 / 4.48 | 2.08 / 1.11 | 13.56 / 7.45 | 2.44 / 7.91 |

Into 0.01 pF the model's 20 to 80% time is now 5.4% (tt, rising), 9.1% (tt, falling), 6.6% (ss, rising) and 9.6% (ss, falling) shorter than the transistor pad's (1.1687 against 1.2355 ns, 0.9044 against 0.9950 ns, 1.6197 against 1.7349 ns and 1.2921 against 1.4292 ns), against 19.1 to 23.1% with the pair alone. The delays moved the other way at tt, where the medians of cell_rise and cell_fall rose from 2.20 and 7.59 to 6.43 and 12.33.

The CI run of this release ("A model run that cannot be measured withholds its figure ...", `reports/extraction.md`, section 8) printed kit_median_error_pct = 6.954508 at tt and 2.838193 at ss, the figures of the table above, because its files equal the committed ones but for the run named in [Source].

## 9 Waveform fixtures by edge

This release writes the ground and Vio pair alone on the rising edge of gpio_strong and four fixtures on the falling edge (method section 5). The figures below were printed by the playback bench of the first `make models` run of 2026-12-21 (`reports/extraction.md`, section 9), whose files held gpio_strong. gpio_strong was then withheld from the committed files for its crossing on open_30cm, so the committed files have no model in the kit bench (`brief:net_open_30cm`), and the CI sample gives the figure of this release in CI: its run (`reports/extraction.md`, section 9) printed kit_median_error_pct = 7.041695 at tt and 5.463797 at ss, the figures of `sky130_gpio.ibs` in the table below.

| Corner | File | Model | Transistor |
|---|---|---|---|
| tt | sky130_gpio.ibs | 7.04 | 4.53 |
| tt | sky130_gpio_m55.ibs | 6.77 | 4.53 |
| ss | sky130_gpio.ibs | 5.46 | 4.66 |
| ss | sky130_gpio_m55.ibs | 5.38 | 4.66 |

The table below gives the median of each table for `sky130_gpio.ibs`, model and transistor.

| Corner | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| tt | 2.20 / 2.58 | 11.95 / 8.90 | 11.34 / 3.46 | 7.01 / 16.77 |
| ss | 5.48 / 4.48 | 1.84 / 1.11 | 17.39 / 7.45 | 2.37 / 7.91 |

Both medians stay within the bound of 10, but the rising edge into the kit's lightest loads is shorter than in the previous release: into 0.01 pF the model's 20 to 80% time is 19.1% shorter than the transistor pad's at tt (0.9998 against 1.2355 ns) and 21.3% at ss (1.3662 against 1.7349 ns), against 5.4% and 6.6% with four fixtures (section 8), as the pair alone gave before. The falling edge into 0.01 pF is 9.1% short at tt (0.9045 against 0.9950 ns) and 9.5% at ss (1.2931 against 1.4292 ns), as in section 8. The playback nets hold the rising edge within 0.75 in far_slew_ratio, so the pair trades the kit's lightest loads for the line nets, and the kit bench's rising transitions are printed and not bound.
