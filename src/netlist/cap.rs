use std::fmt::Write;

use super::um;
use crate::describe::{CapDescription, CapGroup};

pub const PORTS: [&str; 5] = ["C1P", "C1N", "C2P", "C2N", "B"];

/// One cap_cmim line a unit, top plate first.
pub fn cap(text: &mut String, d: &CapDescription) {
    writeln!(text, ".subckt {} {}", d.name, PORTS.join(" ")).unwrap();
    let size = format!("w={} l={}", um(d.unit_w), um(d.unit_l));
    for group in CapGroup::ALL {
        for index in 0..group.units(d) {
            writeln!(text, "X{}_{index} {} {} cap_cmim {size}", group.top(), group.top(), group.bottom()).unwrap();
        }
    }

    // LVS drops these shorted units on both sides and does not count them.
    for index in 0..d.dummy_units() {
        writeln!(text, "XDUMMY_{index} B B cap_cmim {size}").unwrap();
    }
}
