//! The rhigh segment ladder: equal segments in series with a tap at every joint, a dummy
//! segment at each end and a substrate ring as the body.

use crate::device::{rhigh_core, size_token, RhighCore, RhighParams};
use crate::geom::{Point, Rect, GRID};
use crate::layout::Port;
use crate::netlist::Subckt;
use crate::prim::ring::{check_width, RingKind, RingParams, RING_MAX_WIDTH, RING_MIN_WIDTH};
use crate::prim::{Drawing, PrimError};
use crate::tech::*;
use crate::views::CellViews;

/// Longest row of segments and dummies in nm: 1 mm, the most that we allow one rhigh to span.
/// A longer row would put a ring of hundreds of thousands of contacts around it, which the
/// sign-off cannot extract in CI time, so this bound and the segment size set the most segments.
pub const MAX_ROW: i64 = 1_000_000;

// Space between neighbouring segments, and the width of the Metal1 joints
const SEGMENT_GAP: i64 = SAL_BLOCK_SPACE;
const JOINT_WIDTH: i64 = 260;

/// A ladder of equal rhigh segments in series in one row, with a tap between each two
/// neighbours, a dummy segment at each end whose PLUS head is on the body, and a substrate
/// ring of `ring_width` nm around all of it as the body B.
///
/// The ports are PLUS (the first head of the first segment), the taps T1 to T(N-1) from the
/// PLUS end, MINUS (the last head of the last segment) and B. The constructors are the only
/// way to build one:
///
/// ```
/// use ibaprim::prim::ladder::LadderParams;
///
/// let params = LadderParams::from_sizes(500, 17_500, 16, 2, 1, 500).unwrap();
/// assert_eq!(params.name(), "ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u");
/// assert!(LadderParams::from_sizes(500, 17_500, 16, 2, 2, 500).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::device::RhighParams;
/// use ibaprim::prim::ladder::LadderParams;
///
/// let segment = RhighParams::new(500, 960, 0).unwrap();
/// let params = LadderParams { segment, segments: 0, ring_width: 500 };
/// ```
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct LadderParams {
    segment: RhighParams,
    segments: i64,
    ring_width: i64,
}

impl LadderParams {
    /// Checks a ladder of `segments` copies of `segment` with `taps` taps in a ring of
    /// `ring_width` nm.
    ///
    /// It refuses no segment, a row of segments and dummies longer than [`MAX_ROW`], a tap count
    /// other than one less than the segment count, and a ring width that the ring constructor
    /// refuses.
    pub fn new(segment: RhighParams, segments: i64, taps: i64, ring_width: i64) -> Result<Self, PrimError> {
        if segments < 1 {
            return Err(PrimError::Zero { what: "segment count" });
        }
        let length = row_length(&segment, segments);
        if length > MAX_ROW {
            return Err(PrimError::LadderRowLong { segments, length });
        }
        if taps != segments - 1 {
            return Err(PrimError::LadderTaps { segments, taps });
        }
        check_width(ring_width)?;
        Ok(LadderParams { segment, segments, ring_width })
    }

    /// Checks the segment of `width` by `length` nm with `bends` bends with the rhigh
    /// constructor first, and then the ladder.
    pub fn from_sizes(
        width: i64,
        length: i64,
        bends: i64,
        segments: i64,
        taps: i64,
        ring_width: i64,
    ) -> Result<Self, PrimError> {
        let segment = RhighParams::new(width, length, bends)?;
        LadderParams::new(segment, segments, taps, ring_width)
    }

    /// Most segments of `segment` whose row with its dummies fits [`MAX_ROW`], zero when not
    /// even one fits.
    pub fn most_segments(segment: &RhighParams) -> i64 {
        let pitch = row_length(segment, 1) - row_length(segment, 0);
        ((MAX_ROW - row_length(segment, 0)) / pitch).max(0)
    }

    /// The resistor of every segment and dummy.
    pub fn segment(&self) -> RhighParams {
        self.segment
    }

    /// Segments in series.
    pub fn segments(&self) -> i64 {
        self.segments
    }

    /// Taps, one at each joint.
    pub fn taps(&self) -> i64 {
        self.segments - 1
    }

    /// Width of each side of the ring in nm.
    pub fn ring_width(&self) -> i64 {
        self.ring_width
    }

    /// Port names: PLUS, the taps T1 onwards, MINUS and B.
    pub fn port_names(&self) -> Vec<String> {
        let mut names = vec!["PLUS".to_string()];
        names.extend((1..self.segments).map(|tap| format!("T{}", tap)));
        names.push("MINUS".to_string());
        names.push("B".to_string());
        names
    }

