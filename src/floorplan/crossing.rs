// ----------------------------------------------------------------------------
// crossing.rs : partner nets crossing the mirror axis
// ----------------------------------------------------------------------------

// Every pair of partner nets crosses the axis in one channel between the two
// sections. A pair runs on two tracks, the lower one the upper one turned
// about the channel centre with Metal1 and Metal2 exchanged, and every track
// runs on both metals, so each net sees the same neighbours at the same
// spacings. The pairs nest around a supply line on the centre, the first
// innermost, and the same supply on both metals bounds the channel above and
// below. Only the pairs' own trunks pass through the channel, because the
// pairs take the trunk slots nearest the axis.

use super::Drawn;
use crate::desc::MosType;
use crate::geom::Rect;
use crate::layout::{Crossing, Layout};
use crate::primitive::{Pitch, snap_down};
use crate::tech::{Layer, Rules, Tech};

pub struct CrossingPlan {
    pairs: Vec<([String; 2], [i64; 2])>,
    gap: (i64, i64),
    supply: String,
    // outer box of the ring below the channel
    ring: Rect,
}

impl CrossingPlan {
    // None when the cell lacks one of the two sections that the channel lies between
    pub fn new(drawn: &Drawn, pairs: &[[String; 2]], ring_width: i64, supply: &str) -> Option<CrossingPlan> {
        let section = |mos: MosType| drawn.sections.iter().find(|(m, _)| *m == mos).map(|(_, b)| *b);
        let lower = section(MosType::Nmos)?.grow(ring_width);
        let upper = section(MosType::Pmos)?.grow(ring_width);
        Some(CrossingPlan {
            pairs: pairs.iter().map(|[a, b]| ([a.clone(), b.clone()], [drawn.trunks[a.as_str()], drawn.trunks[b.as_str()]])).collect(),
            gap: (lower.y1, upper.y0),
            supply: supply.to_string(),
            ring: lower,
        })
    }
}

fn line(r: &Rules) -> i64 {
    r.via1_size + 2 * r.metal1_over_via1.max(r.metaln_over_via)
}

fn pitch(r: &Rules) -> i64 {
    line(r) + r.metaln_space.max(r.metal1_space)
}

// Room kept above and below the channel between the rings: the strap ends,
// and the well, which must stay out of the channel
fn clearance(r: &Rules) -> i64 {
    (r.metal1_space + r.metaln_endcap_via.max(r.metal1_endcap_via1)).max(r.nwell_over_ntap)
}

// Channel height from bound line to bound line for a number of pairs, with
// a supply line on the centre between the two tracks of the innermost pair
fn height(r: &Rules, pairs: usize) -> i64 {
    (2 * pairs as i64 + 2) * pitch(r) + line(r)
}

// Height between the rings that the channel needs
pub fn gap(tech: &Tech, p: &Pitch, pairs: usize) -> i64 {
    let r = &tech.rules;
    if pairs == 0 {
        return p.section_gap;
    }
    p.section_gap.max(height(r, pairs) + 2 * clearance(r))
}

pub fn draw(tech: &Tech, p: &Pitch, layout: &mut Layout, plan: &CrossingPlan) {
    if plan.pairs.is_empty() {
        return;
    }
    let r = &tech.rules;
    let full = height(r, plan.pairs.len());
    let y0 = snap_down(plan.gap.0 + (plan.gap.1 - plan.gap.0 - full) / 2, r.grid);
    let centre = y0 + full / 2;
    let reach = p.via_half + r.metaln_endcap_via.max(r.metal1_endcap_via1);
    let half = plan.pairs.iter().flat_map(|(_, [xa, xb])| [xa.abs(), xb.abs()]).max().unwrap() + reach;
    for (index, (nets, trunks)) in plan.pairs.iter().enumerate() {
        let upper = centre + (index as i64 + 1) * pitch(r);
        pair(r, p, layout, nets, *trunks, (centre, upper));
    }
    let rect = bounds(r, p, layout, &plan.supply, (y0, full, half, centre), plan.ring);
    for (nets, trunks) in &plan.pairs {
        for (net, x) in [(&nets[0], trunks[0]), (&nets[0], -trunks[1]), (&nets[1], trunks[1]), (&nets[1], -trunks[0])] {
            extend_trunk(layout, r, net, x, rect);
        }
        layout.crossings.push(Crossing { nets: nets.clone(), rect });
    }
}

