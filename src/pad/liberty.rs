// ---------------------------------------------------------------------------
// liberty.rs : kit Liberty timing reader
// ---------------------------------------------------------------------------

use std::fmt::Display;
use std::path::Path;

use anyhow::{Context, Result, anyhow};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{tag, take_till1, take_until, take_while1},
    character::complete::{alpha1, char, digit1, line_ending, multispace0, multispace1, none_of, space0},
    combinator::{eof, opt, recognize, value},
    multi::{fold_many0, many0_count, separated_list1},
    sequence::{delimited, terminated},
};

use crate::config::OperatingPoint;

// ---------------------------------------------------------------------------
// Library, arcs and tables
// ---------------------------------------------------------------------------

/// Measurement thresholds of the library, as fractions of the supply.
#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub input_rise:      f64,
    pub input_fall:      f64,
    pub output_rise:     f64,
    pub output_fall:     f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
    /// slew_derate_from_library
    pub slew_derate:     f64,
}

/// A two-dimensional delay or transition table in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub line:    usize,
    /// input transition, in s
    pub index_1: Vec<f64>,
    /// output load, in F
    pub index_2: Vec<f64>,
    /// values[i1][i2], in s
    pub values:  Vec<Vec<f64>>,
}

/// The four tables of one timing group.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub line:            usize,
    pub when:            String,
    pub cell_rise:       Table,
    pub cell_fall:       Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
}

/// A kit Liberty view with its units, thresholds and PAD capacitance.
#[derive(Debug, Clone)]
pub struct Library {
    /// the name given, for messages
    pub path:             String,
    /// s per library time unit
    pub time_unit:        f64,
    /// F per library capacitance unit
    pub capacitance_unit: f64,
    pub thresholds:       Thresholds,
    /// capacitance of pin PAD, in F
    pub pad_capacitance:  f64,
    /// in C
    pub nom_temperature:  f64,
    /// supply names and voltages, in V
    pub voltage_map:      Vec<(String, f64)>,
    time:                 Unit,
    capacitance:          Unit,
    voltage:              Unit,
    library:              Group,
}

/// Reads a Liberty file; errors name it.
pub fn read(path: &Path) -> Result<Library> {
    let text = std::fs::read_to_string(path).with_context(|| format!("Liberty {} cannot be read", path.display()))?;
    parse(&text, &path.display().to_string())
}

/// Parses Liberty text; `name` stands for the file in messages.
pub fn parse(text: &str, name: &str) -> Result<Library> {
    let root = Reader::new(text, name).file()?;
    if let Some(attribute) = root.attributes.first() {
        return Err(at(name, attribute.line, format!("attribute {} outside the library group", attribute.name)));
    }
    let mut groups = root.groups.into_iter();
    let library = match groups.next() {
        Some(group) if group.name == "library" => group,
        Some(group) => return Err(at(name, group.line, format!("group {} where the library group is expected", group.name))),
        None => return Err(anyhow!("{name}: no library group")),
    };
    if let Some(group) = groups.next() {
        return Err(at(name, group.line, format!("group {} after the library group", group.name)));
    }
    header(library, name)
}

impl Table {
    /// Bilinear in index_1 and index_2 inside the grid; a point outside fails
    /// (nothing is extrapolated).
    pub fn lookup(&self, transition: f64, load: f64) -> Result<f64> {
        let outside = |what: &str, x: f64, axis: &[f64], unit: &str| {
            let (first, last) = (axis.first().copied().unwrap_or(f64::NAN), axis.last().copied().unwrap_or(f64::NAN));
            anyhow!("{what} {x:e} {unit} lies outside {first:e} to {last:e} {unit} of the table at line {}", self.line)
        };
        let (i, t) = bracket(&self.index_1, transition).ok_or_else(|| outside("transition", transition, &self.index_1, "s"))?;
        let (j, u) = bracket(&self.index_2, load).ok_or_else(|| outside("load", load, &self.index_2, "F"))?;

        // Weight the corners rather than add differences, so that a grid point reads back exactly.
        let next_i = (i + 1).min(self.index_1.len() - 1);
        let next_j = (j + 1).min(self.index_2.len() - 1);
        let v = &self.values;
        let low = (1.0 - u) * v[i][j] + u * v[i][next_j];
        let high = (1.0 - u) * v[next_i][j] + u * v[next_i][next_j];
        Ok((1.0 - t) * low + t * high)
    }
}

/// The interval of `axis` holding `x` and the position of `x` in it, 0 to 1.
fn bracket(axis: &[f64], x: f64) -> Option<(usize, f64)> {
    let (first, last) = (*axis.first()?, *axis.last()?);
    if !(x >= first && x <= last) {
        return None;
    }
    if axis.len() == 1 {
        return Some((0, 0.0));
    }
    let i = axis.partition_point(|&a| a <= x).clamp(1, axis.len() - 1) - 1;
    Some((i, (x - axis[i]) / (axis[i + 1] - axis[i])))
}

// ---------------------------------------------------------------------------
// Parse tree
// ---------------------------------------------------------------------------

#[derive(Debug, Clone)]
enum Value {
    /// name : value ;
    Simple(String),
    /// name (arguments) ;
    Complex(Vec<String>),
}

#[derive(Debug, Clone)]
struct Attribute {
    name:  String,
    value: Value,
    line:  usize,
}

#[derive(Debug, Clone)]
struct Group {
    name:       String,
    arguments:  Vec<String>,
    line:       usize,
    attributes: Vec<Attribute>,
    groups:     Vec<Group>,
}

impl Group {
    fn new(name: &str, arguments: Vec<String>, line: usize) -> Group {
        Group { name: name.to_string(), arguments, line, attributes: Vec::new(), groups: Vec::new() }
    }

