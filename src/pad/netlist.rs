// ---------------------------------------------------------------------------
// netlist.rs : kit netlist preparation and model bin checks
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use anyhow::{Context, Result, bail};

// ---------------------------------------------------------------------------
// Model bins
// ---------------------------------------------------------------------------

/// Length and width range of one model bin, in metres.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bin {
    pub lmin: f64,
    pub lmax: f64,
    pub wmin: f64,
    pub wmax: f64,
}

pub type Bins = BTreeMap<String, Vec<Bin>>;

/// Reads the bins of the kit's subcircuit-wrapped devices: each device
/// subcircuit names its inner model, whose `.model NAME.N` cards carry
/// lmin, lmax, wmin and wmax.
pub fn read_bins(texts: &[String]) -> Bins {
    let mut model_bins: BTreeMap<String, Vec<Bin>> = BTreeMap::new();
    let mut device_model: BTreeMap<String, String> = BTreeMap::new();
    for text in texts {
        let mut current: Option<(String, BTreeMap<String, f64>)> = None;
        let mut device: Option<String> = None;
        let flush = |current: &mut Option<(String, BTreeMap<String, f64>)>, bins: &mut BTreeMap<String, Vec<Bin>>| {
            if let Some((name, values)) = current.take() {
                if let (Some(&lmin), Some(&lmax), Some(&wmin), Some(&wmax)) =
                    (values.get("lmin"), values.get("lmax"), values.get("wmin"), values.get("wmax"))
                {
                    bins.entry(name).or_default().push(Bin { lmin, lmax, wmin, wmax });
                }
            }
        };
        for line in text.lines() {
            let lower = line.trim().to_ascii_lowercase();
            if lower.starts_with(".subckt") {
                flush(&mut current, &mut model_bins);
                device = lower.split_whitespace().nth(1).map(|s| s.to_string());
            } else if lower.starts_with(".ends") {
                flush(&mut current, &mut model_bins);
                device = None;
            } else if lower.starts_with('m') {
                flush(&mut current, &mut model_bins);
                if let (Some(d), Some(model)) = (device.as_ref(), lower.split_whitespace().nth(5)) {
                    device_model.entry(d.clone()).or_insert_with(|| model.to_string());
                }
            } else if lower.starts_with(".model") {
                flush(&mut current, &mut model_bins);
                let name = lower.split_whitespace().nth(1).unwrap_or("");
                if let Some((base, bin)) = name.rsplit_once('.') {
                    if bin.chars().all(|c| c.is_ascii_digit()) {
                        current = Some((base.to_string(), BTreeMap::new()));
                    }
                }
            } else if lower.starts_with('+') {
                if let Some((_, values)) = current.as_mut() {
                    let body = lower.trim_start_matches('+').replace(" = ", "=").replace("= ", "=").replace(" =", "=");
                    for word in body.split_whitespace() {
                        if let Some((key, value)) = word.split_once('=') {
                            if let Ok(v) = value.parse::<f64>() {
                                values.insert(key.to_string(), v);
                            }
                        }
                    }
                }
            } else if !lower.starts_with('*') && !lower.is_empty() {
                flush(&mut current, &mut model_bins);
            }
        }
        flush(&mut current, &mut model_bins);
    }
    device_model
        .into_iter()
        .filter_map(|(device, model)| model_bins.get(&model).map(|b| (device, b.clone())))
        .collect()
}

fn fits(bins: &[Bin], l: f64, w: f64) -> bool {
    let tolerance = 1e-12;
    bins.iter()
        .any(|b| l >= b.lmin - tolerance && l <= b.lmax + tolerance && w >= b.wmin - tolerance && w <= b.wmax + tolerance)
}

// ---------------------------------------------------------------------------
// Netlist structure
// ---------------------------------------------------------------------------

/// One logical line: its first physical line and the joined text.
struct Logical {
    first: usize,
    text: String,
}

fn logical_lines(lines: &[String]) -> Vec<Logical> {
    let mut out: Vec<Logical> = Vec::new();
    for (k, line) in lines.iter().enumerate() {
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.text.push(' ');
                last.text.push_str(rest);
                continue;
            }
        }
        out.push(Logical { first: k, text: line.clone() });
    }
    out
}

