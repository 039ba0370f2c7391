use std::path::PathBuf;
use std::process::Command;

use piploom::geometry::{Nm, Rect};
use piploom::kinds::spiral::Spiral;
use piploom::kinds::Description;
use piploom::tech::Layer;
use piploom::tiler;

mod support;

use support::{load_case, refusal, root};

fn spiral(name: &str) -> Spiral {
    match support::cell(name) {
        Description::Spiral(spiral) => spiral,
        other => panic!("{name} is {other:?}"),
    }
}

// REFUSALS
#[test]
fn rules_of_the_turns_refuse_just_past_and_take_just_inside() {
    refusal("spiral_s_under_tm2_b", &["s = 1.995", "TM2.b", "2.000 um"]);
    refusal("spiral_w_under_tm2_a", &["w = 1.995", "TM2.a", "2.000 um"]);
    refusal("spiral_w_past_slt_c", &["w = 30.005", "Slt.c", "30.000 um"]);
    refusal("spiral_s_off_grid", &["s = 5.002", "grid"]);
    refusal("spiral_g08_s_under_tm2_b", &["s = 1.5", "TM2.b"]);
    for inside in ["spiral_s_at_tm2_b", "spiral_w_at_tm2_a", "spiral_w_at_slt_c"] {
        load_case(inside);
    }
}

#[test]
fn turns_refuse_under_one_quarters_and_nan() {
    refusal("spiral_n_under_one", &["n = 0.5", "one turn"]);
    refusal("spiral_n_quarter", &["n = 2.25", "whole and half turns"]);
    refusal("spiral_n_nan", &["n = NaN", "not a finite number"]);
    load_case("spiral_n_at_one");
}

#[test]
fn the_opening_and_the_underpass_must_fit() {
    refusal("spiral_din_at_zero", &["dout = 50", "din", "0.000 um, at or below zero"]);
    refusal("spiral_din_below_zero", &["dout = 49.995", "-0.005 um, at or below zero"]);
    refusal("spiral_underpass_short", &["dout = 59.995", "din = 9.995 um to be at least w + s = 10.000 um"]);
    refusal("spiral_column_near_lead", &["dout = 78.995", "column at 31.995 um", "32.000 um or more"]);
    load_case("spiral_underpass_fits");
    load_case("spiral_column_clear_of_lead");
}

// GEOMETRY
#[test]
fn geometry_3_winds_as_drawn_by_hand() {
    // s 5, w 5, dout 100, n 3: twelve sides, the last down the left side of
    // the third turn, ending 3 pitches up at x = 2 pitches.
    let spiral = spiral("spiral_g03");
    let sides = spiral.sides();
    assert_eq!(sides.len(), 12);
    assert_eq!(sides[0], rect(0.0, 0.0, 100.0, 5.0));
    assert_eq!(sides[3], rect(0.0, 10.0, 5.0, 100.0));
    assert_eq!(sides[4], rect(0.0, 10.0, 90.0, 15.0));
    assert_eq!(spiral.inner_end(), rect(20.0, 30.0, 25.0, 35.0));
    assert_eq!(spiral.din(), Nm::from_um(50.0));
    assert_eq!(spiral.vias().len(), 4);
}

#[test]
fn half_turns_end_at_the_right() {
    // s 3, w 10, dout 200, n 2.5: the tenth side runs up the right side of the
    // third turn to the band where its top side would start.
    let spiral = spiral("spiral_g10");
    let sides = spiral.sides();
    assert_eq!(sides.len(), 10);
    assert_eq!(spiral.inner_end(), rect(164.0, 164.0, 174.0, 174.0));
    let (band, column) = spiral.underpass(Nm::from_um(-7.0));
    assert_eq!(band, rect(95.0, 164.0, 174.0, 174.0));
    assert_eq!(column, rect(95.0, -7.0, 105.0, 174.0));
}

fn rect(left: f64, bottom: f64, right: f64, top: f64) -> Rect {
    Rect::new(Nm::from_um(left), Nm::from_um(bottom), Nm::from_um(right), Nm::from_um(top))
}

