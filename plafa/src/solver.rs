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
        match result.status.code() {
            Some(0) => {}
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

    #[test]
    fn missing_solution_file_fails() {
        let e = read_solution(Path::new("/nonexistent/plafa.json"), &model()).unwrap_err();
        assert!(e.message.contains("/nonexistent/plafa.json"), "{}", e);
    }
}