struct Instance {
    line: usize,
    name: String,
    target: String,
    params: BTreeMap<String, String>,
}

struct Subcircuit {
    instances: Vec<Instance>,
}

fn parse_instance(logical: &Logical) -> Option<Instance> {
    let words: Vec<&str> = logical.text.split_whitespace().collect();
    let name = words.first()?;
    if !name.to_ascii_lowercase().starts_with('x') {
        return None;
    }
    let first_param = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
    if first_param < 2 {
        return None;
    }
    let target = words[first_param - 1].to_string();
    let params = words[first_param..]
        .iter()
        .filter_map(|w| w.split_once('=').map(|(k, v)| (k.to_ascii_lowercase(), v.to_string())))
        .collect();
    Some(Instance { line: logical.first, name: name.to_string(), target, params })
}

fn subcircuits(lines: &[String]) -> BTreeMap<String, Subcircuit> {
    let mut map = BTreeMap::new();
    let mut current: Option<(String, Subcircuit)> = None;
    for logical in logical_lines(lines) {
        let lower = logical.text.trim().to_ascii_lowercase();
        if lower.starts_with(".subckt") {
            let name = lower.split_whitespace().nth(1).unwrap_or("").to_string();
            current = Some((name, Subcircuit { instances: Vec::new() }));
        } else if lower.starts_with(".ends") {
            if let Some((name, sub)) = current.take() {
                map.insert(name, sub);
            }
        } else if let Some((_, sub)) = current.as_mut() {
            if let Some(instance) = parse_instance(&logical) {
                sub.instances.push(instance);
            }
        }
    }
    map
}

// ---------------------------------------------------------------------------
// Preparation
// ---------------------------------------------------------------------------

/// What is done to a device that fits no model bin.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum OutOfBin {
    Substitute,
    Remove,
}

/// One device changed by the preparation.
#[derive(Debug, Clone, PartialEq)]
pub struct Change {
    pub subcircuit: String,
    pub instance: String,
    pub model: String,
    pub replacement: Option<String>,
    pub w: f64,
    pub l: f64,
}

impl Change {
    pub fn describe(&self) -> String {
        match &self.replacement {
            Some(r) => format!(
                "{} in {} ({}, W = {} um, L = {} um) fits no model bin of the kit and is simulated as {} of the same size",
                self.instance, self.subcircuit, self.model, self.w, self.l, r
            ),
            None => format!(
                "{} in {} ({}, W = {} um, L = {} um) fits no model bin of the kit and is removed",
                self.instance, self.subcircuit, self.model, self.w, self.l
            ),
        }
    }
}

/// The devices of the kit whose out-of-bin instances have a stand-in.
const STAND_INS: [(&str, &str); 1] = [("sky130_fd_pr__esd_nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5")];

fn number(params: &BTreeMap<String, String>, key: &str) -> Option<f64> {
    params.get(key).and_then(|v| v.trim_end_matches(['u', 'U']).parse::<f64>().ok())
}

