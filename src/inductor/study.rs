use std::path::Path;

use super::{asgaran, greenhouse, jenei, mohan, Spiral, Terms};
use crate::error::number;
use crate::{tech, Error};

/// Widest deviation of a closed form from our Greenhouse sum.
pub const BAND: f64 = 0.15;

/// Geometries held to the band. The paper's own comparison excludes 7 and 12 to 15.
pub const GATED: [u32; 10] = [1, 2, 3, 4, 5, 6, 8, 9, 10, 11];

pub const GEOMETRIES: u32 = 15;

const TABLE1_HEADER: &str = "inductor,s_um,w_um,dout_um,n";
const TABLE2_HEADER: &str = "inductor,mohan_wheeler_nh,mohan_sheet_nh,jenei_nh,asgaran_nh,simulator_nh";
const ROW_PREFIX: &str = "study:inductor:";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Model {
    MohanWheeler,
    MohanSheet,
    Jenei,
    Asgaran,
}

pub const MODELS: [Model; 4] = [Model::MohanWheeler, Model::MohanSheet, Model::Jenei, Model::Asgaran];

impl Model {
    pub fn name(self) -> &'static str {
        match self {
            Model::MohanWheeler => "mohan_wheeler",
            Model::MohanSheet => "mohan_sheet",
            Model::Jenei => "jenei",
            Model::Asgaran => "asgaran",
        }
    }

    fn equations(self) -> &'static str {
        match self {
            Model::MohanWheeler => "Mohan, modified Wheeler (eq. 4)",
            Model::MohanSheet => "Mohan, current sheet (eq. 5)",
            Model::Jenei => "Jenei (eqs. 6 to 8, eq. 7 with mu0)",
            Model::Asgaran => "Asgaran (eqs. 9, 10 and eq. 11 re-derived)",
        }
    }

    pub fn inductance(self, spiral: &Spiral) -> f64 {
        match self {
            Model::MohanWheeler => mohan::wheeler(spiral),
            Model::MohanSheet => mohan::current_sheet(spiral),
            Model::Jenei => jenei::inductance(spiral),
            Model::Asgaran => asgaran::inductance(spiral),
        }
    }
}

/// One row of Table 1, lengths in um.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Geometry {
    pub number: u32,
    pub s_um: f64,
    pub w_um: f64,
    pub dout_um: f64,
    pub n: f64,
}

/// One row of Table 2 in nH, in the order of `MODELS`, then the simulator.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PaperValues {
    pub number: u32,
    pub models_nh: [f64; 4],
    pub simulator_nh: f64,
}

// FIXTURES
/// The rows of a numbered table, each with its inductor, its line and its
/// values after the first column.
fn numbered_rows(path: &Path, header: &str) -> Result<Vec<(u32, usize, Vec<f64>)>, Error> {
    let shown = path.display().to_string();
    let failure = |line: usize, reason: String| Error::Table { file: shown.clone(), line, reason };
    let text = std::fs::read_to_string(path).map_err(|e| Error::unreadable(path, &e))?;

    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty() && !line.starts_with('#'));
    match lines.next() {
        Some((_, line)) if line.trim() == header => {}
        Some((index, line)) => return Err(failure(index + 1, format!("header {line:?} is not {header:?}"))),
        None => return Err(failure(0, "holds no header and no rows".into())),
    }

    let columns = header.split(',').count();
    let mut rows = Vec::new();
    for (index, line) in lines {
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != columns {
            return Err(failure(index + 1, format!("{line:?} has {} fields, not {columns}", fields.len())));
        }
        let expected = rows.len() as u32 + 1;
        if fields[0] != expected.to_string() {
            return Err(failure(index + 1, format!("{line:?} is not inductor {expected}")));
        }
        let mut values = Vec::with_capacity(columns - 1);
        for field in &fields[1..] {
            match field.parse::<f64>() {
                Ok(value) if value.is_finite() => values.push(value),
                Ok(_) => return Err(failure(index + 1, format!("{field:?} in {line:?} is not a finite number"))),
                Err(_) => return Err(failure(index + 1, format!("{field:?} in {line:?} is not a number"))),
            }
        }
        rows.push((expected, index + 1, values));
    }
    if rows.len() != GEOMETRIES as usize {
        return Err(failure(0, format!("holds {} inductors, not {GEOMETRIES}", rows.len())));
    }
    Ok(rows)
}

