//! The primitives of the amplifier, each built from a checked parameter struct.

pub mod ccpair;
pub mod pair;
pub mod ring;

use std::fmt;

use crate::device::ParamError;
use crate::geom::{on_grid, Point, Rect, GRID};
use crate::layout::{Cell, Port};
use crate::netlist::Subckt;
use crate::tech::*;
use crate::views::CellViews;

/// Why a primitive was refused. Lengths are in nm, and the message of each names its rule or
/// reason.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum PrimError {
    /// A device that the device constructor refuses.
    Device(ParamError),
    /// A size of zero or less.
    Zero {
        /// Which size.
        what: &'static str,
    },
    /// A size off the 5 nm manufacturing grid.
    OffGrid {
        /// Which size.
        what: &'static str,
        /// The size asked for.
        value: i64,
    },
    /// A ring narrower than one contact with its Activ enclosure (Cnt.a, Cnt.c), 300 nm.
    RingNarrow {
        /// Width asked for.
        width: i64,
    },
    /// A ring wider than 1655 nm, where a fifth contact row would need the spacing of Cnt.b1.
    RingWide {
        /// Width asked for.
        width: i64,
    },
    /// A ring with nothing inside, or a group of no devices.
    RingEmpty,
    /// A ring whose hole does not clear a shape of its content by the distance of a rule.
    RingContent {
        /// The rule, such as pSD.j1 or Gat.d.
        rule: &'static str,
        /// Layer of the shape.
        layer: &'static str,
        /// Distance that the rule asks for between the shape and the ring's Activ.
        clearance: i64,
        /// How much the hole falls short of it.
        short: i64,
    },
    /// A device Activ farther from the ring than latch-up allows.
    RingLatchUp {
        /// LU.b for a substrate ring, LU.a for an n-well ring.
        rule: &'static str,
        /// Largest distance from the Activ to the ring.
        reach: i64,
    },
    /// Devices A and B of a pair that differ in type or size.
    UnequalDevices {
        /// Cell name of device A.
        a: String,
        /// Cell name of device B.
        b: String,
    },
    /// A pair with an empty pattern.
    PatternEmpty,
    /// A pattern with a letter other than A or B.
    PatternLetter {
        /// The pattern.
        pattern: String,
        /// The first letter that is neither A nor B.
        letter: char,
    },
    /// A pattern with unequal counts of A and B.
    PatternUnbalanced {
        /// The pattern.
        pattern: String,
        /// Units of A.
        a: usize,
        /// Units of B.
        b: usize,
    },
    /// An odd finger count, where each unit of a pattern is two fingers.
    OddFingers {
        /// Fingers per device.
        fingers: i64,
    },
    /// A finger count that fills no whole number of repeats of the pattern.
    PatternRepeat {
        /// The pattern.
        pattern: String,
        /// Fingers per device.
        fingers: i64,
    },
    /// A finger count that does not split into two rows of whole repeats of a common-centroid
    /// pattern.
    CentroidSplit {
        /// The bottom row's pattern.
        pattern: String,
        /// Fingers per device.
        fingers: i64,
    },
    /// A pair without a dummy finger at its ends.
    NoDummies,
    /// More dummy fingers at each end than the pair draws.
    DummiesAboveMax {
        /// Dummies asked for at each end.
        dummies: i64,
    },
}

impl From<ParamError> for PrimError {
    fn from(error: ParamError) -> Self {
        PrimError::Device(error)
    }
}

impl fmt::Display for PrimError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            PrimError::Device(error) => write!(f, "{}", error),
            PrimError::Zero { what } => write!(f, "{} must be larger than zero", what),
            PrimError::OffGrid { what, value } => write!(f, "{} {} nm is off the {} nm grid", what, value, GRID),
            PrimError::RingNarrow { width } => write!(
                f,
                "ring width {} nm is below the {} nm that one contact needs (Cnt.a {} nm and Cnt.c {} nm each side)",
                width,
                ring::RING_MIN_WIDTH,
                CONT_SIZE,
                ACTIV_OVER_CONT
            ),
            PrimError::RingWide { width } => write!(
                f,
                "ring width {} nm is above {} nm, where a fifth contact row would need the wider array spacing of Cnt.b1",
                width,
                ring::RING_MAX_WIDTH
            ),
            PrimError::RingEmpty => write!(f, "a ring needs something inside it"),
            PrimError::RingContent { rule, layer, clearance, short } => write!(
                f,
                "the ring's inner extent is {} nm short of clearing {} by the {} nm of {}",
                short, layer, clearance, rule
            ),
            PrimError::RingLatchUp { rule, reach } => write!(
                f,
                "a device Activ inside the ring lies {} nm from it, more than the {} nm that {} allows",
                reach, LATCH_UP_REACH, rule
            ),
            PrimError::UnequalDevices { a, b } => {
                write!(f, "the two devices of a pair must be equal, and {} differs from {}", a, b)
            }
            PrimError::PatternEmpty => write!(f, "the pair's pattern is empty"),
            PrimError::PatternLetter { pattern, letter } => {
                write!(f, "pattern {} holds '{}', where only A and B are allowed", pattern, letter)
            }
            PrimError::PatternUnbalanced { pattern, a, b } => {
                write!(f, "pattern {} is unbalanced, with {} A and {} B", pattern, a, b)
            }
            PrimError::OddFingers { fingers } => write!(
                f,
                "{} fingers per device is odd, and each unit of the pattern is two fingers around a drain",
                fingers
            ),
            PrimError::PatternRepeat { pattern, fingers } => write!(
                f,
                "{} fingers per device do not fill a whole number of repeats of pattern {}",
                fingers, pattern
            ),
            PrimError::CentroidSplit { pattern, fingers } => write!(
                f,
                "{} fingers per device do not split into two rows of whole repeats of pattern {}, \
                 where each row holds half of each device in units of two fingers",
                fingers, pattern
            ),
            PrimError::NoDummies => write!(f, "a pair needs at least one dummy finger at each end"),
            PrimError::DummiesAboveMax { dummies } => write!(
                f,
                "{} dummy fingers at each end are more than the {} that the pair draws",
                dummies,
                pair::MAX_DUMMIES
            ),
        }
    }
}

