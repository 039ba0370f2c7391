use std::path::{Path, PathBuf};
use std::process::Command;

use piploom::geometry::Nm;
use piploom::kinds::cap_array::CapArray;
use piploom::kinds::diff_pair::Pattern;
use piploom::kinds::{self, Description};

mod support;
use support::{case, load_case as load, refusal};

// CASES
const REFUSED: &[&str] = &[
    "unknown_key",
    "finger_w_under_act_a",
    "l_under_gat_a1",
    "common_centroid_six_fingers",
    "interdigitated_six_fingers",
    "device_nokit",
    "kit_nokit",
    "missing_dummies",
    "nmos_in_nwell",
    "pmos_in_substrate",
    "garbled",
    "absent",
    "cap_columns_four",
    "cap_rows_odd",
    "cap_unit_over_mim_g",
    "cap_unit_at_mim_g",
    "cap_total_over_mim_gr",
    "cap_unit_under_mim_a",
    "cap_unit_under_mim_f",
    "cap_unit_off_grid",
    "cap_no_dummies",
    "cap_in_nwell",
    "cap_unknown_key",
    "cap_missing_columns",
    "unknown_kind",
    "missing_kind",
    "fingers_as_text",
    "pair_one_finger",
    "mirror_ratio_zero",
    "res_series_zero",
];

// KEYS
#[test]
fn unknown_key_is_refused() {
    refusal("unknown_key", &["finger_count", "= 4 is refused", "unknown field", "in kind mos"]);
}

#[test]
fn missing_key_is_refused() {
    refusal("missing_dummies", &["dummies is missing", "kind mos needs it"]);
}

// LIMITS
#[test]
fn finger_w_under_act_a_is_refused() {
    refusal("finger_w_under_act_a", &["finger_w = 0.145", "Act.a", "minimum 0.150 um"]);
}

#[test]
fn finger_w_at_act_a_loads() {
    match load("finger_w_at_act_a") {
        Description::Mos(mos) => assert_eq!(mos.finger_w, Nm(150)),
        other => panic!("loaded as {other:?}"),
    }
}

#[test]
fn l_under_gat_a1_is_refused() {
    refusal("l_under_gat_a1", &["l = 0.125", "Gat.a1", "minimum 0.130 um"]);
}

#[test]
fn l_at_gat_a1_loads() {
    match load("l_at_gat_a1") {
        Description::Mos(mos) => assert_eq!(mos.l, Nm(130)),
        other => panic!("loaded as {other:?}"),
    }
}

#[test]
fn common_centroid_with_six_fingers_is_refused() {
    refusal("common_centroid_six_fingers", &["fingers = 6", "cannot be centred", "multiple of 4"]);
}

#[test]
fn interdigitated_with_six_fingers_is_refused() {
    refusal("interdigitated_six_fingers", &["fingers = 6", "cannot be centred", "mirrored interdigitation", "multiple of 4"]);
}

#[test]
fn common_centroid_with_four_fingers_loads() {
    match load("common_centroid_four_fingers") {
        Description::DiffPair(pair) => {
            assert_eq!(pair.pattern, Pattern::CommonCentroid);
            assert_eq!(pair.fingers, 4);
        }
        other => panic!("loaded as {other:?}"),
    }
}

// CAP ARRAYS
fn load_cap(name: &str) -> CapArray {
    match load(name) {
        Description::CapArray(cap) => cap,
        other => panic!("loaded as {other:?}"),
    }
}

#[test]
fn cap_columns_that_cannot_be_centred_are_refused() {
    refusal("cap_columns_four", &["columns = 4", "cannot be centred", "multiple of 6"]);
}

#[test]
fn cap_odd_rows_are_refused() {
    refusal("cap_rows_odd", &["c2_units = 6", "cannot be centred with columns = 6", "whole even number"]);
}

#[test]
fn cap_even_rows_load() {
    let cap = load_cap("cap_rows_even");
    assert_eq!((cap.c2_units, cap.columns, cap.rows()), (4, 6, 2));
}

#[test]
fn cap_unit_over_mim_g_is_refused() {
    refusal("cap_unit_over_mim_g", &["unit_w x unit_l = 75.005 x 75 = 5625.375 um2", "MIM.g", "maximum 5625 um2"]);
}

