|*****************************************************************
| DDR2-400 receiver: one Input model with [Receiver Thresholds]
|*****************************************************************
[IBIS Ver]      5.1
[File Name]     ddr2_thresholds.ibs
[File Rev]      1.0
[Date]          2024-05-01
[Source]        Written by hand as a parser test input
|
[Component]     ddr2_receiver
[Manufacturer]  oblique-trace tests
[Package]
| variable      typ        min        max
R_pkg           250m       200m       300m
L_pkg           2.0nH      1.5nH      2.5nH
C_pkg           0.8pF      0.6pF      1.0pF
[Pin]  signal_name  model_name
1      DQ0          ddr2_in
2      VDDQ         POWER
3      VSSQ         GND
|
[Model]         ddr2_in
Model_type      Input
Polarity        Non-Inverting
Vinl = 0.775V
Vinh = 1.025V
| variable      typ        min        max
C_comp          2.0pF      1.8pF      2.2pF
[Voltage Range] 1.8V       1.7V       1.9V
[GND Clamp]
| voltage       I(typ)     I(min)     I(max)
-1.8            -80mA      -60mA      -100mA
-0.6            -1.2mA     -0.8mA     -1.6mA
0.0             0.0        0.0        0.0
1.8             0.0        0.0        0.0
[Receiver Thresholds]
Vth      = 0.9V
Vth_min  = 0.882V
Vth_max  = 0.918V
Vinh_ac  = 0.25V
Vinh_dc  = 0.125V
Vinl_ac  = -0.25V
Vinl_dc  = -0.125V
|
[End]
