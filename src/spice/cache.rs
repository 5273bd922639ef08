// ---------------------------------------------------------------------------
// cache.rs : content-addressed store of simulated vectors
// ---------------------------------------------------------------------------

use std::collections::HashMap;
use std::fs;
use std::io::Write;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use sha2::{Digest, Sha256};

use super::session::{Point, Vector, Vectors};

pub const FORMAT: &str = "oblique-trace cache 2";

// ---------------------------------------------------------------------------
// Content hashing of decks
// ---------------------------------------------------------------------------

pub fn sha256_hex(bytes: &[u8]) -> String {
    let digest = Sha256::digest(bytes);
    digest.iter().map(|b| format!("{b:02x}")).collect()
}

/// The file an `.include` or `.lib` line names, and the section of a `.lib`.
fn included(line: &str) -> Option<(String, Option<String>)> {
    let trimmed = line.trim_start();
    let lower = trimmed.to_ascii_lowercase();
    let rest = if lower.starts_with(".include") {
        &trimmed[".include".len()..]
    } else if lower.starts_with(".inc ") {
        &trimmed[".inc".len()..]
    } else if lower.starts_with(".lib ") {
        &trimmed[".lib".len()..]
    } else {
        return None;
    };
    let rest = rest.trim();
    let (path, section) = if let Some(stripped) = rest.strip_prefix(['"', '\'']) {
        let end = stripped.find(['"', '\''])?;
        (stripped[..end].to_string(), stripped[end + 1..].trim().to_string())
    } else {
        let mut parts = rest.splitn(2, char::is_whitespace);
        (parts.next()?.to_string(), parts.next().unwrap_or("").trim().to_string())
    };
    let section = if section.is_empty() { None } else { Some(section) };
    Some((path, section))
}

/// Hashes a file with every file it includes, resolved from its folder.
pub fn file_hash(path: &Path, memo: &mut HashMap<PathBuf, String>) -> Result<String> {
    let canonical = path
        .canonicalize()
        .with_context(|| format!("included file {} is missing", path.display()))?;
    if let Some(hash) = memo.get(&canonical) {
        return Ok(hash.clone());
    }
    let bytes = fs::read(&canonical).with_context(|| format!("cannot read {}", canonical.display()))?;
    let text = String::from_utf8_lossy(&bytes);
    let folder = canonical.parent().unwrap_or(Path::new("/")).to_path_buf();
    memo.insert(canonical.clone(), String::from("cycle"));
    let mut hasher = Sha256::new();
    hasher.update(&bytes);
    for line in text.lines() {
        if let Some((inner, _)) = included(line) {
            let inner_path = folder.join(&inner);
            hasher.update(file_hash(&inner_path, memo)?.as_bytes());
        }
    }
    let hash: String = hasher.finalize().iter().map(|b| format!("{b:02x}")).collect();
    memo.insert(canonical, hash.clone());
    Ok(hash)
}

