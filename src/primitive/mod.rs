// ----------------------------------------------------------------------------
// primitive/mod.rs : pitches, finger units and shared-diffusion islands
// ----------------------------------------------------------------------------

pub mod guard_ring;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod pass_pair;
pub mod strap_row;
pub mod tap;

use std::fmt;

use crate::desc::{Description, Device, MosType};
use crate::tech::Rules;

// ============================================================================
// Nets
// ============================================================================

// A net of the cell, as the description spells it. Primitives and the
// floorplan pass nets as this type, and the layout data keeps their names.
#[derive(Clone, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Net(String);

impl Net {
    pub fn as_str(&self) -> &str {
        &self.0
    }
}

impl std::ops::Deref for Net {
    type Target = str;
    fn deref(&self) -> &str {
        &self.0
    }
}

impl std::borrow::Borrow<str> for Net {
    fn borrow(&self) -> &str {
        &self.0
    }
}

impl From<&str> for Net {
    fn from(name: &str) -> Net {
        Net(name.to_string())
    }
}

impl From<&String> for Net {
    fn from(name: &String) -> Net {
        Net(name.clone())
    }
}

impl fmt::Display for Net {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl PartialEq<str> for Net {
    fn eq(&self, other: &str) -> bool {
        self.0 == other
    }
}

impl PartialEq<&str> for Net {
    fn eq(&self, other: &&str) -> bool {
        self.0 == *other
    }
}

impl PartialEq<String> for Net {
    fn eq(&self, other: &String) -> bool {
        &self.0 == other
    }
}

impl PartialEq<Net> for String {
    fn eq(&self, other: &Net) -> bool {
        self == &other.0
    }
}

impl PartialEq<Net> for str {
    fn eq(&self, other: &Net) -> bool {
        self == other.0
    }
}

// ============================================================================
// Pitches derived from the rule table
// ============================================================================

pub struct Pitch {
    pub cont: i64,
    pub cont_edge: i64,
    pub contacted: i64,
    cont_gate: i64,
    cont_narrow_gate: i64,
    pub pad_gap: i64,
    pub pad: i64,
    pub island_gap: i64,
    pub track: i64,
    pub track_half: i64,
    pub via_half: i64,
    pub via1_pad_x: i64,
    pub via1_pad_y: i64,
    pub gate_metal: i64,
    pub ring_margin: i64,
    pub ring_width: i64,
    pub section_gap: i64,
    pub stack_pad: i64,
    pub strap_min: i64,
    pub metal_min: i64,
    pub empty_ring: i64,
    grid: i64,
}

impl Pitch {
    pub fn new(r: &Rules) -> Pitch {
        let via_half = r.via1_size / 2;
        let track_width = r.metaln_width.max(r.vian_size + 2 * r.metaln_over_via);
        let track = snap_up(track_width + r.metaln_space, r.grid);
        let stack_side = snap_up(((r.metaln_area as f64).sqrt()).ceil() as i64, r.grid).max(r.via1_size + 2 * r.metaln_endcap_via);
        let via1_pad_y = via_half + r.metal1_endcap_via1;
        let ring_width = r.cont_size + 2 * r.activ_over_cont;
        // A ring's inner edge keeps the active, select and Metal1 spacings to every device inside
        let ring_margin = snap_up(r.activ_space.max(r.psd_over_pactiv + r.psd_over_ptap).max(r.metal1_space), r.grid);
        Pitch {
            cont: r.cont_size,
            cont_edge: r.activ_over_cont,
            contacted: 2 * r.activ_over_cont + r.cont_size,
            cont_gate: r.cont_gate_space,
            // the contact clears the step down to a narrow finger as it clears the active edge
            cont_narrow_gate: r.cont_gate_space.max(r.poly_activ_space + r.activ_over_cont),
            // the pad's contact keeps its space to the active; the pad poly itself is the gate's end cap
            pad_gap: r.poly_activ_space.max(r.poly_cont_activ_space - r.poly_over_cont),
            pad: r.cont_size + 2 * r.poly_over_cont,
            island_gap: 2 * r.activ_space,
            track,
            track_half: track_width / 2,
            via_half,
            via1_pad_x: via_half + r.metal1_over_via1,
            via1_pad_y,
            gate_metal: snap_up(((r.metal1_area as f64).sqrt()).ceil() as i64, 2 * r.grid).max(r.via1_size + 2 * r.metal1_endcap_via1),
            ring_margin,
            ring_width,
            section_gap: 2 * r.nwell_over_ntap.max(r.nwell_ptap_space) + 2 * r.nwell_width,
            stack_pad: stack_side / 2 + stack_side % 2,
            // a contact column's Metal1 is as wide as the contact
            strap_min: {
                let width = r.metal1_width.max(r.cont_size + 2 * r.metal1_over_cont);
                snap_up((r.metal1_area + width - 1) / width, r.grid)
            },
            metal_min: snap_up((r.metaln_area + r.metaln_width - 1) / r.metaln_width, r.grid),
            empty_ring: 5 * ring_width,
            grid: r.grid,
        }
    }

    // Space from a gate to its contact column. A finger narrower than a
    // contact with its enclosure gets a wider diffusion beside it, whose step
    // sits the poly-to-active space away from the gate.
    pub fn contact_gap(&self, finger_width: i64) -> i64 {
        if finger_width < self.contacted { self.cont_narrow_gate } else { self.cont_gate }
    }

