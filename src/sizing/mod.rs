use std::path::Path;

use crate::Error;

pub mod tables;

use tables::{Pelgrom, Point, Table};

// BUDGETS
/// The plan's targets for one transconductor and the filter around it
/// ("piploom architecture", The filter, Transconductor and Budgets).
#[derive(Debug, Clone, PartialEq)]
pub struct Budgets {
    /// S, each transconductor
    pub g: f64,
    /// the degeneration ratio a = G Rdeg / 2
    pub degeneration: f64,
    /// (1 + e) a, at most, with e = (gmb + gds) / gm of the pair
    pub degeneration_limit: f64,
    /// A
    pub ibias: f64,
    /// V
    pub vcm: f64,
    /// V
    pub vdd: f64,
    /// F, C2 per side
    pub c2: f64,
    /// um2 of gate a side, at least
    pub pair_area: f64,
    /// A, at tt and at the hot corners
    pub supply_typical: f64,
    pub supply_hot: f64,
    /// V rms over the band, input-referred
    pub noise: f64,
    /// V, output offset sigma
    pub offset_sigma: f64,
    /// dBc at 100 mV peak differential
    pub hd3: f64,
    /// fraction at 3 sigma
    pub replica_error: f64,
    pub mirror_error: f64,
    /// dB of A = G rout, at least
    pub gain: f64,
    /// V kept between a drain and its saturation voltage
    pub headroom_margin: f64,
}

impl Budgets {
    pub fn plan() -> Budgets {
        Budgets {
            g: 261e-6,
            degeneration: 0.5,
            degeneration_limit: 0.7,
            ibias: 10e-6,
            vcm: 0.65,
            vdd: 1.2,
            c2: 3.0e-12,
            pair_area: 16.0,
            supply_typical: 450e-6,
            supply_hot: 700e-6,
            noise: 150e-6,
            offset_sigma: 2.4e-3,
            hd3: -45.0,
            replica_error: 0.05,
            mirror_error: 0.037,
            gain: 31.0,
            headroom_margin: 0.05,
        }
    }
}

/// Whether the pair's (1 + e) a stays at or below the limit, past which the
/// gm that G needs runs away.
pub fn degeneration_held(excess: f64, degeneration: f64, limit: f64) -> bool {
    (1.0 + excess) * degeneration <= limit
}

/// Whether A, as a ratio, reaches the budget in dB. A negative A, a net
/// negative output conductance, latches the open outputs and never does.
pub fn open_loop_held(open_loop: f64, budget_db: f64) -> bool {
    open_loop > 0.0 && 20.0 * open_loop.log10() >= budget_db
}

/// The filter's DC gain in dB with A of each transconductor as a ratio: two
/// output conductances load each integrating node.
pub fn filter_dc_gain_db(open_loop: f64) -> f64 {
    -20.0 * (1.0 + 2.0 / open_loop + 4.0 / (open_loop * open_loop)).log10()
}

/// Transconductors that draw the budgeted current: G1 to G4 and the replica.
pub const TRANSCONDUCTORS: f64 = 5.0;
/// Boltzmann's constant, J/K.
const BOLTZMANN: f64 = 1.380_649e-23;
/// Channel thermal noise factors, from ngspice .noise of one device at
/// 10 MHz and 100 MHz at the tt operating points of the sized pair (0.67 to
/// 0.69), tail (0.76) and load (1.44 to 1.47). The kit's PMOS model is
/// twice as noisy as the long-channel 2/3.
const GAMMA_NMOS: f64 = 0.7;
const GAMMA_PMOS: f64 = 1.45;

// CORNERS
/// A corner of the limits file, with the factors by which rppd and cap_cmim
/// leave their typical values (cornerRES.lib and cornerCAP.lib).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub mos: &'static str,
    pub temp_c: f64,
    pub res: f64,
    pub cap: f64,
}

/// The drawn rppd unit of Rdeg and Ra at the res corners. Its heads hold
/// their value (66.45, 71.24 and 76.03 ohm a unit at bcs, typ and wcs in
/// ngspice), so the unit moves 6.7 %, not the sheet's 10 %.
const RES_BCS: f64 = 66.45 / 71.24;
const RES_WCS: f64 = 76.03 / 71.24;

pub const CORNERS: [Corner; 9] = [
    Corner { name: "tt", mos: "tt", temp_c: 27.0, res: 1.0, cap: 1.0 },
    Corner { name: "ss_hot", mos: "ss", temp_c: 125.0, res: RES_WCS, cap: 1.1 },
    Corner { name: "ss_cold", mos: "ss", temp_c: -40.0, res: RES_WCS, cap: 1.1 },
    Corner { name: "ff_cold", mos: "ff", temp_c: -40.0, res: RES_BCS, cap: 0.9 },
    Corner { name: "ff_hot", mos: "ff", temp_c: 125.0, res: RES_BCS, cap: 0.9 },
    Corner { name: "sf", mos: "sf", temp_c: 27.0, res: 1.0, cap: 1.0 },
    Corner { name: "fs", mos: "fs", temp_c: 27.0, res: 1.0, cap: 1.0 },
    Corner { name: "ss_cold_fast_rc", mos: "ss", temp_c: -40.0, res: RES_BCS, cap: 0.9 },
    Corner { name: "ff_hot_slow_rc", mos: "ff", temp_c: 125.0, res: RES_WCS, cap: 1.1 },
];

