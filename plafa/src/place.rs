// ============================================================================
// place.rs  --  placement model: devices into gate columns
// ============================================================================

use crate::error::{Error, Result};
use crate::lp::{Model, Sense};
use crate::netlist::{Polarity, Subckt};
use crate::stack::{Gap, Stack};
use std::collections::{BTreeMap, BTreeSet};

pub const SUPPLIES: [&str; 2] = ["VSS", "VDD"];

// objective weights, each above the largest sum of the terms below it
const WEIGHT_SITES: i64 = 1_000_000_000_000;
const WEIGHT_SPAN: i64 = 200_000_000;
const WEIGHT_RAW: i64 = 50_000;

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

fn yname(d: &Device, k: usize, flip: bool) -> String {
    format!("y_{}_k{}_f{}", d.name, k, flip as u8)
}

/// Write the placement model of one cell.
pub fn model(problem: &Problem, stack: &Stack, cuts: &[Cut], min_sites: i64) -> Model {
    let mut m = Model::new();
    let cell = &problem.cell;
    let k_max = problem.slots;
    let devices = &problem.devices;
    let count = devices.len() as i64;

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
                for b in strip.iter().filter(|b| b.width != a.width) {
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
    for k in 0..k_max.saturating_sub(1) {
        let same = m.bin(&format!("pad_same_row_k{}", k));
        m.row(
            &format!("pad_same_high_k{}", k),
            &[(1, same), (-1, pad[k]), (-1, pad[k + 1]), (-1, col[k + 1])],
            Sense::Ge,
            -2,
        );
        m.row(&format!("pad_same_low_k{}", k), &[(1, same), (1, pad[k]), (1, pad[k + 1]), (-1, col[k + 1])], Sense::Ge, 0);
        m.row(
            &format!("gap_Gat_b_pad_row_k{}", k),
            &[(1, pitch[k]), (-stack.gap(Gap::PadSameRow), same)],
            Sense::Ge,
            0,
        );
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
    m.minimise(sites, WEIGHT_SITES);
    for &p in &pitch {
        m.minimise(p, WEIGHT_RAW / 5);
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
            m.minimise(left[k], WEIGHT_SPAN);
            m.minimise(right[k], WEIGHT_SPAN);
        }
        for k in 0..k_max.saturating_sub(1) {
            let c = m.bin(&format!("cross_{}_k{}", net, k));
            m.row(&format!("cross_{}_k{}", net, k), &[(1, c), (-1, left[k]), (-1, right[k + 1])], Sense::Ge, -1);
            cross_terms[k].push((1, c));
        }
    }
    let free_rows = (stack.rows.len() - stack.pad_rows.len()) as i64;
    for k in 0..k_max.saturating_sub(1) {
        let mut t = cross_terms[k].clone();
        for (s, supply) in [(0usize, "VSS"), (1usize, "VDD")] {
            let strap = m.bin(&format!("strap_{}_k{}", supply, k));
            for v in end_terms(s == 1, k, supply, true).into_iter().chain(end_terms(s == 1, k + 1, supply, false)) {
                m.row(&format!("strap_{}_k{}", supply, k), &[(1, strap), (-1, v.1)], Sense::Ge, 0);
            }
            t.push((1, strap));
        }
        m.row(&format!("crossing_bound_k{}", k), &t, Sense::Le, free_rows);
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

    // tie-break: earlier devices further left, unflipped, pads low
    for d in devices {
        for k in 0..k_max {
            for f in [false, true] {
                let w = 2 * (count - d.index as i64) * k as i64 + f as i64;
                if w > 0 {
                    m.minimise(y[d.index][k][f as usize], w);
                }
            }
        }
    }
    for k in 0..k_max {
        m.minimise(pad[k], 1);
    }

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
    m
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
    let mut x = stack.edge();
    let mut shared = Vec::new();
    for k in 0..used {
        columns[k].x = x;
        if k + 1 < used {
            x += get(&format!("pitch_k{}", k))?;
            shared.push([get(&format!("share_N_k{}", k))? == 1, get(&format!("share_P_k{}", k))? == 1]);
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
}
