# gpio_strong at tt: figures of the first release

The figures of this report are of the kit's schematic netlist, on which the models are characterised, in the first release. The runs on the extraction of the layout are in `reports/extracted_netlist.md`.

## 1 Runs

The figures below come from the runs listed in this table, made on this machine on 2026-12-19 with ngspice-45 (libngspice).

| Run | Command | Work |
|---|---|---|
| characterisation | `make ci-models` (`oblique-trace characterise --config config/ci.toml`) | one worker: 3 DC sweeps of 1111 points, one falling C_comp ramp of 2 us with a 20 us hold, 2 threshold sweeps |
| sign-off | `signoff run signoff/gpio.toml` | playback bench at tt (one worker), then the three planted faults |
| committed sample | `make models` | the same model from the cache, written to `models/sky130_gpio.ibs` |

## 2 Written model

The table below gives the values of the written file at tt.

| Value | tt |
|---|---|
| [Pulldown] rows | 33 |
| [Pullup] rows | 32 |
| [GND Clamp] rows | 39 |
| [POWER Clamp] rows | 45 |
| C_comp | 0.6107 pF |
| Vinl | 1.315 V |
| Vinh | 1.915 V |

## 3 Verification figures

The table below gives the figures that the playback bench printed in the sign-off run, with the worst item of each.

| Figure | Value | Bound | Worst item |
|---|---|---|---|
| iv_error_pct | 0.487 | 2 | [Pullup] |
| iv_local_error_pct | 1.148 | 2 | driver off |
| ccomp_error_pct | 0.809 | 3 | C_comp by ramp 0.6156 pF |
| kit_ccomp_error_pct | 45.34 | reported | kit Liberty PAD capacitance 1.1172 pF |

The sign-off run ended in SIGNOFF PASS, with spec 3 of 3 items passed in 157 s.

## 4 Planted faults

Each fault was planted by `signoff` in a copy of the project, rebuilt and rewritten from the cache. The table below gives the figures of the playback bench on each copy.

| Fault | iv_error_pct | iv_local_error_pct | ccomp_error_pct | Caught by |
|---|---|---|---|---|
| sign_flip | 199.9 | 201.1 | 0.809 | iv_error_pct |
| pullup_absolute | 167.7 | 10005 | 0.809 | iv_error_pct |
| ccomp_with_package | 0.487 | 1.148 | 80.41 | ccomp_error_pct |

The three faults together took 29 s, because every transistor run of the copies was a cache hit.

## 5 Cost

The first characterisation job took about 2.5 minutes of one core. A run of `.ci/run` on a clean clone with an empty HOME, on this machine of 8 cores on 2026-12-19, took 426 s of wall time with an empty cache, of which `signoff run` took about 200 s (spec 168 s, faults 31 s).

The jobs now record their seconds in `done.toml`. The table below gives them for a later run of `.ci/run` on a clean clone with an empty HOME and an empty cache, on the same machine on 2026-12-19, made at the change that added the records. That run took 187 s of wall time, and its `signoff run` spent 63 s on spec and 23 s on faults.

| Job | Points simulated | Load (s) | Analyses (s) | Total (s) |
|---|---|---|---|---|
| tt_gpio_strong (characterisation) | 6 | 13.6 | 55.2 | 68.9 |
| verify_tt_gpio_strong (playback bench) | 4 | 13.3 | 48.8 | 62.2 |

The three DC sweeps of 1111 points took 9.6 to 10.1 s each, the C_comp ramps 17.8 s (falling, 2 us) and 19.1 s (rising, 1 us), and the threshold sweeps 3.7 and 4.0 s. The load of the pad with the model library took 13.3 to 13.6 s, against the 35 s that architecture section 2.5 gives. The session start and the cache took 0.1 s of each job.
