use super::ResArray;
use crate::geometry::{Nm, Rect};
use crate::tech::{self, Guard, Layer, BODY};
use crate::tiler::row::{half_on_grid, RAIL_PITCH, RAIL_WIDTH, STRIP_WIDTH};
use crate::tiler::{self, guard, Cell, RING_CLEARANCE};

/// Space between neighbouring units and their head bars.
pub(super) const UNIT_SPACE: Nm = Nm(300);
const RAIL_CLEARANCE: Nm = Nm(500);
/// Shortest tap rail, well over the area of Mn.d.
const MIN_RAIL_LENGTH: Nm = Nm(1000);
/// Height of the Metal1 over each head. The bars are wide lines under M1.e.
pub(super) const HEAD_BAR_HEIGHT: Nm = Nm(1000);

// SPACES CHECKED AT BUILD
const _: () = {
    assert!(UNIT_SPACE.0 >= tech::POLY_SPACE.0 && UNIT_SPACE.0 >= tech::METAL1_WIDE_SPACE.0);
    let ring_gap = RING_CLEARANCE.0 - tech::PSD_ENCLOSE_PACTIV_PWELL.0;
    assert!(ring_gap >= tech::PSD_SPACE.0 && ring_gap >= tech::EXTBLOCK_PSD_SPACE.0);
};

