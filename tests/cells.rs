use piploom::geometry::Rect;
use piploom::kinds::cap_array::{report, CapArray};
use piploom::kinds::{common, Description};
use piploom::tech::Layer;
use piploom::tiler::Cell;

mod support;
use support::{cell as load, load_case as case};

// GATE AREA AGAINST HAND CALCULATION
#[test]
fn gate_area_of_the_input_pair_is_sixteen_by_one_a_side() {
    // Two sides of 8 fingers, each 2 um wide and 1 um long: 2 x 8 x 2 x 1 = 32 um2.
    let cell = load("pair_common_centroid").layout();
    let area = common::gate_area_um2(&cell);
    assert!((area - 32.0).abs() < 1e-6, "gate area {area}");
}

#[test]
fn gate_area_leaves_the_dummies_out() {
    // Four fingers of 2 um by 0.5 um; the two dummies would add 2 um2.
    let cell = load("nmos_unit").layout();
    let area = common::gate_area_um2(&cell);
    assert!((area - 4.0).abs() < 1e-6, "gate area {area}");
}

// SPLIT SOURCES (PLAN REVIEW R6)
#[test]
fn split_sources_keep_two_source_nets() {
    let text = load("pair_common_centroid").netlist();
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
    let text = load("pair_interdigitated").netlist();
    assert!(text.contains("XMA DA GA S B"));
    assert!(text.contains("XMB DB GB S B"));
    assert!(!text.contains("SA"));
}

#[test]
fn no_subcircuit_of_ours_carries_m() {
    for name in ["nmos_unit", "pmos_unit", "pair_interdigitated", "pair_common_centroid", "cap_c1c2"] {
        let text = load(name).netlist();
        assert!(!text.contains(" m="), "{name} uses m=");
    }
}

// COMMON CENTROID
fn gate_centroid(cell: &Cell, net: &str) -> (f64, f64) {
    let gates: Vec<_> = cell
        .shapes_on(Layer::GatPoly)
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
    let cell = load("pair_common_centroid").layout();
    let (a, b) = (gate_centroid(&cell, "GA"), gate_centroid(&cell, "GB"));
    assert!((a.0 - b.0).abs() < 0.01 && (a.1 - b.1).abs() < 0.01, "A at {a:?}, B at {b:?}");
}

#[test]
fn interdigitated_pair_shares_one_centroid() {
    // ABBA: the mirrored interdigitation puts both sides at the row's middle.
    let cell = load("pair_interdigitated").layout();
    let (a, b) = (gate_centroid(&cell, "GA"), gate_centroid(&cell, "GB"));
    assert!((a.0 - b.0).abs() < 0.005 && (a.1 - b.1).abs() < 0.005, "A at {a:?}, B at {b:?}");
}

// EQUAL ROUTES
/// Area in um2 and count of a net's shapes on a layer, as the tiler draws them.
fn metal(cell: &Cell, layer: Layer, net: &str) -> (f64, usize) {
    let shapes: Vec<Rect> = cell.shapes_on(layer).filter(|s| s.net.as_deref() == Some(net)).map(|s| s.rect).collect();
    (shapes.iter().map(|r| r.area_um2()).sum(), shapes.len())
}

#[test]
fn a_and_b_nets_of_a_pair_carry_the_same_metal() {
    for (name, pairs) in [
        ("pair_common_centroid", &[("SA", "SB"), ("DA", "DB"), ("GA", "GB")][..]),
        ("pair_interdigitated", &[("DA", "DB"), ("GA", "GB")][..]),
    ] {
        let cell = load(name).layout();
        for (a, b) in pairs {
            for layer in [Layer::Metal1, Layer::Via1, Layer::Metal2, Layer::Via2, Layer::Metal3] {
                let (area_a, count_a) = metal(&cell, layer, a);
                let (area_b, count_b) = metal(&cell, layer, b);
                assert_eq!(count_a, count_b, "{name}: {layer:?} shapes of {a} and {b}");
                assert!((area_a - area_b).abs() < 1e-6, "{name}: {layer:?} of {a} is {area_a} um2, of {b} {area_b} um2");
            }
        }
    }
}

#[test]
fn cascode_row_is_centred_on_the_mirror_row() {
    for name in ["mirror_nmos", "mirror_pmos"] {
        let cell = load(name).layout();
        let gates = |net: &str| {
            let shapes: Vec<Rect> = cell.shapes_on(Layer::GatPoly).filter(|s| s.net.as_deref() == Some(net)).map(|s| s.rect).collect();
            let left = shapes.iter().map(|r| r.left.um()).fold(f64::MAX, f64::min);
            let right = shapes.iter().map(|r| r.right.um()).fold(f64::MIN, f64::max);
            (left + right) / 2.0
        };
        let (mirror, cascode) = (gates("IN"), gates("VC"));
        assert!((mirror - cascode).abs() <= 0.005, "{name}: mirror gates centred at {mirror}, cascode gates at {cascode}");
    }
}

