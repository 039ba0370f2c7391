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
    /// the degeneration ratio G Rdeg / 2, at most
    pub degeneration: f64,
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
    /// dB of G rout
    pub gain: f64,
    /// V kept between a drain and its saturation voltage
    pub headroom_margin: f64,
}

impl Budgets {
    pub fn plan() -> Budgets {
        Budgets {
            g: 261e-6,
            degeneration: 0.5,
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
            gain: 40.0,
            headroom_margin: 0.05,
        }
    }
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

pub const CORNERS: [Corner; 9] = [
    Corner { name: "tt", mos: "tt", temp_c: 27.0, res: 1.0, cap: 1.0 },
    Corner { name: "ss_hot", mos: "ss", temp_c: 125.0, res: 1.1, cap: 1.1 },
    Corner { name: "ss_cold", mos: "ss", temp_c: -40.0, res: 1.1, cap: 1.1 },
    Corner { name: "ff_cold", mos: "ff", temp_c: -40.0, res: 0.9, cap: 0.9 },
    Corner { name: "ff_hot", mos: "ff", temp_c: 125.0, res: 0.9, cap: 0.9 },
    Corner { name: "sf", mos: "sf", temp_c: 27.0, res: 1.0, cap: 1.0 },
    Corner { name: "fs", mos: "fs", temp_c: 27.0, res: 1.0, cap: 1.0 },
    Corner { name: "ss_cold_fast_rc", mos: "ss", temp_c: -40.0, res: 0.9, cap: 0.9 },
    Corner { name: "ff_hot_slow_rc", mos: "ff", temp_c: 125.0, res: 1.1, cap: 1.1 },
];

/// Drift of res_trim from 27 to 125 C in ngspice, per degree, taken as
/// straight down to -40 C (doc/kinds.md, heads and drift).
const RES_DRIFT_PER_C: f64 = -0.0167 / 98.0;
/// cap_cmim's temperature coefficients about 27 C, from the cmim_core model
/// of the kit's capacitor library.
const CAP_TC1: f64 = 3.6e-6;
const CAP_TC2: f64 = 2e-9;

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
/// One sized device: its width, length and operating point at a corner.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Device {
    pub w_um: f64,
    pub l_um: f64,
}

