// Channel routing on Metal2 trunks and Metal3 spurs and risers
use std::collections::{BTreeMap, BTreeSet};

use super::floorplan::CellPlan;
use super::route::{snap_up, SpurRecord, Terminal};
use super::vias::{block_height, block_width, fit, rows_fitting, via_block, via_fill, Anchor};
use super::{Pin, Rect, Shape};
use crate::design::Cell;
use crate::kit::{GdsLayer, METAL2, METAL3, VIA2};

// Trunks keep the Mn.f spacing from every device bbox, since device metal may reach its edge
const CLEARANCE: i64 = METAL2.space_huge;
const PIN_LENGTH: i64 = 1000;
const SIDE_CLEARANCE: i64 = 1000;

// Narrowest trunk, riser and spur: two Via2 across with their enclosure
const WIRE_MIN: i64 = 2 * VIA2.size + VIA2.space + 2 * VIA2.enclosure;

pub(super) type Channels = BTreeMap<String, BTreeSet<usize>>;
pub(super) type Widths = BTreeMap<String, i64>;
pub(super) type Risers = BTreeMap<String, (i64, i64)>;
pub(super) type Tracks = BTreeMap<(usize, String), (i64, i64)>;

// Tracks of one channel, from the channel's base
#[derive(Debug, Clone, Default)]
pub(super) struct ChannelStack {
    pub tracks: Vec<(String, i64, i64)>,
    pub height: i64,
}

#[derive(Debug, Clone)]
pub(super) struct Spur {
    instance: String,
    pin: String,
    net: String,
    channel: usize,
    rect: Rect,
    landing: Vec<Rect>,
}

#[derive(Debug, Clone, Default)]
pub(super) struct Wiring {
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub spurs: Vec<SpurRecord>,
}

impl Wiring {
    fn add(&mut self, layer: GdsLayer, rects: &[Rect], net: &str) {
        for rect in rects {
            self.shapes.push(Shape {
                layer,
                rect: *rect,
                net: net.to_string(),
            });
        }
    }
}

fn wire_width(current_ma: f64) -> i64 {
    METAL2
        .width_for(current_ma)
        .max(METAL3.width_for(current_ma))
        .max(WIRE_MIN)
}

// Choose each terminal's channel and collect the channels of each net
pub(super) fn choose(
    plan: &CellPlan,
    nets: &[String],
    terminals: &mut [Terminal],
) -> Result<Channels, String> {
    let mut used = Channels::new();
    for net in nets {
        let channels = net_channels(plan, net, terminals)?;
        for terminal in terminals.iter_mut().filter(|t| &t.net == net) {
            let row = terminal.row;
            let channel = channels.iter().find(|c| **c == row || **c == row + 1).ok_or_else(|| {
                format!(
                    "terminal {}.{} of net '{net}' sits in row {row}, but the net's channels {channels:?} do not border it",
                    terminal.instance, terminal.pin
                )
            })?;
            terminal.channel = *channel;
            used.entry(net.clone()).or_default().insert(*channel);
        }
    }
    Ok(used)
}

// Take the floorplan's channels, or the one channel that borders every row of the net
fn net_channels(plan: &CellPlan, net: &str, terminals: &[Terminal]) -> Result<Vec<usize>, String> {
    let rows: BTreeSet<usize> = terminals
        .iter()
        .filter(|t| t.net == net)
        .map(|t| t.row)
        .collect();
    let (low, high) = (*rows.first().unwrap(), *rows.last().unwrap());
    match plan.channels.get(net) {
        Some(choice) => Ok(choice.list()),
        None if low == high => Ok(vec![low]),
        None if high == low + 1 => Ok(vec![high]),
        None => Err(format!(
            "net '{net}' spans rows {low} to {high}; give its channels in the floorplan"
        )),
    }
}

pub(super) fn trunk_widths(cell: &Cell, nets: &[String]) -> Widths {
    nets.iter()
        .map(|net| (net.clone(), wire_width(cell.current(net))))
        .collect()
}

// Put risers for nets in several channels at the left side, and give the side's width
pub(super) fn risers(nets: &[String], used: &Channels, widths: &Widths) -> (Risers, i64) {
    let widest_trunk = widths.values().copied().max().unwrap_or(WIRE_MIN);
    let mut risers = Risers::new();
    let mut riser_x = 0;
    for net in nets.iter().filter(|net| used[*net].len() > 1) {
        let width = widths[net];
        risers.insert(net.clone(), (riser_x, riser_x + width));
        riser_x += width + METAL3.spacing(width, widest_trunk);
    }
    let side = snap_up(PIN_LENGTH.max(riser_x) + SIDE_CLEARANCE);
    (risers, side)
}

