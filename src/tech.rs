// SKY130 layers and the periphery rules that the drawing code uses (lengths in nm)

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Dnwell,
    Nwell,
    Diff,
    Tap,
    Poly,
    PolyRes,
    Licon,
    Npc,
    Rpm,
    Nsdm,
    Psdm,
    Lvtn,
    Hvtp,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Boundary,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Purpose {
    Drawing,
    Label,
    Pin,
}

impl Layer {
    pub const ALL: [Layer; 19] = [
        Layer::Dnwell,
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::PolyRes,
        Layer::Licon,
        Layer::Npc,
        Layer::Rpm,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Lvtn,
        Layer::Hvtp,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via1,
        Layer::Met2,
        Layer::Boundary,
    ];

    /// GDS layer and datatype
    pub fn gds(self, purpose: Purpose) -> Option<(i16, i16)> {
        let (layer, drawing) = match self {
            Layer::Dnwell => (64, 18),
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::PolyRes => (66, 13),
            Layer::Licon => (66, 44),
            Layer::Npc => (95, 20),
            Layer::Rpm => (86, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
            Layer::Hvtp => (78, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Boundary => (235, 4),
        };
        match purpose {
            Purpose::Drawing => Some((layer, drawing)),
            Purpose::Label if self.is_conductor() || self == Layer::Nwell => Some((layer, 5)),
            Purpose::Pin if self.is_conductor() || self == Layer::Nwell => Some((layer, 16)),
            _ => None,
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<(Layer, Purpose)> {
        for candidate in Layer::ALL {
            for purpose in [Purpose::Drawing, Purpose::Label, Purpose::Pin] {
                if candidate.gds(purpose) == Some((layer, datatype)) {
                    return Some((candidate, purpose));
                }
            }
        }
        None
    }

    pub fn is_conductor(self) -> bool {
        matches!(self, Layer::Li | Layer::Met1 | Layer::Met2)
    }

    /// Routing layer name in the kit's technology LEF
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            _ => None,
        }
    }
}

/// MOSFET kinds that the library draws
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum MosKind {
    Nfet,
    Pfet,
    NfetLvt,
    PfetLvt,
    PfetHvt,
}

impl MosKind {
    pub const ALL: [MosKind; 5] = [
        MosKind::Nfet,
        MosKind::Pfet,
        MosKind::NfetLvt,
        MosKind::PfetLvt,
        MosKind::PfetHvt,
    ];

    pub fn name(self) -> &'static str {
        match self {
            MosKind::Nfet => "nfet_01v8",
            MosKind::Pfet => "pfet_01v8",
            MosKind::NfetLvt => "nfet_01v8_lvt",
            MosKind::PfetLvt => "pfet_01v8_lvt",
            MosKind::PfetHvt => "pfet_01v8_hvt",
        }
    }

    pub fn model(self) -> String {
        format!("sky130_fd_pr__{}", self.name())
    }

    pub fn from_name(name: &str) -> Option<MosKind> {
        MosKind::ALL
            .into_iter()
            .find(|k| k.name() == name || k.model() == name)
    }

    pub fn is_p(self) -> bool {
        matches!(self, MosKind::Pfet | MosKind::PfetLvt | MosKind::PfetHvt)
    }

    pub fn is_lvt(self) -> bool {
        matches!(self, MosKind::NfetLvt | MosKind::PfetLvt)
    }

    pub fn is_hvt(self) -> bool {
        self == MosKind::PfetHvt
    }

    /// Implant over the source and drain
    pub fn implant(self) -> Layer {
        if self.is_p() {
            Layer::Psdm
        } else {
            Layer::Nsdm
        }
    }
}

/// One design rule: its name in the kit's periphery rules and its value in nm (or nm2 for areas)
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    pub value: i64,
}

const fn rule(name: &'static str, value: i64) -> Rule {
    Rule { name, value }
}

// Wells and diffusion
pub const NWELL_WIDTH: Rule = rule("nwell.1", 840);
pub const NWELL_SPACE: Rule = rule("nwell.2a", 1270);
pub const DIFF_WIDTH: Rule = rule("difftap.1", 150);
pub const DIFFTAP_SPACE: Rule = rule("difftap.3", 270);
pub const NWELL_ENCLOSE_PDIFF: Rule = rule("difftap.8", 180);
pub const NWELL_SPACE_NDIFF: Rule = rule("difftap.9", 340);
pub const NWELL_ENCLOSE_NTAP: Rule = rule("difftap.10", 180);
pub const NWELL_SPACE_PTAP: Rule = rule("difftap.11", 130);

