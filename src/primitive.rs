// Matched pairs and common-centroid arrays composed from tiler rows and rings

use std::collections::HashMap;
use std::fmt;

use crate::cell::{Cell, Instance};
use crate::deepwell;
use crate::device::{Mosfet, TapKind};
use crate::geometry::{Distance, Rect, Tally, snap, to_um, widest};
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
    NotOneRow {
        pattern: String,
    },
    UnknownLetter {
        letter: char,
    },
    Ports {
        detail: String,
    },
    CentroidsApart {
        pattern: String,
        tried: Vec<String>,
    },
    Unmeasured {
        pattern: String,
        detail: String,
    },
    /// a problem of one group of rows in a cell of several
    InRow {
        row: &'static str,
        error: Box<PrimitiveError>,
    },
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
            PrimitiveError::CentroidsApart { pattern, tried } => write!(
                f,
                "pattern \"{pattern}\": the drawn gate centroids part in every placement of the breaks ({})",
                tried.join("; ")
            ),
            PrimitiveError::Unmeasured { pattern, detail } => write!(
                f,
                "pattern \"{pattern}\": the drawn gate centroids cannot be measured, {detail}"
            ),
            PrimitiveError::InRow { row, error } => write!(f, "{row} row: {error}"),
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
    orient_ending(units, fingers, |_| 0)
}

/// Orientation with the fewest breaks, where `ending` adds the breaks that the last unit's
/// regions cost beyond the row
fn orient_ending(
    units: &[&Member],
    fingers: u32,
    ending: impl Fn(&[String]) -> usize,
) -> Vec<bool> {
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
        let last = units[count - 1];
        let total = |flip: bool| {
            cost[count - 1][flip as usize] + ending(&unit_regions(last, fingers, flip))
        };
        flips[count - 1] = total(true) < total(false);
        for k in (1..count).rev() {
            flips[k - 1] = from[k][flips[k] as usize];
        }
    }
    flips
}

/// The orientation of `member` whose regions are those of `flip` read from right to left
fn mirror_flip(member: &Member, fingers: u32, flip: bool) -> bool {
    let mut reversed = unit_regions(member, fingers, flip);
    reversed.reverse();
    unit_regions(member, fingers, true) == reversed
}

/// How the units of one row are drawn: which way each unit is turned, and after which units the
/// diffusion is cut even where the neighbours could share a region
#[derive(Debug, Clone, PartialEq, Eq)]
struct Arrangement {
    flips: Vec<bool>,
    cuts: Vec<bool>,
}

impl Arrangement {
    fn uncut(flips: Vec<bool>) -> Arrangement {
        let cuts = vec![false; flips.len().saturating_sub(1)];
        Arrangement { flips, cuts }
    }
}

/// The mirror image of a row's arrangement, for the row that holds its units in reverse order
fn reflected(units: &[&Member], fingers: u32, arrangement: &Arrangement) -> Arrangement {
    let count = units.len();
    let flips = (0..count)
        .map(|k| {
            let source = count - 1 - k;
            mirror_flip(units[source], fingers, arrangement.flips[source])
        })
        .collect();
    let mut cuts = arrangement.cuts.clone();
    cuts.reverse();
    Arrangement { flips, cuts }
}

