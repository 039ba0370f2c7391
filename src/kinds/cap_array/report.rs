use super::CapArray;
use crate::tech;

/// Floating capacitance between P and N of each capacitor of a cap array, in
/// pF, from the specification's area and perimeter capacitance of the MIM.
/// Plate parasitics to the shield are left to extraction.
pub struct Capacitances {
    pub c1_pf: f64,
    pub c2_pf: f64,
}

pub fn capacitances(description: &CapArray) -> Capacitances {
    let (w, l) = (description.unit_w.um(), description.unit_l.um());
    let unit_ff = tech::MIM_AREA_CAPACITANCE * w * l + tech::MIM_PERIMETER_CAPACITANCE * 2.0 * (w + l);
    Capacitances {
        c1_pf: unit_ff * description.c1_units() as f64 / 1000.0,
        c2_pf: unit_ff * description.c2_units as f64 / 1000.0,
    }
}
