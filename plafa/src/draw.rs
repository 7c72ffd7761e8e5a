// ============================================================================
// draw.rs  --  placed and routed cell to rectangles on the kit's layers
// ============================================================================

use crate::error::{Error, Result};
use crate::geom::{CellLayout, Direction, Layer, Pin, PinUse, Rect, Shape};
use crate::netlist::Subckt;
use crate::place::{Placement, Problem};
use crate::route::{Footprints, Grid, Routing};
use crate::stack::Stack;
use crate::template::Template;
use std::collections::{BTreeMap, BTreeSet};

struct Canvas {
    shapes: Vec<Shape>,
}

impl Canvas {
    fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(|n| n.to_string()) });
    }
}

fn at(x: i64, y: i64, half: (i64, i64)) -> Rect {
    Rect::new(x - half.0, y - half.1, x + half.0, y + half.1)
}

/// The row frame and the devices: rails, ties, implant, well, diffusion and gate lines.
fn devices(
    c: &mut Canvas,
    problem: &Problem,
    stack: &Stack,
    template: &Template,
    placement: &Placement,
    pad_rows: &BTreeMap<usize, usize>,
) -> Result<()> {
    let w = placement.width;
    // row frame: boundary, rails, ties, implant and well
    c.add(Layer::PrBoundary, Rect::new(0, template.boundary.y[0], w, template.boundary.y[1]), None);
    c.add(Layer::Metal1, Rect::new(0, template.rails.vss[0], w, template.rails.vss[1]), Some("VSS"));
    c.add(Layer::Metal1, Rect::new(0, template.rails.vdd[0], w, template.rails.vdd[1]), Some("VDD"));
    let t = &template.tie;
    c.add(Layer::Activ, Rect::new(-t.activ_x[0], t.vss_activ[0], w + t.activ_x[1], t.vss_activ[1]), Some("VSS"));
    c.add(Layer::Activ, Rect::new(-t.activ_x[0], t.vdd_activ[0], w + t.activ_x[1], t.vdd_activ[1]), Some("VDD"));
    let mut x = t.contact_x0;
    while x + t.contact <= w {
        c.add(Layer::Cont, Rect::new(x, t.vss_contact[0], x + t.contact, t.vss_contact[1]), Some("VSS"));
        c.add(Layer::Cont, Rect::new(x, t.vdd_contact[0], x + t.contact, t.vdd_contact[1]), Some("VDD"));
        x += t.contact_pitch;
    }
    let p = &template.psd;
    c.add(Layer::PSd, Rect::new(-p.x_overhang, p.tie_y[0], w + p.x_overhang, p.tie_y[1]), None);
    c.add(Layer::PSd, Rect::new(-p.x_overhang, p.pmos_y[0], w + p.x_overhang, p.pmos_y[1]), None);
    let nw = &template.nwell;
    c.add(Layer::NWell, Rect::new(-nw.x_overhang, nw.y[0], w + nw.x_overhang, nw.y[1]), Some("VDD"));

    // diffusion of each device
    let cols = &placement.columns;
    let half_l = stack.gate_length / 2;
    for s in 0..2 {
        let pmos = s == 1;
        let pick = |k: usize| placement.at(k, pmos);
        for k in 0..cols.len() {
            let Some((d, _)) = pick(k) else { continue };
            let dev = &problem.devices[d];
            let (y0, y1) = stack.diffusion_y(dev);
            let reach = |other: usize, toward_right: bool| -> i64 {
                let ox = cols[other].x;
                let neighbour = &problem.devices[pick(other).unwrap().0];
                let (oy0, oy1) = stack.diffusion_y(neighbour);
                // a diffusion reaching past its neighbour's stops Gat.d short of that gate line,
                // and clear of the pad where the neighbour's pad is at the rail
                let back_off = if stack.rail_pad(neighbour) && !stack.rail_pad(dev) {
                    stack.rail_pad_clear()
                } else if y0 < oy0 || y1 > oy1 {
                    half_l + poly_to_activ(stack)
                } else {
                    half_l
                };
                if toward_right { ox - back_off } else { ox + back_off }
            };
            let x0 = if k > 0 && placement.shared[k - 1][s] { reach(k - 1, false) } else { cols[k].x - stack.end_diffusion };
            let x1 = if k + 1 < cols.len() && placement.shared[k][s] { reach(k + 1, true) } else { cols[k].x + stack.end_diffusion };
            c.add(Layer::Activ, Rect::new(x0, y0, x1, y1), None);
        }
    }

    // gate lines, poly pads and their contacts
    for (k, col) in cols.iter().enumerate() {
        let mut y0 = i64::MAX;
        let mut y1 = i64::MIN;
        let pad_row = *pad_rows.get(&k).ok_or_else(|| Error::new(format!("no pad row for column {}", k)))?;
        let pad_y = pad_centre(problem, stack, col, pad_row);
        let mut gate = None;
        for d in [col.nmos, col.pmos] {
            let Some((d, _)) = d else { continue };
            let dev = &problem.devices[d];
            gate = Some(dev.gate.clone());
            let (d0, d1) = stack.diffusion_y(dev);
            y0 = y0.min(d0 - stack.endcap);
            y1 = y1.max(d1 + stack.endcap);
        }
        let gate = gate.ok_or_else(|| Error::new("empty gate column"))?;
        let half_pad = stack.pad / 2;
        y0 = y0.min(pad_y - half_pad);
        y1 = y1.max(pad_y + half_pad);
        c.add(Layer::GatPoly, Rect::new(col.x - half_l, y0, col.x + half_l, y1), Some(&gate));
        c.add(Layer::GatPoly, at(col.x, pad_y, (half_pad, half_pad)), Some(&gate));
    }

    Ok(())
}

