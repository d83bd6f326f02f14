// Deliberate test bugs: edits a copy of a built GDS so that a layout check must fail on it.
// Only the tests of inset-bridge check use it, on files in their own scratch folders.

use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint};
use inset_bridge::checks::gds::rectangle;
use inset_bridge::geometry::Rect;

pub const TAP: (i16, i16) = (65, 44);
pub const POLY: (i16, i16) = (66, 20);
pub const LICON: (i16, i16) = (66, 44);
pub const LI: (i16, i16) = (67, 20);
pub const MCON: (i16, i16) = (67, 44);
pub const MET1: (i16, i16) = (68, 20);
pub const VIA1: (i16, i16) = (68, 44);

pub struct Planted {
    library: GdsLibrary,
}

fn boundary(layer: (i16, i16), points: &[(i64, i64)]) -> GdsElement {
    let points: Vec<(i32, i32)> = points.iter().map(|&(x, y)| (x as i32, y as i32)).collect();
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&points),
        ..Default::default()
    })
}

fn rect_points(rect: &Rect) -> Vec<(i64, i64)> {
    vec![
        (rect.left, rect.bottom),
        (rect.right, rect.bottom),
        (rect.right, rect.top),
        (rect.left, rect.top),
        (rect.left, rect.bottom),
    ]
}

impl Planted {
    pub fn load(path: &Path) -> Planted {
        Planted {
            library: GdsLibrary::load(path).unwrap(),
        }
    }

    pub fn save(&self, path: &Path) {
        self.library.save(path).unwrap();
    }

    fn elements(&mut self) -> &mut Vec<GdsElement> {
        &mut self.library.structs[0].elems
    }

    fn boxed(element: &GdsElement, layer: (i16, i16)) -> Option<Rect> {
        match element {
            GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == layer => rectangle(&b.xy),
            _ => None,
        }
    }

    pub fn rects(&self, layer: (i16, i16)) -> Vec<Rect> {
        self.library.structs[0]
            .elems
            .iter()
            .filter_map(|e| Planted::boxed(e, layer))
            .collect()
    }

    /// Removes every rectangle on `layer` that `doomed` picks, and counts them
    pub fn remove(&mut self, layer: (i16, i16), doomed: impl Fn(&Rect) -> bool) -> usize {
        let before = self.elements().len();
        self.elements()
            .retain(|e| !Planted::boxed(e, layer).is_some_and(|r| doomed(&r)));
        before - self.elements().len()
    }

    pub fn add(&mut self, layer: (i16, i16), rect: Rect) {
        self.elements().push(boundary(layer, &rect_points(&rect)));
    }

    pub fn add_polygon(&mut self, layer: (i16, i16), points: &[(i64, i64)]) {
        self.elements().push(boundary(layer, points));
    }

    /// Moves the rectangles on `layer` that `chosen` picks by `dx`
    pub fn shift(&mut self, layer: (i16, i16), chosen: &[Rect], dx: i64) {
        let moved: Vec<Rect> = chosen.iter().map(|r| r.translate(dx, 0)).collect();
        let count = self.remove(layer, |r| chosen.contains(r));
        assert_eq!(count, chosen.len());
        for rect in moved {
            self.add(layer, rect);
        }
    }

    /// Renames every text `from` to `to`
    pub fn relabel(&mut self, from: &str, to: &str) -> usize {
        let mut count = 0;
        for element in self.elements() {
            if let GdsElement::GdsTextElem(text) = element
                && text.string == from
            {
                text.string = to.to_string();
                count += 1;
            }
        }
        count
    }

    /// Point of the first text `net` on `layer`
    pub fn label(&self, net: &str, layer: i16) -> (i64, i64) {
        self.library.structs[0]
            .elems
            .iter()
            .find_map(|e| match e {
                GdsElement::GdsTextElem(t) if t.string == net && t.layer == layer => {
                    Some((i64::from(t.xy.x), i64::from(t.xy.y)))
                }
                _ => None,
            })
            .unwrap()
    }
}
