// ----------------------------------------------------------------------------
// common/mirror.rs : net exchange and GDS mirror checks
// ----------------------------------------------------------------------------

#![allow(dead_code)]

use std::collections::{BTreeMap, BTreeSet};

use thicket::desc::{Description, Mirror, MosType};
use thicket::geom::{Rect, nm};
use thicket::layout::Crossing;
use thicket::tech::{Layer, Tech};

use crate::common::Subcircuit;
use crate::common::extract::Drawn;

// Places listed in one failure message
const SHOWN: usize = 6;

// ============================================================================
// Netlist under the net exchange
// ============================================================================

#[derive(Clone, Debug)]
pub struct Transistor {
    pub name: String,
    pub mos: MosType,
    pub w: i64,
    pub l: i64,
    pub fingers: i64,
    pub multiplier: i64,
    // drain, gate, source, bulk
    pub nets: [String; 4],
}

pub struct Netlist {
    // net and kind of every pin and guard, whose partner must be of the same kind
    pub terminals: Vec<(String, String)>,
    pub transistors: Vec<Transistor>,
}

impl Netlist {
    pub fn of_description(desc: &Description) -> Netlist {
        let pins = desc.pins.iter().map(|p| (p.name.clone(), format!("pin {:?}", p.direction).to_lowercase()));
        let guards = desc.guards.iter().map(|g| (g.net.clone(), format!("guard {:?} {:?}", g.kind, g.diffusion).to_lowercase()));
        let transistors = desc
            .devices
            .iter()
            .map(|d| Transistor {
                name: d.name.clone(),
                mos: d.mos,
                w: nm(d.w),
                l: nm(d.l),
                fingers: d.fingers as i64,
                multiplier: 1,
                nets: [d.d.clone(), d.g.clone(), d.s.clone(), d.b.clone()],
            })
            .collect();
        Netlist { terminals: pins.chain(guards).collect(), transistors }
    }

    pub fn of_spice(circuit: &Subcircuit) -> Netlist {
        let transistors = circuit
            .devices
            .iter()
            .map(|d| Transistor {
                name: d.name.clone(),
                mos: d.mos,
                w: d.w,
                l: d.l,
                fingers: d.fingers,
                multiplier: d.multiplier,
                nets: d.nets.clone(),
            })
            .collect();
        Netlist { terminals: circuit.ports.iter().map(|p| (p.clone(), "port".to_string())).collect(), transistors }
    }

    fn nets(&self) -> BTreeSet<&str> {
        let terminals = self.terminals.iter().map(|(net, _)| net.as_str());
        terminals.chain(self.transistors.iter().flat_map(|t| t.nets.iter().map(|n| n.as_str()))).collect()
    }
}

// Type, size, gate, bulk and the drain and source in either order
type Kind = (MosType, i64, i64, i64, i64, String, String, String, String);

fn kind(t: &Transistor, partner: &dyn Fn(&str) -> String) -> Kind {
    let [d, g, s, b] = t.nets.each_ref().map(|n| partner(n));
    let (low, high) = if d <= s { (d, s) } else { (s, d) };
    (t.mos, t.w, t.l, t.fingers, t.multiplier, g, b, low, high)
}

fn describe(k: &Kind) -> String {
    let mos = if k.0 == MosType::Nmos { "nmos" } else { "pmos" };
    format!("{mos} W {} L {} nm, ng {}, m {}, gate {}, bulk {}, drain and source {} and {}", k.1, k.2, k.3, k.4, k.5, k.6, k.7, k.8)
}

fn plural(number: usize, noun: &str) -> String {
    if number == 1 { format!("1 {noun}") } else { format!("{number} {noun}s") }
}

// Declarations, then pins and guards paired by kind
fn check_declarations(netlist: &Netlist, mirror: &Mirror) -> Vec<String> {
    let mut faults = Vec::new();
    let nets = netlist.nets();
    let mut declared: BTreeMap<&str, usize> = BTreeMap::new();
    for net in mirror.pairs.iter().flatten().chain(&mirror.own) {
        *declared.entry(net.as_str()).or_default() += 1;
    }
    for (net, count) in &declared {
        if *count > 1 {
            faults.push(format!("net {net} is declared {count} times in [mirror]"));
        }
        if !nets.contains(net) {
            faults.push(format!("net {net} is declared in [mirror] but is not a net of the cell"));
        }
    }

    for net in nets.iter().filter(|n| !declared.contains_key(*n)) {
        let users: Vec<&str> = netlist.transistors.iter().filter(|t| t.nets.iter().any(|n| n == net)).map(|t| t.name.as_str()).collect();
        let users = if users.is_empty() { "no device".to_string() } else { users.join(", ") };
        faults.push(format!("net {net} (on {users}) is declared neither in pairs nor in own"));
    }
    if !faults.is_empty() {
        return faults;
    }

    for (net, kind) in &netlist.terminals {
        let partner = mirror.partner(net).unwrap_or(net);
        if !netlist.terminals.iter().any(|(n, k)| n == partner && k == kind) {
            faults.push(format!("{kind} {net} has partner {partner}, which is no {kind}"));
        }
    }
    faults
}

