// Placement of device cells in rows
use std::collections::BTreeMap;

use super::devices::DeviceCell;
use super::floorplan::CellPlan;
use super::route::{snap_down, snap_up, Terminal};
use super::Placement;
use crate::circuit::device_cell_name;
use crate::design::Cell;

pub(super) type Drawn<'a> = BTreeMap<&'a str, &'a DeviceCell>;

// Find each instance's row
pub(super) fn row_of(plan: &CellPlan) -> BTreeMap<&str, usize> {
    let mut rows = BTreeMap::new();
    for (row, names) in plan.rows.iter().enumerate() {
        for name in names {
            rows.insert(name.as_str(), row);
        }
    }
    rows
}

// Look up each instance's device cell
pub(super) fn drawn_cells<'a>(
    cell: &'a Cell,
    cells: &'a BTreeMap<String, DeviceCell>,
) -> Drawn<'a> {
    cell.devices
        .iter()
        .map(|device| (device.name.as_str(), &cells[&device_cell_name(device)]))
        .collect()
}

pub(super) fn row_widths(plan: &CellPlan, drawn: &Drawn, spacing: i64) -> Vec<i64> {
    plan.rows
        .iter()
        .map(|row| {
            row.iter()
                .map(|name| snap_up(drawn[name.as_str()].bbox().width()))
                .sum::<i64>()
                + spacing * (row.len() as i64 - 1)
        })
        .collect()
}

pub(super) fn row_heights(plan: &CellPlan, drawn: &Drawn) -> Vec<i64> {
    plan.rows
        .iter()
        .map(|row| {
            row.iter()
                .map(|name| drawn[name.as_str()].bbox().height())
                .max()
                .unwrap()
        })
        .collect()
}

// Stack channels and rows from the bottom, giving the base of each
pub(super) fn stack(
    channel_heights: &[i64],
    row_heights: &[i64],
    spacing: i64,
) -> (Vec<i64>, Vec<i64>) {
    let row_count = row_heights.len();
    let mut channel_y = Vec::with_capacity(row_count + 1);
    let mut row_y = Vec::with_capacity(row_count);
    let mut y = 0;
    for (channel, channel_height) in channel_heights.iter().enumerate() {
        channel_y.push(y);
        let mut height = *channel_height;
        if channel > 0 && channel < row_count {
            height = height.max(spacing);
        }
        y = snap_up(y + height);
        if let Some(row_height) = row_heights.get(channel) {
            row_y.push(y);
            y += row_height;
        }
    }
    (channel_y, row_y)
}

// Place device cells, rows centred on the widest
pub(super) fn place_cells(
    plan: &CellPlan,
    drawn: &Drawn,
    side: i64,
    spacing: i64,
    row_widths: &[i64],
    row_y: &[i64],
) -> Vec<Placement> {
    let widest_row = *row_widths.iter().max().unwrap();
    let mut placements = Vec::new();
    for (row, names) in plan.rows.iter().enumerate() {
        let mut x = side + snap_down((widest_row - row_widths[row]) / 2);
        for name in names {
            let device_cell = drawn[name.as_str()];
            let bbox = device_cell.bbox();
            let origin = (snap_up(x - bbox.x0), snap_up(row_y[row] - bbox.y0));
            let placed = bbox.translate(origin.0, origin.1);
            placements.push(Placement {
                instance: name.clone(),
                device_cell: device_cell.name.clone(),
                origin,
                bbox: placed,
            });
            x = placed.x1 + spacing;
        }
    }
    placements
}

// Move each terminal's access shapes to its placed cell
pub(super) fn place_access(terminals: &mut [Terminal], placements: &[Placement], drawn: &Drawn) {
    let origins: BTreeMap<&str, (i64, i64)> = placements
        .iter()
        .map(|placement| (placement.instance.as_str(), placement.origin))
        .collect();
    for terminal in terminals {
        let origin = origins[terminal.instance.as_str()];
        terminal.access = drawn[terminal.instance.as_str()]
            .access(&terminal.pin)
            .iter()
            .map(|rect| rect.translate(origin.0, origin.1))
            .collect();
    }
}