    fn children<'g>(&'g self, name: &'g str) -> impl Iterator<Item = &'g Group> {
        self.groups.iter().filter(move |group| group.name == name)
    }

    /// The attribute `name` given at most once
    fn attribute(&self, name: &str, file: &str) -> Result<Option<&Attribute>> {
        let mut found = self.attributes.iter().filter(|attribute| attribute.name == name);
        let first = found.next();
        if let (Some(first), Some(second)) = (first, found.next()) {
            return Err(at(file, second.line, format!("{name} given again, first at line {}", first.line)));
        }
        Ok(first)
    }

    fn simple(&self, name: &str, file: &str) -> Result<Option<(&str, usize)>> {
        match self.attribute(name, file)? {
            None => Ok(None),
            Some(Attribute { value: Value::Simple(text), line, .. }) => Ok(Some((text, *line))),
            Some(attribute) => Err(at(file, attribute.line, format!("{name} is written as {name}(...), expected {name} : value ;"))),
        }
    }

    fn complex(&self, name: &str, file: &str) -> Result<Option<(&[String], usize)>> {
        match self.attribute(name, file)? {
            None => Ok(None),
            Some(Attribute { value: Value::Complex(arguments), line, .. }) => Ok(Some((arguments, *line))),
            Some(attribute) => Err(at(file, attribute.line, format!("{name} is written as {name} : value, expected {name}(...) ;"))),
        }
    }

    fn required_simple(&self, name: &str, file: &str) -> Result<(&str, usize)> {
        self.simple(name, file)?
            .ok_or_else(|| at(file, self.line, format!("{} group has no {name}", self.name)))
    }

    fn required_complex(&self, name: &str, file: &str) -> Result<(&[String], usize)> {
        self.complex(name, file)?
            .ok_or_else(|| at(file, self.line, format!("{} group has no {name}", self.name)))
    }
}

fn at(file: &str, line: usize, message: impl Display) -> anyhow::Error {
    anyhow!("{file}, line {line}: {message}")
}

// ---------------------------------------------------------------------------
// Tokens
// ---------------------------------------------------------------------------

fn comment(input: &str) -> IResult<&str, &str> {
    delimited(tag("/*"), take_until("*/"), tag("*/")).parse(input)
}

fn continuation(input: &str) -> IResult<&str, &str> {
    recognize((char('\\'), space0, line_ending)).parse(input)
}

fn blank(input: &str) -> IResult<&str, usize> {
    many0_count(alt((multispace1, comment, continuation))).parse(input)
}

fn identifier(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_').parse(input)
}

/// A quoted string on one line, or over lines joined by backslash-newline
fn quoted(input: &str) -> IResult<&str, String> {
    let piece = alt((
        take_till1(|c| matches!(c, '"' | '\\' | '\n')),
        value("", continuation),
        recognize((char('\\'), none_of("\n"))),
    ));
    let text = fold_many0(piece, String::new, |mut text, piece| {
        text.push_str(piece);
        text
    });
    delimited(char('"'), text, char('"')).parse(input)
}

fn argument(input: &str) -> IResult<&str, String> {
    let bare = take_till1(|c: char| c.is_whitespace() || matches!(c, ',' | '(' | ')' | '{' | '}' | ';' | '"' | '\\'));
    alt((quoted, bare.map(str::to_string))).parse(input)
}

fn simple_value(input: &str) -> IResult<&str, String> {
    let bare = take_till1(|c| matches!(c, ';' | '\n' | '{' | '}' | '"'));
    alt((quoted, bare.map(|text: &str| text.trim_end().to_string()))).parse(input)
}

fn snippet(input: &str) -> String {
    match input.lines().next() {
        None => "the end of the file".to_string(),
        Some(line) => format!("`{}`", line.chars().take(30).collect::<String>().trim_end()),
    }
}

// ---------------------------------------------------------------------------
// Groups and attributes
// ---------------------------------------------------------------------------

struct Reader<'a> {
    name:        &'a str,
    text:        &'a str,
    line_starts: Vec<usize>,
}

