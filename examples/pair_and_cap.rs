use std::path::Path;

use ibaprim::device::{cmim, CmimParams, MosKind};
use ibaprim::prim::pair::{pair, PairParams};
use ibaprim::views::write_views;

fn main() -> Result<(), Box<dyn std::error::Error>> {
    let folder = std::env::args().nth(1).unwrap_or_else(|| "views".to_string());
    let input_pair = PairParams::from_sizes(MosKind::HvNmos, 5_000, 1_000, 8, "ABBA", 1, 500)?;
    let unit = CmimParams::new(5_000, 5_000)?;
    for cell in [pair(&input_pair)?, cmim(&unit)] {
        let paths = write_views(&cell, Path::new(&folder))?;
        println!("{} written to {}", cell.name(), paths.gds.display());
    }
    Ok(())
}
