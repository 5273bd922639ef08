// ---------------------------------------------------------------------------
// extraction.rs : Magic extraction of a hand layout
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use oblique_trace::config::Kit;
use oblique_trace::pad::extract::extract;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// A kit file of the hand layout with some of its lines replaced, written
/// under build/tests/extract/NAME/.
fn kit_with(name: &str, replace: &[(&str, &str)]) -> Kit {
    let mut text = std::fs::read_to_string(root().join("tests/cases/extract/kit.toml")).unwrap();
    for (from, to) in replace {
        assert!(text.contains(from), "{from} is not in the hand kit file");
        text = text.replace(from, to);
    }
    let folder = root().join("build/tests/extract").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("kit.toml");
    std::fs::write(&path, text).unwrap();
    Kit::read(&path).unwrap()
}

fn capacitance(text: &str, a: &str, b: &str) -> f64 {
    text.lines()
        .filter(|l| l.starts_with('C'))
        .map(|l| l.split_whitespace().collect::<Vec<_>>())
        .find(|w| (w[1] == a && w[2] == b) || (w[1] == b && w[2] == a))
        .map(|w| w[3].trim_end_matches('f').parse::<f64>().unwrap())
        .unwrap_or_else(|| panic!("no capacitor between {a} and {b} in:\n{text}"))
}

// ---------------------------------------------------------------------------
// Cases
// ---------------------------------------------------------------------------

#[test]
fn hand_layout_is_extracted_in_the_schematic_order_and_reused() {
    std::env::set_current_dir(root()).unwrap();
    let kit = kit_with("plates", &[("build/tests/extract/hand_pad_layout.spice", "build/tests/extract/plates/out.spice")]);
    let _ = std::fs::remove_file(&kit.netlist);
    let first = extract(&root(), &kit).unwrap();
    assert!(!first.reused);
    let text = std::fs::read_to_string(&first.netlist).unwrap();
    assert!(text.contains(".subckt hand_pad_layout VSS PAD\n"), "{text}");
    assert!(text.contains("hand_pad_layout_flat\n.ends hand_pad_layout"), "{text}");

    // plate capacitances: the 10 um square plate to the substrate exceeds the 2 um strip's
    let pad = capacitance(&text, "PAD", "VSUBS");
    let strip = capacitance(&text, "VSS", "VSUBS");
    assert!(pad > 2.0 && pad < 8.0, "PAD plate {pad} fF");
    assert!(pad > 2.0 * strip, "PAD {pad} fF against VSS {strip} fF");

    let second = extract(&root(), &kit).unwrap();
    assert!(second.reused);
    assert_eq!(std::fs::read_to_string(&second.netlist).unwrap(), text);
}

#[test]
fn port_missing_from_the_layout_is_named() {
    std::env::set_current_dir(root()).unwrap();
    let kit = kit_with(
        "extra_port",
        &[
            ("tests/cases/extract/pad.spice", "tests/cases/extract/pad_extra_port.spice"),
            ("build/tests/extract/hand_pad_layout.spice", "build/tests/extract/extra_port/out.spice"),
        ],
    );
    let e = format!("{:#}", extract(&root(), &kit).unwrap_err());
    assert!(e.contains("OUT") && e.contains("not ports of the layout"), "{e}");
    assert!(!Path::new(&kit.netlist).exists(), "no netlist is written");
}

#[test]
fn garbled_layout_fails() {
    std::env::set_current_dir(root()).unwrap();
    let kit = kit_with(
        "garbled",
        &[
            ("tests/cases/extract/hand_pad_layout.mag", "tests/cases/extract/garbled/hand_pad_layout.mag"),
            ("search  = [\"tests/cases/extract\"]", "search  = [\"tests/cases/extract/garbled\"]"),
            ("build/tests/extract/hand_pad_layout.spice", "build/tests/extract/garbled/out.spice"),
        ],
    );
    let e = format!("{:#}", extract(&root(), &kit).unwrap_err());
    assert!(e.contains("extraction of hand_pad_layout"), "{e}");
    assert!(!Path::new(&kit.netlist).exists(), "no netlist is written");
}

#[test]
fn missing_layout_fails_when_the_kit_is_read() {
    let folder = root().join("build/tests/extract/missing");
    std::fs::create_dir_all(&folder).unwrap();
    let text = std::fs::read_to_string(root().join("tests/cases/extract/kit.toml"))
        .unwrap()
        .replace("tests/cases/extract/hand_pad_layout.mag", "tests/cases/extract/nokit_pad.mag");
    let path = folder.join("kit.toml");
    std::fs::write(&path, text).unwrap();
    std::env::set_current_dir(root()).unwrap();
    let e = format!("{:#}", Kit::read(&path).unwrap_err());
    assert!(e.contains("kit layout") && e.contains("nokit_pad.mag"), "{e}");
}
