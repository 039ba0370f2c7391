use crate::geometry::Nm;
use crate::tech::Device;

/// A length as ngspice reads it, in um with the `u` suffix and no trailing zeros.
pub fn um(value: Nm) -> String {
    let text = format!("{:.3}", value.um());
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

/// The `.subckt` line of a cell with its ports in order.
pub fn header(text: &mut String, name: &str, ports: &[String]) {
    line(text, format!(".subckt {name} {}", ports.join(" ")));
}

pub fn line(text: &mut String, line: impl AsRef<str>) {
    text.push_str(line.as_ref());
    text.push('\n');
}

/// A kit MOS device with its fingers as `ng`, nets in the order D G S B.
pub fn mos(text: &mut String, name: &str, nets: [&str; 4], device: Device, w: Nm, l: Nm, fingers: u32) {
    let [drain, gate, source, body] = nets;
    line(text, format!("X{name} {drain} {gate} {source} {body} {} w={} l={} ng={fingers}", device.model(), um(w), um(l)));
}
