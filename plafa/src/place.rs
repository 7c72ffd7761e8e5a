// ============================================================================
// place.rs  --  placement model: devices into gate columns
// ============================================================================

use crate::error::{Error, Result};
use crate::lp::{Model, Sense};
use crate::netlist::{Polarity, Subckt};
use crate::stack::{Gap, Stack};
use std::collections::{BTreeMap, BTreeSet};

pub const SUPPLIES: [&str; 2] = ["VSS", "VDD"];

#[derive(Debug, Clone)]
pub struct Device {
    pub index: usize,
    pub name: String,
    pub pmos: bool,
    pub gate: String,
    pub drain: String,
    pub source: String,
    pub width: i64,
}

impl Device {
    /// (left, right) diffusion nets; a flipped device has its source on the left.
    pub fn ends(&self, flip: bool) -> (&str, &str) {
        if flip {
            (&self.source, &self.drain)
        } else {
            (&self.drain, &self.source)
        }
    }
}

/// The devices of one cell and what the models need to know of its nets.
#[derive(Debug, Clone)]
pub struct Problem {
    pub cell: String,
    pub devices: Vec<Device>,
    pub ports: Vec<String>,
    pub slots: usize,
    /// nets seen on exactly two diffusion terminals of one strip and nowhere else
    pub inner: BTreeSet<String>,
}

impl Problem {
    pub fn new(subckt: &Subckt) -> Result<Problem> {
        let mut devices = Vec::new();
        let mut lengths = BTreeSet::new();
        for (index, d) in subckt.devices.iter().enumerate() {
            let pmos = d.polarity == Polarity::P;
            let bulk = if pmos { "VDD" } else { "VSS" };
            if d.bulk != bulk {
                return Err(Error::new(format!(
                    "{}: device {} has its bulk on {}, the row ties it to {}",
                    subckt.name, d.name, d.bulk, bulk
                )));
            }
            lengths.insert(d.l_nm);
            devices.push(Device {
                index,
                name: d.name.clone(),
                pmos,
                gate: d.gate.clone(),
                drain: d.drain.clone(),
                source: d.source.clone(),
                width: d.w_nm,
            });
        }
        if devices.is_empty() {
            return Err(Error::new(format!("{}: no devices", subckt.name)));
        }
        if lengths.len() != 1 {
            return Err(Error::new(format!("{}: devices of more than one gate length", subckt.name)));
        }
        for supply in SUPPLIES {
            if !subckt.ports.iter().any(|p| p == supply) {
                return Err(Error::new(format!("{}: port {} missing", subckt.name, supply)));
            }
        }
        let mut count: BTreeMap<&str, (usize, usize, usize)> = BTreeMap::new();
        for d in &devices {
            count.entry(&d.gate).or_default().2 += 1;
            for net in [&d.drain, &d.source] {
                let e = count.entry(net).or_default();
                if d.pmos {
                    e.1 += 1
                } else {
                    e.0 += 1
                }
            }
        }
        let inner = count
            .iter()
            .filter(|(net, (n, p, g))| {
                !subckt.ports.iter().any(|q| q == *net) && *g == 0 && ((*n == 2 && *p == 0) || (*n == 0 && *p == 2))
            })
            .map(|(net, _)| net.to_string())
            .collect();
        let pmos = devices.iter().filter(|d| d.pmos).count();
        let slots = devices.len().max(1).min(pmos.max(devices.len() - pmos) + (pmos.min(devices.len() - pmos)));
        Ok(Problem { cell: subckt.name.clone(), devices, ports: subckt.ports.clone(), slots, inner })
    }

    pub fn strip(&self, pmos: bool) -> Vec<&Device> {
        self.devices.iter().filter(|d| d.pmos == pmos).collect()
    }

    pub fn is_supply(net: &str) -> bool {
        SUPPLIES.contains(&net)
    }

    /// Signal nets in sorted order.
    pub fn signal_nets(&self) -> Vec<String> {
        let mut nets = BTreeSet::new();
        for d in &self.devices {
            for n in [&d.gate, &d.drain, &d.source] {
                if !Problem::is_supply(n) {
                    nets.insert(n.clone());
                }
            }
        }
        nets.into_iter().collect()
    }
}

/// One gate column of a solved placement.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Column {
    /// (device index, flipped) in the NMOS and the PMOS strip
    pub nmos: Option<(usize, bool)>,
    pub pmos: Option<(usize, bool)>,
    pub pad_high: bool,
    /// gate centre from the cell's left edge
    pub x: i64,
}

#[derive(Debug, Clone)]
pub struct Placement {
    pub columns: Vec<Column>,
    pub width: i64,
    pub sites: i64,
    /// diffusion shared between column k and k + 1, [nmos, pmos]
    pub shared: Vec<[bool; 2]>,
}

impl Placement {
    /// The device of one strip in column k, with its flip.
    pub fn at(&self, k: usize, pmos: bool) -> Option<(usize, bool)> {
        if pmos {
            self.columns[k].pmos
        } else {
            self.columns[k].nmos
        }
    }
}

/// A placement to exclude, as device slots and flips.
#[derive(Debug, Clone)]
pub struct Cut {
    pub slots: Vec<(usize, usize, bool)>,
    /// the width it was proved unroutable at; the same arrangement stays open wider
    pub sites: i64,
}

/// The diffusion graph of one strip: its nets are vertices and its devices edges.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Runs {
    pub devices: usize,
    /// least number of diffusion runs: over the graph's connected parts, max(1, odd-degree nets / 2)
    pub least: usize,
    /// inner nets of the strip, the only places a joint may go without a contact
    pub inner: usize,
}

impl Runs {
    /// Joints that may share diffusion.
    pub fn joints(&self) -> usize {
        self.devices - self.least
    }

    /// Least raw width the strip allows: a break between runs, the cheapest joints inside them.
    pub fn floor(&self, edge: i64, brk: i64, bare: i64, contacted: i64) -> i64 {
        let shared = self.joints() as i64;
        let bare_joints = shared.min(self.inner as i64);
        2 * edge + brk * (self.least as i64 - 1) + bare * bare_joints + contacted * (shared - bare_joints)
    }
}

