// Block descriptions: kit devices and subcell instances with their nets

use std::collections::{BTreeMap, BTreeSet, HashMap};
use std::fmt;
use std::path::Path;

use serde::Deserialize;

use crate::describe::plain_name;
use crate::device::{KIT, MIN_LENGTH, MIN_WIDTH};
use crate::geometry::to_um;
use crate::tech::MosKind;

/// Shortest res_high_po body we accept
pub const MIN_RESISTOR_LENGTH: i64 = 500;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct BlockFile {
    name: String,
    kit: String,
    ports: Vec<String>,
    #[serde(default)]
    devices: Vec<String>,
    #[serde(default)]
    instances: Vec<String>,
    #[serde(default)]
    cell: Vec<CellFile>,
    sizing: Option<toml::Value>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellFile {
    name: String,
    ports: Vec<String>,
    #[serde(default)]
    devices: Vec<String>,
    #[serde(default)]
    instances: Vec<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum ResistorKind {
    HighPo0p35,
    HighPo0p69,
    HighPo1p41,
}

impl ResistorKind {
    pub const ALL: [ResistorKind; 3] = [
        ResistorKind::HighPo0p35,
        ResistorKind::HighPo0p69,
        ResistorKind::HighPo1p41,
    ];

    pub fn name(self) -> &'static str {
        match self {
            ResistorKind::HighPo0p35 => "res_high_po_0p35",
            ResistorKind::HighPo0p69 => "res_high_po_0p69",
            ResistorKind::HighPo1p41 => "res_high_po_1p41",
        }
    }

    pub fn model(self) -> String {
        format!("sky130_fd_pr__{}", self.name())
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Model {
    Mos(MosKind),
    Resistor(ResistorKind),
}

impl Model {
    pub fn from_name(name: &str) -> Option<Model> {
        MosKind::ALL
            .into_iter()
            .find(|k| k.name() == name)
            .map(Model::Mos)
            .or_else(|| {
                ResistorKind::ALL
                    .into_iter()
                    .find(|k| k.name() == name)
                    .map(Model::Resistor)
            })
    }

    pub fn name(self) -> &'static str {
        match self {
            Model::Mos(kind) => kind.name(),
            Model::Resistor(kind) => kind.name(),
        }
    }

    pub fn model(self) -> String {
        match self {
            Model::Mos(kind) => kind.model(),
            Model::Resistor(kind) => kind.model(),
        }
    }

    /// Drain, gate, source, body; or the two ends, then the body
    pub fn terminals(self) -> &'static [&'static str] {
        match self {
            Model::Mos(_) => &["drain", "gate", "source", "body"],
            Model::Resistor(_) => &["end", "end", "body"],
        }
    }

    fn keys(self) -> &'static [&'static str] {
        match self {
            Model::Mos(_) => &["w", "l", "nf", "units", "series"],
            Model::Resistor(_) => &["l", "units", "series"],
        }
    }

    fn known() -> String {
        let mut names: Vec<&str> = MosKind::ALL.iter().map(|k| k.name()).collect();
        names.extend(ResistorKind::ALL.iter().map(|k| k.name()));
        names.join(", ")
    }
}

/// A length in micrometres. The text is kept because the netlister writes it back as given.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Length {
    pub text: String,
    pub nanometres: i64,
}

impl Length {
    /// Digits with at most three decimals, so the value is whole nanometres
    pub fn parse(text: &str) -> Option<Length> {
        let (whole, fraction) = match text.split_once('.') {
            Some((whole, fraction)) => (whole, fraction),
            None => (text, ""),
        };
        let digits = |s: &str| s.bytes().all(|b| b.is_ascii_digit());
        if whole.is_empty() || whole.len() > 9 || !digits(whole) {
            return None;
        }
        if text.contains('.') && (fraction.is_empty() || fraction.len() > 3 || !digits(fraction)) {
            return None;
        }
        let whole: i64 = whole.parse().ok()?;
        let fraction: i64 = format!("{fraction:0<3}").parse().ok()?;
        Some(Length {
            text: text.to_string(),
            nanometres: whole * 1000 + fraction,
        })
    }
}

