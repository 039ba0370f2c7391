use std::fmt::Write;

use super::um;
use crate::describe::ResArrayDescription;

pub(super) fn ports(d: &ResArrayDescription) -> Vec<String> {
    let mut ports = vec!["A".to_string()];
    ports.extend(d.tap_ports());
    ports.push("B".into());
    ports
}

/// One rppd line a unit, bend count 0. The third terminal is the substrate, B.
pub(super) fn write(text: &mut String, d: &ResArrayDescription) {
    writeln!(text, ".subckt {} {}", d.name, ports(d).join(" ")).unwrap();
    let taps = d.tap_units();
    let node = |units: u32| match taps.iter().position(|t| *t == units) {
        Some(k) => format!("T{k}"),
        None if units == 0 => "A".to_string(),
        None => format!("N{units}"),
    };
    let unit = |text: &mut String, name: String, from: &str, to: &str| {
        writeln!(text, "X{name} {from} {to} B rppd w={} l={} b=0", um(d.unit_w), um(d.unit_l)).unwrap();
    };

    for position in 0..d.series {
        for copy in 0..d.parallel {
            unit(text, format!("R{position}_{copy}"), &node(position), &node(position + 1));
        }
    }

    // Dummies have both heads on the ring.
    for index in 0..d.dummies {
        unit(text, format!("DUMMY_L{index}"), "B", "B");
        unit(text, format!("DUMMY_R{index}"), "B", "B");
    }
}
