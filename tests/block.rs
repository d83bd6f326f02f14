mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::cases;

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("blocks")
        .join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn run(description: &Path, folder: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .arg("netlist")
        .arg(description)
        .arg(folder)
        .output()
        .unwrap()
}

fn netlist(name: &str, test: &str) -> (PathBuf, String) {
    let folder = scratch(test);
    let description = format!("tests/cases/blocks/{name}.toml");
    let output = run(Path::new(&description), &folder);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let file = folder.join(format!("{name}.spice"));
    let text = std::fs::read_to_string(&file).unwrap();
    (file, text)
}

struct Subcircuit {
    ports: Vec<String>,
    lines: Vec<Vec<String>>,
}

/// Subcircuits by name, in the order they are written
fn subcircuits(text: &str) -> (Vec<String>, BTreeMap<String, Subcircuit>) {
    let mut order = Vec::new();
    let mut found = BTreeMap::new();
    let mut open: Option<(String, Subcircuit)> = None;
    for line in text
        .lines()
        .filter(|l| !l.is_empty() && !l.starts_with('*'))
    {
        let words: Vec<String> = line.split_whitespace().map(String::from).collect();
        match words[0].as_str() {
            ".subckt" => {
                assert!(open.is_none(), "nested .subckt at {line}");
                let body = Subcircuit {
                    ports: words[2..].to_vec(),
                    lines: Vec::new(),
                };
                open = Some((words[1].clone(), body));
            }
            ".ends" => {
                let (name, body) = open.take().expect(".ends without .subckt");
                assert_eq!(words[1], name);
                order.push(name.clone());
                assert!(
                    found.insert(name.clone(), body).is_none(),
                    "{name} written twice"
                );
            }
            _ => open
                .as_mut()
                .expect("line outside a subcircuit")
                .1
                .lines
                .push(words),
        }
    }
    assert!(open.is_none(), "unterminated subcircuit");
    (order, found)
}

/// Unit instances of one device, in the order written
fn units<'a>(circuit: &'a Subcircuit, device: &str) -> Vec<&'a Vec<String>> {
    circuit
        .lines
        .iter()
        .filter(|w| {
            w[0].strip_prefix(&format!("X{device}_"))
                .is_some_and(|k| k.bytes().all(|b| b.is_ascii_digit()))
        })
        .collect()
}

#[test]
fn every_accepted_case_writes_its_netlist() {
    for case in cases("tests/cases/blocks") {
        let stem = case.file_stem().unwrap().to_str().unwrap();
        let (_, text) = netlist(stem, &format!("accepted_{stem}"));
        let first = text.lines().next().unwrap();
        assert_eq!(
            first,
            format!("* {stem} written by inset-bridge from tests/cases/blocks/{stem}.toml")
        );
        assert!(!text.to_lowercase().contains("m="), "m= in {stem}");
        let (order, found) = subcircuits(&text);
        assert_eq!(order.last().unwrap(), stem, "the block is written last");
        for (position, name) in order.iter().enumerate() {
            for words in &found[name].lines {
                let model = &words[words.len() - 1];
                let model = if model.contains('=') {
                    words
                        .iter()
                        .find(|w| w.starts_with("sky130_fd_pr__"))
                        .unwrap()
                } else {
                    model
                };
                if !model.starts_with("sky130_fd_pr__") {
                    assert!(
                        order[..position].contains(model),
                        "{name} uses {model} before it is written"
                    );
                }
            }
        }
    }
}

#[test]
fn scaled_cells_multiply_their_units() {
    let (_, text) = netlist("scaled_nested", "scaled_nested");
    let (order, found) = subcircuits(&text);
    assert_eq!(
        order,
        [
            "sink_x3",
            "follower",
            "sink",
            "sink_x6",
            "follower_x2",
            "scaled_nested"
        ]
    );
    let sink = "D G VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58";
    for (name, count) in [("sink", 2), ("sink_x3", 6), ("sink_x6", 12)] {
        let lines: Vec<String> = units(&found[name], "MN")
            .iter()
            .map(|w| w.join(" "))
            .collect();
        let expected: Vec<String> = (0..count).map(|k| format!("XMN_{k} {sink}")).collect();
        assert_eq!(lines, expected, "{name}");
        assert_eq!(found[name].ports, ["D", "G", "VSS"]);
    }
    let follower =
        "VDD IN OUT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16";
    for (name, count, sink) in [("follower", 1, "sink_x3"), ("follower_x2", 2, "sink_x6")] {
        let cell = &found[name];
        assert_eq!(units(cell, "MF").len(), count, "{name}");
        assert!(
            units(cell, "MF")
                .iter()
                .all(|w| w[1..].join(" ") == follower)
        );
        let instance: Vec<&Vec<String>> = cell.lines.iter().filter(|w| w[0] == "XSK").collect();
        assert_eq!(instance.len(), 1);
        assert_eq!(instance[0].join(" "), format!("XSK OUT BIAS VSS {sink}"));
    }
    let top = &found["scaled_nested"];
    let instances: Vec<String> = top
        .lines
        .iter()
        .filter(|w| !w[0].starts_with("XMB_"))
        .map(|w| w.join(" "))
        .collect();
    assert_eq!(
        instances,
        [
            "XFA OUTA IN BIAS VDD VSS follower",
            "XFB OUTB IN BIAS VDD VSS follower_x2",
            "XFC OUTB IN BIAS VDD VSS follower_x2"
        ]
    );
    assert_eq!(units(top, "MB").len(), 1);
}

