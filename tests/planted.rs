// The planted test bugs under tests/faults: each says in its first lines that it is a deliberate test bug,
// every patch still applies to the file it names as that file stands, and nothing under src names a planted file.

use std::fs;
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn files_under(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for entry in fs::read_dir(folder).expect("folder reads") {
        let path = entry.expect("entry reads").path();
        if path.is_dir() {
            found.extend(files_under(&path));
        } else {
            found.push(path);
        }
    }
    found.sort();
    found
}

// the removed and the added lines of a unified diff, without their leading sign
fn changed_lines(patch: &str) -> (Vec<String>, Vec<String>) {
    let mut removed = Vec::new();
    let mut added = Vec::new();
    let mut in_hunk = false;
    for line in patch.lines() {
        if line.starts_with("@@") {
            in_hunk = true;
        } else if !in_hunk {
            continue;
        } else if let Some(rest) = line.strip_prefix('-') {
            removed.push(rest.to_string());
        } else if let Some(rest) = line.strip_prefix('+') {
            added.push(rest.to_string());
        }
    }
    (removed, added)
}

#[test]
fn every_planted_file_says_it_is_a_deliberate_test_bug_in_its_first_lines() {
    let files = files_under(&root().join("tests/faults"));
    assert!(files.len() >= 4, "tests/faults holds {} files", files.len());
    for file in files {
        let text = fs::read_to_string(&file).expect("planted file reads");
        let head: String = text
            .lines()
            .take(3)
            .collect::<Vec<_>>()
            .join("\n")
            .to_lowercase();
        assert!(
            head.contains("deliberate test bug"),
            "{} does not say in its first three lines that it is a deliberate test bug",
            file.display()
        );
    }
}

// the file that a unified diff patches, from its +++ line
fn target(patch: &str) -> Option<&str> {
    patch
        .lines()
        .find_map(|line| line.strip_prefix("+++ b/"))
        .map(|rest| rest.split('\t').next().unwrap_or(rest).trim())
}

const PATCHES: [(&str, &str); 5] = [
    ("abab_wiring.patch", "src/primitive.rs"),
    ("fewest_breaks.patch", "src/primitive.rs"),
    ("loop_bench_msf_only.patch", "benches/mbts/loop.sh"),
    ("loop_bench_one_sink_unit.patch", "benches/mbts/loop.sh"),
    ("m6_half_width.patch", "blocks/mbts_multiplier.toml"),
];

#[test]
fn every_patch_removes_lines_its_file_has_and_adds_lines_it_lacks() {
    let patches: Vec<PathBuf> = files_under(&root().join("tests/faults"))
        .into_iter()
        .filter(|f| f.extension().is_some_and(|e| e == "patch"))
        .collect();
    let names: Vec<String> = patches
        .iter()
        .map(|f| f.file_name().unwrap().to_string_lossy().into_owned())
        .collect();
    let listed: Vec<&str> = PATCHES.iter().map(|(name, _)| *name).collect();
    assert_eq!(names, listed);
    for (file, (_, expected)) in patches.iter().zip(PATCHES) {
        let patch = fs::read_to_string(file).expect("patch reads");
        assert_eq!(target(&patch), Some(expected), "{}", file.display());
        let source = fs::read_to_string(root().join(expected)).expect("source reads");
        let source_lines: Vec<&str> = source.lines().collect();
        let (removed, added) = changed_lines(&patch);
        assert!(
            !removed.is_empty() && !added.is_empty(),
            "{} has no hunk",
            file.display()
        );
        for line in &removed {
            assert!(
                source_lines.contains(&line.as_str()),
                "{} removes a line that {expected} lacks: {line}",
                file.display()
            );
        }
        for line in &added {
            assert!(
                !source_lines.contains(&line.as_str()),
                "{}: {expected} already holds a planted line: {line}",
                file.display()
            );
        }
    }
}

#[test]
fn changed_lines_reads_signs_only_inside_hunks() {
    let patch = "header\n--- a/x\n+++ b/x\n@@ -1,2 +1,2 @@\n keep\n-old\n+new\n";
    let (removed, added) = changed_lines(patch);
    assert_eq!(removed, vec!["old".to_string()]);
    assert_eq!(added, vec!["new".to_string()]);
    assert_eq!(target(patch), Some("x"));
    assert_eq!(target("no header\n"), None);
}

#[test]
fn no_source_file_names_a_planted_file() {
    for file in files_under(&root().join("src")) {
        let text = fs::read_to_string(&file).expect("source reads");
        for name in [
            "tests/faults",
            "abab_wiring",
            "fewest_breaks",
            "open_ring.py",
            "deliberate test bug",
        ] {
            assert!(
                !text.to_lowercase().contains(name),
                "{} names {name}",
                file.display()
            );
        }
    }
}
