use super::{CapArray, CapGroup};
use crate::netlist::{line, um};
use crate::tech::{BODY, MIM_MODEL};

/// Writes a cap_cmim line for each unit, top plate first.
pub fn write(description: &CapArray, text: &mut String) {
    let size = format!("w={} l={}", um(description.unit_w), um(description.unit_l));
    for group in CapGroup::ALL {
        for index in 0..group.units(description) {
            line(text, format!("X{}_{index} {} {} {MIM_MODEL} {size}", group.top(), group.top(), group.bottom()));
        }
    }

    // LVS drops these shorted units on both sides and does not count them.
    for index in 0..description.dummy_units() {
        line(text, format!("XDUMMY_{index} {BODY} {BODY} {MIM_MODEL} {size}"));
    }
}
