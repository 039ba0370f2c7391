use serde::Deserialize;

use super::common::{self, count, length, Side};
use super::Kind;
use crate::geometry::Nm;
use crate::tech::{self, Device, Guard};
use crate::tiler::Cell;
use crate::Error;

mod layout;
mod netlist;

/// A cascoded current mirror of ratio 1:ratio, the mirror row below the
/// cascode row. Side A is the input, side B the output.
#[derive(Debug, Clone, PartialEq)]
pub struct CascodeMirror {
    pub name: String,
    pub device: Device,
    pub ratio: u32,
    pub mirror_finger_w: Nm,
    pub mirror_l: Nm,
    pub cascode_finger_w: Nm,
    pub cascode_l: Nm,
    /// Dummies at each row end.
    pub dummies: u32,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Keys {
    name: String,
    device: Device,
    guard: Guard,
    ratio: u32,
    mirror_finger_w: f64,
    mirror_l: f64,
    cascode_finger_w: f64,
    cascode_l: f64,
    dummies: u32,
}

pub const PORTS: [&str; 5] = ["IN", "OUT", "VC", "S", tech::BODY];

impl Kind for CascodeMirror {
    fn parse(table: toml::Table) -> Result<CascodeMirror, Error> {
        let keys: Keys = common::keys(table, "cascode_mirror")?;
        common::guard_for(keys.guard, keys.device)?;
        let width = |key: &str, um: f64| length(key, um, tech::MOS_MIN_FINGER_WIDTH, "Act.a", tech::MOS_MAX_FINGER_WIDTH);
        let gate = |key: &str, um: f64| length(key, um, tech::GATE_MIN_LENGTH, "Gat.a1", tech::MOS_MAX_LENGTH);
        Ok(CascodeMirror {
            name: common::name(keys.name)?,
            device: keys.device,
            ratio: count("ratio", keys.ratio, 1, common::RATIO)?,
            mirror_finger_w: width("mirror_finger_w", keys.mirror_finger_w)?,
            mirror_l: gate("mirror_l", keys.mirror_l)?,
            cascode_finger_w: width("cascode_finger_w", keys.cascode_finger_w)?,
            cascode_l: gate("cascode_l", keys.cascode_l)?,
            dummies: count("dummies", keys.dummies, 1, common::DUMMIES)?,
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

impl CascodeMirror {
    /// Units of the input side. An odd ratio needs two input units, so that
    /// the output units can sit half on each side of them.
    pub fn input_units(&self) -> u32 {
        if self.ratio % 2 == 0 { 1 } else { 2 }
    }

    /// The units of one mirror row, left to right: output units split evenly
    /// around the input units, so that both share one centroid.
    pub fn row(&self) -> Vec<Side> {
        let input = self.input_units() as usize;
        let half = input * self.ratio as usize / 2;
        let mut row = vec![Side::B; half];
        row.extend(vec![Side::A; input]);
        row.extend(vec![Side::B; half]);
        row
    }
}
