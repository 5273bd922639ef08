// ---------------------------------------------------------------------------
// bench.rs : pad benches shared by characterise and verify
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{Result, bail};

use super::corners::Corner;
use super::modes::{self, Mode};
use crate::spice::deck;
use crate::spice::session::Point;

/// OUT of the DC and ramp decks, set by `alter vout dc=`
pub const OUT_DC: &str = "DC 0";

/// OUT of the edge decks: a flat pulse that each point sets by alter
pub const OUT_PULSE: &str = "DC 0 PULSE(0 0 1e-9 1e-10 1e-10 1 2)";

/// OUT edge of the edge points: delay and 0 to 100% time
pub const OUT_DELAY: f64 = 1e-9;
pub const OUT_EDGE: f64 = 100e-12;

/// Output step and step limit of a full edge run, whose tightened error
/// control resolves the edge and whose limit bounds the slow tail
pub const OUTPUT_STEP: f64 = OUT_EDGE;
pub const TAIL_STEP: f64 = 1e-9;

/// Window and uniform step limit of the fast run of a waveform edge, a fifth
/// of OUT's edge, which the switching coefficients are solved from
pub const FAST_WINDOW: f64 = 20e-9;
pub const FAST_STEP: f64 = 20e-12;

/// Renders the pad bias deck around a prepared netlist, with OUT's source
/// and the lines that load the pad.
pub fn bias_deck(
    root: &Path,
    models: &str,
    netlist: &Path,
    cell: &str,
    corner: &Corner,
    out_source: &str,
    load: &str,
) -> Result<String> {
    deck::render_file(
        &root.join("decks/gpio_bias.sp"),
        &deck::values(&[
            ("models", models.to_string()),
            ("netlist", netlist.display().to_string()),
            ("cell", cell.to_string()),
            ("vio", format!("{}", corner.vio)),
            ("vcore", format!("{}", corner.vcore)),
            ("out_source", out_source.to_string()),
            ("load", load.to_string()),
        ]),
    )
}

/// The load of the DC and ramp decks: the pad source.
pub fn pad_source_load(source: &str) -> String {
    format!("VPAD PAD 0 {source}")
}

/// The load of the waveform decks: the fixture at the die pad.
pub fn fixture_load(root: &Path) -> Result<String> {
    deck::render_file(
        &root.join("decks/fixture.sp"),
        &deck::values(&[("r_fixture", format!("{:e}", 50.0)), ("v_fixture", "0".to_string())]),
    )
}

/// The alter of OUT's pulse for one edge to `level` and back never.
pub fn out_edge_alter(rising: bool, vcore: f64) -> String {
    let (from, to) = if rising { (0.0, vcore) } else { (vcore, 0.0) };
    out_ramp_alter(from, to, OUT_EDGE)
}

/// The alter of OUT's pulse for one edge of 0 to 100% time `edge`.
pub fn out_ramp_alter(from: f64, to: f64, edge: f64) -> String {
    format!("alter @vout[pulse] = [ {from} {to} {OUT_DELAY:e} {edge:e} {edge:e} 1 2 ]")
}

/// The 50% time of OUT's edge.
pub fn out_reference() -> f64 {
    OUT_DELAY + OUT_EDGE / 2.0
}

/// An edge transient of a mode with the driver enabled, labelled
/// MODE/LABEL, saving the named vectors.
pub fn edge_point(
    root: &Path,
    mode: &Mode,
    corner: &Corner,
    label: &str,
    rising: bool,
    extra_alters: Vec<String>,
    saves: Vec<String>,
    window: f64,
    steps: (f64, f64),
) -> Result<Point> {
    let mut alters = modes::alters(mode, corner.vcore, false, !rising);
    alters.push(out_edge_alter(rising, corner.vcore));
    alters.extend(extra_alters);
    let stop = OUT_DELAY + OUT_EDGE + window;
    Ok(Point {
        label: format!("{}/{label}", mode.name),
        alters,
        saves,
        analysis: analysis(
            root,
            "edge_tran.sp",
            &[("step", format!("{:e}", steps.0)), ("stop", format!("{stop:e}")), ("max_step", format!("{:e}", steps.1))],
        )?,
    })
}

/// The analysis line of a one-line analysis template.
pub fn analysis(root: &Path, template: &str, values: &[(&str, String)]) -> Result<String> {
    let text = deck::render_file(&root.join("decks").join(template), &deck::values(values))?;
    let lines: Vec<&str> = text.lines().skip(1).filter(|l| !l.trim().is_empty()).collect();
    if lines.len() != 1 {
        bail!("analysis template {template} must hold one analysis line");
    }
    Ok(lines[0].to_string())
}

/// The driver-off transient of a pad ramp, labelled MODE/ramp.
pub fn ramp_point(root: &Path, mode: &Mode, corner: &Corner, max_step: f64, stop: f64) -> Result<Point> {
    Ok(Point {
        label: format!("{}/ramp", mode.name),
        alters: modes::alters(mode, corner.vcore, true, false),
        saves: vec!["vpad#branch".into(), "v(pad)".into(), "v(in)".into()],
        analysis: analysis(
            root,
            "ccomp_ramp.sp",
            &[("step", format!("{max_step:e}")), ("stop", format!("{stop:e}")), ("max_step", format!("{max_step:e}"))],
        )?,
    })
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    use std::path::PathBuf;

    use crate::spice::cache;

    // keys of the bias deck with its load placeholder; a change of a deck or of the key format moves them
    const RAMP_KEY: &str = "9aa5ff21eb61ce6ea1661183e40f46326093bc5c530d909a10823503022dedc5";
    const SWEEP_KEY: &str = "8cf3a82d2706982a343309ae2df67d46344b2f67a2d171d0c0badb850cb8a700";

    #[test]
    fn cache_keys_of_one_point_are_pinned() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let corner = crate::pad::corners::tt_for_tests();
        let netlist = root.join("tests/cases/hand/pad.spice");
        let deck = bias_deck(&root, "* models\n.temp 25", &netlist, "hand_linear_pad", &corner, OUT_DC, &pad_source_load("DC 0")).unwrap();
        let normalised = cache::normalise_deck(&deck, &root).unwrap();
        let mode = modes::find("gpio_strong").unwrap();

        let ramp = ramp_point(&root, &mode, &corner, 10e-9, 2.2e-5).unwrap();
        assert_eq!(cache::key("ngspice-45", &normalised, &ramp), RAMP_KEY);

        let sweep = analysis(&root, "iv_sweep.sp", &[("start", "-3.9000".into()), ("stop", "7.2000".into()), ("step", "0.01".into())])
            .unwrap();
        let low = modes::state_sweeps(&mode, corner.vcore, &sweep).remove(0);
        assert_eq!(low.label, "gpio_strong/low");
        assert_eq!(cache::key("ngspice-45", &normalised, &low), SWEEP_KEY);
    }

    #[test]
    fn analysis_template_of_two_lines_fails() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        assert!(analysis(&root, "gpio_bias.sp", &[]).is_err());
        assert!(analysis(&root, "no_such_template.sp", &[]).is_err());
    }
}
