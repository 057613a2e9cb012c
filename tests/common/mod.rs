// ----------------------------------------------------------------------------
// common/mod.rs : the view invariants and their readers
// ----------------------------------------------------------------------------

#![allow(dead_code)]

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use thicket::Built;
use thicket::desc::MosType;
use thicket::geom::Rect;
use thicket::layout::Layout;
use thicket::tech::{Layer, Purpose, Tech};

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn descriptions() -> Vec<PathBuf> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(root().join("cells"))
        .expect("cells folder")
        .filter_map(|e| e.ok())
        .map(|e| e.path())
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .collect();
    files.sort();
    assert!(!files.is_empty(), "no description under cells/");
    files
}

pub fn build_all() -> Vec<Built> {
    descriptions()
        .iter()
        .map(|path| thicket::build(path).unwrap_or_else(|e| panic!("{e}")))
        .collect()
}

// ============================================================================
// Readers
// ============================================================================

pub fn gds_rects(gds: &[u8], spec: (i16, i16)) -> Result<Vec<Rect>, String> {
    let library = gds21::GdsLibrary::from_bytes(gds).map_err(|e| format!("GDS not readable: {e:?}"))?;
    let mut rects = Vec::new();
    for cell in &library.structs {
        for element in &cell.elems {
            if let gds21::GdsElement::GdsBoundary(b) = element {
                if (b.layer, b.datatype) != spec {
                    continue;
                }
                let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                let rect = Rect::new(*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap());
                if b.xy.len() != 5 || rect.area() * 2 != shoelace(&b.xy).abs() {
                    return Err(format!("boundary on {}/{} is not a rectangle", spec.0, spec.1));
                }
                rects.push(rect);
            }
        }
    }
    Ok(rects)
}

fn shoelace(points: &[gds21::GdsPoint]) -> i64 {
    points.windows(2).map(|w| w[0].x as i64 * w[1].y as i64 - w[1].x as i64 * w[0].y as i64).sum()
}

pub fn gds_labels(gds: &[u8]) -> Result<Vec<(String, i16, i16)>, String> {
    let library = gds21::GdsLibrary::from_bytes(gds).map_err(|e| format!("GDS not readable: {e:?}"))?;
    let mut labels = Vec::new();
    for cell in &library.structs {
        for element in &cell.elems {
            if let gds21::GdsElement::GdsTextElem(t) = element {
                labels.push((t.string.clone(), t.layer, t.texttype));
            }
        }
    }
    Ok(labels)
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct SpiceDevice {
    pub name: String,
    pub mos: MosType,
    pub nets: [String; 4],
    pub w: i64,
    pub l: i64,
    pub fingers: i64,
    pub multiplier: i64,
}

pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<SpiceDevice>,
}

// Reads the one subcircuit that a cell's SPICE view holds; any other line is an error
pub fn read_spice(text: &str) -> Result<Subcircuit, String> {
    let mut circuit: Option<Subcircuit> = None;
    let mut ended = false;
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        let place = format!("line {}", number + 1);
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[0].to_ascii_lowercase().as_str() {
            ".subckt" if circuit.is_none() && words.len() >= 2 => {
                circuit = Some(Subcircuit { name: words[1].to_string(), ports: words[2..].iter().map(|s| s.to_string()).collect(), devices: Vec::new() });
            }
            ".ends" if circuit.is_some() && !ended => ended = true,
            word if word.starts_with('x') && circuit.is_some() && !ended && words.len() >= 6 => {
                let mos = match words[5] {
                    "sg13_lv_nmos" => MosType::Nmos,
                    "sg13_lv_pmos" => MosType::Pmos,
                    other => return Err(format!("{place}: unknown model {other}")),
                };
                let mut values = BTreeMap::new();
                for pair in &words[6..] {
                    let (key, value) = pair.split_once('=').ok_or(format!("{place}: parameter {pair} has no value"))?;
                    values.insert(key.to_string(), value.to_string());
                }
                let length = |key: &str| -> Result<i64, String> {
                    let text = values.get(key).ok_or(format!("{place}: no {key}"))?;
                    let number: f64 = text.strip_suffix('u').ok_or(format!("{place}: {key} not in um"))?.parse().map_err(|_| format!("{place}: {key} garbled"))?;
                    Ok((number * 1000.0).round() as i64)
                };
                let count = |key: &str| -> Result<i64, String> {
                    values.get(key).ok_or(format!("{place}: no {key}"))?.parse().map_err(|_| format!("{place}: {key} garbled"))
                };
                circuit.as_mut().unwrap().devices.push(SpiceDevice {
                    name: words[0][1..].to_string(),
                    mos,
                    nets: [words[1].into(), words[2].into(), words[3].into(), words[4].into()],
                    w: length("w")?,
                    l: length("l")?,
                    fingers: count("ng")?,
                    multiplier: count("m")?,
                });
            }
            _ => return Err(format!("{place}: not understood: {line}")),
        }
    }
    match circuit {
        Some(c) if ended => Ok(c),
        Some(_) => Err("no .ends".into()),
        None => Err("no .subckt".into()),
    }
}

