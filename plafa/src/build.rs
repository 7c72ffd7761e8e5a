// ============================================================================
// build.rs  --  one cell from schematic to GDS and LEF
// ============================================================================

use crate::check;
use crate::error::{Error, Result};
use crate::geom::CellLayout;
use crate::netlist::{read_cdl, Subckt};
use crate::place::{self, Problem};
use crate::route::{self, Footprints, Grid};
use crate::rules::Rules;
use crate::solver::{Outcome, Runner};
use crate::stack::{RowSet, Stack};
use crate::template::Template;
use crate::{draw, gds_out, lef_out};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const KIT: &str = "ihp-sg13g2";
const AREA_RULES: [&str; 4] = ["Act.d", "Gat.e", "M1.d", "M2.d"];

/// Rule file of a kit under PDK_ROOT; only the one kit is drawn for.
pub fn rules_path(pdk_root: &Path, kit: &str) -> Result<PathBuf> {
    if kit != KIT {
        return Err(Error::new(format!("kit {} is not supported: plafa draws cells for {} only", kit, KIT)));
    }
    Ok(pdk_root.join(kit).join("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"))
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Description {
    pub name: String,
    pub function: String,
    pub topology: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub retries: usize,
    /// Metal1 rows and pad rows of the channel, and so the widest device of each strip
    pub row_set: RowSet,
    /// horizontal Metal2 edges the routing may use, each one track pitch long
    pub m2_horizontal: Option<usize>,
    /// least width in sites, where the narrowest placement found no routing within the limit
    pub min_sites: Option<i64>,
    /// sites added to the proved width with the arrangement kept and centred, room at the cell's ends
    pub widen: Option<i64>,
    /// gate columns by which each net's routing window reaches past its terminals, at least one
    pub route_window: Option<usize>,
    /// narrow PMOS free of the supplies take their poly pad at the rail, beside a lowered diffusion
    #[serde(default)]
    pub rail_pads: bool,
    /// placements known to need more than their limit, cut before they are solved
    #[serde(default)]
    pub unproved: Vec<Unproved>,
    #[serde(default)]
    pub notes: toml::Table,
}

/// A placement cut by the description, unproved: its column order as the build prints it, its width
/// from the placement model and the effort its whole-grid model reached without an answer.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Unproved {
    pub order: String,
    pub sites: i64,
    pub effort: f64,
    pub reason: String,
}

impl Description {
    /// The routing values the build needs: the horizontal Metal2 bound and the window margin;
    /// a widen below one site, or one beside a floor, is refused.
    pub fn routing(&self) -> Result<(usize, usize)> {
        let m2_bound = self.m2_horizontal.ok_or_else(|| Error::new("the description sets no m2_horizontal bound"))?;
        let margin = self
            .route_window
            .filter(|&w| w >= 1)
            .ok_or_else(|| Error::new("the description sets no route_window of one column or more"))?;
        if self.widen.is_some_and(|w| w < 1) {
            return Err(Error::new("widen must be one site or more"));
        }
        if self.widen.is_some() && self.min_sites.is_some() {
            return Err(Error::new("a description sets min_sites or widen, not both"));
        }
        Ok((m2_bound, margin))
    }

    pub fn load(path: &Path) -> Result<Description> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| Error::new(format!("{}: {}", file, e)))?;
        toml::from_str(&text).map_err(|e| {
            let line = e.span().map(|s| text[..s.start.min(text.len())].matches('\n').count() + 1).unwrap_or(0);
            Error::at(&file, line, e.message())
        })
    }
}

pub struct Inputs {
    pub cdl: PathBuf,
    pub description: PathBuf,
    pub rules: PathBuf,
    pub template: PathBuf,
    pub out: PathBuf,
    pub runner: Runner,
}

#[derive(Debug, Clone)]
pub struct Report {
    pub cell: String,
    pub sites: i64,
    pub width: i64,
    pub height: i64,
    pub place_effort: Vec<(f64, f64)>,
    pub arrange_effort: Vec<(f64, f64)>,
    pub route_effort: Vec<(f64, f64)>,
    pub retries: usize,
    /// column orders of the placements the description cut unproved
    pub unproved: Vec<String>,
}

/// Rule values as the checker asks for them: lengths in nm, areas in nm².
pub fn rule_value(rules: &Rules, name: &str) -> Result<i64> {
    if AREA_RULES.contains(&name) {
        rules.area_nm2(name)
    } else {
        rules.nm(name)
    }
}

pub fn build(cell: &str, inputs: &Inputs) -> Result<(CellLayout, Report)> {
    let rules = Rules::load(&inputs.rules)?;
    let template = Template::load(&inputs.template)?;
    let description = Description::load(&inputs.description)?;
    let subckts = read_cdl(&inputs.cdl)?;
    let subckt: Subckt = subckts
        .into_iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| Error::new(format!("{}: no subcircuit {}", inputs.cdl.display(), cell)))?;
    if description.name != cell {
        return Err(Error::new(format!("{}: describes {}, not {}", inputs.description.display(), description.name, cell)));
    }
    let (subckt, real_names) = structural_names(&subckt);
    build_structural(cell, inputs, &subckt, &description, &rules, &template, &real_names)
        .map_err(|e| Error::new(real_text(&e.message, &real_names)))
}

