//! SG13G2 layers, design-rule values and device limits used by the generators.

/// A GDS layer of the kit: its name in the SG13G2 layer table, GDS layer number and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    /// Layer name, with `.pin` or `.text` for those purposes (as in "Metal1.pin").
    pub name: &'static str,
    /// GDS layer number.
    pub number: i16,
    /// GDS datatype: 0 drawing, 2 pin, 25 text.
    pub datatype: i16,
}

const fn layer(name: &'static str, number: i16, datatype: i16) -> Layer {
    Layer { name, number, datatype }
}

/// Activ, 1/0 drawing: active area of transistors and tie diffusion.
pub const ACTIV: Layer = layer("Activ", 1, 0);
/// GatPoly, 5/0 drawing: polysilicon gates and poly interconnect.
pub const GATPOLY: Layer = layer("GatPoly", 5, 0);
/// GatPoly pin, 5/2.
pub const GATPOLY_PIN: Layer = layer("GatPoly.pin", 5, 2);
/// Cont, 6/0 drawing: contacts from Metal1 down to Activ or GatPoly.
pub const CONT: Layer = layer("Cont", 6, 0);
/// Metal1, 8/0 drawing.
pub const METAL1: Layer = layer("Metal1", 8, 0);
/// Metal1 pin, 8/2.
pub const METAL1_PIN: Layer = layer("Metal1.pin", 8, 2);
/// Metal1 text, 8/25: net labels on Metal1 for LVS.
pub const METAL1_TEXT: Layer = layer("Metal1.text", 8, 25);
/// Metal2, 10/0 drawing.
pub const METAL2: Layer = layer("Metal2", 10, 0);
/// Metal2 pin, 10/2.
pub const METAL2_PIN: Layer = layer("Metal2.pin", 10, 2);
/// Metal2 text, 10/25: net labels on Metal2 for LVS.
pub const METAL2_TEXT: Layer = layer("Metal2.text", 10, 25);
/// pSD, 14/0 drawing: P+ source/drain implant.
pub const PSD: Layer = layer("pSD", 14, 0);
/// Via1, 19/0 drawing: vias between Metal1 and Metal2.
pub const VIA1: Layer = layer("Via1", 19, 0);
/// Via2, 29/0 drawing: vias between Metal2 and Metal3.
pub const VIA2: Layer = layer("Via2", 29, 0);
/// Metal3, 30/0 drawing.
pub const METAL3: Layer = layer("Metal3", 30, 0);
/// Metal3 pin, 30/2.
pub const METAL3_PIN: Layer = layer("Metal3.pin", 30, 2);
/// Metal3 text, 30/25: net labels on Metal3 for LVS.
pub const METAL3_TEXT: Layer = layer("Metal3.text", 30, 25);
/// Via3, 49/0 drawing: vias from Metal3 to Metal4.
pub const VIA3: Layer = layer("Via3", 49, 0);
/// Metal4, 50/0 drawing.
pub const METAL4: Layer = layer("Metal4", 50, 0);
/// Metal4 pin, 50/2.
pub const METAL4_PIN: Layer = layer("Metal4.pin", 50, 2);
/// Metal4 text, 50/25: net labels on Metal4.
pub const METAL4_TEXT: Layer = layer("Metal4.text", 50, 25);
/// Via4, 66/0 drawing: vias from Metal4 to Metal5.
pub const VIA4: Layer = layer("Via4", 66, 0);
/// NWell, 31/0 drawing.
pub const NWELL: Layer = layer("NWell", 31, 0);
/// MIM, 36/0 drawing: dielectric area of a MIM capacitor.
pub const MIM: Layer = layer("MIM", 36, 0);
/// Substrate, 40/0 drawing: substrate recognition layer for LVS.
pub const SUBSTRATE: Layer = layer("Substrate", 40, 0);
/// ThickGateOx, 44/0 drawing: thick gate oxide of the 3.3 V (hv) devices.
pub const THICK_GATE_OX: Layer = layer("ThickGateOx", 44, 0);
/// HeatTrans, 51/0 drawing: marks the heat source of a transistor (its gate).
pub const HEAT_TRANS: Layer = layer("HeatTrans", 51, 0);
/// TEXT, 63/0 drawing: cell name and device text.
pub const TEXT: Layer = layer("TEXT", 63, 0);
/// Metal5, 67/0 drawing; the bottom plate of a MIM capacitor.
pub const METAL5: Layer = layer("Metal5", 67, 0);
/// Metal5 pin, 67/2.
pub const METAL5_PIN: Layer = layer("Metal5.pin", 67, 2);
/// Metal5 text, 67/25: net labels on Metal5.
pub const METAL5_TEXT: Layer = layer("Metal5.text", 67, 25);
/// TopMetal1, 126/0 drawing; connects the top plate of a MIM capacitor.
pub const TOP_METAL1: Layer = layer("TopMetal1", 126, 0);
/// TopMetal1 pin, 126/2.
pub const TOP_METAL1_PIN: Layer = layer("TopMetal1.pin", 126, 2);
/// TopMetal1 text, 126/25: net labels on TopMetal1 for LVS.
pub const TOP_METAL1_TEXT: Layer = layer("TopMetal1.text", 126, 25);
/// TopVia2, 133/0 drawing: vias from TopMetal1 to TopMetal2.
pub const TOP_VIA2: Layer = layer("TopVia2", 133, 0);
/// TopMetal2, 134/0 drawing.
pub const TOP_METAL2: Layer = layer("TopMetal2", 134, 0);
/// TopMetal2 pin, 134/2.
pub const TOP_METAL2_PIN: Layer = layer("TopMetal2.pin", 134, 2);
/// TopMetal2 text, 134/25: net labels on TopMetal2.
pub const TOP_METAL2_TEXT: Layer = layer("TopMetal2.text", 134, 25);
/// Vmim, 129/0 drawing: vias from the MIM top plate to TopMetal1, drawn in place of TopVia1.
pub const VMIM: Layer = layer("Vmim", 129, 0);

