// Folded follower: operating points, output impedance, class-AB split and level windows

use std::f64::consts::PI;

use super::candidate::{Device, Follower};
use super::table::{Saturation, Table};
use crate::loopgain::{self, Complex, Crossing};

#[derive(Clone, Copy, Debug)]
pub struct Operating {
    pub point: Saturation,
    pub gm: f64,
    pub gds: f64,
    pub cgg: f64,
}

/// One device, or `scale` devices in parallel, at a current and VSB
pub fn operate(
    table: &Table,
    corner: &str,
    device: &Device,
    scale: f64,
    current: f64,
    vsb: f64,
) -> Result<Operating, String> {
    let density = current / (scale * device.squares());
    let point = table.saturation(corner, &device.device, device.l, vsb, density)?;
    Ok(Operating {
        point,
        gm: point.gm_per_id * current,
        gds: point.gds_per_id * current,
        cgg: point.cgg_per_um2 * scale * device.area(),
    })
}

/// Small-signal loop of one cell. M1's source is the node N and its drain current sets D. D drives
/// GP through SF, with CF (and SF's own gate) from D to GP, and GP drives MP and, through the
/// floating pair at gm_fp/gm_fn, MN. With gsh = gmP + gmN*gm_fp/gm_fn,
///
/// ```text
/// H  = (gm_sf + s*c_feed) / (gm_sf + gds_sf + s*(c_feed + c_gate))    GP over D
/// YD = gds1 + gds_source + s*c_drain + s*c_feed*(1 - H)                D with CF's share
/// Y  = (gm1 + gds1)*(1 + (gsh*H - gds1)/YD) + s*c_node                 node admittance
/// ```
///
/// and the loop gain at the gates of SF and CF, with N also loaded by a conductance g, is
/// T = gsh*H*(gm1 + gds1) / (YD*(gm1 + gds1 + g + s*c_node) - gds1*(gm1 + gds1)).
#[derive(Clone, Copy, Debug)]
pub struct FollowerLoop {
    pub gm1: f64,
    pub gds1: f64,
    pub gds_source: f64,
    pub gm_sf: f64,
    pub gds_sf: f64,
    pub gm_p: f64,
    pub gm_n: f64,
    pub gm_fp: f64,
    pub gm_fn: f64,
    pub c_feed: f64,
    pub c_gate: f64,
    pub c_drain: f64,
    pub c_node: f64,
}

const SWEEP_LOWEST: f64 = 1e3;
const SWEEP_DECADES: usize = 8;
const SWEEP_PER_DECADE: usize = 200;

fn real(value: f64) -> Complex {
    Complex::new(value, 0.0)
}

impl FollowerLoop {
    pub fn drain_resistance(&self) -> f64 {
        1.0 / (self.gds1 + self.gds_source)
    }

    pub fn pair_gain(&self) -> f64 {
        self.gm_fp / self.gm_fn
    }

    pub fn shunt_gm(&self) -> f64 {
        self.gm_p + self.pair_gain() * self.gm_n
    }

    pub fn gate_transfer(&self, frequency: f64) -> Complex {
        let omega = 2.0 * PI * frequency;
        Complex::new(self.gm_sf, omega * self.c_feed)
            / Complex::new(
                self.gm_sf + self.gds_sf,
                omega * (self.c_feed + self.c_gate),
            )
    }

    pub fn drain_admittance(&self, frequency: f64) -> Complex {
        let omega = 2.0 * PI * frequency;
        let feed =
            Complex::new(0.0, omega * self.c_feed) * (real(1.0) - self.gate_transfer(frequency));
        Complex::new(self.gds1 + self.gds_source, omega * self.c_drain) + feed
    }

    pub fn node_admittance(&self, frequency: f64) -> Complex {
        let m1 = self.gm1 + self.gds1;
        let returned = real(self.shunt_gm()) * self.gate_transfer(frequency) - real(self.gds1);
        real(m1) * (real(1.0) + returned / self.drain_admittance(frequency))
            + Complex::new(0.0, 2.0 * PI * frequency * self.c_node)
    }

    /// Loop gain at the gates of SF and CF with N loaded by `load` (S), positive at DC
    pub fn loop_gain(&self, frequency: f64, load: f64) -> Complex {
        let m1 = self.gm1 + self.gds1;
        let node = Complex::new(m1 + load, 2.0 * PI * frequency * self.c_node);
        real(self.shunt_gm() * m1) * self.gate_transfer(frequency)
            / (self.drain_admittance(frequency) * node - real(self.gds1 * m1))
    }

    pub fn dc_resistance(&self) -> f64 {
        1.0 / self.node_admittance(0.0).re
    }

    pub fn impedance(&self, frequency: f64) -> f64 {
        1.0 / self.node_admittance(frequency).norm()
    }

