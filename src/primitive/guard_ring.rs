// ----------------------------------------------------------------------------
// guard_ring.rs : closed ring of substrate or well contact
// ----------------------------------------------------------------------------

use super::spread;
use crate::desc::Diffusion;
use crate::geom::Rect;
use crate::layout::Layout;
use crate::tech::{Layer, Rules};

// A closed ring of substrate or well contact between two boxes. With `half`,
// only the part left of x = 0 is drawn, for a cell that is mirrored about it.
pub struct GuardRing<'a> {
    pub diffusion: Diffusion,
    pub net: &'a str,
    pub inner: Rect,
    pub outer: Rect,
    pub half: bool,
}

impl GuardRing<'_> {
    pub fn devices(&self) -> Vec<String> {
        Vec::new()
    }

    pub fn draw(&self, layout: &mut Layout, r: &Rules) {
        draw_ring(layout, r, self.diffusion, self.net, (self.inner, self.outer), self.half);
    }
}

// Ring contacts sit at twice the minimum pitch to keep the view small; the tie needs no more
fn draw_ring(layout: &mut Layout, r: &Rules, diffusion: Diffusion, net: &str, (inner, outer): (Rect, Rect), half: bool) {
    let right = if half { 0 } else { outer.x1 };
    let mut sides = vec![
        Rect::new(outer.x0, outer.y0, right, inner.y0),
        Rect::new(outer.x0, inner.y1, right, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
    ];
    if !half {
        sides.push(Rect::new(inner.x1, inner.y0, outer.x1, inner.y1));
    }
    for side in &sides {
        layout.add(Layer::Activ, *side, Some(net));
        layout.add(Layer::Metal1, *side, Some(net));
        if diffusion == Diffusion::P {
            layout.add(Layer::PSd, side.grow(r.psd_over_ptap), Some(net));
        }
    }
    let pitch = 2 * (r.cont_size + r.cont_space);
    // contacts of a half ring stop half a contact space short of the axis
    let end = if half { -(r.cont_space / 2) } else { outer.x1 - r.activ_over_cont };
    for side in &sides[..2] {
        let start = side.x0 + r.activ_over_cont;
        let xs = if half { spread_from_axis(start, end, r.cont_size, pitch) } else { spread(start, end, r.cont_size, pitch, r.grid) };
        for x in xs {
            let y = side.y0 + r.activ_over_cont;
            layout.add(Layer::Cont, Rect::new(x, y, x + r.cont_size, y + r.cont_size), Some(net));
        }
    }
    for side in &sides[2..] {
        let start = side.y0 + r.cont_space - r.activ_over_cont;
        let end = side.y1 - r.cont_space + r.activ_over_cont;
        for y in spread(start, end, r.cont_size, pitch, r.grid) {
            let x = side.x0 + r.activ_over_cont;
            layout.add(Layer::Cont, Rect::new(x, y, x + r.cont_size, y + r.cont_size), Some(net));
        }
    }
}

// Contacts packed from the axis outward, so that the mirror keeps their spacing across it
fn spread_from_axis(start: i64, end: i64, size: i64, pitch: i64) -> Vec<i64> {
    let mut xs = Vec::new();
    let mut x = end - size;
    while x >= start {
        xs.push(x);
        x -= pitch;
    }
    xs.reverse();
    xs
}
