// Triode fit, I = beta*[(Vgs - VT)*Vds - Vds^2/2] / (1 + theta*(Vgs - VT)), per square

use super::table::TriodePoint;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TriodeFit {
    pub beta: f64,
    pub threshold: f64,
    pub theta: f64,
    pub worst_residual: f64,
    pub points: usize,
}

/// Only points this far inside triode (Vgs - VT - Vds) take part
const TRIODE_MARGIN: f64 = 0.1;
const SEARCH_SPAN: f64 = 0.1;
const SEARCH_STEP: f64 = 1e-3;
const FEWEST_POINTS: usize = 6;

impl TriodeFit {
    /// Current per square from drain to source, vds >= 0, saturated past vds = Vgs - VT
    pub fn current(&self, vgs: f64, vds: f64) -> f64 {
        let overdrive = vgs - self.threshold;
        if overdrive <= 0.0 {
            return 0.0;
        }
        let vds = vds.min(overdrive);
        self.beta * (overdrive * vds - vds * vds / 2.0) / (1.0 + self.theta * overdrive)
    }

    /// Current from terminal a to terminal b of a symmetric device
    pub fn terminal_current(&self, gate: f64, a: f64, b: f64) -> f64 {
        if a >= b {
            self.current(gate - b, a - b)
        } else {
            -self.current(gate - a, b - a)
        }
    }

    /// dI/dVds at Vds = 0, the conductance per square
    pub fn conductance(&self, overdrive: f64) -> f64 {
        self.beta * overdrive / (1.0 + self.theta * overdrive)
    }

    /// d2I/(dVgs dVds) at Vds = 0, the product slope per square
    pub fn product_slope(&self, overdrive: f64) -> f64 {
        self.beta / (1.0 + self.theta * overdrive).powi(2)
    }
}

/// Threshold from the steepest rise at the smallest Vds, only to choose the points
fn first_threshold(points: &[TriodePoint]) -> Result<f64, String> {
    let smallest = points.iter().map(|p| p.vds).fold(f64::INFINITY, f64::min);
    let mut row: Vec<&TriodePoint> = points.iter().filter(|p| p.vds == smallest).collect();
    row.sort_by(|a, b| a.vgs.total_cmp(&b.vgs));
    let mut best: Option<(f64, f64)> = None;
    for pair in row.windows(2) {
        let slope =
            (pair[1].current_per_square - pair[0].current_per_square) / (pair[1].vgs - pair[0].vgs);
        if best.is_none_or(|(steepest, _)| slope > steepest) {
            let vgs = (pair[0].vgs + pair[1].vgs) / 2.0;
            let current = (pair[0].current_per_square + pair[1].current_per_square) / 2.0;
            best = Some((slope, vgs - current / slope - smallest / 2.0));
        }
    }
    match best {
        Some((slope, threshold)) if slope > 0.0 => Ok(threshold),
        _ => Err("tri records do not rise with VGS".to_string()),
    }
}

/// beta and theta by least squares on relative error for one threshold, from I*(1 + theta*Vov) = beta*f
fn linear_fit(points: &[TriodePoint], threshold: f64) -> (f64, f64) {
    let mut sums = [0.0; 5];
    for p in points {
        let overdrive = p.vgs - threshold;
        let shape = (overdrive * p.vds - p.vds * p.vds / 2.0) / p.current_per_square;
        let slope = -overdrive;
        sums[0] += shape * shape;
        sums[1] += shape * slope;
        sums[2] += slope * slope;
        sums[3] += shape;
        sums[4] += slope;
    }
    let determinant = sums[0] * sums[2] - sums[1] * sums[1];
    let beta = (sums[3] * sums[2] - sums[4] * sums[1]) / determinant;
    let theta = (sums[0] * sums[4] - sums[1] * sums[3]) / determinant;
    (beta, theta)
}

fn residuals(points: &[TriodePoint], fit: &TriodeFit) -> (f64, f64) {
    let mut square = 0.0;
    let mut worst: f64 = 0.0;
    for p in points {
        let error = fit.current(p.vgs, p.vds) / p.current_per_square - 1.0;
        square += error * error;
        worst = worst.max(error.abs());
    }
    ((square / points.len() as f64).sqrt(), worst)
}

fn candidate(points: &[TriodePoint], threshold: f64) -> (TriodeFit, f64) {
    let (beta, theta) = linear_fit(points, threshold);
    let mut fit = TriodeFit {
        beta,
        threshold,
        theta,
        worst_residual: 0.0,
        points: points.len(),
    };
    let (rms, worst) = residuals(points, &fit);
    fit.worst_residual = worst;
    (fit, rms)
}

