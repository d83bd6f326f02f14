use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;

const CASES: &str = "tests/cases/probe";

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("probe")
        .join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn inset_bridge(args: &[&str], folder: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .args(args)
        .current_dir(folder)
        .output()
        .unwrap()
}

fn loop_break(netlist: &Path, output: &Path, options: &[&str]) -> Output {
    let mut args = vec![
        "loop-break",
        netlist.to_str().unwrap(),
        output.to_str().unwrap(),
    ];
    args.extend_from_slice(options);
    inset_bridge(&args, Path::new("."))
}

fn case(name: &str) -> PathBuf {
    std::fs::canonicalize(Path::new(CASES).join(name)).unwrap()
}

/// Element lines of each subcircuit, words lowercased
fn subcircuits(text: &str) -> BTreeMap<String, Vec<Vec<String>>> {
    let mut found = BTreeMap::new();
    let mut open: Option<(String, Vec<Vec<String>>)> = None;
    for line in text
        .lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('*'))
    {
        let words: Vec<String> = line.split_whitespace().map(str::to_lowercase).collect();
        match words[0].as_str() {
            ".subckt" => open = Some((words[1].clone(), Vec::new())),
            ".ends" => {
                let (name, lines) = open.take().unwrap();
                found.insert(name, lines);
            }
            _ => {
                if let Some((_, lines)) = open.as_mut() {
                    lines.push(words);
                }
            }
        }
    }
    found
}

fn line<'a>(
    cells: &'a BTreeMap<String, Vec<Vec<String>>>,
    cell: &str,
    element: &str,
) -> &'a [String] {
    cells
        .get(cell)
        .unwrap_or_else(|| panic!("no subcircuit {cell}"))
        .iter()
        .find(|words| words[0] == element)
        .unwrap_or_else(|| panic!("no {element} in {cell}"))
}

fn broken_nested(pins: &[&str], test: &str) -> (PathBuf, String) {
    let folder = scratch(test);
    let output = folder.join("nested_probed.spice");
    let mut options = vec!["--top", "chip", "--path", "XU1/XL2", "--probe", "p"];
    for pin in pins {
        options.extend_from_slice(&["--pin", pin]);
    }
    let run = loop_break(&case("nested.spice"), &output, &options);
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    let text = std::fs::read_to_string(&output).unwrap();
    (output, text)
}

#[test]
fn only_the_path_is_copied_and_broken() {
    let (_, text) = broken_nested(&["M2:gate"], "path_only");
    let cells = subcircuits(&text);

    assert_eq!(line(&cells, "chip", "xu1").last().unwrap(), "pair_p");
    assert_eq!(line(&cells, "chip", "xu2").last().unwrap(), "pair");
    assert_eq!(line(&cells, "pair_p", "xl1").last().unwrap(), "leaf");
    assert_eq!(line(&cells, "pair_p", "xl2").last().unwrap(), "leaf_p");
    assert_eq!(line(&cells, "pair", "xl2").last().unwrap(), "leaf");

    // the continuation of M2 is joined, and only its gate moves
    assert_eq!(
        line(&cells, "leaf_p", "m2"),
        ["m2", "out", "d_p", "0", "0", "nch", "w=10u", "l=1u"]
    );
    assert_eq!(line(&cells, "leaf", "m2")[2], "d");
    assert_eq!(line(&cells, "leaf_p", "m1")[1], "d");
    assert_eq!(line(&cells, "leaf_p", "xc")[1], "d");
    assert_eq!(
        line(&cells, "leaf_p", "vloop_p"),
        ["vloop_p", "d", "d_p", "dc", "0", "ac", "0"]
    );
    assert_eq!(
        line(&cells, "leaf_p", "iloop_p"),
        ["iloop_p", "0", "d", "dc", "0", "ac", "0"]
    );
    assert!(
        !cells["leaf"]
            .iter()
            .any(|words| words[0].starts_with("vloop"))
    );
    assert_eq!(cells.len(), 6);
}

#[test]
fn several_pins_on_one_net_move_together() {
    let (_, text) = broken_nested(&["M2:gate", "XC:a"], "two_pins");
    let cells = subcircuits(&text);
    assert_eq!(line(&cells, "leaf_p", "m2")[2], "d_p");
    assert_eq!(line(&cells, "leaf_p", "xc")[1], "d_p");
    assert_eq!(line(&cells, "leaf_p", "m1")[1], "d");
}

