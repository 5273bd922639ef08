// ---------------------------------------------------------------------------
// extract.rs : C-only extraction of the kit layout by Magic
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use anyhow::{Context, Result, bail};
use sha2::{Digest, Sha256};

use crate::config::{Extraction, Kit, portable};
use crate::spice::deck;

const SCRIPT: &str = "decks/extract_c.tcl";
const FINISHED: &str = "EXTRACTION FINISHED";
const FAILED: &str = "EXTRACTION FAILED";

// raise when the netlist written from Magic's output changes
const FORMAT: &str = "extraction format 3";

// ---------------------------------------------------------------------------
// Ports
// ---------------------------------------------------------------------------

/// Ports of subcircuit `cell` in a SPICE text, in their order.
pub fn subcircuit_ports(text: &str, cell: &str) -> Option<Vec<String>> {
    let mut found: Option<Vec<String>> = None;
    for line in text.lines() {
        let trimmed = line.trim();
        if let Some(ports) = found.as_mut() {
            match trimmed.strip_prefix('+') {
                Some(rest) => ports.extend(rest.split_whitespace().filter(|w| !w.contains('=')).map(String::from)),
                None => break,
            }
            continue;
        }
        let mut words = trimmed.split_whitespace();
        if words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt"))
            && words.next().is_some_and(|w| w.eq_ignore_ascii_case(cell))
        {
            found = Some(words.filter(|w| !w.contains('=')).map(String::from).collect());
        }
    }
    found
}

/// Compares the extracted ports with the schematic's, naming every difference.
fn compare_ports(schematic: &[String], extracted: &[String]) -> Result<()> {
    let missing: Vec<&str> = schematic.iter().filter(|p| !extracted.contains(p)).map(|s| s.as_str()).collect();
    let extra: Vec<&str> = extracted.iter().filter(|p| !schematic.contains(p)).map(|s| s.as_str()).collect();
    if missing.is_empty() && extra.is_empty() && schematic.len() == extracted.len() {
        return Ok(());
    }
    let mut parts = Vec::new();
    if !missing.is_empty() {
        parts.push(format!("ports {} of the schematic are not ports of the layout", missing.join(", ")));
    }
    if !extra.is_empty() {
        parts.push(format!("ports {} of the layout are not in the schematic", extra.join(", ")));
    }
    if parts.is_empty() {
        parts.push("a port is repeated".into());
    }
    bail!("extraction: {}", parts.join("; "))
}

// ---------------------------------------------------------------------------
// Netlist
// ---------------------------------------------------------------------------

/// Flat subcircuit name of the extraction, below the wrapper.
pub fn flat_name(cell: &str) -> String {
    format!("{cell}_flat")
}

/// A capacitor line whose value is exactly zero, which Magic writes under
/// `cthresh 0` and which only slows the matrix.
fn is_zero_capacitor(line: &str) -> bool {
    let body = line.split('$').next().unwrap_or("");
    let words: Vec<&str> = body.split_whitespace().collect();
    if !words.first().is_some_and(|w| w.starts_with(['C', 'c'])) || words.len() != 4 {
        return false;
    }
    let value = words[3].trim_end_matches(['f', 'p', 'n', 'F', 'P', 'N']);
    value.parse::<f64>().is_ok_and(|v| v == 0.0)
}

/// Wraps Magic's flat netlist in a subcircuit with the schematic's name and
/// port order, so that the benches instantiate it as they do the schematic.
pub fn wrap(magic: &str, cell: &str, schematic_ports: &[String], header: &[String]) -> Result<String> {
    let flat = flat_name(cell);
    let ports = subcircuit_ports(magic, &flat).with_context(|| format!("extraction: Magic's netlist has no subcircuit {flat}"))?;
    compare_ports(schematic_ports, &ports)?;
    if !magic.lines().any(|l| l.trim().eq_ignore_ascii_case(".ends")) {
        bail!("extraction: Magic's netlist of {flat} has no .ends");
    }

    let mut out: Vec<String> = header.iter().map(|h| format!("* {h}")).collect();
    let zero = magic.lines().filter(|l| is_zero_capacitor(l)).count();
    out.push(format!("* {zero} capacitors of zero value in Magic's netlist are left out."));
    out.extend(
        magic
            .lines()
            .filter(|l| !l.starts_with("* NGSPICE file created") && !is_zero_capacitor(l))
            .map(String::from),
    );
    out.push(String::new());
    out.push(format!(".subckt {cell} {}", schematic_ports.join(" ")));
    out.push(format!("Xflat {} {flat}", ports.join(" ")));
    out.push(format!(".ends {cell}"));
    out.push(String::new());
    Ok(out.join("\n"))
}

// ---------------------------------------------------------------------------
// Stamp
// ---------------------------------------------------------------------------

