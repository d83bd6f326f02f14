use std::path::{Path, PathBuf};
use std::process::ExitCode;

use inset_bridge::{dcfit, describe, primitive, views};

fn usage() -> ExitCode {
    eprintln!("usage: inset-bridge build DESCRIPTION.toml OUTPUT_FOLDER");
    eprintln!("       inset-bridge dc-fit SURFACE_FILE --predicted-k K");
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

fn dc_fit(surface: &Path, predicted_k: &str) -> Result<String, String> {
    let predicted_k: f64 = predicted_k
        .parse()
        .ok()
        .filter(|k: &f64| k.is_finite())
        .ok_or_else(|| format!("--predicted-k '{predicted_k}' is not a number"))?;
    let figures = dcfit::read(surface)?;
    Ok(figures.report(predicted_k))
}

fn finish(result: Result<String, String>) -> ExitCode {
    match result {
        Ok(text) => {
            print!("{text}");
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
    let args: Vec<&str> = args.iter().map(String::as_str).collect();
    match args.as_slice() {
        [_, "build", description, folder] => finish(
            build(Path::new(description), Path::new(folder)).map(|files| {
                files
                    .iter()
                    .map(|file| format!("wrote {}\n", file.display()))
                    .collect()
            }),
        ),
        [_, "dc-fit", surface, "--predicted-k", k] | [_, "dc-fit", "--predicted-k", k, surface] => {
            finish(dc_fit(Path::new(surface), k))
        }
        _ => usage(),
    }
}
