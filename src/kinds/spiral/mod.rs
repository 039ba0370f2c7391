use serde::Deserialize;

use super::common::{self, length};
use super::Kind;
use crate::error::number;
use crate::geometry::{Nm, Rect};
use crate::inductor;
use crate::tech;
use crate::tiler::Cell;
use crate::Error;

mod layout;
mod netlist;
pub mod report;
pub mod search;

/// A square spiral on TopMetal2 of whole or half turns, wound inwards from LA.
/// The inner end comes out on TopMetal1 under the turns to LB.
#[derive(Debug, Clone, PartialEq)]
pub struct Spiral {
    pub name: String,
    pub s: Nm,
    pub w: Nm,
    pub dout: Nm,
    pub half_turns: u32,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Keys {
    name: String,
    s: f64,
    w: f64,
    dout: f64,
    n: f64,
}

pub const PORTS: [&str; 3] = ["LA", "LB", tech::BODY];

/// Frequency at which the report and the netlists take Rs.
pub const RS_FREQUENCY: f64 = 1e9;

/// Space from the outer turn to the edge of IND and its markers. The rules
/// set no keep-out for IND, so we take TM2.bR, the space that a neighbour's
/// TopMetal2 must keep from a wide line outside IND.
pub const KEEP_OUT: Nm = tech::TOPMETAL2_WIDE_SPACE;

/// Length of each lead beyond IND, where its port is labelled.
pub const LEAD_BEYOND: Nm = tech::TOPMETAL2_MIN_WIDTH;

impl Kind for Spiral {
    fn parse(table: toml::Table) -> Result<Spiral, Error> {
        let keys: Keys = common::keys(table, "spiral")?;
        let name = common::name(keys.name)?;
        let s = length("s", keys.s, tech::TOPMETAL2_SPACE, "TM2.b", tech::CELL_MAX_SIDE)?;
        let w = width(keys.w)?;
        let dout = length("dout", keys.dout, tech::TOPMETAL2_MIN_WIDTH, "TM2.a", tech::CELL_MAX_SIDE)?;
        let spiral = Spiral { name, s, w, dout, half_turns: half_turns(keys.n)? };
        spiral.opening_fits()?;
        spiral.underpass_fits()?;
        Ok(spiral)
    }

    fn name(&self) -> &str {
        &self.name
    }

    fn ports(&self) -> Vec<String> {
        PORTS.iter().map(|port| port.to_string()).collect()
    }

    fn layout(&self) -> Cell {
        layout::draw(self)
    }

    fn netlist(&self, text: &mut String) {
        netlist::write(self, text)
    }

    fn extracted(&self, text: &mut String, frequency: f64) -> bool {
        netlist::write_extracted(self, text, frequency);
        true
    }

    fn report(&self, cell: &Cell) -> String {
        report::lines(self, cell)
    }
}

// CHECKS
/// At least TM2.a, and at most the widest line that Slt.c allows without
/// slits. The kit's extra deck checks Slt.c inside IND too.
fn width(um: f64) -> Result<Nm, Error> {
    let w = length("w", um, tech::TOPMETAL2_MIN_WIDTH, "TM2.a", tech::CELL_MAX_SIDE)?;
    if w > tech::METAL_MAX_UNSLIT_WIDTH {
        return Err(Error::over("w", number(um), "Slt.c, the widest metal without slits", format!("{} um", tech::METAL_MAX_UNSLIT_WIDTH)));
    }
    Ok(w)
}

fn half_turns(n: f64) -> Result<u32, Error> {
    common::finite("n", n)?;
    if n < 1.0 {
        return Err(Error::under("n", number(n), "one turn", "1"));
    }
    if n > inductor::MAX_TURNS {
        let rule = "the turns that the largest cell holds at the TopMetal2 pitch of TM2.a and TM2.b";
        return Err(Error::over("n", number(n), rule, inductor::MAX_TURNS.to_string()));
    }
    if (2.0 * n).fract() != 0.0 {
        return Err(Error::value("n", number(n), "the tiler draws whole and half turns"));
    }
    Ok((2.0 * n) as u32)
}

impl Spiral {
    fn opening_fits(&self) -> Result<(), Error> {
        if self.din() <= Nm(0) {
            let rule = format!(
                "din = dout - 2 n w - 2 (n - 1) s is {} um, at or below zero",
                self.din()
            );
            return Err(Error::value("dout", number(self.dout.um()), rule));
        }
        Ok(())
    }

    /// The TopMetal1 band from the inner end must fit the opening above the
    /// inner turn, din at least w + s, and the underpass column must keep s
    /// from the outer lead.
    fn underpass_fits(&self) -> Result<(), Error> {
        let needed = self.w + self.s;
        if self.din() < needed {
            let rule = format!("the underpass needs din = {} um to be at least w + s = {needed} um", self.din());
            return Err(Error::value("dout", number(self.dout.um()), rule));
        }
        let clear = self.outer_lead(Nm(0)).right + self.s;
        if self.column_left() < clear {
            let rule = format!("the underpass column at {} um must keep s from the outer lead, so it starts at {clear} um or more", self.column_left());
            return Err(Error::value("dout", number(self.dout.um()), rule));
        }
        Ok(())
    }
}

// GEOMETRY
// Spiral coordinates: the outer turn's first side runs along the bottom from
// (0, 0) to (dout, w), then the winding turns left, inwards and up.
impl Spiral {
    pub fn turns(&self) -> f64 {
        self.half_turns as f64 / 2.0
    }

    pub fn pitch(&self) -> Nm {
        self.w + self.s
    }

    /// din = dout - 2 n w - 2 (n - 1) s
    pub fn din(&self) -> Nm {
        let half = self.half_turns as i64;
        self.dout - self.w * half - self.s * (half - 2)
    }

