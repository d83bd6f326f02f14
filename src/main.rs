use std::path::{Path, PathBuf};
use std::process::ExitCode;

use inset_bridge::block::{self, BlockError};
use inset_bridge::loopbreak::{self, Probe};
use inset_bridge::{
    checks, complementary, dcfit, describe, loopgain, mc, mirror, primitive, ratio, resistor_array,
    sizing, views,
};

fn usage() -> ExitCode {
    eprintln!("usage: inset-bridge build DESCRIPTION.toml OUTPUT_FOLDER");
    eprintln!("       inset-bridge netlist BLOCK.toml OUTPUT_FOLDER");
    eprintln!("       inset-bridge size BLOCK.toml");
    eprintln!("       inset-bridge dc-fit SURFACE_FILE --predicted-k K");
    eprintln!("       inset-bridge dc-fit SURFACE_FILE --block BLOCK.toml --corner CORNER");
    eprintln!(
        "       inset-bridge loop-break NETLIST OUTPUT --top CELL --path XA/XB|. --pin DEVICE:PIN [--pin ...] --probe NAME"
    );
    eprintln!("       inset-bridge loop-margin FOLDER LOOP POINT [POINT ...]");
    eprintln!("       inset-bridge mc RUNS_FOLDER --limits LIMITS.toml --samples N [--run TEXT]");
    eprintln!("       inset-bridge check DESCRIPTION.toml GDS [DESCRIPTION.toml GDS ...]");
    eprintln!(
        "       inset-bridge ratio-error CURRENTS --reference NAME:UNITS --output NAME:UNITS [--output ...] --drain V"
    );
    ExitCode::from(2)
}

/// Checks and draws everything before the first file is written, so a rejected description leaves nothing
fn build(description: &Path, folder: &Path) -> Result<String, String> {
    let at = |problem: &dyn std::fmt::Display| format!("{}: {problem}", description.display());
    let described = describe::read(description).map_err(|e| at(&e))?;
    let (cell, placed) = match &described {
        describe::Described::Pair(spec) => primitive::pair_placed(spec)
            .map(|(cell, placed)| (cell, placed.text()))
            .map_err(|e| at(&e))?,
        describe::Described::Complementary(spec) => complementary::draw(spec)
            .map(|(cell, joined)| (cell, joined.text()))
            .map_err(|e| at(&e))?,
        describe::Described::Mirror(spec) => mirror::mirror_placed(spec)
            .map(|(cell, placed)| (cell, mirror::placed_text(&placed)))
            .map_err(|e| at(&e))?,
        describe::Described::Resistor(spec) => resistor_array::array_placed(spec)
            .map(|(cell, placed)| (cell, placed.text()))
            .map_err(|e| at(&e))?,
    };
    let spice = views::spice::subcircuit(&cell);
    std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    let gds = folder.join(format!("{}.gds", cell.name));
    let lef = folder.join(format!("{}.lef", cell.name));
    let netlist = folder.join(format!("{}.spice", cell.name));
    views::gds::write(&cell, &gds)?;
    views::lef::write(&cell, &lef)?;
    std::fs::write(&netlist, spice).map_err(|e| format!("{}: {e}", netlist.display()))?;
    Ok(format!(
        "placed {}: {}\n{}",
        cell.name,
        placed,
        written(vec![gds, lef, netlist])
    ))
}

/// Writes FOLDER/NAME.spice, and nothing at all for a refused description
fn netlist(description: &Path, folder: &Path) -> Result<Vec<PathBuf>, Vec<String>> {
    let at = |problem: &dyn std::fmt::Display| format!("{}: {problem}", description.display());
    let block = block::read_block(description).map_err(|error| match error {
        BlockError::Refused(problems) => problems.iter().map(|p| at(p)).collect(),
        other => vec![at(&other)],
    })?;
    let text = views::spice::block(&block, &description.display().to_string());
    let file = folder.join(format!("{}.spice", block.name()));
    std::fs::create_dir_all(folder).map_err(|e| vec![format!("{}: {e}", folder.display())])?;
    std::fs::write(&file, text).map_err(|e| vec![format!("{}: {e}", file.display())])?;
    Ok(vec![file])
}

