// Integer nanometre geometry on the 5 nm manufacturing grid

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
}
