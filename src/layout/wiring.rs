// Wire resistance of a routed net
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use super::devices::DeviceCell;
use super::{Layout, Rect};
use crate::circuit::device_cell_name;
use crate::design::Cell;
use crate::error::{Error, Result};
use crate::kit::{GdsLayer, Sheet, METAL2, METAL3, SHEET_MAX, SHEET_MIN, SHEET_TARGET, VIA2};

// Positions closer than this along a wire share one node, in nm
const SAME_POINT: f64 = 0.5;

// Cuts closer than the array spacing belong to one block
const BLOCK_GAP: i64 = VIA2.space_array + 1;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Level {
    Metal2,
    Metal3,
}

impl Level {
    pub fn from_layer(layer: GdsLayer) -> Option<Level> {
        if layer == METAL2.drawing {
            Some(Level::Metal2)
        } else if layer == METAL3.drawing {
            Some(Level::Metal3)
        } else {
            None
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Level::Metal2 => METAL2.name,
            Level::Metal3 => METAL3.name,
        }
    }

    fn sheet(&self, sheet: &Sheet) -> f64 {
        match self {
            Level::Metal2 => sheet.metal2,
            Level::Metal3 => sheet.metal3,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Wire {
    pub level: Level,
    pub rect: Rect,
}

impl Wire {
    // Wires conduct along their long side
    fn along_x(&self) -> bool {
        self.rect.width() >= self.rect.height()
    }

    fn position(&self, point: (f64, f64)) -> f64 {
        if self.along_x() {
            point.0
        } else {
            point.1
        }
    }

    fn cross_width(&self) -> f64 {
        self.rect.width().min(self.rect.height()) as f64
    }

    fn holds(&self, point: (f64, f64)) -> bool {
        let rect = &self.rect;
        point.0 >= rect.x0 as f64
            && point.0 <= rect.x1 as f64
            && point.1 >= rect.y0 as f64
            && point.1 <= rect.y1 as f64
    }
}

// A device terminal or port pin, fed evenly at the middle of each tap and read as their mean
#[derive(Debug, Clone, PartialEq)]
pub struct Terminal {
    pub name: String,
    pub kind: String,
    pub level: Level,
    pub taps: Vec<Rect>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    pub wires: Vec<Wire>,
    pub cuts: Vec<Rect>,
    pub terminals: Vec<Terminal>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub metal2: usize,
    pub metal3: usize,
    pub cuts: usize,
    pub centre: (f64, f64),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub terminal: String,
    pub kind: String,
    pub alone: f64,
    pub shared: f64,
}

#[derive(Debug, Clone)]
pub struct Network {
    net: String,
    nodes: usize,
    resistors: Vec<(usize, usize, f64)>,
    names: Vec<String>,
    taps: BTreeMap<String, Vec<usize>>,
    kinds: BTreeMap<String, String>,
}

fn centre(rect: &Rect) -> (f64, f64) {
    (
        (rect.x0 + rect.x1) as f64 / 2.0,
        (rect.y0 + rect.y1) as f64 / 2.0,
    )
}

// Closed overlap of two rectangles, so abutting wires join
fn contact(a: &Rect, b: &Rect) -> Option<(f64, f64)> {
    let x0 = a.x0.max(b.x0);
    let x1 = a.x1.min(b.x1);
    let y0 = a.y0.max(b.y0);
    let y1 = a.y1.min(b.y1);
    let edge = x0 <= x1 && y0 <= y1 && (x0 < x1 || y0 < y1);
    edge.then(|| ((x0 + x1) as f64 / 2.0, (y0 + y1) as f64 / 2.0))
}

fn find(parent: &mut [usize], mut node: usize) -> usize {
    while parent[node] != node {
        parent[node] = parent[parent[node]];
        node = parent[node];
    }
    node
}

fn join(parent: &mut [usize], a: usize, b: usize) {
    let (a, b) = (find(parent, a), find(parent, b));
    if a != b {
        parent[a.max(b)] = a.min(b);
    }
}

impl Net {
    // Collect one net's routing, device access bars and port pins
    pub fn from_layout(
        layout: &Layout,
        cell: &Cell,
        cells: &BTreeMap<String, DeviceCell>,
        net: &str,
    ) -> Result<Net> {
        let fail = |message: String| Error::Layout(format!("wiring of '{}': {message}", cell.name));
        if !cell.nets().iter().any(|name| name == net) {
            return Err(fail(format!(
                "the cell has no net '{net}'; its nets are {}",
                cell.nets().join(", ")
            )));
        }

        // Take the routed shapes
        let mut wires = Vec::new();
        let mut cuts = Vec::new();
        for shape in layout.shapes.iter().filter(|shape| shape.net == net) {
            if shape.layer == VIA2.drawing {
                cuts.push(shape.rect);
            } else if let Some(level) = Level::from_layer(shape.layer) {
                wires.push(Wire {
                    level,
                    rect: shape.rect,
                });
            } else {
                return Err(fail(format!(
                    "net '{net}' has a shape on layer {:?}, which the model does not read",
                    shape.layer
                )));
            }
        }

        // Move each terminal's access bars by its placement
        let mut terminals = Vec::new();
        for device in &cell.devices {
            for pin in device.pin_order() {
                if device.pins[*pin] != net {
                    continue;
                }
                let placement = layout
                    .placements
                    .iter()
                    .find(|placement| placement.instance == device.name)
                    .ok_or_else(|| fail(format!("instance '{}' is not placed", device.name)))?;
                let drawn = cells.get(&device_cell_name(device)).ok_or_else(|| {
                    fail(format!(
                        "device cell of instance '{}' is missing",
                        device.name
                    ))
                })?;
                let (dx, dy) = placement.origin;
                let taps: Vec<Rect> = drawn
                    .access(pin)
                    .iter()
                    .map(|rect| rect.translate(dx, dy))
                    .collect();
                if taps.is_empty() {
                    return Err(fail(format!(
                        "terminal {}.{pin} has no {} access bar",
                        device.name, METAL2.name
                    )));
                }
                wires.extend(taps.iter().map(|rect| Wire {
                    level: Level::Metal2,
                    rect: *rect,
                }));
                terminals.push(Terminal {
                    name: format!("{}.{pin}", device.name),
                    kind: format!("{}.{pin}", device.model),
                    level: Level::Metal2,
                    taps,
                });
            }
        }

        // Add the port pin
        for pin in layout.pins.iter().filter(|pin| pin.net == net) {
            let level = Level::from_layer(pin.metal.drawing)
                .ok_or_else(|| fail(format!("pin of port '{net}' is on {}", pin.metal.name)))?;
            terminals.push(Terminal {
                name: net.to_string(),
                kind: "pin".to_string(),
                level,
                taps: vec![pin.rect],
            });
        }
        if terminals.len() < 2 {
            return Err(fail(format!("net '{net}' has fewer than two terminals")));
        }
        Ok(Net {
            name: net.to_string(),
            wires,
            cuts,
            terminals,
        })
    }

    fn terminal(&self, name: &str) -> Result<&Terminal> {
        self.terminals
            .iter()
            .find(|terminal| terminal.name == name)
            .ok_or_else(|| {
                let names: Vec<&str> = self.terminals.iter().map(|t| t.name.as_str()).collect();
                Error::Invalid(format!(
                    "net '{}' has no terminal '{name}'; its terminals are {}",
                    self.name,
                    names.join(", ")
                ))
            })
    }

    // Group the Via2 cuts into blocks between one Metal2 and one Metal3 wire
    pub fn blocks(&self) -> Result<Vec<Block>> {
        let fail = |message: String| Error::Invalid(format!("net '{}': {message}", self.name));
        let landing = |cut: &Rect, level: Level| {
            let point = centre(cut);
            self.wires
                .iter()
                .position(|wire| wire.level == level && wire.holds(point))
                .ok_or_else(|| {
                    fail(format!(
                        "the {} cut at ({}, {}) nm lands on no {} of the net",
                        VIA2.name,
                        cut.x0,
                        cut.y0,
                        level.name()
                    ))
                })
        };
        let mut pairs = Vec::with_capacity(self.cuts.len());
        for cut in &self.cuts {
            pairs.push((landing(cut, Level::Metal2)?, landing(cut, Level::Metal3)?));
        }

        // Join neighbouring cuts of one pair
        let mut parent: Vec<usize> = (0..self.cuts.len()).collect();
        for i in 0..self.cuts.len() {
            for j in i + 1..self.cuts.len() {
                if pairs[i] == pairs[j] && self.cuts[i].near(&self.cuts[j], BLOCK_GAP) {
                    join(&mut parent, i, j);
                }
            }
        }
        let mut groups: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
        for i in 0..self.cuts.len() {
            let root = find(&mut parent, i);
            groups.entry(root).or_default().push(i);
        }
        Ok(groups
            .values()
            .map(|members| {
                let count = members.len() as f64;
                let (sum_x, sum_y) = members.iter().fold((0.0, 0.0), |(x, y), i| {
                    let (cx, cy) = centre(&self.cuts[*i]);
                    (x + cx, y + cy)
                });
                Block {
                    metal2: pairs[members[0]].0,
                    metal3: pairs[members[0]].1,
                    cuts: members.len(),
                    centre: (sum_x / count, sum_y / count),
                }
            })
            .collect())
    }

    // Resistor network at one set of sheet and via values
    pub fn network(&self, sheet: &Sheet) -> Result<Network> {
        let fail = |message: String| Error::Invalid(format!("net '{}': {message}", self.name));
        if !(sheet.metal2 > 0.0 && sheet.metal3 > 0.0 && sheet.via2 > 0.0) {
            return Err(fail(format!(
                "sheet and via resistance of '{}' must be positive",
                sheet.name
            )));
        }
        let mut points: Vec<Vec<f64>> = vec![Vec::new(); self.wires.len()];
        let mut links: Vec<(usize, f64, usize, f64, f64)> = Vec::new();
        let mut joins: Vec<(usize, f64, usize, f64)> = Vec::new();

        // Link each Via2 block across its two wires
        for block in self.blocks()? {
            let low = self.wires[block.metal2].position(block.centre);
            let high = self.wires[block.metal3].position(block.centre);
            points[block.metal2].push(low);
            points[block.metal3].push(high);
            links.push((
                block.metal2,
                low,
                block.metal3,
                high,
                sheet.via2 / block.cuts as f64,
            ));
        }

        // Join wires of one level where they touch
        for i in 0..self.wires.len() {
            for j in i + 1..self.wires.len() {
                if self.wires[i].level != self.wires[j].level {
                    continue;
                }
                if let Some(point) = contact(&self.wires[i].rect, &self.wires[j].rect) {
                    let a = self.wires[i].position(point);
                    let b = self.wires[j].position(point);
                    points[i].push(a);
                    points[j].push(b);
                    joins.push((i, a, j, b));
                }
            }
        }

        // Put each terminal tap on every wire under its middle
        let mut tap_points: Vec<(String, Vec<(usize, f64)>)> = Vec::new();
        for terminal in &self.terminals {
            for tap in &terminal.taps {
                let point = centre(tap);
                let under: Vec<(usize, f64)> = self
                    .wires
                    .iter()
                    .enumerate()
                    .filter(|(_, wire)| wire.level == terminal.level && wire.holds(point))
                    .map(|(i, wire)| (i, wire.position(point)))
                    .collect();
                if under.is_empty() {
                    return Err(fail(format!(
                        "the middle of terminal {} lies on no {} of the net",
                        terminal.name,
                        terminal.level.name()
                    )));
                }
                for (i, position) in &under {
                    points[*i].push(*position);
                }
                tap_points.push((terminal.name.clone(), under));
            }
        }

        // Number the nodes along each wire and join them by segments
        let mut resistors = Vec::new();
        let mut first_node = Vec::with_capacity(self.wires.len());
        let mut nodes = 0;
        for (i, wire) in self.wires.iter().enumerate() {
            let list = &mut points[i];
            list.sort_by(f64::total_cmp);
            list.dedup_by(|a, b| (*a - *b).abs() < SAME_POINT);
            first_node.push(nodes);
            let per_nm = wire.level.sheet(sheet) / wire.cross_width();
            for k in 1..list.len() {
                resistors.push((nodes + k - 1, nodes + k, per_nm * (list[k] - list[k - 1])));
            }
            nodes += list.len();
        }
        let node_at = |wire: usize, position: f64| {
            let index = points[wire]
                .iter()
                .position(|p| (p - position).abs() < SAME_POINT)
                .unwrap();
            first_node[wire] + index
        };

        // Merge joined nodes
        let mut parent: Vec<usize> = (0..nodes).collect();
        for (i, a, j, b) in &joins {
            join(&mut parent, node_at(*i, *a), node_at(*j, *b));
        }
        for (_, under) in &tap_points {
            for (i, position) in &under[1..] {
                join(
                    &mut parent,
                    node_at(under[0].0, under[0].1),
                    node_at(*i, *position),
                );
            }
        }
        let mut number = BTreeMap::new();
        let mut merged = vec![0; nodes];
        for node in 0..nodes {
            let root = find(&mut parent, node);
            let next = number.len();
            merged[node] = *number.entry(root).or_insert(next);
        }
        let mut network = Network {
            net: self.name.clone(),
            nodes: number.len(),
            resistors: Vec::new(),
            names: Vec::new(),
            taps: BTreeMap::new(),
            kinds: self
                .terminals
                .iter()
                .map(|t| (t.name.clone(), t.kind.clone()))
                .collect(),
        };
        for (a, b, value) in resistors {
            network.resistors.push((merged[a], merged[b], value));
        }
        for (i, a, j, b, value) in links {
            network
                .resistors
                .push((merged[node_at(i, a)], merged[node_at(j, b)], value));
        }
        for (name, under) in tap_points {
            let node = merged[node_at(under[0].0, under[0].1)];
            if !network.names.contains(&name) {
                network.names.push(name.clone());
            }
            network.taps.entry(name).or_default().push(node);
        }
        Ok(network)
    }

    // Figures of every other terminal against one reference terminal
    pub fn against(&self, reference: &str, sheet: &Sheet) -> Result<Vec<Figure>> {
        self.terminal(reference)?;
        self.network(sheet)?.against(reference)
    }

    pub fn resistance(&self, from: &str, to: &str, sheet: &Sheet) -> Result<f64> {
        self.terminal(from)?;
        let figures = self.against(to, sheet)?;
        figures
            .iter()
            .find(|figure| figure.terminal == from)
            .map(|figure| figure.alone)
            .ok_or_else(|| Error::Invalid(format!("{from} and {to} are one terminal")))
    }
}

impl Network {
    // Voltage of each terminal over the total current, for every set of terminals fed at once
    fn solve(&self, reference: &str, feeds: &[Vec<String>]) -> Result<Vec<BTreeMap<String, f64>>> {
        let ground: BTreeSet<usize> = self.taps[reference].iter().copied().collect();

        // Keep the part of the net that reaches the reference
        let mut parent: Vec<usize> = (0..self.nodes).collect();
        for (a, b, _) in &self.resistors {
            join(&mut parent, *a, *b);
        }
        for node in &ground {
            join(&mut parent, *node, *ground.first().unwrap());
        }
        let root = find(&mut parent, *ground.first().unwrap());
        for names in feeds {
            for name in names {
                if self.taps[name]
                    .iter()
                    .any(|node| find(&mut parent, *node) != root)
                {
                    return Err(Error::Invalid(format!(
                        "net '{}' does not connect {name} to {reference}",
                        self.net
                    )));
                }
            }
        }
        let mut index = vec![usize::MAX; self.nodes];
        let mut size = 0;
        for node in 0..self.nodes {
            if !ground.contains(&node) && find(&mut parent, node) == root {
                index[node] = size;
                size += 1;
            }
        }

        // Stamp the conductances and the feeds
        let columns = feeds.len();
        let mut matrix = vec![0.0; size * size];
        let mut right = vec![0.0; size * columns];
        for (a, b, value) in &self.resistors {
            let conductance = 1.0 / value;
            let (ia, ib) = (index[*a], index[*b]);
            if ia != usize::MAX {
                matrix[ia * size + ia] += conductance;
            }
            if ib != usize::MAX {
                matrix[ib * size + ib] += conductance;
            }
            if ia != usize::MAX && ib != usize::MAX {
                matrix[ia * size + ib] -= conductance;
                matrix[ib * size + ia] -= conductance;
            }
        }
        for (column, names) in feeds.iter().enumerate() {
            let share = 1.0 / names.len() as f64;
            for name in names {
                let taps = &self.taps[name];
                for node in taps {
                    if index[*node] != usize::MAX {
                        right[index[*node] * columns + column] += share / taps.len() as f64;
                    }
                }
            }
        }
        let voltages = eliminate(&mut matrix, &mut right, size, columns).ok_or_else(|| {
            Error::Invalid(format!("net '{}' gives a singular network", self.net))
        })?;

        // Read each terminal as the mean of its taps
        let mut results = Vec::with_capacity(columns);
        for column in 0..columns {
            let mut read = BTreeMap::new();
            for (name, taps) in &self.taps {
                let mut sum = 0.0;
                for node in taps {
                    if index[*node] != usize::MAX {
                        sum += voltages[index[*node] * columns + column];
                    }
                }
                read.insert(name.clone(), sum / taps.len() as f64);
            }
            results.push(read);
        }
        Ok(results)
    }

    pub fn against(&self, reference: &str) -> Result<Vec<Figure>> {
        if !self.taps.contains_key(reference) {
            return Err(Error::Invalid(format!(
                "net '{}' has no terminal '{reference}'",
                self.net
            )));
        }
        let others: Vec<String> = self
            .names
            .iter()
            .filter(|name| *name != reference)
            .cloned()
            .collect();
        let mut groups: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for name in &others {
            groups
                .entry(self.kinds[name].clone())
                .or_default()
                .push(name.clone());
        }
        let mut feeds: Vec<Vec<String>> = others.iter().map(|name| vec![name.clone()]).collect();
        let group_start = feeds.len();
        feeds.extend(groups.values().cloned());
        let results = self.solve(reference, &feeds)?;

        let group_names: Vec<&String> = groups.keys().collect();
        Ok(others
            .iter()
            .enumerate()
            .map(|(i, name)| {
                let kind = &self.kinds[name];
                let g = group_names.iter().position(|k| *k == kind).unwrap();
                Figure {
                    terminal: name.clone(),
                    kind: kind.clone(),
                    alone: results[i][name],
                    shared: results[group_start + g][name],
                }
            })
            .collect())
    }
}

// Gaussian elimination with partial pivoting, several right-hand sides
fn eliminate(
    matrix: &mut [f64],
    right: &mut [f64],
    size: usize,
    columns: usize,
) -> Option<Vec<f64>> {
    let scale = (0..size)
        .map(|i| matrix[i * size + i].abs())
        .fold(0.0, f64::max);
    for k in 0..size {
        let pivot = (k..size)
            .max_by(|a, b| {
                matrix[a * size + k]
                    .abs()
                    .total_cmp(&matrix[b * size + k].abs())
            })
            .unwrap();
        if matrix[pivot * size + k].abs() <= scale * 1e-14 {
            return None;
        }
        if pivot != k {
            for c in 0..size {
                matrix.swap(k * size + c, pivot * size + c);
            }
            for c in 0..columns {
                right.swap(k * columns + c, pivot * columns + c);
            }
        }
        let diagonal = matrix[k * size + k];
        for r in k + 1..size {
            let factor = matrix[r * size + k] / diagonal;
            if factor == 0.0 {
                continue;
            }
            for c in k..size {
                matrix[r * size + c] -= factor * matrix[k * size + c];
            }
            for c in 0..columns {
                right[r * columns + c] -= factor * right[k * columns + c];
            }
        }
    }
    let mut solution = vec![0.0; size * columns];
    for k in (0..size).rev() {
        for c in 0..columns {
            let mut sum = right[k * columns + c];
            for j in k + 1..size {
                sum -= matrix[k * size + j] * solution[j * columns + c];
            }
            solution[k * columns + c] = sum / matrix[k * size + k];
        }
    }
    Some(solution)
}

// Largest and smallest resistance alone, first listed wins a tie
pub fn farthest(figures: &[Figure]) -> Option<&Figure> {
    figures.iter().reduce(|best, figure| {
        if figure.alone > best.alone {
            figure
        } else {
            best
        }
    })
}

pub fn nearest(figures: &[Figure]) -> Option<&Figure> {
    figures.iter().reduce(|best, figure| {
        if figure.alone < best.alone {
            figure
        } else {
            best
        }
    })
}

// Route one cell as the layout command does and print a net's figures
pub fn run(cell: &Cell, floorplan: &Path, build: &Path, net: &str, to: &str) -> Result<()> {
    let (layout, cells) = super::route_from_build(cell, floorplan, build)?;
    let net = Net::from_layout(&layout, cell, &cells, net)?;
    net.terminal(to)?;
    println!(
        "wiring: {} net {}, {} terminals, {} wires, {} {} cuts",
        cell.name,
        net.name,
        net.terminals.len(),
        net.wires.len(),
        net.cuts.len(),
        VIA2.name
    );
    print!("{}", table(&net, to)?);
    let pin = net
        .terminals
        .iter()
        .find(|terminal| terminal.kind == "pin" && terminal.name != to);
    if let Some(pin) = pin {
        print!("{}", table(&net, &pin.name)?);
    }
    Ok(())
}

// Figures against one reference at target values, with the min to max range
pub fn table(net: &Net, reference: &str) -> Result<String> {
    let target = net.against(reference, &SHEET_TARGET)?;
    let low = net.against(reference, &SHEET_MIN)?;
    let high = net.against(reference, &SHEET_MAX)?;
    let label = if net.terminal(reference)?.kind == "pin" {
        format!("pin {reference}")
    } else {
        reference.to_string()
    };
    let range = |value: f64, low: f64, high: f64| format!("{value:.3} ({low:.3} to {high:.3})");

    let mut text = format!(
        "\nagainst {label}, ohm at target values (min to max)\n{:<12} {:<16} {:<26} {}\n",
        "terminal", "kind", "alone", "equal share"
    );
    for (i, figure) in target.iter().enumerate() {
        text += &format!(
            "{:<12} {:<16} {:<26} {}\n",
            figure.terminal,
            figure.kind,
            range(figure.alone, low[i].alone, high[i].alone),
            range(figure.shared, low[i].shared, high[i].shared)
        );
    }

    // Mean equal share of each group of like terminals
    let kinds: BTreeSet<&str> = target.iter().map(|f| f.kind.as_str()).collect();
    for kind in kinds {
        let members: Vec<usize> = (0..target.len())
            .filter(|i| target[*i].kind == kind)
            .collect();
        if members.len() < 2 {
            continue;
        }
        let mean = |figures: &[Figure]| {
            members.iter().map(|i| figures[*i].shared).sum::<f64>() / members.len() as f64
        };
        text += &format!(
            "mean equal share of the {} {kind} terminals: {}\n",
            members.len(),
            range(mean(&target), mean(&low), mean(&high))
        );
    }
    if let (Some(far), Some(near)) = (farthest(&target), nearest(&target)) {
        text += &format!(
            "farthest {} at {:.3}, nearest {} at {:.3}\n",
            far.terminal, far.alone, near.terminal, near.alone
        );
    }
    Ok(text)
}
