// Placement and channel router
use std::collections::{BTreeMap, BTreeSet};

use super::devices::DeviceCell;
use super::floorplan::CellPlan;
use super::{Layout, Pin, Placement, Rect, Shape};
use crate::circuit::device_cell_name;
use crate::design::Cell;
use crate::error::{Error, Result};
use crate::kit::{GRID, METAL2, METAL3, VIA2};

// Trunks keep the Mn.f spacing from every device bbox, since device metal may reach its edge
const CLEARANCE: i64 = METAL2.space_huge;
const PIN_LENGTH: i64 = 1000;
const SIDE_CLEARANCE: i64 = 1000;

// Narrowest trunk, riser and spur: two Via2 across with their enclosure
const WIRE_MIN: i64 = 2 * VIA2.size + VIA2.space + 2 * VIA2.enclosure;

#[derive(Debug, Clone)]
struct Terminal {
    instance: String,
    pin: String,
    net: String,
    row: usize,
    current: f64,
    channel: usize,
    access: Vec<Rect>,
}

#[derive(Debug, Clone)]
struct Spur {
    net: String,
    channel: usize,
    rect: Rect,
    vias: Vec<Rect>,
}

#[derive(Debug, Clone, Copy)]
enum Anchor {
    Bottom,
    Top,
    Middle,
}

fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

fn snap_up(value: i64) -> i64 {
    -snap_down(-value)
}

// Cuts of one size and spacing that fit in a length
fn fit(length: i64, space: i64) -> usize {
    if length < VIA2.size {
        0
    } else {
        ((length - VIA2.size) / (VIA2.size + space) + 1) as usize
    }
}

// Rows that fit in a height, with the wider Vn.b1 row spacing in large arrays
fn rows_fitting(height: i64, columns: usize) -> usize {
    let rows = fit(height, VIA2.space);
    if columns > 3 && rows > 3 {
        fit(height, VIA2.space_array).max(3)
    } else {
        rows
    }
}

fn row_space(columns: usize, rows: usize) -> i64 {
    if columns > 3 && rows > 3 {
        VIA2.space_array
    } else {
        VIA2.space
    }
}

fn block_height(columns: usize, rows: usize) -> i64 {
    let rows_i = rows as i64;
    rows_i * VIA2.size + (rows_i - 1) * row_space(columns, rows)
}

// Via2 array of the given size inside region, centred across
fn via_block(region: Rect, columns: usize, rows: usize, anchor: Anchor) -> Vec<Rect> {
    let pitch_x = VIA2.size + VIA2.space;
    let pitch_y = VIA2.size + row_space(columns, rows);
    let used_x = columns as i64 * pitch_x - VIA2.space;
    let used_y = block_height(columns, rows);
    let x0 = region.x0 + snap_down((region.width() - used_x) / 2);
    let y0 = match anchor {
        Anchor::Bottom => region.y0,
        Anchor::Top => region.y1 - used_y,
        Anchor::Middle => region.y0 + snap_down((region.height() - used_y) / 2),
    };
    let mut vias = Vec::with_capacity(columns * rows);
    for row in 0..rows as i64 {
        for column in 0..columns as i64 {
            let x = x0 + column * pitch_x;
            let y = y0 + row * pitch_y;
            vias.push(Rect::new(x, y, x + VIA2.size, y + VIA2.size));
        }
    }
    vias
}

// Fill the overlap of two metals with Via2
fn via_fill(overlap: Rect) -> Vec<Rect> {
    let inner = overlap.shrink(VIA2.enclosure);
    let columns = fit(inner.width(), VIA2.space);
    let rows = rows_fitting(inner.height(), columns);
    if columns == 0 || rows == 0 {
        return Vec::new();
    }
    via_block(inner, columns, rows, Anchor::Middle)
}

fn wire_width(current_ma: f64) -> i64 {
    METAL2
        .width_for(current_ma)
        .max(METAL3.width_for(current_ma))
        .max(WIRE_MIN)
}

