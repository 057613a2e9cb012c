// ----------------------------------------------------------------------------
// layout.rs : rows of devices, guard rings and routing
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::Error;
use crate::desc::{Description, Diffusion, Direction, GuardKind, MosType};
use crate::geom::{Rect, bounding_box};
use crate::tech::{Layer, Rules, Tech};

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
    pub group: Option<String>,
    pub mos: MosType,
    pub rect: Rect,
    pub net: String,
}

#[derive(Clone, Debug)]
pub struct DiffusionRegion {
    pub rect: Rect,
    pub net: String,
    // Gate indices on each side, None at an island end
    pub left: Option<usize>,
    pub right: Option<usize>,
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

#[derive(Clone, Debug)]
pub struct GroupPlacement {
    pub name: String,
    pub devices: [String; 2],
    pub pattern: String,
    pub dummies: u32,
}

#[derive(Clone, Debug)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub gates: Vec<Gate>,
    pub diffusions: Vec<DiffusionRegion>,
    pub pins: Vec<PinShape>,
    pub rings: Vec<Ring>,
    pub instances: Vec<Instance>,
    pub groups: Vec<GroupPlacement>,
}

impl Layout {
    pub fn bbox(&self) -> Rect {
        bounding_box(self.shapes.iter().map(|s| &s.rect)).unwrap_or(Rect::new(0, 0, 0, 0))
    }

    fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(|n| n.to_string()) });
    }
}

// ============================================================================
// Fixed pitches derived from the rules
// ============================================================================

struct Pitch {
    end_diffusion: i64,
    inner_diffusion: i64,
    pad_gap: i64,
    pad: i64,
    island_gap: i64,
    track: i64,
    via_half: i64,
    via1_pad_x: i64,
    via1_pad_y: i64,
    bottom_first: i64,
    top_first: i64,
    row_gap: i64,
    ring_margin: i64,
    ring_width: i64,
    section_gap: i64,
    trunk_gap: i64,
    stack_pad: i64,
    strap_min: i64,
    // shortest Metal2 or Metal3 line of minimum width that meets the area rule
    metal3_min: i64,
    empty_ring: i64,
}

impl Pitch {
    fn new(r: &Rules) -> Pitch {
        let via_half = r.via1_size / 2;
        let track = r.metaln_width.max(r.vian_size + 2 * r.metaln_over_via) + r.metaln_space;
        let stack_side = snap_up(((r.metaln_area as f64).sqrt()).ceil() as i64, r.grid).max(r.via1_size + 2 * r.metaln_endcap_via);
        Pitch {
            end_diffusion: r.activ_over_cont + r.cont_size + r.cont_gate_space,
            inner_diffusion: 2 * r.cont_gate_space + r.cont_size,
            pad_gap: r.poly_endcap.max(r.psd_over_gate),
            pad: r.cont_size + 2 * r.poly_over_cont,
            island_gap: 2 * r.activ_space,
            track: snap_up(track, r.grid),
            via_half,
            via1_pad_x: via_half + r.metal1_over_via1,
            via1_pad_y: via_half + r.metal1_endcap_via1,
            bottom_first: 450,
            top_first: 250,
            row_gap: 2 * r.metaln_space.max(r.metal1_space),
            ring_margin: 400,
            ring_width: r.cont_size + 2 * r.activ_over_cont,
            section_gap: 2 * r.nwell_over_ntap.max(r.nwell_ptap_space) + 2 * r.nwell_width,
            trunk_gap: 600,
            stack_pad: stack_side / 2 + stack_side % 2,
            strap_min: snap_up((r.metal1_area + r.metal1_width - 1) / r.metal1_width, r.grid),
            metal3_min: snap_up((r.metaln_area + r.metaln_width - 1) / r.metaln_width, r.grid),
            empty_ring: 2000,
        }
    }
}

fn snap_up(value: i64, grid: i64) -> i64 {
    (value + grid - 1).div_euclid(grid) * grid
}

fn snap_down(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid
}

// ============================================================================
// Units and islands
// ============================================================================

#[derive(Clone, Debug)]
struct Unit {
    device: String,
    dummy: bool,
    group: Option<String>,
    mos: MosType,
    finger_width: i64,
    length: i64,
    gate: String,
    nets: Vec<String>,
    flippable: bool,
}

