// ---------------------------------------------------------------------------
// kit_loads.rs : models and pad into the kit Liberty's loads
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use super::crossing::{self, Direction, crossing};
use super::driver;
use super::figures::{median, worst};
use super::nets::SELECTED;
use super::pad::{header_of, netlist_of};
use super::staged::{self, played_models};
use super::verify::{bench_corner, compare_netlist, played_files, prepare_netlist, read_files};
use crate::ibis::model::{Column, IbisFile, Model, ModelType};
use crate::pad::bench::{FAST_STEP, OUT_DELAY, OUT_EDGE, OUT_PULSE, analysis, bias_deck, edge_point, out_reference};
use crate::pad::corners::{self, Corner};
use crate::pad::kit::{KitComparison, kit_comparison};
use crate::pad::liberty::{self, Arc, Library, Table, Thresholds};
use crate::pad::modes;
use crate::pad::netlist::{self, OutOfBin};
use crate::pad::window::DEFAULT_OPTIONS;
use crate::spice::deck;
use crate::spice::job::Job;
use crate::spice::session::{Point, Vectors};
use crate::spice::worker::{self, JobResult};

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

/// Steps of the step limit in a run's window, and the least step limit,
/// that of a net's fast run. A 20 ns window at 5 ps steps cost 150 s of
/// the extraction, so the fast runs of small loads take the floor.
pub const KIT_STEPS: f64 = 1000.0;
pub const LEAST_STEP: f64 = FAST_STEP;

/// Allowance for the pad's own delay and edge after OUT switches, s
pub const KIT_ALLOWANCE: f64 = 10e-9;

/// Kit delays and transitions of the run's own edge and load that a
/// window holds. The window comes from the kit table, never from the file
/// under test, so the transistor runs stay the same under a fault.
pub const KIT_MULTIPLE: f64 = 3.0;

pub const HISTOGRAM_BINS: usize = 8;

/// Figure name
pub const FIGURE: &str = "kit_median_error_pct";

// ---------------------------------------------------------------------------
// Loads
// ---------------------------------------------------------------------------

/// What an index_2 value of the kit table holds.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Reading {
    /// the external load plus the view's PAD capacitance
    LessPad,
    /// the external load alone
    Whole,
}

impl Reading {
    pub fn describe(self) -> &'static str {
        match self {
            Reading::LessPad => "external load = index_2 less the view's PAD capacitance",
            Reading::Whole => "external load = index_2",
        }
    }
}

/// One load of the kit table.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct KitLoad {
    /// index_2 value, F
    pub index_2: f64,
    /// capacitor at the die pad, F
    pub external: f64,
}

/// The external loads of an arc, one for each index_2 value, which must
/// be the same in its four tables.
pub fn kit_loads(arc: &Arc, pad_capacitance: f64, reading: Reading) -> Result<Vec<KitLoad>> {
    let index_2 = &arc.cell_rise.index_2;
    for (name, table) in [("cell_fall", &arc.cell_fall), ("rise_transition", &arc.rise_transition), ("fall_transition", &arc.fall_transition)] {
        if &table.index_2 != index_2 {
            bail!("the arc of line {}: index_2 of {name} (line {}) differs from that of cell_rise", arc.line, table.line);
        }
    }
    if !(pad_capacitance.is_finite() && pad_capacitance >= 0.0) {
        bail!("PAD capacitance {pad_capacitance:e} F is not finite and positive");
    }
    index_2
        .iter()
        .map(|&total| {
            let external = match reading {
                Reading::LessPad => total - pad_capacitance,
                Reading::Whole => total,
            };
            if !(external > 0.0 && external.is_finite()) {
                bail!(
                    "index_2 value {:.6} pF less the PAD capacitance {:.6} pF leaves no external load",
                    total * 1e12,
                    pad_capacitance * 1e12
                );
            }
            Ok(KitLoad { index_2: total, external })
        })
        .collect()
}

/// Window after OUT's edge and step limit of a run, from the kit's delay
/// and transition of its edge and load, in s.
pub fn window(kit_delay: f64, kit_transition: f64) -> Result<(f64, f64)> {
    if ![kit_delay, kit_transition].iter().all(|v| v.is_finite() && *v > 0.0) {
        bail!("run window from a kit delay of {kit_delay:e} s and a transition of {kit_transition:e} s: not finite and positive");
    }
    let window = KIT_ALLOWANCE + KIT_MULTIPLE * (kit_delay + kit_transition);
    Ok((window, (window / KIT_STEPS).max(LEAST_STEP)))
}

// ---------------------------------------------------------------------------
// Edge figures
// ---------------------------------------------------------------------------

/// Delay from OUT to PAD and PAD's transition, in the library's sense, s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct KitEdge {
    pub delay: f64,
    pub transition: f64,
}

/// Input transition of the characterisation's OUT edge, a linear ramp of
/// OUT_EDGE from rail to rail, in the library's sense.
pub fn out_transition(thresholds: &Thresholds, rising: bool) -> f64 {
    let (lower, upper) = slew_shares(thresholds, rising);
    (upper - lower) * OUT_EDGE / thresholds.slew_derate
}

