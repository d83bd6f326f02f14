// The M6 half-width fault of signoff/mbts_multiplier.toml at tt, run by hand on the dc bench

use std::path::Path;
use std::process::Command;
use std::sync::OnceLock;

mod common;

use common::printed;

const BLOCK: &str = "blocks/mbts_multiplier.toml";
const PATCH: &str = "tests/faults/m6_half_width.patch";
const BENCH: &str = "benches/mbts/dc.sp";
const LIMITS: &str = "signoff/mbts_multiplier.limits.toml";

/// What the dc bench and the operating point give for one netlist at tt
#[derive(Debug)]
struct Measured {
    nonlinearity_pct: f64,
    gain_k: f64,
    overdrive: f64,
    gy: f64,
}

struct Runs {
    clean: Measured,
    patched: Measured,
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn nonlinearity_limit() -> f64 {
    let text = std::fs::read_to_string(root().join(LIMITS)).unwrap();
    let limits: toml::Value = toml::from_str(&text).unwrap();
    limits["spec"]
        .as_array()
        .unwrap()
        .iter()
        .find(|row| row["name"].as_str() == Some("nonlinearity"))
        .and_then(|row| row.get("max"))
        .and_then(|max| max.as_float().or(max.as_integer().map(|i| i as f64)))
        .expect("the limits give the nonlinearity row a max")
}

/// The w= of a device line of the description, in um
fn width(description: &str, device: &str) -> f64 {
    let line = description
        .lines()
        .find(|l| l.trim_start().starts_with(&format!("\"{device} ")))
        .unwrap_or_else(|| panic!("no line for {device}"));
    line.split_whitespace()
        .find_map(|field| field.strip_prefix("w="))
        .unwrap_or_else(|| panic!("{device} has no width: {line}"))
        .parse()
        .unwrap()
}

/// Copies the description into its own folder, patched or not, builds the netlist there and runs
/// the dc bench and an operating point on it
fn measure(name: &str, patched: bool) -> Measured {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("m6_fault")
        .join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("blocks")).unwrap();
    let description = folder.join(BLOCK);
    std::fs::copy(root().join(BLOCK), &description).unwrap();

    // the patch must apply and leave M6 at half of M5's width
    if patched {
        let applied = Command::new("patch")
            .args(["-p1", "--quiet", "--forward", "-i"])
            .arg(root().join(PATCH))
            .current_dir(&folder)
            .status()
            .expect("patch is needed for this test");
        assert!(applied.success(), "{PATCH} does not apply to {BLOCK}");
    }
    let text = std::fs::read_to_string(&description).unwrap();
    let ratio = width(&text, "M6") / width(&text, "M5");
    assert_eq!(ratio, if patched { 0.5 } else { 1.0 }, "M6 against M5");

    common::block_netlist(&description, &folder);

