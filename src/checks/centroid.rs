// Centroid of every member from the fingers traced in the layout

use super::trace::{Finger, Traced};
use crate::geometry::{Distance, Tally, widest};
use crate::primitive::{Member, PairSpec};

pub(super) fn matches(member: &Member, finger: &Finger) -> bool {
    let nets = [
        finger.sides[0].net.as_deref(),
        finger.sides[1].net.as_deref(),
    ];
    let (drain, source) = (Some(member.drain.as_str()), Some(member.source.as_str()));
    finger.gate_net.as_deref() == Some(member.gate.as_str())
        && (nets == [drain, source] || nets == [source, drain])
}

pub fn net_text(net: &Option<String>) -> &str {
    net.as_deref().unwrap_or("an unlabelled net")
}

#[derive(Debug, Clone)]
pub struct Figure {
    pub distance: Distance,
    /// the two members furthest apart, none for a single member
    pub between: Option<(String, String)>,
}

/// The largest centroid distance within any group, none when a member has no finger, and the
/// problems found. Each finger must match exactly one member of all the groups.
pub fn check(
    groups: &[PairSpec],
    traced: &Traced,
    rails: &[&str],
) -> (Option<Figure>, Vec<String>) {
    let mut problems = Vec::new();
    let members: Vec<(usize, &Member)> = groups
        .iter()
        .enumerate()
        .flat_map(|(g, spec)| spec.members.iter().map(move |m| (g, m)))
        .collect();
    let mut tallies = vec![Tally::default(); members.len()];
    for finger in &traced.fingers {
        if rails.contains(&finger.gate_net.as_deref().unwrap_or("")) {
            continue;
        }
        let found: Vec<usize> = (0..members.len())
            .filter(|&k| matches(members[k].1, finger))
            .collect();
        match found.as_slice() {
            [k] => {
                let (x, y) = finger.doubled_centre();
                tallies[*k].add(x, y);
            }
            [] => problems.push(format!(
                "finger at {} matches no member (gate on {}, regions on {} and {})",
                finger.place(),
                net_text(&finger.gate_net),
                net_text(&finger.sides[0].net),
                net_text(&finger.sides[1].net)
            )),
            several => problems.push(format!(
                "finger at {} matches {} members: {}",
                finger.place(),
                several.len(),
                several
                    .iter()
                    .map(|&k| members[k].1.name.as_str())
                    .collect::<Vec<_>>()
                    .join(", ")
            )),
        }
    }

    let mut measured = true;
    for ((g, member), tally) in members.iter().zip(&tallies) {
        let expected = member.units as i64 * i64::from(groups[*g].mos.fingers);
        if tally.count == 0 {
            problems.push(format!("member {} has no finger", member.name));
            measured = false;
        } else if tally.count != expected {
            problems.push(format!(
                "member {} has {} fingers, and the description gives {expected}",
                member.name, tally.count
            ));
        }
    }
    if !measured {
        return (None, problems);
    }

    let mut figure = Figure {
        distance: Distance::ZERO,
        between: None,
    };
    for g in 0..groups.len() {
        let indices: Vec<usize> = (0..members.len()).filter(|&k| members[k].0 == g).collect();
        let group: Vec<Tally> = indices.iter().map(|&k| tallies[k].clone()).collect();
        if let Some((distance, a, b)) = widest(&group)
            && (figure.between.is_none() || distance > figure.distance)
        {
            figure = Figure {
                distance,
                between: Some((
                    members[indices[a]].1.name.clone(),
                    members[indices[b]].1.name.clone(),
                )),
            };
        }
    }
    (Some(figure), problems)
}

#[cfg(test)]
mod tests {
    use super::super::sketch::{self, Sketch};
    use super::super::trace::trace;
    use super::*;

    const FIRST: [&str; 6] = ["VSS", "GA", "GB", "GB", "GA", "VSS"];
    const SECOND: [&str; 6] = ["VSS", "GB", "GA", "GA", "GB", "VSS"];
    const REGIONS: [&str; 7] = ["S", "S", "D", "S", "D", "S", "S"];

