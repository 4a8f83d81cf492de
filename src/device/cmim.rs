//! The MIM capacitor cap_cmim, drawn as the cmim PCell draws it.

use super::{label, pcell_text, size_token, ParamError};
use crate::geom::{count_floor, grid_floor, half, on_grid, Point, Rect};
use crate::layout::{Cell, Port};
use crate::netlist::{microns, Subckt};
use crate::tech::*;
use crate::views::{CellViews, PcellReference};

/// The size of one cap_cmim: the width and length of its MIM plate in nm.
///
/// [`CmimParams::new`] is the only way to build one:
///
/// ```
/// use ibaprim::device::CmimParams;
///
/// let params = CmimParams::new(5_000, 5_000).unwrap();
/// assert_eq!(params.name(), "cmim_5x5");
/// assert!(CmimParams::new(1_000, 1_000).is_err());
/// ```
///
/// The fields are private, so a struct literal outside the crate does not compile:
///
/// ```compile_fail
/// use ibaprim::device::CmimParams;
///
/// let params = CmimParams { width: 1_000, length: 1_000 };
/// ```
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct CmimParams {
    width: i64,
    length: i64,
}

impl CmimParams {
    /// Checks a cap_cmim plate of `width` by `length` nm.
    ///
    /// It refuses sizes off the 5 nm grid, an area below 1.30 µm² (MIM.f), a side below
    /// 2.4 µm, whose TopMetal1 plate would break TM1.a, and an area above 5625 µm² (MIM.g).
    pub fn new(width: i64, length: i64) -> Result<Self, ParamError> {
        for (what, value) in [("cap_cmim width", width), ("cap_cmim length", length)] {
            if !on_grid(value) {
                return Err(ParamError::OffGrid { what, value });
            }
        }
        let area = width * length;
        if area < MIM_MIN_AREA_NM2 {
            return Err(ParamError::CmimAreaBelowMin { area_nm2: area });
        }
        for side in [width, length] {
            let plate = top_plate_width(side);
            if plate < TOP_METAL1_MIN_WIDTH {
                return Err(ParamError::CmimPlateNarrow { side, plate });
            }
        }
        if area > MIM_MAX_AREA_NM2 {
            return Err(ParamError::CmimAreaAboveMax { area_nm2: area });
        }
        Ok(CmimParams { width, length })
    }

    /// Width of the MIM plate in nm, the PCell's w.
    pub fn width(&self) -> i64 {
        self.width
    }

    /// Length of the MIM plate in nm, the PCell's l.
    pub fn length(&self) -> i64 {
        self.length
    }

    /// Instance parameters w and l, as the subcircuit and the PCell take them.
    pub(crate) fn instance_params(&self) -> Vec<(&'static str, String)> {
        vec![("w", microns(self.width)), ("l", microns(self.length))]
    }

    /// Cell name such as cmim_10x10, sides in micrometres.
    pub fn name(&self) -> String {
        let side = |nm: i64| size_token(nm).trim_end_matches('u').to_string();
        format!("cmim_{}x{}", side(self.width), side(self.length))
    }
}

/// Vmim that the PCell fits along one side.
fn vmim_count(side: i64) -> i64 {
    count_floor(side - 2 * MIM_OVER_VMIM + VMIM_SPACE, VMIM_PITCH).max(0)
}

/// Width of the TopMetal1 plate across a side, as cmim_core draws it.
fn top_plate_width(side: i64) -> i64 {
    vmim_count(side) * VMIM_PITCH - VMIM_SPACE + 2 * TOP_METAL1_OVER_VMIM
}

pub(crate) fn cmim_core(params: &CmimParams, name: &str) -> (Cell, Rect, Rect) {
    let mut cell = Cell::new(name);
    let pitch = VMIM_PITCH;
    let spread = |side: i64| {
        let used = vmim_count(side) * pitch - VMIM_SPACE + 2 * MIM_OVER_VMIM;
        grid_floor(side - used, 2)
    };
    let x_offset = spread(params.width);
    let y_offset = spread(params.length);

    // Vias and the position after the last, as the PCell's loops leave them
    let mut y = MIM_OVER_VMIM + y_offset;
    let mut x_after = MIM_OVER_VMIM + x_offset;
    while y + VMIM_SIZE + MIM_OVER_VMIM <= params.length {
        let mut x = MIM_OVER_VMIM + x_offset;
        while x + VMIM_SIZE + MIM_OVER_VMIM <= params.width {
            cell.rect(VMIM, Rect::new(x, y, x + VMIM_SIZE, y + VMIM_SIZE));
            x += pitch;
        }
        x_after = x;
        y += pitch;
    }
    let y_after = y;

    let top_plate = Rect::new(
        MIM_OVER_VMIM - TOP_METAL1_OVER_VMIM + x_offset,
        MIM_OVER_VMIM - TOP_METAL1_OVER_VMIM + y_offset,
        x_after + TOP_METAL1_OVER_VMIM - VMIM_SPACE,
        y_after + TOP_METAL1_OVER_VMIM - VMIM_SPACE,
    );
    let bottom_plate = Rect::new(0, 0, params.width, params.length).grow(METAL5_OVER_MIM);
    cell.rect(MIM, Rect::new(0, 0, params.width, params.length));
    cell.rect(METAL5, bottom_plate);
    cell.rect(TOP_METAL1, top_plate);
    (cell, top_plate, bottom_plate)
}