/// One device line: `units` parallel branches of `series` units each
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub nets: Vec<String>,
    pub model: Model,
    /// Width of one unit (per finger times fingers); MOS only
    pub width: Option<Length>,
    pub length: Length,
    pub fingers: u32,
    pub units: u32,
    pub series: u32,
    pub line: String,
}

impl Device {
    /// The net each branch starts from and the one it ends on
    pub fn ends(&self) -> (&str, &str) {
        match self.model {
            Model::Mos(_) => (&self.nets[0], &self.nets[2]),
            Model::Resistor(_) => (&self.nets[0], &self.nets[1]),
        }
    }

    pub fn gate(&self) -> Option<&str> {
        match self.model {
            Model::Mos(_) => Some(&self.nets[1]),
            Model::Resistor(_) => None,
        }
    }

    pub fn body(&self) -> &str {
        self.nets.last().unwrap()
    }

    /// Inner net `joint` (1 to series - 1) of branch `branch`, between units joint - 1 and joint
    pub fn inner_net(&self, branch: u64, joint: u32) -> String {
        format!("{}_b{branch}_{joint}", self.name)
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub cell: String,
    pub scale: u32,
    pub line: String,
}

/// The block's own circuit or one of its subcells
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub instances: Vec<Instance>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Block {
    pub kit: String,
    pub top: Circuit,
    pub cells: Vec<Circuit>,
    /// Left to the sizing code
    pub sizing: Option<toml::Value>,
}

impl Block {
    pub fn name(&self) -> &str {
        &self.top.name
    }

    pub fn cell(&self, name: &str) -> Option<&Circuit> {
        self.cells.iter().find(|c| c.name == name)
    }
}

/// Name of the subcircuit that stands for `cell` with every unit count times `factor`
pub fn scaled_name(cell: &str, factor: u32) -> String {
    if factor == 1 {
        cell.to_string()
    } else {
        format!("{cell}_x{factor}")
    }
}

#[derive(Debug)]
pub enum BlockError {
    Read(String),
    Syntax(String),
    Refused(Vec<String>),
}

impl fmt::Display for BlockError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            BlockError::Read(detail) => write!(f, "cannot read description: {detail}"),
            BlockError::Syntax(detail) => write!(f, "description does not parse: {detail}"),
            BlockError::Refused(problems) => write!(f, "{}", problems.join("\n")),
        }
    }
}

impl std::error::Error for BlockError {}

struct Problems(Vec<String>);

impl Problems {
    fn at(&mut self, cell: &str, line: &str, what: &str, detail: String) {
        self.0
            .push(format!("cell {cell}, {what} \"{line}\": {detail}"));
    }

    fn in_cell(&mut self, cell: &str, detail: String) {
        self.0.push(format!("cell {cell}: {detail}"));
    }
}

fn not_plain(name: &str) -> String {
    format!("\"{name}\" is not a plain name (a letter, then letters, digits or _)")
}

struct Words<'a> {
    name: &'a str,
    positional: Vec<&'a str>,
    keys: Vec<(&'a str, &'a str)>,
}

/// Name, then nets and the model or cell, then key=value pairs
fn split_line(line: &str) -> Result<Words<'_>, String> {
    let mut words = line.split_whitespace();
    let name = words.next().ok_or("the line is empty")?;
    let mut positional = Vec::new();
    let mut keys = Vec::new();
    for word in words {
        match word.split_once('=') {
            Some((key, value)) if !key.is_empty() && !value.is_empty() => keys.push((key, value)),
            Some(_) => return Err(format!("\"{word}\" is not key=value")),
            None if keys.is_empty() => positional.push(word),
            None => return Err(format!("\"{word}\" follows the keys")),
        }
    }
    Ok(Words {
        name,
        positional,
        keys,
    })
}

