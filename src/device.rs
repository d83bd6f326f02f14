// MOSFET finger stacks and tap strips

use std::fmt;

use crate::cell::Cell;
use crate::geometry::{GRID, Rect};
use crate::tech::{self, Layer, MosKind};

pub const KIT: &str = "sky130";

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum DeviceError {
    UnknownKit(String),
    UnknownDevice(String),
    LengthTooShort {
        device: String,
        length: i64,
    },
    WidthTooNarrow {
        device: String,
        width: i64,
    },
    OffGrid {
        device: String,
        what: &'static str,
        value: i64,
    },
    NoFingers {
        device: String,
    },
}

impl fmt::Display for DeviceError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            DeviceError::UnknownKit(kit) => write!(
                f,
                "kit \"{kit}\" is not known; this library draws for \"{KIT}\""
            ),
            DeviceError::UnknownDevice(name) => write!(
                f,
                "device \"{name}\" is not drawn by this library (known: {})",
                MosKind::ALL.map(|k| k.name()).join(", ")
            ),
            DeviceError::LengthTooShort { device, length } => {
                write!(
                    f,
                    "{device}: L = {length} nm is below the library's {MIN_LENGTH} nm"
                )
            }
            DeviceError::WidthTooNarrow { device, width } => {
                write!(
                    f,
                    "{device}: W = {width} nm is below the library's {MIN_WIDTH} nm"
                )
            }
            DeviceError::OffGrid {
                device,
                what,
                value,
            } => {
                write!(f, "{device}: {what} = {value} nm is off the {GRID} nm grid")
            }
            DeviceError::NoFingers { device } => {
                write!(f, "{device}: a unit needs at least one finger")
            }
        }
    }
}

impl std::error::Error for DeviceError {}

/// Shortest gate we draw; the contact on the gate sits inside the finger from here up
pub const MIN_LENGTH: i64 = 350;
/// The lvt devices have no model below 0.42 um, so no kind goes narrower
pub const MIN_WIDTH: i64 = 420;

/// A unit device: every finger has width `width` and length `length`
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Mosfet {
    pub kind: MosKind,
    pub width: i64,
    pub length: i64,
    pub fingers: u32,
}

impl Mosfet {
    pub fn new(
        kit: &str,
        device: &str,
        width: i64,
        length: i64,
        fingers: u32,
    ) -> Result<Mosfet, DeviceError> {
        if kit != KIT {
            return Err(DeviceError::UnknownKit(kit.to_string()));
        }
        let kind = MosKind::from_name(device)
            .ok_or_else(|| DeviceError::UnknownDevice(device.to_string()))?;
        let name = kind.name().to_string();
        if length % GRID != 0 {
            return Err(DeviceError::OffGrid {
                device: name,
                what: "L",
                value: length,
            });
        }
        if width % GRID != 0 {
            return Err(DeviceError::OffGrid {
                device: name,
                what: "W",
                value: width,
            });
        }
        if length < MIN_LENGTH {
            return Err(DeviceError::LengthTooShort {
                device: name,
                length,
            });
        }
        if width < MIN_WIDTH {
            return Err(DeviceError::WidthTooNarrow {
                device: name,
                width,
            });
        }
        if fingers == 0 {
            return Err(DeviceError::NoFingers { device: name });
        }
        Ok(Mosfet {
            kind,
            width,
            length,
            fingers,
        })
    }

    /// Gate-to-gate distance along a stack
    pub fn pitch(&self) -> i64 {
        self.length + REGION
    }
}

