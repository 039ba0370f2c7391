use super::CascodeMirror;
use crate::netlist::mos;
use crate::tech::BODY;

pub fn write(mirror: &CascodeMirror, text: &mut String) {
    let input = 2 * mirror.input_units();
    let output = input * mirror.ratio;
    let (mirror_w, cascode_w) = (mirror.mirror_finger_w, mirror.cascode_finger_w);
    mos(text, "M1", ["X1", "IN", "S", BODY], mirror.device, mirror_w * input as i64, mirror.mirror_l, input);
    mos(text, "M2", ["X2", "IN", "S", BODY], mirror.device, mirror_w * output as i64, mirror.mirror_l, output);
    mos(text, "M3", ["IN", "VC", "X1", BODY], mirror.device, cascode_w * input as i64, mirror.cascode_l, input);
    mos(text, "M4", ["OUT", "VC", "X2", BODY], mirror.device, cascode_w * output as i64, mirror.cascode_l, output);

    // Both rows end in output units, whose sources are S below and X2 above.
    for index in 0..2 * mirror.dummies {
        mos(text, &format!("DUMMY_M{index}"), ["S", BODY, "S", BODY], mirror.device, mirror_w, mirror.mirror_l, 1);
        mos(text, &format!("DUMMY_C{index}"), ["X2", BODY, "X2", BODY], mirror.device, cascode_w, mirror.cascode_l, 1);
    }
}
