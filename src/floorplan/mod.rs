// ----------------------------------------------------------------------------
// floorplan/mod.rs : rows of primitives in sections, closed by rings
// ----------------------------------------------------------------------------

mod crossing;
mod mirror;
mod route;
mod row;
mod strap;

use crate::Error;
use crate::desc::{Description, Diffusion, GroupKind, GuardKind, MosType};
use crate::geom::{Rect, bounding_box};
use crate::layout::{Instance, Layout, Ring};
use crate::primitive::guard_ring::GuardRing;
use crate::primitive::mirror::CurrentMirror;
use crate::primitive::pair::Pair;
use crate::primitive::pass_pair::PassPair;
use crate::primitive::tap::Tap;
use crate::primitive::{Island, Net, Pitch, Unit, chain, snap_down};
use crate::tech::{Layer, Tech};
use row::RowGeometry;

pub fn build(desc: &Description, tech: &Tech) -> Result<Layout, Error> {
    desc.check(tech)?;
    let mut layout = draw(desc, tech)?;
    layout.normalise();
    Ok(layout)
}

// Shapes as drawn, neither merged nor moved to the origin. The description is
// not checked here, and one that the check would refuse may panic or break
// the kit's rules.
pub fn draw(desc: &Description, tech: &Tech) -> Result<Layout, Error> {
    if desc.mirror.is_some() {
        return mirror::build(desc, tech);
    }
    if desc.strap.is_some() {
        return strap::build(desc, tech);
    }
    let rows: Vec<Vec<Island>> = desc.rows.iter().map(|row| chain(plain_units(desc, &row.items))).collect();
    let mut layout = Layout::new(&desc.cell.name);
    let stack = Stack { half: false, self_nets: Vec::new(), inner_trunks: Vec::new(), shields: Vec::new(), section_gap: None };
    stack.draw(desc, tech, &mut layout, rows, &[])?;
    layout.instances.extend(device_instances(desc));
    Ok(layout)
}

fn plain_units(desc: &Description, items: &[String]) -> Vec<Unit> {
    let mut units = Vec::new();
    for item in items {
        if let Some(group) = desc.group(item) {
            let a = desc.device(&group.devices[0]).unwrap();
            let b = desc.device(&group.devices[1]).unwrap();
            units.extend(match group.kind {
                GroupKind::Mirror => CurrentMirror { desc, group }.plain(),
                GroupKind::Matched if a.s == b.s => Pair { desc, group }.plain(),
                GroupKind::Matched => PassPair { desc, group }.plain(),
            });
        } else {
            let device = desc.device(item).unwrap();
            units.push(Unit::of(desc, device, crate::primitive::alternate(&device.s, &device.d, device.fingers), true));
        }
    }
    units
}

pub fn device_instances(desc: &Description) -> Vec<Instance> {
    desc.devices
        .iter()
        .map(|device| Instance {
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
        })
        .collect()
}

pub fn dummy_instances(desc: &Description, rows: &[Vec<Island>]) -> Vec<Instance> {
    let mut instances = Vec::new();
    for unit in rows.iter().flatten().flat_map(|i| i.units.iter()).filter(|u| u.dummy) {
        let bulk = desc.group(unit.group.as_deref().unwrap()).and_then(|g| desc.device(&g.devices[0])).unwrap().b.clone();
        instances.push(Instance {
            name: unit.device.clone(),
            mos: unit.mos,
            d: unit.nets[1].to_string(),
            g: unit.gate.to_string(),
            s: unit.nets[0].to_string(),
            b: bulk,
            w: unit.finger_width,
            l: unit.length,
            fingers: 1,
            dummy: true,
        });
    }
    instances
}

// ============================================================================
// Row stack
// ============================================================================

// How a stack is drawn. A half stack ends at the axis x = 0 and draws only the
// left half of its rings; nets in `self_nets` map onto themselves and may reach
// the axis, and `inner_trunks` take the trunk slots nearest it, in that order.
pub struct Stack {
    pub half: bool,
    pub self_nets: Vec<Net>,
    pub inner_trunks: Vec<Net>,
    // supply trunks that run the length of the nets they shield
    pub shields: Vec<(Net, Vec<Net>)>,
    pub section_gap: Option<i64>,
}

pub struct Drawn {
    pub rows: Vec<RowGeometry>,
    pub trunks: std::collections::BTreeMap<Net, i64>,
    pub sections: Vec<(MosType, Rect)>,
}

