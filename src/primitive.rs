// Matched pairs and common-centroid arrays composed from tiler rows and rings

use std::collections::HashMap;
use std::fmt;

use crate::cell::{Cell, Instance};
use crate::deepwell;
use crate::device::{Mosfet, TapKind};
use crate::geometry::Rect;
use crate::pattern::{Pattern, PatternError};
use crate::tech::{self, Layer};
use crate::tiler::{self, Island, Row, RowPlan, distinct};

/// One device of a matched group, named by its letter in the placement string
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Member {
    pub letter: char,
    pub name: String,
    pub units: usize,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct PairSpec {
    pub name: String,
    pub mos: Mosfet,
    pub pattern: Pattern,
    pub members: Vec<Member>,
    /// several rows are drawn only when the description asks for an array
    pub array: bool,
    /// dummy fingers at each end of every row
    pub dummies: u32,
    /// net of the guard ring, which is also the body of every device
    pub ring: String,
    /// net of the n-well ring around an isolated p-well over deep n-well
    pub deep_nwell: Option<String>,
    pub ports: Option<Vec<String>>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum PrimitiveError {
    Pattern(PatternError),
    NotOneRow { pattern: String },
    UnknownLetter { letter: char },
    Ports { detail: String },
}

impl fmt::Display for PrimitiveError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            PrimitiveError::Pattern(error) => write!(f, "{error}"),
            PrimitiveError::NotOneRow { pattern } => write!(
                f,
                "pattern \"{pattern}\": an interdigitated pair is one row; arrays of several rows are drawn by the common-centroid array"
            ),
            PrimitiveError::UnknownLetter { letter } => write!(f, "no member has letter {letter}"),
            PrimitiveError::Ports { detail } => write!(f, "ports: {detail}"),
        }
    }
}

impl std::error::Error for PrimitiveError {}

impl From<PatternError> for PrimitiveError {
    fn from(error: PatternError) -> Self {
        PrimitiveError::Pattern(error)
    }
}

/// Terminal nets of one unit from left to right
fn unit_regions(member: &Member, fingers: u32, flipped: bool) -> Vec<String> {
    (0..=fingers)
        .map(|k| {
            let source_side = (k % 2 == 0) != flipped;
            if source_side {
                member.source.clone()
            } else {
                member.drain.clone()
            }
        })
        .collect()
}

/// Orientation of each unit that breaks the diffusion least often
fn orient(units: &[&Member], fingers: u32) -> Vec<bool> {
    let count = units.len();
    // cost[k][flip] and the choice that led there
    let mut cost = vec![[0usize; 2]; count];
    let mut from = vec![[false; 2]; count];
    for k in 1..count {
        for flip in [false, true] {
            let first = &unit_regions(units[k], fingers, flip)[0];
            let mut best = (usize::MAX, false);
            for previous in [false, true] {
                let regions = unit_regions(units[k - 1], fingers, previous);
                let breaks =
                    cost[k - 1][previous as usize] + usize::from(regions.last() != Some(first));
                if breaks < best.0 {
                    best = (breaks, previous);
                }
            }
            cost[k][flip as usize] = best.0;
            from[k][flip as usize] = best.1;
        }
    }
    let mut flips = vec![false; count];
    if count > 0 {
        flips[count - 1] = cost[count - 1][1] < cost[count - 1][0];
        for k in (1..count).rev() {
            flips[k - 1] = from[k][flips[k] as usize];
        }
    }
    flips
}

/// Units of one row split where the diffusion must break, each island with the net of every gate and region
fn islands(units: &[&Member], fingers: u32) -> Vec<Island> {
    let flips = orient(units, fingers);
    let mut result: Vec<Island> = Vec::new();
    for (k, member) in units.iter().enumerate() {
        let regions = unit_regions(member, fingers, flips[k]);
        let gates = vec![member.gate.clone(); fingers as usize];
        match result.last_mut() {
            Some(island) if island.regions.last() == Some(&regions[0]) => {
                island.gates.extend(gates);
                island.regions.extend(regions.into_iter().skip(1));
            }
            _ => result.push(Island { gates, regions }),
        }
    }
    result
}

