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
    let edges = flow::edge_points(&root, &b.mode, &b.corner, true, true).unwrap();
    let mut found = Vec::new();
    for label in ["gpio_strong/low", "gpio_strong/ramp", "gpio_strong/down", "gpio_strong/up"] {
        found.push((label.to_string(), key(&deck, labelled(&points, label))));
    }
    for label in ["gpio_strong/rise_gnd", "gpio_strong/rise_gnd_fast"] {
        found.push((label.to_string(), key(&edge_deck, labelled(&edges, label))));
    }
    assert_keys(&found, &[
        ("gpio_strong/low",           "48b282c57623c026bd73e601b6218b99b034c68186008792477daf3419d8087d"),
        ("gpio_strong/ramp",          "0e15d091afe2b1298a486b4e978d49392dbd5ff6511d5d77b8f4ab5f9a0dcf44"),
        ("gpio_strong/down",          "f20f01f032db379cf21e0c6388301301eebe3e45af7951bd71377d9367dd94c0"),
        ("gpio_strong/up",            "6334cb54ec457f1a64809e78927892e9fbcf08ac0ed568a0e1380e438ba56d8b"),
        ("gpio_strong/rise_gnd",      "bec90dd3e044f91d07bd2bd1f575b193420cd7e4c2322cd02eacf7e91f1ec7f7"),
        ("gpio_strong/rise_gnd_fast", "b031e87d100638e5fda79a17e8ac7c2ba1a92341beb52f1fec6911c5cca8c7b7"),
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
    let runs = timing::runs(&file, &chosen[..1], package, false, false, (false, false)).unwrap();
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
    let runs = timing::runs(&file, &file.select("series_10cm", true).unwrap(), package, true, false, (false, false)).unwrap();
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
        ("verify gpio_strong/off",                                 "8b44b71993c0e0b13d9265340576d63682b1cfa85af3b6f74f74370b36ef6b83"),
        ("verify gpio_strong/ramp",                                "705b3185fc50998a76b240ba912695d82e85be70ef6cdbe00593751cf0dee1e4"),
        ("transistor gpio_strong/series_10cm_rise",                "986a61676eec498f583bb029d79d51f00d38814b105f2f61cfbed682caee17f6"),
        ("transistor gpio_strong/series_10cm_rise_final",          "fd3fac986f550fed8f419b32490f0ec9498801bafaa619fe080a4935eb9d907a"),
        ("behavioural rise_waveform gpio_strong/series_10cm_rise", "243d151dacaa231ce434b19b2b4594f3f0986e728a38ef5d269f0567592718e6"),
        ("behavioural rise_ramp gpio_strong/series_10cm_rise",     "1f7085efd64865f19e2e0f6c94e3f43cb02aff67bf3b0c494ce00a30eddb3249"),
        ("behavioural fall_waveform gpio_strong/series_10cm_fall", "7c711470eba257a0a11a2014606cfaee1a3df58c42fab1388cf8d9688e20c3bb"),
        ("behavioural fall_ramp gpio_strong/series_10cm_fall",     "b9bb28491d97e554cfbb2e63a850cc90d6c95a385a5b75a7c8d4e666e77f2102"),
        ("transistor gpio_input/series_10cm_rise",                 "a51a9c60c7b3b656e979fa07db8b66e6b2116d238ddcf5a0714fc3119a27dba9"),
        ("transistor gpio_input/series_10cm_rise_final",           "c5ca3a7102a694e688e7827e32c7d329685ac0cfd4f35c014dfda225ffc6f8b3"),
        ("behavioural input gpio_in/series_10cm_rise",             "10665db9e28cc28cdaa0d67d5fb1a3d959372ac6893b6fff2026841f59a7c428"),
    ]);
}