impl Stack {
    // `mirrored` holds the rows of the other half of a mirrored cell, whose
    // heights each row shares
    pub fn draw(&self, desc: &Description, tech: &Tech, layout: &mut Layout, rows: Vec<Vec<Island>>, mirrored: &[Vec<Island>]) -> Result<Drawn, Error> {
        let r = &tech.rules;
        let p = Pitch::new(r);
        let sections = self.sections(desc, rows.clone());
        let mirrored = self.sections(desc, mirrored.to_vec());
        let trunk_nets = route::trunk_nets(desc, &sections);
        // in a half, a supply used only inside its own ring reaches it on Metal2 and needs no trunk
        let local = |net: &Net| {
            let ring = desc.guards.iter().find(|g| g.kind == GuardKind::Ring && &g.net == net);
            ring.is_some_and(|g| {
                let elsewhere = sections.iter().filter(|(mos, _)| *mos != g.diffusion.biases()).flat_map(|(_, rows)| rows.iter().flatten());
                !elsewhere.flat_map(|i| i.units.iter()).any(|u| &u.gate == net || u.nets.contains(net))
            })
        };
        let shielding = |net: &Net| self.shields.iter().any(|(shield, _)| shield == net);
        let trunks: Vec<Net> = trunk_nets.iter().filter(|n| !(self.half && local(n)) || shielding(n)).cloned().collect();
        // in a half, a net that maps onto itself and has no trunk still needs a track, which meets its mirror on the axis
        let mut routed = trunk_nets.clone();
        if self.half {
            routed.extend(self.self_nets.iter().filter(|n| !trunk_nets.contains(n)).cloned());
        }
        let (geometry, boxes) = self.place_sections(desc, layout, tech, &p, (&sections, &mirrored), &routed);
        let stubs = self.draw_guards(desc, tech, &p, layout, &boxes);
        let trunks = route::route(self, desc, tech, &p, layout, &trunks, &geometry, &stubs)?;

        for ring in &layout.rings.clone() {
            if ring.diffusion == Diffusion::N {
                layout.add(Layer::NWell, ring.outer.union(&ring.inner).grow(r.nwell_over_ntap), Some(&ring.net));
            }
        }
        layout.instances.extend(dummy_instances(desc, &rows));
        Ok(Drawn { rows: geometry, trunks, sections: boxes })
    }

    // Rows by section, nmos below pmos
    fn sections(&self, desc: &Description, rows: Vec<Vec<Island>>) -> Vec<(MosType, Vec<Vec<Island>>)> {
        let mut sections = Vec::new();
        for mos in [MosType::Nmos, MosType::Pmos] {
            let chosen: Vec<Vec<Island>> = rows.iter().filter(|islands| islands.first().is_some_and(|i| i.mos() == mos)).cloned().collect();
            let has_guard = desc.guards.iter().any(|g| g.diffusion.biases() == mos);
            if !chosen.is_empty() || has_guard {
                sections.push((mos, chosen));
            }
        }
        sections
    }

    // Left end of a row: centred in a plain stack, ending at the axis in a half stack
    fn row_x(&self, p: &Pitch, islands: &[Island], widest: i64, grid: i64) -> i64 {
        let width = row_width(p, islands);
        if !self.half {
            return snap_down((widest - width) / 2, grid);
        }
        if islands.last().unwrap().units.last().unwrap().axis_end {
            // the last contact column is centred on the axis and the mirror completes the diffusion
            let beyond = p.cont_edge + p.cont / 2;
            beyond - width
        } else {
            -(p.island_gap / 4) - width
        }
    }

    // Net of the ring around a section, when that ring is closed and so has a side below the first row
    fn ring_net(&self, desc: &Description, sections: &[(MosType, Vec<Vec<Island>>)], index: usize) -> Option<Net> {
        let mos = sections[index].0;
        desc.guards.iter().find(|g| g.kind == GuardKind::Ring && g.diffusion.biases() == mos).map(|g| Net::from(&g.net))
    }