/// The gain-model row compares the fit with a given K, or with the K that the sizing code
/// predicts at the run's corner
fn dc_fit(surface: &Path, predicted_k: Result<f64, String>) -> Result<String, Vec<String>> {
    let predicted_k = predicted_k.map_err(|e| vec![e])?;
    let figures = dcfit::read(surface).map_err(|e| vec![e])?;
    Ok(figures.report(predicted_k))
}

/// RUNS_FOLDER is the folder of one bench that signoff sim leaves, spec/BENCH, so its name is the bench
fn monte_carlo(
    folder: &Path,
    limits: &Path,
    samples: &str,
    run: Option<&str>,
) -> Result<String, Vec<String>> {
    let count: usize = samples.parse().ok().filter(|&n| n >= 2).ok_or_else(|| {
        vec![format!(
            "--samples '{samples}' is not a count of at least 2"
        )]
    })?;
    let bench = folder
        .file_name()
        .map(|name| name.to_string_lossy().to_string())
        .ok_or_else(|| vec![format!("{}: names no bench", folder.display())])?;
    let limits_read = mc::read_limits(limits, &bench).map_err(|e| vec![e])?;
    let summary = mc::summarise(folder, &limits_read, count).map_err(|e| vec![e])?;
    let command = format!(
        "inset-bridge mc {} --limits {} --samples {count}",
        folder.display(),
        limits.display()
    );
    Ok(mc::report(&command, run, &summary))
}

fn given_k(text: &str) -> Result<f64, String> {
    text.parse()
        .ok()
        .filter(|k: &f64| k.is_finite())
        .ok_or_else(|| format!("--predicted-k '{text}' is not a number"))
}

/// Writes the netlist with one loop broken, and nothing when any name is not found
fn loop_break(arguments: &[&str]) -> Result<String, Vec<String>> {
    let (netlist, output, options) = match arguments {
        [netlist, output, options @ ..] => (netlist, output, options),
        _ => return Err(vec!["loop-break needs NETLIST and OUTPUT".to_string()]),
    };
    let mut top = None;
    let mut path = None;
    let mut pins = Vec::new();
    let mut name = None;
    let mut rest = options.iter();
    while let Some(option) = rest.next() {
        let value = rest
            .next()
            .ok_or_else(|| vec![format!("{option} needs a value")])?;
        match *option {
            "--top" => top = Some(value.to_string()),
            "--path" => path = Some(loopbreak::parse_path(value).map_err(|e| vec![e])?),
            "--pin" => pins.push(loopbreak::parse_pin(value).map_err(|e| vec![e])?),
            "--probe" => name = Some(value.to_string()),
            other => return Err(vec![format!("unknown option {other}")]),
        }
    }
    let missing = |what: &str| vec![format!("loop-break needs {what}")];
    let probe = Probe {
        top: top.ok_or_else(|| missing("--top"))?,
        path: path.ok_or_else(|| missing("--path"))?,
        pins,
        name: name.ok_or_else(|| missing("--probe"))?,
    };

    let text = std::fs::read_to_string(netlist).map_err(|e| vec![format!("{netlist}: {e}")])?;
    let broken =
        loopbreak::break_loop(&text, &probe).map_err(|e| vec![format!("{netlist}: {e}")])?;
    std::fs::write(output, &broken.text).map_err(|e| vec![format!("{output}: {e}")])?;
    let path = if probe.path.is_empty() {
        ".".to_string()
    } else {
        probe.path.join("/")
    };
    Ok(format!(
        "wrote {output}: {path} broken at net {} of {}\n",
        broken.net, broken.cell
    ))
}

