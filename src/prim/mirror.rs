//! The cascoded current mirror: a row of mirror devices under a row of their cascodes, each row
//! in its half of one guard ring.

use crate::device::row::{
    activ_row, bar_contact, column_metal, device_gate, dummy_gate, finger_positions, gate_bar, gate_pad, metal3_line,
    riser, row_implants, shifted, source_column, via1_pad, via_strap, Shapes, STRAP_HEIGHT,
};
use crate::device::{size_token, MosKind, MosParams};
use crate::geom::{grid_floor, Point, Rect};
use crate::layout::Port;
use crate::netlist::{microns, Subckt};
use crate::prim::pair::{check_dummies, MAX_DUMMIES};
use crate::prim::ring::{check_width, stacked, RingKind, RingParams, RING_MAX_WIDTH, RING_MIN_WIDTH};
use crate::prim::{spread, Drawing, PrimError};
use crate::tech::*;
use crate::views::CellViews;

/// Most output branches of one mirror. Each branch takes a Metal2 track over the mirror row, so
/// a bias network with more outputs uses a second cell.
pub const MAX_OUTPUTS: usize = 4;

/// How the mirror devices share their row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Arrangement {
    /// The units of every branch spread evenly along the row.
    Interdigitated,
    /// The units of every branch placed symmetrically about the row's centre, so that all
    /// branches share one centroid.
    CommonCentroid,
}

impl Arrangement {
    fn token(&self) -> &'static str {
        match self {
            Arrangement::Interdigitated => "id",
            Arrangement::CommonCentroid => "cc",
        }
    }
}

/// A cascoded current mirror of hv devices with an input branch and 1 to 4 output branches.
///
/// The input branch is the mirror device `mirror` under its cascode `cascode`. Output branch k
/// has `ratios[k - 1]` times the fingers of both, so it carries that multiple of the input
/// current. The mirror gates take IN, the drain of the input cascode, so the input branch is
/// diode-connected through its cascode and every mirror device sits at the same drain voltage.
/// The cascode gates take VCAS. Each unit of the mirror row is two fingers around a drain, laid
/// out as `arrangement` says, and the cascodes of each branch sit together in the row above,
/// a dummy finger between branches. Both rows have `dummies` fingers at each end, and one ring
/// of `ring_width` nm holds them with a shared side between the rows. The constructors are
/// the only way to build one:
///
/// ```
/// use ibaprim::device::MosKind;
/// use ibaprim::prim::mirror::{Arrangement, MirrorParams};
///
/// let params = MirrorParams::from_sizes(
///     MosKind::HvNmos, (1_000, 4_000, 4), (1_000, 1_000, 2), &[5, 5], Arrangement::CommonCentroid, 1, 500,
/// ).unwrap();
/// assert_eq!(params.name(), "mirror_hvn_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u");
/// assert!(MirrorParams::from_sizes(
///     MosKind::HvNmos, (1_000, 4_000, 2), (1_000, 1_000, 2), &[5, 5], Arrangement::CommonCentroid, 1, 500,
/// ).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::device::{MosKind, MosParams};
/// use ibaprim::prim::mirror::{Arrangement, MirrorParams};
///
/// let mirror = MosParams::new(MosKind::HvNmos, 1_000, 4_000, 4).unwrap();
/// let params = MirrorParams {
///     mirror, cascode: mirror, ratios: vec![0], arrangement: Arrangement::Interdigitated, dummies: 1, ring_width: 500,
/// };
/// ```
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MirrorParams {
    mirror: MosParams,
    cascode: MosParams,
    ratios: Vec<i64>,
    arrangement: Arrangement,
    dummies: i64,
    ring_width: i64,
}

impl MirrorParams {
    /// Checks the input branch's mirror device and cascode, the ratio of each output branch,
    /// the arrangement, the dummy fingers at each end of each row and the ring width in nm.
    ///
    /// It refuses a cascode of the other type, no output branch or more than 4, a ratio of
    /// zero, an odd finger count of either device, an output device that the device constructor
    /// refuses (more than 100 fingers), a common centroid with more than one branch of an odd
    /// unit count, fewer than 1 or more than 2 dummies, and every ring width that the ring refuses.
    pub fn new(
        mirror: MosParams,
        cascode: MosParams,
        ratios: &[i64],
        arrangement: Arrangement,
        dummies: i64,
        ring_width: i64,
    ) -> Result<Self, PrimError> {
        if mirror.kind() != cascode.kind() {
            return Err(PrimError::MixedKinds { mirror: mirror.name(), cascode: cascode.name() });
        }
        if ratios.is_empty() {
            return Err(PrimError::Zero { what: "output branch count" });
        }
        if ratios.len() > MAX_OUTPUTS {
            return Err(PrimError::BranchesAboveMax { branches: ratios.len() });
        }
        if let Some(branch) = ratios.iter().position(|&ratio| ratio < 1) {
            return Err(PrimError::RatioZero { branch: branch + 1, ratio: ratios[branch] });
        }
        for device in [mirror, cascode] {
            if device.fingers() % 2 != 0 {
                return Err(PrimError::OddFingers { fingers: device.fingers() });
            }
            for &ratio in ratios {
                scaled(device, ratio)?;
            }
        }
        let params = MirrorParams { mirror, cascode, ratios: ratios.to_vec(), arrangement, dummies, ring_width };
        if arrangement == Arrangement::CommonCentroid {
            let units = params.units();
            if units.iter().filter(|&&count| count % 2 == 1).count() > 1 {
                return Err(PrimError::CentroidPlace { units });
            }
        }
        check_dummies(dummies)?;
        check_width(ring_width)?;
        Ok(params)
    }

