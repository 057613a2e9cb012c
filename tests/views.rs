// ----------------------------------------------------------------------------
// views.rs : repeatability, contact cells, labels and topology
// ----------------------------------------------------------------------------

mod common;

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;
use std::process::Command;

use common::extract::{self, Drawn, Extraction};
use common::*;
use thicket::geom::Rect;
use thicket::layout::Label;
use thicket::tech::{Layer, Purpose};

#[test]
fn same_description_gives_same_bytes() {
    for path in descriptions() {
        let first = thicket::build(&path).unwrap().views;
        let second = thicket::build(&path).unwrap().views;
        assert!(first.spice == second.spice && first.gds == second.gds && first.lef == second.lef, "{} differs", path.display());
    }
}

// Each line of the fixture: device, type, then drain, gate, source and bulk
fn topology(text: &str) -> Result<BTreeSet<Vec<String>>, String> {
    let mut devices = BTreeSet::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let words: Vec<String> = line.split_whitespace().map(|s| s.to_string()).collect();
        if words.len() != 6 || !(words[1] == "nmos" || words[1] == "pmos") {
            return Err(format!("line {}: want device, type and four nets", number + 1));
        }
        if !devices.insert(words) {
            return Err(format!("line {}: device listed twice", number + 1));
        }
    }
    if devices.is_empty() {
        return Err("no device".into());
    }
    Ok(devices)
}

// The emitted devices against the fixture, end dummies left out
fn compare_with_fixture(spice: &str) -> Result<(), String> {
    let fixture = std::fs::read_to_string(root().join("tests/cases/sense_amp.topology")).map_err(|e| e.to_string())?;
    let expected = topology(&fixture)?;
    let emitted: BTreeSet<Vec<String>> = read_spice(spice)?
        .devices
        .iter()
        .filter(|d| !d.name.starts_with("DUM_"))
        .map(|d| {
            let kind = match d.mos {
                thicket::desc::MosType::Nmos => "nmos",
                thicket::desc::MosType::Pmos => "pmos",
            };
            let mut row = vec![d.name.clone(), kind.to_string()];
            row.extend(d.nets.iter().cloned());
            row
        })
        .collect();
    let unlisted: Vec<String> = emitted.difference(&expected).map(|row| row.join(" ")).collect();
    let missing: Vec<String> = expected.difference(&emitted).map(|row| row.join(" ")).collect();
    if unlisted.is_empty() && missing.is_empty() {
        Ok(())
    } else {
        Err(format!("emitted but not in the fixture {unlisted:?}, in the fixture but not emitted {missing:?}"))
    }
}

#[test]
fn amplifier_topology_matches_the_fixture() {
    let built = thicket::build(&root().join("cells/sense_amp.toml")).unwrap_or_else(|e| panic!("{e}"));
    compare_with_fixture(&built.views.spice).unwrap_or_else(|e| panic!("{e}"));

    // end dummies are shorted and tied off: nmos gate to VSS, pmos gate to VDD
    let circuit = read_spice(&built.views.spice).unwrap();
    for dummy in circuit.devices.iter().filter(|d| d.name.starts_with("DUM_")) {
        let off = match dummy.mos {
            thicket::desc::MosType::Nmos => "VSS",
            thicket::desc::MosType::Pmos => "VDD",
        };
        assert_eq!(dummy.nets[0], dummy.nets[2], "{} is not shorted", dummy.name);
        assert_eq!(dummy.nets[1], off, "{} gate is not tied off", dummy.name);
    }
}

#[test]
fn topology_reader_refuses_bad_fixtures() {
    assert!(topology("").is_err());
    assert!(topology("N1 nmos SA0 SAB0 TAIL\n").is_err());
    assert!(topology("N1 nfet SA0 SAB0 TAIL VSS\n").is_err());
    assert!(topology("N1 nmos SA0 SAB0 TAIL VSS\nN1 nmos SA0 SAB0 TAIL VSS\n").is_err());
}

