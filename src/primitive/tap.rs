// ----------------------------------------------------------------------------
// tap.rs : substrate and well contact strip
// ----------------------------------------------------------------------------

use super::spread;
use crate::desc::Diffusion;
use crate::geom::Rect;
use crate::layout::Layout;
use crate::tech::{Layer, Rules};

// A strip of p+ substrate or n+ well contact, covered by Metal1
pub struct Tap<'a> {
    pub diffusion: Diffusion,
    pub net: &'a str,
    pub active: Rect,
}

impl Tap<'_> {
    pub fn devices(&self) -> Vec<String> {
        Vec::new()
    }

    pub fn draw(&self, layout: &mut Layout, r: &Rules) {
        let (net, active) = (self.net, self.active);
        layout.add(Layer::Activ, active, Some(net));
        layout.add(Layer::Metal1, active, Some(net));
        if self.diffusion == Diffusion::P {
            layout.add(Layer::PSd, active.grow(r.psd_over_ptap), Some(net));
        }
        let pitch = r.cont_size + r.cont_space;
        for x in spread(active.x0 + r.activ_over_cont, active.x1 - r.activ_over_cont, r.cont_size, pitch, r.grid) {
            let y = active.y0 + r.activ_over_cont;
            layout.add(Layer::Cont, Rect::new(x, y, x + r.cont_size, y + r.cont_size), Some(net));
        }
    }
}
