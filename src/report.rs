use crate::describe::CapDescription;
use crate::geometry::{Cell, Nm, Rect};
use crate::tech::{self, Layer};

pub mod res_array;

/// Figures of a drawn cell that signoff does not compute.
pub struct Figures {
    pub width_um: f64,
    pub height_um: f64,
    /// Gate area of the working devices, Activ under GatPoly, dummies left out.
    pub gate_area_um2: f64,
}

pub fn figures(cell: &Cell, dummy_gate_net: &str) -> Figures {
    let bbox = cell.bounding_box().unwrap_or(Rect::new(Nm(0), Nm(0), Nm(0), Nm(0)));
    let mut gate_area = 0.0;
    for poly in cell.shapes_on(Layer::GatPoly).filter(|s| s.net.as_deref() != Some(dummy_gate_net)) {
        for activ in cell.shapes_on(Layer::Activ) {
            if let Some(overlap) = intersection(&poly.rect, &activ.rect) {
                gate_area += overlap.area_um2();
            }
        }
    }
    Figures { width_um: bbox.width().um(), height_um: bbox.height().um(), gate_area_um2: gate_area }
}

fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    let left = a.left.max(b.left);
    let right = a.right.min(b.right);
    let bottom = a.bottom.max(b.bottom);
    let top = a.top.min(b.top);
    (left < right && bottom < top).then(|| Rect::new(left, bottom, right, top))
}

/// Floating capacitance between P and N of each capacitor of a cap array, in
/// pF, from the specification's area and perimeter capacitance of the MIM. Plate
/// parasitics to the shield are left to extraction.
pub struct Capacitances {
    pub c1_pf: f64,
    pub c2_pf: f64,
}

pub fn capacitances(description: &CapDescription) -> Capacitances {
    let (w, l) = (description.unit_w.um(), description.unit_l.um());
    let unit_ff = tech::MIM_AREA_CAPACITANCE * w * l + tech::MIM_PERIMETER_CAPACITANCE * 2.0 * (w + l);
    Capacitances {
        c1_pf: unit_ff * description.c1_units() as f64 / 1000.0,
        c2_pf: unit_ff * description.c2_units as f64 / 1000.0,
    }
}
