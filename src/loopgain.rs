// Loop gain by Tian's method from two ac runs of a loop probe, and its unity crossings
//
// The probe is a 0 V source V from the broken net x to the new net and a current source from
// ground into x. Run 1 drives V at ac 1, run 2 drives the current source at ac 1. With Vp the
// voltage of x and Ip the current of V (from x into the new net) in each run,
//
//     T = -1 / (1 - 1 / (2*(Ip1*Vp2 - Vp1*Ip2) + Vp1 + Ip2))
//
// which is positive at low frequency for negative feedback.

use std::cmp::Ordering::Greater;
use std::fmt::Write;
use std::ops::{Add, Div, Mul, Sub};
use std::path::Path;

/// Below this phase the lowest frequency is taken as negative feedback
const LOWEST_PHASE_LIMIT_DEG: f64 = 90.0;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Self {
        Complex { re, im }
    }

    pub fn norm(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn arg_deg(self) -> f64 {
        self.im.atan2(self.re).to_degrees()
    }

    fn real(value: f64) -> Self {
        Complex::new(value, 0.0)
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, other: Complex) -> Complex {
        Complex::new(self.re - other.re, self.im - other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(
            self.re * other.re - self.im * other.im,
            self.re * other.im + self.im * other.re,
        )
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        let scale = other.re * other.re + other.im * other.im;
        Complex::new(
            (self.re * other.re + self.im * other.im) / scale,
            (self.im * other.re - self.re * other.im) / scale,
        )
    }
}

/// One ac run of the probe: frequency, voltage of the broken net and current of the 0 V source
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub frequency: Vec<f64>,
    pub voltage: Vec<Complex>,
    pub current: Vec<Complex>,
}

pub fn tian(vp1: Complex, ip1: Complex, vp2: Complex, ip2: Complex) -> Complex {
    let one = Complex::real(1.0);
    let two = Complex::real(2.0);
    let inner = two * (ip1 * vp2 - vp1 * ip2) + vp1 + ip2;
    Complex::real(-1.0) / (one - one / inner)
}

/// Loop gain at each frequency of the two runs, which must share their frequencies
pub fn loop_gain(voltage_run: &Run, current_run: &Run) -> Result<Vec<Complex>, String> {
    if voltage_run.frequency.len() != current_run.frequency.len()
        || voltage_run
            .frequency
            .iter()
            .zip(&current_run.frequency)
            .any(|(a, b)| (a - b).abs() > 1e-9 * a.abs())
    {
        return Err("the two runs are not at the same frequencies".to_string());
    }
    let gain: Vec<Complex> = (0..voltage_run.frequency.len())
        .map(|i| {
            tian(
                voltage_run.voltage[i],
                voltage_run.current[i],
                current_run.voltage[i],
                current_run.current[i],
            )
        })
        .collect();
    if let Some(i) = gain
        .iter()
        .position(|t| !(t.re.is_finite() && t.im.is_finite()))
    {
        return Err(format!(
            "the loop gain is not finite at {:.4e} Hz",
            voltage_run.frequency[i]
        ));
    }
    Ok(gain)
}

/// Unity-gain frequency and phase margin at one crossing of |T| = 1
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Crossing {
    pub frequency: f64,
    pub margin_deg: f64,
}

/// Phase in degrees, continuous from the lowest frequency
fn unwrapped_phase(gain: &[Complex]) -> Vec<f64> {
    let mut phase: Vec<f64> = Vec::with_capacity(gain.len());
    for t in gain {
        let raw = t.arg_deg();
        let next = match phase.last() {
            None => raw,
            Some(&previous) => {
                let step = (raw - previous).rem_euclid(360.0);
                previous + if step > 180.0 { step - 360.0 } else { step }
            }
        };
        phase.push(next);
    }
    phase
}

