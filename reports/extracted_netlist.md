# gpio_strong at tt on the extracted netlist

## 1 Runs

The extraction was the netlist of the models from 2026-12-19 until 2026-12-20, when the models returned to the kit's schematic netlist for one release, so the runs below are comparison runs. The models of the current release are characterised on the extraction again, reduced as in method section 2.4, and `reports/extraction.md` gives their figures. The commands below use the configuration names of 2026-12-19. Today the extraction's kit configuration is `config/kit.toml` and the schematic's `config/kit_schematic.toml`. On 2026-12-19 `signoff/gpio.toml` gave the cell its layout, and today it gives the cell the project's extraction by the key `netlist`.

The figures below come from the runs in this table, made on this machine (8 cores) on 2026-12-19 with ngspice-45 (libngspice) and Magic 8.3.629. Up to three runs shared the machine at a time, so the seconds are those of a loaded machine.

| Run | Command | Work |
|---|---|---|
| extraction | `oblique-trace extract` | Magic's flat C-only extraction of `sky130_fd_io__top_gpiov2`, 14.4 s |
| characterisation | `oblique-trace characterise --config config/ci.toml` | one job on the extraction: 3 DC sweeps of 1111 points, one falling C_comp ramp, 2 threshold sweeps |
| schematic comparison | `oblique-trace characterise --config config/schematic.toml --kit config/kit_schematic.toml` | the same job on the kit's schematic netlist |
| substitution | `oblique-trace characterise --config config/esd_removed.toml --out-of-bin remove` | the same job with the two out-of-bin ESD nfets removed |
| cost | `oblique-trace cost --kit config/kit.toml` and `--kit config/kit_schematic.toml` | one load and one 12 ns transient with a 10 ps step limit, from an empty cache |
| playback bench | `signoff run` of `signoff/gpio.toml --only spec`, with the bench's file changed to `build/models/withheld/sky130_gpio.ibs` in a copy of the configuration | the withheld model against the extraction that `signoff` hands the bench |

## 2 C_comp

The table below gives C_comp at tt on both netlists and its error against the kit Liberty's PAD capacitance of 1.1172 pF.

| Netlist | C_comp | kit_ccomp_error_pct |
|---|---|---|
| C-only extraction of the kit layout (characteriser, falling ramp) | 1.9937 pF | 78.45 |
| extraction of `signoff run` (playback bench, rising ramp) | 1.9874 pF | 77.89 |
| kit schematic netlist (characteriser, falling ramp) | 0.6100 pF | 45.40 |

The bound of kit_ccomp_error_pct is 10%, so gpio_strong is withheld and `sky130_gpio.ibs` is not written. The withheld model is written to `build/models/withheld/sky130_gpio.ibs` by CI and to `models/withheld/sky130_gpio.ibs` by `make models`. The two extractions agree with each other within 0.32%, and the extraction that the bench simulates is made by `signoff` itself, so the difference from the kit Liberty is not a fault of the project's extraction. An AC analysis at 1.65 V split the extracted figure into 0.92 pF of devices and junctions and 1.05 pF of wiring (method section 4). Of the wiring, 0.58 pF are capacitors with a terminal on PAD itself, the largest to VDDIO (0.152 pF), VSSIO (0.121 pF) and VSSD (0.107 pF). The other 0.47 pF lie on nets that move with PAD, which were not split further.

## 3 Verification of the withheld model

The table below gives the figures that the playback bench printed for the withheld model on the extraction of `signoff run`.

| Figure | Value | Bound | Worst item |
|---|---|---|---|
| iv_error_pct | 0.484 | 2 | [Pullup] |
| iv_local_error_pct | 0.787 | 2 | driver high |
| ccomp_error_pct | 0.317 | 3 | C_comp by ramp 1.9874 pF |
| kit_ccomp_error_pct | 78.45 | 10 | kit Liberty PAD capacitance 1.1172 pF |

That run ended in SIGNOFF FAIL on kit_ccomp_error_pct alone, and its transistor runs were taken from the cache of an earlier bench run on the same netlist.

## 4 Written tables

The table below compares the withheld model with the model of the schematic netlist, at tt.

| Value | Extraction | Schematic |
|---|---|---|
| [Pulldown], [Pullup], [GND Clamp], [POWER Clamp] rows | 33, 35, 44, 46 | 33, 32, 39, 45 |
| [GND Clamp] at -1 V | -0.250026 A | -0.334533 A |
| [POWER Clamp] at Vio + 1 V | 0.00679494 A | 0.08413153 A |
| [Pulldown] at 1 V | 0.062716 A | 0.061256 A |
| Vinl, Vinh | 1.275 V, 1.855 V | 1.315 V, 1.915 V |

The clamp currents differ most. The schematic's driver-off current above Vio is twelve times that of the extraction.

## 5 Cost

The table below gives the load and the 12 ns transient of architecture section 2.5 on both netlists, from the cost runs, beside the figures of that section.

| Netlist | Load | 12 ns transient |
|---|---|---|
| architecture section 2.5 (schematic) | 35 s | 25 s |
| schematic, this machine | 12.3 s | 10.7 s |
| extraction, this machine | 34.9 s | 58.0 s |

The characterisation job on the extraction took 35.6 s to load and 216.7 s of analyses: 38.3 to 39.5 s for each DC sweep, 72.8 s for the C_comp ramp and 13.6 and 13.8 s for the threshold sweeps. On the schematic the same job took 13.5 s and 58.4 s. Magic's netlist first held 7437 capacitors of zero value, and with them the sweeps took 71.5 to 75.7 s, the ramp 127.3 s and the 12 ns transient 115.5 s. The playback bench on the extraction of `signoff run` took 26.0 s to load and 210.1 s of analyses.

The CI budget of architecture section 7.2 (53 core-minutes, about 35 minutes on 2 cores) rests on a 12 ns transient of 25 s and a DC sweep of 20 s. With the extraction these become about 58 s and 39 s, so the characterisation and verification steps (34 core-minutes) grow by a factor of about 2, and the budget grows to about 87 core-minutes, or about 44 minutes on 2 cores, within the 60 minutes that CI allows. This is an estimate from the figures above and was not run. The sample of this release is one job of characterisation and one of verification at tt. A run of `.ci/run` on a clean clone with an empty HOME and an empty cache, on 2026-12-19 at the change that prints the pending list after a failed run, stopped after the characterisation with exit 2, because the file is not written. It took 274 s of wall time, in which 155 tests passed, the extraction took 13.5 s and the characterisation job 28.9 s of load and 200.0 s of analyses, with C_comp 1.9936 pF.
