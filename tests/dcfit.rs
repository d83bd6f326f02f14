use std::path::{Path, PathBuf};
use std::process::Command;

use inset_bridge::dcfit::{self, Figures, Point};

mod common;

// every figure is read the way signoff reads it, from a line `name = number`
use common::printed;

const CASES: &str = "tests/cases/dcfit";

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(format!("{name}.dat"))
}

fn figures(name: &str) -> Figures {
    dcfit::read(&case(name)).unwrap_or_else(|e| panic!("{e}"))
}

fn dc_fit(file: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .arg("dc-fit")
        .arg(file)
        .args(["--predicted-k", "1.778"])
        .output()
        .unwrap()
}

fn assert_close(value: f64, expected: f64, tolerance: f64, what: &str) {
    assert!(
        (value - expected).abs() <= tolerance,
        "{what}: {value} against {expected}"
    );
}

fn surface(vo: impl Fn(f64, f64) -> f64) -> Vec<Point> {
    let mut points = Vec::new();
    for j in -6..=6 {
        for i in -6..=6 {
            let (vx, vy) = (i as f64 * 0.05, j as f64 * 0.05);
            points.push(Point {
                vx,
                vy,
                vo: vo(vx, vy),
                isupply: 0.5e-3,
            });
        }
    }
    points
}

// fits

#[test]
fn pure_product_gives_k_and_offset_back_and_no_nonlinearity() {
    let fit = figures("product");
    assert_close(fit.gain_k, 1.8, 1e-12, "K");
    assert_close(fit.offset, 0.002, 1e-12, "Vos");
    assert_close(fit.nonlinearity_pct, 0.0, 1e-9, "nonlinearity");
    assert_close(fit.full_scale, 0.162 + 0.002, 1e-12, "full scale");
    assert_close(fit.vy_feedthrough_pct, 0.0, 1e-9, "Vy feedthrough");
    assert_close(fit.supply_current, 0.68e-3, 1e-15, "supply");
}

#[test]
fn a_vx_term_leaves_k_and_offset_exact_and_shows_as_nonlinearity() {
    // 0.01 V/V * 0.3 V over 1.8 * 0.09 V, the sum of Vx^2 * Vy being zero on the symmetric grid
    let by_hand = 1.851_851_851_851_852;
    let fit = figures("vx_term");
    assert_close(fit.gain_k, 1.8, 1e-12, "K");
    assert_close(fit.offset, 0.002, 1e-12, "Vos");
    assert_close(fit.nonlinearity_pct, by_hand, 1e-9, "nonlinearity");
    assert_close(fit.full_scale, 0.164 + 0.003, 1e-12, "full scale");
}

#[test]
fn nonlinearity_either_side_of_the_two_percent_row() {
    let past = figures("just_past_limit").nonlinearity_pct;
    let below = figures("just_below_limit").nonlinearity_pct;
    assert!(past > 2.0, "2.05 % case read {past}");
    assert!(below < 2.0, "1.95 % case read {below}");
    assert_close(past, 2.05, 1e-9, "past");
    assert_close(below, 1.95, 1e-9, "below");
}

#[test]
fn supply_maximum_is_found_first_and_last_in_the_file() {
    assert_close(
        figures("supply_first").supply_current,
        0.9e-3,
        1e-15,
        "first",
    );
    assert_close(figures("supply_last").supply_current, 0.9e-3, 1e-15, "last");
}

#[test]
fn vy_feedthrough_takes_the_larger_end_in_both_orders() {
    // 5 mV/V * Vy plus 20 mV/V2 * Vy^2: 3.3 mV at Vy = +0.3 V against -0.3 mV at -0.3 V
    let rising = surface(|vx, vy| 1.8 * vx * vy + 0.005 * vy + 0.02 * vy * vy);
    let falling = surface(|vx, vy| 1.8 * vx * vy - 0.005 * vy + 0.02 * vy * vy);
    let by_hand = 100.0 * 0.0033 / 0.162;
    for points in [rising, falling] {
        let fit = dcfit::fit(&points).unwrap();
        assert_close(fit.vy_feedthrough_pct, by_hand, 1e-9, "Vy feedthrough");
    }
}

#[test]
fn gain_model_error_sign_follows_the_prediction() {
    let fit = figures("product");
    assert_close(
        fit.gain_model_error_pct(1.98),
        10.0,
        1e-9,
        "high prediction",
    );
    assert_close(
        fit.gain_model_error_pct(1.62),
        -10.0,
        1e-9,
        "low prediction",
    );
}

#[test]
fn least_full_scale_just_above_one_microvolt_is_fitted() {
    let fit = figures("least_gain");
    assert_close(fit.gain_k, 1.2e-5, 1e-15, "K");
}

