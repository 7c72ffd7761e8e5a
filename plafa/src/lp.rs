// ============================================================================
// lp.rs  --  integer models in the LP format of OR-Tools' model builder
// ============================================================================

use std::collections::BTreeMap;
use std::fmt::Write;

/// Turn any text into a legal variable or row name.
pub fn ident(text: &str) -> String {
    text.chars()
        .map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' })
        .collect()
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Le,
    Ge,
    Eq,
}

#[derive(Debug, Clone, Default)]
pub struct Model {
    vars: Vec<(String, i64, i64)>,
    index: BTreeMap<String, usize>,
    rows: Vec<(String, Vec<(i64, usize)>, Sense, i64)>,
    row_names: BTreeMap<String, usize>,
    objective: BTreeMap<usize, i64>,
}

impl Model {
    pub fn new() -> Model {
        Model::default()
    }

    /// Declare an integer variable; declaring it again returns the same index.
    pub fn var(&mut self, name: &str, lo: i64, hi: i64) -> usize {
        let name = ident(name);
        if let Some(&i) = self.index.get(&name) {
            return i;
        }
        self.vars.push((name.clone(), lo, hi));
        self.index.insert(name, self.vars.len() - 1);
        self.vars.len() - 1
    }

    pub fn bin(&mut self, name: &str) -> usize {
        self.var(name, 0, 1)
    }

    pub fn get(&self, name: &str) -> Option<usize> {
        self.index.get(&ident(name)).copied()
    }

    pub fn name(&self, v: usize) -> &str {
        &self.vars[v].0
    }

    pub fn num_vars(&self) -> usize {
        self.vars.len()
    }

    pub fn num_rows(&self) -> usize {
        self.rows.len()
    }

    /// Add a row; a name used twice gets a numeric suffix so every row stays readable.
    pub fn row(&mut self, name: &str, terms: &[(i64, usize)], sense: Sense, rhs: i64) {
        let mut merged: BTreeMap<usize, i64> = BTreeMap::new();
        for &(c, v) in terms {
            *merged.entry(v).or_insert(0) += c;
        }
        let terms: Vec<(i64, usize)> = merged.into_iter().filter(|(_, c)| *c != 0).map(|(v, c)| (c, v)).collect();
        if terms.is_empty() {
            return;
        }
        let base = ident(name);
        let count = self.row_names.entry(base.clone()).or_insert(0);
        *count += 1;
        let name = if *count == 1 { base } else { format!("{}_{}", base, count) };
        self.rows.push((name, terms, sense, rhs));
    }

    /// Variable indices of each row that an assignment breaks.
    pub fn broken_rows(&self, values: &BTreeMap<String, i64>) -> Vec<Vec<usize>> {
        let value = |v: usize| values.get(&self.vars[v].0).copied().unwrap_or(0);
        let mut out = Vec::new();
        for (_, terms, sense, rhs) in &self.rows {
            let sum: i64 = terms.iter().map(|&(c, v)| c * value(v)).sum();
            let ok = match sense {
                Sense::Le => sum <= *rhs,
                Sense::Ge => sum >= *rhs,
                Sense::Eq => sum == *rhs,
            };
            if !ok {
                out.push(terms.iter().map(|&(_, v)| v).collect());
            }
        }
        out
    }

    /// The least value of v that the rows allow with every other variable at its value; rows that
    /// hold a variable for which `free` is true are left out.
    pub fn least(&self, v: usize, values: &BTreeMap<String, i64>, free: &dyn Fn(usize) -> bool) -> i64 {
        let value = |u: usize| values.get(&self.vars[u].0).copied().unwrap_or(0);
        let mut least = self.vars[v].1;
        for (_, terms, sense, rhs) in &self.rows {
            let Some(&(c, _)) = terms.iter().find(|&&(_, u)| u == v) else { continue };
            if terms.iter().any(|&(_, u)| u != v && free(u)) {
                continue;
            }
            let rest: i64 = terms.iter().filter(|&&(_, u)| u != v).map(|&(c, u)| c * value(u)).sum();
            // c v + rest >= rhs with c > 0, or c v + rest <= rhs with c < 0
            let bound = match sense {
                Sense::Ge if c > 0 => Some((rhs - rest, c)),
                Sense::Le if c < 0 => Some((rest - rhs, -c)),
                _ => None,
            };
            if let Some((num, den)) = bound {
                least = least.max(num.div_euclid(den) + (num.rem_euclid(den) != 0) as i64);
            }
        }
        least
    }

    pub fn minimise(&mut self, v: usize, weight: i64) {
        *self.objective.entry(v).or_insert(0) += weight;
    }

