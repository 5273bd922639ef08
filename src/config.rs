// ---------------------------------------------------------------------------
// config.rs : kit, package and run configuration files
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;

use crate::ibis::model::{Column, Tmm};
use crate::pad::liberty;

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
    modes: Option<String>,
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
    /// Legs and stages of the netlist's output stage (`pad::gates`); none
    /// for a netlist whose output control is not described
    pub modes: Option<PathBuf>,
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
            modes: file.modes.as_deref().map(|m| existing(m, "modes file")).transpose()?,
            extraction,
        })
    }

    /// The kit Liberty of a corner with its PAD capacitance and operating point.
    pub fn view(&self, corner: &str) -> Result<KitView> {
        let path = self.liberty(corner)?;
        let context = || format!("kit Liberty {}", path.display());
        let library = liberty::read(&path).with_context(context)?;
        let point = library.operating_point().with_context(context)?;
        Ok(KitView { capacitance: library.pad_capacitance, point, path })
    }

    pub fn liberty(&self, corner: &str) -> Result<PathBuf> {
        let text = self
            .liberty
            .get(corner)
            .with_context(|| format!("no kit Liberty is named for corner {corner}"))?;
        existing(text, "kit Liberty")
    }
}

// ---------------------------------------------------------------------------
// Kit view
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
#[serde(deny_unknown_fields)]
pub struct FileColumns {
    pub name: String,
    pub typ: String,
    pub min: Option<String>,
    pub max: Option<String>,
    /// the modes of this file, where they differ from the run's
    pub modes: Option<Vec<String>>,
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
    #[serde(default, rename = "unscheduled")]
    pub unscheduled: Vec<Unscheduled>,
}

/// The measured unscheduled_crossing_ratio of a staged model and its run,
/// which the file's [Notes] state.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Unscheduled {
    pub model: String,
    pub file: String,
    pub note: String,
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
        for file in &self.files {
            if let Some(modes) = &file.modes {
                if modes.is_empty() {
                    bail!("file {} names an empty list of modes", file.name);
                }
                if let Some(mode) = modes.iter().find(|m| !self.modes.contains(m)) {
                    bail!("file {} names mode {mode}, which is not one of the run's modes", file.name);
                }
            }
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
        for (index, entry) in self.unscheduled.iter().enumerate() {
            if !self.modes.contains(&entry.model) || !self.files.iter().any(|f| f.name == entry.file) {
                bail!("the unscheduled note of {} names a mode or file {} that it does not write", entry.model, entry.file);
            }
            if entry.note.trim().is_empty() || self.unscheduled[..index].iter().any(|e| e.model == entry.model && e.file == entry.file) {
                bail!("the unscheduled note of {} in {} is empty or given twice", entry.model, entry.file);
            }
        }
        Ok(())
    }

    /// The modes that a file writes.
    pub fn modes_of<'a>(&'a self, file: &'a FileColumns) -> &'a [String] {
        file.modes.as_deref().unwrap_or(&self.modes)
    }

    pub fn unscheduled_note(&self, model: &str, file: &str) -> Option<&str> {
        self.unscheduled.iter().find(|e| e.model == model && e.file == file).map(|e| e.note.as_str())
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
    fn a_file_writes_its_own_modes_or_the_run_s() {
        let dir = std::env::temp_dir().join(format!("oblique-file-modes-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("run.toml");
        let run_text = |modes: &str| format!("output = \"build/x\"\nmodes = [\"gpio_strong\", \"gpio_weak\"]\n[[file]]\nname = \"a.ibs\"\ntyp = \"tt\"\n{modes}[[file]]\nname = \"b.ibs\"\ntyp = \"tt\"\n");

        std::fs::write(&path, run_text("modes = [\"gpio_weak\"]\n")).unwrap();
        let run = RunConfig::read(&path).unwrap();
        assert_eq!(run.modes_of(&run.files[0]), ["gpio_weak"]);
        assert_eq!(run.modes_of(&run.files[1]), ["gpio_strong", "gpio_weak"]);

        // a mode the run lacks, an empty list
        for (bad, says) in [("modes = [\"gpio_input\"]\n", "gpio_input"), ("modes = []\n", "empty")] {
            std::fs::write(&path, run_text(bad)).unwrap();
            let e = format!("{:#}", RunConfig::read(&path).unwrap_err());
            assert!(e.contains(says), "{e}");
        }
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
}
