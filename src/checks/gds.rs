// Top structure of a GDS file as rectangles by layer and text labels

use std::collections::HashMap;
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStruct};

use crate::geometry::{Point, Rect, to_um};

/// Layers the checks read; everything else in the file is skipped once its shape is accepted
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Mask {
    Nwell,
    DeepNwell,
    Diff,
    Tap,
    Poly,
    PolyRes,
    Rpm,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
}

impl Mask {
    pub const ALL: [Mask; 13] = [
        Mask::Nwell,
        Mask::DeepNwell,
        Mask::Diff,
        Mask::Tap,
        Mask::Poly,
        Mask::PolyRes,
        Mask::Rpm,
        Mask::Licon,
        Mask::Li,
        Mask::Mcon,
        Mask::Met1,
        Mask::Via1,
        Mask::Met2,
    ];

    pub fn gds(self) -> (i16, i16) {
        match self {
            Mask::Nwell => (64, 20),
            Mask::DeepNwell => (64, 18),
            Mask::Diff => (65, 20),
            Mask::Tap => (65, 44),
            Mask::Poly => (66, 20),
            Mask::PolyRes => (66, 13),
            Mask::Rpm => (86, 20),
            Mask::Licon => (66, 44),
            Mask::Li => (67, 20),
            Mask::Mcon => (67, 44),
            Mask::Met1 => (68, 20),
            Mask::Via1 => (68, 44),
            Mask::Met2 => (69, 20),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Mask::Nwell => "n-well",
            Mask::DeepNwell => "deep n-well",
            Mask::Diff => "diff",
            Mask::Tap => "tap",
            Mask::Poly => "poly",
            Mask::PolyRes => "poly resistor marker",
            Mask::Rpm => "rpm",
            Mask::Licon => "licon",
            Mask::Li => "li",
            Mask::Mcon => "mcon",
            Mask::Met1 => "met1",
            Mask::Via1 => "via1",
            Mask::Met2 => "met2",
        }
    }

    fn drawn(layer: i16, datatype: i16) -> Option<Mask> {
        Mask::ALL
            .into_iter()
            .find(|mask| mask.gds() == (layer, datatype))
    }