    /// Pole of GP with CF and SF's gate across SF
    pub fn gate_pole(&self) -> f64 {
        (self.gm_sf + self.gds_sf) / (2.0 * PI * (self.c_feed + self.c_gate))
    }

    pub fn feed_zero(&self) -> f64 {
        self.gm_sf / (2.0 * PI * self.c_feed)
    }

    /// Capacitance that D shows at one frequency, CF's share included
    pub fn drain_capacitance(&self, frequency: f64) -> f64 {
        self.drain_admittance(frequency).im / (2.0 * PI * frequency)
    }

    /// Crossing of |T| = 1 with the least phase margin, from 1 kHz to 100 GHz
    pub fn crossover(&self, load: f64) -> Result<Crossing, String> {
        let points = SWEEP_DECADES * SWEEP_PER_DECADE + 1;
        let frequency: Vec<f64> = (0..points)
            .map(|i| SWEEP_LOWEST * 10f64.powf(i as f64 / SWEEP_PER_DECADE as f64))
            .collect();
        let gain: Vec<Complex> = frequency.iter().map(|&f| self.loop_gain(f, load)).collect();
        let found = loopgain::crossings(&frequency, &gain)?;
        loopgain::least_margin(&found).ok_or_else(|| "no unity crossing".to_string())
    }
}

/// Loop of the unit cell (scale 1) or of the doubled CSF_A cell (scale 2) at idle
pub fn cell_loop(
    table: &Table,
    corner: &str,
    follower: &Follower,
    scale: f64,
) -> Result<FollowerLoop, String> {
    let at = |device: &Device, current: f64, what: &str| {
        operate(table, corner, device, scale, current * scale, 0.0)
            .map_err(|e| format!("{what}: {e}"))
    };
    let m1 = at(&follower.m1, follower.ib1, "M1")?;
    let source = at(&follower.ib1_source, follower.ib1, "Ib1 source")?;
    let shift = at(&follower.sf, follower.isf, "SF")?;
    let mp = at(&follower.mp, follower.iq, "MP")?;
    let mn = at(&follower.mn, follower.iq, "MN")?;
    let floating_p = at(&follower.floating_p, follower.isf / 2.0, "floating pfet")?;
    let floating_n = at(&follower.floating_n, follower.isf / 2.0, "floating nfet")?;

    // SF's body is on GP, so all of its gate capacitance lies from D to GP beside CF.
    // GP carries MP with its copy, or the doubled MP with two half copies.
    Ok(FollowerLoop {
        gm1: m1.gm,
        gds1: m1.gds,
        gds_source: source.gds,
        gm_sf: shift.gm,
        gds_sf: shift.gds,
        gm_p: mp.gm,
        gm_n: mn.gm,
        gm_fp: floating_p.gm,
        gm_fn: floating_n.gm,
        c_feed: follower.cf.capacitance() * scale + shift.cgg,
        c_gate: 2.0 * mp.cgg,
        c_drain: follower.c_drain_ff * 1e-15 * scale,
        c_node: follower.c_node_ff * 1e-15 * scale,
    })
}

/// Class-AB shunts share a load current as Ip - In = I with sqrt(Ip*In) = iq
pub fn shunt_split(load: f64, idle: f64) -> (f64, f64) {
    let sourced = load / 2.0 + (load * load / 4.0 + idle * idle).sqrt();
    (sourced, sourced - load)
}

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Window {
    pub floor: f64,
    pub ceiling: f64,
    pub low: f64,
    pub high: f64,
}

impl Window {
    pub fn margin(&self) -> f64 {
        (self.low - self.floor).min(self.ceiling - self.high)
    }
}

/// Saturation voltage of a device stacked on its cascode, each at the stack current
fn stack_saturation(
    table: &Table,
    corner: &str,
    bottom: &Device,
    cascode: &Device,
    scale: f64,
    current: f64,
) -> Result<(Operating, f64), String> {
    let lower = operate(table, corner, bottom, scale, current, 0.0)?;
    let upper = operate(table, corner, cascode, scale, current, lower.point.vdsat)?;
    Ok((lower, lower.point.vdsat + upper.point.vdsat))
}