/// Hash of every input of the extraction: the script, the Magic set-up,
/// the layout and each .mag file of the search folders.
fn stamp(root: &Path, setup: &Extraction, ports: &[String], magic_version: &str) -> Result<String> {
    let mut hasher = Sha256::new();
    hasher.update(FORMAT.as_bytes());
    hasher.update(magic_version.as_bytes());
    hasher.update(ports.join(" ").as_bytes());
    for path in [root.join(SCRIPT), setup.magicrc.clone(), setup.layout.clone()] {
        hasher.update(std::fs::read(&path).with_context(|| format!("extraction input {} is missing", path.display()))?);
    }
    for folder in &setup.search {
        let mut files: Vec<PathBuf> = std::fs::read_dir(folder)
            .with_context(|| format!("layout search folder {} cannot be read", folder.display()))?
            .filter_map(|e| e.ok().map(|e| e.path()))
            .filter(|p| p.extension().is_some_and(|x| x == "mag"))
            .collect();
        files.sort();
        for file in files {
            hasher.update(file.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default().as_bytes());
            hasher.update(std::fs::read(&file)?);
        }
    }
    Ok(hasher.finalize().iter().map(|b| format!("{b:02x}")).collect())
}

fn magic_version() -> Result<String> {
    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "--version"])
        .output()
        .context("extraction: magic is not on the PATH")?;
    let text = String::from_utf8_lossy(&output.stdout).trim().to_string();
    if !output.status.success() || text.is_empty() {
        bail!("extraction: `magic --version` failed");
    }
    Ok(text)
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

/// What one extraction gave.
#[derive(Debug, Clone)]
pub struct Extracted {
    pub netlist: PathBuf,
    pub devices: usize,
    pub capacitors: usize,
    pub reused: bool,
    pub seconds: f64,
}

impl Extracted {
    pub fn describe(&self) -> String {
        let how = if self.reused { "reused".to_string() } else { format!("extracted in {:.1} s", self.seconds) };
        format!("{} ({how}): {} devices, {} capacitors", self.netlist.display(), self.devices, self.capacitors)
    }
}

fn count(text: &str) -> (usize, usize) {
    let mut devices = 0;
    let mut capacitors = 0;
    for line in text.lines().filter(|l| !l.starts_with("Xflat ")) {
        match line.chars().next().map(|c| c.to_ascii_uppercase()) {
            Some('C') => capacitors += 1,
            Some('X') | Some('R') | Some('M') | Some('D') => devices += 1,
            _ => {}
        }
    }
    (devices, capacitors)
}

/// Extracts the kit layout into the kit's netlist, unless a netlist of the
/// same inputs is already there. Runs in the folder of the netlist's name
/// without its extension.
pub fn extract(root: &Path, kit: &Kit) -> Result<Extracted> {
    let setup = kit.extraction.as_ref().with_context(|| format!("kit cell {} has no extraction set up", kit.cell))?;
    let schematic_text = std::fs::read_to_string(&kit.schematic)
        .with_context(|| format!("kit schematic {} is missing", kit.schematic.display()))?;
    let ports = subcircuit_ports(&schematic_text, &kit.cell)
        .with_context(|| format!("kit schematic {} has no subcircuit {}", kit.schematic.display(), kit.cell))?;
    let version = magic_version()?;
    let stamp = stamp(root, setup, &ports, &version)?;
    let stamp_path = kit.netlist.with_extension("stamp");
    if kit.netlist.exists() && std::fs::read_to_string(&stamp_path).is_ok_and(|s| s.trim() == stamp) {
        let text = std::fs::read_to_string(&kit.netlist)?;
        let (devices, capacitors) = count(&text);
        return Ok(Extracted { netlist: kit.netlist.clone(), devices, capacitors, reused: true, seconds: 0.0 });
    }

    // script
    let folder = root.join(kit.netlist.with_extension(""));
    std::fs::create_dir_all(&folder)?;
    let magic_netlist = folder.join("magic.spice");
    let _ = std::fs::remove_file(&magic_netlist);
    let search: Vec<String> = setup.search.iter().map(|s| format!("addpath {}", s.display())).collect();
    let layout = std::path::absolute(&setup.layout)?.with_extension("");
    let template = std::fs::read_to_string(root.join(SCRIPT)).with_context(|| format!("script {SCRIPT} is missing"))?;
    let script = deck::render_script(
        SCRIPT,
        &template,
        &deck::values(&[
            ("search", search.join("\n    ")),
            ("layout", layout.display().to_string()),
            ("flat", flat_name(&kit.cell)),
            ("ports", ports.join(" ")),
            ("netlist", magic_netlist.display().to_string()),
        ]),
    )?;
    let script_path = folder.join("extract.tcl");
    std::fs::write(&script_path, script)?;

    // Magic
    let start = Instant::now();
    let output = Command::new("magic")
        .current_dir(&folder)
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(&setup.magicrc)
        .arg(&script_path)
        .output()
        .context("extraction: magic is not on the PATH")?;
    let seconds = start.elapsed().as_secs_f64();
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let log_path = folder.join("extract.log");
    std::fs::write(&log_path, &log)?;
    if let Some(line) = log.lines().find(|l| l.starts_with(FAILED)) {
        bail!("extraction of {}: {line} (log {})", kit.cell, log_path.display());
    }
    if let Some(line) = log.lines().find(|l| l.contains("couldn't be read") || l.contains("format error")) {
        bail!("extraction of {}: Magic did not read the layout: {line} (log {})", kit.cell, log_path.display());
    }
    if !output.status.success() || !log.lines().any(|l| l.trim() == FINISHED) {
        bail!("extraction of {}: Magic stopped before the end of the script (log {})", kit.cell, log_path.display());
    }
    let magic = std::fs::read_to_string(&magic_netlist)
        .with_context(|| format!("extraction of {}: Magic wrote no netlist (log {})", kit.cell, log_path.display()))?;

    // netlist
    let header = vec![
        format!("{}: C-only extraction of the kit layout {} by {version}", kit.cell, portable(&setup.layout)),
        "Generated by oblique-trace from decks/extract_c.tcl; do not edit.".to_string(),
        "Junction areas and perimeters and wiring capacitance; no wiring resistance.".to_string(),
    ];
    let text = wrap(&magic, &kit.cell, &ports, &header).with_context(|| format!("extraction of {} (log {})", kit.cell, log_path.display()))?;
    if let Some(parent) = kit.netlist.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(&kit.netlist, &text)?;
    std::fs::write(&stamp_path, format!("{stamp}\n"))?;
    let (devices, capacitors) = count(&text);
    Ok(Extracted { netlist: kit.netlist.clone(), devices, capacitors, reused: false, seconds })
}

