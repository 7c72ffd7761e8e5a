// ============================================================================
// check.rs  --  design rule checker on merged rectangle layers
// ============================================================================

use std::cmp::Ordering;
use std::collections::BTreeMap;
use std::fmt;

use crate::error::{Error, Result};
use crate::geom::{CellLayout, Layer};

use Layer::{Activ, Cont, GatPoly, Metal1, Metal2, NWell, PSd, Via1};
use RuleKind::{Area, Enclosure, Endcap, Extension, Placement, Separation, Size, Space, Width};

// ============================================================================
// Rule table
// ============================================================================

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RuleKind {
    Width,
    Size,
    Space,
    Area,
    Extension,
    Separation,
    Enclosure,
    Endcap,
    Placement,
}

impl RuleKind {
    /// Placement rules are yes or no and take no value from the deck.
    pub fn has_value(self) -> bool {
        self != RuleKind::Placement
    }
}

#[derive(Debug)]
pub struct RuleEntry {
    pub name: &'static str,
    pub kind: RuleKind,
    pub layers: &'static [Layer],
    pub description: &'static str,
}

const fn entry(name: &'static str, kind: RuleKind, layers: &'static [Layer], description: &'static str) -> RuleEntry {
    RuleEntry { name, kind, layers, description }
}

#[rustfmt::skip]
static RULES: &[RuleEntry] = &[
    entry("Act.a", Width,      &[Activ],                      "Min. Activ width"),
    entry("Gat.a", Width,      &[GatPoly],                    "Min. GatPoly width"),
    entry("M1.a",  Width,      &[Metal1],                     "Min. Metal1 width"),
    entry("M2.a",  Width,      &[Metal2],                     "Min. Metal2 width"),
    entry("Cnt.a", Size,       &[Cont],                       "Cont is exactly a square of this size"),
    entry("V1.a",  Size,       &[Via1],                       "Via1 is exactly a square of this size"),
    entry("Act.b", Space,      &[Activ],                      "Min. Activ space or notch"),
    entry("Gat.b", Space,      &[GatPoly],                    "Min. GatPoly space or notch"),
    entry("Cnt.b", Space,      &[Cont],                       "Min. Cont space"),
    entry("M1.b",  Space,      &[Metal1],                     "Min. Metal1 space or notch"),
    entry("V1.b",  Space,      &[Via1],                       "Min. Via1 space"),
    entry("M2.b",  Space,      &[Metal2],                     "Min. Metal2 space or notch"),
    entry("Act.d", Area,       &[Activ],                      "Min. Activ area"),
    entry("Gat.e", Area,       &[GatPoly],                    "Min. GatPoly area"),
    entry("M1.d",  Area,       &[Metal1],                     "Min. Metal1 area"),
    entry("M2.d",  Area,       &[Metal2],                     "Min. Metal2 area"),
    entry("Act.c", Extension,  &[Activ, GatPoly],             "Min. Activ extension beyond the gate's source and drain edges (projection)"),
    entry("Gat.c", Extension,  &[GatPoly, Activ],             "Min. GatPoly end cap beyond Activ (projection); GatPoly inside Activ is an error"),
    entry("Gat.d", Separation, &[GatPoly, Activ],             "Min. space of GatPoly not over Activ to Activ"),
    entry("Cnt.c", Enclosure,  &[Activ, Cont],                "Min. Activ enclosure of Cont on Activ"),
    entry("Cnt.d", Enclosure,  &[GatPoly, Cont],              "Min. GatPoly enclosure of Cont on GatPoly"),
    entry("Cnt.e", Separation, &[Cont, GatPoly, Activ],       "Min. space of Cont on GatPoly to Activ"),
    entry("Cnt.f", Separation, &[Cont, Activ, GatPoly],       "Min. space of Cont on Activ to GatPoly"),
    entry("Cnt.g", Placement,  &[Cont, Activ, GatPoly],       "Cont must lie within Activ or GatPoly"),
    entry("Cnt.j", Placement,  &[Cont, Activ, GatPoly],       "Cont on GatPoly over Activ is not allowed"),
    entry("Cnt.h", Placement,  &[Cont, Metal1],               "Cont must be covered with Metal1"),
    entry("M1.c",  Enclosure,  &[Metal1, Cont],               "Min. Metal1 enclosure of Cont"),
    entry("M1.c1", Endcap,     &[Metal1, Cont],               "Min. Metal1 end cap enclosure of Cont on two opposite sides; Cont off Metal1"),
    entry("V1.c",  Enclosure,  &[Metal1, Via1],               "Min. Metal1 enclosure of Via1"),
    entry("V1.c1", Endcap,     &[Metal1, Via1],               "Min. Metal1 end cap enclosure of a Via1 square on two opposite sides; Via1 off Metal1 or closer than V1.c"),
    entry("M2.c",  Enclosure,  &[Metal2, Via1],               "Min. Metal2 enclosure of Via1 (projection)"),
    entry("M2.c1", Endcap,     &[Metal2, Via1],               "Min. Metal2 end cap enclosure of Via1 on two opposite sides; Via1 off Metal2"),
    entry("pSD.c", Enclosure,  &[PSd, Activ, NWell],          "Min. pSD enclosure of Activ in NWell that pSD overlaps (projection)"),
    entry("pSD.d", Separation, &[PSd, Activ, NWell],          "Min. pSD space to N+ Activ outside NWell"),
    entry("pSD.i", Enclosure,  &[PSd, Activ, GatPoly, NWell], "Min. pSD enclosure of a PMOS gate, a gate overlapping NWell (projection)"),
    entry("pSD.j", Separation, &[PSd, Activ, GatPoly, NWell], "Min. pSD space to an NMOS gate, a gate clear of NWell; overlap is an error"),
    entry("NW.c",  Enclosure,  &[NWell, Activ, PSd],          "Min. NWell enclosure of P+ Activ that overlaps or abuts NWell (projection)"),
    entry("NW.d",  Separation, &[NWell, Activ, PSd],          "Min. NWell space to N+ Activ outside NWell; partial overlap is an error"),
];

/// Every rule the checker applies, in the order its values are looked up.
pub fn rule_table() -> &'static [RuleEntry] {
    RULES
}

// ============================================================================
// Violations
// ============================================================================

/// One marker: where, what was measured and what the rule needs (nm, or nm² for areas).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Violation {
    pub rule: String,
    pub x: i64,
    pub y: i64,
    pub found: i64,
    pub needed: i64,
}

impl fmt::Display for Violation {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} at ({}, {}) um: ", self.rule, microns(self.x), microns(self.y))?;
        let relation = match self.found.cmp(&self.needed) {
            Ordering::Less => "<",
            Ordering::Greater => ">",
            Ordering::Equal => "=",
        };
        match RULES.iter().find(|e| e.name == self.rule) {
            Some(e) if e.kind == Placement => f.write_str(e.description),
            Some(e) if e.kind == Area => {
                write!(f, "{} {} {} um²", square_microns(self.found), relation, square_microns(self.needed))
            }
            _ => write!(f, "{} {} {}", microns(self.found), relation, microns(self.needed)),
        }
    }
}

fn microns(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let size = nm.unsigned_abs();
    format!("{}{}.{:03}", sign, size / 1000, size % 1000)
}

fn square_microns(nm2: i64) -> String {
    let sign = if nm2 < 0 { "-" } else { "" };
    let size = nm2.unsigned_abs();
    let mut text = format!("{}{}.{:06}", sign, size / 1_000_000, size % 1_000_000);
    while text.ends_with('0') && text.len() - text.find('.').unwrap_or(0) > 4 {
        text.pop();
    }
    text
}