/// An interdigitated row, or with `array = true` a common-centroid array of several rows, each row
/// with its end dummies and one guard ring around all of them
pub fn pair(spec: &PairSpec) -> Result<Cell, PrimitiveError> {
    let pattern = &spec.pattern;
    let counts: Vec<(char, usize)> = spec.members.iter().map(|m| (m.letter, m.units)).collect();
    pattern.accept(&counts)?;
    if !spec.array && pattern.rows() != 1 {
        return Err(PrimitiveError::NotOneRow {
            pattern: pattern.text(),
        });
    }
    let by_letter: HashMap<char, &Member> = spec.members.iter().map(|m| (m.letter, m)).collect();
    let mos = spec.mos;
    let mut cell = Cell::new(&spec.name);

    // one row plan for each row of the pattern, the first row on top
    let mut plans = Vec::new();
    let mut unit_number: HashMap<char, usize> = HashMap::new();
    let mut dummy_number = 0;
    for row in 0..pattern.rows() {
        let mut units = Vec::new();
        for column in 0..pattern.columns() {
            let letter = pattern.letter(row, column);
            units.push(
                *by_letter
                    .get(&letter)
                    .ok_or(PrimitiveError::UnknownLetter { letter })?,
            );
        }
        for member in &units {
            let number = unit_number.entry(member.letter).or_insert(0);
            cell.instances.push(Instance {
                name: format!("{}_{}", member.name, number),
                kind: mos.kind,
                width: mos.width * mos.fingers as i64,
                length: mos.length,
                fingers: mos.fingers,
                drain: member.drain.clone(),
                gate: member.gate.clone(),
                source: member.source.clone(),
                body: spec.ring.clone(),
            });
            *number += 1;
        }
        let plan = RowPlan {
            islands: islands(&units, mos.fingers),
            dummies: spec.dummies as usize,
            rail: spec.ring.clone(),
        };
        let ends = [
            plan.islands[0].regions[0].clone(),
            plan.islands.last().unwrap().regions.last().unwrap().clone(),
        ];
        for shared in ends {
            for _ in 0..spec.dummies {
                cell.instances.push(Instance {
                    name: format!("dummy_{dummy_number}"),
                    kind: mos.kind,
                    width: mos.width,
                    length: mos.length,
                    fingers: 1,
                    drain: shared.clone(),
                    gate: spec.ring.clone(),
                    source: shared.clone(),
                    body: spec.ring.clone(),
                });
                dummy_number += 1;
            }
        }
        plans.push(plan);
    }
    plans.reverse();

    // rows, with implant and threshold layers over all of them
    let bottoms = tiler::stack_rows(&mos, &plans);
    let rows: Vec<Row> = plans
        .iter()
        .zip(bottoms)
        .map(|(plan, bottom)| tiler::draw_row(&mut cell, &mos, bottom, plan))
        .collect();
    let diffusion = Rect::bound(rows.iter().map(|r| &r.diff)).expect("a pattern has rows");
    cell.add(
        mos.kind.implant(),
        diffusion.grow(tech::IMPLANT_ENCLOSE_DIFF.value),
    );
    if mos.kind.is_lvt() {
        cell.add(Layer::Lvtn, diffusion.grow(tech::LVTN_ENCLOSE_GATE.value));
    }
    if mos.kind.is_hvt() {
        cell.add(Layer::Hvtp, diffusion.grow(tech::HVTP_ENCLOSE_GATE.value));
    }

    // tracks, the ring around everything, and the dummies tied to it
    let routing = tiler::route(&mut cell, &rows, &spec.ring);
    let inside = cell.bbox().expect("rows drawn").grow(tiler::RING_CLEARANCE);
    let tap_kind = if mos.kind.is_p() {
        TapKind::Well
    } else {
        TapKind::Substrate
    };
    let ring = tiler::guard_ring(&mut cell, inside, tap_kind, &spec.ring);
    tiler::tie_dummies(&mut cell, &rows, &ring);
    if let Some(well_net) = &spec.deep_nwell {
        deepwell::isolate(&mut cell, ring.outer, well_net);
    }
    tiler::pin_tracks(&mut cell, &routing, &ring, &spec.ring);

    cell.ports = match &spec.ports {
        Some(ports) => {
            let mut wanted = ports.clone();
            wanted.sort();
            let pinned: Vec<String> = cell.pins.iter().map(|p| p.net.clone()).collect();
            let mut present = pinned.clone();
            present.sort();
            if wanted != present {
                return Err(PrimitiveError::Ports {
                    detail: format!("listed {:?}, but the cell's nets are {:?}", ports, pinned),
                });
            }
            ports.clone()
        }
        None => {
            let member_nets = spec
                .members
                .iter()
                .flat_map(|m| [&m.drain, &m.gate, &m.source]);
            distinct(
                member_nets
                    .chain(std::iter::once(&spec.ring))
                    .chain(spec.deep_nwell.iter()),
            )
        }
    };
    cell.to_origin();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn member(letter: char, drain: &str, gate: &str, source: &str) -> Member {
        Member {
            letter,
            name: format!("M{letter}"),
            units: 2,
            drain: drain.into(),
            gate: gate.into(),
            source: source.into(),
        }
    }

    #[test]
    fn triode_row_shares_one_diffusion() {
        let a = member('A', "X", "G5", "S5");
        let b = member('B', "X", "G6", "S6");
        let row = [&a, &b, &b, &a];
        let found = islands(&row, 1);
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].regions, ["S5", "X", "S6", "X", "S5"]);
        assert_eq!(found[0].gates, ["G5", "G6", "G6", "G5"]);
    }

    #[test]
    fn common_source_two_fingers_share() {
        let a = member('A', "DA", "GA", "T");
        let b = member('B', "DB", "GB", "T");
        let found = islands(&[&a, &b, &a, &b], 2);
        assert_eq!(found.len(), 1);
        assert_eq!(
            found[0].regions,
            ["T", "DA", "T", "DB", "T", "DA", "T", "DB", "T"]
        );
    }

    #[test]
    fn no_shared_net_breaks_diffusion() {
        let a = member('A', "DA", "GA", "SA");
        let b = member('B', "DB", "GB", "SB");
        assert_eq!(islands(&[&a, &b, &b, &a], 1).len(), 3);
    }

    #[test]
    fn every_pin_sits_on_its_metal_and_every_port_is_pinned() {
        let folder = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/patterns");
        let mut drawn = 0;
        for entry in std::fs::read_dir(folder).unwrap() {
            let path = entry.unwrap().path();
            if path.extension().is_none_or(|e| e != "toml") {
                continue;
            }
            let case = path.file_stem().unwrap().to_string_lossy().to_string();
            let cell = pair(&crate::describe::read_pair(&path).unwrap()).unwrap();
            drawn += 1;
            for pin in &cell.pins {
                assert!(
                    cell.on(pin.layer).any(|r| r.contains(&pin.rect)),
                    "{case}: pin {} off its metal",
                    pin.net
                );
            }
            let mut pinned: Vec<&String> = cell.pins.iter().map(|p| &p.net).collect();
            pinned.sort();
            let mut ports: Vec<&String> = cell.ports.iter().collect();
            ports.sort();
            assert_eq!(pinned, ports, "{case}");
        }
        assert!(drawn > 0, "no pattern cells found");
    }
}
