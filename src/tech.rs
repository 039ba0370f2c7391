use serde::Deserialize;

use crate::geometry::Nm;

// KIT, PORTS AND DEVICES
/// The one kit that descriptions may name.
pub const KIT: &str = "ihp-sg13g2";

/// The body pin of every cell: the guard ring, tied to the substrate or the n-well.
pub const BODY: &str = "B";

/// MOS devices of the kit that the tiler draws.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
pub enum Device {
    #[serde(rename = "sg13_lv_nmos")]
    LvNmos,
    #[serde(rename = "sg13_lv_pmos")]
    LvPmos,
}

impl Device {
    pub fn model(self) -> &'static str {
        match self {
            Device::LvNmos => "sg13_lv_nmos",
            Device::LvPmos => "sg13_lv_pmos",
        }
    }

    pub fn is_pmos(self) -> bool {
        self == Device::LvPmos
    }

    /// The ring that ties this device's body.
    pub fn guard(self) -> Guard {
        match self {
            Device::LvNmos => Guard::Substrate,
            Device::LvPmos => Guard::Nwell,
        }
    }
}

/// Guard rings: ptap in the substrate, ntap in an n-well.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Guard {
    Substrate,
    Nwell,
}

/// The kit's name for the resistor the tiler draws.
pub const RPPD_MODEL: &str = "rppd";

/// The kit's name for the MIM capacitor the tiler draws.
pub const MIM_MODEL: &str = "cap_cmim";

/// Device, model and symbol names of the kit, which no cell may take.
const KIT_NAMES: &str = include_str!("kit_names.txt");

pub fn is_kit_name(name: &str) -> bool {
    let name = name.to_ascii_lowercase();
    KIT_NAMES.lines().filter(|line| !line.starts_with('#')).any(|line| line == name)
}

// CELL SIZE
/// Largest side of a cell, from its guard ring or outer turn. The filter's
/// largest cells are its capacitor arrays, near 130 um, and the RF group's
/// largest spirals are 800 um (Table 1, geometries 12 to 15).
pub const CELL_MAX_SIDE: Nm = nm(1_000_000);

/// Drawing layers, numbered as in the kit's layer map (sg13g2.map) and
/// "SG13G2 Open Source Layout Rules", section 2.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    NSd,
    Metal1,
    PSd,
    Via1,
    Metal2,
    Via2,
    Metal3,
    NWell,
    SalBlock,
    ExtBlock,
    Via3,
    Metal4,
    Via4,
    Metal5,
    Mim,
    Vmim,
    TopVia1,
    TopMetal1,
    TopVia2,
    TopMetal2,
    /// Inductor marker, its pin boxes and its LA and LB texts.
    Ind,
    IndPin,
    IndText,
    PWellBlock,
    /// Keeps parasitic extraction off the inductor's metal.
    NoRcx,
    /// Device names for the LVS deck, such as inductor2.
    Text,
    /// Filler exclusion over a drawing layer, given by its GDS layer number.
    Nofill(i16),
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Activ => (1, 0),
            Layer::GatPoly => (5, 0),
            Layer::Cont => (6, 0),
            Layer::NSd => (7, 0),
            Layer::Metal1 => (8, 0),
            Layer::Metal2 => (10, 0),
            Layer::PSd => (14, 0),
            Layer::Via1 => (19, 0),
            Layer::Via2 => (29, 0),
            Layer::Metal3 => (30, 0),
            Layer::NWell => (31, 0),
            Layer::SalBlock => (28, 0),
            Layer::ExtBlock => (111, 0),
            Layer::Mim => (36, 0),
            Layer::Via3 => (49, 0),
            Layer::Metal4 => (50, 0),
            Layer::Via4 => (66, 0),
            Layer::Metal5 => (67, 0),
            Layer::TopVia1 => (125, 0),
            Layer::TopMetal1 => (126, 0),
            Layer::Vmim => (129, 0),
            Layer::TopVia2 => (133, 0),
            Layer::TopMetal2 => (134, 0),
            Layer::Ind => (27, 0),
            Layer::IndPin => (27, 2),
            Layer::IndText => (27, 25),
            Layer::PWellBlock => (46, 21),
            Layer::NoRcx => (148, 0),
            Layer::Text => (63, 0),
            Layer::Nofill(layer) => (layer, NOFILL_DATATYPE),
        }
    }

    /// Filler exclusion over this layer.
    pub fn nofill(self) -> Layer {
        Layer::Nofill(self.gds().0)
    }

    /// Pin purpose (datatype 2), "SG13G2 Open Source Layout Rules" section 7.4.
    pub fn pin_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Metal1 | Layer::Metal2 | Layer::Metal3 | Layer::Metal5 | Layer::TopMetal1 | Layer::TopMetal2 => {
                Some((self.gds().0, 2))
            }
            _ => None,
        }
    }

    /// Text purpose (datatype 25), from which the kit's LVS deck reads labels.
    pub fn text_gds(self) -> Option<(i16, i16)> {
        self.pin_gds().map(|(layer, _)| (layer, 25))
    }

    /// Name in the kit's technology LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Metal2 => Some("Metal2"),
            Layer::Metal3 => Some("Metal3"),
            Layer::Metal4 => Some("Metal4"),
            Layer::Metal5 => Some("Metal5"),
            Layer::TopMetal1 => Some("TopMetal1"),
            Layer::TopMetal2 => Some("TopMetal2"),
            _ => None,
        }
    }
}

