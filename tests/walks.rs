use std::path::{Path, PathBuf};

mod support;
use support::walks::crossings;

fn kinds() -> PathBuf {
    support::root().join("src/kinds")
}

/// A copy of src/kinds in a folder of this test alone.
fn copy(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("walks_{test}"));
    let _ = std::fs::remove_dir_all(&folder);
    for entry in std::fs::read_dir(kinds()).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            let target = folder.join(path.file_name().unwrap());
            std::fs::create_dir_all(&target).unwrap();
            for file in std::fs::read_dir(&path).unwrap() {
                let file = file.unwrap().path();
                std::fs::copy(&file, target.join(file.file_name().unwrap())).unwrap();
            }
        }
    }
    folder
}

fn append(path: &Path, line: &str) {
    let text = std::fs::read_to_string(path).unwrap();
    std::fs::write(path, format!("{text}{line}\n")).unwrap();
}

// KINDS
#[test]
fn layout_and_netlist_walks_never_import_each_other() {
    let found = crossings(&kinds()).unwrap_or_else(|e| panic!("{e}"));
    assert!(found.is_empty(), "walks that name each other:\n{}", found.join("\n"));
}

// PLANTED IMPORTS
#[test]
fn planted_netlist_import_in_a_layout_walk_fails() {
    let folder = copy("layout");
    append(&folder.join("diff_pair/layout.rs"), "use super::netlist;");
    let found = crossings(&folder).unwrap();
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].contains("diff_pair/layout.rs") && found[0].ends_with("use super::netlist;"), "{found:?}");
}

#[test]
fn planted_tiler_import_in_a_netlist_walk_fails() {
    let folder = copy("netlist");
    append(&folder.join("mos/netlist.rs"), "use crate::tiler::Cell;");
    append(&folder.join("res_array/netlist.rs"), "// see layout::draw");
    let found = crossings(&folder).unwrap();
    assert_eq!(found.len(), 2, "{found:?}");
}

#[test]
fn longer_names_are_not_the_walks() {
    let folder = copy("names");
    append(&folder.join("mos/layout.rs"), "// netlisted dummies and the subnetlist stay apart");
    assert!(crossings(&folder).unwrap().is_empty());
}

// FAILURES
#[test]
fn kind_without_a_netlist_walk_fails() {
    let folder = copy("missing");
    std::fs::remove_file(folder.join("cap_array/netlist.rs")).unwrap();
    let error = crossings(&folder).unwrap_err();
    assert!(error.contains("cap_array/netlist.rs"), "{error}");
}

#[test]
fn drawn_kind_without_a_layout_walk_fails() {
    let folder = copy("no_layout");
    std::fs::remove_file(folder.join("mos/layout.rs")).unwrap();
    let error = crossings(&folder).unwrap_err();
    assert!(error.contains("mos/layout.rs"), "{error}");
}

#[test]
fn block_netlist_walk_is_judged_without_a_layout_walk() {
    let folder = copy("block");
    append(&folder.join("block/netlist.rs"), "use crate::tiler;");
    let found = crossings(&folder).unwrap();
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].contains("block/netlist.rs"), "{found:?}");
}

#[test]
fn folder_without_kinds_fails() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("walks_empty");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    assert!(crossings(&folder).unwrap_err().contains("holds no kind"));
    assert!(crossings(&folder.join("absent")).is_err());
}
