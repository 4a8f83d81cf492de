//! The rhigh resistor, drawn as the rhigh PCell draws it.

use super::{device_views, pcell_text, size_token, tie_row, ParamError, LABEL_SIZE, TIE_BOTTOM, TIE_TOP};
use crate::geom::{grid_floor, on_grid, Point, Rect, GRID};
use crate::layout::{Cell, Port, Text};
use crate::netlist::{microns, Subckt};
use crate::tech::*;
use crate::views::{CellViews, PcellReference};

/// The size of one rhigh resistor: the width and length of each stripe in nm and the number of
/// bends, which are the rhigh PCell's w, l and b.
///
/// A resistor of b bends is b + 1 stripes side by side, joined at alternate ends. The stripes
/// are always drawn at the PCell's ps of 0.18 µm, which is both its default and its minimum, so
/// ps is no parameter. [`RhighParams::new`] is the only way to build one:
///
/// ```
/// use ibaprim::device::RhighParams;
///
/// let params = RhighParams::new(500, 10_000, 2).unwrap();
/// assert_eq!(params.name(), "rhigh_w0p5u_l10u_b2");
/// assert!(RhighParams::new(400, 10_000, 2).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::device::RhighParams;
///
/// let params = RhighParams { width: 400, length: 500, bends: 2 };
/// ```
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct RhighParams {
    width: i64,
    length: i64,
    bends: i64,
}

impl RhighParams {
    /// Checks an rhigh of stripes `width` by `length` nm with `bends` bends.
    ///
    /// It refuses sizes off the 5 nm grid, a width from 0.5 µm (minW, Rhi.a) to 1 mm (maxW),
    /// a length from 0.96 µm (minL) to 1 mm (maxL) and 0 to 100 bends (minB, maxB) outside
    /// those ranges, stripes that span more than 1 mm side by side ([`RhighParams::span`]), and
    /// a length that the PCell's contact push leaves without stripes, as
    /// [`RhighParams::least_length`] gives it.
    pub fn new(width: i64, length: i64, bends: i64) -> Result<Self, ParamError> {
        for (what, value) in [("rhigh width", width), ("rhigh length", length)] {
            if !on_grid(value) {
                return Err(ParamError::OffGrid { what, value });
            }
        }
        if width < RHIGH_MIN_WIDTH {
            return Err(ParamError::RhighWidthBelowMin { width });
        }
        if width > RHIGH_MAX_WIDTH {
            return Err(ParamError::RhighWidthAboveMax { width });
        }
        if length < RHIGH_MIN_LENGTH {
            return Err(ParamError::RhighLengthBelowMin { length });
        }
        if length > RHIGH_MAX_LENGTH {
            return Err(ParamError::RhighLengthAboveMax { length });
        }
        if bends < 0 {
            return Err(ParamError::RhighBendsBelowMin { bends });
        }
        if bends > RHIGH_MAX_BENDS {
            return Err(ParamError::RhighBendsAboveMax { bends });
        }
        let span = RhighParams::span(width, bends);
        if span > RHIGH_MAX_SPAN {
            return Err(ParamError::RhighSpanAboveMax { width, bends, span });
        }
        let least = RhighParams::least_length(width, bends);
        if length < least {
            return Err(ParamError::RhighStripesOverlap { width, length, bends, least });
        }
        Ok(RhighParams { width, length, bends })
    }

    /// Span in nm of `bends + 1` stripes of `width` side by side at the PCell's ps.
    pub fn span(width: i64, bends: i64) -> i64 {
        (bends + 1) * width + bends * RHIGH_POLY_SPACE
    }

    /// The least length in nm that the PCell draws without overlapping bends, for a width and
    /// bend count that are in range.
    ///
    /// With three stripes or more the PCell pushes both contacts out of the stripes' span by
    /// w + 0.2 µm (Sal.c plus Sal.d) and shortens every stripe by GridFix(2(w + 0.2 µm) / stripes)
    /// plus one grid step to pay for it. A stripe must keep some length after that, so a wide
    /// resistor with few bends needs a long one: w = 2 µm with 2 bends needs 1.475 µm. At one
    /// grid step less the middle stripes are drawn empty and the bends touch, and below that the
    /// bends overlap and Magic extracts about half the length. The kit's DRC deck and LVS pass
    /// all of these, so this bound is our own.
    pub fn least_length(width: i64, bends: i64) -> i64 {
        (contact_push_shortening(width, bends + 1) + GRID).max(RHIGH_MIN_LENGTH)
    }