impl std::error::Error for PrimError {}

pub(crate) fn check_size(what: &'static str, value: i64) -> Result<(), PrimError> {
    if value <= 0 {
        return Err(PrimError::Zero { what });
    }
    if !on_grid(value) {
        return Err(PrimError::OffGrid { what, value });
    }
    Ok(())
}

/// Shapes, placements and ports of a cell under construction, moved to the origin at the end.
pub(crate) struct Drawing {
    pub children: Vec<Cell>,
    pub placements: Vec<(String, Point)>,
    pub shapes: Vec<(Layer, Rect)>,
    pub ports: Vec<Port>,
}

impl Drawing {
    pub fn new() -> Self {
        Drawing { children: Vec::new(), placements: Vec::new(), shapes: Vec::new(), ports: Vec::new() }
    }

    pub fn place(&mut self, child: &Cell, at: Point) {
        if !self.children.iter().any(|cell| cell.name == child.name) {
            self.children.push(child.clone());
        }
        self.placements.push((child.name.clone(), at));
    }

    /// Every rectangle drawn so far, port metal included, in the drawing's coordinates.
    pub fn flat(&self) -> Vec<(Layer, Rect)> {
        let library: Vec<&Cell> = self.children.iter().collect();
        let mut rects = self.shapes.clone();
        for (name, at) in &self.placements {
            let child = self.children.iter().find(|cell| &cell.name == name).unwrap();
            rects.extend(child.flat_rects(&library).into_iter().map(|(layer, rect)| (layer, rect.translate(*at))));
        }
        for port in &self.ports {
            rects.extend(port.shapes.iter().map(|(metal, rect)| (metal.drawing, *rect)));
        }
        rects
    }

    pub fn extent(&self) -> Rect {
        self.flat().iter().map(|(_, rect)| *rect).reduce(|a, b| a.union(&b)).expect("drawing is empty")
    }

    pub fn finish(self, name: &str, subckt: Subckt) -> CellViews {
        let bbox = self.extent();
        let shift = Point::new(-bbox.x0, -bbox.y0);
        let mut top = Cell::new(name);
        for (child, at) in &self.placements {
            top.placements
                .push(crate::layout::Placement { cell: child.clone(), at: Point::new(at.x + shift.x, at.y + shift.y) });
        }
        for (layer, rect) in &self.shapes {
            top.rect(*layer, rect.translate(shift));
        }
        let ports: Vec<Port> = self.ports.iter().map(|port| port.translated(shift)).collect();
        for port in &ports {
            for (metal, rect) in &port.shapes {
                top.rect(metal.drawing, *rect);
            }
            crate::device::label(&mut top, port);
        }
        let mut cells = self.children;
        cells.push(top);
        CellViews::new(cells, ports, subckt, None)
    }
}

/// Cells of everyday sizes, and the smallest and largest sizes that each constructor accepts.
pub fn catalogue() -> Vec<CellViews> {
    let mut cells = ring::catalogue();
    cells.extend(pair::catalogue());
    cells.extend(ccpair::catalogue());
    cells
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_shape_is_on_grid_and_every_port_labelled() {
        for cell in catalogue() {
            let library = cell.library();
            for (_, rect) in cell.top().flat_rects(&library) {
                assert!(rect.on_grid(), "{} has {:?} off grid", cell.name(), rect);
            }
            let bbox = cell.bbox();
            assert_eq!((bbox.x0, bbox.y0), (0, 0), "{}", cell.name());
            let names: Vec<&str> = cell.ports().iter().map(|port| port.name.as_str()).collect();
            assert_eq!(names, cell.subckt().ports.iter().map(String::as_str).collect::<Vec<_>>(), "{}", cell.name());
            for port in cell.ports() {
                assert!(port.label_on_metal(), "{} port {} label off its metal", cell.name(), port.name);
                assert!(cell.top().texts.iter().any(|text| text.string == port.name && text.layer == port.metal.text));
            }
        }
    }

    #[test]
    fn sizes_must_be_positive_and_on_grid() {
        assert_eq!(check_size("ring width", 0), Err(PrimError::Zero { what: "ring width" }));
        assert_eq!(check_size("ring width", -5), Err(PrimError::Zero { what: "ring width" }));
        assert_eq!(check_size("ring width", 7), Err(PrimError::OffGrid { what: "ring width", value: 7 }));
        assert_eq!(check_size("ring width", 5), Ok(()));
    }
}