#[test]
fn cap_unit_at_mim_g_is_refused_by_mim_gr() {
    // A unit at MIM.g meets it, but the smallest array of 32 such units breaks
    // MIM.gR, which the kit's deck checks on every cell.
    let message = refusal("cap_unit_at_mim_g", &["75 x 75 x 48 = 270000 um2 of MIM", "MIM.gR", "maximum 174800 um2"]);
    assert!(!message.contains("over MIM.g "), "{message}");
}

#[test]
fn cap_total_over_mim_gr_is_refused() {
    refusal("cap_total_over_mim_gr", &["unit_w x unit_l x units = 74 x 74 x 32 = 175232 um2", "MIM.gR", "maximum 174800 um2"]);
}

#[test]
fn cap_total_at_mim_gr_loads() {
    let cap = load_cap("cap_total_at_mim_gr");
    assert_eq!((cap.unit_w, cap.c2_units, cap.dummy_units()), (Nm(73_900), 4, 20));
}

#[test]
fn cap_unit_under_mim_a_is_refused() {
    refusal("cap_unit_under_mim_a", &["unit_w = 1.135", "MIM.a", "minimum 1.140 um"]);
}

#[test]
fn cap_unit_under_mim_f_is_refused() {
    // 1.14 by 1.14 meets MIM.a and misses MIM.f by 0.0004 um2.
    refusal("cap_unit_under_mim_f", &["unit_w x unit_l = 1.14 x 1.14 = 1.2996 um2", "MIM.f", "minimum 1.3 um2"]);
}

#[test]
fn cap_unit_at_mim_a_and_f_loads() {
    let cap = load_cap("cap_unit_at_mim_a_and_f");
    assert_eq!((cap.unit_w, cap.unit_l), (Nm(1140), Nm(1145)));
}

#[test]
fn cap_unit_off_grid_is_refused() {
    refusal("cap_unit_off_grid", &["unit_w = 11.132", "0.005 um grid"]);
}

#[test]
fn cap_without_dummies_is_refused() {
    refusal("cap_no_dummies", &["dummies = 0", "minimum 1"]);
}

#[test]
fn cap_in_an_nwell_ring_is_refused() {
    refusal("cap_in_nwell", &["guard = \"nwell\"", "cap_array sits in a substrate ring"]);
}

#[test]
fn cap_unknown_key_is_refused() {
    refusal("cap_unknown_key", &["c1_units", "unknown field", "in kind cap_array"]);
}

#[test]
fn cap_missing_key_is_refused() {
    refusal("cap_missing_columns", &["columns is missing", "kind cap_array needs it"]);
}

// KIT AND DEVICE
#[test]
fn device_outside_the_kit_is_refused() {
    refusal("device_nokit", &["device = \"nokit_nmos\"", "expected `sg13_lv_nmos` or `sg13_lv_pmos`"]);
}

#[test]
fn other_kit_is_refused() {
    refusal("kit_nokit", &["kit = \"nokit\"", "the only kit is ihp-sg13g2"]);
}

#[test]
fn nmos_in_an_nwell_ring_is_refused() {
    refusal("nmos_in_nwell", &["guard = \"nwell\"", "sg13_lv_nmos sits in a substrate ring"]);
}

#[test]
fn pmos_in_a_substrate_ring_is_refused() {
    refusal("pmos_in_substrate", &["guard = \"substrate\"", "sg13_lv_pmos sits in an n-well ring"]);
}

// FILES
#[test]
fn garbled_toml_is_refused() {
    refusal("garbled", &["is not valid TOML", "at line 3"]);
}

#[test]
fn missing_file_is_refused() {
    assert!(!case("absent").exists(), "tests/cases/describe/absent.toml must not exist");
    refusal("absent", &["cannot be read"]);
}

#[test]
fn library_cells_load() {
    let cells = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
    let mut paths: Vec<PathBuf> = std::fs::read_dir(&cells)
        .unwrap_or_else(|e| panic!("{}: {e}", cells.display()))
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|extension| extension == "toml"))
        .collect();
    paths.sort();
    assert!(!paths.is_empty(), "{} holds no descriptions", cells.display());

    for path in &paths {
        let description = kinds::load(path).unwrap_or_else(|e| panic!("{e}"));
        assert_eq!(Some(description.name()), path.file_stem().and_then(|stem| stem.to_str()));
    }
}

