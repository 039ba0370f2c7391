#![allow(dead_code)]

use std::fmt;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Frequency of the floating-capacitance measurement.
pub const FREQUENCY_HZ: f64 = 1e6;
const RESULT: &str = "floating_pf";

#[derive(Debug, Clone, PartialEq)]
pub enum SimulateError {
    NoModels { path: String },
    NoSimulator { program: String, reason: String },
    Unwritable { path: String, reason: String },
    Failed { deck: String, status: String, output: String },
    Missing { deck: String, name: String },
    Unparsed { deck: String, line: String },
}

impl fmt::Display for SimulateError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            SimulateError::NoModels { path } => write!(f, "the kit's models are not at {path}"),
            SimulateError::NoSimulator { program, reason } => write!(f, "{program} did not start ({reason})"),
            SimulateError::Unwritable { path, reason } => write!(f, "{path} cannot be written ({reason})"),
            SimulateError::Failed { deck, status, output } => write!(f, "{deck} failed with {status}:\n{output}"),
            SimulateError::Missing { deck, name } => write!(f, "{deck} printed no {name}"),
            SimulateError::Unparsed { deck, line } => write!(f, "{deck} printed a value that is not a number: {line:?}"),
        }
    }
}

impl std::error::Error for SimulateError {}

/// The two ports a measurement drives. Every other port is held at ground.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drive<'a> {
    pub p: &'a str,
    pub n: &'a str,
}

/// Where ngspice runs and what it reads.
pub struct Bench<'a> {
    pub program: &'a str,
    /// The kit's folder, holding libs.tech/ngspice.
    pub kit: &'a Path,
    /// A folder of this run alone.
    pub folder: &'a Path,
}

impl Bench<'_> {
    fn models(&self) -> PathBuf {
        self.kit.join("libs.tech/ngspice/models/cornerCAP.lib")
    }

    /// Runs one .ac point at FREQUENCY_HZ at the typical corner and returns the
    /// floating capacitance in pF. P and N are driven with +0.5 V and -0.5 V, so
    /// the current into P over j 2 pi f is the capacitance between them.
    pub fn floating_pf(&self, netlist: &str, cell: &str, ports: &[String], drive: Drive) -> Result<f64, SimulateError> {
        let models = self.models();
        if !models.is_file() {
            return Err(SimulateError::NoModels { path: models.display().to_string() });
        }
        let spiceinit = self.kit.join("libs.tech/ngspice/.spiceinit");
        if !spiceinit.is_file() {
            return Err(SimulateError::NoModels { path: spiceinit.display().to_string() });
        }

        // DECK
        let deck_name = format!("{cell}_{}.sp", drive.p.to_lowercase());
        let mut deck = format!("* floating {} to {} of {cell} at {FREQUENCY_HZ} Hz\n", drive.p, drive.n);
        deck.push_str(&format!(".include {cell}.spice\n.lib {} cap_typ\n", models.display()));
        deck.push_str(&format!("X1 {} {cell}\n", ports.iter().map(|p| format!("n_{p}")).collect::<Vec<_>>().join(" ")));
        for port in ports {
            let source = if port == drive.p {
                "dc 0 ac 0.5"
            } else if port == drive.n {
                "dc 0 ac 0.5 180"
            } else {
                "dc 0"
            };
            deck.push_str(&format!("V{port} n_{port} 0 {source}\n"));
        }
        deck.push_str(&format!(
            ".control\nset num_threads=1\nac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}\nlet {RESULT} = imag(-i(v{})) / (2 * pi * {FREQUENCY_HZ}) * 1e12\nprint {RESULT}\n.endc\n.end\n",
            drive.p
        ));

        let write = |name: &str, text: &[u8]| {
            let path = self.folder.join(name);
            std::fs::write(&path, text).map_err(|e| SimulateError::Unwritable { path: path.display().to_string(), reason: e.to_string() })
        };
        std::fs::create_dir_all(self.folder)
            .map_err(|e| SimulateError::Unwritable { path: self.folder.display().to_string(), reason: e.to_string() })?;
        write(&format!("{cell}.spice"), netlist.as_bytes())?;
        write(&deck_name, deck.as_bytes())?;
        let init = std::fs::read(&spiceinit).map_err(|_| SimulateError::NoModels { path: spiceinit.display().to_string() })?;
        write(".spiceinit", &init)?;

        // RUN
        let output = Command::new(self.program)
            .arg("-b")
            .arg(&deck_name)
            .current_dir(self.folder)
            .env("PDK_ROOT", self.kit.parent().unwrap_or(Path::new("/")))
            .env("PDK", self.kit.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default())
            .output()
            .map_err(|e| SimulateError::NoSimulator { program: self.program.into(), reason: e.to_string() })?;
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        let deck_path = self.folder.join(&deck_name).display().to_string();
        if !output.status.success() || text.lines().any(|l| l.trim_start().starts_with("Error")) {
            return Err(SimulateError::Failed { deck: deck_path, status: output.status.to_string(), output: text });
        }
        value(&text, RESULT, &deck_path)
    }
}

/// The value of the one line `name = number` in ngspice's output.
pub fn value(output: &str, name: &str, deck: &str) -> Result<f64, SimulateError> {
    let prefix = format!("{name} = ");
    let line = output
        .lines()
        .find(|l| l.trim_start().starts_with(&prefix))
        .ok_or_else(|| SimulateError::Missing { deck: deck.into(), name: name.into() })?;
    let number = line.trim_start()[prefix.len()..].trim();
    match number.parse::<f64>() {
        Ok(v) if v.is_finite() => Ok(v),
        _ => Err(SimulateError::Unparsed { deck: deck.into(), line: line.into() }),
    }
}

/// Relative deviation of a reported figure from a measured one, refused
/// beyond `tolerance`.
pub fn agree(reported: f64, measured: f64, tolerance: f64) -> Result<f64, String> {
    if !(reported.is_finite() && measured.is_finite()) || measured == 0.0 {
        return Err(format!("reported {reported} against measured {measured} cannot be compared"));
    }
    let deviation = (reported - measured) / measured;
    if deviation.abs() > tolerance {
        return Err(format!(
            "reported {reported} is {:+.2} % from measured {measured}, beyond {:.1} %",
            deviation * 100.0,
            tolerance * 100.0
        ));
    }
    Ok(deviation)
}