// ============================================================================
// Invariant 1: SPICE devices against gates read back from the GDS
// ============================================================================

// Gates as (type, L, finger W) in nm, from poly over active; type from pSD and NWell
pub fn gds_gates(gds: &[u8], tech: &Tech) -> Result<Vec<(MosType, i64, i64)>, String> {
    let layer = |l| tech.gds_layer(l, Purpose::Drawing).map_err(|e| e.to_string());
    let active = gds_rects(gds, layer(Layer::Activ)?)?;
    let poly = gds_rects(gds, layer(Layer::GatPoly)?)?;
    let psd = gds_rects(gds, layer(Layer::PSd)?)?;
    let nwell = gds_rects(gds, layer(Layer::NWell)?)?;
    let mut gates = Vec::new();
    for a in &active {
        for p in &poly {
            let Some(gate) = a.intersect(p) else { continue };
            // the poly must cross the active fully, top to bottom
            if gate.y0 != a.y0 || gate.y1 != a.y1 || p.y0 >= a.y0 || p.y1 <= a.y1 {
                return Err(format!("poly {p} does not cross active {a} cleanly"));
            }
            let in_psd = psd.iter().any(|s| s.contains(&gate));
            let in_nwell = nwell.iter().any(|s| s.contains(&gate));
            let mos = match (in_psd, in_nwell) {
                (true, true) => MosType::Pmos,
                (false, false) => MosType::Nmos,
                _ => return Err(format!("gate {gate} has pSD {in_psd} and NWell {in_nwell}")),
            };
            gates.push((mos, gate.width(), gate.height()));
        }
    }
    Ok(gates)
}

pub fn check_device_views(spice: &str, gds: &[u8], tech: &Tech) -> Result<(), String> {
    let circuit = read_spice(spice)?;
    let mut expected: BTreeMap<(MosType, i64, i64), i64> = BTreeMap::new();
    for device in &circuit.devices {
        if device.fingers < 1 || device.multiplier != 1 || device.w % device.fingers != 0 {
            return Err(format!("{}: ng {} m {} w {}", device.name, device.fingers, device.multiplier, device.w));
        }
        *expected.entry((device.mos, device.l, device.w / device.fingers)).or_default() += device.fingers;
    }
    let mut found: BTreeMap<(MosType, i64, i64), i64> = BTreeMap::new();
    for gate in gds_gates(gds, tech)? {
        *found.entry(gate).or_default() += 1;
    }
    if expected != found {
        return Err(format!("fingers by (type, L nm, W nm): SPICE {expected:?}, GDS {found:?}"));
    }
    Ok(())
}

// ============================================================================
// Invariant 2: matched groups
// ============================================================================