pub fn draw(description: &ResArray) -> Cell {
    let mut cell = Cell::new(&description.name);
    let w = description.unit_w;
    let positions = description.series as usize;
    let parallel = description.parallel as usize;
    let dummies = description.dummies as usize;
    let units = 2 * dummies + positions * parallel;
    let left_of = |index: usize| (w + UNIT_SPACE) * index as i64;
    let working = |position: usize, copy: usize| left_of(dummies + position * parallel + copy);

    // PORTS OF THE STRING
    // Node n follows n positions from A. It lies on the bottom heads when n is
    // even and on the top heads when n is odd.
    let mut ports = vec![(0, "A".to_string())];
    for (k, units) in description.tap_units().iter().enumerate() {
        ports.push((*units as usize, format!("T{k}")));
    }
    let bottom_ports: Vec<&(usize, String)> = ports.iter().filter(|(node, _)| node % 2 == 0).collect();
    let top_ports: Vec<&(usize, String)> = ports.iter().filter(|(node, _)| node % 2 == 1).collect();

    // VERTICAL PLAN
    // Head bars reach outward from their contacts, so that the Metal1 between
    // neighbouring heads stays a small part of a unit.
    let bottom_bar_low = RAIL_PITCH * (bottom_ports.len() as i64 - 1) + RAIL_WIDTH + RAIL_CLEARANCE;
    let bottom_bar = (bottom_bar_low, bottom_bar_low + HEAD_BAR_HEIGHT);
    let bottom_contact = bottom_bar.1 - tech::METAL1_ENDCAP_CONT - tech::CONT_SIZE;
    let poly_bottom = bottom_contact - tech::POLY_ENCLOSE_CONT;
    let body_bottom = bottom_contact + tech::CONT_SIZE + tech::RPPD_SALBLOCK_CONT_SPACE;
    let body_top = body_bottom + description.unit_l;
    let top_contact = body_top + tech::RPPD_SALBLOCK_CONT_SPACE;
    let poly_top = top_contact + tech::CONT_SIZE + tech::POLY_ENCLOSE_CONT;
    let top_bar_low = top_contact - tech::METAL1_ENDCAP_CONT;
    let top_bar = (top_bar_low, top_bar_low + HEAD_BAR_HEIGHT);
    let first_top_rail = top_bar.1 + RAIL_CLEARANCE;

    // UNITS
    for index in 0..units {
        let left = left_of(index);
        cell.draw(Layer::GatPoly, Rect::new(left, poly_bottom, left + w, poly_top), None);
        for x in contact_centres(left, w) {
            for y in [bottom_contact, top_contact] {
                cell.draw(Layer::Cont, Rect::new(x - tech::CONT_SIZE / 2, y, x + tech::CONT_SIZE / 2, y + tech::CONT_SIZE), None);
            }
        }
    }
    let array = Rect::new(Nm(0), poly_bottom, left_of(units - 1) + w, poly_top);
    // pSD, EXTBlock and SalBlock share their side edges.
    let enclosure = tech::RPPD_PSD_ENCLOSURE.max(tech::RPPD_EXTBLOCK_ENCLOSURE).max(tech::SALBLOCK_EXTENSION);
    let body = Rect::new(array.left - enclosure, body_bottom, array.right + enclosure, body_top);
    cell.draw(Layer::SalBlock, body, None);
    cell.draw(Layer::PSd, array.grown(enclosure), None);
    cell.draw(Layer::ExtBlock, array.grown(enclosure), None);

    // HEAD BARS
    // Each node's bar joins the heads of the positions on both sides of it.
    let mut bars = Vec::new();
    for node in 0..=positions {
        let mut lefts = Vec::new();
        if node > 0 {
            lefts.extend((0..parallel).map(|copy| working(node - 1, copy)));
        }
        if node < positions {
            lefts.extend((0..parallel).map(|copy| working(node, copy)));
        }
        let left = *lefts.iter().min().expect("a node joins a unit: series is at least 1 (res_array check)");
        let right = *lefts.iter().max().expect("a node joins a unit: series is at least 1 (res_array check)") + w;
        let (low, high) = if node % 2 == 0 { bottom_bar } else { top_bar };
        let net = ports.iter().find(|(n, _)| *n == node).map(|(_, net)| net.as_str());
        let bar = Rect::new(left, low, right, high);
        cell.draw(Layer::Metal1, bar, net);
        bars.push(bar);
    }
    let mut dummy_bars = Vec::new();
    for range in [0..dummies, units - dummies..units] {
        if range.is_empty() {
            continue;
        }
        for (low, high) in [bottom_bar, top_bar] {
            let bar = Rect::new(left_of(range.start), low, left_of(range.end - 1) + w, high);
            cell.draw(Layer::Metal1, bar, Some(BODY));
            dummy_bars.push(bar);
        }
    }

    // TAP RAILS
    let mut rails = Vec::new();
    for (index, (node, net)) in bottom_ports.iter().enumerate() {
        rails.push((net, *node, RAIL_PITCH * (bottom_ports.len() - 1 - index) as i64));
    }
    for (index, (node, net)) in top_ports.iter().enumerate() {
        rails.push((net, *node, first_top_rail + RAIL_PITCH * index as i64));
    }
    // Each rail runs from its via to the nearer side of the array, where its pin
    // sits, so that little rail lies between a pin and its tap.
    for (net, node, rail_bottom) in rails {
        let bar = bars[node];
        let centre = bar.left + half_on_grid(bar.width());
        let via_bottom = rail_bottom + (RAIL_WIDTH - tech::VIA_SIZE) / 2;
        let via = Rect::new(centre - tech::VIA_SIZE / 2, via_bottom, centre - tech::VIA_SIZE / 2 + tech::VIA_SIZE, via_bottom + tech::VIA_SIZE);
        cell.draw(Layer::Via1, via, Some(net));
        let (from, to) = if node % 2 == 0 {
            (via.bottom - tech::METAL_ENDCAP_VIA, bar.top)
        } else {
            (bar.bottom, via.top + tech::METAL_ENDCAP_VIA)
        };
        let strip_left = centre - STRIP_WIDTH / 2;
        cell.draw(Layer::Metal1, Rect::new(strip_left, from, strip_left + STRIP_WIDTH, to), Some(net));

        let rail_top = rail_bottom + RAIL_WIDTH;
        let (rail, pin) = if centre - array.left <= array.right - centre {
            let right = (via.right + tech::METAL_ENDCAP_VIA).max(array.left + MIN_RAIL_LENGTH);
            (Rect::new(array.left, rail_bottom, right, rail_top), Rect::new(array.left, rail_bottom, array.left + RAIL_WIDTH, rail_top))
        } else {
            let left = (via.left - tech::METAL_ENDCAP_VIA).min(array.right - MIN_RAIL_LENGTH);
            (Rect::new(left, rail_bottom, array.right, rail_top), Rect::new(array.right - RAIL_WIDTH, rail_bottom, array.right, rail_top))
        };
        cell.draw(Layer::Metal2, rail, Some(net));
        cell.label(net, Layer::Metal2, pin);
    }

    // GUARD RING AND DUMMY TIES
    let content = cell.bounding_box().expect("units are drawn before the ring");
    let outer = guard::draw(&mut cell, Guard::Substrate, content.grown(RING_CLEARANCE), BODY);
    for bar in dummy_bars {
        let tie = if bar.left == array.left {
            Rect::new(outer.left, bar.bottom, bar.left, bar.top)
        } else {
            Rect::new(bar.right, bar.bottom, outer.right, bar.top)
        };
        cell.draw(Layer::Metal1, tie, Some(BODY));
    }
    tiler::label_body(&mut cell, outer);
    cell
}

/// Centres of a row of contacts across a unit, spaced by Cnt.b and kept Cnt.d inside its sides.
fn contact_centres(left: Nm, w: Nm) -> Vec<Nm> {
    let pitch = tech::CONT_SIZE + tech::CONT_SPACE;
    let room = w - tech::POLY_ENCLOSE_CONT * 2;
    let count = (room + tech::CONT_SPACE).0 / pitch.0;
    let used = pitch * count - tech::CONT_SPACE;
    let first = left + tech::POLY_ENCLOSE_CONT + half_on_grid(room - used) + tech::CONT_SIZE / 2;
    (0..count).map(|i| first + pitch * i).collect()
}
