// Isolated p-well: deep n-well under a p-tap guard ring, closed by a tapped n-well ring

use crate::cell::Cell;
use crate::device::{self, TapKind};
use crate::geometry::Rect;
use crate::tech::{self, Layer};
use crate::tiler;

/// Distances outward from the p-tap ring's outer edge
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Offsets {
    /// inner edge of the n-well ring
    hole: i64,
    /// inner edge of the n-tap
    tap: i64,
    /// edge of the deep n-well
    deep: i64,
    /// outer edge of the n-well ring
    outer: i64,
}

fn offsets() -> Offsets {
    let hole = tech::NWELL_SPACE_PTAP.value;
    let tap = (hole + tech::NWELL_ENCLOSE_NTAP.value)
        .max(tech::DIFFTAP_SPACE.value)
        .max(tech::IMPLANT_ENCLOSE_DIFF.value + tech::IMPLANT_SPACE_OPPOSITE.value);
    let deep = hole + tech::DNWELL_ENCLOSE_NWELL_HOLE.value;
    let outer = (deep + tech::NWELL_ENCLOSE_DNWELL.value)
        .max(tap + device::TAP_WIDTH + tech::NWELL_ENCLOSE_NTAP.value)
        .max(hole + tech::NWELL_WIDTH.value);
    Offsets {
        hole,
        tap,
        deep,
        outer,
    }
}

