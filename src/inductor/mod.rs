use crate::tech;
use crate::Error;

pub mod asgaran;
pub mod greenhouse;
pub mod jenei;
pub mod lumped;
pub mod mohan;
pub mod study;

/// Vacuum permeability, CODATA 2018, in H/m.
pub const MU0: f64 = 1.256_637_062_12e-6;

const MICRON: f64 = 1.0e-6;

/// Turns of the largest cell at the least TopMetal2 pitch, where
/// din = dout - 2 n w - 2 (n - 1) s reaches zero: (1000 + 2) / 8, rounded down.
pub const MAX_TURNS: f64 = 125.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Right,
    Down,
    Left,
    Up,
}

impl Direction {
    fn unit(self) -> (f64, f64) {
        match self {
            Direction::Right => (1.0, 0.0),
            Direction::Down => (0.0, -1.0),
            Direction::Left => (-1.0, 0.0),
            Direction::Up => (0.0, 1.0),
        }
    }

    pub fn is_horizontal(self) -> bool {
        matches!(self, Direction::Right | Direction::Left)
    }
}

/// One straight piece of the centreline, in metres.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Segment {
    pub start: (f64, f64),
    pub direction: Direction,
    pub length: f64,
}

impl Segment {
    pub fn end(&self) -> (f64, f64) {
        let (dx, dy) = self.direction.unit();
        (self.start.0 + dx * self.length, self.start.1 + dy * self.length)
    }
}

/// The self, positive mutual and negative mutual terms of an inductance in
/// henries, the negative one as a magnitude: the three sums of Greenhouse's
/// eq. 1, or the terms of a closed form.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Terms {
    pub self_term: f64,
    pub positive: f64,
    pub negative: f64,
}

impl Terms {
    pub fn total(&self) -> f64 {
        self.self_term + self.positive - self.negative
    }
}

/// A square spiral, every length in metres.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spiral {
    pub s: f64,
    pub w: f64,
    pub dout: f64,
    pub n: f64,
    pub t: f64,
}

impl Spiral {
    /// A spiral from lengths in um, refused when it cannot be drawn.
    pub fn new(s_um: f64, w_um: f64, dout_um: f64, n: f64, t_um: f64) -> Result<Spiral, Error> {
        // INPUTS
        let largest = tech::CELL_MAX_SIDE.um();
        for (key, value) in [("s", s_um), ("w", w_um), ("dout", dout_um), ("t", t_um)] {
            if !value.is_finite() || value <= 0.0 {
                return Err(Error::Geometry { key, value, rule: "not a positive length in um".into() });
            }
            if value > largest {
                return Err(Error::Geometry { key, value, rule: format!("over the largest cell of {largest} um a side") });
            }
        }
        if !n.is_finite() || n < 1.0 {
            return Err(Error::Geometry { key: "n", value: n, rule: "under one turn (n must be at least 1)".into() });
        }
        if n > MAX_TURNS {
            let rule = format!("over {MAX_TURNS} turns, the most that the largest cell holds at the TopMetal2 pitch of TM2.a and TM2.b");
            return Err(Error::Geometry { key: "n", value: n, rule });
        }

        // INNER DIAMETER
        let spiral = Spiral { s: s_um * MICRON, w: w_um * MICRON, dout: dout_um * MICRON, n, t: t_um * MICRON };
        let din_um = spiral.din() / MICRON;
        if din_um <= 0.0 {
            return Err(Error::Geometry {
                key: "din",
                value: (din_um * 1000.0).round() / 1000.0,
                rule: format!(
                    "at or below zero um (din = dout - 2 n w - 2 (n - 1) s must be positive; s = {s_um}, w = {w_um}, dout = {dout_um}, n = {n})"
                ),
            });
        }
        Ok(spiral)
    }

