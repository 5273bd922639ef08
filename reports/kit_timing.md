# Kit timing tables: report

This report compares the committed models with the OUT to PAD timing tables of the kit Liberty (method section 7.4). Every figure below comes from four runs of `oblique-trace kit` of 2026-12-20 on this machine, at commit "Kit loads bench: output models and the pad into the kit Liberty's OUT to PAD loads ...", on the committed files `models/sky130_gpio.ibs` and `models/sky130_gpio_m55.ibs` and on the reduced extraction that their [Source] names (SHA-256 4af3bf74...). The listings are the standard error of those runs, copied unchanged. Times are in ns, loads in pF and errors in % of the kit value.

## 1 Runs

The table below lists the runs. Each ran with four workers, and the two corners of one reading ran side by side.

| Run | Command | Wall time |
|---|---|---|
| tt, index_2 less PAD | `oblique-trace kit --corner tt --ibs models/sky130_gpio.ibs --ibs models/sky130_gpio_m55.ibs --netlist build/extracted/sky130_fd_io__top_gpiov2.spice --jobs 4` | 391 s |
| ss, index_2 less PAD | `oblique-trace kit --corner ss --ibs models/sky130_gpio.ibs --ibs models/sky130_gpio_m55.ibs --netlist build/extracted/sky130_fd_io__top_gpiov2.spice --jobs 4` | 394 s |
| tt, index_2 whole | `oblique-trace kit --corner tt --ibs models/sky130_gpio.ibs --ibs models/sky130_gpio_m55.ibs --netlist build/extracted/sky130_fd_io__top_gpiov2.spice --index-2 whole --jobs 4` | 405 s |
| ss, index_2 whole | `oblique-trace kit --corner ss --ibs models/sky130_gpio.ibs --ibs models/sky130_gpio_m55.ibs --netlist build/extracted/sky130_fd_io__top_gpiov2.spice --index-2 whole --jobs 4` | 427 s |

Each run loads the extraction twice (about 84 s each at tt) and simulates 14 edges of the transistor pad, 24 to 60 s each, the largest loads taking longest.

## 2 Figures

The table below gives kit_median_error_pct of gpio_strong, the only output model of the files, for both readings of index_2. The bench uses the first reading.

| Corner | File | index_2 less PAD: model | transistor | index_2 whole: model | transistor |
|---|---|---|---|---|---|
| tt | sky130_gpio.ibs | 6.79 | 4.73 | 8.18 | 11.99 |
| tt | sky130_gpio_m55.ibs | 6.79 | 4.73 | 8.18 | 11.99 |
| ss | sky130_gpio.ibs | 6.10 | 4.66 | 5.41 | 5.00 |
| ss | sky130_gpio_m55.ibs | 6.05 | 4.66 | 5.28 | 5.00 |

Both files meet the bound of 10 at tt and ss, so no model is withheld. The table below gives the median of each table for `sky130_gpio.ibs`.

| Corner | Reading | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| tt | less PAD, model / transistor | 2.20 / 2.56 | 7.59 / 8.90 | 11.34 / 3.46 | 7.31 / 16.78 |
| ss | less PAD, model / transistor | 5.48 / 4.48 | 2.34 / 1.09 | 17.40 / 7.55 | 11.83 / 7.91 |
| tt | whole, model / transistor | 7.55 / 9.48 | 12.88 / 14.40 | 0.45 / 11.79 | 8.96 / 25.35 |
| ss | whole, model / transistor | 4.98 / 5.65 | 2.87 / 4.72 | 9.50 / 4.41 | 5.45 / 16.23 |

## 3 Reading of index_2

The grid itself gives the reading: the first index_2 value at tt, 1.12721 pF, is 0.01 pF plus the view's PAD capacitance of 1.117215 pF, and the template names the variable total_output_net_capacitance. The transistor pad is the measure of the reading, because it does not depend on the model. With the external load equal to index_2 less the PAD capacitance, its median is 4.73% at tt and 4.66% at ss. With the external load equal to index_2 it is 11.99% at tt and 5.00% at ss, and its smallest-load cell_rise at tt lies 17.0% above the kit against 2.6%. The first reading is therefore kept.

## 4 Findings

Into the kit's smallest loads the model's 20 to 80% time is shorter than the transistor pad's, while their delays agree within 2.7% at every load. At 0.01 pF the model's transition is 19.1% (tt, rising), 22.8% (tt, falling), 21.3% (ss, rising) and 23.1% (ss, falling) shorter than the pad's. At 2.345 pF the difference is 9.3 to 12.5%, and from 14.46 pF on it is below 10% on both edges at both corners. The model's waveforms are taken into 50 ohm fixtures, where the driver's own edge rate is hidden by the load, so the light-load edge rests on Ku and Kd alone. The figure that bounds this is the far-end 20 to 80% time of the edges issue, which stands on the pending list (`brief:edge_shape`).

