// Sizing report: one column per corner, one row per figure, then the specification rows

use std::fmt::Write;
use std::path::Path;

use super::{CORNERS, Figures, PRINTED_POINTS};

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Worst {
    Least,
    Greatest,
}

/// Corner of the worst value; a value that is not a number is always the worst
pub fn worst_corner<'a>(values: &[(&'a str, f64)], worst: Worst) -> Option<(&'a str, f64)> {
    let mut chosen: Option<(&'a str, f64)> = None;
    for &(corner, value) in values {
        let replace = match chosen {
            None => true,
            Some((_, current)) if current.is_nan() => false,
            Some(_) if value.is_nan() => true,
            Some((_, current)) => match worst {
                Worst::Least => value < current,
                Worst::Greatest => value > current,
            },
        };
        if replace {
            chosen = Some((corner, value));
        }
    }
    chosen
}

struct Row {
    label: String,
    values: Vec<f64>,
    decimals: usize,
    margin: bool,
}

struct Sheet {
    text: String,
    negative: bool,
}

const LABEL_WIDTH: usize = 46;
const COLUMN_WIDTH: usize = 10;

impl Sheet {
    fn heading(&mut self, title: &str) {
        let _ = writeln!(self.text, "\n{title}");
    }

    fn row(&mut self, row: Row) {
        let _ = write!(self.text, "{:<LABEL_WIDTH$}", row.label);
        for value in row.values {
            let mut cell = format!("{value:.prec$}", prec = row.decimals);
            if row.margin && value < 0.0 {
                cell.push('*');
                self.negative = true;
            }
            let _ = write!(self.text, "{cell:>COLUMN_WIDTH$}");
        }
        self.text.push('\n');
    }
}

fn row(label: &str, figures: &[Figures], decimals: usize, pick: impl Fn(&Figures) -> f64) -> Row {
    Row {
        label: label.to_string(),
        values: figures.iter().map(pick).collect(),
        decimals,
        margin: false,
    }
}

fn margin(
    label: &str,
    figures: &[Figures],
    decimals: usize,
    pick: impl Fn(&Figures) -> f64,
) -> Row {
    Row {
        margin: true,
        ..row(label, figures, decimals, pick)
    }
}

fn fit(figures: &Figures) -> super::fit::TriodeFit {
    figures.fit.expect("every evaluated corner carries its fit")
}

fn gain_rows(sheet: &mut Sheet, f: &[Figures]) {
    sheet.heading("triode pair and gain");
    sheet.row(row("beta of one triode device (uA/V2)", f, 1, |x| {
        x.beta * 1e6
    }));
    sheet.row(row("VT at VSB = core - body (V)", f, 3, |x| {
        fit(x).threshold
    }));
    sheet.row(row("theta (1/V)", f, 3, |x| fit(x).theta));
    sheet.row(row("fit worst residual (%)", f, 2, |x| {
        fit(x).worst_residual * 100.0
    }));
    sheet.row(row("fit points", f, 0, |x| fit(x).points as f64));
    sheet.row(row("gate level (V)", f, 3, |x| x.gate));
    sheet.row(row("G, conductance of one device (mS)", f, 3, |x| {
        x.conductance * 1e3
    }));
    sheet.row(row(
        "product slope beta/(1+theta Vov)^2 (uA/V2)",
        f,
        1,
        |x| x.product_slope * 1e6,
    ));
    if f.iter().all(|x| x.shift.is_some()) {
        let shift = |x: &Figures| x.shift.unwrap_or_default();
        sheet.row(row("N-bias shifter drop (mV)", f, 1, |x| {
            shift(x).drop * 1e3
        }));
        sheet.row(row("N-bias shifter follower current (uA)", f, 2, |x| {
            shift(x).follower_current * 1e6
        }));
        sheet.row(row("N-bias shifter sink current (uA)", f, 2, |x| {
            shift(x).sink_current * 1e6
        }));
        sheet.row(row("N-bias shifter gain", f, 3, |x| shift(x).gain));
    }
    sheet.row(row("gx", f, 3, |x| x.gx));
    sheet.row(row("driver input gm (mS)", f, 3, |x| x.driver_gm * 1e3));
    sheet.row(row("gy", f, 3, |x| x.gy));
    sheet.row(row("d", f, 3, |x| x.loss));
    sheet.row(row("R_L across its sense resistor (kOhm)", f, 3, |x| {
        x.r_load * 1e-3
    }));
    sheet.row(row("K (1/V)", f, 3, |x| x.gain));
    sheet.row(row("full scale (mV)", f, 1, |x| x.full_scale * 1e3));
}

fn follower_rows(sheet: &mut Sheet, f: &[Figures]) {
    let unit = |x: &Figures| x.unit.expect("every evaluated corner carries its loop");
    sheet.heading("followers");
    sheet.row(row("M1 gm (mS)", f, 3, |x| unit(x).gm1 * 1e3));
    sheet.row(row("D resistance (kOhm)", f, 1, |x| {
        unit(x).drain_resistance() * 1e-3
    }));
    sheet.row(row("floating pair gain gm_fp/gm_fn", f, 3, |x| {
        unit(x).pair_gain()
    }));
    sheet.row(row("CF with the gate of SF (pF)", f, 3, |x| {
        unit(x).c_feed * 1e12
    }));
    sheet.row(row("loop gain T0, N on the triode pair", f, 1, |x| {
        unit(x).loop_gain(0.0, x.conductance).re
    }));
    sheet.row(row("D capacitance at the crossover (fF)", f, 0, |x| {
        unit(x).drain_capacitance(x.crossover_unit) * 1e15
    }));
    sheet.row(row("crossover at idle, unit cell (MHz)", f, 1, |x| {
        x.crossover_unit * 1e-6
    }));
    sheet.row(row("phase margin at idle, unit cell (deg)", f, 1, |x| {
        x.margin_unit
    }));
    sheet.row(row("DC output resistance, unit cell (Ohm)", f, 1, |x| {
        x.resistance_unit
    }));
    sheet.row(row("DC output resistance, CSF_A (Ohm)", f, 1, |x| {
        x.resistance_doubled
    }));
    sheet.row(row("|Z| at 100 MHz, unit cell (Ohm)", f, 0, |x| {
        x.impedance_spot
    }));
}

fn triode_rows(sheet: &mut Sheet, f: &[Figures]) {
    sheet.heading("triode limits and errors");
    sheet.row(margin("triode margin of (7) (mV)", f, 1, |x| {
        x.triode_margin * 1e3
    }));
    sheet.row(row("alpha of (11)", f, 2, |x| x.alpha));
    sheet.row(row("beta mismatch (13), 3 sigma (% of FS)", f, 2, |x| {
        x.beta_mismatch * 100.0
    }));
    sheet.row(row("VT mismatch (16), 3 sigma (% of FS)", f, 2, |x| {
        x.threshold_mismatch * 100.0
    }));
}

fn point_name(x: f64, y: f64) -> String {
    let sign = |v: f64| match v {
        v if v > 0.0 => "+",
        v if v < 0.0 => "-",
        _ => "0",
    };
    format!("Vx {} Vy {}", sign(x), sign(y))
}

fn current_rows(sheet: &mut Sheet, f: &[Figures]) {
    sheet.heading("currents over the surface");
    for (index, &(x, y)) in PRINTED_POINTS.iter().enumerate() {
        let name = point_name(x, y);
        sheet.row(row(&format!("I5 at {name} (uA)"), f, 1, |v| {
            v.printed_currents[index].0 * 1e6
        }));
        sheet.row(row(&format!("I6 at {name} (uA)"), f, 1, |v| {
            v.printed_currents[index].1 * 1e6
        }));
    }
    sheet.row(row("peak node current, CSF_A (uA)", f, 1, |x| {
        x.peaks.node_doubled * 1e6
    }));
    sheet.row(row("peak node current, CSF_B and CSF_C (uA)", f, 1, |x| {
        x.peaks.node_unit * 1e6
    }));
    sheet.row(row("peak MP and KP, CSF_A (uA)", f, 1, |x| {
        x.peaks.mp_doubled * 1e6
    }));
    sheet.row(row("peak MN and KN, CSF_A (uA)", f, 1, |x| {
        x.peaks.mn_doubled * 1e6
    }));
    sheet.row(row("peak half copies P, CSF_A (uA)", f, 1, |x| {
        x.peaks.mp_doubled / 2.0 * 1e6
    }));
    sheet.row(row("peak half copies N, CSF_A (uA)", f, 1, |x| {
        x.peaks.mn_doubled / 2.0 * 1e6
    }));
    sheet.row(row("peak MP, KP, MPC, KPC, unit cell (uA)", f, 1, |x| {
        x.peaks.mp_unit * 1e6
    }));
    sheet.row(row("peak MN, KN, MNC, KNC, unit cell (uA)", f, 1, |x| {
        x.peaks.mn_unit * 1e6
    }));
}

fn window_rows(sheet: &mut Sheet, f: &[Figures]) {
    sheet.heading("level windows at peak current (V, margin in mV)");
    sheet.row(row("node range needed, low", f, 3, |x| x.node_unit.low));
    sheet.row(row("node range needed, high", f, 3, |x| x.node_unit.high));
    sheet.row(row("unit cell floor", f, 3, |x| x.node_unit.floor));
    sheet.row(row("unit cell ceiling", f, 3, |x| x.node_unit.ceiling));
    sheet.row(margin("unit cell margin", f, 1, |x| {
        x.node_unit.margin() * 1e3
    }));
    sheet.row(row("CSF_A floor", f, 3, |x| x.node_doubled.floor));
    sheet.row(row("CSF_A ceiling", f, 3, |x| x.node_doubled.ceiling));
    sheet.row(margin("CSF_A margin", f, 1, |x| {
        x.node_doubled.margin() * 1e3
    }));
    sheet.row(row("output swing, low", f, 3, |x| x.output.low));
    sheet.row(row("output swing, high", f, 3, |x| x.output.high));
    sheet.row(row("output copies floor", f, 3, |x| x.output.floor));
    sheet.row(row("output copies ceiling", f, 3, |x| x.output.ceiling));
    sheet.row(margin("output margin", f, 1, |x| x.output.margin() * 1e3));
    sheet.row(row("gate driver loads floor", f, 3, |x| x.driver_floor));
    sheet.row(margin("gate level above the loads floor", f, 1, |x| {
        x.driver_floor_margin * 1e3
    }));
    sheet.row(margin("VDD above the highest gate", f, 1, |x| {
        x.driver_ceiling_margin * 1e3
    }));
}

fn pole_rows(sheet: &mut Sheet, f: &[Figures]) {
    sheet.heading("poles");
    sheet.row(row("output pole (MHz)", f, 1, |x| x.output_pole * 1e-6));
    sheet.row(row("shunt-gate pole with CF, unit cell (MHz)", f, 1, |x| {
        x.gate_pole_unit * 1e-6
    }));
    sheet.row(row("shunt-gate pole with CF, CSF_A (MHz)", f, 1, |x| {
        x.gate_pole_doubled * 1e-6
    }));
    sheet.row(row("zero gm_sf/CF, unit cell (MHz)", f, 1, |x| {
        x.feed_zero_unit * 1e-6
    }));
}

fn supply_rows(sheet: &mut Sheet, f: &[Figures]) {
    sheet.heading("supply and offset");
    sheet.row(row("supply current, idle (uA)", f, 0, |x| {
        x.supply_idle * 1e6
    }));
    sheet.row(row("supply current, peak (uA)", f, 0, |x| {
        x.supply_peak * 1e6
    }));
    let names = [
        "offset, MPC and MNC of B and C (%)",
        "offset, half copies of CSF_A (%)",
        "offset, level of B against C (%)",
        "offset, Ib1 source and sink (%)",
    ];
    for (index, name) in names.iter().enumerate() {
        sheet.row(row(name, f, 2, |x| x.offset_terms[index]));
    }
    sheet.row(row("offset, all four in quadrature (%)", f, 2, |x| {
        x.offset
    }));
}

struct Limit {
    name: &'static str,
    unit: &'static str,
    bound: f64,
    worst: Worst,
    pick: fn(&Figures) -> f64,
}

const LIMITS: [Limit; 3] = [
    Limit {
        name: "full scale",
        unit: "mV",
        bound: 150.0,
        worst: Worst::Least,
        pick: |x| x.full_scale * 1e3,
    },
    Limit {
        name: "supply current",
        unit: "mA",
        bound: 1.2,
        worst: Worst::Greatest,
        pick: |x| x.supply_peak * 1e3,
    },
    Limit {
        name: "offset",
        unit: "% of full scale",
        bound: 10.0,
        worst: Worst::Greatest,
        pick: |x| x.offset,
    },
];

/// A value that is not a number never meets its row
fn meets(limit: &Limit, value: f64) -> bool {
    match limit.worst {
        Worst::Least => value >= limit.bound,
        Worst::Greatest => value <= limit.bound,
    }
}

fn specification_rows(sheet: &mut Sheet, f: &[Figures]) {
    sheet.heading("specification rows, worst corner");
    for limit in &LIMITS {
        let values: Vec<(&str, f64)> = CORNERS
            .iter()
            .zip(f)
            .map(|(c, x)| (*c, (limit.pick)(x)))
            .collect();
        let Some((corner, value)) = worst_corner(&values, limit.worst) else {
            continue;
        };
        let relation = match limit.worst {
            Worst::Least => "min",
            Worst::Greatest => "max",
        };
        let verdict = if meets(limit, value) {
            "meets"
        } else {
            "misses"
        };
        let _ = writeln!(
            sheet.text,
            "{:<16}{corner:<9}{value:>9.2} {:<16}{relation} {} {verdict}",
            limit.name, limit.unit, limit.bound
        );
    }
}

const NOTES: &str = "
notes
The triode fit uses the tri records at VSB = core - body with 0.1 V of triode margin, and every
triode current on the surface uses that one fit. G = beta*Vov/(1 + theta*Vov) and K takes the
product slope beta/(1 + theta*Vov)^2 at Vov = the overdrive. gx = gm1/(gm1 + gds1), times the
N-bias shifter's gain where [sizing.shifter] describes one: gm/(gm + gds + gds_top) of its pfet
follower over 1 + R*(gds_fixed + gds_sink) of its gate node, at the drop that puts the node at
the core level. Follower: the node admittance is (gm1 + gds1)*(1 + (gsh*H - gds1)/YD) + s*c_node
with gsh = gmP + gmN*gm_fp/gm_fn. CF and the gate of SF (body on its source) lie from D to GP, so GP
follows D as H = (gm_sf + s*CF)/(gm_sf + gds_sf + s*(CF + c_gate)), c_gate the Cgg of MP and its
copies, and D sees YD = gds1 + gds_source + s*c_drain + s*CF*(1 - H). The loop gain is taken at the
gates of SF and CF, as the loop bench breaks it, with S5 loaded by G:
T = gsh*H*(gm1 + gds1)/(YD*(gm1 + gds1 + G + s*c_node) - gds1*(gm1 + gds1)). CF is its W*L times
its accumulation capacitance per area. The bypass of the floating pair by CGE, junction capacitance
at GP and the impedance of the shifter at M1's gate are not in it.
Shunts split a load current as Ip - In = I with sqrt(Ip*In) = iq. Offset terms are 3 sigma against
the full-scale difference current; the Ib1 term of CSF_A and the shared bias references are
common mode and drop out.
";

pub fn render(block: &Path, table: &str, figures: &[Figures]) -> String {
    let mut sheet = Sheet {
        text: format!(
            "# generated by inset-bridge size {}\n# device table {table}\n",
            block.display()
        ),
        negative: false,
    };
    let _ = write!(sheet.text, "\n{:<LABEL_WIDTH$}", "figure");
    for corner in CORNERS {
        let _ = write!(sheet.text, "{corner:>COLUMN_WIDTH$}");
    }
    sheet.text.push('\n');
    gain_rows(&mut sheet, figures);
    follower_rows(&mut sheet, figures);
    triode_rows(&mut sheet, figures);
    current_rows(&mut sheet, figures);
    window_rows(&mut sheet, figures);
    pole_rows(&mut sheet, figures);
    supply_rows(&mut sheet, figures);
    if sheet.negative {
        sheet.text.push_str("\n* negative margin\n");
    }
    specification_rows(&mut sheet, figures);
    if let Some(first) = figures.first() {
        sheet.heading("mismatch constants");
        for (device, source) in &first.mismatch_sources {
            let _ = writeln!(sheet.text, "{device} from {source}");
        }
    }
    sheet.text.push_str(NOTES);
    sheet.text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn least_is_found_in_either_order() {
        let values = [("tt", 180.0), ("ff_hot", 140.0), ("ss_cold", 260.0)];
        assert_eq!(worst_corner(&values, Worst::Least), Some(("ff_hot", 140.0)));
        let reversed = [("ss_cold", 260.0), ("ff_hot", 140.0), ("tt", 180.0)];
        assert_eq!(
            worst_corner(&reversed, Worst::Least),
            Some(("ff_hot", 140.0))
        );
    }

    #[test]
    fn greatest_is_found_in_either_order() {
        let values = [("tt", 0.9), ("sf_cold", 1.1)];
        assert_eq!(
            worst_corner(&values, Worst::Greatest),
            Some(("sf_cold", 1.1))
        );
        let reversed = [("sf_cold", 1.1), ("tt", 0.9)];
        assert_eq!(
            worst_corner(&reversed, Worst::Greatest),
            Some(("sf_cold", 1.1))
        );
    }

    #[test]
    fn negative_margin_is_the_least() {
        let values = [("tt", 12.0), ("ss_cold", -84.0), ("sf_cold", -60.0)];
        assert_eq!(
            worst_corner(&values, Worst::Least),
            Some(("ss_cold", -84.0))
        );
    }

    #[test]
    fn not_a_number_is_never_hidden() {
        let values = [("tt", 1.0), ("ss_cold", f64::NAN), ("ff_hot", 2.0)];
        let (corner, value) = worst_corner(&values, Worst::Greatest).unwrap();
        assert!(corner == "ss_cold" && value.is_nan());
        let (corner, _) = worst_corner(&values, Worst::Least).unwrap();
        assert_eq!(corner, "ss_cold");
    }

    #[test]
    fn negative_margin_is_marked() {
        let mut sheet = Sheet {
            text: String::new(),
            negative: false,
        };
        sheet.row(Row {
            label: "margin".to_string(),
            values: vec![0.0, 12.5],
            decimals: 1,
            margin: true,
        });
        assert!(!sheet.negative && !sheet.text.contains('*'));
        sheet.row(Row {
            label: "margin".to_string(),
            values: vec![0.0, -0.1],
            decimals: 1,
            margin: true,
        });
        assert!(sheet.negative && sheet.text.contains("-0.1*"));
    }

    #[test]
    fn values_just_past_each_row_miss() {
        let [full_scale, supply, offset] = &LIMITS;
        assert!(meets(full_scale, 150.01) && !meets(full_scale, 149.99));
        assert!(meets(supply, 1.1999) && !meets(supply, 1.2001));
        assert!(meets(offset, 9.99) && !meets(offset, 10.01));
        assert!(!meets(full_scale, f64::NAN) && !meets(offset, f64::NAN));
    }

    #[test]
    fn empty_list_has_no_worst() {
        assert_eq!(worst_corner(&[], Worst::Least), None);
    }
}