// A swapped net still gives views that agree with each other, so only the topology catches it
#[test]
fn swapped_net_in_a_built_copy_fails_the_topology() {
    let text = std::fs::read_to_string(root().join("cells/sense_amp.toml")).unwrap();
    let mut description: toml::Table = text.parse().unwrap();
    let devices = description["device"].as_array_mut().unwrap();
    let n1 = devices.iter_mut().find(|d| d["name"].as_str() == Some("N1")).expect("device N1").as_table_mut().unwrap();
    assert_eq!((n1["d"].as_str(), n1["g"].as_str()), (Some("SA0"), Some("SAB0")));
    n1.insert("d".into(), "SAB0".into());
    n1.insert("g".into(), "SA0".into());

    let copy = scratch("sense_amp_swapped").join("sense_amp.toml");
    std::fs::write(&copy, toml::to_string(&description).unwrap()).unwrap();
    let built = thicket::build(&copy).unwrap_or_else(|e| panic!("{e}"));
    let difference = compare_with_fixture(&built.views.spice).expect_err("the swapped copy matches the fixture");
    assert!(difference.contains("N1 nmos SAB0 SA0 TAIL VSS"), "{difference}");
}

// ============================================================================
// Contact cells
// ============================================================================

fn cut_layers() -> [Layer; 3] {
    [Layer::Cont, Layer::Via1, Layer::Via2]
}

// Every cut of the layout comes back from the GDS, once, and every square cut is referenced
#[test]
fn cuts_read_back_as_drawn() {
    for built in build_all() {
        let name = &built.views.name;
        let drawn = Drawn::read(&built.views.gds, &built.tech).unwrap_or_else(|e| panic!("{name}: {e}"));
        for layer in cut_layers() {
            let laid: BTreeSet<Rect> = built.layout.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect();
            let read: Vec<Rect> = drawn.rects(layer).to_vec();
            let once: BTreeSet<Rect> = read.iter().copied().collect();
            assert_eq!(once.len(), read.len(), "{name}: a {} cut is written twice", layer.kit_name());
            assert_eq!(once, laid, "{name}: {} cuts", layer.kit_name());
        }

        let library = gds21::GdsLibrary::from_bytes(&built.views.gds).unwrap();
        assert_eq!(library.structs[0].name, *name, "the cell is not the first struct");
        let flat_cuts = library.structs[0].elems.iter().filter(|e| boundary_of(e).is_some_and(|(spec, _)| cut_layers().iter().any(|l| drawing(&built.tech, *l) == spec))).count();
        assert_eq!(flat_cuts, 0, "{name}: {flat_cuts} cuts are drawn flat");
    }
}

// The contact cells of every library are the same, so that a merge keeps one;
// beside them a mirrored cell holds only its own half cell
#[test]
fn contact_cells_are_alike_in_every_library() {
    let names: Vec<&str> = thicket::emit::CONTACT_CELLS.iter().map(|(_, name)| *name).collect();
    let mut seen: BTreeMap<String, (String, gds21::GdsStruct)> = BTreeMap::new();
    let mut arrays = 0;
    for built in build_all() {
        let library = gds21::GdsLibrary::from_bytes(&built.views.gds).unwrap();
        let half = thicket::emit::half_cell_name(&built.views.name);
        for item in library.structs[1..].iter().filter(|s| s.name != half) {
            assert!(names.contains(&item.name.as_str()) && !thicket::desc::is_name(&item.name), "{} holds struct {}", built.views.name, item.name);
            if let Some((first, other)) = seen.get(&item.name) {
                assert_eq!(item, other, "{} in {} differs from {first}", item.name, built.views.name);
            } else {
                seen.insert(item.name.clone(), (built.views.name.clone(), item.clone()));
            }
        }
        arrays += library.structs[0].elems.iter().filter(|e| matches!(e, gds21::GdsElement::GdsArrayRef(_))).count();
    }
    assert_eq!(seen.len(), names.len(), "contact cells in use: {:?}", seen.keys());
    assert!(arrays > 0, "no cut is written as an array");
}

// ============================================================================
// GDS reader
// ============================================================================

fn one_cut() -> gds21::GdsStruct {
    let mut cell = gds21::GdsStruct::new("_cut");
    cell.elems.push(thicket::emit::boundary(6, 0, &Rect::new(0, 0, 10, 20)).unwrap());
    cell
}

fn placed(elements: Vec<gds21::GdsElement>, children: Vec<gds21::GdsStruct>) -> Vec<u8> {
    let mut top = gds21::GdsStruct::new("top");
    top.elems = elements;
    let mut structs = vec![top];
    structs.extend(children);
    let mut bytes = Vec::new();
    thicket::emit::gds_library("test", structs).write(&mut bytes).unwrap();
    bytes
}