/// A routing metal: its drawing, pin and text layers and its name in the technology LEF.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Metal {
    /// Drawing layer (datatype 0).
    pub drawing: Layer,
    /// Pin layer (datatype 2) for port shapes.
    pub pin: Layer,
    /// Text layer (datatype 25) for net labels.
    pub text: Layer,
    /// Layer name in the kit's technology LEF, as "Metal1".
    pub lef_name: &'static str,
}

/// Metal1 with its pin and text layers.
pub const M1: Metal = Metal { drawing: METAL1, pin: METAL1_PIN, text: METAL1_TEXT, lef_name: "Metal1" };
/// Metal2 with its pin and text layers.
pub const M2: Metal = Metal { drawing: METAL2, pin: METAL2_PIN, text: METAL2_TEXT, lef_name: "Metal2" };
/// Metal3 with its pin and text layers.
pub const M3: Metal = Metal { drawing: METAL3, pin: METAL3_PIN, text: METAL3_TEXT, lef_name: "Metal3" };
/// Metal4 with its pin and text layers.
pub const M4: Metal = Metal { drawing: METAL4, pin: METAL4_PIN, text: METAL4_TEXT, lef_name: "Metal4" };
/// Metal5 with its pin and text layers.
pub const M5: Metal = Metal { drawing: METAL5, pin: METAL5_PIN, text: METAL5_TEXT, lef_name: "Metal5" };
/// TopMetal1 with its pin and text layers.
pub const TM1: Metal = Metal { drawing: TOP_METAL1, pin: TOP_METAL1_PIN, text: TOP_METAL1_TEXT, lef_name: "TopMetal1" };
/// TopMetal2 with its pin and text layers.
pub const TM2: Metal = Metal { drawing: TOP_METAL2, pin: TOP_METAL2_PIN, text: TOP_METAL2_TEXT, lef_name: "TopMetal2" };

// Front-end rules in nm

