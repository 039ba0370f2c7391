use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use sha2::{Digest, Sha256};

const FIXTURE: &str = "tests/cases/views.sha256";
const GENERATOR: &str = "tests/support/view_hashes.sh";
const TABLE1: &str = "tests/fixtures/inductor_table1.csv";
const TABLE2: &str = "tests/fixtures/inductor_table2.csv";
const STUDY: &str = "doc/inductor_study.md";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

// FIXTURE
/// Hashes by view path, read from `SHA256  PATH` lines as sha256sum writes them.
/// Lines beginning with `#` are comments.
fn parse(text: &str) -> Result<BTreeMap<String, String>, String> {
    let mut hashes = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        if line.starts_with('#') {
            continue;
        }
        let number = index + 1;
        let garbled = || format!("line {number}: {line:?} is not `SHA256  PATH`");
        let (hash, path) = line.split_once("  ").ok_or_else(garbled)?;
        let hex = hash.len() == 64 && hash.bytes().all(|b| matches!(b, b'0'..=b'9' | b'a'..=b'f'));
        if !hex || path.is_empty() || path.trim() != path {
            return Err(garbled());
        }
        if hashes.insert(path.to_string(), hash.to_string()).is_some() {
            return Err(format!("line {number}: {path} is listed twice"));
        }
    }
    if hashes.is_empty() {
        return Err("holds no views".into());
    }
    Ok(hashes)
}

fn read_fixture(path: &Path) -> Result<BTreeMap<String, String>, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

// WRITING
fn copy_folder(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap_or_else(|e| panic!("{}: {e}", to.display()));
    for entry in fs::read_dir(from).unwrap_or_else(|e| panic!("{}: {e}", from.display())) {
        let source = entry.unwrap().path();
        let target = to.join(source.file_name().unwrap());
        if source.is_dir() {
            copy_folder(&source, &target);
        } else {
            fs::copy(&source, &target).unwrap_or_else(|e| panic!("{}: {e}", source.display()));
        }
    }
}

fn piploom(folder: &Path, arguments: &[&str]) {
    let output = Command::new(env!("CARGO_BIN_EXE_piploom"))
        .current_dir(folder)
        .args(arguments)
        .output()
        .unwrap_or_else(|e| panic!("piploom {}: {e}", arguments.join(" ")));
    assert!(
        output.status.success(),
        "piploom {} failed:\n{}",
        arguments.join(" "),
        String::from_utf8_lossy(&output.stderr)
    );
}

/// Runs every command of `make views study inductors` with make's relative
/// arguments, because the study quotes its own command line.
fn write_views(scratch: &Path) {
    if scratch.exists() {
        fs::remove_dir_all(scratch).unwrap_or_else(|e| panic!("{}: {e}", scratch.display()));
    }
    copy_folder(&root().join("cells"), &scratch.join("cells"));
    copy_folder(&root().join("tests/fixtures"), &scratch.join("tests/fixtures"));
    fs::create_dir_all(scratch.join("doc")).unwrap();

    let mut cells: Vec<String> = fs::read_dir(scratch.join("cells"))
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .filter(|name| name.ends_with(".toml"))
        .collect();
    cells.sort();
    assert!(!cells.is_empty(), "cells/ holds no descriptions");

    // A block is netlisted with the whole library and not drawn yet
    let library: Vec<String> = cells.iter().map(|cell| format!("cells/{cell}")).collect();
    for cell in &cells {
        let description = format!("cells/{cell}");
        let text = fs::read_to_string(scratch.join(&description)).unwrap();
        if text.lines().any(|line| line.trim() == "kind = \"block\"") {
            let mut arguments = vec!["netlist"];
            arguments.extend(library.iter().map(String::as_str));
            arguments.push("build/spice");
            piploom(scratch, &arguments);
            continue;
        }
        piploom(scratch, &["layout", &description, "build/gds"]);
        piploom(scratch, &["lef", &description, "build/lef"]);
        piploom(scratch, &["netlist", &description, "build/spice"]);
        if cell.starts_with("spiral_") {
            piploom(scratch, &["extracted", &description, "build/lumped"]);
        }
    }
    piploom(scratch, &["study", TABLE1, TABLE2, STUDY]);
    piploom(scratch, &["inductors", TABLE1, "1e9", "build/inductor"]);
}

