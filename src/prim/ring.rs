//! Substrate and n-well guard rings, and the ring cells that hold a small group of devices.

use std::collections::HashSet;

use crate::device::{mos_parts, size_token, MosKind, MosParams};
use crate::geom::{count_floor, grid_floor, on_grid, Point, Rect, GRID};
use crate::layout::Port;
use crate::netlist::Subckt;
use crate::prim::{check_size, Drawing, PrimError};
use crate::tech::*;
use crate::views::CellViews;

/// One contact with Cnt.c of Activ on both sides.
pub const RING_MIN_WIDTH: i64 = CONT_SIZE + 2 * ACTIV_OVER_CONT;

const CONT_PITCH: i64 = CONT_SIZE + CONT_SPACE;

/// One grid step short of the width that holds a fifth contact row at the Cnt.b spacing (1.655 um).
pub const RING_MAX_WIDTH: i64 = (CONT_ARRAY_ROWS + 1) * CONT_PITCH - CONT_SPACE + 2 * ACTIV_OVER_CONT - GRID;

// Gap between the devices of a ring group
const GROUP_GAP: i64 = 1_000;

/// The two guard rings.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p+ Activ in a pSD ring, around hv NMOS.
    Substrate,
    /// n+ Activ in an NWell that covers the ring and all inside it, around hv PMOS.
    NWell,
}

impl RingKind {
    /// The ring that a device type needs.
    pub fn for_mos(kind: MosKind) -> RingKind {
        match kind {
            MosKind::HvNmos => RingKind::Substrate,
            MosKind::HvPmos => RingKind::NWell,
        }
    }

    fn prefix(&self) -> &'static str {
        match self {
            RingKind::Substrate => "ringsub",
            RingKind::NWell => "ringwell",
        }
    }

    fn latch_up_rule(&self) -> &'static str {
        match self {
            RingKind::Substrate => "LU.b",
            RingKind::NWell => "LU.a",
        }
    }

    /// How far a shape of the content must stay from the ring's Activ, and the rule that says so.
    fn clearance(&self, layer: Layer, width: i64) -> Option<(&'static str, i64)> {
        let metal = if width > METAL1_WIDE_LINE { ("M1.e", METAL1_WIDE_SPACE) } else { ("M1.b", METAL1_SPACE) };
        match (self, layer) {
            (_, METAL1) => Some(metal),
            (_, GATPOLY) => Some(("Gat.d", GATPOLY_TO_ACTIV)),
            (_, THICK_GATE_OX) => Some(("TGO.b", TGO_TO_ACTIV)),
            // The ring's pSD reaches PSD_OVER_PACTIV_IN_PWELL into the hole, and a gate lies on
            // every edge of a device Activ, so pSD.j1 decides over pSD.d and Act.b.
            (RingKind::Substrate, ACTIV) => Some(("pSD.j1", PSD_TO_HV_NGATE + PSD_OVER_PACTIV_IN_PWELL)),
            (RingKind::Substrate, NWELL) => Some(("NW.f", NWELL_TO_PTIE)),
            (RingKind::Substrate, PSD) => Some(("pSD.b", PSD_MIN_SPACE + PSD_OVER_PACTIV_IN_PWELL)),
            (RingKind::Substrate, EXT_BLOCK) => Some(("EXTB.c", EXT_BLOCK_TO_PSD + PSD_OVER_PACTIV_IN_PWELL)),
            (RingKind::NWell, ACTIV) => Some(("Act.b", ACTIV_SPACE)),
            (RingKind::NWell, PSD) => Some(("pSD.d1", PSD_TO_NACTIV_IN_NWELL)),
            _ => None,
        }
    }
}

