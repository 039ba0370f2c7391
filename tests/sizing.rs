use std::path::PathBuf;

use piploom::sizing::tables::Table;

mod support;

fn case(name: &str) -> PathBuf {
    support::root().join("tests/cases/tables").join(name)
}

fn refused(name: &str, fragment: &str) {
    let message = Table::read(&case(name)).map(|_| ()).unwrap_err().to_string();
    assert!(message.contains(name) && message.contains(fragment), "{name}: {message}");
}

// TABLES
#[test]
fn bad_tables_fail_with_a_message() {
    refused("missing_column.csv", "is not \"corner,temp_c");
    refused("garbled_number.csv", "\"ten\" is not a finite number");
    refused("nan.csv", "\"nan\" is not a finite number");
    refused("vgs_falling.csv", "VGS does not rise");
    refused("short_row.csv", "has 8 fields, not 9");
    refused("no_such_table.csv", "cannot be read");
}

#[test]
fn a_curve_interpolates_between_points() {
    let table = Table::read(&case("good.csv")).unwrap();
    let curve = table.curve("tt", 27.0, 0.5, 0.6).unwrap();
    // gm / W is 15 at 0.5 V and 30 at 0.6 V, so 22.5 uS/um lies halfway.
    let point = curve.at_gm_over_w(22.5).unwrap();
    assert!((point.vgs - 0.55).abs() < 1e-12 && (point.id_over_w - 2.0).abs() < 1e-12, "{point:?}");
    assert!(curve.at_gm_over_w(31.0).is_none());
    assert!(table.curve("ss", 27.0, 0.5, 0.6).is_err());
}

// SIZING
use std::collections::HashMap;
use std::process::Command;

use piploom::sizing::{self, better, Budgets, Data};

fn data() -> Data {
    Data::read(&support::root().join("tables")).unwrap_or_else(|e| panic!("{e}"))
}

/// One operating point from benches/gmid/point.sh, in its own folder.
fn point(arguments: &[&str], folder: &str) -> HashMap<String, f64> {
    let folder = support::root().join("target/sizing").join(folder);
    let output = Command::new("bash")
        .arg("benches/gmid/point.sh")
        .args(arguments)
        .arg(&folder)
        .current_dir(support::root())
        .output()
        .expect("bash did not start");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    String::from_utf8_lossy(&output.stdout)
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(words.len(), 3, "unparsed {line:?}");
            (words[1].to_string(), words[2].parse().unwrap_or_else(|_| panic!("unparsed {line:?}")))
        })
        .collect()
}

fn near(name: &str, value: f64, reference: f64, tolerance: f64) {
    println!("{name}: {value:.5e} against {reference:.5e}");
    assert!((value / reference - 1.0).abs() < tolerance, "{name}: {value} against {reference}");
}

#[test]
fn a_table_point_reruns_within_one_percent() {
    let table = data().nmos;
    let row = table.curve("tt", 27.0, 0.5, 0.6).unwrap().at_vgs(0.7).unwrap();
    let fresh = point(&["nmos", "tt", "27", "0.5", "10", "0.6", "0.7"], "table_point");
    near("ID/W", fresh["id"] * 1e6 / 10.0, row.id_over_w, 0.01);
    near("gm/ID", fresh["gm"] / fresh["id"], row.gm_over_id, 0.01);
    near("gm/gds", fresh["gm"] / fresh["gds"], row.gm_over_gds, 0.01);
}

#[test]
fn the_sized_pair_matches_a_direct_operating_point() {
    let budgets = Budgets::plan();
    let sizing = sizing::size(&data(), &budgets).unwrap();
    let tt = &sizing.corners[0];
    assert_eq!(tt.corner.name, "tt");

    // The cell draws the pair in fingers of 10 um, the tables' width, and
    // the kit's model takes a finger of its own width, so one finger is run
    // and scaled.
    let fingers = (sizing.pair.w_um / 10.0).ceil();
    let finger = sizing.pair.w_um / fingers;
    let (w, l, vgs) = (format!("{finger}"), format!("{}", sizing.pair.l_um), format!("{:.6}", tt.pair.vgs));
    let fresh = point(&["nmos", "tt", "27", &l, &w, "0.3", &vgs], "sized_pair");
    near("ID", fresh["id"] * fingers, tt.id, 0.03);
    near("gm", fresh["gm"] * fingers, tt.pair.gm_over_id * tt.id, 0.03);
}