/// Table 1, each length held between the drawing grid and the largest cell
/// before any model sees it. The grid is no spacing rule, so geometry 8
/// (s = 1.5 um, under TM2.b) stays a model-only row.
pub fn read_table1(path: &Path) -> Result<Vec<Geometry>, Error> {
    let grid = tech::GRID.um();
    let largest = tech::CELL_MAX_SIDE.um();
    let mut geometries = Vec::new();
    for (inductor, line, v) in numbered_rows(path, TABLE1_HEADER)? {
        for (column, value) in [("s_um", v[0]), ("w_um", v[1]), ("dout_um", v[2])] {
            let rule = if value < grid {
                format!("under the kit's drawing grid (minimum {grid} um, \"SG13G2 Open Source Layout Rules\", section 3.1)")
            } else if value > largest {
                format!("over the largest cell of {largest} um a side")
            } else {
                continue;
            };
            let reason = format!("inductor {inductor}, {column} = {} is {rule}", number(value));
            return Err(Error::Table { file: path.display().to_string(), line, reason });
        }
        geometries.push(Geometry { number: inductor, s_um: v[0], w_um: v[1], dout_um: v[2], n: v[3] });
    }
    Ok(geometries)
}

pub fn read_table2(path: &Path) -> Result<Vec<PaperValues>, Error> {
    Ok(numbered_rows(path, TABLE2_HEADER)?
        .into_iter()
        .map(|(number, _, v)| PaperValues { number, models_nh: [v[0], v[1], v[2], v[3]], simulator_nh: v[4] })
        .collect())
}

// COMPARISON
/// Signed deviation of a value from the reference, as a fraction.
pub fn deviation(value: f64, reference: f64) -> f64 {
    (value - reference) / reference
}

pub fn is_miss(deviation: f64) -> bool {
    deviation.abs() > BAND
}

pub fn is_gated(number: u32) -> bool {
    GATED.contains(&number)
}

// STUDY
pub struct Entry {
    pub geometry: Geometry,
    pub paper: PaperValues,
    pub greenhouse: Terms,
    pub models: [f64; 4],
    pub asgaran: Terms,
}

impl Entry {
    pub fn deviation(&self, model: usize) -> f64 {
        deviation(self.models[model], self.greenhouse.total())
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub model: Model,
    pub number: u32,
    pub deviation: f64,
}

impl Miss {
    pub fn key(&self) -> String {
        format!("{ROW_PREFIX}{}:g{:02}", self.model.name(), self.number)
    }

    pub fn figure(&self) -> String {
        let side = if self.deviation > 0.0 { "over" } else { "under" };
        format!("{:.1} % {side} the Greenhouse sum (limit {:.0} %)", self.deviation.abs() * 100.0, BAND * 100.0)
    }

