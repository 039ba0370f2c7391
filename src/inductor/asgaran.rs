use std::f64::consts::{PI, SQRT_2};

use super::{Spiral, Terms, MU0};

/// Eqs. 9 and 10 with our re-derived eq. 11.
pub fn inductance(spiral: &Spiral) -> f64 {
    terms(spiral).total()
}

pub fn terms(spiral: &Spiral) -> Terms {
    Terms { self_term: self_term(spiral), positive: positive(spiral), negative: negative(spiral) }
}

/// Eq. 9.
pub fn self_term(spiral: &Spiral) -> f64 {
    let davg = spiral.davg();
    2.0 * MU0 * spiral.n / PI * (davg * (0.5 + (2.0 * davg / spiral.w).ln()) + 0.178 * spiral.w)
}

/// Eq. 10.
pub fn negative(spiral: &Spiral) -> f64 {
    2.0 * MU0 / PI * 0.47 * spiral.n * spiral.n * spiral.davg()
}

/// Eq. 11 re-derived. Every side segment has the length davg, segments k pitches
/// apart on one side overhang each other by k pitches at both ends, and
/// n_i = floor(n).
pub fn positive(spiral: &Spiral) -> f64 {
    let (n, whole) = (spiral.n, spiral.whole_turns() as f64);
    let (side, pitch) = (spiral.davg(), spiral.pitch());
    let log_product: f64 = (1..spiral.whole_turns()).map(log_factorial).sum();

    let aligned = whole * (2.0 * n - whole - 1.0) * side * ((2.0 * side / pitch).ln() - 1.0);
    let spacing = -2.0 * side * (log_product + (n - whole) * log_factorial(spiral.whole_turns()));
    let overhang = (SQRT_2 - (1.0 + SQRT_2).ln()) / 3.0 * whole * (whole + 1.0) * (3.0 * n - 2.0 * whole - 1.0) * pitch;
    2.0 * MU0 / PI * (aligned + spacing + overhang)
}

fn log_factorial(k: u32) -> f64 {
    (2..=k).map(|j| (j as f64).ln()).sum()
}

// TESTS
#[cfg(test)]
mod tests {
    use super::*;
    use crate::inductor::{greenhouse, jenei};

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs()
    }

    #[test]
    fn three_turns_by_hand() {
        // s 5, w 10, dout 200, n 3: din = 200 - 60 - 20 = 120 um, davg = 160 um, pitch 15 um
        // L0 = (8e-7 x 3) x [160e-6 x (0.5 + ln 32) + 1.78e-6] = 2.4e-6 x 6.362977e-4 = 1.527115 nH
        // M- = 8e-7 x 0.47 x 9 x 160e-6 = 0.541440 nH
        // M+ terms: 3 x 2 x 160 x (ln 21.3333 - 1) = 1977.860; -2 x 160 x ln(1! 2!) = -221.807;
        //   0.177613 x 3 x 4 x 2 x 15 = 63.941; sum 1819.994 um, M+ = 8e-7 x 1819.994e-6 = 1.455995 nH
        let spiral = Spiral::new(5.0, 10.0, 200.0, 3.0, 3.0).unwrap();
        let terms = terms(&spiral);
        assert!(close(terms.self_term, 1.527115e-9, 1e-5), "{terms:?}");
        assert!(close(terms.negative, 0.541440e-9, 1e-5), "{terms:?}");
        assert!(close(terms.positive, 1.455995e-9, 1e-5), "{terms:?}");
    }

    #[test]
    fn eq10_is_eq7_at_ltot_of_4n_davg() {
        let spiral = Spiral::new(5.0, 5.0, 190.0, 6.0, 3.0).unwrap();
        let jenei_at_davg = MU0 * 0.47 * 4.0 * spiral.n * spiral.davg() * spiral.n / (2.0 * PI);
        assert!(close(negative(&spiral), jenei_at_davg, 1e-12));
        assert!(close(negative(&spiral), jenei::negative(&spiral), 0.02));
    }

    #[test]
    fn rederived_eq11_tracks_greenhouse_positive_sum() {
        // The re-derivation keeps Greenhouse's pairs, so it should land near its positive sum
        for (s, w, dout, n) in [(2.0, 5.0, 300.0, 6.0), (5.0, 5.0, 190.0, 6.0), (3.0, 10.0, 200.0, 2.5)] {
            let spiral = Spiral::new(s, w, dout, n, 3.0).unwrap();
            let reference = greenhouse::sums(&spiral).positive;
            assert!(close(positive(&spiral), reference, 0.15), "n = {n}: {} against {reference}", positive(&spiral));
        }
    }

    #[test]
    fn one_turn_has_no_positive_term() {
        let spiral = Spiral::new(5.0, 10.0, 200.0, 1.0, 3.0).unwrap();
        assert_eq!(positive(&spiral), 0.0);
    }
}
