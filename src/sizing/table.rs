// Device table of the sizing code: sat, tri, res and mm records

use std::collections::BTreeMap;
use std::path::Path;

/// One saturation point, pfet voltages as magnitudes
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Saturation {
    pub vgs: f64,
    pub gm_per_id: f64,
    pub gds_per_id: f64,
    pub cgg_per_um2: f64,
    pub vdsat: f64,
}

#[derive(Clone, Copy, Debug)]
struct SaturationRow {
    length: f64,
    vsb: f64,
    density: f64,
    point: Saturation,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TriodePoint {
    pub vds: f64,
    pub vgs: f64,
    pub current_per_square: f64,
}

#[derive(Clone, Copy, Debug)]
struct TriodeRow {
    length: f64,
    vsb: f64,
    point: TriodePoint,
}

/// Spread of a pair of 4/1 devices at tt
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mismatch {
    pub sigma_dvt_mv: f64,
    pub sigma_dbeta_pct: f64,
}

#[derive(Debug, Default)]
pub struct Table {
    name: String,
    saturation: BTreeMap<(String, String), Vec<SaturationRow>>,
    triode: BTreeMap<(String, String), Vec<TriodeRow>>,
    resistor: BTreeMap<(String, String), Vec<(f64, f64)>>,
    mismatch: BTreeMap<String, Mismatch>,
}

const TOLERANCE: f64 = 1e-9;

fn number(name: &str, line: usize, text: &str) -> Result<f64, String> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => Err(format!("{name} line {line}: `{text}` is not a number")),
    }
}

fn numbers(name: &str, line: usize, fields: &[&str]) -> Result<Vec<f64>, String> {
    fields
        .iter()
        .map(|field| number(name, line, field))
        .collect()
}

fn expect_fields(name: &str, line: usize, fields: &[&str], count: usize) -> Result<(), String> {
    if fields.len() != count {
        return Err(format!(
            "{name} line {line}: a {} record has {count} fields, found {}",
            fields[0],
            fields.len()
        ));
    }
    Ok(())
}

