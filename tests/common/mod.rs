// Helpers shared by the integration tests that read the cases under tests/cases

// each test crate uses a part of them
#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

/// The .toml files of `folder`, sorted; a folder without one fails the test
pub fn cases(folder: &str) -> Vec<PathBuf> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(folder)
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|e| e == "toml"))
        .collect();
    files.sort();
    assert!(!files.is_empty(), "no cases in {folder}");
    files
}

/// An empty folder of the test's own, because tests run in parallel
pub fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

pub fn run_build(description: &Path, folder: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .arg("build")
        .arg(description)
        .arg(folder)
        .output()
        .unwrap()
}

/// Builds a description into the test's own folder and returns its GDS
pub fn built_from(description: &Path, test: &str) -> PathBuf {
    let folder = scratch(test);
    let output = run_build(description, &folder);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let stem = description.file_stem().unwrap().to_str().unwrap();
    folder.join(format!("{stem}.gds"))
}

pub struct Run {
    pub code: i32,
    pub text: String,
}

/// inset-bridge check on DESCRIPTION GDS pairs
pub fn check(pairs: &[(PathBuf, PathBuf)]) -> Run {
    let mut command = Command::new(env!("CARGO_BIN_EXE_inset-bridge"));
    command.arg("check");
    for (description, gds) in pairs {
        command.arg(description).arg(gds);
    }
    let output = command.output().unwrap();
    Run {
        code: output.status.code().unwrap(),
        text: String::from_utf8_lossy(&output.stdout).to_string(),
    }
}

/// The kit's combined model library under PDK_ROOT; a machine without it fails the test
pub fn kit_library() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let library = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(library.is_file(), "{} is missing", library.display());
    library
}

/// Runs `deck` in `folder` with one ngspice thread and returns its log. ngspice often exits 0
/// after a failed analysis, so an error in the log fails the test as well.
pub fn ngspice(folder: &Path, deck: &str) -> String {
    let run = Command::new("ngspice")
        .args(["-b", deck])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice is needed for this test");
    let log =
        String::from_utf8_lossy(&run.stdout).to_string() + &String::from_utf8_lossy(&run.stderr);
    assert!(
        run.status.success() && !log.to_lowercase().contains("error"),
        "{deck}: {log}"
    );
    log
}

/// The value printed on a line `name = number`
pub fn printed(stdout: &str, name: &str) -> f64 {
    stdout
        .lines()
        .find_map(|line| line.strip_prefix(&format!("{name} = ")))
        .unwrap_or_else(|| panic!("{name} not printed in '{stdout}'"))
        .trim()
        .parse()
        .unwrap()
}

/// Writes the schematic netlist of a block description into `folder`
pub fn block_netlist(description: &Path, folder: &Path) {
    let output = Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .arg("netlist")
        .arg(description)
        .arg(folder)
        .output()
        .unwrap();
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
}
