#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::Command;

/// A run folder under target/, emptied, with the cells netlisted by piploom
/// into its spice/ and the kit's .spiceinit, which loads the PSP models.
pub fn folder(name: &str, cells: &[&str]) -> PathBuf {
    let folder = super::root().join("target/decks").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let descriptions: Vec<String> = cells.iter().map(|cell| format!("cells/{cell}.toml")).collect();
    let output = Command::new(env!("CARGO_BIN_EXE_piploom"))
        .arg("netlist")
        .args(&descriptions)
        .arg(folder.join("spice"))
        .current_dir(super::root())
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    std::fs::copy(kit().join("libs.tech/ngspice/.spiceinit"), folder.join(".spiceinit")).expect("the kit's .spiceinit");
    folder
}

pub fn kit() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

/// A deck of tests/cases with MODELS and the given words replaced, run by
/// ngspice in the folder. Returns what it printed.
pub fn run(folder: &Path, case: &str, words: &[(&str, String)]) -> String {
    let mut deck = std::fs::read_to_string(super::root().join("tests/cases").join(case))
        .unwrap()
        .replace("MODELS", &kit().join("libs.tech/ngspice/models").display().to_string());
    for (word, value) in words {
        deck = deck.replace(word, value);
    }
    std::fs::write(folder.join("deck.cir"), deck).unwrap();
    let run = Command::new("ngspice").args(["-b", "deck.cir"]).env("PDK", "ihp-sg13g2").current_dir(folder).output().expect("ngspice did not start");
    let text = String::from_utf8_lossy(&run.stdout).into_owned();
    assert!(run.status.success(), "ngspice failed:\n{text}");
    text
}

/// The value of a line `PREFIX NAME VALUE` that the deck echoed.
pub fn figure(text: &str, prefix: &str, name: &str) -> f64 {
    let line = text
        .lines()
        .find(|line| line.split_whitespace().take(2).eq([prefix, name]))
        .unwrap_or_else(|| panic!("no {prefix} {name} in:\n{text}"));
    let words: Vec<&str> = line.split_whitespace().collect();
    assert_eq!(words.len(), 3, "unparsed {line:?}");
    words[2].parse().unwrap_or_else(|_| panic!("unparsed {line:?}"))
}
