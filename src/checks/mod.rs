// Centroid, end-dummy and guard-ring checks read from the written GDS

mod centroid;
mod dummies;
pub mod gds;
mod grid;
mod resistors;
mod rings;
#[cfg(test)]
mod sketch;
pub mod trace;

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use crate::describe;
use crate::geometry::Distance;

#[derive(Debug, Clone, Default)]
pub struct Report {
    pub lines: Vec<String>,
    pub problems: usize,
}

impl Report {
    fn note(&mut self, line: String) {
        self.lines.push(line);
    }

    fn problem(&mut self, line: String) {
        self.lines.push(line);
        self.problems += 1;
    }

    pub fn passed(&self) -> bool {
        self.problems == 0
    }

    pub fn text(&self) -> String {
        let mut text: String = self.lines.iter().map(|l| format!("{l}\n")).collect();
        if self.passed() {
            text.push_str("check PASS\n");
        } else {
            let plural = if self.problems == 1 { "" } else { "s" };
            text.push_str(&format!("check FAIL: {} problem{plural}\n", self.problems));
        }
        text
    }

    pub fn status(&self) -> ExitCode {
        if self.passed() {
            ExitCode::SUCCESS
        } else {
            ExitCode::FAILURE
        }
    }
}

/// Checks one cell and returns its centroid figure when every member was found
fn cell(description: &Path, gds: &Path, report: &mut Report) -> Option<(String, Distance)> {
    let described = match describe::read(description) {
        Ok(described) => described,
        Err(error) => {
            report.problem(format!("read {}: {error}", description.display()));
            return None;
        }
    };
    let name = described.name().to_string();
    let layout = match gds::read(gds) {
        Ok(layout) => layout,
        Err(error) => {
            report.problem(format!("read {name}: {error}"));
            return None;
        }
    };
    if layout.name != name {
        report.problem(format!(
            "read {name}: {} holds cell {}, not {name}",
            gds.display(),
            layout.name
        ));
        return None;
    }
    match &described {
        describe::Described::Resistor(spec) => resistors::cell(spec, layout, report),
        _ => transistors(&name, &described.groups(), layout, report),
    }
}

/// Reports a cell's centroid figure, a problem unless it is zero
fn measured(report: &mut Report, name: &str, figure: &centroid::Figure) -> (String, Distance) {
    let line = format!(
        "centroid {name}: largest distance {} nm",
        figure.distance.text()
    );
    match &figure.between {
        Some((a, b)) if !figure.distance.is_zero() => {
            report.problem(format!("{line}, between {a} and {b}"));
        }
        _ => report.note(line),
    }
    (name.to_string(), figure.distance)
}

/// Reports the rows whose ends were judged, or the problems found
fn dummy_rows(report: &mut Report, name: &str, rows: usize, problems: Vec<String>) {
    if problems.is_empty() {
        let plural = if rows == 1 { "" } else { "s" };
        report.note(format!(
            "dummies {name}: {rows} row{plural}, every end a dummy"
        ));
    }
    for problem in problems {
        report.problem(format!("dummies {name}: {problem}"));
    }
}

/// Judges the matched groups of transistors of one cell
fn transistors(
    name: &str,
    groups: &[crate::primitive::PairSpec],
    layout: gds::Layout,
    report: &mut Report,
) -> Option<(String, Distance)> {
    let name = name.to_string();
    let traced = match trace::trace(layout) {
        Ok(traced) => traced,
        Err(error) => {
            report.problem(format!("trace {name}: {error}"));
            return None;
        }
    };
    let mut rails: Vec<&str> = Vec::new();
    for group in groups {
        for net in std::iter::once(&group.ring).chain(group.deep_nwell.iter()) {
            if !rails.contains(&net.as_str()) {
                rails.push(net);
            }
        }
    }

    let (figure, problems) = centroid::check(groups, &traced, &rails);
    let measured = match &figure {
        Some(figure) => Some(measured(report, &name, figure)),
        None => {
            report.note(format!("centroid {name}: not measured"));
            None
        }
    };
    for problem in problems {
        report.problem(format!("centroid {name}: {problem}"));
    }

    let (rows, problems) = dummies::check_groups(&traced, groups);
    dummy_rows(report, &name, rows, problems);

    let (closed, problems) = rings::check(groups, &traced);
    if problems.is_empty() {
        report.note(format!("rings {name}: {}", closed.join(", ")));
    }
    for problem in problems {
        report.problem(format!("rings {name}: {problem}"));
    }
    measured
}

pub fn run(pairs: &[(PathBuf, PathBuf)]) -> Report {
    let mut report = Report::default();
    let mut figures = Vec::new();
    for (description, gds) in pairs {
        figures.extend(cell(description, gds, &mut report));
    }
    if pairs.len() > 1 {
        let largest = figures.iter().max_by(|a, b| a.1.cmp(&b.1));
        let line = match largest {
            Some((name, distance)) => {
                let mut line = format!(
                    "centroid: largest distance {} nm over {} cells",
                    distance.text(),
                    figures.len()
                );
                if !distance.is_zero() {
                    line.push_str(&format!(", in {name}"));
                }
                let missing = pairs.len() - figures.len();
                if missing > 0 {
                    line.push_str(&format!(", {missing} not measured"));
                }
                line
            }
            None => "centroid: no cell measured".to_string(),
        };
        report.note(line);
    }
    report
}

/// DESCRIPTION.toml GDS pairs from the command line, none for a usage error
pub fn from_arguments(arguments: &[&str]) -> Option<Report> {
    if arguments.is_empty() || !arguments.len().is_multiple_of(2) {
        return None;
    }
    let pairs: Vec<(PathBuf, PathBuf)> = arguments
        .chunks(2)
        .map(|pair| (PathBuf::from(pair[0]), PathBuf::from(pair[1])))
        .collect();
    Some(run(&pairs))
}
