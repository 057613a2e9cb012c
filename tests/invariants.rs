// ----------------------------------------------------------------------------
// invariants.rs : the four view invariants on every built cell
// ----------------------------------------------------------------------------

mod common;

use std::collections::BTreeMap;

use common::*;
use thicket::Built;
use thicket::desc::CellKind;
use thicket::tech::Layer;

fn drains(built: &Built) -> BTreeMap<String, String> {
    built.description.devices.iter().map(|d| (d.name.clone(), d.d.clone())).collect()
}

fn bulks(built: &Built) -> BTreeMap<String, String> {
    built.description.devices.iter().map(|d| (d.name.clone(), d.b.clone())).collect()
}

fn one(name: &str) -> Built {
    thicket::build(&root().join("cells").join(format!("{name}.toml"))).unwrap()
}

// ============================================================================
// Every cell
// ============================================================================

#[test]
fn device_views_agree() {
    for built in build_all() {
        let v = &built.views;
        check_device_views(&v.spice, &v.gds, &built.tech).unwrap_or_else(|e| panic!("{}: {e}", v.name));
    }
}

#[test]
fn matched_groups_hold() {
    let mut groups = 0;
    for built in build_all() {
        groups += built.layout.groups.len();
        check_matched_groups(&built.layout, &drains(&built)).unwrap_or_else(|e| panic!("{}: {e}", built.views.name));
    }
    assert!(groups >= 5, "only {groups} matched groups were checked");
}

#[test]
fn every_bulk_is_tied_and_analog_cells_are_ringed() {
    for built in build_all() {
        let analog = built.description.cell.kind == CellKind::Analog;
        check_guards(&built.layout, &bulks(&built), analog).unwrap_or_else(|e| panic!("{}: {e}", built.views.name));
    }
}

#[test]
fn pins_agree_across_views() {
    for built in build_all() {
        let v = &built.views;
        check_pins(&v.spice, &v.gds, &v.lef, &built.tech).unwrap_or_else(|e| panic!("{}: {e}", v.name));
    }
}

// ============================================================================
// Invariant 1 refuses
// ============================================================================

#[test]
fn device_views_refuse_a_wrong_width() {
    let built = one("sense_amp");
    let spice = built.views.spice.replace("XN1 SA0 SAB0 TAIL VSS sg13_lv_nmos w=2u", "XN1 SA0 SAB0 TAIL VSS sg13_lv_nmos w=2.2u");
    assert_ne!(spice, built.views.spice);
    assert!(check_device_views(&spice, &built.views.gds, &built.tech).is_err());
}

#[test]
fn device_views_refuse_a_missing_device() {
    let built = one("sense_amp");
    let spice: String = built.views.spice.lines().filter(|l| !l.starts_with("XNL4 ")).map(|l| format!("{l}\n")).collect();
    assert!(check_device_views(&spice, &built.views.gds, &built.tech).is_err());
}

#[test]
fn device_views_refuse_a_gate_without_its_implant() {
    let built = one("mos_p");
    let psd = built.tech.gds_layer(Layer::PSd, thicket::tech::Purpose::Drawing).unwrap();
    let mut library = gds21::GdsLibrary::from_bytes(&built.views.gds).unwrap();
    for cell in &mut library.structs {
        cell.elems.retain(|e| !matches!(e, gds21::GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == psd));
    }
    let mut gds = Vec::new();
    library.write(&mut gds).unwrap();
    assert!(check_device_views(&built.views.spice, &gds, &built.tech).is_err());
}

#[test]
fn spice_reader_refuses_garbled_and_missing_input() {
    assert!(read_spice("").is_err());
    assert!(read_spice(".subckt a X\nXM1 a b c d sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n").is_err());
    assert!(read_spice(".subckt a X\nXM1 a b c d sg13_lv_nmos w=1 l=0.13u ng=1 m=1\n.ends\n").is_err());
    assert!(read_spice(".subckt a X\nXM1 a b c d nfet w=1u l=0.13u ng=1 m=1\n.ends\n").is_err());
    assert!(read_spice(".subckt a X\nR1 a b 1k\n.ends\n").is_err());
}