    /// Checks the mirror and cascode sizes (finger width, length, fingers) with the device
    /// constructor first.
    pub fn from_sizes(
        kind: MosKind,
        mirror: (i64, i64, i64),
        cascode: (i64, i64, i64),
        ratios: &[i64],
        arrangement: Arrangement,
        dummies: i64,
        ring_width: i64,
    ) -> Result<Self, PrimError> {
        let mirror = MosParams::new(kind, mirror.0, mirror.1, mirror.2)?;
        let cascode = MosParams::new(kind, cascode.0, cascode.1, cascode.2)?;
        MirrorParams::new(mirror, cascode, ratios, arrangement, dummies, ring_width)
    }

    /// The input branch's mirror device.
    pub fn mirror(&self) -> MosParams {
        self.mirror
    }

    /// The input branch's cascode.
    pub fn cascode(&self) -> MosParams {
        self.cascode
    }

    /// Ratio of each output branch to the input branch.
    pub fn ratios(&self) -> &[i64] {
        &self.ratios
    }

    /// How the mirror devices share their row.
    pub fn arrangement(&self) -> Arrangement {
        self.arrangement
    }

    /// Dummy fingers at each end of each row.
    pub fn dummies(&self) -> i64 {
        self.dummies
    }

    /// Width of each side of the ring in nm.
    pub fn ring_width(&self) -> i64 {
        self.ring_width
    }

    /// Port names: IN, OUT1 to OUTk, VCAS, S and B.
    pub fn port_names(&self) -> Vec<String> {
        let mut names = vec!["IN".to_string()];
        names.extend((1..=self.ratios.len()).map(|branch| format!("OUT{}", branch)));
        names.extend(["VCAS".to_string(), "S".to_string(), "B".to_string()]);
        names
    }

    /// Cell name such as mirror_hvn_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u, with the input
    /// branch's devices.
    pub fn name(&self) -> String {
        let ratios: Vec<String> = self.ratios.iter().map(|ratio| ratio.to_string()).collect();
        format!(
            "mirror_{}_cas_w{}_l{}_ng{}_n{}_{}_d{}_r{}",
            self.mirror.name(),
            size_token(self.cascode.total_width()),
            size_token(self.cascode.length()),
            self.cascode.fingers(),
            ratios.join("x"),
            self.arrangement.token(),
            self.dummies,
            size_token(self.ring_width)
        )
    }

    fn branches(&self) -> usize {
        self.ratios.len() + 1
    }

    /// Two-finger units of the mirror device of each branch, the input branch first.
    pub fn units(&self) -> Vec<i64> {
        let unit = self.mirror.fingers() / 2;
        std::iter::once(unit).chain(self.ratios.iter().map(|ratio| ratio * unit)).collect()
    }

    /// The branch of each unit of the mirror row, left to right, 0 for the input branch.
    pub fn pattern(&self) -> Vec<usize> {
        let units = self.units();
        match self.arrangement {
            Arrangement::Interdigitated => spread(&units),
            Arrangement::CommonCentroid => {
                let halves: Vec<i64> = units.iter().map(|count| count / 2).collect();
                let left = spread(&halves);
                let mut pattern = left.clone();
                pattern.extend(units.iter().position(|count| count % 2 == 1));
                pattern.extend(left.iter().rev());
                pattern
            }
        }
    }

    /// Every finger of the mirror row, left to right, dummies included.
    pub fn mirror_row(&self) -> Vec<Slot> {
        let mut row = vec![Slot::Dummy; self.dummies as usize];
        for branch in self.pattern() {
            row.extend([Slot::Device(branch), Slot::Device(branch)]);
        }
        row.extend(vec![Slot::Dummy; self.dummies as usize]);
        row
    }

    /// Every finger of the cascode row, left to right: the branches in order, a dummy finger
    /// between each two, and the end dummies.
    pub fn cascode_row(&self) -> Vec<Slot> {
        let mut row = vec![Slot::Dummy; self.dummies as usize];
        for branch in 0..=self.ratios.len() {
            if branch > 0 {
                row.push(Slot::Dummy);
            }
            let fingers = self.cascode.fingers() * if branch == 0 { 1 } else { self.ratios[branch - 1] };
            row.extend(vec![Slot::Device(branch); fingers as usize]);
        }
        row.extend(vec![Slot::Dummy; self.dummies as usize]);
        row
    }
}

fn scaled(device: MosParams, ratio: i64) -> Result<MosParams, PrimError> {
    Ok(MosParams::new(device.kind(), device.finger_width(), device.length(), device.fingers() * ratio)?)
}

/// A finger of a mirror or cascode row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    /// A finger of the device of a branch, 0 for the input branch.
    Device(usize),
    /// A dummy finger, its gate on B.
    Dummy,
}

/// The net of a diffusion column of a row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Column {
    Source(usize),
    Drain(usize),
    Body,
}