impl Table {
    pub fn read(path: &Path) -> Result<Table, String> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| format!("cannot read device table {}: {e}", path.display()))?;
        Table::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, name: &str) -> Result<Table, String> {
        let mut table = Table {
            name: name.to_string(),
            ..Table::default()
        };
        for (index, raw) in text.lines().enumerate() {
            let line = raw.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let fields: Vec<&str> = line.split_whitespace().collect();
            table.add(index + 1, &fields)?;
        }
        for kind in ["sat", "tri", "res"] {
            let empty = match kind {
                "sat" => table.saturation.is_empty(),
                "tri" => table.triode.is_empty(),
                _ => table.resistor.is_empty(),
            };
            if empty {
                return Err(format!("{name} has no `{kind}` records"));
            }
        }
        Ok(table)
    }

    fn add(&mut self, line: usize, fields: &[&str]) -> Result<(), String> {
        let name = self.name.clone();
        match fields[0] {
            "sat" => {
                expect_fields(&name, line, fields, 11)?;
                let v = numbers(&name, line, &fields[3..])?;
                if v[2] <= 0.0 {
                    return Err(format!("{name} line {line}: density must be positive"));
                }
                let row = SaturationRow {
                    length: v[0],
                    vsb: v[1],
                    density: v[2],
                    point: Saturation {
                        vgs: v[3],
                        gm_per_id: v[4],
                        gds_per_id: v[5],
                        cgg_per_um2: v[6],
                        vdsat: v[7],
                    },
                };
                self.saturation
                    .entry((fields[1].to_string(), fields[2].to_string()))
                    .or_default()
                    .push(row);
            }
            "tri" => {
                expect_fields(&name, line, fields, 8)?;
                let v = numbers(&name, line, &fields[3..])?;
                let row = TriodeRow {
                    length: v[0],
                    vsb: v[1],
                    point: TriodePoint {
                        vds: v[2],
                        vgs: v[3],
                        current_per_square: v[4],
                    },
                };
                self.triode
                    .entry((fields[1].to_string(), fields[2].to_string()))
                    .or_default()
                    .push(row);
            }
            "res" => {
                expect_fields(&name, line, fields, 6)?;
                let v = numbers(&name, line, &fields[3..])?;
                // the model may carry the kit's prefix, as the characterisation writes it
                let model = fields[2].trim_start_matches("sky130_fd_pr__");
                self.resistor
                    .entry((fields[1].to_string(), model.to_string()))
                    .or_default()
                    .push((v[1], v[2]));
            }
            "mm" => {
                expect_fields(&name, line, fields, 6)?;
                let v = numbers(&name, line, &fields[2..])?;
                if (v[0] - 4.0).abs() > TOLERANCE || (v[1] - 1.0).abs() > TOLERANCE {
                    return Err(format!(
                        "{name} line {line}: mm records are for a pair of 4/1 devices"
                    ));
                }
                let spread = Mismatch {
                    sigma_dvt_mv: v[2],
                    sigma_dbeta_pct: v[3],
                };
                self.mismatch.insert(fields[1].to_string(), spread);
            }
            other => {
                return Err(format!("{name} line {line}: unknown record kind `{other}`"));
            }
        }
        Ok(())
    }

    pub fn name(&self) -> &str {
        &self.name
    }

    pub fn mismatch(&self, device: &str) -> Option<Mismatch> {
        self.mismatch.get(device).copied()
    }

    /// Interpolated in log density, then linearly in VSB and in L; nothing is extrapolated
    pub fn saturation(
        &self,
        corner: &str,
        device: &str,
        length: f64,
        vsb: f64,
        density: f64,
    ) -> Result<Saturation, String> {
        let rows = self
            .saturation
            .get(&(corner.to_string(), device.to_string()))
            .ok_or_else(|| format!("{}: no sat records for {device} at {corner}", self.name))?;
        let where_ = || format!("{device} at {corner} in {}", self.name);
        let lengths = distinct(rows.iter().map(|row| row.length));
        let (l0, l1, lt) = bracket(&lengths, length)
            .ok_or_else(|| format!("L = {length} um is outside the table for {}", where_()))?;
        let mut by_length = Vec::new();
        for l in [lengths[l0], lengths[l1]] {
            let at_length: Vec<&SaturationRow> =
                rows.iter().filter(|r| same(r.length, l)).collect();
            let vsbs = distinct(at_length.iter().map(|row| row.vsb));
            let (v0, v1, vt) = bracket(&vsbs, vsb).ok_or_else(|| {
                format!(
                    "VSB = {vsb} V is outside the table for L = {l} um, {}",
                    where_()
                )
            })?;
            let mut by_vsb = Vec::new();
            for v in [vsbs[v0], vsbs[v1]] {
                let mut column: Vec<&SaturationRow> = at_length
                    .iter()
                    .copied()
                    .filter(|r| same(r.vsb, v))
                    .collect();
                column.sort_by(|a, b| a.density.total_cmp(&b.density));
                let logs: Vec<f64> = column.iter().map(|row| row.density.ln()).collect();
                let (d0, d1, dt) = bracket(&logs, density.ln()).ok_or_else(|| {
                    format!(
                        "density {density:.3e} A per square is outside the table for L = {l} um, VSB = {v} V, {}",
                        where_()
                    )
                })?;
                by_vsb.push(blend(column[d0].point, column[d1].point, dt));
            }
            by_length.push(blend(by_vsb[0], by_vsb[1], vt));
        }
        Ok(blend(by_length[0], by_length[1], lt))
    }

    /// Triode points at one VSB, currents interpolated linearly between the VSB records
    pub fn triode(
        &self,
        corner: &str,
        device: &str,
        length: f64,
        vsb: f64,
    ) -> Result<Vec<TriodePoint>, String> {
        let rows = self
            .triode
            .get(&(corner.to_string(), device.to_string()))
            .ok_or_else(|| format!("{}: no tri records for {device} at {corner}", self.name))?;
        let at_length: Vec<&TriodeRow> = rows.iter().filter(|r| same(r.length, length)).collect();
        if at_length.is_empty() {
            return Err(format!(
                "{}: no tri records for {device} at L = {length} um at {corner}",
                self.name
            ));
        }
        let vsbs = distinct(at_length.iter().map(|row| row.vsb));
        let (v0, v1, t) = bracket(&vsbs, vsb).ok_or_else(|| {
            format!(
                "VSB = {vsb} V is outside the tri records of {device} at {corner} in {}",
                self.name
            )
        })?;
        let lower: Vec<&TriodeRow> = at_length
            .iter()
            .copied()
            .filter(|r| same(r.vsb, vsbs[v0]))
            .collect();
        let upper: Vec<&TriodeRow> = at_length
            .iter()
            .copied()
            .filter(|r| same(r.vsb, vsbs[v1]))
            .collect();
        let mut points = Vec::new();
        for low in &lower {
            let high = upper
                .iter()
                .find(|r| same(r.point.vds, low.point.vds) && same(r.point.vgs, low.point.vgs))
                .ok_or_else(|| {
                    format!(
                        "{}: tri record at VSB = {} V, VDS = {} V, VGS = {} V has no partner at VSB = {} V ({corner})",
                        self.name, vsbs[v0], low.point.vds, low.point.vgs, vsbs[v1]
                    )
                })?;
            let current =
                low.point.current_per_square * (1.0 - t) + high.point.current_per_square * t;
            points.push(TriodePoint {
                current_per_square: current,
                ..low.point
            });
        }
        Ok(points)
    }

    /// Adds a corner under `name` with the sat and tri records of `transistors` and the res
    /// records of `resistors`, and nothing when either corner has none
    pub fn cross(&mut self, name: &str, transistors: &str, resistors: &str) -> Result<(), String> {
        let held = |kind: &str, corner: &str, found: bool| {
            found
                .then_some(())
                .ok_or_else(|| format!("{}: no {kind} records at {corner}", self.name))
        };
        held(
            "sat",
            transistors,
            has_corner(&self.saturation, transistors),
        )?;
        held("tri", transistors, has_corner(&self.triode, transistors))?;
        held("res", resistors, has_corner(&self.resistor, resistors))?;
        copy_corner(&mut self.saturation, transistors, name);
        copy_corner(&mut self.triode, transistors, name);
        copy_corner(&mut self.resistor, resistors, name);
        Ok(())
    }

    /// Resistance is linear in L, so the records are fitted to a + b*L
    pub fn resistance(&self, corner: &str, model: &str, length: f64) -> Result<f64, String> {
        let records = self
            .resistor
            .get(&(corner.to_string(), model.to_string()))
            .ok_or_else(|| format!("{}: no res records for {model} at {corner}", self.name))?;
        let lengths = distinct(records.iter().map(|record| record.0));
        if lengths.len() < 2 {
            return Err(format!(
                "{}: {model} at {corner} needs res records at two lengths at least",
                self.name
            ));
        }
        let (offset, slope) = straight_line(records);
        Ok(offset + slope * length)
    }
}