    // the bench as signoff runs it at tt, with the kit's models and the netlist included
    std::fs::write(
        folder.join(".spiceinit"),
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n",
    )
    .unwrap();
    let header = format!(
        ".lib {} tt\n.temp 27\n.param vdd=1.8\n.include mbts_multiplier.spice\n",
        common::kit_library().display()
    );
    std::fs::write(
        folder.join("dc.sp"),
        format!(
            "* dc bench at tt\n{header}.include {}\n.end\n",
            root().join(BENCH).display()
        ),
    )
    .unwrap();
    common::ngspice(&folder, "dc.sp");
    let fit = Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .arg("dc-fit")
        .arg(folder.join("dc_surface.dat"))
        .arg("--block")
        .arg(&description)
        .args(["--corner", "tt"])
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&fit.stdout);
    assert!(
        fit.status.success(),
        "{}",
        String::from_utf8_lossy(&fit.stderr)
    );

    // M5 at Vx = +0.3 V and Vy = 0, where the fault's residual peaks and Id/gm is the triode overdrive
    // Vg - Vt - (Vd + Vs)/2, and the gate split at Vy = -0.3 and +0.3 V with Vx = 0
    let m5 = "@m.xdut.xm5_0.msky130_fd_pr__nfet_01v8_lvt";
    let op = format!(
        "* operating point at tt\n{header}\
         Vdd vdd 0 {{vdd}}\nVcm cm 0 {{vdd/2}}\nVx xdiff 0 0.3\nVy ydiff 0 0\n\
         Exp xp cm xdiff 0 0.5\nExn xn cm xdiff 0 -0.5\nEyp yp cm ydiff 0 0.5\nEyn yn cm ydiff 0 -0.5\n\
         Ibias 0 ibias 20u\nCp outp 0 100f\nCn outn 0 100f\n\
         Xdut vdd 0 xp xn yp yn outp outn ibias mbts_multiplier\n\
         .control\nop\nlet overdrive = {m5}[id] / {m5}[gm]\nprint overdrive\n\
         alter Vx dc = 0\ndc Vy -0.3 0.3 0.6\nlet split = v(xdut.g5) - v(xdut.g6)\n\
         let gy = (split[1] - split[0]) / 0.6\nprint gy\n\
         .endc\n.end\n"
    );
    std::fs::write(folder.join("op.sp"), op).unwrap();
    let log = common::ngspice(&folder, "op.sp");

    Measured {
        nonlinearity_pct: printed(&stdout, "nonlinearity_pct"),
        gain_k: printed(&stdout, "gain_k_per_v"),
        overdrive: printed(&log, "overdrive"),
        gy: printed(&log, "gy"),
    }
}

/// Both netlists, simulated once and one after the other for every test here
fn runs() -> &'static Runs {
    static RUNS: OnceLock<Runs> = OnceLock::new();
    RUNS.get_or_init(|| Runs {
        clean: measure("clean", false),
        patched: measure("patched", true),
    })
}

/// The hand figure of the fault in percent of the fitted full scale.
///
/// X sits at Vc + gx*Vx/2 and S5, S6 at Vc - gx*Vx/2, so each device carries
/// beta*(Vg - Vt - Vc)*gx*Vx with no Vx^2 term. With beta6 = beta/2,
/// I5 - I6 = beta*gx*Vx*(Vov/2 + 3/4*gy*Vy). The fit takes K as 3/4 of the clean K and cannot absorb
/// the Vx term, which peaks at |Vx| = 0.3 V, so the residual over K*0.09 V2 is
/// (Vov/2 * 0.3) / (3/4 * gy * 0.09) = 20/9 * Vov/gy.
fn hand_nonlinearity_pct(overdrive: f64, gy: f64) -> f64 {
    100.0 * (overdrive / 2.0 * 0.3) / (0.75 * gy * 0.09)
}

#[test]
fn half_width_m6_misses_the_nonlinearity_row_that_the_clean_netlist_holds() {
    let limit = nonlinearity_limit();
    let runs = runs();
    println!(
        "clean {:?}\npatched {:?}\nrow at most {limit} %",
        runs.clean, runs.patched
    );
    assert!(
        runs.clean.nonlinearity_pct <= limit,
        "the clean netlist misses the row at tt: {} %",
        runs.clean.nonlinearity_pct
    );
    assert!(
        runs.patched.nonlinearity_pct > limit,
        "the fault passes the row at tt: {} %",
        runs.patched.nonlinearity_pct
    );
}

#[test]
fn nonlinearity_with_half_width_m6_matches_the_hand_figure() {
    let runs = runs();
    let hand = hand_nonlinearity_pct(runs.clean.overdrive, runs.clean.gy);
    println!(
        "overdrive {:.4} V, gy {:.4}: hand {hand:.1} %, measured {:.1} %",
        runs.clean.overdrive, runs.clean.gy, runs.patched.nonlinearity_pct
    );
    assert!(
        (runs.patched.nonlinearity_pct / hand - 1.0).abs() < 0.25,
        "measured {} % against {hand} % by hand",
        runs.patched.nonlinearity_pct
    );
}

#[test]
fn half_width_m6_leaves_three_quarters_of_k() {
    let runs = runs();
    let ratio = runs.patched.gain_k / runs.clean.gain_k;
    assert!(
        (ratio / 0.75 - 1.0).abs() < 0.1,
        "K fell to {ratio} of clean"
    );
}