impl<'a> Reader<'a> {
    fn new(text: &'a str, name: &'a str) -> Reader<'a> {
        let line_starts = std::iter::once(0).chain(text.match_indices('\n').map(|(i, _)| i + 1)).collect();
        Reader { name, text, line_starts }
    }

    fn line(&self, rest: &str) -> usize {
        let offset = self.text.len() - rest.len();
        self.line_starts.partition_point(|&start| start <= offset)
    }

    fn error(&self, rest: &str, message: impl Display) -> anyhow::Error {
        at(self.name, self.line(rest), message)
    }

    fn skip(&self, input: &'a str) -> Result<&'a str> {
        let rest = blank(input).map_or(input, |(rest, _)| rest);
        if rest.starts_with("/*") {
            return Err(self.error(rest, "comment is not closed"));
        }
        Ok(rest)
    }

    fn file(&self) -> Result<Group> {
        let mut root = Group::new("", Vec::new(), 1);
        self.statements(self.text, &mut root, false)?;
        Ok(root)
    }

    /// Reads up to the brace that closes `group`, or to the end of the text
    fn statements(&self, mut input: &'a str, group: &mut Group, nested: bool) -> Result<&'a str> {
        loop {
            input = self.skip(input)?;
            if input.is_empty() {
                if nested {
                    return Err(at(self.name, group.line, format!("group {} is not closed", group.name)));
                }
                return Ok(input);
            }
            if let Some(rest) = input.strip_prefix('}') {
                if nested {
                    return Ok(rest);
                }
                return Err(self.error(input, "} closes no group"));
            }
            input = self.statement(input, group)?;
        }
    }

    fn statement(&self, input: &'a str, parent: &mut Group) -> Result<&'a str> {
        let line = self.line(input);
        let Ok((rest, name)) = identifier(input) else {
            return Err(self.error(input, format!("expected an attribute or group, found {}", snippet(input))));
        };

        // simple attribute
        let rest = self.skip(rest)?;
        if let Some(rest) = rest.strip_prefix(':') {
            let rest = self.skip(rest)?;
            let Ok((rest, value)) = simple_value(rest) else {
                return Err(self.error(rest, format!("{name} has no value or an unclosed string")));
            };
            let rest = self.skip(rest)?;
            let Some(rest) = rest.strip_prefix(';') else {
                return Err(self.error(rest, format!("{name} : {value} does not end with ;")));
            };
            parent.attributes.push(Attribute { name: name.to_string(), value: Value::Simple(value), line });
            return Ok(rest);
        }

        // complex attribute or group
        let Some(rest) = rest.strip_prefix('(') else {
            return Err(self.error(rest, format!("{name} is followed by neither : nor (")));
        };
        let (rest, arguments) = self.arguments(rest, name)?;
        let rest = self.skip(rest)?;
        if let Some(rest) = rest.strip_prefix(';') {
            parent.attributes.push(Attribute { name: name.to_string(), value: Value::Complex(arguments), line });
            return Ok(rest);
        }
        let Some(rest) = rest.strip_prefix('{') else {
            return Err(self.error(rest, format!("{name}(...) is followed by neither {{ nor ;")));
        };
        let mut group = Group::new(name, arguments, line);
        let rest = self.statements(rest, &mut group, true)?;
        parent.groups.push(group);
        Ok(rest)
    }

    fn arguments(&self, input: &'a str, name: &str) -> Result<(&'a str, Vec<String>)> {
        let mut arguments = Vec::new();
        let mut input = self.skip(input)?;
        if let Some(rest) = input.strip_prefix(')') {
            return Ok((rest, arguments));
        }
        loop {
            let Ok((rest, argument)) = argument(input) else {
                return Err(self.error(input, format!("garbled argument of {name}: {}", snippet(input))));
            };
            arguments.push(argument);
            input = self.skip(rest)?;
            if let Some(rest) = input.strip_prefix(',') {
                input = self.skip(rest)?;
            } else if let Some(rest) = input.strip_prefix(')') {
                return Ok((rest, arguments));
            } else {
                return Err(self.error(input, format!("expected , or ) in the arguments of {name}, found {}", snippet(input))));
            }
        }
    }
}

// ---------------------------------------------------------------------------
// Numbers and units
// ---------------------------------------------------------------------------

fn number(text: &str) -> Result<f64, String> {
    let value: f64 = text.trim().parse().map_err(|_| format!("{:?} is not a number", text.trim()))?;
    if !value.is_finite() {
        return Err(format!("{:?} is not a finite number", text.trim()));
    }
    Ok(value)
}

/// A library unit, count × 10^exponent of the SI unit
#[derive(Debug, Clone, Copy)]
struct Unit {
    count:    f64,
    exponent: i32,
}

impl Unit {
    const SI: Unit = Unit { count: 1.0, exponent: 0 };

    fn read(count: &str, unit: &str, units: &[(&str, i32)]) -> Option<Unit> {
        let exponent = units.iter().find(|(name, _)| name.eq_ignore_ascii_case(unit.trim()))?.1;
        let count = number(count).ok()?;
        (count > 0.0).then_some(Unit { count, exponent })
    }

    /// Folds the exponent into the decimal text so `0.01` ns reads exactly as 1e-11 s.
    fn convert(&self, text: &str) -> Result<f64, String> {
        let text = text.trim();
        number(text)?;
        let (mantissa, exponent) = match text.split_once(['e', 'E']) {
            Some((mantissa, exponent)) => (mantissa, exponent.parse::<i32>().map_err(|_| format!("{text:?} is not a number"))?),
            None => (text, 0),
        };
        let exponent = exponent.checked_add(self.exponent).ok_or_else(|| format!("{text:?} is not a finite number"))?;
        let value = format!("{mantissa}e{exponent}").parse::<f64>().map_err(|_| format!("{text:?} is not a number"))?;
        let value = value * self.count;
        if !value.is_finite() {
            return Err(format!("{text:?} is not a finite number"));
        }
        Ok(value)
    }

    fn numbers(&self, text: &str) -> Result<Vec<f64>, String> {
        text.split(',').map(|item| self.convert(item)).collect()
    }
}

fn time_unit(text: &str) -> Option<Unit> {
    let parsed: IResult<&str, (&str, &str)> = terminated((take_till1(|c: char| c.is_ascii_alphabetic()), alpha1), eof).parse(text.trim());
    let (_, (count, unit)) = parsed.ok()?;
    Unit::read(count, unit, &[("ps", -12), ("ns", -9), ("us", -6)])
}

fn voltage_unit(text: &str) -> Option<Unit> {
    let parsed: IResult<&str, (&str, &str)> = terminated((take_till1(|c: char| c.is_ascii_alphabetic()), alpha1), eof).parse(text.trim());
    let (_, (count, unit)) = parsed.ok()?;
    Unit::read(count, unit, &[("mv", -3), ("v", 0)])
}

fn capacitance_unit(arguments: &[String]) -> Option<Unit> {
    let [count, unit] = arguments else {
        return None;
    };
    Unit::read(count, unit, &[("pf", -12), ("ff", -15)])
}

// ---------------------------------------------------------------------------
// Library header
// ---------------------------------------------------------------------------

fn value_of(group: &Group, name: &str, file: &str, unit: Unit) -> Result<f64> {
    let (text, line) = group.required_simple(name, file)?;
    unit.convert(text).map_err(|message| at(file, line, format!("{name}: {message}")))
}

fn fraction(library: &Group, name: &str, file: &str) -> Result<f64> {
    let percent = value_of(library, name, file, Unit::SI)?;
    if !(0.0..=100.0).contains(&percent) {
        let (_, line) = library.required_simple(name, file)?;
        return Err(at(file, line, format!("{name} {percent} lies outside 0 to 100")));
    }
    Ok(percent / 100.0)
}

fn header(library: Group, file: &str) -> Result<Library> {
    // units
    let (text, line) = library.required_simple("time_unit", file)?;
    let time = time_unit(text).ok_or_else(|| at(file, line, format!("time_unit {text:?} is not 1ps, 1ns, 1us or a multiple")))?;
    let (arguments, line) = library.required_complex("capacitive_load_unit", file)?;
    let capacitance = capacitance_unit(arguments)
        .ok_or_else(|| at(file, line, format!("capacitive_load_unit{arguments:?} is not (N, pf) or (N, ff)")))?;
    let (text, line) = library.required_simple("voltage_unit", file)?;
    let voltage = voltage_unit(text).ok_or_else(|| at(file, line, format!("voltage_unit {text:?} is not 1V, 1mV or a multiple")))?;

    // thresholds
    let thresholds = Thresholds {
        input_rise:      fraction(&library, "input_threshold_pct_rise", file)?,
        input_fall:      fraction(&library, "input_threshold_pct_fall", file)?,
        output_rise:     fraction(&library, "output_threshold_pct_rise", file)?,
        output_fall:     fraction(&library, "output_threshold_pct_fall", file)?,
        slew_lower_rise: fraction(&library, "slew_lower_threshold_pct_rise", file)?,
        slew_lower_fall: fraction(&library, "slew_lower_threshold_pct_fall", file)?,
        slew_upper_rise: fraction(&library, "slew_upper_threshold_pct_rise", file)?,
        slew_upper_fall: fraction(&library, "slew_upper_threshold_pct_fall", file)?,
        slew_derate:     value_of(&library, "slew_derate_from_library", file, Unit::SI)?,
    };
    if thresholds.slew_derate <= 0.0 {
        let (_, line) = library.required_simple("slew_derate_from_library", file)?;
        return Err(at(file, line, "slew_derate_from_library is not positive"));
    }

    // operating point
    let nom_temperature = value_of(&library, "nom_temperature", file, Unit::SI)?;
    let mut voltage_map = Vec::new();
    for attribute in library.attributes.iter().filter(|attribute| attribute.name == "voltage_map") {
        let entry = match &attribute.value {
            Value::Complex(arguments) if arguments.len() == 2 => voltage.convert(&arguments[1]).ok().map(|volts| (arguments[0].clone(), volts)),
            _ => None,
        };
        voltage_map.push(entry.ok_or_else(|| at(file, attribute.line, "voltage_map is not (NAME, volts)"))?);
    }

    let pad_capacitance = value_of(pad_pin(&library, file)?, "capacitance", file, capacitance)?;
    Ok(Library {
        path: file.to_string(),
        time_unit: time.convert("1").map_err(|message| anyhow!("{file}: {message}"))?,
        capacitance_unit: capacitance.convert("1").map_err(|message| anyhow!("{file}: {message}"))?,
        thresholds,
        pad_capacitance,
        nom_temperature,
        voltage_map,
        time,
        capacitance,
        voltage,
        library,
    })
}

fn pad_pin<'g>(library: &'g Group, file: &str) -> Result<&'g Group> {
    let cells: Vec<&Group> = library.children("cell").collect();
    let [cell] = cells.as_slice() else {
        return Err(at(file, library.line, format!("library holds {} cells, expected one", cells.len())));
    };
    let pads: Vec<&Group> = cell.children("pin").filter(|pin| pin.arguments == ["PAD"]).collect();
    match pads.as_slice() {
        [pad] => Ok(pad),
        [] => Err(at(file, cell.line, "cell has no pin PAD")),
        [first, second, ..] => Err(at(file, second.line, format!("second pin PAD, the first at line {}", first.line))),
    }
}