    /// A spiral drawn on TopMetal2.
    pub fn top_metal2(s_um: f64, w_um: f64, dout_um: f64, n: f64) -> Result<Spiral, Error> {
        Spiral::new(s_um, w_um, dout_um, n, tech::TOPMETAL2_THICKNESS_UM)
    }

    pub fn pitch(&self) -> f64 {
        self.w + self.s
    }

    pub fn din(&self) -> f64 {
        self.dout - 2.0 * self.n * self.w - 2.0 * (self.n - 1.0) * self.s
    }

    pub fn davg(&self) -> f64 {
        (self.dout + self.din()) / 2.0
    }

    pub fn fill_ratio(&self) -> f64 {
        (self.dout - self.din()) / (self.dout + self.din())
    }

    /// Whole turns, the n_i of the closed forms.
    pub fn whole_turns(&self) -> u32 {
        self.n.floor() as u32
    }

    /// Segments that the turns cover, 4 a turn, a fractional turn giving only
    /// the whole segments it covers.
    pub fn segment_count(&self) -> usize {
        (4.0 * self.n + 1.0e-9).floor() as usize
    }

    /// The centreline, from the outer end inwards, clockwise.
    pub fn segments(&self) -> Vec<Segment> {
        let outer = self.dout - self.w;
        let directions = [Direction::Right, Direction::Down, Direction::Left, Direction::Up];
        let mut start = (self.w / 2.0, self.dout - self.w / 2.0);
        let mut segments = Vec::with_capacity(self.segment_count());
        for index in 0..self.segment_count() {
            let shortened = if index == 0 { 0 } else { (index - 1) / 2 };
            let segment = Segment {
                start,
                direction: directions[index % 4],
                length: outer - self.pitch() * shortened as f64,
            };
            start = segment.end();
            segments.push(segment);
        }
        segments
    }

    pub fn total_length(&self) -> f64 {
        self.segments().iter().map(|segment| segment.length).sum()
    }
}

