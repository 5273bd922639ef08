// ---------------------------------------------------------------------------
// config.rs : kit, package and run configuration files
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde::Deserialize;

use crate::ibis::model::Tmm;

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
struct KitFile {
    cell: String,
    netlist: String,
    library: String,
    #[serde(default)]
    liberty: BTreeMap<String, String>,
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub cell: String,
    pub netlist: PathBuf,
    pub library: PathBuf,
    pub liberty: BTreeMap<String, String>,
}

impl Kit {
    pub fn read(path: &Path) -> Result<Kit> {
        let file: KitFile = read(path, "kit configuration")?;
        Ok(Kit {
            cell: file.cell,
            netlist: existing(&file.netlist, "kit netlist")?,
            library: existing(&file.library, "kit model library")?,
            liberty: file.liberty,
        })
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

#[derive(Debug, Clone, Deserialize)]
pub struct RunConfig {
    pub output: String,
    pub modes: Vec<String>,
    #[serde(rename = "file")]
    pub files: Vec<FileColumns>,
}

impl RunConfig {
    pub fn read(path: &Path) -> Result<RunConfig> {
        let config: RunConfig = read(path, "run configuration")?;
        if config.modes.is_empty() || config.files.is_empty() {
            bail!("run configuration {} names no mode or no file", path.display());
        }
        Ok(config)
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
    fn missing_kit_file_fails() {
        let dir = std::env::temp_dir().join(format!("oblique-kitcfg-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join("kit.toml");
        std::fs::write(&path, "cell = \"x\"\nnetlist = \"/nokit/cells.spice\"\nlibrary = \"/nokit/lib.spice\"\n").unwrap();
        let e = Kit::read(&path).unwrap_err().to_string();
        assert!(e.contains("kit netlist"), "{e}");
    }
}
