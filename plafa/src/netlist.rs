// ============================================================================
// netlist.rs  --  CDL reader for single-finger MOSFET subcircuits
// ============================================================================

use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{Error, Result};
use crate::geom::Direction;

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Polarity {
    N,
    P,
}

/// One MOSFET. `line` is the CDL line that starts its card.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    pub polarity: Polarity,
    pub w_nm: i64,
    pub l_nm: i64,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub directions: BTreeMap<String, Direction>,
    pub devices: Vec<Device>,
}

const MODELS: [(&str, Polarity); 2] =
    [("sg13_lv_nmos", Polarity::N), ("sg13_lv_pmos", Polarity::P)];

pub fn read_cdl(path: &Path) -> Result<Vec<Subckt>> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|error| Error::new(format!("{}: cannot read netlist: {}", file, error)))?;
    parse_cdl(&text, &file)
}

pub fn parse_cdl(text: &str, file: &str) -> Result<Vec<Subckt>> {
    let mut subckts = Vec::new();
    let mut open: Option<(Subckt, usize)> = None;

    for (line, card) in cards(text, file)? {
        let fail = |message: String| Error::at(file, line, message);
        let words: Vec<&str> = card.split_whitespace().collect();
        let keyword = words[0].to_ascii_uppercase();

        // Subcircuit start and end
        if keyword == ".SUBCKT" {
            if let Some((current, _)) = &open {
                return Err(fail(format!(".SUBCKT inside subckt {}", current.name)));
            }
            if words.len() < 2 {
                return Err(fail(".SUBCKT without a name".to_string()));
            }
            if subckts.iter().any(|done: &Subckt| done.name == words[1]) {
                return Err(fail(format!("subckt {} is defined twice", words[1])));
            }
            let mut ports: Vec<String> = Vec::new();
            for port in &words[2..] {
                if port.contains('=') {
                    return Err(fail(format!("subckt parameter {} is not supported", port)));
                }
                if ports.iter().any(|known| known == port) {
                    return Err(fail(format!("port {} is listed twice", port)));
                }
                ports.push(port.to_string());
            }
            let subckt = Subckt {
                name: words[1].to_string(),
                ports,
                directions: BTreeMap::new(),
                devices: Vec::new(),
            };
            open = Some((subckt, line));
            continue;
        }
        if keyword == ".ENDS" {
            let Some((subckt, start)) = open.take() else {
                return Err(fail(".ENDS outside a subckt".to_string()));
            };
            if words.len() > 1 && words[1] != subckt.name {
                return Err(fail(format!(".ENDS {} closes subckt {}", words[1], subckt.name)));
            }
            if let Some(port) =
                subckt.ports.iter().find(|port| !subckt.directions.contains_key(*port))
            {
                return Err(Error::at(
                    file,
                    start,
                    format!("port {} of {} has no *.PININFO direction", port, subckt.name),
                ));
            }
            subckts.push(subckt);
            continue;
        }

        let Some((subckt, _)) = open.as_mut() else {
            return Err(fail(format!("{} outside a subckt", words[0])));
        };

        // Pin directions
        if keyword == "*.PININFO" {
            for entry in &words[1..] {
                let Some((pin, code)) = entry.rsplit_once(':') else {
                    return Err(fail(format!("pin entry {} is not NAME:DIRECTION", entry)));
                };
                let direction = match code.to_ascii_uppercase().as_str() {
                    "I" => Direction::Input,
                    "O" => Direction::Output,
                    "B" => Direction::Inout,
                    _ => return Err(fail(format!("pin {} has unknown direction {}", pin, code))),
                };
                if !subckt.ports.iter().any(|port| port == pin) {
                    return Err(fail(format!(
                        "*.PININFO names {}, not a port of {}",
                        pin, subckt.name
                    )));
                }
                subckt.directions.insert(pin.to_string(), direction);
            }
            continue;
        }

        // Transistors
        if !keyword.starts_with('M') {
            let what = if keyword.starts_with('.') { "control card" } else { "element" };
            return Err(fail(format!("{} {} is not supported", what, words[0])));
        }
        if subckt.devices.iter().any(|device| device.name == words[0]) {
            return Err(fail(format!("device {} is defined twice", words[0])));
        }
        let device = parse_device(&words, line).map_err(fail)?;
        subckt.devices.push(device);
    }

    if let Some((subckt, start)) = open {
        return Err(Error::at(file, start, format!("subckt {} has no .ENDS", subckt.name)));
    }
    Ok(subckts)
}