    /// Cell name such as ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u.
    pub fn name(&self) -> String {
        format!("ladder_{}_x{}_r{}", self.segment.name(), self.segments, size_token(self.ring_width))
    }
}

/// Length in nm of a row of `segments` copies of `segment` and the two dummies.
fn row_length(segment: &RhighParams, segments: i64) -> i64 {
    let core = rhigh_core(segment, "probe").cell;
    let width = core.bbox(&[&core]).expect("an rhigh core draws something").width();
    (segments + 2) * (width + SEGMENT_GAP) - SEGMENT_GAP
}

/// Draws the ladder: the segments and the dummies left to right at the least SalBlock space
/// (Sal.b), a Metal1 joint from each MINUS head to the next PLUS head, the ring around all of
/// it, and the dummies' PLUS heads tied down to the ring.
///
/// A joint whose MINUS head lies at the top, as in a segment of an even bend count, rises over
/// the segment, comes down in the gap to the next one and runs under it to its PLUS head.
pub fn ladder(params: &LadderParams) -> Result<CellViews, PrimError> {
    let name = params.name();
    let RhighCore { cell: core, plus, minus } = rhigh_core(&params.segment, &format!("{}_core", params.segment.name()));
    let extent = core.bbox(&[&core]).expect("an rhigh core draws something");
    let pitch = extent.width() + SEGMENT_GAP;
    let at = |index: i64| Point::new(index * pitch - extent.x0, 0);
    let last = params.segments + 1;
    let minus_on_top = minus.y0 > plus.y1;
    let (bottom, top) = (extent.y0 - JOINT_WIDTH, extent.y1 + JOINT_WIDTH);

    let mut drawing = Drawing::new();
    for index in 0..=last {
        drawing.place(&core, at(index));
    }

    // Ends and joints
    let plus_at = |index: i64| plus.translate(at(index));
    let minus_at = |index: i64| minus.translate(at(index));
    let down = |head: Rect| Rect::new(head.x0, bottom, head.x1, head.y0);
    drawing.ports.push(Port::on("PLUS", M1, vec![plus_at(1)], plus_at(1).centre()));
    for tap in 1..params.segments {
        let (from, to) = (minus_at(tap), plus_at(tap + 1));
        let mut metal = vec![from, to, down(to)];
        let rail = if minus_on_top {
            let gap = at(tap).x + extent.x1 + (SEGMENT_GAP - JOINT_WIDTH) / 2;
            metal.push(Rect::new(from.x0, from.y1, from.x1, top));
            metal.push(Rect::new(from.x0, extent.y1, gap + JOINT_WIDTH, top));
            metal.push(Rect::new(gap, bottom, gap + JOINT_WIDTH, top));
            Rect::new(gap, bottom, to.x1, extent.y0)
        } else {
            metal.push(down(from));
            Rect::new(from.x0, bottom, to.x1, extent.y0)
        };
        metal.push(rail);
        drawing.ports.push(Port::on(&format!("T{}", tap), M1, metal, rail.centre()));
    }
    drawing.ports.push(Port::on("MINUS", M1, vec![minus_at(params.segments)], minus_at(params.segments).centre()));

    // Ring, with the PLUS head of each dummy tied down to it. Its MINUS head stays open, because
    // Magic extracts a bent rhigh whose two heads are on one net with a length twice the real
    // one and a width that changes from run to run, often below zero, once the PCell pushes
    // its contacts out with an odd stripe count.
    let ring = RingParams::around(RingKind::Substrate, &drawing.flat(), params.ring_width)?;
    drawing.shapes.extend(ring.shapes());
    let mut body = ring.metal();
    for index in [0, last] {
        let head = plus_at(index);
        body.push(head);
        body.push(Rect::new(head.x0, ring.outer().y0, head.x1, head.y0));
        drawing.inner.push((M1, minus_at(index)));
    }
    let label = body[0].centre();
    drawing.ports.push(Port::on("B", M1, body, label));

    // Segments from the PLUS end, then the dummies with their open heads on DT1 and DT2
    let names = params.port_names();
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    let mut subckt = Subckt::new(&name, &names);
    let sizes = params.segment.instance_params();
    for segment in 1..=params.segments as usize {
        subckt.add(&format!("XR{}", segment), &[names[segment - 1], names[segment], "B"], "rhigh", &sizes);
    }
    for dummy in 1..=2 {
        subckt.add(&format!("XD{}", dummy), &["B", &format!("DT{}", dummy), "B"], "rhigh", &sizes);
    }
    Ok(drawing.finish(&name, subckt))
}

/// The widest segment of `length` nm with no bend of which one fits a ladder.
fn widest_single_segment(length: i64) -> i64 {
    let mut width = RHIGH_MAX_WIDTH;
    while LadderParams::from_sizes(width, length, 0, 1, 0, RING_MIN_WIDTH).is_err() {
        width -= GRID;
    }
    width
}