fn positive(key: &str, value: &str) -> Result<u32, String> {
    match value.parse::<u32>() {
        Ok(number) if number > 0 && value.bytes().all(|b| b.is_ascii_digit()) => Ok(number),
        _ => Err(format!("{key} = \"{value}\" is not a positive integer")),
    }
}

fn check_names(names: &[&str], errors: &mut Vec<String>) {
    for name in names {
        if !plain_name(name) {
            errors.push(not_plain(name));
        }
    }
}

fn parse_device(line: &str) -> Result<Device, Vec<String>> {
    let words = split_line(line).map_err(|e| vec![e])?;
    let Some((model_name, nets)) = words.positional.split_last() else {
        return Err(vec!["no model is given".to_string()]);
    };
    let Some(model) = Model::from_name(model_name) else {
        return Err(vec![format!(
            "model \"{model_name}\" is not known (known: {})",
            Model::known()
        )]);
    };
    let mut errors = Vec::new();
    let mut names = vec![words.name];
    names.extend(nets.iter().copied());
    check_names(&names, &mut errors);
    let terminals = model.terminals();
    if nets.len() != terminals.len() {
        errors.push(format!(
            "{} takes {} nets ({}), {} given",
            model.name(),
            terminals.len(),
            terminals.join(", "),
            nets.len()
        ));
    }

    let mut values: BTreeMap<&str, &str> = BTreeMap::new();
    for &(key, value) in &words.keys {
        if !model.keys().contains(&key) {
            errors.push(format!(
                "key \"{key}\" is not known for {} (known: {})",
                model.name(),
                model.keys().join(", ")
            ));
        } else if values.insert(key, value).is_some() {
            errors.push(format!("key \"{key}\" is given twice"));
        }
    }
    let length_of = |key: &str, errors: &mut Vec<String>| -> Option<Length> {
        let text = values.get(key)?;
        let length = Length::parse(text);
        if length.is_none() {
            errors.push(format!(
                "{key} = \"{text}\" is not a length in um (digits, at most three decimals)"
            ));
        }
        length
    };
    let count_of = |key: &str, errors: &mut Vec<String>| -> Option<u32> {
        match values.get(key) {
            None => Some(1),
            Some(text) => positive(key, text).map_err(|e| errors.push(e)).ok(),
        }
    };
    let is_mos = matches!(model, Model::Mos(_));
    if is_mos && !values.contains_key("w") {
        errors.push("w is missing".to_string());
    }
    if !values.contains_key("l") {
        errors.push("l is missing".to_string());
    }
    let width = length_of("w", &mut errors);
    let length = length_of("l", &mut errors);
    let fingers = count_of("nf", &mut errors);
    let units = count_of("units", &mut errors);
    let series = count_of("series", &mut errors);

    if let Some(length) = &length {
        let least = if is_mos {
            MIN_LENGTH
        } else {
            MIN_RESISTOR_LENGTH
        };
        if length.nanometres < least {
            errors.push(format!(
                "L = {} um is below {} um for {}",
                length.text,
                to_um(least),
                model.name()
            ));
        }
    }
    if let (Some(width), Some(fingers)) = (&width, fingers)
        && width.nanometres < MIN_WIDTH * i64::from(fingers)
    {
        let over = if fingers > 1 {
            format!(" over {fingers} fingers")
        } else {
            String::new()
        };
        errors.push(format!(
            "W = {} um{over} is below {} um per finger for {}",
            width.text,
            to_um(MIN_WIDTH),
            model.name()
        ));
    }

    match (length, fingers, units, series) {
        (Some(length), Some(fingers), Some(units), Some(series)) if errors.is_empty() => {
            Ok(Device {
                name: words.name.to_string(),
                nets: nets.iter().map(|n| n.to_string()).collect(),
                model,
                width,
                length,
                fingers,
                units,
                series,
                line: line.to_string(),
            })
        }
        _ => Err(errors),
    }
}

