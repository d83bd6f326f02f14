use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const CONFIGURATION: &str = "signoff/mbts_multiplier_crossings.toml";
const BOTH: &str = "ss_hot_res_low,fs_hot_res_low";

// The candidate on the synthetic table predicts K within 10 % of both stand-ins at both crossings,
// so the gain-model row holds and the exit status follows full scale alone.
const CANDIDATE: &str = "tests/cases/sizing/candidate.toml";

/// A stand-in whose K follows the kit's lvt nfet mobility factor, 0.97 at ss and 0.95 at fs
struct StandIn {
    netlist: &'static str,
    missed: &'static str,
    met: &'static str,
    full_scale_missed: f64,
    full_scale_met: f64,
}

// K = 1.75 per V times the factor: 0.09 V2 * 1.6625 and * 1.6975
const FS_UNDER: StandIn = StandIn {
    netlist: "tests/cases/crossings/fs_under.spice",
    missed: "fs_hot_res_low",
    met: "ss_hot_res_low",
    full_scale_missed: 149.625,
    full_scale_met: 152.775,
};

// K = 1.6 per V over the factor: 0.09 V2 * 1.6 / 0.97 and / 0.95
const SS_UNDER: StandIn = StandIn {
    netlist: "tests/cases/crossings/ss_under.spice",
    missed: "ss_hot_res_low",
    met: "fs_hot_res_low",
    full_scale_missed: 148.4536,
    full_scale_met: 151.5789,
};

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("crossings")
        .join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

/// The dc bench of the crossings configuration, as make crossings runs it. The bench's post runs
/// target/release/inset-bridge, so these tests need the release build.
fn run(folder: &Path, netlist: &str, block: &str, corners: &str) -> Output {
    Command::new("signoff")
        .args(["sim", CONFIGURATION, "dc", "--schematic", "-j", "1"])
        .args(["--corner", corners])
        .args(["-D", &format!("netlist={netlist}")])
        .args(["-D", &format!("block={block}")])
        .arg("--out")
        .arg(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("signoff must be installed to run the crossings")
}

/// signoff's verdict on the full-scale row
fn full_scale_row(output: &Output) -> String {
    let stdout = String::from_utf8_lossy(&output.stdout);
    stdout
        .lines()
        .find(|line| line.starts_with("row full_scale,"))
        .unwrap_or_else(|| panic!("no full_scale row in '{stdout}'"))
        .to_string()
}

/// The full-scale values that signoff wrote, by corner
fn full_scale_values(folder: &Path) -> Vec<(String, f64)> {
    let text = std::fs::read_to_string(folder.join("spec/values.csv")).unwrap();
    text.lines()
        .skip(1)
        .map(|line| line.split(',').collect::<Vec<&str>>())
        .filter(|fields| fields[0] == "full_scale" && !fields[2].is_empty())
        .map(|fields| (fields[1].to_string(), fields[2].parse().unwrap()))
        .collect()
}

fn value_at(values: &[(String, f64)], corner: &str) -> f64 {
    values
        .iter()
        .find(|(name, _)| name == corner)
        .unwrap_or_else(|| panic!("no full scale at {corner} in {values:?}"))
        .1
}

fn check_both(stand_in: &StandIn, corners: &str, test: &str) {
    let folder = scratch(test);
    let output = run(&folder, stand_in.netlist, CANDIDATE, corners);
    let row = full_scale_row(&output);
    assert!(!output.status.success(), "passed with {row}");
    assert!(
        row.contains("missed") && row.contains(&format!("at {}", stand_in.missed)),
        "{row}"
    );

    let values = full_scale_values(&folder);
    assert_eq!(values.len(), 2, "{values:?}");
    let missed = value_at(&values, stand_in.missed);
    let met = value_at(&values, stand_in.met);
    assert!(
        (missed - stand_in.full_scale_missed).abs() < 0.01,
        "{missed}"
    );
    assert!((met - stand_in.full_scale_met).abs() < 0.01, "{met}");
}

fn check_alone(stand_in: &StandIn, test: &str) {
    let output = run(
        &scratch(&format!("{test}_met")),
        stand_in.netlist,
        CANDIDATE,
        stand_in.met,
    );
    let row = full_scale_row(&output);
    assert!(output.status.success(), "{row}");
    assert!(row.starts_with("row full_scale, met"), "{row}");

    let output = run(
        &scratch(&format!("{test}_missed")),
        stand_in.netlist,
        CANDIDATE,
        stand_in.missed,
    );
    let row = full_scale_row(&output);
    assert!(!output.status.success(), "passed with {row}");
    assert!(row.starts_with("row full_scale, missed"), "{row}");
}

#[test]
fn fs_crossing_just_under_the_row_is_missed() {
    check_both(&FS_UNDER, BOTH, "fs_under");
    check_both(
        &FS_UNDER,
        "fs_hot_res_low,ss_hot_res_low",
        "fs_under_reversed",
    );
    check_alone(&FS_UNDER, "fs_under");
}

#[test]
fn ss_crossing_just_under_the_row_is_missed() {
    check_both(&SS_UNDER, BOTH, "ss_under");
    check_alone(&SS_UNDER, "ss_under");
}

#[test]
fn missing_or_garbled_input_fails() {
    for (name, netlist, block) in [
        (
            "missing_netlist",
            "tests/cases/crossings/absent.spice",
            CANDIDATE,
        ),
        (
            "garbled_netlist",
            "tests/cases/crossings/garbled.spice",
            CANDIDATE,
        ),
        (
            "missing_block",
            FS_UNDER.netlist,
            "tests/cases/crossings/absent.toml",
        ),
    ] {
        let folder = scratch(name);
        let output = run(&folder, netlist, block, BOTH);
        assert!(!output.status.success(), "{name} passed");
        let row = full_scale_row(&output);
        assert!(row.contains("not measured"), "{name}: {row}");
        assert!(
            !folder.join("spec/values.csv").exists() || full_scale_values(&folder).is_empty(),
            "{name} gave a full scale"
        );
    }
}
