# Transient count and the review draw's line at ff_m55

## 1 Runs

The figures below come from the runs in this table, made on this machine (8 cores) on 2026-12-21 with ngspice-45 (libngspice) on the reduced C-only extraction. The study runs of `tools/tran_profile.py` ran the point `gpio_strong/line_27_38cm_fall` of the nets job that the first run of the table wrote, one point a process, two to five of them side by side with other simulations on the machine, so their seconds are those of a shared machine.

| Run | Command | Deck |
|---|---|---|
| CI sample, 1 pA | `make ci-models` on the commit "Playback: inputs_only comes from the kit bench's own test of the played files; ...", empty cache; its counts are the lengths of the time vectors in the cache | abstol 1 pA (ngspice's default) |
| bench at ff_m55, 1 pA | `signoff sim signoff/gpio.toml playback --corner ff_m55 -D nets_file=tests/cases/draws/seed_20261221.toml -D nets=line_27_38cm,line_47_26cm` with the counted worker of the commit "Every transient ends by a count of its accepted time points" and the files of the run above | abstol 1 pA |
| study at ff_m55 | `tools/tran_profile.py` on the nets job of the run above | abstol 1 pA |
| study at ff | the same, on a copy of that job whose deck has `.temp -40` in place of `.temp -55` (ff and ff_m55 differ in temperature alone), with `--option` for each variant | abstol 1 pA, 10 pA, 100 pA; gmin 1e-10; itl4 100; method gear |
| CI sample, 100 pA | `make ci-models` on the commit "abstol of 100 pA in the pad bias deck and the behavioural decks", empty cache for the changed decks | abstol 100 pA |
| draws, first | `make draws` on the commit "Misses of the review draw of seed 20261221 as a nets case, ...", with the files of the run above: the four nets of `tests/cases/draws/seed_20261221.toml` at every corner, four benches side by side beside a CI run; a behavioural worker at ff died of SIGSEGV as it ended (section 6) | abstol 100 pA |
| draws | `make draws` on the commit "libngspice is never unloaded, ...", from the cache of the run above | abstol 100 pA |
| CI1 | `.ci/run` on a clean clone of "README: make draws, the study tool and Python among the tools; ...", beside a copy of shared/, with an empty HOME and an empty cache; its first quarter beside the first `make draws` | abstol 100 pA |
| CI2 | `.ci/run` on a clean clone of "The session returns the limit with the count of its last transient, ...", in the same way, alone on the machine | abstol 100 pA |

## 2 The slow run

The review draw of seed 20261221 found the transistor pad's fast run of gpio_strong falling into line_27_38cm (27 ohm series, a 38 cm ladder of 63 ohm, 5.8 pF) still running at ff_m55 after 40 minutes, while the same point had taken 257 s at ff and 68 s at tt. The run asks for 39.4 ns at a step limit of 20 ps, 1970 nominal steps, and its count limit is 19700.

The table below gives the study runs of that point with ngspice's default abstol of 1 pA. Each row of a profile counts the accepted time points in one nanosecond of simulated time.

| Corner | Accepted points, 0 to 1 ns | Least step, 0 to 1 ns | Wall, 0 to 1 ns | Accepted points, whole run | Wall, whole run |
|---|---|---|---|---|---|
| ff_m55 | 468 | 0.078 ps | 283.7 s | 2395 | 350.6 s |
| ff | 1570 | 0.020 ps | 1009.6 s | 3500 | 1099.1 s |

OUT switches at 1 ns. Before it, the pad rests at Vio (3.60 V) with the pull-up on, and ngspice cut the step eightfold at almost every point: the first steps at ff ran 0.2, 0.2, 0.4 up to 20 ps and then 2.5, 0.31, 0.63, 1.25, 2.5, 0.63, 1.25, 2.5, 5.0, 0.16 ps. From 2 ns on, every nanosecond took 50 points at the 20 ps limit, in 1.2 to 2.4 s. A run of the same point at ff that saved every node and was halted at 123 points (0.22 ns) showed the pad node and the nodes of the output stage and ESD devices beside it moving by nanovolts from point to point, with 46 reversals of sign in its last 80 points, while the package, the pin and the line did not move. Newton's current test at abstol 1 pA fails on that round-off in the conductance of the devices at the pad. The crawl accepted about 1.6 points a second, so the count alone would have halted such a run only after hours.

In the bench at ff_m55 (1 pA) the same point took 344.9 s and 2395 points, within its limit of 19700. The review's deck held eight nets behind their selectors and this one four, and the length of the crawl follows the round-off of the matrix, so the 40 minutes of the review could not be reproduced here. The nets of the review other than those of its misses stay with the review.

## 3 Options tried

The table below gives the study runs at ff with one option added to the point's own, each halted by `--points 600` or stopped.

| Option | Accepted points, 0 to 1 ns | Wall, 0 to 1 ns | End |
|---|---|---|---|
| none (abstol 1 pA) | 1570 | 1009.6 s | ended at 3500 points in 1099.1 s |
| abstol=1e-11 | 355 | 193.9 s | halted at 614 points, 6.01 ns, 208.1 s |
| abstol=1e-10 | 65 | 19.3 s | halted at 605 points, 11.67 ns, 54.0 s |
| gmin=1e-10 | 98 | 54.0 s | halted at 611 points, 11.13 ns, 85.1 s |
| itl4=100 | | | 172 points at 0.27 ns after 120 s; stopped |
| method=gear | | | 297 points at 3.42 ns after 120 s; stopped |

abstol 1e-10 was taken. It changes the tolerance of Newton's test and not the circuit, while gmin adds a conductance across every junction. It is set in the pad bias deck and in both behavioural decks, so that every run of the project carries it.

## 4 Effect on the models

The CI sample was characterised at both tolerances. The table below gives the largest difference of each kind of table between the two, over both files and every column, at the rows whose voltage or time both files hold (the decimation chose the same rows but for one [Pulldown] row of `sky130_gpio.ibs` and some waveform rows).

| Table | Largest difference, in % of the table's peak |
|---|---|
| [Pulldown], [Pullup] | 0.0004 |
| [GND Clamp], [POWER Clamp] | below 0.00001 (at most 6e-11 A) |
| [Rising Waveform], [Falling Waveform] | 0.0035 |
| C_comp | 0.016% of the value (2.013724 against 2.014040 pF at tt) |

The committed files come from `make models` on the earlier decks, and hold gpio_input alone, whose I-V tables of the CI sample are the same at both tolerances.

The characterisation jobs of the CI sample took 593.5 to 959.1 s of analyses at 100 pA against 708.7 to 1107.4 s at 1 pA, and the longest job ended after 1067.4 s against 1205.1 s.

## 5 Counts

The table below gives, for each kind of transient of the CI sample at 100 pA, the run that came nearest its limit, from the counts in its `done.toml`.

| Kind | Nearest run | Points | Limit | Share |
|---|---|---|---|---|
| full edge | ff_m55, gpio_strong fall_vio25 | 770 | 3020 | 0.255 |
| fast edge | tt, gpio_strong rise_vio_fast | 1069 | 10550 | 0.101 |
| C_comp ramp | tt, gpio_strong ramp | 2243 | 22010 | 0.102 |
| threshold ramp | ff_m55, gpio_strong down | 1038 | 10050 | 0.103 |

## 6 The case at four corners

The table below gives the point of the review's slow run, gpio_strong falling into line_27_38cm, in the nets jobs of the first `make draws` run at abstol 100 pA. Four benches ran side by side beside a CI run (load average near 13), so the seconds are those of a loaded machine.

| Corner | Accepted points | Limit | Seconds |
|---|---|---|---|
| tt | 1982 | 19680 | 179.8 |
| ss | 1981 | 19680 | 160.9 |
| ff | 1991 | 19700 | 130.4 |
| ff_m55 | 1986 | 19700 | 141.3 |

Every transistor net edge of the four nets took between 0.101 and 0.106 of its limit at every corner, and no point was halted. In the same run a worker of the behavioural job of the [Ramp]-only rising edge at ff died of SIGSEGV as it ended, so the bench at ff failed. The session had dropped libngspice while ngspice's background thread was returning into it after its last callback, and `tests/transient_count.rs` crashed the same way in 7 of 20 runs on that loaded machine. The library is now never unloaded (40 of 40 runs passed), and the second run of `make draws` took every point from the cache of the first and ended.

The table below gives the figures of the four nets that the review found missing, from the second run, beside the review's own. The figures are those that `verify` prints for each net and edge, to four places.

| Net | Figure | Review | tt | ss | ff | ff_m55 |
|---|---|---|---|---|---|---|
| vtt_near_50 | crossing_ratio, rising | 5.22 at ff | 0.4254 | 0.2787 | 5.2207 | 0.7519 |
| line_47_26cm | crossing_ratio, falling | 1.22 at ff | 0.6612 | 0.3711 | 1.1978 | 1.2023 |
| cap_4p1 | far_slew_ratio, rising | 1.31 at tt, 1.36 at ss | 1.3131 | 1.3585 | 0.5035 | 0.5115 |
| line_27_38cm | far_slew_ratio, rising | 1.08 at ff | 0.1843 | 0.1225 | 1.1299 | 0.7685 |
| line_27_38cm | crossing_ratio, falling | no value at ff_m55 | 0.6024 | 0.6608 | 0.3550 | 0.2761 |

kit_median_error_pct of the CI sample's gpio_strong was 7.043 at tt and 5.472 at ss in the same run. The crossing of line_47_26cm falling at ff_m55 (1.2023) is a miss that the review could not see, because its bench printed no figure of that corner.

## 7 CI

The table below gives the two CI runs of this release with the default workers (eight).

| Run | Verdict | Wall time | spec | faults |
|---|---|---|---|---|
| CI1 | SIGNOFF PASS, lock 2 of 2, spec 5 of 5, faults 5 of 5 | 2482 s | 936 s | 93 s |
| CI2 | SIGNOFF PASS, lock 2 of 2, spec 5 of 5, faults 5 of 5 | 1952 s | 872 s | 75 s |

In CI2 the worst crossing_ratio was 0.5405 (tt), 0.4976 (ss), 0.7263 (ff) and 0.5976 (ff_m55), and kit_median_error_pct was 7.0435 at tt and 5.4717 at ss. No point of either run was halted by its count.