    pub fn body(&self, finger_width: i64) -> i64 {
        finger_width.max(self.contacted)
    }

    // A finger narrower than its contact column sits in the column's middle, as the kit's MOS cell centres it
    pub fn finger_offset(&self, finger_width: i64) -> i64 {
        snap_down((self.body(finger_width) - finger_width) / 2, self.grid)
    }
}

pub fn snap_up(value: i64, grid: i64) -> i64 {
    (value + grid - 1).div_euclid(grid) * grid
}

pub fn snap_down(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid
}

// Start positions of as many squares as fit in [start, end], centred, at least one pitch apart
pub fn spread(start: i64, end: i64, size: i64, pitch: i64, grid: i64) -> Vec<i64> {
    let span = end - start;
    if span < size {
        return Vec::new();
    }
    let count = (span - size) / pitch + 1;
    let used = (count - 1) * pitch + size;
    let offset = snap_down((span - used) / 2, grid);
    (0..count).map(|k| start + offset + k * pitch).collect()
}

// ============================================================================
// Units and islands
// ============================================================================

// Consecutive fingers of one device, with the diffusion nets beside them
#[derive(Clone, Debug)]
pub struct Unit {
    pub device: String,
    pub dummy: bool,
    pub group: Option<String>,
    pub mos: MosType,
    pub finger_width: i64,
    pub length: i64,
    pub gate: Net,
    pub nets: Vec<Net>,
    pub flippable: bool,
    // the last diffusion is shared with the mirrored half across the axis
    pub axis_end: bool,
    // the narrower of the two gates beside that shared diffusion
    pub axis_width: Option<i64>,
}

impl Unit {
    pub fn of(desc: &Description, device: &Device, nets: Vec<Net>, flippable: bool) -> Unit {
        Unit {
            device: device.name.clone(),
            dummy: false,
            group: None,
            mos: device.mos,
            finger_width: desc.finger_width(device),
            length: (device.l * 1000.0).round() as i64,
            gate: Net::from(&device.g),
            nets,
            flippable,
            axis_end: false,
            axis_width: None,
        }
    }

    // An end dummy beside `net`, its gate tied off to the bulk
    pub fn dummy(desc: &Description, device: &Device, group: &str, index: usize, net: &str) -> Unit {
        Unit {
            device: format!("DUM_{group}_{index}"),
            dummy: true,
            group: Some(group.to_string()),
            mos: device.mos,
            finger_width: desc.finger_width(device),
            length: (device.l * 1000.0).round() as i64,
            gate: Net::from(&device.b),
            nets: vec![Net::from(net), Net::from(net)],
            flippable: false,
            axis_end: false,
            axis_width: None,
        }
    }

    pub fn first(&self) -> &str {
        &self.nets[0]
    }

    pub fn last(&self) -> &str {
        self.nets.last().unwrap()
    }

    pub fn gates(&self) -> usize {
        self.nets.len() - 1
    }
}

#[derive(Clone, Debug, Default)]
pub struct Island {
    pub units: Vec<Unit>,
}

impl Island {
    // Diffusion nets left to right, one more than gates
    pub fn nets(&self) -> Vec<Net> {
        let mut nets = vec![self.units[0].nets[0].clone()];
        for unit in &self.units {
            nets.extend(unit.nets[1..].iter().cloned());
        }
        nets
    }

    pub fn mos(&self) -> MosType {
        self.units[0].mos
    }

    // Height of the active, including the contact columns of narrow fingers
    pub fn body_width(&self, p: &Pitch) -> i64 {
        self.units.iter().map(|u| p.body(u.finger_width)).max().unwrap()
    }

    pub fn width(&self, p: &Pitch) -> i64 {
        let gates: i64 = self.units.iter().map(|u| u.gates() as i64 * (u.length + 2 * p.contact_gap(u.finger_width) + p.cont)).sum();
        gates + p.cont + 2 * p.cont_edge
    }
}

pub fn alternate(first: &str, second: &str, fingers: u32) -> Vec<Net> {
    (0..=fingers).map(|i| Net::from(if i % 2 == 0 { first } else { second })).collect()
}

// Chain units into shared-diffusion islands, turning plain devices where that lets them share
pub fn chain(mut units: Vec<Unit>) -> Vec<Island> {
    let mut islands: Vec<Island> = Vec::new();
    for index in 0..units.len() {
        let next_ends: Vec<&str> = units.get(index + 1).map(|n| vec![n.first(), n.last()]).unwrap_or_default();
        let mut unit = units[index].clone();
        // fingers of different widths share an island, whose diffusion steps between them
        let joined = match islands.last_mut() {
            Some(island) => {
                let tail = island.units.last().unwrap().last().to_string();
                if unit.first() != tail && unit.flippable && unit.last() == tail {
                    unit.nets.reverse();
                }
                if unit.first() == tail {
                    island.units.push(unit.clone());
                    true
                } else {
                    false
                }
            }
            None => false,
        };
        if !joined {
            let turn = unit.flippable && !next_ends.iter().any(|n| *n == unit.last()) && next_ends.iter().any(|n| *n == unit.first());
            if turn {
                unit.nets.reverse();
            }
            islands.push(Island { units: vec![unit.clone()] });
        }
        units[index] = unit;
    }
    islands
}
