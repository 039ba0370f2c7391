use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::time::{Duration, SystemTime};

use piploom::kinds;

mod support;

use support::root;

// SCRATCH FOLDERS
/// An empty folder of this test's own under target/.
fn scratch(name: &str) -> PathBuf {
    let folder = root().join("target/input-cases").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

/// Every file under a folder with its bytes, hidden ones included.
fn snapshot(folder: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut files = BTreeMap::new();
    let Ok(entries) = std::fs::read_dir(folder) else { return files };
    for entry in entries.flatten() {
        let path = entry.path();
        if path.is_dir() {
            files.extend(snapshot(&path));
        } else {
            files.insert(path.clone(), std::fs::read(&path).unwrap_or_default());
        }
    }
    files
}

fn input(name: &str) -> PathBuf {
    root().join("tests/cases/input").join(name)
}

fn piploom(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_piploom")).args(arguments).output().expect("piploom did not start")
}

fn text(path: &Path) -> &str {
    path.to_str().expect("UTF-8 path")
}

/// An output folder that already holds a view, so that a refused run can be
/// seen to leave it as it was.
fn folder_with_old_view(name: &str) -> PathBuf {
    let folder = scratch(name).join("out");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("old.gds"), b"before").unwrap();
    folder
}

/// Runs a command that must be refused: exit 1, one line on standard error
/// naming every fragment, and the output folder as it was.
fn refused(arguments: &[&str], folder: &Path, fragments: &[&str]) -> String {
    let before = snapshot(folder);
    let output = piploom(arguments);
    let message = String::from_utf8_lossy(&output.stderr).to_string();
    assert_eq!(output.status.code(), Some(1), "{arguments:?} gave {:?}: {message}", output.status);
    assert_eq!(message.trim_end().lines().count(), 1, "{arguments:?}: not one line: {message:?}");
    for fragment in fragments {
        assert!(message.contains(fragment), "{arguments:?}: {message:?} does not name {fragment:?}");
    }
    assert!(!message.contains("Os {") && !message.contains("panicked"), "{message}");
    assert_eq!(snapshot(folder), before, "{arguments:?} changed {}", folder.display());
    message
}

fn written(arguments: &[&str]) {
    let output = piploom(arguments);
    assert!(output.status.success(), "{arguments:?}: {}", String::from_utf8_lossy(&output.stderr));
}

/// Each description case that must be refused by `layout`, with the key and
/// a piece of the rule that its message must name.
fn refuse_layout(cases: &[(&str, &str, &str)]) {
    for (case, key, rule) in cases {
        let folder = folder_with_old_view(case);
        let path = input(&format!("{case}.toml"));
        let message = refused(&["layout", text(&path), text(&folder)], &folder, &[text(&path), key, rule]);
        println!("{case}: {message}");
    }
}

/// Each description case that must be taken, its GDS written under its name.
fn take_layout(cases: &[&str]) {
    for case in cases {
        let folder = scratch(case).join("out");
        written(&["layout", text(&input(&format!("{case}.toml"))), text(&folder)]);
        assert!(folder.join(format!("{case}.gds")).is_file(), "{case}: no GDS");
    }
}

// NAMES
#[test]
fn names_outside_the_rule_are_refused() {
    let pattern = "[a-z][a-z0-9_]*";
    let kit = "a device or model of ihp-sg13g2";
    let keyword = "an ngspice keyword";
    refuse_layout(&[
        ("name_upper_case", "name = \"Name_upper_case\"", pattern),
        ("name_digit_first", "name = \"1name\"", pattern),
        ("name_hyphen", "name = \"name-hyphen\"", pattern),
        ("name_65_aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa", "name = ", "(maximum 64 characters)"),
        ("name_rppd", "name = \"rppd\"", kit),
        ("name_cap_cmim", "name = \"cap_cmim\"", kit),
        ("name_sg13_lv_nmos", "name = \"sg13_lv_nmos\"", kit),
        ("name_inductor3", "name = \"inductor3\"", kit),
        ("name_subckt", "name = \"subckt\"", keyword),
        ("name_end", "name = \"end\"", keyword),
        ("name_other_than_file", "name = \"name_in_file\"", "named after its cell"),
    ]);
}

