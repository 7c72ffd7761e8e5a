// ============================================================================
// hint.rs  --  negotiated-congestion router that hints the routing model
// ============================================================================

use crate::geom::Rect;
use crate::lp::Model;
use crate::place::Problem;
use crate::route::{
    access_name, access_run, contact_name, dir_name, flow_name, grid_edges, inject_name, occ_name, rect_at, run_name, take_name, use_name, EdgeKind,
    Footprints, Grid, NodeLayer,
};
use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};

/// Net orders tried, one a seed; the first that routes without conflict gives the hint.
pub const SEEDS: std::ops::RangeInclusive<u64> = 1..=16;
const ITERATIONS: usize = 400;
const PRESENT_CAP: i64 = 1_000;
const PRESENT_GROWTH: i64 = 110;
const HISTORY_STEP: i64 = 2;
/// every net is re-routed once in this many iterations, the others re-route only nets at conflicts
const FULL_ROUND: usize = 25;
/// conflicts few enough for a clean re-route of their nets, and the net orders it tries
const SETTLE_NODES: usize = 12;
const SETTLE_ORDERS: usize = 4;

type Node = usize;

struct Graph {
    nx: usize,
    nr: usize,
    exists: Vec<bool>,
    /// neighbours by edge: (node, edge index, base cost)
    adj: Vec<Vec<(Node, usize, i64)>>,
    /// nodes whose wire comes closer than the spacing rule to this node's wire, its contact pad or its via pad
    near_wire: Vec<Vec<Node>>,
    near_pad: Vec<Vec<Node>>,
    near_via: Vec<Vec<Node>>,
    /// pads against pads: [contact, via] at this node against [contact, via] at the other
    pad_pad: [[Vec<Vec<Node>>; 2]; 2],
    /// Metal1 nodes whose Via1 cut comes closer than V1.b to a cut at this node
    near_cut: Vec<Vec<Node>>,
    /// Metal1 nodes whose via's Metal2 pad comes closer than M2.b to the Metal2 pad of a via here
    near_m2_pad: Vec<Vec<Node>>,
    edge_ends: Vec<(Node, Node, EdgeKind)>,
    /// Metal2 nodes that an access point at this Metal1 node holds, for a run down and a run up
    access_holds: Vec<[Option<Vec<Node>>; 2]>,
    /// Metal2 pad and run of an access point at this Metal1 node, down and up
    access_rects: Vec<[Option<(Rect, Rect)>; 2]>,
    /// access points, as node and run direction, whose pad or run comes within M2.b of one here
    access_near: Vec<[Vec<(Node, usize)>; 2]>,
}

impl Graph {
    fn id(&self, layer: NodeLayer, x: usize, r: usize) -> Node {
        (if layer == NodeLayer::Metal1 { 0 } else { self.nx * self.nr }) + x * self.nr + r
    }
    fn m1_of(&self, v: Node) -> Node {
        v % (self.nx * self.nr)
    }
    fn at(&self, v: Node) -> (NodeLayer, usize, usize) {
        let layer = if v < self.nx * self.nr { NodeLayer::Metal1 } else { NodeLayer::Metal2 };
        let i = v % (self.nx * self.nr);
        (layer, i / self.nr, i % self.nr)
    }

    fn new(grid: &Grid, fp: &Footprints, spaces: (i64, i64, i64)) -> Graph {
        let graph = Graph::build(grid, fp, spaces.0, spaces.1);
        graph.with_access(grid, fp, spaces.1).with_cuts(grid, fp, spaces.2, spaces.1)
    }

    /// Cut against cut on the tracks, for vias of every net, one net's own included.
    fn with_cuts(mut self, grid: &Grid, fp: &Footprints, via_space: i64, m2_space: i64) -> Graph {
        let cut = (fp.via / 2, fp.via / 2);
        for &xa in &grid.tracks {
            for ra in 0..self.nr {
                let a = rect_at(grid.xs[xa], grid.rows[ra], cut);
                for &xb in &grid.tracks {
                    for rb in 0..self.nr {
                        if (xa, ra) == (xb, rb) {
                            continue;
                        }
                        let (u, v) = (self.id(NodeLayer::Metal1, xa, ra), self.id(NodeLayer::Metal1, xb, rb));
                        if a.distance(&rect_at(grid.xs[xb], grid.rows[rb], cut)) < via_space as f64 {
                            self.near_cut[u].push(v);
                        }
                        let pad = rect_at(grid.xs[xa], grid.rows[ra], fp.via_pad_m2);
                        if pad.distance(&rect_at(grid.xs[xb], grid.rows[rb], fp.via_pad_m2)) < m2_space as f64 {
                            self.near_m2_pad[u].push(v);
                        }
                    }
                }
            }
        }
        self
    }

