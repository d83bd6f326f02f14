// Resistor arrays in the layout: bodies, the strings their connections form, centroids, end dummies

use std::collections::BTreeMap;

use super::Report;
use super::centroid::Figure;
use super::gds::{Layout, Mask};
use super::grid::Grid;
use super::rings;
use super::trace::{self, Traced, half_um};
use crate::geometry::{Distance, Rect, Tally, to_um, widest};
use crate::resistor_array::ResistorSpec;

/// One resistor body, poly under the resistor marker, with the head at each of its ends
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Body {
    pub rect: Rect,
    /// conductor of the head at each end, the lower or left one first
    pub ends: [usize; 2],
    pub nets: [Option<String>; 2],
    /// the heads sit above and below the body, so its length runs along y
    pub upright: bool,
    pub under_rpm: bool,
}

impl Body {
    pub fn width(&self) -> i64 {
        if self.upright {
            self.rect.width()
        } else {
            self.rect.height()
        }
    }

    pub fn length(&self) -> i64 {
        if self.upright {
            self.rect.height()
        } else {
            self.rect.width()
        }
    }

    fn doubled_centre(&self) -> (i64, i64) {
        (
            self.rect.left + self.rect.right,
            self.rect.bottom + self.rect.top,
        )
    }

    pub fn place(&self) -> String {
        let (x, y) = self.doubled_centre();
        format!("x {}, y {} um", half_um(x), half_um(y))
    }

    fn on(&self, net: &str) -> bool {
        self.nets.iter().all(|n| n.as_deref() == Some(net))
    }
}

fn net_text(net: &Option<String>) -> &str {
    net.as_deref().unwrap_or("an unlabelled net")
}

/// Finds every body and traces the layout with the poly cut at the bodies, so that each head is a
/// conductor of its own
pub fn trace(layout: Layout) -> Result<(Traced, Vec<Body>), String> {
    let poly = layout.on(Mask::Poly).to_vec();
    let marker = layout.on(Mask::PolyRes).to_vec();
    let grid = Grid::new(poly.iter().chain(marker.iter()), 0);
    let in_poly = grid.mark(poly.iter());
    let in_marker = grid.mark(marker.iter());
    let body_cells: Vec<bool> = (0..grid.len())
        .map(|k| in_poly[k] && in_marker[k])
        .collect();
    let head_cells: Vec<bool> = (0..grid.len())
        .map(|k| in_poly[k] && !in_marker[k])
        .collect();
    let (body_of, bodies) = grid.components(&body_cells);
    if bodies == 0 {
        return Err(
            "no resistor body, poly under the poly resistor marker (66/13), is in the layout"
                .to_string(),
        );
    }
    let (head_of, _) = grid.components(&head_cells);

    // every head cell becomes a poly shape of its own
    let mut shape_of = vec![None; grid.len()];
    let mut heads = Vec::new();
    for (k, &head) in head_cells.iter().enumerate() {
        if head {
            shape_of[k] = Some(heads.len());
            heads.push(grid.cell(k));
        }
    }
    let rpm = layout.on(Mask::Rpm).to_vec();
    let mut cut = layout;
    cut.replace(Mask::Poly, heads);
    let traced = trace::trace(cut)?;

    let mut cells: Vec<Vec<usize>> = vec![Vec::new(); bodies];
    for (k, body) in body_of.iter().enumerate() {
        if let Some(body) = body {
            cells[*body].push(k);
        }
    }
    let mut found = Vec::new();
    for list in &cells {
        let (bound, place) = trace::rectangle(&grid, list, "resistor body")?;

        // the heads beside the body, each by its nearest cell
        let mut beside: Vec<(usize, Rect)> = Vec::new();
        for &k in list {
            for next in grid.neighbours(k, false) {
                if let Some(head) = head_of[next] {
                    let at = grid.cell(next);
                    match beside.iter_mut().find(|(h, _)| *h == head) {
                        Some((_, first)) => {
                            if (at.bottom, at.left) < (first.bottom, first.left) {
                                *first = at;
                            }
                        }
                        None => beside.push((head, at)),
                    }
                }
            }
        }
        if beside.len() != 2 {
            return Err(format!(
                "resistor body at {place} has {} contact heads, not 2",
                beside.len()
            ));
        }
        beside.sort_by_key(|(_, at)| (at.bottom, at.left));
        let conductor = |at: &Rect| {
            let cell = grid.span(at)[0];
            let shape = shape_of[cell].expect("a head cell is a poly shape");
            traced
                .conductor(Mask::Poly, shape)
                .expect("poly is a conductor")
        };
        let ends = [conductor(&beside[0].1), conductor(&beside[1].1)];
        let upright = beside[0].1.top <= bound.bottom && beside[1].1.bottom >= bound.top;
        found.push(Body {
            rect: bound,
            ends,
            nets: ends.map(|c| traced.conductor_net(c).map(String::from)),
            upright,
            under_rpm: rpm.iter().any(|r| r.contains(&bound)),
        });
    }
    found.sort_by_key(|b| (b.rect.bottom, b.rect.left));
    Ok((traced, found))
}