#[test]
fn order_of_points_does_not_matter() {
    let mut points = surface(|vx, vy| 1.5 * vx * vy - 0.001 + 0.004 * vx * vx);
    let forward = dcfit::fit(&points).unwrap();
    points.reverse();
    assert_eq!(dcfit::fit(&points).unwrap(), forward);
}

// the command

#[test]
fn command_prints_every_figure() {
    let output = dc_fit(&case("product"));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert_close(printed(&stdout, "full_scale_mv"), 164.0, 1e-4, "full scale");
    assert_close(
        printed(&stdout, "nonlinearity_pct"),
        0.0,
        1e-4,
        "nonlinearity",
    );
    assert_close(printed(&stdout, "supply_current_ma"), 0.68, 1e-5, "supply");
    assert_close(
        printed(&stdout, "gain_model_error_pct"),
        -1.2222,
        1e-4,
        "gain model",
    );
    assert_close(
        printed(&stdout, "vy_feedthrough_pct"),
        0.0,
        1e-4,
        "feedthrough",
    );
    assert_close(printed(&stdout, "gain_k_per_v"), 1.8, 1e-6, "K");
    assert_close(printed(&stdout, "offset_mv"), 2.0, 1e-4, "Vos");
    assert_eq!(stdout.lines().count(), 7, "{stdout}");
}

#[test]
fn refused_surfaces_fail_naming_file_line_and_fault() {
    let refused = [
        (
            "missing_point",
            "missing_point.dat: 168 points where the grid has 169, missing (vx, vy) = (0.00, 0.00)",
        ),
        (
            "duplicate_point",
            "duplicate_point.dat:171: duplicate point vx = 0.00 V, vy = 0.00 V (first on line 87)",
        ),
        ("off_grid", "off_grid.dat:128: vx = 0.12 V is off the grid"),
        (
            "past_range",
            "past_range.dat:15: vx = 0.35 V is off the grid",
        ),
        ("garbled", "garbled.dat:101: cannot parse"),
        ("short_line", "short_line.dat:110: cannot parse"),
        ("nan_output", "nan_output.dat:65: vo is not a number"),
        (
            "no_header",
            "no_header.dat:2: expected the header line 'vx vy vo isupply'",
        ),
        (
            "no_gain",
            "no_gain.dat: fitted full scale 9.000e-7 V is below 1 uV",
        ),
    ];
    for (name, expect) in refused {
        let output = dc_fit(&case(name));
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{name} was accepted");
        assert!(output.stdout.is_empty(), "{name} printed figures");
        assert!(
            stderr.contains(expect),
            "{name}: expected '{expect}' in '{stderr}'"
        );
    }
}

#[test]
fn missing_file_fails() {
    let output = dc_fit(&case("not_there"));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("not_there.dat: cannot read"), "{stderr}");
}

#[test]
fn empty_file_fails() {
    let file = Path::new(env!("CARGO_TARGET_TMPDIR")).join("dcfit_empty.dat");
    std::fs::write(&file, "").unwrap();
    let output = dc_fit(&file);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("no header line"));
}

#[test]
fn predicted_k_must_be_given_as_a_number() {
    for args in [vec!["--predicted-k", "abc"], vec![]] {
        let output = Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
            .arg("dc-fit")
            .arg(case("product"))
            .args(&args)
            .output()
            .unwrap();
        assert!(!output.status.success(), "{args:?} was accepted");
    }
}

// the bench on an ideal stand-in

#[test]
fn dc_bench_on_the_ideal_stand_in_gives_its_k() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("dcfit_bench");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();

    // the bench as signoff runs it: vdd given, the cell included, in a folder of its own
    let wrapper = format!(
        "* dc bench on the ideal mbts_multiplier stand-in\n.param vdd=1.8\n.include {}\n.include {}\n.end\n",
        root.join("tests/cases/dcfit/ideal_multiplier.spice")
            .display(),
        root.join("benches/mbts/dc.sp").display()
    );
    std::fs::write(folder.join("wrapper.sp"), wrapper).unwrap();
    let run = Command::new("ngspice")
        .args(["-b", "wrapper.sp"])
        .current_dir(&folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be installed to run the dc bench");
    assert!(
        run.status.success(),
        "ngspice failed: {}",
        String::from_utf8_lossy(&run.stderr)
    );

    let output = dc_fit(&folder.join("dc_surface.dat"));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert_close(printed(&stdout, "gain_k_per_v"), 1.6, 1e-6, "K");
    assert_close(printed(&stdout, "full_scale_mv"), 144.0, 1e-4, "full scale");
    assert_close(
        printed(&stdout, "nonlinearity_pct"),
        0.0,
        1e-4,
        "nonlinearity",
    );
    assert_close(printed(&stdout, "supply_current_ma"), 0.78, 1e-5, "supply");
    assert_close(printed(&stdout, "offset_mv"), 0.0, 1e-4, "Vos");
}
