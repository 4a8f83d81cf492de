//! The primitives of the amplifier, each built from a checked parameter struct.

pub mod caparray;
pub mod ccpair;
pub mod chopper;
pub mod ladder;
pub mod mirror;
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
    /// A mirror whose cascode is of the other device type.
    MixedKinds {
        /// Cell name of the mirror device.
        mirror: String,
        /// Cell name of the cascode.
        cascode: String,
    },
    /// A mirror output branch with a ratio below 1.
    RatioZero {
        /// Output branch, counted from 1.
        branch: usize,
        /// The ratio asked for.
        ratio: i64,
    },
    /// More output branches than a mirror routes.
    BranchesAboveMax {
        /// Output branches asked for.
        branches: usize,
    },
    /// A common-centroid row in which more than one branch has an odd unit count, so that no
    /// symmetric placement exists.
    CentroidPlace {
        /// Two-finger units of each branch.
        units: Vec<i64>,
    },
    /// A port name that is not capital letters and digits starting with a letter, that names the
    /// shield, or that two nets of an array share.
    PortName {
        /// The name.
        name: String,
    },
    /// More groups than an array routes.
    GroupsAboveMax {
        /// Groups asked for.
        groups: usize,
    },
    /// More than two top nets in one array.
    TopsAboveMax {
        /// Top nets asked for.
        tops: usize,
    },
    /// A group of more MIM than MIM.g allows one device, once LVS merges its units.
    GroupArea {
        /// The group.
        group: String,
        /// Its MIM area in nm².
        area_nm2: i64,
    },
    /// More units than an array holds.
    UnitsAboveMax {
        /// Units of all groups together.
        units: i64,
    },
    /// A group that cannot share the array's centroid.
    CentroidGroup {
        /// The group.
        group: String,
    },
    /// A TG device of the wrong type, an hv PMOS given as the NMOS or the other way round.
    SwitchKind {
        /// NMOS or PMOS, the role that the device was given.
        role: &'static str,
        /// Name of the device.
        device: String,
    },
    /// A TG device of more fingers than a chopper switch takes.
    SwitchFingers {
        /// Name of the device.
        device: String,
        /// Its fingers.
        fingers: i64,
    },
    /// A TG main finger width whose half is no legal dummy finger: below 600 nm or off the 10 nm step.
    SwitchWidth {
        /// Name of the main device.
        device: String,
        /// Its finger width.
        width: i64,
    },
    /// A ladder whose row of segments and dummies is longer than 1 mm.
    LadderRowLong {
        /// Segments asked for.
        segments: i64,
        /// Length of the row in nm.
        length: i64,
    },
    /// A tap count other than one at each joint of a ladder.
    LadderTaps {
        /// Segments asked for.
        segments: i64,
        /// Taps asked for.
        taps: i64,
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
            PrimError::MixedKinds { mirror, cascode } => {
                write!(f, "the cascode {} must be of the mirror device's type, as {} is", cascode, mirror)
            }
            PrimError::RatioZero { branch, ratio } => {
                write!(f, "output branch {} has a ratio of {}, and each ratio must be at least 1", branch, ratio)
            }
            PrimError::BranchesAboveMax { branches } => write!(
                f,
                "{} output branches are more than the {} that a mirror routes",
                branches,
                mirror::MAX_OUTPUTS
            ),
            PrimError::PortName { name } => write!(
                f,
                "port name {} must be capital letters and digits starting with a letter, other than {} and \
                 other than every other net of the array",
                name,
                caparray::SHIELD
            ),
            PrimError::GroupsAboveMax { groups } => {
                write!(f, "{} groups are more than the {} that an array routes", groups, caparray::MAX_GROUPS)
            }
            PrimError::TopsAboveMax { tops } => {
                write!(f, "{} top nets are more than the two that the ABBA columns of an array take", tops)
            }
            PrimError::GroupArea { group, area_nm2 } => write!(
                f,
                "group {} holds {} um2 of MIM, more than the {} um2 that MIM.g allows one device",
                group,
                *area_nm2 as f64 / 1e6,
                MIM_MAX_AREA_NM2 / 1_000_000
            ),
            PrimError::UnitsAboveMax { units } => {
                write!(f, "{} units are more than the {} that an array holds", units, caparray::MAX_UNITS)
            }
            PrimError::CentroidGroup { group } => write!(
                f,
                "group {} has an odd unit count, and only one group of an array with one top net may, \
                 because its odd unit takes the centre",
                group
            ),
            PrimError::CentroidPlace { units } => write!(
                f,
                "branches of {:?} units have more than one odd count, so they cannot share one centroid in a row",
                units
            ),
            PrimError::SwitchKind { role, device } => write!(f, "the {} of a TG must be {}, not {}", role, match *role {
                "NMOS" => "an hv NMOS",
                _ => "an hv PMOS",
            }, device),
            PrimError::SwitchFingers { device, fingers } => write!(
                f,
                "{} has {} fingers, more than the {} that a chopper switch takes",
                device,
                fingers,
                chopper::MAX_SWITCH_FINGERS
            ),
            PrimError::SwitchWidth { device, width } => write!(
                f,
                "main finger width {} nm of {} gives a half-size dummy finger of {} nm, so it must be at least {} nm \
                 and a multiple of {} nm",
                width,
                device,
                *width as f64 / 2.0,
                chopper::MIN_MAIN_WIDTH,
                chopper::MAIN_WIDTH_STEP
            ),
            PrimError::LadderRowLong { segments, length } => write!(
                f,
                "a ladder of {} segments and its two dummies is {} nm long, more than the {} nm that we allow a row",
                segments,
                length,
                ladder::MAX_ROW
            ),
            PrimError::LadderTaps { segments, taps } => write!(
                f,
                "a ladder of {} segments has {} taps, one at each joint, and {} were asked for",
                segments,
                segments - 1,
                taps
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

/// Spreads units of each group evenly over a sequence of places: each place goes to the group
/// that lags most behind its share, the lower group on a tie.
pub(crate) fn spread(counts: &[i64]) -> Vec<usize> {
    let total: i64 = counts.iter().sum();
    let mut placed = vec![0; counts.len()];
    let mut row = Vec::new();
    for place in 0..total {
        // Lag behind the share at the middle of this place, times 2 * total
        let branch = (0..counts.len())
            .filter(|&branch| placed[branch] < counts[branch])
            .max_by_key(|&branch| (counts[branch] * (2 * place + 1) - 2 * total * placed[branch], -(branch as i64)))
            .unwrap();
        placed[branch] += 1;
        row.push(branch);
    }
    row
}

/// Shapes, placements and ports of a cell under construction, moved to the origin at the end.
pub(crate) struct Drawing {
    pub children: Vec<Cell>,
    pub placements: Vec<(String, Point)>,
    pub shapes: Vec<(Layer, Rect)>,
    pub ports: Vec<Port>,
    /// Metal of the nets that are no port, drawn and listed in the LEF as obstructions.
    pub inner: Vec<(Metal, Rect)>,
}

impl Drawing {
    pub fn new() -> Self {
        Drawing {
            children: Vec::new(),
            placements: Vec::new(),
            shapes: Vec::new(),
            ports: Vec::new(),
            inner: Vec::new(),
        }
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
        rects.extend(self.inner.iter().map(|(metal, rect)| (metal.drawing, *rect)));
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
        let inner: Vec<(Metal, Rect)> =
            self.inner.iter().map(|(metal, rect)| (*metal, rect.translate(shift))).collect();
        for (metal, rect) in &inner {
            top.rect(metal.drawing, *rect);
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
        CellViews::new(cells, ports, subckt, None).with_obstructions(inner)
    }
}

/// Cells of everyday sizes, and the smallest and largest sizes that each constructor accepts.
pub fn catalogue() -> Vec<CellViews> {
    let mut cells = ring::catalogue();
    cells.extend(pair::catalogue());
    cells.extend(ccpair::catalogue());
    cells.extend(mirror::catalogue());
    cells.extend(caparray::catalogue());
    cells.extend(chopper::catalogue());
    cells.extend(ladder::catalogue());
    cells
}

/// Rows of Activ `height` nm high in a cell, and the gate area of GatPoly over them in nm², for the
/// hand counts of the tests.
#[cfg(test)]
pub(crate) fn gate_area(cell: &CellViews, height: i64) -> (usize, i64) {
    let rects = cell.top().flat_rects(&cell.library());
    let rows: Vec<Rect> = rects
        .iter()
        .filter(|(layer, rect)| *layer == ACTIV && rect.height() == height)
        .map(|(_, rect)| *rect)
        .collect();
    let area = rects
        .iter()
        .filter(|(layer, _)| *layer == GATPOLY)
        .flat_map(|(_, poly)| rows.iter().map(move |row| (poly, row)))
        .filter_map(|(poly, row)| {
            let (x0, x1) = (poly.x0.max(row.x0), poly.x1.min(row.x1));
            let (y0, y1) = (poly.y0.max(row.y0), poly.y1.min(row.y1));
            (x0 < x1 && y0 < y1).then(|| (x1 - x0) * (y1 - y0))
        })
        .sum();
    (rows.len(), area)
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
