//! The common-centroid pair: two equal hv MOS with a common source in two rows, the top row
//! the bottom row with A and B swapped, each row inside its half of one guard ring.

use crate::device::row::{finger_positions, riser, shifted};
use crate::device::{size_token, MosKind, MosParams};
use crate::geom::{Point, Rect};
use crate::layout::Port;
use crate::netlist::Subckt;
use crate::prim::pair::{
    add_dummies, check_dummies, draw_row, letters, pattern_sides, Finger, RowPlan, Side, MAX_DUMMIES,
};
use crate::prim::ring::{check_width, stacked, RingKind, RingParams, RING_MAX_WIDTH, RING_MIN_WIDTH};
use crate::prim::{Drawing, PrimError};
use crate::tech::*;
use crate::views::CellViews;

/// Two equal hv devices A and B with a common source, in common centroid over two rows.
///
/// The bottom row repeats the pattern, each letter a unit of two fingers around a drain, and
/// the top row repeats it with A and B swapped, so that each row holds half of each device's
/// fingers. A balanced pattern then puts the gate-area centroids of A and B on one point in x
/// and in y: ABBA gives ABBA over BAAB, and AB gives ABAB... over BABA.... Every row has
/// `dummies` fingers at each end, and one ring of `ring_width` nm holds both rows, with a
/// shared side between them. The constructors are the only way to build one:
///
/// ```
/// use ibaprim::device::MosKind;
/// use ibaprim::prim::ccpair::CcPairParams;
///
/// let params = CcPairParams::from_sizes(MosKind::HvNmos, 2_000, 2_000, 8, "ABBA", 1, 500).unwrap();
/// assert_eq!(params.name(), "ccpair_hvn_w16u_l2u_ng8_abba_d1_r0p5u");
/// assert!(CcPairParams::from_sizes(MosKind::HvNmos, 2_000, 2_000, 6, "ABBA", 1, 500).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::device::{MosKind, MosParams};
/// use ibaprim::prim::ccpair::CcPairParams;
/// use ibaprim::prim::pair::Side;
///
/// let device = MosParams::new(MosKind::HvNmos, 2_000, 2_000, 8).unwrap();
/// let params = CcPairParams { device, pattern: vec![Side::A, Side::B], dummies: 1, ring_width: 100 };
/// ```
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CcPairParams {
    device: MosParams,
    pattern: Vec<Side>,
    dummies: i64,
    ring_width: i64,
}

impl CcPairParams {
    /// Checks a pair of devices `a` and `b`, the bottom row's pattern of the letters A and B,
    /// the dummy fingers at each end of each row and the ring width in nm.
    ///
    /// It refuses unequal devices, an empty pattern, a letter other than A or B, unequal
    /// counts of A and B, a finger count that does not split into two rows of whole repeats
    /// of the pattern, fewer than 1 or more than 2 dummies, and every ring width that the ring
    /// refuses.
    pub fn new(a: MosParams, b: MosParams, pattern: &str, dummies: i64, ring_width: i64) -> Result<Self, PrimError> {
        let sides = pattern_sides(&a, &b, pattern)?;
        let units_a = sides.iter().filter(|&&side| side == Side::A).count();
        if a.fingers() % 4 != 0 || (a.fingers() / 4) % units_a as i64 != 0 {
            return Err(PrimError::CentroidSplit { pattern: pattern.to_string(), fingers: a.fingers() });
        }
        check_dummies(dummies)?;
        check_width(ring_width)?;
        Ok(CcPairParams { device: a, pattern: sides, dummies, ring_width })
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
        CcPairParams::new(device, device, pattern, dummies, ring_width)
    }

    /// The device of A and of B, with the fingers of both rows.
    pub fn device(&self) -> MosParams {
        self.device
    }

    /// Two-finger units along the bottom row, repeated until the row holds half of each device.
    pub fn pattern(&self) -> &[Side] {
        &self.pattern
    }

    /// Dummy fingers at each end of each row.
    pub fn dummies(&self) -> i64 {
        self.dummies
    }

