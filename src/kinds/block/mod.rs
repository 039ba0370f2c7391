use std::collections::{BTreeMap, HashMap, HashSet};

use serde::Deserialize;

use super::common::{self, Limit};
use super::{Description, Kind};
use crate::tiler::Cell;
use crate::Error;

mod netlist;

/// A cell made of other cells of the library, held by reference. Its nets
/// join the ports of its instances.
#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
    /// Each net with the instance ports it joins, by net name.
    pub nets: BTreeMap<String, Vec<Member>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// The ports of the cell in order, known once the library holding the
    /// cell has been read.
    pub ports: Option<Vec<String>>,
}

/// One port of one instance, `instance.PORT` in the description.
#[derive(Debug, Clone, PartialEq)]
pub struct Member {
    pub instance: String,
    pub port: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Keys {
    name: String,
    ports: Vec<String>,
    instance: Vec<InstanceKeys>,
    nets: BTreeMap<String, Vec<String>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct InstanceKeys {
    name: String,
    cell: String,
}

impl Kind for Block {
    fn parse(table: toml::Table) -> Result<Block, Error> {
        let keys: Keys = common::keys(table, "block")?;
        let name = common::name(keys.name.clone())?;
        build(name.clone(), keys).map_err(|error| error.in_block(&name))
    }

    fn name(&self) -> &str {
        &self.name
    }

    fn ports(&self) -> Vec<String> {
        self.ports.clone()
    }

    /// Panics, as the tiler has no walk for a block yet. `drawable` refuses
    /// a block before any view asks for its layout.
    fn layout(&self) -> Cell {
        panic!("{}", self.unbuilt())
    }

    fn netlist(&self, text: &mut String) {
        netlist::write(self, text)
    }

    // A block has no figures of its own beyond its size.
    fn report(&self, _cell: &Cell) -> String {
        String::new()
    }

    fn drawable(&self) -> Result<(), Error> {
        Err(self.unbuilt())
    }
}

// PARSING
fn build(name: String, keys: Keys) -> Result<Block, Error> {
    // COUNTS
    limit("instance", keys.instance.len(), common::INSTANCES)?;
    limit("nets", keys.nets.len(), common::NETS)?;
    if keys.instance.is_empty() {
        return Err(Error::under("instance", "[]", "the instances of a block", "1"));
    }
    if keys.ports.is_empty() {
        return Err(Error::under("ports", "[]", "the ports of a block, which reach its instances", "1"));
    }

    // PORTS
    let mut spoken: HashMap<String, &str> = HashMap::new();
    for port in &keys.ports {
        let shown = format!("\"{port}\"");
        net_name(port).map_err(|rule| Error::value("ports", &shown, rule))?;
        if let Some(first) = spoken.insert(port.to_ascii_lowercase(), port) {
            let rule = if first == port {
                format!("port {port} is named twice, and each port of a block is named once")
            } else {
                format!("ngspice reads it as port {first}, as it reads names without case, and each port of a block is named once")
            };
            return Err(Error::value("ports", &shown, rule));
        }
    }

    // INSTANCES
    let mut instances: Vec<Instance> = Vec::with_capacity(keys.instance.len());
    let mut names: HashSet<String> = HashSet::new();
    for (index, instance) in keys.instance.into_iter().enumerate() {
        let instance_name = common::name(instance.name).map_err(|error| rekey(error, &format!("instance[{index}].name")))?;
        let cell_key = format!("instance[{index}].cell");
        let cell = common::name(instance.cell).map_err(|error| rekey(error, &cell_key))?;
        if !names.insert(instance_name.clone()) {
            let rule = format!("instance {instance_name} is named twice, and each instance of a block has a name of its own");
            return Err(Error::value(&format!("instance[{index}].name"), format!("\"{instance_name}\""), rule));
        }
        if cell == name {
            let rule = format!("instance {instance_name} holds the block itself, and no block may hold itself");
            return Err(Error::value(&cell_key, format!("\"{cell}\""), rule));
        }
        instances.push(Instance { name: instance_name, cell, ports: None });
    }

    // NETS
    let ports: HashSet<&str> = keys.ports.iter().map(String::as_str).collect();
    let mut nets = BTreeMap::new();
    let mut spoken: HashMap<String, &str> = HashMap::new();
    let mut joined: HashMap<(&str, &str), &str> = HashMap::new();
    for (net, listed) in &keys.nets {
        let refuse = |value: String, rule: String| Error::value(&format!("nets.{net}"), value, rule);
        let shown = || toml::Value::from(listed.clone()).to_string();
        net_name(net).map_err(|rule| refuse(shown(), rule))?;
        if let Some(first) = spoken.insert(net.to_ascii_lowercase(), net) {
            return Err(refuse(shown(), format!("ngspice reads it as net {first}, as it reads names without case")));
        }

        let mut members = Vec::with_capacity(listed.len());
        for text in listed {
            let (instance, port) = member(text, &names).map_err(|rule| refuse(format!("\"{text}\""), rule))?;
            if let Some(other) = joined.insert((instance, port), net) {
                let place = if other == net { format!("in net {net}") } else { format!("in nets {other} and {net}") };
                let rule = format!("port {port} of instance {instance} is named twice, {place}, and each port of an instance joins one net");
                return Err(refuse(format!("\"{text}\""), rule));
            }
            members.push(Member { instance: instance.into(), port: port.into() });
        }

        let port = ports.contains(net.as_str());
        let least = if port { 1 } else { 2 };
        if members.len() < least {
            let rule = match (port, members.len()) {
                (true, _) => format!("port {net} joins no member, and a port joins one or more"),
                (false, 0) => format!("net {net} joins no member, and a net that is no port of the block joins two or more"),
                (false, _) => format!("net {net} joins one member, and a net that is no port of the block joins two or more"),
            };
            return Err(refuse(shown(), rule));
        }
        nets.insert(net.clone(), members);
    }
    for port in &keys.ports {
        if !nets.contains_key(port) {
            let rule = format!("each port of a block is a net of it, so port {port} is a key of [nets]");
            return Err(Error::Missing { file: String::new(), key: format!("nets.{port}"), rule });
        }
    }

    Ok(Block { name, ports: keys.ports, instances, nets })
}

fn limit(key: &str, count: usize, limit: Limit) -> Result<(), Error> {
    common::count(key, u32::try_from(count).unwrap_or(u32::MAX), 0, limit).map(|_| ())
}

/// The rule that a port or net name breaks, if any.
fn net_name(name: &str) -> Result<(), String> {
    if !common::is_port(name) {
        return Err(common::PORT_RULE.into());
    }
    // ngspice lowers the case of its input, so GND would be its ground node.
    if crate::netlist::is_keyword(name) {
        return Err("a port or net may not take the name of an ngspice keyword, whatever its case".into());
    }
    Ok(())
}

/// The instance and port of a member `instance.PORT`.
fn member<'a>(text: &'a str, instances: &HashSet<String>) -> Result<(&'a str, &'a str), String> {
    let garbled = || "a member is INSTANCE.PORT, an instance of the block and a port of its cell".to_string();
    let (instance, port) = text.split_once('.').ok_or_else(garbled)?;
    if instance.is_empty() || port.is_empty() || port.contains('.') {
        return Err(garbled());
    }
    if !instances.contains(instance) {
        return Err(format!("the block has no instance {instance}"));
    }
    Ok((instance, port))
}

/// The same refusal under the key the description gives it.
fn rekey(error: Error, key: &str) -> Error {
    match error {
        Error::Value { file, value, rule, .. } => Error::Value { file, key: key.into(), value, rule },
        Error::Over { file, value, rule, maximum, .. } => Error::Over { file, key: key.into(), value, rule, maximum },
        other => other,
    }
}

// RESOLVING
impl Block {
    /// The block with the port list of each instance, once every description
    /// of the library is read. Refuses a cell that the library does not hold,
    /// a block that holds itself through other blocks, a port that the cell
    /// does not have and a port of an instance left unconnected.
    pub fn resolve(&self, library: &[Description]) -> Result<Block, Error> {
        self.resolved(library).map_err(|error| error.in_block(&self.name))
    }