#[test]
fn names_inside_the_rule_are_taken() {
    take_layout(&["name_good", "name_64_aaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaaa"]);
}

#[test]
fn kit_names_are_read_from_the_kit() {
    let output = Command::new("sh").arg(root().join("scripts/kit_names.sh")).output().expect("sh did not start");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let committed = std::fs::read_to_string(root().join("src/kit_names.txt")).expect("src/kit_names.txt");
    assert_eq!(String::from_utf8_lossy(&output.stdout), committed, "src/kit_names.txt differs from the kit; run scripts/kit_names.sh");
}

#[test]
fn kit_names_fail_without_the_kit() {
    let output = Command::new("sh").arg(root().join("scripts/kit_names.sh")).env("PDK_ROOT", "/nonexistent/nokit").output().unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("is missing"));
}

#[test]
fn two_descriptions_of_one_cell_are_refused() {
    let folder = scratch("duplicate");
    for side in ["a", "b"] {
        std::fs::create_dir_all(folder.join(side)).unwrap();
        std::fs::copy(input("name_good.toml"), folder.join(side).join("name_good.toml")).unwrap();
    }
    let out = folder.join("out");
    let (a, b) = (folder.join("a/name_good.toml"), folder.join("b/name_good.toml"));
    refused(&["netlist", text(&a), text(&b), text(&out)], &out, &[text(&b), "name = \"name_good\"", "already describes this cell"]);
    assert!(!out.exists());
}

/// make stops on a description in cells/ whose file is not named after its
/// cell, and writes no view of any cell.
#[test]
fn make_fails_on_a_description_named_unlike_its_file() {
    let project = scratch("make_project");
    std::fs::create_dir_all(project.join("cells")).unwrap();
    std::fs::copy(root().join("Makefile"), project.join("Makefile")).unwrap();
    std::fs::copy(input("name_good.toml"), project.join("cells/name_good.toml")).unwrap();
    std::fs::copy(input("name_other_than_file.toml"), project.join("cells/name_other_than_file.toml")).unwrap();

    // An old Cargo.toml keeps make from rebuilding the binary it is given.
    let cargo = project.join("Cargo.toml");
    std::fs::write(&cargo, "").unwrap();
    let old = SystemTime::UNIX_EPOCH + Duration::from_secs(946_684_800);
    std::fs::File::options().write(true).open(&cargo).unwrap().set_modified(old).unwrap();

    let binary = format!("PIPLOOM={}", env!("CARGO_BIN_EXE_piploom"));
    let output = Command::new("make").arg("-C").arg(&project).args([binary.as_str(), "views"]).output().expect("make did not start");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "make exited 0");
    assert!(stderr.contains("named after its cell"), "{stderr}");
    assert!(snapshot(&project.join("build")).is_empty(), "{:?}", snapshot(&project.join("build")).keys());
}

// FINITE NUMBERS
#[test]
fn numbers_that_are_not_finite_or_too_large_are_refused() {
    let finite = "not a finite number";
    refuse_layout(&[
        ("finger_w_nan", "finger_w = NaN", finite),
        ("finger_w_inf", "finger_w = inf", finite),
        ("finger_w_minus_inf", "finger_w = -inf", finite),
        ("finger_w_1e300", "finger_w = 1e300", "(maximum 10.000 um)"),
        ("finger_w_past_maximum", "finger_w = 10.005", "(maximum 10.000 um)"),
        ("l_past_maximum", "l = 10.005", "(maximum 10.000 um)"),
        ("tap_high_nan", "tap_high = NaN", finite),
        ("tap_low_inf", "tap_low = inf", finite),
    ]);
}