    /// The Metal2 nodes kept free by the pad and run of an access point, as the model's rows keep them.
    fn with_access(mut self, grid: &Grid, fp: &Footprints, m2_space: i64) -> Graph {
        for &x in &grid.tracks {
            for r in 0..self.nr {
                let pad = rect_at(grid.xs[x], grid.rows[r], fp.via_pad_m2);
                for (d, up) in [false, true].into_iter().enumerate() {
                    let Some(run) = access_run(grid, fp, x, r, up, m2_space) else { continue };
                    let held: Vec<Node> = (0..self.nr)
                        .filter(|&rb| {
                            let wire = rect_at(grid.xs[x], grid.rows[rb], fp.m2_wire);
                            let pad_b = rect_at(grid.xs[x], grid.rows[rb], fp.via_pad_m2);
                            wire.distance(&run) < m2_space as f64 || wire.distance(&pad) < m2_space as f64 || pad_b.distance(&run) < m2_space as f64
                        })
                        .map(|rb| self.id(NodeLayer::Metal2, x, rb))
                        .collect();
                    let v = self.id(NodeLayer::Metal1, x, r);
                    self.access_holds[v][d] = Some(held);
                    self.access_rects[v][d] = Some((pad, run));
                }
            }
        }
        let space = m2_space as f64;
        let mut points: Vec<(Node, usize, Rect, Rect)> = Vec::new();
        for (v, rects) in self.access_rects.iter().enumerate() {
            for (d, rect) in rects.iter().enumerate() {
                if let Some((pad, run)) = rect {
                    points.push((v, d, *pad, *run));
                }
            }
        }
        for &(v, d, pad, run) in &points {
            for &(u, e, pad_b, run_b) in &points {
                if [pad, run].iter().any(|a| [pad_b, run_b].iter().any(|b| a.distance(b) < space)) {
                    self.access_near[v][d].push((u, e));
                }
            }
        }
        self
    }

    fn build(grid: &Grid, fp: &Footprints, m1_space: i64, m2_space: i64) -> Graph {
        let (nx, nr) = (grid.xs.len(), grid.rows.len());
        let total = 2 * nx * nr;
        let tracks: BTreeSet<usize> = grid.tracks.iter().copied().collect();
        let mut g = Graph {
            nx,
            nr,
            exists: vec![false; total],
            adj: vec![Vec::new(); total],
            near_wire: vec![Vec::new(); total],
            near_pad: vec![Vec::new(); total],
            near_via: vec![Vec::new(); total],
            pad_pad: Default::default(),
            near_cut: vec![Vec::new(); total],
            near_m2_pad: vec![Vec::new(); total],
            edge_ends: Vec::new(),
            access_holds: vec![[None, None]; total],
            access_rects: vec![[None, None]; total],
            access_near: vec![[Vec::new(), Vec::new()]; total],
        };
        for x in 0..nx {
            for r in 0..nr {
                let m1 = g.id(NodeLayer::Metal1, x, r);
                g.exists[m1] = true;
                if tracks.contains(&x) {
                    let m2 = g.id(NodeLayer::Metal2, x, r);
                    g.exists[m2] = true;
                }
            }
        }
        for (e, edge) in grid_edges(grid).iter().enumerate() {
            let a = g.id(edge.a.0, edge.a.1, edge.a.2);
            let b = g.id(edge.b.0, edge.b.1, edge.b.2);
            // horizontal Metal2 takes every track it crosses from the block router
            let cost = match edge.kind {
                EdgeKind::Metal1 => 2,
                EdgeKind::Metal2 if crate::route::horizontal_m2(edge) => 20,
                EdgeKind::Metal2 => 3,
                EdgeKind::Via1 => 8,
            };
            g.adj[a].push((b, e, cost));
            g.adj[b].push((a, e, cost));
            g.edge_ends.push((a, b, edge.kind));
        }
        let rect = |x: usize, r: usize, half: (i64, i64)| -> Rect { rect_at(grid.xs[x], grid.rows[r], half) };
        for i in 0..2 {
            for j in 0..2 {
                g.pad_pad[i][j] = vec![Vec::new(); total];
            }
        }
        for v in 0..total {
            if !g.exists[v] {
                continue;
            }
            let (layer, x, r) = g.at(v);
            let (wire, space) = if layer == NodeLayer::Metal1 { (fp.wire, m1_space) } else { (fp.m2_wire, m2_space) };
            let via = if layer == NodeLayer::Metal1 { fp.via_pad_m1 } else { fp.via_pad_m2 };
            for u in 0..total {
                if u == v || !g.exists[u] || g.at(u).0 != layer {
                    continue;
                }
                let (_, ux, ur) = g.at(u);
                let other = rect(ux, ur, wire);
                if rect(x, r, wire).distance(&other) < space as f64 {
                    g.near_wire[v].push(u);
                }
                if layer == NodeLayer::Metal1 && rect(x, r, fp.contact_pad).distance(&other) < space as f64 {
                    g.near_pad[v].push(u);
                }
                if rect(x, r, via).distance(&other) < space as f64 {
                    g.near_via[v].push(u);
                }
                if layer == NodeLayer::Metal1 {
                    let pads = [fp.contact_pad, fp.via_pad_m1];
                    for i in 0..2 {
                        for j in 0..2 {
                            if rect(x, r, pads[i]).distance(&rect(ux, ur, pads[j])) < space as f64 {
                                g.pad_pad[i][j][v].push(u);
                            }
                        }
                    }
                }
            }
        }
        g
    }
}

/// A routed net: its nodes, edges, chosen contact node a terminal, and access nodes.
#[derive(Clone, Default)]
struct Tree {
    nodes: BTreeSet<Node>,
    edges: BTreeSet<usize>,
    contacts: Vec<Node>,
    access: Vec<Node>,
    /// run direction of each access point (1 up) and the Metal2 nodes it holds
    access_dirs: Vec<usize>,
    held: BTreeSet<Node>,
    pads: BTreeSet<Node>,
    vias: BTreeSet<Node>,
}