    /// Width of each stripe in nm, the PCell's w.
    pub fn width(&self) -> i64 {
        self.width
    }

    /// Length of each stripe in nm as the PCell takes it, its l.
    pub fn length(&self) -> i64 {
        self.length
    }

    /// Number of bends, the PCell's b.
    pub fn bends(&self) -> i64 {
        self.bends
    }

    /// Instance parameters w, l, b and ps, as the subcircuit and the PCell take them.
    pub(crate) fn instance_params(&self) -> Vec<(&'static str, String)> {
        vec![
            ("w", microns(self.width)),
            ("l", microns(self.length)),
            ("b", self.bends.to_string()),
            ("ps", microns(RHIGH_POLY_SPACE)),
        ]
    }

    /// Cell name such as rhigh_w0p5u_l10u_b2.
    pub fn name(&self) -> String {
        format!("rhigh_w{}_l{}_b{}", size_token(self.width), size_token(self.length), self.bends)
    }
}

/// How much the PCell shortens each of `stripes` stripes of width `width` to push the contacts
/// out, in nm, or zero when it does not push them.
fn contact_push_shortening(width: i64, stripes: i64) -> i64 {
    if stripes > 2 {
        grid_floor(2 * (width + SAL_BLOCK_OVER_POLY), stripes) + GRID
    } else {
        0
    }
}

// Material constants of the PCell's resistance label, from the kit's technology file
const RHIGH_SHEET: f64 = 1360.0;
const RHIGH_KAPPA: f64 = 1.85;
const RHIGH_HEAD: f64 = 80e-6;
const RHIGH_WIDTH_DELTA: f64 = -0.04;

// The rhigh PCell works in floating-point micrometres, and KLayout rounds each coordinate
// to the nm. We repeat its arithmetic step by step in f64 so that the half-nm centres of its
// texts round the same way.
fn pcell_microns(nm: i64) -> f64 {
    (nm as f64 / 1000.0 * 1e-6) * 1e6
}

fn pcell_nm(microns: f64) -> i64 {
    (microns * 1000.0).round() as i64
}

fn pcell_rect(x0: f64, y0: f64, x1: f64, y1: f64) -> Rect {
    Rect::new(pcell_nm(x0), pcell_nm(y0), pcell_nm(x1), pcell_nm(y1))
}

fn grid_fix(microns: f64) -> f64 {
    (microns * (1.0 / 0.005) + 0.001).floor() * 0.005
}

/// The PCell's resistance label in ohms, as CbResCalc of the kit's utility functions gives it
/// from sizes in metres.
fn rhigh_label_resistance(length: f64, width: f64, bends: i64, space: f64) -> f64 {
    let (length, width, space) = (length * 1e6, width * 1e6, space * 1e6);
    let head = RHIGH_HEAD * 1e6;
    let delta = RHIGH_WIDTH_DELTA * 1e-6 * 1e6;
    let effective = width + delta;
    length / effective * (bends + 1) as f64 * RHIGH_SHEET
        + (2.0 / RHIGH_KAPPA * effective + space) * bends as f64 / effective * RHIGH_SHEET
        + 2.0 / width * head
}

// The PCell draws a row of contacts in place of the bar only below the 0.48 um of CntB.a1 and
// CntB.d, which minW excludes, so the core draws bars alone.
const _: () = assert!(RHIGH_MIN_WIDTH - 2 * POLY_OVER_CONT_BAR >= CONT_BAR_MIN_LENGTH);

pub(crate) struct RhighCore {
    pub cell: Cell,
    pub plus: Rect,
    pub minus: Rect,
}