    /// Width of each side of the ring in nm.
    pub fn ring_width(&self) -> i64 {
        self.ring_width
    }

    /// The bottom row's pattern as letters, such as ABBA.
    pub fn pattern_text(&self) -> String {
        letters(&self.pattern)
    }

    /// Cell name such as ccpair_hvn_w16u_l2u_ng8_abba_d1_r0p5u, with the size of one device.
    pub fn name(&self) -> String {
        format!(
            "ccpair_{}_{}_d{}_r{}",
            self.device.name(),
            self.pattern_text().to_lowercase(),
            self.dummies,
            size_token(self.ring_width)
        )
    }

    /// Every finger of the bottom row (`top` false) or the top row, left to right, dummies included.
    pub fn row(&self, top: bool) -> Vec<Finger> {
        let repeats = self.device.fingers() / 4 / (self.pattern.len() as i64 / 2);
        let mut row = vec![Finger::LeftDummy; self.dummies as usize];
        for _ in 0..repeats {
            for side in &self.pattern {
                let side = match (side, top) {
                    (Side::A, true) => Side::B,
                    (Side::B, true) => Side::A,
                    (side, false) => *side,
                };
                row.push(Finger::Device(side));
                row.push(Finger::Device(side));
            }
        }
        row.extend(vec![Finger::RightDummy; self.dummies as usize]);
        row
    }
}

