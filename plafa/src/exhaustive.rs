// ============================================================================
// exhaustive.rs  --  least cell width by exhaustive search of placements
// ============================================================================

use crate::error::{Error, Result};
use crate::place::Problem;
use crate::stack::{Gap, Stack};
use std::collections::{BTreeMap, HashMap};

/// Devices a strip that plain enumeration and the memoised search take.
pub const ENUMERATE_LIMIT: usize = 5;
pub const MEMO_LIMIT: usize = 6;

/// A device in a column with its flip.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Slot {
    pub device: usize,
    pub flip: bool,
}

/// One gate column: (NMOS, PMOS).
pub type Col = (Option<Slot>, Option<Slot>);

/// The least width found and the placement that has it.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Best {
    pub width: i64,
    pub sites: i64,
    pub columns: Vec<Col>,
}

/// Keeps the first narrowest of the placements offered to it.
#[derive(Debug, Default)]
pub struct Least {
    pub best: Option<(i64, Vec<Col>)>,
    pub offered: usize,
}

impl Least {
    pub fn offer(&mut self, width: i64, columns: &[Col]) {
        self.offered += 1;
        if self.best.as_ref().is_none_or(|(w, _)| width < *w) {
            self.best = Some((width, columns.to_vec()));
        }
    }
    pub fn bound(&self) -> i64 {
        self.best.as_ref().map(|(w, _)| *w).unwrap_or(i64::MAX)
    }
}

/// Everything the search needs of a cell, with nets as small integers.
struct Cell<'a> {
    problem: &'a Problem,
    stack: &'a Stack,
    nmos: Vec<usize>,
    pmos: Vec<usize>,
    /// per device: gate, drain, source net ids
    nets: Vec<[usize; 3]>,
    /// per device: bit mask of its signal nets
    signal: Vec<u64>,
    inner: Vec<bool>,
    vss: usize,
    vdd: usize,
    free_rows: i64,
}