impl Unit {
    fn first(&self) -> &str {
        &self.nets[0]
    }
    fn last(&self) -> &str {
        self.nets.last().unwrap()
    }
    fn flip(&mut self) {
        self.nets.reverse();
    }
}

#[derive(Clone, Debug, Default)]
struct Island {
    units: Vec<Unit>,
}

impl Island {
    // Diffusion nets left to right, one more than gates
    fn nets(&self) -> Vec<String> {
        let mut nets = vec![self.units[0].first().to_string()];
        for unit in &self.units {
            nets.extend(unit.nets[1..].iter().cloned());
        }
        nets
    }

    fn finger_width(&self) -> i64 {
        self.units[0].finger_width
    }
}

fn alternate(first: &str, second: &str, fingers: u32) -> Vec<String> {
    (0..=fingers).map(|i| if i % 2 == 0 { first.to_string() } else { second.to_string() }).collect()
}

fn expand_row(desc: &Description, items: &[String]) -> Vec<Unit> {
    let mut units = Vec::new();
    for item in items {
        if let Some(group) = desc.group(item) {
            let a = desc.device(&group.devices[0]).unwrap();
            let b = desc.device(&group.devices[1]).unwrap();
            let slots = group.pattern.chars().filter(|&c| c == 'A').count() as u32;
            let per_slot = a.fingers / slots;
            let common = a.s == b.s;
            let half = group.pattern.len() / 2;
            let mut slot_units = Vec::new();
            for (index, letter) in group.pattern.chars().enumerate() {
                let device = if letter == 'A' { a } else { b };
                // Common-source slots run source-drain-source; otherwise the second half is mirrored
                let mut nets = alternate(&device.s, &device.d, per_slot);
                if !common && index >= half {
                    nets.reverse();
                }
                slot_units.push(Unit {
                    device: device.name.clone(),
                    dummy: false,
                    group: Some(group.name.clone()),
                    mos: device.mos,
                    finger_width: desc.finger_width(device),
                    length: (device.l * 1000.0).round() as i64,
                    gate: device.g.clone(),
                    nets,
                    flippable: false,
                });
            }
            let off = a.b.clone();
            let dummy = |net: &str, index: usize| Unit {
                device: format!("DUM_{}_{}", group.name, index),
                dummy: true,
                group: Some(group.name.clone()),
                mos: a.mos,
                finger_width: desc.finger_width(a),
                length: (a.l * 1000.0).round() as i64,
                gate: off.clone(),
                nets: vec![net.to_string(), net.to_string()],
                flippable: false,
            };
            let left = slot_units[0].first().to_string();
            let right = slot_units.last().unwrap().last().to_string();
            let count = group.dummies as usize;
            for index in 0..count {
                units.push(dummy(&left, index));
            }
            units.extend(slot_units);
            for index in 0..count {
                units.push(dummy(&right, count + index));
            }
        } else {
            let device = desc.device(item).unwrap();
            units.push(Unit {
                device: device.name.clone(),
                dummy: false,
                group: None,
                mos: device.mos,
                finger_width: desc.finger_width(device),
                length: (device.l * 1000.0).round() as i64,
                gate: device.g.clone(),
                nets: alternate(&device.s, &device.d, device.fingers),
                flippable: true,
            });
        }
    }
    units
}

// Chain units into shared-diffusion islands, turning plain devices where that lets them share
fn chain(mut units: Vec<Unit>) -> Vec<Island> {
    let mut islands: Vec<Island> = Vec::new();
    for index in 0..units.len() {
        let next_ends: Vec<String> = units
            .get(index + 1)
            .map(|n| vec![n.first().to_string(), n.last().to_string()])
            .unwrap_or_default();
        let mut unit = units[index].clone();
        let joined = match islands.last_mut() {
            Some(island) if island.finger_width() == unit.finger_width => {
                let tail = island.units.last().unwrap().last().to_string();
                if unit.first() == tail {
                    island.units.push(unit.clone());
                    true
                } else if unit.flippable && unit.last() == tail {
                    unit.flip();
                    island.units.push(unit.clone());
                    true
                } else {
                    false
                }
            }
            _ => false,
        };
        if !joined {
            if unit.flippable && !next_ends.is_empty() && !next_ends.iter().any(|n| n == unit.last()) && next_ends.iter().any(|n| n == unit.first()) {
                unit.flip();
            }
            islands.push(Island { units: vec![unit.clone()] });
        }
        units[index] = unit;
    }
    islands
}

