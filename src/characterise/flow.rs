// ---------------------------------------------------------------------------
// flow.rs : corner and mode sweeps to written IBIS files
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use super::fixtures::{self, Fixture};
use super::{ccomp, decimate, derive, iv, thresholds, waveform};
use crate::config::{FileColumns, Kit, PackageValues, RunConfig, portable};
use crate::ibis::interp::pwl;
use crate::ibis::model::*;
use crate::ibis::{parser, rules, writer};
use crate::pad::bench::{
    FAST_STEP, FAST_WINDOW, OUT_DC, OUT_PULSE, OUTPUT_STEP, TAIL_STEP, analysis, bias_deck, edge_point, fixture_load, pad_source_load,
    ramp_point,
};
use crate::pad::corners::{self, Corner, ModelLine};
use crate::pad::gates::{self, Level, ModesFile};
use crate::pad::extract::extract as extract_layout;
use crate::pad::modes::{self, Mode};
use crate::pad::netlist::{self, Change, OutOfBin};
use crate::playback::nets::NetsFile;
use crate::pad::window::{self, DEFAULT_OPTIONS, DIE_ESTIMATE, TIGHT_OPTIONS};
use crate::spice::job::Job;
use crate::spice::session::Point;
use crate::spice::worker::{self, JobResult};

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

pub const SWEEP_STEP: f64 = 0.005;
pub const SWEEP_SPAN: f64 = 7.2;
pub const TABLE_RANGE: (f64, f64) = (-3.6, 7.2);
pub const RAMP_DELAY: f64 = 10e-9;
pub const RAMP_TIME: f64 = 2e-6;
pub const RAMP_HOLD: f64 = 20e-6;
pub const RAMP_MAX_STEP: f64 = 10e-9;
pub const TRIP_STEP: f64 = 2e-9;
pub const SETTLE_SHARE: f64 = 0.001;
pub const TAIL_SHARE: f64 = 0.05;
pub const JOIN_SHARE: f64 = 0.001;
pub const DECIMATION_RELATIVE: f64 = 0.005;
pub const DECIMATION_FLOOR_SHARE: f64 = 0.01;
pub const MAX_IV_ROWS: usize = 100;
pub const R_FIXTURE: f64 = 50.0;

/// Waveform fixtures of an output model on both edges by name: the
/// customary pair. A staged driver's stages carry the shape of its legs
/// (architecture 3.9), so its top-level model keeps the pair alone.
pub const PAIR_FIXTURES: [(&str, Fixture); 2] = [
    ("gnd", Fixture { r_fixture: R_FIXTURE, v_share: 0.0 }),
    ("vio", Fixture { r_fixture: R_FIXTURE, v_share: 1.0 }),
];

/// R_fixture, R_load and Rref of a mode with a resistive side: a round
/// value near the weak legs' resistance, which the characteriser reads from
/// the typ I-V table and fails past RESISTIVE_SPREAD either way, because a
/// 50 ohm fixture on a weak leg swings by a few tens of millivolts
pub const R_RESISTIVE: f64 = 5000.0;
pub const RESISTIVE_SPREAD: f64 = 2.0;

/// Waveform fixtures of a mode with a resistive side, both at R_RESISTIVE,
/// so that its strong side's edge keeps a full swing into the same load
pub const RESISTIVE_FIXTURES: [(&str, Fixture); 2] = [
    ("gnd", Fixture { r_fixture: R_RESISTIVE, v_share: 0.0 }),
    ("vio", Fixture { r_fixture: R_RESISTIVE, v_share: 1.0 }),
];

/// The fixtures of both edges of a mode's whole driver, in the order of its
/// waveforms.
pub fn fixtures_of(mode: &Mode) -> &'static [(&'static str, Fixture)] {
    if mode.resistive() { &RESISTIVE_FIXTURES } else { &PAIR_FIXTURES }
}

/// R_load of [Ramp] and Rref of the timing load of a mode.
pub fn load_of(mode: &Mode) -> f64 {
    if mode.resistive() { R_RESISTIVE } else { R_FIXTURE }
}

/// The runs of the whole driver of a mode with a derived stage: the pair,
/// which the top-level model writes, 100 ohm to Vio/2 and 250 ohm to Vio,
/// so that the two coefficients of the derived stage have more fixtures
/// than they need (architecture 3.9). The runs after the pair are not
/// written.
pub const DERIVE_FIXTURES: [(&str, Fixture); 4] = [
    ("gnd",    Fixture { r_fixture: R_FIXTURE, v_share: 0.0 }),
    ("vio",    Fixture { r_fixture: R_FIXTURE, v_share: 1.0 }),
    ("mid100", Fixture { r_fixture: 100.0,     v_share: 0.5 }),
    ("vio250", Fixture { r_fixture: 250.0,     v_share: 1.0 }),
];

/// Weight of each run of `DERIVE_FIXTURES` in the fit of a derived stage,
/// rising and falling, times the weights of the solve; a run of weight zero
/// is left out of that edge's fit. Rising, 100 ohm to Vio/2 counts by a
/// quarter, so that in the first pass its weight equals a 50 ohm fixture's
/// and the unit pull-up's takeover from the first step is set by the runs
/// alike in current, and 250 ohm to Vio is left out; falling, both light
/// runs count sixteen times, so that the unit pull-down's takeover follows
/// the light loads, into which its late leg PD_H[3] switches later (method
/// 5.3).
pub const DERIVE_WEIGHTS: [(f64, f64); 4] = [(1.0, 1.0), (1.0, 1.0), (0.25, 16.0), (0.0, 16.0)];

/// Local bound, as a share of the value with the same share of the least
/// swing as its floor, of the shared time column on which a derived stage
/// and the stages taken off it are solved: a tenth of the waveforms' bound,
/// so that the rows follow the takeover of the unit legs from the first
/// step, where the pad stands still for hundreds of picoseconds
pub const DERIVE_RELATIVE: f64 = 1e-3;

/// The fixtures of the whole driver's runs of a mode.
pub fn whole_fixtures(mode: &Mode, derived: bool) -> &'static [(&'static str, Fixture)] {
    if derived { &DERIVE_FIXTURES } else { fixtures_of(mode) }
}

/// The fixtures of a stage by the sides it drives (pull-down, pull-up): a
/// pull-down alone switches into R_fixture to Vio, a pull-up alone into
/// R_fixture to ground, and both sides into the pair.
pub fn stage_fixtures(sides: (bool, bool)) -> Result<&'static [(&'static str, Fixture)]> {
    match sides {
        (true, true) => Ok(&PAIR_FIXTURES),
        (true, false) => Ok(&PAIR_FIXTURES[1..]),
        (false, true) => Ok(&PAIR_FIXTURES[..1]),
        (false, false) => bail!("a stage drives neither side"),
    }
}

/// The Model_type of a stage by the sides it drives.
pub fn stage_model_type(sides: (bool, bool)) -> Result<ModelType> {
    match sides {
        (true, true) => Ok(ModelType::Output),
        (true, false) => Ok(ModelType::OpenSink),
        (false, true) => Ok(ModelType::OpenSource),
        (false, false) => bail!("a stage drives neither side"),
    }
}

/// Share of its swing by which a stage's waveform has left its initial
/// level at its on-delay
pub const DEPART_SHARE: f64 = 0.001;

pub const LOCAL_WINDOW: f64 = 1.0;

/// Legs and stages of the output stage of the kit's extraction
pub const MODES_FILE: &str = "config/modes.toml";

// ---------------------------------------------------------------------------
// Options
// ---------------------------------------------------------------------------

pub struct Options {
    pub root: PathBuf,
    pub config: PathBuf,
    pub spec: PathBuf,
    pub kit: PathBuf,
    pub package: PathBuf,
    pub nets: PathBuf,
    pub workers: usize,
    pub out_of_bin: OutOfBin,
    pub run_label: String,
}

/// The deck of one corner and the prepared netlist it loads.
pub struct CornerDeck {
    pub corner: Corner,
    pub model_lines: Vec<ModelLine>,
    pub changes: Vec<Change>,
    pub deck: String,
    pub edge_deck: String,
    pub prepared: PathBuf,
    pub models: String,
    pub pad_source: String,
}

/// The decks of a corner around a copy of its prepared netlist whose leg
/// gates are renamed and the listed ones forced (`pad::gates`).
pub struct ForcedDeck {
    pub deck: String,
    pub edge_deck: String,
    pub netlist: PathBuf,
    pub holder: String,
}

/// One run folder a configuration, so that runs of two configurations
/// never share a worker folder.
pub fn runs_folder(options: &Options) -> Result<PathBuf> {
    let stem = options
        .config
        .file_stem()
        .ok_or_else(|| anyhow!("configuration {} has no file name", options.config.display()))?;
    Ok(options.root.join("build/runs").join(stem))
}

pub fn ramp_source(corner: &Corner) -> String {
    format!(
        "DC 0 PWL(0 {vio} {:e} {vio} {:e} 0 {:e} 0)",
        RAMP_DELAY,
        RAMP_DELAY + RAMP_TIME,
        RAMP_DELAY + RAMP_TIME + RAMP_HOLD,
        vio = corner.vio
    )
}

/// The deck of a corner around a netlist prepared in `runs/prepared/CORNER`.
pub fn corner_deck(options: &Options, kit: &Kit, corner: &Corner, pad_source: &str, runs: &Path) -> Result<CornerDeck> {
    let model_lines = corners::model_lines(&kit.library, corner)?;
    let bins = netlist::bins_from_files(&corners::fet_files(&model_lines))?;
    let folder = runs.join("prepared").join(&corner.name);
    std::fs::create_dir_all(&folder)?;
    let prepared = folder.join("netlist.spice");
    let changes = netlist::prepare_file(&kit.netlist, &prepared, &kit.cell, &bins, options.out_of_bin)?;
    let models = corners::model_text(&model_lines, corner);
    let deck = bias_deck(&options.root, &models, &prepared, &kit.cell, corner, OUT_DC, &pad_source_load(pad_source))?;
    let edge_deck = bias_deck(&options.root, &models, &prepared, &kit.cell, corner, OUT_PULSE, &fixture_load(&options.root)?)?;
    Ok(CornerDeck {
        corner: corner.clone(),
        model_lines,
        changes,
        deck,
        edge_deck,
        prepared,
        models,
        pad_source: pad_source.to_string(),
    })
}

/// Writes `prepared/CORNER/LABEL.spice`, the corner's prepared netlist with
/// its leg gates renamed and `forcing` applied, and the two decks around it.
pub fn forced_deck(options: &Options, kit: &Kit, base: &CornerDeck, modes: &ModesFile, label: &str, forcing: &[(String, Level)]) -> Result<ForcedDeck> {
    let text = std::fs::read_to_string(&base.prepared).with_context(|| format!("prepared netlist {} is missing", base.prepared.display()))?;
    let (forced, holder) = gates::force(&text, modes, forcing).with_context(|| format!("forcing {label} at {}", base.corner.name))?;
    let folder = base.prepared.parent().ok_or_else(|| anyhow!("prepared netlist {} has no folder", base.prepared.display()))?;
    let netlist = folder.join(format!("{label}.spice"));
    std::fs::write(&netlist, forced)?;
    let corner = &base.corner;
    let deck = bias_deck(&options.root, &base.models, &netlist, &kit.cell, corner, OUT_DC, &pad_source_load(&base.pad_source))?;
    let edge_deck = bias_deck(&options.root, &base.models, &netlist, &kit.cell, corner, OUT_PULSE, &fixture_load(&options.root)?)?;
    Ok(ForcedDeck { deck, edge_deck, netlist, holder })
}

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

fn sweep_start(corner: &Corner) -> f64 {
    ((corner.vio - SWEEP_SPAN) / SWEEP_STEP).round() * SWEEP_STEP
}

fn sweep_analysis(root: &Path, corner: &Corner) -> Result<String> {
    analysis(
        root,
        "iv_sweep.sp",
        &[
            ("start", format!("{:.4}", sweep_start(corner))),
            ("stop", format!("{:.4}", SWEEP_SPAN)),
            ("step", format!("{SWEEP_STEP}")),
        ],
    )
}

