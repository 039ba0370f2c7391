mod cap;
mod guard;
mod res_array;
mod row;

use crate::describe::{self, Description, Guard, MirrorDescription, MosDescription, PairDescription, Side, Sources};
use crate::geometry::{Cell, Nm, Rect};
use crate::tech::{self, Layer};

pub use guard::RING_WIDTH;
use row::{DrawnRow, Element, Row};

/// Space between the drawn devices and the inner edge of the guard ring. It
/// covers pSD.j (0.30 um from an NFET gate) and M1.b with room to spare.
pub const RING_CLEARANCE: Nm = Nm(600);
const ROW_GAP: Nm = Nm(600);
const STRAP_WIDTH: Nm = Nm(300);
const STRAP_PITCH: Nm = Nm(600);
const BODY: &str = "B";

pub fn tile(description: &Description) -> Cell {
    let mut cell = match description {
        Description::Mos(d) => mos(d),
        Description::Pair(d) => pair(d),
        Description::Mirror(d) => mirror(d),
        Description::ResArray(d) => res_array::draw(d),
        Description::Cap(d) => cap::cap(d),
    };
    cell.normalise();
    cell
}

// MOS UNIT
fn mos(description: &MosDescription) -> Cell {
    let mut cell = Cell::new(&description.name);
    let (s, d, g) = ("S".to_string(), "D".to_string(), "G".to_string());
    let mut elements = Vec::new();
    for _ in 0..description.dummies {
        elements.push(Element::Diffusion(s.clone()));
        elements.push(Element::Gate(BODY.into()));
    }
    elements.push(Element::Diffusion(s.clone()));
    for finger in 0..description.fingers {
        elements.push(Element::Gate(g.clone()));
        elements.push(Element::Diffusion(if finger % 2 == 0 { d.clone() } else { s.clone() }));
    }
    let last = if description.fingers % 2 == 1 { d.clone() } else { s.clone() };
    for _ in 0..description.dummies {
        elements.push(Element::Gate(BODY.into()));
        elements.push(Element::Diffusion(last.clone()));
    }

    let row = Row { device: description.device, finger_w: description.finger_w, l: description.l, elements };
    let mut gate_nets = vec![g];
    if description.dummies > 0 {
        gate_nets.push(BODY.into());
    }
    let drawn = row.draw(&mut cell, Nm(0), Nm(0), &[s, d], &gate_nets);
    finish(&mut cell, description.device.guard(), &[drawn], &["D", "G", "S"]);
    cell
}

// DIFFERENTIAL PAIR
fn pair(description: &PairDescription) -> Cell {
    let mut cell = Cell::new(&description.name);
    let source = |side: Side| match (description.sources, side) {
        (Sources::Common, _) => "S".to_string(),
        (Sources::Split, Side::A) => "SA".to_string(),
        (Sources::Split, Side::B) => "SB".to_string(),
    };
    let drain = |side: Side| if side == Side::A { "DA".to_string() } else { "DB".to_string() };
    let gate = |side: Side| if side == Side::A { "GA".to_string() } else { "GB".to_string() };

    let mut diffusion_nets = vec![source(Side::A)];
    if description.sources == Sources::Split {
        diffusion_nets.push(source(Side::B));
    }
    diffusion_nets.extend([drain(Side::A), drain(Side::B)]);
    let gate_nets = vec![gate(Side::A), gate(Side::B), BODY.to_string()];

    let mut rows = Vec::new();
    let mut bottom = Nm(0);
    for units in describe::pair_rows(description) {
        let elements = unit_elements(&units, description.dummies, source, gate, drain);
        let row = Row { device: description.device, finger_w: description.finger_w, l: description.l, elements };
        let drawn = row.draw(&mut cell, Nm(0), bottom, &diffusion_nets, &gate_nets);
        bottom = drawn.top + ROW_GAP;
        rows.push(drawn);
    }
    strap_rows(&mut cell, &rows);
    let ports: Vec<&str> = diffusion_nets.iter().chain(&gate_nets).map(String::as_str).collect();
    finish(&mut cell, description.device.guard(), &rows, &ports);
    cell
}

// CASCODE MIRROR
/// The mirror row sits below the cascode row. A is the input side, B the output.
fn mirror(description: &MirrorDescription) -> Cell {
    let mut cell = Cell::new(&description.name);
    let units = describe::mirror_row(description);
    let net = |a: &str, b: &str, side: Side| if side == Side::A { a.to_string() } else { b.to_string() };

    let mirror_elements = unit_elements(&units, description.dummies, |_| "S".to_string(), |_| "IN".to_string(), |side| net("X1", "X2", side));
    let cascode_elements = unit_elements(&units, description.dummies, |side| net("X1", "X2", side), |_| "VC".to_string(), |side| net("IN", "OUT", side));

    let strings = |names: &[&str]| names.iter().map(|n| n.to_string()).collect::<Vec<String>>();
    let mirror_row = Row { device: description.device, finger_w: description.mirror_finger_w, l: description.mirror_l, elements: mirror_elements };
    let drawn_mirror = mirror_row.draw(&mut cell, Nm(0), Nm(0), &strings(&["S", "X1", "X2"]), &strings(&["IN", BODY]));
    let cascode_row = Row { device: description.device, finger_w: description.cascode_finger_w, l: description.cascode_l, elements: cascode_elements };
    let drawn_cascode = cascode_row.draw(&mut cell, Nm(0), drawn_mirror.top + ROW_GAP, &strings(&["X1", "X2", "IN", "OUT"]), &strings(&["VC", BODY]));

    let rows = [drawn_mirror, drawn_cascode];
    strap_rows(&mut cell, &rows);
    finish(&mut cell, description.device.guard(), &rows, &["IN", "OUT", "VC", "S"]);
    cell
}