/// Devices with a contact on every diffusion terminal and every gate, before routing.
/// Each contact gets a landing of the Metal1 minimum area, so the drawing can be checked whole.
pub fn placed(
    subckt: &Subckt,
    problem: &Problem,
    stack: &Stack,
    template: &Template,
    fp: &Footprints,
    placement: &Placement,
    terminals: &[crate::route::Terminal],
    m1_area: i64,
) -> Result<CellLayout> {
    let mut c = Canvas { shapes: Vec::new() };
    let pad_rows: BTreeMap<usize, usize> = placement
        .columns
        .iter()
        .enumerate()
        .map(|(k, col)| {
            let row = if crate::route::rail_column(problem, stack, col) { stack.rows.len() - 1 } else { stack.pad_rows[col.pad_high as usize] };
            (k, row)
        })
        .collect();
    devices(&mut c, problem, stack, template, placement, &pad_rows)?;
    let land_w = 2 * fp.contact_pad.0;
    let land_h = ((m1_area + land_w - 1) / land_w + 9) / 10 * 10;
    let half_cont = (stack.contact / 2, stack.contact / 2);
    // Metal1 of the rail-side pads, as drawn below
    let rail_metal: Vec<Rect> = terminals
        .iter()
        .filter(|t| t.gate && t.rows == [stack.rows.len() - 1])
        .filter_map(|t| {
            let top = stack.rows.len() - 1;
            let pad_y = gate_contact_y(problem, stack, placement, t.x, top);
            (pad_y != stack.rows[top]).then(|| rail_pad_metal(stack, fp, t.x, pad_y, m1_area))
        })
        .collect();
    for t in terminals {
        // the landing a PMOS terminal was given beside a rail-side pad
        let mut landing = None;
        let row = if t.gate {
            let k: usize = t.name.trim_start_matches("gate_k").parse().map_err(|_| Error::new("bad gate terminal name"))?;
            pad_rows[&k]
        } else if t.pmos {
            // the highest row whose landing, centred or grown down only, keeps M1.b from every
            // rail-side pad; else the highest, centred
            let highest = *t.rows.last().ok_or_else(|| Error::new(format!("no contact row for {}", t.name)))?;
            let mut chosen = (highest, None);
            'rows: for &r in t.rows.iter().rev() {
                let y = stack.rows[r];
                let down = Rect::new(t.x - land_w / 2, y + fp.contact_pad.1 - land_h, t.x + land_w / 2, y + fp.contact_pad.1);
                for landing in [at(t.x, y, (land_w / 2, land_h / 2)), down] {
                    if rail_metal.iter().all(|m| landing.distance(m) >= stack.m1_space as f64) {
                        chosen = (r, Some(landing));
                        break 'rows;
                    }
                }
            }
            landing = chosen.1;
            chosen.0
        } else {
            *t.rows.first().ok_or_else(|| Error::new(format!("no contact row for {}", t.name)))?
        };
        let y = stack.rows[row];
        let pad_y = if t.gate { gate_contact_y(problem, stack, placement, t.x, row) } else { y };
        c.add(Layer::Cont, at(t.x, pad_y, half_cont), Some(&t.net));
        if pad_y == y {
            c.add(Layer::Metal1, landing.unwrap_or_else(|| at(t.x, y, (land_w / 2, land_h / 2))), Some(&t.net));
        } else {
            // a rail-side pad lands on the top row and the rail side only, wide enough for the area
            c.add(Layer::Metal1, rail_pad_metal(stack, fp, t.x, pad_y, m1_area), Some(&t.net));
        }
    }
    let mut shapes = c.shapes;
    shapes.sort();
    shapes.dedup();
    Ok(CellLayout { name: subckt.name.clone(), width: placement.width, height: stack.height, shapes, pins: Vec::new() })
}

/// Draw one cell.
#[allow(clippy::too_many_arguments)]
pub fn draw(
    subckt: &Subckt,
    problem: &Problem,
    stack: &Stack,
    template: &Template,
    fp: &Footprints,
    placement: &Placement,
    grid: &Grid,
    routing: &Routing,
    m1_area: i64,
    m2_area: i64,
) -> Result<CellLayout> {
    let w = placement.width;
    let h = stack.height;
    let mut c = Canvas { shapes: Vec::new() };

    devices(&mut c, problem, stack, template, placement, &routing.pad_rows)?;

    // contacts chosen by the routing model, and supply straps
    let xs = &grid.xs;
    let rows = &grid.rows;
    let half_cont = (stack.contact / 2, stack.contact / 2);
    for (net, route) in &routing.nets {
        for &(x, r) in &route.contacts {
            let y = gate_contact_y(problem, stack, placement, xs[x], r);
            c.add(Layer::Cont, at(xs[x], y, half_cont), Some(net));
            c.add(Layer::Metal1, at(xs[x], rows[r], fp.contact_pad).union(&at(xs[x], y, fp.contact_pad)), Some(net));
        }
    }
    for (x, r, net) in &grid.fixed {
        let (cx, cy) = (xs[*x], rows[*r]);
        c.add(Layer::Cont, at(cx, cy, half_cont), Some(net));
        c.add(Layer::Metal1, at(cx, cy, fp.contact_pad), Some(net));
        let rail = if net == "VSS" { template.rails.vss[1] } else { template.rails.vdd[0] };
        c.add(Layer::Metal1, Rect::new(cx - fp.wire.0, rail.min(cy), cx + fp.wire.0, rail.max(cy)), Some(net));
    }

    // routed metal
    for (net, route) in &routing.nets {
        for &((xa, ra), (xb, rb)) in &route.m1_edges {
            c.add(Layer::Metal1, at(xs[xa], rows[ra], fp.wire).union(&at(xs[xb], rows[rb], fp.wire)), Some(net));
        }
        for &(x, r) in &route.m1_nodes {
            c.add(Layer::Metal1, at(xs[x], rows[r], fp.wire), Some(net));
        }
        for &((xa, ra), (xb, rb)) in &route.m2_edges {
            c.add(Layer::Metal2, at(xs[xa], rows[ra], fp.m2_wire).union(&at(xs[xb], rows[rb], fp.m2_wire)), Some(net));
        }
        for &(x, r) in &route.vias {
            c.add(Layer::Via1, at(xs[x], rows[r], (fp.via / 2, fp.via / 2)), Some(net));
            c.add(Layer::Metal1, at(xs[x], rows[r], fp.via_pad_m1), Some(net));
            c.add(Layer::Metal2, at(xs[x], rows[r], fp.via_pad_m2), Some(net));
        }
    }

    // neighbouring nodes of one net that the route left apart are joined by a wire
    for (net, route) in &routing.nets {
        let nodes: BTreeSet<(usize, usize)> = route.m1_nodes.iter().copied().collect();
        let joined: BTreeSet<((usize, usize), (usize, usize))> = route.m1_edges.iter().copied().collect();
        let vias: BTreeSet<(usize, usize)> = route.vias.iter().copied().collect();
        let contacts: BTreeSet<(usize, usize)> = route.contacts.iter().copied().collect();
        let drawn = |(x, r): (usize, usize)| {
            let half = if vias.contains(&(x, r)) {
                fp.via_pad_m1
            } else if contacts.contains(&(x, r)) {
                fp.contact_pad
            } else {
                fp.wire
            };
            at(xs[x], rows[r], half)
        };
        for &(x, r) in &nodes {
            for next in [(x + 1, r), (x, r + 1)] {
                if nodes.contains(&next) && !joined.contains(&((x, r), next)) && !joined.contains(&(next, (x, r))) {
                    if drawn((x, r)).distance(&drawn(next)) < stack.m1_space as f64 {
                        let a = at(xs[x], rows[r], fp.wire);
                        c.add(Layer::Metal1, a.union(&at(xs[next.0], rows[next.1], fp.wire)), Some(net));
                    }
                }
            }
        }
    }

    // places held for the block router's vias at the access points
    let mut reserved: Vec<Shape> = Vec::new();
    for (net, route) in &routing.nets {
        for a in &route.access {
            for (layer, rect) in crate::route::access_shapes(grid, fp, a) {
                reserved.push(Shape { layer, rect, net: Some(net.clone()) });
            }
        }
    }

    // same-net notches and the minimum areas, kept out of other nets' reserved places;
    // growth may open notches, so fill again
    fill_notches(&mut c, &reserved, Layer::Metal1, stack.m1_width, stack.m1_space, stack.grid);
    fill_notches(&mut c, &reserved, Layer::Metal2, stack.m2_width, stack.m2_space, stack.grid);
    grow_small_metal(&mut c, &reserved, Layer::Metal1, m1_area, stack.m1_width, stack.m1_space, (w, h))?;
    grow_small_metal(&mut c, &reserved, Layer::Metal2, m2_area, stack.m2_width, stack.m2_space, (w, h))?;
    fill_notches(&mut c, &reserved, Layer::Metal1, stack.m1_width, stack.m1_space, stack.grid);
    fill_notches(&mut c, &reserved, Layer::Metal2, stack.m2_width, stack.m2_space, stack.grid);
    reserved_clear(&c.shapes, &reserved, stack.m1_space, stack.m2_space)?;

    // pins in the schematic's port order
    let mut pins = Vec::new();
    for port in &subckt.ports {
        let direction = *subckt
            .directions
            .get(port)
            .ok_or_else(|| Error::new(format!("{}: port {} has no direction", subckt.name, port)))?;
        let pin_use = match port.as_str() {
            "VDD" => PinUse::Power,
            "VSS" => PinUse::Ground,
            _ => PinUse::Signal,
        };
        // a pin is all Metal1 of its net: rails with their straps, signal wires with their pads
        let rects: Vec<Rect> =
            c.shapes.iter().filter(|s| s.layer == Layer::Metal1 && s.net.as_deref() == Some(port)).map(|s| s.rect).collect();
        if rects.is_empty() {
            return Err(Error::new(format!("{}: pin {} has no Metal1", subckt.name, port)));
        }
        let label_at = if pin_use == PinUse::Signal {
            let route = routing.nets.get(port).ok_or_else(|| Error::new(format!("{}: pin {} is not routed", subckt.name, port)))?;
            let a = route.access.first().ok_or_else(|| Error::new(format!("{}: pin {} has no access point", subckt.name, port)))?;
            (xs[a.x], rows[a.r])
        } else {
            let rail = if port == "VDD" { template.rails.vdd } else { template.rails.vss };
            (w / 2 / 5 * 5, (rail[0] + rail[1]) / 2)
        };
        let direction = if pin_use == PinUse::Signal { direction } else { Direction::Inout };
        let m2_rects: Vec<Rect> =
            c.shapes.iter().filter(|s| s.layer == Layer::Metal2 && s.net.as_deref() == Some(port)).map(|s| s.rect).collect();
        pins.push(Pin { name: port.clone(), direction, pin_use, rects, m2_rects, label_at });
    }

    let mut shapes = c.shapes;
    shapes.sort();
    shapes.dedup();
    Ok(CellLayout { name: subckt.name.clone(), width: w, height: h, shapes, pins })
}

