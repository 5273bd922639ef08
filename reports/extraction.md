# Models on the C-only extraction of the kit layout

## 1 Runs

The figures below come from the runs in this table, made on this machine (8 cores) on 2026-12-20 with ngspice-45 (libngspice) and Magic 8.3.629. The runs that timed a CI sample were made on clean clones with an empty HOME and an empty cache. Where other runs shared the machine, the table says so, because the load and analysis seconds of a job grow with the number of simulations beside it.

| Run | Command and netlist | Machine |
|---|---|---|
| full sample | `.ci/run` up to `make ci-models`, on a clone of the commit "Kit comparison and waveform fixture of the typ column fail rather than take a default where their input is missing" with the extraction as its kit and bench netlist, the full extraction, 16 jobs; stopped after 66 minutes | shared with two builds and two ngspice runs (load average 9.5 to 14) |
| first reduced sample | `.ci/run` on a clean clone of "Extraction with its capacitors in one canonical order ...", the reduced extraction, 16 jobs; the characterisation ended, and the bench failed on the netlist that `signoff` hands it (section 5) | alone |
| second reduced sample | `.ci/run` on a clean clone of "One transistor job a corner and deck ...", two jobs a corner, gpio_strong and gpio_input on series_10cm in the bench | alone |
| CI, default workers | `.ci/run` on a clean clone of "Committed models on the reduced extraction from make models, ...", the CI sample of this release | alone |
| CI, two workers | `.ci/run --jobs 2` on a clean clone of the same commit, stopped with the session before it ended | alone |
| CI of the next release | `.ci/run` and then `.ci/run --jobs 2` on clean clones of "Kit::pad_capacitance had no caller: the kit view gives the PAD capacitance" | alone, one after the other |
| schematic sample | the CI sample of this release on the kit's schematic netlist, in a copy of the commit "Tests name series_10cm where they read the CI sample's nets" whose `config/kit.toml` is `config/kit_schematic.toml` and whose [[cell]] names the kit's schematic file by the key `netlist`: `oblique-trace characterise --config config/ci.toml` and `signoff run signoff/gpio.toml --only spec` | characterisation shared with two jobs of `make models` for its first minutes, bench alone |
| pad figures | `oblique-trace pad --corner tt --netlist` on the reduced and the full extraction, and `signoff sim signoff/gpio_layout.toml pad --corner tt` on the extraction of `signoff`, as `make models` runs them | shared |
| `make models` | on the commit "Tests name series_10cm where they read the CI sample's nets", with the cache of the second reduced sample: the committed files, played back on all five nets at every corner | beside a CI run that was stopped and not used, then alone |
| `make models`, four fixtures | on the commit "Four waveform fixtures an edge for output models, ...", with the cache of the previous `make models`: the committed files of this release, played back on all five nets at every corner (section 8) | characterisation alone, bench beside up to eight ngspice runs of the die-pad study |
| CI with four fixtures, first | `.ci/run` on a clean clone of "Committed models with four waveform fixtures from make models; ..."; SIGNOFF FAIL on the faults check (section 8) | alone |
| CI with four fixtures | `.ci/run` on a clean clone of "A model run that cannot be measured withholds its figure ..." | alone |
| `make models`, fixtures by edge | on the commit "Waveform fixtures by edge: ...", with an empty cache: both files with gpio_strong and gpio_input, played back on all five nets at every corner (section 9); not committed | alone, apart from `cargo test` beside its pad runs |
| `make models`, gpio_strong withheld | on the commits "gpio_strong withheld from both committed files: ..." and "Playback: files of input models alone give the kit bench nothing to time; ...", from the cache of the run above: the committed files of this release (section 9) | alone |
| CI with fixtures by edge | `.ci/run` on a clean clone of "Committed models from make models: gpio_input alone, gpio_strong withheld with its measured error" (section 9) | alone |

## 2 Cost of the full extraction

The CI sample of the previous release (gpio_strong and gpio_input at four corners, 16 jobs) was run first on the full extraction, with the code of that release. The table below gives the jobs that ended before the run was stopped. The machine was shared, so the seconds are those of a loaded machine.

| Job | Points | Load (s) | Analyses (s) | Total (s) |
|---|---|---|---|---|
| tt_gpio_strong | 6 | 194.0 | 1151.6 | 1345.7 |
| ss_gpio_strong | 6 | 192.2 | 1150.9 | 1343.2 |
| ff_gpio_strong | 6 | 188.2 | 1423.1 | 1611.4 |
| ff_m55_gpio_strong | 6 | 193.7 | 1498.5 | 1692.4 |
| ff_m55_gpio_input | 4 | 119.0 | 799.7 | 918.8 |