#[test]
fn gds_reader_refuses_garbage() {
    assert!(gds_rects(b"not a gds file", (1, 0)).is_err());
}

// ============================================================================
// Invariant 2 refuses
// ============================================================================

#[test]
fn matched_groups_refuse_a_swapped_slot() {
    let mut built = one("pair_n");
    let first = built.layout.gates.iter().position(|g| !g.dummy).unwrap();
    let other = built.layout.gates.iter().position(|g| !g.dummy && g.device != built.layout.gates[first].device).unwrap();
    let (a, b) = (built.layout.gates[first].device.clone(), built.layout.gates[other].device.clone());
    built.layout.gates[first].device = b;
    built.layout.gates[other].device = a;
    assert!(check_matched_groups(&built.layout, &drains(&built)).is_err());
}

#[test]
fn matched_groups_refuse_a_missing_dummy() {
    let mut built = one("pair_n");
    let dummy = built.layout.gates.iter().position(|g| g.dummy).unwrap();
    built.layout.gates[dummy].dummy = false;
    assert!(check_matched_groups(&built.layout, &drains(&built)).is_err());
}

// A larger drain on either side of the pair must fail, whichever device it is
#[test]
fn matched_groups_refuse_unequal_drains_in_both_orders() {
    for index in 0..2 {
        let mut built = one("pair_n");
        let device = built.layout.groups[0].devices[index].clone();
        let drain = drains(&built)[&device].clone();
        let region = built
            .layout
            .diffusions
            .iter()
            .position(|d| d.net == drain && d.left.is_some_and(|g| built.layout.gates[g].device == device))
            .unwrap();
        built.layout.diffusions[region].rect.x1 += 5;
        let result = check_matched_groups(&built.layout, &drains(&built));
        assert!(result.is_err(), "a wider drain on {device} passed");
    }
}

// ============================================================================
// Invariant 3 refuses
// ============================================================================

#[test]
fn guards_refuse_an_open_ring() {
    let mut built = one("sense_amp");
    let ring = built.layout.rings[0].clone();
    let side = thicket::geom::Rect::new(ring.inner.x1, ring.inner.y0, ring.outer.x1, ring.inner.y1);
    built.layout.shapes.retain(|s| !(s.layer == Layer::Activ && s.rect == side));
    assert!(check_guards(&built.layout, &bulks(&built), true).is_err());
}

#[test]
fn guards_refuse_a_gate_outside_the_ring() {
    let mut built = one("sense_amp");
    let pmos = built.layout.gates.iter().position(|g| g.mos == thicket::desc::MosType::Pmos).unwrap();
    let shift = built.layout.bbox().height();
    built.layout.gates[pmos].rect = built.layout.gates[pmos].rect.shift(0, shift);
    assert!(check_guards(&built.layout, &bulks(&built), true).is_err());
}

#[test]
fn guards_refuse_a_ring_on_the_wrong_net() {
    let mut built = one("sense_amp");
    for ring in &mut built.layout.rings {
        if ring.net == "VSS" {
            ring.net = "TAIL".into();
        }
    }
    assert!(check_guards(&built.layout, &bulks(&built), true).is_err());
}

// ============================================================================
// Invariant 4 refuses
// ============================================================================

#[test]
fn pins_refuse_a_renamed_port() {
    let built = one("mos_n");
    let spice = built.views.spice.replace(".subckt mos_n D G S VSS", ".subckt mos_n D G S GND");
    assert!(check_pins(&spice, &built.views.gds, &built.views.lef, &built.tech).is_err());
}

#[test]
fn pins_refuse_a_missing_lef_pin() {
    let built = one("mos_n");
    let start = built.views.lef.find("    PIN G").unwrap();
    let end = built.views.lef.find("    END G").unwrap() + "    END G\n".len();
    let lef = format!("{}{}", &built.views.lef[..start], &built.views.lef[end..]);
    assert!(check_pins(&built.views.spice, &built.views.gds, &lef, &built.tech).is_err());
}

#[test]
fn pins_refuse_a_garbled_lef() {
    let built = one("mos_n");
    assert!(check_pins(&built.views.spice, &built.views.gds, "MACRO mos_n ;; garbage", &built.tech).is_err());
}
