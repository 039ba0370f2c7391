use std::f64::consts::PI;

use super::{Segment, Spiral, Terms, MU0};

pub fn inductance(spiral: &Spiral) -> f64 {
    sums(spiral).total()
}

/// Every segment's self-inductance and the mutual of every ordered pair of
/// parallel segments, so each pair counts twice as in eq. 1.
pub fn sums(spiral: &Spiral) -> Terms {
    let segments = spiral.segments();
    let mut sums = Terms { self_term: 0.0, positive: 0.0, negative: 0.0 };
    for (index, segment) in segments.iter().enumerate() {
        sums.self_term += self_inductance(segment.length, spiral.w, spiral.t);
        for other in &segments[index + 1..] {
            let mutual = pair_mutual(segment, other, spiral.w);
            if mutual > 0.0 {
                sums.positive += 2.0 * mutual;
            } else {
                sums.negative -= 2.0 * mutual;
            }
        }
    }
    sums
}

// GROVER
/// Eq. 2 in SI: 2 nH/cm is mu0 / (2 pi) per metre.
pub fn self_inductance(length: f64, w: f64, t: f64) -> f64 {
    MU0 / (2.0 * PI) * length * ((2.0 * length / (w + t)).ln() + 0.50049 + (w + t) / (3.0 * length))
}

/// Geometric mean distance of two equal parallel strips of width w whose
/// centres lie a distance apart, Greenhouse's series.
pub fn mean_distance(distance: f64, w: f64) -> f64 {
    let ratio = (distance / w).powi(2);
    let series = 1.0 / (12.0 * ratio)
        + 1.0 / (60.0 * ratio.powi(2))
        + 1.0 / (168.0 * ratio.powi(3))
        + 1.0 / (360.0 * ratio.powi(4))
        + 1.0 / (660.0 * ratio.powi(5));
    (distance.ln() - series).exp()
}

/// Eq. 3 in SI, M = (mu0 / 2 pi) l Q, for two aligned filaments of one length.
pub fn aligned_mutual(length: f64, distance: f64) -> f64 {
    if length == 0.0 {
        return 0.0;
    }
    let ratio = length / distance;
    let q = (ratio + (1.0 + ratio * ratio).sqrt()).ln() - (1.0 + 1.0 / (ratio * ratio)).sqrt() + 1.0 / ratio;
    MU0 / (2.0 * PI) * length * q
}

/// Mutual of parallel filaments spanning [a.0, a.1] and [b.0, b.1] along one
/// axis, as Grover's combination of aligned mutuals of whole lengths.
pub fn offset_mutual(a: (f64, f64), b: (f64, f64), distance: f64) -> f64 {
    let m = |length: f64| aligned_mutual(length.abs(), distance);
    0.5 * (m(a.1 - b.0) + m(a.0 - b.1) - m(a.0 - b.0) - m(a.1 - b.1))
}

/// Signed mutual of two segments, zero when they cross at a right angle.
pub fn pair_mutual(a: &Segment, b: &Segment, w: f64) -> f64 {
    if a.direction.is_horizontal() != b.direction.is_horizontal() {
        return 0.0;
    }

    let (a_end, b_end) = (a.end(), b.end());
    let (span_a, span_b, distance) = if a.direction.is_horizontal() {
        ((a.start.0, a_end.0), (b.start.0, b_end.0), (a.start.1 - b.start.1).abs())
    } else {
        ((a.start.1, a_end.1), (b.start.1, b_end.1), (a.start.0 - b.start.0).abs())
    };
    let ordered = |(x, y): (f64, f64)| (x.min(y), x.max(y));
    let magnitude = offset_mutual(ordered(span_a), ordered(span_b), mean_distance(distance, w));
    if a.direction == b.direction {
        magnitude
    } else {
        -magnitude
    }
}

// TESTS
#[cfg(test)]
mod tests {
    use super::*;
    use crate::inductor::Direction;