/// The bodies of every string in the order of its chain, and the dummies
#[derive(Debug, Clone, Default)]
pub struct Strings {
    /// none for a string whose chain was not found
    pub members: Vec<Option<Vec<usize>>>,
    pub dummies: Vec<usize>,
    pub problems: Vec<String>,
}

/// How a walk along the units from one end of a string stopped
enum Walk {
    Reached(Vec<usize>),
    Stopped(Vec<usize>, String),
}

/// Follows the units from `start` over `first` until a labelled net or a joint that is not a
/// plain link between two units
fn walk(bodies: &[Body], start: usize, first: usize, to: &str) -> Walk {
    let mut chain = vec![first];
    let mut node = start;
    loop {
        let body = &bodies[*chain.last().unwrap()];
        if body.ends[0] == body.ends[1] {
            let text = format!("meets the shorted unit at {}", body.place());
            return Walk::Stopped(chain, text);
        }
        let side = if body.ends[0] == node { 1 } else { 0 };
        node = body.ends[side];
        match body.nets[side].as_deref() {
            Some(net) if net == to => return Walk::Reached(chain),
            Some(net) => {
                let text = format!("reaches {net}");
                return Walk::Stopped(chain, text);
            }
            None => {}
        }
        let next: Vec<usize> = (0..bodies.len())
            .filter(|&k| !chain.contains(&k) && bodies[k].ends.contains(&node))
            .collect();
        match next.as_slice() {
            [one] => chain.push(*one),
            [] => {
                let text = format!("ends open after the unit at {}", body.place());
                return Walk::Stopped(chain, text);
            }
            several => {
                let text = format!(
                    "branches into {} units after the unit at {}",
                    several.len(),
                    body.place()
                );
                return Walk::Stopped(chain, text);
            }
        }
    }
}

