// ---------------------------------------------------------------------------
// corners.rs : process corners and their model lines
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde::Deserialize;

use crate::config::expand;

// ---------------------------------------------------------------------------
// Corner table
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub res: String,
    pub cap: String,
    pub vcore: f64,
    pub vio: f64,
    pub temp: f64,
}

#[derive(Deserialize)]
struct LimitsFile {
    include: Option<String>,
    #[serde(rename = "corner", default)]
    corners: Vec<CornerEntry>,
}

#[derive(Deserialize)]
struct CornerEntry {
    name: String,
    process: String,
    res: String,
    cap: String,
    vdd: f64,
    temp: f64,
    params: Params,
}

#[derive(Deserialize)]
struct Params {
    vio: f64,
}

/// Reads the corner table of a sign-off configuration and the file it
/// includes, whose relative paths are taken from the project root.
pub fn read_corners(path: &Path) -> Result<Vec<Corner>> {
    let mut entries = Vec::new();
    let mut next = Some(path.to_path_buf());
    let mut seen: Vec<PathBuf> = Vec::new();
    while let Some(file) = next.take() {
        if seen.contains(&file) {
            bail!("corner table {} includes itself", file.display());
        }
        let text = std::fs::read_to_string(&file).with_context(|| format!("corner table {} is missing", file.display()))?;
        let table: LimitsFile = toml::from_str(&text).with_context(|| format!("corner table {} is garbled", file.display()))?;
        entries.extend(table.corners);
        next = table.include.map(PathBuf::from);
        seen.push(file);
    }
    if entries.is_empty() {
        bail!("corner table {} lists no corner", path.display());
    }
    let mut corners: Vec<Corner> = Vec::new();
    for c in entries {
        for (what, value) in [("res", &c.res), ("cap", &c.cap)] {
            if !["typ", "low", "high"].contains(&value.as_str()) {
                bail!("corner {}: {what} = {value} is not typ, low or high", c.name);
            }
        }
        if c.vdd <= 0.0 || c.params.vio <= c.vdd {
            bail!("corner {}: Vcore {} V and Vio {} V are not a GPIO supply pair", c.name, c.vdd, c.params.vio);
        }
        if corners.iter().any(|k| k.name == c.name) {
            bail!("corner {} is listed twice in {} and the files it includes", c.name, path.display());
        }
        corners.push(Corner {
            name: c.name,
            process: c.process,
            res: c.res,
            cap: c.cap,
            vcore: c.vdd,
            vio: c.params.vio,
            temp: c.temp,
        });
    }
    Ok(corners)
}

pub fn find<'a>(corners: &'a [Corner], name: &str) -> Result<&'a Corner> {
    corners
        .iter()
        .find(|c| c.name == name)
        .ok_or_else(|| anyhow!("corner {name} is not in the corner table"))
}

// ---------------------------------------------------------------------------
// Model lines
// ---------------------------------------------------------------------------

/// One line of a corner's model set: a parameter or an included file.
#[derive(Debug, Clone, PartialEq)]
pub enum ModelLine {
    Param(String),
    Include(PathBuf),
}

/// The fet model files of a model set, which hold the model bins.
pub fn fet_files(lines: &[ModelLine]) -> Vec<PathBuf> {
    lines
        .iter()
        .filter_map(|l| match l {
            ModelLine::Include(p) if p.file_name().is_some_and(|n| n.to_string_lossy().starts_with("models_fet")) => Some(p.clone()),
            _ => None,
        })
        .collect()
}

impl ModelLine {
    pub fn spice(&self) -> String {
        match self {
            ModelLine::Param(p) => p.clone(),
            ModelLine::Include(path) => format!(".include {}", path.display()),
        }
    }
}

fn res_word(value: &str) -> &str {
    match value {
        "typ" => "nom",
        other => other,
    }
}

fn rescap_word(value: &str) -> &str {
    match value {
        "typ" => "typical",
        other => other,
    }
}

