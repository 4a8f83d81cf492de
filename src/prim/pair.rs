//! The interdigitated pair: two equal hv MOS with a common source, whose two-finger units
//! alternate along one Activ row between dummy fingers, inside a guard ring.

use crate::device::row::{
    activ_row, bar_contact, column_metal, device_gate, dummy_gate, finger_positions, gate_bar, gate_pad, row_implants,
    source_column, via_strap, STRAP_HEIGHT,
};
use crate::device::{size_token, MosKind, MosParams};
use crate::geom::Rect;
use crate::layout::Port;
use crate::netlist::{microns, Subckt};
use crate::prim::ring::{check_width, RingKind, RingParams, RING_MAX_WIDTH, RING_MIN_WIDTH};
use crate::prim::{Drawing, PrimError};
use crate::tech::*;
use crate::views::CellViews;

/// Dummy fingers at each end. More would only add area, so the constructor refuses them and
/// the largest row that it accepts is a cell of the sign-off.
pub const MAX_DUMMIES: i64 = 2;

/// One of the two devices of a pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    /// Device A, with ports DA and GA.
    A,
    /// Device B, with ports DB and GB.
    B,
}

/// A finger of the pair's row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Finger {
    /// A finger of device A or B.
    Device(Side),
    /// A dummy at the left end, contacted below the row.
    LeftDummy,
    /// A dummy at the right end, contacted above the row.
    RightDummy,
}

/// Two equal hv devices A and B with a common source, interdigitated along one Activ row
/// between dummy fingers, inside a guard ring.
///
/// Each letter of the pattern is a unit of two fingers around a drain, and the pattern is
/// repeated until each device has all its fingers. `dummies` fingers of the same size sit at
/// each end of the row, and the ring's sides are `ring_width` nm wide. The constructors are
/// the only way to build one:
///
/// ```
/// use ibaprim::device::MosKind;
/// use ibaprim::prim::pair::PairParams;
///
/// let params = PairParams::from_sizes(MosKind::HvNmos, 5_000, 1_000, 8, "ABBA", 1, 500).unwrap();
/// assert_eq!(params.name(), "ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u");
/// assert!(PairParams::from_sizes(MosKind::HvNmos, 5_000, 1_000, 8, "ABBA", 1, 100).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::device::{MosKind, MosParams};
/// use ibaprim::prim::pair::{PairParams, Side};
///
/// let device = MosParams::new(MosKind::HvNmos, 5_000, 1_000, 8).unwrap();
/// let params = PairParams { device, pattern: vec![Side::A, Side::B], dummies: 1, ring_width: 100 };
/// ```
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PairParams {
    device: MosParams,
    pattern: Vec<Side>,
    dummies: i64,
    ring_width: i64,
}

impl PairParams {
    /// Checks a pair of devices `a` and `b`, a pattern of the letters A and B, the dummy
    /// fingers at each end and the ring width in nm.
    ///
    /// It refuses unequal devices, an empty pattern, a letter other than A or B, unequal
    /// counts of A and B, an odd finger count or one that fills no whole number of repeats,
    /// fewer than 1 or more than 2 dummies, and every ring width that the ring refuses.
    pub fn new(a: MosParams, b: MosParams, pattern: &str, dummies: i64, ring_width: i64) -> Result<Self, PrimError> {
        let sides = pattern_sides(&a, &b, pattern)?;
        let units_a = sides.iter().filter(|&&side| side == Side::A).count();
        if a.fingers() % 2 != 0 {
            return Err(PrimError::OddFingers { fingers: a.fingers() });
        }
        if (a.fingers() / 2) % units_a as i64 != 0 {
            return Err(PrimError::PatternRepeat { pattern: pattern.to_string(), fingers: a.fingers() });
        }
        check_dummies(dummies)?;
        check_width(ring_width)?;
        Ok(PairParams { device: a, pattern: sides, dummies, ring_width })
    }

