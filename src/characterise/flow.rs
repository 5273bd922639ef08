// ---------------------------------------------------------------------------
// flow.rs : corner and mode sweeps to written IBIS files
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use super::{ccomp, decimate, iv, thresholds};
use crate::config::{FileColumns, Kit, PackageValues, RunConfig, portable};
use crate::ibis::model::*;
use crate::ibis::{parser, rules, writer};
use crate::pad::bench::{analysis, bias_deck, ramp_point};
use crate::pad::corners::{self, Corner, ModelLine};
use crate::pad::modes::{self, Mode};
use crate::pad::netlist::{self, Change, OutOfBin};
use crate::spice::session::Point;
use crate::spice::worker::{self, Job, JobResult};

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

pub const SWEEP_STEP: f64 = 0.01;
pub const SWEEP_SPAN: f64 = 7.2;
pub const TABLE_RANGE: (f64, f64) = (-3.6, 7.2);
pub const RAMP_DELAY: f64 = 10e-9;
pub const RAMP_TIME: f64 = 2e-6;
pub const RAMP_HOLD: f64 = 20e-6;
pub const RAMP_MAX_STEP: f64 = 10e-9;
pub const SETTLE_SHARE: f64 = 0.001;
pub const DECIMATION_RELATIVE: f64 = 0.005;
pub const DECIMATION_FLOOR_SHARE: f64 = 0.01;
pub const MAX_IV_ROWS: usize = 100;
pub const RREF: f64 = 50.0;

// ---------------------------------------------------------------------------
// Options
// ---------------------------------------------------------------------------

pub struct Options {
    pub root: PathBuf,
    pub config: PathBuf,
    pub limits: PathBuf,
    pub kit: PathBuf,
    pub package: PathBuf,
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
}

/// One run folder a configuration, so that runs of two configurations
/// never share a worker folder.
fn runs_folder(options: &Options) -> Result<PathBuf> {
    let stem = options
        .config
        .file_stem()
        .ok_or_else(|| anyhow!("configuration {} has no file name", options.config.display()))?;
    Ok(options.root.join("build/runs").join(stem))
}

pub fn model_text(lines: &[ModelLine], corner: &Corner) -> String {
    let mut text: Vec<String> = lines.iter().map(|l| l.spice()).collect();
    text.push(format!(".temp {}", corner.temp));
    text.join("\n")
}

fn corner_deck(options: &Options, kit: &Kit, corner: &Corner) -> Result<CornerDeck> {
    let model_lines = corners::model_lines(&kit.library, corner)?;
    let fet_files: Vec<PathBuf> = model_lines
        .iter()
        .filter_map(|l| match l {
            ModelLine::Include(p) if p.file_name().is_some_and(|n| n.to_string_lossy().starts_with("models_fet")) => {
                Some(p.clone())
            }
            _ => None,
        })
        .collect();
    let bins = netlist::bins_from_files(&fet_files)?;
    let folder = runs_folder(options)?.join("prepared").join(&corner.name);
    std::fs::create_dir_all(&folder)?;
    let prepared = folder.join("netlist.spice");
    let changes = netlist::prepare_file(&kit.netlist, &prepared, &kit.cell, &bins, options.out_of_bin)?;
    let deck = bias_deck(
        &options.root,
        &model_text(&model_lines, corner),
        &prepared,
        &kit.cell,
        corner,
        &format!(
            "DC 0 PWL(0 {vio} {:e} {vio} {:e} 0 {:e} 0)",
            RAMP_DELAY,
            RAMP_DELAY + RAMP_TIME,
            RAMP_DELAY + RAMP_TIME + RAMP_HOLD,
            vio = corner.vio
        ),
    )?;
    Ok(CornerDeck { corner: corner.clone(), model_lines, changes, deck })
}

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

fn sweep_start(corner: &Corner) -> f64 {
    ((corner.vio - SWEEP_SPAN) / SWEEP_STEP).round() * SWEEP_STEP
}