/// The least raw width that the diffusion runs of either strip allow, in nm.
pub fn floor_width(problem: &Problem, stack: &Stack) -> i64 {
    let (brk, bare, contacted) = floor_gaps(stack);
    [false, true]
        .iter()
        .map(|&pmos| runs(problem, pmos))
        .filter(|r| r.devices > 0)
        .map(|r| r.floor(stack.edge(), brk, bare, contacted))
        .max()
        .unwrap_or(0)
}

/// Gaps of a break, a joint without and a joint with a contact; every neighbour keeps the pad clearance.
fn floor_gaps(stack: &Stack) -> (i64, i64, i64) {
    let pad = stack.gap(Gap::PadClear);
    (stack.gap(Gap::Break), stack.gap(Gap::SharedBare).max(pad), stack.gap(Gap::SharedContact).max(pad))
}

/// Count the least diffusion runs of one strip.
pub fn runs(problem: &Problem, pmos: bool) -> Runs {
    let strip = problem.strip(pmos);
    let mut nets: Vec<&str> = strip.iter().flat_map(|d| [d.drain.as_str(), d.source.as_str()]).collect();
    nets.sort();
    nets.dedup();
    let at = |net: &str| nets.binary_search(&net).unwrap();
    let mut parent: Vec<usize> = (0..nets.len()).collect();
    fn root(parent: &mut Vec<usize>, mut v: usize) -> usize {
        while parent[v] != v {
            parent[v] = parent[parent[v]];
            v = parent[v];
        }
        v
    }
    let mut degree = vec![0usize; nets.len()];
    for d in &strip {
        let (a, b) = (at(&d.drain), at(&d.source));
        degree[a] += 1;
        degree[b] += 1;
        let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
        parent[ra] = rb;
    }
    let mut odd: BTreeMap<usize, usize> = BTreeMap::new();
    for v in 0..nets.len() {
        let r = root(&mut parent, v);
        *odd.entry(r).or_insert(0) += degree[v] % 2;
    }
    let least = odd.values().map(|&o| (o / 2).max(1)).sum();
    let inner = nets.iter().filter(|n| problem.inner.contains(**n)).count();
    Runs { devices: strip.len(), least, inner }
}

fn yname(d: &Device, k: usize, flip: bool) -> String {
    format!("y_{}_k{}_f{}", d.name, k, flip as u8)
}

/// Write the placement model of one cell.
pub fn model(problem: &Problem, stack: &Stack, cuts: &[Cut], min_sites: i64) -> Model {
    let (mut m, sites, _) = rows(problem, stack, cuts, min_sites);
    m.minimise(sites, 1);
    m
}

/// The arrangement model: the width held at the proved number of sites, and among those
/// placements, as far as its limit reaches, the one whose most crowded boundary holds the fewest
/// nets, then with the fewest columns, then whose nets cross the fewest boundaries, then whose
/// pitches are least, so that no break or wide gap is drawn where none is needed.
pub fn arrangement(problem: &Problem, stack: &Stack, cuts: &[Cut], sites: i64) -> Model {
    let (mut m, width, crossings) = rows(problem, stack, cuts, 0);
    m.row("width_proved", &[(1, width)], Sense::Eq, sites);
    let k_max = problem.slots;
    let pitch_sum = stack.gap(Gap::Break) * k_max as i64;
    let cross_weight = pitch_sum + 1;
    let most = m.var("crossings_most", 0, stack.rows.len() as i64);
    for k in 0..k_max.saturating_sub(1) {
        if let Some(row) = crossings.get(k) {
            let mut t = row.clone();
            t.push((-1, most));
            m.row(&format!("crossings_most_k{}", k), &t, Sense::Le, 0);
        }
    }
    let all: i64 = crossings.iter().map(|r| r.len() as i64).sum();
    // columns used: a PMOS and an NMOS of one gate net share a column and one pad where they can
    let column_weight = cross_weight * (all + 1);
    m.minimise(most, column_weight * (k_max as i64 + 1));
    for k in 0..k_max {
        if let Some(c) = m.get(&format!("col_k{}", k)) {
            m.minimise(c, column_weight);
        }
    }
    for row in &crossings {
        for &(_, v) in row {
            m.minimise(v, cross_weight);
        }
    }
    for k in 0..k_max.saturating_sub(1) {
        if let Some(p) = m.get(&format!("pitch_k{}", k)) {
            m.minimise(p, 1);
        }
    }
    m
}