fn reference(x: i32, y: i32, strans: Option<gds21::GdsStrans>) -> gds21::GdsElement {
    gds21::GdsElement::GdsStructRef(gds21::GdsStructRef { name: "_cut".into(), xy: gds21::GdsPoint::new(x, y), strans, ..Default::default() })
}

fn turned(reflected: bool, angle: f64) -> Option<gds21::GdsStrans> {
    Some(gds21::GdsStrans { reflected, angle: Some(angle), ..Default::default() })
}

fn flat_rects(gds: &[u8]) -> Result<Vec<Rect>, String> {
    let library = extract::flatten(gds)?;
    let mut rects: Vec<Rect> = library.structs[0].elems.iter().filter_map(|e| boundary_of(e).map(|(_, r)| r)).collect();
    rects.sort();
    Ok(rects)
}

#[test]
fn reader_places_mirrored_and_turned_references() {
    let cases = [
        (None, Rect::new(100, 200, 110, 220)),
        (turned(false, 0.0), Rect::new(100, 200, 110, 220)),
        (turned(true, 0.0), Rect::new(100, 180, 110, 200)),
        (turned(false, 90.0), Rect::new(80, 200, 100, 210)),
        (turned(false, 180.0), Rect::new(90, 180, 100, 200)),
        (turned(false, 270.0), Rect::new(100, 190, 120, 200)),
        (turned(true, 90.0), Rect::new(100, 200, 120, 210)),
    ];
    for (strans, want) in cases {
        let gds = placed(vec![reference(100, 200, strans.clone())], vec![one_cut()]);
        assert_eq!(flat_rects(&gds).unwrap(), [want], "{strans:?}");
    }
}

#[test]
fn reader_expands_arrays() {
    let array = gds21::GdsArrayRef {
        name: "_cut".into(),
        xy: [gds21::GdsPoint::new(0, 0), gds21::GdsPoint::new(60, 0), gds21::GdsPoint::new(0, 100)],
        cols: 3,
        rows: 2,
        ..Default::default()
    };
    let gds = placed(vec![gds21::GdsElement::GdsArrayRef(array.clone())], vec![one_cut()]);
    let mut want: Vec<Rect> = (0..2).flat_map(|j| (0..3).map(move |i| Rect::new(20 * i, 50 * j, 20 * i + 10, 50 * j + 20))).collect();
    want.sort();
    assert_eq!(flat_rects(&gds).unwrap(), want);

    // a step that does not divide, and an empty array
    for (cols, rows) in [(7, 2), (0, 2)] {
        let bad = gds21::GdsArrayRef { cols, rows, ..array.clone() };
        let gds = placed(vec![gds21::GdsElement::GdsArrayRef(bad)], vec![one_cut()]);
        assert!(flat_rects(&gds).is_err(), "{cols} x {rows} array was read");
    }
}

#[test]
fn reader_refuses_what_it_does_not_understand() {
    let magnified = Some(gds21::GdsStrans { mag: Some(2.0), ..Default::default() });
    let absolute = Some(gds21::GdsStrans { abs_angle: true, ..Default::default() });
    let mut labelled = one_cut();
    labelled.elems.push(gds21::GdsElement::GdsTextElem(gds21::GdsTextElem { string: "A".into(), layer: 8, texttype: 25, ..Default::default() }));
    // a cut two references deep is read, three deep is not
    let wrap = |name: &str, inner: &str| {
        let mut cell = gds21::GdsStruct::new(name);
        cell.elems.push(gds21::GdsElement::GdsStructRef(gds21::GdsStructRef { name: inner.into(), xy: gds21::GdsPoint::new(0, 0), ..Default::default() }));
        cell
    };
    let to = |name: &str| gds21::GdsElement::GdsStructRef(gds21::GdsStructRef { name: name.into(), xy: gds21::GdsPoint::new(0, 0), ..Default::default() });
    let two_deep = placed(vec![to("_outer")], vec![wrap("_outer", &one_cut().name), one_cut()]);
    assert_eq!(flat_rects(&two_deep).map(|r| r.len()), Ok(1), "a cut two references deep");
    let cases = [
        ("magnified", placed(vec![reference(0, 0, magnified)], vec![one_cut()])),
        ("absolute angle", placed(vec![reference(0, 0, absolute)], vec![one_cut()])),
        ("turned by 45", placed(vec![reference(0, 0, turned(false, 45.0))], vec![one_cut()])),
        ("missing cell", placed(vec![reference(0, 0, None)], vec![])),
        ("label in a referenced cell", placed(vec![reference(0, 0, None)], vec![labelled])),
        ("reference three deep", placed(vec![to("_outermost")], vec![wrap("_outermost", "_outer"), wrap("_outer", &one_cut().name), one_cut()])),
        ("two top cells", placed(vec![], vec![one_cut()])),
    ];
    for (case, gds) in cases {
        assert!(flat_rects(&gds).is_err(), "{case} was read");
    }
    let mut empty = Vec::new();
    thicket::emit::gds_library("empty", Vec::new()).write(&mut empty).unwrap();
    assert!(flat_rects(&empty).is_err(), "a library without cells was read");
}

