// SPICE subcircuits with one instance per unit device

use std::collections::BTreeSet;

use crate::block::{Block, Circuit, Device, Model, scaled_name};
use crate::cell::Cell;
use crate::geometry::to_um;

pub fn subcircuit(cell: &Cell) -> String {
    let mut text = String::new();
    text.push_str(&format!(
        "* {} written by inset-bridge from its description\n",
        cell.name
    ));
    text.push_str(&format!(".subckt {} {}\n", cell.name, cell.ports.join(" ")));
    for instance in &cell.instances {
        text.push_str(&format!(
            "X{} {} {} {} {} {} w={} l={} nf={}\n",
            instance.name,
            instance.drain,
            instance.gate,
            instance.source,
            instance.body,
            instance.kind.model(),
            to_um(instance.width),
            to_um(instance.length),
            instance.fingers
        ));
    }
    for resistor in &cell.resistors {
        text.push_str(&format!(
            "X{} {} {} {} {} l={}\n",
            resistor.name,
            resistor.ends[0],
            resistor.ends[1],
            resistor.body,
            resistor.kind.model(),
            to_um(resistor.length)
        ));
    }
    text.push_str(&format!(".ends {}\n", cell.name));
    text
}

/// The whole block, every subcircuit written before its first use
pub fn block(block: &Block, source: &str) -> String {
    let mut text = format!("* {} written by inset-bridge from {source}\n", block.name());
    let mut written = BTreeSet::new();
    for cell in &block.cells {
        write_circuit(block, cell, 1, &mut written, &mut text);
    }
    write_circuit(block, &block.top, 1, &mut written, &mut text);
    text
}

fn write_circuit(
    block: &Block,
    circuit: &Circuit,
    factor: u32,
    written: &mut BTreeSet<(String, u32)>,
    text: &mut String,
) {
    if written.contains(&(circuit.name.clone(), factor)) {
        return;
    }
    for instance in &circuit.instances {
        let child = block
            .cell(&instance.cell)
            .expect("instances name described cells");
        write_circuit(block, child, factor * instance.scale, written, text);
    }
    written.insert((circuit.name.clone(), factor));

    let name = scaled_name(&circuit.name, factor);
    text.push_str(&format!("\n.subckt {name} {}\n", circuit.ports.join(" ")));
    for device in &circuit.devices {
        write_device(device, factor, text);
    }
    for instance in &circuit.instances {
        text.push_str(&format!(
            "X{} {} {}\n",
            instance.name,
            instance.nets.join(" "),
            scaled_name(&instance.cell, factor * instance.scale)
        ));
    }
    text.push_str(&format!(".ends {name}\n"));
}

/// One line per unit, each branch chained from the first end to the second
fn write_device(device: &Device, factor: u32, text: &mut String) {
    let branches = u64::from(device.units) * u64::from(factor);
    let series = device.series;
    let (first, last) = device.ends();
    let mut unit = 0u64;
    for branch in 0..branches {
        for position in 0..series {
            let from = if position == 0 {
                first.to_string()
            } else {
                device.inner_net(branch, position)
            };
            let to = if position + 1 == series {
                last.to_string()
            } else {
                device.inner_net(branch, position + 1)
            };
            let line = match device.model {
                Model::Mos(_) => {
                    let width = device.width.as_ref().unwrap();
                    format!(
                        "X{}_{unit} {from} {} {to} {} {} w={} l={} nf={} {}\n",
                        device.name,
                        device.gate().unwrap(),
                        device.body(),
                        device.model.model(),
                        width.text,
                        device.length.text,
                        device.fingers,
                        diffusion(width.nanometres, device.fingers)
                    )
                }
                Model::Resistor(_) => format!(
                    "X{}_{unit} {from} {to} {} {} l={}\n",
                    device.name,
                    device.body(),
                    device.model.model(),
                    device.length.text
                ),
            };
            text.push_str(&line);
            unit += 1;
        }
    }
}

/// Drain and source diffusion of a unit, as the kit's schematic symbols give it
///
/// Every finger's diffusion is 0.29 um long. The drain takes the inner strips of an even finger
/// count, so with nf = 2 it has one strip and the source two.
pub fn diffusion(width_nm: i64, fingers: u32) -> String {
    const STRIP_NM: i64 = 290;
    let fingers = i64::from(fingers);
    let drains = (fingers + 1) / 2;
    let sources = (fingers + 2) / 2;
    let finger_nm = width_nm as f64 / fingers as f64;
    let area = |strips: i64| strips as f64 * finger_nm * STRIP_NM as f64 * 1e-6;
    let perimeter = |strips: i64| 2.0 * strips as f64 * (finger_nm + STRIP_NM as f64) * 1e-3;
    format!(
        "ad={} as={} pd={} ps={}",
        number(area(drains)),
        number(area(sources)),
        number(perimeter(drains)),
        number(perimeter(sources))
    )
}

/// Four decimals, trailing zeros dropped
fn number(value: f64) -> String {
    let text = format!("{value:.4}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}

#[cfg(test)]
mod tests {
    use super::diffusion;

    // by hand: W = 4 um over 2 fingers, 2 um a finger; drain one strip, source two
    // ad = 2 * 0.29 = 0.58, as = 1.16, pd = 2 * (2 + 0.29) = 4.58, ps = 9.16
    #[test]
    fn two_fingers_by_hand() {
        assert_eq!(diffusion(4000, 2), "ad=0.58 as=1.16 pd=4.58 ps=9.16");
    }

    // one finger: one strip each side, ad = as = 0.42 * 0.29
    #[test]
    fn one_finger_by_hand() {
        assert_eq!(diffusion(420, 1), "ad=0.1218 as=0.1218 pd=1.42 ps=1.42");
    }

    // odd count: three fingers have two drain and two source strips
    #[test]
    fn three_fingers_by_hand() {
        assert_eq!(diffusion(3000, 3), "ad=0.58 as=0.58 pd=5.16 ps=5.16");
    }
}