struct Router<'a> {
    g: &'a Graph,
    grid: &'a Grid,
    nets: Vec<String>,
    terms: Vec<Vec<usize>>,
    ports: BTreeSet<String>,
    /// nets on each node, and pads (contact or via) on each node
    users: Vec<Vec<usize>>,
    pad_users: Vec<Vec<usize>>,
    via_users: Vec<Vec<usize>>,
    held_users: Vec<Vec<usize>>,
    /// nets with an access point on each Metal1 node, by run direction
    access_users: Vec<[Vec<usize>; 2]>,
    m2_bound: usize,
    /// grid columns each net may use
    windows: Vec<(usize, usize)>,
    fixed: Vec<Option<usize>>,
    /// gate column to its net and the index of its terminal there
    gate_of: BTreeMap<usize, (usize, usize)>,
    history: Vec<i64>,
    /// history of the horizontal Metal2 bound, raised each iteration that exceeds it
    m2_history: i64,
    present: i64,
    strict: bool,
    trees: Vec<Tree>,
}

impl<'a> Router<'a> {
    fn others(&self, v: Node, n: usize, list: &[Node]) -> i64 {
        let mut count = 0;
        for &u in list.iter().chain(std::iter::once(&v)) {
            count += self.users[u].iter().filter(|&&m| m != n).count() as i64;
            if self.fixed[u].is_some_and(|m| m != n) {
                return i64::MAX / 4;
            }
        }
        // pads of other nets that reach this node; a supply strap's pad never moves
        for &u in &self.g.near_pad[v] {
            if self.fixed[u].is_some_and(|m| m != n) {
                return i64::MAX / 4;
            }
            count += self.pad_users[u].iter().filter(|&&m| m != n).count() as i64;
        }
        // vias are kept on their Metal1 node, so a Metal2 node looks up its neighbours' vias there
        for &u in &self.g.near_via[v] {
            count += self.via_users[self.g.m1_of(u)].iter().filter(|&&m| m != n).count() as i64;
        }
        count
    }

    fn node_cost(&self, v: Node, n: usize) -> i64 {
        let o = self.others(v, n, &self.g.near_wire[v]);
        if o >= i64::MAX / 8 {
            return o;
        }
        let held = self.held_users[v].iter().filter(|&&m| m != n).count() as i64;
        (1 + self.history[v]).saturating_add(self.share(o + held, self.history[v]))
    }

    /// Price of `count` clashes with other nets at a place of history `h`; the history scales it,
    /// so a crowded place stays dear once present cost is capped. Strict routing forbids any clash.
    fn share(&self, count: i64, h: i64) -> i64 {
        if count <= 0 {
            0
        } else if self.strict || count >= i64::MAX / 8 {
            i64::MAX / 4
        } else {
            (1 + h).saturating_mul(self.present).saturating_mul(count)
        }
    }

    /// Cost of an access point's held Metal2 against other nets' wires and access points.
    fn hold_cost(&self, v: Node, d: usize, n: usize) -> i64 {
        let held = self.g.access_holds[v][d].as_deref().unwrap_or(&[]);
        let wires = held
            .iter()
            .map(|&u| self.history[u].saturating_add(self.share(self.users[u].iter().filter(|&&m| m != n).count() as i64, 0)))
            .fold(0i64, |a, b| a.saturating_add(b));
        wires.saturating_add(self.share(self.access_clashes(v, d, n), 0))
    }

    /// Access points of other nets whose pads or runs come within M2.b of this one's.
    fn access_clashes(&self, v: Node, d: usize, n: usize) -> i64 {
        self.g.access_near[v][d].iter().map(|&(u, e)| self.access_users[u][e].iter().filter(|&&m| m != n).count() as i64).sum()
    }

    fn pad_cost(&self, v: Node, n: usize, via: bool) -> i64 {
        let list = if via { &self.g.near_via[v] } else { &self.g.near_pad[v] };
        let mut o = self.others(v, n, list);
        if via && o < i64::MAX / 8 {
            let m2 = v + self.g.nx * self.g.nr;
            o = o.saturating_add(self.others(m2, n, &self.g.near_via[m2]));
        }
        if o >= i64::MAX / 8 {
            return o;
        }
        o = o.saturating_add(self.pad_clash(v, n, via));
        self.share(o, self.history[v])
    }

    /// Pads of other nets closer than the spacing rule to a pad of this kind at v.
    fn pad_clash(&self, v: Node, n: usize, via: bool) -> i64 {
        let i = via as usize;
        let mut count = 0;
        for (j, users) in [&self.pad_users, &self.via_users].into_iter().enumerate() {
            for &u in &self.g.pad_pad[i][j][v] {
                if j == 0 && self.fixed[u].is_some_and(|m| m != n) {
                    return i64::MAX / 4;
                }
                count += users[u].iter().filter(|&&m| m != n).count() as i64;
            }
        }
        count
    }

    /// Vias and access points that a via at v comes too close to: cuts of other nets and of `own`
    /// within V1.b, Metal2 pads of other nets within M2.b.
    fn cut_clash(&self, v: Node, n: usize, own: &BTreeSet<Node>) -> i64 {
        let other = |u: &Node| self.via_users[*u].iter().filter(|&&m| m != n).count() as i64;
        let cuts: i64 = self.g.near_cut[v].iter().map(|u| other(u) + own.contains(u) as i64).sum();
        cuts + self.g.near_m2_pad[v].iter().map(other).sum::<i64>()
    }

