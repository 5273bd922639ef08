// ---------------------------------------------------------------------------
// junction_cap.rs : hand check of one drain's junction capacitance
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, anyhow, bail};

use oblique_trace::config::Kit;
use oblique_trace::pad::corners::{self, Corner, ModelLine, model_text};
use oblique_trace::spice::session::{Point, Session, Vectors};

// ---------------------------------------------------------------------------
// Constants
// ---------------------------------------------------------------------------

// geometry unit of project decks
const SCALE: f64 = 1e-6;
const FREQUENCY: f64 = 1e6;
const BIASES: [f64; 3] = [0.5, 1.65, 3.3];
const CORNER: &str = "tt";
const KIT_CONFIG: &str = "config/kit.toml";
const CORNER_TABLE: &str = "signoff/gpio.limits.toml";
const DEVICE_FILE: &str = "tests/cases/junction/pad_drain.spice";
const NOKIT_FILE: &str = "tests/cases/junction/nokit_models.spice";

// relative slack on bin limits
const BIN_SLACK: f64 = 1e-9;

// The hand formula is the model's own equation, and hand and simulation agree
// to better than 1e-9. 0.1 % is under half of the smallest planted fault
// below, the temperature terms left out (about 0.3 %).
const TOLERANCE: f64 = 0.001;

// ---------------------------------------------------------------------------
// Expressions
// ---------------------------------------------------------------------------

/// Global parameters, lower-case names.
#[derive(Default)]
struct Parameters {
    texts: BTreeMap<String, String>,
}

impl Parameters {
    fn define(&mut self, name: &str, text: &str) {
        self.texts.insert(name.to_ascii_lowercase(), text.trim().to_string());
    }

    fn value(&self, name: &str, depth: usize) -> Result<f64> {
        if depth > 64 {
            bail!("parameter {name} is defined through itself");
        }
        let text = self
            .texts
            .get(&name.to_ascii_lowercase())
            .ok_or_else(|| anyhow!("parameter {name} is not defined in the kit files read"))?;
        evaluate(text, self, depth + 1).with_context(|| format!("parameter {name} = {text}"))
    }
}

fn evaluate(text: &str, parameters: &Parameters, depth: usize) -> Result<f64> {
    let mut reader = Reader { characters: text.chars().collect(), position: 0, parameters, depth };
    let value = reader.sum()?;
    reader.skip_space();
    if reader.position < reader.characters.len() {
        bail!("`{text}`: unexpected `{}`", reader.rest());
    }
    if !value.is_finite() {
        bail!("`{text}` is not a finite number");
    }
    Ok(value)
}

/// SPICE scale suffixes.
fn multiplier(suffix: &str) -> f64 {
    if suffix.starts_with("meg") {
        return 1e6;
    }
    if suffix.starts_with("mil") {
        return 25.4e-6;
    }
    match suffix.chars().next() {
        Some('t') => 1e12,
        Some('g') => 1e9,
        Some('k') => 1e3,
        Some('m') => 1e-3,
        Some('u') => 1e-6,
        Some('n') => 1e-9,
        Some('p') => 1e-12,
        Some('f') => 1e-15,
        Some('a') => 1e-18,
        _ => 1.0,
    }
}

/// Random functions give their mean, the nominal value of the kit.
fn call(name: &str, arguments: &[f64]) -> Result<f64> {
    match (name.to_ascii_lowercase().as_str(), arguments) {
        ("gauss" | "agauss", [mean, ..]) => Ok(*mean),
        ("exp", [value]) => Ok(value.exp()),
        ("sqrt", [value]) => Ok(value.sqrt()),
        ("abs", [value]) => Ok(value.abs()),
        _ => bail!("function {name} of {} arguments is unknown to the hand check", arguments.len()),
    }
}

struct Reader<'a> {
    characters: Vec<char>,
    position: usize,
    parameters: &'a Parameters,
    depth: usize,
}

