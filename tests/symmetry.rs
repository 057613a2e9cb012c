// ----------------------------------------------------------------------------
// symmetry.rs : net exchange and GDS mirror tests
// ----------------------------------------------------------------------------

mod common;
#[path = "common/mirror.rs"]
mod mirror;

use std::path::PathBuf;

use common::*;
use mirror::*;
use thicket::Built;
use thicket::desc::{Axis, Description, Mirror, MosType};
use thicket::geom::{Rect, bounding_box};
use thicket::layout::Crossing;
use thicket::tech::{KIT, Layer, Tech};

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/symmetry").join(format!("{name}.toml"))
}

fn amplifier_path() -> PathBuf {
    root().join("cells/sense_amp.toml")
}

fn exchange_of(path: &PathBuf) -> Result<(), String> {
    let desc = Description::read(path).map_err(|e| e.to_string())?;
    check_exchange(&Netlist::of_description(&desc), desc.mirror.as_ref())
}

// ============================================================================
// Netlist of every cell
// ============================================================================

#[test]
fn every_description_maps_onto_itself() {
    let failures: Vec<String> = descriptions()
        .iter()
        .filter_map(|path| exchange_of(path).err().map(|e| format!("{}: {e}", path.display())))
        .collect();
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

// The emitted view, end dummies included
#[test]
fn every_spice_view_maps_onto_itself() {
    let mut failures = Vec::new();
    for path in descriptions() {
        let result = thicket::build(&path).map_err(|e| e.to_string()).and_then(|built| {
            let circuit = read_spice(&built.views.spice)?;
            check_exchange(&Netlist::of_spice(&circuit), built.description.mirror.as_ref())
        });
        if let Err(e) = result {
            failures.push(format!("{}: {e}", path.display()));
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

// ============================================================================
// Netlist cases
// ============================================================================

// Half of N2's width in the amplifier, in um, taken down to the 5 nm grid of its fingers
fn n2_half_width() -> f64 {
    let n2 = Description::read(&amplifier_path()).unwrap().device("N2").cloned().expect("sense_amp: no device N2");
    let step = 5.0 * n2.fingers as f64;
    ((n2.w * 1000.0 / 2.0 / step + 1e-9).floor() * step).round() / 1000.0
}

#[test]
fn n2_at_half_width_is_named() {
    let half = n2_half_width();
    let desc = Description::read(&case("sense_amp_n2_half_width")).unwrap();
    assert_eq!(desc.device("N2").unwrap().w, half);
    let error = exchange_of(&case("sense_amp_n2_half_width")).unwrap_err();
    assert!(error.contains(&format!("N2 (nmos W {} ", (half * 1000.0).round() as i64)), "{error}");
}

// A refusal would stop the fault copy before the offset bench could see it
#[test]
fn n2_at_half_width_still_builds() {
    thicket::build(&case("sense_amp_n2_half_width")).expect("the amplifier with N2 at half width builds");
}

// Contacts placed by both halves on the axis must coincide, or they merge into a bar
fn partly_overlapping_contacts(gds: &[u8], tech: &Tech) -> Vec<(Rect, Rect)> {
    let drawn = extract::Drawn::read(gds, tech).unwrap();
    let contacts = drawn.rects(Layer::Cont);
    let mut found = Vec::new();
    for (index, a) in contacts.iter().enumerate() {
        for b in &contacts[index + 1..] {
            if a.overlaps(b) && a != b {
                found.push((*a, *b));
            }
        }
    }
    found
}

#[test]
fn halves_of_unequal_width_share_their_axis_contacts() {
    let tech = Tech::load(&thicket::pdk_root().unwrap(), KIT).unwrap();
    for path in [amplifier_path(), case("sense_amp_n2_half_width")] {
        let built = thicket::build(&path).unwrap();
        let found = partly_overlapping_contacts(&built.views.gds, &tech);
        assert!(found.is_empty(), "{}: contacts overlap in part: {found:?}", path.display());
    }
}

#[test]
fn undeclared_net_is_named_with_its_devices() {
    let error = exchange_of(&case("sense_amp_undeclared_net")).unwrap_err();
    assert!(error.contains("net Q1 (on PU1, PG1) is declared neither"), "{error}");
    assert!(error.contains("net Q2 (on PU2, PG2) is declared neither"), "{error}");
}

#[test]
fn pair_declared_twice_is_named() {
    let error = exchange_of(&case("sense_amp_pair_twice")).unwrap_err();
    assert!(error.contains("net SA0 is declared 2 times"), "{error}");
    assert!(error.contains("net SAB0 is declared 2 times"), "{error}");
}

// Lines after the leading comment lines, which are the file's banner
fn body(text: &str) -> Vec<&str> {
    text.lines().skip_while(|line| line.starts_with('#')).collect()
}

// Each copy keeps the amplifier line for line, its banner and one planted line aside.
// The banners are left out of the comparison, because each copy's says what it
// plants and the amplifier's says how the amplifier was written.
#[test]
fn case_copies_track_the_amplifier() {
    let original = std::fs::read_to_string(amplifier_path()).unwrap();
    let half = format!("= {}", n2_half_width());
    let planted = [
        ("sense_amp_n2_half_width",  half.as_str()),
        ("sense_amp_undeclared_net", r#"["Z1", "Z2"]]"#),
        ("sense_amp_pair_twice",     r#"["SAB0", "SA0"]"#),
    ];
    for (name, line) in planted {
        let copy = std::fs::read_to_string(case(name)).unwrap();
        let (a, b) = (body(&original), body(&copy));
        assert_eq!(a.len(), b.len(), "{name}: line count below the banner differs from cells/sense_amp.toml");
        let differing: Vec<usize> = (0..a.len()).filter(|&i| a[i] != b[i]).collect();
        assert!(differing.len() == 1 && b[differing[0]].contains(line), "{name}: lines {differing:?} below the banner differ from cells/sense_amp.toml");
    }
}

// ============================================================================
// Exchange rules on small netlists
// ============================================================================

fn transistor(name: &str, mos: MosType, w: i64, fingers: i64, nets: [&str; 4]) -> Transistor {
    Transistor { name: name.into(), mos, w, l: 130, fingers, multiplier: 1, nets: nets.map(String::from) }
}

fn exchange(pairs: &[[&str; 2]], own: &[&str]) -> Mirror {
    Mirror { axis: Axis::Vertical, pairs: pairs.iter().map(|p| p.map(String::from)).collect(), own: own.iter().map(|s| s.to_string()).collect(), shield: Vec::new(), apart: Vec::new() }
}

fn pins(names: &[&str]) -> Vec<(String, String)> {
    names.iter().map(|n| (n.to_string(), "pin inout".to_string())).collect()
}

fn latch() -> Netlist {
    Netlist {
        terminals: pins(&["A", "B", "G"]),
        transistors: vec![
            transistor("M1", MosType::Nmos, 500, 1, ["A", "B", "G", "G"]),
            transistor("M2", MosType::Nmos, 500, 1, ["B", "A", "G", "G"]),
        ],
    }
}

#[test]
fn a_cross_coupled_pair_maps_onto_itself() {
    assert_eq!(check_exchange(&latch(), Some(&exchange(&[["A", "B"]], &["G"]))), Ok(()));
}

#[test]
fn drain_and_source_may_swap() {
    let netlist = Netlist { terminals: pins(&["A", "B", "G"]), transistors: vec![transistor("T", MosType::Pmos, 600, 1, ["A", "G", "B", "G"])] };
    assert_eq!(check_exchange(&netlist, Some(&exchange(&[["A", "B"]], &["G"]))), Ok(()));
}

#[test]
fn unequal_widths_break_the_map_in_both_orders() {
    for (first, second) in [(500, 250), (250, 500)] {
        let mut netlist = latch();
        netlist.transistors[0].w = first;
        netlist.transistors[1].w = second;
        let error = check_exchange(&netlist, Some(&exchange(&[["A", "B"]], &["G"]))).unwrap_err();
        assert!(error.contains("M1 (") && error.contains("M2 ("), "{error}");
    }
}

#[test]
fn unequal_fingers_break_the_map() {
    let mut netlist = latch();
    netlist.transistors[1].fingers = 2;
    let error = check_exchange(&netlist, Some(&exchange(&[["A", "B"]], &["G"]))).unwrap_err();
    assert!(error.contains("M2 (") && error.contains("has no partner"), "{error}");
}

#[test]
fn two_devices_cannot_share_one_partner() {
    let mut netlist = latch();
    netlist.transistors.push(transistor("M3", MosType::Nmos, 500, 1, ["A", "B", "G", "G"]));
    let error = check_exchange(&netlist, Some(&exchange(&[["A", "B"]], &["G"]))).unwrap_err();
    assert!(error.contains("M1, M3") && error.contains("not one-to-one"), "{error}");
}

#[test]
fn without_a_mirror_the_identity_holds() {
    let mut netlist = latch();
    netlist.transistors[1].w = 250;
    assert_eq!(check_exchange(&netlist, None), Ok(()));
}

#[test]
fn an_empty_netlist_fails() {
    let netlist = Netlist { terminals: pins(&["A"]), transistors: Vec::new() };
    assert!(check_exchange(&netlist, None).is_err());
}

#[test]
fn a_net_in_a_pair_and_in_own_fails() {
    let error = check_exchange(&latch(), Some(&exchange(&[["A", "B"]], &["G", "A"]))).unwrap_err();
    assert!(error.contains("net A is declared 2 times"), "{error}");
}

#[test]
fn a_declared_net_missing_from_the_cell_fails() {
    let error = check_exchange(&latch(), Some(&exchange(&[["A", "B"]], &["G", "H"]))).unwrap_err();
    assert!(error.contains("net H is declared in [mirror] but is not a net of the cell"), "{error}");
}

#[test]
fn a_pin_paired_with_an_inner_net_fails() {
    let mut netlist = latch();
    netlist.terminals.retain(|(net, _)| net != "B");
    let error = check_exchange(&netlist, Some(&exchange(&[["A", "B"]], &["G"]))).unwrap_err();
    assert!(error.contains("pin inout A has partner B, which is no pin inout"), "{error}");
}

// ============================================================================
// Region arithmetic
// ============================================================================

fn is_empty(sides: &(Vec<Rect>, Vec<Rect>)) -> bool {
    sides.0.is_empty() && sides.1.is_empty()
}

#[test]
fn xor_of_equal_sets_is_empty() {
    let set = [Rect::new(0, 0, 100, 50), Rect::new(200, 0, 300, 400)];
    assert!(is_empty(&xor(&set, &set)));
    assert!(is_empty(&xor(&[], &[])));
}

#[test]
fn xor_finds_an_extra_rectangle_on_either_side() {
    let set = vec![Rect::new(0, 0, 100, 50)];
    let extra = Rect::new(500, 500, 600, 700);
    let more = [set.clone(), vec![extra]].concat();
    assert_eq!(xor(&more, &set), (vec![extra], vec![]));
    assert_eq!(xor(&set, &more), (vec![], vec![extra]));
}

#[test]
fn xor_finds_a_one_nanometre_sliver() {
    let set = [Rect::new(0, 0, 100, 50)];
    let grown = [Rect::new(0, 0, 101, 50)];
    assert_eq!(xor(&grown, &set), (vec![Rect::new(100, 0, 101, 50)], vec![]));
}

#[test]
fn one_area_drawn_two_ways_is_equal() {
    let whole = [Rect::new(0, 0, 150, 50)];
    let overlapping = [Rect::new(0, 0, 100, 50), Rect::new(50, 0, 150, 50)];
    let abutting = [Rect::new(0, 0, 150, 20), Rect::new(0, 20, 150, 50)];
    assert!(is_empty(&xor(&whole, &overlapping)));
    assert!(is_empty(&xor(&overlapping, &abutting)));
    let ell = [Rect::new(0, 0, 100, 20), Rect::new(0, 0, 20, 100)];
    let ell_split = [Rect::new(0, 0, 20, 100), Rect::new(20, 0, 100, 20), Rect::new(0, 0, 20, 20)];
    assert!(is_empty(&xor(&ell, &ell_split)));
}

#[test]
fn clip_keeps_only_the_part_inside() {
    let window = Rect::new(0, 0, 100, 100);
    let rects = [Rect::new(-50, 40, 50, 60), Rect::new(200, 0, 300, 100), Rect::new(100, 0, 200, 100)];
    assert_eq!(clip(&rects, &window), vec![Rect::new(0, 40, 50, 60)]);
}

#[test]
fn outside_removes_the_windows() {
    let rects = [Rect::new(0, 0, 300, 100)];
    let windows = [Rect::new(100, -10, 200, 110)];
    assert_eq!(outside(&rects, &windows), vec![Rect::new(0, 0, 100, 100), Rect::new(200, 0, 300, 100)]);
    assert!(outside(&rects, &[Rect::new(-1, -1, 301, 101)]).is_empty());
}

#[test]
fn mirror_and_turn_are_exact_on_odd_coordinates() {
    let rect = Rect::new(3, 7, 11, 13);
    assert_eq!(mirror_about(&[rect], 20), vec![Rect::new(29, 7, 37, 13)]);
    assert_eq!(turn_within(&[rect], &Rect::new(0, 0, 21, 31)), vec![Rect::new(10, 18, 18, 24)]);
}

// ============================================================================
// Mirror check on a small drawn cell
// ============================================================================

const AXIS: i64 = 1000;

fn tech() -> Tech {
    Tech::load(&thicket::pdk_root().unwrap(), KIT).unwrap()
}

fn unit() -> Crossing {
    Crossing { nets: ["A".into(), "B".into()], rect: Rect::new(700, 1500, 1300, 2100) }
}

// Symmetric outside the unit. Inside, a Metal1 bar with its via stub turns into a Metal2 bar with its own.
fn small_cell() -> Vec<(Layer, Rect)> {
    vec![
        (Layer::NWell, Rect::new(0, 0, 2000, 1000)),
        (Layer::Activ, Rect::new(200, 200, 600, 600)),
        (Layer::Activ, Rect::new(1400, 200, 1800, 600)),
        (Layer::GatPoly, Rect::new(950, 100, 1050, 700)),
        (Layer::Cont, Rect::new(300, 300, 460, 460)),
        (Layer::Cont, Rect::new(1540, 300, 1700, 460)),
        (Layer::Metal1, Rect::new(100, 1200, 700, 1400)),
        (Layer::Metal1, Rect::new(1300, 1200, 1900, 1400)),
        (Layer::Metal1, Rect::new(750, 1550, 1250, 1650)),
        (Layer::Metal2, Rect::new(1150, 1550, 1250, 1650)),
        (Layer::Via1, Rect::new(1160, 1560, 1240, 1640)),
        (Layer::Metal2, Rect::new(750, 1950, 1250, 2050)),
        (Layer::Metal1, Rect::new(750, 1950, 850, 2050)),
        (Layer::Via1, Rect::new(760, 1960, 840, 2040)),
    ]
}

fn gds_of(tech: &Tech, shapes: &[(Layer, Rect)]) -> Vec<u8> {
    let mut cell = gds21::GdsStruct::new("small");
    cell.elems = shapes.iter().map(|(layer, rect)| rectangle(drawing(tech, *layer), *rect)).collect();
    let mut bytes = Vec::new();
    thicket::emit::gds_library("small", vec![cell]).write(&mut bytes).unwrap();
    bytes
}

fn check_small(extra: &[(Layer, Rect)], crossings: &[Crossing]) -> Result<(), String> {
    let tech = tech();
    let shapes = [small_cell(), extra.to_vec()].concat();
    check_mirror(&gds_of(&tech, &shapes), &tech, AXIS, crossings)
}

#[test]
fn small_symmetric_cell_passes() {
    assert_eq!(check_small(&[], &[unit()]), Ok(()));
}

#[test]
fn small_cell_with_a_shape_on_either_side_fails() {
    for square in [Rect::new(100, 1600, 300, 1800), Rect::new(1700, 1600, 1900, 1800)] {
        let error = check_small(&[(Layer::Metal2, square)], &[unit()]).unwrap_err();
        assert!(error.contains(&format!("Metal2 at {square} has no mirror image")), "{error}");
    }
}

#[test]
fn small_cell_with_a_shape_in_the_unit_fails() {
    let square = Rect::new(900, 1800, 950, 1850);
    let error = check_small(&[(Layer::Metal1, square)], &[unit()]).unwrap_err();
    assert!(error.contains(&format!("crossing A/B: Metal1 at {square} has no Metal2")), "{error}");
}

#[test]
fn small_cell_with_a_sliver_past_the_axis_fails() {
    let error = check_small(&[(Layer::GatPoly, Rect::new(1050, 100, 1051, 700))], &[unit()]).unwrap_err();
    assert!(error.contains("GatPoly"), "{error}");
}

// Two Metal1 bars are each other's mirror image but not each other's turn
#[test]
fn unit_drawn_as_a_plain_mirror_fails() {
    let tech = tech();
    let mut shapes = small_cell();
    shapes.retain(|(_, rect)| !unit().rect.contains(rect));
    shapes.push((Layer::Metal1, Rect::new(750, 1550, 1250, 1650)));
    shapes.push((Layer::Metal1, Rect::new(750, 1950, 1250, 2050)));
    let error = check_mirror(&gds_of(&tech, &shapes), &tech, AXIS, &[unit()]).unwrap_err();
    assert!(error.contains("crossing A/B"), "{error}");
}

#[test]
fn unit_left_undeclared_fails() {
    let error = check_small(&[], &[]).unwrap_err();
    assert!(error.contains("Via1") && error.contains("no mirror image"), "{error}");
}

#[test]
fn unit_off_the_axis_fails() {
    let shifted = Crossing { rect: unit().rect.shift(10, 0), ..unit() };
    let error = check_small(&[], &[shifted]).unwrap_err();
    assert!(error.contains("not centred on the axis"), "{error}");
}

#[test]
fn unit_without_metal_fails() {
    let empty = Crossing { rect: Rect::new(900, 2300, 1100, 2500), ..unit() };
    let error = check_small(&[], &[unit(), empty]).unwrap_err();
    assert!(error.contains("holds no Metal1 or Metal2"), "{error}");
}

#[test]
fn garbled_or_missing_gds_fails() {
    let tech = tech();
    let bytes = gds_of(&tech, &small_cell());
    for broken in [Vec::new(), bytes[..bytes.len() / 2].to_vec(), b"not a GDS file".to_vec()] {
        assert!(check_mirror(&broken, &tech, AXIS, &[unit()]).is_err());
    }
}

#[test]
fn cell_without_shapes_fails() {
    let tech = tech();
    let error = check_mirror(&gds_of(&tech, &[]), &tech, AXIS, &[]).unwrap_err();
    assert!(error.contains("no drawn shape"), "{error}");
}

#[test]
fn non_rectangular_shape_fails() {
    let tech = tech();
    let mut bytes = gds_of(&tech, &small_cell());
    bytes = edit_gds(&bytes, |elements| {
        if let gds21::GdsElement::GdsBoundary(b) = &mut elements[0] {
            b.xy[2].x += 50;
        }
    });
    assert!(check_mirror(&bytes, &tech, AXIS, &[unit()]).is_err());
}

// ============================================================================
// Every mirrored cell
// ============================================================================

#[test]
fn every_mirrored_layout_matches_its_mirror_image() {
    let (mut checked, mut failures) = (0, Vec::new());
    for path in descriptions() {
        let built = match thicket::build(&path) {
            Ok(built) => built,
            Err(e) => {
                failures.push(e.to_string());
                continue;
            }
        };
        let name = &built.views.name;
        match (built.layout.axis, &built.description.mirror) {
            (Some(axis), mirror) => {
                checked += 1;
                for crossing in &built.layout.crossings {
                    let [first, second] = &crossing.nets;
                    if mirror.as_ref().and_then(|m| m.partner(first)) != Some(second.as_str()) {
                        failures.push(format!("{name}: crossing {first}/{second} joins nets that are not partners"));
                    }
                }
                if let Err(e) = check_mirror(&built.views.gds, &built.tech, axis, &built.layout.crossings) {
                    failures.push(format!("{name}: {e}"));
                }
            }
            (None, Some(_)) => failures.push(format!("{name}: the description has [mirror] but the layout has no axis")),
            (None, None) => {}
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    assert!(checked > 0, "no layout under cells/ has a mirror axis");
}

// ============================================================================
// Shapes planted in the amplifier
// ============================================================================

// The amplifier as built must pass first, so that a planted failure is the plant's own
fn mirrored_amplifier() -> (Built, i64) {
    let built = thicket::build(&amplifier_path()).unwrap_or_else(|e| panic!("{e}"));
    let Some(axis) = built.layout.axis else { panic!("sense_amp: the description has [mirror] but the layout has no axis") };
    if let Err(e) = check_mirror(&built.views.gds, &built.tech, axis, &built.layout.crossings) {
        panic!("sense_amp as built: {e}");
    }
    (built, axis)
}

// A square of the given side inside the window, clear of every rect and every avoided box
fn free_square(rects: &[Rect], window: &Rect, side: i64, avoid: &[Rect]) -> Option<Rect> {
    let step = (side / 2).max(1);
    let columns = (window.x0..=window.x1 - side).step_by(step as usize);
    columns.flat_map(|x| (window.y0..=window.y1 - side).step_by(step as usize).map(move |y| Rect::new(x, y, x + side, y + side))).find(|square| {
        !rects.iter().chain(avoid).any(|r| r.overlaps(square))
    })
}

fn planted(built: &Built, layer: Layer, square: Rect) -> Vec<u8> {
    edit_gds(&built.views.gds, |elements| elements.push(rectangle(drawing(&built.tech, layer), square)))
}

#[test]
fn amplifier_with_a_shape_added_on_one_side_fails() {
    let (built, axis) = mirrored_amplifier();
    let drawn = extract::Drawn::read(&built.views.gds, &built.tech).unwrap();
    let all: Vec<Rect> = drawn.shapes.values().flatten().copied().collect();
    let cell = bounding_box(&all).unwrap();
    let left = Rect::new(cell.x0, cell.y0, axis, cell.y1);
    let units: Vec<Rect> = built.layout.crossings.iter().map(|c| c.rect).collect();
    let square = free_square(drawn.rects(Layer::Metal2), &left, 200, &units).expect("a free Metal2 place left of the axis");

    let gds = planted(&built, Layer::Metal2, square);
    let error = check_mirror(&gds, &built.tech, axis, &built.layout.crossings).unwrap_err();
    assert!(error.contains(&format!("Metal2 at {square} has no mirror image")), "{error}");
}

#[test]
fn amplifier_with_a_shape_added_in_a_crossing_fails() {
    let (built, axis) = mirrored_amplifier();
    let crossing = built.layout.crossings.first().expect("sense_amp: the layout has no crossing unit");
    let drawn = extract::Drawn::read(&built.views.gds, &built.tech).unwrap();
    let square = free_square(drawn.rects(Layer::Metal1), &crossing.rect, 20, &[]).expect("a free Metal1 place in the crossing unit");

    let gds = planted(&built, Layer::Metal1, square);
    let error = check_mirror(&gds, &built.tech, axis, &built.layout.crossings).unwrap_err();
    let name = format!("crossing {}/{}: Metal1 at {square} has no Metal2", crossing.nets[0], crossing.nets[1]);
    assert!(error.contains(&name), "{error}");
}

// ============================================================================
// Survivors of the seed 9090 draw
// ============================================================================

// Both edits were drawn on the flattened amplifier of commit 36422ef. Each
// shape is looked up by its kind and nearest place, so that the cases follow
// the layout when the sizing moves it.

// The first Metal1 rectangle that starts on the axis and has a Metal2 copy.
// At commit 36422ef this is the Metal1 copy of the channel's lower VSS bound
// line, (3.120, 7.775; 5.345, 7.985) um, the track that the draw removed.
fn crossing_track(drawn: &extract::Drawn, axis: i64) -> Rect {
    let metal2 = drawn.rects(Layer::Metal2);
    let mut tracks: Vec<Rect> = drawn.rects(Layer::Metal1).iter().filter(|r| r.x0 == axis && metal2.contains(r)).copied().collect();
    tracks.sort_by_key(|r| (r.y0, r.x1));
    *tracks.first().expect("sense_amp: no Metal1 track with a Metal2 copy starts on the axis")
}

// A Metal2 track that ends on the axis from the left while Metal2 of the
// same height goes on past the growth, nearest to the draw's track at
// (0.105, 12.760; 3.120, 12.960) um
fn track_ending_on_the_axis(drawn: &extract::Drawn, axis: i64) -> Rect {
    let metal2 = drawn.rects(Layer::Metal2);
    let goes_on = |r: &Rect| metal2.iter().any(|o| o.x0 == axis && o.y0 == r.y0 && o.y1 == r.y1 && o.x1 > axis + GROWTH);
    let mut tracks: Vec<Rect> = metal2.iter().filter(|r| r.x1 == axis && goes_on(r)).copied().collect();
    tracks.sort_by_key(|r| (r.y0 - 12760).abs());
    *tracks.first().expect("sense_amp: no Metal2 track ends on the axis with Metal2 going on across it")
}

// How far the draw grew the track past the axis, in nm
const GROWTH: i64 = 245;

#[test]
fn crossing_track_without_its_metal1_copy_fails() {
    let (built, axis) = mirrored_amplifier();
    let drawn = extract::Drawn::read(&built.views.gds, &built.tech).unwrap();
    let track = crossing_track(&drawn, axis);
    let metal1 = drawing(&built.tech, Layer::Metal1);

    let gds = edit_gds(&built.views.gds, |elements| {
        let before = elements.len();
        elements.retain(|e| boundary_of(e) != Some((metal1, track)));
        assert_eq!(before - elements.len(), 1, "Metal1 at {track} is not one shape of the flattened GDS");
    });
    let error = check_mirror(&gds, &built.tech, axis, &built.layout.crossings).unwrap_err();
    let row = format!("{:.3}) to", track.y0 as f64 / 1000.0);
    let missing: Vec<&str> = error.lines().filter(|l| l.contains("Metal1 is missing at") && l.contains(&row)).collect();
    assert!(missing.iter().any(|l| l.contains("the mirror image of")), "{error}");
    assert!(missing.iter().any(|l| l.contains("the turned place of Metal2")), "{error}");
}

#[test]
fn track_grown_across_the_axis_fails() {
    let (built, axis) = mirrored_amplifier();
    let drawn = extract::Drawn::read(&built.views.gds, &built.tech).unwrap();
    let track = track_ending_on_the_axis(&drawn, axis);
    let grown = Rect::new(track.x0, track.y0, track.x1 + GROWTH, track.y1);
    let metal2 = drawing(&built.tech, Layer::Metal2);

    let gds = edit_gds(&built.views.gds, |elements| {
        let at = elements.iter().position(|e| boundary_of(e) == Some((metal2, track)));
        let at = at.unwrap_or_else(|| panic!("Metal2 at {track} is not one shape of the flattened GDS"));
        elements[at] = rectangle(metal2, grown);
    });
    listed_miss("track_grown_across_the_axis", match check_mirror(&gds, &built.tech, axis, &built.layout.crossings) {
        Ok(()) => Err(format!("the mirror test passes Metal2 {track} grown to {grown}")),
        Err(_) => Ok(()),
    });
}

// ============================================================================
// Seed 4242 cases, drawn as the patches of tests/faults draw them
// ============================================================================

// The shape of tests/faults/metal1_pad_sa0.patch: the leftmost SA0 Metal1,
// NS1's gate pad, run on 65 nm upward
#[test]
fn metal1_pad_on_sa0_fails() {
    let (built, axis) = mirrored_amplifier();
    let pad = built.layout.shapes.iter().filter(|s| s.layer == Layer::Metal1 && s.net.as_deref() == Some("SA0")).map(|s| s.rect).min_by_key(|r| (r.x0, r.y0));
    let pad = pad.expect("sense_amp: no Metal1 on SA0");
    let grown = Rect::new(pad.x0, pad.y1, pad.x1, pad.y1 + 65);

    let gds = planted(&built, Layer::Metal1, grown);
    let error = check_mirror(&gds, &built.tech, axis, &built.layout.crossings).unwrap_err();
    assert!(error.contains(&format!("Metal1 at {grown} has no mirror image")), "{error}");
}

// The shape of tests/faults/diffusion_x.patch: 0.5 um of active below the Z2
// drain between NG2 and ND2, clear of both gates. The name is that of the
// review case, drawn on the X drain of the former NAND2 latch.
#[test]
fn diffusion_grown_on_x_fails() {
    let (built, axis) = mirrored_amplifier();
    let gate = |name: &str| built.layout.gates.iter().find(|g| g.device == name).unwrap_or_else(|| panic!("sense_amp: no gate of {name}")).rect;
    let (inner, outer) = (gate("NG2"), gate("ND2"));
    let space = built.tech.rules.poly_activ_space;
    let grown = Rect::new(inner.x1 + space, inner.y0 - 500, outer.x0 - space, inner.y0);
    assert!(grown.area() > 0, "NG2 at {inner} and ND2 at {outer} leave no Z2 drain between them");

    let gds = planted(&built, Layer::Activ, grown);
    let error = check_mirror(&gds, &built.tech, axis, &built.layout.crossings).unwrap_err();
    assert!(error.contains(&format!("Activ at {grown} has no mirror image")), "{error}");
}

// ============================================================================
// Trunk slots of the amplifier
// ============================================================================

// Metal3 rectangles of one net in the layout
fn metal3_of<'a>(built: &'a Built, net: &'a str) -> impl Iterator<Item = Rect> + 'a {
    built.layout.shapes.iter().filter(move |s| s.layer == Layer::Metal3 && s.net.as_deref() == Some(net)).map(|s| s.rect)
}

// The tallest Metal3 of a net wholly on one side of the axis
fn trunk_in_half(built: &Built, net: &str, axis: i64, left: bool) -> Rect {
    let side = |r: &Rect| if left { r.x1 <= axis } else { r.x0 >= axis };
    let half = if left { "left" } else { "right" };
    metal3_of(built, net).filter(side).max_by_key(|r| r.height()).unwrap_or_else(|| panic!("sense_amp: no {net} trunk in the {half} half"))
}

// The VDD shield runs between SA0 and SAB0 over all the heights where both run,
// and the slots on either side of it stay free
#[test]
fn vdd_trunk_lies_between_sa0_and_sab0_in_each_half() {
    let (built, axis) = mirrored_amplifier();
    for left in [true, false] {
        let half = if left { "left" } else { "right" };
        let (sa0, sab0, vdd) = (trunk_in_half(&built, "SA0", axis, left), trunk_in_half(&built, "SAB0", axis, left), trunk_in_half(&built, "VDD", axis, left));
        let (leftmost, rightmost) = if sa0.x0 < sab0.x0 { (sa0, sab0) } else { (sab0, sa0) };
        assert!(leftmost.x1 < vdd.x0 && vdd.x1 < rightmost.x0, "{half} half: VDD trunk {vdd} is not between SA0 {sa0} and SAB0 {sab0}");
        let (low, high) = (sa0.y0.max(sab0.y0), sa0.y1.min(sab0.y1));
        assert!(vdd.y0 <= low && high <= vdd.y1, "{half} half: VDD trunk {vdd} leaves SA0 {sa0} and SAB0 {sab0} side by side");
        let between = Rect::new(leftmost.x1, low, rightmost.x0, high);
        let others: Vec<String> = built
            .layout
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Metal3 && s.net.as_deref() != Some("VDD") && s.rect.overlaps(&between))
            .map(|s| format!("{} {}", s.net.as_deref().unwrap_or("no net"), s.rect))
            .collect();
        assert!(others.is_empty(), "{half} half: Metal3 between SA0 and SAB0 besides the VDD shield: {others:?}");
    }
}

// Slots are one track apart, so neighbouring trunks lie one track from centre to centre
#[test]
fn saen_and_saenb_trunks_never_take_neighbouring_slots() {
    let (built, _) = mirrored_amplifier();
    let track = thicket::primitive::Pitch::new(&built.tech.rules).track;
    let (saen, saenb): (Vec<Rect>, Vec<Rect>) = (metal3_of(&built, "SAEN").collect(), metal3_of(&built, "SAENB").collect());
    assert!(!saen.is_empty() && !saenb.is_empty(), "sense_amp: SAEN has {} and SAENB {} Metal3 shapes", saen.len(), saenb.len());
    for a in &saen {
        for b in &saenb {
            let slots = ((a.center_x() - b.center_x()).abs() as f64 / track as f64).round() as i64;
            assert!(slots != 1, "SAEN trunk {a} lies in the slot next to SAENB trunk {b}");
        }
    }
}