// TESTS
#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs().max(1e-30)
    }

    #[test]
    fn din_davg_and_fill_ratio_by_hand() {
        // dout 145, w 15, s 3, n 3: din = 145 - 90 - 12 = 43 um, davg 94 um, rho = 102 / 188
        let spiral = Spiral::new(3.0, 15.0, 145.0, 3.0, 3.0).unwrap();
        assert!(close(spiral.din(), 43.0e-6, 1e-12));
        assert!(close(spiral.davg(), 94.0e-6, 1e-12));
        assert!(close(spiral.fill_ratio(), 102.0 / 188.0, 1e-12));
    }

    #[test]
    fn one_turn_segments_by_hand() {
        // w 10, s 5, dout 100: sides of 90 um on the centreline, the fourth stops a pitch short
        let spiral = Spiral::new(5.0, 10.0, 100.0, 1.0, 3.0).unwrap();
        let lengths: Vec<f64> = spiral.segments().iter().map(|s| s.length / MICRON).collect();
        assert_eq!(lengths.len(), 4);
        for (length, expected) in lengths.iter().zip([90.0, 90.0, 90.0, 75.0]) {
            assert!(close(*length, expected, 1e-9), "{lengths:?}");
        }
        let last = spiral.segments()[3].end();
        assert!(close(last.0, 5.0e-6, 1e-9) && close(last.1, 80.0e-6, 1e-9), "{last:?}");
    }

    #[test]
    fn total_length_matches_closed_sum() {
        // 4 n (dout - w) - (w + s)(2 n - 1)^2 for whole turns
        let spiral = Spiral::new(2.0, 5.0, 300.0, 6.0, 3.0).unwrap();
        let expected = 4.0 * 6.0 * 295.0 - 7.0 * 11.0 * 11.0;
        assert!(close(spiral.total_length() / MICRON, expected, 1e-9));
    }

    #[test]
    fn fractional_turns_give_covered_segments() {
        assert_eq!(Spiral::new(3.0, 10.0, 200.0, 2.5, 3.0).unwrap().segment_count(), 10);
        assert_eq!(Spiral::new(5.0, 5.0, 300.0, 13.5, 3.0).unwrap().segment_count(), 54);
        assert_eq!(Spiral::new(5.0, 5.0, 300.0, 2.6, 3.0).unwrap().segment_count(), 10);
    }

    #[test]
    fn innermost_segment_stays_positive() {
        let spiral = Spiral::new(5.0, 5.0, 300.0, 13.5, 3.0).unwrap();
        assert!(spiral.segments().iter().all(|segment| segment.length > 0.0));
    }

    // REFUSALS
    #[test]
    fn din_at_zero_is_refused() {
        // dout = 2 n w + 2 (n - 1) s = 60 + 20 = 80 um
        let error = Spiral::new(5.0, 10.0, 80.0, 3.0, 3.0).unwrap_err();
        assert!(matches!(error, Error::Geometry { key: "din", .. }), "{error}");
        assert!(error.to_string().contains("din = 0 is at or below zero"), "{error}");
    }

    #[test]
    fn din_below_zero_is_refused() {
        let error = Spiral::new(5.0, 10.0, 79.0, 3.0, 3.0).unwrap_err();
        assert!(matches!(error, Error::Geometry { key: "din", .. }), "{error}");
        assert!(error.to_string().contains("din = -1 is"), "{error}");
    }

    #[test]
    fn din_just_above_zero_is_taken() {
        assert!(Spiral::new(5.0, 10.0, 80.001, 3.0, 3.0).is_ok());
    }

    #[test]
    fn turns_under_one_are_refused() {
        let error = Spiral::new(5.0, 10.0, 200.0, 0.99, 3.0).unwrap_err();
        assert_eq!(error.to_string(), "n = 0.99 is under one turn (n must be at least 1)");
        assert!(Spiral::new(5.0, 10.0, 200.0, 1.0, 3.0).is_ok());
    }

    #[test]
    fn max_turns_follows_the_rules() {
        let (w, s, side) = (tech::TOPMETAL2_MIN_WIDTH.um(), tech::TOPMETAL2_SPACE.um(), tech::CELL_MAX_SIDE.um());
        assert_eq!(((side + 2.0 * s) / (2.0 * (w + s))).floor(), MAX_TURNS);
    }

    #[test]
    fn turns_past_the_largest_cell_are_refused() {
        let error = Spiral::new(2.0, 2.0, 1000.0, 125.5, 3.0).unwrap_err();
        assert!(matches!(error, Error::Geometry { key: "n", .. }), "{error}");
        assert!(Spiral::new(2.0, 2.0, 1000.0, 125.0, 3.0).is_ok());
    }

    #[test]
    fn lengths_past_the_largest_cell_are_refused() {
        let error = Spiral::new(5.0, 10.0, 1e300, 2.0, 3.0).unwrap_err();
        assert_eq!(error.to_string(), "dout = 1e300 is over the largest cell of 1000 um a side");
        assert!(Spiral::new(5.0, 10.0, 1000.005, 2.0, 3.0).is_err());
        assert!(Spiral::new(5.0, 10.0, 1000.0, 2.0, 3.0).is_ok());
    }

    #[test]
    fn lengths_that_are_not_positive_are_refused() {
        assert!(matches!(Spiral::new(0.0, 10.0, 200.0, 2.0, 3.0), Err(Error::Geometry { key: "s", .. })));
        assert!(matches!(Spiral::new(5.0, -1.0, 200.0, 2.0, 3.0), Err(Error::Geometry { key: "w", .. })));
        assert!(matches!(Spiral::new(5.0, 10.0, f64::NAN, 2.0, 3.0), Err(Error::Geometry { key: "dout", .. })));
        assert!(matches!(Spiral::new(5.0, 10.0, 200.0, 2.0, 0.0), Err(Error::Geometry { key: "t", .. })));
    }
}
