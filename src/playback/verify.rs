// ---------------------------------------------------------------------------
// verify.rs : written file against the transistor pad at one corner
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use super::figures::{self, ccomp_from_ramp, iv_error_pct, iv_local_error_pct, percent_error, worst};
use super::interp::pwl;
use super::crossing;
use super::nets::{self, NetsFile};
use super::timing;
use crate::config::{Kit, PackageValues, expand};
use crate::ibis::model::{Column, IbisFile, IvTable, Model, ModelType};
use crate::ibis::{parser, rules};
use crate::pad::bench::{OUT_DC, OUT_PULSE, analysis, bias_deck, pad_source_load, ramp_point};
use crate::pad::corners::{self, Corner};
use crate::pad::modes;
use crate::pad::netlist::{self, OutOfBin};
use crate::spice::session::Point;
use crate::spice::worker::{self, Job, JobResult};

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

const OFFSET: f64 = 0.005;
const STEP: f64 = 0.01;
const SPAN: f64 = 7.2;
const TABLE_LOW: f64 = -3.6;
const RAMP_DELAY: f64 = 10e-9;
const RAMP_TIME: f64 = 1e-6;
const RAMP_HOLD: f64 = 20e-6;
const RAMP_MAX_STEP: f64 = 10e-9;
const LOCAL_FLOOR: f64 = 0.01;
const SETTLE_SHARE: f64 = 0.001;

pub struct Options {
    pub root: PathBuf,
    pub corner: String,
    pub ibs: PathBuf,
    pub spec: PathBuf,
    pub kit: PathBuf,
    pub package: PathBuf,
    pub nets: PathBuf,
    pub net_choice: String,
    pub workers: usize,
}

fn environment(name: &str) -> Result<String> {
    std::env::var(name).map_err(|_| anyhow!("{name} is not set: verify runs as the playback bench of signoff"))
}

// ---------------------------------------------------------------------------
// File columns and model lines
// ---------------------------------------------------------------------------

/// The column of the file that holds a corner, from its [Source] lines.
pub fn column_of(file: &IbisFile, corner: &str) -> Result<Column> {
    let source = file.source.as_deref().ok_or_else(|| anyhow!("the file has no [Source]"))?;
    for line in source.lines() {
        for column in Column::ALL {
            let head = format!("Column {}: corner {} (", column.name(), corner);
            if line.trim().starts_with(&head) {
                return Ok(column);
            }
        }
    }
    bail!("the file's [Source] names no column for corner {corner}")
}

/// The model files that [Source] lists for a corner.
pub fn source_model_files(file: &IbisFile, corner: &str) -> Result<Vec<PathBuf>> {
    let source = file.source.as_deref().ok_or_else(|| anyhow!("the file has no [Source]"))?;
    let head = format!("model {corner}: ");
    let files: Vec<PathBuf> = source
        .lines()
        .filter_map(|l| l.trim().strip_prefix(&head))
        .filter_map(|l| l.trim().strip_prefix(".include "))
        .map(|p| PathBuf::from(expand(p.trim())))
        .collect();
    if files.is_empty() {
        bail!("the file's [Source] lists no model lines for corner {corner}");
    }
    Ok(files)
}

/// Fails when the model files of [Source] differ from the header's.
pub fn compare_model_files(file: &IbisFile, corner: &str, header: &str, header_folder: &Path) -> Result<()> {
    let source = corners::canonical(&source_model_files(file, corner)?)?;
    let handed = corners::canonical(&corners::included_files(header, header_folder))?;
    if source != handed {
        let only_source: Vec<String> =
            source.iter().filter(|p| !handed.contains(p)).map(|p| p.display().to_string()).collect();
        let only_header: Vec<String> =
            handed.iter().filter(|p| !source.contains(p)).map(|p| p.display().to_string()).collect();
        bail!(
            "model lines of corner {corner} differ from the bench header: file only [{}], header only [{}]",
            only_source.join(", "),
            only_header.join(", ")
        );
    }
    Ok(())
}

