// ============================================================================
// stack.rs  --  row geometry and the gap function
// ============================================================================

use crate::error::{Error, Result};
use crate::place::{Device, Problem};
use crate::rules::Rules;
use crate::template::Template;
use serde::Deserialize;

/// Kinds of neighbour relation between two gate columns, in one strip or across both.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Gap {
    /// shared diffusion, no contact, equal device widths
    SharedBare,
    /// shared diffusion, no contact, the two devices differ in width
    SharedBareStep,
    /// shared diffusion with a source or drain contact
    SharedContact,
    /// diffusion break, both ends contacted
    Break,
    /// a device beside a column that is empty in this strip
    HalfEmpty,
    /// any two gate columns: a poly pad beside the neighbour's gate line
    PadClear,
    /// two gate columns whose pads sit in one row
    PadSameRow,
    /// shared diffusion between a PMOS with its pad at the rail and one without
    RailPadStep,
}

/// Every length the drawing and the models share, in nanometres.
#[derive(Debug, Clone)]
pub struct Stack {
    pub gate_length: i64,
    /// drawing grid of the rules
    pub grid: i64,
    pub site: i64,
    pub height: i64,
    pub set: RowSet,
    pub nmos_bottom: i64,
    pub pmos_top: i64,
    pub nmos_max_width: i64,
    pub pmos_max_width: i64,
    /// Metal1 row centres, bottom up
    pub rows: Vec<i64>,
    /// indices into rows of the low and the high poly-contact pad row
    pub pad_rows: [usize; 2],
    pub contact: i64,
    pub via: i64,
    pub pad: i64,
    pub m1_width: i64,
    pub m1_space: i64,
    pub m2_width: i64,
    pub m2_space: i64,
    /// gate centre to the centre of an end contact
    pub end_contact: i64,
    /// gate centre to the end of a contacted diffusion
    pub end_diffusion: i64,
    pub endcap: i64,
    /// PMOS narrower than the rail-side limit and free of the supplies take their pad at the rail
    pub rail_pads: bool,
    /// centre of a rail-side pad and its contact, the top of the PMOS under it, its widest device
    pub rail_pad_y: i64,
    pub rail_pad_top: i64,
    pub rail_pad_max_width: i64,
    /// top of the VSS rail and bottom of the VDD rail
    rails: (i64, i64),
    /// top of the tie's pSD and of the PMOS pSD
    implants: (i64, i64),
    // rule values of the gap function and the row checks
    gat_b: i64,
    gat_d: i64,
    act_b: i64,
    act_c: i64,
    cnt_c: i64,
    cnt_d: i64,
    cnt_f: i64,
    cnt_e: i64,
    psd_i: i64,
    psd_j: i64,
}

fn round_up(value: i64, grid: i64) -> i64 {
    (value + grid - 1).div_euclid(grid) * grid
}

/// Metal1 rows and pad rows of the channel, named by a cell's description.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum RowSet {
    /// rows at the Metal1 pitch from both contact rows, pads two rows apart with a free row between
    First,
    /// the low pad as close above the kit's widest NMOS as the rules allow, the high pad at Gat.b above it,
    /// contact rows at the Metal1 pitch below and above the pads
    Second,
}

impl RowSet {
    pub fn name(self) -> &'static str {
        match self {
            RowSet::First => "first",
            RowSet::Second => "second",
        }
    }
}

/// One rule's clearance in a row set: the rule, where it applies, the drawn value less the rule's.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Margin {
    pub rule: &'static str,
    pub place: String,
    pub margin: i64,
}