#[cfg(test)]
mod tests {
    use super::*;

    const MAGIC: &str = "\
* NGSPICE file created from x.ext - technology: sky130A

.subckt top_flat PAD VSS VDD
+ IN
X0 PAD IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=3.875 pd=6.55 as=3.775 ps=11.51 w=5 l=0.6
C0 PAD VSS 0.5f
C1 IN VSS 0
C2 IN PAD 0.000f
C3 IN VDD 0.02f
C4 m2_1# VSS 0 $ **FLOATING
.ends
";

    fn ports(words: &str) -> Vec<String> {
        words.split_whitespace().map(String::from).collect()
    }

    #[test]
    fn ports_are_read_over_continuation_lines() {
        assert_eq!(subcircuit_ports(MAGIC, "top_flat").unwrap(), ports("PAD VSS VDD IN"));
        let kit = ".SUBCKT top A B\n+ C\n*.PININFO A:I\nX1 A B C sub\n.ENDS top\n";
        assert_eq!(subcircuit_ports(kit, "top").unwrap(), ports("A B C"));
        assert!(subcircuit_ports(kit, "nokit_top").is_none());
    }

    #[test]
    fn wrapper_takes_the_schematic_order() {
        let text = wrap(MAGIC, "top", &ports("IN PAD VDD VSS"), &["header".into()]).unwrap();
        assert!(text.starts_with("* header\n"));
        assert!(text.contains(".subckt top IN PAD VDD VSS\nXflat PAD VSS VDD IN top_flat\n.ends top"), "{text}");
        assert!(!text.contains("NGSPICE file created"));
    }

    #[test]
    fn zero_capacitors_are_left_out_and_counted() {
        let text = wrap(MAGIC, "top", &ports("IN PAD VDD VSS"), &[]).unwrap();
        assert!(text.contains("* 3 capacitors of zero value"), "{text}");
        assert!(text.contains("C0 PAD VSS 0.5f") && text.contains("C3 IN VDD 0.02f"));
        assert!(!text.contains("C1 ") && !text.contains("C2 ") && !text.contains("C4 "));
        assert!(!is_zero_capacitor("C4 a b 1e-18"));
        assert!(!is_zero_capacitor("C5 a b zero"));
        assert!(!is_zero_capacitor("X0 a b 0"));
    }

    #[test]
    fn port_differences_are_named() {
        let e = wrap(MAGIC, "top", &ports("IN PAD VDD VSS OUT"), &[]).unwrap_err().to_string();
        assert!(e.contains("OUT") && e.contains("not ports of the layout"), "{e}");
        let e = wrap(MAGIC, "top", &ports("IN PAD VDD"), &[]).unwrap_err().to_string();
        assert!(e.contains("VSS") && e.contains("not in the schematic"), "{e}");
        let e = wrap(MAGIC, "top", &ports("IN PAD VDD VSS VSS"), &[]).unwrap_err().to_string();
        assert!(e.contains("repeated"), "{e}");
    }

    #[test]
    fn garbled_magic_netlist_fails() {
        assert!(wrap(&MAGIC.replace("top_flat", "other"), "top", &ports("IN PAD VDD VSS"), &[]).is_err());
        assert!(wrap(&MAGIC.replace(".ends", ""), "top", &ports("IN PAD VDD VSS"), &[]).is_err());
    }

    #[test]
    fn kit_without_extraction_fails() {
        let kit = Kit {
            cell: "top".into(),
            netlist: PathBuf::from("nokit.spice"),
            schematic: PathBuf::from("nokit.spice"),
            library: PathBuf::from("nokit.lib"),
            liberty: Default::default(),
            no_view: Default::default(),
            lowest_temperature: -40.0,
            extraction: None,
        };
        let e = extract(Path::new("."), &kit).unwrap_err().to_string();
        assert!(e.contains("no extraction"), "{e}");
    }
}