// Lay the tracks of every channel, nets in their order
pub(super) fn stack_tracks(
    channel_count: usize,
    nets: &[String],
    used: &Channels,
    widths: &Widths,
) -> Vec<ChannelStack> {
    (0..channel_count)
        .map(|channel| {
            let members: Vec<&String> = nets
                .iter()
                .filter(|net| used[*net].contains(&channel))
                .collect();
            lay_channel(&members, widths)
        })
        .collect()
}

fn lay_channel(members: &[&String], widths: &Widths) -> ChannelStack {
    if members.is_empty() {
        return ChannelStack::default();
    }
    let mut stack = ChannelStack::default();
    let mut track_y = CLEARANCE;
    for (index, net) in members.iter().enumerate() {
        let width = widths[*net];
        stack
            .tracks
            .push(((*net).clone(), track_y, track_y + width));
        track_y += width;
        if let Some(next) = members.get(index + 1) {
            track_y += METAL2.spacing(width, widths[*next]);
        }
    }
    stack.height = track_y + CLEARANCE;
    stack
}

// Move the tracks to their channel's base
pub(super) fn tracks(stacks: &[ChannelStack], channel_y: &[i64]) -> Tracks {
    let mut tracks = Tracks::new();
    for (channel, (stack, base)) in stacks.iter().zip(channel_y).enumerate() {
        for (net, y0, y1) in &stack.tracks {
            tracks.insert((channel, net.clone()), (base + y0, base + y1));
        }
    }
    tracks
}

// Route spurs, narrow windows first
pub(super) fn route_spurs(terminals: &[Terminal], tracks: &Tracks) -> Result<Vec<Spur>, String> {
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
        let spur = place_spur(&terminals[index], tracks, &spurs)?;
        spurs.push(spur);
    }
    Ok(spurs)
}

// Put one terminal's Metal3 spur from its access to its track, clear of other spurs
fn place_spur(terminal: &Terminal, tracks: &Tracks, placed: &[Spur]) -> Result<Spur, String> {
    let (track_y0, track_y1) = tracks[&(terminal.channel, terminal.net.clone())];
    let down = terminal.channel == terminal.row;
    let needed = VIA2.count_for(terminal.current).max(2);
    let enclosure = VIA2.enclosure;

    let mut reason = format!("no {} access shape", METAL2.name);
    for rect in nearest_first(&terminal.access, down) {
        let Some(columns) = landing_columns(&rect, wire_width(terminal.current), needed) else {
            reason = format!(
                "its access shape {:?} cannot hold the {needed} Via2 that {:.2} mA needs",
                rect, terminal.current
            );
            continue;
        };
        let width = wire_width(terminal.current).max(block_width(columns) + 2 * enclosure);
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
        let Some(candidate) = first_clear(low, high, y0, y1, width, placed) else {
            reason = format!("other spurs fill the width of its access shape {rect:?}");
            continue;
        };
        let landing = candidate.intersection(&rect).unwrap().shrink(enclosure);
        let anchor = if down { Anchor::Bottom } else { Anchor::Top };
        return Ok(Spur {
            instance: terminal.instance.clone(),
            pin: terminal.pin.clone(),
            net: terminal.net.clone(),
            channel: terminal.channel,
            rect: candidate,
            landing: via_block(landing, columns, rows, anchor),
        });
    }
    Err(format!(
        "no room for the {} spur of {}.{} (net '{}'): {reason}",
        METAL3.name, terminal.instance, terminal.pin, terminal.net
    ))
}

// Sort access shapes nearest the channel first
fn nearest_first(access: &[Rect], down: bool) -> Vec<Rect> {
    let mut access = access.to_vec();
    if down {
        access.sort_by_key(|rect| (rect.y0, -rect.width(), rect.x0));
    } else {
        access.sort_by_key(|rect| (-rect.y1, -rect.width(), rect.x0));
    }
    access
}

