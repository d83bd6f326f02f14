// Resistor arrays: built views, refused descriptions, and the checks on copies with planted faults

mod common;
#[allow(dead_code)]
#[path = "faults/plant.rs"]
mod plant;

use std::path::{Path, PathBuf};

use common::{Run, built_from as built, cases, check, scratch};
use inset_bridge::geometry::Rect;
use plant::{LI, MCON, MET1, POLY, Planted, TAP, VIA1};

const PRIMITIVES: &str = "tests/cases/primitives";
const POLY_RES: (i16, i16) = (66, 13);

fn load_strings() -> PathBuf {
    Path::new(PRIMITIVES).join("load_strings.toml")
}

fn rows() -> PathBuf {
    PathBuf::from("tests/cases/checks/resistor_rows.toml")
}

fn check_loads(gds: &Path) -> Run {
    check(&[(load_strings(), gds.to_path_buf())])
}

fn fails_with(run: &Run, phrase: &str) {
    assert_eq!(run.code, 1, "{}", run.text);
    assert!(
        run.text.contains(phrase),
        "expected '{phrase}' in\n{}",
        run.text
    );
    assert!(
        run.text.lines().last().unwrap().starts_with("check FAIL: "),
        "{}",
        run.text
    );
}

/// Bodies from left to right, then bottom to top
fn bodies(planted: &Planted) -> Vec<Rect> {
    let mut found = planted.rects(POLY_RES);
    found.sort_by_key(|r| (r.bottom, r.left));
    found
}

/// The poly of the unit whose body is `body`
fn poly_of(planted: &Planted, body: &Rect) -> Rect {
    let found: Vec<Rect> = planted
        .rects(POLY)
        .into_iter()
        .filter(|p| p.contains(body))
        .collect();
    assert_eq!(found.len(), 1);
    found[0]
}

/// Moves one unit, body and heads, by `dx`
fn shift_unit(planted: &mut Planted, body: Rect, dx: i64) {
    let poly = poly_of(planted, &body);
    planted.shift(POLY, &[poly], dx);
    planted.shift(POLY_RES, &[body], dx);
}

fn remove_unit(planted: &mut Planted, body: Rect) {
    let poly = poly_of(planted, &body);
    assert_eq!(planted.remove(POLY, |r| *r == poly), 1);
    assert_eq!(planted.remove(POLY_RES, |r| *r == body), 1);
}

#[test]
fn load_strings_netlist_has_one_line_a_unit() {
    let gds = built(&load_strings(), "resistors_netlist");
    let folder = gds.parent().unwrap();
    for ending in ["gds", "lef", "spice"] {
        assert!(folder.join(format!("load_strings.{ending}")).is_file());
    }
    let text = std::fs::read_to_string(folder.join("load_strings.spice")).unwrap();
    assert!(
        text.contains(".subckt load_strings OUTP OUTN VCM VSS\n"),
        "{text}"
    );
    let model = "VSS sky130_fd_pr__res_high_po_1p41 l=5.4";
    let lines: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
    let expected = [
        format!("XRLP_0 OUTP RLP_1 {model}"),
        format!("XRLP_1 RLP_1 RLP_2 {model}"),
        format!("XRLP_2 RLP_2 RLP_3 {model}"),
        format!("XRLP_3 RLP_3 VCM {model}"),
        format!("XRLN_0 OUTN RLN_1 {model}"),
        format!("XRLN_1 RLN_1 RLN_2 {model}"),
        format!("XRLN_2 RLN_2 RLN_3 {model}"),
        format!("XRLN_3 RLN_3 VCM {model}"),
        format!("Xdummy_0 VSS VSS {model}"),
        format!("Xdummy_1 VSS VSS {model}"),
    ];
    assert_eq!(lines, expected);
    assert!(!text.to_lowercase().contains(" m="), "m= in the netlist");
}

