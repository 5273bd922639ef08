| Input model whose C_comp corner line names ss in two columns
[IBIS Ver]      5.1
[File Name]     c_comp_corner_twice.ibs
[File Rev]      1.0
[Component]     corners
[Manufacturer]  oblique-trace tests
[Package]
R_pkg           0.2        NA         NA
L_pkg           2nH        NA         NA
C_pkg           1pF        NA         NA
[Pin]  signal_name  model_name
1      IN           gpio_in
[Model]         gpio_in
Model_type      Input
| variable      typ        min        max
C_comp          2.1pF      1.9pF      2.3pF
| C_comp corners: typ=tt min=ss max=ss
[End]