impl<'a> Cell<'a> {
    fn new(problem: &'a Problem, stack: &'a Stack, limit: usize) -> Result<Cell<'a>> {
        if problem.devices.is_empty() {
            return Err(Error::new(format!("{}: no devices to place", problem.cell)));
        }
        let nmos: Vec<usize> = problem.devices.iter().filter(|d| !d.pmos).map(|d| d.index).collect();
        let pmos: Vec<usize> = problem.devices.iter().filter(|d| d.pmos).map(|d| d.index).collect();
        if nmos.len() > limit || pmos.len() > limit {
            return Err(Error::new(format!(
                "{}: {} NMOS and {} PMOS devices, the search takes at most {} a strip",
                problem.cell,
                nmos.len(),
                pmos.len(),
                limit
            )));
        }
        let mut ids: BTreeMap<&str, usize> = BTreeMap::new();
        for d in &problem.devices {
            for n in [&d.gate, &d.drain, &d.source] {
                let next = ids.len();
                ids.entry(n.as_str()).or_insert(next);
            }
        }
        if ids.len() > 64 {
            return Err(Error::new(format!("{}: more than 64 nets", problem.cell)));
        }
        let id = |n: &str| ids.get(n).copied().unwrap_or(usize::MAX);
        let nets: Vec<[usize; 3]> = problem.devices.iter().map(|d| [id(&d.gate), id(&d.drain), id(&d.source)]).collect();
        let signal = problem
            .devices
            .iter()
            .map(|d| {
                [&d.gate, &d.drain, &d.source]
                    .iter()
                    .filter(|n| !Problem::is_supply(n))
                    .fold(0u64, |m, n| m | (1u64 << id(n)))
            })
            .collect();
        let mut inner = vec![false; ids.len()];
        for n in &problem.inner {
            inner[id(n)] = true;
        }
        Ok(Cell {
            problem,
            stack,
            nmos,
            pmos,
            nets,
            signal,
            inner,
            vss: id("VSS"),
            vdd: id("VDD"),
            free_rows: (stack.rows.len() - stack.pad_rows.len()) as i64,
        })
    }

    fn ends(&self, s: Slot) -> (usize, usize) {
        let [_, drain, source] = self.nets[s.device];
        if s.flip {
            (source, drain)
        } else {
            (drain, source)
        }
    }

    fn width_of(&self, s: Slot) -> i64 {
        self.problem.devices[s.device].width
    }

    /// Gap of one strip between two neighbouring columns, as the placement model counts it.
    fn strip_gap(&self, a: Option<Slot>, b: Option<Slot>) -> i64 {
        match (a, b) {
            (Some(a), Some(b)) => {
                let net = self.ends(a).1;
                if net != self.ends(b).0 {
                    return self.stack.gap(Gap::Break);
                }
                let mut g = self.stack.gap(Gap::SharedBare);
                if self.width_of(a) != self.width_of(b) {
                    g = g.max(self.stack.gap(Gap::SharedBareStep));
                }
                if !self.inner[net] {
                    g = g.max(self.stack.gap(Gap::SharedContact));
                }
                g
            }
            (Some(_), None) | (None, Some(_)) => self.stack.gap(Gap::HalfEmpty),
            (None, None) => 0,
        }
    }

    /// Pitch between two columns; pad rows alternate, so only the pad clearance applies.
    fn pitch(&self, a: Col, b: Col) -> i64 {
        self.strip_gap(a.0, b.0).max(self.strip_gap(a.1, b.1)).max(self.stack.gap(Gap::PadClear))
    }

    /// Crossing bound at the gap after the placed devices, next column b.
    fn crossing_ok(&self, placed: u64, a: Col, b: Col) -> bool {
        let all = (1u64 << self.problem.devices.len()) - 1;
        let nets_of = |mask: u64| {
            (0..self.problem.devices.len()).filter(|d| mask >> d & 1 == 1).fold(0u64, |m, d| m | self.signal[d])
        };
        let mut crossing = nets_of(placed) & nets_of(all & !placed);
        // an inner node shared without a contact draws no metal across its joint
        for (x, y) in [(a.0, b.0), (a.1, b.1)] {
            if let (Some(x), Some(y)) = (x, y) {
                let net = self.ends(x).1;
                if net == self.ends(y).0 && self.inner[net] {
                    crossing &= !(1u64 << net);
                }
            }
        }
        let cross = crossing.count_ones() as i64;
        let strap = |x: Option<Slot>, y: Option<Slot>, supply: usize| {
            x.is_some_and(|x| self.ends(x).1 == supply) || y.is_some_and(|y| self.ends(y).0 == supply)
        };
        let straps = strap(a.0, b.0, self.vss) as i64 + strap(a.1, b.1, self.vdd) as i64;
        cross + straps <= self.free_rows
    }

    /// Every column that can come next from the unplaced devices, in index order.
    fn choices(&self, placed: u64) -> Vec<Col> {
        let free = |d: &usize| placed >> d & 1 == 0;
        let slots = |list: &Vec<usize>| -> Vec<Slot> {
            list.iter().filter(|d| free(d)).flat_map(|&d| [false, true].map(|flip| Slot { device: d, flip })).collect()
        };
        let (ns, ps) = (slots(&self.nmos), slots(&self.pmos));
        let mut out = Vec::new();
        for &n in &ns {
            for &p in &ps {
                if self.nets[n.device][0] == self.nets[p.device][0] {
                    out.push((Some(n), Some(p)));
                }
            }
            out.push((Some(n), None));
        }
        for &p in &ps {
            out.push((None, Some(p)));
        }
        out
    }

    fn mask(c: Col) -> u64 {
        c.0.map_or(0, |s| 1u64 << s.device) | c.1.map_or(0, |s| 1u64 << s.device)
    }

    fn finish(&self, inner: i64, columns: Vec<Col>) -> Best {
        let width = 2 * self.stack.edge() + inner;
        Best { width, sites: (width + self.stack.site - 1) / self.stack.site, columns }
    }
}