/// The figures of the sized transconductor at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct CornerFigures {
    pub corner: Corner,
    /// Pair drain current a side, A
    pub id: f64,
    pub pair: Point,
    pub source_voltage: f64,
    pub tail_saturation: f64,
    pub supply: f64,
    /// V^2/Hz, white, input-referred, one transconductor
    pub noise_density: f64,
    pub noise: f64,
    pub offset_sigma: f64,
    pub hd3: f64,
    pub replica_error: f64,
    pub gain_db: f64,
    pub fc_after_trim: f64,
    pub trim_code: usize,
    /// The larger step from the chosen code to a neighbour, as a fraction
    pub trim_step: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub pair: Device,
    pub tail: Device,
    pub load: Device,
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
/// The pair's drain sits at VCM and its source 0.2 to 0.3 V below it, so
/// the tables' lower VDS stands for it. The load's 0.55 V takes the upper.
const PAIR_VDS: f64 = 0.3;
const LOAD_VDS: f64 = 0.6;
/// Pair tail to sense tail and load to sense diode. Each sense pair runs on
/// one of a tail's two fingers, so the loads mirror the sense diode at 2:1 at
/// every corner and the sense current follows VTUNE with the pair's.
pub const SENSE_RATIO: u32 = SOURCE_FINGERS;
/// Rdeg switches at the shortest length, their channel resistance at most
/// this share of Rdeg. The trim takes the share out with the replica's.
const SWITCH_L_UM: f64 = 0.13;
const SWITCH_SHARE: f64 = 0.02;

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
        if figures.noise > budgets.noise * (figures.corner.temp_c + 273.15).sqrt() / 300.15_f64.sqrt() {
            misses.push("noise");
        }
        if figures.offset_sigma > budgets.offset_sigma {
            misses.push("offset");
        }
        if figures.hd3 > budgets.hd3 {
            misses.push("hd3");
        }
        if figures.replica_error > budgets.replica_error {
            misses.push("replica");
        }
        if figures.gain_db < budgets.gain {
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
        let Some(point) = table.curve("tt", 27.0, l_um, vds)?.at_id_over_w(worst_id * 1e6 / w_um) else { continue };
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

/// The figures of one pair at every corner the tables hold.
pub fn evaluate(data: &Data, budgets: &Budgets, pair: Device) -> Result<Sizing, Error> {
    let rdeg = 2.0 * budgets.degeneration / budgets.g;
    let gm_needed = |corner: &Corner| budgets.g * corner.cap / (1.0 - budgets.degeneration);

    // Sources at tt, sized for the largest current any corner asks.
    let mut worst_id: f64 = 0.0;
    let mut corners = Vec::new();
    let mut skipped = Vec::new();
    for corner in CORNERS {
        let Ok(curve) = data.nmos.curve(corner.mos, corner.temp_c, pair.l_um, PAIR_VDS) else {
            skipped.push(corner.name);
            continue;
        };
        let point = curve.at_gm_over_w(gm_needed(&corner) * 1e6 / pair.w_um).ok_or_else(|| Error::Figure {
            figure: format!("the pair's operating point at {}", corner.name),
            reason: format!("{} um by {} um cannot reach gm = {:.1} uS within the sweep", pair.w_um, pair.l_um, gm_needed(&corner) * 1e6),
        })?;
        worst_id = worst_id.max(point.id_over_w * pair.w_um * 1e-6);
        corners.push((corner, point));
    }
    // Tails and loads in whole fingers of the tables' width, at the length
    // that puts gm/ID nearest its target for the largest current.
    let tail = source(&data.nmos, TAIL_VDS, worst_id)?;
    let load = source(&data.pmos, LOAD_VDS, worst_id)?;
    let tail_curve = data.nmos.curve("tt", 27.0, tail.l_um, TAIL_VDS)?;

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
    for (corner, point) in &corners {
        let source = budgets.vcm - point.vgs;
        let curve = data.nmos.curve(corner.mos, corner.temp_c, SWITCH_L_UM, PAIR_VDS)?;
        let on = curve.at_vgs(budgets.vdd - source).ok_or_else(|| Error::Figure {
            figure: format!("the Rdeg switch at {}", corner.name),
            reason: format!("VGS {:.3} V lies outside the sweep", budgets.vdd - source),
        })?;
        switch_w = switch_w.max(1e6 / (SWITCH_SHARE * rdeg * on.gm_over_w()));
    }
    let switch = Device { w_um: switch_w, l_um: SWITCH_L_UM };

    // VTUNE at tt, the tail's VGS for the pair current there.
    let tt_id = corners.iter().find(|(corner, _)| corner.name == "tt").map_or(worst_id, |(_, point)| point.id_over_w * pair.w_um * 1e-6);
    let vtune_tt = tail_curve.at_id_over_w(tt_id * 1e6 / tail.w_um).map(|point| point.vgs).ok_or_else(|| Error::Figure {
        figure: "VTUNE at tt".into(),
        reason: format!("{:.2} uA/um lies outside the tail's sweep", tt_id * 1e6 / tail.w_um),
    })?;

    let ratios = trim_ratios(rdeg)?;
    let mut figures = Vec::new();
    for (corner, point) in corners {
        let id = point.id_over_w * pair.w_um * 1e-6;
        let gm = point.gm_over_id * id;
        let temperature = corner.temp_c + 273.15;
        let x = gm * rdeg / 2.0;

        // Tail and load at this corner
        let operating = |table: &Table, device: Device, vds: f64| -> Result<Point, Error> {
            let curve = table.curve(corner.mos, corner.temp_c, device.l_um, vds)?;
            curve.at_id_over_w(id * 1e6 / device.w_um).ok_or_else(|| Error::Figure {
                figure: format!("a current source's operating point at {}", corner.name),
                reason: format!("{:.3} uA/um lies outside the sweep", id * 1e6 / device.w_um),
            })
        };
        let tail_point = operating(&data.nmos, tail, TAIL_VDS)?;
        let load_point = operating(&data.pmos, load, LOAD_VDS)?;
        let gm_tail = tail_point.gm_over_id * id;
        let gm_load = load_point.gm_over_id * id;

        // Headroom: the pair's source against the tail's saturation voltage.
        let source_voltage = budgets.vcm - point.vgs;
        let tail_saturation = 2.0 / tail_point.gm_over_id;

        // Supply: every transconductor's two tails and its two sense tails,
        // and the reference and replica target branches.
        let supply = TRANSCONDUCTORS * 2.0 * id * (1.0 + 1.0 / SENSE_RATIO as f64) + 5.0 * budgets.ibias;

        // Noise density, input-referred: both pair channels, Rdeg, both loads,
        // and both tails, of which x / (1 + x) of each reaches the outputs
        // differentially through Rdeg.
        let g_half = gm / (1.0 + x);
        let tail_share = (x / (1.0 + x)).powi(2);
        let noise_density = 2.0 * 4.0 * BOLTZMANN * temperature
            * (GAMMA_NMOS / gm + rdeg / 2.0 + (GAMMA_PMOS * gm_load + GAMMA_NMOS * tail_share * gm_tail) / (g_half * g_half));

        // Noise over the band: the filter's noise bandwidth, and the four
        // transconductors that the plan's 16 kT/C2 stands for, scaled by this
        // transconductor's excess over one.
        let bandwidth = 1.11 * 9.8e6;
        let noise = (2.0 * noise_density * bandwidth).sqrt();

        // Offset: pair threshold and current factor, and the load's threshold
        // referred to the input; the output takes sqrt(2) of one.
        let (vt_pair, beta_pair) = data.nmos_mismatch.sigmas(pair.w_um, pair.l_um);
        let (vt_load, _) = data.pmos_mismatch.sigmas(load.w_um, load.l_um);
        let pair_vt = 2.0_f64.sqrt() * vt_pair * 1e-3;
        let pair_beta = 2.0_f64.sqrt() * beta_pair * 1e-2 * (id / gm) / 2.0 * (1.0 + x);
        let load_vt = 2.0_f64.sqrt() * vt_load * 1e-3 * gm_load / g_half;
        let input = (pair_vt.powi(2) + pair_beta.powi(2) + load_vt.powi(2)).sqrt();
        let offset_sigma = 2.0_f64.sqrt() * input;

        // HD3 of a degenerated pair at 100 mV peak, square law with the
        // overdrive 2 / (gm / ID): (v / vov)^2 / 32 over (1 + x)^3.
        let overdrive = 2.0 / point.gm_over_id;
        let hd3 = 20.0 * ((0.1 / overdrive).powi(2) / 32.0 / (1.0 + x).powi(3)).log10();

        // Replica: its input offset over the 4 IBIAS Ra drive, and the mirror.
        let drive = 4.0 * budgets.ibias / budgets.g;
        let replica_error = ((3.0 * input / drive).powi(2) + unit_error(mirror_area).powi(2)).sqrt();

        // DC gain of one transconductor: G times the pair's degenerated output
        // resistance beside the load's.
        let pair_out = point.gm_over_gds / gm * (1.0 + x);
        let load_out = load_point.gm_over_gds / gm_load;
        let rout = pair_out * load_out / (pair_out + load_out);
        let gain_db = 20.0 * (budgets.g * corner.cap * rout).log10();

        // fc after trim: the corner's RC with res_trim's drift, the code
        // nearest 9.8 MHz at 27 C, then the drift to the corner's temperature.
        let fc_nominal = budgets.g / (2.0 * std::f64::consts::PI * 2.0_f64.sqrt() * budgets.c2);
        let untrimmed = fc_nominal / (corner.res * corner.cap);
        let (trim_code, ratio) = ratios
            .iter()
            .copied()
            .enumerate()
            .min_by(|a, b| ((untrimmed * a.1 / 9.8e6) - 1.0).abs().total_cmp(&((untrimmed * b.1 / 9.8e6) - 1.0).abs()))
            .expect("eight codes");
        let below = if trim_code > 0 { ratio / ratios[trim_code - 1] } else { 1.0 };
        let above = if trim_code + 1 < ratios.len() { ratios[trim_code + 1] / ratio } else { 1.0 };
        let trim_step = below.max(above) - 1.0;
        let delta = corner.temp_c - 27.0;
        let drift = (1.0 + RES_DRIFT_PER_C * delta) * (1.0 + CAP_TC1 * delta + CAP_TC2 * delta * delta);
        let fc_after_trim = untrimmed * ratio / drift;

        figures.push(CornerFigures {
            corner,
            id,
            pair: point,
            source_voltage,
            tail_saturation,
            supply,
            noise_density,
            noise,
            offset_sigma,
            hd3,
            replica_error,
            gain_db,
            fc_after_trim,
            trim_code,
            trim_step,
        });
    }
    if figures.is_empty() {
        return Err(Error::Figure { figure: "the transconductor's figures".into(), reason: "the tables hold none of the corners".into() });
    }
    Ok(Sizing { pair, tail, load, rdeg, mirror_unit, switch, vtune_tt, corners: figures, skipped })
}

// PRINTING
/// The Budgets table of the plan, a column for each corner, with every missed
/// budget marked.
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
    text += &row("pair ID a side (uA)", &|f| format!("{:.1}", f.id * 1e6), "");
    text += &row("pair gm/ID (1/V)", &|f| format!("{:.1}", f.pair.gm_over_id), "");
    text += &row("source over tail saturation (V)", &|f| format!("{:.2} / {:.2}", f.source_voltage, f.tail_saturation), "headroom");
    text += &row("supply (uA)", &|f| format!("{:.0}", f.supply * 1e6), "supply");
    text += &row("noise estimate (uVrms)", &|f| format!("{:.0}", f.noise * 1e6), "noise");
    text += &row("output offset sigma (mV)", &|f| format!("{:.2}", f.offset_sigma * 1e3), "offset");
    text += &row("HD3 estimate (dBc)", &|f| format!("{:.1}", f.hd3), "hd3");
    text += &row("replica G error, 3 sigma (%)", &|f| format!("{:.2}", f.replica_error * 100.0), "replica");
    text += &row("G rout (dB)", &|f| format!("{:.1}", f.gain_db), "gain");
    text += &row("fc after trim (MHz), code, step (%)", &|f| format!("{:.2}, {}, {:.1}", f.fc_after_trim * 1e-6, f.trim_code, f.trim_step * 100.0), "fc");
    text
}