Each edge job ran its first two points, the run into 50 ohm to ground at tightened control (75 to 246 s) and its fast run (116 to 520 s), and then did not end its third, the full run into 50 ohm to Vio. When the run was stopped after 66 minutes, that point had run for 17 to 59 minutes in each of the eight edge jobs (design review F14). The four DC jobs of gpio_strong alone hold 100 core-minutes, so the sample could not end within 45 minutes on 8 cores with its bench. A single 120 ns run into 50 ohm to Vio at tt took 312.6 s and 918 time points on the full extraction and 35.4 s and 573 time points on the reduced one (ngspice decks of that point run alone, not kept).

## 3 Cross-check of two extractions and the reduction

The reduction of method section 2.4 lumps every capacitor below 1 fF between two nodes other than ground to ground at both nodes. Its effect on C_comp, one edge and one kit point at tt is given in method section 2.4 and in the [Notes] of both files: C_comp +1.05%, the edge delay -0.57% and its 20 to 80% time -0.12%, and the kit point's cell_rise -0.28% and rise_transition -0.78%. The same five figures on the extraction of `signoff` lie within 0.30% of the project's full extraction (method section 2.5), so the two extractions agree closely enough for the cross-check, and the bench simulates the project's own.

| Figure at tt | Reduced (models and bench) | Full | Extraction of `signoff` | Kit Liberty |
|---|---|---|---|---|
| C_comp | 2.0172 pF | 1.9963 pF | 1.9903 pF | 1.1172 pF (PAD capacitance) |
| delay into 50 ohm to ground | 4.3375 ns | 4.3625 ns | 4.3597 ns | none |
| 20 to 80% time of that edge | 2.1928 ns | 2.1955 ns | 2.1999 ns | none |
| cell_rise at 0.01 pF | 3.1706 ns | 3.1795 ns | 3.1751 ns | 3.0909 ns |
| rise_transition at 0.01 pF | 1.2355 ns | 1.2452 ns | 1.2431 ns | 1.2040 ns |

The pad figures of the table were printed by `make models` (`build/pad_reduced.out`, `build/pad_full.out` and `build/pad_signoff.out`), whose runs found the points in the cache of the two `oblique-trace pad` runs and the `signoff sim` run that first made them.

## 4 CI wall time and the cost of each job

The table below gives the wall time of the CI runs on the reduced extraction. "Build and characterisation" is the rest of the run: the build, the tests, the extraction, the characterisation and the checks of both files. `signoff` runs the bench at the four corners side by side.

| Run | Bench sample | Wall time | Build and characterisation | spec (signoff) | faults (signoff) | Verdict |
|---|---|---|---|---|---|---|
| second reduced sample | gpio_strong and gpio_input on series_10cm | 2482 s | 955 s | 1463 s | 64 s | SIGNOFF PASS, exit 0 |
| CI, default workers (8) | gpio_strong on series_10cm | 1739 s | 986 s | 687 s | 66 s | SIGNOFF PASS, exit 0 |
| CI of the next release, default workers (8) | gpio_strong on series_10cm, and the kit loads at tt and ss | 1976 s | 1092 s | 814 s | 70 s | SIGNOFF PASS, exit 0 |
| CI of the next release, two workers (`--jobs 2`) | the same | 4229 s | 3263 s | 892 s | 74 s | SIGNOFF PASS, exit 0 |
| CI with four fixtures, first | gpio_strong on series_10cm and mid_term, the kit loads at tt and ss | 2416 s | 1367 s | 954 s | 95 s | SIGNOFF FAIL on faults, exit 2 |
| CI with four fixtures | the same | 2385 s | 1181 s | 1109 s | 95 s | SIGNOFF PASS, exit 0 |
| CI with fixtures by edge | the same, with two rising and four falling waveforms | 1995 s | 988 s | 930 s | 77 s | SIGNOFF PASS, exit 0 |

The run with two workers (`.ci/run --jobs 2`) on the commit of this release began at 12:18:49 and was stopped with the session before it ended. Its characterisation ran the same eight jobs two at a time, with 641.3 s of loads and 4351.8 s of analyses (608.4 s and 4436.5 s with eight workers), and wrote both files 2834 s after the start of the run, against about 986 s with eight workers. Both CI runs were therefore repeated on the commit "Kit::pad_capacitance had no caller: the kit view gives the PAD capacitance" of the next release, one after the other and alone on the machine, and are the last two rows of the table. That release adds the kit loads bench at tt and ss (`reports/kit_timing.md`). With two workers the characterisation took 3263 s (713.5 s of loads and 5100.2 s of analyses) and the whole run 70.5 minutes. `signoff` runs the four corners' benches side by side, each with two workers, so the bench took about as long as with the default workers.

