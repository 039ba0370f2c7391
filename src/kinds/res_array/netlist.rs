use super::ResArray;
use crate::netlist::{line, um};
use crate::tech::{BODY, RPPD_MODEL};

/// Writes an rppd line for each unit, bend count 0. The third terminal is
/// the substrate, the body pin.
pub fn write(description: &ResArray, text: &mut String) {
    let taps = description.tap_units();
    let node = |units: u32| match taps.iter().position(|tap| *tap == units) {
        Some(k) => format!("T{k}"),
        None if units == 0 => "A".to_string(),
        None => format!("N{units}"),
    };
    let size = format!("w={} l={} b=0", um(description.unit_w), um(description.unit_l));
    let unit = |text: &mut String, name: String, from: &str, to: &str| {
        line(text, format!("X{name} {from} {to} {BODY} {RPPD_MODEL} {size}"));
    };

    for position in 0..description.series {
        for copy in 0..description.parallel {
            unit(text, format!("R{position}_{copy}"), &node(position), &node(position + 1));
        }
    }

    // Dummies have both heads on the ring.
    for index in 0..description.dummies {
        unit(text, format!("DUMMY_L{index}"), BODY, BODY);
        unit(text, format!("DUMMY_R{index}"), BODY, BODY);
    }
}
