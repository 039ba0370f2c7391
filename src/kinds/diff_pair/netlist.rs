use super::DiffPair;
use crate::kinds::common::Side;
use crate::netlist::mos;
use crate::tech::BODY;

pub fn write(pair: &DiffPair, text: &mut String) {
    let width = pair.finger_w * pair.fingers as i64;
    mos(text, "MA", ["DA", "GA", pair.source(Side::A), BODY], pair.device, width, pair.l, pair.fingers);
    mos(text, "MB", ["DB", "GB", pair.source(Side::B), BODY], pair.device, width, pair.l, pair.fingers);

    for (row, units) in pair.rows().iter().enumerate() {
        let (Some(first), Some(last)) = (units.first(), units.last()) else {
            continue;
        };
        for (end, side) in [("L", *first), ("R", *last)] {
            for index in 0..pair.dummies {
                let net = pair.source(side);
                mos(text, &format!("DUMMY{row}_{end}{index}"), [net, BODY, net, BODY], pair.device, pair.finger_w, pair.l, 1);
            }
        }
    }
}
