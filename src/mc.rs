// Monte Carlo statistics: the figures that each sample's run log prints, gathered per corner and
// judged against the specification rows that take samples

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// The statistics of one figure over the samples of one corner. Sigma divides by n - 1, as signoff
/// takes it for a row's 3sigma statistic.
#[derive(Debug, Clone, PartialEq)]
pub struct Stats {
    pub samples: usize,
    pub mean: f64,
    pub sigma: f64,
    pub least: f64,
    pub greatest: f64,
}

impl Stats {
    pub fn low(&self) -> f64 {
        self.mean - 3.0 * self.sigma
    }

    pub fn high(&self) -> f64 {
        self.mean + 3.0 * self.sigma
    }
}

/// Refuses fewer than two values, which have no sigma, and any value that is not a number
pub fn stats(values: &[f64]) -> Result<Stats, String> {
    if values.len() < 2 {
        return Err(format!(
            "{} samples, and a sigma needs at least two",
            values.len()
        ));
    }
    if let Some(bad) = values.iter().position(|v| !v.is_finite()) {
        return Err(format!(
            "sample {} is not a number ({})",
            bad + 1,
            values[bad]
        ));
    }
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let squares: f64 = values.iter().map(|v| (v - mean).powi(2)).sum();
    Ok(Stats {
        samples: values.len(),
        mean,
        sigma: (squares / (count - 1.0)).sqrt(),
        least: values.iter().copied().fold(f64::INFINITY, f64::min),
        greatest: values.iter().copied().fold(f64::NEG_INFINITY, f64::max),
    })
}

/// A specification row with samples and the 3sigma statistic: mean - 3 sigma must hold its min and
/// mean + 3 sigma its max
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    /// the name that the bench prints, the part of the row's figure after the bench
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
    pub stretch: bool,
}

impl Row {
    pub fn meets(&self, stats: &Stats) -> bool {
        self.min.is_none_or(|min| stats.low() >= min)
            && self.max.is_none_or(|max| stats.high() <= max)
    }

    pub fn limit(&self) -> String {
        match (self.min, self.max) {
            (Some(min), Some(max)) => format!("{min} to {max}"),
            (Some(min), None) => format!("at least {min}"),
            (None, Some(max)) => format!("at most {max}"),
            (None, None) => "none".to_string(),
        }
    }
}

/// The corners of a limits file in its order, and its rows whose figure the bench prints and that
/// take samples
pub struct Limits {
    pub corners: Vec<String>,
    pub rows: Vec<Row>,
}

fn number(value: Option<&toml::Value>, what: &str) -> Result<Option<f64>, String> {
    match value {
        None => Ok(None),
        Some(toml::Value::Integer(i)) => Ok(Some(*i as f64)),
        Some(toml::Value::Float(f)) => Ok(Some(*f)),
        Some(other) => Err(format!("{what} is not a number ({other})")),
    }
}

