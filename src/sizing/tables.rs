use std::path::Path;

use crate::Error;

/// The columns of a gm/ID table after its first comment line, in order.
pub const GMID_HEADER: &str = "corner,temp_c,l_um,vds_v,vsb_v,vgs_v,gm_over_id,id_over_w_ua_um,gm_over_gds,cgg_over_w_ff_um,gmb_over_gm";
pub const MISMATCH_HEADER: &str = "device,w_um,l_um,samples,sigma_vt_mv,sigma_beta_pct,a_vt_mv_um,a_beta_pct_um";

/// One swept operating point of the reference device.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub vgs: f64,
    pub gm_over_id: f64,
    /// uA per um of width.
    pub id_over_w: f64,
    pub gm_over_gds: f64,
    /// fF per um of width.
    pub cgg_over_w: f64,
    pub gmb_over_gm: f64,
}

impl Point {
    /// gm per um of width, in uS/um.
    pub fn gm_over_w(&self) -> f64 {
        self.gm_over_id * self.id_over_w
    }

    /// The point a share `t` of the way from this one to `other`.
    fn toward(&self, other: &Point, t: f64) -> Point {
        let mix = |a: f64, b: f64| a + t * (b - a);
        Point {
            vgs: mix(self.vgs, other.vgs),
            gm_over_id: mix(self.gm_over_id, other.gm_over_id),
            id_over_w: mix(self.id_over_w, other.id_over_w),
            gm_over_gds: mix(self.gm_over_gds, other.gm_over_gds),
            cgg_over_w: mix(self.cgg_over_w, other.cgg_over_w),
            gmb_over_gm: mix(self.gmb_over_gm, other.gmb_over_gm),
        }
    }
}

/// The VGS sweep of one corner, temperature, length, VDS and VSB.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub corner: String,
    pub temp_c: f64,
    pub l_um: f64,
    pub vds: f64,
    pub vsb: f64,
    pub points: Vec<Point>,
}

impl Curve {
    /// The point where gm per width reaches `gm_over_w` (uS/um), interpolated
    /// between sweep points, or None past the end of the sweep.
    pub fn at_gm_over_w(&self, gm_over_w: f64) -> Option<Point> {
        self.crossing(gm_over_w, Point::gm_over_w)
    }

    /// The point where ID per width reaches `id_over_w` (uA/um).
    pub fn at_id_over_w(&self, id_over_w: f64) -> Option<Point> {
        self.crossing(id_over_w, |point| point.id_over_w)
    }

    /// The point at a VGS, interpolated.
    pub fn at_vgs(&self, vgs: f64) -> Option<Point> {
        self.crossing(vgs, |point| point.vgs)
    }

    /// The first rising crossing of a quantity, which grows with VGS over
    /// the sweep for every quantity that it is asked for.
    fn crossing(&self, target: f64, quantity: impl Fn(&Point) -> f64) -> Option<Point> {
        self.points.windows(2).find_map(|pair| {
            let (low, high) = (quantity(&pair[0]), quantity(&pair[1]));
            (low <= target && target <= high && high > low).then(|| pair[0].toward(&pair[1], (target - low) / (high - low)))
        })
    }
}

/// The gm/ID table of one device.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub curves: Vec<Curve>,
}

impl Table {
    pub fn read(path: &Path) -> Result<Table, Error> {
        let rows = rows(path, GMID_HEADER)?;
        let mut curves: Vec<Curve> = Vec::new();
        for (line, fields) in rows {
            let number = |index: usize| parse(path, line, &fields[index]);
            let (corner, temp_c, l_um, vds, vsb) = (fields[0].clone(), number(1)?, number(2)?, number(3)?, number(4)?);
            let point = Point {
                vgs: number(5)?,
                gm_over_id: number(6)?,
                id_over_w: number(7)?,
                gm_over_gds: number(8)?,
                cgg_over_w: number(9)?,
                gmb_over_gm: number(10)?,
            };
            match curves.last_mut() {
                Some(curve) if curve.corner == corner && curve.temp_c == temp_c && curve.l_um == l_um && curve.vds == vds && curve.vsb == vsb => {
                    if point.vgs <= curve.points.last().map_or(f64::MIN, |last| last.vgs) {
                        return Err(table_error(path, line, "VGS does not rise along its curve"));
                    }
                    curve.points.push(point);
                }
                _ => curves.push(Curve { corner, temp_c, l_um, vds, vsb, points: vec![point] }),
            }
        }
        Ok(Table { curves })
    }

    pub fn curve(&self, corner: &str, temp_c: f64, l_um: f64, vds: f64, vsb: f64) -> Result<&Curve, Error> {
        self.curves
            .iter()
            .find(|curve| curve.corner == corner && curve.temp_c == temp_c && near(curve.l_um, l_um) && near(curve.vds, vds) && near(curve.vsb, vsb))
            .ok_or_else(|| Error::Figure {
                figure: format!("the curve at {corner}, {temp_c} C, L = {l_um} um, VDS = {vds} V, VSB = {vsb} V"),
                reason: "the table holds no such sweep".into(),
            })
    }

    /// The point where gm per width reaches `gm_over_w` (uS/um) at a VDS and
    /// VSB between swept ones. Each of the four curves around the request is
    /// solved at that gm per width, and the four points are mixed bilinearly.
    pub fn point_at(&self, corner: &str, temp_c: f64, l_um: f64, vds: f64, vsb: f64, gm_over_w: f64) -> Result<Point, Error> {
        let figure = format!("the point at {corner}, {temp_c} C, L = {l_um} um, VDS = {vds} V, VSB = {vsb} V, gm/W = {gm_over_w} uS/um");
        self.mixed(corner, temp_c, l_um, vds, vsb, &figure, "that gm/W", |curve| curve.at_gm_over_w(gm_over_w))
    }

