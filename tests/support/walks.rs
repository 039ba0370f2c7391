use std::path::Path;

/// Words that a walk must not name: a layout walk names no netlist, and a
/// netlist walk names neither the layout nor the tiler.
const FORBIDDEN: [(&str, &[&str]); 2] = [("layout.rs", &["netlist"]), ("netlist.rs", &["layout", "tiler"])];

/// Kinds whose layout walk is not written yet. The block's comes with the
/// transconductor's layout, and until then piploom refuses to draw a block.
const UNDRAWN: [&str; 1] = ["block"];

/// Every line of a kind's walks that names the other walk, as
/// `FILE:LINE: TEXT`. A kinds folder that holds no kind, or a kind without
/// both walks other than one of UNDRAWN without its layout walk, cannot be
/// judged and is an error.
pub fn crossings(kinds: &Path) -> Result<Vec<String>, String> {
    let entries = std::fs::read_dir(kinds).map_err(|e| format!("{}: {e}", kinds.display()))?;
    let mut folders: Vec<_> = entries.filter_map(|entry| entry.ok()).map(|entry| entry.path()).filter(|path| path.is_dir()).collect();
    folders.sort();
    if folders.is_empty() {
        return Err(format!("{} holds no kind", kinds.display()));
    }

    let mut found = Vec::new();
    for folder in &folders {
        for (walk, words) in FORBIDDEN {
            let path = folder.join(walk);
            let undrawn = folder.file_name().is_some_and(|name| UNDRAWN.iter().any(|kind| name == *kind));
            if walk == "layout.rs" && undrawn && !path.exists() {
                continue;
            }
            let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
            for (index, line) in text.lines().enumerate() {
                if words.iter().any(|word| names(line, word)) {
                    found.push(format!("{}:{}: {}", path.display(), index + 1, line.trim()));
                }
            }
        }
    }
    Ok(found)
}

/// Whether a line names a word on its own, not as part of a longer name.
fn names(line: &str, word: &str) -> bool {
    let part_of_name = |c: char| c.is_ascii_alphanumeric() || c == '_';
    line.match_indices(word).any(|(start, _)| {
        let before = line[..start].chars().next_back();
        let after = line[start + word.len()..].chars().next();
        !before.is_some_and(part_of_name) && !after.is_some_and(part_of_name)
    })
}
