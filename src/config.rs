// ---------------------------------------------------------------------------
// config.rs : kit, package and run configuration files
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;

use crate::ibis::model::{Column, Tmm};

/// Expands `$PDK_ROOT` from the environment.
pub fn expand(text: &str) -> String {
    match std::env::var("PDK_ROOT") {
        Ok(root) => text.replace("$PDK_ROOT", &root),
        Err(_) => text.to_string(),
    }
}

/// Writes a path below `$PDK_ROOT` in its portable form.
pub fn portable(path: &Path) -> String {
    let text = path.display().to_string();
    match std::env::var("PDK_ROOT") {
        Ok(root) if !root.is_empty() && text.starts_with(&root) => format!("$PDK_ROOT{}", &text[root.len()..]),
        _ => text,
    }
}

fn read<T: for<'de> Deserialize<'de>>(path: &Path, what: &str) -> Result<T> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{what} {} is missing", path.display()))?;
    toml::from_str(&text).with_context(|| format!("{what} {} is garbled", path.display()))
}

fn existing(text: &str, what: &str) -> Result<PathBuf> {
    if text.contains("$PDK_ROOT") && std::env::var("PDK_ROOT").is_err() {
        bail!("{what} {text} needs PDK_ROOT, which is not set");
    }
    let path = PathBuf::from(expand(text));
    if !path.exists() {
        bail!("{what} {} is missing", path.display());
    }
    Ok(path)
}

