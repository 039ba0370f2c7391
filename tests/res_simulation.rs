use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const CELL: &str = "res_trim";
/// Taps measured: both ends of the trim range and one in the middle.
const TAPS: &[&str] = &["t0", "t3", "t7"];
const CURRENT_A: f64 = 100e-6;
/// Reported resistance against ngspice's.
const OHM_TOLERANCE: f64 = 0.05;
/// Reported tap ratio against ngspice's, tight enough to see a tap one unit off.
const RATIO_TOLERANCE: f64 = 0.005;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Runs piploom with the cell's description and returns its standard output.
fn piploom(arguments: &[&str]) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_piploom")).args(arguments).output().expect("piploom did not start");
    assert!(output.status.success(), "piploom {arguments:?}: {}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8(output.stdout).expect("piploom wrote UTF-8")
}

/// `key = value` lines of the report, every one of them parsed.
fn report() -> HashMap<String, String> {
    let description = root().join(format!("cells/{CELL}.toml"));
    piploom(&["report", description.to_str().unwrap()])
        .lines()
        .map(|line| {
            let (key, value) = line.split_once(" = ").unwrap_or_else(|| panic!("unparsed report line {line:?}"));
            (key.to_string(), value.to_string())
        })
        .collect()
}

fn number(figures: &HashMap<String, String>, key: &str) -> f64 {
    let text = figures.get(key).unwrap_or_else(|| panic!("the report has no {key}"));
    text.parse().unwrap_or_else(|_| panic!("{key} = {text} is not a number"))
}

/// The kit's ngspice folder. A missing kit fails the test.
fn kit() -> PathBuf {
    let pdk_root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set, so the kit's models cannot be found");
    let folder = Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/ngspice");
    for file in [".spiceinit", "models/cornerRES.lib", "models/resistors_mod.lib"] {
        assert!(folder.join(file).is_file(), "{} is missing", folder.join(file).display());
    }
    folder
}

/// The deck with a copy of the cell for each tap: A and B on ground, a current into the tap.
fn deck(temp: i32) -> String {
    let mut deck = format!("* {CELL} at tt and {temp} C, a copy for each measured tap\n.lib cornerRES.lib res_typ\n.include {CELL}.spice\n.temp {temp}\n");
    for tap in TAPS {
        let nodes: Vec<String> = (0..8)
            .map(|k| if format!("t{k}") == *tap { format!("{tap}_in") } else { format!("{tap}_open{k}") })
            .collect();
        deck += &format!("X{tap} 0 {} 0 {CELL}\nI{tap} 0 {tap}_in DC {CURRENT_A}\n", nodes.join(" "));
    }
    deck += ".control\nset num_threads=1\nop\n";
    for tap in TAPS {
        deck += &format!("let r_{tap} = v({tap}_in) / {CURRENT_A}\nprint r_{tap}\n");
    }
    deck + ".endc\n.end\n"
}

/// Runs ngspice in a folder of its own and returns R(A to tap) for every measured tap.
fn simulate(test: &str, temp: i32) -> HashMap<String, f64> {
    let kit = kit();
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("res_simulation_{test}_{temp}"));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(kit.join(".spiceinit"), folder.join(".spiceinit")).unwrap();
    let description = root().join(format!("cells/{CELL}.toml"));
    piploom(&["netlist", description.to_str().unwrap(), folder.to_str().unwrap()]);
    std::fs::write(folder.join("deck.cir"), deck(temp)).unwrap();

    let output = Command::new("ngspice")
        .args(["-b", "deck.cir"])
        .current_dir(&folder)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap_or_else(|e| panic!("ngspice did not start: {e}"));
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice failed:\n{stdout}\n{stderr}");

    let mut measured = HashMap::new();
    for line in stdout.lines() {
        if let Some((key, value)) = line.trim().split_once(" = ") {
            if let Some(tap) = key.strip_prefix("r_") {
                let ohm: f64 = value.trim().parse().unwrap_or_else(|_| panic!("unparsed ngspice line {line:?}"));
                assert!(measured.insert(tap.to_string(), ohm).is_none(), "ngspice printed r_{tap} twice");
            }
        }
    }
    for tap in TAPS {
        assert!(measured.contains_key(*tap), "ngspice printed no r_{tap}:\n{stdout}\n{stderr}");
    }
    measured
}

// SECOND SIMULATION
#[test]
fn reported_tap_resistance_matches_ngspice() {
    let figures = report();
    let measured = simulate("agree", 27);
    for tap in TAPS {
        let reported = number(&figures, &format!("{tap}_ohm"));
        let simulated = measured[*tap];
        println!("R(A to {}): piploom {reported:.1} ohm, ngspice {simulated:.1} ohm", tap.to_uppercase());
        assert!((reported / simulated - 1.0).abs() <= OHM_TOLERANCE, "{tap}: piploom {reported} ohm, ngspice {simulated} ohm");
    }

    // Ratios against the nominal value, which is R(A to T7) / tap_high.
    let nominal = measured["t7"] / 1.25;
    for tap in TAPS {
        let reported = number(&figures, &format!("{tap}_ratio"));
        let simulated = measured[*tap] / nominal;
        println!("{} ratio: piploom {reported:.4}, ngspice {simulated:.4}", tap.to_uppercase());
        assert!((reported / simulated - 1.0).abs() <= RATIO_TOLERANCE, "{tap}: piploom {reported}, ngspice {simulated}");
    }
}

// DRIFT
/// The drift of the whole string from 27 to 125 C at tt, which the trim
/// budget takes from here. It is printed for `doc/kinds.md` and held to the
/// sign and size last recorded there, within a tenth of a percent.
const DRIFT_PERCENT: f64 = -1.67;

#[test]
fn drift_from_27_to_125_c() {
    let (cold, hot) = (simulate("drift", 27), simulate("drift", 125));
    let drift = (hot["t7"] / cold["t7"] - 1.0) * 100.0;
    println!("R(A to T7): {:.1} ohm at 27 C, {:.1} ohm at 125 C, drift {drift:+.2} %", cold["t7"], hot["t7"]);
    assert!((drift - DRIFT_PERCENT).abs() <= 0.1, "drift {drift:+.3} % against {DRIFT_PERCENT:+.2} % recorded");
}
