// ----------------------------------------------------------------------------
// strap.rs : strap row test cell, with one device of each type
// ----------------------------------------------------------------------------

use super::device_instances;
use super::row;
use crate::Error;
use crate::desc::{Description, MosType};
use crate::geom::Rect;
use crate::layout::{Layout, PinShape};
use crate::primitive::strap_row::StrapRow;
use crate::primitive::{Island, Pitch, Unit, alternate, snap_down};
use crate::tech::{Layer, Tech};

// The strap row at the bottom, and above its first column the pmos, centred
// on the well window and in a well joined to it, with the nmos to its right.
// Every drain, gate and source is labelled as a pin on its own Metal1.
pub fn build(desc: &Description, tech: &Tech) -> Result<Layout, Error> {
    let r = &tech.rules;
    let p = Pitch::new(r);
    let strap = desc.strap.as_ref().unwrap();
    let nm = |um: f64| (um * 1000.0).round() as i64;
    let well = (nm(strap.well[0]), nm(strap.well[1]));
    let mut layout = Layout::new(&desc.cell.name);
    let drawn = StrapRow { columns: strap.columns, pitch: nm(strap.pitch), well, ground: &strap.ground, power: &strap.power }.draw(&mut layout, r);
    for (net, rail) in [(&strap.ground, drawn.ground), (&strap.power, drawn.power)] {
        pin(desc, &mut layout, net, rail)?;
    }

    // devices, each an island of its own
    let island = |mos: MosType| {
        desc.devices.iter().find(|d| d.mos == mos).map(|device| vec![Island { units: vec![Unit::of(desc, device, alternate(&device.s, &device.d, device.fingers), true)] }])
    };
    let (nmos, pmos) = (island(MosType::Nmos), island(MosType::Pmos));
    let window = drawn.wells[0];

    // a pmos well wider than the window stands on a neck, so that it keeps the
    // well space to the windows beside it
    let pmos_box = pmos.as_ref().map(|islands| islands[0].width(&p) + 2 * r.nwell_over_pactiv);
    let neck = if pmos_box.is_some_and(|width| width > window.width()) { r.nwell_space } else { 0 };
    let plans: Vec<row::RowPlan> = [&pmos, &nmos].into_iter().flatten().map(|islands| row::plan(r, &p, islands, &[], &[], (None, None))).collect();
    let metal = plans.iter().map(|plan| drawn.power.y1 + r.metal1_space - plan.low.metal1).max().unwrap_or(0);
    let well_clearance = if pmos.is_some() { neck + r.nwell_over_pactiv } else { 0 }.max(if nmos.is_some() { r.nwell_ntap_space } else { 0 });
    let active_y = crate::primitive::snap_up((window.y1 + well_clearance).max(metal), r.grid);

    let mut x = window.center_x();
    for plan in &plans {
        let islands = plan.islands;
        let width = islands[0].width(&p);
        let start = match islands[0].mos() {
            MosType::Pmos => snap_down(x - width / 2, r.grid),
            MosType::Nmos if pmos.is_some() => x,
            MosType::Nmos => snap_down(nm(strap.pitch) - width / 2, r.grid),
        };
        let placed = row::draw(&mut layout, r, &p, plan, start, active_y);
        if islands[0].mos() == MosType::Pmos {
            let active = Rect::new(start, active_y, start + width, active_y + islands[0].body_width(&p));
            let well_box = active.grow(r.nwell_over_pactiv);
            layout.add(Layer::NWell, well_box, Some(&strap.power));
            let neck_x = (well_box.x0.max(window.x0), well_box.x1.min(window.x1));
            layout.add(Layer::NWell, Rect::new(neck_x.0, window.y1, neck_x.1, well_box.y0), Some(&strap.power));
            x = well_box.x1 + r.nwell_ntap_space;
        }

        // straps reach the Metal1 area rule downwards, as the row plan allows for
        for terminal in &placed.bottom {
            let strap_rect = terminal.strap;
            let whole = Rect::new(strap_rect.x0, strap_rect.y0.min(strap_rect.y1 - p.strap_min), strap_rect.x1, strap_rect.y1);
            layout.add(Layer::Metal1, whole, Some(&terminal.net));
            pin(desc, &mut layout, &terminal.net, whole)?;
        }
        for terminal in &placed.top {
            pin(desc, &mut layout, &terminal.net, terminal.strap)?;
        }
    }
    layout.instances.extend(device_instances(desc));
    Ok(layout)
}

fn pin(desc: &Description, layout: &mut Layout, net: &str, rect: Rect) -> Result<(), Error> {
    let direction = desc
        .pins
        .iter()
        .find(|p| p.name == net)
        .map(|p| p.direction)
        .ok_or_else(|| Error::new(desc.source.clone(), format!("net.{net}"), "a strap cell labels each terminal as a pin, and this net is none".into()))?;
    layout.pins.push(PinShape { name: net.to_string(), direction, layer: Layer::Metal1, rect });
    Ok(())
}
