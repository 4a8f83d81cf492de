//! The transmission-gate chopper switch: four TGs that pass or cross a differential pair, each
//! with a half-size dummy TG on its output side.

use std::collections::BTreeMap;

use crate::device::row::metal3_line;
use crate::device::{mos_parts, size_token, MosKind, MosParams, MosParts};
use crate::geom::{Point, Rect, GRID};
use crate::layout::{Cell, Port};
use crate::netlist::Subckt;
use crate::prim::ring::{check_width, RingKind, RingParams, RING_MAX_WIDTH, RING_MIN_WIDTH};
use crate::prim::{Drawing, PrimError};
use crate::tech::*;
use crate::views::CellViews;

/// Least finger width of a main device in nm, twice the least finger of its dummy.
pub const MIN_MAIN_WIDTH: i64 = 2 * MIN_FINGER_WIDTH;

/// Step of the main finger width in nm, so that the dummy's half width stays on the grid.
pub const MAIN_WIDTH_STEP: i64 = 2 * GRID;

/// Most fingers of a main device. The largest switch then passes LVS in the sign-off in about a
/// minute, where Magic was still extracting one of 100 fingers of 10/10 µm after 14 minutes, and
/// a chopper switch has no use for more.
pub const MAX_SWITCH_FINGERS: i64 = 20;

/// Ports of every chopper cell, in the order of the subcircuit.
pub const PORTS: [&str; 10] = ["INP", "INN", "OUTP", "OUTN", "PH1", "PH1B", "PH2", "PH2B", "VDD", "VSS"];

// Input, output, phase and its complement of each TG
const SWITCHES: [(&str, &str, &str, &str); 4] = [
    ("INP", "OUTP", "PH1", "PH1B"),
    ("INN", "OUTN", "PH1", "PH1B"),
    ("INP", "OUTN", "PH2", "PH2B"),
    ("INN", "OUTP", "PH2", "PH2B"),
];

// Metal2 tracks over each row (outputs and gates) and under it (inputs), from the row outwards
const TRACKS_ABOVE: [&str; 6] = ["OUTP", "OUTN", "PH1", "PH1B", "PH2", "PH2B"];
const TRACKS_BELOW: [&str; 2] = ["INP", "INN"];

// Nets that rise on Metal3 between the two rows, left to right
const RISERS: [&str; 8] = ["INP", "INN", "OUTP", "OUTN", "PH1", "PH1B", "PH2", "PH2B"];

// Distances in nm
const DEVICE_GAP: i64 = 1_000;
const TRACK_HEIGHT: i64 = 300;
const TRACK_PITCH: i64 = 550;
const TRACK_START: i64 = 400;
const JUMPER_WIDTH: i64 = VIA1_SIZE + 2 * METAL1_OVER_VIA1;
const RISER_START: i64 = 600;
const RISER_PITCH: i64 = 500;
const RING_GAP: i64 = 2_000;

/// Four transmission gates of an hv NMOS and an hv PMOS in parallel. On PH1 (PH1B low) INP
/// passes to OUTP and INN to OUTN, and on PH2 (PH2B low) INP crosses to OUTN and INN to OUTP.
///
/// Each TG has a dummy TG on its output side, with half the finger width, the same fingers and
/// length, source and drain on the output and the gates on the opposite phase, which takes up
/// the channel charge that the TG leaves there when it opens. The NMOS sit in a substrate ring
/// (VSS) and the PMOS in an n-well ring (VDD), each ring `ring_width` nm wide. The constructors
/// are the only way to build one:
///
/// ```
/// use ibaprim::prim::chopper::ChopperParams;
///
/// let params = ChopperParams::from_sizes((2_000, 450, 2), (2_000, 400, 4), 500).unwrap();
/// assert_eq!(params.name(), "chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u");
/// assert!(ChopperParams::from_sizes((590, 450, 1), (600, 400, 1), 500).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::device::{MosKind, MosParams};
/// use ibaprim::prim::chopper::ChopperParams;
///
/// let nmos = MosParams::new(MosKind::HvNmos, 590, 450, 1).unwrap();
/// let pmos = MosParams::new(MosKind::HvPmos, 590, 400, 1).unwrap();
/// let params = ChopperParams { nmos, pmos, ring_width: 500 };
/// ```
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ChopperParams {
    nmos: MosParams,
    pmos: MosParams,
    ring_width: i64,
}

