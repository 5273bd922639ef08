// ---------------------------------------------------------------------------
// nets.rs : unseen playback nets, package and time constants
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::path::Path;

use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;

use crate::pad::window::DIE_ESTIMATE;

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

/// Selector resistance of the net in use, and of every other net
pub const SELECTED: f64 = 1e-3;
pub const DESELECTED: f64 = 1e12;

// ---------------------------------------------------------------------------
// Configuration
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Trace {
    pub delay_per_m: f64,
    pub r_per_m: f64,
    pub section_m: f64,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(tag = "kind", rename_all = "snake_case", deny_unknown_fields)]
pub enum Kind {
    Termination {
        r:          f64,
        v_share:    f64,
        #[serde(default)]
        series_r:   f64,
        #[serde(default)]
        receiver_c: f64,
    },
    Line { series_r: f64, length_m: f64, z0: f64, receiver_c: f64 },
    /// A line of no loss, open at its far end or terminated there by `term_r`
    /// to `term_v_share` of Vio
    LosslessLine {
        series_r:     f64,
        z0:           f64,
        delay:        f64,
        receiver_c:   f64,
        #[serde(default)]
        term_r:       Option<f64>,
        #[serde(default)]
        term_v_share: Option<f64>,
    },
    Rc { r: f64, c: f64, sections: usize, receiver_c: f64 },
    Capacitor { c: f64 },
}

/// The net's own keys are checked by `Kind`, which takes all but `name`.
#[derive(Debug, Clone, Deserialize)]
pub struct Net {
    pub name: String,
    #[serde(flatten)]
    pub kind: Kind,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Source {
    pub r: f64,
    pub net: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sample {
    pub output: Vec<String>,
    pub input: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NetsFile {
    pub trace: Trace,
    #[serde(rename = "net")]
    pub nets: Vec<Net>,
    pub source: Source,
    pub ci: Sample,
}

fn positive(value: f64, what: &str) -> Result<()> {
    if !value.is_finite() || value <= 0.0 {
        bail!("{what} must be positive and finite, got {value}");
    }
    Ok(())
}

fn non_negative(value: f64, what: &str) -> Result<()> {
    if !value.is_finite() || value < 0.0 {
        bail!("{what} must be zero or positive and finite, got {value}");
    }
    Ok(())
}

impl NetsFile {
    pub fn read(path: &Path) -> Result<NetsFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("net configuration {} is missing", path.display()))?;
        let file: NetsFile = toml::from_str(&text).with_context(|| format!("net configuration {} is garbled", path.display()))?;
        file.check().with_context(|| format!("net configuration {}", path.display()))?;
        Ok(file)
    }

    fn check(&self) -> Result<()> {
        positive(self.trace.delay_per_m, "trace delay_per_m")?;
        positive(self.trace.r_per_m, "trace r_per_m")?;
        positive(self.trace.section_m, "trace section_m")?;
        let mut names = BTreeSet::new();
        for net in &self.nets {
            if net.name.is_empty() || !net.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("net name `{}` is not a SPICE name", net.name);
            }
            if !names.insert(net.name.clone()) {
                bail!("net {} is listed twice", net.name);
            }
            let what = |field: &str| format!("net {} {field}", net.name);
            match &net.kind {
                Kind::Termination { r, v_share, series_r, receiver_c } => {
                    positive(*r, &what("r"))?;
                    if !(0.0..=1.0).contains(v_share) {
                        bail!("{} must lie between 0 and 1, got {v_share}", what("v_share"));
                    }
                    non_negative(*series_r, &what("series_r"))?;
                    non_negative(*receiver_c, &what("receiver_c"))?;
                }
                Kind::Line { series_r, length_m, z0, receiver_c } => {
                    if !series_r.is_finite() || *series_r < 0.0 {
                        bail!("{} must be zero or positive, got {series_r}", what("series_r"));
                    }
                    positive(*length_m, &what("length_m"))?;
                    positive(*z0, &what("z0"))?;
                    positive(*receiver_c, &what("receiver_c"))?;
                }
                Kind::LosslessLine { series_r, z0, delay, receiver_c, term_r, term_v_share } => {
                    non_negative(*series_r, &what("series_r"))?;
                    positive(*z0, &what("z0"))?;
                    positive(*delay, &what("delay"))?;
                    positive(*receiver_c, &what("receiver_c"))?;
                    match (term_r, term_v_share) {
                        (None, None) => {}
                        (Some(r), Some(share)) => {
                            positive(*r, &what("term_r"))?;
                            if !(0.0..=1.0).contains(share) {
                                bail!("{} must lie between 0 and 1, got {share}", what("term_v_share"));
                            }
                        }
                        _ => bail!("{} and {} go together", what("term_r"), what("term_v_share")),
                    }
                }
                Kind::Rc { r, c, sections, receiver_c } => {
                    positive(*r, &what("r"))?;
                    positive(*c, &what("c"))?;
                    positive(*receiver_c, &what("receiver_c"))?;
                    if *sections == 0 {
                        bail!("{} must be at least 1", what("sections"));
                    }
                }
                Kind::Capacitor { c } => positive(*c, &what("c"))?,
            }
        }
        positive(self.source.r, "source r")?;
        let source_net = self.net(&self.source.net)?;
        if !matches!(source_net.kind, Kind::Line { .. }) {
            bail!("source net {} is not a line", source_net.name);
        }
        for name in self.ci.output.iter().chain(&self.ci.input) {
            self.net(name)?;
        }
        Ok(())
    }

