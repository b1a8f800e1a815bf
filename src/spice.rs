// SPICE netlist reader
use std::cmp::Ordering;
use std::collections::BTreeSet;
use std::fmt;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

// Longest mantissa kept exactly, in significant digits
const DIGITS: usize = 30;

// Exact decimal value: mantissa times ten to the exponent
#[derive(Debug, Clone, Copy)]
pub struct Decimal {
    mantissa: i128,
    exponent: i32,
}

impl Decimal {
    pub const fn new(mantissa: i128, exponent: i32) -> Decimal {
        Decimal { mantissa, exponent }
    }

    pub fn is_positive(self) -> bool {
        self.mantissa > 0
    }

    pub fn abs(self) -> Decimal {
        Decimal::new(self.mantissa.abs(), self.exponent)
    }

    pub fn to_f64(self) -> f64 {
        self.mantissa as f64 * 10f64.powi(self.exponent)
    }

    // Value in units of ten to the power given, 1e-6 for um
    pub fn in_units(self, power: i32) -> Decimal {
        Decimal::new(self.mantissa, self.exponent - power)
    }

    pub fn checked_mul(self, other: Decimal) -> Option<Decimal> {
        Some(Decimal::new(
            self.mantissa.checked_mul(other.mantissa)?,
            self.exponent.checked_add(other.exponent)?,
        ))
    }

    pub fn checked_sub(self, other: Decimal) -> Option<Decimal> {
        let (a, b, exponent) = align(self, other)?;
        Some(Decimal::new(a.checked_sub(b)?, exponent))
    }

    // Relative difference from a reference, as a fraction, for printing only
    pub fn relative_to(self, reference: Decimal) -> f64 {
        (self.to_f64() - reference.to_f64()) / reference.to_f64()
    }

    fn normalized(self) -> Decimal {
        let mut value = self;
        if value.mantissa == 0 {
            return Decimal::new(0, 0);
        }
        while value.mantissa % 10 == 0 {
            value.mantissa /= 10;
            value.exponent += 1;
        }
        value
    }
}

// Bring two values to their smaller exponent, or None on overflow
fn align(a: Decimal, b: Decimal) -> Option<(i128, i128, i32)> {
    let exponent = a.exponent.min(b.exponent);
    let scale = |value: Decimal| {
        let shift = u32::try_from(value.exponent.checked_sub(exponent)?).ok()?;
        value.mantissa.checked_mul(10i128.checked_pow(shift)?)
    };
    Some((scale(a)?, scale(b)?, exponent))
}

// True when |value - reference| <= limit * reference
pub fn within(reference: Decimal, value: Decimal, limit: Decimal) -> bool {
    let Some(bound) = limit.checked_mul(reference) else {
        return false;
    };
    // An overflow here means the two values lie orders of magnitude apart
    match value.checked_sub(reference) {
        Some(difference) => difference.abs() <= bound,
        None => false,
    }
}

impl PartialEq for Decimal {
    fn eq(&self, other: &Decimal) -> bool {
        self.cmp(other) == Ordering::Equal
    }
}

impl Eq for Decimal {}

impl PartialOrd for Decimal {
    fn partial_cmp(&self, other: &Decimal) -> Option<Ordering> {
        Some(self.cmp(other))
    }
}

impl Ord for Decimal {
    fn cmp(&self, other: &Decimal) -> Ordering {
        match align(*self, *other) {
            Some((a, b, _)) => a.cmp(&b),
            None => self.to_f64().total_cmp(&other.to_f64()),
        }
    }
}

impl fmt::Display for Decimal {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let value = self.normalized();
        let sign = if value.mantissa < 0 { "-" } else { "" };
        let digits = value.mantissa.unsigned_abs().to_string();
        if value.exponent >= 0 {
            let zeros = "0".repeat(value.exponent as usize);
            return write!(f, "{sign}{digits}{zeros}");
        }
        let fraction = value.exponent.unsigned_abs() as usize;
        if digits.len() > fraction {
            let (whole, part) = digits.split_at(digits.len() - fraction);
            write!(f, "{sign}{whole}.{part}")
        } else {
            let zeros = "0".repeat(fraction - digits.len());
            write!(f, "{sign}0.{zeros}{digits}")
        }
    }
}

