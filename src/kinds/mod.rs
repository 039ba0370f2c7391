use std::path::{Path, PathBuf};

use crate::tech::{CELL_MAX_SIDE, KIT};
use crate::tiler::Cell;
use crate::Error;

pub mod common;

/// One kind of cell. Its layout and netlist walks are separate modules of its
/// folder that never import each other; both read the description and the
/// port list.
pub trait Kind: Sized {
    /// Builds the description from a description's keys, less `kind` and `kit`.
    fn parse(table: toml::Table) -> Result<Self, Error>;
    fn name(&self) -> &str;
    /// The subcircuit's ports in order.
    fn ports(&self) -> Vec<String>;
    /// The tiler's walk: every shape of the cell.
    fn layout(&self) -> Cell;
    /// The netlister's walk: the subcircuit's device lines after the header.
    fn netlist(&self, text: &mut String);
    /// The report lines that follow the cell's size, each `name = number`.
    fn report(&self, cell: &Cell) -> String;
    /// The kind's own extracted netlist after the header, for a device that
    /// Magic cannot extract, with frequency-dependent parts taken at a
    /// frequency. Returns whether the kind has one.
    fn extracted(&self, _text: &mut String, _frequency: f64) -> bool {
        false
    }

    /// Refuses a cell whose kind has no layout walk yet.
    fn drawable(&self) -> Result<(), Error> {
        Ok(())
    }
}

// REGISTRY
macro_rules! registry {
    ($($kind:literal => $variant:ident($folder:ident::$description:ident),)*) => {
        $(pub mod $folder;)*

        /// The kinds a description may name.
        pub const KINDS: &[&str] = &[$($kind),*];

        #[derive(Debug, Clone, PartialEq)]
        pub enum Description {
            $($variant($folder::$description),)*
        }

        fn parse_kind(kind: &str, table: toml::Table) -> Option<Result<Description, Error>> {
            match kind {
                $($kind => Some(<$folder::$description as Kind>::parse(table).map(Description::$variant)),)*
                _ => None,
            }
        }

        macro_rules! each {
            ($self:expr, $cell:ident => $body:expr) => {
                match $self {
                    $(Description::$variant($cell) => $body,)*
                }
            };
        }
    };
}

registry! {
    "mos" => Mos(mos::Mos),
    "diff_pair" => DiffPair(diff_pair::DiffPair),
    "cascode_mirror" => CascodeMirror(cascode_mirror::CascodeMirror),
    "res_array" => ResArray(res_array::ResArray),
    "cap_array" => CapArray(cap_array::CapArray),
    "spiral" => Spiral(spiral::Spiral),
    "block" => Block(block::Block),
}

impl Description {
    pub fn name(&self) -> &str {
        each!(self, description => description.name())
    }

    pub fn ports(&self) -> Vec<String> {
        each!(self, description => description.ports())
    }

    /// Refuses a cell whose layout the tiler cannot draw yet, before a view
    /// that needs the layout asks for it.
    pub fn drawable(&self) -> Result<(), Error> {
        each!(self, description => description.drawable())
    }

    /// Every shape of the cell, moved so that its bounding box starts at the
    /// origin. Panics on a cell that `drawable` refuses.
    pub fn layout(&self) -> Cell {
        let mut cell = each!(self, description => description.layout());
        cell.normalise();
        cell
    }

    /// The ngspice subcircuit, worked out from the description alone, never
    /// from the tiler's shapes, so that LVS compares two separate walks.
    pub fn netlist(&self) -> String {
        let mut text = String::new();
        crate::netlist::header(&mut text, self.name(), &self.ports());
        each!(self, description => description.netlist(&mut text));
        text.push_str(".ends\n");
        text
    }

    /// The kind's own extracted netlist, where it has one.
    pub fn extracted(&self, frequency: f64) -> Option<String> {
        let mut text = String::new();
        crate::netlist::header(&mut text, self.name(), &self.ports());
        let given = each!(self, description => description.extracted(&mut text, frequency));
        text.push_str(".ends\n");
        given.then_some(text)
    }

    /// What signoff does not compute: the cell's width and height, then the
    /// kind's own figures. A figure that is neither a finite number nor the
    /// name of a port fails the report.
    pub fn report(&self, cell: &Cell) -> Result<String, Error> {
        let (width, height) = cell.bounding_box().map_or((0.0, 0.0), |bbox| (bbox.width().um(), bbox.height().um()));
        let mut text = format!("width_um = {width:.3}\nheight_um = {height:.3}\n");
        text.push_str(&each!(self, description => description.report(cell)));
        check_figures(self.name(), &text)?;
        Ok(text)
    }