/// The C_comp of a corner: the column its fixed comment line names.
pub fn ccomp_of(model: &Model, corner: &str) -> Result<f64> {
    let names = model
        .c_comp_corners
        .as_ref()
        .ok_or_else(|| anyhow!("model {} has no C_comp corner line", model.name))?;
    let column = if names.typ == corner {
        Column::Typ
    } else if names.min.as_deref() == Some(corner) {
        Column::Min
    } else if names.max.as_deref() == Some(corner) {
        Column::Max
    } else {
        bail!("the C_comp corner line of {} names no column for {corner}", model.name);
    };
    model.c_comp.column(column).ok_or_else(|| anyhow!("C_comp of {} is NA in the {corner} column", model.name))
}

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

fn points(root: &Path, mode: &modes::Mode, corner: &Corner) -> Result<Vec<Point>> {
    let start = ((corner.vio - SPAN) / STEP).round() * STEP + OFFSET;
    let stop = SPAN - OFFSET;
    let sweep = analysis(
        root,
        "iv_sweep.sp",
        &[("start", format!("{start:.4}")), ("stop", format!("{stop:.4}")), ("step", format!("{STEP}"))],
    )?;
    let mut points = modes::state_sweeps(mode, corner.vcore, &sweep);
    if mode.model_type == ModelType::Input {
        points.retain(|p| p.label.ends_with("/off"));
    }
    points.push(ramp_point(root, mode, corner, RAMP_MAX_STEP, RAMP_DELAY + RAMP_TIME + RAMP_HOLD)?);
    Ok(points)
}

fn ramp_source(corner: &Corner) -> String {
    format!(
        "DC 0 PWL(0 0 {:e} 0 {:e} {} {:e} {})",
        RAMP_DELAY,
        RAMP_DELAY + RAMP_TIME,
        corner.vio,
        RAMP_DELAY + RAMP_TIME + RAMP_HOLD,
        corner.vio
    )
}

// ---------------------------------------------------------------------------
// Figures of one model
// ---------------------------------------------------------------------------

pub struct Spice {
    pub voltage: Vec<f64>,
    pub low: Vec<f64>,
    pub high: Vec<f64>,
    pub off: Vec<f64>,
}

fn sweep(result: &JobResult, label: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let vectors = result.by_label(label)?;
    let voltage = vectors.real("v-sweep")?.to_vec();
    let current: Vec<f64> = vectors.real("vpad#branch")?.iter().map(|&b| figures::into_pad(b)).collect();
    Ok((voltage, current))
}

pub fn column(table: &Option<IvTable>, column: Column, name: &str, model: &str) -> Result<Vec<(f64, f64)>> {
    let table = table.as_ref().ok_or_else(|| anyhow!("model {model} has no {name}"))?;
    let rows = table.column(column);
    if rows.len() < 2 {
        bail!("{name} of {model} has no {} column", column.name());
    }
    Ok(rows)
}

/// The table extended to `low` and `high` at its end values, as ngspice's
/// pwl() holds them in playback, so that a table short of the swept range
/// is judged on its values.
pub fn held(table: &[(f64, f64)], low: f64, high: f64) -> Vec<(f64, f64)> {
    let mut out = table.to_vec();
    if let (Some(&first), Some(&last)) = (table.first(), table.last()) {
        if low < first.0 {
            out.insert(0, (low, first.1));
        }
        if high > last.0 {
            out.push((high, last.1));
        }
    }
    out
}

pub struct ModelFigures {
    pub iv_error_pct: Vec<(String, f64)>,
    pub iv_local_error_pct: Vec<(String, f64)>,
}