/// Reads a locked limits file. Every row that takes samples for BENCH must use the 3sigma statistic,
/// and at least one such row must exist.
pub fn read_limits(path: &Path, bench: &str) -> Result<Limits, String> {
    let name = path.display();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{name}: cannot read: {e}"))?;
    let table: toml::Value = text
        .parse()
        .map_err(|e| format!("{name}: not a TOML file: {e}"))?;
    let empty = Vec::new();
    let list = |key: &str| match table.get(key) {
        None => Ok(&empty),
        Some(toml::Value::Array(items)) => Ok(items),
        Some(_) => Err(format!("{name}: {key} is not a list of tables")),
    };
    let text_of = |item: &toml::Value, key: &str| {
        item.get(key)
            .and_then(toml::Value::as_str)
            .map(str::to_string)
    };

    let mut corners = Vec::new();
    for corner in list("corner")? {
        corners
            .push(text_of(corner, "name").ok_or_else(|| format!("{name}: a corner has no name"))?);
    }

    let prefix = format!("{bench}.");
    let mut rows = Vec::new();
    for spec in list("spec")? {
        let Some(figure) = text_of(spec, "figure") else {
            continue;
        };
        let Some(printed) = figure.strip_prefix(&prefix) else {
            continue;
        };
        if spec.get("samples").is_none() {
            continue;
        }
        let row =
            text_of(spec, "name").ok_or_else(|| format!("{name}: row {figure} has no name"))?;
        let statistic = text_of(spec, "statistic").unwrap_or_else(|| "every sample".to_string());
        if statistic != "3sigma" {
            return Err(format!(
                "{name}: row {row} takes the statistic '{statistic}', and only 3sigma is reported"
            ));
        }
        rows.push(Row {
            name: row.clone(),
            figure: printed.to_string(),
            min: number(spec.get("min"), &format!("{name}: min of row {row}"))?,
            max: number(spec.get("max"), &format!("{name}: max of row {row}"))?,
            unit: text_of(spec, "unit").unwrap_or_default(),
            stretch: spec
                .get("stretch")
                .and_then(toml::Value::as_bool)
                .unwrap_or(false),
        });
    }
    if rows.is_empty() {
        return Err(format!(
            "{name}: no row takes samples of a figure that the bench '{bench}' prints"
        ));
    }
    Ok(Limits { corners, rows })
}

/// The value of the one line `NAME = NUMBER` in a run log. A line that starts with NAME and cannot
/// be read, a repeated line and a missing one are errors, given with the line number.
pub fn figure(text: &str, name: &str) -> Result<f64, String> {
    let mut found: Option<(usize, f64)> = None;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let (left, right) = line.split_once('=').unwrap_or((line, ""));
        let named = left.trim() == name || line.split_whitespace().next() == Some(name);
        if !named {
            continue;
        }
        let value = right
            .trim()
            .parse::<f64>()
            .ok()
            .filter(|v| v.is_finite() && left.trim() == name)
            .ok_or_else(|| {
                format!(
                    "line {number}: cannot read '{}' as {name} = number",
                    line.trim()
                )
            })?;
        if let Some((first, _)) = found {
            return Err(format!(
                "line {number}: {name} printed again (first on line {first})"
            ));
        }
        found = Some((number, value));
    }
    found
        .map(|(_, value)| value)
        .ok_or_else(|| format!("no line {name} = number"))
}

/// The run logs of a signoff sim folder of one bench, CORNER_sample_N/run.log, per corner with
/// sample 1 first. Every corner must hold samples 1 to SAMPLES and nothing else may lie there.
pub fn runs(folder: &Path, samples: usize) -> Result<BTreeMap<String, Vec<PathBuf>>, String> {
    let name = folder.display();
    let entries = std::fs::read_dir(folder).map_err(|e| format!("{name}: cannot read: {e}"))?;
    let mut found: BTreeMap<String, BTreeMap<usize, PathBuf>> = BTreeMap::new();
    for entry in entries {
        let entry = entry.map_err(|e| format!("{name}: cannot read: {e}"))?;
        let file_name = entry.file_name().to_string_lossy().to_string();
        let (corner, sample) = file_name
            .rsplit_once("_sample_")
            .and_then(|(corner, sample)| Some((corner, sample.parse::<usize>().ok()?)))
            .filter(|&(corner, sample)| !corner.is_empty() && sample >= 1)
            .ok_or_else(|| format!("{name}: '{file_name}' is not a run folder CORNER_sample_N"))?;
        found
            .entry(corner.to_string())
            .or_default()
            .insert(sample, entry.path().join("run.log"));
    }
    if found.is_empty() {
        return Err(format!("{name}: no run folders"));
    }
    let mut logs = BTreeMap::new();
    for (corner, numbered) in found {
        let missing: Vec<String> = (1..=samples)
            .filter(|n| !numbered.contains_key(n))
            .map(|n| n.to_string())
            .collect();
        if !missing.is_empty() {
            let shown = missing
                .iter()
                .take(8)
                .cloned()
                .collect::<Vec<_>>()
                .join(", ");
            let more = if missing.len() > 8 { ", ..." } else { "" };
            return Err(format!(
                "{name}: {corner} lacks {} of samples 1 to {samples}: {shown}{more}",
                missing.len()
            ));
        }
        if let Some(extra) = numbered.keys().find(|&&n| n > samples) {
            return Err(format!(
                "{name}: {corner} holds sample {extra}, past the {samples} asked for"
            ));
        }
        logs.insert(corner, numbered.into_values().collect());
    }
    Ok(logs)
}

