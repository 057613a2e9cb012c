// ----------------------------------------------------------------------------
// checks.rs : view invariants read from the emitted GDS
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use thicket::desc::{Description, Diffusion, Group, GroupKind, MosType};
use thicket::geom::Rect;
use thicket::tech::{Layer, Tech};

use super::extract::{Extraction, Gate, borders, encloses, union_measure};
use super::{SpiceDevice, Subcircuit, read_spice};

// ============================================================================
// Invariant 1: devices of the SPICE view against gates of the GDS view
// ============================================================================

#[derive(Debug, PartialEq, Eq)]
struct Drawn {
    mos: MosType,
    w: i64,
    l: i64,
    fingers: i64,
    multiplier: i64,
}

pub fn check_device_views(spice: &str, gds: &[u8], tech: &Tech) -> Result<(), String> {
    let circuit = read_spice(spice)?;
    let extraction = Extraction::read(gds, tech)?;
    let mut drawn: BTreeMap<String, Drawn> = BTreeMap::new();
    for gate in &extraction.gates {
        let name = gate.device.clone().ok_or(format!("gate at {} carries no device name", gate.rect))?;
        let entry = drawn.entry(name.clone()).or_insert(Drawn { mos: gate.mos, w: 0, l: gate.rect.width(), fingers: 0, multiplier: 1 });
        if entry.mos != gate.mos || entry.l != gate.rect.width() {
            return Err(format!("gates of {name} differ in type or length (gate at {})", gate.rect));
        }
        entry.w += gate.rect.height();
        entry.fingers += 1;
    }
    for device in &circuit.devices {
        let want = Drawn { mos: device.mos, w: device.w, l: device.l, fingers: device.fingers, multiplier: device.multiplier };
        match drawn.remove(&device.name) {
            None => return Err(format!("{} of the SPICE view has no gate in the GDS", device.name)),
            Some(found) if found != want => {
                return Err(format!("{}: SPICE {want:?}, GDS {found:?} (nm)", device.name));
            }
            Some(_) => {}
        }
    }
    match drawn.keys().next() {
        Some(name) => Err(format!("the GDS has gates of {name}, which the SPICE view lacks")),
        None => Ok(()),
    }
}

// ============================================================================
// Nets named by labels and by the gates they drive
// ============================================================================

fn net_names(extraction: &Extraction, circuit: &Subcircuit) -> Result<BTreeMap<String, usize>, String> {
    let mut names = extraction.labels.clone();
    for gate in &extraction.gates {
        let Some(device) = gate.device.as_deref().and_then(|n| spice_device(circuit, n)) else { continue };
        let net = &device.nets[1];
        match names.get(net) {
            Some(&known) if known != gate.net => return Err(format!("net {net} is drawn as two nets (gate of {})", device.name)),
            Some(_) => {}
            None => {
                names.insert(net.clone(), gate.net);
            }
        }
    }
    let mut seen: BTreeMap<usize, &str> = BTreeMap::new();
    for (name, net) in &names {
        if let Some(other) = seen.insert(*net, name) {
            return Err(format!("nets {other} and {name} are one net in the GDS"));
        }
    }
    Ok(names)
}

fn spice_device<'a>(circuit: &'a Subcircuit, name: &str) -> Option<&'a SpiceDevice> {
    circuit.devices.iter().find(|d| d.name == name)
}

fn gates_of<'a>(extraction: &'a Extraction, device: &str) -> Vec<&'a Gate> {
    extraction.gates.iter().filter(|g| g.device.as_deref() == Some(device)).collect()
}

// ============================================================================
// Invariant 2: matched groups
// ============================================================================

pub fn check_matched_groups(desc: &Description, spice: &str, gds: &[u8], tech: &Tech) -> Result<(), String> {
    let circuit = read_spice(spice)?;
    let extraction = Extraction::read(gds, tech)?;
    let names = net_names(&extraction, &circuit)?;
    for group in &desc.groups {
        check_group(desc, group, &extraction, &circuit, &names).map_err(|e| format!("group {}: {e}", group.name))?;
    }
    Ok(())
}