/// A row of two-finger units around shared drains, with dummies at both ends.
/// Neighbouring units share their source diffusion where the nets agree and are
/// broken apart where they do not.
fn unit_elements(
    units: &[Side],
    dummies: u32,
    source: impl Fn(Side) -> String,
    gate: impl Fn(Side) -> String,
    drain: impl Fn(Side) -> String,
) -> Vec<Element> {
    let mut elements = Vec::new();
    let first = source(units[0]);
    for _ in 0..dummies {
        elements.push(Element::Diffusion(first.clone()));
        elements.push(Element::Gate(BODY.into()));
    }
    for (index, side) in units.iter().enumerate() {
        let shared = index > 0 && source(units[index - 1]) == source(*side);
        if index > 0 && !shared {
            elements.push(Element::Break);
        }
        if !shared {
            elements.push(Element::Diffusion(source(*side)));
        }
        elements.push(Element::Gate(gate(*side)));
        elements.push(Element::Diffusion(drain(*side)));
        elements.push(Element::Gate(gate(*side)));
        elements.push(Element::Diffusion(source(*side)));
    }
    let last = source(*units.last().expect("a row has units"));
    for _ in 0..dummies {
        elements.push(Element::Gate(BODY.into()));
        elements.push(Element::Diffusion(last.clone()));
    }
    elements
}

/// Joins the rails of each net that lies in more than one row with a Metal3
/// strap left of the rows, one column a net. The body needs none, because each
/// row ties its body rail to the ring.
fn strap_rows(cell: &mut Cell, rows: &[DrawnRow]) {
    let mut nets: Vec<&String> = Vec::new();
    for (net, _) in rows.iter().flat_map(|r| r.rails.iter()) {
        let rows_with_net = rows.iter().filter(|r| r.rails.iter().any(|(n, _)| n == net)).count();
        if net != BODY && rows_with_net > 1 && !nets.contains(&net) {
            nets.push(net);
        }
    }
    let left = rows.iter().map(|r| r.activ.left).min().expect("rows");
    for (index, net) in nets.iter().enumerate() {
        let centre = left - STRAP_PITCH * (index as i64 + 1);
        let mut vias = Vec::new();
        for (_, rail) in rows.iter().flat_map(|r| r.rails.iter()).filter(|(n, _)| n == *net) {
            let via = Rect::centred(centre, rail.bottom + rail.height() / 2, tech::VIA_SIZE, tech::VIA_SIZE);
            let reach = Rect::new(via.left - tech::METAL_ENDCAP_VIA, rail.bottom, rail.left, rail.top);
            cell.draw(Layer::Metal2, reach, Some(net));
            cell.draw(Layer::Via2, via, Some(net));
            vias.push(via);
        }
        let low = vias.iter().map(|v| v.bottom).min().expect("two rails");
        let high = vias.iter().map(|v| v.top).max().expect("two rails");
        let strap = Rect::new(centre - STRAP_WIDTH / 2, low - tech::METAL_ENDCAP_VIA, centre + STRAP_WIDTH / 2, high + tech::METAL_ENDCAP_VIA);
        cell.draw(Layer::Metal3, strap, Some(net));
    }
}

/// Rings the drawn rows, ties the body rail to the ring and labels every port,
/// the body on the ring and the rest on their rails.
fn finish(cell: &mut Cell, guard: Guard, rows: &[DrawnRow], ports: &[&str]) {
    let content = cell.bounding_box().expect("devices drawn");
    let inner = content.grown(RING_CLEARANCE);
    let outer = guard::draw(cell, guard, inner, BODY);

    // BODY RAIL TO RING
    for row in rows {
        for (net, rail) in row.rails.iter().filter(|(n, _)| n == BODY) {
            let ring_centre = outer.left + RING_WIDTH / 2;
            let extension = Rect::new(outer.left, rail.bottom, rail.left, rail.top);
            cell.draw(Layer::Metal2, extension, Some(net));
            let via = Rect::centred(ring_centre, rail.bottom + rail.height() / 2, tech::VIA_SIZE, tech::VIA_SIZE);
            cell.draw(Layer::Via1, via, Some(net));
        }
    }

    // PORT LABELS
    let mut labelled: Vec<&String> = Vec::new();
    for (net, rail) in rows.iter().flat_map(|r| r.rails.iter()) {
        if ports.contains(&net.as_str()) && !labelled.contains(&net) {
            let pin = Rect::new(rail.right - rail.height(), rail.bottom, rail.right, rail.top);
            cell.label(net, Layer::Metal2, pin);
            labelled.push(net);
        }
    }
    let pin = Rect::new(outer.left + RING_WIDTH, outer.bottom, outer.left + RING_WIDTH * 2, outer.bottom + RING_WIDTH);
    cell.label(BODY, Layer::Metal1, pin);
}
