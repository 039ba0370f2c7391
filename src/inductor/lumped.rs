use std::f64::consts::PI;

use super::MU0;
use crate::tech::{OXIDE_PERMITTIVITY, SUBSTRATE_RESISTIVITY_OHM_M, TOPMETAL2_SHEET_OHM, TOPMETAL2_STACK_NM};
use crate::Error;

// CONSTANTS
pub const EPSILON0: f64 = 8.854_187_812_8e-12;

/// Relative permittivity of silicon. The process specification gives none, so
/// we use the material constant.
pub const SILICON_PERMITTIVITY: f64 = 11.9;

/// TopMetal2 thickness in metres.
pub const TOPMETAL2_THICKNESS_M: f64 = crate::tech::TOPMETAL2_THICKNESS_UM * 1e-6;

/// Height of the TopMetal2 bottom face over the silicon surface.
pub fn oxide_height() -> f64 {
    TOPMETAL2_STACK_NM.iter().sum::<f64>() * 1e-9
}

/// TopMetal2 to substrate capacitance per area of drawn metal, in F/m2.
pub fn area_capacitance() -> f64 {
    OXIDE_PERMITTIVITY * EPSILON0 / oxide_height()
}

/// TopMetal2 to substrate capacitance per length of metal edge, in F/m.
///
/// The process specification lists no TopMetal2 to substrate capacitance, so
/// we take the edge term of Sakurai and Tamaru's single line over a plane,
/// 2.80 (t/h)^0.222 for both edges, with t and h from the stack above.
pub fn fringe_capacitance() -> f64 {
    OXIDE_PERMITTIVITY * EPSILON0 * 1.40 * (TOPMETAL2_THICKNESS_M / oxide_height()).powf(0.222)
}

/// Skin depth of TopMetal2 at a frequency.
pub fn skin_depth(frequency: f64) -> f64 {
    depth(TOPMETAL2_SHEET_OHM * TOPMETAL2_THICKNESS_M, frequency)
}

fn depth(resistivity: f64, frequency: f64) -> f64 {
    (resistivity / (PI * frequency * MU0)).sqrt()
}

/// Resistance of a line of a given sheet resistance, thickness, length and
/// width at a frequency, with current in a depth delta (1 - exp(-t / delta)).
/// At a low frequency delta is far above t, so we take it through expm1,
/// which keeps the precision that 1 - exp would lose.
pub fn line_resistance(sheet: f64, thickness: f64, length: f64, width: f64, frequency: f64) -> f64 {
    let delta = depth(sheet * thickness, frequency);
    let effective = -delta * (-thickness / delta).exp_m1();
    sheet * thickness * length / (width * effective)
}

/// Highest frequency at which Rs is taken.
pub const MAX_FREQUENCY: f64 = 100e9;

// COMPLEX ARITHMETIC
fn inverse((real, imaginary): (f64, f64)) -> (f64, f64) {
    let magnitude = real * real + imaginary * imaginary;
    (real / magnitude, -imaginary / magnitude)
}

fn parallel(a: (f64, f64), b: (f64, f64)) -> (f64, f64) {
    let (a, b) = (inverse(a), inverse(b));
    inverse((a.0 + b.0, a.1 + b.1))
}

// NETWORK
/// The spiral's network of "Comparison of Models for Integrated Inductors in
/// CMOS Technology", Fig. 1, without the turn to underpass capacitance Cs.
/// Values are in henries, ohms and farads.
#[derive(Debug, Clone, PartialEq)]
pub struct Lumped {
    pub ls: f64,
    pub rs: f64,
    pub cox: f64,
    pub csi: f64,
    pub rsi: f64,
}

