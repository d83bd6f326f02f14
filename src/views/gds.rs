// GDS through gds21

use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::cell::Cell;
use crate::geometry::Rect;
use crate::tech::{Layer, Purpose};

fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    let (l, b, r, t) = (
        rect.left as i32,
        rect.bottom as i32,
        rect.right as i32,
        rect.top as i32,
    );
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(l, b), (r, b), (r, t), (l, t), (l, b)]),
        ..Default::default()
    })
}

pub fn library(cell: &Cell) -> GdsLibrary {
    let mut structure = GdsStruct::new(&cell.name);
    for layer in Layer::ALL {
        let drawing = layer.gds(Purpose::Drawing).expect("every layer draws");
        for rect in cell.on(layer) {
            structure.elems.push(boundary(drawing, rect));
        }
    }
    for pin in &cell.pins {
        let centre = pin.rect.centre();
        structure.elems.push(boundary(
            pin.layer.gds(Purpose::Pin).expect("pin layer"),
            &pin.rect,
        ));
        for purpose in [Purpose::Label, Purpose::Pin] {
            let (layer, texttype) = pin.layer.gds(purpose).expect("pin layer");
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.net.clone(),
                layer,
                texttype,
                xy: GdsPoint::new(centre.x as i32, centre.y as i32),
                ..Default::default()
            }));
        }
    }
    let mut library = GdsLibrary::new(&cell.name);
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    library(cell)
        .save(path)
        .map_err(|e| format!("{}: {e:?}", path.display()))
}