The default run took 29.0 minutes, and with a quarter added 36.2 minutes, within the 45 minutes that the sample is chosen for. Its figures are given in section 6. Every planted fault was caught on a value: swap_min_max by iv_error_pct (136.35% at ff_m55, 3 of 4 corners outside the bound) and by crossing_ratio (21.66 at ff_m55, 3 of 4 corners outside), ccomp_with_package by ccomp_error_pct (29.15% at ss, every corner outside), and sign_flip and pullup_absolute by the characteriser's rule check (waveform-ends).

The table below gives the load and analysis seconds of each job of the same sample on the schematic netlist and on the reduced extraction, both with one worker a core. The extraction's figures are those of the default CI run. The schematic's come from the schematic sample of section 1, whose characterisation shared the machine with two jobs of `make models` for its first minutes and whose bench ran alone. On the schematic, `sky130_gpio_m55.ibs` holds gpio_input alone, so its bench at ff_m55 simulated the input model's DC points only, and then failed because the CI sample gives that model no net, so that no crossing figure could be printed.

| Job | Points | Schematic: load, analyses (s) | Reduced extraction: load, analyses (s) | Ratio of totals |
|---|---|---|---|---|
| tt_dc | 10 | 44.0, 312.7 | 75.5, 617.3 | 1.94 |
| ss_dc | 10 | 42.2, 308.8 | 74.0, 624.1 | 1.99 |
| ff_dc | 10 | 50.2, 335.1 | 76.2, 752.1 | 2.15 |
| ff_m55_dc | 10 | 43.8, 374.8 | 76.5, 825.9 | 2.16 |
| tt_edges | 8 | 39.6, 193.1 | 75.7, 357.4 | 1.86 |
| ss_edges | 8 | 39.3, 197.4 | 75.2, 344.5 | 1.77 |
| ff_edges | 8 | 43.6, 212.0 | 80.5, 443.2 | 2.05 |
| ff_m55_edges | 8 | 49.3, 233.6 | 74.7, 472.2 | 1.93 |
| verify_tt | 6 | 31.3, 158.5 | 99.5, 446.4 | 2.87 |
| verify_ss | 6 | 33.5, 163.2 | 97.5, 426.4 | 2.66 |
| verify_ff | 6 | 33.3, 175.7 | 98.7, 519.8 | 2.96 |
| verify_ff_m55 | 6 (2 on the schematic) | 32.4, 73.0 | 100.4, 584.4 | not compared |
| verify_ff_kit_vddio | 4 | 32.0, 123.8 | 98.7, 312.8 | 2.64 |
| verify_tt_nets | 4 | 31.4, 67.8 | 99.3, 190.9 | 2.92 |
| verify_ss_nets | 4 | 32.5, 66.7 | 98.4, 186.6 | 2.87 |
| verify_ff_nets | 4 | 33.6, 73.9 | 98.8, 253.3 | 3.27 |
| verify_ff_m55_nets | 4 (none on the schematic) | no job | 96.9, 267.0 | not compared |

The characterisation of the sample took 608.4 s of loads and 4436.5 s of analyses on the reduced extraction. The bench jobs of the extraction ran nine at a time on eight cores, and their loads took 97 to 100 s against 74 to 81 s for the characterisation's eight. The full extraction's figures are those of section 2, on the job structure of the previous release and a loaded machine: its DC job of gpio_strong alone took 1343.2 to 1692.4 s, against 692.8 to 902.5 s for the reduced extraction's DC job of both modes, and its edge jobs did not end.

## 5 Findings of the runs

The runs on the reduced extraction brought four changes, each measured in the runs of section 1.

1. `signoff` hands the bench a file of its own (`cells.spice`) that includes the netlist of the [[cell]] key `netlist`, so the first reduced sample failed at every corner on the SHA-256 of that file. The bench and the pad figures now take a handed file that holds only comments and one `.include` as the netlist it includes, and compare that netlist with [Source].
2. The first reduced sample loaded the pad in 16 characterisation jobs (one a corner and mode, and one a corner and edge) and 4 to 5 bench jobs a corner, each loading it in 80 to 195 s with the other jobs beside it. Each corner now has two characterisation jobs (the DC deck for every mode, the edge deck for every edge) and two bench jobs (the DC deck and the nets deck), each loading its deck once. The same 72 characterisation points took 1422.0 s of loads and 5187.1 s of analyses in 16 jobs, and 630.6 s and 4320.6 s in 8 jobs.
3. A net edge of the input model costs several times one of gpio_strong on the same net and step. Alone at tt, the rising edge through series_10cm took 185.7 s of transient analysis with 2692 time points (474 rejected) and 16713 iterations, against 43.2 s, 1400 time points (none rejected) and 3318 iterations for the rising edge of gpio_strong (ngspice decks of those points, not kept). In the second reduced sample the nets job at ff took 1461.5 s, of which the input model's rising edge took 518.0 s, and it set the bench's length. The input model's net was therefore moved to `make models` (section 7).
4. On the extraction, the [POWER Clamp] and [GND Clamp] of gpio_strong with the columns tt, ss and ff_m55 fit within 100 rows (the [GND Clamp] needs 99), so `sky130_gpio_m55.ibs` holds gpio_strong and gpio_input.