/// Landing of a rail-side pad before routing: from the top row to the pad, wide enough for the Metal1 area.
fn rail_pad_metal(stack: &Stack, fp: &Footprints, x: i64, pad_y: i64, m1_area: i64) -> Rect {
    let top = stack.rows[stack.rows.len() - 1];
    let joined = at(x, pad_y, fp.contact_pad).union(&at(x, top, fp.contact_pad));
    let half = ((m1_area + 2 * joined.height() - 1) / (2 * joined.height()) + 4) / 5 * 5;
    Rect::new(x - half.max(fp.contact_pad.0), joined.y0, x + half.max(fp.contact_pad.0), joined.y1)
}

/// Centre of a column's poly pad: its channel row, or the rail-side place above a lowered PMOS.
fn pad_centre(problem: &Problem, stack: &Stack, column: &crate::place::Column, row: usize) -> i64 {
    if row == stack.rows.len() - 1 && crate::route::rail_column(problem, stack, column) {
        stack.rail_pad_y
    } else {
        stack.rows[row]
    }
}

/// Height of a contact at x on a row: a gate's rail-side pad lies above the top row.
fn gate_contact_y(problem: &Problem, stack: &Stack, placement: &Placement, x: i64, row: usize) -> i64 {
    match placement.columns.iter().find(|c| c.x == x) {
        Some(column) => pad_centre(problem, stack, column, row),
        None => stack.rows[row],
    }
}

fn poly_to_activ(stack: &Stack) -> i64 {
    stack.gat_d()
}

/// Every reserved place keeps the spacing rule from other nets' metal.
fn reserved_clear(shapes: &[Shape], reserved: &[Shape], m1_space: i64, m2_space: i64) -> Result<()> {
    for place in reserved {
        let space = if place.layer == Layer::Metal1 { m1_space } else { m2_space };
        if let Some(s) = shapes.iter().find(|s| s.layer == place.layer && s.net.is_some() && s.net != place.net && s.rect.distance(&place.rect) < space as f64) {
            return Err(Error::new(format!(
                "access point of {} at {:?} on {} is covered by {} at {:?}",
                place.net.as_deref().unwrap_or("-"),
                place.rect,
                place.layer.kit_name(),
                s.net.as_deref().unwrap_or("-"),
                s.rect
            )));
        }
    }
    Ok(())
}

/// True where a rectangle comes nearer than the spacing rule to another net's metal or reserved place.
fn near_other(c: &Canvas, reserved: &[Shape], layer: Layer, net: &str, r: &Rect, space: i64) -> bool {
    c.shapes.iter().chain(reserved.iter()).any(|s| s.layer == layer && s.net.as_deref() != Some(net) && s.rect.distance(r) < space as f64)
}

/// Close gaps narrower than the spacing rule between shapes of one net, each fill a wire wide or more.
fn fill_notches(c: &mut Canvas, reserved: &[Shape], layer: Layer, wire: i64, space: i64, grid: i64) {
    let nets: BTreeSet<String> = c.shapes.iter().filter(|s| s.layer == layer).filter_map(|s| s.net.clone()).collect();
    for net in nets {
        loop {
            let rects: Vec<Rect> =
                c.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(&net)).map(|s| s.rect).collect();
            // bridges between facing edges before corners, since a bridge often closes a corner beside it
            let mut fill = None;
            'search: for corners in [false, true] {
                for (i, ra) in rects.iter().enumerate() {
                    for rb in rects.iter().skip(i + 1) {
                        let Some((corner, probes, fills)) = closures(ra, rb, wire, space, grid) else { continue };
                        if corner != corners || probes.iter().any(|p| rects.iter().any(|q| q.contains(p))) {
                            continue;
                        }
                        if let Some(r) = fills.into_iter().find(|r| !near_other(c, reserved, layer, &net, r, space)) {
                            fill = Some(r);
                            break 'search;
                        }
                    }
                }
            }
            match fill {
                Some(r) => c.add(layer, r, Some(&net)),
                None => break,
            }
        }
    }
}

