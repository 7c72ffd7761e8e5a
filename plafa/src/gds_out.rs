// ============================================================================
// gds_out.rs  --  GDSII stream output for one cell
// ============================================================================

use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits,
};

use crate::error::{Error, Result};
use crate::geom::{CellLayout, LayerMap, Rect};

/// Fixed stamp for library and structure dates, so equal cells give equal bytes.
/// gds21 does not re-export chrono, so the stamp is built through its serde form.
const STAMP: &str = r#"{"modified": "2000-01-01T00:00:00", "accessed": "2000-01-01T00:00:00"}"#;

pub fn gds_library(cell: &CellLayout, map: &LayerMap) -> Result<GdsLibrary> {
    let dates: GdsDateTimes = serde_json::from_str(STAMP)
        .map_err(|error| Error::new(format!("GDS date stamp: {}", error)))?;
    let mut elements = Vec::new();

    // Drawn shapes
    let mut shapes: Vec<_> = cell.shapes.iter().collect();
    shapes.sort();
    for shape in shapes {
        let Some(&(layer, datatype)) = map.drawing.get(&shape.layer) else {
            return Err(Error::new(format!(
                "cell {}: layer {} has no GDS number in the layer map",
                cell.name,
                shape.layer.kit_name()
            )));
        };
        elements.push(boundary(&cell.name, layer, datatype, &shape.rect)?);
    }

    // Pin shapes, then labels
    for pin in &cell.pins {
        let mut rects = pin.rects.clone();
        rects.sort();
        for rect in &rects {
            elements.push(boundary(&cell.name, map.metal1_pin.0, map.metal1_pin.1, rect)?);
        }
    }
    for pin in &cell.pins {
        let (x, y) = pin.label_at;
        elements.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: map.metal1_label.0,
            texttype: map.metal1_label.1,
            xy: GdsPoint::new(coordinate(&cell.name, x)?, coordinate(&cell.name, y)?),
            ..Default::default()
        }));
    }

    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = dates.clone();
    structure.elems = elements;

    let mut library = GdsLibrary::new("plafa");
    library.dates = dates;
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    Ok(library)
}

pub fn write_gds(cell: &CellLayout, map: &LayerMap, path: &Path) -> Result<()> {
    let library = gds_library(cell, map)?;
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|error| {
        Error::new(format!("{}: cannot encode GDS: {:?}", path.display(), error))
    })?;
    std::fs::write(path, bytes)
        .map_err(|error| Error::new(format!("{}: cannot write GDS: {}", path.display(), error)))
}

fn boundary(cell: &str, layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement> {
    let (x0, y0) = (coordinate(cell, rect.x0)?, coordinate(cell, rect.y0)?);
    let (x1, y1) = (coordinate(cell, rect.x1)?, coordinate(cell, rect.y1)?);
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    }))
}

fn coordinate(cell: &str, value: i64) -> Result<i32> {
    i32::try_from(value)
        .map_err(|_| Error::new(format!("cell {}: coordinate {} nm does not fit GDS", cell, value)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::{Direction, Layer, Pin, PinUse, Shape};
    use std::collections::BTreeMap;

    fn small() -> (CellLayout, LayerMap) {
        let shape = |layer, rect| Shape { layer, rect, net: None };
        let cell = CellLayout {
            name: "tiny".to_string(),
            width: 480,
            height: 3780,
            shapes: vec![
                shape(Layer::Metal1, Rect::new(100, 500, 260, 1500)),
                shape(Layer::PrBoundary, Rect::new(0, 0, 480, 3780)),
            ],
            pins: vec![Pin {
                name: "A".to_string(),
                direction: Direction::Input,
                pin_use: PinUse::Signal,
                rects: vec![Rect::new(100, 500, 260, 1500)],
                m2_rects: vec![],
                label_at: (180, 1000),
            }],
        };
        let drawing = BTreeMap::from([(Layer::Metal1, (8, 0)), (Layer::PrBoundary, (189, 4))]);
        let map = LayerMap { drawing, metal1_pin: (8, 2), metal1_label: (8, 25) };
        (cell, map)
    }

    #[test]
    fn round_trip() {
        let (cell, map) = small();
        let folder = std::env::temp_dir();
        let paths =
            ["a", "b"].map(|tag| folder.join(format!("plafa_{}_{}.gds", std::process::id(), tag)));
        for path in &paths {
            write_gds(&cell, &map, path).unwrap();
        }
        let first = std::fs::read(&paths[0]).unwrap();
        let second = std::fs::read(&paths[1]).unwrap();
        paths.iter().for_each(|path| std::fs::remove_file(path).unwrap());
        assert_eq!(first, second);

        let library = GdsLibrary::from_bytes(first).unwrap();
        assert_eq!(library.name, "plafa");
        assert_eq!(library.structs.len(), 1);
        let mut layers = Vec::new();
        let mut texts = Vec::new();
        for element in &library.structs[0].elems {
            match element {
                GdsElement::GdsBoundary(b) => layers.push((b.layer, b.datatype)),
                GdsElement::GdsTextElem(t) => texts.push((t.string.clone(), t.layer, t.texttype)),
                other => panic!("unexpected element {:?}", other),
            }
        }
        assert_eq!(layers, [(8, 0), (189, 4), (8, 2)]);
        assert_eq!(texts, [("A".to_string(), 8, 25)]);
    }

    #[test]
    fn unmapped_layer() {
        let (mut cell, map) = small();
        cell.shapes.push(Shape { layer: Layer::Via1, rect: Rect::new(0, 0, 190, 190), net: None });
        assert!(gds_library(&cell, &map).unwrap_err().message.contains("Via1"));
    }
}
