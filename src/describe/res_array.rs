use super::{count, length, name, value, DescribeError};
use crate::geometry::Nm;
use crate::tech;

pub(super) const KEYS: &[&str] = &[
    "name", "kind", "kit", "unit_w", "unit_l", "series", "parallel", "dummies", "taps", "tap_low", "tap_high", "guard",
];

const MAX_RATIO: f64 = 4.0;

/// A string of identical rppd units from A, with taps after a geometric run of unit counts.
#[derive(Debug, Clone, PartialEq)]
pub struct ResArrayDescription {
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

impl ResArrayDescription {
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

// PARSE
pub(super) fn parse(table: &toml::Table) -> Result<ResArrayDescription, DescribeError> {
    let guard: String = value(table, "guard", "guard is substrate")?;
    if guard != "substrate" {
        return Err(DescribeError::BadValue {
            key: "guard".into(),
            value: table["guard"].to_string(),
            rule: "rppd sits in a substrate ring".into(),
        });
    }

    let description = ResArrayDescription {
        name: name(table)?,
        unit_w: length(table, "unit_w", tech::RPPD_MIN_WIDTH, "Rppd.a", tech::RPPD_MAX_WIDTH)?,
        unit_l: length(table, "unit_l", tech::RPPD_MIN_LENGTH, "Rppd.e", tech::RPPD_MAX_LENGTH)?,
        series: count(table, "series", 1, 400)?,
        parallel: count(table, "parallel", 1, 8)?,
        dummies: count(table, "dummies", 0, 4)?,
        taps: count(table, "taps", 2, 16)?,
        tap_low: ratio(table, "tap_low")?,
        tap_high: ratio(table, "tap_high")?,
    };
    if description.tap_high <= description.tap_low {
        return Err(DescribeError::BadValue {
            key: "tap_high".into(),
            value: description.tap_high.to_string(),
            rule: format!("tap_high is above tap_low = {}", description.tap_low),
        });
    }
    taps_fit(&description)?;
    Ok(description)
}

fn ratio(table: &toml::Table, key: &str) -> Result<f64, DescribeError> {
    let ratio: f64 = value(table, key, "a ratio to the nominal value, as a decimal number")?;
    if !ratio.is_finite() || ratio <= 0.0 || ratio > MAX_RATIO {
        return Err(DescribeError::BadValue {
            key: key.into(),
            value: ratio.to_string(),
            rule: format!("a tap ratio is above 0 and at most {MAX_RATIO}"),
        });
    }
    Ok(ratio)
}

fn taps_fit(description: &ResArrayDescription) -> Result<(), DescribeError> {
    let units = description.tap_units();
    let refuse = |detail: String| DescribeError::BadValue {
        key: "taps".into(),
        value: description.taps.to_string(),
        rule: format!("a tap count that doesn't fit the units: {detail}"),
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
