// Breaks one local loop of a written netlist for a Tian probe
//
// The subcircuits along an instance path are copied under new names, so every other instance of
// them keeps its loop. In the last copy the chosen device pins move to a new net, and a 0 V source
// from the old net to the new one and a 0 A source from ground into the old net, both at ac 0, join
// the two again. A bench alters the ac magnitudes for its two runs. An empty path (`.` on the
// command line) breaks a device of the top cell in place, and is refused when another cell of the
// netlist calls the top.

use std::collections::HashSet;

/// Pin names of the kit's MOS models, in the order of their terminals
const MOS_PINS: [&str; 4] = ["drain", "gate", "source", "body"];

#[derive(Debug, Clone, PartialEq)]
pub struct Probe {
    /// subcircuit that the path starts in
    pub top: String,
    /// instance names from the top down, none for a device of the top itself
    pub path: Vec<String>,
    /// device and pin name pairs in the last subcircuit of the path
    pub pins: Vec<(String, String)>,
    /// plain name that the copies, the new net and the two sources take
    pub name: String,
}

impl Probe {
    pub fn voltage_source(&self) -> String {
        format!("VLOOP_{}", self.name)
    }

    pub fn current_source(&self) -> String {
        format!("ILOOP_{}", self.name)
    }

    /// The probe's comment and its two sources, which join `old` and `new` again at ac 0
    fn source_lines(&self, old: &str, new: &str) -> [String; 3] {
        [
            "* loop probe".to_string(),
            format!("{} {old} {new} dc 0 ac 0", self.voltage_source()),
            format!("{} 0 {old} dc 0 ac 0", self.current_source()),
        ]
    }

    pub fn broken_net(&self, old: &str) -> String {
        format!("{old}_{}", self.name)
    }

    pub fn copy_name(&self, subcircuit: &str) -> String {
        format!("{subcircuit}_{}", self.name)
    }
}

/// What the probe did, for the message and for a bench that probes the old net
#[derive(Debug, Clone, PartialEq)]
pub struct Broken {
    pub text: String,
    pub net: String,
    pub copies: Vec<String>,
    /// subcircuit that holds the probe: the last copy, or the top
    pub cell: String,
}

struct Subcircuit {
    name: String,
    ports: Vec<String>,
    /// index of the .subckt line and of the .ends line
    start: usize,
    end: usize,
}

fn plain(name: &str) -> bool {
    !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn same(a: &str, b: &str) -> bool {
    a.eq_ignore_ascii_case(b)
}

fn is_directive(line: &str, directive: &str) -> bool {
    line.split_whitespace()
        .next()
        .is_some_and(|word| same(word, directive))
}

/// Joins continuation lines, so every element is one line. As in ngspice, a comment or a blank line
/// between a line and its continuation does not end the line.
fn logical_lines(text: &str) -> Result<Vec<String>, String> {
    let mut lines: Vec<String> = Vec::new();
    let mut open: Option<usize> = None;
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim_start();
        if let Some(rest) = trimmed.strip_prefix('+') {
            let last = open.ok_or_else(|| {
                format!("line {}: continuation with no line before it", index + 1)
            })?;
            lines[last].push(' ');
            lines[last].push_str(rest.trim());
            continue;
        }
        if !(trimmed.is_empty() || trimmed.starts_with('*')) {
            open = Some(lines.len());
        }
        lines.push(line.to_string());
    }
    Ok(lines)
}

