// Device rows with their end dummies, the routing tracks above and below them, and guard rings

use crate::cell::Cell;
use crate::device::{self, Mosfet, Stack, TapKind};
use crate::geometry::Rect;
use crate::tech::{self, Layer};

/// One diffusion strip: a net for every gate and for every region between and beside them
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Island {
    pub gates: Vec<String>,
    pub regions: Vec<String>,
}

/// A row of islands of one device, with `dummies` fingers at each end tied to `rail`
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct RowPlan {
    pub mos: Mosfet,
    pub islands: Vec<Island>,
    pub dummies: usize,
    pub rail: String,
}

impl RowPlan {
    /// The end dummies join the first and last island, every region of theirs on the net of the
    /// region they share, so the end units see the same diffusion and poly as the inner ones
    pub fn with_dummies(&self) -> Vec<Island> {
        let mut islands = self.islands.clone();
        let count = self.dummies;
        if let Some(first) = islands.first_mut() {
            let shared = first.regions[0].clone();
            let mut gates = vec![self.rail.clone(); count];
            gates.append(&mut first.gates);
            let mut regions = vec![shared; count];
            regions.append(&mut first.regions);
            *first = Island { gates, regions };
        }
        if let Some(last) = islands.last_mut() {
            let shared = last.regions.last().expect("an island has regions").clone();
            last.gates
                .extend(std::iter::repeat_n(self.rail.clone(), count));
            last.regions.extend(std::iter::repeat_n(shared, count));
        }
        islands
    }

    /// Nets of the tracks below the row, in order of first appearance
    pub fn low_nets(&self) -> Vec<String> {
        distinct(self.islands.iter().flat_map(|i| i.regions.iter()))
    }

    /// Nets of the tracks above the row; the dummies' gates are tied in local interconnect instead
    pub fn high_nets(&self) -> Vec<String> {
        distinct(self.islands.iter().flat_map(|i| i.gates.iter()))
    }
}

/// Nets in order of first appearance
pub fn distinct<'a>(nets: impl Iterator<Item = &'a String>) -> Vec<String> {
    let mut result: Vec<String> = Vec::new();
    for net in nets {
        if !result.contains(net) {
            result.push(net.clone());
        }
    }
    result
}

// Track and ring dimensions
pub const TRACK_WIDTH: i64 = 280;
const TRACK_PITCH: i64 = 480;
const FIRST_LOW_TRACK: i64 = -480;
const FIRST_HIGH_TRACK: i64 = 760;
pub const RING_CLEARANCE: i64 = 300;
pub const SPINE_PITCH: i64 = 480;

/// What a drawn row offers the router
#[derive(Debug, Clone)]
pub struct Row {
    pub diff: Rect,
    /// x, metal 1 strip and net of every region
    pub regions: Vec<(i64, Rect, String)>,
    /// x, metal 1 stub and net of every gate that is routed
    pub gates: Vec<(i64, Rect, String)>,
    /// poly over diffusion of every gate that is routed, in the order of `gates`
    pub channels: Vec<Rect>,
    /// local interconnect over the dummy gates at the left and right end
    pub left_dummies: Option<Rect>,
    pub right_dummies: Option<Rect>,
    pub low: Vec<(String, i64)>,
    pub high: Vec<(String, i64)>,
}

fn stack_at(cell: &mut Cell, mos: &Mosfet, left: i64, bottom: i64, contacted: &[bool]) -> Stack {
    let mut scratch = Cell::new("stack");
    let stack = device::draw_stack(&mut scratch, mos, left, contacted);
    for shape in scratch.shapes {
        cell.add(shape.layer, shape.rect.translate(0, bottom));
    }
    stack.translate(0, bottom)
}

/// Width of the row's diffusion from the first dummy to the last
pub fn row_width(plan: &RowPlan) -> i64 {
    let islands = plan.with_dummies();
    let fingers: usize = islands.iter().map(|i| i.gates.len()).sum();
    let spaces = islands.len() as i64 - 1;
    islands.len() as i64 * device::REGION
        + fingers as i64 * plan.mos.pitch()
        + spaces * tech::DIFFTAP_SPACE.value
}

