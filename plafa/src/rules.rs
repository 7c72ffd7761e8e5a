// ============================================================================
// rules.rs  --  DRC rule values from the kit's JSON table
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use serde_json::Value;

use crate::error::{Error, Result};

/// Rule values keyed by the JSON's underscore names, in micrometres.
#[derive(Debug, Clone)]
pub struct Rules {
    file: String,
    values: BTreeMap<String, Value>,
}

/// Deck name for a JSON key: the first underscore becomes the dot.
pub fn deck_name(json_key: &str) -> String {
    json_key.replacen('_', ".", 1)
}

/// JSON key for a deck rule name.
///
/// Metal2..Metal5 share the "Mn_" values and Via2..Via4 the "Vn_" values.
/// The table has no "Mn_c1", so the Metal2..Metal5 endcap enclosure of the
/// via below (M2.c1 = 0.05) is read from "Vn_c1", the Metal(n) endcap
/// enclosure of the via above, which carries the same 0.05 in the deck.
/// M2.c (enclosure of Via1) is "Mn_c" and M2.d (area) is "Mn_d".
pub fn json_key(deck: &str) -> String {
    let Some((prefix, rest)) = deck.split_once('.') else {
        return deck.to_string();
    };
    let level = |letter: char| -> Option<u32> {
        let mut chars = prefix.chars();
        if chars.next() != Some(letter) {
            return None;
        }
        let digits: String = chars.collect();
        if digits.len() == 1 { digits.parse().ok() } else { None }
    };
    match (level('M'), level('V')) {
        (Some(2..=5), _) if rest == "c1" => "Vn_c1".to_string(),
        (Some(2..=5), _) => format!("Mn_{}", rest),
        (_, Some(2..=4)) => format!("Vn_{}", rest),
        _ => format!("{}_{}", prefix, rest),
    }
}

impl Rules {
    pub fn load(path: &Path) -> Result<Rules> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path)
            .map_err(|error| Error::new(format!("{}: cannot read rule table: {}", file, error)))?;
        Rules::parse(&text, &file)
    }

    pub fn parse(text: &str, file: &str) -> Result<Rules> {
        let root: Value = serde_json::from_str(text).map_err(|error| {
            // serde_json appends " at line L column C"; the position leads instead
            let message = error.to_string();
            let message = match message.rfind(" at line ") {
                Some(cut) => message[..cut].to_string(),
                None => message,
            };
            Error::new(format!(
                "{}:{}:{}: invalid JSON: {}",
                file,
                error.line(),
                error.column(),
                message
            ))
        })?;

        let Some(Value::Object(rules)) = root.get("drc_rules") else {
            return Err(Error::new(format!("{}: no \"drc_rules\" object", file)));
        };
        let values = rules.iter().map(|(key, value)| (key.clone(), value.clone())).collect();
        Ok(Rules { file: file.to_string(), values })
    }

    pub fn file(&self) -> &str {
        &self.file
    }

    /// Raw value in the table's units (micrometres, square micrometres or a count).
    pub fn value(&self, deck: &str) -> Result<f64> {
        let key = json_key(deck);
        let describe = || format!("rule {} ({})", deck, key);
        match self.values.get(&key) {
            None => Err(Error::new(format!("{} not found in {}", describe(), self.file))),
            Some(Value::Number(number)) => number.as_f64().ok_or_else(|| {
                Error::new(format!("{} in {} is out of range", describe(), self.file))
            }),
            Some(other) => Err(Error::new(format!(
                "{} in {} is not a number: {}",
                describe(),
                self.file,
                other
            ))),
        }
    }

    /// Length rule in integer nanometres.
    pub fn nm(&self, deck: &str) -> Result<i64> {
        self.scaled(deck, 1e3, "nm")
    }

    /// Area rule (square micrometres) in square nanometres.
    pub fn area_nm2(&self, deck: &str) -> Result<i64> {
        self.scaled(deck, 1e6, "nm²")
    }

    /// Count rule, such as the number of rows in a via array.
    pub fn count(&self, deck: &str) -> Result<i64> {
        self.scaled(deck, 1.0, "count")
    }

    /// Manufacturing grid in nanometres.
    pub fn grid_nm(&self) -> Result<i64> {
        self.nm("grid")
    }

    fn scaled(&self, deck: &str, scale: f64, unit: &str) -> Result<i64> {
        let value = self.value(deck)?;
        let scaled = value * scale;
        let whole = scaled.round();

        // Allow for the binary error of decimal values such as 0.122 um
        let tolerance = 1e-6_f64.max(whole.abs() * 1e-12);
        if !scaled.is_finite() || whole.abs() > 1e15 || (scaled - whole).abs() > tolerance {
            return Err(Error::new(format!(
                "rule {} ({}) in {} is {}, not a whole {}",
                deck,
                json_key(deck),
                self.file,
                value,
                unit
            )));
        }
        Ok(whole as i64)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_rules() -> Rules {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit");
        let path = Path::new(&root)
            .join("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
        Rules::load(&path).expect("kit rule table")
    }

    #[test]
    fn kit_values() {
        let rules = kit_rules();
        assert_eq!(rules.nm("Act.b").unwrap(), 210);
        assert_eq!(rules.nm("M2.b").unwrap(), 210);
        assert_eq!(rules.nm("M2.c").unwrap(), 5);
        assert_eq!(rules.nm("M2.c1").unwrap(), 50);
        assert_eq!(rules.area_nm2("M2.d").unwrap(), 144000);
        assert_eq!(rules.area_nm2("M1.d").unwrap(), 90000);
        assert_eq!(rules.grid_nm().unwrap(), 5);
        assert_eq!(rules.count("V1.b1_nr").unwrap(), 3);
    }

    #[test]
    fn names() {
        assert_eq!(deck_name("Act_b"), "Act.b");
        assert_eq!(deck_name("M1_c1"), "M1.c1");
        assert_eq!(json_key("Cnt.c"), "Cnt_c");
        assert_eq!(json_key("M5.d"), "Mn_d");
        assert_eq!(json_key("V3.a"), "Vn_a");
        assert_eq!(json_key("V1.c1"), "V1_c1");
        assert_eq!(json_key("TM1.a"), "TM1_a");
    }

    #[test]
    fn truncated_json() {
        let text = "{\n  \"drc_rules\": {\n    \"Act_b\": 0.21,\n";
        let error = Rules::parse(text, "cut.json").unwrap_err();
        assert!(error.message.starts_with("cut.json:4:"), "{}", error);
    }

    #[test]
    fn missing_rule() {
        let rules = Rules::parse(r#"{"drc_rules": {"Act_a": 0.15}}"#, "t.json").unwrap();
        let error = rules.nm("Act.b").unwrap_err();
        assert_eq!(error.message, "rule Act.b (Act_b) not found in t.json");
    }

    #[test]
    fn bad_values() {
        let text = r#"{"drc_rules": {"LBE_h": "No value", "Act_a": 0.1504}}"#;
        let rules = Rules::parse(text, "t.json").unwrap();
        assert!(rules.nm("LBE.h").unwrap_err().message.contains("not a number"));
        assert!(rules.nm("Act.a").unwrap_err().message.contains("not a whole nm"));
        assert!(Rules::parse(r#"{"rules": {}}"#, "t.json").is_err());
    }

    #[test]
    fn missing_file() {
        let error = Rules::load(Path::new("/nonexistent/rules.json")).unwrap_err();
        assert!(error.message.contains("/nonexistent/rules.json"), "{}", error);
    }
}