// Without a mirror the exchange is the identity
pub fn check_exchange(netlist: &Netlist, mirror: Option<&Mirror>) -> Result<(), String> {
    if netlist.transistors.is_empty() {
        return Err("the netlist holds no device".into());
    }
    if let Some(mirror) = mirror {
        let faults = check_declarations(netlist, mirror);
        if !faults.is_empty() {
            return Err(faults.join("\n"));
        }
    }

    // count devices of each kind
    let partner = |net: &str| mirror.and_then(|m| m.partner(net)).unwrap_or(net).to_string();
    let same = |net: &str| net.to_string();
    let mut kinds: BTreeMap<Kind, Vec<&str>> = BTreeMap::new();
    for t in &netlist.transistors {
        kinds.entry(kind(t, &same)).or_default().push(&t.name);
    }

    // equal counts of each kind and its image give a one-to-one map
    let mut faults = Vec::new();
    let mut reported = BTreeSet::new();
    for t in &netlist.transistors {
        let own = kind(t, &same);
        if !reported.insert(own.clone()) {
            continue;
        }
        let image = kind(t, &partner);
        let devices = &kinds[&own];
        let partners = kinds.get(&image).cloned().unwrap_or_default();
        if partners.is_empty() {
            faults.push(format!("{} ({}) has no partner: no device is {}", devices.join(", "), describe(&own), describe(&image)));
        } else if partners.len() != devices.len() {
            faults.push(format!(
                "{} ({}): {} against {} ({}), so the map is not one-to-one",
                devices.join(", "),
                describe(&own),
                plural(devices.len(), "device"),
                plural(partners.len(), "partner"),
                partners.join(", ")
            ));
        }
    }
    if faults.is_empty() { Ok(()) } else { Err(faults.join("\n")) }
}

// ============================================================================
// Region arithmetic
// ============================================================================

// Union of intervals, touching ones joined
fn union_spans(mut spans: Vec<(i64, i64)>) -> Vec<(i64, i64)> {
    spans.sort();
    let mut joined: Vec<(i64, i64)> = Vec::new();
    for (y0, y1) in spans {
        match joined.last_mut() {
            Some(last) if y0 <= last.1 => last.1 = last.1.max(y1),
            _ => joined.push((y0, y1)),
        }
    }
    joined
}

fn inside(spans: &[(i64, i64)], y: i64) -> bool {
    spans.iter().any(|&(y0, y1)| y0 <= y && y < y1)
}

// The region where keep(in a, in b) holds, swept in vertical slabs. Equal
// spans of neighbouring slabs are joined, so that a planted shape comes back
// as the one rectangle it was drawn as.
fn combine(a: &[Rect], b: &[Rect], keep: impl Fn(bool, bool) -> bool) -> Vec<Rect> {
    let a: Vec<&Rect> = a.iter().filter(|r| r.area() > 0).collect();
    let b: Vec<&Rect> = b.iter().filter(|r| r.area() > 0).collect();
    let mut xs: Vec<i64> = a.iter().chain(&b).flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort();
    xs.dedup();

    let mut done = Vec::new();
    let mut open: BTreeMap<(i64, i64), i64> = BTreeMap::new();
    for slab in xs.windows(2) {
        let (left, right) = (slab[0], slab[1]);
        let spans = |rects: &[&Rect]| union_spans(rects.iter().filter(|r| r.x0 <= left && right <= r.x1).map(|r| (r.y0, r.y1)).collect());
        let (in_a, in_b) = (spans(&a), spans(&b));
        let mut ys: Vec<i64> = in_a.iter().chain(&in_b).flat_map(|&(y0, y1)| [y0, y1]).collect();
        ys.sort();
        ys.dedup();
        let kept = union_spans(ys.windows(2).filter(|w| keep(inside(&in_a, w[0]), inside(&in_b, w[0]))).map(|w| (w[0], w[1])).collect());

        let mut next = BTreeMap::new();
        for span in kept {
            next.insert(span, open.remove(&span).unwrap_or(left));
        }
        done.extend(open.iter().map(|(&(y0, y1), &x0)| Rect::new(x0, y0, left, y1)));
        open = next;
    }
    let end = xs.last().copied().unwrap_or(0);
    done.extend(open.iter().map(|(&(y0, y1), &x0)| Rect::new(x0, y0, end, y1)));
    done.sort();
    done
}

