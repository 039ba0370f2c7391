use super::Spiral;
use crate::geometry::Nm;
use crate::inductor::lumped::MAX_FREQUENCY;
use crate::tech;
use crate::Error;

/// Largest departure of Ls from the target.
pub const L_TOLERANCE: f64 = 0.02;
/// Self-resonance must be at least this multiple of the frequency of use.
pub const RESONANCE_MARGIN: f64 = 2.0;

// Widths and spaces tried, in nm. Each (w, s, n) gets the dout on the grid
// whose Ls is nearest the target, so dout is searched on the grid itself.
const WIDTH_STEP: i64 = 500;
const WIDTH_MAX: i64 = 30_000;
const SPACES: [i64; 7] = [2_000, 2_500, 3_000, 4_000, 5_000, 6_000, 8_000];
const HALF_TURNS_MAX: u32 = 40;

#[derive(Debug, Clone, PartialEq)]
pub struct Candidate {
    pub spiral: Spiral,
    pub ls: f64,
    pub q: f64,
    pub resonance: f64,
}

/// The better of two candidates: the higher Q, then the smaller dout.
pub fn better<'a>(a: &'a Candidate, b: &'a Candidate) -> &'a Candidate {
    if b.q > a.q || (b.q == a.q && b.spiral.dout < a.spiral.dout) {
        b
    } else {
        a
    }
}

pub struct Outcome {
    pub best: Candidate,
    pub judged: usize,
}

/// The spiral of highest Q at `frequency` whose Ls lies within L_TOLERANCE
/// of `inductance` and whose self-resonance is at least RESONANCE_MARGIN
/// times `frequency`, no wider than `max_dout`.
pub fn search(name: &str, inductance: f64, frequency: f64, max_dout: Nm) -> Result<Outcome, Error> {
    for (key, value, maximum) in [("L_NH", inductance * 1e9, 1e6), ("FREQ_HZ", frequency, MAX_FREQUENCY)] {
        if !(value.is_finite() && value > 0.0 && value <= maximum) {
            return Err(Error::value(key, value, format!("a positive finite number up to {maximum:e}")));
        }
    }
    if max_dout < tech::TOPMETAL2_MIN_WIDTH * 4 || max_dout > tech::CELL_MAX_SIDE {
        return Err(Error::value("MAX_DOUT_UM", max_dout.um(), format!("from 8 um to the largest cell, {} um", tech::CELL_MAX_SIDE)));
    }

    let mut judged = 0;
    let mut best: Option<Candidate> = None;
    let mut nearest: Option<Candidate> = None;
    for w in (tech::TOPMETAL2_MIN_WIDTH.0..=WIDTH_MAX).step_by(WIDTH_STEP as usize) {
        for s in SPACES {
            for half_turns in 2..=HALF_TURNS_MAX {
                let Some(spiral) = nearest_dout(name, Nm(w), Nm(s), half_turns, inductance, max_dout) else { continue };
                judged += 1;
                let network = spiral.network_at(frequency);
                let candidate = Candidate {
                    ls: network.ls,
                    q: network.q(frequency),
                    resonance: spiral.network().self_resonance(1e6, 1e13).unwrap_or(0.0),
                    spiral,
                };
                let off = |c: &Candidate| (c.ls / inductance - 1.0).abs();
                if nearest.as_ref().map_or(true, |n| off(&candidate) < off(n)) {
                    nearest = Some(candidate.clone());
                }
                if off(&candidate) <= L_TOLERANCE && candidate.resonance >= RESONANCE_MARGIN * frequency {
                    best = Some(match best {
                        Some(current) => better(&current, &candidate).clone(),
                        None => candidate,
                    });
                }
            }
        }
    }

    match best {
        Some(best) => Ok(Outcome { best, judged }),
        None => {
            let found = match nearest {
                Some(n) => format!(
                    "the nearest is {:.4} nH (w = {} um, s = {} um, n = {}, dout = {} um, self-resonance {:.2} GHz)",
                    n.ls * 1e9, n.spiral.w, n.spiral.s, n.spiral.turns(), n.spiral.dout, n.resonance * 1e-9
                ),
                None => "no spiral fits".into(),
            };
            let rule = format!(
                "no spiral of {judged} judged within {max_dout} um reaches it within {} % with self-resonance at {} times {frequency:e} Hz; {found}",
                L_TOLERANCE * 100.0,
                RESONANCE_MARGIN
            );
            Err(Error::value("L_NH", crate::error::number((inductance * 1e15).round() / 1e6), rule))
        }
    }
}

/// The spiral of these w, s and turns whose dout on the grid gives the Ls
/// nearest the target, or None where no dout up to `max_dout` is legal.
fn nearest_dout(name: &str, w: Nm, s: Nm, half_turns: u32, inductance: f64, max_dout: Nm) -> Option<Spiral> {
    let make = |dout: Nm| Spiral { name: name.to_string(), s, w, dout, half_turns };
    let legal = |dout: Nm| {
        let spiral = make(dout);
        spiral.opening_fits().is_ok() && spiral.underpass_fits().is_ok()
    };

    // Least legal dout, by bisection on the grid: both checks hold from
    // some dout upwards.
    if !legal(max_dout) {
        return None;
    }
    let (mut low, mut high) = (1, max_dout.0 / tech::GRID.0);
    while low < high {
        let middle = (low + high) / 2;
        if legal(Nm(middle * tech::GRID.0)) { high = middle } else { low = middle + 1 }
    }
    let least = low;

    // Ls grows with dout, so bisection finds the grid dout nearest the target.
    let ls = |steps: i64| crate::inductor::greenhouse::inductance(&make(Nm(steps * tech::GRID.0)).model());
    let (mut low, mut high) = (least, max_dout.0 / tech::GRID.0);
    if ls(high) <= inductance {
        return Some(make(Nm(high * tech::GRID.0)));
    }
    if ls(low) >= inductance {
        return Some(make(Nm(low * tech::GRID.0)));
    }
    while high - low > 1 {
        let middle = (low + high) / 2;
        if ls(middle) < inductance { low = middle } else { high = middle }
    }
    let steps = if inductance - ls(low) < ls(high) - inductance { low } else { high };
    Some(make(Nm(steps * tech::GRID.0)))
}

/// The description that the search writes, with the command that wrote it.
pub fn description(outcome: &Outcome, command: &str) -> String {
    let best = &outcome.best;
    let spiral = &best.spiral;
    format!(
        "# Written by `{command}`, which judged {} candidates. Ls {:.4} nH (Greenhouse), Q {:.2}, self-resonance {:.2} GHz.\nname = \"{}\"\nkind = \"spiral\"\ns = {}\nw = {}\ndout = {}\nn = {}\n",
        outcome.judged,
        best.ls * 1e9,
        best.q,
        best.resonance * 1e-9,
        spiral.name,
        spiral.s.um(),
        spiral.w.um(),
        spiral.dout.um(),
        spiral.turns()
    )
}