pub fn build(cell: &Cell, plan: &CellPlan, cells: &BTreeMap<String, DeviceCell>) -> Result<Layout> {
    let fail = |message: String| Error::Layout(format!("layout of '{}': {message}", cell.name));
    let row_count = plan.rows.len();

    // Find each instance's row
    let mut row_of = BTreeMap::new();
    for (row, names) in plan.rows.iter().enumerate() {
        for name in names {
            row_of.insert(name.as_str(), row);
        }
    }

    // Collect terminals
    let mut terminals = Vec::new();
    for device in &cell.devices {
        for pin in device.pin_order() {
            let net = &device.pins[*pin];
            let current = cell.pin_current(device, pin);
            terminals.push(Terminal {
                instance: device.name.clone(),
                pin: pin.to_string(),
                net: net.clone(),
                row: row_of[device.name.as_str()],
                current,
                channel: 0,
                access: Vec::new(),
            });
        }
    }

    // Leave out nets that reach one terminal and no port
    let mut reach: BTreeMap<String, usize> = BTreeMap::new();
    for terminal in &terminals {
        *reach.entry(terminal.net.clone()).or_default() += 1;
    }
    let lone: BTreeSet<String> = reach
        .iter()
        .filter(|(net, count)| **count == 1 && !cell.ports.contains(net))
        .map(|(net, _)| net.clone())
        .collect();
    for net in &lone {
        eprintln!(
            "layout: note: net '{net}' of '{}' reaches one terminal and is left unrouted",
            cell.name
        );
    }
    terminals.retain(|terminal| !lone.contains(&terminal.net));

    // Choose each terminal's channel
    let nets: Vec<String> = cell
        .nets()
        .into_iter()
        .filter(|net| !lone.contains(net))
        .collect();
    let mut used: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for net in &nets {
        let rows: BTreeSet<usize> = terminals
            .iter()
            .filter(|t| &t.net == net)
            .map(|t| t.row)
            .collect();
        let (low, high) = (*rows.first().unwrap(), *rows.last().unwrap());
        let channels = match plan.channels.get(net) {
            Some(choice) => choice.list(),
            None if low == high => vec![low],
            None if high == low + 1 => vec![high],
            None => {
                return Err(fail(format!(
                    "net '{net}' spans rows {low} to {high}; give its channels in the floorplan"
                )))
            }
        };
        for terminal in terminals.iter_mut().filter(|t| &t.net == net) {
            let row = terminal.row;
            let channel = channels.iter().find(|c| **c == row || **c == row + 1).ok_or_else(|| {
                fail(format!(
                    "terminal {}.{} of net '{net}' sits in row {row}, but the net's channels {channels:?} do not border it",
                    terminal.instance, terminal.pin
                ))
            })?;
            terminal.channel = *channel;
            used.entry(net.clone()).or_default().insert(*channel);
        }
    }
    let trunk_width: BTreeMap<&str, i64> = nets
        .iter()
        .map(|net| (net.as_str(), wire_width(cell.current(net))))
        .collect();
    let widest_trunk = trunk_width.values().copied().max().unwrap_or(WIRE_MIN);

    // Put risers for nets in several channels at the left side
    let mut risers: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    let mut riser_x = 0;
    for net in nets.iter().filter(|net| used[*net].len() > 1) {
        let width = trunk_width[net.as_str()];
        risers.insert(net.clone(), (riser_x, riser_x + width));
        riser_x += width + METAL3.spacing(width, widest_trunk);
    }
    let side = snap_up(PIN_LENGTH.max(riser_x) + SIDE_CLEARANCE);

    // Measure rows
    let device_of = |name: &str| cell.devices.iter().find(|d| d.name == name).unwrap();
    let drawn_of = |name: &str| &cells[&device_cell_name(device_of(name))];
    let spacing = snap_up(plan.spacing_nm());
    let row_widths: Vec<i64> = plan
        .rows
        .iter()
        .map(|row| {
            row.iter()
                .map(|name| snap_up(drawn_of(name).bbox().width()))
                .sum::<i64>()
                + spacing * (row.len() as i64 - 1)
        })
        .collect();
    let row_heights: Vec<i64> = plan
        .rows
        .iter()
        .map(|row| {
            row.iter()
                .map(|name| drawn_of(name).bbox().height())
                .max()
                .unwrap()
        })
        .collect();
    let widest_row = *row_widths.iter().max().unwrap();

    // Stack channels and rows from the bottom
    let mut tracks: BTreeMap<(usize, String), (i64, i64)> = BTreeMap::new();
    let mut row_y = Vec::with_capacity(row_count);
    let mut y = 0;
    for channel in 0..=row_count {
        let members: Vec<&String> = nets
            .iter()
            .filter(|net| used[*net].contains(&channel))
            .collect();
        let mut height = 0;
        if !members.is_empty() {
            let mut track_y = y + CLEARANCE;
            for (index, net) in members.iter().enumerate() {
                let width = trunk_width[net.as_str()];
                tracks.insert((channel, (*net).clone()), (track_y, track_y + width));
                track_y += width;
                if let Some(next) = members.get(index + 1) {
                    track_y += METAL2.spacing(width, trunk_width[next.as_str()]);
                }
            }
            height = track_y + CLEARANCE - y;
        }
        if channel > 0 && channel < row_count {
            height = height.max(spacing);
        }
        y = snap_up(y + height);
        if let Some(row_height) = row_heights.get(channel) {
            row_y.push(y);
            y += row_height;
        }
    }

    // Place device cells, rows centred on the widest
    let mut placements = Vec::new();
    let mut origins: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
    for (row, names) in plan.rows.iter().enumerate() {
        let mut x = side + snap_down((widest_row - row_widths[row]) / 2);
        for name in names {
            let drawn = drawn_of(name);
            let bbox = drawn.bbox();
            let origin = (snap_up(x - bbox.x0), snap_up(row_y[row] - bbox.y0));
            let placed = bbox.translate(origin.0, origin.1);
            placements.push(Placement {
                instance: name.clone(),
                device_cell: drawn.name.clone(),
                origin,
                bbox: placed,
            });
            origins.insert(name.as_str(), origin);
            x = placed.x1 + spacing;
        }
    }
    for terminal in &mut terminals {
        let origin = origins[terminal.instance.as_str()];
        terminal.access = drawn_of(&terminal.instance)
            .access(&terminal.pin)
            .iter()
            .map(|rect| rect.translate(origin.0, origin.1))
            .collect();
    }

    // Route spurs, narrow windows first
    let mut order: Vec<usize> = (0..terminals.len()).collect();
    order.sort_by_key(|index| {
        let terminal = &terminals[*index];
        let right = terminal
            .access
            .iter()
            .map(|rect| rect.x1)
            .max()
            .unwrap_or(0);
        (terminal.row, right, *index)
    });
    let mut spurs: Vec<Spur> = Vec::new();
    for index in order {
        let spur = place_spur(&terminals[index], &tracks, &spurs).map_err(fail)?;
        spurs.push(spur);
    }

    // Draw trunks, risers and their vias
    let mut shapes = Vec::new();
    let mut pins = Vec::new();
    for net in &nets {
        let channels = &used[net];
        let first = *channels.first().unwrap();
        let riser = risers.get(net);
        for channel in channels {
            let (track_y0, track_y1) = tracks[&(*channel, net.clone())];
            let mine: Vec<&Spur> = spurs
                .iter()
                .filter(|s| &s.net == net && s.channel == *channel)
                .collect();
            let mut x0 = mine.iter().map(|s| s.rect.x0).min().unwrap_or(side);
            let mut x1 = mine.iter().map(|s| s.rect.x1).max().unwrap_or(side);
            if let Some((riser_x0, riser_x1)) = riser {
                x0 = x0.min(*riser_x0);
                x1 = x1.max(*riser_x1);
            }
            let is_port = cell.ports.contains(net);
            if is_port && *channel == first {
                x0 = 0;
            }
            let trunk = Rect::new(x0, track_y0, x1, track_y1);
            shapes.push(Shape {
                layer: METAL2.drawing,
                rect: trunk,
                net: net.clone(),
            });
            for spur in &mine {
                let overlap = spur.rect.intersection(&trunk).unwrap();
                for via in via_fill(overlap) {
                    shapes.push(Shape {
                        layer: VIA2.drawing,
                        rect: via,
                        net: net.clone(),
                    });
                }
            }
            if is_port && *channel == first {
                pins.push(Pin {
                    net: net.clone(),
                    metal: METAL2,
                    rect: Rect::new(0, track_y0, PIN_LENGTH, track_y1),
                });
            }
        }
        if let Some((riser_x0, riser_x1)) = riser {
            let low = tracks[&(first, net.clone())].0;
            let high = tracks[&(*channels.last().unwrap(), net.clone())].1;
            let rect = Rect::new(*riser_x0, low, *riser_x1, high);
            shapes.push(Shape {
                layer: METAL3.drawing,
                rect,
                net: net.clone(),
            });
            for channel in channels {
                let (track_y0, track_y1) = tracks[&(*channel, net.clone())];
                let crossing = Rect::new(*riser_x0, track_y0, *riser_x1, track_y1);
                for via in via_fill(crossing) {
                    shapes.push(Shape {
                        layer: VIA2.drawing,
                        rect: via,
                        net: net.clone(),
                    });
                }
            }
        }
    }
    for spur in spurs {
        shapes.push(Shape {
            layer: METAL3.drawing,
            rect: spur.rect,
            net: spur.net.clone(),
        });
        for via in spur.vias {
            shapes.push(Shape {
                layer: VIA2.drawing,
                rect: via,
                net: spur.net.clone(),
            });
        }
    }

    // Move the lower left corner to the origin
    let bbox = placements
        .iter()
        .map(|p| p.bbox)
        .chain(shapes.iter().map(|s| s.rect))
        .reduce(|a, b| a.union(&b))
        .unwrap();
    let mut layout = Layout {
        cell: cell.name.clone(),
        ports: cell.ports.clone(),
        placements,
        shapes,
        pins,
        bbox,
    };
    layout.translate(-bbox.x0, -bbox.y0);
    Ok(layout)
}