    /// Checks both devices with the device constructor first.
    pub fn from_sizes(
        kind: MosKind,
        finger_width: i64,
        length: i64,
        fingers: i64,
        pattern: &str,
        dummies: i64,
        ring_width: i64,
    ) -> Result<Self, PrimError> {
        let device = MosParams::new(kind, finger_width, length, fingers)?;
        PairParams::new(device, device, pattern, dummies, ring_width)
    }

    /// The device of A and of B.
    pub fn device(&self) -> MosParams {
        self.device
    }

    /// Two-finger units along the row, repeated until each device has all its fingers.
    pub fn pattern(&self) -> &[Side] {
        &self.pattern
    }

    /// Dummy fingers at each end of the row.
    pub fn dummies(&self) -> i64 {
        self.dummies
    }

    /// Width of each side of the ring in nm.
    pub fn ring_width(&self) -> i64 {
        self.ring_width
    }

    /// The pattern as letters, such as ABBA.
    pub fn pattern_text(&self) -> String {
        letters(&self.pattern)
    }

    /// Cell name such as ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u, with the size of one device.
    pub fn name(&self) -> String {
        format!(
            "ipair_{}_{}_d{}_r{}",
            self.device.name(),
            self.pattern_text().to_lowercase(),
            self.dummies,
            size_token(self.ring_width)
        )
    }

    /// Every finger of the row, left to right, dummies included.
    pub fn row(&self) -> Vec<Finger> {
        let repeats = self.device.fingers() / 2 / (self.pattern.len() as i64 / 2);
        let mut row = vec![Finger::LeftDummy; self.dummies as usize];
        for _ in 0..repeats {
            for side in &self.pattern {
                row.push(Finger::Device(*side));
                row.push(Finger::Device(*side));
            }
        }
        row.extend(vec![Finger::RightDummy; self.dummies as usize]);
        row
    }
}

/// The units of a pattern of two equal devices, refused when the devices differ or the
/// pattern is empty, holds a letter other than A or B, or is unbalanced.
pub(crate) fn pattern_sides(a: &MosParams, b: &MosParams, pattern: &str) -> Result<Vec<Side>, PrimError> {
    if a != b {
        return Err(PrimError::UnequalDevices { a: a.name(), b: b.name() });
    }
    if pattern.is_empty() {
        return Err(PrimError::PatternEmpty);
    }
    let mut sides = Vec::new();
    for letter in pattern.chars() {
        match letter {
            'A' => sides.push(Side::A),
            'B' => sides.push(Side::B),
            _ => return Err(PrimError::PatternLetter { pattern: pattern.to_string(), letter }),
        }
    }
    let units_a = sides.iter().filter(|&&side| side == Side::A).count();
    let units_b = sides.len() - units_a;
    if units_a != units_b {
        return Err(PrimError::PatternUnbalanced { pattern: pattern.to_string(), a: units_a, b: units_b });
    }
    Ok(sides)
}

/// Refuses fewer than one or more than [`MAX_DUMMIES`] dummies at each end of a row.
pub(crate) fn check_dummies(dummies: i64) -> Result<(), PrimError> {
    if dummies < 1 {
        return Err(PrimError::NoDummies);
    }
    if dummies > MAX_DUMMIES {
        return Err(PrimError::DummiesAboveMax { dummies });
    }
    Ok(())
}

/// A pattern as letters, such as ABBA.
pub(crate) fn letters(sides: &[Side]) -> String {
    sides.iter().map(|side| if *side == Side::A { 'A' } else { 'B' }).collect()
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(crate) enum Net {
    Source,
    Drain(Side),
    Body,
}

impl Net {
    fn name(self) -> &'static str {
        match self {
            Net::Source => "S",
            Net::Drain(Side::A) => "DA",
            Net::Drain(Side::B) => "DB",
            Net::Body => "B",
        }
    }
}

/// Where a row's gate bars are contacted and how far its drain straps reach, when a cell
/// joins several rows.
#[derive(Clone, Copy, Debug, Default)]
pub(crate) struct RowPlan {
    /// Column above which bar A is contacted, at or left of the first A finger.
    pub gate_a_column: Option<usize>,
    /// Column below which bar B is contacted, at or right of the last B finger.
    pub gate_b_column: Option<usize>,
    /// Span in x that drain strap A covers at least.
    pub strap_a: Option<(i64, i64)>,
    /// Span in x that drain strap B covers at least.
    pub strap_b: Option<(i64, i64)>,
}

