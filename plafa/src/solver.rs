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
        }
        match result.status.code() {
            Some(0) => {}
            Some(2) => {
                println!("  solve: {} is infeasible", file.display());
                return Ok((Outcome::Infeasible, None));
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
        let text = std::fs::read_to_string(&out).map_err(|e| Error::new(format!("{}: {}", out.display(), e)))?;
        let json: serde_json::Value = serde_json::from_str(&text).map_err(|e| {
            Error::at(&out.display().to_string(), e.line(), format!("garbled solution: {}", e))
        })?;
        let field = |name: &str| {
            json.get(name)
                .ok_or_else(|| Error::new(format!("{}: solution lacks {}", out.display(), name)))
        };
        let mut values = BTreeMap::new();
        for (k, v) in field("values")?
            .as_object()
            .ok_or_else(|| Error::new(format!("{}: values is not an object", out.display())))?
        {
            let v = v
                .as_i64()
                .ok_or_else(|| Error::new(format!("{}: value of {} is not an integer", out.display(), k)))?;
            values.insert(k.clone(), v);
        }
        for v in 0..model.num_vars() {
            if !values.contains_key(model.name(v)) {
                return Err(Error::new(format!("{}: solution lacks variable {}", out.display(), model.name(v))));
            }
        }
        let number = |name: &str| -> Result<f64> {
            field(name)?.as_f64().ok_or_else(|| Error::new(format!("{}: {} is not a number", out.display(), name)))
        };
        Ok((
            Outcome::Solved,
            Some(Solution {
                status: field("status")?.as_str().unwrap_or("").to_string(),
                effort: number("effort")?,
                limit: number("limit")?,
                values,
            }),
        ))
    }
}