impl Reader<'_> {
    fn peek(&self, offset: usize) -> Option<char> {
        self.characters.get(self.position + offset).copied()
    }

    fn skip_space(&mut self) {
        while self.peek(0).is_some_and(char::is_whitespace) {
            self.position += 1;
        }
    }

    fn rest(&self) -> String {
        self.characters[self.position..].iter().collect()
    }

    fn eat(&mut self, wanted: char) -> bool {
        self.skip_space();
        let found = self.peek(0) == Some(wanted);
        if found {
            self.position += 1;
        }
        found
    }

    fn word(&mut self) -> String {
        let start = self.position;
        while self.peek(0).is_some_and(|character| character.is_ascii_alphanumeric() || character == '_') {
            self.position += 1;
        }
        self.characters[start..self.position].iter().collect()
    }

    fn sum(&mut self) -> Result<f64> {
        let mut value = self.product()?;
        loop {
            if self.eat('+') {
                value += self.product()?;
            } else if self.eat('-') {
                value -= self.product()?;
            } else {
                return Ok(value);
            }
        }
    }

    fn product(&mut self) -> Result<f64> {
        let mut value = self.power()?;
        loop {
            self.skip_space();
            if self.peek(0) == Some('*') && self.peek(1) != Some('*') {
                self.position += 1;
                value *= self.power()?;
            } else if self.peek(0) == Some('/') {
                self.position += 1;
                value /= self.power()?;
            } else {
                return Ok(value);
            }
        }
    }

    fn power(&mut self) -> Result<f64> {
        let base = self.unary()?;
        self.skip_space();
        if self.peek(0) == Some('*') && self.peek(1) == Some('*') {
            self.position += 2;
            return Ok(base.powf(self.power()?));
        }
        Ok(base)
    }

    fn unary(&mut self) -> Result<f64> {
        if self.eat('-') {
            return Ok(-self.unary()?);
        }
        if self.eat('+') {
            return self.unary();
        }
        self.primary()
    }

    fn primary(&mut self) -> Result<f64> {
        self.skip_space();
        match self.peek(0) {
            Some(open @ ('(' | '{')) => {
                let close = if open == '(' { ')' } else { '}' };
                self.position += 1;
                let value = self.sum()?;
                if !self.eat(close) {
                    bail!("`{close}` expected before `{}`", self.rest());
                }
                Ok(value)
            }
            Some(character) if character.is_ascii_digit() || character == '.' => self.number(),
            Some(character) if character.is_ascii_alphabetic() || character == '_' => {
                let name = self.word();
                if self.eat('(') {
                    let mut arguments = vec![self.sum()?];
                    while self.eat(',') {
                        arguments.push(self.sum()?);
                    }
                    if !self.eat(')') {
                        bail!("`)` expected after the arguments of {name}");
                    }
                    call(&name, &arguments)
                } else {
                    self.parameters.value(&name, self.depth)
                }
            }
            _ => bail!("a value expected at `{}`", self.rest()),
        }
    }

    fn number(&mut self) -> Result<f64> {
        let start = self.position;
        while self.peek(0).is_some_and(|character| character.is_ascii_digit() || character == '.') {
            self.position += 1;
        }
        if matches!(self.peek(0), Some('e' | 'E')) {
            let sign = usize::from(matches!(self.peek(1), Some('+' | '-')));
            if self.peek(1 + sign).is_some_and(|character| character.is_ascii_digit()) {
                self.position += 1 + sign;
                while self.peek(0).is_some_and(|character| character.is_ascii_digit()) {
                    self.position += 1;
                }
            }
        }
        let digits: String = self.characters[start..self.position].iter().collect();
        let mantissa: f64 = digits.parse().with_context(|| format!("`{digits}` is not a number"))?;
        Ok(mantissa * multiplier(&self.word().to_ascii_lowercase()))
    }
}

// ---------------------------------------------------------------------------
// Kit files
// ---------------------------------------------------------------------------

fn read_kit_file(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("kit file {} is missing", path.display()))
}

/// Continuations joined, comments dropped.
fn logical_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => lines.push(line.to_string()),
        }
    }
    lines
}

/// Every `name = value` pair.
fn assignments(body: &str) -> Vec<(String, String)> {
    let characters: Vec<char> = body.chars().collect();
    let mut marks: Vec<(usize, usize, String)> = Vec::new();
    let mut depth = 0i32;
    let mut position = 0;
    while position < characters.len() {
        match characters[position] {
            '(' | '{' => {
                depth += 1;
                position += 1;
            }
            ')' | '}' => {
                depth -= 1;
                position += 1;
            }
            character if depth == 0 && (character.is_ascii_alphabetic() || character == '_') => {
                let start = position;
                while position < characters.len()
                    && (characters[position].is_ascii_alphanumeric() || characters[position] == '_')
                {
                    position += 1;
                }
                let mut look = position;
                while look < characters.len() && characters[look].is_whitespace() {
                    look += 1;
                }
                let assigned = characters.get(look) == Some(&'=') && characters.get(look + 1) != Some(&'=');
                let separate = start == 0 || characters[start - 1].is_whitespace();
                if assigned && separate {
                    marks.push((start, look + 1, characters[start..position].iter().collect()));
                    position = look + 1;
                }
            }
            _ => position += 1,
        }
    }
    marks
        .iter()
        .enumerate()
        .map(|(index, (_, value_start, name))| {
            let end = marks.get(index + 1).map_or(characters.len(), |next| next.0);
            let value: String = characters[*value_start..end].iter().collect();
            (name.to_ascii_lowercase(), value.trim().to_string())
        })
        .collect()
}

