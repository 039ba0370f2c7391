use serde::de::DeserializeOwned;

use crate::geometry::{Nm, Rect};
use crate::tech::{self, Device, Guard, Layer};
use crate::tiler::Cell;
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
    let length = Nm::from_um(um);
    if !um.is_finite() || (um * 1000.0 - length.0 as f64).abs() > 1e-6 || length.0 % tech::GRID.0 != 0 {
        return Err(Error::value(key, um, "off the 0.005 um grid of section 3.1"));
    }
    if length < minimum {
        return Err(Error::under(key, um, minimum_rule, format!("{minimum} um")));
    }
    if length > maximum {
        return Err(Error::over(key, um, "the tiler's largest drawn size", format!("{maximum} um")));
    }
    Ok(length)
}

pub fn count(key: &str, count: u32, minimum: u32, maximum: u32) -> Result<u32, Error> {
    if count < minimum {
        return Err(Error::under(key, count, "the tiler's count range", minimum.to_string()));
    }
    if count > maximum {
        return Err(Error::over(key, count, "the tiler's count range", maximum.to_string()));
    }
    Ok(count)
}

pub fn name(name: String) -> Result<String, Error> {
    let letters = name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if name.is_empty() || !letters || name.starts_with(|c: char| c.is_ascii_digit()) {
        return Err(Error::value(
            "name",
            format!("\"{name}\""),
            "a cell name is letters, digits and underscores, not starting with a digit",
        ));
    }
    Ok(name)
}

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