#[test]
fn every_primitive_and_the_rows_case_pass_every_check() {
    let mut pairs = Vec::new();
    for case in cases(PRIMITIVES).into_iter().chain([rows()]) {
        let stem = case.file_stem().unwrap().to_str().unwrap().to_string();
        let gds = built(&case, &format!("resistors_accepted_{stem}"));
        pairs.push((case, gds));
    }
    let run = check(&pairs);
    assert_eq!(run.code, 0, "{}", run.text);
    for line in [
        "units load_strings: 10 bodies of 1.41 x 5.4 um, strings RLP 4, RLN 4, 2 dummies",
        "centroid load_strings: largest distance 0 nm",
        "dummies load_strings: 1 row, every end a dummy",
        "rings load_strings: ring VSS closed",
        "units resistor_rows: 16 bodies of 0.69 x 2 um, strings RA 4, RB 4, 8 dummies",
        "dummies resistor_rows: 2 rows, every end a dummy",
        "check PASS",
    ] {
        assert!(run.text.lines().any(|l| l == line), "{line}\n{}", run.text);
    }
}

#[test]
fn unit_one_grid_step_off_fails() {
    let gds = built(&load_strings(), "resistors_moved");
    let mut planted = Planted::load(&gds);
    // the first RLN unit, right of the left dummy and the first RLP unit
    let unit = bodies(&planted)[2];
    shift_unit(&mut planted, unit, 5);
    planted.save(&gds);
    let run = check_loads(&gds);
    fails_with(
        &run,
        "centroid load_strings: largest distance 1.25 nm, between RLP and RLN",
    );
    assert!(
        run.text
            .contains("dummies load_strings: 1 row, every end a dummy")
    );
    assert!(
        run.text.ends_with("check FAIL: 1 problem\n"),
        "{}",
        run.text
    );
}

#[test]
fn left_end_dummy_removed_fails() {
    let gds = built(&load_strings(), "resistors_no_dummy");
    let mut planted = Planted::load(&gds);
    let dummy = bodies(&planted)[0];
    remove_unit(&mut planted, dummy);
    planted.save(&gds);
    fails_with(
        &check_loads(&gds),
        "dummies load_strings: row 1 (y 4.795 to 10.195 um) left end unit at x 3.53 um is not a dummy on VSS: it is in string RLP",
    );
}

#[test]
fn outer_dummy_of_two_removed_fails() {
    let gds = built(&rows(), "resistors_rows_no_dummy");
    let mut planted = Planted::load(&gds);
    // the outer right dummy of the lower row, BAAB, where two dummies a row end are described
    let lower = bodies(&planted);
    remove_unit(&mut planted, lower[7]);
    planted.save(&gds);
    fails_with(
        &check(&[(rows(), gds)]),
        "dummies resistor_rows: row 1 (y 3.835 to 5.835 um) right end unit at x 8.38 um is not a dummy on VSS: it is in string RB",
    );
}

#[test]
fn left_end_dummy_wired_into_a_string_fails() {
    let gds = built(&load_strings(), "resistors_dummy_on_outp");
    let mut planted = Planted::load(&gds);
    let dummy = bodies(&planted)[0];
    let x = (dummy.left + dummy.right) / 2;

    // the dummy's top head leaves the ring's local interconnect and rises to the OUTP track
    let pad = planted
        .rects(LI)
        .into_iter()
        .find(|r| r.left == dummy.left && r.bottom < dummy.top && r.top > dummy.top)
        .unwrap();
    let tie = Rect::new(pad.left, pad.bottom, pad.right, pad.top);
    assert_eq!(
        planted.remove(LI, |r| r.top == tie.top
            && r.bottom == tie.bottom
            && r.left < tie.left),
        1
    );
    let (_, track) = planted.label("OUTP", 69);
    let centre = pad.centre().y;
    planted.add(MCON, Rect::centred(x, centre, 170, 170));
    planted.add(MET1, Rect::new(x - 135, pad.bottom, x + 135, track + 160));
    planted.add(VIA1, Rect::centred(x, track, 150, 150));
    planted.save(&gds);

    let run = check_loads(&gds);
    fails_with(
        &run,
        "dummies load_strings: row 1 (y 4.795 to 10.195 um) left end unit at x 1.62 um is not a dummy on VSS: its ends are on VSS and OUTP",
    );
    assert!(
        run.text.contains(
            "units load_strings: unit at x 1.62, y 7.495 um is in no string and no dummy: its ends are on VSS and OUTP"
        ),
        "{}",
        run.text
    );
}