impl Stack {
    pub fn new(rules: &Rules, template: &Template, gate_length: i64, set: RowSet) -> Result<Stack> {
        let grid = rules.grid_nm()?;
        let cnt_a = rules.nm("Cnt.a")?;
        let cnt_c = rules.nm("Cnt.c")?;
        let cnt_d = rules.nm("Cnt.d")?;
        let cnt_e = rules.nm("Cnt.e")?;
        let cnt_f = rules.nm("Cnt.f")?;
        let m1_a = rules.nm("M1.a")?;
        let m1_b = rules.nm("M1.b")?;
        let gat_b = rules.nm("Gat.b")?;
        let gat_d = rules.nm("Gat.d")?;

        // strips at the implant rules, toward their rails
        let nmos_bottom = template.psd.tie_y[1] + rules.nm("pSD.j")?;
        let pmos_top = template.psd.pmos_y[1] - rules.nm("pSD.i")?;

        // a contact row next to each rail, rows at the Metal1 pitch between
        let first = nmos_bottom + cnt_c + cnt_a / 2;
        let last = pmos_top - cnt_c - cnt_a / 2;
        let pitch = m1_a + m1_b;
        let pad = cnt_a + 2 * cnt_d;
        // a pad's contact Cnt.e and its poly Gat.d from the diffusion beside it
        let pad_clear = (cnt_a / 2 + cnt_e).max(pad / 2 + gat_d);

        let (rows, pad_rows) = match set {
            RowSet::First => {
                let mut rows = Vec::new();
                let mut y = first;
                while y + pitch <= last {
                    rows.push(y);
                    y += pitch;
                }
                rows.push(last);
                if rows.len() < 6 {
                    return Err(Error::new(format!("only {} Metal1 rows fit between the rails", rows.len())));
                }
                (rows, [2usize, 4usize])
            }
            RowSet::Second => {
                let low = round_up(nmos_bottom + template.devices.nmos_width + pad_clear, grid);
                let high = round_up(low + pad + gat_b, grid);
                let mut rows = Vec::new();
                let mut y = first;
                while y + pitch <= low {
                    rows.push(y);
                    y += pitch;
                }
                let pad_rows = [rows.len(), rows.len() + 1];
                rows.push(low);
                rows.push(high);
                let mut upper = Vec::new();
                let mut y = last;
                while y - pitch >= high {
                    upper.push(y);
                    y -= pitch;
                }
                if pad_rows[0] < 2 || upper.len() < 2 {
                    return Err(Error::new(format!(
                        "the second row set leaves {} NMOS and {} PMOS contact rows, two each are its reason",
                        pad_rows[0],
                        upper.len()
                    )));
                }
                rows.extend(upper.into_iter().rev());
                (rows, pad_rows)
            }
        };
        let low = rows[pad_rows[0]];
        let high = rows[pad_rows[1]];
        let nmos_max_width = low - pad_clear - nmos_bottom;
        let pmos_max_width = pmos_top - (high + pad_clear);

        // rail-side PMOS pad: its Metal1 at M1.b below the VDD rail, the diffusion Cnt.e and Gat.d below the pad
        let top_rail = template.rails.vdd[0];
        let rail_pad_y = top_rail - m1_b - cnt_a / 2;
        let rail_pad_top = rail_pad_y - pad_clear;
        let rail_pad_max_width = rail_pad_top - (high + pad_clear);
        let tie = template.tie.vdd_activ[0];
        if tie - (rail_pad_y + pad / 2) < gat_d || tie - (rail_pad_y + cnt_a / 2) < cnt_e {
            return Err(Error::new("a rail-side pad comes within Gat.d or Cnt.e of the VDD tie"));
        }

        let end_contact = gate_length / 2 + cnt_f + cnt_a / 2;
        let stack = Stack {
            gate_length,
            grid,
            site: template.site.width,
            height: template.site.height,
            set,
            nmos_bottom,
            pmos_top,
            nmos_max_width,
            pmos_max_width,
            rows,
            pad_rows,
            contact: cnt_a,
            via: rules.nm("V1.a")?,
            pad,
            m1_width: m1_a,
            m1_space: m1_b,
            m2_width: rules.nm("M2.a")?,
            m2_space: rules.nm("M2.b")?,
            end_contact,
            end_diffusion: round_up(end_contact + cnt_a / 2 + cnt_c, grid),
            endcap: rules.nm("Gat.c")?,
            rail_pads: false,
            rail_pad_y,
            rail_pad_top,
            rail_pad_max_width,
            rails: (template.rails.vss[1], top_rail),
            implants: (template.psd.tie_y[1], template.psd.pmos_y[1]),
            gat_b,
            gat_d,
            act_b: rules.nm("Act.b")?,
            act_c: rules.nm("Act.c")?,
            cnt_c,
            cnt_d,
            cnt_f,
            cnt_e,
            psd_i: rules.nm("pSD.i")?,
            psd_j: rules.nm("pSD.j")?,
        };
        stack.check()?;
        Ok(stack)
    }

