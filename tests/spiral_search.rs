use piploom::geometry::Nm;
use piploom::kinds::spiral::search::{better, search, Candidate};
use piploom::kinds::spiral::Spiral;

/// The most Ls that fits 60 um at 2.4 GHz: w 2, s 2, n 7.5 and dout 60 give
/// 1.4679 nH, and the search may land 2 % on either side of a target.
const REACH_NH: f64 = 1.4679;

#[test]
fn a_target_just_inside_reach_is_met() {
    let target = REACH_NH / 0.98 * 0.999;
    let outcome = search("spiral_reach", target * 1e-9, 2.4e9, Nm::from_um(60.0)).unwrap_or_else(|e| panic!("{e}"));
    assert!((outcome.best.ls * 1e9 / target - 1.0).abs() <= 0.02);
    assert!(outcome.best.spiral.dout <= Nm::from_um(60.0));
    assert!(outcome.best.resonance >= 4.8e9);
    assert!(outcome.judged > 100, "{}", outcome.judged);
}

#[test]
fn a_target_just_past_reach_is_refused_with_the_nearest() {
    let target = REACH_NH / 0.98 * 1.001;
    let message = match search("spiral_reach", target * 1e-9, 2.4e9, Nm::from_um(60.0)) {
        Ok(outcome) => panic!("met with {:?}", outcome.best),
        Err(error) => error.to_string(),
    };
    assert!(message.starts_with("L_NH = 1.4993"), "{message}");
    assert!(message.contains("the nearest is 1.4679 nH (w = 2.000 um, s = 2.000 um, n = 7.5, dout = 60.000 um"), "{message}");
}

#[test]
fn the_higher_q_wins_in_either_order() {
    let spiral = |dout: f64| Spiral { name: "spiral_pick".into(), s: Nm::from_um(3.0), w: Nm::from_um(10.0), dout: Nm::from_um(dout), half_turns: 6 };
    let low = Candidate { spiral: spiral(150.0), ls: 2e-9, q: 9.5, resonance: 3e10 };
    let high = Candidate { spiral: spiral(160.0), ls: 2e-9, q: 10.5, resonance: 3e10 };
    assert_eq!(better(&low, &high), &high);
    assert_eq!(better(&high, &low), &high);

    // At equal Q the smaller spiral wins, in either order.
    let small = Candidate { q: 10.5, ..low.clone() };
    assert_eq!(better(&small, &high), &small);
    assert_eq!(better(&high, &small), &small);
}

#[test]
fn targets_that_are_not_numbers_are_refused() {
    for target in [f64::NAN, f64::INFINITY, 0.0, -1.0] {
        assert!(search("spiral_bad", target, 2.4e9, Nm::from_um(200.0)).is_err(), "{target}");
    }
    assert!(search("spiral_bad", 2e-9, 2.4e9, Nm::from_um(1000.005)).is_err());
}
