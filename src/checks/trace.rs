// Conductors, their nets and the transistor fingers of a flat layout

use std::collections::HashMap;

use super::gds::{Layout, Mask};
use super::grid::Grid;
use crate::geometry::{Rect, to_um};

/// Layers whose touching shapes form one conductor
const CONDUCTORS: [Mask; 5] = [Mask::Tap, Mask::Poly, Mask::Li, Mask::Met1, Mask::Met2];

/// Contacts and the layers each one joins
const CONTACTS: [(Mask, &[Mask]); 3] = [
    (Mask::Licon, &[Mask::Tap, Mask::Poly, Mask::Li]),
    (Mask::Mcon, &[Mask::Li, Mask::Met1]),
    (Mask::Via1, &[Mask::Met1, Mask::Met2]),
];

/// A source or drain region beside a gate
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Side {
    pub conductor: usize,
    pub net: Option<String>,
    /// the region also borders another gate
    pub shared: bool,
}

/// One gate, poly over diffusion, with the region on each side (left before right, or below
/// before above)
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Finger {
    pub gate: Rect,
    pub gate_conductor: usize,
    pub gate_net: Option<String>,
    pub sides: [Side; 2],
}

impl Finger {
    /// Twice the centre of the gate, so that sums stay whole
    pub fn doubled_centre(&self) -> (i64, i64) {
        (
            self.gate.left + self.gate.right,
            self.gate.bottom + self.gate.top,
        )
    }

    pub fn place(&self) -> String {
        let (x, y) = self.doubled_centre();
        format!("x {}, y {} um", half_um(x), half_um(y))
    }
}

/// A doubled nanometre coordinate in micrometres
pub fn half_um(doubled: i64) -> String {
    if doubled % 2 == 0 {
        return to_um(doubled / 2);
    }
    // an odd value ends in half a nanometre, 0.0005 um
    let sign = if doubled < 0 { "-" } else { "" };
    let tenths = doubled.abs() * 5;
    format!("{sign}{}.{:04}", tenths / 10_000, tenths % 10_000)
}

#[derive(Debug)]
struct Union {
    parent: Vec<usize>,
}

impl Union {
    fn new(count: usize) -> Union {
        Union {
            parent: (0..count).collect(),
        }
    }

    fn find(&mut self, mut node: usize) -> usize {
        while self.parent[node] != node {
            self.parent[node] = self.parent[self.parent[node]];
            node = self.parent[node];
        }
        node
    }

    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a.max(b)] = a.min(b);
        }
    }
}

/// Closed rectangles that share more than a corner point
fn touching(a: &Rect, b: &Rect) -> bool {
    let along_x = a.right.min(b.right) - a.left.max(b.left);
    let along_y = a.top.min(b.top) - a.bottom.max(b.bottom);
    along_x >= 0 && along_y >= 0 && (along_x > 0 || along_y > 0)
}

fn contains(rect: &Rect, x: i64, y: i64) -> bool {
    rect.left <= x && x <= rect.right && rect.bottom <= y && y <= rect.top
}

#[derive(Debug, Clone)]
pub struct Traced {
    pub layout: Layout,
    pub fingers: Vec<Finger>,
    /// conductor of each shape of a conducting layer
    conductors: HashMap<Mask, Vec<usize>>,
    nets: HashMap<usize, String>,
}

impl Traced {
    pub fn conductor(&self, mask: Mask, index: usize) -> Option<usize> {
        self.conductors.get(&mask).map(|list| list[index])
    }

    pub fn net(&self, mask: Mask, index: usize) -> Option<&str> {
        self.conductor(mask, index)
            .and_then(|c| self.nets.get(&c))
            .map(String::as_str)
    }

    pub fn conductor_net(&self, conductor: usize) -> Option<&str> {
        self.nets.get(&conductor).map(String::as_str)
    }
}

/// Source and drain regions and gates of the diffusion
struct Diffusion {
    grid: Grid,
    region: Vec<Option<usize>>,
    regions: usize,
    gate: Vec<Option<usize>>,
    gates: usize,
}

fn diffusion(layout: &Layout) -> Diffusion {
    let diff = layout.on(Mask::Diff);
    let poly = layout.on(Mask::Poly);
    let grid = Grid::new(diff.iter().chain(poly.iter()), 0);
    let in_diff = grid.mark(diff.iter());
    let in_poly = grid.mark(poly.iter());
    let gate_cells: Vec<bool> = (0..grid.len()).map(|k| in_diff[k] && in_poly[k]).collect();
    let region_cells: Vec<bool> = (0..grid.len()).map(|k| in_diff[k] && !in_poly[k]).collect();
    let (gate, gates) = grid.components(&gate_cells);
    let (region, regions) = grid.components(&region_cells);
    Diffusion {
        grid,
        region,
        regions,
        gate,
        gates,
    }
}