/// For two shapes nearer than the spacing rule: whether they meet at a corner, the places that show
/// the gap still open (it is closed where one shape holds any of them), and the fills that close it,
/// best first.
fn closures(ra: &Rect, rb: &Rect, wire: i64, space: i64, grid: i64) -> Option<(bool, Vec<Rect>, Vec<Rect>)> {
    let gap_x = (rb.x0 - ra.x1).max(ra.x0 - rb.x1);
    let gap_y = (rb.y0 - ra.y1).max(ra.y0 - rb.y1);
    if gap_x > 0 && gap_x < space && gap_y < 0 {
        let (gap, fill) = bridge(&transpose(ra), &transpose(rb), wire, grid);
        Some((false, vec![transpose(&gap)], vec![transpose(&fill)]))
    } else if gap_y > 0 && gap_y < space && gap_x < 0 {
        let (gap, fill) = bridge(ra, rb, wire, grid);
        Some((false, vec![gap], vec![fill]))
    } else if gap_x >= 0 && gap_y >= 0 && gap_x * gap_x + gap_y * gap_y < space * space {
        let upright = stubs(ra, rb, wire, grid);
        let across: Vec<Rect> = stubs(&transpose(ra), &transpose(rb), wire, grid).iter().map(transpose).collect();
        let fills = if gap_y >= gap_x { [upright, across].concat() } else { [across, upright].concat() };
        Some((true, corner_probes(ra, rb), fills))
    } else {
        None
    }
}

/// The gap in y between two shapes whose x spans overlap, and the bridge across it. The bridge is
/// widened about the overlap until it is a wire wide and each side ends flush with or beyond a shape's
/// side, or a wire from its far side, so no step of the joined outline is narrower than a wire.
fn bridge(ra: &Rect, rb: &Rect, wire: i64, grid: i64) -> (Rect, Rect) {
    let (low, high) = if ra.y1 <= rb.y0 { (ra, rb) } else { (rb, ra) };
    let (x0, x1) = (ra.x0.max(rb.x0), ra.x1.min(rb.x1));
    let mut reach = (wire - (x1 - x0) + 1) / 2;
    for q in [ra, rb] {
        reach = reach.max((q.x1 - x1).min(q.x0 + wire - x1));
        reach = reach.max((x0 - q.x0).min(x0 + wire - q.x1));
    }
    let reach = (reach.max(0) + grid - 1) / grid * grid;
    (Rect::new(x0, low.y1, x1, high.y0), Rect::new(x0 - reach, low.y1, x1 + reach, high.y0))
}

/// Stubs in y across the corner between two shapes, nearest the corner first. Each reaches a wire
/// deep into either shape, or through it, so its ends leave no step narrower than a wire.
fn stubs(ra: &Rect, rb: &Rect, wire: i64, grid: i64) -> Vec<Rect> {
    let (low, high) = if ra.y1 <= rb.y0 { (ra, rb) } else { (rb, ra) };
    let (left, right) = if ra.x1 <= rb.x0 { (ra, rb) } else { (rb, ra) };
    let (y0, y1) = (low.y0.max(low.y1 - wire), high.y1.min(high.y0 + wire));
    if y1 - y0 < wire {
        return Vec::new();
    }

    // x places that overlap both shapes and stay within their outer sides
    let width = wire.max(right.x0 - left.x1 + 2 * grid);
    let first = left.x0.max(right.x0 + grid - width);
    let last = (left.x1 - grid).min(right.x1 - width);
    let centre = (left.x1 + right.x0 - width).div_euclid(2 * grid) * grid;
    let mut places: Vec<i64> = (first..=last).step_by(grid as usize).collect();
    places.sort_by_key(|&x| ((x - centre).abs(), x));
    places.into_iter().map(|x| Rect::new(x, y0, x + width, y1)).collect()
}

/// Squares of one nanometre beside the nearest corners of two shapes, outside both. The corners face
/// each other across the gap only while every square is empty. Otherwise the outline runs on past a
/// corner, and any gap left there lies between another pair of shapes.
fn corner_probes(ra: &Rect, rb: &Rect) -> Vec<Rect> {
    let nearest = |r: &Rect, o: &Rect| (if r.x1 <= o.x0 { r.x1 } else { r.x0 }, if r.y1 <= o.y0 { r.y1 } else { r.y0 });
    let mut probes = Vec::new();
    for (x, y) in [nearest(ra, rb), nearest(rb, ra)] {
        for (dx, dy) in [(-1, -1), (-1, 0), (0, -1), (0, 0)] {
            let probe = Rect::new(x + dx, y + dy, x + dx + 1, y + dy + 1);
            if !probe.intersects(ra) && !probe.intersects(rb) {
                probes.push(probe);
            }
        }
    }
    probes
}

fn transpose(r: &Rect) -> Rect {
    Rect::new(r.y0, r.x0, r.y1, r.x1)
}

/// Grow metal pieces below the minimum area, in the first direction that keeps clear of other nets.
/// Metal2 grows along its track first, because a horizontal stub takes every track it crosses.
fn grow_small_metal(c: &mut Canvas, reserved: &[Shape], layer: Layer, min_area: i64, wire: i64, space: i64, (width, height): (i64, i64)) -> Result<()> {
    let nets: BTreeSet<String> = c.shapes.iter().filter(|s| s.layer == layer).filter_map(|s| s.net.clone()).collect();
    for net in nets {
        let rects: Vec<Rect> =
            c.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(&net)).map(|s| s.rect).collect();
        for group in components(&rects) {
            let area = union_area(&group);
            if area >= min_area {
                continue;
            }
            let need = ((min_area - area + wire - 1) / wire + 4) / 5 * 5;
            let half = ((need + 1) / 2 + 4) / 5 * 5;
            // stubs of wire width from each piece of the group, both ways and to one side
            let mut candidates = Vec::new();
            for r in &group {
                let cy = (r.y0 + r.y1) / 2 / 5 * 5;
                let cx = (r.x0 + r.x1) / 2 / 5 * 5;
                let (hy0, hy1) = (cy - wire / 2, cy - wire / 2 + wire);
                let (vx0, vx1) = (cx - wire / 2, cx - wire / 2 + wire);
                let horizontal = [
                    Rect::new(r.x0 - half, hy0, r.x1 + half, hy1),
                    Rect::new(r.x0 - need, hy0, r.x1, hy1),
                    Rect::new(r.x0, hy0, r.x1 + need, hy1),
                ];
                let vertical = [
                    Rect::new(vx0, r.y0 - half, vx1, r.y1 + half),
                    Rect::new(vx0, r.y0 - need, vx1, r.y1),
                    Rect::new(vx0, r.y0, vx1, r.y1 + need),
                ];
                if layer == Layer::Metal2 {
                    candidates.extend(vertical.into_iter().chain(horizontal));
                } else {
                    candidates.extend(horizontal.into_iter().chain(vertical));
                }
            }
            let clear = |g: &Rect| {
                g.x0 >= space / 2
                    && g.x1 <= width - space / 2
                    && g.y0 >= space / 2
                    && g.y1 <= height - space / 2
                    && !near_other(c, reserved, layer, &net, g, space)
            };
            let mut grown = None;
            for g in candidates {
                let mut with = group.clone();
                with.push(g);
                if clear(&g) && union_area(&with) >= min_area {
                    grown = Some(g);
                    break;
                }
            }
            if let Some(g) = grown {
                c.add(layer, g, Some(&net));
            }
        }
    }
    Ok(())
}