// ---------------------------------------------------------------------------
// Kit
// ---------------------------------------------------------------------------

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct KitFile {
    cell: String,
    netlist: String,
    schematic: Option<String>,
    library: String,
    #[serde(default)]
    liberty: BTreeMap<String, String>,
    #[serde(default)]
    no_view: BTreeMap<String, String>,
    lowest_temperature: f64,
    extraction: Option<ExtractionFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ExtractionFile {
    layout: String,
    search: Vec<String>,
    magicrc: String,
    lump_below: Option<f64>,
    lump_effect: Option<String>,
}

/// Largest threshold of the coupling reduction, far above any wiring
/// coupling of the pad, so that a value in the wrong unit is refused
pub const MAX_LUMP_BELOW: f64 = 1e-12;

/// The kit layout and Magic set-up of a C-only extraction, which writes
/// the kit's `netlist`.
#[derive(Debug, Clone)]
pub struct Extraction {
    pub layout: PathBuf,
    pub search: Vec<PathBuf>,
    pub magicrc: PathBuf,
    /// Coupling capacitors below this value, in farads, are lumped to ground
    pub lump_below: Option<f64>,
    /// The measured effect of that reduction, for the file's [Notes]
    pub lump_effect: Option<String>,
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub cell: String,
    pub netlist: PathBuf,
    pub schematic: PathBuf,
    pub library: PathBuf,
    pub liberty: BTreeMap<String, String>,
    /// Corners for which the kit publishes no Liberty view, with the reason
    pub no_view: BTreeMap<String, String>,
    /// Lowest temperature of any corner the kit characterises, in C
    pub lowest_temperature: f64,
    pub extraction: Option<Extraction>,
}

impl Kit {
    pub fn read(path: &Path) -> Result<Kit> {
        let file: KitFile = read(path, "kit configuration")?;
        if let Some(corner) = file.liberty.keys().find(|c| file.no_view.contains_key(*c)) {
            bail!("kit configuration {}: corner {corner} has both a Liberty view and a reason for none", path.display());
        }
        let extraction = match &file.extraction {
            Some(e) => {
                if e.search.is_empty() {
                    bail!("kit configuration {}: the extraction names no search folder", path.display());
                }
                if let Some(value) = e.lump_below {
                    if !(value > 0.0 && value <= MAX_LUMP_BELOW) {
                        bail!(
                            "kit configuration {}: lump_below = {value:e} F lies outside (0, {MAX_LUMP_BELOW:e}] F",
                            path.display()
                        );
                    }
                }
                match (&e.lump_below, e.lump_effect.as_deref().map(str::trim)) {
                    (Some(_), None | Some("")) => {
                        bail!("kit configuration {}: lump_below needs lump_effect, the measured effect of the reduction", path.display())
                    }
                    (None, Some(_)) => bail!("kit configuration {}: lump_effect is given without lump_below", path.display()),
                    _ => {}
                }
                Some(Extraction {
                    layout: existing(&e.layout, "kit layout")?,
                    search: e.search.iter().map(|s| existing(s, "layout search folder")).collect::<Result<_>>()?,
                    magicrc: existing(&e.magicrc, "Magic set-up")?,
                    lump_below: e.lump_below,
                    lump_effect: e.lump_effect.clone(),
                })
            }
            None => None,
        };

        // an extracted netlist is written by the extraction, so it may not exist yet
        let netlist = match extraction {
            Some(_) => PathBuf::from(expand(&file.netlist)),
            None => existing(&file.netlist, "kit netlist")?,
        };
        let schematic = match &file.schematic {
            Some(s) => existing(s, "kit schematic")?,
            None if extraction.is_some() => bail!("kit configuration {}: an extraction needs the schematic for its ports", path.display()),
            None => netlist.clone(),
        };
        Ok(Kit {
            cell: file.cell,
            netlist,
            schematic,
            library: existing(&file.library, "kit model library")?,
            liberty: file.liberty,
            no_view: file.no_view,
            lowest_temperature: file.lowest_temperature,
            extraction,
        })
    }

    /// PAD capacitance of the kit Liberty of a corner, in farads.
    pub fn pad_capacitance(&self, corner: &str) -> Result<f64> {
        let path = self.liberty(corner)?;
        let text = std::fs::read_to_string(&path).with_context(|| format!("kit Liberty {} is missing", path.display()))?;
        liberty_pad_capacitance(&text).with_context(|| format!("kit Liberty {}", path.display()))
    }

    /// The kit Liberty of a corner with its PAD capacitance and operating point.
    pub fn view(&self, corner: &str) -> Result<KitView> {
        let path = self.liberty(corner)?;
        let text = std::fs::read_to_string(&path).with_context(|| format!("kit Liberty {} is missing", path.display()))?;
        let capacitance = liberty_pad_capacitance(&text).with_context(|| format!("kit Liberty {}", path.display()))?;
        let point = liberty_operating_point(&text).with_context(|| format!("kit Liberty {}", path.display()))?;
        Ok(KitView { path, capacitance, point })
    }

    pub fn liberty(&self, corner: &str) -> Result<PathBuf> {
        let text = self
            .liberty
            .get(corner)
            .with_context(|| format!("no kit Liberty is named for corner {corner}"))?;
        existing(text, "kit Liberty")
    }
}

/// PAD capacitance of the kit Liberty, in farads.
pub fn liberty_pad_capacitance(text: &str) -> Result<f64> {
    let unit_line = text
        .lines()
        .position(|l| l.contains("capacitive_load_unit"))
        .ok_or_else(|| anyhow!("the Liberty has no capacitive_load_unit"))?;
    let unit_text: String = text.lines().skip(unit_line).take(2).collect::<Vec<_>>().join(" ");
    let scale = if unit_text.contains("\"pf\"") || unit_text.contains("\"pF\"") {
        1e-12
    } else if unit_text.contains("\"ff\"") || unit_text.contains("\"fF\"") {
        1e-15
    } else {
        bail!("the Liberty's capacitive_load_unit is not pf or ff");
    };
    let start = text
        .find("pin (PAD)")
        .or_else(|| text.find("pin(PAD)"))
        .ok_or_else(|| anyhow!("the Liberty has no pin PAD"))?;
    let line = text[start..]
        .lines()
        .find(|l| l.trim().starts_with("capacitance"))
        .ok_or_else(|| anyhow!("pin PAD of the Liberty has no capacitance"))?;
    let value: f64 = line
        .split(':')
        .nth(1)
        .map(|v| v.trim().trim_end_matches(';').trim())
        .ok_or_else(|| anyhow!("garbled capacitance line `{line}`"))?
        .parse()
        .with_context(|| format!("garbled capacitance line `{line}`"))?;
    Ok(value * scale)
}

// ---------------------------------------------------------------------------
// Liberty operating point
// ---------------------------------------------------------------------------

/// Temperature and supplies at which a Liberty view was characterised.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct OperatingPoint {
    /// nom_temperature, in C
    pub temperature: f64,
    /// VCCD of voltage_map, in V
    pub vccd: f64,
    /// VDDIO of voltage_map, in V
    pub vddio: f64,
}

