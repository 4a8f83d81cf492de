//! The hv NMOS and PMOS, drawn as the nmosHV and pmosHV PCells draw them.

use super::row::{column_metal, contact_column, finger_positions};
use super::{device_views, pcell_text, size_token, tie_row, MosKind, ParamError, TIE_BOTTOM, TIE_TOP};
use crate::geom::{on_grid, Rect};
use crate::layout::{Cell, Port, Text};
use crate::netlist::{microns, Subckt};
use crate::tech::*;
use crate::views::{CellViews, PcellReference};

/// The size of one hv transistor: finger width and gate length in nm and the number of
/// fingers (gates), each finger as wide as `finger_width`.
///
/// [`MosParams::new`] is the only way to build one, and it refuses every size that the
/// PCell or the kit's rules do not allow:
///
/// ```
/// use ibaprim::device::{MosKind, MosParams};
///
/// let params = MosParams::new(MosKind::HvNmos, 5_000, 1_000, 8).unwrap();
/// assert_eq!((params.total_width(), params.name().as_str()), (40_000, "hvn_w40u_l1u_ng8"));
/// assert!(MosParams::new(MosKind::HvNmos, 100, 130, 3).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::device::{MosKind, MosParams};
///
/// let params = MosParams { kind: MosKind::HvNmos, finger_width: 100, length: 130, fingers: 3 };
/// ```
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MosParams {
    kind: MosKind,
    finger_width: i64,
    length: i64,
    fingers: i64,
}

impl MosParams {
    /// Checks a transistor size given as finger width and length in nm and a finger count.
    ///
    /// The error names the PCell limit or the rule that the size breaks: a finger width from
    /// 300 nm to 10 µm (a multiple of 10 nm below 300 nm), a length from 450 nm (hv NMOS) or
    /// 400 nm (hv PMOS) to 10 µm, 1 to 100 fingers, and every size on the 5 nm grid.
    pub fn new(kind: MosKind, finger_width: i64, length: i64, fingers: i64) -> Result<Self, ParamError> {
        if fingers < 1 {
            return Err(ParamError::NoFingers);
        }
        if fingers > MAX_FINGERS {
            return Err(ParamError::FingersAboveMax { fingers });
        }
        if finger_width < MIN_FINGER_WIDTH && finger_width % NARROW_FINGER_STEP != 0 {
            return Err(ParamError::NarrowFingerOffStep { width: finger_width });
        }
        if !on_grid(finger_width) {
            return Err(ParamError::OffGrid { what: "finger width", value: finger_width });
        }
        if !on_grid(length) {
            return Err(ParamError::OffGrid { what: "length", value: length });
        }
        if finger_width < MIN_FINGER_WIDTH {
            return Err(ParamError::FingerWidthBelowMin { width: finger_width });
        }
        if finger_width > MAX_FINGER_WIDTH {
            return Err(ParamError::FingerWidthAboveMax { width: finger_width });
        }
        if length < kind.min_length() {
            return Err(ParamError::LengthBelowMin { model: kind.model(), length, min: kind.min_length() });
        }
        if length > MAX_LENGTH {
            return Err(ParamError::LengthAboveMax { length });
        }
        Ok(MosParams { kind, finger_width, length, fingers })
    }

    /// Device type.
    pub fn kind(&self) -> MosKind {
        self.kind
    }

    /// Width of one finger in nm.
    pub fn finger_width(&self) -> i64 {
        self.finger_width
    }

    /// Gate length in nm.
    pub fn length(&self) -> i64 {
        self.length
    }

    /// Number of fingers, which is the PCell's ng.
    pub fn fingers(&self) -> i64 {
        self.fingers
    }

    /// Total width in nm, the PCell's w.
    pub fn total_width(&self) -> i64 {
        self.finger_width * self.fingers
    }

    /// Instance parameters w, l and ng, as the subcircuit and the PCell take them.
    pub(crate) fn instance_params(&self) -> Vec<(&'static str, String)> {
        vec![("w", microns(self.total_width())), ("l", microns(self.length)), ("ng", self.fingers.to_string())]
    }

    /// Cell name such as hvn_w40u_l1u_ng8, with the total width.
    pub fn name(&self) -> String {
        format!(
            "{}_w{}_l{}_ng{}",
            self.kind.prefix(),
            size_token(self.total_width()),
            size_token(self.length),
            self.fingers
        )
    }
}

/// Geometry of a drawn MOS core that the top cell attaches to.
struct MosCore {
    cell: Cell,
    columns: Vec<i64>,
    polys: Vec<i64>,
    activ_end: i64,
    metal_bottom: i64,
    metal_top: i64,
}

