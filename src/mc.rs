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

    /// How many single values lie outside the row's limits
    pub fn outside(&self, values: &[f64]) -> usize {
        values
            .iter()
            .filter(|&&v| {
                self.min.is_some_and(|min| v < min) || self.max.is_some_and(|max| v > max)
            })
            .count()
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

/// The seed of the one line `.option seed=N` that signoff writes into a run's deck
pub fn seed(deck: &str) -> Result<u64, String> {
    let mut found: Option<(usize, u64)> = None;
    for (index, line) in deck.lines().enumerate() {
        let number = index + 1;
        let words: Vec<String> = line
            .split_whitespace()
            .map(str::to_ascii_lowercase)
            .collect();
        let Some(first) = words.first() else {
            continue;
        };
        if first != ".option" && first != ".options" {
            continue;
        }
        let Some(setting) = words[1..].iter().find(|w| w.starts_with("seed")) else {
            continue;
        };
        let value = setting
            .strip_prefix("seed=")
            .and_then(|v| v.parse::<u64>().ok())
            .ok_or_else(|| format!("line {number}: cannot read '{}' as a seed", line.trim()))?;
        if let Some((first, _)) = found {
            return Err(format!(
                "line {number}: a second seed (first on line {first})"
            ));
        }
        found = Some((number, value));
    }
    found
        .map(|(_, value)| value)
        .ok_or_else(|| "no line .option seed=N".to_string())
}

/// The run folders of a signoff sim folder of one bench, CORNER_sample_N, per corner with sample 1
/// first. Every corner must hold samples 1 to SAMPLES and nothing else may lie there.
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
            .insert(sample, entry.path());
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

/// The fields of one line of a CSV file, where a quoted field may hold commas
fn csv_fields(line: &str) -> Result<Vec<String>, String> {
    let mut fields = vec![String::new()];
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '"' if quoted && chars.peek() == Some(&'"') => {
                chars.next();
                fields.last_mut().unwrap().push('"');
            }
            '"' => quoted = !quoted,
            ',' if !quoted => fields.push(String::new()),
            _ => fields.last_mut().unwrap().push(c),
        }
    }
    if quoted {
        return Err("a quote is not closed".to_string());
    }
    Ok(fields)
}

/// signoff voids a run after an ngspice error even when its log holds every figure, and then
/// writes no value for the row into its values.csv. Every row must therefore have a value there at
/// every corner, taken from exactly SAMPLES samples.
pub fn check_taken(
    values: &Path,
    rows: &[Row],
    corners: &[&String],
    samples: usize,
) -> Result<(), String> {
    let name = values.display();
    let text = read(values)?;
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == "row,where,value,unit,netlist" => {}
        _ => {
            return Err(format!(
                "{name}: line 1 is not the header row,where,value,unit,netlist"
            ));
        }
    }
    let mut taken: Vec<(String, String)> = Vec::new();
    for (index, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let fields = csv_fields(line).map_err(|e| format!("{name}: line {}: {e}", index + 1))?;
        if fields.len() != 5 || fields[2].trim().parse::<f64>().is_err() {
            return Err(format!(
                "{name}: line {}: cannot read '{line}' as row,where,value,unit,netlist",
                index + 1
            ));
        }
        taken.push((fields[0].clone(), fields[1].clone()));
    }
    for corner in corners {
        let place = format!("{corner}, 3sigma of {samples} samples");
        for row in rows {
            if !taken.iter().any(|(r, w)| *r == row.name && *w == place) {
                return Err(format!(
                    "{name}: signoff gave row {} no value at {place}, so a run failed or the samples differ",
                    row.name
                ));
            }
        }
    }
    Ok(())
}

/// One figure at one corner
pub struct Line {
    pub corner: String,
    pub row: Row,
    pub stats: Stats,
    pub outside: usize,
}

/// The seeds of one corner's samples
pub struct Seeds {
    pub corner: String,
    pub least: u64,
    pub greatest: u64,
}

pub struct Summary {
    pub lines: Vec<Line>,
    pub seeds: Vec<Seeds>,
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))
}