pub fn points(root: &Path, mode: &Mode, corner: &Corner) -> Result<Vec<Point>> {
    let mut points = Vec::new();
    let sweep = analysis(
        root,
        "iv_sweep.sp",
        &[
            ("start", format!("{:.4}", sweep_start(corner))),
            ("stop", format!("{:.4}", SWEEP_SPAN)),
            ("step", format!("{SWEEP_STEP}")),
        ],
    )?;
    points.extend(modes::state_sweeps(mode, corner.vcore, &sweep));
    points.push(ramp_point(root, mode, corner, RAMP_MAX_STEP, RAMP_DELAY + RAMP_TIME + RAMP_HOLD)?);
    for (label, start, stop, step) in [("up", 0.0, corner.vio, SWEEP_STEP), ("down", corner.vio, 0.0, -SWEEP_STEP)] {
        points.push(Point {
            label: format!("{}/{label}", mode.name),
            alters: modes::alters(mode, corner.vcore, true, false),
            saves: vec!["v(in)".into(), "vpad#branch".into()],
            analysis: analysis(
                root,
                "iv_sweep.sp",
                &[("start", format!("{start:.4}")), ("stop", format!("{stop:.4}")), ("step", format!("{step}"))],
            )?,
        });
    }
    Ok(points)
}

// ---------------------------------------------------------------------------
// Extraction of one mode at one corner
// ---------------------------------------------------------------------------

pub struct Extracted {
    pub tables: iv::DriverTables,
    pub c_comp: f64,
    pub trips: thresholds::Trips,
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
    let (voltage, low) = sweep_currents(result, &format!("{name}/low"))?;
    let (v_high, high) = sweep_currents(result, &format!("{name}/high"))?;
    let (v_off, off) = sweep_currents(result, &format!("{name}/off"))?;
    if v_high != voltage || v_off != voltage {
        bail!("mode {name} at {}: the three sweeps differ in voltage", corner.name);
    }
    let tables = iv::split(&iv::Sweeps { voltage, low, high, off }, corner.vio, TABLE_RANGE)
        .with_context(|| format!("mode {name} at {}", corner.name))?;

    let up = result.by_label(&format!("{name}/up"))?;
    let down = result.by_label(&format!("{name}/down"))?;
    let trips = thresholds::trips(
        up.real("v-sweep")?,
        up.real("v(in)")?,
        down.real("v-sweep")?,
        down.real("v(in)")?,
        corner.vcore / 2.0,
    )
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
    let last = *current.last().ok_or_else(|| anyhow!("ramp of {name} returned no sample"))?;
    let bound = SETTLE_SHARE * c_comp * corner.vio / RAMP_TIME;
    if (last - dc[0].1).abs() > bound {
        bail!("C_comp ramp of {name} at {} has not settled: last current {last:e} A, bound {bound:e} A", corner.name);
    }
    Ok(Extracted { tables, c_comp, trips })
}

// ---------------------------------------------------------------------------
// Column merging and decimation
// ---------------------------------------------------------------------------

fn grid_key(v: f64) -> i64 {
    (v * 1e6).round() as i64
}