/// One row of a pair with its bars, straps and source strap, before its ring.
pub(crate) struct RowDrawing {
    pub shapes: Vec<(Layer, Rect)>,
    pub drain_a: Vec<(Metal, Rect)>,
    pub drain_b: Vec<(Metal, Rect)>,
    pub source: Vec<(Metal, Rect)>,
    pub pad_a: Rect,
    pub pad_b: Rect,
    pub strap_a: Rect,
    pub strap_b: Rect,
    pub source_strap: Rect,
    pub nets: Vec<Net>,
    dummy_contacts: Vec<(Finger, Rect)>,
    body_columns: Vec<(bool, i64)>,
    metal_bottom: i64,
    metal_top: i64,
}

impl RowDrawing {
    /// Every shape of the row, port metal included, as the ring must clear it.
    pub fn content(&self) -> Vec<(Layer, Rect)> {
        let mut content = self.shapes.clone();
        for shapes in [&self.drain_a, &self.drain_b, &self.source] {
            content.extend(shapes.iter().map(|(metal, rect)| (metal.drawing, *rect)));
        }
        content.extend([(METAL1, self.pad_a), (METAL1, self.pad_b)]);
        content
    }

    /// Metal1 from the dummy gates and the body columns out to the ring of outer edge `outer`.
    pub fn ties(&self, outer: Rect) -> Vec<Rect> {
        let mut body = Vec::new();
        for (finger, contact) in &self.dummy_contacts {
            body.push(match finger {
                Finger::LeftDummy => Rect::new(contact.x0, outer.y0, contact.x1, contact.y1 + METAL1_ENDCAP),
                _ => Rect::new(contact.x0, contact.y0 - METAL1_ENDCAP, contact.x1, outer.y1),
            });
        }
        for &(left, x) in &self.body_columns {
            body.push(if left {
                Rect::new(x, self.metal_bottom, x + CONT_SIZE, outer.y1)
            } else {
                Rect::new(x, outer.y0, x + CONT_SIZE, self.metal_top)
            });
        }
        body
    }
}

