// The cell database that every view is written from

use crate::geometry::Rect;
use crate::resistor::HighPo;
use crate::tech::{Layer, MosKind};

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port drawn on a conductor, labelled at the centre of its rectangle
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// One unit device, written as one instance in the netlist
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub kind: MosKind,
    pub width: i64,
    pub length: i64,
    pub fingers: u32,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
}

impl Instance {
    /// Held off by its gate on the body, with nothing across it
    pub fn is_dummy(&self) -> bool {
        self.gate == self.body && self.drain == self.source
    }
}

/// One resistor unit, written as one instance in the netlist
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Resistor {
    pub name: String,
    pub kind: HighPo,
    pub length: i64,
    pub ends: [String; 2],
    pub body: String,
}

impl Resistor {
    /// Both ends on the body, so nothing flows through it
    pub fn is_dummy(&self) -> bool {
        self.ends.iter().all(|end| *end == self.body)
    }
}

#[derive(Debug, Clone, Default)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    pub resistors: Vec<Resistor>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn add_pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin {
            net: net.to_string(),
            layer,
            rect,
        });
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes
            .iter()
            .filter(move |s| s.layer == layer)
            .map(|s| &s.rect)
    }

    /// Box around every drawn shape
    pub fn bbox(&self) -> Option<Rect> {
        Rect::bound(self.shapes.iter().map(|s| &s.rect))
    }

    /// Moves the cell so that its box starts at the origin
    pub fn to_origin(&mut self) {
        let Some(bbox) = self.bbox() else { return };
        let (dx, dy) = (-bbox.left, -bbox.bottom);
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translate(dx, dy);
        }
    }

    /// Refuses a port list that is not exactly the pinned nets
    pub fn check_ports(&self, listed: &[String]) -> Result<(), String> {
        let mut wanted = listed.to_vec();
        wanted.sort();
        let pinned: Vec<String> = self.pins.iter().map(|p| p.net.clone()).collect();
        let mut present = pinned.clone();
        present.sort();
        if wanted == present {
            Ok(())
        } else {
            Err(format!(
                "listed {listed:?}, but the cell's nets are {pinned:?}"
            ))
        }
    }
}