fn mos_core(params: &MosParams, name: &str) -> MosCore {
    let kind = params.kind;
    let width = params.finger_width;
    let length = params.length;
    let mut cell = Cell::new(name);

    let (metal_bottom, metal_top) = column_metal(kind, width);

    let (columns, polys, activ_end) = finger_positions(length, params.fingers as usize);

    for (index, &x) in columns.iter().enumerate() {
        let metal = Rect::new(x, metal_bottom, x + CONT_SIZE, metal_top);
        cell.rect(METAL1, metal);
        for contact in contact_column(x, width) {
            cell.rect(CONT, contact);
        }
        cell.rect(
            ACTIV,
            Rect::new(x - ACTIV_OVER_CONT, 0, x + CONT_SIZE + ACTIV_OVER_CONT, 2 * ACTIV_OVER_CONT + CONT_SIZE),
        );
        if index < 2 {
            cell.rect(METAL1_PIN, metal);
        }
    }

    for (index, &x) in polys.iter().enumerate() {
        let gate = Rect::new(x, -POLY_ENDCAP, x + length, width + POLY_ENDCAP);
        cell.rect(GATPOLY, gate);
        cell.rect(HEAT_TRANS, gate);
        cell.text(Text {
            string: kind.heat_label().to_string(),
            layer: HEAT_TRANS,
            at: gate.centre(),
            size: 1,
            angle: 0,
            centred: true,
        });
        if index == 0 {
            cell.text(Text {
                string: kind.pcell().to_string(),
                layer: TEXT,
                at: gate.centre(),
                size: 100,
                angle: 90,
                centred: true,
            });
            cell.rect(GATPOLY_PIN, gate);
        }
    }

    let activ = Rect::new(0, 0, activ_end, width);
    cell.rect(ACTIV, activ);

    // Implant, well and thick oxide
    match kind {
        MosKind::HvNmos => {
            cell.rect(
                THICK_GATE_OX,
                Rect::new(
                    -TGO_OVER_ACTIV,
                    -POLY_ENDCAP - TGO_OVER_GATE,
                    activ_end + TGO_OVER_ACTIV,
                    width + POLY_ENDCAP + TGO_OVER_GATE,
                ),
            );
        }
        MosKind::HvPmos => {
            cell.rect(
                PSD,
                Rect::new(-PSD_OVER_PACTIV, -PSD_OVER_HV_GATE, activ_end + PSD_OVER_PACTIV, width + PSD_OVER_HV_GATE),
            );
            let well = activ.grow(NWELL_OVER_HV_PACTIV);
            cell.rect(NWELL, well);
            let last = *columns.last().unwrap();
            cell.rect(
                SUBSTRATE,
                Rect::new(
                    last - ACTIV_OVER_CONT,
                    0,
                    last + CONT_SIZE + ACTIV_OVER_CONT,
                    2 * ACTIV_OVER_CONT + CONT_SIZE,
                ),
            );
            cell.rect(THICK_GATE_OX, well);
        }
    }

    MosCore { cell, columns, polys, activ_end, metal_bottom, metal_top }
}

// Top-cell offsets from the core, in nm
const GATE_BAR_LEFT: i64 = -560;
const GATE_BAR_HEIGHT: i64 = 300;
const GATE_PAD_LEFT: i64 = -600;
const GATE_PAD_RIGHT: i64 = -280;
const DRAIN_STRAP_BOTTOM: i64 = 680;
const DRAIN_STRAP_TOP: i64 = 940;
const SOURCE_STRAP_BOTTOM: i64 = -700;
const SOURCE_STRAP_TOP: i64 = -440;
const NWELL_BOTTOM: i64 = -1600;

/// A hv transistor without its tie, in the core's coordinates: the core cell, the gate bar
/// and straps drawn around it, and the ports D, G and S.
pub(crate) struct MosParts {
    pub core: Cell,
    pub activ_end: i64,
    pub shapes: Vec<(Layer, Rect)>,
    pub ports: Vec<Port>,
}

