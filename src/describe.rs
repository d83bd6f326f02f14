// Cell descriptions in TOML, turned into primitive specifications

use std::fmt;
use std::path::Path;

use serde::Deserialize;

use crate::complementary::{ComplementaryError, ComplementarySpec};
use crate::device::{DeviceError, Mosfet};
use crate::geometry::from_um;
use crate::mirror::{MirrorSpec, cascode_name};
use crate::pattern::{Pattern, PatternError};
use crate::primitive::{Member, PairSpec};
use crate::resistor::{PolyResistor, ResistorError};
use crate::resistor_array::{ResistorSpec, ResistorString};
use crate::tiler::distinct;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PairFile {
    name: String,
    kit: String,
    primitive: String,
    device: String,
    w: f64,
    l: f64,
    #[serde(default = "one")]
    fingers: u32,
    pattern: String,
    #[serde(default)]
    dummies: Dummies,
    ring: String,
    deep_nwell: Option<String>,
    ports: Option<Vec<String>>,
    member: Vec<MemberFile>,
}

fn one() -> u32 {
    1
}

/// `dummies = 2` or `dummies = true` (one finger); a matched row without them is refused
#[derive(Debug, Deserialize)]
#[serde(untagged)]
enum Dummies {
    Flag(bool),
    Count(u32),
}

impl Default for Dummies {
    fn default() -> Self {
        Dummies::Count(1)
    }
}

impl Dummies {
    fn count(&self) -> u32 {
        match self {
            Dummies::Flag(true) => 1,
            Dummies::Flag(false) => 0,
            Dummies::Count(count) => *count,
        }
    }
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MemberFile {
    letter: char,
    name: String,
    units: usize,
    drain: String,
    gate: String,
    source: String,
}

/// One device of a complementary pair
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceFile {
    device: String,
    w: f64,
    l: f64,
    #[serde(default = "one")]
    fingers: u32,
    #[serde(default)]
    dummies: Dummies,
    drain: String,
    gate: String,
    source: String,
    ring: String,
    deep_nwell: Option<String>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ComplementaryFile {
    name: String,
    kit: String,
    primitive: String,
    ports: Option<Vec<String>>,
    nfet: DeviceFile,
    pfet: DeviceFile,
}

#[derive(Debug)]
pub enum DescribeError {
    Read(String),
    Syntax(String),
    Primitive(String),
    Device(DeviceError),
    Pattern(PatternError),
    Name(String),
    EndDummies {
        cell: String,
    },
    DeepWell {
        cell: String,
        device: String,
    },
    Complementary(ComplementaryError),
    Resistor(ResistorError),
    Strings {
        cell: String,
        detail: String,
    },
    /// a rule of one primitive, named in the message
    Rule {
        cell: String,
        rule: &'static str,
        detail: String,
    },
}

impl fmt::Display for DescribeError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            DescribeError::Read(detail) => write!(f, "cannot read description: {detail}"),
            DescribeError::Syntax(detail) => write!(f, "description does not parse: {detail}"),
            DescribeError::Primitive(name) => {
                write!(
                    f,
                    "primitive \"{name}\" is not known (known: pair, array, complementary, mirror, resistor)"
                )
            }
            DescribeError::EndDummies { cell } => write!(
                f,
                "{cell}: end-dummy rule: every matched row has at least one dummy finger at each end, so dummies = 0 or false is refused"
            ),
            DescribeError::DeepWell { cell, device } => write!(
                f,
                "{cell}: deep_nwell isolates a p-well, so it takes an nfet, not {device}"
            ),
            DescribeError::Device(error) => write!(f, "{error}"),
            DescribeError::Pattern(error) => write!(f, "{error}"),
            DescribeError::Name(detail) => write!(f, "{detail}"),
            DescribeError::Complementary(error) => write!(f, "{error}"),
            DescribeError::Resistor(error) => write!(f, "{error}"),
            DescribeError::Strings { cell, detail } => write!(f, "{cell}: {detail}"),
            DescribeError::Rule { cell, rule, detail } => {
                write!(f, "{cell}: {rule} rule: {detail}")
            }
        }
    }
}

