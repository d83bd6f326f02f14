// SPICE subcircuit with one instance per unit device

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
    text.push_str(&format!(".ends {}\n", cell.name));
    text
}
