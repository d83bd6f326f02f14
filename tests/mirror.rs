// Mirror arrays: the test cells built and checked, their netlist, and faults planted in either row

mod common;
#[allow(dead_code)]
#[path = "faults/plant.rs"]
mod plant;

use std::path::{Path, PathBuf};
use std::process::Command;

use common::{cases, scratch};
use inset_bridge::describe::{Described, read};
use inset_bridge::geometry::Rect;
use plant::{POLY, Planted};

const PRIMITIVES: &str = "tests/cases/primitives";

fn description(cell: &str) -> PathBuf {
    Path::new(PRIMITIVES).join(format!("{cell}.toml"))
}

fn inset_bridge(arguments: &[&Path]) -> (i32, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .args(arguments)
        .output()
        .unwrap();
    (
        output.status.code().unwrap(),
        String::from_utf8_lossy(&output.stdout).to_string(),
        String::from_utf8_lossy(&output.stderr).to_string(),
    )
}

/// Builds a cell into the test's own folder and returns the folder and the build's first line
fn built(cell: &str, test: &str) -> (PathBuf, String) {
    let folder = scratch(test);
    let (code, said, errors) = inset_bridge(&[Path::new("build"), &description(cell), &folder]);
    assert_eq!(code, 0, "{errors}");
    (folder, said.lines().next().unwrap().to_string())
}

fn check(cell: &str, gds: &Path) -> (i32, String) {
    let (code, text, _) = inset_bridge(&[Path::new("check"), &description(cell), gds]);
    (code, text)
}

fn mirror_cells() -> Vec<String> {
    cases(PRIMITIVES)
        .iter()
        .filter_map(|path| {
            let cell = path.file_stem()?.to_str()?.to_string();
            matches!(read(path), Ok(Described::Mirror(_))).then_some(cell)
        })
        .collect()
}

#[test]
fn the_three_test_cells_are_mirrors() {
    let mut cells = mirror_cells();
    cells.sort();
    for cell in ["mirror_112", "mirror_mn", "mirror_mp"] {
        assert!(cells.contains(&cell.to_string()), "{cells:?}");
    }
}

#[test]
fn every_mirror_cell_writes_three_views_and_passes_every_check() {
    for cell in mirror_cells() {
        let (folder, _) = built(&cell, &format!("mirror_views_{cell}"));
        for ending in ["gds", "lef", "spice"] {
            assert!(
                folder.join(format!("{cell}.{ending}")).is_file(),
                "{cell}.{ending} missing"
            );
        }
        let Ok(Described::Mirror(spec)) = read(&description(&cell)) else {
            panic!("{cell} is no mirror");
        };
        let rows = spec
            .groups()
            .iter()
            .map(|g| g.pattern.rows())
            .sum::<usize>();
        let (code, text) = check(&cell, &folder.join(format!("{cell}.gds")));
        assert_eq!(code, 0, "{text}");
        let expected = [
            format!("centroid {cell}: largest distance 0 nm"),
            format!("dummies {cell}: {rows} rows, every end a dummy"),
            format!("rings {cell}: ring {} closed", spec.units.ring),
            "check PASS".to_string(),
        ];
        assert_eq!(text.lines().collect::<Vec<_>>(), expected);
    }
}

#[test]
fn build_line_names_the_placement_of_both_rows() {
    let (_, placed) = built("mirror_mp", "mirror_mp_placed");
    assert!(
        placed
            .starts_with("placed mirror_mp: unit rows fewest breaks, 0 breaks, rows 11.81 um wide"),
        "{placed}"
    );
    assert!(
        placed.contains(" / cascode rows fewest breaks, 4 breaks, rows 14.05 um wide"),
        "{placed}"
    );
}

#[test]
fn cascoded_mirror_netlist_has_exactly_the_units_cascodes_and_dummies() {
    let (folder, _) = built("mirror_mp", "mirror_mp_netlist");
    let text = std::fs::read_to_string(folder.join("mirror_mp.spice")).unwrap();
    assert!(
        text.contains(".subckt mirror_mp N O PD PDC GP VKP VDD\n"),
        "{text}"
    );
    let unit = "sky130_fd_pr__pfet_01v8 w=15 l=0.35 nf=2";
    let cascode = "sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2";
    let mut expected = Vec::new();
    for k in 0..4 {
        expected.push(format!("XMP_{k} PD GP VDD VDD {unit}"));
        expected.push(format!("XMPC_{k} PDC GP VDD VDD {unit}"));
        expected.push(format!("XKP_{k} N VKP PD VDD {cascode}"));
        expected.push(format!("XKPC_{k} O VKP PDC VDD {cascode}"));
    }
    // the unit row's end regions are on the source, the cascode row's on MP's node
    for k in 0..2 {
        expected.push(format!(
            "Xdummy_{k} VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.35 nf=1"
        ));
    }
    for k in 2..4 {
        expected.push(format!(
            "Xdummy_{k} PD VDD PD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1"
        ));
    }
    expected.sort();
    let mut instances: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
    instances.sort();
    assert_eq!(instances, expected);
    assert!(!text.to_lowercase().contains("m="), "m= in the netlist");
}

