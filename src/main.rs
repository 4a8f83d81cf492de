use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use ibaprim::device::catalogue;
use ibaprim::layout::{write_gds, write_lef};

const USAGE: &str = "usage: ibaprim views [FOLDER]   writes gds/, spice/, lef/ and pcell_compare.tsv (default build)";

fn write_views(folder: &Path) -> Result<(), String> {
    for sub in ["gds", "spice", "lef"] {
        fs::create_dir_all(folder.join(sub)).map_err(|error| format!("cannot create {}/{}: {}", folder.display(), sub, error))?;
    }
    let mut list = String::from("gds\tcell\tpcell\tparams\n");
    for device in catalogue() {
        let name = device.name().to_string();
        let gds = folder.join("gds").join(format!("{}.gds", name));
        write_gds(&[&device.core, &device.top], &gds)?;
        let spice = folder.join("spice").join(format!("{}.spice", name));
        fs::write(&spice, device.subckt.to_spice()).map_err(|error| format!("cannot write {}: {}", spice.display(), error))?;
        write_lef(vec![device.lef()], &folder.join("lef").join(format!("{}.lef", name)))?;
        list.push_str(&format!("{}\t{}\t{}\t{}\n", gds.display(), device.core.name, device.pcell, device.pcell_params));
    }
    let tsv = folder.join("pcell_compare.tsv");
    fs::write(&tsv, list).map_err(|error| format!("cannot write {}: {}", tsv.display(), error))
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let folder = match args.as_slice() {
        [command] if command == "views" => PathBuf::from("build"),
        [command, folder] if command == "views" => PathBuf::from(folder),
        _ => {
            eprintln!("{}", USAGE);
            return ExitCode::from(2);
        }
    };
    match write_views(&folder) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("ibaprim: {}", error);
            ExitCode::FAILURE
        }
    }
}