/// Every row of the placement model; returns it with the sites variable and each boundary's crossing terms.
fn rows(problem: &Problem, stack: &Stack, cuts: &[Cut], min_sites: i64) -> (Model, usize, Vec<Vec<(i64, usize)>>) {
    let mut m = Model::new();
    let cell = &problem.cell;
    let k_max = problem.slots;
    let devices = &problem.devices;

    // device to slot and flip
    let mut y = vec![vec![[0usize; 2]; k_max]; devices.len()];
    for d in devices {
        let mut one = Vec::new();
        for k in 0..k_max {
            for f in [false, true] {
                let v = m.bin(&yname(d, k, f));
                y[d.index][k][f as usize] = v;
                one.push((1, v));
            }
        }
        m.row(&format!("place_{}_{}", cell, d.name), &one, Sense::Eq, 1);
    }

    // slot occupancy per strip and used columns
    let mut occ = vec![[0usize; 2]; k_max];
    let mut col = vec![0usize; k_max];
    for k in 0..k_max {
        col[k] = m.bin(&format!("col_k{}", k));
        for s in 0..2 {
            let pmos = s == 1;
            occ[k][s] = m.bin(&format!("occ_{}_k{}", if pmos { "P" } else { "N" }, k));
            let mut terms = vec![(-1, occ[k][s])];
            for d in devices.iter().filter(|d| d.pmos == pmos) {
                terms.push((1, y[d.index][k][0]));
                terms.push((1, y[d.index][k][1]));
            }
            m.row(&format!("occupancy_{}_k{}", if pmos { "P" } else { "N" }, k), &terms, Sense::Eq, 0);
            m.row(&format!("column_used_k{}", k), &[(1, col[k]), (-1, occ[k][s])], Sense::Ge, 0);
        }
        m.row(&format!("column_empty_k{}", k), &[(1, col[k]), (-1, occ[k][0]), (-1, occ[k][1])], Sense::Le, 0);
        if k > 0 {
            m.row(&format!("columns_in_order_k{}", k), &[(1, col[k - 1]), (-1, col[k])], Sense::Ge, 0);
        }
    }

    // one gate line: a PMOS and an NMOS in one column share their gate net
    for k in 0..k_max {
        for p in devices.iter().filter(|d| d.pmos) {
            for n in devices.iter().filter(|d| !d.pmos && d.gate != p.gate) {
                m.row(
                    &format!("gate_line_{}_{}_k{}", p.name, n.name, k),
                    &[(1, y[p.index][k][0]), (1, y[p.index][k][1]), (1, y[n.index][k][0]), (1, y[n.index][k][1])],
                    Sense::Le,
                    1,
                );
            }
        }
    }

    // left and right diffusion nets of each slot
    let nets: Vec<String> = {
        let mut s = BTreeSet::new();
        for d in devices {
            s.insert(d.drain.clone());
            s.insert(d.source.clone());
        }
        s.into_iter().collect()
    };
    let end_terms = |strip: bool, k: usize, net: &str, right: bool| -> Vec<(i64, usize)> {
        let mut t = Vec::new();
        for d in devices.iter().filter(|d| d.pmos == strip) {
            for f in [false, true] {
                let (l, r) = d.ends(f);
                if (if right { r } else { l }) == net {
                    t.push((1, y[d.index][k][f as usize]));
                }
            }
        }
        t
    };

    // gaps between slot k and k + 1
    let mut pitch = Vec::new();
    for k in 0..k_max.saturating_sub(1) {
        let p = m.var(&format!("pitch_k{}", k), 0, stack.gap(Gap::Break));
        pitch.push(p);
        m.row(
            &format!("gap_Gat_b_pad_clear_k{}", k),
            &[(1, p), (-stack.gap(Gap::PadClear), col[k + 1])],
            Sense::Ge,
            0,
        );
        for s in 0..2 {
            let pmos = s == 1;
            let tag = if pmos { "P" } else { "N" };
            let sh = m.bin(&format!("share_{}_k{}", tag, k));
            let shc = m.bin(&format!("share_contact_{}_k{}", tag, k));
            let br = m.bin(&format!("break_{}_k{}", tag, k));
            let he = m.bin(&format!("half_empty_{}_k{}", tag, k));
            m.row(&format!("share_left_{}_k{}", tag, k), &[(1, sh), (-1, occ[k][s])], Sense::Le, 0);
            m.row(&format!("share_right_{}_k{}", tag, k), &[(1, sh), (-1, occ[k + 1][s])], Sense::Le, 0);
            // diffusion is shared only where the facing terminals carry one net
            for net in &nets {
                let mut t = vec![(1, sh)];
                t.extend(end_terms(pmos, k, net, true));
                t.extend(end_terms(pmos, k + 1, net, false).into_iter().map(|(c, v)| (-c, v)));
                m.row(&format!("share_net_{}_{}_k{}", tag, net, k), &t, Sense::Le, 1);
            }
            // a shared node is contacted unless it is an inner series node
            let mut t = vec![(1, shc), (-1, sh)];
            for net in &problem.inner {
                t.extend(end_terms(pmos, k, net, true));
            }
            m.row(&format!("share_contact_{}_k{}", tag, k), &t, Sense::Ge, 0);
            m.row(&format!("contact_only_shared_{}_k{}", tag, k), &[(1, shc), (-1, sh)], Sense::Le, 0);
            m.row(
                &format!("break_{}_k{}", tag, k),
                &[(1, br), (-1, occ[k][s]), (-1, occ[k + 1][s]), (1, sh)],
                Sense::Ge,
                -1,
            );
            m.row(
                &format!("half_empty_left_{}_k{}", tag, k),
                &[(1, he), (-1, occ[k][s]), (1, occ[k + 1][s]), (-1, col[k + 1])],
                Sense::Ge,
                -1,
            );
            m.row(
                &format!("half_empty_right_{}_k{}", tag, k),
                &[(1, he), (1, occ[k][s]), (-1, occ[k + 1][s])],
                Sense::Ge,
                0,
            );

            // shared diffusion between unequal widths needs room for the step
            let strip: Vec<&Device> = devices.iter().filter(|d| d.pmos == pmos).collect();
            let step = m.bin(&format!("share_step_{}_k{}", tag, k));
            for a in &strip {
                for b in strip.iter().filter(|b| stack.diffusion_y(b) != stack.diffusion_y(a)) {
                    m.row(
                        &format!("share_step_{}_{}_{}_k{}", tag, a.name, b.name, k),
                        &[
                            (1, step),
                            (-1, y[a.index][k][0]),
                            (-1, y[a.index][k][1]),
                            (-1, y[b.index][k + 1][0]),
                            (-1, y[b.index][k + 1][1]),
                            (-1, sh),
                        ],
                        Sense::Ge,
                        -2,
                    );
                }
            }

            // and beside a rail-side pad the other diffusion stops clear of the pad
            if strip.iter().any(|d| stack.rail_pad(d)) {
                let rail_step = m.bin(&format!("share_rail_step_{}_k{}", tag, k));
                for a in &strip {
                    for b in strip.iter().filter(|b| stack.rail_pad(a) != stack.rail_pad(b)) {
                    m.row(
                        &format!("share_rail_step_{}_{}_{}_k{}", tag, a.name, b.name, k),
                        &[
                            (1, rail_step),
                            (-1, y[a.index][k][0]),
                            (-1, y[a.index][k][1]),
                            (-1, y[b.index][k + 1][0]),
                            (-1, y[b.index][k + 1][1]),
                            (-1, sh),
                        ],
                        Sense::Ge,
                        -2,
                    );
                    }
                }
                m.row(&format!("gap_Cnt_e_rail_step_{}_k{}", tag, k), &[(1, p), (-stack.gap(Gap::RailPadStep), rail_step)], Sense::Ge, 0);
            }

            m.row(&format!("gap_Gat_b_shared_{}_k{}", tag, k), &[(1, p), (-stack.gap(Gap::SharedBare), sh)], Sense::Ge, 0);
            m.row(
                &format!("gap_Act_c_step_{}_k{}", tag, k),
                &[(1, p), (-stack.gap(Gap::SharedBareStep), step)],
                Sense::Ge,
                0,
            );
            m.row(
                &format!("gap_Cnt_f_contact_{}_k{}", tag, k),
                &[(1, p), (-stack.gap(Gap::SharedContact), shc)],
                Sense::Ge,
                0,
            );
            m.row(&format!("gap_Act_b_break_{}_k{}", tag, k), &[(1, p), (-stack.gap(Gap::Break), br)], Sense::Ge, 0);
            m.row(
                &format!("gap_Act_b_half_empty_{}_k{}", tag, k),
                &[(1, p), (-stack.gap(Gap::HalfEmpty), he)],
                Sense::Ge,
                0,
            );
        }
    }

    // poly pad rows: neighbours with pads in one row need more room
    let mut pad = Vec::new();
    for k in 0..k_max {
        pad.push(m.bin(&format!("pad_high_k{}", k)));
    }
    // a column whose PMOS takes its pad at the rail has none in the channel
    let rail: Vec<Vec<(i64, usize)>> = (0..k_max)
        .map(|k| devices.iter().filter(|d| stack.rail_pad(d)).flat_map(|d| [(1, y[d.index][k][0]), (1, y[d.index][k][1])]).collect())
        .collect();
    for k in 0..k_max.saturating_sub(1) {
        let same = m.bin(&format!("pad_same_row_k{}", k));
        let mut high = vec![(1, same), (-1, pad[k]), (-1, pad[k + 1]), (-1, col[k + 1])];
        let mut low = vec![(1, same), (1, pad[k]), (1, pad[k + 1]), (-1, col[k + 1])];
        high.extend(rail[k].iter().chain(&rail[k + 1]).copied());
        low.extend(rail[k].iter().chain(&rail[k + 1]).copied());
        m.row(&format!("pad_same_high_k{}", k), &high, Sense::Ge, -2);
        m.row(&format!("pad_same_low_k{}", k), &low, Sense::Ge, 0);
        m.row(
            &format!("gap_Gat_b_pad_row_k{}", k),
            &[(1, pitch[k]), (-stack.gap(Gap::PadSameRow), same)],
            Sense::Ge,
            0,
        );
        if !rail[k].is_empty() {
            let both = m.bin(&format!("pad_both_rail_k{}", k));
            let mut t = vec![(1, both)];
            t.extend(rail[k].iter().chain(&rail[k + 1]).map(|&(c, v)| (-c, v)));
            m.row(&format!("pad_both_rail_k{}", k), &t, Sense::Ge, -1);
            m.row(&format!("gap_Gat_b_rail_pads_k{}", k), &[(1, pitch[k]), (-stack.gap(Gap::PadSameRow), both)], Sense::Ge, 0);
        }
    }

    // width in sites
    let raw_max = 2 * stack.edge() + stack.gap(Gap::Break) * k_max as i64;
    let sites = m.var("sites", 1, raw_max / stack.site + 1);
    let mut t = vec![(stack.site, sites)];
    for &p in &pitch {
        t.push((-1, p));
    }
    m.row("width_in_sites", &t, Sense::Ge, 2 * stack.edge());
    if min_sites > 0 {
        m.row("width_floor", &[(1, sites)], Sense::Ge, min_sites);
    }

    // diffusion runs: each strip shares at most n - T joints, and the gaps it must leave set a floor
    let (brk, bare, contacted) = floor_gaps(stack);
    for (s, tag) in [(0usize, "N"), (1usize, "P")] {
        let runs = runs(problem, s == 1);
        if runs.devices == 0 {
            continue;
        }
        let share: Vec<(i64, usize)> = (0..k_max.saturating_sub(1)).map(|k| (1, m.get(&format!("share_{}_k{}", tag, k)).unwrap())).collect();
        m.row(&format!("diffusion_runs_{}", tag), &share, Sense::Le, runs.joints() as i64);
        // strip neighbours stand a break apart unless they share, and a bare joint only at an inner node
        let mut t: Vec<(i64, usize)> = pitch.iter().map(|&p| (1, p)).collect();
        for k in 0..k_max.saturating_sub(1) {
            let sh = m.get(&format!("share_{}_k{}", tag, k)).unwrap();
            let shc = m.get(&format!("share_contact_{}_k{}", tag, k)).unwrap();
            t.push((brk - bare, sh));
            t.push((bare - contacted, shc));
        }
        m.row(&format!("diffusion_gaps_{}", tag), &t, Sense::Ge, brk * (runs.devices as i64 - 1));
        let floor = runs.floor(stack.edge(), brk, bare, contacted);
        m.row(&format!("diffusion_floor_{}", tag), &[(1, sites)], Sense::Ge, (floor + stack.site - 1) / stack.site);
    }

    // net spans and the crossing bound
    let signal = problem.signal_nets();
    let mut cross_terms: Vec<Vec<(i64, usize)>> = vec![Vec::new(); k_max.saturating_sub(1)];
    for net in &signal {
        let mut left = Vec::new();
        let mut right = Vec::new();
        for k in 0..k_max {
            left.push(m.bin(&format!("left_{}_k{}", net, k)));
            right.push(m.bin(&format!("right_{}_k{}", net, k)));
        }
        for k in 0..k_max {
            let mut present = Vec::new();
            for d in devices.iter().filter(|d| &d.gate == net) {
                present.push(y[d.index][k][0]);
                present.push(y[d.index][k][1]);
            }
            for strip in [false, true] {
                for right_end in [false, true] {
                    present.extend(end_terms(strip, k, net, right_end).into_iter().map(|(_, v)| v));
                }
            }
            for v in present {
                m.row(&format!("span_left_{}_k{}", net, k), &[(1, left[k]), (-1, v)], Sense::Ge, 0);
                m.row(&format!("span_right_{}_k{}", net, k), &[(1, right[k]), (-1, v)], Sense::Ge, 0);
            }
            if k > 0 {
                m.row(&format!("span_left_on_{}_k{}", net, k), &[(1, left[k]), (-1, left[k - 1])], Sense::Ge, 0);
                m.row(&format!("span_right_on_{}_k{}", net, k), &[(1, right[k - 1]), (-1, right[k])], Sense::Ge, 0);
            }
        }
        // an inner node shared without a contact draws no metal across its joint
        let inner_strip = problem.inner.contains(net).then(|| if devices.iter().any(|d| d.pmos && (&d.drain == net || &d.source == net)) { "P" } else { "N" });
        let mut span = Vec::new();
        for k in 0..k_max.saturating_sub(1) {
            let c = m.bin(&format!("cross_{}_k{}", net, k));
            let mut t = vec![(1, c), (-1, left[k]), (-1, right[k + 1])];
            if let Some(tag) = inner_strip {
                // this net is the one shared at the joint: the strip shares there and its left device ends on it
                let here = m.bin(&format!("inner_shared_{}_k{}", net, k));
                let sh = m.get(&format!("share_{}_k{}", tag, k)).unwrap();
                m.row(&format!("inner_shared_on_share_{}_k{}", net, k), &[(1, here), (-1, sh)], Sense::Le, 0);
                let mut ends = vec![(1, here)];
                ends.extend(end_terms(tag == "P", k, net, true).into_iter().map(|(c, v)| (-c, v)));
                m.row(&format!("inner_shared_at_end_{}_k{}", net, k), &ends, Sense::Le, 0);
                t.push((1, here));
            }
            m.row(&format!("cross_{}_k{}", net, k), &t, Sense::Ge, -1);
            cross_terms[k].push((1, c));
            span.push((1, c));
        }
        // the devices of one strip on the net stand in columns of their own
        let least = [false, true]
            .iter()
            .map(|&pmos| devices.iter().filter(|d| d.pmos == pmos && (&d.gate == net || &d.drain == net || &d.source == net)).count())
            .max()
            .unwrap_or(0);
        if least > 1 && inner_strip.is_none() {
            m.row(&format!("span_at_least_{}", net), &span, Sense::Ge, least as i64 - 1);
        }
    }
    let free_rows = (stack.rows.len() - stack.pad_rows.len()) as i64;
    let mut boundaries = Vec::new();
    for k in 0..k_max.saturating_sub(1) {
        let mut t = cross_terms[k].clone();
        // a supply strap takes its strip's contact row
        for (s, supply) in [(0usize, "VSS"), (1usize, "VDD")] {
            let strap = m.bin(&format!("strap_{}_k{}", supply, k));
            for v in end_terms(s == 1, k, supply, true).into_iter().chain(end_terms(s == 1, k + 1, supply, false)) {
                m.row(&format!("strap_{}_k{}", supply, k), &[(1, strap), (-1, v.1)], Sense::Ge, 0);
            }
            t.push((1, strap));
        }
        m.row(&format!("crossing_bound_k{}", k), &t, Sense::Le, free_rows);
        boundaries.push(t);
    }

    // mirror cut: the netlist's first device in the left half
    let first = &devices[0];
    let mut t = Vec::new();
    for k in 0..k_max {
        t.push((2 * k as i64, y[first.index][k][0]));
        t.push((2 * k as i64, y[first.index][k][1]));
        t.push((-1, col[k]));
    }
    m.row(&format!("mirror_cut_{}", first.name), &t, Sense::Le, -1);

    // routing retries: exclude each failed placement and its flip twins at its width and below;
    // a wider copy of the same arrangement has other tracks and is tried again
    for (i, cut) in cuts.iter().enumerate() {
        let n = cut.slots.len() as i64;
        let mut t = vec![(-n, sites)];
        for &(d, k, f) in &cut.slots {
            let dev = &devices[d];
            if dev.drain == dev.source {
                t.push((1, y[d][k][0]));
                t.push((1, y[d][k][1]));
            } else {
                t.push((1, y[d][k][f as usize]));
            }
        }
        m.row(&format!("retry_cut_{}", i + 1), &t, Sense::Le, n - 1 - n * cut.sites);
    }
    (m, sites, boundaries)
}