    fn place_sections(
        &self,
        desc: &Description,
        layout: &mut Layout,
        tech: &Tech,
        p: &Pitch,
        (sections, mirrored): (&[(MosType, Vec<Vec<Island>>)], &[(MosType, Vec<Vec<Island>>)]),
        trunk_nets: &[Net],
    ) -> (Vec<RowGeometry>, Vec<(MosType, Rect)>) {
        let r = &tech.rules;
        let mut geometry: Vec<RowGeometry> = Vec::new();
        let mut boxes = Vec::new();
        let mut cursor = 0i64;
        for (index, (_, rows)) in sections.iter().enumerate() {
            let marks = (layout.shapes.len(), layout.gates.len(), geometry.len());
            let widest = rows.iter().map(|islands| row_width(p, islands)).max().unwrap_or(0);
            // the first row of a section ties its supply straps to the ring side below it
            let tied = self.ring_net(desc, sections, index);
            for (number, islands) in rows.iter().enumerate() {
                let ring = tied.as_deref().filter(|_| self.half);
                let others = mirrored.get(index).and_then(|(_, rows)| rows.get(number)).map_or(&[][..], |islands| islands.as_slice());
                let plan = row::plan(r, p, islands, others, trunk_nets, (if number == 0 { tied.as_deref() } else { None }, ring));
                let active_y = match geometry.get(marks.2..).and_then(|placed| placed.last()) {
                    Some(below) => row::stack_on(r, below, &plan),
                    None => cursor - plan.low.poly.min(plan.low.metal1).min(plan.low.metal2),
                };
                let x = self.row_x(p, islands, widest, r.grid);
                let mut placed = row::draw(layout, r, p, &plan, x, active_y);
                placed.ring = tied.clone();
                geometry.push(placed);
            }
            // pSD of stacked rows is one region, because rows stack closer than the pSD space
            let implant: Vec<Rect> = layout.shapes[marks.0..].iter().filter(|s| s.layer == Layer::PSd).map(|s| s.rect).collect();
            if let Some(region) = bounding_box(implant.iter()).filter(|_| implant.len() > 1) {
                let section = layout.shapes.split_off(marks.0);
                layout.shapes.extend(section.into_iter().filter(|s| s.layer != Layer::PSd));
                layout.add(Layer::PSd, region, None);
            }
            let drawn = bounding_box(layout.shapes[marks.0..].iter().map(|s| &s.rect));
            let placed = &geometry[marks.2..];
            let content = match (drawn, placed.first(), placed.last()) {
                (Some(shapes), Some(first), Some(last)) => shapes.union(&Rect::new(shapes.x0, first.span().0, shapes.x1, last.span().1)),
                _ => Rect::new(-p.empty_ring, cursor, if self.half { 0 } else { p.empty_ring }, cursor + p.empty_ring),
            };
            let lift = cursor + p.ring_width + p.ring_margin - content.y0;
            layout.lift(marks.0, marks.1, lift);
            for row in &mut geometry[marks.2..] {
                row.shift(lift);
            }
            let mut inner = content.shift(0, lift).grow(p.ring_margin);
            if self.half {
                inner.x1 = -inner.x0;
            }
            boxes.push((rows.first().map_or(MosType::Nmos, |r| r[0].mos()), inner));
            cursor = inner.y1 + p.ring_width + self.section_gap.unwrap_or(p.section_gap);
        }
        // a section without rows takes its type from its guard
        for (index, (mos, _)) in sections.iter().enumerate() {
            boxes[index].0 = *mos;
        }
        (geometry, boxes)
    }

    // Rings and taps, with the side that feeds each supply trunk
    fn draw_guards(&self, desc: &Description, tech: &Tech, p: &Pitch, layout: &mut Layout, boxes: &[(MosType, Rect)]) -> Vec<(Net, Rect)> {
        let r = &tech.rules;
        let mut stubs = Vec::new();
        for guard in &desc.guards {
            let mos = guard.diffusion.biases();
            let inner = boxes.iter().find(|(m, _)| *m == mos).map(|(_, b)| *b).unwrap();
            match guard.kind {
                GuardKind::Ring => {
                    let outer = inner.grow(p.ring_width);
                    GuardRing { diffusion: guard.diffusion, net: &guard.net, inner, outer, half: self.half }.draw(layout, r);
                    layout.rings.push(Ring { diffusion: guard.diffusion, kind: GuardKind::Ring, net: guard.net.clone(), outer, inner });
                    let side = match guard.diffusion {
                        Diffusion::P => Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
                        Diffusion::N => Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
                    };
                    stubs.push((Net::from(&guard.net), side));
                }
                GuardKind::Tap => {
                    let active = match guard.diffusion {
                        Diffusion::P => Rect::new(inner.x0, inner.y0 - p.ring_width, inner.x1, inner.y0),
                        Diffusion::N => Rect::new(inner.x0, inner.y1, inner.x1, inner.y1 + p.ring_width),
                    };
                    Tap { diffusion: guard.diffusion, net: &guard.net, active }.draw(layout, r);
                    layout.rings.push(Ring { diffusion: guard.diffusion, kind: GuardKind::Tap, net: guard.net.clone(), outer: active, inner });
                    stubs.push((Net::from(&guard.net), active));
                }
            }
        }
        stubs
    }
}

pub fn row_width(p: &Pitch, islands: &[Island]) -> i64 {
    islands.iter().map(|i| i.width(p)).sum::<i64>() + (islands.len() as i64 - 1) * p.island_gap
}

