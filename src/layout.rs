// ----------------------------------------------------------------------------
// layout.rs : drawn shapes, devices and pins of one cell
// ----------------------------------------------------------------------------

use std::cmp::Reverse;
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
        self.move_to_origin();
    }

    pub fn move_to_origin(&mut self) {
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
pub fn merge_shapes(shapes: Vec<Shape>) -> Vec<Shape> {
    let mut merged: Vec<Shape> = Vec::new();
    let mut order: Vec<(Layer, Option<String>)> = Vec::new();
    let mut buckets: BTreeMap<(Layer, Option<String>), Vec<Rect>> = BTreeMap::new();
    for shape in shapes {
        let key = (shape.layer, shape.net);
        match buckets.get_mut(&key) {
            Some(rects) => rects.push(shape.rect),
            None => {
                order.push(key.clone());
                buckets.insert(key, vec![shape.rect]);
            }
        }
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

// Join rectangles that continue each other in a row or a column, or lie one
// inside the other, until none of the three applies. Each result keeps the
// place of the first rectangle that went into it.
pub fn join_rects(rects: &mut Vec<Rect>) {
    let mut tagged: Vec<(Rect, usize)> = rects.iter().copied().zip(0..).collect();
    loop {
        let count = tagged.len();
        join_columns(&mut tagged);
        transpose(&mut tagged);
        join_columns(&mut tagged);
        transpose(&mut tagged);
        drop_contained(&mut tagged);
        if tagged.len() == count {
            break;
        }
    }
    tagged.sort_unstable_by_key(|&(_, first)| first);
    *rects = tagged.into_iter().map(|(rect, _)| rect).collect();
}

// Rows become columns and back
fn transpose(rects: &mut [(Rect, usize)]) {
    for (rect, _) in rects {
        *rect = Rect { x0: rect.y0, y0: rect.x0, x1: rect.y1, y1: rect.x1 };
    }
}

// Rectangles of equal x0 and x1 that touch or overlap in y become one
fn join_columns(rects: &mut Vec<(Rect, usize)>) {
    rects.sort_unstable_by_key(|&(r, first)| (r.x0, r.x1, r.y0, r.y1, first));
    let mut joined: Vec<(Rect, usize)> = Vec::with_capacity(rects.len());
    for &(rect, first) in rects.iter() {
        if let Some((last, last_first)) = joined.last_mut()
            && (last.x0, last.x1) == (rect.x0, rect.x1)
            && rect.y0 <= last.y1
        {
            last.y1 = last.y1.max(rect.y1);
            *last_first = (*last_first).min(first);
            continue;
        }
        joined.push((rect, first));
    }
    *rects = joined;
}

// Rectangles inside another are dropped, and each hands its place on to the
// rectangle that takes it in. A container covers the lower left corner of
// what it holds, so the candidates are found by a sweep on x over a segment
// tree on y, in n log n plus the number of shapes stacked over one corner.
fn drop_contained(rects: &mut Vec<(Rect, usize)>) {
    rects.sort_unstable();
    rects.dedup_by(|later, kept| {
        let same = later.0 == kept.0;
        if same {
            kept.1 = kept.1.min(later.1);
        }
        same
    });

    let mut ys: Vec<i64> = rects.iter().flat_map(|(r, _)| [r.y0, r.y1]).collect();
    ys.sort_unstable();
    ys.dedup();
    let place = |y: i64| ys.binary_search(&y).unwrap();

    // inserts, then corner queries, then removals at one x
    let mut events: Vec<(i64, u8, usize)> = Vec::with_capacity(3 * rects.len());
    for (k, (r, _)) in rects.iter().enumerate() {
        events.extend([(r.x0, 0, k), (r.x0, 1, k), (r.x1, 2, k)]);
    }
    events.sort_unstable();

    let mut tree = CoverTree::new(ys.len());
    let mut alive = vec![false; rects.len()];
    let mut holder: Vec<Option<usize>> = vec![None; rects.len()];
    let half_perimeter = |k: usize| rects[k].0.width() + rects[k].0.height();
    for (_, kind, k) in events {
        let rect = rects[k].0;
        match kind {
            0 => {
                alive[k] = true;
                tree.insert(place(rect.y0), place(rect.y1), k);
            }
            1 => {
                // the widest container, ties to the lowest index, so the choice is fixed
                holder[k] = tree
                    .over(place(rect.y0), &alive)
                    .into_iter()
                    .filter(|&other| other != k && rects[other].0.contains(&rect))
                    .max_by_key(|&other| (half_perimeter(other), Reverse(other)));
            }
            _ => alive[k] = false,
        }
    }

    // A container is larger in width plus height than anything it holds, so
    // handing places on from the smallest up reaches the outermost rectangle
    let mut order: Vec<usize> = (0..rects.len()).filter(|&k| holder[k].is_some()).collect();
    order.sort_unstable_by_key(|&k| (half_perimeter(k), k));
    for k in order {
        let target = holder[k].unwrap();
        rects[target].1 = rects[target].1.min(rects[k].1);
    }
    let kept: Vec<(Rect, usize)> = rects.iter().enumerate().filter(|&(k, _)| holder[k].is_none()).map(|(_, &item)| item).collect();
    *rects = kept;
}

// Segment tree over y places; each node lists the rectangles that span it
struct CoverTree {
    size: usize,
    nodes: Vec<Vec<usize>>,
}

impl CoverTree {
    fn new(size: usize) -> CoverTree {
        CoverTree { size, nodes: vec![Vec::new(); 4 * size.max(1)] }
    }

    fn insert(&mut self, low: usize, high: usize, id: usize) {
        self.insert_at(1, 0, self.size - 1, low, high, id);
    }

    fn insert_at(&mut self, node: usize, start: usize, end: usize, low: usize, high: usize, id: usize) {
        if high < start || end < low {
            return;
        }
        if low <= start && end <= high {
            self.nodes[node].push(id);
            return;
        }
        let middle = (start + end) / 2;
        self.insert_at(2 * node, start, middle, low, high, id);
        self.insert_at(2 * node + 1, middle + 1, end, low, high, id);
    }

    // Live rectangles over one place; those gone from the sweep are cleared on the way
    fn over(&mut self, at: usize, alive: &[bool]) -> Vec<usize> {
        let mut found = Vec::new();
        let (mut node, mut start, mut end) = (1, 0, self.size - 1);
        loop {
            self.nodes[node].retain(|&id| alive[id]);
            found.extend_from_slice(&self.nodes[node]);
            if start == end {
                return found;
            }
            let middle = (start + end) / 2;
            if at <= middle {
                (node, end) = (2 * node, middle);
            } else {
                (node, start) = (2 * node + 1, middle + 1);
            }
        }
    }
}