/// The mirror bench's currents against the members' unit counts
fn ratio_error(arguments: &[&str]) -> Result<String, Vec<String>> {
    let (file, options) = match arguments {
        [file, options @ ..] => (file, options),
        _ => return Err(vec!["ratio-error needs CURRENTS".to_string()]),
    };
    let mut reference = None;
    let mut outputs = Vec::new();
    let mut drain = None;
    let mut rest = options.iter();
    while let Some(option) = rest.next() {
        let value = rest
            .next()
            .ok_or_else(|| vec![format!("{option} needs a value")])?;
        match *option {
            "--reference" => reference = Some(ratio::Share::parse(value).map_err(|e| vec![e])?),
            "--output" => outputs.push(ratio::Share::parse(value).map_err(|e| vec![e])?),
            "--drain" => {
                drain = Some(
                    value
                        .parse::<f64>()
                        .map_err(|_| vec![format!("--drain '{value}' is not a number")])?,
                )
            }
            other => return Err(vec![format!("unknown option {other}")]),
        }
    }
    let reference = reference.ok_or_else(|| vec!["ratio-error needs --reference".to_string()])?;
    let drain = drain.ok_or_else(|| vec!["ratio-error needs --drain".to_string()])?;
    if outputs.is_empty() {
        return Err(vec!["ratio-error needs an --output".to_string()]);
    }
    let text = std::fs::read_to_string(file).map_err(|e| vec![format!("{file}: {e}")])?;
    let errors = ratio::errors(&text, &reference, &outputs, drain)
        .map_err(|e| vec![format!("{file}: {e}")])?;
    ratio::report(&errors).map_err(|e| vec![format!("{file}: {e}")])
}

fn written(files: Vec<PathBuf>) -> String {
    files
        .iter()
        .map(|file| format!("wrote {}\n", file.display()))
        .collect()
}

fn finish(result: Result<String, Vec<String>>) -> ExitCode {
    match result {
        Ok(text) => {
            print!("{text}");
            ExitCode::SUCCESS
        }
        Err(errors) => {
            for error in errors {
                eprintln!("error: {error}");
            }
            ExitCode::FAILURE
        }
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().collect();
    let args: Vec<&str> = args.iter().map(String::as_str).collect();
    match args.as_slice() {
        [_, "build", description, folder] => {
            finish(build(Path::new(description), Path::new(folder)).map_err(|e| vec![e]))
        }
        [_, "netlist", description, folder] => {
            finish(netlist(Path::new(description), Path::new(folder)).map(written))
        }
        [_, "size", block] => finish(sizing::size(Path::new(block)).map_err(|e| vec![e])),
        [_, "dc-fit", surface, "--predicted-k", k] | [_, "dc-fit", "--predicted-k", k, surface] => {
            finish(dc_fit(Path::new(surface), given_k(k)))
        }
        [_, "dc-fit", surface, "--block", block, "--corner", corner] => finish(dc_fit(
            Path::new(surface),
            sizing::predict_k(Path::new(block), corner),
        )),
        [_, "loop-break", rest @ ..] => finish(loop_break(rest)),
        [_, "ratio-error", rest @ ..] => finish(ratio_error(rest)),
        [_, "loop-margin", folder, name, points @ ..] => {
            let points: Vec<String> = points.iter().map(|p| p.to_string()).collect();
            finish(loopgain::report(Path::new(folder), name, &points))
        }
        [_, "mc", folder, "--limits", limits, "--samples", samples] => finish(monte_carlo(
            Path::new(folder),
            Path::new(limits),
            samples,
            None,
        )),
        [
            _,
            "mc",
            folder,
            "--limits",
            limits,
            "--samples",
            samples,
            "--run",
            run,
        ] => finish(monte_carlo(
            Path::new(folder),
            Path::new(limits),
            samples,
            Some(run),
        )),
        [_, "check", pairs @ ..] => match checks::from_arguments(pairs) {
            Some(report) => {
                print!("{}", report.text());
                report.status()
            }
            None => usage(),
        },
        _ => usage(),
    }
}
