mod support;

use std::path::{Path, PathBuf};

use support::pending::{decided, stale_rows, PendingError};

// REPOSITORY
#[test]
fn no_pending_row_is_stale() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let stale = stale_rows(root).unwrap_or_else(|e| panic!("{e}"));
    assert!(stale.is_empty(), "signoff/pending lists things that now exist:\n{}", stale.join("\n"));
}

// SCRATCH ROOTS
/// A repository root in the system temp folder, removed when dropped.
struct Scratch(PathBuf);

impl Scratch {
    fn new(test: &str) -> Scratch {
        let root = std::env::temp_dir().join(format!("piploom_pending_{}_{test}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        std::fs::create_dir_all(&root).unwrap();
        Scratch(root)
    }

    fn write(&self, path: &str, text: &str) -> &Scratch {
        let path = self.0.join(path);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, text).unwrap();
        self
    }

    fn stale(&self) -> Vec<String> {
        stale_rows(&self.0).unwrap_or_else(|e| panic!("{e}"))
    }

    fn error(&self) -> PendingError {
        match stale_rows(&self.0) {
            Ok(rows) => panic!("decided {rows:?}"),
            Err(e) => e,
        }
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

const MOS: &str = "kind = \"mos\"\nguard = \"substrate\"\n";
const RING: &str = "kind = \"guard_ring\"\nguard = \"nwell\"\n";
const INTERDIGITATED: &str = "kind = \"diff_pair\"\npattern = \"interdigitated\"\n";
const COMMON_CENTROID: &str = "kind = \"diff_pair\"\npattern = \"common_centroid\"\n";

// ROWS
#[test]
fn stale_row_is_reported() {
    let scratch = Scratch::new("stale_row");
    scratch
        .write("signoff/pending", "# DOCUMENTS\n\nunbuilt:doc:design_review   the table is not written yet\n")
        .write("doc/design_review.rst", "");
    assert_eq!(scratch.stale(), ["unbuilt:doc:design_review   the table is not written yet"]);
}

#[test]
fn row_still_true_is_not_reported() {
    let scratch = Scratch::new("true_row");
    scratch
        .write("signoff/pending", "unbuilt:doc:design_review   the table is not written yet\n")
        .write("doc/design_review.md", "");
    assert!(scratch.stale().is_empty());
}

#[test]
fn other_rows_are_read_and_left_alone() {
    let scratch = Scratch::new("other_rows");
    scratch.write("signoff/pending", "piploom:spec:f3db   the filter is not built yet\n  # indented comment\n");
    assert!(scratch.stale().is_empty());
}

// FAILURES
#[test]
fn missing_pending_fails() {
    let scratch = Scratch::new("missing_pending");
    assert!(matches!(scratch.error(), PendingError::Unreadable { path, .. } if path.ends_with("signoff/pending")));
}

#[test]
fn unreadable_pending_fails() {
    let scratch = Scratch::new("unreadable_pending");
    std::fs::create_dir_all(scratch.0.join("signoff/pending")).unwrap();
    assert!(matches!(scratch.error(), PendingError::Unreadable { .. }));
}

#[test]
fn row_without_reason_fails() {
    let scratch = Scratch::new("no_reason");
    scratch.write("signoff/pending", "piploom:spec:f3db   the filter is not built yet\nunbuilt:cell:spiral\n");
    assert_eq!(
        scratch.error(),
        PendingError::Unparsed {
            path: scratch.0.join("signoff/pending").display().to_string(),
            line: 2,
            text: "unbuilt:cell:spiral".into()
        }
    );
}

#[test]
fn unknown_unbuilt_key_fails() {
    let scratch = Scratch::new("unknown_key");
    scratch.write("signoff/pending", "unbuilt:cell:bandgap   the bandgap is not drawn yet\n");
    assert!(matches!(scratch.error(), PendingError::Undecided { line: 1, key, .. } if key == "unbuilt:cell:bandgap"));
}

#[test]
fn fault_without_name_fails() {
    let scratch = Scratch::new("fault_without_name");
    scratch.write("signoff/pending", "unbuilt:fault:   a fault with no name\n");
    assert!(matches!(scratch.error(), PendingError::Undecided { .. }));
}

#[test]
fn garbled_cell_fails() {
    let scratch = Scratch::new("garbled_cell");
    scratch
        .write("signoff/pending", "unbuilt:cell:mos_unit   the unit finger is not drawn yet\n")
        .write("cells/broken.toml", "kind = \"mos\n");
    assert!(matches!(scratch.error(), PendingError::Garbled { path, .. } if path.ends_with("broken.toml")));
}

#[test]
fn missing_cells_folder_fails() {
    let scratch = Scratch::new("missing_cells");
    scratch.write("signoff/pending", "unbuilt:cell:mos_unit   the unit finger is not drawn yet\n");
    assert!(matches!(scratch.error(), PendingError::Unreadable { path, .. } if path.ends_with("cells")));
}

#[test]
fn missing_makefile_fails() {
    let scratch = Scratch::new("missing_makefile");
    scratch.write("signoff/pending", "unbuilt:run:mc500   make mc does not exist yet\n");
    assert!(matches!(scratch.error(), PendingError::Unreadable { path, .. } if path.ends_with("Makefile")));
}

#[test]
fn missing_signoff_file_fails() {
    let scratch = Scratch::new("missing_signoff");
    scratch.write("signoff/pending", "unbuilt:fault:spiral_spacing   the spiral is not built yet\n");
    assert!(matches!(scratch.error(), PendingError::Unreadable { path, .. } if path.ends_with("piploom.toml")));
}

#[test]
fn garbled_faults_fail() {
    let scratch = Scratch::new("garbled_faults");
    scratch
        .write("signoff/pending", "unbuilt:fault:spiral_spacing   the spiral is not built yet\n")
        .write("signoff/piploom.toml", "fault = \"spiral_spacing\"\n");
    assert!(matches!(scratch.error(), PendingError::Garbled { .. }));
}

// CELL DECISIONS
#[test]
fn cell_kind_decides_mos_unit() {
    let pending = "unbuilt:cell:mos_unit   the unit finger is not drawn yet\n";
    let scratch = Scratch::new("kind_absent");
    scratch.write("signoff/pending", pending).write("cells/ring.toml", RING);
    assert!(scratch.stale().is_empty());

    let scratch = Scratch::new("kind_present");
    scratch.write("signoff/pending", pending).write("cells/ring.toml", RING).write("cells/unit.toml", MOS);
    assert_eq!(scratch.stale().len(), 1);
}

#[test]
fn pair_pattern_decides_each_pair() {
    let pending = "unbuilt:cell:pair_interdigitated   not drawn yet\nunbuilt:cell:pair_common_centroid   not drawn yet\n";
    let scratch = Scratch::new("pattern_interdigitated");
    scratch.write("signoff/pending", pending).write("cells/pair.toml", INTERDIGITATED);
    assert_eq!(scratch.stale(), ["unbuilt:cell:pair_interdigitated   not drawn yet"]);

    let scratch = Scratch::new("pattern_common_centroid");
    scratch.write("signoff/pending", pending).write("cells/pair.toml", COMMON_CENTROID);
    assert_eq!(scratch.stale(), ["unbuilt:cell:pair_common_centroid   not drawn yet"]);
}

#[test]
fn pattern_outside_a_pair_does_not_count() {
    let scratch = Scratch::new("pattern_outside_pair");
    scratch
        .write("signoff/pending", "unbuilt:cell:pair_interdigitated   not drawn yet\n")
        .write("cells/array.toml", "kind = \"cap_array\"\npattern = \"interdigitated\"\n");
    assert!(scratch.stale().is_empty());
}

#[test]
fn guard_decides_each_ring() {
    let pending = "unbuilt:cell:guard_substrate   not drawn yet\nunbuilt:cell:guard_nwell   not drawn yet\n";
    let scratch = Scratch::new("guard_nwell");
    scratch.write("signoff/pending", pending).write("cells/ring.toml", RING);
    assert_eq!(scratch.stale(), ["unbuilt:cell:guard_nwell   not drawn yet"]);

    let scratch = Scratch::new("guard_substrate");
    scratch.write("signoff/pending", pending).write("cells/unit.toml", MOS);
    assert_eq!(scratch.stale(), ["unbuilt:cell:guard_substrate   not drawn yet"]);
}

// FILE DECISIONS
#[test]
fn layout_walk_decides_ota() {
    let pending = "unbuilt:cell:ota_fd   the transconductor is not built yet\n";
    let scratch = Scratch::new("ota_absent");
    scratch.write("signoff/pending", pending).write("xschem/gm_tune.sch", "");
    assert!(scratch.stale().is_empty());

    // A block without its layout walk is not yet the cell
    let scratch = Scratch::new("ota_no_layout");
    scratch.write("signoff/pending", pending).write("xschem/ota_fd.sch", "").write("cells/ota_fd.toml", "name = \"ota_fd\"\n");
    assert!(scratch.stale().is_empty());

    let scratch = Scratch::new("ota_present");
    scratch.write("signoff/pending", pending).write("src/kinds/block/layout.rs", "");
    assert_eq!(scratch.stale().len(), 1);
}

#[test]
fn schematic_benches_and_layout_decide_the_tuning_block() {
    let pending = "unbuilt:cell:gm_tune   the tuning block is not built yet\n";
    let parts = ["xschem/gm_tune.sch", "benches/tune/tune_startup.cir", "src/kinds/block/layout.rs"];
    for missing in parts {
        let scratch = Scratch::new("tune_part_missing");
        scratch.write("signoff/pending", pending).write("cells/gm_tune.toml", "name = \"gm_tune\"\n");
        for part in parts.iter().filter(|part| **part != missing) {
            scratch.write(part, "");
        }
        assert!(scratch.stale().is_empty(), "stale without {missing}");
    }

    let scratch = Scratch::new("tune_present");
    scratch.write("signoff/pending", pending);
    for part in parts {
        scratch.write(part, "");
    }
    assert_eq!(scratch.stale().len(), 1);
}

#[test]
fn folder_is_not_a_file() {
    let scratch = Scratch::new("folder_not_file");
    scratch.write("signoff/pending", "unbuilt:model:lumped   not written yet\n");
    std::fs::create_dir_all(scratch.0.join("src/inductor/lumped.rs")).unwrap();
    assert!(scratch.stale().is_empty());
}

// MAKEFILE DECISIONS
#[test]
fn make_target_decides_runs() {
    let pending = "unbuilt:run:mc500   make mc does not exist yet\nunbuilt:run:crossings   not run yet\n";
    let scratch = Scratch::new("target_absent");
    scratch.write("signoff/pending", pending).write(
        "Makefile",
        ".PHONY: mc crossings\nMC := mc:500\nmc500: views\n# mc: later\n\techo mc: crossings:\n",
    );
    assert!(scratch.stale().is_empty());

    let scratch = Scratch::new("target_present");
    scratch.write("signoff/pending", pending).write("Makefile", "all: views\nviews mc: build/gds\n");
    assert_eq!(scratch.stale(), ["unbuilt:run:mc500   make mc does not exist yet"]);
}

// FAULT DECISIONS
#[test]
fn named_fault_decides_its_row() {
    let pending = "unbuilt:fault:spiral_spacing   not built yet\nunbuilt:fault:ls_without_mu0   not built yet\n";
    let scratch = Scratch::new("fault_present");
    scratch
        .write("signoff/pending", pending)
        .write("signoff/piploom.toml", "[[fault]]\nname = \"spiral_spacing\"\n\n[[fault]]\nname = \"other\"\n");
    assert_eq!(scratch.stale(), ["unbuilt:fault:spiral_spacing   not built yet"]);

    let scratch = Scratch::new("fault_absent");
    scratch.write("signoff/pending", pending).write("signoff/piploom.toml", "[library]\ncells = []\n");
    assert!(scratch.stale().is_empty());
}

#[test]
fn included_fault_decides_its_row() {
    let scratch = Scratch::new("fault_included");
    scratch
        .write("signoff/pending", "unbuilt:fault:spiral_spacing   not built yet\n")
        .write("signoff/piploom.toml", "include = \"signoff/faults.toml\"\n\n[library]\ncells = []\n")
        .write("signoff/faults.toml", "[[fault]]\nname = \"spiral_spacing\"\n");
    assert_eq!(scratch.stale(), ["unbuilt:fault:spiral_spacing   not built yet"]);
}

#[test]
fn faults_add_up_through_lists_and_nested_includes() {
    let pending = "unbuilt:fault:spiral_spacing   not built yet\nunbuilt:fault:ls_without_mu0   not built yet\n";
    let scratch = Scratch::new("fault_nested");
    scratch
        .write("signoff/pending", pending)
        .write("signoff/piploom.toml", "include = [\"signoff/limits.toml\", \"signoff/faults.toml\"]\n")
        .write("signoff/limits.toml", "kind = \"analog\"\n")
        .write("signoff/faults.toml", "include = \"signoff/more.toml\"\n\n[[fault]]\nname = \"ls_without_mu0\"\n")
        .write("signoff/more.toml", "[[fault]]\nname = \"spiral_spacing\"\n");
    assert_eq!(scratch.stale().len(), 2);
}

#[test]
fn file_included_twice_is_not_a_cycle() {
    let scratch = Scratch::new("fault_diamond");
    scratch
        .write("signoff/pending", "unbuilt:fault:spiral_spacing   not built yet\n")
        .write("signoff/piploom.toml", "include = [\"signoff/left.toml\", \"signoff/right.toml\"]\n")
        .write("signoff/left.toml", "include = \"signoff/faults.toml\"\n")
        .write("signoff/right.toml", "include = \"signoff/faults.toml\"\n")
        .write("signoff/faults.toml", "[[fault]]\nname = \"spiral_spacing\"\n");
    assert_eq!(scratch.stale().len(), 1);
}

#[test]
fn missing_included_file_fails() {
    let scratch = Scratch::new("include_missing");
    scratch
        .write("signoff/pending", "unbuilt:fault:spiral_spacing   not built yet\n")
        .write("signoff/piploom.toml", "include = [\"signoff/faults.toml\", \"signoff/absent.toml\"]\n")
        .write("signoff/faults.toml", "[[fault]]\nname = \"other\"\n");
    let error = scratch.error();
    assert!(matches!(&error, PendingError::Unreadable { path, .. } if path.ends_with("signoff/absent.toml")), "{error:?}");
    assert!(error.to_string().contains("piploom.toml"), "{error}");
}

#[test]
fn include_cycle_fails() {
    let scratch = Scratch::new("include_cycle");
    scratch
        .write("signoff/pending", "unbuilt:fault:spiral_spacing   not built yet\n")
        .write("signoff/piploom.toml", "include = \"signoff/faults.toml\"\n")
        .write("signoff/faults.toml", "include = \"signoff/piploom.toml\"\n");
    assert!(matches!(scratch.error(), PendingError::Cyclic { path } if path.ends_with("signoff/piploom.toml")));

    let scratch = Scratch::new("include_itself");
    scratch
        .write("signoff/pending", "unbuilt:fault:spiral_spacing   not built yet\n")
        .write("signoff/piploom.toml", "include = \"signoff/piploom.toml\"\n");
    assert!(matches!(scratch.error(), PendingError::Cyclic { .. }));
}

#[test]
fn garbled_include_fails() {
    for include in ["include = 3\n", "include = [\"signoff/faults.toml\", 3]\n"] {
        let scratch = Scratch::new("include_garbled");
        scratch
            .write("signoff/pending", "unbuilt:fault:spiral_spacing   not built yet\n")
            .write("signoff/piploom.toml", include)
            .write("signoff/faults.toml", "");
        assert!(matches!(scratch.error(), PendingError::Garbled { .. }), "{include:?}");
    }
}

// NEXT RELEASE
#[test]
fn each_next_row_is_decided() {
    let pending = "unbuilt:next:sc_biquad   not built yet\nunbuilt:next:cap_bank   not built yet\n\
                   unbuilt:next:constant_gm_bias   not built yet\nunbuilt:next:sky130_back_end   not written yet\n";
    let scratch = Scratch::new("next_absent");
    scratch
        .write("signoff/pending", pending)
        .write("cells/array.toml", "kind = \"cap_array\"\n")
        .write("src/tech.rs", "");
    assert!(scratch.stale().is_empty());

    let scratch = Scratch::new("next_present");
    scratch
        .write("signoff/pending", pending)
        .write("cells/biquad.toml", "kind = \"sc_biquad\"\n")
        .write("cells/bank.toml", "kind = \"cap_bank\"\n")
        .write("cells/bias.toml", "kind = \"constant_gm_bias\"\n")
        .write("src/tech/sky130.rs", "");
    assert_eq!(scratch.stale().len(), 4);
}

#[test]
fn every_decision_is_unique() {
    let keys: Vec<&str> = decided().collect();
    for (index, key) in keys.iter().enumerate() {
        assert!(!keys[index + 1..].contains(key), "{key} is decided twice");
    }
}