// ============================================================================
// Labels of inner nets
// ============================================================================

// A label on the first Metal1 or Metal2 shape of SA0
fn sa0_label(built: &thicket::Built) -> Label {
    let shape = built
        .layout
        .shapes
        .iter()
        .find(|s| matches!(s.layer, Layer::Metal1 | Layer::Metal2) && s.net.as_deref() == Some("SA0"))
        .expect("a Metal1 or Metal2 shape on SA0");
    Label { net: "SA0".into(), layer: shape.layer, x: shape.rect.center_x(), y: shape.rect.center_y() }
}

#[test]
fn inner_net_label_is_written_on_the_text_layer_only() {
    let mut built = thicket::build(&root().join("cells/sense_amp.toml")).unwrap_or_else(|e| panic!("{e}"));
    let circuit = read_spice(&built.views.spice).unwrap();
    assert!(!circuit.ports.iter().any(|p| p == "SA0"), "SA0 is a port");
    let label = sa0_label(&built);
    built.layout.labels = vec![label.clone()];
    let gds = thicket::emit::gds(&built.layout, &built.tech).unwrap_or_else(|e| panic!("{e}"));

    let library = gds21::GdsLibrary::from_bytes(&gds).unwrap();
    let texts: Vec<(usize, &gds21::GdsTextElem)> = library
        .structs
        .iter()
        .enumerate()
        .flat_map(|(k, s)| s.elems.iter().map(move |e| (k, e)))
        .filter_map(|(k, e)| match e {
            gds21::GdsElement::GdsTextElem(t) if t.string == "SA0" => Some((k, t)),
            _ => None,
        })
        .collect();
    assert_eq!(texts.len(), 1, "SA0 is written {} times", texts.len());
    let (cell, text) = texts[0];
    assert_eq!(library.structs[cell].name, "sense_amp");
    assert_eq!((text.layer, text.texttype), built.tech.gds_layer(label.layer, Purpose::Text).unwrap());
    assert_eq!((text.xy.x as i64, text.xy.y as i64), (label.x, label.y));

    // the label names the net that the SA0 gates are on, and the ports keep their labels
    let extraction = Extraction::read(&gds, &built.tech).unwrap();
    let driven: Vec<&str> = circuit.devices.iter().filter(|d| d.nets[1] == "SA0").map(|d| d.name.as_str()).collect();
    let gates: Vec<&extract::Gate> = extraction.gates.iter().filter(|g| g.device.as_deref().is_some_and(|d| driven.contains(&d))).collect();
    assert!(!gates.is_empty(), "no gate of {driven:?} is drawn");
    for gate in gates {
        assert_eq!(Some(&gate.net), extraction.labels.get("SA0"), "gate of {:?}", gate.device);
    }
    check_pins(&built.views.spice, &gds, &built.views.lef, &built.tech).unwrap_or_else(|e| panic!("{e}"));
}