    fn horizontal(&self, e: usize) -> bool {
        let (a, b, kind) = self.g.edge_ends[e];
        kind == EdgeKind::Metal2 && self.g.at(a).1 != self.g.at(b).1
    }

    /// Horizontal Metal2 edges of every routed net.
    fn horizontal_count(&self) -> usize {
        self.trees.iter().map(|t| t.edges.iter().filter(|&&e| self.horizontal(e)).count()).sum()
    }

    fn via_cost(&self, v: Node, n: usize, own: &BTreeSet<Node>) -> i64 {
        self.share(self.cut_clash(v, n, own), self.history[v])
    }

    /// Cheapest path from the tree (or start nodes) to any target; returns the path as nodes and edges.
    fn search(&self, n: usize, starts: &[(Node, i64)], targets: &BTreeMap<Node, i64>, tree: &Tree) -> Option<(Vec<Node>, Vec<usize>, i64)> {
        let total = self.g.exists.len();
        let own = self.cuts_of(tree);
        // horizontal Metal2 past the cell's bound is priced like a shared node
        let horizontal = self.horizontal_count() + tree.edges.iter().filter(|&&e| self.horizontal(e)).count();
        let over = if horizontal >= self.m2_bound { self.share(1, self.m2_history) } else { self.m2_history };
        let mut dist = vec![i64::MAX; total];
        let mut back: Vec<Option<(Node, usize)>> = vec![None; total];
        let mut cost = vec![-1i64; total];
        let mut heap = BinaryHeap::new();
        for &(s, c) in starts {
            if c < dist[s] {
                dist[s] = c;
                heap.push(Reverse((c, s)));
            }
        }
        let mut best: Option<(i64, Node)> = None;
        while let Some(Reverse((d, v))) = heap.pop() {
            if d > dist[v] || best.is_some_and(|(b, _)| d >= b) {
                continue;
            }
            if let Some(&extra) = targets.get(&v) {
                let total_cost = d.saturating_add(extra);
                if best.is_none_or(|(b, _)| total_cost < b) {
                    best = Some((total_cost, v));
                }
            }
            for &(u, e, base) in &self.g.adj[v] {
                let ux = self.g.at(u).1;
                if ux < self.windows[n].0 || ux > self.windows[n].1 {
                    continue;
                }
                if cost[u] < 0 {
                    cost[u] = self.node_cost(u, n);
                }
                let mut step = base.saturating_add(cost[u]);
                if self.g.edge_ends[e].2 == EdgeKind::Via1 {
                    let m1 = if self.g.at(u).0 == NodeLayer::Metal1 { u } else { v };
                    step = step.saturating_add(self.pad_cost(m1, n, true)).saturating_add(self.via_cost(m1, n, &own));
                } else if over > 0 && self.horizontal(e) {
                    step = step.saturating_add(over);
                }
                let nd = d.saturating_add(step);
                if nd < dist[u] && nd < i64::MAX / 8 {
                    dist[u] = nd;
                    back[u] = Some((v, e));
                    heap.push(Reverse((nd, u)));
                }
            }
        }
        let (cost, mut v) = best?;
        let mut nodes = vec![v];
        let mut edges = Vec::new();
        while let Some((p, e)) = back[v] {
            nodes.push(p);
            edges.push(e);
            v = p;
        }
        Some((nodes, edges, cost))
    }

    /// Pad row of a gate column as the routed trees hold it, from `own` for the net being routed.
    fn gate_row(&self, k: usize, n: usize, own: &BTreeMap<usize, usize>) -> Option<usize> {
        let &(m, i) = self.gate_of.get(&k)?;
        if m == n {
            return own.get(&k).copied();
        }
        self.trees[m].contacts.get(i).map(|&v| v % self.g.nr)
    }

    /// Narrow neighbours of gate column k that hold their pad on row r.
    fn row_clash(&self, k: usize, r: usize, n: usize, own: &BTreeMap<usize, usize>) -> i64 {
        let mut count = 0;
        for &(a, b) in &self.grid.narrow {
            let other = if a == k { b } else if b == k { a } else { continue };
            if self.gate_row(other, n, own) == Some(r) {
                count += 1;
            }
        }
        count
    }

    fn candidates(&self, t: usize, n: usize, own: &BTreeMap<usize, usize>) -> BTreeMap<Node, i64> {
        let term = &self.grid.terminals[t];
        let x = self.grid.xs.binary_search(&term.x).unwrap();
        let column = self.grid.narrow_column(term);
        let mut out = BTreeMap::new();
        for &r in &term.rows {
            let v = self.g.id(NodeLayer::Metal1, x, r);
            let mut c = self.pad_cost(v, n, false);
            // gates too close for pads in one row take different rows
            if let Some(k) = column {
                c = c.saturating_add(self.share(self.row_clash(k, r, n, own), self.history[v]));
            }
            if c < i64::MAX / 8 {
                out.insert(v, c);
            }
        }
        out
    }