/// iv_error_pct for each table and iv_local_error_pct for each state.
pub fn model_figures(model: &Model, col: Column, vio: f64, spice: &Spice) -> Result<ModelFigures> {
    let name = &model.name;
    let pulldown = column(&model.pulldown, col, "[Pulldown]", name)?;
    let pullup = column(&model.pullup, col, "[Pullup]", name)?;
    let gnd = column(&model.gnd_clamp, col, "[GND Clamp]", name)?;
    let power = column(&model.power_clamp, col, "[POWER Clamp]", name)?;

    let inside = |v: f64| v >= TABLE_LOW && v <= SPAN;
    let mut pd_points = Vec::new();
    let mut pu_points = Vec::new();
    let mut gnd_points = Vec::new();
    let mut power_points = Vec::new();
    for k in 0..spice.voltage.len() {
        let v = spice.voltage[k];
        if inside(v) {
            pd_points.push((v, spice.low[k] - spice.off[k]));
            gnd_points.push((v, if v <= vio { spice.off[k] } else { 0.0 }));
        }
        if inside(vio - v) {
            pu_points.push((vio - v, spice.high[k] - spice.off[k]));
            power_points.push((vio - v, if v > vio { spice.off[k] } else { 0.0 }));
        }
    }
    pu_points.reverse();
    power_points.reverse();
    let span = |points: &[(f64, f64)]| {
        (points.first().map(|p| p.0).unwrap_or(TABLE_LOW), points.last().map(|p| p.0).unwrap_or(SPAN))
    };
    let (low, high) = span(&pd_points);
    let pulldown = held(&pulldown, low - 1.0, high + 1.0);
    let gnd = held(&gnd, low - 1.0, high + 1.0);
    let (low, high) = span(&pu_points);
    let pullup = held(&pullup, low - 1.0, high + 1.0);
    let power = held(&power, low - 1.0, high + 1.0);
    let iv = vec![
        (format!("{name}/pulldown"), iv_error_pct(&pulldown, &pd_points)?),
        (format!("{name}/pullup"), iv_error_pct(&pullup, &pu_points)?),
        (format!("{name}/gnd_clamp"), iv_error_pct(&gnd, &gnd_points)?),
        (format!("{name}/power_clamp"), iv_error_pct(&power, &power_points)?),
    ];

    // summed tables as the playback evaluates them
    let window: Vec<usize> = (0..spice.voltage.len())
        .filter(|&k| spice.voltage[k] >= -1.0 && spice.voltage[k] <= vio + 1.0)
        .collect();
    let driver_peak = |current: &[f64]| -> f64 {
        (0..spice.voltage.len())
            .filter(|&k| spice.voltage[k] >= 0.0 && spice.voltage[k] <= vio)
            .map(|k| (current[k] - spice.off[k]).abs())
            .fold(0.0, f64::max)
    };
    let pd_peak = driver_peak(&spice.low);
    let pu_peak = driver_peak(&spice.high);
    let mut local = Vec::new();
    for (state, current, floor) in [
        ("low", &spice.low, LOCAL_FLOOR * pd_peak),
        ("high", &spice.high, LOCAL_FLOOR * pu_peak),
        ("off", &spice.off, LOCAL_FLOOR * pd_peak.min(pu_peak)),
    ] {
        let mut model_points = Vec::new();
        let mut spice_points = Vec::new();
        for &k in &window {
            let v = spice.voltage[k];
            let mut total = pwl(&gnd, v)? + pwl(&power, vio - v)?;
            if state == "low" {
                total += pwl(&pulldown, v)?;
            }
            if state == "high" {
                total += pwl(&pullup, vio - v)?;
            }
            model_points.push((v, total));
            spice_points.push((v, current[k]));
        }
        local.push((format!("{name}/{state}"), iv_local_error_pct(&model_points, &spice_points, floor)?));
    }
    Ok(ModelFigures { iv_error_pct: iv, iv_local_error_pct: local })
}

