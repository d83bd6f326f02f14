// inset-bridge check on the accepted cells and on copies with planted faults

mod common;
#[path = "faults/plant.rs"]
mod plant;

use std::path::{Path, PathBuf};
use std::process::Command;

use common::{Run, built_from, cases, check, scratch};
use inset_bridge::describe;
use inset_bridge::geometry::{Rect, to_um};
use plant::{LI, LICON, MCON, MET1, POLY, Planted, TAP, VIA1};

const PATTERNS: &str = "tests/cases/patterns";
const PRIMITIVES: &str = "tests/cases/primitives";

fn description(cell: &str) -> PathBuf {
    Path::new(PATTERNS).join(format!("{cell}.toml"))
}

/// Builds one pattern cell into the test's own folder and returns its GDS
fn built(cell: &str, test: &str) -> PathBuf {
    built_from(&description(cell), test)
}

fn check_one(cell: &str, gds: &Path) -> Run {
    check(&[(description(cell), gds.to_path_buf())])
}

fn fails_with(run: &Run, phrase: &str) {
    assert_eq!(run.code, 1, "{}", run.text);
    assert!(
        run.text.contains(phrase),
        "expected '{phrase}' in\n{}",
        run.text
    );
    let last = run.text.lines().last().unwrap();
    assert!(last.starts_with("check FAIL: "), "{}", run.text);
}

fn sorted_polys(planted: &Planted) -> Vec<Rect> {
    let mut polys = planted.rects(POLY);
    polys.sort_by_key(|r| r.left);
    polys
}

/// Poly of every finger of `letter` in a one-row pattern with one end dummy at each side
fn letter_polys(planted: &Planted, pattern: &str, fingers: usize, letter: char) -> Vec<Rect> {
    let polys = sorted_polys(planted);
    let members = &polys[1..polys.len() - 1];
    assert_eq!(members.len(), pattern.len() * fingers);
    members
        .iter()
        .enumerate()
        .filter(|(k, _)| pattern.as_bytes()[k / fingers] as char == letter)
        .map(|(_, r)| *r)
        .collect()
}

/// The tall tap strip at the right edge of the ring
fn right_side(planted: &Planted) -> Rect {
    let taps = planted.rects(TAP);
    let right = taps.iter().map(|r| r.right).max().unwrap();
    let sides: Vec<Rect> = taps
        .into_iter()
        .filter(|r| r.right == right && r.height() > r.width())
        .collect();
    assert_eq!(sides.len(), 1);
    sides[0]
}

/// A y between the two highest contacts of the side, on the grid
fn between_top_contacts(planted: &Planted, side: &Rect) -> i64 {
    let mut contacts: Vec<Rect> = planted
        .rects(LICON)
        .into_iter()
        .filter(|c| side.contains(c))
        .collect();
    contacts.sort_by_key(|c| c.bottom);
    let [.., below, above] = contacts.as_slice() else {
        panic!("fewer than two contacts on the side");
    };
    (below.top + above.bottom) / 2 / 5 * 5
}

/// Splits the side's tap, li and met1 at `at`, leaving `gap` nm between the pieces
fn cut(planted: &mut Planted, side: &Rect, at: i64, gap: i64) {
    for layer in [TAP, LI, MET1] {
        assert_eq!(planted.remove(layer, |r| r == side), 1);
        planted.add(layer, Rect::new(side.left, side.bottom, side.right, at));
        planted.add(layer, Rect::new(side.left, at + gap, side.right, side.top));
    }
}

fn shift_letter(gds: &Path, pattern: &str, fingers: usize, dx: i64) {
    let mut planted = Planted::load(gds);
    let chosen = letter_polys(&planted, pattern, fingers, 'B');
    planted.shift(POLY, &chosen, dx);
    planted.save(gds);
}