    /// Metal1 nodes of a tree's vias and access points.
    fn cuts_of(&self, tree: &Tree) -> BTreeSet<Node> {
        let mut cuts: BTreeSet<Node> = tree.access.iter().copied().collect();
        for &e in &tree.edges {
            let (a, b, kind) = self.g.edge_ends[e];
            if kind == EdgeKind::Via1 {
                cuts.insert(if self.g.at(a).0 == NodeLayer::Metal1 { a } else { b });
            }
        }
        cuts
    }

    fn route_net(&mut self, n: usize) -> bool {
        let mut tree = Tree::default();
        let terms = self.terms[n].clone();
        let mut chosen = vec![None; terms.len()];
        let mut own_rows = BTreeMap::new();
        let first = self.candidates(terms[0], n, &own_rows);
        if first.is_empty() {
            return false;
        }

        // the first search starts from every contact row of the first terminal
        let mut remaining: Vec<usize> = (1..terms.len()).collect();
        if remaining.is_empty() {
            let (&root, _) = first.iter().min_by_key(|(_, c)| **c).unwrap();
            chosen[0] = Some(root);
            tree.nodes.insert(root);
        }
        while !remaining.is_empty() {
            let starts: Vec<(Node, i64)> = if tree.nodes.is_empty() {
                first.iter().map(|(&v, &c)| (v, c.saturating_add(self.node_cost(v, n)))).collect()
            } else {
                tree.nodes.iter().map(|&v| (v, 0)).collect()
            };
            let mut targets = BTreeMap::new();
            let mut owner = BTreeMap::new();
            for &i in &remaining {
                for (v, c) in self.candidates(terms[i], n, &own_rows) {
                    if targets.get(&v).is_none_or(|&b| c < b) {
                        targets.insert(v, c);
                        owner.insert(v, i);
                    }
                }
            }
            let Some((nodes, edges, _)) = self.search(n, &starts, &targets, &tree) else { return false };
            if chosen[0].is_none() {
                let root = *nodes.last().unwrap();
                chosen[0] = Some(root);
                if let Some(k) = self.grid.narrow_column(&self.grid.terminals[terms[0]]) {
                    own_rows.insert(k, root % self.g.nr);
                }
            }
            let reached = nodes[0];
            let i = owner[&reached];
            chosen[i] = Some(reached);
            remaining.retain(|&j| j != i);
            if let Some(k) = self.grid.narrow_column(&self.grid.terminals[terms[i]]) {
                own_rows.insert(k, reached % self.g.nr);
            }
            tree.nodes.extend(nodes);
            tree.edges.extend(edges);
        }
        // pins reach two Metal2 tracks: each access point is a search target, priced with its pad and run
        if self.ports.contains(&self.nets[n]) {
            for _ in 0..2 {
                let starts: Vec<(Node, i64)> = tree.nodes.iter().map(|&v| (v, 0)).collect();
                let taken: BTreeSet<usize> = tree.access.iter().map(|&v| self.g.at(v).1).collect();
                let cuts = self.cuts_of(&tree);
                let mut targets = BTreeMap::new();
                let mut dirs = BTreeMap::new();
                let (lo, hi) = self.windows[n];
                for &x in self.grid.tracks.iter().filter(|&&x| !taken.contains(&x) && x >= lo && x <= hi) {
                    for r in 0..self.g.nr {
                        let v = self.g.id(NodeLayer::Metal1, x, r);
                        for d in 0..2 {
                            if self.g.access_holds[v][d].is_none() {
                                continue;
                            }
                            let c = self.pad_cost(v, n, true).saturating_add(self.hold_cost(v, d, n)).saturating_add(self.via_cost(v, n, &cuts));
                            if c < i64::MAX / 8 && targets.get(&v).is_none_or(|&b| c < b) {
                                targets.insert(v, c);
                                dirs.insert(v, d);
                            }
                        }
                    }
                }
                let Some((nodes, edges, _)) = self.search(n, &starts, &targets, &tree) else { return false };
                let v = nodes[0];
                let d = dirs[&v];
                tree.nodes.extend(nodes);
                tree.edges.extend(edges);
                tree.access.push(v);
                tree.access_dirs.push(d);
                tree.held.extend(self.g.access_holds[v][d].iter().flatten().copied());
            }
        }
        tree.contacts = chosen.into_iter().map(|c| c.unwrap()).collect();
        self.commit(n, tree);
        true
    }

    /// Record a routed tree on the nodes it takes.
    fn commit(&mut self, n: usize, mut tree: Tree) {
        for &e in &tree.edges {
            let (a, b, kind) = self.g.edge_ends[e];
            if kind == EdgeKind::Via1 {
                tree.vias.insert(if self.g.at(a).0 == NodeLayer::Metal1 { a } else { b });
            }
        }
        tree.pads = tree.contacts.iter().copied().collect();
        for &v in &tree.nodes {
            self.users[v].push(n);
        }
        for &v in &tree.pads {
            self.pad_users[v].push(n);
        }
        for &v in tree.vias.iter().chain(tree.access.iter()) {
            self.via_users[v].push(n);
        }
        for &v in &tree.held {
            self.held_users[v].push(n);
        }
        for (i, &v) in tree.access.iter().enumerate() {
            self.access_users[v][tree.access_dirs[i]].push(n);
        }
        self.trees[n] = tree;
    }