fn has_corner<T>(records: &BTreeMap<(String, String), Vec<T>>, corner: &str) -> bool {
    records.keys().any(|(name, _)| name == corner)
}

fn copy_corner<T: Clone>(records: &mut BTreeMap<(String, String), Vec<T>>, from: &str, to: &str) {
    let copies: Vec<((String, String), Vec<T>)> = records
        .iter()
        .filter(|((corner, _), _)| corner == from)
        .map(|((_, device), rows)| ((to.to_string(), device.clone()), rows.clone()))
        .collect();
    records.extend(copies);
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= TOLERANCE * a.abs().max(b.abs()).max(1.0)
}

fn distinct(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut list: Vec<f64> = values.collect();
    list.sort_by(f64::total_cmp);
    list.dedup_by(|a, b| same(*a, *b));
    list
}

/// Neighbours of x in a sorted list and the weight of the upper one; None outside the list
fn bracket(sorted: &[f64], x: f64) -> Option<(usize, usize, f64)> {
    if let Some(index) = sorted.iter().position(|&value| same(value, x)) {
        return Some((index, index, 0.0));
    }
    let upper = sorted.iter().position(|&value| value > x)?;
    if upper == 0 {
        return None;
    }
    let lower = upper - 1;
    Some((
        lower,
        upper,
        (x - sorted[lower]) / (sorted[upper] - sorted[lower]),
    ))
}