/// Drift of res_trim from 27 to 125 C in ngspice, per degree, taken as
/// straight down to -40 C (doc/kinds.md, heads and drift).
const RES_DRIFT_PER_C: f64 = -0.0167 / 98.0;
/// cap_cmim's temperature coefficients about 27 C, from the cmim_core model
/// of the kit's capacitor library.
const CAP_TC1: f64 = 3.6e-6;
const CAP_TC2: f64 = 2e-9;

/// rppd's factor from 27 C to a temperature.
fn res_drift(temp_c: f64) -> f64 {
    1.0 + RES_DRIFT_PER_C * (temp_c - 27.0)
}

/// G at a corner and trim code: 1 / Ra of the replica's string, with the
/// code's tap ratio, the corner's rppd and its drift from 27 C.
pub fn target_g(budgets: &Budgets, corner: &Corner, ratio: f64) -> f64 {
    budgets.g * ratio / (corner.res * res_drift(corner.temp_c))
}

/// Rdeg's string: res_trim's unit, and its taps from 0.80 to 1.25 of nominal.
const RDEG_UNIT_W_UM: f64 = 3.0;
const RDEG_UNIT_L_UM: f64 = 0.555;

/// The units of Rdeg's string for a nominal value, to its 1.25 tap.
pub fn rdeg_series(rdeg: f64) -> u32 {
    let unit = crate::kinds::res_array::report::unit_ohm(crate::geometry::Nm::from_um(RDEG_UNIT_W_UM), crate::geometry::Nm::from_um(RDEG_UNIT_L_UM));
    (rdeg / unit * 1.25).round() as u32
}

/// Rdeg's description body after its name.
fn rdeg_keys(series: u32) -> String {
    format!("kind = \"res_array\"\nunit_w = {RDEG_UNIT_W_UM:.1}\nunit_l = {RDEG_UNIT_L_UM}\nseries = {series}\nparallel = 1\ndummies = 1\ntaps = 8\ntap_low = 0.80\ntap_high = 1.25\nguard = \"substrate\"\n")
}

/// The G ratio of each trim code as the drawn taps give it: code k selects
/// tap T(7 - k), whose whole units stand a little off the geometric ratios.
pub fn trim_ratios(rdeg: f64) -> Result<Vec<f64>, Error> {
    let text = format!("name = \"ota_rdeg\"\n{}", rdeg_keys(rdeg_series(rdeg)));
    let crate::kinds::Description::ResArray(string) = crate::kinds::parse(&text)? else {
        unreachable!("the text names the res_array kind");
    };
    let nominal = string.nominal_units();
    Ok(string.tap_units().iter().rev().map(|units| nominal / *units as f64).collect())
}

// SIZES
/// One sized device.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Device {
    pub w_um: f64,
    pub l_um: f64,
}

/// A device with its gate and drain at VCM and its body at VSS, so that
/// VDS = VGS and VSB = VCM - VGS: the input pair with its drains held, and
/// the cross-coupled pair at its common mode.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Held {
    /// A
    pub id: f64,
    pub point: Point,
}

impl Held {
    pub fn gm(&self) -> f64 {
        self.point.gm_over_id * self.id
    }

    pub fn gmb(&self) -> f64 {
        self.point.gmb_over_gm * self.gm()
    }

    pub fn gds(&self) -> f64 {
        self.gm() / self.point.gm_over_gds
    }

    /// e = (gmb + gds) / gm
    pub fn excess(&self) -> f64 {
        self.point.gmb_over_gm + 1.0 / self.point.gm_over_gds
    }
}

/// The figures of the sized transconductor at one corner, at the code that
/// the trim picks there.
#[derive(Debug, Clone, PartialEq)]
pub struct CornerFigures {
    pub corner: Corner,
    pub trim_code: usize,
    /// The larger step from the chosen code to a neighbour, as a fraction
    pub trim_step: f64,
    pub fc_after_trim: f64,
    /// S and ohm at the trim's code
    pub g: f64,
    pub rdeg: f64,
    /// Pair drain current a side, A
    pub id: f64,
    pub pair: Point,
    /// e = (gmb + gds) / gm of the pair
    pub excess: f64,
    pub source_voltage: f64,
    pub tail_saturation: f64,
    /// One side of the cross-coupled pair
    pub cross: Held,
    pub supply: f64,
    /// V^2/Hz, white, input-referred, one transconductor
    pub noise_density: f64,
    pub noise: f64,
    /// V, input-referred, one transconductor
    pub input_offset: f64,
    pub offset_sigma: f64,
    pub hd3: f64,
    /// V of the replica's drive, 4 IBIAS Ra, and its G error at 3 sigma
    pub replica_drive: f64,
    pub replica_error: f64,
    /// The same at code 7, the lowest drive
    pub lowest_drive: f64,
    pub lowest_drive_error: f64,
    /// A = G rout as ratios, with the cross-coupled pair and without it
    pub open_loop: f64,
    pub open_loop_without_cross: f64,
    pub dc_gain_db: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub pair: Device,
    pub tail: Device,
    pub load: Device,
    /// Nominal, at typical rppd and 27 C
    pub rdeg: f64,
    pub mirror_unit: Device,
    /// One of the eight switches from a tap of Rdeg to the second source.
    pub switch: Device,
    /// The tail's VGS for the pair current at tt, which the tuning loop
    /// would set.
    pub vtune_tt: f64,
    pub corners: Vec<CornerFigures>,
    /// Corners the tables do not hold, left out of the figures.
    pub skipped: Vec<&'static str>,
}

