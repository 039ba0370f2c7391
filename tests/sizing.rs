use std::path::PathBuf;

use piploom::sizing::tables::Table;

mod support;

/// A table written for the tests, in tests/cases/tables.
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
    refused("garbled_number.csv", "\"ten\" is not a finite number");
    refused("garbled_line.csv", "has 9 fields, not 11");
    refused("nan.csv", "\"nan\" is not a finite number");
    refused("vgs_falling.csv", "VGS does not rise");
    refused("short_row.csv", "has 10 fields, not 11");

    let message = Table::read(&case("missing_column.csv")).unwrap_err().to_string();
    assert!(message.contains("missing_column.csv") && message.contains("is not \"corner,temp_c"), "{message}");

    let absent = case("no_such_table.csv");
    let message = Table::read(&absent).unwrap_err().to_string();
    assert!(message.contains("no_such_table.csv") && message.contains("cannot be read"), "{message}");
}

#[test]
fn a_curve_interpolates_between_points() {
    let table = Table::read(&case("curves.csv")).unwrap();
    let curve = table.curve("tt", 27.0, 0.5, 0.6, 0.0).unwrap();
    // gm / W is 15 at 0.5 V and 30 at 0.6 V, so 22.5 uS/um lies halfway.
    let point = curve.at_gm_over_w(22.5).unwrap();
    assert!((point.vgs - 0.55).abs() < 1e-12 && (point.id_over_w - 2.0).abs() < 1e-12, "{point:?}");
    assert!(curve.at_gm_over_w(31.0).is_none());
    assert!(table.curve("ss", 27.0, 0.5, 0.6, 0.0).is_err());
    assert!(table.curve("tt", 27.0, 0.5, 0.6, 0.2).is_err());
}

#[test]
fn a_point_between_sweeps_mixes_its_neighbours() {
    let table = Table::read(&case("curves.csv")).unwrap();
    let on = |vds: f64, vsb: f64| table.curve("tt", 27.0, 0.5, vds, vsb).unwrap().at_gm_over_w(22.5).unwrap();
    let at = |table: &Table, vds: f64, vsb: f64| table.point_at("tt", 27.0, 0.5, vds, vsb, 22.5).map_err(|e| e.to_string());

    // On a swept point
    assert_eq!(at(&table, 0.6, 0.4).unwrap(), on(0.6, 0.4));
    assert_eq!(at(&table, 0.3, 0.0).unwrap(), on(0.3, 0.0));

    // Between two VSB, in either order of the curves in the file
    let between = at(&table, 0.6, 0.2).unwrap();
    let (low, high) = (on(0.6, 0.0), on(0.6, 0.4));
    assert!(low.vgs < between.vgs && between.vgs < high.vgs, "{between:?}");
    assert!(high.gmb_over_gm < between.gmb_over_gm && between.gmb_over_gm < low.gmb_over_gm, "{between:?}");
    assert!(high.gm_over_gds > between.gm_over_gds && between.gm_over_gds > low.gm_over_gds, "{between:?}");
    let swapped = Table::read(&case("curves_swapped.csv")).unwrap();
    assert_eq!(at(&swapped, 0.6, 0.2).unwrap(), between);

    // By ID/W, which is 2 uA/um halfway as gm/W is 22.5 uS/um
    assert_eq!(table.point_at_id("tt", 27.0, 0.5, 0.6, 0.2, 2.0).unwrap(), between);

    // Just outside the sweep
    for (vds, vsb) in [(0.29, 0.2), (0.61, 0.2), (0.45, -0.01), (0.45, 0.41)] {
        let message = at(&table, vds, vsb).unwrap_err();
        assert!(message.contains("outside the swept"), "VDS {vds}, VSB {vsb}: {message}");
        let message = table.point_at_id("tt", 27.0, 0.5, vds, vsb, 2.0).unwrap_err().to_string();
        assert!(message.contains("outside the swept"), "VDS {vds}, VSB {vsb}: {message}");
    }

    // Past the end of a curve, and at a length the table does not hold
    let message = table.point_at_id("tt", 27.0, 0.5, 0.45, 0.2, 3.5).unwrap_err().to_string();
    assert!(message.contains("does not reach that ID/W"), "{message}");
    let message = table.point_at("tt", 27.0, 1.0, 0.45, 0.2, 22.5).unwrap_err().to_string();
    assert!(message.contains("holds no such sweep"), "{message}");
}