/// Draws the pair: both rows, each in its half of the ring, with the gates, drains and sources
/// of the two rows joined across the shared side.
///
/// Gate A is contacted above the left device column and gate B below the right one in both
/// rows, so that each pair of gate pads meets on one Metal3 line. The drain straps of both
/// rows reach over the first and the last drain column, where drain A and drain B rise on
/// Metal3, and the source straps meet on Metal2 over a middle source column.
pub fn ccpair(params: &CcPairParams) -> Result<CellViews, PrimError> {
    let name = params.name();
    let device = params.device;
    let kind = RingKind::for_mos(device.kind());
    let rows = [params.row(false), params.row(true)];

    // Columns of the device span, counted from the left end of a row
    let first = params.dummies as usize;
    let units = rows[0].iter().filter(|finger| matches!(finger, Finger::Device(_))).count() / 2;
    let last = first + 2 * units;
    let middle = first + 2 * (units / 2);
    let (columns, _, _) = finger_positions(device.length(), rows[0].len());
    let column_centre = |column: usize| columns[column] + CONT_SIZE / 2;
    let reach = (
        column_centre(first + 1) - VIA1_SIZE / 2 - METAL1_ENDCAP_VIA1,
        column_centre(last - 1) + VIA1_SIZE / 2 + METAL1_ENDCAP_VIA1,
    );
    let plan =
        RowPlan { gate_a_column: Some(first), gate_b_column: Some(last), strap_a: Some(reach), strap_b: Some(reach) };
    let drawn = [draw_row(device, &rows[0], plan), draw_row(device, &rows[1], plan)];

    // Both halves of the ring hold a row of the same extent, and the top half sits on the
    // bottom half's top side.
    let bottom = RingParams::around(kind, &drawn[0].content(), params.ring_width)?;
    let lift = Point::new(0, bottom.outer().height() - params.ring_width);
    let top = RingParams::holding(
        kind,
        bottom.inner().translate(lift),
        params.ring_width,
        &shifted(&drawn[1].content(), lift),
    )?;

    let mut drawing = Drawing::new();
    let mut body = Vec::new();
    let mut ports = [
        ("DA", M1, Vec::new()),
        ("DB", M1, Vec::new()),
        ("GA", M1, Vec::new()),
        ("GB", M1, Vec::new()),
        ("S", M2, Vec::new()),
    ];
    for (row, at) in drawn.iter().zip([Point::new(0, 0), lift]) {
        let shift = |rect: &Rect| rect.translate(at);
        drawing.shapes.extend(row.shapes.iter().map(|(layer, rect)| (*layer, shift(rect))));
        let metal = [&row.drain_a, &row.drain_b, &vec![(M1, row.pad_a)], &vec![(M1, row.pad_b)], &row.source];
        for (port, shapes) in ports.iter_mut().zip(metal) {
            port.2.extend(shapes.iter().map(|(metal, rect)| (*metal, shift(rect))));
        }
        body.extend(row.ties(bottom.outer()).iter().map(shift));
    }

    let (ring_shapes, ring_metal) = stacked(&bottom, &top);
    drawing.shapes.extend(ring_shapes);
    body.extend(ring_metal);

    // Joins between the rows
    let up = |rect: Rect| rect.translate(lift);
    let at_x = |x: i64, rect: Rect| Point::new(x, rect.centre().y);
    let risers = [
        (0, at_x(column_centre(first + 1), drawn[0].strap_a), at_x(column_centre(first + 1), up(drawn[1].strap_a))),
        (1, at_x(column_centre(last - 1), drawn[0].strap_b), at_x(column_centre(last - 1), up(drawn[1].strap_b))),
        (2, drawn[0].pad_a.centre(), up(drawn[1].pad_a).centre()),
        (3, drawn[0].pad_b.centre(), up(drawn[1].pad_b).centre()),
    ];
    for (port, low, high) in risers {
        let (metal, cuts) = riser(low, high);
        ports[port].2.extend(metal);
        drawing.shapes.extend(cuts);
    }
    let source_x = column_centre(middle);
    let half = VIA1_SIZE / 2 + METAL2_OVER_VIA1;
    ports[4].2.push((
        M2,
        Rect::new(source_x - half, drawn[0].source_strap.y0, source_x + half, up(drawn[1].source_strap).y1),
    ));

    let labels = [
        drawn[0].strap_a.centre(),
        drawn[0].strap_b.centre(),
        drawn[0].pad_a.centre(),
        drawn[0].pad_b.centre(),
        drawn[0].source_strap.centre(),
    ];
    for ((port, metal, shapes), label) in ports.into_iter().zip(labels) {
        drawing.ports.push(Port { name: port.into(), metal, shapes, label });
    }
    drawing.ports.push(Port::on("B", M1, body, bottom.sides()[0].centre()));

    let mut subckt = Subckt::new(&name, &["DA", "DB", "GA", "GB", "S", "B"]);
    let sizes = device.instance_params();
    subckt.add("XA", &["DA", "GA", "S", "B"], device.kind().model(), &sizes);
    subckt.add("XB", &["DB", "GB", "S", "B"], device.kind().model(), &sizes);
    let next = add_dummies(&mut subckt, device, &rows[0], &drawn[0].nets, 1);
    add_dummies(&mut subckt, device, &rows[1], &drawn[1].nets, next);
    Ok(drawing.finish(&name, subckt))
}