/// The tables the sizing reads.
pub struct Data {
    pub nmos: Table,
    pub pmos: Table,
    pub nmos_mismatch: Pelgrom,
    pub pmos_mismatch: Pelgrom,
}

impl Data {
    pub fn read(folder: &Path) -> Result<Data, Error> {
        let mismatch = folder.join("mismatch.csv");
        Ok(Data {
            nmos: Table::read(&folder.join("gmid_nmos.csv"))?,
            pmos: Table::read(&folder.join("gmid_pmos.csv"))?,
            nmos_mismatch: tables::pelgrom(&mismatch, "sg13_lv_nmos")?,
            pmos_mismatch: tables::pelgrom(&mismatch, "sg13_lv_pmos")?,
        })
    }
}

// SIZING
/// gm/ID of the tail, the load and the mirror units: moderate inversion,
/// a saturation voltage near 0.2 V.
const SOURCE_GM_OVER_ID: f64 = 10.0;
/// Tails and loads take two fingers of the tables' width, one for each
/// sense tail or diode. A narrower finger of the kit's model carries up to a
/// quarter less current per width in moderate inversion than the table says.
const SOURCE_FINGERS: u32 = 2;
const TAIL_VDS: f64 = 0.3;
/// Pair widths tried a side. The pair is drawn in fingers of the tables'
/// reference width, 10 um, in fours for its common centroid, because the
/// kit's model does not scale a finger's current with its width alone.
const FINGER_UM: f64 = 10.0;
const PAIR_FINGERS: [u32; 4] = [4, 8, 12, 16];
/// The switch's channel is read from the saturated curve at this VDS. The
/// load's 0.55 V takes the tables' upper VDS.
const SWITCH_VDS: f64 = 0.3;
const LOAD_VDS: f64 = 0.6;
/// Pair tail to sense tail and load to sense diode. Each sense pair runs on
/// one of a tail's two fingers, so the loads mirror the sense diode at 2:1 at
/// every corner and the sense current follows VTUNE with the pair's.
pub const SENSE_RATIO: u32 = SOURCE_FINGERS;
/// Rdeg switches at the shortest length, their channel resistance at most
/// this share of Rdeg. The trim takes the share out with the replica's.
const SWITCH_L_UM: f64 = 0.13;
const SWITCH_SHARE: f64 = 0.02;
/// Steps of the VGS of a held device. Each step moves VSB against VGS, so
/// the steps close in by the body factor.
const HELD_STEPS: usize = 40;
const HELD_TOLERANCE_V: f64 = 1e-6;
/// The code of the smallest taps and so of the lowest replica drive. The
/// trim picks code 6 at the hot wcs corners, but mismatch of Ra and C can
/// move it one code, so the replica budget holds at code 7 there.
pub const LOWEST_DRIVE_CODE: usize = 7;
const HOT_C: f64 = 125.0;

// CROSS-COUPLED PAIR
/// Fixed sizes, chosen by the bench sweep of A over the corners recorded in
/// the transconductor's notes ("ota_fd"). The tail shares VTUNE with the
/// pair's tails, so its current is theirs scaled by the drawn W/L. The kit's
/// model gives its 1.8 um finger about a third less current per width than
/// a 10 um one (tt, 27 C, VGS 0.33 V), so the share and the cross pair's gm
/// come out high, and A with them until it turns negative.
const CROSS_FINGER_W_UM: f64 = 1.0;
const CROSS_L_UM: f64 = 8.0;
const CROSS_FINGERS: u32 = 4;
const CROSS_TAIL_W_UM: f64 = 1.8;
const CROSS_TAIL_L_UM: f64 = 2.0;
/// The tables stop at L = 2 um, so the 8 um cross devices are read there at
/// the same W/L, with a larger gds than their own.
const CROSS_TABLE_L_UM: f64 = 2.0;

impl Sizing {
    /// The worst supply over the corners computed, the figure by which two
    /// candidates are compared.
    pub fn worst_supply(&self) -> f64 {
        self.corners.iter().map(|figures| figures.supply).fold(0.0, f64::max)
    }

    /// Missed budgets summed over the corners.
    pub fn miss_count(&self, budgets: &Budgets) -> usize {
        self.corners.iter().map(|figures| self.misses(budgets, figures).len()).sum()
    }

    /// Every budget of a corner that the sizing misses, by name.
    pub fn misses(&self, budgets: &Budgets, figures: &CornerFigures) -> Vec<&'static str> {
        let mut misses = Vec::new();
        let supply = if figures.corner.name == "tt" { budgets.supply_typical } else { budgets.supply_hot };
        if figures.supply > supply {
            misses.push("supply");
        }
        if !degeneration_held(figures.excess, budgets.degeneration, budgets.degeneration_limit) {
            misses.push("degeneration");
        }
        if figures.noise > budgets.noise * (figures.corner.temp_c + 273.15).sqrt() / 300.15_f64.sqrt() {
            misses.push("noise");
        }
        if figures.offset_sigma > budgets.offset_sigma {
            misses.push("offset");
        }
        if figures.hd3 > budgets.hd3 {
            misses.push("hd3");
        }
        let hot_wcs = figures.corner.res > 1.0 && figures.corner.temp_c >= HOT_C;
        if figures.replica_error > budgets.replica_error || (hot_wcs && figures.lowest_drive_error > budgets.replica_error) {
            misses.push("replica");
        }
        if !open_loop_held(figures.open_loop, budgets.gain) {
            misses.push("gain");
        }
        if figures.source_voltage < figures.tail_saturation + budgets.headroom_margin {
            misses.push("headroom");
        }
        if (figures.fc_after_trim / 9.8e6 - 1.0).abs() > 0.05 {
            misses.push("fc");
        }
        misses
    }

    /// The corner with the largest replica error at code 7 among the hot
    /// corners with wcs resistors, where that code gives the lowest drive.
    pub fn worst_replica_at_lowest_drive(&self) -> Option<&CornerFigures> {
        self.corners
            .iter()
            .filter(|figures| figures.corner.res > 1.0 && figures.corner.temp_c >= HOT_C)
            .reduce(|worst, figures| if figures.lowest_drive_error > worst.lowest_drive_error { figures } else { worst })
    }
}

