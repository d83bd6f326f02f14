// Integer nanometre geometry on the 5 nm manufacturing grid

use std::cmp::Ordering;

pub const GRID: i64 = 5;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub left: i64,
    pub bottom: i64,
    pub right: i64,
    pub top: i64,
}

impl Rect {
    /// Panics on an empty or inverted box, which is always a drawing bug
    pub fn new(left: i64, bottom: i64, right: i64, top: i64) -> Rect {
        assert!(
            left < right && bottom < top,
            "empty rectangle ({left}, {bottom}, {right}, {top})"
        );
        Rect {
            left,
            bottom,
            right,
            top,
        }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(
            x - width / 2,
            y - height / 2,
            x + width - width / 2,
            y + height - height / 2,
        )
    }

    pub fn width(&self) -> i64 {
        self.right - self.left
    }

    pub fn height(&self) -> i64 {
        self.top - self.bottom
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn centre(&self) -> Point {
        Point {
            x: (self.left + self.right) / 2,
            y: (self.bottom + self.top) / 2,
        }
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(
            self.left - by,
            self.bottom - by,
            self.right + by,
            self.top + by,
        )
    }

    pub fn grow_xy(&self, x: i64, y: i64) -> Rect {
        Rect::new(self.left - x, self.bottom - y, self.right + x, self.top + y)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.left.min(other.left),
            self.bottom.min(other.bottom),
            self.right.max(other.right),
            self.top.max(other.top),
        )
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(
            self.left + dx,
            self.bottom + dy,
            self.right + dx,
            self.top + dy,
        )
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.left < other.right
            && other.left < self.right
            && self.bottom < other.top
            && other.bottom < self.top
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.left <= other.left
            && self.bottom <= other.bottom
            && self.right >= other.right
            && self.top >= other.top
    }

    /// The four sides of a ring of `width` around this box, in the order bottom, top, left, right;
    /// bottom and top span the corners
    pub fn frame(&self, width: i64) -> [Rect; 4] {
        let outer = self.grow(width);
        [
            Rect::new(outer.left, outer.bottom, outer.right, self.bottom),
            Rect::new(outer.left, self.top, outer.right, outer.top),
            Rect::new(outer.left, self.bottom, self.left, self.top),
            Rect::new(self.right, self.bottom, outer.right, self.top),
        ]
    }

    pub fn on_grid(&self) -> bool {
        [self.left, self.bottom, self.right, self.top]
            .iter()
            .all(|v| v % GRID == 0)
    }

    /// Smallest box around all, or None for none
    pub fn bound<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
        rects.into_iter().fold(None, |acc: Option<Rect>, r| {
            Some(acc.map_or(*r, |a| a.union(r)))
        })
    }
}

/// Round to the grid, half away from zero
pub fn snap(value: i64) -> i64 {
    let half = GRID / 2;
    if value >= 0 {
        (value + half) / GRID * GRID
    } else {
        -((-value + half) / GRID * GRID)
    }
}

/// Round a length in micrometres to whole nanometres
pub fn from_um(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

pub fn to_um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let magnitude = nm.abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        format!(
            "{sign}{whole}.{}",
            format!("{fraction:03}").trim_end_matches('0')
        )
    }
}

// Centroids of gate groups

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
pub struct Tally {
    pub count: i64,
    pub x: i64,
    pub y: i64,
}

impl Tally {
    /// Adds one finger by the doubled coordinates of its centre
    pub fn add(&mut self, doubled_x: i64, doubled_y: i64) {
        self.count += 1;
        self.x += doubled_x;
        self.y += doubled_y;
    }
}

pub fn between(a: &Tally, b: &Tally) -> Distance {
    let dx = i128::from(a.x) * i128::from(b.count) - i128::from(b.x) * i128::from(a.count);
    let dy = i128::from(a.y) * i128::from(b.count) - i128::from(b.y) * i128::from(a.count);
    let scale = 2 * u128::from(a.count.unsigned_abs()) * u128::from(b.count.unsigned_abs());
    Distance {
        squared: dx.unsigned_abs().pow(2) + dy.unsigned_abs().pow(2),
        denominator: scale * scale,
    }
}

/// The two tallies furthest apart, by index, first pair first among equals; none for fewer than two
pub fn widest(tallies: &[Tally]) -> Option<(Distance, usize, usize)> {
    let mut found: Option<(Distance, usize, usize)> = None;
    for a in 0..tallies.len() {
        for b in a + 1..tallies.len() {
            let distance = between(&tallies[a], &tallies[b]);
            if found.is_none_or(|(largest, _, _)| distance > largest) {
                found = Some((distance, a, b));
            }
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn snap_rounds_to_grid() {
        assert_eq!(snap(7), 5);
        assert_eq!(snap(8), 10);
        assert_eq!(snap(-8), -10);
        assert_eq!(snap(-7), -5);
    }

    #[test]
    fn micrometre_text() {
        assert_eq!(to_um(2000), "2");
        assert_eq!(to_um(350), "0.35");
        assert_eq!(to_um(-1205), "-1.205");
        assert_eq!(from_um(0.35), 350);
    }

    #[test]
    fn centred_box_keeps_odd_widths() {
        let r = Rect::centred(0, 0, 175, 170);
        assert_eq!(r.width(), 175);
        assert_eq!(r.height(), 170);
    }

    #[test]
    #[should_panic]
    fn empty_box_panics() {
        Rect::new(0, 0, 0, 10);
    }

    #[test]
    fn bound_of_two() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(-5, 5, 5, 20);
        assert_eq!(Rect::bound([&a, &b]), Some(Rect::new(-5, 0, 10, 20)));
        assert_eq!(Rect::bound([] as [&Rect; 0]), None);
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

    #[test]
    fn widest_pair_wins_in_both_orders() {
        // B is 5 nm from A, C 10 nm from A and 5 nm from B
        let a = tally(1, 0, 0);
        let b = tally(1, 10, 0);
        let c = tally(1, 20, 0);
        let (distance, first, second) = widest(&[a, b, c]).unwrap();
        assert_eq!((distance.text().as_str(), first, second), ("10", 0, 2));
        let (distance, first, second) = widest(&[c, b, a]).unwrap();
        assert_eq!((distance.text().as_str(), first, second), ("10", 0, 2));
        let (distance, first, second) = widest(&[b, a, c]).unwrap();
        assert_eq!((distance.text().as_str(), first, second), ("10", 1, 2));
    }

    #[test]
    fn one_tally_has_no_pair() {
        assert!(widest(&[tally(1, 0, 0)]).is_none());
        assert!(widest(&[]).is_none());
    }
}
