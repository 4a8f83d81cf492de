use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use ibaprim::constants::Constants;
use ibaprim::device::catalogue;
use ibaprim::layout::{write_gds, write_lef, Cell};
use ibaprim::netlist::Subckt;
use lef21::LefMacro;
use ibaprim::prim;
use ibaprim::samples::{self, Deck};

const USAGE: &str = "usage: ibaprim views [FOLDER]              writes gds/, spice/, lef/ and pcell_compare.tsv (default build)
       ibaprim samples DECK RUN OUT        writes the sample tables of the ngspice run of DECK in folder RUN to folder OUT
       ibaprim fit SAMPLES CONSTANTS       fits the tables in folder SAMPLES and writes the constants file";

/// Writes the GDS, the subcircuit and the LEF of one top cell, and gives the GDS path.
fn write_cell(folder: &Path, cells: &[&Cell], subckt: &Subckt, lef: LefMacro) -> Result<PathBuf, String> {
    let name = &subckt.name;
    let gds = folder.join("gds").join(format!("{}.gds", name));
    write_gds(cells, &gds)?;
    let spice = folder.join("spice").join(format!("{}.spice", name));
    fs::write(&spice, subckt.to_spice()).map_err(|error| format!("cannot write {}: {}", spice.display(), error))?;
    write_lef(vec![lef], &folder.join("lef").join(format!("{}.lef", name)))?;
    Ok(gds)
}

fn write_views(folder: &Path) -> Result<(), String> {
    for sub in ["gds", "spice", "lef"] {
        fs::create_dir_all(folder.join(sub)).map_err(|error| format!("cannot create {}/{}: {}", folder.display(), sub, error))?;
    }
    let mut list = String::from("gds\tcell\tpcell\tparams\n");
    for device in catalogue() {
        let gds = write_cell(folder, &[&device.core, &device.top], &device.subckt, device.lef())?;
        list.push_str(&format!("{}\t{}\t{}\t{}\n", gds.display(), device.core.name, device.pcell, device.pcell_params));
    }
    for cell in prim::catalogue() {
        write_cell(folder, &cell.library(), &cell.subckt, cell.lef())?;
    }
    let tsv = folder.join("pcell_compare.tsv");
    fs::write(&tsv, list).map_err(|error| format!("cannot write {}: {}", tsv.display(), error))
}

fn write_samples(deck: &Path, run: &Path, out: &Path) -> Result<(), String> {
    let deck = Deck::read(deck)?;
    fs::create_dir_all(out).map_err(|error| format!("cannot create {}: {}", out.display(), error))?;
    for table in samples::from_run(&deck, run)? {
        let path = out.join(samples::file_name(&table)?);
        fs::write(&path, table.to_text()).map_err(|error| format!("cannot write {}: {}", path.display(), error))?;
    }
    Ok(())
}

fn write_constants(folder: &Path, out: &Path) -> Result<(), String> {
    let constants = Constants::from_folder(folder)?;
    if let Some(parent) = out.parent() {
        fs::create_dir_all(parent).map_err(|error| format!("cannot create {}: {}", parent.display(), error))?;
    }
    fs::write(out, constants.to_toml()).map_err(|error| format!("cannot write {}: {}", out.display(), error))
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let words: Vec<&str> = args.iter().map(String::as_str).collect();
    let result = match words.as_slice() {
        ["views"] => write_views(&PathBuf::from("build")),
        ["views", folder] => write_views(&PathBuf::from(folder)),
        ["samples", deck, run, out] => write_samples(Path::new(deck), Path::new(run), Path::new(out)),
        ["fit", folder, out] => write_constants(Path::new(folder), Path::new(out)),
        _ => {
            eprintln!("{}", USAGE);
            return ExitCode::from(2);
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("ibaprim: {}", error);
            ExitCode::FAILURE
        }
    }
}