    /// Every rule that fixes the rows and strip limits, at the widest device of each strip.
    pub fn margins(&self) -> Vec<Margin> {
        let mut out = Vec::new();
        let mut push = |rule: &'static str, place: String, margin: i64| out.push(Margin { rule, place, margin });
        let half = self.contact / 2;
        let (low, high) = (self.pad_y(false), self.pad_y(true));
        let nmos_top = self.nmos_bottom + self.nmos_max_width;
        let pmos_bottom = self.pmos_top - self.pmos_max_width;
        push("pSD.j", "NMOS diffusion to the tie's pSD".into(), self.nmos_bottom - self.implants.0 - self.psd_j);
        push("pSD.i", "PMOS diffusion inside the PMOS pSD".into(), self.implants.1 - self.pmos_top - self.psd_i);
        push("M1.b", "VSS rail to row 0".into(), self.rows[0] - self.m1_width / 2 - self.rails.0 - self.m1_space);
        for (i, pair) in self.rows.windows(2).enumerate() {
            push("M1.b", format!("row {} to row {}", i, i + 1), pair[1] - pair[0] - self.m1_width - self.m1_space);
        }
        let top = self.rows.len() - 1;
        push("M1.b", format!("row {} to the VDD rail", top), self.rails.1 - (self.rows[top] + self.m1_width / 2) - self.m1_space);
        push("Cnt.c", "row 0 contact in the NMOS diffusion".into(), self.rows[0] - half - self.nmos_bottom - self.cnt_c);
        push("Cnt.c", format!("row {} contact in the PMOS diffusion", top), self.pmos_top - (self.rows[top] + half) - self.cnt_c);
        push("Cnt.d", "poly pad around its contact".into(), (self.pad - self.contact) / 2 - self.cnt_d);
        push("Cnt.e", "low pad contact to the widest NMOS".into(), low - half - nmos_top - self.cnt_e);
        push("Cnt.e", "high pad contact to the widest PMOS".into(), pmos_bottom - (high + half) - self.cnt_e);
        push("Gat.d", "low pad to the widest NMOS".into(), low - self.pad / 2 - nmos_top - self.gat_d);
        push("Gat.d", "high pad to the widest PMOS".into(), pmos_bottom - (high + self.pad / 2) - self.gat_d);
        push("Gat.b", "low pad to high pad".into(), (high - self.pad / 2) - (low + self.pad / 2) - self.gat_b);
        out
    }

    /// The row set against its rules: every clearance under its rule is named in the error.
    pub fn check(&self) -> Result<()> {
        let short: Vec<String> =
            self.margins().into_iter().filter(|m| m.margin < 0).map(|m| format!("{} {} nm short of {}", m.place, -m.margin, m.rule)).collect();
        if short.is_empty() {
            Ok(())
        } else {
            Err(Error::new(format!("{} row set: {}", self.set.name(), short.join("; "))))
        }
    }

    /// Least centre-to-centre distance of two gate columns for one relation.
    pub fn gap(&self, kind: Gap) -> i64 {
        let l = self.gate_length;
        match kind {
            Gap::SharedBare => l + self.gat_b,
            Gap::SharedBareStep => (l + self.gat_b).max(l + self.act_c + self.gat_d),
            Gap::SharedContact => l + 2 * self.cnt_f + self.contact,
            Gap::Break => 2 * self.end_diffusion + self.act_b,
            Gap::HalfEmpty => self.end_diffusion + (self.act_b + 1) / 2,
            Gap::PadClear => self.pad / 2 + self.gat_b + l / 2,
            Gap::PadSameRow => self.pad + self.gat_b,
            Gap::RailPadStep => l / 2 + self.act_c + self.rail_pad_clear(),
        }
    }

    /// Cell edge to the first or last gate centre.
    pub fn edge(&self) -> i64 {
        self.gap(Gap::HalfEmpty)
    }

    pub fn pad_y(&self, high: bool) -> i64 {
        self.rows[self.pad_rows[if high { 1 } else { 0 }]]
    }

    /// A PMOS that takes its pad at the rail, beside its lowered diffusion.
    pub fn rail_pad(&self, device: &Device) -> bool {
        self.rail_pads
            && device.pmos
            && device.width <= self.rail_pad_max_width
            && !Problem::is_supply(&device.drain)
            && !Problem::is_supply(&device.source)
    }

    /// Gate centre of a rail-side pad to the nearest diffusion of another device beside it.
    pub fn rail_pad_clear(&self) -> i64 {
        (self.pad / 2 + self.gat_d).max(self.contact / 2 + self.cnt_e)
    }

    /// Bottom and top of a device's diffusion.
    pub fn diffusion_y(&self, device: &Device) -> (i64, i64) {
        if !device.pmos {
            (self.nmos_bottom, self.nmos_bottom + device.width)
        } else if self.rail_pad(device) {
            (self.rail_pad_top - device.width, self.rail_pad_top)
        } else {
            (self.pmos_top - device.width, self.pmos_top)
        }
    }

