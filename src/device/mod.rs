//! Device cells of sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rhigh.
//!
//! The core cell of each device draws exactly what the SG13_dev PCell draws for the same
//! parameters. The top cell places the core, adds its straps and tie, labels every port on
//! metal and gives the subcircuit and the LEF abstract.

mod cmim;
mod mos;
mod rhigh;
pub(crate) mod row;

use std::fmt;

use crate::geom::{Point, Rect, GRID};
use crate::layout::{Cell, Port, Text};
use crate::netlist::{microns, Subckt};
use crate::tech::*;
use crate::views::{CellViews, PcellReference};

pub use cmim::{cmim, CmimParams};
pub use mos::{mos, MosParams};
pub use rhigh::{rhigh, RhighParams};

pub(crate) use cmim::cmim_core;
pub(crate) use mos::{mos_parts, MosParts};
pub(crate) use rhigh::{rhigh_core, RhighCore};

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

/// 2000 gives 2u and 450 gives 0p45u, so that a size fits a cell name.
pub(crate) fn size_token(nm: i64) -> String {
    microns(nm).replace('.', "p")
}

// Tie row below a device, in nm from its core
const TIE_BOTTOM: i64 = -1300;
const TIE_TOP: i64 = -1000;

const LABEL_SIZE: i64 = 100;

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

/// A tie row of the given Activ with its contacts, and apart the Metal1 over them. The implant
/// or well that makes it a p+ or an n+ tie is the caller's.
fn tie_row(activ: Rect) -> (Vec<(Layer, Rect)>, Rect) {
    let contacts = row::contact_row(activ);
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
}
