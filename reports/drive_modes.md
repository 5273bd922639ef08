# Drive modes and the 50 ohm load-line ranking

The figures below come from the runs in this table, made on this machine (8 cores) on 2026-12-21 with ngspice-45 (libngspice) on the reduced C-only extraction. Runs marked shared had other simulations beside them, so their seconds are those of a shared machine.

| Run | Command | Machine |
|---|---|---|
| characterisation | `oblique-trace characterise --config config/default.toml` with gpio_strong, gpio_strong_slow, gpio_weak, gpio_pullup, gpio_pulldown and gpio_input at tt, ss, ff and ff_m55 (68 jobs, 221 points simulated, load 4016.1 s and analyses 20551.3 s summed); it stopped on the settle check of gpio_strong_slow falling into 50 ohm to Vio at tt, and a second run with the window of SLOW = 1 of method section 5 simulated the 40 full runs of gpio_strong_slow again (load 746.6 s, analyses 2616.4 s) | shared |
| make models, first | `make models` on the code of commit 4f2aa87 without the fast window of SLOW = 1 of method section 7.3 and without the `[[withheld]]` entries of gpio_strong_slow: both files with gpio_strong, gpio_strong_slow and gpio_input played back on all five nets at every corner, and `sky130_gpio.ibs` ranked at tt | shared with the one-column run |
| make models, committed | `make models` on the code of commit 4f2aa87, which wrote the committed files; every transistor run came from the cache of the first run, and it ended in SIGNOFF PARTIAL with spec 8 of 8 items passed | shared with the one-column run |
| one-column | `oblique-trace characterise --config config/single_corner.toml` and `signoff run signoff/gpio.toml --only spec -D ibs=build/models/single/sky130_gpio_tt.ibs -D ibs_m55=build/models/single/sky130_gpio_ss.ibs -D ibs_rank=build/models/single/sky130_gpio_tt.ibs -D nets=all -D jobs=4` on the code of the CI run with gpio_strong_slow taken out of `config/single_corner.toml`, after a first bench with `-D jobs=3` in a copy of the project that shared the cache and was stopped (section 5); the benches at ff and ff_m55 fail, because no file names those corners | the first bench shared with both make models runs, the second alone |
| CI | `.ci/run` on a clean clone (section 7) | alone |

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

## 5 Resistive models at tt

gpio_weak was played back at tt from a file of one column (`sky130_gpio.ibs` could not hold it, section 1), written by `oblique-trace characterise` with gpio_weak alone and typ = tt, by `signoff run signoff/gpio.toml --only spec` with that file on all five nets (a second copy of it under another name stood in as the second file, as the bench needs two). The table below gives its figures, with the bounds of the specification. They are those of the run with the step rule of method section 7.3 for edges of the weak legs.

| Figure | Value | Where |
|---|---|---|
| crossing_ratio | 1.891, a miss | mid_term rising at midway 1.650 V: transistor 2544.8 ps, model 2304.2 ps after OUT; Vinl and Vinh lie outside the swing of 32 mV |
| far_slew_rise_ratio | 2.686, a miss | mid_term: transistor 821.5 ps, model 931.8 ps |
| crossing_ratio on series_10cm, open_30cm and rc_long | 0.709 at most | open_30cm falling at Vinh; the lines of cap_10p were not copied out before the bench's log was replaced |
| iv_error_pct | 11.537, a miss | [Pullup] at Vio - V = 4.1875 V (pad at -0.888 V); [Pulldown] 0.492 |
| iv_local_error_pct | 0.530 | driver-off state |
| ccomp_error_pct | 0.038 | 2.0142 pF in the file, 2.0150 pF by the ramp |
| kit_median_error_pct | 5.649 | transistor pad 6.961 |
| loadline_error_pct | 0.163 | pull-up, 0.6801 mA against 0.6813 mA |

Two figures miss. On mid_term (50 ohm to Vio/2 behind the package) the weak legs move the far end by 32 mV, and the model reaches the middle of that swing 240 ps early with an edge 13% slower. The coefficients come from the 5 kohm fixtures, where the leg sees a large swing of its own voltage, and into 50 ohm at mid-rail it stays in another region, so its switching does not scale as one table pair says. The [Pullup] miss lies where the ground clamp conducts tens of milliamps: the table is the difference of the driver-high and driver-off sweeps, whose currents each carry the DC solution's relative tolerance (reltol = 1e-3), about 50 to 80 uA there, against a pull-up of about 0.5 mA. A tighter reltol for the sweeps of a resistive mode was not tried in this release.

