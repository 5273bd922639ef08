// ---------------------------------------------------------------------------
// cache_keys.rs : pinned cache keys of each kind of point
// ---------------------------------------------------------------------------

use std::path::PathBuf;

use oblique_trace::characterise::flow::{self, RAMP_DELAY, RAMP_HOLD, RAMP_TIME};
use oblique_trace::config::{Kit, PackageValues};
use oblique_trace::ibis::model::Column;
use oblique_trace::ibis::parse;
use oblique_trace::pad::bench::{OUT_DC, OUT_PULSE, bias_deck, fixture_load, pad_source_load};
use oblique_trace::pad::corners::{self, Corner};
use oblique_trace::pad::modes::{self, Mode};
use oblique_trace::pad::netlist::{self, OutOfBin};
use oblique_trace::playback::nets::{self, NetsFile};
use oblique_trace::playback::{timing, verify};
use oblique_trace::spice::cache;
use oblique_trace::spice::session::Point;

const VERSION: &str = "ngspice-45";

// ---------------------------------------------------------------------------
// Hand pad benches
// ---------------------------------------------------------------------------

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The hand pad at its tt corner, prepared as the characteriser prepares a kit netlist.
struct Bench {
    corner: Corner,
    mode: Mode,
    kit: Kit,
    models: String,
    prepared: PathBuf,
}

fn bench(name: &str) -> Bench {
    let root = root();
    let kit = Kit::read(&root.join("tests/cases/hand/kit.toml")).unwrap();
    let corner = corners::find(&corners::read_corners(&root.join("tests/cases/hand/limits.toml")).unwrap(), "tt").unwrap().clone();
    let lines = corners::model_lines(&kit.library, &corner).unwrap();
    let folder = root.join("build/tests/cache_keys").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    let prepared = folder.join("netlist.spice");
    let bins = netlist::bins_from_files(&[]).unwrap();
    netlist::prepare_file(&kit.netlist, &prepared, &kit.cell, &bins, OutOfBin::Substitute).unwrap();
    Bench { models: corners::model_text(&lines, &corner), corner, mode: modes::find("gpio_strong").unwrap(), kit, prepared }
}

impl Bench {
    fn deck(&self, out_source: &str, load: &str) -> String {
        bias_deck(&root(), &self.models, &self.prepared, &self.kit.cell, &self.corner, out_source, load).unwrap()
    }

    /// The characteriser's pad ramp from Vio to 0 V and its hold
    fn ramp_source(&self) -> String {
        format!(
            "DC 0 PWL(0 {vio} {:e} {vio} {:e} 0 {:e} 0)",
            RAMP_DELAY,
            RAMP_DELAY + RAMP_TIME,
            RAMP_DELAY + RAMP_TIME + RAMP_HOLD,
            vio = self.corner.vio
        )
    }
}

fn key(deck: &str, point: &Point) -> String {
    cache::key(VERSION, &cache::normalise_deck(deck, &root()).unwrap(), point)
}

fn labelled<'a>(points: &'a [Point], label: &str) -> &'a Point {
    points.iter().find(|p| p.label == label).unwrap_or_else(|| panic!("no point {label}"))
}

/// Lists every key found when one moves, so that one run names them all.
fn assert_keys(found: &[(String, String)], pinned: &[(&str, &str)]) {
    let pinned: Vec<(String, String)> = pinned.iter().map(|(label, key)| (label.to_string(), key.to_string())).collect();
    let listing: Vec<String> = found.iter().map(|(label, key)| format!("(\"{label}\", \"{key}\"),")).collect();
    assert!(found == pinned.as_slice(), "keys found:\n{}", listing.join("\n"));
}

// ---------------------------------------------------------------------------
// Pins
// ---------------------------------------------------------------------------

#[test]
fn characterisation_keys_are_pinned() {
    let b = bench("characterise");
    let root = root();
    let deck = b.deck(OUT_DC, &pad_source_load(&b.ramp_source()));
    let edge_deck = b.deck(OUT_PULSE, &fixture_load(&root).unwrap());
    let points = flow::points(&root, &b.mode, &b.corner).unwrap();
    let edges = flow::edge_points(&root, &b.mode, &b.corner, true).unwrap();
    let mut found = Vec::new();
    for label in ["gpio_strong/low", "gpio_strong/ramp", "gpio_strong/down", "gpio_strong/up"] {
        found.push((label.to_string(), key(&deck, labelled(&points, label))));
    }
    for label in ["gpio_strong/rise_gnd", "gpio_strong/rise_gnd_fast"] {
        found.push((label.to_string(), key(&edge_deck, labelled(&edges, label))));
    }
    assert_keys(&found, &[
        ("gpio_strong/low",           "6eab976d61e9f23b74a9eac3c0a7df99955feb667ce102dc68b1b8daaccdcdf3"),
        ("gpio_strong/ramp",          "e139b8d89195bebb1b3735f4aa14776875b2572df88bada5667ba27a0f6beb0f"),
        ("gpio_strong/down",          "63c810a1f017b66fed5703c2342e29954ed6463b4205e6ad5e52d071fec02e8e"),
        ("gpio_strong/up",            "6f007247c4ed13ae6f951c7c17cc2196c1847771d559648f8b243939d2717b90"),
        ("gpio_strong/rise_gnd",      "8858df64b528418bd873a04f62ce7c594007b568008343ff64e47a3a30e4cc41"),
        ("gpio_strong/rise_gnd_fast", "560336a408ab429953a2f6d95d6f925179f14a7a5f92dd3cdf8da2e7cd3cd70d"),
    ]);
}