#[test]
fn numbers_at_their_maximum_are_taken() {
    take_layout(&["finger_w_at_maximum"]);
}

#[test]
fn report_figures_must_be_finite_numbers_or_ports() {
    assert!(kinds::check_figures("cell", "width_um = 7.440\nworst_step_taps = T3 to T4\nworst_ratio_tap = T1\n").is_ok());
    for (text, figure) in [("gain = NaN\n", "gain"), ("gain = inf\n", "gain"), ("width_um = 1.0\nrs = -inf\n", "rs"), ("gain = 1.0.0\n", "gain"), ("gain 3\n", "gain 3"), ("tap = T3 to\n", "tap")] {
        let message = kinds::check_figures("cell", text).unwrap_err().to_string();
        assert!(message.starts_with(&format!("{figure} of cell cannot be worked out")), "{text:?}: {message}");
    }
}

// UPPER LIMITS
#[test]
fn counts_and_cells_past_their_maximum_are_refused() {
    refuse_layout(&[
        ("fingers_past_maximum", "fingers = 65", "(maximum 64)"),
        ("series_past_maximum", "series = 401", "(maximum 400)"),
        ("parallel_past_maximum", "parallel = 9", "(maximum 8)"),
        ("taps_past_maximum", "taps = 17", "(maximum 16)"),
        ("c2_units_past_maximum", "c2_units = 241", "(maximum 240)"),
        ("columns_past_maximum", "columns = 49", "(maximum 48)"),
        ("res_cell_past_maximum", "the cell is 1001.860 um by", "largest cell of 1000 um a side"),
        ("res_65_mm", "the cell is 10568.560 um by", "largest cell of 1000 um a side"),
    ]);
}

#[test]
fn counts_and_cells_at_their_maximum_are_taken() {
    take_layout(&[
        "fingers_at_maximum",
        "series_at_maximum",
        "parallel_at_maximum",
        "taps_at_maximum",
        "c2_units_at_maximum",
        "columns_at_maximum",
        "res_cell_at_maximum",
    ]);
}

// INDUCTOR TABLES AND FREQUENCY
#[test]
fn lumped_networks_stay_finite_at_the_lowest_frequency() {
    let folder = scratch("inductors_low").join("out");
    let table = root().join("tests/fixtures/inductor_table1.csv");
    written(&["inductors", text(&table), "1e-300", text(&folder)]);
    let spice = std::fs::read_to_string(folder.join("spiral_g03.spice")).unwrap();
    let rs: f64 = spice.lines().find(|line| line.starts_with("Rs ")).and_then(|line| line.split(' ').nth(3)).unwrap().parse().unwrap();
    assert!(rs.is_finite() && rs > 0.0, "{spice}");
    for file in snapshot(&folder).values() {
        let words = String::from_utf8_lossy(file).to_lowercase();
        assert!(!words.contains("nan") && !words.contains("inf"), "{words}");
    }
}

/// clap hands each frequency to the product's own check, hyphen or not, and
/// the refusal is one line.
#[test]
fn frequencies_outside_the_range_are_refused() {
    let table = root().join("tests/fixtures/inductor_table1.csv");
    let cases = [
        ("nan", "not a positive finite"),
        ("inf", "not a positive finite"),
        ("-inf", "not a positive finite"),
        ("0", "not a positive finite"),
        ("-0", "not a positive finite"),
        ("-1e9", "not a positive finite"),
        ("1.00001e11", "over 1e11 Hz"),
        ("ten", "not a number"),
    ];
    for (frequency, fragment) in cases {
        let folder = scratch(&format!("frequency_{frequency}")).join("out");
        let output = piploom(&["inductors", text(&table), frequency, text(&folder)]);
        let message = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "{frequency}: {message}");
        assert_eq!(message.trim_end().lines().count(), 1, "{frequency}: not one line: {message:?}");
        let value = format!("'{frequency}'");
        assert!(message.contains("<FREQUENCY_HZ>") && message.contains(&value) && message.contains(fragment), "{frequency}: {message}");
        assert!(!folder.exists(), "{frequency} made {}", folder.display());
    }
    let folder = scratch("frequency_at_maximum").join("out");
    written(&["inductors", text(&table), "1e11", text(&folder)]);
}

