use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::error::ErrorKind;
use clap::{Parser, Subcommand};

use piploom::inductor::{self, lumped};
use piploom::geometry::Nm;
use piploom::kinds::spiral;
use piploom::{kinds, layout, output, sizing, Error};

#[derive(Parser)]
#[command(name = "piploom", version, about = "Writes the views of SG13G2 cells from their descriptions")]
struct Command {
    #[command(subcommand)]
    action: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Writes the GDS of each description into a folder
    Layout {
        #[arg(required = true, value_name = "DESCRIPTION")]
        descriptions: Vec<PathBuf>,
        #[arg(value_parser = folder_name)]
        folder: PathBuf,
    },
    /// Writes the LEF abstract of each description into a folder
    Lef {
        #[arg(required = true, value_name = "DESCRIPTION")]
        descriptions: Vec<PathBuf>,
        #[arg(value_parser = folder_name)]
        folder: PathBuf,
    },
    /// Writes the ngspice subcircuit of each description into a folder
    Netlist {
        #[arg(required = true, value_name = "DESCRIPTION")]
        descriptions: Vec<PathBuf>,
        #[arg(value_parser = folder_name)]
        folder: PathBuf,
    },
    /// Writes the own extracted netlist of each description into a folder
    Extracted {
        #[arg(required = true, value_name = "DESCRIPTION")]
        descriptions: Vec<PathBuf>,
        #[arg(value_parser = folder_name)]
        folder: PathBuf,
        /// Frequency at which Rs is taken
        #[arg(long, value_parser = frequency, default_value = "1e9")]
        rs_frequency: f64,
    },
    /// Finds the spiral of highest Q at a frequency for an inductance, and writes its description
    SpiralSearch {
        /// Target Ls in nH
        #[arg(allow_hyphen_values = true)]
        l_nh: f64,
        /// Frequency of use in Hz
        #[arg(value_parser = frequency, allow_hyphen_values = true)]
        freq_hz: f64,
        /// Largest outer size in um
        #[arg(allow_hyphen_values = true)]
        max_dout_um: f64,
        /// The description to write, named after the cell
        #[arg(value_parser = folder_name)]
        output: PathBuf,
    },
    /// Sizes the transconductor from the tables, prints its budgets and writes its leaf cells
    Size {
        /// Folder of gmid_nmos.csv, gmid_pmos.csv and mismatch.csv
        tables: PathBuf,
        /// Folder to write the leaf cells' descriptions into
        #[arg(value_parser = folder_name)]
        cells: PathBuf,
    },
    /// Prints the size and figures of one cell
    Report { description: PathBuf },
    /// Writes the Table 1 study of the inductor models
    Study {
        table1: PathBuf,
        table2: PathBuf,
        #[arg(value_parser = folder_name)]
        output: PathBuf,
    },
    /// Writes the lumped subcircuit of every Table 1 geometry into a folder
    Inductors {
        table1: PathBuf,
        #[arg(value_parser = frequency, allow_hyphen_values = true)]
        frequency_hz: f64,
        #[arg(value_parser = folder_name)]
        folder: PathBuf,
    },
}

#[derive(Clone, Copy)]
enum View {
    Gds,
    Lef,
    Spice,
    Extracted(f64),
}

fn main() -> ExitCode {
    // A file-size limit must fail a write, not kill the process, so that the
    // temporary file is removed and the error names the view.
    unsafe {
        libc::signal(libc::SIGXFSZ, libc::SIG_IGN);
    }

    // A refused value is one line, like the library's refusals. clap would
    // add a blank line and a pointer to --help.
    let command = match Command::try_parse() {
        Ok(command) => command,
        Err(error) if error.kind() == ErrorKind::ValueValidation => {
            eprintln!("{}", error.render().to_string().lines().next().unwrap_or_default());
            return ExitCode::from(2);
        }
        Err(error) => error.exit(),
    };
    let result = match command.action {
        Action::Layout { descriptions, folder } => views(&descriptions, &folder, View::Gds),
        Action::Lef { descriptions, folder } => views(&descriptions, &folder, View::Lef),
        Action::Netlist { descriptions, folder } => views(&descriptions, &folder, View::Spice),
        Action::Extracted { descriptions, folder, rs_frequency } => views(&descriptions, &folder, View::Extracted(rs_frequency)),
        Action::Report { description } => report(&description),
        Action::Size { tables, cells } => size(&tables, &cells),
        Action::SpiralSearch { l_nh, freq_hz, max_dout_um, output } => spiral_search(l_nh, freq_hz, max_dout_um, &output),
        Action::Study { table1, table2, output } => study(&table1, &table2, &output),
        Action::Inductors { table1, frequency_hz, folder } => inductors(&table1, frequency_hz, &folder),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("{error}");
            ExitCode::FAILURE
        }
    }
}