/// A kit Liberty view of one corner.
#[derive(Debug, Clone)]
pub struct KitView {
    pub path: PathBuf,
    /// PAD capacitance, in farads
    pub capacitance: f64,
    pub point: OperatingPoint,
}

fn liberty_number(value: &str, line: &str) -> Result<f64> {
    let number: f64 = value.trim().parse().map_err(|_| anyhow!("garbled Liberty line `{line}`"))?;
    if !number.is_finite() {
        bail!("garbled Liberty line `{line}`");
    }
    Ok(number)
}

/// The value of `name : VALUE;`, or None when the line sets another attribute.
fn simple_attribute<'a>(line: &'a str, name: &str) -> Option<&'a str> {
    let value = line.strip_prefix(name)?.trim_start().strip_prefix(':')?;
    Some(value.trim().trim_end_matches(';').trim_end())
}

/// The name and value of `voltage_map("NAME", VALUE);`.
fn voltage_map(line: &str) -> Result<Option<(&str, f64)>> {
    let Some(rest) = line.strip_prefix("voltage_map") else {
        return Ok(None);
    };
    if rest.starts_with(|c: char| c.is_alphanumeric() || c == '_') {
        return Ok(None);
    }
    let inner = rest
        .trim()
        .trim_end_matches(';')
        .trim_end()
        .strip_prefix('(')
        .and_then(|r| r.strip_suffix(')'))
        .ok_or_else(|| anyhow!("garbled Liberty line `{line}`"))?;
    let (name, value) = inner.split_once(',').ok_or_else(|| anyhow!("garbled Liberty line `{line}`"))?;
    Ok(Some((name.trim().trim_matches('"'), liberty_number(value, line)?)))
}

fn set_once(slot: &mut Option<f64>, value: f64, what: &str) -> Result<()> {
    match *slot {
        Some(old) if old != value => bail!("the Liberty gives {what} twice, as {old} and {value}"),
        _ => *slot = Some(value),
    }
    Ok(())
}

/// nom_temperature and the VCCD and VDDIO of voltage_map; an
/// operating_conditions group, where present, must agree with them.
pub fn liberty_operating_point(text: &str) -> Result<OperatingPoint> {
    let mut temperature = None;
    let mut vccd = None;
    let mut vddio = None;
    let mut group_temperature = None;
    let mut group_voltage = None;
    let mut in_group = false;
    for raw in text.lines() {
        let line = raw.trim();
        if in_group {
            if line.starts_with('}') {
                in_group = false;
            } else if let Some(value) = simple_attribute(line, "temperature") {
                set_once(&mut group_temperature, liberty_number(value, line)?, "the temperature of operating_conditions")?;
            } else if let Some(value) = simple_attribute(line, "voltage") {
                set_once(&mut group_voltage, liberty_number(value, line)?, "the voltage of operating_conditions")?;
            }
            continue;
        }
        if line.starts_with("operating_conditions") && line.ends_with('{') {
            in_group = true;
        } else if let Some(value) = simple_attribute(line, "nom_temperature") {
            set_once(&mut temperature, liberty_number(value, line)?, "nom_temperature")?;
        } else if let Some((name, value)) = voltage_map(line)? {
            match name {
                "VCCD" => set_once(&mut vccd, value, "VCCD")?,
                "VDDIO" => set_once(&mut vddio, value, "VDDIO")?,
                _ => {}
            }
        }
    }

    let temperature = temperature.ok_or_else(|| anyhow!("the Liberty has no nom_temperature"))?;
    let vccd = vccd.ok_or_else(|| anyhow!("the Liberty's voltage_map has no VCCD"))?;
    let vddio = vddio.ok_or_else(|| anyhow!("the Liberty's voltage_map has no VDDIO"))?;
    if let Some(t) = group_temperature.filter(|t| (t - temperature).abs() > 1e-6) {
        bail!("the Liberty's operating_conditions lie at {t} C, its nom_temperature at {temperature} C");
    }
    if let Some(v) = group_voltage.filter(|v| (v - vccd).abs() > 1e-6) {
        bail!("the Liberty's operating_conditions lie at {v} V, its VCCD at {vccd} V");
    }
    Ok(OperatingPoint { temperature, vccd, vddio })
}

