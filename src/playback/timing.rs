// ---------------------------------------------------------------------------
// timing.rs : crossing times of the file against the pad on nets
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};

use super::crossing::{self, Direction, Threshold};
use super::driver;
use super::staged;
use super::nets::{self, Net, NetsFile};
use crate::ibis::model::{Column, Model, ModelType};
use crate::pad::bench::{OUT_DELAY, OUT_EDGE, analysis, edge_point, out_reference};
use crate::pad::corners::Corner;
use crate::pad::modes::{self, Mode};
use crate::pad::window::{self, DEFAULT_OPTIONS};
use crate::spice::job::Job;
use crate::spice::session::{Point, Vectors};


// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// One net and edge of one model.
#[derive(Debug, Clone)]
pub struct Run {
    pub label: String,
    pub net: String,
    pub rising: bool,
    pub far: String,
    pub fast_window: f64,
    pub fast_step: f64,
}

fn edge_name(rising: bool) -> &'static str {
    if rising { "rise" } else { "fall" }
}

/// The runs of a model: each chosen net and edge of an output, the source
/// net and both edges of an input. `slow` is the mode's SLOW, and
/// `resistive` tells, for the rising and the falling edge, whether the weak
/// legs drive it, which set its window and step.
pub fn runs(file: &NetsFile, chosen: &[&Net], package: (f64, f64, f64), input: bool, slow: bool, resistive: (bool, bool)) -> Result<Vec<Run>> {
    let mut runs = Vec::new();
    for net in chosen {
        for rising in [true, false] {
            let weak = if rising { resistive.0 } else { resistive.1 };
            let (elmore, flight) = nets::time_constants(net, &file.trace, package, window::driver_estimate(weak));
            let least = weak.then(|| nets::time_constants(net, &file.trace, package, window::RESISTIVE_LEAST).0);
            let (fast_window, fast_step) = window::fast_window(slow, elmore, flight, least).with_context(|| format!("net {}", net.name))?;
            runs.push(Run {
                label: format!("{}_{}", net.name, edge_name(rising)),
                net: net.name.clone(),
                rising,
                far: if input { "pad".into() } else { nets::far_end(net, &file.trace).to_lowercase() },
                fast_window,
                fast_step,
            });
        }
    }
    Ok(runs)
}

fn drive_alter(rising: bool, level: f64) -> String {
    let (from, to) = if rising { (0.0, level) } else { (level, 0.0) };
    format!("alter @{}[pulse] = [ {from} {to} {OUT_DELAY:e} {OUT_EDGE:e} {OUT_EDGE:e} 1 2 ]", nets::INPUT_SOURCE)
}

fn flat_drive() -> String {
    format!("alter @{}[pulse] = [ 0 0 {OUT_DELAY:e} {OUT_EDGE:e} {OUT_EDGE:e} 1 2 ]", nets::INPUT_SOURCE)
}

/// The fast run of a net edge at a uniform step, which its crossing is read from.
fn tran(root: &Path, run: &Run) -> Result<String> {
    let stop = OUT_DELAY + OUT_EDGE + run.fast_window;
    analysis(root, "edge_tran.sp", &[("step", format!("{:e}", run.fast_step)), ("stop", format!("{stop:e}")), ("max_step", format!("{:e}", run.fast_step))])
}

/// The label of the final level of a net edge.
pub fn final_label(label: &str) -> String {
    format!("{label}_final")
}

/// Points of the transistor pad: for each net edge the fast run and the
/// operating point with the drive at its final value; every point sets OUT,
/// the input source and every selector, so no point depends on the one before.
pub fn transistor_points(root: &Path, file: &NetsFile, mode: &Mode, corner: &Corner, runs: &[Run]) -> Result<Vec<Point>> {
    let input = mode.model_type == ModelType::Input;
    let mut points = Vec::new();
    for run in runs {
        let saves = vec!["v(out)".to_string(), "v(pad)".to_string(), format!("v({})", run.far), format!("v({})", nets::INPUT_SOURCE_NODE)];
        let last = |level: f64| if run.rising { level } else { 0.0 };
        if input {
            let mut alters = modes::alters(mode, corner.vcore, true, false);
            alters.push(format!("alter @vout[pulse] = [ 0 0 {OUT_DELAY:e} {OUT_EDGE:e} {OUT_EDGE:e} 1 2 ]"));
            alters.extend(nets::select_alters(file, None, true));
            alters.push(DEFAULT_OPTIONS.to_string());
            let mut fast = alters.clone();
            fast.push(drive_alter(run.rising, corner.vio));
            fast.push(format!("alter {} dc=0", nets::INPUT_SOURCE));
            points.push(Point { label: format!("{}/{}", mode.name, run.label), alters: fast, saves: saves.clone(), analysis: tran(root, run)? });
            let mut settled = alters;
            settled.push(flat_at(nets::INPUT_SOURCE, last(corner.vio)));
            settled.push(format!("alter {} dc={}", nets::INPUT_SOURCE, last(corner.vio)));
            points.push(Point {
                label: format!("{}/{}", mode.name, final_label(&run.label)),
                alters: settled,
                saves,
                analysis: analysis(root, "final_op.sp", &[])?,
            });
        } else {
            let mut extra = vec![flat_drive(), format!("alter {} dc=0", nets::INPUT_SOURCE), DEFAULT_OPTIONS.to_string()];
            extra.extend(nets::select_alters(file, Some(&run.net), false));
            points.push(edge_point(root, mode, corner, &run.label, run.rising, extra.clone(), saves.clone(), run.fast_window, (run.fast_step, run.fast_step))?);
            let mut settled = modes::alters(mode, corner.vcore, false, run.rising);
            settled.push(flat_at("vout", last(corner.vcore)));
            settled.extend(extra);
            points.push(Point {
                label: format!("{}/{}", mode.name, final_label(&run.label)),
                alters: settled,
                saves,
                analysis: analysis(root, "final_op.sp", &[])?,
            });
        }
    }
    Ok(points)
}

