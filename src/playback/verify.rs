// ---------------------------------------------------------------------------
// verify.rs : written files against the transistor pad at one corner
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use super::figures::{self, ccomp_from_ramp, iv_error_at, iv_error_pct, iv_local_error_pct, percent_error, worst};
use super::crossing;
use super::driver::column;
use super::kit_loads::{self, KitBench, KitFile, Reading};
use super::nets::{self, NetsFile};
use super::ranking;
use super::staged::played_models;
use super::timing;
use crate::config::{Kit, OperatingPoint, PackageValues, expand};
use crate::ibis::interp::pwl;
use crate::ibis::model::{Column, IbisFile, Model, ModelType};
use crate::ibis::{parser, rules};
use crate::pad::bench::{OUT_DC, OUT_PULSE, analysis, bias_deck, pad_source_load, ramp_point};
use crate::pad::corners::{self, Corner};
use crate::pad::kit::{KitComparison, kit_comparison};
use crate::pad::liberty;
use crate::pad::modes;
use crate::pad::netlist::{self, OutOfBin};
use crate::spice::job::Job;
use crate::spice::session::Vectors;
use crate::spice::session::Point;
use crate::spice::worker::{self, JobResult};

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

// half the characterisation step, so every point lies between two swept points
const OFFSET: f64 = 0.0025;
const STEP: f64 = 0.01;
const SPAN: f64 = 7.2;
const TABLE_LOW: f64 = -3.6;
const RAMP_DELAY: f64 = 10e-9;
const RAMP_TIME: f64 = 1e-6;
const RAMP_HOLD: f64 = 20e-6;
const RAMP_MAX_STEP: f64 = 10e-9;
const LOCAL_FLOOR: f64 = 0.01;
const SETTLE_SHARE: f64 = 0.001;
const SETTLE_TAIL: f64 = 0.05;

pub struct Options {
    pub root: PathBuf,
    pub corner: String,
    /// Every file given; each is played back at the corners its [Source] names
    pub ibs: Vec<PathBuf>,
    pub spec: PathBuf,
    pub kit: PathBuf,
    pub package: PathBuf,
    pub nets: PathBuf,
    pub net_choice: String,
    pub workers: usize,
    /// a file whose output models are ranked on the 50 ohm load line
    pub rank: Option<PathBuf>,
}

fn dc_job(corner: &str, model: &str) -> String {
    format!("verify_{corner}_{model}")
}

fn nets_job(corner: &str, model: &str) -> String {
    format!("verify_{corner}_{model}_nets")
}

fn environment(name: &str) -> Result<String> {
    std::env::var(name).map_err(|_| anyhow!("{name} is not set: verify runs as the playback bench of signoff"))
}

// ---------------------------------------------------------------------------
// File columns and model lines
// ---------------------------------------------------------------------------

/// The column of the file that holds a corner, from its [Source] lines,
/// or None when [Source] names none.
pub fn named_column(file: &IbisFile, corner: &str) -> Result<Option<Column>> {
    let source = file.source.as_deref().ok_or_else(|| anyhow!("the file has no [Source]"))?;
    for line in source.lines() {
        for column in Column::ALL {
            let head = format!("Column {}: corner {} (", column.name(), corner);
            if line.trim().starts_with(&head) {
                return Ok(Some(column));
            }
        }
    }
    Ok(None)
}

/// The column of the file that holds a corner, from its [Source] lines.
pub fn column_of(file: &IbisFile, corner: &str) -> Result<Column> {
    named_column(file, corner)?.ok_or_else(|| anyhow!("the file's [Source] names no column for corner {corner}"))
}

/// The files played back at a corner, by index with their columns, and
/// the others with the reason each is not.
#[derive(Debug, PartialEq)]
pub struct Selection {
    pub played: Vec<(usize, Column)>,
    pub skipped: Vec<(usize, String)>,
}