/// Units are given to the strings by the connections of the layout alone: a string is the chain of
/// units that runs from its first end to its second through joints that join exactly two units
pub fn assign(spec: &ResistorSpec, bodies: &[Body]) -> Strings {
    let mut strings = Strings::default();
    let mut owner: Vec<Option<usize>> = vec![None; bodies.len()];
    for (number, string) in spec.strings.iter().enumerate() {
        // walk from an end that is not the ring, whose dummies would start walks of their own
        let [from, to] = if string.ends[0] == spec.ring {
            [&string.ends[1], &string.ends[0]]
        } else {
            [&string.ends[0], &string.ends[1]]
        };
        let mut reached = Vec::new();
        let mut stopped = Vec::new();
        for (k, body) in bodies.iter().enumerate() {
            for side in 0..2 {
                if body.nets[side].as_deref() == Some(from.as_str()) && !body.on(from) {
                    match walk(bodies, body.ends[side], k, to) {
                        Walk::Reached(chain) => reached.push(chain),
                        Walk::Stopped(chain, why) => stopped.push((chain.len(), why)),
                    }
                }
            }
        }
        let name = &string.name;
        match reached.as_slice() {
            [chain] => {
                for &k in chain {
                    match owner[k] {
                        Some(other) => strings.problems.push(format!(
                            "unit at {} is in string {name} and in string {}",
                            bodies[k].place(),
                            spec.strings[other].name
                        )),
                        None => owner[k] = Some(number),
                    }
                }
                if chain.len() != string.units {
                    strings.problems.push(format!(
                        "string {name} has {} units from {from} to {to}, and the description gives {}",
                        chain.len(),
                        string.units
                    ));
                }
                strings.members.push(Some(chain.clone()));
            }
            [] => {
                let mut detail: Vec<String> = stopped
                    .iter()
                    .map(|(units, why)| {
                        let plural = if *units == 1 { "" } else { "s" };
                        format!("the chain from {from} {why} ({units} unit{plural})")
                    })
                    .collect();
                if detail.is_empty() {
                    detail.push(format!("no unit ends on {from}"));
                }
                strings.problems.push(format!(
                    "string {name}: no chain of units runs from {from} to {to}; {}",
                    detail.join(", ")
                ));
                strings.members.push(None);
            }
            several => {
                strings.problems.push(format!(
                    "string {name}: {} chains of units run in parallel from {from} to {to}",
                    several.len()
                ));
                strings.members.push(None);
            }
        }
    }

    for (k, body) in bodies.iter().enumerate() {
        if owner[k].is_some() {
            continue;
        }
        if body.on(&spec.ring) {
            strings.dummies.push(k);
        } else {
            strings.problems.push(format!(
                "unit at {} is in no string and no dummy: its ends are on {} and {}",
                body.place(),
                net_text(&body.nets[0]),
                net_text(&body.nets[1])
            ));
        }
    }
    strings
}

/// The largest distance between two strings' centroids, none when a string was not found
pub fn centroid(spec: &ResistorSpec, bodies: &[Body], strings: &Strings) -> Option<Figure> {
    let mut tallies = Vec::new();
    for members in &strings.members {
        let mut tally = Tally::default();
        for &k in members.as_ref()? {
            let (x, y) = bodies[k].doubled_centre();
            tally.add(x, y);
        }
        tallies.push(tally);
    }
    Some(match widest(&tallies) {
        Some((distance, a, b)) => Figure {
            distance,
            between: Some((spec.strings[a].name.clone(), spec.strings[b].name.clone())),
        },
        None => Figure {
            distance: Distance::ZERO,
            between: None,
        },
    })
}

/// Rows that hold a string unit, and the problems: the described number of units at each end of
/// every such row must be dummies
pub fn dummies(spec: &ResistorSpec, bodies: &[Body], strings: &Strings) -> (usize, Vec<String>) {
    let owner = |k: usize| {
        strings
            .members
            .iter()
            .position(|m| m.as_ref().is_some_and(|m| m.contains(&k)))
    };
    let mut rows: BTreeMap<(i64, i64), Vec<usize>> = BTreeMap::new();
    for (k, body) in bodies.iter().enumerate() {
        rows.entry((body.rect.bottom, body.rect.top))
            .or_default()
            .push(k);
    }
    let count = spec.dummies as usize;
    let mut checked = 0;
    let mut problems = Vec::new();
    for (number, ((bottom, top), units)) in rows.iter_mut().enumerate() {
        if units.iter().all(|&k| bodies[k].on(&spec.ring)) {
            continue;
        }
        checked += 1;
        units.sort_by_key(|&k| bodies[k].rect.left);
        let width = units.len();
        for (position, &k) in units.iter().enumerate() {
            let side = if position < count {
                "left"
            } else if position + count >= width {
                "right"
            } else {
                continue;
            };
            let body = &bodies[k];
            if body.on(&spec.ring) {
                continue;
            }
            let what = match owner(k) {
                Some(string) => format!("it is in string {}", spec.strings[string].name),
                None => format!(
                    "its ends are on {} and {}",
                    net_text(&body.nets[0]),
                    net_text(&body.nets[1])
                ),
            };
            problems.push(format!(
                "row {} (y {} to {} um) {side} end unit at x {} um is not a dummy on {}: {what}",
                number + 1,
                to_um(*bottom),
                to_um(*top),
                half_um(body.doubled_centre().0),
                spec.ring
            ));
        }
    }
    if checked == 0 {
        problems.push("no row holds a string unit".to_string());
    }
    (checked, problems)
}