fn flat_at(source: &str, level: f64) -> String {
    format!("alter @{source}[pulse] = [ {level} {level} {OUT_DELAY:e} {OUT_EDGE:e} {OUT_EDGE:e} 1 2 ]")
}

/// Points of a behavioural deck, whose switching is fixed in the deck: the
/// fast run of each net edge.
pub fn behavioural_points(root: &Path, file: &NetsFile, name: &str, input: bool, runs: &[Run], vio: f64) -> Result<Vec<Point>> {
    runs.iter()
        .map(|run| {
            let mut alters = Vec::new();
            if input {
                alters.push(drive_alter(run.rising, vio));
                alters.extend(nets::select_alters(file, None, true));
            } else {
                alters.push(flat_drive());
                alters.extend(nets::select_alters(file, Some(&run.net), false));
            }
            alters.push(DEFAULT_OPTIONS.to_string());
            Ok(Point {
                label: format!("{name}/{}", run.label),
                alters,
                saves: vec!["v(pad)".to_string(), format!("v({})", run.far)],
                analysis: tran(root, run)?,
            })
        })
        .collect()
}

/// Behavioural jobs of one model of a file: for an output, one deck an
/// edge for the waveform model, one for the [Ramp]-only model and, where
/// the edge has more than two waveforms, one for its first two alone; for
/// an input, one. The file's stem keeps the job names of two files apart.
pub struct Behavioural {
    pub jobs: Vec<Job>,
    pub patched_rows: usize,
    /// V: largest RMS over the fixtures of R_fixture times the misfit of Ku and Kd
    pub largest_misfit: f64,
}

/// Job kinds of a model's edge
pub const WAVEFORM: &str = "waveform";
pub const STAGED: &str = "staged";
pub const RAMP: &str = "ramp";
pub const PAIR: &str = "pair";
pub const UNSCHEDULED: &str = "unscheduled";

/// The kind whose run sets crossing_ratio, the far-end slews and overshoot.
pub fn played_kind(model: &Model) -> &'static str {
    if model.is_staged() { STAGED } else { WAVEFORM }
}

fn behavioural_job(corner: &Corner, stem: &str, model: &Model, kind: &str, deck: String, points: Vec<Point>, cache: &Path) -> Job {
    Job {
        name: format!("playback_{}_{stem}_{}_{kind}", corner.name, model.name),
        corner: corner.name.clone(),
        modes: vec![model.name.clone()],
        deck,
        cache: cache.to_path_buf(),
        points,
        withhold_halted: true,
    }
}

#[allow(clippy::too_many_arguments)]
pub fn behavioural_jobs(
    root: &Path,
    file: &NetsFile,
    stem: &str,
    model: &Model,
    col: Column,
    corner: &Corner,
    c_comp: f64,
    load: &str,
    runs: &[Run],
    cache: &Path,
) -> Result<Behavioural> {
    if model.is_staged() {
        bail!("model {} is a staged driver, whose jobs are planned with the file's stage models", model.name);
    }
    let input = model.model_type == ModelType::Input;
    let mut jobs = Vec::new();
    let mut patched_rows = 0;
    let mut largest_misfit: f64 = 0.0;
    let job = |kind: &str, deck: String, points: Vec<Point>| behavioural_job(corner, stem, model, kind, deck, points, cache);
    if input {
        let deck = driver::input_deck(root, model, col, corner.vio, c_comp, load)?;
        jobs.push(job("input", deck, behavioural_points(root, file, &model.name, true, runs, corner.vio)?));
        return Ok(Behavioural { jobs, patched_rows, largest_misfit });
    }
    for rising in [true, false] {
        let edge_runs: Vec<Run> = runs.iter().filter(|r| r.rising == rising).cloned().collect();
        let waveform = driver::from_waveforms(model, col, corner.vio, c_comp, rising)?;
        patched_rows += waveform.patched_rows;
        largest_misfit = largest_misfit.max(waveform.largest_misfit);
        let ramp = driver::from_ramp(model, col, rising)?;
        let mut kinds = vec![(WAVEFORM, waveform), (RAMP, ramp)];
        if has_pair(model, rising) {
            kinds.push((PAIR, driver::from_pair(model, col, corner.vio, c_comp, rising)?));
        }
        for (kind, coefficients) in &kinds {
            let deck = driver::driver_deck(root, model, col, corner.vio, c_comp, coefficients, out_reference(), load)?;
            let name = format!("{}_{kind}", edge_name(rising));
            jobs.push(job(&name, deck, behavioural_points(root, file, &model.name, false, &edge_runs, corner.vio)?));
        }
    }
    Ok(Behavioural { jobs, patched_rows, largest_misfit })
}

