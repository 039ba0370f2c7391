use super::{Spiral, MU0};

// SQUARE-SPIRAL COEFFICIENTS
// Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar
// spiral inductances", Table I (modified Wheeler) and Table II (current sheet).
pub const K1: f64 = 2.34;
pub const K2: f64 = 2.75;
pub const C1: f64 = 1.27;
pub const C2: f64 = 2.07;
pub const C3: f64 = 0.18;
pub const C4: f64 = 0.13;

/// Eq. 4, the modified Wheeler form.
pub fn wheeler(spiral: &Spiral) -> f64 {
    K1 * MU0 * spiral.n * spiral.n * spiral.davg() / (1.0 + K2 * spiral.fill_ratio())
}

/// Eq. 5, the current sheet form.
pub fn current_sheet(spiral: &Spiral) -> f64 {
    let rho = spiral.fill_ratio();
    MU0 * spiral.n * spiral.n * spiral.davg() * C1 / 2.0 * ((C2 / rho).ln() + C3 * rho + C4 * rho * rho)
}

// TESTS
#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance * b.abs()
    }

    #[test]
    fn geometry_one_by_hand() {
        // s 3, w 15, dout 145, n 3: din 43 um, davg 94 um, rho = 102 / 188 = 0.542553
        // mu0 n^2 davg = 1.256637e-6 x 9 x 94e-6 = 1.063115e-9 H
        // Wheeler: 2.34 x 1.063115e-9 / (1 + 2.75 x 0.542553) = 2.487689e-9 / 2.492021 = 0.998262 nH
        // Sheet: 1.063115e-9 x 0.635 x [ln(2.07 / 0.542553) + 0.097660 + 0.038267] = 6.750780e-10 x 1.474945 = 0.995703 nH
        let spiral = Spiral::new(3.0, 15.0, 145.0, 3.0, 3.0).unwrap();
        assert!(close(wheeler(&spiral), 0.998262e-9, 1e-5), "{}", wheeler(&spiral));
        assert!(close(current_sheet(&spiral), 0.995703e-9, 1e-5), "{}", current_sheet(&spiral));
    }
}