gpio_pullup and gpio_pulldown, and gpio_weak at ss, were played back from the one-column files of `config/single_corner.toml` (the one-column run). A first bench of that run with three workers a corner, beside both `make models` runs, was stopped at tt by its limit of 60 minutes and at ss by hand, and a second bench with four workers a corner, after CI, took its finished runs from the cache and printed every figure below. The table gives the worst over the five nets of each figure, with the item where it lies. The one-column gpio_strong of the same files gave crossing_ratio 1.390 at tt (open_30cm falling at midway) and 1.248 at ss (mid_term falling at Vinl), where the committed three-column files give 0.617 and 0.485, so the one-column files judge the resistive models and not gpio_strong.

| Model | Corner | crossing_ratio | far_slew_rise_ratio | iv_error_pct | kit_median_error_pct, model and transistor pad | Not measured |
|---|---|---|---|---|---|---|
| gpio_weak | tt | 1.891 (mid_term rising, midway) | 2.686 | 11.537 ([Pullup] at Vio - V = 4.1875 V) | 5.649 and 6.961 | |
| gpio_weak | ss | 1.012 (mid_term falling, midway) | 5.220 | 17.940 ([Pullup] at Vio - V = 3.7775 V) | 7.286 and 5.712 | |
| gpio_pullup | tt | 4.469 (open_30cm falling, midway) | 12.593 | 11.537 ([Pullup]) | 10.238 and 8.214 | open_30cm rising, halted by its count |
| gpio_pullup | ss | 10.553 (mid_term falling, midway) | 16.837 | 17.940 ([Pullup]) | 7.189 and 5.426 | open_30cm rising |
| gpio_pulldown | tt | 5.775 (open_30cm rising, Vinh) | 20.184 | 0.502 | 6.791 and 3.862 | open_30cm falling; far end of mid_term rising |
| gpio_pulldown | ss | 5.051 (open_30cm rising, Vinh) | 8.028 | 0.574 | 6.264 and 5.496 | far end of mid_term rising |

Every resistive and mixed model misses crossing_ratio and far_slew_rise_ratio at both corners, and the two with a weak pull-up miss iv_error_pct. The mixed models miss most on the edge of their strong side: the falling edge of gpio_pullup and the rising edge of gpio_pulldown are the strong legs of gpio_strong written as one table pair with coefficients from 5 kohm fixtures, where the pad barely loads them. gpio_strong needs its stages and the ground and Vio pair of 50 ohm to hold those edges (method section 5.3), and neither was built for the mixed modes. gpio_pullup's kit median at tt (10.238) misses as well, with its transistor pad at 8.214. The rising edge of gpio_pullup into open_30cm at tt was halted by its count: its strong pull-down turns off at the start of that edge and rings the line, while the step rule of a weak rising edge gives the run a count of about 8000 points. The models stay out of the committed files by the row rule, and these misses stand on `signoff/pending` beside it.

## 6 Load-line ranking

The table below gives the rankings that the bench printed. Each current is that of the file's typ column with the clamps added back, and of the transistor pad at its operating point, both into 50 ohm from Vio (pull-down) or to ground (pull-up), at tt.

