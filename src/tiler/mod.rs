mod cell;
pub mod guard;
pub mod row;

pub use cell::{Cell, Port, Shape};
pub use guard::RING_WIDTH;
pub use row::{DrawnRow, Element, Row};

use crate::geometry::{Nm, Rect};
use crate::tech::{self, Guard, Layer, BODY};

/// Space between the drawn devices and the inner edge of the guard ring. It
/// covers pSD.j (0.30 um from an NFET gate) and M1.b with room to spare.
pub const RING_CLEARANCE: Nm = Nm(600);
pub const ROW_GAP: Nm = Nm(600);
const STRAP_WIDTH: Nm = Nm(300);
const STRAP_PITCH: Nm = Nm(600);

/// How neighbouring units of a row meet.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sharing {
    /// Units share their source diffusion where the nets agree and are broken
    /// apart where they do not.
    WhereNetsAgree,
    /// Every unit is an island of its own, so that each sees a break or a
    /// dummy on both sides.
    Never,
}

/// The elements of a row of two-finger units around shared drains, with
/// dummies at both ends.
pub fn unit_elements<Unit: Copy>(
    units: &[Unit],
    dummies: u32,
    sharing: Sharing,
    source: impl Fn(Unit) -> String,
    gate: impl Fn(Unit) -> String,
    drain: impl Fn(Unit) -> String,
) -> Vec<Element> {
    let mut elements = Vec::new();
    let first = units.first().expect("a row has units: diff_pair checks fingers >= 2 and cascode_mirror ratio >= 1");
    let last = units.last().expect("a row has units: diff_pair checks fingers >= 2 and cascode_mirror ratio >= 1");
    for _ in 0..dummies {
        elements.push(Element::Diffusion(source(*first)));
        elements.push(Element::Gate(BODY.into()));
    }
    for (index, unit) in units.iter().enumerate() {
        let shared = index > 0 && sharing == Sharing::WhereNetsAgree && source(units[index - 1]) == source(*unit);
        if index > 0 && !shared {
            elements.push(Element::Break);
        }
        if !shared {
            elements.push(Element::Diffusion(source(*unit)));
        }
        elements.push(Element::Gate(gate(*unit)));
        elements.push(Element::Diffusion(drain(*unit)));
        elements.push(Element::Gate(gate(*unit)));
        elements.push(Element::Diffusion(source(*unit)));
    }
    for _ in 0..dummies {
        elements.push(Element::Gate(BODY.into()));
        elements.push(Element::Diffusion(source(*last)));
    }
    elements
}

/// Joins the rails of a net that lies in more than one row with a Metal3
/// strap beside the rows. The columns count outward from the rows, `left` on
/// the left and `right` on the right, so that a pair of matched nets given at
/// the same place in both lists gets straps of the same length at the same
/// distance. A single row needs no straps. The body needs none either,
/// because each row ties its body rail to the ring.
pub fn strap_rows(cell: &mut Cell, rows: &[DrawnRow], left: &[&str], right: &[&str]) {
    if rows.len() < 2 {
        return;
    }
    let low = rows.iter().map(|row| row.activ.left).min().unwrap_or(Nm(0));
    let high = rows.iter().map(|row| row.activ.right).max().unwrap_or(Nm(0));
    let columns = left.iter().enumerate().map(|(index, net)| (*net, low - STRAP_PITCH * (index as i64 + 1), true));
    let columns = columns.chain(right.iter().enumerate().map(|(index, net)| (*net, high + STRAP_PITCH * (index as i64 + 1), false)));
    for (net, centre, on_left) in columns {
        let rails: Vec<&Rect> = rows.iter().flat_map(|row| row.rails.iter()).filter(|(name, _)| name == net).map(|(_, rail)| rail).collect();
        assert!(net != BODY && rails.len() >= 2, "the caller straps only nets other than the body that lie in two rows, not {net}");
        let mut vias = Vec::new();
        for rail in rails {
            let via = Rect::centred(centre, rail.bottom + rail.height() / 2, tech::VIA_SIZE, tech::VIA_SIZE);
            let reach = if on_left {
                Rect::new(via.left - tech::METAL_ENDCAP_VIA, rail.bottom, rail.left, rail.top)
            } else {
                Rect::new(rail.right, rail.bottom, via.right + tech::METAL_ENDCAP_VIA, rail.top)
            };
            cell.draw(Layer::Metal2, reach, Some(net));
            cell.draw(Layer::Via2, via, Some(net));
            vias.push(via);
        }

        let bottom = vias.iter().map(|via| via.bottom).min().expect("a strapped net lies in two rows");
        let top = vias.iter().map(|via| via.top).max().expect("a strapped net lies in two rows");
        let strap = Rect::new(centre - STRAP_WIDTH / 2, bottom - tech::METAL_ENDCAP_VIA, centre + STRAP_WIDTH / 2, top + tech::METAL_ENDCAP_VIA);
        cell.draw(Layer::Metal3, strap, Some(net));
    }
}