fn parse_instance(line: &str) -> Result<Instance, Vec<String>> {
    let words = split_line(line).map_err(|e| vec![e])?;
    let Some((cell, nets)) = words.positional.split_last() else {
        return Err(vec!["no cell is given".to_string()]);
    };
    let mut errors = Vec::new();
    let mut names = vec![words.name, cell];
    names.extend(nets.iter().copied());
    check_names(&names, &mut errors);
    let mut scale = 1;
    let mut given = false;
    for &(key, value) in &words.keys {
        if key != "scale" {
            errors.push(format!(
                "key \"{key}\" is not known for an instance (known: scale)"
            ));
        } else if given {
            errors.push("key \"scale\" is given twice".to_string());
        } else {
            given = true;
            match positive(key, value) {
                Ok(number) => scale = number,
                Err(error) => errors.push(error),
            }
        }
    }
    if !errors.is_empty() {
        return Err(errors);
    }
    Ok(Instance {
        name: words.name.to_string(),
        nets: nets.iter().map(|n| n.to_string()).collect(),
        cell: cell.to_string(),
        scale,
        line: line.to_string(),
    })
}

fn parse_circuit(
    name: String,
    ports: Vec<String>,
    devices: &[String],
    instances: &[String],
    problems: &mut Problems,
) -> Circuit {
    let mut circuit = Circuit {
        name,
        ports,
        devices: Vec::new(),
        instances: Vec::new(),
    };
    for line in devices {
        match parse_device(line) {
            Ok(device) => circuit.devices.push(device),
            Err(errors) => {
                for error in errors {
                    problems.at(&circuit.name, line, "device", error);
                }
            }
        }
    }
    for line in instances {
        match parse_instance(line) {
            Ok(instance) => circuit.instances.push(instance),
            Err(errors) => {
                for error in errors {
                    problems.at(&circuit.name, line, "instance", error);
                }
            }
        }
    }
    circuit
}

/// `name` written as `device`_`digits`
fn is_unit_name(name: &str, device: &str) -> bool {
    name.strip_prefix(device)
        .and_then(|rest| rest.strip_prefix('_'))
        .is_some_and(|k| !k.is_empty() && k.bytes().all(|b| b.is_ascii_digit()))
}

/// `name` written as `device`_b`digits`_`digits`
fn is_inner_name(name: &str, device: &str) -> bool {
    let Some(rest) = name.strip_prefix(device).and_then(|r| r.strip_prefix("_b")) else {
        return false;
    };
    let digits = |s: &str| !s.is_empty() && s.bytes().all(|b| b.is_ascii_digit());
    rest.split_once('_')
        .is_some_and(|(branch, joint)| digits(branch) && digits(joint))
}