/// A palindromic row turned so that its regions read the same from both ends, which puts its
/// breaks symmetrically about the middle. A middle unit whose two ends differ shares with at most
/// one neighbour, so it is cut off on both sides.
fn mirrored_in_itself(units: &[&Member], fingers: u32) -> Arrangement {
    let count = units.len();
    let half = count / 2;
    let middle = (count % 2 == 1).then(|| units[half]);
    let ends_alike = |member: &Member, flip: bool| -> Option<String> {
        let regions = unit_regions(member, fingers, flip);
        (regions.first() == regions.last()).then(|| regions[0].clone())
    };
    // a middle unit with both ends on the neighbour's net shares on both sides
    let shares = |member: &Member, net: &String| {
        [false, true]
            .into_iter()
            .find(|&flip| ends_alike(member, flip).as_ref() == Some(net))
    };
    let left = orient_ending(&units[..half], fingers, |regions| match middle {
        Some(member) if shares(member, regions.last().unwrap()).is_none() => 2,
        _ => 0,
    });
    let mut flips = left.clone();
    let mut cuts = vec![false; count.saturating_sub(1)];
    if let Some(member) = middle {
        let flip = if half == 0 {
            false
        } else {
            let net = unit_regions(units[half - 1], fingers, left[half - 1])
                .pop()
                .unwrap();
            match shares(member, &net) {
                Some(flip) => flip,
                None => {
                    cuts[half - 1] = true;
                    cuts[half] = true;
                    false
                }
            }
        };
        flips.push(flip);
    }
    for k in (0..half).rev() {
        flips.push(mirror_flip(units[k], fingers, left[k]));
    }
    Arrangement { flips, cuts }
}

/// Units of one row split where the diffusion must break or is cut, each island with the net of
/// every gate and region
fn islands(units: &[&Member], fingers: u32, arrangement: &Arrangement) -> Vec<Island> {
    let mut result: Vec<Island> = Vec::new();
    for (k, member) in units.iter().enumerate() {
        let regions = unit_regions(member, fingers, arrangement.flips[k]);
        let gates = vec![member.gate.clone(); fingers as usize];
        let cut = k > 0 && arrangement.cuts[k - 1];
        match result.last_mut() {
            Some(island) if !cut && island.regions.last() == Some(&regions[0]) => {
                island.gates.extend(gates);
                island.regions.extend(regions.into_iter().skip(1));
            }
            _ => result.push(Island { gates, regions }),
        }
    }
    result
}

/// Ways of breaking the rows' diffusion, tried in this order; the narrowest whose drawn centroids
/// coincide is drawn
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Placement {
    /// the fewest breaks in every row
    FewestBreaks,
    /// each row's breaks mirror those of the row that reverses it, or lie symmetrically about its own
    /// middle when it reads the same both ways
    MirroredBreaks,
    /// a break after every unit, so that every unit stands on one pitch
    OnePitch,
}

impl Placement {
    pub const ALL: [Placement; 3] = [
        Placement::FewestBreaks,
        Placement::MirroredBreaks,
        Placement::OnePitch,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Placement::FewestBreaks => "fewest breaks",
            Placement::MirroredBreaks => "mirrored breaks",
            Placement::OnePitch => "one pitch",
        }
    }

    /// Arrangements of the rows, none when the rows cannot be mirrored
    fn arrange(self, rows: &[Vec<&Member>], fingers: u32) -> Option<Vec<Arrangement>> {
        match self {
            Placement::FewestBreaks => Some(
                rows.iter()
                    .map(|units| Arrangement::uncut(orient(units, fingers)))
                    .collect(),
            ),
            Placement::OnePitch => Some(
                rows.iter()
                    .map(|units| Arrangement {
                        flips: orient(units, fingers),
                        cuts: vec![true; units.len().saturating_sub(1)],
                    })
                    .collect(),
            ),
            Placement::MirroredBreaks => {
                let letters: Vec<Vec<char>> = rows
                    .iter()
                    .map(|units| units.iter().map(|m| m.letter).collect())
                    .collect();
                let mut result: Vec<Option<Arrangement>> = vec![None; rows.len()];
                for row in 0..rows.len() {
                    if result[row].is_some() {
                        continue;
                    }
                    let mut reversed = letters[row].clone();
                    reversed.reverse();
                    let partner = (row + 1..rows.len())
                        .find(|&other| result[other].is_none() && letters[other] == reversed);
                    if let Some(other) = partner {
                        let own = Arrangement::uncut(orient(&rows[row], fingers));
                        result[other] = Some(reflected(&rows[row], fingers, &own));
                        result[row] = Some(own);
                    } else if letters[row] == reversed {
                        result[row] = Some(mirrored_in_itself(&rows[row], fingers));
                    } else {
                        return None;
                    }
                }
                result.into_iter().collect()
            }
        }
    }
}

