use serde::de::DeserializeOwned;

use crate::geometry::{Nm, Rect};
use crate::netlist;
use crate::tech::{self, Device, Guard, Layer};
use crate::tiler::Cell;
use crate::error::number;
use crate::Error;

/// Which side of a matched pair a unit belongs to.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    A,
    B,
}

// KEYS
/// The typed keys of a description. Serde refuses unknown keys, missing keys
/// and values of the wrong type, and the message names the key and the kind.
pub fn keys<Keys: DeserializeOwned>(table: toml::Table, kind: &str) -> Result<Keys, Error> {
    let shown = table.clone();
    serde_path_to_error::deserialize(table).map_err(|error| {
        let path = error.path().to_string();
        let key = (path != ".").then_some(path);
        let value = key.as_ref().and_then(|key| shown.get(key)).map(|value| value.to_string());
        let message = error.into_inner().message().trim().replace('\n', " ");
        match missing_key(&message) {
            Some(missing) => Error::Missing { file: String::new(), key: missing, rule: format!("kind {kind} needs it") },
            None => Error::Key { file: String::new(), kind: kind.into(), key, value, message },
        }
    })
}

/// The key that serde's "missing field `KEY`" names.
fn missing_key(message: &str) -> Option<String> {
    let rest = message.strip_prefix("missing field `")?;
    rest.strip_suffix('`').map(str::to_string)
}

// RULE CHECKS
/// A length in um on the manufacturing grid, at or above a rule's minimum and
/// at or below the tiler's largest drawn size.
pub fn length(key: &str, um: f64, minimum: Nm, minimum_rule: &str, maximum: Nm) -> Result<Nm, Error> {
    finite(key, um)?;
    let shown = number(um);
    if um > maximum.um() {
        return Err(Error::over(key, shown, "the tiler's largest drawn size", format!("{maximum} um")));
    }
    let length = Nm::from_um(um);
    if (um * 1000.0 - length.0 as f64).abs() > 1e-6 || length.0 % tech::GRID.0 != 0 {
        return Err(Error::value(key, shown, "off the 0.005 um grid of section 3.1"));
    }
    if length < minimum {
        return Err(Error::under(key, shown, minimum_rule, format!("{minimum} um")));
    }
    Ok(length)
}

/// Refuses NaN and the infinities that TOML spells nan and inf.
pub fn finite(key: &str, value: f64) -> Result<f64, Error> {
    if !value.is_finite() {
        return Err(Error::value(key, value, "not a finite number"));
    }
    Ok(value)
}

/// The largest count of a key, with the reason for it as a noun phrase.
pub struct Limit {
    pub maximum: u32,
    pub reason: &'static str,
}

pub const FINGERS: Limit = Limit { maximum: 64, reason: "the fingers that keep one row at the longest gate inside the largest cell" };
pub const DUMMIES: Limit = Limit { maximum: 4, reason: "the dummies past which more add area and no matching" };
pub const RATIO: Limit = Limit { maximum: 8, reason: "twice the largest mirror ratio of the filter, 1:4" };
pub const SERIES: Limit = Limit { maximum: 400, reason: "the units that keep a string of the narrowest unit inside the largest cell" };
pub const PARALLEL: Limit = Limit { maximum: 8, reason: "the parallel units past which one wider unit gives the same with fewer heads" };
pub const TAPS: Limit = Limit { maximum: 16, reason: "the taps of a 4-bit trim, one bit more than the filter's TRIM[2:0]" };
pub const CAP_UNITS: Limit = Limit { maximum: 240, reason: "the units that keep an array of the least unit inside the largest cell" };
pub const CAP_COLUMNS: Limit = Limit { maximum: 48, reason: "the columns that keep an array of the least unit inside the largest cell" };
pub const INSTANCES: Limit = Limit { maximum: 80036, reason: "the instances of the least cell that fit side by side inside the largest cell" };
pub const NETS: Limit = Limit { maximum: 320144, reason: "a net for each of the four ports of the most instances of the least cell" };

pub fn count(key: &str, count: u32, minimum: u32, limit: Limit) -> Result<u32, Error> {
    if count < minimum {
        return Err(Error::under(key, count, "the least count the tiler draws", minimum.to_string()));
    }
    if count > limit.maximum {
        return Err(Error::over(key, count, limit.reason, limit.maximum.to_string()));
    }
    Ok(count)
}

/// Longest cell name, which is also the stem of each of its files.
pub const NAME_MAX_LENGTH: usize = 64;

pub fn name(name: String) -> Result<String, Error> {
    let shown = format!("\"{name}\"");
    let lower = name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
    if !lower || !name.starts_with(|c: char| c.is_ascii_lowercase()) {
        return Err(Error::value("name", shown, "a cell name is [a-z][a-z0-9_]*, a lower-case letter then lower-case letters, digits and underscores"));
    }
    if name.len() > NAME_MAX_LENGTH {
        return Err(Error::over("name", shown, "the length of a cell name", format!("{NAME_MAX_LENGTH} characters")));
    }
    if tech::is_kit_name(&name) {
        return Err(Error::value("name", shown, format!("a cell may not take the name of a device or model of {}", tech::KIT)));
    }
    if netlist::is_keyword(&name) {
        return Err(Error::value("name", shown, "a cell may not take the name of an ngspice keyword"));
    }
    Ok(name)
}

/// Whether a report value names ports, such as the worst tap T1 or the step
/// T3 to T4.
pub fn is_port_name(value: &str) -> bool {
    let words: Vec<&str> = value.split(' ').collect();
    words.iter().enumerate().all(|(index, word)| if index % 2 == 1 { *word == "to" } else { is_port(word) }) && words.len() % 2 == 1
}

/// Whether a word is a port or net name, an upper-case letter then letters,
/// digits and underscores.
pub fn is_port(word: &str) -> bool {
    word.starts_with(|c: char| c.is_ascii_uppercase()) && word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

pub const PORT_RULE: &str = "a port or net name is [A-Z][A-Za-z0-9_]*, an upper-case letter then letters, digits and underscores";

/// The ring a MOS device must sit in.
pub fn guard_for(guard: Guard, device: Device) -> Result<(), Error> {
    if guard != device.guard() {
        let ring = if device.is_pmos() { "an n-well" } else { "a substrate" };
        return Err(Error::value("guard", quoted_guard(guard), format!("{} sits in {ring} ring", device.model())));
    }
    Ok(())
}

/// A guard as the description spells it.
pub fn quoted_guard(guard: Guard) -> &'static str {
    match guard {
        Guard::Substrate => "\"substrate\"",
        Guard::Nwell => "\"nwell\"",
    }
}

// REPORT
/// Gate area of the working devices in um2: Activ under GatPoly, leaving out
/// the dummies, whose gates sit on the body.
pub fn gate_area_um2(cell: &Cell) -> f64 {
    let mut area = 0.0;
    for poly in cell.shapes_on(Layer::GatPoly).filter(|shape| shape.net.as_deref() != Some(tech::BODY)) {
        for activ in cell.shapes_on(Layer::Activ) {
            if let Some(overlap) = intersection(&poly.rect, &activ.rect) {
                area += overlap.area_um2();
            }
        }
    }
    area
}

/// The report line of a kind whose figure is its working gate area.
pub fn gate_area_report(cell: &Cell) -> String {
    format!("gate_area_um2 = {:.4}\n", gate_area_um2(cell))
}

fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    let left = a.left.max(b.left);
    let right = a.right.min(b.right);
    let bottom = a.bottom.max(b.bottom);
    let top = a.top.min(b.top);
    (left < right && bottom < top).then(|| Rect::new(left, bottom, right, top))
}