// SMALL DEVICES
#[test]
fn dummies_of_a_mos_cell_sit_on_the_source() {
    for name in ["nmos_unit", "pmos_unit", "nmos_min", "pmos_min"] {
        let text = load(name).netlist();
        let dummies: Vec<&str> = text.lines().filter(|line| line.starts_with("XDUMMY")).collect();
        assert!(!dummies.is_empty(), "{name} has no dummies");
        for line in dummies {
            let nets: Vec<&str> = line.split_whitespace().skip(1).take(4).collect();
            assert_eq!(nets, ["S", "B", "S", "B"], "{name}: {line}");
        }
    }
}

#[test]
fn contact_pads_keep_act_c_from_the_gates() {
    // Act.c, the drain and source extension of "SG13G2 Open Source Layout
    // Rules", is 0.23 um: the diffusion next to a gate keeps the finger's
    // width for that long before a 0.30 um pad widens it.
    for name in ["nmos_min", "pmos_min"] {
        let cell = load(name).layout();
        let pads: Vec<Rect> = cell.shapes_on(Layer::Activ).filter(|s| s.rect.width().0 == 300 && s.rect.height().0 == 300).map(|s| s.rect).collect();
        let gates: Vec<Rect> = cell.shapes_on(Layer::GatPoly).filter(|s| s.rect.height() > s.rect.width()).map(|s| s.rect).collect();
        assert!(!pads.is_empty() && !gates.is_empty(), "{name}");
        for pad in &pads {
            for gate in gates.iter().filter(|g| g.bottom < pad.top && pad.bottom < g.top) {
                let space = (gate.left - pad.right).max(pad.left - gate.right);
                assert!(space.0 >= 230, "{name}: pad {pad:?} is {} um from gate {gate:?}", space.um());
            }
        }
    }
}