/// Prepares a netlist for ngspice: every device below `cell` is checked
/// against the kit's model bins, and one that fits none is given its
/// stand-in or removed. Any other device outside every bin is an error.
pub fn prepare(text: &str, cell: &str, bins: &Bins, mode: OutOfBin) -> Result<(String, Vec<Change>)> {
    let mut lines: Vec<String> = text.lines().map(|l| l.to_string()).collect();
    let subs = subcircuits(&lines);
    let top = cell.to_ascii_lowercase();
    if !subs.contains_key(&top) {
        bail!("netlist has no subcircuit {cell}");
    }

    // reachable subcircuits
    let mut reachable = BTreeSet::new();
    let mut stack = vec![top.clone()];
    while let Some(name) = stack.pop() {
        if !reachable.insert(name.clone()) {
            continue;
        }
        if let Some(sub) = subs.get(&name) {
            for inst in &sub.instances {
                let target = inst.target.to_ascii_lowercase();
                if subs.contains_key(&target) {
                    stack.push(target);
                }
            }
        }
    }

    // bin check of kit devices
    let mut changes = Vec::new();
    let mut failures = Vec::new();
    for name in &reachable {
        for inst in &subs[name].instances {
            let model = inst.target.to_ascii_lowercase();
            let Some(model_bins) = bins.get(&model) else { continue };
            let (Some(w), Some(l)) = (number(&inst.params, "w"), number(&inst.params, "l")) else {
                failures.push(format!("{} in {name} ({model}) has no W or L", inst.name));
                continue;
            };
            let nf = number(&inst.params, "nf").unwrap_or(1.0);
            if fits(model_bins, l * 1e-6, w / nf * 1e-6) {
                continue;
            }
            let stand_in = STAND_INS.iter().find(|(m, _)| *m == model).map(|(_, s)| s.to_string());
            match (mode, stand_in) {
                (OutOfBin::Remove, Some(_)) => {
                    lines[inst.line] = format!("* removed: {}", lines[inst.line]);
                    let mut k = inst.line + 1;
                    while k < lines.len() && lines[k].starts_with('+') {
                        lines[k] = format!("* removed: {}", lines[k]);
                        k += 1;
                    }
                    changes.push(Change { subcircuit: name.clone(), instance: inst.name.clone(), model, replacement: None, w, l });
                }
                (OutOfBin::Substitute, Some(replacement)) => {
                    let fits_replacement = bins.get(&replacement).is_some_and(|b| fits(b, l * 1e-6, w / nf * 1e-6));
                    if !fits_replacement {
                        failures.push(format!(
                            "{} in {name} ({model}, W = {w} um, L = {l} um) fits no model bin of the kit, nor of its stand-in {replacement}",
                            inst.name
                        ));
                        continue;
                    }
                    let line = &lines[inst.line];
                    let position = line.to_ascii_lowercase().find(&model).context("model name not on the first line")?;
                    let replaced = format!("{}{}{}", &line[..position], replacement, &line[position + model.len()..]);
                    lines[inst.line] = replaced;
                    changes.push(Change {
                        subcircuit: name.clone(),
                        instance: inst.name.clone(),
                        model,
                        replacement: Some(replacement),
                        w,
                        l,
                    });
                }
                (_, None) => failures.push(format!(
                    "{} in {name} ({model}, W = {w} um, L = {l} um) fits no model bin of the kit",
                    inst.name
                )),
            }
        }
    }
    if !failures.is_empty() {
        bail!("netlist preparation: {}", failures.join("; "));
    }
    let mut out = lines.join("\n");
    out.push('\n');
    Ok((out, changes))
}

/// Reads the model files of a corner for their bins.
pub fn bins_from_files(paths: &[std::path::PathBuf]) -> Result<Bins> {
    let mut texts = Vec::new();
    for path in paths {
        texts.push(std::fs::read_to_string(path).with_context(|| format!("model file {} is missing", path.display()))?);
    }
    Ok(read_bins(&texts))
}

/// Head of the [Source] line that holds the SHA-256 of the netlist
pub const HASH_HEAD: &str = "Netlist SHA-256: ";

/// SHA-256 of a netlist file as it is given, before preparation.
pub fn content_hash(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("netlist {} is missing", path.display()))?;
    Ok(crate::spice::cache::sha256_hex(&bytes))
}

/// Prepares a netlist file into `dest`.
pub fn prepare_file(source: &Path, dest: &Path, cell: &str, bins: &Bins, mode: OutOfBin) -> Result<Vec<Change>> {
    let text = std::fs::read_to_string(source).with_context(|| format!("netlist {} is missing", source.display()))?;
    let (prepared, changes) = prepare(&text, cell, bins, mode).with_context(|| format!("netlist {}", source.display()))?;
    std::fs::write(dest, prepared)?;
    Ok(changes)
}

#[cfg(test)]
mod tests {
    use super::*;

    const MODELS: &str = "\
.subckt  sky130_fd_pr__esd_nfet_g5v0d10v5 d g s b mult=1
Msky130_fd_pr__esd_nfet_g5v0d10v5 d g s b sky130_fd_pr__esd_nfet_g5v0d10v5_model l = {l} w = {w}
.model sky130_fd_pr__esd_nfet_g5v0d10v5_model.0 nmos
+ lmin = 5.45e-07 lmax = 1.05e-06 wmin = 17.495e-06 wmax = 1.05e-04
.ends sky130_fd_pr__esd_nfet_g5v0d10v5
.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_g5v0d10v5
.model nhv_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 2E-5
+ wmax = 1.01E-3 version = 4.5
.model nhv_model.2 nmos
+ level = 54 lmin = 5e-07 lmax = 1e-06 wmin = 4.2e-06
+ wmax = 7e-06 version = 4.5
";