const fn nm(value: i64) -> Nm {
    Nm(value)
}

// GRID
/// Section 3.1.
pub const GRID: Nm = nm(5);

// NWELL, SECTION 5.1
/// NW.c, enclosure of P+Activ.
pub const NWELL_ENCLOSE_PACTIV: Nm = nm(310);
/// NW.e, enclosure of an NWell tie.
pub const NWELL_ENCLOSE_TIE: Nm = nm(240);

// ACTIV, SECTION 5.5
/// Act.a.
pub const ACTIV_MIN_WIDTH: Nm = nm(150);
/// Act.b.
pub const ACTIV_SPACE: Nm = nm(210);
/// Act.c, drain or source extension beyond the gate.
pub const ACTIV_GATE_EXTENSION: Nm = nm(230);

// GATPOLY, SECTION 5.8
/// Gat.a1 and Gat.a2, channel length of the 1.2 V FETs.
pub const GATE_MIN_LENGTH: Nm = nm(130);
/// Gat.b.
pub const POLY_SPACE: Nm = nm(180);
/// Gat.c, end cap over Activ.
pub const POLY_ENDCAP: Nm = nm(180);
/// Gat.d, GatPoly space to Activ.
pub const POLY_ACTIV_SPACE: Nm = nm(70);

// PSD, SECTION 5.10
/// pSD.c, enclosure of P+Activ in NWell.
pub const PSD_ENCLOSE_PACTIV_NWELL: Nm = nm(180);
/// pSD.c1, enclosure of P+Activ in PWell.
pub const PSD_ENCLOSE_PACTIV_PWELL: Nm = nm(30);
/// pSD.d, space to unrelated N+Activ in PWell.
pub const PSD_SPACE_NACTIV: Nm = nm(180);
/// pSD.i, enclosure of a PFET gate.
pub const PSD_ENCLOSE_PGATE: Nm = nm(300);
/// pSD.j, space to an NFET gate.
pub const PSD_SPACE_NGATE: Nm = nm(300);
/// pSD.b, space or notch.
pub const PSD_SPACE: Nm = nm(310);

// EXTBLOCK, SECTION 5.12
/// EXTB.c, space to pSD.
pub const EXTBLOCK_PSD_SPACE: Nm = nm(310);

// SALBLOCK, SECTION 5.13
/// Sal.c, extension over GatPoly.
pub const SALBLOCK_EXTENSION: Nm = nm(200);

// CONT, SECTION 5.14
/// Cnt.a, the one contact size.
pub const CONT_SIZE: Nm = nm(160);
/// Cnt.b.
pub const CONT_SPACE: Nm = nm(180);
/// Cnt.c, Activ enclosure.
pub const ACTIV_ENCLOSE_CONT: Nm = nm(70);
/// Cnt.d, GatPoly enclosure.
pub const POLY_ENCLOSE_CONT: Nm = nm(70);
/// Cnt.e, contact on GatPoly to Activ.
pub const POLY_CONT_ACTIV_SPACE: Nm = nm(140);
/// Cnt.f, contact on Activ to GatPoly.
pub const ACTIV_CONT_POLY_SPACE: Nm = nm(110);

// METAL1, SECTION 5.16
/// M1.a.
pub const METAL1_MIN_WIDTH: Nm = nm(160);
/// M1.b.
pub const METAL1_SPACE: Nm = nm(180);
/// M1.c1, end cap enclosure of Cont.
pub const METAL1_ENDCAP_CONT: Nm = nm(50);
/// M1.e, space beside a line wider than 0.3 um.
pub const METAL1_WIDE_SPACE: Nm = nm(220);

// METAL2 TO METAL5, SECTION 5.17
/// Mn.a.
pub const METAL_MIN_WIDTH: Nm = nm(200);
/// Mn.b.
pub const METAL_SPACE: Nm = nm(210);
/// Mn.e applies above this width, so rails stay at or under it.
pub const METAL_WIDE_LINE: Nm = nm(390);
/// Mn.f, space beside a line wider than 10 um over a run above 10 um.
pub const METAL_PLATE_SPACE: Nm = nm(600);

