// ============================================================================
// solver.rs  --  run solver/solve.py on one model and read its values
// ============================================================================

use crate::error::{Error, Result};
use crate::lp::Model;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

#[derive(Debug, Clone)]
pub struct Runner {
    pub python: PathBuf,
    pub script: PathBuf,
    pub limits: PathBuf,
    /// effort of every solve so far, answered or not
    pub spent: std::sync::Arc<std::sync::Mutex<f64>>,
    /// the most that every solve of one cell may spend together
    pub cap: Option<f64>,
}

#[derive(Debug, Clone)]
pub struct Solution {
    pub status: String,
    pub effort: f64,
    pub limit: f64,
    pub values: BTreeMap<String, i64>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Outcome {
    Solved,
    Infeasible,
    /// the limit ran out first; only `solve_within` returns it
    Limit,
}

impl Runner {
    /// Solve one model; an infeasible model is an outcome, every other failure an error.
    pub fn solve(
        &self,
        model: &Model,
        file: &Path,
        kind: &str,
        limit: &str,
        hint: Option<&BTreeMap<String, i64>>,
    ) -> Result<(Outcome, Option<Solution>)> {
        self.run(model, file, kind, limit, hint, false)
    }

    /// As `solve`, but a limit that runs out is an outcome too.
    pub fn solve_within(
        &self,
        model: &Model,
        file: &Path,
        kind: &str,
        limit: &str,
        hint: Option<&BTreeMap<String, i64>>,
    ) -> Result<(Outcome, Option<Solution>)> {
        self.run(model, file, kind, limit, hint, true)
    }

    fn run(
        &self,
        model: &Model,
        file: &Path,
        kind: &str,
        limit: &str,
        hint: Option<&BTreeMap<String, i64>>,
        limit_is_outcome: bool,
    ) -> Result<(Outcome, Option<Solution>)> {
        let left = self.cap.map(|cap| cap - *self.spent.lock().unwrap());
        if let Some(left) = left.filter(|&l| l <= 0.0) {
            return Err(self.spent_out(left));
        }
        std::fs::write(file, model.to_lp()).map_err(|e| Error::new(format!("{}: {}", file.display(), e)))?;
        let out = file.with_extension("json");
        let _ = std::fs::remove_file(&out);
        let mut command = Command::new(&self.python);
        command
            .arg(&self.script)
            .arg(file)
            .arg("--kind")
            .arg(kind)
            .arg("--limit")
            .arg(limit)
            .arg("--limits")
            .arg(&self.limits)
            .arg("--out")
            .arg(&out);
        if let Some(left) = left {
            command.arg("--cap").arg(format!("{}", left));
        }
        if let Some(hint) = hint {
            let path = file.with_extension("hint.json");
            let text = serde_json::to_string(hint).map_err(|e| Error::new(e.to_string()))?;
            std::fs::write(&path, text).map_err(|e| Error::new(format!("{}: {}", path.display(), e)))?;
            command.arg("--hint").arg(&path);
        }
        let result = command
            .output()
            .map_err(|e| Error::new(format!("cannot run {}: {}", self.python.display(), e)))?;
        let stdout = String::from_utf8_lossy(&result.stdout);
        let stderr = String::from_utf8_lossy(&result.stderr);
        for line in stdout.lines().filter(|l| l.starts_with("solve:")) {
            println!("  {}", line);
            let effort = line.split_whitespace().find_map(|w| w.strip_prefix("effort=")).and_then(|e| e.parse::<f64>().ok());
            *self.spent.lock().unwrap() += effort.unwrap_or(0.0);
        }
        let left = self.cap.map(|cap| cap - *self.spent.lock().unwrap());
        if let Some(left) = left.filter(|&l| l < 0.0) {
            return Err(self.spent_out(left));
        }
        match result.status.code() {
            Some(0) => {}
            Some(6) => return Err(self.spent_out(left.unwrap_or(0.0))),
            Some(2) => {
                println!("  solve: {} is infeasible", file.display());
                return Ok((Outcome::Infeasible, None));
            }
            Some(3) if limit_is_outcome => {
                println!("  solve: {} reached its limit", file.display());
                return Ok((Outcome::Limit, None));
            }
            code => {
                return Err(Error::new(format!(
                    "solver failed on {} (exit {:?}): {}",
                    file.display(),
                    code,
                    stderr.lines().filter(|l| !l.trim().is_empty()).last().unwrap_or("no message")
                )))
            }
        }
        Ok((Outcome::Solved, Some(read_solution(&out, model)?)))
    }

