use super::CascodeMirror;
use crate::geometry::{Nm, Rect};
use crate::kinds::common::Side;
use crate::tech::{self, Layer, BODY};
use crate::tiler::{self, Cell, Row, Sharing, ROW_GAP};

pub fn draw(description: &CascodeMirror) -> Cell {
    let mut cell = Cell::new(&description.name);
    let units = description.row();
    let net = |a: &str, b: &str, side: Side| if side == Side::A { a.to_string() } else { b.to_string() };
    let strings = |names: &[&str]| names.iter().map(|name| name.to_string()).collect::<Vec<String>>();

    // MIRROR ROW
    let elements = tiler::unit_elements(&units, description.dummies, Sharing::WhereNetsAgree, |_| "S".to_string(), |_| "IN".to_string(), |side| net("X1", "X2", side));
    let row = Row { device: description.device, finger_w: description.mirror_finger_w, l: description.mirror_l, elements, matched: Vec::new() };
    let mirror = row.draw(&mut cell, Nm(0), Nm(0), &strings(&["S", "X1", "X2"]), &strings(&["IN", BODY]));

    // CASCODE ROW
    // Every cascode unit is an island of its own, so that the input unit and
    // the output units see the same diffusion on both sides. The row is
    // centred on the mirror row.
    let elements = tiler::unit_elements(&units, description.dummies, Sharing::Never, |side| net("X1", "X2", side), |_| "VC".to_string(), |side| net("IN", "OUT", side));
    let row = Row { device: description.device, finger_w: description.cascode_finger_w, l: description.cascode_l, elements, matched: Vec::new() };
    let centre = (mirror.activ.left + mirror.activ.right) / 2;
    let cascode = tiler::draw_centred(&row, &mut cell, centre, mirror.top + ROW_GAP, &strings(&["X1", "X2", "IN", "OUT"]), &strings(&["VC", BODY]));

    // SOURCE RAIL FROM BOTH ENDS
    // A Metal3 line over the source rail joins its two ends, so that the
    // units at both ends of the row see the same source potential.
    if let Some((_, rail)) = mirror.rails.iter().find(|(name, _)| name == "S") {
        cell.draw(Layer::Metal3, *rail, Some("S"));
        let centre_y = rail.bottom + rail.height() / 2;
        for x in [rail.left + tech::METAL_ENDCAP_VIA + tech::VIA_SIZE / 2, rail.right - tech::METAL_ENDCAP_VIA - tech::VIA_SIZE / 2] {
            cell.draw(Layer::Via2, Rect::centred(x, centre_y, tech::VIA_SIZE, tech::VIA_SIZE), Some("S"));
        }
    }

    let rows = [mirror, cascode];
    tiler::strap_rows(&mut cell, &rows, &["X1", "X2", "IN"], &[]);
    tiler::finish(&mut cell, description.device.guard(), &rows, &["IN", "OUT", "VC", "S"]);
    cell
}
