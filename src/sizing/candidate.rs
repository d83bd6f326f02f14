// The [sizing] table of a block description

use std::cmp::Ordering;
use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

pub const DEVICES: [&str; 5] = [
    "nfet_01v8",
    "pfet_01v8",
    "nfet_01v8_lvt",
    "pfet_01v8_lvt",
    "pfet_01v8_hvt",
];

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub device: String,
    pub w: f64,
    pub l: f64,
}

impl Device {
    pub fn squares(&self) -> f64 {
        self.w / self.l
    }

    pub fn area(&self) -> f64 {
        self.w * self.l
    }
}

/// MOS capacitor, its capacitance per gate area given because the table holds no accumulation
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Capacitor {
    pub device: String,
    pub w: f64,
    pub l: f64,
    pub ff_per_um2: f64,
}

impl Capacitor {
    /// Farads
    pub fn capacitance(&self) -> f64 {
        self.w * self.l * self.ff_per_um2 * 1e-15
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Resistor {
    pub model: String,
    pub l: f64,
    pub series: u32,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Follower {
    pub ib1: f64,
    pub iq: f64,
    pub isf: f64,
    pub c_node_ff: f64,
    pub c_drain_ff: f64,
    pub cf: Capacitor,
    pub m1: Device,
    pub ib1_source: Device,
    pub ib1_sink: Device,
    pub mp: Device,
    pub mn: Device,
    pub kp: Device,
    pub kn: Device,
    pub sf: Device,
    pub floating_p: Device,
    pub floating_n: Device,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Driver {
    pub input: Device,
    pub tail: f64,
    pub r_load: Resistor,
    pub r_deg: Resistor,
    /// common-mode sense resistor from each gate to the sense node, across the load for the split
    #[serde(default)]
    pub r_sense: Option<Resistor>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Branch {
    pub name: String,
    pub current: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Budget {
    pub other: Vec<Branch>,
}

/// Same quantities as an mm record, for a pair of 4/1 devices
#[derive(Clone, Copy, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MismatchConstants {
    pub sigma_dvt_mv: f64,
    pub sigma_dbeta_pct: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    pub table: String,
    pub vdd: f64,
    pub input_full: f64,
    pub core: f64,
    pub body: f64,
    pub overdrive: f64,
    pub output_level: f64,
    pub r_load: Resistor,
    /// output common-mode sense resistor from each output, across R_L for the difference
    #[serde(default)]
    pub r_sense: Option<Resistor>,
    pub c_out_ff: f64,
    pub triode: Device,
    pub follower: Follower,
    pub driver: Driver,
    pub budget: Budget,
    #[serde(default)]
    pub shifter: Option<Shifter>,
    #[serde(default)]
    pub mismatch: BTreeMap<String, MismatchConstants>,
}

/// N-bias shifter: a pfet follower (body on its source) from the input, then a resistor to the M1
/// gate node, whose drop a fixed source and the core loop's sink set
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Shifter {
    pub input_level: f64,
    pub follower: Device,
    pub top: Device,
    pub top_current: f64,
    pub fixed: Device,
    pub fixed_current: f64,
    pub sink: Device,
    pub r_shift: Resistor,
}

/// Reads only [sizing]; every other key of the block description belongs to the netlist
pub fn read(path: &Path) -> Result<Sizing, String> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    parse(&text).map_err(|e| format!("{}: {e}", path.display()))
}

pub fn parse(text: &str) -> Result<Sizing, String> {
    let document: toml::Value = toml::from_str(text).map_err(|e| e.to_string())?;
    let section = document
        .get("sizing")
        .ok_or_else(|| "no [sizing] table".to_string())?
        .clone();
    let sizing: Sizing = section.try_into().map_err(|e| format!("[sizing]: {e}"))?;
    check(&sizing)?;
    Ok(sizing)
}

fn check_device(name: &str, device: &Device) -> Result<(), String> {
    if !DEVICES.contains(&device.device.as_str()) {
        return Err(format!("[sizing] {name}: unknown device {}", device.device));
    }
    if !(device.w > 0.0 && device.l > 0.0) {
        return Err(format!("[sizing] {name}: W and L must be positive"));
    }
    Ok(())
}

fn check(sizing: &Sizing) -> Result<(), String> {
    let follower = &sizing.follower;
    let devices = [
        ("triode", &sizing.triode),
        ("follower.m1", &follower.m1),
        ("follower.ib1_source", &follower.ib1_source),
        ("follower.ib1_sink", &follower.ib1_sink),
        ("follower.mp", &follower.mp),
        ("follower.mn", &follower.mn),
        ("follower.kp", &follower.kp),
        ("follower.kn", &follower.kn),
        ("follower.sf", &follower.sf),
        ("follower.floating_p", &follower.floating_p),
        ("follower.floating_n", &follower.floating_n),
        ("driver.input", &sizing.driver.input),
    ];
    for (name, device) in devices {
        check_device(name, device)?;
    }
    let cf = &follower.cf;
    if !DEVICES.contains(&cf.device.as_str()) {
        return Err(format!(
            "[sizing] follower.cf: unknown device {}",
            cf.device
        ));
    }
    let positive = [
        ("vdd", sizing.vdd),
        ("input_full", sizing.input_full),
        ("overdrive", sizing.overdrive),
        ("c_out_ff", sizing.c_out_ff),
        ("follower.ib1", follower.ib1),
        ("follower.iq", follower.iq),
        ("follower.isf", follower.isf),
        ("follower.c_node_ff", follower.c_node_ff),
        ("follower.c_drain_ff", follower.c_drain_ff),
        ("follower.cf.w", cf.w),
        ("follower.cf.l", cf.l),
        ("follower.cf.ff_per_um2", cf.ff_per_um2),
        ("driver.tail", sizing.driver.tail),
    ];
    // a value that is not a number compares as None and is refused too
    for (name, value) in positive {
        if value.partial_cmp(&0.0) != Some(Ordering::Greater) {
            return Err(format!("[sizing] {name} must be positive"));
        }
    }
    let senses = [
        ("r_sense", sizing.r_sense.as_ref()),
        ("driver.r_sense", sizing.driver.r_sense.as_ref()),
    ];
    let optional = senses
        .into_iter()
        .filter_map(|(name, resistor)| resistor.map(|r| (name, r)));
    for (name, resistor) in [
        ("r_load", &sizing.r_load),
        ("driver.r_load", &sizing.driver.r_load),
        ("driver.r_deg", &sizing.driver.r_deg),
    ]
    .into_iter()
    .chain(optional)
    {
        if !(resistor.l > 0.0 && resistor.series > 0) {
            return Err(format!("[sizing] {name}: L and series must be positive"));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn candidate_reads() {
        let sizing = read(Path::new("tests/cases/sizing/candidate.toml")).unwrap();
        assert_eq!(sizing.follower.m1.device, "nfet_01v8_lvt");
        assert_eq!(sizing.budget.other.len(), 3);
    }

    #[test]
    fn other_keys_of_the_block_are_ignored() {
        let text = std::fs::read_to_string("tests/cases/sizing/candidate.toml").unwrap();
        let block = format!("name = \"mbts_multiplier\"\n[[device]]\nname = \"M5\"\n{text}");
        assert!(parse(&block).is_ok());
    }

    #[test]
    fn missing_sizing_table_is_refused() {
        let error = parse("name = \"mbts_multiplier\"\n").unwrap_err();
        assert!(error.contains("no [sizing] table"), "{error}");
    }

    #[test]
    fn misspelt_key_is_refused() {
        let text = std::fs::read_to_string("tests/cases/sizing/candidate.toml").unwrap();
        let error = parse(&text.replace("overdrive =", "overdirve =")).unwrap_err();
        assert!(
            error.contains("overdirve") || error.contains("overdrive"),
            "{error}"
        );
    }

    const CF: &str = r#"cf = { device = "pfet_01v8", w = 22, l = 10, ff_per_um2 = 7.2 }"#;

    fn candidate_with_cf(replacement: &str) -> Result<Sizing, String> {
        let text = std::fs::read_to_string("tests/cases/sizing/candidate.toml").unwrap();
        assert!(text.contains(CF));
        parse(&text.replace(CF, replacement))
    }

    #[test]
    fn cf_is_22_by_10_at_its_accumulation_capacitance() {
        let sizing = candidate_with_cf(CF).unwrap();
        let farads = sizing.follower.cf.capacitance();
        assert!((farads - 1.584e-12).abs() < 1e-16, "{farads}");
    }

    #[test]
    fn missing_cf_is_refused() {
        let error = candidate_with_cf("").unwrap_err();
        assert!(error.contains("missing field `cf`"), "{error}");
    }

    #[test]
    fn garbled_cf_is_refused() {
        let cases = [
            (r#"cf = "pfet_01v8""#, "expected struct Capacitor"),
            (
                r#"cf = { device = "pfet_01v8", w = 22, l = 10 }"#,
                "missing field `ff_per_um2`",
            ),
            (
                r#"cf = { device = "pfet_01v8", w = 22, l = 10, c = 7.2 }"#,
                "unknown field `c`",
            ),
            (
                r#"cf = { device = "pfet_01v8", w = 22, l = 10, ff_per_um2 = "7.2" }"#,
                "expected f64 for key `follower.cf.ff_per_um2`",
            ),
            (
                r#"cf = { device = "nokit_pfet", w = 22, l = 10, ff_per_um2 = 7.2 }"#,
                "follower.cf: unknown device nokit_pfet",
            ),
            (
                r#"cf = { device = "pfet_01v8", w = -22, l = 10, ff_per_um2 = 7.2 }"#,
                "follower.cf.w must be positive",
            ),
            (
                r#"cf = { device = "pfet_01v8", w = 22, l = 10, ff_per_um2 = 0 }"#,
                "follower.cf.ff_per_um2 must be positive",
            ),
            (
                r#"cf = { device = "pfet_01v8", w = 22, l = nan, ff_per_um2 = 7.2 }"#,
                "follower.cf.l must be positive",
            ),
        ];
        for (replacement, expected) in cases {
            let error = candidate_with_cf(replacement).unwrap_err();
            assert!(error.contains(expected), "{replacement}: {error}");
        }
    }

    // a description that still carries the capacitor from D to ground describes the old follower
    #[test]
    fn compensation_from_d_to_ground_is_refused() {
        let error = candidate_with_cf(&format!("{CF}\nc_comp_ff = 200")).unwrap_err();
        assert!(error.contains("unknown field `c_comp_ff`"), "{error}");
    }

    #[test]
    fn missing_drain_capacitance_is_refused() {
        let text = std::fs::read_to_string("tests/cases/sizing/candidate.toml").unwrap();
        let error = parse(&text.replace("c_drain_ff = 120", "")).unwrap_err();
        assert!(error.contains("missing field `c_drain_ff`"), "{error}");
        let error = parse(&text.replace("c_drain_ff = 120", "c_drain_ff = -1")).unwrap_err();
        assert!(
            error.contains("follower.c_drain_ff must be positive"),
            "{error}"
        );
    }

    #[test]
    fn wrong_kit_device_is_refused() {
        let text = std::fs::read_to_string("tests/cases/sizing/candidate.toml").unwrap();
        let error = parse(&text.replacen("nfet_01v8_lvt", "nokit_nfet", 1)).unwrap_err();
        assert!(error.contains("unknown device nokit_nfet"), "{error}");
    }
}