pub fn points(root: &Path, mode: &Mode, corner: &Corner) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    let sweep = sweep_analysis(root, corner)?;
    let sweeps = modes::state_sweeps(mode, corner.vcore, &sweep);
    if mode.model_type == ModelType::Input {
        points.extend(sweeps.into_iter().filter(|p| p.label.ends_with("/off")));
    } else {
        points.extend(sweeps);
    }
    points.push(ramp_point(root, mode, corner, RAMP_MAX_STEP, RAMP_DELAY + RAMP_TIME + RAMP_HOLD)?);
    // the falling trip comes from the pad ramp of C_comp without its hold, at a
    // finer step, because a falling DC sweep did not converge through the
    // trip point at ff_m55
    let mut down = ramp_point(root, mode, corner, TRIP_STEP, RAMP_DELAY + RAMP_TIME)?;
    down.label = format!("{}/down", mode.name);
    down.saves = vec!["v(pad)".into(), "v(in)".into()];
    points.push(down);
    points.push(Point {
        label: format!("{}/up", mode.name),
        alters: modes::alters(mode, corner.vcore, true, false),
        saves: vec!["v(in)".into(), "vpad#branch".into()],
        analysis: analysis(
            root,
            "iv_sweep.sp",
            &[("start", format!("{:.4}", 0.0)), ("stop", format!("{:.4}", corner.vio)), ("step", format!("{SWEEP_STEP}"))],
        )?,
    });
    Ok(points)
}

fn dc_job(corner: &str, mode: &str) -> String {
    format!("{corner}_{mode}_dc")
}

fn edge_job(corner: &str, mode: &str) -> String {
    format!("{corner}_{mode}_edges")
}

fn stage_dc_job(corner: &str, stage: &str) -> String {
    format!("{corner}_{stage}_dc")
}

fn stage_edge_job(corner: &str, stage: &str) -> String {
    format!("{corner}_{stage}_edges")
}

fn edge_label(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

/// One edge of a mode into every fixture of its whole driver at the die pad.
pub fn edge_points(root: &Path, mode: &Mode, corner: &Corner, rising: bool, derived: bool) -> Result<Vec<Point>> {
    fixture_points(root, mode, mode.name, corner, rising, whole_fixtures(mode, derived))
}

/// One edge of a mode into each of `fixtures`, labelled PREFIX/EDGE_FIXTURE
/// for the full run and PREFIX/EDGE_FIXTURE_fast for the fast one.
pub fn fixture_points(
    root: &Path,
    mode: &Mode,
    prefix: &str,
    corner: &Corner,
    rising: bool,
    fixtures: &[(&str, Fixture)],
) -> Result<Vec<Point>> {
    let edge = edge_label(rising);
    let mut points = Vec::new();
    for &(fixture, Fixture { r_fixture, v_share }) in fixtures {
        let driver = window::driver_estimate(mode.resistive());
        let parallel = driver * r_fixture / (driver + r_fixture);
        let full = window::window(mode.slow, parallel * DIE_ESTIMATE, 0.0)?;
        window::check_steps(full)?;
        let v_fixture = v_share * corner.vio;
        // the full window for the tail, and the fast part at a uniform step
        for (suffix, window, steps, options) in [
            ("", full, (OUTPUT_STEP, TAIL_STEP), TIGHT_OPTIONS),
            ("_fast", FAST_WINDOW, (FAST_STEP, FAST_STEP), DEFAULT_OPTIONS),
        ] {
            let mut point = edge_point(
                root,
                mode,
                corner,
                &format!("{edge}_{fixture}{suffix}"),
                rising,
                vec![format!("alter rfix = {r_fixture:e}"), format!("alter vfix dc={v_fixture}"), options.to_string()],
                vec!["v(out)".into(), "v(pad)".into()],
                window,
                steps,
            )?;
            point.label = format!("{prefix}/{edge}_{fixture}{suffix}");
            points.push(point);
        }
    }
    Ok(points)
}

/// The driver-low and driver-high sweeps of a stage's job, labelled
/// STAGE/low and STAGE/high.
pub fn stage_sweeps(root: &Path, mode: &Mode, stage: &str, corner: &Corner) -> Result<Vec<Point>> {
    let sweep = sweep_analysis(root, corner)?;
    Ok(modes::state_sweeps(mode, corner.vcore, &sweep)
        .into_iter()
        .filter(|point| !point.label.ends_with("/off"))
        .map(|mut point| {
            let state = point.label.rsplit('/').next().unwrap_or_default().to_string();
            point.label = format!("{stage}/{state}");
            point
        })
        .collect())
}

// ---------------------------------------------------------------------------
// Extraction of one mode at one corner
// ---------------------------------------------------------------------------

/// The edge runs of one corner at the die pad, one a fixture in the order
/// of the edge's fixtures, and its [Ramp].
pub struct Edges {
    pub rising: Vec<EdgeRun>,
    pub falling: Vec<EdgeRun>,
    pub ramp_rising: (f64, f64),
    pub ramp_falling: (f64, f64),
    pub fixtures: &'static [(&'static str, Fixture)],
}

pub struct Extracted {
    pub tables: iv::DriverTables,
    pub c_comp: f64,
    pub trips: thresholds::Trips,
    pub edges: Option<Edges>,
    pub stages: Vec<StageExtracted>,
}

/// One stage of a staged mode at one corner: its driver tables, less the
/// mode's driver-off current, and its edges with the other stages held off.
pub struct StageExtracted {
    pub model: String,
    pub sides: (bool, bool),
    pub tables: iv::DriverTables,
    pub edges: Edges,
}

/// One run of an edge after the settle check on its last samples, with
/// OUT's 50% crossing as its time zero.
fn edge_run(result: &JobResult, label: &str) -> Result<(Vec<f64>, Vec<f64>, f64)> {
    let full = result.by_label(label)?;
    let fast = result.by_label(&format!("{label}_fast"))?;
    let (time, pad) = waveform::join(
        (fast.real("time")?, fast.real("v(pad)")?),
        (full.real("time")?, full.real("v(pad)")?),
        JOIN_SHARE,
    )
    .with_context(|| format!("edge {label}"))?;
    let t0 = waveform::edge_reference(fast.real("time")?, fast.real("v(out)")?).with_context(|| format!("edge {label}"))?;
    waveform::settled_slope(&time, &pad, SETTLE_SHARE).with_context(|| format!("edge {label}"))?;
    Ok((time, pad, t0))
}

/// Time, pad voltage and time zero of one edge run.
pub type EdgeRun = (Vec<f64>, Vec<f64>, f64);

/// The edge runs and [Ramp] of a mode from the results that hold its rising
/// and falling runs.
pub fn extract_edges(rise: &JobResult, fall: &JobResult, mode: &Mode, derived: bool) -> Result<Edges> {
    fixture_edges(rise, fall, mode.name, whole_fixtures(mode, derived))
}

/// The edge runs labelled PREFIX/EDGE_FIXTURE into `fixtures` on both
/// edges, and [Ramp]: rising into R_load to ground and falling into R_load
/// to Vio, or into the one fixture of a one-sided stage.
pub fn fixture_edges(rise: &JobResult, fall: &JobResult, prefix: &str, fixtures: &'static [(&'static str, Fixture)]) -> Result<Edges> {
    let runs = |result: &JobResult, rising: bool| -> Result<Vec<EdgeRun>> {
        let edge = edge_label(rising);
        fixtures.iter().map(|(fixture, _)| edge_run(result, &format!("{prefix}/{edge}_{fixture}"))).collect()
    };
    let rising = runs(rise, true)?;
    let falling = runs(fall, false)?;
    let ground = fixtures.iter().position(|(_, f)| f.v_share == 0.0).unwrap_or(0);
    let vio = fixtures.iter().position(|(_, f)| f.v_share == 1.0).unwrap_or(0);
    let ramp_rising = waveform::ramp(&rising[ground].0, &rising[ground].1).with_context(|| format!("rising [Ramp] of {prefix}"))?;
    let ramp_falling = waveform::ramp(&falling[vio].0, &falling[vio].1).with_context(|| format!("falling [Ramp] of {prefix}"))?;
    Ok(Edges { rising, falling, ramp_rising, ramp_falling, fixtures })
}

/// The on-delay of one edge of a stage: the earliest time over its columns
/// and fixtures at which a waveform leaves its initial level.
pub fn on_delay(edges: &[Option<&Edges>; 3], rising: bool) -> Result<f64> {
    let mut earliest = f64::INFINITY;
    for e in edges.iter().flatten() {
        for (time, pad, t0) in if rising { &e.rising } else { &e.falling } {
            earliest = earliest.min(waveform::departure(time, pad, *t0, DEPART_SHARE)?);
        }
    }
    if !earliest.is_finite() {
        bail!("an edge with no run has no on-delay");
    }
    Ok(earliest)
}

/// The waveforms of one edge into every fixture, every column on one
/// decimated time column, each table starting `delay` after OUT's 50%
/// crossing.
fn edge_waveforms(columns: &Columns, edges: [Option<&Edges>; 3], rising: bool, delay: f64, written: usize) -> Result<Vec<Waveform>> {
    let mut runs: Vec<(&[f64], &[f64], f64)> = Vec::new();
    let mut present = Vec::new();
    let all = edges.iter().flatten().next().ok_or_else(|| anyhow!("a waveform has no column"))?.fixtures;
    let fixtures = &all[..written.min(all.len())];
    for fixture in 0..fixtures.len() {
        for (k, e) in edges.iter().enumerate() {
            let Some(e) = e else { continue };
            let list = if rising { &e.rising } else { &e.falling };
            let run = list.get(fixture).ok_or_else(|| anyhow!("the {} column has no run into fixture {}", Column::ALL[k].name(), fixtures[fixture].0))?;
            runs.push((&run.0, &run.1, run.2 + delay));
            present.push((fixture, k));
        }
    }
    let typ = columns.corners[0].ok_or_else(|| anyhow!("a waveform has no typ column"))?;
    let (time, values) = waveform::shared_rows(
        &runs,
        waveform::WAVEFORM_FLOOR_SHARE,
        waveform::WAVEFORM_RELATIVE,
        waveform::MAX_WAVEFORM_ROWS,
    )?;
    let waveform = |fixture: usize| {
        let mut rows: Vec<VtRow> = time.iter().map(|&time| VtRow { time, voltage: [None; 3] }).collect();
        for (index, &(f, k)) in present.iter().enumerate() {
            if f == fixture {
                for (row, &v) in rows.iter_mut().zip(&values[index]) {
                    row.voltage[k] = Some(v);
                }
            }
        }
        let Fixture { r_fixture, v_share } = fixtures[fixture].1;
        let level = |c: Option<&Corner>| c.map(|c| v_share * c.vio);
        Waveform {
            r_fixture,
            v_fixture: v_share * typ.vio,
            v_fixture_min: level(columns.corners[1]),
            v_fixture_max: level(columns.corners[2]),
            l_fixture: None,
            c_fixture: Some(0.0),
            rows,
        }
    };
    Ok((0..fixtures.len()).map(waveform).collect())
}

/// Worst ratio of abs(sum of the stage tables - whole table) to the local
/// bound of the decimation over the table's points; the run fails past 1.
/// Every table lies on the voltage points of the whole one.
pub fn stage_sum_check(whole: &[(f64, f64)], stages: &[&[(f64, f64)]], vio: f64, what: &str) -> Result<f64> {
    if whole.len() < 2 {
        bail!("{what}: the whole table has {} points", whole.len());
    }
    if stages.is_empty() {
        bail!("{what}: no stage table to sum");
    }
    let peak = iv::driver_peak(whole, 0.0, vio)?;
    let floor = DECIMATION_FLOOR_SHARE * peak;
    let mut worst = (0.0_f64, 0.0_f64);
    for (k, &(voltage, current)) in whole.iter().enumerate() {
        let mut sum = 0.0;
        for stage in stages {
            let &(v, i) = stage.get(k).ok_or_else(|| anyhow!("{what}: a stage table has {} points, the whole {}", stage.len(), whole.len()))?;
            if (v - voltage).abs() > 1e-9 || !i.is_finite() {
                bail!("{what}: a stage table point {k} lies at {v} V with {i} A, the whole table's at {voltage} V");
            }
            sum += i;
        }
        if !current.is_finite() {
            bail!("{what}: the whole table is not finite at {voltage} V");
        }
        let ratio = (sum - current).abs() / (DECIMATION_RELATIVE * current.abs().max(floor));
        if ratio > worst.0 {
            worst = (ratio, voltage);
        }
    }
    if worst.0 > 1.0 {
        bail!(
            "{what}: the sum of the stage tables misses the whole driver by {:.3} times the local bound at {} V",
            worst.0,
            worst.1
        );
    }
    Ok(worst.0)
}