/// Widest distance between two members' centroids of drawn gates, each gate given by its member
/// and its poly over diffusion; a member without a gate is returned as the error
fn spread(
    gates: &[(usize, Rect)],
    members: usize,
) -> Result<(Distance, Option<(usize, usize)>), usize> {
    let mut tallies = vec![Tally::default(); members];
    for (member, channel) in gates {
        tallies[*member].add(channel.left + channel.right, channel.bottom + channel.top);
    }
    if let Some(empty) = tallies.iter().position(|t| t.count == 0) {
        return Err(empty);
    }
    Ok(match widest(&tallies) {
        Some((distance, a, b)) => (distance, Some((a, b))),
        None => (Distance::ZERO, None),
    })
}

/// The rows of one placement, measured in a cell of their own and centred on the widest row
#[derive(Debug, Clone)]
pub struct Drawing {
    pub placement: Placement,
    /// top row first, as in the pattern
    plans: Vec<RowPlan>,
    pub width: i64,
    pub breaks: usize,
    pub distance: Distance,
    /// the two members furthest apart
    pub between: Option<(String, String)>,
}

fn draw(
    spec: &PairSpec,
    placement: Placement,
    rows: &[Vec<&Member>],
) -> Result<Option<Drawing>, PrimitiveError> {
    let mos = spec.mos;
    let Some(arrangements) = placement.arrange(rows, mos.fingers) else {
        return Ok(None);
    };
    let plans: Vec<RowPlan> = rows
        .iter()
        .zip(&arrangements)
        .map(|(units, arrangement)| RowPlan {
            mos,
            islands: islands(units, mos.fingers, arrangement),
            dummies: spec.dummies as usize,
            rail: spec.ring.clone(),
        })
        .collect();

    let mut cell = Cell::new(&spec.name);
    let (drawn, width) = draw_rows(&mut cell, &[&plans]);

    let mut gates = Vec::new();
    for (units, row) in rows.iter().rev().zip(&drawn) {
        let owners = units.iter().flat_map(|unit| {
            let member = spec.members.iter().position(|m| m.letter == unit.letter);
            std::iter::repeat_n(
                member.expect("units come from the members"),
                mos.fingers as usize,
            )
        });
        if row.channels.len() != units.len() * mos.fingers as usize {
            return Err(PrimitiveError::Unmeasured {
                pattern: spec.pattern.text(),
                detail: format!(
                    "a row of {} units has {} drawn gates",
                    units.len(),
                    row.channels.len()
                ),
            });
        }
        gates.extend(owners.zip(row.channels.iter().copied()));
    }
    let (distance, pair) =
        spread(&gates, spec.members.len()).map_err(|member| PrimitiveError::Unmeasured {
            pattern: spec.pattern.text(),
            detail: format!("member {} has no drawn gate", spec.members[member].name),
        })?;
    Ok(Some(Drawing {
        placement,
        breaks: plans.iter().map(|p| p.islands.len() - 1).sum(),
        plans,
        width,
        distance,
        between: pair.map(|(a, b)| (spec.members[a].name.clone(), spec.members[b].name.clone())),
    }))
}