/// The rhigh PCell drawn in its own coordinates, with the PLUS and MINUS metal of its heads.
pub(crate) fn rhigh_core(params: &RhighParams, name: &str) -> RhighCore {
    let mut cell = Cell::new(name);
    let w = pcell_microns(params.width);
    let mut l = pcell_microns(params.length);
    let b = params.bends;
    let ps = pcell_microns(RHIGH_POLY_SPACE);
    let stripes = b + 1;
    let salover = SAL_BLOCK_OVER_POLY as f64 / 1000.0;
    let implant = RHIGH_IMPLANT_OVER_POLY as f64 / 1000.0;
    let salblock_to_cont = RHIGH_SAL_BLOCK_TO_CONT as f64 / 1000.0;
    let cont = CONT_SIZE as f64 / 1000.0;
    let poly_cont_len = cont + POLY_OVER_CONT as f64 / 1000.0;
    let bar_inset = POLY_OVER_CONT_BAR as f64 / 1000.0;
    let endcap = METAL1_ENDCAP as f64 / 1000.0;
    let grid = GRID as f64 / 1000.0;

    // Contact push for three stripes or more, since ps is under Sal.c plus Sal.d
    let mut push = 0.0;
    let mut correction = 0.0;
    if stripes > 2 {
        push = w + salover;
        let shortening = grid_fix(2.0 * push / stripes as f64) + grid;
        let old_sum = l * stripes as f64;
        l -= shortening;
        let new_sum = l * stripes as f64 + push * 2.0;
        correction = old_sum - new_sum;
    }
    let head_depth = push + poly_cont_len + salblock_to_cont;
    let implants = |cell: &mut Cell, rect: Rect, with_ext_block: bool| {
        cell.rect(PSD, rect);
        cell.rect(NSD, rect);
        if with_ext_block {
            cell.rect(EXT_BLOCK, rect);
        }
    };

    // PLUS head below the first stripe. The PCell's asymmetric contacts for one bend move the
    // heads by its dogbone overlap, which is zero at every width it takes.
    let mut dir = -1.0;
    let mut x0 = 0.0;
    let mut x1 = w;
    let mut y0 = -push * dir;
    cell.rect(GATPOLY, pcell_rect(x0, y0 + push * dir, x1, y0 + head_depth * dir));
    implants(
        &mut cell,
        pcell_rect(x0 - implant, y0 + (push - implant) * dir, x1 + implant, y0 + (head_depth + implant) * dir),
        true,
    );
    cell.rect(
        CONT,
        pcell_rect(
            x0 + bar_inset,
            y0 + (push + salblock_to_cont) * dir,
            x1 - bar_inset,
            y0 + (push + cont + salblock_to_cont) * dir,
        ),
    );
    let plus = pcell_rect(
        x0 + bar_inset - endcap,
        y0 + (push + salblock_to_cont - endcap) * dir,
        x1 - bar_inset + endcap,
        y0 + (push + cont + salblock_to_cont + endcap) * dir,
    );
    cell.rect(METAL1, plus);
    cell.rect(METAL1_PIN, plus);

    // SalBlock, EXTBlock and implants over the stripes and bends
    dir = 1.0;
    let span = x0 + stripes as f64 * (w + ps) - ps;
    let last = span - w;
    if push > 0.0 {
        let block = pcell_rect(x0 - salover, y0 - push * dir, span + salover, y0 + l + w + salover);
        cell.rect(SAL_BLOCK, block);
        cell.rect(EXT_BLOCK, block);
        implants(
            &mut cell,
            pcell_rect(x0 - implant, y0 - push * dir, span + implant, y0 + (l + w + implant) * dir),
            false,
        );

        // The last stripe runs on by the rounding left over from the shortening.
        let (bottom, top) = if stripes % 2 == 1 {
            (y0 + l + w + salover, y0 + l + w + salover + correction)
        } else {
            (y0 - push - correction, y0 - push)
        };
        let block = pcell_rect(last - salover, bottom, span + salover, top);
        cell.rect(SAL_BLOCK, block);
        cell.rect(EXT_BLOCK, block);
        implants(&mut cell, pcell_rect(last - implant, bottom, span + implant, top), false);
    } else {
        let body_top = y0 + l;
        let block = pcell_rect(x0 - salover, y0, span + salover, body_top);
        cell.rect(SAL_BLOCK, block);
        cell.rect(EXT_BLOCK, block);
        implants(&mut cell, pcell_rect(x0 - implant, y0, span + implant, body_top), false);
        if stripes == 2 {
            let block = pcell_rect(x0 - salover, body_top, span + salover, body_top + w + salover);
            cell.rect(SAL_BLOCK, block);
            cell.rect(EXT_BLOCK, block);
            implants(&mut cell, pcell_rect(x0 - implant, body_top, span + implant, body_top + w + implant), false);
        }
    }

    // Stripes and bends, each with its heat mark
    let body = |cell: &mut Cell, rect: (f64, f64, f64, f64)| {
        let (left, right) = (rect.0.min(rect.2), rect.0.max(rect.2));
        let (bottom, top) = (rect.1.min(rect.3), rect.1.max(rect.3));
        let shape = pcell_rect(left, bottom, right, top);
        cell.rect(POLY_RES, shape);
        cell.rect(HEAT_RES, shape);
        cell.text(Text {
            string: "rhigh".to_string(),
            layer: HEAT_RES,
            at: Point::new(pcell_nm((left + right) / 2.0), pcell_nm((bottom + top) / 2.0)),
            size: 1,
            angle: 0,
            centred: true,
        });
    };
    let mut y1 = y0;
    for stripe in 1..=stripes {
        x1 = x0 + w;
        y1 = y0 + l * dir;
        if stripe == 1 {
            body(&mut cell, (x0, y0 - push * dir, x1, y1));
            implants(&mut cell, pcell_rect(x0 - implant, y0 - push * dir, x1 + implant, y1), false);
        } else if stripe == stripes {
            let end = y1 + (push + correction) * dir;
            body(&mut cell, (x0, y0, x1, end));
            implants(&mut cell, pcell_rect(x0 - implant, y0, x1 + implant, end), false);
        } else {
            body(&mut cell, (x0, y0, x1, y1));
        }
        if stripe < stripes {
            y0 = y1 + w * dir;
            x1 = x0 + 2.0 * w + ps;
            y1 = y0 - w * dir;
            dir = -dir;
            body(&mut cell, (x0, y0, x1, y1));
            x0 = x0 + w + ps;
            y0 = y1;
        }
    }

    // MINUS head beyond the last stripe
    let reach = correction + push;
    cell.rect(GATPOLY, pcell_rect(x0, y1 + reach * dir, x1, y1 + (reach + poly_cont_len + salblock_to_cont) * dir));
    implants(
        &mut cell,
        pcell_rect(
            x0 - implant,
            y1 + (reach - implant) * dir,
            x1 + implant,
            y1 + (reach + poly_cont_len + salblock_to_cont + implant) * dir,
        ),
        true,
    );
    let bar = (
        x0 + bar_inset,
        y1 + (reach + salblock_to_cont) * dir,
        x1 - bar_inset,
        y1 + (reach + cont + salblock_to_cont) * dir,
    );
    cell.rect(CONT, pcell_rect(bar.0, bar.1, bar.2, bar.3));
    let (bar_bottom, bar_top) = (bar.1.min(bar.3), bar.1.max(bar.3));
    let minus = pcell_rect(bar.0 - endcap, bar_bottom - endcap, bar.2 + endcap, bar_top + endcap);
    cell.rect(METAL1, minus);
    cell.rect(METAL1_PIN, minus);

    // Resistance label on the first stripe, upright unless the stripe is wider than long
    let mean = (l * stripes as f64 + push * 2.0 + correction) / stripes as f64;
    let resistance = rhigh_label_resistance(mean * 1e-6, w * 1e-6, b, ps * 1e-6);
    cell.text(Text {
        string: format!("rhigh r={:.3}", resistance),
        layer: TEXT,
        at: Point::new(pcell_nm(w / 2.0), pcell_nm(l / 2.0)),
        size: LABEL_SIZE,
        angle: if w > l { 0 } else { 90 },
        centred: true,
    });
    RhighCore { cell, plus, minus }
}