/// Every body of the description's width and length under the resistor implant
fn sizes(spec: &ResistorSpec, bodies: &[Body]) -> Vec<String> {
    let (width, length) = (spec.unit.width(), spec.unit.length);
    let mut problems = Vec::new();
    for body in bodies {
        if (body.width(), body.length()) != (width, length) {
            problems.push(format!(
                "unit at {} is {} x {} um, and the description gives {} x {} um",
                body.place(),
                to_um(body.width()),
                to_um(body.length()),
                to_um(width),
                to_um(length)
            ));
        }
        if !body.under_rpm {
            problems.push(format!(
                "unit at {} lies outside rpm, so it is no res_high_po",
                body.place()
            ));
        }
    }
    problems
}

/// Judges one resistor array and returns its centroid figure when every string was found
pub(super) fn cell(
    spec: &ResistorSpec,
    layout: Layout,
    report: &mut Report,
) -> Option<(String, Distance)> {
    let name = spec.name.clone();
    let (traced, bodies) = match trace(layout) {
        Ok(found) => found,
        Err(error) => {
            report.problem(format!("trace {name}: {error}"));
            return None;
        }
    };

    let strings = assign(spec, &bodies);
    let mut problems = sizes(spec, &bodies);
    problems.extend(strings.problems.iter().cloned());
    if problems.is_empty() {
        let chains: Vec<String> = spec
            .strings
            .iter()
            .map(|s| format!("{} {}", s.name, s.units))
            .collect();
        report.note(format!(
            "units {name}: {} bodies of {} x {} um, strings {}, {} dummies",
            bodies.len(),
            to_um(spec.unit.width()),
            to_um(spec.unit.length),
            chains.join(", "),
            strings.dummies.len()
        ));
    }
    for problem in problems {
        report.problem(format!("units {name}: {problem}"));
    }

    let measured = match centroid(spec, &bodies, &strings) {
        Some(figure) => Some(super::measured(report, &name, &figure)),
        None => {
            report.problem(format!(
                "centroid {name}: not measured, a string was not found"
            ));
            None
        }
    };

    let (rows, problems) = dummies(spec, &bodies, &strings);
    super::dummy_rows(report, &name, rows, problems);

    let targets: Vec<Rect> = bodies.iter().map(|b| b.rect).collect();
    let problems = rings::substrate_ring(&traced, &spec.ring, &targets);
    if problems.is_empty() {
        report.note(format!("rings {name}: ring {} closed", spec.ring));
    }
    for problem in problems {
        report.problem(format!("rings {name}: {problem}"));
    }
    measured
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::checks::gds;
    use crate::describe::parse_resistor;
    use crate::pattern::Pattern;
    use crate::resistor::PolyResistor;
    use crate::resistor_array::{self, ResistorString};

    // conductors of the made-up arrays
    const OUTP: usize = 1;
    const VCM: usize = 2;
    const OUTN: usize = 3;
    const VSS: usize = 4;

    fn net(conductor: usize) -> Option<String> {
        match conductor {
            OUTP => Some("OUTP".into()),
            VCM => Some("VCM".into()),
            OUTN => Some("OUTN".into()),
            VSS => Some("VSS".into()),
            _ => None,
        }
    }

    /// A 100 nm wide body at `x` in the row at `y`, its ends on two conductors
    fn body(x: i64, y: i64, ends: [usize; 2]) -> Body {
        Body {
            rect: Rect::new(x, y, x + 100, y + 1000),
            ends,
            nets: ends.map(net),
            upright: true,
            under_rpm: true,
        }
    }

    fn string(letter: char, units: usize, ends: [&str; 2]) -> ResistorString {
        ResistorString {
            letter,
            name: format!("R{letter}"),
            units,
            ends: ends.map(String::from),
        }
    }

    fn spec(strings: Vec<ResistorString>, dummies: u32) -> ResistorSpec {
        ResistorSpec {
            name: "t".into(),
            unit: PolyResistor::new("sky130", "res_high_po", 350, 1000).unwrap(),
            pattern: Pattern::parse("ABBA").unwrap(),
            strings,
            dummies,
            ring: "VSS".into(),
            ports: None,
        }
    }

    fn loads() -> ResistorSpec {
        spec(
            vec![
                string('A', 2, ["OUTP", "VCM"]),
                string('B', 2, ["OUTN", "VCM"]),
            ],
            1,
        )
    }

    /// Dummy, A, B, B, A, dummy on a 200 nm pitch, joints 10 (A) and 20 (B) at the bottom
    fn row(y: i64) -> Vec<Body> {
        let ends = [
            [VSS, VSS],
            [10, OUTP],
            [20, OUTN],
            [20, VCM],
            [10, VCM],
            [VSS, VSS],
        ];
        ends.iter()
            .enumerate()
            .map(|(k, &e)| body(200 * k as i64, y, e))
            .collect()
    }

    #[test]
    fn chains_between_the_ends_are_the_strings() {
        let strings = assign(&loads(), &row(0));
        assert!(strings.problems.is_empty(), "{:?}", strings.problems);
        assert_eq!(strings.members, [Some(vec![1, 4]), Some(vec![2, 3])]);
        assert_eq!(strings.dummies, [0, 5]);
    }

    #[test]
    fn string_walked_from_its_second_end_when_the_first_is_the_ring() {
        let mut bodies = row(0);
        bodies[4].ends = [10, VSS];
        bodies[4].nets = [None, net(VSS)];
        let described = spec(
            vec![
                string('A', 2, ["VSS", "OUTP"]),
                string('B', 2, ["OUTN", "VCM"]),
            ],
            1,
        );
        let strings = assign(&described, &bodies);
        assert!(strings.problems.is_empty(), "{:?}", strings.problems);
        assert_eq!(strings.members[0], Some(vec![1, 4]));
    }

    #[test]
    fn unit_missing_leaves_its_string_open() {
        let mut bodies = row(0);
        bodies.remove(4);
        let strings = assign(&loads(), &bodies);
        assert_eq!(strings.members[0], None);
        assert_eq!(
            strings.problems,
            [
                "string RA: no chain of units runs from OUTP to VCM; the chain from OUTP ends open after the unit at x 0.25, y 0.5 um (1 unit)",
                "unit at x 0.25, y 0.5 um is in no string and no dummy: its ends are on an unlabelled net and OUTP"
            ]
        );
        assert!(centroid(&loads(), &bodies, &strings).is_none());
    }

    #[test]
    fn shorted_unit_stops_the_chain() {
        let mut bodies = row(0);
        bodies[1].ends = [OUTP, OUTP];
        bodies[1].nets = [net(OUTP), net(OUTP)];
        let strings = assign(&loads(), &bodies);
        assert_eq!(strings.members[0], None);
        assert!(
            strings.problems[0].starts_with(
                "string RA: no chain of units runs from OUTP to VCM; no unit ends on OUTP"
            ),
            "{:?}",
            strings.problems
        );
        let mut bodies = row(0);
        bodies[4].ends = [10, 10];
        bodies[4].nets = [None, None];
        let strings = assign(&loads(), &bodies);
        assert!(
            strings.problems[0].contains("meets the shorted unit at x 0.85, y 0.5 um"),
            "{:?}",
            strings.problems
        );
    }

    #[test]
    fn chains_in_parallel_are_refused() {
        let mut bodies = row(0);
        bodies.push(body(1200, 0, [10, OUTP]));
        let strings = assign(&loads(), &bodies);
        assert_eq!(strings.members[0], None);
        assert_eq!(
            strings.problems[0],
            "string RA: no chain of units runs from OUTP to VCM; the chain from OUTP branches into 2 units after the unit at x 0.25, y 0.5 um (1 unit), the chain from OUTP branches into 2 units after the unit at x 1.25, y 0.5 um (1 unit)"
        );
        let mut bodies = row(0);
        bodies.push(body(1200, 0, [OUTP, VCM]));
        let strings = assign(&loads(), &bodies);
        assert_eq!(
            strings.problems[0],
            "string RA: 2 chains of units run in parallel from OUTP to VCM"
        );
        assert_eq!(strings.problems.len(), 4, "{:?}", strings.problems);
    }

    #[test]
    fn unit_count_and_stray_units_are_problems() {
        let described = spec(
            vec![
                string('A', 3, ["OUTP", "VCM"]),
                string('B', 2, ["OUTN", "VCM"]),
            ],
            1,
        );
        let mut bodies = row(0);
        bodies.push(body(1200, 0, [VSS, OUTN]));
        let strings = assign(&described, &bodies);
        assert_eq!(
            strings.problems,
            [
                "string RA has 2 units from OUTP to VCM, and the description gives 3",
                "unit at x 1.25, y 0.5 um is in no string and no dummy: its ends are on VSS and OUTN"
            ]
        );
    }

    /// Two units a string, with the centres of A, B and C 500, 505 and 490 nm from the left
    fn three_strings(order: [usize; 3]) -> Option<Figure> {
        let all = [
            string('A', 2, ["P", "Q"]),
            string('B', 2, ["P", "Q"]),
            string('C', 2, ["P", "Q"]),
        ];
        let lefts = [[0, 900], [5, 905], [-10, 890]];
        let mut bodies = Vec::new();
        let mut members = Vec::new();
        for &k in &order {
            let first = bodies.len();
            for left in lefts[k] {
                bodies.push(body(left, 0, [0, 0]));
            }
            members.push(Some(vec![first, first + 1]));
        }
        let described = spec(order.iter().map(|&k| all[k].clone()).collect(), 1);
        let strings = Strings {
            members,
            ..Default::default()
        };
        centroid(&described, &bodies, &strings)
    }

    #[test]
    fn widest_pair_of_strings_in_every_order() {
        for order in [[0, 1, 2], [2, 1, 0], [1, 0, 2], [2, 0, 1]] {
            let figure = three_strings(order).unwrap();
            assert_eq!(figure.distance.text(), "15", "{order:?}");
            let (a, b) = figure.between.unwrap();
            let mut pair = [a, b];
            pair.sort();
            assert_eq!(pair, ["RB", "RC"], "{order:?}");
        }
    }

    #[test]
    fn one_grid_step_off_is_measured() {
        let mut bodies = row(0);
        bodies[2].rect = bodies[2].rect.translate(5, 0);
        let strings = assign(&loads(), &bodies);
        let figure = centroid(&loads(), &bodies, &strings).unwrap();
        assert_eq!(figure.distance.text(), "2.5");
        let figure = centroid(&loads(), &row(0), &assign(&loads(), &row(0))).unwrap();
        assert!(figure.distance.is_zero());
    }

    #[test]
    fn every_row_end_a_dummy() {
        let mut bodies = row(0);
        bodies.extend(row(2000));
        // a row of dummies alone holds no string unit
        bodies.extend((0..3).map(|k| body(200 * k, 4000, [VSS, VSS])));
        let described = spec(
            vec![
                string('A', 4, ["OUTP", "VCM"]),
                string('B', 4, ["OUTN", "VCM"]),
            ],
            1,
        );
        let (rows, problems) = dummies(&described, &bodies, &Strings::default());
        assert_eq!((rows, problems), (2, Vec::new()));
    }

    #[test]
    fn missing_dummy_at_either_end_fails() {
        let bodies: Vec<Body> = row(0).into_iter().skip(1).collect();
        let strings = assign(&loads(), &bodies);
        let (_, problems) = dummies(&loads(), &bodies, &strings);
        assert_eq!(
            problems,
            [
                "row 1 (y 0 to 1 um) left end unit at x 0.25 um is not a dummy on VSS: it is in string RA"
            ]
        );
        let mut bodies = row(0);
        bodies[5].ends = [VSS, VCM];
        bodies[5].nets = [net(VSS), net(VCM)];
        let (_, problems) = dummies(&loads(), &bodies, &Strings::default());
        assert_eq!(
            problems,
            [
                "row 1 (y 0 to 1 um) right end unit at x 1.05 um is not a dummy on VSS: its ends are on VSS and VCM"
            ]
        );
    }

    #[test]
    fn described_dummy_count_holds_at_both_ends() {
        let mut described = loads();
        described.dummies = 2;
        let (_, problems) = dummies(&described, &row(0), &Strings::default());
        assert_eq!(problems.len(), 2, "{problems:?}");
        assert!(problems[0].contains("left end unit at x 0.25 um"));
        assert!(problems[1].contains("right end unit at x 0.85 um"));
    }

    #[test]
    fn row_of_dummies_alone_is_no_array() {
        let bodies: Vec<Body> = (0..3).map(|k| body(200 * k, 0, [VSS, VSS])).collect();
        let (rows, problems) = dummies(&loads(), &bodies, &Strings::default());
        assert_eq!(rows, 0);
        assert_eq!(problems, ["no row holds a string unit"]);
    }

    fn load_strings() -> (ResistorSpec, Layout) {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/primitives/load_strings.toml");
        let described = parse_resistor(&std::fs::read_to_string(path).unwrap()).unwrap();
        let cell = resistor_array::array(&described).unwrap();
        let layout = gds::from_library(&crate::views::gds::library(&cell)).unwrap();
        (described, layout)
    }

    #[test]
    fn drawn_array_traces_to_its_strings() {
        let (described, layout) = load_strings();
        let (_, bodies) = trace(layout).unwrap();
        assert_eq!(bodies.len(), 10);
        assert!(bodies.iter().all(|b| b.upright && b.under_rpm));
        assert!(sizes(&described, &bodies).is_empty());
        let strings = assign(&described, &bodies);
        assert!(strings.problems.is_empty(), "{:?}", strings.problems);
        assert_eq!(strings.dummies, [0, 9]);
        // ABBAABBA between the dummies
        assert_eq!(strings.members[0], Some(vec![1, 4, 5, 8]));
        assert_eq!(strings.members[1], Some(vec![2, 3, 6, 7]));
        assert_eq!(bodies[1].nets[1].as_deref(), Some("OUTP"));
    }

    #[test]
    fn string_to_the_ring_is_drawn_and_traced() {
        let (mut described, _) = load_strings();
        described.strings[1].ends = ["VSS".into(), "OUTN".into()];
        described.ports = None;
        let cell = resistor_array::array(&described).unwrap();
        assert_eq!(cell.ports, ["OUTP", "VCM", "VSS", "OUTN"]);
        let layout = gds::from_library(&crate::views::gds::library(&cell)).unwrap();
        let (_, bodies) = trace(layout).unwrap();
        let strings = assign(&described, &bodies);
        assert!(strings.problems.is_empty(), "{:?}", strings.problems);
        // walked from OUTN, the end off the ring
        assert_eq!(strings.members[1], Some(vec![7, 6, 3, 2]));
        assert_eq!(strings.dummies, [0, 9]);
    }

    #[test]
    fn body_with_one_head_fails() {
        let (_, mut layout) = load_strings();
        let mut poly = layout.on(Mask::Poly).to_vec();
        poly.sort_by_key(|r| r.left);
        let first = poly[0];
        let body = layout.on(Mask::PolyRes)[0];
        assert_eq!(body.left, first.left);
        poly[0] = Rect::new(first.left, body.bottom, first.right, first.top);
        layout.replace(Mask::Poly, poly);
        let Err(error) = trace(layout) else {
            panic!("a body with one head was traced")
        };
        assert!(error.ends_with("has 1 contact heads, not 2"), "{error}");
    }

    #[test]
    fn body_that_is_no_rectangle_fails() {
        let (_, mut layout) = load_strings();
        let marker = layout.on(Mask::PolyRes)[0];
        layout.add(
            Mask::PolyRes,
            Rect::new(marker.left, marker.top, marker.left + 200, marker.top + 200),
        );
        let Err(error) = trace(layout) else {
            panic!("a bent body was traced")
        };
        assert!(error.ends_with("is not a rectangle"), "{error}");
    }

    #[test]
    fn body_of_another_size_or_outside_rpm_fails() {
        let (mut described, layout) = load_strings();
        let (_, mut bodies) = trace(layout).unwrap();
        described.unit.length += 5;
        bodies[3].under_rpm = false;
        let problems = sizes(&described, &bodies);
        assert_eq!(problems.len(), 11);
        assert!(
            problems[0].ends_with("is 1.41 x 5.4 um, and the description gives 1.41 x 5.405 um")
        );
        assert!(
            problems
                .iter()
                .any(|p| p.ends_with("lies outside rpm, so it is no res_high_po"))
        );
    }
}
