use std::path::{Path, PathBuf};
use std::process::Command;

use inset_bridge::mc::{self, Limits, Row};

const CASES: &str = "tests/cases/mc";
const LIMITS: &str = "signoff/mbts_multiplier.limits.toml";

fn folder(name: &str) -> PathBuf {
    Path::new(CASES).join(name).join("mismatch")
}

fn limits() -> Limits {
    mc::read_limits(Path::new(LIMITS), "mismatch").unwrap_or_else(|e| panic!("{e}"))
}

fn run_mc(folder: &Path, samples: &str) -> std::process::Output {
    run_mc_with(folder, samples, &[])
}

fn run_mc_with(folder: &Path, samples: &str, more: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .arg("mc")
        .arg(folder)
        .args(["--limits", LIMITS, "--samples", samples])
        .args(more)
        .output()
        .unwrap()
}

fn assert_close(value: f64, expected: f64, tolerance: f64, what: &str) {
    assert!(
        (value - expected).abs() <= tolerance,
        "{what}: {value} against {expected}"
    );
}

/// The report's line of one corner and figure, split into its columns
fn report_line(stdout: &str, corner: &str, figure: &str) -> Vec<String> {
    stdout
        .lines()
        .map(|line| {
            line.split_whitespace()
                .map(str::to_string)
                .collect::<Vec<_>>()
        })
        .find(|fields| fields.len() > 2 && fields[0] == corner && fields[1] == figure)
        .unwrap_or_else(|| panic!("no line for {corner} {figure} in '{stdout}'"))
}

// the limits

#[test]
fn the_locked_rows_that_take_samples_are_offset_and_feedthrough() {
    let limits = limits();
    let names: Vec<&str> = limits.rows.iter().map(|r| r.figure.as_str()).collect();
    assert_eq!(names, ["offset_pct", "feedthrough_pct"]);
    let offset = &limits.rows[0];
    assert_eq!(
        (offset.min, offset.max, offset.stretch),
        (Some(-10.0), Some(10.0), false)
    );
    let feedthrough = &limits.rows[1];
    assert_eq!(
        (feedthrough.min, feedthrough.max, feedthrough.stretch),
        (None, Some(5.0), true)
    );
    assert_eq!(limits.corners.len(), 9);
    assert_eq!(limits.corners[0], "tt");
}

#[test]
fn limits_without_sampled_rows_or_with_another_statistic_fail() {
    let refused = [
        ("no_sampled_row.limits.toml", "no row takes samples"),
        (
            "mean_statistic.limits.toml",
            "row offset takes the statistic 'mean'",
        ),
        ("not_there.limits.toml", "cannot read"),
    ];
    for (file, expect) in refused {
        let error = match mc::read_limits(&Path::new(CASES).join(file), "mismatch") {
            Ok(_) => panic!("{file} was accepted"),
            Err(error) => error,
        };
        assert!(error.contains(expect), "{file}: '{error}'");
    }
}

// the statistics

#[test]
fn mean_and_sigma_by_hand() {
    // 3.5, -2, 1.5 and 0.5: mean 0.875, squares about it 15.6875, sigma sqrt(15.6875 / 3)
    let stats = mc::stats(&[3.5, -2.0, 1.5, 0.5]).unwrap();
    assert_close(stats.mean, 0.875, 1e-12, "mean");
    assert_close(stats.sigma, 2.286_737_122_3, 1e-9, "sigma");
    assert_close(stats.low(), 0.875 - 6.860_211_366_9, 1e-9, "mean - 3 sigma");
    assert_close(
        stats.high(),
        0.875 + 6.860_211_366_9,
        1e-9,
        "mean + 3 sigma",
    );
    assert_eq!(stats.samples, 4);
}

#[test]
fn least_and_greatest_in_both_orders() {
    for values in [[5.0, -1.0, 2.0], [-1.0, 5.0, 2.0], [2.0, 5.0, -1.0]] {
        let stats = mc::stats(&values).unwrap();
        assert_eq!((stats.least, stats.greatest), (-1.0, 5.0), "{values:?}");
    }
}

#[test]
fn fewer_than_two_samples_or_a_nan_fail() {
    assert!(mc::stats(&[1.0]).is_err());
    assert!(mc::stats(&[]).is_err());
    assert!(
        mc::stats(&[1.0, f64::NAN, 2.0])
            .unwrap_err()
            .contains("sample 2")
    );
}

#[test]
fn single_values_just_past_each_limit_are_counted_outside() {
    let limits = limits();
    let (offset, feedthrough) = (&limits.rows[0], &limits.rows[1]);
    assert_eq!(
        offset.outside(&[-10.01, 9.99, 10.01, -9.99, -10.0, 10.0]),
        2
    );
    assert_eq!(offset.outside(&[10.01, -10.01]), 2);
    assert_eq!(feedthrough.outside(&[5.01, 4.99, 5.0, -7.0]), 1);
}

