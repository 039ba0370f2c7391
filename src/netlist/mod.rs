use std::fmt::Write;

use crate::describe::{self, Description, Device, MirrorDescription, MosDescription, PairDescription, Side, Sources};
use crate::geometry::Nm;

mod cap;
mod res_array;

/// The ngspice subcircuit of a description. It is worked out from the
/// description alone, never from the tiler's shapes, so that LVS compares two
/// separate walks.
pub fn netlist(description: &Description) -> String {
    let mut text = String::new();
    match description {
        Description::Mos(d) => mos(&mut text, d),
        Description::Pair(d) => pair(&mut text, d),
        Description::Mirror(d) => mirror(&mut text, d),
        Description::ResArray(d) => res_array::write(&mut text, d),
        Description::Cap(d) => cap::cap(&mut text, d),
    }
    text.push_str(".ends\n");
    text
}

/// Port order of the subcircuit.
pub fn ports(description: &Description) -> Vec<String> {
    let names: &[&str] = match description {
        Description::ResArray(d) => return res_array::ports(d),
        Description::Mos(_) => &["D", "G", "S", "B"],
        Description::Pair(d) if d.sources == Sources::Split => &["DA", "DB", "GA", "GB", "SA", "SB", "B"],
        Description::Pair(_) => &["DA", "DB", "GA", "GB", "S", "B"],
        Description::Mirror(_) => &["IN", "OUT", "VC", "S", "B"],
        Description::Cap(_) => &cap::PORTS,
    };
    names.iter().map(|n| n.to_string()).collect()
}

fn um(value: Nm) -> String {
    let text = format!("{:.3}", value.um());
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

fn device(text: &mut String, name: &str, nets: [&str; 4], device: Device, w: Nm, l: Nm, fingers: u32) {
    writeln!(
        text,
        "X{name} {} {} {} {} {} w={} l={} ng={fingers}",
        nets[0],
        nets[1],
        nets[2],
        nets[3],
        device.model(),
        um(w),
        um(l)
    )
    .unwrap();
}

// MOS UNIT
fn mos(text: &mut String, d: &MosDescription) {
    writeln!(text, ".subckt {} {}", d.name, ports(&Description::Mos(d.clone())).join(" ")).unwrap();
    device(text, "M1", ["D", "G", "S", "B"], d.device, d.finger_w * d.fingers as i64, d.l, d.fingers);

    // Dummies are off and shorted: gate on the body, both sides on the
    // neighbouring diffusion of the row end.
    let right = if d.fingers % 2 == 1 { "D" } else { "S" };
    for index in 0..d.dummies {
        device(text, &format!("DUMMY_L{index}"), ["S", "B", "S", "B"], d.device, d.finger_w, d.l, 1);
        device(text, &format!("DUMMY_R{index}"), [right, "B", right, "B"], d.device, d.finger_w, d.l, 1);
    }
}

// DIFFERENTIAL PAIR
fn pair(text: &mut String, d: &PairDescription) {
    writeln!(text, ".subckt {} {}", d.name, ports(&Description::Pair(d.clone())).join(" ")).unwrap();
    let source = |side: Side| match (d.sources, side) {
        (Sources::Common, _) => "S",
        (Sources::Split, Side::A) => "SA",
        (Sources::Split, Side::B) => "SB",
    };
    let width = d.finger_w * d.fingers as i64;
    device(text, "MA", ["DA", "GA", source(Side::A), "B"], d.device, width, d.l, d.fingers);
    device(text, "MB", ["DB", "GB", source(Side::B), "B"], d.device, width, d.l, d.fingers);

    for (row, units) in describe::pair_rows(d).iter().enumerate() {
        let ends = [("L", units[0]), ("R", *units.last().expect("a row has units"))];
        for (end, side) in ends {
            for index in 0..d.dummies {
                let net = source(side);
                device(text, &format!("DUMMY{row}_{end}{index}"), [net, "B", net, "B"], d.device, d.finger_w, d.l, 1);
            }
        }
    }
}

// CASCODE MIRROR
fn mirror(text: &mut String, d: &MirrorDescription) {
    writeln!(text, ".subckt {} {}", d.name, ports(&Description::Mirror(d.clone())).join(" ")).unwrap();
    let input = 2 * describe::mirror_input_units(d);
    let output = input * d.ratio;
    let (mirror_w, cascode_w) = (d.mirror_finger_w, d.cascode_finger_w);
    device(text, "M1", ["X1", "IN", "S", "B"], d.device, mirror_w * input as i64, d.mirror_l, input);
    device(text, "M2", ["X2", "IN", "S", "B"], d.device, mirror_w * output as i64, d.mirror_l, output);
    device(text, "M3", ["IN", "VC", "X1", "B"], d.device, cascode_w * input as i64, d.cascode_l, input);
    device(text, "M4", ["OUT", "VC", "X2", "B"], d.device, cascode_w * output as i64, d.cascode_l, output);

    // Both rows end in output units, whose sources are S below and X2 above.
    for index in 0..2 * d.dummies {
        device(text, &format!("DUMMY_M{index}"), ["S", "B", "S", "B"], d.device, mirror_w, d.mirror_l, 1);
        device(text, &format!("DUMMY_C{index}"), ["X2", "B", "X2", "B"], d.device, cascode_w, d.cascode_l, 1);
    }
}