/// Top-level `.param` lines of a file.
fn define_file_parameters(parameters: &mut Parameters, text: &str) {
    let mut nested = 0usize;
    for line in logical_lines(text) {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with(".subckt") {
            nested += 1;
        } else if lower.starts_with(".ends") {
            nested = nested.saturating_sub(1);
        } else if nested == 0 && lower.starts_with(".param") {
            for (name, value) in assignments(&line[".param".len()..]) {
                parameters.define(&name, &value);
            }
        }
    }
}

fn file_named<'a>(model_lines: &'a [ModelLine], start: &str) -> Result<&'a Path> {
    model_lines
        .iter()
        .find_map(|line| match line {
            ModelLine::Include(path)
                if path.file_name().is_some_and(|name| name.to_string_lossy().starts_with(start)) =>
            {
                Some(path.as_path())
            }
            _ => None,
        })
        .ok_or_else(|| anyhow!("the {CORNER} model lines include no {start}* file"))
}

/// Corner, then global parameter files.
fn kit_parameters(model_lines: &[ModelLine]) -> Result<Parameters> {
    let mut parameters = Parameters::default();
    for line in model_lines {
        if let ModelLine::Param(text) = line {
            define_file_parameters(&mut parameters, text);
        }
    }
    for start in ["parameters_fet_", "models_global"] {
        define_file_parameters(&mut parameters, &read_kit_file(file_named(model_lines, start)?)?);
    }
    Ok(parameters)
}

// ---------------------------------------------------------------------------
// Model cards and bins
// ---------------------------------------------------------------------------

#[derive(Debug)]
struct Card {
    name: String,
    values: BTreeMap<String, String>,
}

impl Card {
    fn has(&self, key: &str) -> bool {
        self.values.contains_key(key)
    }

    fn number(&self, key: &str, parameters: &Parameters) -> Result<f64> {
        let text = self.values.get(key).ok_or_else(|| anyhow!("model card {} has no {key}", self.name))?;
        evaluate(text, parameters, 0).with_context(|| format!("model card {}: {key} = {text}", self.name))
    }

    /// Drain value, else source value.
    fn drain_number(&self, drain: &str, source: &str, parameters: &Parameters) -> Result<f64> {
        if self.has(drain) {
            self.number(drain, parameters)
        } else if self.has(source) {
            self.number(source, parameters)
        } else {
            bail!("model card {} has no {source} (nor {drain})", self.name)
        }
    }
}

/// Binned cards of a subcircuit-wrapped device.
struct Device {
    subcircuit: String,
    inner: String,
    model: String,
    cards: Vec<Card>,
}

fn read_device(text: &str, subcircuit: &str) -> Result<Device> {
    let wanted = subcircuit.to_ascii_lowercase();
    let mut inside = false;
    let mut found = false;
    let mut inner: Option<(String, String)> = None;
    let mut cards = Vec::new();
    for line in logical_lines(text) {
        let lower = line.to_ascii_lowercase();
        let words: Vec<&str> = lower.split_whitespace().collect();
        match words.first().copied() {
            Some(".subckt") => {
                inside = words.get(1) == Some(&wanted.as_str());
                found |= inside;
            }
            Some(".ends") if inside => break,
            Some(".model") if inside && words.len() > 3 => cards.push(Card {
                name: words[1].to_string(),
                values: assignments(&words[3..].join(" ")).into_iter().collect(),
            }),
            Some(first) if inside && first.starts_with('m') && inner.is_none() => {
                let model = words.get(5).ok_or_else(|| anyhow!("device line of {subcircuit} names no model"))?;
                inner = Some((first.to_string(), model.to_string()));
            }
            _ => {}
        }
    }
    if !found {
        bail!("no subcircuit {subcircuit} in the model file");
    }
    let (inner, model) = inner.ok_or_else(|| anyhow!("subcircuit {subcircuit} holds no MOSFET line"))?;
    let prefix = format!("{model}.");
    cards.retain(|card| {
        card.name
            .strip_prefix(&prefix)
            .is_some_and(|number| !number.is_empty() && number.chars().all(|digit| digit.is_ascii_digit()))
    });
    if cards.is_empty() {
        bail!("subcircuit {subcircuit} holds no binned card {model}.N");
    }
    Ok(Device { subcircuit: subcircuit.to_string(), inner, model, cards })
}