/// Draws one row of fingers with its gate bars, drain straps and source strap. A's bar lies
/// above the row and B's below, each contacted beside its outer finger unless the plan names
/// another column, and the sources are joined on Metal2 over the row.
pub(crate) fn draw_row(device: MosParams, row: &[Finger], plan: RowPlan) -> RowDrawing {
    let (width, length) = (device.finger_width(), device.length());

    // Nets of the columns. Every unit starts on a source column, so its first finger ends on the
    // drain. The dummy columns alternate between B and S outwards from the devices' outer source
    // columns, because Magic reads a dummy whose two diffusions are one net as a device with a
    // missing terminal.
    let left_dummies = row.iter().take_while(|finger| **finger == Finger::LeftDummy).count();
    let mut nets = vec![if left_dummies % 2 == 1 { Net::Body } else { Net::Source }];
    for (index, finger) in row.iter().enumerate() {
        nets.push(match (finger, nets[index]) {
            (Finger::Device(side), Net::Source) => Net::Drain(*side),
            (Finger::Device(_), _) | (_, Net::Body) => Net::Source,
            _ => Net::Body,
        });
    }

    let (columns, polys, activ_end) = finger_positions(length, row.len());
    let (metal_bottom, metal_top) = column_metal(device.kind(), width);

    let (activ, mut shapes) = activ_row(&columns, activ_end, width);

    // Gate bars, A above the row and B below
    let first = |side: Side| row.iter().position(|finger| *finger == Finger::Device(side)).unwrap();
    let last = |side: Side| row.iter().rposition(|finger| *finger == Finger::Device(side)).unwrap();
    let gate_a_column = plan.gate_a_column.unwrap_or(first(Side::A));
    let gate_b_column = plan.gate_b_column.unwrap_or(last(Side::B) + 1);
    let bar_a = gate_bar(columns[gate_a_column] - POLY_OVER_CONT, polys[last(Side::A)] + length, width, true);
    let bar_b = gate_bar(polys[first(Side::B)], columns[gate_b_column] + CONT_SIZE + POLY_OVER_CONT, width, false);
    let contact_a = bar_contact(bar_a, bar_a.x0 + POLY_OVER_CONT);
    let contact_b = bar_contact(bar_b, bar_b.x1 - POLY_OVER_CONT - CONT_SIZE);
    shapes.extend([(GATPOLY, bar_a), (GATPOLY, bar_b), (CONT, contact_a), (CONT, contact_b)]);
    let (pad_a, pad_b) = (gate_pad(contact_a), gate_pad(contact_b));

    // Fingers, with the dummies contacted outside the row away from the bars
    let mut dummy_contacts = Vec::new();
    for (finger, &x) in row.iter().zip(&polys) {
        let gate = match finger {
            Finger::Device(Side::A) => device_gate(x, length, width, bar_a),
            Finger::Device(Side::B) => device_gate(x, length, width, bar_b),
            Finger::LeftDummy | Finger::RightDummy => {
                let (gate, contact) = dummy_gate(x, length, width, *finger == Finger::LeftDummy);
                dummy_contacts.push((*finger, contact));
                gate
            }
        };
        shapes.push((GATPOLY, gate));
    }
    shapes.extend(dummy_contacts.iter().map(|(_, contact)| (CONT, *contact)));

    // Drain straps outside the bars, sources joined on Metal2 over the row
    let strap_a = Rect::new(0, pad_a.y1 + METAL1_SPACE, 0, pad_a.y1 + METAL1_SPACE + STRAP_HEIGHT);
    let strap_b = Rect::new(0, pad_b.y0 - METAL1_SPACE - STRAP_HEIGHT, 0, pad_b.y0 - METAL1_SPACE);
    let mut drain_a = Vec::new();
    let mut drain_b = Vec::new();
    let mut source = Vec::new();
    let mut body_columns = Vec::new();
    let mut vias = Vec::new();

    for (index, (&x, net)) in columns.iter().zip(&nets).enumerate() {
        match net {
            Net::Body => body_columns.push((index < left_dummies, x)),
            Net::Drain(Side::A) => drain_a.push((M1, Rect::new(x, metal_bottom, x + CONT_SIZE, strap_a.y1))),
            Net::Drain(Side::B) => drain_b.push((M1, Rect::new(x, strap_b.y0, x + CONT_SIZE, metal_top))),
            Net::Source => {
                let (column, via, pad) = source_column(device.kind(), width, x);
                vias.push(via);
                source.push((M1, column));
                source.push((M1, pad));
            }
        }
    }
    let span = |shapes: &[(Metal, Rect)], strap: Rect, reach: Option<(i64, i64)>| {
        let x0 = shapes.iter().map(|(_, rect)| rect.x0).min().unwrap();
        let x1 = shapes.iter().map(|(_, rect)| rect.x1).max().unwrap();
        let (x0, x1) = reach.map_or((x0, x1), |(low, high)| (x0.min(low), x1.max(high)));
        Rect::new(x0, strap.y0, x1, strap.y1)
    };
    let strap_a = span(&drain_a, strap_a, plan.strap_a);
    let strap_b = span(&drain_b, strap_b, plan.strap_b);
    drain_a.push((M1, strap_a));
    drain_b.push((M1, strap_b));
    let source_strap = via_strap(&vias);
    source.push((M2, source_strap));
    shapes.extend(vias.iter().map(|via| (VIA1, *via)));

    // Thick oxide over the row and its bars, pSD over a PMOS row
    let implants = row_implants(device.kind(), &shapes, activ);
    shapes.extend(implants);

    RowDrawing {
        shapes,
        drain_a,
        drain_b,
        source,
        pad_a,
        pad_b,
        strap_a,
        strap_b,
        source_strap,
        nets,
        dummy_contacts,
        body_columns,
        metal_bottom,
        metal_top,
    }
}