// Substrate tie below an rhigh, its Activ clear of the resistor's pSD by pSD.b
const RHIGH_TIE_GAP: i64 = PSD_MIN_SPACE + PSD_OVER_PACTIV_IN_PWELL;
const RHIGH_TIE_HEIGHT: i64 = TIE_TOP - TIE_BOTTOM;

/// Draws an rhigh: the core cell as the PCell draws it, and the top cell with a substrate tie
/// under the whole resistor and the ports PLUS and MINUS (the Metal1 of the first and the last
/// head) and B (the tie), all on Metal1.
pub fn rhigh(params: &RhighParams) -> CellViews {
    let name = params.name();
    let RhighCore { cell: core, plus, minus } = rhigh_core(params, &format!("{}_core", name));
    let extent = core.bbox(&[&core]).expect("an rhigh core draws something");

    let tie = Rect::new(extent.x0, extent.y0 - RHIGH_TIE_GAP - RHIGH_TIE_HEIGHT, extent.x1, extent.y0 - RHIGH_TIE_GAP);
    let (mut shapes, tie_metal) = tie_row(tie);
    shapes.push((PSD, tie.grow(PSD_OVER_PACTIV_IN_PWELL)));
    let ports = vec![
        Port::on("PLUS", M1, vec![plus], plus.centre()),
        Port::on("MINUS", M1, vec![minus], minus.centre()),
        Port::on("B", M1, vec![tie_metal], tie_metal.centre()),
    ];

    let mut subckt = Subckt::new(&name, &["PLUS", "MINUS", "B"]);
    subckt.add("XR1", &["PLUS", "MINUS", "B"], "rhigh", &params.instance_params());
    let pcell = PcellReference::new(&core.name, "rhigh", pcell_text(&params.instance_params()));
    device_views(core, shapes, ports, subckt, pcell)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn resistor(width: i64, length: i64, bends: i64) -> Result<RhighParams, ParamError> {
        RhighParams::new(width, length, bends)
    }

    // The literal of the compile_fail example builds inside this module, so outside the crate
    // it fails only on the private fields.
    #[test]
    fn doc_literal_names_the_real_fields() {
        let resistor = RhighParams { width: 400, length: 500, bends: 2 };
        assert!(RhighParams::new(resistor.width(), resistor.length(), resistor.bends()).is_err());
    }

    #[test]
    fn names() {
        assert_eq!(resistor(1_005, 17_500, 16).unwrap().name(), "rhigh_w1p005u_l17p5u_b16");
    }

    #[test]
    fn refuses_rhigh_width_outside_the_pcell_range() {
        assert_eq!(resistor(495, 960, 0), Err(ParamError::RhighWidthBelowMin { width: 495 }));
        assert!(resistor(500, 960, 0).is_ok());
        assert_eq!(resistor(1_000_005, 960, 0), Err(ParamError::RhighWidthAboveMax { width: 1_000_005 }));
        assert!(resistor(1_000_000, 960, 0).is_ok());
    }

    #[test]
    fn refuses_rhigh_length_outside_the_pcell_range() {
        assert_eq!(resistor(500, 955, 0), Err(ParamError::RhighLengthBelowMin { length: 955 }));
        assert!(resistor(500, 960, 0).is_ok());
        assert_eq!(resistor(500, 1_000_005, 0), Err(ParamError::RhighLengthAboveMax { length: 1_000_005 }));
        assert!(resistor(500, 1_000_000, 0).is_ok());
    }

    #[test]
    fn refuses_rhigh_bends_outside_the_pcell_range() {
        assert_eq!(resistor(500, 960, -1), Err(ParamError::RhighBendsBelowMin { bends: -1 }));
        assert!(resistor(500, 960, 0).is_ok());
        assert_eq!(resistor(500, 960, 101), Err(ParamError::RhighBendsAboveMax { bends: 101 }));
        assert!(resistor(500, 960, 100).is_ok());
    }

    // By hand: 101 stripes of 9.72 um and 100 spaces of 0.18 um span 999.72 um, and 9.725 um
    // stripes 1000.225 um. Two stripes of 499.91 um span exactly 1 mm with their space.
    #[test]
    fn refuses_rhigh_wider_than_a_millimetre_in_all() {
        assert_eq!(RhighParams::span(9_720, 100), 999_720);
        assert!(resistor(9_720, 1_000_000, 100).is_ok());
        assert_eq!(
            resistor(9_725, 1_000_000, 100),
            Err(ParamError::RhighSpanAboveMax { width: 9_725, bends: 100, span: 1_000_225 })
        );
        assert!(resistor(499_910, 960, 1).is_ok());
        assert_eq!(
            resistor(499_915, 960, 1),
            Err(ParamError::RhighSpanAboveMax { width: 499_915, bends: 1, span: 1_000_010 })
        );
        assert!(resistor(RHIGH_MAX_WIDTH, RHIGH_MAX_LENGTH, 0).is_ok());
        assert!(resistor(500, 960, 100).is_ok());
    }

    #[test]
    fn refuses_rhigh_off_grid() {
        assert_eq!(resistor(502, 960, 0), Err(ParamError::OffGrid { what: "rhigh width", value: 502 }));
        assert_eq!(resistor(500, 963, 0), Err(ParamError::OffGrid { what: "rhigh length", value: 963 }));
        assert!(resistor(505, 965, 0).is_ok());
    }

    // By hand: 2 um with 2 bends pushes each contact out by 2.2 um and shortens each of the
    // three stripes by GridFix(4.4 um / 3) + 5 nm = 1.47 um. With 3 bends, 10 um loses
    // GridFix(20.4 um / 4) + 5 nm = 5.105 um on each of four stripes.
    #[test]
    fn refuses_rhigh_whose_bends_overlap() {
        assert_eq!(RhighParams::least_length(2_000, 2), 1_475);
        assert_eq!(
            resistor(2_000, 1_470, 2),
            Err(ParamError::RhighStripesOverlap { width: 2_000, length: 1_470, bends: 2, least: 1_475 })
        );
        assert!(resistor(2_000, 1_475, 2).is_ok());
        assert_eq!(RhighParams::least_length(10_000, 3), 5_110);
        assert_eq!(
            resistor(10_000, 5_105, 3),
            Err(ParamError::RhighStripesOverlap { width: 10_000, length: 5_105, bends: 3, least: 5_110 })
        );
        assert!(resistor(10_000, 5_110, 3).is_ok());
        assert_eq!(RhighParams::least_length(RHIGH_MAX_WIDTH, 1), RHIGH_MIN_LENGTH);
        assert_eq!(RhighParams::least_length(RHIGH_MIN_WIDTH, RHIGH_MAX_BENDS), RHIGH_MIN_LENGTH);
    }

    // At the least length the bends beside the middle stripe lie 5 nm apart, one step less they
    // touch, and one more step less they overlap.
    #[test]
    fn overlap_bound_follows_the_drawing() {
        let gap = |length: i64| {
            let core = rhigh_core(&RhighParams { width: 2_000, length, bends: 2 }, "probe").cell;
            let bends: Vec<Rect> = core
                .rects
                .iter()
                .filter(|(layer, rect)| *layer == POLY_RES && rect.width() == 2 * 2_000 + RHIGH_POLY_SPACE)
                .map(|(_, rect)| *rect)
                .collect();
            assert_eq!(bends.len(), 2);
            (bends[0].y0 - bends[1].y1).max(bends[1].y0 - bends[0].y1)
        };
        assert_eq!(gap(1_475), 5);
        assert_eq!(gap(1_470), 0);
        assert_eq!(gap(1_465), -5);
    }

    #[test]
    fn rhigh_errors_name_their_limit() {
        let text = |width, length, bends| resistor(width, length, bends).unwrap_err().to_string();
        assert_eq!(text(495, 960, 0), "rhigh width 495 nm is below the PCell's minimum of 500 nm (minW, Rhi.a)");
        assert!(text(1_000_005, 960, 0).ends_with("(maxW)"));
        assert!(text(500, 955, 0).ends_with("(minL)"));
        assert!(text(500, 1_000_005, 0).ends_with("(maxL)"));
        assert!(text(500, 960, -1).ends_with("(minB)"));
        assert!(text(500, 960, 101).ends_with("(maxB)"));
        assert_eq!(
            text(9_725, 960, 100),
            "rhigh of width 9725 nm with 100 bends spans 1000225 nm, more than the 1000000 nm that we allow a whole \
             resistor (the PCell's maxW)"
        );
        assert_eq!(
            text(2_000, 1_470, 2),
            "rhigh of width 2000 nm with 2 bends needs a length of at least 1475 nm, because at 1470 nm the PCell's \
             contact push leaves its middle stripes no length, so that its bends touch or overlap"
        );
    }

    // The label by hand: 0.96 um / 0.46 um * 1360 ohm + 2 / 0.5 um * 80 ohm um = 3158.261 ohm.
    #[test]
    fn rhigh_core_matches_pcell_reading() {
        let cell = rhigh(&resistor(500, 960, 0).unwrap());
        let core = &cell.cells()[0];
        for shape in [
            (CONT, Rect::new(70, -360, 430, -200)),
            (CONT, Rect::new(70, 1160, 430, 1320)),
            (METAL1_PIN, Rect::new(20, -410, 480, -150)),
            (POLY_RES, Rect::new(0, 0, 500, 960)),
            (SAL_BLOCK, Rect::new(-200, 0, 700, 960)),
        ] {
            assert!(core.rects.contains(&shape), "{:?}", shape);
        }
        let label = core.texts.iter().find(|text| text.layer == TEXT).unwrap();
        assert_eq!((label.string.as_str(), label.at, label.angle), ("rhigh r=3158.261", Point::new(250, 480), 90));
        assert_eq!(cell.subckt().to_spice().lines().nth(2), Some("XR1 PLUS MINUS B rhigh w=0.5u l=0.96u b=0 ps=0.18u"));
    }
}
