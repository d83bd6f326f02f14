// An nfet and a pfet joined at their terminals, each in its own row and guard ring

use std::fmt;

use crate::cell::Cell;
use crate::device;
use crate::geometry::{Rect, snap, to_um};
use crate::primitive::{self, Drawn, PairSpec, PrimitiveError};
use crate::tech::{self, Layer};
use crate::tiler::{self, distinct};

/// Both devices as one-member groups; the nfet's group may ask for deep n-well
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ComplementarySpec {
    pub name: String,
    pub nfet: PairSpec,
    pub pfet: PairSpec,
    pub ports: Option<Vec<String>>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Nfet,
    Pfet,
}

impl Side {
    pub fn name(self) -> &'static str {
        match self {
            Side::Nfet => "nfet",
            Side::Pfet => "pfet",
        }
    }
}

/// Descriptions that are refused before anything is drawn
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum ComplementaryError {
    WrongKind {
        cell: String,
        side: Side,
        device: String,
    },
    NothingShared {
        cell: String,
    },
    OneRingNet {
        cell: String,
        net: String,
    },
    WellOnOwnRing {
        cell: String,
        net: String,
    },
    GateOnRing {
        cell: String,
        side: Side,
        net: String,
        ring: String,
    },
}

impl fmt::Display for ComplementaryError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            ComplementaryError::WrongKind { cell, side, device } => write!(
                f,
                "{cell}: complementary rule: [{0}] takes {1} {0}, not {device}",
                side.name(),
                if *side == Side::Nfet { "an" } else { "a" }
            ),
            ComplementaryError::NothingShared { cell } => write!(
                f,
                "{cell}: complementary rule: the nfet and the pfet share no net, so they are two cells, not a pair"
            ),
            ComplementaryError::OneRingNet { cell, net } => write!(
                f,
                "{cell}: ring rule: the nfet's p-tap ring and the pfet's n-tap ring are both on {net}, which ties the n-well to the p-well; give each body its own net"
            ),
            ComplementaryError::WellOnOwnRing { cell, net } => write!(
                f,
                "{cell}: deep n-well rule: the n-tap ring over the deep n-well is on {net}, the net of the p-well it isolates"
            ),
            ComplementaryError::GateOnRing {
                cell,
                side,
                net,
                ring,
            } => write!(
                f,
                "{cell}: dummy rule: the {}'s gate is on {net}, the net of the {ring}, and a finger with its gate on a ring is taken for a dummy",
                side.name()
            ),
        }
    }
}

impl std::error::Error for ComplementaryError {}

/// Rings of a group, each with the words that name it
fn rings(spec: &PairSpec, side: Side) -> Vec<(&String, String)> {
    let mut found = vec![(&spec.ring, format!("{}'s ring", side.name()))];
    if let Some(net) = &spec.deep_nwell {
        found.push((net, format!("{}'s deep n-well ring", side.name())));
    }
    found
}

/// Every net of a group: the terminals, the ring and the deep n-well's ring
fn nets(spec: &PairSpec) -> Vec<String> {
    let member = &spec.members[0];
    distinct(
        [&member.drain, &member.gate, &member.source, &spec.ring]
            .into_iter()
            .chain(spec.deep_nwell.iter()),
    )
}