// Stack dimensions
/// Source or drain region between two gates: a contact and its spacing to both gates
pub const REGION: i64 = tech::LICON_SIZE.value + 2 * 60;
const CONTACT_PITCH: i64 = 360;
const CONTACT_MARGIN: i64 = 100;
const REGION_LI_END: i64 = 85;
/// Bottom of the gate contact above the diffusion
pub const GATE_CONTACT_BOTTOM: i64 = 250;
pub const POLY_BELOW_DIFF: i64 = 150;
const LI_PAD_BELOW_CONTACT: i64 = 85;
const VIA_WIDTH_METAL: i64 = tech::VIA1_SIZE.value + 2 * tech::MET1_ENCLOSE_VIA1.value + 10;
/// Width of the vertical metal 1 strips, wide enough to land a via 1
pub const STRIP: i64 = if VIA_WIDTH_METAL > 230 {
    VIA_WIDTH_METAL
} else {
    230
};

/// Centres of the contacts in one column from `low` to `high`
pub fn contact_column(low: i64, high: i64, size: i64, pitch: i64) -> Vec<i64> {
    let span = high - low;
    if span < size {
        return Vec::new();
    }
    let count = (span - size) / pitch + 1;
    let used = size + (count - 1) * pitch;
    let start = low + (span - used) / 2 / GRID * GRID + size / 2;
    (0..count).map(|k| start + k * pitch).collect()
}

/// What a finger stack drew, for the router
#[derive(Debug, Clone)]
pub struct Stack {
    pub diff: Rect,
    /// centre x of each source or drain region
    pub regions: Vec<i64>,
    /// centre x of each gate
    pub gates: Vec<i64>,
    /// poly over diffusion of each gate
    pub channels: Vec<Rect>,
    /// metal 1 over each region, from the contacts' top down to the diffusion's bottom
    pub region_metal: Vec<Rect>,
    /// where metal 1 goes over each gate contact, drawn by the router only where the gate is contacted
    pub gate_metal: Vec<Rect>,
    /// local interconnect over each region and gate contact
    pub region_li: Vec<Rect>,
    pub gate_li: Vec<Rect>,
}

impl Stack {
    pub fn translate(&self, dx: i64, dy: i64) -> Stack {
        let moved = |rects: &[Rect]| rects.iter().map(|r| r.translate(dx, dy)).collect();
        Stack {
            diff: self.diff.translate(dx, dy),
            regions: self.regions.iter().map(|x| x + dx).collect(),
            gates: self.gates.iter().map(|x| x + dx).collect(),
            channels: moved(&self.channels),
            region_metal: moved(&self.region_metal),
            gate_metal: moved(&self.gate_metal),
            region_li: moved(&self.region_li),
            gate_li: moved(&self.gate_li),
        }
    }
}