// Widen the spur on a short access shape until its vias fit
fn landing_columns(access: &Rect, width: i64, needed: usize) -> Option<usize> {
    let enclosure = VIA2.enclosure;
    let mut columns = fit(width.min(access.width()) - 2 * enclosure, VIA2.space);
    let most = fit(access.width() - 2 * enclosure, VIA2.space);
    while columns <= most
        && (columns == 0
            || needed.div_ceil(columns) > rows_fitting(access.height() - 2 * enclosure, columns))
    {
        columns += 1;
    }
    (columns > 0 && columns <= most).then_some(columns)
}

// Step right past each spur in the way
fn first_clear(low: i64, high: i64, y0: i64, y1: i64, width: i64, placed: &[Spur]) -> Option<Rect> {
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
            None => return Some(candidate),
        }
    }
    None
}

// Draw trunks, risers, spurs and their vias
pub(super) fn draw(
    cell: &Cell,
    nets: &[String],
    used: &Channels,
    tracks: &Tracks,
    risers: &Risers,
    side: i64,
    spurs: Vec<Spur>,
) -> Wiring {
    let mut wiring = Wiring::default();
    let mut joining: Vec<Vec<Rect>> = vec![Vec::new(); spurs.len()];
    for net in nets {
        let channels = &used[net];
        let first = *channels.first().unwrap();
        let riser = risers.get(net).copied();
        for channel in channels {
            let track = tracks[&(*channel, net.clone())];
            let mine: Vec<usize> = (0..spurs.len())
                .filter(|index| &spurs[*index].net == net && spurs[*index].channel == *channel)
                .collect();
            let to_edge = cell.ports.contains(net) && *channel == first;
            let spur_rects: Vec<Rect> = mine.iter().map(|index| spurs[*index].rect).collect();
            let trunk = trunk_rect(track, &spur_rects, riser, side, to_edge);
            wiring.add(METAL2.drawing, &[trunk], net);
            for index in mine {
                let vias = via_fill(spurs[index].rect.intersection(&trunk).unwrap());
                wiring.add(VIA2.drawing, &vias, net);
                joining[index] = vias;
            }
            if to_edge {
                wiring.pins.push(Pin {
                    net: net.clone(),
                    metal: METAL2,
                    rect: Rect::new(0, track.0, PIN_LENGTH, track.1),
                });
            }
        }
        if let Some(span) = riser {
            draw_riser(&mut wiring, net, channels, tracks, span);
        }
    }
    for (spur, joins) in spurs.into_iter().zip(joining) {
        wiring.add(METAL3.drawing, &[spur.rect], &spur.net);
        wiring.add(VIA2.drawing, &spur.landing, &spur.net);
        wiring.spurs.push(SpurRecord {
            instance: spur.instance,
            pin: spur.pin,
            net: spur.net,
            channel: spur.channel,
            rect: spur.rect,
            landing: spur.landing,
            joining: joins,
        });
    }
    wiring
}

// Span a trunk over its spurs and riser, and to the left edge for a port
fn trunk_rect(
    track: (i64, i64),
    spurs: &[Rect],
    riser: Option<(i64, i64)>,
    side: i64,
    to_edge: bool,
) -> Rect {
    let mut x0 = spurs.iter().map(|rect| rect.x0).min().unwrap_or(side);
    let mut x1 = spurs.iter().map(|rect| rect.x1).max().unwrap_or(side);
    if let Some((riser_x0, riser_x1)) = riser {
        x0 = x0.min(riser_x0);
        x1 = x1.max(riser_x1);
    }
    if to_edge {
        x0 = 0;
    }
    Rect::new(x0, track.0, x1, track.1)
}

// Join the trunks of one net with a Metal3 riser and Via2 at each crossing
fn draw_riser(
    wiring: &mut Wiring,
    net: &str,
    channels: &BTreeSet<usize>,
    tracks: &Tracks,
    (riser_x0, riser_x1): (i64, i64),
) {
    let first = *channels.first().unwrap();
    let last = *channels.last().unwrap();
    let low = tracks[&(first, net.to_string())].0;
    let high = tracks[&(last, net.to_string())].1;
    wiring.add(
        METAL3.drawing,
        &[Rect::new(riser_x0, low, riser_x1, high)],
        net,
    );
    for channel in channels {
        let (track_y0, track_y1) = tracks[&(*channel, net.to_string())];
        let crossing = Rect::new(riser_x0, track_y0, riser_x1, track_y1);
        wiring.add(VIA2.drawing, &via_fill(crossing), net);
    }
}