    pub fn net(&self, name: &str) -> Result<&Net> {
        self.nets.iter().find(|n| n.name == name).ok_or_else(|| anyhow!("net {name} is not in the net configuration"))
    }

    /// Every net, the CI sample, or a comma-separated list. An input model
    /// takes the source net alone, which a list must name.
    pub fn select(&self, choice: &str, input: bool) -> Result<Vec<&Net>> {
        let names: Vec<String> = match choice {
            "all" if input => vec![self.source.net.clone()],
            "all" => self.nets.iter().map(|n| n.name.clone()).collect(),
            "ci" if input => self.ci.input.clone(),
            "ci" => self.ci.output.clone(),
            list => {
                let listed: Vec<String> = list.split(',').map(|s| s.trim().to_string()).collect();
                for name in &listed {
                    self.net(name)?;
                }
                if !input {
                    listed
                } else if listed.contains(&self.source.net) {
                    vec![self.source.net.clone()]
                } else {
                    bail!("the input model is played back through {}, which the list {list} does not name", self.source.net);
                }
            }
        };
        if input {
            if let Some(other) = names.iter().find(|n| **n != self.source.net) {
                bail!("the input model is played back through {} alone, not {other}", self.source.net);
            }
        }
        names.iter().map(|n| self.net(n)).collect()
    }
}

// ---------------------------------------------------------------------------
// Ladder sections
// ---------------------------------------------------------------------------

/// One series R and L followed by a shunt C; L is zero in an RC ladder.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Section {
    pub r: f64,
    pub l: f64,
    pub c: f64,
}

pub fn line_sections(trace: &Trace, length_m: f64, z0: f64) -> Vec<Section> {
    let count = (length_m / trace.section_m).round().max(1.0) as usize;
    let piece = length_m / count as f64;
    let delay = trace.delay_per_m * piece;
    vec![Section { r: trace.r_per_m * piece, l: z0 * delay, c: delay / z0 }; count]
}

/// Delay of one section of the LC ladder of a line of no loss: a sixth of
/// the 30 ps section of the board trace, so that the ladder's far-end 20 to
/// 80% time at the bench's 20 ps step lies within a few picoseconds of the
/// line's (method section 7.3)
pub const LOSSLESS_SECTION_DELAY: f64 = 5e-12;

/// A line of no loss as an LC ladder in sections of LOSSLESS_SECTION_DELAY.
/// It is kept free of ngspice's T element, because a T element in the deck,
/// even behind an open selector, makes ngspice cut the step of every run of
/// that deck.
pub fn lossless_sections(delay: f64, z0: f64) -> Vec<Section> {
    let count = (delay / LOSSLESS_SECTION_DELAY).round().max(1.0) as usize;
    let piece = delay / count as f64;
    vec![Section { r: 0.0, l: z0 * piece, c: piece / z0 }; count]
}

pub fn rc_sections(r: f64, c: f64, count: usize) -> Vec<Section> {
    vec![Section { r: r / count as f64, l: 0.0, c: c / count as f64 }; count]
}

// ---------------------------------------------------------------------------
// SPICE text
// ---------------------------------------------------------------------------

fn node(net: &str, suffix: &str) -> String {
    format!("{net}_{suffix}")
}