    const NETLIST: &str = "\
.SUBCKT local GATE IN VGND NBODY
XI1 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
+ sa=0.0 sb=0.0
XI2 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=40.31 l=0.55
.ENDS local
.SUBCKT unused A B
XI9 A B A B sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6
.ENDS unused
.SUBCKT top PAD G
Xlocal G PAD 0 0 local
.ENDS top
";

    fn bins() -> Bins {
        read_bins(&[MODELS.to_string()])
    }

    #[test]
    fn bins_are_read() {
        let b = bins();
        assert_eq!(b["sky130_fd_pr__esd_nfet_g5v0d10v5"][0].wmin, 17.495e-6);
        assert_eq!(b["sky130_fd_pr__nfet_g5v0d10v5"].len(), 2);
        assert_eq!(b["sky130_fd_pr__nfet_g5v0d10v5"][1].lmax, 1e-6);
    }

    #[test]
    fn out_of_bin_esd_device_is_substituted_below_the_cell_only() {
        let (text, changes) = prepare(NETLIST, "top", &bins(), OutOfBin::Substitute).unwrap();
        assert_eq!(changes.len(), 1);
        assert_eq!(changes[0].instance, "XI1");
        assert!(text.contains("XI1 IN GATE VGND NBODY sky130_fd_pr__nfet_g5v0d10v5 m=1 w=5.4"));
        assert!(text.contains("XI2 IN GATE VGND NBODY sky130_fd_pr__esd_nfet_g5v0d10v5"));
        assert!(text.contains("XI9 A B A B sky130_fd_pr__esd_nfet_g5v0d10v5"), "unused subcircuit untouched");
    }

    #[test]
    fn remove_mode_comments_the_device_and_its_continuation() {
        let (text, changes) = prepare(NETLIST, "top", &bins(), OutOfBin::Remove).unwrap();
        assert_eq!(changes[0].replacement, None);
        assert!(text.contains("* removed: XI1"));
        assert!(text.contains("* removed: + sa=0.0"));
    }

    #[test]
    fn device_outside_every_bin_is_named() {
        let netlist = NETLIST.replace("w=40.31 l=0.55", "w=40.31 l=2.0");
        let e = prepare(&netlist, "top", &bins(), OutOfBin::Substitute).unwrap_err().to_string();
        assert!(e.contains("XI2") && e.contains("fits no model bin"), "{e}");
    }

    #[test]
    fn missing_cell_fails() {
        assert!(prepare(NETLIST, "nokit_cell", &bins(), OutOfBin::Substitute).is_err());
    }

    #[test]
    fn substitution_reaches_the_bench_netlist_of_the_extraction() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let source = root.join("tests/fixtures/bench/signoff_extracted.spice");
        let folder = root.join("build/tests/netlist");
        std::fs::create_dir_all(&folder).unwrap();
        let dest = folder.join("bench.spice");
        let changes = prepare_file(&source, &dest, "sky130_fd_io__top_gpiov2", &bins(), OutOfBin::Substitute).unwrap();
        assert_eq!(changes.len(), 1);
        assert_eq!((changes[0].instance.as_str(), changes[0].w), ("X520", 5.57));
        let text = std::fs::read_to_string(&dest).unwrap();
        assert!(text.contains("X520 VSSD VSSD net_3_36_188_405 VSSD sky130_fd_pr__nfet_g5v0d10v5 ad=3.767"), "{text}");
        assert!(text.contains("X22 PAD net_68_11_149_19 VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5"));
        assert!(prepare_file(&folder.join("absent.spice"), &dest, "sky130_fd_io__top_gpiov2", &bins(), OutOfBin::Substitute).is_err());

        // a pad finger of the extraction outside every bin is named
        let text = std::fs::read_to_string(&source).unwrap().replace("w=5 l=0.6", "w=5 l=2.0");
        let e = prepare(&text, "sky130_fd_io__top_gpiov2", &bins(), OutOfBin::Substitute).unwrap_err().to_string();
        assert!(e.contains("X22") && e.contains("fits no model bin"), "{e}");
    }
}