/// Cont side, minimum and maximum: 160 nm (Cnt.a).
pub const CONT_SIZE: i64 = 160;
/// Minimum Cont space: 180 nm (Cnt.b).
pub const CONT_SPACE: i64 = 180;
/// Minimum Activ enclosure of Cont: 70 nm (Cnt.c).
pub const ACTIV_OVER_CONT: i64 = 70;
/// Minimum GatPoly enclosure of Cont: 70 nm (Cnt.d).
pub const POLY_OVER_CONT: i64 = 70;
/// Minimum space from a Cont on Activ to GatPoly: 110 nm (Cnt.f).
pub const CONT_TO_GATE: i64 = 110;
/// Minimum GatPoly extension over Activ (gate end cap): 180 nm (Gat.c).
pub const POLY_ENDCAP: i64 = 180;
/// Minimum Metal1 endcap enclosure of Cont: 50 nm (M1.c1).
pub const METAL1_ENDCAP: i64 = 50;
/// Minimum ThickGateOx extension over Activ: 270 nm (TGO.a).
pub const TGO_OVER_ACTIV: i64 = 270;
/// Minimum ThickGateOx extension over GatPoly over Activ: 340 nm (TGO.c).
pub const TGO_OVER_GATE: i64 = 340;
/// Minimum pSD enclosure of P+Activ in NWell: 180 nm (pSD.c).
pub const PSD_OVER_PACTIV: i64 = 180;
/// Minimum pSD enclosure of P+Activ in PWell, as of a substrate tie: 30 nm (pSD.c1).
pub const PSD_OVER_PACTIV_IN_PWELL: i64 = 30;
/// Minimum pSD enclosure of a PFET gate inside ThickGateOx: 400 nm (pSD.i1).
pub const PSD_OVER_HV_GATE: i64 = 400;
/// Minimum NWell enclosure of P+Activ inside ThickGateOx: 620 nm (NW.c1).
pub const NWELL_OVER_HV_PACTIV: i64 = 620;
/// Minimum Activ space or notch: 210 nm (Act.b).
pub const ACTIV_SPACE: i64 = 210;
/// Minimum GatPoly space or notch: 180 nm (Gat.b).
pub const GATPOLY_SPACE: i64 = 180;
/// Minimum GatPoly space to Activ: 70 nm (Gat.d).
pub const GATPOLY_TO_ACTIV: i64 = 70;
/// Minimum space from a Cont on GatPoly to Activ: 140 nm (Cnt.e).
pub const POLY_CONT_TO_ACTIV: i64 = 140;
/// Minimum Metal1 space or notch: 180 nm (M1.b).
pub const METAL1_SPACE: i64 = 180;
/// Minimum Metal1 area: 90 000 nm², 0.09 µm² (M1.d).
pub const METAL1_MIN_AREA: i64 = 90_000;
/// Minimum Metal1 space next to a line wider than [`METAL1_WIDE_LINE`] over a parallel run of more
/// than 1 µm: 220 nm (M1.e).
pub const METAL1_WIDE_SPACE: i64 = 220;
/// Metal1 width above which the wider space of M1.e applies: 300 nm (the width condition of M1.e).
pub const METAL1_WIDE_LINE: i64 = 300;
/// Minimum space from ThickGateOx to Activ outside it: 270 nm (TGO.b).
pub const TGO_TO_ACTIV: i64 = 270;
/// Minimum pSD space to an NFET gate inside ThickGateOx: 400 nm (pSD.j1).
pub const PSD_TO_HV_NGATE: i64 = 400;
/// Minimum pSD space to N+Activ in NWell, as of an NWell tie: 30 nm (pSD.d1).
pub const PSD_TO_NACTIV_IN_NWELL: i64 = 30;
/// Minimum pSD space or notch: 310 nm (pSD.b).
pub const PSD_MIN_SPACE: i64 = 310;
/// Minimum NWell enclosure of an N+Activ NWell tie outside ThickGateOx: 240 nm (NW.e).
pub const NWELL_OVER_NTIE: i64 = 240;
/// Minimum NWell space to a P+Activ substrate tie outside ThickGateOx: 240 nm (NW.f).
pub const NWELL_TO_PTIE: i64 = 240;
/// Most Cont rows an array may have at the Cnt.b space, a count: 4. An array of more than 4 rows
/// and more than 4 columns needs 200 nm space in one direction (Cnt.b1).
pub const CONT_ARRAY_ROWS: i64 = 4;
/// Maximum distance from any device Activ to its well or substrate tie: 20 000 nm, 20 µm
/// (LU.a for P+Activ in NWell, LU.b for N+Activ in PWell).
pub const LATCH_UP_REACH: i64 = 20_000;

