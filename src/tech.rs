//! SG13G2 layers, design-rule values and device limits used by the generators.

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub number: i16,
    pub datatype: i16,
}

const fn layer(name: &'static str, number: i16, datatype: i16) -> Layer {
    Layer { name, number, datatype }
}

pub const ACTIV: Layer = layer("Activ", 1, 0);
pub const GATPOLY: Layer = layer("GatPoly", 5, 0);
pub const GATPOLY_PIN: Layer = layer("GatPoly.pin", 5, 2);
pub const CONT: Layer = layer("Cont", 6, 0);
pub const METAL1: Layer = layer("Metal1", 8, 0);
pub const METAL1_PIN: Layer = layer("Metal1.pin", 8, 2);
pub const METAL1_TEXT: Layer = layer("Metal1.text", 8, 25);
pub const METAL2: Layer = layer("Metal2", 10, 0);
pub const METAL2_PIN: Layer = layer("Metal2.pin", 10, 2);
pub const METAL2_TEXT: Layer = layer("Metal2.text", 10, 25);
pub const PSD: Layer = layer("pSD", 14, 0);
pub const VIA1: Layer = layer("Via1", 19, 0);
pub const NWELL: Layer = layer("NWell", 31, 0);
pub const MIM: Layer = layer("MIM", 36, 0);
pub const SUBSTRATE: Layer = layer("Substrate", 40, 0);
pub const THICK_GATE_OX: Layer = layer("ThickGateOx", 44, 0);
pub const HEAT_TRANS: Layer = layer("HeatTrans", 51, 0);
pub const TEXT: Layer = layer("TEXT", 63, 0);
pub const METAL5: Layer = layer("Metal5", 67, 0);
pub const METAL5_PIN: Layer = layer("Metal5.pin", 67, 2);
pub const METAL5_TEXT: Layer = layer("Metal5.text", 67, 25);
pub const TOP_METAL1: Layer = layer("TopMetal1", 126, 0);
pub const TOP_METAL1_PIN: Layer = layer("TopMetal1.pin", 126, 2);
pub const TOP_METAL1_TEXT: Layer = layer("TopMetal1.text", 126, 25);
pub const VMIM: Layer = layer("Vmim", 129, 0);

/// Pin and label layers of a routing metal, with its name in the technology LEF.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Metal {
    pub drawing: Layer,
    pub pin: Layer,
    pub text: Layer,
    pub lef_name: &'static str,
}

pub const M1: Metal = Metal {
    drawing: METAL1,
    pin: METAL1_PIN,
    text: METAL1_TEXT,
    lef_name: "Metal1",
};
pub const M2: Metal = Metal {
    drawing: METAL2,
    pin: METAL2_PIN,
    text: METAL2_TEXT,
    lef_name: "Metal2",
};
pub const M5: Metal = Metal {
    drawing: METAL5,
    pin: METAL5_PIN,
    text: METAL5_TEXT,
    lef_name: "Metal5",
};
pub const TM1: Metal = Metal {
    drawing: TOP_METAL1,
    pin: TOP_METAL1_PIN,
    text: TOP_METAL1_TEXT,
    lef_name: "TopMetal1",
};

// Front-end rules in nm
pub const CONT_SIZE: i64 = 160;
pub const CONT_SPACE: i64 = 180;
pub const ACTIV_OVER_CONT: i64 = 70;
pub const POLY_OVER_CONT: i64 = 70;
pub const CONT_TO_GATE: i64 = 110;
pub const POLY_ENDCAP: i64 = 180;
pub const METAL1_ENDCAP: i64 = 50;
pub const TGO_OVER_ACTIV: i64 = 270;
pub const TGO_OVER_GATE: i64 = 340;
pub const PSD_OVER_PACTIV: i64 = 180;
pub const PSD_OVER_PACTIV_IN_PWELL: i64 = 30;
pub const PSD_OVER_HV_GATE: i64 = 400;
pub const NWELL_OVER_HV_PACTIV: i64 = 620;
pub const ACTIV_SPACE: i64 = 210;
pub const GATPOLY_SPACE: i64 = 180;
pub const GATPOLY_TO_ACTIV: i64 = 70;
pub const POLY_CONT_TO_ACTIV: i64 = 140;
pub const METAL1_SPACE: i64 = 180;
pub const METAL1_MIN_AREA: i64 = 90_000;
pub const METAL1_WIDE_SPACE: i64 = 220;
pub const METAL1_WIDE_LINE: i64 = 300;
pub const TGO_TO_ACTIV: i64 = 270;
pub const PSD_TO_HV_NGATE: i64 = 400;
pub const PSD_TO_NACTIV_IN_NWELL: i64 = 30;
pub const PSD_MIN_SPACE: i64 = 310;
pub const NWELL_OVER_NTIE: i64 = 240;
pub const NWELL_TO_PTIE: i64 = 240;
pub const CONT_ARRAY_ROWS: i64 = 4;
pub const LATCH_UP_REACH: i64 = 20_000;

// Via1 and Metal2 rules in nm
pub const VIA1_SIZE: i64 = 190;
pub const METAL1_OVER_VIA1: i64 = 10;
pub const METAL1_ENDCAP_VIA1: i64 = 50;
pub const METAL2_OVER_VIA1: i64 = 5;
pub const METAL2_ENDCAP_VIA1: i64 = 50;
pub const METAL2_WIDTH: i64 = 200;

// MIM rules in nm
pub const VMIM_SIZE: i64 = 420;
pub const VMIM_SPACE: i64 = 840;
pub const VMIM_PITCH: i64 = VMIM_SIZE + VMIM_SPACE;
pub const MIM_OVER_VMIM: i64 = 360;
pub const TOP_METAL1_OVER_VMIM: i64 = 420;
pub const METAL5_OVER_MIM: i64 = 600;
pub const TOP_METAL1_MIN_WIDTH: i64 = 1_640;
pub const MIM_MIN_AREA_NM2: i64 = 1_300_000;
pub const MIM_MAX_AREA_NM2: i64 = 5_625_000_000;

// Device limits in nm
pub const MIN_FINGER_WIDTH: i64 = 300;
pub const MAX_FINGER_WIDTH: i64 = 10_000;
pub const NARROW_FINGER_STEP: i64 = 10;
pub const HV_NMOS_MIN_LENGTH: i64 = 450;
pub const HV_PMOS_MIN_LENGTH: i64 = 400;
pub const MAX_LENGTH: i64 = 10_000;
// The SG13_dev PCells of both hv devices take at most 100 gates (maxNG).
pub const MAX_FINGERS: i64 = 100;

/// The PCell spans the TopMetal1 plate over its Vmim with TOP_METAL1_OVER_VMIM each side, so a
/// row of n vias gives a plate n * VMIM_PITCH wide. TM1.a then needs two vias in each direction.
pub const CMIM_MIN_VIAS: i64 =
    (TOP_METAL1_MIN_WIDTH - 2 * TOP_METAL1_OVER_VMIM + VMIM_SPACE + VMIM_PITCH - 1) / VMIM_PITCH;

/// Least cap_cmim side that holds CMIM_MIN_VIAS inside MIM_OVER_VMIM (2.4 um).
pub const CMIM_MIN_SIDE: i64 = CMIM_MIN_VIAS * VMIM_PITCH - VMIM_SPACE + 2 * MIM_OVER_VMIM;
