use std::path::{Path, PathBuf};
use std::process::ExitCode;

use piploom::{inductor, kinds, layout, output, Error};

const USAGE: &str = "usage: piploom layout|netlist|lef DESCRIPTION OUTPUT_FOLDER\n       piploom report DESCRIPTION\n       piploom study TABLE1 TABLE2 OUTPUT.md\n       piploom inductors TABLE1 FREQUENCY_HZ OUTPUT_FOLDER";

enum Failure {
    Usage,
    Refused(Error),
}

impl From<Error> for Failure {
    fn from(error: Error) -> Failure {
        Failure::Refused(error)
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(Failure::Usage) => {
            eprintln!("{USAGE}");
            ExitCode::FAILURE
        }
        Err(Failure::Refused(error)) => {
            eprintln!("{error}");
            ExitCode::FAILURE
        }
    }
}

fn run(arguments: &[String]) -> Result<(), Failure> {
    if let [command, table1, second, output] = arguments {
        if command == "study" {
            return Ok(study(table1, second, output)?);
        }
        if command == "inductors" {
            return Ok(inductors(table1, second, output)?);
        }
    }

    let (command, description_path) = match arguments {
        [command, path, ..] => (command.as_str(), Path::new(path)),
        _ => return Err(Failure::Usage),
    };
    let description = kinds::load(description_path)?;
    let name = description.name().to_string();

    if command == "report" {
        print!("{}", description.report(&description.layout()));
        return Ok(());
    }

    let folder = match arguments {
        [_, _, folder] => PathBuf::from(folder),
        _ => return Err(Failure::Usage),
    };
    match command {
        "layout" => {
            output::folder(&folder)?;
            layout::write_gds(&description.layout(), &folder.join(format!("{name}.gds")))?;
        }
        "lef" => {
            output::folder(&folder)?;
            layout::write_lef(&description.layout(), &folder.join(format!("{name}.lef")))?;
        }
        "netlist" => {
            output::folder(&folder)?;
            output::write(&folder.join(format!("{name}.spice")), description.netlist().as_bytes())?;
        }
        _ => return Err(Failure::Usage),
    }
    Ok(())
}

fn study(table1: &str, table2: &str, path: &str) -> Result<(), Error> {
    let entries = inductor::study::run(Path::new(table1), Path::new(table2))?;
    let command = format!("piploom study {table1} {table2} {path}");
    output::write(Path::new(path), inductor::study::markdown(&entries, &command).as_bytes())
}

/// Writes the lumped subcircuit of every Table 1 geometry, with Ls from the
/// Greenhouse sum and Rs at the given frequency.
fn inductors(table1: &str, frequency: &str, folder: &str) -> Result<(), Error> {
    let frequency: f64 = frequency.parse().map_err(|_| Error::value("FREQUENCY_HZ", frequency, "a frequency in Hz"))?;
    let geometries = inductor::study::read_table1(Path::new(table1))?;
    output::folder(Path::new(folder))?;
    for geometry in geometries {
        let name = format!("spiral_g{:02}", geometry.number);
        let refuse = |error: Error| Error::Table { file: table1.into(), line: 0, reason: format!("{name}: {error}") };
        let spiral = inductor::Spiral::top_metal2(geometry.s_um, geometry.w_um, geometry.dout_um, geometry.n).map_err(refuse)?;
        let ls = inductor::greenhouse::inductance(&spiral);
        let network = inductor::lumped::Lumped::new(ls, spiral.total_length(), geometry.w_um * 1e-6, geometry.dout_um * 1e-6, frequency)
            .map_err(refuse)?;
        output::write(&Path::new(folder).join(format!("{name}.spice")), network.subcircuit(&name).as_bytes())?;
    }
    Ok(())
}