impl ComplementarySpec {
    /// The rules that tie the two devices together; each device's own rules are the group's
    pub fn refusal(&self) -> Option<ComplementaryError> {
        let cell = self.name.clone();
        for (side, spec) in [(Side::Nfet, &self.nfet), (Side::Pfet, &self.pfet)] {
            if spec.mos.kind.is_p() != (side == Side::Pfet) {
                return Some(ComplementaryError::WrongKind {
                    cell,
                    side,
                    device: spec.mos.kind.name().to_string(),
                });
            }
        }
        let (n, p) = (nets(&self.nfet), nets(&self.pfet));
        if !n.iter().any(|net| p.contains(net)) {
            return Some(ComplementaryError::NothingShared { cell });
        }
        if self.nfet.ring == self.pfet.ring {
            return Some(ComplementaryError::OneRingNet {
                cell,
                net: self.nfet.ring.clone(),
            });
        }
        if self.nfet.deep_nwell.as_ref() == Some(&self.nfet.ring) {
            return Some(ComplementaryError::WellOnOwnRing {
                cell,
                net: self.nfet.ring.clone(),
            });
        }
        let all_rings: Vec<(&String, String)> = rings(&self.nfet, Side::Nfet)
            .into_iter()
            .chain(rings(&self.pfet, Side::Pfet))
            .collect();
        for (side, spec) in [(Side::Nfet, &self.nfet), (Side::Pfet, &self.pfet)] {
            let gate = &spec.members[0].gate;
            if let Some((_, ring)) = all_rings.iter().find(|(net, _)| *net == gate) {
                return Some(ComplementaryError::GateOnRing {
                    cell,
                    side,
                    net: gate.clone(),
                    ring: ring.clone(),
                });
            }
        }
        None
    }

    /// The nfet's group, then the pfet's
    pub fn groups(&self) -> Vec<PairSpec> {
        vec![self.nfet.clone(), self.pfet.clone()]
    }
}

/// How the two devices are joined, named from their terminals
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Joining {
    /// each source on the other's drain, as the floating class-AB pair of the folded follower
    ClassAb,
    /// in parallel with the sources together
    Parallel,
    SourceToSource,
    DrainToDrain,
    /// joined through other terminals or the rings only
    Other,
}

impl Joining {
    pub fn of(nfet: &PairSpec, pfet: &PairSpec) -> Joining {
        let (n, p) = (&nfet.members[0], &pfet.members[0]);
        if n.drain == p.source && n.source == p.drain {
            Joining::ClassAb
        } else if n.source == p.source && n.drain == p.drain {
            Joining::Parallel
        } else if n.source == p.source {
            Joining::SourceToSource
        } else if n.drain == p.drain {
            Joining::DrainToDrain
        } else {
            Joining::Other
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Joining::ClassAb => "floating class-AB",
            Joining::Parallel => "in parallel",
            Joining::SourceToSource => "source to source",
            Joining::DrainToDrain => "drain to drain",
            Joining::Other => "joined",
        }
    }
}

/// What was drawn, for the build log
#[derive(Debug, Clone)]
pub struct Joined {
    pub joining: Joining,
    /// every net that the two devices share, with what it is on the nfet and on the pfet
    pub nets: Vec<(String, String, String)>,
    pub rows: [i64; 2],
    pub size: (i64, i64),
}