fn subcircuits(lines: &[String]) -> Result<Vec<Subcircuit>, String> {
    let mut found: Vec<Subcircuit> = Vec::new();
    let mut open: Option<(String, Vec<String>, usize)> = None;
    for (index, line) in lines.iter().enumerate() {
        if is_directive(line, ".subckt") {
            if let Some((name, _, _)) = &open {
                return Err(format!(
                    "line {}: .subckt inside {name}, and nested definitions are not handled",
                    index + 1
                ));
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            let name = words
                .get(1)
                .ok_or_else(|| format!("line {}: .subckt without a name", index + 1))?;
            let ports = words[2..]
                .iter()
                .take_while(|word| !word.contains('=') && !same(word, "params:"))
                .map(|word| word.to_string())
                .collect();
            open = Some((name.to_string(), ports, index));
        } else if is_directive(line, ".ends") {
            let (name, ports, start) = open
                .take()
                .ok_or_else(|| format!("line {}: .ends with no .subckt open", index + 1))?;
            if found.iter().any(|s| same(&s.name, &name)) {
                return Err(format!(
                    "line {}: subcircuit {name} is defined twice",
                    start + 1
                ));
            }
            found.push(Subcircuit {
                name,
                ports,
                start,
                end: index,
            });
        }
    }
    if let Some((name, _, start)) = open {
        return Err(format!("line {}: {name} has no .ends", start + 1));
    }
    Ok(found)
}

fn find<'a>(subcircuits: &'a [Subcircuit], name: &str) -> Option<&'a Subcircuit> {
    subcircuits.iter().find(|s| same(&s.name, name))
}

/// Index of the element line named `element` inside a subcircuit
fn element(lines: &[String], cell: &Subcircuit, element: &str) -> Option<usize> {
    (cell.start + 1..cell.end).find(|&index| {
        lines[index]
            .split_whitespace()
            .next()
            .is_some_and(|word| same(word, element))
    })
}

/// The called subcircuit or model of an X line: its last word that is not a parameter
fn called(line: &str) -> Option<(usize, String)> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let position = words.iter().rposition(|word| !word.contains('='))?;
    (position >= 2).then(|| (position, words[position].to_string()))
}

/// Net words of an element line, and the pin names that index them
fn terminals(line: &str, subcircuits: &[Subcircuit]) -> Result<(Vec<usize>, Vec<String>), String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let device = words[0];
    match device.chars().next().map(|c| c.to_ascii_uppercase()) {
        Some('X') => {
            let (position, model) =
                called(line).ok_or_else(|| format!("{device} calls no subcircuit"))?;
            let nets: Vec<usize> = (1..position).collect();
            if let Some(cell) = find(subcircuits, &model) {
                if cell.ports.len() != nets.len() {
                    return Err(format!(
                        "{device} gives {} nets to {model}, which has {} ports",
                        nets.len(),
                        cell.ports.len()
                    ));
                }
                Ok((nets, cell.ports.clone()))
            } else if model.to_ascii_lowercase().contains("fet") && nets.len() == 4 {
                Ok((nets, MOS_PINS.iter().map(|p| p.to_string()).collect()))
            } else {
                Err(format!(
                    "{device} calls {model}, which is neither a subcircuit of the netlist nor a four-terminal MOS model, so its pins have no names"
                ))
            }
        }
        Some('M') if words.len() >= 6 => Ok((
            (1..5).collect(),
            MOS_PINS.iter().map(|p| p.to_string()).collect(),
        )),
        _ => Err(format!(
            "{device} is not a subcircuit call or a MOS device, so its pins have no names"
        )),
    }
}

fn replace_word(line: &str, position: usize, word: &str) -> String {
    let mut words: Vec<&str> = line.split_whitespace().collect();
    words[position] = word;
    words.join(" ")
}

/// Every word of a subcircuit that names a net or an element, for the clash checks
fn names_in(lines: &[String], cell: &Subcircuit) -> HashSet<String> {
    let mut names: HashSet<String> = cell.ports.iter().map(|p| p.to_ascii_lowercase()).collect();
    for line in &lines[cell.start + 1..cell.end] {
        let trimmed = line.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') || trimmed.starts_with('.') {
            continue;
        }
        for word in trimmed.split_whitespace().take_while(|w| !w.contains('=')) {
            names.insert(word.to_ascii_lowercase());
        }
    }
    names
}

