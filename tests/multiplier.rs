// The multiplier's [sizing] table must describe the devices that its netlist really holds
use std::path::Path;

use inset_bridge::block::{self, Block, Circuit, Device};
use inset_bridge::sizing::candidate::{self, Resistor};

const BLOCK: &str = "blocks/mbts_multiplier.toml";

fn circuit<'a>(block: &'a Block, name: &str) -> &'a Circuit {
    if block.top.name == name {
        return &block.top;
    }
    block
        .cells
        .iter()
        .find(|c| c.name == name)
        .unwrap_or_else(|| panic!("no cell {name}"))
}

fn device<'a>(circuit: &'a Circuit, name: &str) -> &'a Device {
    circuit
        .devices
        .iter()
        .find(|d| d.name == name)
        .unwrap_or_else(|| panic!("no device {name} in {}", circuit.name))
}

fn micrometres(nanometres: i64) -> f64 {
    nanometres as f64 / 1000.0
}

/// Width of all parallel units together, as the sizing code takes a device
fn same_mos(circuit: &Circuit, name: &str, sized: &candidate::Device) {
    let drawn = device(circuit, name);
    let unit = micrometres(drawn.width.as_ref().unwrap().nanometres);
    let width = unit * drawn.units as f64;
    let length = micrometres(drawn.length.nanometres) * drawn.series as f64;
    assert_eq!(drawn.model.name(), sized.device, "{name}");
    assert!(
        (width - sized.w).abs() < 1e-6,
        "{name}: W {width} against {}",
        sized.w
    );
    assert!(
        (length - sized.l).abs() < 1e-6,
        "{name}: L {length} against {}",
        sized.l
    );
}

fn same_resistor(circuit: &Circuit, name: &str, sized: &Resistor) {
    let drawn = device(circuit, name);
    assert_eq!(drawn.model.name(), sized.model, "{name}");
    assert_eq!(drawn.units, 1, "{name}");
    assert_eq!(drawn.series, sized.series, "{name}");
    let length = micrometres(drawn.length.nanometres);
    assert!(
        (length - sized.l).abs() < 1e-6,
        "{name}: L {length} against {}",
        sized.l
    );
}

fn compare(path: &Path) {
    let block = block::read_block(path).unwrap();
    let sizing = candidate::read(path).unwrap();

    let top = circuit(&block, "mbts_multiplier");
    same_mos(top, "M5", &sizing.triode);
    same_mos(top, "M6", &sizing.triode);
    same_resistor(top, "RLP", &sizing.r_load);
    same_resistor(top, "RLN", &sizing.r_load);
    let sense = sizing
        .r_sense
        .as_ref()
        .expect("the outputs carry sense resistors");
    same_resistor(top, "RCP", sense);
    same_resistor(top, "RCN", sense);

    let core = circuit(&block, "follower_core");
    let follower = &sizing.follower;
    for (name, sized) in [
        ("M1", &follower.m1),
        ("MIB", &follower.ib1_source),
        ("MSK", &follower.ib1_sink),
        ("MP", &follower.mp),
        ("MN", &follower.mn),
        ("KP", &follower.kp),
        ("KN", &follower.kn),
        ("MSF", &follower.sf),
        ("MFP", &follower.floating_p),
        ("MFN", &follower.floating_n),
    ] {
        same_mos(core, name, sized);
    }
    let cf = &follower.cf;
    let across = candidate::Device {
        device: cf.device.clone(),
        w: cf.w,
        l: cf.l,
    };
    same_mos(core, "CF", &across);
    let copy = circuit(&block, "follower_copy");
    same_mos(copy, "MPC", &follower.mp);
    same_mos(copy, "MNC", &follower.mn);

    let driver = circuit(&block, "gate_driver");
    same_mos(driver, "MI1", &sizing.driver.input);
    same_mos(driver, "MI2", &sizing.driver.input);
    same_resistor(driver, "RL5", &sizing.driver.r_load);
    same_resistor(driver, "RDEG", &sizing.driver.r_deg);
    let sense = sizing
        .driver
        .r_sense
        .as_ref()
        .expect("the driver senses its common mode");
    same_resistor(driver, "RS5", sense);

    let shifter = sizing
        .shifter
        .as_ref()
        .expect("the block has N-bias shifters");
    for (follower, source, fixed, sink, resistor) in [
        ("MSX", "MTX", "MUX", "MKX", "RSX"),
        ("MSN", "MTN", "MUN", "MKN", "RSN"),
    ] {
        same_mos(top, follower, &shifter.follower);
        same_mos(top, source, &shifter.top);
        same_mos(top, fixed, &shifter.fixed);
        same_mos(top, sink, &shifter.sink);
        same_resistor(top, resistor, &shifter.r_shift);
    }
}

#[test]
fn sizing_table_matches_the_netlist() {
    compare(Path::new(BLOCK));
}

#[test]
fn a_shunt_drawn_wider_than_sized_is_caught() {
    let text = std::fs::read_to_string(BLOCK).unwrap();
    let drawn = "\"MP PD GP VDD VDD pfet_01v8_hvt w=80 l=0.35 nf=8\"";
    assert!(text.contains(drawn));
    let copy = Path::new(env!("CARGO_TARGET_TMPDIR")).join("mbts_multiplier.toml");
    std::fs::write(&copy, text.replace(drawn, &drawn.replace("w=80", "w=81"))).unwrap();
    assert!(std::panic::catch_unwind(|| compare(&copy)).is_err());
}

#[test]
fn a_compensation_drawn_shorter_than_sized_is_caught() {
    let text = std::fs::read_to_string(BLOCK).unwrap();
    let drawn = "\"CF GP D GP GP pfet_01v8 w=22 l=10\"";
    assert!(text.contains(drawn));
    let copy = Path::new(env!("CARGO_TARGET_TMPDIR")).join("mbts_multiplier_cf.toml");
    std::fs::write(&copy, text.replace(drawn, &drawn.replace("l=10", "l=9"))).unwrap();
    assert!(std::panic::catch_unwind(|| compare(&copy)).is_err());
}

#[test]
fn committed_report_is_the_current_one() {
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_inset-bridge"))
        .args(["size", BLOCK])
        .output()
        .unwrap();
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let committed = std::fs::read_to_string("sizing/report.txt").unwrap();
    assert!(
        String::from_utf8_lossy(&output.stdout) == committed,
        "sizing/report.txt is stale: rerun inset-bridge size {BLOCK} > sizing/report.txt"
    );
}