#[test]
fn label_off_its_metal_is_refused() {
    let built = thicket::build(&root().join("cells/sense_amp.toml")).unwrap_or_else(|e| panic!("{e}"));
    let label = sa0_label(&built);
    let bbox = built.layout.bbox();
    let cases = [
        Label { x: bbox.x1 + 1000, ..label.clone() },
        Label { layer: Layer::Activ, ..label.clone() },
        Label { layer: if label.layer == Layer::Metal1 { Layer::Metal3 } else { Layer::Metal1 }, x: bbox.x1 + 1000, ..label.clone() },
    ];
    for case in cases {
        let mut layout = built.layout.clone();
        layout.labels.push(case.clone());
        let error = thicket::emit::gds(&layout, &built.tech).expect_err("a label off its metal was written");
        assert!(error.to_string().contains("label SA0"), "{case:?}: {error}");
    }
}

// ============================================================================
// Contact cells against flat contacts, extracted
// ============================================================================

const CAPACITANCE_TOLERANCE: f64 = 0.01e-15;
const RESISTANCE_TOLERANCE: f64 = 1e-3;

// Extracted netlist with every node folded onto its net: devices as text
// with source and drain in a fixed order, capacitance per pair of nets and
// the resistor values of each net
#[derive(Debug, Default)]
struct Netlist {
    ports: Vec<String>,
    devices: BTreeMap<String, usize>,
    capacitance: BTreeMap<(String, String), f64>,
    resistors: BTreeMap<String, Vec<f64>>,
}

// Magic names a node of a net NET__..., and a net without a label by its own name
fn net_of(node: &str) -> String {
    node.split("__").next().unwrap_or(node).to_string()
}

fn value(text: &str) -> Option<f64> {
    let scale = [('f', 1e-15), ('p', 1e-12), ('n', 1e-9), ('u', 1e-6), ('m', 1e-3), ('k', 1e3)];
    match scale.iter().find(|(suffix, _)| text.ends_with(*suffix)) {
        Some((_, factor)) => text[..text.len() - 1].parse::<f64>().ok().map(|v| v * factor),
        None => text.parse().ok(),
    }
    .filter(|v: &f64| v.is_finite())
}

fn read_extracted(text: &str) -> Result<Netlist, String> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        match (line.trim().strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some((_, last))) => {
                last.push(' ');
                last.push_str(rest);
            }
            (Some(_), None) => return Err(format!("line {}: continuation of nothing", number + 1)),
            _ => lines.push((number + 1, line.trim().to_string())),
        }
    }

    let mut netlist = Netlist::default();
    let (mut opened, mut ended) = (false, false);
    for (number, line) in lines {
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let garbled = || format!("line {number}: not understood: {line}");
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_ascii_lowercase();
        if ended {
            return Err(garbled());
        }
        if first == ".subckt" && !opened && words.len() >= 2 {
            opened = true;
            netlist.ports = words[2..].iter().map(|s| s.to_string()).collect();
        } else if first == ".ends" && opened {
            ended = true;
        } else if first.starts_with('x') && opened && words.len() >= 6 {
            let nets: Vec<String> = words[1..5].iter().map(|n| net_of(n)).collect();
            let mut parameters: BTreeMap<&str, &str> = BTreeMap::new();
            for pair in &words[6..] {
                let (key, text) = pair.split_once('=').ok_or_else(garbled)?;
                if parameters.insert(key, text).is_some() {
                    return Err(garbled());
                }
            }
            let written = |d: &str, s: &str, swap: bool| {
                let renamed: BTreeMap<&str, &str> = parameters
                    .iter()
                    .map(|(key, text)| match (swap, *key) {
                        (true, "ad") => ("as", *text),
                        (true, "as") => ("ad", *text),
                        (true, "pd") => ("ps", *text),
                        (true, "ps") => ("pd", *text),
                        (_, other) => (other, *text),
                    })
                    .collect();
                let mut text = format!("{} d={d} g={} s={s} b={}", words[5], nets[1], nets[3]);
                for (key, value) in renamed {
                    text.push_str(&format!(" {key}={value}"));
                }
                text
            };
            let device = written(&nets[0], &nets[2], false).min(written(&nets[2], &nets[0], true));
            *netlist.devices.entry(device).or_default() += 1;
        } else if (first.starts_with('c') || first.starts_with('r')) && opened && words.len() == 4 {
            let amount = value(words[3]).ok_or_else(garbled)?;
            let (a, b) = (net_of(words[1]), net_of(words[2]));
            if first.starts_with('c') {
                *netlist.capacitance.entry((a.clone().min(b.clone()), a.max(b))).or_default() += amount;
            } else {
                let key = if a == b { a } else { format!("{} {}", a.clone().min(b.clone()), a.max(b)) };
                netlist.resistors.entry(key).or_default().push(amount);
            }
        } else {
            return Err(garbled());
        }
    }
    if !ended {
        return Err(if opened { "no .ends".into() } else { "no .subckt".into() });
    }
    for values in netlist.resistors.values_mut() {
        values.sort_by(f64::total_cmp);
    }
    Ok(netlist)
}