    fn describe(&self, v: Node, why: &BTreeSet<&'static str>) -> String {
        let (layer, x, r) = self.g.at(v);
        let names = |list: &[usize]| list.iter().map(|&n| self.nets[n].as_str()).collect::<Vec<_>>().join(",");
        let near: BTreeSet<usize> = self.g.near_wire[v].iter().flat_map(|&u| self.users[u].iter().copied()).collect();
        format!(
            "{:?} x{} r{}: wire {} pad {} via {} held {} near {} ({})",
            layer,
            x,
            r,
            names(&self.users[v]),
            names(&self.pad_users[v]),
            names(&self.via_users[v]),
            names(&self.held_users[v]),
            names(&near.into_iter().collect::<Vec<_>>()),
            why.iter().copied().collect::<Vec<_>>().join(", ")
        )
    }

    /// Nets with metal on or next to a congested node.
    fn touching(&self, congested: &BTreeSet<Node>) -> Vec<usize> {
        (0..self.trees.len())
            .filter(|&n| {
                let tree = &self.trees[n];
                tree.nodes
                    .iter()
                    .chain(tree.held.iter())
                    .any(|&v| congested.contains(&v) || self.g.near_wire[v].iter().any(|u| congested.contains(u)))
            })
            .collect()
    }

    /// Re-route the given nets with every clash forbidden where they can, in a few orders from the
    /// seed's stream; keep the first routing with fewer congested nodes, or else put the nets back.
    /// True when the routing is then free of congestion.
    fn settle(&mut self, nets: &[usize], state: &mut u64, orders: usize) -> bool {
        let saved: Vec<(usize, Tree)> = nets.iter().map(|&n| (n, self.trees[n].clone())).collect();
        let before = self.conflicts().len();
        let mut order = nets.to_vec();
        for _ in 0..orders {
            for &n in &order {
                self.rip_up(n);
            }
            // a net with no clean path takes the cheapest one that clashes
            let mut routed = true;
            for &n in &order {
                self.strict = true;
                let clean = self.route_net(n);
                self.strict = false;
                if !clean && !self.route_net(n) {
                    routed = false;
                    break;
                }
            }
            if routed {
                let after = self.conflicts().len();
                if after < before {
                    return after == 0;
                }
            }
            for &n in &order {
                self.rip_up(n);
            }
            for (n, tree) in &saved {
                self.commit(*n, tree.clone());
            }
            shuffle(&mut order, state);
        }
        false
    }

    fn rip_up(&mut self, n: usize) {
        let tree = std::mem::take(&mut self.trees[n]);
        for &v in &tree.nodes {
            self.users[v].retain(|&m| m != n);
        }
        for &v in &tree.pads {
            self.pad_users[v].retain(|&m| m != n);
        }
        for &v in tree.vias.iter().chain(tree.access.iter()) {
            self.via_users[v].retain(|&m| m != n);
        }
        for &v in &tree.held {
            self.held_users[v].retain(|&m| m != n);
        }
        for (&v, &d) in tree.access.iter().zip(tree.access_dirs.iter()) {
            self.access_users[v][d].retain(|&m| m != n);
        }
    }

    /// Each node where two nets come too close, with the rules broken there; empty when the routing
    /// is legal as far as the router sees.
    fn conflicts(&self) -> BTreeMap<Node, BTreeSet<&'static str>> {
        let mut out: BTreeMap<Node, BTreeSet<&'static str>> = BTreeMap::new();
        let mut mark = |v: Node, why: &'static str| {
            out.entry(v).or_default().insert(why);
        };
        // past the cell's bound every horizontal Metal2 edge counts as congested
        let horizontal: Vec<usize> = self.trees.iter().flat_map(|t| t.edges.iter().copied()).filter(|&e| self.horizontal(e)).collect();
        if horizontal.len() > self.m2_bound {
            for e in horizontal {
                let (a, b, _) = self.g.edge_ends[e];
                mark(a, "m2 bound");
                mark(b, "m2 bound");
            }
        }
        for (n, tree) in self.trees.iter().enumerate() {
            for &v in &tree.nodes {
                if self.others(v, n, &self.g.near_wire[v]) > 0 {
                    mark(v, "wire");
                }
                if tree.pads.contains(&v) && self.others(v, n, &self.g.near_pad[v]).saturating_add(self.pad_clash(v, n, false)) > 0 {
                    mark(v, "contact pad");
                }
                if (tree.vias.contains(&v) || tree.access.contains(&v)) && self.pad_cost(v, n, true) > 0 {
                    mark(v, "via pad");
                }
            }
            // held Metal2 of an access point against other nets' wires and held places
            for (i, &v) in tree.access.iter().enumerate() {
                let held = self.g.access_holds[v][tree.access_dirs[i]].as_deref().unwrap_or(&[]);
                for &u in held {
                    if self.users[u].iter().any(|&m| m != n) {
                        mark(v, "access run");
                        mark(u, "access run");
                    }
                }
                if self.access_clashes(v, tree.access_dirs[i], n) > 0 {
                    mark(v, "access clash");
                }
            }
            // cuts of any two vias or access points, one net's own included, keep V1.b, and
            // Metal2 pads of two nets keep M2.b
            for &v in tree.vias.iter().chain(tree.access.iter()) {
                if self.g.near_cut[v].iter().any(|&u| !self.via_users[u].is_empty()) {
                    mark(v, "V1.b");
                }
                if self.g.near_m2_pad[v].iter().any(|&u| self.via_users[u].iter().any(|&m| m != n)) {
                    mark(v, "M2.b pad");
                }
            }
        }
        // close gate neighbours with pads on one row break Gat.b
        for &(a, b) in &self.grid.narrow {
            let (Some(&(m, i)), Some(&(l, j))) = (self.gate_of.get(&a), self.gate_of.get(&b)) else { continue };
            let (Some(&u), Some(&v)) = (self.trees[m].contacts.get(i), self.trees[l].contacts.get(j)) else { continue };
            if u % self.g.nr == v % self.g.nr {
                mark(u, "Gat.b rows");
                mark(v, "Gat.b rows");
            }
        }
        out
    }
}

