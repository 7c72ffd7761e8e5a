// ============================================================================
// stack.rs  --  row geometry and the gap function
// ============================================================================

use crate::error::{Error, Result};
use crate::place::{Device, Problem};
use crate::rules::Rules;
use crate::template::Template;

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
    pub site: i64,
    pub height: i64,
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
    // spacing values used by the gap function
    gat_b: i64,
    gat_d: i64,
    act_b: i64,
    act_c: i64,
    cnt_f: i64,
    cnt_e: i64,
}

fn round_up(value: i64, grid: i64) -> i64 {
    (value + grid - 1).div_euclid(grid) * grid
}

impl Stack {
    pub fn new(rules: &Rules, template: &Template, gate_length: i64) -> Result<Stack> {
        let grid = rules.grid_nm()?;
        let cnt_a = rules.nm("Cnt.a")?;
        let cnt_c = rules.nm("Cnt.c")?;
        let cnt_d = rules.nm("Cnt.d")?;
        let cnt_e = rules.nm("Cnt.e")?;
        let cnt_f = rules.nm("Cnt.f")?;
        let m1_a = rules.nm("M1.a")?;
        let m1_b = rules.nm("M1.b")?;

        // strips at the implant rules, toward their rails
        let nmos_bottom = template.psd.tie_y[1] + rules.nm("pSD.j")?;
        let pmos_top = template.psd.pmos_y[1] - rules.nm("pSD.i")?;

        // Metal1 rows: a contact row next to each rail, dense rows between
        let first = nmos_bottom + cnt_c + cnt_a / 2;
        let last = pmos_top - cnt_c - cnt_a / 2;
        let pitch = m1_a + m1_b;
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
        let top_rail = template.rails.vdd[0];
        let bottom_rail = template.rails.vss[1];
        if first - m1_a / 2 - bottom_rail < m1_b || top_rail - (last + m1_a / 2) < m1_b {
            return Err(Error::new("the outer Metal1 rows are closer than M1.b to a rail"));
        }

        // poly pads two rows apart in the channel
        let pad = cnt_a + 2 * cnt_d;
        let pad_rows = [2usize, 4usize];
        let low = rows[pad_rows[0]];
        let high = rows[pad_rows[1]];
        let nmos_max_width = low - cnt_a / 2 - cnt_e - nmos_bottom;
        let pmos_max_width = pmos_top - (high + cnt_a / 2 + cnt_e);
        if (high - low) - pad < rules.nm("Gat.b")? {
            return Err(Error::new("the two pad rows are closer than Gat.b"));
        }

        // rail-side PMOS pad: its Metal1 at M1.b below the VDD rail, the diffusion Cnt.e and Gat.d below the pad
        let gat_d = rules.nm("Gat.d")?;
        let rail_pad_y = top_rail - m1_b - cnt_a / 2;
        let rail_pad_top = (rail_pad_y - cnt_a / 2 - cnt_e).min(rail_pad_y - pad / 2 - gat_d);
        let rail_pad_max_width = rail_pad_top - (high + cnt_a / 2 + cnt_e);
        let tie = template.tie.vdd_activ[0];
        if tie - (rail_pad_y + pad / 2) < gat_d || tie - (rail_pad_y + cnt_a / 2) < cnt_e {
            return Err(Error::new("a rail-side pad comes within Gat.d or Cnt.e of the VDD tie"));
        }

        let end_contact = gate_length / 2 + cnt_f + cnt_a / 2;
        Ok(Stack {
            gate_length,
            site: template.site.width,
            height: template.site.height,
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
            gat_b: rules.nm("Gat.b")?,
            gat_d,
            act_b: rules.nm("Act.b")?,
            act_c: rules.nm("Act.c")?,
            cnt_f,
            cnt_e,
        })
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
        Stack::new(&rules, &template, 130).unwrap()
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