#[test]
fn string_with_a_unit_missing_fails() {
    let gds = built(&load_strings(), "resistors_unit_missing");
    let mut planted = Planted::load(&gds);
    // the second RLP unit, fifth body from the left in ABBAABBA after the dummy
    let unit = bodies(&planted)[4];
    remove_unit(&mut planted, unit);
    planted.save(&gds);
    let run = check_loads(&gds);
    fails_with(
        &run,
        "units load_strings: string RLP: no chain of units runs from OUTP to VCM; the chain from OUTP ends open after the unit at x 3.53, y 7.495 um (1 unit)",
    );
    assert!(
        run.text
            .contains("centroid load_strings: not measured, a string was not found"),
        "{}",
        run.text
    );
}

#[test]
fn largest_distance_over_resistor_cells_in_both_orders() {
    let loads = built(&load_strings(), "resistors_order_loads");
    let mut planted = Planted::load(&loads);
    let unit = bodies(&planted)[2];
    shift_unit(&mut planted, unit, 5);
    planted.save(&loads);
    let two_rows = built(&rows(), "resistors_order_rows");
    let mut planted = Planted::load(&two_rows);
    let unit = bodies(&planted)[2];
    shift_unit(&mut planted, unit, 10);
    planted.save(&two_rows);

    let loads = (load_strings(), loads);
    let two_rows = (rows(), two_rows);
    for pairs in [
        [loads.clone(), two_rows.clone()],
        [two_rows.clone(), loads.clone()],
    ] {
        let run = check(&pairs);
        fails_with(
            &run,
            "centroid: largest distance 2.5 nm over 2 cells, in resistor_rows",
        );
        assert!(
            run.text
                .contains("centroid load_strings: largest distance 1.25 nm")
        );
        assert!(
            run.text
                .contains("centroid resistor_rows: largest distance 2.5 nm")
        );
    }
}

#[test]
fn ring_tap_removed_fails() {
    let gds = built(&load_strings(), "resistors_no_ring");
    let mut planted = Planted::load(&gds);
    assert!(planted.remove(TAP, |_| true) > 0);
    planted.save(&gds);
    fails_with(
        &check_loads(&gds),
        "rings load_strings: ring VSS missing: no tap is on VSS, the cell has no tap",
    );
}

#[test]
fn layout_without_resistor_marker_fails() {
    let gds = built(&load_strings(), "resistors_no_marker");
    let mut planted = Planted::load(&gds);
    assert_eq!(planted.remove(POLY_RES, |_| true), 10);
    planted.save(&gds);
    let run = check_loads(&gds);
    fails_with(
        &run,
        "trace load_strings: no resistor body, poly under the poly resistor marker (66/13), is in the layout",
    );
    assert!(
        run.text.ends_with("check FAIL: 1 problem\n"),
        "{}",
        run.text
    );
}

#[test]
fn strings_shorted_together_fail() {
    let gds = built(&load_strings(), "resistors_short");
    let mut planted = Planted::load(&gds);
    let (x, outp) = planted.label("OUTP", 69);
    let (_, outn) = planted.label("OUTN", 69);
    planted.add(
        (69, 20),
        Rect::new(x - 100, outp.min(outn), x + 100, outp.max(outn)),
    );
    planted.save(&gds);
    fails_with(&check_loads(&gds), "trace load_strings: short: labels ");
}

#[test]
fn missing_truncated_or_refused_inputs_fail() {
    let folder = scratch("resistors_missing");
    fails_with(
        &check_loads(&folder.join("load_strings.gds")),
        "read load_strings: cannot read ",
    );

    let gds = built(&load_strings(), "resistors_truncated");
    let bytes = std::fs::read(&gds).unwrap();
    std::fs::write(&gds, &bytes[..bytes.len() / 2]).unwrap();
    fails_with(&check_loads(&gds), "does not parse as GDS");

    let gds = built(&load_strings(), "resistors_refused_description");
    let refused = PathBuf::from(format!("{PRIMITIVES}/rejected/missing_ring.toml"));
    let run = check(&[(refused, gds)]);
    fails_with(&run, "description does not parse");
}