/// Node voltages that `vectors` name at the operating point of `netlist` in `folder`, with its top
/// called as `call`
fn operating_point(folder: &Path, netlist: &str, call: &str, vectors: &str) -> Vec<f64> {
    let deck = format!(
        "* operating point of {netlist}\n.include {netlist}\nvdd vdd 0 1.8\nva a 0 1.2\n\
         {call}\n.control\nset num_threads=1\nop\nprint {vectors}\n.endc\n.end\n"
    );
    std::fs::write(folder.join("op.sp"), deck).unwrap();
    let log = common::ngspice(folder, "op.sp");
    let printed: Vec<f64> = log
        .lines()
        .filter(|l| l.starts_with("v("))
        .filter_map(|l| l.split_once(" = "))
        .map(|(_, v)| v.trim().parse().unwrap())
        .collect();
    assert_eq!(printed.len(), vectors.split_whitespace().count(), "{log}");
    printed
}

/// The original and the probed netlist at the same operating point, the third vector (a loop's
/// gate net) away from both rails
fn same_operating_point(folder: &Path, netlists: [&str; 2], call: &str, vectors: &str) {
    let values: Vec<Vec<f64>> = netlists
        .iter()
        .map(|netlist| operating_point(folder, netlist, call, vectors))
        .collect();
    assert!(values[0][2] > 0.1 && values[0][2] < 1.7, "{values:?}");
    for (a, b) in values[0].iter().zip(&values[1]) {
        assert!((a - b).abs() < 1e-9, "{values:?}");
    }
}

/// At ac 0 the probe is a short, so the probed netlist has the original's operating point
#[test]
fn probe_leaves_the_operating_point_alone() {
    let (probed, _) = broken_nested(&["M2:gate"], "operating_point");
    let folder = probed.parent().unwrap();
    std::fs::copy(case("nested.spice"), folder.join("nested.spice")).unwrap();
    same_operating_point(
        folder,
        ["nested.spice", "nested_probed.spice"],
        "x1 a c e vdd chip",
        "v(c) v(e) v(x1.xu1.xl2.d) v(x1.xu2.xl2.d)",
    );
}

// With the path `.` the top's own device is broken in place: no cell is copied and the instance
// beside it keeps its loop
#[test]
fn a_device_of_the_top_breaks_in_place() {
    let folder = scratch("top_level");
    std::fs::copy(case("top_level.spice"), folder.join("top_level.spice")).unwrap();
    let output = folder.join("top_level_probed.spice");
    let run = loop_break(
        &folder.join("top_level.spice"),
        &output,
        &[
            "--top", "chip", "--path", ".", "--pin", "M2:gate", "--probe", "p",
        ],
    );
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert!(
        run.status.success(),
        "{}",
        String::from_utf8_lossy(&run.stderr)
    );
    assert!(stdout.contains(". broken at net d of chip"), "{stdout}");

    let text = std::fs::read_to_string(&output).unwrap();
    let cells = subcircuits(&text);
    assert_eq!(cells.len(), 2);
    assert_eq!(
        line(&cells, "chip", "m2"),
        ["m2", "c", "d_p", "0", "0", "nch", "w=10u", "l=1u"]
    );
    assert_eq!(line(&cells, "chip", "m1")[1], "d");
    assert_eq!(line(&cells, "chip", "xu").last().unwrap(), "leaf");
    assert_eq!(line(&cells, "leaf", "m2")[2], "d");
    assert_eq!(
        line(&cells, "chip", "vloop_p"),
        ["vloop_p", "d", "d_p", "dc", "0", "ac", "0"]
    );
    assert_eq!(
        line(&cells, "chip", "iloop_p"),
        ["iloop_p", "0", "d", "dc", "0", "ac", "0"]
    );

    same_operating_point(
        &folder,
        ["top_level.spice", "top_level_probed.spice"],
        "x1 a c e vdd chip",
        "v(c) v(e) v(x1.d)",
    );
}