// ============================================================================
// Builder
// ============================================================================

struct Tap {
    net: String,
    x: i64,
    strap: Rect,
}

struct RowGeometry {
    bottom: Vec<Tap>,
    top: Vec<Tap>,
    base_y: i64,
    top_edge: i64,
}

pub fn build(desc: &Description, tech: &Tech) -> Result<Layout, Error> {
    desc.check(tech)?;
    let r = &tech.rules;
    let p = Pitch::new(r);
    let mut layout = Layout {
        name: desc.cell.name.clone(),
        shapes: Vec::new(),
        gates: Vec::new(),
        diffusions: Vec::new(),
        pins: Vec::new(),
        rings: Vec::new(),
        instances: Vec::new(),
        groups: desc
            .groups
            .iter()
            .map(|g| GroupPlacement {
                name: g.name.clone(),
                devices: [g.devices[0].clone(), g.devices[1].clone()],
                pattern: g.pattern.clone(),
                dummies: g.dummies,
            })
            .collect(),
    };

    // rows by section, nmos below pmos
    let mut sections: Vec<(MosType, Vec<Vec<Island>>)> = Vec::new();
    for mos in [MosType::Nmos, MosType::Pmos] {
        let rows: Vec<Vec<Island>> = desc
            .rows
            .iter()
            .map(|row| chain(expand_row(desc, &row.items)))
            .filter(|islands| islands.first().is_some_and(|i| i.units[0].mos == mos))
            .collect();
        let has_guard = desc.guards.iter().any(|g| g.diffusion.biases() == mos);
        if !rows.is_empty() || has_guard {
            sections.push((mos, rows));
        }
    }

    // nets needing a trunk: pins, guard nets, nets in more than one channel
    let mut channel_count: BTreeMap<String, usize> = BTreeMap::new();
    for (_, rows) in &sections {
        for islands in rows {
            let mut bottom = BTreeSet::new();
            let mut top = BTreeSet::new();
            for island in islands {
                bottom.extend(island.nets());
                top.extend(island.units.iter().map(|u| u.gate.clone()));
            }
            for net in bottom.into_iter().chain(top) {
                *channel_count.entry(net).or_default() += 1;
            }
        }
    }
    let mut trunk_nets: Vec<String> = desc.pins.iter().map(|p| p.name.clone()).collect();
    for guard in &desc.guards {
        if !trunk_nets.contains(&guard.net) {
            trunk_nets.push(guard.net.clone());
        }
    }
    for (net, count) in &channel_count {
        if *count > 1 && !trunk_nets.contains(net) {
            trunk_nets.push(net.clone());
        }
    }

    // place rows section by section, each lifted clear of the one below
    let mut rows_geometry: Vec<RowGeometry> = Vec::new();
    let mut cursor = 0i64;
    let mut section_boxes: Vec<(MosType, Rect)> = Vec::new();
    for (mos, rows) in &sections {
        let marks = (layout.shapes.len(), layout.gates.len(), layout.diffusions.len(), rows_geometry.len());
        let mut y = cursor;
        let widest = rows.iter().map(|islands| row_width(&p, islands)).max().unwrap_or(0);
        for islands in rows {
            let x = snap_down((widest - row_width(&p, islands)) / 2, r.grid);
            let geometry = place_row(&mut layout, r, &p, islands, x, y, &trunk_nets);
            y = geometry.top_edge + p.row_gap;
            rows_geometry.push(geometry);
        }
        let drawn = bounding_box(layout.shapes[marks.0..].iter().filter(|s| s.layer != Layer::Metal2).map(|s| &s.rect));
        let content = match (drawn, rows_geometry.get(marks.3), rows_geometry.last()) {
            (Some(shapes), Some(first), Some(last)) => shapes.union(&Rect::new(shapes.x0, first.base_y, shapes.x1, last.top_edge)),
            _ => Rect::new(0, cursor, p.empty_ring, cursor + p.empty_ring),
        };
        let lift = cursor + p.ring_width + p.ring_margin - content.y0;
        for shape in &mut layout.shapes[marks.0..] {
            shape.rect = shape.rect.shift(0, lift);
        }
        for gate in &mut layout.gates[marks.1..] {
            gate.rect = gate.rect.shift(0, lift);
        }
        for region in &mut layout.diffusions[marks.2..] {
            region.rect = region.rect.shift(0, lift);
        }
        for geometry in &mut rows_geometry[marks.3..] {
            for tap in geometry.bottom.iter_mut().chain(geometry.top.iter_mut()) {
                tap.strap = tap.strap.shift(0, lift);
            }
            geometry.base_y += lift;
            geometry.top_edge += lift;
        }
        let inner = content.shift(0, lift).grow(p.ring_margin);
        section_boxes.push((*mos, inner));
        cursor = inner.y1 + p.ring_width + p.section_gap;
    }

    // rings, and taps along the outer side of their section
    let mut supply_stubs: Vec<(String, Rect)> = Vec::new();
    for guard in &desc.guards {
        match guard.kind {
            GuardKind::Ring => {
                let mos = guard.diffusion.biases();
                let inner = section_boxes.iter().find(|(m, _)| *m == mos).map(|(_, b)| *b).unwrap();
                let outer = inner.grow(p.ring_width);
                draw_ring(&mut layout, r, guard.diffusion, &guard.net, inner, outer);
                layout.rings.push(Ring { diffusion: guard.diffusion, kind: GuardKind::Ring, net: guard.net.clone(), outer, inner });
                let side = match guard.diffusion {
                    Diffusion::P => Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
                    Diffusion::N => Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
                };
                supply_stubs.push((guard.net.clone(), side));
            }
            GuardKind::Tap => {
                let mos = guard.diffusion.biases();
                let inner = section_boxes.iter().find(|(m, _)| *m == mos).map(|(_, b)| *b).unwrap();
                let active = match guard.diffusion {
                    Diffusion::P => Rect::new(inner.x0, inner.y0 - p.ring_width, inner.x1, inner.y0),
                    Diffusion::N => Rect::new(inner.x0, inner.y1, inner.x1, inner.y1 + p.ring_width),
                };
                draw_tap(&mut layout, r, guard.diffusion, &guard.net, active);
                layout.rings.push(Ring { diffusion: guard.diffusion, kind: GuardKind::Tap, net: guard.net.clone(), outer: active, inner });
                supply_stubs.push((guard.net.clone(), active));
            }
        }
    }

    // trunks on Metal3 over the cell, each in the free slot nearest the middle of its taps
    let trunk_x = place_trunks(&layout, &p, &trunk_nets, &rows_geometry, &supply_stubs);
    let mut trunk_span: BTreeMap<String, (i64, i64)> = BTreeMap::new();
    let mut note_span = |net: &str, y: i64| {
        let span = trunk_span.entry(net.to_string()).or_insert((y, y));
        span.0 = span.0.min(y);
        span.1 = span.1.max(y);
    };

    // channel tracks
    for geometry in &rows_geometry {
        for (taps, downward) in [(&geometry.bottom, true), (&geometry.top, false)] {
            let nets = channel_nets(taps, &trunk_nets);
            for (track, net) in nets.iter().enumerate() {
                let y = track_y(taps, &p, downward, track);
                let mut xs: Vec<i64> = Vec::new();
                for tap in taps.iter().filter(|t| &t.net == net) {
                    xs.push(tap.x);
                    via1_drop(&mut layout, &p, tap, y, net, downward);
                }
                if let Some(x) = trunk_x.get(net) {
                    xs.push(*x);
                    layout.add(Layer::Via2, Rect::new(x - p.via_half, y - p.via_half, x + p.via_half, y + p.via_half), Some(net));
                    note_span(net, y);
                }
                let reach = p.via_half + r.metaln_endcap_via;
                let mut x0 = xs.iter().min().unwrap() - reach;
                let mut x1 = xs.iter().max().unwrap() + reach;
                if x1 - x0 < p.metal3_min {
                    x0 = snap_down((x0 + x1 - p.metal3_min) / 2, r.grid);
                    x1 = x0 + p.metal3_min;
                }
                let half = r.metaln_width.max(r.vian_size + 2 * r.metaln_over_via) / 2;
                layout.add(Layer::Metal2, Rect::new(x0, y - half, x1, y + half), Some(net));
            }
            // straps and stubs without a track still need the Metal1 area
            for tap in taps.iter().filter(|t| !nets.contains(&t.net)) {
                let strap = tap.strap;
                if strap.height() < p.strap_min {
                    let extended = if downward {
                        Rect::new(strap.x0, strap.y1 - p.strap_min, strap.x1, strap.y1)
                    } else {
                        Rect::new(strap.x0, strap.y0, strap.x1, strap.y0 + p.strap_min)
                    };
                    layout.add(Layer::Metal1, extended, Some(&tap.net));
                }
            }
        }
    }

    // supply stubs from the ties to their trunks
    for (net, side) in &supply_stubs {
        let Some(x) = trunk_x.get(net) else { continue };
        let y = side.center_y();
        let half = side.height() / 2;
        layout.add(Layer::Metal1, Rect::new(side.x1 - p.ring_width, y - half, x + p.via1_pad_y, y + half), Some(net));
        layout.add(Layer::Via1, Rect::new(x - p.via_half, y - p.via_half, x + p.via_half, y + p.via_half), Some(net));
        layout.add(Layer::Metal2, Rect::new(x - p.stack_pad, y - p.stack_pad, x + p.stack_pad, y + p.stack_pad), Some(net));
        layout.add(Layer::Via2, Rect::new(x - p.via_half, y - p.via_half, x + p.via_half, y + p.via_half), Some(net));
        note_span(net, y);
    }

    // trunks and pins
    for net in &trunk_nets {
        let x = trunk_x[net];
        let (low, high) = trunk_span.get(net).copied().ok_or_else(|| {
            Error::new(desc.source.clone(), format!("net.{net}"), "the net has no tap to route to its trunk".into())
        })?;
        let reach = p.via_half + r.metaln_endcap_via;
        let (mut y0, mut y1) = (low - reach, high + reach);
        if y1 - y0 < p.metal3_min {
            let middle = (y0 + y1) / 2;
            y0 = snap_down(middle - p.metal3_min / 2, r.grid);
            y1 = y0 + p.metal3_min;
        }
        let half = r.metaln_width / 2;
        let rect = Rect::new(x - half, y0, x + half, y1);
        layout.add(Layer::Metal3, rect, Some(net));
        if let Some(pin) = desc.pins.iter().find(|p| &p.name == net) {
            layout.pins.push(PinShape { name: net.clone(), direction: pin.direction, layer: Layer::Metal3, rect });
        }
    }

    // nwell over each pmos section and each n+ tie
    for ring in &layout.rings.clone() {
        if ring.diffusion == Diffusion::N {
            layout.add(Layer::NWell, ring.outer.union(&ring.inner).grow(r.nwell_over_ntap), Some(&ring.net));
        }
    }

    // netlist
    for device in &desc.devices {
        layout.instances.push(Instance {
            name: device.name.clone(),
            mos: device.mos,
            d: device.d.clone(),
            g: device.g.clone(),
            s: device.s.clone(),
            b: device.b.clone(),
            w: (device.w * 1000.0).round() as i64,
            l: (device.l * 1000.0).round() as i64,
            fingers: device.fingers,
            dummy: false,
        });
    }
    for (_, rows) in &sections {
        for islands in rows {
            for unit in islands.iter().flat_map(|i| i.units.iter()).filter(|u| u.dummy) {
                let bulk = desc.group(unit.group.as_deref().unwrap()).and_then(|g| desc.device(&g.devices[0])).unwrap().b.clone();
                layout.instances.push(Instance {
                    name: unit.device.clone(),
                    mos: unit.mos,
                    d: unit.nets[1].clone(),
                    g: unit.gate.clone(),
                    s: unit.nets[0].clone(),
                    b: bulk,
                    w: unit.finger_width,
                    l: unit.length,
                    fingers: 1,
                    dummy: true,
                });
            }
        }
    }

    normalise(&mut layout);
    Ok(layout)
}