/// The rectangle that grid cells fill and its place in words, or an error naming `what` when
/// they fill none
pub fn rectangle(grid: &Grid, cells: &[usize], what: &str) -> Result<(Rect, String), String> {
    let rects: Vec<Rect> = cells.iter().map(|&c| grid.cell(c)).collect();
    let bound = Rect::bound(rects.iter()).expect("cells given");
    let area: i64 = rects.iter().map(Rect::area).sum();
    let place = format!(
        "x {} to {}, y {} to {} um",
        to_um(bound.left),
        to_um(bound.right),
        to_um(bound.bottom),
        to_um(bound.top)
    );
    if area != bound.area() {
        return Err(format!("{what} at {place} is not a rectangle"));
    }
    Ok((bound, place))
}

pub fn trace(layout: Layout) -> Result<Traced, String> {
    let found = diffusion(&layout);

    // one node per conducting shape, then one per source or drain region
    let mut first = HashMap::new();
    let mut count = 0;
    for mask in CONDUCTORS {
        first.insert(mask, count);
        count += layout.on(mask).len();
    }
    let first_region = count;
    let mut union = Union::new(count + found.regions);

    for mask in CONDUCTORS {
        let shapes = layout.on(mask);
        for a in 0..shapes.len() {
            for b in a + 1..shapes.len() {
                if touching(&shapes[a], &shapes[b]) {
                    union.join(first[&mask] + a, first[&mask] + b);
                }
            }
        }
    }

    // contacts join what they overlap
    for (contact, joined) in CONTACTS {
        for cut in layout.on(contact) {
            let mut nodes = Vec::new();
            for &mask in joined {
                for (k, shape) in layout.on(mask).iter().enumerate() {
                    if shape.overlaps(cut) {
                        nodes.push(first[&mask] + k);
                    }
                }
            }
            if contact == Mask::Licon {
                for cell in found.grid.span(cut) {
                    if let Some(region) = found.region[cell] {
                        nodes.push(first_region + region);
                    }
                }
            }
            for pair in nodes.windows(2) {
                union.join(pair[0], pair[1]);
            }
        }
    }

    // labels name the conductor under their point
    let mut nets: HashMap<usize, (String, String)> = HashMap::new();
    for label in &layout.labels {
        let (x, y) = (label.at.x, label.at.y);
        let place = format!("({}, {}) um", to_um(x), to_um(y));
        let shape = layout
            .on(label.mask)
            .iter()
            .position(|r| contains(r, x, y))
            .ok_or_else(|| {
                format!(
                    "label {} at {place} lies on no {} shape",
                    label.text,
                    label.mask.name()
                )
            })?;
        let root = union.find(first[&label.mask] + shape);
        match nets.get(&root) {
            Some((net, at)) if *net != label.text => {
                return Err(format!(
                    "short: labels {net} at {at} and {} at {place} are on one conductor",
                    label.text
                ));
            }
            Some(_) => {}
            None => {
                nets.insert(root, (label.text.clone(), place));
            }
        }
    }
    let nets: HashMap<usize, String> = nets.into_iter().map(|(k, (net, _))| (k, net)).collect();

    // gates and the regions beside them
    let grid = &found.grid;
    let mut gate_cells: Vec<Vec<usize>> = vec![Vec::new(); found.gates];
    for (cell, gate) in found.gate.iter().enumerate() {
        if let Some(gate) = gate {
            gate_cells[*gate].push(cell);
        }
    }
    let mut borders: Vec<Vec<(usize, (i64, i64))>> = vec![Vec::new(); found.gates];
    let mut gates_beside = vec![0usize; found.regions];
    for (gate, cells) in gate_cells.iter().enumerate() {
        let mut beside: Vec<(usize, (i64, i64))> = Vec::new();
        for &cell in cells {
            for next in grid.neighbours(cell, false) {
                if let Some(region) = found.region[next] {
                    let at = grid.cell(next);
                    match beside.iter_mut().find(|(r, _)| *r == region) {
                        Some((_, least)) => *least = (*least).min((at.left, at.bottom)),
                        None => beside.push((region, (at.left, at.bottom))),
                    }
                }
            }
        }
        for (region, _) in &beside {
            gates_beside[*region] += 1;
        }
        borders[gate] = beside;
    }

    let poly = layout.on(Mask::Poly);
    let mut fingers = Vec::new();
    for (gate, cells) in gate_cells.iter().enumerate() {
        let (bound, place) = rectangle(grid, cells, "gate")?;
        let mut beside = borders[gate].clone();
        if beside.len() != 2 {
            return Err(format!(
                "gate at {place} borders {} source or drain regions, not 2",
                beside.len()
            ));
        }
        beside.sort_by_key(|&(_, at)| at);
        let side = |(region, _): (usize, (i64, i64)), union: &mut Union| {
            let conductor = union.find(first_region + region);
            Side {
                conductor,
                net: nets.get(&conductor).cloned(),
                shared: gates_beside[region] > 1,
            }
        };
        let shape = poly
            .iter()
            .position(|r| r.overlaps(&bound))
            .expect("a gate lies under poly");
        let gate_conductor = union.find(first[&Mask::Poly] + shape);
        fingers.push(Finger {
            gate: bound,
            gate_conductor,
            gate_net: nets.get(&gate_conductor).cloned(),
            sides: [side(beside[0], &mut union), side(beside[1], &mut union)],
        });
    }
    fingers.sort_by_key(|f| (f.gate.bottom, f.gate.left));

    let mut conductors = HashMap::new();
    for mask in CONDUCTORS {
        let list: Vec<usize> = (0..layout.on(mask).len())
            .map(|k| union.find(first[&mask] + k))
            .collect();
        conductors.insert(mask, list);
    }
    Ok(Traced {
        layout,
        fingers,
        conductors,
        nets,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Two fingers sharing a middle region, each region strapped up to met1 and labelled
    fn two_fingers() -> Layout {
        let mut layout = Layout::new("t");
        layout.add(Mask::Diff, Rect::new(0, 0, 1000, 500));
        for x in [300, 600] {
            layout.add(Mask::Poly, Rect::new(x, -100, x + 100, 600));
        }
        for (k, x) in [100, 450, 800].into_iter().enumerate() {
            let cut = Rect::new(x, 200, x + 100, 300);
            layout.add(Mask::Licon, cut);
            layout.add(Mask::Li, cut.grow(20));
            layout.add(Mask::Mcon, cut);
            layout.add(Mask::Met1, cut.grow(30));
            layout.label(["S", "D", "S"][k], Mask::Met1, x + 50, 250);
        }
        for (k, x) in [300, 600].into_iter().enumerate() {
            let cut = Rect::new(x, 500, x + 100, 600);
            layout.add(Mask::Licon, cut);
            layout.add(Mask::Li, cut);
            layout.label(["GA", "GB"][k], Mask::Li, x + 50, 550);
        }
        layout
    }

    #[test]
    fn fingers_take_their_nets_from_the_labels() {
        let traced = trace(two_fingers()).unwrap();
        assert_eq!(traced.fingers.len(), 2);
        let first = &traced.fingers[0];
        assert_eq!(first.gate, Rect::new(300, 0, 400, 500));
        assert_eq!(first.gate_net.as_deref(), Some("GA"));
        assert_eq!(first.sides[0].net.as_deref(), Some("S"));
        assert_eq!(first.sides[1].net.as_deref(), Some("D"));
        assert!(!first.sides[0].shared);
        assert!(first.sides[1].shared);
        assert_eq!(traced.fingers[1].gate_net.as_deref(), Some("GB"));
    }

    #[test]
    fn two_labels_on_one_conductor_are_a_short() {
        let mut layout = two_fingers();
        layout.add(Mask::Li, Rect::new(300, 550, 700, 600));
        let error = trace(layout).unwrap_err();
        assert!(error.starts_with("short: labels GA"), "{error}");
    }

    #[test]
    fn unlabelled_region_has_no_net() {
        let mut layout = two_fingers();
        layout.labels.retain(|l| l.text != "D");
        let traced = trace(layout).unwrap();
        assert_eq!(traced.fingers[0].sides[1].net, None);
    }

    #[test]
    fn shapes_meeting_at_a_corner_are_apart() {
        let a = Rect::new(0, 0, 10, 10);
        assert!(touching(&a, &Rect::new(10, 0, 20, 10)));
        assert!(!touching(&a, &Rect::new(10, 10, 20, 20)));
        assert!(!touching(&a, &Rect::new(15, 0, 20, 10)));
    }

    #[test]
    fn label_off_its_layer_fails() {
        let mut layout = two_fingers();
        layout.label("X", Mask::Met2, 0, 0);
        assert!(trace(layout).unwrap_err().contains("lies on no met2 shape"));
    }

    #[test]
    fn half_nanometres_in_micrometres() {
        assert_eq!(half_um(2000), "1");
        assert_eq!(half_um(2001), "1.0005");
        assert_eq!(half_um(-3), "-0.0015");
    }
}
