// Cell descriptions in TOML, turned into primitive specifications

use std::fmt;
use std::path::Path;

use serde::Deserialize;

use crate::device::{DeviceError, Mosfet};
use crate::geometry::from_um;
use crate::pattern::{Pattern, PatternError};
use crate::primitive::{Member, PairSpec};
use crate::resistor::{PolyResistor, ResistorError};
use crate::resistor_array::{ResistorSpec, ResistorString};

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

#[derive(Debug)]
pub enum DescribeError {
    Read(String),
    Syntax(String),
    Primitive(String),
    Device(DeviceError),
    Pattern(PatternError),
    Name(String),
    EndDummies { cell: String },
    DeepWell { cell: String, device: String },
    Resistor(ResistorError),
    Strings { cell: String, detail: String },
}

impl fmt::Display for DescribeError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            DescribeError::Read(detail) => write!(f, "cannot read description: {detail}"),
            DescribeError::Syntax(detail) => write!(f, "description does not parse: {detail}"),
            DescribeError::Primitive(name) => {
                write!(
                    f,
                    "primitive \"{name}\" is not known (known: pair, array, resistor)"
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
            DescribeError::Resistor(error) => write!(f, "{error}"),
            DescribeError::Strings { cell, detail } => write!(f, "{cell}: {detail}"),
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

pub fn read_pair(path: &Path) -> Result<PairSpec, DescribeError> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| DescribeError::Read(format!("{}: {e}", path.display())))?;
    parse_pair(&text)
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
    Resistor(ResistorSpec),
}

impl Described {
    pub fn name(&self) -> &str {
        match self {
            Described::Pair(spec) => &spec.name,
            Described::Resistor(spec) => &spec.name,
        }
    }

    /// The matched groups of transistors, each with its own pattern and ring, that the layout
    /// checks judge; a resistor array has none
    pub fn groups(&self) -> Vec<PairSpec> {
        match self {
            Described::Pair(spec) => vec![spec.clone()],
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
        Some("resistor") => parse_resistor(text).map(Described::Resistor),
        Some(other) => Err(DescribeError::Primitive(other.to_string())),
    }
}

pub fn read(path: &Path) -> Result<Described, DescribeError> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| DescribeError::Read(format!("{}: {e}", path.display())))?;
    parse(&text)
}