impl ChopperParams {
    /// Checks the NMOS and PMOS of one TG and the ring width in nm.
    ///
    /// It refuses an NMOS that is no hv NMOS or a PMOS that is no hv PMOS, more than 20 fingers,
    /// a main finger width below 600 nm or off the 10 nm step (0.59 and 0.605 µm), whose half
    /// would be no legal dummy, and every ring width that the ring refuses.
    pub fn new(nmos: MosParams, pmos: MosParams, ring_width: i64) -> Result<Self, PrimError> {
        for (role, device, kind) in [("NMOS", nmos, MosKind::HvNmos), ("PMOS", pmos, MosKind::HvPmos)] {
            if device.kind() != kind {
                return Err(PrimError::SwitchKind { role, device: device.name() });
            }
            if device.fingers() > MAX_SWITCH_FINGERS {
                return Err(PrimError::SwitchFingers { device: device.name(), fingers: device.fingers() });
            }
            let width = device.finger_width();
            if width < MIN_MAIN_WIDTH || width % MAIN_WIDTH_STEP != 0 {
                return Err(PrimError::SwitchWidth { device: device.name(), width });
            }
            dummy_of(device)?;
        }
        check_width(ring_width)?;
        Ok(ChopperParams { nmos, pmos, ring_width })
    }

    /// Checks the NMOS and PMOS sizes (finger width, length, fingers) with the device
    /// constructor first.
    pub fn from_sizes(nmos: (i64, i64, i64), pmos: (i64, i64, i64), ring_width: i64) -> Result<Self, PrimError> {
        let nmos = MosParams::new(MosKind::HvNmos, nmos.0, nmos.1, nmos.2)?;
        let pmos = MosParams::new(MosKind::HvPmos, pmos.0, pmos.1, pmos.2)?;
        ChopperParams::new(nmos, pmos, ring_width)
    }

    /// The NMOS of each TG.
    pub fn nmos(&self) -> MosParams {
        self.nmos
    }

    /// The PMOS of each TG.
    pub fn pmos(&self) -> MosParams {
        self.pmos
    }

    /// Width of each ring side in nm.
    pub fn ring_width(&self) -> i64 {
        self.ring_width
    }

    /// The dummy NMOS and PMOS: half the finger width, the same length and fingers.
    pub fn dummies(&self) -> (MosParams, MosParams) {
        (dummy_of(self.nmos).expect("checked by new"), dummy_of(self.pmos).expect("checked by new"))
    }

    /// Cell name such as chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u.
    pub fn name(&self) -> String {
        format!("chop_{}_{}_r{}", self.nmos.name(), self.pmos.name(), size_token(self.ring_width))
    }
}

fn dummy_of(device: MosParams) -> Result<MosParams, PrimError> {
    Ok(MosParams::new(device.kind(), device.finger_width() / 2, device.length(), device.fingers())?)
}

/// Metal of each net, as the ports will carry it.
type Nets = BTreeMap<&'static str, Vec<(Metal, Rect)>>;

/// One device row with its tracks, in the row's own coordinates.
struct Row {
    cores: Vec<(Cell, Point)>,
    shapes: Vec<(Layer, Rect)>,
    nets: Nets,
    tracks: BTreeMap<&'static str, Rect>,
}

impl Row {
    /// Shapes that the ring must clear: everything but the Metal2 tracks, which cross it.
    fn content(&self) -> Vec<(Layer, Rect)> {
        let mut content = self.shapes.clone();
        for (core, at) in &self.cores {
            content.extend(core.flat_rects(&[core]).into_iter().map(|(layer, rect)| (layer, rect.translate(*at))));
        }
        for metal in self.nets.values() {
            content.extend(metal.iter().filter(|(metal, _)| *metal == M1).map(|(_, rect)| (METAL1, *rect)));
        }
        content
    }
}