    /// Rows where a contact fits on a diffusion of this strip and width.
    pub fn contact_rows(&self, pmos: bool, width: i64) -> Vec<usize> {
        let span = if pmos { (self.pmos_top - width, self.pmos_top) } else { (self.nmos_bottom, self.nmos_bottom + width) };
        self.contact_rows_in(pmos, span)
    }

    /// Rows where a contact fits between y0 and y1 of this strip.
    pub fn contact_rows_in(&self, pmos: bool, (y0, y1): (i64, i64)) -> Vec<usize> {
        let margin = self.contact / 2 + (self.rows[0] - self.contact / 2 - self.nmos_bottom);
        (0..self.rows.len())
            .filter(|&r| self.rows[r] - margin >= y0 && self.rows[r] + margin <= y1)
            .filter(|&r| if pmos { r > self.pad_rows[1] } else { r < self.pad_rows[0] })
            .collect()
    }

    pub fn gat_d(&self) -> i64 {
        self.gat_d
    }

    /// Poly spacing used by the drawing.
    pub fn poly_space(&self) -> i64 {
        self.gat_b
    }
}

#[cfg(test)]
pub mod tests {
    use super::*;

    /// The kit's rule values and the committed template, as the build reads them.
    pub fn kit() -> (Rules, Template) {
        let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT");
        let rules = Rules::load(&crate::build::rules_path(std::path::Path::new(&pdk), crate::build::KIT).unwrap()).unwrap();
        let root = concat!(env!("CARGO_MANIFEST_DIR"), "/..");
        let template = Template::load(std::path::Path::new(&format!("{}/tech/sg13g2_template.toml", root))).unwrap();
        (rules, template)
    }

    pub fn kit_stack() -> Stack {
        let (rules, template) = kit();
        Stack::new(&rules, &template, 130, RowSet::First).unwrap()
    }

    pub fn kit_set(set: RowSet) -> Stack {
        let (rules, template) = kit();
        Stack::new(&rules, &template, 130, set).unwrap()
    }

    fn margin(s: &Stack, rule: &str, place: &str) -> i64 {
        s.margins().into_iter().find(|m| m.rule == rule && m.place == place).unwrap_or_else(|| panic!("no {} at {}", rule, place)).margin
    }

    // each rule of a set: its margin as derived, held when moved by the margin, broken one grid step past
    fn at_and_past(set: RowSet, rule: &str, place: &str, expected: i64, shift: fn(&mut Stack, i64)) {
        let s = kit_set(set);
        assert_eq!(margin(&s, rule, place), expected, "{:?} {} {}", set, rule, place);
        let mut at = s.clone();
        shift(&mut at, expected);
        assert_eq!(margin(&at, rule, place), 0);
        let mut past = s.clone();
        shift(&mut past, expected + 5);
        assert_eq!(margin(&past, rule, place), -5);
        let e = past.check().unwrap_err().message;
        assert!(e.contains(rule), "{}", e);
    }

    fn low_pad_down(s: &mut Stack, d: i64) {
        let k = s.pad_rows[0];
        s.rows[k] -= d;
    }
    fn high_pad_up(s: &mut Stack, d: i64) {
        let k = s.pad_rows[1];
        s.rows[k] += d;
    }
    fn high_pad_down(s: &mut Stack, d: i64) {
        let k = s.pad_rows[1];
        s.rows[k] -= d;
    }
    fn row0_down(s: &mut Stack, d: i64) {
        s.rows[0] -= d;
    }
    fn row1_down(s: &mut Stack, d: i64) {
        s.rows[1] -= d;
    }
    fn top_row_up(s: &mut Stack, d: i64) {
        let k = s.rows.len() - 1;
        s.rows[k] += d;
    }
    fn pad_narrower(s: &mut Stack, d: i64) {
        s.pad -= 2 * d;
    }
    fn nmos_wider(s: &mut Stack, d: i64) {
        s.nmos_max_width += d;
    }
    fn pmos_wider(s: &mut Stack, d: i64) {
        s.pmos_max_width += d;
    }
    fn nmos_lower(s: &mut Stack, d: i64) {
        s.nmos_bottom -= d;
    }
    fn pmos_higher(s: &mut Stack, d: i64) {
        s.pmos_top += d;
    }

