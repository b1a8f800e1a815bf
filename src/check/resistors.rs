// Drawn resistors against the schematic
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::error::{Error, Result};
use crate::kit;
use crate::spice::{self, fold, parse_number, within, Decimal, Element, Kind, Netlist, Subcircuit};

// Kit resistor models, each with pins 1, 2 and bn
fn models() -> impl Iterator<Item = &'static str> {
    kit::DEVICE_MODELS
        .iter()
        .filter(|model| model.kind == kit::CellKind::Resistor)
        .map(|model| model.name)
}

// Largest relative difference of W and of L, 1 %
pub const LIMIT: Decimal = Decimal::new(1, -2);

#[derive(Debug, Clone, PartialEq)]
pub struct Resistor {
    pub name: String,
    pub model: String,
    pub w: Decimal,
    pub l: Decimal,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Verdict {
    Pass,
    Differs { w: bool, l: bool },
    Model,
    NotExtracted,
    NotInSchematic,
}

#[derive(Debug, Clone)]
pub struct Comparison {
    pub ends: [String; 2],
    pub body: String,
    pub schematic: Option<Resistor>,
    pub extracted: Option<Resistor>,
    pub verdict: Verdict,
}

#[derive(Debug, Clone)]
pub struct CellReport {
    pub cell: String,
    pub comparisons: Vec<Comparison>,
}

fn percent(fraction: f64) -> String {
    format!("{:+.3} %", fraction * 100.0)
}

fn limit_text() -> String {
    format!("{} %", LIMIT.in_units(-2))
}

fn describe(resistor: &Option<Resistor>) -> String {
    match resistor {
        Some(r) => format!(
            "{} {} W {} um L {} um",
            r.name,
            r.model,
            r.w.in_units(-6),
            r.l.in_units(-6)
        ),
        None => "none".into(),
    }
}

impl Comparison {
    pub fn passed(&self) -> bool {
        self.verdict == Verdict::Pass
    }

    // Relative differences of W and L, extracted against schematic
    pub fn differences(&self) -> Option<(f64, f64)> {
        let (Some(s), Some(x)) = (&self.schematic, &self.extracted) else {
            return None;
        };
        Some((x.w.relative_to(s.w), x.l.relative_to(s.l)))
    }

    fn name(&self) -> &str {
        self.schematic
            .as_ref()
            .or(self.extracted.as_ref())
            .map(|r| r.name.as_str())
            .unwrap_or("")
    }

    pub fn verdict_text(&self) -> String {
        let limit = limit_text();
        match self.verdict {
            Verdict::Pass => "pass".into(),
            Verdict::Differs { w: true, l: true } => {
                format!("FAIL: W and L differ by more than {limit}")
            }
            Verdict::Differs { w: true, .. } => format!("FAIL: W differs by more than {limit}"),
            Verdict::Differs { .. } => format!("FAIL: L differs by more than {limit}"),
            Verdict::Model => "FAIL: the models differ".into(),
            Verdict::NotExtracted => "FAIL: not in the extracted netlist".into(),
            Verdict::NotInSchematic => "FAIL: not in the schematic".into(),
        }
    }

    pub fn line(&self, cell: &str) -> String {
        let differences = match self.differences() {
            Some((w, l)) => format!("dW {} dL {}", percent(w), percent(l)),
            None => "dW - dL -".into(),
        };
        format!(
            "{cell}  {} {} body {}  schematic {}  extracted {}  {differences}  {}",
            self.ends[0],
            self.ends[1],
            self.body,
            describe(&self.schematic),
            describe(&self.extracted),
            self.verdict_text()
        )
    }
}

impl CellReport {
    pub fn passed(&self) -> bool {
        self.comparisons.iter().all(Comparison::passed)
    }

    pub fn failures(&self) -> usize {
        self.comparisons.iter().filter(|c| !c.passed()).count()
    }

    pub fn lines(&self) -> Vec<String> {
        if self.comparisons.is_empty() {
            return vec![format!(
                "{}  no resistors in the schematic or the extracted netlist  pass",
                self.cell
            )];
        }
        self.comparisons
            .iter()
            .map(|c| c.line(&self.cell))
            .collect()
    }

    // One short phrase for each failing resistor
    pub fn problems(&self) -> Vec<String> {
        self.comparisons
            .iter()
            .filter(|c| !c.passed())
            .map(|c| {
                let detail = c.verdict_text();
                let detail = detail.trim_start_matches("FAIL: ");
                match c.differences() {
                    Some((w, l)) => format!(
                        "{} {} {detail} (dW {}, dL {})",
                        self.cell,
                        c.name(),
                        percent(w),
                        percent(l)
                    ),
                    None => format!("{} {} {detail}", self.cell, c.name()),
                }
            })
            .collect()
    }
}

fn netlist_error(netlist: &Netlist, element: &Element, message: String) -> Error {
    Error::Netlist {
        path: netlist.path.clone(),
        line: element.line,
        message,
    }
}

// The one .subckt of a cell's netlist file
fn cell_subcircuit<'a>(netlist: &'a Netlist, cell: &str) -> Result<&'a Subcircuit> {
    match netlist.subcircuits.as_slice() {
        [] => Err(Error::NetlistFile {
            path: netlist.path.clone(),
            message: format!("it holds no .subckt (expected {cell})"),
        }),
        [only] if fold(&only.name) == fold(cell) => Ok(only),
        [only] => Err(Error::Netlist {
            path: netlist.path.clone(),
            line: only.line,
            message: format!(".subckt {} does not match cell {cell}", only.name),
        }),
        [_, second, ..] => Err(Error::Netlist {
            path: netlist.path.clone(),
            line: second.line,
            message: format!(
                "second .subckt {}; the check reads one flat .subckt per file",
                second.name
            ),
        }),
    }
}

