| I/O model with an unknown keyword and keywords in mixed spelling
[ibis_ver]      5.1
[FILE NAME]     unknown_keyword.ibs
[File_Rev]      1.0
[Component]     mixed
[Manufacturer]  oblique-trace tests
[Package]
R_pkg           0.2        0.1        0.3
L_pkg           2nH        1nH        3nH
C_pkg           1pF        0.5pF      1.5pF
[Pin]  signal_name  model_name
1      IO_P         gpio_io
2      IO_N         gpio_io
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1           2        0.2V   NA          NA          NA
[Model]         gpio_io
Model_type      I/O
Vinl = 0.8
Vinh = 2.0
C_comp          2pF        1.5pF      2.5pF
[pulldown]
0.0             0.0        0.0        0.0
1.8             30mA       20mA       40mA
[PULLUP]
0.0             0.0        0.0        0.0
1.8             -30mA      -20mA      -40mA
[gnd_clamp]
-1.8            -50mA      -40mA      -60mA
0.0             0.0        0.0        0.0
[Power   Clamp]
-1.8            50mA       40mA       60mA
0.0             0.0        0.0        0.0
[End]