    #[test]
    fn second_set_rows_and_widths() {
        let s = kit_set(RowSet::Second);
        assert_eq!(s.rows, vec![630, 970, 1440, 1920, 2470, 2810, 3150]);
        assert_eq!(s.pad_rows, [2, 3]);
        assert_eq!((s.nmos_max_width, s.pmos_max_width), (740, 1160));
        // the kit's X1 widths fit, and an NMOS of 0.64 um is the least with two contact rows
        assert_eq!(s.contact_rows(false, 740), vec![0, 1]);
        assert_eq!(s.contact_rows(false, 640), vec![0, 1]);
        assert_eq!(s.contact_rows(false, 635), vec![0]);
        assert_eq!(s.contact_rows(true, 1120), vec![4, 5, 6]);
        assert_eq!(s.contact_rows(true, 980), vec![4, 5, 6]);
        assert_eq!(s.contact_rows(true, 975), vec![5, 6]);
        assert_eq!((s.rail_pad_top, s.rail_pad_max_width), (3080, 940));
    }

    #[test]
    fn every_margin_of_both_sets_holds() {
        for set in [RowSet::First, RowSet::Second] {
            let s = kit_set(set);
            assert!(s.check().is_ok());
            assert!(s.margins().iter().all(|m| m.margin >= 0), "{:?}", s.margins());
        }
    }

    // each rule: where it applies, its margin in the first and in the second set, the move toward it
    const RULES: [(&str, &str, i64, i64, fn(&mut Stack, i64)); 13] = [
        ("pSD.j", "NMOS diffusion to the tie's pSD", 0, 0, nmos_lower),
        ("pSD.i", "PMOS diffusion inside the PMOS pSD", 0, 0, pmos_higher),
        ("M1.b", "VSS rail to row 0", 150, 150, row0_down),
        ("M1.b", "row 0 to row 1", 0, 0, row1_down),
        ("M1.b", "top row to the VDD rail", 150, 150, top_row_up),
        ("Cnt.c", "row 0 contact in the NMOS diffusion", 0, 0, row0_down),
        ("Cnt.c", "top row contact in the PMOS diffusion", 0, 0, top_row_up),
        ("Cnt.d", "poly pad around its contact", 0, 0, pad_narrower),
        ("Cnt.e", "low pad contact to the widest NMOS", 0, 0, nmos_wider),
        ("Cnt.e", "high pad contact to the widest PMOS", 0, 0, pmos_wider),
        ("Gat.d", "low pad to the widest NMOS", 0, 0, low_pad_down),
        ("Gat.d", "high pad to the widest PMOS", 0, 0, high_pad_up),
        ("Gat.b", "low pad to high pad", 200, 0, high_pad_down),
    ];

    #[test]
    fn every_rule_of_both_sets_at_and_past() {
        for (rule, place, first, second, shift) in RULES {
            for (set, margin) in [(RowSet::First, first), (RowSet::Second, second)] {
                let top = kit_set(set).rows.len() - 1;
                let place = place.replace("top row", &format!("row {}", top));
                at_and_past(set, rule, &place, margin, shift);
            }
        }
    }

    #[test]
    fn second_set_rows_beside_the_pads_at_and_past() {
        // the rows next to the pads, which only the second set sets by its pads
        at_and_past(RowSet::Second, "M1.b", "row 1 to row 2", 130, low_pad_down);
        at_and_past(RowSet::Second, "M1.b", "row 3 to row 4", 210, high_pad_up);
    }

    #[test]
    fn rows_and_widths_follow_the_rules() {
        let s = kit_stack();
        assert_eq!(s.nmos_bottom, 480);
        assert_eq!(s.pmos_top, 3300);
        assert_eq!(s.rows, vec![630, 970, 1310, 1650, 1990, 2330, 2670, 3150]);
        assert_eq!(s.nmos_max_width, 610);
        assert_eq!(s.pmos_max_width, 1090);
        assert_eq!(s.contact_rows(false, 610), vec![0]);
        assert_eq!(s.contact_rows(true, 1090), vec![6, 7]);
        assert_eq!(s.contact_rows(true, 500), vec![7]);
    }

    #[test]
    fn rail_pad_place() {
        let s = kit_stack();
        assert_eq!((s.rail_pad_y, s.rail_pad_top, s.rail_pad_max_width), (3300, 3080, 870));
        assert_eq!(s.contact_rows_in(true, (3080 - 840, 3080)), vec![6]);
        assert_eq!(s.gap(Gap::RailPadStep), 515);
    }

    #[test]
    fn gap_widths() {
        let s = kit_stack();
        assert_eq!(s.gap(Gap::SharedBare), 310);
        assert_eq!(s.gap(Gap::SharedBareStep), 430);
        assert_eq!(s.gap(Gap::SharedContact), 510);
        assert_eq!(s.gap(Gap::Break), 1020);
        assert_eq!(s.gap(Gap::PadClear), 395);
        assert_eq!(s.gap(Gap::PadSameRow), 480);
        assert_eq!(s.edge(), 510);
    }
}
