// res_high_po units: a p+ poly body under the resistor markers, a slotted contact head at each end

use std::fmt;

use crate::block::MIN_RESISTOR_LENGTH;
use crate::cell::Cell;
use crate::device::{KIT, contact_column};
use crate::geometry::{GRID, Rect, to_um};
use crate::tech::{self, Layer};

pub const DEVICE: &str = "res_high_po";

/// The body widths that the kit has a model for
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum HighPo {
    W0p35,
    W0p69,
    W1p41,
    W2p85,
    W5p73,
}

impl HighPo {
    pub const ALL: [HighPo; 5] = [
        HighPo::W0p35,
        HighPo::W0p69,
        HighPo::W1p41,
        HighPo::W2p85,
        HighPo::W5p73,
    ];

    pub fn width(self) -> i64 {
        match self {
            HighPo::W0p35 => 350,
            HighPo::W0p69 => 690,
            HighPo::W1p41 => 1410,
            HighPo::W2p85 => 2850,
            HighPo::W5p73 => 5730,
        }
    }

    pub fn name(self) -> String {
        format!("{DEVICE}_{}", to_um(self.width()).replace('.', "p"))
    }

    pub fn model(self) -> String {
        format!("sky130_fd_pr__{}", self.name())
    }

    pub fn from_width(width: i64) -> Option<HighPo> {
        HighPo::ALL.into_iter().find(|k| k.width() == width)
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum ResistorError {
    UnknownKit(String),
    UnknownDevice(String),
    NoModel { width: i64 },
    LengthTooShort { length: i64 },
    OffGrid { what: &'static str, value: i64 },
}

impl fmt::Display for ResistorError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            ResistorError::UnknownKit(kit) => write!(
                f,
                "kit \"{kit}\" is not known; this library draws for \"{KIT}\""
            ),
            ResistorError::UnknownDevice(name) => write!(
                f,
                "device \"{name}\" is not a resistor this library draws (known: {DEVICE})"
            ),
            ResistorError::NoModel { width } => {
                let widths: Vec<String> = HighPo::ALL.iter().map(|k| to_um(k.width())).collect();
                write!(
                    f,
                    "{DEVICE}: model rule: W = {width} nm has no model in the kit, whose widths are {} um",
                    widths.join(", ")
                )
            }
            ResistorError::LengthTooShort { length } => write!(
                f,
                "{DEVICE}: length rule: L = {length} nm is below the kit's {MIN_RESISTOR_LENGTH} nm"
            ),
            ResistorError::OffGrid { what, value } => {
                write!(f, "{DEVICE}: {what} = {value} nm is off the {GRID} nm grid")
            }
        }
    }
}

impl std::error::Error for ResistorError {}

/// One unit: its model width and the length of its body between the contact heads
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct PolyResistor {
    pub kind: HighPo,
    pub length: i64,
}

impl PolyResistor {
    pub fn new(
        kit: &str,
        device: &str,
        width: i64,
        length: i64,
    ) -> Result<PolyResistor, ResistorError> {
        if kit != KIT {
            return Err(ResistorError::UnknownKit(kit.to_string()));
        }
        if device != DEVICE && device != format!("sky130_fd_pr__{DEVICE}") {
            return Err(ResistorError::UnknownDevice(device.to_string()));
        }
        for (what, value) in [("W", width), ("L", length)] {
            if value % GRID != 0 {
                return Err(ResistorError::OffGrid { what, value });
            }
        }
        let kind = HighPo::from_width(width).ok_or(ResistorError::NoModel { width })?;
        if length < MIN_RESISTOR_LENGTH {
            return Err(ResistorError::LengthTooShort { length });
        }
        Ok(PolyResistor { kind, length })
    }

    pub fn width(&self) -> i64 {
        self.kind.width()
    }
}

// Head dimensions
/// Poly beyond the body at each end: the contact slot starts at the body's edge
pub const HEAD: i64 = tech::RES_CONTACT_LENGTH.value + tech::POLY_ENCLOSE_LICON_ONE.value;
/// Slot spacing across a wide head; Magic's own contact generator uses it, above the 350 nm minimum
const SLOT_SPACE: i64 = 520;
/// Nitride poly cut around the poly, as Magic writes it for a precision resistor
pub const NPC_ENCLOSE: i64 = 95;
const MCON_PITCH: i64 = 360;

/// Left edges of the contact slots across a head of `width`
pub fn slots(width: i64) -> Vec<i64> {
    let border = tech::POLY_ENCLOSE_LICON_ONE.value;
    let size = tech::RES_CONTACT_WIDTH.value;
    let count = ((width - 2 * border + SLOT_SPACE) / (size + SLOT_SPACE)).max(1);
    let used = count * size + (count - 1) * SLOT_SPACE;
    let start = (width - used) / 2 / GRID * GRID;
    (0..count)
        .map(|k| start + k * (size + SLOT_SPACE))
        .collect()
}

/// What one unit drew
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Drawn {
    /// poly under the resistor marker
    pub body: Rect,
    /// local interconnect over the bottom and the top head, and metal 1 over it where drawn
    pub pads: [Rect; 2],
}

impl Drawn {
    pub fn centre(&self) -> i64 {
        (self.body.left + self.body.right) / 2
    }
}