## 6 Figures at every corner with the ground and Vio pair

This section gives the figures of the committed files of the previous release, whose output model held the ground and Vio pair alone and whose crossings were timed at the midway threshold alone. Section 8 gives those of this release. The table below gives the worst of each figure over files, models, nets and edges at each corner, from the playback of the committed files on all five nets by `make models`. The I-V and C_comp figures come from the same transistor runs as those of CI, so CI prints the same values. The worst corner of each bounded figure is in bold.

| Figure | Bound | tt | ss | ff | ff_m55 |
|---|---|---|---|---|---|
| iv_error_pct | 2 | **0.557** | 0.492 | 0.468 | 0.464 |
| iv_local_error_pct | 2 | 0.527 | **0.643** | 0.514 | 0.514 |
| ccomp_error_pct | 3 | 0.086 | 0.010 | 0.152 | **0.163** |
| crossing_ratio, all nets | 1 | 1.655 | 1.241 | 2.902 | **2.988** |
| crossing_ratio without mid_term | 1 | 0.382 | **0.402** | 0.368 | 0.349 |
| kit_ccomp_error_pct | none | 80.29 | 77.06 | 86.26 | not compared |
| ramp_crossing_ratio | none | 9.551 | 8.738 | 89.28 | 50.90 |

The worst items are the [Pullup] of gpio_strong for iv_error_pct at every corner, and gpio_input through series_10cm for crossing_ratio without mid_term at every corner. At ff, kit_ccomp_error_pct compares the ramp at the kit view's VDDIO of 5.50 V (1.9516 pF) with that view (1.0478 pF). gpio_strong missed crossing_ratio on mid_term falling at every corner, where the model crossed 312 to 386 ps early, and the net was left out of the CI sample with a row on the pending list. Every other net and edge is within 0.41 at every corner.

The table below gives the crossing times of mid_term falling, from OUT's 50% crossing.

| Corner | File | Transistor (ps) | Waveforms (ps) | crossing_ratio |
|---|---|---|---|---|
| tt | `sky130_gpio.ibs`, `sky130_gpio_m55.ibs` | 3869.4 | 3557.4, 3549.1 | 1.612, 1.655 |
| ss | `sky130_gpio.ibs`, `sky130_gpio_m55.ibs` | 5784.6 | 5468.0, 5425.7 | 1.095, 1.241 |
| ff | `sky130_gpio.ibs` | 2662.6 | 2276.3 | 2.902 |
| ff_m55 | `sky130_gpio_m55.ibs` | 2558.3 | 2176.1 | 2.988 |

The histograms below are those that the playback bench printed in the `make models` run for each corner (model minus transistor, ps). At tt and ss both files are played back, so each model appears twice.

tt, 24 edges:

```
[ -320.220,  -240.165) ##           2
[ -240.165,  -160.110) ##           2
[ -160.110,   -80.055)              0
[  -80.055,     0.000) ############ 12
[    0.000,    80.055) #######      7
[   80.055,   160.110) #            1
[  160.110,   240.165)              0
[  240.165,   320.220]              0
worst: sky130_gpio_m55.ibs:gpio_strong/mid_term_fall -320.220 ps
```

ss, 24 edges:

```
[ -358.929,  -269.197) ####      4
[ -269.197,  -179.465)           0
[ -179.465,   -89.732) ###       3
[  -89.732,     0.000) ######### 9
[    0.000,    89.732) ########  8
[   89.732,   179.465)           0
[  179.465,   269.197)           0
[  269.197,   358.929]           0
worst: sky130_gpio_m55.ibs:gpio_strong/mid_term_fall -358.929 ps
```

ff, 12 edges:

```
[ -386.276,  -289.707) #      1
[ -289.707,  -193.138)        0
[ -193.138,   -96.569)        0
[  -96.569,     0.000) ###### 6
[    0.000,    96.569) #####  5
[   96.569,   193.138)        0
[  193.138,   289.707)        0
[  289.707,   386.276]        0
worst: gpio_strong/mid_term_fall -386.276 ps
```