/// The model lines of a corner: the kit library section of its process,
/// with the parameter and rescap files of its res and cap swapped in,
/// because the kit's sections carry nominal resistors and capacitors.
pub fn model_lines(library: &Path, corner: &Corner) -> Result<Vec<ModelLine>> {
    let text = std::fs::read_to_string(library)
        .with_context(|| format!("kit model library {} is missing", library.display()))?;
    let folder = library.parent().unwrap_or(Path::new("/"));
    let mut inside = false;
    let mut found = false;
    let mut lines = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        let lower = line.to_ascii_lowercase();
        let words: Vec<&str> = lower.split_whitespace().collect();
        if words.first() == Some(&".lib") && words.get(1) == Some(&corner.process.as_str()) {
            inside = true;
            found = true;
            continue;
        }
        if !inside {
            continue;
        }
        if words.first() == Some(&".endl") {
            break;
        }
        if lower.starts_with(".param") {
            lines.push(ModelLine::Param(line.to_string()));
        } else if lower.starts_with(".include") {
            let relative = line[".include".len()..].trim().trim_matches(['"', '\'']);
            let swapped = swap_rescap(relative, corner);
            let path = folder.join(&swapped);
            let path = path
                .canonicalize()
                .with_context(|| format!("corner {}: model file {} is missing", corner.name, path.display()))?;
            lines.push(ModelLine::Include(path));
        }
    }
    if !found {
        bail!("kit model library {} has no section .lib {}", library.display(), corner.process);
    }
    if !lines.iter().any(|l| matches!(l, ModelLine::Include(_))) {
        bail!("section .lib {} of {} includes no file", corner.process, library.display());
    }
    Ok(lines)
}

/// The model lines of a corner with its temperature, as a deck's header.
pub fn model_text(lines: &[ModelLine], corner: &Corner) -> String {
    let mut text: Vec<String> = lines.iter().map(|l| l.spice()).collect();
    text.push(format!(".temp {}", corner.temp));
    text.join("\n")
}

fn swap_rescap(relative: &str, corner: &Corner) -> String {
    let res = res_word(&corner.res);
    let cap = res_word(&corner.cap);
    let relative = relative
        .replace("parameters_res_nom", &format!("parameters_res_{res}"))
        .replace("parameters_cap_nom", &format!("parameters_cap_{cap}"));
    relative.replace(
        "res_typical__cap_typical",
        &format!("res_{}__cap_{}", rescap_word(&corner.res), rescap_word(&corner.cap)),
    )
}

/// The included files of a header or deck text, in order.
pub fn included_files(text: &str, folder: &Path) -> Vec<PathBuf> {
    text.lines()
        .filter_map(|l| {
            let t = l.trim();
            let lower = t.to_ascii_lowercase();
            lower.starts_with(".include").then(|| {
                let p = t[".include".len()..].trim().trim_matches(['"', '\'']);
                let p = PathBuf::from(expand(p));
                if p.is_absolute() { p } else { folder.join(p) }
            })
        })
        .collect()
}

/// Canonical form of a model file list, for comparison.
pub fn canonical(paths: &[PathBuf]) -> Result<Vec<PathBuf>> {
    paths
        .iter()
        .map(|p| p.canonicalize().with_context(|| format!("model file {} is missing", p.display())))
        .collect()
}

