| Input models: one with corners and a [GND Clamp] max column of NA,
| one without corners whose [POWER Clamp] carries a min column
[IBIS Ver]      5.1
[File Name]     corner_na_column.ibs
[File Rev]      1.0
[Component]     corners
[Manufacturer]  oblique-trace tests
[Package]
R_pkg           0.2        NA         NA
L_pkg           2nH        NA         NA
C_pkg           1pF        NA         NA
[Pin]  signal_name  model_name
1      IN           gpio_in
2      IN_TT        gpio_in_tt
[Model]         gpio_in
Model_type      Input
| variable      typ        min        max
C_comp          2.1pF      1.9pF      2.3pF
| C_comp corners: typ=tt min=ss max=ff
[Voltage Range] 1.8V       1.62V      1.98V
[GND Clamp]
| voltage       I(typ)     I(min)     I(max)
-1.8            -80mA      -60mA      NA
-0.6            -1.2mA     -0.8mA     NA
0.0             0.0        0.0        NA
1.8             0.0        0.0        NA
[POWER Clamp]
| voltage       I(typ)     I(min)     I(max)
-1.8            80mA       60mA       100mA
0.0             0.0        0.0        0.0
[Model]         gpio_in_tt
Model_type      Input
| variable      typ        min        max
C_comp          2.1pF      NA         NA
| C_comp corners: typ=tt min=NA max=NA
[Voltage Range] 1.8V       NA         NA
[POWER Clamp]
| voltage       I(typ)     I(min)     I(max)
-1.8            80mA       60mA       NA
0.0             0.0        0.0        NA
[End]
