// Compressed grid over the edges of a set of rectangles

use crate::geometry::Rect;

/// Cells between consecutive distinct x and y edges, numbered row by row
#[derive(Debug, Clone)]
pub struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
}

impl Grid {
    /// Edges of every rectangle, and with a margin a frame of empty cells around them all
    pub fn new<'a>(rects: impl IntoIterator<Item = &'a Rect>, margin: i64) -> Grid {
        let mut xs = Vec::new();
        let mut ys = Vec::new();
        for rect in rects {
            xs.extend([rect.left, rect.right]);
            ys.extend([rect.bottom, rect.top]);
        }
        if margin > 0 && !xs.is_empty() {
            let (left, right) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
            let (bottom, top) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
            xs.extend([left - margin, right + margin]);
            ys.extend([bottom - margin, top + margin]);
        }
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        Grid { xs, ys }
    }

    pub fn columns(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    pub fn rows(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    pub fn len(&self) -> usize {
        self.columns() * self.rows()
    }

    pub fn index(&self, column: usize, row: usize) -> usize {
        row * self.columns() + column
    }

    pub fn column_row(&self, index: usize) -> (usize, usize) {
        (index % self.columns(), index / self.columns())
    }

    pub fn cell(&self, index: usize) -> Rect {
        let (column, row) = self.column_row(index);
        Rect::new(
            self.xs[column],
            self.ys[row],
            self.xs[column + 1],
            self.ys[row + 1],
        )
    }

    fn range(edges: &[i64], low: i64, high: i64) -> std::ops::Range<usize> {
        let cells = edges.len().saturating_sub(1);
        let first = edges.partition_point(|&e| e <= low).saturating_sub(1);
        let end = edges.partition_point(|&e| e < high).min(cells);
        first..end.max(first)
    }

    /// Cells that overlap `rect` with a positive area
    pub fn span(&self, rect: &Rect) -> Vec<usize> {
        let columns = Grid::range(&self.xs, rect.left, rect.right);
        let rows = Grid::range(&self.ys, rect.bottom, rect.top);
        let mut cells = Vec::new();
        for row in rows {
            for column in columns.clone() {
                let index = self.index(column, row);
                if self.cell(index).overlaps(rect) {
                    cells.push(index);
                }
            }
        }
        cells
    }

    pub fn mark<'a>(&self, rects: impl IntoIterator<Item = &'a Rect>) -> Vec<bool> {
        let mut filled = vec![false; self.len()];
        for rect in rects {
            for index in self.span(rect) {
                filled[index] = true;
            }
        }
        filled
    }

    pub fn neighbours(&self, index: usize, diagonal: bool) -> Vec<usize> {
        let (column, row) = self.column_row(index);
        let (column, row) = (column as i64, row as i64);
        let mut steps = vec![(-1, 0), (1, 0), (0, -1), (0, 1)];
        if diagonal {
            steps.extend([(-1, -1), (-1, 1), (1, -1), (1, 1)]);
        }
        steps
            .into_iter()
            .map(|(dx, dy)| (column + dx, row + dy))
            .filter(|&(c, r)| {
                c >= 0 && r >= 0 && (c as usize) < self.columns() && (r as usize) < self.rows()
            })
            .map(|(c, r)| self.index(c as usize, r as usize))
            .collect()
    }

    /// Edge-connected groups of the member cells, numbered from 0
    pub fn components(&self, member: &[bool]) -> (Vec<Option<usize>>, usize) {
        let mut label = vec![None; self.len()];
        let mut count = 0;
        for start in 0..self.len() {
            if !member[start] || label[start].is_some() {
                continue;
            }
            label[start] = Some(count);
            let mut stack = vec![start];
            while let Some(index) = stack.pop() {
                for next in self.neighbours(index, false) {
                    if member[next] && label[next].is_none() {
                        label[next] = Some(count);
                        stack.push(next);
                    }
                }
            }
            count += 1;
        }
        (label, count)
    }

    /// Cells reached from the border without crossing a wall cell. The fill also steps
    /// diagonally, because walls that meet only at a corner are not connected.
    pub fn reach_from_border(&self, wall: &[bool]) -> Vec<bool> {
        let mut reached = vec![false; self.len()];
        let mut stack = Vec::new();
        for index in 0..self.len() {
            let (column, row) = self.column_row(index);
            let border =
                column == 0 || row == 0 || column + 1 == self.columns() || row + 1 == self.rows();
            if border && !wall[index] {
                reached[index] = true;
                stack.push(index);
            }
        }
        while let Some(index) = stack.pop() {
            for next in self.neighbours(index, true) {
                if !wall[next] && !reached[next] {
                    reached[next] = true;
                    stack.push(next);
                }
            }
        }
        reached
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn span_covers_overlapping_cells_only() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(10, 0, 20, 10);
        let grid = Grid::new([&a, &b], 0);
        assert_eq!(grid.len(), 2);
        assert_eq!(grid.span(&a), vec![0]);
        assert_eq!(grid.span(&Rect::new(5, 2, 15, 8)), vec![0, 1]);
        assert!(grid.span(&Rect::new(30, 0, 40, 10)).is_empty());
    }

    fn ring(top_left: i64) -> Vec<Rect> {
        vec![
            Rect::new(0, 0, 40, 10),
            Rect::new(top_left, 30, 40, 40),
            Rect::new(0, 10, 10, 30),
            Rect::new(30, 10, 40, 30),
        ]
    }

    fn centre_reached(walls: &[Rect]) -> bool {
        let grid = Grid::new(walls.iter(), 5);
        let reached = grid.reach_from_border(&grid.mark(walls.iter()));
        grid.span(&Rect::new(15, 15, 25, 25))
            .iter()
            .any(|&i| reached[i])
    }

    #[test]
    fn closed_ring_holds() {
        assert!(!centre_reached(&ring(0)));
    }

    #[test]
    fn corner_contact_leaks() {
        // the top side meets the left side only at (10, 30)
        assert!(centre_reached(&ring(10)));
    }

    #[test]
    fn one_step_gap_leaks() {
        let mut walls = ring(0);
        walls[3] = Rect::new(30, 10, 40, 20);
        walls.push(Rect::new(30, 25, 40, 30));
        assert!(centre_reached(&walls));
        walls[4] = Rect::new(30, 20, 40, 30);
        assert!(!centre_reached(&walls));
    }
}