/// The build proper, on the structurally renamed schematic.
fn build_structural(
    cell: &str,
    inputs: &Inputs,
    subckt: &Subckt,
    description: &Description,
    rules: &Rules,
    template: &Template,
    real_names: &BTreeMap<String, String>,
) -> Result<(CellLayout, Report)> {
    let problem = Problem::new(subckt)?;
    let mut stack = Stack::new(&rules, &template, subckt.devices[0].l_nm, description.row_set)?;
    stack.rail_pads = description.rail_pads;
    println!(
        "{}: {} row set, Metal1 rows {:?} nm, pads on rows {} and {}, NMOS up to {} nm, PMOS up to {} nm",
        cell, stack.set.name(), stack.rows, stack.pad_rows[0], stack.pad_rows[1], stack.nmos_max_width, stack.pmos_max_width
    );
    let rail: Vec<&str> = problem.devices.iter().filter(|d| stack.rail_pad(d)).map(|d| d.name.as_str()).collect();
    if !rail.is_empty() {
        println!("{}: pads at the rail beside lowered diffusion (PMOS up to {} nm): {}", cell, stack.rail_pad_max_width, rail.join(" "));
    }
    for d in &problem.devices {
        let limit = if d.pmos { stack.pmos_max_width } else { stack.nmos_max_width };
        if d.width > limit || d.width < rules.nm("Act.a")? {
            return Err(Error::new(format!(
                "{}: device {} is {} nm wide; one finger in this row takes {} to {} nm",
                cell,
                d.name,
                d.width,
                rules.nm("Act.a")?,
                limit
            )));
        }
    }
    let fp = Footprints::new(&stack, &rules)?;
    let (m2_bound, margin) = description.routing().map_err(|e| Error::new(format!("{}: {}", inputs.description.display(), e.message)))?;
    let models = inputs.out.join("models").join(cell);
    std::fs::create_dir_all(&models).map_err(|e| Error::new(format!("{}: {}", models.display(), e)))?;

    let mut cuts = Vec::new();
    let mut report = Report {
        cell: cell.to_string(),
        sites: 0,
        width: 0,
        height: stack.height,
        place_effort: Vec::new(),
        arrange_effort: Vec::new(),
        route_effort: Vec::new(),
        retries: 0,
        unproved: Vec::new(),
    };
    let unproved: Vec<(place::Cut, &Unproved)> = description
        .unproved
        .iter()
        .map(|u| Ok((place::parse_order(&problem, &u.order, u.sites)?, u)))
        .collect::<Result<_>>()
        .map_err(|e: Error| Error::new(format!("{}: {}", inputs.description.display(), e.message)))?;
    for attempt in 0..=description.retries {
        // placement
        let model = place::model(&problem, &stack, &cuts, description.min_sites.unwrap_or(0));
        println!("{}: placement model {} variables, {} rows (attempt {})", cell, model.num_vars(), model.num_rows(), attempt);
        let file = models.join(format!("place_{}.lp", attempt));
        let (outcome, solution) = inputs.runner.solve(&model, &file, "place", &format!("place_{}", cell), None)?;
        let solution = match (outcome, solution) {
            (Outcome::Solved, Some(s)) => s,
            _ => return Err(Error::new(format!("{}: no placement is left to try after {} retries", cell, attempt))),
        };
        report.place_effort.push((solution.effort, solution.limit));
        // among the placements of the proved width, the one with the fewest crossings found within the limit
        let sites = solution.values.get("sites").copied().ok_or_else(|| Error::new("placement solution lacks sites"))?;
        let arranged = place::arrangement(&problem, &stack, &cuts, sites);
        let file = models.join(format!("arrange_{}.lp", attempt));
        let before = *inputs.runner.spent.lock().unwrap();
        let (outcome, arrangement) = inputs.runner.solve_within(&arranged, &file, "arrange", &format!("arrange_{}", cell), Some(&solution.values))?;
        let placement = match (outcome, arrangement) {
            (Outcome::Solved, Some(a)) => {
                report.arrange_effort.push((a.effort, a.limit));
                place::decode(&problem, &stack, &arranged, &a.values)?
            }
            (Outcome::Infeasible, _) => return Err(Error::new(format!("{}: no arrangement at the proved width of {} sites", cell, sites))),
            // the proved placement is an arrangement too
            _ => {
                println!("{}: the arrangement found nothing within its limit, the proved placement is kept", cell);
                // it ran to its limit
                let spent = *inputs.runner.spent.lock().unwrap() - before;
                report.arrange_effort.push((spent, spent));
                place::decode(&problem, &stack, &model, &solution.values)?
            }
        };
        // a retry cut holds at the proved width, whatever the description adds
        let proved_cuts = place::cuts_of(&placement);
        let proved = placement.sites;
        let order = place::column_order(&problem, &placement);
        let placement = match description.widen {
            Some(w) => place::widen(placement, w, &stack),
            None => placement,
        };
        println!("{}: width from the placement model {} sites, drawn {} sites", cell, proved, placement.sites);
        print_placement(&problem, &placement);
        println!("{}: column order {}", cell, order);
        if let Some(floor) = description.min_sites.filter(|&f| f >= placement.sites) {
            println!("{}: width floor of {} sites from the description; no narrower placement was proved unroutable", cell, floor);
        }
        if let Some((_, u)) = unproved.iter().find(|(cut, _)| place::same_placement(&problem, cut, &proved_cuts[0])) {
            println!(
                "{}: retry {}: placement above is cut by the description, unproved: {} (its whole grid reached {} units)",
                cell,
                attempt + 1,
                u.reason,
                u.effort
            );
            cuts.extend(proved_cuts);
            report.unproved.push(order);
            report.retries += 1;
            continue;
        }
        place::diffusion_check(&problem, &placement)?;
        let crossings = place::crossings(&problem, &placement);
        let rows = stack.rows.len() - stack.pad_rows.len();
        if let Some((k, &most)) = crossings.iter().enumerate().max_by_key(|&(k, c)| (*c, std::cmp::Reverse(k))) {
            println!("{}: crossings: largest {} nets and supply straps at boundary {} against {} Metal1 rows", cell, most, k, rows);
            // counted again from the placement, the crossings must keep the model's bound
            if most > rows {
                return Err(Error::new(format!("{}: crossing check: {} nets and straps at boundary {}, over the {} rows of the model", cell, most, k, rows)));
            }
        }

        // the devices alone go through the rule checker before any routing
        let grid = Grid::new(&problem, &stack, &placement, template.tracks.metal2_pitch, template.tracks.metal2_offset)?;
        let placed = draw::placed(&subckt, &problem, &stack, &template, &fp, &placement, &grid.terminals, rules.area_nm2("M1.d")?)?;
        write_shapes(&restore_names(placed.clone(), real_names), &models.join("placed.txt"))?;
        rule_check(cell, &placed, &rules)?;

        // routing: each net in its window first, then the whole grid before anything is cut
        let spent_before = *inputs.runner.spent.lock().unwrap();
        let spaces = (rules.nm("M1.b")?, rules.nm("M2.b")?, rules.nm("V1.b")?);
        let setting = Setting { cell, problem: &problem, grid: &grid, fp: &fp, spaces, m2_bound, margin, inputs, models: &models, real_names };
        let (rsolution, rmodel, nets) = match route_placement(&setting, attempt)? {
            Routed::Yes(solution, model, nets) => (solution, model, nets),
            Routed::Refuted(by) => {
                println!(
                    "{}: retry {}: placement above is proved unroutable by {}, excluded with its flip twins and its mirror image",
                    cell,
                    attempt + 1,
                    by
                );
                cuts.extend(proved_cuts);
                report.retries += 1;
                continue;
            }
        };
        report.route_effort.push((rsolution.effort, rsolution.limit));
        println!("{}: routing effort of this placement {:.4} over every window and model solved", cell, *inputs.runner.spent.lock().unwrap() - spent_before);
        let routing = route::decode(&grid, &rmodel, &nets, &rsolution.values)?;
        let used: usize = routing.nets.values().map(|r| r.m2_edges.iter().filter(|(a, b)| a.0 != b.0).count()).sum();
        println!("{}: horizontal Metal2 {} of {} track pitches", cell, used, m2_bound);
        let tracks: std::collections::BTreeSet<usize> = routing
            .nets
            .values()
            .flat_map(|r| r.m2_edges.iter().flat_map(|(a, b)| [a.0, b.0]).chain(r.vias.iter().map(|v| v.0)))
            .collect();
        println!("{}: signal Metal2 on {} of {} tracks", cell, tracks.len(), grid.tracks.len());
        for (net, route) in &routing.nets {
            for a in &route.access {
                let net = real_text(net, real_names);
                println!("{}: access point of {} on track x = {} nm at y = {} nm, run {}", cell, net, grid.xs[a.x], grid.rows[a.r], if a.up { "up" } else { "down" });
            }
        }

        // drawing and the rule checker
        let layout = draw::draw(&subckt, &problem, &stack, &template, &fp, &placement, &grid, &routing, rules.area_nm2("M1.d")?, rules.area_nm2("M2.d")?)?;
        write_shapes(&restore_names(layout.clone(), real_names), &models.join("shapes.txt"))?;
        rule_check(cell, &layout, &rules)?;
        report.sites = placement.sites;
        report.width = placement.width;
        // a cut the build never met describes another placement model, and its pending row would be false
        for (_, u) in unproved.iter().filter(|(_, u)| !report.unproved.contains(&u.order)) {
            return Err(Error::new(format!(
                "{}: the description cuts {} at {} sites, a placement this build never reached; the cut is out of date",
                cell, u.order, u.sites
            )));
        }
        return Ok((restore_names(layout, real_names), report));
    }
    Err(Error::new(format!("{}: unroutable after {} retries", cell, description.retries)))
}

