use super::{Spiral, RS_FREQUENCY};
use crate::netlist::{line, um};
use crate::tech;

/// The inductor as the kit's LVS deck extracts it, with the true sizes: d is
/// the inner dimension and nr_r the turns. Ls and Rs go to the model in
/// models/inductor2.spice.
fn device(spiral: &Spiral, frequency: f64) -> String {
    let network = spiral.network_at(frequency);
    format!(
        "XL1 LA LB {} inductor2 w={} s={} d={} nr_r={} ls={:.6e} rs={:.6e}",
        tech::BODY,
        um(spiral.w),
        um(spiral.s),
        um(spiral.din()),
        spiral.turns(),
        network.ls,
        network.rs
    )
}

pub fn write(spiral: &Spiral, text: &mut String) {
    line(text, device(spiral, RS_FREQUENCY));
}

/// The device with the oxide and substrate branches of the lumped network,
/// half at each terminal, Rs taken at a frequency.
pub fn write_extracted(spiral: &Spiral, text: &mut String, frequency: f64) {
    let network = spiral.network_at(frequency);
    line(text, device(spiral, frequency));
    for port in ["LA", "LB"] {
        let node = format!("sub_{}", port.to_lowercase());
        line(text, format!("Cox_{port} {port} {node} {:.6e}", network.cox / 2.0));
        line(text, format!("Csi_{port} {node} {} {:.6e}", tech::BODY, network.csi / 2.0));
        line(text, format!("Rsi_{port} {node} {} {:.6e}", tech::BODY, network.rsi * 2.0));
    }
}