fn compare_extracted(a: &Netlist, b: &Netlist) -> Result<(), String> {
    if a.ports != b.ports {
        return Err(format!("ports {:?} against {:?}", a.ports, b.ports));
    }
    if a.devices != b.devices {
        let only = |x: &Netlist, y: &Netlist| -> Vec<String> { x.devices.iter().filter(|(d, n)| y.devices.get(*d) != Some(n)).map(|(d, n)| format!("{n} x {d}")).collect() };
        return Err(format!("devices differ: {:?} against {:?}", only(a, b), only(b, a)));
    }
    let pairs: BTreeSet<&(String, String)> = a.capacitance.keys().chain(b.capacitance.keys()).collect();
    for pair in pairs {
        let (x, y) = (a.capacitance.get(pair).copied().unwrap_or(0.0), b.capacitance.get(pair).copied().unwrap_or(0.0));
        if (x - y).abs() > CAPACITANCE_TOLERANCE {
            return Err(format!("{} to {}: {:.4} fF against {:.4} fF", pair.0, pair.1, x * 1e15, y * 1e15));
        }
    }
    let nets: BTreeSet<&String> = a.resistors.keys().chain(b.resistors.keys()).collect();
    for net in nets {
        let (x, y) = (a.resistors.get(net).map_or(&[][..], |v| v), b.resistors.get(net).map_or(&[][..], |v| v));
        let close = x.len() == y.len() && x.iter().zip(y).all(|(p, q)| (p - q).abs() <= RESISTANCE_TOLERANCE * p.abs().max(q.abs()));
        if !close {
            return Err(format!("resistors of {net}: {x:?} against {y:?}"));
        }
    }
    Ok(())
}

// One cell extracted by `signoff extract` in a folder of its own, which holds
// the project's sign-off configuration and the cell's three views
fn signoff_extract(views: &thicket::Views, gds: &[u8], case: &str) -> Result<Netlist, String> {
    let folder = scratch(&format!("extract-{}-{case}", views.name));
    std::fs::create_dir_all(folder.join("signoff")).unwrap();
    for file in ["thicket.toml", "thicket.limits.toml"] {
        std::fs::copy(root().join("signoff").join(file), folder.join("signoff").join(file)).unwrap();
    }
    for (kind, bytes) in [("spice", views.spice.as_bytes()), ("gds", gds), ("lef", views.lef.as_bytes())] {
        std::fs::create_dir_all(folder.join("build").join(kind)).unwrap();
        std::fs::write(folder.join("build").join(kind).join(format!("{}.{kind}", views.name)), bytes).unwrap();
    }
    let pdk_root = thicket::pdk_root().map_err(|e| e.to_string())?;
    let output = Command::new("signoff")
        .args(["extract", "signoff/thicket.toml", &views.name])
        .current_dir(&folder)
        .env("PDK_ROOT", pdk_root)
        .output()
        .map_err(|e| format!("signoff extract does not run: {e}"))?;
    let said = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    if !output.status.success() {
        return Err(format!("signoff extract {} exited with {}: {said}", views.name, output.status));
    }
    read_extracted_file(&folder.join("build/extracted").join(format!("{}.spice", views.name)))
}

fn read_extracted_file(path: &Path) -> Result<Netlist, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    read_extracted(&text).map_err(|e| format!("{}: {e}", path.display()))
}

