use super::{DiffPair, Sources};
use crate::geometry::Nm;
use crate::kinds::common::Side;
use crate::tech::BODY;
use crate::tiler::{self, Cell, Row, ROW_GAP};

pub fn draw(description: &DiffPair) -> Cell {
    let mut cell = Cell::new(&description.name);
    let source = |side: Side| description.source(side).to_string();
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
    for units in description.rows() {
        let elements = tiler::unit_elements(&units, description.dummies, source, gate, drain);
        let row = Row { device: description.device, finger_w: description.finger_w, l: description.l, elements };
        let drawn = row.draw(&mut cell, Nm(0), bottom, &diffusion_nets, &gate_nets);
        bottom = drawn.top + ROW_GAP;
        rows.push(drawn);
    }
    tiler::strap_rows(&mut cell, &rows);
    let ports: Vec<&str> = diffusion_nets.iter().chain(&gate_nets).map(String::as_str).collect();
    tiler::finish(&mut cell, description.device.guard(), &rows, &ports);
    cell
}