    fn resolved(&self, library: &[Description]) -> Result<Block, Error> {
        let cells: HashMap<&str, &Description> = library.iter().map(|description| (description.name(), description)).collect();

        // CELLS
        let mut cell_ports: HashMap<&str, Vec<String>> = HashMap::new();
        let mut searched = HashSet::new();
        for (index, instance) in self.instances.iter().enumerate() {
            let key = format!("instance[{index}].cell");
            let shown = format!("\"{}\"", instance.cell);
            let Some(cell) = cells.get(instance.cell.as_str()) else {
                let rule = format!("instance {} names no cell of the library, the descriptions given with the block", instance.name);
                return Err(Error::value(&key, shown, rule));
            };
            if let Some(steps) = self.path_back(&instance.cell, &cells, &mut searched) {
                let rule = format!(
                    "instance {} holds block {}, {}, so block {} would hold itself",
                    instance.name,
                    instance.cell,
                    steps.join(", "),
                    self.name
                );
                return Err(Error::value(&key, shown, rule));
            }
            cell_ports.entry(instance.cell.as_str()).or_insert_with(|| cell.ports());
        }

        // MEMBERS
        let port_sets: HashMap<&str, HashSet<&str>> =
            cell_ports.iter().map(|(cell, ports)| (*cell, ports.iter().map(String::as_str).collect())).collect();
        let cell_of: HashMap<&str, &str> = self.instances.iter().map(|instance| (instance.name.as_str(), instance.cell.as_str())).collect();
        for (net, members) in &self.nets {
            for member in members {
                let cell = cell_of[member.instance.as_str()];
                if !port_sets[cell].contains(member.port.as_str()) {
                    let listed = cell_ports[cell].join(" ");
                    let rule = format!("cell {cell} of instance {} has no port {}, only {listed}", member.instance, member.port);
                    return Err(Error::value(&format!("nets.{net}"), format!("\"{}.{}\"", member.instance, member.port), rule));
                }
            }
        }

        // UNCONNECTED PORTS
        let joined: HashSet<(&str, &str)> =
            self.nets.values().flatten().map(|member| (member.instance.as_str(), member.port.as_str())).collect();
        for instance in &self.instances {
            for port in &cell_ports[instance.cell.as_str()] {
                if !joined.contains(&(instance.name.as_str(), port.as_str())) {
                    let rule = format!(
                        "every port of an instance joins a net, so port {port} of instance {} (cell {}) is a member of one",
                        instance.name, instance.cell
                    );
                    return Err(Error::Missing { file: String::new(), key: format!("nets member {}.{port}", instance.name), rule });
                }
            }
        }

        let mut block = self.clone();
        for instance in &mut block.instances {
            instance.ports = Some(cell_ports[instance.cell.as_str()].clone());
        }
        Ok(block)
    }

    /// The steps `block.instance holds cell` from a cell back to this block,
    /// where the cell is a block that holds this one. Each block is searched
    /// once.
    fn path_back(&self, cell: &str, cells: &HashMap<&str, &Description>, searched: &mut HashSet<String>) -> Option<Vec<String>> {
        let Some(Description::Block(inner)) = cells.get(cell) else {
            return None;
        };
        if !searched.insert(cell.to_string()) {
            return None;
        }
        for instance in &inner.instances {
            let step = format!("{}.{} holds {}", inner.name, instance.name, instance.cell);
            if instance.cell == self.name {
                return Some(vec![step]);
            }
            if let Some(mut steps) = self.path_back(&instance.cell, cells, searched) {
                steps.insert(0, step);
                return Some(steps);
            }
        }
        None
    }

    /// The refusal of every view that needs the block's layout.
    fn unbuilt(&self) -> Error {
        let rule = format!(
            "the layout of block {} is not built yet and comes with the transconductor's layout, so of the views only the netlist takes a block",
            self.name
        );
        Error::value("kind", "\"block\"", rule)
    }
}
