// ----------------------------------------------------------------------------
// route.rs : channel tracks on Metal2 and trunks on Metal3
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use super::{RowGeometry, Stack};
use crate::Error;
use crate::desc::{Description, MosType};
use crate::geom::{Rect, bounding_box};
use crate::layout::{Layout, PinShape};
use crate::primitive::mos::Terminal;
use crate::primitive::{Island, Net, Pitch, snap_down};
use crate::tech::{Layer, Tech};

// Nets that need a trunk: pins, guard nets and nets seen in more than one channel
pub fn trunk_nets(desc: &Description, sections: &[(MosType, Vec<Vec<Island>>)]) -> Vec<Net> {
    let mut channel_count: BTreeMap<Net, usize> = BTreeMap::new();
    for (_, rows) in sections {
        for islands in rows {
            let bottom: BTreeSet<Net> = islands.iter().flat_map(|i| i.nets()).collect();
            let top: BTreeSet<Net> = islands.iter().flat_map(|i| i.units.iter().map(|u| u.gate.clone())).collect();
            for net in bottom.into_iter().chain(top) {
                *channel_count.entry(net).or_default() += 1;
            }
        }
    }
    let present: BTreeSet<&str> = channel_count.keys().map(|n| n.as_str()).collect();
    let mut nets: Vec<Net> = Vec::new();
    let candidates = desc.pins.iter().map(|p| &p.name).chain(desc.guards.iter().map(|g| &g.net));
    for net in candidates {
        // a half stack only routes the pins it holds
        if !nets.iter().any(|n| n == net) && (present.contains(net.as_str()) || desc.mirror.is_none() || desc.guards.iter().any(|g| &g.net == net)) {
            nets.push(Net::from(net));
        }
    }
    for (net, count) in &channel_count {
        if *count > 1 && !nets.contains(net) {
            nets.push(net.clone());
        }
    }
    nets
}

pub fn channel_nets(taps: &[Terminal], trunk_nets: &[Net]) -> Vec<Net> {
    let mut order: Vec<Net> = Vec::new();
    for tap in taps {
        if !order.contains(&tap.net) {
            order.push(tap.net.clone());
        }
    }
    order.into_iter().filter(|net| trunk_nets.contains(net) || taps.iter().filter(|t| &t.net == net).count() > 1).collect()
}

fn via1_drop(layout: &mut Layout, p: &Pitch, tap: &Terminal, y: i64, strap: bool) {
    let x = tap.x;
    let pad = Rect::new(x - p.via1_pad_x, y - p.via1_pad_y, x + p.via1_pad_x, y + p.via1_pad_y);
    // a short source or drain strap keeps its area rule by running down, as the row plan allows for
    let mut low = pad.y0.min(tap.strap.y0);
    if strap {
        low = low.min(tap.strap.y1 - p.strap_min);
    }
    let link = Rect::new(tap.strap.x0, low, tap.strap.x1, pad.y1.max(tap.strap.y1));
    layout.add(Layer::Metal1, link, Some(&tap.net));
    layout.add(Layer::Metal1, pad, Some(&tap.net));
    layout.add(Layer::Via1, square(x, y, p.via_half), Some(&tap.net));
}

fn square(x: i64, y: i64, half: i64) -> Rect {
    Rect::new(x - half, y - half, x + half, y + half)
}

// ============================================================================
// Routing of a stack
// ============================================================================