impl Grid {
    /// The gate column of a gate terminal, for the pad-row rule of close neighbours.
    pub fn narrow_column(&self, t: &crate::route::Terminal) -> Option<usize> {
        if !t.gate {
            return None;
        }
        t.name.trim_start_matches("gate_k").parse().ok()
    }
}

/// The router's answer: a legal routing, or where none was found its least congested one.
pub struct Hint {
    pub values: BTreeMap<String, i64>,
    pub seed: u64,
    pub iterations: usize,
    pub congested: usize,
    /// each congested node with the nets on it and near it, for reading a cell that did not route
    pub conflicts: Vec<String>,
}

/// Route every net by negotiated congestion; the least congested state over all seeds is kept,
/// and a legal one ends the search.
pub fn hint(
    problem: &Problem,
    grid: &Grid,
    fp: &Footprints,
    spaces: (i64, i64, i64),
    m2_bound: usize,
    margin: Option<usize>,
    model: &Model,
    nets: &[String],
) -> Option<Hint> {
    let g = Graph::new(grid, fp, spaces);
    let ports: BTreeSet<String> = problem.ports.iter().filter(|p| !Problem::is_supply(p)).cloned().collect();
    let mut routed = Vec::new();
    for (n, net) in nets.iter().enumerate() {
        if Problem::is_supply(net) {
            continue;
        }
        let terms: Vec<usize> = (0..grid.terminals.len()).filter(|&t| &grid.terminals[t].net == net).collect();
        if terms.len() >= 2 || (ports.contains(net) && !terms.is_empty()) {
            routed.push(n);
        }
    }
    let mut gate_of = BTreeMap::new();
    for (n, net) in nets.iter().enumerate() {
        let terms = (0..grid.terminals.len()).filter(|&t| &grid.terminals[t].net == net);
        for (i, t) in terms.enumerate() {
            if let Some(k) = grid.narrow_column(&grid.terminals[t]) {
                gate_of.insert(k, (n, i));
            }
        }
    }

    let windows: Vec<(usize, usize)> = nets.iter().map(|net| grid.window(net, margin, ports.contains(net))).collect();
    let terms: Vec<Vec<usize>> =
        nets.iter().map(|net| (0..grid.terminals.len()).filter(|&t| &grid.terminals[t].net == net).collect()).collect();

    let mut best: Option<Hint> = None;
    for seed in SEEDS {
        let total = g.exists.len();
        let mut fixed = vec![None; total];
        for (x, r, net) in &grid.fixed {
            fixed[g.id(NodeLayer::Metal1, *x, *r)] = nets.iter().position(|m| m == net);
        }
        let mut router = Router {
            g: &g,
            grid,
            nets: nets.to_vec(),
            terms: terms.clone(),
            ports: ports.clone(),
            users: vec![Vec::new(); total],
            pad_users: vec![Vec::new(); total],
            via_users: vec![Vec::new(); total],
            held_users: vec![Vec::new(); total],
            access_users: vec![[Vec::new(), Vec::new()]; total],
            m2_bound,
            windows: windows.clone(),
            fixed,
            gate_of: gate_of.clone(),
            history: vec![0; total],
            m2_history: 0,
            strict: false,
            present: 1,
            trees: vec![Tree::default(); nets.len()],
        };
        // fixed supply pads block their neighbourhoods
        for (x, r, net) in &grid.fixed {
            let v = g.id(NodeLayer::Metal1, *x, *r);
            let n = nets.iter().position(|m| m == net).unwrap();
            router.pad_users[v].push(n);
        }
        let mut order = routed.clone();
        let mut state = next(seed);
        shuffle(&mut order, &mut state);
        let mut outcome = String::new();
        if let Some(&n) = order.iter().find(|&&n| !router.route_net(n)) {
            println!("  router: seed {}: net {} found no path", seed, nets[n]);
            continue;
        }
        for iteration in 0..ITERATIONS {
            let conflicts = router.conflicts();
            let congested: BTreeSet<Node> = conflicts.keys().copied().collect();
            // the model has the last word on a routing the router finds legal
            if congested.is_empty() {
                let values = values(&router, grid, model, nets);
                let broken = model.violations(&values).len();
                if broken == 0 {
                    return Some(Hint { values, seed, iterations: iteration + 1, congested: 0, conflicts: Vec::new() });
                }
                outcome = format!("a routing without congestion breaks {} rows of the model in iteration {}", broken, iteration + 1);
                break;
            }
            if best.as_ref().is_none_or(|b| congested.len() < b.congested) {
                let conflicts = conflicts.iter().map(|(&v, why)| router.describe(v, why)).collect();
                best = Some(Hint { values: values(&router, grid, model, nets), seed, iterations: iteration + 1, congested: congested.len(), conflicts });
            }
            outcome = format!("{} nodes still congested after {} iterations", congested.len(), iteration + 1);
            // near the end, the nets at the conflicts first try clean paths among themselves
            let touched = router.touching(&congested);
            if congested.len() <= SETTLE_NODES && router.settle(&touched, &mut state, SETTLE_ORDERS) {
                continue;
            }

            // negotiation prices
            for &v in &congested {
                router.history[v] += HISTORY_STEP;
            }
            if router.horizontal_count() > m2_bound {
                router.m2_history += HISTORY_STEP;
            }
            router.present = (router.present * PRESENT_GROWTH / 100 + 1).min(PRESENT_CAP);

            // a fresh net order from the seed; the nets at the conflicts are ripped up and re-routed in
            // place, and every net at each full round
            shuffle(&mut order, &mut state);
            let full = iteration % FULL_ROUND == FULL_ROUND - 1;
            let mut failed = None;
            for &n in &order {
                if !full && !touched.contains(&n) {
                    continue;
                }
                router.rip_up(n);
                if !router.route_net(n) {
                    failed = Some(n);
                    break;
                }
            }
            if let Some(n) = failed {
                outcome = format!("net {} found no path in iteration {}", nets[n], iteration + 1);
                break;
            }
        }
        println!("  router: seed {}: {}", seed, outcome);
    }
    best
}

