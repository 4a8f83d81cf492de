//! Rows of fingers as the PCell places them, with the bars, straps and risers of the primitives.

use super::MosKind;
use crate::geom::{count_floor, grid_floor, Point, Rect, GRID};
use crate::tech::*;

/// Contacts of one source or drain column starting at x, as the PCell's contactArray places them.
pub(crate) fn contact_column(x: i64, height: i64) -> Vec<Rect> {
    let rows = count_floor(height - 2 * ACTIV_OVER_CONT + CONT_SPACE, CONT_SIZE + CONT_SPACE);
    let bottoms: Vec<i64> = match rows {
        rows if rows < 1 => Vec::new(),
        1 => vec![grid_floor(height - CONT_SIZE, 2)],
        rows => (0..rows)
            .map(|j| {
                grid_floor(ACTIV_OVER_CONT * (rows - 1) + j * (height - 2 * ACTIV_OVER_CONT - CONT_SIZE), rows - 1)
            })
            .collect(),
    };
    bottoms.iter().map(|&y| Rect::new(x, y, x + CONT_SIZE, y + CONT_SIZE)).collect()
}

/// Lower and upper end of the Metal1 on a source or drain column, as the PCell draws it.
pub(crate) fn column_metal(kind: MosKind, width: i64) -> (i64, i64) {
    let pitch = CONT_SIZE + CONT_SPACE;
    let usable = match kind {
        MosKind::HvNmos => width - 2 * ACTIV_OVER_CONT + CONT_SPACE,
        MosKind::HvPmos => width - 2 * ACTIV_OVER_CONT + CONT_SPACE - 2 * METAL1_ENDCAP,
    };
    let contacts = count_floor(usable, pitch).max(1);
    let offset = grid_floor(width - 2 * ACTIV_OVER_CONT - contacts * CONT_SIZE - (contacts - 1) * CONT_SPACE, 2);
    let first_contact = ACTIV_OVER_CONT + offset;
    let bottom = (first_contact - METAL1_ENDCAP).min(0);
    let top = (first_contact + CONT_SIZE + (contacts - 1) * pitch + METAL1_ENDCAP).max(width);
    (bottom, top)
}

/// Left edges of the source and drain columns and of the gates of a row of fingers, left to
/// right, and the right end of its Activ, as the PCell places them.
pub(crate) fn finger_positions(length: i64, fingers: usize) -> (Vec<i64>, Vec<i64>, i64) {
    let mut columns = vec![ACTIV_OVER_CONT];
    let mut polys = Vec::new();
    for _ in 0..fingers {
        let poly = columns.last().unwrap() + CONT_SIZE + CONT_TO_GATE;
        polys.push(poly);
        columns.push(poly + length + CONT_TO_GATE);
    }
    let activ_end = columns.last().unwrap() + CONT_SIZE + ACTIV_OVER_CONT;
    (columns, polys, activ_end)
}

/// Contacts of a tie row of the given Activ extent, spread as contactArray spreads them.
pub(crate) fn contact_row(activ: Rect) -> Vec<Rect> {
    let rotated = contact_column(0, activ.width());
    let y = activ.y0 + ACTIV_OVER_CONT;
    rotated.iter().map(|contact| Rect::new(activ.x0 + contact.y0, y, activ.x0 + contact.y1, y + CONT_SIZE)).collect()
}

// Distances from the Activ row, in nm
const BAR_GAP: i64 = POLY_ENDCAP + GATPOLY_SPACE;
const BAR_HEIGHT: i64 = CONT_SIZE + 2 * POLY_OVER_CONT;
const GATE_PAD_SIDE: i64 = 70;
const GATE_PAD_END: i64 = 80;
pub(crate) const STRAP_HEIGHT: i64 = 260;

/// The Activ of a row of fingers `width` high, and the row's first shapes: that Activ and the
/// contacts of every column.
pub(crate) fn activ_row(columns: &[i64], activ_end: i64, width: i64) -> (Rect, Vec<(Layer, Rect)>) {
    let activ = Rect::new(0, 0, activ_end, width);
    let mut shapes = vec![(ACTIV, activ)];
    for &x in columns {
        shapes.extend(contact_column(x, width).into_iter().map(|contact| (CONT, contact)));
    }
    (activ, shapes)
}

/// GatPoly bar from x0 to x1 above a row `width` high, or below it.
pub(crate) fn gate_bar(x0: i64, x1: i64, width: i64, above: bool) -> Rect {
    if above {
        Rect::new(x0, width + BAR_GAP, x1, width + BAR_GAP + BAR_HEIGHT)
    } else {
        Rect::new(x0, -BAR_GAP - BAR_HEIGHT, x1, -BAR_GAP)
    }
}

/// Contact of a gate bar with its left edge at x.
pub(crate) fn bar_contact(bar: Rect, x: i64) -> Rect {
    Rect::new(x, bar.y0 + POLY_OVER_CONT, x + CONT_SIZE, bar.y1 - POLY_OVER_CONT)
}

/// Metal1 pad over the contact of a gate bar.
pub(crate) fn gate_pad(contact: Rect) -> Rect {
    Rect::new(
        contact.x0 - GATE_PAD_SIDE,
        contact.y0 - GATE_PAD_END,
        contact.x1 + GATE_PAD_SIDE,
        contact.y1 + GATE_PAD_END,
    )
}

/// GatPoly of a device finger at x across a row `width` high and into its bar.
pub(crate) fn device_gate(x: i64, length: i64, width: i64, bar: Rect) -> Rect {
    if bar.y0 > width {
        Rect::new(x, -POLY_ENDCAP, x + length, bar.y1)
    } else {
        Rect::new(x, bar.y0, x + length, width + POLY_ENDCAP)
    }
}

