// ----------------------------------------------------------------------------
// views.rs : view sizes, repeatability and the amplifier's topology
// ----------------------------------------------------------------------------

mod common;

use std::collections::BTreeSet;

use common::*;

const VIEW_LIMIT: usize = 50 * 1024;

fn under_limit(bytes: usize) -> bool {
    bytes < VIEW_LIMIT
}

#[test]
fn size_limit_edges() {
    assert!(under_limit(VIEW_LIMIT - 1));
    assert!(!under_limit(VIEW_LIMIT));
}

#[test]
fn every_view_is_under_50_kb() {
    for built in build_all() {
        let v = &built.views;
        for (kind, size) in [("spice", v.spice.len()), ("gds", v.gds.len()), ("lef", v.lef.len())] {
            assert!(under_limit(size), "{} {kind} view is {size} bytes", v.name);
        }
    }
}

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

#[test]
fn amplifier_topology_matches_the_fixture() {
    let fixture = std::fs::read_to_string(root().join("tests/cases/sense_amp.topology")).unwrap();
    let expected = topology(&fixture).unwrap();
    let built = thicket::build(&root().join("cells/sense_amp.toml")).unwrap();
    let circuit = read_spice(&built.views.spice).unwrap();
    let emitted: BTreeSet<Vec<String>> = circuit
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
    assert_eq!(emitted, expected);

    // end dummies are shorted and tied off: nmos gate to VSS, pmos gate to VDD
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

// A wrong net in the generator changes the topology, though LVS would still match the views
#[test]
fn topology_differs_on_a_swapped_net() {
    let fixture = std::fs::read_to_string(root().join("tests/cases/sense_amp.topology")).unwrap();
    let swapped = fixture.replace("N1   nmos SA0  SAB0", "N1   nmos SAB0 SA0 ");
    assert_ne!(topology(&fixture).unwrap(), topology(&swapped).unwrap());
}