/// The pad and IN over the falling part of the pad ramp, from Vio to 0 V.
pub fn falling_part(time: &[f64], pad: &[f64], input: &[f64]) -> (Vec<f64>, Vec<f64>) {
    (0..time.len().min(pad.len()).min(input.len()))
        .filter(|&k| time[k] >= RAMP_DELAY && time[k] <= RAMP_DELAY + RAMP_TIME)
        .map(|k| (pad[k], input[k]))
        .unzip()
}

/// The reason a model is left out of a file: a table that needs more rows
/// under the local bound than IBIS allows. Any other failure is no reason.
pub fn left_out_reason(error: &anyhow::Error, mode: &str, file: &str) -> Option<String> {
    error
        .downcast_ref::<decimate::RowLimit>()
        .map(|_| format!("{mode} is left out of {file} under the local decimation bound: {error:#}"))
}

/// The resistance of each resistive side of a mode at one corner, V over I
/// at Vio/2 in its own table, against R_RESISTIVE within RESISTIVE_SPREAD;
/// a side that is not resistive gives None.
pub fn resistive_sides(tables: &iv::DriverTables, mode: &Mode, corner: &Corner) -> Result<[Option<f64>; 2]> {
    let mut sides = [None; 2];
    for (k, (drive, table, name)) in [(mode.pulldown, &tables.pulldown, "[Pulldown]"), (mode.pullup, &tables.pullup, "[Pullup]")].into_iter().enumerate() {
        if drive != modes::Drive::Resistive {
            continue;
        }
        let half = corner.vio / 2.0;
        let current = pwl(table, half).with_context(|| format!("{name} of {} at {}", mode.name, corner.name))?.abs();
        let resistance = half / current;
        if !(resistance.is_finite() && resistance >= R_RESISTIVE / RESISTIVE_SPREAD && resistance <= R_RESISTIVE * RESISTIVE_SPREAD) {
            bail!(
                "{name} of {} at {}: {resistance:.1} ohm at Vio/2, outside a factor of {RESISTIVE_SPREAD} of the resistive fixture of {R_RESISTIVE} ohm",
                mode.name,
                corner.name
            );
        }
        sides[k] = Some(resistance);
    }
    Ok(sides)
}

/// A line of the figures of one mode and corner that the method compares
/// between corners.
pub fn summary(e: &Extracted, mode: &Mode, corner: &Corner) -> Result<String> {
    let mut line = format!("{} at {}: C_comp {:.4} pF", mode.name, corner.name, e.c_comp * 1e12);
    if mode.model_type != ModelType::Input {
        let pulldown = pwl(&e.tables.pulldown, corner.vio)?;
        line.push_str(&format!(", [Pulldown] at Vio {:.4} mA", pulldown * 1e3));
    }
    if let Some(edges) = &e.edges {
        let load = load_of(mode);
        line.push_str(&format!(
            ", rising 20 to 80% into {load} ohm to ground {:.4} ns, falling into {load} ohm to Vio {:.4} ns",
            edges.ramp_rising.1 * 1e9,
            edges.ramp_falling.1 * 1e9
        ));
    }
    line.push_str(&format!(", trips {:.4} V rising, {:.4} V falling", e.trips.rising, e.trips.falling));
    Ok(line)
}

fn sweep_currents(result: &JobResult, label: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let vectors = result.by_label(label)?;
    let voltage = vectors.real("v-sweep")?.to_vec();
    let current = iv::into_pad(vectors.real("vpad#branch")?);
    if voltage.len() != current.len() {
        bail!("point {label}: sweep and current lengths differ");
    }
    Ok((voltage, current))
}

pub fn extract(result: &JobResult, mode: &Mode, corner: &Corner) -> Result<Extracted> {
    let name = mode.name;
    let (voltage, off) = sweep_currents(result, &format!("{name}/off"))?;
    let (low, high) = if mode.model_type == ModelType::Input {
        (off.clone(), off.clone())
    } else {
        let (v_low, low) = sweep_currents(result, &format!("{name}/low"))?;
        let (v_high, high) = sweep_currents(result, &format!("{name}/high"))?;
        if v_low != voltage || v_high != voltage {
            bail!("mode {name} at {}: the three sweeps differ in voltage", corner.name);
        }
        (low, high)
    };
    let tables = iv::split(&iv::Sweeps { voltage, low, high, off }, corner.vio, TABLE_RANGE)
        .with_context(|| format!("mode {name} at {}", corner.name))?;

    let up = result.by_label(&format!("{name}/up"))?;
    let down = result.by_label(&format!("{name}/down"))?;
    let (down_pad, down_in) = falling_part(down.real("time")?, down.real("v(pad)")?, down.real("v(in)")?);
    let trips = thresholds::trips(up.real("v-sweep")?, up.real("v(in)")?, &down_pad, &down_in, corner.vcore / 2.0)
        .with_context(|| format!("input buffer of {name} at {}", corner.name))?;

    // C_comp from the falling ramp, less the driver-off current of the up sweep
    let dc: Vec<(f64, f64)> = up
        .real("v-sweep")?
        .iter()
        .copied()
        .zip(iv::into_pad(up.real("vpad#branch")?))
        .collect();
    let ramp = result.by_label(&format!("{name}/ramp"))?;
    let time = ramp.real("time")?;
    let pad = ramp.real("v(pad)")?;
    let current = iv::into_pad(ramp.real("vpad#branch")?);
    let c_comp = ccomp::ccomp_from_falling_ramp(time, pad, &current, &dc, corner.vio)
        .with_context(|| format!("C_comp of {name} at {}", corner.name))?;
    // the mean over the hold's last 5%, because trapezoidal steps ring the capacitive current sample by sample
    let end = *time.last().ok_or_else(|| anyhow!("ramp of {name} returned no sample"))?;
    let last = ccomp::tail_mean(time, &current, end - TAIL_SHARE * RAMP_HOLD)
        .with_context(|| format!("C_comp ramp of {name} at {}", corner.name))?;
    let bound = SETTLE_SHARE * c_comp * corner.vio / RAMP_TIME;
    if (last - dc[0].1).abs() > bound {
        bail!(
            "C_comp ramp of {name} at {} has not settled: mean current {last:e} A over the last 5% of the hold against {:e} A DC, bound {bound:e} A",
            corner.name,
            dc[0].1
        );
    }
    Ok(Extracted { tables, c_comp, trips, edges: None, stages: Vec::new() })
}

/// The stages of a mode at one corner, each from its own jobs with the
/// driver-off current of the mode's sweep, and the sum check of their
/// tables against the mode's driver tables, which fails the run.
fn extract_stages<'a>(
    stages: &[&gates::Stage],
    modes_file: &ModesFile,
    whole: &Extracted,
    dc: &JobResult,
    result_of: &dyn Fn(&str) -> Result<&'a JobResult>,
    mode: &Mode,
    corner: &Corner,
) -> Result<Vec<StageExtracted>> {
    let (voltage, off) = sweep_currents(dc, &format!("{}/off", mode.name))?;
    let mut tables_of = Vec::new();
    for stage in stages {
        let stage_dc = result_of(&stage_dc_job(&corner.name, &stage.model))?;
        let (v_low, low) = sweep_currents(stage_dc, &format!("{}/low", stage.model))?;
        let (v_high, high) = sweep_currents(stage_dc, &format!("{}/high", stage.model))?;
        if v_low != voltage || v_high != voltage {
            bail!("stage {} at {}: its sweeps and the mode's driver-off sweep differ in voltage", stage.model, corner.name);
        }
        let tables = iv::split(&iv::Sweeps { voltage: voltage.clone(), low, high, off: off.clone() }, corner.vio, TABLE_RANGE)
            .with_context(|| format!("stage {} at {}", stage.model, corner.name))?;
        tables_of.push((modes_file.sides(stage)?, tables));
    }
    for (pulldown, name) in [(true, "[Pulldown]"), (false, "[Pullup]")] {
        let parts: Vec<&[(f64, f64)]> = tables_of
            .iter()
            .filter(|(sides, _)| if pulldown { sides.0 } else { sides.1 })
            .map(|(_, t)| if pulldown { t.pulldown.as_slice() } else { t.pullup.as_slice() })
            .collect();
        let table = if pulldown { &whole.tables.pulldown } else { &whole.tables.pullup };
        let what = format!("stage sum of the {name} of {} at {}", mode.name, corner.name);
        let worst = stage_sum_check(table, &parts, corner.vio, &what)?;
        eprintln!("characterise: {what}: worst {worst:.4} of the local bound");
    }

    // stage-alone edges first, then the derived stage against them
    let mut edges_of: Vec<Option<Edges>> = Vec::new();
    for (stage, (sides, _)) in stages.iter().zip(&tables_of) {
        edges_of.push(match stage.tables {
            gates::Tables::StageAlone => {
                let result = result_of(&stage_edge_job(&corner.name, &stage.model))?;
                Some(fixture_edges(result, result, &stage.model, stage_fixtures(*sides)?)?)
            }
            gates::Tables::Derived => None,
        });
    }
    let derived: Vec<usize> = stages.iter().enumerate().filter(|(_, s)| s.tables == gates::Tables::Derived).map(|(k, _)| k).collect();
    if derived.len() > 1 {
        bail!("mode {} has {} derived stages; the derivation solves one stage against the others", mode.name, derived.len());
    }
    if let Some(&index) = derived.first() {
        let whole_edges = whole.edges.as_ref().ok_or_else(|| anyhow!("mode {} has no runs of its whole driver", mode.name))?;
        let edges = derive_stage(stages, &tables_of, &edges_of, index, whole, whole_edges, corner)?;
        edges_of[index] = Some(edges);
    }
    stages
        .iter()
        .zip(tables_of)
        .zip(edges_of)
        .map(|((stage, (sides, tables)), edges)| {
            let edges = edges.ok_or_else(|| anyhow!("stage {} has no edges", stage.model))?;
            Ok(StageExtracted { model: stage.model.clone(), sides, tables, edges })
        })
        .collect()
}

/// The derivation's view of a stage's tables, its absent side left out.
fn derive_stage_tables(sides: (bool, bool), tables: &iv::DriverTables, name: &str) -> Result<derive::Stage> {
    Ok(derive::Stage {
        pulldown: if sides.0 { Some(derive::Lookup::new(&tables.pulldown, &format!("[Pulldown] of {name}"))?) } else { None },
        pullup: if sides.1 { Some(derive::Lookup::new(&tables.pullup, &format!("[Pullup] of {name}"))?) } else { None },
    })
}

/// A fixture in words, as [Notes] name it.
fn fixture_words(f: &Fixture) -> String {
    let level = match f.v_share {
        0.0 => "ground".to_string(),
        1.0 => "Vio".to_string(),
        0.5 => "Vio/2".to_string(),
        share => format!("{share} Vio"),
    };
    format!("{} ohm to {level}", f.r_fixture)
}

/// The weights of the runs of a derived stage on one edge, by fixture name.
pub fn derive_weights(fixtures: &[(&str, Fixture)], rising: bool) -> Result<Vec<f64>> {
    fixtures
        .iter()
        .map(|(name, fixture)| {
            DERIVE_FIXTURES
                .iter()
                .zip(DERIVE_WEIGHTS)
                .find(|((known, f), _)| known == name && f == fixture)
                .map(|(_, (rise, fall))| if rising { rise } else { fall })
                .ok_or_else(|| anyhow!("fixture {name} is not a fixture of the derivation"))
        })
        .collect()
}

