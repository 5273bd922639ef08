# ---------------------------------------------------------------------------
# seed_20261222.toml : nets of the review draw of seed 20261222 that missed
# ---------------------------------------------------------------------------

# board trace of the ladder nets, as config/nets.toml
[trace]
delay_per_m = 6.0e-9    # s/m
r_per_m     = 3.3       # ohm/m
section_m   = 0.005     # ladder section, 30 ps of delay

# crossing_ratio 1.995 at ff, rising, at midway, and 8.712 at ss, rising, at
# Vinh in the -55 C file; none in sky130_gpio.ibs, whose model far end did
# not reach Vinh in its fast window
[[net]]
name    = "vtt70_third"
kind    = "termination"
r       = 70.0
v_share = 0.33

# far_slew_rise_ratio 2.305 at tt and 8.594 at ff
[[net]]
name       = "line_20_30cm"
kind       = "line"
series_r   = 20.0
length_m   = 0.30
z0         = 55.0
receiver_c = 4e-12

# the input model is not played back on these nets
[source]
r   = 50.0
net = "line_20_30cm"

[ci]
output = ["vtt70_third", "line_20_30cm"]
input  = []
