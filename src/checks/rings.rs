// Guard rings that the description calls for, looked for in the layout

use super::centroid::matches;
use super::gds::Mask;
use super::grid::Grid;
use super::trace::{Finger, Traced};
use crate::geometry::{GRID, Rect, to_um};
use crate::primitive::PairSpec;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Tap {
    /// p+ tap outside any n-well
    P,
    /// n+ tap inside n-well
    N,
}

#[derive(Debug, Clone, PartialEq, Eq)]
struct Wanted {
    net: String,
    tap: Tap,
    /// net of a ring that this one must enclose
    around: Option<String>,
}

/// Every cell needs a ring on its body net, and a deep n-well cell an n-tap ring outside that
fn wanted(spec: &PairSpec) -> Vec<Wanted> {
    let body = Wanted {
        net: spec.ring.clone(),
        tap: if spec.mos.kind.is_p() { Tap::N } else { Tap::P },
        around: None,
    };
    let mut rings = vec![body];
    if let Some(net) = &spec.deep_nwell {
        rings.push(Wanted {
            net: net.clone(),
            tap: Tap::N,
            around: Some(spec.ring.clone()),
        });
    }
    rings
}

fn span_text(low: i64, high: i64) -> String {
    format!("{} to {}", to_um(low), to_um(high))
}

fn box_text(rect: &Rect) -> String {
    format!(
        "x {} um, y {} um",
        span_text(rect.left, rect.right),
        span_text(rect.bottom, rect.top)
    )
}