#[test]
fn playback_keys_are_pinned() {
    let b = bench("playback");
    let root = root();
    let cache = root.join("build/tests/cache_keys/cache");
    let mut found = Vec::new();

    // sweep and ramp of verify, at a view VDDIO equal to the corner's Vio
    let names = vec![b.mode.name.to_string()];
    let job = verify::kit_vddio_job(&root, &b.models, &b.prepared, &b.kit.cell, &b.corner, b.corner.vio, &names, &cache).unwrap();
    for label in ["gpio_strong/off", "gpio_strong/ramp"] {
        found.push((format!("verify {label}"), key(&job.deck, labelled(&job.points, label))));
    }

    // transistor pad on series_10cm
    let file = NetsFile::read(&root.join("config/nets.toml")).unwrap();
    let package = PackageValues::at_corner(&root.join("config/package.toml"), &b.corner.name).unwrap();
    let load = nets::load_text(&file, package, b.corner.vio).unwrap();
    let chosen = file.select("series_10cm", false).unwrap();
    let runs = timing::runs(&file, &chosen[..1], package, false).unwrap();
    let net_deck = b.deck(OUT_PULSE, &load);
    let transistor = timing::transistor_points(&root, &file, &b.mode, &b.corner, &runs).unwrap();
    let run = format!("{}/{}", b.mode.name, runs[0].label);
    for label in [run.clone(), timing::final_label(&run)] {
        found.push((format!("transistor {label}"), key(&net_deck, labelled(&transistor, &label))));
    }

    // behavioural decks of a linear driver
    let text = std::fs::read_to_string(root.join("tests/cases/ibis/linear_driver.ibs")).unwrap();
    let model = parse(&text).unwrap().models[0].clone();
    let behavioural =
        timing::behavioural_jobs(&root, &file, "linear_driver", &model, Column::Typ, &b.corner, 2e-12, &load, &runs, &cache).unwrap();
    for job in &behavioural.jobs {
        for point in &job.points {
            let kind = job.name.trim_start_matches("playback_tt_linear_driver_gpio_strong_");
            found.push((format!("behavioural {kind} {}", point.label), key(&job.deck, point)));
        }
    }

    // an input through the source net, transistor and behavioural
    let input = modes::find("gpio_input").unwrap();
    let runs = timing::runs(&file, &file.select("series_10cm", true).unwrap(), package, true).unwrap();
    let transistor = timing::transistor_points(&root, &file, &input, &b.corner, &runs).unwrap();
    let run = format!("{}/{}", input.name, runs[0].label);
    for label in [run.clone(), timing::final_label(&run)] {
        found.push((format!("transistor {label}"), key(&net_deck, labelled(&transistor, &label))));
    }
    let text = std::fs::read_to_string(root.join("tests/cases/ibis/corner_na_column.ibs")).unwrap();
    let model = parse(&text).unwrap().models[0].clone();
    let behavioural =
        timing::behavioural_jobs(&root, &file, "corner_na_column", &model, Column::Typ, &b.corner, 2.1e-12, &load, &runs, &cache).unwrap();
    let job = &behavioural.jobs[0];
    assert_eq!(job.name, "playback_tt_corner_na_column_gpio_in_input");
    found.push((format!("behavioural input {}", job.points[0].label), key(&job.deck, &job.points[0])));
    assert_keys(&found, &[
        ("verify gpio_strong/off",                                 "bf72b419e6882f01dab46b8403e14ac6859e0918f587c6c9bc307c72f18de52b"),
        ("verify gpio_strong/ramp",                                "a6cadcc4c26f14fce6601ba6b22e4e80c3f09900d44a2414545230e9705917a6"),
        ("transistor gpio_strong/series_10cm_rise",                "abb8baf86b8559a923894b7ccf5adfaa942795356faf06058418bf82ab0bfb57"),
        ("transistor gpio_strong/series_10cm_rise_final",          "ba49f02a2649875d98a1116e02c53777592af1ba38285e0e3d709a841e026866"),
        ("behavioural rise_waveform gpio_strong/series_10cm_rise", "f23634131e2501eacbfbad7a7fddee0ab83472fa1625d1a5366f943d8721c184"),
        ("behavioural rise_ramp gpio_strong/series_10cm_rise",     "3c15051e261b78ec8660a3943efafd8e08062916188f937d28e00930b2fe262d"),
        ("behavioural fall_waveform gpio_strong/series_10cm_fall", "6f0557613e188e4f86a4b7f20afa1d002845c07418757af6bf0b3c8f0962660e"),
        ("behavioural fall_ramp gpio_strong/series_10cm_fall",     "53a4671c4e08612fb152cc7724c705d53a6ba99bc7f0f7c7e1c57504eb4c2cb2"),
        ("transistor gpio_input/series_10cm_rise",                 "1e78192d3243b27487296602f6dca72dccc7bade1b06e41f924c7e0e6eb26755"),
        ("transistor gpio_input/series_10cm_rise_final",           "50e82eadc26f2a5ee0267274283a46bc4722da6d5ab4ff834eb64122c07a6a82"),
        ("behavioural input gpio_in/series_10cm_rise",             "4bcf8da3021763ebe958eec567fbc0f393bb8e4b6526eda25a4580f15bdbfe5f"),
    ]);
}