/// Nets of the columns of a row. Each unit of two fingers of a branch has its drain in the
/// middle. The end dummies' columns alternate between B and the outer source, because Magic
/// reads a dummy whose two diffusions are one net as a device with a missing terminal.
fn row_columns(row: &[Slot]) -> Vec<Column> {
    let mut columns = vec![Column::Body; row.len() + 1];
    let mut index = 0;
    while index < row.len() {
        match row[index] {
            Slot::Device(branch) => {
                columns[index] = Column::Source(branch);
                columns[index + 1] = Column::Drain(branch);
                columns[index + 2] = Column::Source(branch);
                index += 2;
            }
            Slot::Dummy => index += 1,
        }
    }
    let first = row.iter().position(|slot| *slot != Slot::Dummy).unwrap();
    let last = row.iter().rposition(|slot| *slot != Slot::Dummy).unwrap() + 1;
    for column in 0..first {
        if (first - column) % 2 == 0 {
            columns[column] = columns[first];
        }
    }
    for column in last + 1..columns.len() {
        if (column - last) % 2 == 0 {
            columns[column] = columns[last];
        }
    }
    columns
}

// Distances from the Activ row, in nm
const TRACK_HEIGHT: i64 = 300;
const TRACK_SPACE: i64 = 250;
const TRACK_START: i64 = 400;

/// One row of fingers with its gate bar, before its straps and ring.
struct Row {
    slots: Vec<Slot>,
    shapes: Vec<(Layer, Rect)>,
    columns: Vec<Column>,
    column_x: Vec<i64>,
    column_metal: Vec<Rect>,
    via_pads: Vec<(usize, Rect, Rect)>,
    pad: Rect,
    dummy_contacts: Vec<Rect>,
    width: i64,
}

impl Row {
    fn centre(&self, column: usize) -> i64 {
        self.column_x[column] + CONT_SIZE / 2
    }

    fn first(&self, wanted: Column) -> usize {
        self.columns.iter().position(|column| *column == wanted).unwrap()
    }

    fn where_net(&self, wanted: Column) -> Vec<usize> {
        (0..self.columns.len()).filter(|&column| self.columns[column] == wanted).collect()
    }

    /// Metal1 of the row that the ring must clear: the columns, the via pads and the gate pad.
    fn content(&self) -> Vec<(Layer, Rect)> {
        let mut content = self.shapes.clone();
        content.extend(self.column_metal.iter().map(|rect| (METAL1, *rect)));
        content.extend(self.via_pads.iter().map(|(_, pad, _)| (METAL1, *pad)));
        content.push((METAL1, self.pad));
        content
    }
}

/// Draws a row whose device fingers share one gate. The gate bar lies above the row when
/// `bar_above` holds and below it otherwise, contacted at `contact_x`, and the dummies are
/// contacted on the other side. Every source column gets a Via1 at the middle of the row.
fn draw_row(device: MosParams, row: &[Slot], bar_above: bool, contact_x: i64) -> Row {
    let (width, length) = (device.finger_width(), device.length());
    let columns = row_columns(row);
    let (column_x, polys, activ_end) = finger_positions(length, row.len());
    let (metal_bottom, metal_top) = column_metal(device.kind(), width);
    let (activ, mut shapes) = activ_row(&column_x, activ_end, width);

    // Gate bar over or under every device finger and the contact
    let devices: Vec<usize> = (0..row.len()).filter(|&index| row[index] != Slot::Dummy).collect();
    let x0 = polys[devices[0]].min(contact_x - POLY_OVER_CONT);
    let x1 = (polys[*devices.last().unwrap()] + length).max(contact_x + CONT_SIZE + POLY_OVER_CONT);
    let bar = gate_bar(x0, x1, width, bar_above);
    let contact = bar_contact(bar, contact_x);
    shapes.extend([(GATPOLY, bar), (CONT, contact)]);
    let pad = gate_pad(contact);

    // Fingers, the dummies contacted away from the bar
    let mut dummy_contacts = Vec::new();
    for (slot, &x) in row.iter().zip(&polys) {
        let gate = match slot {
            Slot::Device(_) => device_gate(x, length, width, bar),
            Slot::Dummy => {
                let (gate, contact) = dummy_gate(x, length, width, bar_above);
                dummy_contacts.push(contact);
                gate
            }
        };
        shapes.push((GATPOLY, gate));
    }
    shapes.extend(dummy_contacts.iter().map(|contact| (CONT, *contact)));

    // Column metal, with a Via1 in the middle of every source column
    let mut column_metal = Vec::new();
    let mut via_pads = Vec::new();
    for (index, (&x, column)) in column_x.iter().zip(&columns).enumerate() {
        if let Column::Source(_) = column {
            let (metal, via, pad) = source_column(device.kind(), width, x);
            column_metal.push(metal);
            via_pads.push((index, pad, via));
            shapes.push((VIA1, via));
        } else {
            column_metal.push(Rect::new(x, metal_bottom, x + CONT_SIZE, metal_top));
        }
    }

    // Thick oxide over the row and its bar, pSD over a PMOS row
    let implants = row_implants(device.kind(), &shapes, activ);
    shapes.extend(implants);

    Row { slots: row.to_vec(), shapes, columns, column_x, column_metal, via_pads, pad, dummy_contacts, width }
}

/// The mirror row and the cascode row, the cascode row still at its own origin.
struct Rows {
    mirror: Row,
    cascode: Row,
    /// Move in x that puts the cascode row on the mirror row's centre line
    offset: i64,
    /// Where IN comes down, over the input cascode's first drain
    in_x: i64,
}

/// Metal2 tracks of the branches over the mirror row, with the mirror drains joined to them.
struct Tracks {
    /// The x of each branch's riser, under the first source column of its cascodes
    riser_x: Vec<i64>,
    rects: Vec<Rect>,
    metal: Vec<(Metal, Rect)>,
    vias: Vec<(Layer, Rect)>,
}