// CELL DESCRIPTIONS
/// The transconductor's leaf cells as descriptions, each named after its
/// file and saying that the sizing code wrote it.
pub fn descriptions(sizing: &Sizing, command: &str) -> Vec<(String, String)> {
    let head = |name: &str| format!("# Written by `{command}` (src/sizing). Do not edit by hand.\nname = \"{name}\"\n");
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
    let mos = |name: &str, device: &str, guard: &str, fingers: u32, finger_w: f64, l_um: f64| {
        format!(
            "{}kind = \"mos\"\ndevice = \"{device}\"\nfinger_w = {finger_w}\nl = {}\nfingers = {fingers}\ndummies = 1\nguard = \"{guard}\"\n",
            head(name),
            grid(l_um)
        )
    };
    let (tail_fingers, tail_finger_w) = split(sizing.tail.w_um, FINGER_UM, SENSE_RATIO);
    let (load_fingers, load_finger_w) = split(sizing.load.w_um, FINGER_UM, SENSE_RATIO);
    let (switch_fingers, switch_finger_w) = split(sizing.switch.w_um, 5.0, 1);
    let sense = format!(
        "{}kind = \"diff_pair\"\ndevice = \"sg13_lv_nmos\"\nfinger_w = 2.0\nl = 1.0\nfingers = 4\npattern = \"interdigitated\"\nsources = \"common\"\ndummies = 1\nguard = \"substrate\"\n",
        head("ota_cm_sense")
    );
    vec![
        ("ota_pair".into(), pair),
        ("ota_rdeg".into(), rdeg),
        ("ota_tail".into(), mos("ota_tail", "sg13_lv_nmos", "substrate", tail_fingers, tail_finger_w, sizing.tail.l_um)),
        ("ota_load".into(), mos("ota_load", "sg13_lv_pmos", "nwell", load_fingers, load_finger_w, sizing.load.l_um)),
        ("ota_cm_sense".into(), sense),
        ("ota_cm_tail".into(), mos("ota_cm_tail", "sg13_lv_nmos", "substrate", tail_fingers / SENSE_RATIO, tail_finger_w, sizing.tail.l_um)),
        ("ota_cm_diode".into(), mos("ota_cm_diode", "sg13_lv_pmos", "nwell", load_fingers / SENSE_RATIO, load_finger_w, sizing.load.l_um)),
        ("ota_switch".into(), mos("ota_switch", "sg13_lv_nmos", "substrate", switch_fingers, switch_finger_w, SWITCH_L_UM)),
    ]
}
