// ----------------------------------------------------------------------------
// mos.rs : one island of fingers with contacts and gate pads
// ----------------------------------------------------------------------------

use super::{Island, Net, Pitch, snap_down};
use crate::geom::Rect;
use crate::layout::{Gate, Layout};
use crate::tech::{Layer, Rules};

// A Metal1 terminal that routing reaches: a diffusion strap or a gate pad
#[derive(Clone, Debug)]
pub struct Terminal {
    pub net: Net,
    pub x: i64,
    pub strap: Rect,
}

pub struct DrawnIsland {
    pub active: Rect,
    pub diffusion: Vec<Terminal>,
    pub gates: Vec<Terminal>,
}

// Contact offsets from the active edge, spread as the kit's MOS cell spreads them
pub fn contact_rows(r: &Rules, width: i64) -> Vec<i64> {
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

// Gate rectangles of an island whose active starts at x_start
pub fn gate_rects(p: &Pitch, island: &Island, x_start: i64, active_y: i64) -> Vec<(usize, Rect)> {
    let mut cursor = x_start + p.cont_edge + p.cont;
    let mut rects = Vec::new();
    for (index, unit) in island.units.iter().enumerate() {
        let gap = p.contact_gap(unit.finger_width);
        let y = active_y + p.finger_offset(unit.finger_width);
        for _ in 0..unit.gates() {
            cursor += gap;
            rects.push((index, Rect::new(cursor, y, cursor + unit.length, y + unit.finger_width)));
            cursor += unit.length + gap + p.cont;
        }
    }
    rects
}

// Fingers of one or more devices on one active, sharing diffusion
pub struct Mos<'a> {
    pub island: &'a Island,
}

impl Mos<'_> {
    pub fn devices(&self) -> Vec<String> {
        let mut names: Vec<String> = self.island.units.iter().map(|u| u.device.clone()).collect();
        names.dedup();
        names
    }

    // Left active edge at x_start; gate pads sit at pad_y
    pub fn draw(&self, layout: &mut Layout, r: &Rules, p: &Pitch, x_start: i64, active_y: i64, pad_y: i64) -> DrawnIsland {
        draw_island(layout, r, p, self.island, x_start, active_y, pad_y)
    }
}

