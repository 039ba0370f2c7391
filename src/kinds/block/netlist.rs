use std::collections::HashMap;

use super::Block;
use crate::netlist::line;

/// One subcircuit call for each instance, in the order of the description,
/// with the net of each port of its cell in the cell's port order.
pub fn write(block: &Block, text: &mut String) {
    let nets: HashMap<(&str, &str), &str> = block
        .nets
        .iter()
        .flat_map(|(net, members)| members.iter().map(move |member| ((member.instance.as_str(), member.port.as_str()), net.as_str())))
        .collect();

    for instance in &block.instances {
        let ports = instance.ports.as_ref().expect("a block is netlisted once load_library has resolved it");
        let mut words = vec![format!("X{}", instance.name)];
        words.extend(ports.iter().map(|port| nets[&(instance.name.as_str(), port.as_str())].to_string()));
        words.push(instance.cell.clone());
        line(text, words.join(" "));
    }
}