// SIZING
use std::collections::HashMap;
use std::process::Command;

use piploom::sizing::{self, better, Budgets, Corner, Data, Device};

fn data() -> Data {
    Data::read(&support::root().join("tables")).unwrap_or_else(|e| panic!("{e}"))
}

fn corner(name: &str) -> Corner {
    *sizing::CORNERS.iter().find(|corner| corner.name == name).unwrap()
}

/// The drawn pair, tails and loads as the sizing evaluates them.
fn drawn_sizing(data: &Data, budgets: &Budgets) -> sizing::Sizing {
    sizing::evaluate_with(data, budgets, [support::drawn("ota_pair"), support::drawn("ota_tail"), support::drawn("ota_load")]).unwrap_or_else(|e| panic!("{e}"))
}

/// A run folder under the tests' temporary folder, emptied, with the kit's
/// .spiceinit, which loads the PSP models through PDK.
fn run_folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(support::deck::kit().join("libs.tech/ngspice/.spiceinit"), folder.join(".spiceinit")).expect("the kit's .spiceinit");
    folder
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
    for (vds, vsb, folder) in [(0.6, 0.0, "table_point"), (0.2, 0.4, "table_point_body"), (0.1, 0.6, "table_point_low")] {
        let row = table.curve("tt", 27.0, 0.5, vds, vsb).unwrap().at_vgs(0.7).unwrap();
        let fresh = point(&["nmos", "tt", "27", "0.5", "10", &vds.to_string(), "0.7", &vsb.to_string()], folder);
        near("ID/W", fresh["id"] * 1e6 / 10.0, row.id_over_w, 0.01);
        near("gm/ID", fresh["gm"] / fresh["id"], row.gm_over_id, 0.01);
        near("gm/gds", fresh["gm"] / fresh["gds"], row.gm_over_gds, 0.01);
        near("gmb/gm", fresh["gmb"] / fresh["gm"], row.gmb_over_gm, 0.01);
    }
}

#[test]
fn the_sized_pair_matches_a_direct_operating_point() {
    let budgets = Budgets::plan();
    let sizing = sizing::size(&data(), &budgets).unwrap();
    let tt = &sizing.corners[0];
    assert_eq!(tt.corner.name, "tt");

    // The cell draws the pair in fingers of 10 um, the tables' width, and
    // the kit's model takes a finger of its own width, so one finger is run
    // and scaled. Its drain and gate sit at VCM and its body at VSS.
    let fingers = (sizing.pair.w_um / 10.0).ceil();
    let finger = sizing.pair.w_um / fingers;
    let (w, l, vgs, vsb) = (format!("{finger}"), format!("{}", sizing.pair.l_um), format!("{:.6}", tt.pair.vgs), format!("{:.6}", budgets.vcm - tt.pair.vgs));
    let fresh = point(&["nmos", "tt", "27", &l, &w, &vgs, &vgs, &vsb], "sized_pair");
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
    let short = sizing::evaluate(&data, &budgets, Device { w_um: 40.0, l_um: 0.5 }).unwrap();
    let long = sizing::evaluate(&data, &budgets, Device { w_um: 120.0, l_um: 1.0 }).unwrap();
    assert!(long.miss_count(&budgets) < short.miss_count(&budgets));
    assert_eq!(better(&short, &long, &budgets), &long);
    assert_eq!(better(&long, &short, &budgets), &long);
}

