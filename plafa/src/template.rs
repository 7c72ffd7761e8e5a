// ============================================================================
// template.rs  --  the row template measured from the kit's cells
// ============================================================================

use crate::error::{Error, Result};
use crate::geom::{Layer, LayerMap};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Site {
    pub name: String,
    pub width: i64,
    pub height: i64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Rails {
    pub vss: [i64; 2],
    pub vdd: [i64; 2],
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Tie {
    pub vss_activ: [i64; 2],
    pub vdd_activ: [i64; 2],
    pub activ_x: [i64; 2],
    pub contact: i64,
    pub contact_pitch: i64,
    pub contact_x0: i64,
    pub vss_contact: [i64; 2],
    pub vdd_contact: [i64; 2],
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Well {
    pub y: [i64; 2],
    pub x_overhang: i64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Implant {
    pub pmos_y: [i64; 2],
    pub tie_y: [i64; 2],
    pub x_overhang: i64,
}

/// Widest channel of each strip in the measured kit cells.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    pub nmos_width: i64,
    pub pmos_width: i64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Boundary {
    pub layer: String,
    pub y: [i64; 2],
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Tracks {
    pub metal1_direction: String,
    pub metal1_pitch: i64,
    pub metal1_offset: i64,
    pub metal1_width: i64,
    pub metal2_direction: String,
    pub metal2_pitch: i64,
    pub metal2_offset: i64,
    pub metal2_width: i64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Template {
    pub site: Site,
    pub rails: Rails,
    pub tie: Tie,
    pub nwell: Well,
    pub psd: Implant,
    pub devices: Devices,
    pub boundary: Boundary,
    pub tracks: Tracks,
    pub layers: BTreeMap<String, [i16; 2]>,
}

impl Template {
    pub fn load(path: &Path) -> Result<Template> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error::new(format!("{}: cannot read the template: {}", file, e)))?;
        Template::parse(&text, &file)
    }

    pub fn parse(text: &str, file: &str) -> Result<Template> {
        let template: Template = toml::from_str(text).map_err(|e| {
            let line = e
                .span()
                .map(|s| text[..s.start.min(text.len())].matches('\n').count() + 1)
                .unwrap_or(0);
            Error::at(file, line, format!("template: {}", e.message()))
        })?;
        template.validate(file)?;
        Ok(template)
    }

    fn validate(&self, file: &str) -> Result<()> {
        if self.tracks.metal1_direction != "HORIZONTAL" || self.tracks.metal2_direction != "VERTICAL" {
            return Err(Error::new(format!(
                "{}: the generator needs horizontal Metal1 and vertical Metal2 tracks",
                file
            )));
        }
        if self.site.width <= 0 || self.site.height <= 0 {
            return Err(Error::new(format!("{}: site size must be positive", file)));
        }
        if self.devices.nmos_width <= 0 || self.devices.pmos_width <= 0 {
            return Err(Error::new(format!("{}: device widths must be positive", file)));
        }
        self.layer_map(file).map(|_| ())
    }

    fn layer(&self, name: &str, file: &str) -> Result<(i16, i16)> {
        self.layers
            .get(name)
            .map(|v| (v[0], v[1]))
            .ok_or_else(|| Error::new(format!("{}: layer {} missing from [layers]", file, name)))
    }

    pub fn layer_map(&self, file: &str) -> Result<LayerMap> {
        let mut drawing = BTreeMap::new();
        for layer in Layer::ALL {
            drawing.insert(layer, self.layer(layer.kit_name(), file)?);
        }
        Ok(LayerMap {
            drawing,
            metal1_pin: self.layer("Metal1_pin", file)?,
            metal1_label: self.layer("Metal1_label", file)?,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn committed() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../tech/sg13g2_template.toml"))
            .expect("committed template")
    }

    #[test]
    fn committed_template_reads() {
        let t = Template::parse(&committed(), "sg13g2_template.toml").unwrap();
        assert_eq!(t.site.width, 480);
        assert_eq!(t.tracks.metal2_pitch, 480);
    }

    #[test]
    fn garbled_template_names_line() {
        let text = committed().replacen("[rails]", "[rails\n", 1);
        let e = Template::parse(&text, "t.toml").unwrap_err();
        assert!(e.message.starts_with("t.toml:"), "{}", e);
    }

    #[test]
    fn missing_layer_fails() {
        let text: String = committed()
            .lines()
            .filter(|l| !l.starts_with("Via1 "))
            .map(|l| format!("{}\n", l))
            .collect();
        let e = Template::parse(&text, "t.toml").unwrap_err();
        assert!(e.message.contains("Via1"), "{}", e);
    }
}