/// One figure at one corner
pub struct Line {
    pub corner: String,
    pub row: Row,
    pub stats: Stats,
}

/// Gathers every row's figure from every run log, corners in the order of the limits file
pub fn summarise(folder: &Path, limits: &Limits, samples: usize) -> Result<Vec<Line>, String> {
    let logs = runs(folder, samples)?;
    if let Some(stranger) = logs.keys().find(|c| !limits.corners.contains(c)) {
        return Err(format!(
            "{}: corner {stranger} is not in the limits file",
            folder.display()
        ));
    }
    let mut lines = Vec::new();
    for corner in limits.corners.iter().filter(|c| logs.contains_key(*c)) {
        let texts: Vec<(String, String)> = logs[corner]
            .iter()
            .map(|log| {
                std::fs::read_to_string(log)
                    .map(|text| (log.display().to_string(), text))
                    .map_err(|e| format!("{}: cannot read: {e}", log.display()))
            })
            .collect::<Result<_, _>>()?;
        for row in &limits.rows {
            let values: Vec<f64> = texts
                .iter()
                .map(|(log, text)| figure(text, &row.figure).map_err(|e| format!("{log}: {e}")))
                .collect::<Result<_, _>>()?;
            let stats = stats(&values).map_err(|e| format!("{corner}, {}: {e}", row.figure))?;
            lines.push(Line {
                corner: corner.clone(),
                row: row.clone(),
                stats,
            });
        }
    }
    Ok(lines)
}

/// The table of every corner and row, with a first line that names the command
pub fn report(command: &str, lines: &[Line]) -> String {
    let mut text = format!(
        "# generated by {command}\n# sigma divides by n - 1; a row meets when mean - 3 sigma and mean + 3 sigma hold its limits\n\n"
    );
    text += &format!(
        "{:<10}{:<18}{:>8}{:>10}{:>10}{:>13}{:>13}{:>10}{:>10}  {:<16}{}\n",
        "corner",
        "figure",
        "samples",
        "mean",
        "sigma",
        "mean-3sigma",
        "mean+3sigma",
        "min",
        "max",
        "limit",
        "verdict"
    );
    for line in lines {
        let s = &line.stats;
        let verdict = match (line.row.meets(s), line.row.stretch) {
            (true, false) => "meets",
            (false, false) => "misses",
            (true, true) => "meets (stretch)",
            (false, true) => "misses (stretch)",
        };
        text += &format!(
            "{:<10}{:<18}{:>8}{:>10.3}{:>10.3}{:>13.3}{:>13.3}{:>10.3}{:>10.3}  {:<16}{}\n",
            line.corner,
            line.row.figure,
            s.samples,
            s.mean,
            s.sigma,
            s.low(),
            s.high(),
            s.least,
            s.greatest,
            line.row.limit(),
            verdict
        );
    }
    let units: Vec<String> = {
        let mut seen: Vec<String> = Vec::new();
        for line in lines {
            let entry = format!("{} in {}", line.row.figure, line.row.unit);
            if !seen.contains(&entry) {
                seen.push(entry);
            }
        }
        seen
    };
    text += &format!("\n{}\n", units.join("; "));
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_figure_line_is_read_with_or_without_padding() {
        assert_eq!(figure("offset_pct = 1.5e+00\n", "offset_pct"), Ok(1.5));
        assert_eq!(
            figure("offset_pct        =  -2e-1\n", "offset_pct"),
            Ok(-0.2)
        );
        assert_eq!(
            figure("offset_pct_x = 3\noffset_pct = 4\n", "offset_pct"),
            Ok(4.0)
        );
    }
}