/// The better of two sizings: the fewer missed budgets over the corners,
/// then the lower worst supply.
pub fn better<'a>(a: &'a Sizing, b: &'a Sizing, budgets: &Budgets) -> &'a Sizing {
    let (a_misses, b_misses) = (a.miss_count(budgets), b.miss_count(budgets));
    if b_misses < a_misses || (b_misses == a_misses && b.worst_supply() < a.worst_supply()) {
        b
    } else {
        a
    }
}

/// Sizes the transconductor: every pair length of the tables and every
/// width with at least the gate area of the budget, each tail, load and
/// mirror set from the pair's current, and the better sizing kept.
pub fn size(data: &Data, budgets: &Budgets) -> Result<Sizing, Error> {
    let mut best: Option<Sizing> = None;
    for l_um in data.nmos.lengths() {
        for fingers in PAIR_FINGERS {
            let w_um = fingers as f64 * FINGER_UM;
            if w_um * l_um < budgets.pair_area {
                continue;
            }
            let Ok(candidate) = evaluate(data, budgets, Device { w_um, l_um }) else { continue };
            best = Some(match best {
                Some(current) => better(&current, &candidate, budgets).clone(),
                None => candidate,
            });
        }
    }
    best.ok_or_else(|| Error::Figure { figure: "the transconductor's sizing".into(), reason: "no pair length and aspect of the tables reaches G at every corner".into() })
}

/// A tail or load of SOURCE_FINGERS fingers of the tables' width, at the
/// length whose gm/ID at tt and 27 C comes nearest SOURCE_GM_OVER_ID for the
/// largest current.
fn source(table: &Table, vds: f64, worst_id: f64) -> Result<Device, Error> {
    let w_um = SOURCE_FINGERS as f64 * FINGER_UM;
    let mut best: Option<(f64, f64)> = None;
    for l_um in table.lengths() {
        let Some(point) = table.curve("tt", 27.0, l_um, vds, 0.0)?.at_id_over_w(worst_id * 1e6 / w_um) else { continue };
        let distance = (point.gm_over_id - SOURCE_GM_OVER_ID).abs();
        if best.map_or(true, |(_, nearest)| distance < nearest) {
            best = Some((l_um, distance));
        }
    }
    let (l_um, _) = best.ok_or_else(|| Error::Figure {
        figure: "a current source".into(),
        reason: format!("no length of the tables carries {:.1} uA in {w_um} um", worst_id * 1e6),
    })?;
    Ok(Device { w_um, l_um })
}

/// A current source's operating point for a current at a corner.
fn source_point(table: &Table, corner: &Corner, device: Device, vds: f64, id: f64) -> Result<Point, Error> {
    let curve = table.curve(corner.mos, corner.temp_c, device.l_um, vds, 0.0)?;
    curve.at_id_over_w(id * 1e6 / device.w_um).ok_or_else(|| Error::Figure {
        figure: format!("a current source's operating point at {}", corner.name),
        reason: format!("{:.3} uA/um lies outside the sweep", id * 1e6 / device.w_um),
    })
}

/// The point of a held device. `solve` gives the point at a VDS and VSB, and
/// its VGS sets the next pair of them.
fn held(vcm: f64, what: &str, mut solve: impl FnMut(f64, f64) -> Result<Point, Error>) -> Result<Point, Error> {
    let mut vgs = vcm / 2.0;
    for _ in 0..HELD_STEPS {
        let point = solve(vgs, vcm - vgs)?;
        if (point.vgs - vgs).abs() < HELD_TOLERANCE_V {
            return Ok(point);
        }
        vgs = point.vgs;
    }
    Err(Error::Figure { figure: what.into(), reason: format!("its VGS did not settle in {HELD_STEPS} steps") })
}

/// The pair's operating point for G with Rdeg = 2 a / G. From the whole
/// expression G = gm / (1 + (gm + gmb + gds) Rdeg / 2) the pair needs
/// gm = G / (1 - (1 + e) a), and e follows the point.
pub fn pair_at(data: &Data, budgets: &Budgets, pair: Device, corner: &Corner, g: f64) -> Result<Held, Error> {
    let what = format!("the pair's operating point at {}", corner.name);
    let mut excess = 0.0;
    let point = held(budgets.vcm, &what, |vds, vsb| {
        let product = (1.0 + excess) * budgets.degeneration;
        if product >= 1.0 {
            return Err(Error::Figure { figure: what.clone(), reason: format!("(1 + e) a reaches {product:.2}, and no gm gives G") });
        }
        let gm = g / (1.0 - product);
        let point = data.nmos.point_at(corner.mos, corner.temp_c, pair.l_um, vds, vsb, gm * 1e6 / pair.w_um)?;
        excess = point.gmb_over_gm + 1.0 / point.gm_over_gds;
        Ok(point)
    })?;
    Ok(Held { id: point.id_over_w * pair.w_um * 1e-6, point })
}

