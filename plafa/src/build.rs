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
use crate::stack::Stack;
use crate::template::Template;
use crate::{draw, gds_out, lef_out};
use serde::Deserialize;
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
pub struct Description {
    pub name: String,
    pub function: String,
    pub topology: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub retries: usize,
    #[serde(default)]
    pub notes: toml::Table,
}

impl Description {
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
    pub route_effort: Vec<(f64, f64)>,
    pub retries: usize,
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
    let problem = Problem::new(&subckt)?;
    let stack = Stack::new(&rules, &template, subckt.devices[0].l_nm)?;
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
    let models = inputs.out.join("models").join(cell);
    std::fs::create_dir_all(&models).map_err(|e| Error::new(format!("{}: {}", models.display(), e)))?;

    let mut cuts = Vec::new();
    let mut report = Report {
        cell: cell.to_string(),
        sites: 0,
        width: 0,
        height: stack.height,
        place_effort: Vec::new(),
        route_effort: Vec::new(),
        retries: 0,
    };
    for attempt in 0..=description.retries {
        // placement
        let model = place::model(&problem, &stack, &cuts);
        println!("{}: placement model {} variables, {} rows (attempt {})", cell, model.num_vars(), model.num_rows(), attempt);
        let file = models.join(format!("place_{}.lp", attempt));
        let (outcome, solution) = inputs.runner.solve(&model, &file, "place", &format!("place_{}", cell), None)?;
        let solution = match (outcome, solution) {
            (Outcome::Solved, Some(s)) => s,
            _ => return Err(Error::new(format!("{}: no placement is left to try after {} retries", cell, attempt))),
        };
        report.place_effort.push((solution.effort, solution.limit));
        let placement = place::decode(&problem, &stack, &model, &solution.values)?;
        print_placement(&problem, &placement);
        place::diffusion_check(&problem, &placement)?;

        // the devices alone go through the rule checker before any routing
        let grid = Grid::new(&problem, &stack, &placement, template.tracks.metal2_pitch, template.tracks.metal2_offset)?;
        let placed = draw::placed(&subckt, &problem, &stack, &template, &fp, &placement, &grid.terminals, rules.area_nm2("M1.d")?)?;
        write_shapes(&placed, &models.join("placed.txt"))?;
        rule_check(cell, &placed, &rules)?;

        // routing
        let spaces = (rules.nm("M1.b")?, rules.nm("M2.b")?, rules.nm("V1.b")?);
        let (rmodel, nets) = route::model(&problem, &grid, &fp, spaces)?;
        println!("{}: routing model {} variables, {} rows", cell, rmodel.num_vars(), rmodel.num_rows());
        let rfile = models.join(format!("route_{}.lp", attempt));
        let hint = crate::hint::hint(&problem, &grid, &fp, spaces, &rmodel, &nets);
        match &hint {
            Some((values, seed, iterations)) => println!(
                "{}: negotiated-congestion router: routed with seed {} in {} iterations, handed to the model as a hint that breaks {} of its rows",
                cell,
                seed,
                iterations,
                rmodel.violations(values).len()
            ),
            None => println!("{}: negotiated-congestion router: no routing with any seed, the model is solved without a hint", cell),
        }
        let (outcome, rsolution) =
            inputs.runner.solve(&rmodel, &rfile, "route", &format!("route_{}", cell), hint.as_ref().map(|h| &h.0))?;
        let Some(rsolution) = rsolution.filter(|_| outcome == Outcome::Solved) else {
            println!("{}: retry {}: placement above is unroutable, excluded with its flip twins", cell, attempt + 1);
            cuts.push(place::cut_of(&placement));
            report.retries += 1;
            continue;
        };
        report.route_effort.push((rsolution.effort, rsolution.limit));
        let routing = route::decode(&grid, &rmodel, &nets, &rsolution.values)?;

        // drawing and the rule checker
        let layout = draw::draw(&subckt, &problem, &stack, &template, &fp, &placement, &grid, &routing, rules.area_nm2("M1.d")?, rules.area_nm2("M2.d")?)?;
        write_shapes(&layout, &models.join("shapes.txt"))?;
        rule_check(cell, &layout, &rules)?;
        report.sites = placement.sites;
        report.width = placement.width;
        return Ok((layout, report));
    }
    Err(Error::new(format!("{}: unroutable after {} retries", cell, description.retries)))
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

    #[test]
    fn wrong_kit_refused() {
        let e = rules_path(Path::new("/nowhere"), "nokit").unwrap_err();
        assert!(e.message.contains("nokit"), "{}", e);
        assert!(rules_path(Path::new("/pdk"), KIT).is_ok());
    }
}