// A group is drawn in as many rows as its pattern has parts (AB/BA is a
// two-row cross, read top row first); each row is checked on its own
fn check_group(desc: &Description, group: &Group, extraction: &Extraction, circuit: &Subcircuit, names: &BTreeMap<String, usize>) -> Result<(), String> {
    let is_member = |g: &Gate| g.device.as_deref().is_some_and(|n| group.devices.iter().any(|d| d == n));
    let members: Vec<&Gate> = extraction.gates.iter().filter(|g| is_member(g)).collect();
    if members.is_empty() {
        return Err("no gate in the GDS".into());
    }
    let mut heights: Vec<(i64, i64)> = members.iter().map(|g| (g.rect.y0, g.rect.y1)).collect();
    heights.sort();
    heights.dedup();
    heights.reverse();
    let parts: Vec<&str> = group.pattern.split('/').collect();
    if heights.len() != parts.len() {
        return Err(format!("its gates lie in {} rows and its pattern {} has {}", heights.len(), group.pattern, parts.len()));
    }
    for (height, part) in heights.iter().zip(&parts) {
        check_group_row(desc, group, extraction, *height, part).map_err(|e| format!("row at {:.3} um: {e}", height.0 as f64 / 1000.0))?;
    }

    // drains alike in area, perimeter and neighbours, per finger in a current mirror
    let mut profiles = Vec::new();
    for name in &group.devices {
        let device = spice_device(circuit, name).ok_or(format!("{name} is not in the SPICE view"))?;
        profiles.push(drain_profile(desc, group, extraction, names, device)?);
    }
    if group.kind == GroupKind::Mirror {
        let fingers: Vec<i64> = group.devices.iter().map(|name| gates_of(extraction, name).len() as i64).collect();
        let scaled = |profile: &Profile, by: i64| -> (i64, i64, Vec<&'static str>) {
            (profile.0 * by, profile.1 * by, profile.2.iter().flat_map(|n| std::iter::repeat_n(*n, by as usize)).collect())
        };
        let (a, b) = (scaled(&profiles[0], fingers[1]), scaled(&profiles[1], fingers[0]));
        if a != b {
            return Err(format!(
                "drains differ per finger, {} {:?} on {} gates against {} {:?} on {} gates (area nm^2, perimeter nm, neighbours)",
                group.devices[0], profiles[0], fingers[0], group.devices[1], profiles[1], fingers[1]
            ));
        }
        return Ok(());
    }
    if profiles[0] != profiles[1] {
        return Err(format!(
            "drains differ, {} {:?} against {} {:?} (area nm^2, perimeter nm, neighbours)",
            group.devices[0], profiles[0], group.devices[1], profiles[1]
        ));
    }
    Ok(())
}

