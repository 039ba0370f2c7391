use std::f64::consts::PI;

use super::{Spiral, Terms, MU0};

pub fn inductance(spiral: &Spiral) -> f64 {
    terms(spiral).total()
}

pub fn terms(spiral: &Spiral) -> Terms {
    Terms { self_term: self_term(spiral), positive: positive(spiral), negative: negative(spiral) }
}

/// Eq. 6 with w + t in the logarithm, which is what eq. 2 summed over 4n
/// segments gives. The print reads w + s.
pub fn self_term(spiral: &Spiral) -> f64 {
    let length = spiral.total_length();
    MU0 / (2.0 * PI) * length * ((length / (spiral.n * (spiral.w + spiral.t))).ln() - 0.2)
}

/// Eq. 7 with the mu0 that the print leaves out.
pub fn negative(spiral: &Spiral) -> f64 {
    MU0 * negative_as_printed(spiral)
}

/// Eq. 7 as printed, in metres rather than henries.
pub fn negative_as_printed(spiral: &Spiral) -> f64 {
    0.47 * spiral.total_length() * spiral.n / (2.0 * PI)
}

/// Eq. 8.
pub fn positive(spiral: &Spiral) -> f64 {
    if spiral.n <= 1.0 {
        return 0.0;
    }
    let length = spiral.total_length();
    let ratio = length / (4.0 * spiral.n * average_distance(spiral));
    let q = ((1.0 + ratio * ratio).sqrt() + ratio).ln() - (1.0 + 1.0 / (ratio * ratio)).sqrt() + 1.0 / ratio;
    MU0 / (2.0 * PI) * length * (spiral.n - 1.0) * q
}

/// Mean distance d of eq. 8 over every pair of segments on one side,
/// (w + s)(n_i + 1)(3n - 2n_i - 1) / (3 (2n - n_i - 1)), which is (w + s)(n + 1) / 3
/// for whole turns.
pub fn average_distance(spiral: &Spiral) -> f64 {
    let (n, whole) = (spiral.n, spiral.whole_turns() as f64);
    spiral.pitch() * (whole + 1.0) * (3.0 * n - 2.0 * whole - 1.0) / (3.0 * (2.0 * n - whole - 1.0))
}

// TESTS
#[cfg(test)]
mod tests {
    use super::*;
    use crate::inductor::greenhouse;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs()
    }

    fn two_turns() -> Spiral {
        Spiral::new(5.0, 10.0, 200.0, 2.0, 3.0).unwrap()
    }

    #[test]
    fn two_turns_by_hand() {
        // s 5, w 10, t 3, dout 200, n 2: ltot = 8 x 190 - 15 x 9 = 1385 um, d = 15 x 3 / 3 = 15 um
        // L0 = 2e-7 x 1385e-6 x [ln(1385 / 26) - 0.2] = 2.770e-10 x 3.775359 = 1.045774 nH
        // M- = 2e-7 x 0.47 x 2 x 1385e-6 = 0.260380 nH
        // ltot / (4 n d) = 1385 / 120 = 11.541667: Q = 3.140982 - 1.003746 + 0.086643 = 2.223878
        // M+ = 2e-7 x 1385e-6 x 1 x 2.223878 = 0.616014 nH
        let spiral = two_turns();
        assert!(close(spiral.total_length(), 1385.0e-6, 1e-12));
        assert!(close(average_distance(&spiral), 15.0e-6, 1e-12));
        let terms = terms(&spiral);
        assert!(close(terms.self_term, 1.045774e-9, 1e-5), "{terms:?}");
        assert!(close(terms.negative, 0.260380e-9, 1e-5), "{terms:?}");
        assert!(close(terms.positive, 0.616014e-9, 1e-5), "{terms:?}");
        assert!(close(inductance(&spiral), (1.045774 + 0.616014 - 0.260380) * 1e-9, 1e-5));
    }

    #[test]
    fn eq7_without_mu0_differs_by_mu0() {
        let spiral = two_turns();
        assert!(close(negative_as_printed(&spiral) / negative(&spiral), 1.0 / MU0, 1e-12));
        assert!(close(terms(&spiral).negative, MU0 * negative_as_printed(&spiral), 1e-12));
        assert!(negative(&spiral) < 1e-8, "the corrected form is in henries");
    }

    #[test]
    fn eq6_is_eq2_summed_over_equal_segments() {
        // 4n segments of ltot / 4n: ln 2 - 0.50049 = 0.1926 stands for the 0.2 of eq. 6
        let spiral = Spiral::new(5.0, 5.0, 190.0, 6.0, 3.0).unwrap();
        let length = spiral.total_length();
        let segments = 4.0 * spiral.n;
        let summed = segments * greenhouse::self_inductance(length / segments, spiral.w, spiral.t);
        assert!(close(self_term(&spiral), summed, 0.01), "{} against {summed}", self_term(&spiral));
    }

    #[test]
    fn average_distance_matches_the_segment_list() {
        for n in [2.0, 2.5, 3.0, 6.0, 13.5] {
            let spiral = Spiral::new(5.0, 5.0, 300.0, n, 3.0).unwrap();
            let segments = spiral.segments();
            let (mut sum, mut count) = (0.0, 0.0);
            for (index, a) in segments.iter().enumerate() {
                for b in segments[index + 1..].iter().filter(|b| b.direction == a.direction) {
                    let apart = if a.direction.is_horizontal() { a.start.1 - b.start.1 } else { a.start.0 - b.start.0 };
                    sum += apart.abs();
                    count += 1.0;
                }
            }
            assert!(close(average_distance(&spiral), sum / count, 1e-9), "n = {n}");
        }
    }
}
