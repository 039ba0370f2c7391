use super::{count, length, name, value, DescribeError, Guard};
use crate::geometry::Nm;
use crate::tech;

pub(super) const KEYS: &[&str] = &["name", "kind", "kit", "unit_w", "unit_l", "c2_units", "columns", "dummies", "guard"];

/// Two floating capacitors C1 and C2 = C1 / 2 of cap_cmim units, each unit a
/// unit_w by unit_l MIM.
#[derive(Debug, Clone, PartialEq)]
pub struct CapDescription {
    pub name: String,
    pub unit_w: Nm,
    pub unit_l: Nm,
    pub c2_units: u32,
    pub columns: u32,
    pub dummies: u32,
}

impl CapDescription {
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

    pub fn units(self, description: &CapDescription) -> u32 {
        match self {
            CapGroup::C1TopP | CapGroup::C1TopN => description.c2_units,
            CapGroup::C2TopP | CapGroup::C2TopN => description.c2_units / 2,
        }
    }
}

/// The group of the upper and the lower half of each column, left to right.
/// The lower half of column j is the upper half of column (columns - 1 - j), so
/// every group is point symmetric about the array centre.
pub fn cap_half_blocks(description: &CapDescription) -> Vec<(CapGroup, CapGroup)> {
    use CapGroup::*;
    const BLOCK: [CapGroup; 6] = [C1TopP, C2TopP, C1TopN, C1TopP, C2TopN, C1TopN];
    let upper: Vec<CapGroup> = (0..description.columns as usize).map(|i| BLOCK[i % BLOCK.len()]).collect();
    (0..upper.len()).map(|j| (upper[j], upper[upper.len() - 1 - j])).collect()
}

// RULES
pub(super) fn cap(table: &toml::Table) -> Result<CapDescription, DescribeError> {
    let guard: Guard = value(table, "guard", "guard is substrate or nwell")?;
    if guard != Guard::Substrate {
        return Err(DescribeError::BadValue {
            key: "guard".into(),
            value: table["guard"].to_string(),
            rule: "cap_array sits in a substrate ring".into(),
        });
    }
    let name = name(table)?;
    let unit_w = length(table, "unit_w", tech::MIM_MIN_WIDTH, "MIM.a", tech::MIM_MAX_SIDE)?;
    let unit_l = length(table, "unit_l", tech::MIM_MIN_WIDTH, "MIM.a", tech::MIM_MAX_SIDE)?;
    area(unit_w, unit_l)?;
    let c2_units = count(table, "c2_units", 1, 240)?;
    let columns = count(table, "columns", 1, 48)?;
    let dummies = count(table, "dummies", 1, 4)?;

    // CENTRING
    if columns % 6 != 0 {
        return Err(DescribeError::BadValue {
            key: "columns".into(),
            value: columns.to_string(),
            rule: "cannot be centred: the upper halves of the columns hold C1 top-P, C1 top-N, C2 top-P and C2 top-N as 2:2:1:1, so columns is a multiple of 6".into(),
        });
    }
    if (3 * c2_units) % columns != 0 || (3 * c2_units / columns) % 2 != 0 {
        return Err(DescribeError::BadValue {
            key: "c2_units".into(),
            value: c2_units.to_string(),
            rule: format!(
                "cannot be centred with columns = {columns}: rows = 3 x c2_units / columns must be a whole even number, so that every column splits into an upper and a lower half"
            ),
        });
    }
    let description = CapDescription { name, unit_w, unit_l, c2_units, columns, dummies };
    total_area(&description)?;
    Ok(description)
}

fn um2(nm2: i64) -> String {
    let text = format!("{:.6}", nm2 as f64 / 1e6);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn area(w: Nm, l: Nm) -> Result<(), DescribeError> {
    let area = w.0 * l.0;
    let key = "unit_w x unit_l".to_string();
    let value = format!("{} x {} = {} um2", w.um(), l.um(), um2(area));
    if area < tech::MIM_MIN_AREA_NM2 {
        return Err(DescribeError::BelowRule { key, value, rule: "MIM.f", minimum: format!("{} um2", um2(tech::MIM_MIN_AREA_NM2)) });
    }
    if area > tech::MIM_MAX_AREA_NM2 {
        return Err(DescribeError::AboveRule { key, value, rule: "MIM.g", maximum: format!("{} um2", um2(tech::MIM_MAX_AREA_NM2)) });
    }
    Ok(())
}

fn total_area(description: &CapDescription) -> Result<(), DescribeError> {
    let units = 3 * description.c2_units + description.dummy_units();
    let area = description.unit_w.0 * description.unit_l.0 * units as i64;
    if area > tech::MIM_MAX_TOTAL_AREA_NM2 {
        return Err(DescribeError::AboveRule {
            key: "unit_w x unit_l x units".into(),
            value: format!("{} x {} x {units} = {} um2 of MIM, dummies included", description.unit_w.um(), description.unit_l.um(), um2(area)),
            rule: "MIM.gR",
            maximum: format!("{} um2", um2(tech::MIM_MAX_TOTAL_AREA_NM2)),
        });
    }
    Ok(())
}

// TESTS
#[cfg(test)]
mod tests {
    use super::*;

    fn description(c2_units: u32, columns: u32) -> CapDescription {
        CapDescription { name: "c".into(), unit_w: Nm(5000), unit_l: Nm(5000), c2_units, columns, dummies: 1 }
    }

    #[test]
    fn every_group_is_point_symmetric() {
        for (c2_units, columns) in [(4, 6), (8, 6), (8, 12), (16, 12), (24, 18)] {
            let d = description(c2_units, columns);
            let blocks = cap_half_blocks(&d);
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