/// Straps of the cascode row in its own coordinates.
struct CascodeStraps {
    /// Source columns and Metal2 straps, which no port carries
    inner: Vec<(Metal, Rect)>,
    sources: Vec<Rect>,
    /// Drain columns and the Metal1 strap of each branch
    drains: Vec<Vec<(Metal, Rect)>>,
    drain_straps: Vec<Rect>,
}

/// The two halves of the ring, and where the cascode row goes in the upper one.
struct Rings {
    lower: RingParams,
    upper: RingParams,
    at: Point,
}

/// Draws the mirror: the mirror row in the lower half of the ring and the cascode row in the
/// upper half.
///
/// The mirror drains rise on Metal1 to one Metal2 track per branch over the mirror row, and a
/// Metal3 riser takes each track up to the Metal2 source strap of its branch's cascodes. The
/// cascode drains meet on a Metal1 strap per branch over the cascode row, and IN comes down from
/// its strap on Metal3 to the mirror gate bar under the mirror row.
///
/// It fails only when a half of the ring cannot hold its row within latch-up reach, which no
/// accepted size reaches, because each row is at most 10 µm high.
pub fn mirror(params: &MirrorParams) -> Result<CellViews, PrimError> {
    let name = params.name();
    let rows = draw_rows(params);
    let (source, source_strap) = mirror_sources(&rows.mirror);
    let tracks = drain_tracks(&rows, params.branches());
    let straps = cascode_straps(&rows.cascode, params.branches());
    let rings = place_rings(params, &rows, &tracks, &straps)?;
    let up = |rect: &Rect| rect.translate(rings.at);

    // Both rows with their metal, the cascode row in the upper half
    let mut shapes = rows.mirror.shapes.clone();
    shapes.extend(tracks.vias.iter().copied());
    shapes.extend(shifted(&rows.cascode.shapes, rings.at));
    let mut inner = tracks.metal.clone();
    inner.extend(straps.inner.iter().map(|(metal, rect)| (*metal, up(rect))));

    let (metal, cuts) = track_risers(&tracks, &straps, rings.at);
    inner.extend(metal);
    shapes.extend(cuts);
    let (input, cuts) = input_riser(&rows, &straps, rings.at);
    shapes.extend(cuts);
    let (ring, body) = ring_and_ties(params, &rows, &rings);
    shapes.extend(ring);

    let mut drawing = Drawing::new();
    drawing.shapes = shapes;
    drawing.inner = inner;
    drawing.ports.push(Port {
        name: "IN".into(),
        metal: M1,
        shapes: input,
        label: up(&straps.drain_straps[0]).centre(),
    });
    for branch in 1..params.branches() {
        drawing.ports.push(Port {
            name: format!("OUT{}", branch),
            metal: M1,
            shapes: straps.drains[branch].iter().map(|(metal, rect)| (*metal, up(rect))).collect(),
            label: up(&straps.drain_straps[branch]).centre(),
        });
    }
    let pad = up(&rows.cascode.pad);
    drawing.ports.push(Port::on("VCAS", M1, vec![pad], pad.centre()));
    drawing.ports.push(Port { name: "S".into(), metal: M2, shapes: source, label: source_strap.centre() });
    drawing.ports.push(Port::on("B", M1, body, rings.lower.sides()[0].centre()));

    Ok(drawing.finish(&name, netlist(params, &name, &rows)?))
}

/// Draws both rows: the cascode row with its gate bar above, contacted over its first source
/// column, and the mirror row with its bar below, contacted where IN comes down.
fn draw_rows(params: &MirrorParams) -> Rows {
    let mirror_slots = params.mirror_row();
    let cascode_slots = params.cascode_row();
    let (cascode_x, _, cascode_end) = finger_positions(params.cascode.length(), cascode_slots.len());
    let first_device = cascode_slots.iter().position(|slot| *slot != Slot::Dummy).unwrap();
    let cascode = draw_row(params.cascode, &cascode_slots, true, cascode_x[first_device]);

    // Both rows share one centre line, and IN comes down at the input cascode's first drain
    let (_, _, mirror_end) = finger_positions(params.mirror.length(), mirror_slots.len());
    let offset = grid_floor(mirror_end - cascode_end, 2);
    let in_x = cascode.centre(cascode.first(Column::Drain(0))) + offset;
    let mirror = draw_row(params.mirror, &mirror_slots, false, in_x - CONT_SIZE / 2);
    Rows { mirror, cascode, offset, in_x }
}

/// The mirror sources on one Metal2 strap over the row, and the strap.
fn mirror_sources(mirror: &Row) -> (Vec<(Metal, Rect)>, Rect) {
    let mut source = Vec::new();
    for (index, pad, _) in &mirror.via_pads {
        source.push((M1, mirror.column_metal[*index]));
        source.push((M1, *pad));
    }
    let vias: Vec<Rect> = mirror.via_pads.iter().map(|(_, _, via)| *via).collect();
    let strap = via_strap(&vias);
    source.push((M2, strap));
    (source, strap)
}