/// "a", "a and b", "a, b and c"
fn listed(items: &[&str]) -> String {
    match items {
        [] => String::new(),
        [one] => one.to_string(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

fn covered(rect: &Rect, cover: &[Rect]) -> bool {
    let grid = Grid::new(std::iter::once(rect).chain(cover.iter()), 0);
    let marked = grid.mark(cover.iter());
    grid.span(rect).iter().all(|&k| marked[k])
}

fn overlaps_any(rect: &Rect, others: &[Rect]) -> bool {
    others.iter().any(|o| o.overlaps(rect))
}

/// Flood fill from outside the shapes of one layer
struct Fill {
    grid: Grid,
    wall: Vec<bool>,
    reached: Vec<bool>,
}

impl Fill {
    fn new(shapes: &[Rect], targets: &[Rect]) -> Fill {
        let grid = Grid::new(shapes.iter().chain(targets.iter()), GRID);
        let wall = grid.mark(shapes.iter());
        let reached = grid.reach_from_border(&wall);
        Fill {
            grid,
            wall,
            reached,
        }
    }

    fn reaches(&self, target: &Rect) -> bool {
        self.grid.span(target).iter().any(|&k| self.reached[k])
    }

    /// Box of the cells that the fill does not reach and no shape covers
    fn hole(&self) -> Option<Rect> {
        let cells: Vec<Rect> = (0..self.grid.len())
            .filter(|&k| !self.wall[k] && !self.reached[k])
            .map(|k| self.grid.cell(k))
            .collect();
        Rect::bound(cells.iter())
    }

    /// Where the fill crosses the outer edge of the shapes' box, side by side
    fn openings(&self, shapes: &[Rect]) -> Vec<String> {
        let Some(bound) = Rect::bound(shapes.iter()) else {
            return Vec::new();
        };
        let inside: Vec<Rect> = (0..self.grid.len())
            .filter(|&k| self.reached[k])
            .map(|k| self.grid.cell(k))
            .filter(|cell| bound.contains(cell))
            .collect();
        let mut places = Vec::new();
        for side in ["left", "right", "bottom", "top"] {
            let vertical = side == "left" || side == "right";
            let mut cells: Vec<(i64, i64)> = inside
                .iter()
                .filter(|c| match side {
                    "left" => c.left == bound.left,
                    "right" => c.right == bound.right,
                    "bottom" => c.bottom == bound.bottom,
                    _ => c.top == bound.top,
                })
                .map(|c| {
                    if vertical {
                        (c.bottom, c.top)
                    } else {
                        (c.left, c.right)
                    }
                })
                .collect();
            cells.sort_unstable();
            let mut runs: Vec<(i64, i64)> = Vec::new();
            for (low, high) in cells {
                match runs.last_mut() {
                    Some(run) if run.1 == low => run.1 = high,
                    _ => runs.push((low, high)),
                }
            }
            for (low, high) in runs {
                places.push(match side {
                    "left" => format!(
                        "on the left side at x {} um, y {} um",
                        to_um(bound.left),
                        span_text(low, high)
                    ),
                    "right" => format!(
                        "on the right side at x {} um, y {} um",
                        to_um(bound.right),
                        span_text(low, high)
                    ),
                    "bottom" => format!(
                        "on the bottom side at y {} um, x {} um",
                        to_um(bound.bottom),
                        span_text(low, high)
                    ),
                    _ => format!(
                        "on the top side at y {} um, x {} um",
                        to_um(bound.top),
                        span_text(low, high)
                    ),
                });
            }
        }
        places
    }
}

/// Sides of a hole that a contact sits on, corners excluded
fn sides_of(contact: &Rect, hole: &Rect) -> Vec<&'static str> {
    let beside_x = contact.bottom >= hole.bottom && contact.top <= hole.top;
    let beside_y = contact.left >= hole.left && contact.right <= hole.right;
    let mut sides = Vec::new();
    if beside_x && contact.right <= hole.left {
        sides.push("left");
    }
    if beside_x && contact.left >= hole.right {
        sides.push("right");
    }
    if beside_y && contact.top <= hole.bottom {
        sides.push("bottom");
    }
    if beside_y && contact.bottom >= hole.top {
        sides.push("top");
    }
    sides
}

fn shapes_on_net(traced: &Traced, mask: Mask, net: &str) -> Vec<Rect> {
    let shapes = traced.layout.on(mask);
    (0..shapes.len())
        .filter(|&k| traced.net(mask, k) == Some(net))
        .map(|k| shapes[k])
        .collect()
}

/// Problems of one ring, named `label` in them; none when it is closed
fn ring(traced: &Traced, ring: &Wanted, label: &str, gates: &[Rect]) -> Vec<String> {
    let layout = &traced.layout;
    let net = ring.net.as_str();
    let mut problems = Vec::new();

    let taps = shapes_on_net(traced, Mask::Tap, net);
    if taps.is_empty() {
        let all = layout.on(Mask::Tap);
        let mut others: Vec<String> = (0..all.len())
            .map(|k| {
                traced
                    .net(Mask::Tap, k)
                    .map_or("an unlabelled net".to_string(), |n| n.to_string())
            })
            .collect();
        others.sort();
        others.dedup();
        let found = if others.is_empty() {
            "the cell has no tap".to_string()
        } else {
            let names: Vec<&str> = others.iter().map(String::as_str).collect();
            format!("its tap is on {}", listed(&names))
        };
        problems.push(format!("ring {label} missing: no tap is on {net}, {found}"));
        return problems;
    }

    // kind of tap
    let wells = layout.on(Mask::Nwell);
    for tap in &taps {
        match ring.tap {
            Tap::N if !covered(tap, wells) => problems.push(format!(
                "ring {label} is no n-tap ring: its tap at {} is not inside n-well",
                box_text(tap)
            )),
            Tap::P if overlaps_any(tap, wells) => problems.push(format!(
                "ring {label} is no p-tap ring: its tap at {} lies in n-well",
                box_text(tap)
            )),
            _ => {}
        }
    }

    let mut targets = gates.to_vec();
    if let Some(inner) = &ring.around {
        targets.extend(shapes_on_net(traced, Mask::Tap, inner));
    }
    if targets.is_empty() {
        problems.push(format!("ring {label} has no gate to enclose"));
        return problems;
    }

    // a closed loop on each layer
    let over = |mask: Mask| -> Vec<Rect> {
        shapes_on_net(traced, mask, net)
            .into_iter()
            .filter(|r| overlaps_any(r, &taps))
            .collect()
    };
    let layers = [
        (Mask::Tap, taps.clone()),
        (Mask::Li, over(Mask::Li)),
        (Mask::Met1, over(Mask::Met1)),
    ];
    let mut opens: Vec<(String, Vec<&str>)> = Vec::new();
    let mut hole = None;
    for (mask, shapes) in &layers {
        if shapes.is_empty() {
            problems.push(format!("ring {label} has no {} over its tap", mask.name()));
            continue;
        }
        let fill = Fill::new(shapes, &targets);
        let leak = targets.iter().find(|t| fill.reaches(t));
        match leak {
            None => {
                if *mask == Mask::Tap {
                    hole = fill.hole();
                }
            }
            Some(target) => {
                let mut places = fill.openings(shapes);
                if places.is_empty() {
                    places.push(format!(
                        "with no gap on its outer edge, reaching {}",
                        box_text(target)
                    ));
                }
                for place in places {
                    match opens.iter_mut().find(|(p, _)| *p == place) {
                        Some((_, masks)) => masks.push(mask.name()),
                        None => opens.push((place, vec![mask.name()])),
                    }
                }
            }
        }
    }
    for (place, masks) in opens {
        problems.push(format!("ring {label} open in {} {place}", listed(&masks)));
    }

    // contacts on every side of a closed tap loop
    if let Some(hole) = hole {
        let [_, (_, li), (_, metal)] = &layers;
        let licons: Vec<Rect> = layout
            .on(Mask::Licon)
            .iter()
            .filter(|c| overlaps_any(c, &taps) && overlaps_any(c, li))
            .copied()
            .collect();
        let mcons: Vec<Rect> = layout
            .on(Mask::Mcon)
            .iter()
            .filter(|c| overlaps_any(c, li) && overlaps_any(c, metal))
            .copied()
            .collect();
        for (name, contacts) in [("licon", &licons), ("mcon", &mcons)] {
            for side in ["left", "right", "bottom", "top"] {
                if !contacts.iter().any(|c| sides_of(c, &hole).contains(&side)) {
                    problems.push(format!(
                        "ring {label} has no {name} on its {side} side (hole {})",
                        box_text(&hole)
                    ));
                }
            }
        }
    }
    problems
}

/// Whether a finger belongs to a group: a finger of one of its members or a dummy on its ring
fn owns(group: &PairSpec, finger: &Finger) -> bool {
    finger.gate_net.as_deref() == Some(group.ring.as_str())
        || group.members.iter().any(|m| matches(m, finger))
}

/// The gates that each group's rings and deep n-well are judged on. A finger that no group owns
/// is judged by every group, so a single group judges every gate.
fn judged_gates(groups: &[PairSpec], traced: &Traced) -> Vec<Vec<Rect>> {
    let owners: Vec<Vec<bool>> = traced
        .fingers
        .iter()
        .map(|finger| groups.iter().map(|g| owns(g, finger)).collect())
        .collect();
    (0..groups.len())
        .map(|g| {
            traced
                .fingers
                .iter()
                .zip(&owners)
                .filter(|(_, owner)| owner[g] || !owner.contains(&true))
                .map(|(finger, _)| finger.gate)
                .collect()
        })
        .collect()
}

/// Problems of the p-tap ring on `net` that must enclose `targets`; none when it is closed
pub fn substrate_ring(traced: &Traced, net: &str, targets: &[Rect]) -> Vec<String> {
    let wanted = Wanted {
        net: net.to_string(),
        tap: Tap::P,
        around: None,
    };
    ring(traced, &wanted, net, targets)
}

/// Rings found closed and the problems
pub fn check(groups: &[PairSpec], traced: &Traced) -> (Vec<String>, Vec<String>) {
    let judged = judged_gates(groups, traced);
    let mut closed = Vec::new();
    let mut problems = Vec::new();

    // a ring that several groups describe encloses the gates of all of them
    let mut all: Vec<(Wanted, Vec<Rect>)> = Vec::new();
    for (group, gates) in groups.iter().zip(&judged) {
        for wanted in wanted(group) {
            match all.iter_mut().find(|(known, _)| *known == wanted) {
                Some((_, known)) => {
                    for gate in gates {
                        if !known.contains(gate) {
                            known.push(*gate);
                        }
                    }
                }
                None => all.push((wanted, gates.clone())),
            }
        }
    }
    // two rings on one net, a pfet's and a deep n-well's, are told apart by what they enclose
    for (wanted, gates) in &all {
        let label = match &wanted.around {
            Some(inner) if all.iter().filter(|(w, _)| w.net == wanted.net).count() > 1 => {
                format!("{} around {inner}", wanted.net)
            }
            _ => wanted.net.clone(),
        };
        let found = ring(traced, wanted, &label, gates);
        if found.is_empty() {
            closed.push(format!("ring {label} closed"));
        }
        problems.extend(found);
    }

    let deep = traced.layout.on(Mask::DeepNwell);
    for (group, gates) in groups.iter().zip(&judged) {
        if group.deep_nwell.is_none() {
            continue;
        }
        let bare: Vec<&Rect> = gates.iter().filter(|g| !covered(g, deep)).collect();
        if let Some(first) = bare.first() {
            let of = if groups.len() > 1 {
                let names: Vec<&str> = group.members.iter().map(|m| m.name.as_str()).collect();
                format!(" of {}", listed(&names))
            } else {
                String::new()
            };
            problems.push(format!(
                "deep n-well is missing under {} of {} gates{of}, the first at {}",
                bare.len(),
                gates.len(),
                box_text(first)
            ));
        }
    }
    (closed, problems)
}

#[cfg(test)]
mod tests {
    use super::super::sketch::{self, Sketch};
    use super::super::trace::trace;
    use super::*;

    fn spec(deep: bool) -> PairSpec {
        sketch::spec("ABBA", 2, deep.then_some("VDNW"))
    }

    /// One gate in a p-tap ring on VSS, with an n-tap ring on VDNW outside it when asked
    fn cell(outer_ring: bool, well: bool, deep_layer: bool) -> Sketch {
        let mut sketch = Sketch::new("t");
        sketch.row(0, 0, &["GA"], &["S", "D"]);
        let outer = sketch.ring(Rect::new(-500, -500, 1300, 1300), "VSS", false);
        if outer_ring {
            let edge = sketch.ring(outer.grow(600), "VDNW", well);
            if deep_layer {
                sketch.layout.add(Mask::DeepNwell, edge.grow(500));
            }
        }
        sketch
    }

    fn found(deep: bool, sketch: Sketch) -> (Vec<String>, Vec<String>) {
        check(&[spec(deep)], &trace(sketch.layout).unwrap())
    }

    #[test]
    fn deep_well_pair_passes() {
        let (closed, problems) = found(true, cell(true, true, true));
        assert!(problems.is_empty(), "{problems:?}");
        assert_eq!(closed, ["ring VSS closed", "ring VDNW closed"]);
    }

    #[test]
    fn missing_outer_ring_fails() {
        let (_, problems) = found(true, cell(false, false, true));
        assert_eq!(
            problems[0],
            "ring VDNW missing: no tap is on VDNW, its tap is on VSS"
        );
    }

    #[test]
    fn outer_ring_out_of_well_fails() {
        let (_, problems) = found(true, cell(true, false, true));
        assert!(
            problems[0].starts_with("ring VDNW is no n-tap ring"),
            "{problems:?}"
        );
    }

    #[test]
    fn missing_deep_well_fails() {
        let (_, problems) = found(true, cell(true, true, false));
        assert_eq!(problems.len(), 1);
        assert!(problems[0].starts_with("deep n-well is missing under 1 of 1 gates"));
    }

    #[test]
    fn p_tap_ring_in_well_fails() {
        let mut sketch = Sketch::new("t");
        sketch.row(0, 0, &["GA"], &["S", "D"]);
        sketch.ring(Rect::new(-500, -500, 1300, 1300), "VSS", true);
        let (_, problems) = found(false, sketch);
        assert!(
            problems[0].starts_with("ring VSS is no p-tap ring"),
            "{problems:?}"
        );
    }

    #[test]
    fn side_without_contacts_fails() {
        let mut sketch = cell(false, false, false);
        // the top side's contact is the first one drawn for the ring
        let cut = Rect::centred(400, 1450, 100, 100);
        sketch.layout.remove(Mask::Licon, &cut);
        sketch.layout.remove(Mask::Mcon, &cut);
        let (closed, problems) = found(false, sketch);
        assert!(closed.is_empty());
        assert_eq!(problems.len(), 2, "{problems:?}");
        assert!(problems[0].starts_with("ring VSS has no licon on its top side"));
        assert!(problems[1].starts_with("ring VSS has no mcon on its top side"));
    }

    #[test]
    fn missing_li_over_the_tap_fails() {
        let mut sketch = cell(false, false, false);
        for side in [
            Rect::new(-500, 1300, 1300, 1600),
            Rect::new(-800, -800, -500, 1600),
            Rect::new(1300, -800, 1600, 1600),
            Rect::new(-500, -800, 1300, -500),
        ] {
            sketch.layout.remove(Mask::Li, &side);
        }
        let (_, problems) = found(false, sketch);
        assert!(
            problems
                .iter()
                .any(|p| p.starts_with("ring VSS open in li")),
            "{problems:?}"
        );
    }

    /// Group one (MA and MB on ring VSS) over deep n-well inside a ring on VDNW, group two (MA2
    /// and MB2 on ring VSS2) beside it without; the deep n-well is drawn as `deep`
    fn two_groups(deep: Rect) -> Traced {
        let mut sketch = Sketch::new("t");
        sketch.row(
            0,
            0,
            &["VSS", "GA", "GB", "VSS"],
            &["S", "S", "D", "S", "S"],
        );
        let inner = sketch.ring(Rect::new(-500, -500, 2800, 1300), "VSS", false);
        sketch.ring(inner.grow(600), "VDNW", true);
        sketch.row(
            6000,
            0,
            &["VSS2", "GA2", "GB2", "VSS2"],
            &["S2", "S2", "D2", "S2", "S2"],
        );
        sketch.ring(Rect::new(5500, -500, 8800, 1300), "VSS2", false);
        sketch.layout.add(Mask::DeepNwell, deep);
        trace(sketch.layout).unwrap()
    }

    fn plain_second_group() -> PairSpec {
        sketch::second_group(sketch::spec("AB", 1, None), "2", "VSS2")
    }

    /// Poly over diffusion of group one, from its left dummy to its right one
    const FIRST_GATES: Rect = Rect {
        left: 300,
        bottom: 0,
        right: 2000,
        top: 500,
    };

    #[test]
    fn deep_well_is_judged_on_its_own_group_in_either_order() {
        let traced = two_groups(FIRST_GATES);
        let deep = sketch::spec("AB", 1, Some("VDNW"));
        let plain = plain_second_group();
        for groups in [[deep.clone(), plain.clone()], [plain, deep]] {
            let (closed, problems) = check(&groups, &traced);
            assert!(problems.is_empty(), "{problems:?}");
            assert_eq!(closed.len(), 3, "{closed:?}");
        }
    }

    #[test]
    fn deep_well_one_step_short_fails_in_either_order() {
        let short = Rect::new(FIRST_GATES.left + 5, 0, FIRST_GATES.right, 500);
        let traced = two_groups(short);
        let deep = sketch::spec("AB", 1, Some("VDNW"));
        let plain = plain_second_group();
        for groups in [[deep.clone(), plain.clone()], [plain, deep]] {
            let (_, problems) = check(&groups, &traced);
            assert_eq!(
                problems,
                [
                    "deep n-well is missing under 1 of 4 gates of MA and MB, the first at x 0.3 to 0.5 um, y 0 to 0.5 um"
                ]
            );
        }
    }

    #[test]
    fn deep_well_under_the_other_group_only_fails() {
        let traced = two_groups(Rect::new(6000, 0, 9000, 500));
        let groups = [sketch::spec("AB", 1, Some("VDNW")), plain_second_group()];
        let (_, problems) = check(&groups, &traced);
        assert_eq!(problems.len(), 1, "{problems:?}");
        assert!(problems[0].starts_with("deep n-well is missing under 4 of 4 gates of MA and MB"));
    }

    #[test]
    fn finger_of_no_group_is_judged_by_every_ring() {
        let mut sketch = Sketch::new("t");
        sketch.row(
            0,
            0,
            &["VSS", "GA", "GB", "VSS"],
            &["S", "S", "D", "S", "S"],
        );
        sketch.ring(Rect::new(-500, -500, 2800, 1300), "VSS", false);
        sketch.row(6000, 0, &["VSS2", "GX", "VSS2"], &["S2", "S2", "D2", "S2"]);
        sketch.ring(Rect::new(5500, -500, 8300, 1300), "VSS2", false);
        let groups = [sketch::spec("AB", 1, None), plain_second_group()];
        let (closed, problems) = check(&groups, &trace(sketch.layout).unwrap());
        assert_eq!(closed, ["ring VSS2 closed"]);
        assert_eq!(problems.len(), 1, "{problems:?}");
        assert!(
            problems[0].starts_with(
                "ring VSS open in tap, li and met1 with no gap on its outer edge, reaching x 6.8"
            ),
            "{problems:?}"
        );
    }

    /// Group one as in `two_groups`, and a pfet group (MA2 and MB2) whose n-tap ring is on
    /// VDNW too, drawn with its right side or without
    fn well_shared(right_side: bool) -> (Traced, [PairSpec; 2]) {
        let mut sketch = Sketch::new("t");
        sketch.row(
            0,
            0,
            &["VSS", "GA", "GB", "VSS"],
            &["S", "S", "D", "S", "S"],
        );
        let inner = sketch.ring(Rect::new(-500, -500, 2800, 1300), "VSS", false);
        let edge = sketch.ring(inner.grow(600), "VDNW", true);
        sketch.layout.add(Mask::DeepNwell, edge.grow(-400));
        sketch.row(
            8000,
            0,
            &["VDNW", "GA2", "GB2", "VDNW"],
            &["S2", "S2", "D2", "S2", "S2"],
        );
        let well_ring = Rect::new(7500, -500, 10800, 1300);
        sketch.ring(well_ring, "VDNW", true);
        if !right_side {
            let side = Rect::new(10800, -800, 11100, 1600);
            for mask in [Mask::Tap, Mask::Li, Mask::Met1] {
                sketch.layout.remove(mask, &side);
            }
        }
        let mut pfet = plain_second_group();
        pfet.ring = "VDNW".into();
        pfet.mos = crate::device::Mosfet::new("sky130", "pfet_01v8", 1000, 500, 1).unwrap();
        let groups = [sketch::spec("AB", 1, Some("VDNW")), pfet];
        (trace(sketch.layout).unwrap(), groups)
    }

    #[test]
    fn two_rings_on_one_net_are_told_apart_in_either_order() {
        let (traced, [deep, pfet]) = well_shared(true);
        let (closed, problems) = check(&[deep.clone(), pfet.clone()], &traced);
        assert!(problems.is_empty(), "{problems:?}");
        assert_eq!(
            closed,
            [
                "ring VSS closed",
                "ring VDNW around VSS closed",
                "ring VDNW closed"
            ]
        );
        let (closed, problems) = check(&[pfet, deep], &traced);
        assert!(problems.is_empty(), "{problems:?}");
        assert_eq!(
            closed,
            [
                "ring VDNW closed",
                "ring VSS closed",
                "ring VDNW around VSS closed"
            ]
        );
    }

    #[test]
    fn open_pfet_ring_beside_a_deep_well_ring_on_its_net_fails() {
        let (traced, groups) = well_shared(false);
        let (closed, problems) = check(&groups, &traced);
        assert_eq!(closed, ["ring VSS closed", "ring VDNW around VSS closed"]);
        // the openings are placed on the box of both rings' taps, so there are several
        assert!(!problems.is_empty());
        for problem in &problems {
            assert!(
                problem.starts_with("ring VDNW open in tap, li and met1 on the "),
                "{problems:?}"
            );
        }
        assert!(
            problems
                .iter()
                .any(|p| p.contains("right side at x 10.8 um"))
        );
    }

    #[test]
    fn lists_read_as_english() {
        assert_eq!(listed(&["tap"]), "tap");
        assert_eq!(listed(&["tap", "li"]), "tap and li");
        assert_eq!(listed(&["tap", "li", "met1"]), "tap, li and met1");
    }

    #[test]
    fn corner_contacts_belong_to_no_side() {
        let hole = Rect::new(0, 0, 100, 100);
        assert_eq!(sides_of(&Rect::new(-20, 40, -10, 50), &hole), ["left"]);
        assert_eq!(sides_of(&Rect::new(110, 40, 120, 50), &hole), ["right"]);
        assert!(sides_of(&Rect::new(-20, -20, -10, -10), &hole).is_empty());
        assert_eq!(sides_of(&Rect::new(40, 110, 50, 120), &hole), ["top"]);
    }
}