// Parse a SPICE number such as 20u, 0.5u, 1e-6, 1meg or 3
//
// Unit letters after the scale factor (20um) are refused rather than ignored, so that a
// garbled value cannot pass as a number.
pub fn parse_number(text: &str) -> Option<Decimal> {
    let bytes = text.as_bytes();
    let mut at = 0;
    let negative = match bytes.first() {
        Some(b'-') => {
            at += 1;
            true
        }
        Some(b'+') => {
            at += 1;
            false
        }
        _ => false,
    };

    // Collect the mantissa digits
    let mut mantissa: i128 = 0;
    let mut exponent: i32 = 0;
    let mut digits = 0;
    let mut significant = 0;
    let mut point = false;
    while at < bytes.len() {
        let byte = bytes[at];
        if byte.is_ascii_digit() {
            digits += 1;
            if mantissa != 0 || byte != b'0' {
                significant += 1;
                if significant > DIGITS {
                    return None;
                }
            }
            mantissa = mantissa * 10 + i128::from(byte - b'0');
            if point {
                exponent -= 1;
            }
        } else if byte == b'.' && !point {
            point = true;
        } else {
            break;
        }
        at += 1;
    }
    if digits == 0 {
        return None;
    }

    // Read an exponent
    if at < bytes.len() && (bytes[at] == b'e' || bytes[at] == b'E') {
        at += 1;
        let start = at;
        if at < bytes.len() && (bytes[at] == b'-' || bytes[at] == b'+') {
            at += 1;
        }
        let digits_start = at;
        while at < bytes.len() && bytes[at].is_ascii_digit() {
            at += 1;
        }
        if at == digits_start || at - digits_start > 3 {
            return None;
        }
        exponent += text[start..at].parse::<i32>().ok()?;
    }

    // Apply the scale factor
    let (factor, power) = match text[at..].to_ascii_lowercase().as_str() {
        "" => (1, 0),
        "t" => (1, 12),
        "g" => (1, 9),
        "meg" => (1, 6),
        "k" => (1, 3),
        "mil" => (254, -7),
        "m" => (1, -3),
        "u" => (1, -6),
        "n" => (1, -9),
        "p" => (1, -12),
        "f" => (1, -15),
        "a" => (1, -18),
        _ => return None,
    };
    let mantissa = mantissa * factor;
    let mantissa = if negative { -mantissa } else { mantissa };
    Some(Decimal::new(mantissa, exponent + power).normalized())
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Instance,
    Resistor,
    Capacitor,
}

#[derive(Debug, Clone)]
pub struct Element {
    pub name: String,
    pub kind: Kind,
    pub nodes: Vec<String>,
    pub model: Option<String>,
    pub value: Option<Decimal>,
    pub params: Vec<(String, String)>,
    pub line: usize,
}

impl Element {
    // Parameter value by its name, in any case
    pub fn param(&self, key: &str) -> Option<&str> {
        self.params
            .iter()
            .find(|(name, _)| name.eq_ignore_ascii_case(key))
            .map(|(_, value)| value.as_str())
    }
}

#[derive(Debug, Clone)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub line: usize,
    pub elements: Vec<Element>,
}

impl Subcircuit {
    // Every net named by a port or an element, folded to lower case
    pub fn nets(&self) -> BTreeSet<String> {
        self.ports
            .iter()
            .chain(self.elements.iter().flat_map(|e| e.nodes.iter()))
            .map(|net| fold(net))
            .collect()
    }
}

#[derive(Debug, Clone)]
pub struct Netlist {
    pub path: PathBuf,
    pub subcircuits: Vec<Subcircuit>,
}

// SPICE names are case-insensitive, so every comparison goes through this
pub fn fold(name: &str) -> String {
    name.to_ascii_lowercase()
}

pub fn read(path: &Path) -> Result<Netlist> {
    let text = std::fs::read_to_string(path).map_err(|source| Error::Read {
        path: path.to_path_buf(),
        source,
    })?;
    parse(&text, path)
}

// Drop an inline comment, which starts at ';' or at a '$' after white space
fn strip_inline_comment(line: &str) -> &str {
    let mut previous = ' ';
    for (index, c) in line.char_indices() {
        if c == ';' || (c == '$' && previous.is_whitespace()) {
            return &line[..index];
        }
        previous = c;
    }
    line
}

// Join "key = value" into "key=value"
fn join_assignments(line: &str) -> String {
    let mut joined = String::with_capacity(line.len());
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        if c == '=' {
            while joined.ends_with(char::is_whitespace) {
                joined.pop();
            }
            joined.push('=');
            while chars.peek().is_some_and(|next| next.is_whitespace()) {
                chars.next();
            }
        } else {
            joined.push(c);
        }
    }
    joined
}

// Physical lines folded into statements, each with its first line number
fn statements(text: &str, path: &Path) -> Result<Vec<(usize, String)>> {
    let mut statements: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = raw.trim();
        if trimmed.starts_with('*') {
            continue;
        }
        let line = strip_inline_comment(trimmed).trim();
        if line.is_empty() {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            let Some((_, statement)) = statements.last_mut() else {
                return Err(Error::Netlist {
                    path: path.to_path_buf(),
                    line: number,
                    message: "continuation line with nothing to continue".into(),
                });
            };
            statement.push(' ');
            statement.push_str(rest);
        } else {
            statements.push((number, line.to_string()));
        }
    }
    Ok(statements)
}