// A kit resistor instance with its sizes, or None for any other element
fn resistor(netlist: &Netlist, element: &Element) -> Result<Option<Resistor>> {
    if element.kind != Kind::Instance {
        return Ok(None);
    }
    let model = element.model.clone().unwrap_or_default();
    if !models().any(|name| name.eq_ignore_ascii_case(&model)) {
        return Ok(None);
    }
    let fail = |message: String| netlist_error(netlist, element, message);
    if element.nodes.len() != 3 {
        return Err(fail(format!(
            "{} ({model}) needs three nodes (1 2 bn), not {}",
            element.name,
            element.nodes.len()
        )));
    }
    let size = |key: &str| -> Result<Decimal> {
        let text = element
            .param(key)
            .ok_or_else(|| fail(format!("{} ({model}) has no {key}=", element.name)))?;
        let value = parse_number(text).ok_or_else(|| {
            fail(format!(
                "{} has {key}={text}, which is not a number",
                element.name
            ))
        })?;
        if !value.is_positive() {
            return Err(fail(format!(
                "{} has {key}={text}, which is not positive",
                element.name
            )));
        }
        Ok(value)
    };
    let w = size("w")?;
    let l = size("l")?;
    Ok(Some(Resistor {
        name: element.name.clone(),
        model,
        w,
        l,
    }))
}

fn root(parent: &BTreeMap<String, String>, node: &str) -> String {
    let mut current = node.to_string();
    while let Some(next) = parent.get(&current) {
        if *next == current {
            break;
        }
        current = next.clone();
    }
    current
}

// Map every extracted node to the net it belongs to
//
// Magic splits a net into pieces joined by wire resistors. Every R element joins its two
// nodes, except one that ties a node to ground 0 (Rfloat), and each group takes the name of
// its one schematic net. A group holding two schematic nets is refused, not guessed at.
fn join_nets(
    netlist: &Netlist,
    circuit: &Subcircuit,
    spelling: &mut BTreeMap<String, String>,
) -> Result<BTreeMap<String, String>> {
    let schematic_nets: BTreeSet<String> = spelling.keys().cloned().collect();
    let mut parent: BTreeMap<String, String> = BTreeMap::new();
    let mut original: BTreeMap<String, String> = BTreeMap::new();
    for net in circuit
        .ports
        .iter()
        .chain(circuit.elements.iter().flat_map(|e| e.nodes.iter()))
    {
        let key = fold(net);
        original.entry(key.clone()).or_insert_with(|| net.clone());
        parent.entry(key.clone()).or_insert(key);
    }

    // Join the pieces through wire resistors
    for element in circuit.elements.iter().filter(|e| e.kind == Kind::Resistor) {
        let a = fold(&element.nodes[0]);
        let b = fold(&element.nodes[1]);
        if a == "0" || b == "0" {
            continue;
        }
        let (root_a, root_b) = (root(&parent, &a), root(&parent, &b));
        if root_a != root_b {
            let (low, high) = if root_a < root_b {
                (root_a, root_b)
            } else {
                (root_b, root_a)
            };
            parent.insert(high, low);
        }
    }

    // Name each group by its schematic net
    let mut groups: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for node in parent.keys() {
        groups
            .entry(root(&parent, node))
            .or_default()
            .push(node.clone());
    }
    let mut names = BTreeMap::new();
    for (group_root, nodes) in groups {
        let known: Vec<&String> = nodes
            .iter()
            .filter(|node| schematic_nets.contains(*node))
            .collect();
        let name = match known.as_slice() {
            [] => {
                spelling.insert(group_root.clone(), original[&group_root].clone());
                group_root.clone()
            }
            [one] => (*one).clone(),
            [first, second, ..] => {
                return Err(Error::NetlistFile {
                    path: netlist.path.clone(),
                    message: format!(
                        "wire resistors join schematic nets {} and {} into one net",
                        spelling[*first], spelling[*second]
                    ),
                })
            }
        };
        for node in nodes {
            names.insert(node, name.clone());
        }
    }
    Ok(names)
}

// Unordered ends and the body net, folded
type Terminals = (String, String, String);

fn terminals(first: String, second: String, body: String) -> Terminals {
    if first <= second {
        (first, second, body)
    } else {
        (second, first, body)
    }
}