#[test]
fn a_row_is_judged_at_mean_plus_and_minus_three_sigma() {
    let row = Row {
        name: "offset".into(),
        figure: "offset_pct".into(),
        min: Some(-10.0),
        max: Some(10.0),
        unit: "%".into(),
        stretch: false,
    };
    // sigma 2 about -4.01, -3.99, 4.01 and 3.99
    let judged = |mean: f64| row.meets(&mc::stats(&[mean - 2.0, mean, mean + 2.0]).unwrap());
    assert!(!judged(-4.01), "mean - 3 sigma at -10.01 met");
    assert!(judged(-3.99), "mean - 3 sigma at -9.99 missed");
    assert!(!judged(4.01), "mean + 3 sigma at 10.01 met");
    assert!(judged(3.99), "mean + 3 sigma at 9.99 missed");
}

// run logs

#[test]
fn figure_lines_that_cannot_be_read_fail() {
    let refused = [
        ("offset_pct = 4.0x\n", "line 1: cannot read"),
        ("x\noffset_pct = nan\n", "line 2: cannot read"),
        ("offset_pct\n", "line 1: cannot read"),
        ("offset_pct = \n", "line 1: cannot read"),
        (
            "offset_pct = 1\noffset_pct = 1\n",
            "line 2: offset_pct printed again (first on line 1)",
        ),
        ("feedthrough_pct = 1\n", "no line offset_pct = number"),
        ("", "no line offset_pct = number"),
    ];
    for (text, expect) in refused {
        let error = mc::figure(text, "offset_pct").unwrap_err();
        assert!(error.contains(expect), "'{text}': '{error}'");
    }
}

#[test]
fn hand_case_through_the_command() {
    let output = run_mc(&folder("hand"), "4");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(stdout.starts_with(
        "# generated by inset-bridge mc tests/cases/mc/hand/mismatch --limits signoff/mbts_multiplier.limits.toml --samples 4\n# sigma"
    ));
    // columns: corner figure samples mean sigma mean-3sigma mean+3sigma min max outside limit... verdict
    for corner in ["tt", "ss_hot"] {
        let offset = report_line(&stdout, corner, "offset_pct");
        assert_eq!(
            &offset[2..10],
            [
                "4", "0.875", "2.287", "-5.985", "7.735", "-2.000", "3.500", "0"
            ]
        );
        assert_eq!(offset.last().unwrap(), "meets");
        let feedthrough = report_line(&stdout, corner, "feedthrough_pct");
        assert_eq!(
            &feedthrough[2..10],
            [
                "4", "2.500", "1.291", "-1.373", "6.373", "1.000", "4.000", "0"
            ]
        );
        assert_eq!(
            &feedthrough[feedthrough.len() - 2..],
            ["misses", "(stretch)"]
        );
    }
    // corners in the order of the limits file, tt first
    let tt = stdout.find("\ntt ").unwrap();
    let ss_hot = stdout.find("\nss_hot ").unwrap();
    assert!(tt < ss_hot);
    assert!(stdout.contains("\ntt ran on seeds 1 to 4\nss_hot ran on seeds 1 to 4\n"));
}

#[test]
fn the_run_is_named_under_the_command() {
    let output = run_mc_with(
        &folder("hand"),
        "4",
        &["--run", "signoff sim at commit 0123abc"],
    );
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success());
    assert!(stdout.starts_with(
        "# generated by inset-bridge mc tests/cases/mc/hand/mismatch --limits signoff/mbts_multiplier.limits.toml --samples 4\n# from signoff sim at commit 0123abc\n"
    ));
}

#[test]
fn samples_outside_the_limits_through_the_command() {
    let output = run_mc(&folder("outside"), "4");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert_eq!(report_line(&stdout, "tt", "offset_pct")[9], "2");
    assert_eq!(report_line(&stdout, "tt", "feedthrough_pct")[9], "1");
}