/// A closed ring of contacted tie Activ with a closed Metal1 ring on it, given by the hole of
/// the Activ ring (its inner extent) and the width of each side, both in nm.
///
/// The constructors are the only way to build one. [`RingParams::around`] gives the least
/// ring that clears a group of shapes:
///
/// ```
/// use ibaprim::geom::Rect;
/// use ibaprim::prim::ring::{RingKind, RingParams};
/// use ibaprim::tech::ACTIV;
///
/// let content = [(ACTIV, Rect::new(0, 0, 2_000, 1_000))];
/// let ring = RingParams::around(RingKind::Substrate, &content, 500).unwrap();
/// assert_eq!(ring.inner(), Rect::new(-430, -430, 2_430, 1_430));
/// assert!(RingParams::new(RingKind::Substrate, ring.inner(), 100).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::geom::Rect;
/// use ibaprim::prim::ring::{RingKind, RingParams};
///
/// let ring = RingParams { kind: RingKind::Substrate, inner: Rect::new(0, 0, 1_000, 1_000), width: 100 };
/// ```
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RingParams {
    kind: RingKind,
    inner: Rect,
    width: i64,
}

impl RingParams {
    /// Checks a ring of the given hole and side width in nm, without content.
    ///
    /// It refuses a width below 300 nm (one contact, Cnt.a and Cnt.c) or above 1655 nm (a fifth
    /// contact row, Cnt.b1), and a zero or off-grid width or hole.
    pub fn new(kind: RingKind, inner: Rect, width: i64) -> Result<Self, PrimError> {
        check_width(width)?;
        check_size("ring inner width", inner.width())?;
        check_size("ring inner height", inner.height())?;
        if let Some(value) = [inner.x0, inner.y0].into_iter().find(|&value| !on_grid(value)) {
            return Err(PrimError::OffGrid { what: "ring inner corner", value });
        }
        Ok(RingParams { kind, inner, width })
    }

    /// A ring of a given hole around content, refused when the content does not fit.
    pub fn holding(kind: RingKind, inner: Rect, width: i64, content: &[(Layer, Rect)]) -> Result<Self, PrimError> {
        let ring = RingParams::new(kind, inner, width)?;
        ring.check_content(content)?;
        Ok(ring)
    }

    /// The least ring of the given width that clears every shape of the content.
    pub fn around(kind: RingKind, content: &[(Layer, Rect)], width: i64) -> Result<Self, PrimError> {
        let needed = content
            .iter()
            .filter_map(|(layer, rect)| kind.clearance(*layer, width).map(|(_, clearance)| rect.grow(clearance)))
            .reduce(|a, b| a.union(&b))
            .ok_or(PrimError::RingEmpty)?;
        RingParams::holding(kind, needed, width, content)
    }

    /// Ring type.
    pub fn kind(&self) -> RingKind {
        self.kind
    }

    /// The hole of the Activ ring in nm.
    pub fn inner(&self) -> Rect {
        self.inner
    }

    /// Width of each side in nm.
    pub fn width(&self) -> i64 {
        self.width
    }

    /// Outer edge of the Activ ring in nm.
    pub fn outer(&self) -> Rect {
        self.inner.grow(self.width)
    }

    /// Refuses content that comes closer to the ring than a rule allows, or that lies farther
    /// from it than latch-up allows.
    pub fn check_content(&self, content: &[(Layer, Rect)]) -> Result<(), PrimError> {
        if content.is_empty() {
            return Err(PrimError::RingEmpty);
        }
        for (layer, rect) in content {
            if let Some((rule, clearance)) = self.kind.clearance(*layer, self.width) {
                let needed = rect.grow(clearance);
                let short = [
                    self.inner.x0 - needed.x0,
                    self.inner.y0 - needed.y0,
                    needed.x1 - self.inner.x1,
                    needed.y1 - self.inner.y1,
                ]
                .into_iter()
                .max()
                .unwrap();
                if short > 0 {
                    return Err(PrimError::RingContent { rule, layer: layer.name, clearance, short });
                }
            }
        }
        for (layer, rect) in content {
            if *layer == ACTIV {
                let reach = reach(self.inner, *rect);
                if reach > LATCH_UP_REACH {
                    return Err(PrimError::RingLatchUp { rule: self.kind.latch_up_rule(), reach });
                }
            }
        }
        Ok(())
    }

    /// The four sides, bottom and top across the whole width and the left and right between them.
    pub fn sides(&self) -> [Rect; 4] {
        let (inner, outer) = (self.inner, self.outer());
        [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ]
    }