/// The mirror drains of each branch on one Metal2 track, each track reaching the x of its riser.
fn drain_tracks(rows: &Rows, branches: usize) -> Tracks {
    let (mirror, cascode) = (&rows.mirror, &rows.cascode);
    let riser_x: Vec<i64> =
        (0..branches).map(|branch| cascode.centre(cascode.first(Column::Source(branch))) + rows.offset).collect();
    let mut rects = Vec::new();
    let mut metal = Vec::new();
    let mut vias = Vec::new();
    for (branch, &x) in riser_x.iter().enumerate() {
        let y0 = mirror.width + TRACK_START + branch as i64 * (TRACK_HEIGHT + TRACK_SPACE);
        let centre_y = y0 + TRACK_HEIGHT / 2;
        let mut x0 = x - VIA2_SIZE / 2 - METAL2_ENDCAP_VIA1;
        let mut x1 = x + VIA2_SIZE / 2 + METAL2_ENDCAP_VIA1;
        for column in mirror.where_net(Column::Drain(branch)) {
            let drain = mirror.column_metal[column];
            let top = centre_y + VIA1_SIZE / 2 + METAL1_ENDCAP_VIA1;
            metal.push((M1, Rect::new(drain.x0, drain.y0, drain.x1, top)));
            let via = Rect::square(Point::new(mirror.centre(column), centre_y), VIA1_SIZE);
            vias.push((VIA1, via));
            metal.push((M1, via1_pad(via)));
            x0 = x0.min(via.x0 - METAL2_ENDCAP_VIA1);
            x1 = x1.max(via.x1 + METAL2_ENDCAP_VIA1);
        }
        let track = Rect::new(x0, y0, x1, y0 + TRACK_HEIGHT);
        metal.push((M2, track));
        rects.push(track);
    }
    Tracks { riser_x, rects, metal, vias }
}

/// The cascode sources on a Metal2 strap per branch over the row, and the drains on a Metal1
/// strap per branch over the gate bar.
fn cascode_straps(cascode: &Row, branches: usize) -> CascodeStraps {
    let mut straps =
        CascodeStraps { inner: Vec::new(), sources: Vec::new(), drains: Vec::new(), drain_straps: Vec::new() };
    let strap_y0 = cascode.pad.y1 + METAL1_SPACE;
    for branch in 0..branches {
        let sources: Vec<&(usize, Rect, Rect)> =
            cascode.via_pads.iter().filter(|(index, _, _)| cascode.columns[*index] == Column::Source(branch)).collect();
        for (index, pad, _) in &sources {
            straps.inner.push((M1, cascode.column_metal[*index]));
            straps.inner.push((M1, *pad));
        }
        let vias: Vec<Rect> = sources.iter().map(|(_, _, via)| *via).collect();
        let strap = via_strap(&vias);
        straps.inner.push((M2, strap));
        straps.sources.push(strap);

        let mut drain = Vec::new();
        let columns = cascode.where_net(Column::Drain(branch));
        for &column in &columns {
            let metal = cascode.column_metal[column];
            drain.push((M1, Rect::new(metal.x0, metal.y0, metal.x1, strap_y0 + STRAP_HEIGHT)));
        }
        // The strap reaches past its end columns far enough for the endcap of a Via1 on them
        let reach = (VIA1_SIZE - CONT_SIZE) / 2 + METAL1_ENDCAP_VIA1;
        let strap = Rect::new(
            cascode.column_x[columns[0]] - reach,
            strap_y0,
            cascode.column_x[*columns.last().unwrap()] + CONT_SIZE + reach,
            strap_y0 + STRAP_HEIGHT,
        );
        drain.push((M1, strap));
        straps.drains.push(drain);
        straps.drain_straps.push(strap);
    }
    straps
}

/// The Metal1 among some metal, as the ring must clear it.
fn metal1(metal: &[(Metal, Rect)]) -> Vec<(Layer, Rect)> {
    metal.iter().filter(|(on, _)| *on == M1).map(|(_, rect)| (METAL1, *rect)).collect()
}

/// The two halves of the ring, each around its row and both as wide as the wider one needs,
/// the cascode half on the mirror half's top side.
fn place_rings(
    params: &MirrorParams,
    rows: &Rows,
    tracks: &Tracks,
    straps: &CascodeStraps,
) -> Result<Rings, PrimError> {
    let kind = RingKind::for_mos(params.mirror.kind());
    let mut mirror_content = rows.mirror.content();
    mirror_content.extend(metal1(&tracks.metal));
    let mut cascode_content = rows.cascode.content();
    cascode_content.extend(metal1(&straps.inner));
    for metal in &straps.drains {
        cascode_content.extend(metal1(metal));
    }
    let beside = Point::new(rows.offset, 0);
    let lower = RingParams::around(kind, &mirror_content, params.ring_width)?;
    let upper = RingParams::around(kind, &shifted(&cascode_content, beside), params.ring_width)?;
    let lift = lower.inner().y1 + params.ring_width - upper.inner().y0;
    let (x0, x1) = (lower.inner().x0.min(upper.inner().x0), lower.inner().x1.max(upper.inner().x1));
    let at = Point::new(rows.offset, lift);
    let lower = RingParams::holding(
        kind,
        Rect::new(x0, lower.inner().y0, x1, lower.inner().y1),
        params.ring_width,
        &mirror_content,
    )?;
    let upper = RingParams::holding(
        kind,
        Rect::new(x0, upper.inner().y0 + lift, x1, upper.inner().y1 + lift),
        params.ring_width,
        &shifted(&cascode_content, at),
    )?;
    Ok(Rings { lower, upper, at })
}

