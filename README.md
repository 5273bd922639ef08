# oblique-trace

oblique-trace characterises the sky130 GPIO pad `sky130_fd_io__top_gpiov2` from a C-only extraction of the kit's layout in ngspice and writes IBIS 5.1 driver models for signing off board links. `sky130_gpio.ibs` holds the corners tt, ss and ff in its typ, min and max columns, and `sky130_gpio_m55.ibs` the same models with ff_m55 at -55 C in its max column. Both files hold gpio_strong, a staged driver under [Driver Schedule] with two stage models, and gpio_input. gpio_strong misses the crossing bound at tt and ss on the heavy mid-rail terminations mid_term_35 and mid_term_40 and on term_150_1p, and far_slew_rise_ratio at ff_m55 on line_30_0p9ns, four of the fifteen playback nets (method section 5.3), which the pending list names. gpio_strong_slow is characterised as a staged driver in the same way and withheld from both files for its misses of crossing_ratio, far_slew_rise_ratio and kit_median_error_pct (method section 5.5). The resistive and mixed models gpio_weak, gpio_pullup and gpio_pulldown are characterised at every corner and left out of both files, because their clamp tables need more than 100 rows over three columns; [Notes] and the pending list name them with the rows they need, and one-column files at tt and ss (`config/single_corner.toml`) measure them. `sky130_gpio_m55.ibs` is an extrapolation below the kit's lowest corner temperature of -40 C. It drives ngspice in-process through the libngspice shared API, reads every written file back with its own parser and rule check, and plays the file back against the transistor pad.

## 1 Design

The characteriser extracts the kit's Magic layout of the pad with junction areas and wiring capacitance and no wiring resistance (`decks/extract_c.tcl`, kit configuration `config/kit.toml`), because the kit's own timing tables agree with that netlist and not with the schematic. It prepares the netlist, loads it once per corner in a worker process for the sweeps and ramps of every mode, and once more for the waveforms, sweeps it with `alter` and analysis commands, and stores every simulated vector in a content-addressed cache under `build/cache/`. The vectors are turned into I-V tables, C_comp, input thresholds, [Rising Waveform] and [Falling Waveform] into the ground and Vio pair, and [Ramp], and the writer produces the `.ibs` file, whose [Source] names the netlist with the SHA-256 of its content. The strong driver is written as a staged driver under [Driver Schedule]: `config/modes.toml` lists the legs of the output stage by their gate nets and groups them into stages of one I-V shape, and each stage is simulated in jobs of its own on a copy of the netlist whose other legs are held off by ideal sources on their gates. The sum of the stage tables must equal the whole driver's within the local bound of the decimation, or the run fails. The kit's schematic netlist is kept for comparison runs (`config/kit_schematic.toml`). Verification reads the written file with the parser, simulates the same extraction, which `signoff` hands it, at points the characteriser never saw, plays the file back in ngspice as a table-driven driver on nets the characteriser never saw and into the loads of the kit Liberty's OUT to PAD tables at tt and ss, and prints the figures that `signoff` judges. It fails when the netlist it is handed is not the one that the file's [Source] names.

Each worker job prints a line when it starts, with its corner, modes, the points to simulate and the points found in the cache, and a line when it ends, with the seconds spent loading the circuit and running analyses and the points halted by their count. Where standard error is a terminal, the points of each job are shown as a progress bar instead of a line each. The same seconds are recorded in the job's `done.toml` under `build/runs/`, with the accepted time points and the limit of every transient simulated and the line of every point halted by its count.

The table below lists the commands.