impl std::error::Error for DescribeError {}

pub(crate) fn plain_name(text: &str) -> bool {
    let mut chars = text.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic())
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

pub fn parse_pair(text: &str) -> Result<PairSpec, DescribeError> {
    let file: PairFile = toml::from_str(text).map_err(|e| DescribeError::Syntax(e.to_string()))?;
    let array = match file.primitive.as_str() {
        "pair" => false,
        "array" => true,
        _ => return Err(DescribeError::Primitive(file.primitive)),
    };
    let mos = Mosfet::new(
        &file.kit,
        &file.device,
        from_um(file.w),
        from_um(file.l),
        file.fingers,
    )
    .map_err(DescribeError::Device)?;
    let pattern = Pattern::parse(&file.pattern).map_err(DescribeError::Pattern)?;
    let dummies = file.dummies.count();
    if dummies == 0 {
        return Err(DescribeError::EndDummies { cell: file.name });
    }
    if file.deep_nwell.is_some() && mos.kind.is_p() {
        return Err(DescribeError::DeepWell {
            cell: file.name,
            device: mos.kind.name().to_string(),
        });
    }
    let mut names = vec![file.name.clone(), file.ring.clone()];
    names.extend(file.deep_nwell.iter().cloned());
    for m in &file.member {
        names.extend([
            m.name.clone(),
            m.drain.clone(),
            m.gate.clone(),
            m.source.clone(),
        ]);
    }
    if let Some(bad) = names.iter().find(|n| !plain_name(n)) {
        return Err(DescribeError::Name(format!(
            "\"{bad}\" is not a plain name (a letter, then letters, digits or _)"
        )));
    }
    let members = file
        .member
        .into_iter()
        .map(|m| Member {
            letter: m.letter,
            name: m.name,
            units: m.units,
            drain: m.drain,
            gate: m.gate,
            source: m.source,
        })
        .collect();
    Ok(PairSpec {
        name: file.name,
        mos,
        pattern,
        members,
        array,
        dummies,
        ring: file.ring,
        deep_nwell: file.deep_nwell,
        ports: file.ports,
    })
}

fn plain_names<'a>(names: impl Iterator<Item = &'a String>) -> Result<(), DescribeError> {
    for name in names {
        if !plain_name(name) {
            return Err(DescribeError::Name(format!(
                "\"{name}\" is not a plain name (a letter, then letters, digits or _)"
            )));
        }
    }
    Ok(())
}

/// One device as a group of one unit, named MN or MP
fn device_group(
    cell: &str,
    kit: &str,
    member: &str,
    file: DeviceFile,
) -> Result<PairSpec, DescribeError> {
    let mos = Mosfet::new(
        kit,
        &file.device,
        from_um(file.w),
        from_um(file.l),
        file.fingers,
    )
    .map_err(DescribeError::Device)?;
    let dummies = file.dummies.count();
    if dummies == 0 {
        return Err(DescribeError::EndDummies {
            cell: cell.to_string(),
        });
    }
    if file.deep_nwell.is_some() && mos.kind.is_p() {
        return Err(DescribeError::DeepWell {
            cell: cell.to_string(),
            device: mos.kind.name().to_string(),
        });
    }
    plain_names(
        [&file.drain, &file.gate, &file.source, &file.ring]
            .into_iter()
            .chain(file.deep_nwell.iter()),
    )?;
    Ok(PairSpec {
        name: cell.to_string(),
        mos,
        pattern: Pattern::parse("A").map_err(DescribeError::Pattern)?,
        members: vec![Member {
            letter: 'A',
            name: member.to_string(),
            units: 1,
            drain: file.drain,
            gate: file.gate,
            source: file.source,
        }],
        array: false,
        dummies,
        ring: file.ring,
        deep_nwell: file.deep_nwell,
        ports: None,
    })
}