ff_m55, 12 edges:

```
[ -382.189,  -286.642) #      1
[ -286.642,  -191.095)        0
[ -191.095,   -95.547)        0
[  -95.547,     0.000) ###### 6
[    0.000,    95.547) #####  5
[   95.547,   191.095)        0
[  191.095,   286.642)        0
[  286.642,   382.189]        0
worst: gpio_strong/mid_term_fall -382.189 ps
```

The table below gives the figures that the playback bench printed in the default CI run of section 4, in which gpio_strong is played back on series_10cm alone.

| Figure | Bound | tt | ss | ff | ff_m55 |
|---|---|---|---|---|---|
| iv_error_pct | 2 | **0.557** | 0.492 | 0.468 | 0.464 |
| iv_local_error_pct | 2 | 0.527 | **0.643** | 0.514 | 0.514 |
| ccomp_error_pct | 3 | 0.086 | 0.010 | 0.152 | **0.163** |
| crossing_ratio | 1 | 0.226 | **0.257** | 0.116 | 0.134 |
| kit_ccomp_error_pct | none | 80.29 | 77.06 | 86.26 | not compared |
| ramp_crossing_ratio | none | 4.886 | 6.046 | 25.37 | 11.64 |

The worst crossing is series_10cm falling at every corner, where the model crosses 27 to 108 ps early (69.2 ps at tt, 107.9 ps at ss, 26.7 ps at ff and 29.7 ps at ff_m55). Each corner's histogram holds two or four edges, so they are not repeated here.

## 7 What moved from CI to make models

The table below lists what the CI sample of the schematic netlist played back that CI no longer does, and why. `make models` runs all of it at every corner.

| Item | CI on the schematic | CI on the extraction | Reason |
|---|---|---|---|
| open_30cm for gpio_strong | played back | `make models` | each net edge costs two to four times the schematic's, and the sample must end within 45 minutes with a quarter in hand |
| series_10cm for gpio_input | played back | `make models` | its edges cost several times those of gpio_strong (section 5) and set the bench's length |
| rc_long, cap_10p | `make models` | `make models` | unchanged |
| mid_term for gpio_strong | `make models` | CI, from this release | left out while gpio_strong missed it with two fixtures, and back with four (section 8) |

The characterisation of the CI sample is unchanged: gpio_strong and gpio_input at tt, ss, ff and ff_m55, with both files written and checked, and every fault planted.

## 8 Four waveform fixtures

This section gives the previous release. The release before it wrote four waveforms an edge for gpio_strong (method section 5), plays the ground and Vio pair back alone beside them, and times every crossing at three thresholds. The figures below come from `make models` of 2026-12-20 on the commit "Four waveform fixtures an edge for output models, ...", whose characterisation simulated the 32 new points of the two mid-rail fixtures and found the rest in the cache, and whose bench played back the committed files on all five nets at every corner. Its bench shared the machine for part of its time with up to eight ngspice runs of the die-pad study of method section 5.1, so its seconds are not quoted.

The table below gives the worst of each figure over files, models, nets and edges at each corner. That bench printed far_slew_ratio against no bound.

| Figure | Bound | tt | ss | ff | ff_m55 |
|---|---|---|---|---|---|
| iv_error_pct | 2 | 0.557 | 0.492 | 0.468 | 0.464 |
| iv_local_error_pct | 2 | 0.527 | 0.643 | 0.514 | 0.514 |
| ccomp_error_pct | 3 | 0.086 | 0.010 | 0.152 | 0.163 |
| crossing_ratio, all nets | 1 | **1.810** | 0.596 | 0.668 | 0.684 |
| crossing_ratio without open_30cm | 1 | 0.557 | 0.596 | 0.668 | 0.684 |
| kit_median_error_pct | 10 | 6.955 | 2.838 | not compared | not compared |
| pair_crossing_ratio | none | 1.327 | 0.965 | 2.903 | 2.989 |
| far_slew_ratio | none yet | 2.043 | 2.365 | 5.754 | 5.889 |
| overshoot_error_pct | none | 2.083 | 1.873 | 4.879 | 5.144 |
| ramp_crossing_ratio | none | 16.58 | 8.738 | 89.28 | 50.90 |

mid_term is within 0.16 at tt and ss and within 0.43 at ff and ff_m55, on both edges and at all three thresholds. The ground and Vio pair alone misses it on the falling edge as the files of the previous release did (pair_crossing_ratio 1.33, 0.97, 2.90 and 2.99), so a simulator that reads two waveforms an edge keeps that miss. The table below gives the crossing times of mid_term falling in `sky130_gpio.ibs` (`sky130_gpio_m55.ibs` at ff_m55), from OUT's 50% crossing.