fn limits(card: &Card, parameters: &Parameters) -> Result<[f64; 4]> {
    Ok([
        card.number("lmin", parameters)?,
        card.number("lmax", parameters)?,
        card.number("wmin", parameters)?,
        card.number("wmax", parameters)?,
    ])
}

/// Standard binning rule: low <= size < high.
fn within(size: f64, low: f64, high: f64) -> bool {
    size >= low * (1.0 - BIN_SLACK) && size < high * (1.0 - BIN_SLACK)
}

fn touching(size: f64, low: f64, high: f64) -> bool {
    size >= low * (1.0 - BIN_SLACK) && size <= high * (1.0 + BIN_SLACK)
}

/// Single bin holding L, W.
fn bin<'a>(device: &'a Device, length: f64, width: f64, parameters: &Parameters) -> Result<&'a Card> {
    let mut holding = Vec::new();
    for card in &device.cards {
        let [length_low, length_high, width_low, width_high] = limits(card, parameters)?;
        if within(length, length_low, length_high) && within(width, width_low, width_high) {
            holding.push(card);
        }
    }
    let size = format!("L = {} um, W = {} um", length / 1e-6, width / 1e-6);
    match holding.as_slice() {
        [card] => Ok(card),
        [] => bail!("no bin of {} ({}) holds {size}", device.model, device.subcircuit),
        many => bail!(
            "bins {} all hold {size}",
            many.iter().map(|other| other.name.as_str()).collect::<Vec<_>>().join(", ")
        ),
    }
}

/// Bins touching L and W.
fn touching_bins<'a>(device: &'a Device, length: f64, width: f64, parameters: &Parameters) -> Result<Vec<&'a Card>> {
    let mut found = Vec::new();
    for card in &device.cards {
        let [length_low, length_high, width_low, width_high] = limits(card, parameters)?;
        if touching(length, length_low, length_high) && touching(width, width_low, width_high) {
            found.push(card);
        }
    }
    Ok(found)
}

// ---------------------------------------------------------------------------
// Junction parameters
// ---------------------------------------------------------------------------

/// Component at deck temperature.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Law {
    unit: f64,
    potential: f64,
    grading: f64,
}