/// Merges one table of up to three corners onto the typ voltage column and
/// decimates it under the local bound.
pub fn merge_table(columns: [Option<&[(f64, f64)]>; 3], floor: f64) -> Result<IvTable> {
    let typ = columns[0].ok_or_else(|| anyhow!("a table has no typ column"))?;
    let axis: Vec<f64> = typ.iter().map(|(v, _)| *v).collect();
    let mut values: Vec<Option<Vec<f64>>> = Vec::new();
    for column in columns {
        match column {
            None => values.push(None),
            Some(table) => {
                let map: BTreeMap<i64, f64> = table.iter().map(|(v, i)| (grid_key(*v), *i)).collect();
                let merged = axis
                    .iter()
                    .map(|v| map.get(&grid_key(*v)).copied().ok_or_else(|| anyhow!("no point at {v} V in a corner column")))
                    .collect::<Result<Vec<f64>>>()?;
                values.push(Some(merged));
            }
        }
    }
    let present: Vec<&[f64]> = values.iter().flatten().map(|v| v.as_slice()).collect();
    let kept = decimate::decimate(&axis, &present, floor, DECIMATION_RELATIVE, MAX_IV_ROWS)?;
    let rows = kept
        .iter()
        .map(|&k| IvRow {
            voltage: axis[k],
            current: [
                values[0].as_ref().map(|c| c[k]),
                values[1].as_ref().map(|c| c[k]),
                values[2].as_ref().map(|c| c[k]),
            ],
        })
        .collect();
    Ok(IvTable { rows })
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

fn build_model(mode: &Mode, columns: &Columns, extracted: [Option<&Extracted>; 3]) -> Result<Model> {
    let typ = extracted[0].ok_or_else(|| anyhow!("mode {} has no typ extraction", mode.name))?;
    let typ_corner = columns.corners[0].unwrap();

    // Bound each row at 0.5% of max(|I|, 1% of the driver peak between 0 and
    // Vio): the same form as iv_local_error_pct with a quarter of its bound,
    // because a floor of 0.5% of the peak itself allows a local error of 50%
    // where the current is 1% of the peak.
    let pulldown_peak = iv::driver_peak(&typ.tables.pulldown, 0.0, typ_corner.vio)?;
    let pullup_peak = iv::driver_peak(&typ.tables.pullup, 0.0, typ_corner.vio)?;
    let pulldown_floor = DECIMATION_RELATIVE * DECIMATION_FLOOR_SHARE * pulldown_peak;
    let pullup_floor = DECIMATION_RELATIVE * DECIMATION_FLOOR_SHARE * pullup_peak;
    let clamp_floor = pulldown_floor.min(pullup_floor);

    let pick = |f: fn(&iv::DriverTables) -> &Vec<(f64, f64)>| -> [Option<&[(f64, f64)]>; 3] {
        [
            extracted[0].map(|e| f(&e.tables).as_slice()),
            extracted[1].map(|e| f(&e.tables).as_slice()),
            extracted[2].map(|e| f(&e.tables).as_slice()),
        ]
    };
    let pulldown = merge_table(pick(|t| &t.pulldown), pulldown_floor).context("[Pulldown]")?;
    let pullup = merge_table(pick(|t| &t.pullup), pullup_floor).context("[Pullup]")?;
    let gnd_clamp = merge_table(pick(|t| &t.gnd_clamp), clamp_floor).context("[GND Clamp]")?;
    let power_clamp = merge_table(pick(|t| &t.power_clamp), clamp_floor).context("[POWER Clamp]")?;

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

    // guaranteed input levels over the corners
    let trips: Vec<thresholds::Trips> = extracted.iter().flatten().map(|e| e.trips).collect();
    let (vinl, vinh) = thresholds::guaranteed_levels(&trips)?;

    Ok(Model {
        name: mode.name.to_string(),
        model_type: mode.model_type,
        polarity: "Non-Inverting".into(),
        enable: Some("Active-Low".into()),
        vinl: Some(vinl),
        vinh: Some(vinh),
        c_comp,
        c_comp_corners: Some(c_comp_corners),
        vmeas: Some(typ_corner.vio / 2.0),
        cref: Some(0.0),
        rref: Some(RREF),
        vref: Some(typ_corner.vio / 2.0),
        temperature_range: Some(tmm_of(columns, |c| c.temp)),
        voltage_range: Some(tmm_of(columns, |c| c.vio)),
        pullup: Some(pullup),
        pulldown: Some(pulldown),
        gnd_clamp: Some(gnd_clamp),
        power_clamp: Some(power_clamp),
        ramp: None,
        rising_waveforms: Vec::new(),
        falling_waveforms: Vec::new(),
        receiver_thresholds: None,
        model_spec: Vec::new(),
    })
}

pub struct SourceInfo<'a> {
    pub version: &'a str,
    pub kit: &'a Kit,
    pub limits: &'a Path,
    pub decks: Vec<&'a CornerDeck>,
    pub columns: &'a FileColumns,
}