// Via1 and Metal2 rules in nm

/// Via1 side, minimum and maximum: 190 nm (V1.a).
pub const VIA1_SIZE: i64 = 190;
/// Minimum Metal1 enclosure of Via1: 10 nm (V1.c).
pub const METAL1_OVER_VIA1: i64 = 10;
/// Minimum Metal1 endcap enclosure of Via1: 50 nm (V1.c1).
pub const METAL1_ENDCAP_VIA1: i64 = 50;
/// Minimum Metal2 enclosure of Via1: 5 nm (Mn.c, checked as M2.c).
pub const METAL2_OVER_VIA1: i64 = 5;
/// Minimum Metal2 endcap enclosure of Via1: 50 nm (Mn.c1, checked as M2.c1).
pub const METAL2_ENDCAP_VIA1: i64 = 50;
/// Minimum Metal2 width: 200 nm (Mn.a).
pub const METAL2_WIDTH: i64 = 200;
/// Minimum Metal2 to Metal5 area: 0.144 um2 (Mn.d).
pub const METALN_MIN_AREA: i64 = 144_000;
/// Via2 side, minimum and maximum: 190 nm (Vn.a).
pub const VIA2_SIZE: i64 = 190;
/// Minimum Metal2 enclosure of Via2: 5 nm (Vn.c).
pub const METAL2_OVER_VIA2: i64 = 5;
/// Minimum Metal3 enclosure of Via2: 5 nm (Mn.c, checked as M3.c).
pub const METAL3_OVER_VIA2: i64 = 5;
/// Minimum Metal3 endcap enclosure of Via2: 50 nm (Mn.c1, checked as M3.c1).
pub const METAL3_ENDCAP_VIA2: i64 = 50;

// Via3, Via4 and the top metal rules in nm

/// Via3 and Via4 side, minimum and maximum: 190 nm (Vn.a).
pub const VIAN_SIZE: i64 = 190;
/// Minimum Via3 and Via4 space: 220 nm (Vn.b).
pub const VIAN_SPACE: i64 = 220;
/// Minimum Metal3 to Metal5 endcap enclosure of a via above or below: 50 nm (Mn.c1, V4.c1).
pub const METALN_ENDCAP_VIA: i64 = 50;
/// Minimum Metal2 to Metal5 space or notch: 210 nm (Mn.b).
pub const METALN_SPACE: i64 = 210;
/// Minimum Metal2 to Metal5 space beside a line wider than 390 nm over a parallel run of more than
/// 1 µm: 240 nm (Mn.e).
pub const METALN_WIDE_SPACE: i64 = 240;
/// Metal2 to Metal5 width above which the space of Mn.e applies: 390 nm.
pub const METALN_WIDE_LINE: i64 = 390;
/// Minimum Metal1 to Metal5 space where a line wider than 10 µm runs more than 10 µm beside
/// another: 600 nm (M1.f, Mn.f).
pub const METAL_HUGE_SPACE: i64 = 600;
/// Width and parallel run above which [`METAL_HUGE_SPACE`] applies: 10 000 nm.
pub const METAL_HUGE_LINE: i64 = 10_000;
/// Minimum TopMetal1 space or notch: 1640 nm (TM1.b).
pub const TOP_METAL1_SPACE: i64 = 1_640;
/// TopVia2 side, minimum and maximum: 900 nm (TV2.a).
pub const TOP_VIA2_SIZE: i64 = 900;
/// Minimum TopVia2 space: 1060 nm (TV2.b).
pub const TOP_VIA2_SPACE: i64 = 1_060;
/// Minimum TopMetal1 and TopMetal2 enclosure of TopVia2: 500 nm (TV2.c, TV2.d).
pub const TOP_METAL_OVER_TOP_VIA2: i64 = 500;
/// Minimum TopMetal2 width: 2000 nm (TM2.a).
pub const TOP_METAL2_MIN_WIDTH: i64 = 2_000;
/// Minimum TopMetal2 space or notch: 2000 nm (TM2.b).
pub const TOP_METAL2_SPACE: i64 = 2_000;

