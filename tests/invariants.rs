// ----------------------------------------------------------------------------
// invariants.rs : the four view invariants on every built cell
// ----------------------------------------------------------------------------

mod common;

use common::extract::{Extraction, encloses, union_measure};
use common::*;
use thicket::Built;
use thicket::geom::Rect;
use thicket::tech::Layer;

fn one(name: &str) -> Built {
    thicket::build(&root().join("cells").join(format!("{name}.toml"))).unwrap()
}

fn groups(built: &Built, gds: &[u8]) -> Result<(), String> {
    check_matched_groups(&built.description, &built.views.spice, gds, &built.tech)
}

fn guards(built: &Built, gds: &[u8]) -> Result<(), String> {
    check_guards(&built.description, &built.views.spice, gds, &built.tech)
}

fn extraction(built: &Built, gds: &[u8]) -> Extraction {
    Extraction::read(gds, &built.tech).unwrap()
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
    let mut count = 0;
    for built in build_all() {
        count += built.description.groups.len();
        groups(&built, &built.views.gds).unwrap_or_else(|e| panic!("{}: {e}", built.views.name));
    }
    assert!(count >= 5, "only {count} matched groups were checked");
}

#[test]
fn every_bulk_is_tied_and_analog_cells_are_ringed() {
    for built in build_all() {
        guards(&built, &built.views.gds).unwrap_or_else(|e| panic!("{}: {e}", built.views.name));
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
// Region arithmetic
// ============================================================================

#[test]
fn union_measure_counts_an_overlap_once() {
    let rects = [Rect::new(0, 0, 100, 50), Rect::new(50, 0, 150, 50)];
    assert_eq!(union_measure(&rects), (7500, 400));
    let step = [Rect::new(0, 0, 100, 50), Rect::new(40, 50, 60, 80)];
    assert_eq!(union_measure(&step), (5600, 360));
}

#[test]
fn a_ring_encloses_and_an_open_ring_does_not() {
    let ring = [Rect::new(0, 0, 100, 10), Rect::new(0, 90, 100, 100), Rect::new(0, 10, 10, 90), Rect::new(90, 10, 100, 90)];
    let inside = Rect::new(40, 40, 60, 60);
    assert!(encloses(&ring, &inside));
    assert!(!encloses(&ring[..3], &inside));
    assert!(!encloses(&ring, &Rect::new(140, 40, 160, 60)));
    let gap = [ring[0], ring[1], ring[2], Rect::new(90, 10, 100, 45), Rect::new(90, 46, 100, 90)];
    assert!(!encloses(&gap, &inside));
}

// ============================================================================
// Invariant 1 refuses
// ============================================================================

// Two pmos of one length and one finger, so that counting by size alone misses the swap
#[test]
fn device_views_refuse_swapped_widths() {
    let built = one("sense_amp");
    let lines: Vec<String> = built.views.spice.lines().map(String::from).collect();
    let width = |name: &str| {
        let line = lines.iter().find(|l| l.starts_with(&format!("X{name} "))).unwrap();
        line.split_whitespace().find(|w| w.starts_with("w=")).unwrap().to_string()
    };
    let (w1, w2) = (width("PU1"), width("KP1"));
    assert_ne!(w1, w2);
    let swapped: String = lines
        .iter()
        .map(|l| match l.split_whitespace().next() {
            Some("XPU1") => l.replace(&w1, &w2),
            Some("XKP1") => l.replace(&w2, &w1),
            _ => l.clone(),
        })
        .map(|l| l + "\n")
        .collect();
    let error = check_device_views(&swapped, &built.views.gds, &built.tech).unwrap_err();
    assert!(error.contains("PU1"), "{error}");
}

#[test]
fn device_views_refuse_a_gate_given_to_another_device() {
    let built = one("sense_amp");
    let mut done = false;
    let gds = edit_gds(&built.views.gds, |elements| {
        for element in elements.iter_mut() {
            if let gds21::GdsElement::GdsBoundary(b) = element {
                if !done && b.properties.iter().any(|p| p.value == "N1") {
                    b.properties[0].value = "N2".into();
                    done = true;
                }
            }
        }
    });
    assert!(done);
    assert!(check_device_views(&built.views.spice, &gds, &built.tech).is_err());
}

#[test]
fn device_views_refuse_a_gate_without_a_name() {
    let built = one("mos_n");
    let gds = edit_gds(&built.views.gds, |elements| {
        for element in elements.iter_mut() {
            if let gds21::GdsElement::GdsBoundary(b) = element {
                b.properties.clear();
            }
        }
    });
    let error = check_device_views(&built.views.spice, &gds, &built.tech).unwrap_err();
    assert!(error.contains("no device name"), "{error}");
}

#[test]
fn device_views_refuse_a_missing_device() {
    let built = one("sense_amp");
    let spice: String = built.views.spice.lines().filter(|l| !l.starts_with("XNS2 ")).map(|l| format!("{l}\n")).collect();
    let error = check_device_views(&spice, &built.views.gds, &built.tech).unwrap_err();
    assert!(error.contains("NS2"), "{error}");
}

#[test]
fn device_views_refuse_a_gate_without_its_implant() {
    let built = one("mos_p");
    let psd = drawing(&built.tech, Layer::PSd);
    let gds = edit_gds(&built.views.gds, |elements| elements.retain(|e| boundary_of(e).is_none_or(|(spec, _)| spec != psd)));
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
fn gds_reader_refuses_garbled_and_empty_input() {
    let built = one("mos_n");
    assert!(Extraction::read(b"not a gds file", &built.tech).is_err());
    assert!(Extraction::read(&built.views.gds[..built.views.gds.len() / 2], &built.tech).is_err());
    let mut empty = Vec::new();
    thicket::emit::gds_library("empty", Vec::new()).write(&mut empty).unwrap();
    assert!(Extraction::read(&empty, &built.tech).is_err());
    assert!(check_device_views(&built.views.spice, &empty, &built.tech).is_err());
    assert!(guards(&built, &empty).is_err());
}

// ============================================================================
// Invariant 2 refuses, on edited copies of the emitted GDS
// ============================================================================

// The pass pair shares its gate net, so the swap keeps every net whole
#[test]
fn matched_groups_refuse_a_swapped_slot() {
    let built = one("pass_pair_p");
    let mut seen = (false, false);
    let gds = edit_gds(&built.views.gds, |elements| {
        for element in elements.iter_mut() {
            if let gds21::GdsElement::GdsBoundary(b) = element {
                for p in &mut b.properties {
                    if p.value == "MA" && !seen.0 {
                        p.value = "MB".into();
                        seen.0 = true;
                    } else if p.value == "MB" && !seen.1 {
                        p.value = "MA".into();
                        seen.1 = true;
                    }
                }
            }
        }
    });
    assert!(seen.0 && seen.1);
    let error = groups(&built, &gds).unwrap_err();
    assert!(error.contains("pattern"), "{error}");
}

// The dummy's poly is removed, so its diffusion joins the source
#[test]
fn matched_groups_refuse_a_missing_dummy_on_either_side() {
    let built = one("pair_n");
    let extracted = extraction(&built, &built.views.gds);
    let mut dummies: Vec<&common::extract::Gate> = extracted.gates.iter().filter(|g| g.device.as_deref().is_some_and(|d| d.starts_with("DUM_"))).collect();
    dummies.sort_by_key(|g| g.rect.x0);
    assert_eq!(dummies.len(), 2);
    for (side, dummy) in ["left", "right"].iter().zip(&dummies) {
        let name = dummy.device.clone().unwrap();
        let cont = drawing(&built.tech, Layer::Cont);
        let gds = edit_gds(&built.views.gds, |elements| {
            let polys: Vec<Rect> = elements.iter().filter(|e| device_of(e) == Some(name.as_str())).filter_map(|e| boundary_of(e).map(|(_, r)| r)).collect();
            elements.retain(|e| device_of(e) != Some(name.as_str()));
            elements.retain(|e| boundary_of(e).is_none_or(|(spec, r)| !(spec == cont && polys.iter().any(|p| p.overlaps(&r)))));
        });
        let error = groups(&built, &gds).unwrap_err();
        assert!(error.contains("dummies"), "{side}: {error}");
    }
}

// A bump of active on one drain, on each device in turn
fn wider_drain_refused(cell: &str, drains: [(&str, &str); 2], reason: &str) {
    let built = one(cell);
    assert!(groups(&built, &built.views.gds).is_ok());
    let extracted = extraction(&built, &built.views.gds);
    let activ = drawing(&built.tech, Layer::Activ);
    for (device, drain) in drains {
        let net = extracted.labels[drain];
        let gate = extracted.gates.iter().find(|g| g.device.as_deref() == Some(device)).unwrap();
        let piece = extracted.beside(gate).find(|p| p.net == net).unwrap().rect;
        let bump = Rect::new(piece.x0 + 10, piece.y1, piece.x1 - 10, piece.y1 + 100);
        let gds = edit_gds(&built.views.gds, |elements| elements.push(rectangle(activ, bump)));
        let error = groups(&built, &gds).unwrap_err();
        assert!(error.contains(reason), "{cell} {device}: {error}");
    }
}

#[test]
fn matched_groups_refuse_a_wider_drain_in_both_orders() {
    wider_drain_refused("pair_n", [("MA", "DA"), ("MB", "DB")], "drains differ");
}

// A current mirror's drains are compared per finger
#[test]
fn current_mirror_refuses_a_wider_drain_in_both_orders() {
    wider_drain_refused("mirror_n", [("MREF", "IREF"), ("MOUT", "OUT")], "drains differ per finger");
}

// ============================================================================
// Invariant 3 refuses, on edited copies of the emitted GDS
// ============================================================================

// Ring sides of the sense amplifier: the tallest active shape of each diffusion with no gate
fn ring_side(built: &Built, nwell: bool) -> Rect {
    let extracted = extraction(built, &built.views.gds);
    let gated: Vec<usize> = extracted.gates.iter().flat_map(|g| extracted.beside(g)).map(|p| p.region).collect();
    extracted
        .pieces
        .iter()
        .filter(|p| !gated.contains(&p.region) && p.in_nwell == nwell)
        .max_by_key(|p| (p.rect.height(), p.rect.x0))
        .unwrap()
        .rect
}

#[test]
fn guards_refuse_a_ring_with_a_gap() {
    let built = one("sense_amp");
    let (activ, cont) = (drawing(&built.tech, Layer::Activ), drawing(&built.tech, Layer::Cont));
    for nwell in [false, true] {
        let side = ring_side(&built, nwell);
        let middle = side.center_y();
        let gap = Rect::new(side.x0, middle - 500, side.x1, middle + 500);
        let gds = edit_gds(&built.views.gds, |elements| {
            elements.retain(|e| boundary_of(e).is_none_or(|(spec, r)| !(spec == activ && r == side) && !(spec == cont && r.overlaps(&gap))));
            elements.push(rectangle(activ, Rect::new(side.x0, side.y0, side.x1, gap.y0)));
            elements.push(rectangle(activ, Rect::new(side.x0, gap.y1, side.x1, side.y1)));
        });
        let error = guards(&built, &gds).unwrap_err();
        assert!(error.contains("not inside a closed"), "nwell {nwell}: {error}");
    }
}

#[test]
fn guards_refuse_a_ring_without_contacts() {
    let built = one("sense_amp");
    let cont = drawing(&built.tech, Layer::Cont);
    for nwell in [false, true] {
        let side = ring_side(&built, nwell);
        let gds = edit_gds(&built.views.gds, |elements| elements.retain(|e| boundary_of(e).is_none_or(|(spec, r)| !(spec == cont && r.overlaps(&side)))));
        assert!(guards(&built, &gds).is_err(), "one side without contacts passed (nwell {nwell})");
        let extracted = extraction(&built, &built.views.gds);
        let region = extracted.pieces.iter().find(|p| p.rect == side).unwrap().region;
        let ring: Vec<Rect> = extracted.pieces.iter().filter(|p| p.region == region).map(|p| p.rect).collect();
        let gds = edit_gds(&built.views.gds, |elements| {
            elements.retain(|e| boundary_of(e).is_none_or(|(spec, r)| !(spec == cont && ring.iter().any(|s| r.overlaps(s)))))
        });
        assert!(guards(&built, &gds).is_err(), "a ring without contacts passed (nwell {nwell})");
    }
}

// A pmos drawn in the same nwell, past the ring
#[test]
fn guards_refuse_a_gate_outside_the_ring() {
    let built = one("sense_amp");
    let t = &built.tech;
    let nwell = drawing(t, Layer::NWell);
    let bbox = built.layout.bbox();
    let active = Rect::new(bbox.x1 + 2000, bbox.y1 - 3000, bbox.x1 + 3000, bbox.y1 - 2000);
    let poly = Rect::new(active.x0 + 400, active.y0 - 200, active.x0 + 530, active.y1 + 200);
    let gds = edit_gds(&built.views.gds, |elements| {
        for element in elements.iter_mut() {
            if let gds21::GdsElement::GdsBoundary(b) = element {
                if (b.layer, b.datatype) == nwell {
                    let (_, r) = boundary_of(&gds21::GdsElement::GdsBoundary(b.clone())).unwrap();
                    *element = rectangle(nwell, Rect::new(r.x0, r.y0, bbox.x1 + 4000, r.y1));
                }
            }
        }
        elements.push(rectangle(drawing(t, Layer::Activ), active));
        elements.push(rectangle(drawing(t, Layer::PSd), active.grow(300)));
        let mut gate = rectangle(drawing(t, Layer::GatPoly), poly);
        if let gds21::GdsElement::GdsBoundary(b) = &mut gate {
            b.properties.push(gds21::GdsProperty { attr: thicket::emit::DEVICE_ATTRIBUTE, value: "PX".into() });
        }
        elements.push(gate);
    });
    let spice = built.views.spice.replace(".ends", "XPX PXD PXG PXS VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1\n.ends");
    let error = check_guards(&built.description, &spice, &gds, &built.tech).unwrap_err();
    assert!(error.contains("PX ") && error.contains("not inside a closed"), "{error}");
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

// ============================================================================
// Two-row cross of the amplifier
// ============================================================================

fn amplifier() -> Built {
    thicket::build(std::path::Path::new("cells/sense_amp.toml")).expect("sense_amp builds")
}

#[test]
fn cross_read_against_its_rows_turned_fails() {
    let built = amplifier();
    let mut desc = built.description.clone();
    for group in desc.groups.iter_mut().filter(|g| g.pattern == "AB/BA") {
        group.pattern = "BA/AB".into();
    }
    let result = check_matched_groups(&desc, &built.views.spice, &built.views.gds, &built.tech);
    assert!(result.as_ref().is_err_and(|e| e.contains("against pattern")), "turned cross passed: {result:?}");
}

#[test]
fn cross_read_as_one_row_fails() {
    let built = amplifier();
    let mut desc = built.description.clone();
    for group in desc.groups.iter_mut().filter(|g| g.pattern == "AB/BA") {
        group.pattern = "ABBA".into();
    }
    let result = check_matched_groups(&desc, &built.views.spice, &built.views.gds, &built.tech);
    assert!(result.as_ref().is_err_and(|e| e.contains("rows")), "cross read as one row passed: {result:?}");
}
