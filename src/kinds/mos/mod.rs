use serde::Deserialize;

use super::common::{self, count, length};
use super::Kind;
use crate::geometry::Nm;
use crate::tech::{self, Device, Guard};
use crate::tiler::Cell;
use crate::Error;

mod layout;
mod netlist;

/// One MOS device of several fingers in a row, with dummies at both ends.
#[derive(Debug, Clone, PartialEq)]
pub struct Mos {
    pub name: String,
    pub device: Device,
    pub finger_w: Nm,
    pub l: Nm,
    pub fingers: u32,
    pub dummies: u32,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Keys {
    name: String,
    device: Device,
    guard: Guard,
    finger_w: f64,
    l: f64,
    fingers: u32,
    dummies: u32,
}

pub const PORTS: [&str; 4] = ["D", "G", "S", tech::BODY];

impl Kind for Mos {
    fn parse(table: toml::Table) -> Result<Mos, Error> {
        let keys: Keys = common::keys(table, "mos")?;
        common::guard_for(keys.guard, keys.device)?;
        Ok(Mos {
            name: common::name(keys.name)?,
            device: keys.device,
            finger_w: length("finger_w", keys.finger_w, tech::MOS_MIN_FINGER_WIDTH, "Act.a", tech::MOS_MAX_FINGER_WIDTH)?,
            l: length("l", keys.l, tech::GATE_MIN_LENGTH, "Gat.a1", tech::MOS_MAX_LENGTH)?,
            fingers: count("fingers", keys.fingers, 1, common::FINGERS)?,
            dummies: count("dummies", keys.dummies, 0, common::DUMMIES)?,
        })
    }

    fn name(&self) -> &str {
        &self.name
    }

    fn ports(&self) -> Vec<String> {
        PORTS.iter().map(|port| port.to_string()).collect()
    }

    fn layout(&self) -> Cell {
        layout::draw(self)
    }

    fn netlist(&self, text: &mut String) {
        netlist::write(self, text)
    }

    fn report(&self, cell: &Cell) -> String {
        common::gate_area_report(cell)
    }
}