/// Draws the row with its diffusion from `left` and its bottom at `bottom`, and places its tracks
pub fn draw_row(cell: &mut Cell, left: i64, bottom: i64, plan: &RowPlan) -> Row {
    let mos = &plan.mos;
    let islands = plan.with_dummies();
    let mut x = left;
    let mut regions = Vec::new();
    let mut gates = Vec::new();
    let mut channels = Vec::new();
    let mut left_dummies = None;
    let mut right_dummies = None;
    let last_island = islands.len() - 1;
    let mut diffs = Vec::new();
    for (number, island) in islands.iter().enumerate() {
        let count = island.gates.len();
        let dummy = |k: usize| {
            (number == 0 && k < plan.dummies)
                || (number == last_island && k >= count - plan.dummies)
        };
        let contacted: Vec<bool> = (0..count).map(|k| !dummy(k)).collect();
        let stack = stack_at(cell, mos, x, bottom, &contacted);
        x = stack.diff.right + tech::DIFFTAP_SPACE.value;
        diffs.push(stack.diff);
        for (k, (&gx, net)) in stack.gates.iter().zip(&island.gates).enumerate() {
            if dummy(k) {
                continue;
            }
            let stub = stack.gate_metal[k];
            gates.push((gx, stub, net.clone()));
            channels.push(stack.channels[k]);
        }
        for ((&rx, strip), net) in stack
            .regions
            .iter()
            .zip(&stack.region_metal)
            .zip(&island.regions)
        {
            regions.push((rx, *strip, net.clone()));
        }
        if plan.dummies > 0 {
            if number == 0 {
                left_dummies = Rect::bound(&stack.gate_li[..plan.dummies]);
            }
            if number == last_island {
                right_dummies = Rect::bound(&stack.gate_li[count - plan.dummies..]);
            }
        }
    }

    let low_nets = plan.low_nets();
    let high_nets = plan.high_nets();
    let low = low_nets
        .iter()
        .enumerate()
        .map(|(k, net)| {
            (
                net.clone(),
                bottom + FIRST_LOW_TRACK - TRACK_PITCH * k as i64,
            )
        })
        .collect();
    let high = high_nets
        .iter()
        .enumerate()
        .map(|(k, net)| {
            let y = bottom + mos.width + FIRST_HIGH_TRACK + TRACK_PITCH * k as i64;
            (net.clone(), y)
        })
        .collect();
    Row {
        diff: Rect::bound(&diffs).expect("a row has islands"),
        regions,
        gates,
        channels,
        left_dummies,
        right_dummies,
        low,
        high,
    }
}

/// Bottom of every row, listed from the bottom up. Consecutive rows of one device share one row
/// pitch, so that rows with fewer tracks keep the gates' rows evenly spaced; the pitch puts the
/// lowest track of the run's row with the most low tracks one track pitch above the highest track of
/// its row with the most high tracks. A run of another device starts with its lowest track one
/// track pitch above the highest track of the run below.
pub fn stack_rows(plans: &[RowPlan]) -> Vec<i64> {
    let mut bottoms = Vec::with_capacity(plans.len());
    let mut top_track: Option<i64> = None;
    for run in plans.chunk_by(|a, b| a.mos == b.mos) {
        let (lowest, highest) = track_reach(run);
        let pitch = highest + TRACK_PITCH - lowest;
        let first = match top_track {
            Some(top) => top + TRACK_PITCH - lowest,
            None => 0,
        };
        bottoms.extend((0..run.len() as i64).map(|k| first + k * pitch));
        top_track = Some(first + (run.len() as i64 - 1) * pitch + highest);
    }
    bottoms
}

/// Lowest low track and highest high track of a run of rows of one device, from a row's bottom
fn track_reach(run: &[RowPlan]) -> (i64, i64) {
    let most = |count: fn(&RowPlan) -> usize| run.iter().map(count).max().unwrap_or(1) as i64;
    let lowest = FIRST_LOW_TRACK - TRACK_PITCH * (most(|p| p.low_nets().len()) - 1);
    let highest =
        run[0].mos.width + FIRST_HIGH_TRACK + TRACK_PITCH * (most(|p| p.high_nets().len()) - 1);
    (lowest, highest)
}

