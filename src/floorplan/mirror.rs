// ----------------------------------------------------------------------------
// mirror.rs : cells drawn as two halves mirrored about a vertical axis
// ----------------------------------------------------------------------------

use super::crossing::{self, CrossingPlan};
use super::{Stack, device_instances};
use crate::Error;
use crate::desc::{CROSS, Description, Diffusion, Mirror, Row};
use crate::geom::Rect;
use crate::layout::{Label, Layout, PinShape};
use crate::primitive::pair::Pair;
use crate::primitive::pass_pair::PassPair;
use crate::primitive::{Island, Net, Pitch, Unit, alternate, chain};
use crate::tech::{Layer, Tech};

pub fn build(desc: &Description, tech: &Tech) -> Result<Layout, Error> {
    let mirror = desc.mirror.as_ref().unwrap();
    let p = Pitch::new(&tech.rules);
    let mut left_rows = half_rows(desc, mirror, true)?;
    let mut right_rows = half_rows(desc, mirror, false)?;
    share_axis_widths(&mut left_rows, &mut right_rows);
    let crossings = crossing_pairs(mirror, &left_rows);
    let stack = Stack {
        half: true,
        self_nets: mirror.own.iter().map(Net::from).collect(),
        inner_trunks: inner_trunks(mirror, &crossings),
        shields: match crossings.first() {
            Some([a, b]) => mirror.shield.iter().map(|net| (Net::from(net), vec![Net::from(a), Net::from(b)])).collect(),
            None => Vec::new(),
        },
        section_gap: Some(crossing::gap(tech, &p, crossings.len())),
    };

    let mut layout = Layout::new(&desc.cell.name);
    let drawn = stack.draw(desc, tech, &mut layout, left_rows.clone(), &right_rows)?;
    let mut right = Layout::new(&desc.cell.name);
    stack.draw(desc, tech, &mut right, right_rows, &left_rows)?;
    exchange(&mut right, mirror);
    right.reflect();

    layout.shapes.append(&mut right.shapes);
    layout.gates.append(&mut right.gates);
    layout.instances.append(&mut right.instances);
    layout.instances.splice(0..0, device_instances(desc));
    let mut pins: Vec<PinShape> = layout.pins.drain(..).chain(right.pins.drain(..)).filter(|pin| mirror.partner(&pin.name) != Some(pin.name.as_str())).collect();
    layout.pins.append(&mut pins);

    if !crossings.is_empty() {
        let refuse = |reason: &str| Error::new(desc.source.clone(), "mirror.pairs", reason.to_string());
        let plan = CrossingPlan::new(&drawn, &crossings, p.ring_width, &substrate_net(desc)?)
            .ok_or_else(|| refuse("partner nets cross the axis between the nmos and pmos sections, and this cell lacks one of them"))?;
        crossing::draw(tech, &p, &mut layout, &plan);
    }
    axis_pins(desc, tech, &p, &mut layout)?;
    label_nets(desc, &mut layout);
    layout.axis = Some(0);
    Ok(layout)
}

// The substrate ring's net, which bounds the crossing channel
fn substrate_net(desc: &Description) -> Result<String, Error> {
    desc.guards
        .iter()
        .find(|g| g.diffusion == Diffusion::P)
        .map(|g| g.net.clone())
        .ok_or_else(|| Error::new(desc.source.clone(), "guard", "a mirrored cell needs a substrate ring, whose net bounds its crossing channel".into()))
}

// ============================================================================
// Halves
// ============================================================================

