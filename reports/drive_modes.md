# Drive modes and the 50 ohm load-line ranking

The figures below come from the runs in this table, made on this machine (8 cores) on 2026-12-21 with ngspice-45 (libngspice) on the reduced C-only extraction. Runs marked shared had other simulations beside them, so their seconds are those of a shared machine.

| Run | Command | Machine |
|---|---|---|
| characterisation | `oblique-trace characterise --config config/default.toml` with gpio_strong, gpio_strong_slow, gpio_weak, gpio_pullup, gpio_pulldown and gpio_input at tt, ss, ff and ff_m55 (68 jobs, 221 points simulated, load 4016.1 s and analyses 20551.3 s summed); it stopped on the settle check of gpio_strong_slow falling into 50 ohm to Vio at tt, and a second run with the window of SLOW = 1 of method section 5 simulated the 40 full runs of gpio_strong_slow again (load 746.6 s, analyses 2616.4 s) | shared |
| make models, first | `make models` on the code of commit 4f2aa87 without the `[[withheld]]` entries of gpio_strong_slow: both files with gpio_strong, gpio_strong_slow and gpio_input played back on all five nets at every corner, and `sky130_gpio.ibs` ranked at tt | shared with the one-column run |
| make models, committed | `make models` on the code of commit 4f2aa87, which wrote the committed files; every transistor run came from the cache of the first run, and it ended in SIGNOFF PARTIAL with spec 8 of 8 items passed | shared with the one-column run |
| one-column | `oblique-trace characterise --config config/single_corner.toml` and `signoff run signoff/gpio.toml --only spec -D ibs=build/models/single/sky130_gpio_tt.ibs -D ibs_m55=build/models/single/sky130_gpio_ss.ibs -D ibs_rank=build/models/single/sky130_gpio_tt.ibs -D nets=all -D jobs=3`, in a copy of the project that shared the cache of the main folder | shared with both make models runs |
| CI | `.ci/run` on a clean clone (section 6) | alone |

## 1 Modes

The encoding of the modes was read from the kit's Verilog model and the `when` of its Liberty arcs (method section 5.5). The table below gives what each model of this release became.

| Model | DM[2:0], SLOW | Sides (0, 1) | Form | In the committed files |
|---|---|---|---|---|
| gpio_strong | 110, 0 | strong, strong | staged driver, two stages | yes, as before |
| gpio_strong_slow | 110, 1 | strong, strong | staged driver, two stages, the forms of gpio_strong | no, withheld for its misses (section 3) |
| gpio_weak | 111, 0 | resistive, resistive | one table pair, fixtures of 5 kohm | no, [GND Clamp] needs 127 rows (129 in the -55 C file) |
| gpio_pullup | 010, 0 | strong, resistive | one table pair, fixtures of 5 kohm | no, [GND Clamp] needs 127 rows (129) |
| gpio_pulldown | 011, 0 | resistive, strong | one table pair, fixtures of 5 kohm | no, [GND Clamp] needs 127 rows (129) |
| gpio_weak_slow, gpio_pullup_slow, gpio_pulldown_slow | 111, 010, 011 with SLOW = 1 | | not characterised | no (`signoff/pending`) |

## 2 Characterisation

The table below gives the summary lines of the characterisation for the new models at each corner: C_comp, the [Pulldown] current at Vio, the 20 to 80% times of [Ramp] into R_load (50 ohm for gpio_strong_slow, 5 kohm for the others) and the resistance of each resistive side at Vio/2.