/// Poly of the fingers of `letter` in the row whose diffusion is `height` tall, for a one-row
/// pattern with one end dummy at each side
fn row_letter_polys(planted: &Planted, height: i64, pattern: &str, letter: char) -> Vec<Rect> {
    let diffs = planted.rects((65, 20));
    let mut polys: Vec<Rect> = planted
        .rects(POLY)
        .into_iter()
        .filter(|p| diffs.iter().any(|d| d.height() == height && d.overlaps(p)))
        .collect();
    polys.sort_by_key(|r| r.left);
    let members = &polys[1..polys.len() - 1];
    let fingers = members.len() / pattern.len();
    assert_eq!(members.len(), pattern.len() * fingers);
    members
        .iter()
        .enumerate()
        .filter(|(k, _)| pattern.as_bytes()[k / fingers] as char == letter)
        .map(|(_, r)| *r)
        .collect()
}

fn fails_with(code: i32, text: &str, phrase: &str) {
    assert_eq!(code, 1, "{text}");
    assert!(text.contains(phrase), "expected '{phrase}' in\n{text}");
    assert!(text.lines().last().unwrap().starts_with("check FAIL: "));
}

#[test]
fn cascode_fingers_one_grid_step_off_fail_in_the_cascode_group() {
    let (folder, _) = built("mirror_mp", "mirror_mp_cascode_moved");
    let gds = folder.join("mirror_mp.gds");
    let mut planted = Planted::load(&gds);
    let chosen = row_letter_polys(&planted, 5000, "ABBAABBA", 'B');
    assert_eq!(chosen.len(), 8);
    planted.shift(POLY, &chosen, 5);
    planted.save(&gds);
    let (code, text) = check("mirror_mp", &gds);
    fails_with(
        code,
        &text,
        "centroid mirror_mp: largest distance 5 nm, between KP and KPC",
    );
}

#[test]
fn unit_fingers_one_grid_step_off_fail_in_the_unit_group() {
    let (folder, _) = built("mirror_mp", "mirror_mp_units_moved");
    let gds = folder.join("mirror_mp.gds");
    let mut planted = Planted::load(&gds);
    let chosen = row_letter_polys(&planted, 7500, "ABBAABBA", 'A');
    planted.shift(POLY, &chosen, -5);
    planted.save(&gds);
    let (code, text) = check("mirror_mp", &gds);
    fails_with(
        code,
        &text,
        "centroid mirror_mp: largest distance 5 nm, between MP and MPC",
    );
}

#[test]
fn cascode_row_without_its_left_dummy_fails() {
    let (folder, _) = built("mirror_mn", "mirror_mn_dummy_removed");
    let gds = folder.join("mirror_mn.gds");
    let mut planted = Planted::load(&gds);
    let diffs = planted.rects((65, 20));
    let first = planted
        .rects(POLY)
        .into_iter()
        .filter(|p| diffs.iter().any(|d| d.height() == 5000 && d.overlaps(p)))
        .min_by_key(|p| p.left)
        .unwrap();
    assert_eq!(planted.remove(POLY, |r| *r == first), 1);
    planted.save(&gds);
    let (code, text) = check("mirror_mn", &gds);
    fails_with(code, &text, "dummies mirror_mn: row 2 ");
    assert!(text.contains("left end is not a dummy"), "{text}");
}

#[test]
fn cell_checked_without_its_cascode_group_fails() {
    // mirror_mp's GDS against a copy of its description without the cascode row: every cascode
    // finger then matches no member
    let (folder, _) = built("mirror_mp", "mirror_mp_no_cascode_group");
    let text = std::fs::read_to_string(description("mirror_mp")).unwrap();
    let start = text.find("[cascode]").unwrap();
    let end = text.find("[[member]]").unwrap();
    let mut cut = format!("{}{}", &text[..start], &text[end..]);
    cut = cut
        .replace("node = \"PD\"\n", "")
        .replace("node = \"PDC\"\n", "");
    cut = cut.replace(
        "ports = [\"N\", \"O\", \"PD\", \"PDC\", \"GP\", \"VKP\", \"VDD\"]",
        "ports = [\"N\", \"O\", \"GP\", \"VDD\"]",
    );
    let cut_description = folder.join("mirror_mp_cut.toml");
    std::fs::write(&cut_description, cut).unwrap();
    let (code, text, _) = inset_bridge(&[
        Path::new("check"),
        &cut_description,
        &folder.join("mirror_mp.gds"),
    ]);
    fails_with(code, &text, "matches no member (gate on VKP");
}
