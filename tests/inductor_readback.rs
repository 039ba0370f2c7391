use std::path::PathBuf;
use std::process::Command;

use piploom::inductor::lumped::Lumped;
use piploom::inductor::{greenhouse, Spiral};

mod support;
use support::simulate::{agree, value, SimulateError};

const FREQUENCY_HZ: f64 = 10e6;
const TOLERANCE: f64 = 0.02;
const RESULT: &str = "ls_read";
const CELL: &str = "spiral_lumped";

/// A Table 1 geometry of "Comparison of Models for Integrated Inductors in
/// CMOS Technology" and the Ls written for it.
struct Geometry {
    name: &'static str,
    inductance: f64,
    length: f64,
    width: f64,
    outer: f64,
}

// GEOMETRIES
/// Geometry 3: s 5 um, w 5 um, dout 100 um, 3 turns, with the Greenhouse sum
/// as Ls (plan review R8).
fn geometry_3() -> Geometry {
    let spiral = Spiral::top_metal2(5.0, 5.0, 100.0, 3.0).unwrap();
    let inductance = greenhouse::inductance(&spiral);
    Geometry { name: "g03", inductance, length: spiral.total_length(), width: 5e-6, outer: 100e-6 }
}

/// Geometry 2: s 2 um, w 5 um, dout 300 um, 6 turns, 4 x (295 + 281 + ... + 225) um,
/// held to 20 nH for the top of the range.
fn geometry_2() -> Geometry {
    Geometry { name: "g02", inductance: 20e-9, length: 6240e-6, width: 5e-6, outer: 300e-6 }
}

fn folder(test: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("inductor_readback").join(test);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// READ-BACK
/// Writes the subcircuit, drives LA with LB and SUB on ground, and returns
/// Im(Z)/w at FREQUENCY_HZ as ngspice computes it.
fn read_back(program: &str, subcircuit: &str, folder: &std::path::Path) -> Result<f64, SimulateError> {
    std::fs::write(folder.join(format!("{CELL}.spice")), subcircuit).unwrap();
    let deck = format!(
        "* {CELL} read-back at {FREQUENCY_HZ} Hz\n.include {CELL}.spice\nX1 la 0 0 {CELL}\nVdrive la 0 dc 0 ac 1\n\
         .control\nset num_threads=1\nac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}\n\
         let {RESULT} = imag(v(la) / (-i(vdrive))) / (2 * pi * {FREQUENCY_HZ})\nprint {RESULT}\n.endc\n.end\n"
    );
    std::fs::write(folder.join("deck.sp"), deck).unwrap();

    let output = Command::new(program)
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| SimulateError::NoSimulator { program: program.into(), reason: e.to_string() })?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let deck_path = folder.join("deck.sp").display().to_string();
    if !output.status.success() || text.lines().any(|l| l.trim_start().starts_with("Error")) {
        return Err(SimulateError::Failed { deck: deck_path, status: output.status.to_string(), output: text });
    }
    value(&text, RESULT, &deck_path)
}

/// Reads Ls back, holds it to the Ls written and returns Im(Z)/w over Ls, less one.
fn check(geometry: &Geometry) -> f64 {
    let network = Lumped::new(geometry.inductance, geometry.length, geometry.width, geometry.outer, FREQUENCY_HZ).unwrap();
    let read = read_back("ngspice", &network.subcircuit(CELL), &folder(geometry.name)).unwrap_or_else(|e| panic!("{}: {e}", geometry.name));
    if let Err(e) = agree(geometry.inductance, read, TOLERANCE) {
        panic!("{}: Ls read back by ngspice is not the Ls written: {e}", geometry.name);
    }
    let deviation = read / geometry.inductance - 1.0;
    println!(
        "{}: Ls written {:.4} nH, Im(Z)/w at 10 MHz {:.4} nH, {:+.4} %",
        geometry.name,
        geometry.inductance * 1e9,
        read * 1e9,
        deviation * 100.0
    );
    deviation
}