// ---------------------------------------------------------------------------
// Operating point
// ---------------------------------------------------------------------------

/// Largest difference of operating_conditions from the header, in C and V
const CONDITIONS_TOLERANCE: f64 = 1e-6;

impl Library {
    /// nom_temperature and the VCCD and VDDIO of voltage_map; an
    /// operating_conditions group, where present, must agree with them.
    pub fn operating_point(&self) -> Result<OperatingPoint> {
        let file = self.path.as_str();
        let temperature = self.nom_temperature;
        let vccd = self.supply("VCCD")?;
        let vddio = self.supply("VDDIO")?;

        // operating_conditions against the header
        for conditions in self.library.children("operating_conditions") {
            if let Some((text, line)) = conditions.simple("temperature", file)? {
                let found = Unit::SI.convert(text).map_err(|message| at(file, line, format!("temperature: {message}")))?;
                if (found - temperature).abs() > CONDITIONS_TOLERANCE {
                    return Err(at(file, line, format!("operating_conditions lie at {found} C, nom_temperature at {temperature} C")));
                }
            }
            if let Some((text, line)) = conditions.simple("voltage", file)? {
                let found = self.voltage.convert(text).map_err(|message| at(file, line, format!("voltage: {message}")))?;
                if (found - vccd).abs() > CONDITIONS_TOLERANCE {
                    return Err(at(file, line, format!("operating_conditions lie at {found} V, VCCD at {vccd} V")));
                }
            }
        }
        Ok(OperatingPoint { temperature, vccd, vddio })
    }