| Corner | Threshold | Transistor (ps) | Four fixtures (ps) | Pair alone (ps) | crossing_ratio, four | Pair |
|---|---|---|---|---|---|---|
| tt | midway 1.422 V | 3869.4 | 3841.8 | 3617.7 | 0.142 | 1.301 |
| tt | Vinl 1.185 V | 4597.5 | 4562.4 | 4342.8 | 0.153 | 1.108 |
| ss | midway 1.278 V | 5784.6 | 5758.7 | 5506.6 | 0.090 | 0.961 |
| ff | midway 1.588 V | 2662.6 | 2623.0 | 2276.1 | 0.297 | 2.903 |
| ff_m55 | midway 1.594 V | 2558.3 | 2522.6 | 2176.0 | 0.279 | 2.989 |

The four-fixture fit moves a load that the pair fitted exactly. open_30cm falling at tt misses at its midway threshold of 1.650 V, where the far end of the unterminated line holds a step: the model crosses at 7648.2 ps against 7013.5 ps (1.810 in `sky130_gpio.ibs`, 1.800 in `sky130_gpio_m55.ibs`), while its Vinl and Vinh crossings lie within 0.03 and 0.49 and the pair alone gives 0.12. At the die the four-fixture fit lies up to 58 mV from the transistor on its fixtures at tt (method section 5.1), where the pair fits the Vio fixture exactly, and on the step of the line that is enough to move the crossing by a large part of the line's round trip. The net is played back by `make models` only, and the miss stands on the pending list (`brief:net_open_30cm`).

The table below gives far_slew_ratio by net, the worst over both edges and both files. The model's far-end 20 to 80% time is short on the line and capacitor loads, and within 0.44 on mid_term and rc_long.

| Net | tt | ss | ff | ff_m55 |
|---|---|---|---|---|
| mid_term | 0.16 | 0.16 | 0.12 | 0.13 |
| series_10cm | 2.04 (falling) | 1.51 (falling) | 2.55 (falling) | 2.55 (falling) |
| open_30cm | 2.00 (rising) | 2.36 (falling) | 5.75 (rising) | 5.89 (rising) |
| rc_long | 0.25 | 0.44 | 0.24 | 0.22 |
| cap_10p | 1.38 (rising) | 1.48 (rising) | 1.26 (rising) | 0.93 |

On series_10cm falling at tt the transistor's far end takes 3065.2 ps from 20% to 80% and the model 2752.6 ps, and at ff 2303.6 ps against 2009.9 ps. At the die pad the pair alone is short too: into 83 ohm to Vio at ff the pair's edge was 9% short and the four-fixture edge 17% short, and a fit over six fixtures with 500 ohm to ground and to Vio was still 13% short there and 42% long on the rising edge into 50 ohm to ground (die-pad study of method section 5.1). The kit bench shows the same shortening into its smallest loads (`reports/kit_timing.md`, section 5), though less than with the pair. A second die-pad study found the late pull-down gate PD_H[3] switching 321 to 1166 ps later into 83 and 250 ohm to Vio than into the 50 ohm fixture at tt and ff, which Ku and Kd, functions of time alone, cannot follow, and none of eight fixture sets held the falling edge into 83 ohm to Vio within 5% (method section 5.1). The bound of 1 is therefore not applied yet.

The histograms below are those of the midway crossings that the bench printed in the same run (model minus transistor, ps).

tt, 24 edges:

```
[ -634.693,  -476.020)               0
[ -476.020,  -317.346)               0
[ -317.346,  -158.673)               0
[ -158.673,     0.000) #######       7
[    0.000,   158.673) ############# 13
[  158.673,   317.346) ##            2
[  317.346,   476.020)               0
[  476.020,   634.693] ##            2
worst: sky130_gpio.ibs:gpio_strong/open_30cm_fall +634.693 ps
```

ss, 24 edges:

```
[ -210.681,  -158.010)          0
[ -158.010,  -105.340)          0
[ -105.340,   -52.670) ##       2
[  -52.670,     0.000) ######## 8
[    0.000,    52.670) ######## 8
[   52.670,   105.340)          0
[  105.340,   158.010) ####     4
[  158.010,   210.681] ##       2
worst: sky130_gpio.ibs:gpio_strong/open_30cm_fall +210.681 ps
```

ff, 12 edges:

