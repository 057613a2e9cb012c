// ----------------------------------------------------------------------------
// emit.rs : SPICE, GDS and LEF views of a layout
// ----------------------------------------------------------------------------

use std::fmt::Write as _;

use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsProperty, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint,
    LefPort, LefShape,
};

use crate::Error;
use crate::desc::{Description, Direction};
use crate::geom::{Rect, bounding_box};
use crate::layout::Layout;
use crate::tech::{Layer, Purpose, Tech};

mod contact;
mod half;

pub use half::name as half_cell_name;

use contact::{ContactCell, arrays};
pub use contact::CONTACT_CELLS;

// ============================================================================
// SPICE
// ============================================================================

pub fn spice(layout: &Layout, desc: &Description) -> String {
    let mut text = String::new();
    let ports: Vec<&str> = desc.pins.iter().map(|p| p.name.as_str()).collect();
    let _ = writeln!(text, "* {} : written by thicket from {}", layout.name, desc.label);
    let _ = writeln!(text, ".subckt {} {}", layout.name, ports.join(" "));
    for device in &layout.instances {
        let _ = writeln!(
            text,
            "X{} {} {} {} {} {} w={}u l={}u ng={} m=1",
            device.name,
            device.d,
            device.g,
            device.s,
            device.b,
            device.mos.model(),
            device.w as f64 / 1000.0,
            device.l as f64 / 1000.0,
            device.fingers
        );
    }
    let _ = writeln!(text, ".ends {}", layout.name);
    text
}

// ============================================================================
// GDS
// ============================================================================

// Fixed stamp, so that one description always gives the same bytes
fn stamp() -> GdsDateTimes {
    let time = GdsDateTime { year: 70, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: time.clone(), accessed: time }
}

pub fn gds_library(name: &str, structs: Vec<GdsStruct>) -> GdsLibrary {
    let mut library = GdsLibrary::new(name);
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.dates = stamp();
    library.structs = structs;
    library
}

pub fn gds(layout: &Layout, tech: &Tech) -> Result<Vec<u8>, Error> {
    let refuse = |reason: String| Error::new(layout.name.clone(), "gds", reason);
    let mut cell = GdsStruct::new(layout.name.as_str());
    cell.dates = stamp();

    // A mirrored cell draws its left half once and places it twice
    let mut cuts: Vec<ContactCell> = CONTACT_CELLS.iter().map(|&(layer, name)| ContactCell::new(layer, name, &tech.rules)).collect();
    let mut structs = Vec::new();
    let flat: Vec<(Layer, Rect)> = match half::split(layout) {
        Some(halves) => {
            let mut half_cell = GdsStruct::new(half::name(&layout.name).as_str());
            half_cell.dates = stamp();
            let shapes: Vec<(Layer, Rect)> = halves.half.clone();
            write_shapes(layout, tech, &mut half_cell, &shapes, &mut cuts)?;
            write_cuts(&mut half_cell, &mut cuts).map_err(refuse)?;
            cell.elems.extend(half::references(&layout.name, halves.axis).map_err(refuse)?);
            structs.push(half_cell);
            halves.flat.iter().map(|s| (s.layer, s.rect)).collect()
        }
        None => layout.shapes.iter().map(|s| (s.layer, s.rect)).collect(),
    };
    write_shapes(layout, tech, &mut cell, &flat, &mut cuts)?;
    write_cuts(&mut cell, &mut cuts).map_err(refuse)?;
    for contact in cuts.iter().filter(|c| c.used) {
        structs.push(contact.cell(tech)?);
    }

    // Port labels
    for pin in &layout.pins {
        let (layer, datatype) = tech.gds_layer(pin.layer, Purpose::Pin)?;
        cell.elems.push(boundary(layer, datatype, &pin.rect).map_err(refuse)?);
        let at = point(pin.rect.center_x(), pin.rect.center_y()).map_err(refuse)?;
        for purpose in [Purpose::Drawing, Purpose::Pin, Purpose::Text] {
            cell.elems.push(text(&pin.name, tech.gds_layer(pin.layer, purpose)?, at.clone()));
        }
    }

    // Inner net labels
    for label in &layout.labels {
        let spot = Rect::new(label.x, label.y, label.x, label.y);
        if !label.layer.is_metal() || !layout.shapes.iter().any(|s| s.layer == label.layer && s.rect.contains(&spot)) {
            let place = format!("({:.3}, {:.3}) um", label.x as f64 / 1000.0, label.y as f64 / 1000.0);
            return Err(refuse(format!("label {} at {place} lies on no {} shape", label.net, label.layer.kit_name())));
        }
        let at = point(label.x, label.y).map_err(refuse)?;
        cell.elems.push(text(&label.net, tech.gds_layer(label.layer, Purpose::Text)?, at));
    }

    structs.insert(0, cell);
    let library = gds_library(&layout.name, structs);
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| refuse(format!("cannot write: {e:?}")))?;
    Ok(bytes)
}

// Boundaries of the shapes, with the cuts held back for the contact cells
fn write_shapes(layout: &Layout, tech: &Tech, cell: &mut GdsStruct, shapes: &[(Layer, Rect)], cuts: &mut [ContactCell]) -> Result<(), Error> {
    for (layer_name, rect) in shapes {
        if let Some(contact) = cuts.iter_mut().find(|c| c.layer == *layer_name && c.fits(rect)) {
            contact.corners.insert((rect.y0, rect.x0));
            continue;
        }
        let (layer, datatype) = tech.gds_layer(*layer_name, Purpose::Drawing)?;
        let mut element = boundary(layer, datatype, rect).map_err(|reason| Error::new(layout.name.clone(), "gds", reason))?;
        if *layer_name == Layer::GatPoly {
            if let (GdsElement::GdsBoundary(b), Some(device)) = (&mut element, gate_device(layout, rect)?) {
                b.properties.push(GdsProperty { attr: DEVICE_ATTRIBUTE, value: device.to_string() });
            }
        }
        cell.elems.push(element);
    }
    Ok(())
}