#[test]
fn tables_with_numbers_out_of_range_are_refused() {
    let table2 = root().join("tests/fixtures/inductor_table2.csv");
    let grid = "is under the kit's drawing grid (minimum 0.005 um";
    let largest = "is over the largest cell of 1000 um a side";
    let cases = [
        ("table1_dout_1e300.csv", format!("line 5: inductor 3, dout_um = 1e300 {largest}")),
        ("table1_dout_past_largest.csv", format!("line 5: inductor 3, dout_um = 1000.005 {largest}")),
        ("table1_w_1e-300.csv", format!("line 5: inductor 3, w_um = 1e-300 {grid}")),
        ("table1_s_1e-300.csv", format!("line 5: inductor 3, s_um = 1e-300 {grid}")),
        ("table1_w_under_grid.csv", format!("line 5: inductor 3, w_um = 0.0049 {grid}")),
        ("table1_turns_20000.csv", "n = 20000 is over 125 turns".to_string()),
        ("table1_dout_nan.csv", "\"nan\" in \"3,5.0,5,nan,3.0\" is not a finite number".to_string()),
        ("table1_garbled.csv", "cannot be read".to_string()),
        ("table1_missing.csv", "cannot be read (no such file or directory)".to_string()),
    ];
    for (case, fragment) in cases {
        let table = input(case);
        let folder = scratch(&format!("table_{case}")).join("out");
        refused(&["inductors", text(&table), "1e9", text(&folder)], &folder, &[text(&table), &fragment]);
        assert!(!folder.exists());
        let study = folder.with_file_name("study.md");
        refused(&["study", text(&table), text(&table2), text(&study)], &folder, &[text(&table), &fragment]);
        assert!(!study.exists());
    }
}

/// A length of exactly the grid and a dout of exactly the largest cell are
/// taken by both commands.
#[test]
fn tables_at_their_limits_are_taken() {
    let table2 = root().join("tests/fixtures/inductor_table2.csv");
    for case in ["table1_dout_1000.csv", "table1_w_at_grid.csv", "table1_s_at_grid.csv"] {
        let folder = scratch(&format!("table_{case}")).join("out");
        written(&["inductors", text(&input(case)), "1e9", text(&folder)]);
        assert_eq!(snapshot(&folder).len(), 15, "{case}");
        let study = folder.with_file_name("study.md");
        written(&["study", text(&input(case)), text(&table2), text(&study)]);
        assert!(study.is_file(), "{case}");
    }
}

// COMMANDS
#[test]
fn help_and_version_are_printed() {
    for arguments in [&["--help"][..], &["--version"], &["layout", "--help"], &["inductors", "--help"]] {
        let output = piploom(arguments);
        assert!(output.status.success(), "{arguments:?}");
        assert!(!output.stdout.is_empty(), "{arguments:?}");
    }
    assert!(String::from_utf8_lossy(&piploom(&["--version"]).stdout).starts_with("piploom 0.1.0"));
}

