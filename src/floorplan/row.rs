// ----------------------------------------------------------------------------
// row.rs : one row of islands, its tracks and its clearances
// ----------------------------------------------------------------------------

use super::route::channel_nets;
use crate::desc::MosType;
use crate::geom::Rect;
use crate::layout::Layout;
use crate::primitive::mos::{Mos, Terminal, contact_rows};
use crate::primitive::{Island, Net, Pitch, snap_up};
use crate::tech::{Layer, Rules};

// Extent of each layer above or below the active, as an offset from its bottom edge
#[derive(Clone, Copy, Debug)]
pub struct Reach {
    pub poly: i64,
    pub metal1: i64,
    pub metal2: i64,
}

// A row as routing sees it. Source and drain tracks run on Metal2 over the
// active and then below it; gate tracks run over the gate pads and then above.
pub struct RowGeometry {
    pub bottom: Vec<Terminal>,
    pub top: Vec<Terminal>,
    pub bottom_tracks: Vec<(Net, i64)>,
    pub top_tracks: Vec<(Net, i64)>,
    // supply net whose straps run down to the ring instead of to a track
    pub tied: Option<Net>,
    // net of the ring around the row's section
    pub ring: Option<Net>,
    // gate net of the end dummy that is tied to the ring side
    pub end_gate: Option<Net>,
    pub active_y: i64,
    pub low: Reach,
    pub high: Reach,
}

impl RowGeometry {
    pub fn shift(&mut self, dy: i64) {
        for tap in self.bottom.iter_mut().chain(self.top.iter_mut()) {
            tap.strap = tap.strap.shift(0, dy);
        }
        for (_, y) in self.bottom_tracks.iter_mut().chain(self.top_tracks.iter_mut()) {
            *y += dy;
        }
        self.active_y += dy;
    }

    pub fn span(&self) -> (i64, i64) {
        let low = self.low.poly.min(self.low.metal1).min(self.low.metal2);
        let high = self.high.poly.max(self.high.metal1).max(self.high.metal2);
        (self.active_y + low, self.active_y + high)
    }
}

pub struct RowPlan<'a> {
    pub islands: &'a [Island],
    pub bottom_nets: Vec<Net>,
    pub top_nets: Vec<Net>,
    pub tied: Option<Net>,
    pub end_gate: Option<Net>,
    pub low: Reach,
    pub high: Reach,
    first_bottom: i64,
    first_top: i64,
    pad_y: i64,
}

fn diffusion_nets(islands: &[Island], trunk_nets: &[Net], tied: Option<&str>) -> Vec<Net> {
    let mut nets: Vec<Net> = Vec::new();
    let all: Vec<Net> = islands.iter().flat_map(|i| i.nets()).collect();
    for net in &all {
        let routed = trunk_nets.contains(net) || all.iter().filter(|n| *n == net).count() > 1;
        if routed && !nets.contains(net) && Some(net.as_str()) != tied {
            nets.push(net.clone());
        }
    }
    nets
}

// One tap for each run of neighbouring gates on one net, whose pads join into one strap
fn gate_nets(islands: &[Island], trunk_nets: &[Net]) -> Vec<Net> {
    let mut taps: Vec<Terminal> = Vec::new();
    for island in islands {
        let gates: Vec<&Net> = island.units.iter().flat_map(|u| std::iter::repeat_n(&u.gate, u.gates())).collect();
        for run in gates.chunk_by(|a, b| a == b) {
            taps.push(Terminal { net: run[0].clone(), x: 0, strap: Rect::new(0, 0, 0, 0) });
        }
    }
    channel_nets(&taps, trunk_nets)
}

// Plan a row with its active at y = 0
// An end dummy whose gate is the ring's net, and the only gate on that net,
// is tied to the ring side beside it
fn end_gate(islands: &[Island], ring: Option<&str>) -> Option<Net> {
    let ring = ring?;
    let first = &islands[0].units[0];
    let alone = islands.iter().flat_map(|i| i.units.iter()).filter(|u| u.gate == ring).count() == 1;
    (first.dummy && first.gate == ring && alone).then(|| Net::from(ring))
}