fn judge(schematic: &Option<Resistor>, extracted: &Option<Resistor>) -> Verdict {
    match (schematic, extracted) {
        (Some(s), Some(x)) => {
            if fold(&s.model) != fold(&x.model) {
                return Verdict::Model;
            }
            let w = !within(s.w, x.w, LIMIT);
            let l = !within(s.l, x.l, LIMIT);
            if w || l {
                Verdict::Differs { w, l }
            } else {
                Verdict::Pass
            }
        }
        (Some(_), None) => Verdict::NotExtracted,
        _ => Verdict::NotInSchematic,
    }
}

fn size_order(a: &Resistor, b: &Resistor) -> std::cmp::Ordering {
    (a.w, a.l, fold(&a.model)).cmp(&(b.w, b.l, fold(&b.model)))
}

// Compare the resistors of one cell's schematic and extracted netlists
pub fn compare(cell: &str, schematic: &Netlist, extracted: &Netlist) -> Result<CellReport> {
    let schematic_circuit = cell_subcircuit(schematic, cell)?;
    let extracted_circuit = cell_subcircuit(extracted, cell)?;

    // Spell nets as the schematic does
    let mut spelling: BTreeMap<String, String> = BTreeMap::new();
    for net in schematic_circuit.ports.iter().chain(
        schematic_circuit
            .elements
            .iter()
            .flat_map(|e| e.nodes.iter()),
    ) {
        spelling.entry(fold(net)).or_insert_with(|| net.clone());
    }

    // Collect schematic resistors
    let mut groups: BTreeMap<Terminals, (Vec<Resistor>, Vec<Resistor>)> = BTreeMap::new();
    for element in &schematic_circuit.elements {
        if element.kind == Kind::Resistor {
            return Err(netlist_error(
                schematic,
                element,
                format!(
                    "{} is an R element; a schematic resistor must be an instance of {}",
                    element.name,
                    models().collect::<Vec<_>>().join(", ")
                ),
            ));
        }
        if let Some(found) = resistor(schematic, element)? {
            let nodes: Vec<String> = element.nodes.iter().map(|n| fold(n)).collect();
            let key = terminals(nodes[0].clone(), nodes[1].clone(), nodes[2].clone());
            groups.entry(key).or_default().0.push(found);
        }
    }

    // Collect extracted resistors on joined nets
    let nets = join_nets(extracted, extracted_circuit, &mut spelling)?;
    for element in &extracted_circuit.elements {
        if let Some(found) = resistor(extracted, element)? {
            let nodes: Vec<String> = element
                .nodes
                .iter()
                .map(|n| nets[&fold(n)].clone())
                .collect();
            let key = terminals(nodes[0].clone(), nodes[1].clone(), nodes[2].clone());
            groups.entry(key).or_default().1.push(found);
        }
    }

    // Pair resistors on the same nets in order of size
    let mut comparisons = Vec::new();
    for ((first, second, body), (mut drawn, mut built)) in groups {
        drawn.sort_by(size_order);
        built.sort_by(size_order);
        for index in 0..drawn.len().max(built.len()) {
            let schematic = drawn.get(index).cloned();
            let extracted = built.get(index).cloned();
            let verdict = judge(&schematic, &extracted);
            comparisons.push(Comparison {
                ends: [spelling[&first].clone(), spelling[&second].clone()],
                body: spelling[&body].clone(),
                schematic,
                extracted,
                verdict,
            });
        }
    }
    Ok(CellReport {
        cell: cell.to_string(),
        comparisons,
    })
}

pub fn check_cell(cell: &str, schematic: &Path, extracted: &Path) -> Result<CellReport> {
    let schematic = spice::read(schematic)?;
    let extracted = spice::read(extracted)?;
    compare(cell, &schematic, &extracted)
}

fn count(number: usize, noun: &str) -> String {
    if number == 1 {
        format!("1 {noun}")
    } else {
        format!("{number} {noun}s")
    }
}

// Check each cell, print one line per resistor and a summary, and fail on any mismatch
pub fn run(cells: &[String], build: &Path, extracted: &Path) -> Result<()> {
    let mut total = 0;
    let mut problems = Vec::new();
    for cell in cells {
        let schematic_path = build.join(cell).join(format!("{cell}.spice"));
        let extracted_path = extracted.join(format!("{cell}.spice"));
        let report = check_cell(cell, &schematic_path, &extracted_path)?;
        for line in report.lines() {
            println!("resistors: {line}");
        }
        total += report.comparisons.len();
        problems.extend(report.problems());
    }
    let scope = format!(
        "{} in {}",
        count(total, "resistor"),
        count(cells.len(), "cell")
    );
    if problems.is_empty() {
        println!(
            "resistors: PASS, {scope} within {} of the schematic",
            limit_text()
        );
        Ok(())
    } else {
        println!("resistors: FAIL, {} of {scope}", problems.len());
        Err(Error::Check(format!(
            "resistor check failed: {}",
            problems.join("; ")
        )))
    }
}
