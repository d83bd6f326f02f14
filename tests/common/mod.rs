// Helpers shared by the integration tests that read the cases under tests/cases

use std::path::PathBuf;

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