/// Adds the dummies of a row to a subcircuit, each with its gate and bulk on B, numbered on
/// from `first`, and gives the next number.
pub(crate) fn add_dummies(subckt: &mut Subckt, device: MosParams, row: &[Finger], nets: &[Net], first: usize) -> usize {
    let dummy = [("w", microns(device.finger_width())), ("l", microns(device.length())), ("ng", "1".to_string())];
    let mut number = first;
    for (index, finger) in row.iter().enumerate() {
        if matches!(finger, Finger::Device(_)) {
            continue;
        }
        let end = if *finger == Finger::LeftDummy { "L" } else { "R" };
        let (drain, source) =
            if nets[index] == Net::Body { (nets[index], nets[index + 1]) } else { (nets[index + 1], nets[index]) };
        subckt.add(
            &format!("XD{}{}", end, number),
            &[drain.name(), "B", source.name(), "B"],
            device.kind().model(),
            &dummy,
        );
        number += 1;
    }
    number
}

/// Draws the pair: the row of fingers with its gate bars, drain straps and source strap, and
/// the least ring of the pair's width around it, which the dummy gates and the dummy columns
/// on B are tied to.
///
/// It fails only when the ring cannot hold the row within latch-up reach (LU.b or LU.a), which
/// no accepted size reaches, because the row is at most 10 µm high.
pub fn pair(params: &PairParams) -> Result<CellViews, PrimError> {
    let name = params.name();
    let device = params.device;
    let row = params.row();
    let drawn = draw_row(device, &row, RowPlan::default());

    let mut drawing = Drawing::new();
    drawing.shapes = drawn.shapes.clone();
    drawing.ports = vec![
        Port { name: "DA".into(), metal: M1, shapes: drawn.drain_a.clone(), label: drawn.strap_a.centre() },
        Port { name: "DB".into(), metal: M1, shapes: drawn.drain_b.clone(), label: drawn.strap_b.centre() },
        Port::on("GA", M1, vec![drawn.pad_a], drawn.pad_a.centre()),
        Port::on("GB", M1, vec![drawn.pad_b], drawn.pad_b.centre()),
        Port { name: "S".into(), metal: M2, shapes: drawn.source.clone(), label: drawn.source_strap.centre() },
    ];

    // Ring, and the dummy gates and body columns tied to it
    let ring = RingParams::around(RingKind::for_mos(device.kind()), &drawing.flat(), params.ring_width)?;
    drawing.shapes.extend(ring.shapes());
    let mut body = ring.metal();
    body.extend(drawn.ties(ring.outer()));
    let label = ring.sides()[0].centre();
    drawing.ports.push(Port::on("B", M1, body, label));

    let mut subckt = Subckt::new(&name, &["DA", "DB", "GA", "GB", "S", "B"]);
    let sizes = device.instance_params();
    subckt.add("XA", &["DA", "GA", "S", "B"], device.kind().model(), &sizes);
    subckt.add("XB", &["DB", "GB", "S", "B"], device.kind().model(), &sizes);
    add_dummies(&mut subckt, device, &row, &drawn.nets, 1);
    Ok(drawing.finish(&name, subckt))
}