/// The tt corner of the locked limits, for unit tests.
#[cfg(test)]
pub fn tt_for_tests() -> Corner {
    Corner {
        name: "tt".into(),
        process: "tt".into(),
        res: "typ".into(),
        cap: "typ".into(),
        vcore: 1.8,
        vio: 3.3,
        temp: 25.0,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner(process: &str, res: &str, cap: &str) -> Corner {
        Corner {
            name: "c".into(),
            process: process.into(),
            res: res.into(),
            cap: cap.into(),
            vcore: 1.8,
            vio: 3.3,
            temp: 25.0,
        }
    }

    fn kit(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("oblique-kit-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(dir.join("rescap")).unwrap();
        for f in [
            "p_fet_ss.spice",
            "parameters_res_nom.spice",
            "parameters_res_high.spice",
            "parameters_cap_nom.spice",
            "parameters_cap_high.spice",
            "rescap/res_typical__cap_typical.spice",
            "rescap/res_high__cap_high.spice",
        ] {
            std::fs::write(dir.join(f), "* m\n").unwrap();
        }
        std::fs::write(
            dir.join("lib.spice"),
            ".lib ss\n.param corner_factor=1\n.include p_fet_ss.spice\n.include parameters_res_nom.spice\n\
             .include parameters_cap_nom.spice\n.include rescap/res_typical__cap_typical.spice\n.endl ss\n",
        )
        .unwrap();
        dir
    }

    #[test]
    fn high_corner_swaps_res_and_cap_files() {
        let dir = kit("high");
        let lines = model_lines(&dir.join("lib.spice"), &corner("ss", "high", "high")).unwrap();
        let text: Vec<String> = lines.iter().map(|l| l.spice()).collect();
        assert!(text[0].starts_with(".param corner_factor"));
        assert!(text[2].ends_with("parameters_res_high.spice"));
        assert!(text[3].ends_with("parameters_cap_high.spice"));
        assert!(text[4].ends_with("rescap/res_high__cap_high.spice"));
    }

    #[test]
    fn typ_corner_keeps_nominal_files() {
        let dir = kit("typ");
        let lines = model_lines(&dir.join("lib.spice"), &corner("ss", "typ", "typ")).unwrap();
        assert!(lines[2].spice().ends_with("parameters_res_nom.spice"));
        assert!(lines[4].spice().ends_with("res_typical__cap_typical.spice"));
    }

    #[test]
    fn missing_section_or_file_fails() {
        let dir = kit("missing");
        assert!(model_lines(&dir.join("lib.spice"), &corner("ff", "typ", "typ")).is_err());
        assert!(model_lines(&dir.join("lib.spice"), &corner("ss", "low", "low")).is_err());
        assert!(model_lines(&dir.join("nokit.spice"), &corner("ss", "typ", "typ")).is_err());
    }

    #[test]
    fn corner_table_rejects_bad_rows() {
        let dir = kit("table");
        let path = dir.join("limits.toml");
        std::fs::write(&path, "kind = \"models\"\n[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nres = \"nominal\"\ncap = \"typ\"\nvdd = 1.8\ntemp = 25\nparams = {vio = 3.3}\n").unwrap();
        assert!(read_corners(&path).is_err());
        std::fs::write(&path, "kind = \"models\"\n").unwrap();
        assert!(read_corners(&path).is_err());
        std::fs::write(&path, "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nres = \"typ\"\ncap = \"typ\"\nvdd = 1.8\ntemp = 25\nparams = {vio = 3.3}\n").unwrap();
        assert_eq!(read_corners(&path).unwrap()[0].vio, 3.3);
    }

    #[test]
    fn corner_table_follows_its_include() {
        let dir = kit("include");
        let limits = dir.join("limits.toml");
        let config = dir.join("config.toml");
        let tt = "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nres = \"typ\"\ncap = \"typ\"\nvdd = 1.8\ntemp = 25\nparams = {vio = 3.3}\n";
        let ss = "[[corner]]\nname = \"ss\"\nprocess = \"ss\"\nres = \"high\"\ncap = \"high\"\nvdd = 1.6\ntemp = 100\nparams = {vio = 3.0}\n";
        std::fs::write(&limits, format!("kind = \"models\"\n{tt}")).unwrap();
        std::fs::write(&config, format!("include = \"{}\"\n{ss}", limits.display())).unwrap();
        let names: Vec<String> = read_corners(&config).unwrap().into_iter().map(|c| c.name).collect();
        assert_eq!(names, ["ss", "tt"]);

        // a corner given in both files, an include that is missing, and one that loops
        std::fs::write(&config, format!("include = \"{}\"\n{tt}", limits.display())).unwrap();
        assert!(read_corners(&config).unwrap_err().to_string().contains("listed twice"));
        std::fs::write(&config, format!("include = \"{}\"\n{ss}", dir.join("nokit.toml").display())).unwrap();
        assert!(read_corners(&config).is_err());
        std::fs::write(&config, format!("include = \"{}\"\n{ss}", config.display())).unwrap();
        assert!(read_corners(&config).unwrap_err().to_string().contains("includes itself"));
    }
}
