use piploom::inductor::lumped::Lumped;
use piploom::Error;

const LENGTH: f64 = 900e-6;
const WIDTH: f64 = 5e-6;
const OUTER: f64 = 100e-6;
const FREQUENCY: f64 = 10e6;

/// Hand figures are typed out, so they must land within this of the code's.
const TOLERANCE: f64 = 1e-3;

fn geometry_3() -> Lumped {
    Lumped::new(1.09e-9, LENGTH, WIDTH, OUTER, FREQUENCY).unwrap()
}

fn close(name: &str, computed: f64, hand: f64) {
    println!("{name}: piploom {computed:.5e}, by hand {hand:.5e}");
    assert!((computed / hand - 1.0).abs() < TOLERANCE, "{name}: piploom {computed}, by hand {hand}");
}

// HAND CALCULATION AT 5 UM WIDTH
/// Geometry 3 of Table 1, 900 um of 5 um TopMetal2 at 10 MHz.
///
/// rho = 11 mohm x 3.0 um = 3.3e-8 ohm m, delta = sqrt(3.3e-8 / (pi 1e7 mu0)) = 28.91 um,
/// delta (1 - exp(-3.0 / 28.91)) = 2.8499 um, Rs = 3.3e-8 x 900e-6 / (5e-6 x 2.8499e-6) = 2.0843 ohm.
#[test]
fn rs_matches_the_hand_calculation() {
    close("Rs", geometry_3().rs, 2.0843);
}

/// h = 0.4 + 0.64 + 0.42 + 4 x 0.54 + 4 x 0.49 + 0.85 + 2.0 + 2.8 = 11.23 um,
/// area term 3.9 eps0 / h = 3.0749 aF/um2 over 4500 um2 = 13.837 fF,
/// edge term 3.9 eps0 x 1.40 (3.0 / 11.23)^0.222 = 36.062 aF/um over 1810 um = 65.272 fF.
#[test]
fn cox_matches_the_hand_calculation() {
    close("Cox", geometry_3().cox, 13.837e-15 + 65.272e-15);
}

/// Rsi = 0.5 ohm m x 100 um / (100 um)^2 = 5000 ohm, Csi = 11.9 eps0 x 100 um = 10.537 fF.
#[test]
fn substrate_matches_the_hand_calculation() {
    let network = geometry_3();
    close("Rsi", network.rsi, 5000.0);
    close("Csi", network.csi, 10.537e-15);
}

/// Magic extracted 70.975 fF from a drawn 900 um by 5 um TopMetal2 line, its
/// 3.233 aF/um2 and 31.175 aF/um over substrate. Ours is 11 % above it, and an
/// area term alone would hold 19 % of it.
#[test]
fn cox_is_near_magic_and_far_from_area_only() {
    let cox = geometry_3().cox;
    let magic = 70.975e-15;
    println!("Cox: piploom {:.2} fF, Magic {:.2} fF", cox * 1e15, magic * 1e15);
    assert!((cox / magic - 1.0).abs() < 0.15, "Cox {cox} against {magic}");
    assert!(13.837e-15 / magic < 0.25);
}

// SKIN EFFECT
#[test]
fn rs_falls_to_the_sheet_value_at_low_frequency() {
    let network = Lumped::new(1e-9, LENGTH, WIDTH, OUTER, 1.0).unwrap();
    close("Rs at 1 Hz", network.rs, 11e-3 * 180.0);
}

#[test]
fn rs_rises_with_frequency() {
    let at = |frequency| Lumped::new(1e-9, LENGTH, WIDTH, OUTER, frequency).unwrap().rs;
    assert!(at(1e9) > at(1e8) && at(1e8) > at(1e7));
    assert!(at(1e7) < at(1e9));
}

// SUBCIRCUIT
#[test]
fn subcircuit_writes_ls_through_mu0() {
    let text = geometry_3().subcircuit("g03");
    assert!(text.starts_with(".subckt g03 LA LB SUB\n"), "{text}");
    assert!(text.contains(".param mu0 = 1.25663706212e-6\n"), "{text}");
    // K = 1.09e-9 / 1.2566e-6 = 8.6739e-4 m
    assert!(text.contains("Ls LA mid {mu0 * 8.67394"), "{text}");
    assert!(text.ends_with(".ends g03\n"), "{text}");
}

#[test]
fn subcircuit_halves_cox_and_csi_and_doubles_rsi_at_each_port() {
    let network = geometry_3();
    let text = network.subcircuit("g03");
    for port in ["LA", "LB"] {
        let node = format!("sub_{}", port.to_lowercase());
        let line = |element: &str| {
            let start = format!("{element}_{port} ");
            let line = text.lines().find(|l| l.starts_with(&start)).unwrap_or_else(|| panic!("no {start} in {text}"));
            let fields: Vec<&str> = line.split_whitespace().collect();
            (fields[1].to_string(), fields[2].to_string(), fields[3].parse::<f64>().unwrap())
        };
        let (a, b, cox) = line("Cox");
        assert_eq!((a.as_str(), b.as_str()), (port, node.as_str()));
        close("Cox half", cox, network.cox / 2.0);
        let (a, b, csi) = line("Csi");
        assert_eq!((a.as_str(), b.as_str()), (node.as_str(), "SUB"));
        close("Csi half", csi, network.csi / 2.0);
        let (a, b, rsi) = line("Rsi");
        assert_eq!((a.as_str(), b.as_str()), (node.as_str(), "SUB"));
        close("Rsi twice", rsi, network.rsi * 2.0);
    }
}

// REFUSED INPUTS
#[test]
fn smallest_positive_inputs_are_taken() {
    assert!(Lumped::new(f64::MIN_POSITIVE, 1e-9, 1e-9, 1e-9, 1e-9).is_ok());
}

#[test]
fn zero_negative_and_garbled_inputs_are_refused() {
    let good = [1e-9, LENGTH, WIDTH, OUTER, FREQUENCY];
    let names = ["inductance", "length", "width", "outer", "frequency"];
    for (index, name) in names.iter().enumerate() {
        for bad in [0.0, -f64::MIN_POSITIVE, f64::NAN, f64::INFINITY] {
            let mut inputs = good;
            inputs[index] = bad;
            let result = Lumped::new(inputs[0], inputs[1], inputs[2], inputs[3], inputs[4]);
            match result {
                Err(Error::Lumped { input, .. }) => assert_eq!(input, *name),
                Err(other) => panic!("{name} = {bad} was refused as {other}"),
                Ok(network) => panic!("{name} = {bad} was taken: {network:?}"),
            }
        }
    }
}
