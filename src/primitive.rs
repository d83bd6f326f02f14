// Matched pairs and guard rings built from device stacks

use std::collections::HashMap;
use std::fmt;

use crate::cell::{Cell, Instance};
use crate::device::{self, Mosfet, TapKind};
use crate::geometry::Rect;
use crate::pattern::{Pattern, PatternError};
use crate::tech::{self, Layer};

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

/// Nets in order of first appearance
fn distinct<'a>(nets: impl Iterator<Item = &'a String>) -> Vec<String> {
    let mut result: Vec<String> = Vec::new();
    for net in nets {
        if !result.contains(net) {
            result.push(net.clone());
        }
    }
    result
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

/// A run of units on one diffusion, with the net of each region
struct Island {
    units: Vec<usize>,
    regions: Vec<String>,
}

fn islands(units: &[&Member], fingers: u32) -> Vec<Island> {
    let flips = orient(units, fingers);
    let mut result: Vec<Island> = Vec::new();
    for (k, member) in units.iter().enumerate() {
        let regions = unit_regions(member, fingers, flips[k]);
        match result.last_mut() {
            Some(island) if island.regions.last() == Some(&regions[0]) => {
                island.units.push(k);
                island.regions.extend(regions.into_iter().skip(1));
            }
            _ => result.push(Island {
                units: vec![k],
                regions,
            }),
        }
    }
    result
}

// Pair layout dimensions
const TRACK_WIDTH: i64 = 280;
const TRACK_PITCH: i64 = 480;
const FIRST_LOW_TRACK: i64 = -480;
const FIRST_HIGH_TRACK: i64 = 760;
const RING_CLEARANCE: i64 = 300;
const SPINE_PITCH: i64 = 480;

pub fn pair(spec: &PairSpec) -> Result<Cell, PrimitiveError> {
    let pattern = &spec.pattern;
    let counts: Vec<(char, usize)> = spec.members.iter().map(|m| (m.letter, m.units)).collect();
    pattern.accept(&counts)?;
    if pattern.rows() != 1 {
        return Err(PrimitiveError::NotOneRow {
            pattern: pattern.text(),
        });
    }
    let by_letter: HashMap<char, &Member> = spec.members.iter().map(|m| (m.letter, m)).collect();
    let mut units = Vec::new();
    for (_, _, letter) in pattern.units() {
        units.push(
            *by_letter
                .get(&letter)
                .ok_or(PrimitiveError::UnknownLetter { letter })?,
        );
    }

    let mos = spec.mos;
    let fingers = mos.fingers;
    let mut cell = Cell::new(&spec.name);

    // device row, with a dummy island at each end
    let mut x = 0;
    let mut dummy_stacks = Vec::new();
    if spec.dummies > 0 {
        dummy_stacks.push(device::draw_stack(&mut cell, &mos, x, 1, false));
        x = dummy_stacks[0].diff.right + tech::DIFFTAP_SPACE.value;
    }
    let mut stacks = Vec::new();
    let mut gate_nets = Vec::new();
    let mut region_nets = Vec::new();
    let mut unit_number: HashMap<char, usize> = HashMap::new();
    for island in islands(&units, fingers) {
        let gates = island.units.len() * fingers as usize;
        let stack = device::draw_stack(&mut cell, &mos, x, gates, true);
        x = stack.diff.right + tech::DIFFTAP_SPACE.value;
        for &k in &island.units {
            let member = units[k];
            for _ in 0..fingers {
                gate_nets.push(member.gate.clone());
            }
            let number = unit_number.entry(member.letter).or_insert(0);
            cell.instances.push(Instance {
                name: format!("{}_{}", member.name, number),
                kind: mos.kind,
                width: mos.width * fingers as i64,
                length: mos.length,
                fingers,
                drain: member.drain.clone(),
                gate: member.gate.clone(),
                source: member.source.clone(),
                body: spec.ring.clone(),
            });
            *number += 1;
        }
        region_nets.extend(island.regions.iter().cloned());
        stacks.push(stack);
    }
    if spec.dummies > 0 {
        dummy_stacks.push(device::draw_stack(&mut cell, &mos, x, 1, false));
        for k in 0..2 {
            cell.instances.push(Instance {
                name: format!("dummy_{k}"),
                kind: mos.kind,
                width: mos.width,
                length: mos.length,
                fingers: 1,
                drain: spec.ring.clone(),
                gate: spec.ring.clone(),
                source: spec.ring.clone(),
                body: spec.ring.clone(),
            });
        }
    }

    // implant and threshold layers over the whole row
    let row = Rect::bound(stacks.iter().chain(dummy_stacks.iter()).map(|s| &s.diff))
        .expect("a pattern has units");
    cell.add(
        mos.kind.implant(),
        row.grow(tech::IMPLANT_ENCLOSE_DIFF.value),
    );
    if mos.kind.is_lvt() {
        cell.add(Layer::Lvtn, row.grow(tech::LVTN_ENCLOSE_GATE.value));
    }
    if mos.kind.is_hvt() {
        cell.add(Layer::Hvtp, row.grow(tech::HVTP_ENCLOSE_GATE.value));
    }

    // tracks: sources and drains below the row, gates above
    let low_nets = distinct(region_nets.iter());
    let high_nets = distinct(gate_nets.iter());
    let low_y = |net: &String| {
        FIRST_LOW_TRACK - TRACK_PITCH * low_nets.iter().position(|n| n == net).unwrap() as i64
    };
    let high_y = |net: &String| {
        mos.width
            + FIRST_HIGH_TRACK
            + TRACK_PITCH * high_nets.iter().position(|n| n == net).unwrap() as i64
    };
    let via = tech::VIA1_SIZE.value;
    let via_end = via / 2 + tech::MET1_ENCLOSE_VIA1_ONE.value;
    let mut drops: Vec<(String, i64, i64)> = Vec::new();

    let all_regions = stacks
        .iter()
        .flat_map(|s| s.regions.iter().zip(s.region_metal.iter()));
    for ((&rx, strip), net) in all_regions.zip(region_nets.iter()) {
        let y = low_y(net);
        cell.add(
            Layer::Met1,
            Rect::new(strip.left, y - via_end, strip.right, strip.top),
        );
        drops.push((net.clone(), rx, y));
    }
    let all_gates = stacks
        .iter()
        .flat_map(|s| s.gates.iter().zip(s.gate_metal.iter()));
    for ((&gx, stub), net) in all_gates.zip(gate_nets.iter()) {
        let y = high_y(net);
        cell.add(
            Layer::Met1,
            Rect::new(stub.left, stub.bottom, stub.right, y + via_end),
        );
        drops.push((net.clone(), gx, y));
    }
    // a net on both sides, such as a diode's, is joined by a metal 1 spine left of the row
    let row_left = cell.bbox().expect("row drawn").left;
    let both: Vec<String> = high_nets
        .iter()
        .filter(|n| low_nets.contains(n))
        .cloned()
        .collect();
    for (k, net) in both.iter().enumerate() {
        let x = row_left - tech::MET1_SPACE.value - device::STRIP / 2 - SPINE_PITCH * k as i64;
        let (low, high) = (low_y(net), high_y(net));
        cell.add(
            Layer::Met1,
            Rect::new(
                x - device::STRIP / 2,
                low - via_end,
                x + device::STRIP / 2,
                high + via_end,
            ),
        );
        drops.push((net.clone(), x, low));
        drops.push((net.clone(), x, high));
    }
    for (_, x, y) in &drops {
        cell.add(Layer::Via1, Rect::centred(*x, *y, via, via));
    }

    // guard ring around all of it
    let inside = cell.bbox().expect("row drawn").grow(RING_CLEARANCE);
    let tap_kind = if mos.kind.is_p() {
        TapKind::Well
    } else {
        TapKind::Substrate
    };
    let ring = guard_ring(&mut cell, inside, tap_kind, &spec.ring);

    // dummies tied to the ring in local interconnect
    for (k, stack) in dummy_stacks.iter().enumerate() {
        let body =
            Rect::bound(stack.region_li.iter().chain(stack.gate_li.iter())).expect("dummy drawn");
        let tie = if k == 0 {
            Rect::new(
                ring.inner.left - device::TAP_WIDTH / 2,
                body.bottom,
                body.right,
                body.top,
            )
        } else {
            Rect::new(
                body.left,
                body.bottom,
                ring.inner.right + device::TAP_WIDTH / 2,
                body.top,
            )
        };
        cell.add(Layer::Li, tie);
    }

    // tracks run out to the left edge, where their pins are
    let edge = cell.bbox().expect("cell drawn").left;
    let track_end = via / 2 + tech::MET2_ENCLOSE_VIA1_ONE.value;
    let tracks = low_nets
        .iter()
        .map(|n| (n, low_y(n)))
        .chain(high_nets.iter().map(|n| (n, high_y(n))));
    for (net, y) in tracks {
        let right = drops
            .iter()
            .filter(|(n, _, at)| n == net && *at == y)
            .map(|(_, x, _)| *x)
            .max()
            .unwrap();
        let track = Rect::new(
            edge,
            y - TRACK_WIDTH / 2,
            right + track_end,
            y + TRACK_WIDTH - TRACK_WIDTH / 2,
        );
        cell.add(Layer::Met2, track);
        if *net == spec.ring {
            // the track meets the ring's left side with a via
            cell.add(
                Layer::Via1,
                Rect::centred(ring.left_side.centre().x, y, via, via),
            );
        } else if !cell.pins.iter().any(|p| &p.net == net) {
            let pin = Rect::new(
                edge,
                track.bottom,
                track.right.min(edge + 4 * TRACK_WIDTH),
                track.top,
            );
            cell.add_pin(net, Layer::Met2, pin);
        }
    }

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
            distinct(member_nets.chain(std::iter::once(&spec.ring)))
        }
    };
    cell.to_origin();
    Ok(cell)
}

/// Where a ring was drawn
#[derive(Debug, Clone, Copy)]
pub struct Ring {
    /// inner edge of the tap
    pub inner: Rect,
    pub outer: Rect,
    pub left_side: Rect,
}

/// A closed tap ring around `inner`, with an n-well over all of it for a well tap, pinned on its left side
pub fn guard_ring(cell: &mut Cell, inner: Rect, kind: TapKind, net: &str) -> Ring {
    let w = device::TAP_WIDTH;
    let outer = inner.grow(w);
    let bottom = Rect::new(outer.left, outer.bottom, outer.right, inner.bottom);
    let top = Rect::new(outer.left, inner.top, outer.right, outer.top);
    let left = Rect::new(outer.left, inner.bottom, inner.left, inner.top);
    let right = Rect::new(inner.right, inner.bottom, outer.right, inner.top);
    for side in [bottom, top, left, right] {
        device::draw_tap(cell, kind, side);
    }
    if kind == TapKind::Well {
        cell.add(Layer::Nwell, outer.grow(tech::NWELL_ENCLOSE_NTAP.value));
    }
    cell.add_pin(net, Layer::Met1, left);
    Ring {
        inner,
        outer,
        left_side: left,
    }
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