/// Builds every transistor cell of `cases`, checks them in one run and compares every line
fn every_cell_passes_every_check(cases: &[PathBuf], test: &str) {
    let mut pairs = Vec::new();
    let mut expected = Vec::new();
    for case in cases {
        let cell = case.file_stem().unwrap().to_str().unwrap();
        let groups = describe::read(case).unwrap().groups();
        let rows: usize = groups.iter().map(|g| g.pattern.rows()).sum();
        let mut rings: Vec<String> = Vec::new();
        for group in &groups {
            for net in std::iter::once(&group.ring).chain(group.deep_nwell.iter()) {
                let line = format!("ring {net} closed");
                if !rings.contains(&line) {
                    rings.push(line);
                }
            }
        }
        expected.push(format!("centroid {cell}: largest distance 0 nm"));
        expected.push(format!(
            "dummies {cell}: {rows} row{}, every end a dummy",
            if rows == 1 { "" } else { "s" }
        ));
        expected.push(format!("rings {cell}: {}", rings.join(", ")));
        pairs.push((case.clone(), built_from(case, &format!("{test}_{cell}"))));
    }
    expected.push(format!(
        "centroid: largest distance 0 nm over {} cells",
        cases.len()
    ));
    expected.push("check PASS".to_string());
    let run = check(&pairs);
    assert_eq!(run.code, 0, "{}", run.text);
    assert_eq!(run.text.lines().collect::<Vec<_>>(), expected);
}

#[test]
fn every_accepted_cell_passes_every_check() {
    every_cell_passes_every_check(&cases(PATTERNS), "checks_accepted");
}

/// The resistor arrays have tests of their own in tests/resistors.rs
#[test]
fn every_transistor_primitive_passes_every_check() {
    let cases: Vec<_> = cases(PRIMITIVES)
        .into_iter()
        .filter(|case| !matches!(describe::read(case), Ok(describe::Described::Resistor(_))))
        .collect();
    every_cell_passes_every_check(&cases, "checks_primitive");
}

#[test]
fn left_end_dummy_removed_fails() {
    let gds = built("triode_nlvt", "checks_left_dummy");
    let mut planted = Planted::load(&gds);
    let leftmost = sorted_polys(&planted)[0];
    assert_eq!(planted.remove(POLY, |r| *r == leftmost), 1);
    planted.save(&gds);
    fails_with(
        &check_one("triode_nlvt", &gds),
        "dummies triode_nlvt: row 1 (y 2.315 to 4.315 um) left end is not a dummy: the finger at x ",
    );
}

#[test]
fn right_end_dummy_removed_fails() {
    let gds = built("diffpair_n", "checks_right_dummy");
    let mut planted = Planted::load(&gds);
    let rightmost = *sorted_polys(&planted).last().unwrap();
    assert_eq!(planted.remove(POLY, |r| *r == rightmost), 1);
    planted.save(&gds);
    let run = check_one("diffpair_n", &gds);
    fails_with(&run, "right end is not a dummy: the finger at x ");
    assert!(run.text.contains("has its gate on GA"), "{}", run.text);
}

#[test]
fn dummy_gate_on_a_member_net_fails() {
    let gds = built("triode_nlvt", "checks_dummy_on_g5");
    let mut planted = Planted::load(&gds);
    let dummy = sorted_polys(&planted)[0];
    let x = (dummy.left + dummy.right) / 2;

    // the tie to the ring, the widest li over the dummy, goes; the dummy's inner region stays on
    // S5, the region it shares with the M5 unit beside it, and so does its outer region
    let tie = *planted
        .rects(LI)
        .iter()
        .filter(|r| r.overlaps(&dummy))
        .max_by_key(|r| r.width())
        .unwrap();
    let diff = planted
        .rects((65, 20))
        .into_iter()
        .find(|d| d.overlaps(&dummy))
        .unwrap();
    assert_eq!(planted.remove(LI, |r| *r == tie), 1);

    // the gate contact rises to the G5 track
    let contact = planted
        .rects(LICON)
        .into_iter()
        .find(|c| c.overlaps(&dummy) && c.bottom >= diff.top)
        .unwrap();
    let (_, track) = planted.label("G5", 69);
    planted.add(MCON, contact);
    planted.add(
        MET1,
        Rect::new(x - 115, contact.bottom - 60, x + 115, track + 160),
    );
    planted.add(VIA1, Rect::centred(x, track, 150, 150));
    planted.save(&gds);

    let run = check_one("triode_nlvt", &gds);
    fails_with(&run, "left end is not a dummy: the finger at x ");
    assert!(run.text.contains("has its gate on G5"), "{}", run.text);
    assert!(
        run.text
            .contains("matches no member (gate on G5, regions on S5 and S5)"),
        "{}",
        run.text
    );
}

#[test]
fn b_group_one_grid_step_off_fails() {
    let gds = built("triode_nlvt", "checks_b_moved");
    shift_letter(&gds, "ABBA", 1, 5);
    let run = check_one("triode_nlvt", &gds);
    fails_with(
        &run,
        "centroid triode_nlvt: largest distance 5 nm, between M5 and M6",
    );
    assert!(
        run.text
            .contains("dummies triode_nlvt: 1 row, every end a dummy")
    );
    assert!(run.text.contains("rings triode_nlvt: ring BODY closed"));
}

