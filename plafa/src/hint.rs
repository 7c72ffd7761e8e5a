// ============================================================================
// hint.rs  --  negotiated-congestion router that hints the routing model
// ============================================================================

use crate::geom::Rect;
use crate::lp::Model;
use crate::place::Problem;
use crate::route::{access_name, access_run, contact_name, grid_edges, occ_name, rect_at, run_name, use_name, EdgeKind, Footprints, Grid, NodeLayer};
use std::cmp::Reverse;
use std::collections::{BTreeMap, BTreeSet, BinaryHeap};

/// Net orders tried, one a seed; the first that routes without conflict gives the hint.
pub const SEEDS: [u64; 4] = [1, 2, 3, 4];
const ITERATIONS: usize = 150;
const PRESENT_CAP: i64 = 10_000;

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
    edge_ends: Vec<(Node, Node, EdgeKind)>,
    /// Metal2 nodes that an access point at this Metal1 node holds, for a run down and a run up
    access_holds: Vec<[Option<Vec<Node>>; 2]>,
    /// Metal2 pad and run of an access point at this Metal1 node, down and up
    access_rects: Vec<[Option<(Rect, Rect)>; 2]>,
    m2_space: i64,
}

impl Graph {
    fn id(&self, layer: NodeLayer, x: usize, r: usize) -> Node {
        (if layer == NodeLayer::Metal1 { 0 } else { self.nx * self.nr }) + x * self.nr + r
    }
    fn at(&self, v: Node) -> (NodeLayer, usize, usize) {
        let layer = if v < self.nx * self.nr { NodeLayer::Metal1 } else { NodeLayer::Metal2 };
        let i = v % (self.nx * self.nr);
        (layer, i / self.nr, i % self.nr)
    }

    fn new(grid: &Grid, fp: &Footprints, m1_space: i64, m2_space: i64) -> Graph {
        let graph = Graph::build(grid, fp, m1_space, m2_space);
        graph.with_access(grid, fp, m2_space)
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
            edge_ends: Vec::new(),
            access_holds: vec![[None, None]; total],
            access_rects: vec![[None, None]; total],
            m2_space,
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
    m2_bound: usize,
    fixed: Vec<Option<usize>>,
    history: Vec<i64>,
    present: i64,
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
        for &u in &self.g.near_via[v] {
            count += self.via_users[u].iter().filter(|&&m| m != n).count() as i64;
        }
        count
    }

    fn node_cost(&self, v: Node, n: usize) -> i64 {
        let o = self.others(v, n, &self.g.near_wire[v]);
        if o >= i64::MAX / 8 {
            return o;
        }
        let held = self.held_users[v].iter().filter(|&&m| m != n).count() as i64;
        1 + self.history[v] + self.present * (o + held)
    }

    /// Cost of an access point's held Metal2 against other nets' wires and access points.
    fn hold_cost(&self, v: Node, d: usize, n: usize) -> i64 {
        let held = self.g.access_holds[v][d].as_deref().unwrap_or(&[]);
        let wires: i64 = held
            .iter()
            .map(|&u| self.history[u] + self.present * self.users[u].iter().filter(|&&m| m != n).count() as i64)
            .sum();
        wires + self.present * self.access_clashes(v, d, n)
    }

    /// Access points of other nets whose pads or runs come within M2.b of this one's.
    fn access_clashes(&self, v: Node, d: usize, n: usize) -> i64 {
        let Some((pad, run)) = self.g.access_rects[v][d] else { return 0 };
        let space = self.g.m2_space as f64;
        let mut count = 0;
        for (m, tree) in self.trees.iter().enumerate() {
            if m == n {
                continue;
            }
            for (i, &u) in tree.access.iter().enumerate() {
                let Some((pad_b, run_b)) = self.g.access_rects[u][tree.access_dirs[i]] else { continue };
                if [pad, run].iter().any(|a| [pad_b, run_b].iter().any(|b| a.distance(b) < space)) {
                    count += 1;
                }
            }
        }
        count
    }