    /// Contacts of every side. Those of the left and right sides keep Cnt.b from the rows of
    /// the bottom and top sides, which run through the corners.
    pub fn contacts(&self) -> Vec<Rect> {
        let [bottom, top, left, right] = self.sides();
        let corner_margin = CONT_SPACE - ACTIV_OVER_CONT;
        let mut contacts = Vec::new();
        for side in [bottom, top] {
            for y in contact_starts(side.y0, side.height(), ACTIV_OVER_CONT) {
                for x in contact_starts(side.x0, side.width(), ACTIV_OVER_CONT) {
                    contacts.push(Rect::new(x, y, x + CONT_SIZE, y + CONT_SIZE));
                }
            }
        }
        for side in [left, right] {
            for x in contact_starts(side.x0, side.width(), ACTIV_OVER_CONT) {
                for y in contact_starts(side.y0, side.height(), corner_margin) {
                    contacts.push(Rect::new(x, y, x + CONT_SIZE, y + CONT_SIZE));
                }
            }
        }
        contacts
    }

    /// Shapes of the ring apart from its Metal1, which the body port carries.
    pub fn shapes(&self) -> Vec<(Layer, Rect)> {
        let mut shapes: Vec<(Layer, Rect)> = self.sides().iter().map(|side| (ACTIV, *side)).collect();
        shapes.extend(self.contacts().into_iter().map(|contact| (CONT, contact)));
        match self.kind {
            RingKind::Substrate => {
                let ring = RingParams {
                    kind: self.kind,
                    inner: self.inner.grow(-PSD_OVER_PACTIV_IN_PWELL),
                    width: self.width + 2 * PSD_OVER_PACTIV_IN_PWELL,
                };
                shapes.extend(ring.sides().iter().map(|side| (PSD, *side)));
            }
            RingKind::NWell => shapes.push((NWELL, self.outer().grow(NWELL_OVER_NTIE))),
        }
        shapes
    }

    /// The Metal1 ring, which covers the Activ ring exactly.
    pub fn metal(&self) -> Vec<Rect> {
        self.sides().to_vec()
    }
}

/// The shapes and the Metal1 of two rings stacked so that they share a side, with the shared
/// side drawn once.
pub(crate) fn stacked(lower: &RingParams, upper: &RingParams) -> (Vec<(Layer, Rect)>, Vec<Rect>) {
    let shared: HashSet<(Layer, Rect)> = lower.shapes().into_iter().collect();
    let mut shapes = lower.shapes();
    shapes.extend(upper.shapes().into_iter().filter(|shape| !shared.contains(shape)));
    let shared: HashSet<Rect> = lower.metal().into_iter().collect();
    let mut metal = lower.metal();
    metal.extend(upper.metal().into_iter().filter(|side| !shared.contains(side)));
    (shapes, metal)
}

pub(crate) fn check_width(width: i64) -> Result<(), PrimError> {
    check_size("ring width", width)?;
    if width < RING_MIN_WIDTH {
        return Err(PrimError::RingNarrow { width });
    }
    if width > RING_MAX_WIDTH {
        return Err(PrimError::RingWide { width });
    }
    Ok(())
}

/// Starts of the contacts that fit along `length` from `start` with `margin` at both ends,
/// at one pitch and centred.
fn contact_starts(start: i64, length: i64, margin: i64) -> Vec<i64> {
    let room = length - 2 * margin;
    let count = count_floor(room + CONT_SPACE, CONT_PITCH);
    match count {
        count if count < 1 => Vec::new(),
        1 => vec![start + grid_floor(length - CONT_SIZE, 2)],
        count => {
            let step = grid_floor(room - CONT_SIZE, count - 1);
            let offset = grid_floor(room - CONT_SIZE - (count - 1) * step, 2);
            (0..count).map(|index| start + margin + offset + index * step).collect()
        }
    }
}

/// Largest distance from a point of `rect` to the nearest side of the hole `inner`.
fn reach(inner: Rect, rect: Rect) -> i64 {
    let along = |low: i64, high: i64, from: i64, to: i64| {
        let centre2 = low + high;
        if 2 * from <= centre2 && centre2 <= 2 * to {
            (high - low) / 2
        } else if 2 * to < centre2 {
            (to - low).min(high - to)
        } else {
            (from - low).min(high - from)
        }
    };
    along(inner.x0, inner.x1, rect.x0, rect.x1).min(along(inner.y0, inner.y1, rect.y0, rect.y1))
}