/// `piploom size` run again writes the committed leaf cells byte for byte.
/// Where the whole-G sizing chooses other sizes than the drawn ones, the
/// difference stays in as a listed miss naming the sizing's choice, and the
/// row goes once the two agree.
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
    let mut differing = Vec::new();
    for cell in ["ota_pair", "ota_rdeg", "ota_tail", "ota_load", "ota_cm_sense", "ota_cm_tail", "ota_cm_diode", "ota_switch", "ota_cross", "ota_cross_tail"] {
        let written = std::fs::read_to_string(scratch.join(format!("cells/{cell}.toml"))).unwrap();
        let committed = std::fs::read_to_string(support::root().join(format!("cells/{cell}.toml"))).unwrap();
        if written != committed {
            differing.push(cell);
        }
    }

    let pending = std::fs::read_to_string(support::root().join("signoff/pending")).expect("signoff/pending");
    let row = pending.lines().find(|line| line.starts_with("miss:sizing_choice "));
    if differing.is_empty() {
        assert!(row.is_none(), "the sizing writes the drawn leaves and signoff/pending still lists {row:?}");
        return;
    }
    let stdout = String::from_utf8_lossy(&output.stdout);
    let choice = stdout.lines().next().unwrap_or_default();
    let pair = choice.split(',').next().unwrap_or_default();
    let row = row.unwrap_or_else(|| panic!("the sizing writes other {differing:?} than the drawn ones ({choice}) and signoff/pending lists no miss:sizing_choice"));
    assert!(row.contains(pair), "{row:?} does not give the sizing's {pair:?}");
    for cell in &differing {
        assert!(row.contains(cell), "{row:?} does not name {cell}");
    }
}

