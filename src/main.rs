use std::path::{Path, PathBuf};
use std::process::ExitCode;

use inset_bridge::{describe, primitive, sizing, views};

fn usage() -> ExitCode {
    eprintln!("usage: inset-bridge build DESCRIPTION.toml OUTPUT_FOLDER");
    eprintln!("       inset-bridge size BLOCK.toml");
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

fn run_build(description: &str, folder: &str) -> ExitCode {
    match build(Path::new(description), Path::new(folder)) {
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

fn run_size(block: &str) -> ExitCode {
    match sizing::size(Path::new(block)) {
        Ok(report) => {
            print!("{report}");
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("error: {error}");
            ExitCode::FAILURE
        }
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().collect();
    match (args.get(1).map(String::as_str), args.len()) {
        (Some("build"), 4) => run_build(&args[2], &args[3]),
        (Some("size"), 3) => run_size(&args[2]),
        _ => usage(),
    }
}