/// Draws a row with its Activ centred on `centre`, on the drawing grid.
pub fn draw_centred(row: &Row, cell: &mut Cell, centre: Nm, bottom: Nm, diffusion_nets: &[String], gate_nets: &[String]) -> DrawnRow {
    let mut scratch = Cell::new(&cell.name);
    let mut drawn = row.draw(&mut scratch, Nm(0), bottom, diffusion_nets, gate_nets);
    let offset = Nm((centre - (drawn.activ.left + drawn.activ.right) / 2).0.div_euclid(tech::GRID.0) * tech::GRID.0);
    for shape in scratch.shapes {
        cell.draw(shape.layer, shape.rect.shifted(offset, Nm(0)), shape.net.as_deref());
    }
    drawn.activ = drawn.activ.shifted(offset, Nm(0));
    for (_, rail) in &mut drawn.rails {
        *rail = rail.shifted(offset, Nm(0));
    }
    drawn
}

/// Rings the drawn rows, ties the body rail to the ring and labels every port,
/// the body on the ring and the rest on their rails.
pub fn finish(cell: &mut Cell, guard: Guard, rows: &[DrawnRow], ports: &[&str]) {
    let content = cell.bounding_box().expect("rows are drawn before the ring");
    let inner = content.grown(RING_CLEARANCE);
    let outer = guard::draw(cell, guard, inner, BODY);

    // BODY RAIL TO RING
    for row in rows {
        for (net, rail) in row.rails.iter().filter(|(name, _)| name == BODY) {
            let ring_centre = outer.left + RING_WIDTH / 2;
            let extension = Rect::new(outer.left, rail.bottom, rail.left, rail.top);
            cell.draw(Layer::Metal2, extension, Some(net));
            let via = Rect::centred(ring_centre, rail.bottom + rail.height() / 2, tech::VIA_SIZE, tech::VIA_SIZE);
            cell.draw(Layer::Via1, via, Some(net));
        }
    }

    // PORT LABELS
    let mut labelled: Vec<&String> = Vec::new();
    for (net, rail) in rows.iter().flat_map(|row| row.rails.iter()) {
        if ports.contains(&net.as_str()) && !labelled.contains(&net) {
            let pin = Rect::new(rail.right - rail.height(), rail.bottom, rail.right, rail.top);
            cell.label(net, Layer::Metal2, pin);
            labelled.push(net);
        }
    }
    label_body(cell, outer);
}

/// Labels the body on the ring's bottom bar, one ring width in from its left
/// end.
pub fn label_body(cell: &mut Cell, outer: Rect) {
    let pin = Rect::new(outer.left + RING_WIDTH, outer.bottom, outer.left + RING_WIDTH * 2, outer.bottom + RING_WIDTH);
    cell.label(BODY, Layer::Metal1, pin);
}

/// Splits a rectangle into the fewest tiles of at most `largest` on a side,
/// a `gap` apart, so that a deck that merges touching shapes still sees
/// separate tiles.
pub fn tiles(rect: Rect, largest: Nm, gap: Nm) -> Vec<Rect> {
    // Each tile but the last is on the grid; the last takes the remainder, so
    // the count grows until it too fits.
    let split = |low: Nm, high: Nm| -> Vec<(Nm, Nm)> {
        let mut count = 1;
        loop {
            let size = Nm(((high - low).0 - gap.0 * (count - 1)) / count / tech::GRID.0 * tech::GRID.0);
            let last = low + (size + gap) * (count - 1);
            if high - last <= largest {
                let tile = |index: i64| {
                    let start = low + (size + gap) * index;
                    (start, if index == count - 1 { high } else { start + size })
                };
                return (0..count).map(tile).collect();
            }
            count += 1;
        }
    };
    let mut tiles = Vec::new();
    for (bottom, top) in split(rect.bottom, rect.top) {
        for (left, right) in split(rect.left, rect.right) {
            tiles.push(Rect::new(left, bottom, right, top));
        }
    }
    tiles
}