#[test]
fn series_units_chain_through_inner_nets() {
    let (_, text) = netlist("series_parallel", "series_parallel");
    let (order, found) = subcircuits(&text);
    assert_eq!(order, ["series_parallel"]);
    let block = &found["series_parallel"];

    let counts: Vec<(&str, usize)> = ["MR", "MF", "MW", "MP", "MQ", "RT", "RB", "RS", "RW"]
        .into_iter()
        .map(|d| (d, units(block, d).len()))
        .collect();
    assert_eq!(
        counts,
        [
            ("MR", 16),
            ("MF", 1),
            ("MW", 1),
            ("MP", 1),
            ("MQ", 1),
            ("RT", 2),
            ("RB", 8),
            ("RS", 1),
            ("RW", 3)
        ]
    );
    assert_eq!(block.lines.len(), 34, "no line beyond the units");

    // eight in series, two branches, drain to source
    let mr = units(block, "MR");
    for branch in 0..2 {
        for position in 0..8 {
            let words = mr[branch * 8 + position];
            assert_eq!(words[0], format!("XMR_{}", branch * 8 + position));
            let drain = if position == 0 {
                "VDD".to_string()
            } else {
                format!("MR_b{branch}_{position}")
            };
            let source = if position == 7 {
                "TAP".to_string()
            } else {
                format!("MR_b{branch}_{}", position + 1)
            };
            assert_eq!(words[1..5], [drain, "G".into(), source, "VSS".into()]);
            assert_eq!(
                words[5..].join(" "),
                "sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58"
            );
        }
    }

    let rb: Vec<String> = units(block, "RB").iter().map(|w| w.join(" ")).collect();
    let model = "VSS sky130_fd_pr__res_high_po_0p35 l=5";
    assert_eq!(
        rb,
        [
            format!("XRB_0 MID RB_b0_1 {model}"),
            format!("XRB_1 RB_b0_1 RB_b0_2 {model}"),
            format!("XRB_2 RB_b0_2 RB_b0_3 {model}"),
            format!("XRB_3 RB_b0_3 VSS {model}"),
            format!("XRB_4 MID RB_b1_1 {model}"),
            format!("XRB_5 RB_b1_1 RB_b1_2 {model}"),
            format!("XRB_6 RB_b1_2 RB_b1_3 {model}"),
            format!("XRB_7 RB_b1_3 VSS {model}"),
        ]
    );

    // numbers come back as written
    assert_eq!(
        units(block, "MF")[0].join(" "),
        "XMF_0 TAP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84"
    );
    assert_eq!(
        units(block, "MQ")[0].join(" "),
        "XMQ_0 TAP G VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.350 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    );
    assert_eq!(
        units(block, "RW")[2].join(" "),
        "XRW_2 TAP VSS VSS sky130_fd_pr__res_high_po_1p41 l=0.5"
    );
}

#[test]
fn every_rejected_case_fails_with_its_reason_and_writes_nothing() {
    for case in cases("tests/cases/blocks/rejected") {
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
fn missing_description_fails_and_leaves_the_folder_empty() {
    let folder = scratch("missing");
    std::fs::create_dir_all(&folder).unwrap();
    let output = run(Path::new("tests/cases/blocks/no_such_block.toml"), &folder);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("cannot read description"));
    assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 0);
}

fn pdk_library() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let library = Path::new(&root).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(library.is_file(), "{} is missing", library.display());
    library
}

/// ngspice -b on an operating point, one thread, in the netlist's own folder
fn simulate(netlist: &Path, instance: &str, sources: &str, print: &str) -> String {
    let folder = netlist.parent().unwrap();
    let deck = format!(
        "{} in ngspice\n.lib {} tt\n.include {}\n{instance}\n{sources}\n\
         .control\nop\nprint {print}\n.endc\n.end\n",
        netlist.file_stem().unwrap().to_str().unwrap(),
        pdk_library().display(),
        netlist.file_name().unwrap().to_str().unwrap()
    );
    std::fs::write(folder.join("op.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("op.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice is needed for this test");
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(
        output.status.success(),
        "ngspice failed:\n{stdout}\n{stderr}"
    );
    for text in [stdout.as_str(), &stderr] {
        assert!(
            !text.to_lowercase().contains("error"),
            "ngspice reported:\n{text}"
        );
    }
    stdout
}

fn printed(stdout: &str, name: &str) -> f64 {
    let line = stdout
        .lines()
        .find(|l| l.trim_start().starts_with(&format!("{name} = ")))
        .unwrap_or_else(|| panic!("{name} is not printed in:\n{stdout}"));
    line.split('=').nth(1).unwrap().trim().parse().unwrap()
}

#[test]
fn written_netlists_simulate_in_ngspice() {
    // two equal strings of 2R, so MID sits at half the supply
    let (file, _) = netlist("series_parallel", "ngspice_series_parallel");
    let stdout = simulate(
        &file,
        "Xblock VDD 0 G MID TAP series_parallel",
        "VDD VDD 0 1.8\nVG G 0 0.9",
        "v(mid) v(tap)",
    );
    let mid = printed(&stdout, "v(mid)");
    assert!((mid - 0.9).abs() < 1e-6, "v(mid) = {mid}");
    let tap = printed(&stdout, "v(tap)");
    assert!(tap > 0.0 && tap < 1.8, "v(tap) = {tap}");

    let (file, _) = netlist("scaled_nested", "ngspice_scaled_nested");
    let stdout = simulate(
        &file,
        "Xblock VDD 0 IN OUTA OUTB BIAS scaled_nested",
        "VDD VDD 0 1.8\nVIN IN 0 1.2\nIBIAS VDD BIAS 10u\nRA OUTA 0 1meg\nRB OUTB 0 1meg",
        "v(outa) v(outb) v(bias)",
    );
    let bias = printed(&stdout, "v(bias)");
    assert!(bias > 0.2 && bias < 1.2, "v(bias) = {bias}");
}