| Run | Side | Model | File current | Transistor current | Order of the file | Order of the transistor |
|---|---|---|---|---|---|---|
| CI (`sky130_gpio_rank.ibs`) | pull-down | gpio_strong | 51.6766 mA at 0.7162 V | 51.7430 mA at 0.7128 V | gpio_strong > gpio_weak | gpio_strong > gpio_weak |
| | | gpio_weak | 0.6901 mA at 3.2655 V | 0.6902 mA at 3.2655 V | | |
| | pull-up | gpio_strong | 28.5891 mA at 1.4295 V | 28.6740 mA at 1.4337 V | gpio_strong > gpio_weak | gpio_strong > gpio_weak |
| | | gpio_weak | 0.6801 mA at 0.0340 V | 0.6813 mA at 0.0341 V | | |
| one-column, tt (`sky130_gpio_tt.ibs`) | pull-down | gpio_strong | 51.6766 mA at 0.7162 V | 51.7430 mA at 0.7128 V | gpio_pullup = gpio_strong > gpio_weak = gpio_pulldown | gpio_strong = gpio_pullup > gpio_pulldown = gpio_weak |
| | | gpio_pullup | 51.6810 mA at 0.7159 V | 51.7430 mA at 0.7128 V | | |
| | | gpio_weak, gpio_pulldown | 0.6901 mA at 3.2655 V | 0.6902 mA at 3.2655 V | | |
| | pull-up | gpio_strong | 28.5891 mA at 1.4295 V | 28.6740 mA at 1.4337 V | gpio_strong = gpio_pulldown > gpio_pullup = gpio_weak | gpio_strong = gpio_pulldown > gpio_pullup = gpio_weak |
| | | gpio_pulldown | 28.5636 mA at 1.4282 V | 28.6740 mA at 1.4337 V | | |
| | | gpio_weak, gpio_pullup | 0.6801 mA at 0.0340 V | 0.6813 mA at 0.0341 V | | |
| make models, committed (`sky130_gpio.ibs`) | pull-down | gpio_strong | 51.6959 mA at 0.7152 V | 51.7430 mA at 0.7128 V | gpio_strong | gpio_strong |
| | pull-up | gpio_strong | 28.5708 mA at 1.4285 V | 28.6740 mA at 1.4337 V | gpio_strong | gpio_strong |

The CI run gave loadline_error_pct = 0.296 (gpio_strong's pull-up) and rank_agrees = 1, the one-column run at tt 0.385 (gpio_pulldown's pull-up) and 1, and the committed run 0.360 and 1. In the one-column file the modes that share a transistor tie in both orders, and the strong sides rank above the weak ones by a factor of about 75 on the pull-down and 42 on the pull-up. In the first `make models` run, whose `sky130_gpio.ibs` held gpio_strong_slow as well, both sides ranked gpio_strong = gpio_strong_slow in the file and the transistor, a tie of one transistor, with loadline_error_pct = 0.360 and rank_agrees = 1. The committed file holds one output model, so its ranking has one member, and the ranking of the strong against the resistive modes stands on the CI sample's file and the one-column file. The planted fault swap_mode_tables was caught in CI by the characteriser's rule check before the ranking could read its file (method section 7.6).

## 7 CI wall time

`.ci/run` ran on a clean clone of the commit "Report of the drive modes: characterisation, gpio_strong_slow withheld, committed files; pending rows of the left-out models", beside a copy of shared/, with an empty HOME and an empty cache, alone on the machine (8 cores, default workers). It ended in SIGNOFF PASS with a wall time of 3064 s (51.1 minutes), within the limit of 60 minutes and over the aim of 45 of architecture section 7.2. The table below gives its parts as the run printed them.

| Part | Figure |
|---|---|
| build and tests | 16:42:50 to 16:44, about 1.5 minutes |
| characterisation of the CI sample | 26 jobs, 150 points simulated; load 2394.2 s and analyses 10777.5 s summed over the jobs (219.5 core-minutes), about 32 minutes of wall time with the extraction |
| lock | 2 of 2 items passed |
| spec | 8 of 8 items passed in 898 s, with loadline_error_pct = 0.296 and rank_agrees = 1 at tt |
| faults | 7 of 7 items passed in 158 s; swap_mode_tables caught by the characteriser's message schedule-sum |

Against the previous release's runs (2816 s and 3374 s), the sample adds gpio_weak at tt (its DC and edge jobs) and the direct runs of the ranking, and each mode now has jobs of its own at each corner, started heaviest first. The split adds a load of the pad to each job (26 jobs against 20). The characterisation is the larger part of the run, and its work (219.5 core-minutes, against 179 before) sets the wall time at about 27 minutes of eight cores before the last jobs end.

## 8 Not done

- The SLOW = 1 models of the resistive and mixed modes (gpio_weak_slow, gpio_pullup_slow and gpio_pulldown_slow) were not characterised, and stand on `signoff/pending`.
- gpio_strong_slow was not run again with the fast window of 300 ns, and its grouping into stages was not studied for the slow pre-driver.
- The strong sides of gpio_pullup and gpio_pulldown were not built as staged drivers.
- A tighter reltol for the sweeps of the resistive modes, which section 5 names as the remedy of their [Pullup] miss, was not tried.
- The CI sample was not brought back within the aim of 45 minutes, and the run with `--jobs 2` was not made, because this release does not change the netlist.
