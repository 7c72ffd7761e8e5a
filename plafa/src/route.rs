// ============================================================================
// route.rs  --  routing model on the cell's grid graph
// ============================================================================

use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::lp::{Model, Sense};
use crate::place::{Placement, Problem};
use crate::stack::Stack;
use std::collections::{BTreeMap, BTreeSet, VecDeque};

/// Layers of the grid's nodes.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum NodeLayer {
    Metal1,
    Metal2,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum EdgeKind {
    Metal1,
    Metal2,
    Via1,
}

/// A source or drain region, or a gate, that a net must reach.
#[derive(Debug, Clone)]
pub struct Terminal {
    pub net: String,
    pub x: i64,
    /// candidate rows of its contact; a gate has exactly one
    pub rows: Vec<usize>,
    pub gate: bool,
    pub pmos: bool,
    pub name: String,
}

#[derive(Debug, Clone)]
pub struct Grid {
    pub xs: Vec<i64>,
    pub rows: Vec<i64>,
    /// indices into xs that lie on a Metal2 track
    pub tracks: Vec<usize>,
    pub width: i64,
    pub height: i64,
    pub terminals: Vec<Terminal>,
    /// nodes held by a supply strap: (x index, row, net)
    pub fixed: Vec<(usize, usize, String)>,
    /// neighbouring gate columns too close for pads in one row
    pub narrow: Vec<(usize, usize)>,
    /// gate column centres, left to right
    pub columns: Vec<i64>,
}

/// The drawn extent of a node's metal for each use, as half sizes (x, y).
#[derive(Debug, Clone, Copy)]
pub struct Footprints {
    pub wire: (i64, i64),
    pub contact_pad: (i64, i64),
    pub via_pad_m1: (i64, i64),
    pub via_pad_m2: (i64, i64),
    pub m2_wire: (i64, i64),
    pub via: i64,
    /// Metal2 run that an access point keeps free along its track, from the via's centre
    pub access_run: i64,
}

impl Footprints {
    pub fn new(stack: &Stack, rules: &crate::rules::Rules) -> Result<Footprints> {
        let c1 = rules.nm("M1.c1")?;
        let v1c = rules.nm("V1.c")?;
        let v1c1 = rules.nm("V1.c1")?;
        let m2c = rules.nm("M2.c")?;
        let m2c1 = rules.nm("M2.c1")?;
        let half = |v: i64| (v + 1) / 2;
        Ok(Footprints {
            wire: (stack.m1_width / 2, stack.m1_width / 2),
            contact_pad: (stack.contact / 2 + c1, stack.m1_width / 2),
            via_pad_m1: (stack.via / 2 + v1c1, half(stack.via + 2 * v1c).max(stack.m1_width / 2)),
            via_pad_m2: (half(stack.via + 2 * m2c).max(stack.m2_width / 2), stack.via / 2 + m2c1),
            m2_wire: (stack.m2_width / 2, stack.m2_width / 2),
            via: stack.via,
            // OpenROAD takes a via access point only where a stub of three wire widths leaves it
            access_run: 3 * stack.m2_width,
        })
    }
}

pub fn rect_at(x: i64, y: i64, half: (i64, i64)) -> Rect {
    Rect::new(x - half.0, y - half.1, x + half.0, y + half.1)
}

/// A column whose PMOS takes its pad at the rail.
pub fn rail_column(problem: &Problem, stack: &Stack, column: &crate::place::Column) -> bool {
    column.pmos.is_some_and(|(d, _)| stack.rail_pad(&problem.devices[d]))
}

/// Diffusion and gate terminals of a placement.
pub fn terminals(problem: &Problem, stack: &Stack, placement: &Placement) -> Vec<Terminal> {
    let cols = &placement.columns;
    let mut out = Vec::new();
    for (k, c) in cols.iter().enumerate() {
        let gate = [c.nmos, c.pmos].into_iter().flatten().next().map(|(d, _)| problem.devices[d].gate.clone());
        if let Some(net) = gate {
            // the routing model picks the pad row within what the column pitches allow;
            // a rail-side pad joins the top row
            let rows = if rail_column(problem, stack, c) { vec![stack.rows.len() - 1] } else { stack.pad_rows.to_vec() };
            out.push(Terminal { net, x: c.x, rows, gate: true, pmos: false, name: format!("gate_k{}", k) });
        }
    }
    for s in 0..2 {
        let pmos = s == 1;
        let pick = |k: usize| placement.at(k, pmos);
        for k in 0..cols.len() {
            let Some((d, f)) = pick(k) else { continue };
            let dev = &problem.devices[d];
            let (left, right) = dev.ends(f);
            let shared_left = k > 0 && placement.shared[k - 1][s];
            let shared_right = k + 1 < cols.len() && placement.shared[k][s];
            if !shared_left {
                out.push(Terminal {
                    net: left.to_string(),
                    x: cols[k].x - stack.end_contact,
                    rows: stack.contact_rows_in(pmos, stack.diffusion_y(dev)),
                    gate: false,
                    pmos,
                    name: format!("{}_k{}_left", if pmos { "P" } else { "N" }, k),
                });
            }
            if shared_right {
                let other = &problem.devices[pick(k + 1).unwrap().0];
                let (a, b) = (stack.diffusion_y(dev), stack.diffusion_y(other));
                out.push(Terminal {
                    net: right.to_string(),
                    x: (cols[k].x + cols[k + 1].x) / 2 / 5 * 5,
                    rows: stack.contact_rows_in(pmos, (a.0.max(b.0), a.1.min(b.1))),
                    gate: false,
                    pmos,
                    name: format!("{}_k{}_shared", if pmos { "P" } else { "N" }, k),
                });
            } else {
                out.push(Terminal {
                    net: right.to_string(),
                    x: cols[k].x + stack.end_contact,
                    rows: stack.contact_rows_in(pmos, stack.diffusion_y(dev)),
                    gate: false,
                    pmos,
                    name: format!("{}_k{}_right", if pmos { "P" } else { "N" }, k),
                });
            }
        }
    }
    // a diffusion terminal whose net is seen nowhere else needs no contact
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for t in &out {
        *count.entry(t.net.clone()).or_insert(0) += 1;
    }
    out.retain(|t| {
        t.gate || Problem::is_supply(&t.net) || count[&t.net] > 1 || problem.ports.contains(&t.net)
    });
    out
}