/// Metal3 and Via2 from the track of each branch up to its cascode source strap, the cascode
/// row at `at`.
fn track_risers(tracks: &Tracks, straps: &CascodeStraps, at: Point) -> (Shapes<Metal>, Shapes<Layer>) {
    let mut cuts = Vec::new();
    let mut metal = Vec::new();
    for ((&x, track), strap) in tracks.riser_x.iter().zip(&tracks.rects).zip(&straps.sources) {
        let low = Point::new(x, track.centre().y);
        let high = Point::new(x, strap.translate(at).centre().y);
        cuts.push((VIA2, Rect::square(low, VIA2_SIZE)));
        cuts.push((VIA2, Rect::square(high, VIA2_SIZE)));
        metal.push((M3, metal3_line(low, high)));
    }
    (metal, cuts)
}

/// The metal of IN, from its drain strap down to the mirror gate pad, and the cuts of its riser.
fn input_riser(rows: &Rows, straps: &CascodeStraps, at: Point) -> (Shapes<Metal>, Shapes<Layer>) {
    let up = |rect: &Rect| rect.translate(at);
    let mut input: Vec<(Metal, Rect)> = straps.drains[0].iter().map(|(metal, rect)| (*metal, up(rect))).collect();
    let top = Point::new(rows.in_x, up(&straps.drain_straps[0]).centre().y);
    let (metal, cuts) = riser(rows.mirror.pad.centre(), top);
    input.extend(metal);
    input.push((M1, rows.mirror.pad));
    (input, cuts)
}

/// The ring with its shared side drawn once, and the body metal: the ring and the ties of the
/// dummy gates and the body columns of both rows to the shared side.
fn ring_and_ties(params: &MirrorParams, rows: &Rows, rings: &Rings) -> (Vec<(Layer, Rect)>, Vec<Rect>) {
    let (lower, upper) = (&rings.lower, &rings.upper);
    let up = |rect: &Rect| rect.translate(rings.at);
    let (shapes, mut body) = stacked(lower, upper);

    // Ties to the shared side
    let (mirror, cascode) = (&rows.mirror, &rows.cascode);
    let middle = lower.inner().y1 + params.ring_width;
    for contact in &mirror.dummy_contacts {
        body.push(Rect::new(contact.x0, contact.y0 - METAL1_ENDCAP, contact.x1, middle));
    }
    for column in mirror.where_net(Column::Body) {
        let metal = mirror.column_metal[column];
        body.push(Rect::new(metal.x0, metal.y0, metal.x1, middle));
    }
    let middle = lower.inner().y1;
    for contact in &cascode.dummy_contacts {
        let contact = up(contact);
        body.push(Rect::new(contact.x0, middle, contact.x1, contact.y1 + METAL1_ENDCAP));
    }
    for column in cascode.where_net(Column::Body) {
        let metal = up(&cascode.column_metal[column]);
        body.push(Rect::new(metal.x0, middle, metal.x1, metal.y1));
    }
    (shapes, body)
}

/// The subcircuit: a mirror device and a cascode for each branch, joined at node Nk, and every
/// dummy finger of both rows with its gate on B.
fn netlist(params: &MirrorParams, name: &str, rows: &Rows) -> Result<Subckt, PrimError> {
    let names = params.port_names();
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    let mut subckt = Subckt::new(name, &names);
    let model = params.mirror.kind().model();
    for (branch, output) in names.iter().take(params.branches()).enumerate() {
        let ratio = if branch == 0 { 1 } else { params.ratios[branch - 1] };
        let node = format!("N{}", branch);
        let mirror_device = scaled(params.mirror, ratio)?;
        let cascode_device = scaled(params.cascode, ratio)?;
        subckt.add(&format!("XM{}", branch), &[&node, "IN", "S", "B"], model, &mirror_device.instance_params());
        subckt.add(&format!("XC{}", branch), &[output, "VCAS", &node, "B"], model, &cascode_device.instance_params());
    }
    let net = |row: usize, column: Column| -> String {
        match (row, column) {
            (_, Column::Body) => "B".to_string(),
            (0, Column::Source(_)) => "S".to_string(),
            (0, Column::Drain(branch)) | (_, Column::Source(branch)) => format!("N{}", branch),
            (_, Column::Drain(branch)) => names[branch].to_string(),
        }
    };
    let mut number = 1;
    for (row, (drawn, device)) in
        [(&rows.mirror, params.mirror), (&rows.cascode, params.cascode)].into_iter().enumerate()
    {
        let dummy = [("w", microns(device.finger_width())), ("l", microns(device.length())), ("ng", "1".to_string())];
        for (index, slot) in drawn.slots.iter().enumerate() {
            if *slot != Slot::Dummy {
                continue;
            }
            let (left, right) = (net(row, drawn.columns[index]), net(row, drawn.columns[index + 1]));
            subckt.add(&format!("XD{}", number), &[&left, "B", &right, "B"], model, &dummy);
            number += 1;
        }
    }
    Ok(subckt)
}