/// Checks within one circuit, on the lines that parsed
fn check_circuit(circuit: &Circuit, is_top: bool, problems: &mut Problems) {
    let cell = &circuit.name;
    if circuit.devices.is_empty() && circuit.instances.is_empty() {
        let what = if is_top { "block" } else { "cell" };
        problems.in_cell(
            cell,
            format!("{what} \"{cell}\" has no devices and no instances"),
        );
    }
    for port in &circuit.ports {
        if !plain_name(port) {
            problems.in_cell(cell, format!("port {}", not_plain(port)));
        }
    }

    // repeated names, SPICE folds case
    let mut seen: HashMap<String, &str> = HashMap::new();
    for port in &circuit.ports {
        if let Some(first) = seen.insert(port.to_lowercase(), port) {
            problems.in_cell(cell, same_name("port", first, port));
        }
    }
    let mut seen: HashMap<String, &str> = HashMap::new();
    let lines = circuit
        .devices
        .iter()
        .map(|d| (&d.name, &d.line, "device"))
        .chain(
            circuit
                .instances
                .iter()
                .map(|i| (&i.name, &i.line, "instance")),
        );
    for (name, line, what) in lines {
        if let Some(first) = seen.insert(name.to_lowercase(), name) {
            problems.at(cell, line, what, same_name("name", first, name));
        }
    }
    for instance in &circuit.instances {
        for device in &circuit.devices {
            if is_unit_name(&instance.name.to_lowercase(), &device.name.to_lowercase()) {
                problems.at(
                    cell,
                    &instance.line,
                    "instance",
                    format!(
                        "name \"{}\" is also a unit of device {}",
                        instance.name, device.name
                    ),
                );
            }
        }
    }

    // terminals on each net, with the lines they come from
    let mut terminals: BTreeMap<&str, Vec<(&str, &str)>> = BTreeMap::new();
    for device in &circuit.devices {
        for net in &device.nets {
            terminals
                .entry(net)
                .or_default()
                .push((&device.line, "device"));
        }
    }
    for instance in &circuit.instances {
        for net in &instance.nets {
            terminals
                .entry(net)
                .or_default()
                .push((&instance.line, "instance"));
        }
    }
    let mut spellings: HashMap<String, &str> = HashMap::new();
    let every_net = circuit
        .ports
        .iter()
        .map(|p| p.as_str())
        .chain(terminals.keys().copied())
        .collect::<BTreeSet<&str>>();
    for net in &every_net {
        if let Some(first) = spellings.insert(net.to_lowercase(), net) {
            problems.in_cell(cell, same_name("net", first, net));
        }
        if net.eq_ignore_ascii_case("gnd") {
            problems.in_cell(
                cell,
                format!(
                    "net \"{net}\" is the global ground in ngspice, so it cannot be a local net"
                ),
            );
        }
        for device in circuit.devices.iter().filter(|d| d.series > 1) {
            if is_inner_name(&net.to_lowercase(), &device.name.to_lowercase()) {
                problems.in_cell(
                    cell,
                    format!(
                        "net \"{net}\" has the form of an inner net of the series device {}",
                        device.name
                    ),
                );
            }
        }
    }
    for port in &circuit.ports {
        if !terminals.contains_key(port.as_str()) {
            problems.in_cell(
                cell,
                format!("port \"{port}\" is not connected to anything inside the cell"),
            );
        }
    }
    for (net, uses) in &terminals {
        if let [(line, what)] = uses.as_slice()
            && !circuit.ports.iter().any(|p| p == net)
        {
            problems.at(
                cell,
                line,
                what,
                format!("net \"{net}\" touches only one terminal and is not a port"),
            );
        }
    }
}

fn same_name(what: &str, first: &str, second: &str) -> String {
    if first == second {
        format!("{what} \"{second}\" is used twice")
    } else {
        format!("{what}s \"{first}\" and \"{second}\" differ only in case, which SPICE ignores")
    }
}

/// Checks across cells: instances, recursion and the derived subcircuits
fn check_hierarchy(block: &Block, problems: &mut Problems) {
    let mut seen: HashMap<String, &str> = HashMap::new();
    seen.insert(block.top.name.to_lowercase(), &block.top.name);
    for cell in &block.cells {
        if let Some(first) = seen.insert(cell.name.to_lowercase(), &cell.name) {
            problems.in_cell(&cell.name, same_name("cell", first, &cell.name));
        }
    }

    let mut known = true;
    for circuit in block.cells.iter().chain([&block.top]) {
        for instance in &circuit.instances {
            match block.cell(&instance.cell) {
                None => {
                    known = false;
                    problems.at(
                        &circuit.name,
                        &instance.line,
                        "instance",
                        format!("cell \"{}\" is not described in this block", instance.cell),
                    );
                }
                Some(child) if child.ports.len() != instance.nets.len() => problems.at(
                    &circuit.name,
                    &instance.line,
                    "instance",
                    format!(
                        "cell {} has {} ports, {} nets given",
                        child.name,
                        child.ports.len(),
                        instance.nets.len()
                    ),
                ),
                Some(_) => {}
            }
        }
    }
    if !known {
        return;
    }

    let mut cyclic = false;
    let mut finished = BTreeSet::new();
    for cell in &block.cells {
        let mut chain = Vec::new();
        cyclic |= find_cycle(block, &cell.name, &mut chain, &mut finished, problems);
    }
    if cyclic {
        return;
    }

    // unused cells are written too, so their scales count
    let mut derived = BTreeSet::new();
    for circuit in block.cells.iter().chain([&block.top]) {
        collect_scaled(block, circuit, 1, &mut derived, problems);
    }
    for (name, factor) in derived {
        let scaled = scaled_name(&name, factor);
        if let Some(clash) = block
            .cells
            .iter()
            .find(|c| c.name.eq_ignore_ascii_case(&scaled))
        {
            problems.in_cell(
                &clash.name,
                format!(
                    "the name is taken by the subcircuit derived from {name} at scale {factor}"
                ),
            );
        }
    }
}

