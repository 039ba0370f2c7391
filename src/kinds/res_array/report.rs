use super::layout::{HEAD_BAR_HEIGHT, UNIT_SPACE};
use super::ResArray;
use crate::geometry::Nm;
use crate::netlist::line;
use crate::tech;
use crate::Error;

/// Largest error of a tap ratio against its target, and of a step against the
/// geometric step, as a fraction (plan review R4).
pub const TRIM_TOLERANCE: f64 = 0.01;

/// Largest share of the two heads in a unit's resistance, so that the heads'
/// own temperature coefficient and spread do not set the string's.
pub const HEADS_LIMIT: f64 = 0.05;

#[derive(Debug, Clone, PartialEq)]
pub struct Tap {
    pub port: String,
    pub units: u32,
    /// Resistance from A, in ohm.
    pub ohm: f64,
    /// Resistance from A against the nominal value.
    pub ratio: f64,
    pub target: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ResFigures {
    pub unit_ohm: f64,
    /// The Metal1 head bar between two neighbouring positions.
    pub link_ohm: f64,
    /// The two heads' share of a unit's resistance.
    pub heads_fraction: f64,
    pub nominal_ohm: f64,
    pub step: f64,
    pub taps: Vec<Tap>,
}

/// The resistance of one rppd unit in ohm at the specification's targets: the
/// body at the sheet resistance over the electrical width, and two heads.
pub fn unit_ohm(w: Nm, l: Nm) -> f64 {
    let body = tech::RPPD_SHEET_OHM * l.um() / (w.um() + tech::RPPD_WIDTH_DELTA_UM);
    let heads = 2.0 * tech::RPPD_HEAD_OHM_UM / w.um();
    body + heads
}

/// The two heads' share of a unit's resistance.
pub fn heads_fraction(w: Nm, l: Nm) -> f64 {
    2.0 * tech::RPPD_HEAD_OHM_UM / w.um() / unit_ohm(w, l)
}

/// The Metal1 head bar that joins two neighbouring positions, in ohm. The
/// current crosses it from the middle of one position's units to the middle
/// of the next, a unit pitch for each parallel unit, over the bar's height.
pub fn link_ohm(description: &ResArray) -> f64 {
    let run = (description.unit_w + UNIT_SPACE).um() * description.parallel as f64;
    tech::METAL1_SHEET_OHM * run / HEAD_BAR_HEIGHT.um()
}

/// Resistance of every tap from A: its positions and the head bars between
/// them. The bars at A and at the tap, from which the current leaves on a
/// strip in the bar's middle, are left out, and so are the rails.
pub fn figures(description: &ResArray) -> ResFigures {
    let unit = unit_ohm(description.unit_w, description.unit_l);
    let link = link_ohm(description);
    let position = unit / description.parallel as f64;
    let string = |positions: f64| positions * position + (positions - 1.0).max(0.0) * link;
    let nominal = string(description.nominal_units());
    let taps = description
        .tap_ports()
        .into_iter()
        .zip(description.tap_units())
        .zip(description.targets())
        .map(|((port, units), target)| {
            let ohm = string(units as f64);
            Tap { port, units, ohm, ratio: ohm / nominal, target }
        })
        .collect();
    let heads_fraction = heads_fraction(description.unit_w, description.unit_l);
    ResFigures { unit_ohm: unit, link_ohm: link, heads_fraction, nominal_ohm: nominal, step: description.step(), taps }
}

// TRIM RANGE
#[derive(Debug, Clone, PartialEq)]
pub struct TrimRange {
    /// The tap whose ratio is furthest from its target, and that error.
    pub worst_ratio: (String, f64),
    /// The pair of taps whose step is furthest from the geometric step, and that error.
    pub worst_step: (String, f64),
}

impl TrimRange {
    pub fn misses(&self, tolerance: f64) -> Vec<String> {
        let mut misses = Vec::new();
        let (tap, error) = &self.worst_ratio;
        if *error > tolerance {
            misses.push(format!("the ratio of {tap} is {:.3} % from its target", error * 100.0));
        }
        let (pair, error) = &self.worst_step;
        if *error > tolerance {
            misses.push(format!("the step {pair} is {:.3} % from the geometric step", error * 100.0));
        }
        misses
    }
}

/// The worst tap ratio and the worst step. Fewer than two taps, or a value that
/// is not a positive number, cannot be judged.
pub fn trim_range(figures: &ResFigures) -> Result<TrimRange, Error> {
    let refuse = |reason: String| Error::Figure { figure: "the trim range".into(), reason };
    let taps = &figures.taps;
    if taps.len() < 2 {
        return Err(refuse(format!("{} taps cannot span a range", taps.len())));
    }
    let positive = |value: f64| value.is_finite() && value > 0.0;
    if let Some(tap) = taps.iter().find(|tap| !positive(tap.ratio) || !positive(tap.target)) {
        return Err(refuse(format!("{} has ratio {} and target {}", tap.port, tap.ratio, tap.target)));
    }
    if !positive(figures.step) {
        return Err(refuse(format!("the geometric step is {}", figures.step)));
    }

    let mut worst_ratio = (String::new(), -1.0);
    for tap in taps {
        let error = (tap.ratio / tap.target - 1.0).abs();
        if error > worst_ratio.1 {
            worst_ratio = (tap.port.clone(), error);
        }
    }
    let mut worst_step = (String::new(), -1.0);
    for pair in taps.windows(2) {
        let error = (pair[1].ratio / pair[0].ratio / figures.step - 1.0).abs();
        if error > worst_step.1 {
            worst_step = (format!("{} to {}", pair[0].port, pair[1].port), error);
        }
    }
    Ok(TrimRange { worst_ratio, worst_step })
}

// REPORT LINES
pub fn lines(description: &ResArray) -> String {
    let figures = figures(description);
    let mut text = String::new();
    line(&mut text, format!("unit_ohm = {:.3}", figures.unit_ohm));
    line(&mut text, format!("heads_pct = {:.2}", figures.heads_fraction * 100.0));
    line(&mut text, format!("link_ohm = {:.4}", figures.link_ohm));
    line(&mut text, format!("nominal_ohm = {:.1}", figures.nominal_ohm));
    for tap in &figures.taps {
        let name = tap.port.to_lowercase();
        line(&mut text, format!("{name}_units = {}", tap.units));
        line(&mut text, format!("{name}_ohm = {:.1}", tap.ohm));
        line(&mut text, format!("{name}_ratio = {:.4}", tap.ratio));
        line(&mut text, format!("{name}_target = {:.4}", tap.target));
    }
    match trim_range(&figures) {
        Ok(range) => {
            line(&mut text, format!("worst_ratio_error_pct = {:.3}", range.worst_ratio.1 * 100.0));
            line(&mut text, format!("worst_ratio_tap = {}", range.worst_ratio.0));
            line(&mut text, format!("worst_step_error_pct = {:.3}", range.worst_step.1 * 100.0));
            line(&mut text, format!("worst_step_taps = {}", range.worst_step.0));
        }
        Err(Error::Figure { reason, .. }) => line(&mut text, format!("trim_range = not judged ({reason})")),
        Err(other) => line(&mut text, format!("trim_range = not judged ({other})")),
    }
    text
}