// MIM rules in nm

/// Vmim side in cap_cmim: 420 nm, the TopVia1 size of TV1.a that the cmim PCell uses for Vmim.
pub const VMIM_SIZE: i64 = 420;
/// Vmim space in cap_cmim: 840 nm. Not a rule: the cmim PCell's fixed via distance, twice the
/// 420 nm minimum of TV1.b.
pub const VMIM_SPACE: i64 = 840;
/// Vmim pitch in cap_cmim: 1260 nm, [`VMIM_SIZE`] plus [`VMIM_SPACE`].
pub const VMIM_PITCH: i64 = VMIM_SIZE + VMIM_SPACE;
/// Minimum MIM enclosure of TopVia1, applied to Vmim: 360 nm (MIM.d).
pub const MIM_OVER_VMIM: i64 = 360;
/// Minimum TopMetal1 enclosure of TopVia1, applied to Vmim: 420 nm (TV1.d).
pub const TOP_METAL1_OVER_VMIM: i64 = 420;
/// Minimum Metal5 enclosure of MIM: 600 nm (MIM.c).
pub const METAL5_OVER_MIM: i64 = 600;
/// Minimum TopMetal1 width: 1640 nm (TM1.a).
pub const TOP_METAL1_MIN_WIDTH: i64 = 1_640;
/// Minimum MIM space: 600 nm (MIM.b).
pub const MIM_SPACE: i64 = 600;
/// Minimum TopMetal1 space to MIM: 600 nm (MIM.e).
pub const TOP_METAL1_TO_MIM: i64 = 600;
/// Minimum MIM area per device: 1 300 000 nm², 1.3 µm² (MIM.f).
pub const MIM_MIN_AREA_NM2: i64 = 1_300_000;
/// Maximum MIM area per device: 5 625 000 000 nm², 5625 µm² (MIM.g).
pub const MIM_MAX_AREA_NM2: i64 = 5_625_000_000;

// Device limits in nm

/// Smallest hv MOS finger width: 300 nm. Not a layout rule: minW of the kit's nmosHV and pmosHV
/// PCells, and the Activ width that holds one Cont with Cnt.c on both sides.
pub const MIN_FINGER_WIDTH: i64 = 300;
/// Largest hv MOS finger width: 10 000 nm. Not a layout rule: maxW (10 µm) of the kit's nmosHV
/// and pmosHV PCells, which this library applies to each finger.
pub const MAX_FINGER_WIDTH: i64 = 10_000;
/// Step of 10 nm for finger widths under [`MIN_FINGER_WIDTH`]: off it the PCell draws no contacts,
/// so such a width gets its own error. A finding of this library about the PCell, not a kit rule.
pub const NARROW_FINGER_STEP: i64 = 10;
/// Minimum sg13_hv_nmos gate length: 450 nm (Gat.a3, also the PCell's minL).
pub const HV_NMOS_MIN_LENGTH: i64 = 450;
/// Minimum sg13_hv_pmos gate length: 400 nm (Gat.a4, also the PCell's minL).
pub const HV_PMOS_MIN_LENGTH: i64 = 400;
/// Longest hv MOS gate length: 10 000 nm. Not a layout rule: maxL (10 µm) of the kit's nmosHV and
/// pmosHV PCells.
pub const MAX_LENGTH: i64 = 10_000;
/// Most gates per hv MOS device, a count: 100. Not a layout rule: the SG13_dev PCells of both hv
/// devices take at most 100 gates (maxNG).
pub const MAX_FINGERS: i64 = 100;

/// Fewest Vmim in each direction of a cap_cmim, a count: 2. The PCell spans the TopMetal1 plate
/// over its Vmim with [`TOP_METAL1_OVER_VMIM`] each side, so a row of n vias gives a plate
/// n * [`VMIM_PITCH`] wide; TM1.a (1640 nm) then needs two vias in each direction. Derived, not a
/// kit rule.
pub const CMIM_MIN_VIAS: i64 =
    (TOP_METAL1_MIN_WIDTH - 2 * TOP_METAL1_OVER_VMIM + VMIM_SPACE + VMIM_PITCH - 1) / VMIM_PITCH;

