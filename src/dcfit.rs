// Least-squares fit of the multiplier's dc surface, Vo = K*Vx*Vy + Vos

use std::fmt;
use std::path::Path;

pub const STEP: f64 = 0.05;
pub const STEPS_EACH_SIDE: i32 = 6;
pub const INPUT_FULL_SCALE: f64 = 0.3;
pub const POINTS: usize = 169;
pub const COLUMNS: [&str; 4] = ["vx", "vy", "vo", "isupply"];

/// A grid value may differ from its nominal step by this much, because ngspice's sweep accumulates
/// rounding (the midpoint comes out near 1e-17 V) and the file holds ten digits.
const GRID_TOLERANCE: f64 = 1e-6;

/// Below this fitted full scale the block has no gain and nothing can be normalised by it.
const LEAST_FULL_SCALE: f64 = 1e-6;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub vx: f64,
    pub vy: f64,
    pub vo: f64,
    pub isupply: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub gain_k: f64,
    pub offset: f64,
    pub full_scale: f64,
    pub nonlinearity_pct: f64,
    pub supply_current: f64,
    pub vy_feedthrough_pct: f64,
}

impl Figures {
    pub fn gain_model_error_pct(&self, predicted_k: f64) -> f64 {
        100.0 * (predicted_k / self.gain_k - 1.0)
    }

    /// The lines that the post step prints, in mV, mA and percent, to a resolution well below any limit
    pub fn report(&self, predicted_k: f64) -> String {
        let rows = [
            ("full_scale_mv", self.full_scale * 1e3, 4),
            ("nonlinearity_pct", self.nonlinearity_pct, 4),
            ("supply_current_ma", self.supply_current * 1e3, 5),
            (
                "gain_model_error_pct",
                self.gain_model_error_pct(predicted_k),
                4,
            ),
            ("vy_feedthrough_pct", self.vy_feedthrough_pct, 4),
            ("gain_k_per_v", self.gain_k, 6),
            ("offset_mv", self.offset * 1e3, 4),
        ];
        rows.iter()
            .map(|(name, value, decimals)| format!("{name} = {value:.decimals$}\n"))
            .collect()
    }
}

/// A fault in the points, with the index of the offending point and of the point it repeats
#[derive(Debug, Clone, PartialEq)]
pub struct SurfaceError {
    pub point: Option<usize>,
    pub repeats: Option<usize>,
    pub message: String,
}

impl SurfaceError {
    fn at(point: usize, message: String) -> Self {
        SurfaceError {
            point: Some(point),
            repeats: None,
            message,
        }
    }

    fn whole(message: String) -> Self {
        SurfaceError {
            point: None,
            repeats: None,
            message,
        }
    }
}

impl fmt::Display for SurfaceError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.message)?;
        if let Some(first) = self.repeats {
            write!(f, " (first as point {})", first + 1)?;
        }
        Ok(())
    }
}

fn grid_index(value: f64) -> Option<usize> {
    let step = (value / STEP).round();
    if (value - step * STEP).abs() > GRID_TOLERANCE || step.abs() > STEPS_EACH_SIDE as f64 {
        return None;
    }
    Some((step as i32 + STEPS_EACH_SIDE) as usize)
}

fn grid_value(index: usize) -> f64 {
    (index as i32 - STEPS_EACH_SIDE) as f64 * STEP
}

/// Places every point on the grid, so that each (vx, vy) pair is present exactly once
fn arrange(points: &[Point]) -> Result<Vec<Vec<usize>>, SurfaceError> {
    let side = (2 * STEPS_EACH_SIDE + 1) as usize;
    let mut slots: Vec<Vec<Option<usize>>> = vec![vec![None; side]; side];

    for (number, point) in points.iter().enumerate() {
        let values = [point.vx, point.vy, point.vo, point.isupply];
        if let Some(column) = values.iter().position(|v| !v.is_finite()) {
            return Err(SurfaceError::at(
                number,
                format!("{} is not a number ({})", COLUMNS[column], values[column]),
            ));
        }
        let place = |name: &str, value: f64| {
            grid_index(value).ok_or_else(|| {
                SurfaceError::at(
                    number,
                    format!(
                        "{name} = {value} V is off the grid of {STEP} V steps from -{INPUT_FULL_SCALE} to {INPUT_FULL_SCALE} V"
                    ),
                )
            })
        };
        let x = place("vx", point.vx)?;
        let y = place("vy", point.vy)?;
        if let Some(first) = slots[x][y] {
            return Err(SurfaceError {
                repeats: Some(first),
                ..SurfaceError::at(
                    number,
                    format!(
                        "duplicate point vx = {:.2} V, vy = {:.2} V",
                        grid_value(x),
                        grid_value(y)
                    ),
                )
            });
        }
        slots[x][y] = Some(number);
    }

    let missing: Vec<String> = (0..side)
        .flat_map(|x| (0..side).map(move |y| (x, y)))
        .filter(|&(x, y)| slots[x][y].is_none())
        .map(|(x, y)| format!("({:.2}, {:.2})", grid_value(x), grid_value(y)))
        .collect();
    if !missing.is_empty() {
        let shown = missing
            .iter()
            .take(4)
            .cloned()
            .collect::<Vec<_>>()
            .join(", ");
        let more = if missing.len() > 4 { ", ..." } else { "" };
        return Err(SurfaceError::whole(format!(
            "{} points where the grid has {POINTS}, missing (vx, vy) = {shown}{more}",
            points.len()
        )));
    }

    Ok(slots
        .into_iter()
        .map(|column| column.into_iter().map(|slot| slot.unwrap()).collect())
        .collect())
}