/// Left and right end of a device with its gate bar and straps, thick oxide included.
fn extent(parts: &MosParts) -> (i64, i64) {
    let mut rects = parts.core.flat_rects(&[&parts.core]);
    rects.extend(parts.shapes.iter().copied());
    rects.extend(parts.ports.iter().flat_map(|port| port.shapes.iter().map(|(metal, rect)| (metal.drawing, *rect))));
    let x0 = rects.iter().map(|(_, rect)| rect.x0).min().unwrap();
    let x1 = rects.iter().map(|(_, rect)| rect.x1).max().unwrap();
    (x0, x1)
}

/// Metal1 from a terminal at x up or down to the centre of a track, with its Via1.
fn jumper(x: i64, from: i64, track_y: i64) -> (Rect, Rect) {
    let via = Rect::square(Point::new(x, track_y), VIA1_SIZE);
    let reach = VIA1_SIZE / 2 + METAL1_ENDCAP_VIA1;
    let (y0, y1) = if track_y > from { (from, track_y + reach) } else { (track_y - reach, from) };
    (Rect::new(x - JUMPER_WIDTH / 2, y0, x + JUMPER_WIDTH / 2, y1), via)
}

/// Draws one row of the four TGs' devices of one type, each main device followed by its dummy.
///
/// Every main drain and every dummy rises to the track of its output, every gate to the track
/// of its phase, and every main source falls to the track of its input. The dummy's drain and
/// source straps meet on Metal1 at its right end.
fn draw_row(main: MosParams, dummy: MosParams) -> Row {
    let nmos = main.kind() == MosKind::HvNmos;
    let mut row = Row { cores: Vec::new(), shapes: Vec::new(), nets: Nets::new(), tracks: BTreeMap::new() };
    let (main_parts, dummy_parts) = (mos_parts(&main), mos_parts(&dummy));
    let strap = |parts: &MosParts, name: &str| {
        parts.ports.iter().find(|port| port.name == name).unwrap().shapes.last().unwrap().1
    };
    let top = strap(&main_parts, "D").y1.max(strap(&dummy_parts, "D").y1);
    let bottom = strap(&main_parts, "S").y0.min(strap(&dummy_parts, "S").y0);
    let track_above = |net: &str| {
        let index = TRACKS_ABOVE.iter().position(|name| *name == net).unwrap() as i64;
        top + TRACK_START + index * TRACK_PITCH + TRACK_HEIGHT / 2
    };
    let track_below = |net: &str| {
        let index = TRACKS_BELOW.iter().position(|name| *name == net).unwrap() as i64;
        bottom - TRACK_START - index * TRACK_PITCH - TRACK_HEIGHT / 2
    };
    let mut vias: Vec<(&'static str, Rect)> = Vec::new();

    let mut x = 0;
    for &(input, output, phase, complement) in &SWITCHES {
        let (main_gate, dummy_gate) = if nmos { (phase, complement) } else { (complement, phase) };
        for (parts, gate, is_dummy) in [(&main_parts, main_gate, false), (&dummy_parts, dummy_gate, true)] {
            let (left, mut right) = extent(parts);
            let at = Point::new(x - left, 0);
            let moved = |rect: &Rect| rect.translate(at);
            row.cores.push((parts.core.clone(), at));
            row.shapes.extend(parts.shapes.iter().map(|(layer, rect)| (*layer, moved(rect))));
            let port = |name: &str| parts.ports.iter().find(|port| port.name == name).unwrap();
            let (drain, gate_port, source) = (port("D"), port("G"), port("S"));
            let drain_strap = drain.shapes.last().unwrap().1;
            let source_strap = source.shapes.last().unwrap().1;
            let pad = gate_port.shapes[0].1;

            // Gate and drain up to their tracks
            let (metal, via) = jumper(moved(&pad).centre().x, moved(&pad).y0, track_above(gate));
            row.nets.entry(gate).or_default().extend([(M1, moved(&pad)), (M1, metal)]);
            vias.push((gate, via));
            let drain_x = moved(&drain_strap).x0 + CONT_SIZE / 2;
            let (metal, via) = jumper(drain_x, moved(&drain_strap).y0, track_above(output));
            let outputs = row.nets.entry(output).or_default();
            outputs.extend(drain.shapes.iter().map(|(metal, rect)| (*metal, moved(rect))));
            outputs.push((M1, metal));
            vias.push((output, via));

            if is_dummy {
                // Source strap round the right end up to the drain strap
                let x0 = parts.activ_end - ACTIV_OVER_CONT + METAL1_SPACE;
                let x1 = x0 + JUMPER_WIDTH;
                let join = [
                    Rect::new(x0, source_strap.y0, x1, drain_strap.y1),
                    Rect::new(source_strap.x0, source_strap.y0, x1, source_strap.y1),
                    Rect::new(drain_strap.x0, drain_strap.y0, x1, drain_strap.y1),
                ];
                let outputs = row.nets.entry(output).or_default();
                outputs.extend(source.shapes.iter().map(|(metal, rect)| (*metal, moved(rect))));
                outputs.extend(join.iter().map(|rect| (M1, moved(rect))));
                right = right.max(x1);
            } else {
                let source_x = moved(&source_strap).x0 + CONT_SIZE / 2;
                let (metal, via) = jumper(source_x, moved(&source_strap).y1, track_below(input));
                let inputs = row.nets.entry(input).or_default();
                inputs.extend(source.shapes.iter().map(|(metal, rect)| (*metal, moved(rect))));
                inputs.push((M1, metal));
                vias.push((input, via));
            }
            x += right - left + DEVICE_GAP;
        }
    }

    // Tracks from the first via of each net to the row's right end, where the risers begin
    for (net, via) in &vias {
        let reach = METAL2_ENDCAP_VIA1;
        let y = via.centre().y;
        let track = row.tracks.entry(*net).or_insert(Rect::new(
            via.x0 - reach,
            y - TRACK_HEIGHT / 2,
            via.x1 + reach,
            y + TRACK_HEIGHT / 2,
        ));
        *track = track.union(&Rect::new(via.x0 - reach, y - TRACK_HEIGHT / 2, via.x1 + reach, y + TRACK_HEIGHT / 2));
        row.shapes.push((VIA1, *via));
    }
    row
}

/// Draws the chopper: the NMOS row in its substrate ring, the PMOS row in its n-well ring over
/// it, and one Metal3 riser per signal net on the right, which joins the tracks of both rows.
///
/// It fails only when a ring cannot hold its row within latch-up reach, which no accepted size
/// reaches, because each ring is at most about 20 µm high.
pub fn chopper(params: &ChopperParams) -> Result<CellViews, PrimError> {
    let name = params.name();
    let (nmos_dummy, pmos_dummy) = params.dummies();
    let lower_row = draw_row(params.nmos, nmos_dummy);
    let upper_row = draw_row(params.pmos, pmos_dummy);

    // Rings, the n-well ring above the substrate ring with its NWell clear of the p+ ring
    let lower = RingParams::around(RingKind::Substrate, &lower_row.content(), params.ring_width)?;
    let upper = RingParams::around(RingKind::NWell, &upper_row.content(), params.ring_width)?;
    let lift = lower.outer().y1 + RING_GAP + NWELL_OVER_NTIE - upper.outer().y0;
    let at = Point::new(0, lift);
    let upper = RingParams::holding(
        RingKind::NWell,
        upper.inner().translate(at),
        params.ring_width,
        &upper_row.content().iter().map(|(layer, rect)| (*layer, rect.translate(at))).collect::<Vec<_>>(),
    )?;

    let mut drawing = Drawing::new();
    let mut nets = Nets::new();
    let mut tracks: Vec<(&'static str, Rect)> = Vec::new();
    for (row, by) in [(&lower_row, Point::new(0, 0)), (&upper_row, at)] {
        for (core, place) in &row.cores {
            drawing.place(core, Point::new(place.x + by.x, place.y + by.y));
        }
        drawing.shapes.extend(row.shapes.iter().map(|(layer, rect)| (*layer, rect.translate(by))));
        for (net, metal) in &row.nets {
            nets.entry(net).or_default().extend(metal.iter().map(|(metal, rect)| (*metal, rect.translate(by))));
        }
        tracks.extend(row.tracks.iter().map(|(net, track)| (*net, track.translate(by))));
    }
    drawing.shapes.extend(lower.shapes());
    drawing.shapes.extend(upper.shapes());

    // Risers right of both rings, each track running out to its own
    let start = lower.outer().x1.max(upper.outer().x1) + RISER_START;
    let mut labels = BTreeMap::new();
    for (index, net) in RISERS.iter().enumerate() {
        let x = start + index as i64 * RISER_PITCH;
        let mine: Vec<Rect> = tracks.iter().filter(|(name, _)| name == net).map(|(_, track)| *track).collect();
        let mut low = i64::MAX;
        let mut high = i64::MIN;
        for track in &mine {
            let y = track.centre().y;
            let via = Rect::square(Point::new(x, y), VIA2_SIZE);
            drawing.shapes.push((VIA2, via));
            let metal = nets.entry(net).or_default();
            metal.push((M2, Rect::new(track.x0, track.y0, via.x1 + METAL2_ENDCAP_VIA1, track.y1)));
            low = low.min(y);
            high = high.max(y);
        }
        let riser = metal3_line(Point::new(x, low), Point::new(x, high));
        nets.entry(net).or_default().push((M3, riser));
        labels.insert(*net, riser.centre());
    }

    for net in RISERS {
        drawing.ports.push(Port { name: net.to_string(), metal: M3, shapes: nets[net].clone(), label: labels[net] });
    }
    let well = upper.metal();
    drawing.ports.push(Port::on("VDD", M1, well.clone(), well[1].centre()));
    let substrate = lower.metal();
    drawing.ports.push(Port::on("VSS", M1, substrate.clone(), substrate[0].centre()));

    let mut subckt = Subckt::new(&name, &PORTS);
    for (index, &(input, output, phase, complement)) in SWITCHES.iter().enumerate() {
        let number = index + 1;
        let (nmos, pmos) = (params.nmos, params.pmos);
        subckt.add(
            &format!("XN{}", number),
            &[output, phase, input, "VSS"],
            nmos.kind().model(),
            &nmos.instance_params(),
        );
        subckt.add(
            &format!("XP{}", number),
            &[output, complement, input, "VDD"],
            pmos.kind().model(),
            &pmos.instance_params(),
        );
        subckt.add(
            &format!("XDN{}", number),
            &[output, complement, output, "VSS"],
            nmos_dummy.kind().model(),
            &nmos_dummy.instance_params(),
        );
        subckt.add(
            &format!("XDP{}", number),
            &[output, phase, output, "VDD"],
            pmos_dummy.kind().model(),
            &pmos_dummy.instance_params(),
        );
    }
    Ok(drawing.finish(&name, subckt))
}

/// The input chopper of the plan, an output chopper, and the smallest and largest switch that
/// the constructor accepts.
///
/// The input chopper keeps its on-resistance under 2.5 kΩ at ss_hot over the input common-mode
/// range. The output chopper sits at the cascode sources, where a few kΩ cost nothing, so it
/// takes the least length and 1 and 2 µm until the sizing gives its size.
pub fn catalogue() -> Vec<CellViews> {
    let sizes = [
        ((2_000, HV_NMOS_MIN_LENGTH, 2), (2_000, HV_PMOS_MIN_LENGTH, 4), 500),
        ((1_000, HV_NMOS_MIN_LENGTH, 1), (2_000, HV_PMOS_MIN_LENGTH, 1), 500),
        ((MIN_MAIN_WIDTH, HV_NMOS_MIN_LENGTH, 1), (MIN_MAIN_WIDTH, HV_PMOS_MIN_LENGTH, 1), RING_MIN_WIDTH),
        (
            (MAX_FINGER_WIDTH, MAX_LENGTH, MAX_SWITCH_FINGERS),
            (MAX_FINGER_WIDTH, MAX_LENGTH, MAX_SWITCH_FINGERS),
            RING_MAX_WIDTH,
        ),
    ];
    sizes
        .into_iter()
        .map(|(nmos, pmos, ring_width)| {
            let params = ChopperParams::from_sizes(nmos, pmos, ring_width).expect("catalogue switch is legal");
            chopper(&params).expect("catalogue switch is legal")
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::ParamError;
    use crate::prim::gate_area;

    fn sizes(nmos_width: i64, pmos_width: i64) -> Result<ChopperParams, PrimError> {
        ChopperParams::from_sizes((nmos_width, 450, 1), (pmos_width, 400, 1), 500)
    }

    #[test]
    fn refuses_main_width_whose_dummy_is_illegal() {
        assert_eq!(sizes(590, 600), Err(PrimError::SwitchWidth { device: "hvn_w0p59u_l0p45u_ng1".into(), width: 590 }));
        assert_eq!(sizes(600, 590), Err(PrimError::SwitchWidth { device: "hvp_w0p59u_l0p4u_ng1".into(), width: 590 }));
        assert_eq!(
            sizes(605, 600),
            Err(PrimError::SwitchWidth { device: "hvn_w0p605u_l0p45u_ng1".into(), width: 605 })
        );
        assert_eq!(sizes(600, 605), Err(PrimError::SwitchWidth { device: "hvp_w0p605u_l0p4u_ng1".into(), width: 605 }));
        let least = sizes(600, 600).unwrap();
        let (nmos, pmos) = least.dummies();
        assert_eq!((nmos.finger_width(), pmos.finger_width()), (300, 300));
        assert!(sizes(610, 610).is_ok());
        assert_eq!(sizes(620, 10_000).unwrap().dummies().1.finger_width(), 5_000);
    }

    #[test]
    fn refuses_swapped_kinds_and_bad_rings() {
        let nmos = MosParams::new(MosKind::HvNmos, 2_000, 450, 2).unwrap();
        let pmos = MosParams::new(MosKind::HvPmos, 2_000, 400, 4).unwrap();
        assert_eq!(
            ChopperParams::new(pmos, pmos, 500),
            Err(PrimError::SwitchKind { role: "NMOS", device: pmos.name() })
        );
        assert_eq!(
            ChopperParams::new(nmos, nmos, 500),
            Err(PrimError::SwitchKind { role: "PMOS", device: nmos.name() })
        );
        assert_eq!(ChopperParams::new(nmos, pmos, RING_MIN_WIDTH - GRID), Err(PrimError::RingNarrow { width: 295 }));
        assert_eq!(ChopperParams::new(nmos, pmos, RING_MAX_WIDTH + GRID), Err(PrimError::RingWide { width: 1660 }));
        assert!(ChopperParams::new(nmos, pmos, RING_MIN_WIDTH).is_ok());
        assert!(ChopperParams::new(nmos, pmos, RING_MAX_WIDTH).is_ok());
    }

    #[test]
    fn refuses_more_than_twenty_fingers() {
        assert_eq!(
            ChopperParams::from_sizes((1_000, 450, 21), (1_000, 400, 20), 500),
            Err(PrimError::SwitchFingers { device: "hvn_w21u_l0p45u_ng21".into(), fingers: 21 })
        );
        assert_eq!(
            ChopperParams::from_sizes((1_000, 450, 20), (1_000, 400, 21), 500),
            Err(PrimError::SwitchFingers { device: "hvp_w21u_l0p4u_ng21".into(), fingers: 21 })
        );
        assert!(ChopperParams::from_sizes((1_000, 450, 20), (1_000, 400, 20), 500).is_ok());
    }

    #[test]
    fn passes_device_errors_through() {
        assert_eq!(
            ChopperParams::from_sizes((2_000, 445, 1), (2_000, 400, 1), 500),
            Err(PrimError::Device(ParamError::LengthBelowMin { model: "sg13_hv_nmos", length: 445, min: 450 }))
        );
        assert_eq!(
            ChopperParams::from_sizes((2_000, 450, 1), (2_000, 400, 101), 500),
            Err(PrimError::Device(ParamError::FingersAboveMax { fingers: 101 }))
        );
    }

    #[test]
    fn errors_name_the_dummy() {
        let text = sizes(590, 600).unwrap_err().to_string();
        assert_eq!(
            text,
            "main finger width 590 nm of hvn_w0p59u_l0p45u_ng1 gives a half-size dummy finger of 295 nm, \
             so it must be at least 600 nm and a multiple of 10 nm"
        );
    }

    // The literal of the compile_fail example builds inside this module, so outside the crate it
    // fails only on the private fields.
    #[test]
    fn doc_literal_names_the_real_fields() {
        let nmos = MosParams::new(MosKind::HvNmos, 590, 450, 1).unwrap();
        let pmos = MosParams::new(MosKind::HvPmos, 590, 400, 1).unwrap();
        let params = ChopperParams { nmos, pmos, ring_width: 500 };
        assert!(ChopperParams::new(params.nmos(), params.pmos(), params.ring_width()).is_err());
    }

    #[test]
    fn netlist_and_gate_area_by_hand() {
        let params = ChopperParams::from_sizes((2_000, 450, 2), (2_000, 400, 4), 500).unwrap();
        let cell = chopper(&params).unwrap();
        let spice = cell.subckt().to_spice();
        assert!(spice.contains("XN1 OUTP PH1 INP VSS sg13_hv_nmos w=4u l=0.45u ng=2"), "{}", spice);
        assert!(spice.contains("XP3 OUTN PH2B INP VDD sg13_hv_pmos w=8u l=0.4u ng=4"), "{}", spice);
        assert!(spice.contains("XDN4 OUTP PH2B OUTP VSS sg13_hv_nmos w=2u l=0.45u ng=2"), "{}", spice);
        assert!(spice.contains("XDP2 OUTN PH1 OUTN VDD sg13_hv_pmos w=4u l=0.4u ng=4"), "{}", spice);
        assert_eq!(spice.matches("sg13_hv_").count(), 16);

        // Four main NMOS and four main PMOS rows of 2 µm, eight dummy rows of 1 µm
        let mains = 4 * (2 * 2_000 * 450) + 4 * (4 * 2_000 * 400);
        assert_eq!(gate_area(&cell, 2_000), (8, mains));
        assert_eq!(gate_area(&cell, 1_000), (8, mains / 2));
    }

    #[test]
    fn every_signal_port_rises_on_metal3_between_the_rows() {
        let params = ChopperParams::from_sizes((1_000, 450, 1), (2_000, 400, 1), 500).unwrap();
        let cell = chopper(&params).unwrap();
        let names: Vec<&str> = cell.ports().iter().map(|port| port.name.as_str()).collect();
        assert_eq!(names, PORTS);
        for port in &cell.ports()[..8] {
            assert_eq!(port.metal, M3, "{}", port.name);
            let risers = port.shapes.iter().filter(|(metal, _)| *metal == M3).count();
            assert_eq!(risers, 1, "{}", port.name);
        }
    }

    #[test]
    fn catalogue_holds_both_choppers_and_the_extremes() {
        let names: Vec<String> = catalogue().iter().map(|cell| cell.name().to_string()).collect();
        assert_eq!(
            names,
            [
                "chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u",
                "chop_hvn_w1u_l0p45u_ng1_hvp_w2u_l0p4u_ng1_r0p5u",
                "chop_hvn_w0p6u_l0p45u_ng1_hvp_w0p6u_l0p4u_ng1_r0p3u",
                "chop_hvn_w200u_l10u_ng20_hvp_w200u_l10u_ng20_r1p655u",
            ]
        );
    }
}