/// Behavioural jobs of a staged driver: for each edge, its stages played
/// as [Driver Schedule] plays them, its [Ramp]-only model, and its
/// top-level model alone on its ground and Vio pair, as a simulator
/// without [Driver Schedule] plays it. `c_comp_of` gives the C_comp of
/// the top level and of each stage.
#[allow(clippy::too_many_arguments)]
pub fn staged_jobs(
    root: &Path,
    file: &NetsFile,
    stem: &str,
    models: &[Model],
    model: &Model,
    col: Column,
    corner: &Corner,
    c_comp_of: &dyn Fn(&Model) -> Result<f64>,
    load: &str,
    runs: &[Run],
    cache: &Path,
) -> Result<Behavioural> {
    let c_comp = c_comp_of(model)?;
    let mut jobs = Vec::new();
    let mut patched_rows = 0;
    let mut largest_misfit: f64 = 0.0;
    for rising in [true, false] {
        let edge_runs: Vec<Run> = runs.iter().filter(|r| r.rising == rising).cloned().collect();
        let points = || behavioural_points(root, file, &model.name, false, &edge_runs, corner.vio);
        let job = |kind: &str, deck: String, points: Vec<Point>| {
            behavioural_job(corner, stem, model, &format!("{}_{kind}", edge_name(rising)), deck, points, cache)
        };

        let edge = staged::solve(model, models, col, corner.vio, c_comp_of, rising)?;
        patched_rows += edge.patched_rows;
        largest_misfit = largest_misfit.max(edge.largest_misfit);
        let deck = staged::staged_deck(root, model, col, corner.vio, c_comp, &edge, out_reference(), load)?;
        jobs.push(job(STAGED, deck, points()?));

        for (kind, coefficients) in [
            (RAMP, driver::from_ramp(model, col, rising)?),
            (UNSCHEDULED, driver::from_pair(model, col, corner.vio, c_comp, rising)?),
        ] {
            let deck = driver::driver_deck(root, model, col, corner.vio, c_comp, &coefficients, out_reference(), load)?;
            jobs.push(job(kind, deck, points()?));
        }
    }
    Ok(Behavioural { jobs, patched_rows, largest_misfit })
}

/// An edge with more waveforms than the ground and Vio pair, whose pair
/// is also played back alone; a staged driver plays its top level alone instead
pub fn has_pair(model: &Model, rising: bool) -> bool {
    let list = if rising { &model.rising_waveforms } else { &model.falling_waveforms };
    !model.is_staged() && list.len() > 2
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

/// The transistor's far end: the fast run's first sample and the operating
/// point with the drive at its final value.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct FarEdge {
    pub first: f64,
    pub last: f64,
    pub direction: Direction,
}

pub fn far_edge(settled: &Vectors, fast: &Vectors, far: &str) -> Result<FarEdge> {
    let name = format!("v({far})");
    let first = *fast.real(&name)?.first().ok_or_else(|| anyhow!("the far end {far} has no samples"))?;
    let last = match settled.real(&name)? {
        [level] => *level,
        other => bail!("the final level of {far} holds {} values, not one", other.len()),
    };
    // levels finite and apart
    crossing::midway(first, last)?;
    Ok(FarEdge { first, last, direction: Direction::of(first, last) })
}

fn far_run<'a>(vectors: &'a Vectors, far: &str) -> Result<(&'a [f64], &'a [f64])> {
    Ok((vectors.real("time")?, vectors.real(&format!("v({far})"))?))
}

/// Vinl and Vinh of a [Model], at which the far end is timed besides midway.
pub fn receiver_levels(model: &Model) -> Result<(f64, f64)> {
    match (model.vinl, model.vinh) {
        (Some(vinl), Some(vinh)) => Ok((vinl, vinh)),
        (None, _) => bail!("model {} gives no Vinl in its [Model], and the far end is timed at Vinl", model.name),
        (_, None) => bail!("model {} gives no Vinh in its [Model], and the far end is timed at Vinh", model.name),
    }
}

/// Crossing times of one threshold, from the reference edge's 50% time.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timed {
    pub threshold: Threshold,
    pub level: f64,
    pub spice: f64,
    pub model: f64,
    pub ratio: f64,
}

/// The thresholds of one run that the transistor crosses, midway first,
/// and the receiver thresholds that it does not.
#[derive(Debug, Clone, PartialEq)]
pub struct Crossing {
    pub timed: Vec<Timed>,
    pub skipped: Vec<(Threshold, f64)>,
}

impl Crossing {
    pub fn midway(&self) -> &Timed {
        &self.timed[0]
    }

    /// Highest ratio, the first of equals
    pub fn worst(&self) -> &Timed {
        self.timed.iter().fold(&self.timed[0], |worst, timed| if timed.ratio > worst.ratio { timed } else { worst })
    }

    pub fn ratio(&self) -> f64 {
        self.worst().ratio
    }
}

/// The model's fast run against the transistor's fast run and final level,
/// at midway and at the model's Vinl and Vinh where the transistor crosses them.
pub fn compare(settled: &Vectors, fast: &Vectors, model: &Vectors, far: &str, receiver: (f64, f64)) -> Result<Crossing> {
    let edge = far_edge(settled, fast, far)?;
    let (spice_time, spice_values) = far_run(fast, far)?;
    let (model_time, model_values) = far_run(model, far)?;
    let (vinl, vinh) = receiver;
    let chosen = crossing::thresholds(edge.first, edge.last, vinl, vinh)?;
    let mut timed = Vec::new();
    for &(threshold, level) in &chosen {
        let from_out = |time: &[f64], values: &[f64]| {
            crossing::crossing(time, values, level, edge.direction, out_reference()).map(|at| at - out_reference())
        };
        let spice = from_out(spice_time, spice_values)
            .with_context(|| format!("far end {far} in the fast run at {} {level} V", threshold.name()))?;
        let model = from_out(model_time, model_values)
            .with_context(|| format!("far end {far} in the model run at {} {level} V", threshold.name()))?;
        timed.push(Timed { threshold, level, spice, model, ratio: crossing::crossing_ratio(model, spice)? });
    }
    let skipped = [(Threshold::Vinl, vinl), (Threshold::Vinh, vinh)]
        .into_iter()
        .filter(|(threshold, _)| chosen.iter().all(|(taken, _)| taken != threshold))
        .collect();
    Ok(Crossing { timed, skipped })
}