/// ngspice .noise of the drawn pair with its Rdeg, tails and loads at tt,
/// integrated over the band the sizing uses, against the sizing's white
/// estimate of one transconductor. The run's flicker noise is in the first
/// and not in the second.
#[test]
fn the_noise_estimate_matches_a_noise_run_within_twenty_percent() {
    let budgets = Budgets::plan();
    let sizing = drawn_sizing(&data(), &budgets);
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

/// Without the cross-coupled pair, A = G rout is bounded by the pair's own
/// gm/gds, so no pair length of the tables reaches the budget's 31 dB. Each
/// pair is one attempt, printed with its figures at tt.
#[test]
fn no_pair_length_reaches_thirty_one_db_without_the_cross_pair() {
    let (data, budgets) = (data(), Budgets::plan());
    let mut best: f64 = f64::MIN;
    for l_um in data.nmos.lengths() {
        for w_um in [40.0, 80.0, 120.0, 160.0] {
            if w_um * l_um < budgets.pair_area {
                continue;
            }
            let Ok(sizing) = sizing::evaluate(&data, &budgets, Device { w_um, l_um }) else { continue };
            let tt = &sizing.corners[0];
            let without = 20.0 * tt.open_loop_without_cross.log10();
            println!("pair {w_um} um by {l_um} um: A {without:.1} dB without the cross pair at tt, pair gm/gds {:.1}", tt.pair.gm_over_gds);
            assert!(tt.open_loop_without_cross <= tt.pair.gm_over_gds, "A above the pair's gm/gds");
            best = best.max(without);
        }
    }
    assert!(best > 20.0 && best < budgets.gain, "best A {best:.1} dB");
}

// BUDGET CHECKS
#[test]
fn degeneration_just_past_the_limit_is_missed() {
    assert!(!sizing::degeneration_held(0.402, 0.5, 0.7));
    assert!(sizing::degeneration_held(0.398, 0.5, 0.7));
    assert!(!sizing::degeneration_held(0.2, 0.584, 0.7));
    assert!(sizing::degeneration_held(0.2, 0.5, 0.7));
}

#[test]
fn open_loop_gain_just_under_the_budget_is_missed() {
    let ratio = |db: f64| 10f64.powf(db / 20.0);
    assert!(!sizing::open_loop_held(ratio(30.99), 31.0));
    assert!(sizing::open_loop_held(ratio(31.01), 31.0));
    assert!(!sizing::open_loop_held(-ratio(40.0), 31.0));

    // 31 dB is the A at which two output conductances a node cost 0.5 dB
    let cost = sizing::filter_dc_gain_db(ratio(31.0));
    assert!((cost + 0.50).abs() < 0.01, "{cost}");
}

/// The degeneration limit set just under and just over the worst (1 + e) a
/// of the sizing is reported missed and met.
#[test]
fn a_degeneration_just_past_reach_is_reported_unmet() {
    let data = data();
    let mut budgets = Budgets::plan();
    let sizing = sizing::size(&data, &budgets).unwrap();
    let worst = sizing.corners.iter().map(|f| (1.0 + f.excess) * budgets.degeneration).fold(0.0, f64::max);

    budgets.degeneration_limit = worst * 1.001;
    assert!(sizing.corners.iter().all(|f| !sizing.misses(&budgets, f).contains(&"degeneration")));
    budgets.degeneration_limit = worst * 0.999;
    assert!(sizing.corners.iter().any(|f| sizing.misses(&budgets, f).contains(&"degeneration")));
}

/// The worst replica error at code 7 among the hot wcs corners is the same
/// corner whichever order the corners come in, and only such corners are
/// taken.
#[test]
fn the_worst_replica_at_code_seven_wins_in_either_order() {
    let (data, budgets) = (data(), Budgets::plan());
    let sizing = sizing::size(&data, &budgets).unwrap();
    let worst = sizing.worst_replica_at_lowest_drive().unwrap().clone();
    let mut reversed = sizing.clone();
    reversed.corners.reverse();
    assert_eq!(reversed.worst_replica_at_lowest_drive().unwrap().corner.name, worst.corner.name);

    let hot_wcs = |f: &&sizing::CornerFigures| f.corner.res > 1.0 && f.corner.temp_c >= 125.0;
    let lowest: Vec<&sizing::CornerFigures> = sizing.corners.iter().filter(hot_wcs).collect();
    assert!(lowest.len() > 1 && lowest.iter().all(|f| f.lowest_drive_error <= worst.lowest_drive_error));
    assert!(lowest.iter().any(|f| f.lowest_drive_error < worst.lowest_drive_error), "no two unequal errors at code 7");
    assert!(worst.lowest_drive < worst.replica_drive, "code 7 drives the replica less than the trim's code");

    let mut none = sizing.clone();
    none.corners.retain(|f| !(f.corner.res > 1.0 && f.corner.temp_c >= 125.0));
    assert!(none.worst_replica_at_lowest_drive().is_none());
}

/// A pair whose VGS, and so its VDS, falls below the tables' lowest VDS at
/// a corner is refused, not extrapolated.
#[test]
fn a_pair_out_of_the_tables_is_refused() {
    let (data, budgets) = (data(), Budgets::plan());
    let message = sizing::evaluate(&data, &budgets, Device { w_um: 160.0, l_um: 1.0 }).unwrap_err().to_string();
    assert!(message.contains("ff, 125 C") && message.contains("VDS lies outside the swept"), "{message}");
}

// AGAINST SIMULATION
/// The drawn pair with Rdeg from SA straight to tap T0, code 7, its body at
/// VSS, drains held at VCM, gates at VCM and ideal tails, at ff_hot_slow_rc.
/// A bisection of 40 steps finds the tail current at which G from a 10 mV
/// step reaches the sizing's G there.
const PAIR_G_DECK: &str = "* G of the drawn pair against its tail current
.lib MODELS/cornerMOSlv.lib mos_ff
.lib MODELS/cornerRES.lib res_wcs
.include SPICE/ota_pair.spice
.include SPICE/ota_rdeg.spice
.temp 125

VCM vcm 0 0.65
VGA ga vcm 0
VGB gb vcm 0
VHA vcm da 0
VHB vcm db 0
Xpair da db ga gb sa sb 0 ota_pair
Xrdeg sa t0 t1 t2 t3 t4 t5 t6 t7 0 ota_rdeg
VTAP t0 sb 0
IA sa 0 10u
IB sb 0 10u

.control
set num_threads=1
set low = 1e-6
set high = 500e-6
repeat 40
  let middle = ($low + $high) / 2
  set middle = \"$&middle\"
  alter ia dc = $middle
  alter ib dc = $middle
  alter vga dc = 0
  alter vgb dc = 0
  op
  let zero = i(vha) - i(vhb)
  set zero = \"$&zero\"
  alter vga dc = 0.005
  alter vgb dc = -0.005
  op
  let g = (i(vha) - i(vhb) - $zero) / 0.01
  if g < TARGET_S
    set low = $middle
  else
    set high = $middle
  end
  destroy all
end
echo \"pair id $middle\"
quit
.endc
.end
";

/// R15: the sizing's pair current for the drawn pair at ff_hot_slow_rc,
/// code 7, against a direct run within 10 %. The sizing leaves out the
/// Rdeg switch, and so does the run.
#[test]
fn the_pair_current_at_code_seven_matches_a_direct_run() {
    let (data, budgets) = (data(), Budgets::plan());
    let pair = support::drawn("ota_pair");
    let corner = corner("ff_hot_slow_rc");
    let ratios = sizing::trim_ratios(2.0 * budgets.degeneration / budgets.g).unwrap();
    let g = sizing::target_g(&budgets, &corner, ratios[sizing::LOWEST_DRIVE_CODE]);
    let held = sizing::pair_at(&data, &budgets, pair, &corner, g).unwrap();

    let folder = run_folder("pair_g");
    let deck = PAIR_G_DECK
        .replace("MODELS", &support::deck::kit().join("libs.tech/ngspice/models").display().to_string())
        .replace("SPICE", &support::root().join("build/spice").display().to_string())
        .replace("TARGET_S", &format!("{g:.6e}"));
    std::fs::write(folder.join("deck.cir"), deck).unwrap();
    let run = Command::new("ngspice").args(["-b", "deck.cir"]).env("PDK", "ihp-sg13g2").current_dir(&folder).output().expect("ngspice did not start");
    let text = String::from_utf8_lossy(&run.stdout).into_owned();
    assert!(run.status.success() && !text.to_lowercase().contains("error"), "ngspice failed:\n{text}");
    let simulated = support::deck::figure(&text, "pair", "id");

    println!("G {:.1} uS, e {:.3}, VGS {:.3} V", g * 1e6, held.excess(), held.point.vgs);
    near("pair ID a side at ff_hot_slow_rc, code 7", held.id, simulated, 0.10);
}

/// The sizing's input offset sigma of the drawn transconductor at tt against
/// the offset bench's sigma of 40 mismatch samples on the schematic.
#[test]
fn the_offset_estimate_matches_a_mismatch_run_within_thirty_percent() {
    let budgets = Budgets::plan();
    let tt = drawn_sizing(&data(), &budgets).corners[0].clone();
    assert_eq!(tt.corner.name, "tt");

    let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("offset");
    let run = Command::new("signoff")
        .args(["sim", "signoff/piploom.toml", "ota_offset", "--corner", "tt", "--schematic", "--samples", "40", "--out"])
        .arg(&out)
        .current_dir(support::root())
        .output()
        .expect("signoff did not start");
    let text = String::from_utf8_lossy(&run.stdout).into_owned();
    assert!(run.status.success(), "signoff failed:\n{text}{}", String::from_utf8_lossy(&run.stderr));
    let simulated = sigma_of_forty(&text).unwrap_or_else(|| panic!("no sigma of 40 samples in:\n{text}"));

    near("input offset sigma at tt (mV)", tt.input_offset * 1e3, simulated, 0.30);
}

/// The sigma in mV from signoff's line `row ota_offset, ...: 1.19 mV ...
/// sigma of 40 samples`.
fn sigma_of_forty(text: &str) -> Option<f64> {
    let line = text.lines().find(|line| line.starts_with("row ota_offset") && line.ends_with("sigma of 40 samples"))?;
    let mut words = line.split_once(": ")?.1.split_whitespace();
    let value: f64 = words.next()?.parse().ok()?;
    (words.next()? == "mV" && value.is_finite()).then_some(value)
}

#[test]
fn a_garbled_offset_line_is_refused() {
    let good = "row ota_offset, met on the schematic: 1.195337 mV (at most 1.7) at tt, sigma of 40 samples";
    assert_eq!(sigma_of_forty(good), Some(1.195337));
    for bad in [
        "row ota_offset, met on the schematic: 1.195337 uV (at most 1.7) at tt, sigma of 40 samples",
        "row ota_offset, met on the schematic: nan mV (at most 1.7) at tt, sigma of 40 samples",
        "row ota_offset, met on the schematic: 1.19e mV (at most 1.7) at tt, sigma of 40 samples",
        "row ota_offset, met on the schematic: 1.195337 mV (at most 1.7) at tt, sigma of 20 samples",
        "",
    ] {
        assert_eq!(sigma_of_forty(bad), None, "{bad}");
    }
}

/// The budget table of the drawn transconductor, which the notes set beside
/// the benches' figures. Run with --nocapture to see it.
#[test]
fn the_drawn_design_s_budgets_print_at_every_corner() {
    let budgets = Budgets::plan();
    let sizing = drawn_sizing(&data(), &budgets);
    let table = sizing::table(&sizing, &budgets);
    assert_eq!(table.lines().filter(|line| line.starts_with("| ")).count() >= 10, true, "{table}");
    println!("{table}");
}