#[test]
fn just_past_and_just_inside_each_limit_through_the_command() {
    let output = run_mc(&folder("past"), "3");
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    // the limit and the verdict
    let verdict = |corner: &str, figure: &str| report_line(&stdout, corner, figure)[10..].join(" ");
    assert_eq!(report_line(&stdout, "tt", "offset_pct")[5], "-10.010");
    assert_eq!(verdict("tt", "offset_pct"), "-10 to 10 misses");
    assert_eq!(report_line(&stdout, "ss_hot", "offset_pct")[6], "10.010");
    assert_eq!(verdict("ss_hot", "offset_pct"), "-10 to 10 misses");
    assert_eq!(report_line(&stdout, "ff_hot", "offset_pct")[5], "-9.990");
    assert_eq!(verdict("ff_hot", "offset_pct"), "-10 to 10 meets");
    assert_eq!(report_line(&stdout, "tt", "feedthrough_pct")[6], "5.010");
    assert_eq!(
        verdict("tt", "feedthrough_pct"),
        "at most 5 misses (stretch)"
    );
    assert_eq!(
        report_line(&stdout, "ss_hot", "feedthrough_pct")[6],
        "4.990"
    );
    assert_eq!(
        verdict("ss_hot", "feedthrough_pct"),
        "at most 5 meets (stretch)"
    );
}

#[test]
fn refused_folders_fail_naming_the_fault() {
    let refused = [
        (
            "garbled",
            "3",
            "tt_sample_2/run.log: line 7: cannot read 'offset_pct = 4.0x'",
        ),
        (
            "missing_line",
            "3",
            "tt_sample_3/run.log: no line feedthrough_pct = number",
        ),
        ("missing_sample", "3", "tt lacks 1 of samples 1 to 3: 2"),
        (
            "repeated",
            "3",
            "tt_sample_3/run.log: line 11: offset_pct printed again (first on line 7)",
        ),
        ("stray", "3", "'tt' is not a run folder CORNER_sample_N"),
        ("no_seed", "3", "tt_sample_2/run.sp: no line .option seed=N"),
        (
            "bad_seed",
            "3",
            "tt_sample_2/run.sp: line 4: cannot read '.option seed=x2' as a seed",
        ),
        ("same_seed", "3", "tt_sample_2: seed 1 again, as in"),
        (
            "voided",
            "3",
            "voided/values.csv: signoff gave row feedthrough no value at tt, 3sigma of 3 samples",
        ),
        ("no_values", "3", "no_values/values.csv: cannot read"),
        (
            "bad_values",
            "3",
            "bad_values/values.csv: line 6: cannot read 'offset,\"tt, 3sigma of 3 samples\",x,",
        ),
        ("hand", "5", "lacks 1 of samples 1 to 5: 5"),
        ("hand", "3", "holds sample 4, past the 3 asked for"),
        ("not_there", "3", "cannot read"),
        ("hand", "1", "--samples '1' is not a count of at least 2"),
        ("hand", "x", "--samples 'x' is not a count"),
    ];
    for (name, samples, expect) in refused {
        let output = run_mc(&folder(name), samples);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(
            !output.status.success(),
            "{name} with {samples} samples was accepted"
        );
        assert!(output.stdout.is_empty(), "{name} printed a report");
        assert!(
            stderr.contains(expect),
            "{name}: expected '{expect}' in '{stderr}'"
        );
    }
}

// the bench on an ideal stand-in

#[test]
fn mismatch_bench_on_an_ideal_stand_in_gives_the_hand_figures() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("mismatch_bench");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();

    // At the default reltol ngspice takes the first Newton step on the ideal sources as converged, which
    // leaves each sweep point 0.1 * (0.05 V)^2 = 0.25 mV short of the square term. The kit's devices
    // are iterated further: seed 1 at tt gives the same figures to nine digits at reltol 1e-5.
    let wrapper = format!(
        "* mismatch bench on an ideal mbts_multiplier stand-in with an offset and a Vx term\n.param vdd=1.8\n.options reltol=1e-6\n.include {}\n.include {}\n.end\n",
        root.join("tests/cases/mc/offset_multiplier.spice")
            .display(),
        root.join("benches/mbts/mismatch.sp").display()
    );
    std::fs::write(folder.join("wrapper.sp"), wrapper).unwrap();
    let run = Command::new("ngspice")
        .args(["-b", "wrapper.sp"])
        .current_dir(&folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be installed to run the mismatch bench");
    let log = String::from_utf8_lossy(&run.stdout);
    assert!(
        run.status.success(),
        "ngspice failed: {}",
        String::from_utf8_lossy(&run.stderr)
    );

    // Vo(0.3, 0.3) = 144 + 4 + 6 + 9 = 163 mV; Vo(0, 0) = 4 mV; the Vx terms reach 15 mV at +0.3 V
    // and 3 mV at -0.3 V
    let read = |name: &str| mc::figure(&log, name).unwrap_or_else(|e| panic!("{e} in '{log}'"));
    assert_close(read("full_scale_mv"), 163.0, 1e-6, "full scale");
    assert_close(read("offset_pct"), 100.0 * 4.0 / 163.0, 1e-6, "offset");
    assert_close(
        read("feedthrough_pct"),
        100.0 * 15.0 / 163.0,
        1e-6,
        "feedthrough",
    );
}