/// Plain enumeration, pruned only where a partial placement is already no narrower than the best.
pub fn enumerate(problem: &Problem, stack: &Stack, visit: &mut dyn FnMut(i64, &[Col])) -> Result<Best> {
    let cell = Cell::new(problem, stack, ENUMERATE_LIMIT)?;
    let all = (1u64 << problem.devices.len()) - 1;
    let mut least = Least::default();
    let mut path: Vec<Col> = Vec::new();
    fn walk(cell: &Cell, all: u64, placed: u64, sum: i64, path: &mut Vec<Col>, least: &mut Least, visit: &mut dyn FnMut(i64, &[Col])) {
        if placed == all {
            visit(sum, path);
            least.offer(sum, path);
            return;
        }
        for next in cell.choices(placed) {
            let step = match path.last() {
                Some(&last) => {
                    if !cell.crossing_ok(placed, last, next) {
                        continue;
                    }
                    cell.pitch(last, next)
                }
                None => 0,
            };
            if sum + step >= least.bound() {
                continue;
            }
            path.push(next);
            walk(cell, all, placed | Cell::mask(next), sum + step, path, least, visit);
            path.pop();
        }
    }
    walk(&cell, all, 0, 0, &mut path, &mut least, visit);
    let (inner, columns) = least.best.ok_or_else(|| Error::new(format!("{}: no placement meets the crossing bound", problem.cell)))?;
    Ok(cell.finish(inner, columns))
}

/// Memoised search over the placed devices and the last column; it covers every placement implicitly.
pub fn memoised(problem: &Problem, stack: &Stack) -> Result<Best> {
    let cell = Cell::new(problem, stack, MEMO_LIMIT)?;
    let all = (1u64 << problem.devices.len()) - 1;
    type Key = (u64, Option<Slot>, Option<Slot>);
    let mut memo: HashMap<Key, Option<(i64, Col)>> = HashMap::new();

    // least remaining width after `last`, and the column that achieves it
    fn rest(cell: &Cell, all: u64, placed: u64, last: Col, memo: &mut HashMap<Key, Option<(i64, Col)>>) -> Option<(i64, Col)> {
        if placed == all {
            return Some((0, (None, None)));
        }
        if let Some(&v) = memo.get(&(placed, last.0, last.1)) {
            return v;
        }
        let mut best: Option<(i64, Col)> = None;
        for next in cell.choices(placed) {
            if !cell.crossing_ok(placed, last, next) {
                continue;
            }
            if let Some((tail, _)) = rest(cell, all, placed | Cell::mask(next), next, memo) {
                let w = cell.pitch(last, next) + tail;
                if best.is_none_or(|(b, _)| w < b) {
                    best = Some((w, next));
                }
            }
        }
        memo.insert((placed, last.0, last.1), best);
        best
    }

    let mut best: Option<(i64, Col)> = None;
    for first in cell.choices(0) {
        if let Some((tail, _)) = rest(&cell, all, Cell::mask(first), first, &mut memo) {
            if best.is_none_or(|(b, _)| tail < b) {
                best = Some((tail, first));
            }
        }
    }
    let (inner, first) = best.ok_or_else(|| Error::new(format!("{}: no placement meets the crossing bound", problem.cell)))?;
    let mut columns = vec![first];
    let mut placed = Cell::mask(first);
    while placed != all {
        let last = *columns.last().unwrap();
        let (_, next) = rest(&cell, all, placed, last, &mut memo).unwrap();
        columns.push(next);
        placed |= Cell::mask(next);
    }
    Ok(cell.finish(inner, columns))
}