pub fn check_matched_groups(layout: &Layout, drains: &BTreeMap<String, String>) -> Result<(), String> {
    for group in &layout.groups {
        let mut gates: Vec<(usize, &thicket::layout::Gate)> =
            layout.gates.iter().enumerate().filter(|(_, g)| g.group.as_deref() == Some(group.name.as_str())).collect();
        gates.sort_by_key(|(_, g)| (g.rect.y0, g.rect.x0));
        if gates.is_empty() {
            return Err(format!("group {} has no gate", group.name));
        }

        // dummies at both ends, none inside
        let lead = gates.iter().take_while(|(_, g)| g.dummy).count();
        let trail = gates.iter().rev().take_while(|(_, g)| g.dummy).count();
        let inner = gates.iter().filter(|(_, g)| g.dummy).count() - lead - trail;
        if lead as u32 != group.dummies || trail as u32 != group.dummies || inner != 0 {
            return Err(format!("group {}: dummies {lead} left, {trail} right, {inner} inside, want {} each end", group.name, group.dummies));
        }

        // slot sequence against the pattern
        let mut letters = String::new();
        let mut previous: Option<&str> = None;
        let mut run = 0;
        let mut runs = Vec::new();
        for (_, gate) in gates.iter().filter(|(_, g)| !g.dummy) {
            if previous != Some(gate.device.as_str()) {
                if previous.is_some() {
                    runs.push(run);
                }
                letters.push(if gate.device == group.devices[0] { 'A' } else if gate.device == group.devices[1] { 'B' } else { '?' });
                previous = Some(gate.device.as_str());
                run = 0;
            }
            run += 1;
        }
        runs.push(run);
        // runs of equal letters in the pattern, each slot holding the same finger count
        let mut expected_letters = String::new();
        let mut expected_runs = Vec::new();
        for letter in group.pattern.chars() {
            if expected_letters.ends_with(letter) {
                *expected_runs.last_mut().unwrap() += 1;
            } else {
                expected_letters.push(letter);
                expected_runs.push(1);
            }
        }
        let gates_a = gates.iter().filter(|(_, g)| g.device == group.devices[0]).count();
        let slots_a = group.pattern.chars().filter(|&c| c == 'A').count();
        let per_slot = gates_a / slots_a.max(1);
        let expected_runs: Vec<usize> = expected_runs.iter().map(|k| k * per_slot).collect();
        if letters != expected_letters || runs != expected_runs {
            return Err(format!("group {}: slots {letters} {runs:?} against pattern {} ({expected_runs:?})", group.name, group.pattern));
        }

        // drain area, perimeter and neighbours per device
        let mut profile: Vec<(i64, i64, Vec<String>)> = Vec::new();
        for device in &group.devices {
            let drain = drains.get(device).ok_or(format!("no drain net for {device}"))?;
            let mut area = 0;
            let mut perimeter = 0;
            let mut neighbours = Vec::new();
            for region in layout.diffusions.iter().filter(|d| &d.net == drain) {
                let sides: Vec<Option<usize>> = vec![region.left, region.right];
                let touches = sides.iter().flatten().any(|&g| layout.gates[g].device == *device);
                if !touches {
                    continue;
                }
                area += region.rect.area();
                perimeter += 2 * (region.rect.width() + region.rect.height());
                for side in sides {
                    neighbours.push(match side {
                        None => "end".to_string(),
                        Some(g) if layout.gates[g].device == *device => "own".to_string(),
                        Some(g) if layout.gates[g].dummy => "dummy".to_string(),
                        Some(_) => "other".to_string(),
                    });
                }
            }
            neighbours.sort();
            if area == 0 {
                return Err(format!("group {}: {device} has no drain diffusion", group.name));
            }
            profile.push((area, perimeter, neighbours));
        }
        if profile[0] != profile[1] {
            return Err(format!(
                "group {}: drains differ, {} {:?} against {} {:?}",
                group.name, group.devices[0], profile[0], group.devices[1], profile[1]
            ));
        }
    }
    Ok(())
}

// ============================================================================
// Invariant 3: rings and ties
// ============================================================================