| Command | Job |
|---|---|
| `oblique-trace characterise --config FILE [--jobs N]` | run the sweeps of a configuration at every corner of its files and write its `.ibs` files, with N worker processes (all: one a core) |
| `oblique-trace extract` | extract the kit layout into the netlist that `config/kit.toml` names (characterise does it first) |
| `oblique-trace cost --kit FILE` | time one load of the pad and one 12 ns transient with a 10 ps step limit at tt |
| `oblique-trace check FILE.ibs` | parse a file and apply the rule check |
| `oblique-trace verify --corner NAME --ibs FILE [--ibs FILE ...] --net-choice ci [--rank FILE] [--jobs N]` | play back every file whose [Source] names the corner against the transistor pad on the CI nets, `all` nets or a list, and at the corner of the typ column of the `--rank` file rank its output models on the 50 ohm load line against the transistor pad (the `playback` bench of `signoff`, which runs the four corners side by side) |
| `oblique-trace pad --corner NAME [--netlist FILE] [--jobs N]` | measure C_comp, one rising edge into 50 ohm to ground and the kit Liberty's OUT to PAD point at 0.01 pF of `gpio_strong` on the transistor pad, from the netlist given or the one `signoff` hands over in `SIGNOFF_NETLIST`, and print them as `name = value` lines |
| `oblique-trace kit --corner NAME --ibs FILE [--ibs FILE ...] [--netlist FILE] [--index-2 less-pad\|whole] [--jobs N]` | play the output models of every file whose [Source] names the corner, and the transistor pad, into the kit Liberty's OUT to PAD loads at the die pad, print the 28 values of each model against the kit with their medians and histogram, and print the worst median as `kit_median_error_pct` (the playback bench prints the same figure); `--index-2 whole` takes index_2 as the external load, for the study of method section 7.4 |
| `oblique-trace study --corner NAME [--jobs N]` | measure the gate timing of every leg of gpio_strong, the I-V table of each leg with its gate forced on, their proportionality and sum, and each stage's tables with the other legs held off, for method section 5.2 |
| `oblique-trace pending` | fail when `signoff/pending` holds an accuracy figure |
| `oblique-trace worker JOB` | run one job file in its own process; each transient ends by a count of its accepted time points (method section 7.5) |
| `tools/tran_profile.py JOB LABEL` | run one point of a job file in libngspice and print its accepted time points, least step and wall seconds for each window of simulated time, for the study of a slow run |

The method, with its measured figures, is described in `doc/method.md`. The findings of the design review and the runs that cover them are listed in `doc/design_review.rst`.

## 2 Set-up

The two commands below build and run the project from its root.

| Command | Effect |
|---|---|
| `make models` | builds the tool, characterises with the default configuration (`config/default.toml`), writes `models/sky130_gpio.ibs` and `models/sky130_gpio_m55.ibs`, measures the pad figures at tt on the reduced and the full extraction and on the extraction of `signoff` (method section 2.5), and plays both files back on all fifteen nets at every corner with `signoff run --only spec`, which ranks the output models of `sky130_gpio.ibs` at tt; it fails unless that run ends in SIGNOFF PARTIAL |
| `make test` | runs the unit and integration tests, characterises the CI sample into `build/models/` (both files at every corner with gpio_strong and gpio_input, and `sky130_gpio_rank.ibs` with gpio_strong and gpio_weak at tt for the load-line ranking), checks the three files, and runs `signoff run signoff/gpio.toml`; `JOBS=N` sets the worker processes of characterise and of each corner's playback bench |
| `make draws` | plays the CI sample's files back on the nets of the review draws (`tests/cases/draws/`) at every corner with `signoff run --only spec`, and prints the bench's lines and its verdict without gating on it, because a draw is a score |
| `.ci/run [--jobs N]` | CI from a clean clone: installs what is missing, runs `make test` with `JOBS=N` (default all), and prints the bench's figures, its histograms and the pending list |

The project needs the following tools of the machine: a Rust toolchain, ngspice 45 built as the shared library libngspice, Magic 8.3, the sky130A kit under `$PDK_ROOT`, Python 3.11 or later (for `tools/tran_profile.py` and its test), and `signoff`. Magic is needed by the extraction and its tests. `signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off.

The specification's part of the sign-off (kind, kit, the four corners and the bounds of the [[spec]] rows) is `signoff/gpio.limits.toml`, an unchanged copy of the locked specification, and `signoff run` fails when the two differ. Benches, the cell and its netlist, and the planted faults are in `signoff/gpio.toml`, and the characteriser reads the corners of both files. `signoff/gpio_layout.toml` gives `signoff` the kit layout for the cross-check of method section 2.5. A corner or [[spec]] row that a new part brings is added to `signoff/gpio.toml` and moves into the locked file at the next review.

## 3 Open items

`signoff/pending` lists every figure not met yet and every mode, corner, fault and part not built yet, each with its reason. CI prints it, and no release is made while it holds a row.

`make models` ends in SIGNOFF FAIL on one item, the crossing of gpio_strong at ss on term_150_1p (`brief:strong_term_150_ss`), so its last step fails while that row stands. The committed files are the ones its characterisation step wrote.

The match of layout and schematic in `signoff extract` fails, so the netlist of the models is the project's own extraction, which `signoff` hands the playback bench as it is (`brief:signoff_extract`).

