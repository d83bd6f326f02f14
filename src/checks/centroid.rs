// Centroid of every member from the fingers traced in the layout

use std::cmp::Ordering;

use super::trace::{Finger, Traced};
use crate::primitive::{Member, PairSpec};

/// Distance between two centroids, kept as an exact squared fraction of nm2
#[derive(Debug, Clone, Copy)]
pub struct Distance {
    squared: u128,
    denominator: u128,
}

impl Distance {
    pub const ZERO: Distance = Distance {
        squared: 0,
        denominator: 1,
    };

    pub fn is_zero(&self) -> bool {
        self.squared == 0
    }

    pub fn nm(&self) -> f64 {
        (self.squared as f64 / self.denominator as f64).sqrt()
    }

    pub fn text(&self) -> String {
        if self.is_zero() {
            return "0".to_string();
        }
        let text = format!("{:.3}", self.nm());
        let text = text.trim_end_matches('0').trim_end_matches('.');
        if text == "0" {
            "less than 0.001".to_string()
        } else {
            text.to_string()
        }
    }
}

impl Ord for Distance {
    fn cmp(&self, other: &Self) -> Ordering {
        let left = self.squared.checked_mul(other.denominator);
        let right = other.squared.checked_mul(self.denominator);
        match (left, right) {
            (Some(left), Some(right)) => left.cmp(&right),
            _ => self.nm().total_cmp(&other.nm()),
        }
    }
}

impl PartialOrd for Distance {
    fn partial_cmp(&self, other: &Self) -> Option<Ordering> {
        Some(self.cmp(other))
    }
}

impl PartialEq for Distance {
    fn eq(&self, other: &Self) -> bool {
        self.cmp(other) == Ordering::Equal
    }
}

impl Eq for Distance {}

/// Finger count and doubled coordinate sums of one member
#[derive(Debug, Clone, Copy, Default)]
struct Tally {
    count: i64,
    x: i64,
    y: i64,
}

fn between(a: &Tally, b: &Tally) -> Distance {
    let dx = i128::from(a.x) * i128::from(b.count) - i128::from(b.x) * i128::from(a.count);
    let dy = i128::from(a.y) * i128::from(b.count) - i128::from(b.y) * i128::from(a.count);
    let scale = 2 * u128::from(a.count.unsigned_abs()) * u128::from(b.count.unsigned_abs());
    Distance {
        squared: dx.unsigned_abs().pow(2) + dy.unsigned_abs().pow(2),
        denominator: scale * scale,
    }
}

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
                let tally = &mut tallies[*k];
                tally.count += 1;
                tally.x += x;
                tally.y += y;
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

    let mut figure = Figure {
        distance: Distance::ZERO,
        between: None,
    };
    for a in 0..tallies.len() {
        for b in a + 1..tallies.len() {
            let distance = between(&tallies[a], &tallies[b]);
            if figure.between.is_none() || distance > figure.distance {
                figure = Figure {
                    distance,
                    between: Some((spec.members[a].name.clone(), spec.members[b].name.clone())),
                };
            }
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

    fn tally(count: i64, x: i64, y: i64) -> Tally {
        Tally { count, x, y }
    }

    #[test]
    fn equal_centroids_are_exactly_zero() {
        // A at 0 and 30, B at 10 and 20, doubled
        let a = tally(2, 60, 0);
        let b = tally(2, 60, 0);
        assert!(between(&a, &b).is_zero());
    }

    #[test]
    fn one_grid_step_is_five_nanometres() {
        let a = tally(2, 60, 0);
        let b = tally(2, 80, 0);
        let distance = between(&a, &b);
        assert!(!distance.is_zero());
        assert_eq!(distance.text(), "5");
    }

    #[test]
    fn unequal_counts_stay_exact() {
        // centres at 0 and 1 nm against one at 0.5 nm
        let a = tally(2, 2, 0);
        let b = tally(1, 1, 0);
        assert!(between(&a, &b).is_zero());
        let c = tally(3, 2, 0);
        assert_eq!(between(&c, &b).text(), "0.167");
    }

    #[test]
    fn larger_distance_wins_in_both_orders() {
        let five = between(&tally(1, 0, 0), &tally(1, 10, 0));
        let ten = between(&tally(1, 0, 0), &tally(1, 0, 20));
        assert!(ten > five);
        assert!(five < ten);
        assert_eq!(five.max(ten).text(), "10");
        assert_eq!(ten.max(five).text(), "10");
    }

    #[test]
    fn tiny_distance_is_not_printed_as_zero() {
        let distance = between(&tally(2000, 0, 0), &tally(2000, 1, 0));
        assert!(!distance.is_zero());
        assert_eq!(distance.text(), "less than 0.001");
    }
}