pub fn check_guards(layout: &Layout, bulks: &BTreeMap<String, String>, analog: bool) -> Result<(), String> {
    use thicket::desc::{Diffusion, GuardKind};
    for gate in layout.gates.iter() {
        let bulk = bulks.get(&gate.device).cloned().or_else(|| {
            gate.device.strip_prefix("DUM_").and_then(|_| layout.groups.iter().find(|g| Some(&g.name) == gate.group.as_ref())).and_then(|g| bulks.get(&g.devices[0]).cloned())
        });
        let bulk = bulk.ok_or(format!("no bulk for {}", gate.device))?;
        let wanted = match gate.mos {
            MosType::Nmos => Diffusion::P,
            MosType::Pmos => Diffusion::N,
        };
        let ties: Vec<_> = layout.rings.iter().filter(|r| r.diffusion == wanted && r.net == bulk).collect();
        if ties.is_empty() {
            return Err(format!("{} gate of {} has no tie on {bulk}", format!("{:?}", gate.mos), gate.device));
        }
        if analog {
            let enclosed = ties.iter().any(|r| r.kind == GuardKind::Ring && r.inner.contains(&gate.rect) && ring_closed(layout, r));
            if !enclosed {
                return Err(format!("gate of {} at {} is not inside a closed {wanted:?} ring on {bulk}", gate.device, gate.rect));
            }
        }
    }
    Ok(())
}

// The ring's band must be covered by active of its net on all four sides
pub fn ring_closed(layout: &Layout, ring: &thicket::layout::Ring) -> bool {
    let (o, i) = (ring.outer, ring.inner);
    let sides = [
        Rect::new(o.x0, o.y0, o.x1, i.y0),
        Rect::new(o.x0, i.y1, o.x1, o.y1),
        Rect::new(o.x0, i.y0, i.x0, i.y1),
        Rect::new(i.x1, i.y0, o.x1, i.y1),
    ];
    sides.iter().all(|side| {
        layout.shapes.iter().any(|s| s.layer == Layer::Activ && s.net.as_deref() == Some(ring.net.as_str()) && s.rect.contains(side))
    })
}

// ============================================================================
// Invariant 4: pins across the three views
// ============================================================================

pub fn check_pins(spice: &str, gds: &[u8], lef: &str, tech: &Tech) -> Result<(), String> {
    let circuit = read_spice(spice)?;
    let ports: BTreeSet<String> = circuit.ports.iter().cloned().collect();
    if ports.len() != circuit.ports.len() {
        return Err("a SPICE port is listed twice".into());
    }
    let text_layer = tech.gds_layer(Layer::Metal3, Purpose::Text).map_err(|e| e.to_string())?;
    let labels: BTreeSet<String> = gds_labels(gds)?.into_iter().filter(|(_, l, t)| (*l, *t) == text_layer).map(|(s, _, _)| s).collect();
    // lef21 reads only files; one folder per call, because tests run this in parallel threads
    static CALLS: AtomicUsize = AtomicUsize::new(0);
    let call = CALLS.fetch_add(1, Ordering::Relaxed);
    let folder = std::env::temp_dir().join(format!("thicket-pins-{}-{}-{call}", std::process::id(), circuit.name));
    std::fs::create_dir_all(&folder).map_err(|e| e.to_string())?;
    let path = folder.join("cell.lef");
    std::fs::write(&path, lef).map_err(|e| e.to_string())?;
    let library = lef21::LefLibrary::open(&path);
    let _ = std::fs::remove_dir_all(&folder);
    let library = library.map_err(|e| format!("LEF not readable: {e:?}"))?;
    let macros: Vec<_> = library.macros.iter().filter(|m| m.name == circuit.name).collect();
    if macros.len() != 1 {
        return Err(format!("LEF has {} macros named {}", macros.len(), circuit.name));
    }
    let pins: BTreeSet<String> = macros[0].pins.iter().map(|p| p.name.clone()).collect();
    if ports != labels || ports != pins {
        return Err(format!("SPICE ports {ports:?}, GDS labels {labels:?}, LEF pins {pins:?}"));
    }
    Ok(())
}

pub fn scratch(name: &str) -> PathBuf {
    let path = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

pub fn files_under(path: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    if let Ok(entries) = std::fs::read_dir(path) {
        for entry in entries.flatten() {
            let p = entry.path();
            if p.is_dir() {
                found.extend(files_under(&p));
            } else {
                found.push(p);
            }
        }
    }
    found
}
