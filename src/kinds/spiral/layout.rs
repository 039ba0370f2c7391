use super::{Spiral, KEEP_OUT, LEAD_BEYOND};
use crate::geometry::{Nm, Rect};
use crate::tech::{self, Guard, Layer};
use crate::tiler::{self, guard, Cell, RING_CLEARANCE};

pub fn draw(spiral: &Spiral) -> Cell {
    let mut cell = Cell::new(&spiral.name);
    let square = Rect::new(Nm(0), Nm(0), spiral.dout, spiral.dout);
    let marker = square.grown(KEEP_OUT);
    let bottom = marker.bottom - LEAD_BEYOND;

    // TURNS AND OUTER LEAD
    for side in spiral.sides() {
        cell.draw(Layer::TopMetal2, side, None);
    }
    let lead = spiral.outer_lead(bottom);
    cell.draw(Layer::TopMetal2, lead, Some("LA"));

    // UNDERPASS
    for via in spiral.vias() {
        cell.draw(Layer::TopVia2, via, None);
    }
    let (band, column) = spiral.underpass(bottom);
    cell.draw(Layer::TopMetal1, band, None);
    cell.draw(Layer::TopMetal1, Rect::new(column.left, Nm(0), column.right, column.top), None);
    cell.draw(Layer::TopMetal1, Rect::new(column.left, bottom, column.right, Nm(0)), Some("LB"));

    // MARKERS
    for layer in [Layer::Ind, Layer::PWellBlock, Layer::NoRcx] {
        cell.draw(layer, marker, None);
    }
    for layer in tech::NOFILL_LAYERS {
        if layer == Layer::GatPoly {
            for tile in tiler::tiles(marker, tech::GATPOLY_NOFILL_MAX_SIDE, tech::GATPOLY_NOFILL_GAP) {
                cell.draw(layer.nofill(), tile, None);
            }
        } else {
            cell.draw(layer.nofill(), marker, None);
        }
    }
    cell.text("inductor2", Layer::Text, spiral.dout / 2, spiral.dout / 2);

    // TERMINALS
    // The deck takes a terminal where an IND pin box on the lead touches the
    // edge of IND, and names it by the IND text on the box.
    for (net, layer, metal) in [("LA", Layer::TopMetal2, lead), ("LB", Layer::TopMetal1, column)] {
        let pin = Rect::new(metal.left, marker.bottom, metal.right, marker.bottom + tech::TOPMETAL2_MIN_WIDTH);
        cell.draw(Layer::IndPin, pin, None);
        cell.text(net, Layer::IndText, (pin.left + pin.right) / 2, (pin.bottom + pin.top) / 2);
        cell.label(net, layer, Rect::new(metal.left, bottom, metal.right, marker.bottom));
    }

    // GUARD RING
    let inner = Rect::new(marker.left, bottom, marker.right, marker.top).grown(RING_CLEARANCE);
    let outer = guard::draw(&mut cell, Guard::Substrate, inner, tech::BODY);
    tiler::label_body(&mut cell, outer);
    cell
}
