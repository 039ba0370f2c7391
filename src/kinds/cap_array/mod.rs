use serde::Deserialize;

use super::common::{self, count, length};
use super::Kind;
use crate::geometry::Nm;
use crate::tech::{self, Guard};
use crate::tiler::Cell;
use crate::Error;

mod layout;
mod netlist;
pub mod report;

/// Two floating capacitors C1 and C2 = C1 / 2 of cap_cmim units, each unit a
/// unit_w by unit_l MIM.
#[derive(Debug, Clone, PartialEq)]
pub struct CapArray {
    pub name: String,
    pub unit_w: Nm,
    pub unit_l: Nm,
    pub c2_units: u32,
    pub columns: u32,
    pub dummies: u32,
}

impl CapArray {
    pub fn c1_units(&self) -> u32 {
        2 * self.c2_units
    }

    /// Rows of the working array, dummies left out.
    pub fn rows(&self) -> u32 {
        3 * self.c2_units / self.columns
    }

    /// Dummy units in all rings.
    pub fn dummy_units(&self) -> u32 {
        let (columns, rows) = (self.columns + 2 * self.dummies, self.rows() + 2 * self.dummies);
        columns * rows - self.columns * self.rows()
    }
}

/// A quarter of the units: one capacitor with its top plate on one port.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum CapGroup {
    C1TopP,
    C1TopN,
    C2TopP,
    C2TopN,
}

impl CapGroup {
    pub const ALL: [CapGroup; 4] = [CapGroup::C1TopP, CapGroup::C1TopN, CapGroup::C2TopP, CapGroup::C2TopN];

    pub fn top(self) -> &'static str {
        match self {
            CapGroup::C1TopP => "C1P",
            CapGroup::C1TopN => "C1N",
            CapGroup::C2TopP => "C2P",
            CapGroup::C2TopN => "C2N",
        }
    }

    pub fn bottom(self) -> &'static str {
        match self {
            CapGroup::C1TopP => "C1N",
            CapGroup::C1TopN => "C1P",
            CapGroup::C2TopP => "C2N",
            CapGroup::C2TopN => "C2P",
        }
    }

    pub fn units(self, description: &CapArray) -> u32 {
        match self {
            CapGroup::C1TopP | CapGroup::C1TopN => description.c2_units,
            CapGroup::C2TopP | CapGroup::C2TopN => description.c2_units / 2,
        }
    }
}

