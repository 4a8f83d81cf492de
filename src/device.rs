//! Device cells of sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rhigh.
//!
//! The core cell of each device draws exactly what the SG13_dev PCell draws for the same
//! parameters. The top cell places the core, adds its straps and tie, labels every port on
//! metal and gives the subcircuit and the LEF abstract.

use std::fmt;

use crate::geom::{count_floor, grid_floor, half, on_grid, Point, Rect, GRID};
use crate::layout::{Cell, Port, Text};
use crate::netlist::{microns, Subckt};
use crate::tech::*;
use crate::views::{CellViews, PcellReference};

/// The 3.3 V transistors of the kit that the library draws.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    /// sg13_hv_nmos, drawn as the nmosHV PCell.
    HvNmos,
    /// sg13_hv_pmos, drawn as the pmosHV PCell.
    HvPmos,
}

impl MosKind {
    /// Model name in the kit's SPICE libraries.
    pub fn model(&self) -> &'static str {
        match self {
            MosKind::HvNmos => "sg13_hv_nmos",
            MosKind::HvPmos => "sg13_hv_pmos",
        }
    }

    /// PCell name in the SG13_dev library.
    pub fn pcell(&self) -> &'static str {
        match self {
            MosKind::HvNmos => "nmosHV",
            MosKind::HvPmos => "pmosHV",
        }
    }

    pub(crate) fn prefix(&self) -> &'static str {
        match self {
            MosKind::HvNmos => "hvn",
            MosKind::HvPmos => "hvp",
        }
    }

    /// Least gate length in nm that the PCell allows (minL).
    pub fn min_length(&self) -> i64 {
        match self {
            MosKind::HvNmos => HV_NMOS_MIN_LENGTH,
            MosKind::HvPmos => HV_PMOS_MIN_LENGTH,
        }
    }

    // The PCell labels the thermal layer with its class name for NMOS and with 'pmos' for PMOS.
    fn heat_label(&self) -> &'static str {
        match self {
            MosKind::HvNmos => "nmosHV",
            MosKind::HvPmos => "pmos",
        }
    }
}

/// Why a device size was refused. Lengths are in nm and areas in nm², and the message of
/// each names the PCell limit or the rule.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum ParamError {
    /// Fewer than one finger.
    NoFingers,
    /// More fingers than the PCell's maxNG of 100.
    FingersAboveMax {
        /// Fingers asked for.
        fingers: i64,
    },
    /// A finger under 300 nm that is no multiple of 10 nm, which the PCell draws without contacts.
    NarrowFingerOffStep {
        /// Finger width asked for.
        width: i64,
    },
    /// A size off the 5 nm manufacturing grid.
    OffGrid {
        /// Which size.
        what: &'static str,
        /// The size asked for.
        value: i64,
    },
    /// A finger below the PCell's minW of 300 nm.
    FingerWidthBelowMin {
        /// Finger width asked for.
        width: i64,
    },
    /// A finger above the PCell's maxW of 10 µm.
    FingerWidthAboveMax {
        /// Finger width asked for.
        width: i64,
    },
    /// A length below the PCell's minL of the model.
    LengthBelowMin {
        /// The model, sg13_hv_nmos or sg13_hv_pmos.
        model: &'static str,
        /// Length asked for.
        length: i64,
        /// The least length of that model.
        min: i64,
    },
    /// A length above the PCell's maxL of 10 µm.
    LengthAboveMax {
        /// Length asked for.
        length: i64,
    },
    /// A cap_cmim area below the 1.30 µm² of MIM.f.
    CmimAreaBelowMin {
        /// Area asked for.
        area_nm2: i64,
    },
    /// A cap_cmim side under 2.4 µm, whose TopMetal1 plate would be narrower than TM1.a allows.
    CmimPlateNarrow {
        /// The side asked for.
        side: i64,
        /// Width of the TopMetal1 plate that the PCell would draw across it.
        plate: i64,
    },
    /// A cap_cmim area above the 5625 µm² of MIM.g.
    CmimAreaAboveMax {
        /// Area asked for.
        area_nm2: i64,
    },
    /// An rhigh narrower than the PCell's minW of 0.5 µm (also Rhi.a).
    RhighWidthBelowMin {
        /// Width asked for.
        width: i64,
    },
    /// An rhigh wider than the PCell's maxW of 1 mm.
    RhighWidthAboveMax {
        /// Width asked for.
        width: i64,
    },
    /// An rhigh shorter than the PCell's minL of 0.96 µm.
    RhighLengthBelowMin {
        /// Length asked for.
        length: i64,
    },
    /// An rhigh longer than the PCell's maxL of 1 mm.
    RhighLengthAboveMax {
        /// Length asked for.
        length: i64,
    },
    /// A negative bend count, below the PCell's minB of 0.
    RhighBendsBelowMin {
        /// Bends asked for.
        bends: i64,
    },
    /// More bends than the PCell's maxB of 100.
    RhighBendsAboveMax {
        /// Bends asked for.
        bends: i64,
    },
    /// An rhigh whose stripes span more than 1 mm side by side.
    RhighSpanAboveMax {
        /// Width asked for.
        width: i64,
        /// Bends asked for.
        bends: i64,
        /// Span of the stripes and the spaces between them.
        span: i64,
    },
    /// A bent rhigh whose stripes the PCell's contact push shortens to nothing, so that its
    /// bends touch or overlap.
    RhighStripesOverlap {
        /// Width asked for.
        width: i64,
        /// Length asked for.
        length: i64,
        /// Bends asked for.
        bends: i64,
        /// Least length that this width and bend count allow.
        least: i64,
    },
}

impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            ParamError::NoFingers => write!(f, "a transistor needs at least one finger"),
            ParamError::FingersAboveMax { fingers } => {
                write!(f, "{} fingers are more than the {} that the PCell draws (maxNG)", fingers, MAX_FINGERS)
            }
            ParamError::NarrowFingerOffStep { width } => write!(
                f,
                "finger width {} nm is under 300 nm and not a multiple of {} nm, where the PCell draws no contacts",
                width, NARROW_FINGER_STEP
            ),
            ParamError::OffGrid { what, value } => {
                write!(f, "{} {} nm is off the {} nm grid", what, value, GRID)
            }
            ParamError::FingerWidthBelowMin { width } => {
                write!(f, "finger width {} nm is below the PCell's minimum of {} nm (minW)", width, MIN_FINGER_WIDTH)
            }
            ParamError::FingerWidthAboveMax { width } => {
                write!(f, "finger width {} nm is above the PCell's maximum of {} nm (maxW)", width, MAX_FINGER_WIDTH)
            }
            ParamError::LengthBelowMin { model, length, min } => {
                write!(f, "{} length {} nm is below the PCell's minimum of {} nm (minL)", model, length, min)
            }
            ParamError::LengthAboveMax { length } => {
                write!(f, "length {} nm is above the PCell's maximum of {} nm (maxL)", length, MAX_LENGTH)
            }
            ParamError::CmimAreaBelowMin { area_nm2 } => write!(
                f,
                "cap_cmim area of {} um2 is below the {} um2 that MIM.f requires per device",
                square_microns(*area_nm2),
                square_microns(MIM_MIN_AREA_NM2)
            ),
            ParamError::CmimPlateNarrow { side, plate } => write!(
                f,
                "cap_cmim side {} nm holds fewer than {} Vmim, so the TopMetal1 plate is {} nm wide and breaks TM1.a ({} nm); the least side is {} nm",
                side, CMIM_MIN_VIAS, plate, TOP_METAL1_MIN_WIDTH, CMIM_MIN_SIDE
            ),
            ParamError::CmimAreaAboveMax { area_nm2 } => write!(
                f,
                "cap_cmim area of {} um2 is above the {} um2 that MIM.g allows per device",
                square_microns(*area_nm2),
                square_microns(MIM_MAX_AREA_NM2)
            ),
            ParamError::RhighWidthBelowMin { width } => write!(
                f,
                "rhigh width {} nm is below the PCell's minimum of {} nm (minW, Rhi.a)",
                width, RHIGH_MIN_WIDTH
            ),
            ParamError::RhighWidthAboveMax { width } => {
                write!(f, "rhigh width {} nm is above the PCell's maximum of {} nm (maxW)", width, RHIGH_MAX_WIDTH)
            }
            ParamError::RhighLengthBelowMin { length } => {
                write!(f, "rhigh length {} nm is below the PCell's minimum of {} nm (minL)", length, RHIGH_MIN_LENGTH)
            }
            ParamError::RhighLengthAboveMax { length } => {
                write!(f, "rhigh length {} nm is above the PCell's maximum of {} nm (maxL)", length, RHIGH_MAX_LENGTH)
            }
            ParamError::RhighBendsBelowMin { bends } => {
                write!(f, "rhigh bend count {} is below the PCell's minimum of 0 (minB)", bends)
            }
            ParamError::RhighBendsAboveMax { bends } => {
                write!(f, "rhigh bend count {} is above the PCell's maximum of {} (maxB)", bends, RHIGH_MAX_BENDS)
            }
            ParamError::RhighSpanAboveMax { width, bends, span } => write!(
                f,
                "rhigh of width {} nm with {} bends spans {} nm, more than the {} nm that we allow a whole resistor \
                 (the PCell's maxW)",
                width, bends, span, RHIGH_MAX_SPAN
            ),
            ParamError::RhighStripesOverlap { width, length, bends, least } => write!(
                f,
                "rhigh of width {} nm with {} bends needs a length of at least {} nm, because at {} nm the PCell's \
                 contact push leaves its middle stripes no length, so that its bends touch or overlap",
                width, bends, least, length
            ),
        }
    }
}

impl std::error::Error for ParamError {}

