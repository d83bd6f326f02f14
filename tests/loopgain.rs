use std::path::{Path, PathBuf};
use std::process::{Command, Output};

mod common;

use common::printed;

const CASES: &str = "tests/cases/probe";

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("loopgain")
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

/// Breaks the two-pole loop with loop-break and runs `deck` on it, as the loop bench does
fn simulate(deck: &str, test: &str) -> PathBuf {
    let folder = scratch(test);
    for file in ["two_pole.spice", deck] {
        std::fs::copy(Path::new(CASES).join(file), folder.join(file)).unwrap();
    }
    let probe = inset_bridge(
        &[
            "loop-break",
            "two_pole.spice",
            "probed.spice",
            "--top",
            "two_pole",
            "--path",
            "XAMP",
            "--pin",
            "XS1:in",
            "--probe",
            "amp",
        ],
        &folder,
    );
    assert!(
        probe.status.success(),
        "{}",
        String::from_utf8_lossy(&probe.stderr)
    );

    common::ngspice(&folder, deck);
    folder
}

fn margin(folder: &Path) -> Output {
    inset_bridge(&["loop-margin", ".", "amp", "hand"], folder)
}

// hand calculation in the deck's comment: 7.8615 MHz and 51.90 degrees
#[test]
fn two_pole_loop_matches_the_hand_calculation() {
    let folder = simulate("two_pole.sp", "two_pole");
    let output = margin(&folder);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );

    let crossover = printed(&stdout, "amp_hand_ugf_mhz");
    let phase_margin = printed(&stdout, "amp_hand_pm_deg");
    println!("{stdout}");
    assert!((crossover / 7.8615 - 1.0).abs() < 0.02, "{crossover} MHz");
    assert!((phase_margin - 51.90).abs() < 1.0, "{phase_margin} degrees");
    assert_eq!(printed(&stdout, "amp_min_pm_deg"), phase_margin);
}

#[test]
fn loop_below_unity_fails_and_prints_nothing() {
    let folder = simulate("below_unity.sp", "below_unity");
    let output = margin(&folder);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(stderr.contains("no unity crossing"), "{stderr}");
    assert!(
        output.stdout.is_empty(),
        "{}",
        String::from_utf8_lossy(&output.stdout)
    );
}

/// Each damaged copy of the two-pole run must stop the report with its own message
#[test]
fn damaged_runs_fail() {
    let good = simulate("two_pole.sp", "damaged_source");
    let voltage = std::fs::read_to_string(good.join("amp_hand_v.dat")).unwrap();
    let current = std::fs::read_to_string(good.join("amp_hand_i.dat")).unwrap();
    let replace_line = |text: &str, number: usize, with: &str| -> String {
        text.lines()
            .enumerate()
            .map(|(i, l)| {
                if i == number {
                    with.to_string()
                } else {
                    l.to_string()
                }
            })
            .collect::<Vec<_>>()
            .join("\n")
    };
    let fourth = voltage.lines().nth(3).unwrap();
    let words: Vec<&str> = fourth.split_whitespace().collect();

    let cases: Vec<(&str, String, Option<String>, &str)> = vec![
        (
            "missing current run",
            voltage.clone(),
            None,
            "amp_hand_i.dat: cannot read",
        ),
        (
            "empty",
            String::new(),
            Some(current.clone()),
            "the ac run wrote nothing",
        ),
        (
            "header only",
            voltage.lines().next().unwrap().to_string(),
            Some(current.clone()),
            "a header and no points",
        ),
        (
            "wrong header",
            replace_line(&voltage, 0, "frequency v(b) v(b) v(a) v(a)"),
            Some(current.clone()),
            "expected the header",
        ),
        (
            "nan",
            replace_line(&voltage, 3, &fourth.replacen(words[1], "nan", 1)),
            Some(current.clone()),
            "cannot read",
        ),
        (
            "short line",
            replace_line(&voltage, 3, &words[..4].join(" ")),
            Some(current.clone()),
            "cannot read",
        ),
        (
            "other frequencies",
            replace_line(&voltage, 3, &fourth.replacen(words[0], "1.0e4", 1)),
            Some(current.clone()),
            "not at the same frequencies",
        ),
    ];
    for (what, voltage_text, current_text, expected) in cases {
        let folder = scratch(&format!("damaged_{}", what.replace(' ', "_")));
        std::fs::write(folder.join("amp_hand_v.dat"), voltage_text).unwrap();
        if let Some(text) = current_text {
            std::fs::write(folder.join("amp_hand_i.dat"), text).unwrap();
        }
        let output = margin(&folder);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{what}: accepted");
        assert!(
            stderr.contains(expected),
            "{what}: expected '{expected}', got '{stderr}'"
        );
        assert!(output.stdout.is_empty(), "{what}: printed a figure");
    }
}

/// Writes a point whose Tian result is exactly `gain`: with an open load (Ip = 0 in both runs)
/// the formula reduces to T = Vp1 / (1 - Vp1), so Vp1 = T / (1 + T)
fn write_point(folder: &Path, point: &str, gain: impl Fn(f64) -> (f64, f64)) {
    let header = "frequency v(x) v(x) i(v.vloop) i(v.vloop)\n";
    let mut voltage = header.to_string();
    let mut current = header.to_string();
    for step in 0..=320 {
        let frequency = 10f64.powf(3.0 + step as f64 / 40.0);
        let (re, im) = gain(frequency);
        let scale = (1.0 + re).powi(2) + im * im;
        let (vr, vi) = ((re * (1.0 + re) + im * im) / scale, im / scale);
        voltage += &format!("{frequency:e} {vr:e} {vi:e} 0 0\n");
        current += &format!("{frequency:e} 1 0 0 0\n");
    }
    std::fs::write(folder.join(format!("amp_{point}_v.dat")), voltage).unwrap();
    std::fs::write(folder.join(format!("amp_{point}_i.dat")), current).unwrap();
}

/// 1000 / ((1 + jf/10 kHz)(1 + jf/p2))
fn two_pole(p2: f64) -> impl Fn(f64) -> (f64, f64) {
    move |f: f64| {
        let (a, b) = (f / 1e4, f / p2);
        let (re, im) = (1.0 - a * b, a + b);
        let scale = re * re + im * im;
        (1000.0 * re / scale, -1000.0 * im / scale)
    }
}

/// The least margin over the points, with the lower one given first and then last
#[test]
fn least_margin_over_points_in_either_order() {
    let folder = scratch("order");
    write_point(&folder, "wide", two_pole(1e7));
    write_point(&folder, "narrow", two_pole(2e6));
    let first = inset_bridge(&["loop-margin", ".", "amp", "narrow", "wide"], &folder);
    let last = inset_bridge(&["loop-margin", ".", "amp", "wide", "narrow"], &folder);
    for output in [first, last] {
        let stdout = String::from_utf8_lossy(&output.stdout);
        assert!(
            output.status.success(),
            "{}",
            String::from_utf8_lossy(&output.stderr)
        );
        let wide = printed(&stdout, "amp_wide_pm_deg");
        let narrow = printed(&stdout, "amp_narrow_pm_deg");
        assert!((wide - 51.90).abs() < 0.05, "{stdout}");
        assert!(narrow < wide - 10.0, "{stdout}");
        assert_eq!(printed(&stdout, "amp_min_pm_deg"), narrow, "{stdout}");
    }
}