/// The plan's bias mirrors, 100 nA in and 500 nA out on each of two branches, in both types,
/// and the smallest and largest mirror that the constructor accepts for each type.
pub fn catalogue() -> Vec<CellViews> {
    let mut sizes = Vec::new();
    for kind in [MosKind::HvNmos, MosKind::HvPmos] {
        sizes.push((kind, (1_000, 4_000, 4), (1_000, 1_000, 2), vec![5, 5], Arrangement::CommonCentroid, 1, 500));
    }
    for kind in [MosKind::HvNmos, MosKind::HvPmos] {
        let least = (MIN_FINGER_WIDTH, kind.min_length(), 2);
        sizes.push((kind, least, least, vec![1], Arrangement::Interdigitated, 1, RING_MIN_WIDTH));
        let most = (MAX_FINGER_WIDTH, MAX_LENGTH, MAX_FINGERS);
        sizes.push((kind, most, most, vec![1; MAX_OUTPUTS], Arrangement::CommonCentroid, MAX_DUMMIES, RING_MAX_WIDTH));
    }
    sizes
        .into_iter()
        .map(|(kind, mirror_size, cascode_size, ratios, arrangement, dummies, ring_width)| {
            let params =
                MirrorParams::from_sizes(kind, mirror_size, cascode_size, &ratios, arrangement, dummies, ring_width)
                    .expect("catalogue mirror is legal");
            mirror(&params).expect("catalogue mirror is legal")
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

    fn plan(ratios: &[i64], arrangement: Arrangement, fingers: i64) -> Result<MirrorParams, PrimError> {
        MirrorParams::new(nmos(1000, 4000, fingers), nmos(1000, 1000, 2), ratios, arrangement, 1, 500)
    }

    #[test]
    fn common_centroid_rows_are_symmetric() {
        let params = plan(&[5, 5], Arrangement::CommonCentroid, 4).unwrap();
        let pattern = params.pattern();
        assert_eq!(pattern.len(), 22);
        let reversed: Vec<usize> = pattern.iter().rev().copied().collect();
        assert_eq!(pattern, reversed);
        for (branch, count) in [(0, 2), (1, 10), (2, 10)] {
            assert_eq!(pattern.iter().filter(|&&unit| unit == branch).count(), count);
        }
        // One odd branch takes the centre
        let params = plan(&[2], Arrangement::CommonCentroid, 2).unwrap();
        assert_eq!(params.pattern(), vec![1, 0, 1]);
    }

    #[test]
    fn interdigitated_rows_spread_each_branch() {
        assert_eq!(spread(&[1, 1]), vec![0, 1]);
        assert_eq!(spread(&[1, 3]), vec![1, 0, 1, 1]);
        assert_eq!(spread(&[3, 1]), vec![0, 1, 0, 0]);
        assert_eq!(spread(&[2, 2, 2]), vec![0, 1, 2, 0, 1, 2]);
        let params = plan(&[5, 5], Arrangement::Interdigitated, 2).unwrap();
        assert_eq!(params.units(), vec![1, 5, 5]);
    }

    #[test]
    fn cascode_row_holds_each_branch_together() {
        let params = plan(&[2, 1], Arrangement::Interdigitated, 2).unwrap();
        let row: String = params
            .cascode_row()
            .iter()
            .map(|slot| match slot {
                Slot::Device(branch) => char::from(b'0' + *branch as u8),
                Slot::Dummy => 'd',
            })
            .collect();
        assert_eq!(row, "d00d1111d22d");
    }

    #[test]
    fn refuses_what_cannot_be_placed() {
        assert_eq!(
            plan(&[5, 5], Arrangement::CommonCentroid, 2),
            Err(PrimError::CentroidPlace { units: vec![1, 5, 5] })
        );
        assert!(plan(&[5, 5], Arrangement::Interdigitated, 2).is_ok());
        assert!(plan(&[5, 5], Arrangement::CommonCentroid, 4).is_ok());
        assert_eq!(plan(&[], Arrangement::Interdigitated, 2), Err(PrimError::Zero { what: "output branch count" }));
        assert_eq!(plan(&[1; 5], Arrangement::Interdigitated, 2), Err(PrimError::BranchesAboveMax { branches: 5 }));
        assert!(plan(&[1; 4], Arrangement::Interdigitated, 2).is_ok());
        assert_eq!(plan(&[2, 0], Arrangement::Interdigitated, 2), Err(PrimError::RatioZero { branch: 2, ratio: 0 }));
        assert_eq!(plan(&[-1], Arrangement::Interdigitated, 2), Err(PrimError::RatioZero { branch: 1, ratio: -1 }));
        assert_eq!(plan(&[1], Arrangement::Interdigitated, 3), Err(PrimError::OddFingers { fingers: 3 }));
        assert_eq!(
            MirrorParams::new(nmos(1000, 4000, 2), nmos(1000, 1000, 3), &[1], Arrangement::Interdigitated, 1, 500),
            Err(PrimError::OddFingers { fingers: 3 })
        );
        // An output of 52 * 2 fingers is more than the device takes; 50 * 2 is the most
        assert_eq!(
            plan(&[2], Arrangement::Interdigitated, 52),
            Err(PrimError::Device(ParamError::FingersAboveMax { fingers: 104 }))
        );
        assert!(plan(&[2], Arrangement::Interdigitated, 50).is_ok());
        assert!(plan(&[50], Arrangement::Interdigitated, 2).is_ok());
    }

    #[test]
    fn refuses_mixed_types_dummies_rings_and_devices() {
        let pmos = MosParams::new(MosKind::HvPmos, 1000, 1000, 2).unwrap();
        let mixed = MirrorParams::new(nmos(1000, 4000, 2), pmos, &[1], Arrangement::Interdigitated, 1, 500);
        assert!(matches!(mixed, Err(PrimError::MixedKinds { .. })));
        let mixed = MirrorParams::new(pmos, nmos(1000, 4000, 2), &[1], Arrangement::Interdigitated, 1, 500);
        assert!(matches!(mixed, Err(PrimError::MixedKinds { .. })));
        let with = |dummies, ring_width| {
            MirrorParams::new(
                nmos(1000, 4000, 2),
                nmos(1000, 1000, 2),
                &[1],
                Arrangement::Interdigitated,
                dummies,
                ring_width,
            )
        };
        assert_eq!(with(0, 500), Err(PrimError::NoDummies));
        assert_eq!(with(3, 500), Err(PrimError::DummiesAboveMax { dummies: 3 }));
        assert!(with(MAX_DUMMIES, 500).is_ok());
        assert_eq!(with(1, 295), Err(PrimError::RingNarrow { width: 295 }));
        assert_eq!(with(1, 1660), Err(PrimError::RingWide { width: 1660 }));
        let sizes = |mirror, cascode| {
            MirrorParams::from_sizes(MosKind::HvNmos, mirror, cascode, &[1], Arrangement::Interdigitated, 1, 500)
        };
        assert_eq!(
            sizes((290, 1000, 2), (1000, 1000, 2)),
            Err(PrimError::Device(ParamError::FingerWidthBelowMin { width: 290 }))
        );
        assert_eq!(
            sizes((1000, 1000, 2), (1000, 445, 2)),
            Err(PrimError::Device(ParamError::LengthBelowMin { model: "sg13_hv_nmos", length: 445, min: 450 }))
        );
        assert_eq!(
            sizes((1000, 10_005, 2), (1000, 1000, 2)),
            Err(PrimError::Device(ParamError::LengthAboveMax { length: 10_005 }))
        );
        assert!(sizes((300, 450, 2), (300, 450, 2)).is_ok());
        assert!(sizes((10_000, 10_000, 100), (10_000, 10_000, 100)).is_ok());
    }

    // The literal of the compile_fail example builds inside this module, so outside the crate
    // it fails only on the private fields.
    #[test]
    fn doc_literal_names_the_real_fields() {
        let mirror = nmos(1000, 4000, 4);
        let params = MirrorParams {
            mirror,
            cascode: mirror,
            ratios: vec![0],
            arrangement: Arrangement::Interdigitated,
            dummies: 1,
            ring_width: 500,
        };
        assert!(MirrorParams::new(
            params.mirror(),
            params.cascode(),
            params.ratios(),
            params.arrangement(),
            params.dummies(),
            params.ring_width()
        )
        .is_err());
    }

    // The plan's mirror drawn by hand: 44 mirror fingers of 1 um by 4 um and 2 end dummies, then
    // 22 cascode fingers of 1 um by 1 um with 2 end dummies and 2 between the branches, so
    // 46 * 4 + 26 * 1 = 210 um2 of gate.
    #[test]
    fn gate_area_and_netlist_by_hand() {
        let params = plan(&[5, 5], Arrangement::CommonCentroid, 4).unwrap();
        let cell = mirror(&params).unwrap();
        assert_eq!(crate::prim::gate_area(&cell, 1000), (2, 210_000_000));
        let spice = cell.subckt().to_spice();
        for line in [
            "XM0 N0 IN S B sg13_hv_nmos w=4u l=4u ng=4\n",
            "XC0 IN VCAS N0 B sg13_hv_nmos w=2u l=1u ng=2\n",
            "XM1 N1 IN S B sg13_hv_nmos w=20u l=4u ng=20\n",
            "XC2 OUT2 VCAS N2 B sg13_hv_nmos w=10u l=1u ng=10\n",
        ] {
            assert!(spice.contains(line), "{} missing from\n{}", line, spice);
        }
        assert_eq!(cell.subckt().ports, ["IN", "OUT1", "OUT2", "VCAS", "S", "B"]);
        assert_eq!(cell.subckt().instances.iter().filter(|instance| instance.name.starts_with("XD")).count(), 6);
        assert!(!spice.contains(" m="));
    }

    #[test]
    fn every_dummy_has_its_gate_on_b_and_distinct_diffusions() {
        for cell in catalogue() {
            for instance in cell.subckt().instances.iter().filter(|instance| instance.name.starts_with("XD")) {
                assert_ne!(instance.nodes[0], instance.nodes[2], "{} {}", cell.name(), instance.name);
                assert_eq!(instance.nodes[1], "B", "{} {}", cell.name(), instance.name);
            }
            assert!(!cell.obstructions().is_empty(), "{} lists no inner metal", cell.name());
        }
    }

    #[test]
    fn catalogue_holds_the_bias_mirrors_and_the_extremes() {
        let names: Vec<String> = catalogue().iter().map(|cell| cell.name().to_string()).collect();
        assert_eq!(
            names,
            [
                "mirror_hvn_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u",
                "mirror_hvp_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u",
                "mirror_hvn_w0p6u_l0p45u_ng2_cas_w0p6u_l0p45u_ng2_n1_id_d1_r0p3u",
                "mirror_hvn_w1000u_l10u_ng100_cas_w1000u_l10u_ng100_n1x1x1x1_cc_d2_r1p655u",
                "mirror_hvp_w0p6u_l0p4u_ng2_cas_w0p6u_l0p4u_ng2_n1_id_d1_r0p3u",
                "mirror_hvp_w1000u_l10u_ng100_cas_w1000u_l10u_ng100_n1x1x1x1_cc_d2_r1p655u",
            ]
        );
    }
}