#[allow(clippy::too_many_arguments)]
pub fn route(
    stack: &Stack,
    desc: &Description,
    tech: &Tech,
    p: &Pitch,
    layout: &mut Layout,
    trunk_nets: &[Net],
    rows: &[RowGeometry],
    stubs: &[(Net, Rect)],
) -> Result<BTreeMap<Net, i64>, Error> {
    let trunk_x = place_trunks(stack, desc, layout, (p, tech.rules.nwell_over_ntap), trunk_nets, (rows, stubs));
    let mut spans: BTreeMap<Net, (i64, i64)> = BTreeMap::new();
    // a net that maps onto itself and has a trunk meets its mirror on its lowest track alone
    let mut lowest: BTreeMap<&Net, i64> = BTreeMap::new();
    for (net, y) in rows.iter().flat_map(|row| row.bottom_tracks.iter().chain(row.top_tracks.iter())) {
        let entry = lowest.entry(net).or_insert(*y);
        *entry = (*entry).min(*y);
    }
    let to_axis: BTreeSet<(Net, i64)> = lowest
        .iter()
        .map(|(net, y)| ((*net).clone(), *y))
        .chain(rows.iter().flat_map(|row| row.bottom_tracks.iter().chain(row.top_tracks.iter())).filter(|(net, _)| !trunk_x.contains_key(net)).cloned())
        .filter(|(net, _)| stack.half && stack.self_nets.contains(net))
        .collect();
    for row in rows {
        let side = ring_side(stack, layout, row);
        for (taps, tracks, strap) in [(&row.bottom, &row.bottom_tracks, true), (&row.top, &row.top_tracks, false)] {
            draw_channel(tech, p, layout, (taps, strap), tracks, (&trunk_x, side.as_ref()), (&stack.self_nets, &to_axis, stack.half), &mut spans);
        }
        tie_down(layout, row);
    }
    for (net, side) in stubs {
        let Some(x) = trunk_x.get(net) else { continue };
        let y = side.center_y();
        let half = side.height() / 2;
        // the tie side is Metal1 already; a trunk beyond its end needs a link
        let end = if *x < side.x0 { side.x0 } else if *x > side.x1 { side.x1 } else { *x };
        layout.add(Layer::Metal1, Rect::new(end.min(x - p.via1_pad_y), y - half, end.max(x + p.via1_pad_y), y + half), Some(net));
        layout.add(Layer::Via1, square(*x, y, p.via_half), Some(net));
        layout.add(Layer::Metal2, square(*x, y, p.stack_pad), Some(net));
        layout.add(Layer::Via2, square(*x, y, p.via_half), Some(net));
        note(&mut spans, net, y);
    }
    for (shield, guarded) in &stack.shields {
        let reach = guarded.iter().filter_map(|net| spans.get(net).copied()).chain(spans.get(shield).copied());
        if let Some(span) = reach.reduce(|a, b| (a.0.min(b.0), a.1.max(b.1))) {
            spans.insert(shield.clone(), span);
        }
    }
    draw_trunks(desc, tech, p, layout, trunk_nets, &trunk_x, &spans)?;
    Ok(trunk_x)
}

fn note(spans: &mut BTreeMap<Net, (i64, i64)>, net: &Net, y: i64) {
    let span = spans.entry(net.clone()).or_insert((y, y));
    span.0 = span.0.min(y);
    span.1 = span.1.max(y);
}

fn draw_channel(
    tech: &Tech,
    p: &Pitch,
    layout: &mut Layout,
    (taps, strap): (&[Terminal], bool),
    tracks: &[(Net, i64)],
    (trunk_x, side): (&BTreeMap<Net, i64>, Option<&(Net, i64)>),
    (own, to_axis, half): (&[Net], &BTreeSet<(Net, i64)>, bool),
    spans: &mut BTreeMap<Net, (i64, i64)>,
) {
    let r = &tech.rules;
    for (net, y) in tracks {
        let y = *y;
        let mut xs: Vec<i64> = Vec::new();
        for tap in taps.iter().filter(|t| &t.net == net) {
            xs.push(tap.x);
            via1_drop(layout, p, tap, y, strap);
        }
        if let Some((_, x)) = side.filter(|(ring, _)| ring == net) {
            xs.push(*x);
            layout.add(Layer::Via1, square(*x, y, p.via_half), Some(net));
        } else if let Some(x) = trunk_x.get(net) {
            xs.push(*x);
            layout.add(Layer::Via2, square(*x, y, p.via_half), Some(net));
            note(spans, net, y);
        }
        let reach = p.via_half + r.metaln_endcap_via;
        let mut x0 = xs.iter().min().unwrap() - reach;
        let mut x1 = xs.iter().max().unwrap() + reach;
        // a net that maps onto itself runs on to the axis and meets its mirror
        // there, on its chosen track or where its taps come near the axis anyway
        let limit = -crate::primitive::snap_up(r.metaln_space / 2, r.grid);
        let reaches = half && own.contains(net) && (to_axis.contains(&(net.clone(), y)) || x1.max(x0 + p.metal_min) > limit);
        if reaches {
            x1 = 0;
        }
        if x1 - x0 < p.metal_min {
            x0 = snap_down((x0 + x1 - p.metal_min) / 2, r.grid);
            x1 = x0 + p.metal_min;
        }
        // in a half, only a net that maps onto itself may reach the axis
        if half && !reaches {
            if x1 > limit {
                x0 -= x1 - limit;
                x1 = limit;
            }
        }
        layout.add(Layer::Metal2, Rect::new(x0, y - p.track_half, x1, y + p.track_half), Some(net));
    }
    // straps without a track still need the Metal1 area
    for tap in taps.iter().filter(|t| strap && !tracks.iter().any(|(net, _)| net == &t.net)) {
        let strap = tap.strap;
        if strap.height() < p.strap_min {
            layout.add(Layer::Metal1, Rect::new(strap.x0, strap.y1 - p.strap_min, strap.x1, strap.y1), Some(&tap.net));
        }
    }
}