// Area only in a, and area only in b
pub fn xor(a: &[Rect], b: &[Rect]) -> (Vec<Rect>, Vec<Rect>) {
    (combine(a, b, |p, q| p && !q), combine(a, b, |p, q| q && !p))
}

pub fn clip(rects: &[Rect], window: &Rect) -> Vec<Rect> {
    rects.iter().filter_map(|r| r.intersect(window)).collect()
}

// The area of rects that lies outside every window
pub fn outside(rects: &[Rect], windows: &[Rect]) -> Vec<Rect> {
    combine(rects, windows, |p, q| p && !q)
}

pub fn mirror_about(rects: &[Rect], axis: i64) -> Vec<Rect> {
    rects.iter().map(|r| Rect::new(2 * axis - r.x1, r.y0, 2 * axis - r.x0, r.y1)).collect()
}

// Half a turn about the centre of the window
pub fn turn_within(rects: &[Rect], window: &Rect) -> Vec<Rect> {
    let (sx, sy) = (window.x0 + window.x1, window.y0 + window.y1);
    rects.iter().map(|r| Rect::new(sx - r.x1, sy - r.y1, sx - r.x0, sy - r.y0)).collect()
}

fn exchanged(layer: Layer) -> Layer {
    match layer {
        Layer::Metal1 => Layer::Metal2,
        Layer::Metal2 => Layer::Metal1,
        other => other,
    }
}

// ============================================================================
// GDS view against its mirror image
// ============================================================================

// Pin shapes and labels are not compared
pub fn check_mirror(gds: &[u8], tech: &Tech, axis: i64, crossings: &[Crossing]) -> Result<(), String> {
    let drawn = Drawn::read(gds, tech)?;
    if drawn.shapes.values().all(|rects| rects.is_empty()) {
        return Err("the GDS holds no drawn shape".into());
    }

    // each unit straddles the axis and holds metal
    let mut units = Vec::new();
    for crossing in crossings {
        let name = format!("crossing {}/{} at {}", crossing.nets[0], crossing.nets[1], crossing.rect);
        if crossing.rect.area() <= 0 {
            return Err(format!("{name} is empty"));
        }
        if crossing.rect.x0 + crossing.rect.x1 != 2 * axis {
            return Err(format!("{name} is not centred on the axis at x = {:.3} um", axis as f64 / 1000.0));
        }
        let metal = [Layer::Metal1, Layer::Metal2].iter().any(|&m| !clip(drawn.rects(m), &crossing.rect).is_empty());
        if !metal {
            return Err(format!("{name} holds no Metal1 or Metal2"));
        }
        units.push(crossing.rect);
    }

    // outside the units, the mirror image about the axis
    let mut faults = Vec::new();
    for layer in Layer::ALL {
        let original = drawn.rects(layer);
        let (only_here, only_there) = xor(original, &mirror_about(original, axis));
        for part in outside(&only_here, &units) {
            let image = mirror_about(&[part], axis)[0];
            faults.push(format!("{} at {part} has no mirror image at {image}", layer.kit_name()));
        }
        for part in outside(&only_there, &units) {
            let image = mirror_about(&[part], axis)[0];
            faults.push(format!("{} is missing at {part}, the mirror image of {image}", layer.kit_name()));
        }
    }

    // inside each unit, half a turn with the two metals exchanged
    for crossing in crossings {
        let unit = &crossing.rect;
        for layer in Layer::ALL {
            let other = exchanged(layer);
            let here = clip(drawn.rects(layer), unit);
            let turned = turn_within(&clip(drawn.rects(other), unit), unit);
            let (only_here, only_there) = xor(&here, &turned);
            let name = format!("crossing {}/{}", crossing.nets[0], crossing.nets[1]);
            for part in only_here {
                let image = turn_within(&[part], unit)[0];
                faults.push(format!("{name}: {} at {part} has no {} at its turned place {image}", layer.kit_name(), other.kit_name()));
            }
            for part in only_there {
                let image = turn_within(&[part], unit)[0];
                faults.push(format!("{name}: {} is missing at {part}, the turned place of {} at {image}", layer.kit_name(), other.kit_name()));
            }
        }
    }

    if faults.is_empty() {
        return Ok(());
    }
    let count = faults.len();
    faults.truncate(SHOWN);
    Err(format!("{count} places differ, the first {}:\n{}", faults.len(), faults.join("\n")))
}