/// Writes the netlist again with the loop along `probe.path` broken at `probe.pins`
pub fn break_loop(text: &str, probe: &Probe) -> Result<Broken, String> {
    if !plain(&probe.name) {
        return Err(format!("probe name '{}' is not plain", probe.name));
    }
    if probe.pins.is_empty() {
        return Err("no pin to move".to_string());
    }

    let mut lines = logical_lines(text)?;
    let cells = subcircuits(&lines)?;
    let top = find(&cells, &probe.top)
        .ok_or_else(|| format!("the netlist has no subcircuit {}", probe.top))?;

    // the subcircuits along the path, and the line of each step's instance
    let mut chain: Vec<(&Subcircuit, usize)> = Vec::new();
    let mut parent = top;
    for instance in &probe.path {
        let index = element(&lines, parent, instance)
            .ok_or_else(|| format!("{} has no instance {instance}", parent.name))?;
        if !instance.to_ascii_uppercase().starts_with('X') {
            return Err(format!(
                "{instance} in {} is a device, not a subcircuit instance",
                parent.name
            ));
        }
        let (position, model) = called(&lines[index])
            .ok_or_else(|| format!("{instance} in {} calls no subcircuit", parent.name))?;
        let cell = find(&cells, &model).ok_or_else(|| {
            format!(
                "{instance} in {} calls {model}, which the netlist does not define",
                parent.name
            )
        })?;
        let nets = position - 1;
        if nets != cell.ports.len() {
            return Err(format!(
                "{instance} gives {nets} nets to {model}, which has {} ports",
                cell.ports.len()
            ));
        }
        chain.push((cell, index));
        parent = cell;
    }
    let leaf = parent;
    if let Some(caller) = chain
        .is_empty()
        .then(|| caller_of(&lines, &cells, &top.name))
        .flatten()
    {
        return Err(format!(
            "{} is called by {caller} inside the netlist, so a break in place would break every call",
            top.name
        ));
    }

    // the pins, all on one net of the last subcircuit
    let mut moves: Vec<(usize, usize)> = Vec::new();
    let mut old_net: Option<String> = None;
    for (device, pin) in &probe.pins {
        let index = element(&lines, leaf, device)
            .ok_or_else(|| format!("{} has no device {device}", leaf.name))?;
        let (nets, pins) =
            terminals(&lines[index], &cells).map_err(|e| format!("in {}: {e}", leaf.name))?;
        let slot = pins.iter().position(|p| same(p, pin)).ok_or_else(|| {
            format!(
                "{device} in {} has no pin {pin} (its pins are {})",
                leaf.name,
                pins.join(", ")
            )
        })?;
        let net = lines[index]
            .split_whitespace()
            .nth(nets[slot])
            .unwrap()
            .to_string();
        match &old_net {
            Some(first) if !same(first, &net) => {
                return Err(format!(
                    "{device}:{pin} in {} is on {net}, the pins before it on {first}",
                    leaf.name
                ));
            }
            _ => old_net = Some(net),
        }
        if moves.contains(&(index, nets[slot])) {
            return Err(format!("{device}:{pin} is given twice"));
        }
        moves.push((index, nets[slot]));
    }
    let old_net = old_net.unwrap();
    if old_net == "0" || same(&old_net, "gnd") {
        return Err(format!("the pins are on ground in {}", leaf.name));
    }

    // names that must be new
    let new_net = probe.broken_net(&old_net);
    let taken = names_in(&lines, leaf);
    for name in [&new_net, &probe.voltage_source(), &probe.current_source()] {
        if taken.contains(&name.to_ascii_lowercase()) {
            return Err(format!("{name} is already used in {}", leaf.name));
        }
    }
    let copies: Vec<String> = chain
        .iter()
        .map(|(cell, _)| probe.copy_name(&cell.name))
        .collect();
    for copy in &copies {
        if find(&cells, copy).is_some() {
            return Err(format!("the netlist already has a subcircuit {copy}"));
        }
    }
    if chain.iter().any(|(cell, _)| same(&cell.name, &top.name)) {
        return Err(format!("{} instantiates itself along the path", top.name));
    }

    // a device of the top breaks in place
    if chain.is_empty() {
        for &(index, position) in &moves {
            lines[index] = replace_word(&lines[index], position, &new_net);
        }
        let probe_lines = probe.source_lines(&old_net, &new_net);
        let name = top.name.clone();
        let end = top.end;
        lines.splice(end..end, probe_lines);
        let mut text: String = lines.join("\n");
        text.push('\n');
        return Ok(Broken {
            text,
            net: old_net,
            copies,
            cell: name,
        });
    }

    // copies of the path's subcircuits under their new names, each calling the next copy
    let mut copied: Vec<Vec<String>> = Vec::new();
    for (cell, copy) in chain.iter().map(|(cell, _)| cell).zip(&copies) {
        let mut body: Vec<String> = lines[cell.start..=cell.end].to_vec();
        body[0] = replace_word(&body[0], 1, copy);
        let ends = body.len() - 1;
        if body[ends].split_whitespace().count() > 1 {
            body[ends] = replace_word(&body[ends], 1, copy);
        }
        copied.push(body);
    }
    for step in 1..chain.len() {
        let offset = chain[step].1 - chain[step - 1].0.start;
        let line = &copied[step - 1][offset];
        let (position, _) = called(line).unwrap();
        copied[step - 1][offset] = replace_word(line, position, &copies[step]);
    }

    // the pins move and the probe goes in, in the last copy only
    let last = copied.last_mut().unwrap();
    for &(index, position) in &moves {
        let offset = index - leaf.start;
        last[offset] = replace_word(&last[offset], position, &new_net);
    }
    let ends = last.pop().unwrap();
    last.extend(probe.source_lines(&old_net, &new_net));
    last.push(ends);

    // the top calls the first copy in place, and each copy follows its original
    let first = chain[0].1;
    let (position, _) = called(&lines[first]).unwrap();
    lines[first] = replace_word(&lines[first], position, &copies[0]);
    let mut placed: Vec<(usize, Vec<String>)> =
        chain.iter().map(|(cell, _)| cell.end).zip(copied).collect();
    placed.sort_by_key(|(end, _)| std::cmp::Reverse(*end));
    for (end, body) in placed {
        let mut block = vec![String::new()];
        block.extend(body);
        lines.splice(end + 1..end + 1, block);
    }

    let mut text: String = lines.join("\n");
    text.push('\n');
    let cell = copies.last().unwrap().clone();
    Ok(Broken {
        text,
        net: old_net,
        copies,
        cell,
    })
}