/// Groups of rectangles that touch.
pub fn components(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let mut parent: Vec<usize> = (0..rects.len()).collect();
    fn find(p: &mut Vec<usize>, i: usize) -> usize {
        let mut i = i;
        while p[i] != i {
            p[i] = p[p[i]];
            i = p[i];
        }
        i
    }
    for i in 0..rects.len() {
        for j in i + 1..rects.len() {
            if rects[i].touches(&rects[j]) {
                let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                parent[a] = b;
            }
        }
    }
    let mut groups: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for i in 0..rects.len() {
        let root = find(&mut parent, i);
        groups.entry(root).or_default().push(rects[i]);
    }
    groups.into_values().collect()
}

/// Area of a union of rectangles, by coordinate compression.
pub fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort();
    xs.dedup();
    let mut area = 0;
    for w in xs.windows(2) {
        let mut spans: Vec<(i64, i64)> = rects.iter().filter(|r| r.x0 <= w[0] && r.x1 >= w[1]).map(|r| (r.y0, r.y1)).collect();
        spans.sort();
        let mut covered = 0;
        let mut end = i64::MIN;
        for (a, b) in spans {
            let a = a.max(end);
            if b > a {
                covered += b - a;
            }
            end = end.max(b);
        }
        area += covered * (w[1] - w[0]);
    }
    area
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::build::rule_value;
    use crate::netlist::parse_cdl;
    use crate::place::Column;
    use crate::stack::tests::{kit, kit_stack};
    use crate::stack::Gap;

    // Devices for the gap cases: a series pair on n1, a contacted share on Y, a step on n2.
    const CELL: &str = ".SUBCKT GAPS A B C D E Y VDD VSS\n*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B\n\
        MN0 n1 A VSS VSS sg13_lv_nmos w=420n l=130n\nMN1 Y B n1 VSS sg13_lv_nmos w=420n l=130n\n\
        MN2 Y C VSS VSS sg13_lv_nmos w=420n l=130n\nMN3 n2 D VSS VSS sg13_lv_nmos w=420n l=130n\n\
        MN4 Y E n2 VSS sg13_lv_nmos w=300n l=130n\nMP0 Y E VDD VDD sg13_lv_pmos w=600n l=130n\n.ENDS\n";

    /// Rules broken by a drawing of the given columns: (nmos, pmos, pad high) and the pitches between them.
    fn broken(columns: &Columns, pitches: &[i64], shared: &[bool]) -> Vec<String> {
        let subckt = parse_cdl(CELL, "gaps.cdl").unwrap().remove(0);
        let problem = Problem::new(&subckt).unwrap();
        let stack = kit_stack();
        let (rules, template) = kit();
        let fp = Footprints::new(&stack, &rules).unwrap();
        let mut x = 2 * stack.site;
        let mut cols = Vec::new();
        for (k, &(nmos, pmos, pad_high)) in columns.iter().enumerate() {
            cols.push(Column { nmos, pmos, pad_high, x });
            x += pitches.get(k).copied().unwrap_or(0);
        }
        let width = (x + 2 * stack.site) / stack.site * stack.site;
        let sites = width / stack.site;
        let placement = Placement { columns: cols, width, sites, shared: shared.iter().map(|&s| [s, false]).collect() };
        let terminals = crate::route::terminals(&problem, &stack, &placement);
        let layout = placed(&subckt, &problem, &stack, &template, &fp, &placement, &terminals, rules.area_nm2("M1.d").unwrap()).unwrap();
        let mut found: Vec<String> = crate::check::check(&layout, &|n: &str| rule_value(&rules, n)).unwrap().into_iter().map(|v| v.rule).collect();
        found.sort();
        found.dedup();
        found
    }

    fn gap(kind: Gap) -> i64 {
        kit_stack().gap(kind)
    }

    type Columns = [(Option<(usize, bool)>, Option<(usize, bool)>, bool)];

    /// Clean at the gap, and the named rule broken one grid step short of it on either side.
    fn at_and_past(cols: &Columns, shared: &[bool], kind: Gap, rule: &str) {
        let g = gap(kind);
        let pitches = vec![g; cols.len() - 1];
        assert_eq!(broken(cols, &pitches, shared), Vec::<String>::new(), "{:?} at {}", kind, g);
        for k in 0..pitches.len() {
            let mut short = pitches.clone();
            short[k] -= 5;
            assert!(broken(cols, &short, shared).contains(&rule.to_string()), "{:?} at {} lacks {}", kind, g - 5, rule);
        }
    }

    #[test]
    fn contacted_share_at_and_past_cnt_f() {
        // MN1 flipped ends on Y, MN2 starts on Y: a contacted shared drain
        at_and_past(&[(Some((1, true)), None, false), (Some((2, false)), None, true)], &[true], Gap::SharedContact, "Cnt.f");
    }

    #[test]
    fn series_pair_at_and_past_pad_clearance() {
        // MN0 flipped ends on n1, MN1 flipped starts on n1: an inner node, pads in two rows
        at_and_past(&[(Some((0, true)), None, false), (Some((1, true)), None, true)], &[true], Gap::PadClear, "Gat.b");
    }

    #[test]
    fn pads_in_one_row_at_and_past_gat_b() {
        at_and_past(&[(Some((0, true)), None, false), (Some((1, true)), None, false)], &[true], Gap::PadSameRow, "Gat.b");
    }

    #[test]
    fn width_step_at_and_past_act_c() {
        // MN3 flipped ends on n2 (420 nm), MN4 flipped starts on n2 (300 nm)
        at_and_past(&[(Some((3, true)), None, false), (Some((4, true)), None, true)], &[true], Gap::SharedBareStep, "Act.c");
    }

    #[test]
    fn diffusion_break_at_and_past_act_b() {
        // MN0 flipped ends on n1, MN2 starts on Y: no share
        at_and_past(&[(Some((0, true)), None, false), (Some((2, false)), None, true)], &[false], Gap::Break, "Act.b");
    }

    #[test]
    fn empty_slot_at_and_past_act_b() {
        // an NMOS, a column with only MP0, and an NMOS: two half gaps across the empty slot
        let cols = [(Some((0, true)), None, false), (None, Some((5, false)), true), (Some((2, false)), None, false)];
        at_and_past(&cols, &[false, false], Gap::HalfEmpty, "Act.b");
    }

    #[test]
    fn cell_edge_at_and_past_act_b() {
        // one device at the edge margin, beside its own mirror image as an abutted neighbour would be
        let abutted = |margin: i64| -> Vec<String> {
            let subckt = parse_cdl(CELL, "gaps.cdl").unwrap().remove(0);
            let problem = Problem::new(&subckt).unwrap();
            let stack = kit_stack();
            let (rules, template) = kit();
            let fp = Footprints::new(&stack, &rules).unwrap();
            let width = 3 * stack.site;
            let column = Column { nmos: Some((2, false)), pmos: None, pad_high: false, x: width - margin };
            let placement = Placement { columns: vec![column], width, sites: 3, shared: vec![] };
            let terminals = crate::route::terminals(&problem, &stack, &placement);
            let mut layout =
                placed(&subckt, &problem, &stack, &template, &fp, &placement, &terminals, rules.area_nm2("M1.d").unwrap()).unwrap();
            let mirrored: Vec<Shape> =
                layout.shapes.iter().map(|sh| Shape { rect: sh.rect.mirror_x(width), ..sh.clone() }).collect();
            layout.shapes.extend(mirrored);
            layout.shapes.retain(|sh| sh.layer != Layer::PrBoundary);
            let mut found: Vec<String> =
                crate::check::check(&layout, &|n: &str| rule_value(&rules, n)).unwrap().into_iter().map(|v| v.rule).collect();
            found.dedup();
            found
        };
        let edge = kit_stack().edge();
        assert_eq!(abutted(edge), Vec::<String>::new());
        assert!(abutted(edge - 5).contains(&"Act.b".to_string()));
    }

    // PMOS for the rail-side pads: MP0, MP2, MP3 and MP4 keep off the supplies, MP1 has its source on VDD,
    // n2 is an inner series node
    const RAIL: &str = ".SUBCKT RAIL A B C D E Y Z VDD VSS\n*.PININFO A:I B:I C:I D:I E:I Y:O Z:O VDD:B VSS:B\n\
        MP0 Y A n1 VDD sg13_lv_pmos w=840n l=130n\nMP1 n1 B VDD VDD sg13_lv_pmos w=840n l=130n\n\
        MP2 Z C n1 VDD sg13_lv_pmos w=840n l=130n\nMP3 Y D n2 VDD sg13_lv_pmos w=840n l=130n\n\
        MP4 n2 E Z VDD sg13_lv_pmos w=840n l=130n\nMN0 Y A VSS VSS sg13_lv_nmos w=420n l=130n\n.ENDS\n";

    /// Rules broken by PMOS columns of the rail cell at the given pitches, every neighbour sharing.
    fn broken_rail(pmos: &[(usize, bool)], pitches: &[i64]) -> Vec<String> {
        broken_rail_in(crate::stack::RowSet::First, pmos, pitches)
    }

    fn broken_rail_in(set: crate::stack::RowSet, pmos: &[(usize, bool)], pitches: &[i64]) -> Vec<String> {
        let subckt = parse_cdl(RAIL, "rail.cdl").unwrap().remove(0);
        let problem = Problem::new(&subckt).unwrap();
        let mut stack = crate::stack::tests::kit_set(set);
        stack.rail_pads = true;
        let (rules, template) = kit();
        let fp = Footprints::new(&stack, &rules).unwrap();
        let mut x = 2 * stack.site;
        let mut cols = Vec::new();
        for (k, &p) in pmos.iter().enumerate() {
            cols.push(Column { nmos: None, pmos: Some(p), pad_high: k % 2 == 1, x });
            x += pitches.get(k).copied().unwrap_or(0);
        }
        let width = (x + 2 * stack.site) / stack.site * stack.site;
        let placement = Placement { columns: cols, width, sites: width / stack.site, shared: vec![[false, true]; pmos.len() - 1] };
        let terminals = crate::route::terminals(&problem, &stack, &placement);
        let layout = placed(&subckt, &problem, &stack, &template, &fp, &placement, &terminals, rules.area_nm2("M1.d").unwrap()).unwrap();
        let mut found: Vec<String> = crate::check::check(&layout, &|n: &str| rule_value(&rules, n)).unwrap().into_iter().map(|v| v.rule).collect();
        found.sort();
        found.dedup();
        found
    }

    #[test]
    fn rail_pad_beside_a_pmos_at_its_rail() {
        // MP1 flipped ends on n1, MP0 flipped starts on n1: contacted, MP0's pad at the rail
        let cols = [(1, true), (0, true)];
        let g = gap(Gap::RailPadStep);
        assert_eq!(broken_rail(&cols, &[g]), Vec::<String>::new());
        assert!(broken_rail(&cols, &[g - 5]).contains(&"Act.c".to_string()));
    }

    #[test]
    fn rail_pads_in_the_second_set_land_clear_of_the_pad() {
        // a lowered PMOS there has contact rows 4 and 5; a landing on row 5 grown both ways
        // came 85 nm under the rail pad's Metal1, so it lands lower or grows down
        let set = crate::stack::RowSet::Second;
        assert_eq!(broken_rail_in(set, &[(1, true), (0, true)], &[gap(Gap::RailPadStep)]), Vec::<String>::new());
        assert_eq!(broken_rail_in(set, &[(3, false), (4, false)], &[gap(Gap::PadSameRow)]), Vec::<String>::new());
    }

    #[test]
    fn rail_pads_side_by_side_at_and_past_gat_b() {
        // MP3 unflipped ends on n2, MP4 unflipped starts on n2: an inner node, both pads at the rail
        let cols = [(3, false), (4, false)];
        let g = gap(Gap::PadSameRow);
        assert_eq!(broken_rail(&cols, &[g]), Vec::<String>::new());
        assert!(broken_rail(&cols, &[g - 5]).contains(&"Gat.b".to_string()));
    }

    /// Shapes of a case file: `LAYER x0 y0 x1 y1 NET`, or `reserved LAYER ...` for a held place.
    fn read_case(name: &str) -> (Vec<Shape>, Vec<Shape>) {
        let path = format!("{}/../tests/cases/draw/{}", env!("CARGO_MANIFEST_DIR"), name);
        let text = std::fs::read_to_string(&path).unwrap();
        let (mut shapes, mut reserved) = (Vec::new(), Vec::new());
        for line in text.lines().filter(|l| !l.starts_with('#') && !l.trim().is_empty()) {
            let mut words: Vec<&str> = line.split_whitespace().collect();
            let held = words[0] == "reserved";
            if held {
                words.remove(0);
            }
            let layer = match words[0] {
                "Metal1" => Layer::Metal1,
                "Metal2" => Layer::Metal2,
                "Via1" => Layer::Via1,
                other => panic!("{}: layer {}", path, other),
            };
            let n: Vec<i64> = words[1..5].iter().map(|w| w.parse().unwrap()).collect();
            let shape = Shape { layer, rect: Rect::new(n[0], n[1], n[2], n[3]), net: Some(words[5].to_string()) };
            if held { reserved.push(shape) } else { shapes.push(shape) }
        }
        (shapes, reserved)
    }

    fn metal2_of(c: &Canvas, net: &str) -> Vec<Rect> {
        c.shapes.iter().filter(|s| s.layer == Layer::Metal2 && s.net.as_deref() == Some(net)).map(|s| s.rect).collect()
    }

    #[test]
    fn lone_metal2_pad_grows_along_its_track() {
        let (rules, _) = kit();
        let m2_area = rules.area_nm2("M2.d").unwrap();
        let (shapes, _) = read_case("lone_m2_pad.txt");
        let pad: Vec<Shape> = shapes.into_iter().filter(|s| s.net.as_deref() == Some("A")).collect();
        let mut c = Canvas { shapes: pad };
        assert!(union_area(&metal2_of(&c, "A")) < m2_area);
        grow_small_metal(&mut c, &[], Layer::Metal2, m2_area, 200, 210, (1920, 3780)).unwrap();
        let grown = metal2_of(&c, "A");
        assert!(union_area(&grown) >= m2_area, "{:?}", grown);
        assert!(grown.iter().all(|r| r.x0 == 860 && r.x1 == 1060), "left its track: {:?}", grown);
    }

    #[test]
    fn lone_metal2_pad_keeps_out_of_reserved_places() {
        let (rules, _) = kit();
        let m2_area = rules.area_nm2("M2.d").unwrap();
        let (shapes, reserved) = read_case("lone_m2_pad.txt");
        let mut c = Canvas { shapes };
        grow_small_metal(&mut c, &reserved, Layer::Metal2, m2_area, 200, 210, (1920, 3780)).unwrap();
        let grown = metal2_of(&c, "A");
        assert!(union_area(&grown) >= m2_area, "{:?}", grown);
        for r in &grown {
            for other in c.shapes.iter().chain(reserved.iter()).filter(|s| s.layer == Layer::Metal2 && s.net.as_deref() != Some("A")) {
                assert!(r.distance(&other.rect) >= 210.0, "{:?} within M2.b of {:?}", r, other);
            }
        }
        // without the held place the pad would have grown down into it
        let mut free = Canvas { shapes: read_case("lone_m2_pad.txt").0 };
        grow_small_metal(&mut free, &[], Layer::Metal2, m2_area, 200, 210, (1920, 3780)).unwrap();
        assert!(metal2_of(&free, "A").iter().any(|r| r.distance(&reserved[0].rect) < 210.0));
        assert!(reserved_clear(&free.shapes, &reserved, 180, 210).is_err());
        assert!(reserved_clear(&c.shapes, &reserved, 180, 210).is_ok());
    }

    #[test]
    fn metal2_growth_keeps_off_the_top_and_bottom_edges() {
        // a lone pad on the lowest row, another net's pad two rows up: growing downwards
        // would end 55 nm above the edge, where the mirrored row's stub comes within M2.b
        let (rules, _) = kit();
        let m2_area = rules.area_nm2("M2.d").unwrap();
        let shape = |rect, net: &str| Shape { layer: Layer::Metal2, rect, net: Some(net.to_string()) };
        let mut c = Canvas { shapes: vec![shape(Rect::new(860, 485, 1060, 775), "A"), shape(Rect::new(860, 1165, 1060, 1455), "B")] };
        grow_small_metal(&mut c, &[], Layer::Metal2, m2_area, 200, 210, (1920, 3780)).unwrap();
        let grown = metal2_of(&c, "A");
        assert!(union_area(&grown) >= m2_area, "{:?}", grown);
        assert!(grown.iter().all(|r| r.y0 >= 105 && r.y1 <= 3780 - 105), "too near an edge: {:?}", grown);
    }

    // ------------------------------------------------------------------------
    // Notch fill
    // ------------------------------------------------------------------------

    fn on(layer: Layer, rect: Rect, net: &str) -> Shape {
        Shape { layer, rect, net: Some(net.to_string()) }
    }

    fn rects_of(c: &Canvas, layer: Layer, net: &str) -> Vec<Rect> {
        c.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == Some(net)).map(|s| s.rect).collect()
    }

    /// Width and space rules of the layer broken by the canvas, from the project's checker.
    fn width_and_space_broken(c: &Canvas, layer: Layer) -> Vec<String> {
        let (rules, _) = kit();
        let wanted = if layer == Layer::Metal1 { ["M1.a", "M1.b"] } else { ["M2.a", "M2.b"] };
        let shapes: Vec<Shape> = c.shapes.iter().filter(|s| s.layer == layer).cloned().collect();
        let cell = CellLayout { name: "notch".into(), width: 0, height: 0, shapes, pins: vec![] };
        let mut found: Vec<String> = crate::check::check(&cell, &|n: &str| rule_value(&rules, n))
            .unwrap()
            .into_iter()
            .map(|v| v.rule)
            .filter(|r| wanted.contains(&r.as_str()))
            .collect();
        found.sort();
        found.dedup();
        found
    }

    /// Fill the canvas and return what was added.
    fn filled(c: &mut Canvas, reserved: &[Shape], layer: Layer, wire: i64, space: i64) -> Vec<Rect> {
        let before = c.shapes.len();
        fill_notches(c, reserved, layer, wire, space, kit_stack().grid);
        c.shapes[before..].iter().map(|s| s.rect).collect()
    }

    /// One net's Via1 pad on the 970 nm row over the end of its wire on the 630 nm row, the end
    /// `dx` short of the pad's left side, as drawn in FA_SRPL_X1; mirrored about x = 2000 if asked.
    fn pad_over_wire_end(dx: i64, mirrored: bool) -> Vec<Shape> {
        let stack = kit_stack();
        let (rules, _) = kit();
        let fp = Footprints::new(&stack, &rules).unwrap();
        let pad = at(1500, 970, fp.via_pad_m1);
        let end = pad.x0 - dx - fp.wire.0;
        let wire = at(400, 630, fp.wire).union(&at(end, 630, fp.wire));
        let flip = |r: Rect| if mirrored { r.mirror_x(2000) } else { r };
        vec![
            on(Layer::Metal1, flip(wire), "n1"),
            on(Layer::Via1, flip(at(1500, 970, (fp.via / 2, fp.via / 2))), "n1"),
            on(Layer::Metal1, flip(pad), "n1"),
        ]
    }

    #[test]
    fn corner_of_a_via_pad_and_a_wire_is_filled() {
        let stack = kit_stack();
        let shapes = pad_over_wire_end(0, false);
        assert_eq!(shapes[2].rect.y0 - shapes[0].rect.y1, 155, "not the corner of the report");
        for (dx, mirrored) in [(0, false), (0, true), (5, false), (60, true)] {
            let mut c = Canvas { shapes: pad_over_wire_end(dx, mirrored) };
            let fills = filled(&mut c, &[], Layer::Metal1, stack.m1_width, stack.m1_space);
            assert!(!fills.is_empty(), "dx {}: corner left open", dx);
            for r in &fills {
                assert!(r.width() >= stack.m1_width && r.height() >= stack.m1_width, "dx {}: fill {:?} under a wire", dx, r);
            }
            assert_eq!(components(&rects_of(&c, Layer::Metal1, "n1")).len(), 1, "dx {}: {:?}", dx, fills);
            assert_eq!(width_and_space_broken(&c, Layer::Metal1), Vec::<String>::new(), "dx {}: {:?}", dx, fills);
        }
    }

    #[test]
    fn corner_at_the_spacing_rule_is_left_and_one_step_under_is_filled() {
        let stack = kit_stack();
        let layers = [(Layer::Metal1, stack.m1_width, stack.m1_space), (Layer::Metal2, stack.m2_width, stack.m2_space)];
        for (layer, wire, space) in layers {
            // two wire ends whose corners are (dx, dy) apart
            let pair = |dx: i64, dy: i64| {
                let upper = Rect::new(600 + dx, wire + dy, 1200 + dx, 2 * wire + dy);
                Canvas { shapes: vec![on(layer, Rect::new(0, 0, 600, wire), "n1"), on(layer, upper, "n1")] }
            };
            let dy = 125;
            let grid = stack.grid;
            let dx = (0..).step_by(grid as usize).find(|d| d * d + dy * dy >= space * space).unwrap();
            for (dx, dy) in [(0, space), (dx, dy)] {
                let mut at_rule = pair(dx, dy);
                assert!(filled(&mut at_rule, &[], layer, wire, space).is_empty(), "{:?} at ({}, {}) filled", layer, dx, dy);
                assert_eq!(width_and_space_broken(&at_rule, layer), Vec::<String>::new(), "{:?} at ({}, {})", layer, dx, dy);

                let (dx, dy) = if dx == 0 { (0, dy - grid) } else { (dx - grid, dy) };
                let mut under = pair(dx, dy);
                assert!(!width_and_space_broken(&under, layer).is_empty(), "{:?} at ({}, {}) passes unfilled", layer, dx, dy);
                let fills = filled(&mut under, &[], layer, wire, space);
                assert!(!fills.is_empty(), "{:?} at ({}, {}) left open", layer, dx, dy);
                assert!(fills.iter().all(|r| r.width() >= wire && r.height() >= wire), "{:?}: {:?}", layer, fills);
                assert_eq!(components(&rects_of(&under, layer, "n1")).len(), 1);
                let broken = width_and_space_broken(&under, layer);
                assert_eq!(broken, Vec::<String>::new(), "{:?} at ({}, {}): {:?}", layer, dx, dy, fills);
            }
        }
    }

    #[test]
    fn narrow_overlap_gives_a_bridge_a_wire_wide() {
        let stack = kit_stack();
        let (rules, _) = kit();
        let fp = Footprints::new(&stack, &rules).unwrap();
        let wire = stack.m1_width;

        // the wire's end reaches 150 nm under the pad
        let pad = at(1500, 970, fp.via_pad_m1);
        let end = pad.x0 + 150 - fp.wire.0;
        let reaching = at(400, 630, fp.wire).union(&at(end, 630, fp.wire));
        // two wires offset by 10 nm
        let offset = [Rect::new(0, 0, wire, 500), Rect::new(10, 600, wire + 10, 1100)];

        for pair in [[reaching, pad], offset] {
            let overlap = (pair[0].x0.max(pair[1].x0), pair[0].x1.min(pair[1].x1));
            assert_eq!(overlap.1 - overlap.0, 150);
            let mut c = Canvas { shapes: pair.iter().map(|&r| on(Layer::Metal1, r, "n1")).collect() };
            let fills = filled(&mut c, &[], Layer::Metal1, wire, stack.m1_space);
            assert_eq!(fills.len(), 1, "{:?}", fills);
            let bridge = fills[0];
            assert!(bridge.width() >= wire, "{:?}", bridge);
            assert_eq!(overlap.0 - bridge.x0, bridge.x1 - overlap.1, "{:?} not centred on {:?}", bridge, overlap);
            assert_eq!(components(&rects_of(&c, Layer::Metal1, "n1")).len(), 1);
            assert_eq!(width_and_space_broken(&c, Layer::Metal1), Vec::<String>::new(), "{:?}", bridge);
        }
    }

    #[test]
    fn fill_keeps_clear_of_other_nets() {
        let stack = kit_stack();
        let shapes = pad_over_wire_end(0, false);
        let pad = shapes[2].rect;
        // right of the wire's end and below the pad, a spacing rule from both
        let other = on(Layer::Metal1, Rect::new(pad.x0 + stack.m1_space, 300, pad.x0 + 400, 550), "n2");
        for own in [shapes[0].rect, pad] {
            assert!(own.distance(&other.rect) >= stack.m1_space as f64);
        }

        let mut beside = Canvas { shapes: [shapes.clone(), vec![other.clone()]].concat() };
        assert!(filled(&mut beside, &[], Layer::Metal1, stack.m1_width, stack.m1_space).is_empty());
        assert!(width_and_space_broken(&beside, Layer::Metal1).contains(&"M1.b".to_string()));

        let mut held = Canvas { shapes: shapes.clone() };
        assert!(filled(&mut held, &[other.clone()], Layer::Metal1, stack.m1_width, stack.m1_space).is_empty());

        // further off, the corner is filled clear of it
        let far = on(Layer::Metal1, Rect::new(pad.x0 + 400, 300, pad.x0 + 600, 550), "n2");
        let mut apart = Canvas { shapes: [shapes, vec![far.clone()]].concat() };
        let fills = filled(&mut apart, &[], Layer::Metal1, stack.m1_width, stack.m1_space);
        assert!(!fills.is_empty());
        assert!(fills.iter().all(|r| r.distance(&far.rect) >= stack.m1_space as f64));
    }
}
