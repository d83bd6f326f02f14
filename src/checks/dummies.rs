// Dummy fingers at both ends of every row that holds member fingers

use std::collections::BTreeMap;

use super::centroid::{matches, net_text};
use super::trace::{Finger, Traced, half_um};
use crate::geometry::to_um;
use crate::primitive::PairSpec;

fn on_rail(net: &Option<String>, rails: &[&str]) -> bool {
    net.as_deref().is_some_and(|n| rails.contains(&n))
}

/// Why an end finger is not a dummy, if it is not
fn fault(finger: &Finger, rails: &[&str]) -> Option<String> {
    let x = half_um(finger.doubled_centre().0);
    if !on_rail(&finger.gate_net, rails) {
        return Some(format!(
            "is not a dummy: the finger at x {x} um has its gate on {}",
            net_text(&finger.gate_net)
        ));
    }
    let shared: Vec<_> = finger.sides.iter().filter(|s| s.shared).collect();
    for side in &finger.sides {
        let beside_neighbour = shared
            .iter()
            .any(|s| s.conductor == side.conductor || (s.net.is_some() && s.net == side.net));
        if !on_rail(&side.net, rails) && !beside_neighbour {
            return Some(format!(
                "dummy at x {x} um has a region on {}, neither {} nor the net it shares with its neighbour",
                net_text(&side.net),
                rails.join(" or ")
            ));
        }
    }
    None
}

/// Rows checked and the problems found, each row's dummies judged on the rails of the groups
/// whose members it holds, so that a dummy tied to another group's ring fails
pub fn check_groups(traced: &Traced, groups: &[PairSpec]) -> (usize, Vec<String>) {
    let rails_of = |group: &PairSpec| -> Vec<String> {
        std::iter::once(&group.ring)
            .chain(group.deep_nwell.iter())
            .cloned()
            .collect()
    };
    let mut all: Vec<String> = Vec::new();
    for group in groups {
        for rail in rails_of(group) {
            if !all.contains(&rail) {
                all.push(rail);
            }
        }
    }
    let all: Vec<&str> = all.iter().map(String::as_str).collect();
    check_rows(traced, &all, |fingers| {
        let owners: Vec<&PairSpec> = groups
            .iter()
            .filter(|g| {
                fingers
                    .iter()
                    .filter(|f| !on_rail(&f.gate_net, &all))
                    .any(|f| g.members.iter().any(|m| matches(m, f)))
            })
            .collect();
        if owners.is_empty() {
            return all.clone();
        }
        let mut rails: Vec<&str> = Vec::new();
        for rail in all.iter().copied() {
            if owners.iter().any(|g| rails_of(g).iter().any(|r| r == rail)) {
                rails.push(rail);
            }
        }
        rails
    })
}

fn check_rows<'a>(
    traced: &Traced,
    all: &[&'a str],
    rails_of: impl Fn(&[&Finger]) -> Vec<&'a str>,
) -> (usize, Vec<String>) {
    let mut rows: BTreeMap<(i64, i64), Vec<&Finger>> = BTreeMap::new();
    for finger in &traced.fingers {
        rows.entry((finger.gate.bottom, finger.gate.top))
            .or_default()
            .push(finger);
    }
    let mut checked = 0;
    let mut problems = Vec::new();
    for (number, ((bottom, top), fingers)) in rows.iter_mut().enumerate() {
        if fingers.iter().all(|f| on_rail(&f.gate_net, all)) {
            continue;
        }
        checked += 1;
        fingers.sort_by_key(|f| f.gate.left);
        let rails = rails_of(fingers);
        let ends = [("left", fingers[0]), ("right", fingers[fingers.len() - 1])];
        for (side, finger) in ends {
            if let Some(fault) = fault(finger, &rails) {
                problems.push(format!(
                    "row {} (y {} to {} um) {side} end {fault}",
                    number + 1,
                    to_um(*bottom),
                    to_um(*top)
                ));
            }
        }
    }
    if checked == 0 {
        problems.push("no row holds a member finger".to_string());
    }
    (checked, problems)
}

#[cfg(test)]
mod tests {
    use super::super::sketch::{self, Sketch};
    use super::super::trace::trace;
    use super::*;

