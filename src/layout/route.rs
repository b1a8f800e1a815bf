// Placement and channel router
use std::collections::{BTreeMap, BTreeSet};

use super::devices::DeviceCell;
use super::floorplan::CellPlan;
use super::{channels, place, Layout, Rect};
use crate::design::Cell;
use crate::error::{Error, Result};
use crate::kit::GRID;

// One terminal's Metal3 spur and the Via2 at its two ends
#[derive(Debug, Clone, PartialEq)]
pub struct SpurRecord {
    pub instance: String,
    pub pin: String,
    pub net: String,
    pub channel: usize,
    pub rect: Rect,
    pub landing: Vec<Rect>,
    pub joining: Vec<Rect>,
}

impl SpurRecord {
    pub fn translate(&mut self, dx: i64, dy: i64) {
        self.rect = self.rect.translate(dx, dy);
        for via in self.landing.iter_mut().chain(self.joining.iter_mut()) {
            *via = via.translate(dx, dy);
        }
    }
}

#[derive(Debug, Clone)]
pub(super) struct Terminal {
    pub instance: String,
    pub pin: String,
    pub net: String,
    pub row: usize,
    pub current: f64,
    pub channel: usize,
    pub access: Vec<Rect>,
}

pub(super) fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

pub(super) fn snap_up(value: i64) -> i64 {
    -snap_down(-value)
}

pub fn build(cell: &Cell, plan: &CellPlan, cells: &BTreeMap<String, DeviceCell>) -> Result<Layout> {
    let fail = |message: String| Error::Layout(format!("layout of '{}': {message}", cell.name));

    // Collect terminals of the nets to route
    let mut terminals = terminals(cell, &place::row_of(plan));
    let lone = lone_nets(cell, &terminals);
    terminals.retain(|terminal| !lone.contains(&terminal.net));
    let nets: Vec<String> = cell
        .nets()
        .into_iter()
        .filter(|net| !lone.contains(net))
        .collect();

    // Choose channels, widths and risers
    let used = channels::choose(plan, &nets, &mut terminals).map_err(fail)?;
    let widths = channels::trunk_widths(cell, &nets);
    let (risers, side) = channels::risers(&nets, &used, &widths);

    // Measure rows and stack them with the channels
    let drawn = place::drawn_cells(cell, cells);
    let spacing = snap_up(plan.spacing_nm());
    let row_widths = place::row_widths(plan, &drawn, spacing);
    let row_heights = place::row_heights(plan, &drawn);
    let stacks = channels::stack_tracks(plan.rows.len() + 1, &nets, &used, &widths);
    let channel_heights: Vec<i64> = stacks.iter().map(|stack| stack.height).collect();
    let (channel_y, row_y) = place::stack(&channel_heights, &row_heights, spacing);
    let tracks = channels::tracks(&stacks, &channel_y);

    // Place device cells and route
    let placements = place::place_cells(plan, &drawn, side, spacing, &row_widths, &row_y);
    place::place_access(&mut terminals, &placements, &drawn);
    let spurs = channels::route_spurs(&terminals, &tracks).map_err(fail)?;
    let wiring = channels::draw(cell, &nets, &used, &tracks, &risers, side, spurs);

    // Move the lower left corner to the origin
    let bbox = placements
        .iter()
        .map(|p| p.bbox)
        .chain(wiring.shapes.iter().map(|s| s.rect))
        .reduce(|a, b| a.union(&b))
        .unwrap();
    let mut layout = Layout {
        cell: cell.name.clone(),
        ports: cell.ports.clone(),
        placements,
        shapes: wiring.shapes,
        pins: wiring.pins,
        spurs: wiring.spurs,
        bbox,
    };
    layout.translate(-bbox.x0, -bbox.y0);
    Ok(layout)
}

fn terminals(cell: &Cell, row_of: &BTreeMap<&str, usize>) -> Vec<Terminal> {
    let mut terminals = Vec::new();
    for device in &cell.devices {
        for pin in device.pin_order() {
            terminals.push(Terminal {
                instance: device.name.clone(),
                pin: pin.to_string(),
                net: device.pins[*pin].clone(),
                row: row_of[device.name.as_str()],
                current: cell.pin_current(device, pin),
                channel: 0,
                access: Vec::new(),
            });
        }
    }
    terminals
}

// Find nets that reach one terminal and no port
fn lone_nets(cell: &Cell, terminals: &[Terminal]) -> BTreeSet<String> {
    let mut reach: BTreeMap<&str, usize> = BTreeMap::new();
    for terminal in terminals {
        *reach.entry(terminal.net.as_str()).or_default() += 1;
    }
    let lone: BTreeSet<String> = reach
        .iter()
        .filter(|(net, count)| **count == 1 && !cell.ports.iter().any(|port| port == *net))
        .map(|(net, _)| net.to_string())
        .collect();
    for net in &lone {
        eprintln!(
            "layout: note: net '{net}' of '{}' reaches one terminal and is left unrouted",
            cell.name
        );
    }
    lone
}