// The held-back cuts as references, after which the contact cells start empty again
fn write_cuts(cell: &mut GdsStruct, cuts: &mut [ContactCell]) -> Result<(), String> {
    for contact in cuts.iter_mut().filter(|c| !c.corners.is_empty()) {
        for array in arrays(&contact.corners) {
            cell.elems.push(contact.reference(&array)?);
        }
        contact.corners.clear();
        contact.used = true;
    }
    Ok(())
}

fn text(string: &str, (layer, texttype): (i16, i16), xy: GdsPoint) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem { string: string.to_string(), layer, texttype, xy, ..Default::default() })
}

// Gate poly carries the name of its device as a property, which DRC and LVS ignore,
// so that the GDS can be read back device by device
pub const DEVICE_ATTRIBUTE: i16 = 1;

fn gate_device<'a>(layout: &'a Layout, poly: &Rect) -> Result<Option<&'a str>, Error> {
    let mut names = layout.gates.iter().filter(|g| poly.contains(&g.rect)).map(|g| g.device.as_str());
    let first = names.next();
    if let Some(other) = names.find(|n| Some(*n) != first) {
        return Err(Error::new(
            layout.name.clone(),
            "gds",
            format!("one poly shape {poly} crosses gates of {} and {other}; each poly must serve one device", first.unwrap()),
        ));
    }
    Ok(first)
}

// GDS coordinates are 32-bit, so a point beyond them is refused, never wrapped
pub fn point(x: i64, y: i64) -> Result<GdsPoint, String> {
    match (i32::try_from(x), i32::try_from(y)) {
        (Ok(x), Ok(y)) => Ok(GdsPoint::new(x, y)),
        _ => Err(format!("point ({x}, {y}) nm lies beyond the 32-bit coordinates of GDS")),
    }
}

pub fn boundary(layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement, String> {
    let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    let xy = corners.iter().map(|&(x, y)| point(x, y)).collect::<Result<Vec<_>, _>>()?;
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }))
}

// ============================================================================
// LEF
// ============================================================================

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn lef_rect(layer: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.to_string(),
        geometries: rects
            .iter()
            .map(|r| LefGeometry::Shape(LefShape::Rect(LefPoint::new(decimal(r.x0), decimal(r.y0)), LefPoint::new(decimal(r.x1), decimal(r.y1)))))
            .collect(),
        ..Default::default()
    }
}

pub fn lef_macro(layout: &Layout) -> LefMacro {
    let bbox = layout.bbox();
    let mut cell = LefMacro::new(layout.name.as_str());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    cell.size = Some((decimal(bbox.width()), decimal(bbox.height())));
    for pin in &layout.pins {
        let (direction, use_) = match pin.direction {
            Direction::Input => (LefPinDirection::Input, LefPinUse::Signal),
            Direction::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            Direction::Inout => (LefPinDirection::Inout, LefPinUse::Signal),
            Direction::Power => (LefPinDirection::Inout, LefPinUse::Power),
            Direction::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        let mut lef_pin = LefPin::default();
        lef_pin.name = pin.name.clone();
        lef_pin.direction = Some(direction);
        lef_pin.use_ = Some(use_);
        lef_pin.ports = vec![LefPort { class: None, layers: vec![lef_rect(pin.layer.kit_name(), &[pin.rect])] }];
        cell.pins.push(lef_pin);
    }

    // Obstructions: the pin layer keeps its other shapes apart so that pins stay reachable;
    // lower metals are covered by one rectangle each
    let pin_layers: Vec<Layer> = layout.pins.iter().map(|p| p.layer).collect();
    for layer in [Layer::Metal1, Layer::Metal2, Layer::Metal3] {
        let shapes: Vec<Rect> = layout
            .shapes
            .iter()
            .filter(|s| s.layer == layer)
            .filter(|s| !layout.pins.iter().any(|p| p.layer == layer && p.rect == s.rect))
            .map(|s| s.rect)
            .collect();
        if shapes.is_empty() {
            continue;
        }
        let rects = if pin_layers.contains(&layer) { merge(shapes) } else { vec![bounding_box(&shapes).unwrap()] };
        cell.obs.push(lef_rect(layer.kit_name(), &rects));
    }
    cell
}

pub fn lef_library(macros: Vec<LefMacro>) -> LefLibrary {
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros = macros;
    library
}

pub fn lef(layout: &Layout) -> Result<String, Error> {
    lef_text(lef_library(vec![lef_macro(layout)])).map_err(|reason| Error::new(layout.name.clone(), "lef", reason))
}

// lef21 3.0.0-pre.2 writes "MACRO name ;", which the LEF grammar and lef21's own reader refuse,
// so the semicolon is taken off that line
pub fn lef_text(library: LefLibrary) -> Result<String, String> {
    let text = library.to_string().map_err(|e| format!("cannot write: {e:?}"))?;
    let lines: Vec<String> = text
        .lines()
        .map(|line| match line.trim_end().strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(" ;")) {
            Some(name) => format!("MACRO {}", name.trim()),
            None => line.trim_end().to_string(),
        })
        .collect();
    Ok(lines.join("\n") + "\n")
}

// Rectangles that continue each other or lie one inside the other, joined
fn merge(mut rects: Vec<Rect>) -> Vec<Rect> {
    crate::layout::join_rects(&mut rects);
    rects.sort();
    rects
}
