use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use piploom::geometry::Nm;
use piploom::kinds::res_array::report::{figures, heads_fraction, link_ohm, trim_range, unit_ohm, ResFigures, Tap, HEADS_LIMIT, TRIM_TOLERANCE};
use piploom::kinds::res_array::ResArray;
use piploom::kinds::{self, Description};

mod support;
use support::{case, refusal};

// CASES
const REFUSED: &[&str] = &[
    "res_unknown_key",
    "res_missing_tap_high",
    "res_in_nwell",
    "res_unit_w_under_rppd_a",
    "res_unit_l_under_rppd_e",
    "res_tap_low_text",
    "res_tap_high_at_tap_low",
    "res_taps_collide",
    "res_series_18",
    "res_tap_outside",
];

fn res_array(path: &Path) -> ResArray {
    match kinds::load(path) {
        Ok(Description::ResArray(d)) => d,
        Ok(other) => panic!("{} loaded as {other:?}", path.display()),
        Err(e) => panic!("{e}"),
    }
}

fn load_case(name: &str) -> ResArray {
    res_array(&case(name))
}

fn res_trim() -> ResArray {
    res_array(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/res_trim.toml"))
}

// KEYS
#[test]
fn res_unknown_key_is_refused() {
    refusal("res_unknown_key", &["tap_count", "unknown field", "in kind res_array"]);
}

#[test]
fn res_missing_key_is_refused() {
    refusal("res_missing_tap_high", &["tap_high is missing", "kind res_array needs it"]);
}

#[test]
fn rppd_in_an_nwell_ring_is_refused() {
    refusal("res_in_nwell", &["guard = \"nwell\"", "rppd sits in a substrate ring"]);
}

#[test]
fn tap_ratio_as_text_is_refused() {
    refusal("res_tap_low_text", &["tap_low = \"0.80\"", "invalid type: string", "expected f64", "in kind res_array"]);
}

#[test]
fn tap_high_at_tap_low_is_refused() {
    refusal("res_tap_high_at_tap_low", &["tap_high = 1", "tap_high is above tap_low = 1"]);
}

// RPPD RULES
#[test]
fn unit_w_under_rppd_a_is_refused() {
    refusal("res_unit_w_under_rppd_a", &["unit_w = 0.495", "Rppd.a", "minimum 0.500 um"]);
}

#[test]
fn unit_w_at_rppd_a_loads() {
    assert_eq!(load_case("res_unit_w_at_rppd_a").unit_w, Nm(500));
}

#[test]
fn unit_l_under_rppd_e_is_refused() {
    refusal("res_unit_l_under_rppd_e", &["unit_l = 0.495", "Rppd.e", "minimum 0.500 um"]);
}

#[test]
fn unit_l_at_rppd_e_loads() {
    assert_eq!(load_case("res_unit_l_at_rppd_e").unit_l, Nm(500));
}

// TAPS THAT DON'T FIT
#[test]
fn colliding_taps_are_refused() {
    refusal(
        "res_taps_collide",
        &["taps = 8", "a tap count that doesn't fit the units", "T2 and T3 both sit after 15 units of series = 20"],
    );
}

#[test]
fn series_under_the_least_that_fits_is_refused() {
    refusal("res_series_18", &["taps = 8", "T0 and T1 both sit after 12 units of series = 18"]);
}

#[test]
fn least_series_that_fits_loads() {
    assert_eq!(load_case("res_series_19").tap_units(), vec![12, 13, 14, 15, 16, 17, 18, 19]);
}

#[test]
fn tap_outside_the_string_is_refused() {
    refusal("res_tap_outside", &["taps = 2", "T0 sits after 0 units, outside the string of series = 6"]);
}

#[test]
fn refused_res_description_writes_nothing() {
    let scratch = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("res_array_refused");
    let _ = std::fs::remove_dir_all(&scratch);
    for name in REFUSED {
        for command in ["layout", "lef", "netlist"] {
            let folder = scratch.join(format!("{name}_{command}"));
            let output = Command::new(env!("CARGO_BIN_EXE_piploom"))
                .arg(command)
                .arg(case(name))
                .arg(&folder)
                .output()
                .expect("piploom did not start");
            let stderr = String::from_utf8_lossy(&output.stderr);
            assert!(!output.status.success(), "piploom {command} {name} exited with success");
            assert!(stderr.contains(&case(name).display().to_string()), "piploom {command} {name} said {stderr:?}");
            assert!(!folder.exists() || std::fs::read_dir(&folder).unwrap().next().is_none(), "piploom {command} {name} wrote into {}", folder.display());
        }
    }
    let _ = std::fs::remove_dir_all(&scratch);
}

// NETLIST
/// The device lines of a netlist, split into words.
fn devices(text: &str) -> Vec<Vec<String>> {
    text.lines().filter(|l| l.starts_with('X')).map(|l| l.split_whitespace().map(str::to_string).collect()).collect()
}

#[test]
fn every_unit_has_one_rppd_line() {
    let d = res_trim();
    let text = Description::ResArray(d.clone()).netlist();
    assert!(text.starts_with(".subckt res_trim A T0 T1 T2 T3 T4 T5 T6 T7 B\n"), "{text}");
    let lines = devices(&text);
    assert_eq!(lines.len(), 67 + 2);
    for line in &lines {
        assert_eq!(line[3..], ["B", "rppd", "w=3u", "l=0.555u", "b=0"], "{line:?}");
    }
    assert!(!text.contains(" m="), "res_trim uses m=");
}

#[test]
fn dummies_have_both_heads_on_the_ring() {
    let lines = devices(&Description::ResArray(res_trim()).netlist());
    let dummies: Vec<&Vec<String>> = lines.iter().filter(|l| l[0].starts_with("XDUMMY")).collect();
    assert_eq!(dummies.len(), 2);
    for dummy in dummies {
        assert_eq!(dummy[1..4], ["B", "B", "B"], "{dummy:?}");
    }
}

/// Units from A to every node, walking the netlist's positions one at a time.
fn units_from_a(text: &str) -> HashMap<String, u32> {
    let mut distance = HashMap::from([("A".to_string(), 0)]);
    let lines = devices(text);
    loop {
        let before = distance.len();
        for line in lines.iter().filter(|l| l[1] != "B") {
            if let (Some(units), None) = (distance.get(&line[1]).copied(), distance.get(&line[2])) {
                distance.insert(line[2].clone(), units + 1);
            }
        }
        if distance.len() == before {
            return distance;
        }
    }
}

#[test]
fn each_tap_sits_after_its_units() {
    let d = res_trim();
    let distance = units_from_a(&Description::ResArray(d.clone()).netlist());
    let expected = [43, 46, 49, 52, 55, 59, 63, 67];
    assert_eq!(d.tap_units(), expected);
    for (k, units) in expected.iter().enumerate() {
        assert_eq!(distance.get(&format!("T{k}")), Some(units), "T{k}");
    }
}

#[test]
fn parallel_units_share_both_nodes() {
    let text = std::fs::read_to_string(case("res_series_19")).unwrap().replace("parallel = 1", "parallel = 2");
    let d = match kinds::parse(&text) {
        Ok(Description::ResArray(d)) => d,
        other => panic!("{other:?}"),
    };
    let text = Description::ResArray(d).netlist();
    let lines = devices(&text);
    assert_eq!(lines.len(), 2 * 19 + 2);
    let first: Vec<&Vec<String>> = lines.iter().filter(|l| l[1] == "A").collect();
    assert_eq!(first.len(), 2);
    assert_eq!(first[0][2], first[1][2]);
    assert_eq!(units_from_a(&text).get("T7"), Some(&19));
}

// RESISTANCE AGAINST HAND CALCULATION
#[test]
fn unit_of_2_by_10_um_reads_1331_ohm() {
    // 260 ohm x 10 / 2.006 = 1296.1 ohm of body, 2 x 35 / 2 = 35 ohm of heads.
    let ohm = unit_ohm(Nm(2000), Nm(10_000));
    assert!((ohm - 1331.11).abs() < 0.01, "{ohm}");
}

#[test]
fn parallel_units_halve_every_tap() {
    let text = std::fs::read_to_string(case("res_series_19")).unwrap();
    let single = match kinds::parse(&text) {
        Ok(Description::ResArray(d)) => figures(&d),
        other => panic!("{other:?}"),
    };
    let double = match kinds::parse(&text.replace("parallel = 1", "parallel = 2")) {
        Ok(Description::ResArray(d)) => figures(&d),
        other => panic!("{other:?}"),
    };
    // The units of a position halve, while the head bar between two
    // positions runs twice as far across two units side by side.
    for (one, two) in single.taps.iter().zip(&double.taps) {
        let bars = (one.units - 1) as f64;
        let units = |figures: &ResFigures, tap: &Tap| tap.ohm - bars * figures.link_ohm;
        assert!((units(&single, one) / units(&double, two) - 2.0).abs() < 1e-9, "{one:?} {two:?}");
        assert!((double.link_ohm / single.link_ohm - 2.0).abs() < 1e-9);
    }
}

#[test]
fn middle_taps_of_res_trim_sit_near_3_83_kohm() {
    let taps = figures(&res_trim()).taps;
    assert!(taps[3].ohm < 3830.0 && taps[4].ohm > 3830.0, "{:?} {:?}", taps[3], taps[4]);
    let centre = (taps[3].ohm * taps[4].ohm).sqrt();
    assert!((centre / 3830.0 - 1.0).abs() < 0.01, "{centre}");
}

// TRIM RANGE (PLAN REVIEW R4)
#[test]
fn res_trim_spans_0_80_to_1_25_in_steps_of_6_6_percent() {
    let figures = figures(&res_trim());
    let first = &figures.taps[0];
    let last = figures.taps.last().unwrap();
    assert!((first.ratio / 0.80 - 1.0).abs() <= TRIM_TOLERANCE, "{first:?}");
    assert!((last.ratio / 1.25 - 1.0).abs() <= TRIM_TOLERANCE, "{last:?}");
    assert!((figures.step / 1.066 - 1.0).abs() < 1e-3, "{}", figures.step);
    let range = trim_range(&figures).unwrap();
    assert_eq!(range.misses(TRIM_TOLERANCE), Vec::<String>::new(), "{range:?}");
}

#[test]
fn series_64_puts_a_ratio_just_past_one_percent() {
    // T2 sits after 47 of 64 units: 1.009 % over its target on the units
    // alone and 1.008 % with the head bars, while every step is within 0.9 %.
    let range = trim_range(&figures(&load_case("res_trim_64"))).unwrap();
    let misses = range.misses(TRIM_TOLERANCE);
    assert_eq!(misses.len(), 1, "{misses:?}");
    assert!(misses[0].starts_with("the ratio of T2 is 1.008 %"), "{misses:?}");
}

#[test]
fn series_66_puts_a_step_past_one_percent() {
    // Every ratio is within 0.9 %, but T3 to T4 is 51 to 55 units, 1.182 %
    // off on the units alone and 1.183 % with the head bars.
    let range = trim_range(&figures(&load_case("res_trim_66"))).unwrap();
    let misses = range.misses(TRIM_TOLERANCE);
    assert_eq!(misses.len(), 1, "{misses:?}");
    assert!(misses[0].starts_with("the step T3 to T4 is 1.183 %"), "{misses:?}");
}

/// Eight taps exactly on the geometric targets from 0.80 to 1.25.
fn ideal() -> ResFigures {
    let step = (1.25f64 / 0.80).powf(1.0 / 7.0);
    let taps = (0..8)
        .map(|k| {
            let target = 0.80 * step.powi(k);
            Tap { port: format!("T{k}"), units: 0, ohm: target * 1000.0, ratio: target, target }
        })
        .collect();
    ResFigures { unit_ohm: 1.0, link_ohm: 0.0, heads_fraction: 0.0, nominal_ohm: 1000.0, step, taps }
}

fn scaled(factors: &[(usize, f64)]) -> ResFigures {
    let mut figures = ideal();
    for (k, factor) in factors {
        figures.taps[*k].ratio *= factor;
    }
    figures
}

fn all_scaled(factor: f64) -> ResFigures {
    scaled(&(0..8).map(|k| (k, factor)).collect::<Vec<_>>())
}

#[test]
fn ratios_just_past_one_percent_miss() {
    let misses = trim_range(&all_scaled(1.0101)).unwrap().misses(TRIM_TOLERANCE);
    assert_eq!(misses.len(), 1, "{misses:?}");
    assert!(misses[0].starts_with("the ratio of"), "{misses:?}");
    let misses = trim_range(&all_scaled(0.9899)).unwrap().misses(TRIM_TOLERANCE);
    assert_eq!(misses.len(), 1, "{misses:?}");
}

#[test]
fn ratios_just_within_one_percent_pass() {
    for factor in [1.0099, 0.9901] {
        let range = trim_range(&all_scaled(factor)).unwrap();
        assert!(range.misses(TRIM_TOLERANCE).is_empty(), "{range:?}");
    }
}

#[test]
fn a_step_just_past_one_percent_misses() {
    // 0.995 / 1.006 is 1.09 % short of the step; neither tap is 1 % off.
    let misses = trim_range(&scaled(&[(4, 1.006), (5, 0.995)])).unwrap().misses(TRIM_TOLERANCE);
    assert_eq!(misses, vec!["the step T4 to T5 is 1.093 % from the geometric step".to_string()]);
}

#[test]
fn a_step_just_within_one_percent_passes() {
    // 0.9955 / 1.005 is 0.95 % short of the step.
    let range = trim_range(&scaled(&[(4, 1.005), (5, 0.9955)])).unwrap();
    assert!(range.misses(TRIM_TOLERANCE).is_empty(), "{range:?}");
}

#[test]
fn the_worst_ratio_is_found_in_both_orders() {
    let range = trim_range(&scaled(&[(2, 1.003), (5, 1.007)])).unwrap();
    assert_eq!(range.worst_ratio.0, "T5");
    let range = trim_range(&scaled(&[(2, 1.007), (5, 1.003)])).unwrap();
    assert_eq!(range.worst_ratio.0, "T2");
}

#[test]
fn the_worst_step_is_found_in_both_orders() {
    // The end taps each take part in one step only.
    let range = trim_range(&scaled(&[(0, 1.003), (7, 1.007)])).unwrap();
    assert_eq!(range.worst_step.0, "T6 to T7");
    let range = trim_range(&scaled(&[(0, 1.007), (7, 1.003)])).unwrap();
    assert_eq!(range.worst_step.0, "T0 to T1");
}

#[test]
fn one_tap_cannot_be_judged() {
    let mut figures = ideal();
    figures.taps.truncate(1);
    assert!(trim_range(&figures).is_err());
}

#[test]
fn a_garbled_ratio_cannot_be_judged() {
    for bad in [f64::NAN, 0.0, -0.8, f64::INFINITY] {
        let mut figures = ideal();
        figures.taps[3].ratio = bad;
        assert!(trim_range(&figures).is_err(), "ratio {bad}");
        let mut figures = ideal();
        figures.taps[3].target = bad;
        assert!(trim_range(&figures).is_err(), "target {bad}");
    }
    let mut figures = ideal();
    figures.step = f64::NAN;
    assert!(trim_range(&figures).is_err());
}

// HEADS AND LINKS
#[test]
fn link_and_heads_of_res_trim_by_hand() {
    // Link: 0.110 ohm/sq x (3.0 + 0.3) um / 1.0 um = 0.363 ohm.
    // Heads: 2 x 35 ohm um / 3.0 um = 23.333 ohm of 71.337 ohm, 32.71 %.
    let d = res_trim();
    assert!((link_ohm(&d) - 0.363).abs() < 1e-9, "{}", link_ohm(&d));
    assert!((heads_fraction(d.unit_w, d.unit_l) - 23.3333 / 71.3371).abs() < 1e-5);
}

#[test]
fn heads_just_inside_and_just_past_the_limit() {
    // At w = 3 um the heads are 23.333 ohm, and 19 x 23.333 ohm of body needs
    // l = 443.33 x 3.006 / 260 = 5.1257 um.
    assert!(heads_fraction(Nm(3000), Nm(5130)) <= HEADS_LIMIT);
    assert!(heads_fraction(Nm(3000), Nm(5125)) > HEADS_LIMIT);
}

/// The heads of res_trim are over the limit, so the case stays in as a listed
/// miss: the row must name the figure while it holds and go once it does not.
#[test]
fn heads_of_res_trim_are_held_to_the_pending_list() {
    let d = res_trim();
    let fraction = heads_fraction(d.unit_w, d.unit_l);
    let pending = std::fs::read_to_string(support::root().join("signoff/pending")).expect("signoff/pending");
    let row = pending.lines().find(|line| line.starts_with("miss:res_trim_heads "));
    if fraction > HEADS_LIMIT {
        let figure = format!("{:.2} %", fraction * 100.0);
        let row = row.unwrap_or_else(|| panic!("the heads are {figure} of a unit and signoff/pending lists no miss:res_trim_heads"));
        assert!(row.contains(&figure), "{row:?} does not give {figure}");
    } else {
        assert!(row.is_none(), "the heads are within the limit and signoff/pending still lists {row:?}");
    }
}

/// The three attempts at a unit whose heads are at most 5 %, each of which
/// gives up something the string needs: its width, its nominal value or its
/// taps (doc/kinds.md, "Heads and drift").
#[test]
fn each_attempt_at_short_heads_gives_up_width_value_or_taps() {
    let attempt = |name: &str| support::root().join(format!("tests/cases/res_heads/attempt_{name}.toml"));
    let load = |name: &str| match kinds::load(&attempt(name)) {
        Ok(Description::ResArray(d)) => d,
        other => panic!("{name}: {other:?}"),
    };

    // 20 um by 5.2 um: heads 4.92 %, but the string is 1403 um wide, and the
    // description is refused as wider than the largest cell.
    assert!(heads_fraction(Nm::from_um(20.0), Nm::from_um(5.2)) <= HEADS_LIMIT);
    match kinds::load(&attempt("wide")) {
        Err(piploom::Error::Size { width, .. }) => assert!(width > 1400.0, "{width}"),
        other => panic!("wide: {other:?}"),
    }

    // 3 um by 5.2 um with 67 positions: heads 4.93 %, but 25.4 kohm nominal.
    let long = load("long");
    assert!(heads_fraction(long.unit_w, long.unit_l) <= HEADS_LIMIT);
    assert!(figures(&long).nominal_ohm > 25_000.0);

    // The same unit with the 10 positions of 3.83 kohm: the taps collide.
    let message = kinds::load(&attempt("short")).unwrap_err().to_string();
    assert!(message.contains("T1 and T2 both sit after 7 units of series = 10"), "{message}");
}