    /// The voltage of a supply that voltage_map gives once
    fn supply(&self, name: &str) -> Result<f64> {
        let file = self.path.as_str();
        let entries = self.library.attributes.iter().filter(|attribute| attribute.name == "voltage_map");
        let mut found = self.voltage_map.iter().zip(entries).filter(|((supply, _), _)| supply == name);
        let Some(((_, volts), first)) = found.next() else {
            return Err(at(file, self.library.line, format!("voltage_map has no {name}")));
        };
        if let Some(((_, again), second)) = found.next() {
            let message = format!("voltage_map gives {name} twice, as {volts} V at line {} and as {again} V", first.line);
            return Err(at(file, second.line, message));
        }
        Ok(*volts)
    }
}

// ---------------------------------------------------------------------------
// OUT to PAD arcs
// ---------------------------------------------------------------------------

/// One literal of a `when` conjunction: the pin and its value
type Literal = (String, bool);

fn literal(input: &str) -> IResult<&str, Literal> {
    let name = recognize((identifier, opt((char('['), digit1, char(']')))));
    (opt(terminated(char('!'), space0)), name)
        .map(|(bang, name): (Option<char>, &str)| (name.to_string(), bang.is_none()))
        .parse(input)
}

fn conjunction(input: &str) -> IResult<&str, Vec<Literal>> {
    separated_list1(delimited(multispace0, char('&'), multispace0), literal).parse(input)
}

fn when_literals(input: &str) -> IResult<&str, Vec<Literal>> {
    let parenthesised = delimited((char('('), multispace0), conjunction, (multispace0, char(')')));
    delimited(multispace0, alt((parenthesised, conjunction)), (multispace0, eof)).parse(input)
}

/// The literals of a `when` written as `A & !B & DM[2]`, with or without outer parentheses.
fn parse_when(text: &str) -> Result<Vec<Literal>, String> {
    let Ok((_, literals)) = when_literals(text) else {
        return Err(format!("when {text:?} is not a conjunction such as \"!OE_N & DM[2] & !SLOW\""));
    };
    for (k, (name, value)) in literals.iter().enumerate() {
        if literals[..k].iter().any(|(other, other_value)| other == name && other_value != value) {
            return Err(format!("when {text:?} sets {name} both high and low"));
        }
    }
    Ok(literals)
}

impl Library {
    /// The combinational OUT to PAD arc of a drive mode: the timing group of pin PAD
    /// whose related_pin is OUT and whose `when` sets DM[2], DM[1], DM[0] and SLOW to
    /// the given values and OE_N low.
    pub fn out_to_pad(&self, dm: [bool; 3], slow: bool) -> Result<Arc> {
        let file = self.path.as_str();
        let mode = format!("DM={}{}{} SLOW={}", dm[0] as u8, dm[1] as u8, dm[2] as u8, slow as u8);
        let wanted = [("DM[2]", dm[0]), ("DM[1]", dm[1]), ("DM[0]", dm[2]), ("SLOW", slow), ("OE_N", false)];

        // groups whose when selects the mode
        let pad = pad_pin(&self.library, file)?;
        let mut matches = Vec::new();
        for timing in pad.children("timing") {
            let Some((related, _)) = timing.simple("related_pin", file)? else {
                continue;
            };
            if related.trim() != "OUT" {
                continue;
            }
            let Some((when, line)) = timing.simple("when", file)? else {
                continue;
            };
            let literals = parse_when(when).map_err(|message| at(file, line, message))?;
            if wanted.iter().all(|(name, value)| literals.iter().any(|(other, other_value)| other == name && other_value == value)) {
                matches.push((timing, when));
            }
        }
        if matches.is_empty() {
            return Err(at(file, pad.line, format!("no combinational OUT to PAD arc for {mode}: no timing group of pin PAD with related_pin OUT has that when")));
        }

        // kind of arc
        let mut kinds = Vec::new();
        for (timing, _) in &matches {
            kinds.push(timing.required_simple("timing_type", file)?.0);
        }
        if !kinds.contains(&"combinational") {
            let found: Vec<String> = matches.iter().zip(&kinds).map(|((timing, _), kind)| format!("{kind} at line {}", timing.line)).collect();
            let message = format!("no combinational OUT to PAD arc for {mode}: its when selects only {}", found.join(" and "));
            return Err(at(file, matches[0].0.line, message));
        }
        if let [(first, _), (second, _), ..] = matches.as_slice() {
            return Err(at(file, second.line, format!("the when of the timing groups at lines {} and {} both match {mode}", first.line, second.line)));
        }
        let (timing, when) = matches[0];
        let (sense, line) = timing.required_simple("timing_sense", file)?;
        if sense != "positive_unate" {
            return Err(at(file, line, format!("the OUT to PAD arc of {mode} is {sense}, expected positive_unate")));
        }

        Ok(Arc {
            line:            timing.line,
            when:            when.to_string(),
            cell_rise:       self.table(timing, "cell_rise")?,
            cell_fall:       self.table(timing, "cell_fall")?,
            rise_transition: self.table(timing, "rise_transition")?,
            fall_transition: self.table(timing, "fall_transition")?,
        })
    }

    fn template(&self, table: &Group) -> Result<&Group> {
        let file = self.path.as_str();
        let name = &table.name;
        let [template] = table.arguments.as_slice() else {
            return Err(at(file, table.line, format!("{name} names {} templates, expected one", table.arguments.len())));
        };
        if template == "scalar" {
            return Err(at(file, table.line, format!("{name} is a scalar table")));
        }
        let template = self
            .library
            .children("lu_table_template")
            .find(|group| group.arguments == [template.as_str()])
            .ok_or_else(|| at(file, table.line, format!("{name} names template {template}, which the library does not define")))?;

        // axes in the order of Table
        for (variable, expected) in [("variable_1", "input_net_transition"), ("variable_2", "total_output_net_capacitance")] {
            let (found, line) = template.required_simple(variable, file)?;
            if found != expected {
                return Err(at(file, line, format!("{variable} of template {} is {found}, expected {expected}", template.arguments[0])));
            }
        }
        if let Some((_, line)) = template.simple("variable_3", file)? {
            return Err(at(file, line, "template has a third variable, expected two"));
        }
        Ok(template)
    }

