// ----------------------------------------------------------------------------
// layout.rs : drawn shapes, devices and pins of one cell
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::desc::{Diffusion, Direction, GuardKind, MosType};
use crate::geom::{Rect, bounding_box};
use crate::tech::Layer;

// ============================================================================
// Layout data
// ============================================================================

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Debug)]
pub struct Gate {
    pub device: String,
    pub dummy: bool,
    pub mos: MosType,
    pub rect: Rect,
    pub net: String,
}

#[derive(Clone, Debug)]
pub struct PinShape {
    pub name: String,
    pub direction: Direction,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub struct Ring {
    pub diffusion: Diffusion,
    pub kind: GuardKind,
    pub net: String,
    pub outer: Rect,
    pub inner: Rect,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub mos: MosType,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
    pub dummy: bool,
}

// A net name placed on a metal shape of that net, written on the text layer
// only, so that the extraction keeps the names of inner nets
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub net: String,
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

// Where two partner nets cross the mirror axis: the box of the unit, inside
// which the layout is the turn of itself about the box centre with Metal1
// and Metal2 exchanged, and not the mirror of itself
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Crossing {
    pub nets: [String; 2],
    pub rect: Rect,
}

#[derive(Clone, Debug)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub gates: Vec<Gate>,
    pub pins: Vec<PinShape>,
    pub rings: Vec<Ring>,
    pub instances: Vec<Instance>,
    pub labels: Vec<Label>,
    // x of the vertical mirror axis, for a mirrored cell
    pub axis: Option<i64>,
    pub crossings: Vec<Crossing>,
}

impl Layout {
    pub fn new(name: &str) -> Layout {
        Layout {
            name: name.to_string(),
            shapes: Vec::new(),
            gates: Vec::new(),
            pins: Vec::new(),
            rings: Vec::new(),
            instances: Vec::new(),
            labels: Vec::new(),
            axis: None,
            crossings: Vec::new(),
        }
    }

    pub fn bbox(&self) -> Rect {
        bounding_box(self.shapes.iter().map(|s| &s.rect)).unwrap_or(Rect::new(0, 0, 0, 0))
    }

    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(|n| n.to_string()) });
    }

    // Raise the shapes and gates drawn since the given marks
    pub fn lift(&mut self, shapes: usize, gates: usize, dy: i64) {
        for shape in &mut self.shapes[shapes..] {
            shape.rect = shape.rect.shift(0, dy);
        }
        for gate in &mut self.gates[gates..] {
            gate.rect = gate.rect.shift(0, dy);
        }
    }

    // Mirror everything about x = 0
    pub fn reflect(&mut self) {
        let flip = |rect: &Rect| Rect::new(-rect.x1, rect.y0, -rect.x0, rect.y1);
        for shape in &mut self.shapes {
            shape.rect = flip(&shape.rect);
        }
        for gate in &mut self.gates {
            gate.rect = flip(&gate.rect);
        }
        for pin in &mut self.pins {
            pin.rect = flip(&pin.rect);
        }
        for ring in &mut self.rings {
            ring.outer = flip(&ring.outer);
            ring.inner = flip(&ring.inner);
        }
        for label in &mut self.labels {
            label.x = -label.x;
        }
    }

    // Merge the shapes and move the cell so that its bounding box starts at the origin
    pub fn normalise(&mut self) {
        self.shapes = merge_shapes(std::mem::take(&mut self.shapes));
        let bbox = self.bbox();
        let (dx, dy) = (-bbox.x0, -bbox.y0);
        for shape in &mut self.shapes {
            shape.rect = shape.rect.shift(dx, dy);
        }
        for gate in &mut self.gates {
            gate.rect = gate.rect.shift(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.shift(dx, dy);
        }
        for ring in &mut self.rings {
            ring.outer = ring.outer.shift(dx, dy);
            ring.inner = ring.inner.shift(dx, dy);
        }
        for label in &mut self.labels {
            label.x += dx;
            label.y += dy;
        }
        for crossing in &mut self.crossings {
            crossing.rect = crossing.rect.shift(dx, dy);
        }
        self.axis = self.axis.map(|x| x + dx);
    }
}

// ============================================================================
// Shape merging
// ============================================================================

// Join shapes of one layer and net that continue each other or lie one inside the other
fn merge_shapes(shapes: Vec<Shape>) -> Vec<Shape> {
    let mut merged: Vec<Shape> = Vec::new();
    let mut order: Vec<(Layer, Option<String>)> = Vec::new();
    let mut buckets: BTreeMap<(Layer, Option<String>), Vec<Rect>> = BTreeMap::new();
    for shape in shapes {
        let key = (shape.layer, shape.net.clone());
        if !buckets.contains_key(&key) {
            order.push(key.clone());
        }
        buckets.entry(key).or_default().push(shape.rect);
    }
    for key in order {
        let mut rects = buckets.remove(&key).unwrap();
        // cuts stay as drawn
        if !matches!(key.0, Layer::Cont | Layer::Via1 | Layer::Via2) {
            join_rects(&mut rects);
        }
        let mut seen = BTreeSet::new();
        for rect in rects {
            if seen.insert(rect) {
                merged.push(Shape { layer: key.0, rect, net: key.1.clone() });
            }
        }
    }
    merged
}

// Join rectangles that continue each other in a row or a column, or lie one inside the other
pub fn join_rects(rects: &mut Vec<Rect>) {
    loop {
        let mut joined = false;
        'scan: for i in 0..rects.len() {
            for j in (i + 1)..rects.len() {
                let (a, b) = (rects[i], rects[j]);
                let column = a.x0 == b.x0 && a.x1 == b.x1 && a.touches(&b);
                let row = a.y0 == b.y0 && a.y1 == b.y1 && a.touches(&b);
                if a.contains(&b) || b.contains(&a) || column || row {
                    rects[i] = a.union(&b);
                    rects.remove(j);
                    joined = true;
                    break 'scan;
                }
            }
        }
        if !joined {
            break;
        }
    }
}