/// clap's own message, exit 2, naming the argument, and nothing made.
#[test]
fn missing_extra_and_unknown_arguments_are_refused() {
    let folder = scratch("arguments");
    let out = folder.join("out");
    let good = input("name_good.toml");
    let table = root().join("tests/fixtures/inductor_table1.csv");
    let cases: &[(&[&str], &str)] = &[
        (&[], "Usage: piploom <COMMAND>"),
        (&["layout"], "<DESCRIPTION>..."),
        (&["layout", text(&out)], "<DESCRIPTION>..."),
        (&["report"], "<DESCRIPTION>"),
        (&["report", text(&good), text(&out)], "unexpected argument"),
        (&["study", text(&table), text(&table)], "<OUTPUT>"),
        (&["study", text(&table), text(&table), text(&out), "extra"], "unexpected argument"),
        (&["inductors", text(&table), "1e9"], "<FOLDER>"),
        (&["frobnicate", text(&out)], "unrecognized subcommand 'frobnicate'"),
        (&["layout", text(&good), ""], "an output path cannot be empty"),
        (&["layout", "--fast", text(&good), text(&out)], "unexpected argument '--fast'"),
    ];
    for (arguments, fragment) in cases {
        let output = piploom(arguments);
        let message = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(2), "{arguments:?}: {message}");
        assert!(message.contains(fragment), "{arguments:?}: {message:?} does not name {fragment:?}");
        assert!(!message.contains("not valid TOML"), "{message}");
        assert!(!out.exists(), "{arguments:?} made {}", out.display());
    }
}

#[test]
fn study_refuses_to_overwrite_its_input() {
    let folder = scratch("study_input");
    let table1 = folder.join("table1.csv");
    let table2 = folder.join("table2.csv");
    std::fs::copy(root().join("tests/fixtures/inductor_table1.csv"), &table1).unwrap();
    std::fs::copy(root().join("tests/fixtures/inductor_table2.csv"), &table2).unwrap();
    let through_dot = folder.join("./table2.csv");
    refused(&["study", text(&table1), text(&table2), text(&table2)], &folder, &["OUTPUT", "overwrite its input"]);
    refused(&["study", text(&table1), text(&table2), text(&through_dot)], &folder, &["OUTPUT", "overwrite its input"]);
    written(&["study", text(&table1), text(&table2), text(&folder.join("study.md"))]);
}

#[test]
fn a_missing_description_is_named() {
    let folder = folder_with_old_view("missing_description");
    let missing = input("no_such_cell.toml");
    refused(&["lef", text(&missing), text(&folder)], &folder, &[text(&missing), "cannot be read (no such file or directory)"]);
}

#[test]
fn write_errors_are_in_plain_words() {
    let folder = scratch("folder_is_a_file");
    let file = folder.join("views");
    std::fs::write(&file, b"a file").unwrap();
    let good = input("name_good.toml");
    refused(&["layout", text(&good), text(&file)], &folder, &[text(&file), "cannot be written (create folder failed"]);
}

// ATOMIC WRITES
/// One refused description among good ones: no view is written and the old
/// view is as it was.
#[test]
fn a_refused_library_writes_nothing() {
    let folder = folder_with_old_view("refused_library");
    let good = input("name_good.toml");
    let bad = input("fingers_past_maximum.toml");
    for command in ["layout", "lef", "netlist"] {
        refused(&[command, text(&good), text(&bad), text(&folder)], &folder, &["fingers = 65"]);
    }
}

/// Under a file-size limit of 1 kB the cap array's GDS cannot be written.
/// The run fails naming the view, and leaves no view and no partial file.
#[test]
fn a_file_size_limit_leaves_no_view_behind() {
    let folder = folder_with_old_view("size_limit");
    let description = root().join("cells/cap_c1c2.toml");
    let before = snapshot(&folder);
    let script = format!("ulimit -f 2; exec {} layout {} {}", env!("CARGO_BIN_EXE_piploom"), text(&description), text(&folder));
    let output = Command::new("sh").args(["-c", &script]).output().expect("sh did not start");
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{:?}: {message}", output.status);
    assert!(message.contains("cap_c1c2.gds") && message.contains("write failed: file too large"), "{message}");
    assert_eq!(snapshot(&folder), before);

    let folder = scratch("size_limit_netlist").join("out");
    let small = input("name_good.toml");
    let script = format!("ulimit -f 2; exec {} netlist {} {}", env!("CARGO_BIN_EXE_piploom"), text(&small), text(&folder));
    let output = Command::new("sh").args(["-c", &script]).output().unwrap();
    assert!(output.status.success(), "a small netlist fits under the limit: {}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(snapshot(&folder).len(), 1);
}