// In a half, the supply tracks of a row end on the outer side of its ring
fn ring_side(stack: &Stack, layout: &Layout, row: &super::RowGeometry) -> Option<(Net, i64)> {
    let net = row.ring.as_ref().filter(|_| stack.half)?;
    let ring = layout.rings.iter().find(|ring| &ring.net == net && ring.inner.y0 <= row.active_y && row.active_y <= ring.inner.y1)?;
    Some((net.clone(), (ring.outer.x0 + ring.inner.x0) / 2))
}

// Supply straps of a row next to its ring run down to the ring side, and an
// end dummy's gate pad runs out to the ring side beside it
fn tie_down(layout: &mut Layout, row: &super::RowGeometry) {
    if let Some(net) = &row.end_gate {
        let pad = row.top.iter().min_by_key(|t| t.x).map(|t| t.strap);
        let ring = layout.rings.iter().find(|ring| &ring.net == net && ring.inner.y0 <= row.active_y && row.active_y <= ring.inner.y1).map(|ring| ring.inner);
        if let (Some(pad), Some(inner)) = (pad, ring) {
            layout.add(Layer::Metal1, Rect::new(inner.x0, pad.y0, pad.x1, pad.y1), Some(net));
        }
    }
    let Some(net) = &row.tied else { return };
    let ring = layout.rings.iter().find(|ring| &ring.net == net && ring.inner.y0 <= row.active_y && row.active_y <= ring.inner.y1).map(|ring| ring.inner);
    let Some(inner) = ring else { return };
    for tap in row.bottom.iter().filter(|t| &t.net == net) {
        layout.add(Layer::Metal1, Rect::new(tap.strap.x0, inner.y0, tap.strap.x1, tap.strap.y1), Some(net));
    }
}

fn draw_trunks(
    desc: &Description,
    tech: &Tech,
    p: &Pitch,
    layout: &mut Layout,
    trunk_nets: &[Net],
    trunk_x: &BTreeMap<Net, i64>,
    spans: &BTreeMap<Net, (i64, i64)>,
) -> Result<(), Error> {
    let r = &tech.rules;
    for net in trunk_nets {
        let x = trunk_x[net];
        let (low, high) = spans
            .get(net)
            .copied()
            .ok_or_else(|| Error::new(desc.source.clone(), format!("net.{net}"), "the net has no tap to route to its trunk".into()))?;
        let reach = p.via_half + r.metaln_endcap_via;
        let (mut y0, mut y1) = (low - reach, high + reach);
        if y1 - y0 < p.metal_min {
            y0 = snap_down((y0 + y1) / 2 - p.metal_min / 2, r.grid);
            y1 = y0 + p.metal_min;
        }
        let rect = Rect::new(x - r.metaln_width / 2, y0, x + r.metaln_width / 2, y1);
        layout.add(Layer::Metal3, rect, Some(net));
        if let Some(pin) = desc.pins.iter().find(|p| &p.name == net) {
            layout.pins.push(PinShape { name: net.to_string(), direction: pin.direction, layer: Layer::Metal3, rect });
        }
    }
    Ok(())
}

