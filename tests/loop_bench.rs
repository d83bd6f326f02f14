use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use inset_bridge::loopgain::{Complex, Crossing, crossings, least_margin};

mod common;

use common::printed;

const BENCH: &str = "benches/mbts/loop.sh";
const STAND_IN: &str = "tests/cases/loop_bench/stand_in.spice";
const FOLLOWERS: [&str; 3] = ["csfa", "csfb", "csfc"];
const LOOPS: [&str; 4] = ["csfa", "csfb", "csfc", "cm"];
const POINTS: [&str; 5] = ["idle", "pp", "np", "nn", "pn"];

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("loop_bench")
        .join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Runs the bench as signoff does, from the project's root, on `netlist` with `header`
fn bench(folder: &Path, netlist: &Path, header: &str, points: &[&str]) -> Output {
    run_script(Path::new(BENCH), folder, netlist, header, points)
}

fn run_script(
    script: &Path,
    folder: &Path,
    netlist: &Path,
    header: &str,
    points: &[&str],
) -> Output {
    let header_file = folder.join("header.spice");
    std::fs::write(&header_file, header).unwrap();
    Command::new(script)
        .args(points)
        .env("SIGNOFF_DIR", folder)
        .env("SIGNOFF_NETLIST", netlist)
        .env("SIGNOFF_HEADER", &header_file)
        .env("INSET_BRIDGE", env!("CARGO_BIN_EXE_inset-bridge"))
        .output()
        .unwrap()
}

fn stand_in_header(loop_gain: f64) -> String {
    format!("* stand-in header\n.param vdd = 1.8\n.param loopgain = {loop_gain}\n")
}

// T = 100 (1 + jf/159.15 MHz) / ((1 + jf/79.58 MHz)(1 + jf/15.915 MHz)): u = (f/15.915 MHz)^2
// solves 1e4 (1 + u/100) = (1 + u/25)(1 + u), so u^2 - 2474 u - 249975 = 0, u = 2571.2, the
// crossover is 807.0 MHz and the margin 180 + atan(5.071) - atan(10.141) - atan(50.707) = 85.61
// degrees
const STAND_IN_CROSSOVER_MHZ: f64 = 807.0;
const STAND_IN_MARGIN_DEG: f64 = 85.61;

// T = 100 / ((1 + jf/50 kHz)(1 + jf/5 MHz)): u = (f/5 MHz)^2 solves (1 + 1e4 u)(1 + u) = 1e4, so
// 1e4 u^2 + 10001 u - 9999 = 0, u = 0.61797, the crossover is 3.9305 MHz and the margin
// 180 - atan(78.610) - atan(0.78611) = 52.56 degrees
const STAND_IN_CM_CROSSOVER_MHZ: f64 = 3.9305;
const STAND_IN_CM_MARGIN_DEG: f64 = 52.56;

