//! The primitives of the amplifier, each built from a checked parameter struct.

pub mod pair;
pub mod ring;

use std::fmt;

use crate::device::ParamError;
use crate::geom::{on_grid, Point, Rect, GRID};
use crate::layout::{lef_macro, Cell, Port};
use crate::netlist::Subckt;
use crate::tech::*;

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum PrimError {
    Device(ParamError),
    Zero { what: &'static str },
    OffGrid { what: &'static str, value: i64 },
    RingNarrow { width: i64 },
    RingWide { width: i64 },
    RingEmpty,
    RingContent { rule: &'static str, layer: &'static str, clearance: i64, short: i64 },
    RingLatchUp { rule: &'static str, reach: i64 },
    UnequalDevices { a: String, b: String },
    PatternEmpty,
    PatternLetter { pattern: String, letter: char },
    PatternUnbalanced { pattern: String, a: usize, b: usize },
    OddFingers { fingers: i64 },
    PatternRepeat { pattern: String, fingers: i64 },
    NoDummies,
    DummiesAboveMax { dummies: i64 },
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

/// Every view of one primitive, with the top cell last and its lower-left corner at the origin.
#[derive(Clone, Debug)]
pub struct PrimCell {
    pub cells: Vec<Cell>,
    pub ports: Vec<Port>,
    pub subckt: Subckt,
}

impl PrimCell {
    pub fn top(&self) -> &Cell {
        self.cells.last().expect("a primitive has a top cell")
    }

    pub fn name(&self) -> &str {
        &self.top().name
    }

    pub fn library(&self) -> Vec<&Cell> {
        self.cells.iter().collect()
    }

    pub fn bbox(&self) -> Rect {
        self.top().bbox(&self.library()).expect("primitive cell draws nothing")
    }

    pub fn lef(&self) -> lef21::LefMacro {
        lef_macro(self.name(), self.bbox(), &self.ports)
    }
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

    pub fn finish(self, name: &str, subckt: Subckt) -> PrimCell {
        let bbox = self.extent();
        let shift = Point::new(-bbox.x0, -bbox.y0);
        let mut top = Cell::new(name);
        for (child, at) in &self.placements {
            top.placements.push(crate::layout::Placement { cell: child.clone(), at: Point::new(at.x + shift.x, at.y + shift.y) });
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
        PrimCell { cells, ports, subckt }
    }
}

/// Cells of everyday sizes, and the smallest and largest sizes that each constructor accepts.
pub fn catalogue() -> Vec<PrimCell> {
    let mut cells = ring::catalogue();
    cells.extend(pair::catalogue());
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
            let names: Vec<&str> = cell.ports.iter().map(|port| port.name.as_str()).collect();
            assert_eq!(names, cell.subckt.ports.iter().map(String::as_str).collect::<Vec<_>>(), "{}", cell.name());
            for port in &cell.ports {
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
