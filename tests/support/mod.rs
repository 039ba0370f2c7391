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
