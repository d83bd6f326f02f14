mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use gds21::{GdsElement, GdsLibrary};

use common::cases;

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn run(description: &Path, folder: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .arg("build")
        .arg(description)
        .arg(folder)
        .output()
        .unwrap()
}

/// Each test builds into its own folder, because tests run in parallel
fn build(description: &str, test: &str) -> PathBuf {
    let folder = scratch(test);
    let output = run(Path::new(description), &folder);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    folder
}

const ACCEPTED: [&str; 2] = ["tests/cases/patterns", "tests/cases/primitives"];
const REJECTED: [&str; 2] = [
    "tests/cases/patterns/rejected",
    "tests/cases/primitives/rejected",
];

#[test]
fn every_accepted_case_writes_three_views() {
    for case in ACCEPTED.iter().flat_map(|folder| cases(folder)) {
        let stem = case.file_stem().unwrap().to_str().unwrap();
        let folder = build(case.to_str().unwrap(), &format!("accepted_{stem}"));
        for ending in ["gds", "lef", "spice"] {
            assert!(
                folder.join(format!("{stem}.{ending}")).is_file(),
                "{stem}.{ending} missing"
            );
        }
    }
}

#[test]
fn every_rejected_case_fails_with_its_reason_and_writes_nothing() {
    for case in REJECTED.iter().flat_map(|folder| cases(folder)) {
        let text = std::fs::read_to_string(&case).unwrap();
        let expect = text
            .lines()
            .next()
            .and_then(|l| l.strip_prefix("# expect: "))
            .expect("first line names the error");
        let folder = scratch(&format!(
            "rejected_{}",
            case.file_stem().unwrap().to_str().unwrap()
        ));
        let output = run(&case, &folder);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{} was accepted", case.display());
        assert!(
            stderr.contains(expect),
            "{}: expected '{expect}' in '{stderr}'",
            case.display()
        );
        assert!(
            !folder.exists(),
            "{} left {}",
            case.display(),
            folder.display()
        );
    }
}

#[test]
fn missing_description_fails() {
    let folder = scratch("missing");
    let output = run(Path::new("tests/cases/patterns/no_such_cell.toml"), &folder);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("cannot read description"));
    assert!(!folder.exists());
}

#[test]
fn triode_netlist_has_exactly_the_units() {
    let folder = build("tests/cases/patterns/triode_nlvt.toml", "triode_netlist");
    let text = std::fs::read_to_string(folder.join("triode_nlvt.spice")).unwrap();
    let model = "sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1";
    let mut instances: Vec<String> = text
        .lines()
        .filter(|l| l.starts_with('X'))
        .map(String::from)
        .collect();
    instances.sort();
    let expected = [
        format!("XM5_0 X G5 S5 BODY {model}"),
        format!("XM5_1 X G5 S5 BODY {model}"),
        format!("XM6_0 X G6 S6 BODY {model}"),
        format!("XM6_1 X G6 S6 BODY {model}"),
        // Each end dummy shares the outer source region of the M5 unit
        // beside it, so its drain and source sit on S5 and its gate on BODY.
        format!("Xdummy_0 S5 BODY S5 BODY {model}"),
        format!("Xdummy_1 S5 BODY S5 BODY {model}"),
    ];
    assert_eq!(instances, expected);
    assert!(text.contains(".subckt triode_nlvt X G5 S5 G6 S6 BODY\n"));
    assert!(!text.to_lowercase().contains(" m="), "m= in the netlist");
}

#[test]
fn triode_pins_are_labelled_on_metal_in_the_top_cell() {
    let folder = build("tests/cases/patterns/triode_nlvt.toml", "triode_pins");
    let library = GdsLibrary::load(folder.join("triode_nlvt.gds")).unwrap();
    assert_eq!(library.structs.len(), 1);
    let top = &library.structs[0];
    assert_eq!(top.name, "triode_nlvt");
    let metal = |layer: i16| -> Vec<(i32, i32, i32, i32)> {
        top.elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsBoundary(b) if b.layer == layer && b.datatype == 20 => {
                    let xs: Vec<i32> = b.xy.iter().map(|p| p.x).collect();
                    let ys: Vec<i32> = b.xy.iter().map(|p| p.y).collect();
                    Some((
                        *xs.iter().min()?,
                        *ys.iter().min()?,
                        *xs.iter().max()?,
                        *ys.iter().max()?,
                    ))
                }
                _ => None,
            })
            .collect()
    };
    let mut labelled = Vec::new();
    for element in &top.elems {
        if let GdsElement::GdsTextElem(text) = element {
            if text.texttype != 5 {
                continue;
            }
            assert!(
                [67, 68, 69].contains(&text.layer),
                "label {} on layer {}",
                text.string,
                text.layer
            );
            let (x, y) = (text.xy.x, text.xy.y);
            let under = metal(text.layer)
                .iter()
                .any(|&(l, b, r, t)| l <= x && x <= r && b <= y && y <= t);
            assert!(under, "label {} is not on its metal", text.string);
            labelled.push(text.string.clone());
        }
    }
    labelled.sort();
    assert_eq!(labelled, ["BODY", "G5", "G6", "S5", "S6", "X"]);
}

#[test]
fn signoff_configuration_lists_every_test_cell() {
    let text = std::fs::read_to_string("signoff/primitives.toml").unwrap();
    let config: toml::Value = toml::from_str(&text).unwrap();
    let mut listed: Vec<String> = config["library"]["cells"]
        .as_array()
        .unwrap()
        .iter()
        .map(|v| v.as_str().unwrap().to_string())
        .collect();
    listed.sort();
    let mut cells: Vec<String> = ACCEPTED
        .iter()
        .flat_map(|folder| cases(folder))
        .map(|p| p.file_stem().unwrap().to_str().unwrap().to_string())
        .collect();
    cells.sort();
    assert_eq!(listed, cells);
}