/// A row of `count` equal devices without their own ties inside a guard ring of `ring_width`
/// nm, so the ring is their only body contact. The cell's ports are D1 G1 S1, D2 G2 S2, ...
/// numbered from the left, and the ring's B.
///
/// [`RingGroupParams::new`] is the only way to build one:
///
/// ```
/// use ibaprim::device::{MosKind, MosParams};
/// use ibaprim::prim::ring::RingGroupParams;
///
/// let device = MosParams::new(MosKind::HvNmos, 1_000, 1_000, 2).unwrap();
/// let params = RingGroupParams::new(device, 2, 500).unwrap();
/// assert_eq!(params.name(), "ringsub_r0p5u_hvn_w2u_l1u_ng2_x2");
/// assert!(RingGroupParams::new(device, 2, 100).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::device::{MosKind, MosParams};
/// use ibaprim::prim::ring::RingGroupParams;
///
/// let device = MosParams::new(MosKind::HvNmos, 1_000, 1_000, 2).unwrap();
/// let params = RingGroupParams { device, count: 2, ring_width: 100 };
/// ```
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct RingGroupParams {
    device: MosParams,
    count: i64,
    ring_width: i64,
}

impl RingGroupParams {
    /// Checks a group of `count` devices, at least one, in a ring of `ring_width` nm, which the
    /// ring constructor's width bounds hold.
    pub fn new(device: MosParams, count: i64, ring_width: i64) -> Result<Self, PrimError> {
        if count < 1 {
            return Err(PrimError::RingEmpty);
        }
        check_width(ring_width)?;
        Ok(RingGroupParams { device, count, ring_width })
    }

    /// The device of every position in the row.
    pub fn device(&self) -> MosParams {
        self.device
    }

    /// Number of devices in the row.
    pub fn count(&self) -> i64 {
        self.count
    }

    /// Width of each side of the ring in nm.
    pub fn ring_width(&self) -> i64 {
        self.ring_width
    }

    /// Substrate ring for hv NMOS, n-well ring for hv PMOS.
    pub fn kind(&self) -> RingKind {
        RingKind::for_mos(self.device.kind())
    }

    /// Cell name such as ringsub_r0p5u_hvn_w2u_l1u_ng2_x2.
    pub fn name(&self) -> String {
        format!("{}_r{}_{}_x{}", self.kind().prefix(), size_token(self.ring_width), self.device.name(), self.count)
    }
}

/// Draws a ring group: the devices left to right with 1 µm between them, and the least ring
/// of the given width around them.
///
/// It fails only when the ring cannot hold the devices within latch-up reach (LU.b or LU.a).
pub fn ring_group(params: &RingGroupParams) -> Result<CellViews, PrimError> {
    let name = params.name();
    let device = &params.device;
    let parts = mos_parts(device);
    let mut drawing = Drawing::new();
    let mut subckt_ports: Vec<String> = Vec::new();

    // Devices left to right, each as wide as the first with GROUP_GAP between
    let mut first = Drawing::new();
    first.place(&parts.core, Point::new(0, 0));
    first.shapes = parts.shapes.clone();
    first.ports = parts.ports.clone();
    let pitch = first.extent().width() + GROUP_GAP;
    for index in 0..params.count {
        let at = Point::new(index * pitch, 0);
        drawing.place(&parts.core, at);
        drawing.shapes.extend(parts.shapes.iter().map(|(layer, rect)| (*layer, rect.translate(at))));
        for port in &parts.ports {
            let renamed = port.translated(at).renamed(&format!("{}{}", port.name, index + 1));
            subckt_ports.push(renamed.name.clone());
            drawing.ports.push(renamed);
        }
    }

    let ring = RingParams::around(params.kind(), &drawing.flat(), params.ring_width)?;
    drawing.shapes.extend(ring.shapes());
    let metal = ring.metal();
    drawing.ports.push(Port::on("B", M1, metal.clone(), metal[0].centre()));
    subckt_ports.push("B".to_string());

    let port_names: Vec<&str> = subckt_ports.iter().map(String::as_str).collect();
    let mut subckt = Subckt::new(&name, &port_names);
    for index in 1..=params.count {
        let nodes = [format!("D{}", index), format!("G{}", index), format!("S{}", index), "B".to_string()];
        let nodes: Vec<&str> = nodes.iter().map(String::as_str).collect();
        subckt.add(&format!("XM{}", index), &nodes, device.kind().model(), &device.instance_params());
    }
    Ok(drawing.finish(&name, subckt))
}

