use std::path::{Path, PathBuf};
use std::process::ExitCode;

use inset_bridge::{describe, primitive, views};

fn usage() -> ExitCode {
    eprintln!("usage: inset-bridge build DESCRIPTION.toml OUTPUT_FOLDER");
    ExitCode::from(2)
}

/// Checks and draws everything before the first file is written, so a rejected description leaves nothing
fn build(description: &Path, folder: &Path) -> Result<Vec<PathBuf>, String> {
    let spec =
        describe::read_pair(description).map_err(|e| format!("{}: {e}", description.display()))?;
    let cell = primitive::pair(&spec).map_err(|e| format!("{}: {e}", description.display()))?;
    let spice = views::spice::subcircuit(&cell);
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let gds = folder.join(format!("{}.gds", cell.name));
    let lef = folder.join(format!("{}.lef", cell.name));
    let netlist = folder.join(format!("{}.spice", cell.name));
    views::gds::write(&cell, &gds)?;
    views::lef::write(&cell, &lef)?;
    std::fs::write(&netlist, spice).map_err(|e| format!("{}: {e}", netlist.display()))?;
    Ok(vec![gds, lef, netlist])
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().collect();
    if args.len() != 4 || args[1] != "build" {
        return usage();
    }
    match build(Path::new(&args[2]), Path::new(&args[3])) {
        Ok(files) => {
            for file in files {
                println!("wrote {}", file.display());
            }
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("error: {error}");
            ExitCode::FAILURE
        }
    }
}