/// Read a solved placement back from the solver's values.
pub fn decode(problem: &Problem, stack: &Stack, m: &Model, values: &BTreeMap<String, i64>) -> Result<Placement> {
    let get = |name: &str| -> Result<i64> {
        let key = m.get(name).map(|v| m.name(v).to_string()).unwrap_or_else(|| name.to_string());
        values.get(&key).copied().ok_or_else(|| Error::new(format!("placement solution lacks {}", key)))
    };
    let k_max = problem.slots;
    let mut columns: Vec<Column> = Vec::new();
    let mut slot_of = vec![None; problem.devices.len()];
    for d in &problem.devices {
        for k in 0..k_max {
            for f in [false, true] {
                if get(&yname(d, k, f))? == 1 {
                    if slot_of[d.index].is_some() {
                        return Err(Error::new(format!("placement puts {} in two slots", d.name)));
                    }
                    slot_of[d.index] = Some((k, f));
                }
            }
        }
    }
    let used = (0..k_max).filter(|&k| get(&format!("col_k{}", k)).unwrap_or(0) == 1).count();
    for k in 0..used {
        columns.push(Column { nmos: None, pmos: None, pad_high: get(&format!("pad_high_k{}", k))? == 1, x: 0 });
    }
    for d in &problem.devices {
        let (k, f) = slot_of[d.index].ok_or_else(|| Error::new(format!("placement leaves {} out", d.name)))?;
        if k >= used {
            return Err(Error::new(format!("placement puts {} past the last column", d.name)));
        }
        let place = if d.pmos { &mut columns[k].pmos } else { &mut columns[k].nmos };
        *place = Some((d.index, f));
    }
    let mut shared = Vec::new();
    for k in 0..used.saturating_sub(1) {
        shared.push([get(&format!("share_N_k{}", k))? == 1, get(&format!("share_P_k{}", k))? == 1]);
    }
    // the objective is the width alone, so each pitch is set to the least that its own gap rows allow
    let pitches: Vec<usize> = (0..k_max.saturating_sub(1)).filter_map(|k| m.get(&format!("pitch_k{}", k))).collect();
    let mut x = stack.edge();
    for k in 0..used {
        columns[k].x = x;
        if k + 1 < used {
            x += m.least(pitches[k], values, &|u| pitches.contains(&u));
        }
    }
    let sites = get("sites")?;
    let width = sites * stack.site;
    if x + stack.edge() > width {
        return Err(Error::new("placement solution is wider than its site count"));
    }
    // centre the columns in the cell, on the drawing grid
    let slack = (width - x - stack.edge()) / 2 / 5 * 5;
    for c in &mut columns {
        c.x += slack;
    }
    Ok(Placement { columns, width, sites, shared })
}

