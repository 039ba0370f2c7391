use super::Cell;
use crate::geometry::{Nm, Rect};
use crate::tech::{self, Device, Layer};

/// One position along a row of fingers, left to right.
#[derive(Debug, Clone, PartialEq)]
pub enum Element {
    Diffusion(String),
    Gate(String),
    /// Activ ends here and starts again after Act.b.
    Break,
}

pub struct Row {
    pub device: Device,
    pub finger_w: Nm,
    pub l: Nm,
    pub elements: Vec<Element>,
    /// Pairs of matched nets. The strips of both nets of a pair reach as far
    /// as the farther of their two rails, so that each carries the same Metal1
    /// and passes under the other's rail.
    pub matched: Vec<(String, String)>,
}

/// Where a drawn row ended up: its Metal2 rails by net and its extent.
#[derive(Debug, Clone)]
pub struct DrawnRow {
    pub rails: Vec<(String, Rect)>,
    pub top: Nm,
    pub activ: Rect,
}

// DRAWN SIZES
pub const RAIL_WIDTH: Nm = Nm(300);
pub const RAIL_PITCH: Nm = Nm(600);
/// Metal1 strips are wide enough to land a via with V1.c on both sides.
pub const STRIP_WIDTH: Nm = Nm(tech::VIA_SIZE.0 + 2 * tech::METAL1_ENCLOSE_VIA.0);
/// Narrow fingers get a contact pad this high (Cnt.a plus Cnt.c on both sides).
pub const CONTACT_PAD: Nm = Nm(tech::CONT_SIZE.0 + 2 * tech::ACTIV_ENCLOSE_CONT.0);
/// Gate contacts sit this far above the Activ, so that their Metal1 keeps M1.b
/// from the source and drain strips when the gate is short.
const GATE_CONTACT_RISE: Nm = Nm(300);
const RAIL_CLEARANCE: Nm = Nm(300);

/// A Metal1 strip from a diffusion or gate contact down or up to its rail.
struct Strip {
    centre: Nm,
    rail_bottom: Nm,
    net: String,
    gate: bool,
}

impl Row {
    fn narrow(&self) -> bool {
        self.finger_w < CONTACT_PAD
    }

    /// Width of a contacted diffusion between two gates. A contact pad keeps
    /// Act.c from each gate, so that the diffusion next to the gate stays as
    /// wide as the finger for the drain and source extension the rules name.
    pub fn inner_width(&self) -> Nm {
        if self.narrow() {
            CONTACT_PAD + tech::ACTIV_GATE_EXTENSION * 2
        } else {
            tech::CONT_SIZE + tech::ACTIV_CONT_POLY_SPACE * 2
        }
    }

    /// Width of a contacted diffusion at an end of the Activ.
    pub fn end_width(&self) -> Nm {
        let width = if self.narrow() {
            CONTACT_PAD + tech::ACTIV_GATE_EXTENSION
        } else {
            tech::ACTIV_ENCLOSE_CONT + tech::CONT_SIZE + tech::ACTIV_CONT_POLY_SPACE
        };
        width.max(tech::ACTIV_GATE_EXTENSION)
    }