```
[ -127.483,   -95.612)      0
[  -95.612,   -63.741)      0
[  -63.741,   -31.871) #    1
[  -31.871,     0.000) ###  3
[    0.000,    31.871) #### 4
[   31.871,    63.741) #    1
[   63.741,    95.612) #    1
[   95.612,   127.483] ##   2
worst: gpio_strong/open_30cm_fall +127.483 ps
```

ff_m55, 12 edges:

```
[ -127.094,   -95.321)      0
[  -95.321,   -63.547)      0
[  -63.547,   -31.774) #    1
[  -31.774,     0.000) ###  3
[    0.000,    31.774) #### 4
[   31.774,    63.547) #    1
[   63.547,    95.321) #    1
[   95.321,   127.094] ##   2
worst: gpio_strong/cap_10p_fall +127.094 ps
```

The last two rows of the table of section 4 are the CI runs of this release, each on a clean clone with an empty HOME and an empty cache, alone on the machine. The first failed on the faults check. Its bench at ff played back the planted fault swap_min_max, whose model never reached 80% of the transistor's swing on mid_term, and the measurement of far_slew_ratio stopped the bench, so that `signoff` found no values and could not see the fault caught. Since the commit "A model run that cannot be measured withholds its figure ...", such a run withholds that figure alone (method section 7.3). The second run caught swap_min_max by iv_error_pct (136.35% at ff_m55) and by crossing_ratio (46.47 at ff_m55), and it ended in SIGNOFF PASS after 2385 s (39.8 minutes). That is within the 60 minutes of CI but above the aim of 45 minutes with a quarter in hand (36 minutes). The edge job of each corner now runs 16 points in 833 to 1078 s, against 8 points in 476 to 615 s, and the characterisation ran 104 points with 652.5 s of loads and 6661.9 s of analyses.

The table below gives the figures that the bench printed in that run, with gpio_strong on series_10cm and mid_term.

| Figure | Bound | tt | ss | ff | ff_m55 |
|---|---|---|---|---|---|
| iv_error_pct | 2 | 0.557 | 0.492 | 0.468 | 0.464 |
| iv_local_error_pct | 2 | 0.527 | 0.643 | 0.514 | 0.514 |
| ccomp_error_pct | 3 | 0.086 | 0.010 | 0.152 | 0.163 |
| crossing_ratio | 1 | 0.556 | 0.596 | 0.427 | 0.355 |
| kit_median_error_pct | 10 | 6.955 | 2.838 | not compared | not compared |
| pair_crossing_ratio | none | 1.327 | 0.965 | 2.903 | 2.989 |
| far_slew_ratio | none yet | 2.043 | 1.512 | 2.550 | 2.552 |
| overshoot_error_pct | none | 1.215 | 1.051 | 1.012 | 1.016 |
| ramp_crossing_ratio | none | 16.58 | 8.738 | 89.28 | 50.90 |

## 9 Waveform fixtures by edge

This release writes two waveforms on the rising edge of gpio_strong (50 ohm to ground and to Vio) and four on the falling edge (the same pair, 100 ohm to Vio/2 and 25 ohm to Vio), chosen by the die-level study of method section 5.1. The first `make models` run of this release characterised every point afresh, wrote both files with gpio_strong and gpio_input, and played them back on all five nets at every corner. Its edge jobs ran 12 points a corner (ff_m55: 801.0 s of analyses). The table below gives the worst of each figure over files, models, nets and edges, beside the previous release (section 8).

| Figure | Bound | tt | ss | ff | ff_m55 | Previous release, tt, ss, ff, ff_m55 |
|---|---|---|---|---|---|---|
| iv_error_pct | 2 | 0.557 | 0.492 | 0.468 | 0.464 | the same |
| iv_local_error_pct | 2 | 0.527 | 0.643 | 0.514 | 0.514 | the same |
| ccomp_error_pct | 3 | 0.086 | 0.010 | 0.152 | 0.163 | the same |
| crossing_ratio, all nets | 1 | **1.621** | 0.493 | 0.726 | 0.598 | 1.810, 0.596, 0.668, 0.684 |
| crossing_ratio without open_30cm falling | 1 | 0.540 | 0.493 | 0.726 | 0.598 | 0.557, 0.596, 0.668, 0.684 |
| kit_median_error_pct | 10 | 7.042 | 5.464 | not compared | not compared | 6.955, 2.838 |
| pair_crossing_ratio | none | 1.316 | 0.966 | 2.897 | 2.989 | 1.327, 0.965, 2.903, 2.989 |
| far_slew_ratio | none yet | 2.134 | 2.256 | 2.612 | 2.599 | 2.043, 2.365, 5.754, 5.889 |
| overshoot_error_pct | none | 1.871 | 1.884 | 5.033 | 5.293 | 2.083, 1.873, 4.879, 5.144 |
| ramp_crossing_ratio | none | 16.58 | 8.738 | 89.28 | 50.90 | the same |