// Move the cell so that its bounding box starts at the origin
fn normalise(layout: &mut Layout) {
    layout.shapes = merge_shapes(std::mem::take(&mut layout.shapes));
    let bbox = layout.bbox();
    let (dx, dy) = (-bbox.x0, -bbox.y0);
    for shape in &mut layout.shapes {
        shape.rect = shape.rect.shift(dx, dy);
    }
    for gate in &mut layout.gates {
        gate.rect = gate.rect.shift(dx, dy);
    }
    for region in &mut layout.diffusions {
        region.rect = region.rect.shift(dx, dy);
    }
    for pin in &mut layout.pins {
        pin.rect = pin.rect.shift(dx, dy);
    }
    for ring in &mut layout.rings {
        ring.outer = ring.outer.shift(dx, dy);
        ring.inner = ring.inner.shift(dx, dy);
    }
}

fn place_trunks(layout: &Layout, p: &Pitch, nets: &[String], rows: &[RowGeometry], stubs: &[(String, Rect)]) -> BTreeMap<String, i64> {
    let span = bounding_box(layout.rings.iter().map(|r| &r.outer)).unwrap_or_else(|| layout.bbox());
    let first = span.x0 + p.ring_width + p.track / 2;
    let count = ((span.width() - 2 * p.ring_width - p.track) / p.track + 1).max(0) as usize;
    let mut slots: Vec<i64> = (0..count).map(|k| first + k as i64 * p.track).collect();
    while slots.len() < nets.len() {
        slots.push(span.x1 + p.trunk_gap + (slots.len() - count) as i64 * p.track);
    }

    // middle of each net's taps; ties count at the middle of their side
    let mut taps: BTreeMap<&str, Vec<i64>> = BTreeMap::new();
    for row in rows {
        for tap in row.bottom.iter().chain(row.top.iter()) {
            taps.entry(tap.net.as_str()).or_default().push(tap.x);
        }
    }
    for (net, side) in stubs {
        taps.entry(net.as_str()).or_default().push(side.center_x());
    }
    let middle = |net: &str| -> i64 {
        let xs = taps.get(net).cloned().unwrap_or_default();
        if xs.is_empty() { span.center_x() } else { xs.iter().sum::<i64>() / xs.len() as i64 }
    };

    // nets with the most taps choose first, ties broken by name
    let mut order: Vec<&String> = nets.iter().collect();
    order.sort_by_key(|n| (std::cmp::Reverse(taps.get(n.as_str()).map_or(0, |t| t.len())), n.to_string()));
    let mut free = slots;
    let mut placed = BTreeMap::new();
    for net in order {
        let want = middle(net);
        let best = (0..free.len()).min_by_key(|&i| ((free[i] - want).abs(), free[i])).unwrap();
        placed.insert(net.clone(), free.remove(best));
    }
    placed
}