/// Deck text with each include line replaced by its content hash, so that
/// no path enters a key.
pub fn normalise_deck(deck: &str, folder: &Path) -> Result<String> {
    let mut memo = HashMap::new();
    let mut out = String::new();
    for line in deck.lines() {
        if let Some((path, section)) = included(line) {
            let full = folder.join(&path);
            let hash = file_hash(&full, &mut memo)?;
            out.push_str(&format!(".include sha256:{hash}"));
            if let Some(section) = section {
                out.push_str(&format!(" section {section}"));
            }
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    Ok(out)
}

/// The key of one point: ngspice version, cache format, normalised deck,
/// the full set of alters, the saved vectors and the analysis.
pub fn key(version: &str, normalised_deck: &str, point: &Point) -> String {
    let mut hasher = Sha256::new();
    for part in [version, FORMAT, normalised_deck] {
        hasher.update(part.as_bytes());
        hasher.update([0u8]);
    }
    for alter in &point.alters {
        hasher.update(b"alter ");
        hasher.update(alter.as_bytes());
        hasher.update([0u8]);
    }
    for save in &point.saves {
        hasher.update(b"save ");
        hasher.update(save.as_bytes());
        hasher.update([0u8]);
    }
    hasher.update(b"analysis ");
    hasher.update(point.analysis.as_bytes());
    hasher.finalize().iter().map(|b| format!("{b:02x}")).collect()
}

// ---------------------------------------------------------------------------
// Store
// ---------------------------------------------------------------------------

pub struct Cache {
    folder: PathBuf,
}

impl Cache {
    pub fn new(folder: impl Into<PathBuf>) -> Result<Cache> {
        let folder = folder.into();
        fs::create_dir_all(&folder).with_context(|| format!("cannot create cache folder {}", folder.display()))?;
        Ok(Cache { folder })
    }

    fn path(&self, key: &str) -> PathBuf {
        self.folder.join(&key[..2]).join(format!("{key}.vec"))
    }

    /// Reads an entry; a damaged one is removed and reported as a miss.
    pub fn load(&self, key: &str) -> Option<Vectors> {
        let path = self.path(key);
        let bytes = fs::read(&path).ok()?;
        match decode(key, &bytes) {
            Ok(vectors) => Some(vectors),
            Err(error) => {
                eprintln!("cache: entry {} discarded: {error}", path.display());
                let _ = fs::remove_file(&path);
                None
            }
        }
    }

    /// Writes an entry to a temporary file and renames it into place.
    pub fn store(&self, key: &str, vectors: &Vectors) -> Result<()> {
        let path = self.path(key);
        let folder = path.parent().ok_or_else(|| anyhow!("cache path has no folder"))?;
        fs::create_dir_all(folder)?;
        let temporary = folder.join(format!(".{key}.{}.tmp", std::process::id()));
        let mut file = fs::File::create(&temporary)?;
        file.write_all(&encode(key, vectors))?;
        file.sync_all()?;
        fs::rename(&temporary, &path)?;
        Ok(())
    }
}

fn encode(key: &str, vectors: &Vectors) -> Vec<u8> {
    let mut payload = Vec::new();
    let mut names = Vec::new();
    for (name, vector) in &vectors.vectors {
        match vector {
            Vector::Real(v) => {
                names.push(format!("{name}\tr\t{}", v.len()));
                for x in v {
                    payload.extend_from_slice(&x.to_le_bytes());
                }
            }
            Vector::Complex(v) => {
                names.push(format!("{name}\tc\t{}", v.len()));
                for (re, im) in v {
                    payload.extend_from_slice(&re.to_le_bytes());
                    payload.extend_from_slice(&im.to_le_bytes());
                }
            }
        }
    }
    let header = format!(
        "{FORMAT}\nkey {key}\nvectors {}\n{}\nchecksum {}\n\n",
        names.len(),
        names.join("\n"),
        sha256_hex(&payload)
    );
    let mut bytes = header.into_bytes();
    bytes.extend_from_slice(&payload);
    bytes
}

fn decode(key: &str, bytes: &[u8]) -> Result<Vectors> {
    let split = bytes
        .windows(2)
        .position(|w| w == b"\n\n")
        .ok_or_else(|| anyhow!("no header end"))?;
    let header = std::str::from_utf8(&bytes[..split]).context("header is not text")?;
    let payload = &bytes[split + 2..];
    let mut lines = header.lines();
    if lines.next() != Some(FORMAT) {
        bail!("format line differs");
    }
    if lines.next() != Some(&format!("key {key}")) {
        bail!("key differs");
    }
    let count: usize = lines
        .next()
        .and_then(|l| l.strip_prefix("vectors "))
        .ok_or_else(|| anyhow!("no vector count"))?
        .parse()?;
    let mut layout = Vec::new();
    for _ in 0..count {
        let line = lines.next().ok_or_else(|| anyhow!("vector list cut short"))?;
        let fields: Vec<&str> = line.split('\t').collect();
        if fields.len() != 3 || !(fields[1] == "r" || fields[1] == "c") {
            bail!("vector line `{line}` is garbled");
        }
        layout.push((fields[0].to_string(), fields[1] == "c", fields[2].parse::<usize>()?));
    }
    let checksum = lines
        .next()
        .and_then(|l| l.strip_prefix("checksum "))
        .ok_or_else(|| anyhow!("no checksum"))?;
    if checksum != sha256_hex(payload) {
        bail!("payload checksum differs");
    }
    let expected: usize = layout.iter().map(|(_, c, n)| if *c { 16 * n } else { 8 * n }).sum();
    if expected != payload.len() {
        bail!("payload holds {} bytes, the header {expected}", payload.len());
    }
    let mut numbers = payload.chunks_exact(8).map(|c| f64::from_le_bytes(c.try_into().unwrap()));
    let mut vectors = Vectors::default();
    for (name, complex, length) in layout {
        let vector = if complex {
            Vector::Complex((0..length).map(|_| (numbers.next().unwrap(), numbers.next().unwrap())).collect())
        } else {
            Vector::Real((0..length).map(|_| numbers.next().unwrap()).collect())
        };
        vectors.vectors.push((name, vector));
    }
    Ok(vectors)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(alters: &[&str]) -> Point {
        Point {
            label: "p".into(),
            alters: alters.iter().map(|s| s.to_string()).collect(),
            saves: vec!["vpad#branch".into()],
            analysis: "op".into(),
        }
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("oblique-cache-{name}-{}", std::process::id()));
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn key_unchanged_when_project_moves() {
        let a = scratch("move-a");
        let b = scratch("move-b");
        for dir in [&a, &b] {
            fs::create_dir_all(dir.join("models")).unwrap();
            fs::write(dir.join("models/inner.spice"), "R1 a b 1k\n").unwrap();
            fs::write(dir.join("models/top.spice"), ".include inner.spice\n").unwrap();
        }
        let deck_a = format!("* t\n.include {}\n.end\n", a.join("models/top.spice").display());
        let deck_b = format!("* t\n.include \"{}\"\n.end\n", b.join("models/top.spice").display());
        let na = normalise_deck(&deck_a, &a).unwrap();
        let nb = normalise_deck(&deck_b, &b).unwrap();
        assert_eq!(key("ngspice-45", &na, &point(&[])), key("ngspice-45", &nb, &point(&[])));

        fs::write(b.join("models/inner.spice"), "R1 a b 2k\n").unwrap();
        let nb = normalise_deck(&deck_b, &b).unwrap();
        assert_ne!(na, nb, "a nested include's content enters the key");
    }

    #[test]
    fn key_holds_every_alter() {
        let fast = point(&["alter vslow dc=0"]);
        let slow = point(&["alter vslow dc=1.8"]);
        assert_ne!(key("v", "deck", &fast), key("v", "deck", &slow));
        assert_ne!(key("v", "deck", &fast), key("v2", "deck", &fast));
    }

    #[test]
    fn missing_include_fails() {
        let dir = scratch("missing");
        assert!(normalise_deck("* t\n.include nothing_here.spice\n", &dir).is_err());
    }

    #[test]
    fn round_trip_and_corrupt_entry_discarded() {
        let dir = scratch("store");
        let cache = Cache::new(&dir).unwrap();
        let vectors = Vectors {
            vectors: vec![
                ("v-sweep".into(), Vector::Real(vec![0.0, 0.5, 1.0])),
                ("vpad#branch".into(), Vector::Complex(vec![(1.0, -2.0), (3.0, 4.5)])),
            ],
        };
        let k = key("v", "deck", &point(&[]));
        cache.store(&k, &vectors).unwrap();
        assert_eq!(cache.load(&k), Some(vectors));

        let path = cache.path(&k);
        let mut bytes = fs::read(&path).unwrap();
        let last = bytes.len() - 1;
        bytes[last] ^= 0x55;
        fs::write(&path, &bytes).unwrap();
        assert_eq!(cache.load(&k), None);
        assert!(!path.exists(), "a damaged entry is removed");

        fs::write(&path, b"garbage").unwrap();
        assert_eq!(cache.load(&k), None);
    }
}
