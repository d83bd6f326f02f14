// Pelgrom spreads from the 4/1 pair records, and the current and level errors they cause

use super::candidate::Sizing;
use super::table::{Mismatch, Table};

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Spread {
    pub threshold: f64,
    pub beta: f64,
}

/// The mm record of a device, or the [sizing.mismatch] entry when the table has none
pub fn constants(
    sizing: &Sizing,
    table: &Table,
    device: &str,
) -> Result<(Mismatch, &'static str), String> {
    if let Some(record) = table.mismatch(device) {
        return Ok((record, "mm record"));
    }
    match sizing.mismatch.get(device) {
        Some(entry) => Ok((
            Mismatch {
                sigma_dvt_mv: entry.sigma_dvt_mv,
                sigma_dbeta_pct: entry.sigma_dbeta_pct,
            },
            "[sizing.mismatch]",
        )),
        None => Err(format!(
            "no mm record for {device} in {} and no [sizing.mismatch] entry for it",
            table.name()
        )),
    }
}

/// Difference of two devices of areas a and b (um2), scaled from the 4/1 pair by 1/sqrt(area)
pub fn pair_spread(reference: Mismatch, first_area: f64, second_area: f64) -> Spread {
    let scale = ((1.0 / first_area + 1.0 / second_area) / 0.5).sqrt();
    Spread {
        threshold: reference.sigma_dvt_mv * 1e-3 * scale,
        beta: reference.sigma_dbeta_pct * 1e-2 * scale,
    }
}

/// One-sigma current error of a copy running at a current and gm/Id
pub fn copy_error(current: f64, gm_per_id: f64, spread: Spread) -> f64 {
    current * (gm_per_id * spread.threshold).hypot(spread.beta)
}

/// One-sigma difference of two gate-source voltages at equal currents
pub fn level_error(gm_per_id: f64, spread: Spread) -> f64 {
    spread.threshold.hypot(spread.beta / gm_per_id)
}

pub fn quadrature(terms: &[f64]) -> f64 {
    terms.iter().map(|term| term * term).sum::<f64>().sqrt()
}

#[cfg(test)]
mod tests {
    use super::*;

    const LVT: Mismatch = Mismatch {
        sigma_dvt_mv: 3.9,
        sigma_dbeta_pct: 0.8,
    };

    // Two 60/0.35 devices (21 um2): 3.9 mV * sqrt(4/21) = 1.702 mV
    #[test]
    fn equal_pair_scales_with_area() {
        let spread = pair_spread(LVT, 21.0, 21.0);
        assert!(
            (spread.threshold - 1.702e-3).abs() < 1e-6,
            "{}",
            spread.threshold
        );
        assert!((spread.beta - 0.3491e-2).abs() < 1e-6, "{}", spread.beta);
    }

    // A unit copy against the doubled shunt: 3.9 mV * sqrt((1/7 + 1/14)/0.5) = 2.553 mV
    #[test]
    fn unequal_pair_by_hand() {
        let spread = pair_spread(LVT, 7.0, 14.0);
        assert!(
            (spread.threshold - 2.553e-3).abs() < 1e-6,
            "{}",
            spread.threshold
        );
    }

    // 25 uA at gm/Id = 20/V with 1.7 mV and 0.35 %: 25u * hypot(0.034, 0.0035) = 0.8545 uA
    #[test]
    fn copy_error_by_hand() {
        let spread = Spread {
            threshold: 1.7e-3,
            beta: 0.35e-2,
        };
        let error = copy_error(25e-6, 20.0, spread);
        assert!((error - 0.8545e-6).abs() < 1e-10, "{error}");
    }
}