/// One side of the cross-coupled pair for the pair's tail current.
pub fn cross_at(data: &Data, budgets: &Budgets, corner: &Corner, tail: Device, tail_id: f64) -> Result<Held, Error> {
    let share = (CROSS_TAIL_W_UM / CROSS_TAIL_L_UM) / (tail.w_um / tail.l_um);
    let id = tail_id * share / 2.0;
    let w_um = CROSS_FINGERS as f64 * CROSS_FINGER_W_UM * CROSS_TABLE_L_UM / CROSS_L_UM;
    let what = format!("the cross-coupled pair's operating point at {}", corner.name);
    let point = held(budgets.vcm, &what, |vds, vsb| data.nmos.point_at_id(corner.mos, corner.temp_c, CROSS_TABLE_L_UM, vds, vsb, id * 1e6 / w_um))?;
    Ok(Held { id, point })
}

/// The trim at a corner: the code nearest 9.8 MHz at 27 C, the larger step to
/// a neighbouring code, and fc at the corner's temperature.
fn trim(budgets: &Budgets, corner: &Corner, ratios: &[f64]) -> (usize, f64, f64) {
    let fc_nominal = budgets.g / (2.0 * std::f64::consts::PI * 2.0_f64.sqrt() * budgets.c2);
    let untrimmed = fc_nominal / (corner.res * corner.cap);
    let (code, ratio) = ratios
        .iter()
        .copied()
        .enumerate()
        .min_by(|a, b| ((untrimmed * a.1 / 9.8e6) - 1.0).abs().total_cmp(&((untrimmed * b.1 / 9.8e6) - 1.0).abs()))
        .expect("eight codes");
    let below = if code > 0 { ratio / ratios[code - 1] } else { 1.0 };
    let above = if code + 1 < ratios.len() { ratios[code + 1] / ratio } else { 1.0 };
    let delta = corner.temp_c - 27.0;
    let drift = res_drift(corner.temp_c) * (1.0 + CAP_TC1 * delta + CAP_TC2 * delta * delta);
    (code, below.max(above) - 1.0, untrimmed * ratio / drift)
}

/// The transconductor's devices at a corner and its input offset.
struct Operating {
    cross: Held,
    tail: Point,
    load: Point,
    /// V, one transconductor, input-referred
    input_offset: f64,
}

fn operate(data: &Data, budgets: &Budgets, devices: [Device; 3], corner: &Corner, g: f64, held: &Held) -> Result<Operating, Error> {
    let [pair, tail, load] = devices;
    let rdeg = 2.0 * budgets.degeneration / g;
    let id = held.id;
    let cross = cross_at(data, budgets, corner, tail, id)?;
    let tail_point = source_point(&data.nmos, corner, tail, TAIL_VDS, id)?;
    let load_point = source_point(&data.pmos, corner, load, LOAD_VDS, id + cross.id)?;

    // Offset, input-referred: the pair's VGS difference at equal currents,
    // the loads' and cross pair's current differences over G, and the tails'
    // current difference through Rdeg / 2, which the pair's e raises.
    let pairs = |sigma_vt_mv: f64, sigma_beta_pct: f64, gm: f64, id: f64| 2.0_f64.sqrt() * ((sigma_vt_mv * 1e-3 * gm).powi(2) + (sigma_beta_pct * 1e-2 * id).powi(2)).sqrt();
    let (vt, beta) = data.nmos_mismatch.sigmas(pair.w_um, pair.l_um);
    let pair_offset = pairs(vt, beta, held.gm(), id) / held.gm();
    let (vt, beta) = data.pmos_mismatch.sigmas(load.w_um, load.l_um);
    let load_offset = pairs(vt, beta, load_point.gm_over_id * (id + cross.id), id + cross.id) / g;
    let (vt, beta) = data.nmos_mismatch.sigmas(tail.w_um, tail.l_um);
    let tail_offset = pairs(vt, beta, tail_point.gm_over_id * id, id) * (1.0 + held.excess()) * rdeg / 2.0;
    let (vt, beta) = data.nmos_mismatch.sigmas(CROSS_FINGERS as f64 * CROSS_FINGER_W_UM, CROSS_L_UM);
    let cross_offset = pairs(vt, beta, cross.gm(), cross.id) / g;
    let input_offset = (pair_offset.powi(2) + load_offset.powi(2) + tail_offset.powi(2) + cross_offset.powi(2)).sqrt();

    Ok(Operating { cross, tail: tail_point, load: load_point, input_offset })
}

/// A corner, its trim as `trim` gives it, and the pair there.
type Trimmed = (Corner, (usize, f64, f64), Held);

/// The pair at the trim's code of every corner the tables hold, and the
/// corners they do not hold.
fn pair_corners(data: &Data, budgets: &Budgets, pair: Device, ratios: &[f64]) -> Result<(Vec<Trimmed>, Vec<&'static str>), Error> {
    let mut corners = Vec::new();
    let mut skipped = Vec::new();
    for corner in CORNERS {
        if data.nmos.curve(corner.mos, corner.temp_c, pair.l_um, TAIL_VDS, 0.0).is_err() {
            skipped.push(corner.name);
            continue;
        }
        let trimmed = trim(budgets, &corner, ratios);
        let held = pair_at(data, budgets, pair, &corner, target_g(budgets, &corner, ratios[trimmed.0]))?;
        corners.push((corner, trimmed, held));
    }
    Ok((corners, skipped))
}