// Split key=value, where "w= b=0" has arrived joined as w=b=0
fn split_param(token: &str) -> std::result::Result<(String, String), String> {
    match token.split_once('=') {
        Some(("", _)) | None => Err(format!("'{token}' has no parameter name")),
        Some((key, value)) if value.is_empty() || value.contains('=') => {
            Err(format!("parameter '{key}=' has no value"))
        }
        Some((key, value)) => Ok((key.to_ascii_lowercase(), value.to_string())),
    }
}

fn parse_element(tokens: &[&str]) -> std::result::Result<Element, String> {
    let name = tokens[0];
    let kind = match name.as_bytes()[0].to_ascii_lowercase() {
        b'x' => Kind::Instance,
        b'r' => Kind::Resistor,
        b'c' => Kind::Capacitor,
        _ => {
            return Err(format!(
                "element '{name}' is of a type this reader does not know (only X, R and C)"
            ))
        }
    };

    // Split positional tokens from parameters
    let mut positional = Vec::new();
    let mut params: Vec<(String, String)> = Vec::new();
    for token in &tokens[1..] {
        if token.eq_ignore_ascii_case("params:") {
            continue;
        }
        if token.contains('=') {
            let (key, value) = split_param(token)?;
            if params.iter().any(|(other, _)| *other == key) {
                return Err(format!("'{name}' gives parameter '{key}' twice"));
            }
            params.push((key, value));
        } else if !params.is_empty() {
            return Err(format!("'{name}' has '{token}' after its parameters"));
        } else {
            positional.push(token.to_string());
        }
    }

    match kind {
        Kind::Instance => {
            let Some(model) = positional.pop() else {
                return Err(format!("instance '{name}' has no model"));
            };
            Ok(Element {
                name: name.to_string(),
                kind,
                nodes: positional,
                model: Some(model),
                value: None,
                params,
                line: 0,
            })
        }
        Kind::Resistor | Kind::Capacitor => {
            if positional.len() != 3 {
                return Err(format!(
                    "'{name}' needs two nodes and a value, not {} fields",
                    positional.len()
                ));
            }
            let value = parse_number(&positional[2])
                .ok_or_else(|| format!("'{name}' has no numeric value ('{}')", positional[2]))?;
            positional.truncate(2);
            Ok(Element {
                name: name.to_string(),
                kind,
                nodes: positional,
                model: None,
                value: Some(value),
                params,
                line: 0,
            })
        }
    }
}

pub fn parse(text: &str, path: &Path) -> Result<Netlist> {
    let fail = |line: usize, message: String| Error::Netlist {
        path: path.to_path_buf(),
        line,
        message,
    };
    let mut subcircuits: Vec<Subcircuit> = Vec::new();
    let mut open: Option<Subcircuit> = None;
    for (line, statement) in statements(text, path)? {
        let statement = join_assignments(&statement);
        let tokens: Vec<&str> = statement.split_whitespace().collect();
        let first = fold(tokens[0]);

        // Control lines
        if first.starts_with('.') {
            match first.as_str() {
                ".subckt" => {
                    if let Some(outer) = &open {
                        return Err(fail(line, format!(".subckt inside .subckt {}", outer.name)));
                    }
                    let Some(name) = tokens.get(1) else {
                        return Err(fail(line, ".subckt has no name".into()));
                    };
                    if let Some(param) = tokens.iter().find(|t| t.contains('=')) {
                        return Err(fail(
                            line,
                            format!(".subckt parameter '{param}' is not supported"),
                        ));
                    }
                    open = Some(Subcircuit {
                        name: name.to_string(),
                        ports: tokens[2..].iter().map(|t| t.to_string()).collect(),
                        line,
                        elements: Vec::new(),
                    });
                }
                ".ends" => {
                    let Some(subcircuit) = open.take() else {
                        return Err(fail(line, ".ends without .subckt".into()));
                    };
                    if let Some(name) = tokens.get(1) {
                        if fold(name) != fold(&subcircuit.name) {
                            return Err(fail(
                                line,
                                format!(".ends {name} closes .subckt {}", subcircuit.name),
                            ));
                        }
                    }
                    subcircuits.push(subcircuit);
                }
                ".end" => break,
                _ => {
                    return Err(fail(
                        line,
                        format!("control line '{}' is not supported", tokens[0]),
                    ))
                }
            }
            continue;
        }

        // Elements
        let Some(subcircuit) = open.as_mut() else {
            return Err(fail(
                line,
                format!("element '{}' lies outside any .subckt", tokens[0]),
            ));
        };
        let mut element = parse_element(&tokens).map_err(|message| fail(line, message))?;
        element.line = line;
        subcircuit.elements.push(element);
    }
    if let Some(subcircuit) = open {
        return Err(fail(
            subcircuit.line,
            format!(".subckt {} has no .ends", subcircuit.name),
        ));
    }
    Ok(Netlist {
        path: path.to_path_buf(),
        subcircuits,
    })
}