/// Ladder lines from `from`; returns the last node.
fn ladder(lines: &mut Vec<String>, prefix: &str, from: &str, sections: &[Section]) -> String {
    let mut previous = from.to_string();
    for (k, s) in sections.iter().enumerate() {
        let next = node(prefix, &format!("{}", k + 1));
        if s.l > 0.0 && s.r == 0.0 {
            lines.push(format!("L{prefix}_{} {previous} {next} {:e}", k + 1, s.l));
        } else if s.l > 0.0 {
            let middle = node(prefix, &format!("{}m", k + 1));
            lines.push(format!("R{prefix}_{} {previous} {middle} {:e}", k + 1, s.r));
            lines.push(format!("L{prefix}_{} {middle} {next} {:e}", k + 1, s.l));
        } else {
            lines.push(format!("R{prefix}_{} {previous} {next} {:e}", k + 1, s.r));
        }
        lines.push(format!("C{prefix}_{} {next} 0 {:e}", k + 1, s.c));
        previous = next;
    }
    previous
}

/// A series resistor, where there is one, a ladder and the receiver.
fn series_ladder(lines: &mut Vec<String>, name: &str, series_r: f64, sections: &[Section], receiver_c: f64) {
    let start = node(name, "0");
    let mut from = start.clone();
    if series_r > 0.0 {
        from = node(name, "s");
        lines.push(format!("RS_{name} {start} {from} {series_r:e}"));
    }
    let end = ladder(lines, name, &from, sections);
    lines.push(format!("CR_{name} {end} 0 {receiver_c:e}"));
}

/// A termination of `r` from `far` to a source of `level` volts.
fn termination(lines: &mut Vec<String>, name: &str, far: &str, r: f64, level: f64) {
    lines.push(format!("RT_{name} {far} {} {r:e}", node(name, "t")));
    lines.push(format!("VT_{name} {} 0 DC {level:e}", node(name, "t")));
}

/// The selector resistor of a net, as alters name it.
pub fn selector(net: &str) -> String {
    format!("rsel_{net}")
}

pub const INPUT_SELECTOR: &str = "rsel_input";
pub const INPUT_SOURCE: &str = "vdrv";
pub const INPUT_SOURCE_NODE: &str = "drv";

/// Far-end node of an output net.
pub fn far_end(net: &Net, trace: &Trace) -> String {
    match &net.kind {
        Kind::Termination { series_r, .. } if *series_r > 0.0 => node(&net.name, "f"),
        Kind::Termination { .. } | Kind::Capacitor { .. } => node(&net.name, "0"),
        Kind::LosslessLine { delay, z0, .. } => node(&net.name, &format!("{}", lossless_sections(*delay, *z0).len())),
        Kind::Line { length_m, z0, .. } => node(&net.name, &format!("{}", line_sections(trace, *length_m, *z0).len())),
        Kind::Rc { sections, .. } => node(&net.name, &format!("{sections}")),
    }
}