fn find_cycle<'a>(
    block: &'a Block,
    name: &'a str,
    chain: &mut Vec<&'a str>,
    finished: &mut BTreeSet<&'a str>,
    problems: &mut Problems,
) -> bool {
    if let Some(start) = chain.iter().position(|c| *c == name) {
        let mut path: Vec<&str> = chain[start..].to_vec();
        path.push(name);
        problems.in_cell(
            name,
            format!("the cell instantiates itself through {}", path.join(" -> ")),
        );
        return true;
    }
    if finished.contains(name) {
        return false;
    }
    let cell = block.cell(name).unwrap();
    chain.push(name);
    let mut cyclic = false;
    for instance in &cell.instances {
        cyclic |= find_cycle(block, &instance.cell, chain, finished, problems);
    }
    chain.pop();
    finished.insert(name);
    cyclic
}

/// Every (cell, factor) with factor above one that the block instantiates
fn collect_scaled(
    block: &Block,
    circuit: &Circuit,
    factor: u32,
    derived: &mut BTreeSet<(String, u32)>,
    problems: &mut Problems,
) {
    for device in &circuit.devices {
        let count = u128::from(device.units) * u128::from(device.series) * u128::from(factor);
        if count > u128::from(u32::MAX) {
            problems.at(
                &circuit.name,
                &device.line,
                "device",
                format!("{count} units at scale {factor} are more than we write"),
            );
        }
    }
    for instance in &circuit.instances {
        let Some(product) = factor.checked_mul(instance.scale) else {
            problems.at(
                &circuit.name,
                &instance.line,
                "instance",
                format!("scale {} inside scale {factor} overflows", instance.scale),
            );
            continue;
        };
        let child = block.cell(&instance.cell).unwrap();
        if product > 1 && !derived.insert((child.name.clone(), product)) {
            continue;
        }
        collect_scaled(block, child, product, derived, problems);
    }
}

pub fn parse_block(text: &str) -> Result<Block, BlockError> {
    let file: BlockFile = toml::from_str(text).map_err(|e| BlockError::Syntax(e.to_string()))?;
    let mut problems = Problems(Vec::new());
    if file.kit != KIT {
        problems.0.push(format!(
            "kit \"{}\" is not known; blocks are described for \"{KIT}\"",
            file.kit
        ));
    }
    if !plain_name(&file.name) {
        problems.0.push(format!("block {}", not_plain(&file.name)));
    }
    if let Some(sizing) = &file.sizing
        && !sizing.is_table()
    {
        problems.0.push("sizing must be a table".to_string());
    }
    let top = parse_circuit(
        file.name,
        file.ports,
        &file.devices,
        &file.instances,
        &mut problems,
    );
    let mut cells = Vec::new();
    for cell in file.cell {
        if !plain_name(&cell.name) {
            problems.0.push(format!("cell {}", not_plain(&cell.name)));
        }
        cells.push(parse_circuit(
            cell.name,
            cell.ports,
            &cell.devices,
            &cell.instances,
            &mut problems,
        ));
    }
    // a line that did not parse would only show up again as loose nets
    if !problems.0.is_empty() {
        return Err(BlockError::Refused(problems.0));
    }
    check_circuit(&top, true, &mut problems);
    for cell in &cells {
        check_circuit(cell, false, &mut problems);
    }
    let block = Block {
        kit: file.kit,
        top,
        cells,
        sizing: file.sizing,
    };
    check_hierarchy(&block, &mut problems);
    if problems.0.is_empty() {
        return Ok(block);
    }
    let mut reported = BTreeSet::new();
    problems.0.retain(|p| reported.insert(p.clone()));
    Err(BlockError::Refused(problems.0))
}