    /// Refuses a cell wider or taller than the largest cell. A cell without a
    /// layout has no size to judge yet.
    fn fits(&self) -> Result<(), Error> {
        if self.drawable().is_err() {
            return Ok(());
        }
        let bbox = match self.layout().bounding_box() {
            Some(bbox) => bbox,
            None => return Ok(()),
        };
        let (width, height) = (bbox.width(), bbox.height());
        if width > CELL_MAX_SIDE || height > CELL_MAX_SIDE {
            return Err(Error::Size { file: String::new(), width: width.um(), height: height.um(), maximum: CELL_MAX_SIDE.um() });
        }
        Ok(())
    }
}

/// Fails on a report line that is not `figure = value`, or whose value is
/// neither a finite number nor the name of a port.
pub fn check_figures(cell: &str, text: &str) -> Result<(), Error> {
    for line in text.lines() {
        let (figure, value) = line.split_once(" = ").unwrap_or((line, ""));
        let finite = match value.parse::<f64>() {
            Ok(number) => number.is_finite(),
            Err(_) => common::is_port_name(value),
        };
        if !finite {
            let figure = format!("{figure} of {cell}");
            return Err(Error::Figure { figure, reason: format!("it came out as {value:?}, not a finite number") });
        }
    }
    Ok(())
}

// LOADING
pub fn load(path: &Path) -> Result<Description, Error> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::unreadable(path, &e))?;
    parse(&text).map_err(|e| e.in_file(path))
}

pub fn parse(text: &str) -> Result<Description, Error> {
    let mut table: toml::Table = toml::from_str(text).map_err(|e| {
        let reason = match e.span() {
            Some(span) => {
                let line = text.bytes().take(span.start).filter(|byte| *byte == b'\n').count() + 1;
                format!("{} at line {line}", e.message().trim().replace('\n', " "))
            }
            None => e.message().trim().replace('\n', " "),
        };
        Error::Garbled { file: String::new(), reason }
    })?;

    let kinds = KINDS.join(", ");
    let kind = match table.remove("kind") {
        Some(toml::Value::String(kind)) => kind,
        Some(other) => return Err(Error::UnknownKind { file: String::new(), value: other.to_string(), kinds }),
        None => {
            let rule = format!("every description names its kind, one of {kinds}");
            return Err(Error::Missing { file: String::new(), key: "kind".into(), rule });
        }
    };
    match table.remove("kit") {
        None => {}
        Some(toml::Value::String(kit)) if kit == KIT => {}
        Some(other) => return Err(Error::value("kit", other, format!("the only kit is {KIT}"))),
    }
    let description = parse_kind(&kind, table)
        .unwrap_or_else(|| Err(Error::UnknownKind { file: String::new(), value: format!("\"{kind}\""), kinds }))?;
    description.fits()?;
    Ok(description)
}

/// The descriptions of a library, each read from a file named after its cell,
/// so that two descriptions can never write one cell's files, with every
/// block resolved against the others.
pub fn load_library(paths: &[PathBuf]) -> Result<Vec<Description>, Error> {
    resolve_blocks(read_library(paths)?, paths)
}

/// The descriptions of a library, each parsed alone, with its blocks not yet
/// resolved.
pub fn read_library(paths: &[PathBuf]) -> Result<Vec<Description>, Error> {
    let mut descriptions: Vec<(Description, &PathBuf)> = Vec::new();
    for path in paths {
        let description = load(path)?;
        let stem = path.file_stem().map(|stem| stem.to_string_lossy().to_string()).unwrap_or_default();
        let shown = format!("\"{}\"", description.name());
        if stem != description.name() {
            let rule = format!("a description's file is named after its cell, so {stem}.toml holds name = \"{stem}\"");
            return Err(Error::value("name", shown, rule).in_file(path));
        }
        if let Some((_, first)) = descriptions.iter().find(|(other, _)| other.name() == description.name()) {
            let rule = format!("{} already describes this cell", first.display());
            return Err(Error::value("name", shown, rule).in_file(path));
        }
        descriptions.push((description, path));
    }
    Ok(descriptions.into_iter().map(|(description, _)| description).collect())
}

/// Checks each block of a library against the other descriptions, which
/// were read from the paths in the same order, and gives each instance the
/// ports of its cell.
pub fn resolve_blocks(mut descriptions: Vec<Description>, paths: &[PathBuf]) -> Result<Vec<Description>, Error> {
    for (index, path) in paths.iter().enumerate() {
        if let Description::Block(block) = &descriptions[index] {
            let resolved = block.resolve(&descriptions).map_err(|error| error.in_file(path))?;
            descriptions[index] = Description::Block(resolved);
        }
    }
    Ok(descriptions)
}