// One pair: the upper track carries the first net from its left trunk to its
// right one, and the lower track is the upper one turned with the metals exchanged
fn pair(r: &Rules, p: &Pitch, layout: &mut Layout, nets: &[String; 2], [xa, xb]: [i64; 2], (centre, upper): (i64, i64)) {
    let width = line(r);
    let reach = p.via_half + r.metaln_endcap_via.max(r.metal1_endcap_via1);
    let track = Rect::new(xa - reach, upper - width / 2, -xb + reach, upper + width / 2);
    let mut shapes: Vec<(Layer, Rect)> = vec![(Layer::Metal1, track), (Layer::Metal2, track)];
    for x in [xa, -xb] {
        let cut = Rect::new(x - p.via_half, upper - p.via_half, x + p.via_half, upper + p.via_half);
        shapes.push((Layer::Via1, cut));
        shapes.push((Layer::Via2, cut));
    }
    for (layer, rect) in &shapes {
        layout.add(*layer, *rect, Some(&nets[0]));
        let turned = match layer {
            Layer::Metal1 => Layer::Metal2,
            Layer::Metal2 => Layer::Metal1,
            other => *other,
        };
        layout.add(turned, Rect::new(-rect.x1, 2 * centre - rect.y1, -rect.x0, 2 * centre - rect.y0), Some(&nets[1]));
    }
}

// Bound lines and the centre line on both metals, joined outside the channel
// by Metal1 straps and Via1 and tied down to the top side of `ring`; returns
// the channel's box
fn bounds(r: &Rules, p: &Pitch, layout: &mut Layout, supply: &str, (y0, full, half, centre): (i64, i64, i64, i64), ring: Rect) -> Rect {
    let ground = ring.y1;
    let width = line(r);
    let endcap = r.metaln_endcap_via.max(r.metal1_endcap_via1);
    let strap = half + r.metal1_space;
    let top = y0 + full;
    let line = |layout: &mut Layout, low: i64| {
        for layer in [Layer::Metal1, Layer::Metal2] {
            layout.add(layer, Rect::new(-strap - width - endcap, low, strap + width + endcap, low + width), Some(supply));
        }
        let y = low + width / 2;
        for x in [-strap - width / 2, strap + width / 2] {
            layout.add(Layer::Via1, Rect::new(x - p.via_half, y - p.via_half, x + p.via_half, y + p.via_half), Some(supply));
        }
    };
    line(layout, y0);
    line(layout, top - width);
    for x0 in [-strap - width, strap] {
        layout.add(Layer::Metal1, Rect::new(x0, ground - width, x0 + width, top + endcap), Some(supply));
    }
    // a channel wider than the ring reaches its corners along the top side
    if strap + width > ring.x1 {
        let side = (ring.y1 - ring.y0).min(width);
        layout.add(Layer::Metal1, Rect::new(-strap - width, ground - side, ring.x0 + width, ground), Some(supply));
        layout.add(Layer::Metal1, Rect::new(ring.x1 - width, ground - side, strap + width, ground), Some(supply));
    }
    // the supply between the innermost pair's tracks, so that no run of one
    // partner faces the other on both metals
    line(layout, centre - width / 2);
    Rect::new(-half, y0, half, top)
}

fn extend_trunk(layout: &mut Layout, r: &Rules, net: &str, x: i64, box_: Rect) {
    let column = |rect: &Rect| rect.x0 <= x && x <= rect.x1;
    let existing = layout.shapes.iter().filter(|s| s.layer == Layer::Metal3 && s.net.as_deref() == Some(net) && column(&s.rect)).map(|s| s.rect);
    let (low, high) = existing.fold((box_.y0, box_.y1), |(low, high), rect| (low.min(rect.y0), high.max(rect.y1)));
    layout.add(Layer::Metal3, Rect::new(x - r.metaln_width / 2, low, x + r.metaln_width / 2, high), Some(net));
}
