use std::path::{Path, PathBuf};
use std::process::Command;

use piploom::inductor::study::{self, MODELS};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn fixture(name: &str) -> PathBuf {
    root().join("tests/fixtures").join(name)
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/inductor").join(name)
}

fn entries() -> Vec<study::Entry> {
    study::run(&fixture("inductor_table1.csv"), &fixture("inductor_table2.csv")).unwrap_or_else(|e| panic!("{e}"))
}

// BAND
#[test]
fn pending_lists_exactly_the_computed_misses() {
    let path = root().join("signoff/pending");
    let pending = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let problems = study::disagreements(&pending, &study::misses(&entries()));
    assert!(problems.is_empty(), "signoff/pending and the study disagree:\n{}", problems.join("\n"));
}

#[test]
fn every_model_runs_on_every_geometry() {
    let entries = entries();
    assert_eq!(entries.len(), 15);
    for entry in &entries {
        assert!(entry.greenhouse.total() > 0.0);
        for (index, model) in MODELS.iter().enumerate() {
            let nh = entry.models[index] * 1e9;
            assert!(nh.is_finite() && nh > 0.1 && nh < 100.0, "{} on geometry {}: {nh} nH", model.name(), entry.geometry.number);
        }
    }
}

#[test]
fn ungated_geometries_never_count_as_misses() {
    let misses = study::misses(&entries());
    assert!(misses.iter().all(|miss| study::is_gated(miss.number)), "{misses:?}");
}

#[test]
fn fixtures_carry_table_values() {
    let table1 = study::read_table1(&fixture("inductor_table1.csv")).unwrap();
    assert_eq!((table1[6].s_um, table1[6].w_um, table1[6].dout_um, table1[6].n), (5.0, 5.0, 300.0, 13.5));
    let table2 = study::read_table2(&fixture("inductor_table2.csv")).unwrap();
    assert_eq!(table2[2].models_nh[3], 1.311);
    assert_eq!(table2[14].simulator_nh, 5.46);
}

// BAD FIXTURES
fn refused(table1: &Path, table2: &Path, fragment: &str) {
    match study::run(table1, table2) {
        Ok(_) => panic!("{} and {} were taken", table1.display(), table2.display()),
        Err(e) => assert!(e.to_string().contains(fragment), "{e} does not name {fragment:?}"),
    }
}

#[test]
fn missing_fixture_fails() {
    refused(&case("no_such_table.csv"), &fixture("inductor_table2.csv"), "cannot be read");
}

#[test]
fn table_with_fourteen_rows_fails() {
    refused(&case("table1_fourteen_rows.csv"), &fixture("inductor_table2.csv"), "holds 14 inductors, not 15");
}

#[test]
fn letter_in_a_number_fails() {
    refused(&case("table1_letter_in_number.csv"), &fixture("inductor_table2.csv"), "line 5: \"3OO\"");
}

#[test]
fn missing_column_fails() {
    refused(&case("table1_missing_column.csv"), &fixture("inductor_table2.csv"), "header");
}

#[test]
fn short_row_fails() {
    refused(&fixture("inductor_table1.csv"), &case("table2_short_row.csv"), "has 5 fields, not 6");
}

#[test]
fn geometry_with_din_below_zero_fails() {
    refused(&case("table1_din_below_zero.csv"), &fixture("inductor_table2.csv"), "inductor 3: din = ");
}

#[test]
fn table_swapped_for_the_other_fails() {
    refused(&fixture("inductor_table2.csv"), &fixture("inductor_table1.csv"), "header");
}

// COMMAND
#[test]
fn study_command_writes_the_committed_study() {
    let folder = root().join("target/tmp/inductor_study");
    std::fs::create_dir_all(&folder).unwrap();
    let output = folder.join("inductor_study.md");
    let status = Command::new(env!("CARGO_BIN_EXE_piploom"))
        .current_dir(root())
        .args(["study", "tests/fixtures/inductor_table1.csv", "tests/fixtures/inductor_table2.csv"])
        .arg(&output)
        .status()
        .unwrap();
    assert!(status.success());

    let written = std::fs::read_to_string(&output).unwrap();
    let committed = std::fs::read_to_string(root().join("doc/inductor_study.md")).unwrap();
    let body = |text: &str| text.lines().skip(3).collect::<Vec<_>>().join("\n");
    assert_eq!(body(&written), body(&committed), "doc/inductor_study.md is stale; run make study");
}

#[test]
fn study_command_fails_on_a_bad_fixture() {
    let output = Command::new(env!("CARGO_BIN_EXE_piploom"))
        .current_dir(root())
        .args(["study", "tests/cases/inductor/table1_fourteen_rows.csv", "tests/fixtures/inductor_table2.csv"])
        .arg(root().join("target/tmp/never_written.md"))
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("holds 14 inductors"));
}