// HASHING
fn files(folder: &Path, found: &mut Vec<PathBuf>) {
    for entry in fs::read_dir(folder).unwrap_or_else(|e| panic!("{}: {e}", folder.display())) {
        let path = entry.unwrap().path();
        if path.is_dir() {
            files(&path, found);
        } else {
            found.push(path);
        }
    }
}

/// Hashes by path relative to the scratch folder, for every file under build/ and doc/.
fn hashes(scratch: &Path) -> BTreeMap<String, String> {
    let mut found = Vec::new();
    files(&scratch.join("build"), &mut found);
    files(&scratch.join("doc"), &mut found);
    found
        .iter()
        .map(|path| {
            let bytes = fs::read(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
            let hex: String = Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect();
            let relative = path.strip_prefix(scratch).unwrap();
            let name = relative.components().map(|part| part.as_os_str().to_string_lossy()).collect::<Vec<_>>().join("/");
            (name, hex)
        })
        .collect()
}

// VIEWS
#[test]
fn every_view_matches_its_hash() {
    let expected = read_fixture(&root().join(FIXTURE)).unwrap_or_else(|e| panic!("{e}"));
    let scratch = Path::new(env!("CARGO_TARGET_TMPDIR")).join("views");
    write_views(&scratch);
    let written = hashes(&scratch);

    let mut differences = Vec::new();
    for (path, hash) in &written {
        match expected.get(path) {
            None => differences.push(format!("{path}: written, missing from the fixture")),
            Some(old) if old != hash => differences.push(format!("{path}: changed, {old} in the fixture, {hash} written")),
            Some(_) => {}
        }
    }
    for path in expected.keys().filter(|path| !written.contains_key(*path)) {
        differences.push(format!("{path}: in the fixture, not written"));
    }
    assert!(
        differences.is_empty(),
        "The views written in {} disagree with {FIXTURE} ({} written, {} listed):\n{}\n\n\
         A view may change only in a commit whose message says why, \
         after {GENERATOR} has written {FIXTURE} again.",
        scratch.display(),
        written.len(),
        expected.len(),
        differences.join("\n")
    );
}

// PARSER
const GOOD: &str = "3e9181da0bdcc9efdcda09049dfa46c2d7a80c7cbb4f781d3cfcbb332b9e73ff  doc/inductor_study.md";

#[test]
fn comment_and_view_lines_parse() {
    let hashes = parse(&format!("# Written by tests/support/view_hashes.sh\n{GOOD}\n")).unwrap();
    assert_eq!(hashes.len(), 1);
    assert_eq!(hashes["doc/inductor_study.md"], &GOOD[..64]);
}

#[test]
fn garbled_line_fails() {
    let garbled = [
        "",
        "doc/inductor_study.md",
        "3e9181da0bdcc9ef  doc/inductor_study.md",
        "3E9181DA0BDCC9EFDCDA09049DFA46C2D7A80C7CBB4F781D3CFCBB332B9E73FF  doc/inductor_study.md",
        "3e9181da0bdcc9efdcda09049dfa46c2d7a80c7cbb4f781d3cfcbb332b9e73ff doc/inductor_study.md",
        "3e9181da0bdcc9efdcda09049dfa46c2d7a80c7cbb4f781d3cfcbb332b9e73ff  ",
    ];
    for line in garbled {
        let text = format!("# comment\n{GOOD}\n{line}\n");
        match parse(&text) {
            Ok(hashes) => panic!("{line:?} was taken as {hashes:?}"),
            Err(e) => assert!(e.starts_with("line 3: "), "{e} does not name line 3"),
        }
    }
}

#[test]
fn view_listed_twice_fails() {
    let e = parse(&format!("{GOOD}\n{GOOD}\n")).unwrap_err();
    assert!(e.contains("listed twice"), "{e}");
}

#[test]
fn fixture_without_views_fails() {
    let e = parse("# comment only\n").unwrap_err();
    assert!(e.contains("holds no views"), "{e}");
}

#[test]
fn missing_fixture_fails() {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("no_such_views.sha256");
    match read_fixture(&path) {
        Ok(hashes) => panic!("{} was read as {hashes:?}", path.display()),
        Err(e) => assert!(e.starts_with(&path.display().to_string()), "{e} does not name the path"),
    }
}