#[test]
fn largest_distance_over_cells_in_both_orders() {
    let triode = built("triode_nlvt", "checks_order_triode");
    let diffpair = built("diffpair_n", "checks_order_diffpair");
    shift_letter(&triode, "ABBA", 1, 5);
    shift_letter(&diffpair, "ABABBABA", 2, 10);
    let triode = (description("triode_nlvt"), triode);
    let diffpair = (description("diffpair_n"), diffpair);
    for pairs in [
        [triode.clone(), diffpair.clone()],
        [diffpair.clone(), triode.clone()],
    ] {
        let run = check(&pairs);
        fails_with(
            &run,
            "centroid: largest distance 10 nm over 2 cells, in diffpair_n",
        );
        assert!(
            run.text
                .contains("centroid triode_nlvt: largest distance 5 nm")
        );
        assert!(
            run.text
                .contains("centroid diffpair_n: largest distance 10 nm")
        );
        assert!(
            run.text.ends_with("check FAIL: 2 problems\n"),
            "{}",
            run.text
        );
    }
}

#[test]
fn ring_split_without_a_gap_passes() {
    let gds = built("triode_nlvt", "checks_ring_abutted");
    let mut planted = Planted::load(&gds);
    let side = right_side(&planted);
    let at = between_top_contacts(&planted, &side);
    cut(&mut planted, &side, at, 0);
    planted.save(&gds);
    let run = check_one("triode_nlvt", &gds);
    assert_eq!(run.code, 0, "{}", run.text);
}

#[test]
fn ring_gap_of_one_grid_step_fails() {
    let gds = built("triode_nlvt", "checks_ring_gap");
    let mut planted = Planted::load(&gds);
    let side = right_side(&planted);
    let at = between_top_contacts(&planted, &side);
    cut(&mut planted, &side, at, 5);
    planted.save(&gds);
    fails_with(
        &check_one("triode_nlvt", &gds),
        &format!(
            "rings triode_nlvt: ring BODY open in tap, li and met1 on the right side at x {} um, y {} to {} um",
            to_um(side.right),
            to_um(at),
            to_um(at + 5)
        ),
    );
}