fn channel_nets(taps: &[Tap], trunk_nets: &[String]) -> Vec<String> {
    let mut order: Vec<String> = Vec::new();
    for tap in taps {
        if !order.contains(&tap.net) {
            order.push(tap.net.clone());
        }
    }
    order
        .into_iter()
        .filter(|net| trunk_nets.contains(net) || taps.iter().filter(|t| &t.net == net).count() > 1)
        .collect()
}

fn track_y(taps: &[Tap], p: &Pitch, downward: bool, track: usize) -> i64 {
    let track = track as i64;
    if downward {
        let active = taps.iter().map(|t| t.strap.y0).min().unwrap();
        active - p.bottom_first - track * p.track
    } else {
        let pad = taps.iter().map(|t| t.strap.y1).max().unwrap();
        pad + p.top_first + track * p.track
    }
}

fn via1_drop(layout: &mut Layout, p: &Pitch, tap: &Tap, y: i64, net: &str, downward: bool) {
    let x = tap.x;
    let pad = Rect::new(x - p.via1_pad_x, y - p.via1_pad_y, x + p.via1_pad_x, y + p.via1_pad_y);
    let link = if downward {
        Rect::new(tap.strap.x0, pad.y0, tap.strap.x1, tap.strap.y0.max(pad.y1))
    } else {
        Rect::new(tap.strap.x0, tap.strap.y1.min(pad.y0), tap.strap.x1, pad.y1)
    };
    layout.add(Layer::Metal1, link, Some(net));
    layout.add(Layer::Metal1, pad, Some(net));
    layout.add(Layer::Via1, Rect::new(x - p.via_half, y - p.via_half, x + p.via_half, y + p.via_half), Some(net));
}

