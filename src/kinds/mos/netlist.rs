use super::Mos;
use crate::netlist::mos;
use crate::tech::BODY;

pub fn write(description: &Mos, text: &mut String) {
    mos(text, "M1", ["D", "G", "S", BODY], description.device, description.finger_w * description.fingers as i64, description.l, description.fingers);

    // Dummies are off and shorted: gate on the body, both sides on the
    // source, at both row ends.
    for index in 0..description.dummies {
        mos(text, &format!("DUMMY_L{index}"), ["S", BODY, "S", BODY], description.device, description.finger_w, description.l, 1);
        mos(text, &format!("DUMMY_R{index}"), ["S", BODY, "S", BODY], description.device, description.finger_w, description.l, 1);
    }
}