fn check_group_row(desc: &Description, group: &Group, extraction: &Extraction, (y0, y1): (i64, i64), part: &str) -> Result<(), String> {
    let is_member = |g: &Gate| g.device.as_deref().is_some_and(|n| group.devices.iter().any(|d| d == n));
    let is_dummy = |g: &Gate| g.device.as_deref().is_some_and(|n| desc.device(n).is_none());
    let members: Vec<&Gate> = extraction.gates.iter().filter(|g| is_member(g) && (g.rect.y0, g.rect.y1) == (y0, y1)).collect();

    // the row, left to right
    let mut row: Vec<&Gate> = extraction.gates.iter().filter(|g| g.rect.y0 < y1 && y0 < g.rect.y1).collect();
    row.sort_by_key(|g| g.rect.x0);
    let start = row.iter().position(|g| is_member(g)).unwrap();
    let end = row.iter().rposition(|g| is_member(g)).unwrap();
    if let Some(stranger) = row[start..=end].iter().find(|g| !is_member(g)) {
        return Err(format!("gate of {} lies inside the group", stranger.device.as_deref().unwrap_or("no device")));
    }

    // end dummies, each sharing diffusion with the gate inside it
    let left = row[..start].iter().rev().take_while(|g| is_dummy(g)).count();
    let right = row[end + 1..].iter().take_while(|g| is_dummy(g)).count();
    if left != group.dummies as usize || right != group.dummies as usize {
        return Err(format!("{left} dummies on the left and {right} on the right, want {} at each end", group.dummies));
    }
    let outer = (start - left..start).map(|k| (row[k], row[k + 1])).chain((end + 1..=end + right).map(|k| (row[k - 1], row[k])));
    for (a, b) in outer {
        if !extraction.beside(a).any(|p| borders(&p.rect, &b.rect)) {
            return Err(format!("dummy at {} shares no diffusion with its neighbour", if is_dummy(a) { a.rect } else { b.rect }));
        }
    }

    // slots against the pattern
    let (letters, runs) = slots(&row[start..=end], &group.devices[0]);
    let slots_a = part.chars().filter(|&c| c == 'A').count().max(1);
    let per_slot = members.iter().filter(|g| g.device.as_deref() == Some(group.devices[0].as_str())).count() / slots_a;
    let (want_letters, want_runs) = pattern_runs(part, per_slot);
    if letters != want_letters || runs != want_runs {
        return Err(format!("slots {letters} {runs:?} against pattern {part} ({want_runs:?})"));
    }
    Ok(())
}

fn slots(gates: &[&Gate], first_device: &str) -> (String, Vec<usize>) {
    let mut letters = String::new();
    let mut runs: Vec<usize> = Vec::new();
    let mut previous: Option<&str> = None;
    for gate in gates {
        let device = gate.device.as_deref().unwrap_or("");
        if previous == Some(device) {
            *runs.last_mut().unwrap() += 1;
        } else {
            letters.push(if device == first_device { 'A' } else { 'B' });
            runs.push(1);
            previous = Some(device);
        }
    }
    (letters, runs)
}

fn pattern_runs(pattern: &str, per_slot: usize) -> (String, Vec<usize>) {
    let mut letters = String::new();
    let mut runs: Vec<usize> = Vec::new();
    for letter in pattern.chars() {
        if letters.ends_with(letter) {
            *runs.last_mut().unwrap() += per_slot;
        } else {
            letters.push(letter);
            runs.push(per_slot);
        }
    }
    (letters, runs)
}