/// Far-end 20 to 80% times and overshoots of one run of an output.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Shape {
    pub spice_transition: f64,
    pub model_transition: f64,
    pub slew_ratio: f64,
    pub spice_overshoot: f64,
    pub model_overshoot: f64,
    pub overshoot_error_pct: f64,
}

/// The model's far-end edge shape against the transistor's, both on the
/// transistor's swing from its fast run's first sample to its final level.
pub fn shape(settled: &Vectors, fast: &Vectors, model: &Vectors, far: &str, vio: f64) -> Result<Shape> {
    let edge = far_edge(settled, fast, far)?;
    let (spice_time, spice_values) = far_run(fast, far)?;
    let (model_time, model_values) = far_run(model, far)?;
    let transition = |time: &[f64], values: &[f64]| crossing::transition_time(time, values, edge.first, edge.last, out_reference());
    let overshoot = |time: &[f64], values: &[f64]| crossing::overshoot(time, values, edge.last, edge.direction, out_reference());

    let spice_transition = transition(spice_time, spice_values).with_context(|| format!("far end {far} in the fast run"))?;
    let model_transition = transition(model_time, model_values).with_context(|| format!("far end {far} in the model run"))?;
    let spice_overshoot = overshoot(spice_time, spice_values).with_context(|| format!("far end {far} in the fast run"))?;
    let model_overshoot = overshoot(model_time, model_values).with_context(|| format!("far end {far} in the model run"))?;
    Ok(Shape {
        spice_transition,
        model_transition,
        slew_ratio: crossing::slew_ratio(model_transition, spice_transition)?,
        spice_overshoot,
        model_overshoot,
        overshoot_error_pct: crossing::overshoot_error_pct(model_overshoot, spice_overshoot, vio)?,
    })
}

/// The behavioural job that holds a run of a model of a file.
pub fn behavioural_result_name(corner: &str, stem: &str, model: &Model, run: &Run, kind: &str) -> String {
    if model.model_type == ModelType::Input {
        format!("playback_{corner}_{stem}_{}_input", model.name)
    } else {
        format!("playback_{corner}_{stem}_{}_{}_{kind}", model.name, edge_name(run.rising))
    }
}

pub fn label_of(model: &Model, run: &Run) -> String {
    format!("{}/{}", model.name, run.label)
}

