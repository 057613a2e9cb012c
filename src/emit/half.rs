// ----------------------------------------------------------------------------
// half.rs : the left half of a mirrored cell as one referenced cell
// ----------------------------------------------------------------------------

use std::collections::BTreeSet;

use gds21::{GdsElement, GdsPoint, GdsStrans, GdsStructRef};

use crate::geom::Rect;
use crate::layout::{Layout, Shape};
use crate::tech::Layer;

pub(super) struct Halves<'a> {
    pub(super) axis: i64,
    // drawn once in the half cell, left of the axis
    pub(super) half: Vec<(Layer, Rect)>,
    // kept in the top cell
    pub(super) flat: Vec<&'a Shape>,
}

// A shape goes into the half cell when its mirror image about the axis is
// drawn too, and a shape across the axis that is its own mirror image is cut
// at the axis. Some shapes stay in the top cell with their mirror images:
// gate poly over a channel, for its device property, and shapes that carry a pin or a label,
// because the extraction splits a net at a label only where label and shape
// lie in one cell. Cuts across the axis cannot be cut and stay too, as does
// every shape without its mirror image, such as those of the crossing channel.
pub(super) fn split(layout: &Layout) -> Option<Halves<'_>> {
    let axis = layout.axis?;
    let mirror = |r: &Rect| Rect::new(2 * axis - r.x1, r.y0, 2 * axis - r.x0, r.y1);
    let drawn: BTreeSet<(Layer, Rect)> = layout.shapes.iter().map(|s| (s.layer, s.rect)).collect();
    let cut = |layer: Layer| matches!(layer, Layer::Cont | Layer::Via1 | Layer::Via2);
    let pinned = |layer: Layer, rect: &Rect| {
        let pin = layout.pins.iter().any(|p| p.layer == layer && p.rect.overlaps(rect));
        let label = layout.labels.iter().any(|l| l.layer == layer && rect.contains(&Rect::new(l.x, l.y, l.x, l.y)));
        let gate = layer == Layer::GatPoly && layout.gates.iter().any(|g| rect.overlaps(&g.rect));
        gate || pin || label
    };
    let mut halves = Halves { axis, half: Vec::new(), flat: Vec::new() };
    for shape in &layout.shapes {
        let (layer, rect) = (shape.layer, shape.rect);
        let image = mirror(&rect);
        let paired = drawn.contains(&(layer, image)) && !pinned(layer, &rect) && !pinned(layer, &image);
        if rect.x1 <= axis && paired {
            halves.half.push((layer, rect));
        } else if rect.x0 >= axis && paired {
            continue;
        } else if rect.x0 < axis && axis < rect.x1 && image == rect && !cut(layer) && !pinned(layer, &rect) {
            halves.half.push((layer, Rect::new(rect.x0, rect.y0, axis, rect.y1)));
        } else {
            halves.flat.push(shape);
        }
    }
    (!halves.half.is_empty()).then_some(halves)
}

pub fn name(cell: &str) -> String {
    format!("_thicket_half_{cell}")
}

// The half as drawn, and mirrored about the axis: a reflection about x and a
// half turn take (x, y) to (-x, y), and the origin moves to twice the axis
pub(super) fn references(cell: &str, axis: i64) -> Result<[GdsElement; 2], String> {
    let name = name(cell);
    let drawn = GdsStructRef { name: name.clone(), xy: GdsPoint::new(0, 0), ..Default::default() };
    let strans = GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() };
    let mirrored = GdsStructRef { name, xy: super::point(2 * axis, 0)?, strans: Some(strans), ..Default::default() };
    Ok([GdsElement::GdsStructRef(drawn), GdsElement::GdsStructRef(mirrored)])
}