    pub fn row(&self) -> String {
        format!("{:<38}{}", self.key(), self.figure())
    }
}

pub fn run(table1: &Path, table2: &Path) -> Result<Vec<Entry>, Error> {
    let geometries = read_table1(table1)?;
    let papers = read_table2(table2)?;
    let mut entries = Vec::new();
    for (geometry, paper) in geometries.into_iter().zip(papers) {
        let spiral = Spiral::top_metal2(geometry.s_um, geometry.w_um, geometry.dout_um, geometry.n).map_err(|e| {
            Error::Table { file: table1.display().to_string(), line: 0, reason: format!("inductor {}: {e}", geometry.number) }
        })?;
        let entry = Entry {
            geometry,
            paper,
            greenhouse: greenhouse::sums(&spiral),
            models: MODELS.map(|model| model.inductance(&spiral)),
            asgaran: asgaran::terms(&spiral),
        };
        finite(&entry)?;
        entries.push(entry);
    }
    Ok(entries)
}

/// Refuses an entry with a figure that is not a finite number, naming it.
fn finite(entry: &Entry) -> Result<(), Error> {
    let mut figures = vec![("Greenhouse sum".to_string(), entry.greenhouse.total())];
    figures.extend(MODELS.iter().zip(entry.models).map(|(model, value)| (model.name().to_string(), value)));
    let terms = entry.asgaran;
    figures.extend([("Asgaran self term", terms.self_term), ("Asgaran positive term", terms.positive), ("Asgaran negative term", terms.negative)].map(|(name, value)| (name.to_string(), value)));
    match figures.into_iter().find(|(_, value)| !value.is_finite()) {
        Some((name, value)) => Err(Error::Figure {
            figure: format!("{name} of inductor {}", entry.geometry.number),
            reason: format!("it came out as {value}, not a finite number"),
        }),
        None => Ok(()),
    }
}

/// Closed forms outside the band on the gated geometries.
pub fn misses(entries: &[Entry]) -> Vec<Miss> {
    let mut misses = Vec::new();
    for model in 0..MODELS.len() {
        for entry in entries.iter().filter(|entry| is_gated(entry.geometry.number)) {
            if is_miss(entry.deviation(model)) {
                misses.push(Miss { model: MODELS[model], number: entry.geometry.number, deviation: entry.deviation(model) });
            }
        }
    }
    misses
}

// PENDING
/// Disagreements between the study rows of a pending list and the computed
/// misses, in both directions and on the figure.
pub fn disagreements(pending: &str, misses: &[Miss]) -> Vec<String> {
    let listed: Vec<(&str, &str)> = pending
        .lines()
        .map(str::trim)
        .filter(|line| line.starts_with(ROW_PREFIX) && !line.starts_with(&format!("{ROW_PREFIX}*")))
        .map(|line| line.split_once(char::is_whitespace).map_or((line, ""), |(key, rest)| (key, rest.trim())))
        .collect();

    let mut problems = Vec::new();
    for (key, figure) in &listed {
        match misses.iter().find(|miss| miss.key() == *key) {
            None => problems.push(format!("{key} is listed but is no longer a miss")),
            Some(miss) if miss.figure() != *figure => {
                problems.push(format!("{key} is listed with {figure:?}, the study finds {:?}", miss.figure()))
            }
            Some(_) => {}
        }
    }
    for miss in misses {
        if !listed.iter().any(|(key, _)| *key == miss.key()) {
            problems.push(format!("{} is a miss that is not listed ({})", miss.key(), miss.figure()));
        }
    }
    problems
}

// REPORT
fn nh(henries: f64) -> String {
    format!("{:.3}", henries * 1e9)
}

fn percent(fraction: f64) -> String {
    format!("{:+.1} %", fraction * 100.0)
}

pub fn markdown(entries: &[Entry], command: &str) -> String {
    let mut out = String::new();
    out.push_str("# Inductor study\n\n");
    out.push_str(&format!("Written by `{command}` (`make study`). Do not edit by hand.\n\n"));
    out.push_str(
        "We run the fifteen geometries of Table 1 of \"Comparison of Models for Integrated Inductors in CMOS Technology\" \
through every model on TopMetal2 of SG13G2. Our Greenhouse sum is the reference. Each closed form should land within \
15 % of it on geometries 1 to 6 and 8 to 11. The paper's Table 2 values come from a 0.35 um process and a commercial \
kit, so they are printed beside ours and never gated. Beside the Greenhouse sum stands the paper's simulator column. \
The models and their corrections are described in `doc/inductor_models.md`. \
Every geometry but 8 is also drawn, as the cells `spiral_g01` to `spiral_g15`. Geometry 8 has s = 1.5 um, under TM2.b \
(2.0 um), so the description check refuses it and it stays a model-only row.\n\n",
    );

    // GEOMETRIES
    for entry in entries {
        let g = &entry.geometry;
        let gated = if is_gated(g.number) { "gated" } else { "not gated" };
        out.push_str(&format!(
            "## Geometry {}\n\ns = {} um, w = {} um, dout = {} um, n = {} ({gated}).\n\n",
            g.number, g.s_um, g.w_um, g.dout_um, g.n
        ));
        out.push_str("| model | ours (nH) | from Greenhouse | paper (nH) |\n|---|---|---|---|\n");
        out.push_str(&format!(
            "| Greenhouse (eqs. 1 to 3) | {} | reference | {} (simulator) |\n",
            nh(entry.greenhouse.total()),
            entry.paper.simulator_nh
        ));
        for (index, model) in MODELS.iter().enumerate() {
            out.push_str(&format!(
                "| {} | {} | {} | {} |\n",
                model.equations(),
                nh(entry.models[index]),
                percent(entry.deviation(index)),
                entry.paper.models_nh[index]
            ));
        }
        out.push('\n');
    }

    // ASGARAN TERMS
    out.push_str("## Asgaran term by term\n\n");
    out.push_str("Each Asgaran term beside the Greenhouse sum it stands for, in nH. The negative terms are magnitudes.\n\n");
    out.push_str("| geometry | Greenhouse self | eq. 9 | Greenhouse negative | eq. 10 | Greenhouse positive | eq. 11 re-derived |\n");
    out.push_str("|---|---|---|---|---|---|---|\n");
    for entry in entries {
        let (gh, terms) = (&entry.greenhouse, &entry.asgaran);
        out.push_str(&format!(
            "| {} | {} | {} ({}) | {} | {} ({}) | {} | {} ({}) |\n",
            entry.geometry.number,
            nh(gh.self_term),
            nh(terms.self_term),
            percent(deviation(terms.self_term, gh.self_term)),
            nh(gh.negative),
            nh(terms.negative),
            percent(deviation(terms.negative, gh.negative)),
            nh(gh.positive),
            nh(terms.positive),
            percent(deviation(terms.positive, gh.positive)),
        ));
    }
    out.push('\n');

    // MISSES
    out.push_str("## Misses\n\n");
    let misses = misses(entries);
    if misses.is_empty() {
        out.push_str("Every closed form lands within the band on every gated geometry.\n");
    } else {
        out.push_str("These rows are listed in `signoff/pending`, and `tests/inductor_study.rs` holds that list to them.\n\n```\n");
        for miss in &misses {
            out.push_str(&miss.row());
            out.push('\n');
        }
        out.push_str("```\n");
    }
    out
}

// TESTS
#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn just_inside_and_just_outside_the_band() {
        assert!(!is_miss(deviation(114.9, 100.0)));
        assert!(is_miss(deviation(115.1, 100.0)));
        assert!(!is_miss(deviation(85.1, 100.0)));
        assert!(is_miss(deviation(84.9, 100.0)));
    }

    #[test]
    fn deviation_keeps_its_sense() {
        assert!((deviation(120.0, 100.0) - 0.2).abs() < 1e-12);
        assert!((deviation(100.0, 120.0) + 1.0 / 6.0).abs() < 1e-12);
    }

    #[test]
    fn gated_geometries_leave_out_7_and_12_to_15() {
        let ungated: Vec<u32> = (1..=GEOMETRIES).filter(|n| !is_gated(*n)).collect();
        assert_eq!(ungated, [7, 12, 13, 14, 15]);
    }

    fn miss(model: Model, number: u32, deviation: f64) -> Miss {
        Miss { model, number, deviation }
    }

    #[test]
    fn row_reads_as_the_pending_form() {
        assert_eq!(
            miss(Model::Jenei, 7, 0.2344).row(),
            "study:inductor:jenei:g07              23.4 % over the Greenhouse sum (limit 15 %)"
        );
        assert_eq!(miss(Model::MohanSheet, 11, -0.162).figure(), "16.2 % under the Greenhouse sum (limit 15 %)");
    }

    #[test]
    fn listed_row_that_is_no_longer_a_miss_fails() {
        let pending = "study:inductor:*   pattern\nstudy:inductor:jenei:g02   16.0 % over the Greenhouse sum (limit 15 %)\n";
        let problems = disagreements(pending, &[]);
        assert_eq!(problems, ["study:inductor:jenei:g02 is listed but is no longer a miss"]);
    }

    #[test]
    fn miss_that_is_not_listed_fails() {
        let problems = disagreements("study:inductor:*   pattern\n", &[miss(Model::Asgaran, 3, 0.16)]);
        assert_eq!(problems.len(), 1);
        assert!(problems[0].starts_with("study:inductor:asgaran:g03 is a miss that is not listed"), "{problems:?}");
    }

    #[test]
    fn listed_figure_must_match() {
        let pending = "study:inductor:asgaran:g03   15.9 % over the Greenhouse sum (limit 15 %)\n";
        assert_eq!(disagreements(pending, &[miss(Model::Asgaran, 3, 0.16)]).len(), 1);
        let pending = "study:inductor:asgaran:g03   16.0 % over the Greenhouse sum (limit 15 %)\n";
        assert!(disagreements(pending, &[miss(Model::Asgaran, 3, 0.16)]).is_empty());
    }
}
