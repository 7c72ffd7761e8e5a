// placeholder until the checker lands
use crate::error::Result;
use crate::geom::CellLayout;
pub struct Violation { pub rule: String, pub x: i64, pub y: i64, pub found: i64, pub needed: i64 }
impl std::fmt::Display for Violation { fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result { write!(f, "{}", self.rule) } }
pub fn check(_cell: &CellLayout, _values: &dyn Fn(&str) -> Result<i64>) -> Result<Vec<Violation>> { Ok(vec![]) }