| Model | Corner | C_comp | [Pulldown] at Vio | [Ramp] rising, falling | Resistive side |
|---|---|---|---|---|---|
| gpio_strong_slow | tt | 2.0140 pF | 78.7509 mA | 62.04, 70.54 ns | |
| gpio_strong_slow | ss | 2.0593 pF | 54.3600 mA | 108.25, 121.28 ns | |
| gpio_strong_slow | ff | 1.9701 pF | 106.5722 mA | 35.19, 40.95 ns | |
| gpio_strong_slow | ff_m55 | 1.9680 pF | 109.3728 mA | 32.13, 37.87 ns | |
| gpio_weak | tt | 2.0142 pF | 0.6974 mA | 6.40, 6.43 ns | 4730.5 ohm down, 4791.7 ohm up |
| gpio_weak | ss | 2.0593 pF | 0.4970 mA | 7.38, 7.40 ns | 6034.1, 6111.9 ohm |
| gpio_weak | ff | 1.9704 pF | 0.9491 mA | 5.53, 5.58 ns | 3792.3, 3837.2 ohm |
| gpio_weak | ff_m55 | 1.9679 pF | 0.9615 mA | 5.48, 5.53 ns | 3743.6, 3786.3 ohm |
| gpio_pullup | tt | 2.0142 pF | 78.7509 mA | 6.40, 1.08 ns | 4791.7 ohm up |
| gpio_pullup | ss | 2.0591 pF | 54.3600 mA | 7.38, 1.57 ns | 6111.9 ohm |
| gpio_pullup | ff | 1.9702 pF | 106.5722 mA | 5.53, 0.75 ns | 3837.2 ohm |
| gpio_pullup | ff_m55 | 1.9678 pF | 109.3728 mA | 5.48, 0.72 ns | 3786.3 ohm |
| gpio_pulldown | tt | 2.0143 pF | 0.6974 mA | 1.32, 6.43 ns | 4730.5 ohm down |
| gpio_pulldown | ss | 2.0594 pF | 0.4970 mA | 1.89, 7.40 ns | 6034.1 ohm |
| gpio_pulldown | ff | 1.9704 pF | 0.9491 mA | 0.98, 5.58 ns | 3792.3 ohm |
| gpio_pulldown | ff_m55 | 1.9674 pF | 0.9615 mA | 0.92, 5.53 ns | 3743.6 ohm |

The stage sums of gpio_strong_slow held within 0.0823 (tt), 0.0233 (ss), 0.1970 (ff) and 0.0145 (ff_m55) of the local bound, and the derived coefficients of gpio_strong_slow_unit ran from 0 to 1 within 0.006 on both edges at every corner, with no row patched. The slow pre-driver makes the [Ramp] of gpio_strong_slow 28 to 36 times as long as that of gpio_strong (2.19 ns rising at tt).

## 3 gpio_strong_slow in the playback of make models

The table below gives the figures of gpio_strong_slow in the first `make models` run, the worst over both files and all five nets at each corner. The bench's logs of that run were replaced by those of the committed run before every I-V and C_comp figure at ff and ff_m55 was copied out, and those cells read not kept. Its crossing figures on mid_term were not measured at any corner, because the bench's fast window of 21 ns ended before the far end reached 80% of its swing. The window of a mode with SLOW = 1 is 300 ns since (method section 7.3), and no run with it was made.

| Corner | crossing_ratio (bound 1) | far_slew_rise_ratio (bound 1) | kit_median_error_pct (bound 10), model and transistor pad | iv_error_pct | iv_local_error_pct | ccomp_error_pct |
|---|---|---|---|---|---|---|
| tt | 1.351 (rc_long falling at Vinl) | 1.447 | 11.609 and 11.415 | 0.4503 | 0.4785 | 0.1328 |
| ss | 2.700 (series_10cm falling at Vinh) | 0.718 | 5.697 and 8.597 | 0.5019 | 0.5451 | 0.0165 |
| ff | 3.385 (open_30cm falling at Vinl) | 3.055 | not compared (no kit view) | 0.4247 | not kept | not kept |
| ff_m55 | 3.467 (open_30cm falling at Vinl) | 2.590 | not compared (no kit view) | not kept | not kept | not kept |

At tt the transistor pad itself lies 11.415% from the kit's tables of the slow mode, against 4.527% for gpio_strong, so the kit miss at tt belongs to the netlist and not to the model. The crossing misses are the model's. The stages and forms of gpio_strong were taken over without a study of the slow pre-driver, whose legs switch over tens of nanoseconds. gpio_strong_slow is withheld from both files by the `[[withheld]]` entries of `config/default.toml`, which give these figures, and it stands on `signoff/pending`.

## 4 Committed files

The committed files hold gpio_strong and gpio_input as in the previous release. The table below gives the bench's figures of the committed `make models` run, the worst over both files and all five nets at each corner. They equal those of the previous release, because every transistor and model run came from the same cache.

| Corner | crossing_ratio | far_slew_rise_ratio | iv_error_pct | iv_local_error_pct | ccomp_error_pct | kit_median_error_pct | unscheduled_crossing_ratio |
|---|---|---|---|---|---|---|---|
| tt | 0.617 | 0.349 | 0.511 | 0.527 | 0.049 | 5.172 | 1.644 |
| ss | 0.485 | 0.410 | 0.502 | 0.571 | 0.021 | 5.218 | 1.231 |
| ff | 0.964 | 0.996 | 0.425 | 0.491 | 0.183 | | 2.881 |
| ff_m55 | 0.930 | 0.853 | 0.442 | 0.487 | 0.144 | | 2.973 |