/// The group of the upper and the lower half of each column, left to right.
/// The lower half of column j is the upper half of column (columns - 1 - j), so
/// every group is point symmetric about the array centre.
pub fn half_blocks(description: &CapArray) -> Vec<(CapGroup, CapGroup)> {
    use CapGroup::*;
    const BLOCK: [CapGroup; 6] = [C1TopP, C2TopP, C1TopN, C1TopP, C2TopN, C1TopN];
    let upper: Vec<CapGroup> = (0..description.columns as usize).map(|i| BLOCK[i % BLOCK.len()]).collect();
    (0..upper.len()).map(|j| (upper[j], upper[upper.len() - 1 - j])).collect()
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Keys {
    name: String,
    guard: Guard,
    unit_w: f64,
    unit_l: f64,
    c2_units: u32,
    columns: u32,
    dummies: u32,
}

/// The capacitors' ports, in subcircuit order before the body.
pub const PLATES: [&str; 4] = ["C1P", "C1N", "C2P", "C2N"];

impl Kind for CapArray {
    fn parse(table: toml::Table) -> Result<CapArray, Error> {
        let keys: Keys = common::keys(table, "cap_array")?;
        if keys.guard != Guard::Substrate {
            return Err(Error::value("guard", common::quoted_guard(keys.guard), "cap_array sits in a substrate ring"));
        }
        let name = common::name(keys.name)?;
        let unit_w = length("unit_w", keys.unit_w, tech::MIM_MIN_WIDTH, "MIM.a", tech::MIM_MAX_SIDE)?;
        let unit_l = length("unit_l", keys.unit_l, tech::MIM_MIN_WIDTH, "MIM.a", tech::MIM_MAX_SIDE)?;
        area(unit_w, unit_l)?;
        let c2_units = count("c2_units", keys.c2_units, 1, common::CAP_UNITS)?;
        let columns = count("columns", keys.columns, 1, common::CAP_COLUMNS)?;
        let dummies = count("dummies", keys.dummies, 1, common::DUMMIES)?;

        // CENTRING
        if columns % 6 != 0 {
            return Err(Error::value(
                "columns",
                columns,
                "cannot be centred: the upper halves of the columns hold C1 top-P, C1 top-N, C2 top-P and C2 top-N as 2:2:1:1, so columns is a multiple of 6",
            ));
        }
        if (3 * c2_units) % columns != 0 || (3 * c2_units / columns) % 2 != 0 {
            return Err(Error::value(
                "c2_units",
                c2_units,
                format!(
                    "cannot be centred with columns = {columns}: rows = 3 x c2_units / columns must be a whole even number, so that every column splits into an upper and a lower half"
                ),
            ));
        }
        let description = CapArray { name, unit_w, unit_l, c2_units, columns, dummies };
        total_area(&description)?;
        Ok(description)
    }

    fn name(&self) -> &str {
        &self.name
    }

    fn ports(&self) -> Vec<String> {
        PLATES.iter().chain([&tech::BODY]).map(|port| port.to_string()).collect()
    }

    fn layout(&self) -> Cell {
        layout::draw(self)
    }

    fn netlist(&self, text: &mut String) {
        netlist::write(self, text)
    }

    fn report(&self, _cell: &Cell) -> String {
        let values = report::capacitances(self);
        format!("c1_pf = {:.4}\nc2_pf = {:.4}\n", values.c1_pf, values.c2_pf)
    }
}

// RULES
fn um2(nm2: i64) -> String {
    let text = format!("{:.6}", nm2 as f64 / 1e6);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn area(w: Nm, l: Nm) -> Result<(), Error> {
    let area = w.0 * l.0;
    let key = "unit_w x unit_l";
    let value = format!("{} x {} = {} um2", w.um(), l.um(), um2(area));
    if area < tech::MIM_MIN_AREA_NM2 {
        return Err(Error::under(key, value, "MIM.f", format!("{} um2", um2(tech::MIM_MIN_AREA_NM2))));
    }
    if area > tech::MIM_MAX_AREA_NM2 {
        return Err(Error::over(key, value, "MIM.g", format!("{} um2", um2(tech::MIM_MAX_AREA_NM2))));
    }
    Ok(())
}

fn total_area(description: &CapArray) -> Result<(), Error> {
    let units = 3 * description.c2_units + description.dummy_units();
    let area = description.unit_w.0 * description.unit_l.0 * units as i64;
    if area > tech::MIM_MAX_TOTAL_AREA_NM2 {
        return Err(Error::over(
            "unit_w x unit_l x units",
            format!("{} x {} x {units} = {} um2 of MIM, dummies included", description.unit_w.um(), description.unit_l.um(), um2(area)),
            "MIM.gR",
            format!("{} um2", um2(tech::MIM_MAX_TOTAL_AREA_NM2)),
        ));
    }
    Ok(())
}

// TESTS
#[cfg(test)]
mod tests {
    use super::*;

    fn description(c2_units: u32, columns: u32) -> CapArray {
        CapArray { name: "c".into(), unit_w: Nm(5000), unit_l: Nm(5000), c2_units, columns, dummies: 1 }
    }

    #[test]
    fn every_group_is_point_symmetric() {
        for (c2_units, columns) in [(4, 6), (8, 6), (8, 12), (16, 12), (24, 18)] {
            let d = description(c2_units, columns);
            let blocks = half_blocks(&d);
            let (columns, rows) = (d.columns as usize, d.rows() as usize);
            let group = |column: usize, row: usize| if row >= rows / 2 { blocks[column].0 } else { blocks[column].1 };
            for column in 0..columns {
                for row in 0..rows {
                    assert_eq!(group(column, row), group(columns - 1 - column, rows - 1 - row), "{c2_units} units, {columns} columns");
                }
            }
            for g in CapGroup::ALL {
                let units = (0..columns).flat_map(|c| (0..rows).map(move |r| (c, r))).filter(|(c, r)| group(*c, *r) == g).count();
                assert_eq!(units as u32, g.units(&d), "{g:?} in {c2_units} units, {columns} columns");
            }
        }
    }

    #[test]
    fn turned_units_swap_the_plates() {
        for g in CapGroup::ALL {
            assert_ne!(g.top(), g.bottom());
        }
        assert_eq!((CapGroup::C1TopP.top(), CapGroup::C1TopN.bottom()), ("C1P", "C1P"));
        assert_eq!((CapGroup::C2TopP.bottom(), CapGroup::C2TopN.top()), ("C2N", "C2N"));
    }

    #[test]
    fn dummy_units_fill_the_rings() {
        // 6 by 4 working units in one ring: 8 by 6 in all.
        assert_eq!(description(8, 6).dummy_units(), 48 - 24);
    }
}