// Heights come from the row's own islands and those of its mirror row in the
// other half (`mirrored`), so that both halves line up where they meet.
pub fn plan<'a>(r: &Rules, p: &Pitch, islands: &'a [Island], mirrored: &[Island], trunk_nets: &[Net], (tied, ring): (Option<&str>, Option<&str>)) -> RowPlan<'a> {
    let bottom_nets = diffusion_nets(islands, trunk_nets, tied);
    let end_gate = end_gate(islands, ring);
    let top_nets: Vec<Net> = gate_nets(islands, trunk_nets).into_iter().filter(|n| Some(n) != end_gate.as_ref()).collect();
    let both = || islands.iter().chain(mirrored);
    let widths: Vec<i64> = both().flat_map(|i| i.units.iter().map(|u| u.finger_width)).collect();
    let tallest = both().map(|i| i.body_width(p)).max().unwrap();
    // source and drain vias sit below the active, whose Metal1 is the contact column alone
    let first_bottom = -p.via1_pad_y;
    // gate pads start past the gate's end cap and clear the tallest column by the Metal1 space
    let finger_top = widths.iter().map(|&width| p.finger_offset(width) + width).max().unwrap();
    let metal_below_pad = (p.gate_metal / 2 - r.poly_over_cont - r.cont_size / 2).max(0);
    let pad_y = snap_up((finger_top + r.poly_endcap).max(tallest + p.pad_gap).max(tallest + r.metal1_space + metal_below_pad), r.grid);
    let first_top = pad_y + r.poly_over_cont + r.cont_size / 2;

    // columns reach their area rule downwards
    let strap_low = widths
        .iter()
        .map(|&width| {
            let rows = contact_rows(r, p.body(width));
            let top = (rows.last().unwrap() + r.cont_size + r.metal1_endcap).max(p.finger_offset(width) + width);
            (rows[0] - r.metal1_endcap).min(top - p.strap_min)
        })
        .min()
        .unwrap();
    let deepest = first_bottom - (bottom_nets.len().max(1) as i64 - 1) * p.track;
    let highest = first_top + (top_nets.len().max(1) as i64 - 1) * p.track;
    let low = Reach {
        poly: -r.poly_endcap,
        metal1: strap_low.min(deepest - p.via1_pad_y),
        metal2: if bottom_nets.is_empty() { 0 } else { deepest - p.track_half },
    };
    let high = Reach {
        poly: pad_y + p.pad,
        metal1: (first_top + p.gate_metal / 2).max(highest + p.via1_pad_y),
        metal2: if top_nets.is_empty() { pad_y } else { highest + p.track_half },
    };
    RowPlan { islands, bottom_nets, top_nets, tied: tied.map(Net::from), end_gate, low, high, first_bottom, first_top, pad_y }
}

// Lowest active edge that keeps a row clear of the one below
pub fn stack_on(r: &Rules, below: &RowGeometry, row: &RowPlan) -> i64 {
    let poly = below.active_y + below.high.poly + r.poly_space - row.low.poly;
    let metal1 = below.active_y + below.high.metal1 + r.metal1_space - row.low.metal1;
    let metal2 = below.active_y + below.high.metal2 + r.metaln_space - row.low.metal2;
    snap_up(poly.max(metal1).max(metal2), r.grid)
}

pub fn draw(layout: &mut Layout, r: &Rules, p: &Pitch, row: &RowPlan, base_x: i64, active_y: i64) -> RowGeometry {
    let mut bottom = Vec::new();
    let mut top = Vec::new();
    let mut x = base_x;
    let mut row_active: Option<Rect> = None;
    for island in row.islands {
        let drawn = Mos { island }.draw(layout, r, p, x, active_y, active_y + row.pad_y);
        row_active = Some(row_active.map_or(drawn.active, |a| a.union(&drawn.active)));
        bottom.extend(drawn.diffusion);
        top.extend(drawn.gates);
        x = drawn.active.x1 + p.island_gap;
    }
    if row.islands[0].mos() == MosType::Pmos {
        layout.add(Layer::PSd, row_active.unwrap().grow_xy(r.psd_over_pactiv, r.psd_over_gate), None);
    }
    let bottom_tracks = row.bottom_nets.iter().enumerate().map(|(k, net)| (net.clone(), active_y + row.first_bottom - k as i64 * p.track)).collect();
    let top_tracks = row.top_nets.iter().enumerate().map(|(k, net)| (net.clone(), active_y + row.first_top + k as i64 * p.track)).collect();
    RowGeometry { bottom, top, bottom_tracks, top_tracks, tied: row.tied.clone(), ring: None, end_gate: row.end_gate.clone(), active_y, low: row.low, high: row.high }
}