/// The block's name must be its file name, because `make` finds the netlist by it
pub fn read_block(path: &Path) -> Result<Block, BlockError> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| BlockError::Read(format!("{}: {e}", path.display())))?;
    let block = parse_block(&text)?;
    let stem = path.file_stem().and_then(|s| s.to_str()).unwrap_or("");
    if block.name() != stem {
        return Err(BlockError::Refused(vec![format!(
            "block name \"{}\" differs from the file name \"{stem}\"",
            block.name()
        )]));
    }
    Ok(block)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn block(devices: &[&str]) -> String {
        let lines: Vec<String> = devices.iter().map(|d| format!("    \"{d}\",")).collect();
        format!(
            "name = \"t\"\nkit = \"sky130\"\nports = [\"A\", \"B\", \"G\", \"VSS\"]\ndevices = [\n{}\n]\n",
            lines.join("\n")
        )
    }

    fn refusal(text: &str) -> String {
        match parse_block(text) {
            Err(BlockError::Refused(problems)) => problems.join("\n"),
            other => panic!("expected a refusal, got {other:?}"),
        }
    }

    #[test]
    fn lengths_keep_their_text() {
        let length = Length::parse("0.350").unwrap();
        assert_eq!((length.text.as_str(), length.nanometres), ("0.350", 350));
        assert_eq!(Length::parse("70").unwrap().nanometres, 70_000);
        assert_eq!(Length::parse("0.005").unwrap().nanometres, 5);
        for bad in [
            "", ".5", "5.", "0.3505", "70u", "1e-6", "-1", "1.2.3", "0x10",
        ] {
            assert!(Length::parse(bad).is_none(), "{bad} parsed");
        }
    }

    #[test]
    fn counts_are_positive_integers() {
        assert_eq!(positive("units", "3"), Ok(3));
        for bad in ["0", "-1", "1.5", "+2", "x", ""] {
            assert!(positive("units", bad).is_err(), "{bad} accepted");
        }
    }

    #[test]
    fn mos_length_limit_on_every_model() {
        for kind in MosKind::ALL {
            let at = format!("M1 A G B VSS {} w=1 l=0.35", kind.name());
            assert!(parse_block(&block(&[&at])).is_ok(), "{at}");
            let below = format!("M1 A G B VSS {} w=1 l=0.345", kind.name());
            assert!(refusal(&block(&[&below])).contains("L = 0.345 um is below 0.35 um"));
        }
    }

    #[test]
    fn width_limit_is_per_finger() {
        let ok = "M1 A G B VSS nfet_01v8_lvt w=0.84 l=1 nf=2";
        assert!(parse_block(&block(&[ok])).is_ok());
        let narrow = "M1 A G B VSS nfet_01v8_lvt w=0.835 l=1 nf=2";
        assert!(
            refusal(&block(&[narrow])).contains("W = 0.835 um over 2 fingers is below 0.42 um")
        );
        for kind in MosKind::ALL {
            let below = format!("M1 A G B VSS {} w=0.415 l=1", kind.name());
            assert!(refusal(&block(&[&below])).contains("W = 0.415 um is below 0.42 um"));
        }
    }

    #[test]
    fn resistor_length_limit() {
        let at = "R1 A B VSS res_high_po_1p41 l=0.5 units=2";
        assert!(parse_block(&block(&[at, "M1 A G B VSS nfet_01v8 w=1 l=1"])).is_ok());
        let below = "R1 A B VSS res_high_po_1p41 l=0.495";
        assert!(refusal(&block(&[below])).contains("L = 0.495 um is below 0.5 um"));
    }

    #[test]
    fn keys_after_nets_only() {
        let text = block(&["M1 A w=1 G B VSS nfet_01v8 l=1"]);
        assert!(refusal(&text).contains("\"G\" follows the keys"));
        let text = block(&["M1 A G B VSS nfet_01v8 w=1 l=1 l=2"]);
        assert!(refusal(&text).contains("key \"l\" is given twice"));
        let text = block(&["M1 A G B VSS nfet_01v8 w= l=1"]);
        assert!(refusal(&text).contains("\"w=\" is not key=value"));
    }

    #[test]
    fn every_problem_is_reported() {
        let text = block(&[
            "M1 A G B VSS nfet_01v8 w=0.4 l=0.3",
            "R1 A B res_high_po_0p35 l=5",
        ]);
        let problems = refusal(&text);
        assert!(problems.contains("L = 0.3 um"));
        assert!(problems.contains("W = 0.4 um"));
        assert!(problems.contains("takes 3 nets"));
    }

    #[test]
    fn direct_self_instance_is_refused() {
        let text = "name = \"t\"\nkit = \"sky130\"\nports = [\"A\", \"B\"]\n\
                    instances = [\"U1 A B c\"]\n\
                    [[cell]]\nname = \"c\"\nports = [\"A\", \"B\"]\n\
                    devices = [\"R1 A B B res_high_po_0p35 l=1\"]\n\
                    instances = [\"U2 A B c\"]\n";
        assert!(refusal(text).contains("instantiates itself through c -> c"));
    }

    #[test]
    fn scale_products_compose() {
        let text = "name = \"t\"\nkit = \"sky130\"\nports = [\"A\", \"B\"]\n\
                    instances = [\"U1 A B outer scale=2\", \"U2 A B outer scale=3\"]\n\
                    [[cell]]\nname = \"outer\"\nports = [\"A\", \"B\"]\n\
                    instances = [\"V1 A B inner scale=3\"]\n\
                    [[cell]]\nname = \"inner\"\nports = [\"A\", \"B\"]\n\
                    devices = [\"R1 A B B res_high_po_0p35 l=1\"]\n";
        let block = parse_block(text).unwrap();
        let mut derived = BTreeSet::new();
        let mut problems = Problems(Vec::new());
        collect_scaled(&block, &block.top, 1, &mut derived, &mut problems);
        let names: Vec<String> = derived
            .iter()
            .map(|(cell, factor)| scaled_name(cell, *factor))
            .collect();
        assert_eq!(names, ["inner_x6", "inner_x9", "outer_x2", "outer_x3"]);
        assert!(problems.0.is_empty());
    }

    #[test]
    fn scale_overflow_is_refused() {
        let text = "name = \"t\"\nkit = \"sky130\"\nports = [\"A\", \"B\"]\n\
                    devices = [\"R1 A B B res_high_po_0p35 l=1\"]\n\
                    [[cell]]\nname = \"outer\"\nports = [\"A\", \"B\"]\n\
                    instances = [\"V1 A B inner scale=4294967295\"]\n\
                    [[cell]]\nname = \"spare\"\nports = [\"A\", \"B\"]\n\
                    instances = [\"V2 A B outer scale=2\"]\n\
                    [[cell]]\nname = \"inner\"\nports = [\"A\", \"B\"]\n\
                    devices = [\"R1 A B B res_high_po_0p35 l=1 units=2\"]\n";
        let problems = refusal(text);
        assert!(problems.contains("scale 4294967295 inside scale 2 overflows"));
        assert!(problems.contains("8589934590 units at scale 4294967295"));
    }

    #[test]
    fn sizing_table_is_kept() {
        let text = format!(
            "{}\n[sizing]\ntarget_k = 1.778\n",
            block(&["M1 A G B VSS nfet_01v8 w=1 l=1"])
        );
        let block = parse_block(&text).unwrap();
        assert_eq!(block.sizing.unwrap()["target_k"].as_float(), Some(1.778));
    }

    #[test]
    fn missing_ports_fail_to_parse() {
        let text = "name = \"t\"\nkit = \"sky130\"\ndevices = []\n";
        assert!(matches!(parse_block(text), Err(BlockError::Syntax(e)) if e.contains("ports")));
    }
}
