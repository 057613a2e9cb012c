// ----------------------------------------------------------------------------
// common/mod.rs : the view invariants and their readers
// ----------------------------------------------------------------------------

#![allow(dead_code)]

pub mod checks;
pub mod extract;

#[allow(unused_imports)]
pub use checks::*;

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use thicket::Built;
use thicket::desc::MosType;
use thicket::geom::Rect;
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
// Invariant 4: pins across the three views
// ============================================================================

pub fn check_pins(spice: &str, gds: &[u8], lef: &str, tech: &Tech) -> Result<(), String> {
    let circuit = read_spice(spice)?;
    let ports: BTreeSet<String> = circuit.ports.iter().cloned().collect();
    if ports.len() != circuit.ports.len() {
        return Err("a SPICE port is listed twice".into());
    }
    // pins are labelled on the pin purpose of their metal, inner nets on the text purpose only
    let mut pin_layers = Vec::new();
    for layer in [Layer::Metal1, Layer::Metal2, Layer::Metal3] {
        pin_layers.push(tech.gds_layer(layer, Purpose::Pin).map_err(|e| e.to_string())?);
    }
    let labels: BTreeSet<String> = gds_labels(gds)?.into_iter().filter(|(_, l, t)| pin_layers.contains(&(*l, *t))).map(|(s, _, _)| s).collect();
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

// ============================================================================
// Bench decks on stand-in cells
// ============================================================================

pub struct DeckRun {
    pub status: std::process::ExitStatus,
    pub stdout: String,
    pub stderr: String,
}

impl DeckRun {
    // A figure printed as `name = value`
    pub fn figure(&self, name: &str) -> Option<f64> {
        let prefix = format!("{name} = ");
        self.stdout
            .lines()
            .find_map(|l| l.trim().strip_prefix(prefix.as_str()))
            .map(|v| v.trim().parse::<f64>().unwrap_or_else(|_| panic!("{name} = {v} is no number")))
    }

    pub fn show(&self) -> String {
        format!("exit {}\nstdout:\n{}stderr:\n{}", self.status, self.stdout, self.stderr)
    }
}

// A deck of benches/ with its supply and the given cell after the title line
pub fn run_deck(deck: &str, case: &str, cell: &str, vdd: f64) -> DeckRun {
    let text = std::fs::read_to_string(root().join("benches").join(deck)).unwrap_or_else(|e| panic!("benches/{deck}: {e}"));
    let (title, rest) = text.split_once('\n').expect("title line");
    let dir = scratch(case);
    let path = dir.join("run.sp");
    std::fs::write(&path, format!("{title}\n.param vdd={vdd}\n{cell}{rest}")).unwrap();
    let output = std::process::Command::new("ngspice").arg("-b").arg(&path).current_dir(&dir).output().expect("ngspice runs");
    DeckRun {
        status: output.status,
        stdout: String::from_utf8_lossy(&output.stdout).to_string(),
        stderr: String::from_utf8_lossy(&output.stderr).to_string(),
    }
}

// ============================================================================
// Edited copies of a GDS view
// ============================================================================

pub fn edit_gds(gds: &[u8], edit: impl FnOnce(&mut Vec<gds21::GdsElement>)) -> Vec<u8> {
    let mut library = extract::flatten(gds).expect("readable GDS");
    edit(&mut library.structs[0].elems);
    let mut bytes = Vec::new();
    library.write(&mut bytes).expect("writable GDS");
    bytes
}

// Layer, datatype and rectangle of a boundary
pub fn boundary_of(element: &gds21::GdsElement) -> Option<((i16, i16), Rect)> {
    let gds21::GdsElement::GdsBoundary(b) = element else { return None };
    Some(((b.layer, b.datatype), extract::read_rectangle(&b.xy)?))
}

pub fn device_of(element: &gds21::GdsElement) -> Option<&str> {
    let gds21::GdsElement::GdsBoundary(b) = element else { return None };
    b.properties.iter().find(|p| p.attr == thicket::emit::DEVICE_ATTRIBUTE).map(|p| p.value.as_str())
}

pub fn rectangle(spec: (i16, i16), rect: Rect) -> gds21::GdsElement {
    thicket::emit::boundary(spec.0, spec.1, &rect).expect("a test shape lies inside the GDS range")
}

pub fn drawing(tech: &Tech, layer: Layer) -> (i16, i16) {
    tech.gds_layer(layer, Purpose::Drawing).unwrap()
}

// ============================================================================
// Listed misses
// ============================================================================

// A case known to fail stays in the suite: it runs, its result is printed and
// it does not fail the run, and signoff/pending names it until it passes
#[allow(dead_code)]
pub fn listed_miss(name: &str, result: Result<(), String>) {
    match result {
        Ok(()) => println!("listed miss {name} passes now; take its row off signoff/pending"),
        Err(e) => println!("listed miss {name}: {e}"),
    }
}