/// Rows of several groups, the first group at the bottom and each group's first pattern row on its
/// top, every row centred on the widest row of all. Returns the drawn rows from the bottom up and
/// the widest row's width.
fn draw_rows(cell: &mut Cell, groups: &[&[RowPlan]]) -> (Vec<Row>, i64) {
    let upwards: Vec<RowPlan> = groups
        .iter()
        .flat_map(|plans| plans.iter().rev().cloned())
        .collect();
    let widths: Vec<i64> = upwards.iter().map(tiler::row_width).collect();
    let width = *widths.iter().max().expect("a pattern has rows");
    let bottoms = tiler::stack_rows(&upwards);
    let drawn = upwards
        .iter()
        .zip(widths.iter().zip(&bottoms))
        .map(|(plan, (row_width, &bottom))| {
            let left = snap((width - row_width) / 2);
            tiler::draw_row(cell, left, bottom, plan)
        })
        .collect();
    (drawn, width)
}

/// The narrowest drawing whose centroids coincide, the earlier placement among equals, and the others
fn choose(
    pattern: &str,
    mut drawings: Vec<Drawing>,
) -> Result<(Drawing, Vec<Drawing>), PrimitiveError> {
    let tried: Vec<String> = drawings
        .iter()
        .map(|d| match &d.between {
            Some((a, b)) => format!(
                "{}: {a} and {b} {} nm apart",
                d.placement.name(),
                d.distance.text()
            ),
            None => format!("{}: 0 nm", d.placement.name()),
        })
        .collect();
    let chosen = (0..drawings.len())
        .filter(|&k| drawings[k].distance.is_zero())
        .min_by_key(|&k| drawings[k].width)
        .ok_or_else(|| PrimitiveError::CentroidsApart {
            pattern: pattern.to_string(),
            tried,
        })?;
    let drawing = drawings.remove(chosen);
    Ok((drawing, drawings))
}

/// What was drawn, and the placements that were not
#[derive(Debug, Clone)]
pub struct Placed {
    pub placement: Placement,
    pub width: i64,
    pub breaks: usize,
    pub others: Vec<Drawing>,
}

impl Placed {
    /// One line for the build log, e.g. "mirrored breaks, 2 breaks, rows 5.37 um wide"
    pub fn text(&self) -> String {
        let mut text = format!(
            "{}, {} break{}, rows {} um wide",
            self.placement.name(),
            self.breaks,
            if self.breaks == 1 { "" } else { "s" },
            to_um(self.width)
        );
        for other in &self.others {
            let apart = match &other.between {
                Some((a, b)) if !other.distance.is_zero() => {
                    format!(", {a} and {b} {} nm apart", other.distance.text())
                }
                _ => String::new(),
            };
            text.push_str(&format!(
                "; {} {} um{apart}",
                other.placement.name(),
                to_um(other.width)
            ));
        }
        text
    }
}

/// The member of every unit, row by row from the top
fn units(spec: &PairSpec) -> Result<Vec<Vec<&Member>>, PrimitiveError> {
    let pattern = &spec.pattern;
    let by_letter: HashMap<char, &Member> = spec.members.iter().map(|m| (m.letter, m)).collect();
    (0..pattern.rows())
        .map(|row| {
            (0..pattern.columns())
                .map(|column| {
                    let letter = pattern.letter(row, column);
                    by_letter
                        .get(&letter)
                        .copied()
                        .ok_or(PrimitiveError::UnknownLetter { letter })
                })
                .collect()
        })
        .collect()
}

/// An interdigitated row, or with `array = true` a common-centroid array of several rows, each row
/// with its end dummies and one guard ring around all of them
pub fn pair(spec: &PairSpec) -> Result<Cell, PrimitiveError> {
    pair_placed(spec).map(|(cell, _)| cell)
}

/// The cell, and which placement of the rows' breaks it was drawn with
pub fn pair_placed(spec: &PairSpec) -> Result<(Cell, Placed), PrimitiveError> {
    let group = Group::place(spec)?;
    let (cell, mut placed) = compose(vec![group])?;
    Ok((cell, placed.remove(0)))
}

/// One matched group with the placement chosen for its rows
pub(crate) struct Group<'a> {
    spec: &'a PairSpec,
    /// the member of every unit, top row first
    units: Vec<Vec<&'a Member>>,
    chosen: Drawing,
    others: Vec<Drawing>,
}

