// Centroid of every member from the fingers traced in the layout

use super::trace::{Finger, Traced};
use crate::geometry::{Distance, Tally, widest};
use crate::primitive::{Member, PairSpec};

fn matches(member: &Member, finger: &Finger) -> bool {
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

/// The cell's largest centroid distance, none when a member has no finger, and the problems found
pub fn check(spec: &PairSpec, traced: &Traced, rails: &[&str]) -> (Option<Figure>, Vec<String>) {
    let mut problems = Vec::new();
    let mut tallies = vec![Tally::default(); spec.members.len()];
    for finger in &traced.fingers {
        if rails.contains(&finger.gate_net.as_deref().unwrap_or("")) {
            continue;
        }
        let found: Vec<usize> = (0..spec.members.len())
            .filter(|&k| matches(&spec.members[k], finger))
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
                    .map(|&k| spec.members[k].name.as_str())
                    .collect::<Vec<_>>()
                    .join(", ")
            )),
        }
    }

    let per_unit = i64::from(spec.mos.fingers);
    let mut measured = true;
    for (member, tally) in spec.members.iter().zip(&tallies) {
        let expected = member.units as i64 * per_unit;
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

    let figure = match widest(&tallies) {
        Some((distance, a, b)) => Figure {
            distance,
            between: Some((spec.members[a].name.clone(), spec.members[b].name.clone())),
        },
        None => Figure {
            distance: Distance::ZERO,
            between: None,
        },
    };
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
        check(&sketch::spec(pattern, units, None), &traced, &["VSS"])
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
}