/// Every crossing of |T| = 1, interpolated linearly in log frequency for dB and phase
pub fn crossings(frequency: &[f64], gain: &[Complex]) -> Result<Vec<Crossing>, String> {
    if frequency.len() < 2 || frequency.len() != gain.len() {
        return Err(format!(
            "{} frequencies, too few for a sweep",
            frequency.len()
        ));
    }
    if let Some(i) =
        (1..frequency.len()).find(|&i| frequency[i].partial_cmp(&frequency[i - 1]) != Some(Greater))
    {
        return Err(format!(
            "frequency does not rise at point {} ({:e} Hz after {:e} Hz)",
            i + 1,
            frequency[i],
            frequency[i - 1]
        ));
    }
    if frequency[0].partial_cmp(&0.0) != Some(Greater) {
        return Err(format!("the lowest frequency is {:e} Hz", frequency[0]));
    }

    let decibels: Vec<f64> = gain.iter().map(|t| 20.0 * t.norm().log10()).collect();
    let phase = unwrapped_phase(gain);
    let lowest = frequency[0];
    let highest = frequency[frequency.len() - 1];
    if decibels[0] <= 0.0 {
        return Err(format!(
            "no unity crossing: |T| is {:.3} at the lowest frequency, {lowest:.4e} Hz",
            gain[0].norm()
        ));
    }
    if phase[0].abs() >= LOWEST_PHASE_LIMIT_DEG {
        return Err(format!(
            "T has a phase of {:.1} degrees at {lowest:.4e} Hz, so the loop is not negative feedback there or the probe is reversed",
            phase[0]
        ));
    }
    if *decibels.last().unwrap() >= 0.0 {
        return Err(format!(
            "|T| is still {:.3} at the highest frequency, {highest:.4e} Hz, so a crossing may lie beyond the sweep",
            gain.last().unwrap().norm()
        ));
    }

    let mut found = Vec::new();
    for i in 0..frequency.len() - 1 {
        let (a, b) = (decibels[i], decibels[i + 1]);
        if (a >= 0.0) == (b >= 0.0) {
            continue;
        }
        let fraction = a / (a - b);
        let log_f = frequency[i].log10() + fraction * (frequency[i + 1] / frequency[i]).log10();
        let at_crossing = phase[i] + fraction * (phase[i + 1] - phase[i]);
        found.push(Crossing {
            frequency: 10f64.powf(log_f),
            margin_deg: 180.0 + at_crossing,
        });
    }
    Ok(found)
}

/// The crossing with the least phase margin, which every sweep that passes the checks has
pub fn least_margin(crossings: &[Crossing]) -> Option<Crossing> {
    crossings.iter().copied().reduce(|least, next| {
        if next.margin_deg < least.margin_deg {
            next
        } else {
            least
        }
    })
}