/// The second-stage pair, and the smallest and largest pair that the constructor accepts for
/// each kind.
pub fn catalogue() -> Vec<CellViews> {
    let mut sizes = vec![(MosKind::HvNmos, 2_000, 2_000, 8, "ABBA", 1, 500)];
    for kind in [MosKind::HvNmos, MosKind::HvPmos] {
        sizes.push((kind, MIN_FINGER_WIDTH, kind.min_length(), 4, "AB", 1, RING_MIN_WIDTH));
        sizes.push((kind, MAX_FINGER_WIDTH, MAX_LENGTH, MAX_FINGERS, "AB", MAX_DUMMIES, RING_MAX_WIDTH));
    }
    sizes
        .into_iter()
        .map(|(kind, finger_width, length, fingers, pattern, dummies, ring_width)| {
            let params = CcPairParams::from_sizes(kind, finger_width, length, fingers, pattern, dummies, ring_width)
                .expect("catalogue pair is legal");
            ccpair(&params).expect("catalogue pair is legal")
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

    fn letters(row: &[Finger]) -> String {
        row.iter()
            .map(|finger| match finger {
                Finger::Device(Side::A) => 'A',
                Finger::Device(Side::B) => 'B',
                _ => 'd',
            })
            .collect()
    }

    #[test]
    fn top_row_swaps_the_bottom_row() {
        let params = CcPairParams::from_sizes(MosKind::HvNmos, 2000, 2000, 8, "ABBA", 1, 500).unwrap();
        assert_eq!(letters(&params.row(false)), "dAABBBBAAd");
        assert_eq!(letters(&params.row(true)), "dBBAAAABBd");
        let params = CcPairParams::from_sizes(MosKind::HvNmos, 2000, 2000, 12, "AB", 2, 500).unwrap();
        assert_eq!(letters(&params.row(false)), "ddAABBAABBAABBdd");
        assert_eq!(letters(&params.row(true)), "ddBBAABBAABBAAdd");
    }

    #[test]
    fn refuses_fingers_that_the_rows_cannot_split() {
        for fingers in [2, 6, 10] {
            assert_eq!(
                CcPairParams::new(nmos(2000, 2000, fingers), nmos(2000, 2000, fingers), "AB", 1, 500),
                Err(PrimError::CentroidSplit { pattern: "AB".into(), fingers })
            );
        }
        assert_eq!(
            CcPairParams::new(nmos(2000, 2000, 12), nmos(2000, 2000, 12), "ABBA", 1, 500),
            Err(PrimError::CentroidSplit { pattern: "ABBA".into(), fingers: 12 })
        );
        assert!(CcPairParams::new(nmos(2000, 2000, 4), nmos(2000, 2000, 4), "AB", 1, 500).is_ok());
        assert!(CcPairParams::new(nmos(2000, 2000, 16), nmos(2000, 2000, 16), "ABBA", 1, 500).is_ok());
        assert!(CcPairParams::new(nmos(2000, 2000, 100), nmos(2000, 2000, 100), "AB", 1, 500).is_ok());
        let text = PrimError::CentroidSplit { pattern: "ABBA".into(), fingers: 12 }.to_string();
        assert!(text.contains("12 fingers per device do not split into two rows"), "{}", text);
    }

    #[test]
    fn refuses_unequal_devices_patterns_and_dummies() {
        let a = nmos(2000, 2000, 8);
        for b in [nmos(2005, 2000, 8), nmos(2000, 2005, 8), nmos(2000, 2000, 12)] {
            assert!(matches!(CcPairParams::new(a, b, "ABBA", 1, 500), Err(PrimError::UnequalDevices { .. })));
            assert!(matches!(CcPairParams::new(b, a, "ABBA", 1, 500), Err(PrimError::UnequalDevices { .. })));
        }
        let p = MosParams::new(MosKind::HvPmos, 2000, 2000, 8).unwrap();
        assert!(matches!(CcPairParams::new(a, p, "ABBA", 1, 500), Err(PrimError::UnequalDevices { .. })));
        assert_eq!(CcPairParams::new(a, a, "", 1, 500), Err(PrimError::PatternEmpty));
        assert_eq!(
            CcPairParams::new(a, a, "AC", 1, 500),
            Err(PrimError::PatternLetter { pattern: "AC".into(), letter: 'C' })
        );
        assert_eq!(
            CcPairParams::new(a, a, "AAB", 1, 500),
            Err(PrimError::PatternUnbalanced { pattern: "AAB".into(), a: 2, b: 1 })
        );
        assert_eq!(CcPairParams::new(a, a, "ABBA", 0, 500), Err(PrimError::NoDummies));
        assert_eq!(CcPairParams::new(a, a, "ABBA", 3, 500), Err(PrimError::DummiesAboveMax { dummies: 3 }));
        assert!(CcPairParams::new(a, a, "ABBA", MAX_DUMMIES, 500).is_ok());
        assert_eq!(CcPairParams::new(a, a, "ABBA", 1, 295), Err(PrimError::RingNarrow { width: 295 }));
        assert_eq!(CcPairParams::new(a, a, "ABBA", 1, 1660), Err(PrimError::RingWide { width: 1660 }));
    }

    #[test]
    fn refuses_what_the_device_refuses() {
        let device = |finger_width, length, fingers| {
            CcPairParams::from_sizes(MosKind::HvNmos, finger_width, length, fingers, "AB", 1, 500)
        };
        assert_eq!(device(290, 1000, 4), Err(PrimError::Device(ParamError::FingerWidthBelowMin { width: 290 })));
        assert_eq!(device(10_005, 1000, 4), Err(PrimError::Device(ParamError::FingerWidthAboveMax { width: 10_005 })));
        assert_eq!(
            device(1000, 445, 4),
            Err(PrimError::Device(ParamError::LengthBelowMin { model: "sg13_hv_nmos", length: 445, min: 450 }))
        );
        assert_eq!(device(1000, 10_005, 4), Err(PrimError::Device(ParamError::LengthAboveMax { length: 10_005 })));
        assert_eq!(device(1000, 1000, 104), Err(PrimError::Device(ParamError::FingersAboveMax { fingers: 104 })));
        assert_eq!(device(1000, 1000, 0), Err(PrimError::Device(ParamError::NoFingers)));
        assert!(device(300, 450, 4).is_ok());
        assert!(device(10_000, 10_000, 100).is_ok());
    }

    // The literal of the compile_fail example builds inside this module, so outside the crate
    // it fails only on the private fields.
    #[test]
    fn doc_literal_names_the_real_fields() {
        let device = nmos(2000, 2000, 8);
        let params = CcPairParams { device, pattern: vec![Side::A, Side::B], dummies: 1, ring_width: 100 };
        assert!(CcPairParams::new(
            params.device(),
            params.device(),
            &params.pattern_text(),
            params.dummies(),
            params.ring_width()
        )
        .is_err());
    }

    // The 16/2 um pair drawn by hand: 8 fingers of 2 um by 2 um per device, in two rows of 8
    // fingers between 2 dummies each, so 64 um2 of device gate and 16 um2 of dummies.
    #[test]
    fn gate_area_and_netlist_by_hand() {
        let cell = ccpair(&CcPairParams::from_sizes(MosKind::HvNmos, 2000, 2000, 8, "ABBA", 1, 500).unwrap()).unwrap();
        assert_eq!(crate::prim::gate_area(&cell, 2000), (2, 80_000_000));
        let spice = cell.subckt().to_spice();
        assert!(spice.contains("XA DA GA S B sg13_hv_nmos w=16u l=2u ng=8\n"), "{}", spice);
        assert!(spice.contains("XB DB GB S B sg13_hv_nmos w=16u l=2u ng=8\n"), "{}", spice);
        assert_eq!(cell.subckt().instances.iter().filter(|instance| instance.name.starts_with("XD")).count(), 4);
        assert!(!spice.contains(" m="));
    }

    #[test]
    fn catalogue_holds_the_second_stage_pair_and_the_extremes() {
        let names: Vec<String> = catalogue().iter().map(|cell| cell.name().to_string()).collect();
        assert_eq!(
            names,
            [
                "ccpair_hvn_w16u_l2u_ng8_abba_d1_r0p5u",
                "ccpair_hvn_w1p2u_l0p45u_ng4_ab_d1_r0p3u",
                "ccpair_hvn_w1000u_l10u_ng100_ab_d2_r1p655u",
                "ccpair_hvp_w1p2u_l0p4u_ng4_ab_d1_r0p3u",
                "ccpair_hvp_w1000u_l10u_ng100_ab_d2_r1p655u",
            ]
        );
    }

    #[test]
    fn every_dummy_has_distinct_drain_and_source() {
        for cell in catalogue() {
            for instance in cell.subckt().instances.iter().filter(|instance| instance.name.starts_with("XD")) {
                assert_ne!(instance.nodes[0], instance.nodes[2], "{} {}", cell.name(), instance.name);
                assert_eq!(instance.nodes[1], "B", "{} {}", cell.name(), instance.name);
            }
        }
    }
}