impl Grid {
    pub fn new(problem: &Problem, stack: &Stack, placement: &Placement, track_pitch: i64, track_offset: i64) -> Result<Grid> {
        let terminals = terminals(problem, stack, placement);
        let width = placement.width;
        let mut xs: BTreeSet<i64> = terminals.iter().map(|t| t.x).collect();
        for c in &placement.columns {
            xs.insert(c.x);
        }
        // Metal2 tracks strictly inside the cell: the edge tracks are shared with the neighbour
        let mut track_x = BTreeSet::new();
        let mut x = track_offset;
        while x < width {
            if x > 0 {
                track_x.insert(x);
                xs.insert(x);
            }
            x += track_pitch;
        }
        let xs: Vec<i64> = xs.into_iter().collect();
        let tracks = xs.iter().enumerate().filter(|(_, x)| track_x.contains(x)).map(|(i, _)| i).collect();
        let index = |x: i64| xs.binary_search(&x).unwrap();
        let last = stack.rows.len() - 1;
        let mut fixed = Vec::new();
        for t in terminals.iter().filter(|t| Problem::is_supply(&t.net)) {
            let row = if t.net == "VSS" { 0 } else { last };
            if !t.rows.contains(&row) {
                return Err(Error::new(format!(
                    "{}: supply contact of {} does not fit on the row next to its rail",
                    problem.cell, t.name
                )));
            }
            fixed.push((index(t.x), row, t.net.clone()));
        }
        for t in &terminals {
            if t.rows.is_empty() {
                return Err(Error::new(format!("{}: no contact row fits terminal {}", problem.cell, t.name)));
            }
        }
        let cols = &placement.columns;
        let narrow = (0..cols.len().saturating_sub(1))
            .filter(|&k| cols[k + 1].x - cols[k].x < stack.gap(crate::stack::Gap::PadSameRow))
            .filter(|&k| !rail_column(problem, stack, &cols[k]) && !rail_column(problem, stack, &cols[k + 1]))
            .map(|k| (k, k + 1))
            .collect();
        let columns = cols.iter().map(|c| c.x).collect();
        Ok(Grid { xs, rows: stack.rows.clone(), tracks, width, height: stack.height, terminals, fixed, narrow, columns })
    }

    /// The grid columns (indices into xs) a net may use: its terminals' extent widened by `margin`
    /// gate columns on each side, or the whole grid; a pin's window holds at least two Metal2 tracks.
    pub fn window(&self, net: &str, margin: Option<usize>, pin: bool) -> (usize, usize) {
        let last = self.xs.len() - 1;
        let Some(mut margin) = margin else { return (0, last) };
        let xs: Vec<i64> = self.terminals.iter().filter(|t| t.net == net).map(|t| t.x).collect();
        let (Some(&lo), Some(&hi)) = (xs.iter().min(), xs.iter().max()) else { return (0, last) };
        loop {
            let left = self.columns.iter().filter(|&&c| c < lo).count();
            let right = self.columns.iter().filter(|&&c| c <= hi).count();
            let x0 = if left >= margin { self.columns[left - margin] } else { 0 };
            let x1 = if right + margin <= self.columns.len() { self.columns[right + margin - 1] } else { self.width };
            let a = self.xs.iter().position(|&x| x >= x0).unwrap_or(0);
            let b = self.xs.iter().rposition(|&x| x <= x1).unwrap_or(last);
            let whole = x0 == 0 && x1 == self.width;
            if whole || !pin || self.tracks.iter().filter(|&&t| t >= a && t <= b).count() >= 2 {
                return (a, b);
            }
            margin += 1;
        }
    }
}

/// What the routing model decided for one net.
#[derive(Debug, Clone, Default)]
pub struct NetRoute {
    pub m1_edges: Vec<((usize, usize), (usize, usize))>,
    pub m2_edges: Vec<((usize, usize), (usize, usize))>,
    pub vias: Vec<(usize, usize)>,
    pub contacts: Vec<(usize, usize)>,
    pub access: Vec<AccessPoint>,
    pub m1_nodes: Vec<(usize, usize)>,
}

/// A reserved, undrawn Via1 of a pin's net and the direction of its free Metal2 run.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct AccessPoint {
    pub x: usize,
    pub r: usize,
    pub up: bool,
}

/// The places an access point holds for the block router: Metal1 pad, Metal2 pad and Metal2 run.
pub fn access_shapes(grid: &Grid, fp: &Footprints, a: &AccessPoint) -> [(crate::geom::Layer, Rect); 3] {
    use crate::geom::Layer;
    let (x, y) = (grid.xs[a.x], grid.rows[a.r]);
    [
        (Layer::Metal1, rect_at(x, y, fp.via_pad_m1)),
        (Layer::Metal2, rect_at(x, y, fp.via_pad_m2)),
        (Layer::Metal2, run_rect(grid, fp, a.x, a.r, a.up)),
    ]
}

/// The free Metal2 run of an access point, from the via's centre along the track.
pub fn run_rect(grid: &Grid, fp: &Footprints, x: usize, r: usize, up: bool) -> Rect {
    let (cx, cy) = (grid.xs[x], grid.rows[r]);
    let half = fp.m2_wire.0;
    if up {
        Rect::new(cx - half, cy, cx + half, cy + fp.access_run)
    } else {
        Rect::new(cx - half, cy - fp.access_run, cx + half, cy)
    }
}

#[derive(Debug, Clone)]
pub struct Routing {
    pub nets: BTreeMap<String, NetRoute>,
    /// chosen pad row of each gate column
    pub pad_rows: BTreeMap<usize, usize>,
}

struct Builder {
    m: Model,
    /// node occupancy: (layer, x index, row, net index) -> variable
    occ: BTreeMap<(NodeLayer, usize, usize, usize), usize>,
}

/// One edge of the grid graph between two nodes (layer, x index, row).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Edge {
    pub kind: EdgeKind,
    pub a: (NodeLayer, usize, usize),
    pub b: (NodeLayer, usize, usize),
}

/// Every edge of the grid graph, in the order the model numbers them.
pub fn grid_edges(grid: &Grid) -> Vec<Edge> {
    let nx = grid.xs.len();
    let nr = grid.rows.len();
    let is_track: BTreeSet<usize> = grid.tracks.iter().copied().collect();
    let mut edges = Vec::new();
    for r in 0..nr {
        for x in 0..nx {
            if x + 1 < nx {
                edges.push(Edge { kind: EdgeKind::Metal1, a: (NodeLayer::Metal1, x, r), b: (NodeLayer::Metal1, x + 1, r) });
            }
            if r + 1 < nr {
                edges.push(Edge { kind: EdgeKind::Metal1, a: (NodeLayer::Metal1, x, r), b: (NodeLayer::Metal1, x, r + 1) });
            }
            if is_track.contains(&x) {
                edges.push(Edge { kind: EdgeKind::Via1, a: (NodeLayer::Metal1, x, r), b: (NodeLayer::Metal2, x, r) });
                if r + 1 < nr {
                    edges.push(Edge { kind: EdgeKind::Metal2, a: (NodeLayer::Metal2, x, r), b: (NodeLayer::Metal2, x, r + 1) });
                }
                if let Some(&next) = grid.tracks.iter().find(|&&t| t > x) {
                    edges.push(Edge { kind: EdgeKind::Metal2, a: (NodeLayer::Metal2, x, r), b: (NodeLayer::Metal2, next, r) });
                }
            }
        }
    }
    edges
}

/// Variable names of the routing model, shared by the model, its decoder and the router's hint.
pub fn occ_name(layer: NodeLayer, x: usize, r: usize, net: &str) -> String {
    format!("occ_{}_{}", node_name(layer, x, r), net)
}

pub fn use_name(net: &str, e: usize, edge: &Edge) -> String {
    format!("use_{}_{}_{}_{}", net, e, node_name(edge.a.0, edge.a.1, edge.a.2), node_name(edge.b.0, edge.b.1, edge.b.2))
}

pub fn dir_name(net: &str, e: usize) -> String {
    format!("dir_{}_{}", net, e)
}

