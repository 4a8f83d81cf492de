//! Fingers, contacts and gates along an Activ row as the PCell places them.

use super::MosKind;
use crate::geom::{count_floor, grid_floor, Rect};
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