    /// The build's error once the cap is spent, `left` being the cap less the effort so far.
    fn spent_out(&self, left: f64) -> Error {
        let cap = self.cap.unwrap_or(0.0);
        Error::new(format!("effort cap spent: {:.4} units over every solve against a cap of {}", cap - left, cap))
    }
}

/// The effort cap of one cell from the [cap] table of the limits file; every built cell needs one.
pub fn cap_of(limits: &Path, cell: &str) -> Result<f64> {
    let file = limits.display().to_string();
    let text = std::fs::read_to_string(limits).map_err(|e| Error::new(format!("{}: {}", file, e)))?;
    let table: toml::Table = toml::from_str(&text).map_err(|e| Error::new(format!("{}: {}", file, e.message())))?;
    let cap = table
        .get("cap")
        .and_then(|c| c.get(cell))
        .ok_or_else(|| Error::new(format!("{}: no effort cap for {} in [cap]", file, cell)))?;
    match cap.as_float().or_else(|| cap.as_integer().map(|i| i as f64)) {
        Some(c) if c > 0.0 && c.is_finite() => Ok(c),
        _ => Err(Error::new(format!("{}: the cap of {} is not a positive number", file, cell))),
    }
}

/// Read the runner's JSON; every variable of the model must have an integer value.
pub fn read_solution(out: &Path, model: &Model) -> Result<Solution> {
    let file = out.display().to_string();
    let text = std::fs::read_to_string(out).map_err(|e| Error::new(format!("{}: {}", file, e)))?;
    let json: serde_json::Value =
        serde_json::from_str(&text).map_err(|e| Error::at(&file, e.line(), format!("garbled solution: {}", e)))?;
    let field = |name: &str| json.get(name).ok_or_else(|| Error::new(format!("{}: solution lacks {}", file, name)));
    let mut values = BTreeMap::new();
    for (k, v) in field("values")?.as_object().ok_or_else(|| Error::new(format!("{}: values is not an object", file)))? {
        let v = v.as_i64().ok_or_else(|| Error::new(format!("{}: value of {} is not an integer", file, k)))?;
        values.insert(k.clone(), v);
    }
    for v in 0..model.num_vars() {
        if !values.contains_key(model.name(v)) {
            return Err(Error::new(format!("{}: solution lacks variable {}", file, model.name(v))));
        }
    }
    let number = |name: &str| -> Result<f64> {
        field(name)?.as_f64().ok_or_else(|| Error::new(format!("{}: {} is not a number", file, name)))
    };
    Ok(Solution {
        status: field("status")?.as_str().unwrap_or("").to_string(),
        effort: number("effort")?,
        limit: number("limit")?,
        values,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn model() -> Model {
        let mut m = Model::new();
        m.bin("x");
        m.bin("y");
        m
    }

    fn read(text: &str) -> Result<Solution> {
        let path = std::env::temp_dir().join(format!("plafa_solution_{}_{}.json", std::process::id(), text.len()));
        std::fs::write(&path, text).unwrap();
        let result = read_solution(&path, &model());
        std::fs::remove_file(&path).unwrap();
        result
    }

    #[test]
    fn reads_a_solution() {
        let s = read(r#"{"effort": 0.5, "limit": 2, "objective": 0, "status": "OPTIMAL", "values": {"x": 1, "y": 0}}"#).unwrap();
        assert_eq!(s.values["x"], 1);
        assert_eq!(s.limit, 2.0);
    }

    #[test]
    fn garbled_solution_names_file_and_line() {
        let e = read("{\"effort\": 0.5,\n\"values\": {\"x\": 1,\n").unwrap_err();
        assert!(e.message.contains("plafa_solution_") && e.message.contains(":3:"), "{}", e);
    }

    #[test]
    fn missing_variable_fails() {
        let e = read(r#"{"effort": 0.5, "limit": 2, "status": "OPTIMAL", "values": {"x": 1}}"#).unwrap_err();
        assert!(e.message.contains("lacks variable y"), "{}", e);
    }

    fn limits(text: &str) -> Result<f64> {
        let path = std::env::temp_dir().join(format!("plafa_limits_{}_{}.toml", std::process::id(), text.len()));
        std::fs::write(&path, text).unwrap();
        let result = cap_of(&path, "C");
        std::fs::remove_file(&path).unwrap();
        result
    }

    #[test]
    fn cap_of_a_cell() {
        assert_eq!(limits("[cap]\nC = 12.5\n").unwrap(), 12.5);
        assert_eq!(limits("[cap]\nC = 12\n").unwrap(), 12.0);
        assert!(limits("[cap]\nD = 12\n").unwrap_err().message.contains("no effort cap for C"));
        assert!(limits("[deterministic_time]\nC = 12\n").unwrap_err().message.contains("no effort cap"));
        assert!(limits("[cap]\nC = 0\n").unwrap_err().message.contains("not a positive"));
        assert!(limits("[cap]\nC = \"many\"\n").unwrap_err().message.contains("not a positive"));
        assert!(limits("[cap\nC = 1\n").is_err());
    }

    #[test]
    fn spent_cap_refuses_the_next_solve() {
        let runner = Runner {
            python: "/nonexistent/python".into(),
            script: "solve.py".into(),
            limits: "limits.toml".into(),
            spent: std::sync::Arc::new(std::sync::Mutex::new(3.0)),
            cap: Some(3.0),
        };
        let path = std::env::temp_dir().join(format!("plafa_cap_{}.lp", std::process::id()));
        let e = runner.solve(&model(), &path, "route", "k", None).unwrap_err();
        assert!(e.message.contains("effort cap spent: 3.0000 units") && e.message.contains("cap of 3"), "{}", e);
    }

    #[test]
    fn missing_solution_file_fails() {
        let e = read_solution(Path::new("/nonexistent/plafa.json"), &model()).unwrap_err();
        assert!(e.message.contains("/nonexistent/plafa.json"), "{}", e);
    }
}
