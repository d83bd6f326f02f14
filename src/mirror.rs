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

    #[test]
    fn cascodes_are_named_after_their_units() {
        assert_eq!(cascode_name("MP"), "KP");
        assert_eq!(cascode_name("MNC"), "KNC");
        assert_eq!(cascode_name("MREF"), "KREF");
        assert_eq!(cascode_name("REF"), "KREF");
        assert_eq!(cascode_name("M"), "KM");
    }
}