/// The first subcircuit that calls `name`
fn caller_of(lines: &[String], cells: &[Subcircuit], name: &str) -> Option<String> {
    cells.iter().find_map(|cell| {
        lines[cell.start + 1..cell.end]
            .iter()
            .filter(|line| {
                line.trim_start()
                    .chars()
                    .next()
                    .is_some_and(|c| c.eq_ignore_ascii_case(&'x'))
            })
            .any(|line| called(line).is_some_and(|(_, model)| same(&model, name)))
            .then(|| cell.name.clone())
    })
}

/// Reads `DEVICE:PIN`
pub fn parse_pin(text: &str) -> Result<(String, String), String> {
    match text.split_once(':') {
        Some((device, pin)) if plain(device) && plain(pin) => {
            Ok((device.to_string(), pin.to_string()))
        }
        _ => Err(format!("pin '{text}' is not DEVICE:PIN")),
    }
}

/// Reads `XA/XB`, or `.` for the top cell itself
pub fn parse_path(text: &str) -> Result<Vec<String>, String> {
    if text == "." {
        return Ok(Vec::new());
    }
    let path: Vec<String> = text.split('/').map(str::to_string).collect();
    if path.iter().all(|step| plain(step)) {
        Ok(path)
    } else {
        Err(format!("path '{text}' is not INSTANCE/INSTANCE/... or ."))
    }
}