// ERROR KINDS
#[test]
fn directory_given_as_a_description_is_refused() {
    let folder = support::root().join("tests/cases/describe");
    let message = kinds::load(&folder).unwrap_err().to_string();
    assert_eq!(message, format!("{}: cannot be read (is a directory)", folder.display()));
}

#[test]
fn unknown_kind_is_refused_with_the_list_of_kinds() {
    refusal("unknown_kind", &["kind = \"bandgap\"", "is not a kind of piploom", "mos, diff_pair, cascode_mirror, res_array, cap_array"]);
}

#[test]
fn missing_kind_is_refused_with_the_list_of_kinds() {
    refusal("missing_kind", &["kind is missing", "mos, diff_pair, cascode_mirror, res_array, cap_array"]);
}

#[test]
fn key_of_the_wrong_type_is_refused() {
    refusal("fingers_as_text", &["fingers = \"four\"", "invalid type: string", "expected u32", "in kind mos"]);
}

#[test]
fn missing_file_names_the_file_in_plain_words() {
    let message = refusal("absent", &["cannot be read (no such file or directory)"]);
    assert!(!message.contains("os error") && !message.contains("Os {"), "{message}");
}

// CHECKS THE WALKS RELY ON
// The walks take a row of units, a string of units and a ring of dummies as
// given, so the checks that guarantee them are held here, just past and just
// inside each limit.
#[test]
fn pair_of_one_finger_a_side_is_refused() {
    refusal("pair_one_finger", &["fingers = 1", "minimum 2"]);
    let pair = load("pair_four_fingers");
    assert!(pair.layout().shapes.len() > 0 && pair.netlist().contains("XMB DB GB SB B"));
}

#[test]
fn mirror_of_ratio_zero_is_refused() {
    refusal("mirror_ratio_zero", &["ratio = 0", "minimum 1"]);
    let mirror = load("mirror_ratio_one");
    assert!(mirror.layout().shapes.len() > 0 && mirror.netlist().contains("XM2 X2 IN S B"));
}

#[test]
fn string_of_no_units_is_refused() {
    refusal("res_series_zero", &["series = 0", "minimum 1"]);
    let string = load("res_series_two");
    assert!(string.layout().shapes.len() > 0 && string.netlist().contains("XR1_0 T0 T1 B rppd"));
}

// BINARY
#[test]
fn refused_description_writes_nothing() {
    let scratch = std::env::temp_dir().join(format!("piploom_describe_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&scratch);

    for name in REFUSED {
        for command in ["layout", "lef", "netlist"] {
            let folder = scratch.join(format!("{name}_{command}"));
            let output = Command::new(env!("CARGO_BIN_EXE_piploom"))
                .arg(command)
                .arg(case(name))
                .arg(&folder)
                .output()
                .expect("piploom did not start");

            let stderr = String::from_utf8_lossy(&output.stderr);
            assert!(!output.status.success(), "piploom {command} {name} exited with success");
            assert!(stderr.contains(&case(name).display().to_string()), "piploom {command} {name} said {stderr:?}");
            let written = contents(&folder);
            assert!(written.is_empty(), "piploom {command} {name} wrote {written:?}");
        }
    }

    // A good cell into the same scratch folder proves the check can see what is written.
    let folder = scratch.join("nmos_unit_layout");
    let cell = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/nmos_unit.toml");
    let status = Command::new(env!("CARGO_BIN_EXE_piploom"))
        .arg("layout")
        .arg(&cell)
        .arg(&folder)
        .status()
        .expect("piploom did not start");
    assert!(status.success(), "piploom layout nmos_unit failed");
    assert_eq!(contents(&folder), vec![folder.join("nmos_unit.gds")]);

    let _ = std::fs::remove_dir_all(&scratch);
}

/// The paths in a folder, or none when the folder is absent.
fn contents(folder: &Path) -> Vec<PathBuf> {
    match std::fs::read_dir(folder) {
        Ok(entries) => entries.map(|entry| entry.unwrap().path()).collect(),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Vec::new(),
        Err(e) => panic!("{}: {e}", folder.display()),
    }
}