/// Fits K and Vos over the whole grid and takes every figure from the fit and the points
pub fn fit(points: &[Point]) -> Result<Figures, SurfaceError> {
    let grid = arrange(points)?;
    let middle = STEPS_EACH_SIDE as usize;
    let last = 2 * middle;
    let at = |x: usize, y: usize| &points[grid[x][y]];

    // two-parameter least squares on p = vx*vy, about the means
    let count = points.len() as f64;
    let mean_p = points.iter().map(|p| p.vx * p.vy).sum::<f64>() / count;
    let mean_vo = points.iter().map(|p| p.vo).sum::<f64>() / count;
    let covariance: f64 = points
        .iter()
        .map(|p| (p.vx * p.vy - mean_p) * (p.vo - mean_vo))
        .sum();
    let variance: f64 = points.iter().map(|p| (p.vx * p.vy - mean_p).powi(2)).sum();
    let gain_k = covariance / variance;
    let offset = mean_vo - gain_k * mean_p;

    let fitted_full_scale = gain_k.abs() * INPUT_FULL_SCALE * INPUT_FULL_SCALE;
    if fitted_full_scale.is_nan() || fitted_full_scale < LEAST_FULL_SCALE {
        return Err(SurfaceError::whole(format!(
            "fitted full scale {fitted_full_scale:.3e} V is below 1 uV (K = {gain_k:.3e} per V), so there is no gain to normalise by"
        )));
    }

    let worst_residual = points
        .iter()
        .map(|p| (p.vo - gain_k * p.vx * p.vy - offset).abs())
        .fold(0.0, f64::max);
    let supply_current = points
        .iter()
        .map(|p| p.isupply)
        .fold(f64::NEG_INFINITY, f64::max);
    let centre = at(middle, middle).vo;
    let vy_feedthrough = (0..=last)
        .map(|y| (at(middle, y).vo - centre).abs())
        .fold(0.0, f64::max);

    Ok(Figures {
        gain_k,
        offset,
        full_scale: at(last, last).vo,
        nonlinearity_pct: 100.0 * worst_residual / fitted_full_scale,
        supply_current,
        vy_feedthrough_pct: 100.0 * vy_feedthrough / fitted_full_scale,
    })
}

/// Reads the file that benches/mbts/dc.sp writes and fits it.
///
/// The file holds a header line with the column names `vx vy vo isupply`, then one point a line in
/// those columns (V, V, V, A). Lines starting with `#` are comments. Every error names the file, and
/// the line where there is one.
pub fn read(path: &Path) -> Result<Figures, String> {
    let name = path.display();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{name}: cannot read: {e}"))?;

    let mut points = Vec::new();
    let mut lines = Vec::new();
    let mut header_seen = false;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = line.trim();
        if trimmed.starts_with('#') {
            continue;
        }
        let fields: Vec<&str> = trimmed.split_whitespace().collect();
        if !header_seen {
            if fields != COLUMNS {
                return Err(format!(
                    "{name}:{number}: expected the header line '{}', found '{trimmed}'",
                    COLUMNS.join(" ")
                ));
            }
            header_seen = true;
            continue;
        }
        let values: Option<Vec<f64>> = fields.iter().map(|f| f.parse::<f64>().ok()).collect();
        let values = match values {
            Some(values) if values.len() == COLUMNS.len() => values,
            _ => {
                return Err(format!(
                    "{name}:{number}: cannot parse '{trimmed}' as four numbers {}",
                    COLUMNS.join(" ")
                ));
            }
        };
        points.push(Point {
            vx: values[0],
            vy: values[1],
            vo: values[2],
            isupply: values[3],
        });
        lines.push(number);
    }
    if !header_seen {
        return Err(format!(
            "{name}: no header line '{}', the file holds no surface",
            COLUMNS.join(" ")
        ));
    }

    fit(&points).map_err(|error| match (error.point, error.repeats) {
        (Some(point), Some(first)) => format!(
            "{name}:{}: {} (first on line {})",
            lines[point], error.message, lines[first]
        ),
        (Some(point), None) => format!("{name}:{}: {error}", lines[point]),
        _ => format!("{name}: {error}"),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_accepts_sweep_rounding_and_refuses_a_step_past_the_end() {
        assert_eq!(grid_index(-6.9388939039e-17), Some(6));
        assert_eq!(grid_index(-0.3), Some(0));
        assert_eq!(grid_index(0.3000004), Some(12));
        assert_eq!(grid_index(0.35), None);
        assert_eq!(grid_index(0.101), None);
    }
}
