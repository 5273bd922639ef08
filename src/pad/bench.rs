// ---------------------------------------------------------------------------
// bench.rs : pad benches shared by characterise and verify
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{Result, bail};

use super::corners::Corner;
use super::modes::{self, Mode};
use crate::spice::deck;
use crate::spice::session::Point;

/// Renders the pad bias deck around a prepared netlist.
pub fn bias_deck(root: &Path, models: &str, netlist: &Path, cell: &str, corner: &Corner, pad_source: &str) -> Result<String> {
    deck::render_file(
        &root.join("decks/gpio_bias.sp"),
        &deck::values(&[
            ("models", models.to_string()),
            ("netlist", netlist.display().to_string()),
            ("cell", cell.to_string()),
            ("vio", format!("{}", corner.vio)),
            ("vcore", format!("{}", corner.vcore)),
            ("pad_source", pad_source.to_string()),
        ]),
    )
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
        saves: vec!["vpad#branch".into(), "v(pad)".into()],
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

    // keys of the bias deck with rshunt; a change of a deck or of the key format moves them
    const RAMP_KEY: &str = "b7aac0a24980279befa6926b8e55c0ffd103c209921a340c52e46f4382a632e0";
    const SWEEP_KEY: &str = "6a83b9ab0eeae3273d3b36a2c54f9fa5985e4439cc8cfcc39e4afa67c25a554d";

    #[test]
    fn cache_keys_of_one_point_are_pinned() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let corner = Corner {
            name: "tt".into(),
            process: "tt".into(),
            res: "typ".into(),
            cap: "typ".into(),
            vcore: 1.8,
            vio: 3.3,
            temp: 25.0,
        };
        let netlist = root.join("tests/cases/hand/pad.spice");
        let deck = bias_deck(&root, "* models\n.temp 25", &netlist, "hand_linear_pad", &corner, "DC 0").unwrap();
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
