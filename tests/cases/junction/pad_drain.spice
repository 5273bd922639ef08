* one finger of the pad's pull-down driver, from the C-only extraction of the kit layout sky130_fd_io__top_gpiov2
X21 PAD a_13622_29838# VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 ad=3.875 pd=6.55 as=3.775 ps=11.51 w=5 l=0.6
