#![allow(dead_code)]

pub mod pending;
pub mod deck;
pub mod simulate;
pub mod walks;

use std::path::{Path, PathBuf};

use piploom::kinds::{self, Description};

pub fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// A description written for the tests, in tests/cases/describe.
pub fn case(name: &str) -> PathBuf {
    root().join("tests/cases/describe").join(format!("{name}.toml"))
}

/// A description of the library, in cells/.
pub fn cell(name: &str) -> Description {
    let path = root().join("cells").join(format!("{name}.toml"));
    kinds::load(&path).unwrap_or_else(|e| panic!("{e}"))
}

/// A case that must load.
pub fn load_case(name: &str) -> Description {
    let path = case(name);
    kinds::load(&path).unwrap_or_else(|e| panic!("{} was refused: {e}", path.display()))
}

/// The refusal of a case, checked to begin with its path and to name every fragment.
pub fn refusal(name: &str, fragments: &[&str]) -> String {
    let path = case(name);
    let message = match kinds::load(&path) {
        Ok(description) => panic!("{} loaded as {description:?}", path.display()),
        Err(e) => e.to_string(),
    };
    let prefix = format!("{}: ", path.display());
    assert!(message.starts_with(&prefix), "{message:?} does not begin with {prefix:?}");
    for fragment in fragments {
        assert!(message.contains(fragment), "{message:?} does not name {fragment:?}");
    }
    message
}

/// The width and length of a cell's first device in its netlist from
/// `make views`, the drawn size of one side.
pub fn drawn(cell: &str) -> piploom::sizing::Device {
    let path = root().join("build/spice").join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}; run make views first", path.display()));
    let line = text.lines().find(|line| line.starts_with("XM")).unwrap_or_else(|| panic!("{} holds no device", path.display()));
    let value = |key: &str| -> f64 {
        let word = line.split_whitespace().find_map(|word| word.strip_prefix(key)).unwrap_or_else(|| panic!("no {key} in {line:?}"));
        word.trim_end_matches('u').parse().unwrap_or_else(|_| panic!("unparsed {word:?} in {line:?}"))
    };
    piploom::sizing::Device { w_um: value("w="), l_um: value("l=") }
}