/// The figures of one pair at every corner the tables hold, with its tail
/// and load sized.
pub fn evaluate(data: &Data, budgets: &Budgets, pair: Device) -> Result<Sizing, Error> {
    let ratios = trim_ratios(2.0 * budgets.degeneration / budgets.g)?;
    let (corners, _) = pair_corners(data, budgets, pair, &ratios)?;
    let worst_id = corners.iter().map(|(_, _, held)| held.id).fold(0.0, f64::max);

    // Tails and loads in whole fingers of the tables' width, at the length
    // that puts gm/ID nearest its target for the largest current.
    let tail = source(&data.nmos, TAIL_VDS, worst_id)?;
    let load = source(&data.pmos, LOAD_VDS, worst_id)?;
    evaluate_with(data, budgets, [pair, tail, load])
}

/// The figures of a pair, tail and load at every corner the tables hold.
pub fn evaluate_with(data: &Data, budgets: &Budgets, devices: [Device; 3]) -> Result<Sizing, Error> {
    let [pair, tail, load] = devices;
    let rdeg = 2.0 * budgets.degeneration / budgets.g;
    let ratios = trim_ratios(rdeg)?;
    let (corners, skipped) = pair_corners(data, budgets, pair, &ratios)?;
    let worst_id = corners.iter().map(|(_, _, held)| held.id).fold(0.0, f64::max);
    let tail_curve = data.nmos.curve("tt", 27.0, tail.l_um, TAIL_VDS, 0.0)?;

    // The 1:4 target mirror's unit, sized for its ratio error at 3 sigma.
    let (vt_unit, beta_unit) = data.nmos_mismatch.sigmas(1.0, 1.0);
    let unit_error = |area: f64| 3.0 * ((SOURCE_GM_OVER_ID * vt_unit * 1e-3).powi(2) + (beta_unit * 1e-2).powi(2)).sqrt() / area.sqrt() * (1.25_f64).sqrt();
    let mut mirror_area = 1.0;
    while unit_error(mirror_area) > budgets.mirror_error && mirror_area < 400.0 {
        mirror_area *= 1.25;
    }
    let mirror_unit = Device { w_um: mirror_area.sqrt() * 2.0, l_um: mirror_area.sqrt() / 2.0 };

    // Switches: by the square law a channel's conductance near zero VDS is the
    // saturation gm at the same VGS. The body effect is left to the benches.
    let mut switch_w: f64 = 0.0;
    for (corner, _, held) in &corners {
        let source = budgets.vcm - held.point.vgs;
        let curve = data.nmos.curve(corner.mos, corner.temp_c, SWITCH_L_UM, SWITCH_VDS, 0.0)?;
        let on = curve.at_vgs(budgets.vdd - source).ok_or_else(|| Error::Figure {
            figure: format!("the Rdeg switch at {}", corner.name),
            reason: format!("VGS {:.3} V lies outside the sweep", budgets.vdd - source),
        })?;
        switch_w = switch_w.max(1e6 / (SWITCH_SHARE * rdeg * on.gm_over_w()));
    }
    let switch = Device { w_um: switch_w, l_um: SWITCH_L_UM };

    // VTUNE at tt, the tail's VGS for the pair current there.
    let tt_id = corners.iter().find(|(corner, _, _)| corner.name == "tt").map_or(worst_id, |(_, _, held)| held.id);
    let vtune_tt = tail_curve.at_id_over_w(tt_id * 1e6 / tail.w_um).map(|point| point.vgs).ok_or_else(|| Error::Figure {
        figure: "VTUNE at tt".into(),
        reason: format!("{:.2} uA/um lies outside the tail's sweep", tt_id * 1e6 / tail.w_um),
    })?;

    let mut figures = Vec::new();
    for (corner, (trim_code, trim_step, fc_after_trim), held) in corners {
        let g = target_g(budgets, &corner, ratios[trim_code]);
        let rdeg = 2.0 * budgets.degeneration / g;
        let at = operate(data, budgets, devices, &corner, g, &held)?;
        let (id, cross) = (held.id, at.cross);
        let (gm, gmb, gds) = (held.gm(), held.gmb(), held.gds());
        let gm_tail = at.tail.gm_over_id * id;
        let gm_load = at.load.gm_over_id * (id + cross.id);
        let temperature = corner.temp_c + 273.15;
        let x = gm * rdeg / 2.0;

        // Headroom: the pair's source against the tail's saturation voltage.
        let source_voltage = budgets.vcm - held.point.vgs;
        let tail_saturation = 2.0 / at.tail.gm_over_id;

        // Supply: every transconductor's two tails, its two sense tails and
        // its cross tail, and the reference and replica target branches.
        let supply = TRANSCONDUCTORS * (2.0 * id * (1.0 + 1.0 / SENSE_RATIO as f64) + 2.0 * cross.id) + 5.0 * budgets.ibias;

        // Noise density, input-referred: both pair channels, Rdeg, both loads,
        // both cross devices and both tails, of which x / (1 + x) of each
        // reaches the outputs differentially through Rdeg.
        let tail_share = (x / (1.0 + x)).powi(2);
        let noise_density = 2.0 * 4.0 * BOLTZMANN * temperature
            * (GAMMA_NMOS / gm + rdeg / 2.0 + (GAMMA_PMOS * gm_load + GAMMA_NMOS * (cross.gm() + tail_share * gm_tail)) / (g * g));

        // Noise over the band: the filter's noise bandwidth, and the four
        // transconductors that the plan's 16 kT/C2 stands for, scaled by this
        // transconductor's excess over one.
        let bandwidth = 1.11 * 9.8e6;
        let noise = (2.0 * noise_density * bandwidth).sqrt();

        // HD3 of a degenerated pair at 100 mV peak, square law with the
        // overdrive 2 / (gm / ID): (v / vov)^2 / 32 over (1 + x)^3.
        let overdrive = 2.0 / held.point.gm_over_id;
        let hd3 = 20.0 * ((0.1 / overdrive).powi(2) / 32.0 / (1.0 + x).powi(3)).log10();

        // Replica: its input offset over the 4 IBIAS Ra drive, and the mirror.
        let replica_drive = 4.0 * budgets.ibias / g;
        let replica_error = ((3.0 * at.input_offset / replica_drive).powi(2) + unit_error(mirror_area).powi(2)).sqrt();
        let lowest_drive = 4.0 * budgets.ibias / target_g(budgets, &corner, ratios[LOWEST_DRIVE_CODE]);
        let lowest_drive_error = ((3.0 * at.input_offset / lowest_drive).powi(2) + unit_error(mirror_area).powi(2)).sqrt();

        // A = G rout: the pair's output resistance raised by Rdeg / 2 beside
        // the load's, and the cross-coupled pair's gds less its gm.
        let source_resistance = rdeg / 2.0;
        let pair_out = (1.0 + (gm + gmb) * source_resistance) / gds + source_resistance;
        let output_conductance = 1.0 / pair_out + gm_load / at.load.gm_over_gds;
        let open_loop_without_cross = g / output_conductance;
        let open_loop = g / (output_conductance + cross.gds() - cross.gm());

        figures.push(CornerFigures {
            corner,
            trim_code,
            trim_step,
            fc_after_trim,
            g,
            rdeg,
            id,
            pair: held.point,
            excess: held.excess(),
            source_voltage,
            tail_saturation,
            cross,
            supply,
            noise_density,
            noise,
            input_offset: at.input_offset,
            offset_sigma: 2.0_f64.sqrt() * at.input_offset,
            hd3,
            replica_drive,
            replica_error,
            lowest_drive,
            lowest_drive_error,
            open_loop,
            open_loop_without_cross,
            dc_gain_db: filter_dc_gain_db(open_loop),
        });
    }
    if figures.is_empty() {
        return Err(Error::Figure { figure: "the transconductor's figures".into(), reason: "the tables hold none of the corners".into() });
    }
    Ok(Sizing { pair, tail, load, rdeg, mirror_unit, switch, vtune_tt, corners: figures, skipped })
}