#[test]
fn stand_in_loops_match_the_hand_calculation_at_every_point() {
    let folder = scratch("stand_in");
    let output = bench(&folder, Path::new(STAND_IN), &stand_in_header(100.0), &[]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    assert_eq!(stdout.lines().count(), 44, "{stdout}");
    for name in LOOPS {
        let (expected_crossover, expected_margin) = if name == "cm" {
            (STAND_IN_CM_CROSSOVER_MHZ, STAND_IN_CM_MARGIN_DEG)
        } else {
            (STAND_IN_CROSSOVER_MHZ, STAND_IN_MARGIN_DEG)
        };
        for point in POINTS {
            let crossover = printed(&stdout, &format!("{name}_{point}_ugf_mhz"));
            let margin = printed(&stdout, &format!("{name}_{point}_pm_deg"));
            assert!(
                (crossover / expected_crossover - 1.0).abs() < 0.005,
                "{name}: {stdout}"
            );
            assert!((margin - expected_margin).abs() < 0.1, "{name}: {stdout}");
        }
        let least = printed(&stdout, &format!("{name}_min_pm_deg"));
        assert!((least - expected_margin).abs() < 0.1, "{name}: {stdout}");
    }
}

/// Runs a copy of the bench with `patch` applied on the stand-in at `points`
fn patched_bench(folder: &Path, patch: &str, points: &[&str]) -> Output {
    let copy = folder.join("copy");
    std::fs::create_dir_all(copy.join("benches/mbts")).unwrap();
    std::fs::copy(BENCH, copy.join(BENCH)).unwrap();
    let patch = std::fs::canonicalize(patch).unwrap();
    let applied = Command::new("patch")
        .args(["-p1", "--quiet", "-i"])
        .arg(&patch)
        .current_dir(&copy)
        .status()
        .expect("patch is needed for this test");
    assert!(applied.success());

    run_script(
        &copy.join(BENCH),
        folder,
        &std::fs::canonicalize(STAND_IN).unwrap(),
        &stand_in_header(100.0),
        points,
    )
}

// With CF's gate left on D the capacitor path still closes the loop inside the break, and the
// stand-in reads about 141 MHz, so a bench that breaks one path cannot pass for one that breaks both
#[test]
fn stand_in_with_one_path_broken_does_not_match() {
    let folder = scratch("one_path");
    let output = patched_bench(&folder, "tests/faults/loop_bench_msf_only.patch", &["idle"]);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    for name in FOLLOWERS {
        let crossover = printed(&stdout, &format!("{name}_idle_ugf_mhz"));
        assert!(
            (crossover / STAND_IN_CROSSOVER_MHZ - 1.0).abs() > 0.5,
            "{name}: {crossover} MHz with CF left on D"
        );
    }
    let crossover = printed(&stdout, "cm_idle_ugf_mhz");
    assert!(
        (crossover / STAND_IN_CM_CROSSOVER_MHZ - 1.0).abs() < 0.005,
        "{stdout}"
    );
}

// With one of the sink's two units left on VCG, that half closes the loop inside the break and
// the probe reads T/2 / (1 + T/2), below unity at every frequency
#[test]
fn stand_in_with_one_sink_unit_broken_fails() {
    let folder = scratch("one_sink_unit");
    let output = patched_bench(
        &folder,
        "tests/faults/loop_bench_one_sink_unit.patch",
        &["idle"],
    );
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "accepted");
    assert!(
        stderr.contains("cm_idle_v.dat and") && stderr.contains("no unity crossing"),
        "{stderr}"
    );
}

#[test]
fn stand_in_below_unity_fails_for_every_loop() {
    let folder = scratch("below_unity");
    let output = bench(
        &folder,
        Path::new(STAND_IN),
        &stand_in_header(0.5),
        &["idle"],
    );
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "accepted");
    for name in LOOPS {
        assert!(
            stderr.contains(&format!("{name}_idle_v.dat and"))
                && stderr.contains("no unity crossing"),
            "{stderr}"
        );
    }
    assert!(
        output.stdout.is_empty(),
        "{}",
        String::from_utf8_lossy(&output.stdout)
    );
}

#[test]
fn failed_run_fails() {
    // without vdd the supply of the deck cannot be read
    let folder = scratch("failed_run");
    let output = bench(
        &folder,
        Path::new(STAND_IN),
        "* stand-in header\n.param loopgain = 100\n",
        &["idle"],
    );
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "accepted");
    assert!(stderr.contains("loop_idle"), "{stderr}");
    assert!(output.stdout.is_empty());
}

#[test]
fn missing_netlist_and_unknown_point_fail() {
    let folder = scratch("missing_netlist");
    let output = bench(
        &folder,
        &folder.join("no_such.spice"),
        &stand_in_header(100.0),
        &[],
    );
    assert!(!output.status.success(), "accepted");
    assert!(output.stdout.is_empty());

    let folder = scratch("unknown_point");
    let output = bench(
        &folder,
        Path::new(STAND_IN),
        &stand_in_header(100.0),
        &["idle", "zero"],
    );
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "accepted");
    assert!(stderr.contains("unknown point 'zero'"), "{stderr}");
}