#[test]
fn gatpoly_nofill_comes_in_tiles_of_at_most_400_um() {
    let largest = Nm::from_um(400.0);
    let gap = Nm::from_um(0.5);
    assert_eq!(tiler::tiles(rect(0.0, 0.0, 400.0, 400.0), largest, gap), vec![rect(0.0, 0.0, 400.0, 400.0)]);
    let two = tiler::tiles(rect(-5.0, -5.0, 415.0, 100.0), largest, gap);
    assert_eq!(two, vec![rect(-5.0, -5.0, 204.75, 100.0), rect(205.25, -5.0, 415.0, 100.0)]);
    for tile in tiler::tiles(rect(0.0, 0.0, 810.0, 800.5), largest, gap) {
        assert!(tile.width() <= largest && tile.height() <= largest, "{tile:?}");
    }

    // The 420 um marker of spiral_tiled, whose DRC signoff runs (GFil.i).
    let cell = support::cell("spiral_tiled").layout();
    let tiles: Vec<Rect> = cell.shapes_on(Layer::GatPoly.nofill()).map(|shape| shape.rect).collect();
    assert_eq!(tiles.len(), 4);
    assert!(tiles.iter().all(|tile| tile.width() <= largest && tile.height() <= largest));
}

// FIGURES
/// Rs of geometry 3 at 1 GHz, worked by hand.
///
/// TopMetal2: centreline 4 n (dout - w) - (w + s)(2 n - 1)^2 = 1140 - 250 =
/// 890 um. rho = 0.011 x 3 um = 3.3e-8 ohm m, delta = sqrt(rho / (pi f mu0)) =
/// 2.891 um, t / delta = 1.0376, current depth 2.891 (1 - exp(-1.0376)) =
/// 1.8668 um, so R = 0.011 x (3 / 1.8668) x 890 / 5 = 3.1466 ohm.
///
/// TopMetal1: from the inner end square (20 to 25, 30 to 35) to the column
/// (47.5 to 52.5), 27.5 um across and 32.5 um down, 60 um. rho = 0.018 x 2 um,
/// delta = 3.0198 um, depth 3.0198 (1 - exp(-0.6623)) = 1.4626 um, so R =
/// 0.018 x (2 / 1.4626) x 60 / 5 = 0.2954 ohm. Four TopVia2 of 1.1 ohm give
/// 0.275 ohm. Rs = 3.1466 + 0.2954 + 0.275 = 3.717 ohm.
#[test]
fn rs_of_geometry_3_matches_the_hand_calculation() {
    let spiral = spiral("spiral_g03");
    let network = spiral.network();
    assert!((spiral.underpass_length() - 60e-6).abs() < 1e-12, "{}", spiral.underpass_length());
    assert!((spiral.underpass_resistance(1e9) - 0.5704).abs() < 0.001, "{}", spiral.underpass_resistance(1e9));
    assert!((network.rs - 3.717).abs() < 0.002, "{}", network.rs);
}

/// Magic's capacitance of geometry 3 from `signoff extract`, which keeps
/// Magic's flat netlist beside ours, against the lumped Cox. Our Cox is the
/// larger: its fringe term counts both edges of every turn as if each stood
/// alone, while neighbouring turns 5 um apart under 11.2 um of oxide shield
/// most of it. The ratio measured is 4.644.
#[test]
fn lumped_cox_against_magic() {
    let output = Command::new("signoff")
        .args(["extract", "signoff/piploom.toml", "spiral_g03"])
        .current_dir(root())
        .output()
        .expect("signoff did not start");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stdout));
    let flat: PathBuf = root().join("build/signoff/piploom.extract.spiral_g03/cells/spiral_g03/flat.spice");
    let text = std::fs::read_to_string(&flat).unwrap_or_else(|e| panic!("{}: {e}", flat.display()));
    let mut magic = 0.0;
    for line in text.lines().filter(|line| line.starts_with('C')) {
        let value = line.split_whitespace().nth(3).unwrap_or_else(|| panic!("unparsed {line:?}"));
        let femto: f64 = value.strip_suffix('f').and_then(|number| number.parse().ok()).unwrap_or_else(|| panic!("unparsed {line:?}"));
        magic += femto * 1e-15;
    }
    assert!(magic > 0.0, "Magic found no capacitance in {}", flat.display());
    let ratio = spiral("spiral_g03").network().cox / magic;
    println!("Cox {:.2} fF, Magic {:.2} fF, ratio {ratio:.3}", spiral("spiral_g03").network().cox * 1e15, magic * 1e15);
    assert!((ratio - 4.644).abs() < 0.05, "{ratio}");
}