// Deep n-well and the n-well ring over its edge
pub const DNWELL_WIDTH: Rule = rule("dnwell.2", 3000);
pub const DNWELL_SPACE: Rule = rule("dnwell.3", 6300);
pub const NWELL_ENCLOSE_DNWELL: Rule = rule("nwell.5", 400);
pub const DNWELL_ENCLOSE_NWELL_HOLE: Rule = rule("nwell.6", 1030);
pub const NWELL_SPACE_DNWELL: Rule = rule("nwell.7", 4500);

// Poly
pub const POLY_WIDTH: Rule = rule("poly.1a", 150);
pub const POLY_SPACE: Rule = rule("poly.2", 210);
pub const POLY_SPACE_DIFF: Rule = rule("poly.4", 75);
pub const DIFF_EXTEND_GATE: Rule = rule("poly.7", 250);
pub const POLY_EXTEND_DIFF: Rule = rule("poly.8", 130);

// Precision poly resistors
pub const RES_CONTACT_WIDTH: Rule = rule("licon.1b", 190);
pub const RES_CONTACT_LENGTH: Rule = rule("licon.1c", 2000);
pub const RPM_WIDTH: Rule = rule("rpm.1a", 1270);
pub const RPM_ENCLOSE_POLY: Rule = rule("rpm.3", 200);
pub const RES_SPACE_DIFF: Rule = rule("poly.9", 480);

// Local interconnect contact
pub const LICON_SIZE: Rule = rule("licon.1", 170);
pub const LICON_SPACE: Rule = rule("licon.2", 170);
pub const DIFF_ENCLOSE_LICON: Rule = rule("licon.5a", 40);
pub const DIFF_ENCLOSE_LICON_ONE: Rule = rule("licon.5c", 60);
pub const TAP_ENCLOSE_LICON_ONE: Rule = rule("licon.7", 120);
pub const POLY_ENCLOSE_LICON: Rule = rule("licon.8", 50);
pub const POLY_ENCLOSE_LICON_ONE: Rule = rule("licon.8a", 80);
pub const LICON_SPACE_GATE: Rule = rule("licon.11", 55);
pub const NPC_SPACE_DIFF_LICON: Rule = rule("licon.13", 90);
pub const POLY_LICON_SPACE_DIFF: Rule = rule("licon.14", 190);
pub const NPC_ENCLOSE_POLY_LICON: Rule = rule("licon.15", 100);
pub const NPC_WIDTH: Rule = rule("npc.1", 270);

// Implants and threshold adjust
pub const IMPLANT_WIDTH: Rule = rule("nsd.1", 380);
pub const IMPLANT_ENCLOSE_DIFF: Rule = rule("nsd.5a", 125);
pub const IMPLANT_SPACE_OPPOSITE: Rule = rule("nsd.7", 130);
pub const LVTN_WIDTH: Rule = rule("lvtn.1a", 380);
pub const LVTN_ENCLOSE_GATE: Rule = rule("lvtn.4b", 180);
pub const LVTN_SPACE_GATE: Rule = rule("lvtn.3a", 180);
pub const LVTN_SPACE_PDIFF: Rule = rule("lvtn.3b", 235);
pub const LVTN_SPACE_HVTP: Rule = rule("lvtn.9", 380);
pub const HVTP_WIDTH: Rule = rule("hvtp.1", 380);
pub const HVTP_ENCLOSE_GATE: Rule = rule("hvtp.3", 180);
pub const HVTP_SPACE_GATE: Rule = rule("hvtp.4", 180);

// Local interconnect
pub const LI_WIDTH: Rule = rule("li.1", 170);
pub const LI_SPACE: Rule = rule("li.3", 170);
pub const LI_ENCLOSE_LICON_ONE: Rule = rule("li.5", 80);
pub const LI_AREA: Rule = rule("li.6", 56_100);

// Metal 1 and its contacts
pub const MCON_SIZE: Rule = rule("ct.1", 170);
pub const MCON_SPACE: Rule = rule("ct.2", 190);
pub const MET1_WIDTH: Rule = rule("m1.1", 140);
pub const MET1_SPACE: Rule = rule("m1.2", 140);
pub const MET1_ENCLOSE_MCON: Rule = rule("m1.4", 30);
pub const MET1_ENCLOSE_MCON_ONE: Rule = rule("m1.5", 60);
pub const MET1_AREA: Rule = rule("m1.6", 83_000);