#[test]
fn a_budget_just_past_reach_is_reported_unmet() {
    let data = data();
    let mut budgets = Budgets::plan();
    let sizing = sizing::size(&data, &budgets).unwrap();
    let worst = sizing.corners.iter().filter(|f| f.corner.name != "tt").map(|f| f.supply).fold(0.0, f64::max);

    budgets.supply_hot = worst * 1.001;
    let met = sizing::evaluate(&data, &budgets, sizing.pair).unwrap();
    assert!(met.corners.iter().all(|f| !met.misses(&budgets, f).contains(&"supply")));

    budgets.supply_hot = worst * 0.999;
    let missed = sizing::evaluate(&data, &budgets, sizing.pair).unwrap();
    assert!(missed.corners.iter().any(|f| missed.misses(&budgets, f).contains(&"supply")));
    assert!(sizing::table(&missed, &budgets).contains("(missed)"));
}

#[test]
fn the_better_of_two_lengths_wins_in_either_order() {
    let (data, budgets) = (data(), Budgets::plan());
    let short = sizing::evaluate(&data, &budgets, sizing::Device { w_um: 160.0, l_um: 0.13 }).unwrap();
    let long = sizing::evaluate(&data, &budgets, sizing::Device { w_um: 80.0, l_um: 2.0 }).unwrap();
    assert!(long.miss_count(&budgets) < short.miss_count(&budgets));
    assert_eq!(better(&short, &long, &budgets), &long);
    assert_eq!(better(&long, &short, &budgets), &long);
}

/// `piploom size` run again writes the committed leaf cells byte for byte.
#[test]
fn the_committed_leaf_cells_are_the_sizing_s() {
    let scratch = support::root().join("target/sizing/reproduce");
    let _ = std::fs::remove_dir_all(&scratch);
    std::fs::create_dir_all(scratch.join("tables")).unwrap();
    for table in ["gmid_nmos.csv", "gmid_pmos.csv", "mismatch.csv"] {
        std::fs::copy(support::root().join("tables").join(table), scratch.join("tables").join(table)).unwrap();
    }
    let output = Command::new(env!("CARGO_BIN_EXE_piploom")).args(["size", "tables", "cells"]).current_dir(&scratch).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for cell in ["ota_pair", "ota_rdeg", "ota_tail", "ota_load", "ota_cm_sense", "ota_cm_tail", "ota_cm_diode", "ota_switch"] {
        let written = std::fs::read_to_string(scratch.join(format!("cells/{cell}.toml"))).unwrap();
        let committed = std::fs::read_to_string(support::root().join(format!("cells/{cell}.toml"))).unwrap();
        assert_eq!(written, committed, "{cell}");
    }
}

/// ngspice .noise of the sized pair with its Rdeg, tails and loads at tt,
/// integrated over the band the sizing uses, against the sizing's white
/// estimate of one transconductor. The run's flicker noise is in the first
/// and not in the second.
#[test]
fn the_noise_estimate_matches_a_noise_run_within_twenty_percent() {
    let budgets = Budgets::plan();
    let sizing = sizing::size(&data(), &budgets).unwrap();
    let tt = &sizing.corners[0];
    assert_eq!(tt.corner.name, "tt");
    let bandwidth = 1.11 * 9.8e6;

    let folder = support::deck::folder("pair_noise", &["ota_pair", "ota_rdeg", "ota_switch", "ota_tail", "ota_load", "ota_cm_diode"]);
    let words = [
        ("VTUNE_V", format!("{:.6}", sizing.vtune_tt)),
        ("DIODE_A", format!("{:.6e}", tt.id / sizing::SENSE_RATIO as f64)),
        ("BANDWIDTH_HZ", format!("{bandwidth:.6e}")),
    ];
    let text = support::deck::run(&folder, "sizing/pair_noise.cir", &words);
    let simulated = support::deck::figure(&text, "noise", "inoise_total");

    near("input-referred noise (V rms)", (tt.noise_density * bandwidth).sqrt(), simulated, 0.20);
}

/// G rout is bounded by the pair's own gm/gds at a = 0.5, so no pair length
/// of the tables reaches the plan's 40 dB. Each length is one attempt,
/// printed with its figure at tt.
#[test]
fn no_pair_length_reaches_forty_db_of_g_rout() {
    let (data, budgets) = (data(), Budgets::plan());
    let mut best: f64 = f64::MIN;
    for l_um in data.nmos.lengths() {
        for w_um in [40.0, 80.0, 120.0, 160.0] {
            if w_um * l_um < budgets.pair_area {
                continue;
            }
            let Ok(sizing) = sizing::evaluate(&data, &budgets, sizing::Device { w_um, l_um }) else { continue };
            let tt = &sizing.corners[0];
            println!("pair {w_um} um by {l_um} um: G rout {:.1} dB at tt, pair gm/gds {:.1}", tt.gain_db, tt.pair.gm_over_gds);
            assert!(10f64.powf(tt.gain_db / 20.0) <= tt.pair.gm_over_gds, "G rout above the pair's gm/gds");
            best = best.max(tt.gain_db);
        }
    }
    assert!(best > 20.0 && best < budgets.gain, "best G rout {best:.1} dB");
}
