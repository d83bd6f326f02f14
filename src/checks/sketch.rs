// Small hand-drawn layouts for the unit tests of the checks

use super::gds::{Layout, Mask};
use crate::describe::parse_pair;
use crate::geometry::Rect;
use crate::primitive::PairSpec;

const REGION: i64 = 300;
const LENGTH: i64 = 200;
const HEIGHT: i64 = 500;
const RING_WIDTH: i64 = 300;

const DESCRIPTION: &str = r#"
name = "t"
kit = "sky130"
primitive = "PRIMITIVE"
device = "nfet_01v8"
w = 1.0
l = 0.5
pattern = "PATTERN"
ring = "VSS"
DEEP

[[member]]
letter = "A"
name = "MA"
units = UNITS
drain = "D"
gate = "GA"
source = "S"

[[member]]
letter = "B"
name = "MB"
units = UNITS
drain = "D"
gate = "GB"
source = "S"
"#;

/// Members A and B on drain D and source S with gates GA and GB, in a ring on VSS
pub fn spec(pattern: &str, units: usize, deep_nwell: Option<&str>) -> PairSpec {
    let primitive = if pattern.contains('/') {
        "array"
    } else {
        "pair"
    };
    let deep = deep_nwell.map_or(String::new(), |net| format!("deep_nwell = \"{net}\""));
    let text = DESCRIPTION
        .replace("PRIMITIVE", primitive)
        .replace("PATTERN", pattern)
        .replace("UNITS", &units.to_string())
        .replace("DEEP", &deep);
    parse_pair(&text).unwrap()
}

/// The members of `spec` as a second group: `suffix` on every name and net, in a ring on `ring`
pub fn second_group(spec: PairSpec, suffix: &str, ring: &str) -> PairSpec {
    let mut spec = spec;
    spec.ring = ring.into();
    for member in &mut spec.members {
        for net in [
            &mut member.name,
            &mut member.drain,
            &mut member.gate,
            &mut member.source,
        ] {
            net.push_str(suffix);
        }
    }
    spec
}

pub struct Sketch {
    pub layout: Layout,
}

impl Sketch {
    pub fn new(name: &str) -> Sketch {
        Sketch {
            layout: Layout::new(name),
        }
    }

    fn contact(&mut self, cut: Rect, net: &str) {
        self.layout.add(Mask::Licon, cut);
        self.layout.add(Mask::Li, cut.grow(20));
        self.layout.add(Mask::Mcon, cut);
        self.layout.add(Mask::Met1, cut.grow(30));
        if !net.is_empty() {
            let centre = cut.centre();
            self.layout.label(net, Mask::Met1, centre.x, centre.y);
        }
    }

    /// One diffusion from (left, bottom) with a gate on each of `gates`, and a region on each
    /// of `regions`; an empty name leaves its conductor unlabelled
    pub fn row(&mut self, left: i64, bottom: i64, gates: &[&str], regions: &[&str]) {
        assert_eq!(regions.len(), gates.len() + 1);
        let pitch = REGION + LENGTH;
        let right = left + REGION + gates.len() as i64 * pitch;
        self.layout
            .add(Mask::Diff, Rect::new(left, bottom, right, bottom + HEIGHT));
        for (k, net) in regions.iter().enumerate() {
            let x = left + REGION / 2 + k as i64 * pitch;
            self.contact(Rect::new(x - 50, bottom + 200, x + 50, bottom + 300), net);
        }
        for (k, net) in gates.iter().enumerate() {
            let x = left + REGION + k as i64 * pitch;
            self.layout.add(
                Mask::Poly,
                Rect::new(x, bottom - 100, x + LENGTH, bottom + HEIGHT + 200),
            );
            let cut = Rect::new(x + 50, bottom + HEIGHT + 50, x + 150, bottom + HEIGHT + 150);
            self.layout.add(Mask::Licon, cut);
            self.layout.add(Mask::Li, cut);
            if !net.is_empty() {
                let centre = cut.centre();
                self.layout.label(net, Mask::Li, centre.x, centre.y);
            }
        }
    }

    /// Tap, li and met1 around `inner` with one contact in the middle of each side, in
    /// n-well for a well tap, labelled on the left side; returns the outer edge
    pub fn ring(&mut self, inner: Rect, net: &str, well: bool) -> Rect {
        let outer = inner.grow(RING_WIDTH);
        let sides = [
            Rect::new(inner.left, inner.top, inner.right, outer.top),
            Rect::new(outer.left, outer.bottom, inner.left, outer.top),
            Rect::new(inner.right, outer.bottom, outer.right, outer.top),
            Rect::new(inner.left, outer.bottom, inner.right, inner.bottom),
        ];
        for (k, side) in sides.iter().enumerate() {
            self.layout.add(Mask::Tap, *side);
            if well {
                self.layout.add(Mask::Nwell, side.grow(200));
            }
            let centre = side.centre();
            let cut = Rect::centred(centre.x, centre.y, 100, 100);
            self.contact(cut, if k == 1 { net } else { "" });
            self.layout.add(Mask::Li, *side);
            self.layout.add(Mask::Met1, *side);
        }
        outer
    }
}