/// The same arrangement in a cell wider by `extra` sites, centred on the drawing grid.
pub fn widen(mut placement: Placement, extra: i64, stack: &Stack) -> Placement {
    let shift = extra * stack.site / 2 / 5 * 5;
    for c in &mut placement.columns {
        c.x += shift;
    }
    placement.sites += extra;
    placement.width += extra * stack.site;
    placement
}

/// Nets and supply straps across each boundary of a placement, as the crossing bound counts them.
pub fn crossings(problem: &Problem, placement: &Placement) -> Vec<usize> {
    let cols = &placement.columns;
    let nets_at = |k: usize| -> BTreeSet<&str> {
        let mut out = BTreeSet::new();
        for (d, _) in [cols[k].nmos, cols[k].pmos].into_iter().flatten() {
            let dev = &problem.devices[d];
            for n in [&dev.gate, &dev.drain, &dev.source] {
                if !Problem::is_supply(n) {
                    out.insert(n.as_str());
                }
            }
        }
        out
    };
    let mut out = Vec::new();
    for k in 0..cols.len().saturating_sub(1) {
        let left: BTreeSet<&str> = (0..=k).flat_map(|j| nets_at(j)).collect();
        let right: BTreeSet<&str> = (k + 1..cols.len()).flat_map(|j| nets_at(j)).collect();
        let mut count = left.intersection(&right).count();
        for s in 0..2 {
            let pmos = s == 1;
            let (a, b) = (placement.at(k, pmos), placement.at(k + 1, pmos));
            let right_net = a.map(|(d, f)| problem.devices[d].ends(f).1);
            let left_net = b.map(|(d, f)| problem.devices[d].ends(f).0);
            if placement.shared[k][s] && right_net.is_some_and(|n| problem.inner.contains(n)) {
                count -= 1;
            }
            let supply = if pmos { "VDD" } else { "VSS" };
            if right_net == Some(supply) || left_net == Some(supply) {
                count += 1;
            }
        }
        out.push(count);
    }
    out
}