#[test]
fn ring_side_removed_by_the_fault_script_fails() {
    let python = std::env::var("PYTHON_EXE")
        .expect("PYTHON_EXE must name the Python that has the klayout module");
    let gds = built("triode_nlvt", "checks_open_ring");
    let root = scratch("checks_open_ring_root");
    std::fs::create_dir_all(root.join("build/primitives")).unwrap();
    std::fs::copy(&gds, root.join("build/primitives/triode_nlvt.gds")).unwrap();
    let output = Command::new(python)
        .arg(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/faults/open_ring.py"))
        .arg("build/primitives/triode_nlvt.gds")
        .current_dir(&root)
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{said}{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(said.contains("1 tap, 1 li, 1 met1, "), "{said}");
    fails_with(
        &check_one(
            "triode_nlvt",
            &root.join("build/primitives/triode_nlvt.gds"),
        ),
        "rings triode_nlvt: ring BODY open in tap, li and met1 on the right side at x ",
    );
}

#[test]
fn ring_labelled_with_another_net_fails() {
    let gds = built("triode_nlvt", "checks_ring_relabelled");
    let mut planted = Planted::load(&gds);
    assert!(planted.relabel("BODY", "S5") > 0);
    planted.save(&gds);
    fails_with(
        &check_one("triode_nlvt", &gds),
        "rings triode_nlvt: ring BODY missing: no tap is on BODY, its tap is on S5",
    );
}

#[test]
fn description_naming_a_ring_net_the_gds_lacks_fails() {
    let gds = built("triode_nlvt", "checks_ring_vsub");
    let run = check(&[(PathBuf::from("tests/cases/checks/triode_vsub.toml"), gds)]);
    fails_with(
        &run,
        "rings triode_nlvt: ring VSUB missing: no tap is on VSUB, its tap is on BODY",
    );
}

#[test]
fn cell_with_its_ring_tap_removed_fails() {
    let gds = built("triode_nlvt", "checks_ring_removed");
    let mut planted = Planted::load(&gds);
    assert!(planted.remove(TAP, |_| true) > 0);
    planted.save(&gds);
    fails_with(
        &check_one("triode_nlvt", &gds),
        "rings triode_nlvt: ring BODY missing",
    );
}

#[test]
fn missing_gds_fails() {
    let folder = scratch("checks_missing");
    let run = check_one("triode_nlvt", &folder.join("triode_nlvt.gds"));
    fails_with(&run, "read triode_nlvt: cannot read ");
    assert!(
        run.text.ends_with("check FAIL: 1 problem\n"),
        "{}",
        run.text
    );
}

#[test]
fn truncated_gds_fails() {
    let gds = built("triode_nlvt", "checks_truncated");
    let bytes = std::fs::read(&gds).unwrap();
    std::fs::write(&gds, &bytes[..bytes.len() / 2]).unwrap();
    fails_with(&check_one("triode_nlvt", &gds), "read triode_nlvt: ");
    assert!(
        check_one("triode_nlvt", &gds)
            .text
            .contains("does not parse as GDS")
    );
}

#[test]
fn polygon_in_the_gds_fails() {
    let gds = built("triode_nlvt", "checks_polygon");
    let mut planted = Planted::load(&gds);
    planted.add_polygon(
        LI,
        &[
            (0, 0),
            (400, 0),
            (400, 200),
            (200, 200),
            (200, 400),
            (0, 400),
            (0, 0),
        ],
    );
    planted.save(&gds);
    fails_with(
        &check_one("triode_nlvt", &gds),
        "boundary on 67/20 at (0, 0) um is not an axis-aligned rectangle",
    );
}

#[test]
fn missing_description_fails() {
    let gds = built("triode_nlvt", "checks_no_description");
    let run = check(&[(PathBuf::from("tests/cases/checks/no_such_cell.toml"), gds)]);
    fails_with(&run, "cannot read description");
}

#[test]
fn odd_argument_count_is_a_usage_error() {
    let output = Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .args(["check", "tests/cases/patterns/triode_nlvt.toml"])
        .output()
        .unwrap();
    assert_eq!(output.status.code(), Some(2));
    assert!(
        String::from_utf8_lossy(&output.stderr).contains("inset-bridge check DESCRIPTION.toml GDS")
    );
}

/// The right side of the upper ring of a complementary cell, the pfet's
fn upper_right_side(planted: &Planted) -> Rect {
    let sides: Vec<Rect> = planted
        .rects(TAP)
        .into_iter()
        .filter(|r| r.height() > r.width())
        .collect();
    let top = sides.iter().map(|r| r.bottom).max().unwrap();
    *sides
        .iter()
        .filter(|r| r.bottom == top)
        .max_by_key(|r| r.right)
        .unwrap()
}

#[test]
fn pfet_ring_opened_in_a_class_ab_pair_fails() {
    let case = Path::new(PRIMITIVES).join("csf_classab.toml");
    let gds = built_from(&case, "checks_csf_pfet_ring");
    let mut planted = Planted::load(&gds);
    let side = upper_right_side(&planted);
    for layer in [TAP, LI, MET1] {
        assert_eq!(planted.remove(layer, |r| *r == side), 1);
    }
    planted.save(&gds);
    let run = check(&[(case, gds)]);
    fails_with(
        &run,
        "rings csf_classab: ring GP open in tap, li and met1 on the right side at x ",
    );
    // the right dummy loses its tie with the side, so it belongs to no group, and the nfet's
    // rings are judged on it too
    let orphan = "ring E open in tap, li and met1 with no gap on its outer edge, reaching x 5.355";
    assert!(run.text.contains(orphan), "{}", run.text);
}

#[test]
fn nfet_moved_off_the_deep_nwell_fails() {
    let case = Path::new(PRIMITIVES).join("csf_classab.toml");
    let gds = built_from(&case, "checks_csf_deep_nwell");
    let mut planted = Planted::load(&gds);
    let deep = planted.rects((64, 18));
    assert_eq!(deep.len(), 1);
    let lowest_gate = planted.rects(POLY).iter().map(|p| p.bottom).min().unwrap();
    let shrunk = Rect::new(deep[0].left, lowest_gate + 300, deep[0].right, deep[0].top);
    assert_eq!(planted.remove((64, 18), |_| true), 1);
    planted.add((64, 18), shrunk);
    planted.save(&gds);
    fails_with(
        &check(&[(case, gds)]),
        "rings csf_classab: deep n-well is missing under 6 of 6 gates of MN, the first at ",
    );
}