    fn measured(rows: &[[&str; 6]], pattern: &str, units: usize) -> (Option<Figure>, Vec<String>) {
        let mut sketch = Sketch::new("t");
        for (k, gates) in rows.iter().enumerate() {
            sketch.row(0, 2000 * k as i64, gates, &REGIONS);
        }
        let traced = trace(sketch.layout).unwrap();
        check(&[sketch::spec(pattern, units, None)], &traced, &["VSS"])
    }

    #[test]
    fn two_row_array_is_centred() {
        let (figure, problems) = measured(&[FIRST, SECOND], "ABBA/BAAB", 4);
        assert!(problems.is_empty(), "{problems:?}");
        assert!(figure.unwrap().distance.is_zero());
    }

    #[test]
    fn rows_repeated_in_one_order_are_centred_too() {
        let (figure, problems) = measured(&[FIRST, FIRST], "ABBA/ABBA", 4);
        assert!(problems.is_empty(), "{problems:?}");
        assert!(figure.unwrap().distance.is_zero());
    }

    #[test]
    fn missing_finger_is_counted() {
        let (figure, problems) = measured(&[FIRST], "ABBA/BAAB", 4);
        assert!(figure.is_some());
        assert_eq!(
            problems,
            [
                "member MA has 2 fingers, and the description gives 4",
                "member MB has 2 fingers, and the description gives 4"
            ]
        );
    }

    #[test]
    fn member_without_fingers_is_not_measured() {
        let gates = ["VSS", "GA", "GA", "GA", "GA", "VSS"];
        let (figure, problems) = measured(&[gates], "ABBA", 2);
        assert!(figure.is_none());
        assert!(problems.contains(&"member MB has no finger".to_string()));
    }

    #[test]
    fn finger_on_unknown_nets_matches_nothing() {
        let gates = ["VSS", "GA", "GB", "GC", "GA", "VSS"];
        let (_, problems) = measured(&[gates], "ABBA", 2);
        assert_eq!(
            problems[0],
            "finger at x 1.9, y 0.25 um matches no member (gate on GC, regions on S and D)"
        );
    }

    /// Group 1 is centred, group 2 (gates GA2 and GB2) is drawn ABAB, one pitch apart
    fn two_groups(centred_first: bool) -> (Option<Figure>, Vec<String>) {
        let mut sketch = Sketch::new("t");
        let centred = ["VSS", "GA", "GB", "GB", "GA", "VSS"];
        let apart = ["VSS2", "GA2", "GB2", "GA2", "GB2", "VSS2"];
        let regions2 = ["S2", "S2", "D2", "S2", "D2", "S2", "S2"];
        let (first, second) = if centred_first { (0, 2000) } else { (2000, 0) };
        sketch.row(0, first, &centred, &REGIONS);
        sketch.row(0, second, &apart, &regions2);
        let traced = trace(sketch.layout).unwrap();
        let groups = [
            sketch::spec("ABBA", 2, None),
            sketch::second_group(sketch::spec("ABBA", 2, None), "2", "VSS2"),
        ];
        check(&groups, &traced, &["VSS", "VSS2"])
    }

    #[test]
    fn largest_distance_of_any_group_in_either_order() {
        for centred_first in [true, false] {
            let (figure, problems) = two_groups(centred_first);
            assert!(problems.is_empty(), "{problems:?}");
            let figure = figure.unwrap();
            assert_eq!(figure.distance.text(), "500");
            assert_eq!(figure.between, Some(("MA2".into(), "MB2".into())));
        }
    }

    #[test]
    fn groups_are_not_centred_on_each_other() {
        let mut sketch = Sketch::new("t");
        let regions2 = ["S2", "S2", "D2", "S2", "D2", "S2", "S2"];
        sketch.row(0, 0, &FIRST, &REGIONS);
        sketch.row(
            3000,
            2000,
            &["VSS2", "GA2", "GB2", "GB2", "GA2", "VSS2"],
            &regions2,
        );
        let traced = trace(sketch.layout).unwrap();
        let groups = [
            sketch::spec("ABBA", 2, None),
            sketch::second_group(sketch::spec("ABBA", 2, None), "2", "VSS2"),
        ];
        let (figure, problems) = check(&groups, &traced, &["VSS", "VSS2"]);
        assert!(problems.is_empty(), "{problems:?}");
        assert!(figure.unwrap().distance.is_zero());
    }
}