/// The cut that excludes a placement and its flip twins.
pub fn cut_of(placement: &Placement) -> Cut {
    let mut slots = Vec::new();
    for (k, c) in placement.columns.iter().enumerate() {
        for (d, f) in [c.nmos, c.pmos].into_iter().flatten() {
            slots.push((d, k, f));
        }
    }
    slots.sort();
    Cut { slots, sites: placement.sites }
}

/// The cuts of a placement and of its mirror image, which the mirror cut lets through when the
/// first device stands in the middle column.
pub fn cuts_of(placement: &Placement) -> Vec<Cut> {
    let cut = cut_of(placement);
    let last = placement.columns.len() - 1;
    let mut mirror: Vec<(usize, usize, bool)> = cut.slots.iter().map(|&(d, k, f)| (d, last - k, !f)).collect();
    mirror.sort();
    let mirror = Cut { slots: mirror, sites: cut.sites };
    if mirror.slots == cut.slots {
        vec![cut]
    } else {
        vec![cut, mirror]
    }
}

/// A placement's columns as the build prints them and a description names them: PMOS/NMOS a
/// column, a flipped device marked ', an empty slot -.
pub fn column_order(problem: &Problem, placement: &Placement) -> String {
    let name = |d: Option<(usize, bool)>| {
        d.map(|(i, f)| format!("{}{}", problem.devices[i].name, if f { "'" } else { "" })).unwrap_or_else(|| "-".into())
    };
    placement.columns.iter().map(|c| format!("{}/{}", name(c.pmos), name(c.nmos))).collect::<Vec<_>>().join(" ")
}

/// The cut of a placement named by its column order; an order that is no placement of the cell is refused.
pub fn parse_order(problem: &Problem, order: &str, sites: i64) -> Result<Cut> {
    let refuse = |why: String| Error::new(format!("cut '{}' names no placement of {}: {}", order, problem.cell, why));
    let mut slots = Vec::new();
    let mut seen = BTreeSet::new();
    for (k, column) in order.split_whitespace().enumerate() {
        let (p, n) = column.split_once('/').ok_or_else(|| refuse(format!("column {} is not PMOS/NMOS", column)))?;
        let mut gates = BTreeSet::new();
        for (text, pmos) in [(p, true), (n, false)] {
            if text == "-" {
                continue;
            }
            let (name, flip) = match text.strip_suffix('\'') {
                Some(name) => (name, true),
                None => (text, false),
            };
            let d = problem.devices.iter().find(|d| d.name == name).ok_or_else(|| refuse(format!("no device {}", name)))?;
            if d.pmos != pmos {
                return Err(refuse(format!("{} stands in the wrong strip", name)));
            }
            if !seen.insert(d.index) {
                return Err(refuse(format!("{} stands twice", name)));
            }
            gates.insert(d.gate.as_str());
            slots.push((d.index, k, flip));
        }
        if gates.is_empty() {
            return Err(refuse(format!("column {} is empty", column)));
        }
        if gates.len() > 1 {
            return Err(refuse(format!("column {} holds two gate nets", column)));
        }
    }
    if let Some(d) = problem.devices.iter().find(|d| !seen.contains(&d.index)) {
        return Err(refuse(format!("{} is missing", d.name)));
    }
    if sites < 1 {
        return Err(refuse(format!("{} sites", sites)));
    }
    slots.sort();
    Ok(Cut { slots, sites })
}

