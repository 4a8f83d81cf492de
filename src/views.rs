//! The views of a generated cell and the writer that puts them on disk.

use std::fs;
use std::path::{Path, PathBuf};

use lef21::LefMacro;

use crate::geom::Rect;
use crate::layout::{lef_macro, write_gds, write_lef, Cell, Port};
use crate::netlist::Subckt;
use crate::tech::Metal;

/// The SG13_dev PCell that the core cell of a device must equal, for the layer comparison.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PcellReference {
    core: String,
    pcell: &'static str,
    params: String,
}

impl PcellReference {
    pub(crate) fn new(core: &str, pcell: &'static str, params: String) -> Self {
        PcellReference { core: core.to_string(), pcell, params }
    }

    /// Name of the bare device cell that the comparison reads (such as hvn_w2u_l1u_ng2_core).
    pub fn core(&self) -> &str {
        &self.core
    }

    /// PCell name in the SG13_dev library (nmosHV, pmosHV or cmim).
    pub fn pcell(&self) -> &str {
        self.pcell
    }

    /// PCell parameters as the comparison passes them, such as `w=2u,l=1u,ng=2`.
    pub fn params(&self) -> &str {
        &self.params
    }
}

/// Every view of one generated cell, a device cell or a primitive alike.
///
/// The layout holds the cells in write order, children first and the top cell last, with the
/// top cell's lower-left corner at the origin. The ports are listed in the order of the
/// subcircuit's ports, and each carries all metal of its net, which is what the LEF pin lists.
#[derive(Clone, Debug)]
pub struct CellViews {
    cells: Vec<Cell>,
    ports: Vec<Port>,
    subckt: Subckt,
    pcell: Option<PcellReference>,
    obstructions: Vec<(Metal, Rect)>,
}

impl CellViews {
    pub(crate) fn new(cells: Vec<Cell>, ports: Vec<Port>, subckt: Subckt, pcell: Option<PcellReference>) -> Self {
        assert!(!cells.is_empty(), "a generated cell has a top cell");
        CellViews { cells, ports, subckt, pcell, obstructions: Vec::new() }
    }

    /// The same views with the metal of inner nets, which the LEF lists as obstructions.
    pub(crate) fn with_obstructions(mut self, obstructions: Vec<(Metal, Rect)>) -> Self {
        self.obstructions = obstructions;
        self
    }

    /// The top cell, whose name is the name of every view.
    pub fn top(&self) -> &Cell {
        self.cells.last().expect("a generated cell has a top cell")
    }

    /// Cell name, such as hvn_w40u_l1u_ng8 or ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u.
    pub fn name(&self) -> &str {
        &self.top().name
    }

    /// Every GDS cell in write order, the top cell last.
    pub fn cells(&self) -> &[Cell] {
        &self.cells
    }

    /// The cells as a library that [`Cell::flat_rects`] and [`Cell::bbox`] can look placements up in.
    pub fn library(&self) -> Vec<&Cell> {
        self.cells.iter().collect()
    }

    /// Ports in the order of the subcircuit's ports.
    pub fn ports(&self) -> &[Port] {
        &self.ports
    }

    /// The subcircuit that LVS compares the layout with.
    pub fn subckt(&self) -> &Subckt {
        &self.subckt
    }

    /// The PCell that the core cell matches, for a device cell; None for a primitive.
    pub fn pcell(&self) -> Option<&PcellReference> {
        self.pcell.as_ref()
    }

    /// Bounding box of the top cell in nm, which starts at the origin.
    pub fn bbox(&self) -> Rect {
        self.top().bbox(&self.library()).expect("a generated cell draws something")
    }

    /// Metal of the nets that are no port, in nm.
    pub fn obstructions(&self) -> &[(Metal, Rect)] {
        &self.obstructions
    }

    /// The LEF abstract: CLASS BLOCK, the size of the bounding box, one pin for each port and
    /// the metal of the inner nets as obstructions.
    pub fn lef(&self) -> LefMacro {
        lef_macro(self.name(), self.bbox(), &self.ports, &self.obstructions)
    }
}

/// Paths of the three views of one cell, as [`write_views`] writes them.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ViewPaths {
    /// `gds/NAME.gds`, the top cell and every cell that it places.
    pub gds: PathBuf,
    /// `spice/NAME.spice`, the subcircuit.
    pub spice: PathBuf,
    /// `lef/NAME.lef`, the abstract.
    pub lef: PathBuf,
}

/// Writes the GDS, the SPICE subcircuit and the LEF of a cell into the subfolders gds/, spice/
/// and lef/ of `folder`, creating them as needed, and gives the paths.
///
/// The files are the same byte for byte on every run, because the GDS carries fixed dates.
/// It fails when a folder or file cannot be written.
pub fn write_views(cell: &CellViews, folder: &Path) -> Result<ViewPaths, String> {
    let name = cell.name();
    let paths = ViewPaths {
        gds: folder.join("gds").join(format!("{}.gds", name)),
        spice: folder.join("spice").join(format!("{}.spice", name)),
        lef: folder.join("lef").join(format!("{}.lef", name)),
    };
    for path in [&paths.gds, &paths.spice, &paths.lef] {
        let parent = path.parent().expect("a view path has a folder");
        fs::create_dir_all(parent).map_err(|error| format!("cannot create {}: {}", parent.display(), error))?;
    }
    write_gds(&cell.library(), &paths.gds)?;
    fs::write(&paths.spice, cell.subckt.to_spice())
        .map_err(|error| format!("cannot write {}: {}", paths.spice.display(), error))?;
    write_lef(vec![cell.lef()], &paths.lef)?;
    Ok(paths)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Point;
    use crate::tech::{M1, METAL1};

    fn probe() -> CellViews {
        let mut top = Cell::new("probe");
        top.rect(METAL1, Rect::new(0, 0, 400, 300));
        let port = Port::on("A", M1, vec![Rect::new(0, 0, 400, 300)], Point::new(200, 150));
        CellViews::new(vec![top], vec![port], Subckt::new("probe", &["A"]), None)
    }

    #[test]
    fn writes_three_views_into_subfolders() {
        let folder = std::env::temp_dir().join(format!("ibaprim-views-{}", std::process::id()));
        let paths = write_views(&probe(), &folder).unwrap();
        assert_eq!(paths.gds, folder.join("gds/probe.gds"));
        assert!(fs::read_to_string(&paths.spice).unwrap().contains(".subckt probe A\n"));
        assert!(fs::read_to_string(&paths.lef).unwrap().contains("PIN A"));
        let first = fs::read(&paths.gds).unwrap();
        write_views(&probe(), &folder).unwrap();
        assert_eq!(fs::read(&paths.gds).unwrap(), first);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn unwritable_folder_fails() {
        let file = std::env::temp_dir().join(format!("ibaprim-views-file-{}", std::process::id()));
        fs::write(&file, "not a folder").unwrap();
        let error = write_views(&probe(), &file).unwrap_err();
        assert!(error.starts_with("cannot create"), "{}", error);
        fs::remove_file(&file).unwrap();
    }
}
