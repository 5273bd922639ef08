| I/O model whose [Model Spec] min column has Vmeas above Vinh
[IBIS Ver]      5.1
[File Name]     model_spec_levels.ibs
[File Rev]      1.0
[Component]     levels
[Manufacturer]  oblique-trace tests
[Package]
R_pkg           0.2        NA         NA
L_pkg           2nH        NA         NA
C_pkg           1pF        NA         NA
[Pin]  signal_name  model_name
1      IO           gpio_io
[Model]         gpio_io
Model_type      I/O
| variable      typ        min        max
C_comp          2.1pF      1.9pF      2.3pF
[Voltage Range] 3.3V       3.0V       3.6V
[Pulldown]
| voltage       I(typ)     I(min)     I(max)
-3.3            -100mA     -80mA      -120mA
6.6             100mA      80mA       120mA
[Pullup]
| voltage       I(typ)     I(min)     I(max)
-3.3            100mA      80mA       120mA
6.6             -100mA     -80mA      -120mA
[Model Spec]
| subparameter  typ        min        max
VINL            0.8        0.7        NA
Vinh            2.0        1.9        2.1
vmeas           1.65       1.95       0.5
[End]