pub fn no_result(name: &str) -> anyhow::Error {
    anyhow!("no result of job {name}")
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn file() -> NetsFile {
        NetsFile::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("config/nets.toml")).unwrap()
    }

    #[test]
    fn runs_name_net_and_edge() {
        let f = file();
        let chosen = f.select("mid_term,series_10cm,open_30cm", false).unwrap();
        let r = runs(&f, &chosen, (0.2, 2.5e-9, 0.5e-12), false, false, (false, false)).unwrap();
        assert_eq!(r.len(), 6);
        assert_eq!(r[0].label, "mid_term_rise");
        assert_eq!(r[1].label, "mid_term_fall");
        assert_eq!(r[5].far, "open_30cm_60");
        assert!(r[4].fast_window > r[0].fast_window, "open_30cm waits longer than mid_term");
        let input = runs(&f, &f.select("series_10cm", true).unwrap(), (0.2, 2.5e-9, 0.5e-12), true, false, (false, false)).unwrap();
        assert_eq!(input.len(), 2);
        assert_eq!(input[0].far, "pad");
    }

    #[test]
    fn every_transistor_point_sets_its_whole_state() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let f = file();
        let corner = crate::pad::corners::tt_for_tests();
        let strong = modes::find("gpio_strong").unwrap();
        let r = runs(&f, &f.select("series_10cm", false).unwrap(), (0.2, 2.5e-9, 0.5e-12), false, false, (false, false)).unwrap();
        let points = transistor_points(root, &f, &strong, &corner, &r).unwrap();
        for p in &points {
            assert!(p.alters.iter().any(|a| a.starts_with("alter @vout[pulse]")));
            assert!(p.alters.iter().any(|a| a.starts_with("alter @vdrv[pulse] = [ 0 0 ")));
            assert_eq!(p.alters.iter().filter(|a| a.starts_with("alter rsel_")).count(), f.nets.len() + 1);
        }
        // a fast run of each edge at a uniform 20 ps, and its final level with OUT held there
        assert_eq!(points.len(), 4);
        assert!(points[0].alters.contains(&"alter @vout[pulse] = [ 0 1.8 1e-9 1e-10 1e-10 1 2 ]".to_string()));
        assert!(points[0].analysis.ends_with(" 0 2e-11"), "{}", points[0].analysis);
        assert!(points[1].label.ends_with("_rise_final") && points[1].analysis == "op", "{} {}", points[1].label, points[1].analysis);
        assert!(points[1].alters.contains(&"alter vout dc=1.8".to_string()));
        assert!(points[1].alters.contains(&"alter @vout[pulse] = [ 1.8 1.8 1e-9 1e-10 1e-10 1 2 ]".to_string()));
        assert!(points[2].alters.contains(&"alter @vout[pulse] = [ 1.8 0 1e-9 1e-10 1e-10 1 2 ]".to_string()));
        assert!(points[3].alters.contains(&"alter vout dc=0".to_string()));
        let input = modes::find("gpio_input").unwrap();
        let r = runs(&f, &f.select("series_10cm", true).unwrap(), (0.2, 2.5e-9, 0.5e-12), true, false, (false, false)).unwrap();
        let points = transistor_points(root, &f, &input, &corner, &r).unwrap();
        assert!(points[0].alters.contains(&"alter @vdrv[pulse] = [ 0 3.3 1e-9 1e-10 1e-10 1 2 ]".to_string()));
        assert!(points[2].alters.contains(&"alter @vdrv[pulse] = [ 3.3 0 1e-9 1e-10 1e-10 1 2 ]".to_string()));
        assert!(points[1].alters.contains(&"alter vdrv dc=3.3".to_string()) && points[3].alters.contains(&"alter vdrv dc=0".to_string()));
        assert!(points[0].alters.contains(&"alter voen dc=1.8".to_string()));
    }

    #[test]
    fn behavioural_names_carry_the_file_stem() {
        let text = include_str!("../../tests/cases/ibis/c_comp_corners.ibs");
        let model = crate::ibis::parser::parse(text).unwrap().models[0].clone();
        let f = file();
        let run = runs(&f, &f.select("series_10cm", true).unwrap(), (0.2, 2.5e-9, 0.5e-12), true, false, (false, false)).unwrap().remove(0);
        let warm = behavioural_result_name("tt", "sky130_gpio", &model, &run, "waveform");
        let cold = behavioural_result_name("tt", "sky130_gpio_m55", &model, &run, "waveform");
        assert_eq!(warm, "playback_tt_sky130_gpio_gpio_in_input");
        assert_ne!(warm, cold);
    }

    /// linear_driver.ibs with a [Driver Schedule] of an Open_source stage
    /// on its ground waveforms and an Open_sink stage on its Vio waveforms.
    fn staged_file() -> Vec<Model> {
        use crate::ibis::model::ScheduleRow;
        let text = include_str!("../../tests/cases/ibis/linear_driver.ibs");
        let plain = crate::ibis::parser::parse(text).unwrap().models[0].clone();
        let stage = |name: &str, model_type: ModelType, fixture: usize| {
            let mut stage = plain.clone();
            stage.name = name.into();
            stage.model_type = model_type;
            if model_type == ModelType::OpenSink { stage.pullup = None } else { stage.pulldown = None }
            stage.rising_waveforms = vec![plain.rising_waveforms[fixture].clone()];
            stage.falling_waveforms = vec![plain.falling_waveforms[fixture].clone()];
            stage
        };
        let row = |name: &str, rise_on: f64, fall_on: f64| ScheduleRow { model: name.into(), rise_on: Some(rise_on), rise_off: None, fall_on: Some(fall_on), fall_off: None };
        let mut top = plain.clone();
        top.driver_schedule = vec![row("gpio_strong_up", 0.0, 0.2e-9), row("gpio_strong_down", 0.3e-9, 0.0)];
        vec![top, stage("gpio_strong_up", ModelType::OpenSource, 0), stage("gpio_strong_down", ModelType::OpenSink, 1)]
    }

    #[test]
    fn staged_jobs_play_stages_ramp_and_the_top_level_alone() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let f = file();
        let corner = crate::pad::corners::tt_for_tests();
        let package = (0.2, 2.5e-9, 0.5e-12);
        let load = nets::load_text(&f, package, corner.vio).unwrap();
        let r = runs(&f, &f.select("series_10cm", false).unwrap(), package, false, false, (false, false)).unwrap();
        let folder = std::env::temp_dir().join("oblique-timing-staged");
        let cache = folder.as_path();
        let models = staged_file();
        let top = &models[0];
        let c_comp_of = |m: &Model| crate::playback::verify::ccomp_of(m, "tt");
        let staged = staged_jobs(root, &f, "stem", &models, top, Column::Typ, &corner, &c_comp_of, &load, &r, cache).unwrap();
        let names: Vec<&str> = staged.jobs.iter().map(|j| j.name.as_str()).collect();
        assert_eq!(names, [
            "playback_tt_stem_gpio_strong_rise_staged",
            "playback_tt_stem_gpio_strong_rise_ramp",
            "playback_tt_stem_gpio_strong_rise_unscheduled",
            "playback_tt_stem_gpio_strong_fall_staged",
            "playback_tt_stem_gpio_strong_fall_ramp",
            "playback_tt_stem_gpio_strong_fall_unscheduled",
        ]);
        assert_eq!(played_kind(top), STAGED);
        assert_eq!(behavioural_result_name("tt", "stem", top, &r[1], played_kind(top)), names[3]);

        // each stage a source of its own side, the clamps once
        let deck = &staged.jobs[3].deck;
        assert!(deck.contains("* stage gpio_strong_up, Fall_on_dly 2e-10 s\nVKU1 KU1 0 PWL(0e0 "), "{deck}");
        assert!(deck.contains("* stage gpio_strong_down, Fall_on_dly 0e0 s\nVKD2 KD2 0 PWL("), "{deck}");
        assert!(!deck.contains("VKD1") && !deck.contains("VKU2"));
        assert_eq!(deck.matches("BPC PAD VIO").count(), 1);

        // the top level alone is the deck of the same model without its schedule
        let mut plain = top.clone();
        plain.driver_schedule.clear();
        let alone = behavioural_jobs(root, &f, "stem", &plain, Column::Typ, &corner, 2e-12, &load, &r, cache).unwrap();
        assert_eq!(alone.jobs[0].name, "playback_tt_stem_gpio_strong_rise_waveform");
        assert_eq!(staged.jobs[2].deck, alone.jobs[0].deck);
        assert_eq!(staged.jobs[1].deck, alone.jobs[1].deck);
        assert_eq!(staged.jobs[2].points, alone.jobs[0].points);

        // a staged model has no pair job, and its stages are not played alone
        let mut three = top.clone();
        three.falling_waveforms.push(three.falling_waveforms[1].clone());
        assert!(!has_pair(&three, false));
        three.driver_schedule.clear();
        assert!(has_pair(&three, false));
        let Err(error) = behavioural_jobs(root, &f, "stem", top, Column::Typ, &corner, 2e-12, &load, &r, cache) else { panic!("a staged model played alone") };
        let message = format!("{error:#}");
        assert!(message.contains("staged"), "{message}");
    }

    fn rc_run(far: &str, delay: f64, tau: f64, rising: bool, settled: bool) -> Vectors {
        use crate::spice::session::Vector;
        let time: Vec<f64> = (0..=4000).map(|k| k as f64 * 50e-12).collect();
        let end = if settled { 1.0 } else { 0.9 };
        let values: Vec<f64> = time
            .iter()
            .map(|&t| {
                let x = if t < out_reference() + delay { 0.0 } else { 1.0 - (-(t - out_reference() - delay) / tau).exp() };
                let x = if settled { x } else { x.min(end * (t / time[time.len() - 1])) };
                if rising { 0.2 + 3.0 * x } else { 3.2 - 3.0 * x }
            })
            .collect();
        Vectors { vectors: vec![("time".into(), Vector::Real(time)), (far.into(), Vector::Real(values))] }
    }

    // receiver thresholds outside every test swing
    const BEYOND_SWING: (f64, f64) = (-1.0, 5.0);

    /// The midway threshold, the edge and the transistor's crossing time
    fn spice_crossing(settled: &Vectors, fast: &Vectors, far: &str) -> Result<(f64, Direction, f64)> {
        let edge = far_edge(settled, fast, far)?;
        let midway = *compare(settled, fast, fast, far, BEYOND_SWING)?.midway();
        Ok((midway.level, edge.direction, midway.spice))
    }

    #[test]
    fn crossing_of_an_rc_edge_is_its_delay_plus_ln2_tau() {
        // 1 ns delay, tau 2 ns: 50% at 1 + 1.386 ns from OUT's 50% time
        let spice = rc_run("far_1", 1e-9, 2e-9, true, true);
        let (threshold, direction, t) = spice_crossing(&settled(&spice), &spice, "far_1").unwrap();
        assert!((threshold - 1.7).abs() < 1e-6 && direction == Direction::Rising);
        assert!((t - (1e-9 + 2e-9 * std::f64::consts::LN_2)).abs() < 2e-12, "{t}");
        let falling = rc_run("far_1", 1e-9, 2e-9, false, true);
        let (_, direction, t_fall) = spice_crossing(&settled(&falling), &falling, "far_1").unwrap();
        assert!(direction == Direction::Falling && (t_fall - t).abs() < 2e-12);
    }

    #[test]
    fn ratio_of_a_late_model_just_past_its_bound() {
        // t_spice 2.386 ns allows 119.3 ps; the model is 110 ps and 130 ps late
        let spice = rc_run("far_1", 1e-9, 2e-9, true, true);
        let inside = compare(&settled(&spice), &spice, &rc_run("far_1", 1.11e-9, 2e-9, true, true), "far_1", BEYOND_SWING).unwrap();
        let outside = compare(&settled(&spice), &spice, &rc_run("far_1", 1.13e-9, 2e-9, true, true), "far_1", BEYOND_SWING).unwrap();
        assert!(inside.ratio() < 1.0 && outside.ratio() > 1.0, "{} {}", inside.ratio(), outside.ratio());
        let early = compare(&settled(&spice), &spice, &rc_run("far_1", 0.87e-9, 2e-9, true, true), "far_1", BEYOND_SWING).unwrap();
        assert!(early.ratio() > 1.0 && early.midway().model < early.midway().spice);
    }

    #[test]
    fn a_model_that_never_crosses_or_a_garbled_final_level_fails() {
        assert!(spice_crossing(&rc_run("far_1", 1e-9, 2e-9, true, false), &spice_fast(), "far_1").is_err(), "a final level of many values");
        let spice = rc_run("far_1", 1e-9, 2e-9, true, true);
        let stuck = rc_run("far_1", 1e-9, 2e-9, false, true);
        assert!(compare(&settled(&spice), &spice, &stuck, "far_1", BEYOND_SWING).is_err(), "a falling model never crosses the rising threshold");
        assert!(compare(&settled(&spice), &spice, &spice, "far_2", BEYOND_SWING).is_err(), "missing far-end vector");
    }

    fn spice_fast() -> Vectors {
        rc_run("far_1", 1e-9, 2e-9, true, true)
    }

    /// The first `count` samples of a run, as a fast run of that length.
    fn cut(vectors: &Vectors, count: usize) -> Vectors {
        use crate::spice::session::Vector;
        let vectors = vectors
            .vectors
            .iter()
            .map(|(name, v)| match v {
                Vector::Real(x) => (name.clone(), Vector::Real(x[..count].to_vec())),
                other => (name.clone(), other.clone()),
            })
            .collect();
        Vectors { vectors }
    }

    /// The last sample of each vector, as an operating point gives it.
    fn settled(vectors: &Vectors) -> Vectors {
        use crate::spice::session::Vector;
        let vectors = vectors
            .vectors
            .iter()
            .filter(|(name, _)| name != "time")
            .map(|(name, v)| match v {
                Vector::Real(x) => (name.clone(), Vector::Real(vec![*x.last().unwrap()])),
                other => (name.clone(), other.clone()),
            })
            .collect();
        Vectors { vectors }
    }

    #[test]
    fn threshold_joins_the_fast_start_and_the_final_level() {
        // a run from 0.2 V to 3.2 V, a fast run of its first 20 ns
        let full = rc_run("far_1", 1e-9, 2e-9, true, true);
        let fast = cut(&full, 401);
        let (threshold, _, t) = spice_crossing(&settled(&full), &fast, "far_1").unwrap();
        assert!((threshold - 1.7).abs() < 1e-6);
        assert!((t - (1e-9 + 2e-9 * std::f64::consts::LN_2)).abs() < 2e-12, "{t}");

        // the final level sets it, in either sense: a final level of 2.2 V moves it to 1.2 V
        let mut low = settled(&full);
        if let crate::spice::session::Vector::Real(x) = &mut low.vectors[0].1 {
            x[0] = 2.2;
        }
        assert!((spice_crossing(&low, &fast, "far_1").unwrap().0 - 1.2).abs() < 1e-6);
        let falling = rc_run("far_1", 1e-9, 2e-9, false, true);
        let (threshold, direction, _) = spice_crossing(&settled(&falling), &cut(&falling, 401), "far_1").unwrap();
        assert!((threshold - 1.7).abs() < 1e-6 && direction == Direction::Falling);

        // a fast run that ends before the crossing, and a final level of two values, fail
        assert!(spice_crossing(&settled(&full), &cut(&full, 30), "far_1").is_err());
        assert!(spice_crossing(&cut(&full, 2), &fast, "far_1").is_err());
    }

    // ---------------------------------------------------------------------------
    // Three thresholds
    // ---------------------------------------------------------------------------

    /// From OUT's 50% time to a share of an RC edge of 1 ns delay and 2 ns tau
    fn rc_time(share: f64) -> f64 {
        1e-9 - 2e-9 * (1.0 - share).ln()
    }

    fn near(value: f64, expected: f64, tolerance: f64) -> bool {
        (value - expected).abs() <= tolerance
    }

    #[test]
    fn vinl_and_vinh_inside_the_swing_add_two_crossings() {
        // 0.8 V and 2.6 V lie at 20% and 80% of the swing from 0.2 V to 3.2 V
        let rising = rc_run("far_1", 1e-9, 2e-9, true, true);
        let c = compare(&settled(&rising), &rising, &rising, "far_1", (0.8, 2.6)).unwrap();
        let names: Vec<Threshold> = c.timed.iter().map(|t| t.threshold).collect();
        assert_eq!(names, [Threshold::Midway, Threshold::Vinl, Threshold::Vinh]);
        assert!(c.skipped.is_empty());
        for (timed, share) in c.timed.iter().zip([0.5, 0.2, 0.8]) {
            assert!(near(timed.spice, rc_time(share), 1e-12), "{timed:?}");
            assert!(timed.model == timed.spice && timed.ratio == 0.0);
        }

        // a falling edge passes Vinh at 20% and Vinl at 80% of its swing
        let falling = rc_run("far_1", 1e-9, 2e-9, false, true);
        let c = compare(&settled(&falling), &falling, &falling, "far_1", (0.8, 2.6)).unwrap();
        assert_eq!((c.timed[1].threshold, c.timed[2].threshold), (Threshold::Vinl, Threshold::Vinh));
        assert!(near(c.timed[1].spice, rc_time(0.8), 1e-12) && near(c.timed[2].spice, rc_time(0.2), 1e-12), "{c:?}");
    }

    #[test]
    fn a_receiver_threshold_outside_the_swing_is_skipped() {
        let spice = rc_run("far_1", 1e-9, 2e-9, true, true);
        let above = compare(&settled(&spice), &spice, &spice, "far_1", (0.8, 3.5)).unwrap();
        assert_eq!(above.timed.iter().map(|t| t.threshold).collect::<Vec<_>>(), [Threshold::Midway, Threshold::Vinl]);
        assert_eq!(above.skipped, [(Threshold::Vinh, 3.5)]);

        // the first sample itself is not crossed
        let at_start = compare(&settled(&spice), &spice, &spice, "far_1", (0.2, 2.6)).unwrap();
        assert_eq!(at_start.skipped, [(Threshold::Vinl, 0.2)]);
        assert_eq!(at_start.timed.len(), 2);
    }

    /// A rising model from 0.2 V to 3.2 V that passes 0.8 V, 1.7 V and 2.6 V
    /// at the RC edge's times plus the given errors, on a 1 ps grid.
    fn shifted_model(errors: [f64; 3]) -> Vectors {
        use crate::spice::session::Vector;
        let at = |share: f64, error: f64| out_reference() + rc_time(share) + error;
        let table = [
            (0.0, 0.2),
            (out_reference() + 0.5e-9, 0.2),
            (at(0.2, errors[1]), 0.8),
            (at(0.5, errors[0]), 1.7),
            (at(0.8, errors[2]), 2.6),
            (out_reference() + 10e-9, 3.2),
            (16e-9, 3.2),
        ];
        let time: Vec<f64> = (0..=15_000).map(|k| k as f64 * 1e-12).collect();
        let values = time.iter().map(|&t| crate::ibis::interp::pwl(&table, t).unwrap()).collect();
        Vectors { vectors: vec![("time".into(), Vector::Real(time)), ("far_1".into(), Vector::Real(values))] }
    }

    #[test]
    fn the_worst_threshold_sets_the_ratio() {
        // ratios in midway, Vinl, Vinh order, some early and some late
        let spice = rc_run("far_1", 1e-9, 2e-9, true, true);
        for (ratios, worst) in [
            ([1.4, -0.6, 0.9], Threshold::Midway),
            ([0.6, -1.4, -0.9], Threshold::Vinl),
            ([-0.9, 0.6, 1.4], Threshold::Vinh),
        ] {
            let errors = [0, 1, 2].map(|k| ratios[k] * 0.05 * rc_time([0.5, 0.2, 0.8][k]));
            let c = compare(&settled(&spice), &spice, &shifted_model(errors), "far_1", (0.8, 2.6)).unwrap();
            for (timed, ratio) in c.timed.iter().zip(ratios) {
                assert!(near(timed.ratio, f64::abs(ratio), 0.02), "{timed:?} against {ratio}");
            }
            assert_eq!(c.worst().threshold, worst, "{c:?}");
            assert!(near(c.ratio(), 1.4, 0.02), "{c:?}");
        }
    }

    #[test]
    fn a_model_without_vinl_or_vinh_fails() {
        let text = include_str!("../../tests/cases/ibis/c_comp_corners.ibs");
        let mut model = crate::ibis::parser::parse(text).unwrap().models[0].clone();
        (model.vinl, model.vinh) = (None, Some(2.0));
        assert!(format!("{:#}", receiver_levels(&model).unwrap_err()).contains("no Vinl"));
        (model.vinl, model.vinh) = (Some(0.8), None);
        assert!(format!("{:#}", receiver_levels(&model).unwrap_err()).contains("no Vinh"));
        (model.vinl, model.vinh) = (Some(0.8), Some(2.0));
        assert_eq!(receiver_levels(&model).unwrap(), (0.8, 2.0));
    }

    // ---------------------------------------------------------------------------
    // Edge shape
    // ---------------------------------------------------------------------------

    #[test]
    fn slew_ratio_of_slower_and_faster_rc_models() {
        // 20 to 80% in 2 ln 4 ns allows 138.6 ps; the delay does not count
        for rising in [true, false] {
            let spice = rc_run("far_1", 1e-9, 2e-9, rising, true);
            let ratio = |delay: f64, tau: f64| shape(&settled(&spice), &spice, &rc_run("far_1", delay, tau, rising, true), "far_1", 3.3).unwrap();
            let same = ratio(1.3e-9, 2e-9);
            assert!(near(same.spice_transition, 2e-9 * 4.0_f64.ln(), 1e-12), "{same:?}");
            assert!(same.slew_ratio < 0.01, "{same:?}");
            let (slower, faster) = (ratio(1e-9, 2.08e-9), ratio(1e-9, 1.92e-9));
            assert!(near(slower.slew_ratio, 0.8, 0.01) && near(faster.slew_ratio, 0.8, 0.01), "{slower:?} {faster:?}");
            assert!(slower.model_transition > slower.spice_transition && faster.model_transition < faster.spice_transition);
            assert!(ratio(1e-9, 2.12e-9).slew_ratio > 1.0 && ratio(1e-9, 1.88e-9).slew_ratio > 1.0);
        }
    }

    /// An edge from 0.2 V to 3.2 V that peaks `peak` beyond 3.2 V at 2 ns
    /// from OUT's 50% time and settles at 3 ns, or its mirror.
    fn overshooting_run(peak: f64, rising: bool) -> Vectors {
        use crate::spice::session::Vector;
        let table = [
            (0.0, 0.0),
            (out_reference() + 1e-9, 0.0),
            (out_reference() + 2e-9, 1.0 + peak / 3.0),
            (out_reference() + 3e-9, 1.0),
            (201e-9, 1.0),
        ];
        let time: Vec<f64> = (0..=4000).map(|k| k as f64 * 50e-12).collect();
        let values = time
            .iter()
            .map(|&t| {
                let x = crate::ibis::interp::pwl(&table, t).unwrap();
                if rising { 0.2 + 3.0 * x } else { 3.2 - 3.0 * x }
            })
            .collect();
        Vectors { vectors: vec![("time".into(), Vector::Real(time)), ("far_1".into(), Vector::Real(values))] }
    }

    #[test]
    fn overshoot_error_of_more_and_less_overshoot() {
        // 0.2 V apart on a Vio of 3.3 V
        for rising in [true, false] {
            let run = |peak: f64| overshooting_run(peak, rising);
            let error = |spice: &Vectors, model: &Vectors| shape(&settled(spice), spice, model, "far_1", 3.3).unwrap();
            let more = error(&run(0.3), &run(0.5));
            assert!(near(more.spice_overshoot, 0.3, 1e-9) && near(more.model_overshoot, 0.5, 1e-9), "{more:?}");
            let less = error(&run(0.3), &run(0.1));
            let reverse = error(&run(0.5), &run(0.3));
            for shape in [more, less, reverse] {
                assert!(near(shape.overshoot_error_pct, 0.2 / 3.3 * 100.0, 1e-6), "{shape:?}");
            }

            // an RC edge does not overshoot
            let rc = rc_run("far_1", 1e-9, 2e-9, rising, true);
            let flat = error(&rc, &run(0.3));
            assert_eq!(flat.spice_overshoot, 0.0);
            assert!(near(flat.overshoot_error_pct, 0.3 / 3.3 * 100.0, 1e-6), "{flat:?}");
        }
    }

    #[test]
    fn a_garbled_model_run_fails() {
        use crate::spice::session::Vector;
        let spice = rc_run("far_1", 1e-9, 2e-9, true, true);
        let garble = |change: &dyn Fn(&mut Vec<f64>, &mut Vec<f64>)| {
            let mut model = rc_run("far_1", 1e-9, 2e-9, true, true);
            let [(_, Vector::Real(time)), (_, Vector::Real(values))] = model.vectors.as_mut_slice() else { unreachable!() };
            change(time, values);
            model
        };
        let not_a_number = garble(&|_, values| values[2000] = f64::NAN);
        let empty = garble(&|time, values| {
            time.clear();
            values.clear();
        });
        let backwards = garble(&|time, _| time.swap(10, 11));
        for model in [not_a_number, empty, backwards] {
            assert!(compare(&settled(&spice), &spice, &model, "far_1", (0.8, 2.6)).is_err());
            assert!(shape(&settled(&spice), &spice, &model, "far_1", 3.3).is_err());
        }

        // and a garbled transistor run
        let empty_fast = cut(&spice, 0);
        assert!(compare(&settled(&spice), &empty_fast, &spice, "far_1", (0.8, 2.6)).is_err());
        assert!(shape(&settled(&spice), &empty_fast, &spice, "far_1", 3.3).is_err());
    }
}