/// Floor: MN and its cascode saturated. Ceiling: D less M1's VDSAT, where
/// D = VDD - VSG(MP) + VGS(SF) and at most VDD less the Ib1 source's VDSAT,
/// and MP with its cascode saturated. Each at the peak current of its devices.
#[allow(clippy::too_many_arguments)]
pub fn node_window(
    table: &Table,
    corner: &str,
    follower: &Follower,
    vdd: f64,
    scale: f64,
    peak_sourced: f64,
    peak_sunk: f64,
    range: (f64, f64),
) -> Result<Window, String> {
    let (_, floor) = stack_saturation(table, corner, &follower.mn, &follower.kn, scale, peak_sunk)
        .map_err(|e| format!("MN stack: {e}"))?;
    let (mp, top) = stack_saturation(
        table,
        corner,
        &follower.mp,
        &follower.kp,
        scale,
        peak_sourced,
    )
    .map_err(|e| format!("MP stack: {e}"))?;
    let shift = operate(
        table,
        corner,
        &follower.sf,
        scale,
        follower.isf * scale,
        0.0,
    )
    .map_err(|e| format!("SF: {e}"))?;
    let source = operate(
        table,
        corner,
        &follower.ib1_source,
        scale,
        follower.ib1 * scale,
        0.0,
    )
    .map_err(|e| format!("Ib1 source: {e}"))?;
    let m1 = operate(
        table,
        corner,
        &follower.m1,
        scale,
        follower.ib1 * scale,
        0.0,
    )
    .map_err(|e| format!("M1: {e}"))?;
    let drain = (vdd - mp.point.vgs + shift.point.vgs).min(vdd - source.point.vdsat);
    Ok(Window {
        floor,
        ceiling: (drain - m1.point.vdsat).min(vdd - top),
        low: range.0,
        high: range.1,
    })
}

