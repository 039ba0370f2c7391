use std::collections::HashMap;
use std::path::PathBuf;
use std::process::Command;

use piploom::sizing::{self, Budgets, Data};

mod support;

/// The leaves and the block, netlisted by piploom into a run folder.
const CELLS: [&str; 9] = ["ota_pair", "ota_rdeg", "ota_switch", "ota_tail", "ota_load", "ota_cm_sense", "ota_cm_tail", "ota_cm_diode", "ota_fd"];

fn run_op(folder: &str, vtune: f64) -> HashMap<String, f64> {
    let folder = support::root().join("target/ota_fd").join(folder);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let descriptions: Vec<String> = CELLS.iter().map(|cell| format!("cells/{cell}.toml")).collect();
    let output = Command::new(env!("CARGO_BIN_EXE_piploom"))
        .arg("netlist")
        .args(&descriptions)
        .arg(folder.join("spice"))
        .current_dir(support::root())
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    let kit = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2");
    std::fs::copy(kit.join("libs.tech/ngspice/.spiceinit"), folder.join(".spiceinit")).expect("the kit's .spiceinit");
    let deck = std::fs::read_to_string(support::root().join("tests/cases/ota_fd/op.cir"))
        .unwrap()
        .replace("MODELS", &kit.join("libs.tech/ngspice/models").display().to_string())
        .replace("VTUNE_V", &format!("{vtune:.6}"));
    std::fs::write(folder.join("deck.cir"), deck).unwrap();

    let run = Command::new("ngspice").args(["-b", "deck.cir"]).env("PDK", "ihp-sg13g2").current_dir(&folder).output().expect("ngspice did not start");
    let text = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "ngspice failed:\n{text}");
    let figures: HashMap<String, f64> = text
        .lines()
        .filter_map(|line| line.strip_prefix("op "))
        .map(|line| {
            let (name, value) = line.split_once(' ').unwrap_or_else(|| panic!("unparsed {line:?}"));
            (name.to_string(), value.trim().parse().unwrap_or_else(|_| panic!("unparsed {line:?}")))
        })
        .collect();
    for name in ["outp_v", "outn_v", "g_s"] {
        assert!(figures.contains_key(name), "no {name} in:\n{text}");
    }
    figures
}

/// G from a 10 mV step at the sized VTUNE, against the plan's 261 uS within
/// 5 % and against gm / (1 + gm Rdeg / 2) of the sizing within 10 %, with
/// Rdeg at tap T3, the code nearest nominal. Both outputs sit within 10 mV of
/// VCM.
#[test]
fn the_block_at_its_sized_vtune_gives_g_and_holds_its_common_mode() {
    let budgets = Budgets::plan();
    let sizing = sizing::size(&Data::read(&support::root().join("tables")).unwrap(), &budgets).unwrap();
    let tt = &sizing.corners[0];
    assert_eq!(tt.corner.name, "tt");
    let figures = run_op("op", sizing.vtune_tt);

    // Hand figure: T3 sits at 0.80 (1.25 / 0.80)^(3/7) of nominal
    let gm = tt.pair.gm_over_id * tt.id;
    let rdeg = sizing.rdeg * 0.80 * (1.25_f64 / 0.80).powf(3.0 / 7.0);
    let hand = gm / (1.0 + gm * rdeg / 2.0);
    let g = figures["g_s"];
    println!("G {:.2} uS, hand {:.2} uS (gm {:.1} uS, Rdeg at T3 {:.0} ohm), VOUTP {:.4} V, VOUTN {:.4} V", g * 1e6, hand * 1e6, gm * 1e6, rdeg, figures["outp_v"], figures["outn_v"]);

    assert!((g / budgets.g - 1.0).abs() < 0.05, "G {g} against {}", budgets.g);
    assert!((g / hand - 1.0).abs() < 0.10, "G {g} against the hand figure {hand}");
    for name in ["outp_v", "outn_v"] {
        assert!((figures[name] - budgets.vcm).abs() < 0.010, "{name} {} against VCM {}", figures[name], budgets.vcm);
    }
}