    /// Names of the rows and bounds that an assignment breaks; a missing value counts as broken.
    pub fn violations(&self, values: &BTreeMap<String, i64>) -> Vec<String> {
        let mut out = Vec::new();
        let value: Vec<Option<i64>> = self.vars.iter().map(|(n, _, _)| values.get(n).copied()).collect();
        for (i, (name, lo, hi)) in self.vars.iter().enumerate() {
            match value[i] {
                Some(v) if v >= *lo && v <= *hi => {}
                _ => out.push(format!("bounds of {}", name)),
            }
        }
        for (name, terms, sense, rhs) in &self.rows {
            let mut sum = 0;
            for &(c, v) in terms {
                sum += c * value[v].unwrap_or(0);
            }
            let ok = match sense {
                Sense::Le => sum <= *rhs,
                Sense::Ge => sum >= *rhs,
                Sense::Eq => sum == *rhs,
            };
            if !ok {
                out.push(name.clone());
            }
        }
        out
    }

    pub fn to_lp(&self) -> String {
        let mut out = String::new();
        out.push_str("min:");
        for (&v, &c) in &self.objective {
            if c != 0 {
                write!(out, " {} {} {}", if c < 0 { "-" } else { "+" }, c.abs(), self.vars[v].0).unwrap();
            }
        }
        out.push_str(";\n");
        for (name, terms, sense, rhs) in &self.rows {
            write!(out, "{}:", name).unwrap();
            for &(c, v) in terms {
                write!(out, " {} {} {}", if c < 0 { "-" } else { "+" }, c.abs(), self.vars[v].0).unwrap();
            }
            let op = match sense {
                Sense::Le => "<=",
                Sense::Ge => ">=",
                Sense::Eq => "=",
            };
            writeln!(out, " {} {};", op, rhs).unwrap();
        }
        for (name, lo, hi) in &self.vars {
            writeln!(out, "{} <= {} <= {};", lo, name, hi).unwrap();
        }
        for chunk in self.vars.chunks(16) {
            let names: Vec<&str> = chunk.iter().map(|v| v.0.as_str()).collect();
            writeln!(out, "int {};", names.join(", ")).unwrap();
        }
        out
    }
}

#[cfg(test)]
mod tests {
    #[test]
    fn least_value_from_the_rows() {
        let mut m = Model::new();
        let p = m.var("p", 0, 1000);
        let q = m.var("q", 0, 1000);
        let a = m.bin("a");
        let b = m.bin("b");
        m.row("gap_a", &[(1, p), (-510, a)], Sense::Ge, 0);
        m.row("gap_b", &[(-1, p), (395, b)], Sense::Le, 0);
        m.row("sum", &[(1, p), (1, q)], Sense::Ge, 2000);
        let values: BTreeMap<String, i64> = [("a", 1), ("b", 1), ("p", 900), ("q", 0)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        // the sum row holds the other pitch and is left out
        assert_eq!(m.least(p, &values, &|u| u == q), 510);
        let values: BTreeMap<String, i64> = [("a", 0), ("b", 1)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        assert_eq!(m.least(p, &values, &|u| u == q), 395);
        assert_eq!(m.least(p, &values, &|_| false), 2000);
    }

    use super::*;

    #[test]
    fn writes_bounded_integer_model() {
        let mut m = Model::new();
        let x = m.var("x.a", 0, 3);
        let y = m.bin("y");
        m.row("c", &[(1, x), (-2, y), (1, x)], Sense::Ge, -1);
        m.row("c", &[(1, y)], Sense::Le, 1);
        m.minimise(x, 5);
        let text = m.to_lp();
        assert!(text.contains("min: + 5 x_a;"));
        assert!(text.contains("c: + 2 x_a - 2 y >= -1;"));
        assert!(text.contains("c_2: + 1 y <= 1;"));
        assert!(text.contains("0 <= x_a <= 3;"));
        assert!(text.contains("int x_a, y;"));
        let good: BTreeMap<String, i64> = [("x_a".to_string(), 0), ("y".to_string(), 1)].into();
        assert_eq!(m.violations(&good), vec!["c".to_string()]);
        let fine: BTreeMap<String, i64> = [("x_a".to_string(), 1), ("y".to_string(), 1)].into();
        assert!(m.violations(&fine).is_empty());
        let short: BTreeMap<String, i64> = [("x_a".to_string(), 4)].into();
        assert_eq!(m.violations(&short), vec!["bounds of x_a".to_string(), "bounds of y".to_string()]);
    }
}
