// LEF abstract through lef21: pins on their own metal, every other conductor as obstruction

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPoint, LefPort, LefShape,
};

use crate::cell::Cell;
use crate::geometry::Rect;
use crate::tech::Layer;

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(r.left), um(r.bottom)),
        LefPoint::new(um(r.right), um(r.top)),
    ))
}

fn layer_geometries(layer: Layer, rects: Vec<&Rect>) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.lef_name().expect("routing layer").to_string(),
        geometries: rects.into_iter().map(rect).collect(),
        ..Default::default()
    }
}

pub fn library(cell: &Cell) -> LefLibrary {
    let bbox = cell.bbox().unwrap_or(Rect::new(0, 0, 5, 5));
    let mut cell_macro = LefMacro::new(&cell.name);
    cell_macro.class = Some(LefMacroClass::Block { tp: None });
    cell_macro.origin = Some(LefPoint::new(um(0), um(0)));
    cell_macro.size = Some((um(bbox.width()), um(bbox.height())));
    for port in &cell.ports {
        let mut layers = Vec::new();
        for layer in Layer::ALL.into_iter().filter(|l| l.is_conductor()) {
            let rects: Vec<&Rect> = cell
                .pins
                .iter()
                .filter(|p| &p.net == port && p.layer == layer)
                .map(|p| &p.rect)
                .collect();
            if !rects.is_empty() {
                layers.push(layer_geometries(layer, rects));
            }
        }
        cell_macro.pins.push(LefPin {
            name: port.clone(),
            direction: Some(LefPinDirection::Inout),
            ports: vec![LefPort {
                layers,
                ..Default::default()
            }],
            ..Default::default()
        });
    }
    for layer in Layer::ALL.into_iter().filter(|l| l.is_conductor()) {
        let rects: Vec<&Rect> = cell.on(layer).collect();
        if !rects.is_empty() {
            cell_macro.obs.push(layer_geometries(layer, rects));
        }
    }
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(cell_macro);
    library
}

pub fn write(cell: &Cell, path: &std::path::Path) -> Result<(), String> {
    library(cell)
        .save(path)
        .map_err(|e| format!("{}: {e:?}", path.display()))
}