/// Reads one run that ngspice's wrdata wrote with wr_singlescale and wr_vecnames: a header
/// `frequency v(NET) v(NET) i(SOURCE) i(SOURCE)` and then frequency, Vp and Ip as real and
/// imaginary parts
pub fn read_run(path: &Path) -> Result<Run, String> {
    let name = path.display();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{name}: cannot read: {e}"))?;
    let mut lines = text
        .lines()
        .enumerate()
        .filter(|(_, l)| !l.trim().is_empty());

    let (_, header) = lines
        .next()
        .ok_or_else(|| format!("{name}: empty, the ac run wrote nothing"))?;
    let words: Vec<&str> = header.split_whitespace().collect();
    let shaped = words.len() == 5
        && same_word(words[0], "frequency")
        && words[1] == words[2]
        && words[3] == words[4]
        && words[1].to_ascii_lowercase().starts_with("v(")
        && words[3].to_ascii_lowercase().starts_with("i(");
    if !shaped {
        return Err(format!(
            "{name}:1: expected the header 'frequency v(NET) v(NET) i(SOURCE) i(SOURCE)', found '{}'",
            header.trim()
        ));
    }

    let mut run = Run {
        frequency: Vec::new(),
        voltage: Vec::new(),
        current: Vec::new(),
    };
    for (index, line) in lines {
        let values: Option<Vec<f64>> = line
            .split_whitespace()
            .map(|word| word.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect();
        match values {
            Some(v) if v.len() == 5 => {
                run.frequency.push(v[0]);
                run.voltage.push(Complex::new(v[1], v[2]));
                run.current.push(Complex::new(v[3], v[4]));
            }
            _ => {
                return Err(format!(
                    "{name}:{}: cannot read '{}' as five numbers",
                    index + 1,
                    line.trim()
                ));
            }
        }
    }
    if run.frequency.is_empty() {
        return Err(format!("{name}: a header and no points"));
    }
    Ok(run)
}

fn same_word(a: &str, b: &str) -> bool {
    a.eq_ignore_ascii_case(b)
}

/// Least-margin crossing of one probe point, from its voltage-injection and current-injection files
pub fn measure(voltage_file: &Path, current_file: &Path) -> Result<Crossing, String> {
    let voltage_run = read_run(voltage_file)?;
    let current_run = read_run(current_file)?;
    let context = |e: String| {
        format!(
            "{} and {}: {e}",
            voltage_file.display(),
            current_file.display()
        )
    };
    let gain = loop_gain(&voltage_run, &current_run).map_err(context)?;
    let found = crossings(&voltage_run.frequency, &gain).map_err(context)?;
    least_margin(&found).ok_or_else(|| context("no unity crossing".to_string()))
}

/// The lines that the loop bench prints for one loop: crossover and margin at each point, then
/// the least margin over the points. Files are FOLDER/LOOP_POINT_v.dat and FOLDER/LOOP_POINT_i.dat.
pub fn report(folder: &Path, loop_name: &str, points: &[String]) -> Result<String, Vec<String>> {
    if points.is_empty() {
        return Err(vec![format!("{loop_name}: no points given")]);
    }
    let mut errors = Vec::new();
    let mut measured = Vec::new();
    for point in points {
        let file = |kind: &str| folder.join(format!("{loop_name}_{point}_{kind}.dat"));
        match measure(&file("v"), &file("i")) {
            Ok(crossing) => measured.push((point, crossing)),
            Err(e) => errors.push(e),
        }
    }
    if !errors.is_empty() {
        return Err(errors);
    }

    let mut text = String::new();
    for (point, crossing) in &measured {
        writeln!(
            text,
            "{loop_name}_{point}_ugf_mhz = {:.2}",
            crossing.frequency / 1e6
        )
        .unwrap();
        writeln!(
            text,
            "{loop_name}_{point}_pm_deg = {:.2}",
            crossing.margin_deg
        )
        .unwrap();
    }
    let least = measured
        .iter()
        .map(|(_, c)| c.margin_deg)
        .fold(f64::INFINITY, f64::min);
    writeln!(text, "{loop_name}_min_pm_deg = {least:.2}").unwrap();
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A0 / ((1 + s/p1)(1 + s/p2)) on a log grid
    fn two_pole(a0: f64, p1: f64, p2: f64) -> (Vec<f64>, Vec<Complex>) {
        let frequency: Vec<f64> = (0..=320)
            .map(|i| 10f64.powf(3.0 + i as f64 / 40.0))
            .collect();
        let gain = frequency
            .iter()
            .map(|&f| {
                Complex::real(a0)
                    / ((Complex::real(1.0) + Complex::new(0.0, f / p1))
                        * (Complex::real(1.0) + Complex::new(0.0, f / p2)))
            })
            .collect();
        (frequency, gain)
    }

    // Broken net x = L with 1 kOhm to ground, the new net R with 3 kOhm, and transconductances
    // that take g*v(R) out of L and h*v(L) out of R. Solving the probe's two runs by hand gives
    // T = (g + h) * (1k || 3k), 7.5 for g = 10 mS alone and 9 with h = 2 mS added.
    #[test]
    fn tian_of_a_resistive_loop_matches_the_hand_solution() {
        let unilateral = tian(
            Complex::real(31.0 / 34.0),
            Complex::real(-1.0 / 34000.0),
            Complex::real(3000.0 / 34.0),
            Complex::real(1.0 / 34.0),
        );
        assert!(
            (unilateral.re - 7.5).abs() < 1e-9 && unilateral.im.abs() < 1e-12,
            "{unilateral:?}"
        );
        let bilateral = tian(
            Complex::real(0.775),
            Complex::real(0.001475),
            Complex::real(75.0),
            Complex::real(0.175),
        );
        assert!((bilateral.re - 9.0).abs() < 1e-9, "{bilateral:?}");
    }

    #[test]
    fn two_pole_margin_matches_the_closed_form() {
        // GBW 10 MHz on a second pole at 10 MHz: x^2 (1 + x^2) = 1 gives fc = 0.78615 * 10 MHz
        let (frequency, gain) = two_pole(1000.0, 1e4, 1e7);
        let found = crossings(&frequency, &gain).unwrap();
        assert_eq!(found.len(), 1);
        let expected_fc = 1e7 * ((5f64.sqrt() - 1.0) / 2.0).sqrt();
        let expected_pm = 180.0
            - (expected_fc / 1e4).atan().to_degrees()
            - (expected_fc / 1e7).atan().to_degrees();
        assert!(
            (found[0].frequency / expected_fc - 1.0).abs() < 0.005,
            "{found:?}"
        );
        assert!((found[0].margin_deg - expected_pm).abs() < 0.1, "{found:?}");
    }

    #[test]
    fn least_margin_is_picked_in_either_order() {
        let low = Crossing {
            frequency: 1e6,
            margin_deg: 20.0,
        };
        let high = Crossing {
            frequency: 1e8,
            margin_deg: 45.0,
        };
        assert_eq!(least_margin(&[low, high]), Some(low));
        assert_eq!(least_margin(&[high, low]), Some(low));
        assert_eq!(least_margin(&[]), None);
    }

    #[test]
    fn phase_unwraps_past_minus_180() {
        let gain: Vec<Complex> = [0.0f64, -90.0, -170.0, -190.0, -260.0]
            .iter()
            .map(|d| Complex::new(d.to_radians().cos(), d.to_radians().sin()))
            .collect();
        let phase = unwrapped_phase(&gain);
        for (got, want) in phase.iter().zip([0.0, -90.0, -170.0, -190.0, -260.0]) {
            assert!((got - want).abs() < 1e-9, "{phase:?}");
        }
    }

    #[test]
    fn loop_below_unity_has_no_crossing() {
        let (frequency, gain) = two_pole(0.99, 1e4, 1e7);
        let error = crossings(&frequency, &gain).unwrap_err();
        assert!(error.contains("no unity crossing"), "{error}");
    }

    #[test]
    fn loop_just_above_unity_crosses() {
        let (frequency, gain) = two_pole(1.01, 1e4, 1e7);
        let found = crossings(&frequency, &gain).unwrap();
        assert_eq!(found.len(), 1);
        assert!(found[0].frequency < 2e3, "{found:?}");
    }

    #[test]
    fn loop_above_unity_at_the_top_of_the_sweep_fails() {
        let (frequency, gain) = two_pole(1e12, 1e4, 1e9);
        let error = crossings(&frequency, &gain).unwrap_err();
        assert!(error.contains("highest frequency"), "{error}");
    }

    #[test]
    fn positive_feedback_is_refused() {
        let (frequency, gain) = two_pole(-1000.0, 1e4, 1e7);
        let error = crossings(&frequency, &gain).unwrap_err();
        assert!(error.contains("not negative feedback"), "{error}");
    }

    #[test]
    fn two_crossings_report_the_lesser_margin_in_either_order() {
        // |T| falls through unity at phase a, rises through it at b and falls again at -45 degrees
        let frequency: Vec<f64> = (0..=6).map(|i| 10f64.powi(3 + i)).collect();
        let shape = |a: f64, b: f64| -> Vec<Complex> {
            [
                (10.0, 0.0),
                (10.0, a),
                (0.5, a),
                (0.5, b),
                (2.0, b),
                (2.0, -45.0),
                (0.1, -45.0),
            ]
            .iter()
            .map(|&(m, d): &(f64, f64)| {
                Complex::new(m * d.to_radians().cos(), m * d.to_radians().sin())
            })
            .collect()
        };
        for (a, b) in [(-100.0, -60.0), (-60.0, -100.0)] {
            let found = crossings(&frequency, &shape(a, b)).unwrap();
            assert_eq!(found.len(), 3, "{found:?}");
            let least = least_margin(&found).unwrap();
            assert!((least.margin_deg - 80.0).abs() < 1e-9, "{found:?}");
        }
    }
}