fn instances(text: &str) -> Vec<Vec<&str>> {
    text.lines()
        .filter(|l| l.starts_with('X'))
        .map(|l| l.split_whitespace().collect())
        .collect()
}

/// Boundaries of one GDS layer and datatype in the only structure of a library
fn shapes_on(library: &GdsLibrary, layer: i16, datatype: i16) -> usize {
    library.structs[0]
        .elems
        .iter()
        .filter(|e| matches!(e, GdsElement::GdsBoundary(b) if b.layer == layer && b.datatype == datatype))
        .count()
}

#[test]
fn deep_nwell_pair_has_its_body_as_a_port_and_nothing_on_the_substrate() {
    let folder = build("tests/cases/patterns/triode_dnw.toml", "triode_dnw_netlist");
    let text = std::fs::read_to_string(folder.join("triode_dnw.spice")).unwrap();
    assert!(
        text.contains(".subckt triode_dnw X G5 S5 G6 S6 BODY VNW\n"),
        "{text}"
    );
    let devices = instances(&text);
    assert_eq!(devices.len(), 6, "{text}");
    for device in &devices {
        // X name, drain, gate, source, body, model
        assert_eq!(device[4], "BODY", "{text}");
    }
    assert!(!text.contains("VSS"), "{text}");
    let library = GdsLibrary::load(folder.join("triode_dnw.gds")).unwrap();
    assert_eq!(shapes_on(&library, 64, 18), 1, "one deep n-well");
}

#[test]
fn follower_device_has_its_body_on_its_source() {
    let folder = build(
        "tests/cases/patterns/follower_dnw.toml",
        "follower_dnw_netlist",
    );
    let text = std::fs::read_to_string(folder.join("follower_dnw.spice")).unwrap();
    assert!(text.contains(".subckt follower_dnw D G N VNW\n"), "{text}");
    let devices = instances(&text);
    let units: Vec<&Vec<&str>> = devices
        .iter()
        .filter(|d| d[0].starts_with("XM1_"))
        .collect();
    assert_eq!(units.len(), 4, "{text}");
    for unit in units {
        assert_eq!(unit[1..5], ["D", "G", "N", "N"], "{text}");
    }
    let library = GdsLibrary::load(folder.join("follower_dnw.gds")).unwrap();
    assert_eq!(shapes_on(&library, 64, 18), 1, "one deep n-well");
}

/// Unit and dummy lines of a netlist, each as name, drain, gate, source and body
fn terminals(text: &str) -> Vec<[&str; 5]> {
    instances(text)
        .iter()
        .map(|d| [d[0], d[1], d[2], d[3], d[4]])
        .collect()
}

#[test]
fn follower_pair_has_its_sources_joined_and_each_body_on_its_rail() {
    let folder = build(
        "tests/cases/primitives/csf_follower.toml",
        "csf_follower_netlist",
    );
    let text = std::fs::read_to_string(folder.join("csf_follower.spice")).unwrap();
    assert!(
        text.contains(".subckt csf_follower GN GP S VDD VSS\n"),
        "{text}"
    );
    assert_eq!(
        terminals(&text),
        [
            ["XMN_0", "VDD", "GN", "S", "VSS"],
            ["Xdummy_0", "S", "VSS", "S", "VSS"],
            ["Xdummy_1", "S", "VSS", "S", "VSS"],
            ["XMP_0", "VSS", "GP", "S", "VDD"],
            ["Xdummy_2", "S", "VDD", "S", "VDD"],
            ["Xdummy_3", "S", "VDD", "S", "VDD"],
        ]
    );
    assert!(text.contains("sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4"));
    assert!(text.contains("sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=4"));
    assert!(!text.to_lowercase().contains(" m="), "m= in the netlist");
}

#[test]
fn class_ab_pair_has_each_source_on_the_other_drain() {
    let folder = build(
        "tests/cases/primitives/csf_classab.toml",
        "csf_classab_netlist",
    );
    let text = std::fs::read_to_string(folder.join("csf_classab.spice")).unwrap();
    assert!(
        text.contains(".subckt csf_classab E GP VBP VBN VDD\n"),
        "{text}"
    );
    let devices = terminals(&text);
    assert_eq!(devices[0], ["XMN_0", "GP", "VBN", "E", "E"]);
    assert_eq!(devices[3], ["XMP_0", "E", "VBP", "GP", "GP"]);
    assert_eq!(devices.len(), 6);
    let library = GdsLibrary::load(folder.join("csf_classab.gds")).unwrap();
    assert_eq!(shapes_on(&library, 64, 18), 1, "one deep n-well");
}

#[test]
fn build_names_the_joining() {
    for (cell, joining) in [
        (
            "csf_follower",
            "placed csf_follower: source to source (VDD: nfet drain, pfet ring; S: nfet source, pfet source; VSS: nfet ring, pfet drain)",
        ),
        (
            "csf_classab",
            "placed csf_classab: floating class-AB (GP: nfet drain, pfet source and ring; E: nfet source and ring, pfet drain)",
        ),
    ] {
        let folder = scratch(&format!("{cell}_joining"));
        let output = run(
            Path::new(&format!("tests/cases/primitives/{cell}.toml")),
            &folder,
        );
        let stdout = String::from_utf8_lossy(&output.stdout);
        assert!(stdout.starts_with(joining), "{stdout}");
    }
}