/// The first-stage pairs of the plan, and the smallest and largest pair that the constructor
/// accepts for each kind.
pub fn catalogue() -> Vec<CellViews> {
    let mut sizes =
        vec![(MosKind::HvNmos, 5_000, 1_000, 8, "ABBA", 1, 500), (MosKind::HvPmos, 5_000, 1_000, 16, "ABBA", 1, 500)];
    for kind in [MosKind::HvNmos, MosKind::HvPmos] {
        sizes.push((kind, MIN_FINGER_WIDTH, kind.min_length(), 2, "AB", 1, RING_MIN_WIDTH));
        sizes.push((kind, MAX_FINGER_WIDTH, MAX_LENGTH, MAX_FINGERS, "ABBA", MAX_DUMMIES, RING_MAX_WIDTH));
    }
    sizes
        .into_iter()
        .map(|(kind, finger_width, length, fingers, pattern, dummies, ring_width)| {
            let params = PairParams::from_sizes(kind, finger_width, length, fingers, pattern, dummies, ring_width)
                .expect("catalogue pair is legal");
            pair(&params).expect("catalogue pair is legal")
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::ParamError;

    fn nmos(finger_width: i64, length: i64, fingers: i64) -> MosParams {
        MosParams::new(MosKind::HvNmos, finger_width, length, fingers).unwrap()
    }

    #[test]
    fn refuses_unequal_devices() {
        let a = nmos(5000, 1000, 8);
        for b in [nmos(5005, 1000, 8), nmos(5000, 1005, 8), nmos(5000, 1000, 10)] {
            assert!(matches!(PairParams::new(a, b, "ABBA", 1, 500), Err(PrimError::UnequalDevices { .. })));
            assert!(matches!(PairParams::new(b, a, "ABBA", 1, 500), Err(PrimError::UnequalDevices { .. })));
        }
        let p = MosParams::new(MosKind::HvPmos, 5000, 1000, 8).unwrap();
        assert!(matches!(PairParams::new(a, p, "ABBA", 1, 500), Err(PrimError::UnequalDevices { .. })));
        assert!(PairParams::new(a, a, "ABBA", 1, 500).is_ok());
    }

    #[test]
    fn refuses_unbalanced_or_foreign_patterns() {
        let a = nmos(5000, 1000, 8);
        assert_eq!(
            PairParams::new(a, a, "ABB", 1, 500),
            Err(PrimError::PatternUnbalanced { pattern: "ABB".into(), a: 1, b: 2 })
        );
        assert_eq!(
            PairParams::new(a, a, "AAB", 1, 500),
            Err(PrimError::PatternUnbalanced { pattern: "AAB".into(), a: 2, b: 1 })
        );
        assert_eq!(PairParams::new(a, a, "", 1, 500), Err(PrimError::PatternEmpty));
        assert_eq!(
            PairParams::new(a, a, "ABCA", 1, 500),
            Err(PrimError::PatternLetter { pattern: "ABCA".into(), letter: 'C' })
        );
        assert!(PairParams::new(a, a, "ABAB", 1, 500).is_ok());
        assert!(PairParams::new(a, a, "BAAB", 1, 500).is_ok());
    }

    #[test]
    fn refuses_fingers_that_do_not_fill_the_pattern() {
        assert_eq!(
            PairParams::new(nmos(5000, 1000, 7), nmos(5000, 1000, 7), "AB", 1, 500),
            Err(PrimError::OddFingers { fingers: 7 })
        );
        let six = nmos(5000, 1000, 6);
        assert_eq!(
            PairParams::new(six, six, "ABBA", 1, 500),
            Err(PrimError::PatternRepeat { pattern: "ABBA".into(), fingers: 6 })
        );
        assert!(PairParams::new(six, six, "AB", 1, 500).is_ok());
        let two = nmos(5000, 1000, 2);
        assert!(PairParams::new(two, two, "AB", 1, 500).is_ok());
    }

    #[test]
    fn refuses_dummy_counts_out_of_range() {
        let a = nmos(5000, 1000, 8);
        assert_eq!(PairParams::new(a, a, "ABBA", 0, 500), Err(PrimError::NoDummies));
        assert!(PairParams::new(a, a, "ABBA", 1, 500).is_ok());
        assert!(PairParams::new(a, a, "ABBA", MAX_DUMMIES, 500).is_ok());
        assert_eq!(PairParams::new(a, a, "ABBA", MAX_DUMMIES + 1, 500), Err(PrimError::DummiesAboveMax { dummies: 3 }));
    }

    #[test]
    fn refuses_what_the_ring_and_device_refuse() {
        let a = nmos(5000, 1000, 8);
        assert_eq!(PairParams::new(a, a, "ABBA", 1, 295), Err(PrimError::RingNarrow { width: 295 }));
        assert_eq!(PairParams::new(a, a, "ABBA", 1, 1660), Err(PrimError::RingWide { width: 1660 }));
        let device = |finger_width, length, fingers| {
            PairParams::from_sizes(MosKind::HvNmos, finger_width, length, fingers, "AB", 1, 500)
        };
        assert_eq!(device(290, 1000, 2), Err(PrimError::Device(ParamError::FingerWidthBelowMin { width: 290 })));
        assert_eq!(device(10_005, 1000, 2), Err(PrimError::Device(ParamError::FingerWidthAboveMax { width: 10_005 })));
        assert_eq!(
            device(1000, 445, 2),
            Err(PrimError::Device(ParamError::LengthBelowMin { model: "sg13_hv_nmos", length: 445, min: 450 }))
        );
        assert_eq!(device(1000, 10_005, 2), Err(PrimError::Device(ParamError::LengthAboveMax { length: 10_005 })));
        assert_eq!(device(1000, 1000, 0), Err(PrimError::Device(ParamError::NoFingers)));
        assert_eq!(device(1000, 1000, 102), Err(PrimError::Device(ParamError::FingersAboveMax { fingers: 102 })));
        assert_eq!(
            device(1003, 1000, 2),
            Err(PrimError::Device(ParamError::OffGrid { what: "finger width", value: 1003 }))
        );
        assert_eq!(device(295, 1000, 2), Err(PrimError::Device(ParamError::NarrowFingerOffStep { width: 295 })));
        assert!(device(300, 450, 2).is_ok());
        assert!(device(10_000, 10_000, 100).is_ok());
    }

    #[test]
    fn errors_say_what_is_wrong() {
        let text = |error: PrimError| error.to_string();
        assert_eq!(
            text(PrimError::UnequalDevices { a: "hvn_w40u_l1u_ng8".into(), b: "hvn_w40u_l1u_ng10".into() }),
            "the two devices of a pair must be equal, and hvn_w40u_l1u_ng8 differs from hvn_w40u_l1u_ng10"
        );
        assert_eq!(
            text(PrimError::PatternUnbalanced { pattern: "ABB".into(), a: 1, b: 2 }),
            "pattern ABB is unbalanced, with 1 A and 2 B"
        );
        assert!(text(PrimError::OddFingers { fingers: 7 }).contains("two fingers around a drain"));
        assert!(
            text(PrimError::PatternRepeat { pattern: "ABBA".into(), fingers: 6 }).contains("whole number of repeats")
        );
        assert_eq!(text(PrimError::NoDummies), "a pair needs at least one dummy finger at each end");
        assert!(text(PrimError::DummiesAboveMax { dummies: 3 }).contains("more than the 2"));
        assert_eq!(text(PrimError::Device(ParamError::NoFingers)), "a transistor needs at least one finger");
    }

    #[test]
    fn row_repeats_the_pattern_between_dummies() {
        let a = nmos(5000, 1000, 8);
        let params = PairParams::new(a, a, "ABBA", 1, 500).unwrap();
        let text: String = params
            .row()
            .iter()
            .map(|finger| match finger {
                Finger::Device(Side::A) => 'A',
                Finger::Device(Side::B) => 'B',
                _ => 'd',
            })
            .collect();
        assert_eq!(text, "dAABBBBAAAABBBBAAd");
    }

    // The 40/1 um pair drawn by hand: 16 fingers of 5 um by 1 um give 80 um2 of gate, and the
    // two dummies add 10 um2.
    #[test]
    fn gate_area_by_hand() {
        let cell = pair(&PairParams::from_sizes(MosKind::HvNmos, 5000, 1000, 8, "ABBA", 1, 500).unwrap()).unwrap();
        let rects = &cell.top().rects;
        let row = rects.iter().find(|(layer, _)| *layer == ACTIV).unwrap().1;
        assert_eq!(row.height(), 5000);
        let gate_area: i64 = rects
            .iter()
            .filter(|(layer, _)| *layer == GATPOLY)
            .filter_map(|(_, poly)| {
                let x0 = poly.x0.max(row.x0);
                let x1 = poly.x1.min(row.x1);
                let y0 = poly.y0.max(row.y0);
                let y1 = poly.y1.min(row.y1);
                (x0 < x1 && y0 < y1).then(|| (x1 - x0) * (y1 - y0))
            })
            .sum();
        assert_eq!(gate_area, 90_000_000);
        assert_eq!(cell.subckt().instances.len(), 4);
        assert!(cell.subckt().to_spice().contains("XA DA GA S B sg13_hv_nmos w=40u l=1u ng=8\n"));
        assert!(cell.subckt().to_spice().contains("XDL1 B B S B sg13_hv_nmos w=5u l=1u ng=1\n"));
        assert!(cell.subckt().to_spice().contains("XDR2 B B S B sg13_hv_nmos w=5u l=1u ng=1\n"));
        assert!(!cell.subckt().to_spice().contains(" m="));
    }

    // A literal with a 100 nm ring once reached an expect on the ring fit inside pair(). The
    // constructor refuses that width now, and every extreme that it accepts draws.
    #[test]
    fn former_panic_path_is_closed() {
        let device = nmos(5000, 1000, 8);
        assert_eq!(PairParams::new(device, device, "ABBA", 1, 100), Err(PrimError::RingNarrow { width: 100 }));
        for kind in [MosKind::HvNmos, MosKind::HvPmos] {
            let sizes =
                [(MIN_FINGER_WIDTH, kind.min_length(), 2, "AB"), (MAX_FINGER_WIDTH, MAX_LENGTH, MAX_FINGERS, "ABBA")];
            for (finger_width, length, fingers, pattern) in sizes {
                for dummies in [1, MAX_DUMMIES] {
                    for ring_width in [RING_MIN_WIDTH, RING_MAX_WIDTH] {
                        let params =
                            PairParams::from_sizes(kind, finger_width, length, fingers, pattern, dummies, ring_width)
                                .unwrap();
                        assert!(pair(&params).is_ok(), "{}", params.name());
                    }
                }
            }
        }
    }

    // The literal of the compile_fail example builds inside this module, so outside the crate
    // it fails only on the private fields.
    #[test]
    fn doc_literal_names_the_real_fields() {
        let device = MosParams::new(MosKind::HvNmos, 5_000, 1_000, 8).unwrap();
        let params = PairParams { device, pattern: vec![Side::A, Side::B], dummies: 1, ring_width: 100 };
        let text = params.pattern_text();
        assert!(
            PairParams::new(params.device(), params.device(), &text, params.dummies(), params.ring_width()).is_err()
        );
    }

    #[test]
    fn every_dummy_has_distinct_drain_and_source() {
        for cell in catalogue() {
            let dummies: Vec<_> =
                cell.subckt().instances.iter().filter(|instance| instance.name.starts_with("XD")).collect();
            assert!(dummies.len() == 2 || dummies.len() == 4, "{}", cell.name());
            for instance in dummies {
                assert_ne!(instance.nodes[0], instance.nodes[2], "{} {}", cell.name(), instance.name);
                assert_eq!(instance.nodes[1], "B", "{} {}", cell.name(), instance.name);
            }
        }
    }

    #[test]
    fn catalogue_holds_the_extreme_pairs() {
        let names: Vec<String> = catalogue().iter().map(|cell| cell.name().to_string()).collect();
        assert_eq!(
            names,
            [
                "ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u",
                "ipair_hvp_w80u_l1u_ng16_abba_d1_r0p5u",
                "ipair_hvn_w0p6u_l0p45u_ng2_ab_d1_r0p3u",
                "ipair_hvn_w1000u_l10u_ng100_abba_d2_r1p655u",
                "ipair_hvp_w0p6u_l0p4u_ng2_ab_d1_r0p3u",
                "ipair_hvp_w1000u_l10u_ng100_abba_d2_r1p655u",
            ]
        );
        assert_eq!((RING_MIN_WIDTH, RING_MAX_WIDTH), (300, 1655));
    }
}