/// Time at which the linear OUT ramp crosses its input threshold.
pub fn out_threshold_time(thresholds: &Thresholds, rising: bool) -> f64 {
    if rising { OUT_DELAY + thresholds.input_rise * OUT_EDGE } else { OUT_DELAY + (1.0 - thresholds.input_fall) * OUT_EDGE }
}

fn slew_shares(thresholds: &Thresholds, rising: bool) -> (f64, f64) {
    if rising {
        (thresholds.slew_lower_rise, thresholds.slew_upper_rise)
    } else {
        (thresholds.slew_lower_fall, thresholds.slew_upper_fall)
    }
}

/// Delay and transition of one PAD edge from the time `reference` at
/// which OUT crosses its threshold; levels are shares of Vio.
pub fn kit_edge(time: &[f64], pad: &[f64], reference: f64, rising: bool, vio: f64, thresholds: &Thresholds) -> Result<KitEdge> {
    let (lower, upper) = slew_shares(thresholds, rising);
    let (output, direction) = if rising {
        (thresholds.output_rise, Direction::Rising)
    } else {
        (thresholds.output_fall, Direction::Falling)
    };
    if !(vio > 0.0) || !(0.0 < lower && lower < upper && upper < 1.0) || !(0.0 < output && output < 1.0) {
        bail!("thresholds {lower}, {upper} and {output} of Vio {vio} V are not ordered inside the swing");
    }
    let start = *time.first().ok_or_else(|| anyhow!("PAD has no samples"))?;
    let at = |share: f64, after: f64| {
        crossing(time, pad, share * vio, direction, after).with_context(|| {
            format!(
                "PAD has not settled: it never crosses {:.0}% of Vio ({:.4} V) {} in its {:.3} ns run",
                share * 100.0,
                share * vio,
                if rising { "rising" } else { "falling" },
                (time[time.len() - 1] - start) * 1e9
            )
        })
    };
    let arrival = at(output, start)?;
    let transition = if rising {
        let first = at(lower, start)?;
        at(upper, first)? - first
    } else {
        let first = at(upper, start)?;
        at(lower, first)? - first
    };
    Ok(KitEdge { delay: arrival - reference, transition: transition / thresholds.slew_derate })
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------

/// The four tables of an arc, in the order of the printed rows.
pub const TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

fn table<'a>(arc: &'a Arc, name: &str) -> Result<&'a Table> {
    match name {
        "cell_rise" => Ok(&arc.cell_rise),
        "cell_fall" => Ok(&arc.cell_fall),
        "rise_transition" => Ok(&arc.rise_transition),
        "fall_transition" => Ok(&arc.fall_transition),
        other => bail!("{other} is not a table of the arc"),
    }
}

/// Edge and figure that a table holds: (rising, delay).
pub fn table_edge(name: &str) -> Result<(bool, bool)> {
    match name {
        "cell_rise" => Ok((true, true)),
        "cell_fall" => Ok((false, true)),
        "rise_transition" => Ok((true, false)),
        "fall_transition" => Ok((false, false)),
        other => bail!("{other} is not a table of the arc"),
    }
}

/// One table value against the model and the pad.
#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub table: &'static str,
    pub load: KitLoad,
    pub kit: f64,
    pub model: f64,
    pub transistor: f64,
}

impl Value {
    pub fn model_error_pct(&self) -> f64 {
        (self.model - self.kit) / self.kit * 100.0
    }
    pub fn transistor_error_pct(&self) -> f64 {
        (self.transistor - self.kit) / self.kit * 100.0
    }
}

/// Edge figures by (rising, load index).
pub type EdgeSet = BTreeMap<(bool, usize), KitEdge>;

/// Every table value of the arc at each load, with the model's and the
/// pad's figures, read at the input transition of OUT's edge.
pub fn compare(arc: &Arc, thresholds: &Thresholds, loads: &[KitLoad], model: &EdgeSet, transistor: &EdgeSet) -> Result<Vec<Value>> {
    let mut values = Vec::new();
    for name in TABLES {
        let (rising, delay) = table_edge(name)?;
        let kit_table = table(arc, name)?;
        let transition = out_transition(thresholds, rising);
        for (index, load) in loads.iter().enumerate() {
            let kit = kit_table
                .lookup(transition, load.index_2)
                .with_context(|| format!("{name} at {:.4} ns and {:.6} pF", transition * 1e9, load.index_2 * 1e12))?;
            if !(kit > 0.0) {
                bail!("{name} of line {} holds {kit:e} s at {:.6} pF, not a positive time", kit_table.line, load.index_2 * 1e12);
            }
            let pick = |set: &EdgeSet, what: &str| {
                set.get(&(rising, index))
                    .map(|edge| if delay { edge.delay } else { edge.transition })
                    .ok_or_else(|| anyhow!("no {what} edge for {name} at load {index}"))
            };
            values.push(Value { table: name, load: *load, kit, model: pick(model, "model")?, transistor: pick(transistor, "transistor")? });
        }
    }
    Ok(values)
}