/// "drain", "drain and ring", "source, ring and deep n-well ring"
fn roles(spec: &PairSpec, net: &str) -> String {
    let member = &spec.members[0];
    let mut found: Vec<&str> = Vec::new();
    for (role, on) in [
        ("drain", &member.drain),
        ("gate", &member.gate),
        ("source", &member.source),
        ("ring", &spec.ring),
    ] {
        if on == net {
            found.push(role);
        }
    }
    if spec.deep_nwell.as_deref() == Some(net) {
        found.push("deep n-well ring");
    }
    match found.as_slice() {
        [] => String::new(),
        [one] => one.to_string(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

impl Joined {
    /// e.g. "drain to drain (OUT: nfet drain, pfet drain), nfet row 4.13 um and pfet row 4.13 um
    /// wide, cell 7.4 x 13.1 um"
    pub fn text(&self) -> String {
        let nets: Vec<String> = self
            .nets
            .iter()
            .map(|(net, n, p)| format!("{net}: nfet {n}, pfet {p}"))
            .collect();
        format!(
            "{} ({}), nfet row {} um and pfet row {} um wide, cell {} x {} um",
            self.joining.name(),
            nets.join("; "),
            to_um(self.rows[0]),
            to_um(self.rows[1]),
            to_um(self.size.0),
            to_um(self.size.1)
        )
    }
}

/// One drawn device and where it sits in the pair's cell
struct Placed<'a> {
    spec: &'a PairSpec,
    drawn: Drawn,
    lift: i64,
}

impl Placed<'_> {
    fn tracks<'b>(&'b self, net: &'b str) -> impl Iterator<Item = i64> + 'b {
        self.drawn
            .tracks
            .iter()
            .filter(move |(n, _)| n == net)
            .map(|(_, y)| y + self.lift)
    }

    /// The left side of the ring on `net`, which the group pins on metal 1
    fn ring_side(&self, net: &str) -> Rect {
        self.drawn
            .cell
            .pins
            .iter()
            .find(|p| p.net == net && p.layer == Layer::Met1)
            .expect("every ring is pinned on its left side")
            .rect
            .translate(0, self.lift)
    }

    /// Where a metal 2 stub from the left meets a ring without a track: level with the middle of
    /// the row for the guard ring, and between the guard ring and the n-tap ring for the deep
    /// n-well's ring, so that neither crosses a track
    fn ring_stubs(&self, net: &str) -> Vec<(i64, i64)> {
        let mut stubs = Vec::new();
        let guard = self.ring_side(&self.spec.ring);
        if net == self.spec.ring && self.tracks(net).next().is_none() {
            let row = self.drawn.rows[0];
            stubs.push((guard.centre().x, snap(row.centre().y + self.lift)));
        }
        if self.spec.deep_nwell.as_deref() == Some(net) {
            let well = self.ring_side(net);
            let guard_outer = guard.bottom - device::TAP_WIDTH;
            stubs.push((well.centre().x, snap((guard_outer + well.bottom) / 2)));
        }
        stubs
    }

    /// Conductors of `net` that the group leaves apart: its tracks with the ring they may reach,
    /// a ring without a track, and the deep n-well's ring
    fn pieces(&self, net: &str) -> usize {
        usize::from(self.tracks(net).next().is_some()) + self.ring_stubs(net).len()
    }
}

/// Height of the bottom of the pfet's n-well above the nfet cell: clear of the p-tap ring, or of
/// the deep n-well by the distance an n-well on another net keeps from it
fn pfet_lift(nfet: &Placed) -> i64 {
    let cell = &nfet.drawn.cell;
    match Rect::bound(cell.on(Layer::Dnwell)) {
        Some(deep) => deep.top + tech::NWELL_SPACE_DNWELL.value,
        None => {
            let guard = nfet.ring_side(&nfet.spec.ring);
            let tap_top = guard.top + device::TAP_WIDTH;
            (tap_top + tech::NWELL_SPACE_PTAP.value).max(cell.bbox().expect("drawn").top)
        }
    }
}

/// The nfet's row and ring below the pfet's, both as the pair primitive draws them, left-aligned;
/// a metal 1 spine left of both rings joins each net that the two leave apart, and every track
/// runs out to the new left edge, where each net has its pin
pub fn draw(spec: &ComplementarySpec) -> Result<(Cell, Joined), PrimitiveError> {
    let nfet = Placed {
        spec: &spec.nfet,
        drawn: primitive::pair_drawn(&spec.nfet)?,
        lift: 0,
    };
    let mut pfet = Placed {
        spec: &spec.pfet,
        drawn: primitive::pair_drawn(&spec.pfet)?,
        lift: 0,
    };
    pfet.lift = pfet_lift(&nfet);
    assert_eq!(
        pfet.drawn.cell.on(Layer::Nwell).map(|r| r.bottom).min(),
        Some(0),
        "the pfet cell starts at its n-well"
    );
    let sides = [&nfet, &pfet];

    let mut cell = Cell::new(&spec.name);
    let mut dummies = 0;
    for side in sides {
        for shape in &side.drawn.cell.shapes {
            cell.add(shape.layer, shape.rect.translate(0, side.lift));
        }
        for instance in &side.drawn.cell.instances {
            let mut instance = instance.clone();
            if instance.name.starts_with("dummy_") {
                instance.name = format!("dummy_{dummies}");
                dummies += 1;
            }
            cell.instances.push(instance);
        }
    }

    // nets that the two groups leave in more than one piece
    let all_nets = distinct(nets(&spec.nfet).iter().chain(nets(&spec.pfet).iter()));
    let joined: Vec<&String> = all_nets
        .iter()
        .filter(|net| sides.iter().map(|s| s.pieces(net)).sum::<usize>() > 1)
        .collect();

    // one spine a net, the first nearest the rings
    let via = tech::VIA1_SIZE.value;
    let track_end = via / 2 + tech::MET2_ENCLOSE_VIA1_ONE.value;
    let half_track = tiler::TRACK_WIDTH / 2;
    let first_spine = -tech::MET1_SPACE.value - device::STRIP / 2;
    let mut edge = 0;
    for (k, net) in joined.iter().enumerate() {
        let x = first_spine - tiler::SPINE_PITCH * k as i64;
        edge = x - track_end;
        let mut ys: Vec<i64> = Vec::new();
        for side in sides {
            ys.extend(side.tracks(net));
            for (ring_x, y) in side.ring_stubs(net) {
                cell.add(
                    Layer::Met2,
                    Rect::new(
                        x - track_end,
                        y - half_track,
                        ring_x + track_end,
                        y + tiler::TRACK_WIDTH - half_track,
                    ),
                );
                cell.add(Layer::Via1, Rect::centred(ring_x, y, via, via));
                ys.push(y);
            }
        }
        tiler::spine(&mut cell, x, &ys);
        for y in ys {
            cell.add(Layer::Via1, Rect::centred(x, y, via, via));
        }
    }

    // every track out to the edge, the first of each net pinned there
    for side in sides {
        for (net, y) in &side.drawn.tracks {
            let y = y + side.lift;
            let (bottom, top) = (y - half_track, y + tiler::TRACK_WIDTH - half_track);
            cell.add(
                Layer::Met2,
                Rect::new(edge, bottom, tiler::TRACK_WIDTH, top),
            );
            if !cell.pins.iter().any(|p| &p.net == net) {
                let pin = Rect::new(edge, bottom, edge + 4 * tiler::TRACK_WIDTH, top);
                cell.add_pin(net, Layer::Met2, pin);
            }
        }
    }

    // rings whose net has no track keep their pin on the ring's left side
    for side in sides {
        for pin in side
            .drawn
            .cell
            .pins
            .iter()
            .filter(|p| p.layer == Layer::Met1)
        {
            if !cell.pins.iter().any(|p| p.net == pin.net) {
                cell.add_pin(&pin.net, pin.layer, pin.rect.translate(0, side.lift));
            }
        }
    }

    cell.ports = match &spec.ports {
        Some(ports) => {
            cell.check_ports(ports)
                .map_err(|detail| PrimitiveError::Ports { detail })?;
            ports.clone()
        }
        None => all_nets.clone(),
    };

    let size = cell.bbox().expect("drawn");
    cell.to_origin();
    let joined = Joined {
        joining: Joining::of(&spec.nfet, &spec.pfet),
        nets: joined
            .iter()
            .map(|net| {
                (
                    net.to_string(),
                    roles(&spec.nfet, net),
                    roles(&spec.pfet, net),
                )
            })
            .filter(|(_, n, p)| !n.is_empty() && !p.is_empty())
            .collect(),
        rows: [nfet.drawn.placed[0].width, pfet.drawn.placed[0].width],
        size: (size.width(), size.height()),
    };
    Ok((cell, joined))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::describe::{DescribeError, parse_complementary};

    const FOLLOWER: &str = r#"
name = "t"
kit = "sky130"
primitive = "complementary"
{PORTS}

[nfet]
device = "{NDEVICE}"
w = 1.0
l = 0.35
fingers = 2
drain = "{ND}"
gate = "{NG}"
source = "{NS}"
ring = "{NB}"
{NWELL}

[pfet]
device = "{PDEVICE}"
w = 1.0
l = 0.35
fingers = 2
drain = "{PD}"
gate = "{PG}"
source = "{PS}"
ring = "{PB}"
{PWELL}
"#;

    /// The description with each placeholder replaced once: the nets by their own names unless
    /// changed, the devices by the lvt ones, and the optional lines by nothing
    fn text(changes: &[(&str, &str)]) -> String {
        let defaults = [
            ("NDEVICE", "nfet_01v8_lvt"),
            ("PDEVICE", "pfet_01v8_lvt"),
            ("PORTS", ""),
            ("NWELL", ""),
            ("PWELL", ""),
        ];
        let nets = ["ND", "NG", "NS", "NB", "PD", "PG", "PS", "PB"].map(|n| (n, n));
        let mut text = FOLLOWER.to_string();
        for (key, default) in defaults.iter().chain(&nets) {
            let value = changes
                .iter()
                .find(|(k, _)| k == key)
                .map_or(*default, |(_, v)| *v);
            text = text.replace(&format!("{{{key}}}"), value);
        }
        text
    }

    fn follower(changes: &[(&str, &str)]) -> Result<ComplementarySpec, DescribeError> {
        parse_complementary(&text(changes))
    }

    fn refused(changes: &[(&str, &str)]) -> String {
        follower(changes).unwrap_err().to_string()
    }

    const SOURCES_JOINED: [(&str, &str); 5] = [
        ("ND", "VDD"),
        ("NS", "S"),
        ("NB", "VSS"),
        ("PS", "S"),
        ("PB", "VDD"),
    ];

    const CLASS_AB: [(&str, &str); 7] = [
        ("ND", "GP"),
        ("NS", "E"),
        ("NB", "E"),
        ("NWELL", "deep_nwell = \"VDD\""),
        ("PD", "E"),
        ("PS", "GP"),
        ("PB", "GP"),
    ];

    #[test]
    fn follower_and_class_ab_are_accepted() {
        let spec = follower(&SOURCES_JOINED).unwrap();
        assert_eq!(Joining::of(&spec.nfet, &spec.pfet), Joining::SourceToSource);
        let class_ab = follower(&CLASS_AB).unwrap();
        assert_eq!(
            Joining::of(&class_ab.nfet, &class_ab.pfet),
            Joining::ClassAb
        );
        assert_eq!(class_ab.groups()[0].deep_nwell.as_deref(), Some("VDD"));
        assert_eq!(class_ab.groups()[1].deep_nwell, None);
    }

    #[test]
    fn joinings_are_named_from_the_terminals() {
        let named = |changes: &[(&str, &str)]| {
            let spec = follower(changes).unwrap();
            Joining::of(&spec.nfet, &spec.pfet)
        };
        assert_eq!(named(&[("ND", "A"), ("PD", "A")]), Joining::DrainToDrain);
        assert_eq!(
            named(&[("ND", "A"), ("PD", "A"), ("NS", "B"), ("PS", "B")]),
            Joining::Parallel
        );
        assert_eq!(named(&[("NG", "IN"), ("PG", "IN")]), Joining::Other);
        assert_eq!(named(&[("NB", "PD")]), Joining::Other);
    }

    #[test]
    fn wrong_device_on_either_side_is_refused() {
        assert_eq!(
            refused(&[("PDEVICE", "nfet_01v8"), ("NS", "S"), ("PS", "S")]),
            "t: complementary rule: [pfet] takes a pfet, not nfet_01v8"
        );
        assert_eq!(
            refused(&[("NDEVICE", "pfet_01v8_hvt"), ("NS", "S"), ("PS", "S")]),
            "t: complementary rule: [nfet] takes an nfet, not pfet_01v8_hvt"
        );
    }

    #[test]
    fn pair_without_a_shared_net_is_refused() {
        assert!(refused(&[]).contains("share no net"));
        // one shared net, a ring on the other's terminal, is enough
        assert!(follower(&[("PD", "NB")]).is_ok());
    }

    #[test]
    fn both_rings_on_one_net_are_refused() {
        assert!(refused(&[("NB", "B"), ("PB", "B")]).starts_with("t: ring rule:"));
    }

    #[test]
    fn deep_nwell_rules() {
        let error = refused(&[("PWELL", "deep_nwell = \"VDD\""), ("NS", "S"), ("PS", "S")]);
        assert!(error.contains("deep_nwell isolates a p-well"), "{error}");
        let error = refused(&[("NWELL", "deep_nwell = \"NB\""), ("NS", "S"), ("PS", "S")]);
        assert!(error.starts_with("t: deep n-well rule:"), "{error}");
    }

    #[test]
    fn gate_on_either_ring_is_refused() {
        for (gate, net) in [("NG", "PB"), ("PG", "NB"), ("NG", "NB")] {
            let error = refused(&[(gate, net), ("NS", "S"), ("PS", "S")]);
            assert!(error.starts_with("t: dummy rule:"), "{error}");
        }
        let error = refused(&[
            ("NWELL", "deep_nwell = \"W\""),
            ("PG", "W"),
            ("NS", "S"),
            ("PS", "S"),
        ]);
        assert!(error.contains("deep n-well ring"), "{error}");
    }

    fn drawn(changes: &[(&str, &str)]) -> (Cell, Joined) {
        draw(&follower(changes).unwrap()).unwrap()
    }

    #[test]
    fn every_net_is_pinned_once_on_its_metal() {
        let (cell, joined) = drawn(&SOURCES_JOINED);
        let mut pinned: Vec<&str> = cell.pins.iter().map(|p| p.net.as_str()).collect();
        pinned.sort();
        assert_eq!(pinned, ["NG", "PD", "PG", "S", "VDD", "VSS"]);
        for pin in &cell.pins {
            assert!(cell.on(pin.layer).any(|r| r.contains(&pin.rect)), "{pin:?}");
        }
        let nets: Vec<&str> = joined.nets.iter().map(|(n, _, _)| n.as_str()).collect();
        assert_eq!(nets, ["VDD", "S"]);
        let names: Vec<&str> = cell.instances.iter().map(|i| i.name.as_str()).collect();
        assert_eq!(
            names,
            ["MN_0", "dummy_0", "dummy_1", "MP_0", "dummy_2", "dummy_3"]
        );
    }

    #[test]
    fn listed_ports_must_be_the_pinned_nets() {
        let mut changes = SOURCES_JOINED.to_vec();
        changes.push(("PORTS", "ports = [\"S\", \"VDD\"]"));
        let error = draw(&follower(&changes).unwrap()).unwrap_err();
        assert!(error.to_string().starts_with("ports: listed"), "{error}");
    }

    fn gap(a: &Rect, b: &Rect) -> i64 {
        (b.bottom - a.top).max(a.bottom - b.top)
    }

    #[test]
    fn pfet_well_keeps_its_distance_from_the_p_tap_ring() {
        let (cell, _) = drawn(&SOURCES_JOINED);
        let well = Rect::bound(cell.on(Layer::Nwell)).unwrap();
        let lowest = cell
            .on(Layer::Tap)
            .map(|t| t.top)
            .filter(|&top| top < well.bottom)
            .max();
        assert_eq!(well.bottom - lowest.unwrap(), tech::NWELL_SPACE_PTAP.value);
    }

    #[test]
    fn pfet_well_keeps_its_distance_from_the_deep_nwell() {
        let (cell, _) = drawn(&CLASS_AB);
        let deep = Rect::bound(cell.on(Layer::Dnwell)).unwrap();
        let wells: Vec<&Rect> = cell
            .on(Layer::Nwell)
            .filter(|w| w.bottom > deep.top)
            .collect();
        assert!(!wells.is_empty());
        let nearest = wells.iter().map(|w| gap(&deep, w)).min().unwrap();
        assert_eq!(nearest, tech::NWELL_SPACE_DNWELL.value);
    }

    #[test]
    fn ring_without_a_track_is_reached_by_a_stub() {
        // VSS is only the nfet's ring and the pfet's drain, VDD only the nfet's drain and the pfet's ring
        let spec = follower(&SOURCES_JOINED).unwrap();
        let nfet = Placed {
            spec: &spec.nfet,
            drawn: primitive::pair_drawn(&spec.nfet).unwrap(),
            lift: 0,
        };
        assert_eq!(nfet.pieces("VSS"), 1);
        assert_eq!(nfet.ring_stubs("VSS").len(), 1);
        assert_eq!(nfet.pieces("VDD"), 1);
        assert!(nfet.ring_stubs("VDD").is_empty());
        assert_eq!(nfet.pieces("PG"), 0);
    }
}
