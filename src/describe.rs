use std::fmt;
use std::path::Path;

use serde::Deserialize;

use crate::geometry::Nm;
use crate::tech;

mod cap;
mod res_array;
pub use cap::{cap_half_blocks, CapDescription, CapGroup};
pub use res_array::ResArrayDescription;

pub const KIT: &str = "ihp-sg13g2";

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
pub enum Device {
    #[serde(rename = "sg13_lv_nmos")]
    LvNmos,
    #[serde(rename = "sg13_lv_pmos")]
    LvPmos,
}

impl Device {
    pub fn model(self) -> &'static str {
        match self {
            Device::LvNmos => "sg13_lv_nmos",
            Device::LvPmos => "sg13_lv_pmos",
        }
    }

    pub fn is_pmos(self) -> bool {
        self == Device::LvPmos
    }

    /// The ring that ties this device's body.
    pub fn guard(self) -> Guard {
        match self {
            Device::LvNmos => Guard::Substrate,
            Device::LvPmos => Guard::Nwell,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Guard {
    Substrate,
    Nwell,
}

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

#[derive(Debug, Clone, PartialEq)]
pub struct MosDescription {
    pub name: String,
    pub device: Device,
    pub finger_w: Nm,
    pub l: Nm,
    pub fingers: u32,
    pub dummies: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PairDescription {
    pub name: String,
    pub device: Device,
    pub finger_w: Nm,
    pub l: Nm,
    pub fingers: u32,
    pub pattern: Pattern,
    pub sources: Sources,
    pub dummies: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct MirrorDescription {
    pub name: String,
    pub device: Device,
    pub ratio: u32,
    pub mirror_finger_w: Nm,
    pub mirror_l: Nm,
    pub cascode_finger_w: Nm,
    pub cascode_l: Nm,
    pub dummies: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Description {
    Mos(MosDescription),
    Pair(PairDescription),
    Mirror(MirrorDescription),
    ResArray(ResArrayDescription),
    Cap(CapDescription),
}

impl Description {
    pub fn name(&self) -> &str {
        match self {
            Description::Mos(d) => &d.name,
            Description::Pair(d) => &d.name,
            Description::Mirror(d) => &d.name,
            Description::ResArray(d) => &d.name,
            Description::Cap(d) => &d.name,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum DescribeError {
    Unreadable { reason: String },
    Garbled { reason: String },
    UnknownKey { key: String, kind: String },
    MissingKey { key: String, kind: String },
    BadValue { key: String, value: String, rule: String },
    BelowRule { key: String, value: String, rule: &'static str, minimum: String },
    AboveRule { key: String, value: String, rule: &'static str, maximum: String },
}

impl fmt::Display for DescribeError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            DescribeError::Unreadable { reason } => write!(f, "cannot be read ({reason})"),
            DescribeError::Garbled { reason } => {
                write!(f, "is not valid TOML ({})", reason.trim().replace('\n', " "))
            }
            DescribeError::UnknownKey { key, kind } => {
                write!(f, "{key} is not a key of kind {kind} (rule: unknown keys are refused)")
            }
            DescribeError::MissingKey { key, kind } => {
                write!(f, "{key} is missing (rule: kind {kind} needs it)")
            }
            DescribeError::BadValue { key, value, rule } => {
                write!(f, "{key} = {value} is refused ({rule})")
            }
            DescribeError::BelowRule { key, value, rule, minimum } => {
                write!(f, "{key} = {value} is under {rule} (minimum {minimum})")
            }
            DescribeError::AboveRule { key, value, rule, maximum } => {
                write!(f, "{key} = {value} is over {rule} (maximum {maximum})")
            }
        }
    }
}

/// A refused description, with the file it came from.
#[derive(Debug, Clone, PartialEq)]
pub struct FileError {
    pub path: String,
    pub error: DescribeError,
}

impl fmt::Display for FileError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.path, self.error)
    }
}

pub fn load(path: &Path) -> Result<Description, FileError> {
    let wrap = |error| FileError { path: path.display().to_string(), error };
    let text = std::fs::read_to_string(path)
        .map_err(|e| wrap(DescribeError::Unreadable { reason: e.to_string() }))?;
    parse(&text).map_err(wrap)
}

// KEYS
const MOS_KEYS: &[&str] = &["name", "kind", "kit", "device", "finger_w", "l", "fingers", "dummies", "guard"];
const PAIR_KEYS: &[&str] = &[
    "name", "kind", "kit", "device", "finger_w", "l", "fingers", "pattern", "sources", "dummies", "guard",
];
const MIRROR_KEYS: &[&str] = &[
    "name", "kind", "kit", "device", "ratio", "mirror_finger_w", "mirror_l", "cascode_finger_w", "cascode_l", "dummies",
    "guard",
];
const OPTIONAL_KEYS: &[&str] = &["kit"];
const KINDS: &str = "kind is one of mos, diff_pair, cascode_mirror, res_array, cap_array";

pub fn parse(text: &str) -> Result<Description, DescribeError> {
    let table: toml::Table = toml::from_str(text).map_err(|e| {
        let reason = match e.span() {
            Some(span) => {
                let line = text.bytes().take(span.start).filter(|b| *b == b'\n').count() + 1;
                format!("{} at line {line}", e.message())
            }
            None => e.message().to_string(),
        };
        DescribeError::Garbled { reason }
    })?;

    let kind = match table.get("kind") {
        Some(toml::Value::String(kind)) => kind.clone(),
        Some(other) => {
            return Err(DescribeError::BadValue {
                key: "kind".into(),
                value: other.to_string(),
                rule: KINDS.into(),
            })
        }
        None => return Err(DescribeError::MissingKey { key: "kind".into(), kind: "any".into() }),
    };
    let keys = match kind.as_str() {
        "mos" => MOS_KEYS,
        "diff_pair" => PAIR_KEYS,
        "cascode_mirror" => MIRROR_KEYS,
        "res_array" => res_array::KEYS,
        "cap_array" => cap::KEYS,
        _ => {
            return Err(DescribeError::BadValue {
                key: "kind".into(),
                value: format!("\"{kind}\""),
                rule: KINDS.into(),
            })
        }
    };
    check_keys(&table, keys, &kind)?;
    check_kit(&table)?;

    match kind.as_str() {
        "mos" => mos(&table).map(Description::Mos),
        "diff_pair" => pair(&table).map(Description::Pair),
        "cascode_mirror" => mirror(&table).map(Description::Mirror),
        "cap_array" => cap::cap(&table).map(Description::Cap),
        _ => res_array::parse(&table).map(Description::ResArray),
    }
}

fn check_keys(table: &toml::Table, keys: &[&str], kind: &str) -> Result<(), DescribeError> {
    if let Some(key) = table.keys().find(|k| !keys.contains(&k.as_str())) {
        return Err(DescribeError::UnknownKey { key: key.clone(), kind: kind.into() });
    }
    if let Some(key) = keys.iter().find(|k| !OPTIONAL_KEYS.contains(k) && !table.contains_key(**k)) {
        return Err(DescribeError::MissingKey { key: key.to_string(), kind: kind.into() });
    }
    Ok(())
}

fn check_kit(table: &toml::Table) -> Result<(), DescribeError> {
    match table.get("kit") {
        None => Ok(()),
        Some(toml::Value::String(kit)) if kit == KIT => Ok(()),
        Some(other) => Err(DescribeError::BadValue {
            key: "kit".into(),
            value: other.to_string(),
            rule: format!("the only kit is {KIT}"),
        }),
    }
}

// TYPED VALUES
fn value<'de, T: Deserialize<'de>>(table: &toml::Table, key: &str, rule: &str) -> Result<T, DescribeError> {
    let raw = table[key].clone();
    raw.clone().try_into().map_err(|_| DescribeError::BadValue {
        key: key.into(),
        value: raw.to_string(),
        rule: rule.into(),
    })
}

fn device(table: &toml::Table) -> Result<Device, DescribeError> {
    value(table, "device", &format!("devices of {KIT} drawn here are sg13_lv_nmos and sg13_lv_pmos"))
}

fn length(
    table: &toml::Table,
    key: &str,
    minimum: Nm,
    minimum_rule: &'static str,
    maximum: Nm,
) -> Result<Nm, DescribeError> {
    let um: f64 = value(table, key, "a length in um")?;
    let length = Nm::from_um(um);
    if !um.is_finite() || (um * 1000.0 - length.0 as f64).abs() > 1e-6 || length.0 % tech::GRID.0 != 0 {
        return Err(DescribeError::BadValue {
            key: key.into(),
            value: um.to_string(),
            rule: "off the 0.005 um grid of section 3.1".into(),
        });
    }
    if length < minimum {
        return Err(DescribeError::BelowRule {
            key: key.into(),
            value: um.to_string(),
            rule: minimum_rule,
            minimum: format!("{minimum} um"),
        });
    }
    if length > maximum {
        return Err(DescribeError::AboveRule {
            key: key.into(),
            value: um.to_string(),
            rule: "the tiler's largest drawn size",
            maximum: format!("{maximum} um"),
        });
    }
    Ok(length)
}

fn count(table: &toml::Table, key: &str, minimum: u32, maximum: u32) -> Result<u32, DescribeError> {
    let count: i64 = value(table, key, "a whole number")?;
    if count < minimum as i64 {
        return Err(DescribeError::BelowRule {
            key: key.into(),
            value: count.to_string(),
            rule: "the tiler's count range",
            minimum: minimum.to_string(),
        });
    }
    if count > maximum as i64 {
        return Err(DescribeError::AboveRule {
            key: key.into(),
            value: count.to_string(),
            rule: "the tiler's count range",
            maximum: maximum.to_string(),
        });
    }
    Ok(count as u32)
}

fn name(table: &toml::Table) -> Result<String, DescribeError> {
    let name: String = value(table, "name", "a cell name")?;
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || name.starts_with(|c: char| c.is_ascii_digit()) {
        return Err(DescribeError::BadValue {
            key: "name".into(),
            value: format!("\"{name}\""),
            rule: "a cell name is letters, digits and underscores, not starting with a digit".into(),
        });
    }
    Ok(name)
}

fn guard_for(table: &toml::Table, device: Device) -> Result<(), DescribeError> {
    let guard: Guard = value(table, "guard", "guard is substrate or nwell")?;
    if guard != device.guard() {
        return Err(DescribeError::BadValue {
            key: "guard".into(),
            value: table["guard"].to_string(),
            rule: format!(
                "{} sits in {} ring",
                device.model(),
                if device.is_pmos() { "an n-well" } else { "a substrate" }
            ),
        });
    }
    Ok(())
}

fn finger_w(table: &toml::Table) -> Result<Nm, DescribeError> {
    length(table, "finger_w", tech::MOS_MIN_FINGER_WIDTH, "Act.a", tech::MOS_MAX_FINGER_WIDTH)
}

fn gate_length(table: &toml::Table) -> Result<Nm, DescribeError> {
    length(table, "l", tech::GATE_MIN_LENGTH, "Gat.a1", tech::MOS_MAX_LENGTH)
}

// KINDS
fn mos(table: &toml::Table) -> Result<MosDescription, DescribeError> {
    let device = device(table)?;
    guard_for(table, device)?;
    Ok(MosDescription {
        name: name(table)?,
        device,
        finger_w: finger_w(table)?,
        l: gate_length(table)?,
        fingers: count(table, "fingers", 1, 64)?,
        dummies: count(table, "dummies", 0, 4)?,
    })
}

fn pair(table: &toml::Table) -> Result<PairDescription, DescribeError> {
    let device = device(table)?;
    guard_for(table, device)?;
    let pattern: Pattern = value(table, "pattern", "pattern is interdigitated or common_centroid")?;
    let sources: Sources = value(table, "sources", "sources is common or split")?;
    let fingers = count(table, "fingers", 2, 64)?;

    // Units are two fingers around a shared drain; common centroid puts half of
    // each side's units in each row.
    let (step, rule) = match pattern {
        Pattern::Interdigitated => (2, "interdigitated units are two fingers around one drain, so fingers is even"),
        Pattern::CommonCentroid => (4, "common centroid needs an even unit count in each of two rows, so fingers is a multiple of 4"),
    };
    if fingers % step != 0 {
        return Err(DescribeError::BadValue {
            key: "fingers".into(),
            value: fingers.to_string(),
            rule: format!("cannot be centred: {rule}"),
        });
    }
    Ok(PairDescription {
        name: name(table)?,
        device,
        finger_w: finger_w(table)?,
        l: gate_length(table)?,
        fingers,
        pattern,
        sources,
        dummies: count(table, "dummies", 1, 4)?,
    })
}

fn mirror(table: &toml::Table) -> Result<MirrorDescription, DescribeError> {
    let device = device(table)?;
    guard_for(table, device)?;
    Ok(MirrorDescription {
        name: name(table)?,
        device,
        ratio: count(table, "ratio", 1, 8)?,
        mirror_finger_w: length(table, "mirror_finger_w", tech::MOS_MIN_FINGER_WIDTH, "Act.a", tech::MOS_MAX_FINGER_WIDTH)?,
        mirror_l: length(table, "mirror_l", tech::GATE_MIN_LENGTH, "Gat.a1", tech::MOS_MAX_LENGTH)?,
        cascode_finger_w: length(table, "cascode_finger_w", tech::MOS_MIN_FINGER_WIDTH, "Act.a", tech::MOS_MAX_FINGER_WIDTH)?,
        cascode_l: length(table, "cascode_l", tech::GATE_MIN_LENGTH, "Gat.a1", tech::MOS_MAX_LENGTH)?,
        dummies: count(table, "dummies", 1, 4)?,
    })
}

// MIRROR ORDER
/// Units of the input side. An odd ratio needs two input units, so that the
/// output units can sit half on each side of them.
pub fn mirror_input_units(description: &MirrorDescription) -> u32 {
    if description.ratio % 2 == 0 { 1 } else { 2 }
}

/// The units of one mirror row, left to right: output units split evenly
/// around the input units, so that both share one centroid. A is the input.
pub fn mirror_row(description: &MirrorDescription) -> Vec<Side> {
    let input = mirror_input_units(description) as usize;
    let half = input * description.ratio as usize / 2;
    let mut row = vec![Side::B; half];
    row.extend(vec![Side::A; input]);
    row.extend(vec![Side::B; half]);
    row
}

// PAIR ORDER
/// Which side a unit of a pair belongs to.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    A,
    B,
}

/// The units of each row of a pair, left to right, bottom row first.
/// Each unit is two fingers around one drain.
pub fn pair_rows(description: &PairDescription) -> Vec<Vec<Side>> {
    let units = (description.fingers / 2) as usize;
    match description.pattern {
        Pattern::Interdigitated => {
            let row = (0..2 * units).map(|i| if i % 2 == 0 { Side::A } else { Side::B }).collect();
            vec![row]
        }
        Pattern::CommonCentroid => {
            // ABBA ABBA ... in the bottom row and its complement above, so that
            // both sides share one centroid in x and in y.
            let bottom: Vec<Side> =
                (0..units).map(|i| if i % 4 == 0 || i % 4 == 3 { Side::A } else { Side::B }).collect();
            let top = bottom.iter().map(|s| if *s == Side::A { Side::B } else { Side::A }).collect();
            vec![bottom, top]
        }
    }
}