#[test]
fn netlist_without_the_sink_fails() {
    let folder = scratch("no_sink");
    let text = std::fs::read_to_string(STAND_IN).unwrap();
    let without: String = text
        .lines()
        .filter(|line| !line.starts_with("XMCS_"))
        .map(|line| format!("{line}\n"))
        .collect();
    assert_eq!(text.lines().count(), without.lines().count() + 2);
    let netlist = folder.join("no_sink.spice");
    std::fs::write(&netlist, without).unwrap();
    let output = bench(&folder, &netlist, &stand_in_header(100.0), &["idle"]);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "accepted");
    assert!(stderr.contains("no unit of the sink MCS"), "{stderr}");
    assert!(output.stdout.is_empty());
}

/// Columns of a wrdata file after the frequency, as complex pairs
fn read_columns(path: &Path, count: usize) -> (Vec<f64>, Vec<Vec<Complex>>) {
    let text = std::fs::read_to_string(path).unwrap();
    let mut frequency = Vec::new();
    let mut columns = vec![Vec::new(); count];
    for line in text.lines().skip(1).filter(|l| !l.trim().is_empty()) {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|w| w.parse().unwrap())
            .collect();
        assert_eq!(values.len(), 1 + 2 * count, "{}: {line}", path.display());
        frequency.push(values[0]);
        for (k, column) in columns.iter_mut().enumerate() {
            column.push(Complex::new(values[1 + 2 * k], values[2 + 2 * k]));
        }
    }
    (frequency, columns)
}

fn least(frequency: &[f64], gain: &[Complex]) -> Crossing {
    least_margin(&crossings(frequency, gain).unwrap()).unwrap()
}

/// The multiplier's netlist in `folder`, and a tt header for it
fn multiplier_at_tt(folder: &Path) -> String {
    let library = common::kit_library();

    common::block_netlist(Path::new("blocks/mbts_multiplier.toml"), folder);
    std::fs::write(
        folder.join(".spiceinit"),
        "set ngbehavior=hsa\nset ng_nomodcheck\n",
    )
    .unwrap();
    format!(
        "* tt\n.lib {} tt\n.temp 27\n.param vdd=1.8\n",
        library.display()
    )
}

/// One loop of the bench's probed netlist: the instance that holds its probe, the broken net as
/// the netlist spells it, the probe's name and the lowest frequency of its sweep
struct Loop<'a> {
    instance: &'a str,
    net: &'a str,
    name: &'a str,
    lowest: &'a str,
}