/// Where the router drops from a strip to its track
#[derive(Debug, Clone)]
pub struct Routing {
    pub tracks: Vec<(String, i64)>,
    /// net, x and y of every via from metal 1 to a track
    pub drops: Vec<(String, i64, i64)>,
}

/// Metal 1 from every region and gate to its track, and a metal 1 spine left of the rows for every
/// net with more than one track, such as a diode's or one that several rows share
pub fn route(cell: &mut Cell, rows: &[Row], ring_net: &str) -> Routing {
    let via = tech::VIA1_SIZE.value;
    let via_end = via / 2 + tech::MET1_ENCLOSE_VIA1_ONE.value;
    let mut drops: Vec<(String, i64, i64)> = Vec::new();
    let mut tracks: Vec<(String, i64)> = Vec::new();
    for row in rows {
        let low_y = |net: &String| row.low.iter().find(|(n, _)| n == net).unwrap().1;
        let high_y = |net: &String| row.high.iter().find(|(n, _)| n == net).unwrap().1;
        for (x, strip, net) in &row.regions {
            let y = low_y(net);
            cell.add(
                Layer::Met1,
                Rect::new(strip.left, y - via_end, strip.right, strip.top),
            );
            drops.push((net.clone(), *x, y));
        }
        for (x, stub, net) in &row.gates {
            let y = high_y(net);
            cell.add(
                Layer::Met1,
                Rect::new(stub.left, stub.bottom, stub.right, y + via_end),
            );
            drops.push((net.clone(), *x, y));
        }
        tracks.extend(row.low.iter().cloned());
        tracks.extend(row.high.iter().cloned());
    }

    let rows_left = cell.bbox().expect("rows drawn").left;
    let joined: Vec<String> = distinct(tracks.iter().map(|(n, _)| n))
        .into_iter()
        .filter(|net| net != ring_net && tracks.iter().filter(|(n, _)| n == net).count() > 1)
        .collect();
    for (k, net) in joined.iter().enumerate() {
        let x = rows_left - tech::MET1_SPACE.value - device::STRIP / 2 - SPINE_PITCH * k as i64;
        let ys: Vec<i64> = tracks
            .iter()
            .filter(|(n, _)| n == net)
            .map(|(_, y)| *y)
            .collect();
        spine(cell, x, &ys);
        for y in ys {
            drops.push((net.clone(), x, y));
        }
    }
    for (_, x, y) in &drops {
        cell.add(Layer::Via1, Rect::centred(*x, *y, via, via));
    }
    Routing { tracks, drops }
}

/// Metal 1 spine at `x` from the lowest to the highest of `ys`, each end enclosing a via 1
pub fn spine(cell: &mut Cell, x: i64, ys: &[i64]) {
    let via_end = tech::VIA1_SIZE.value / 2 + tech::MET1_ENCLOSE_VIA1_ONE.value;
    let (low, high) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
    cell.add(
        Layer::Met1,
        Rect::new(
            x - device::STRIP / 2,
            low - via_end,
            x + device::STRIP / 2,
            high + via_end,
        ),
    );
}

/// Where a ring was drawn
#[derive(Debug, Clone, Copy)]
pub struct Ring {
    /// inner edge of the tap
    pub inner: Rect,
    pub outer: Rect,
    pub left_side: Rect,
}

/// The four tap sides of a closed ring around `inner`, pinned as `net` on the left side; the
/// caller draws the well that a well tap needs. Returns the left side.
pub fn tap_ring(cell: &mut Cell, inner: Rect, kind: TapKind, net: &str) -> Rect {
    let [bottom, top, left, right] = inner.frame(device::TAP_WIDTH);
    for side in [bottom, top, left, right] {
        device::draw_tap(cell, kind, side);
    }
    cell.add_pin(net, Layer::Met1, left);
    left
}

/// A closed tap ring around `inner`, with an n-well over all of it for a well tap, pinned on its left side
pub fn guard_ring(cell: &mut Cell, inner: Rect, kind: TapKind, net: &str) -> Ring {
    let left_side = tap_ring(cell, inner, kind, net);
    let outer = inner.grow(device::TAP_WIDTH);
    if kind == TapKind::Well {
        cell.add(Layer::Nwell, outer.grow(tech::NWELL_ENCLOSE_NTAP.value));
    }
    Ring {
        inner,
        outer,
        left_side,
    }
}