fn blend(a: Saturation, b: Saturation, t: f64) -> Saturation {
    let mix = |x: f64, y: f64| x * (1.0 - t) + y * t;
    Saturation {
        vgs: mix(a.vgs, b.vgs),
        gm_per_id: mix(a.gm_per_id, b.gm_per_id),
        gds_per_id: mix(a.gds_per_id, b.gds_per_id),
        cgg_per_um2: mix(a.cgg_per_um2, b.cgg_per_um2),
        vdsat: mix(a.vdsat, b.vdsat),
    }
}

fn straight_line(points: &[(f64, f64)]) -> (f64, f64) {
    let count = points.len() as f64;
    let mean_x = points.iter().map(|p| p.0).sum::<f64>() / count;
    let mean_y = points.iter().map(|p| p.1).sum::<f64>() / count;
    let covariance: f64 = points.iter().map(|p| (p.0 - mean_x) * (p.1 - mean_y)).sum();
    let variance: f64 = points.iter().map(|p| (p.0 - mean_x).powi(2)).sum();
    let slope = covariance / variance;
    (mean_y - slope * mean_x, slope)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn synthetic() -> Table {
        Table::read(Path::new("tests/cases/sizing/mos.table")).unwrap()
    }

    fn refusal(file: &str) -> String {
        Table::read(Path::new(file)).unwrap_err()
    }

    #[test]
    fn garbled_line_is_refused_with_its_line_number() {
        let error = refusal("tests/cases/sizing/garbled.table");
        assert!(
            error.contains("line 4") && error.contains("`0.4x5`"),
            "{error}"
        );
    }

    #[test]
    fn short_record_is_refused() {
        let error = refusal("tests/cases/sizing/short_record.table");
        assert!(error.contains("has 11 fields, found 10"), "{error}");
    }

    #[test]
    fn missing_record_kind_is_refused() {
        let error = refusal("tests/cases/sizing/no_tri.table");
        assert!(error.contains("no `tri` records"), "{error}");
    }

    #[test]
    fn missing_file_is_refused() {
        let error = refusal("tests/cases/sizing/absent.table");
        assert!(error.contains("cannot read device table"), "{error}");
    }

    #[test]
    fn request_outside_the_table_is_refused() {
        let table = synthetic();
        let long = table
            .saturation("tt", "nfet_01v8_lvt", 4.0, 0.0, 1e-6)
            .unwrap_err();
        assert!(long.contains("L = 4 um is outside"), "{long}");
        let dense = table
            .saturation("tt", "pfet_01v8", 0.35, 0.0, 2e-4)
            .unwrap_err();
        assert!(dense.contains("density"), "{dense}");
        let body = table
            .saturation("tt", "nfet_01v8", 1.0, 0.7, 1e-6)
            .unwrap_err();
        assert!(body.contains("VSB = 0.7 V"), "{body}");
        let forward = table
            .saturation("tt", "nfet_01v8", 1.0, -0.1, 1e-6)
            .unwrap_err();
        assert!(forward.contains("VSB = -0.1 V"), "{forward}");
        let corner = table
            .saturation("nokit", "nfet_01v8", 1.0, 0.0, 1e-6)
            .unwrap_err();
        assert!(corner.contains("no sat records"), "{corner}");
    }

    // Records at 1e-6 and 3e-6 A per square: a third of the way in log density is
    // 1e-6 * 3^(1/3) = 1.442e-6, so VGS lies a third of the way between the two rows
    #[test]
    fn density_is_interpolated_in_log() {
        let table = synthetic();
        let low = table.saturation("tt", "nfet_01v8", 1.0, 0.0, 1e-6).unwrap();
        let high = table.saturation("tt", "nfet_01v8", 1.0, 0.0, 3e-6).unwrap();
        let between = table
            .saturation("tt", "nfet_01v8", 1.0, 0.0, 1e-6 * 3f64.powf(1.0 / 3.0))
            .unwrap();
        let expected = low.vgs + (high.vgs - low.vgs) / 3.0;
        assert!(
            (between.vgs - expected).abs() < 1e-9,
            "{} against {expected}",
            between.vgs
        );
    }

    #[test]
    fn crossing_takes_transistors_and_resistors_from_two_corners() {
        let mut table = synthetic();
        table.cross("ss_hot_res_low", "ss_hot", "ff_hot").unwrap();
        let vgs = |table: &Table, corner: &str| {
            table
                .saturation(corner, "nfet_01v8_lvt", 1.0, 0.0, 1e-6)
                .unwrap()
                .vgs
        };
        let ohms = |table: &Table, corner: &str| {
            table.resistance(corner, "res_high_po_0p35", 23.0).unwrap()
        };
        assert_eq!(vgs(&table, "ss_hot_res_low"), vgs(&table, "ss_hot"));
        assert_ne!(vgs(&table, "ss_hot_res_low"), vgs(&table, "ff_hot"));
        assert_eq!(ohms(&table, "ss_hot_res_low"), ohms(&table, "ff_hot"));
        assert_ne!(ohms(&table, "ss_hot_res_low"), ohms(&table, "ss_hot"));
        let triode = table
            .triode("ss_hot_res_low", "nfet_01v8_lvt", 1.0, -0.1)
            .unwrap();
        assert_eq!(
            triode,
            table.triode("ss_hot", "nfet_01v8_lvt", 1.0, -0.1).unwrap()
        );

        // the other way round
        table.cross("ff_hot_res_high", "ff_hot", "ss_hot").unwrap();
        assert_eq!(vgs(&table, "ff_hot_res_high"), vgs(&table, "ff_hot"));
        assert_eq!(ohms(&table, "ff_hot_res_high"), ohms(&table, "ss_hot"));
    }

    #[test]
    fn crossing_with_a_missing_corner_adds_nothing() {
        let mut table = synthetic();
        let transistors = table.cross("odd", "nokit", "ff_hot").unwrap_err();
        assert!(
            transistors.contains("no sat records at nokit"),
            "{transistors}"
        );
        let resistors = table.cross("odd", "ss_hot", "nokit").unwrap_err();
        assert!(resistors.contains("no res records at nokit"), "{resistors}");
        let left = table
            .saturation("odd", "nfet_01v8_lvt", 1.0, 0.0, 1e-6)
            .unwrap_err();
        assert!(left.contains("no sat records"), "{left}");
    }

    // Synthetic poly at tt: 400 Ohm per square over 0.35 um and 226 Ohm of ends,
    // so 67 um gives 400 * 67 / 0.35 + 226 = 76797 Ohm
    #[test]
    fn resistance_follows_the_straight_line() {
        let ohms = synthetic()
            .resistance("tt", "res_high_po_0p35", 67.0)
            .unwrap();
        assert!((ohms - 76797.1).abs() < 1.0, "{ohms}");
    }
}