fn draw_island(layout: &mut Layout, r: &Rules, p: &Pitch, island: &Island, x_start: i64, active_y: i64, pad_y: i64) -> DrawnIsland {
    let nets = island.nets();
    let gates = gate_rects(p, island, x_start, active_y);
    let x_end = x_start + island.width(p);
    let active = Rect::new(x_start, active_y, x_end, active_y + island.body_width(p));

    // gates, poly pads and gate contacts
    let mut pads: Vec<(Net, i64, Rect, Rect)> = Vec::new();
    for (index, rect) in &gates {
        let unit = &island.units[*index];
        let rect = *rect;
        layout.add(Layer::Activ, rect, None);
        let centre = rect.center_x();
        let pad_half = (p.pad / 2).max(rect.width() / 2);
        layout.add(Layer::GatPoly, Rect::new(rect.x0, rect.y0 - r.poly_endcap, rect.x1, pad_y), Some(&unit.gate));
        let cont = Rect::new(centre - r.cont_size / 2, pad_y + r.poly_over_cont, centre + r.cont_size / 2, pad_y + r.poly_over_cont + r.cont_size);
        layout.add(Layer::Cont, cont, Some(&unit.gate));
        let poly = Rect::new(centre - pad_half, pad_y, centre + pad_half, pad_y + p.pad);
        let metal = Rect::new(centre - p.gate_metal / 2, cont.center_y() - p.gate_metal / 2, centre + p.gate_metal / 2, cont.center_y() + p.gate_metal / 2);
        pads.push((unit.gate.clone(), centre, poly, metal));
        layout.gates.push(Gate { device: unit.device.clone(), dummy: unit.dummy, mos: unit.mos, rect, net: unit.gate.to_string() });
    }

    // neighbouring pads of one gate net form one strap on poly and on Metal1, reached at its first gate
    let mut gate_taps = Vec::new();
    for run in pads.chunk_by(|a, b| a.0 == b.0) {
        let (net, centre, poly, metal) = run[0].clone();
        let (last_poly, last_metal) = (run[run.len() - 1].2, run[run.len() - 1].3);
        layout.add(Layer::GatPoly, poly.union(&last_poly), Some(&net));
        layout.add(Layer::Metal1, metal.union(&last_metal), Some(&net));
        gate_taps.push(Terminal { net, x: centre, strap: metal });
    }

    // source and drain columns
    let mut diffusion = Vec::new();
    for (index, net) in nets.iter().enumerate() {
        let left = if index == 0 { x_start } else { gates[index - 1].1.x1 };
        let right = if index == gates.len() { x_end } else { gates[index].1.x0 };
        let width_left = (index > 0).then(|| gates[index - 1].1.height());
        let width_right = gates.get(index).map(|g| g.1.height());
        let parts = diffusion_parts(r, p, (left, right), (width_left, width_right));
        for part in &parts {
            layout.add(Layer::Activ, part.shift(0, active_y), None);
        }
        let mut narrowest = width_left.into_iter().chain(width_right).min().unwrap();
        if index == gates.len() {
            narrowest = narrowest.min(island.units.last().unwrap().axis_width.unwrap_or(narrowest));
        }
        let contacts = contact_rows(r, p.body(narrowest));
        let cont_x0 = match width_left {
            None => x_start + r.activ_over_cont,
            Some(width) => left + p.contact_gap(width),
        };
        for y in &contacts {
            layout.add(Layer::Cont, Rect::new(cont_x0, active_y + y, cont_x0 + r.cont_size, active_y + y + r.cont_size), Some(net));
        }
        // Metal1 over the contacts and the whole column, as the kit's MOS cell draws it
        let widest = width_left.into_iter().chain(width_right).max().unwrap();
        let finger = p.finger_offset(widest);
        let low = (contacts[0] - r.metal1_endcap).min(finger);
        let high = (contacts.last().unwrap() + r.cont_size + r.metal1_endcap).max(finger + widest);
        let strap = Rect::new(cont_x0 - r.metal1_over_cont, active_y + low, cont_x0 + r.cont_size + r.metal1_over_cont, active_y + high);
        layout.add(Layer::Metal1, strap, Some(net));
        diffusion.push(Terminal { net: net.clone(), x: strap.center_x(), strap });
    }
    DrawnIsland { active, diffusion, gates: gate_taps }
}

// A contact column takes the width of its wider gate, or of a contact with
// its enclosure where both are narrower, and steps down to each narrower gate
// the poly-to-active space before it. Parts are relative to the active's
// bottom edge, the column itself last.
fn diffusion_parts(r: &Rules, p: &Pitch, (left, right): (i64, i64), (width_left, width_right): (Option<i64>, Option<i64>)) -> Vec<Rect> {
    let widths: Vec<i64> = width_left.into_iter().chain(width_right).collect();
    let narrowest = *widths.iter().min().unwrap();
    let body = widths.iter().copied().max().unwrap().max(p.body(narrowest));
    let step = |x0: i64, x1: i64, width: i64| {
        let y = p.finger_offset(width);
        Rect::new(x0, y, x1, y + width)
    };
    let mut parts = Vec::new();
    let (mut x0, mut x1) = (left, right);
    if let Some(width) = width_left.filter(|&w| w < body) {
        parts.push(step(left, left + r.poly_activ_space, width));
        x0 = left + r.poly_activ_space;
    }
    if let Some(width) = width_right.filter(|&w| w < body) {
        parts.push(step(right - r.poly_activ_space, right, width));
        x1 = right - r.poly_activ_space;
    }
    parts.push(Rect::new(x0, 0, x1, body));
    parts
}
