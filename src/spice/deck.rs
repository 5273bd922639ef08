// ---------------------------------------------------------------------------
// deck.rs : deck template rendering with strict placeholders
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use anyhow::{Context, Result, bail};

pub type Values = BTreeMap<String, String>;

/// A SPICE value with an optional scale letter, as Magic and the decks write it.
pub fn spice_value(word: &str) -> Result<f64> {
    let lower = word.to_ascii_lowercase();
    let (number, scale) = if let Some(n) = lower.strip_suffix("meg") {
        (n, 1e6)
    } else {
        match lower.chars().last() {
            Some('f') => (&lower[..lower.len() - 1], 1e-15),
            Some('p') => (&lower[..lower.len() - 1], 1e-12),
            Some('n') => (&lower[..lower.len() - 1], 1e-9),
            Some('u') => (&lower[..lower.len() - 1], 1e-6),
            Some('m') => (&lower[..lower.len() - 1], 1e-3),
            Some('k') => (&lower[..lower.len() - 1], 1e3),
            Some('g') => (&lower[..lower.len() - 1], 1e9),
            _ => (lower.as_str(), 1.0),
        }
    };
    match number.parse::<f64>() {
        Ok(v) if v.is_finite() => Ok(v * scale),
        _ => bail!("`{word}` is not a SPICE value"),
    }
}

/// Fills every `{name}` of a SPICE deck template. A placeholder without a
/// value and a value without a placeholder are both errors.
pub fn render(name: &str, template: &str, values: &Values) -> Result<String> {
    if !template.starts_with('*') {
        bail!("deck template {name} has no title line");
    }
    fill(name, template, values, '{', '}')
}

/// Fills every `@name@` of a Tcl script template, whose own braces stay.
pub fn render_script(name: &str, template: &str, values: &Values) -> Result<String> {
    if !template.starts_with('#') {
        bail!("script template {name} has no comment banner");
    }
    fill(name, template, values, '@', '@')
}

fn fill(name: &str, template: &str, values: &Values, open_mark: char, close_mark: char) -> Result<String> {
    let mut out = String::with_capacity(template.len());
    let mut used = BTreeSet::new();
    let mut rest = template;
    while let Some(open) = rest.find(open_mark) {
        out.push_str(&rest[..open]);
        let after = &rest[open + open_mark.len_utf8()..];
        let close = after
            .find(close_mark)
            .with_context(|| format!("template {name}: unclosed placeholder"))?;
        let key = &after[..close];
        if key.is_empty() || !key.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("template {name}: `{open_mark}{key}{close_mark}` is not a placeholder name");
        }
        let value = values
            .get(key)
            .with_context(|| format!("template {name}: placeholder {open_mark}{key}{close_mark} is not filled"))?;
        out.push_str(value);
        used.insert(key.to_string());
        rest = &after[close + close_mark.len_utf8()..];
    }
    out.push_str(rest);
    let unused: Vec<&String> = values.keys().filter(|k| !used.contains(*k)).collect();
    if !unused.is_empty() {
        bail!(
            "template {name}: values {} are not used",
            unused.iter().map(|s| s.as_str()).collect::<Vec<_>>().join(", ")
        );
    }
    Ok(out)
}

pub fn render_file(path: &Path, values: &Values) -> Result<String> {
    let template =
        std::fs::read_to_string(path).with_context(|| format!("deck template {} is missing", path.display()))?;
    render(&path.display().to_string(), &template, values)
}

pub fn values(pairs: &[(&str, String)]) -> Values {
    pairs.iter().map(|(k, v)| (k.to_string(), v.clone())).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_take_a_scale_letter() {
        assert_eq!(spice_value("2.5meg").unwrap(), 2.5e6);
        assert_eq!(spice_value("1e-16").unwrap(), 1e-16);
        assert_eq!(spice_value("20p").unwrap(), 20e-12);
        assert!(spice_value("f").is_err() && spice_value("inf").is_err());
    }

    #[test]
    fn fills_every_placeholder() {
        let v = values(&[("vio", "3.3".into()), ("node", "pad".into())]);
        assert_eq!(render("t", "* t\nV1 {node} 0 {vio}\n", &v).unwrap(), "* t\nV1 pad 0 3.3\n");
    }

    #[test]
    fn unfilled_placeholder_fails() {
        let v = values(&[("vio", "3.3".into())]);
        let e = render("t", "* t\nV1 {node} 0 {vio}\n", &v).unwrap_err().to_string();
        assert!(e.contains("{node}"), "{e}");
    }

    #[test]
    fn unused_value_fails() {
        let v = values(&[("vio", "3.3".into()), ("spare", "1".into())]);
        let e = render("t", "* t\nV1 a 0 {vio}\n", &v).unwrap_err().to_string();
        assert!(e.contains("spare"), "{e}");
    }

    #[test]
    fn garbled_template_fails() {
        let v = values(&[]);
        assert!(render("t", "* t\nV1 a 0 {vio\n", &v).is_err());
        assert!(render("t", "* t\nV1 a 0 {v io}\n", &v).is_err());
        assert!(render("t", "V1 a 0 1\n", &v).is_err());
    }

    #[test]
    fn script_keeps_its_braces() {
        let v = values(&[("cell", "top".into())]);
        let text = render_script("s", "# s\nif {[catch {load @cell@}]} { puts x }\n", &v).unwrap();
        assert_eq!(text, "# s\nif {[catch {load top}]} { puts x }\n");
    }

    #[test]
    fn garbled_script_fails() {
        let v = values(&[("cell", "top".into())]);
        assert!(render_script("s", "# s\nload @cell\n", &v).is_err());
        assert!(render_script("s", "# s\nload @other@\n", &v).is_err());
        assert!(render_script("s", "load @cell@\n", &v).is_err());
        assert!(render_script("s", "# s\nload top\n", &v).is_err());
    }
}