The transistor pad's falling transition at the four smallest loads lies 17 to 19% above the kit at tt, and its rising transition 7 to 8% below the kit at ss. These are differences of the extraction from the kit's own netlist, which the models share.

## 5 Listings, index_2 less PAD capacitance

The listing below is that of `sky130_gpio.ibs` at tt.

```
sky130_gpio.ibs:gpio_strong at tt: kit, model and transistor, ns, errors in %
table                load pF        kit      model        pad   model%     pad%
cell_rise            0.01000     3.1114     3.1578     3.1910    +1.49    +2.56
cell_rise            0.06167     3.1404     3.1772     3.2139    +1.17    +2.34
cell_rise            0.38030     3.2873     3.2966     3.3544    +0.28    +2.04
cell_rise            2.34520     3.7391     3.8343     3.9170    +2.54    +4.76
cell_rise           14.46249     4.9135     5.0916     5.1020    +3.62    +3.84
cell_rise           89.18718    10.3611    10.1328    10.1713    -2.20    -1.83
cell_rise          549.99979    40.3345    38.3763    38.4810    -4.85    -4.60
cell_fall            0.01000     3.3366     3.5898     3.6337    +7.59    +8.90
cell_fall            0.06167     3.3500     3.6043     3.6529    +7.59    +9.04
cell_fall            0.38030     3.4303     3.6889     3.7566    +7.54    +9.51
cell_fall            2.34520     3.7950     4.0974     4.1679    +7.97    +9.83
cell_fall           14.46249     5.2915     5.6232     5.6340    +6.27    +6.47
cell_fall           89.18718     9.7296    10.5140    10.3751    +8.06    +6.63
cell_fall          549.99979    21.8624    23.1471    22.5491    +5.88    +3.14
rise_transition      0.01000     1.2040     0.9997     1.2355   -16.97    +2.62
rise_transition      0.06167     1.2100     1.0139     1.2437   -16.21    +2.78
rise_transition      0.38030     1.2463     1.0884     1.2894   -12.67    +3.46
rise_transition      2.34520     1.3196     1.3094     1.4429    -0.77    +9.35
rise_transition     14.46249     2.0313     1.9544     1.9843    -3.79    -2.32
rise_transition     89.18718     9.8492     8.7323     9.2128   -11.34    -6.46
rise_transition    549.99979    51.0137    47.0723    48.6198    -7.73    -4.69
fall_transition      0.01000     0.8423     0.7677     0.9950    -8.85   +18.13
fall_transition      0.06167     0.8499     0.7756     1.0013    -8.74   +17.81
fall_transition      0.38030     0.8721     0.8228     1.0366    -5.65   +18.87
fall_transition      2.34520     1.0228     1.0590     1.1944    +3.54   +16.78
fall_transition     14.46249     2.5252     2.3239     2.5762    -7.97    +2.02
fall_transition     89.18718     5.2630     5.6477     5.6786    +7.31    +7.90
fall_transition    549.99979    17.8629    17.1982    17.6753    -3.72    -1.05
median cell_rise: model 2.20%, transistor 2.56%
median cell_fall: model 7.59%, transistor 8.90%
median rise_transition: model 11.34%, transistor 3.46%
median fall_transition: model 7.31%, transistor 16.78%
median of 28 values: model 6.79%, transistor 4.73%
signed error of the model against the kit, (model - kit) / kit, %, 28 entries
[  -16.966,   -12.724) ##       2
[  -12.724,    -8.483) ####     4
[   -8.483,    -4.241) ####     4
[   -4.241,     0.000) ####     4
[    0.000,     4.241) ######   6
[    4.241,     8.483) ######## 8
[    8.483,    12.724)          0
[   12.724,    16.966]          0
worst: rise_transition 0.01000 pF -16.966 %
```

The listing below is that of `sky130_gpio.ibs` at ss.

