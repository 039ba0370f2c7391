use super::Mos;
use crate::geometry::Nm;
use crate::tech::BODY;
use crate::tiler::{self, Cell, Element, Row};

pub fn draw(description: &Mos) -> Cell {
    let mut cell = Cell::new(&description.name);
    let (source, drain, gate) = ("S".to_string(), "D".to_string(), "G".to_string());
    let mut elements = Vec::new();
    for _ in 0..description.dummies {
        elements.push(Element::Diffusion(source.clone()));
        elements.push(Element::Gate(BODY.into()));
    }
    elements.push(Element::Diffusion(source.clone()));
    for finger in 0..description.fingers {
        elements.push(Element::Gate(gate.clone()));
        elements.push(Element::Diffusion(if finger % 2 == 0 { drain.clone() } else { source.clone() }));
    }

    // An odd finger count ends on the drain. The dummies there stand on an
    // island of their own with both sides on the source, so that no dummy
    // loads the drain.
    if description.fingers % 2 == 1 && description.dummies > 0 {
        elements.push(Element::Break);
        elements.push(Element::Diffusion(source.clone()));
    }
    for _ in 0..description.dummies {
        elements.push(Element::Gate(BODY.into()));
        elements.push(Element::Diffusion(source.clone()));
    }

    let row = Row { device: description.device, finger_w: description.finger_w, l: description.l, elements, matched: Vec::new() };
    let mut gate_nets = vec![gate];
    if description.dummies > 0 {
        gate_nets.push(BODY.into());
    }
    let drawn = row.draw(&mut cell, Nm(0), Nm(0), &[source, drain], &gate_nets);
    tiler::finish(&mut cell, description.device.guard(), &[drawn], &["D", "G", "S"]);
    cell
}