/// Least cap_cmim side: 2400 nm, 2.4 µm. Holds [`CMIM_MIN_VIAS`] Vmim with [`MIM_OVER_VMIM`]
/// (MIM.d) on each side; derived, not a kit rule.
pub const CMIM_MIN_SIDE: i64 = CMIM_MIN_VIAS * VMIM_PITCH - VMIM_SPACE + 2 * MIM_OVER_VMIM;

// Layers of the rhigh resistor

/// nSD, 7/0 drawing: n+ implant. Drawn only over an rhigh resistor, where it must equal the
/// pSD (Rhi.b).
pub const NSD: Layer = layer("nSD", 7, 0);
/// SalBlock, 28/0 drawing: silicide block over a resistor body.
pub const SAL_BLOCK: Layer = layer("SalBlock", 28, 0);
/// HeatRes, 52/0 drawing: marks the heat source of a resistor (its body).
pub const HEAT_RES: Layer = layer("HeatRes", 52, 0);
/// EXTBlock, 111/0 drawing: marks a poly resistor for extraction.
pub const EXT_BLOCK: Layer = layer("EXTBlock", 111, 0);
/// PolyRes, 128/0 drawing: the body of a poly resistor, drawn in place of GatPoly.
pub const POLY_RES: Layer = layer("PolyRes", 128, 0);

// rhigh rules and limits in nm

/// Minimum SalBlock extension over GatPoly: 200 nm (Sal.c).
pub const SAL_BLOCK_OVER_POLY: i64 = 200;
/// Minimum SalBlock space to unrelated GatPoly: 200 nm (Sal.d).
pub const SAL_BLOCK_TO_POLY: i64 = 200;
/// Minimum pSD and nSD enclosure of rhigh GatPoly: 180 nm (Rhi.c).
pub const RHIGH_IMPLANT_OVER_POLY: i64 = 180;
/// SalBlock space to the Cont of an rhigh head, minimum and maximum: 200 nm (Rhi.d).
pub const RHIGH_SAL_BLOCK_TO_CONT: i64 = 200;
/// Minimum ContBar length: 340 nm (CntB.a1).
pub const CONT_BAR_MIN_LENGTH: i64 = 340;
/// Minimum GatPoly enclosure of ContBar: 70 nm (CntB.d).
pub const POLY_OVER_CONT_BAR: i64 = 70;
/// Least rhigh width: 500 nm (Rhi.a, also the PCell's minW).
pub const RHIGH_MIN_WIDTH: i64 = 500;
/// Largest rhigh width: 1 000 000 nm, 1 mm. Not a layout rule: maxW of the kit's rhigh PCell.
pub const RHIGH_MAX_WIDTH: i64 = 1_000_000;
/// Least rhigh length: 960 nm. Not a layout rule: minL of the kit's rhigh PCell.
pub const RHIGH_MIN_LENGTH: i64 = 960;
/// Largest rhigh length: 1 000 000 nm, 1 mm. Not a layout rule: maxL of the kit's rhigh PCell.
pub const RHIGH_MAX_LENGTH: i64 = 1_000_000;
/// Most bends of one rhigh, a count: 100. Not a layout rule: maxB of the kit's rhigh PCell.
pub const RHIGH_MAX_BENDS: i64 = 100;
/// Largest span of an rhigh's stripes side by side: 1 000 000 nm, 1 mm. Not a layout rule: the
/// PCell's maxW taken for the whole resistor, because 100 bends of 1 mm stripes make a resistor
/// 101 mm wide that the sign-off cannot check in CI time.
pub const RHIGH_MAX_SPAN: i64 = 1_000_000;
/// Space between the stripes of a bent rhigh: 180 nm. Not a layout rule: the PCell's ps, whose
/// default is also its minimum (minPS).
pub const RHIGH_POLY_SPACE: i64 = 180;
/// Minimum SalBlock space or notch: 420 nm (Sal.b).
pub const SAL_BLOCK_SPACE: i64 = 420;
/// Minimum EXTBlock space to pSD: 310 nm (EXTB.c).
pub const EXT_BLOCK_TO_PSD: i64 = 310;
