use std::fmt;
use std::ops::{Add, Div, Mul, Neg, Sub};

/// A length in nanometres. Descriptions are in um; everything drawn is in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash, Default)]
pub struct Nm(pub i64);

impl Nm {
    /// Nearest nanometre of a length in um.
    pub fn from_um(um: f64) -> Nm {
        Nm((um * 1000.0).round() as i64)
    }

    pub fn um(self) -> f64 {
        self.0 as f64 / 1000.0
    }

    /// Rounds up to the next multiple of `grid`.
    pub fn ceil_to(self, grid: Nm) -> Nm {
        Nm((self.0 + grid.0 - 1).div_euclid(grid.0) * grid.0)
    }

    pub fn max(self, other: Nm) -> Nm {
        if self >= other { self } else { other }
    }

    pub fn min(self, other: Nm) -> Nm {
        if self <= other { self } else { other }
    }
}

impl fmt::Display for Nm {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{:.3}", self.um())
    }
}

impl Add for Nm {
    type Output = Nm;
    fn add(self, other: Nm) -> Nm {
        Nm(self.0 + other.0)
    }
}

impl Sub for Nm {
    type Output = Nm;
    fn sub(self, other: Nm) -> Nm {
        Nm(self.0 - other.0)
    }
}

impl Neg for Nm {
    type Output = Nm;
    fn neg(self) -> Nm {
        Nm(-self.0)
    }
}

impl Mul<i64> for Nm {
    type Output = Nm;
    fn mul(self, factor: i64) -> Nm {
        Nm(self.0 * factor)
    }
}

impl Div<i64> for Nm {
    type Output = Nm;
    fn div(self, divisor: i64) -> Nm {
        Nm(self.0 / divisor)
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub left: Nm,
    pub bottom: Nm,
    pub right: Nm,
    pub top: Nm,
}

impl Rect {
    pub fn new(left: Nm, bottom: Nm, right: Nm, top: Nm) -> Rect {
        Rect {
            left: left.min(right),
            bottom: bottom.min(top),
            right: left.max(right),
            top: bottom.max(top),
        }
    }

    /// A rectangle of the given size centred on (x, y).
    pub fn centred(x: Nm, y: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.right - self.left
    }

    pub fn height(&self) -> Nm {
        self.top - self.bottom
    }

    pub fn grown(&self, by: Nm) -> Rect {
        Rect::new(self.left - by, self.bottom - by, self.right + by, self.top + by)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.left.min(other.left),
            self.bottom.min(other.bottom),
            self.right.max(other.right),
            self.top.max(other.top),
        )
    }

    pub fn shifted(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)
    }

    pub fn area_um2(&self) -> f64 {
        self.width().um() * self.height().um()
    }
}