impl<'a> Group<'a> {
    /// Draws the group in every placement and keeps the narrowest whose centroids coincide
    pub(crate) fn place(spec: &'a PairSpec) -> Result<Group<'a>, PrimitiveError> {
        let pattern = &spec.pattern;
        let counts: Vec<(char, usize)> = spec.members.iter().map(|m| (m.letter, m.units)).collect();
        pattern.accept(&counts)?;
        if !spec.array && pattern.rows() != 1 {
            return Err(PrimitiveError::NotOneRow {
                pattern: pattern.text(),
            });
        }
        let rows = units(spec)?;

        // every placement is drawn, so the choice rests on the drawn gates
        let mut drawings = Vec::new();
        for placement in Placement::ALL {
            drawings.extend(draw(spec, placement, &rows)?);
        }
        let (chosen, others) = choose(&pattern.text(), drawings)?;
        Ok(Group {
            spec,
            units: rows,
            chosen,
            others,
        })
    }
}

/// Unit instances and the dummies at both ends, row by row
fn push_instances(cell: &mut Cell, group: &Group, dummy_number: &mut usize) {
    let spec = group.spec;
    let mos = spec.mos;
    let mut unit_number: HashMap<char, usize> = HashMap::new();
    for (units, plan) in group.units.iter().zip(&group.chosen.plans) {
        for member in units {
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
                *dummy_number += 1;
            }
        }
    }
}

/// Implant and threshold layers, one rectangle over every run of neighbouring rows whose devices
/// need the layer, so that rows of another threshold keep the layer's spacing to their gates
fn implants(cell: &mut Cell, rows: &[Row], devices: &[Mosfet]) {
    for layer in [Layer::Nsdm, Layer::Psdm, Layer::Lvtn, Layer::Hvtp] {
        let marked: Vec<(Option<i64>, &Row)> = devices
            .iter()
            .map(|mos| enclosure(layer, mos))
            .zip(rows)
            .collect();
        for run in marked.chunk_by(|a, b| a.0.is_some() == b.0.is_some()) {
            if let Some(enclosure) = run[0].0 {
                let diffusion =
                    Rect::bound(run.iter().map(|(_, r)| &r.diff)).expect("a run has rows");
                cell.add(layer, diffusion.grow(enclosure));
            }
        }
    }
}

/// How far `layer` encloses the diffusion of a device that needs it
fn enclosure(layer: Layer, mos: &Mosfet) -> Option<i64> {
    match layer {
        Layer::Nsdm | Layer::Psdm if mos.kind.implant() == layer => {
            Some(tech::IMPLANT_ENCLOSE_DIFF.value)
        }
        Layer::Lvtn if mos.kind.is_lvt() => Some(tech::LVTN_ENCLOSE_GATE.value),
        Layer::Hvtp if mos.kind.is_hvt() => Some(tech::HVTP_ENCLOSE_GATE.value),
        _ => None,
    }
}

/// Draws the groups' chosen rows, the first group at the bottom, with their tracks and one guard
/// ring around all of them. The first group names the cell and gives its ring, deep n-well and ports.
pub(crate) fn compose(groups: Vec<Group>) -> Result<(Cell, Vec<Placed>), PrimitiveError> {
    compose_drawn(groups).map(|drawn| (drawn.cell, drawn.placed))
}

/// A drawn cell with what a cell that holds it beside others needs to join them, every place
/// given in the cell's own coordinates
#[derive(Debug, Clone)]
pub struct Drawn {
    pub cell: Cell,
    pub placed: Vec<Placed>,
    /// net and y of every metal 2 track, each of which runs out to the cell's left edge
    pub tracks: Vec<(String, i64)>,
    /// diffusion of every row from the first dummy to the last
    pub rows: Vec<Rect>,
}