fn island_width(p: &Pitch, island: &Island) -> i64 {
    let gates: i64 = island.units.iter().map(|u| (u.nets.len() as i64 - 1) * (u.length + p.inner_diffusion)).sum();
    gates + 2 * p.end_diffusion - p.inner_diffusion
}

fn row_width(p: &Pitch, islands: &[Island]) -> i64 {
    islands.iter().map(|i| island_width(p, i)).sum::<i64>() + (islands.len() as i64 - 1) * p.island_gap
}

// ============================================================================
// One row of islands; returns its taps with rows drawn from base_y upward
// ============================================================================

fn place_row(
    layout: &mut Layout,
    r: &Rules,
    p: &Pitch,
    islands: &[Island],
    base_x: i64,
    base_y: i64,
    trunk_nets: &[String],
) -> RowGeometry {
    // channel depth below the active from the number of routed source and drain nets
    let mut bottom_nets: Vec<String> = Vec::new();
    for island in islands {
        for net in island.nets() {
            if !bottom_nets.contains(&net) {
                bottom_nets.push(net);
            }
        }
    }
    let routed = bottom_nets
        .iter()
        .filter(|net| trunk_nets.contains(net) || islands.iter().flat_map(|i| i.nets()).filter(|n| n == *net).count() > 1)
        .count() as i64;
    let depth = if routed > 0 { p.bottom_first + (routed - 1) * p.track + p.via1_pad_y } else { p.strap_min };
    let active_y = base_y + depth;
    let tallest = islands.iter().map(|i| i.finger_width()).max().unwrap();
    let pad_y = active_y + tallest + p.pad_gap;
    let mos = islands[0].units[0].mos;

    let mut bottom = Vec::new();
    let mut top = Vec::new();
    let mut x = base_x;
    let mut row_active: Option<Rect> = None;
    for island in islands {
        let width = island.finger_width();
        let nets = island.nets();
        let gates: Vec<&Unit> = island.units.iter().flat_map(|u| std::iter::repeat(u).take(u.nets.len() - 1)).collect();
        let x_start = x;
        let mut cursor = x + p.end_diffusion;
        let mut gate_rects: Vec<Rect> = Vec::new();
        for unit in &gates {
            gate_rects.push(Rect::new(cursor, active_y, cursor + unit.length, active_y + width));
            cursor += unit.length + p.inner_diffusion;
        }
        let x_end = x_start + island_width(p, island);
        debug_assert_eq!(x_end, cursor - p.inner_diffusion + p.end_diffusion);
        let active = Rect::new(x_start, active_y, x_end, active_y + width);
        layout.add(Layer::Activ, active, None);
        row_active = Some(row_active.map_or(active, |a| a.union(&active)));

        // gates, poly pads and gate contacts
        let first_gate = layout.gates.len();
        for (unit, rect) in gates.iter().zip(&gate_rects) {
            let centre = rect.center_x();
            let pad_half = (p.pad / 2).max(rect.width() / 2);
            layout.add(Layer::GatPoly, Rect::new(rect.x0, active_y - r.poly_endcap, rect.x1, pad_y), Some(&unit.gate));
            layout.add(Layer::GatPoly, Rect::new(centre - pad_half, pad_y, centre + pad_half, pad_y + p.pad), Some(&unit.gate));
            let cont = Rect::new(centre - r.cont_size / 2, pad_y + r.poly_over_cont, centre + r.cont_size / 2, pad_y + r.poly_over_cont + r.cont_size);
            layout.add(Layer::Cont, cont, Some(&unit.gate));
            let metal = Rect::new(cont.x0, cont.y0 - r.metal1_endcap, cont.x1, cont.y1 + r.metal1_endcap);
            layout.add(Layer::Metal1, metal, Some(&unit.gate));
            top.push(Tap { net: unit.gate.clone(), x: centre, strap: metal });
            layout.gates.push(Gate {
                device: unit.device.clone(),
                dummy: unit.dummy,
                group: unit.group.clone(),
                mos: unit.mos,
                rect: *rect,
                net: unit.gate.clone(),
            });
        }

        // source and drain columns
        let contacts = contact_rows(r, width);
        for (index, net) in nets.iter().enumerate() {
            let left = if index == 0 { x_start } else { gate_rects[index - 1].x1 };
            let right = if index == gates.len() { x_end } else { gate_rects[index].x0 };
            let cont_x0 = if index == 0 { x_start + r.activ_over_cont } else { left + r.cont_gate_space };
            let column = Rect::new(cont_x0, active_y, cont_x0 + r.cont_size, active_y + width);
            for y in &contacts {
                layout.add(Layer::Cont, Rect::new(cont_x0, active_y + y, cont_x0 + r.cont_size, active_y + y + r.cont_size), Some(net));
            }
            let low = (contacts[0] - r.metal1_endcap).min(0);
            let high = (contacts.last().unwrap() + r.cont_size + r.metal1_endcap).max(width);
            let strap = Rect::new(column.x0, active_y + low, column.x1, active_y + high);
            layout.add(Layer::Metal1, strap, Some(net));
            bottom.push(Tap { net: net.clone(), x: column.center_x(), strap });
            layout.diffusions.push(DiffusionRegion {
                rect: Rect::new(left, active_y, right, active_y + width),
                net: net.clone(),
                left: if index == 0 { None } else { Some(first_gate + index - 1) },
                right: if index == gates.len() { None } else { Some(first_gate + index) },
            });
        }
        x = x_end + p.island_gap;
    }

    if mos == MosType::Pmos {
        let active = row_active.unwrap();
        layout.add(Layer::PSd, active.grow_xy(r.psd_over_pactiv, r.psd_over_gate), None);
    }
    let routed_gates = channel_nets(&top, trunk_nets).len() as i64;
    let pad_top = top.iter().map(|t| t.strap.y1).max().unwrap();
    let top_edge = if routed_gates > 0 {
        pad_top + p.top_first + (routed_gates - 1) * p.track + p.via1_pad_y
    } else {
        pad_top - p.pad + p.strap_min
    };
    RowGeometry { bottom, top, base_y, top_edge }
}