/// The [Source] lines; each model line is written as `model CORNER: LINE`,
/// which verification reads back.
pub fn source_text(info: &SourceInfo) -> String {
    let mut lines = vec![
        format!("Simulated in {} (libngspice) by oblique-trace {}.", info.version, env!("CARGO_PKG_VERSION")),
        format!("Netlist: {}, cell {}.", portable(&info.kit.netlist), info.kit.cell),
        format!("Model library: {}.", portable(&info.kit.library)),
        format!("Corner table: {}.", info.limits.display()),
    ];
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
    let corner_table = corners::read_corners(&options.limits)?;
    let kit = Kit::read(&options.kit)?;
    let package = PackageValues::read(&options.package)?;
    let modes: Vec<Mode> = run.modes.iter().map(|m| modes::find(m)).collect::<Result<_>>()?;
    for mode in &modes {
        if mode.model_type != ModelType::Io {
            bail!("mode {}: only I/O models with both driven sides are built so far", mode.name);
        }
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
        .map(|name| corner_deck(options, &kit, corners::find(&corner_table, name)?))
        .collect::<Result<_>>()?;

    // one job a corner and mode
    let cache = options.root.join("build/cache");
    let mut jobs = Vec::new();
    for deck in &decks {
        for mode in &modes {
            jobs.push(Job {
                name: format!("{}_{}", deck.corner.name, mode.name),
                corner: deck.corner.name.clone(),
                modes: vec![mode.name.to_string()],
                deck: deck.deck.clone(),
                cache: cache.clone(),
                points: points(&options.root, mode, &deck.corner)?,
            });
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
    for result in &results {
        let deck = decks.iter().find(|d| d.corner.name == result.job.corner).unwrap();
        for mode in &modes {
            if result.job.name == format!("{}_{}", deck.corner.name, mode.name) {
                extracted.insert((deck.corner.name.clone(), mode.name.to_string()), extract(result, mode, &deck.corner)?);
            }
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
        let mut models = Vec::new();
        for mode in &modes {
            let pick = |c: Option<&Corner>| c.and_then(|c| extracted.get(&(c.name.clone(), mode.name.to_string())));
            let e = [pick(columns.corners[0]), pick(columns.corners[1]), pick(columns.corners[2])];
            models.push(build_model(mode, &columns, e).with_context(|| format!("model {}", mode.name))?);
        }
        let file_decks: Vec<&CornerDeck> = decks
            .iter()
            .filter(|d| columns.corners.iter().flatten().any(|c| c.name == d.corner.name))
            .collect();
        let changes: Vec<String> = file_decks
            .first()
            .map(|d| d.changes.iter().map(|c| c.describe()).collect())
            .unwrap_or_default();
        let source = source_text(&SourceInfo {
            version: &version,
            kit: &kit,
            limits: options.limits.strip_prefix(&options.root).unwrap_or(&options.limits),
            decks: file_decks,
            columns: file,
        });
        let ibis = build_file(file, &kit, &package, models, source, &changes, &options.run_label)?;
        let text = writer::write(&ibis)?;
        let path = output.join(&file.name);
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
    kit: &Kit,
    package: &PackageValues,
    models: Vec<Model>,
    source: String,
    changes: &[String],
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
        format!("The pad is simulated from the kit netlist of {}, prepared as below.", kit.cell),
    ];
    for change in changes {
        notes.push(format!("Substitution: {change}."));
    }
    if file.min.is_none() {
        notes.push("The min and max columns are NA: only the typ corner was characterised.".into());
    }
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
        disclaimer: Some("Models are simulated from the kit's netlist and device models and carry their limits.".into()),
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