```
sky130_gpio.ibs:gpio_strong at ss: kit, model and transistor, ns, errors in %
table                load pF        kit      model        pad   model%     pad%
cell_rise            0.01000     4.5995     4.3994     4.4421    -4.35    -3.42
cell_rise            0.06166     4.6328     4.4239     4.4716    -4.51    -3.48
cell_rise            0.38029     4.8382     4.5748     4.6521    -5.44    -3.85
cell_rise            2.34520     5.7390     5.3361     5.4819    -7.02    -4.48
cell_rise           14.46249     7.5758     7.1080     7.1509    -6.17    -5.61
cell_rise           89.18719    14.2464    13.4651    13.4779    -5.48    -5.39
cell_rise          549.99999    52.7040    49.1638    49.6453    -6.72    -5.80
cell_fall            0.01000     5.1321     5.0118     5.0700    -2.34    -1.21
cell_fall            0.06166     5.1549     5.0319     5.0986    -2.39    -1.09
cell_fall            0.38029     5.2814     5.1498     5.2543    -2.49    -0.51
cell_fall            2.34520     5.8212     5.7229     5.8467    -1.69    +0.44
cell_fall           14.46249     7.8623     7.7810     7.8229    -1.03    -0.50
cell_fall           89.18719    14.9061    14.5168    14.5444    -2.61    -2.43
cell_fall          549.99999    32.2318    31.8190    31.1212    -1.28    -3.45
rise_transition      0.01000     1.8722     1.3661     1.7349   -27.03    -7.33
rise_transition      0.06166     1.8884     1.3882     1.7478   -26.49    -7.45
rise_transition      0.38029     1.9730     1.5050     1.8183   -23.72    -7.84
rise_transition      2.34520     2.2596     1.8665     2.0748   -17.40    -8.18
rise_transition     14.46249     3.0098     2.7013     2.7415   -10.25    -8.92
rise_transition     89.18719    12.0776    10.9978    11.4923    -8.94    -4.85
rise_transition    549.99999    69.7648    61.7715    64.4983   -11.46    -7.55
fall_transition      0.01000     1.3244     1.0992     1.4292   -17.01    +7.91
fall_transition      0.06166     1.3318     1.1108     1.4388   -16.60    +8.03
fall_transition      0.38029     1.3801     1.1797     1.4923   -14.52    +8.13
fall_transition      2.34520     1.5829     1.5098     1.7251    -4.61    +8.98
fall_transition     14.46249     3.6559     3.2233     3.5339   -11.83    -3.34
fall_transition     89.18719     8.4480     7.9389     8.1541    -6.03    -3.48
fall_transition    549.99999    25.3399    23.9178    24.2500    -5.61    -4.30
median cell_rise: model 5.48%, transistor 4.48%
median cell_fall: model 2.34%, transistor 1.09%
median rise_transition: model 17.40%, transistor 7.55%
median fall_transition: model 11.83%, transistor 7.91%
median of 28 values: model 6.10%, transistor 4.66%
signed error of the model against the kit, (model - kit) / kit, %, 28 entries
[  -27.032,   -20.274) ###              3
[  -20.274,   -13.516) ####             4
[  -13.516,    -6.758) #####            5
[   -6.758,     0.000) ################ 16
[    0.000,     6.758)                  0
[    6.758,    13.516)                  0
[   13.516,    20.274)                  0
[   20.274,    27.032]                  0
worst: rise_transition 0.01000 pF -27.032 %
```

## 6 Listings, index_2 whole

The listing below is that of `sky130_gpio.ibs` at tt with the external load equal to index_2.

```
sky130_gpio.ibs:gpio_strong at tt: kit, model and transistor, ns, errors in %
table                load pF        kit      model        pad   model%     pad%
cell_rise            1.12721     3.1114     3.5493     3.6411   +14.07   +17.03
cell_rise            1.17888     3.1404     3.5642     3.6561   +13.49   +16.42
cell_rise            1.49751     3.2873     3.6497     3.7402   +11.02   +13.78
cell_rise            3.46242     3.7391     4.0213     4.0936    +7.55    +9.48
cell_rise           15.57970     4.9135     5.1765     5.1833    +5.35    +5.49
cell_rise           90.30440    10.3611    10.2061    10.2460    -1.50    -1.11
cell_rise          551.11700    40.3345    38.4415    38.5488    -4.69    -4.43
cell_fall            1.12721     3.3366     3.8620     3.9408   +15.75   +18.11
cell_fall            1.17888     3.3500     3.8729     3.9518   +15.61   +17.96
cell_fall            1.49751     3.4303     3.9383     4.0162   +14.81   +17.08
cell_fall            3.46242     3.7950     4.2839     4.3417   +12.88   +14.40
cell_fall           15.57970     5.2915     5.7400     5.7504    +8.47    +8.67
cell_fall           90.30440     9.7296    10.5636    10.4184    +8.57    +7.08
cell_fall          551.11700    21.8624    23.1728    22.5746    +5.99    +3.26
rise_transition      1.12721     1.2040     1.2043     1.3703    +0.02   +13.81
rise_transition      1.17888     1.2100     1.2103     1.3746    +0.02   +13.60
rise_transition      1.49751     1.2463     1.2438     1.3983    -0.20   +12.19
rise_transition      3.46242     1.3196     1.3619     1.4751    +3.21   +11.79
rise_transition     15.57970     2.0313     2.0405     2.0724    +0.45    +2.02
rise_transition     90.30440     9.8492     8.8348     9.3227   -10.30    -5.35
rise_transition    551.11700    51.0137    47.1608    48.7113    -7.55    -4.51
fall_transition      1.12721     0.8423     0.9197     1.1050    +9.19   +31.19
fall_transition      1.17888     0.8499     0.9261     1.1092    +8.96   +30.51
fall_transition      1.49751     0.8721     0.9633     1.1341   +10.46   +30.05
fall_transition      3.46242     1.0228     1.1804     1.2821   +15.40   +25.35
fall_transition     15.57970     2.5252     2.4256     2.7100    -3.94    +7.32
fall_transition     90.30440     5.2630     5.6779     5.7078    +7.88    +8.45
fall_transition    551.11700    17.8629    17.2280    17.7073    -3.55    -0.87
median cell_rise: model 7.55%, transistor 9.48%
median cell_fall: model 12.88%, transistor 14.40%
median rise_transition: model 0.45%, transistor 11.79%
median fall_transition: model 8.96%, transistor 25.35%
median of 28 values: model 8.18%, transistor 11.99%
signed error of the model against the kit, (model - kit) / kit, %, 28 entries
[  -15.745,   -11.809)         0
[  -11.809,    -7.873) #       1
[   -7.873,    -3.936) ###     3
[   -3.936,     0.000) ###     3
[    0.000,     3.936) ####    4
[    3.936,     7.873) ###     3
[    7.873,    11.809) ####### 7
[   11.809,    15.745] ####### 7
worst: cell_fall 1.12721 pF +15.745 %
```