/// Join continuation lines and drop comments, keeping each card's first line number.
fn cards(text: &str, file: &str) -> Result<Vec<(usize, String)>> {
    let mut cards: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some((_, card)) = cards.last_mut() else {
                return Err(Error::at(file, line, "continuation line with nothing to continue"));
            };
            card.push(' ');
            card.push_str(rest);
            continue;
        }
        let is_pininfo =
            trimmed.get(..9).is_some_and(|head| head.eq_ignore_ascii_case("*.PININFO"));
        if trimmed.starts_with('*') && !is_pininfo {
            continue;
        }
        cards.push((line, trimmed.to_string()));
    }
    Ok(cards)
}

fn parse_device(words: &[&str], line: usize) -> std::result::Result<Device, String> {
    if words.len() < 6 || words[1..6].iter().any(|word| word.contains('=')) {
        return Err(format!(
            "device {} must read NAME DRAIN GATE SOURCE BULK MODEL w=.. l=..",
            words[0]
        ));
    }
    let model = words[5];
    let Some((_, polarity)) = MODELS.iter().find(|(known, _)| known.eq_ignore_ascii_case(model))
    else {
        return Err(format!("device {} has unsupported model {}", words[0], model));
    };

    // Parameters
    let mut width = None;
    let mut length = None;
    for parameter in &words[6..] {
        let Some((key, text)) = parameter.split_once('=') else {
            return Err(format!("device {}: {} is not KEY=VALUE", words[0], parameter));
        };
        match key.to_ascii_lowercase().as_str() {
            "w" => width = Some(nanometres(text)?),
            "l" => length = Some(nanometres(text)?),
            "m" | "ng" => {
                if number(text)? != 1.0 {
                    return Err(format!(
                        "device {} has {}={}; only single-finger devices are supported",
                        words[0], key, text
                    ));
                }
            }
            _ => return Err(format!("device {} has unknown parameter {}", words[0], key)),
        }
    }
    let (Some(w_nm), Some(l_nm)) = (width, length) else {
        return Err(format!("device {} needs both w= and l=", words[0]));
    };

    Ok(Device {
        name: words[0].to_string(),
        drain: words[1].to_string(),
        gate: words[2].to_string(),
        source: words[3].to_string(),
        bulk: words[4].to_string(),
        model: model.to_string(),
        polarity: *polarity,
        w_nm,
        l_nm,
        line,
    })
}

/// SPICE number with an optional f, p, n, u or m scale suffix.
fn number(text: &str) -> std::result::Result<f64, String> {
    let (digits, scale) = match text.chars().last().map(|c| c.to_ascii_lowercase()) {
        Some('f') => (&text[..text.len() - 1], 1e-15),
        Some('p') => (&text[..text.len() - 1], 1e-12),
        Some('n') => (&text[..text.len() - 1], 1e-9),
        Some('u') => (&text[..text.len() - 1], 1e-6),
        Some('m') => (&text[..text.len() - 1], 1e-3),
        _ => (text, 1.0),
    };
    match digits.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value * scale),
        _ => Err(format!("{} is not a number", text)),
    }
}

/// Positive size in whole nanometres.
fn nanometres(text: &str) -> std::result::Result<i64, String> {
    let scaled = number(text)? * 1e9;
    let whole = scaled.round();
    if (scaled - whole).abs() > 1e-6 || !(1.0..=1e12).contains(&whole) {
        return Err(format!("size {} is not a positive whole number of nanometres", text));
    }
    Ok(whole as i64)
}