/// Least-margin crossing of an L/C break in place of the loop's probe source, with the gate's
/// load put back and without it, from the bench's own deck at `point`
fn lc_break(folder: &Path, point: &str, probe: &Loop) -> (Crossing, Crossing) {
    let Loop {
        instance,
        net,
        name,
        lowest,
    } = probe;
    let probed = std::fs::read_to_string(folder.join("probed.spice")).unwrap();
    let source = format!("VLOOP_{name} {net} {net}_{name} dc 0 ac 0");
    assert_eq!(probed.matches(&source).count(), 1, "{source}");
    let broken = probed.replace(
        &source,
        &format!(
            "LBRK_{name} {net} {net}_{name} 1g\nCBRK_{name} {net}_{name} T_{name} 1\n\
             VT_{name} T_{name} 0 dc 0 ac 0"
        ),
    );
    let netlist = format!("lc_break_{name}.spice");
    std::fs::write(folder.join(&netlist), broken).unwrap();
    let deck = std::fs::read_to_string(folder.join(format!("loop_{point}.sp"))).unwrap();
    let circuit = deck.split(".control").next().unwrap().replace(
        &format!("{}/probed.spice", folder.display()),
        &format!("{}/{netlist}", folder.display()),
    );
    assert!(circuit.contains(&netlist));
    let drain = format!("{instance}.{}", net.to_lowercase());
    let control = format!(
        ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt = 10\n\
         alter @v.{instance}.vt_{name}[acmag] = 1\nac dec 40 {lowest} 1e11\n\
         wrdata lc_gate_{name}.dat v({drain}) v({drain}_{name}) i(v.{instance}.vt_{name})\n\
         destroy all\nalter @v.{instance}.vt_{name}[acmag] = 0\n\
         alter @i.{instance}.iloop_{name}[acmag] = 1\nac dec 40 {lowest} 1e11\n\
         wrdata lc_drain_{name}.dat v({drain})\n.endc\n.end\n"
    );
    let deck = format!("lc_{name}_{point}.sp");
    std::fs::write(folder.join(&deck), circuit + &control).unwrap();
    common::ngspice(folder, &deck);

    let (frequency, gate_run) = read_columns(&folder.join(format!("lc_gate_{name}.dat")), 3);
    let (drain_frequency, drain_run) =
        read_columns(&folder.join(format!("lc_drain_{name}.dat")), 1);
    assert_eq!(frequency, drain_frequency);
    let one = Complex::new(1.0, 0.0);
    let minus = Complex::new(-1.0, 0.0);
    let mut unloaded = Vec::new();
    let mut loaded = Vec::new();
    for i in 0..frequency.len() {
        let (drain, gate, drive) = (gate_run[0][i], gate_run[1][i], gate_run[2][i]);
        let open = minus * drain / gate;
        let gate_admittance = minus * drive / gate;
        unloaded.push(open);
        loaded.push(open / (one + drain_run[0][i] * gate_admittance));
    }
    (least(&frequency, &loaded), least(&frequency, &unloaded))
}

/// Runs the bench at `point` and compares its figures for `probe` with an L/C break
fn tian_against_lc_break(test: &str, point: &str, probe: &Loop) {
    let folder = scratch(test);
    let header = multiplier_at_tt(&folder);
    let output = bench(
        &folder,
        &folder.join("mbts_multiplier.spice"),
        &header,
        &[point],
    );
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let name = probe.name;
    let tian_crossover = printed(&stdout, &format!("{name}_{point}_ugf_mhz"));
    let tian_margin = printed(&stdout, &format!("{name}_{point}_pm_deg"));

    let (lc, bare) = lc_break(&folder, point, probe);
    println!(
        "{name} {point} at tt: Tian {tian_crossover:.2} MHz {tian_margin:.2} degrees, \
         L/C break {:.2} MHz {:.2} degrees, without the gate's load {:.2} MHz {:.2} degrees",
        lc.frequency / 1e6,
        lc.margin_deg,
        bare.frequency / 1e6,
        bare.margin_deg
    );
    assert!(
        (lc.frequency / 1e6 / tian_crossover - 1.0).abs() < 0.01,
        "{} MHz against {tian_crossover} MHz",
        lc.frequency / 1e6
    );
    assert!(
        (lc.margin_deg - tian_margin).abs() < 0.5,
        "{} degrees against {tian_margin} degrees",
        lc.margin_deg
    );
}

// The same loop broken at the same gate the classic way: 1 GH from D to the gate holds the dc
// point, and an ac source drives the gate through 1 F. The gate's own load, which the break takes
// off D, goes back as T = -v(D)/v(gate) / (1 + Z_D * Y_gate), with Y_gate from the current of the
// drive and Z_D from a current into D with the gate held. This needs no part of Tian's formula.
#[test]
fn tian_matches_an_lc_break_on_the_multiplier_at_tt() {
    let probe = Loop {
        instance: "xdut.xcsfb.xcore",
        net: "D",
        name: "csfb",
        lowest: "1e3",
    };
    tian_against_lc_break("lc_break", "nn", &probe);
}

// The common-mode loop the same way at the sink's gate, where VCG stands for D
#[test]
fn tian_matches_an_lc_break_of_the_common_mode_loop_at_tt() {
    let probe = Loop {
        instance: "xdut",
        net: "VCG",
        name: "cm",
        lowest: "10",
    };
    tian_against_lc_break("lc_break_cm", "idle", &probe);
}