/// iv_error_pct of the clamp tables and iv_local_error_pct of the pad,
/// for an input whose floor is 1% of the driver-off peak from -1 V to
/// Vio + 1 V.
pub fn input_figures(model: &Model, col: Column, vio: f64, spice: &Spice) -> Result<ModelFigures> {
    let name = &model.name;
    let gnd = column(&model.gnd_clamp, col, "[GND Clamp]", name)?;
    let power = column(&model.power_clamp, col, "[POWER Clamp]", name)?;
    let mut gnd_points = Vec::new();
    let mut power_points = Vec::new();
    for k in 0..spice.voltage.len() {
        let v = spice.voltage[k];
        if v >= TABLE_LOW && v <= SPAN {
            gnd_points.push((v, if v <= vio { spice.off[k] } else { 0.0 }));
        }
        if vio - v >= TABLE_LOW && vio - v <= SPAN {
            power_points.push((vio - v, if v > vio { spice.off[k] } else { 0.0 }));
        }
    }
    power_points.reverse();
    let (low, high) = (gnd_points.first().map(|p| p.0).unwrap_or(TABLE_LOW), gnd_points.last().map(|p| p.0).unwrap_or(SPAN));
    let gnd = held(&gnd, low - 1.0, high + 1.0);
    let (low, high) = (power_points.first().map(|p| p.0).unwrap_or(TABLE_LOW), power_points.last().map(|p| p.0).unwrap_or(SPAN));
    let power = held(&power, low - 1.0, high + 1.0);
    let iv = vec![
        (format!("{name}/gnd_clamp"), iv_error_pct(&gnd, &gnd_points)?),
        (format!("{name}/power_clamp"), iv_error_pct(&power, &power_points)?),
    ];
    let window: Vec<usize> = (0..spice.voltage.len())
        .filter(|&k| spice.voltage[k] >= -1.0 && spice.voltage[k] <= vio + 1.0)
        .collect();
    let peak = window.iter().map(|&k| spice.off[k].abs()).fold(0.0, f64::max);
    let mut model_points = Vec::new();
    let mut spice_points = Vec::new();
    for &k in &window {
        let v = spice.voltage[k];
        model_points.push((v, pwl(&gnd, v)? + pwl(&power, vio - v)?));
        spice_points.push((v, spice.off[k]));
    }
    let local = vec![(format!("{name}/off"), iv_local_error_pct(&model_points, &spice_points, LOCAL_FLOOR * peak)?)];
    Ok(ModelFigures { iv_error_pct: iv, iv_local_error_pct: local })
}