    fn pad_cost(&self, v: Node, n: usize, via: bool) -> i64 {
        let list = if via { &self.g.near_via[v] } else { &self.g.near_pad[v] };
        let mut o = self.others(v, n, list);
        if o >= i64::MAX / 8 {
            return o;
        }
        o = o.saturating_add(self.pad_clash(v, n, via));
        if o >= i64::MAX / 8 {
            return o;
        }
        self.present * o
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

    /// Cheapest path from the tree (or start nodes) to any target; returns the path as nodes and edges.
    fn search(&self, n: usize, starts: &[(Node, i64)], targets: &BTreeMap<Node, i64>) -> Option<(Vec<Node>, Vec<usize>, i64)> {
        let total = self.g.exists.len();
        let mut dist = vec![i64::MAX; total];
        let mut back: Vec<Option<(Node, usize)>> = vec![None; total];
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
                let mut step = base + self.node_cost(u, n);
                if self.g.edge_ends[e].2 == EdgeKind::Via1 {
                    let m1 = if self.g.at(u).0 == NodeLayer::Metal1 { u } else { v };
                    step = step.saturating_add(self.pad_cost(m1, n, true));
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

    fn candidates(&self, t: usize, n: usize, taken_rows: &BTreeMap<usize, usize>) -> BTreeMap<Node, i64> {
        let term = &self.grid.terminals[t];
        let x = self.grid.xs.binary_search(&term.x).unwrap();
        let column = self.grid.narrow_column(term);
        let mut out = BTreeMap::new();
        for &r in &term.rows {
            // gates too close for pads in one row take different rows
            if let Some(k) = column {
                if self.grid.narrow.iter().any(|&(a, b)| (a == k && taken_rows.get(&b) == Some(&r)) || (b == k && taken_rows.get(&a) == Some(&r))) {
                    continue;
                }
            }
            let v = self.g.id(NodeLayer::Metal1, x, r);
            let c = self.pad_cost(v, n, false);
            if c < i64::MAX / 8 {
                out.insert(v, c);
            }
        }
        out
    }

    fn route_net(&mut self, n: usize, taken_rows: &mut BTreeMap<usize, usize>) -> bool {
        let mut tree = Tree::default();
        let terms = self.terms[n].clone();
        let mut chosen = vec![None; terms.len()];
        let first = self.candidates(terms[0], n, taken_rows);
        let Some((&root, _)) = first.iter().min_by_key(|(_, c)| **c) else { return false };
        chosen[0] = Some(root);
        tree.nodes.insert(root);
        let mut remaining: Vec<usize> = (1..terms.len()).collect();
        while !remaining.is_empty() {
            let starts: Vec<(Node, i64)> = tree.nodes.iter().map(|&v| (v, 0)).collect();
            let mut targets = BTreeMap::new();
            let mut owner = BTreeMap::new();
            for &i in &remaining {
                for (v, c) in self.candidates(terms[i], n, taken_rows) {
                    targets.insert(v, c);
                    owner.insert(v, i);
                }
            }
            let Some((nodes, edges, _)) = self.search(n, &starts, &targets) else { return false };
            let reached = nodes[0];
            let i = owner[&reached];
            chosen[i] = Some(reached);
            remaining.retain(|&j| j != i);
            if let Some(k) = self.grid.narrow_column(&self.grid.terminals[terms[i]]) {
                taken_rows.insert(k, reached % self.g.nr);
            }
            tree.nodes.extend(nodes);
            tree.edges.extend(edges);
        }
        if let Some(k) = self.grid.narrow_column(&self.grid.terminals[terms[0]]) {
            taken_rows.insert(k, root % self.g.nr);
        }
        // pins reach two Metal2 tracks: each access point is a search target, priced with its pad and run
        if self.ports.contains(&self.nets[n]) {
            for _ in 0..2 {
                let starts: Vec<(Node, i64)> = tree.nodes.iter().map(|&v| (v, 0)).collect();
                let taken: BTreeSet<usize> = tree.access.iter().map(|&v| self.g.at(v).1).collect();
                let mut targets = BTreeMap::new();
                let mut dirs = BTreeMap::new();
                for &x in self.grid.tracks.iter().filter(|x| !taken.contains(x)) {
                    for r in 0..self.g.nr {
                        let v = self.g.id(NodeLayer::Metal1, x, r);
                        for d in 0..2 {
                            if self.g.access_holds[v][d].is_none() {
                                continue;
                            }
                            let c = self.pad_cost(v, n, true).saturating_add(self.hold_cost(v, d, n));
                            if c < i64::MAX / 8 && targets.get(&v).is_none_or(|&b| c < b) {
                                targets.insert(v, c);
                                dirs.insert(v, d);
                            }
                        }
                    }
                }
                let Some((nodes, edges, _)) = self.search(n, &starts, &targets) else { return false };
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
        self.trees[n] = tree;
        true
    }

    fn describe(&self, v: Node) -> String {
        let (layer, x, r) = self.g.at(v);
        let names = |list: &[usize]| list.iter().map(|&n| self.nets[n].as_str()).collect::<Vec<_>>().join(",");
        let near: BTreeSet<usize> = self.g.near_wire[v].iter().flat_map(|&u| self.users[u].iter().copied()).collect();
        format!(
            "{:?} x{} r{}: wire {} pad {} via {} held {} near {}",
            layer,
            x,
            r,
            names(&self.users[v]),
            names(&self.pad_users[v]),
            names(&self.via_users[v]),
            names(&self.held_users[v]),
            names(&near.into_iter().collect::<Vec<_>>())
        )
    }

    fn rip_up(&mut self, n: usize) {
        for list in self.users.iter_mut().chain(self.pad_users.iter_mut()).chain(self.via_users.iter_mut()).chain(self.held_users.iter_mut()) {
            list.retain(|&m| m != n);
        }
        self.trees[n] = Tree::default();
    }

    /// Nodes where two nets come too close; empty when the routing is legal as far as the router sees.
    fn congested(&self) -> BTreeSet<Node> {
        let mut out = BTreeSet::new();
        // past the cell's bound every horizontal Metal2 edge counts as congested
        let horizontal: Vec<usize> = self
            .trees
            .iter()
            .flat_map(|t| t.edges.iter().copied())
            .filter(|&e| {
                let (a, b, kind) = self.g.edge_ends[e];
                kind == EdgeKind::Metal2 && self.g.at(a).1 != self.g.at(b).1
            })
            .collect();
        if horizontal.len() > self.m2_bound {
            for e in horizontal {
                let (a, b, _) = self.g.edge_ends[e];
                out.insert(a);
                out.insert(b);
            }
        }
        for (n, tree) in self.trees.iter().enumerate() {
            for &v in &tree.nodes {
                let mut o = self.others(v, n, &self.g.near_wire[v]);
                if tree.pads.contains(&v) {
                    o = o.saturating_add(self.others(v, n, &self.g.near_pad[v])).saturating_add(self.pad_clash(v, n, false));
                }
                if tree.vias.contains(&v) || tree.access.contains(&v) {
                    o = o.saturating_add(self.others(v, n, &self.g.near_via[v])).saturating_add(self.pad_clash(v, n, true));
                }
                if o > 0 {
                    out.insert(v);
                }
            }
            // held Metal2 of an access point against other nets' wires and held places
            for (i, &v) in tree.access.iter().enumerate() {
                let held = self.g.access_holds[v][tree.access_dirs[i]].as_deref().unwrap_or(&[]);
                for &u in held {
                    if self.users[u].iter().any(|&m| m != n) {
                        out.insert(v);
                        out.insert(u);
                    }
                }
                if self.access_clashes(v, tree.access_dirs[i], n) > 0 {
                    out.insert(v);
                }
            }
            // vias of one net on neighbouring rows of one track break V1.b
            for &v in &tree.vias {
                for (m, other) in self.trees.iter().enumerate() {
                    for &u in &other.vias {
                        if (m != n || u > v) && u != v && self.g.near_wire[v].contains(&u) && self.g.at(u).1 == self.g.at(v).1 {
                            out.insert(v);
                        }
                    }
                }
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
pub fn hint(problem: &Problem, grid: &Grid, fp: &Footprints, spaces: (i64, i64, i64), m2_bound: usize, model: &Model, nets: &[String]) -> Option<Hint> {
    let g = Graph::new(grid, fp, spaces.0, spaces.1);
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
            terms: nets
                .iter()
                .map(|net| (0..grid.terminals.len()).filter(|&t| &grid.terminals[t].net == net).collect())
                .collect(),
            ports: ports.clone(),
            users: vec![Vec::new(); total],
            pad_users: vec![Vec::new(); total],
            via_users: vec![Vec::new(); total],
            held_users: vec![Vec::new(); total],
            m2_bound,
            fixed,
            history: vec![0; total],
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
        let mut state = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        for i in (1..order.len()).rev() {
            state = state.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
            order.swap(i, (state >> 33) as usize % (i + 1));
        }
        let mut outcome = String::new();
        for iteration in 0..ITERATIONS {
            let mut taken_rows = BTreeMap::new();
            for &n in &order {
                router.rip_up(n);
            }
            if let Some(&n) = order.iter().find(|&&n| !router.route_net(n, &mut taken_rows)) {
                outcome = format!("net {} found no path in iteration {}", nets[n], iteration + 1);
                break;
            }
            let congested = router.congested();
            if best.as_ref().is_none_or(|b| congested.len() < b.congested) {
                let conflicts = congested.iter().map(|&v| router.describe(v)).collect();
                best = Some(Hint { values: values(&router, grid, model, nets), seed, iterations: iteration + 1, congested: congested.len(), conflicts });
            }
            if congested.is_empty() {
                return best;
            }
            outcome = format!("{} nodes still congested after {} iterations", congested.len(), iteration + 1);
            for &v in &congested {
                router.history[v] += 2;
            }
            router.present = (router.present * 3 / 2 + 1).min(PRESENT_CAP);
        }
        println!("  router: seed {}: {}", seed, outcome);
    }
    best
}

/// Every variable of the model, set from the routed trees.
fn values(router: &Router, grid: &Grid, model: &Model, nets: &[String]) -> BTreeMap<String, i64> {
    let g = router.g;
    let edges = grid_edges(grid);
    let mut ones: BTreeSet<String> = BTreeSet::new();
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
        // flows along the tree from the first terminal's contact
        let root = tree.contacts[0];
        let mut sinks: Vec<(String, Node)> = (1..terms.len()).map(|i| (format!("t{}", i), tree.contacts[i])).collect();
        for (a, &v) in tree.access.iter().enumerate() {
            sinks.push((format!("a{}", a), v));
        }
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
        for (cname, sink) in sinks {
            let (_, rx, rr) = g.at(root);
            ones.insert(format!("inject_{}_{}_x{}_r{}", net, cname, rx, rr));
            let (_, sx, sr) = g.at(sink);
            ones.insert(format!("take_{}_{}_x{}_r{}", net, cname, sx, sr));
            let mut v = sink;
            while let Some(&(p, e)) = parent.get(&v) {
                let (a, _, _) = g.edge_ends[e];
                let dir = if a == p { 0 } else { 1 };
                ones.insert(format!("flow_{}_{}_{}_{}", net, cname, e, dir));
                v = p;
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
    out
}