The largest misfit of Ku and Kd over the fixtures was 72.9 mV at tt, 45.4 mV at ss, 109.9 mV at ff and 114.7 mV at ff_m55 (falling edge, four fixtures), and no row was taken from its neighbours. The table below gives, for each net, the worst crossing_ratio over thresholds, edges and both files, and the worst far_slew_ratio with its edge.

| Net | crossing_ratio, tt, ss, ff, ff_m55 | far_slew_ratio, tt, ss, ff, ff_m55 |
|---|---|---|
| mid_term | 0.540, 0.294, 0.726, 0.598 | 0.187, 0.095, 0.493, 0.519 (rising) |
| series_10cm | 0.448, 0.493, 0.249, 0.274 | 2.134, 1.559, 2.612, 2.599 (falling) |
| open_30cm | **1.621**, 0.458, 0.403, 0.479 | 1.743, 2.256, 1.450, 1.399 (falling) |
| rc_long | 0.115, 0.152, 0.072, 0.066 | 0.243, 0.408, 0.123, 0.114 (falling) |
| cap_10p | 0.469, 0.426, 0.566, 0.569 | 0.797, 0.643, 0.884, 0.994 (falling) |

Every rising edge lies within 0.73 in crossing_ratio and within 0.75 in far_slew_ratio at every corner; open_30cm rising at ff, which was 5.754 in the previous release, is now the pair's edge. The falling edge into the line nets remains 7 to 13% short at the far end (series_10cm at ff: 2002.8 ps against 2303.6 ps), as method section 5.1 explains, and that bench printed far_slew_ratio without a bound. mid_term falling crosses within 0.217 at tt over its three thresholds, while the ground and Vio pair alone gives 1.313 at the midway threshold.

open_30cm falling at tt misses at the midway threshold of 1.650 V: the model crosses at 7580.8 ps against 7013.5 ps in `sky130_gpio.ibs` (1.618) and at 7581.8 ps in `sky130_gpio_m55.ibs` (1.621), and at Vinl and Vinh within 0.030 and 0.415. The die-level study without the package had put this set at 0.39 there, so the package moves the step of the line across the threshold. gpio_strong is therefore withheld from both committed files by the `[[withheld]]` entries of `config/default.toml`, whose reasons give these figures and which the characteriser writes into [Notes] (`brief:net_open_30cm`). The figures above are those of the files of that first run, which were not committed.

The committed files were written by the second run from the cache of the first, and hold gpio_input alone. Its bench printed, over both files and at every corner, iv_error_pct within 0.260, iv_local_error_pct within 0.524, ccomp_error_pct within 0.145 and crossing_ratio within 0.467 (the input model through series_10cm). With no output model in the files, the kit bench has nothing to time at tt and ss, so kit_median_error_pct is not printed there and the run ends in SIGNOFF FAIL on that row alone (method section 7.4). The first attempt of that run stopped the whole bench at tt and ss on the same cause, before the commit "Playback: files of input models alone ...".

The CI run of this release (the last row of the table of section 4), on a clean clone with an empty HOME and an empty cache, alone on the machine, ended in SIGNOFF PASS after 1995 s (33.3 minutes), within the aim of 36 minutes, because each corner's edge job now runs 12 points. Its files hold gpio_strong, because `config/ci.toml` withholds nothing, and its figures at every corner equal those of the first `make models` run on series_10cm and mid_term. The table below gives them.

| Figure | Bound | tt | ss | ff | ff_m55 |
|---|---|---|---|---|---|
| iv_error_pct | 2 | 0.557 | 0.492 | 0.468 | 0.464 |
| crossing_ratio | 1 | 0.540 | 0.493 | 0.726 | 0.598 |
| kit_median_error_pct | 10 | 7.042 | 5.464 | not compared | not compared |
| pair_crossing_ratio | none | 1.316 | 0.966 | 2.897 | 2.989 |
| far_slew_ratio | none yet | 2.134 | 1.559 | 2.612 | 2.599 |
| overshoot_error_pct | none | 1.111 | 0.990 | 0.934 | 0.939 |

Every planted fault was caught: swap_min_max by crossing_ratio (46.21 at ff_m55, 3 of 4 corners outside) and by iv_error_pct (136.35% at ff_m55), ccomp_with_package by ccomp_error_pct (29.15% at ss, every corner outside), and sign_flip and pullup_absolute by the characteriser's rule check (waveform-ends).