type Profile = (i64, i64, Vec<&'static str>);

fn drain_profile(desc: &Description, group: &Group, extraction: &Extraction, names: &BTreeMap<String, usize>, device: &SpiceDevice) -> Result<Profile, String> {
    let gates = gates_of(extraction, &device.name);
    let beside: BTreeSet<usize> = gates.iter().flat_map(|g| extraction.beside(g)).map(|p| p.net).collect();
    let drain = match (names.get(&device.nets[0]), names.get(&device.nets[2])) {
        (Some(&net), _) => net,
        (None, Some(source)) => {
            let rest: Vec<usize> = beside.iter().copied().filter(|n| n != source).collect();
            match rest.as_slice() {
                [net] => *net,
                _ => return Err(format!("the drain of {} cannot be told from its source", device.name)),
            }
        }
        (None, None) => return Err(format!("neither drain {} nor source {} of {} is named", device.nets[0], device.nets[2], device.name)),
    };

    let regions: BTreeSet<usize> =
        gates.iter().flat_map(|g| extraction.beside(g)).filter(|p| p.net == drain).map(|p| p.region).collect();
    if regions.is_empty() {
        return Err(format!("{} has no drain diffusion", device.name));
    }
    let (mut area, mut perimeter, mut neighbours) = (0, 0, Vec::new());
    for region in regions {
        let rects: Vec<Rect> = extraction.pieces.iter().filter(|p| p.region == region).map(|p| p.rect).collect();
        let (a, p) = union_measure(&rects);
        area += a;
        perimeter += p;
        let touching: Vec<&Gate> = extraction.gates.iter().filter(|g| rects.iter().any(|r| borders(r, &g.rect))).collect();
        for gate in &touching {
            let name = gate.device.as_deref().unwrap_or("");
            neighbours.push(if name == device.name {
                "own"
            } else if group.devices.iter().any(|d| d == name) {
                "partner"
            } else if desc.device(name).is_none() {
                "dummy"
            } else {
                "other"
            });
        }
        neighbours.extend(std::iter::repeat_n("end", 2usize.saturating_sub(touching.len())));
    }
    neighbours.sort();
    Ok((area, perimeter, neighbours))
}

// ============================================================================
// Invariant 3: ties, and rings around analog cells
// ============================================================================

struct Tie {
    diffusion: Diffusion,
    net: usize,
    rects: Vec<Rect>,
    contacted: bool,
}

pub fn check_guards(desc: &Description, spice: &str, gds: &[u8], tech: &Tech) -> Result<(), String> {
    let circuit = read_spice(spice)?;
    let extraction = Extraction::read(gds, tech)?;
    let names = net_names(&extraction, &circuit)?;
    let ties = ties(&extraction)?;
    let analog = desc.cell.kind == thicket::desc::CellKind::Analog;
    if extraction.gates.is_empty() {
        return Err("the GDS has no gate".into());
    }
    for gate in &extraction.gates {
        let name = gate.device.as_deref().ok_or(format!("gate at {} carries no device name", gate.rect))?;
        let device = spice_device(&circuit, name).ok_or(format!("{name} is not in the SPICE view"))?;
        let bulk = &device.nets[3];
        let net = *names.get(bulk).ok_or(format!("bulk {bulk} of {name} is not named in the GDS"))?;
        let wanted = match gate.mos {
            MosType::Nmos => Diffusion::P,
            MosType::Pmos => Diffusion::N,
        };
        let well = extraction.wells_of(&gate.rect);
        let candidates: Vec<&Tie> = ties
            .iter()
            .filter(|t| t.diffusion == wanted && t.net == net)
            .filter(|t| wanted == Diffusion::P || t.rects.iter().any(|r| !extraction.wells_of(r).is_disjoint(&well)))
            .collect();
        if candidates.is_empty() {
            return Err(format!("{name} at {} has no {wanted:?} tie on {bulk}", gate.rect));
        }
        if analog && !candidates.iter().any(|t| t.contacted && encloses(&t.rects, &gate.rect)) {
            return Err(format!("{name} at {} is not inside a closed, contacted {wanted:?} ring on {bulk}", gate.rect));
        }
    }
    Ok(())
}

// Diffusion regions that border no gate, with their type from the implant and well
fn ties(extraction: &Extraction) -> Result<Vec<Tie>, String> {
    let gated: BTreeSet<usize> = extraction.gates.iter().flat_map(|g| extraction.beside(g)).map(|p| p.region).collect();
    let contacts = extraction.drawn.rects(Layer::Cont);
    let mut regions: BTreeMap<usize, Vec<&super::extract::Piece>> = BTreeMap::new();
    for piece in extraction.pieces.iter().filter(|p| !gated.contains(&p.region)) {
        regions.entry(piece.region).or_default().push(piece);
    }
    let mut ties = Vec::new();
    for pieces in regions.values() {
        let rects: Vec<Rect> = pieces.iter().map(|p| p.rect).collect();
        let in_well = pieces.iter().any(|p| !extraction.wells_of(&p.rect).is_empty());
        let diffusion = if pieces.iter().all(|p| p.in_psd) && !in_well {
            Diffusion::P
        } else if pieces.iter().all(|p| !p.in_psd && p.in_nwell) {
            Diffusion::N
        } else {
            return Err(format!("tie at {} is neither p+ in substrate nor n+ in nwell", rects[0]));
        };
        let contacted = rects.iter().all(|r| contacts.iter().any(|c| c.overlaps(r)));
        ties.push(Tie { diffusion, net: pieces[0].net, rects, contacted });
    }
    Ok(ties)
}
