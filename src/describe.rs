// Cell descriptions in TOML, turned into primitive specifications

use std::fmt;
use std::path::Path;

use serde::Deserialize;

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
    dummies: bool,
    ring: String,
    ports: Option<Vec<String>>,
    member: Vec<MemberFile>,
}

fn one() -> u32 {
    1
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
}

impl fmt::Display for DescribeError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            DescribeError::Read(detail) => write!(f, "cannot read description: {detail}"),
            DescribeError::Syntax(detail) => write!(f, "description does not parse: {detail}"),
            DescribeError::Primitive(name) => {
                write!(f, "primitive \"{name}\" is not known (known: pair)")
            }
            DescribeError::Device(error) => write!(f, "{error}"),
            DescribeError::Pattern(error) => write!(f, "{error}"),
            DescribeError::Name(detail) => write!(f, "{detail}"),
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
    if file.primitive != "pair" {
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
    let pattern = Pattern::parse(&file.pattern).map_err(DescribeError::Pattern)?;
    let mut names = vec![file.name.clone(), file.ring.clone()];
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
        dummies: file.dummies,
        ring: file.ring,
        ports: file.ports,
    })
}

pub fn read_pair(path: &Path) -> Result<PairSpec, DescribeError> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| DescribeError::Read(format!("{}: {e}", path.display())))?;
    parse_pair(&text)
}
