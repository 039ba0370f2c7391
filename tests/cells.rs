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

// COMMON CENTROID
fn gate_centroid(cell: &piploom::geometry::Cell, net: &str) -> (f64, f64) {
    let gates: Vec<_> = cell
        .shapes_on(piploom::tech::Layer::GatPoly)
        .filter(|s| s.net.as_deref() == Some(net) && s.rect.height() > s.rect.width())
        .collect();
    assert!(!gates.is_empty(), "no gate of {net}");
    let count = gates.len() as f64;
    let x = gates.iter().map(|s| (s.rect.left.um() + s.rect.right.um()) / 2.0).sum::<f64>() / count;
    let y = gates.iter().map(|s| (s.rect.bottom.um() + s.rect.top.um()) / 2.0).sum::<f64>() / count;
    (x, y)
}

#[test]
fn common_centroid_pair_shares_one_centroid() {
    let cell = tiler::tile(&load("pair_common_centroid"));
    let (a, b) = (gate_centroid(&cell, "GA"), gate_centroid(&cell, "GB"));
    assert!((a.0 - b.0).abs() < 0.01 && (a.1 - b.1).abs() < 0.01, "A at {a:?}, B at {b:?}");
}

#[test]
fn interdigitated_pair_is_one_unit_apart() {
    // ABAB: the B units sit one unit pitch right of the A units.
    let cell = tiler::tile(&load("pair_interdigitated"));
    let (a, b) = (gate_centroid(&cell, "GA"), gate_centroid(&cell, "GB"));
    assert!(b.0 > a.0 + 0.5, "A at {a:?}, B at {b:?}");
}

// CASCODE MIRROR
#[test]
fn mirror_output_is_ratio_times_input() {
    for name in ["mirror_nmos", "mirror_pmos"] {
        let description = load(name);
        let ratio = match &description {
            Description::Mirror(d) => d.ratio as f64,
            _ => panic!("{name} is not a mirror"),
        };
        let text = netlist::netlist(&description);
        let width = |device: &str| -> f64 {
            let line = text.lines().find(|l| l.starts_with(device)).expect("device line");
            let w = line.split_whitespace().find(|t| t.starts_with("w=")).expect("w=");
            w[2..w.len() - 1].parse().expect("a width in um")
        };
        assert!((width("XM2 ") / width("XM1 ") - ratio).abs() < 1e-9, "{name} mirror");
        assert!((width("XM4 ") / width("XM3 ") - ratio).abs() < 1e-9, "{name} cascode");
    }
}

#[test]
fn mirror_input_sits_at_the_centre_of_its_row() {
    let cell = tiler::tile(&load("mirror_nmos"));
    let centre = |net: &str| {
        let strips: Vec<f64> = cell
            .shapes_on(piploom::tech::Layer::Metal1)
            .filter(|s| s.net.as_deref() == Some(net) && s.rect.height() > s.rect.width())
            .map(|s| (s.rect.left.um() + s.rect.right.um()) / 2.0)
            .collect();
        strips.iter().sum::<f64>() / strips.len() as f64
    };
    // The drain strips of each side in the mirror row.
    let (input, output) = (centre("X1"), centre("X2"));
    assert!((input - output).abs() < 0.01, "input at {input}, output at {output}");
}