// ARGUMENTS
fn folder_name(text: &str) -> Result<PathBuf, String> {
    if text.trim().is_empty() {
        return Err("an output path cannot be empty".into());
    }
    Ok(PathBuf::from(text))
}

fn frequency(text: &str) -> Result<f64, String> {
    let value: f64 = text.parse().map_err(|_| format!("{text:?} is not a number of Hz"))?;
    if !value.is_finite() || value <= 0.0 {
        return Err(format!("{text} is not a positive finite frequency in Hz"));
    }
    if value > lumped::MAX_FREQUENCY {
        return Err(format!("{text} Hz is over {:e} Hz, a decade above the RF group's bands", lumped::MAX_FREQUENCY));
    }
    Ok(value)
}

// COMMANDS
/// Every description is read and every view made in memory before the folder
/// is made or a file written, so a refused run leaves the folder as it was.
fn views(paths: &[PathBuf], folder: &Path, view: View) -> Result<(), Error> {
    // A view of the layout refuses a block before its instances are looked up.
    let descriptions = kinds::read_library(paths)?;
    if let View::Gds | View::Lef = view {
        for (description, path) in descriptions.iter().zip(paths) {
            description.drawable().map_err(|error| error.in_file(path))?;
        }
    }
    let descriptions = kinds::resolve_blocks(descriptions, paths)?;

    let mut files = Vec::with_capacity(descriptions.len());
    for (description, path) in descriptions.iter().zip(paths) {
        let name = description.name();
        let file = match view {
            View::Gds => (folder.join(format!("{name}.gds")), layout::gds_bytes(&description.layout(), name)?),
            View::Lef => (folder.join(format!("{name}.lef")), layout::lef_bytes(&description.layout(), name)?),
            View::Spice => (folder.join(format!("{name}.spice")), description.netlist().into_bytes()),
            View::Extracted(frequency) => {
                let text = description.extracted(frequency).ok_or_else(|| {
                    Error::value("kind", name, "only a kind that Magic cannot extract, the spiral, has an extracted netlist of its own")
                        .in_file(path)
                })?;
                (folder.join(format!("{name}.spice")), text.into_bytes())
            }
        };
        files.push(file);
    }
    output::folder(folder)?;
    for (path, bytes) in files {
        output::write(&path, &bytes)?;
    }
    Ok(())
}

fn spiral_search(l_nh: f64, frequency: f64, max_dout_um: f64, path: &Path) -> Result<(), Error> {
    let stem = path.file_stem().map(|stem| stem.to_string_lossy().to_string()).unwrap_or_default();
    let name = kinds::common::name(stem).map_err(|error| error.in_file(path))?;
    if !max_dout_um.is_finite() {
        return Err(Error::value("MAX_DOUT_UM", max_dout_um, "not a finite number"));
    }
    let outcome = spiral::search::search(&name, l_nh * 1e-9, frequency, Nm::from_um(max_dout_um))?;
    let command = format!("piploom spiral-search {l_nh} {frequency:e} {max_dout_um} {}", path.display());
    let text = spiral::search::description(&outcome, &command);
    kinds::parse(&text).map_err(|error| error.in_file(path))?;
    println!("{}", text.lines().next().unwrap_or_default().trim_start_matches("# "));
    output::write(path, text.as_bytes())
}

