// ----------------------------------------------------------------------------
// strap_row.rs : substrate and well taps at the column pitch
// ----------------------------------------------------------------------------

use super::tap::Tap;
use crate::desc::Diffusion;
use crate::geom::Rect;
use crate::layout::Layout;
use crate::tech::{Layer, Rules};

// A row of taps under the columns of an array. Each column has one n+ well
// tap centred in its n-well window, and p+ substrate taps sit centred on the
// column boundaries, each shared by the two columns beside it. The ground
// rail lies over the substrate taps and the power rail over the well taps,
// both on Metal1 along the whole row. Lengths are in nm, and the window runs
// from well.0 to well.1 within a column.
pub struct StrapRow<'a> {
    pub columns: u32,
    pub pitch: i64,
    pub well: (i64, i64),
    pub ground: &'a str,
    pub power: &'a str,
}

pub struct DrawnStrap {
    pub ground: Rect,
    pub power: Rect,
    // the n-well of each column, over the full height of the row
    pub wells: Vec<Rect>,
}

impl StrapRow<'_> {
    pub fn devices(&self) -> Vec<String> {
        Vec::new()
    }

    // The left boundary of the first column at x = 0, the ground rail from y = 0
    pub fn draw(&self, layout: &mut Layout, r: &Rules) -> DrawnStrap {
        let (x0, x1) = self.well;
        let tap = r.cont_size + 2 * r.activ_over_cont;
        let gap = if tap >= r.metal1_wide { r.metal1_wide_space.max(r.metal1_space) } else { r.metal1_space };
        let ground_band = (0, tap);
        let power_band = (tap + gap, 2 * tap + gap);

        // substrate taps on the boundaries, as wide as the well space allows on the nearer side
        let half = x0.min(self.pitch - x1) - r.nwell_ptap_space;
        for boundary in 0..=self.columns as i64 {
            let x = boundary * self.pitch;
            let active = Rect::new(x - half, ground_band.0, x + half, ground_band.1);
            Tap { diffusion: Diffusion::P, net: self.ground, active }.draw(layout, r);
        }

        // well taps, each in a well that runs over the full height of the row
        let bottom = ground_band.0 - r.psd_over_ptap;
        let top = power_band.1 + r.nwell_over_ntap;
        let mut wells = Vec::new();
        for column in 0..self.columns as i64 {
            let left = column * self.pitch;
            let well = Rect::new(left + x0, bottom, left + x1, top);
            layout.add(Layer::NWell, well, Some(self.power));
            let active = Rect::new(well.x0 + r.nwell_over_ntap, power_band.0, well.x1 - r.nwell_over_ntap, power_band.1);
            Tap { diffusion: Diffusion::N, net: self.power, active }.draw(layout, r);
            wells.push(well);
        }

        // rails
        let (start, end) = (-half, self.columns as i64 * self.pitch + half);
        let ground = Rect::new(start, ground_band.0, end, ground_band.1);
        let power = Rect::new(start, power_band.0, end, power_band.1);
        layout.add(Layer::Metal1, ground, Some(self.ground));
        layout.add(Layer::Metal1, power, Some(self.power));
        DrawnStrap { ground, power, wells }
    }
}
