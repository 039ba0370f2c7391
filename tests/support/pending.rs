#![allow(dead_code)]

use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, PartialEq)]
pub enum PendingError {
    Unreadable { path: String, reason: String },
    Garbled { path: String, reason: String },
    Unparsed { path: String, line: usize, text: String },
    Undecided { path: String, line: usize, key: String },
    Cyclic { path: String },
}

impl fmt::Display for PendingError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            PendingError::Unreadable { path, reason } => write!(f, "{path} cannot be read ({reason})"),
            PendingError::Garbled { path, reason } => write!(f, "{path} is not valid TOML ({reason})"),
            PendingError::Unparsed { path, line, text } => {
                write!(f, "{path} line {line} has a key and no reason ({text})")
            }
            PendingError::Undecided { path, line, key } => {
                write!(f, "{path} line {line} names {key}, which no decision covers")
            }
            PendingError::Cyclic { path } => write!(f, "{path} includes itself through the files it includes"),
        }
    }
}

impl std::error::Error for PendingError {}

// DECISIONS
/// What must exist for an unbuilt thing to count as built.
#[derive(Debug, Clone, Copy)]
enum Evidence {
    Kind(&'static str),
    Pair(&'static str),
    Guard(&'static str),
    Files(&'static [&'static str]),
    AllFiles(&'static [&'static str]),
    Target(&'static str),
}

const DECISIONS: &[(&str, Evidence)] = &[
    ("cell:mos_unit", Evidence::Kind("mos")),
    ("cell:pair_interdigitated", Evidence::Pair("interdigitated")),
    ("cell:pair_common_centroid", Evidence::Pair("common_centroid")),
    ("cell:guard_substrate", Evidence::Guard("substrate")),
    ("cell:guard_nwell", Evidence::Guard("nwell")),
    ("cell:cascode_mirror", Evidence::Kind("cascode_mirror")),
    ("cell:cap_array", Evidence::Kind("cap_array")),
    ("cell:res_array", Evidence::Kind("res_array")),
    ("cell:spiral", Evidence::Kind("spiral")),
    // The block and its schematic come first, and its layout with the block
    // kind's layout walk.
    ("cell:ota_fd", Evidence::Files(&["src/kinds/block/layout.rs"])),
    // The tuning block's leaves come first, then its schematic, its benches
    // and its layout, and the row stands until all three exist.
    ("cell:gm_tune", Evidence::AllFiles(&["xschem/gm_tune.sch", "benches/tune/tune_startup.cir", "src/kinds/block/layout.rs"])),
    ("cell:gmc_lpf", Evidence::Files(&["cells/gmc_lpf.toml", "xschem/gmc_lpf.sch"])),
    ("tool:netlister", Evidence::Files(&["src/netlist/mod.rs"])),
    ("model:greenhouse", Evidence::Files(&["src/inductor/greenhouse.rs"])),
    ("model:jenei", Evidence::Files(&["src/inductor/jenei.rs"])),
    ("model:asgaran", Evidence::Files(&["src/inductor/asgaran.rs"])),
    ("model:mohan", Evidence::Files(&["src/inductor/mohan.rs"])),
    ("model:lumped", Evidence::Files(&["src/inductor/lumped.rs"])),
    ("study:inductor_table", Evidence::Files(&["doc/inductor_study.md"])),
    ("check:gds_readback", Evidence::Files(&["scripts/readback.py"])),
    ("check:inductor_peer", Evidence::Files(&["scripts/peer.py"])),
    ("check:rule_script", Evidence::Files(&["scripts/rules.py"])),
    ("check:schematic_compare", Evidence::Files(&["scripts/compare.sh"])),
    ("code:gmid_sizing", Evidence::Files(&["src/sizing/mod.rs"])),
    ("view:xschem_schematic", Evidence::Files(&["xschem/gmc_lpf.sch"])),
    ("view:symbol", Evidence::Files(&["xschem/gmc_lpf.sym"])),
    ("view:lef", Evidence::Files(&["cells/gmc_lpf.toml"])),
    ("view:verilog_a", Evidence::Files(&["models/gmc_lpf.va"])),
    ("view:datasheet", Evidence::Files(&["doc/datasheet.md"])),
    ("run:mc500", Evidence::Target("mc")),
    ("run:crossings", Evidence::Target("crossings")),
    ("doc:design_review", Evidence::Files(&["doc/design_review.rst"])),
    ("next:sc_biquad", Evidence::Kind("sc_biquad")),
    ("next:cap_bank", Evidence::Kind("cap_bank")),
    ("next:constant_gm_bias", Evidence::Kind("constant_gm_bias")),
    ("next:sky130_back_end", Evidence::Files(&["src/tech/sky130.rs"])),
];

/// The unbuilt things that a decision covers.
pub fn decided() -> impl Iterator<Item = &'static str> {
    DECISIONS.iter().map(|(key, _)| *key)
}

const UNBUILT: &str = "unbuilt:";
const FAULT: &str = "fault:";
const SIGNOFF: &str = "signoff/piploom.toml";

// ROWS
/// The unbuilt rows of ROOT/signoff/pending whose thing now exists.
pub fn stale_rows(root: &Path) -> Result<Vec<String>, PendingError> {
    let path = root.join("signoff/pending");
    let shown = path.display().to_string();
    let text = read(&path)?;

    let mut stale = Vec::new();
    for (index, row) in text.lines().enumerate() {
        let row = row.trim();
        if row.is_empty() || row.starts_with('#') {
            continue;
        }

        let (key, reason) = row.split_once(char::is_whitespace).unwrap_or((row, ""));
        if reason.trim().is_empty() {
            return Err(PendingError::Unparsed { path: shown, line: index + 1, text: row.into() });
        }
        let Some(thing) = key.strip_prefix(UNBUILT) else {
            continue;
        };

        let built = match thing.strip_prefix(FAULT) {
            Some(name) if !name.is_empty() => has_fault(root, name)?,
            Some(_) => None,
            None => match DECISIONS.iter().find(|(known, _)| *known == thing) {
                Some((_, evidence)) => Some(exists(root, *evidence)?),
                None => None,
            },
        };
        match built {
            Some(true) => stale.push(row.to_string()),
            Some(false) => {}
            None => return Err(PendingError::Undecided { path: shown, line: index + 1, key: key.into() }),
        }
    }
    Ok(stale)
}

// EVIDENCE
fn exists(root: &Path, evidence: Evidence) -> Result<bool, PendingError> {
    let cell_has = |key: &str, value: &str, cell: &toml::Table| cell.get(key).and_then(|v| v.as_str()) == Some(value);
    Ok(match evidence {
        Evidence::Kind(kind) => cells(root)?.iter().any(|cell| cell_has("kind", kind, cell)),
        Evidence::Pair(pattern) => cells(root)?
            .iter()
            .any(|cell| cell_has("kind", "diff_pair", cell) && cell_has("pattern", pattern, cell)),
        Evidence::Guard(guard) => cells(root)?.iter().any(|cell| cell_has("guard", guard, cell)),
        Evidence::Files(paths) => paths.iter().any(|path| root.join(path).is_file()),
        Evidence::AllFiles(paths) => paths.iter().all(|path| root.join(path).is_file()),
        Evidence::Target(target) => has_target(&read(&root.join("Makefile"))?, target),
    })
}

fn read(path: &Path) -> Result<String, PendingError> {
    std::fs::read_to_string(path).map_err(|e| unreadable(path, e))
}

fn read_toml(path: &Path) -> Result<toml::Table, PendingError> {
    toml::from_str(&read(path)?).map_err(|e: toml::de::Error| PendingError::Garbled {
        path: path.display().to_string(),
        reason: e.message().trim().replace('\n', " "),
    })
}

fn cells(root: &Path) -> Result<Vec<toml::Table>, PendingError> {
    let folder = root.join("cells");
    let unreadable = |e: std::io::Error| PendingError::Unreadable { path: folder.display().to_string(), reason: e.to_string() };
    let mut cells = Vec::new();
    for entry in std::fs::read_dir(&folder).map_err(unreadable)? {
        let path = entry.map_err(unreadable)?.path();
        if path.extension().is_some_and(|extension| extension == "toml") {
            cells.push(read_toml(&path)?);
        }
    }
    Ok(cells)
}

/// Whether a rule line of the Makefile names the target.
fn has_target(makefile: &str, target: &str) -> bool {
    makefile.lines().any(|line| {
        if line.starts_with('\t') || line.trim_start().starts_with('#') {
            return false;
        }
        match line.split_once(':') {
            Some((targets, rest)) if !rest.starts_with('=') && !targets.contains('=') => {
                targets.split_whitespace().any(|name| name == target)
            }
            _ => false,
        }
    })
}

fn has_fault(root: &Path, name: &str) -> Result<Option<bool>, PendingError> {
    let mut names = Vec::new();
    let path = root.join(SIGNOFF);
    let real = path.canonicalize().map_err(|e| unreadable(&path, e))?;
    fault_names(root, &path, real, &mut Vec::new(), &mut Vec::new(), &mut names)?;
    Ok(Some(names.iter().any(|fault| fault == name)))
}

/// Adds the fault names of one signoff file and of every file it includes.
/// Signoff reads a file that two others include once, and refuses a cycle.
fn fault_names(
    root: &Path,
    path: &Path,
    real: PathBuf,
    chain: &mut Vec<PathBuf>,
    read: &mut Vec<PathBuf>,
    names: &mut Vec<String>,
) -> Result<(), PendingError> {
    if chain.contains(&real) {
        return Err(PendingError::Cyclic { path: path.display().to_string() });
    }
    if read.contains(&real) {
        return Ok(());
    }
    read.push(real.clone());
    let mut table = read_toml(path)?;
    let garbled = |reason: &str| PendingError::Garbled { path: path.display().to_string(), reason: reason.into() };

    // FAULTS
    match table.remove("fault") {
        None => {}
        Some(toml::Value::Array(faults)) => names.extend(
            faults.iter().filter_map(|fault| fault.get("name").and_then(|n| n.as_str())).map(String::from),
        ),
        Some(_) => return Err(garbled("fault is not an array of tables")),
    }

    // INCLUDES
    let included = match table.remove("include") {
        None => Vec::new(),
        Some(toml::Value::String(other)) => vec![other],
        Some(toml::Value::Array(others)) => others
            .into_iter()
            .map(|other| match other {
                toml::Value::String(other) => Ok(other),
                _ => Err(garbled("include is not a path or a list of paths")),
            })
            .collect::<Result<_, _>>()?,
        Some(_) => return Err(garbled("include is not a path or a list of paths")),
    };
    chain.push(real);
    for other in included {
        let other = root.join(other);
        let real = other.canonicalize().map_err(|e| PendingError::Unreadable {
            path: other.display().to_string(),
            reason: format!("included by {}, {e}", path.display()),
        })?;
        fault_names(root, &other, real, chain, read, names)?;
    }
    chain.pop();
    Ok(())
}

fn unreadable(path: &Path, e: std::io::Error) -> PendingError {
    PendingError::Unreadable { path: path.display().to_string(), reason: e.to_string() }
}
