use std::collections::HashMap;
use std::f64::consts::PI;
use std::process::Command;
use std::sync::OnceLock;

mod support;

use support::root;

/// Figures of spiral_g03 from benches/spiral_figures.sh, by mode, run and
/// name, run once for both tests in a folder of their own.
fn figures() -> &'static HashMap<String, f64> {
    static FIGURES: OnceLock<HashMap<String, f64>> = OnceLock::new();
    FIGURES.get_or_init(|| run("spiral_g03"))
}

fn run(cell: &str) -> HashMap<String, f64> {
    let out = root().join(format!("target/spiral-figures/{cell}.txt"));
    std::fs::create_dir_all(out.parent().unwrap()).unwrap();
    let output = Command::new("bash")
        .arg("benches/spiral_figures.sh")
        .arg(cell)
        .arg(&out)
        .env("PIPLOOM", env!("CARGO_BIN_EXE_piploom"))
        .env("RUN", root().join(format!("target/spiral-figures/{cell}")))
        .current_dir(root())
        .output()
        .expect("bash did not start");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = std::fs::read_to_string(&out).unwrap_or_else(|e| panic!("{}: {e}", out.display()));
    text.lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(words.len(), 4, "unparsed {line:?}");
            let value: f64 = words[3].parse().unwrap_or_else(|_| panic!("unparsed {line:?}"));
            assert!(value.is_finite(), "{line:?}");
            (words[..3].join(" "), value)
        })
        .collect()
}

/// Q of spiral_g03 at 2.4 GHz, far below its self-resonance near 76 GHz.
/// Ls = 0.9424 nH (Greenhouse). Rs at 2.4 GHz: TopMetal2 skin depth
/// sqrt(3.3e-8 / (pi 2.4e9 mu0)) = 1.866 um, current depth
/// 1.866 (1 - exp(-3 / 1.866)) = 1.490 um, so the turns give
/// 0.011 x 3 / 1.490 x 890 / 5 = 3.942 ohm. The underpass: TopMetal1 depth
/// 1.949 (1 - exp(-2 / 1.949)) = 1.247 um, 0.018 x 2 / 1.247 x 12 = 0.346 ohm,
/// and four TopVia2 0.275 ohm. Rs = 4.563 ohm and
/// Q = 2 pi 2.4e9 x 0.9424e-9 / 4.563 = 3.115.
#[test]
fn q_below_resonance_matches_2_pi_f_l_over_rs() {
    let q = figures()["single at_2g4 q_at"];
    let hand = 2.0 * PI * 2.4e9 * 0.9424e-9 / 4.563;
    println!("Q at 2.4 GHz: ngspice {q:.3}, hand {hand:.3}");
    assert!((q / hand - 1.0).abs() < 0.10, "{q} against {hand}");
}

/// Self-resonance of spiral_g03 with LB on ground. LA sees Cox / 2 =
/// 39.12 fF in series with Csi / 2 = 5.268 fF, 4.643 fF, so
/// 1 / (2 pi sqrt(0.9424e-9 x 4.643e-15)) = 76.08 GHz.
#[test]
fn resonance_matches_its_own_l_and_c() {
    let resonance = figures()["single at_1g srf_hz"];
    let capacitance = 39.12e-15 * 5.268e-15 / (39.12e-15 + 5.268e-15);
    let hand = 1.0 / (2.0 * PI * (0.9424e-9_f64 * capacitance).sqrt());
    println!("self-resonance: ngspice {:.2} GHz, hand {:.2} GHz", resonance * 1e-9, hand * 1e-9);
    assert!((resonance / hand - 1.0).abs() < 0.10, "{resonance} against {hand}");
}
