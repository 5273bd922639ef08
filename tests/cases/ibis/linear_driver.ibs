| Output model of the hand pad's linear driver, 50 ohm down and 40 ohm up,
| with its diode-law clamps; Ku rises from 0 to 1 between 0.2 and 0.7 ns
[IBIS Ver]      5.1
[File Name]     linear_driver.ibs
[File Rev]      1.0
[Component]     linear
[Manufacturer]  oblique-trace tests
[Package]
R_pkg           0.2        NA         NA
L_pkg           2nH        NA         NA
C_pkg           1pF        NA         NA
[Pin]  signal_name  model_name
1      PAD          gpio_strong
[Model]         gpio_strong
Model_type      I/O
Polarity        Non-Inverting
Enable          Active-Low
Vmeas = 1.65
Cref = 0
Rref = 50
Vref = 1.65
| variable      typ        min        max
C_comp          2pF        NA         NA
| C_comp corners: typ=tt min=NA max=NA
[Voltage Range] 3.3V       NA         NA
[Pulldown]
| voltage       I(typ)         I(min)         I(max)
-3.3            -6.600000e-02  NA             NA
-1.65           -3.300000e-02  NA             NA
-0.6            -1.200000e-02  NA             NA
-0.3            -6.000000e-03  NA             NA
0               0.000000e+00   NA             NA
1.65            3.300000e-02   NA             NA
3.3             6.600000e-02   NA             NA
4.95            9.900000e-02   NA             NA
6.6             1.320000e-01   NA             NA
[Pullup]
| voltage       I(typ)         I(min)         I(max)
-3.3            8.250000e-02   NA             NA
-1.65           4.125000e-02   NA             NA
-0.6            1.500000e-02   NA             NA
-0.3            7.500000e-03   NA             NA
0               0.000000e+00   NA             NA
1.65            -4.125000e-02  NA             NA
3.3             -8.250000e-02  NA             NA
4.95            -1.237500e-01  NA             NA
6.6             -1.650000e-01  NA             NA
[GND Clamp]
| voltage       I(typ)         I(min)         I(max)
-3.3            -5.987414e-02  NA             NA
-1.65           -2.446919e-04  NA             NA
-0.6            -7.389054e-06  NA             NA
-0.3            -2.718276e-06  NA             NA
0               -9.999833e-07  NA             NA
1.65            0.000000e+00   NA             NA
3.3             9.999833e-07   NA             NA
4.95            0.000000e+00   NA             NA
6.6             0.000000e+00   NA             NA
[POWER Clamp]
| voltage       I(typ)         I(min)         I(max)
-3.3            5.987414e-02   NA             NA
-1.65           2.446919e-04   NA             NA
-0.6            7.389054e-06   NA             NA
-0.3            2.718276e-06   NA             NA
0               0.000000e+00   NA             NA
1.65            0.000000e+00   NA             NA
3.3             0.000000e+00   NA             NA
4.95            0.000000e+00   NA             NA
6.6             0.000000e+00   NA             NA
[Ramp]
| variable      typ                  min    max
dV/dt_r         1.100000e+00/3e-10   NA     NA
dV/dt_f         9.900000e-01/3e-10   NA     NA
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 0
C_fixture = 0
| time          V(typ)         V(min)         V(max)
0               0.000000e+00   NA             NA
2e-10           0.000000e+00   NA             NA
3e-10           4.024390e-01   NA             NA
4e-10           7.857143e-01   NA             NA
5e-10           1.151163e+00   NA             NA
6e-10           1.500000e+00   NA             NA
7e-10           1.833333e+00   NA             NA
1e-09           1.833333e+00   NA             NA
[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
C_fixture = 0
| time          V(typ)         V(min)         V(max)
0               1.650000e+00   NA             NA
2e-10           1.650000e+00   NA             NA
3e-10           2.012195e+00   NA             NA
4e-10           2.357143e+00   NA             NA
5e-10           2.686047e+00   NA             NA
6e-10           3.000000e+00   NA             NA
7e-10           3.300000e+00   NA             NA
1e-09           3.300000e+00   NA             NA
[Falling Waveform]
R_fixture = 50
V_fixture = 0
C_fixture = 0
| time          V(typ)         V(min)         V(max)
0               1.833333e+00   NA             NA
2e-10           1.833333e+00   NA             NA
3e-10           1.500000e+00   NA             NA
4e-10           1.151163e+00   NA             NA
5e-10           7.857143e-01   NA             NA
6e-10           4.024390e-01   NA             NA
7e-10           0.000000e+00   NA             NA
1e-09           0.000000e+00   NA             NA
[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
C_fixture = 0
| time          V(typ)         V(min)         V(max)
0               3.300000e+00   NA             NA
2e-10           3.300000e+00   NA             NA
3e-10           3.000000e+00   NA             NA
4e-10           2.686047e+00   NA             NA
5e-10           2.357143e+00   NA             NA
6e-10           2.012195e+00   NA             NA
7e-10           1.650000e+00   NA             NA
1e-09           1.650000e+00   NA             NA
[End]