// ============================================================================
// Checker
// ============================================================================

const GRID: i64 = 5;
const NEAR: i64 = 10;

/// Check every rule of the table on the merged layers of `cell`.
pub fn check(cell: &CellLayout, values: &dyn Fn(&str) -> Result<i64>) -> Result<Vec<Violation>> {
    // shapes on the grid
    for (index, shape) in cell.shapes.iter().enumerate() {
        let r = shape.rect;
        let name = shape.layer.kit_name();
        if r.x0 >= r.x1 || r.y0 >= r.y1 {
            return Err(Error::new(format!(
                "{}: shape {} on {} at ({}, {})-({}, {}) nm is empty",
                cell.name, index, name, r.x0, r.y0, r.x1, r.y1
            )));
        }
        if [r.x0, r.y0, r.x1, r.y1].iter().any(|c| c.rem_euclid(GRID) != 0) {
            return Err(Error::new(format!(
                "{}: shape {} on {} at ({}, {})-({}, {}) nm is off the {} nm grid",
                cell.name, index, name, r.x0, r.y0, r.x1, r.y1, GRID
            )));
        }
    }

    // rule values
    let mut limits: BTreeMap<&'static str, i64> = BTreeMap::new();
    for rule in RULES.iter().filter(|e| e.kind.has_value()) {
        limits.insert(rule.name, values(rule.name)?);
    }
    let reach =
        RULES.iter().filter(|e| e.kind.has_value() && e.kind != Area).map(|e| limits[e.name]).max().unwrap_or(0);

    let Some(plane) = Plane::new(cell, (reach / GRID + 200) * GRID) else {
        return Ok(Vec::new());
    };
    let mut findings = Findings { limits: &limits, list: Vec::new() };

    let activ = plane.paint(cell, Activ);
    let poly = plane.paint(cell, GatPoly);
    let cont = plane.paint(cell, Cont);
    let metal1 = plane.paint(cell, Metal1);
    let via1 = plane.paint(cell, Via1);
    let metal2 = plane.paint(cell, Metal2);
    let psd = plane.paint(cell, PSd);
    let nwell = plane.paint(cell, NWell);

    // widths
    for (rule, mask) in [("Act.a", &activ), ("Gat.a", &poly), ("M1.a", &metal1), ("M2.a", &metal2)] {
        let inward: Vec<Edge> = plane.all_edges(mask).into_iter().map(|e| Edge { normal: -e.normal, ..e }).collect();
        let pairing =
            Pairing { limit: findings.limit(rule), touch: Touch::Never, projection: false, same_region: true };
        let markers = plane.facing(&inward, &inward, pairing, Shield::Own);
        findings.add(rule, markers);
    }

    // exact squares
    for (rule, mask) in [("Cnt.a", &cont), ("V1.a", &via1)] {
        let side = findings.limit(rule);
        let regions = plane.components(mask);
        let mut markers = Vec::new();
        for r in 0..regions.count() {
            let (width, height) = plane.extent(regions.bounds[r]);
            let square = plane.is_rectangle(&regions, r) && width == side && height == side;
            if !square {
                let found = if width != side { width } else { height };
                markers.push(plane.marker_at(regions.first[r], found));
            }
        }
        findings.add(rule, markers);
    }

    // spaces and notches
    for (rule, mask) in
        [("Act.b", &activ), ("Gat.b", &poly), ("Cnt.b", &cont), ("M1.b", &metal1), ("V1.b", &via1), ("M2.b", &metal2)]
    {
        let edges = plane.all_edges(mask);
        let pairing =
            Pairing { limit: findings.limit(rule), touch: Touch::Corner, projection: false, same_region: false };
        let markers = plane.facing(&edges, &edges, pairing, Shield::Layer);
        findings.add(rule, markers);
    }

    // areas
    for (rule, mask) in [("Act.d", &activ), ("Gat.e", &poly), ("M1.d", &metal1), ("M2.d", &metal2)] {
        let least = findings.limit(rule);
        let regions = plane.components(mask);
        let markers = (0..regions.count())
            .filter(|&r| regions.area[r] < least)
            .map(|r| plane.marker_at(regions.first[r], regions.area[r]))
            .collect();
        findings.add(rule, markers);
    }

    // gate extensions
    let gate = and(&activ, &poly);
    let nothing = vec![false; activ.len()];
    findings.add("Act.c", plane.enclosure(&poly, &nothing, &activ, findings.limit("Act.c"), true));
    let mut markers = plane.enclosure(&activ, &nothing, &poly, findings.limit("Gat.c"), true);
    let lines = plane.components(&poly);
    let buried = plane.covered(&lines, &activ);
    markers.extend((0..lines.count()).filter(|&r| buried[r]).map(|r| plane.marker_at(lines.first[r], 0)));
    findings.add("Gat.c", markers);

    // poly to diffusion
    findings.add("Gat.d", plane.separation(&poly, &activ, findings.limit("Gat.d"), Contact::EdgesAndCorners));

    // contact placement
    let stray = minus(&minus(&cont, &activ), &poly);
    findings.add("Cnt.g", plane.patches(&stray));
    findings.add("Cnt.j", plane.patches(&and(&cont, &gate)));

    let contacts = plane.components(&cont);
    let on_activ = plane.select(&contacts, &plane.touched(&contacts, &activ));
    let on_poly = plane.select(&contacts, &plane.touched(&contacts, &poly));
    findings.add("Cnt.c", plane.enclosure(&cont, &on_activ, &activ, findings.limit("Cnt.c"), false));
    findings.add("Cnt.d", plane.enclosure(&cont, &on_poly, &poly, findings.limit("Cnt.d"), false));
    let cut_on_poly = and(&cont, &poly);
    let cut_on_activ = and(&cont, &activ);
    findings.add("Cnt.e", plane.separation(&cut_on_poly, &activ, findings.limit("Cnt.e"), Contact::EdgesAndCorners));
    findings.add("Cnt.f", plane.separation(&cut_on_activ, &poly, findings.limit("Cnt.f"), Contact::EdgesAndCorners));

    // metal enclosures
    // A cut off its metal is reported under Cnt.h, M1.c and the endcap rules,
    // as the deck does. The deck's V1.c1 also fires wherever V1.c does, and it
    // holds only Via1 squares of the V1.a size.
    findings.add("Cnt.h", plane.patches(&minus(&cont, &metal1)));
    findings.add("M1.c", plane.enclosure(&cont, &cont, &metal1, findings.limit("M1.c"), false));
    findings.add("V1.c", plane.enclosure(&via1, &nothing, &metal1, findings.limit("V1.c"), false));
    findings.add("M2.c", plane.enclosure(&via1, &nothing, &metal2, findings.limit("M2.c"), true));
    let vias = plane.components(&via1);
    let side = findings.limit("V1.a");
    let squares: Vec<bool> = (0..vias.count())
        .map(|r| plane.is_rectangle(&vias, r) && plane.extent(vias.bounds[r]) == (side, side))
        .collect();
    let square_vias = plane.select(&vias, &squares);
    for (rule, inner, outer) in [("M1.c1", &cont, &metal1), ("V1.c1", &square_vias, &metal1), ("M2.c1", &via1, &metal2)]
    {
        findings.add(rule, plane.endcap(inner, outer, findings.limit(rule)));
    }
    findings.add("V1.c1", plane.enclosure(&square_vias, &nothing, &metal1, findings.limit("V1.c"), false));

    // implants and well
    // A gate that overlaps NWell is PMOS, any other gate NMOS. Overlap of pSD
    // with an NMOS gate counts as space zero.
    let gates = plane.components(&gate);
    let in_well = plane.touched(&gates, &nwell);
    let pmos = plane.select(&gates, &in_well);
    let nmos = plane.select(&gates, &in_well.iter().map(|t| !t).collect::<Vec<_>>());
    findings.add("pSD.i", plane.enclosure(&pmos, &pmos, &psd, findings.limit("pSD.i"), true));
    let mut markers = plane.separation(&psd, &nmos, findings.limit("pSD.j"), Contact::EdgesAndCorners);
    markers.extend(plane.patches(&and(&psd, &nmos)));
    findings.add("pSD.j", markers);

    let p_activ = and(&activ, &psd);
    let p_regions = plane.components(&p_activ);
    let p_in_well = plane.select(&p_regions, &plane.touched(&p_regions, &nwell));
    let mut markers = plane.enclosure(&p_activ, &p_in_well, &nwell, findings.limit("NW.c"), true);
    // P+ Activ that abuts NWell from outside counts as enclosure zero
    markers.extend(plane.touches(&p_activ, &nwell, false));
    findings.add("NW.c", markers);

    let n_activ = minus(&activ, &psd);
    let n_regions = plane.components(&n_activ);
    let n_inside = plane.covered(&n_regions, &nwell);
    let n_outside = plane.select(&n_regions, &n_inside.iter().map(|t| !t).collect::<Vec<_>>());
    let mut markers = plane.separation(&nwell, &n_outside, findings.limit("NW.d"), Contact::Edges);
    markers.extend(plane.patches(&and(&nwell, &n_outside)));
    findings.add("NW.d", markers);

    let well_activ = and(&activ, &nwell);
    let well_regions = plane.components(&well_activ);
    let implanted = plane.select(&well_regions, &plane.touched(&well_regions, &psd));
    findings.add("pSD.c", plane.enclosure(&well_activ, &implanted, &psd, findings.limit("pSD.c"), true));

    let substrate_n = minus(&n_activ, &nwell);
    findings.add("pSD.d", plane.separation(&psd, &substrate_n, findings.limit("pSD.d"), Contact::Ignored));

    Ok(settle(findings.list))
}

