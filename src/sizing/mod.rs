// Sizing of the MBTS multiplier from a device table: gain, windows, poles, supply and offset.
// Every figure is computed per corner from the [sizing] table of a block description, with
// levels and small-signal values taken at the real current density of each device.
// The triode pair follows the reference's equations (1) to (7) with a fitted mobility term.

pub mod candidate;
pub mod fit;
pub mod follower;
pub mod mismatch;
pub mod report;
pub mod table;

use std::f64::consts::PI;
use std::path::Path;

use candidate::{Resistor, Sizing};
use fit::TriodeFit;
use follower::{FollowerLoop, Window};
use table::Table;

pub const CORNERS: [&str; 9] = [
    "tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot",
];

/// Surface points whose triode currents are printed: the four corners and the centre
pub const PRINTED_POINTS: [(f64, f64); 5] = [
    (1.0, 1.0),
    (1.0, -1.0),
    (-1.0, 1.0),
    (-1.0, -1.0),
    (0.0, 0.0),
];

const SURFACE_STEPS: usize = 12;
const SPOT_FREQUENCY: f64 = 100e6;

#[derive(Clone, Debug, Default)]
pub struct Figures {
    pub fit: Option<TriodeFit>,
    pub beta: f64,
    pub gate: f64,
    pub conductance: f64,
    pub product_slope: f64,
    pub gx: f64,
    pub shift: Option<ShiftPoint>,
    pub gy: f64,
    pub driver_gm: f64,
    pub unit: Option<FollowerLoop>,
    pub resistance_unit: f64,
    pub resistance_doubled: f64,
    pub impedance_spot: f64,
    pub crossover_unit: f64,
    pub margin_unit: f64,
    pub loss: f64,
    pub r_load: f64,
    pub gain: f64,
    pub full_scale: f64,
    pub triode_margin: f64,
    pub alpha: f64,
    pub beta_mismatch: f64,
    pub threshold_mismatch: f64,
    pub printed_currents: Vec<(f64, f64)>,
    pub peaks: Peaks,
    pub node_unit: Window,
    pub node_doubled: Window,
    pub output: Window,
    pub driver_floor: f64,
    pub driver_floor_margin: f64,
    pub driver_ceiling_margin: f64,
    pub output_pole: f64,
    pub gate_pole_unit: f64,
    pub gate_pole_doubled: f64,
    pub feed_zero_unit: f64,
    pub supply_idle: f64,
    pub supply_peak: f64,
    pub offset_terms: [f64; 4],
    pub offset: f64,
    pub mismatch_sources: Vec<(String, &'static str)>,
}

/// Peak currents over the surface
#[derive(Clone, Copy, Debug, Default)]
pub struct Peaks {
    pub node_doubled: f64,
    pub node_unit: f64,
    pub mp_doubled: f64,
    pub mn_doubled: f64,
    pub mp_unit: f64,
    pub mn_unit: f64,
}

pub fn load(block: &Path) -> Result<(Sizing, Table), String> {
    let sizing = candidate::read(block)?;
    let table = Table::read(Path::new(&sizing.table))?;
    Ok((sizing, table))
}

/// K (1/V) that the dc bench's gain-model row compares against, at one of the nine corners or at
/// a crossing
pub fn predict_k(block: &Path, corner: &str) -> Result<f64, String> {
    let (sizing, mut table) = load(block)?;
    if !CORNERS.contains(&corner) {
        let (transistors, resistors) =
            crossing(corner).ok_or_else(|| format!("unknown corner {corner}"))?;
        table.cross(corner, transistors, resistors)?;
    }
    Ok(evaluate(&sizing, &table, corner)?.gain)
}

/// A crossing of passives against transistors is named after the corner of its transistors and
/// its resistor setting (ss_hot_res_low). The resistors are those of the corner that has the
/// setting at the same temperature, ff for low and ss for high, because the res records depend
/// on nothing else.
pub fn crossing(name: &str) -> Option<(&'static str, &'static str)> {
    let (transistors, setting) = name.split_once("_res_")?;
    let transistors = *CORNERS
        .iter()
        .find(|&&corner| corner == transistors && corner != "tt")?;
    let hot = transistors.ends_with("_hot");
    let resistors = match (setting, hot) {
        ("low", true) => "ff_hot",
        ("low", false) => "ff_cold",
        ("high", true) => "ss_hot",
        ("high", false) => "ss_cold",
        _ => return None,
    };
    Some((transistors, resistors))
}

fn resistance(table: &Table, corner: &str, resistor: &Resistor) -> Result<f64, String> {
    Ok(resistor.series as f64 * table.resistance(corner, &resistor.model, resistor.l)?)
}

/// d of the followers' output resistance, 1/gmB at S5 and S6 and 1/gmA at X
pub fn follower_loss(conductance: f64, resistance_unit: f64, resistance_doubled: f64) -> f64 {
    let unit = conductance * resistance_unit;
    let doubled = conductance * resistance_doubled;
    1.0 / ((1.0 + unit) * (1.0 + unit + 2.0 * doubled))
}

pub fn gain_constant(r_load: f64, product_slope: f64, gx: f64, gy: f64, loss: f64) -> f64 {
    r_load * product_slope * gx * gy * loss
}

pub fn output_pole(r_load: f64, capacitance: f64) -> f64 {
    1.0 / (2.0 * PI * r_load * capacitance)
}

/// alpha of the reference's equation (11), with V_CM - VT taken as the gate overdrive
pub fn distortion_ratio(theta: f64, overdrive: f64) -> f64 {
    let x = theta * overdrive;
    1.0 / (x * (2.0 + x).powi(2))
}

/// Operating point and gain of the N-bias shifter at one corner
#[derive(Clone, Copy, Debug, Default)]
pub struct ShiftPoint {
    pub drop: f64,
    pub follower_current: f64,
    pub sink_current: f64,
    pub gain: f64,
}

/// The follower's source node sees its own gds and that of its current source; the gate node
/// divides the resistor against the output conductance of the fixed source and the sink
pub fn shifter_gain(gm: f64, gds: f64, gds_top: f64, resistance: f64, gds_gate_node: f64) -> f64 {
    gm / (gm + gds + gds_top) / (1.0 + resistance * gds_gate_node)
}

/// The drop the core loop must set so that the node sits at the core level, and the gain then
fn shift_point(
    sizing: &Sizing,
    shifter: &candidate::Shifter,
    table: &Table,
    corner: &str,
) -> Result<ShiftPoint, String> {
    let follower = &sizing.follower;
    let m1 = follower::operate(table, corner, &follower.m1, 1.0, follower.ib1, 0.0)?;
    let resistance = resistance(table, corner, &shifter.r_shift)?;
    // the follower's current and the drop settle together: bisect on the current, which the drop
    // takes from the top source
    let follower_at = |current: f64| -> Result<(follower::Operating, f64), String> {
        let pfet = follower::operate(table, corner, &shifter.follower, 1.0, current, 0.0)?;
        let drop = shifter.input_level + pfet.point.vgs - sizing.core - m1.point.vgs;
        Ok((pfet, drop))
    };
    let excess = |current: f64| -> Result<f64, String> {
        Ok(current - shifter.top_current + follower_at(current)?.1 / resistance)
    };
    let mut low = 1.05e-8 * shifter.follower.squares();
    let mut high = shifter.top_current + shifter.fixed_current;
    if excess(low)? > 0.0 {
        return Err(
            "N-bias shifter: its follower would need less current than the table holds".to_string(),
        );
    }
    for _ in 0..60 {
        let middle = (low * high).sqrt();
        if excess(middle)? > 0.0 {
            high = middle;
        } else {
            low = middle;
        }
    }
    let current = low;
    let (pfet, drop) = follower_at(current)?;
    // a sink current below zero means a rise past the fixed source: the loop is railed with the
    // sink off, which the report shows as the negative current it would need
    let sink_current = shifter.fixed_current + drop / resistance;
    let top = follower::operate(table, corner, &shifter.top, 1.0, shifter.top_current, 0.0)?;
    let fixed = follower::operate(
        table,
        corner,
        &shifter.fixed,
        1.0,
        shifter.fixed_current,
        0.0,
    )?;
    let sink_gds = if sink_current > 0.0 {
        follower::operate(table, corner, &shifter.sink, 1.0, sink_current, 0.0)?.gds
    } else {
        0.0
    };
    Ok(ShiftPoint {
        drop,
        follower_current: current,
        sink_current,
        gain: shifter_gain(pfet.gm, pfet.gds, top.gds, resistance, fixed.gds + sink_gds),
    })
}

/// Two resistors in parallel
fn parallel(first: f64, second: f64) -> f64 {
    first * second / (first + second)
}

/// A load with its sense resistor across it, as the differential signal sees it
fn loaded(
    table: &Table,
    corner: &str,
    load: &Resistor,
    sense: Option<&Resistor>,
) -> Result<f64, String> {
    let load = resistance(table, corner, load)?;
    match sense {
        Some(sense) => Ok(parallel(load, resistance(table, corner, sense)?)),
        None => Ok(load),
    }
}

/// Degenerated pair, gy = 2 R_load / (R_deg + 2/gm), input source at VDD/2 - VGS
fn gate_driver(
    sizing: &Sizing,
    table: &Table,
    corner: &str,
    figures: &mut Figures,
) -> Result<(), String> {
    let driver = &sizing.driver;
    let mut vsb = 0.3;
    let mut input = follower::operate(table, corner, &driver.input, 1.0, driver.tail, vsb)?;
    for _ in 0..6 {
        vsb = sizing.vdd / 2.0 - input.point.vgs;
        input = follower::operate(table, corner, &driver.input, 1.0, driver.tail, vsb)
            .map_err(|e| format!("driver input: {e}"))?;
    }
    let load = resistance(table, corner, &driver.r_load)?;
    let split_load = loaded(table, corner, &driver.r_load, driver.r_sense.as_ref())?;
    let degeneration = resistance(table, corner, &driver.r_deg)?;
    figures.driver_gm = input.gm;
    figures.gy = 2.0 * split_load / (degeneration + 2.0 / input.gm);
    figures.driver_floor = sizing.vdd - load * driver.tail;
    Ok(())
}

fn triode(sizing: &Sizing, table: &Table, corner: &str) -> Result<TriodeFit, String> {
    let device = &sizing.triode;
    let points = table.triode(corner, &device.device, device.l, sizing.core - sizing.body)?;
    fit::fit(&points).map_err(|e| format!("{corner}: {e}"))
}

struct SurfacePoint {
    vx: f64,
    vy: f64,
    i5: f64,
    i6: f64,
}

fn surface(sizing: &Sizing, fit: &TriodeFit, figures: &Figures) -> Vec<SurfacePoint> {
    let squares = sizing.triode.squares();
    let mut points = Vec::new();
    for row in 0..=SURFACE_STEPS {
        for column in 0..=SURFACE_STEPS {
            let vx = sizing.input_full * (2.0 * row as f64 / SURFACE_STEPS as f64 - 1.0);
            let vy = sizing.input_full * (2.0 * column as f64 / SURFACE_STEPS as f64 - 1.0);
            points.push(surface_point(sizing, fit, figures, squares, vx, vy));
        }
    }
    points
}

fn surface_point(
    sizing: &Sizing,
    fit: &TriodeFit,
    figures: &Figures,
    squares: f64,
    vx: f64,
    vy: f64,
) -> SurfacePoint {
    let x = sizing.core + figures.gx * vx / 2.0;
    let s = sizing.core - figures.gx * vx / 2.0;
    let g5 = figures.gate + figures.gy * vy / 2.0;
    let g6 = figures.gate - figures.gy * vy / 2.0;
    SurfacePoint {
        vx,
        vy,
        i5: squares * fit.terminal_current(g5, x, s),
        i6: squares * fit.terminal_current(g6, x, s),
    }
}

/// Node currents sourced by CSF_A (I5 + I6), CSF_B (-I5) and CSF_C (-I6), split by the shunts
fn shunt_currents(sizing: &Sizing, point: &SurfacePoint) -> [(f64, f64); 3] {
    let idle = sizing.follower.iq;
    [
        follower::shunt_split(point.i5 + point.i6, 2.0 * idle),
        follower::shunt_split(-point.i5, idle),
        follower::shunt_split(-point.i6, idle),
    ]
}

/// Every Ib1 source, SF current, shunt and copy drawn from VDD, and the other branches
fn supply(sizing: &Sizing, shunts: &[(f64, f64); 3]) -> f64 {
    let follower = &sizing.follower;
    let fixed = 4.0 * (follower.ib1 + follower.isf);
    let doubled = shunts[0].0 * 2.0;
    let units = 2.0 * (shunts[1].0 + shunts[2].0);
    let other: f64 = sizing
        .budget
        .other
        .iter()
        .map(|branch| branch.current)
        .sum();
    fixed + doubled + units + other
}

fn currents(sizing: &Sizing, fit: &TriodeFit, figures: &mut Figures) {
    let squares = sizing.triode.squares();
    let full = sizing.input_full;
    figures.printed_currents = PRINTED_POINTS
        .iter()
        .map(|&(x, y)| {
            let point = surface_point(sizing, fit, figures, squares, x * full, y * full);
            (point.i5, point.i6)
        })
        .collect();

    let mut peaks = Peaks::default();
    let mut supply_peak: f64 = 0.0;
    for point in surface(sizing, fit, figures) {
        let shunts = shunt_currents(sizing, &point);
        peaks.node_doubled = peaks.node_doubled.max((point.i5 + point.i6).abs());
        peaks.node_unit = peaks.node_unit.max(point.i5.abs()).max(point.i6.abs());
        peaks.mp_doubled = peaks.mp_doubled.max(shunts[0].0);
        peaks.mn_doubled = peaks.mn_doubled.max(shunts[0].1);
        peaks.mp_unit = peaks.mp_unit.max(shunts[1].0).max(shunts[2].0);
        peaks.mn_unit = peaks.mn_unit.max(shunts[1].1).max(shunts[2].1);
        supply_peak = supply_peak.max(supply(sizing, &shunts));
        if point.vx == 0.0 && point.vy == 0.0 {
            figures.supply_idle = supply(sizing, &shunts);
        }
    }
    figures.peaks = peaks;
    figures.supply_peak = supply_peak;
}

fn windows(
    sizing: &Sizing,
    table: &Table,
    corner: &str,
    figures: &mut Figures,
) -> Result<(), String> {
    let follower = &sizing.follower;
    let peaks = figures.peaks;
    let swing = figures.gx * sizing.input_full / 2.0;
    let range = (sizing.core - swing, sizing.core + swing);
    figures.node_unit = follower::node_window(
        table,
        corner,
        follower,
        sizing.vdd,
        1.0,
        peaks.mp_unit,
        peaks.mn_unit,
        range,
    )
    .map_err(|e| format!("{corner}, unit cell: {e}"))?;
    figures.node_doubled = follower::node_window(
        table,
        corner,
        follower,
        sizing.vdd,
        2.0,
        peaks.mp_doubled,
        peaks.mn_doubled,
        range,
    )
    .map_err(|e| format!("{corner}, CSF_A: {e}"))?;

    let stacks = [
        (1.0, peaks.mp_unit, peaks.mn_unit),
        (1.0, peaks.mp_doubled / 2.0, peaks.mn_doubled / 2.0),
    ];
    let half = figures.full_scale / 2.0;
    let outputs = (sizing.output_level - half, sizing.output_level + half);
    figures.output = follower::output_window(table, corner, follower, sizing.vdd, &stacks, outputs)
        .map_err(|e| format!("{corner}, output copies: {e}"))?;

    let lowest_gate = figures.gate - figures.gy * sizing.input_full / 2.0;
    let highest_gate = figures.gate + figures.gy * sizing.input_full / 2.0;
    figures.driver_floor_margin = figures.gate - figures.driver_floor;
    figures.driver_ceiling_margin = sizing.vdd - highest_gate;
    figures.triode_margin = lowest_gate - figures.fit.map_or(0.0, |f| f.threshold) - range.1;
    Ok(())
}

fn gate_poles(
    sizing: &Sizing,
    table: &Table,
    corner: &str,
    figures: &mut Figures,
) -> Result<(), String> {
    let doubled = follower::cell_loop(table, corner, &sizing.follower, 2.0)?;
    figures.gate_pole_unit = figures.unit.map_or(0.0, |cell| cell.gate_pole());
    figures.gate_pole_doubled = doubled.gate_pole();
    figures.feed_zero_unit = figures.unit.map_or(0.0, |cell| cell.feed_zero());
    Ok(())
}

/// The reference's (13) and (16) at full Vx and Vy, with the fitted currents for the square law
fn triode_mismatch(
    sizing: &Sizing,
    table: &Table,
    fit: &TriodeFit,
    figures: &mut Figures,
) -> Result<(), String> {
    let device = &sizing.triode;
    let (reference, source) = mismatch::constants(sizing, table, &device.device)?;
    figures
        .mismatch_sources
        .push((format!("triode {}", device.device), source));
    let spread = mismatch::pair_spread(reference, device.area(), device.area());
    let squares = device.squares();
    let full = sizing.input_full;
    let point = surface_point(sizing, fit, figures, squares, full, full);
    let signal = (point.i5 - point.i6).abs();
    figures.beta_mismatch = 3.0 * spread.beta / 2f64.sqrt() * point.i5.hypot(point.i6) / signal;

    let step = 1e-4;
    let shifted = TriodeFit {
        threshold: fit.threshold + step,
        ..*fit
    };
    let moved = surface_point(sizing, &shifted, figures, squares, full, full);
    let slope5 = (moved.i5 - point.i5) / step;
    let slope6 = (moved.i6 - point.i6) / step;
    figures.threshold_mismatch =
        3.0 * spread.threshold / 2f64.sqrt() * slope5.hypot(slope6) / signal;
    Ok(())
}

/// Four offset terms at one sigma (A of differential output current)
fn offset(
    sizing: &Sizing,
    table: &Table,
    corner: &str,
    figures: &mut Figures,
) -> Result<(), String> {
    let follower = &sizing.follower;
    let mut spread =
        |device: &candidate::Device, first: f64, second: f64| -> Result<mismatch::Spread, String> {
            let (reference, source) = mismatch::constants(sizing, table, &device.device)?;
            let entry = (device.device.clone(), source);
            if !figures.mismatch_sources.contains(&entry) {
                figures.mismatch_sources.push(entry);
            }
            Ok(mismatch::pair_spread(reference, first, second))
        };
    let mp = follower::operate(table, corner, &follower.mp, 1.0, follower.iq, 0.0)?;
    let mn = follower::operate(table, corner, &follower.mn, 1.0, follower.iq, 0.0)?;
    let m1 = follower::operate(table, corner, &follower.m1, 1.0, follower.ib1, 0.0)?;
    let source = follower::operate(table, corner, &follower.ib1_source, 1.0, follower.ib1, 0.0)?;
    let sink = follower::operate(table, corner, &follower.ib1_sink, 1.0, follower.ib1, 0.0)?;
    let (ap, an) = (follower.mp.area(), follower.mn.area());

    // a P and an N copy into each output, against shunts `ratio` times their size
    let mut copies_against = |ratio: f64| -> Result<f64, String> {
        let p = mismatch::copy_error(
            follower.iq,
            mp.point.gm_per_id,
            spread(&follower.mp, ap, ratio * ap)?,
        );
        let n = mismatch::copy_error(
            follower.iq,
            mn.point.gm_per_id,
            spread(&follower.mn, an, ratio * an)?,
        );
        Ok(2f64.sqrt() * p.hypot(n))
    };

    // copies of CSF_B and CSF_C, and the half copies of CSF_A against its doubled shunts
    let copies = copies_against(1.0)?;
    let halves = copies_against(2.0)?;

    // M1 of CSF_B against M1 of CSF_C, through the triode conductance
    let area1 = follower.m1.area();
    let level = mismatch::level_error(m1.point.gm_per_id, spread(&follower.m1, area1, area1)?);
    let levels = figures.conductance * level;

    // Ib1 source and sink of CSF_B against those of CSF_C; the shared references cancel
    let (asrc, asink) = (follower.ib1_source.area(), follower.ib1_sink.area());
    let sources = mismatch::copy_error(
        follower.ib1,
        source.point.gm_per_id,
        spread(&follower.ib1_source, asrc, asrc)?,
    );
    let sinks = mismatch::copy_error(
        follower.ib1,
        sink.point.gm_per_id,
        spread(&follower.ib1_sink, asink, asink)?,
    );
    let returns = sources.hypot(sinks);

    let full_current = figures.full_scale / figures.r_load;
    let percent = |sigma: f64| 300.0 * sigma / full_current;
    figures.offset_terms = [
        percent(copies),
        percent(halves),
        percent(levels),
        percent(returns),
    ];
    figures.offset = mismatch::quadrature(&figures.offset_terms);
    Ok(())
}

fn gain(
    sizing: &Sizing,
    table: &Table,
    corner: &str,
    fit: &TriodeFit,
    figures: &mut Figures,
) -> Result<(), String> {
    let squares = sizing.triode.squares();
    figures.beta = fit.beta * squares;
    figures.gate = sizing.core + fit.threshold + sizing.overdrive;
    let overdrive = figures.gate - fit.threshold - sizing.core;
    figures.conductance = squares * fit.conductance(overdrive);
    figures.product_slope = squares * fit.product_slope(overdrive);

    let unit = follower::cell_loop(table, corner, &sizing.follower, 1.0)
        .map_err(|e| format!("{corner}, unit cell: {e}"))?;
    let doubled = follower::cell_loop(table, corner, &sizing.follower, 2.0)
        .map_err(|e| format!("{corner}, CSF_A: {e}"))?;
    figures.gx = unit.gm1 / (unit.gm1 + unit.gds1);
    if let Some(shifter) = &sizing.shifter {
        let point =
            shift_point(sizing, shifter, table, corner).map_err(|e| format!("{corner}: {e}"))?;
        figures.gx *= point.gain;
        figures.shift = Some(point);
    }
    figures.unit = Some(unit);
    figures.resistance_unit = unit.dc_resistance();
    figures.resistance_doubled = doubled.dc_resistance();
    figures.impedance_spot = unit.impedance(SPOT_FREQUENCY);

    // S5 sees X through the triode pair, and X is held by CSF_A
    let crossing = unit
        .crossover(figures.conductance)
        .map_err(|e| format!("{corner}, unit cell loop: {e}"))?;
    figures.crossover_unit = crossing.frequency;
    figures.margin_unit = crossing.margin_deg;
    gate_driver(sizing, table, corner, figures)
        .map_err(|e| format!("{corner}, gate driver: {e}"))?;

    figures.loss = follower_loss(
        figures.conductance,
        figures.resistance_unit,
        figures.resistance_doubled,
    );
    figures.r_load = loaded(table, corner, &sizing.r_load, sizing.r_sense.as_ref())?;
    figures.gain = gain_constant(
        figures.r_load,
        figures.product_slope,
        figures.gx,
        figures.gy,
        figures.loss,
    );
    figures.full_scale = figures.gain * sizing.input_full * sizing.input_full;
    figures.alpha = distortion_ratio(fit.theta, overdrive);
    figures.output_pole = output_pole(figures.r_load, sizing.c_out_ff * 1e-15);
    Ok(())
}

/// The whole report of a block description, every corner evaluated before anything is printed
pub fn size(block: &Path) -> Result<String, String> {
    let (sizing, table) = load(block)?;
    let figures = CORNERS
        .iter()
        .map(|corner| evaluate(&sizing, &table, corner))
        .collect::<Result<Vec<Figures>, String>>()?;
    Ok(report::render(block, table.name(), &figures))
}

pub fn evaluate(sizing: &Sizing, table: &Table, corner: &str) -> Result<Figures, String> {
    let fit = triode(sizing, table, corner)?;
    let mut figures = Figures {
        fit: Some(fit),
        ..Figures::default()
    };
    gain(sizing, table, corner, &fit, &mut figures)?;
    currents(sizing, &fit, &mut figures);
    windows(sizing, table, corner, &mut figures)?;
    gate_poles(sizing, table, corner, &mut figures)?;
    triode_mismatch(sizing, table, &fit, &mut figures)?;
    offset(sizing, table, corner, &mut figures).map_err(|e| format!("{corner}, offset: {e}"))?;
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    // G = 0.5 mS with 50 Ohm at S5, S6 and 25 Ohm at X: G/gmB = 0.025, 2G/gmA = 0.025,
    // d = 1/(1.025 * 1.05) = 0.9292
    #[test]
    fn loss_by_hand() {
        let d = follower_loss(0.5e-3, 50.0, 25.0);
        assert!((d - 0.9292).abs() < 1e-4, "{d}");
        let swapped = follower_loss(0.5e-3, 25.0, 50.0);
        assert!(
            (swapped - 1.0 / (1.0125 * 1.0625)).abs() < 1e-4,
            "{swapped}"
        );
    }

    // 5.94 kOhm * 990 uA/V2 * 0.97 * 0.48 * 0.93 = 2.5463 1/V, so 229.2 mV of full scale
    #[test]
    fn gain_by_hand() {
        let k = gain_constant(5940.0, 990e-6, 0.97, 0.48, 0.93);
        assert!((k - 2.5463).abs() < 1e-3, "{k}");
        assert!((k * 0.09 * 1e3 - 229.2).abs() < 0.1);
    }

    // 1/(2 pi * 5.94 kOhm * 175 fF) = 153.1 MHz
    #[test]
    fn output_pole_by_hand() {
        let pole = output_pole(5940.0, 175e-15);
        assert!((pole / 1e6 - 153.11).abs() < 0.05, "{pole}");
    }

    // theta*Vov = 0.4 * 0.32 = 0.128: 1/(0.128 * 2.128^2) = 1.725
    #[test]
    fn distortion_ratio_by_hand() {
        let alpha = distortion_ratio(0.4, 0.32);
        assert!((alpha - 1.7252).abs() < 1e-3, "{alpha}");
    }

    // the committed table's res records at tt (5938.03, 10912.7 and 20862.2 Ohm at 5, 10 and 20 um)
    // fit a = 963.4 Ohm and b = 994.94 Ohm/um, so 5938.1 Ohm at 5 um and 100457 Ohm at 100 um;
    // in parallel 5938.1 * 100457 / 106395 = 5606.7 Ohm
    #[test]
    fn load_across_its_sense_resistor_by_hand() {
        let table = Table::read(Path::new("sizing/mos.table")).unwrap();
        let unit = |l: f64| Resistor {
            model: "res_high_po_0p35".to_string(),
            l,
            series: 1,
        };
        let alone = loaded(&table, "tt", &unit(5.0), None).unwrap();
        assert!((alone - 5938.1).abs() < 0.5, "{alone}");
        let sensed = loaded(&table, "tt", &unit(5.0), Some(&unit(100.0))).unwrap();
        assert!((sensed - 5606.7).abs() < 1.0, "{sensed}");
        assert!((parallel(100.0, 300.0) - 75.0).abs() < 1e-9);
    }

    // 0.27 mS / (0.27 + 0.012 + 0.004 mS) = 0.9441, and 1/(1 + 28 kOhm * 2 uS) = 0.9470,
    // so 0.8940; without the gate node's load the resistor costs nothing
    #[test]
    fn shifter_gain_by_hand() {
        let gain = shifter_gain(0.27e-3, 0.012e-3, 0.004e-3, 28e3, 2e-6);
        assert!((gain - 0.8940).abs() < 1e-4, "{gain}");
        let unloaded = shifter_gain(0.27e-3, 0.012e-3, 0.004e-3, 28e3, 0.0);
        assert!((unloaded - 0.9441).abs() < 1e-4, "{unloaded}");
    }

    #[test]
    fn predict_k_on_the_candidate() {
        let block = Path::new("tests/cases/sizing/candidate.toml");
        let k = predict_k(block, "tt").unwrap();
        assert!(k > 0.5 && k < 10.0, "{k}");
        let error = predict_k(block, "nokit").unwrap_err();
        assert!(error.contains("unknown corner"), "{error}");
    }

    #[test]
    fn crossings_by_name() {
        assert_eq!(crossing("ss_hot_res_low"), Some(("ss_hot", "ff_hot")));
        assert_eq!(crossing("fs_hot_res_low"), Some(("fs_hot", "ff_hot")));
        assert_eq!(crossing("ff_cold_res_high"), Some(("ff_cold", "ss_cold")));
        assert_eq!(crossing("sf_cold_res_low"), Some(("sf_cold", "ff_cold")));
        for refused in [
            "ss_hot",
            "tt_res_low",
            "ss_warm_res_low",
            "ss_hot_res_nominal",
            "ss_hot_res_",
            "_res_low",
        ] {
            assert_eq!(crossing(refused), None, "{refused}");
        }
    }

    // ss_hot's transistors with ff_hot's resistors: the loads and the driver are lower, so K falls
    // below ss_hot's; ff_hot's transistors with ss_hot's resistors raise it above ff_hot's
    #[test]
    fn predict_k_at_crossings() {
        let block = Path::new("blocks/mbts_multiplier.toml");
        let k = |corner: &str| predict_k(block, corner).unwrap();
        assert!(k("ss_hot_res_low") < k("ss_hot"));
        assert!(k("ff_hot_res_high") > k("ff_hot"));
        let error = predict_k(block, "ss_hot_res_nominal").unwrap_err();
        assert!(error.contains("unknown corner"), "{error}");
    }
}
