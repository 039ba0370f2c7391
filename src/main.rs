use std::path::{Path, PathBuf};
use std::process::ExitCode;

use piploom::describe::{self, Description};
use piploom::{inductor, layout, netlist, report, tiler};

const USAGE: &str = "usage: piploom layout|netlist|lef DESCRIPTION OUTPUT_FOLDER\n       piploom report DESCRIPTION\n       piploom study TABLE1 TABLE2 OUTPUT.md\n       piploom inductors TABLE1 FREQUENCY_HZ OUTPUT_FOLDER";

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("{message}");
            ExitCode::FAILURE
        }
    }
}

fn run(arguments: &[String]) -> Result<(), String> {
    if let [command, table1, table2, output] = arguments {
        if command == "study" {
            return study(table1, table2, output);
        }
        if command == "inductors" {
            return inductors(table1, table2, output);
        }
    }

    let (command, description_path) = match arguments {
        [command, path, ..] => (command.as_str(), Path::new(path)),
        _ => return Err(USAGE.into()),
    };
    let description = describe::load(description_path).map_err(|e| e.to_string())?;
    let name = description.name().to_string();

    if command == "report" {
        let cell = tiler::tile(&description);
        let figures = report::figures(&cell, "B");
        println!("width_um = {:.3}", figures.width_um);
        println!("height_um = {:.3}", figures.height_um);
        match &description {
            Description::ResArray(d) => print!("{}", report::res_array::lines(d)),
            Description::Cap(cap) => {
                let values = report::capacitances(cap);
                println!("c1_pf = {:.4}", values.c1_pf);
                println!("c2_pf = {:.4}", values.c2_pf);
            }
            _ => println!("gate_area_um2 = {:.4}", figures.gate_area_um2),
        }
        return Ok(());
    }

    let folder = match arguments {
        [_, _, folder] => PathBuf::from(folder),
        _ => return Err(USAGE.into()),
    };
    std::fs::create_dir_all(&folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    match command {
        "layout" => layout::write_gds(&tiler::tile(&description), &folder.join(format!("{name}.gds"))),
        "lef" => layout::write_lef(&tiler::tile(&description), &folder.join(format!("{name}.lef"))),
        "netlist" => {
            let path = folder.join(format!("{name}.spice"));
            std::fs::write(&path, netlist::netlist(&description)).map_err(|e| format!("{}: {e}", path.display()))
        }
        _ => Err(USAGE.into()),
    }
}

fn study(table1: &str, table2: &str, output: &str) -> Result<(), String> {
    let entries = inductor::study::run(Path::new(table1), Path::new(table2)).map_err(|e| e.to_string())?;
    let command = format!("piploom study {table1} {table2} {output}");
    std::fs::write(output, inductor::study::markdown(&entries, &command)).map_err(|e| format!("{output}: {e}"))
}

/// One lumped subcircuit a Table 1 geometry, with Ls from the Greenhouse sum and
/// Rs at the given frequency.
fn inductors(table1: &str, frequency: &str, folder: &str) -> Result<(), String> {
    let frequency: f64 = frequency.parse().map_err(|_| format!("FREQUENCY_HZ = {frequency} is not a number"))?;
    let geometries = inductor::study::read_table1(Path::new(table1)).map_err(|e| e.to_string())?;
    std::fs::create_dir_all(folder).map_err(|e| format!("{folder}: {e}"))?;
    for geometry in geometries {
        let name = format!("spiral_g{:02}", geometry.number);
        let spiral = inductor::Spiral::top_metal2(geometry.s_um, geometry.w_um, geometry.dout_um, geometry.n)
            .map_err(|e| format!("{name}: {e}"))?;
        let ls = inductor::greenhouse::inductance(&spiral);
        let network = inductor::lumped::Lumped::new(ls, spiral.total_length(), geometry.w_um * 1e-6, geometry.dout_um * 1e-6, frequency)
            .map_err(|e| format!("{name}: {e}"))?;
        let path = Path::new(folder).join(format!("{name}.spice"));
        std::fs::write(&path, network.subcircuit(&name)).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    Ok(())
}