// ---------------------------------------------------------------------------
// Package
// ---------------------------------------------------------------------------

#[derive(Deserialize)]
struct TmmEntry {
    typ: f64,
    min: f64,
    max: f64,
}

#[derive(Deserialize)]
struct PackageFile {
    r_pkg: TmmEntry,
    l_pkg: TmmEntry,
    c_pkg: TmmEntry,
    #[serde(default)]
    corner: BTreeMap<String, String>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PackageValues {
    pub r_pkg: Tmm,
    pub l_pkg: Tmm,
    pub c_pkg: Tmm,
}

impl PackageValues {
    pub fn read(path: &Path) -> Result<PackageValues> {
        let file: PackageFile = read(path, "package values")?;
        let mut values = Vec::new();
        for (name, entry) in [("r_pkg", &file.r_pkg), ("l_pkg", &file.l_pkg), ("c_pkg", &file.c_pkg)] {
            if !(entry.min <= entry.typ && entry.typ <= entry.max && entry.min > 0.0) {
                bail!("package value {name}: min {} typ {} max {} are not positive and ordered", entry.min, entry.typ, entry.max);
            }
            values.push(Tmm::new(entry.typ, entry.min, entry.max));
        }
        Ok(PackageValues { r_pkg: values[0], l_pkg: values[1], c_pkg: values[2] })
    }

    /// R_pkg, L_pkg and C_pkg of the column that `[corner]` gives a corner.
    pub fn at_corner(path: &Path, corner: &str) -> Result<(f64, f64, f64)> {
        let values = PackageValues::read(path)?;
        let file: PackageFile = read(path, "package values")?;
        let name = file
            .corner
            .get(corner)
            .ok_or_else(|| anyhow!("package values {} give no column for corner {corner}", path.display()))?;
        let column = match name.as_str() {
            "typ" => Column::Typ,
            "min" => Column::Min,
            "max" => Column::Max,
            other => bail!("package values {}: corner {corner} names column {other}, not typ, min or max", path.display()),
        };
        let pick = |tmm: Tmm| tmm.column(column).ok_or_else(|| anyhow!("package column {name} is empty"));
        Ok((pick(values.r_pkg)?, pick(values.l_pkg)?, pick(values.c_pkg)?))
    }
}

// ---------------------------------------------------------------------------
// Run
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Deserialize)]
pub struct FileColumns {
    pub name: String,
    pub typ: String,
    pub min: Option<String>,
    pub max: Option<String>,
}

/// A model left out of a file because it misses a bound, with the
/// measured error that is its reason.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Withheld {
    pub model: String,
    pub file: String,
    pub reason: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RunConfig {
    pub output: String,
    pub modes: Vec<String>,
    #[serde(rename = "file")]
    pub files: Vec<FileColumns>,
    #[serde(default, rename = "withheld")]
    pub withheld: Vec<Withheld>,
}

impl RunConfig {
    pub fn read(path: &Path) -> Result<RunConfig> {
        let config: RunConfig = read(path, "run configuration")?;
        config.check().with_context(|| format!("run configuration {}", path.display()))?;
        Ok(config)
    }

    fn check(&self) -> Result<()> {
        if self.modes.is_empty() || self.files.is_empty() {
            bail!("it names no mode or no file");
        }
        for (index, entry) in self.withheld.iter().enumerate() {
            if !self.modes.contains(&entry.model) {
                bail!("withheld model {} is not one of its modes", entry.model);
            }
            if !self.files.iter().any(|f| f.name == entry.file) {
                bail!("withheld model {} names file {}, which it does not write", entry.model, entry.file);
            }
            if entry.reason.trim().is_empty() {
                bail!("withheld model {} in {} has no reason", entry.model, entry.file);
            }
            if self.withheld[..index].iter().any(|e| e.model == entry.model && e.file == entry.file) {
                bail!("model {} is withheld from {} twice", entry.model, entry.file);
            }
        }
        Ok(())
    }