    /// Text on the label (5) or pin (16) purpose of li, met1 and met2
    fn labelled(layer: i16, texttype: i16) -> Option<Mask> {
        match (layer, texttype) {
            (67, 5 | 16) => Some(Mask::Li),
            (68, 5 | 16) => Some(Mask::Met1),
            (69, 5 | 16) => Some(Mask::Met2),
            _ => None,
        }
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub mask: Mask,
    pub at: Point,
}

#[derive(Debug, Clone, Default)]
pub struct Layout {
    pub name: String,
    shapes: HashMap<Mask, Vec<Rect>>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn new(name: &str) -> Layout {
        Layout {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn on(&self, mask: Mask) -> &[Rect] {
        self.shapes.get(&mask).map_or(&[], Vec::as_slice)
    }

    pub fn add(&mut self, mask: Mask, rect: Rect) {
        self.shapes.entry(mask).or_default().push(rect);
    }

    /// Every shape on `mask` replaced by `rects`
    pub fn replace(&mut self, mask: Mask, rects: Vec<Rect>) {
        self.shapes.insert(mask, rects);
    }

    #[cfg(test)]
    pub fn remove(&mut self, mask: Mask, rect: &Rect) {
        if let Some(shapes) = self.shapes.get_mut(&mask) {
            shapes.retain(|r| r != rect);
        }
    }

    pub fn label(&mut self, text: &str, mask: Mask, x: i64, y: i64) {
        self.labels.push(Label {
            text: text.to_string(),
            mask,
            at: Point { x, y },
        });
    }
}

pub fn place(point: &GdsPoint) -> String {
    format!(
        "({}, {}) um",
        to_um(i64::from(point.x)),
        to_um(i64::from(point.y))
    )
}

/// The box of a closed five-point boundary with axis-aligned edges, in either winding
pub fn rectangle(points: &[GdsPoint]) -> Option<Rect> {
    if points.len() != 5 || points[0] != points[4] {
        return None;
    }
    let mut horizontal = [false; 4];
    for k in 0..4 {
        let (a, b) = (&points[k], &points[k + 1]);
        horizontal[k] = match (a.x == b.x, a.y == b.y) {
            (false, true) => true,
            (true, false) => false,
            _ => return None,
        };
    }
    if horizontal[0] == horizontal[1] || horizontal[1] == horizontal[2] {
        return None;
    }
    let xs = points.iter().map(|p| i64::from(p.x));
    let ys = points.iter().map(|p| i64::from(p.y));
    Some(Rect::new(
        xs.clone().min()?,
        ys.clone().min()?,
        xs.max()?,
        ys.max()?,
    ))
}

fn structure(library: &GdsLibrary) -> Result<&GdsStruct, String> {
    match library.structs.as_slice() {
        [] => Err("holds no structure".to_string()),
        [top] => Ok(top),
        several => Err(format!(
            "holds {} structures ({}), and the checks read a single flat cell",
            several.len(),
            several
                .iter()
                .map(|s| s.name.as_str())
                .collect::<Vec<_>>()
                .join(", ")
        )),
    }
}

pub fn from_library(library: &GdsLibrary) -> Result<Layout, String> {
    let unit = library.units.db_unit();
    if (unit - 1e-9).abs() > 1e-15 {
        return Err(format!(
            "database unit is {unit:e} m, and the checks read 1 nm"
        ));
    }
    let top = structure(library)?;
    let mut layout = Layout::new(&top.name);
    for element in &top.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let rect = rectangle(&boundary.xy).ok_or_else(|| {
                    format!(
                        "boundary on {}/{} at {} is not an axis-aligned rectangle",
                        boundary.layer,
                        boundary.datatype,
                        boundary.xy.first().map_or("no point".to_string(), place)
                    )
                })?;
                if let Some(mask) = Mask::drawn(boundary.layer, boundary.datatype) {
                    layout.add(mask, rect);
                }
            }
            GdsElement::GdsTextElem(text) => {
                if let Some(mask) = Mask::labelled(text.layer, text.texttype) {
                    layout.label(
                        text.string.trim_end_matches('\0'),
                        mask,
                        i64::from(text.xy.x),
                        i64::from(text.xy.y),
                    );
                }
            }
            GdsElement::GdsPath(path) => {
                return Err(format!(
                    "path on {}/{} at {}, and the checks read rectangles only",
                    path.layer,
                    path.datatype,
                    path.xy.first().map_or("no point".to_string(), place)
                ));
            }
            GdsElement::GdsStructRef(reference) => {
                return Err(format!(
                    "reference to {} at {}, and the checks read a flat cell",
                    reference.name,
                    place(&reference.xy)
                ));
            }
            GdsElement::GdsArrayRef(reference) => {
                return Err(format!(
                    "array reference to {}, and the checks read a flat cell",
                    reference.name
                ));
            }
            GdsElement::GdsBox(gds_box) => {
                return Err(format!(
                    "box element on {}/{}, and the checks read boundaries only",
                    gds_box.layer, gds_box.boxtype
                ));
            }
            GdsElement::GdsNode(node) => {
                return Err(format!("node element on layer {}", node.layer));
            }
        }
    }
    Ok(layout)
}

pub fn read(path: &Path) -> Result<Layout, String> {
    let bytes = std::fs::read(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    // gds21 indexes past the end of some garbled records, so its panic is turned into an error
    let parsed = std::panic::catch_unwind(|| GdsLibrary::from_bytes(bytes));
    let library = match parsed {
        Ok(Ok(library)) => library,
        Ok(Err(error)) => {
            return Err(format!("{} does not parse as GDS: {error}", path.display()));
        }
        Err(_) => return Err(format!("{} does not parse as GDS", path.display())),
    };
    from_library(&library).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn points(corners: &[(i32, i32)]) -> Vec<GdsPoint> {
        GdsPoint::vec(corners)
    }

    #[test]
    fn rectangle_in_either_winding() {
        let expected = Some(Rect::new(0, 0, 10, 20));
        let counter = points(&[(0, 0), (10, 0), (10, 20), (0, 20), (0, 0)]);
        let clockwise = points(&[(10, 20), (10, 0), (0, 0), (0, 20), (10, 20)]);
        assert_eq!(rectangle(&counter), expected);
        assert_eq!(rectangle(&clockwise), expected);
    }

    #[test]
    fn anything_but_a_rectangle_refused() {
        let open = points(&[(0, 0), (10, 0), (10, 20), (0, 20)]);
        let six = points(&[(0, 0), (10, 0), (10, 10), (5, 10), (5, 20), (0, 0)]);
        let slanted = points(&[(0, 0), (10, 5), (10, 20), (0, 20), (0, 0)]);
        let folded = points(&[(0, 0), (10, 0), (0, 0), (0, 20), (0, 0)]);
        for shape in [open, six, slanted, folded] {
            assert_eq!(rectangle(&shape), None, "{shape:?}");
        }
    }

    #[test]
    fn garbled_bytes_fail() {
        let folder = std::env::temp_dir().join(format!("checks_gds_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let file = folder.join("garbled.gds");
        std::fs::write(&file, [0u8, 6, 0, 2, 0]).unwrap();
        assert!(read(&file).is_err());
        assert!(read(&folder.join("absent.gds")).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