/// Medians of abs(figure - kit) over kit, in %: (model, transistor).
pub fn medians(values: &[Value]) -> Result<(f64, f64)> {
    let model: Vec<f64> = values.iter().map(|v| v.model_error_pct().abs()).collect();
    let transistor: Vec<f64> = values.iter().map(|v| v.transistor_error_pct().abs()).collect();
    Ok((median(&model)?, median(&transistor)?))
}

/// The printed listing of one model's values, table medians and histogram.
pub fn listing(item: &str, corner: &str, values: &[Value]) -> Result<String> {
    let mut text = format!("{item} at {corner}: kit, model and transistor, ns, errors in %\n");
    text.push_str(&format!("{:<16} {:>11} {:>10} {:>10} {:>10} {:>8} {:>8}\n", "table", "load pF", "kit", "model", "pad", "model%", "pad%"));
    for v in values {
        text.push_str(&format!(
            "{:<16} {:>11.5} {:>10.4} {:>10.4} {:>10.4} {:>+8.2} {:>+8.2}\n",
            v.table,
            v.load.external * 1e12,
            v.kit * 1e9,
            v.model * 1e9,
            v.transistor * 1e9,
            v.model_error_pct(),
            v.transistor_error_pct()
        ));
    }
    for name in TABLES {
        let of_table: Vec<Value> = values.iter().filter(|v| v.table == name).cloned().collect();
        let (model, transistor) = medians(&of_table).with_context(|| format!("table {name}"))?;
        text.push_str(&format!("median {name}: model {model:.2}%, transistor {transistor:.2}%\n"));
    }
    let (model, transistor) = medians(values)?;
    text.push_str(&format!("median of {} values: model {model:.2}%, transistor {transistor:.2}%\n", values.len()));
    let signed: Vec<(String, f64)> =
        values.iter().map(|v| (format!("{} {:.5} pF", v.table, v.load.external * 1e12), v.model_error_pct())).collect();
    text.push_str(&crossing::histogram_of(&signed, HISTOGRAM_BINS, "signed error of the model against the kit, (model - kit) / kit", "%")?);
    Ok(text)
}

// ---------------------------------------------------------------------------
// Corners
// ---------------------------------------------------------------------------

/// The reason the figure is not compared at a corner, or None where the
/// kit view lies at the corner's own supplies and temperature.
pub fn not_compared(corner: &Corner, comparison: &KitComparison) -> Option<String> {
    match comparison {
        KitComparison::FileCcomp => None,
        KitComparison::RampAtVddio(vddio) => Some(format!(
            "the kit view of corner {} lies at VDDIO {vddio:.2} V, not at the corner's Vio {:.2} V",
            corner.name, corner.vio
        )),
        KitComparison::NotCompared(reason) => Some(reason.clone()),
    }
}

// ---------------------------------------------------------------------------
// Jobs
// ---------------------------------------------------------------------------

/// A file played back into the kit loads, against its own column.
pub struct KitFile<'a> {
    pub file: &'a IbisFile,
    pub stem: String,
    pub column: Column,
    /// the file's name where several files are played back
    pub prefix: String,
}

/// One run of a model's edge into one load.
#[derive(Debug, Clone)]
struct LoadRun {
    rising: bool,
    index: usize,
    window: f64,
    max_step: f64,
}

impl LoadRun {
    fn label(&self) -> String {
        format!("kit_{}_{}", edge_name(self.rising), self.index)
    }
}

fn edge_name(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

/// The kit load at the die pad, with its capacitor set by each point.
fn load_text(root: &Path) -> Result<String> {
    deck::render_file(&root.join("decks/kit_load.sp"), &deck::values(&[("r_select", format!("{SELECTED:e}")), ("c_load", "1e-12".into())]))
}

fn load_alter(load: &KitLoad) -> String {
    format!("alter ckit = {:e}", load.external)
}

/// The kit bench of one corner: its arc, loads and jobs.
pub struct KitBench {
    pub library: Library,
    pub reading: Reading,
    arcs: BTreeMap<String, Arc>,
    loads: BTreeMap<String, Vec<KitLoad>>,
    runs: BTreeMap<String, Vec<LoadRun>>,
    pub jobs: Vec<Job>,
    corner: String,
}

fn transistor_job_name(corner: &str, model: &str, rising: bool) -> String {
    format!("kit_{corner}_{model}_{}", edge_name(rising))
}

fn model_job_name(corner: &str, stem: &str, model: &str, rising: bool) -> String {
    format!("kit_{corner}_{stem}_{model}_{}", edge_name(rising))
}

/// The reason the kit bench has nothing to time, where the files played
/// back hold input models alone; the figure is then not printed, and
/// `signoff` finds it missing.
pub fn no_output_model(files: &[KitFile]) -> Option<String> {
    let all_inputs = files.iter().flat_map(|f| &f.file.models).all(|m| m.model_type == ModelType::Input);
    all_inputs.then(|| "the files played back hold no output model, so the kit bench has nothing to time".to_string())
}

/// The output models of the files, by name, the first file's of each.
fn output_models<'a>(files: &[KitFile<'a>]) -> Result<Vec<&'a Model>> {
    let mut found: Vec<&Model> = Vec::new();
    for f in files {
        for model in played_models(&f.file.models) {
            match model.model_type {
                // stage types, played through a top-level model
                ModelType::Input | ModelType::OpenSink | ModelType::OpenSource => continue,
                ModelType::IoOpenDrain | ModelType::IoOpenSource => bail!(
                    "model {} is open-drain or open-source: the kit times it by three-state arcs with a 1 kohm pull, which the kit bench does not play back yet",
                    model.name
                ),
                ModelType::Io | ModelType::Output => {}
            }
            if !found.iter().any(|m| m.name == model.name) {
                found.push(model);
            }
        }
    }
    Ok(found)
}