/// Draws one diffusion strip from `left` with a finger of `mos` for every entry of `contacted`, diffusion
/// from y = 0 to W. Every region gets contacts up to metal 1; a gate gets its contact up to local
/// interconnect, and on to metal 1 where `contacted` says so. Implants are left to the caller.
pub fn draw_stack(cell: &mut Cell, mos: &Mosfet, left: i64, contacted: &[bool]) -> Stack {
    let gates = contacted.len();
    let w = mos.width;
    let pitch = mos.pitch();
    let right = left + REGION + gates as i64 * pitch;
    let diff = Rect::new(left, 0, right, w);
    cell.add(Layer::Diff, diff);

    let regions: Vec<i64> = (0..=gates)
        .map(|k| left + REGION / 2 + k as i64 * pitch)
        .collect();
    let gate_x: Vec<i64> = (0..gates)
        .map(|k| left + REGION + mos.length / 2 + k as i64 * pitch)
        .collect();
    let mut stack = Stack {
        diff,
        regions: regions.clone(),
        gates: gate_x.clone(),
        channels: Vec::new(),
        region_metal: Vec::new(),
        gate_metal: Vec::new(),
        region_li: Vec::new(),
        gate_li: Vec::new(),
    };

    // source and drain contacts
    let column = contact_column(
        CONTACT_MARGIN,
        w - CONTACT_MARGIN,
        tech::LICON_SIZE.value,
        CONTACT_PITCH,
    );
    let half = tech::LICON_SIZE.value / 2;
    for &x in &regions {
        for &y in &column {
            cell.add(
                Layer::Licon,
                Rect::centred(x, y, tech::LICON_SIZE.value, tech::LICON_SIZE.value),
            );
        }
        let first = column[0] - half;
        let last = column[column.len() - 1] + half;
        let li = Rect::new(
            x - tech::LI_WIDTH.value / 2,
            first - REGION_LI_END,
            x + tech::LI_WIDTH.value / 2,
            last + REGION_LI_END,
        );
        cell.add(Layer::Li, li);
        stack.region_li.push(li);
        for &y in &column {
            cell.add(
                Layer::Mcon,
                Rect::centred(x, y, tech::MCON_SIZE.value, tech::MCON_SIZE.value),
            );
        }
        let strip = Rect::new(
            x - STRIP / 2,
            0,
            x + STRIP / 2,
            last + tech::MET1_ENCLOSE_MCON_ONE.value,
        );
        stack.region_metal.push(strip);
    }

    // gates with a contact above the diffusion
    let contact = Rect::new(
        -half,
        w + GATE_CONTACT_BOTTOM,
        half,
        w + GATE_CONTACT_BOTTOM + tech::LICON_SIZE.value,
    );
    for (&x, &metal) in gate_x.iter().zip(contacted) {
        let poly_top = contact.top + tech::POLY_ENCLOSE_LICON_ONE.value;
        let poly = Rect::new(
            x - mos.length / 2,
            -POLY_BELOW_DIFF,
            x + mos.length - mos.length / 2,
            poly_top,
        );
        cell.add(Layer::Poly, poly);
        stack.channels.push(Rect::new(poly.left, 0, poly.right, w));
        let licon = contact.translate(x, 0);
        cell.add(Layer::Licon, licon);
        let li = Rect::new(
            licon.left,
            licon.bottom - LI_PAD_BELOW_CONTACT,
            licon.right,
            licon.top + LI_PAD_BELOW_CONTACT,
        );
        cell.add(Layer::Li, li);
        stack.gate_li.push(li);
        if metal {
            cell.add(Layer::Mcon, licon);
        }
        stack.gate_metal.push(Rect::new(
            x - STRIP / 2,
            licon.bottom - tech::MET1_ENCLOSE_MCON_ONE.value,
            x + STRIP / 2,
            licon.top + tech::MET1_ENCLOSE_MCON_ONE.value,
        ));
    }
    if !gate_x.is_empty() {
        let npc = Rect::new(
            gate_x[0] - half - tech::NPC_ENCLOSE_POLY_LICON.value,
            contact.bottom - tech::NPC_ENCLOSE_POLY_LICON.value,
            gate_x[gate_x.len() - 1] + half + tech::NPC_ENCLOSE_POLY_LICON.value,
            contact.top + tech::NPC_ENCLOSE_POLY_LICON.value,
        );
        cell.add(Layer::Npc, npc);
    }
    stack
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TapKind {
    /// p+ tap to the substrate or a p-well
    Substrate,
    /// n+ tap to an n-well
    Well,
}

impl TapKind {
    pub fn implant(self) -> Layer {
        match self {
            TapKind::Substrate => Layer::Psdm,
            TapKind::Well => Layer::Nsdm,
        }
    }
}

pub const TAP_WIDTH: i64 = 290;
const TAP_CONTACT_END: i64 = 200;

/// A straight tap strip with contacts up to metal 1; `rect` is the tap itself
pub fn draw_tap(cell: &mut Cell, kind: TapKind, rect: Rect) {
    cell.add(Layer::Tap, rect);
    cell.add(kind.implant(), rect.grow(tech::IMPLANT_ENCLOSE_DIFF.value));
    cell.add(Layer::Li, rect);
    cell.add(Layer::Met1, rect);
    let horizontal = rect.width() >= rect.height();
    let (low, high) = if horizontal {
        (rect.left, rect.right)
    } else {
        (rect.bottom, rect.top)
    };
    let centre = rect.centre();
    for along in contact_column(
        low + TAP_CONTACT_END,
        high - TAP_CONTACT_END,
        tech::MCON_SIZE.value,
        CONTACT_PITCH,
    ) {
        let (x, y) = if horizontal {
            (along, centre.y)
        } else {
            (centre.x, along)
        };
        cell.add(
            Layer::Licon,
            Rect::centred(x, y, tech::LICON_SIZE.value, tech::LICON_SIZE.value),
        );
        cell.add(
            Layer::Mcon,
            Rect::centred(x, y, tech::MCON_SIZE.value, tech::MCON_SIZE.value),
        );
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn shortest_length_accepted() {
        assert!(Mosfet::new("sky130", "nfet_01v8_lvt", 2000, 350, 1).is_ok());
    }

    #[test]
    fn length_just_below_rejected() {
        let error = Mosfet::new("sky130", "nfet_01v8_lvt", 2000, 340, 1).unwrap_err();
        assert_eq!(
            error,
            DeviceError::LengthTooShort {
                device: "nfet_01v8_lvt".into(),
                length: 340
            }
        );
    }

    #[test]
    fn width_just_below_rejected() {
        assert!(Mosfet::new("sky130", "pfet_01v8", 420, 500, 1).is_ok());
        assert!(matches!(
            Mosfet::new("sky130", "pfet_01v8", 415, 500, 1),
            Err(DeviceError::WidthTooNarrow { .. })
        ));
    }

    #[test]
    fn off_grid_rejected() {
        assert!(matches!(
            Mosfet::new("sky130", "nfet_01v8", 2002, 500, 1),
            Err(DeviceError::OffGrid { .. })
        ));
    }

    #[test]
    fn unknown_device_rejected() {
        assert!(matches!(
            Mosfet::new("sky130", "nfet_g5v0d10v5", 2000, 500, 1),
            Err(DeviceError::UnknownDevice(_))
        ));
    }

    #[test]
    fn wrong_kit_rejected() {
        let error = Mosfet::new("nokit", "nfet_01v8", 2000, 500, 1).unwrap_err();
        assert_eq!(error, DeviceError::UnknownKit("nokit".into()));
        assert!(error.to_string().contains("nokit"));
    }

    #[test]
    fn zero_fingers_rejected() {
        assert!(matches!(
            Mosfet::new("sky130", "nfet_01v8", 2000, 500, 0),
            Err(DeviceError::NoFingers { .. })
        ));
    }

    #[test]
    fn model_names() {
        assert_eq!(MosKind::PfetLvt.model(), "sky130_fd_pr__pfet_01v8_lvt");
        assert_eq!(
            MosKind::from_name("sky130_fd_pr__nfet_01v8"),
            Some(MosKind::Nfet)
        );
    }

    #[test]
    fn contact_column_centred_on_grid() {
        assert_eq!(
            contact_column(100, 1900, 170, 360),
            vec![280, 640, 1000, 1360, 1720]
        );
        assert_eq!(contact_column(100, 320, 170, 360), vec![210]);
        assert!(contact_column(100, 260, 170, 360).is_empty());
    }

    #[test]
    fn stack_regions_and_gates() {
        let mos = Mosfet::new("sky130", "nfet_01v8_lvt", 2000, 1000, 1).unwrap();
        let mut cell = Cell::new("t");
        let stack = draw_stack(&mut cell, &mos, 0, &[true, true]);
        assert_eq!(stack.regions, vec![145, 1435, 2725]);
        assert_eq!(stack.gates, vec![790, 2080]);
        assert_eq!(stack.diff, Rect::new(0, 0, 2870, 2000));
        for r in cell.shapes.iter().map(|s| s.rect) {
            assert!(r.on_grid(), "{r:?} off grid");
        }
    }
}
