use super::CascodeMirror;
use crate::geometry::Nm;
use crate::kinds::common::Side;
use crate::tech::BODY;
use crate::tiler::{self, Cell, Row, ROW_GAP};

pub fn draw(description: &CascodeMirror) -> Cell {
    let mut cell = Cell::new(&description.name);
    let units = description.row();
    let net = |a: &str, b: &str, side: Side| if side == Side::A { a.to_string() } else { b.to_string() };

    let mirror_elements = tiler::unit_elements(&units, description.dummies, |_| "S".to_string(), |_| "IN".to_string(), |side| net("X1", "X2", side));
    let cascode_elements = tiler::unit_elements(&units, description.dummies, |side| net("X1", "X2", side), |_| "VC".to_string(), |side| net("IN", "OUT", side));

    let strings = |names: &[&str]| names.iter().map(|name| name.to_string()).collect::<Vec<String>>();
    let mirror_row = Row { device: description.device, finger_w: description.mirror_finger_w, l: description.mirror_l, elements: mirror_elements };
    let drawn_mirror = mirror_row.draw(&mut cell, Nm(0), Nm(0), &strings(&["S", "X1", "X2"]), &strings(&["IN", BODY]));
    let cascode_row = Row { device: description.device, finger_w: description.cascode_finger_w, l: description.cascode_l, elements: cascode_elements };
    let drawn_cascode = cascode_row.draw(&mut cell, Nm(0), drawn_mirror.top + ROW_GAP, &strings(&["X1", "X2", "IN", "OUT"]), &strings(&["VC", BODY]));

    let rows = [drawn_mirror, drawn_cascode];
    tiler::strap_rows(&mut cell, &rows);
    tiler::finish(&mut cell, description.device.guard(), &rows, &["IN", "OUT", "VC", "S"]);
    cell
}
