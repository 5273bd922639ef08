| Input model file without [IBIS Ver]
[File Name]     missing_ibis_ver.ibs
[File Rev]      1.0
[Component]     no_version
[Manufacturer]  oblique-trace tests
[Package]
R_pkg           0.2        NA         NA
L_pkg           2nH        NA         NA
C_pkg           1pF        NA         NA
[Pin]  signal_name  model_name
1      IN           gpio_in
[Model]         gpio_in
Model_type      Input
C_comp          2pF        NA         NA
[End]
