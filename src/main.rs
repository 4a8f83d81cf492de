use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use ibaprim::constants::Constants;
use ibaprim::device;
use ibaprim::prim;
use ibaprim::samples::{self, Deck};
use ibaprim::views::write_views;

const USAGE: &str = "usage: ibaprim views [FOLDER]              writes gds/, spice/, lef/ and pcell_compare.tsv (default build)
       ibaprim samples DECK RUN OUT        writes the sample tables of the ngspice run of DECK in folder RUN to folder OUT
       ibaprim fit SAMPLES CONSTANTS       fits the tables in folder SAMPLES and writes the constants file";

fn write_catalogue(folder: &Path) -> Result<(), String> {
    let mut list = String::from("gds\tcell\tpcell\tparams\n");
    for cell in device::catalogue().iter().chain(prim::catalogue().iter()) {
        let paths = write_views(cell, folder)?;
        if let Some(pcell) = cell.pcell() {
            list.push_str(&format!(
                "{}\t{}\t{}\t{}\n",
                paths.gds.display(),
                pcell.core(),
                pcell.pcell(),
                pcell.params()
            ));
        }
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
        ["views"] => write_catalogue(&PathBuf::from("build")),
        ["views", folder] => write_catalogue(&PathBuf::from(folder)),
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
