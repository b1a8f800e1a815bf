// Via2 arrays
use super::route::snap_down;
use super::Rect;
use crate::kit::VIA2;

#[derive(Debug, Clone, Copy)]
pub(super) enum Anchor {
    Bottom,
    Top,
    Middle,
}

// Cuts of one size and spacing that fit in a length
pub(super) fn fit(length: i64, space: i64) -> usize {
    if length < VIA2.size {
        0
    } else {
        ((length - VIA2.size) / (VIA2.size + space) + 1) as usize
    }
}

// Rows that fit in a height, with the wider Vn.b1 row spacing in large arrays
pub(super) fn rows_fitting(height: i64, columns: usize) -> usize {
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

pub(super) fn block_width(columns: usize) -> i64 {
    columns as i64 * (VIA2.size + VIA2.space) - VIA2.space
}

pub(super) fn block_height(columns: usize, rows: usize) -> i64 {
    let rows_i = rows as i64;
    rows_i * VIA2.size + (rows_i - 1) * row_space(columns, rows)
}

// Via2 array of the given size inside region, centred across
pub(super) fn via_block(region: Rect, columns: usize, rows: usize, anchor: Anchor) -> Vec<Rect> {
    let pitch_x = VIA2.size + VIA2.space;
    let pitch_y = VIA2.size + row_space(columns, rows);
    let used_y = block_height(columns, rows);
    let x0 = region.x0 + snap_down((region.width() - block_width(columns)) / 2);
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
pub(super) fn via_fill(overlap: Rect) -> Vec<Rect> {
    let inner = overlap.shrink(VIA2.enclosure);
    let columns = fit(inner.width(), VIA2.space);
    let rows = rows_fitting(inner.height(), columns);
    if columns == 0 || rows == 0 {
        return Vec::new();
    }
    via_block(inner, columns, rows, Anchor::Middle)
}