struct Findings<'a> {
    limits: &'a BTreeMap<&'static str, i64>,
    list: Vec<Violation>,
}

impl Findings<'_> {
    fn limit(&self, rule: &str) -> i64 {
        *self.limits.get(rule).expect("every valued rule is in the table")
    }

    fn add(&mut self, rule: &str, markers: Vec<Marker>) {
        let needed = self.limits.get(rule).copied().unwrap_or(0);
        self.list.extend(markers.into_iter().map(|m| Violation {
            rule: rule.to_string(),
            x: m.x,
            y: m.y,
            found: m.found,
            needed,
        }));
    }
}

/// Merge markers of one rule that lie close together, keeping the worst value, and sort.
fn settle(mut list: Vec<Violation>) -> Vec<Violation> {
    list.sort_by(|a, b| (&a.rule, a.y, a.x, a.found).cmp(&(&b.rule, b.y, b.x, b.found)));
    let mut kept: Vec<Violation> = Vec::new();
    for v in list {
        let twin = kept
            .iter_mut()
            .rev()
            .take_while(|k| k.rule == v.rule && v.y - k.y <= NEAR)
            .find(|k| (k.x - v.x).abs() <= NEAR && (k.y - v.y).abs() <= NEAR);
        match twin {
            Some(k) => k.found = k.found.min(v.found),
            None => kept.push(v),
        }
    }
    kept.sort_by(|a, b| (&a.rule, a.y, a.x).cmp(&(&b.rule, b.y, b.x)));
    kept
}

// ============================================================================
// Plane of merged cells
// ============================================================================

// The plane is cut at every shape coordinate, so each cell is wholly inside or
// outside every layer and the booleans are exact. A frame wider than any rule
// keeps complements clear of the cut edge.

type Mask = Vec<bool>;

fn and(a: &Mask, b: &Mask) -> Mask {
    a.iter().zip(b).map(|(p, q)| *p && *q).collect()
}

fn or(a: &Mask, b: &Mask) -> Mask {
    a.iter().zip(b).map(|(p, q)| *p || *q).collect()
}

fn minus(a: &Mask, b: &Mask) -> Mask {
    a.iter().zip(b).map(|(p, q)| *p && !*q).collect()
}

struct Plane {
    xs: Vec<i64>,
    ys: Vec<i64>,
}

/// Connected pieces of a mask: label per cell, lowest-left cell, cell bounds, area.
struct Regions {
    label: Vec<usize>,
    first: Vec<usize>,
    bounds: Vec<[usize; 4]>,
    area: Vec<i64>,
}

impl Regions {
    fn count(&self) -> usize {
        self.first.len()
    }
}

const NONE: usize = usize::MAX;

// Shapes that meet only at a corner are one region, as in KLayout's merge.
const NEIGHBOURS: [(i64, i64); 8] = [(-1, -1), (0, -1), (1, -1), (-1, 0), (1, 0), (-1, 1), (0, 1), (1, 1)];

#[derive(Debug, Clone, Copy)]
struct Edge {
    vertical: bool,
    at: i64,
    lo: i64,
    hi: i64,
    normal: i64,
    region: usize,
}

impl Edge {
    fn marker(&self, found: i64) -> Marker {
        let middle = (self.lo + self.hi).div_euclid(2);
        let (x, y) = if self.vertical { (self.at, middle) } else { (middle, self.at) };
        Marker { x, y, found }
    }
}

#[derive(Debug, Clone, Copy)]
struct Marker {
    x: i64,
    y: i64,
    found: i64,
}

/// Which contact between two layers a separation rule counts as space zero.
#[derive(Clone, Copy, PartialEq)]
enum Contact {
    Ignored,
    Edges,
    EdgesAndCorners,
}

/// Which pairs on one line count: none, spans meeting at a point, or spans
/// that overlap or meet.
#[derive(Clone, Copy, PartialEq)]
enum Touch {
    Never,
    Corner,
    Coincident,
}

/// Which edges may hide a pair, as in KLayout: every edge of the layer (space),
/// the edges of the pair's own region (width), or those of the first edge's
/// region and every edge of the second layer (separation, enclosure).
#[derive(Clone, Copy, PartialEq)]
enum Shield {
    Layer,
    Own,
    Subject,
}

/// How two edge sets are paired: zero-gap pairs, metric and region filter.
#[derive(Clone, Copy)]
struct Pairing {
    limit: i64,
    touch: Touch,
    projection: bool,
    same_region: bool,
}

impl Plane {
    fn new(cell: &CellLayout, margin: i64) -> Option<Plane> {
        let shapes: Vec<_> = cell.shapes.iter().filter(|s| s.layer != Layer::PrBoundary).collect();
        let mut xs: Vec<i64> = shapes.iter().flat_map(|s| [s.rect.x0, s.rect.x1]).collect();
        let mut ys: Vec<i64> = shapes.iter().flat_map(|s| [s.rect.y0, s.rect.y1]).collect();
        let (left, right) = (*xs.iter().min()?, *xs.iter().max()?);
        let (bottom, top) = (*ys.iter().min()?, *ys.iter().max()?);
        xs.extend([left - margin, right + margin]);
        ys.extend([bottom - margin, top + margin]);
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        Some(Plane { xs, ys })
    }

    fn columns(&self) -> usize {
        self.xs.len() - 1
    }

    fn rows(&self) -> usize {
        self.ys.len() - 1
    }

    fn index(&self, i: usize, j: usize) -> usize {
        j * self.columns() + i
    }

    fn corner(&self, cell: usize) -> (i64, i64) {
        (self.xs[cell % self.columns()], self.ys[cell / self.columns()])
    }