    /// The model of the same spiral, for the inductance and the lumped network.
    pub fn model(&self) -> inductor::Spiral {
        inductor::Spiral::top_metal2(self.s.um(), self.w.um(), self.dout.um(), self.turns())
            .expect("the description's checks hold the model's")
    }

    /// The sides of the turns on TopMetal2, each covering its centreline grown
    /// by w / 2, from the outer end inwards.
    pub fn sides(&self) -> Vec<Rect> {
        self.walk().0
    }

    /// The w by w square at the inner end, which holds the TopVia2 array.
    pub fn inner_end(&self) -> Rect {
        let (x, y) = self.walk().1;
        let w = self.w.0;
        Rect::new(Nm((x - w) / 2), Nm((y - w) / 2), Nm((x + w) / 2), Nm((y + w) / 2))
    }

    /// The sides and the inner end of the centreline. Centrelines lie on half
    /// the grid, so the walk works at twice the scale.
    fn walk(&self) -> (Vec<Rect>, (i64, i64)) {
        let (w, outer, pitch) = (self.w.0, (self.dout - self.w).0, self.pitch().0);
        let steps = [(1, 0), (0, 1), (-1, 0), (0, -1)];
        let (mut x, mut y) = (w, w);
        let mut sides = Vec::with_capacity(2 * self.half_turns as usize);
        for index in 0..2 * self.half_turns as i64 {
            let shortened = if index == 0 { 0 } else { (index - 1) / 2 };
            let length = 2 * (outer - pitch * shortened);
            let (dx, dy) = steps[index as usize % 4];
            let (end_x, end_y) = (x + dx * length, y + dy * length);
            sides.push(Rect::new(
                Nm((x.min(end_x) - w) / 2),
                Nm((y.min(end_y) - w) / 2),
                Nm((x.max(end_x) + w) / 2),
                Nm((y.max(end_y) + w) / 2),
            ));
            (x, y) = (end_x, end_y);
        }
        (sides, (x, y))
    }

    /// The outer lead, from one width in along the first side down to `bottom`.
    /// A lead flush with the corner would touch a side of the core, which the
    /// kit's LVS deck then reads as d = 0.
    pub fn outer_lead(&self, bottom: Nm) -> Rect {
        Rect::new(self.w, bottom, self.w * 2, self.w)
    }

    /// Left edge of the underpass column, the middle of the spiral on the grid.
    pub fn column_left(&self) -> Nm {
        Nm((self.dout - self.w).0 / 2 / tech::GRID.0 * tech::GRID.0)
    }

    /// The TopMetal1 band from the inner end to the column, and the column
    /// from the band down to `bottom`.
    pub fn underpass(&self, bottom: Nm) -> (Rect, Rect) {
        let end = self.inner_end();
        let column = self.column_left();
        let band = Rect::new(end.left.min(column), end.bottom, end.right.max(column + self.w), end.top);
        (band, Rect::new(column, bottom, column + self.w, end.top))
    }

    /// Centres of the TopVia2 array in the inner end square.
    pub fn vias(&self) -> Vec<Rect> {
        let pitch = tech::TOPVIA2_SIZE + tech::TOPVIA2_SPACE;
        let room = self.w - tech::TOPVIA2_ENCLOSURE * 2;
        let count = (room + tech::TOPVIA2_SPACE).0 / pitch.0;
        let used = pitch * count - tech::TOPVIA2_SPACE;
        let end = self.inner_end();
        let offset = Nm((self.w - used).0 / 2 / tech::GRID.0 * tech::GRID.0);
        let mut vias = Vec::new();
        for row in 0..count {
            for column in 0..count {
                let left = end.left + offset + pitch * column;
                let bottom = end.bottom + offset + pitch * row;
                vias.push(Rect::new(left, bottom, left + tech::TOPVIA2_SIZE, bottom + tech::TOPVIA2_SIZE));
            }
        }
        vias
    }

    /// Length of the underpass's centreline from the inner end to the outer
    /// edge of the turns, in metres.
    pub fn underpass_length(&self) -> f64 {
        let end = self.inner_end();
        let column_middle = self.column_left() + self.w / 2;
        let end_middle = end.left + self.w / 2;
        let across = (column_middle - end_middle).0.abs();
        let down = (end.bottom + self.w / 2).0;
        (across + down) as f64 * 1e-9
    }
}

// NETWORK
impl Spiral {
    /// The lumped network with Ls from the Greenhouse sum and Rs at
    /// RS_FREQUENCY, Rs taking the turns, the TopVia2 array and the underpass.
    pub fn network(&self) -> inductor::lumped::Lumped {
        self.network_at(RS_FREQUENCY)
    }

    /// The same network with Rs taken at another frequency.
    pub fn network_at(&self, frequency: f64) -> inductor::lumped::Lumped {
        let model = self.model();
        let ls = inductor::greenhouse::inductance(&model);
        let (w, dout) = (self.w.um() * 1e-6, self.dout.um() * 1e-6);
        let mut network = inductor::lumped::Lumped::new(ls, model.total_length(), w, dout, frequency)
            .expect("a described spiral and a checked frequency give positive finite inputs");
        network.rs += self.underpass_resistance(frequency);
        network
    }

    /// TopMetal1 from the inner end to the outer edge, and the via array.
    pub fn underpass_resistance(&self, frequency: f64) -> f64 {
        let thickness = tech::TOPMETAL1_THICKNESS_UM * 1e-6;
        let line = inductor::lumped::line_resistance(tech::TOPMETAL1_SHEET_OHM, thickness, self.underpass_length(), self.w.um() * 1e-6, frequency);
        line + tech::TOPVIA2_OHM / self.vias().len() as f64
    }
}
