// ---------------------------------------------------------------------------
// ranking.rs : load-line ranking of a file against the transistor pad
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};

use super::loadline::{self, LOAD_R, TIE_BAND};
use super::staged::played_models;
use super::verify::{Given, compare_model_files, compare_netlist, named_column, read_files};
use crate::ibis::model::{Column, ModelType};
use crate::pad::bench::{OUT_DC, analysis, bias_deck, fixture_load};
use crate::pad::corners::Corner;
use crate::pad::modes;
use crate::spice::job::Job;
use crate::spice::session::Point;
use crate::spice::worker::JobResult;

// ---------------------------------------------------------------------------
// Plan
// ---------------------------------------------------------------------------

/// The ranked models of one file and the job of their direct runs.
pub struct RankPlan {
    pub path: PathBuf,
    pub(crate) given: Given,
    pub pulldowns: Vec<String>,
    pub pullups: Vec<String>,
    pub job: Job,
}

pub fn job_name(corner: &str) -> String {
    format!("verify_{corner}_rank")
}

fn label(model: &str, pulldown: bool) -> String {
    format!("{model}/rank_{}", if pulldown { "pulldown" } else { "pullup" })
}

/// The direct runs of the file's output models into LOAD_R at the corner of
/// its typ column: the driver low against LOAD_R to Vio and the driver high
/// against LOAD_R to ground, each an operating point. At any other corner
/// the reason is returned instead.
#[allow(clippy::too_many_arguments)]
pub fn plan(root: &Path, header: &str, header_folder: &Path, prepared: &Path, handed: &Path, cell: &str, corner: &Corner, path: &Path, cache: &Path) -> Result<std::result::Result<RankPlan, String>> {
    let given = read_files(&[path.to_path_buf()])?.remove(0);
    let file = &given.file;
    if named_column(file, &corner.name)? != Some(Column::Typ) {
        return Ok(Err(format!("the ranking takes the typ column of {}, whose corner is not {}", path.display(), corner.name)));
    }
    compare_model_files(file, &corner.name, header, header_folder).with_context(|| format!("{}", path.display()))?;
    compare_netlist(file, handed).with_context(|| format!("{}", path.display()))?;

    // ranked models and their points
    let mut pulldowns = Vec::new();
    let mut pullups = Vec::new();
    let mut points = Vec::new();
    for model in played_models(&file.models) {
        if model.model_type == ModelType::Input {
            continue;
        }
        let mode = modes::find(&model.name)?;
        for (pulldown, present) in [(true, model.pulldown.is_some()), (false, model.pullup.is_some())] {
            if !present {
                continue;
            }
            let mut alters = modes::alters(&mode, corner.vcore, false, !pulldown);
            alters.push(format!("alter rfix = {LOAD_R:e}"));
            alters.push(format!("alter vfix dc={}", if pulldown { corner.vio } else { 0.0 }));
            points.push(Point { label: label(&model.name, pulldown), alters, saves: vec!["v(pad)".into()], analysis: analysis(root, "final_op.sp", &[])? });
            if pulldown { pulldowns.push(model.name.clone()) } else { pullups.push(model.name.clone()) }
        }
    }
    if pulldowns.len() + pullups.len() == 0 {
        bail!("{} holds no output model to rank", path.display());
    }
    let deck = bias_deck(root, header, prepared, cell, corner, OUT_DC, &fixture_load(root)?)?;
    let job = Job {
        name: job_name(&corner.name),
        corner: corner.name.clone(),
        modes: played_models(&file.models).iter().map(|m| m.name.clone()).collect(),
        deck,
        cache: cache.to_path_buf(),
        points,
        withhold_halted: false,
    };
    Ok(Ok(RankPlan { path: path.to_path_buf(), given, pulldowns, pullups, job }))
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

/// loadline_error_pct with its item, and rank_agrees.
pub struct RankFigures {
    pub loadline_error_pct: (String, f64),
    pub rank_agrees: f64,
}

/// The transistor's current into LOAD_R from its operating point: into the
/// pad from Vio for a pull-down, out of it to ground for a pull-up.
pub fn spice_current(pad: f64, vio: f64, pulldown: bool) -> Result<f64> {
    if !pad.is_finite() {
        bail!("the pad voltage {pad} is not finite");
    }
    Ok(if pulldown { (vio - pad) / LOAD_R } else { pad / LOAD_R })
}

/// Both rankings of the plan from its job's result; a side whose file table
/// meets no load line gives rank_agrees 0.
pub fn figures(plan: &RankPlan, result: &JobResult, vio: f64) -> Result<RankFigures> {
    let mut errors: Vec<(String, f64)> = Vec::new();
    let mut agrees = true;
    for (pulldown, names) in [(true, &plan.pulldowns), (false, &plan.pullups)] {
        if names.is_empty() {
            continue;
        }
        let side = if pulldown { "pull-down" } else { "pull-up" };
        let mut file_currents = Vec::new();
        let mut spice_currents = Vec::new();
        let mut met = true;
        for name in names.iter() {
            let model = plan.given.file.models.iter().find(|m| &m.name == name).ok_or_else(|| anyhow!("model {name} is gone from the file"))?;
            let vectors = result.by_label(&label(name, pulldown))?;
            let pad = *vectors.real("v(pad)")?.first().ok_or_else(|| anyhow!("point {} has no pad voltage", label(name, pulldown)))?;
            let spice = spice_current(pad, vio, pulldown)?;
            let crossing = if pulldown { loadline::pulldown_current(model, LOAD_R)? } else { loadline::pullup_current(model, LOAD_R)? };
            match crossing {
                Some(crossing) => {
                    eprintln!(
                        "verify: load line of the {side} of {name}: file {:.4} mA at {:.4} V, transistor {:.4} mA at {pad:.4} V",
                        crossing.current * 1e3,
                        crossing.voltage,
                        spice * 1e3
                    );
                    file_currents.push((name.clone(), crossing.current));
                }
                None => {
                    eprintln!("verify: load line of the {side} of {name}: the file's table meets no {LOAD_R} ohm load line, transistor {:.4} mA", spice * 1e3);
                    met = false;
                }
            }
            spice_currents.push((name.clone(), spice));
        }
        if !met {
            agrees = false;
            continue;
        }
        let agreement = loadline::orders_agree(&file_currents, &spice_currents, TIE_BAND)?;
        eprintln!("verify: {side} order of the file:       {}", agreement.file_order);
        eprintln!("verify: {side} order of the transistor: {}", agreement.spice_order);
        for disagreement in &agreement.disagreements {
            eprintln!("verify: {side} orders differ: {disagreement}");
        }
        agrees &= agreement.agrees;
        let (name, error) = loadline::worst_error_pct(&file_currents, &spice_currents)?;
        errors.push((format!("{name} {side}"), error));
    }
    let worst = errors
        .into_iter()
        .max_by(|a, b| a.1.total_cmp(&b.1))
        .ok_or_else(|| anyhow!("no load-line current of {} could be compared", plan.path.display()))?;
    Ok(RankFigures { loadline_error_pct: worst, rank_agrees: if agrees { 1.0 } else { 0.0 } })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    /// The linear driver case in a scratch folder under its own file name,
    /// with `edit` applied to its text.
    fn case_with(name: &str, edit: impl Fn(&str) -> String) -> Result<Vec<Given>> {
        let folder = std::env::temp_dir().join(format!("oblique-ranking-{name}-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("linear_driver.ibs");
        std::fs::write(&path, edit(include_str!("../../tests/cases/ibis/linear_driver.ibs"))).unwrap();
        read_files(&[path])
    }

    #[test]
    fn a_ranked_file_without_or_with_a_garbled_pulldown_fails() {
        assert!(case_with("whole", |text| text.to_string()).is_ok());

        // [Pulldown] and its rows dropped: the rule check refuses the I/O model
        let missing = case_with("missing", |text| {
            let start = text.find("[Pulldown]").unwrap();
            let end = start + text[start..].find("[Pullup]").unwrap();
            format!("{}{}", &text[..start], &text[end..])
        });
        let error = format!("{:#}", missing.err().unwrap());
        assert!(error.contains("[Pulldown]"), "{error}");

        // a row of [Pulldown] with a word for a current: the parser refuses it
        let garbled = case_with("garbled", |text| {
            let start = text.find("[Pulldown]").unwrap();
            let row = start + text[start..].find('\n').unwrap() + 1;
            let row = row + text[row..].find(|c: char| c == '-' || c.is_ascii_digit()).unwrap();
            format!("{}-1.0 oops NA NA\n{}", &text[..row], &text[row..])
        });
        assert!(garbled.is_err());
    }

    #[test]
    fn spice_current_by_side() {
        // 2.3 V at the pad: 20 mA from Vio = 3.3 V, 46 mA to ground
        assert!((spice_current(2.3, 3.3, true).unwrap() - 0.020).abs() < 1e-12);
        assert!((spice_current(2.3, 3.3, false).unwrap() - 0.046).abs() < 1e-12);
        assert!(spice_current(f64::NAN, 3.3, true).is_err());
    }
}