/// The search that fits the cell: plain enumeration where it can, else the memoised one.
pub fn least_width(problem: &Problem, stack: &Stack) -> Result<(Best, &'static str)> {
    let pmos = problem.devices.iter().filter(|d| d.pmos).count();
    let nmos = problem.devices.len() - pmos;
    if pmos.max(nmos) <= ENUMERATE_LIMIT {
        Ok((enumerate(problem, stack, &mut |_, _| {})?, "enumeration"))
    } else {
        Ok((memoised(problem, stack)?, "memoised"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_cdl;
    use crate::stack::tests::kit_stack;

    fn problem(body: &str) -> Problem {
        let text = format!(".SUBCKT T A B C D E F G H Y VDD VSS\n*.PININFO A:I B:I C:I D:I E:I F:I G:I H:I Y:O VDD:B VSS:B\n{}.ENDS\n", body);
        Problem::new(&parse_cdl(&text, "t.cdl").unwrap().remove(0)).unwrap()
    }

    fn nand(inputs: usize) -> String {
        let mut body = String::new();
        let names = ["A", "B", "C", "D", "E", "F", "G"];
        for (i, g) in names.iter().take(inputs).enumerate() {
            let d = if i == 0 { "Y".to_string() } else { format!("s{}", i) };
            let s = if i + 1 == inputs { "VSS".to_string() } else { format!("s{}", i + 1) };
            body += &format!("MN{} {} {} {} VSS sg13_lv_nmos w=420n l=130n\n", i, d, g, s);
            body += &format!("MP{} Y {} VDD VDD sg13_lv_pmos w=840n l=130n\n", i, g);
        }
        body
    }

    #[test]
    fn both_searches_agree_on_small_cells() {
        let stack = kit_stack();
        for inputs in 1..=4 {
            let p = problem(&nand(inputs));
            let a = enumerate(&p, &stack, &mut |_, _| {}).unwrap();
            let b = memoised(&p, &stack).unwrap();
            assert_eq!(a.width, b.width, "nand{}", inputs);
        }
    }

    #[test]
    fn both_searches_agree_on_every_study_case_of_five() {
        let stack = kit_stack();
        let dir = std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../tests/cases/placement"));
        let mut files: Vec<_> = std::fs::read_dir(dir).unwrap().map(|e| e.unwrap().path()).collect();
        files.retain(|p| p.extension().is_some_and(|e| e == "cdl"));
        files.sort();
        let mut compared = 0;
        for file in files {
            for subckt in crate::netlist::read_cdl(&file).unwrap() {
                let p = Problem::new(&subckt).unwrap();
                let pmos = p.devices.iter().filter(|d| d.pmos).count();
                if pmos.max(p.devices.len() - pmos) > ENUMERATE_LIMIT {
                    continue;
                }
                let a = enumerate(&p, &stack, &mut |_, _| {}).unwrap();
                let b = memoised(&p, &stack).unwrap();
                assert_eq!(a.width, b.width, "{}", subckt.name);
                compared += 1;
            }
        }
        assert!(compared >= 10, "only {} cases of five or fewer", compared);
    }

    #[test]
    fn device_limits_refused() {
        let stack = kit_stack();
        let six = problem(&nand(6));
        let e = enumerate(&six, &stack, &mut |_, _| {}).unwrap_err();
        assert!(e.message.contains("at most 5 a strip"), "{}", e);
        assert!(memoised(&six, &stack).is_ok());
        let seven = problem(&nand(7));
        let e = memoised(&seven, &stack).unwrap_err();
        assert!(e.message.contains("at most 6 a strip"), "{}", e);
    }

    #[test]
    fn empty_netlist_refused() {
        let stack = kit_stack();
        let mut p = problem(&nand(1));
        p.devices.clear();
        assert!(enumerate(&p, &stack, &mut |_, _| {}).unwrap_err().message.contains("no devices"));
        assert!(memoised(&p, &stack).unwrap_err().message.contains("no devices"));
    }

    #[test]
    fn least_keeps_the_narrowest_first_or_last() {
        let a: Vec<Col> = vec![];
        let mut first = Least::default();
        for w in [900, 1400, 1200, 900] {
            first.offer(w, &a);
        }
        assert_eq!(first.bound(), 900);
        let mut last = Least::default();
        for w in [1400, 1200, 1300, 900] {
            last.offer(w, &a);
        }
        assert_eq!(last.bound(), 900);
    }

    #[test]
    fn narrowest_visited_first_is_kept() {
        // MN0 ends on VSS and MN1 starts on VSS: the first order tried already shares
        let stack = kit_stack();
        let p = problem("MN0 x A VSS VSS sg13_lv_nmos w=420n l=130n\nMN1 VSS B y VSS sg13_lv_nmos w=420n l=130n\n");
        let mut seen = Vec::new();
        let mut visit = |w: i64, _: &[Col]| seen.push(w);
        let best = enumerate(&p, &stack, &mut visit).unwrap();
        assert_eq!(seen.first(), Some(&best.width.saturating_sub(2 * stack.edge())));
        assert_eq!(best.width, 2 * stack.edge() + stack.gap(Gap::SharedContact));
    }
}