/// Package and every net behind its selector, all deselected.
pub fn load_text(file: &NetsFile, package: (f64, f64, f64), vio: f64) -> Result<String> {
    let (r_pkg, l_pkg, c_pkg) = package;
    positive(r_pkg, "R_pkg")?;
    positive(l_pkg, "L_pkg")?;
    positive(c_pkg, "C_pkg")?;
    let mut lines = vec![
        "* KLU: with the sparse solver, the unselected LC ladders of the lossless".to_string(),
        "* lines stopped behavioural runs with a time step too small and drove a".to_string(),
        "* transistor run past its count".to_string(),
        ".option klu".to_string(),
        "* package of the corner: R_pkg and L_pkg in series, C_pkg at the pin".to_string(),
        format!("RPKG PAD PKG_A {r_pkg:e}"),
        format!("LPKG PKG_A PIN {l_pkg:e}"),
        format!("CPKG PIN 0 {c_pkg:e}"),
    ];
    for net in &file.nets {
        let name = &net.name;
        let start = node(name, "0");
        lines.push(format!("* net {name}"));
        lines.push(format!("RSEL_{name} PIN {start} {DESELECTED:e}"));
        match &net.kind {
            Kind::Termination { r, v_share, series_r, receiver_c } => {
                let far = far_end(net, &file.trace);
                if *series_r > 0.0 {
                    lines.push(format!("RS_{name} {start} {far} {series_r:e}"));
                }
                termination(&mut lines, name, &far, *r, *v_share * vio);
                if *receiver_c > 0.0 {
                    lines.push(format!("CR_{name} {far} 0 {receiver_c:e}"));
                }
            }
            Kind::Line { series_r, length_m, z0, receiver_c } => {
                series_ladder(&mut lines, name, *series_r, &line_sections(&file.trace, *length_m, *z0), *receiver_c)
            }
            Kind::LosslessLine { series_r, z0, delay, receiver_c, term_r, term_v_share } => {
                series_ladder(&mut lines, name, *series_r, &lossless_sections(*delay, *z0), *receiver_c);
                if let (Some(r), Some(share)) = (term_r, term_v_share) {
                    termination(&mut lines, name, &far_end(net, &file.trace), *r, share * vio);
                }
            }
            Kind::Rc { r, c, sections, receiver_c } => {
                let end = ladder(&mut lines, name, &start, &rc_sections(*r, *c, *sections));
                lines.push(format!("CR_{name} {end} 0 {receiver_c:e}"));
            }
            Kind::Capacitor { c } => lines.push(format!("CL_{name} {start} 0 {c:e}")),
        }
    }

    // input drive: source, its resistance, then the source net towards the pin
    let source = file.net(&file.source.net)?;
    let Kind::Line { series_r, length_m, z0, .. } = &source.kind else {
        bail!("source net {} is not a line", source.name);
    };
    lines.push(format!("* input drive through {}", source.name));
    lines.push(format!("{INPUT_SOURCE} {INPUT_SOURCE_NODE} 0 DC 0 PULSE(0 0 1e-9 1e-10 1e-10 1 2)"));
    lines.push(format!("RSRC_input {INPUT_SOURCE_NODE} input_a {:e}", file.source.r));
    let mut from = "input_a".to_string();
    if *series_r > 0.0 {
        lines.push(format!("RS_input input_a input_s {series_r:e}"));
        from = "input_s".into();
    }
    let end = ladder(&mut lines, "input", &from, &line_sections(&file.trace, *length_m, *z0));
    lines.push(format!("RSEL_input {end} PIN {DESELECTED:e}"));
    Ok(lines.join("\n"))
}

/// Alters that select one net, or the input drive, and deselect the rest.
pub fn select_alters(file: &NetsFile, chosen: Option<&str>, input: bool) -> Vec<String> {
    let mut alters: Vec<String> = file
        .nets
        .iter()
        .map(|n| {
            let value = if Some(n.name.as_str()) == chosen { SELECTED } else { DESELECTED };
            format!("alter {} = {value:e}", selector(&n.name))
        })
        .collect();
    alters.push(format!("alter {INPUT_SELECTOR} = {:e}", if input { SELECTED } else { DESELECTED }));
    alters
}

// ---------------------------------------------------------------------------
// Time constants
// ---------------------------------------------------------------------------