/// C_comp by the slow ramp, less the driver-off DC current.
fn ramp_ccomp(result: &JobResult, label: &str, spice: &Spice, vio: f64) -> Result<f64> {
    let vectors = result.by_label(label)?;
    let time = vectors.real("time")?.to_vec();
    let pad = vectors.real("v(pad)")?.to_vec();
    let current: Vec<f64> = vectors.real("vpad#branch")?.iter().map(|&b| figures::into_pad(b)).collect();
    let dc: Vec<(f64, f64)> = spice.voltage.iter().copied().zip(spice.off.iter().copied()).collect();
    let dc_current = |v: f64| -> Result<f64> {
        if v < dc[0].0 {
            bail!("ramp voltage {v} V below the driver-off sweep");
        }
        pwl(&dc, v)
    };
    let c_comp = ccomp_from_ramp(&time, &pad, &current, dc_current, vio)?;

    // settle check on the last sample
    let last = *current.last().ok_or_else(|| anyhow!("ramp returned no sample"))?;
    let ramp_current = c_comp * vio / RAMP_TIME;
    let end_dc = pwl(&dc, *pad.last().unwrap())?;
    if (last - end_dc).abs() > SETTLE_SHARE * ramp_current {
        bail!(
            "the C_comp ramp has not settled: last current {last:e} A against {end_dc:e} A DC (bound {:e} A)",
            SETTLE_SHARE * ramp_current
        );
    }
    Ok(c_comp)
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

pub fn verify(options: &Options) -> Result<()> {
    let header_path = PathBuf::from(environment("SIGNOFF_HEADER")?);
    let netlist_path = PathBuf::from(environment("SIGNOFF_NETLIST")?);
    let folder = PathBuf::from(environment("SIGNOFF_DIR")?);
    if let Ok(handed) = std::env::var("SIGNOFF_CORNER") {
        if handed != options.corner {
            bail!("--corner {} differs from the bench corner {handed}", options.corner);
        }
    }
    let corner_table = corners::read_corners(&options.spec)?;
    let corner = corners::find(&corner_table, &options.corner)?.clone();
    let kit = Kit::read(&options.kit)?;

    // the file, read back by the parser
    let text = std::fs::read_to_string(&options.ibs).with_context(|| format!("{} is missing", options.ibs.display()))?;
    let file = parser::parse(&text).map_err(|e| anyhow!("{}: {e}", options.ibs.display()))?;
    let file_name = options.ibs.file_name().map(|n| n.to_string_lossy().to_string());
    let failures = rules::check(&file, file_name.as_deref());
    if !failures.is_empty() {
        bail!(
            "{} breaks the rule check: {}",
            options.ibs.display(),
            failures.iter().map(|f| f.to_string()).collect::<Vec<_>>().join("; ")
        );
    }
    let col = column_of(&file, &corner.name)?;

    // model lines of the bench header
    let header = std::fs::read_to_string(&header_path).with_context(|| format!("header {} is missing", header_path.display()))?;
    compare_model_files(&file, &corner.name, &header, header_path.parent().unwrap_or(Path::new(".")))?;

    // the bench netlist, prepared as for the model run
    let fet_files: Vec<PathBuf> = corners::included_files(&header, header_path.parent().unwrap_or(Path::new(".")))
        .into_iter()
        .filter(|p| p.file_name().is_some_and(|n| n.to_string_lossy().starts_with("models_fet")))
        .collect();
    let bins = netlist::bins_from_files(&fet_files)?;
    let prepared = folder.join("netlist.spice");
    netlist::prepare_file(&netlist_path, &prepared, &kit.cell, &bins, OutOfBin::Substitute)?;
    let deck = bias_deck(&options.root, &header, &prepared, &kit.cell, &corner, OUT_DC, &pad_source_load(&ramp_source(&corner)))?;

    // nets behind the corner's package, which comes from the package values, never from the file
    let net_file = NetsFile::read(&options.root.join(&options.nets))?;
    let package = PackageValues::at_corner(&options.root.join(&options.package), &corner.name)?;
    let load = nets::load_text(&net_file, package, corner.vio)?;
    let net_deck = bias_deck(&options.root, &header, &prepared, &kit.cell, &corner, OUT_PULSE, &load)?;

    // one DC job a model, one net job for the corner, and the behavioural jobs
    let cache = options.root.join("build/cache");
    let mut jobs = Vec::new();
    let mut net_runs = Vec::new();
    let mut net_points = Vec::new();
    let mut net_modes = Vec::new();
    let mut patched = Vec::new();
    for model in &file.models {
        let mode = modes::find(&model.name)?;
        let input = mode.model_type == ModelType::Input;
        jobs.push(Job {
            name: format!("verify_{}_{}", corner.name, mode.name),
            corner: corner.name.clone(),
            modes: vec![mode.name.to_string()],
            deck: deck.clone(),
            cache: cache.clone(),
            points: points(&options.root, &mode, &corner)?,
        });
        let chosen = net_file.select(&options.net_choice, input)?;
        let runs = timing::runs(&net_file, &chosen, package, input)?;
        net_points.extend(timing::transistor_points(&options.root, &net_file, &mode, &corner, &runs)?);
        net_modes.push(mode.name.to_string());
        let c_comp = ccomp_of(model, &corner.name)?;
        let behavioural = timing::behavioural_jobs(&options.root, &net_file, model, col, &corner, c_comp, &load, &runs, &cache)?;
        patched.push((model.name.clone(), behavioural.patched_rows));
        jobs.extend(behavioural.jobs);
        net_runs.push(runs);
    }

    // one loaded transistor pad for every model and net of the corner
    jobs.push(Job {
        name: format!("verify_{}_nets", corner.name),
        corner: corner.name.clone(),
        modes: net_modes,
        deck: net_deck,
        cache: cache.clone(),
        points: net_points,
    });
    let results = worker::run_jobs(jobs, &folder.join("runs"), options.workers)?;
    let result = |name: &str| results.iter().find(|r| r.job.name == name).ok_or_else(|| timing::no_result(name));

    let kit_ccomp = kit.pad_capacitance(&corner.name)?;

    let mut iv = Vec::new();
    let mut local = Vec::new();
    let mut ccomp = Vec::new();
    let mut kit_error = Vec::new();
    for model in &file.models {
        let name = &model.name;
        let result = result(&format!("verify_{}_{}", corner.name, name))?;
        let (voltage, off) = sweep(&result, &format!("{name}/off"))?;
        let (low, high) = if model.model_type == ModelType::Input {
            (off.clone(), off.clone())
        } else {
            let (v_low, low) = sweep(&result, &format!("{name}/low"))?;
            let (v_high, high) = sweep(&result, &format!("{name}/high"))?;
            if v_low != voltage || v_high != voltage {
                bail!("model {name}: the three sweeps differ in voltage");
            }
            (low, high)
        };
        let spice = Spice { voltage, low, high, off };
        let f = if model.model_type == ModelType::Input {
            input_figures(model, col, corner.vio, &spice)?
        } else {
            model_figures(model, col, corner.vio, &spice)?
        };
        iv.extend(f.iv_error_pct);
        local.extend(f.iv_local_error_pct);

        let file_ccomp = ccomp_of(model, &corner.name)?;
        let ramp = ramp_ccomp(&result, &format!("{name}/ramp"), &spice, corner.vio)?;
        ccomp.push((name.clone(), percent_error(file_ccomp, ramp)?));
        kit_error.push((name.clone(), percent_error(file_ccomp, kit_ccomp)?));
        eprintln!(
            "verify: {name} at {}: C_comp file {:.4} pF, ramp {:.4} pF, kit Liberty {:.4} pF",
            corner.name,
            file_ccomp * 1e12,
            ramp * 1e12,
            kit_ccomp * 1e12
        );
    }

    // crossing times on the nets
    let mut ratios = Vec::new();
    let mut ramp_ratios = Vec::new();
    let mut errors_ps = Vec::new();
    for (model, runs) in file.models.iter().zip(&net_runs) {
        let spice = result(&format!("verify_{}_nets", corner.name))?;
        for run in runs {
            let label = timing::label_of(model, run);
            let spice_vectors = spice.by_label(&label)?;
            let waveform = result(&timing::behavioural_result_name(&corner.name, model, run, "waveform"))?.by_label(&label)?;
            let c = timing::compare(&spice_vectors, &waveform, &run.far).with_context(|| format!("{label} at {}", corner.name))?;
            eprintln!(
                "verify: crossing {label}: transistor {:.1} ps, model {:.1} ps, ratio {:.3}",
                c.spice * 1e12,
                c.model * 1e12,
                c.ratio
            );
            ratios.push((label.clone(), c.ratio));
            errors_ps.push((label.clone(), (c.model - c.spice) * 1e12));
            if model.model_type != ModelType::Input {
                let ramp = result(&timing::behavioural_result_name(&corner.name, model, run, "ramp"))?.by_label(&label)?;
                let r = timing::compare(&spice_vectors, &ramp, &run.far).with_context(|| format!("{label} [Ramp] only"))?;
                eprintln!("verify: crossing {label} [Ramp] only: model {:.1} ps, ratio {:.3}", r.model * 1e12, r.ratio);
                ramp_ratios.push((label, r.ratio));
            }
        }
    }
    for (name, rows) in &patched {
        eprintln!("verify: {name}: {rows} rows of Ku and Kd taken from their neighbours");
    }
    eprintln!("verify: crossing errors at {} (model minus transistor, ps):\n{}", corner.name, crossing::histogram(&errors_ps, 8)?);

    for (label, values) in [
        ("iv_error_pct", &iv),
        ("iv_local_error_pct", &local),
        ("ccomp_error_pct", &ccomp),
        ("kit_ccomp_error_pct", &kit_error),
        ("crossing_ratio", &ratios),
        ("ramp_crossing_ratio", &ramp_ratios),
    ] {
        // a file of input models alone has no [Ramp] to play back; the figure bounds nothing
        if label == "ramp_crossing_ratio" && values.is_empty() && file.models.iter().all(|m| m.model_type == ModelType::Input) {
            eprintln!("verify: ramp_crossing_ratio is not printed: the file holds no output model");
            continue;
        }
        for (name, value) in values.iter() {
            eprintln!("verify: {label} {name} {value:.4}");
        }
        let (name, value) = worst(values)?;
        println!("{label} = {value:.6}");
        eprintln!("verify: worst {label} is {name}");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    use crate::ibis::model::{CcompCorners, Tmm};

    fn file_with_source(source: &str) -> IbisFile {
        let text = include_str!("../../tests/cases/ibis/c_comp_corners.ibs");
        let mut file = parser::parse(text).unwrap();
        file.source = Some(source.to_string());
        file
    }

    #[test]
    fn column_is_read_from_source() {
        let file = file_with_source("Column typ: corner tt (tt, res typ).\nColumn min: corner ss (ss, res high).");
        assert_eq!(column_of(&file, "ss").unwrap(), Column::Min);
        assert_eq!(column_of(&file, "tt").unwrap(), Column::Typ);
        assert!(column_of(&file, "ff").is_err());
    }

    #[test]
    fn model_files_must_equal_the_header() {
        let dir = std::env::temp_dir().join(format!("oblique-verify-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        for name in ["a.spice", "b.spice", "c.spice"] {
            std::fs::write(dir.join(name), "* m\n").unwrap();
        }
        let source = format!(
            "model tt: .param x=1\nmodel tt: .include {}\nmodel tt: .include {}",
            dir.join("a.spice").display(),
            dir.join("b.spice").display()
        );
        let file = file_with_source(&source);
        let same = format!("* tt\n.include {}\n.include {}\n", dir.join("a.spice").display(), dir.join("b.spice").display());
        compare_model_files(&file, "tt", &same, &dir).unwrap();
        let other = same.replace("b.spice", "c.spice");
        let e = compare_model_files(&file, "tt", &other, &dir).unwrap_err().to_string();
        assert!(e.contains("c.spice") && e.contains("b.spice"), "{e}");
        assert!(compare_model_files(&file, "ss", &same, &dir).is_err(), "no model lines for ss");
    }

    #[test]
    fn ccomp_of_reads_the_named_column() {
        let text = include_str!("../../tests/cases/ibis/c_comp_corners.ibs");
        let mut model = parser::parse(text).unwrap().models[0].clone();
        model.c_comp = Tmm::new(1.0e-12, 0.9e-12, 1.2e-12);
        model.c_comp_corners =
            Some(CcompCorners { typ: "tt".into(), min: Some("ff".into()), max: Some("ss".into()) });
        assert_eq!(ccomp_of(&model, "ss").unwrap(), 1.2e-12);
        assert_eq!(ccomp_of(&model, "ff").unwrap(), 0.9e-12);
        assert!(ccomp_of(&model, "nokit_corner").is_err());
        model.c_comp_corners = None;
        assert!(ccomp_of(&model, "tt").is_err(), "a file without the corner line fails");
    }

    #[test]
    fn short_table_is_held_at_its_end_rows() {
        let table = [(0.0, 1.0), (1.0, 3.0)];
        let h = held(&table, -2.0, 4.0);
        assert_eq!(h, vec![(-2.0, 1.0), (0.0, 1.0), (1.0, 3.0), (4.0, 3.0)]);
        assert_eq!(held(&table, 0.5, 0.7), table.to_vec());
    }
}