// Each trunk takes the slot nearest the middle of its taps among those that
// hold no trunk over the same heights; ties count at the middle of their
// side. In a half stack the slots stop short of the axis, and the inner nets
// take the slots nearest it alone.
fn place_trunks(stack: &Stack, desc: &Description, layout: &Layout, (p, well): (&Pitch, i64), nets: &[Net], (rows, stubs): (&[RowGeometry], &[(Net, Rect)])) -> BTreeMap<Net, i64> {
    // trunks on Metal3 may run over the rings, which carry Metal1 only, and over the
    // well that reaches beyond an n+ ring
    let reach = |ring: &crate::layout::Ring| if ring.diffusion == crate::desc::Diffusion::N { ring.outer.grow(well) } else { ring.outer };
    let span = bounding_box(layout.rings.iter().map(reach).collect::<Vec<_>>().iter()).unwrap_or_else(|| layout.bbox());
    let first = span.x0 + p.track / 2;
    // the axis keeps one track free on each side for the pins of the nets that map onto themselves
    let last = if stack.half { -p.track } else { span.x1 - p.track / 2 };
    let count = ((last - first) / p.track + 1).max(0) as usize;
    let mut slots: Vec<(i64, Vec<(i64, i64)>)> = (0..count).map(|k| (last - k as i64 * p.track, Vec::new())).collect();

    let mut taps: BTreeMap<&str, Vec<i64>> = BTreeMap::new();
    let mut heights: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
    let marks = rows.iter().flat_map(|row| row.bottom_tracks.iter().chain(row.top_tracks.iter()).map(|(net, y)| (net.as_str(), *y)));
    for (net, y) in marks.chain(stubs.iter().map(|(net, side)| (net.as_str(), side.center_y()))) {
        let entry = heights.entry(net).or_insert((y, y));
        *entry = (entry.0.min(y), entry.1.max(y));
    }
    for tap in rows.iter().flat_map(|row| row.bottom.iter().chain(row.top.iter())) {
        taps.entry(tap.net.as_str()).or_default().push(tap.x);
    }
    for (net, side) in stubs {
        taps.entry(net.as_str()).or_default().push(side.center_x());
    }
    let middle = |net: &str| -> i64 {
        let xs = taps.get(net).cloned().unwrap_or_default();
        if xs.is_empty() { span.center_x() } else { xs.iter().sum::<i64>() / xs.len() as i64 }
    };
    // trunks in one slot keep the Metal3 space beyond their shortest length
    let margin = p.metal_min / 2 + p.track;
    let band = |net: &str| heights.get(net).map_or((i64::MIN / 4, i64::MAX / 4), |(low, high)| (low - margin, high + margin));

    let mut placed = BTreeMap::new();
    // an empty name keeps its slot free
    for net in stack.inner_trunks.iter().filter(|n| n.is_empty() || nets.contains(n)) {
        let index = slots.iter().position(|(_, used)| used.is_empty()).unwrap_or(slots.len());
        if index == slots.len() {
            slots.push((extra_slot(stack, p, &span, &slots), Vec::new()));
        }
        slots[index].1.push((i64::MIN / 4, i64::MAX / 4));
        if !net.is_empty() {
            placed.insert(net.clone(), slots[index].0);
        }
    }
    let apart = |a: &Net, b: &Net| desc.mirror.as_ref().is_some_and(|m| m.apart.iter().any(|[x, y]| (x == a && y == b) || (x == b && y == a)));
    let mut order: Vec<&Net> = nets.iter().filter(|n| !placed.contains_key(*n)).collect();
    order.sort_by_key(|n| (std::cmp::Reverse(taps.get(n.as_str()).map_or(0, |t| t.len())), n.to_string()));
    for net in order {
        let (low, high) = band(net);
        let free = |used: &Vec<(i64, i64)>| used.iter().all(|(a, b)| high < *a || *b < low);
        let want = middle(net);
        let beside = |x: i64| placed.iter().any(|(other, at): (&Net, &i64)| (at - x).abs() == p.track && apart(net, other));
        let best = slots.iter().enumerate().filter(|(_, (x, used))| free(used) && !beside(*x)).min_by_key(|(_, (x, _))| ((x - want).abs(), *x)).map(|(i, _)| i);
        let index = best.unwrap_or_else(|| {
            loop {
                slots.push((extra_slot(stack, p, &span, &slots), Vec::new()));
                if !beside(slots.last().unwrap().0) {
                    break slots.len() - 1;
                }
            }
        });
        slots[index].1.push((low, high));
        placed.insert(net.clone(), slots[index].0);
    }
    placed
}

fn extra_slot(stack: &Stack, p: &Pitch, span: &Rect, slots: &[(i64, Vec<(i64, i64)>)]) -> i64 {
    if stack.half {
        slots.iter().map(|(x, _)| *x).min().unwrap_or(span.x0).min(span.x0) - p.track
    } else {
        slots.iter().map(|(x, _)| *x).max().unwrap_or(span.x1).max(span.x1) + p.track
    }
}