/// Elmore delay of the package and net from a driver of `driver` ohm, and
/// the one-way flight time of its ladder or lossless line.
pub fn time_constants(net: &Net, trace: &Trace, package: (f64, f64, f64), driver: f64) -> (f64, f64) {
    let (r_pkg, _, c_pkg) = package;
    let mut nodes: Vec<(f64, f64)> = vec![(driver, DIE_ESTIMATE), (driver + r_pkg, c_pkg)];
    let upstream = driver + r_pkg;
    let mut flight = 0.0;
    let mut add_ladder = |nodes: &mut Vec<(f64, f64)>, from: f64, sections: &[Section], receiver: f64| {
        let mut r = from;
        for s in sections {
            r += s.r;
            nodes.push((r, s.c));
            flight += (s.l * s.c).sqrt();
        }
        nodes.push((r, receiver));
    };
    match &net.kind {
        Kind::Termination { r, series_r, receiver_c, .. } => {
            // a resistive load is its own discharge path
            nodes.push((upstream + series_r, *receiver_c));
            nodes.iter_mut().for_each(|n| n.0 = n.0.min(*r));
        }
        Kind::Line { series_r, length_m, z0, receiver_c } => {
            add_ladder(&mut nodes, upstream + series_r, &line_sections(trace, *length_m, *z0), *receiver_c)
        }
        // a far-end termination is left out, which gives the longer time
        Kind::LosslessLine { series_r, z0, delay, receiver_c, .. } => {
            add_ladder(&mut nodes, upstream + series_r, &lossless_sections(*delay, *z0), *receiver_c)
        }
        Kind::Rc { r, c, sections, receiver_c } => {
            add_ladder(&mut nodes, upstream, &rc_sections(*r, *c, *sections), *receiver_c)
        }
        Kind::Capacitor { c } => nodes.push((upstream, *c)),
    }
    let elmore = nodes.iter().map(|(r, c)| r * c).sum();
    (elmore, flight)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn file() -> NetsFile {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        NetsFile::read(&root.join("config/nets.toml")).unwrap()
    }

    #[test]
    fn line_sections_hold_z0_and_delay() {
        let trace = Trace { delay_per_m: 6e-9, r_per_m: 3.3, section_m: 0.005 };
        let s = line_sections(&trace, 0.10, 50.0);
        assert_eq!(s.len(), 20);
        let l: f64 = s.iter().map(|x| x.l).sum();
        let c: f64 = s.iter().map(|x| x.c).sum();
        assert!(((l / c).sqrt() - 50.0).abs() < 1e-9, "Z0 {}", (l / c).sqrt());
        assert!(((l * c).sqrt() - 0.6e-9).abs() < 1e-18, "delay {}", (l * c).sqrt());
        assert!((s.iter().map(|x| x.r).sum::<f64>() - 0.33).abs() < 1e-12);
    }

    #[test]
    fn elmore_of_a_lumped_capacitor_is_rc() {
        // 25 ohm into die 2 pF, then 25.2 ohm into 0.5 pF and 10 pF
        let trace = Trace { delay_per_m: 6e-9, r_per_m: 3.3, section_m: 0.005 };
        let net = Net { name: "cap".into(), kind: Kind::Capacitor { c: 10e-12 } };
        let (elmore, flight) = time_constants(&net, &trace, (0.2, 2.5e-9, 0.5e-12), crate::pad::window::DRIVER_ESTIMATE);
        let hand = 25.0 * 2e-12 + 25.2 * 0.5e-12 + 25.2 * 10e-12;
        assert!((elmore - hand).abs() < 1e-18, "{elmore} against {hand}");
        assert_eq!(flight, 0.0);
    }

    #[test]
    fn elmore_of_an_rc_ladder() {
        // two sections of 500 ohm and 10 pF, 2 pF at the end
        let trace = Trace { delay_per_m: 6e-9, r_per_m: 3.3, section_m: 0.005 };
        let net = Net { name: "rc".into(), kind: Kind::Rc { r: 1000.0, c: 20e-12, sections: 2, receiver_c: 2e-12 } };
        let (elmore, _) = time_constants(&net, &trace, (0.2, 2.5e-9, 0.5e-12), crate::pad::window::DRIVER_ESTIMATE);
        let hand = 25.0 * 2e-12 + 25.2 * 0.5e-12 + 525.2 * 10e-12 + 1025.2 * 10e-12 + 1025.2 * 2e-12;
        assert!((elmore - hand).abs() < 1e-18, "{elmore} against {hand}");
    }

    #[test]
    fn elmore_of_a_termination_with_a_far_capacitor() {
        // 1 ohm and 1 pF behind 26.2 ohm; r = 20 limits every node to 20 ohm
        let trace = Trace { delay_per_m: 6e-9, r_per_m: 3.3, section_m: 0.005 };
        let package = (0.2, 2.5e-9, 0.5e-12);
        let term = |r| Net { name: "term".into(), kind: Kind::Termination { r, v_share: 0.0, series_r: 1.0, receiver_c: 1e-12 } };
        for (r, hand) in [(150.0, 25.0 * 2e-12 + 25.2 * 0.5e-12 + 26.2 * 1e-12), (20.0, 20.0 * 2e-12 + 20.0 * 0.5e-12 + 20.0 * 1e-12)] {
            let (elmore, flight) = time_constants(&term(r), &trace, package, crate::pad::window::DRIVER_ESTIMATE);
            assert!((elmore - hand).abs() < 1e-18, "{r} ohm: {elmore} against {hand}");
            assert_eq!(flight, 0.0);
        }
    }

    #[test]
    fn elmore_of_a_lossless_line() {
        // 33 ohm, then 0.9 ns / 50 ohm = 18 pF of line and 4 pF at 58.2 ohm
        let trace = Trace { delay_per_m: 6e-9, r_per_m: 3.3, section_m: 0.005 };
        let net = Net { name: "line".into(), kind: Kind::LosslessLine { series_r: 33.0, z0: 50.0, delay: 0.9e-9, receiver_c: 4e-12, term_r: None, term_v_share: None } };
        let (elmore, flight) = time_constants(&net, &trace, (0.2, 2.5e-9, 0.5e-12), crate::pad::window::DRIVER_ESTIMATE);
        let hand = 25.0 * 2e-12 + 25.2 * 0.5e-12 + 58.2 * 18e-12 + 58.2 * 4e-12;
        assert!((elmore - hand).abs() < 1e-17, "{elmore} against {hand}");
        assert!((elmore - 1343.0e-12).abs() < 1e-17, "{elmore}");
        assert!((flight - 0.9e-9).abs() < 1e-18, "{flight}");
    }

    #[test]
    fn load_text_holds_every_net_deselected() {
        let f = file();
        let text = load_text(&f, (0.2, 2.5e-9, 0.5e-12), 3.3).unwrap();
        assert_eq!(text.lines().find(|l| l.starts_with('.')), Some(".option klu"), "{text}");
        for net in &f.nets {
            assert!(text.contains(&format!("RSEL_{} PIN {}_0 1e12", net.name, net.name)), "{}", net.name);
        }
        assert!(text.contains("VT_mid_term mid_term_t 0 DC 1.65e0"), "{text}");
        assert!(text.contains("RSEL_input input_20 PIN 1e12"));
        assert!(text.contains("CR_open_30cm open_30cm_60 0 3e-12"));
        assert_eq!(far_end(f.net("open_30cm").unwrap(), &f.trace), "open_30cm_60");
        assert_eq!(far_end(f.net("rc_long").unwrap(), &f.trace), "rc_long_20");
        assert_eq!(far_end(f.net("cap_10p").unwrap(), &f.trace), "cap_10p_0");
        assert!(load_text(&f, (0.0, 2.5e-9, 0.5e-12), 3.3).is_err());
    }

    #[test]
    fn load_text_of_the_termination_and_lossless_line_forms() {
        let f = file();
        let text = load_text(&f, (0.2, 2.5e-9, 0.5e-12), 3.3).unwrap();

        // termination without the optional keys
        let mid_term = ["* net mid_term", "RSEL_mid_term PIN mid_term_0 1e12", "RT_mid_term mid_term_0 mid_term_t 5e1", "VT_mid_term mid_term_t 0 DC 1.65e0", "* net series_10cm"];
        assert!(text.contains(&mid_term.join("\n")), "{text}");
        assert_eq!(far_end(f.net("mid_term").unwrap(), &f.trace), "mid_term_0");

        // series resistor and far capacitor
        let term = [
            "* net term_150_1p",
            "RSEL_term_150_1p PIN term_150_1p_0 1e12",
            "RS_term_150_1p term_150_1p_0 term_150_1p_f 1e0",
            "RT_term_150_1p term_150_1p_f term_150_1p_t 1.5e2",
            "VT_term_150_1p term_150_1p_t 0 DC 0e0",
            "CR_term_150_1p term_150_1p_f 0 1e-12",
            "* net line_33_0p9ns",
        ];
        assert!(text.contains(&term.join("\n")), "{text}");
        assert_eq!(far_end(f.net("term_150_1p").unwrap(), &f.trace), "term_150_1p_f");

        // lossless line: 180 LC sections of 5 ps, no resistor and no T element
        let start = ["* net line_33_0p9ns", "RSEL_line_33_0p9ns PIN line_33_0p9ns_0 1e12", "RS_line_33_0p9ns line_33_0p9ns_0 line_33_0p9ns_s 3.3e1"];
        assert!(text.contains(&start.join("\n")), "{text}");
        let net_lines: Vec<&str> = text.lines().skip_while(|l| *l != "* net line_33_0p9ns").skip(1).take_while(|l| !l.starts_with('*')).collect();
        assert!(net_lines.iter().any(|l| l.starts_with("Lline_33_0p9ns_1 line_33_0p9ns_s line_33_0p9ns_1 ")), "{net_lines:?}");
        assert_eq!(net_lines.iter().filter(|l| l.starts_with("Lline_33_0p9ns_")).count(), 180);
        assert_eq!(net_lines.iter().filter(|l| l.starts_with("Cline_33_0p9ns_")).count(), 180);
        assert!(!net_lines.iter().any(|l| l.starts_with("Rline_33_0p9ns_") || l.starts_with('T')), "{net_lines:?}");
        assert_eq!(net_lines.last().copied(), Some("CR_line_33_0p9ns line_33_0p9ns_180 0 4e-12"));
        assert_eq!(far_end(f.net("line_33_0p9ns").unwrap(), &f.trace), "line_33_0p9ns_180");
        let sections = lossless_sections(0.9e-9, 50.0);
        let (l, c): (f64, f64) = (sections.iter().map(|x| x.l).sum(), sections.iter().map(|x| x.c).sum());
        assert!(((l / c).sqrt() - 50.0).abs() < 1e-9 && ((l * c).sqrt() - 0.9e-9).abs() < 1e-18, "{l} {c}");

        // lossless line terminated at its far end: 50 ohm to Vio/2 behind
        // 140 sections of 5 ps, and the far capacitor
        let text_lines: Vec<&str> = text.lines().skip_while(|l| *l != "* net term_50_0p7ns").skip(1).take_while(|l| !l.starts_with('*')).collect();
        assert_eq!(text_lines.iter().filter(|l| l.starts_with("Lterm_50_0p7ns_")).count(), 140, "{text_lines:?}");
        let tail = ["CR_term_50_0p7ns term_50_0p7ns_140 0 2e-12", "RT_term_50_0p7ns term_50_0p7ns_140 term_50_0p7ns_t 5e1", "VT_term_50_0p7ns term_50_0p7ns_t 0 DC 1.65e0"];
        assert_eq!(text_lines[text_lines.len() - 3..], tail, "{text_lines:?}");
        assert_eq!(far_end(f.net("term_50_0p7ns").unwrap(), &f.trace), "term_50_0p7ns_140");
        let open: Vec<&str> = text.lines().skip_while(|l| *l != "* net open_65_1p2ns").skip(1).take_while(|l| !l.starts_with('*')).collect();
        assert_eq!(open.last().copied(), Some("CR_open_65_1p2ns open_65_1p2ns_240 0 3e-12"));
        assert!(!open.iter().any(|l| l.starts_with("RT_") || l.starts_with("VT_")), "{open:?}");

        // far capacitor without a series resistor sits at the start
        let mut near = f.clone();
        near.nets = vec![Net { name: "near".into(), kind: Kind::Termination { r: 50.0, v_share: 0.5, series_r: 0.0, receiver_c: 2e-12 } }];
        near.source.net = "series_10cm".into();
        near.nets.push(f.net("series_10cm").unwrap().clone());
        let text = load_text(&near, (0.2, 2.5e-9, 0.5e-12), 3.3).unwrap();
        assert!(text.contains("RT_near near_0 near_t 5e1\nVT_near near_t 0 DC 1.65e0\nCR_near near_0 0 2e-12\n"), "{text}");
        assert_eq!(far_end(&near.nets[0], &near.trace), "near_0");
    }

    #[test]
    fn selection_sets_one_net_and_the_rest_off() {
        let f = file();
        let alters = select_alters(&f, Some("series_10cm"), false);
        assert!(alters.contains(&"alter rsel_series_10cm = 1e-3".to_string()));
        assert!(alters.contains(&"alter rsel_mid_term = 1e12".to_string()));
        assert!(alters.contains(&"alter rsel_input = 1e12".to_string()));
        let input = select_alters(&f, None, true);
        assert!(input.iter().filter(|a| a.ends_with("1e-3")).count() == 1);
        assert!(input.contains(&"alter rsel_input = 1e-3".to_string()));
    }

    #[test]
    fn net_choices() {
        let f = file();
        assert_eq!(f.select("ci", false).unwrap().iter().map(|n| n.name.as_str()).collect::<Vec<_>>(), ["series_10cm", "mid_term"]);
        assert_eq!(f.select("all", false).unwrap().len(), 15);
        assert!(f.select("ci", true).unwrap().is_empty(), "the CI sample plays the input model back on no net");
        assert_eq!(f.select("all", true).unwrap()[0].name, "series_10cm");
        assert!(f.select("rc_long", true).is_err(), "a list without the source net");
        assert_eq!(f.select("mid_term,series_10cm", true).unwrap()[0].name, "series_10cm");
        assert_eq!(f.select("mid_term,series_10cm", false).unwrap().len(), 2);
        assert!(f.select("nokit_net", false).is_err());
        assert!(f.select("series_10cm,nokit_net", true).is_err());
    }

    #[test]
    fn garbled_net_files_fail() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let good = std::fs::read_to_string(root.join("config/nets.toml")).unwrap();
        let dir = std::env::temp_dir().join(format!("oblique-nets-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("nets.toml");
        for bad in [
            good.replace("z0         = 50.0", "z0         = -50.0"),
            good.replace("v_share = 0.5", "v_share = 1.5"),
            good.replace("sections   = 20", "sections   = 0"),
            good.replace("kind = \"capacitor\"", "kind = \"inductor\""),
            good.replace("name = \"cap_10p\"", "name = \"mid_term\""),
            good.replace("input  = []", "input  = [\"nokit_net\"]"),
            good.replace("net = \"series_10cm\"", "net = \"rc_long\""),
            good.replace("[trace]", "[trace]\nspeed = 1"),
            good.replace("c    = 10e-12", "c    = 10e-12\ncolour = 1"),
            good.replace("v_share = 0.5           # of Vio", "v_share = 0.5\nshunt_c = 1e-12"),
            good.replace("series_r   = 1.0", "series_r   = -1.0"),
            good.replace("receiver_c = 1e-12", "receiver_c = -1e-12"),
            good.replace("series_r   = 33.0\nz0         = 50.0\ndelay", "series_r   = -33.0\nz0         = 50.0\ndelay"),
            good.replace("delay      = 0.9e-9", "delay      = -0.9e-9"),
            good.replace("delay      = 0.9e-9", "delay      = 0.0"),
            good.replace("delay      = 0.9e-9", "delay      = nan"),
            good.replace("delay      = 0.9e-9     # s\n", ""),
            good.replace("delay      = 0.9e-9", "delay      = 0.9e-9\nlength_m   = 0.1"),
            good.replace("kind       = \"lossless_line\"", "kind       = \"losslessline\""),
            good.replace("net = \"series_10cm\"", "net = \"line_33_0p9ns\""),
            good.replace("term_r       = 50.0\n", ""),
            good.replace("term_v_share = 0.5\n", ""),
            good.replace("term_r       = 50.0", "term_r       = 0.0"),
            good.replace("term_r       = 50.0", "term_r       = -50.0"),
            good.replace("term_v_share = 0.5", "term_v_share = 1.01"),
            good.replace("term_v_share = 0.5", "term_v_share = -0.01"),
        ] {
            assert_ne!(bad, good);
            std::fs::write(&path, &bad).unwrap();
            assert!(NetsFile::read(&path).is_err(), "accepted:\n{bad}");
        }
        assert!(NetsFile::read(&dir.join("absent.toml")).is_err());
    }

    #[test]
    fn termination_keys_default_to_zero() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let good = std::fs::read_to_string(root.join("config/nets.toml")).unwrap();
        let dir = std::env::temp_dir().join(format!("oblique-nets-default-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("nets.toml");
        let zeros = good.replace("v_share = 0.5           # of Vio", "v_share = 0.5\nseries_r = 0.0\nreceiver_c = 0.0");
        assert_ne!(zeros, good);
        std::fs::write(&path, &zeros).unwrap();
        let written = NetsFile::read(&path).unwrap();
        let f = file();
        assert_eq!(written.net("mid_term").unwrap().kind, f.net("mid_term").unwrap().kind);
        let package = (0.2, 2.5e-9, 0.5e-12);
        assert_eq!(load_text(&written, package, 3.3).unwrap(), load_text(&f, package, 3.3).unwrap());
    }

    #[test]
    fn draw_files_read() {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/draws");
        let mut paths: Vec<_> = std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().path()).collect();
        paths.sort();
        let names: Vec<String> = paths.iter().map(|p| p.file_name().unwrap().to_string_lossy().into_owned()).collect();
        assert!(names.contains(&"seed_20261222.toml".to_string()), "{names:?}");
        for path in &paths {
            let f = NetsFile::read(path).unwrap();
            assert!(f.ci.input.is_empty(), "{}", path.display());
            assert_eq!(f.select("ci", false).unwrap().len(), f.nets.len(), "{}", path.display());
        }
        let seed = NetsFile::read(&folder.join("seed_20261222.toml")).unwrap();
        let kinds: Vec<_> = seed.nets.iter().map(|n| (n.name.as_str(), n.kind.clone())).collect();
        assert_eq!(kinds, [
            ("vtt70_third", Kind::Termination { r: 70.0, v_share: 0.33, series_r: 0.0, receiver_c: 0.0 }),
            ("line_20_30cm", Kind::Line { series_r: 20.0, length_m: 0.30, z0: 55.0, receiver_c: 4e-12 }),
        ]);
        assert_eq!(seed.source.net, "line_20_30cm");
    }
}