/// The dummies' gates joined to the ring in local interconnect, level with the gate contacts and
/// clear of the regions' local interconnect below
pub fn tie_dummies(cell: &mut Cell, rows: &[Row], ring: &Ring) {
    let middle = device::TAP_WIDTH / 2;
    for row in rows {
        if let Some(gates) = row.left_dummies {
            cell.add(
                Layer::Li,
                Rect::new(
                    ring.inner.left - middle,
                    gates.bottom,
                    gates.right,
                    gates.top,
                ),
            );
        }
        if let Some(gates) = row.right_dummies {
            cell.add(
                Layer::Li,
                Rect::new(
                    gates.left,
                    gates.bottom,
                    ring.inner.right + middle,
                    gates.top,
                ),
            );
        }
    }
}

/// Every track runs out in metal 2 to the cell's left edge, where the first track of each net has
/// its pin; the ring's own tracks meet the ring's left side with a via instead
pub fn pin_tracks(cell: &mut Cell, routing: &Routing, ring: &Ring, ring_net: &str) {
    let via = tech::VIA1_SIZE.value;
    let edge = cell.bbox().expect("cell drawn").left;
    let track_end = via / 2 + tech::MET2_ENCLOSE_VIA1_ONE.value;
    for (net, y) in &routing.tracks {
        let right = routing
            .drops
            .iter()
            .filter(|(n, _, at)| n == net && at == y)
            .map(|(_, x, _)| *x)
            .max()
            .expect("every track has a drop");
        let track = Rect::new(
            edge,
            y - TRACK_WIDTH / 2,
            right + track_end,
            y + TRACK_WIDTH - TRACK_WIDTH / 2,
        );
        cell.add(Layer::Met2, track);
        if net == ring_net {
            cell.add(
                Layer::Via1,
                Rect::centred(ring.left_side.centre().x, *y, via, via),
            );
        } else if !cell.pins.iter().any(|p| &p.net == net) {
            let pin = Rect::new(
                edge,
                track.bottom,
                track.right.min(edge + 4 * TRACK_WIDTH),
                track.top,
            );
            cell.add_pin(net, Layer::Met2, pin);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn island(gates: &[&str], regions: &[&str]) -> Island {
        Island {
            gates: gates.iter().map(|g| g.to_string()).collect(),
            regions: regions.iter().map(|r| r.to_string()).collect(),
        }
    }

    fn nfet(width: i64) -> Mosfet {
        Mosfet::new("sky130", "nfet_01v8", width, 500, 1).unwrap()
    }

    fn plan(mos: Mosfet, islands: Vec<Island>, dummies: usize, rail: &str) -> RowPlan {
        RowPlan {
            mos,
            islands,
            dummies,
            rail: rail.into(),
        }
    }

    #[test]
    fn end_dummies_share_the_end_regions() {
        let plan = plan(
            nfet(1000),
            vec![island(&["G5", "G6"], &["S5", "X", "S6"])],
            2,
            "BODY",
        );
        let islands = plan.with_dummies();
        assert_eq!(islands.len(), 1);
        assert_eq!(
            islands[0].gates,
            ["BODY", "BODY", "G5", "G6", "BODY", "BODY"]
        );
        assert_eq!(
            islands[0].regions,
            ["S5", "S5", "S5", "X", "S6", "S6", "S6"]
        );
        assert_eq!(plan.high_nets(), ["G5", "G6"]);
    }

    #[test]
    fn dummies_of_a_broken_row_join_its_outer_islands() {
        let plan = plan(
            nfet(1000),
            vec![
                island(&["GB"], &["SB", "DB"]),
                island(&["GA"], &["DA", "SA"]),
            ],
            1,
            "VNW",
        );
        let islands = plan.with_dummies();
        assert_eq!(islands[0].regions, ["SB", "SB", "DB"]);
        assert_eq!(islands[1].regions, ["DA", "SA", "SA"]);
    }

    #[test]
    fn rows_stack_one_track_pitch_apart() {
        let plan = plan(
            nfet(1000),
            vec![island(&["GA", "GB"], &["DA", "T", "DB"])],
            1,
            "VSS",
        );
        let bottoms = stack_rows(&[plan.clone(), plan]);
        // two gate tracks above the first row, three region tracks below the second
        let top = 1000 + FIRST_HIGH_TRACK + TRACK_PITCH;
        let lowest = FIRST_LOW_TRACK - 2 * TRACK_PITCH;
        assert_eq!(bottoms, [0, top + TRACK_PITCH - lowest]);
    }

    #[test]
    fn row_width_is_the_drawn_diffusion() {
        let mos = Mosfet::new("sky130", "pfet_01v8", 1000, 500, 2).unwrap();
        let plan = plan(
            mos,
            vec![
                island(&["GA", "GA"], &["S", "DA", "S"]),
                island(&["GB", "GB"], &["SB", "DB", "SB"]),
            ],
            2,
            "VNW",
        );
        let mut cell = Cell::new("row");
        let row = draw_row(&mut cell, 1000, 0, &plan);
        assert_eq!(row.diff.left, 1000);
        assert_eq!(row_width(&plan), row.diff.width());
        // two islands of four fingers each and one space between them
        let island_width = device::REGION + 4 * mos.pitch();
        assert_eq!(
            row.diff.width(),
            2 * island_width + tech::DIFFTAP_SPACE.value
        );
        assert_eq!(row.channels.len(), 4);
    }

    #[test]
    fn rows_with_fewer_tracks_keep_one_pitch() {
        let full = plan(
            nfet(1000),
            vec![island(&["GA", "GB"], &["DA", "T", "DB"])],
            1,
            "VSS",
        );
        let sparse = plan(
            nfet(1000),
            vec![island(&["GC", "GC"], &["DC", "T", "DC"])],
            1,
            "VSS",
        );
        let pitch =
            1000 + FIRST_HIGH_TRACK + TRACK_PITCH + TRACK_PITCH - FIRST_LOW_TRACK + 2 * TRACK_PITCH;
        for plans in [
            [full.clone(), sparse.clone(), full.clone()],
            [sparse.clone(), full.clone(), sparse.clone()],
        ] {
            assert_eq!(stack_rows(&plans), [0, pitch, 2 * pitch]);
        }
    }

    #[test]
    fn row_of_another_device_starts_one_track_pitch_above_the_run_below() {
        // the wide row has one high track and two low tracks, the narrow one one and three
        let wide = plan(
            nfet(3000),
            vec![island(&["G", "G"], &["S", "D", "S"])],
            1,
            "VSS",
        );
        let narrow = plan(
            nfet(1000),
            vec![island(&["K", "K"], &["D", "O", "P"])],
            1,
            "VSS",
        );
        let above_wide =
            3000 + FIRST_HIGH_TRACK + TRACK_PITCH - (FIRST_LOW_TRACK - 2 * TRACK_PITCH);
        assert_eq!(stack_rows(&[wide.clone(), narrow.clone()]), [0, above_wide]);
        let above_narrow = 1000 + FIRST_HIGH_TRACK + TRACK_PITCH - (FIRST_LOW_TRACK - TRACK_PITCH);
        assert_eq!(stack_rows(&[narrow, wide]), [0, above_narrow]);
    }

    #[test]
    fn each_run_of_one_device_keeps_its_own_pitch() {
        let unit = plan(
            nfet(2000),
            vec![island(&["G", "G"], &["S", "D", "S"])],
            1,
            "VSS",
        );
        let cascode = plan(
            nfet(1000),
            vec![island(&["K", "K"], &["D", "O", "D"])],
            1,
            "VSS",
        );
        let bottoms = stack_rows(&[unit.clone(), unit, cascode.clone(), cascode]);
        let unit_pitch = 2000 + FIRST_HIGH_TRACK + TRACK_PITCH - (FIRST_LOW_TRACK - TRACK_PITCH);
        let cascode_pitch = 1000 + FIRST_HIGH_TRACK + TRACK_PITCH - (FIRST_LOW_TRACK - TRACK_PITCH);
        assert_eq!(bottoms[1], unit_pitch);
        assert_eq!(bottoms[2], 2 * unit_pitch);
        assert_eq!(bottoms[3] - bottoms[2], cascode_pitch);
    }
}