    fn marker_at(&self, cell: usize, found: i64) -> Marker {
        let (x, y) = self.corner(cell);
        Marker { x, y, found }
    }

    fn extent(&self, bounds: [usize; 4]) -> (i64, i64) {
        let [i0, j0, i1, j1] = bounds;
        (self.xs[i1] - self.xs[i0], self.ys[j1] - self.ys[j0])
    }

    fn is_rectangle(&self, regions: &Regions, r: usize) -> bool {
        let (width, height) = self.extent(regions.bounds[r]);
        regions.area[r] == width * height
    }

    fn paint(&self, cell: &CellLayout, layer: Layer) -> Mask {
        let mut mask = vec![false; self.columns() * self.rows()];
        let place = |coords: &[i64], v: i64| coords.binary_search(&v).expect("shape coordinate on the plane");
        for shape in cell.shapes.iter().filter(|s| s.layer == layer) {
            let r = shape.rect;
            let (i0, i1) = (place(&self.xs, r.x0), place(&self.xs, r.x1));
            let (j0, j1) = (place(&self.ys, r.y0), place(&self.ys, r.y1));
            for j in j0..j1 {
                for i in i0..i1 {
                    mask[self.index(i, j)] = true;
                }
            }
        }
        mask
    }

    fn components(&self, mask: &Mask) -> Regions {
        let (columns, rows) = (self.columns(), self.rows());
        let mut regions = Regions { label: vec![NONE; mask.len()], first: vec![], bounds: vec![], area: vec![] };
        let mut stack = Vec::new();
        for start in 0..mask.len() {
            if !mask[start] || regions.label[start] != NONE {
                continue;
            }
            let id = regions.count();
            let (i, j) = (start % columns, start / columns);
            let mut bounds = [i, j, i + 1, j + 1];
            let mut area = 0;
            regions.label[start] = id;
            stack.push(start);
            while let Some(cell) = stack.pop() {
                let (i, j) = (cell % columns, cell / columns);
                bounds = [bounds[0].min(i), bounds[1].min(j), bounds[2].max(i + 1), bounds[3].max(j + 1)];
                area += (self.xs[i + 1] - self.xs[i]) * (self.ys[j + 1] - self.ys[j]);
                for (di, dj) in NEIGHBOURS {
                    let (ni, nj) = (i as i64 + di, j as i64 + dj);
                    if ni < 0 || nj < 0 || ni >= columns as i64 || nj >= rows as i64 {
                        continue;
                    }
                    let next = self.index(ni as usize, nj as usize);
                    if mask[next] && regions.label[next] == NONE {
                        regions.label[next] = id;
                        stack.push(next);
                    }
                }
            }
            regions.first.push(start);
            regions.bounds.push(bounds);
            regions.area.push(area);
        }
        regions
    }

    /// Per region: does any of its cells lie in `other`.
    fn touched(&self, regions: &Regions, other: &Mask) -> Vec<bool> {
        let mut flags = vec![false; regions.count()];
        for (cell, &id) in regions.label.iter().enumerate() {
            if id != NONE && other[cell] {
                flags[id] = true;
            }
        }
        flags
    }

    /// Per region: do all of its cells lie in `other`.
    fn covered(&self, regions: &Regions, other: &Mask) -> Vec<bool> {
        let mut flags = vec![true; regions.count()];
        for (cell, &id) in regions.label.iter().enumerate() {
            if id != NONE && !other[cell] {
                flags[id] = false;
            }
        }
        flags
    }

    fn select(&self, regions: &Regions, keep: &[bool]) -> Mask {
        regions.label.iter().map(|&id| id != NONE && keep[id]).collect()
    }

    /// One zero marker at the lowest-left corner of each piece of `mask`.
    fn patches(&self, mask: &Mask) -> Vec<Marker> {
        let regions = self.components(mask);
        regions.first.iter().map(|&cell| self.marker_at(cell, 0)).collect()
    }

    // ------------------------------------------------------------------------
    // Edges
    // ------------------------------------------------------------------------

    fn all_edges(&self, mask: &Mask) -> Vec<Edge> {
        self.edges(mask, &self.components(mask), &|_| true)
    }

    /// Boundary of `mask` as maximal runs, keeping the pieces whose outside cell
    /// (none past the frame) passes `keep`.
    fn edges(&self, mask: &Mask, regions: &Regions, keep: &dyn Fn(Option<usize>) -> bool) -> Vec<Edge> {
        let mut edges = Vec::new();
        for vertical in [true, false] {
            let (lines, places) = if vertical { (self.columns(), self.rows()) } else { (self.rows(), self.columns()) };
            let cell_at = |line: usize, place: usize| {
                if vertical { self.index(line, place) } else { self.index(place, line) }
            };
            for line in 0..=lines {
                let mut run: Option<Edge> = None;
                for place in 0..places {
                    let before = (line > 0).then(|| cell_at(line - 1, place));
                    let after = (line < lines).then(|| cell_at(line, place));
                    let filled = |c: Option<usize>| c.is_some_and(|c| mask[c]);
                    let piece = if filled(before) != filled(after) {
                        let (inside, outside, normal) = match (before, after) {
                            (Some(b), _) if mask[b] => (b, after, 1),
                            (_, Some(a)) => (a, before, -1),
                            _ => unreachable!(),
                        };
                        keep(outside).then(|| {
                            let (at, lo, hi) = if vertical {
                                (self.xs[line], self.ys[place], self.ys[place + 1])
                            } else {
                                (self.ys[line], self.xs[place], self.xs[place + 1])
                            };
                            Edge { vertical, at, lo, hi, normal, region: regions.label[inside] }
                        })
                    } else {
                        None
                    };
                    let joined = match (run.as_mut(), piece.as_ref()) {
                        (Some(r), Some(p)) if r.hi == p.lo && r.normal == p.normal && r.region == p.region => {
                            r.hi = p.hi;
                            true
                        }
                        _ => false,
                    };
                    if !joined {
                        if let Some(r) = run.take() {
                            edges.push(r);
                        }
                        run = piece;
                    }
                }
                if let Some(r) = run {
                    edges.push(r);
                }
            }
        }
        edges
    }

    /// Pairs of antiparallel edges that face each other closer than the limit,
    /// each reported at the middle of its shortest joining segment. A pair is
    /// dropped when another edge cuts both sides of the quadrangle between
    /// the parts of the two edges that violate, which is KLayout's shielding.
    fn facing(&self, first: &[Edge], second: &[Edge], pairing: Pairing, shield: Shield) -> Vec<Marker> {
        // second edges by orientation, sorted along their normal
        let mut sorted: Vec<&Edge> = second.iter().collect();
        sorted.sort_by_key(|f| (f.vertical, f.normal, f.at));
        let mut markers = Vec::new();
        for e in first {
            let (low, high) = if e.normal > 0 { (e.at, e.at + pairing.limit) } else { (e.at - pairing.limit, e.at) };
            let key = |f: &&Edge| (f.vertical, f.normal);
            let wanted = (e.vertical, -e.normal);
            let start = sorted.partition_point(|f| (key(f), f.at) < (wanted, low));
            let end = sorted.partition_point(|f| (key(f), f.at) <= (wanted, high));
            for f in &sorted[start..end] {
                if pairing.same_region && e.region != f.region {
                    continue;
                }
                let gap = (f.at - e.at) * e.normal;
                if gap < 0 {
                    continue;
                }
                let overlap = e.hi.min(f.hi) - e.lo.max(f.lo);
                if gap == 0 {
                    match pairing.touch {
                        Touch::Never => continue,
                        Touch::Corner if overlap != 0 => continue,
                        Touch::Coincident if overlap < 0 => continue,
                        _ => {}
                    }
                }
                if pairing.projection && overlap <= 0 {
                    continue;
                }
                let along = (-overlap).max(0);
                let squared = gap * gap + along * along;
                if squared >= pairing.limit * pairing.limit {
                    continue;
                }
                if gap > 0 && shielded(e, f, first, second, pairing, shield) {
                    continue;
                }

                let (s, t) = if overlap > 0 {
                    let middle = (e.lo.max(f.lo) + e.hi.min(f.hi)).div_euclid(2);
                    (middle, middle)
                } else if e.hi <= f.lo {
                    (e.hi, f.lo)
                } else {
                    (e.lo, f.hi)
                };
                let (p, q) = if e.vertical { ((e.at, s), (f.at, t)) } else { ((s, e.at), (t, f.at)) };
                let x = (p.0 + q.0).div_euclid(2);
                let y = (p.1 + q.1).div_euclid(2);
                markers.push(Marker { x, y, found: squared.isqrt() });
            }
        }
        markers
    }