// CASCODE MIRROR
#[test]
fn mirror_output_is_ratio_times_input() {
    for name in ["mirror_nmos", "mirror_pmos"] {
        let description = load(name);
        let ratio = match &description {
            Description::CascodeMirror(d) => d.ratio as f64,
            _ => panic!("{name} is not a mirror"),
        };
        let text = description.netlist();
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
    let cell = load("mirror_nmos").layout();
    let centre = |net: &str| {
        let strips: Vec<f64> = cell
            .shapes_on(Layer::Metal1)
            .filter(|s| s.net.as_deref() == Some(net) && s.rect.height() > s.rect.width())
            .map(|s| (s.rect.left.um() + s.rect.right.um()) / 2.0)
            .collect();
        strips.iter().sum::<f64>() / strips.len() as f64
    };
    // The drain strips of each side in the mirror row.
    let (input, output) = (centre("X1"), centre("X2"));
    assert!((input - output).abs() < 0.01, "input at {input}, output at {output}");
}

// CAP ARRAY
fn cap(description: &Description) -> &CapArray {
    match description {
        Description::CapArray(cap) => cap,
        other => panic!("not a cap array: {other:?}"),
    }
}

#[test]
fn capacitances_of_cap_c1c2_by_hand() {
    // One 11.13 um unit: 1.5 fF/um2 x 123.8769 um2 + 0.040 fF/um x 44.52 um = 187.596 fF.
    // C1 is 16 units, 3.0015 pF; C2 is 8 units, 1.5008 pF.
    let values = report::capacitances(cap(&load("cap_c1c2")));
    assert!((values.c1_pf - 3.001538).abs() < 1e-5, "C1 {} pF", values.c1_pf);
    assert!((values.c2_pf - 1.500769).abs() < 1e-5, "C2 {} pF", values.c2_pf);
}

/// Centre of a set of rectangles, in nm, weighted by area.
fn centroid(rects: &[Rect]) -> (f64, f64) {
    let area: f64 = rects.iter().map(|r| r.area_um2()).sum();
    let x: f64 = rects.iter().map(|r| r.area_um2() * (r.left.0 + r.right.0) as f64 / 2.0).sum();
    let y: f64 = rects.iter().map(|r| r.area_um2() * (r.bottom.0 + r.top.0) as f64 / 2.0).sum();
    (x / area, y / area)
}

#[test]
fn every_group_is_centred_in_the_drawn_array() {
    for description in [load("cap_c1c2"), case("cap_rows_even")] {
        let cell = description.layout();
        let units: Vec<(Rect, String)> = cell.shapes_on(Layer::Mim).map(|s| (s.rect, s.net.clone().expect("a unit's net"))).collect();
        let all: Vec<Rect> = units.iter().map(|u| u.0).collect();
        let centre = centroid(&all);
        for net in ["C1P", "C1N", "C2P", "C2N", "B"] {
            let group: Vec<Rect> = units.iter().filter(|u| u.1 == net).map(|u| u.0).collect();
            assert!(!group.is_empty(), "no {net} units");
            let (x, y) = centroid(&group);
            assert!((x - centre.0).abs() < 1.0 && (y - centre.1).abs() < 1.0, "{net} is centred at ({x}, {y}), the array at {centre:?}");
        }
    }
}

#[test]
fn drawn_units_match_the_netlist() {
    let description = load("cap_c1c2");
    let cell = description.layout();
    let text = description.netlist();
    for (top, bottom) in [("C1P", "C1N"), ("C1N", "C1P"), ("C2P", "C2N"), ("C2N", "C2P"), ("B", "B")] {
        let drawn = cell.shapes_on(Layer::Mim).filter(|s| s.net.as_deref() == Some(top)).count();
        let listed = text.lines().filter(|l| l.split_whitespace().skip(1).take(2).eq([top, bottom])).count();
        assert_eq!(drawn, listed, "units with the top plate on {top}");
    }
    // 16 + 16 + 4 + 4 working units; 24 dummies in one ring of 8 by 6.
    let d = cap(&description);
    assert_eq!((d.c1_units(), d.c2_units, d.dummy_units()), (16, 8, 24));
}

#[test]
fn every_dummy_plate_is_tied_to_the_shield() {
    // A dummy plate without a Via4 floats, and LVS, which drops shorted
    // dummies, cannot tell.
    for description in [load("cap_c1c2"), case("cap_unit_at_mim_a_and_f"), case("cap_total_at_mim_gr"), case("cap_rows_even")] {
        let cell = description.layout();
        let vias: Vec<Rect> = cell.shapes_on(Layer::Via4).map(|s| s.rect).collect();
        let plates: Vec<Rect> = cell.shapes_on(Layer::Metal5).filter(|s| s.net.as_deref() == Some("B")).map(|s| s.rect).collect();
        assert!(!plates.is_empty(), "{} has no dummy plates", description.name());
        for plate in plates {
            let tied = vias.iter().any(|v| v.left >= plate.left && v.right <= plate.right && v.bottom >= plate.bottom && v.top <= plate.top);
            assert!(tied, "{}: the dummy plate at {plate:?} has no Via4 on the shield", description.name());
        }
    }
}

#[test]
fn only_its_own_top_plate_lies_over_a_working_unit() {
    for description in [load("cap_c1c2"), case("cap_unit_at_mim_a_and_f")] {
        let cell = description.layout();
        let above: Vec<_> = cell.shapes.iter().filter(|s| matches!(s.layer, Layer::TopMetal1 | Layer::TopVia1)).collect();
        for unit in cell.shapes_on(Layer::Mim).filter(|s| s.net.as_deref() != Some("B")) {
            for shape in &above {
                let r = &shape.rect;
                let overlaps = r.left < unit.rect.right && unit.rect.left < r.right && r.bottom < unit.rect.top && unit.rect.bottom < r.top;
                assert!(!overlaps || shape.net == unit.net, "{:?} {:?} over the {:?} unit at {:?}", shape.layer, shape.net, unit.net, unit.rect);
            }
        }
    }
}

#[test]
fn cap_arrays_at_the_limits_tile() {
    for name in ["cap_unit_at_mim_a_and_f", "cap_total_at_mim_gr", "cap_rows_even"] {
        let description = case(name);
        let cell = description.layout();
        let units = cell.shapes_on(Layer::Mim).count() as u32;
        let d = cap(&description);
        assert_eq!(units, 3 * d.c2_units + d.dummy_units(), "{name}");
    }
}

#[test]
fn p_and_n_carry_the_same_metal() {
    // Equal area and edge on every layer is what lets both ends of a floating
    // capacitor carry the same parasitic to B.
    let cell = load("cap_c1c2").layout();
    for (p, n) in [("C1P", "C1N"), ("C2P", "C2N")] {
        for layer in [Layer::Metal5, Layer::TopVia1, Layer::TopMetal1, Layer::Mim, Layer::Vmim] {
            let sums = |net: &str| {
                let shapes: Vec<Rect> = cell.shapes_on(layer).filter(|s| s.net.as_deref() == Some(net)).map(|s| s.rect).collect();
                let area: i64 = shapes.iter().map(|r| r.width().0 * r.height().0).sum();
                let edge: i64 = shapes.iter().map(|r| 2 * (r.width().0 + r.height().0)).sum();
                (shapes.len(), area, edge)
            };
            assert_eq!(sums(p), sums(n), "{layer:?} of {p} and {n}");
        }
    }
}