pub(crate) fn mos_parts(params: &MosParams) -> MosParts {
    let core = mos_core(params, &format!("{}_core", params.name()));
    let width = params.finger_width;
    let mut shapes: Vec<(Layer, Rect)> = Vec::new();

    // Gate bar with its contact on the left
    let last_poly = *core.polys.last().unwrap() + params.length;
    let bar = Rect::new(GATE_BAR_LEFT, width + POLY_ENDCAP, last_poly, width + POLY_ENDCAP + GATE_BAR_HEIGHT);
    shapes.push((GATPOLY, bar));
    let gate_contact_x = GATE_BAR_LEFT + POLY_OVER_CONT;
    let gate_contact = Rect::new(
        gate_contact_x,
        bar.y0 + POLY_OVER_CONT,
        gate_contact_x + CONT_SIZE,
        bar.y0 + POLY_OVER_CONT + CONT_SIZE,
    );
    shapes.push((CONT, gate_contact));
    let gate_pad = Rect::new(GATE_PAD_LEFT, bar.y0 - 10, GATE_PAD_RIGHT, bar.y1 + 10);
    let gate = Port::on("G", M1, vec![gate_pad], gate_pad.centre());

    // Drain columns up to their strap, source columns down to theirs
    let mut drain_shapes = Vec::new();
    let mut source_shapes = Vec::new();
    for (index, &x) in core.columns.iter().enumerate() {
        let column = Rect::new(x, core.metal_bottom, x + CONT_SIZE, core.metal_top);
        if index % 2 == 1 {
            drain_shapes.push(column);
            drain_shapes.push(Rect::new(x, core.metal_top, x + CONT_SIZE, width + DRAIN_STRAP_TOP));
        } else {
            source_shapes.push(column);
            source_shapes.push(Rect::new(x, SOURCE_STRAP_BOTTOM, x + CONT_SIZE, core.metal_bottom));
        }
    }
    let drains: Vec<i64> = core.columns.iter().skip(1).step_by(2).copied().collect();
    let sources: Vec<i64> = core.columns.iter().step_by(2).copied().collect();
    let drain_strap =
        Rect::new(drains[0], width + DRAIN_STRAP_BOTTOM, drains.last().unwrap() + CONT_SIZE, width + DRAIN_STRAP_TOP);
    let source_strap =
        Rect::new(sources[0], SOURCE_STRAP_BOTTOM, sources.last().unwrap() + CONT_SIZE, SOURCE_STRAP_TOP);
    drain_shapes.push(drain_strap);
    source_shapes.push(source_strap);
    let drain = Port::on("D", M1, drain_shapes, drain_strap.centre());
    let source = Port::on("S", M1, source_shapes, source_strap.centre());
    MosParts { core: core.cell, activ_end: core.activ_end, shapes, ports: vec![drain, gate, source] }
}