/// Im(Z)/w of Ls and Rs in parallel with the LA shunt, the LB shunt being
/// shorted. Complex numbers are (real, imaginary) pairs.
fn hand_solved(network: &Lumped) -> f64 {
    let w = 2.0 * std::f64::consts::PI * FREQUENCY_HZ;
    let divide = |a: (f64, f64), b: (f64, f64)| {
        let norm = b.0 * b.0 + b.1 * b.1;
        ((a.0 * b.0 + a.1 * b.1) / norm, (a.1 * b.0 - a.0 * b.1) / norm)
    };
    let multiply = |a: (f64, f64), b: (f64, f64)| (a.0 * b.0 - a.1 * b.1, a.0 * b.1 + a.1 * b.0);
    let add = |a: (f64, f64), b: (f64, f64)| (a.0 + b.0, a.1 + b.1);
    let parallel = |a: (f64, f64), b: (f64, f64)| divide(multiply(a, b), add(a, b));

    let series = (network.rs, w * network.ls);
    let substrate = parallel((2.0 * network.rsi, 0.0), (0.0, -2.0 / (w * network.csi)));
    let shunt = add((0.0, -2.0 / (w * network.cox)), substrate);
    parallel(series, shunt).1 / w
}

// TESTS
#[test]
fn ls_reads_back_from_the_written_subcircuit() {
    check(&geometry_3());
}

/// Cox and the substrate branches load Im(Z) at 10 MHz by under 0.5 % from 1 to
/// 20 nH, so a miss of 2 % is the written Ls and not the parasitics. The load is
/// mostly Cox/2 Rs^2 / Ls, and ngspice's figure is held to that of the network
/// solved by hand.
#[test]
fn parasitics_load_the_read_back_little_from_1_to_20_nh() {
    let small = Geometry { name: "g03_1nh", inductance: 1e-9, ..geometry_3() };
    for geometry in [small, geometry_2()] {
        let deviation = check(&geometry);
        let network = Lumped::new(geometry.inductance, geometry.length, geometry.width, geometry.outer, FREQUENCY_HZ).unwrap();
        let expected = hand_solved(&network) / geometry.inductance - 1.0;
        println!("{}: network solved by hand {:+.4} %", geometry.name, expected * 100.0);
        assert!((deviation - expected).abs() < 1e-4, "{}: ngspice {deviation}, by hand {expected}", geometry.name);
        assert!(deviation.abs() < 5e-3, "{}: parasitics move Im(Z)/w by {:+.4} %", geometry.name, deviation * 100.0);
    }
}

#[test]
fn missing_simulator_fails() {
    let network = Lumped::new(1e-9, 900e-6, 5e-6, 100e-6, FREQUENCY_HZ).unwrap();
    let result = read_back("nokit", &network.subcircuit(CELL), &folder("nokit"));
    assert!(matches!(result, Err(SimulateError::NoSimulator { .. })), "{result:?}");
}

#[test]
fn garbled_subcircuit_fails() {
    let garbled = format!(".subckt {CELL} LA LB SUB\n.param mu0 = 1.25663706212e-6\nLs LA LB {{mu0 *}}\n.ends {CELL}\n");
    let result = read_back("ngspice", &garbled, &folder("garbled"));
    assert!(result.is_err(), "a garbled Ls read back as {result:?}");
}

#[test]
fn ls_a_factor_of_two_off_fails() {
    for (written, held) in [(2e-9, 1e-9), (1e-9, 2e-9)] {
        let network = Lumped::new(written, 900e-6, 5e-6, 100e-6, FREQUENCY_HZ).unwrap();
        let name = format!("written_{:.0}_nh", written * 1e9);
        let read = read_back("ngspice", &network.subcircuit(CELL), &folder(&name)).unwrap();
        assert!(agree(held, read, TOLERANCE).is_err(), "{held} held to {read}");
    }
}