/// The two-segment common-mode sense ladder, one segment of the least rhigh in the narrowest
/// ring, the most segments of the least rhigh and the widest and longest single segment, both
/// in the widest ring.
pub fn catalogue() -> Vec<CellViews> {
    let least = RhighParams::new(RHIGH_MIN_WIDTH, RHIGH_MIN_LENGTH, 0).expect("the least rhigh is legal");
    let sizes = [
        (500, 17_500, 16, 2, 500),
        (RHIGH_MIN_WIDTH, RHIGH_MIN_LENGTH, 0, 1, RING_MIN_WIDTH),
        (RHIGH_MIN_WIDTH, RHIGH_MIN_LENGTH, 0, LadderParams::most_segments(&least), RING_MAX_WIDTH),
        (widest_single_segment(RHIGH_MAX_LENGTH), RHIGH_MAX_LENGTH, 0, 1, RING_MAX_WIDTH),
    ];
    sizes
        .iter()
        .map(|&(width, length, bends, segments, ring_width)| {
            let params = LadderParams::from_sizes(width, length, bends, segments, segments - 1, ring_width)
                .expect("catalogue ladder is legal");
            ladder(&params).expect("catalogue ladder is legal")
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::ParamError;

    fn least() -> RhighParams {
        RhighParams::new(RHIGH_MIN_WIDTH, RHIGH_MIN_LENGTH, 0).unwrap()
    }

    // Whether the rectangles form one piece, touching edges included.
    fn one_piece(rects: &[Rect]) -> bool {
        let touch = |a: &Rect, b: &Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
        let mut reached = vec![false; rects.len()];
        let mut queue = vec![0];
        reached[0] = true;
        while let Some(index) = queue.pop() {
            for other in 0..rects.len() {
                if !reached[other] && touch(&rects[index], &rects[other]) {
                    reached[other] = true;
                    queue.push(other);
                }
            }
        }
        reached.iter().all(|&found| found)
    }

    #[test]
    fn refuses_no_segment() {
        assert_eq!(LadderParams::new(least(), 0, -1, 500), Err(PrimError::Zero { what: "segment count" }));
        assert!(LadderParams::new(least(), 1, 0, 500).is_ok());
    }

    // By hand: the least rhigh's core is 0.9 um wide with its SalBlock, so segments lie at a
    // pitch of 1.32 um and a row of n segments and two dummies is (n + 2) 1.32 um - 0.42 um.
    #[test]
    fn refuses_a_row_longer_than_a_millimetre() {
        assert_eq!(row_length(&least(), 1), 3_540);
        let most = LadderParams::most_segments(&least());
        assert_eq!(most, 755);
        assert_eq!(row_length(&least(), most), 998_820);
        assert!(LadderParams::new(least(), most, most - 1, 500).is_ok());
        assert_eq!(
            LadderParams::new(least(), most + 1, most, 500),
            Err(PrimError::LadderRowLong { segments: 756, length: 1_000_140 })
        );
        let widest = widest_single_segment(RHIGH_MAX_LENGTH);
        assert!(LadderParams::from_sizes(widest, RHIGH_MAX_LENGTH, 0, 1, 0, 500).is_ok());
        assert!(matches!(
            LadderParams::from_sizes(widest + GRID, RHIGH_MAX_LENGTH, 0, 1, 0, 500),
            Err(PrimError::LadderRowLong { segments: 1, .. })
        ));
        let widest = RhighParams::new(RHIGH_MAX_WIDTH, RHIGH_MIN_LENGTH, 0).unwrap();
        assert_eq!(LadderParams::most_segments(&widest), 0);
    }

    #[test]
    fn refuses_a_tap_count_off_the_joints() {
        assert_eq!(LadderParams::new(least(), 2, 0, 500), Err(PrimError::LadderTaps { segments: 2, taps: 0 }));
        assert_eq!(LadderParams::new(least(), 2, 2, 500), Err(PrimError::LadderTaps { segments: 2, taps: 2 }));
        assert!(LadderParams::new(least(), 2, 1, 500).is_ok());
    }

    #[test]
    fn refuses_what_the_ring_refuses() {
        assert_eq!(LadderParams::new(least(), 2, 1, 295), Err(PrimError::RingNarrow { width: 295 }));
        assert!(LadderParams::new(least(), 2, 1, 300).is_ok());
        assert_eq!(LadderParams::new(least(), 2, 1, 1660), Err(PrimError::RingWide { width: 1660 }));
        assert!(LadderParams::new(least(), 2, 1, 1655).is_ok());
        assert_eq!(LadderParams::new(least(), 2, 1, 0), Err(PrimError::Zero { what: "ring width" }));
        assert_eq!(LadderParams::new(least(), 2, 1, 502), Err(PrimError::OffGrid { what: "ring width", value: 502 }));
    }

    #[test]
    fn refuses_what_the_rhigh_refuses() {
        assert_eq!(
            LadderParams::from_sizes(495, 960, 0, 2, 1, 500),
            Err(PrimError::Device(ParamError::RhighWidthBelowMin { width: 495 }))
        );
        assert_eq!(
            LadderParams::from_sizes(2_000, 1_470, 2, 2, 1, 500),
            Err(PrimError::Device(ParamError::RhighStripesOverlap {
                width: 2_000,
                length: 1_470,
                bends: 2,
                least: 1_475
            }))
        );
        assert!(LadderParams::from_sizes(2_000, 1_475, 2, 2, 1, 500).is_ok());
    }

    #[test]
    fn errors_name_their_reason() {
        assert_eq!(
            PrimError::LadderTaps { segments: 2, taps: 0 }.to_string(),
            "a ladder of 2 segments has 1 taps, one at each joint, and 0 were asked for"
        );
        assert_eq!(
            PrimError::LadderRowLong { segments: 756, length: 1_000_140 }.to_string(),
            "a ladder of 756 segments and its two dummies is 1000140 nm long, more than the 1000000 nm that we \
             allow a row"
        );
    }

    #[test]
    fn sense_ladder_by_hand() {
        let cell = ladder(&LadderParams::from_sizes(500, 17_500, 16, 2, 1, 500).unwrap()).unwrap();
        assert_eq!(cell.subckt().ports, ["PLUS", "T1", "MINUS", "B"]);
        let spice = cell.subckt().to_spice();
        assert!(spice.contains("\nXR1 PLUS T1 B rhigh w=0.5u l=17.5u b=16 ps=0.18u\n"), "{}", spice);
        assert!(spice.contains("\nXR2 T1 MINUS B rhigh w=0.5u l=17.5u b=16 ps=0.18u\n"), "{}", spice);
        assert!(spice.contains("\nXD1 B DT1 B rhigh w=0.5u l=17.5u b=16 ps=0.18u\n"), "{}", spice);
        assert!(spice.contains("\nXD2 B DT2 B rhigh w=0.5u l=17.5u b=16 ps=0.18u\n"), "{}", spice);
        assert_eq!(cell.obstructions().len(), 2);
        assert_eq!(cell.top().placements.len(), 4);
    }

    // Joints of both kinds and the dummies' ties are each one piece of Metal1, and no two nets,
    // the open dummy heads included, touch.
    #[test]
    fn every_net_is_one_piece_and_no_two_touch() {
        for bends in [0, 1, 2, 3] {
            let cell = ladder(&LadderParams::from_sizes(500, 2_000, bends, 3, 2, 500).unwrap()).unwrap();
            let mut nets: Vec<(String, Vec<Rect>)> = cell
                .ports()
                .iter()
                .map(|port| (port.name.clone(), port.shapes.iter().map(|(_, rect)| *rect).collect()))
                .collect();
            for (index, (_, rect)) in cell.obstructions().iter().enumerate() {
                nets.push((format!("DT{}", index + 1), vec![*rect]));
            }
            for (name, rects) in &nets {
                assert!(one_piece(rects), "{} of {} is in pieces", name, cell.name());
            }
            for (index, (a, first)) in nets.iter().enumerate() {
                for (b, second) in &nets[index + 1..] {
                    let apart = first
                        .iter()
                        .all(|p| second.iter().all(|q| p.x1 < q.x0 || q.x1 < p.x0 || p.y1 < q.y0 || q.y1 < p.y0));
                    assert!(apart, "{} and {} of {} touch", a, b, cell.name());
                }
            }
        }
    }

    // The literal of the compile_fail example builds inside this module, so outside the crate
    // it fails only on the private fields.
    #[test]
    fn doc_literal_names_the_real_fields() {
        let params = LadderParams { segment: least(), segments: 0, ring_width: 500 };
        assert!(LadderParams::new(params.segment(), params.segments(), params.taps(), params.ring_width()).is_err());
    }

    #[test]
    fn catalogue_holds_the_sense_ladder_and_the_extremes() {
        let names: Vec<String> = catalogue().iter().map(|cell| cell.name().to_string()).collect();
        assert_eq!(
            names,
            [
                "ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u",
                "ladder_rhigh_w0p5u_l0p96u_b0_x1_r0p3u",
                "ladder_rhigh_w0p5u_l0p96u_b0_x755_r1p655u",
                "ladder_rhigh_w332p65u_l1000u_b0_x1_r1p655u",
            ]
        );
    }
}