fn size(tables: &Path, folder: &Path) -> Result<(), Error> {
    let budgets = sizing::Budgets::plan();
    let data = sizing::Data::read(tables)?;
    let sized = sizing::size(&data, &budgets)?;
    let command = format!("piploom size {} {}", tables.display(), folder.display());
    let mut files = Vec::new();
    for (name, text) in sizing::descriptions(&sized, &command) {
        kinds::parse(&text).map_err(|error| error.in_file(&folder.join(format!("{name}.toml"))))?;
        files.push((folder.join(format!("{name}.toml")), text));
    }
    println!(
        "pair {:.2} um by {:.2} um a side, tails {:.2} um by {:.2} um, loads {:.2} um by {:.2} um, Rdeg {:.0} ohm, switches {:.2} um by {:.2} um, mirror unit {:.2} um by {:.2} um, VTUNE at tt {:.3} V",
        sized.pair.w_um, sized.pair.l_um, sized.tail.w_um, sized.tail.l_um, sized.load.w_um, sized.load.l_um, sized.rdeg,
        sized.switch.w_um, sized.switch.l_um, sized.mirror_unit.w_um, sized.mirror_unit.l_um, sized.vtune_tt
    );
    if !sized.skipped.is_empty() {
        println!("corners the tables do not hold, not computed: {}", sized.skipped.join(", "));
    }
    print!("{}", sizing::table(&sized, &budgets));
    output::folder(folder)?;
    for (path, text) in files {
        output::write(&path, text.as_bytes())?;
    }
    Ok(())
}

fn report(path: &Path) -> Result<(), Error> {
    let description = kinds::load(path)?;
    description.drawable().map_err(|error| error.in_file(path))?;
    print!("{}", description.report(&description.layout())?);
    Ok(())
}

fn study(table1: &Path, table2: &Path, path: &Path) -> Result<(), Error> {
    for input in [table1, table2] {
        if same_file(input, path) {
            let rule = format!("the study would overwrite its input {}", input.display());
            return Err(Error::value("OUTPUT", path.display(), rule));
        }
    }
    let entries = inductor::study::run(table1, table2)?;
    let command = format!("piploom study {} {} {}", table1.display(), table2.display(), path.display());
    let text = inductor::study::markdown(&entries, &command);
    output::write(path, text.as_bytes())
}

/// Whether an output path names an existing input, through links and `..`.
fn same_file(input: &Path, output: &Path) -> bool {
    let resolved = |path: &Path| -> Option<PathBuf> {
        if let Ok(path) = path.canonicalize() {
            return Some(path);
        }
        let parent = match path.parent() {
            Some(parent) if !parent.as_os_str().is_empty() => parent.canonicalize().ok()?,
            _ => std::env::current_dir().ok()?,
        };
        Some(parent.join(path.file_name()?))
    };
    match (resolved(input), resolved(output)) {
        (Some(input), Some(output)) => input == output,
        _ => false,
    }
}

/// Writes the lumped subcircuit of every Table 1 geometry, with Ls from the
/// Greenhouse sum and Rs at the given frequency.
fn inductors(table1: &Path, frequency: f64, folder: &Path) -> Result<(), Error> {
    let geometries = inductor::study::read_table1(table1)?;
    let mut files = Vec::with_capacity(geometries.len());
    for geometry in geometries {
        let name = format!("spiral_g{:02}", geometry.number);
        let refuse = |error: Error| Error::Table { file: table1.display().to_string(), line: 0, reason: format!("{name}: {error}") };
        let spiral = inductor::Spiral::top_metal2(geometry.s_um, geometry.w_um, geometry.dout_um, geometry.n).map_err(refuse)?;
        let ls = inductor::greenhouse::inductance(&spiral);
        let network = lumped::Lumped::new(ls, spiral.total_length(), geometry.w_um * 1e-6, geometry.dout_um * 1e-6, frequency)
            .map_err(refuse)?;
        files.push((folder.join(format!("{name}.spice")), network.subcircuit(&name)));
    }
    output::folder(folder)?;
    for (path, text) in files {
        output::write(&path, text.as_bytes())?;
    }
    Ok(())
}
