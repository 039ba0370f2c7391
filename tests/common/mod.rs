use std::path::{Path, PathBuf};

use piploom::describe;

pub fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/describe").join(format!("{name}.toml"))
}

/// The refusal of a case, checked to begin with its path and to name every fragment.
pub fn refusal(name: &str, fragments: &[&str]) -> String {
    let path = case(name);
    let message = match describe::load(&path) {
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