// Rows of one half, bottom to top, each placed from its outer end to the axis.
// The right half is built from its own devices with their nets exchanged, so
// that both halves read alike and are drawn alike.
fn half_rows(desc: &Description, mirror: &Mirror, left: bool) -> Result<Vec<Vec<Island>>, Error> {
    let mut rows = Vec::new();
    for (index, row) in desc.rows.iter().enumerate() {
        let refuse = |reason: String| Error::new(desc.source.clone(), format!("row[{index}]"), reason);
        if let Some(group) = row.centre.iter().find_map(|item| desc.group(item).filter(|g| g.pattern == CROSS)) {
            let count = group.dummies as usize;
            let base = if left { 0 } else { 2 * count };
            for upper in [false, true] {
                let offset = base + if upper { 0 } else { count };
                rows.push(Pair { desc, group }.cross_half(upper, left, offset));
            }
            continue;
        }
        let mut units = side_units(desc, row, left).map_err(refuse)?;
        units.reverse();
        if let Some(item) = row.centre.first() {
            units.extend(centre_units(desc, item, left).map_err(refuse)?);
        }
        rows.push(units);
    }
    if !left {
        for units in &mut rows {
            for unit in units.iter_mut() {
                unit.gate = partner_net(mirror, &unit.gate);
                unit.nets = unit.nets.iter().map(|n| partner_net(mirror, n)).collect();
            }
        }
    }
    Ok(rows.into_iter().map(chain).collect())
}

// A diffusion shared across the axis takes the contacts of its narrower gate
// in both halves, so that the two halves draw the same contacts there
fn share_axis_widths(left: &mut [Vec<Island>], right: &mut [Vec<Island>]) {
    for (left_row, right_row) in left.iter_mut().zip(right.iter_mut()) {
        let ends = (left_row.last_mut().and_then(|i| i.units.last_mut()), right_row.last_mut().and_then(|i| i.units.last_mut()));
        if let (Some(a), Some(b)) = ends
            && a.axis_end
            && b.axis_end
        {
            let width = a.finger_width.min(b.finger_width);
            a.axis_width = Some(width);
            b.axis_width = Some(width);
        }
    }
}

fn partner(mirror: &Mirror, net: &str) -> String {
    mirror.partner(net).unwrap_or(net).to_string()
}

fn partner_net(mirror: &Mirror, net: &Net) -> Net {
    Net::from(mirror.partner(net).unwrap_or(net))
}

// Devices of one side, listed from the axis outward. A device named on both
// sides is split, half of its fingers in each.
fn side_units(desc: &Description, row: &Row, left: bool) -> Result<Vec<Unit>, String> {
    let (own, other) = if left { (&row.left, &row.right) } else { (&row.right, &row.left) };
    if own.len() != other.len() {
        return Err(format!("left has {} slots and right has {}; each slot needs its mirror", row.left.len(), row.right.len()));
    }
    let mut units = Vec::new();
    for (index, name) in own.iter().enumerate() {
        let device = desc.device(name).ok_or_else(|| format!("{name} is not a device; only devices take side slots"))?;
        let fingers = if other[index] == *name {
            if device.fingers % 2 != 0 {
                return Err(format!("{name} is split across the axis and needs an even finger count"));
            }
            device.fingers / 2
        } else {
            device.fingers
        };
        units.push(Unit::of(desc, device, alternate(&device.s, &device.d, fingers), true));
    }
    Ok(units)
}

// The half of a centre item next to the axis, outer end first
fn centre_units(desc: &Description, item: &str, left: bool) -> Result<Vec<Unit>, String> {
    if let Some(group) = desc.group(item) {
        let count = group.dummies as usize;
        return Ok(PassPair { desc, group }.mirrored_half(left, if left { 0 } else { count }));
    }
    let device = desc.device(item).ok_or_else(|| format!("no device or group named {item}"))?;
    if device.fingers % 2 != 0 {
        return Err(format!("{item} is centred on the axis and needs an even finger count"));
    }
    let mut nets = alternate(&device.s, &device.d, device.fingers);
    nets.truncate(device.fingers as usize / 2 + 1);
    let mut unit = Unit::of(desc, device, nets, false);
    unit.axis_end = true;
    Ok(vec![unit])
}

