use std::path::Path;

use piploom::describe::{self, Description};
use piploom::{netlist, report, tiler};

fn load(name: &str) -> Description {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells").join(format!("{name}.toml"));
    describe::load(&path).unwrap_or_else(|e| panic!("{e}"))
}

// GATE AREA AGAINST HAND CALCULATION
#[test]
fn gate_area_of_the_input_pair_is_sixteen_by_one_a_side() {
    // Two sides of 8 fingers, each 2 um wide and 1 um long: 2 x 8 x 2 x 1 = 32 um2.
    let cell = tiler::tile(&load("pair_common_centroid"));
    let figures = report::figures(&cell, "B");
    assert!((figures.gate_area_um2 - 32.0).abs() < 1e-6, "gate area {}", figures.gate_area_um2);
}

#[test]
fn gate_area_leaves_the_dummies_out() {
    // Four fingers of 2 um by 0.5 um; the two dummies would add 2 um2.
    let cell = tiler::tile(&load("nmos_unit"));
    let figures = report::figures(&cell, "B");
    assert!((figures.gate_area_um2 - 4.0).abs() < 1e-6, "gate area {}", figures.gate_area_um2);
}

// SPLIT SOURCES (PLAN REVIEW R6)
#[test]
fn split_sources_keep_two_source_nets() {
    let text = netlist::netlist(&load("pair_common_centroid"));
    let devices: Vec<Vec<&str>> = text.lines().filter(|l| l.starts_with('X')).map(|l| l.split_whitespace().collect()).collect();
    let side_a = devices.iter().find(|d| d[0] == "XMA").expect("side A");
    let side_b = devices.iter().find(|d| d[0] == "XMB").expect("side B");
    assert_eq!(side_a[3], "SA");
    assert_eq!(side_b[3], "SB");

    // No device may join SA to SB, or Rdeg is shorted.
    for device in &devices {
        let terminals = [device[1], device[3]];
        assert!(!(terminals.contains(&"SA") && terminals.contains(&"SB")), "{device:?} joins the sources");
    }
}

#[test]
fn common_sources_share_one_net() {
    let text = netlist::netlist(&load("pair_interdigitated"));
    assert!(text.contains("XMA DA GA S B"));
    assert!(text.contains("XMB DB GB S B"));
    assert!(!text.contains("SA"));
}

#[test]
fn no_subcircuit_of_ours_carries_m() {
    for name in ["nmos_unit", "pmos_unit", "pair_interdigitated", "pair_common_centroid"] {
        let text = netlist::netlist(&load(name));
        assert!(!text.contains(" m="), "{name} uses m=");
    }
}