    // ------------------------------------------------------------------------
    // Measures
    // ------------------------------------------------------------------------

    /// Space from `a` to `b`, with shapes in `contact` counted as space zero.
    /// Overlap is left to the caller.
    fn separation(&self, a: &Mask, b: &Mask, limit: i64, contact: Contact) -> Vec<Marker> {
        let pairing = Pairing { limit, touch: Touch::Never, projection: false, same_region: false };
        let mut markers = self.facing(&self.all_edges(a), &self.all_edges(b), pairing, Shield::Subject);
        if contact != Contact::Ignored && limit > 0 {
            markers.extend(self.touches(a, b, contact == Contact::EdgesAndCorners));
        }
        markers
    }

    /// Zero markers where `a` and `b` abut along an edge or, with `corners`,
    /// meet only at a corner.
    fn touches(&self, a: &Mask, b: &Mask, corners: bool) -> Vec<Marker> {
        let only_a = minus(a, b);
        let only_b = minus(b, a);
        let regions = self.components(&only_a);
        let shared = self.edges(&only_a, &regions, &|outside| outside.is_some_and(|o| only_b[o]));
        let mut markers: Vec<Marker> = shared.iter().map(|e| e.marker(0)).collect();

        if !corners {
            return markers;
        }

        // corners that meet with nothing of either layer beside them
        let either = or(a, b);
        for j in 1..self.rows() {
            for i in 1..self.columns() {
                let (low_left, low_right) = (self.index(i - 1, j - 1), self.index(i, j - 1));
                let (high_left, high_right) = (self.index(i - 1, j), self.index(i, j));
                let meets = |p: usize, q: usize, r: usize, s: usize| {
                    !either[r] && !either[s] && ((only_a[p] && only_b[q]) || (only_b[p] && only_a[q]))
                };
                if meets(low_left, high_right, low_right, high_left)
                    || meets(low_right, high_left, low_left, high_right)
                {
                    markers.push(Marker { x: self.xs[i], y: self.ys[j], found: 0 });
                }
            }
        }
        markers
    }

    /// Enclosure of `inner` by `outer` as KLayout measures it: each edge of
    /// `inner` against the edges of `outer` that face the same way ahead of it,
    /// coincident edges included. A part of `on` outside `outer` is reported
    /// with minus its smaller extent.
    fn enclosure(&self, inner: &Mask, on: &Mask, outer: &Mask, limit: i64, projection: bool) -> Vec<Marker> {
        let mut markers = self.uncovered(on, outer);
        let ahead: Vec<Edge> = self.all_edges(outer).into_iter().map(|e| Edge { normal: -e.normal, ..e }).collect();
        let pairing = Pairing { limit, touch: Touch::Coincident, projection, same_region: false };
        markers.extend(self.facing(&self.all_edges(inner), &ahead, pairing, Shield::Subject));
        markers
    }

    /// One marker per piece of `inner` outside `outer`, valued minus its smaller extent.
    fn uncovered(&self, inner: &Mask, outer: &Mask) -> Vec<Marker> {
        let pieces = self.components(&minus(inner, outer));
        (0..pieces.count())
            .map(|r| {
                let (width, height) = self.extent(pieces.bounds[r]);
                self.marker_at(pieces.first[r], -width.min(height))
            })
            .collect()
    }

    /// Projection enclosure of each covered rectangle of `inner` on its four
    /// sides; one pair of opposite sides must both reach the limit.
    fn endcap(&self, inner: &Mask, outer: &Mask, limit: i64) -> Vec<Marker> {
        let mut markers = self.uncovered(inner, outer);
        let regions = self.components(inner);
        let covered = self.covered(&regions, outer);
        let (columns, rows) = (self.columns(), self.rows());
        for r in 0..regions.count() {
            if !covered[r] {
                continue;
            }
            if !self.is_rectangle(&regions, r) {
                markers.push(self.marker_at(regions.first[r], 0));
                continue;
            }
            let [i0, j0, i1, j1] = regions.bounds[r];
            let filled = |i: usize, j: usize| outer[self.index(i, j)];
            let reach = |start: usize, step: &dyn Fn(usize) -> Option<usize>| {
                let mut at = start;
                while let Some(next) = step(at) {
                    at = next;
                }
                at
            };
            let left = (j0..j1)
                .map(|j| self.xs[i0] - self.xs[reach(i0, &|i| (i > 0 && filled(i - 1, j)).then(|| i - 1))])
                .min()
                .unwrap_or(0);
            let right = (j0..j1)
                .map(|j| self.xs[reach(i1, &|i| (i < columns && filled(i, j)).then(|| i + 1))] - self.xs[i1])
                .min()
                .unwrap_or(0);
            let bottom = (i0..i1)
                .map(|i| self.ys[j0] - self.ys[reach(j0, &|j| (j > 0 && filled(i, j - 1)).then(|| j - 1))])
                .min()
                .unwrap_or(0);
            let top = (i0..i1)
                .map(|i| self.ys[reach(j1, &|j| (j < rows && filled(i, j)).then(|| j + 1))] - self.ys[j1])
                .min()
                .unwrap_or(0);
            let across = left.min(right);
            let upright = bottom.min(top);
            let best = across.max(upright);
            if best >= limit {
                continue;
            }
            let (x_mid, y_mid) = ((self.xs[i0] + self.xs[i1]).div_euclid(2), (self.ys[j0] + self.ys[j1]).div_euclid(2));
            let (x, y) = if across >= upright {
                (if left <= right { self.xs[i0] } else { self.xs[i1] }, y_mid)
            } else {
                (x_mid, if bottom <= top { self.ys[j0] } else { self.ys[j1] })
            };
            markers.push(Marker { x, y, found: best });
        }
        markers
    }
}

/// Does another edge cut both sides of the quadrangle between the violating
/// parts of `e` and `f`, at two different points.
fn shielded(e: &Edge, f: &Edge, first: &[Edge], second: &[Edge], pairing: Pairing, shield: Shield) -> bool {
    let gap = ((f.at - e.at) * e.normal) as f64;
    let limit = pairing.limit as f64;
    let reach = if pairing.projection { 0.0 } else { (limit * limit - gap * gap).max(0.0).sqrt() };
    let part = |own: &Edge, other: &Edge| {
        let lo = (own.lo as f64).max(other.lo as f64 - reach);
        let hi = (own.hi as f64).min(other.hi as f64 + reach);
        (lo, hi)
    };
    let ((e_lo, e_hi), (f_lo, f_hi)) = (part(e, f), part(f, e));
    let point = |at: i64, along: f64| if e.vertical { (at as f64, along) } else { (along, at as f64) };
    let low_side = (point(e.at, e_lo), point(f.at, f_lo));
    let high_side = (point(e.at, e_hi), point(f.at, f_hi));

    let same = |a: &Edge, b: &Edge| a.vertical == b.vertical && a.at == b.at && a.lo == b.lo && a.hi == b.hi;
    let cuts = |q: &Edge| {
        if same(q, e) || same(q, f) {
            return false;
        }
        match (crossing(low_side, q), crossing(high_side, q)) {
            (Some(a), Some(b)) => (a.0 - b.0).abs() + (a.1 - b.1).abs() > 1e-6,
            _ => false,
        }
    };
    let own = |q: &&Edge| shield == Shield::Layer || q.region == e.region;
    first.iter().filter(own).any(|q| cuts(q)) || (shield != Shield::Own && second.iter().any(|q| cuts(q)))
}

