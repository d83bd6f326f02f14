// Folded follower: operating points, output impedance, class-AB split and level windows

use std::f64::consts::PI;

use super::candidate::{Device, Follower};
use super::table::{Saturation, Table};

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

/// Small-signal loop of one cell. The node is driven by M1's source. The loop senses M1's
/// drain current at D (rD from the gds of M1 and of the Ib1 source, c_comp to ground) and
/// drives MP through SF (body on its source, a_sf = gm/(gm + gds)) and MN through the floating
/// class-AB pair, whose sink holds the pair's sum current, so E follows GP by gm_fp/gm_fn.
/// The node then sees 1/(gm1*(1 + T)) with c_node across it, where
/// T = rD*a_sf*(gmP + gmN*gm_fp/gm_fn) / ((1 + s*rD*c_comp)*(1 + s*c_gate/gm_sf)).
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
    pub c_comp: f64,
    pub c_gate: f64,
    pub c_node: f64,
}

impl FollowerLoop {
    pub fn drain_resistance(&self) -> f64 {
        1.0 / (self.gds1 + self.gds_source)
    }

    pub fn shift_gain(&self) -> f64 {
        self.gm_sf / (self.gm_sf + self.gds_sf)
    }

    pub fn pair_gain(&self) -> f64 {
        self.gm_fp / self.gm_fn
    }

    pub fn loop_gain(&self) -> f64 {
        self.drain_resistance() * self.shift_gain() * (self.gm_p + self.pair_gain() * self.gm_n)
    }

    pub fn gate_pole(&self) -> f64 {
        self.gm_sf / (2.0 * PI * self.c_gate)
    }

    pub fn drain_pole(&self) -> f64 {
        1.0 / (2.0 * PI * self.drain_resistance() * self.c_comp)
    }

    pub fn dc_resistance(&self) -> f64 {
        1.0 / (self.gm1 * (1.0 + self.loop_gain()))
    }

    pub fn impedance(&self, frequency: f64) -> f64 {
        let x = frequency / self.drain_pole();
        let y = if self.c_gate > 0.0 {
            frequency / self.gate_pole()
        } else {
            0.0
        };
        let (poles_real, poles_imaginary) = (1.0 - x * y, x + y);
        let magnitude = poles_real * poles_real + poles_imaginary * poles_imaginary;
        let gain = self.loop_gain() / magnitude;
        let real = self.gm1 * (1.0 + gain * poles_real);
        let imaginary = -self.gm1 * gain * poles_imaginary + 2.0 * PI * frequency * self.c_node;
        1.0 / real.hypot(imaginary)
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

    // GP carries MP with its copy, or the doubled MP with two half copies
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
        c_comp: follower.c_comp_ff * 1e-15 * scale,
        c_gate: 2.0 * mp.cgg,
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
            gds1: 15e-6,
            gds_source: 5e-6,
            gm_sf: 0.5e-3,
            gds_sf: 0.0,
            gm_p: 0.3e-3,
            gm_n: 0.5e-3,
            gm_fp: 0.2e-3,
            gm_fn: 0.2e-3,
            c_comp: 200e-15,
            c_gate: 0.0,
            c_node: 130e-15,
        }
    }

    // rD = 1/20 uS = 50 kOhm, T0 = 50k * 1 * 0.8 mS = 40, so 1/(1 mS * 41) = 24.4 Ohm
    #[test]
    fn dc_resistance_by_hand() {
        let cell = example();
        assert!((cell.loop_gain() - 40.0).abs() < 1e-9);
        assert!(
            (cell.dc_resistance() - 24.39).abs() < 0.01,
            "{}",
            cell.dc_resistance()
        );
    }

    // D pole 1/(2 pi 50k 200f) = 15.92 MHz. At 100 MHz x = 6.283, T = 40/(1 + j x):
    // Re Y = 1m (1 + 40/40.48) = 1.988 mS, Im Y = -1m*40*6.283/40.48 + 2 pi 1e8 130f
    // = -6.209 mS + 0.0817 mS, so |Z| = 1/6.442 mS = 155.2 Ohm
    #[test]
    fn impedance_at_100_mhz_by_hand() {
        let cell = example();
        assert!((cell.drain_pole() / 1e6 - 15.92).abs() < 0.01);
        let z = cell.impedance(100e6);
        assert!((z - 155.2).abs() < 0.5, "{z}");
    }

    // gm_fp/gm_fn = 0.1/0.4 = 0.25, T0 = 50k * (0.3m + 0.25 * 0.5m) = 21.25, so
    // 1/(1 mS * 22.25) = 44.94 Ohm; GP pole 0.5 mS/(2 pi 0.2 pF) = 397.9 MHz
    #[test]
    fn shunt_n_is_driven_through_the_floating_pair() {
        let cell = FollowerLoop {
            gm_fp: 0.1e-3,
            gm_fn: 0.4e-3,
            c_gate: 0.2e-12,
            ..example()
        };
        assert!(
            (cell.dc_resistance() - 44.94).abs() < 0.01,
            "{}",
            cell.dc_resistance()
        );
        assert!(
            (cell.gate_pole() / 1e6 - 397.9).abs() < 0.1,
            "{}",
            cell.gate_pole()
        );
        assert!(cell.impedance(100e6) > example().impedance(100e6));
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
