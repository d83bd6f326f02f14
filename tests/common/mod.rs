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
