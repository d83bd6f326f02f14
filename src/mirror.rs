// Ratioed current-mirror arrays with an optional cascode row

use crate::cell::Cell;
use crate::primitive::{Group, PairSpec, Placed, PrimitiveError, compose};

/// Units of one device in integer ratios, all on one gate and one source, and one cascode unit
/// stacked on every unit when the description has a cascode
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct MirrorSpec {
    /// the reference first, then the outputs; each member's drain is its node when there is a
    /// cascode row, and its output otherwise
    pub units: PairSpec,
    /// the same letters and unit counts as `units`, each member named by `cascode_name`, with its
    /// source on the node and its drain on the output
    pub cascodes: Option<PairSpec>,
    /// parts of the ratio in member order
    pub ratio: Vec<usize>,
}

impl MirrorSpec {
    /// The unit group, and the cascode group when there is one, as the layout checks judge them
    pub fn groups(&self) -> Vec<PairSpec> {
        std::iter::once(&self.units)
            .chain(self.cascodes.iter())
            .cloned()
            .collect()
    }
}

/// A cascode member is named after its unit member with K in place of a leading M (MP gives KP,
/// MNC gives KNC, as in the followers' netlist), or with K put in front of any other name
pub fn cascode_name(member: &str) -> String {
    match member.strip_prefix('M') {
        Some(rest) if !rest.is_empty() => format!("K{rest}"),
        _ => format!("K{member}"),
    }
}

/// The unit rows at the bottom and the cascode rows above them, each group placed on its own, with
/// one guard ring around both
pub fn mirror_placed(spec: &MirrorSpec) -> Result<(Cell, Vec<Placed>), PrimitiveError> {
    let in_row = |row: &'static str| {
        move |error| PrimitiveError::InRow {
            row,
            error: Box::new(error),
        }
    };
    let mut groups = vec![Group::place(&spec.units).map_err(in_row("unit"))?];
    if let Some(cascodes) = &spec.cascodes {
        groups.push(Group::place(cascodes).map_err(in_row("cascode"))?);
    }
    compose(groups)
}