/// A ring of the everyday width around two small devices of each kind, and the narrowest and
/// widest ring around the smallest and the largest device.
pub fn catalogue() -> Vec<CellViews> {
    let mut groups = Vec::new();
    for kind in [MosKind::HvNmos, MosKind::HvPmos] {
        let small = MosParams::new(kind, 1_000, 1_000, 2).expect("catalogue size is legal");
        let least = MosParams::new(kind, MIN_FINGER_WIDTH, kind.min_length(), 1).expect("catalogue size is legal");
        let largest = MosParams::new(kind, MAX_FINGER_WIDTH, MAX_LENGTH, MAX_FINGERS).expect("catalogue size is legal");
        groups.push((small, 2, 500));
        groups.push((least, 2, RING_MIN_WIDTH));
        groups.push((largest, 1, RING_MAX_WIDTH));
    }
    groups
        .into_iter()
        .map(|(device, count, width)| {
            let params = RingGroupParams::new(device, count, width).expect("catalogue ring is legal");
            ring_group(&params).expect("catalogue ring is legal")
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn square(side: i64) -> Rect {
        Rect::new(0, 0, side, side)
    }

    #[test]
    fn ring_width_bounds() {
        assert_eq!((RING_MIN_WIDTH, RING_MAX_WIDTH), (300, 1655));
        assert_eq!(RingParams::new(RingKind::Substrate, square(5000), 295), Err(PrimError::RingNarrow { width: 295 }));
        assert!(RingParams::new(RingKind::Substrate, square(5000), 300).is_ok());
        assert_eq!(RingParams::new(RingKind::NWell, square(5000), 1660), Err(PrimError::RingWide { width: 1660 }));
        assert!(RingParams::new(RingKind::NWell, square(5000), 1655).is_ok());
    }

    #[test]
    fn widest_ring_holds_four_contact_rows() {
        let rows = |width: i64| contact_starts(0, width, ACTIV_OVER_CONT).len() as i64;
        assert_eq!(rows(RING_MAX_WIDTH), CONT_ARRAY_ROWS);
        assert_eq!(rows(RING_MAX_WIDTH + 5), CONT_ARRAY_ROWS + 1);
        assert_eq!(rows(RING_MIN_WIDTH), 1);
        assert_eq!(rows(RING_MIN_WIDTH - 5), 0);
    }

    #[test]
    fn refuses_zero_and_off_grid_sizes() {
        assert_eq!(RingParams::new(RingKind::Substrate, square(5000), 0), Err(PrimError::Zero { what: "ring width" }));
        assert_eq!(
            RingParams::new(RingKind::Substrate, Rect::new(0, 0, 0, 5000), 500),
            Err(PrimError::Zero { what: "ring inner width" })
        );
        assert_eq!(
            RingParams::new(RingKind::Substrate, Rect::new(0, 0, 5000, 0), 500),
            Err(PrimError::Zero { what: "ring inner height" })
        );
        assert_eq!(
            RingParams::new(RingKind::NWell, square(5000), 502),
            Err(PrimError::OffGrid { what: "ring width", value: 502 })
        );
        assert_eq!(
            RingParams::new(RingKind::NWell, Rect::new(0, 0, 5003, 5000), 500),
            Err(PrimError::OffGrid { what: "ring inner width", value: 5003 })
        );
        assert_eq!(
            RingParams::new(RingKind::NWell, Rect::new(1, 0, 5001, 5000), 500),
            Err(PrimError::OffGrid { what: "ring inner corner", value: 1 })
        );
    }

    #[test]
    fn refuses_content_closer_than_its_rule() {
        let activ = Rect::new(1000, 1000, 3000, 2000);
        let content = [(ACTIV, activ)];
        let ring = RingParams::around(RingKind::Substrate, &content, 500).unwrap();
        assert_eq!(ring.inner, activ.grow(430));
        let inner = ring.inner;
        assert_eq!(
            RingParams::holding(
                RingKind::Substrate,
                Rect::new(inner.x0 + 5, inner.y0, inner.x1, inner.y1),
                500,
                &content
            ),
            Err(PrimError::RingContent { rule: "pSD.j1", layer: "Activ", clearance: 430, short: 5 })
        );
        assert_eq!(
            RingParams::holding(
                RingKind::Substrate,
                Rect::new(inner.x0, inner.y0, inner.x1, inner.y1 - 5),
                500,
                &content
            ),
            Err(PrimError::RingContent { rule: "pSD.j1", layer: "Activ", clearance: 430, short: 5 })
        );
        assert!(RingParams::holding(RingKind::Substrate, inner, 500, &content).is_ok());
        let poly = [(GATPOLY, Rect::new(1000, 0, 2000, 3000))];
        assert_eq!(
            RingParams::holding(RingKind::NWell, Rect::new(935, -70, 2070, 3070), 500, &poly),
            Err(PrimError::RingContent { rule: "Gat.d", layer: "GatPoly", clearance: 70, short: 5 })
        );
        assert!(RingParams::holding(RingKind::NWell, Rect::new(930, -70, 2070, 3070), 500, &poly).is_ok());
        let oxide = [(THICK_GATE_OX, Rect::new(0, 0, 1000, 1000))];
        assert!(matches!(
            RingParams::holding(RingKind::Substrate, Rect::new(-265, -270, 1270, 1270), 500, &oxide),
            Err(PrimError::RingContent { rule: "TGO.b", .. })
        ));

        let well = RingParams::around(RingKind::NWell, &content, 300).unwrap();
        assert_eq!(well.inner, activ.grow(210));
        let metal = (METAL1, Rect::new(900, 1100, 3100, 1900));
        for content in [[(ACTIV, activ), metal], [metal, (ACTIV, activ)]] {
            assert_eq!(RingParams::around(RingKind::NWell, &content, 300).unwrap().inner.x0, 900 - 180);
            assert_eq!(RingParams::around(RingKind::NWell, &content, 305).unwrap().inner.x0, 900 - 220);
            assert_eq!(RingParams::around(RingKind::NWell, &content, 300).unwrap().inner.y0, 1000 - 210);
        }
    }

    #[test]
    fn refuses_content_beyond_latch_up_reach() {
        let near = [(ACTIV, Rect::new(0, 0, 80_000, 40_000 - 2 * 430))];
        assert!(RingParams::around(RingKind::Substrate, &near, 500).is_ok());
        let far = [(ACTIV, Rect::new(0, 0, 80_000, 40_000 - 2 * 430 + 10))];
        assert_eq!(
            RingParams::around(RingKind::Substrate, &far, 500),
            Err(PrimError::RingLatchUp { rule: "LU.b", reach: 20_005 })
        );
        let small = (ACTIV, Rect::new(0, 0, 1000, 1000));
        let inner = Rect::new(-430, -430, 80_430, 40_010 - 430);
        for content in [[far[0], small], [small, far[0]]] {
            assert_eq!(
                RingParams::holding(RingKind::NWell, inner, 500, &content),
                Err(PrimError::RingLatchUp { rule: "LU.a", reach: 20_005 })
            );
        }

        let inner = Rect::new(0, 0, 100_000, 100_000);
        assert_eq!(reach(inner, Rect::new(10_000, 10_000, 20_000, 30_000)), 20_000);
        assert_eq!(reach(inner, Rect::new(80_000, 70_000, 90_000, 95_000)), 20_000);
        assert_eq!(reach(inner, Rect::new(40_000, 45_000, 60_000, 55_000)), 50_000);
    }

    #[test]
    fn refuses_an_empty_ring() {
        assert_eq!(RingParams::around(RingKind::Substrate, &[], 500), Err(PrimError::RingEmpty));
        let device = MosParams::new(MosKind::HvNmos, 1000, 1000, 2).unwrap();
        assert_eq!(RingGroupParams::new(device, 0, 500), Err(PrimError::RingEmpty));
        assert_eq!(RingGroupParams::new(device, 1, 295), Err(PrimError::RingNarrow { width: 295 }));
    }

    #[test]
    fn errors_name_their_rule() {
        assert!(PrimError::RingNarrow { width: 295 }.to_string().contains("Cnt.a"));
        assert!(PrimError::RingWide { width: 1660 }.to_string().contains("Cnt.b1"));
        let content = PrimError::RingContent { rule: "pSD.j1", layer: "Activ", clearance: 430, short: 5 };
        assert_eq!(
            content.to_string(),
            "the ring's inner extent is 5 nm short of clearing Activ by the 430 nm of pSD.j1"
        );
        assert!(PrimError::RingLatchUp { rule: "LU.a", reach: 20_005 }.to_string().contains("LU.a"));
    }

    // Contacts of a 0.5 um ring with a 10 um by 4 um hole, counted by hand: the bottom and top
    // sides are 11 um long and hold one row of floor((11 - 0.14 + 0.18) / 0.34) = 32 contacts,
    // and the left and right sides hold floor((4 - 0.22 + 0.18) / 0.34) = 11 each.
    #[test]
    fn contact_count_by_hand() {
        let ring = RingParams::new(RingKind::Substrate, Rect::new(0, 0, 10_000, 4_000), 500).unwrap();
        assert_eq!(ring.contacts().len(), 2 * 32 + 2 * 11);
    }

    #[test]
    fn ring_contacts_keep_their_spacing() {
        for width in [RING_MIN_WIDTH, 500, 1000, RING_MAX_WIDTH] {
            let ring = RingParams::new(RingKind::NWell, Rect::new(0, 0, 7_005, 3_330), width).unwrap();
            let contacts = ring.contacts();
            let (inner, outer) = (ring.inner, ring.outer());
            for (index, a) in contacts.iter().enumerate() {
                let covered = a.grow(ACTIV_OVER_CONT);
                assert!(a.on_grid());
                assert_eq!(covered.union(&outer), outer, "{:?} leaves the ring", a);
                assert!(
                    covered.x1 <= inner.x0
                        || covered.x0 >= inner.x1
                        || covered.y1 <= inner.y0
                        || covered.y0 >= inner.y1,
                    "{:?} reaches into the hole",
                    a
                );
                for b in &contacts[index + 1..] {
                    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
                    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
                    assert!(dx >= CONT_SPACE || dy >= CONT_SPACE, "{:?} and {:?} at width {}", a, b, width);
                }
            }
        }
    }

    // The literals of the compile_fail examples build inside this module, so outside the crate
    // they fail only on the private fields.
    #[test]
    fn doc_literals_name_the_real_fields() {
        let ring = RingParams { kind: RingKind::Substrate, inner: Rect::new(0, 0, 1_000, 1_000), width: 100 };
        assert!(RingParams::new(ring.kind(), ring.inner(), ring.width()).is_err());
        let device = MosParams::new(MosKind::HvNmos, 1_000, 1_000, 2).unwrap();
        let group = RingGroupParams { device, count: 2, ring_width: 100 };
        assert!(RingGroupParams::new(group.device(), group.count(), group.ring_width()).is_err());
    }

    #[test]
    fn catalogue_holds_the_extreme_rings() {
        let names: Vec<String> = catalogue().iter().map(|cell| cell.name().to_string()).collect();
        for name in [
            "ringsub_r0p5u_hvn_w2u_l1u_ng2_x2",
            "ringsub_r0p3u_hvn_w0p3u_l0p45u_ng1_x2",
            "ringsub_r1p655u_hvn_w1000u_l10u_ng100_x1",
            "ringwell_r0p5u_hvp_w2u_l1u_ng2_x2",
            "ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2",
            "ringwell_r1p655u_hvp_w1000u_l10u_ng100_x1",
        ] {
            assert!(names.iter().any(|found| found == name), "{} missing from {:?}", name, names);
        }
    }
}