pub fn parse_complementary(text: &str) -> Result<ComplementarySpec, DescribeError> {
    let file: ComplementaryFile =
        toml::from_str(text).map_err(|e| DescribeError::Syntax(e.to_string()))?;
    if file.primitive != "complementary" {
        return Err(DescribeError::Primitive(file.primitive));
    }
    plain_names(std::iter::once(&file.name).chain(file.ports.iter().flatten()))?;
    let spec = ComplementarySpec {
        nfet: device_group(&file.name, &file.kit, "MN", file.nfet)?,
        pfet: device_group(&file.name, &file.kit, "MP", file.pfet)?,
        name: file.name,
        ports: file.ports,
    };
    match spec.refusal() {
        Some(error) => Err(DescribeError::Complementary(error)),
        None => Ok(spec),
    }
}

pub fn read_pair(path: &Path) -> Result<PairSpec, DescribeError> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| DescribeError::Read(format!("{}: {e}", path.display())))?;
    parse_pair(&text)
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MirrorFile {
    name: String,
    kit: String,
    primitive: String,
    device: String,
    w: f64,
    l: f64,
    #[serde(default = "one")]
    fingers: u32,
    ratio: String,
    units: usize,
    pattern: String,
    gate: String,
    source: String,
    ring: String,
    #[serde(default)]
    dummies: Dummies,
    ports: Option<Vec<String>>,
    cascode: Option<CascodeFile>,
    member: Vec<MirrorMemberFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CascodeFile {
    device: String,
    w: f64,
    l: f64,
    #[serde(default = "one")]
    fingers: u32,
    gate: String,
}

/// `gate` is read only to refuse a member whose gate is not the shared one
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MirrorMemberFile {
    letter: char,
    name: String,
    drain: String,
    node: Option<String>,
    gate: Option<String>,
}

/// Whole parts of at least 1 between colons, such as 1:1:2
fn ratio_parts(text: &str) -> Option<Vec<usize>> {
    text.split(':')
        .map(|part| {
            let part = part.trim();
            if part.is_empty() || !part.chars().all(|c| c.is_ascii_digit()) {
                return None;
            }
            part.parse::<usize>().ok().filter(|&n| n >= 1)
        })
        .collect()
}

pub fn parse_mirror(text: &str) -> Result<MirrorSpec, DescribeError> {
    let file: MirrorFile =
        toml::from_str(text).map_err(|e| DescribeError::Syntax(e.to_string()))?;
    let cell = file.name.clone();
    let refuse = |rule: &'static str, detail: String| DescribeError::Rule {
        cell: cell.clone(),
        rule,
        detail,
    };
    if file.primitive != "mirror" {
        return Err(DescribeError::Primitive(file.primitive));
    }
    let mos = Mosfet::new(
        &file.kit,
        &file.device,
        from_um(file.w),
        from_um(file.l),
        file.fingers,
    )
    .map_err(DescribeError::Device)?;
    let cascode_mos = match &file.cascode {
        Some(cascode) => Some(
            Mosfet::new(
                &file.kit,
                &cascode.device,
                from_um(cascode.w),
                from_um(cascode.l),
                cascode.fingers,
            )
            .map_err(DescribeError::Device)?,
        ),
        None => None,
    };
    let pattern = Pattern::parse(&file.pattern).map_err(DescribeError::Pattern)?;
    let dummies = file.dummies.count();
    if dummies == 0 {
        return Err(DescribeError::EndDummies { cell });
    }

    // names
    let mut names = vec![
        file.name.clone(),
        file.gate.clone(),
        file.source.clone(),
        file.ring.clone(),
    ];
    names.extend(file.cascode.iter().map(|c| c.gate.clone()));
    for m in &file.member {
        names.extend([m.name.clone(), m.drain.clone()]);
        names.extend(m.node.iter().chain(m.gate.iter()).cloned());
    }
    if let Some(bad) = names.iter().find(|n| !plain_name(n)) {
        return Err(DescribeError::Name(format!(
            "\"{bad}\" is not a plain name (a letter, then letters, digits or _)"
        )));
    }

    // mirror rule: one shared gate and source, a drain of its own for every member
    let members = &file.member;
    if members.len() < 2 {
        return Err(refuse(
            "mirror",
            format!(
                "a mirror has a reference and at least one output, and the description lists {} member{}",
                members.len(),
                if members.len() == 1 { "" } else { "s" }
            ),
        ));
    }
    for (k, m) in members.iter().enumerate() {
        if let Some(gate) = m.gate.as_ref().filter(|g| **g != file.gate) {
            let role = if k == 0 { "reference" } else { "output" };
            return Err(refuse(
                "mirror",
                format!(
                    "{role} member {} has its gate on {gate}, but every unit of a mirror shares gate {}",
                    m.name, file.gate
                ),
            ));
        }
    }
    if file.gate == file.ring {
        return Err(refuse(
            "mirror",
            format!(
                "gate {} is the ring net, which holds the dummies off, so every unit would be off",
                file.gate
            ),
        ));
    }
    for (k, m) in members.iter().enumerate() {
        if m.drain == file.source {
            return Err(refuse(
                "mirror",
                format!(
                    "member {} has its drain on the source {}",
                    m.name, file.source
                ),
            ));
        }
        if let Some(other) = members[..k].iter().find(|o| o.drain == m.drain) {
            return Err(refuse(
                "mirror",
                format!(
                    "members {} and {} share drain {}, so they are one member",
                    other.name, m.name, m.drain
                ),
            ));
        }
    }

    // ratio rule
    let ratio = ratio_parts(&file.ratio).ok_or_else(|| {
        refuse(
            "ratio",
            format!(
                "\"{}\" is not whole parts of at least 1 between colons, such as 1:1:2",
                file.ratio
            ),
        )
    })?;
    if ratio.len() != members.len() {
        return Err(refuse(
            "ratio",
            format!(
                "{} has {} part{} for {} members, one part a member with the reference first",
                file.ratio,
                ratio.len(),
                if ratio.len() == 1 { "" } else { "s" },
                members.len()
            ),
        ));
    }
    let sum: usize = ratio.iter().sum();
    if file.units == 0 || !file.units.is_multiple_of(sum) {
        return Err(refuse(
            "ratio",
            format!(
                "{} takes a multiple of {sum} units, and the description asks for {}",
                file.ratio, file.units
            ),
        ));
    }

    // cascode rule: a node for every member exactly when there is a cascode row
    if let Some(cascode_mos) = cascode_mos {
        if cascode_mos.kind.is_p() != mos.kind.is_p() {
            return Err(refuse(
                "cascode",
                format!(
                    "the cascode of a {} mirror is a {}, not {}",
                    mos.kind.name(),
                    if mos.kind.is_p() { "pfet" } else { "nfet" },
                    cascode_mos.kind.name()
                ),
            ));
        }
        let cascode_gate = &file.cascode.as_ref().expect("cascode read").gate;
        if *cascode_gate == file.ring || *cascode_gate == file.source {
            return Err(refuse(
                "cascode",
                format!(
                    "cascode gate {cascode_gate} is the source or ring net, so every cascode would be off"
                ),
            ));
        }
        for (k, m) in members.iter().enumerate() {
            let Some(node) = &m.node else {
                return Err(refuse(
                    "cascode",
                    format!(
                        "member {} gives no node, and every member of a cascoded mirror needs one between its unit and its cascode",
                        m.name
                    ),
                ));
            };
            let clash = if *node == file.source || *node == file.ring {
                Some("the source or ring net".to_string())
            } else if node == cascode_gate {
                Some("the cascode gate".to_string())
            } else if let Some(other) = members.iter().find(|o| o.drain == *node) {
                Some(format!("the drain of {}", other.name))
            } else {
                members[..k]
                    .iter()
                    .find(|o| o.node.as_ref() == Some(node))
                    .map(|other| format!("the node of {}", other.name))
            };
            if let Some(clash) = clash {
                return Err(refuse(
                    "cascode",
                    format!("node {node} of member {} is also {clash}", m.name),
                ));
            }
        }
    } else if let Some(m) = members.iter().find(|m| m.node.is_some()) {
        return Err(refuse(
            "cascode",
            format!(
                "member {} gives node {}, but the description has no [cascode] to put above it",
                m.name,
                m.node.as_ref().unwrap()
            ),
        ));
    }

    // the two groups
    let per_part = file.units / sum;
    let units: Vec<Member> = members
        .iter()
        .zip(&ratio)
        .map(|(m, part)| Member {
            letter: m.letter,
            name: m.name.clone(),
            units: part * per_part,
            drain: m.node.clone().unwrap_or_else(|| m.drain.clone()),
            gate: file.gate.clone(),
            source: file.source.clone(),
        })
        .collect();
    let cascodes: Option<Vec<Member>> = file.cascode.as_ref().map(|cascode| {
        members
            .iter()
            .zip(&units)
            .map(|(m, unit)| Member {
                letter: m.letter,
                name: cascode_name(&m.name),
                units: unit.units,
                drain: m.drain.clone(),
                gate: cascode.gate.clone(),
                source: unit.drain.clone(),
            })
            .collect()
    });
    let every_name: Vec<&String> = units
        .iter()
        .chain(cascodes.iter().flatten())
        .map(|m| &m.name)
        .collect();
    if let Some((k, name)) = every_name
        .iter()
        .enumerate()
        .find(|(k, name)| every_name[..*k].contains(name))
        .map(|(k, name)| (k, name.to_string()))
    {
        let what = if k < units.len() { "member" } else { "cascode" };
        return Err(refuse(
            "mirror",
            format!(
                "{what} name {name} is used twice (a cascode takes its member's name with K for M)"
            ),
        ));
    }

    // ports: outputs, nodes, gates, source and ring
    let ports = file.ports.clone().unwrap_or_else(|| {
        let nets = members
            .iter()
            .map(|m| &m.drain)
            .chain(members.iter().filter_map(|m| m.node.as_ref()))
            .chain(std::iter::once(&file.gate))
            .chain(file.cascode.iter().map(|c| &c.gate))
            .chain([&file.source, &file.ring]);
        distinct(nets)
    });
    let group = |mos: Mosfet, members: Vec<Member>, ports: Option<Vec<String>>| PairSpec {
        name: file.name.clone(),
        mos,
        pattern: pattern.clone(),
        members,
        array: true,
        dummies,
        ring: file.ring.clone(),
        deep_nwell: None,
        ports,
    };
    Ok(MirrorSpec {
        units: group(mos, units, Some(ports)),
        cascodes: cascode_mos
            .zip(cascodes)
            .map(|(mos, members)| group(mos, members, None)),
        ratio,
    })
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ResistorFile {
    name: String,
    kit: String,
    primitive: String,
    device: String,
    w: f64,
    l: f64,
    pattern: String,
    #[serde(default)]
    dummies: Dummies,
    ring: String,
    ports: Option<Vec<String>>,
    string: Vec<StringFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct StringFile {
    letter: char,
    name: String,
    units: usize,
    ends: [String; 2],
}

pub fn parse_resistor(text: &str) -> Result<ResistorSpec, DescribeError> {
    let file: ResistorFile =
        toml::from_str(text).map_err(|e| DescribeError::Syntax(e.to_string()))?;
    if file.primitive != "resistor" {
        return Err(DescribeError::Primitive(file.primitive));
    }
    let unit = PolyResistor::new(&file.kit, &file.device, from_um(file.w), from_um(file.l))
        .map_err(DescribeError::Resistor)?;
    let pattern = Pattern::parse(&file.pattern).map_err(DescribeError::Pattern)?;
    let dummies = file.dummies.count();
    if dummies == 0 {
        return Err(DescribeError::EndDummies { cell: file.name });
    }

    let mut names = vec![file.name.clone(), file.ring.clone()];
    names.extend(file.ports.iter().flatten().cloned());
    for string in &file.string {
        names.push(string.name.clone());
        names.extend(string.ends.iter().cloned());
    }
    if let Some(bad) = names.iter().find(|n| !plain_name(n)) {
        return Err(DescribeError::Name(format!(
            "\"{bad}\" is not a plain name (a letter, then letters, digits or _)"
        )));
    }
    let refuse = |detail: String| DescribeError::Strings {
        cell: file.name.clone(),
        detail,
    };
    if file.string.is_empty() {
        return Err(refuse(
            "a resistor array has at least one [[string]]".into(),
        ));
    }
    let strings: Vec<ResistorString> = file
        .string
        .into_iter()
        .map(|s| ResistorString {
            letter: s.letter,
            name: s.name,
            units: s.units,
            ends: s.ends,
        })
        .collect();

    // every string runs between two nets of its own choice, and its joints are nets of no one else
    let ends: Vec<&String> = strings.iter().flat_map(|s| s.ends.iter()).collect();
    for (k, string) in strings.iter().enumerate() {
        let name = &string.name;
        if strings[..k].iter().any(|s| &s.name == name) {
            return Err(refuse(format!("string name {name} is given twice")));
        }
        if string.ends[0] == string.ends[1] {
            return Err(refuse(format!(
                "string {name} has both ends on {}, so nothing flows through it",
                string.ends[0]
            )));
        }
        for joint in (1..string.units).map(|j| string.node(j)) {
            let taken = ends.iter().any(|end| **end == joint)
                || joint == file.ring
                || file.ports.iter().flatten().any(|port| *port == joint)
                || strings.iter().any(|other| {
                    other.name != *name && (1..other.units).any(|j| other.node(j) == joint)
                });
            if taken {
                return Err(refuse(format!(
                    "joint {joint} of string {name} is also the name of another net"
                )));
            }
        }
    }
    Ok(ResistorSpec {
        name: file.name,
        unit,
        pattern,
        strings,
        dummies,
        ring: file.ring,
        ports: file.ports,
    })
}

/// A cell description of any primitive
#[derive(Debug, Clone)]
pub enum Described {
    Pair(PairSpec),
    Complementary(ComplementarySpec),
    Mirror(MirrorSpec),
    Resistor(ResistorSpec),
}

impl Described {
    pub fn name(&self) -> &str {
        match self {
            Described::Pair(spec) => &spec.name,
            Described::Complementary(spec) => &spec.name,
            Described::Mirror(spec) => &spec.units.name,
            Described::Resistor(spec) => &spec.name,
        }
    }

    /// The matched groups of transistors, each with its own pattern and ring, that the layout
    /// checks judge; a mirror gives its unit rows and its cascode rows as two groups, and a
    /// resistor array has none
    pub fn groups(&self) -> Vec<PairSpec> {
        match self {
            Described::Pair(spec) => vec![spec.clone()],
            Described::Complementary(spec) => spec.groups(),
            Described::Mirror(spec) => spec.groups(),
            Described::Resistor(_) => Vec::new(),
        }
    }
}

#[derive(Debug, Deserialize)]
struct Kind {
    primitive: Option<String>,
}

pub fn parse(text: &str) -> Result<Described, DescribeError> {
    let kind: Kind = toml::from_str(text).map_err(|e| DescribeError::Syntax(e.to_string()))?;
    match kind.primitive.as_deref() {
        Some("pair" | "array") | None => parse_pair(text).map(Described::Pair),
        Some("complementary") => parse_complementary(text).map(Described::Complementary),
        Some("mirror") => parse_mirror(text).map(Described::Mirror),
        Some("resistor") => parse_resistor(text).map(Described::Resistor),
        Some(other) => Err(DescribeError::Primitive(other.to_string())),
    }
}

pub fn read(path: &Path) -> Result<Described, DescribeError> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| DescribeError::Read(format!("{}: {e}", path.display())))?;
    parse(&text)
}
