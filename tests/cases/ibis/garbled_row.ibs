| I/O model whose [Pulldown] holds one garbled row
[IBIS Ver]      5.1
[File Name]     garbled_row.ibs
[File Rev]      1.0
[Component]     garbled
[Manufacturer]  oblique-trace tests
[Package]
R_pkg           0.2        NA         NA
L_pkg           2nH        NA         NA
C_pkg           1pF        NA         NA
[Pin]  signal_name  model_name
1      IO           gpio_io
[Model]         gpio_io
Model_type      I/O
C_comp          2pF        NA         NA
[Pulldown]
| voltage       I(typ)     I(min)     I(max)
0.0             0.0        0.0        0.0
1.0  abc  NA  NA
1.8             30mA       20mA       40mA
[Pullup]
0.0             0.0        0.0        0.0
1.8             -30mA      -20mA      -40mA
[End]