/// Isolates the p-well inside a closed p-tap ring whose tap ends at `ptap_outer`: deep n-well
/// under all of it and an n-tap ring in an n-well annulus over the deep n-well's edge, pinned
/// as `well_net` on its left side. Returns the n-well ring's outer edge.
pub fn isolate(cell: &mut Cell, ptap_outer: Rect, well_net: &str) -> Rect {
    assert!(ptap_outer.on_grid(), "p-tap ring {ptap_outer:?} off grid");
    let at = offsets();
    let deep = ptap_outer.grow(at.deep);
    assert!(
        deep.width() >= tech::DNWELL_WIDTH.value && deep.height() >= tech::DNWELL_WIDTH.value,
        "deep n-well {deep:?} is narrower than {} ({} nm)",
        tech::DNWELL_WIDTH.name,
        tech::DNWELL_WIDTH.value
    );

    // n-tap ring, pinned on its left side
    tiler::tap_ring(cell, ptap_outer.grow(at.tap), TapKind::Well, well_net);

    // n-well annulus and the deep n-well under it
    let hole = ptap_outer.grow(at.hole);
    for side in hole.frame(at.outer - at.hole) {
        cell.add(Layer::Nwell, side);
    }
    cell.add(Layer::Dnwell, deep);

    ptap_outer.grow(at.outer)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::Mosfet;

    const RING_CLEARANCE: i64 = 300;
    const BAR: i64 = 280;

    /// Four nfet_01v8_lvt fingers (S D S D S) with sources, drains and gates strapped, in a p-tap ring
    fn sample() -> (Cell, Rect, Rect) {
        let mos = Mosfet::new("sky130", "nfet_01v8_lvt", 1000, 500, 4).unwrap();
        let mut cell = Cell::new("deepwell_sample");
        let stack = device::draw_stack(&mut cell, &mos, 0, &[true; 4]);
        cell.add(
            mos.kind.implant(),
            stack.diff.grow(tech::IMPLANT_ENCLOSE_DIFF.value),
        );
        cell.add(Layer::Lvtn, stack.diff.grow(tech::LVTN_ENCLOSE_GATE.value));

        // sources to a bar below the row, drains to a bar above the gates
        let contacts: Vec<Rect> = cell
            .on(Layer::Licon)
            .filter(|r| stack.diff.contains(r))
            .copied()
            .collect();
        for contact in &contacts {
            cell.add(Layer::Mcon, *contact);
        }
        let contact_bottom = contacts.iter().map(|r| r.bottom).min().unwrap();
        let contact_top = contacts.iter().map(|r| r.top).max().unwrap();
        let enclose = tech::MET1_ENCLOSE_MCON_ONE.value;
        let gate_top = cell.on(Layer::Npc).map(|r| r.top).max().unwrap();
        let source_bar_top = -tech::MET1_SPACE.value;
        let drain_bar_bottom = gate_top + tech::MET1_SPACE.value;
        let strip = |x: i64, bottom: i64, top: i64| {
            Rect::new(x - device::STRIP / 2, bottom, x + device::STRIP / 2, top)
        };
        let first = stack.regions[0];
        let last = stack.regions[stack.regions.len() - 1];
        let source_bar = Rect::new(
            first - device::STRIP / 2,
            source_bar_top - BAR,
            last + device::STRIP / 2,
            source_bar_top,
        );
        let drain_bar = Rect::new(
            stack.regions[1] - device::STRIP / 2,
            drain_bar_bottom,
            stack.regions[stack.regions.len() - 2] + device::STRIP / 2,
            drain_bar_bottom + BAR,
        );
        for (k, &x) in stack.regions.iter().enumerate() {
            let metal = if k % 2 == 0 {
                strip(x, source_bar.bottom, contact_top + enclose)
            } else {
                strip(x, contact_bottom - enclose, drain_bar.top)
            };
            cell.add(Layer::Met1, metal);
        }
        cell.add(Layer::Met1, source_bar);
        cell.add(Layer::Met1, drain_bar);

        // gates joined in local interconnect over their contacts
        let gate_li = Rect::bound(stack.gate_li.iter()).unwrap();
        cell.add(Layer::Li, gate_li);

        cell.add_pin("S", Layer::Met1, source_bar);
        cell.add_pin("D", Layer::Met1, drain_bar);
        cell.add_pin("G", Layer::Li, gate_li);
        let inside = cell.bbox().unwrap().grow(RING_CLEARANCE);
        let ring = tiler::guard_ring(&mut cell, inside, TapKind::Substrate, "B");
        let outer = isolate(&mut cell, ring.outer, "W");
        cell.ports = ["D", "G", "S", "B", "W"].map(String::from).to_vec();
        (cell, ring.outer, outer)
    }

    /// Whether the union of `rects` covers every point of the outline of `loop_box`
    fn covers(rects: &[Rect], loop_box: Rect) -> bool {
        let (l, b, r, t) = (loop_box.left, loop_box.bottom, loop_box.right, loop_box.top);
        let horizontal = |y: i64| {
            covered_span(
                rects
                    .iter()
                    .filter(|s| s.bottom <= y && y <= s.top)
                    .map(|s| (s.left, s.right)),
                l,
                r,
            )
        };
        let vertical = |x: i64| {
            covered_span(
                rects
                    .iter()
                    .filter(|s| s.left <= x && x <= s.right)
                    .map(|s| (s.bottom, s.top)),
                b,
                t,
            )
        };
        horizontal(b) && horizontal(t) && vertical(l) && vertical(r)
    }

    fn covered_span(spans: impl Iterator<Item = (i64, i64)>, low: i64, high: i64) -> bool {
        let mut spans: Vec<(i64, i64)> = spans.collect();
        spans.sort();
        let mut reached = low;
        for (start, end) in spans {
            if start > reached {
                break;
            }
            reached = reached.max(end);
        }
        reached >= high
    }

    #[test]
    fn open_ring_not_covered() {
        let inner = Rect::new(0, 0, 1000, 1000);
        let closed = inner.frame(100).to_vec();
        assert!(covers(&closed, inner.grow(50)));

        let mut without_left = closed.clone();
        without_left.remove(2);
        assert!(!covers(&without_left, inner.grow(50)));

        // a 5 nm slit through the bottom side
        let mut slit = closed.clone();
        slit[0] = Rect::new(-100, -100, 495, 0);
        slit.push(Rect::new(500, -100, 1100, 0));
        assert!(!covers(&slit, inner.grow(50)));
        assert!(!covers(&closed, inner.grow(105)));
    }

    fn gap(a: &Rect, b: &Rect) -> f64 {
        let dx = (b.left - a.right).max(a.left - b.right).max(0);
        let dy = (b.bottom - a.top).max(a.bottom - b.top).max(0);
        ((dx * dx + dy * dy) as f64).sqrt()
    }

    fn shapes(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.on(layer).copied().collect()
    }

    #[test]
    fn sample_on_grid_and_pinned() {
        let (cell, _, outer) = sample();
        for shape in &cell.shapes {
            assert!(shape.rect.on_grid(), "{shape:?} off grid");
        }
        assert_eq!(cell.bbox(), Some(outer));
        for pin in &cell.pins {
            assert!(
                cell.on(pin.layer).any(|r| r.contains(&pin.rect)),
                "pin {} off its {:?}",
                pin.net,
                pin.layer
            );
        }
        let well_pin = cell.pins.iter().find(|p| p.net == "W").unwrap();
        assert_eq!(well_pin.layer, Layer::Met1);
        assert!(well_pin.rect.left < cell.pins.iter().find(|p| p.net == "B").unwrap().rect.left);
    }

    #[test]
    fn rings_closed_across_their_width() {
        let (cell, ptap_outer, outer) = sample();
        let at = offsets();
        let nwell = shapes(&cell, Layer::Nwell);
        let tap = shapes(&cell, Layer::Tap);
        let metal = shapes(&cell, Layer::Met1);
        let li = shapes(&cell, Layer::Li);
        for offset in (at.hole..=at.outer).step_by(5) {
            assert!(
                covers(&nwell, ptap_outer.grow(offset)),
                "n-well open at {offset}"
            );
        }
        for offset in (at.tap..=at.tap + device::TAP_WIDTH).step_by(5) {
            let ring = ptap_outer.grow(offset);
            assert!(covers(&tap, ring), "n-tap open at {offset}");
            assert!(covers(&metal, ring), "metal 1 open at {offset}");
            assert!(covers(&li, ring), "li open at {offset}");
        }
        assert_eq!(outer, ptap_outer.grow(at.outer));
        // the hole is free of n-well, so the p-well inside is isolated rather than shorted
        let hole = ptap_outer.grow(at.hole);
        for well in &nwell {
            assert!(!well.overlaps(&hole), "n-well {well:?} inside the hole");
        }
    }

    #[test]
    fn rule_distances_around_the_p_tap() {
        let (cell, ptap_outer, outer) = sample();
        let at = offsets();
        let inner = |r: &Rect| ptap_outer.contains(r);
        let ptap: Vec<Rect> = cell.on(Layer::Tap).filter(|r| inner(r)).copied().collect();
        let ntap: Vec<Rect> = cell.on(Layer::Tap).filter(|r| !inner(r)).copied().collect();
        let psdm = shapes(&cell, Layer::Psdm);
        let nsdm: Vec<Rect> = cell
            .on(Layer::Nsdm)
            .filter(|r| !ptap_outer.contains(r))
            .copied()
            .collect();
        assert_eq!((ptap.len(), ntap.len()), (4, 4));
        for p in &ptap {
            for well in shapes(&cell, Layer::Nwell) {
                assert!(gap(p, &well) >= tech::NWELL_SPACE_PTAP.value as f64);
            }
            for n in &ntap {
                assert!(gap(p, n) >= tech::DIFFTAP_SPACE.value as f64);
            }
            for implant in &nsdm {
                assert!(gap(p, implant) >= tech::IMPLANT_SPACE_OPPOSITE.value as f64);
            }
        }
        for n in &ntap {
            for implant in &psdm {
                assert!(gap(n, implant) >= tech::IMPLANT_SPACE_OPPOSITE.value as f64);
            }
        }

        let deep = shapes(&cell, Layer::Dnwell);
        assert_eq!(deep, vec![ptap_outer.grow(at.deep)]);
        let deep = deep[0];
        assert!(deep.width().min(deep.height()) >= tech::DNWELL_WIDTH.value);
        assert!(deep.contains(&psdm.iter().fold(ptap_outer, |a, r| a.union(r))));
        assert!(outer.contains(&deep.grow(tech::NWELL_ENCLOSE_DNWELL.value)));
        let hole = ptap_outer.grow(at.hole);
        assert!(deep.contains(&hole.grow(tech::DNWELL_ENCLOSE_NWELL_HOLE.value)));
        let tap_ring = ptap_outer.grow(at.tap + device::TAP_WIDTH);
        assert!(outer.contains(&tap_ring.grow(tech::NWELL_ENCLOSE_NTAP.value)));
        assert!(
            ptap_outer
                .grow(at.tap)
                .grow(-tech::NWELL_ENCLOSE_NTAP.value)
                .contains(&hole)
        );
    }

    #[test]
    fn offsets_from_the_kit_rules() {
        assert_eq!(
            offsets(),
            Offsets {
                hole: 130,
                tap: 310,
                deep: 1160,
                outer: 1560,
            }
        );
    }

    fn ring_of_width(width: i64) -> Rect {
        let mut cell = Cell::new("t");
        let ptap_outer = Rect::new(0, 0, width, width);
        isolate(&mut cell, ptap_outer, "W")
    }

    #[test]
    fn smallest_ring_for_the_deep_nwell_width() {
        let smallest = tech::DNWELL_WIDTH.value - 2 * offsets().deep;
        assert_eq!(smallest, 680);
        assert_eq!(ring_of_width(smallest), Rect::new(-1560, -1560, 2240, 2240));
    }

    #[test]
    #[should_panic(expected = "dnwell.2")]
    fn ring_just_below_deep_nwell_width_refused() {
        ring_of_width(675);
    }

    #[test]
    #[should_panic(expected = "off grid")]
    fn off_grid_ring_refused() {
        let mut cell = Cell::new("t");
        isolate(&mut cell, Rect::new(0, 0, 2002, 2000), "W");
    }
}