/// Gathers every row's figure from every run log and the seed from every deck, corners in the order
/// of the limits file. Two samples of one corner on the same seed are refused, because they repeat
/// one draw. The folder is spec/BENCH of a signoff sim run, and spec/values.csv must then show
/// that signoff took every run.
pub fn summarise(folder: &Path, limits: &Limits, samples: usize) -> Result<Summary, String> {
    let runs = runs(folder, samples)?;
    if let Some(stranger) = runs.keys().find(|c| !limits.corners.contains(c)) {
        return Err(format!(
            "{}: corner {stranger} is not in the limits file",
            folder.display()
        ));
    }
    let mut lines = Vec::new();
    let mut seeds = Vec::new();
    for corner in limits.corners.iter().filter(|c| runs.contains_key(*c)) {
        let mut drawn: BTreeMap<u64, PathBuf> = BTreeMap::new();
        let mut texts = Vec::new();
        for run in &runs[corner] {
            let deck = run.join("run.sp");
            let seed = seed(&read(&deck)?).map_err(|e| format!("{}: {e}", deck.display()))?;
            if let Some(earlier) = drawn.insert(seed, run.clone()) {
                return Err(format!(
                    "{}: seed {seed} again, as in {}",
                    run.display(),
                    earlier.display()
                ));
            }
            let log = run.join("run.log");
            texts.push((log.display().to_string(), read(&log)?));
        }
        seeds.push(Seeds {
            corner: corner.clone(),
            least: *drawn.keys().next().unwrap(),
            greatest: *drawn.keys().next_back().unwrap(),
        });

        for row in &limits.rows {
            let values: Vec<f64> = texts
                .iter()
                .map(|(log, text)| figure(text, &row.figure).map_err(|e| format!("{log}: {e}")))
                .collect::<Result<_, _>>()?;
            let stats = stats(&values).map_err(|e| format!("{corner}, {}: {e}", row.figure))?;
            lines.push(Line {
                corner: corner.clone(),
                row: row.clone(),
                outside: row.outside(&values),
                stats,
            });
        }
    }

    let values = folder
        .parent()
        .map(|spec| spec.join("values.csv"))
        .ok_or_else(|| format!("{}: has no parent folder", folder.display()))?;
    let corners: Vec<&String> = runs.keys().collect();
    check_taken(&values, &limits.rows, &corners, samples)?;
    Ok(Summary { lines, seeds })
}

/// The table of every corner and row, under a first line that names the command and, when given,
/// a line that names the run
pub fn report(command: &str, run: Option<&str>, summary: &Summary) -> String {
    let mut text = format!("# generated by {command}\n");
    if let Some(run) = run {
        text += &format!("# from {run}\n");
    }
    text += "# sigma divides by n - 1; a row meets when mean - 3 sigma and mean + 3 sigma hold its limits\n\n";
    text += &format!(
        "{:<10}{:<18}{:>8}{:>10}{:>10}{:>13}{:>13}{:>10}{:>10}{:>9}  {:<16}{}\n",
        "corner",
        "figure",
        "samples",
        "mean",
        "sigma",
        "mean-3sigma",
        "mean+3sigma",
        "min",
        "max",
        "outside",
        "limit",
        "verdict"
    );
    for line in &summary.lines {
        let s = &line.stats;
        let verdict = match (line.row.meets(s), line.row.stretch) {
            (true, false) => "meets",
            (false, false) => "misses",
            (true, true) => "meets (stretch)",
            (false, true) => "misses (stretch)",
        };
        text += &format!(
            "{:<10}{:<18}{:>8}{:>10.3}{:>10.3}{:>13.3}{:>13.3}{:>10.3}{:>10.3}{:>9}  {:<16}{}\n",
            line.corner,
            line.row.figure,
            s.samples,
            s.mean,
            s.sigma,
            s.low(),
            s.high(),
            s.least,
            s.greatest,
            line.outside,
            line.row.limit(),
            verdict
        );
    }

    let mut units: Vec<String> = Vec::new();
    for line in &summary.lines {
        let entry = format!("{} in {}", line.row.figure, line.row.unit);
        if !units.contains(&entry) {
            units.push(entry);
        }
    }
    text += &format!("\n{}\n", units.join("; "));
    text += "outside counts the samples beyond the limits one by one\n";
    for seeds in &summary.seeds {
        text += &format!(
            "{} ran on seeds {} to {}\n",
            seeds.corner, seeds.least, seeds.greatest
        );
    }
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

    #[test]
    fn quoted_csv_fields_keep_their_commas_and_quotes() {
        assert_eq!(
            csv_fields(r#"offset,"tt, 3sigma of 30 samples",-19.03,"say ""x""",schematic"#),
            Ok(vec![
                "offset".to_string(),
                "tt, 3sigma of 30 samples".to_string(),
                "-19.03".to_string(),
                "say \"x\"".to_string(),
                "schematic".to_string()
            ])
        );
        assert!(csv_fields(r#"offset,"tt, 3sigma"#).is_err());
    }

    #[test]
    fn a_seed_line_is_read_in_either_spelling() {
        assert_eq!(seed("* run at tt\n.option seed=17 \n.temp 27\n"), Ok(17));
        assert_eq!(seed(".OPTIONS reltol=1e-4 SEED=3\n"), Ok(3));
    }
}