    /// Rows of members MA and MB (gates GA and GB between D and S) on the rail VSS
    fn rows(drawn: &[(&[&str], &[&str])]) -> (usize, Vec<String>) {
        let mut sketch = Sketch::new("t");
        for (k, (gates, regions)) in drawn.iter().enumerate() {
            sketch.row(0, 2000 * k as i64, gates, regions);
        }
        check_groups(
            &trace(sketch.layout).unwrap(),
            &[sketch::spec("AB", 1, None)],
        )
    }

    /// One row of each group, the second row's right dummy on `right_rail`
    fn two_groups(right_rail: &str) -> Traced {
        let mut sketch = Sketch::new("t");
        sketch.row(
            0,
            0,
            &["VSS", "GA", "GB", "VSS"],
            &["S", "S", "D", "S", "S"],
        );
        sketch.row(
            0,
            2000,
            &["VDD", "GA2", "GB2", right_rail],
            &["S2", "S2", "D2", "S2", "S2"],
        );
        trace(sketch.layout).unwrap()
    }

    #[test]
    fn each_row_is_judged_on_its_own_group_in_either_order() {
        let first = sketch::spec("AB", 1, None);
        let second = sketch::second_group(sketch::spec("AB", 1, None), "2", "VDD");
        for groups in [
            [first.clone(), second.clone()],
            [second.clone(), first.clone()],
        ] {
            assert_eq!(check_groups(&two_groups("VDD"), &groups), (2, Vec::new()));
            let (_, problems) = check_groups(&two_groups("VSS"), &groups);
            assert_eq!(
                problems,
                [
                    "row 2 (y 2 to 2.5 um) right end is not a dummy: the finger at x 1.9 um has its gate on VSS"
                ]
            );
        }
    }

    #[test]
    fn dummies_on_the_rail_or_the_shared_net_pass() {
        let found = rows(&[
            (&["VSS", "GA", "GB", "VSS"], &["VSS", "D", "S", "D", "VSS"]),
            (&["VSS", "GB", "GA", "VSS"], &["D", "D", "S", "D", "D"]),
            (&["VSS", "VSS"], &["VSS", "VSS", "VSS"]),
        ]);
        assert_eq!(found, (2, Vec::new()));
    }

    #[test]
    fn dummy_region_on_another_net_fails() {
        let (_, problems) = rows(&[
            (&["VSS", "GA", "GB", "VSS"], &["VSS", "D", "S", "D", "VSS"]),
            (&["VSS", "GB", "GA", "VSS"], &["D", "D", "S", "D", "S"]),
        ]);
        assert_eq!(
            problems,
            [
                "row 2 (y 2 to 2.5 um) right end dummy at x 1.9 um has a region on S, \
              neither VSS nor the net it shares with its neighbour"
            ]
        );
    }

    #[test]
    fn member_at_either_end_fails() {
        let (_, problems) = rows(&[(&["GA", "GB", "VSS"], &["S", "D", "S", "VSS"])]);
        assert_eq!(problems.len(), 1);
        assert!(problems[0].starts_with("row 1 (y 0 to 0.5 um) left end is not a dummy"));
        let (_, problems) = rows(&[(&["VSS", "GB", "GA"], &["VSS", "D", "S", ""])]);
        assert_eq!(
            problems,
            [
                "row 1 (y 0 to 0.5 um) right end is not a dummy: the finger at x 1.4 um has its gate on GA"
            ]
        );
    }

    #[test]
    fn unlabelled_end_gate_fails() {
        let (_, problems) = rows(&[(&["", "GA", "VSS"], &["S", "S", "D", "VSS"])]);
        assert_eq!(
            problems,
            [
                "row 1 (y 0 to 0.5 um) left end is not a dummy: the finger at x 0.4 um has its gate on an unlabelled net"
            ]
        );
    }

    #[test]
    fn cell_without_member_fingers_fails() {
        let (checked, problems) = rows(&[(&["VSS"], &["VSS", "VSS"])]);
        assert_eq!(checked, 0);
        assert_eq!(problems, ["no row holds a member finger"]);
    }
}