/// One step of the seeds' linear congruential generator.
fn next(state: u64) -> u64 {
    state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407)
}

/// A net order shuffled from the generator's state, which moves on.
fn shuffle(order: &mut [usize], state: &mut u64) {
    for i in (1..order.len()).rev() {
        *state = next(*state);
        order.swap(i, (*state >> 33) as usize % (i + 1));
    }
}

/// Every variable of the model, set from the routed trees.
fn values(router: &Router, grid: &Grid, model: &Model, nets: &[String]) -> BTreeMap<String, i64> {
    let g = router.g;
    let edges = grid_edges(grid);
    let mut ones: BTreeSet<String> = BTreeSet::new();
    let mut counts: BTreeMap<String, i64> = BTreeMap::new();
    for (n, tree) in router.trees.iter().enumerate() {
        let net = &nets[n];
        if tree.contacts.is_empty() {
            continue;
        }
        for &v in &tree.nodes {
            let (l, x, r) = g.at(v);
            ones.insert(occ_name(l, x, r, net));
        }
        for &e in &tree.edges {
            ones.insert(use_name(net, e, &edges[e]));
        }
        let terms = &router.terms[n];
        for (i, &t) in terms.iter().enumerate() {
            let (_, _, r) = g.at(tree.contacts[i]);
            ones.insert(contact_name(net, &grid.terminals[t].name, r));
        }
        for (a, &v) in tree.access.iter().enumerate() {
            let (_, x, r) = g.at(v);
            ones.insert(access_name(a, net, x, r));
            ones.insert(run_name(a, net, x, r, tree.access_dirs[a] == 1));
        }
        // one flow along the tree from the first terminal's contact: each edge carries the sinks beyond it
        let root = tree.contacts[0];
        let mut sinks: Vec<Node> = tree.contacts[1..].to_vec();
        sinks.extend(tree.access.iter().copied());
        let mut parent: BTreeMap<Node, (Node, usize)> = BTreeMap::new();
        let mut queue = std::collections::VecDeque::from([root]);
        let mut seen = BTreeSet::from([root]);
        while let Some(v) = queue.pop_front() {
            for &(u, e, _) in &g.adj[v] {
                if tree.edges.contains(&e) && seen.insert(u) {
                    parent.insert(u, (v, e));
                    queue.push_back(u);
                }
            }
        }
        let (_, rx, rr) = g.at(root);
        counts.insert(inject_name(net, rx, rr), sinks.len() as i64);
        for (i, &contact) in tree.contacts.iter().enumerate().skip(1) {
            let (_, sx, sr) = g.at(contact);
            ones.insert(take_name(net, &format!("t{}", i), sx, sr));
        }
        let mut carried: BTreeMap<(usize, usize), i64> = BTreeMap::new();
        for &sink in &sinks {
            let mut v = sink;
            while let Some(&(p, e)) = parent.get(&v) {
                let (a, _, _) = g.edge_ends[e];
                *carried.entry((e, if a == p { 0 } else { 1 })).or_insert(0) += 1;
                v = p;
            }
        }
        for (&(e, dir), &count) in &carried {
            counts.insert(flow_name(net, e, dir), count);
            if dir == 0 {
                ones.insert(dir_name(net, e));
            }
        }
    }
    for (x, r, net) in &grid.fixed {
        ones.insert(occ_name(NodeLayer::Metal1, *x, *r, net));
    }
    let mut out = BTreeMap::new();
    for v in 0..model.num_vars() {
        out.insert(model.name(v).to_string(), 0);
    }
    for one in ones {
        if let Some(v) = model.get(&one) {
            out.insert(model.name(v).to_string(), 1);
        }
    }
    for (name, count) in counts {
        if let Some(v) = model.get(&name) {
            out.insert(model.name(v).to_string(), count);
        }
    }
    out
}
