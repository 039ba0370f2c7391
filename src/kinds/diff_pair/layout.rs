use super::{DiffPair, Sources};
use crate::geometry::Nm;
use crate::kinds::common::Side;
use crate::tech::BODY;
use crate::tiler::{self, Cell, Row, Sharing, ROW_GAP};

pub fn draw(description: &DiffPair) -> Cell {
    let mut cell = Cell::new(&description.name);
    let source = |side: Side| description.source(side).to_string();
    let drain = |side: Side| if side == Side::A { "DA".to_string() } else { "DB".to_string() };
    let gate = |side: Side| if side == Side::A { "GA".to_string() } else { "GB".to_string() };
    let split = description.sources == Sources::Split;

    let mut diffusion_nets = vec![source(Side::A)];
    if split {
        diffusion_nets.push(source(Side::B));
    }
    diffusion_nets.extend([drain(Side::A), drain(Side::B)]);
    let gate_nets = vec![gate(Side::A), gate(Side::B), BODY.to_string()];
    let mut matched = vec![(drain(Side::A), drain(Side::B)), (gate(Side::A), gate(Side::B))];
    if split {
        matched.push((source(Side::A), source(Side::B)));
    }

    let mut rows = Vec::new();
    let mut bottom = Nm(0);
    for units in description.rows() {
        let elements = tiler::unit_elements(&units, description.dummies, Sharing::WhereNetsAgree, source, gate, drain);
        let row = Row { device: description.device, finger_w: description.finger_w, l: description.l, elements, matched: matched.clone() };
        let drawn = row.draw(&mut cell, Nm(0), bottom, &diffusion_nets, &gate_nets);
        bottom = drawn.top + ROW_GAP;
        rows.push(drawn);
    }

    // STRAPS
    // A nets on the left and B nets on the right, each pair at the same
    // distance. A common source gets a strap on both sides.
    if split {
        tiler::strap_rows(&mut cell, &rows, &["SA", "DA", "GA"], &["SB", "DB", "GB"]);
    } else {
        tiler::strap_rows(&mut cell, &rows, &["DA", "GA", "S"], &["DB", "GB", "S"]);
    }
    let ports: Vec<&str> = diffusion_nets.iter().chain(&gate_nets).map(String::as_str).collect();
    tiler::finish(&mut cell, description.device.guard(), &rows, &ports);
    cell
}