    /// Draws the row with its lowest rail at `bottom`. Source and drain rails lie
    /// below the Activ in the order given, gate rails above it.
    pub fn draw(&self, cell: &mut Cell, left: Nm, bottom: Nm, diffusion_nets: &[String], gate_nets: &[String]) -> DrawnRow {
        let pmos = self.device.is_pmos();

        // VERTICAL PLAN
        let diffusion_rail = |net: &str| {
            let index = diffusion_nets.iter().position(|name| name == net).expect("the caller gives every diffusion net a rail");
            bottom + RAIL_PITCH * index as i64
        };
        let activ_bottom = bottom + RAIL_PITCH * (diffusion_nets.len() as i64 - 1) + RAIL_WIDTH + RAIL_CLEARANCE + tech::POLY_ENDCAP;
        let activ_top = activ_bottom + self.finger_w;
        let pad_top = if self.narrow() { self.pad_centre(activ_bottom) - CONTACT_PAD / 2 + CONTACT_PAD } else { activ_top };
        let gate_contact_bottom = pad_top + GATE_CONTACT_RISE;
        let head_top = gate_contact_bottom + tech::CONT_SIZE + tech::POLY_ENCLOSE_CONT;
        let first_gate_rail = head_top + RAIL_CLEARANCE;
        let gate_rail = |net: &str| {
            let index = gate_nets.iter().position(|name| name == net).expect("the caller gives every gate net a rail");
            first_gate_rail + RAIL_PITCH * index as i64
        };
        let top = first_gate_rail + RAIL_PITCH * (gate_nets.len() as i64 - 1) + RAIL_WIDTH;

        // FINGERS
        let mut x = left;
        let mut segment_left = left;
        let mut activ_rects = Vec::new();
        let mut strips: Vec<Strip> = Vec::new();
        let count = self.elements.len();
        for (index, element) in self.elements.iter().enumerate() {
            match element {
                Element::Diffusion(net) => {
                    let at_left = index == 0 || self.elements[index - 1] == Element::Break;
                    let at_right = index + 1 == count || self.elements[index + 1] == Element::Break;
                    let width = if at_left || at_right { self.end_width() } else { self.inner_width() };
                    let centre = if at_left {
                        x + tech::ACTIV_ENCLOSE_CONT + tech::CONT_SIZE / 2
                    } else if at_right {
                        x + width - tech::ACTIV_ENCLOSE_CONT - tech::CONT_SIZE / 2
                    } else {
                        x + width / 2
                    };
                    self.contacts(cell, centre, activ_bottom, activ_top, net);
                    strips.push(Strip { centre, rail_bottom: diffusion_rail(net), net: net.clone(), gate: false });
                    x = x + width;
                    if at_right {
                        activ_rects.push(Rect::new(segment_left, activ_bottom, x, activ_top));
                    }
                }
                Element::Gate(net) => {
                    let centre = x + half_on_grid(self.l);
                    cell.draw(Layer::GatPoly, Rect::new(x, activ_bottom - tech::POLY_ENDCAP, x + self.l, head_top), Some(net));
                    let head = tech::CONT_SIZE + tech::POLY_ENCLOSE_CONT * 2;
                    let (head_left, head_right) = if self.l >= head {
                        (x, x + self.l)
                    } else {
                        (centre - head / 2, centre - head / 2 + head)
                    };
                    cell.draw(Layer::GatPoly, Rect::new(head_left, head_top - head, head_right, head_top), Some(net));
                    cell.draw(Layer::Cont, Rect::new(centre - tech::CONT_SIZE / 2, gate_contact_bottom, centre + tech::CONT_SIZE / 2, gate_contact_bottom + tech::CONT_SIZE), Some(net));
                    strips.push(Strip { centre, rail_bottom: gate_rail(net), net: net.clone(), gate: true });
                    x = x + self.l;
                }
                Element::Break => {
                    x = x + tech::ACTIV_SPACE;
                    segment_left = x;
                }
            }
        }
        for rect in &activ_rects {
            cell.draw(Layer::Activ, *rect, None);
        }

        // METAL1 STRIPS AND VIAS
        let via_bottom = |rail_bottom: Nm| rail_bottom + (RAIL_WIDTH - tech::VIA_SIZE) / 2;
        let partner = |net: &str| {
            self.matched.iter().find_map(|(a, b)| {
                if a == net {
                    Some(b.clone())
                } else if b == net {
                    Some(a.clone())
                } else {
                    None
                }
            })
        };
        for Strip { centre, rail_bottom, net, gate } in &strips {
            let via = Rect::new(*centre - tech::VIA_SIZE / 2, via_bottom(*rail_bottom), *centre - tech::VIA_SIZE / 2 + tech::VIA_SIZE, via_bottom(*rail_bottom) + tech::VIA_SIZE);
            let (from, to) = if *gate {
                let far = partner(net).map_or(*rail_bottom, |other| gate_rail(&other).max(*rail_bottom));
                (gate_contact_bottom - tech::METAL1_ENDCAP_CONT, via_bottom(far) + tech::VIA_SIZE + tech::METAL_ENDCAP_VIA)
            } else {
                let far = partner(net).map_or(*rail_bottom, |other| diffusion_rail(&other).min(*rail_bottom));
                (via_bottom(far) - tech::METAL_ENDCAP_VIA, self.top_contact(activ_top) + tech::METAL1_ENDCAP_CONT)
            };
            cell.draw(Layer::Metal1, Rect::new(*centre - STRIP_WIDTH / 2, from, *centre - STRIP_WIDTH / 2 + STRIP_WIDTH, to), Some(net));
            cell.draw(Layer::Via1, via, Some(net));
        }

        // RAILS
        let activ = activ_rects.iter().copied().reduce(|a, b| a.union(&b)).expect("a row ends in a diffusion, so it has Activ");
        let mut rails = Vec::new();
        for net in diffusion_nets {
            rails.push((net.clone(), Rect::new(activ.left, diffusion_rail(net), activ.right, diffusion_rail(net) + RAIL_WIDTH)));
        }
        for net in gate_nets {
            rails.push((net.clone(), Rect::new(activ.left, gate_rail(net), activ.right, gate_rail(net) + RAIL_WIDTH)));
        }
        for (net, rect) in &rails {
            cell.draw(Layer::Metal2, *rect, Some(net));
        }

        // IMPLANT
        if pmos {
            let gates = Rect::new(activ.left, activ.bottom, activ.right, activ.top);
            cell.draw(Layer::PSd, gates.grown(tech::PSD_ENCLOSE_PGATE), None);
        }

        DrawnRow { rails, top, activ }
    }