#[test]
fn top_level_breaks_are_refused_where_they_cannot_hold() {
    let top_level = case("top_level.spice");
    let with = |top: &'static str, path: &'static str, pin: &'static str| {
        vec!["--top", top, "--path", path, "--pin", pin, "--probe", "p"]
    };
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (with("chip", ".", "M9:gate"), "chip has no device M9"),
        (with("chip", ".", "XU:gate"), "XU in chip has no pin gate"),
        (
            with("chip", ".", "M1:body"),
            "the pins are on ground in chip",
        ),
        (
            with("chip", "", "M2:gate"),
            "is not INSTANCE/INSTANCE/... or .",
        ),
        (
            with("chip", "./XU", "M2:gate"),
            "is not INSTANCE/INSTANCE/... or .",
        ),
        (
            with("chip", "..", "M2:gate"),
            "is not INSTANCE/INSTANCE/... or .",
        ),
    ];
    for (options, expected) in cases {
        refused(&options, &top_level, expected);
    }
    refused(
        &with("chip", ".", "M2:gate"),
        &case("top_called.spice"),
        "chip is called by board inside the netlist",
    );
}

fn refused(options: &[&str], netlist: &Path, expected: &str) {
    let folder = scratch(&format!(
        "refused_{}",
        netlist.file_stem().unwrap().to_str().unwrap()
    ));
    let output = folder.join("out.spice");
    let run = loop_break(netlist, &output, options);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success(), "accepted: {expected}");
    assert!(
        stderr.contains(expected),
        "expected '{expected}', got '{stderr}'"
    );
    assert!(!output.exists(), "wrote a netlist for: {expected}");
}

#[test]
fn refused_netlists_fail_with_their_first_line() {
    let mut files: Vec<PathBuf> = std::fs::read_dir(Path::new(CASES).join("refused"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .collect();
    files.sort();
    assert!(files.len() >= 10);
    for file in files {
        let text = std::fs::read_to_string(&file).unwrap();
        let expected = text
            .lines()
            .next()
            .unwrap()
            .strip_prefix("* refused: ")
            .unwrap();
        let options = [
            "--top", "top", "--path", "XU", "--pin", "XM1:gate", "--probe", "p",
        ];
        refused(&options, &file, expected);
    }
}

#[test]
fn unknown_names_in_the_arguments_fail() {
    let nested = case("nested.spice");
    let with =
        |top: &'static str, path: &'static str, pins: &[&'static str], probe: &'static str| {
            let mut options = vec!["--top", top, "--path", path, "--probe", probe];
            for pin in pins {
                options.extend_from_slice(&["--pin", pin]);
            }
            options
        };
    let cases: Vec<(Vec<&str>, &str)> = vec![
        (
            with("board", "XU1/XL2", &["M2:gate"], "p"),
            "no subcircuit board",
        ),
        (
            with("chip", "XU1/XL9", &["M2:gate"], "p"),
            "pair has no instance XL9",
        ),
        (
            with("chip", "XU1/XL2/M1", &["M2:gate"], "p"),
            "M1 in leaf is a device",
        ),
        (
            with("chip", "XU1/XL2", &["M9:gate"], "p"),
            "leaf has no device M9",
        ),
        (
            with("chip", "XU1/XL2", &["M2:grid"], "p"),
            "M2 in leaf has no pin grid",
        ),
        (
            with("chip", "XU1/XL2", &["XC:c"], "p"),
            "XC in leaf has no pin c (its pins are a, b)",
        ),
        (
            with("chip", "XU1/XL2", &["M2:gate", "M1:gate"], "p"),
            "M1:gate in leaf is on in",
        ),
        (
            with("chip", "XU1/XL2", &["M2:gate", "M2:gate"], "p"),
            "given twice",
        ),
        (with("chip", "XU1/XL2", &["M2:gate"], "p-1"), "not plain"),
        (with("chip", "XU1/XL2", &[], "p"), "no pin to move"),
        (
            with("chip", "XU1//XL2", &["M2:gate"], "p"),
            "is not INSTANCE/INSTANCE",
        ),
        (with("chip", "XU1/XL2", &["M2"], "p"), "is not DEVICE:PIN"),
    ];
    for (options, expected) in cases {
        refused(&options, &nested, expected);
    }
    refused(
        &["--top", "chip", "--path", "XU1"],
        &nested,
        "loop-break needs --probe",
    );
    refused(
        &["--top", "chip", "--path"],
        &nested,
        "--path needs a value",
    );
    refused(
        &[
            "--top", "chip", "--path", "XU1/XL2", "--pin", "M2:gate", "--probe", "p",
        ],
        Path::new("tests/cases/probe/missing.spice"),
        "missing.spice",
    );
}