    /// The point where ID per width reaches `id_over_w` (uA/um), mixed as in
    /// `point_at`.
    pub fn point_at_id(&self, corner: &str, temp_c: f64, l_um: f64, vds: f64, vsb: f64, id_over_w: f64) -> Result<Point, Error> {
        let figure = format!("the point at {corner}, {temp_c} C, L = {l_um} um, VDS = {vds} V, VSB = {vsb} V, ID/W = {id_over_w} uA/um");
        self.mixed(corner, temp_c, l_um, vds, vsb, &figure, "that ID/W", |curve| curve.at_id_over_w(id_over_w))
    }

    fn mixed(&self, corner: &str, temp_c: f64, l_um: f64, vds: f64, vsb: f64, figure: &str, target: &str, solve: impl Fn(&Curve) -> Option<Point>) -> Result<Point, Error> {
        let error = |reason: String| Error::Figure { figure: figure.to_string(), reason };
        let sweeps: Vec<&Curve> = self.curves.iter().filter(|curve| curve.corner == corner && curve.temp_c == temp_c && near(curve.l_um, l_um)).collect();
        let neighbours = |name: &str, value: f64, swept: fn(&Curve) -> f64| -> Result<(f64, f64, f64), Error> {
            let mut values: Vec<f64> = sweeps.iter().map(|curve| swept(curve)).collect();
            values.sort_by(f64::total_cmp);
            values.dedup();
            let (Some(&first), Some(&last)) = (values.first(), values.last()) else {
                return Err(error("the table holds no such sweep".into()));
            };
            if !(first - 1e-9..=last + 1e-9).contains(&value) {
                return Err(error(format!("{name} lies outside the swept {first} to {last} V")));
            }
            let low = values.iter().rev().find(|&&swept| swept <= value + 1e-9).copied().unwrap_or(first);
            let high = values.iter().find(|&&swept| swept >= value - 1e-9).copied().unwrap_or(last);
            let share = if high > low { ((value - low) / (high - low)).clamp(0.0, 1.0) } else { 0.0 };
            Ok((low, high, share))
        };
        let (vds_low, vds_high, vds_share) = neighbours("VDS", vds, |curve| curve.vds)?;
        let (vsb_low, vsb_high, vsb_share) = neighbours("VSB", vsb, |curve| curve.vsb)?;

        // Four neighbouring sweeps
        let at = |vds: f64, vsb: f64| -> Result<Point, Error> {
            solve(self.curve(corner, temp_c, l_um, vds, vsb)?).ok_or_else(|| error(format!("the sweep at VDS = {vds} V, VSB = {vsb} V does not reach {target}")))
        };
        let low = at(vds_low, vsb_low)?.toward(&at(vds_low, vsb_high)?, vsb_share);
        let high = at(vds_high, vsb_low)?.toward(&at(vds_high, vsb_high)?, vsb_share);
        Ok(low.toward(&high, vds_share))
    }

    /// The lengths the table was swept at.
    pub fn lengths(&self) -> Vec<f64> {
        let mut lengths: Vec<f64> = self.curves.iter().map(|curve| curve.l_um).collect();
        lengths.sort_by(f64::total_cmp);
        lengths.dedup();
        lengths
    }
}

/// Pelgrom coefficients of one device, fitted over the measured areas.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pelgrom {
    /// mV um
    pub a_vt: f64,
    /// % um
    pub a_beta: f64,
}

impl Pelgrom {
    /// sigma of VT of one device in mV, and of beta in %.
    pub fn sigmas(&self, w_um: f64, l_um: f64) -> (f64, f64) {
        let root = (w_um * l_um).sqrt();
        (self.a_vt / root, self.a_beta / root)
    }
}

/// The fitted coefficients of a device from the mismatch table.
pub fn pelgrom(path: &Path, device: &str) -> Result<Pelgrom, Error> {
    let rows = rows(path, MISMATCH_HEADER)?;
    let (line, fields) = rows
        .iter()
        .find(|(_, fields)| fields[0] == device)
        .ok_or_else(|| table_error(path, 0, &format!("holds no row of {device}")))?;
    Ok(Pelgrom { a_vt: parse(path, *line, &fields[6])?, a_beta: parse(path, *line, &fields[7])? })
}

fn near(a: f64, b: f64) -> bool {
    (a - b).abs() < 1e-9
}

// READING
fn table_error(path: &Path, line: usize, reason: &str) -> Error {
    Error::Table { file: path.display().to_string(), line, reason: reason.into() }
}

fn parse(path: &Path, line: usize, field: &str) -> Result<f64, Error> {
    match field.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(table_error(path, line, &format!("{field:?} is not a finite number"))),
    }
}

/// The rows after the comment line and the header, each with its line number
/// and as many fields as the header.
fn rows(path: &Path, header: &str) -> Result<Vec<(usize, Vec<String>)>, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::unreadable(path, &e))?;
    let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line)).filter(|(_, line)| !line.starts_with('#'));
    match lines.next() {
        Some((_, line)) if line.trim() == header => {}
        Some((number, line)) => return Err(table_error(path, number, &format!("header {line:?} is not {header:?}"))),
        None => return Err(table_error(path, 0, "holds no header")),
    }
    let columns = header.split(',').count();
    let mut rows = Vec::new();
    for (number, line) in lines {
        let fields: Vec<String> = line.split(',').map(|field| field.trim().to_string()).collect();
        if fields.len() != columns {
            return Err(table_error(path, number, &format!("{line:?} has {} fields, not {columns}", fields.len())));
        }
        rows.push((number, fields));
    }
    if rows.is_empty() {
        return Err(table_error(path, 0, "holds no rows"));
    }
    Ok(rows)
}