// Put one terminal's Metal3 spur from its access to its track, clear of other spurs
fn place_spur(
    terminal: &Terminal,
    tracks: &BTreeMap<(usize, String), (i64, i64)>,
    placed: &[Spur],
) -> std::result::Result<Spur, String> {
    let name = format!("{}.{}", terminal.instance, terminal.pin);
    let (track_y0, track_y1) = tracks[&(terminal.channel, terminal.net.clone())];
    let down = terminal.channel == terminal.row;
    let width = wire_width(terminal.current);
    let needed = VIA2.count_for(terminal.current).max(2);
    let enclosure = VIA2.enclosure;

    // Try access shapes nearest the channel first
    let mut access = terminal.access.clone();
    if down {
        access.sort_by_key(|rect| (rect.y0, -rect.width(), rect.x0));
    } else {
        access.sort_by_key(|rect| (-rect.y1, -rect.width(), rect.x0));
    }
    let mut reason = format!("no {} access shape", METAL2.name);
    for rect in &access {
        // Widen the spur on a short access shape until its vias fit
        let mut width = width;
        let mut columns = fit(width.min(rect.width()) - 2 * enclosure, VIA2.space);
        let most = fit(rect.width() - 2 * enclosure, VIA2.space);
        while columns <= most
            && (columns == 0
                || needed.div_ceil(columns) > rows_fitting(rect.height() - 2 * enclosure, columns))
        {
            columns += 1;
        }
        if columns == 0 || columns > most {
            reason = format!(
                "its access shape {:?} cannot hold the {needed} Via2 that {:.2} mA needs",
                rect, terminal.current
            );
            continue;
        }
        width = width.max(columns as i64 * (VIA2.size + VIA2.space) - VIA2.space + 2 * enclosure);
        let rows = needed.div_ceil(columns);
        let block = block_height(columns, rows) + 2 * enclosure;
        let (y0, y1) = if down {
            (track_y0, rect.y0 + block)
        } else {
            (rect.y1 - block, track_y1)
        };
        let (low, high) = if width <= rect.width() {
            (rect.x0, rect.x1 - width)
        } else {
            (rect.x1 - width, rect.x0)
        };

        // Step right past each spur in the way
        let mut x = snap_up(low);
        while x <= high {
            let candidate = Rect::new(x, y0, x + width, y1);
            let blocker = placed.iter().find(|other| {
                let gap = METAL3.spacing(candidate.width(), other.rect.width());
                candidate.near(&other.rect, gap)
            });
            match blocker {
                Some(other) => {
                    let gap = METAL3.spacing(candidate.width(), other.rect.width());
                    x = snap_up(other.rect.x1 + gap);
                }
                None => {
                    let landing = candidate.intersection(rect).unwrap().shrink(enclosure);
                    let anchor = if down { Anchor::Bottom } else { Anchor::Top };
                    let vias = via_block(landing, columns, rows, anchor);
                    return Ok(Spur {
                        net: terminal.net.clone(),
                        channel: terminal.channel,
                        rect: candidate,
                        vias,
                    });
                }
            }
        }
        reason = format!("other spurs fill the width of its access shape {rect:?}");
    }
    Err(format!(
        "no room for the {} spur of {name} (net '{}'): {reason}",
        METAL3.name, terminal.net
    ))
}
