# ---------------------------------------------------------------------------
# seed_20261221.toml : nets of the review draw of seed 20261221 that missed
# ---------------------------------------------------------------------------

# board trace of the ladder nets, as config/nets.toml
[trace]
delay_per_m = 6.0e-9    # s/m
r_per_m     = 3.3       # ohm/m
section_m   = 0.005     # ladder section, 30 ps of delay

# crossing_ratio 5.22 at ff, rising, at Vinh
[[net]]
name    = "vtt_near_50"
kind    = "termination"
r       = 45.0
v_share = 0.5

# crossing_ratio 1.22 at ff, falling, at Vinl
[[net]]
name       = "line_47_26cm"
kind       = "line"
series_r   = 47.0
length_m   = 0.26
z0         = 58.0
receiver_c = 7.9e-12

# far_slew_rise_ratio 1.31 at tt and 1.36 at ss
[[net]]
name = "cap_4p1"
kind = "capacitor"
c    = 4.1e-12

# far_slew_rise_ratio 1.08 at ff; the transistor run falling at ff_m55 did
# not end within the bench's 60 minutes
[[net]]
name       = "line_27_38cm"
kind       = "line"
series_r   = 27.0
length_m   = 0.38
z0         = 63.0
receiver_c = 5.8e-12

# the input model is not played back on these nets
[source]
r   = 50.0
net = "line_47_26cm"

[ci]
output = ["vtt_near_50", "line_47_26cm", "cap_4p1", "line_27_38cm"]
input  = []