The listing below is that of `sky130_gpio.ibs` at ss with the external load equal to index_2.

```
sky130_gpio.ibs:gpio_strong at ss: kit, model and transistor, ns, errors in %
table                load pF        kit      model        pad   model%     pad%
cell_rise            1.17301     4.5995     4.9340     5.0805    +7.27   +10.46
cell_rise            1.22467     4.6328     4.9551     5.1039    +6.96   +10.17
cell_rise            1.54330     4.8382     5.0790     5.2323    +4.98    +8.15
cell_rise            3.50821     5.7390     5.6215     5.7523    -2.05    +0.23
cell_rise           15.62550     7.5758     7.2281     7.2649    -4.59    -4.10
cell_rise           90.35020    14.2464    13.5589    13.5722    -4.83    -4.73
cell_rise          551.16300    52.7040    49.2513    49.7242    -6.55    -5.65
cell_fall            1.17301     5.1321     5.4073     5.5393    +5.36    +7.93
cell_fall            1.22467     5.1549     5.4226     5.5548    +5.19    +7.76
cell_fall            1.54330     5.2814     5.5139     5.6457    +4.40    +6.90
cell_fall            3.50821     5.8212     5.9883     6.0962    +2.87    +4.72
cell_fall           15.62550     7.8623     7.9435     7.9854    +1.03    +1.57
cell_fall           90.35020    14.9061    14.5877    14.6036    -2.14    -2.03
cell_fall          551.16300    32.2318    31.8552    31.1566    -1.17    -3.34
rise_transition      1.17301     1.8722     1.6994     1.9547    -9.23    +4.41
rise_transition      1.22467     1.8884     1.7090     1.9618    -9.50    +3.88
rise_transition      1.54330     1.9730     1.7627     2.0012   -10.66    +1.43
rise_transition      3.50821     2.2596     1.9651     2.1400   -13.03    -5.30
rise_transition     15.62550     3.0098     2.8105     2.8510    -6.62    -5.27
rise_transition     90.35020    12.0776    11.1309    11.6350    -7.84    -3.66
rise_transition    551.16300    69.7648    61.8956    64.6161   -11.28    -7.38
fall_transition      1.17301     1.3244     1.3252     1.6000    +0.06   +20.81
fall_transition      1.22467     1.3318     1.3338     1.6062    +0.15   +20.60
fall_transition      1.54330     1.3801     1.3856     1.6426    +0.40   +19.03
fall_transition      3.50821     1.5829     1.6849     1.8398    +6.45   +16.23
fall_transition     15.62550     3.6559     3.3747     3.7294    -7.69    +2.01
fall_transition     90.35020     8.4480     7.9830     8.1919    -5.50    -3.03
fall_transition    551.16300    25.3399    23.9576    24.2943    -5.45    -4.13
median cell_rise: model 4.98%, transistor 5.65%
median cell_fall: model 2.87%, transistor 4.72%
median rise_transition: model 9.50%, transistor 4.41%
median fall_transition: model 5.45%, transistor 16.23%
median of 28 values: model 5.41%, transistor 5.00%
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