impl Law {
    fn capacitance(&self, size: f64, bias: f64) -> f64 {
        size * self.unit * (1.0 + bias / self.potential).powf(-self.grading)
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
struct Junction {
    area: Law,
    sidewall: Law,
    gate_edge: Law,
}

/// Drain keys, source keys, temperature slopes.
struct LawKeys {
    capacitance: [&'static str; 2],
    potential: [&'static str; 2],
    grading: [&'static str; 2],
    slopes: [&'static str; 2],
}

const AREA_KEYS: LawKeys =
    LawKeys { capacitance: ["cjd", "cjs"], potential: ["pbd", "pbs"], grading: ["mjd", "mjs"], slopes: ["tcj", "tpb"] };
const SIDEWALL_KEYS: LawKeys = LawKeys {
    capacitance: ["cjswd", "cjsws"],
    potential: ["pbswd", "pbsws"],
    grading: ["mjswd", "mjsws"],
    slopes: ["tcjsw", "tpbsw"],
};
const GATE_EDGE_KEYS: LawKeys = LawKeys {
    capacitance: ["cjswgd", "cjswgs"],
    potential: ["pbswgd", "pbswgs"],
    grading: ["mjswgd", "mjswgs"],
    slopes: ["tcjswg", "tpbswg"],
};

/// BSIM4 temperature-corrected law.
fn law(card: &Card, keys: &LawKeys, parameters: &Parameters, step: f64) -> Result<Law> {
    let unit = card.drain_number(keys.capacitance[0], keys.capacitance[1], parameters)?
        * (1.0 + card.number(keys.slopes[0], parameters)? * step);
    let potential = card.drain_number(keys.potential[0], keys.potential[1], parameters)?
        - card.number(keys.slopes[1], parameters)? * step;
    let grading = card.drain_number(keys.grading[0], keys.grading[1], parameters)?;
    if unit < 0.0 || potential <= 0.01 {
        bail!(
            "model card {}: {} or {} is clamped at this temperature",
            card.name,
            keys.capacitance[1],
            keys.potential[1]
        );
    }
    Ok(Law { unit, potential, grading })
}

fn read_junction(card: &Card, parameters: &Parameters, temperature: f64) -> Result<Junction> {
    let level = card.number("level", parameters)?;
    if level != 54.0 && level != 14.0 {
        bail!("model card {} is level {level}, not BSIM4", card.name);
    }
    let perimeter_mode = card.number("permod", parameters)?;
    if perimeter_mode != 1.0 {
        bail!("model card {}: permod = {perimeter_mode}, and the hand formula takes PD with the gate edge", card.name);
    }
    let step = temperature - card.number("tnom", parameters)?;
    Ok(Junction {
        area: law(card, &AREA_KEYS, parameters, step)?,
        sidewall: law(card, &SIDEWALL_KEYS, parameters, step)?,
        gate_edge: law(card, &GATE_EDGE_KEYS, parameters, step)?,
    })
}

/// Junction width, BSIM4 dwj chain.
fn junction_width(card: &Card, parameters: &Parameters, length: f64, width: f64) -> Result<f64> {
    let drawn_length = length + card.number("xl", parameters)?;
    let drawn_width = width + card.number("xw", parameters)?;
    let base = if card.has("dwj") {
        card.number("dwj", parameters)?
    } else if card.has("dwc") {
        card.number("dwc", parameters)?
    } else {
        card.number("wint", parameters)?
    };
    let length_power = drawn_length.powf(card.number("wln", parameters)?);
    let width_power = drawn_width.powf(card.number("wwn", parameters)?);
    let size = card.number("wlc", parameters)? / length_power
        + card.number("wwc", parameters)? / width_power
        + card.number("wwlc", parameters)? / (length_power * width_power);
    Ok(drawn_width - 2.0 * (base + size))
}

// ---------------------------------------------------------------------------
// Device line and hand formula
// ---------------------------------------------------------------------------

struct Instance {
    name: String,
    nodes: Vec<String>,
    subcircuit: String,
    values: Vec<(String, String)>,
}

impl Instance {
    fn number(&self, key: &str) -> Result<f64> {
        let text = self
            .values
            .iter()
            .find(|(name, _)| name == key)
            .map(|(_, text)| text)
            .ok_or_else(|| anyhow!("device {} has no {key}", self.name))?;
        evaluate(text, &Parameters::default(), 0).with_context(|| format!("device {}: {key} = {text}", self.name))
    }

    /// Line with new nodes, values.
    fn line(&self, name: &str, nodes: [&str; 4], replaced: &[(&str, &str)]) -> String {
        let values: Vec<String> = self
            .values
            .iter()
            .map(|(key, text)| {
                let text = replaced.iter().find(|(name, _)| name == key).map_or(text.as_str(), |(_, value)| value);
                format!("{key}={text}")
            })
            .collect();
        format!("{name} {} {} {}", nodes.join(" "), self.subcircuit, values.join(" "))
    }
}

fn read_instance(path: &Path) -> Result<Instance> {
    let text = std::fs::read_to_string(path).with_context(|| format!("device file {} is missing", path.display()))?;
    let lines = logical_lines(&text);
    let [line] = lines.as_slice() else {
        bail!("device file {} holds {} lines, one device expected", path.display(), lines.len());
    };
    let words: Vec<&str> = line.split_whitespace().collect();
    if words.len() < 7 || !words[0].to_ascii_lowercase().starts_with('x') {
        bail!("device file {}: `{line}` is not a four-terminal subcircuit instance", path.display());
    }
    Ok(Instance {
        name: words[0].to_string(),
        nodes: words[1..5].iter().map(|word| word.to_string()).collect(),
        subcircuit: words[5].to_string(),
        values: assignments(&words[6..].join(" ")),
    })
}

/// Drain geometry in metres.
#[derive(Debug, Clone, Copy)]
struct Drain {
    area: f64,
    perimeter: f64,
    width: f64,
}

#[derive(Debug, Clone, Copy)]
struct Terms {
    area: f64,
    sidewall: f64,
    gate_edge: f64,
}

impl Terms {
    fn share(&self) -> f64 {
        self.area + self.sidewall
    }

    fn total(&self) -> f64 {
        self.area + self.sidewall + self.gate_edge
    }
}

/// Area, sidewall and gate-edge terms.
fn terms(junction: &Junction, drain: &Drain, bias: f64) -> Terms {
    Terms {
        area: junction.area.capacitance(drain.area, bias),
        sidewall: junction.sidewall.capacitance(drain.perimeter - drain.width, bias),
        gate_edge: junction.gate_edge.capacitance(drain.width, bias),
    }
}

fn ratio_error(value: f64, reference: f64) -> f64 {
    (value / reference - 1.0).abs()
}

// ---------------------------------------------------------------------------
// Simulation
// ---------------------------------------------------------------------------

/// Simulated values at one bias.
struct Simulated {
    share: f64,
    total: f64,
    gate_edge: f64,
}

fn small_signal_capacitance(vectors: &Vectors, source: &str) -> Result<f64> {
    let name = format!("{source}#branch");
    let current = vectors.complex(&name)?;
    let [(_, imaginary)] = current else {
        bail!("{name} holds {} points, one expected", current.len());
    };
    // current into source plus node
    let capacitance = -imaginary / (2.0 * PI * FREQUENCY);
    if !(capacitance > 0.0) {
        bail!("{name} gives no positive capacitance ({capacitance:e} F)");
    }
    Ok(capacitance)
}

fn operating_value(vectors: &Vectors, name: &str) -> Result<f64> {
    match vectors.real(name)? {
        [value] if *value > 0.0 => Ok(*value),
        values => bail!("{name} holds {values:?}, one positive value expected"),
    }
}

fn simulate(session: &mut Session, sources: [&str; 2], capacitances: [&str; 2], bias: f64) -> Result<Simulated> {
    let alters: Vec<String> = sources.iter().map(|source| format!("alter {source} dc={bias}")).collect();
    let small_signal = Point {
        label: format!("ac/{bias}"),
        alters: alters.clone(),
        saves: sources.iter().map(|source| format!("{source}#branch")).collect(),
        analysis: format!("ac lin 1 {FREQUENCY:e} {FREQUENCY:e}"),
    };
    let vectors = session.run(&small_signal).with_context(|| format!("AC run at {bias} V"))?;
    let share = small_signal_capacitance(&vectors, sources[0])? - small_signal_capacitance(&vectors, sources[1])?;
    let operating_point = Point {
        label: format!("op/{bias}"),
        alters,
        saves: capacitances.iter().map(|name| name.to_string()).collect(),
        analysis: "op".into(),
    };
    let vectors = session.run(&operating_point).with_context(|| format!("operating point at {bias} V"))?;
    Ok(Simulated {
        share,
        total: operating_value(&vectors, capacitances[0])?,
        gate_edge: operating_value(&vectors, capacitances[1])?,
    })
}

/// Bin ngspice chose, from show.
fn simulated_bin(session: &mut Session, device: &str) -> Result<String> {
    let lines = session.command(&format!("show {device} : w"))?;
    lines
        .iter()
        .find_map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            (words.first() == Some(&"model"))
                .then(|| words.get(1).map(|word| word.rsplit(':').next().unwrap_or(word).to_string()))
        })
        .flatten()
        .ok_or_else(|| anyhow!("`show {device}` printed no model line: {}", lines.join(" | ")))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn nokit_device() -> (Device, Parameters) {
    let text = std::fs::read_to_string(root().join(NOKIT_FILE)).unwrap();
    let mut parameters = Parameters::default();
    define_file_parameters(&mut parameters, &text);
    (read_device(&text, "nokit_fet").unwrap(), parameters)
}

#[test]
fn drain_junction_matches_hand_value() -> Result<()> {
    let started = Instant::now();
    let pdk_root = std::env::var("PDK_ROOT")
        .map_err(|_| anyhow!("PDK_ROOT is not set, so the kit model files cannot be found"))?;
    println!("PDK_ROOT {pdk_root}");

    // tt model lines of the project
    let kit = Kit::read(&root().join(KIT_CONFIG))?;
    let table = corners::read_corners(&root().join(CORNER_TABLE))?;
    let corner: Corner = corners::find(&table, CORNER)?.clone();
    let model_lines = corners::model_lines(&kit.library, &corner)?;
    let parameters = kit_parameters(&model_lines)?;

    // device and its bin
    let instance = read_instance(&root().join(DEVICE_FILE))?;
    if instance.values.iter().any(|(key, _)| key == "nf") && instance.number("nf")? != 1.0 {
        bail!("device {} has nf = {}, and the hand formula is for one finger", instance.name, instance.number("nf")?);
    }
    let length = instance.number("l")? * SCALE;
    let width = instance.number("w")? * SCALE;
    let models = read_kit_file(file_named(&model_lines, "models_fet")?)?;
    let device = read_device(&models, &instance.subcircuit)?;
    let card = bin(&device, length, width, &parameters)?;
    let junction = read_junction(card, &parameters, corner.temp)?;
    let drain = Drain {
        area: instance.number("ad")? * SCALE * SCALE,
        perimeter: instance.number("pd")? * SCALE,
        width: junction_width(card, &parameters, length, width)?,
    };
    if drain.perimeter <= drain.width {
        bail!("PD {} um holds no sidewall beyond the gate edge {} um", drain.perimeter / SCALE, drain.width / SCALE);
    }
    println!("bin {} of {}; junction width {:.4} um; {:?}", card.name, device.model, drain.width / SCALE, junction);

    // extracted drain, zero-junction copy
    // BSIM4 takes the gate-edge term from Weff, not from PD, so the copy with
    // ad = pd = 0 keeps it (its negative sidewall perimeter is skipped under
    // reverse bias): the AC share holds area and sidewall only, and capbd of
    // each device is read for the gate edge.
    let drain_node = instance.nodes[0].to_ascii_lowercase();
    let drain_nodes = [drain_node.clone(), format!("{drain_node}_zero")];
    let sources = ["vdrain", "vzero"];
    let zero_name = format!("{}_zero", instance.name);
    let deck = [
        "* junction_cap: drain junction of one pad pull-down finger".to_string(),
        format!(".option scale={SCALE:e}"),
        model_text(&model_lines, &corner),
        instance.line(&instance.name, [&drain_nodes[0], "0", "0", "0"], &[]),
        instance.line(&zero_name, [&drain_nodes[1], "0", "0", "0"], &[("ad", "0"), ("pd", "0")]),
        format!("{} {} 0 DC 0 AC 1", sources[0], drain_nodes[0]),
        format!("{} {} 0 DC 0 AC 1", sources[1], drain_nodes[1]),
        ".end".to_string(),
    ]
    .join("\n");
    let inner = |name: &str| format!("m.{}.{}", name.to_ascii_lowercase(), device.inner);
    let capacitances = [format!("@{}[capbd]", inner(&instance.name)), format!("@{}[capbd]", inner(&zero_name))];

    let mut session = Session::start()?;
    session.load(&deck)?;
    println!("{}, corner {} at {} C", session.version(), corner.name, corner.temp);

    let mut failures = Vec::new();
    for bias in BIASES {
        let hand = terms(&junction, &drain, bias);
        let simulated = simulate(&mut session, sources, [&capacitances[0], &capacitances[1]], bias)?;

        // order of a few femtofarads
        assert!(hand.total() > 1e-15 && hand.total() < 1e-14, "hand total {:e} F at {bias} V", hand.total());

        // three comparisons
        let checks = [
            ("AC share, area and sidewall", hand.share(), simulated.share),
            ("capbd, all three terms", hand.total(), simulated.total),
            ("capbd of the copy, gate edge", hand.gate_edge, simulated.gate_edge),
        ];
        for (what, hand_value, simulated_value) in checks {
            let error = ratio_error(simulated_value, hand_value);
            println!(
                "{bias:>5} V  {what:<30} hand {:8.5} fF  ngspice {:8.5} fF  ratio {:.6}",
                hand_value * 1e15,
                simulated_value * 1e15,
                simulated_value / hand_value
            );
            if error > TOLERANCE {
                failures.push(format!("{what} at {bias} V: hand {hand_value:e} F, ngspice {simulated_value:e} F"));
            }
        }

        // planted faults must fail
        let swapped = Junction { sidewall: junction.gate_edge, gate_edge: junction.sidewall, ..junction };
        let wrong_perimeter = Junction { area: junction.sidewall, ..junction };
        let at_tnom = read_junction(&card, &parameters, card.number("tnom", &parameters)?)?;
        let faults = [
            ("area doubled", 2.0 * hand.area + hand.sidewall, simulated.share),
            ("area at the sidewall law", terms(&wrong_perimeter, &drain, bias).share(), simulated.share),
            ("factor of two", 2.0 * hand.share(), simulated.share),
            ("gate edge left in the share", hand.total(), simulated.share),
            ("sidewall and gate edge swapped", terms(&swapped, &drain, bias).total(), simulated.total),
            ("gate edge counted twice", hand.total() + hand.gate_edge, simulated.total),
            ("temperature terms left out", terms(&at_tnom, &drain, bias).total(), simulated.total),
        ];
        for (fault, wrong, simulated_value) in faults {
            let error = ratio_error(simulated_value, wrong);
            println!(
                "{bias:>5} V  fault {fault:<32} wrong {:8.5} fF  ratio {:.4}",
                wrong * 1e15,
                simulated_value / wrong
            );
            assert!(error > TOLERANCE, "fault `{fault}` at {bias} V is only {:.2} % off", error * 100.0);
        }
    }

    // ngspice's bin and the hand bin
    let used = simulated_bin(&mut session, &inner(&instance.name))?;
    let touched = touching_bins(&device, length, width, &parameters)?;
    let used_card = touched
        .iter()
        .find(|candidate| candidate.name == used)
        .ok_or_else(|| anyhow!("ngspice took bin {used}, which does not touch the device size"))?;
    // On a bin corner ngspice-45 may take a neighbour of the standard bin;
    // the hand value stands only if their junction parameters agree.
    assert_eq!(junction, read_junction(used_card, &parameters, corner.temp)?, "bins {} and {used} differ", card.name);
    assert_eq!(
        drain.width,
        junction_width(used_card, &parameters, length, width)?,
        "bins {} and {used} differ",
        card.name
    );
    println!("hand bin {}, ngspice bin {used}, bins touching the size {}", card.name, touched.len());

    println!("run time {:.2} s", started.elapsed().as_secs_f64());
    assert!(failures.is_empty(), "outside {} %:\n{}", TOLERANCE * 100.0, failures.join("\n"));
    Ok(())
}

#[test]
fn complete_nokit_card_is_read() {
    let (device, parameters) = nokit_device();
    assert_eq!((device.model.as_str(), device.inner.as_str()), ("nokit_model", "mnokit_fet"));
    let card = bin(&device, 1.5e-6, 1.5e-6, &parameters).unwrap();
    assert_eq!(card.name, "nokit_model.1");
    let junction = read_junction(card, &parameters, 25.0).unwrap();

    // drain value over source value
    assert!((junction.sidewall.unit - 2e-10 * (1.0 - 5.0 * 2e-4)).abs() < 1e-22, "{junction:?}");
    // source value as drain default
    assert!((junction.area.unit - 1e-3 * (1.0 - 5.0 * 1e-3)).abs() < 1e-15, "{junction:?}");
    assert!((junction.area.potential - (0.7 + 5.0 * 1e-3)).abs() < 1e-12, "{junction:?}");
    // dwj from wint
    let width = junction_width(card, &parameters, 1.5e-6, 1.5e-6).unwrap();
    assert!((width - (1.5e-6 - 2e-8)).abs() < 1e-15, "{width}");
}

#[test]
fn parameter_missing_from_card_fails() {
    let (device, parameters) = nokit_device();
    let card = bin(&device, 1.5e-6, 3e-6, &parameters).unwrap();
    let error = format!("{:#}", read_junction(card, &parameters, 25.0).unwrap_err());
    assert!(error.contains("nokit_model.2") && error.contains("pbswgs"), "{error}");
}

#[test]
fn width_outside_every_bin_fails() {
    let (device, parameters) = nokit_device();
    let error = format!("{:#}", bin(&device, 1.5e-6, 8e-6, &parameters).unwrap_err());
    assert!(error.contains("no bin of nokit_model") && error.contains("W = 8 um"), "{error}");
}

#[test]
fn undefined_kit_parameter_fails() {
    let (device, _) = nokit_device();
    let card = bin(&device, 1.5e-6, 1.5e-6, &Parameters::default()).unwrap();
    let error = format!("{:#}", read_junction(card, &Parameters::default(), 25.0).unwrap_err());
    assert!(error.contains("nokit_factor is not defined"), "{error}");
}

#[test]
fn missing_kit_file_fails() {
    let error = format!("{:#}", read_kit_file(Path::new("/nokit/models_fet.spice")).unwrap_err());
    assert!(error.contains("kit file /nokit/models_fet.spice is missing"), "{error}");
}