/// The models of a file that the bench times: every model but the inputs
/// and the stages of a staged driver.
fn played_outputs(file: &IbisFile) -> Vec<&Model> {
    played_models(&file.models).into_iter().filter(|m| m.model_type != ModelType::Input).collect()
}

impl KitBench {
    /// Plans the transistor and behavioural jobs of the output models of
    /// the files at a corner whose kit view is compared.
    #[allow(clippy::too_many_arguments)]
    pub fn plan(
        root: &Path,
        header: &str,
        prepared: &Path,
        cell: &str,
        corner: &Corner,
        library: Library,
        files: &[KitFile],
        reading: Reading,
        cache: &Path,
    ) -> Result<KitBench> {
        let models = output_models(files)?;
        if models.is_empty() {
            bail!("no output model is played back at {}: the kit bench has nothing to time", corner.name);
        }
        let kit_load = load_text(root)?;
        let mut arcs = BTreeMap::new();
        let mut loads = BTreeMap::new();
        let mut runs = BTreeMap::new();
        let mut transistor: BTreeMap<(String, bool), Vec<Point>> = BTreeMap::new();
        for model in &models {
            let name = model.name.clone();
            let mode = modes::find(&name)?;
            let arc = library.out_to_pad(mode.dm, mode.slow).with_context(|| format!("model {name}"))?;
            let model_loads = kit_loads(&arc, library.pad_capacitance, reading).with_context(|| format!("{}", library.path))?;
            let mut model_runs = Vec::new();
            for rising in [true, false] {
                let (delay, transition) = if rising { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
                let at = out_transition(&library.thresholds, rising);
                for (index, load) in model_loads.iter().enumerate() {
                    let kit_value = |name: &str| table(&arc, name)?.lookup(at, load.index_2).with_context(|| format!("{name} of {}", library.path));
                    let (window, max_step) = window(kit_value(delay)?, kit_value(transition)?)?;
                    let run = LoadRun { rising, index, window, max_step };
                    transistor.entry((name.clone(), !rising)).or_default().push(edge_point(
                        root,
                        &mode,
                        corner,
                        &run.label(),
                        rising,
                        vec![load_alter(load), DEFAULT_OPTIONS.to_string()],
                        vec!["v(out)".into(), "v(pad)".into()],
                        window,
                        (max_step, max_step),
                    )?);
                    model_runs.push(run);
                }
            }
            arcs.insert(name.clone(), arc);
            loads.insert(name.clone(), model_loads);
            runs.insert(name, model_runs);
        }

        // transistor jobs, one a model and edge, each loading the pad once
        let deck = bias_deck(root, header, prepared, cell, corner, OUT_PULSE, &kit_load)?;
        let mut jobs: Vec<Job> = transistor
            .into_iter()
            .map(|((name, falling), points)| Job {
                name: transistor_job_name(&corner.name, &name, !falling),
                corner: corner.name.clone(),
                modes: vec![name],
                deck: deck.clone(),
                cache: cache.to_path_buf(),
                points,
                withhold_halted: true,
            })
            .collect();

        // behavioural jobs, one a file, model and edge; a staged driver as [Driver Schedule] plays it
        let c_comp_of = |m: &Model| super::verify::ccomp_of(m, &corner.name);
        for f in files {
            for model in played_outputs(f.file) {
                let c_comp = c_comp_of(model)?;
                for rising in [true, false] {
                    let deck = if model.is_staged() {
                        let edge = staged::solve(model, &f.file.models, f.column, corner.vio, &c_comp_of, rising)?;
                        staged::staged_deck(root, model, f.column, corner.vio, c_comp, &edge, out_reference(), &kit_load)?
                    } else {
                        let coefficients = driver::from_waveforms(model, f.column, corner.vio, c_comp, rising)?;
                        driver::driver_deck(root, model, f.column, corner.vio, c_comp, &coefficients, out_reference(), &kit_load)?
                    };
                    let model_loads = &loads[&model.name];
                    let points = runs[&model.name]
                        .iter()
                        .filter(|r| r.rising == rising)
                        .map(|r| {
                            let stop = OUT_DELAY + OUT_EDGE + r.window;
                            Ok(Point {
                                label: format!("{}/{}", model.name, r.label()),
                                alters: vec![load_alter(&model_loads[r.index]), DEFAULT_OPTIONS.to_string()],
                                saves: vec!["v(pad)".into()],
                                analysis: analysis(
                                    root,
                                    "edge_tran.sp",
                                    &[("step", format!("{:e}", r.max_step)), ("stop", format!("{stop:e}")), ("max_step", format!("{:e}", r.max_step))],
                                )?,
                            })
                        })
                        .collect::<Result<Vec<Point>>>()?;
                    jobs.push(Job {
                        name: model_job_name(&corner.name, &f.stem, &model.name, rising),
                        corner: corner.name.clone(),
                        modes: vec![model.name.clone()],
                        deck,
                        cache: cache.to_path_buf(),
                        points,
                        withhold_halted: true,
                    });
                }
            }
        }
        Ok(KitBench { library, reading, arcs, loads, runs, jobs, corner: corner.name.clone() })
    }

    /// Medians of every output model of the files, by item, after printing
    /// each model's listing; the transistor's median is printed beside.
    pub fn figures(&self, files: &[KitFile], results: &[JobResult], corner: &Corner) -> Result<Vec<(String, f64)>> {
        let result = |name: &str| results.iter().find(|r| r.job.name == name).ok_or_else(|| anyhow!("the kit bench has no result of job {name}"));
        let thresholds = &self.library.thresholds;
        let edges = |vectors: &Vectors, label: &str, rising: bool, reference: Option<f64>| -> Result<KitEdge> {
            let read = |name: &str| vectors.real(name).with_context(|| format!("point {label}"));
            let time = read("time")?;
            let pad = read("v(pad)")?;
            let reference = match reference {
                Some(at) => at,
                None => {
                    let (share, direction) =
                        if rising { (thresholds.input_rise, Direction::Rising) } else { (thresholds.input_fall, Direction::Falling) };
                    crossing(time, read("v(out)")?, share * corner.vcore, direction, time[0]).with_context(|| format!("OUT of point {label}"))?
                }
            };
            kit_edge(time, pad, reference, rising, corner.vio, thresholds).with_context(|| format!("point {label}"))
        };

        // transistor edges by mode
        let mut pad_edges: BTreeMap<String, EdgeSet> = BTreeMap::new();
        for (name, runs) in &self.runs {
            let mut set = EdgeSet::new();
            for run in runs {
                let label = format!("{name}/{}", run.label());
                let vectors = result(&transistor_job_name(&self.corner, name, run.rising))?.by_label(&label)?;
                set.insert((run.rising, run.index), edges(&vectors, &label, run.rising, None)?);
            }
            pad_edges.insert(name.clone(), set);
        }

        // model edges and figures by file
        let mut figures = Vec::new();
        for f in files {
            for model in played_outputs(f.file) {
                let name = &model.name;
                let mut set = EdgeSet::new();
                for run in &self.runs[name] {
                    let label = format!("{name}/{}", run.label());
                    let vectors = result(&model_job_name(&self.corner, &f.stem, name, run.rising))?.by_label(&label)?;
                    set.insert((run.rising, run.index), edges(&vectors, &label, run.rising, Some(out_threshold_time(thresholds, run.rising)))?);
                }
                let item = format!("{}{name}", f.prefix);
                let values = compare(&self.arcs[name], thresholds, &self.loads[name], &set, &pad_edges[name]).with_context(|| format!("{item}"))?;
                eprintln!("kit bench: tables of {}, arc of line {}, {}", self.library.path, self.arcs[name].line, self.reading.describe());
                eprint!("{}", listing(&item, &corner.name, &values)?);
                let (model_median, transistor_median) = medians(&values)?;
                eprintln!("kit bench: {FIGURE} {item}: model {model_median:.4}, transistor pad {transistor_median:.4}");
                figures.push((item, model_median));
            }
        }
        Ok(figures)
    }
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

pub struct Options {
    pub root: PathBuf,
    pub corner: String,
    pub ibs: Vec<PathBuf>,
    pub netlist: Option<PathBuf>,
    pub kit: PathBuf,
    pub spec: PathBuf,
    pub reading: Reading,
    pub workers: usize,
}

/// Plays the files' output models and the pad into the kit loads of one
/// corner and prints the worst model median.
pub fn kit(options: &Options) -> Result<()> {
    let netlist_path = netlist_of(options.netlist.as_deref())?;
    let (corner, kit) = bench_corner(&options.corner, &options.spec, &options.kit)?;

    // the corner's kit view
    let view = if kit.liberty.contains_key(&corner.name) { Some(kit.view(&corner.name)?) } else { None };
    let comparison = kit_comparison(&corner, view.as_ref().map(|v| &v.point), kit.no_view.get(&corner.name).map(String::as_str))?;
    if let Some(reason) = not_compared(&corner, &comparison) {
        bail!("{FIGURE} is not compared at {}: {reason}", corner.name);
    }

    // files naming the corner, made on the netlist
    let given = read_files(&options.ibs)?;
    let kit_files: Vec<KitFile> = played_files(&given, &corner.name, "kit")?
        .into_iter()
        .map(|(index, column, prefix)| KitFile { file: &given[index].file, stem: given[index].stem.clone(), column, prefix })
        .collect();
    for f in &kit_files {
        compare_netlist(f.file, &netlist_path).with_context(|| f.stem.clone())?;
    }

    // the netlist, prepared as the bench prepares it
    let folder = match std::env::var("SIGNOFF_DIR") {
        Ok(dir) => PathBuf::from(dir),
        Err(_) => options.root.join("build/runs/kit").join(&corner.name),
    };
    std::fs::create_dir_all(&folder).with_context(|| format!("work folder {}", folder.display()))?;
    // A handed header must include the fet files; the kit library's
    // model set is prepared as the characteriser prepares it.
    let (header, header_folder) = header_of(&kit, &corner, &options.root)?;
    let prepared = folder.join("netlist.spice");
    let changes = if std::env::var("SIGNOFF_HEADER").is_ok() {
        prepare_netlist(&header, &header_folder, &netlist_path, &prepared, &kit.cell)?
    } else {
        let bins = netlist::bins_from_files(&corners::fet_files(&corners::model_lines(&kit.library, &corner)?))?;
        netlist::prepare_file(&netlist_path, &prepared, &kit.cell, &bins, OutOfBin::Substitute)?
    };
    for change in changes {
        eprintln!("kit: substitution: {}", change.describe());
    }

    let library = liberty::read(&kit.liberty(&corner.name)?)?;
    let cache = options.root.join("build/cache");
    let mut bench = KitBench::plan(&options.root, &header, &prepared, &kit.cell, &corner, library, &kit_files, options.reading, &cache)?;
    let jobs = std::mem::take(&mut bench.jobs);
    let results = worker::run_jobs(jobs, &folder.join("runs"), options.workers)?;
    let medians = bench.figures(&kit_files, &results, &corner)?;
    let (item, value) = worst(&medians)?;
    println!("{FIGURE} = {value:.6}");
    eprintln!("kit: worst {FIGURE} is {item}, {}", options.reading.describe());
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn thresholds() -> Thresholds {
        Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_lower_fall: 0.2,
            slew_upper_rise: 0.8,
            slew_upper_fall: 0.8,
            slew_derate: 1.0,
        }
    }

    const RC: f64 = 1e-9;

    /// An RC edge between 0 and `vio` starting at `at`.
    fn rc_edge(rising: bool, vio: f64, at: f64) -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=30_000).map(|k| k as f64 * 1e-12).collect();
        let pad = time
            .iter()
            .map(|&t| {
                let rise = if t > at { 1.0 - (-(t - at) / RC).exp() } else { 0.0 };
                vio * if rising { rise } else { 1.0 - rise }
            })
            .collect();
        (time, pad)
    }

    fn kit_file(file: &IbisFile) -> KitFile<'_> {
        KitFile { file, stem: "x".into(), column: Column::Typ, prefix: String::new() }
    }

    #[test]
    fn files_of_input_models_alone_have_nothing_to_time() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let read = |name: &str| {
            crate::ibis::parser::parse(&std::fs::read_to_string(root.join("tests/cases/ibis").join(name)).unwrap()).unwrap()
        };
        let (input, output) = (read("c_comp_corners.ibs"), read("linear_driver.ibs"));
        let reason = no_output_model(&[kit_file(&input)]).unwrap();
        assert!(reason.contains("no output model"), "{reason}");
        // an output model in either file, in either order, gives the bench its models
        assert!(no_output_model(&[kit_file(&input), kit_file(&output)]).is_none());
        assert!(no_output_model(&[kit_file(&output), kit_file(&input)]).is_none());
        assert!(no_output_model(&[kit_file(&output)]).is_none());
    }

    #[test]
    fn stages_of_a_staged_driver_are_not_timed_alone() {
        use crate::ibis::model::ScheduleRow;
        let text = include_str!("../../tests/cases/ibis/linear_driver.ibs");
        let mut file = crate::ibis::parser::parse(text).unwrap();
        let plain = file.models[0].clone();
        for (name, model_type) in [("gpio_strong_legs", ModelType::Io), ("gpio_strong_sink", ModelType::OpenSink)] {
            file.models.push(Model { name: name.into(), model_type, ..plain.clone() });
            let row = ScheduleRow { model: name.into(), rise_on: Some(0.0), rise_off: None, fall_on: Some(0.0), fall_off: None };
            file.models[0].driver_schedule.push(row);
        }
        let names = |models: Vec<&Model>| models.iter().map(|m| m.name.clone()).collect::<Vec<_>>();
        assert_eq!(names(played_outputs(&file)), ["gpio_strong"]);
        assert_eq!(names(output_models(&[kit_file(&file)]).unwrap()), ["gpio_strong"]);

        // without the schedule the I/O model is an output of its own
        file.models[0].driver_schedule.clear();
        assert_eq!(names(played_outputs(&file)), ["gpio_strong", "gpio_strong_legs", "gpio_strong_sink"]);
        assert_eq!(names(output_models(&[kit_file(&file)]).unwrap()), ["gpio_strong", "gpio_strong_legs"]);
    }

    #[test]
    fn rc_edges_give_ln2_and_ln4() {
        for rising in [true, false] {
            let (time, pad) = rc_edge(rising, 3.3, 2e-9);
            let edge = kit_edge(&time, &pad, 1.5e-9, rising, 3.3, &thresholds()).unwrap();
            assert!((edge.delay - (0.5e-9 + RC * 2f64.ln())).abs() < 1e-14, "{edge:?}");
            assert!((edge.transition - RC * 4f64.ln()).abs() < 1e-13, "{edge:?}");
        }

        // a derate of 0.6 reports the 20 to 80% time over 0.6
        let derated = Thresholds { slew_derate: 0.6, ..thresholds() };
        let (time, pad) = rc_edge(true, 3.3, 2e-9);
        let edge = kit_edge(&time, &pad, 1.5e-9, true, 3.3, &derated).unwrap();
        assert!((edge.transition - RC * 4f64.ln() / 0.6).abs() < 1e-13, "{edge:?}");

        // the 10 to 90% time of other thresholds
        let wide = Thresholds { slew_lower_fall: 0.1, slew_upper_fall: 0.9, ..thresholds() };
        let (time, pad) = rc_edge(false, 3.3, 2e-9);
        let edge = kit_edge(&time, &pad, 1.5e-9, false, 3.3, &wide).unwrap();
        assert!((edge.transition - RC * 9f64.ln()).abs() < 1e-13, "{edge:?}");
    }

    #[test]
    fn an_edge_that_does_not_settle_fails() {
        // rising at 20 ns: 80% lies 1.6 ns later, past the 30 ns run
        let (time, pad) = rc_edge(true, 3.3, 28.5e-9);
        let e = format!("{:#}", kit_edge(&time, &pad, 1.5e-9, true, 3.3, &thresholds()).unwrap_err());
        assert!(e.contains("not settled") && e.contains("80%"), "{e}");

        // a falling edge read as rising never crosses
        let (time, pad) = rc_edge(false, 3.3, 2e-9);
        assert!(kit_edge(&time, &pad, 1.5e-9, true, 3.3, &thresholds()).is_err());
        assert!(kit_edge(&time, &pad[..10], 1.5e-9, false, 3.3, &thresholds()).is_err(), "garbled");
        let swapped = Thresholds { slew_lower_rise: 0.8, slew_upper_rise: 0.2, ..thresholds() };
        let (time, pad) = rc_edge(true, 3.3, 2e-9);
        assert!(kit_edge(&time, &pad, 1.5e-9, true, 3.3, &swapped).is_err());
    }

    #[test]
    fn out_edge_is_read_at_its_own_transition() {
        let t = thresholds();
        assert!((out_transition(&t, true) - 0.6 * OUT_EDGE).abs() < 1e-18);
        let slow = Thresholds { slew_lower_fall: 0.1, slew_upper_fall: 0.9, slew_derate: 0.5, ..t };
        assert!((out_transition(&slow, false) - 1.6 * OUT_EDGE).abs() < 1e-18);
        assert!((out_threshold_time(&t, true) - out_reference()).abs() < 1e-18);
        assert!((out_threshold_time(&t, false) - out_reference()).abs() < 1e-18);
        let low = Thresholds { input_rise: 0.3, input_fall: 0.3, ..t };
        assert!((out_threshold_time(&low, true) - (OUT_DELAY + 0.3 * OUT_EDGE)).abs() < 1e-18);
        assert!((out_threshold_time(&low, false) - (OUT_DELAY + 0.7 * OUT_EDGE)).abs() < 1e-18);
    }

    #[test]
    fn windows_follow_the_kit_edge() {
        let (small, small_step) = window(1.1e-9, 0.4e-9).unwrap();
        let (large, large_step) = window(40.3e-9, 51.0e-9).unwrap();
        assert!((small - (KIT_ALLOWANCE + 3.0 * 1.5e-9)).abs() < 1e-18);
        assert!((large - (KIT_ALLOWANCE + 3.0 * 91.3e-9)).abs() < 1e-15);
        assert_eq!(small_step, LEAST_STEP);
        assert!((large_step * KIT_STEPS - large).abs() < 1e-15);

        // the step limit leaves its floor just past a window of 1000 floor steps
        let at_floor = (KIT_STEPS * LEAST_STEP - KIT_ALLOWANCE) / KIT_MULTIPLE;
        assert_eq!(window(at_floor * 0.999, at_floor * 0.0001).unwrap().1, LEAST_STEP);
        assert!(window(at_floor * 1.001, at_floor * 0.0001).unwrap().1 > LEAST_STEP);
        assert!(window(f64::NAN, 1e-9).is_err());
        assert!(window(1e-9, 0.0).is_err());
        assert!(window(-1e-9, 1e-9).is_err());
    }

    /// A 2 by 2 table whose four corners all differ, scaled by `k`.
    fn grid(line: usize, k: f64) -> Table {
        Table {
            line,
            index_1: vec![0.01e-9, 0.5e-9],
            index_2: vec![1.2e-12, 3.2e-12],
            values: vec![vec![k * 1.0e-9, k * 2.0e-9], vec![k * 1.5e-9, k * 3.0e-9]],
        }
    }

    fn arc() -> Arc {
        Arc {
            line: 10,
            when: "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW".into(),
            cell_rise: grid(11, 1.0),
            cell_fall: grid(12, 2.0),
            rise_transition: grid(13, 3.0),
            fall_transition: grid(14, 4.0),
        }
    }

    #[test]
    fn loads_are_index_2_less_the_pad_capacitance() {
        let loads = kit_loads(&arc(), 1.1e-12, Reading::LessPad).unwrap();
        assert!((loads[0].external - 0.1e-12).abs() < 1e-24 && (loads[1].external - 2.1e-12).abs() < 1e-24);
        assert_eq!(loads[1].index_2, 3.2e-12);
        let whole = kit_loads(&arc(), 1.1e-12, Reading::Whole).unwrap();
        assert_eq!(whole[0].external, 1.2e-12);

        // a PAD capacitance that leaves no load, and tables on other loads
        let e = format!("{:#}", kit_loads(&arc(), 1.2e-12, Reading::LessPad).unwrap_err());
        assert!(e.contains("no external load"), "{e}");
        assert!(kit_loads(&arc(), f64::NAN, Reading::LessPad).is_err());
        let mut other = arc();
        other.fall_transition.index_2[1] = 3.3e-12;
        let e = format!("{:#}", kit_loads(&other, 1.1e-12, Reading::LessPad).unwrap_err());
        assert!(e.contains("fall_transition") && e.contains("line 14"), "{e}");
    }

    #[test]
    fn each_table_is_read_at_its_own_edge_and_load() {
        let t = thresholds();
        let loads = kit_loads(&arc(), 1.1e-12, Reading::LessPad).unwrap();
        let edge = |delay: f64, transition: f64| KitEdge { delay, transition };

        // the model rises in 1 and 2 ns and falls in 3 and 4 ns; its
        // transitions are 10 and 20 times as long
        let mut model = EdgeSet::new();
        let mut pad = EdgeSet::new();
        for (index, scale) in [(0, 1.0), (1, 2.0)] {
            model.insert((true, index), edge(scale * 1e-9, scale * 10e-9));
            model.insert((false, index), edge(scale * 3e-9, scale * 30e-9));
            pad.insert((true, index), edge(scale * 1.1e-9, scale * 11e-9));
            pad.insert((false, index), edge(scale * 3.3e-9, scale * 33e-9));
        }
        let values = compare(&arc(), &t, &loads, &model, &pad).unwrap();
        assert_eq!(values.len(), 8);
        let names: Vec<&str> = values.iter().map(|v| v.table).collect();
        assert_eq!(names, ["cell_rise", "cell_rise", "cell_fall", "cell_fall", "rise_transition", "rise_transition", "fall_transition", "fall_transition"]);

        // kit values at index_1 = 60 ps, between the rows 10 ps and 500 ps
        let share = (0.06e-9 - 0.01e-9) / (0.5e-9 - 0.01e-9);
        let at = |k: f64, column: usize| k * [1.0e-9 + share * 0.5e-9, 2.0e-9 + share * 1.0e-9][column];
        for (v, (k, column)) in values.iter().zip([(1.0, 0), (1.0, 1), (2.0, 0), (2.0, 1), (3.0, 0), (3.0, 1), (4.0, 0), (4.0, 1)]) {
            assert!((v.kit - at(k, column)).abs() < 1e-21, "{} {column}: {}", v.table, v.kit);
        }
        assert_eq!(values[0].model, 1e-9);
        assert_eq!(values[3].model, 6e-9);
        assert_eq!(values[5].transistor, 22e-9);
        assert_eq!(values[6].model, 30e-9);
        assert!((values[2].model_error_pct() - (3e-9 - at(2.0, 0)) / at(2.0, 0) * 100.0).abs() < 1e-9);

        // a swapped pair of edges moves the medians
        let mut swapped = EdgeSet::new();
        for (&(rising, index), e) in &model {
            swapped.insert((!rising, index), *e);
        }
        let right = medians(&values).unwrap().0;
        let wrong = medians(&compare(&arc(), &t, &loads, &swapped, &pad).unwrap()).unwrap().0;
        assert!(wrong > right, "{wrong} against {right}");

        // a missing edge fails
        model.remove(&(false, 1));
        assert!(compare(&arc(), &t, &loads, &model, &pad).is_err());
    }

    #[test]
    fn a_transition_outside_the_grid_fails() {
        let t = Thresholds { slew_lower_rise: 0.1, slew_upper_rise: 0.9, slew_derate: 0.1, ..thresholds() };
        let loads = kit_loads(&arc(), 1.1e-12, Reading::LessPad).unwrap();
        let mut set = EdgeSet::new();
        for key in [(true, 0), (true, 1), (false, 0), (false, 1)] {
            set.insert(key, KitEdge { delay: 1e-9, transition: 1e-9 });
        }
        // 800 ps over 0.1 lies past the last row of 500 ps
        let e = format!("{:#}", compare(&arc(), &t, &loads, &set, &set).unwrap_err());
        assert!(e.contains("cell_rise") && e.contains("0.8000 ns"), "{e}");
    }

    #[test]
    fn kit_comparison_names_its_corners() {
        let tt = crate::pad::corners::tt_for_tests();
        assert_eq!(not_compared(&tt, &KitComparison::FileCcomp), None);
        let e = not_compared(&tt, &KitComparison::RampAtVddio(5.5)).unwrap();
        assert!(e.contains("VDDIO 5.50 V") && e.contains("Vio 3.30 V"), "{e}");
        assert_eq!(not_compared(&tt, &KitComparison::NotCompared("no view".into())).as_deref(), Some("no view"));
    }
}