/// What the routing of one placement needs besides the placement's own attempt number.
struct Setting<'a> {
    cell: &'a str,
    problem: &'a Problem,
    grid: &'a Grid,
    fp: &'a Footprints,
    /// M1.b, M2.b and V1.b
    spaces: (i64, i64, i64),
    m2_bound: usize,
    margin: usize,
    inputs: &'a Inputs,
    models: &'a Path,
    real_names: &'a BTreeMap<String, String>,
}

enum Routed {
    Yes(crate::solver::Solution, crate::lp::Model, Vec<String>),
    /// proved unroutable, by the relaxation or by the whole grid with access points
    Refuted(&'static str),
}

/// Route one placement: the windows first; where they fail, the whole grid without access points,
/// whose infeasibility proves the placement unroutable; then the whole grid with them. Only the
/// whole grid with access points may fail the build on its limit.
fn route_placement(s: &Setting, attempt: usize) -> Result<Routed> {
    let (cell, inputs) = (s.cell, s.inputs);
    if let Some(routed) = solve_routing(s, Some(s.margin), &format!("route_{}", attempt))? {
        return Ok(routed);
    }
    println!("{}: no routing in the windows, the whole grid without access points is solved before anything is cut", cell);

    let (relaxed, _) = route::model(s.problem, s.grid, s.fp, s.spaces, s.m2_bound, None, false)?;
    println!("{}: routing relaxation over the whole grid, no access points: {} variables, {} rows", cell, relaxed.num_vars(), relaxed.num_rows());
    let file = s.models.join(format!("relax_{}.lp", attempt));
    match inputs.runner.solve_within(&relaxed, &file, "route", &format!("relax_{}", cell), None)?.0 {
        Outcome::Infeasible => return Ok(Routed::Refuted("the relaxation without access points")),
        Outcome::Limit => println!("{}: the relaxation reached its limit and proves nothing, the whole grid with access points decides", cell),
        Outcome::Solved => println!("{}: the relaxation routes, the whole grid with access points decides", cell),
    }
    match solve_routing(s, None, &format!("whole_{}", attempt))? {
        Some(routed) => Ok(routed),
        None => Ok(Routed::Refuted("the whole grid with access points")),
    }
}

/// The full routing model over windows of `margin` columns, or the whole grid: the router's hint,
/// its repair where it is congested, then the model. A window without an answer proves nothing and
/// gives None; the whole grid gives None only when infeasible, and fails on its limit.
fn solve_routing(s: &Setting, window: Option<usize>, tag: &str) -> Result<Option<Routed>> {
    let (cell, inputs, real_names) = (s.cell, s.inputs, s.real_names);
    let spaces = s.spaces;
    let (rmodel, nets) = route::model(s.problem, s.grid, s.fp, spaces, s.m2_bound, window, true)?;
    let what = match window {
        Some(margin) => format!("windows of {} columns", margin),
        None => "the whole grid".to_string(),
    };
    println!("{}: routing model over {}: {} variables, {} rows", cell, what, rmodel.num_vars(), rmodel.num_rows());
    let hint = crate::hint::hint(s.problem, s.grid, s.fp, spaces, s.m2_bound, window, &rmodel, &nets);
    report_hint(cell, &hint, &rmodel);
    if let Some(h) = hint.as_ref().filter(|h| h.congested > 0) {
        let text: String = h.conflicts.iter().map(|c| real_text(c, real_names) + "\n").collect();
        let path = s.models.join(format!("{}.congested.txt", tag));
        std::fs::write(&path, text).map_err(|e| Error::new(format!("{}: {}", path.display(), e)))?;
    }
    let repaired = match &hint {
        Some(h) if h.congested > 0 => repair(cell, &rmodel, &nets, &h.values, &contact_columns(s.grid), inputs, s.models, tag)?,
        _ => None,
    };
    let file = s.models.join(format!("{}.lp", tag));
    let hint_values = hint.as_ref().map(|h| &h.values);
    let (outcome, solution) = match repaired {
        Some(solution) => (Outcome::Solved, Some(solution)),
        None if window.is_some() => inputs.runner.solve_within(&rmodel, &file, "route", &format!("route_{}", cell), hint_values)?,
        None => inputs.runner.solve(&rmodel, &file, "route", &format!("whole_{}", cell), hint_values)?,
    };
    Ok(match (outcome, solution) {
        (Outcome::Solved, Some(solution)) => Some(Routed::Yes(solution, rmodel, nets)),
        _ => None,
    })
}

/// Grid column of every contact variable, whose name holds a terminal and not a node.
fn contact_columns(grid: &Grid) -> BTreeMap<String, usize> {
    let mut out = BTreeMap::new();
    for t in &grid.terminals {
        let Ok(x) = grid.xs.binary_search(&t.x) else { continue };
        for &r in &t.rows {
            out.insert(crate::lp::ident(&route::contact_name(&t.net, &t.name, r)), x);
        }
    }
    out
}

/// One line on what the negotiated-congestion router handed to the model.
fn report_hint(cell: &str, hint: &Option<crate::hint::Hint>, rmodel: &crate::lp::Model) {
    match hint {
        Some(h) if h.congested == 0 => println!(
            "{}: negotiated-congestion router: routed with seed {} in {} iterations, handed to the model as a hint that breaks {} of its rows",
            cell,
            h.seed,
            h.iterations,
            rmodel.violations(&h.values).len()
        ),
        Some(h) => println!(
            "{}: negotiated-congestion router: no legal routing; its least congested one ({} nodes, seed {}, iteration {}) is handed to the model as a hint that breaks {} of its rows",
            cell,
            h.congested,
            h.seed,
            h.iterations,
            rmodel.violations(&h.values).len()
        ),
        None => println!("{}: negotiated-congestion router: no net order routed every net, the model is solved without a hint", cell),
    }
}

/// The router's congested hint repaired by CP-SAT in stages. Each stage frees some metal and holds
/// the rest where the hint put it: first the nets in conflict, then those and every net whose metal
/// lies within three grid columns of a conflict, then all metal within six columns of one. Each
/// stage's model is the whole routing model with those values fixed, so its answer is an answer of
/// the whole model; a stage without an answer proves nothing, and the next is tried before the
/// whole model.
fn repair(
    cell: &str,
    rmodel: &crate::lp::Model,
    nets: &[String],
    hint: &BTreeMap<String, i64>,
    contacts: &BTreeMap<String, usize>,
    inputs: &Inputs,
    models: &Path,
    tag: &str,
) -> Result<Option<crate::solver::Solution>> {
    let metal = |name: &str| name.starts_with("occ_") || name.starts_with("use_");
    let set = |v: usize| hint.get(rmodel.name(v)).copied().unwrap_or(0) != 0;
    let mut hot: Vec<usize> = Vec::new();
    let mut fighting: Vec<usize> = Vec::new();
    for row in rmodel.broken_rows(hint) {
        // a row broken by metal names the metal; one broken for want of it names every variable
        let any = row.iter().any(|&v| set(v));
        for v in row.into_iter().filter(|&v| set(v) || !any) {
            hot.extend(route::node_columns(rmodel.name(v)));
            hot.extend(contacts.get(rmodel.name(v)).copied());
            fighting.extend(route::net_of(rmodel.name(v), nets));
        }
    }
    if hot.is_empty() && fighting.is_empty() {
        return Ok(None);
    }
    hot.sort();
    hot.dedup();
    fighting.sort();
    fighting.dedup();
    let near = |x: usize, margin: usize| hot.iter().any(|&h| x + margin >= h && x <= h + margin);
    // nets whose hinted metal comes within three columns of a conflict
    let mut neighbours = fighting.clone();
    for v in 0..rmodel.num_vars() {
        let name = rmodel.name(v);
        if metal(name) && set(v) && route::node_columns(name).iter().any(|&x| near(x, 3)) {
            neighbours.extend(route::net_of(name, nets));
        }
    }
    neighbours.sort();
    neighbours.dedup();
    let shown = |list: &[usize]| list.iter().map(|&n| nets[n].clone()).collect::<Vec<_>>().join(" ");
    let stages: [(String, Box<dyn Fn(&str) -> bool>); 3] = [
        (format!("nets {} free", shown(&fighting)), Box::new(|name: &str| route::net_of(name, nets).is_some_and(|n| fighting.contains(&n)))),
        (format!("nets {} free", shown(&neighbours)), Box::new(|name: &str| route::net_of(name, nets).is_some_and(|n| neighbours.contains(&n)))),
        (
            format!("grid columns within 6 of {} free", hot.iter().map(|h| h.to_string()).collect::<Vec<_>>().join(" ")),
            Box::new(|name: &str| route::node_columns(name).iter().any(|&x| near(x, 6))),
        ),
    ];
    let mut previous = None;
    for (stage, (what, free)) in stages.iter().enumerate() {
        let mut model = rmodel.clone();
        let mut held = 0usize;
        for v in 0..rmodel.num_vars() {
            let name = rmodel.name(v);
            if metal(name) && !route::node_columns(name).is_empty() && !free(name) {
                let value = hint.get(name).copied().unwrap_or(0);
                model.row(&format!("held_{}", name), &[(1, v)], crate::lp::Sense::Eq, value);
                held += 1;
            }
        }
        // a stage that holds nothing is the whole model, and one that holds what the last held is that model again
        if held == 0 || previous == Some(held) {
            continue;
        }
        previous = Some(held);
        println!("{}: repair {}: {}, {} metal variables elsewhere held at the hint", cell, stage + 1, what, held);
        let file = models.join(format!("{}_repair_{}.lp", tag, stage + 1));
        let (outcome, solution) = inputs.runner.solve_within(&model, &file, "route", &format!("repair_{}", cell), Some(hint))?;
        if let (Outcome::Solved, Some(s)) = (outcome, solution) {
            return Ok(Some(s));
        }
    }
    println!("{}: repair found no routing, the whole model is solved", cell);
    Ok(None)
}

/// Signal nets renamed nNNN_NAME in order of first appearance on the devices, so that every
/// sorted set of the models follows the circuit and not its names: two netlists that differ
/// only in what their nets are called give the same models and the same solver work.
pub fn structural_names(subckt: &Subckt) -> (Subckt, BTreeMap<String, String>) {
    let mut order: Vec<&String> = Vec::new();
    let devices = subckt.devices.iter().flat_map(|d| [&d.drain, &d.gate, &d.source, &d.bulk]);
    for net in devices.chain(subckt.ports.iter()) {
        if !Problem::is_supply(net) && !order.contains(&net) {
            order.push(net);
        }
    }
    let to_structural: BTreeMap<String, String> =
        order.iter().enumerate().map(|(i, net)| ((*net).clone(), format!("n{:03}_{}", i, net))).collect();
    let rename = |net: &String| to_structural.get(net).cloned().unwrap_or_else(|| net.clone());

    let mut renamed = subckt.clone();
    for d in &mut renamed.devices {
        for net in [&mut d.drain, &mut d.gate, &mut d.source, &mut d.bulk] {
            *net = rename(net);
        }
    }
    renamed.ports = subckt.ports.iter().map(rename).collect();
    renamed.directions = subckt.directions.iter().map(|(net, d)| (rename(net), *d)).collect();
    let real = to_structural.into_iter().map(|(real, structural)| (structural, real)).collect();
    (renamed, real)
}

/// A message with every structural name replaced by the schematic's, longest first.
pub fn real_text(text: &str, real: &BTreeMap<String, String>) -> String {
    let mut names: Vec<(&String, &String)> = real.iter().collect();
    names.sort_by_key(|(structural, _)| std::cmp::Reverse(structural.len()));
    let mut text = text.to_string();
    for (structural, name) in names {
        text = text.replace(structural.as_str(), name);
    }
    text
}

/// The drawing's nets and pins under the schematic's names again.
pub fn restore_names(mut layout: CellLayout, real: &BTreeMap<String, String>) -> CellLayout {
    for shape in &mut layout.shapes {
        if let Some(net) = shape.net.as_mut() {
            if let Some(name) = real.get(net) {
                *net = name.clone();
            }
        }
    }
    for pin in &mut layout.pins {
        if let Some(name) = real.get(&pin.name) {
            pin.name = name.clone();
        }
    }
    layout
}

/// Run the rule checker on a drawing; any violation stops the build, each printed with rule and place.
fn rule_check(cell: &str, layout: &CellLayout, rules: &Rules) -> Result<()> {
    let violations = check::check(layout, &|name: &str| rule_value(rules, name))?;
    for v in &violations {
        println!("{}: rule checker: {}", cell, v);
    }
    match violations.first() {
        Some(first) => Err(Error::new(format!("{}: rule checker: {} violations, first {}", cell, violations.len(), first))),
        None => Ok(()),
    }
}

/// Every drawn rectangle with its net, for reading a failed cell.
fn write_shapes(layout: &CellLayout, path: &Path) -> Result<()> {
    let mut text = String::new();
    for s in &layout.shapes {
        text.push_str(&format!(
            "{:<10} {:>6} {:>6} {:>6} {:>6} {}\n",
            s.layer.kit_name(),
            s.rect.x0,
            s.rect.y0,
            s.rect.x1,
            s.rect.y1,
            s.net.as_deref().unwrap_or("-")
        ));
    }
    std::fs::write(path, text).map_err(|e| Error::new(format!("{}: {}", path.display(), e)))
}

fn print_placement(problem: &Problem, placement: &place::Placement) {
    let name = |d: Option<(usize, bool)>| {
        d.map(|(i, f)| format!("{}{}", problem.devices[i].name, if f { "'" } else { "" })).unwrap_or_else(|| "-".into())
    };
    let line: Vec<String> = placement
        .columns
        .iter()
        .map(|c| format!("{}/{}@{}{}", name(c.pmos), name(c.nmos), c.x, if c.pad_high { "h" } else { "l" }))
        .collect();
    println!("{}: placement {} sites: {}", problem.cell, placement.sites, line.join(" "));
}

/// Write the views of a built cell.
pub fn write_views(layout: &CellLayout, template: &Template, out: &Path) -> Result<()> {
    let gds = out.join("gds");
    let lef = out.join("lef");
    for dir in [&gds, &lef] {
        std::fs::create_dir_all(dir).map_err(|e| Error::new(format!("{}: {}", dir.display(), e)))?;
    }
    let map = template.layer_map("template")?;
    gds_out::write_gds(layout, &map, &gds.join(format!("{}.gds", layout.name)))?;
    lef_out::write_lef(layout, &template.site.name, &lef.join(format!("{}.lef", layout.name)))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_cdl;

    const MUX: &str = ".SUBCKT M A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN_SI sn S VSS VSS sg13_lv_nmos w=420n l=130n
MN_T0 y sn A0 VSS sg13_lv_nmos w=610n l=130n
MN_T1 y S A1 VSS sg13_lv_nmos w=610n l=130n
MP_O X y VDD VDD sg13_lv_pmos w=840n l=130n
.ENDS
";

    fn stripped(subckt: &Subckt) -> Vec<Vec<String>> {
        let index = |net: &String| net.split('_').next().unwrap().to_string();
        subckt.devices.iter().map(|d| [&d.drain, &d.gate, &d.source, &d.bulk].iter().map(|n| index(n)).collect()).collect()
    }

    #[test]
    fn renamed_nets_give_the_same_structure() {
        let plain = parse_cdl(MUX, "mux.cdl").unwrap().remove(0);
        let swapped = parse_cdl(&MUX.replace(" S ", " @ ").replace(" A0 ", " S ").replace(" @ ", " A0 "), "swap.cdl").unwrap().remove(0);
        assert_ne!(plain.devices, swapped.devices);
        let (a, real) = structural_names(&plain);
        let (b, _) = structural_names(&swapped);
        assert_eq!(stripped(&a), stripped(&b));
        assert_eq!(a.devices[0].gate, "n001_S");
        assert_eq!(b.devices[0].gate, "n001_A0");
        assert_eq!(a.devices[0].bulk, "VSS");
        assert_eq!(real["n001_S"], "S");
        assert_eq!(a.ports, ["n003_A0", "n004_A1", "n001_S", "n005_X", "VDD", "VSS"]);
    }

    #[test]
    fn names_restored_on_shapes_and_pins() {
        use crate::geom::{Direction, Layer, Pin, PinUse, Rect, Shape};
        let real: BTreeMap<String, String> = [("n001_S".to_string(), "S".to_string())].into_iter().collect();
        let rect = Rect { x0: 0, y0: 0, x1: 1, y1: 1 };
        let layout = CellLayout {
            name: "M".into(),
            width: 1,
            height: 1,
            shapes: vec![
                Shape { layer: Layer::Metal1, rect, net: Some("n001_S".into()) },
                Shape { layer: Layer::Metal1, rect, net: Some("VDD".into()) },
                Shape { layer: Layer::Metal1, rect, net: None },
            ],
            pins: vec![Pin { name: "n001_S".into(), direction: Direction::Input, pin_use: PinUse::Signal, rects: vec![rect], m2_rects: vec![], label_at: (0, 0) }],
        };
        let restored = restore_names(layout, &real);
        let nets: Vec<Option<&str>> = restored.shapes.iter().map(|s| s.net.as_deref()).collect();
        assert_eq!(nets, [Some("S"), Some("VDD"), None]);
        assert_eq!(restored.pins[0].name, "S");
    }

    #[test]
    fn messages_use_the_schematic_names() {
        let real: BTreeMap<String, String> =
            [("n001_S", "S"), ("n011_S", "S_b"), ("n000_cob", "cob")].iter().map(|(a, b)| (a.to_string(), b.to_string())).collect();
        assert_eq!(real_text("joins nets VSS and n000_cob, n011_S and n001_S", &real), "joins nets VSS and cob, S_b and S");
    }

    fn description(extra: &str) -> Description {
        let text = format!(
            "name = \"C\"\nfunction = \"X = A\"\ntopology = \"t\"\ninputs = [\"A\"]\noutputs = [\"X\"]\nretries = 1\nrow_set = \"first\"\n{}",
            extra
        );
        toml::from_str(&text).unwrap()
    }

    #[test]
    fn routing_values_of_a_description() {
        assert_eq!(description("m2_horizontal = 4\nroute_window = 1\n").routing().unwrap(), (4, 1));
        assert_eq!(description("m2_horizontal = 4\nroute_window = 2\nwiden = 1\n").routing().unwrap(), (4, 2));
        let refused = |extra: &str| description(extra).routing().unwrap_err().message;
        assert!(refused("route_window = 1\n").contains("m2_horizontal"));
        assert!(refused("m2_horizontal = 4\nroute_window = 0\n").contains("route_window"));
        assert!(refused("m2_horizontal = 4\nroute_window = 1\nwiden = 0\n").contains("widen must be"));
        assert!(refused("m2_horizontal = 4\nroute_window = 1\nwiden = 1\nmin_sites = 9\n").contains("not both"));
    }

    // ------------------------------------------------------------------
    // routing stages on small placements, solved by solve.py
    // ------------------------------------------------------------------

    const TWO_INVERTERS: &str = ".SUBCKT T A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 b A VSS VSS sg13_lv_nmos w=420n l=130n
MP0 b A VDD VDD sg13_lv_pmos w=840n l=130n
MN1 Y b VSS VSS sg13_lv_nmos w=420n l=130n
MP1 Y b VDD VDD sg13_lv_pmos w=840n l=130n
.ENDS
";

    /// The routing stages of a hand-made placement; columns are (nmos, pmos, x) with devices flipped or not.
    fn routed(cdl: &str, columns: &[((usize, bool), (usize, bool), i64)], sites: i64) -> (String, String) {
        use crate::place::{Column, Placement};
        let root = PathBuf::from(concat!(env!("CARGO_MANIFEST_DIR"), "/.."));
        let work = std::env::temp_dir().join(format!("plafa_stages_{}_{}_{}", std::process::id(), sites, columns.len()));
        std::fs::create_dir_all(&work).unwrap();
        let limits = work.join("limits.toml");
        std::fs::write(&limits, "[deterministic_time]\nroute_T = 5\nrepair_T = 5\nrelax_T = 5\nwhole_T = 20\n").unwrap();
        let subckt = crate::netlist::parse_cdl(cdl, "t.cdl").unwrap().remove(0);
        let problem = Problem::new(&subckt).unwrap();
        let (rules, template) = crate::stack::tests::kit();
        let stack = Stack::new(&rules, &template, 130, RowSet::First).unwrap();
        let fp = Footprints::new(&stack, &rules).unwrap();
        let placement = Placement {
            columns: columns.iter().map(|&(n, p, x)| Column { nmos: Some(n), pmos: Some(p), pad_high: false, x }).collect(),
            width: sites * stack.site,
            sites,
            shared: vec![[false, false]; columns.len() - 1],
        };
        let grid = Grid::new(&problem, &stack, &placement, 480, 0).unwrap();
        let inputs = Inputs {
            cdl: work.join("t.cdl"),
            description: work.join("t.toml"),
            rules: work.join("rules.json"),
            template: work.join("template.toml"),
            out: work.clone(),
            runner: Runner {
                python: root.join(".venv/bin/python"),
                script: root.join("solver/solve.py"),
                limits,
                spent: Default::default(),
                cap: Some(100.0),
            },
        };
        let setting = Setting {
            cell: "T",
            problem: &problem,
            grid: &grid,
            fp: &fp,
            spaces: (rules.nm("M1.b").unwrap(), rules.nm("M2.b").unwrap(), rules.nm("V1.b").unwrap()),
            m2_bound: 4,
            margin: 1,
            inputs: &inputs,
            models: &work,
            real_names: &BTreeMap::new(),
        };
        let outcome = match route_placement(&setting, 0).unwrap() {
            Routed::Yes(..) => "routed".to_string(),
            Routed::Refuted(by) => by.to_string(),
        };
        let solved: Vec<String> = ["route_0", "relax_0", "whole_0"].iter().filter(|s| work.join(format!("{}.lp", s)).exists()).map(|s| s.to_string()).collect();
        std::fs::remove_dir_all(&work).unwrap();
        (outcome, solved.join(" "))
    }

    #[test]
    fn relaxation_refutes_facing_contacts_of_two_nets() {
        // the flipped first inverter ends on b and the second starts on Y at the same place
        let stack = crate::stack::tests::kit_stack();
        let x0 = 720;
        let x1 = x0 + 2 * stack.end_contact;
        let (outcome, solved) = routed(TWO_INVERTERS, &[((0, true), (1, true), x0), ((2, false), (3, false), x1)], 5);
        assert_eq!(outcome, "the relaxation without access points");
        assert_eq!(solved, "route_0 relax_0", "the whole grid is never solved");
    }

    #[test]
    fn full_model_refutes_what_the_relaxation_routes() {
        // three sites hold two Metal2 tracks, too few for two access points of each of two pins
        let inverter = ".SUBCKT I A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B\n\
            MN0 Y A VSS VSS sg13_lv_nmos w=420n l=130n\nMP0 Y A VDD VDD sg13_lv_pmos w=840n l=130n\n.ENDS\n";
        let (outcome, solved) = routed(inverter, &[((0, false), (1, false), 720)], 3);
        assert_eq!(outcome, "the whole grid with access points");
        assert_eq!(solved, "route_0 relax_0 whole_0");
        let (outcome, solved) = routed(inverter, &[((0, false), (1, false), 960)], 4);
        assert_eq!((outcome.as_str(), solved.as_str()), ("routed", "route_0"), "four sites route in the windows");
    }

    #[test]
    fn wrong_kit_refused() {
        let e = rules_path(Path::new("/nowhere"), "nokit").unwrap_err();
        assert!(e.message.contains("nokit"), "{}", e);
        assert!(rules_path(Path::new("/pdk"), KIT).is_ok());
    }
}