// VIA1 TO VIA4, SECTIONS 5.19 AND 5.20
/// V1.a and Vn.a, the one via size.
pub const VIA_SIZE: Nm = nm(190);
/// V1.b and Vn.b.
pub const VIA_SPACE: Nm = nm(220);
/// V1.c and Vn.c, side enclosure by the metal below (0.01 on Metal1, 0.005 above).
pub const METAL1_ENCLOSE_VIA: Nm = nm(10);
/// V1.c1, Mn.c1 and Vn.c1, end cap enclosure.
pub const METAL_ENDCAP_VIA: Nm = nm(50);

// TOPVIA1, SECTION 5.21
/// TV1.a, the one TopVia1 size.
pub const TOPVIA1_SIZE: Nm = nm(420);
/// TV1.b.
pub const TOPVIA1_SPACE: Nm = nm(420);
/// TV1.c, Metal5 enclosure.
pub const METAL5_ENCLOSE_TOPVIA1: Nm = nm(100);
/// TV1.d, TopMetal1 enclosure.
pub const TOPMETAL1_ENCLOSE_TOPVIA1: Nm = nm(420);

// TOPMETAL1, SECTION 5.22
/// TM1.a.
pub const TOPMETAL1_MIN_WIDTH: Nm = nm(1640);
/// TM1.b.
pub const TOPMETAL1_SPACE: Nm = nm(1640);

// MIM, SECTION 6.11
/// MIM.a.
pub const MIM_MIN_WIDTH: Nm = nm(1140);
/// MIM.b.
pub const MIM_SPACE: Nm = nm(600);
/// MIM.c, Metal5 enclosure.
pub const METAL5_ENCLOSE_MIM: Nm = nm(600);
/// MIM.d, enclosure of TopVia1, which Vmim replaces inside the MIM.
pub const MIM_ENCLOSE_VIA: Nm = nm(360);
/// MIM.e, TopMetal1 space to MIM.
pub const TOPMETAL1_MIM_SPACE: Nm = nm(600);
/// MIM.f, least area of one MIM device in nm2 (1.30 um2).
pub const MIM_MIN_AREA_NM2: i64 = 1_300_000;
/// MIM.g, greatest area of one MIM device in nm2 (5625 um2).
pub const MIM_MAX_AREA_NM2: i64 = 5_625_000_000;
/// MIM.gR, greatest total MIM area in nm2 (174800 um2). The kit's deck checks
/// it on every cell, as a chip.
pub const MIM_MAX_TOTAL_AREA_NM2: i64 = 174_800_000_000;

/// Datatype of filler exclusion, section 2.
pub const NOFILL_DATATYPE: i16 = 23;

/// Layers whose filler the inductor keeps out, as the kit's inductor2 does.
pub const NOFILL_LAYERS: [Layer; 9] = [
    Layer::Activ,
    Layer::GatPoly,
    Layer::Metal1,
    Layer::Metal2,
    Layer::Metal3,
    Layer::Metal4,
    Layer::Metal5,
    Layer::TopMetal1,
    Layer::TopMetal2,
];

/// GFil.i, longest side of one GatPoly:nofill shape, section 5.9. The deck
/// merges touching shapes before it measures them.
pub const GATPOLY_NOFILL_MAX_SIDE: Nm = nm(400_000);
/// Gap between GatPoly:nofill tiles, under GFil.b (0.70 um), so that no
/// GatPoly filler fits in it.
pub const GATPOLY_NOFILL_GAP: Nm = nm(500);

// TOPVIA2, SECTION 5.24
/// TV2.a, the one TopVia2 size.
pub const TOPVIA2_SIZE: Nm = nm(900);
/// TV2.b, TopVia2 space.
pub const TOPVIA2_SPACE: Nm = nm(1_060);
/// TV2.c and TV2.d, TopMetal1 and TopMetal2 enclosure of TopVia2.
pub const TOPVIA2_ENCLOSURE: Nm = nm(500);

// TOPMETAL2, SECTION 5.25
/// TM2.a, TopMetal2 width.
pub const TOPMETAL2_MIN_WIDTH: Nm = nm(2_000);
/// TM2.b, TopMetal2 space or notch.
pub const TOPMETAL2_SPACE: Nm = nm(2_000);
/// TM2.bR, TopMetal2 space to a line wider than 5 um over a run of more than
/// 50 um. The rules check it outside IND only.
pub const TOPMETAL2_WIDE_SPACE: Nm = nm(5_000);

// METAL SLITS, SECTION 7.3
/// Slt.c, widest metal that needs no slit.
pub const METAL_MAX_UNSLIT_WIDTH: Nm = nm(30_000);