/// Two cuts of one placement: same width, and the same slots, a flip that changes no net aside.
pub fn same_placement(problem: &Problem, a: &Cut, b: &Cut) -> bool {
    let plain = |cut: &Cut| -> Vec<(usize, usize, bool)> {
        let devices = &problem.devices;
        cut.slots.iter().map(|&(d, k, f)| (d, k, f && devices[d].drain != devices[d].source)).collect()
    };
    a.sites == b.sites && plain(a) == plain(b)
}

/// Every merged diffusion must join terminals of one net only.
pub fn diffusion_check(problem: &Problem, placement: &Placement) -> Result<()> {
    for s in 0..2 {
        for k in 0..placement.columns.len().saturating_sub(1) {
            if !placement.shared[k][s] {
                continue;
            }
            let pick = |c: &Column| if s == 1 { c.pmos } else { c.nmos };
            let (a, b) = match (pick(&placement.columns[k]), pick(&placement.columns[k + 1])) {
                (Some(a), Some(b)) => (a, b),
                _ => {
                    return Err(Error::new(format!(
                        "{}: diffusion shared across an empty slot at column {}",
                        problem.cell, k
                    )))
                }
            };
            let left = problem.devices[a.0].ends(a.1).1;
            let right = problem.devices[b.0].ends(b.1).0;
            if left != right {
                return Err(Error::new(format!(
                    "{}: diffusion check: merged diffusion between {} and {} joins nets {} and {}",
                    problem.cell, problem.devices[a.0].name, problem.devices[b.0].name, left, right
                )));
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_cdl;
    use std::collections::BTreeMap;

    fn strip_problem(nmos: &[(&str, &str)], ports: &str) -> Problem {
        let pins: Vec<String> = ports.split_whitespace().map(|p| format!("{}:I", p)).collect();
        let mut cdl = format!(".SUBCKT T {} VDD VSS\n*.PININFO {} VDD:B VSS:B\n", ports, pins.join(" "));
        for (i, (d, s)) in nmos.iter().enumerate() {
            cdl += &format!("MN{} {} G {} VSS sg13_lv_nmos w=420n l=130n\n", i, d, s);
        }
        cdl += ".ENDS\n";
        Problem::new(&parse_cdl(&cdl, "t.cdl").unwrap().remove(0)).unwrap()
    }

    #[test]
    fn least_runs_and_floor_of_small_strips() {
        let stack = crate::stack::tests::kit_stack();
        let (brk, bare, contacted) = floor_gaps(&stack);
        assert_eq!((brk, bare, contacted), (1020, 395, 510));
        // one device: one run, two half-empty edges
        let one = runs(&strip_problem(&[("Y", "VSS")], "G Y"), false);
        assert_eq!(one, Runs { devices: 1, least: 1, inner: 0 });
        assert_eq!(one.floor(stack.edge(), brk, bare, contacted), 1020);
        // a series pair through an inner node: one run, a bare joint
        let series = runs(&strip_problem(&[("Y", "n1"), ("n1", "VSS")], "G Y"), false);
        assert_eq!(series, Runs { devices: 2, least: 1, inner: 1 });
        assert_eq!(series.floor(stack.edge(), brk, bare, contacted), 1020 + 395);
        // a parallel pair: no odd net, still one run, a contacted joint
        let parallel = runs(&strip_problem(&[("Y", "VSS"), ("Y", "VSS")], "G Y"), false);
        assert_eq!(parallel, Runs { devices: 2, least: 1, inner: 0 });
        assert_eq!(parallel.floor(stack.edge(), brk, bare, contacted), 1020 + 510);
        // two parts: two runs and a break
        let apart = runs(&strip_problem(&[("Y", "VSS"), ("Z", "W")], "G Y Z W"), false);
        assert_eq!(apart, Runs { devices: 2, least: 2, inner: 0 });
        assert_eq!(apart.floor(stack.edge(), brk, bare, contacted), 1020 + 1020);
        // a star of three: four odd nets, two runs, one joint
        let star = runs(&strip_problem(&[("X", "a"), ("X", "b"), ("X", "c")], "G X a b c"), false);
        assert_eq!(star, Runs { devices: 3, least: 2, inner: 0 });
        assert_eq!(star.floor(stack.edge(), brk, bare, contacted), 1020 + 1020 + 510);
    }

    #[test]
    fn retry_cut_holds_at_its_width_only() {
        let cdl = ".SUBCKT INV A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n\
            MN0 Y A VSS VSS sg13_lv_nmos w=420n l=130n\nMP0 Y A VDD VDD sg13_lv_pmos w=840n l=130n\n.ENDS\n";
        let problem = Problem::new(&parse_cdl(cdl, "inv.cdl").unwrap().remove(0)).unwrap();
        let stack = crate::stack::tests::kit_stack();
        let placement = Placement {
            columns: vec![Column { nmos: Some((0, false)), pmos: Some((1, false)), pad_high: false, x: 720 }],
            width: 3 * stack.site,
            sites: 3,
            shared: vec![],
        };
        let cut = cut_of(&placement);
        let m = model(&problem, &stack, &[cut], 0);
        let cut_broken = |sites: i64| {
            let mut values: BTreeMap<String, i64> = BTreeMap::new();
            values.insert("sites".to_string(), sites);
            for d in &problem.devices {
                values.insert(yname(d, 0, false), 1);
            }
            m.violations(&values).contains(&"retry_cut_1".to_string())
        };
        assert!(cut_broken(3), "the cut arrangement at its own width");
        assert!(cut_broken(2), "and narrower");
        assert!(!cut_broken(4), "one site wider it is open again");
    }

    #[test]
    fn inner_node_shared_does_not_cross() {
        let stack = crate::stack::tests::kit_stack();
        let problem = strip_problem(&[("Y", "n1"), ("n1", "VSS")], "G Y");
        assert!(problem.inner.contains("n1"));
        let m = model(&problem, &stack, &[], 0);
        let broken = |shared: i64, first: &str| {
            let mut values: BTreeMap<String, i64> = BTreeMap::new();
            for name in [first, "y_MN1_k1_f0", "left_n1_k0", "left_n1_k1", "right_n1_k0", "right_n1_k1"] {
                values.insert(name.to_string(), 1);
            }
            values.insert("share_N_k0".to_string(), shared);
            values.insert("inner_shared_n1_k0".to_string(), shared);
            values.insert("cross_n1_k0".to_string(), 0);
            m.violations(&values).into_iter().filter(|r| r.starts_with("cross_n1_k0") || r.starts_with("inner_shared")).collect::<Vec<_>>()
        };
        assert!(broken(1, "y_MN0_k0_f0").is_empty(), "a shared inner node draws no metal across its joint");
        assert_eq!(broken(0, "y_MN0_k0_f0"), vec!["cross_n1_k0"], "contacted on both sides it crosses");
        // flipped, the left device ends on Y, so a joint there is not n1's
        assert_eq!(broken(1, "y_MN0_k0_f1"), vec!["inner_shared_at_end_n1_k0"]);
    }

    #[test]
    fn widened_arrangement_stays_centred() {
        let stack = crate::stack::tests::kit_stack();
        let placement = Placement {
            columns: vec![
                Column { nmos: Some((0, false)), pmos: None, pad_high: false, x: 720 },
                Column { nmos: Some((1, false)), pmos: None, pad_high: true, x: 1230 },
            ],
            width: 4 * 480,
            sites: 4,
            shared: vec![[false, false]],
        };
        let wide = widen(placement.clone(), 1, &stack);
        assert_eq!((wide.sites, wide.width), (5, 5 * 480));
        let xs: Vec<i64> = wide.columns.iter().map(|c| c.x).collect();
        assert_eq!(xs, vec![960, 1470], "shifted by half a site");
        // both end margins grow by half a site
        assert_eq!((xs[0] - 720, (wide.width - xs[1]) - (1920 - 1230)), (240, 240));
        let wider = widen(placement, 3, &stack);
        assert_eq!(wider.columns[0].x, 720 + 720);
    }

    fn two_inverters() -> Problem {
        let cdl = ".SUBCKT T A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n\
            MN0 b A VSS VSS sg13_lv_nmos w=420n l=130n\nMP0 b A VDD VDD sg13_lv_pmos w=840n l=130n\n\
            MN1 Y b VSS VSS sg13_lv_nmos w=420n l=130n\nMP1 Y b VDD VDD sg13_lv_pmos w=840n l=130n\n.ENDS\n";
        Problem::new(&parse_cdl(cdl, "two.cdl").unwrap().remove(0)).unwrap()
    }

    #[test]
    fn column_order_read_back() {
        let problem = two_inverters();
        let placement = Placement {
            columns: vec![
                Column { nmos: Some((0, true)), pmos: Some((1, false)), pad_high: false, x: 510 },
                Column { nmos: Some((2, false)), pmos: Some((3, true)), pad_high: true, x: 1020 },
            ],
            width: 4 * 480,
            sites: 4,
            shared: vec![[true, true]],
        };
        let order = column_order(&problem, &placement);
        assert_eq!(order, "MP0/MN0' MP1'/MN1");
        let cut = parse_order(&problem, &order, 4).unwrap();
        assert!(same_placement(&problem, &cut, &cut_of(&placement)));
        assert!(!same_placement(&problem, &parse_order(&problem, &order, 5).unwrap(), &cut_of(&placement)), "another width");
        let other = parse_order(&problem, "MP0/MN0 MP1'/MN1", 4).unwrap();
        assert!(!same_placement(&problem, &other, &cut_of(&placement)), "another flip");
        let empty = parse_order(&problem, "MP0/- -/MN0 MP1/MN1", 4).unwrap();
        assert_eq!(empty.slots, vec![(0, 1, false), (1, 0, false), (2, 2, false), (3, 2, false)]);
    }

    #[test]
    fn order_that_names_no_placement_refused() {
        let problem = two_inverters();
        let refused = |order: &str| parse_order(&problem, order, 4).unwrap_err().message;
        assert!(refused("MP0/MN0 MP1/MX9").contains("no device MX9"));
        assert!(refused("MP0/MN0 MP1/MN1 MP0/-").contains("MP0 stands twice"));
        assert!(refused("MP0/MN0").contains("MN1 is missing"));
        assert!(refused("MN0/MP0 MP1/MN1").contains("wrong strip"));
        assert!(refused("MP0/MN1 MP1/MN0").contains("two gate nets"));
        assert!(refused("MP0/MN0 MP1MN1").contains("is not PMOS/NMOS"));
        assert!(refused("MP0/MN0 -/- MP1/MN1").contains("is empty"));
        assert!(parse_order(&problem, "MP0/MN0 MP1/MN1", 0).unwrap_err().message.contains("names no placement of T"));
    }

    #[test]
    fn mirror_cut_with_its_placement() {
        let placement = Placement {
            columns: vec![
                Column { nmos: Some((0, false)), pmos: Some((1, true)), pad_high: false, x: 510 },
                Column { nmos: Some((2, true)), pmos: None, pad_high: true, x: 1020 },
            ],
            width: 4 * 480,
            sites: 4,
            shared: vec![[false, false]],
        };
        let cuts = cuts_of(&placement);
        assert_eq!(cuts.len(), 2);
        assert_eq!(cuts[0].slots, vec![(0, 0, false), (1, 0, true), (2, 1, true)]);
        // mirrored: columns reversed and every device flipped
        assert_eq!(cuts[1].slots, vec![(0, 1, true), (1, 1, false), (2, 0, false)]);
        assert!(cuts.iter().all(|c| c.sites == 4));
    }
}
