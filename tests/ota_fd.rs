use std::collections::HashMap;

use piploom::sizing::{self, Budgets, Data};

mod support;

/// G from a 10 mV step at the VTUNE that the sizing gives the drawn
/// devices, against the plan's 261 uS within 5 % and against the whole
/// gm / (1 + (gm + gmb + gds) Rdeg / 2) within 10 %, with Rdeg at tap T3, the
/// middle code 4. Both outputs sit within 10 mV of VCM.
#[test]
fn the_block_at_its_sized_vtune_gives_g_and_holds_its_common_mode() {
    let budgets = Budgets::plan();
    let devices = [support::drawn("ota_pair"), support::drawn("ota_tail"), support::drawn("ota_load")];
    let sizing = sizing::evaluate_with(&Data::read(&support::root().join("tables")).unwrap(), &budgets, devices).unwrap();
    let tt = &sizing.corners[0];
    assert_eq!(tt.corner.name, "tt");
    let cells = ["ota_pair", "ota_rdeg", "ota_switch", "ota_tail", "ota_load", "ota_cm_sense", "ota_cm_tail", "ota_cm_diode", "ota_cross", "ota_cross_tail", "ota_fd"];
    let folder = support::deck::folder("ota_fd_op", &cells);
    let text = support::deck::run(&folder, "ota_fd/op.cir", &[("VTUNE_V", format!("{:.6}", sizing.vtune_tt))]);
    let figures: HashMap<&str, f64> = ["outp_v", "outn_v", "g_s"].into_iter().map(|name| (name, support::deck::figure(&text, "op", name))).collect();

    // Hand figure, with T3 where the drawn string puts it
    let gm = tt.pair.gm_over_id * tt.id;
    let rdeg = sizing.rdeg / sizing::trim_ratios(sizing.rdeg).unwrap()[4];
    let hand = gm / (1.0 + (1.0 + tt.excess) * gm * rdeg / 2.0);
    let g = figures["g_s"];
    println!("G {:.2} uS, hand {:.2} uS (gm {:.1} uS, e {:.3}, Rdeg at T3 {:.0} ohm), VOUTP {:.4} V, VOUTN {:.4} V", g * 1e6, hand * 1e6, gm * 1e6, tt.excess, rdeg, figures["outp_v"], figures["outn_v"]);

    assert!((g / budgets.g - 1.0).abs() < 0.05, "G {g} against {}", budgets.g);
    assert!((g / hand - 1.0).abs() < 0.10, "G {g} against the hand figure {hand}");
    for name in ["outp_v", "outn_v"] {
        assert!((figures[name] - budgets.vcm).abs() < 0.010, "{name} {} against VCM {}", figures[name], budgets.vcm);
    }
}