// Magic forms contact types from the layers inside one cell, so a cut in a
// contact cell could extract otherwise than the same cut drawn flat
#[test]
fn contact_cells_extract_like_flat_contacts() {
    for name in ["pair_n", "sense_amp"] {
        let built = thicket::build(&root().join("cells").join(format!("{name}.toml"))).unwrap_or_else(|e| panic!("{e}"));
        let mut flat = Vec::new();
        extract::flatten(&built.views.gds).unwrap().write(&mut flat).unwrap();
        assert!(gds21::GdsLibrary::from_bytes(&built.views.gds).unwrap().structs.len() > 1, "{name} has no contact cell");

        let referenced = signoff_extract(&built.views, &built.views.gds, "referenced").unwrap_or_else(|e| panic!("{e}"));
        let drawn_flat = signoff_extract(&built.views, &flat, "flat").unwrap_or_else(|e| panic!("{e}"));
        assert!(!referenced.devices.is_empty() && !referenced.capacitance.is_empty(), "{name}: nothing extracted");
        compare_extracted(&referenced, &drawn_flat).unwrap_or_else(|e| panic!("{name}: {e}"));
    }
}

const EXTRACTED: &str = "* cell, extracted by Magic
.subckt cell A B VSS
X0 A__t0 B VSS__t1 VSS sg13_lv_nmos ad=95f pd=0.88u as=57f ps=0.68u w=0.5u l=0.13u
+ pre_layout=0
Rw0 A A__t0 20.0
Rw1 VSS VSS__t1 40.0
Cw0 A__t0 B 1.00e-16
Cw1 A VSS 2.00e-16
.ends cell
";

#[test]
fn extracted_netlists_compare() {
    let base = read_extracted(EXTRACTED).unwrap();
    compare_extracted(&base, &read_extracted(EXTRACTED).unwrap()).unwrap();

    // source and drain exchanged with their areas is the same device
    let turned = EXTRACTED.replace("X0 A__t0 B VSS__t1 VSS sg13_lv_nmos ad=95f pd=0.88u as=57f ps=0.68u", "X0 VSS__t1 B A__t0 VSS sg13_lv_nmos ad=57f pd=0.68u as=95f ps=0.88u");
    compare_extracted(&base, &read_extracted(&turned).unwrap()).unwrap();

    // just inside and just past the capacitance tolerance, in both orders
    let inside = read_extracted(&EXTRACTED.replace("1.00e-16", "1.099e-16")).unwrap();
    let past = read_extracted(&EXTRACTED.replace("1.00e-16", "1.101e-16")).unwrap();
    compare_extracted(&base, &inside).unwrap();
    compare_extracted(&inside, &base).unwrap();
    assert!(compare_extracted(&base, &past).is_err() && compare_extracted(&past, &base).is_err());

    // a pair on one side only counts against zero
    let extra = read_extracted(&EXTRACTED.replace(".ends", "Cw2 B VSS 1.1e-17\n.ends")).unwrap();
    assert!(compare_extracted(&base, &extra).is_err() && compare_extracted(&extra, &base).is_err());

    // resistance just past its tolerance, a width and a net, in both orders
    for edited in [
        EXTRACTED.replace("20.0", "20.021"),
        EXTRACTED.replace("w=0.5u", "w=0.6u"),
        EXTRACTED.replace("X0 A__t0 B", "X0 A__t0 A"),
        EXTRACTED.replace(".subckt cell A B VSS", ".subckt cell B A VSS"),
    ] {
        let other = read_extracted(&edited).unwrap();
        assert!(compare_extracted(&base, &other).is_err() && compare_extracted(&other, &base).is_err(), "{edited}");
    }
    compare_extracted(&base, &read_extracted(&EXTRACTED.replace("20.0", "20.019")).unwrap()).unwrap();
}

#[test]
fn extracted_reader_refuses_garbled_and_missing_input() {
    for garbled in [
        String::new(),
        EXTRACTED.replace(".ends cell\n", ""),
        EXTRACTED.replace("Cw1 A VSS 2.00e-16", "Cw1 A VSS"),
        EXTRACTED.replace("Cw1 A VSS 2.00e-16", "Cw1 A VSS 2x"),
        EXTRACTED.replace("Cw1 A VSS 2.00e-16", "Q1 A VSS B"),
        EXTRACTED.replace("+ pre_layout=0", "+ pre_layout"),
        EXTRACTED.replace("+ pre_layout=0", "+ w=0.6u"),
        format!("+ w=1u\n{EXTRACTED}"),
        format!("{EXTRACTED}X9 A B VSS VSS sg13_lv_nmos w=1u l=1u\n"),
    ] {
        assert!(read_extracted(&garbled).is_err(), "{garbled:?} was read");
    }
    let missing = scratch("extracted_missing").join("cell.spice");
    assert!(read_extracted_file(&missing).is_err());
}
