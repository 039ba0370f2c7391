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

const MAX_RATIO: f64 = 4.0;

/// A string of identical rppd units from A, with taps after a geometric run of unit counts.
#[derive(Debug, Clone, PartialEq)]
pub struct ResArray {
    pub name: String,
    pub unit_w: Nm,
    pub unit_l: Nm,
    /// Units from A to the last tap.
    pub series: u32,
    /// Units in parallel at each position of the string.
    pub parallel: u32,
    /// Dummy units at each end of the array.
    pub dummies: u32,
    pub taps: u32,
    pub tap_low: f64,
    pub tap_high: f64,
}

impl ResArray {
    /// Positions from A to each tap. Tap k sits after the nearest whole number to
    /// series x (tap_low / tap_high) x (tap_high / tap_low)^(k / (taps - 1)).
    pub fn tap_units(&self) -> Vec<u32> {
        let first = self.series as f64 * self.tap_low / self.tap_high;
        (0..self.taps).map(|k| (first * self.step().powi(k as i32)).round() as u32).collect()
    }

    /// The geometric target of each tap, against the nominal value.
    pub fn targets(&self) -> Vec<f64> {
        (0..self.taps).map(|k| self.tap_low * self.step().powi(k as i32)).collect()
    }

    /// The geometric step from one tap to the next.
    pub fn step(&self) -> f64 {
        (self.tap_high / self.tap_low).powf(1.0 / (self.taps - 1) as f64)
    }

    /// Positions of the nominal value, where a tap would read 1.
    pub fn nominal_units(&self) -> f64 {
        self.series as f64 / self.tap_high
    }

    pub fn tap_ports(&self) -> Vec<String> {
        (0..self.taps).map(|k| format!("T{k}")).collect()
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Keys {
    name: String,
    guard: Guard,
    unit_w: f64,
    unit_l: f64,
    series: u32,
    parallel: u32,
    dummies: u32,
    taps: u32,
    tap_low: f64,
    tap_high: f64,
}

impl Kind for ResArray {
    fn parse(table: toml::Table) -> Result<ResArray, Error> {
        let keys: Keys = common::keys(table, "res_array")?;
        if keys.guard != Guard::Substrate {
            return Err(Error::value("guard", common::quoted_guard(keys.guard), "rppd sits in a substrate ring"));
        }

        let description = ResArray {
            name: common::name(keys.name)?,
            unit_w: length("unit_w", keys.unit_w, tech::RPPD_MIN_WIDTH, "Rppd.a", tech::RPPD_MAX_WIDTH)?,
            unit_l: length("unit_l", keys.unit_l, tech::RPPD_MIN_LENGTH, "Rppd.e", tech::RPPD_MAX_LENGTH)?,
            series: count("series", keys.series, 1, common::SERIES)?,
            parallel: count("parallel", keys.parallel, 1, common::PARALLEL)?,
            dummies: count("dummies", keys.dummies, 0, common::DUMMIES)?,
            taps: count("taps", keys.taps, 2, common::TAPS)?,
            tap_low: ratio("tap_low", keys.tap_low)?,
            tap_high: ratio("tap_high", keys.tap_high)?,
        };
        if description.tap_high <= description.tap_low {
            return Err(Error::value(
                "tap_high",
                description.tap_high,
                format!("tap_high is above tap_low = {}", description.tap_low),
            ));
        }
        taps_fit(&description)?;
        Ok(description)
    }

    fn name(&self) -> &str {
        &self.name
    }

    fn ports(&self) -> Vec<String> {
        let mut ports = vec!["A".to_string()];
        ports.extend(self.tap_ports());
        ports.push(tech::BODY.into());
        ports
    }

    fn layout(&self) -> Cell {
        layout::draw(self)
    }

    fn netlist(&self, text: &mut String) {
        netlist::write(self, text)
    }

    fn report(&self, _cell: &Cell) -> String {
        report::lines(self)
    }
}

// CHECKS
fn ratio(key: &str, ratio: f64) -> Result<f64, Error> {
    common::finite(key, ratio)?;
    if ratio <= 0.0 || ratio > MAX_RATIO {
        return Err(Error::value(key, crate::error::number(ratio), format!("a tap ratio is above 0 and at most {MAX_RATIO}")));
    }
    Ok(ratio)
}

fn taps_fit(description: &ResArray) -> Result<(), Error> {
    let units = description.tap_units();
    let refuse = |detail: String| {
        Error::value("taps", description.taps, format!("a tap count that doesn't fit the units: {detail}"))
    };
    if units[0] < 1 {
        return Err(refuse(format!(
            "T0 sits after 0 units, outside the string of series = {}",
            description.series
        )));
    }
    if let Some(k) = (1..units.len()).find(|k| units[*k] == units[k - 1]) {
        return Err(refuse(format!(
            "T{} and T{k} both sit after {} units of series = {}",
            k - 1,
            units[k],
            description.series
        )));
    }
    Ok(())
}