/// GatPoly of a dummy finger at x across a row `width` high and its contact, below the row or
/// above it.
pub(crate) fn dummy_gate(x: i64, length: i64, width: i64, contact_below: bool) -> (Rect, Rect) {
    let contact_x = x + grid_floor(length - CONT_SIZE, 2);
    if contact_below {
        let contact = Rect::new(contact_x, -POLY_CONT_TO_ACTIV - CONT_SIZE, contact_x + CONT_SIZE, -POLY_CONT_TO_ACTIV);
        (Rect::new(x, contact.y0 - POLY_OVER_CONT, x + length, width + POLY_ENDCAP), contact)
    } else {
        let contact = Rect::new(
            contact_x,
            width + POLY_CONT_TO_ACTIV,
            contact_x + CONT_SIZE,
            width + POLY_CONT_TO_ACTIV + CONT_SIZE,
        );
        (Rect::new(x, -POLY_ENDCAP, x + length, contact.y1 + POLY_OVER_CONT), contact)
    }
}

/// Metal1 pad of a Via1.
pub(crate) fn via1_pad(via: Rect) -> Rect {
    Rect::new(
        via.x0 - METAL1_OVER_VIA1,
        via.y0 - METAL1_ENDCAP_VIA1,
        via.x1 + METAL1_OVER_VIA1,
        via.y1 + METAL1_ENDCAP_VIA1,
    )
}

/// Metal1 of a source column at `x` with its Via1 in the middle of a row `width` high: the
/// column, the via and the via's Metal1 pad. A source column of a narrow row reaches M1.d's area
/// only when lengthened about its centre.
pub(crate) fn source_column(kind: MosKind, width: i64, x: i64) -> (Rect, Rect, Rect) {
    let (metal_bottom, metal_top) = column_metal(kind, width);
    let source_height = (METAL1_MIN_AREA + CONT_SIZE - 1) / CONT_SIZE;
    let source_height = (source_height + GRID - 1) / GRID * GRID;
    let source_bottom = grid_floor(width - source_height, 2);
    let column =
        Rect::new(x, metal_bottom.min(source_bottom), x + CONT_SIZE, metal_top.max(source_bottom + source_height));
    let via_x = x + grid_floor(CONT_SIZE - VIA1_SIZE, 2);
    let via_y = grid_floor(width - VIA1_SIZE, 2);
    let via = Rect::new(via_x, via_y, via_x + VIA1_SIZE, via_y + VIA1_SIZE);
    (column, via, via1_pad(via))
}

/// Metal2 strap over a row of Via1, from the first to the last.
pub(crate) fn via_strap(vias: &[Rect]) -> Rect {
    let (first, last) = (vias[0], vias[vias.len() - 1]);
    Rect::new(
        first.x0 - METAL2_ENDCAP_VIA1,
        first.y0 - METAL2_OVER_VIA1,
        last.x1 + METAL2_ENDCAP_VIA1,
        first.y1 + METAL2_OVER_VIA1,
    )
}

/// ThickGateOx over a row of Activ `activ` and every GatPoly of its shapes, and pSD over a PMOS
/// row as the PCell draws it.
pub(crate) fn row_implants(kind: MosKind, shapes: &[(Layer, Rect)], activ: Rect) -> Vec<(Layer, Rect)> {
    let poly_extent =
        shapes.iter().filter(|(layer, _)| *layer == GATPOLY).map(|(_, rect)| *rect).fold(activ, |a, b| a.union(&b));
    let mut implants = vec![(THICK_GATE_OX, poly_extent.grow(TGO_OVER_ACTIV))];
    if kind == MosKind::HvPmos {
        implants.push((
            PSD,
            Rect::new(
                activ.x0 - PSD_OVER_PACTIV,
                activ.y0 - PSD_OVER_HV_GATE,
                activ.x1 + PSD_OVER_PACTIV,
                activ.y1 + PSD_OVER_HV_GATE,
            ),
        ));
    }
    implants
}

/// Rectangles, each on a layer or a metal.
pub(crate) type Shapes<L> = Vec<(L, Rect)>;

// A Via1 and Via2 stack needs Mn.d's area of Metal2 around it
const STACK_PAD: i64 = 400;

/// Metal3 between a Via2 at `low` and one at `high` on the same x.
pub(crate) fn metal3_line(low: Point, high: Point) -> Rect {
    let half = VIA2_SIZE / 2 + METAL3_OVER_VIA2;
    Rect::new(
        low.x - half,
        low.y - VIA2_SIZE / 2 - METAL3_ENDCAP_VIA2,
        low.x + half,
        high.y + VIA2_SIZE / 2 + METAL3_ENDCAP_VIA2,
    )
}

/// A Metal3 line between two Via1 and Via2 stacks on the same x, with the Metal2 pads and the
/// Metal3 of the net, and the cuts.
pub(crate) fn riser(low: Point, high: Point) -> (Shapes<Metal>, Shapes<Layer>) {
    let mut metal = Vec::new();
    let mut cuts = Vec::new();
    for point in [low, high] {
        metal.push((M2, Rect::square(point, STACK_PAD)));
        cuts.push((VIA1, Rect::square(point, VIA1_SIZE)));
        cuts.push((VIA2, Rect::square(point, VIA2_SIZE)));
    }
    metal.push((M3, metal3_line(low, high)));
    (metal, cuts)
}

/// Shapes moved by `by`.
pub(crate) fn shifted(shapes: &[(Layer, Rect)], by: Point) -> Vec<(Layer, Rect)> {
    shapes.iter().map(|(layer, rect)| (*layer, rect.translate(by))).collect()
}
