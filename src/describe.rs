// Cell descriptions in TOML, turned into primitive specifications

use std::fmt;
use std::path::Path;

use serde::Deserialize;

use crate::complementary::{ComplementaryError, ComplementarySpec};
use crate::device::{DeviceError, Mosfet};
use crate::geometry::from_um;
use crate::pattern::{Pattern, PatternError};
use crate::primitive::{Member, PairSpec};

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
    EndDummies { cell: String },
    DeepWell { cell: String, device: String },
    Complementary(ComplementaryError),
}

impl fmt::Display for DescribeError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            DescribeError::Read(detail) => write!(f, "cannot read description: {detail}"),
            DescribeError::Syntax(detail) => write!(f, "description does not parse: {detail}"),
            DescribeError::Primitive(name) => {
                write!(
                    f,
                    "primitive \"{name}\" is not known (known: pair, array, complementary)"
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

/// A cell description of any primitive
#[derive(Debug, Clone)]
pub enum Described {
    Pair(PairSpec),
    Complementary(ComplementarySpec),
}

impl Described {
    pub fn name(&self) -> &str {
        match self {
            Described::Pair(spec) => &spec.name,
            Described::Complementary(spec) => &spec.name,
        }
    }

    /// The matched groups of transistors, each with its own pattern and ring, that the layout
    /// checks judge
    pub fn groups(&self) -> Vec<PairSpec> {
        match self {
            Described::Pair(spec) => vec![spec.clone()],
            Described::Complementary(spec) => spec.groups(),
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
        Some(other) => Err(DescribeError::Primitive(other.to_string())),
    }
}

pub fn read(path: &Path) -> Result<Described, DescribeError> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| DescribeError::Read(format!("{}: {e}", path.display())))?;
    parse(&text)
}