impl Lumped {
    /// Builds the network of one spiral from its inductance, its conductor's
    /// total length and width, its outer dimension and the frequency at which
    /// Rs is taken. Lengths are in metres.
    pub fn new(inductance: f64, length: f64, width: f64, outer: f64, frequency: f64) -> Result<Lumped, Error> {
        for (input, value) in [("inductance", inductance), ("length", length), ("width", width), ("outer", outer), ("frequency", frequency)] {
            if !(value.is_finite() && value > 0.0) {
                return Err(Error::Lumped { input, value });
            }
        }

        if frequency > MAX_FREQUENCY {
            return Err(Error::Over {
                file: String::new(),
                key: "frequency".into(),
                value: frequency.to_string(),
                rule: "the RF group's bands, 2.4 GHz and 5.8 GHz, by more than a decade".into(),
                maximum: format!("{MAX_FREQUENCY:e} Hz"),
            });
        }

        // Series branch
        let rs = line_resistance(TOPMETAL2_SHEET_OHM, TOPMETAL2_THICKNESS_M, length, width, frequency);

        // Oxide
        let area = length * width;
        let perimeter = 2.0 * (length + width);
        let cox = area_capacitance() * area + fringe_capacitance() * perimeter;

        // Substrate
        // The field under a plate of side outer reaches about outer into the
        // bulk, so we take that as the depth of a block of the spiral's footprint.
        let footprint = outer * outer;
        let rsi = SUBSTRATE_RESISTIVITY_OHM_M * outer / footprint;
        let csi = SILICON_PERMITTIVITY * EPSILON0 * footprint / outer;

        let network = Lumped { ls: inductance, rs, cox, csi, rsi };
        for (figure, value) in [("Rs", rs), ("Cox", cox), ("Csi", csi), ("Rsi", rsi)] {
            if !(value.is_finite() && value > 0.0) {
                let reason = format!("it came out as {value}, not a positive finite number");
                return Err(Error::Figure { figure: figure.into(), reason });
            }
        }
        Ok(network)
    }

    /// Impedance at LA with LB and SUB on ground, as (real, imaginary) ohms:
    /// the series branch beside LA's oxide and substrate branch.
    pub fn one_port(&self, frequency: f64) -> (f64, f64) {
        let omega = 2.0 * PI * frequency;
        let series = (self.rs, omega * self.ls);
        let substrate = inverse((1.0 / (2.0 * self.rsi), omega * self.csi / 2.0));
        let shunt = (substrate.0, substrate.1 - 1.0 / (omega * self.cox / 2.0));
        parallel(series, shunt)
    }

    /// Q at a frequency, Im(Z) / Re(Z) of the one-port impedance.
    pub fn q(&self, frequency: f64) -> f64 {
        let (real, imaginary) = self.one_port(frequency);
        imaginary / real
    }

    /// The first frequency above `low` where the one-port reactance turns
    /// capacitive, by bisection on a log scale, or None below `high`.
    pub fn self_resonance(&self, low: f64, high: f64) -> Option<f64> {
        if self.one_port(high).1 > 0.0 || self.one_port(low).1 <= 0.0 {
            return None;
        }
        let (mut below, mut above) = (low, high);
        for _ in 0..100 {
            let middle = (below * above).sqrt();
            if self.one_port(middle).1 > 0.0 {
                below = middle;
            } else {
                above = middle;
            }
        }
        Some((below * above).sqrt())
    }

    /// Ls over mu0, a length in metres.
    pub fn ls_over_mu0(&self) -> f64 {
        self.ls / MU0
    }

    /// The ngspice subcircuit with ports LA, LB and SUB.
    pub fn subcircuit(&self, name: &str) -> String {
        let mut text = format!(".subckt {name} LA LB SUB\n.param mu0 = {MU0:.11e}\n");
        text += &format!("Ls LA mid {{mu0 * {:.9e}}}\n", self.ls_over_mu0());
        text += &format!("Rs mid LB {:.9e}\n", self.rs);
        for port in ["LA", "LB"] {
            let node = format!("sub_{}", port.to_lowercase());
            text += &format!("Cox_{port} {port} {node} {:.9e}\n", self.cox / 2.0);
            text += &format!("Csi_{port} {node} SUB {:.9e}\n", self.csi / 2.0);
            text += &format!("Rsi_{port} {node} SUB {:.9e}\n", self.rsi * 2.0);
        }
        text + &format!(".ends {name}\n")
    }
}