pub fn fit(points: &[TriodePoint]) -> Result<TriodeFit, String> {
    let start = first_threshold(points)?;
    let chosen: Vec<TriodePoint> = points
        .iter()
        .copied()
        .filter(|p| p.vgs - start - p.vds >= TRIODE_MARGIN && p.current_per_square > 0.0)
        .collect();
    let drains = chosen.iter().filter(|p| p.vds != chosen[0].vds).count();
    if chosen.len() < FEWEST_POINTS || drains == 0 {
        return Err(format!(
            "triode fit: {} points in triode with {TRIODE_MARGIN} V of margin, at least {FEWEST_POINTS} at two VDS needed",
            chosen.len()
        ));
    }

    // coarse search on a 1 mV grid, then ternary refinement around the best step
    let steps = (2.0 * SEARCH_SPAN / SEARCH_STEP).round() as usize;
    let mut best = (f64::INFINITY, start);
    for step in 0..=steps {
        let threshold = start - SEARCH_SPAN + step as f64 * SEARCH_STEP;
        let (_, rms) = candidate(&chosen, threshold);
        if rms < best.0 {
            best = (rms, threshold);
        }
    }
    if (best.1 - start).abs() >= SEARCH_SPAN - SEARCH_STEP / 2.0 {
        return Err(format!(
            "triode fit: VT search stopped at its limit ({:.3} V from a first guess of {start:.3} V)",
            best.1
        ));
    }
    let (mut low, mut high) = (best.1 - SEARCH_STEP, best.1 + SEARCH_STEP);
    for _ in 0..60 {
        let one = low + (high - low) / 3.0;
        let two = high - (high - low) / 3.0;
        if candidate(&chosen, one).1 < candidate(&chosen, two).1 {
            high = two;
        } else {
            low = one;
        }
    }
    Ok(candidate(&chosen, (low + high) / 2.0).0)
}

#[cfg(test)]
mod tests {
    use super::*;

    // Known device: beta 280 uA/V2 per square, VT 0.43 V, theta 0.35 1/V, on the
    // grid of the tri records; off-triode points take a saturation or an exponential
    // value that the fit must leave out
    fn synthetic_points(beta: f64, threshold: f64, theta: f64) -> Vec<TriodePoint> {
        let mut points = Vec::new();
        for vds in [0.05, 0.15, 0.29] {
            for step in 0..=20 {
                let vgs = 0.40 + 0.04 * step as f64;
                let overdrive = vgs - threshold;
                let current = if overdrive > vds {
                    beta * (overdrive * vds - vds * vds / 2.0) / (1.0 + theta * overdrive)
                } else if overdrive > 0.0 {
                    beta * overdrive * overdrive / 2.0 / (1.0 + theta * overdrive)
                } else {
                    beta * 1e-3 * (overdrive / 0.035).exp()
                };
                points.push(TriodePoint {
                    vds,
                    vgs,
                    current_per_square: current,
                });
            }
        }
        points
    }

    #[test]
    fn fit_gives_back_beta_threshold_and_theta() {
        let fit = fit(&synthetic_points(280e-6, 0.43, 0.35)).unwrap();
        assert!((fit.beta / 280e-6 - 1.0).abs() < 1e-4, "beta {}", fit.beta);
        assert!((fit.threshold - 0.43).abs() < 1e-4, "VT {}", fit.threshold);
        assert!((fit.theta - 0.35).abs() < 1e-3, "theta {}", fit.theta);
        assert!(fit.worst_residual < 1e-4, "residual {}", fit.worst_residual);
    }

    #[test]
    fn fit_follows_a_second_device() {
        let fit = fit(&synthetic_points(150e-6, 0.55, 0.8)).unwrap();
        assert!((fit.beta / 150e-6 - 1.0).abs() < 1e-4, "beta {}", fit.beta);
        assert!((fit.threshold - 0.55).abs() < 1e-4, "VT {}", fit.threshold);
        assert!((fit.theta - 0.8).abs() < 1e-3, "theta {}", fit.theta);
    }

    #[test]
    fn fit_refuses_too_few_points() {
        let points: Vec<TriodePoint> = synthetic_points(280e-6, 0.43, 0.35)
            .into_iter()
            .filter(|p| p.vgs < 0.7)
            .collect();
        let error = fit(&points).unwrap_err();
        assert!(error.contains("points in triode"), "{error}");
    }

    // Vds = 0.1 V at 0.3 V of overdrive: 280e-6 * (0.03 - 0.005) / 1.105 = 6.335 uA per square,
    // and the swapped terminals give the same current with the opposite sign
    #[test]
    fn terminal_current_is_symmetric() {
        let fit = TriodeFit {
            beta: 280e-6,
            threshold: 0.4,
            theta: 0.35,
            worst_residual: 0.0,
            points: 0,
        };
        let forward = fit.terminal_current(1.45, 0.85, 0.75);
        let reverse = fit.terminal_current(1.45, 0.75, 0.85);
        assert!((forward - 6.335e-6).abs() < 1e-9, "{forward}");
        assert!((reverse + forward).abs() < 1e-15, "{reverse}");
    }
}