/// The runs of weight above zero, with their fixtures and weights; a
/// negative or non-finite weight fails.
fn weighted_runs<'a>(runs: &'a [EdgeRun], fixtures: &[(&'a str, Fixture)], weights: &[f64]) -> Result<Vec<(&'a EdgeRun, Fixture, f64)>> {
    if weights.len() != fixtures.len() || runs.len() != fixtures.len() {
        bail!("{} runs, {} fixtures and {} weights", runs.len(), fixtures.len(), weights.len());
    }
    if let Some(w) = weights.iter().find(|w| !(w.is_finite() && **w >= 0.0)) {
        bail!("a run's weight {w} must be zero or positive and finite");
    }
    Ok(runs.iter().zip(fixtures).zip(weights).filter(|(_, w)| **w > 0.0).map(|((run, (_, f)), w)| (run, *f, *w)).collect())
}

/// The switching coefficients of one edge from runs on one shared column,
/// each run weighted by `weights`; a run of weight zero takes no part.
fn solve_runs(runs: &[EdgeRun], fixtures: &[(&str, Fixture)], weights: &[f64], vio: f64, pad: &derive::Pad, unknown: &derive::Stage, known: &[(&derive::Stage, &derive::Switching)], range: derive::Range) -> Result<derive::Switching> {
    let taken = weighted_runs(runs, fixtures, weights)?;
    let borrowed: Vec<(&[f64], &[f64], f64)> = taken.iter().map(|((t, v, t0), _, _)| (t.as_slice(), v.as_slice(), *t0)).collect();
    let (time, values) = waveform::shared_rows(&borrowed, DERIVE_RELATIVE, DERIVE_RELATIVE, waveform::MAX_WAVEFORM_ROWS)?;
    let list: Vec<derive::Run> = taken
        .iter()
        .zip(&values)
        .map(|((_, f, weight), pad)| derive::Run { r_fixture: f.r_fixture, v_fixture: f.v_share * vio, pad, weight: *weight })
        .collect();
    derive::solve(&time, &list, pad, unknown, known, range)
}

/// Derived tables of one stage (architecture 3.9): its coefficients on each
/// edge from the whole driver's runs into the derivation's fixtures, with
/// the stage-alone stages' current at their own coefficients taken off, and
/// its waveforms the response of the stage alone at those coefficients into
/// its fixtures, so that a simulator solving them recovers the coefficients.
fn derive_stage(
    stages: &[&gates::Stage],
    tables_of: &[((bool, bool), iv::DriverTables)],
    edges_of: &[Option<Edges>],
    index: usize,
    whole: &Extracted,
    whole_edges: &Edges,
    corner: &Corner,
) -> Result<Edges> {
    let name = &stages[index].model;
    let pad = derive::Pad {
        vio: corner.vio,
        c_comp: whole.c_comp,
        gnd_clamp: derive::Lookup::new(&whole.tables.gnd_clamp, "[GND Clamp]")?,
        power_clamp: derive::Lookup::new(&whole.tables.power_clamp, "[POWER Clamp]")?,
    };
    let unknown = derive_stage_tables(tables_of[index].0, &tables_of[index].1, name)?;
    let fixtures = stage_fixtures(tables_of[index].0)?;
    let mut known_tables = Vec::new();
    for (k, ((sides, tables), stage)) in tables_of.iter().zip(stages).enumerate() {
        if k != index {
            known_tables.push((k, derive_stage_tables(*sides, tables, &stage.model)?));
        }
    }
    let mut runs_of_edge = Vec::new();
    for rising in [true, false] {
        let edge = edge_label(rising);
        let mut known = Vec::new();
        for (k, tables) in &known_tables {
            let edges = edges_of[*k].as_ref().ok_or_else(|| anyhow!("stage {} has no stage-alone edges", stages[*k].model))?;
            let runs = if rising { &edges.rising } else { &edges.falling };
            let switching = solve_runs(runs, edges.fixtures, &vec![1.0; edges.fixtures.len()], corner.vio, &pad, tables, &[], derive::Range::Free)
                .with_context(|| format!("{edge} coefficients of {} at {}", stages[*k].model, corner.name))?;
            known.push((tables, switching));
        }
        let known_refs: Vec<(&derive::Stage, &derive::Switching)> = known.iter().map(|(t, s)| (*t, s)).collect();
        let runs = if rising { &whole_edges.rising } else { &whole_edges.falling };
        let weights = derive_weights(whole_edges.fixtures, rising)?;
        let switching = solve_runs(runs, whole_edges.fixtures, &weights, corner.vio, &pad, &unknown, &known_refs, derive::Range::NonNegative)
            .with_context(|| format!("derived {edge} coefficients of {name} at {}", corner.name))?;
        let span = |table: &derive::Lookup| {
            let values = table.points().iter().map(|(_, k)| *k);
            (values.clone().fold(f64::INFINITY, f64::min), values.fold(f64::NEG_INFINITY, f64::max))
        };
        let (ku_span, kd_span) = (span(&switching.ku), span(&switching.kd));
        eprintln!(
            "characterise: derived {edge} coefficients of {name} at {}: {} rows patched, Ku {:.3} to {:.3} (least {:.4}, greatest {:.4}), Kd {:.3} to {:.3} (least {:.4}, greatest {:.4})",
            corner.name,
            switching.patched_rows,
            switching.ku.held(0.0),
            switching.ku.held(f64::INFINITY),
            ku_span.0,
            ku_span.1,
            switching.kd.held(0.0),
            switching.kd.held(f64::INFINITY),
            kd_span.0,
            kd_span.1
        );
        let end = runs.iter().map(|(t, _, t0)| t[t.len() - 1] - t0).fold(f64::INFINITY, f64::min);
        let mut responses = Vec::new();
        for (_, fixture) in fixtures {
            let (time, voltage) = derive::respond(&pad, &unknown, &switching, (fixture.r_fixture, fixture.v_share * corner.vio), end)
                .with_context(|| format!("{edge} response of {name} at {}", corner.name))?;
            responses.push((time, voltage, 0.0));
        }
        runs_of_edge.push(responses);
    }
    let falling = runs_of_edge.pop().unwrap();
    let rising = runs_of_edge.pop().unwrap();
    let ground = fixtures.iter().position(|(_, f)| f.v_share == 0.0).unwrap_or(0);
    let vio = fixtures.iter().position(|(_, f)| f.v_share == 1.0).unwrap_or(0);
    let ramp_rising = waveform::ramp(&rising[ground].0, &rising[ground].1).with_context(|| format!("rising [Ramp] of {name}"))?;
    let ramp_falling = waveform::ramp(&falling[vio].0, &falling[vio].1).with_context(|| format!("falling [Ramp] of {name}"))?;
    Ok(Edges { rising, falling, ramp_rising, ramp_falling, fixtures })
}

// ---------------------------------------------------------------------------
// Column merging and decimation
// ---------------------------------------------------------------------------

fn grid_key(v: f64) -> i64 {
    (v * 1e6).round() as i64
}

/// Merges one table of up to three corners onto the typ voltage column and
/// decimates it with each column under its own floor.
pub fn merge_table(columns: [Option<&[(f64, f64)]>; 3], floors: [f64; 3]) -> Result<IvTable> {
    Ok(merge_tables(&[columns], &[floors])?.remove(0))
}

/// Merges several tables of up to three corners each onto the voltage
/// column of the first table's typ column and decimates them together, each
/// column under its own floor, so that all of them share one column of rows.
pub fn merge_tables(tables: &[[Option<&[(f64, f64)]>; 3]], floors: &[[f64; 3]]) -> Result<Vec<IvTable>> {
    if tables.is_empty() || tables.len() != floors.len() {
        bail!("{} tables to merge with {} sets of floors", tables.len(), floors.len());
    }
    let typ = tables[0][0].ok_or_else(|| anyhow!("a table has no typ column"))?;
    let axis: Vec<f64> = typ.iter().map(|(v, _)| *v).collect();
    let mut values: Vec<Vec<Option<Vec<f64>>>> = Vec::new();
    for columns in tables {
        if columns[0].is_none() {
            bail!("a table has no typ column");
        }
        let mut merged_columns = Vec::new();
        for column in columns {
            match column {
                None => merged_columns.push(None),
                Some(table) => {
                    if table.len() != axis.len() {
                        bail!("a corner column has {} points and the typ column {}", table.len(), axis.len());
                    }
                    let map: BTreeMap<i64, f64> = table.iter().map(|(v, i)| (grid_key(*v), *i)).collect();
                    let merged = axis
                        .iter()
                        .map(|v| map.get(&grid_key(*v)).copied().ok_or_else(|| anyhow!("no point at {v} V in a corner column")))
                        .collect::<Result<Vec<f64>>>()?;
                    merged_columns.push(Some(merged));
                }
            }
        }
        values.push(merged_columns);
    }
    let mut present: Vec<&[f64]> = Vec::new();
    let mut present_floors: Vec<f64> = Vec::new();
    for (columns, table_floors) in values.iter().zip(floors) {
        for (column, floor) in columns.iter().zip(table_floors) {
            if let Some(column) = column {
                present.push(column.as_slice());
                present_floors.push(*floor);
            }
        }
    }
    let kept = decimate::decimate_floors(&axis, &present, &present_floors, DECIMATION_RELATIVE, MAX_IV_ROWS)?;
    Ok(values
        .iter()
        .map(|columns| IvTable {
            rows: kept
                .iter()
                .map(|&k| IvRow {
                    voltage: axis[k],
                    current: [
                        columns[0].as_ref().map(|c| c[k]),
                        columns[1].as_ref().map(|c| c[k]),
                        columns[2].as_ref().map(|c| c[k]),
                    ],
                })
                .collect(),
        })
        .collect())
}

// ---------------------------------------------------------------------------
// Model and file
// ---------------------------------------------------------------------------

struct Columns<'a> {
    corners: [Option<&'a Corner>; 3],
}

fn tmm_of(columns: &Columns, f: impl Fn(&Corner) -> f64) -> Tmm {
    Tmm {
        typ: f(columns.corners[0].unwrap()),
        min: columns.corners[1].map(&f),
        max: columns.corners[2].map(&f),
    }
}

/// Largest driver-off current from -1 V to Vio + 1 V, the clamps summed.
pub fn input_clamp_peak(tables: &iv::DriverTables, vio: f64) -> Result<f64> {
    Ok(iv::driver_peak(&tables.gnd_clamp, -LOCAL_WINDOW, vio)?.max(iv::driver_peak(&tables.power_clamp, -LOCAL_WINDOW, 0.0)?))
}

/// The models of a mode: the mode's own model, and for a staged mode its
/// stage models after it, named by its [Driver Schedule].
fn build_model(mode: &Mode, columns: &Columns, extracted: [Option<&Extracted>; 3]) -> Result<Vec<Model>> {
    let typ = extracted[0].ok_or_else(|| anyhow!("mode {} has no typ extraction", mode.name))?;
    let typ_corner = columns.corners[0].unwrap();
    for k in 1..3 {
        if extracted[k].is_some() != columns.corners[k].is_some() {
            bail!("mode {}: the {} column has no extraction", mode.name, Column::ALL[k].name());
        }
    }

    // Bound each row at 0.5% of max(|I|, 1% of the driver peak between 0 and
    // Vio) of its own column: the same form as iv_local_error_pct with a
    // quarter of its bound, because a floor of 0.5% of the peak itself allows
    // a local error of 50% where the current is 1% of the peak.
    // An input has no driver: its floor is 1% of the clamp peak from -1 V to Vio + 1 V
    let input = mode.model_type == ModelType::Input;
    let mut pulldown_floors = [1.0; 3];
    let mut pullup_floors = [1.0; 3];
    let mut clamp_floors = [1.0; 3];
    for k in 0..3 {
        let (Some(e), Some(corner)) = (extracted[k], columns.corners[k]) else { continue };
        let (pulldown_peak, pullup_peak) = if input {
            let peak = input_clamp_peak(&e.tables, corner.vio)?;
            (peak, peak)
        } else {
            (iv::driver_peak(&e.tables.pulldown, 0.0, corner.vio)?, iv::driver_peak(&e.tables.pullup, 0.0, corner.vio)?)
        };
        pulldown_floors[k] = DECIMATION_RELATIVE * DECIMATION_FLOOR_SHARE * pulldown_peak;
        pullup_floors[k] = DECIMATION_RELATIVE * DECIMATION_FLOOR_SHARE * pullup_peak;
        clamp_floors[k] = pulldown_floors[k].min(pullup_floors[k]);
    }

    let pick = |f: fn(&iv::DriverTables) -> &Vec<(f64, f64)>| -> [Option<&[(f64, f64)]>; 3] {
        [
            extracted[0].map(|e| f(&e.tables).as_slice()),
            extracted[1].map(|e| f(&e.tables).as_slice()),
            extracted[2].map(|e| f(&e.tables).as_slice()),
        ]
    };

    // a staged mode's driver tables and its stages' share one voltage column
    // a side, so the sum of the stages holds at every written row
    let stages = &typ.stages;
    for k in 1..3 {
        if let Some(e) = extracted[k] {
            if e.stages.iter().map(|s| &s.model).ne(stages.iter().map(|s| &s.model)) {
                bail!("mode {}: the {} column has other stages than the typ column", mode.name, Column::ALL[k].name());
            }
        }
    }
    fn side_of(e: &Extracted, s: usize, pulldown: bool) -> &[(f64, f64)] {
        if pulldown { &e.stages[s].tables.pulldown } else { &e.stages[s].tables.pullup }
    }
    let stage_column = |s: usize, pulldown: bool| -> [Option<&[(f64, f64)]>; 3] {
        [
            extracted[0].map(|e| side_of(e, s, pulldown)),
            extracted[1].map(|e| side_of(e, s, pulldown)),
            extracted[2].map(|e| side_of(e, s, pulldown)),
        ]
    };
    let stage_floors = |s: usize, pulldown: bool| -> Result<[f64; 3]> {
        let mut floors = [1.0; 3];
        for k in 0..3 {
            let (Some(e), Some(corner)) = (extracted[k], columns.corners[k]) else { continue };
            let table = if pulldown { &e.stages[s].tables.pulldown } else { &e.stages[s].tables.pullup };
            floors[k] = DECIMATION_RELATIVE * DECIMATION_FLOOR_SHARE * iv::driver_peak(table, 0.0, corner.vio)?;
        }
        Ok(floors)
    };
    let mut shared = Vec::new();
    for pulldown in [true, false] {
        let mut list = vec![if pulldown { pick(|t| &t.pulldown) } else { pick(|t| &t.pullup) }];
        let mut floors = vec![if pulldown { pulldown_floors } else { pullup_floors }];
        let mut owners = Vec::new();
        for (index, stage) in stages.iter().enumerate() {
            if (pulldown && stage.sides.0) || (!pulldown && stage.sides.1) {
                list.push(stage_column(index, pulldown));
                floors.push(stage_floors(index, pulldown)?);
                owners.push(index);
            }
        }
        let merged = merge_tables(&list, &floors).context(if pulldown { "[Pulldown]" } else { "[Pullup]" })?;
        shared.push((merged, owners));
    }
    let pullup_shared = shared.pop().unwrap();
    let pulldown_shared = shared.pop().unwrap();
    let pulldown = pulldown_shared.0[0].clone();
    let pullup = pullup_shared.0[0].clone();
    let stage_table = |shared: &(Vec<IvTable>, Vec<usize>), index: usize| -> Option<IvTable> {
        shared.1.iter().position(|&owner| owner == index).map(|k| shared.0[k + 1].clone())
    };
    let gnd_clamp = merge_table(pick(|t| &t.gnd_clamp), clamp_floors).context("[GND Clamp]")?;
    let power_clamp = merge_table(pick(|t| &t.power_clamp), clamp_floors).context("[POWER Clamp]")?;

    // C_comp: min holds the least, max the greatest, each named by corner
    let mut ccomps: Vec<(f64, &str)> = extracted
        .iter()
        .zip(columns.corners.iter())
        .filter_map(|(e, c)| Some((e.as_ref()?.c_comp, c.as_ref()?.name.as_str())))
        .collect();
    let (c_comp, c_comp_corners) = if ccomps.len() == 3 {
        ccomps.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
        (
            Tmm::new(typ.c_comp, ccomps[0].0, ccomps[2].0),
            CcompCorners {
                typ: typ_corner.name.clone(),
                min: Some(ccomps[0].1.to_string()),
                max: Some(ccomps[2].1.to_string()),
            },
        )
    } else if ccomps.len() == 1 {
        (Tmm::typ_only(typ.c_comp), CcompCorners { typ: typ_corner.name.clone(), min: None, max: None })
    } else {
        bail!("mode {}: C_comp needs the typ column alone or all three", mode.name);
    };

    // input levels over the corners: lowest falling and highest rising trip
    let trips: Vec<thresholds::Trips> = extracted.iter().flatten().map(|e| e.trips).collect();
    let (vinl, vinh) = thresholds::corner_levels(&trips)?;

    // waveforms and [Ramp], every column
    let (ramp, rising_waveforms, falling_waveforms) = if input {
        (None, Vec::new(), Vec::new())
    } else {
        let mut edges: [Option<&Edges>; 3] = [None; 3];
        for k in 0..3 {
            if let Some(e) = extracted[k] {
                edges[k] = Some(e.edges.as_ref().ok_or_else(|| anyhow!("mode {} has no waveforms in the {} column", mode.name, Column::ALL[k].name()))?);
            }
        }
        let rising = edge_waveforms(columns, edges, true, 0.0, fixtures_of(mode).len()).context("[Rising Waveform]")?;
        let falling = edge_waveforms(columns, edges, false, 0.0, fixtures_of(mode).len()).context("[Falling Waveform]")?;
        let ramp = Ramp {
            dv_r: edges.map(|e| e.map(|e| e.ramp_rising)),
            dv_f: edges.map(|e| e.map(|e| e.ramp_falling)),
            r_load: load_of(mode),
        };
        (Some(ramp), rising, falling)
    };

    // [Model Spec]: each column at its own corner
    let spec_of = |f: &dyn Fn(&Extracted, &Corner) -> f64| -> Tmm {
        let value = |k: usize| extracted[k].zip(columns.corners[k]).map(|(e, c)| f(e, c));
        Tmm { typ: value(0).unwrap(), min: value(1), max: value(2) }
    };
    let mut model_spec = vec![
        ("Vinl".to_string(), spec_of(&|e, _| e.trips.falling)),
        ("Vinh".to_string(), spec_of(&|e, _| e.trips.rising)),
    ];
    if !input {
        model_spec.push(("Vmeas".to_string(), spec_of(&|_, c| c.vio / 2.0)));
        model_spec.push(("Vref".to_string(), spec_of(&|_, c| c.vio / 2.0)));
    }

    let mut top = Model {
        name: mode.name.to_string(),
        model_type: mode.model_type,
        polarity: "Non-Inverting".into(),
        enable: if input { None } else { Some("Active-Low".into()) },
        vinl: Some(vinl),
        vinh: Some(vinh),
        c_comp,
        c_comp_corners: Some(c_comp_corners),
        vmeas: if input { None } else { Some(typ_corner.vio / 2.0) },
        cref: if input { None } else { Some(0.0) },
        rref: if input { None } else { Some(load_of(mode)) },
        vref: if input { None } else { Some(typ_corner.vio / 2.0) },
        temperature_range: Some(tmm_of(columns, |c| c.temp)),
        voltage_range: Some(tmm_of(columns, |c| c.vio)),
        pullup: if input { None } else { Some(pullup) },
        pulldown: if input { None } else { Some(pulldown) },
        gnd_clamp: Some(gnd_clamp),
        power_clamp: Some(power_clamp),
        ramp,
        rising_waveforms,
        falling_waveforms,
        receiver_thresholds: None,
        model_spec,
        driver_schedule: Vec::new(),
    };

    // stage models and the schedule
    let mut models = Vec::new();
    for (index, stage) in stages.iter().enumerate() {
        let edges: [Option<&Edges>; 3] = [
            extracted[0].map(|e| &e.stages[index].edges),
            extracted[1].map(|e| &e.stages[index].edges),
            extracted[2].map(|e| &e.stages[index].edges),
        ];
        let rise_on = on_delay(&edges, true).with_context(|| format!("rising on-delay of {}", stage.model))?;
        let fall_on = on_delay(&edges, false).with_context(|| format!("falling on-delay of {}", stage.model))?;
        let rising = edge_waveforms(columns, edges, true, rise_on, usize::MAX).with_context(|| format!("[Rising Waveform] of {}", stage.model))?;
        let falling = edge_waveforms(columns, edges, false, fall_on, usize::MAX).with_context(|| format!("[Falling Waveform] of {}", stage.model))?;
        let ramp = Ramp {
            dv_r: edges.map(|e| e.map(|e| e.ramp_rising)),
            dv_f: edges.map(|e| e.map(|e| e.ramp_falling)),
            r_load: R_FIXTURE,
        };
        top.driver_schedule.push(ScheduleRow { model: stage.model.clone(), rise_on: Some(rise_on), rise_off: None, fall_on: Some(fall_on), fall_off: None });
        models.push(Model {
            name: stage.model.clone(),
            model_type: stage_model_type(stage.sides)?,
            enable: None,
            vinl: None,
            vinh: None,
            pulldown: stage_table(&pulldown_shared, index),
            pullup: stage_table(&pullup_shared, index),
            ramp: Some(ramp),
            rising_waveforms: rising,
            falling_waveforms: falling,
            model_spec: top.model_spec.iter().filter(|(name, _)| name != "Vinl" && name != "Vinh").cloned().collect(),
            driver_schedule: Vec::new(),
            ..top.clone()
        });
    }
    models.insert(0, top);
    Ok(models)
}

pub struct SourceInfo<'a> {
    pub version: &'a str,
    pub kit: &'a Kit,
    pub limits: &'a Path,
    pub netlist_hash: &'a str,
    pub decks: Vec<&'a CornerDeck>,
    pub columns: &'a FileColumns,
}