// PRINTING
/// A as printed: dB of a positive ratio, or the sign of a negative one.
fn decibels(open_loop: f64) -> String {
    if open_loop > 0.0 {
        format!("{:.1}", 20.0 * open_loop.log10())
    } else {
        "negative".into()
    }
}

/// The Budgets table of the plan, a column for each corner, with every missed
/// budget marked, and the worst replica error at code 7.
pub fn table(sizing: &Sizing, budgets: &Budgets) -> String {
    let mut text = String::new();
    let names: Vec<&str> = sizing.corners.iter().map(|figures| figures.corner.name).collect();
    text += &format!("| budget | {} |\n|---|{}\n", names.join(" | "), "---|".repeat(names.len()));
    let row = |label: &str, cell: &dyn Fn(&CornerFigures) -> String, miss: &str| {
        let cells: Vec<String> = sizing
            .corners
            .iter()
            .map(|figures| {
                let marked = if sizing.misses(budgets, figures).contains(&miss) { " (missed)" } else { "" };
                format!("{}{marked}", cell(figures))
            })
            .collect();
        format!("| {label} | {} |\n", cells.join(" | "))
    };
    let a = budgets.degeneration;
    text += &row("G at the trim's code (uS)", &|f| format!("{:.1}", f.g * 1e6), "");
    text += &row("pair ID a side (uA)", &|f| format!("{:.1}", f.id * 1e6), "");
    text += &row("pair gm/ID (1/V)", &|f| format!("{:.1}", f.pair.gm_over_id), "");
    text += &row("e = (gmb + gds) / gm, (1 + e) a", &|f| format!("{:.3}, {:.3}", f.excess, (1.0 + f.excess) * a), "degeneration");
    text += &row("source over tail saturation (V)", &|f| format!("{:.2} / {:.2}", f.source_voltage, f.tail_saturation), "headroom");
    text += &row("supply (uA)", &|f| format!("{:.0}", f.supply * 1e6), "supply");
    text += &row("noise estimate (uVrms)", &|f| format!("{:.0}", f.noise * 1e6), "noise");
    text += &row("output offset sigma (mV)", &|f| format!("{:.2}", f.offset_sigma * 1e3), "offset");
    text += &row("HD3 estimate (dBc)", &|f| format!("{:.1}", f.hd3), "hd3");
    text += &row("replica drive (mV), G error at 3 sigma (%)", &|f| format!("{:.1}, {:.2}", f.replica_drive * 1e3, f.replica_error * 100.0), "replica");
    text += &row("cross pair ID a side (uA), gm and gds (uS)", &|f| format!("{:.2}, {:.1}, {:.2}", f.cross.id * 1e6, f.cross.gm() * 1e6, f.cross.gds() * 1e6), "");
    text += &row("A without the cross pair (dB)", &|f| decibels(f.open_loop_without_cross), "");
    text += &row("A = G rout (dB)", &|f| decibels(f.open_loop), "gain");
    text += &row("filter H(0) (dB)", &|f| format!("{:.2}", f.dc_gain_db), "");
    text += &row("fc after trim (MHz), code, step (%)", &|f| format!("{:.2}, {}, {:.1}", f.fc_after_trim * 1e-6, f.trim_code, f.trim_step * 100.0), "fc");
    if let Some(worst) = sizing.worst_replica_at_lowest_drive() {
        text += &format!(
            "replica G error at code {LOWEST_DRIVE_CODE}, worst: {:.2} % at {}, drive {:.1} mV\n",
            worst.lowest_drive_error * 100.0,
            worst.corner.name,
            worst.lowest_drive * 1e3
        );
    }
    text += &format!(
        "cross-coupled pair {} um by {CROSS_L_UM} um a side and its tail {CROSS_TAIL_W_UM} um by {CROSS_TAIL_L_UM} um, read in the tables at L = {CROSS_TABLE_L_UM} um with the same W/L\n",
        CROSS_FINGERS as f64 * CROSS_FINGER_W_UM
    );
    text
}

