use super::{Spiral, RS_FREQUENCY};
use crate::inductor::study;
use crate::tech::Layer;
use crate::tiler::Cell;

/// Figures of the spiral: its sizes, the drawn TopMetal2 extent, Ls and the
/// lumped network.
pub fn lines(spiral: &Spiral, cell: &Cell) -> String {
    let network = spiral.network();
    let drawn = cell.shapes_on(Layer::TopMetal2).map(|shape| shape.rect).reduce(|a, b| a.union(&b));
    let dout_drawn = drawn.map_or(0.0, |extent| extent.width().um());
    let mut text = String::new();
    text += &format!("turns = {}\n", spiral.turns());
    text += &format!("w_um = {:.3}\ns_um = {:.3}\ndout_um = {:.3}\n", spiral.w.um(), spiral.s.um(), spiral.dout.um());
    text += &format!("dout_drawn_um = {dout_drawn:.3}\n");
    text += &format!("din_um = {:.3}\n", spiral.din().um());
    text += &format!("ls_nh = {:.4}\n", network.ls * 1e9);
    text += &format!("rs_ohm = {:.4}\n", network.rs);
    for model in study::MODELS {
        text += &format!("ls_{}_nh = {:.4}\n", model.name(), model.inductance(&spiral.model()) * 1e9);
    }
    text += &format!("rs_underpass_ohm = {:.4}\n", spiral.underpass_resistance(RS_FREQUENCY));
    text += &format!("cox_ff = {:.3}\ncsi_ff = {:.3}\nrsi_ohm = {:.3}\n", network.cox * 1e15, network.csi * 1e15, network.rsi);
    text
}