/// Draws a hv transistor: the core cell as the PCell draws it, and the top cell with the gate
/// bar, the drain and source straps, the body tie and the ports D, G, S and B on Metal1.
pub fn mos(params: &MosParams) -> CellViews {
    let name = params.name();
    let width = params.finger_width;
    let MosParts { core, activ_end, mut shapes, ports } = mos_parts(params);

    // Body tie under the source strap
    let tie = Rect::new(0, TIE_BOTTOM, activ_end, TIE_TOP);
    let (tie_shapes, tie_metal) = tie_row(tie);
    shapes.extend(tie_shapes);
    let body = Port::on("B", M1, vec![tie_metal], tie_metal.centre());
    match params.kind {
        MosKind::HvNmos => shapes.push((PSD, tie.grow(PSD_OVER_PACTIV_IN_PWELL))),
        MosKind::HvPmos => shapes.push((
            NWELL,
            Rect::new(
                -NWELL_OVER_HV_PACTIV,
                NWELL_BOTTOM,
                activ_end + NWELL_OVER_HV_PACTIV,
                width + NWELL_OVER_HV_PACTIV,
            ),
        )),
    }

    let mut ports = ports;
    ports.push(body);

    let mut subckt = Subckt::new(&name, &["D", "G", "S", "B"]);
    subckt.add("XM1", &["D", "G", "S", "B"], params.kind.model(), &params.instance_params());
    let pcell = PcellReference::new(&core.name, params.kind.pcell(), pcell_text(&params.instance_params()));
    device_views(core, shapes, ports, subckt, pcell)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nmos(width: i64, length: i64, fingers: i64) -> Result<MosParams, ParamError> {
        MosParams::new(MosKind::HvNmos, width, length, fingers)
    }

    fn pmos(width: i64, length: i64, fingers: i64) -> Result<MosParams, ParamError> {
        MosParams::new(MosKind::HvPmos, width, length, fingers)
    }

    #[test]
    fn refuses_finger_width_below_minimum() {
        assert_eq!(nmos(290, 1000, 1), Err(ParamError::FingerWidthBelowMin { width: 290 }));
        assert!(nmos(300, 1000, 1).is_ok());
    }

    #[test]
    fn refuses_finger_width_above_maximum() {
        assert_eq!(pmos(10_005, 1000, 1), Err(ParamError::FingerWidthAboveMax { width: 10_005 }));
        assert!(pmos(10_000, 1000, 1).is_ok());
    }

    #[test]
    fn refuses_short_hv_nmos() {
        assert_eq!(
            nmos(1000, 445, 1),
            Err(ParamError::LengthBelowMin { model: "sg13_hv_nmos", length: 445, min: 450 })
        );
        assert!(nmos(1000, 450, 1).is_ok());
    }

    #[test]
    fn refuses_short_hv_pmos() {
        assert_eq!(
            pmos(1000, 395, 1),
            Err(ParamError::LengthBelowMin { model: "sg13_hv_pmos", length: 395, min: 400 })
        );
        assert!(pmos(1000, 400, 1).is_ok());
    }

    #[test]
    fn refuses_long_channel() {
        assert_eq!(nmos(1000, 10_005, 1), Err(ParamError::LengthAboveMax { length: 10_005 }));
        assert!(nmos(1000, 10_000, 1).is_ok());
        assert_eq!(pmos(1000, 10_005, 1), Err(ParamError::LengthAboveMax { length: 10_005 }));
        assert!(pmos(1000, 10_000, 1).is_ok());
    }

    #[test]
    fn refuses_zero_fingers() {
        assert_eq!(nmos(1000, 1000, 0), Err(ParamError::NoFingers));
        assert!(nmos(1000, 1000, 1).is_ok());
    }

    #[test]
    fn refuses_sizes_off_grid() {
        assert_eq!(nmos(1003, 1000, 1), Err(ParamError::OffGrid { what: "finger width", value: 1003 }));
        assert!(nmos(1005, 1000, 1).is_ok());
        assert_eq!(pmos(1000, 1002, 1), Err(ParamError::OffGrid { what: "length", value: 1002 }));
        assert!(pmos(1000, 1005, 1).is_ok());
    }

    // Every width under 300 nm is refused, but a width off the 10 nm step must name its own
    // reason, so 295 nm gives that error and 290 nm falls through to the minimum.
    #[test]
    fn refuses_narrow_finger_off_ten_nm() {
        assert_eq!(nmos(295, 1000, 1), Err(ParamError::NarrowFingerOffStep { width: 295 }));
        assert_eq!(nmos(290, 1000, 1), Err(ParamError::FingerWidthBelowMin { width: 290 }));
        assert!(nmos(305, 1000, 1).is_ok());
    }

    // The literal of the compile_fail example builds inside this module, so outside the crate
    // it fails only on the private fields.
    #[test]
    fn doc_literal_names_the_real_fields() {
        let mos = MosParams { kind: MosKind::HvNmos, finger_width: 100, length: 130, fingers: 3 };
        assert_eq!(mos.name(), "hvn_w0p3u_l0p13u_ng3");
        assert!(MosParams::new(mos.kind(), mos.finger_width(), mos.length(), mos.fingers()).is_err());
    }

    #[test]
    fn errors_name_the_pcell_limit() {
        let text = |result: Result<MosParams, ParamError>| result.unwrap_err().to_string();
        assert_eq!(
            text(pmos(10_005, 1000, 1)),
            "finger width 10005 nm is above the PCell's maximum of 10000 nm (maxW)"
        );
        assert!(text(nmos(290, 1000, 1)).ends_with("(minW)"));
        assert!(text(nmos(1000, 445, 1)).ends_with("(minL)"));
        assert!(text(nmos(1000, 10_005, 1)).ends_with("(maxL)"));
        assert!(text(nmos(1000, 1000, 101)).ends_with("(maxNG)"));
    }

    #[test]
    fn refuses_too_many_fingers() {
        assert_eq!(nmos(1000, 1000, 101), Err(ParamError::FingersAboveMax { fingers: 101 }));
        assert!(nmos(1000, 1000, 100).is_ok());
        assert_eq!(pmos(1000, 1000, 101), Err(ParamError::FingersAboveMax { fingers: 101 }));
        assert!(pmos(1000, 1000, 100).is_ok());
    }

    #[test]
    fn names() {
        assert_eq!(nmos(5000, 1000, 8).unwrap().name(), "hvn_w40u_l1u_ng8");
        assert_eq!(pmos(500, 450, 2).unwrap().name(), "hvp_w1u_l0p45u_ng2");
    }

    #[test]
    fn nmos_core_matches_pcell_reading() {
        let cell = mos(&nmos(1000, 1000, 2).unwrap());
        let contacts: Vec<Rect> =
            cell.cells()[0].rects.iter().filter(|(layer, _)| *layer == CONT).map(|(_, r)| *r).collect();
        assert_eq!(contacts.len(), 9);
        assert!(contacts.contains(&Rect::new(70, 420, 230, 580)));
        assert!(cell.cells()[0].rects.contains(&(ACTIV, Rect::new(0, 0, 3060, 1000))));
        assert!(cell.cells()[0].rects.contains(&(THICK_GATE_OX, Rect::new(-270, -520, 3330, 1520))));
    }
}