// LATCH-UP, SECTION 7.2.2
/// LU.b, N+Activ in PWell to a substrate tie.
pub const LATCHUP_TIE_DISTANCE: Nm = nm(20_000);

// DEVICE MODELS
/// Smallest total width the sg13_lv models take (wmin in sg13g2_moslv_mod.lib),
/// equal to Act.a.
pub const MOS_MIN_FINGER_WIDTH: Nm = ACTIV_MIN_WIDTH;
/// Largest finger width the tiler draws.
pub const MOS_MAX_FINGER_WIDTH: Nm = nm(10_000);
/// Longest channel the tiler draws.
pub const MOS_MAX_LENGTH: Nm = nm(10_000);

// RPPD, SECTION 6.3
/// Rppd.a, GatPoly width.
pub const RPPD_MIN_WIDTH: Nm = nm(500);
/// Rppd.b, pSD enclosure of GatPoly.
pub const RPPD_PSD_ENCLOSURE: Nm = nm(180);
/// Rppd.c, SalBlock space to Cont, both the least and the most.
pub const RPPD_SALBLOCK_CONT_SPACE: Nm = nm(200);
/// Rppd.d, EXTBlock enclosure of GatPoly.
pub const RPPD_EXTBLOCK_ENCLOSURE: Nm = nm(180);
/// Rppd.e, SalBlock length.
pub const RPPD_MIN_LENGTH: Nm = nm(500);
/// Widest and longest rppd unit the tiler draws.
pub const RPPD_MAX_WIDTH: Nm = nm(20_000);
pub const RPPD_MAX_LENGTH: Nm = nm(50_000);

// RPPD FIGURES
// "SG13G2 Open Source Process Specification", section 2.8, target values.
/// RSRPPD, sheet resistance in ohm per square.
pub const RPPD_SHEET_OHM: f64 = 260.0;
/// DWRPPD, electrical width over drawn width, in um.
pub const RPPD_WIDTH_DELTA_UM: f64 = 0.006;
/// RCRPPD, metal-to-body resistance of one head, in ohm um.
pub const RPPD_HEAD_OHM_UM: f64 = 35.0;

// TOP METAL FIGURES
/// TopMetal1 sheet resistance in ohm per square and TopVia2 resistance in ohm,
/// typical, from the kit's Magic extraction rules as for Metal1.
pub const TOPMETAL1_SHEET_OHM: f64 = 0.018;
pub const TOPVIA2_OHM: f64 = 1.1;
/// TTM1, TopMetal1 thickness in um, section 2.16.
pub const TOPMETAL1_THICKNESS_UM: f64 = 2.0;

// METAL1 FIGURES
/// Metal1 sheet resistance in ohm per square, typical. We read it from the
/// kit's Magic extraction rules (style ngspice, typical variant), since no text
/// copy of the process specification's table is at hand.
pub const METAL1_SHEET_OHM: f64 = 0.110;

// CAP_CMIM UNITS
/// Longest side of a unit the tiler draws.
pub const MIM_MAX_SIDE: Nm = nm(100_000);
/// CMIMA, area capacitance in fF/um2, "SG13G2 Open Source Process Specification"
/// section 2.12. The kit's cap_cmim model carries the same value at the typical corner.
pub const MIM_AREA_CAPACITANCE: f64 = 1.5;
/// CMIMP, perimeter capacitance in fF/um, section 2.12 (40 aF/um).
pub const MIM_PERIMETER_CAPACITANCE: f64 = 0.040;

// TOPMETAL2 FIGURES
// "SG13G2 Open Source Process Specification", target values.
/// TTM2, thickness in um, section 2.16.
pub const TOPMETAL2_THICKNESS_UM: f64 = 3.0;
/// RSTM2, sheet resistance in ohm per square, section 2.13.
pub const TOPMETAL2_SHEET_OHM: f64 = 11e-3;
/// RSBLK, substrate resistivity in ohm m (50 ohm cm), section 2.13.
pub const SUBSTRATE_RESISTIVITY_OHM_M: f64 = 0.50;
/// Oxide under TopMetal2 over field, section 2.16, in nanometres: TSTI, TILD0,
/// TMET1, TILD1, TMET2, TILD2, TMET3, TILD3, TMET4, TILD4, TMET5, TILDTM1,
/// TTM1 and TILTM2. The metal layers count because the spiral keeps every
/// lower metal out, so their levels are filled with oxide.
pub const TOPMETAL2_STACK_NM: [f64; 14] = [400.0, 640.0, 420.0, 540.0, 490.0, 540.0, 490.0, 540.0, 490.0, 540.0, 490.0, 850.0, 2000.0, 2800.0];
/// Relative permittivity of the oxide stack, as the process specification's
/// oxide thickness extraction takes it (section 4, A.x).
pub const OXIDE_PERMITTIVITY: f64 = 3.9;