/// Draws a cap_cmim: the core cell as the PCell draws it, and the top cell with the ports PLUS
/// (the TopMetal1 plate) and MINUS (the Metal5 plate).
pub fn cmim(params: &CmimParams) -> CellViews {
    let name = params.name();
    let (core, top_plate, bottom_plate) = cmim_core(params, &format!("{}_core", name));
    let shift = Point::new(-bottom_plate.x0.min(top_plate.x0), -bottom_plate.y0.min(top_plate.y0));
    let mut top = Cell::new(&name);
    top.place(&core, shift);

    // MINUS is labelled on the Metal5 margin, clear of the top plate.
    let plus = Port::on("PLUS", TM1, vec![top_plate], top_plate.centre());
    let minus = Port::on(
        "MINUS",
        M5,
        vec![bottom_plate],
        Point::new(half(bottom_plate.x0 + top_plate.x0), half(params.length)),
    );
    let ports: Vec<Port> = [plus, minus].iter().map(|port| port.translated(shift)).collect();
    for port in &ports {
        label(&mut top, port);
    }

    let mut subckt = Subckt::new(&name, &["PLUS", "MINUS"]);
    subckt.add("XC1", &["PLUS", "MINUS"], "cap_cmim", &params.instance_params());

    let pcell = PcellReference::new(&core.name, "cmim", pcell_text(&params.instance_params()));
    CellViews::new(vec![core, top], ports, subckt, Some(pcell))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::GRID;

    #[test]
    fn refuses_sizes_off_grid() {
        assert_eq!(CmimParams::new(5001, 5000), Err(ParamError::OffGrid { what: "cap_cmim width", value: 5001 }));
        assert_eq!(CmimParams::new(5000, 4999), Err(ParamError::OffGrid { what: "cap_cmim length", value: 4999 }));
        assert!(CmimParams::new(5005, 4995).is_ok());
    }

    #[test]
    fn refuses_cmim_below_mim_f_area() {
        assert_eq!(CmimParams::new(1140, 1140), Err(ParamError::CmimAreaBelowMin { area_nm2: 1_299_600 }));
        // One grid step more passes MIM.f, and TM1.a refuses it next.
        assert_eq!(CmimParams::new(1145, 1140), Err(ParamError::CmimPlateNarrow { side: 1145, plate: 1260 }));
        assert_eq!(CmimParams::new(1140, 1145), Err(ParamError::CmimPlateNarrow { side: 1140, plate: 1260 }));
    }

    #[test]
    fn refuses_cmim_with_narrow_top_plate() {
        assert_eq!((CMIM_MIN_VIAS, CMIM_MIN_SIDE), (2, 2400));
        assert_eq!(CmimParams::new(2395, 30_000), Err(ParamError::CmimPlateNarrow { side: 2395, plate: 1260 }));
        assert_eq!(CmimParams::new(30_000, 2395), Err(ParamError::CmimPlateNarrow { side: 2395, plate: 1260 }));
        assert!(CmimParams::new(2400, 2400).is_ok());
    }

    #[test]
    fn narrow_plate_bound_follows_the_drawing() {
        let plate = |side: i64| {
            let (_, top_plate, _) = cmim_core(&CmimParams { width: side, length: side }, "probe");
            top_plate.width()
        };
        assert_eq!(plate(CMIM_MIN_SIDE - GRID), 1260);
        assert!(plate(CMIM_MIN_SIDE - GRID) < TOP_METAL1_MIN_WIDTH);
        assert_eq!(plate(CMIM_MIN_SIDE), 2520);
        assert_eq!(top_plate_width(CMIM_MIN_SIDE), plate(CMIM_MIN_SIDE));
    }

    #[test]
    fn refuses_cmim_above_mim_g_area() {
        assert_eq!(CmimParams::new(75_005, 75_000), Err(ParamError::CmimAreaAboveMax { area_nm2: 5_625_375_000 }));
        assert_eq!(CmimParams::new(75_000, 75_005), Err(ParamError::CmimAreaAboveMax { area_nm2: 5_625_375_000 }));
        assert!(CmimParams::new(75_000, 75_000).is_ok());
        assert_eq!(CmimParams::new(2400, 2_343_755), Err(ParamError::CmimAreaAboveMax { area_nm2: 5_625_012_000 }));
        assert_eq!(CmimParams::new(2_343_755, 2400), Err(ParamError::CmimAreaAboveMax { area_nm2: 5_625_012_000 }));
        assert!(CmimParams::new(2400, 2_343_750).is_ok());
        assert!(CmimParams::new(2_343_750, 2400).is_ok());
    }

    #[test]
    fn cmim_errors_name_their_rule() {
        let text = |width, length| CmimParams::new(width, length).unwrap_err().to_string();
        assert_eq!(text(1140, 1140), "cap_cmim area of 1.2996 um2 is below the 1.3 um2 that MIM.f requires per device");
        assert!(text(2395, 5000).contains("breaks TM1.a (1640 nm); the least side is 2400 nm"));
        assert!(text(75_005, 75_000).contains("above the 5625 um2 that MIM.g allows"));
    }

    // The literal of the compile_fail example builds inside this module, so outside the crate
    // it fails only on the private fields.
    #[test]
    fn doc_literal_names_the_real_fields() {
        let cap = CmimParams { width: 1_000, length: 1_000 };
        assert!(CmimParams::new(cap.width(), cap.length()).is_err());
    }

    #[test]
    fn names() {
        assert_eq!(CmimParams::new(10_000, 5_500).unwrap().name(), "cmim_10x5p5");
    }

    #[test]
    fn cmim_core_matches_pcell_reading() {
        let cell = cmim(&CmimParams::new(5000, 5000).unwrap());
        let vias: Vec<Rect> =
            cell.cells()[0].rects.iter().filter(|(layer, _)| *layer == VMIM).map(|(_, r)| *r).collect();
        assert_eq!(vias.len(), 16);
        assert!(vias.contains(&Rect::new(400, 400, 820, 820)));
        assert!(cell.cells()[0].rects.contains(&(TOP_METAL1, Rect::new(-20, -20, 5020, 5020))));
    }
}
