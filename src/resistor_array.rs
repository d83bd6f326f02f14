// Interleaved series strings of res_high_po units, with end dummies and one p-tap ring

use std::fmt;

use crate::cell::{Cell, Resistor};
use crate::device::{self, TapKind};
use crate::geometry::{Rect, Tally, to_um, widest};
use crate::pattern::{Pattern, PatternError};
use crate::resistor::{self, Drawn, HEAD, PolyResistor};
use crate::tech::{self, Layer};
use crate::tiler::{self, Ring, Routing, Row, distinct};

/// The units of one letter in the placement string, joined in series from the first end to the
/// second in the pattern's reading order
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ResistorString {
    pub letter: char,
    pub name: String,
    pub units: usize,
    pub ends: [String; 2],
}

impl ResistorString {
    /// Net before unit `k`: the first end, a joint, or after the last unit the second end
    pub fn node(&self, k: usize) -> String {
        if k == 0 {
            self.ends[0].clone()
        } else if k == self.units {
            self.ends[1].clone()
        } else {
            format!("{}_{k}", self.name)
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ResistorSpec {
    pub name: String,
    pub unit: PolyResistor,
    pub pattern: Pattern,
    pub strings: Vec<ResistorString>,
    /// dummy units at each end of every row, both ends on the ring
    pub dummies: u32,
    /// net of the p-tap ring, the body of every unit and the rail of the dummies
    pub ring: String,
    pub ports: Option<Vec<String>>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum ArrayError {
    Pattern(PatternError),
    Ports {
        detail: String,
    },
    CentroidsApart {
        pattern: String,
        between: (String, String),
        distance: String,
    },
}

impl fmt::Display for ArrayError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            ArrayError::Pattern(error) => write!(f, "{error}"),
            ArrayError::Ports { detail } => write!(f, "ports: {detail}"),
            ArrayError::CentroidsApart {
                pattern,
                between: (a, b),
                distance,
            } => write!(
                f,
                "pattern \"{pattern}\": the drawn body centroids of {a} and {b} are {distance} nm apart"
            ),
        }
    }
}

impl std::error::Error for ArrayError {}

impl From<PatternError> for ArrayError {
    fn from(error: PatternError) -> Self {
        ArrayError::Pattern(error)
    }
}

/// Space between the bodies of neighbouring units, dummies included
pub const UNIT_SPACE: i64 = 500;
const FIRST_TRACK: i64 = 400;
const TRACK_PITCH: i64 = 480;

/// Which string and which unit of it stands in each column of a row; none for a dummy
type Slots = Vec<Option<(usize, usize)>>;

/// A unit's nets at its bottom and its top head. Unit k of a string is entered at the head where
/// unit k - 1 was left, so every joint lies on one side of the array.
fn head_nets(string: &ResistorString, k: usize) -> [String; 2] {
    let (entry, exit) = (string.node(k), string.node(k + 1));
    if k.is_multiple_of(2) {
        [exit, entry]
    } else {
        [entry, exit]
    }
}

/// Columns of every pattern row, dummies included, top row first
fn slots(spec: &ResistorSpec) -> Vec<Slots> {
    let pattern = &spec.pattern;
    let mut taken = vec![0usize; spec.strings.len()];
    let dummies = vec![None; spec.dummies as usize];
    (0..pattern.rows())
        .map(|row| {
            let mut columns = dummies.clone();
            for column in 0..pattern.columns() {
                let letter = pattern.letter(row, column);
                let string = spec
                    .strings
                    .iter()
                    .position(|s| s.letter == letter)
                    .expect("the pattern was accepted");
                columns.push(Some((string, taken[string])));
                taken[string] += 1;
            }
            columns.extend(dummies.iter().copied());
            columns
        })
        .collect()
}

/// Nets of the tracks below and above one row, in order of first appearance
fn track_nets(spec: &ResistorSpec, columns: &Slots) -> [Vec<String>; 2] {
    let nets: Vec<[String; 2]> = columns
        .iter()
        .flatten()
        .map(|&(string, k)| head_nets(&spec.strings[string], k))
        .collect();
    [
        distinct(nets.iter().map(|n| &n[0])),
        distinct(nets.iter().map(|n| &n[1])),
    ]
}

/// Every track in metal 2 from its first drop to its last. The tracks of the strings' ends run on
/// to the cell's left edge, where the first of each net is pinned, or on the ring's net meet the
/// ring's left side with a via; the joints stay inside the array.
fn pin_ends(cell: &mut Cell, routing: &Routing, ring: &Ring, ring_net: &str, ends: &[&String]) {
    let via = tech::VIA1_SIZE.value;
    let edge = cell.bbox().expect("cell drawn").left;
    let track_end = via / 2 + tech::MET2_ENCLOSE_VIA1_ONE.value;
    let half = tiler::TRACK_WIDTH / 2;
    for (net, y) in &routing.tracks {
        let xs: Vec<i64> = routing
            .drops
            .iter()
            .filter(|(n, _, at)| n == net && at == y)
            .map(|(_, x, _)| *x)
            .collect();
        let right = xs.iter().max().expect("every track has a drop") + track_end;
        let end = ends.contains(&net);
        let left = if end {
            edge
        } else {
            xs.iter().min().expect("every track has a drop") - track_end
        };
        let track = Rect::new(left, y - half, right, y + tiler::TRACK_WIDTH - half);
        cell.add(Layer::Met2, track);
        if net == ring_net {
            cell.add(
                Layer::Via1,
                Rect::centred(ring.left_side.centre().x, *y, via, via),
            );
        } else if end && !cell.pins.iter().any(|p| &p.net == net) {
            let pin = Rect::new(
                edge,
                track.bottom,
                track.right.min(edge + 4 * tiler::TRACK_WIDTH),
                track.top,
            );
            cell.add_pin(net, Layer::Met2, pin);
        }
    }
}

/// Refuses strings whose drawn centroids part, naming the two furthest apart
fn coincide(spec: &ResistorSpec, tallies: &[Tally]) -> Result<(), ArrayError> {
    match widest(tallies) {
        Some((distance, a, b)) if !distance.is_zero() => Err(ArrayError::CentroidsApart {
            pattern: spec.pattern.text(),
            between: (spec.strings[a].name.clone(), spec.strings[b].name.clone()),
            distance: distance.text(),
        }),
        _ => Ok(()),
    }
}

/// What was placed, for the build log
#[derive(Debug, Clone)]
pub struct Placed {
    pub unit: PolyResistor,
    /// name and unit count of every string
    pub strings: Vec<(String, usize)>,
    pub rows: usize,
    pub pitch: i64,
    pub width: i64,
    pub height: i64,
}

/// The series strings of a resistor description drawn as one cell
pub fn array_placed(spec: &ResistorSpec) -> Result<(Cell, Placed), ArrayError> {
    let counts: Vec<(char, usize)> = spec.strings.iter().map(|s| (s.letter, s.units)).collect();
    spec.pattern.accept(&counts)?;
    let unit = spec.unit;
    let rows = slots(spec);
    let tracks: Vec<[Vec<String>; 2]> = rows.iter().map(|r| track_nets(spec, r)).collect();

    // one pitch across and one row pitch for every unit
    let pitch = unit.width() + UNIT_SPACE;
    let most = |side: usize| tracks.iter().map(|t| t[side].len()).max().unwrap_or(1) as i64;
    let below = HEAD + FIRST_TRACK + TRACK_PITCH * (most(0) - 1);
    let above = unit.length + HEAD + FIRST_TRACK + TRACK_PITCH * (most(1) - 1);
    let row_pitch = below + above + TRACK_PITCH;

    let mut cell = Cell::new(&spec.name);
    let mut drawn_rows: Vec<Vec<Drawn>> = Vec::new();
    let mut routed = Vec::new();
    for (number, columns) in rows.iter().enumerate() {
        let bottom = (rows.len() - 1 - number) as i64 * row_pitch;
        let drawn: Vec<Drawn> = columns
            .iter()
            .enumerate()
            .map(|(c, slot)| {
                resistor::draw_unit(&mut cell, &unit, c as i64 * pitch, bottom, slot.is_some())
            })
            .collect();

        // the bottom heads drop to the tracks below as regions do, the top heads rise as gates
        let strip = |x: i64, pad: &Rect| {
            Rect::new(
                x - device::STRIP / 2,
                pad.bottom,
                x + device::STRIP / 2,
                pad.top,
            )
        };
        let mut heads: [Vec<(i64, Rect, String)>; 2] = [Vec::new(), Vec::new()];
        for (slot, unit_drawn) in columns.iter().zip(&drawn) {
            if let Some((string, k)) = slot {
                let nets = head_nets(&spec.strings[*string], *k);
                let x = unit_drawn.centre();
                for side in 0..2 {
                    heads[side].push((x, strip(x, &unit_drawn.pads[side]), nets[side].clone()));
                }
            }
        }
        let [low_nets, high_nets] = &tracks[number];
        let low = low_nets
            .iter()
            .enumerate()
            .map(|(k, net)| {
                let y = bottom - HEAD - FIRST_TRACK - TRACK_PITCH * k as i64;
                (net.clone(), y)
            })
            .collect();
        let high = high_nets
            .iter()
            .enumerate()
            .map(|(k, net)| {
                let y = bottom + unit.length + HEAD + FIRST_TRACK + TRACK_PITCH * k as i64;
                (net.clone(), y)
            })
            .collect();
        let bodies: Vec<Rect> = drawn.iter().map(|d| d.body).collect();
        let [bottom_heads, top_heads] = heads;
        routed.push(Row {
            diff: Rect::bound(&bodies).expect("a row has units"),
            regions: bottom_heads,
            gates: top_heads,
            channels: bodies,
            left_dummies: None,
            right_dummies: None,
            low,
            high,
        });
        drawn_rows.push(drawn);
    }

    // the drawn centroid of every string
    let mut tallies = vec![Tally::default(); spec.strings.len()];
    for (columns, drawn) in rows.iter().zip(&drawn_rows) {
        for (slot, unit_drawn) in columns.iter().zip(drawn) {
            if let Some((string, _)) = slot {
                let body = unit_drawn.body;
                tallies[*string].add(body.left + body.right, body.bottom + body.top);
            }
        }
    }
    coincide(spec, &tallies)?;

    // tracks, markers, and the ring clear of the poly by the resistor's spacing to diffusion
    let routing = tiler::route(&mut cell, &routed, &spec.ring);
    let poly = Rect::bound(cell.on(Layer::Poly)).expect("units drawn");
    resistor::markers(&mut cell, poly);
    let inside = cell
        .bbox()
        .expect("units drawn")
        .grow(tiler::RING_CLEARANCE)
        .union(&poly.grow(tech::RES_SPACE_DIFF.value));
    let ring = tiler::guard_ring(&mut cell, inside, TapKind::Substrate, &spec.ring);
    cell.add(Layer::Psdm, ring.inner);

    // the innermost dummy at each row end joined to the ring in local interconnect at both heads
    let middle = device::TAP_WIDTH / 2;
    let dummies = spec.dummies as usize;
    for drawn in &drawn_rows {
        let (left, right) = (&drawn[dummies - 1], &drawn[drawn.len() - dummies]);
        for side in 0..2 {
            let pad = left.pads[side];
            cell.add(
                Layer::Li,
                Rect::new(ring.inner.left - middle, pad.bottom, pad.right, pad.top),
            );
            let pad = right.pads[side];
            cell.add(
                Layer::Li,
                Rect::new(pad.left, pad.bottom, ring.inner.right + middle, pad.top),
            );
        }
    }
    let ends: Vec<&String> = spec.strings.iter().flat_map(|s| s.ends.iter()).collect();
    pin_ends(&mut cell, &routing, &ring, &spec.ring, &ends);

    // one instance per unit, then the dummies row by row
    for string in &spec.strings {
        for k in 0..string.units {
            cell.resistors.push(Resistor {
                name: format!("{}_{k}", string.name),
                kind: unit.kind,
                length: unit.length,
                ends: [string.node(k), string.node(k + 1)],
                body: spec.ring.clone(),
            });
        }
    }
    let mut dummy_number = 0;
    for columns in &rows {
        for _ in columns.iter().filter(|slot| slot.is_none()) {
            cell.resistors.push(Resistor {
                name: format!("dummy_{dummy_number}"),
                kind: unit.kind,
                length: unit.length,
                ends: [spec.ring.clone(), spec.ring.clone()],
                body: spec.ring.clone(),
            });
            dummy_number += 1;
        }
    }

    cell.ports = match &spec.ports {
        Some(ports) => {
            cell.check_ports(ports)
                .map_err(|detail| ArrayError::Ports { detail })?;
            ports.clone()
        }
        None => distinct(
            spec.strings
                .iter()
                .flat_map(|s| s.ends.iter())
                .chain(std::iter::once(&spec.ring)),
        ),
    };
    cell.to_origin();
    let bbox = cell.bbox().expect("cell drawn");
    Ok((
        cell,
        Placed {
            unit,
            strings: spec
                .strings
                .iter()
                .map(|s| (s.name.clone(), s.units))
                .collect(),
            rows: rows.len(),
            pitch,
            width: bbox.width(),
            height: bbox.height(),
        },
    ))
}

impl Placed {
    /// One line for the build log, e.g. "res_high_po_1p41 units of l = 5.4 um, RLP 4 and RLN 4 in
    /// 1 row on a 1.91 um pitch, cell 20.43 x 15.47 um"
    pub fn text(&self) -> String {
        let strings: Vec<String> = self
            .strings
            .iter()
            .map(|(name, units)| format!("{name} {units}"))
            .collect();
        let strings = match strings.as_slice() {
            [rest @ .., last] if !rest.is_empty() => format!("{} and {last}", rest.join(", ")),
            _ => strings.join(""),
        };
        format!(
            "{} units of l = {} um, {strings} in {} row{} on a {} um pitch, cell {} x {} um",
            self.unit.kind.name(),
            to_um(self.unit.length),
            self.rows,
            if self.rows == 1 { "" } else { "s" },
            to_um(self.pitch),
            to_um(self.width),
            to_um(self.height)
        )
    }
}

pub fn array(spec: &ResistorSpec) -> Result<Cell, ArrayError> {
    array_placed(spec).map(|(cell, _)| cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn string(letter: char, units: usize, ends: [&str; 2]) -> ResistorString {
        ResistorString {
            letter,
            name: format!("R{letter}"),
            units,
            ends: ends.map(String::from),
        }
    }

    fn spec(pattern: &str, units: usize) -> ResistorSpec {
        ResistorSpec {
            name: "t".into(),
            unit: PolyResistor::new("sky130", "res_high_po", 1410, 4000).unwrap(),
            pattern: Pattern::parse(pattern).unwrap(),
            strings: vec![
                string('A', units, ["OUTP", "VCM"]),
                string('B', units, ["OUTN", "VCM"]),
            ],
            dummies: 1,
            ring: "VSS".into(),
            ports: None,
        }
    }

    #[test]
    fn joints_alternate_between_the_heads() {
        let chain = string('A', 3, ["P", "Q"]);
        assert_eq!(chain.node(0), "P");
        assert_eq!(chain.node(1), "RA_1");
        assert_eq!(chain.node(3), "Q");
        assert_eq!(head_nets(&chain, 0), ["RA_1", "P"]);
        assert_eq!(head_nets(&chain, 1), ["RA_1", "RA_2"]);
        assert_eq!(head_nets(&chain, 2), ["Q", "RA_2"]);
    }

    #[test]
    fn every_unit_is_one_instance_and_dummies_sit_on_the_ring() {
        let cell = array(&spec("ABBAABBA", 4)).unwrap();
        assert_eq!(cell.resistors.len(), 10);
        let first = &cell.resistors[0];
        assert_eq!(first.name, "RA_0");
        assert_eq!(first.ends, ["OUTP".to_string(), "RA_1".to_string()]);
        assert_eq!(
            cell.resistors[3].ends,
            ["RA_3".to_string(), "VCM".to_string()]
        );
        let dummies: Vec<&Resistor> = cell.resistors.iter().filter(|r| r.is_dummy()).collect();
        assert_eq!(dummies.len(), 2);
        assert_eq!(cell.ports, ["OUTP", "VCM", "OUTN", "VSS"]);
    }

    #[test]
    fn every_body_stands_on_one_pitch_in_every_row() {
        let cell = array(&spec("ABBA/BAAB", 4)).unwrap();
        let mut bodies: Vec<Rect> = cell.on(Layer::PolyRes).copied().collect();
        assert_eq!(bodies.len(), 12);
        bodies.sort_by_key(|b| (b.bottom, b.left));
        let pitch = 1410 + UNIT_SPACE;
        for row in bodies.chunks(6) {
            for pair in row.windows(2) {
                assert_eq!(pair[1].left - pair[0].left, pitch);
                assert_eq!(pair[1].bottom, pair[0].bottom);
            }
        }
        assert_eq!(bodies[0].left, bodies[6].left);
    }

    #[test]
    fn pattern_refused_by_the_centroid_rule() {
        let error = array(&spec("AABB", 2)).unwrap_err();
        assert!(error.to_string().contains("centroid rule"), "{error}");
    }

    #[test]
    fn parted_drawn_centroids_are_refused() {
        let described = spec("ABBA", 2);
        let at = |x: i64| Tally {
            count: 2,
            x: 4 * x,
            y: 0,
        };
        assert_eq!(coincide(&described, &[at(1000), at(1000)]), Ok(()));
        let error = coincide(&described, &[at(1000), at(1005)]).unwrap_err();
        assert_eq!(
            error.to_string(),
            "pattern \"ABBA\": the drawn body centroids of RA and RB are 5 nm apart"
        );
    }

    #[test]
    fn listed_ports_must_be_the_pinned_nets() {
        let mut described = spec("ABBA", 2);
        described.ports = Some(vec!["OUTP".into(), "OUTN".into(), "VSS".into()]);
        let error = array(&described).unwrap_err();
        assert!(error.to_string().starts_with("ports: listed"), "{error}");
    }

    #[test]
    fn pins_lie_on_their_metal() {
        let cell = array(&spec("ABBA/BAAB", 4)).unwrap();
        for pin in &cell.pins {
            assert!(
                cell.on(pin.layer).any(|r| r.contains(&pin.rect)),
                "pin {} off its metal",
                pin.net
            );
        }
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(), "{shape:?}");
        }
    }
}
