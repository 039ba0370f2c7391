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

// KEYWORDS
/// Dot commands without their dot, control words and reserved node and
/// function names of ngspice, none of which a subcircuit may take.
const KEYWORDS: &[&str] = &[
    "ac", "alter", "alterparam", "and", "control", "csparam", "dc", "disto", "else", "elseif", "end", "endc", "endif",
    "endl", "ends", "false", "four", "func", "global", "gnd", "hertz", "ic", "if", "include", "let", "lib", "meas",
    "measure", "model", "nodeset", "noise", "not", "op", "option", "options", "or", "param", "plot", "print", "probe",
    "pz", "save", "sens", "set", "subckt", "temp", "temper", "tf", "time", "title", "tran", "true", "while", "width",
];

pub fn is_keyword(name: &str) -> bool {
    KEYWORDS.contains(&name.to_ascii_lowercase().as_str())
}
