// ============================================================================
// geom.rs  --  rectangles, layers and the cell layout in nanometres
// ============================================================================

use std::collections::BTreeMap;

/// Drawing layers used by the generator. GDS numbers come from the template.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Via1,
    Metal2,
    PSd,
    NWell,
    PrBoundary,
}

impl Layer {
    pub const ALL: [Layer; 9] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::Metal1,
        Layer::Via1,
        Layer::Metal2,
        Layer::PSd,
        Layer::NWell,
        Layer::PrBoundary,
    ];

    /// The kit's layer name, as in the layer map and the rule deck.
    pub fn kit_name(self) -> &'static str {
        match self {
            Layer::Activ => "Activ",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
            Layer::Metal1 => "Metal1",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::PSd => "pSD",
            Layer::NWell => "NWell",
            Layer::PrBoundary => "prBoundary",
        }
    }
}

/// Axis-aligned rectangle, corners in integer nanometres, x0 < x1 and y0 < y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    pub fn centred(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    pub fn intersects(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// Touching or overlapping (shared edge counts).
    pub fn touches(&self, o: &Rect) -> bool {
        self.x0 <= o.x1 && o.x0 <= self.x1 && self.y0 <= o.y1 && o.y0 <= self.y1
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && o.x1 <= self.x1 && o.y1 <= self.y1
    }
    /// Euclidean distance between two rectangles, 0 when they touch.
    pub fn distance(&self, o: &Rect) -> f64 {
        let dx = (o.x0 - self.x1).max(self.x0 - o.x1).max(0) as f64;
        let dy = (o.y0 - self.y1).max(self.y0 - o.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }
    /// Mirror about the vertical line x = axis.
    pub fn mirror_x(&self, axis: i64) -> Rect {
        Rect::new(2 * axis - self.x1, self.y0, 2 * axis - self.x0, self.y1)
    }
}

/// One drawn rectangle. `net` is the electrical net it belongs to, where known.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

impl Direction {
    pub fn lef_name(self) -> &'static str {
        match self {
            Direction::Input => "INPUT",
            Direction::Output => "OUTPUT",
            Direction::Inout => "INOUT",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

/// A cell pin: its Metal1 port rectangles and a label point.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub pin_use: PinUse,
    pub rects: Vec<Rect>,
    /// Metal2 of the pin's own net, part of the pin for the block router
    pub m2_rects: Vec<Rect>,
    pub label_at: (i64, i64),
}

/// A finished cell: boundary, every shape, and its pins in CDL port order.
#[derive(Debug, Clone)]
pub struct CellLayout {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
}

impl CellLayout {
    pub fn by_layer(&self) -> BTreeMap<Layer, Vec<&Shape>> {
        let mut map: BTreeMap<Layer, Vec<&Shape>> = BTreeMap::new();
        for s in &self.shapes {
            map.entry(s.layer).or_default().push(s);
        }
        map
    }
}

/// GDS layer and datatype pairs for every drawing layer, plus pin and label purposes.
#[derive(Debug, Clone)]
pub struct LayerMap {
    pub drawing: BTreeMap<Layer, (i16, i16)>,
    pub metal1_pin: (i16, i16),
    pub metal1_label: (i16, i16),
}