// Contact offsets from the active edge, spread as the kit's MOS cell spreads them
fn contact_rows(r: &Rules, width: i64) -> Vec<i64> {
    let pitch = r.cont_size + r.cont_space;
    let count = ((width - 2 * r.activ_over_cont + r.cont_space) / pitch).max(1);
    if count == 1 {
        return vec![snap_down((width - r.cont_size) / 2, r.grid)];
    }
    let spread = (width - 2 * r.activ_over_cont - count * r.cont_size) as f64 / (count - 1) as f64;
    (0..count)
        .map(|k| r.activ_over_cont + snap_down((k as f64 * (r.cont_size as f64 + spread)).floor() as i64, r.grid))
        .collect()
}

// ============================================================================
// Guard rings and taps
// ============================================================================

fn draw_ring(layout: &mut Layout, r: &Rules, diffusion: Diffusion, net: &str, inner: Rect, outer: Rect) {
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ];
    for side in &sides {
        layout.add(Layer::Activ, *side, Some(net));
        layout.add(Layer::Metal1, *side, Some(net));
        if diffusion == Diffusion::P {
            layout.add(Layer::PSd, side.grow(r.psd_over_ptap), Some(net));
        }
    }
    // Ring contacts at twice the minimum pitch keep the view small; the tie needs no more
    let pitch = 2 * (r.cont_size + r.cont_space);
    for side in &sides[..2] {
        for x in spread(side.x0 + r.activ_over_cont, side.x1 - r.activ_over_cont, r.cont_size, pitch, r.grid) {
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

fn draw_tap(layout: &mut Layout, r: &Rules, diffusion: Diffusion, net: &str, active: Rect) {
    layout.add(Layer::Activ, active, Some(net));
    layout.add(Layer::Metal1, active, Some(net));
    if diffusion == Diffusion::P {
        layout.add(Layer::PSd, active.grow(r.psd_over_ptap), Some(net));
    }
    let pitch = r.cont_size + r.cont_space;
    for x in spread(active.x0 + r.activ_over_cont, active.x1 - r.activ_over_cont, r.cont_size, pitch, r.grid) {
        let y = active.y0 + r.activ_over_cont;
        layout.add(Layer::Cont, Rect::new(x, y, x + r.cont_size, y + r.cont_size), Some(net));
    }
}

// Start positions of as many squares as fit in [start, end], centred, at least one pitch apart
fn spread(start: i64, end: i64, size: i64, pitch: i64, grid: i64) -> Vec<i64> {
    let span = end - start;
    if span < size {
        return Vec::new();
    }
    let count = (span - size) / pitch + 1;
    let used = (count - 1) * pitch + size;
    let offset = snap_down((span - used) / 2, grid);
    (0..count).map(|k| start + offset + k * pitch).collect()
}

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
        let mut seen = BTreeSet::new();
        for rect in rects {
            if seen.insert(rect) {
                merged.push(Shape { layer: key.0, rect, net: key.1.clone() });
            }
        }
    }
    merged
}