/// One matched group at the origin with its tracks and rows
pub fn pair_drawn(spec: &PairSpec) -> Result<Drawn, PrimitiveError> {
    compose_drawn(vec![Group::place(spec)?])
}

fn compose_drawn(groups: Vec<Group>) -> Result<Drawn, PrimitiveError> {
    let first = groups[0].spec;
    let mut cell = Cell::new(&first.name);
    let plans: Vec<&[RowPlan]> = groups.iter().map(|g| g.chosen.plans.as_slice()).collect();
    let (rows, _) = draw_rows(&mut cell, &plans);
    let mut dummy_number = 0;
    for group in &groups {
        push_instances(&mut cell, group, &mut dummy_number);
    }
    let devices: Vec<Mosfet> = plans
        .iter()
        .flat_map(|group| group.iter().rev().map(|plan| plan.mos))
        .collect();
    implants(&mut cell, &rows, &devices);

    // tracks, the ring around everything, and the dummies tied to it
    let routing = tiler::route(&mut cell, &rows, &first.ring);
    let inside = cell.bbox().expect("rows drawn").grow(tiler::RING_CLEARANCE);
    let tap_kind = if first.mos.kind.is_p() {
        TapKind::Well
    } else {
        TapKind::Substrate
    };
    let ring = tiler::guard_ring(&mut cell, inside, tap_kind, &first.ring);
    tiler::tie_dummies(&mut cell, &rows, &ring);
    if let Some(well_net) = &first.deep_nwell {
        deepwell::isolate(&mut cell, ring.outer, well_net);
    }
    tiler::pin_tracks(&mut cell, &routing, &ring, &first.ring);

    cell.ports = match &first.ports {
        Some(ports) => {
            cell.check_ports(ports)
                .map_err(|detail| PrimitiveError::Ports { detail })?;
            ports.clone()
        }
        None => {
            let member_nets = groups
                .iter()
                .flat_map(|g| &g.spec.members)
                .flat_map(|m| [&m.drain, &m.gate, &m.source]);
            distinct(
                member_nets
                    .chain(std::iter::once(&first.ring))
                    .chain(first.deep_nwell.iter()),
            )
        }
    };
    let corner = cell.bbox().expect("rows drawn");
    let (dx, dy) = (-corner.left, -corner.bottom);
    cell.to_origin();
    let placed = groups
        .into_iter()
        .map(|group| Placed {
            placement: group.chosen.placement,
            width: group.chosen.width,
            breaks: group.chosen.breaks,
            others: group.others,
        })
        .collect();
    Ok(Drawn {
        cell,
        placed,
        tracks: routing
            .tracks
            .iter()
            .map(|(net, y)| (net.clone(), y + dy))
            .collect(),
        rows: rows.iter().map(|row| row.diff.translate(dx, dy)).collect(),
    })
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

    fn fewest(units: &[&Member], fingers: u32) -> Vec<Island> {
        islands(units, fingers, &Arrangement::uncut(orient(units, fingers)))
    }

    #[test]
    fn triode_row_shares_one_diffusion() {
        let a = member('A', "X", "G5", "S5");
        let b = member('B', "X", "G6", "S6");
        let row = [&a, &b, &b, &a];
        let found = fewest(&row, 1);
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].regions, ["S5", "X", "S6", "X", "S5"]);
        assert_eq!(found[0].gates, ["G5", "G6", "G6", "G5"]);
    }

    #[test]
    fn common_source_two_fingers_share() {
        let a = member('A', "DA", "GA", "T");
        let b = member('B', "DB", "GB", "T");
        let found = fewest(&[&a, &b, &a, &b], 2);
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
        assert_eq!(fewest(&[&a, &b, &b, &a], 1).len(), 3);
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

    fn spec(cell: &str) -> PairSpec {
        let folder = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/patterns");
        crate::describe::read_pair(&folder.join(format!("{cell}.toml"))).unwrap()
    }

    fn drawing(spec: &PairSpec, placement: Placement) -> Drawing {
        draw(spec, placement, &units(spec).unwrap())
            .unwrap()
            .unwrap()
    }

    /// Gates of each island
    fn sizes(islands: &[Island]) -> Vec<usize> {
        islands.iter().map(|i| i.gates.len()).collect()
    }

    fn plan(islands: Vec<Island>) -> RowPlan {
        RowPlan {
            mos: Mosfet::new("sky130", "nfet_01v8", 1000, 500, 1).unwrap(),
            islands,
            dummies: 1,
            rail: "VSS".into(),
        }
    }

    fn island(gates: &[&str], regions: &[&str]) -> Island {
        Island {
            gates: gates.iter().map(|g| g.to_string()).collect(),
            regions: regions.iter().map(|r| r.to_string()).collect(),
        }
    }

    /// Owner of every routed gate of a drawn row
    fn owned(row: &Row, owners: &[usize]) -> Vec<(usize, Rect)> {
        owners
            .iter()
            .copied()
            .zip(row.channels.iter().copied())
            .collect()
    }

    #[test]
    fn made_up_row_with_one_break_parts_by_half_the_break() {
        let broken = plan(vec![
            island(&["GA", "GB"], &["DA", "S", "DB"]),
            island(&["GA"], &["DA", "S"]),
        ]);
        let mut cell = Cell::new("made_up");
        let row = tiler::draw_row(&mut cell, 0, 0, &broken);
        // A at 0 and 2 pitches plus the break's extra 290 + 270 nm, B at 1 pitch
        let (distance, pair) = spread(&owned(&row, &[0, 1, 0]), 2).unwrap();
        assert_eq!(distance.text(), "280");
        assert_eq!(pair, Some((0, 1)));

        let whole = plan(vec![island(&["GA", "GB", "GA"], &["DA", "S", "DB", "S"])]);
        let row = tiler::draw_row(&mut cell, 0, 0, &whole);
        let (distance, _) = spread(&owned(&row, &[0, 1, 0]), 2).unwrap();
        assert!(distance.is_zero());
    }

    #[test]
    fn member_without_a_drawn_gate_is_not_measured() {
        let channel = Rect::new(0, 0, 500, 1000);
        assert_eq!(spread(&[(0, channel)], 2).unwrap_err(), 1);
        assert_eq!(spread(&[(1, channel)], 2).unwrap_err(), 0);
    }

    #[test]
    fn parting_drawing_is_refused_with_pattern_members_and_distance() {
        let spec = spec("split_abaaba");
        let fewest = drawing(&spec, Placement::FewestBreaks);
        assert_eq!(fewest.distance.text(), "280");
        let error = choose("ABAABA", vec![fewest]).unwrap_err().to_string();
        assert_eq!(
            error,
            "pattern \"ABAABA\": the drawn gate centroids part in every placement of the breaks (fewest breaks: MA and MB 280 nm apart)"
        );
    }

    #[test]
    fn narrowest_coinciding_drawing_is_chosen_in_both_orders() {
        let spec = spec("triode_nlvt");
        let fewest = drawing(&spec, Placement::FewestBreaks);
        let one_pitch = drawing(&spec, Placement::OnePitch);
        assert!(fewest.width < one_pitch.width);
        let (chosen, others) = choose("ABBA", vec![one_pitch.clone(), fewest.clone()]).unwrap();
        assert_eq!(others[0].placement, Placement::OnePitch);
        assert_eq!(chosen.placement, Placement::FewestBreaks);
        let (chosen, _) = choose("ABBA", vec![fewest, one_pitch]).unwrap();
        assert_eq!(chosen.placement, Placement::FewestBreaks);
    }

    #[test]
    fn wider_coinciding_drawing_wins_over_a_narrower_parting_one() {
        let spec = spec("onepitch_n");
        let fewest = drawing(&spec, Placement::FewestBreaks);
        let one_pitch = drawing(&spec, Placement::OnePitch);
        assert!(fewest.width < one_pitch.width && !fewest.distance.is_zero());
        for drawings in [
            vec![fewest.clone(), one_pitch.clone()],
            vec![one_pitch, fewest],
        ] {
            let (chosen, _) = choose("ABBAAAB", drawings).unwrap();
            assert_eq!(chosen.placement, Placement::OnePitch);
        }
    }

    #[test]
    fn mirrored_row_breaks_symmetrically() {
        let a = member('A', "DA", "G", "S");
        let b = member('B', "DB", "G", "S");
        let row = [&a, &b, &a, &a, &b, &a];
        assert_eq!(sizes(&fewest(&row, 1)), [2, 3, 1]);
        let found = islands(&row, 1, &mirrored_in_itself(&row, 1));
        assert_eq!(sizes(&found), [2, 2, 2]);
        assert_eq!(found[1].regions, ["S", "DA", "S"]);
    }

    #[test]
    fn odd_middle_unit_is_cut_on_both_sides() {
        let out = member('A', "OUT", "REF", "VDD");
        let reference = member('B', "REF", "REF", "VDD");
        let row = [&out, &reference, &out];
        assert_eq!(sizes(&fewest(&row, 1)), [2, 1]);
        let arrangement = mirrored_in_itself(&row, 1);
        assert_eq!(arrangement.cuts, [true, true]);
        assert_eq!(sizes(&islands(&row, 1, &arrangement)), [1, 1, 1]);
    }

    #[test]
    fn odd_middle_unit_with_even_fingers_shares_both_sides() {
        let a = member('A', "DA", "G", "S");
        let b = member('B', "DB", "G", "S");
        let row = [&a, &b, &a];
        let arrangement = mirrored_in_itself(&row, 2);
        assert_eq!(arrangement.cuts, [false, false]);
        let found = islands(&row, 2, &arrangement);
        assert_eq!(sizes(&found), [6]);
        assert_eq!(found[0].regions, ["S", "DA", "S", "DB", "S", "DA", "S"]);
    }

    #[test]
    fn reflected_row_mirrors_the_breaks() {
        let a = member('A', "DA", "GA", "S");
        let b = member('B', "DB", "GB", "S");
        let row = [&a, &b, &a];
        let own = Arrangement::uncut(orient(&row, 3));
        let first = islands(&row, 3, &own);
        let second = islands(&row, 3, &reflected(&row, 3, &own));
        let mut mirrored = sizes(&first);
        mirrored.reverse();
        assert_eq!(sizes(&second), mirrored);
        assert_eq!(first.len(), 2);
    }

    #[test]
    fn row_that_reads_differently_from_each_end_has_no_mirrored_breaks() {
        let spec = spec("onepitch_n");
        let rows = units(&spec).unwrap();
        assert!(Placement::MirroredBreaks.arrange(&rows, 1).is_none());
        assert!(
            draw(&spec, Placement::MirroredBreaks, &rows)
                .unwrap()
                .is_none()
        );
    }

    #[test]
    fn each_test_cell_is_drawn_with_its_placement() {
        let expected = [
            ("triode_nlvt", Placement::FewestBreaks, 0),
            ("pair_p", Placement::FewestBreaks, 2),
            ("split_abaaba", Placement::MirroredBreaks, 2),
            ("split_aba_aba", Placement::MirroredBreaks, 2),
            ("split_aaba_abaa", Placement::MirroredBreaks, 2),
            ("mirror_aba", Placement::MirroredBreaks, 2),
            ("onepitch_n", Placement::OnePitch, 6),
        ];
        for (cell, placement, breaks) in expected {
            let (_, placed) = pair_placed(&spec(cell)).unwrap();
            assert_eq!(
                (placed.placement, placed.breaks),
                (placement, breaks),
                "{cell}"
            );
        }
    }
}