/// Every file whose [Source] names the corner; fails when none does.
pub fn select_files(files: &[&IbisFile], corner: &str) -> Result<Selection> {
    let mut selection = Selection { played: Vec::new(), skipped: Vec::new() };
    for (index, file) in files.iter().enumerate() {
        match named_column(file, corner).with_context(|| format!("file {}", file.file_name))? {
            Some(column) => selection.played.push((index, column)),
            None => selection.skipped.push((index, format!("its [Source] names no column for corner {corner}"))),
        }
    }
    if selection.played.is_empty() {
        let names: Vec<&str> = files.iter().map(|f| f.file_name.as_str()).collect();
        bail!("no file given names corner {corner} in its [Source] (given: {})", names.join(", "));
    }
    Ok(selection)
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

/// The netlist that `signoff` hands a bench: a file that holds only
/// comments and one `.include` of a netlist stands for that netlist, as
/// `signoff` wraps a [[cell]] netlist that it includes as it is.
pub fn handed_netlist(path: &Path) -> Result<PathBuf> {
    let text = std::fs::read_to_string(path).with_context(|| format!("handed netlist {} is missing", path.display()))?;
    let mut includes = Vec::new();
    for line in text.lines().map(str::trim) {
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match line.strip_prefix(".include") {
            Some(rest) if rest.starts_with(char::is_whitespace) => includes.push(rest.trim().trim_matches(['"', '\''])),
            _ => return Ok(path.to_path_buf()),
        }
    }
    match includes.as_slice() {
        [one] => {
            let folder = path.parent().unwrap_or(Path::new("."));
            let included = folder.join(one);
            if !included.is_file() {
                bail!("handed netlist {} includes {}, which is missing", path.display(), included.display());
            }
            Ok(included)
        }
        [] => bail!("handed netlist {} holds no netlist", path.display()),
        _ => bail!("handed netlist {} includes {} files, and only one netlist can be compared with [Source]", path.display(), includes.len()),
    }
}

/// The netlist that [Source] names, with the SHA-256 of its content.
pub fn source_netlist(file: &IbisFile) -> Result<(String, String)> {
    let source = file.source.as_deref().ok_or_else(|| anyhow!("the file has no [Source]"))?;
    let lines: Vec<&str> = source.lines().map(str::trim).collect();
    let name = lines
        .iter()
        .find_map(|l| l.strip_prefix("Netlist: "))
        .and_then(|l| l.split(", cell ").next())
        .ok_or_else(|| anyhow!("the file's [Source] names no netlist"))?;
    let hash = lines
        .iter()
        .find_map(|l| l.strip_prefix(netlist::HASH_HEAD))
        .map(|h| h.trim_end_matches('.'))
        .ok_or_else(|| anyhow!("the file's [Source] gives no SHA-256 of its netlist"))?;
    if hash.len() != 64 || !hash.chars().all(|c| c.is_ascii_hexdigit()) {
        bail!("the file's [Source] gives a garbled SHA-256 of its netlist: {hash}");
    }
    Ok((name.to_string(), hash.to_ascii_lowercase()))
}

/// Fails when the bench was handed another netlist than the one the file
/// was characterised on, so that a model is only judged on its own netlist.
pub fn compare_netlist(file: &IbisFile, handed: &Path) -> Result<()> {
    let (name, hash) = source_netlist(file)?;
    let handed_hash = netlist::content_hash(handed)?;
    if handed_hash != hash {
        bail!(
            "the file was characterised on the netlist {name} (SHA-256 {}), and the bench was handed {} (SHA-256 {})",
            &hash[..12],
            handed.display(),
            &handed_hash[..12]
        );
    }
    Ok(())
}

/// Prepares the handed netlist as the characteriser prepares its own: the
/// kit's model bins come from the fet files that the header includes.
pub fn prepare_netlist(header: &str, header_folder: &Path, handed: &Path, prepared: &Path, cell: &str) -> Result<Vec<netlist::Change>> {
    let fet_files: Vec<PathBuf> = corners::included_files(header, header_folder)
        .into_iter()
        .filter(|p| p.file_name().is_some_and(|n| n.to_string_lossy().starts_with("models_fet")))
        .collect();
    if fet_files.is_empty() {
        bail!("the bench header includes no models_fet file, so the netlist's model bins cannot be checked");
    }
    let bins = netlist::bins_from_files(&fet_files)?;
    netlist::prepare_file(handed, prepared, cell, &bins, OutOfBin::Substitute)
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

pub(crate) fn points(root: &Path, mode: &modes::Mode, corner: &Corner) -> Result<Vec<Point>> {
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

pub(crate) fn ramp_source(corner: &Corner) -> String {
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
// C_comp at the view's VDDIO
// ---------------------------------------------------------------------------

fn kit_job_name(corner: &str) -> String {
    format!("verify_{corner}_kit_vddio")
}

/// The job of the second C_comp measurement: the corner's bench with Vio
/// at the view's VDDIO, and the driver-off sweep and C_comp ramp of each
/// model.
#[allow(clippy::too_many_arguments)]
pub fn kit_vddio_job(
    root: &Path,
    header: &str,
    prepared: &Path,
    cell: &str,
    corner: &Corner,
    vddio: f64,
    names: &[String],
    cache: &Path,
) -> Result<Job> {
    let at_view = Corner { vio: vddio, ..corner.clone() };
    let deck = bias_deck(root, header, prepared, cell, &at_view, OUT_DC, &pad_source_load(&ramp_source(&at_view)))?;
    let mut kit_points = Vec::new();
    for name in names {
        let mode = modes::find(name)?;
        let wanted = |p: &Point| p.label.ends_with("/off") || p.label.ends_with("/ramp");
        kit_points.extend(points(root, &mode, &at_view)?.into_iter().filter(wanted));
    }
    Ok(Job {
        name: kit_job_name(&corner.name),
        corner: corner.name.clone(),
        modes: names.to_vec(),
        deck,
        cache: cache.to_path_buf(),
        points: kit_points,
        withhold_halted: false,
    })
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

pub(crate) fn sweep(result: &JobResult, label: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let vectors = result.by_label(label)?;
    let voltage = vectors.real("v-sweep")?.to_vec();
    let current: Vec<f64> = vectors.real("vpad#branch")?.iter().map(|&b| figures::into_pad(b)).collect();
    Ok((voltage, current))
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
    let mut iv = Vec::new();
    for (table, points, item, axis) in [
        (&pulldown, &pd_points, "pulldown", "V"),
        (&pullup, &pu_points, "pullup", "Vio - V"),
        (&gnd, &gnd_points, "gnd_clamp", "V"),
        (&power, &power_points, "power_clamp", "Vio - V"),
    ] {
        let (error, at) = iv_error_at(table, points)?;
        eprintln!("verify: iv_error_pct {name}/{item} in the {} column: worst {error:.4} at {axis} = {at:.4}", col.name());
        iv.push((format!("{name}/{item}"), error));
    }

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

/// C_comp by the slow ramp, less the driver-off DC current, against the
/// voltage of the named vector.
pub(crate) fn ramp_ccomp(result: &JobResult, label: &str, ramp: &str, voltage: &[f64], off: &[f64], vio: f64) -> Result<f64> {
    let vectors = result.by_label(label)?;
    let time = vectors.real("time")?.to_vec();
    let pad = vectors.real(ramp)?.to_vec();
    let current: Vec<f64> = vectors.real("vpad#branch")?.iter().map(|&b| figures::into_pad(b)).collect();
    let dc: Vec<(f64, f64)> = voltage.iter().copied().zip(off.iter().copied()).collect();
    if dc.is_empty() {
        bail!("{label}: the driver-off sweep is empty");
    }
    let dc_current = |v: f64| -> Result<f64> {
        if v < dc[0].0 {
            bail!("ramp voltage {v} V below the driver-off sweep");
        }
        pwl(&dc, v)
    };
    let c_comp = ccomp_from_ramp(&time, &pad, &current, dc_current, vio)?;

    // settle check on the mean of the hold's last 5%, over which trapezoidal steps ring
    let end = *time.last().ok_or_else(|| anyhow!("ramp returned no sample"))?;
    let first = time.partition_point(|&t| t < end - SETTLE_TAIL * RAMP_HOLD);
    if first + 2 > time.len() {
        bail!("the C_comp ramp has fewer than two samples in the last 5% of its hold");
    }
    let mut charge = 0.0;
    for k in first..time.len() - 1 {
        charge += 0.5 * (current[k] + current[k + 1]) * (time[k + 1] - time[k]);
    }
    let last = charge / (end - time[first]);
    let ramp_current = c_comp * vio / RAMP_TIME;
    let end_dc = pwl(&dc, *pad.last().unwrap())?;
    if (last - end_dc).abs() > SETTLE_SHARE * ramp_current {
        bail!(
            "the C_comp ramp has not settled: mean current {last:e} A over the last 5% of the hold against {end_dc:e} A DC (bound {:e} A)",
            SETTLE_SHARE * ramp_current
        );
    }
    Ok(c_comp)
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

/// One file given to verify, read back by the parser.
pub(crate) struct Given {
    pub path: PathBuf,
    pub name: String,
    pub stem: String,
    pub file: IbisFile,
}

/// Reads each file with the parser and applies the rule check.
pub(crate) fn read_files(paths: &[PathBuf]) -> Result<Vec<Given>> {
    if paths.is_empty() {
        bail!("verify needs at least one --ibs file");
    }
    let mut given: Vec<Given> = Vec::new();
    for path in paths {
        let text = std::fs::read_to_string(path).with_context(|| format!("{} is missing", path.display()))?;
        let file = parser::parse(&text).map_err(|e| anyhow!("{}: {e}", path.display()))?;
        let (Some(name), Some(stem)) = (path.file_name(), path.file_stem()) else {
            bail!("--ibs {} names no file", path.display());
        };
        let name = name.to_string_lossy().to_string();
        let stem = stem.to_string_lossy().to_string();
        let failures = rules::check(&file, Some(&name));
        if !failures.is_empty() {
            bail!(
                "{} breaks the rule check: {}",
                path.display(),
                failures.iter().map(|f| f.to_string()).collect::<Vec<_>>().join("; ")
            );
        }

        // one stem a file
        if let Some(other) = given.iter().find(|g| g.stem == stem) {
            bail!("{} and {} share the stem {stem}, which names their playback jobs", other.path.display(), path.display());
        }
        given.push(Given { path: path.clone(), name, stem, file });
    }
    Ok(given)
}

/// The bench's corner and the kit configuration; the corner must be the
/// one that signoff runs, where it names one.
pub(crate) fn bench_corner(name: &str, spec: &Path, kit: &Path) -> Result<(Corner, Kit)> {
    if let Ok(handed) = std::env::var("SIGNOFF_CORNER")
        && handed != name
    {
        bail!("--corner {name} differs from the bench corner {handed}");
    }
    let table = corners::read_corners(spec)?;
    Ok((corners::find(&table, name)?.clone(), Kit::read(kit)?))
}

/// The files that name the corner, each with its column and, where
/// several are played back, its name as the prefix of its items.
pub(crate) fn played_files(given: &[Given], corner: &str, tool: &str) -> Result<Vec<(usize, Column, String)>> {
    let files: Vec<&IbisFile> = given.iter().map(|g| &g.file).collect();
    let selection = select_files(&files, corner)?;
    for (index, reason) in &selection.skipped {
        eprintln!("{tool}: {} is not played back at {corner}: {reason}", given[*index].path.display());
    }
    let several = selection.played.len() > 1;
    Ok(selection
        .played
        .iter()
        .map(|&(index, column)| (index, column, if several { format!("{}:", given[index].name) } else { String::new() }))
        .collect())
}

/// A file played back at the corner, against its own column.
struct Played<'a> {
    given: &'a Given,
    column: Column,
    /// the file's name where several files are played back
    prefix: String,
}

impl Played<'_> {
    fn item(&self, name: &str) -> String {
        format!("{}{name}", self.prefix)
    }
}

fn print_crossing(item: &str, measured: &timing::Crossing) {
    for timed in &measured.timed {
        eprintln!(
            "verify: crossing {item} at {} {:.3} V: transistor {:.1} ps, model {:.1} ps, ratio {:.3}",
            timed.threshold.name(),
            timed.level,
            timed.spice * 1e12,
            timed.model * 1e12,
            timed.ratio
        );
    }
}

fn describe_view(point: &OperatingPoint) -> String {
    format!("at {} C, VCCD {:.2} V, VDDIO {:.2} V", point.temperature, point.vccd, point.vddio)
}

pub fn verify(options: &Options) -> Result<()> {
    let header_path = PathBuf::from(environment("SIGNOFF_HEADER")?);
    let netlist_path = handed_netlist(Path::new(&environment("SIGNOFF_NETLIST")?))?;
    let folder = PathBuf::from(environment("SIGNOFF_DIR")?);
    let (corner, kit) = bench_corner(&options.corner, &options.spec, &options.kit)?;

    // files naming the corner
    let given = read_files(&options.ibs)?;
    let played: Vec<Played> = played_files(&given, &corner.name, "verify")?
        .into_iter()
        .map(|(index, column, prefix)| Played { given: &given[index], column, prefix })
        .collect();

    // model lines of the bench header
    let header = std::fs::read_to_string(&header_path).with_context(|| format!("header {} is missing", header_path.display()))?;
    let header_folder = header_path.parent().unwrap_or(Path::new("."));
    for p in &played {
        compare_model_files(&p.given.file, &corner.name, &header, header_folder)
            .with_context(|| format!("{}", p.given.path.display()))?;
        compare_netlist(&p.given.file, &netlist_path).with_context(|| format!("{}", p.given.path.display()))?;
    }

    // models by name, each stage reached through its top level
    let mut names: Vec<String> = Vec::new();
    for model in played.iter().flat_map(|p| played_models(&p.given.file.models)) {
        if !names.contains(&model.name) {
            names.push(model.name.clone());
        }
    }

    // the corner's kit view
    let view = if kit.liberty.contains_key(&corner.name) { Some(kit.view(&corner.name)?) } else { None };
    let comparison = kit_comparison(&corner, view.as_ref().map(|v| &v.point), kit.no_view.get(&corner.name).map(String::as_str))?;

    // the bench netlist, prepared as for the model run
    let prepared = folder.join("netlist.spice");
    for change in prepare_netlist(&header, header_folder, &netlist_path, &prepared, &kit.cell)? {
        eprintln!("verify: substitution: {}", change.describe());
    }
    let deck = bias_deck(&options.root, &header, &prepared, &kit.cell, &corner, OUT_DC, &pad_source_load(&ramp_source(&corner)))?;

    // nets behind the corner's package, which comes from the package values, never from the file
    let net_file = NetsFile::read(&options.root.join(&options.nets))?;
    let package = PackageValues::at_corner(&options.root.join(&options.package), &corner.name)?;
    let load = nets::load_text(&net_file, package, corner.vio)?;
    let net_deck = bias_deck(&options.root, &header, &prepared, &kit.cell, &corner, OUT_PULSE, &load)?;

    // two transistor jobs a model, each loading its deck once: the DC deck
    // for its sweeps and ramp, the nets deck for its nets
    let cache = options.root.join("build/cache");
    let mut jobs = Vec::new();
    let mut net_runs: BTreeMap<String, Vec<timing::Run>> = BTreeMap::new();
    for name in &names {
        let mode = modes::find(name)?;
        let input = mode.model_type == ModelType::Input;
        let chosen = net_file.select(&options.net_choice, input)?;
        if chosen.is_empty() {
            eprintln!("verify: {name} is played back on no net at {}: the net choice {} names none for it", corner.name, options.net_choice);
        }
        let runs = timing::runs(&net_file, &chosen, package, input, mode.slow, mode.resistive_edges())?;
        let net_points = timing::transistor_points(&options.root, &net_file, &mode, &corner, &runs)?;
        net_runs.insert(name.clone(), runs);
        jobs.push(Job {
            name: dc_job(&corner.name, name),
            corner: corner.name.clone(),
            modes: vec![name.clone()],
            deck: deck.clone(),
            cache: cache.clone(),
            points: points(&options.root, &mode, &corner)?,
            withhold_halted: false,
        });
        if !net_points.is_empty() {
            jobs.push(Job {
                name: nets_job(&corner.name, name),
                corner: corner.name.clone(),
                modes: vec![name.clone()],
                deck: net_deck.clone(),
                cache: cache.clone(),
                points: net_points,
                withhold_halted: true,
            });
        }
    }
    let runs_of = |name: &str| net_runs.get(name).ok_or_else(|| anyhow!("model {name} has no nets to play back"));

    // behavioural jobs of each file
    let mut patched = Vec::new();
    for p in &played {
        let models = &p.given.file.models;
        for model in played_models(models) {
            let c_comp = ccomp_of(model, &corner.name)?;
            timing::receiver_levels(model).with_context(|| format!("{}", p.given.path.display()))?;
            let runs = runs_of(&model.name)?;
            let stem = &p.given.stem;
            let behavioural = if model.is_staged() {
                let c_comp_of = |m: &Model| ccomp_of(m, &corner.name);
                timing::staged_jobs(&options.root, &net_file, stem, models, model, p.column, &corner, &c_comp_of, &load, runs, &cache)
                    .with_context(|| format!("{}", p.given.path.display()))?
            } else {
                timing::behavioural_jobs(&options.root, &net_file, stem, model, p.column, &corner, c_comp, &load, runs, &cache)?
            };
            patched.push((p.item(&model.name), behavioural.patched_rows, behavioural.largest_misfit));
            jobs.extend(behavioural.jobs);
        }
    }

    // output models into the kit Liberty's loads
    let kit_files: Vec<KitFile> = played
        .iter()
        .map(|p| KitFile { file: &p.given.file, stem: p.given.stem.clone(), column: p.column, prefix: p.prefix.clone() })
        .collect();
    let kit_reason = kit_loads::not_compared(&corner, &comparison).or_else(|| kit_loads::no_output_model(&kit_files));
    let kit_bench = match &kit_reason {
        Some(_) => None,
        None => {
            let library = liberty::read(&kit.liberty(&corner.name)?)?;
            let mut bench = KitBench::plan(&options.root, &header, &prepared, &kit.cell, &corner, library, &kit_files, Reading::LessPad, &cache)?;
            jobs.append(&mut bench.jobs);
            Some(bench)
        }
    };

    // C_comp at the view's VDDIO
    if let KitComparison::RampAtVddio(vddio) = comparison {
        jobs.push(kit_vddio_job(&options.root, &header, &prepared, &kit.cell, &corner, vddio, &names, &cache)?);
    }
    // load-line ranking of the rank file at the corner of its typ column
    let rank_plan = match &options.rank {
        Some(path) => match ranking::plan(&options.root, &header, header_folder, &prepared, &netlist_path, &kit.cell, &corner, path, &cache)? {
            Ok(plan) => {
                jobs.push(plan.job.clone());
                Some(plan)
            }
            Err(reason) => {
                eprintln!("verify: loadline_error_pct and rank_agrees are not printed at {}: {reason}", corner.name);
                None
            }
        },
        None => None,
    };
    for (index, job) in jobs.iter().enumerate() {
        if jobs[..index].iter().any(|j| j.name == job.name) {
            bail!("two jobs of corner {} are named {}", corner.name, job.name);
        }
    }
    let results = worker::run_jobs(jobs, &folder.join("runs"), options.workers)?;
    let result = |name: &str| results.iter().find(|r| r.job.name == name).ok_or_else(|| timing::no_result(name));

    // sweeps and ramps by model
    let mut sweeps: BTreeMap<String, Spice> = BTreeMap::new();
    let mut ramps: BTreeMap<String, f64> = BTreeMap::new();
    let mut kit_ramps: BTreeMap<String, f64> = BTreeMap::new();
    for name in &names {
        let mode = modes::find(name)?;
        let dc = result(&dc_job(&corner.name, name))?;
        let (voltage, off) = sweep(dc, &format!("{name}/off"))?;
        let (low, high) = if mode.model_type == ModelType::Input {
            (off.clone(), off.clone())
        } else {
            let (v_low, low) = sweep(dc, &format!("{name}/low"))?;
            let (v_high, high) = sweep(dc, &format!("{name}/high"))?;
            if v_low != voltage || v_high != voltage {
                bail!("model {name}: the three sweeps differ in voltage");
            }
            (low, high)
        };
        ramps.insert(name.clone(), ramp_ccomp(dc, &format!("{name}/ramp"), "v(pad)", &voltage, &off, corner.vio)?);
        sweeps.insert(name.clone(), Spice { voltage, low, high, off });
        if let KitComparison::RampAtVddio(vddio) = comparison {
            let at_view = result(&kit_job_name(&corner.name))?;
            let (voltage, off) = sweep(at_view, &format!("{name}/off"))?;
            kit_ramps.insert(name.clone(), ramp_ccomp(at_view, &format!("{name}/ramp"), "v(pad)", &voltage, &off, vddio)?);
        }
    }

    // figures of each file
    let mut iv = Vec::new();
    let mut local = Vec::new();
    let mut ccomp = Vec::new();
    let mut kit_error = Vec::new();
    for p in &played {
        for model in played_models(&p.given.file.models) {
            let name = &model.name;
            let spice = &sweeps[name];
            let f = if model.model_type == ModelType::Input {
                input_figures(model, p.column, corner.vio, spice)?
            } else {
                model_figures(model, p.column, corner.vio, spice)?
            };
            iv.extend(f.iv_error_pct.into_iter().map(|(item, value)| (p.item(&item), value)));
            local.extend(f.iv_local_error_pct.into_iter().map(|(item, value)| (p.item(&item), value)));

            let file_ccomp = ccomp_of(model, &corner.name)?;
            let ramp = ramps[name];
            ccomp.push((p.item(name), percent_error(file_ccomp, ramp)?));
            let kit_text = match (&comparison, &view) {
                (KitComparison::FileCcomp, Some(view)) => {
                    kit_error.push((p.item(name), percent_error(file_ccomp, view.capacitance)?));
                    format!("kit Liberty {:.4} pF {}", view.capacitance * 1e12, describe_view(&view.point))
                }
                (KitComparison::RampAtVddio(vddio), Some(view)) => format!(
                    "ramp at VDDIO {vddio:.2} V {:.4} pF, kit Liberty {:.4} pF {}",
                    kit_ramps[name] * 1e12,
                    view.capacitance * 1e12,
                    describe_view(&view.point)
                ),
                _ => "no kit Liberty".to_string(),
            };
            eprintln!(
                "verify: {} at {}: C_comp file {:.4} pF, ramp {:.4} pF; {kit_text}",
                p.item(name),
                corner.name,
                file_ccomp * 1e12,
                ramp * 1e12
            );
        }
    }

    // Name the kit figure by model alone: the ramp at the view's VDDIO measures the pad, not a file.
    if let (KitComparison::RampAtVddio(_), Some(view)) = (&comparison, &view) {
        for name in &names {
            kit_error.push((name.clone(), percent_error(kit_ramps[name], view.capacitance)?));
        }
    }
    if let KitComparison::NotCompared(reason) = &comparison {
        eprintln!("verify: kit_ccomp_error_pct is not compared at {}: {reason}", corner.name);
    }

    // crossing times on the nets; a model run that cannot be measured
    // withholds its figure, so the other figures still reach signoff
    let mut ratios = Vec::new();
    let mut ramp_ratios = Vec::new();
    let mut pair_ratios = Vec::new();
    let mut unscheduled_ratios = Vec::new();
    let mut rise_slew_ratios = Vec::new();
    let mut fall_slew_ratios = Vec::new();
    let mut overshoot_errors = Vec::new();
    let mut errors_ps = Vec::new();
    let mut unmeasured: Vec<(&str, String, anyhow::Error)> = Vec::new();
    for p in &played {
        let stem = &p.given.stem;
        for model in played_models(&p.given.file.models) {
            let receiver = timing::receiver_levels(model)?;
            let slew_figure = |rising: bool| if rising { "far_slew_rise_ratio" } else { "far_slew_fall_ratio" };
            let model_runs = runs_of(&model.name)?;
            if model_runs.is_empty() {
                continue;
            }
            let spice = result(&nets_job(&corner.name, &model.name))?;
            for run in model_runs {
                let label = timing::label_of(model, run);
                let item = p.item(&label);
                let vectors = |kind: &str| -> Result<Vectors> {
                    result(&timing::behavioural_result_name(&corner.name, stem, model, run, kind))?.by_label(&label)
                };

                // a run halted by its count withholds every figure of the item
                let runs = spice
                    .by_label(&timing::final_label(&label))
                    .and_then(|settled| Ok((settled, spice.by_label(&label)?, vectors(timing::played_kind(model))?)));
                let (spice_settled, spice_fast, waveform) = match runs {
                    Ok(runs) => runs,
                    Err(error) => {
                        let mut figures = vec!["crossing_ratio"];
                        if model.model_type != ModelType::Input {
                            figures.extend(["ramp_crossing_ratio", slew_figure(run.rising), "overshoot_error_pct"]);
                            if timing::has_pair(model, run.rising) {
                                figures.push("pair_crossing_ratio");
                            }
                            if model.is_staged() {
                                figures.push("unscheduled_crossing_ratio");
                            }
                        }
                        for figure in figures {
                            unmeasured.push((figure, item.clone(), anyhow!("{error:#}")));
                        }
                        continue;
                    }
                };
                let timed = |model_run: &Vectors, what: &str| {
                    timing::compare(&spice_settled, &spice_fast, model_run, &run.far, receiver)
                        .with_context(|| format!("{item}{what} at {}", corner.name))
                };
                match timed(&waveform, "") {
                    Ok(c) => {
                        print_crossing(&item, &c);
                        for (threshold, level) in &c.skipped {
                            eprintln!("verify: crossing {item} at {} {level:.3} V: skipped, outside the transistor's swing", threshold.name());
                        }
                        ratios.push((item.clone(), c.ratio()));
                        errors_ps.push((item.clone(), (c.midway().model - c.midway().spice) * 1e12));
                    }
                    Err(error) => unmeasured.push(("crossing_ratio", item.clone(), error)),
                }
                if model.model_type == ModelType::Input {
                    continue;
                }
                match vectors(timing::RAMP).and_then(|ramp| timed(&ramp, " [Ramp] only")) {
                    Ok(r) => {
                        print_crossing(&format!("{item} [Ramp] only"), &r);
                        ramp_ratios.push((item.clone(), r.ratio()));
                    }
                    Err(error) => unmeasured.push(("ramp_crossing_ratio", item.clone(), error)),
                }
                if timing::has_pair(model, run.rising) {
                    match vectors(timing::PAIR).and_then(|pair| timed(&pair, " ground and Vio pair")) {
                        Ok(r) => {
                            print_crossing(&format!("{item} ground and Vio pair"), &r);
                            pair_ratios.push((item.clone(), r.ratio()));
                        }
                        Err(error) => unmeasured.push(("pair_crossing_ratio", item.clone(), error)),
                    }
                }
                if model.is_staged() {
                    match vectors(timing::UNSCHEDULED).and_then(|alone| timed(&alone, " top level without [Driver Schedule]")) {
                        Ok(r) => {
                            print_crossing(&format!("{item} top level without [Driver Schedule]"), &r);
                            unscheduled_ratios.push((item.clone(), r.ratio()));
                        }
                        Err(error) => unmeasured.push(("unscheduled_crossing_ratio", item.clone(), error)),
                    }
                }

                // far-end edge shape
                match timing::shape(&spice_settled, &spice_fast, &waveform, &run.far, corner.vio)
                    .with_context(|| format!("{item} at {}", corner.name))
                {
                    Ok(s) => {
                        eprintln!(
                            "verify: far-end 20 to 80% {item}: transistor {:.1} ps, model {:.1} ps, ratio {:.3}",
                            s.spice_transition * 1e12,
                            s.model_transition * 1e12,
                            s.slew_ratio
                        );
                        eprintln!(
                            "verify: overshoot {item}: transistor {:.1} mV, model {:.1} mV, error {:.3}% of Vio",
                            s.spice_overshoot * 1e3,
                            s.model_overshoot * 1e3,
                            s.overshoot_error_pct
                        );
                        if run.rising { &mut rise_slew_ratios } else { &mut fall_slew_ratios }.push((item.clone(), s.slew_ratio));
                        overshoot_errors.push((item, s.overshoot_error_pct));
                    }
                    Err(error) => {
                        unmeasured.push(("overshoot_error_pct", item.clone(), anyhow!("{error:#}")));
                        unmeasured.push((slew_figure(run.rising), item, error));
                    }
                }
            }
        }
    }
    for (figure, item, error) in &unmeasured {
        eprintln!("verify: {figure} {item} is not measured: {error:#}");
    }
    for (item, rows, misfit) in &patched {
        eprintln!("verify: {item}: {rows} rows of Ku and Kd taken from their neighbours, largest misfit over the fixtures {:.1} mV", misfit * 1e3);
    }
    if errors_ps.is_empty() && !unmeasured.is_empty() {
        eprintln!("verify: no midway crossing error to draw at {}: no crossing could be measured", corner.name);
    } else {
        eprintln!("verify: midway crossing errors at {} (model minus transistor, ps):\n{}", corner.name, crossing::histogram(&errors_ps, 8)?);
    }

    // the kit's timing tables
    let kit_medians = match (&kit_bench, &kit_reason) {
        (Some(bench), _) => match bench.figures(&kit_files, &results, &corner) {
            Ok(medians) => medians,
            Err(error) => {
                eprintln!("verify: {} is not measured: {error:#}", kit_loads::FIGURE);
                unmeasured.push((kit_loads::FIGURE, "kit bench".to_string(), error));
                Vec::new()
            }
        },
        (None, Some(reason)) => {
            eprintln!("verify: {} is not compared at {}: {reason}", kit_loads::FIGURE, corner.name);
            Vec::new()
        }
        (None, None) => bail!("the kit bench of {} was neither planned nor given a reason", corner.name),
    };

    let inputs_only = kit_loads::no_output_model(&kit_files).is_some();
    let output_figures = ["ramp_crossing_ratio", "far_slew_rise_ratio", "far_slew_fall_ratio", "overshoot_error_pct"];
    for (label, values) in [
        ("iv_error_pct", &iv),
        ("iv_local_error_pct", &local),
        ("ccomp_error_pct", &ccomp),
        ("kit_ccomp_error_pct", &kit_error),
        ("crossing_ratio", &ratios),
        ("ramp_crossing_ratio", &ramp_ratios),
        ("pair_crossing_ratio", &pair_ratios),
        ("unscheduled_crossing_ratio", &unscheduled_ratios),
        ("far_slew_rise_ratio", &rise_slew_ratios),
        ("far_slew_fall_ratio", &fall_slew_ratios),
        ("overshoot_error_pct", &overshoot_errors),
        (kit_loads::FIGURE, &kit_medians),
    ] {
        // files of input models alone have no [Ramp] and no driver edge to play back; the figures bound nothing
        if output_figures.contains(&label) && values.is_empty() && inputs_only {
            eprintln!("verify: {label} is not printed: the files played back hold no output model");
            continue;
        }
        let missing = unmeasured.iter().filter(|(figure, _, _)| *figure == label).count();
        if missing > 0 {
            eprintln!("verify: {label} is not printed: {missing} items could not be measured");
            continue;
        }
        if label == "pair_crossing_ratio" && values.is_empty() {
            eprintln!("verify: pair_crossing_ratio is not printed: no model played back that is not staged has more than two waveforms an edge");
            continue;
        }
        if label == "unscheduled_crossing_ratio" && values.is_empty() {
            eprintln!("verify: unscheduled_crossing_ratio is not printed: no model played back is a staged driver");
            continue;
        }
        if label == "kit_ccomp_error_pct" && matches!(comparison, KitComparison::NotCompared(_)) {
            continue;
        }
        if label == kit_loads::FIGURE && kit_reason.is_some() {
            continue;
        }
        for (name, value) in values.iter() {
            eprintln!("verify: {label} {name} {value:.4}");
        }
        let (name, value) = worst(values)?;
        println!("{label} = {value:.6}");
        eprintln!("verify: worst {label} is {name}");
    }
    if let Some(plan) = &rank_plan {
        let figures = ranking::figures(plan, result(&ranking::job_name(&corner.name))?, corner.vio)?;
        println!("loadline_error_pct = {:.6}", figures.loadline_error_pct.1);
        eprintln!("verify: worst loadline_error_pct is {}", figures.loadline_error_pct.0);
        println!("rank_agrees = {:.0}", figures.rank_agrees);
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

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("oblique-verify-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    const EXCERPT: &str = "tests/fixtures/extraction/excerpt.spice";
    const SCHEMATIC: &str = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice";

    fn made_on(path: &Path) -> IbisFile {
        let hash = netlist::content_hash(path).unwrap();
        file_with_source(&format!("Netlist: {}, cell sky130_fd_io__top_gpiov2.\n{}{hash}.", path.display(), netlist::HASH_HEAD))
    }

    #[test]
    fn a_file_is_judged_on_its_own_netlist_alone() {
        let excerpt = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(EXCERPT);
        let schematic = PathBuf::from(expand(SCHEMATIC));
        compare_netlist(&made_on(&excerpt), &excerpt).unwrap();
        compare_netlist(&made_on(&schematic), &schematic).unwrap();

        // made on the schematic, handed the extraction, and the reverse
        let e = format!("{:#}", compare_netlist(&made_on(&schematic), &excerpt).unwrap_err());
        assert!(e.contains("sky130_fd_io.spice") && e.contains("excerpt.spice"), "{e}");
        let e = format!("{:#}", compare_netlist(&made_on(&excerpt), &schematic).unwrap_err());
        assert!(e.contains("excerpt.spice") && e.contains("sky130_fd_io.spice"), "{e}");

        // one byte more is another netlist
        let dir = scratch("netlist");
        let longer = dir.join("excerpt.spice");
        std::fs::write(&longer, format!("{}\n", std::fs::read_to_string(&excerpt).unwrap())).unwrap();
        assert!(compare_netlist(&made_on(&excerpt), &longer).is_err());
    }

    #[test]
    fn a_wrapper_of_one_include_stands_for_the_netlist_it_includes() {
        let dir = scratch("handed");
        let netlist = dir.join("pad.spice");
        std::fs::write(&netlist, ".subckt pad a\n.ends\n").unwrap();
        for include in [format!(".include \"{}\"", netlist.display()), format!(".include {}", netlist.display()), ".include 'pad.spice'".to_string()] {
            let wrapper = dir.join("cells.spice");
            std::fs::write(&wrapper, format!("* The cells of bench playback\n\n{include}")).unwrap();
            assert_eq!(handed_netlist(&wrapper).unwrap(), if include.contains("'") { dir.join("pad.spice") } else { netlist.clone() });
        }
        assert_eq!(handed_netlist(&netlist).unwrap(), netlist);

        // two includes, none, a missing one and a missing wrapper fail
        let wrapper = dir.join("two.spice");
        std::fs::write(&wrapper, format!(".include {0}\n.include {0}\n", netlist.display())).unwrap();
        assert!(format!("{:#}", handed_netlist(&wrapper).unwrap_err()).contains("2 files"));
        std::fs::write(&wrapper, "* only a comment\n").unwrap();
        assert!(handed_netlist(&wrapper).is_err());
        std::fs::write(&wrapper, ".include nokit_pad.spice\n").unwrap();
        assert!(format!("{:#}", handed_netlist(&wrapper).unwrap_err()).contains("missing"));
        assert!(handed_netlist(&dir.join("absent.spice")).is_err());
    }

    #[test]
    fn a_source_without_a_netlist_hash_fails() {
        let excerpt = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(EXCERPT);
        let hash = netlist::content_hash(&excerpt).unwrap();
        let no_hash = file_with_source("Netlist: x.spice, cell c.");
        assert!(format!("{:#}", compare_netlist(&no_hash, &excerpt).unwrap_err()).contains("SHA-256"));
        let no_name = file_with_source(&format!("{}{hash}.", netlist::HASH_HEAD));
        assert!(format!("{:#}", compare_netlist(&no_name, &excerpt).unwrap_err()).contains("names no netlist"));
        let short = file_with_source(&format!("Netlist: x.spice, cell c.\n{}{}.", netlist::HASH_HEAD, &hash[..63]));
        assert!(format!("{:#}", compare_netlist(&short, &excerpt).unwrap_err()).contains("garbled"));
        assert!(compare_netlist(&made_on(&excerpt), Path::new("tests/cases/nokit/absent.spice")).is_err());
    }

    /// The bench header of a corner, with the kit's model lines.
    fn kit_header(corner: &str) -> String {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let table = corners::read_corners(&root.join("signoff/gpio.limits.toml")).unwrap();
        let corner = corners::find(&table, corner).unwrap();
        let library = PathBuf::from(expand("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"));
        corners::model_lines(&library, corner).unwrap().iter().map(|l| l.spice()).collect::<Vec<_>>().join("\n")
    }

    #[test]
    fn bench_preparation_substitutes_the_extraction_s_esd_nfet() {
        let excerpt = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(EXCERPT);
        let dir = scratch("prepare");
        let prepared = dir.join("netlist.spice");
        let header = kit_header("tt");
        let changes = prepare_netlist(&header, Path::new("/"), &excerpt, &prepared, "sky130_fd_io__top_gpiov2").unwrap();
        let names: Vec<&str> = changes.iter().map(|c| c.instance.as_str()).collect();
        assert_eq!(names, ["X469", "X1474"]);
        assert!(changes.iter().all(|c| c.replacement.as_deref() == Some("sky130_fd_pr__nfet_g5v0d10v5") && c.w == 5.57));
        let text = std::fs::read_to_string(&prepared).unwrap();
        assert!(!text.contains("esd_nfet") && text.contains("X469 VSSD VSSD"));

        // a pfet narrower than every bin is named, and nothing is substituted for it
        let narrow = dir.join("narrow.spice");
        let source = std::fs::read_to_string(&excerpt).unwrap();
        assert!(source.contains("sky130_fd_pr__pfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.6"));
        std::fs::write(&narrow, source.replace("ps=1.28 w=1 l=0.6", "ps=1.28 w=0.05 l=0.6")).unwrap();
        let e = format!("{:#}", prepare_netlist(&header, Path::new("/"), &narrow, &prepared, "sky130_fd_io__top_gpiov2").unwrap_err());
        assert!(e.contains("X0") && e.contains("sky130_fd_pr__pfet_g5v0d10v5") && e.contains("fits no model bin"), "{e}");

        // a header without the fet models cannot check the bins
        assert!(prepare_netlist(".param x=1", Path::new("/"), &excerpt, &prepared, "sky130_fd_io__top_gpiov2").is_err());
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

    fn named_file(name: &str, max_corner: &str) -> IbisFile {
        let mut file = file_with_source(&format!(
            "Column typ: corner tt (tt, res typ).\nColumn min: corner ss (ss, res high).\nColumn max: corner {max_corner} (ff, res low)."
        ));
        file.file_name = name.to_string();
        file
    }

    #[test]
    fn files_are_chosen_by_the_corners_their_source_names() {
        let warm = named_file("sky130_gpio.ibs", "ff");
        let cold = named_file("sky130_gpio_m55.ibs", "ff_m55");
        for (files, warm_at, cold_at) in [(vec![&warm, &cold], 0, 1), (vec![&cold, &warm], 1, 0)] {
            let tt = select_files(&files, "tt").unwrap();
            assert_eq!(tt, Selection { played: vec![(0, Column::Typ), (1, Column::Typ)], skipped: vec![] });

            let ff = select_files(&files, "ff").unwrap();
            assert_eq!(ff.played, vec![(warm_at, Column::Max)]);
            assert_eq!(ff.skipped.len(), 1);
            assert_eq!(ff.skipped[0].0, cold_at);
            assert!(ff.skipped[0].1.contains("no column for corner ff"), "{}", ff.skipped[0].1);

            let m55 = select_files(&files, "ff_m55").unwrap();
            assert_eq!(m55.played, vec![(cold_at, Column::Max)]);
            assert_eq!(m55.skipped.iter().map(|s| s.0).collect::<Vec<_>>(), vec![warm_at]);

            let e = select_files(&files, "nokit_corner").unwrap_err().to_string();
            assert!(e.contains("nokit_corner") && e.contains("sky130_gpio.ibs") && e.contains("sky130_gpio_m55.ibs"), "{e}");
        }

        // no [Source] at all
        let mut bare = named_file("bare.ibs", "ff");
        bare.source = None;
        assert!(select_files(&[&warm, &bare], "tt").is_err());
    }

    #[test]
    fn files_sharing_a_stem_are_refused() {
        let dir = std::env::temp_dir().join(format!("oblique-verify-stems-{}", std::process::id()));
        let text = include_str!("../../tests/cases/ibis/c_comp_corners.ibs");
        for folder in ["a", "b"] {
            std::fs::create_dir_all(dir.join(folder)).unwrap();
            std::fs::write(dir.join(folder).join("c_comp_corners.ibs"), text).unwrap();
        }
        let one = dir.join("a/c_comp_corners.ibs");
        assert_eq!(read_files(std::slice::from_ref(&one)).unwrap()[0].stem, "c_comp_corners");
        let e = read_files(&[one.clone(), dir.join("b/c_comp_corners.ibs")]).err().unwrap().to_string();
        assert!(e.contains("share the stem c_comp_corners"), "{e}");
        assert!(read_files(&[one, dir.join("nokit.ibs")]).is_err());
        assert!(read_files(&[]).is_err());
    }

    fn ff() -> Corner {
        Corner { name: "ff".into(), process: "ff".into(), res: "low".into(), cap: "low".into(), vcore: 1.95, vio: 3.6, temp: -40.0 }
    }

    #[test]
    fn kit_job_biases_the_pad_at_the_view_s_vddio() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let netlist = root.join("tests/cases/hand/pad.spice");
        let names = vec!["gpio_strong".to_string(), "gpio_input".to_string()];
        let cache = std::env::temp_dir().join("oblique-verify-kit-cache");
        let job = kit_vddio_job(&root, "* models\n.temp -40", &netlist, "hand_linear_pad", &ff(), 5.5, &names, &cache).unwrap();
        assert_eq!(job.name, "verify_ff_kit_vddio");
        assert_eq!(job.modes, names);

        // supplies and pad ramp
        let line = |head: &str| job.deck.lines().find(|l| l.starts_with(head)).unwrap().to_string();
        assert_eq!(line("VVIO"), "VVIO   VIO   0 DC 5.5");
        assert_eq!(line("VVCORE"), "VVCORE VCORE 0 DC 1.95");
        assert_eq!(line("VPAD"), format!("VPAD PAD 0 {}", ramp_source(&Corner { vio: 5.5, ..ff() })));
        assert!(line("VPAD").starts_with("VPAD PAD 0 DC 0 PWL(0 0 1e-8 0 ") && line("VPAD").ends_with(" 5.5)"));

        // driver-off sweep and ramp
        let labels: Vec<&str> = job.points.iter().map(|p| p.label.as_str()).collect();
        assert_eq!(labels, ["gpio_strong/off", "gpio_strong/ramp", "gpio_input/off", "gpio_input/ramp"]);
        assert!(job.points[0].analysis.contains("-1.6975 7.1975"), "{}", job.points[0].analysis);
        assert!(job.points[0].alters.contains(&"alter voen dc=1.95".to_string()));
    }

    #[test]
    fn short_table_is_held_at_its_end_rows() {
        let table = [(0.0, 1.0), (1.0, 3.0)];
        let h = held(&table, -2.0, 4.0);
        assert_eq!(h, vec![(-2.0, 1.0), (0.0, 1.0), (1.0, 3.0), (4.0, 3.0)]);
        assert_eq!(held(&table, 0.5, 0.7), table.to_vec());
    }
}