#[cfg(test)]
mod tests {
    use super::*;

    const A21O: &str = "\
.SUBCKT sg13g2_a21o_1 X A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I X:O VDD:B VSS:B
MN0 net1 A1 net2 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 net2 A2 VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 net1 B1 VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 X net1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 net1 B1 net3 VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP0 net3 A1 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP1 net3 A2 VDD VDD sg13_lv_pmos m=1 w=1.000u l=130.00n ng=1
MP3 X net1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
";

    #[test]
    fn kit_cell() {
        let subckts = parse_cdl(A21O, "a21o.cdl").unwrap();
        let cell = &subckts[0];
        assert_eq!(cell.name, "sg13g2_a21o_1");
        assert_eq!(cell.ports, ["X", "A1", "A2", "B1", "VDD", "VSS"]);
        assert_eq!(cell.directions["X"], Direction::Output);
        assert_eq!(cell.devices.len(), 8);
        assert_eq!((cell.devices[0].name.as_str(), cell.devices[0].w_nm), ("MN0", 640));
        assert_eq!(cell.devices[0].line, 3);
        assert_eq!(cell.devices[7].w_nm, 1120);
        assert_eq!(cell.devices[7].polarity, Polarity::P);
    }

    #[test]
    fn garbled_line() {
        let text = A21O.replace("MN2 net1 B1 VSS VSS", "MN2 net1 B1");
        let error = parse_cdl(&text, "a21o.cdl").unwrap_err();
        assert!(error.message.starts_with("a21o.cdl:5:"), "{}", error);
    }

    #[test]
    fn missing_ends() {
        let text = A21O.replace(".ENDS", "");
        let error = parse_cdl(&text, "a21o.cdl").unwrap_err();
        assert_eq!(error.message, "a21o.cdl:1: subckt sg13g2_a21o_1 has no .ENDS");
    }

    #[test]
    fn unknown_model() {
        let text =
            A21O.replace("MN1 net2 A2 VSS VSS sg13_lv_nmos", "MN1 net2 A2 VSS VSS sg13_hv_nmos");
        let error = parse_cdl(&text, "a21o.cdl").unwrap_err();
        assert!(error.message.starts_with("a21o.cdl:4:"), "{}", error);
        assert!(error.message.contains("sg13_hv_nmos"), "{}", error);
    }

    #[test]
    fn continuation() {
        let text = ".subckt inv A Y VDD VSS\n*.PININFO A:I Y:O\n*.pininfo VDD:B VSS:B\n\
                    MN0 Y A VSS VSS sg13_lv_nmos\n* comment between\n+ w=6.4e-07\n+ l=130n\n\
                    MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends inv\n";
        let cell = &parse_cdl(text, "inv.cdl").unwrap()[0];
        assert_eq!((cell.devices[0].w_nm, cell.devices[0].l_nm), (640, 130));
        assert_eq!(cell.devices[1].line, 8);
    }

    #[test]
    fn refused() {
        let fingers = A21O.replace("w=740.00n l=130.00n ng=1", "w=740.00n l=130.00n ng=2");
        assert!(parse_cdl(&fingers, "f.cdl").unwrap_err().message.starts_with("f.cdl:6:"));
        let diode = A21O.replace(".ENDS", "DD1 VSS A dantenna\n.ENDS");
        assert!(parse_cdl(&diode, "d.cdl").unwrap_err().message.starts_with("d.cdl:11:"));
        let twice = A21O.replace("MN1 ", "MN0 ");
        assert!(parse_cdl(&twice, "t.cdl").unwrap_err().message.contains("twice"));
        let undirected = A21O.replace(" VSS:B", "");
        assert!(parse_cdl(&undirected, "u.cdl").unwrap_err().message.starts_with("u.cdl:1:"));
        let fraction = A21O.replace("w=640.00n", "w=640.5n");
        assert!(parse_cdl(&fraction, "s.cdl").unwrap_err().message.contains("whole"));
    }
}
