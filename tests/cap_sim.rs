use std::fmt::Write;
use std::path::{Path, PathBuf};

use piploom::kinds::cap_array::{report, CapArray};
use piploom::kinds::{self, Description};

mod support;
use support::simulate::{agree, Bench, Drive, SimulateError};

const CELL: &str = "cap_c1c2";
const TOLERANCE: f64 = 0.05;

fn load() -> (Description, CapArray) {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells").join(format!("{CELL}.toml"));
    let description = kinds::load(&path).unwrap_or_else(|e| panic!("{e}"));
    match &description {
        Description::CapArray(cap) => (description.clone(), cap.clone()),
        other => panic!("{CELL} is not a cap array: {other:?}"),
    }
}

/// The kit's folder. A missing PDK_ROOT fails the test rather than skipping it.
fn kit() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| panic!("PDK_ROOT is not set, so the kit's models cannot be found"));
    Path::new(&root).join("ihp-sg13g2")
}

fn folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("cap_sim_{test}"));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

// SECOND SIMULATION
#[test]
fn reported_capacitances_agree_with_ngspice() {
    let (description, cap) = load();
    let text = description.netlist();
    let ports = description.ports();
    let reported = report::capacitances(&cap);
    let (kit, folder) = (kit(), folder("agree"));
    let bench = Bench { program: "ngspice", kit: &kit, folder: &folder };

    let mut table = String::from("| capacitor | piploom (pF) | ngspice at tt, 1 MHz (pF) | deviation |\n|---|---|---|---|\n");
    let mut misses = Vec::new();
    for (name, p, n, value) in [("C1", "C1P", "C1N", reported.c1_pf), ("C2", "C2P", "C2N", reported.c2_pf)] {
        let measured = bench.floating_pf(&text, CELL, &ports, Drive { p, n }).unwrap_or_else(|e| panic!("{e}"));
        let deviation = match agree(value, measured, TOLERANCE) {
            Ok(deviation) => format!("{:+.4} %", deviation * 100.0),
            Err(miss) => {
                misses.push(format!("{name}: {miss}"));
                "miss".into()
            }
        };
        writeln!(table, "| {name} | {value:.5} | {measured:.5} | {deviation} |").unwrap();
    }
    let written = folder.join("comparison.md");
    std::fs::write(&written, &table).unwrap_or_else(|e| panic!("{}: {e}", written.display()));
    println!("{table}written to {}", written.display());
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn c1_is_twice_c2_in_simulation() {
    let (description, _) = load();
    let text = description.netlist();
    let ports = description.ports();
    let (kit, folder) = (kit(), folder("ratio"));
    let bench = Bench { program: "ngspice", kit: &kit, folder: &folder };
    let c1 = bench.floating_pf(&text, CELL, &ports, Drive { p: "C1P", n: "C1N" }).unwrap_or_else(|e| panic!("{e}"));
    let c2 = bench.floating_pf(&text, CELL, &ports, Drive { p: "C2P", n: "C2N" }).unwrap_or_else(|e| panic!("{e}"));
    assert!((c1 / c2 - 2.0).abs() < 1e-6, "C1 {c1} pF against C2 {c2} pF");
}

// FAILURES
#[test]
fn missing_simulator_fails() {
    let (description, _) = load();
    let (kit, folder) = (kit(), folder("no_simulator"));
    let absent = folder.join("absent_simulator");
    let bench = Bench { program: absent.to_str().unwrap(), kit: &kit, folder: &folder };
    let result = bench.floating_pf(&description.netlist(), CELL, &description.ports(), Drive { p: "C1P", n: "C1N" });
    assert!(matches!(result, Err(SimulateError::NoSimulator { .. })), "{result:?}");
}

#[test]
fn failing_simulation_fails() {
    let (description, _) = load();
    let (kit, folder) = (kit(), folder("failing"));
    let bench = Bench { program: "ngspice", kit: &kit, folder: &folder };
    let garbled = description.netlist().replace(".subckt cap_c1c2", ".subckt absent_cell");
    let result = bench.floating_pf(&garbled, CELL, &description.ports(), Drive { p: "C1P", n: "C1N" });
    assert!(matches!(result, Err(SimulateError::Failed { .. })), "{result:?}");
}