/// Draws one unit with its body from (left, bottom) upwards. Both heads get their slots and local
/// interconnect, and contacts up to metal 1 where `metal` says so. The markers over the array are
/// left to the caller.
pub fn draw_unit(
    cell: &mut Cell,
    unit: &PolyResistor,
    left: i64,
    bottom: i64,
    metal: bool,
) -> Drawn {
    let width = unit.width();
    let top = bottom + unit.length;
    let body = Rect::new(left, bottom, left + width, top);
    cell.add(
        Layer::Poly,
        Rect::new(left, bottom - HEAD, left + width, top + HEAD),
    );
    cell.add(Layer::PolyRes, body);

    let border = tech::POLY_ENCLOSE_LICON_ONE.value;
    let slot_length = tech::RES_CONTACT_LENGTH.value;
    let heads = [(bottom - slot_length, bottom), (top, top + slot_length)];
    let mut pads = [body; 2];
    for (k, (low, high)) in heads.into_iter().enumerate() {
        for slot_left in slots(width) {
            let slot = Rect::new(
                left + slot_left,
                low,
                left + slot_left + tech::RES_CONTACT_WIDTH.value,
                high,
            );
            cell.add(Layer::Licon, slot);
            if metal {
                let x = slot.centre().x;
                for y in contact_column(low, high, tech::MCON_SIZE.value, MCON_PITCH) {
                    cell.add(
                        Layer::Mcon,
                        Rect::centred(x, y, tech::MCON_SIZE.value, tech::MCON_SIZE.value),
                    );
                }
            }
        }
        let pad = Rect::new(left, low - border, left + width, high + border);
        cell.add(Layer::Li, pad);
        if metal {
            cell.add(Layer::Met1, pad);
        }
        pads[k] = pad;
    }
    Drawn { body, pads }
}

/// Resistor implant, nitride poly cut and p+ implant over the poly of every unit
pub fn markers(cell: &mut Cell, poly: Rect) {
    let rpm = poly.grow(tech::RPM_ENCLOSE_POLY.value);
    let short = (tech::RPM_WIDTH.value - rpm.width().min(rpm.height())).max(0);
    cell.add(
        Layer::Rpm,
        rpm.grow((short + 2 * GRID - 1) / (2 * GRID) * GRID),
    );
    cell.add(Layer::Npc, poly.grow(NPC_ENCLOSE));
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_modelled_width_is_known_by_its_name() {
        assert_eq!(HighPo::W1p41.model(), "sky130_fd_pr__res_high_po_1p41");
        assert_eq!(HighPo::W0p35.name(), "res_high_po_0p35");
        assert_eq!(HighPo::W5p73.name(), "res_high_po_5p73");
        assert_eq!(HighPo::from_width(2850), Some(HighPo::W2p85));
        assert_eq!(HighPo::from_width(1400), None);
    }

    #[test]
    fn width_without_a_model_is_refused() {
        let error = PolyResistor::new("sky130", "res_high_po", 1000, 4000).unwrap_err();
        assert_eq!(error, ResistorError::NoModel { width: 1000 });
        assert!(error.to_string().contains("model rule"), "{error}");
    }

    #[test]
    fn shortest_length_and_just_below() {
        assert!(PolyResistor::new("sky130", "res_high_po", 1410, 500).is_ok());
        let error = PolyResistor::new("sky130", "res_high_po", 1410, 495).unwrap_err();
        assert_eq!(error, ResistorError::LengthTooShort { length: 495 });
        assert!(error.to_string().contains("length rule"), "{error}");
    }

    #[test]
    fn off_grid_kit_and_device_refused() {
        assert_eq!(
            PolyResistor::new("sky130", "res_high_po", 1410, 4002),
            Err(ResistorError::OffGrid {
                what: "L",
                value: 4002
            })
        );
        assert!(matches!(
            PolyResistor::new("sky130", "res_xhigh_po", 1410, 4000),
            Err(ResistorError::UnknownDevice(_))
        ));
        assert!(matches!(
            PolyResistor::new("nokit", "res_high_po", 1410, 4000),
            Err(ResistorError::UnknownKit(_))
        ));
    }

    #[test]
    fn slots_fill_the_head_as_magic_does() {
        // one slot 80 nm in from each side of the narrowest head
        assert_eq!(slots(350), [80]);
        assert_eq!(slots(690), [250]);
        // 1410: two slots of 190 nm with 520 nm between them, centred
        assert_eq!(slots(1410), [255, 965]);
        assert_eq!(slots(2850).len(), 4);
        assert_eq!(slots(5730).len(), 8);
    }

    #[test]
    fn unit_heads_and_body_on_grid() {
        let unit = PolyResistor::new("sky130", "res_high_po", 1410, 5400).unwrap();
        let mut cell = Cell::new("t");
        let drawn = draw_unit(&mut cell, &unit, 0, 0, true);
        assert_eq!(drawn.body, Rect::new(0, 0, 1410, 5400));
        assert_eq!(drawn.pads[0], Rect::new(0, -2080, 1410, 80));
        assert_eq!(drawn.pads[1], Rect::new(0, 5320, 1410, 7480));
        assert_eq!(cell.on(Layer::Licon).count(), 4);
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(), "{shape:?}");
        }
    }
}