pub fn flow_name(net: &str, e: usize, dir: usize) -> String {
    format!("flow_{}_{}_{}", net, e, dir)
}

pub fn inject_name(net: &str, x: usize, r: usize) -> String {
    format!("inject_{}_x{}_r{}", net, x, r)
}

pub fn take_name(net: &str, sink: &str, x: usize, r: usize) -> String {
    format!("take_{}_{}_x{}_r{}", net, sink, x, r)
}

pub fn contact_name(net: &str, terminal: &str, r: usize) -> String {
    format!("contact_{}_{}_r{}", net, terminal, r)
}

pub fn access_name(a: usize, net: &str, x: usize, r: usize) -> String {
    format!("access{}_{}_{}", a, net, node_name(NodeLayer::Metal1, x, r))
}

/// The run of an access point where it stays half the Metal2 spacing inside the cell's height.
pub fn access_run(grid: &Grid, fp: &Footprints, x: usize, r: usize, up: bool, m2_space: i64) -> Option<Rect> {
    let rect = run_rect(grid, fp, x, r, up);
    let keep = m2_space / 2;
    (rect.y0 >= keep && rect.y1 <= grid.height - keep).then_some(rect)
}

/// Grid columns of the nodes a variable names, as `node_name` spells them:
/// occ_m1_x7_r2_NET, use_NET_12_m1_x7_r2_m2_x9_r2.
pub fn node_columns(name: &str) -> Vec<usize> {
    let mut out = Vec::new();
    for (at, _) in name.match_indices("_x") {
        let layer = &name[..at];
        if !(layer.ends_with("m1") || layer.ends_with("m2")) {
            continue;
        }
        let rest = &name[at + 2..];
        let digits: String = rest.chars().take_while(|c| c.is_ascii_digit()).collect();
        if !digits.is_empty() && rest[digits.len()..].starts_with("_r") {
            if let Ok(x) = digits.parse() {
                out.push(x);
            }
        }
    }
    out
}

/// The signal net a routing variable belongs to, as the name functions of this module spell it.
pub fn net_of(name: &str, nets: &[String]) -> Option<usize> {
    const PREFIXES: [&str; 10] = ["use_", "dir_", "flow_", "contact_", "inject_", "take_", "access0_", "access1_", "run0_", "run1_"];
    nets.iter().position(|net| {
        !Problem::is_supply(net)
            && ((name.starts_with("occ_") && name.ends_with(&format!("_{}", net)))
                || PREFIXES.iter().any(|p| name.strip_prefix(p).and_then(|rest| rest.strip_prefix(net.as_str())).is_some_and(|rest| rest.starts_with('_'))))
    })
}

pub fn run_name(a: usize, net: &str, x: usize, r: usize, up: bool) -> String {
    format!("run{}_{}_{}_{}", a, net, node_name(NodeLayer::Metal1, x, r), if up { "up" } else { "down" })
}

/// Horizontal Metal2 edges, which the cell's bound counts.
pub fn horizontal_m2(edge: &Edge) -> bool {
    edge.kind == EdgeKind::Metal2 && edge.a.1 != edge.b.1
}

pub fn node_name(layer: NodeLayer, x: usize, r: usize) -> String {
    format!("{}_x{}_r{}", if layer == NodeLayer::Metal1 { "m1" } else { "m2" }, x, r)
}