/// The [Source] lines; each model line is written as `model CORNER: LINE`,
/// which verification reads back.
pub fn source_text(info: &SourceInfo) -> String {
    let mut lines = vec![
        format!("Simulated in {} (libngspice) by oblique-trace {}.", info.version, env!("CARGO_PKG_VERSION")),
        format!("Netlist: {}, cell {}.", portable(&info.kit.netlist), info.kit.cell),
        format!("{}{}.", netlist::HASH_HEAD, info.netlist_hash),
    ];
    if let Some(setup) = &info.kit.extraction {
        lines.push(format!("Extracted C-only by decks/extract_c.tcl from the layout {}.", portable(&setup.layout)));
    }
    lines.extend([
        format!("Model library: {}.", portable(&info.kit.library)),
        format!("Corner table: {}.", info.limits.display()),
    ]);
    let names = [Some(&info.columns.typ), info.columns.min.as_ref(), info.columns.max.as_ref()];
    for (column, name) in ["typ", "min", "max"].iter().zip(names) {
        if let Some(name) = name {
            if let Some(deck) = info.decks.iter().find(|d| &d.corner.name == name) {
                let c = &deck.corner;
                lines.push(format!(
                    "Column {column}: corner {} ({}, res {}, cap {}, Vcore {} V, Vio {} V, {} C).",
                    c.name, c.process, c.res, c.cap, c.vcore, c.vio, c.temp
                ));
                for line in &deck.model_lines {
                    let text = match line {
                        ModelLine::Param(p) => p.clone(),
                        ModelLine::Include(path) => format!(".include {}", portable(path)),
                    };
                    lines.push(format!("model {}: {text}", c.name));
                }
            }
        }
    }
    lines.join("\n")
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

pub fn characterise(options: &Options) -> Result<Vec<PathBuf>> {
    let run = RunConfig::read(&options.config)?;
    let corner_table = corners::read_corners(&options.spec)?;
    let kit = Kit::read(&options.kit)?;
    let package = PackageValues::read(&options.package)?;
    if kit.extraction.is_some() {
        eprintln!("characterise: netlist {}", extract_layout(&options.root, &kit)?.describe());
    }
    let netlist_hash = netlist::content_hash(&kit.netlist)?;
    let modes: Vec<Mode> = run.modes.iter().map(|m| modes::find(m)).collect::<Result<_>>()?;
    for mode in &modes {
        if !matches!(mode.model_type, ModelType::Io | ModelType::Input) {
            bail!("mode {}: only I/O models with both driven sides and input models are built so far", mode.name);
        }
    }
    let nets = NetsFile::read(&options.root.join(&options.nets))?;
    for rising in [true, false] {
        let fixture_list: Vec<Fixture> = DERIVE_FIXTURES.iter().map(|(_, fixture)| *fixture).collect();
        fixtures::check(&fixture_list, &nets).with_context(|| {
            format!("the waveform fixtures of the {} edge against {}", if rising { "rising" } else { "falling" }, options.nets.display())
        })?;
    }

    // corners named by the files
    let mut needed: Vec<String> = Vec::new();
    for file in &run.files {
        if file.min.is_some() != file.max.is_some() {
            bail!("file {}: min and max columns come together", file.name);
        }
        for name in [Some(&file.typ), file.min.as_ref(), file.max.as_ref()].into_iter().flatten() {
            corners::find(&corner_table, name)?;
            if !needed.contains(name) {
                needed.push(name.clone());
            }
        }
    }
    let decks: Vec<CornerDeck> = needed
        .iter()
        .map(|name| {
            let corner = corners::find(&corner_table, name)?;
            corner_deck(options, &kit, corner, &ramp_source(corner), &runs_folder(options)?)
        })
        .collect::<Result<_>>()?;

    // two jobs a corner and mode, each loading its deck once: the DC deck for
    // the sweeps and ramps, the edge deck for the edges; and two a stage of a
    // staged mode, on a netlist with the other stages' legs held off
    let modes_file = match &kit.modes {
        Some(path) => ModesFile::read(path)?,
        None => ModesFile::none(),
    };
    let cache = options.root.join("build/cache");
    let wanted = |corner: &str, mode: &str| {
        run.files.iter().any(|f| {
            run.modes_of(f).iter().any(|m| m == mode) && [Some(&f.typ), f.min.as_ref(), f.max.as_ref()].into_iter().flatten().any(|c| c == corner)
        })
    };
    let mut jobs = Vec::new();
    for deck in &decks {
        for mode in modes.iter().filter(|m| wanted(&deck.corner.name, m.name)) {
            for stage in modes_file.stages_of(mode.name) {
                let sides = modes_file.sides(stage)?;
                let forced = forced_deck(options, &kit, deck, &modes_file, &stage.model, &modes_file.others_off(stage))?;
                let mut stage_jobs =
                    vec![(stage_dc_job(&deck.corner.name, &stage.model), forced.deck, stage_sweeps(&options.root, mode, &stage.model, &deck.corner)?)];
                if stage.tables == gates::Tables::StageAlone {
                    let mut edges = Vec::new();
                    for rising in [true, false] {
                        edges.extend(fixture_points(&options.root, mode, &stage.model, &deck.corner, rising, stage_fixtures(sides)?)?);
                    }
                    stage_jobs.push((stage_edge_job(&deck.corner.name, &stage.model), forced.edge_deck, edges));
                }
                for (name, text, points) in stage_jobs {
                    jobs.push(Job {
                        name,
                        corner: deck.corner.name.clone(),
                        modes: vec![mode.name.to_string()],
                        deck: text,
                        cache: cache.clone(),
                        points,
                        withhold_halted: false,
                    });
                }
            }
        }
        for mode in modes.iter().filter(|m| wanted(&deck.corner.name, m.name)) {
            let mut mode_jobs = vec![(dc_job(&deck.corner.name, mode.name), deck.deck.clone(), points(&options.root, mode, &deck.corner)?)];
            if mode.model_type != ModelType::Input {
                let mut edges = Vec::new();
                for rising in [true, false] {
                    edges.extend(edge_points(&options.root, mode, &deck.corner, rising, modes_file.derives(mode.name))?);
                }
                mode_jobs.push((edge_job(&deck.corner.name, mode.name), deck.edge_deck.clone(), edges));
            }
            for (name, text, points) in mode_jobs {
                jobs.push(Job {
                    name,
                    corner: deck.corner.name.clone(),
                    modes: vec![mode.name.to_string()],
                    deck: text,
                    cache: cache.clone(),
                    points,
                    withhold_halted: false,
                });
            }
        }
    }
    let results = worker::run_jobs(jobs, &runs_folder(options)?, options.workers)?;
    let version = results
        .first()
        .map(|r| r.done.version.clone())
        .ok_or_else(|| anyhow!("no job ran, so the ngspice version is unknown"))?;
    let simulated: usize = results.iter().map(|r| r.done.simulated).sum();
    let load: f64 = results.iter().map(|r| r.done.load_seconds).sum();
    let analyses: f64 = results.iter().map(|r| r.done.analysis_seconds).sum();
    eprintln!(
        "characterise: {} jobs, {simulated} points simulated, the rest from the cache; load {load:.1} s, analyses {analyses:.1} s",
        results.len()
    );

    let mut extracted: BTreeMap<(String, String), Extracted> = BTreeMap::new();
    let result_of = |name: &str| results.iter().find(|r| r.job.name == name).ok_or_else(|| anyhow!("job {name} gave no result"));
    for deck in &decks {
        for mode in modes.iter().filter(|m| wanted(&deck.corner.name, m.name)) {
            let dc = result_of(&dc_job(&deck.corner.name, mode.name))?;
            let mut e = extract(dc, mode, &deck.corner)?;
            if mode.resistive() {
                let sides = resistive_sides(&e.tables, mode, &deck.corner)?;
                let ohms = |side: Option<f64>| side.map_or("strong".to_string(), |r| format!("{r:.1} ohm"));
                eprintln!(
                    "characterise: {} at {}: pull-down {}, pull-up {} at Vio/2, resistive fixture {R_RESISTIVE} ohm",
                    mode.name,
                    deck.corner.name,
                    ohms(sides[0]),
                    ohms(sides[1])
                );
            }
            if mode.model_type != ModelType::Input {
                let edges = result_of(&edge_job(&deck.corner.name, mode.name))?;
                e.edges = Some(extract_edges(edges, edges, mode, modes_file.derives(mode.name))?);
            }
            let stages = modes_file.stages_of(mode.name);
            if !stages.is_empty() {
                e.stages = extract_stages(&stages, &modes_file, &e, dc, &result_of, mode, &deck.corner)?;
            }
            eprintln!("characterise: {}", summary(&e, mode, &deck.corner)?);
            extracted.insert((deck.corner.name.clone(), mode.name.to_string()), e);
        }
    }

    // files
    let output = options.root.join(&run.output);
    std::fs::create_dir_all(&output)?;
    let mut written = Vec::new();
    for file in &run.files {
        let corner_of = |name: Option<&String>| name.map(|n| corners::find(&corner_table, n)).transpose();
        let columns = Columns {
            corners: [corner_of(Some(&file.typ))?, corner_of(file.min.as_ref())?, corner_of(file.max.as_ref())?],
        };
        // a model whose table needs more rows than IBIS allows is left out and named
        let file_modes: Vec<&Mode> = modes.iter().filter(|m| run.modes_of(file).iter().any(|n| n == m.name)).collect();
        let mut models = Vec::new();
        let mut left_out = Vec::new();
        for &mode in &file_modes {
            if let Some(reason) = run.withheld_reason(mode.name, &file.name) {
                let reason = format!("{} is left out of {}: {reason}", mode.name, file.name);
                eprintln!("characterise: {reason}");
                left_out.push(format!("{}.", reason.trim_end_matches('.')));
                continue;
            }
            let pick = |c: Option<&Corner>| c.and_then(|c| extracted.get(&(c.name.clone(), mode.name.to_string())));
            let e = [pick(columns.corners[0]), pick(columns.corners[1]), pick(columns.corners[2])];
            match build_model(mode, &columns, e) {
                Ok(built) => models.extend(built),
                Err(error) => match left_out_reason(&error, mode.name, &file.name) {
                    Some(reason) => {
                        eprintln!("characterise: {reason}");
                        left_out.push(format!("{reason}."));
                    }
                    None => return Err(error.context(format!("model {}", mode.name))),
                },
            }
        }
        if models.is_empty() {
            bail!("{} is not written: {}", file.name, left_out.join(" "));
        }
        let file_decks: Vec<&CornerDeck> = decks
            .iter()
            .filter(|d| columns.corners.iter().flatten().any(|c| c.name == d.corner.name))
            .collect();
        let changes: Vec<String> = file_decks
            .first()
            .map(|d| d.changes.iter().map(|c| format!("Substitution: {}.", c.describe())).collect())
            .unwrap_or_default();
        let source = source_text(&SourceInfo {
            version: &version,
            kit: &kit,
            limits: options.spec.strip_prefix(&options.root).unwrap_or(&options.spec),
            netlist_hash: &netlist_hash,
            decks: file_decks,
            columns: file,
        });
        let path = output.join(&file.name);
        let mut extra_notes = Vec::new();
        for mode in &file_modes {
            if models.iter().any(|m| m.name == mode.name) {
                extra_notes.extend(staged_notes(&modes_file, mode.name, run.unscheduled_note(mode.name, &file.name))?);
            }
        }
        let ibis = build_file(file, &columns, &kit, &package, models, source, &changes, &left_out, &extra_notes, &options.run_label)?;
        let text = writer::write(&ibis)?;
        std::fs::write(&path, &text)?;

        // read back with the parser and apply the rule check
        let parsed = parser::parse(&text).map_err(|e| anyhow!("{}: {e}", path.display()))?;
        let failures = rules::check(&parsed, Some(&file.name));
        if !failures.is_empty() {
            bail!(
                "{} breaks the rule check: {}",
                path.display(),
                failures.iter().map(|f| f.to_string()).collect::<Vec<_>>().join("; ")
            );
        }
        eprintln!("characterise: wrote {}", path.display());
        written.push(path);
    }
    Ok(written)
}

// ---------------------------------------------------------------------------
// Cost
// ---------------------------------------------------------------------------

pub const COST_STOP: f64 = 12e-9;
pub const COST_MAX_STEP: f64 = 10e-12;

/// Seconds of one job that loads the pad and runs one transient.
#[derive(Debug, Clone, Copy)]
pub struct Cost {
    pub load_seconds: f64,
    pub transient_seconds: f64,
}

/// Loads the pad at a corner and runs a 12 ns transient with a 10 ps step
/// limit, in which the pad source falls from Vio to 0 V over 10 ns with the
/// driver off, from an empty cache so that both are simulated.
pub fn cost(options: &Options, corner_name: &str) -> Result<Cost> {
    let corner_table = corners::read_corners(&options.spec)?;
    let corner = corners::find(&corner_table, corner_name)?;
    let kit = Kit::read(&options.kit)?;
    if kit.extraction.is_some() {
        extract_layout(&options.root, &kit)?;
    }
    let kit_name = options.kit.file_stem().map(|s| s.to_string_lossy().into_owned()).unwrap_or_default();
    let folder = runs_folder(options)?.join(format!("cost_{kit_name}"));
    let source = format!("DC 0 PWL(0 {vio} 1e-9 {vio} 11e-9 0)", vio = corner.vio);
    let deck = corner_deck(options, &kit, corner, &source, &folder)?;
    let mode = modes::find("gpio_strong")?;
    let mut point = ramp_point(&options.root, &mode, corner, COST_MAX_STEP, COST_STOP)?;
    point.label = "cost/transient".into();

    let cache = folder.join("cache");
    let _ = std::fs::remove_dir_all(&cache);
    let job = Job {
        name: format!("cost_{}", corner.name),
        corner: corner.name.clone(),
        modes: vec![mode.name.to_string()],
        deck: deck.deck,
        cache,
        points: vec![point],
        withhold_halted: false,
    };
    let results = worker::run_jobs(vec![job], &folder, 1)?;
    let done = &results.first().ok_or_else(|| anyhow!("the cost job gave no result"))?.done;
    if done.simulated != 1 {
        bail!("the cost job simulated {} points, not 1", done.simulated);
    }
    Ok(Cost { load_seconds: done.load_seconds, transient_seconds: done.analysis_seconds })
}

/// The notes that name each column's corner and any column that lies
/// below the kit's lowest corner temperature.
fn column_notes(columns: &Columns, lowest_temperature: f64) -> Vec<String> {
    let [typ, min, max] = columns.corners;
    let typ = typ.expect("a file has a typ column");
    let (Some(min), Some(max)) = (min, max) else {
        return vec!["The min and max columns are NA: only the typ corner was characterised.".into()];
    };
    let mut notes = vec![
        format!(
            "Columns: typ is corner {}, min is corner {} (slow) and max is corner {} (fast), for the I-V tables, waveforms and [Ramp].",
            typ.name, min.name, max.name
        ),
        "Vinl and Vinh under [Model] are the lowest falling and highest rising trip points over the three corners,".into(),
        "and [Model Spec] gives the levels of each column at its own corner.".into(),
    ];
    for (column, corner) in [("typ", typ), ("min", min), ("max", max)] {
        if corner.temp < lowest_temperature {
            notes.push(format!(
                "The {column} column lies at {} C, below {} C, the lowest temperature at which the kit publishes a corner,",
                corner.temp, lowest_temperature
            ));
            notes.push("so it is an extrapolation of the kit's device models.".into());
        }
    }
    notes
}

/// The notes that name the fixtures of each edge and the pair that a
/// simulator which reads two waveforms should take.
fn fixture_notes() -> Vec<String> {
    vec![
        "Each edge of an output model has two waveforms at the die pad, into R_fixture to ground and to Vio, in that order: 50 ohm".into(),
        format!("for a model whose sides are both strong, and {R_RESISTIVE} ohm, with R_load and Rref, for a model with a resistive side (weak legs)."),
        "The stages of a staged driver have their own fixtures, named under its [Driver Schedule] below.".into(),
    ]
}

/// The notes of a staged mode: its stages, how their tables were made, and
/// what a simulator that does not read [Driver Schedule] plays.
pub fn staged_notes(modes_file: &ModesFile, mode: &str, unscheduled: Option<&str>) -> Result<Vec<String>> {
    let stages = modes_file.stages_of(mode);
    if stages.is_empty() {
        return Ok(Vec::new());
    }
    let mut notes = vec![format!("{mode} is a staged driver. Its [Driver Schedule] names {} stage models:", stages.len())];
    for stage in &stages {
        let sides = modes_file.sides(stage)?;
        let fixtures: Vec<String> = stage_fixtures(sides)?
            .iter()
            .map(|(_, f)| format!("{} ohm to {}", f.r_fixture, if f.v_share == 0.0 { "ground" } else { "Vio" }))
            .collect();
        notes.push(format!(
            "{} ({}; legs {}; Model_type {}; waveforms into {}).",
            stage.model,
            stage.about,
            stage.legs.join(", "),
            stage_model_type(sides)?.keyword(),
            fixtures.join(" and ")
        ));
        notes.push(match stage.tables {
            gates::Tables::StageAlone => format!(
                "The tables of {} are stage-alone: its waveforms are simulated with its gates left to the pre-driver and the legs of the other stages held off by ideal sources on their gate nets.",
                stage.model
            ),
            gates::Tables::Derived => format!(
                "The tables of {} are derived: its Ku and Kd are solved by least squares, each held at zero or above and weighted by the pad voltage that a current error moves, from runs of the whole driver into {} (each run's weight rising and falling, 0 leaving it out: {}), less the current of the stage-alone stages at their own coefficients, on a time column that holds the runs within {}%, and its waveforms are its response alone at those coefficients, so that a simulator that solves them recovers the coefficients.",
                stage.model,
                DERIVE_FIXTURES.iter().map(|(_, f)| fixture_words(f)).collect::<Vec<_>>().join(", "),
                DERIVE_FIXTURES
                    .iter()
                    .zip(DERIVE_WEIGHTS)
                    .map(|((_, f), (rise, fall))| format!("{} {rise} and {fall}", fixture_words(f)))
                    .collect::<Vec<_>>()
                    .join(", "),
                DERIVE_RELATIVE * 100.0
            ),
        });
    }
    notes.extend([
        "Each stage's I-V tables are the pad current with the other stages' legs held off, less the driver-off current once;".to_string(),
        "their sum equals the top-level [Pullup] and [Pulldown] within 0.5% of the local current, on one voltage column a side.".to_string(),
        "Each stage's waveforms start at its on-delay, the time after OUT's 50% crossing at which they first leave their".to_string(),
        format!("initial level by {}% of their swing, which the schedule gives; its rows before that time are dropped.", DEPART_SHARE * 100.0),
        "Each stage carries the pad's C_comp and clamp tables, so that its own solve of its coefficients removes what its".to_string(),
        "waveforms contain; a simulator that reads the schedule takes C_comp and the clamps from the top-level model.".to_string(),
        format!("A simulator that does not read [Driver Schedule] plays {mode} from its own tables, the ground and Vio pair and [Ramp]."),
        "The oblique-trace playback bench plays that model alone too and prints its crossing error as unscheduled_crossing_ratio.".to_string(),
    ]);
    if let Some(measured) = unscheduled {
        notes.push(measured.trim().to_string());
    }
    Ok(notes)
}

/// The date of the characterisation run for [Date]; a run without one fails.
fn today() -> Result<String> {
    let output = std::process::Command::new("date")
        .arg("+%Y-%m-%d")
        .output()
        .context("the date of the run cannot be read")?;
    let date = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if !output.status.success() || date.is_empty() {
        bail!("the date of the run cannot be read");
    }
    Ok(date)
}

fn build_file(
    file: &FileColumns,
    columns: &Columns,
    kit: &Kit,
    package: &PackageValues,
    models: Vec<Model>,
    source: String,
    changes: &[String],
    left_out: &[String],
    extra_notes: &[String],
    run_label: &str,
) -> Result<IbisFile> {
    let first = models.first().ok_or_else(|| anyhow!("file {} has no model", file.name))?;
    let mut notes = vec![
        format!("Generated by oblique-trace {} in the run: {run_label}.", env!("CARGO_PKG_VERSION")),
        "Do not edit: the file is rewritten by that command.".to_string(),
        "Currents are positive into the component. Tables and C_comp exclude the package.".to_string(),
        "C_comp is the driver-off charge of a 2 us ramp from Vio to 0 V, less the DC current, divided by Vio.".to_string(),
        "Its min column holds the least and its max column the greatest value over the corners,".to_string(),
        "and the comment line under C_comp names the corner of each column.".to_string(),
        "The GND and POWER clamp tables hold the driver-off current split at the pad voltage Vio.".to_string(),
        "Package values are supplied inputs and were not measured.".to_string(),
        match &kit.extraction {
            Some(setup) => format!(
                "The pad is simulated from a C-only extraction by Magic of the kit layout {} (junction areas and wiring capacitance, no wiring resistance, capacitors of zero value left out), prepared as below.",
                portable(&setup.layout)
            ),
            None => format!("The pad is simulated from the kit netlist of {}, prepared as below.", kit.cell),
        },
    ];
    if let Some(setup) = &kit.extraction {
        if let (Some(threshold), Some(effect)) = (setup.lump_below, &setup.lump_effect) {
            notes.push(format!(
                "Coupling capacitors below {threshold:e} F are lumped to ground at both nodes, so that every node keeps its total capacitance."
            ));
            notes.push(format!("Measured effect against the full extraction: {}", effect.trim()));
        }
    }
    notes.extend(changes.iter().cloned());
    notes.push("Every node is tied to ground through 1e12 ohm (rshunt), so that every node has a DC path.".into());
    notes.push("The measured effects of the preparation are given in the oblique-trace method, section 2.2.".into());
    notes.extend(left_out.iter().cloned());
    notes.extend(fixture_notes());
    notes.extend(extra_notes.iter().cloned());
    notes.extend(column_notes(columns, kit.lowest_temperature));
    let mut pins = vec![Pin { name: "PAD".into(), signal: "PAD".into(), model: first.name.clone() }];
    pins.push(Pin { name: "VDDIO".into(), signal: "VDDIO".into(), model: "POWER".into() });
    pins.push(Pin { name: "VSSIO".into(), signal: "VSSIO".into(), model: "GND".into() });
    let pin_mapping = vec![
        PinMapping {
            pin: "PAD".into(),
            pulldown_ref: "VSSIO".into(),
            pullup_ref: "VDDIO".into(),
            gnd_clamp_ref: Some("VSSIO".into()),
            power_clamp_ref: Some("VDDIO".into()),
        },
        PinMapping {
            pin: "VDDIO".into(),
            pulldown_ref: "NC".into(),
            pullup_ref: "VDDIO".into(),
            gnd_clamp_ref: None,
            power_clamp_ref: None,
        },
        PinMapping {
            pin: "VSSIO".into(),
            pulldown_ref: "VSSIO".into(),
            pullup_ref: "NC".into(),
            gnd_clamp_ref: None,
            power_clamp_ref: None,
        },
    ];
    Ok(IbisFile {
        ibis_ver: "5.1".into(),
        file_name: file.name.clone(),
        file_rev: "0.1".into(),
        date: Some(today()?),
        source: Some(source),
        notes: Some(notes.join("\n")),
        disclaimer: Some("Models are simulated from the kit's design data and device models and carry their limits.".into()),
        copyright: Some("Licensed under the Apache License, Version 2.0, as the kit it is derived from.".into()),
        components: vec![Component {
            name: "sky130_gpio".into(),
            manufacturer: "SkyWater sky130 open process kit, characterised by oblique-trace".into(),
            package: Package { r_pkg: package.r_pkg, l_pkg: package.l_pkg, c_pkg: package.c_pkg },
            pins,
            pin_mapping,
        }],
        models,
        unknown_keywords: Vec::new(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn derive_weights_by_edge_and_fixture() {
        assert_eq!(derive_weights(&DERIVE_FIXTURES, true).unwrap(), [1.0, 1.0, 0.25, 0.0]);
        assert_eq!(derive_weights(&DERIVE_FIXTURES, false).unwrap(), [1.0, 1.0, 16.0, 16.0]);
        // in another order, the weights follow their fixtures
        let reordered = [DERIVE_FIXTURES[3], DERIVE_FIXTURES[2], DERIVE_FIXTURES[0]];
        assert_eq!(derive_weights(&reordered, true).unwrap(), [0.0, 0.25, 1.0]);
        // a fixture that is not the derivation's, by name or by value
        let renamed = [("mid50", DERIVE_FIXTURES[2].1)];
        assert!(format!("{:#}", derive_weights(&renamed, true).unwrap_err()).contains("mid50"));
        let moved = [("mid100", Fixture { r_fixture: 101.0, v_share: 0.5 })];
        assert!(derive_weights(&moved, true).is_err());
    }

    #[test]
    fn runs_of_weight_zero_take_no_part() {
        let run = |level: f64| -> EdgeRun { (vec![0.0, 1e-9], vec![level, level + 1.0], 0.0) };
        let runs = [run(0.0), run(1.0), run(2.0), run(3.0)];
        let taken = weighted_runs(&runs, &DERIVE_FIXTURES, &[1.0, 1.0, 0.25, 0.0]).unwrap();
        assert_eq!(taken.iter().map(|(r, f, w)| (r.1[0], f.r_fixture, *w)).collect::<Vec<_>>(), [(0.0, 50.0, 1.0), (1.0, 50.0, 1.0), (2.0, 100.0, 0.25)]);
        let taken = weighted_runs(&runs, &DERIVE_FIXTURES, &[0.0, 1.0, 16.0, 16.0]).unwrap();
        assert_eq!(taken.iter().map(|(r, _, _)| r.1[0]).collect::<Vec<_>>(), [1.0, 2.0, 3.0]);
        for bad in [-1e-9, f64::NAN, f64::INFINITY] {
            assert!(weighted_runs(&runs, &DERIVE_FIXTURES, &[1.0, 1.0, bad, 1.0]).is_err(), "{bad}");
        }
        assert!(weighted_runs(&runs, &DERIVE_FIXTURES, &[1.0, 1.0, 1.0]).is_err(), "a weight short");
        assert!(weighted_runs(&runs[..3], &DERIVE_FIXTURES, &[1.0; 4]).is_err(), "a run short");
    }

    #[test]
    fn written_fixtures_keep_away_from_the_playback_nets() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let nets = NetsFile::read(&root.join("config/nets.toml")).unwrap();
        for mode in ["gpio_strong", "gpio_weak", "gpio_pullup_slow"] {
            let mode = modes::find(mode).unwrap();
            for derived in [false, true] {
                let named = whole_fixtures(&mode, derived);
                let list: Vec<Fixture> = named.iter().map(|(_, fixture)| *fixture).collect();
                fixtures::check(&list, &nets).unwrap();
                assert_eq!((named[0].0, named[1].0), ("gnd", "vio"), "the customary pair comes first");
            }
        }
        let list: Vec<Fixture> = PAIR_FIXTURES.iter().map(|(_, fixture)| *fixture).collect();

        // one ohm nearer mid_term is a seen load
        let nearer = [list[0], list[1], Fixture { r_fixture: 26.0, v_share: 0.5 }];
        assert!(fixtures::check(&nearer, &nets).is_err());
        // 25 ohm to Vio is 2.4 times below open_30cm's 60 ohm; 31 ohm is not a factor of two
        let nearer = [list[0], list[1], Fixture { r_fixture: 31.0, v_share: 1.0 }];
        assert!(fixtures::check(&nearer, &nets).is_err());
    }

    #[test]
    fn stage_fixtures_and_types_follow_the_sides() {
        let names = |sides| stage_fixtures(sides).unwrap().iter().map(|(name, _)| *name).collect::<Vec<_>>();
        assert_eq!(names((true, true)), ["gnd", "vio"]);
        assert_eq!(names((true, false)), ["vio"]);
        assert_eq!(names((false, true)), ["gnd"]);
        assert!(stage_fixtures((false, false)).is_err());
        assert_eq!(stage_model_type((true, false)).unwrap(), ModelType::OpenSink);
        assert_eq!(stage_model_type((false, true)).unwrap(), ModelType::OpenSource);
        assert_eq!(stage_model_type((true, true)).unwrap(), ModelType::Output);
        assert!(stage_model_type((false, false)).is_err());
    }

    fn table(currents: &[f64]) -> Vec<(f64, f64)> {
        currents.iter().enumerate().map(|(k, &i)| (k as f64 * 0.5 - 1.0, i)).collect()
    }

    #[test]
    fn stage_sum_within_the_local_bound() {
        // points at -1, -0.5, 0, 0.5, 1, 1.5 V; Vio 1 V, so the peak is 0.1 A
        // and the floor 1 mA, with a bound of 5 uA below 1 mA
        let whole = table(&[-0.05, -0.02, 0.0, 0.05, 0.1, 0.12]);
        let a = table(&[-0.04, -0.015, 0.0, 0.03, 0.06, 0.07]);
        let b = |extra: f64| table(&[-0.01, -0.005, extra, 0.02, 0.04, 0.05]);

        // at 0 V the bound is 0.5% of 1 mA: 5 uA
        let inside = stage_sum_check(&whole, &[&a, &b(4.99e-6)], 1.0, "sum").unwrap();
        assert!((inside - 0.998).abs() < 1e-9, "{inside}");
        assert!(stage_sum_check(&whole, &[&a, &b(5.01e-6)], 1.0, "sum").is_err());
        assert!(stage_sum_check(&whole, &[&b(5.01e-6), &a], 1.0, "sum").is_err());
        assert!(stage_sum_check(&whole, &[&b(-5.01e-6), &a], 1.0, "sum").is_err());

        // at 1 V the bound is 0.5% of 0.1 A
        let mut high = b(0.0);
        high[4].1 += 0.000_501;
        assert!(stage_sum_check(&whole, &[&a, &high], 1.0, "sum").is_err());
        high[4].1 -= 0.000_002;
        assert!(stage_sum_check(&whole, &[&high, &a], 1.0, "sum").is_ok());

        // a stage on other points, short or not finite, or no stage at all
        let mut moved = b(0.0);
        moved[2].0 = 0.1;
        assert!(stage_sum_check(&whole, &[&a, &moved], 1.0, "sum").is_err());
        assert!(stage_sum_check(&whole, &[&a, &b(0.0)[..5]], 1.0, "sum").is_err());
        assert!(stage_sum_check(&whole, &[&a, &b(f64::NAN)], 1.0, "sum").is_err());
        assert!(stage_sum_check(&whole, &[], 1.0, "sum").is_err());
    }

    #[test]
    fn shared_tables_keep_one_voltage_column() {
        // a straight table and a kinked one: the straight one alone needs two rows
        let voltage: Vec<f64> = (0..=40).map(|k| k as f64 * 0.1 - 1.0).collect();
        let straight: Vec<(f64, f64)> = voltage.iter().map(|&v| (v, 0.01 * v)).collect();
        let kinked: Vec<(f64, f64)> = voltage.iter().map(|&v| (v, if v < 1.0 { 0.02 * v } else { 0.02 + 0.001 * (v - 1.0) })).collect();
        let alone = merge_table([Some(&straight), None, None], [1e-6; 3]).unwrap();
        assert_eq!(alone.rows.len(), 2);
        let shared = merge_tables(&[[Some(&straight), None, None], [Some(&kinked), None, None]], &[[1e-6; 3], [1e-6; 3]]).unwrap();
        assert_eq!(shared.len(), 2);
        let rows = |t: &IvTable| t.rows.iter().map(|r| r.voltage).collect::<Vec<_>>();
        assert_eq!(rows(&shared[0]), rows(&shared[1]));
        assert!(rows(&shared[0]).iter().any(|v| (v - 1.0).abs() < 1e-9), "the kink is a row of both");
        assert!(shared[0].rows.iter().all(|r| (r.current[0].unwrap() - 0.01 * r.voltage).abs() < 1e-12));

        // a missing typ column, or fewer floors than tables
        assert!(merge_tables(&[[None, Some(&straight), None]], &[[1e-6; 3]]).is_err());
        assert!(merge_tables(&[[Some(&straight), None, None]], &[]).is_err());
    }

    #[test]
    fn on_delay_is_the_earliest_departure_over_columns_and_fixtures() {
        let run = |start: f64, t0: f64| -> EdgeRun {
            (vec![0.0, start, start + 1e-9, 20e-9], vec![3.3, 3.3, 0.3, 0.3], t0)
        };
        let edges = |runs: Vec<EdgeRun>| Edges {
            rising: runs.clone(),
            falling: runs,
            ramp_rising: (1.0, 1e-9),
            ramp_falling: (1.0, 1e-9),
            fixtures: &PAIR_FIXTURES,
        };
        // departures after t0 = 1 ns: 3 ns and 2 ns in typ, 1.5 ns in max
        let typ = edges(vec![run(4e-9, 1e-9), run(3e-9, 1e-9)]);
        let max = edges(vec![run(2.5e-9, 1e-9), run(5e-9, 1e-9)]);
        let expect = 1.5e-9 + 0.001 * 3.0 * 1e-9 / 3.0;
        for order in [[Some(&typ), None, Some(&max)], [Some(&max), None, Some(&typ)]] {
            let delay = on_delay(&order, false).unwrap();
            assert!((delay - expect).abs() < 1e-15, "{delay}");
        }
        assert!(on_delay(&[None, None, None], true).is_err());
    }

    #[test]
    fn staged_notes_name_the_stages_and_the_unscheduled_figure() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let modes_file = ModesFile::read(&root.join(MODES_FILE)).unwrap();
        let notes = staged_notes(&modes_file, "gpio_strong", Some("unscheduled_crossing_ratio 1.5 in make models")).unwrap().join("\n");
        for stage in modes_file.stages_of("gpio_strong") {
            assert!(notes.contains(&format!("{} (", stage.model)), "{notes}");
        }
        assert!(notes.contains("does not read [Driver Schedule] plays gpio_strong"), "{notes}");
        assert!(notes.contains("into 50 ohm to ground, 50 ohm to Vio, 100 ohm to Vio/2, 250 ohm to Vio (each run's weight rising and falling, 0 leaving it out:"), "{notes}");
        assert!(notes.contains("100 ohm to Vio/2 0.25 and 16, 250 ohm to Vio 0 and 16), less the current"), "{notes}");
        assert!(notes.contains("on a time column that holds the runs within 0.1%,"), "{notes}");
        assert!(notes.contains("prints its crossing error as unscheduled_crossing_ratio"), "{notes}");
        assert!(notes.ends_with("unscheduled_crossing_ratio 1.5 in make models"), "{notes}");
        assert!(staged_notes(&modes_file, "gpio_input", None).unwrap().is_empty());
    }

    /// Linear tables of a pull-down of `down` ohm and a pull-up of `up` ohm.
    fn linear_tables(down: f64, up: f64) -> iv::DriverTables {
        let voltages: Vec<f64> = (0..=20).map(|k| -3.6 + 0.54 * k as f64).collect();
        iv::DriverTables {
            pulldown: voltages.iter().map(|&v| (v, v / down)).collect(),
            pullup: voltages.iter().map(|&v| (v, -v / up)).collect(),
            gnd_clamp: voltages.iter().map(|&v| (v, 0.0)).collect(),
            power_clamp: voltages.iter().map(|&v| (v, 0.0)).collect(),
        }
    }

    #[test]
    fn resistive_sides_are_read_at_half_vio() {
        let tt = crate::pad::corners::tt_for_tests();
        let pullup = modes::find("gpio_pullup").unwrap();
        let pulldown = modes::find("gpio_pulldown").unwrap();

        // each mode reads its own resistive side, with the other side unequal
        let sides = resistive_sides(&linear_tables(40.0, 5400.0), &pullup, &tt).unwrap();
        assert!(sides[0].is_none() && (sides[1].unwrap() - 5400.0).abs() < 1e-6, "{sides:?}");
        let sides = resistive_sides(&linear_tables(5400.0, 40.0), &pulldown, &tt).unwrap();
        assert!((sides[0].unwrap() - 5400.0).abs() < 1e-6 && sides[1].is_none(), "{sides:?}");
        assert!(resistive_sides(&linear_tables(40.0, 5400.0), &pulldown, &tt).is_err(), "40 ohm is no resistive side");

        // just inside and just past a factor of two of the fixture, either way
        let weak = modes::find("gpio_weak").unwrap();
        for (ohms, holds) in [(9990.0, true), (10010.0, false), (2501.0, true), (2499.0, false)] {
            assert_eq!(resistive_sides(&linear_tables(ohms, ohms), &weak, &tt).is_ok(), holds, "{ohms} ohm");
        }

        // a table short of Vio/2 fails
        let mut short = linear_tables(5000.0, 5000.0);
        short.pulldown.retain(|(v, _)| *v < 1.0);
        assert!(resistive_sides(&short, &weak, &tt).is_err());
    }

    #[test]
    fn only_a_row_limit_leaves_a_model_out() {
        let limit: anyhow::Error = decimate::RowLimit { needed: 101, limit: 100 }.into();
        let reason = left_out_reason(&limit.context("[POWER Clamp]"), "gpio_strong", "sky130_gpio_m55.ibs").unwrap();
        assert_eq!(
            reason,
            "gpio_strong is left out of sky130_gpio_m55.ibs under the local decimation bound: [POWER Clamp]: decimation needs 101 rows, more than 100"
        );
        assert!(left_out_reason(&anyhow!("edge gpio_strong/rise_gnd has not settled"), "gpio_strong", "x.ibs").is_none());
        assert!(left_out_reason(&anyhow!("decimation needs 101 rows, more than 100"), "gpio_strong", "x.ibs").is_none());
    }

    #[test]
    fn falling_part_keeps_the_ramp_alone() {
        let time = [0.0, 5e-9, RAMP_DELAY, RAMP_DELAY + 1e-6, RAMP_DELAY + RAMP_TIME, RAMP_DELAY + RAMP_TIME + 1e-6];
        let pad = [3.3, 3.3, 3.3, 1.65, 0.0, 0.0];
        let input = [1.8, 1.8, 1.8, 1.7, 0.0, 0.0];
        let (down_pad, down_in) = falling_part(&time, &pad, &input);
        assert_eq!(down_pad, vec![3.3, 1.65, 0.0]);
        assert_eq!(down_in, vec![1.8, 1.7, 0.0]);
        let (none, _) = falling_part(&time[..2], &pad[..2], &input[..2]);
        assert!(none.is_empty());
    }
}
