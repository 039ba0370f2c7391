mod support;

use std::path::{Path, PathBuf};

use support::simulate::{agree, value, Bench, Drive, SimulateError};

const DECK: &str = "deck.sp";

// VALUES
#[test]
fn value_is_read() {
    let output = "No. of Data Rows : 1\nfloating_pf = 3.001538e+00\nNote: Simulation executed\n";
    assert_eq!(value(output, "floating_pf", DECK), Ok(3.001538));
}

#[test]
fn missing_value_fails() {
    let output = "No. of Data Rows : 1\nother = 1.0\n";
    assert!(matches!(value(output, "floating_pf", DECK), Err(SimulateError::Missing { .. })));
    assert!(matches!(value("", "floating_pf", DECK), Err(SimulateError::Missing { .. })));
}

#[test]
fn garbled_value_fails() {
    for output in ["floating_pf = three\n", "floating_pf = \n", "floating_pf = nan\n", "floating_pf = 3.0e+00 fF\n"] {
        assert!(matches!(value(output, "floating_pf", DECK), Err(SimulateError::Unparsed { .. })), "{output:?}");
    }
}

// AGREEMENT
#[test]
fn agreement_holds_at_the_tolerance() {
    assert!(agree(1.0499, 1.0, 0.05).is_ok());
    assert!(agree(0.9501, 1.0, 0.05).is_ok());
}

#[test]
fn agreement_fails_just_past_the_tolerance_either_way() {
    assert!(agree(1.0501, 1.0, 0.05).is_err());
    assert!(agree(0.9499, 1.0, 0.05).is_err());
}

#[test]
fn agreement_is_taken_against_the_measurement() {
    // The measured value is the reference, so swapping two values moves the deviation.
    assert_eq!(agree(1.0, 1.05, 0.05).map(|d| (d * 1e4).round()), Ok(-476.0));
    assert!(agree(1.049, 1.0, 0.05).is_ok());
    assert!(agree(1.0, 1.06, 0.05).is_err());
    assert!(agree(1.06, 1.0, 0.05).is_err());
}

#[test]
fn a_factor_of_two_fails() {
    assert!(agree(3.0, 1.5, 0.05).is_err());
    assert!(agree(1.5, 3.0, 0.05).is_err());
}

#[test]
fn no_measurement_fails() {
    assert!(agree(3.0, 0.0, 0.05).is_err());
    assert!(agree(f64::NAN, 3.0, 0.05).is_err());
}

// BENCH
fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("piploom_simulate_{}_{test}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

#[test]
fn missing_models_fail() {
    let folder = scratch("models");
    let bench = Bench { program: "ngspice", kit: Path::new("/nokit"), folder: &folder };
    let drive = Drive { p: "P", n: "N" };
    let result = bench.floating_pf(".subckt c P N\n.ends\n", "c", &["P".into(), "N".into()], drive);
    assert!(matches!(result, Err(SimulateError::NoModels { .. })), "{result:?}");
    let _ = std::fs::remove_dir_all(&folder);
}