    /// Centre height of the contact pads on a narrow finger. A finger width that
    /// is an odd multiple of the grid has its middle off the grid, so the pads
    /// sit on the grid point just below it.
    fn pad_centre(&self, activ_bottom: Nm) -> Nm {
        activ_bottom + half_on_grid(self.finger_w)
    }

    fn contact_rows(&self, activ_bottom: Nm, activ_top: Nm) -> Vec<Nm> {
        if self.narrow() {
            return vec![self.pad_centre(activ_bottom) - tech::CONT_SIZE / 2];
        }
        let room = activ_top - activ_bottom - tech::ACTIV_ENCLOSE_CONT * 2;
        let pitch = tech::CONT_SIZE + tech::CONT_SPACE;
        let count = ((room + tech::CONT_SPACE).0 / pitch.0).max(1);
        let used = pitch * count - tech::CONT_SPACE;
        let first = activ_bottom + tech::ACTIV_ENCLOSE_CONT + ((room - used) / 2).ceil_to(tech::GRID);
        (0..count).map(|i| first + pitch * i).collect()
    }

    fn top_contact(&self, activ_top: Nm) -> Nm {
        let activ_bottom = activ_top - self.finger_w;
        *self.contact_rows(activ_bottom, activ_top).last().expect("contact_rows gives one row at least") + tech::CONT_SIZE
    }

    fn contacts(&self, cell: &mut Cell, centre: Nm, activ_bottom: Nm, activ_top: Nm, net: &str) {
        if self.narrow() {
            let pad = Rect::centred(centre, self.pad_centre(activ_bottom), CONTACT_PAD, CONTACT_PAD);
            cell.draw(Layer::Activ, pad, None);
        }
        for y in self.contact_rows(activ_bottom, activ_top) {
            cell.draw(Layer::Cont, Rect::new(centre - tech::CONT_SIZE / 2, y, centre + tech::CONT_SIZE / 2, y + tech::CONT_SIZE), Some(net));
        }
    }
}

/// Half a length, rounded down to the drawing grid.
pub fn half_on_grid(length: Nm) -> Nm {
    Nm(length.0 / 2 / tech::GRID.0 * tech::GRID.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    // GRID
    #[test]
    fn narrow_fingers_of_odd_width_stay_on_the_grid() {
        for width in [150, 155, 165, 205, 295] {
            let elements = vec![Element::Diffusion("S".into()), Element::Gate("G".into()), Element::Diffusion("D".into())];
            let row = Row { device: Device::LvNmos, finger_w: Nm(width), l: tech::GATE_MIN_LENGTH, elements, matched: Vec::new() };
            let mut cell = Cell::new("row");
            row.draw(&mut cell, Nm(0), Nm(0), &["S".into(), "D".into()], &["G".into()]);
            for shape in &cell.shapes {
                let r = shape.rect;
                let on_grid = [r.left, r.bottom, r.right, r.top].iter().all(|edge| edge.0 % tech::GRID.0 == 0);
                assert!(on_grid, "finger_w {width} nm puts {:?} off the grid at {r:?}", shape.layer);
            }
        }
    }
}