fn square_microns(nm2: i64) -> String {
    let text = format!("{:.6}", nm2 as f64 / 1e6);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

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

/// The size of one cap_cmim: the width and length of its MIM plate in nm.
///
/// [`CmimParams::new`] is the only way to build one:
///
/// ```
/// use ibaprim::device::CmimParams;
///
/// let params = CmimParams::new(5_000, 5_000).unwrap();
/// assert_eq!(params.name(), "cmim_5x5");
/// assert!(CmimParams::new(1_000, 1_000).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::device::CmimParams;
///
/// let params = CmimParams { width: 1_000, length: 1_000 };
/// ```
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct CmimParams {
    width: i64,
    length: i64,
}

impl CmimParams {
    /// Checks a cap_cmim plate of `width` by `length` nm.
    ///
    /// It refuses sizes off the 5 nm grid, an area below 1.30 µm² (MIM.f), a side below
    /// 2.4 µm, whose TopMetal1 plate would break TM1.a, and an area above 5625 µm² (MIM.g).
    pub fn new(width: i64, length: i64) -> Result<Self, ParamError> {
        for (what, value) in [("cap_cmim width", width), ("cap_cmim length", length)] {
            if !on_grid(value) {
                return Err(ParamError::OffGrid { what, value });
            }
        }
        let area = width * length;
        if area < MIM_MIN_AREA_NM2 {
            return Err(ParamError::CmimAreaBelowMin { area_nm2: area });
        }
        for side in [width, length] {
            let plate = top_plate_width(side);
            if plate < TOP_METAL1_MIN_WIDTH {
                return Err(ParamError::CmimPlateNarrow { side, plate });
            }
        }
        if area > MIM_MAX_AREA_NM2 {
            return Err(ParamError::CmimAreaAboveMax { area_nm2: area });
        }
        Ok(CmimParams { width, length })
    }

    /// Width of the MIM plate in nm, the PCell's w.
    pub fn width(&self) -> i64 {
        self.width
    }

    /// Length of the MIM plate in nm, the PCell's l.
    pub fn length(&self) -> i64 {
        self.length
    }

    /// Instance parameters w and l, as the subcircuit and the PCell take them.
    pub(crate) fn instance_params(&self) -> Vec<(&'static str, String)> {
        vec![("w", microns(self.width)), ("l", microns(self.length))]
    }

    /// Cell name such as cmim_10x10, sides in micrometres.
    pub fn name(&self) -> String {
        let side = |nm: i64| size_token(nm).trim_end_matches('u').to_string();
        format!("cmim_{}x{}", side(self.width), side(self.length))
    }
}

/// 2000 gives 2u and 450 gives 0p45u, so that a size fits a cell name.
pub(crate) fn size_token(nm: i64) -> String {
    microns(nm).replace('.', "p")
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

/// Contacts of one source or drain column starting at x, as the PCell's contactArray places them.
pub(crate) fn contact_column(x: i64, height: i64) -> Vec<Rect> {
    let rows = count_floor(height - 2 * ACTIV_OVER_CONT + CONT_SPACE, CONT_SIZE + CONT_SPACE);
    let bottoms: Vec<i64> = match rows {
        rows if rows < 1 => Vec::new(),
        1 => vec![grid_floor(height - CONT_SIZE, 2)],
        rows => (0..rows)
            .map(|j| {
                grid_floor(ACTIV_OVER_CONT * (rows - 1) + j * (height - 2 * ACTIV_OVER_CONT - CONT_SIZE), rows - 1)
            })
            .collect(),
    };
    bottoms.iter().map(|&y| Rect::new(x, y, x + CONT_SIZE, y + CONT_SIZE)).collect()
}

/// Lower and upper end of the Metal1 on a source or drain column, as the PCell draws it.
pub(crate) fn column_metal(kind: MosKind, width: i64) -> (i64, i64) {
    let pitch = CONT_SIZE + CONT_SPACE;
    let usable = match kind {
        MosKind::HvNmos => width - 2 * ACTIV_OVER_CONT + CONT_SPACE,
        MosKind::HvPmos => width - 2 * ACTIV_OVER_CONT + CONT_SPACE - 2 * METAL1_ENDCAP,
    };
    let contacts = count_floor(usable, pitch).max(1);
    let offset = grid_floor(width - 2 * ACTIV_OVER_CONT - contacts * CONT_SIZE - (contacts - 1) * CONT_SPACE, 2);
    let first_contact = ACTIV_OVER_CONT + offset;
    let bottom = (first_contact - METAL1_ENDCAP).min(0);
    let top = (first_contact + CONT_SIZE + (contacts - 1) * pitch + METAL1_ENDCAP).max(width);
    (bottom, top)
}

/// Left edges of the source and drain columns and of the gates of a row of fingers, left to
/// right, and the right end of its Activ, as the PCell places them.
pub(crate) fn finger_positions(length: i64, fingers: usize) -> (Vec<i64>, Vec<i64>, i64) {
    let mut columns = vec![ACTIV_OVER_CONT];
    let mut polys = Vec::new();
    for _ in 0..fingers {
        let poly = columns.last().unwrap() + CONT_SIZE + CONT_TO_GATE;
        polys.push(poly);
        columns.push(poly + length + CONT_TO_GATE);
    }
    let activ_end = columns.last().unwrap() + CONT_SIZE + ACTIV_OVER_CONT;
    (columns, polys, activ_end)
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
const TIE_BOTTOM: i64 = -1300;
const TIE_TOP: i64 = -1000;
const NWELL_BOTTOM: i64 = -1600;
const LABEL_SIZE: i64 = 100;

/// Contacts of a tie row of the given Activ extent, spread as contactArray spreads them.
pub(crate) fn contact_row(activ: Rect) -> Vec<Rect> {
    let rotated = contact_column(0, activ.width());
    let y = activ.y0 + ACTIV_OVER_CONT;
    rotated.iter().map(|contact| Rect::new(activ.x0 + contact.y0, y, activ.x0 + contact.y1, y + CONT_SIZE)).collect()
}

pub(crate) fn label(cell: &mut Cell, port: &Port) {
    for (metal, shape) in &port.shapes {
        cell.rect(metal.pin, *shape);
    }
    cell.text(Text {
        string: port.name.clone(),
        layer: port.metal.text,
        at: port.label,
        size: LABEL_SIZE,
        angle: 0,
        centred: true,
    });
}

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

/// The views of a device: the top cell places the core and draws the shapes and the port metal,
/// all moved so that the top cell starts at the origin, and labels every port.
fn device_views(
    core: Cell,
    mut shapes: Vec<(Layer, Rect)>,
    ports: Vec<Port>,
    subckt: Subckt,
    pcell: PcellReference,
) -> CellViews {
    for port in &ports {
        for (metal, shape) in &port.shapes {
            shapes.push((metal.drawing, *shape));
        }
    }
    let bbox =
        shapes.iter().fold(core.bbox(&[&core]).expect("a core draws something"), |bbox, (_, rect)| bbox.union(rect));
    let shift = Point::new(-bbox.x0, -bbox.y0);
    let mut top = Cell::new(&subckt.name);
    top.place(&core, shift);
    for (layer, rect) in &shapes {
        top.rect(*layer, rect.translate(shift));
    }
    let ports: Vec<Port> = ports.iter().map(|port| port.translated(shift)).collect();
    for port in &ports {
        label(&mut top, port);
    }
    CellViews::new(vec![core, top], ports, subckt, Some(pcell))
}

/// Parameters as the PCell comparison passes them, such as w=2u,l=1u,ng=2.
fn pcell_text(params: &[(&str, String)]) -> String {
    params.iter().map(|(key, value)| format!("{}={}", key, value)).collect::<Vec<_>>().join(",")
}

/// Vmim that the PCell fits along one side.
fn vmim_count(side: i64) -> i64 {
    count_floor(side - 2 * MIM_OVER_VMIM + VMIM_SPACE, VMIM_PITCH).max(0)
}

/// Width of the TopMetal1 plate across a side, as cmim_core draws it.
fn top_plate_width(side: i64) -> i64 {
    vmim_count(side) * VMIM_PITCH - VMIM_SPACE + 2 * TOP_METAL1_OVER_VMIM
}

pub(crate) fn cmim_core(params: &CmimParams, name: &str) -> (Cell, Rect, Rect) {
    let mut cell = Cell::new(name);
    let pitch = VMIM_PITCH;
    let spread = |side: i64| {
        let used = vmim_count(side) * pitch - VMIM_SPACE + 2 * MIM_OVER_VMIM;
        grid_floor(side - used, 2)
    };
    let x_offset = spread(params.width);
    let y_offset = spread(params.length);

    // Vias and the position after the last, as the PCell's loops leave them
    let mut y = MIM_OVER_VMIM + y_offset;
    let mut x_after = MIM_OVER_VMIM + x_offset;
    while y + VMIM_SIZE + MIM_OVER_VMIM <= params.length {
        let mut x = MIM_OVER_VMIM + x_offset;
        while x + VMIM_SIZE + MIM_OVER_VMIM <= params.width {
            cell.rect(VMIM, Rect::new(x, y, x + VMIM_SIZE, y + VMIM_SIZE));
            x += pitch;
        }
        x_after = x;
        y += pitch;
    }
    let y_after = y;

    let top_plate = Rect::new(
        MIM_OVER_VMIM - TOP_METAL1_OVER_VMIM + x_offset,
        MIM_OVER_VMIM - TOP_METAL1_OVER_VMIM + y_offset,
        x_after + TOP_METAL1_OVER_VMIM - VMIM_SPACE,
        y_after + TOP_METAL1_OVER_VMIM - VMIM_SPACE,
    );
    let bottom_plate = Rect::new(0, 0, params.width, params.length).grow(METAL5_OVER_MIM);
    cell.rect(MIM, Rect::new(0, 0, params.width, params.length));
    cell.rect(METAL5, bottom_plate);
    cell.rect(TOP_METAL1, top_plate);
    (cell, top_plate, bottom_plate)
}

/// Draws a cap_cmim: the core cell as the PCell draws it, and the top cell with the ports PLUS
/// (the TopMetal1 plate) and MINUS (the Metal5 plate).
pub fn cmim(params: &CmimParams) -> CellViews {
    let name = params.name();
    let (core, top_plate, bottom_plate) = cmim_core(params, &format!("{}_core", name));
    let shift = Point::new(-bottom_plate.x0.min(top_plate.x0), -bottom_plate.y0.min(top_plate.y0));
    let mut top = Cell::new(&name);
    top.place(&core, shift);

    // MINUS is labelled on the Metal5 margin, clear of the top plate.
    let plus = Port::on("PLUS", TM1, vec![top_plate], top_plate.centre());
    let minus = Port::on(
        "MINUS",
        M5,
        vec![bottom_plate],
        Point::new(half(bottom_plate.x0 + top_plate.x0), half(params.length)),
    );
    let ports: Vec<Port> = [plus, minus].iter().map(|port| port.translated(shift)).collect();
    for port in &ports {
        label(&mut top, port);
    }

    let mut subckt = Subckt::new(&name, &["PLUS", "MINUS"]);
    subckt.add("XC1", &["PLUS", "MINUS"], "cap_cmim", &params.instance_params());

    let pcell = PcellReference::new(&core.name, "cmim", pcell_text(&params.instance_params()));
    CellViews::new(vec![core, top], ports, subckt, Some(pcell))
}

/// The size of one rhigh resistor: the width and length of each stripe in nm and the number of
/// bends, which are the rhigh PCell's w, l and b.
///
/// A resistor of b bends is b + 1 stripes side by side, joined at alternate ends. The stripes
/// are always drawn at the PCell's ps of 0.18 µm, which is both its default and its minimum, so
/// ps is no parameter. [`RhighParams::new`] is the only way to build one:
///
/// ```
/// use ibaprim::device::RhighParams;
///
/// let params = RhighParams::new(500, 10_000, 2).unwrap();
/// assert_eq!(params.name(), "rhigh_w0p5u_l10u_b2");
/// assert!(RhighParams::new(400, 10_000, 2).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::device::RhighParams;
///
/// let params = RhighParams { width: 400, length: 500, bends: 2 };
/// ```
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RhighParams {
    width: i64,
    length: i64,
    bends: i64,
}

impl RhighParams {
    /// Checks an rhigh of stripes `width` by `length` nm with `bends` bends.
    ///
    /// It refuses sizes off the 5 nm grid, a width from 0.5 µm (minW, Rhi.a) to 1 mm (maxW),
    /// a length from 0.96 µm (minL) to 1 mm (maxL) and 0 to 100 bends (minB, maxB) outside
    /// those ranges, stripes that span more than 1 mm side by side ([`RhighParams::span`]), and
    /// a length that the PCell's contact push leaves without stripes, as
    /// [`RhighParams::least_length`] gives it.
    pub fn new(width: i64, length: i64, bends: i64) -> Result<Self, ParamError> {
        for (what, value) in [("rhigh width", width), ("rhigh length", length)] {
            if !on_grid(value) {
                return Err(ParamError::OffGrid { what, value });
            }
        }
        if width < RHIGH_MIN_WIDTH {
            return Err(ParamError::RhighWidthBelowMin { width });
        }
        if width > RHIGH_MAX_WIDTH {
            return Err(ParamError::RhighWidthAboveMax { width });
        }
        if length < RHIGH_MIN_LENGTH {
            return Err(ParamError::RhighLengthBelowMin { length });
        }
        if length > RHIGH_MAX_LENGTH {
            return Err(ParamError::RhighLengthAboveMax { length });
        }
        if bends < 0 {
            return Err(ParamError::RhighBendsBelowMin { bends });
        }
        if bends > RHIGH_MAX_BENDS {
            return Err(ParamError::RhighBendsAboveMax { bends });
        }
        let span = RhighParams::span(width, bends);
        if span > RHIGH_MAX_SPAN {
            return Err(ParamError::RhighSpanAboveMax { width, bends, span });
        }
        let least = RhighParams::least_length(width, bends);
        if length < least {
            return Err(ParamError::RhighStripesOverlap { width, length, bends, least });
        }
        Ok(RhighParams { width, length, bends })
    }

    /// Span in nm of `bends + 1` stripes of `width` side by side at the PCell's ps.
    pub fn span(width: i64, bends: i64) -> i64 {
        (bends + 1) * width + bends * RHIGH_POLY_SPACE
    }

    /// The least length in nm that the PCell draws without overlapping bends, for a width and
    /// bend count that are in range.
    ///
    /// With three stripes or more the PCell pushes both contacts out of the stripes' span by
    /// w + 0.2 µm (Sal.c plus Sal.d) and shortens every stripe by GridFix(2(w + 0.2 µm) / stripes)
    /// plus one grid step to pay for it. A stripe must keep some length after that, so a wide
    /// resistor with few bends needs a long one: w = 2 µm with 2 bends needs 1.475 µm. At one
    /// grid step less the middle stripes are drawn empty and the bends touch, and below that the
    /// bends overlap and Magic extracts about half the length. The kit's DRC deck and LVS pass
    /// all of these, so this bound is our own.
    pub fn least_length(width: i64, bends: i64) -> i64 {
        (contact_push_shortening(width, bends + 1) + GRID).max(RHIGH_MIN_LENGTH)
    }

    /// Width of each stripe in nm, the PCell's w.
    pub fn width(&self) -> i64 {
        self.width
    }

    /// Length of each stripe in nm as the PCell takes it, its l.
    pub fn length(&self) -> i64 {
        self.length
    }

    /// Number of bends, the PCell's b.
    pub fn bends(&self) -> i64 {
        self.bends
    }

    /// Instance parameters w, l, b and ps, as the subcircuit and the PCell take them.
    pub(crate) fn instance_params(&self) -> Vec<(&'static str, String)> {
        vec![
            ("w", microns(self.width)),
            ("l", microns(self.length)),
            ("b", self.bends.to_string()),
            ("ps", microns(RHIGH_POLY_SPACE)),
        ]
    }

    /// Cell name such as rhigh_w0p5u_l10u_b2.
    pub fn name(&self) -> String {
        format!("rhigh_w{}_l{}_b{}", size_token(self.width), size_token(self.length), self.bends)
    }
}

/// How much the PCell shortens each of `stripes` stripes of width `width` to push the contacts
/// out, in nm, or zero when it does not push them.
fn contact_push_shortening(width: i64, stripes: i64) -> i64 {
    if stripes > 2 {
        grid_floor(2 * (width + SAL_BLOCK_OVER_POLY), stripes) + GRID
    } else {
        0
    }
}

// Material constants of the PCell's resistance label, from the kit's technology file
const RHIGH_SHEET: f64 = 1360.0;
const RHIGH_KAPPA: f64 = 1.85;
const RHIGH_HEAD: f64 = 80e-6;
const RHIGH_WIDTH_DELTA: f64 = -0.04;

// The rhigh PCell works in floating-point micrometres, and KLayout rounds each coordinate
// to the nm. We repeat its arithmetic step by step in f64 so that the half-nm centres of its
// texts round the same way.
fn pcell_microns(nm: i64) -> f64 {
    (nm as f64 / 1000.0 * 1e-6) * 1e6
}

fn pcell_nm(microns: f64) -> i64 {
    (microns * 1000.0).round() as i64
}

fn pcell_rect(x0: f64, y0: f64, x1: f64, y1: f64) -> Rect {
    Rect::new(pcell_nm(x0), pcell_nm(y0), pcell_nm(x1), pcell_nm(y1))
}

fn grid_fix(microns: f64) -> f64 {
    (microns * (1.0 / 0.005) + 0.001).floor() * 0.005
}

/// The PCell's resistance label in ohms, as CbResCalc of the kit's utility functions gives it
/// from sizes in metres.
fn rhigh_label_resistance(length: f64, width: f64, bends: i64, space: f64) -> f64 {
    let (length, width, space) = (length * 1e6, width * 1e6, space * 1e6);
    let head = RHIGH_HEAD * 1e6;
    let delta = RHIGH_WIDTH_DELTA * 1e-6 * 1e6;
    let effective = width + delta;
    length / effective * (bends + 1) as f64 * RHIGH_SHEET
        + (2.0 / RHIGH_KAPPA * effective + space) * bends as f64 / effective * RHIGH_SHEET
        + 2.0 / width * head
}

// The PCell draws a row of contacts in place of the bar only below the 0.48 um of CntB.a1 and
// CntB.d, which minW excludes, so the core draws bars alone.
const _: () = assert!(RHIGH_MIN_WIDTH - 2 * POLY_OVER_CONT_BAR >= CONT_BAR_MIN_LENGTH);

pub(crate) struct RhighCore {
    pub cell: Cell,
    pub plus: Rect,
    pub minus: Rect,
}

/// The rhigh PCell drawn in its own coordinates, with the PLUS and MINUS metal of its heads.
pub(crate) fn rhigh_core(params: &RhighParams, name: &str) -> RhighCore {
    let mut cell = Cell::new(name);
    let w = pcell_microns(params.width);
    let mut l = pcell_microns(params.length);
    let b = params.bends;
    let ps = pcell_microns(RHIGH_POLY_SPACE);
    let stripes = b + 1;
    let salover = SAL_BLOCK_OVER_POLY as f64 / 1000.0;
    let implant = RHIGH_IMPLANT_OVER_POLY as f64 / 1000.0;
    let salblock_to_cont = RHIGH_SAL_BLOCK_TO_CONT as f64 / 1000.0;
    let cont = CONT_SIZE as f64 / 1000.0;
    let poly_cont_len = cont + POLY_OVER_CONT as f64 / 1000.0;
    let bar_inset = POLY_OVER_CONT_BAR as f64 / 1000.0;
    let endcap = METAL1_ENDCAP as f64 / 1000.0;
    let grid = GRID as f64 / 1000.0;

    // Contact push for three stripes or more, since ps is under Sal.c plus Sal.d
    let mut push = 0.0;
    let mut correction = 0.0;
    if stripes > 2 {
        push = w + salover;
        let shortening = grid_fix(2.0 * push / stripes as f64) + grid;
        let old_sum = l * stripes as f64;
        l -= shortening;
        let new_sum = l * stripes as f64 + push * 2.0;
        correction = old_sum - new_sum;
    }
    let head_depth = push + poly_cont_len + salblock_to_cont;
    let implants = |cell: &mut Cell, rect: Rect, with_ext_block: bool| {
        cell.rect(PSD, rect);
        cell.rect(NSD, rect);
        if with_ext_block {
            cell.rect(EXT_BLOCK, rect);
        }
    };

    // PLUS head below the first stripe. The PCell's asymmetric contacts for one bend move the
    // heads by its dogbone overlap, which is zero at every width it takes.
    let mut dir = -1.0;
    let mut x0 = 0.0;
    let mut x1 = w;
    let mut y0 = -push * dir;
    cell.rect(GATPOLY, pcell_rect(x0, y0 + push * dir, x1, y0 + head_depth * dir));
    implants(
        &mut cell,
        pcell_rect(x0 - implant, y0 + (push - implant) * dir, x1 + implant, y0 + (head_depth + implant) * dir),
        true,
    );
    cell.rect(
        CONT,
        pcell_rect(
            x0 + bar_inset,
            y0 + (push + salblock_to_cont) * dir,
            x1 - bar_inset,
            y0 + (push + cont + salblock_to_cont) * dir,
        ),
    );
    let plus = pcell_rect(
        x0 + bar_inset - endcap,
        y0 + (push + salblock_to_cont - endcap) * dir,
        x1 - bar_inset + endcap,
        y0 + (push + cont + salblock_to_cont + endcap) * dir,
    );
    cell.rect(METAL1, plus);
    cell.rect(METAL1_PIN, plus);

    // SalBlock, EXTBlock and implants over the stripes and bends
    dir = 1.0;
    let span = x0 + stripes as f64 * (w + ps) - ps;
    let last = span - w;
    if push > 0.0 {
        let block = pcell_rect(x0 - salover, y0 - push * dir, span + salover, y0 + l + w + salover);
        cell.rect(SAL_BLOCK, block);
        cell.rect(EXT_BLOCK, block);
        implants(
            &mut cell,
            pcell_rect(x0 - implant, y0 - push * dir, span + implant, y0 + (l + w + implant) * dir),
            false,
        );

        // The last stripe runs on by the rounding left over from the shortening.
        let (bottom, top) = if stripes % 2 == 1 {
            (y0 + l + w + salover, y0 + l + w + salover + correction)
        } else {
            (y0 - push - correction, y0 - push)
        };
        let block = pcell_rect(last - salover, bottom, span + salover, top);
        cell.rect(SAL_BLOCK, block);
        cell.rect(EXT_BLOCK, block);
        implants(&mut cell, pcell_rect(last - implant, bottom, span + implant, top), false);
    } else {
        let body_top = y0 + l;
        let block = pcell_rect(x0 - salover, y0, span + salover, body_top);
        cell.rect(SAL_BLOCK, block);
        cell.rect(EXT_BLOCK, block);
        implants(&mut cell, pcell_rect(x0 - implant, y0, span + implant, body_top), false);
        if stripes == 2 {
            let block = pcell_rect(x0 - salover, body_top, span + salover, body_top + w + salover);
            cell.rect(SAL_BLOCK, block);
            cell.rect(EXT_BLOCK, block);
            implants(&mut cell, pcell_rect(x0 - implant, body_top, span + implant, body_top + w + implant), false);
        }
    }

    // Stripes and bends, each with its heat mark
    let body = |cell: &mut Cell, rect: (f64, f64, f64, f64)| {
        let (left, right) = (rect.0.min(rect.2), rect.0.max(rect.2));
        let (bottom, top) = (rect.1.min(rect.3), rect.1.max(rect.3));
        let shape = pcell_rect(left, bottom, right, top);
        cell.rect(POLY_RES, shape);
        cell.rect(HEAT_RES, shape);
        cell.text(Text {
            string: "rhigh".to_string(),
            layer: HEAT_RES,
            at: Point::new(pcell_nm((left + right) / 2.0), pcell_nm((bottom + top) / 2.0)),
            size: 1,
            angle: 0,
            centred: true,
        });
    };
    let mut y1 = y0;
    for stripe in 1..=stripes {
        x1 = x0 + w;
        y1 = y0 + l * dir;
        if stripe == 1 {
            body(&mut cell, (x0, y0 - push * dir, x1, y1));
            implants(&mut cell, pcell_rect(x0 - implant, y0 - push * dir, x1 + implant, y1), false);
        } else if stripe == stripes {
            let end = y1 + (push + correction) * dir;
            body(&mut cell, (x0, y0, x1, end));
            implants(&mut cell, pcell_rect(x0 - implant, y0, x1 + implant, end), false);
        } else {
            body(&mut cell, (x0, y0, x1, y1));
        }
        if stripe < stripes {
            y0 = y1 + w * dir;
            x1 = x0 + 2.0 * w + ps;
            y1 = y0 - w * dir;
            dir = -dir;
            body(&mut cell, (x0, y0, x1, y1));
            x0 = x0 + w + ps;
            y0 = y1;
        }
    }

    // MINUS head beyond the last stripe
    let reach = correction + push;
    cell.rect(GATPOLY, pcell_rect(x0, y1 + reach * dir, x1, y1 + (reach + poly_cont_len + salblock_to_cont) * dir));
    implants(
        &mut cell,
        pcell_rect(
            x0 - implant,
            y1 + (reach - implant) * dir,
            x1 + implant,
            y1 + (reach + poly_cont_len + salblock_to_cont + implant) * dir,
        ),
        true,
    );
    let bar = (
        x0 + bar_inset,
        y1 + (reach + salblock_to_cont) * dir,
        x1 - bar_inset,
        y1 + (reach + cont + salblock_to_cont) * dir,
    );
    cell.rect(CONT, pcell_rect(bar.0, bar.1, bar.2, bar.3));
    let (bar_bottom, bar_top) = (bar.1.min(bar.3), bar.1.max(bar.3));
    let minus = pcell_rect(bar.0 - endcap, bar_bottom - endcap, bar.2 + endcap, bar_top + endcap);
    cell.rect(METAL1, minus);
    cell.rect(METAL1_PIN, minus);

    // Resistance label on the first stripe, upright unless the stripe is wider than long
    let mean = (l * stripes as f64 + push * 2.0 + correction) / stripes as f64;
    let resistance = rhigh_label_resistance(mean * 1e-6, w * 1e-6, b, ps * 1e-6);
    cell.text(Text {
        string: format!("rhigh r={:.3}", resistance),
        layer: TEXT,
        at: Point::new(pcell_nm(w / 2.0), pcell_nm(l / 2.0)),
        size: LABEL_SIZE,
        angle: if w > l { 0 } else { 90 },
        centred: true,
    });
    RhighCore { cell, plus, minus }
}

// Substrate tie below an rhigh, its Activ clear of the resistor's pSD by pSD.b
const RHIGH_TIE_GAP: i64 = PSD_MIN_SPACE + PSD_OVER_PACTIV_IN_PWELL;
const RHIGH_TIE_HEIGHT: i64 = TIE_TOP - TIE_BOTTOM;

/// Draws an rhigh: the core cell as the PCell draws it, and the top cell with a substrate tie
/// under the whole resistor and the ports PLUS and MINUS (the Metal1 of the first and the last
/// head) and B (the tie), all on Metal1.
pub fn rhigh(params: &RhighParams) -> CellViews {
    let name = params.name();
    let RhighCore { cell: core, plus, minus } = rhigh_core(params, &format!("{}_core", name));
    let extent = core.bbox(&[&core]).expect("an rhigh core draws something");

    let tie = Rect::new(extent.x0, extent.y0 - RHIGH_TIE_GAP - RHIGH_TIE_HEIGHT, extent.x1, extent.y0 - RHIGH_TIE_GAP);
    let (mut shapes, tie_metal) = tie_row(tie);
    shapes.push((PSD, tie.grow(PSD_OVER_PACTIV_IN_PWELL)));
    let ports = vec![
        Port::on("PLUS", M1, vec![plus], plus.centre()),
        Port::on("MINUS", M1, vec![minus], minus.centre()),
        Port::on("B", M1, vec![tie_metal], tie_metal.centre()),
    ];

    let mut subckt = Subckt::new(&name, &["PLUS", "MINUS", "B"]);
    subckt.add("XR1", &["PLUS", "MINUS", "B"], "rhigh", &params.instance_params());
    let pcell = PcellReference::new(&core.name, "rhigh", pcell_text(&params.instance_params()));
    device_views(core, shapes, ports, subckt, pcell)
}

/// A tie row of the given Activ with its contacts, and apart the Metal1 over them. The implant
/// or well that makes it a p+ or an n+ tie is the caller's.
fn tie_row(activ: Rect) -> (Vec<(Layer, Rect)>, Rect) {
    let contacts = contact_row(activ);
    let metal = Rect::new(
        contacts[0].x0 - METAL1_ENDCAP,
        activ.y0 + ACTIV_OVER_CONT - METAL1_ENDCAP,
        contacts.last().unwrap().x1 + METAL1_ENDCAP,
        activ.y1 - ACTIV_OVER_CONT + METAL1_ENDCAP,
    );
    let mut shapes = vec![(ACTIV, activ)];
    shapes.extend(contacts.into_iter().map(|contact| (CONT, contact)));
    (shapes, metal)
}

/// Cells of everyday sizes, and the smallest and largest sizes that each constructor accepts,
/// so that the kit's DRC and LVS prove the bounds.
pub fn catalogue() -> Vec<CellViews> {
    let mut mos_sizes = vec![
        (MosKind::HvNmos, 1_000, 1_000, 2),
        (MosKind::HvNmos, 5_000, 1_000, 8),
        (MosKind::HvPmos, 1_000, 1_000, 2),
        (MosKind::HvPmos, 5_000, 1_000, 16),
    ];
    for kind in [MosKind::HvNmos, MosKind::HvPmos] {
        mos_sizes.push((kind, MIN_FINGER_WIDTH, kind.min_length(), 1));
        mos_sizes.push((kind, MAX_FINGER_WIDTH, MAX_LENGTH, MAX_FINGERS));
    }

    // The area bound ties the two cap_cmim sides, so the longest strip is drawn both ways.
    let largest_square = MIM_MAX_AREA_NM2.isqrt() / GRID * GRID;
    let longest = MIM_MAX_AREA_NM2 / CMIM_MIN_SIDE / GRID * GRID;
    let cap_sizes = [
        (5_000, 5_000),
        (10_000, 10_000),
        (CMIM_MIN_SIDE, CMIM_MIN_SIDE),
        (largest_square, largest_square),
        (CMIM_MIN_SIDE, longest),
        (longest, CMIM_MIN_SIDE),
    ];

    // The sense ladder's segment, the least rhigh with no bend and with one, the largest of each
    // size, the two largest squares that the span allows (one stripe and the most bends), and a
    // wide rhigh at the least length that the contact push leaves it, with an odd and with an even
    // stripe count
    let widest_at_most_bends =
        (RHIGH_MAX_SPAN - RHIGH_MAX_BENDS * RHIGH_POLY_SPACE) / (RHIGH_MAX_BENDS + 1) / GRID * GRID;
    let rhigh_sizes = [
        (500, 17_500, 16),
        (RHIGH_MIN_WIDTH, RHIGH_MIN_LENGTH, 0),
        (RHIGH_MIN_WIDTH, RHIGH_MIN_LENGTH, 1),
        (RHIGH_MAX_WIDTH, RHIGH_MIN_LENGTH, 0),
        (RHIGH_MIN_WIDTH, RHIGH_MAX_LENGTH, 0),
        (RHIGH_MIN_WIDTH, RHIGH_MIN_LENGTH, RHIGH_MAX_BENDS),
        (RHIGH_MAX_WIDTH, RHIGH_MAX_LENGTH, 0),
        (widest_at_most_bends, RHIGH_MAX_LENGTH, RHIGH_MAX_BENDS),
        (10_000, RhighParams::least_length(10_000, 2), 2),
        (10_000, RhighParams::least_length(10_000, 3), 3),
    ];

    let mut cells: Vec<CellViews> = mos_sizes
        .iter()
        .map(|&(kind, finger_width, length, fingers)| {
            mos(&MosParams::new(kind, finger_width, length, fingers).expect("catalogue size is legal"))
        })
        .collect();
    cells.extend(
        cap_sizes
            .iter()
            .map(|&(width, length)| cmim(&CmimParams::new(width, length).expect("catalogue size is legal"))),
    );
    cells.extend(rhigh_sizes.iter().map(|&(width, length, bends)| {
        rhigh(&RhighParams::new(width, length, bends).expect("catalogue size is legal"))
    }));
    cells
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
        assert_eq!(CmimParams::new(5001, 5000), Err(ParamError::OffGrid { what: "cap_cmim width", value: 5001 }));
        assert_eq!(CmimParams::new(5000, 4999), Err(ParamError::OffGrid { what: "cap_cmim length", value: 4999 }));
        assert!(CmimParams::new(5005, 4995).is_ok());
    }

    // Every width under 300 nm is refused, but a width off the 10 nm step must name its own
    // reason, so 295 nm gives that error and 290 nm falls through to the minimum.
    #[test]
    fn refuses_narrow_finger_off_ten_nm() {
        assert_eq!(nmos(295, 1000, 1), Err(ParamError::NarrowFingerOffStep { width: 295 }));
        assert_eq!(nmos(290, 1000, 1), Err(ParamError::FingerWidthBelowMin { width: 290 }));
        assert!(nmos(305, 1000, 1).is_ok());
    }

    #[test]
    fn refuses_cmim_below_mim_f_area() {
        assert_eq!(CmimParams::new(1140, 1140), Err(ParamError::CmimAreaBelowMin { area_nm2: 1_299_600 }));
        // One grid step more passes MIM.f, and TM1.a refuses it next.
        assert_eq!(CmimParams::new(1145, 1140), Err(ParamError::CmimPlateNarrow { side: 1145, plate: 1260 }));
        assert_eq!(CmimParams::new(1140, 1145), Err(ParamError::CmimPlateNarrow { side: 1140, plate: 1260 }));
    }

    #[test]
    fn refuses_cmim_with_narrow_top_plate() {
        assert_eq!((CMIM_MIN_VIAS, CMIM_MIN_SIDE), (2, 2400));
        assert_eq!(CmimParams::new(2395, 30_000), Err(ParamError::CmimPlateNarrow { side: 2395, plate: 1260 }));
        assert_eq!(CmimParams::new(30_000, 2395), Err(ParamError::CmimPlateNarrow { side: 2395, plate: 1260 }));
        assert!(CmimParams::new(2400, 2400).is_ok());
    }

    #[test]
    fn narrow_plate_bound_follows_the_drawing() {
        let plate = |side: i64| {
            let (_, top_plate, _) = cmim_core(&CmimParams { width: side, length: side }, "probe");
            top_plate.width()
        };
        assert_eq!(plate(CMIM_MIN_SIDE - GRID), 1260);
        assert!(plate(CMIM_MIN_SIDE - GRID) < TOP_METAL1_MIN_WIDTH);
        assert_eq!(plate(CMIM_MIN_SIDE), 2520);
        assert_eq!(top_plate_width(CMIM_MIN_SIDE), plate(CMIM_MIN_SIDE));
    }

    #[test]
    fn refuses_cmim_above_mim_g_area() {
        assert_eq!(CmimParams::new(75_005, 75_000), Err(ParamError::CmimAreaAboveMax { area_nm2: 5_625_375_000 }));
        assert_eq!(CmimParams::new(75_000, 75_005), Err(ParamError::CmimAreaAboveMax { area_nm2: 5_625_375_000 }));
        assert!(CmimParams::new(75_000, 75_000).is_ok());
        assert_eq!(CmimParams::new(2400, 2_343_755), Err(ParamError::CmimAreaAboveMax { area_nm2: 5_625_012_000 }));
        assert_eq!(CmimParams::new(2_343_755, 2400), Err(ParamError::CmimAreaAboveMax { area_nm2: 5_625_012_000 }));
        assert!(CmimParams::new(2400, 2_343_750).is_ok());
        assert!(CmimParams::new(2_343_750, 2400).is_ok());
    }

    #[test]
    fn cmim_errors_name_their_rule() {
        let text = |width, length| CmimParams::new(width, length).unwrap_err().to_string();
        assert_eq!(text(1140, 1140), "cap_cmim area of 1.2996 um2 is below the 1.3 um2 that MIM.f requires per device");
        assert!(text(2395, 5000).contains("breaks TM1.a (1640 nm); the least side is 2400 nm"));
        assert!(text(75_005, 75_000).contains("above the 5625 um2 that MIM.g allows"));
    }

    // The literals of the compile_fail examples build inside this module, so outside the crate
    // they fail only on the private fields.
    #[test]
    fn doc_literals_name_the_real_fields() {
        let mos = MosParams { kind: MosKind::HvNmos, finger_width: 100, length: 130, fingers: 3 };
        assert_eq!(mos.name(), "hvn_w0p3u_l0p13u_ng3");
        assert!(MosParams::new(mos.kind(), mos.finger_width(), mos.length(), mos.fingers()).is_err());
        let cap = CmimParams { width: 1_000, length: 1_000 };
        assert!(CmimParams::new(cap.width(), cap.length()).is_err());
        let resistor = RhighParams { width: 400, length: 500, bends: 2 };
        assert!(RhighParams::new(resistor.width(), resistor.length(), resistor.bends()).is_err());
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
    fn catalogue_holds_the_extreme_sizes() {
        let names: Vec<String> = catalogue().iter().map(|device| device.name().to_string()).collect();
        for name in [
            "hvn_w0p3u_l0p45u_ng1",
            "hvn_w1000u_l10u_ng100",
            "hvp_w0p3u_l0p4u_ng1",
            "hvp_w1000u_l10u_ng100",
            "cmim_2p4x2p4",
            "cmim_75x75",
            "cmim_2p4x2343p75",
            "cmim_2343p75x2p4",
            "rhigh_w0p5u_l0p96u_b0",
            "rhigh_w1000u_l0p96u_b0",
            "rhigh_w0p5u_l1000u_b0",
            "rhigh_w0p5u_l0p96u_b100",
            "rhigh_w1000u_l1000u_b0",
            "rhigh_w9p72u_l1000u_b100",
            "rhigh_w10u_l6p81u_b2",
            "rhigh_w10u_l5p11u_b3",
        ] {
            assert!(names.iter().any(|found| found == name), "{} missing from {:?}", name, names);
        }
    }

    #[test]
    fn names() {
        assert_eq!(nmos(5000, 1000, 8).unwrap().name(), "hvn_w40u_l1u_ng8");
        assert_eq!(pmos(500, 450, 2).unwrap().name(), "hvp_w1u_l0p45u_ng2");
        assert_eq!(CmimParams::new(10_000, 5_500).unwrap().name(), "cmim_10x5p5");
        assert_eq!(resistor(1_005, 17_500, 16).unwrap().name(), "rhigh_w1p005u_l17p5u_b16");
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

    #[test]
    fn cmim_core_matches_pcell_reading() {
        let cell = cmim(&CmimParams::new(5000, 5000).unwrap());
        let vias: Vec<Rect> =
            cell.cells()[0].rects.iter().filter(|(layer, _)| *layer == VMIM).map(|(_, r)| *r).collect();
        assert_eq!(vias.len(), 16);
        assert!(vias.contains(&Rect::new(400, 400, 820, 820)));
        assert!(cell.cells()[0].rects.contains(&(TOP_METAL1, Rect::new(-20, -20, 5020, 5020))));
    }

    #[test]
    fn every_shape_is_on_grid_and_top_cells_start_at_origin() {
        for device in catalogue() {
            for (_, rect) in device.top().flat_rects(&device.library()) {
                assert!(rect.on_grid(), "{} has {:?} off grid", device.name(), rect);
            }
            let bbox = device.bbox();
            assert_eq!((bbox.x0, bbox.y0), (0, 0), "{}", device.name());
        }
    }

    #[test]
    fn every_port_is_labelled_on_its_metal() {
        for device in catalogue() {
            for port in device.ports() {
                assert!(port.label_on_metal(), "{} port {} label off its metal", device.name(), port.name);
                assert!(device
                    .top()
                    .texts
                    .iter()
                    .any(|text| text.string == port.name && text.layer == port.metal.text));
            }
        }
    }

    fn resistor(width: i64, length: i64, bends: i64) -> Result<RhighParams, ParamError> {
        RhighParams::new(width, length, bends)
    }

    #[test]
    fn refuses_rhigh_width_outside_the_pcell_range() {
        assert_eq!(resistor(495, 960, 0), Err(ParamError::RhighWidthBelowMin { width: 495 }));
        assert!(resistor(500, 960, 0).is_ok());
        assert_eq!(resistor(1_000_005, 960, 0), Err(ParamError::RhighWidthAboveMax { width: 1_000_005 }));
        assert!(resistor(1_000_000, 960, 0).is_ok());
    }

    #[test]
    fn refuses_rhigh_length_outside_the_pcell_range() {
        assert_eq!(resistor(500, 955, 0), Err(ParamError::RhighLengthBelowMin { length: 955 }));
        assert!(resistor(500, 960, 0).is_ok());
        assert_eq!(resistor(500, 1_000_005, 0), Err(ParamError::RhighLengthAboveMax { length: 1_000_005 }));
        assert!(resistor(500, 1_000_000, 0).is_ok());
    }

    #[test]
    fn refuses_rhigh_bends_outside_the_pcell_range() {
        assert_eq!(resistor(500, 960, -1), Err(ParamError::RhighBendsBelowMin { bends: -1 }));
        assert!(resistor(500, 960, 0).is_ok());
        assert_eq!(resistor(500, 960, 101), Err(ParamError::RhighBendsAboveMax { bends: 101 }));
        assert!(resistor(500, 960, 100).is_ok());
    }

    // By hand: 101 stripes of 9.72 um and 100 spaces of 0.18 um span 999.72 um, and 9.725 um
    // stripes 1000.225 um. Two stripes of 499.91 um span exactly 1 mm with their space.
    #[test]
    fn refuses_rhigh_wider_than_a_millimetre_in_all() {
        assert_eq!(RhighParams::span(9_720, 100), 999_720);
        assert!(resistor(9_720, 1_000_000, 100).is_ok());
        assert_eq!(
            resistor(9_725, 1_000_000, 100),
            Err(ParamError::RhighSpanAboveMax { width: 9_725, bends: 100, span: 1_000_225 })
        );
        assert!(resistor(499_910, 960, 1).is_ok());
        assert_eq!(
            resistor(499_915, 960, 1),
            Err(ParamError::RhighSpanAboveMax { width: 499_915, bends: 1, span: 1_000_010 })
        );
        assert!(resistor(RHIGH_MAX_WIDTH, RHIGH_MAX_LENGTH, 0).is_ok());
        assert!(resistor(500, 960, 100).is_ok());
    }

    #[test]
    fn refuses_rhigh_off_grid() {
        assert_eq!(resistor(502, 960, 0), Err(ParamError::OffGrid { what: "rhigh width", value: 502 }));
        assert_eq!(resistor(500, 963, 0), Err(ParamError::OffGrid { what: "rhigh length", value: 963 }));
        assert!(resistor(505, 965, 0).is_ok());
    }

    // By hand: 2 um with 2 bends pushes each contact out by 2.2 um and shortens each of the
    // three stripes by GridFix(4.4 um / 3) + 5 nm = 1.47 um. With 3 bends, 10 um loses
    // GridFix(20.4 um / 4) + 5 nm = 5.105 um on each of four stripes.
    #[test]
    fn refuses_rhigh_whose_bends_overlap() {
        assert_eq!(RhighParams::least_length(2_000, 2), 1_475);
        assert_eq!(
            resistor(2_000, 1_470, 2),
            Err(ParamError::RhighStripesOverlap { width: 2_000, length: 1_470, bends: 2, least: 1_475 })
        );
        assert!(resistor(2_000, 1_475, 2).is_ok());
        assert_eq!(RhighParams::least_length(10_000, 3), 5_110);
        assert_eq!(
            resistor(10_000, 5_105, 3),
            Err(ParamError::RhighStripesOverlap { width: 10_000, length: 5_105, bends: 3, least: 5_110 })
        );
        assert!(resistor(10_000, 5_110, 3).is_ok());
        assert_eq!(RhighParams::least_length(RHIGH_MAX_WIDTH, 1), RHIGH_MIN_LENGTH);
        assert_eq!(RhighParams::least_length(RHIGH_MIN_WIDTH, RHIGH_MAX_BENDS), RHIGH_MIN_LENGTH);
    }

    // At the least length the bends beside the middle stripe lie 5 nm apart, one step less they
    // touch, and one more step less they overlap.
    #[test]
    fn overlap_bound_follows_the_drawing() {
        let gap = |length: i64| {
            let core = rhigh_core(&RhighParams { width: 2_000, length, bends: 2 }, "probe").cell;
            let bends: Vec<Rect> = core
                .rects
                .iter()
                .filter(|(layer, rect)| *layer == POLY_RES && rect.width() == 2 * 2_000 + RHIGH_POLY_SPACE)
                .map(|(_, rect)| *rect)
                .collect();
            assert_eq!(bends.len(), 2);
            (bends[0].y0 - bends[1].y1).max(bends[1].y0 - bends[0].y1)
        };
        assert_eq!(gap(1_475), 5);
        assert_eq!(gap(1_470), 0);
        assert_eq!(gap(1_465), -5);
    }

    #[test]
    fn rhigh_errors_name_their_limit() {
        let text = |width, length, bends| resistor(width, length, bends).unwrap_err().to_string();
        assert_eq!(text(495, 960, 0), "rhigh width 495 nm is below the PCell's minimum of 500 nm (minW, Rhi.a)");
        assert!(text(1_000_005, 960, 0).ends_with("(maxW)"));
        assert!(text(500, 955, 0).ends_with("(minL)"));
        assert!(text(500, 1_000_005, 0).ends_with("(maxL)"));
        assert!(text(500, 960, -1).ends_with("(minB)"));
        assert!(text(500, 960, 101).ends_with("(maxB)"));
        assert_eq!(
            text(9_725, 960, 100),
            "rhigh of width 9725 nm with 100 bends spans 1000225 nm, more than the 1000000 nm that we allow a whole \
             resistor (the PCell's maxW)"
        );
        assert_eq!(
            text(2_000, 1_470, 2),
            "rhigh of width 2000 nm with 2 bends needs a length of at least 1475 nm, because at 1470 nm the PCell's \
             contact push leaves its middle stripes no length, so that its bends touch or overlap"
        );
    }

    // The label by hand: 0.96 um / 0.46 um * 1360 ohm + 2 / 0.5 um * 80 ohm um = 3158.261 ohm.
    #[test]
    fn rhigh_core_matches_pcell_reading() {
        let cell = rhigh(&resistor(500, 960, 0).unwrap());
        let core = &cell.cells()[0];
        for shape in [
            (CONT, Rect::new(70, -360, 430, -200)),
            (CONT, Rect::new(70, 1160, 430, 1320)),
            (METAL1_PIN, Rect::new(20, -410, 480, -150)),
            (POLY_RES, Rect::new(0, 0, 500, 960)),
            (SAL_BLOCK, Rect::new(-200, 0, 700, 960)),
        ] {
            assert!(core.rects.contains(&shape), "{:?}", shape);
        }
        let label = core.texts.iter().find(|text| text.layer == TEXT).unwrap();
        assert_eq!((label.string.as_str(), label.at, label.angle), ("rhigh r=3158.261", Point::new(250, 480), 90));
        assert_eq!(cell.subckt().to_spice().lines().nth(2), Some("XR1 PLUS MINUS B rhigh w=0.5u l=0.96u b=0 ps=0.18u"));
    }
}