// CELL DESCRIPTIONS
/// The transconductor's leaf cells as descriptions, each named after its
/// file and saying that the sizing code wrote it.
pub fn descriptions(sizing: &Sizing, command: &str) -> Vec<(String, String)> {
    let head = |name: &str| format!("# Written by `{command}` (src/sizing). Do not edit by hand.\nname = \"{name}\"\n");
    let fixed = |name: &str| {
        format!("# Written by `{command}` (src/sizing). Do not edit by hand.\n# A fixed size, chosen by the bench sweep in the transconductor's notes (\"ota_fd\", Output conductance).\nname = \"{name}\"\n")
    };
    let grid = |um: f64| (um * 200.0).round() / 200.0;
    let split = |w_um: f64, largest: f64, multiple: u32| {
        let mut fingers = multiple;
        while w_um / fingers as f64 > largest {
            fingers += multiple;
        }
        (fingers, grid(w_um / fingers as f64))
    };

    let (pair_fingers, pair_finger_w) = split(sizing.pair.w_um, FINGER_UM, 4);
    let pair = format!(
        "{}kind = \"diff_pair\"\ndevice = \"sg13_lv_nmos\"\nfinger_w = {pair_finger_w}\nl = {}\nfingers = {pair_fingers}\npattern = \"common_centroid\"\nsources = \"split\"\ndummies = 1\nguard = \"substrate\"\n",
        head("ota_pair"),
        grid(sizing.pair.l_um)
    );

    // Rdeg is a string of res_trim's units, tapped from 0.80 to 1.25.
    let rdeg = format!("{}{}", head("ota_rdeg"), rdeg_keys(rdeg_series(sizing.rdeg)));

    // Sense tails and diodes take whole fingers of the tails and loads.
    let mos = |head: String, device: &str, guard: &str, fingers: u32, finger_w: f64, l_um: f64| {
        format!("{head}kind = \"mos\"\ndevice = \"{device}\"\nfinger_w = {finger_w}\nl = {}\nfingers = {fingers}\ndummies = 1\nguard = \"{guard}\"\n", grid(l_um))
    };
    let common = |head: String, finger_w: f64, l_um: f64, fingers: u32| {
        format!("{head}kind = \"diff_pair\"\ndevice = \"sg13_lv_nmos\"\nfinger_w = {finger_w:.1}\nl = {l_um:.1}\nfingers = {fingers}\npattern = \"interdigitated\"\nsources = \"common\"\ndummies = 1\nguard = \"substrate\"\n")
    };
    let (tail_fingers, tail_finger_w) = split(sizing.tail.w_um, FINGER_UM, SENSE_RATIO);
    let (load_fingers, load_finger_w) = split(sizing.load.w_um, FINGER_UM, SENSE_RATIO);
    let (switch_fingers, switch_finger_w) = split(sizing.switch.w_um, 5.0, 1);
    vec![
        ("ota_pair".into(), pair),
        ("ota_rdeg".into(), rdeg),
        ("ota_tail".into(), mos(head("ota_tail"), "sg13_lv_nmos", "substrate", tail_fingers, tail_finger_w, sizing.tail.l_um)),
        ("ota_load".into(), mos(head("ota_load"), "sg13_lv_pmos", "nwell", load_fingers, load_finger_w, sizing.load.l_um)),
        ("ota_cm_sense".into(), common(head("ota_cm_sense"), 2.0, 1.0, 4)),
        ("ota_cm_tail".into(), mos(head("ota_cm_tail"), "sg13_lv_nmos", "substrate", tail_fingers / SENSE_RATIO, tail_finger_w, sizing.tail.l_um)),
        ("ota_cm_diode".into(), mos(head("ota_cm_diode"), "sg13_lv_pmos", "nwell", load_fingers / SENSE_RATIO, load_finger_w, sizing.load.l_um)),
        ("ota_switch".into(), mos(head("ota_switch"), "sg13_lv_nmos", "substrate", switch_fingers, switch_finger_w, SWITCH_L_UM)),
        ("ota_cross".into(), common(fixed("ota_cross"), CROSS_FINGER_W_UM, CROSS_L_UM, CROSS_FINGERS)),
        ("ota_cross_tail".into(), mos(fixed("ota_cross_tail"), "sg13_lv_nmos", "substrate", 1, CROSS_TAIL_W_UM, CROSS_TAIL_L_UM)),
    ]
}