    fn index(&self, table: &Group, template: &Group, name: &str, unit: Unit) -> Result<Vec<f64>> {
        let file = self.path.as_str();
        let (arguments, line) = match table.complex(name, file)? {
            Some(own) => own,
            None => template.complex(name, file)?.ok_or_else(|| {
                at(file, table.line, format!("{} has no {name}, nor has its template at line {}", table.name, template.line))
            })?,
        };
        let [text] = arguments else {
            return Err(at(file, line, format!("{name} holds {} strings, expected one", arguments.len())));
        };
        let axis = unit.numbers(text).map_err(|message| at(file, line, format!("{name}: {message}")))?;
        if axis.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(at(file, line, format!("{name} of {} is not strictly increasing", table.name)));
        }
        Ok(axis)
    }

    fn table(&self, timing: &Group, name: &str) -> Result<Table> {
        let file = self.path.as_str();
        let mut found = timing.children(name);
        let table = found.next().ok_or_else(|| at(file, timing.line, format!("timing group has no {name}")))?;
        if let Some(second) = found.next() {
            return Err(at(file, second.line, format!("second {name}, the first at line {}", table.line)));
        }
        let template = self.template(table)?;
        let index_1 = self.index(table, template, "index_1", self.time)?;
        let index_2 = self.index(table, template, "index_2", self.capacitance)?;

        // values, one string per index_1 row
        let (rows, line) = table.required_complex("values", file)?;
        let mut values = Vec::new();
        for row in rows {
            let row = self.time.numbers(row).map_err(|message| at(file, line, format!("values of {name}: {message}")))?;
            values.push(row);
        }
        if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
            let lengths: Vec<String> = values.iter().map(|row| row.len().to_string()).collect();
            return Err(at(
                file,
                line,
                format!(
                    "values of {name} hold rows of {} numbers where index_1 × index_2 asks {} rows of {}",
                    lengths.join(", "),
                    index_1.len(),
                    index_2.len()
                ),
            ));
        }
        Ok(Table { line: table.line, index_1, index_2, values })
    }
}


// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const TWO_MODES: &str = include_str!("../../tests/cases/liberty/two_modes.lib");
    const VIEW: &str      = include_str!("../../tests/cases/liberty/operating_point.lib");
    const STRONG: &str    = "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
    const FULL: &str      = "(  !OE_N & DM[2] & DM[1] & DM[0] & !SLOW )";

    /// Line of the n-th line holding `needle`, counted from 0
    fn line_of(text: &str, needle: &str, n: usize) -> usize {
        text.lines().enumerate().filter(|(_, line)| line.contains(needle)).nth(n).unwrap().0 + 1
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs()
    }

    fn failure(text: &str, dm: [bool; 3]) -> String {
        match parse(text, "two_modes.lib") {
            Err(error) => error.to_string(),
            Ok(library) => library.out_to_pad(dm, false).unwrap_err().to_string(),
        }
    }

    #[test]
    fn the_when_chooses_the_timing_group() {
        let library = parse(TWO_MODES, "two_modes.lib").unwrap();
        let strong = library.out_to_pad([true, true, false], false).unwrap();
        let full = library.out_to_pad([true, true, true], false).unwrap();
        assert_eq!((strong.line, full.line), (line_of(TWO_MODES, "timing ()", 0), line_of(TWO_MODES, "timing ()", 2)));
        assert_eq!(strong.when, STRONG);
        assert_eq!(strong.cell_rise.values[0], [1.0e-9, 1.5e-9, 4.0e-9]);
        assert_eq!(full.cell_rise.values[2], [1.5e-9, 2.2e-9, 4.8e-9]);

        // own indices override the template, absent ones come from it
        assert_eq!(strong.fall_transition.index_1, [0.01e-9, 0.4e-9, 1.5e-9]);
        assert_eq!(full.fall_transition.index_1, [0.01e-9, 0.5e-9, 1.5e-9]);
        assert_eq!(full.fall_transition.index_2, [1.25e-12, 10e-12, 100e-12]);

        // swapped whens swap the arcs
        let swapped = TWO_MODES.replace(STRONG, "@").replace(FULL, STRONG).replace('@', FULL);
        let library = parse(&swapped, "two_modes.lib").unwrap();
        assert_eq!(library.out_to_pad([true, true, false], false).unwrap().cell_rise, full.cell_rise);
        assert_eq!(library.out_to_pad([true, true, true], false).unwrap().cell_rise, strong.cell_rise);
    }

    #[test]
    fn failures_name_the_file_and_line() {
        let strong = [true, true, false];
        let unclosed = TWO_MODES.trim_end().strip_suffix('}').unwrap();
        let cases = [
            (TWO_MODES.to_string(), [false, true, true], line_of(TWO_MODES, "pin (\"PAD\")", 0), "no combinational OUT to PAD arc for DM=011 SLOW=0"),
            (TWO_MODES.to_string(), [true, false, false], line_of(TWO_MODES, "timing ()", 1), "no combinational OUT to PAD arc for DM=100 SLOW=0"),
            (unclosed.to_string(), strong, line_of(TWO_MODES, "library (", 0), "group library is not closed"),
            (TWO_MODES.replacen("cell_rise (\"del_3_3\") {", "cell_rise (\"t\" {", 1), strong, line_of(TWO_MODES, "cell_rise", 0), "expected , or )"),
            (TWO_MODES.replacen("\"1.7000, 2.4000, 5.2000\");", "\"1.7000, 2.4000\");", 1), strong, line_of(TWO_MODES, "values(\"1.0000", 0), "rows of 3, 3, 2 numbers"),
            (TWO_MODES.replacen("5.2000", "nan", 1), strong, line_of(TWO_MODES, "values(\"1.0000", 0), "not a finite number"),
            (TWO_MODES.replacen("index_1(\"0.01, 0.4, 1.5\")", "index_1(\"0.01, 0.01, 1.5\")", 1), strong, line_of(TWO_MODES, "index_1(\"0.01, 0.4", 0), "not strictly increasing"),
            (TWO_MODES.replacen("fall_transition (\"del_3_3\") {", "fall_power (\"del_3_3\") {", 1), strong, line_of(TWO_MODES, "timing ()", 0), "no fall_transition"),
            (TWO_MODES.replace(FULL, STRONG), strong, line_of(TWO_MODES, "timing ()", 2), "both match DM=110 SLOW=0"),
            (TWO_MODES.replace(FULL, "(  !OE_N & DM[2] | DM[1] )"), strong, line_of(TWO_MODES, FULL, 0), "is not a conjunction"),
            (TWO_MODES.replace(FULL, "( ( !OE_N & DM[2] ) )"), strong, line_of(TWO_MODES, FULL, 0), "is not a conjunction"),
        ];
        for (text, dm, line, expected) in cases {
            let message = failure(&text, dm);
            assert!(message.starts_with(&format!("two_modes.lib, line {line}: ")), "{message}");
            assert!(message.contains(expected), "{message}");
        }
        let duplicate = failure(&TWO_MODES.replace(FULL, STRONG), strong);
        assert!(duplicate.contains(&format!("lines {} and {}", line_of(TWO_MODES, "timing ()", 0), line_of(TWO_MODES, "timing ()", 2))));
    }

    #[test]
    fn lookup_is_bilinear_inside_the_grid_only() {
        let table = parse(TWO_MODES, "two_modes.lib").unwrap().out_to_pad([true, true, false], false).unwrap().cell_rise;

        // last interval of both axes, corners 1.8, 4.5, 2.4 and 5.2 ns
        let (t, u) = (0.6 / 1.1, 0.5);
        let expected = (1.8 + 0.6 * t + 2.7 * u + 0.1 * t * u) * 1e-9;
        assert!(close(table.lookup(1.0e-9, 60e-12).unwrap(), expected));

        // grid points
        for (i, &transition) in table.index_1.iter().enumerate() {
            for (j, &load) in table.index_2.iter().enumerate() {
                assert_eq!(table.lookup(transition, load).unwrap(), table.values[i][j]);
            }
        }

        // just outside each side
        let (low, high) = (1.0 - 1e-9, 1.0 + 1e-9);
        let outside = [(0.01e-9 * low, 20e-12), (1.5e-9 * high, 20e-12), (0.4e-9, 1.25e-12 * low), (0.4e-9, 100e-12 * high)];
        for (transition, load) in outside {
            assert!(table.lookup(transition, load).unwrap_err().to_string().contains("outside"));
        }
    }

    #[test]
    fn units_and_thresholds_come_from_the_file() {
        let library = parse(TWO_MODES, "two_modes.lib").unwrap();
        assert_eq!((library.time_unit, library.capacitance_unit, library.pad_capacitance), (1e-9, 1e-12, 1.25e-12));
        assert_eq!((library.thresholds.input_rise, library.thresholds.slew_lower_fall, library.thresholds.slew_upper_rise), (0.5, 0.2, 0.8));
        assert_eq!(library.voltage_map, [("VCCD".to_string(), 1.8), ("VDDIO".to_string(), 3.3)]);
        assert_eq!(library.nom_temperature, 25.0);

        // ps and fF
        let small = TWO_MODES
            .replace("time_unit : \"1ns\"", "time_unit : \"1ps\"")
            .replace("capacitive_load_unit(1.000000, \\\n\t  \"pf\");", "capacitive_load_unit(1,ff);");
        let library = parse(&small, "small.lib").unwrap();
        assert_eq!((library.time_unit, library.capacitance_unit, library.pad_capacitance), (1e-12, 1e-15, 1.25e-15));
        let arc = library.out_to_pad([true, true, false], false).unwrap();
        assert_eq!(arc.cell_rise.index_1, [0.01e-12, 0.4e-12, 1.5e-12]);
        assert_eq!(arc.cell_rise.index_2, [1.25e-15, 20e-15, 100e-15]);
        assert_eq!(arc.cell_rise.values[0][0], 1e-12);

        // missing or garbled
        let missing = TWO_MODES.replace("\tslew_derate_from_library : 1.000000;\n", "");
        let message = parse(&missing, "two_modes.lib").unwrap_err().to_string();
        assert!(message.contains("slew_derate_from_library") && message.contains(&format!("line {}", line_of(TWO_MODES, "library (", 0))), "{message}");
        assert!(parse(&TWO_MODES.replace("\"1ns\"", "\"1 parsec\""), "two_modes.lib").is_err());
        assert!(parse(&TWO_MODES.replace("\"pf\"", "\"nf\""), "two_modes.lib").is_err());
    }

    #[test]
    fn pad_capacitance_is_read_with_its_unit() {
        assert!((parse(VIEW, "operating_point.lib").unwrap().pad_capacitance - 1.117215e-12).abs() < 1e-18);
        let ff = VIEW.replace("\"pf\"", "\"ff\"");
        assert!((parse(&ff, "operating_point.lib").unwrap().pad_capacitance - 1.117215e-15).abs() < 1e-21);

        // PAD missing, value garbled, unit missing
        for (from, to, needle, expected) in [
            ("pin (PAD)", "pin (IN)", "cell (", "cell has no pin PAD"),
            ("1.117215", "abc", "capacitance :", "\"abc\" is not a number"),
            ("capacitive_load_unit", "x", "library (", "library group has no capacitive_load_unit"),
        ] {
            assert!(VIEW.contains(from), "{from}");
            let message = parse(&VIEW.replace(from, to), "operating_point.lib").unwrap_err().to_string();
            assert!(message.starts_with(&format!("operating_point.lib, line {}: ", line_of(VIEW, needle, 0))), "{message}");
            assert!(message.contains(expected), "{message}");
        }
    }

    #[test]
    fn operating_point_is_read_from_the_header() {
        let point = parse(VIEW, "operating_point.lib").unwrap().operating_point().unwrap();
        assert_eq!(point, OperatingPoint { temperature: -40.0, vccd: 1.95, vddio: 5.5 });
        let typical = parse(TWO_MODES, "two_modes.lib").unwrap().operating_point().unwrap();
        assert_eq!(typical, OperatingPoint { temperature: 25.0, vccd: 1.8, vddio: 3.3 });

        // spaced voltage_map
        let spaced = VIEW.replace("voltage_map(\"VDDIO\",5.500000);", "voltage_map ( \"VDDIO\" , 3.3 ) ;");
        assert_eq!(parse(&spaced, "operating_point.lib").unwrap().operating_point().unwrap().vddio, 3.3);

        // operating_conditions empty or absent
        let empty = VIEW.replace("temperature : -40.000000;\n\t\tvoltage : 1.950000;", "");
        assert_eq!(parse(&empty, "operating_point.lib").unwrap().operating_point().unwrap(), point);
        let start = VIEW.find("\t operating_conditions").unwrap();
        let end = start + VIEW[start..].find("}\n").unwrap() + 2;
        let absent = format!("{}{}", &VIEW[..start], &VIEW[end..]);
        assert_eq!(parse(&absent, "operating_point.lib").unwrap().operating_point().unwrap(), point);

        // supplies in mV
        let millivolts = VIEW
            .replace("\"1V\"", "\"1mV\"")
            .replace("\"VCCD\",1.950000", "\"VCCD\",1950")
            .replace("\"VDDIO\",5.500000", "\"VDDIO\",5500")
            .replace("voltage : 1.950000", "voltage : 1950");
        assert_eq!(parse(&millivolts, "operating_point.lib").unwrap().operating_point().unwrap(), point);
    }

    #[test]
    fn operating_point_missing_or_garbled_fails() {
        for (from, to, needle, expected) in [
            ("\tnom_temperature : -40.000000;\n", "", "library (", "no nom_temperature"),
            ("voltage_map(\"VCCD\",1.950000);", "", "library (", "voltage_map has no VCCD"),
            ("voltage_map(\"VDDIO\",5.500000);", "", "library (", "voltage_map has no VDDIO"),
            ("nom_temperature : -40.000000", "nom_temperature : cold", "nom_temperature", "\"cold\" is not a number"),
            ("voltage_map(\"VCCD\",1.950000)", "voltage_map(\"VCCD\" 1.950000)", "\"VCCD\"", "expected , or )"),
            ("voltage_map(\"VDDIO\",5.500000)", "voltage_map(\"VDDIO\",5.5V)", "\"VDDIO\"", "voltage_map is not (NAME, volts)"),
            ("voltage_map(\"VSS\",0.000000)", "voltage_map(\"VDDIO\",3.300000)", "\"VDDIO\"", "VDDIO twice"),
            ("temperature : -40.000000;\n\t\tvoltage", "temperature : 25.000000;\n\t\tvoltage", "\ttemperature", "operating_conditions lie at 25 C"),
            ("voltage : 1.950000", "voltage : 1.800000", "\tvoltage :", "operating_conditions lie at 1.8 V"),
        ] {
            assert!(VIEW.contains(from), "{from}");
            let message = match parse(&VIEW.replace(from, to), "operating_point.lib") {
                Err(error) => error.to_string(),
                Ok(library) => library.operating_point().unwrap_err().to_string(),
            };
            assert!(message.starts_with(&format!("operating_point.lib, line {}: ", line_of(VIEW, needle, 0))), "{expected}: {message}");
            assert!(message.contains(expected), "{expected}: {message}");
        }
        assert!(parse("", "operating_point.lib").is_err());
    }

    #[test]
    fn kit_typical_view() {
        let path = crate::config::expand("$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib");
        let library = read(Path::new(&path)).unwrap();
        assert_eq!(library.pad_capacitance, 1.117215e-12);
        assert_eq!(library.time_unit, 1e-9);
        let thresholds = &library.thresholds;
        assert_eq!([thresholds.input_rise, thresholds.input_fall, thresholds.output_rise, thresholds.output_fall], [0.5; 4]);
        assert_eq!([thresholds.slew_lower_rise, thresholds.slew_lower_fall, thresholds.slew_upper_rise, thresholds.slew_upper_fall], [0.2, 0.2, 0.8, 0.8]);
        assert_eq!(thresholds.slew_derate, 1.0);
        assert_eq!(library.operating_point().unwrap(), OperatingPoint { temperature: 25.0, vccd: 1.8, vddio: 3.3 });

        // gpio_strong
        let strong = library.out_to_pad([true, true, false], false).unwrap();
        assert_eq!(strong.cell_rise.lookup(0.01e-9, 1.12721e-12).unwrap(), 3.0909335e-9);
        assert_eq!(strong.cell_rise.index_2.len(), 7);
        assert_eq!(strong.cell_rise.index_2[6], 551.117e-12);

        // open drain
        let message = library.out_to_pad([true, false, false], false).unwrap_err().to_string();
        assert!(message.contains("no combinational OUT to PAD arc for DM=100 SLOW=0") && message.contains(&path), "{message}");
    }
}