/// One line for the build log, the unit rows first
pub fn placed_text(placed: &[Placed]) -> String {
    let names = ["unit rows", "cascode rows"];
    names
        .iter()
        .zip(placed)
        .map(|(name, placed)| format!("{name} {}", placed.text()))
        .collect::<Vec<_>>()
        .join(" / ")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::describe::parse_mirror;
    use crate::geometry::Rect;
    use crate::tech::{self, Layer};

    #[test]
    fn cascodes_are_named_after_their_units() {
        assert_eq!(cascode_name("MP"), "KP");
        assert_eq!(cascode_name("MNC"), "KNC");
        assert_eq!(cascode_name("MREF"), "KREF");
        assert_eq!(cascode_name("REF"), "KREF");
        assert_eq!(cascode_name("M"), "KM");
    }

    /// A 1:1 mirror of 2 um units under 1 um cascodes
    fn described(device: &str, cascode: &str) -> MirrorSpec {
        let (source, ring) = if device.starts_with('p') {
            ("VDD", "VDD")
        } else {
            ("VSS", "VSS")
        };
        let text = format!(
            r#"
name = "threshold"
kit = "sky130"
primitive = "mirror"
device = "{device}"
w = 2.0
l = 0.35
fingers = 2
ratio = "1:1"
units = 4
pattern = "ABBA"
gate = "G"
source = "{source}"
ring = "{ring}"

[cascode]
device = "{cascode}"
w = 1.0
l = 0.35
fingers = 2
gate = "VK"

[[member]]
letter = "A"
name = "MA"
drain = "DA"
node = "NA"

[[member]]
letter = "B"
name = "MB"
drain = "DB"
node = "NB"
"#
        );
        parse_mirror(&text).unwrap()
    }

    /// Euclidean distance between two rectangles, zero where they touch or overlap
    fn apart(a: &Rect, b: &Rect) -> f64 {
        let dx = (a.left - b.right).max(b.left - a.right).max(0);
        let dy = (a.bottom - b.top).max(b.bottom - a.top).max(0);
        ((dx * dx + dy * dy) as f64).sqrt()
    }

    /// Poly over diffusion of every finger, dummies included, with the height of its diffusion
    fn channels(cell: &Cell) -> Vec<(Rect, i64)> {
        let mut found = Vec::new();
        for poly in cell.on(Layer::Poly) {
            for diff in cell.on(Layer::Diff).filter(|d| d.overlaps(poly)) {
                let channel = Rect::new(
                    poly.left.max(diff.left),
                    poly.bottom.max(diff.bottom),
                    poly.right.min(diff.right),
                    poly.top.min(diff.top),
                );
                found.push((channel, diff.height()));
            }
        }
        found
    }

    /// Every gate of the `lvt_width` row inside lvtn by its enclosure, and every other gate, pfet
    /// diffusion and hvtp at least its spacing away
    fn threshold_layers_keep_their_rules(spec: &MirrorSpec, lvt_width: i64) {
        let (cell, _) = mirror_placed(spec).unwrap();
        let lvtn: Vec<Rect> = cell.on(Layer::Lvtn).copied().collect();
        assert_eq!(lvtn.len(), 1);
        let lvtn = lvtn[0];
        let gates = channels(&cell);
        assert_eq!(gates.len(), 2 * (8 + 2));
        for (gate, height) in &gates {
            if *height == lvt_width {
                assert!(lvtn.grow(-tech::LVTN_ENCLOSE_GATE.value).contains(gate));
            } else {
                assert!(apart(&lvtn, gate) >= tech::LVTN_SPACE_GATE.value as f64);
            }
        }
        if spec.units.mos.kind.is_p() {
            for diff in cell.on(Layer::Diff).filter(|d| d.height() != lvt_width) {
                assert!(apart(&lvtn, diff) >= tech::LVTN_SPACE_PDIFF.value as f64);
            }
        }
        for hvtp in cell.on(Layer::Hvtp) {
            assert!(apart(&lvtn, hvtp) >= tech::LVTN_SPACE_HVTP.value as f64);
            for (gate, height) in &gates {
                if *height == lvt_width {
                    assert!(apart(hvtp, gate) >= tech::HVTP_SPACE_GATE.value as f64);
                }
            }
        }
    }

    #[test]
    fn lvt_cascodes_over_hvt_units_keep_the_threshold_spacings() {
        let spec = described("pfet_01v8_hvt", "pfet_01v8_lvt");
        threshold_layers_keep_their_rules(&spec, 1000);
        let (cell, _) = mirror_placed(&spec).unwrap();
        assert_eq!(cell.on(Layer::Hvtp).count(), 1);
        assert_eq!(cell.on(Layer::Psdm).count(), 1);
    }

    #[test]
    fn lvt_units_under_plain_cascodes_keep_the_threshold_spacings() {
        threshold_layers_keep_their_rules(&described("nfet_01v8_lvt", "nfet_01v8"), 2000);
        threshold_layers_keep_their_rules(&described("nfet_01v8", "nfet_01v8_lvt"), 1000);
    }

    #[test]
    fn one_implant_covers_both_rows() {
        let spec = described("nfet_01v8_lvt", "nfet_01v8_lvt");
        let (cell, _) = mirror_placed(&spec).unwrap();
        let diffusion = Rect::bound(cell.on(Layer::Diff)).unwrap();
        let lvtn: Vec<&Rect> = cell.on(Layer::Lvtn).collect();
        assert_eq!(lvtn, [&diffusion.grow(tech::LVTN_ENCLOSE_GATE.value)]);
    }

    fn ratio_text(ratio: &str, units: usize, pattern: &str) -> String {
        format!(
            r#"
name = "ratio"
kit = "sky130"
primitive = "mirror"
device = "nfet_01v8"
w = 1.0
l = 0.5
ratio = "{ratio}"
units = {units}
pattern = "{pattern}"
gate = "REF"
source = "VSS"
ring = "VSS"

[[member]]
letter = "A"
name = "MREF"
drain = "REF"

[[member]]
letter = "B"
name = "MOUT"
drain = "OUT"
"#
        )
    }

    #[test]
    fn ratio_sets_every_member_s_units() {
        let spec = parse_mirror(&ratio_text("1:2", 6, "BABBAB")).unwrap();
        let units: Vec<usize> = spec.units.members.iter().map(|m| m.units).collect();
        assert_eq!(units, [2, 4]);
        assert_eq!(spec.ratio, [1, 2]);
        let spec = parse_mirror(&ratio_text("2:1", 6, "ABAABA")).unwrap();
        let units: Vec<usize> = spec.units.members.iter().map(|m| m.units).collect();
        assert_eq!(units, [4, 2]);
        assert!(spec.cascodes.is_none());
    }

    #[test]
    fn units_just_off_a_multiple_of_the_ratio_are_refused() {
        for units in [5, 7] {
            let error = parse_mirror(&ratio_text("1:2", units, "BABBAB"))
                .unwrap_err()
                .to_string();
            assert_eq!(
                error,
                format!(
                    "ratio: ratio rule: 1:2 takes a multiple of 3 units, and the description asks for {units}"
                )
            );
        }
        let error = parse_mirror(&ratio_text("1:2", 0, "BABBAB"))
            .unwrap_err()
            .to_string();
        assert!(error.contains("ratio rule"), "{error}");
    }

    #[test]
    fn ports_default_to_outputs_nodes_gates_and_rails() {
        let spec = described("pfet_01v8", "pfet_01v8_lvt");
        assert_eq!(
            spec.units.ports.as_deref().unwrap(),
            ["DA", "DB", "NA", "NB", "G", "VK", "VDD"]
        );
        let spec = parse_mirror(&ratio_text("1:1", 4, "ABBA")).unwrap();
        assert_eq!(spec.units.ports.as_deref().unwrap(), ["REF", "OUT", "VSS"]);
    }

    #[test]
    fn cascode_group_sits_on_the_nodes_and_drives_the_outputs() {
        let spec = described("pfet_01v8", "pfet_01v8_lvt");
        let cascodes = spec.cascodes.as_ref().unwrap();
        for (unit, cascode) in spec.units.members.iter().zip(&cascodes.members) {
            assert_eq!(cascode.source, unit.drain);
            assert_eq!(cascode.gate, "VK");
            assert_eq!(cascode.units, unit.units);
            assert_eq!(cascode.letter, unit.letter);
        }
        let drains: Vec<&str> = cascodes.members.iter().map(|m| m.drain.as_str()).collect();
        assert_eq!(drains, ["DA", "DB"]);
        assert_eq!(spec.groups().len(), 2);
    }
}