// Trunk slots from the axis outward: the crossing pairs in order, the first
// pair with its shields beside the axis and between the partners
fn inner_trunks(mirror: &Mirror, crossings: &[[String; 2]]) -> Vec<Net> {
    let mut order = Vec::new();
    for (index, [a, b]) in crossings.iter().enumerate() {
        let shields = if index == 0 { mirror.shield.as_slice() } else { &[] };
        let (beside, between) = match shields {
            [between] => (None, Some(between)),
            [beside, between] => (Some(beside), Some(between)),
            _ => (None, None),
        };
        // a shield between the partners keeps one free slot on each side
        order.extend(beside.map(Net::from));
        order.push(Net::from(a));
        if let Some(net) = between {
            order.extend([Net::from(""), Net::from(net), Net::from("")]);
        }
        order.push(Net::from(b));
    }
    order
}

// Pairs of partner nets that both reach the left half, and so cross the axis
fn crossing_pairs(mirror: &Mirror, rows: &[Vec<Island>]) -> Vec<[String; 2]> {
    let present = |net: &str| rows.iter().flatten().flat_map(|i| i.units.iter()).any(|u| u.gate == net || u.nets.iter().any(|n| n == net));
    mirror.pairs.iter().filter(|[a, b]| present(a) && present(b)).cloned().collect()
}

// ============================================================================
// Joining the halves
// ============================================================================

fn exchange(layout: &mut Layout, mirror: &Mirror) {
    for shape in &mut layout.shapes {
        if let Some(net) = &shape.net {
            shape.net = Some(partner(mirror, net));
        }
    }
    for gate in &mut layout.gates {
        gate.net = partner(mirror, &gate.net);
    }
    for instance in &mut layout.instances {
        for net in [&mut instance.d, &mut instance.g, &mut instance.s, &mut instance.b] {
            *net = partner(mirror, net);
        }
    }
    for pin in &mut layout.pins {
        pin.name = partner(mirror, &pin.name);
    }
}

// A pin whose net maps onto itself is one Metal3 stub on the axis, over a
// track of that net that crosses it
fn axis_pins(desc: &Description, tech: &Tech, p: &Pitch, layout: &mut Layout) -> Result<(), Error> {
    let r = &tech.rules;
    let mirror = desc.mirror.as_ref().unwrap();
    for pin in desc.pins.iter().filter(|pin| mirror.partner(&pin.name) == Some(pin.name.as_str())) {
        let track = layout
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Metal2 && s.net.as_deref() == Some(pin.name.as_str()) && s.rect.x0 < 0 && s.rect.x1 >= 0)
            .map(|s| s.rect)
            .min_by_key(|rect| (rect.y0, rect.x0))
            .ok_or_else(|| Error::new(desc.source.clone(), format!("pin.{}", pin.name), "no track of the net reaches the axis to carry its pin".into()))?;
        let y = track.center_y();
        layout.add(Layer::Via2, Rect::new(-p.via_half, y - p.via_half, p.via_half, y + p.via_half), Some(&pin.name));
        let rect = Rect::new(-r.metaln_width / 2, y - p.metal_min / 2, r.metaln_width / 2, y + p.metal_min / 2);
        layout.add(Layer::Metal3, rect, Some(&pin.name));
        layout.pins.push(PinShape { name: pin.name.clone(), direction: pin.direction, layer: Layer::Metal3, rect });
    }
    Ok(())
}

// Every net that is not a pin gets its name on the text layer of one of its
// Metal1 shapes, so that the extraction keeps the name
fn label_nets(desc: &Description, layout: &mut Layout) {
    let mut nets: Vec<&str> = desc.devices.iter().flat_map(|d| [d.d.as_str(), d.g.as_str(), d.s.as_str(), d.b.as_str()]).collect();
    nets.sort();
    nets.dedup();
    for net in nets.into_iter().filter(|n| !desc.pins.iter().any(|p| p.name == *n)) {
        let shape = layout
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Metal1 && s.net.as_deref() == Some(net))
            .min_by_key(|s| (s.rect.x0, s.rect.y0));
        if let Some(shape) = shape {
            layout.labels.push(Label { net: net.to_string(), layer: Layer::Metal1, x: shape.rect.center_x(), y: shape.rect.center_y() });
        }
    }
}