/// Write the routing model of a placed cell. Without access points it is a relaxation of the
/// full model: the same rows less those of the pins' reserved vias and runs.
pub fn model(
    problem: &Problem,
    grid: &Grid,
    fp: &Footprints,
    spaces: (i64, i64, i64),
    m2_bound: usize,
    margin: Option<usize>,
    access_points: bool,
) -> Result<(Model, Vec<String>)> {
    let (m1_space, m2_space, via_space) = spaces;
    let signal: BTreeSet<String> = grid.terminals.iter().map(|t| t.net.clone()).filter(|n| !Problem::is_supply(n)).collect();
    let mut nets: Vec<String> = signal.into_iter().collect();
    let supplies: Vec<String> = ["VSS", "VDD"].iter().map(|s| s.to_string()).collect();
    nets.extend(supplies.iter().cloned());
    let mut b = Builder { m: Model::new(), occ: BTreeMap::new() };
    let nx = grid.xs.len();
    let nr = grid.rows.len();
    let is_track: BTreeSet<usize> = grid.tracks.iter().copied().collect();
    let ports: BTreeSet<&String> = problem.ports.iter().filter(|p| !Problem::is_supply(p)).collect();
    let windows: Vec<(usize, usize)> = nets.iter().map(|net| grid.window(net, margin, ports.contains(net))).collect();
    let inside = |n: usize, x: usize| x >= windows[n].0 && x <= windows[n].1;
    let fixed: BTreeMap<(usize, usize), usize> = grid
        .fixed
        .iter()
        .map(|(x, r, n)| ((*x, *r), nets.iter().position(|m| m == n).unwrap()))
        .collect();

    // node occupancy
    for x in 0..nx {
        for r in 0..nr {
            let mut one = Vec::new();
            for (n, net) in nets.iter().enumerate() {
                let supply = Problem::is_supply(net);
                if (supply && fixed.get(&(x, r)) != Some(&n)) || (!supply && !inside(n, x)) {
                    continue;
                }
                let v = b.m.bin(&occ_name(NodeLayer::Metal1, x, r, net));
                if supply {
                    b.m.row(&format!("strap_{}_{}", net, node_name(NodeLayer::Metal1, x, r)), &[(1, v)], Sense::Eq, 1);
                }
                b.occ.insert((NodeLayer::Metal1, x, r, n), v);
                one.push((1, v));
            }
            b.m.row(&format!("one_net_{}", node_name(NodeLayer::Metal1, x, r)), &one, Sense::Le, 1);
            if is_track.contains(&x) {
                let mut one = Vec::new();
                for (n, net) in nets.iter().enumerate().filter(|&(n, net)| !Problem::is_supply(net) && inside(n, x)) {
                    let v = b.m.bin(&occ_name(NodeLayer::Metal2, x, r, net));
                    b.occ.insert((NodeLayer::Metal2, x, r, n), v);
                    one.push((1, v));
                }
                b.m.row(&format!("one_net_{}", node_name(NodeLayer::Metal2, x, r)), &one, Sense::Le, 1);
            }
        }
    }

    let edges = grid_edges(grid);

    // per net: edge use, one flow from the first terminal to every other and to two access points
    let mut via_use: BTreeMap<(usize, usize), Vec<(i64, usize)>> = BTreeMap::new();
    let mut pad_use: BTreeMap<(usize, usize), Vec<(usize, usize)>> = BTreeMap::new(); // node -> (net, var)
    let mut via_pad_use: BTreeMap<(usize, usize), Vec<(usize, usize)>> = BTreeMap::new();
    let mut m2_pad_use: BTreeMap<(usize, usize), Vec<(usize, usize)>> = BTreeMap::new();
    let mut incident: BTreeMap<(NodeLayer, usize, usize, usize), Vec<usize>> = BTreeMap::new();
    let mut gate_pads: BTreeMap<(String, usize), usize> = BTreeMap::new();
    let mut access_vias: Vec<(usize, usize, usize)> = Vec::new();
    let mut runs: Vec<(usize, usize, Rect)> = Vec::new();
    let mut horizontal: Vec<(i64, usize)> = Vec::new();
    for (n, net) in nets.iter().enumerate() {
        if Problem::is_supply(net) {
            continue;
        }
        let terms: Vec<&Terminal> = grid.terminals.iter().filter(|t| &t.net == net).collect();
        let is_port = access_points && ports.contains(net);
        if terms.len() < 2 && !is_port {
            continue;
        }
        let mut use_var = Vec::new();
        for (e, edge) in edges.iter().enumerate() {
            let (Some(&oa), Some(&ob)) = (
                b.occ.get(&(edge.a.0, edge.a.1, edge.a.2, n)),
                b.occ.get(&(edge.b.0, edge.b.1, edge.b.2, n)),
            ) else {
                use_var.push(None);
                continue;
            };
            let u = b.m.bin(&use_name(net, e, edge));
            b.m.row(&format!("use_ends_a_{}_{}", net, e), &[(1, u), (-1, oa)], Sense::Le, 0);
            b.m.row(&format!("use_ends_b_{}_{}", net, e), &[(1, u), (-1, ob)], Sense::Le, 0);
            incident.entry((edge.a.0, edge.a.1, edge.a.2, n)).or_default().push(u);
            incident.entry((edge.b.0, edge.b.1, edge.b.2, n)).or_default().push(u);
            if horizontal_m2(edge) {
                horizontal.push((1, u));
            }
            if edge.kind == EdgeKind::Via1 {
                via_use.entry((edge.a.1, edge.a.2)).or_default().push((1, u));
                via_pad_use.entry((edge.a.1, edge.a.2)).or_default().push((n, u));
                m2_pad_use.entry((edge.a.1, edge.a.2)).or_default().push((n, u));
            }
            use_var.push(Some(u));
        }

        // contacts of each terminal
        let mut term_contacts: Vec<Vec<(usize, usize)>> = Vec::new(); // (node x/r packed, var)
        for t in terms.iter() {
            let x = grid.xs.binary_search(&t.x).map_err(|_| Error::new("terminal off the grid"))?;
            let mut cands = Vec::new();
            for &r in &t.rows {
                let Some(&o) = b.occ.get(&(NodeLayer::Metal1, x, r, n)) else { continue };
                let c = b.m.bin(&contact_name(net, &t.name, r));
                b.m.row(&format!("contact_on_net_{}_{}_r{}", net, t.name, r), &[(1, c), (-1, o)], Sense::Le, 0);
                pad_use.entry((x, r)).or_default().push((n, c));
                incident.entry((NodeLayer::Metal1, x, r, n)).or_default().push(c);
                cands.push((x * 1000 + r, c));
            }
            if cands.is_empty() {
                return Err(Error::new(format!("{}: terminal {} of {} has no free contact row", problem.cell, t.name, net)));
            }
            let t_one: Vec<(i64, usize)> = cands.iter().map(|&(_, c)| (1, c)).collect();
            if t.gate {
                for &(p, c) in &cands {
                    gate_pads.insert((t.name.clone(), p % 1000), c);
                }
                b.m.row(&format!("gate_contact_{}_{}", net, t.name), &t_one, Sense::Eq, 1);
            } else {
                b.m.row(&format!("diff_contact_{}_{}", net, t.name), &t_one, Sense::Ge, 1);
            }
            term_contacts.push(cands);
        }

        // access points on Metal2 tracks for pins
        let mut access: Vec<Vec<(usize, usize, usize)>> = Vec::new(); // per commodity: (x, r, var)
        if is_port {
            for a in 0..2 {
                let mut list = Vec::new();
                for &x in &grid.tracks {
                    for r in 0..nr {
                        if let Some(&o) = b.occ.get(&(NodeLayer::Metal1, x, r, n)) {
                            let v = b.m.bin(&access_name(a, net, x, r));
                            b.m.row(&format!("access_on_net{}_{}_x{}_r{}", a, net, x, r), &[(1, v), (-1, o)], Sense::Le, 0);
                            list.push((x, r, v));
                            // the undrawn via keeps the exclusions of a drawn one on both metals
                            via_pad_use.entry((x, r)).or_default().push((n, v));
                            m2_pad_use.entry((x, r)).or_default().push((n, v));
                            access_vias.push((x, r, v));
                            // and a free run along the track in one direction, inside the cell's height
                            let mut dirs = vec![(-1, v)];
                            for up in [false, true] {
                                let Some(rect) = access_run(grid, fp, x, r, up, m2_space) else { continue };
                                let u = b.m.bin(&run_name(a, net, x, r, up));
                                b.m.row(&format!("run_of_access{}_{}_x{}_r{}_{}", a, net, x, r, up as u8), &[(1, u), (-1, v)], Sense::Le, 0);
                                dirs.push((1, u));
                                runs.push((n, u, rect));
                            }
                            b.m.row(&format!("access_has_run{}_{}_x{}_r{}", a, net, x, r), &dirs, Sense::Ge, 0);
                        }
                    }
                }
                let one: Vec<(i64, usize)> = list.iter().map(|&(_, _, v)| (1, v)).collect();
                b.m.row(&format!("access_point{}_{}", a, net), &one, Sense::Eq, 1);
                access.push(list);
            }
            for &x in &grid.tracks {
                let mut t = Vec::new();
                for list in &access {
                    for &(ax, _, v) in list {
                        if ax == x {
                            t.push((1, v));
                        }
                    }
                }
                b.m.row(&format!("access_two_tracks_{}_x{}", net, x), &t, Sense::Le, 1);
            }
        }

        // one flow: the first terminal sends a unit to every other terminal and access point
        let sinks = term_contacts.len() as i64 - 1 + access.len() as i64;
        let mut balance: BTreeMap<(NodeLayer, usize, usize), Vec<(i64, usize)>> = BTreeMap::new();
        for (e, edge) in edges.iter().enumerate() {
            let Some(u) = use_var[e] else { continue };
            // an edge carries the flow one way only, so no metal hangs off the paths
            let d = b.m.bin(&dir_name(net, e));
            let f0 = b.m.var(&flow_name(net, e, 0), 0, sinks);
            let f1 = b.m.var(&flow_name(net, e, 1), 0, sinks);
            b.m.row(&format!("dir_on_use_{}_{}", net, e), &[(1, d), (-1, u)], Sense::Le, 0);
            b.m.row(&format!("flow_forward_{}_{}", net, e), &[(1, f0), (-sinks, d)], Sense::Le, 0);
            b.m.row(&format!("flow_back_{}_{}", net, e), &[(1, f1), (sinks, d), (-sinks, u)], Sense::Le, 0);
            b.m.row(&format!("use_carries_flow_{}_{}", net, e), &[(1, u), (-1, f0), (-1, f1)], Sense::Le, 0);
            balance.entry(edge.a).or_default().extend([(1, f0), (-1, f1)]);
            balance.entry(edge.b).or_default().extend([(-1, f0), (1, f1)]);
        }
        let mut injected = Vec::new();
        for &(p, c) in &term_contacts[0] {
            let (x, r) = (p / 1000, p % 1000);
            let s = b.m.var(&inject_name(net, x, r), 0, sinks);
            b.m.row(&format!("inject_on_contact_{}_x{}_r{}", net, x, r), &[(1, s), (-sinks, c)], Sense::Le, 0);
            balance.entry((NodeLayer::Metal1, x, r)).or_default().push((-1, s));
            injected.push((1, s));
        }
        b.m.row(&format!("inject_all_{}", net), &injected, Sense::Eq, sinks);
        for (ti, cands) in term_contacts.iter().enumerate().skip(1) {
            let mut taken = Vec::new();
            for &(p, c) in cands {
                let (x, r) = (p / 1000, p % 1000);
                let s = b.m.bin(&take_name(net, &format!("t{}", ti), x, r));
                b.m.row(&format!("take_on_contact_{}_t{}_x{}_r{}", net, ti, x, r), &[(1, s), (-1, c)], Sense::Le, 0);
                balance.entry((NodeLayer::Metal1, x, r)).or_default().push((1, s));
                taken.push((1, s));
            }
            b.m.row(&format!("take_one_{}_t{}", net, ti), &taken, Sense::Eq, 1);
        }
        // an access point takes its unit where it stands
        for list in &access {
            for &(x, r, v) in list {
                balance.entry((NodeLayer::Metal1, x, r)).or_default().push((1, v));
            }
        }
        for ((layer, x, r), terms) in balance {
            b.m.row(&format!("conserve_{}_{}", net, node_name(layer, x, r)), &terms, Sense::Eq, 0);
        }
    }

    // pads of close neighbours in different rows
    for &(k, l) in &grid.narrow {
        for ((name, row), &v) in &gate_pads {
            if name == &format!("gate_k{}", k) {
                if let Some(&w) = gate_pads.get(&(format!("gate_k{}", l), *row)) {
                    b.m.row(&format!("Gat_b_pad_rows_k{}_k{}_r{}", k, l, row), &[(1, v), (1, w)], Sense::Le, 1);
                }
            }
        }
    }

    // no metal of a net where nothing of it passes
    for ((layer, x, r, n), v) in b.occ.clone() {
        if Problem::is_supply(&nets[n]) {
            continue;
        }
        let mut t = vec![(1, v)];
        for &u in incident.get(&(layer, x, r, n)).map(|v| v.as_slice()).unwrap_or(&[]) {
            t.push((-1, u));
        }
        b.m.row(&format!("occupied_only_if_used_{}_{}", nets[n], node_name(layer, x, r)), &t, Sense::Le, 0);
    }

    // spacing between nodes of different nets, by drawn footprints
    let m1_rect = |x: usize, r: usize, half: (i64, i64)| rect_at(grid.xs[x], grid.rows[r], half);
    let nets_at = |b: &Builder, layer: NodeLayer, x: usize, r: usize| -> Vec<(usize, usize)> {
        (0..nets.len()).filter_map(|n| b.occ.get(&(layer, x, r, n)).map(|&v| (n, v))).collect()
    };
    let mut features: BTreeMap<(usize, usize), Vec<(usize, usize, (i64, i64))>> = BTreeMap::new();
    for (&(x, r), list) in &pad_use {
        for &(n, v) in list {
            features.entry((x, r)).or_default().push((n, v, fp.contact_pad));
        }
    }
    for (&(x, r), list) in &via_pad_use {
        for &(n, v) in list {
            features.entry((x, r)).or_default().push((n, v, fp.via_pad_m1));
        }
    }
    for (&(x, r), &n) in &fixed {
        let v = b.occ[&(NodeLayer::Metal1, x, r, n)];
        features.entry((x, r)).or_default().push((n, v, fp.contact_pad));
    }
    let reach = 2000;
    for xa in 0..nx {
        for ra in 0..nr {
            // the node's own metal: its wire footprint for every net, and its pads
            let mut own: Vec<(usize, usize, (i64, i64), &str)> =
                nets_at(&b, NodeLayer::Metal1, xa, ra).into_iter().map(|(n, v)| (n, v, fp.wire, "M1_b")).collect();
            for &(n, v, half) in features.get(&(xa, ra)).map(|v| v.as_slice()).unwrap_or(&[]) {
                own.push((n, v, half, "M1_b_pad"));
            }
            for xb in 0..nx {
                if (grid.xs[xa] - grid.xs[xb]).abs() > reach {
                    continue;
                }
                for rb in ra.saturating_sub(2)..(ra + 3).min(nr) {
                    if (xa, ra) == (xb, rb) {
                        continue;
                    }
                    let base_b = m1_rect(xb, rb, fp.wire);
                    let others = nets_at(&b, NodeLayer::Metal1, xb, rb);
                    let pads_b = features.get(&(xb, rb)).cloned().unwrap_or_default();
                    for &(n, va, half, tag) in &own {
                        let ra_rect = m1_rect(xa, ra, half);
                        let a_name = node_name(NodeLayer::Metal1, xa, ra);
                        let b_name = node_name(NodeLayer::Metal1, xb, rb);
                        if ra_rect.distance(&base_b) < m1_space as f64 {
                            // wire against wire is one row a pair
                            if tag == "M1_b" && (xa, ra) > (xb, rb) {
                                continue;
                            }
                            let mut t = vec![(1, va)];
                            t.extend(others.iter().filter(|(m, _)| *m != n).map(|&(_, w)| (1, w)));
                            if t.len() > 1 {
                                b.m.row(&format!("{}_{}_{}", tag, a_name, b_name), &t, Sense::Le, 1);
                            }
                        } else {
                            for &(m, vb, half_b) in &pads_b {
                                if m != n && ra_rect.distance(&m1_rect(xb, rb, half_b)) < m1_space as f64 {
                                    b.m.row(&format!("{}_{}_{}", tag, a_name, b_name), &[(1, va), (1, vb)], Sense::Le, 1);
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    // Metal2 nodes and via pads
    for &xa in &grid.tracks {
        for ra in 0..nr {
            for &xb in &grid.tracks {
                for rb in 0..nr {
                    if (xa, ra) == (xb, rb) {
                        continue;
                    }
                    let base_b = rect_at(grid.xs[xb], grid.rows[rb], fp.m2_wire);
                    let nb = nets_at(&b, NodeLayer::Metal2, xb, rb);
                    if (xa, ra) < (xb, rb) && rect_at(grid.xs[xa], grid.rows[ra], fp.m2_wire).distance(&base_b) < m2_space as f64 {
                        for (n, va) in nets_at(&b, NodeLayer::Metal2, xa, ra) {
                            let mut t = vec![(1, va)];
                            t.extend(nb.iter().filter(|(m, _)| *m != n).map(|&(_, v)| (1, v)));
                            if t.len() > 1 {
                                b.m.row(&format!("M2_b_{}_{}", node_name(NodeLayer::Metal2, xa, ra), node_name(NodeLayer::Metal2, xb, rb)), &t, Sense::Le, 1);
                            }
                        }
                    }
                    if let Some(list) = m2_pad_use.get(&(xa, ra)) {
                        let pad_a = rect_at(grid.xs[xa], grid.rows[ra], fp.via_pad_m2);
                        if pad_a.distance(&base_b) < m2_space as f64 {
                            for &(n, v) in list {
                                let mut t = vec![(1, v)];
                                t.extend(nb.iter().filter(|(m, _)| *m != n).map(|&(_, w)| (1, w)));
                                if t.len() > 1 {
                                    b.m.row(&format!("M2_b_via_{}_{}", node_name(NodeLayer::Metal2, xa, ra), node_name(NodeLayer::Metal2, xb, rb)), &t, Sense::Le, 1);
                                }
                            }
                        } else if pad_a.distance(&rect_at(grid.xs[xb], grid.rows[rb], fp.via_pad_m2)) < m2_space as f64 {
                            // two via pads of different nets, each clear of the other's wire
                            for &(n, v) in list {
                                for &(m, w) in m2_pad_use.get(&(xb, rb)).map(|l| l.as_slice()).unwrap_or(&[]) {
                                    if m != n {
                                        b.m.row(&format!("M2_b_pads_{}_{}", node_name(NodeLayer::Metal2, xa, ra), node_name(NodeLayer::Metal2, xb, rb)), &[(1, v), (1, w)], Sense::Le, 1);
                                    }
                                }
                            }
                        }
                    }
                    // vias of any nets keep V1.b
                    let via = grid_via_rect(grid, xa, ra, fp);
                    if (xa, ra) < (xb, rb) && via.distance(&grid_via_rect(grid, xb, rb, fp)) < via_space as f64 {
                        let mut t = via_use.get(&(xa, ra)).cloned().unwrap_or_default();
                        t.extend(via_use.get(&(xb, rb)).cloned().unwrap_or_default());
                        if t.len() > 1 {
                            b.m.row(&format!("V1_b_{}_{}", node_name(NodeLayer::Metal1, xa, ra), node_name(NodeLayer::Metal1, xb, rb)), &t, Sense::Le, 1);
                        }
                    }
                }
            }
        }
    }

    // the access points' vias keep V1.b from every other via
    for &(xa, ra, v) in &access_vias {
        let via = grid_via_rect(grid, xa, ra, fp);
        for &xb in &grid.tracks {
            for rb in 0..nr {
                if (xa, ra) == (xb, rb) || via.distance(&grid_via_rect(grid, xb, rb, fp)) >= via_space as f64 {
                    continue;
                }
                for &(_, w) in via_use.get(&(xb, rb)).map(|l| l.as_slice()).unwrap_or(&[]) {
                    b.m.row(&format!("V1_b_access_{}_{}", node_name(NodeLayer::Metal1, xa, ra), node_name(NodeLayer::Metal1, xb, rb)), &[(1, v), (1, w)], Sense::Le, 1);
                }
                for &(xc, rc, w) in &access_vias {
                    if (xc, rc) == (xb, rb) && (xa, ra) < (xb, rb) {
                        b.m.row(&format!("V1_b_accesses_{}_{}", node_name(NodeLayer::Metal1, xa, ra), node_name(NodeLayer::Metal1, xb, rb)), &[(1, v), (1, w)], Sense::Le, 1);
                    }
                }
            }
        }
    }

    // free runs against other nets' Metal2 wires, pads and runs; a run covers its own node too
    for (i, &(n, u, run)) in runs.iter().enumerate() {
        let tag = b.m.name(u).trim_start_matches("run").to_string();
        for &xb in &grid.tracks {
            for rb in 0..nr {
                let node = node_name(NodeLayer::Metal2, xb, rb);
                if run.distance(&rect_at(grid.xs[xb], grid.rows[rb], fp.m2_wire)) < m2_space as f64 {
                    let mut t = vec![(1, u)];
                    t.extend(nets_at(&b, NodeLayer::Metal2, xb, rb).into_iter().filter(|&(m, _)| m != n).map(|(_, w)| (1, w)));
                    if t.len() > 1 {
                        b.m.row(&format!("M2_b_run{}_{}", tag, node), &t, Sense::Le, 1);
                    }
                }
                if run.distance(&rect_at(grid.xs[xb], grid.rows[rb], fp.via_pad_m2)) < m2_space as f64 {
                    for &(m, w) in m2_pad_use.get(&(xb, rb)).map(|l| l.as_slice()).unwrap_or(&[]) {
                        if m != n {
                            b.m.row(&format!("M2_b_run{}_pad_{}_{}", tag, node, b.m.name(w).to_string()), &[(1, u), (1, w)], Sense::Le, 1);
                        }
                    }
                }
            }
        }
        for &(m, w, other) in &runs[i + 1..] {
            if m != n && run.distance(&other) < m2_space as f64 {
                let name = format!("M2_b_runs{}_{}", tag, b.m.name(w).to_string());
                b.m.row(&name, &[(1, u), (1, w)], Sense::Le, 1);
            }
        }
    }

    // the cell's bound on horizontal Metal2
    b.m.row("m2_horizontal_bound", &horizontal, Sense::Le, m2_bound as i64);
    Ok((b.m, nets))
}

fn grid_via_rect(grid: &Grid, x: usize, r: usize, fp: &Footprints) -> Rect {
    rect_at(grid.xs[x], grid.rows[r], (fp.via / 2, fp.via / 2))
}

/// Read the routing model's assignment; metal not joined to a terminal is dropped.
pub fn decode(grid: &Grid, m: &Model, nets: &[String], values: &BTreeMap<String, i64>) -> Result<Routing> {
    let on = |name: String| -> bool {
        let key = m.get(&name).map(|v| m.name(v).to_string());
        key.and_then(|k| values.get(&k).copied()).unwrap_or(0) == 1
    };
    let mut out = BTreeMap::new();
    let nr = grid.rows.len();
    let edges = grid_edges(grid);
    for net in nets.iter().filter(|n| !Problem::is_supply(n)) {
        let mut route = NetRoute::default();
        for t in grid.terminals.iter().filter(|t| &t.net == net) {
            let x = grid.xs.binary_search(&t.x).unwrap();
            for &r in &t.rows {
                if on(contact_name(net, &t.name, r)) {
                    route.contacts.push((x, r));
                }
            }
        }
        // edges by index, so that one net's name being the start of another's cannot mix them
        for (e, edge) in edges.iter().enumerate() {
            if !on(use_name(net, e, edge)) {
                continue;
            }
            let (a, b) = ((edge.a.1, edge.a.2), (edge.b.1, edge.b.2));
            match edge.kind {
                EdgeKind::Metal1 => route.m1_edges.push((a, b)),
                EdgeKind::Metal2 => route.m2_edges.push((a, b)),
                EdgeKind::Via1 => route.vias.push(a),
            }
        }
        for a in 0..2 {
            for &x in &grid.tracks {
                for r in 0..nr {
                    if on(access_name(a, net, x, r)) {
                        let up = on(run_name(a, net, x, r, true));
                        if !up && !on(run_name(a, net, x, r, false)) {
                            return Err(Error::new(format!("routing solution gives the access point of {} at x{} r{} no run", net, x, r)));
                        }
                        route.access.push(AccessPoint { x, r, up });
                    }
                }
            }
        }
        prune(&mut route);
        out.insert(net.clone(), route);
    }
    let mut pad_rows = BTreeMap::new();
    for t in grid.terminals.iter().filter(|t| t.gate) {
        let k: usize = t.name.trim_start_matches("gate_k").parse().map_err(|_| Error::new("bad gate terminal name"))?;
        for &r in &t.rows {
            if on(contact_name(&t.net, &t.name, r)) {
                pad_rows.insert(k, r);
            }
        }
        if !pad_rows.contains_key(&k) {
            return Err(Error::new(format!("routing solution has no pad row for gate column {}", k)));
        }
    }
    Ok(Routing { nets: out, pad_rows })
}

/// Keep only the metal joined to the net's contacts.
fn prune(route: &mut NetRoute) {
    type Node = (u8, usize, usize);
    let mut adj: BTreeMap<Node, Vec<Node>> = BTreeMap::new();
    for &(a, b) in &route.m1_edges {
        adj.entry((1, a.0, a.1)).or_default().push((1, b.0, b.1));
        adj.entry((1, b.0, b.1)).or_default().push((1, a.0, a.1));
    }
    for &(a, b) in &route.m2_edges {
        adj.entry((2, a.0, a.1)).or_default().push((2, b.0, b.1));
        adj.entry((2, b.0, b.1)).or_default().push((2, a.0, a.1));
    }
    for &v in &route.vias {
        adj.entry((1, v.0, v.1)).or_default().push((2, v.0, v.1));
        adj.entry((2, v.0, v.1)).or_default().push((1, v.0, v.1));
    }
    let mut seen: BTreeSet<Node> = BTreeSet::new();
    let mut queue: VecDeque<Node> = route.contacts.iter().map(|&(x, r)| (1u8, x, r)).collect();
    while let Some(n) = queue.pop_front() {
        if !seen.insert(n) {
            continue;
        }
        for &m in adj.get(&n).map(|v| v.as_slice()).unwrap_or(&[]) {
            queue.push_back(m);
        }
    }
    route.m1_edges.retain(|(a, _)| seen.contains(&(1, a.0, a.1)));
    route.m2_edges.retain(|(a, _)| seen.contains(&(2, a.0, a.1)));
    route.vias.retain(|v| seen.contains(&(1, v.0, v.1)));
    route.access.retain(|a| seen.contains(&(1, a.x, a.r)));
    route.m1_nodes = seen.iter().filter(|n| n.0 == 1).map(|n| (n.1, n.2)).collect();
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_cdl;
    use crate::place::{Column, Placement};
    use crate::stack::tests::kit_stack;

    const INVERTER: &str = ".SUBCKT INV A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n\
        MN0 Y A VSS VSS sg13_lv_nmos w=420n l=130n\nMP0 Y A VDD VDD sg13_lv_pmos w=840n l=130n\n.ENDS\n";

    fn inverter(sites: i64) -> (Problem, Stack, Placement) {
        let subckt = parse_cdl(INVERTER, "inv.cdl").unwrap().remove(0);
        let problem = Problem::new(&subckt).unwrap();
        let stack = kit_stack();
        let width = sites * stack.site;
        let placement = Placement {
            columns: vec![Column { nmos: Some((0, false)), pmos: Some((1, false)), pad_high: false, x: width / 2 / 5 * 5 }],
            width,
            sites,
            shared: vec![],
        };
        (problem, stack, placement)
    }

    #[test]
    fn edge_tracks_barred() {
        for sites in [3, 4] {
            let (problem, stack, placement) = inverter(sites);
            let grid = Grid::new(&problem, &stack, &placement, 480, 0).unwrap();
            let width = placement.width;
            // no node on either edge track, and every node keeps half the spacing rule inside the cell
            for &x in &grid.xs {
                assert!(x > 0 && x < width, "node at x = {}", x);
                assert!(x - 145 >= 90 && width - x - 145 >= 90, "node at x = {} too near an edge", x);
            }
            let tracks: Vec<i64> = grid.tracks.iter().map(|&i| grid.xs[i]).collect();
            assert_eq!(tracks, (1..sites).map(|k| 480 * k).collect::<Vec<_>>());
        }
    }

    #[test]
    fn router_hint_satisfies_the_model() {
        // three sites hold two tracks, too few for two access points of each of two pins
        let (problem, stack, placement) = inverter(4);
        let (rules, _) = crate::stack::tests::kit();
        let fp = Footprints::new(&stack, &rules).unwrap();
        let grid = Grid::new(&problem, &stack, &placement, 480, 0).unwrap();
        let spaces = (180, 210, 220);
        let (m, nets) = model(&problem, &grid, &fp, spaces, 4, Some(1), true).unwrap();
        let hint = crate::hint::hint(&problem, &grid, &fp, spaces, 4, Some(1), &m, &nets).expect("an inverter routes");
        assert_eq!(hint.congested, 0);
        let values = hint.values;
        assert_eq!(m.violations(&values), Vec::<String>::new());
    }

    #[test]
    fn decode_keeps_nets_whose_names_share_a_start_apart() {
        // the output is A_N, whose name starts with the input's
        let text = INVERTER.replace(" Y ", " A_N ").replace("Y:O", "A_N:O").replace("MN0 Y", "MN0 A_N").replace("MP0 Y", "MP0 A_N");
        let subckt = parse_cdl(&text, "inv.cdl").unwrap().remove(0);
        let problem = Problem::new(&subckt).unwrap();
        let (_, stack, placement) = inverter(4);
        let (rules, _) = crate::stack::tests::kit();
        let fp = Footprints::new(&stack, &rules).unwrap();
        let grid = Grid::new(&problem, &stack, &placement, 480, 0).unwrap();
        let (m, nets) = model(&problem, &grid, &fp, (180, 210, 220), 4, Some(1), true).unwrap();
        let values = crate::hint::hint(&problem, &grid, &fp, (180, 210, 220), 4, Some(1), &m, &nets).expect("an inverter routes").values;
        let routing = decode(&grid, &m, &nets, &values).unwrap();
        for (net, route) in &routing.nets {
            for &(x, r) in &route.m1_nodes {
                assert_eq!(values[&occ_name(NodeLayer::Metal1, x, r, net)], 1, "{} at {},{}", net, x, r);
            }
        }
        assert!(!routing.nets["A"].m1_nodes.is_empty() && !routing.nets["A_N"].m1_nodes.is_empty());
    }

    /// The inverter at four sites, its model with a bound on horizontal Metal2, and the router's legal hint.
    fn inverter_model(bound: usize) -> (Model, BTreeMap<String, i64>, Grid) {
        let (problem, stack, placement) = inverter(4);
        let (rules, _) = crate::stack::tests::kit();
        let fp = Footprints::new(&stack, &rules).unwrap();
        let grid = Grid::new(&problem, &stack, &placement, 480, 0).unwrap();
        let (m, nets) = model(&problem, &grid, &fp, (180, 210, 220), bound, Some(1), true).unwrap();
        let hint = crate::hint::hint(&problem, &grid, &fp, (180, 210, 220), bound, Some(1), &m, &nets).unwrap();
        assert_eq!(hint.congested, 0);
        (m, hint.values, grid)
    }

    #[test]
    fn access_run_keeps_other_metal2_out() {
        let (m, values, grid) = inverter_model(4);
        // an access point of Y and the direction of its run
        let mut found = None;
        for &x in &grid.tracks {
            for r in 0..grid.rows.len() {
                for a in 0..2 {
                    for up in [false, true] {
                        if values.get(&run_name(a, "Y", x, r, up)) == Some(&1) {
                            found = Some((x, r, up));
                        }
                    }
                }
            }
        }
        let (x, r, up) = found.expect("Y has an access point");
        let step = |k: usize| if up { r + k } else { r - k };
        let broken = |rb: usize| {
            let mut v = values.clone();
            v.insert(occ_name(NodeLayer::Metal2, x, rb, "A"), 1);
            m.violations(&v).into_iter().filter(|name| name.starts_with("M2_b_run")).count()
        };
        assert!(broken(r) > 0, "A's Metal2 on Y's access point");
        assert!(broken(step(1)) > 0, "A's Metal2 inside Y's run");
        assert!(step(3) < grid.rows.len());
        assert_eq!(broken(step(3)), 0, "A's Metal2 three rows along, past the run and its spacing");
    }

    #[test]
    fn horizontal_metal2_bounded() {
        let (m, values, grid) = inverter_model(0);
        assert!(!m.violations(&values).contains(&"m2_horizontal_bound".to_string()));
        let edges = grid_edges(&grid);
        let (e, edge) = edges.iter().enumerate().find(|(_, e)| horizontal_m2(e)).unwrap();
        let mut v = values.clone();
        v.insert(use_name("A", e, edge), 1);
        assert!(m.violations(&v).contains(&"m2_horizontal_bound".to_string()));
    }

    #[test]
    fn spur_off_a_path_breaks_the_flow_rows() {
        let (m, values, grid) = inverter_model(4);
        // an edge of A's that its routing leaves unused, one end on A's metal
        let edges = grid_edges(&grid);
        let on = |name: String| values.get(&name) == Some(&1);
        let (e, edge) = edges
            .iter()
            .enumerate()
            .find(|(e, edge)| {
                m.get(&use_name("A", *e, edge)).is_some()
                    && !on(use_name("A", *e, edge))
                    && on(occ_name(edge.a.0, edge.a.1, edge.a.2, "A"))
                    && m.get(&occ_name(edge.b.0, edge.b.1, edge.b.2, "A")).is_some()
            })
            .expect("an unused edge beside A");
        for dir in [0, 1] {
            // a dead end: one unit out along the edge and back, so every node still balances
            let mut v = values.clone();
            v.insert(use_name("A", e, edge), 1);
            v.insert(occ_name(edge.b.0, edge.b.1, edge.b.2, "A"), 1);
            v.insert(dir_name("A", e), dir);
            v.insert(flow_name("A", e, 0), 1);
            v.insert(flow_name("A", e, 1), 1);
            let broken = m.violations(&v);
            assert!(broken.iter().any(|r| r.starts_with("flow_forward_A") || r.starts_with("flow_back_A")), "{:?}", broken);
            assert!(!broken.iter().any(|r| r.starts_with("conserve_")), "{:?}", broken);
        }
    }

    #[test]
    fn decode_drops_metal_joined_to_no_terminal() {
        let (m, mut values, grid) = inverter_model(4);
        // a loop of A's metal with flow round it, apart from A's routing
        let edges = grid_edges(&grid);
        let free = |x: usize, r: usize| !values.iter().any(|(k, &v)| v == 1 && k.starts_with("occ_") && k.contains(&format!("_{}_", node_name(NodeLayer::Metal1, x, r))));
        let nx = grid.xs.len();
        let (x, r) = (0..nx - 1)
            .flat_map(|x| (0..grid.rows.len() - 1).map(move |r| (x, r)))
            .find(|&(x, r)| free(x, r) && free(x + 1, r) && free(x, r + 1) && free(x + 1, r + 1) && m.get(&occ_name(NodeLayer::Metal1, x, r, "A")).is_some())
            .expect("a free square");
        let square = [(x, r), (x + 1, r), (x + 1, r + 1), (x, r + 1)];
        for i in 0..4 {
            let (a, b) = (square[i], square[(i + 1) % 4]);
            values.insert(occ_name(NodeLayer::Metal1, a.0, a.1, "A"), 1);
            let (e, edge) = edges
                .iter()
                .enumerate()
                .find(|(_, ed)| ed.kind == EdgeKind::Metal1 && ((ed.a.1, ed.a.2, ed.b.1, ed.b.2) == (a.0, a.1, b.0, b.1) || (ed.a.1, ed.a.2, ed.b.1, ed.b.2) == (b.0, b.1, a.0, a.1)))
                .unwrap();
            values.insert(use_name("A", e, edge), 1);
        }
        let nets: Vec<String> = ["A", "Y", "VSS", "VDD"].iter().map(|s| s.to_string()).collect();
        let routing = decode(&grid, &m, &nets, &values).unwrap();
        for (a, _) in &routing.nets["A"].m1_edges {
            assert!(!square.contains(a), "loop metal at {:?} kept", a);
        }
    }

    #[test]
    fn net_of_metal_names() {
        let nets: Vec<String> = ["n001_A", "n011_A_N", "n002_A_N2", "VSS"].iter().map(|s| s.to_string()).collect();
        assert_eq!(net_of(&occ_name(NodeLayer::Metal1, 3, 2, "n011_A_N"), &nets), Some(1));
        assert_eq!(net_of(&occ_name(NodeLayer::Metal2, 3, 2, "n001_A"), &nets), Some(0));
        assert_eq!(net_of("use_n011_A_N_12_m1_x7_r2_m2_x9_r2", &nets), Some(1));
        assert_eq!(net_of("use_n002_A_N2_4_m1_x1_r2_m1_x2_r2", &nets), Some(2));
        assert_eq!(net_of("contact_n001_A_gate_k1_r2", &nets), Some(0));
        assert_eq!(net_of(&access_name(1, "n011_A_N", 4, 2), &nets), Some(1));
        assert_eq!(net_of(&flow_name("n002_A_N2", 7, 1), &nets), Some(2));
        assert_eq!(net_of("spacing_row_name", &nets), None);
        assert_eq!(net_of(&occ_name(NodeLayer::Metal1, 3, 0, "VSS"), &nets), None);
    }

    #[test]
    fn node_columns_of_node_names_only() {
        assert_eq!(node_columns(&occ_name(NodeLayer::Metal1, 7, 2, "n001_S")), vec![7]);
        assert_eq!(node_columns("use_n001_S_12_m1_x7_r2_m2_x19_r3"), vec![7, 19]);
        // a net named like a node part is not read as one
        assert_eq!(node_columns("occ_m2_x3_r0_n003_x1"), vec![3]);
        assert_eq!(node_columns("use_n003_x1_r2_5_m1_x4_r1_m1_x5_r1"), vec![4, 5]);
        assert_eq!(node_columns(&contact_name("n001_S", "gate_k1", 2)), Vec::<usize>::new());
    }

    #[test]
    fn terminals_of_an_inverter() {
        let (problem, stack, placement) = inverter(3);
        let terms = terminals(&problem, &stack, &placement);
        let nets: Vec<&str> = terms.iter().map(|t| t.net.as_str()).collect();
        assert_eq!(nets, vec!["A", "Y", "VSS", "Y", "VDD"]);
        assert_eq!(terms[0].rows, stack.pad_rows.to_vec());
    }
}