// Via 1 and metal 2
pub const VIA1_SIZE: Rule = rule("via.1a", 150);
pub const VIA1_SPACE: Rule = rule("via.2", 170);
pub const MET1_ENCLOSE_VIA1: Rule = rule("via.4a", 55);
pub const MET1_ENCLOSE_VIA1_ONE: Rule = rule("via.5a", 85);
pub const MET2_WIDTH: Rule = rule("m2.1", 140);
pub const MET2_SPACE: Rule = rule("m2.2", 140);
pub const MET2_ENCLOSE_VIA1: Rule = rule("m2.4", 55);
pub const MET2_ENCLOSE_VIA1_ONE: Rule = rule("m2.5", 85);

/// Every rule above, for the consistency test
pub const RULES: &[Rule] = &[
    NWELL_WIDTH,
    NWELL_SPACE,
    DIFF_WIDTH,
    DIFFTAP_SPACE,
    NWELL_ENCLOSE_PDIFF,
    NWELL_SPACE_NDIFF,
    NWELL_ENCLOSE_NTAP,
    NWELL_SPACE_PTAP,
    DNWELL_WIDTH,
    DNWELL_SPACE,
    NWELL_ENCLOSE_DNWELL,
    DNWELL_ENCLOSE_NWELL_HOLE,
    NWELL_SPACE_DNWELL,
    POLY_WIDTH,
    POLY_SPACE,
    POLY_SPACE_DIFF,
    DIFF_EXTEND_GATE,
    POLY_EXTEND_DIFF,
    RES_CONTACT_WIDTH,
    RES_CONTACT_LENGTH,
    RPM_WIDTH,
    RPM_ENCLOSE_POLY,
    RES_SPACE_DIFF,
    LICON_SIZE,
    LICON_SPACE,
    DIFF_ENCLOSE_LICON,
    DIFF_ENCLOSE_LICON_ONE,
    TAP_ENCLOSE_LICON_ONE,
    POLY_ENCLOSE_LICON,
    POLY_ENCLOSE_LICON_ONE,
    LICON_SPACE_GATE,
    NPC_SPACE_DIFF_LICON,
    POLY_LICON_SPACE_DIFF,
    NPC_ENCLOSE_POLY_LICON,
    NPC_WIDTH,
    IMPLANT_WIDTH,
    IMPLANT_ENCLOSE_DIFF,
    IMPLANT_SPACE_OPPOSITE,
    LVTN_WIDTH,
    LVTN_ENCLOSE_GATE,
    LVTN_SPACE_GATE,
    LVTN_SPACE_PDIFF,
    LVTN_SPACE_HVTP,
    HVTP_WIDTH,
    HVTP_ENCLOSE_GATE,
    HVTP_SPACE_GATE,
    LI_WIDTH,
    LI_SPACE,
    LI_ENCLOSE_LICON_ONE,
    LI_AREA,
    MCON_SIZE,
    MCON_SPACE,
    MET1_WIDTH,
    MET1_SPACE,
    MET1_ENCLOSE_MCON,
    MET1_ENCLOSE_MCON_ONE,
    MET1_AREA,
    VIA1_SIZE,
    VIA1_SPACE,
    MET1_ENCLOSE_VIA1,
    MET1_ENCLOSE_VIA1_ONE,
    MET2_WIDTH,
    MET2_SPACE,
    MET2_ENCLOSE_VIA1,
    MET2_ENCLOSE_VIA1_ONE,
];

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_on_grid_and_names_unique() {
        let mut names: Vec<&str> = RULES.iter().map(|r| r.name).collect();
        names.sort();
        names.dedup();
        assert_eq!(names.len(), RULES.len());
        for r in RULES.iter().filter(|r| !r.name.ends_with(".6")) {
            assert_eq!(r.value % crate::geometry::GRID, 0, "{} off grid", r.name);
        }
    }

    #[test]
    fn gds_numbers_round_trip() {
        for layer in Layer::ALL {
            let (number, datatype) = layer.gds(Purpose::Drawing).unwrap();
            assert_eq!(
                Layer::from_gds(number, datatype),
                Some((layer, Purpose::Drawing))
            );
        }
        assert_eq!(Layer::from_gds(68, 5), Some((Layer::Met1, Purpose::Label)));
        assert_eq!(Layer::from_gds(1, 0), None);
    }
}