    const UM: f64 = 1.0e-6;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs()
    }

    fn segment(x: f64, y: f64, direction: Direction, length: f64) -> Segment {
        Segment { start: (x * UM, y * UM), direction, length: length * UM }
    }

    #[test]
    fn single_segment_against_eq2_by_hand() {
        // l = 100 um = 0.01 cm, w + t = 13 um: 2 l = 0.02 nH/cm x cm
        // ln(200 / 13) = 2.733368, + 0.50049 + 13 / 300 = 3.277191, L = 0.02 x 3.277191 = 0.0655438 nH
        let henries = self_inductance(100.0 * UM, 10.0 * UM, 3.0 * UM);
        assert!(close(henries, 0.0655438e-9, 1e-5), "{henries}");
    }

    #[test]
    fn two_equal_segments_against_grover() {
        // l = 200 um, GMD 20 um (w small against d): l / d = 10
        // Q = ln(10 + sqrt(101)) - sqrt(1.01) + 0.1 = 2.998223 - 1.004988 + 0.1 = 2.093235
        // M = 2 l Q nH with l in cm = 2 x 0.02 x 2.093235 = 0.0837294 nH
        let a = segment(0.0, 0.0, Direction::Right, 200.0);
        let b = segment(0.0, 20.0, Direction::Right, 200.0);
        let gmd = mean_distance(20.0 * UM, 1.0e-3 * UM);
        assert!(close(gmd, 20.0 * UM, 1e-9));
        let henries = pair_mutual(&a, &b, 1.0e-3 * UM);
        assert!(close(henries, 0.0837294e-9, 1e-5), "{henries}");
    }

    #[test]
    fn opposite_currents_subtract() {
        let a = segment(0.0, 0.0, Direction::Right, 200.0);
        let b = segment(200.0, 20.0, Direction::Left, 200.0);
        let same = pair_mutual(&a, &segment(0.0, 20.0, Direction::Right, 200.0), 5.0 * UM);
        assert!(close(pair_mutual(&a, &b, 5.0 * UM), -same, 1e-12));
        assert!(close(pair_mutual(&b, &a, 5.0 * UM), -same, 1e-12));
    }

    #[test]
    fn crossing_segments_have_no_mutual() {
        let a = segment(0.0, 0.0, Direction::Right, 200.0);
        let b = segment(200.0, 0.0, Direction::Down, 200.0);
        assert_eq!(pair_mutual(&a, &b, 5.0 * UM), 0.0);
    }

    #[test]
    fn mean_distance_of_touching_strips() {
        // Two thin strips edge to edge have the exact GMD 4 exp(-3/2) w = 0.8925 w
        let gmd = mean_distance(10.0 * UM, 10.0 * UM);
        assert!(close(gmd, 4.0 * (-1.5f64).exp() * 10.0 * UM, 0.005), "{gmd}");
    }

    #[test]
    fn offset_mutual_against_neumann_integral() {
        // Unequal and offset: 300 um against 120 um starting 50 um along, 15 um apart
        let (a, b, d) = ((0.0, 300.0e-6), (50.0e-6, 170.0e-6), 15.0e-6);
        let steps = 3000;
        let (da, db) = ((a.1 - a.0) / steps as f64, (b.1 - b.0) / steps as f64);
        let mut integral = 0.0;
        for i in 0..steps {
            let x = a.0 + (i as f64 + 0.5) * da;
            for j in 0..steps {
                let y = b.0 + (j as f64 + 0.5) * db;
                integral += da * db / ((x - y) * (x - y) + d * d).sqrt();
            }
        }
        let neumann = MU0 / (4.0 * PI) * integral;
        let grover = offset_mutual(a, b, d);
        assert!(close(grover, neumann, 1e-4), "{grover} against {neumann}");
        assert!(close(offset_mutual(b, a, d), grover, 1e-12));
    }

    #[test]
    fn one_turn_by_hand() {
        // w 10, s 5, t 3, dout 100: sides 90, 90, 90, 75 um on the centreline.
        // Self: 3 x 0.02 x 0.9 x [ln(180 / 13) + 0.50049 + 13 / 270] + 0.02 x 0.75 x [ln(150 / 13) + 0.50049 + 13 / 225]
        let grover_self = |l_um: f64| 2.0 * l_um * 1.0e-4 * ((2.0 * l_um / 13.0).ln() + 0.50049 + 13.0 / (3.0 * l_um));
        let self_nh = 3.0 * grover_self(90.0) + grover_self(75.0);

        // Top against bottom: aligned, 90 um, 90 um apart. Right against left: 90 um
        // from y = 95 down to 5 against 75 um from 5 up to 80, 90 um apart.
        let gmd = mean_distance(90.0 * UM, 10.0 * UM);
        let q = |l: f64, d: f64| (l / d + (1.0 + (l / d).powi(2)).sqrt()).ln() - (1.0 + (d / l).powi(2)).sqrt() + d / l;
        let m_nh = |l_um: f64| 2.0 * l_um * 1.0e-4 * q(l_um * UM, gmd);
        let top_bottom = m_nh(90.0);
        let right_left = 0.5 * (m_nh(90.0) + m_nh(75.0) - m_nh(15.0));
        let expected_nh = self_nh - 2.0 * (top_bottom + right_left);

        let spiral = Spiral::new(5.0, 10.0, 100.0, 1.0, 3.0).unwrap();
        let found = sums(&spiral);
        assert!(close(found.self_term * 1e9, self_nh, 1e-9));
        assert_eq!(found.positive, 0.0);
        assert!(close(inductance(&spiral) * 1e9, expected_nh, 1e-9), "{} against {expected_nh}", inductance(&spiral) * 1e9);
    }
}