/// Copies into the outputs: every stack given as (scale, peak sourced, peak sunk)
pub fn output_window(
    table: &Table,
    corner: &str,
    follower: &Follower,
    vdd: f64,
    stacks: &[(f64, f64, f64)],
    range: (f64, f64),
) -> Result<Window, String> {
    let mut floor: f64 = 0.0;
    let mut top: f64 = 0.0;
    for &(scale, sourced, sunk) in stacks {
        let (_, n) = stack_saturation(table, corner, &follower.mn, &follower.kn, scale, sunk)
            .map_err(|e| format!("MNC stack: {e}"))?;
        let (_, p) = stack_saturation(table, corner, &follower.mp, &follower.kp, scale, sourced)
            .map_err(|e| format!("MPC stack: {e}"))?;
        floor = floor.max(n);
        top = top.max(p);
    }
    Ok(Window {
        floor,
        ceiling: vdd - top,
        low: range.0,
        high: range.1,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn example() -> FollowerLoop {
        FollowerLoop {
            gm1: 1e-3,
            gds1: 0.0,
            gds_source: 20e-6,
            gm_sf: 0.8e-3,
            gds_sf: 0.0,
            gm_p: 0.3e-3,
            gm_n: 0.5e-3,
            gm_fp: 0.2e-3,
            gm_fn: 0.2e-3,
            c_feed: 1.6e-12,
            c_gate: 0.4e-12,
            c_drain: 0.1e-12,
            c_node: 0.13e-12,
        }
    }

    fn near(value: f64, expected: f64, tolerance: f64) -> bool {
        (value - expected).abs() <= tolerance * expected.abs()
    }

    // At 100 MHz s*CF = j1.0053 mS and s*(CF + c_gate) = j1.2566 mS, so
    // H = (0.8 + j1.0053)/(0.8 + j1.2566) = 0.8577 - j0.0906, |H| = 0.8625 at -6.03 degrees
    #[test]
    fn gate_follows_drain_through_cf() {
        let h = example().gate_transfer(100e6);
        assert!(
            near(h.re, 0.8577, 1e-3) && near(h.im, -0.0906, 5e-3),
            "{h:?}"
        );
        assert!(near(h.norm(), 0.8625, 1e-3) && near(h.arg_deg(), -6.03, 5e-3));
        assert!((example().gate_transfer(0.0).re - 1.0).abs() < 1e-12);
    }

    // gsh = 0.3 + 0.5 = 0.8 mS. At 100 MHz CF's share at D is j1.0053 * (1 - H) = -0.0911 + j0.1431 mS,
    // YD = 0.020 + j0.0628 + that = -0.0711 + j0.2059 mS, N with G = 0.35 mS is 1.35 + j0.0817 mS,
    // T = 0.8 mS * H * 1 mS / (YD * N) = 0.6862 - j0.0725 over -0.1128 + j0.2722, |T| = 2.342 at
    // -118.5 degrees
    #[test]
    fn loop_gain_at_100_mhz_by_hand() {
        let cell = example();
        let share = cell.drain_admittance(100e6) - Complex::new(20e-6, 62.83e-6);
        assert!(
            near(share.re, -0.0911e-3, 2e-3) && near(share.im, 0.1431e-3, 2e-3),
            "{share:?}"
        );
        let t = cell.loop_gain(100e6, 0.35e-3);
        assert!(near(t.norm(), 2.342, 2e-3), "{}", t.norm());
        assert!((t.arg_deg() + 118.5).abs() < 0.1, "{}", t.arg_deg());
    }

    // Y = 1 mS * (1 + 0.8 mS * H / YD) + j0.0817 mS = -0.342 - j2.787 mS, so |Z| = 356.1 Ohm
    #[test]
    fn impedance_at_100_mhz_by_hand() {
        let z = example().impedance(100e6);
        assert!(near(z, 356.1, 1e-3), "{z}");
    }

    // With gds1 = 15 uS and N open, M1 is cascoded by its own loop and D sees only the Ib1 source:
    // T0 = gsh/gds_source = 0.8 mS/5 uS = 160. With G = 0.35 mS on N, g1 = 1.015 mS and
    // T0 = 0.8m * 1.015m / (20u * 1.365m - 15u * 1.015m) = 0.812e-6 / 12.075e-9 = 67.25.
    // At the node Y = 1.015 mS * (1 + (0.8 mS - 15 uS)/20 uS) = 40.85 mS, so 24.48 Ohm.
    #[test]
    fn dc_loop_gain_and_resistance_by_hand() {
        let cell = FollowerLoop {
            gds1: 15e-6,
            gds_source: 5e-6,
            ..example()
        };
        assert!(near(cell.loop_gain(0.0, 0.0).re, 160.0, 1e-9));
        assert!(near(cell.loop_gain(0.0, 0.35e-3).re, 67.25, 1e-3));
        assert!(
            near(cell.dc_resistance(), 24.48, 1e-3),
            "{}",
            cell.dc_resistance()
        );
    }

    // gm_fp/gm_fn = 0.1/0.4 = 0.25 takes gsh from 0.8 to 0.3 + 0.125 = 0.425 mS
    #[test]
    fn shunt_n_is_driven_through_the_floating_pair() {
        let cell = FollowerLoop {
            gm_fp: 0.1e-3,
            gm_fn: 0.4e-3,
            ..example()
        };
        assert!(near(cell.shunt_gm(), 0.425e-3, 1e-9));
        assert!(cell.impedance(100e6) > example().impedance(100e6));
    }

    // pole 0.8 mS/(2 pi 2.0 pF) = 63.66 MHz, zero 0.8 mS/(2 pi 1.6 pF) = 79.58 MHz
    #[test]
    fn pole_and_zero_of_gp_by_hand() {
        let cell = example();
        assert!(
            near(cell.gate_pole(), 63.66e6, 1e-3),
            "{}",
            cell.gate_pole()
        );
        assert!(
            near(cell.feed_zero(), 79.58e6, 1e-3),
            "{}",
            cell.feed_zero()
        );
    }

    // One pole: T = 40/(1 + jf/3.183 MHz) with gsh/gds_source = 40 and 1 pF at D, so |T| = 1 at
    // 3.183 MHz * sqrt(1599) = 127.3 MHz with 180 - atan(39.99) = 91.43 degrees of margin
    #[test]
    fn crossover_of_one_pole_by_hand() {
        let cell = FollowerLoop {
            c_feed: 0.0,
            c_gate: 0.0,
            c_drain: 1e-12,
            c_node: 0.0,
            ..example()
        };
        let crossing = cell.crossover(0.0).unwrap();
        assert!(
            near(crossing.frequency, 127.3e6, 2e-3),
            "{}",
            crossing.frequency
        );
        assert!(
            (crossing.margin_deg - 91.43).abs() < 0.05,
            "{}",
            crossing.margin_deg
        );
    }

    #[test]
    fn loop_without_gain_has_no_crossover() {
        let cell = FollowerLoop {
            gm_p: 1e-6,
            gm_n: 1e-6,
            ..example()
        };
        assert!(cell.crossover(0.35e-3).is_err());
    }

    // 100 uA sourced at 25 uA idle: Ip = 50 + sqrt(2500 + 625) = 105.9 uA, In = 5.9 uA
    #[test]
    fn class_ab_split_by_hand() {
        let (sourced, sunk) = shunt_split(100e-6, 25e-6);
        assert!((sourced - 105.90e-6).abs() < 0.01e-6, "{sourced}");
        assert!((sunk - 5.90e-6).abs() < 0.01e-6, "{sunk}");
        let (sourced, sunk) = shunt_split(-100e-6, 25e-6);
        assert!((sunk - 105.90e-6).abs() < 0.01e-6 && (sourced - 5.90e-6).abs() < 0.01e-6);
    }

    #[test]
    fn window_margin_takes_the_nearer_limit() {
        let window = Window {
            floor: 0.3,
            ceiling: 1.1,
            low: 0.6,
            high: 0.9,
        };
        assert!((window.margin() - 0.2).abs() < 1e-12);
        let window = Window {
            floor: 0.5,
            ceiling: 1.1,
            low: 0.6,
            high: 0.9,
        };
        assert!((window.margin() - 0.1).abs() < 1e-12);
    }
}