/// Where the segment `side` meets the axis-parallel edge `q`; none when they
/// miss or run parallel.
fn crossing(side: ((f64, f64), (f64, f64)), q: &Edge) -> Option<(f64, f64)> {
    let ((x0, y0), (x1, y1)) = side;
    let (start, end, run_start, run_end) = if q.vertical { (x0, x1, y0, y1) } else { (y0, y1, x0, x1) };
    let line = q.at as f64;
    if start == end || (start - line) * (end - line) > 0.0 {
        return None;
    }
    let along = run_start + (line - start) / (end - start) * (run_end - run_start);
    if along < q.lo as f64 - 1e-9 || along > q.hi as f64 + 1e-9 {
        return None;
    }
    Some(if q.vertical { (line, along) } else { (along, line) })
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::{Rect, Shape};

    #[rustfmt::skip]
    const VALUES: &[(&str, i64)] = &[
        ("Act.a", 150), ("Act.b", 210), ("Act.c", 230), ("Act.d", 122_000),
        ("Gat.a", 130), ("Gat.b", 180), ("Gat.c", 180), ("Gat.d", 70), ("Gat.e", 90_000),
        ("Cnt.a", 160), ("Cnt.b", 180), ("Cnt.c", 70), ("Cnt.d", 70), ("Cnt.e", 140), ("Cnt.f", 110),
        ("M1.a", 160), ("M1.b", 180), ("M1.c", 0), ("M1.c1", 50), ("M1.d", 90_000),
        ("V1.a", 190), ("V1.b", 220), ("V1.c", 10), ("V1.c1", 50),
        ("M2.a", 200), ("M2.b", 210), ("M2.c", 5), ("M2.c1", 50), ("M2.d", 144_000),
        ("pSD.c", 180), ("pSD.d", 180), ("pSD.i", 300), ("pSD.j", 300), ("NW.c", 310), ("NW.d", 310),
    ];

    fn deck(name: &str) -> Result<i64> {
        VALUES
            .iter()
            .find(|(rule, _)| *rule == name)
            .map(|(_, value)| *value)
            .ok_or_else(|| Error::new(format!("no value for {}", name)))
    }

    #[derive(Clone, Default)]
    struct Sketch {
        shapes: Vec<Shape>,
    }

    fn sketch() -> Sketch {
        Sketch::default()
    }

    impl Sketch {
        fn with(mut self, layer: Layer, x0: i64, y0: i64, x1: i64, y1: i64) -> Sketch {
            self.shapes.push(Shape { layer, rect: Rect { x0, y0, x1, y1 }, net: None });
            self
        }

        fn reversed(&self) -> Sketch {
            Sketch { shapes: self.shapes.iter().rev().cloned().collect() }
        }

        fn cell(&self) -> CellLayout {
            CellLayout { name: "sketch".into(), width: 0, height: 0, shapes: self.shapes.clone(), pins: vec![] }
        }

        fn violations(&self) -> Vec<Violation> {
            check(&self.cell(), &deck).expect("check runs")
        }

        fn of(&self, rule: &str) -> Vec<Violation> {
            self.violations().into_iter().filter(|v| v.rule == rule).collect()
        }
    }

    /// The rule holds on `clean` and is reported on `broken`.
    fn edge_case(rule: &str, clean: &Sketch, broken: &Sketch) {
        assert!(clean.of(rule).is_empty(), "{} on the clean case: {:?}", rule, clean.of(rule));
        assert!(!broken.of(rule).is_empty(), "{} missed on the broken case: {:?}", rule, broken.violations());
    }

    // ------------------------------------------------------------------------
    // Single layers
    // ------------------------------------------------------------------------

    #[test]
    fn width_at_the_limit() {
        for (layer, rule, width) in
            [(Activ, "Act.a", 150), (GatPoly, "Gat.a", 130), (Metal1, "M1.a", 160), (Metal2, "M2.a", 200)]
        {
            let clean = sketch().with(layer, 0, 0, width, 1000);
            let broken = sketch().with(layer, 0, 0, width - GRID, 1000);
            edge_case(rule, &clean, &broken);
            let marker = &broken.of(rule)[0];
            assert_eq!((marker.found, marker.needed), (width - GRID, width));
        }
    }

    #[test]
    fn cuts_are_exact_squares() {
        for (layer, rule, side) in [(Cont, "Cnt.a", 160), (Via1, "V1.a", 190)] {
            let clean = sketch().with(layer, 0, 0, side, side);
            let broken = sketch().with(layer, 0, 0, side + GRID, side);
            edge_case(rule, &clean, &broken);
            assert_eq!(broken.of(rule)[0].found, side + GRID);
        }
    }

    #[test]
    fn space_at_the_limit_in_both_orders() {
        for (layer, rule, space) in [
            (Activ, "Act.b", 210),
            (GatPoly, "Gat.b", 180),
            (Cont, "Cnt.b", 180),
            (Metal1, "M1.b", 180),
            (Via1, "V1.b", 220),
            (Metal2, "M2.b", 210),
        ] {
            let pair = |gap: i64| sketch().with(layer, 0, 0, 400, 400).with(layer, 400 + gap, 100, 800 + gap, 500);
            edge_case(rule, &pair(space), &pair(space - GRID));
            edge_case(rule, &pair(space).reversed(), &pair(space - GRID).reversed());
            let marker = &pair(space - GRID).reversed().of(rule)[0];
            assert_eq!((marker.x, marker.found), (400 + (space - GRID) / 2, space - GRID));
        }
    }

    #[test]
    fn corner_to_corner_space_is_euclidean() {
        let diagonal = |dx: i64, dy: i64| {
            sketch().with(Metal1, 0, 0, 400, 400).with(Metal1, 400 + dx, 400 + dy, 800 + dx, 800 + dy)
        };
        edge_case("M1.b", &diagonal(130, 125), &diagonal(125, 125));
        edge_case("M1.b", &diagonal(130, 125).reversed(), &diagonal(125, 125).reversed());
        let markers = diagonal(125, 125).of("M1.b");
        assert_eq!(markers.len(), 1);
        assert_eq!(markers[0].found, 176);
    }

    #[test]
    fn notch_inside_one_region() {
        let fork = |gap: i64| {
            sketch().with(Metal1, 0, 0, 600 + gap, 300).with(Metal1, 0, 300, 300, 1000).with(
                Metal1,
                300 + gap,
                300,
                600 + gap,
                1000,
            )
        };
        edge_case("M1.b", &fork(180), &fork(175));
        assert!(fork(180).violations().is_empty(), "{:?}", fork(180).violations());
    }

    #[test]
    fn jog_hides_the_corners_it_joins() {
        let jog =
            sketch().with(Metal1, 0, 0, 560, 200).with(Metal1, 400, 0, 560, 440).with(Metal1, 400, 280, 1000, 440);
        assert!(jog.violations().is_empty(), "{:?}", jog.violations());
    }

    #[test]
    fn abutting_and_overlapping_shapes_merge() {
        let bar = sketch().with(Metal1, 0, 0, 500, 200).with(Metal1, 500, 0, 1000, 200);
        assert!(bar.violations().is_empty(), "{:?}", bar.violations());
        let overlap = sketch().with(Metal1, 0, 0, 600, 200).with(Metal1, 400, 0, 1000, 200);
        assert!(overlap.violations().is_empty(), "{:?}", overlap.violations());

        // each arm alone is below M1.d, the L is above it
        let arm = sketch().with(Metal1, 0, 0, 160, 400);
        assert!(!arm.of("M1.d").is_empty());
        let corner = arm.with(Metal1, 0, 0, 400, 160);
        assert!(corner.violations().is_empty(), "{:?}", corner.violations());
    }

    #[test]
    fn area_at_the_limit() {
        for (layer, rule, width, height) in [
            (Activ, "Act.d", 400, 305),
            (GatPoly, "Gat.e", 300, 300),
            (Metal1, "M1.d", 300, 300),
            (Metal2, "M2.d", 400, 360),
        ] {
            let clean = sketch().with(layer, 0, 0, width, height);
            let broken = sketch().with(layer, 0, 0, width - GRID, height);
            edge_case(rule, &clean, &broken);
            assert_eq!(broken.of(rule)[0].found, (width - GRID) * height);
        }
    }

    // ------------------------------------------------------------------------
    // Gates and contacts
    // ------------------------------------------------------------------------

    fn transistor(activ_left: i64, poly_bottom: i64) -> Sketch {
        sketch().with(Activ, activ_left, 0, 590, 1000).with(GatPoly, 230, poly_bottom, 360, 1180)
    }

    #[test]
    fn diffusion_beyond_the_gate() {
        edge_case("Act.c", &transistor(0, -180), &transistor(5, -180));
        assert_eq!(transistor(5, -180).of("Act.c")[0].found, 225);
        let shut = sketch().with(Activ, 230, 0, 590, 1000).with(GatPoly, 230, -180, 360, 1180);
        assert_eq!(shut.of("Act.c")[0].found, 0);
    }

    #[test]
    fn poly_end_cap() {
        edge_case("Gat.c", &transistor(0, -180), &transistor(0, -175));
        assert!(transistor(0, -180).violations().is_empty(), "{:?}", transistor(0, -180).violations());
        let flush = transistor(0, 0);
        assert_eq!(flush.of("Gat.c")[0].found, 0);
        assert_eq!(flush.of("Act.c")[0].found, 0);
        let buried = sketch().with(Activ, 0, 0, 590, 1000).with(GatPoly, 230, 100, 360, 900);
        assert!(!buried.of("Gat.c").is_empty());
    }

    #[test]
    fn poly_space_to_diffusion() {
        let beside = |x: i64| sketch().with(Activ, 0, 0, 500, 500).with(GatPoly, x, 0, x + 130, 700);
        edge_case("Gat.d", &beside(570), &beside(565));
        edge_case("Gat.d", &beside(570).reversed(), &beside(565).reversed());
        assert_eq!(beside(500).of("Gat.d")[0].found, 0);
        assert!(transistor(0, -180).of("Gat.d").is_empty());
    }

    fn contact(under: Layer, left: i64) -> Sketch {
        sketch().with(under, left, 0, 300, 300).with(Cont, 70, 70, 230, 230)
    }

    #[test]
    fn contact_enclosure_by_diffusion_and_poly() {
        edge_case("Cnt.c", &contact(Activ, 0), &contact(Activ, 5));
        edge_case("Cnt.d", &contact(GatPoly, 0), &contact(GatPoly, 5));
        assert_eq!(contact(Activ, 5).of("Cnt.c")[0].found, 65);
        let outside = sketch().with(Activ, 100, 0, 300, 300).with(Cont, 70, 70, 230, 230);
        assert_eq!(outside.of("Cnt.c")[0].found, -30);
    }

    #[test]
    fn contact_on_poly_space_to_diffusion() {
        let case = |x: i64| contact(GatPoly, 0).with(Activ, x, 0, x + 500, 300);
        edge_case("Cnt.e", &case(370), &case(365));
        assert_eq!(case(365).of("Cnt.e")[0].found, 135);
    }

    #[test]
    fn contact_on_diffusion_space_to_poly() {
        let case = |x: i64| contact(Activ, 0).with(GatPoly, x, -200, x + 130, 500);
        edge_case("Cnt.f", &case(340), &case(335));
        edge_case("Cnt.f", &case(340).reversed(), &case(335).reversed());
    }

    #[test]
    fn contact_placement() {
        let stray = sketch().with(Cont, 0, 0, 160, 160);
        edge_case("Cnt.g", &contact(Activ, 0), &stray);
        let on_gate =
            sketch().with(Activ, 0, 0, 600, 600).with(GatPoly, 100, -200, 500, 800).with(Cont, 220, 220, 380, 380);
        edge_case("Cnt.j", &contact(Activ, 0), &on_gate);
        assert_eq!(
            on_gate.of("Cnt.j")[0].to_string(),
            "Cnt.j at (0.220, 0.220) um: Cont on GatPoly over Activ is not allowed"
        );
    }

    // ------------------------------------------------------------------------
    // Metal enclosures
    // ------------------------------------------------------------------------

    #[test]
    fn metal1_over_contact() {
        let cover = |x0: i64, x1: i64| sketch().with(Cont, 0, 0, 160, 160).with(Metal1, x0, 0, x1, 160);
        edge_case("M1.c", &cover(0, 160), &cover(5, 165));
        assert_eq!(cover(5, 165).of("M1.c")[0].found, -5);
        edge_case("M1.c1", &cover(-50, 210), &cover(-50, 205));
        assert_eq!(cover(-50, 205).of("M1.c1")[0].found, 45);
        let upright = sketch().with(Cont, 0, 0, 160, 160).with(Metal1, 0, -50, 160, 210);
        assert!(upright.of("M1.c1").is_empty());
    }

    #[test]
    fn cuts_off_metal() {
        let bare = sketch().with(Activ, -100, -100, 300, 300).with(Cont, 0, 0, 160, 160);
        for rule in ["M1.c", "M1.c1", "Cnt.h"] {
            assert!(!bare.of(rule).is_empty(), "{} missed", rule);
        }
        let via = sketch().with(Via1, 0, 0, 190, 190);
        assert_eq!(via.of("V1.c1")[0].found, -190);
        assert_eq!(via.of("M2.c1")[0].found, -190);
        let covered =
            sketch().with(Activ, -100, -100, 300, 300).with(Cont, 0, 0, 160, 160).with(Metal1, -50, 0, 210, 160);
        assert!(covered.of("Cnt.h").is_empty() && covered.of("M1.c").is_empty());
    }

    #[test]
    fn metal1_over_via() {
        let cover = |x0: i64, x1: i64| sketch().with(Via1, 0, 0, 190, 190).with(Metal1, x0, -10, x1, 200);
        edge_case("V1.c", &cover(-10, 200), &cover(-5, 200));
        assert_eq!(cover(-5, 200).of("V1.c")[0].found, 5);
        edge_case("V1.c1", &cover(-50, 240), &cover(-45, 240));
        let close = sketch().with(Via1, 0, 0, 190, 190).with(Metal1, -50, -5, 240, 200);
        assert_eq!(close.of("V1.c1")[0].found, 5);
    }

    #[test]
    fn metal2_over_via() {
        let cover = |x0: i64, y0: i64| sketch().with(Via1, 0, 0, 190, 190).with(Metal2, x0, y0, 195, 240);
        edge_case("M2.c", &cover(-5, -50), &cover(0, -50));
        assert_eq!(cover(0, -50).of("M2.c")[0].found, 0);
        edge_case("M2.c1", &cover(-5, -50), &cover(-5, -45));
    }

    // ------------------------------------------------------------------------
    // Implants and well
    // ------------------------------------------------------------------------

    #[test]
    fn implant_around_pmos_gate() {
        let case =
            |left: i64| transistor(0, -180).with(NWell, -1000, -1000, 2000, 2500).with(PSd, left, -300, 660, 1300);
        edge_case("pSD.i", &case(-70), &case(-65));
        let bare = transistor(0, -180).with(NWell, -1000, -1000, 2000, 2500);
        assert!(!bare.of("pSD.i").is_empty());
    }

    #[test]
    fn implant_away_from_nmos_gate() {
        let case = |bottom: i64| transistor(0, -180).with(PSd, -500, bottom, 1000, bottom + 500);
        edge_case("pSD.j", &case(1300), &case(1295));
        edge_case("pSD.j", &case(1300).reversed(), &case(1295).reversed());
        assert_eq!(case(1000).of("pSD.j")[0].found, 0);
        let covered = transistor(0, -180).with(PSd, -500, -500, 1000, 1500);
        assert!(!covered.of("pSD.j").is_empty());
    }

    #[test]
    fn well_around_p_diffusion() {
        let case = |edge: i64| {
            sketch().with(Activ, 0, 0, 500, 500).with(PSd, -200, -200, 700, 700).with(
                NWell,
                edge,
                edge,
                500 - edge,
                500 - edge,
            )
        };
        edge_case("NW.c", &case(-310), &case(-305));
        let tie = sketch().with(Activ, 0, 0, 500, 500).with(PSd, -200, -200, 700, 700);
        assert!(tie.violations().is_empty(), "{:?}", tie.violations());
        let abutting = tie.with(NWell, -1000, 500, 1500, 2000);
        assert_eq!(abutting.of("NW.c")[0].found, 0);
    }

    #[test]
    fn well_away_from_n_diffusion() {
        let case = |x: i64| sketch().with(Activ, 0, 0, 500, 500).with(NWell, x, -500, 2000, 1000);
        edge_case("NW.d", &case(810), &case(805));
        edge_case("NW.d", &case(810).reversed(), &case(805).reversed());
        assert_eq!(case(250).of("NW.d")[0].found, 0);
        let tap = sketch().with(Activ, 0, 0, 500, 500).with(NWell, -310, -310, 810, 810);
        assert!(tap.violations().is_empty(), "{:?}", tap.violations());
    }

    #[test]
    fn implant_around_diffusion_in_well() {
        let case = |edge: i64| {
            sketch().with(NWell, -1000, -1000, 2000, 2000).with(Activ, 0, 0, 500, 500).with(
                PSd,
                edge,
                edge,
                500 - edge,
                500 - edge,
            )
        };
        edge_case("pSD.c", &case(-180), &case(-175));
    }

    #[test]
    fn implant_away_from_n_diffusion() {
        let case = |x: i64| sketch().with(Activ, 0, 0, 500, 500).with(PSd, x, -500, 1500, 1000);
        edge_case("pSD.d", &case(680), &case(675));
        edge_case("pSD.d", &case(680).reversed(), &case(675).reversed());
    }

    // ------------------------------------------------------------------------
    // Whole cells and interface
    // ------------------------------------------------------------------------

    /// An NMOS with source, drain and gate contacts, Via1 and Metal2, and a
    /// PMOS in its well above it, all drawn at or above the limits.
    fn inverter_pair() -> Sketch {
        sketch()
            .with(Activ, 0, 0, 810, 300)
            .with(GatPoly, 340, -180, 470, 450)
            .with(GatPoly, 255, 450, 555, 750)
            .with(Cont, 70, 70, 230, 230)
            .with(Cont, 580, 70, 740, 230)
            .with(Cont, 325, 520, 485, 680)
            .with(Metal1, 70, -380, 230, 280)
            .with(Metal1, 580, -380, 740, 280)
            .with(Metal1, 325, 470, 485, 1100)
            .with(Metal1, 290, 800, 520, 1160)
            .with(Via1, 310, 860, 500, 1050)
            .with(Metal2, 305, 500, 505, 1300)
            .with(NWell, -310, 2690, 1120, 3610)
            .with(PSd, -180, 2700, 990, 3600)
            .with(Activ, 0, 3000, 810, 3300)
            .with(GatPoly, 340, 2820, 470, 3520)
            .with(Cont, 70, 3070, 230, 3230)
            .with(Cont, 580, 3070, 740, 3230)
            .with(Metal1, 70, 3020, 230, 3680)
            .with(Metal1, 580, 3020, 740, 3680)
    }

    #[test]
    fn drawn_cell_is_clean() {
        let cell = inverter_pair();
        assert!(cell.violations().is_empty(), "{:#?}", cell.violations());
        assert!(cell.reversed().violations().is_empty());
    }

    #[test]
    fn result_is_sorted_and_every_rule_is_in_the_table() {
        let cell = inverter_pair()
            .with(Metal1, 900, 0, 1000, 100)
            .with(Metal1, 1100, 0, 1200, 100)
            .with(Cont, 2000, 0, 2160, 160)
            .with(Activ, 0, 5000, 100, 5100);
        let list = cell.violations();
        assert!(list.len() > 5);
        let keys: Vec<_> = list.iter().map(|v| (v.rule.clone(), v.y, v.x)).collect();
        let mut sorted = keys.clone();
        sorted.sort();
        assert_eq!(keys, sorted);
        for v in &list {
            assert!(RULES.iter().any(|e| e.name == v.rule), "{} not in the table", v.rule);
        }
        assert_eq!(cell.reversed().violations(), list);
    }

    #[test]
    fn every_valued_rule_is_looked_up() {
        let asked = std::cell::RefCell::new(Vec::new());
        let values = |name: &str| {
            asked.borrow_mut().push(name.to_string());
            deck(name)
        };
        check(&inverter_pair().cell(), &values).unwrap();
        let expected: Vec<_> = RULES.iter().filter(|e| e.kind.has_value()).map(|e| e.name.to_string()).collect();
        assert_eq!(*asked.borrow(), expected);
        assert_eq!(expected.len(), VALUES.len());
    }

    #[test]
    fn missing_value_is_an_error() {
        let values = |name: &str| if name == "M1.b" { Err(Error::new("no value for M1.b")) } else { deck(name) };
        let result = check(&inverter_pair().cell(), &values);
        assert_eq!(result.unwrap_err().message, "no value for M1.b");
    }

    #[test]
    fn off_grid_shape_is_an_error() {
        let cell = sketch().with(Metal1, 0, 0, 400, 400).with(Metal1, 0, 0, 162, 400).cell();
        let message = check(&cell, &deck).unwrap_err().message;
        assert!(message.contains("shape 1 on Metal1") && message.contains("off the 5 nm grid"), "{}", message);
    }

    #[test]
    fn display_in_microns() {
        let space = Violation { rule: "M1.b".into(), x: 1230, y: 550, found: 150, needed: 180 };
        assert_eq!(space.to_string(), "M1.b at (1.230, 0.550) um: 0.150 < 0.180");
        let area = Violation { rule: "M1.d".into(), x: -5, y: 0, found: 88_500, needed: 90_000 };
        assert_eq!(area.to_string(), "M1.d at (-0.005, 0.000) um: 0.0885 < 0.090 um²");
    }
}