    /// The reason a model is withheld from a file, if it is.
    pub fn withheld_reason(&self, model: &str, file: &str) -> Option<&str> {
        self.withheld.iter().find(|e| e.model == model && e.file == file).map(|e| e.reason.as_str())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn package_values_must_be_ordered() {
        let dir = std::env::temp_dir().join(format!("oblique-package-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("package.toml");
        let good = "r_pkg = {typ = 0.2, min = 0.1, max = 0.3}\nl_pkg = {typ = 2e-9, min = 1e-9, max = 3e-9}\nc_pkg = {typ = 5e-13, min = 4e-13, max = 6e-13}\n";
        std::fs::write(&path, good).unwrap();
        let p = PackageValues::read(&path).unwrap();
        assert_eq!(p.c_pkg.max, Some(6e-13));
        std::fs::write(&path, good.replace("min = 1e-9", "min = 2.5e-9")).unwrap();
        assert!(PackageValues::read(&path).is_err());
        std::fs::write(&path, good.replace("max = 0.3", "max = 0.15")).unwrap();
        assert!(PackageValues::read(&path).is_err());
        std::fs::write(&path, "r_pkg = 1\n").unwrap();
        assert!(PackageValues::read(&path).is_err());
        assert!(PackageValues::read(&dir.join("absent.toml")).is_err());
    }

    #[test]
    fn package_column_follows_the_corner() {
        let dir = std::env::temp_dir().join(format!("oblique-package-corner-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("package.toml");
        let values = "r_pkg = {typ = 0.2, min = 0.1, max = 0.3}\nl_pkg = {typ = 2e-9, min = 1e-9, max = 3e-9}\nc_pkg = {typ = 5e-13, min = 4e-13, max = 6e-13}\n";
        std::fs::write(&path, format!("{values}[corner]\ntt = \"typ\"\nss = \"min\"\nff = \"max\"\n")).unwrap();
        assert_eq!(PackageValues::at_corner(&path, "tt").unwrap(), (0.2, 2e-9, 5e-13));
        assert_eq!(PackageValues::at_corner(&path, "ss").unwrap(), (0.1, 1e-9, 4e-13));
        assert_eq!(PackageValues::at_corner(&path, "ff").unwrap(), (0.3, 3e-9, 6e-13));
        assert!(PackageValues::at_corner(&path, "nokit_corner").is_err());
        std::fs::write(&path, format!("{values}[corner]\ntt = \"middle\"\n")).unwrap();
        assert!(PackageValues::at_corner(&path, "tt").is_err());
        std::fs::write(&path, values).unwrap();
        assert!(PackageValues::at_corner(&path, "tt").is_err());
    }

    #[test]
    fn withheld_models_need_a_mode_a_file_and_a_reason() {
        let dir = std::env::temp_dir().join(format!("oblique-withheld-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("run.toml");
        let head = "output = \"build/x\"\nmodes = [\"gpio_strong\", \"gpio_input\"]\n[[file]]\nname = \"a.ibs\"\ntyp = \"tt\"\n[[file]]\nname = \"b.ibs\"\ntyp = \"tt\"\n";
        let entry = |model: &str, file: &str, reason: &str| format!("[[withheld]]\nmodel = \"{model}\"\nfile = \"{file}\"\nreason = \"{reason}\"\n");

        std::fs::write(&path, format!("{head}{}", entry("gpio_strong", "b.ibs", "kit median 12.3% at ss"))).unwrap();
        let run = RunConfig::read(&path).unwrap();
        assert_eq!(run.withheld_reason("gpio_strong", "b.ibs"), Some("kit median 12.3% at ss"));
        assert_eq!(run.withheld_reason("gpio_strong", "a.ibs"), None);
        assert_eq!(run.withheld_reason("gpio_input", "b.ibs"), None);
        std::fs::write(&path, head).unwrap();
        assert!(RunConfig::read(&path).unwrap().withheld.is_empty());

        // an unknown model or file, no reason, twice, an unknown key
        for (bad, says) in [
            (entry("gpio_weak", "b.ibs", "r"), "gpio_weak"),
            (entry("gpio_strong", "nokit.ibs", "r"), "nokit.ibs"),
            (entry("gpio_strong", "b.ibs", " "), "no reason"),
            (format!("{0}{0}", entry("gpio_strong", "a.ibs", "r")), "twice"),
        ] {
            std::fs::write(&path, format!("{head}{bad}")).unwrap();
            let e = format!("{:#}", RunConfig::read(&path).unwrap_err());
            assert!(e.contains(says), "{e}");
        }
        std::fs::write(&path, format!("{head}{}corner = \"ss\"\n", entry("gpio_strong", "a.ibs", "r"))).unwrap();
        assert!(RunConfig::read(&path).is_err());
    }

    #[test]
    fn missing_kit_file_fails() {
        let dir = std::env::temp_dir().join(format!("oblique-kitcfg-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("kit.toml");
        std::fs::write(&path, "cell = \"x\"\nnetlist = \"/nokit/cells.spice\"\nlibrary = \"/nokit/lib.spice\"\nlowest_temperature = -40\n").unwrap();
        let e = Kit::read(&path).unwrap_err().to_string();
        assert!(e.contains("kit netlist"), "{e}");
    }

    #[test]
    fn extraction_needs_its_layout_and_schematic() {
        let dir = std::env::temp_dir().join(format!("oblique-kitext-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let present = dir.join("present.spice");
        std::fs::write(&present, "* present\n").unwrap();
        let p = present.display();
        let d = dir.display();
        let path = dir.join("kit.toml");
        let good = format!(
            "cell = \"x\"\nnetlist = \"{d}/out.spice\"\nschematic = \"{p}\"\nlibrary = \"{p}\"\nlowest_temperature = -40\n\
             [extraction]\nlayout = \"{p}\"\nsearch = [\"{d}\"]\nmagicrc = \"{p}\"\n"
        );
        std::fs::write(&path, &good).unwrap();
        let kit = Kit::read(&path).unwrap();
        assert_eq!(kit.netlist, dir.join("out.spice"));
        assert_eq!(kit.schematic, present);
        assert!(kit.extraction.as_ref().is_some_and(|e| e.lump_below.is_none()));

        // the coupling threshold lies in (0, 1 pF]
        let magicrc = format!("magicrc = \"{p}\"");
        let effect = "lump_effect = \"C_comp 0.1% lower\"";
        for (value, accepted) in [("1e-15", true), ("1e-12", true), ("1.001e-12", false), ("0", false), ("-1e-15", false), ("1", false)] {
            std::fs::write(&path, good.replace(&magicrc, &format!("{magicrc}\nlump_below = {value}\n{effect}"))).unwrap();
            match Kit::read(&path) {
                Ok(kit) => assert!(accepted && kit.extraction.unwrap().lump_below == Some(value.parse().unwrap()), "{value}"),
                Err(e) => assert!(!accepted && format!("{e:#}").contains("lump_below"), "{value}: {e:#}"),
            }
        }
        std::fs::write(&path, good.replace(&magicrc, &format!("{magicrc}\nlump_below = \"1f\"\n{effect}"))).unwrap();
        assert!(Kit::read(&path).is_err());

        // the reduction and its measured effect come together
        for (extra, what) in [("lump_below = 1e-15", "needs lump_effect"), ("lump_below = 1e-15\nlump_effect = \" \"", "needs lump_effect"), (effect, "without lump_below")] {
            std::fs::write(&path, good.replace(&magicrc, &format!("{magicrc}\n{extra}"))).unwrap();
            let e = format!("{:#}", Kit::read(&path).unwrap_err());
            assert!(e.contains(what), "{extra}: {e}");
        }

        for (from, to, what) in [
            (format!("layout = \"{p}\""), "layout = \"/nokit/x.mag\"".to_string(), "kit layout"),
            (format!("search = [\"{d}\"]"), "search = [\"/nokit/mag\"]".to_string(), "layout search folder"),
            (format!("search = [\"{d}\"]"), "search = []".to_string(), "no search folder"),
            (format!("schematic = \"{p}\"\n"), String::new(), "needs the schematic"),
            (format!("magicrc = \"{p}\""), "magic_rc = \"x\"".to_string(), "garbled"),
        ] {
            std::fs::write(&path, good.replace(&from, &to)).unwrap();
            let e = format!("{:#}", Kit::read(&path).unwrap_err());
            assert!(e.contains(what), "{what}: {e}");
        }
    }

    #[test]
    fn liberty_capacitance_is_read_with_its_unit() {
        let text = "library (x) {\n capacitive_load_unit(1.000000, \\\n  \"pf\");\n pin (PAD) {\n direction : \"inout\";\n capacitance : 1.117215;\n }\n}\n";
        assert!((liberty_pad_capacitance(text).unwrap() - 1.117215e-12).abs() < 1e-18);
        let ff = text.replace("\"pf\"", "\"ff\"");
        assert!((liberty_pad_capacitance(&ff).unwrap() - 1.117215e-15).abs() < 1e-21);
        assert!(liberty_pad_capacitance(&text.replace("pin (PAD)", "pin (IN)")).is_err());
        assert!(liberty_pad_capacitance(&text.replace("1.117215", "abc")).is_err());
        assert!(liberty_pad_capacitance(&text.replace("capacitive_load_unit", "x")).is_err());
    }

    const VIEW: &str = "library (\"nokit_view\") {\n\
        \tnom_process : 1.000000;\n\
        \tnom_temperature : -40.000000;\n\
        \tnom_voltage : 1.950000;\n\
        \tvoltage_map(\"VSS\",0.000000);\n\
        \tvoltage_map(\"VCCD\",1.950000);\n\
        \tvoltage_map(\"VDDIO\",5.500000);\n\
        \tvoltage_map(\"VDDIO_Q\",5.400000);\n\
        \t operating_conditions (\"ff_ff_1p95v_x_5p50v_n40C\") { \n\
        \t\tprocess : 1.000000;\n\
        \t\ttemperature : -40.000000;\n\
        \t\tvoltage : 1.950000;\n\
        \t}\n\
        \t default_operating_conditions : \"ff_ff_1p95v_x_5p50v_n40C\";\n\
        }\n";

    #[test]
    fn liberty_operating_point_is_read_from_the_header() {
        let point = liberty_operating_point(VIEW).unwrap();
        assert_eq!(point, OperatingPoint { temperature: -40.0, vccd: 1.95, vddio: 5.5 });
        let spaced = VIEW.replace("voltage_map(\"VDDIO\",5.500000);", "voltage_map ( \"VDDIO\" , 3.3 ) ;");
        assert_eq!(liberty_operating_point(&spaced).unwrap().vddio, 3.3);
        let no_group = VIEW.replace("temperature : -40.000000;\n\t\tvoltage : 1.950000;", "");
        assert_eq!(liberty_operating_point(&no_group).unwrap(), point);
    }

    #[test]
    fn liberty_operating_point_missing_or_garbled_fails() {
        for (from, to, what) in [
            ("\tnom_temperature : -40.000000;\n", "", "no nom_temperature"),
            ("voltage_map(\"VCCD\",1.950000);", "", "no VCCD"),
            ("voltage_map(\"VDDIO\",5.500000);", "", "no VDDIO"),
            ("nom_temperature : -40.000000", "nom_temperature : cold", "garbled"),
            ("voltage_map(\"VCCD\",1.950000)", "voltage_map(\"VCCD\" 1.950000)", "garbled"),
            ("voltage_map(\"VDDIO\",5.500000)", "voltage_map(\"VDDIO\",5.5V)", "garbled"),
            ("voltage_map(\"VSS\",0.000000)", "voltage_map(\"VDDIO\",3.300000)", "VDDIO twice"),
            ("temperature : -40.000000;\n\t\tvoltage", "temperature : 25.000000;\n\t\tvoltage", "operating_conditions lie at 25 C"),
            ("voltage : 1.950000", "voltage : 1.800000", "operating_conditions lie at 1.8 V"),
        ] {
            assert!(VIEW.contains(from), "{from}");
            let e = format!("{:#}", liberty_operating_point(&VIEW.replace(from, to)).unwrap_err());
            assert!(e.contains(what), "{what}: {e}");
        }
        assert!(liberty_operating_point("").is_err());
    }
}
