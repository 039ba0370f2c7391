use serde::Deserialize;

use super::common::{self, count, length, Side};
use super::Kind;
use crate::geometry::Nm;
use crate::tech::{self, Device, Guard};
use crate::tiler::Cell;
use crate::Error;

mod layout;
mod netlist;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Pattern {
    Interdigitated,
    CommonCentroid,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Sources {
    Common,
    Split,
}

/// Two matched MOS devices A and B, in units of two fingers around one drain.
#[derive(Debug, Clone, PartialEq)]
pub struct DiffPair {
    pub name: String,
    pub device: Device,
    pub finger_w: Nm,
    pub l: Nm,
    /// Fingers of each side.
    pub fingers: u32,
    pub pattern: Pattern,
    pub sources: Sources,
    /// Dummies at each row end.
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
    pattern: Pattern,
    sources: Sources,
    dummies: u32,
}

impl Kind for DiffPair {
    fn parse(table: toml::Table) -> Result<DiffPair, Error> {
        let keys: Keys = common::keys(table, "diff_pair")?;
        common::guard_for(keys.guard, keys.device)?;
        let fingers = count("fingers", keys.fingers, 2, common::FINGERS)?;

        // Units are two fingers around a shared drain. Both patterns need an
        // even unit count a side: the interdigitated row is mirrored about its
        // middle, and the common centroid puts half of each side's units in
        // each of two rows.
        let rule = match keys.pattern {
            Pattern::Interdigitated => "a mirrored interdigitation (ABAB BABA) needs an even unit count of two fingers a side, so fingers is a multiple of 4",
            Pattern::CommonCentroid => "common centroid needs an even unit count in each of two rows, so fingers is a multiple of 4",
        };
        if fingers % 4 != 0 {
            return Err(Error::value("fingers", fingers, format!("cannot be centred: {rule}")));
        }
        Ok(DiffPair {
            name: common::name(keys.name)?,
            device: keys.device,
            finger_w: length("finger_w", keys.finger_w, tech::MOS_MIN_FINGER_WIDTH, "Act.a", tech::MOS_MAX_FINGER_WIDTH)?,
            l: length("l", keys.l, tech::GATE_MIN_LENGTH, "Gat.a1", tech::MOS_MAX_LENGTH)?,
            fingers,
            pattern: keys.pattern,
            sources: keys.sources,
            dummies: count("dummies", keys.dummies, 1, common::DUMMIES)?,
        })
    }

    fn name(&self) -> &str {
        &self.name
    }

    fn ports(&self) -> Vec<String> {
        let names: &[&str] = match self.sources {
            Sources::Split => &["DA", "DB", "GA", "GB", "SA", "SB", tech::BODY],
            Sources::Common => &["DA", "DB", "GA", "GB", "S", tech::BODY],
        };
        names.iter().map(|port| port.to_string()).collect()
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

impl DiffPair {
    /// The source net of a side.
    pub fn source(&self, side: Side) -> &'static str {
        match (self.sources, side) {
            (Sources::Common, _) => "S",
            (Sources::Split, Side::A) => "SA",
            (Sources::Split, Side::B) => "SB",
        }
    }

    /// The units of each row, left to right, bottom row first. Each unit is
    /// two fingers around one drain.
    pub fn rows(&self) -> Vec<Vec<Side>> {
        let units = (self.fingers / 2) as usize;
        match self.pattern {
            Pattern::Interdigitated => {
                // ABAB then its mirror image BABA, so that both sides share
                // one centroid.
                let half: Vec<Side> = (0..units).map(|i| if i % 2 == 0 { Side::A } else { Side::B }).collect();
                let row = half.iter().chain(half.iter().rev()).copied().collect();
                vec![row]
            }
            Pattern::CommonCentroid => {
                // ABBA ABBA ... in the bottom row and its complement above, so that
                // both sides share one centroid in x and in y.
                let bottom: Vec<Side> =
                    (0..units).map(|i| if i % 4 == 0 || i % 4 == 3 { Side::A } else { Side::B }).collect();
                let top = bottom.iter().map(|side| if *side == Side::A { Side::B } else { Side::A }).collect();
                vec![bottom, top]
            }
        }
    }
}
