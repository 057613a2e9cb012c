// ----------------------------------------------------------------------------
// views.rs : view sizes, repeatability and the amplifier's topology
// ----------------------------------------------------------------------------

mod common;

use std::collections::BTreeSet;

use common::*;

#[test]
fn every_view_is_under_50_kb() {
    for built in build_all() {
        let v = &built.views;
        for (kind, size) in [("spice", v.spice.len()), ("gds", v.gds.len()), ("lef", v.lef.len())] {
            thicket::check_view_size(&v.name, kind, size).unwrap_or_else(|e| panic!("{e}"));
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
