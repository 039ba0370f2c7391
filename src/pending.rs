use std::fmt;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub enum PendingError {
    Unreadable { path: String, reason: String },
    Garbled { path: String, reason: String },
    Unparsed { path: String, line: usize, text: String },
    Undecided { path: String, line: usize, key: String },
}

impl fmt::Display for PendingError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            PendingError::Unreadable { path, reason } => write!(f, "{path} cannot be read ({reason})"),
            PendingError::Garbled { path, reason } => write!(f, "{path} is not valid TOML ({reason})"),
            PendingError::Unparsed { path, line, text } => {
                write!(f, "{path} line {line} has a key and no reason ({text})")
            }
            PendingError::Undecided { path, line, key } => {
                write!(f, "{path} line {line} names {key}, which no decision covers")
            }
        }
    }
}

impl std::error::Error for PendingError {}

// DECISIONS
/// What must exist for an unbuilt thing to count as built.
#[derive(Debug, Clone, Copy)]
enum Evidence {
    Kind(&'static str),
    Pair(&'static str),
    Guard(&'static str),
    Files(&'static [&'static str]),
    Target(&'static str),
}

const DECISIONS: &[(&str, Evidence)] = &[
    ("cell:mos_unit", Evidence::Kind("mos")),
    ("cell:pair_interdigitated", Evidence::Pair("interdigitated")),
    ("cell:pair_common_centroid", Evidence::Pair("common_centroid")),
    ("cell:guard_substrate", Evidence::Guard("substrate")),
    ("cell:guard_nwell", Evidence::Guard("nwell")),
    ("cell:cascode_mirror", Evidence::Kind("cascode_mirror")),
    ("cell:cap_array", Evidence::Kind("cap_array")),
    ("cell:res_array", Evidence::Kind("res_array")),
    ("cell:spiral", Evidence::Kind("spiral")),
    ("cell:ota_fd", Evidence::Files(&["cells/ota_fd.toml", "xschem/ota_fd.sch"])),
    ("cell:gm_tune", Evidence::Files(&["cells/gm_tune.toml", "xschem/gm_tune.sch"])),
    ("cell:gmc_lpf", Evidence::Files(&["cells/gmc_lpf.toml", "xschem/gmc_lpf.sch"])),
    ("tool:netlister", Evidence::Files(&["src/netlist/mod.rs"])),
    ("model:greenhouse", Evidence::Files(&["src/inductor/greenhouse.rs"])),
    ("model:jenei", Evidence::Files(&["src/inductor/jenei.rs"])),
    ("model:asgaran", Evidence::Files(&["src/inductor/asgaran.rs"])),
    ("model:mohan", Evidence::Files(&["src/inductor/mohan.rs"])),
    ("model:lumped", Evidence::Files(&["src/inductor/lumped.rs"])),
    ("study:inductor_table", Evidence::Files(&["doc/inductor_study.md"])),
    ("check:gds_readback", Evidence::Files(&["scripts/readback.py"])),
    ("check:inductor_peer", Evidence::Files(&["scripts/peer.py"])),
    ("check:rule_script", Evidence::Files(&["scripts/rules.py"])),
    ("check:schematic_compare", Evidence::Files(&["scripts/schematic_compare.sh"])),
    ("code:gmid_sizing", Evidence::Files(&["src/sizing/mod.rs"])),
    ("view:xschem_schematic", Evidence::Files(&["xschem/ota_fd.sch"])),
    ("view:symbol", Evidence::Files(&["xschem/gmc_lpf.sym"])),
    ("view:lef", Evidence::Files(&["cells/gmc_lpf.toml"])),
    ("view:verilog_a", Evidence::Files(&["models/gmc_lpf.va"])),
    ("view:datasheet", Evidence::Files(&["doc/datasheet.md"])),
    ("run:mc500", Evidence::Target("mc")),
    ("run:crossings", Evidence::Target("crossings")),
    ("doc:design_review", Evidence::Files(&["doc/design_review.rst"])),
];

const UNBUILT: &str = "unbuilt:";
const FAULT: &str = "fault:";

// ROWS
/// The unbuilt rows of ROOT/signoff/pending whose thing now exists.
pub fn stale_rows(root: &Path) -> Result<Vec<String>, PendingError> {
    let path = root.join("signoff/pending");
    let shown = path.display().to_string();
    let text = std::fs::read_to_string(&path)
        .map_err(|e| PendingError::Unreadable { path: shown.clone(), reason: e.to_string() })?;

    let mut stale = Vec::new();
    for (index, row) in text.lines().enumerate() {
        let row = row.trim();
        if row.is_empty() || row.starts_with('#') {
            continue;
        }

        let (key, reason) = row.split_once(char::is_whitespace).unwrap_or((row, ""));
        if reason.trim().is_empty() {
            return Err(PendingError::Unparsed { path: shown, line: index + 1, text: row.into() });
        }
        let Some(thing) = key.strip_prefix(UNBUILT) else {
            continue;
        };

        let built = match thing.strip_prefix(FAULT) {
            Some(name) if !name.is_empty() => has_fault(root, name)?,
            Some(_) => None,
            None => match DECISIONS.iter().find(|(known, _)| *known == thing) {
                Some((_, evidence)) => Some(exists(root, *evidence)?),
                None => None,
            },
        };
        match built {
            Some(true) => stale.push(row.to_string()),
            Some(false) => {}
            None => return Err(PendingError::Undecided { path: shown, line: index + 1, key: key.into() }),
        }
    }
    Ok(stale)
}

// EVIDENCE
fn exists(root: &Path, evidence: Evidence) -> Result<bool, PendingError> {
    let cell_has = |key: &str, value: &str, cell: &toml::Table| cell.get(key).and_then(|v| v.as_str()) == Some(value);
    Ok(match evidence {
        Evidence::Kind(kind) => cells(root)?.iter().any(|cell| cell_has("kind", kind, cell)),
        Evidence::Pair(pattern) => cells(root)?
            .iter()
            .any(|cell| cell_has("kind", "diff_pair", cell) && cell_has("pattern", pattern, cell)),
        Evidence::Guard(guard) => cells(root)?.iter().any(|cell| cell_has("guard", guard, cell)),
        Evidence::Files(paths) => paths.iter().any(|path| root.join(path).is_file()),
        Evidence::Target(target) => has_target(&read(&root.join("Makefile"))?, target),
    })
}

fn read(path: &Path) -> Result<String, PendingError> {
    std::fs::read_to_string(path)
        .map_err(|e| PendingError::Unreadable { path: path.display().to_string(), reason: e.to_string() })
}

fn read_toml(path: &Path) -> Result<toml::Table, PendingError> {
    toml::from_str(&read(path)?).map_err(|e: toml::de::Error| PendingError::Garbled {
        path: path.display().to_string(),
        reason: e.message().trim().replace('\n', " "),
    })
}

fn cells(root: &Path) -> Result<Vec<toml::Table>, PendingError> {
    let folder = root.join("cells");
    let unreadable = |e: std::io::Error| PendingError::Unreadable { path: folder.display().to_string(), reason: e.to_string() };
    let mut cells = Vec::new();
    for entry in std::fs::read_dir(&folder).map_err(unreadable)? {
        let path = entry.map_err(unreadable)?.path();
        if path.extension().is_some_and(|extension| extension == "toml") {
            cells.push(read_toml(&path)?);
        }
    }
    Ok(cells)
}

/// Whether a rule line of the Makefile names the target.
fn has_target(makefile: &str, target: &str) -> bool {
    makefile.lines().any(|line| {
        if line.starts_with('\t') || line.trim_start().starts_with('#') {
            return false;
        }
        match line.split_once(':') {
            Some((targets, rest)) if !rest.starts_with('=') && !targets.contains('=') => {
                targets.split_whitespace().any(|name| name == target)
            }
            _ => false,
        }
    })
}

fn has_fault(root: &Path, name: &str) -> Result<Option<bool>, PendingError> {
    let path = root.join("signoff/piploom.toml");
    let faults = match read_toml(&path)?.remove("fault") {
        None => return Ok(Some(false)),
        Some(toml::Value::Array(faults)) => faults,
        Some(_) => {
            return Err(PendingError::Garbled {
                path: path.display().to_string(),
                reason: "fault is not an array of tables".into(),
            })
        }
    };
    Ok(Some(faults.iter().any(|fault| fault.get("name").and_then(|n| n.as_str()) == Some(name))))
}

// TESTS
#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    /// A repository root in the system temp folder, removed when dropped.
    struct Scratch(PathBuf);

    impl Scratch {
        fn new(test: &str) -> Scratch {
            let root = std::env::temp_dir().join(format!("piploom_pending_{}_{test}", std::process::id()));
            let _ = std::fs::remove_dir_all(&root);
            std::fs::create_dir_all(&root).unwrap();
            Scratch(root)
        }

        fn write(&self, path: &str, text: &str) -> &Scratch {
            let path = self.0.join(path);
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(path, text).unwrap();
            self
        }

        fn stale(&self) -> Vec<String> {
            stale_rows(&self.0).unwrap_or_else(|e| panic!("{e}"))
        }

        fn error(&self) -> PendingError {
            match stale_rows(&self.0) {
                Ok(rows) => panic!("decided {rows:?}"),
                Err(e) => e,
            }
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.0);
        }
    }

    const MOS: &str = "kind = \"mos\"\nguard = \"substrate\"\n";
    const RING: &str = "kind = \"guard_ring\"\nguard = \"nwell\"\n";
    const INTERDIGITATED: &str = "kind = \"diff_pair\"\npattern = \"interdigitated\"\n";
    const COMMON_CENTROID: &str = "kind = \"diff_pair\"\npattern = \"common_centroid\"\n";

    // ROWS
    #[test]
    fn stale_row_is_reported() {
        let scratch = Scratch::new("stale_row");
        scratch
            .write("signoff/pending", "# DOCUMENTS\n\nunbuilt:doc:design_review   the table is not written yet\n")
            .write("doc/design_review.rst", "");
        assert_eq!(scratch.stale(), ["unbuilt:doc:design_review   the table is not written yet"]);
    }

    #[test]
    fn row_still_true_is_not_reported() {
        let scratch = Scratch::new("true_row");
        scratch
            .write("signoff/pending", "unbuilt:doc:design_review   the table is not written yet\n")
            .write("doc/design_review.md", "");
        assert!(scratch.stale().is_empty());
    }

    #[test]
    fn other_rows_are_read_and_left_alone() {
        let scratch = Scratch::new("other_rows");
        scratch.write("signoff/pending", "piploom:spec:f3db   the filter is not built yet\n  # indented comment\n");
        assert!(scratch.stale().is_empty());
    }

    // FAILURES
    #[test]
    fn missing_pending_fails() {
        let scratch = Scratch::new("missing_pending");
        assert!(matches!(scratch.error(), PendingError::Unreadable { path, .. } if path.ends_with("signoff/pending")));
    }

    #[test]
    fn unreadable_pending_fails() {
        let scratch = Scratch::new("unreadable_pending");
        std::fs::create_dir_all(scratch.0.join("signoff/pending")).unwrap();
        assert!(matches!(scratch.error(), PendingError::Unreadable { .. }));
    }

    #[test]
    fn row_without_reason_fails() {
        let scratch = Scratch::new("no_reason");
        scratch.write("signoff/pending", "piploom:spec:f3db   the filter is not built yet\nunbuilt:cell:spiral\n");
        assert_eq!(
            scratch.error(),
            PendingError::Unparsed {
                path: scratch.0.join("signoff/pending").display().to_string(),
                line: 2,
                text: "unbuilt:cell:spiral".into()
            }
        );
    }

    #[test]
    fn unknown_unbuilt_key_fails() {
        let scratch = Scratch::new("unknown_key");
        scratch.write("signoff/pending", "unbuilt:cell:bandgap   the bandgap is not drawn yet\n");
        assert!(matches!(scratch.error(), PendingError::Undecided { line: 1, key, .. } if key == "unbuilt:cell:bandgap"));
    }

    #[test]
    fn fault_without_name_fails() {
        let scratch = Scratch::new("fault_without_name");
        scratch.write("signoff/pending", "unbuilt:fault:   a fault with no name\n");
        assert!(matches!(scratch.error(), PendingError::Undecided { .. }));
    }

    #[test]
    fn garbled_cell_fails() {
        let scratch = Scratch::new("garbled_cell");
        scratch
            .write("signoff/pending", "unbuilt:cell:mos_unit   the unit finger is not drawn yet\n")
            .write("cells/broken.toml", "kind = \"mos\n");
        assert!(matches!(scratch.error(), PendingError::Garbled { path, .. } if path.ends_with("broken.toml")));
    }

    #[test]
    fn missing_cells_folder_fails() {
        let scratch = Scratch::new("missing_cells");
        scratch.write("signoff/pending", "unbuilt:cell:mos_unit   the unit finger is not drawn yet\n");
        assert!(matches!(scratch.error(), PendingError::Unreadable { path, .. } if path.ends_with("cells")));
    }

    #[test]
    fn missing_makefile_fails() {
        let scratch = Scratch::new("missing_makefile");
        scratch.write("signoff/pending", "unbuilt:run:mc500   make mc does not exist yet\n");
        assert!(matches!(scratch.error(), PendingError::Unreadable { path, .. } if path.ends_with("Makefile")));
    }

    #[test]
    fn missing_signoff_file_fails() {
        let scratch = Scratch::new("missing_signoff");
        scratch.write("signoff/pending", "unbuilt:fault:spiral_spacing   the spiral is not built yet\n");
        assert!(matches!(scratch.error(), PendingError::Unreadable { path, .. } if path.ends_with("piploom.toml")));
    }

    #[test]
    fn garbled_faults_fail() {
        let scratch = Scratch::new("garbled_faults");
        scratch
            .write("signoff/pending", "unbuilt:fault:spiral_spacing   the spiral is not built yet\n")
            .write("signoff/piploom.toml", "fault = \"spiral_spacing\"\n");
        assert!(matches!(scratch.error(), PendingError::Garbled { .. }));
    }

    // CELL DECISIONS
    #[test]
    fn cell_kind_decides_mos_unit() {
        let pending = "unbuilt:cell:mos_unit   the unit finger is not drawn yet\n";
        let scratch = Scratch::new("kind_absent");
        scratch.write("signoff/pending", pending).write("cells/ring.toml", RING);
        assert!(scratch.stale().is_empty());

        let scratch = Scratch::new("kind_present");
        scratch.write("signoff/pending", pending).write("cells/ring.toml", RING).write("cells/unit.toml", MOS);
        assert_eq!(scratch.stale().len(), 1);
    }

    #[test]
    fn pair_pattern_decides_each_pair() {
        let pending = "unbuilt:cell:pair_interdigitated   not drawn yet\nunbuilt:cell:pair_common_centroid   not drawn yet\n";
        let scratch = Scratch::new("pattern_interdigitated");
        scratch.write("signoff/pending", pending).write("cells/pair.toml", INTERDIGITATED);
        assert_eq!(scratch.stale(), ["unbuilt:cell:pair_interdigitated   not drawn yet"]);

        let scratch = Scratch::new("pattern_common_centroid");
        scratch.write("signoff/pending", pending).write("cells/pair.toml", COMMON_CENTROID);
        assert_eq!(scratch.stale(), ["unbuilt:cell:pair_common_centroid   not drawn yet"]);
    }

    #[test]
    fn pattern_outside_a_pair_does_not_count() {
        let scratch = Scratch::new("pattern_outside_pair");
        scratch
            .write("signoff/pending", "unbuilt:cell:pair_interdigitated   not drawn yet\n")
            .write("cells/array.toml", "kind = \"cap_array\"\npattern = \"interdigitated\"\n");
        assert!(scratch.stale().is_empty());
    }

    #[test]
    fn guard_decides_each_ring() {
        let pending = "unbuilt:cell:guard_substrate   not drawn yet\nunbuilt:cell:guard_nwell   not drawn yet\n";
        let scratch = Scratch::new("guard_nwell");
        scratch.write("signoff/pending", pending).write("cells/ring.toml", RING);
        assert_eq!(scratch.stale(), ["unbuilt:cell:guard_nwell   not drawn yet"]);

        let scratch = Scratch::new("guard_substrate");
        scratch.write("signoff/pending", pending).write("cells/unit.toml", MOS);
        assert_eq!(scratch.stale(), ["unbuilt:cell:guard_substrate   not drawn yet"]);
    }

    // FILE DECISIONS
    #[test]
    fn schematic_decides_ota() {
        let pending = "unbuilt:cell:ota_fd   the transconductor is not built yet\n";
        let scratch = Scratch::new("ota_absent");
        scratch.write("signoff/pending", pending).write("xschem/gm_tune.sch", "");
        assert!(scratch.stale().is_empty());

        let scratch = Scratch::new("ota_present");
        scratch.write("signoff/pending", pending).write("xschem/ota_fd.sch", "");
        assert_eq!(scratch.stale().len(), 1);
    }

    #[test]
    fn folder_is_not_a_file() {
        let scratch = Scratch::new("folder_not_file");
        scratch.write("signoff/pending", "unbuilt:model:lumped   not written yet\n");
        std::fs::create_dir_all(scratch.0.join("src/inductor/lumped.rs")).unwrap();
        assert!(scratch.stale().is_empty());
    }

    // MAKEFILE DECISIONS
    #[test]
    fn make_target_decides_runs() {
        let pending = "unbuilt:run:mc500   make mc does not exist yet\nunbuilt:run:crossings   not run yet\n";
        let scratch = Scratch::new("target_absent");
        scratch.write("signoff/pending", pending).write(
            "Makefile",
            ".PHONY: mc crossings\nMC := mc:500\nmc500: views\n# mc: later\n\techo mc: crossings:\n",
        );
        assert!(scratch.stale().is_empty());

        let scratch = Scratch::new("target_present");
        scratch.write("signoff/pending", pending).write("Makefile", "all: views\nviews mc: build/gds\n");
        assert_eq!(scratch.stale(), ["unbuilt:run:mc500   make mc does not exist yet"]);
    }

    // FAULT DECISIONS
    #[test]
    fn named_fault_decides_its_row() {
        let pending = "unbuilt:fault:spiral_spacing   not built yet\nunbuilt:fault:ls_without_mu0   not built yet\n";
        let scratch = Scratch::new("fault_present");
        scratch
            .write("signoff/pending", pending)
            .write("signoff/piploom.toml", "[[fault]]\nname = \"spiral_spacing\"\n\n[[fault]]\nname = \"other\"\n");
        assert_eq!(scratch.stale(), ["unbuilt:fault:spiral_spacing   not built yet"]);

        let scratch = Scratch::new("fault_absent");
        scratch.write("signoff/pending", pending).write("signoff/piploom.toml", "[library]\ncells = []\n");
        assert!(scratch.stale().is_empty());
    }

    #[test]
    fn every_decision_is_unique() {
        for (index, (key, _)) in DECISIONS.iter().enumerate() {
            assert!(!DECISIONS[index + 1..].iter().any(|(other, _)| other == key), "{key} is decided twice");
        }
    }
}
