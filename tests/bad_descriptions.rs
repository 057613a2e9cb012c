// ----------------------------------------------------------------------------
// bad_descriptions.rs : bounds, names, placed refusals and safe writing
// ----------------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use common::*;

fn thicket_in(folder: &Path, inputs: &[&Path], out: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_thicket"))
        .current_dir(folder)
        .arg("build")
        .args(inputs)
        .arg("--out")
        .arg(out)
        .output()
        .expect("thicket runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(format!("{name}.toml"))
}

// Each case: file, line, key and a part of the reason, as FILE:LINE: KEY: REASON
fn refused_at(cases: &[(&str, usize, &str, &str)]) {
    for &(name, line, key, reason) in cases {
        let out = scratch(name);
        let (ok, message) = thicket_in(&root(), &[&case(name)], &out);
        assert!(!ok, "{name} was built");
        let place = format!("{name}.toml:{line}: {key}: ");
        assert!(message.contains(&place), "{name}: {place:?} missing from {message:?}");
        assert!(message.contains(reason), "{name}: {reason:?} missing from {message:?}");
        assert_eq!(message.lines().count(), 1, "{name}: {message:?}");
        assert!(files_under(&out).is_empty(), "{name}: files were written");
    }
}

// ============================================================================
// Upper bounds
// ============================================================================

#[test]
fn numbers_past_their_bounds() {
    refused_at(&[
        ("refuse_w_max", 29, "device.M1.w", "w 10.005 um passes the kit's largest 10 um of one sg13_lv_nmos"),
        ("refuse_w_max_pmos", 29, "device.M1.w", "w 10.005 um passes the kit's largest 10 um of one sg13_lv_pmos"),
        ("refuse_w_metres", 29, "device.M1.w", "w 2200000 um passes"),
        ("refuse_l_max", 30, "device.M1.l", "l 10.005 um passes the kit's largest 10 um"),
        ("refuse_l_metres", 30, "device.M1.l", "l 2200000 um passes"),
        ("refuse_fingers_max", 31, "device.M1.fingers", "101 fingers pass the kit's 100 gates of one sg13_lv_nmos"),
        ("refuse_fingers_huge", 31, "device.M1.fingers", "100000 fingers pass"),
        ("refuse_w_nan", 29, "device.M1.w", "w NaN is no finite length in um"),
        ("refuse_l_infinite", 30, "device.M1.l", "l inf is no finite length in um"),
        ("refuse_dummies_max", 60, "group.pair.dummies", "596 dummies at each end pass the 595"),
        ("refuse_dummies_huge", 60, "group.pair.dummies", "100000 dummies at each end pass the 595"),
        ("refuse_instances", 71, "group.pair.dummies", "the cell reaches 1191 devices and dummies, past the 1190"),
    ]);
}

// Numbers at their bounds pass them and meet the next check, or build
#[test]
fn numbers_at_their_bounds() {
    refused_at(&[
        ("case_fingers_at_max", 29, "device.M1.w", "finger width 0.100 um (w 10 um over 100 fingers) is under the kit's minimum"),
        ("case_dummies_at_max", 60, "group.pair.dummies", "the cell reaches 1192 devices and dummies"),
    ]);

    let out = scratch("case_instances_at_max");
    let (ok, message) = thicket_in(&root(), &[&case("case_instances_at_max")], &out);
    assert!(!ok && message.contains("case_instances_at_max.toml: spice: cell case_pair: view is"), "{message}");
    assert!(files_under(&out).is_empty());

    let out = scratch("case_w_l_at_max");
    let (ok, message) = thicket_in(&root(), &[&case("case_w_l_at_max")], &out);
    assert!(ok, "{message}");
}

#[test]
fn coordinates_beyond_gds_are_refused() {
    let top = i32::MAX as i64;
    let bottom = i32::MIN as i64;
    assert!(thicket::emit::point(top, bottom).is_ok());
    assert!(thicket::emit::point(top + 1, 0).unwrap_err().contains("beyond the 32-bit coordinates"));
    assert!(thicket::emit::point(0, bottom - 1).is_err());
    let rect = thicket::geom::Rect::new(0, 0, top + 1, 10);
    assert!(thicket::emit::boundary(1, 0, &rect).is_err());
}

// ============================================================================
// Names
// ============================================================================

#[test]
fn names_break_the_rule() {
    refused_at(&[
        ("refuse_group_newline", 57, "group[0].name", "\"pair\\n.include evil.sp\" is not a plain group name"),
        ("refuse_group_space", 57, "group[0].name", "\"pair x\" is not a plain group name"),
        ("refuse_group_long", 57, "group[0].name", "has at most 64 characters"),
        ("refuse_device_newline", 27, "device[0].name", "is not a plain device name"),
        ("refuse_pin_space", 11, "pin[0].name", "\"D X\" is not a plain net name"),
        ("refuse_cell_long", 6, "cell.name", "is not a plain cell name"),
    ]);
}

#[test]
fn names_at_the_longest_build() {
    let out = scratch("case_names_at_length");
    let (ok, message) = thicket_in(&root(), &[&case("case_names_at_length")], &out);
    assert!(ok, "{message}");
}

// Both spellings in both orders, and the names that SPICE holds already
#[test]
fn names_that_clash_in_spice() {
    refused_at(&[
        ("refuse_net_case_upper_first", 35, "device.M1.b", "nets VSS and vss differ only in case"),
        ("refuse_net_case_lower_first", 35, "device.M1.b", "nets vss and VSS differ only in case"),
        ("refuse_net_gnd", 22, "pin.gnd", "net gnd is ngspice's global ground gnd"),
        ("refuse_net_gnd_upper", 22, "pin.GND", "net GND is ngspice's global ground gnd"),
        ("refuse_net_zero", 23, "pin[3].name", "net 0 is ngspice's global ground 0"),
        ("refuse_cell_model", 6, "cell.name", "cell sg13_lv_nmos is named like the kit's model sg13_lv_nmos"),
        ("refuse_cell_model_case", 6, "cell.name", "cell SG13_LV_PMOS is named like the kit's model sg13_lv_pmos"),
        ("refuse_cell_model_card", 6, "cell.name", "named like the kit's model sg13g2_lv_nmos_psp"),
        ("refuse_device_dummy", 35, "device.DUM_pair_0.name", "DUM_ begins the names of generated dummies"),
        ("refuse_device_dummy_case", 46, "device.dum_pair_1.name", "no device may be named dum_pair_1"),
        ("refuse_device_case_upper_first", 45, "device.ma", "devices MA and ma differ only in case"),
        ("refuse_device_case_lower_first", 45, "device.MA", "devices ma and MA differ only in case"),
        ("refuse_device_twice", 45, "device.MA", "device named twice"),
        ("refuse_group_named_twice", 84, "group.pair", "group named twice"),
        ("refuse_pin_twice", 22, "pin.D", "pin named twice"),
        ("refuse_group_case_lower_first", 84, "group.PAIR", "groups pair and PAIR differ only in case"),
        ("refuse_group_case_upper_first", 84, "group.pair", "groups PAIR and pair differ only in case"),
        ("refuse_group_like_device", 56, "group.MA", "group MA is named like device MA"),
        ("refuse_group_like_device_case", 56, "group.mb", "group mb is named like device MB"),
    ]);
}

// Two cells of one name, or of names that differ in case, in either order
#[test]
fn batch_with_one_name_twice() {
    let mos_n = root().join("cells/mos_n.toml");
    let batches: [(&[&Path], &str); 3] = [
        (&[&mos_n, &case("case_mos_n_upper")], "case_mos_n_upper.toml:6: cell.name: cell MOS_N and cell mos_n of"),
        (&[&case("case_mos_n_upper"), &mos_n], "mos_n.toml:6: cell.name: cell mos_n and cell MOS_N of"),
        (&[&mos_n, &case("case_mos_n_again")], "case_mos_n_again.toml:6: cell.name: cell mos_n is also built from"),
    ];
    for (index, (inputs, part)) in batches.into_iter().enumerate() {
        let out = scratch(&format!("batch_twice_{index}"));
        let (ok, message) = thicket_in(&root(), inputs, &out);
        assert!(!ok && message.contains(part), "{part:?} missing from {message:?}");
        assert!(files_under(&out).is_empty());
    }
}

// ============================================================================
// Placing the refusal
// ============================================================================

#[test]
fn refusals_name_the_line_of_their_key() {
    refused_at(&[
        ("refuse_unknown_key", 9, "cell.colour", "unknown field `colour`"),
        ("refuse_indented_key", 35, "device.M1.source", "unknown field `source`"),
        ("refuse_syntax_value", 29, "device.M1.w", "invalid float"),
        ("refuse_zero_fingers", 31, "device.M1.fingers", "zero fingers"),
        ("refuse_dangling_net", 34, "net.FLOAT", "reaches nothing"),
        ("refuse_second_guard", 45, "guard[1]", "a second P guard"),
        ("refuse_nokit", 7, "cell.kit", "kit nokit is not supported"),
    ]);
}

// Copies of the amplifier, each with one line of its [mirror] table changed. The three
// shields are each a ring's net under own, so their count alone refuses them.
#[test]
fn shields_and_nets_kept_apart() {
    refused_at(&[
        ("refuse_mirror_shield_not_own", 42, "mirror.shield", "shield VDD is not listed under own"),
        ("refuse_mirror_shield_no_ring", 42, "mirror.shield", "shield SAENB is no ring's net"),
        ("refuse_mirror_shield_three", 42, "mirror.shield", "3 shields are given"),
        ("refuse_mirror_shield_twice", 42, "mirror.shield", "shield VDD is given twice"),
        ("refuse_mirror_apart_unused", 43, "mirror.apart", "net RESET kept apart is on no device"),
        ("refuse_mirror_shield_unknown", 42, "mirror.shield", "shield VGUARD is no net of the cell"),
        ("refuse_mirror_apart_same", 43, "mirror.apart", "SAEN is kept apart from itself"),
        ("refuse_mirror_apart_three", 43, "mirror.apart", "a pair names exactly two nets, and [\"SAEN\", \"SAENB\", \"TAIL\"] names 3"),
    ]);
}

// Every net of the cell once across pairs and own, and nothing else there
#[test]
fn pairs_and_own_map_every_net_once() {
    refused_at(&[
        ("refuse_mirror_pair_unknown", 40, "mirror.pairs", "X is no net of the cell"),
        ("refuse_mirror_own_unknown", 41, "mirror.own", "RESET is no net of the cell"),
        ("refuse_mirror_in_both", 41, "mirror.own", "SA0 is paired with SAB0 and also listed under own"),
        ("refuse_mirror_pair_twice", 40, "mirror.pairs", "the pair of Q1 and Q2 is listed twice"),
        ("refuse_mirror_pair_turned", 40, "mirror.pairs", "the pair of Q2 and Q1 is listed twice"),
        ("refuse_mirror_pair_self", 40, "mirror.pairs", "the pair of TAIL with itself"),
        ("refuse_mirror_pair_three", 40, "mirror.pairs", "a pair names exactly two nets, and [\"Q1\", \"Q2\", \"TAIL\"] names 3"),
        ("refuse_mirror_pair_one", 40, "mirror.pairs", "a pair names exactly two nets, and [\"Q1\"] names 1"),
        ("refuse_mirror_own_twice", 41, "mirror.own", "VSS is listed twice under own"),
        ("refuse_mirror_paired_twice", 40, "mirror.pairs", "SA0 is paired with both SAB0 and Q1"),
        ("refuse_mirror_undeclared", 41, "mirror.own", "net Q1 of the cell is in no pair and not under own"),
        ("refuse_mirror_pin_inner", 40, "mirror.pairs", "pin BL is paired with SA0, which is no pin"),
    ]);
}

// Lists of nets one past the bound, and at it, where they meet the next check
#[test]
fn net_lists_past_their_bounds() {
    let tech = thicket::tech::Tech::load(&thicket::pdk_root().unwrap(), "ihp-sg13g2").unwrap();
    let bound = thicket::desc::check::MAX_NETS;
    let base = std::fs::read_to_string(root().join("tests/cases/refuse_mirror_shield_twice.toml")).unwrap().replace("shield = [\"VDD\", \"VDD\"]", "shield = [\"VDD\"]");
    let own = "own    = [\"SAEN\", \"SAENB\", \"TAIL\", \"VDD\", \"VSS\"]";
    let pairs = "pairs  = [[\"BL\", \"BLB\"], [\"SA0\", \"SAB0\"], [\"OUT\", \"OUTB\"], [\"S\", \"SB\"], [\"Z1\", \"Z2\"], [\"Q1\", \"Q2\"]]";
    let pin = "[[pin]]\nname      = \"BL\"\ndirection = \"inout\"\n";
    let names = |count: usize| (0..count).map(|index| format!("\"X{index}\"")).collect::<Vec<_>>();
    let twins = |count: usize| names(count).iter().map(|n| format!("[{n}, {n}]")).collect::<Vec<_>>().join(", ");
    // the amplifier's other six pins stay
    let pins = |count: usize| (0..count).map(|index| format!("[[pin]]\nname = \"X{index}\"\ndirection = \"inout\"\n")).collect::<String>();
    let cases = [
        (own, format!("own    = [{}]", names(bound + 1).join(", ")), "mirror.own", 41, bound + 1),
        (own, format!("own    = [{}]", names(bound).join(", ")), "mirror.own", 41, bound),
        (pairs, format!("pairs  = [{}]", twins(bound / 2 + 1)), "mirror.pairs", 40, bound + 2),
        (pairs, format!("pairs  = [{}]", twins(bound / 2)), "mirror.pairs", 40, bound),
        (pin, pins(bound + 1 - 6), "pin", 0, bound + 1),
        (pin, pins(bound - 6), "pin", 0, bound),
    ];
    for (old, new, key, line, count) in cases {
        assert!(base.contains(old));
        let description = thicket::desc::Description::parse(&base.replacen(old, &new, 1), "long.toml").unwrap();
        let error = description.check(&tech).unwrap_err();
        let past = count > bound;
        assert_eq!(error.reason.contains(&format!("{count} nets are listed, past the {bound}")), past, "{count} nets: {error}");
        if past {
            assert_eq!(error.key, key, "{error}");
        }
        if line > 0 {
            assert_eq!((error.key.as_str(), error.line), (key, Some(line)), "{error}");
        }
    }
}

// A cross only where it is drawn as one, and row slots only as the cell's floorplan reads them
#[test]
fn rows_place_only_what_their_floorplan_draws() {
    refused_at(&[
        ("refuse_cross_plain", 59, "group.pair.pattern", "pattern \"AB/BA\" is a two-row cross, drawn only for a group centred alone in a row of a mirrored cell (row[0] places pair otherwise)"),
        ("refuse_cross_in_side_slots", 323, "group.n_pair.pattern", "(row[1] places n_pair otherwise)"),
        ("refuse_cross_with_sides", 323, "group.n_pair.pattern", "(row[1] places n_pair otherwise)"),
        ("refuse_cross_pass", 335, "group.pass.pattern", "a two-row cross shares one source on the axis, and R1 and R2 have sources BL and BLB"),
        ("refuse_centre_two", 339, "row[0].centre", "2 items are centred; the axis takes one device or group"),
        ("refuse_plain_centre", 62, "row[0]", "a cell without [mirror] places its devices in items"),
        ("refuse_mirror_items", 330, "row[4]", "a mirrored cell places its devices in centre, left and right, not items"),
    ]);
}

// A refusal of w or l names the line of that key
#[test]
fn lengths_are_refused_at_their_own_key() {
    refused_at(&[
        ("refuse_w_negative", 29, "device.M1.w", "w -1 um is no positive length"),
        ("refuse_l_zero", 30, "device.M1.l", "l 0 um is no positive length"),
        ("refuse_w_fraction", 29, "device.M1.w", "w 1.0005 um is not a whole number of nanometres"),
    ]);
}

// ============================================================================
// Writing
// ============================================================================

fn name_of(path: &Path) -> String {
    path.file_name().unwrap().to_string_lossy().to_string()
}

// The GDS folder is taken by a file, so the second view fails after the first is staged
#[test]
fn second_view_failing_leaves_nothing() {
    let out = scratch("second_view_fails");
    std::fs::write(out.join("gds"), "in the way").unwrap();
    let (ok, message) = thicket_in(&root(), &[&root().join("cells/mos_n.toml")], &out);
    assert!(!ok && message.contains("gds/mos_n.gds: cannot make a temporary file") && message.contains("nothing of this batch was written"), "{message}");
    let left: Vec<String> = std::fs::read_dir(&out).unwrap().map(|e| name_of(&e.unwrap().path())).collect();
    assert_eq!(left, ["gds"]);
}

#[test]
fn view_target_taken_by_a_folder() {
    let out = scratch("target_is_folder");
    std::fs::create_dir_all(out.join("lef/mos_n.lef")).unwrap();
    let (ok, message) = thicket_in(&root(), &[&root().join("cells/mos_n.toml")], &out);
    assert!(!ok && message.contains("mos_n.lef: is a folder"), "{message}");
    assert!(files_under(&out).is_empty());
    assert!(!out.join("spice").exists() && !out.join("gds").exists());
}

// A link at the view or at the old temporary name is replaced, never written through
#[test]
fn links_in_the_output_are_not_followed() {
    let out = scratch("links");
    let victim = out.join("victim.txt");
    std::fs::write(&victim, "kept").unwrap();
    std::fs::create_dir_all(out.join("build/spice")).unwrap();
    std::os::unix::fs::symlink(&victim, out.join("build/spice/mos_n.spice")).unwrap();
    std::os::unix::fs::symlink(&victim, out.join("build/spice/mos_n.partial")).unwrap();
    let (ok, message) = thicket_in(&root(), &[&root().join("cells/mos_n.toml")], &out.join("build"));
    assert!(ok, "{message}");
    assert_eq!(std::fs::read_to_string(&victim).unwrap(), "kept");
    let view = std::fs::symlink_metadata(out.join("build/spice/mos_n.spice")).unwrap();
    assert!(view.file_type().is_file());
}

// A link placed at the first temporary name that this process would take
#[test]
fn link_at_the_temporary_name() {
    let out = scratch("temporary_link");
    let victim = out.join("victim.txt");
    std::fs::write(&victim, "kept").unwrap();
    let target = out.join("cell.spice");
    std::os::unix::fs::symlink(&victim, out.join(format!(".cell.spice.{}.0.tmp", std::process::id()))).unwrap();
    thicket::write_batch(&[(target.clone(), b"* view\n".to_vec())]).unwrap();
    assert_eq!(std::fs::read_to_string(&victim).unwrap(), "kept");
    assert_eq!(std::fs::read_to_string(&target).unwrap(), "* view\n");
}

// A name longer than the file system takes fails, and the folder made for it goes again
#[test]
fn name_too_long_for_the_file_system() {
    let out = scratch("long_name");
    let first = out.join("spice/short.spice");
    let second = out.join("gds").join(format!("{}.gds", "x".repeat(300)));
    let error = thicket::write_batch(&[(first, b"a".to_vec()), (second, b"b".to_vec())]).unwrap_err();
    assert!(error.reason.contains("nothing of this batch was written"), "{error}");
    assert!(std::fs::read_dir(&out).unwrap().next().is_none(), "{:?}", files_under(&out));
}

// The header names the description from the project root, whatever the working folder
#[test]
fn header_is_independent_of_the_working_folder() {
    let ways: [(PathBuf, PathBuf); 3] = [
        (root(), PathBuf::from("cells/mos_n.toml")),
        (root(), PathBuf::from("./cells/../cells/mos_n.toml")),
        (std::env::temp_dir(), root().join("cells/mos_n.toml")),
    ];
    let mut views = Vec::new();
    for (index, (folder, input)) in ways.iter().enumerate() {
        let out = scratch(&format!("header_{index}"));
        let (ok, message) = thicket_in(folder, &[input], &out);
        assert!(ok, "{message}");
        let read = |view: &str| std::fs::read(out.join(view)).unwrap();
        views.push([read("spice/mos_n.spice"), read("gds/mos_n.gds"), read("lef/mos_n.lef"), read("cells.manifest")]);
    }
    assert!(views.iter().all(|v| *v == views[0]));
    assert!(String::from_utf8_lossy(&views[0][0]).starts_with("* mos_n : written by thicket from cells/mos_n.toml\n"));
}

// One device past the instance bound, and at it, each a one-finger nmos on its own row
#[test]
fn devices_past_the_instance_bound() {
    let tech = thicket::tech::Tech::load(&thicket::pdk_root().unwrap(), "ihp-sg13g2").unwrap();
    let bound = thicket::desc::check::MAX_INSTANCES;
    for (count, refused) in [(bound + 1, true), (bound, false)] {
        let mut text = String::from("[cell]\nname = \"many\"\nkit = \"ihp-sg13g2\"\nkind = \"test\"\n\n");
        text.push_str("[[pin]]\nname = \"D\"\ndirection = \"inout\"\n\n[[pin]]\nname = \"VSS\"\ndirection = \"ground\"\n\n");
        for index in 0..count {
            text.push_str(&format!("[[device]]\nname = \"M{index}\"\ntype = \"nmos\"\nw = 0.15\nl = 0.13\nfingers = 1\nd = \"D\"\ng = \"VSS\"\ns = \"VSS\"\nb = \"VSS\"\n\n"));
            text.push_str(&format!("[[row]]\nitems = [\"M{index}\"]\n\n"));
        }
        text.push_str("[[guard]]\nkind = \"tap\"\ndiffusion = \"p\"\nnet = \"VSS\"\n");
        let description = thicket::desc::Description::parse(&text, "many.toml").unwrap();
        let result = description.check(&tech);
        let past = format!("the cell holds {count} devices, past the {bound}");
        match (refused, &result) {
            (true, Err(error)) => assert!(error.key == "device" && error.reason.contains(&past), "{error}"),
            (false, Err(error)) => assert!(!error.reason.contains("past the"), "{count} devices: {error}"),
            (false, Ok(())) => {}
            (true, Ok(())) => panic!("{count} devices passed the check"),
        }
    }
}

// ============================================================================
// Current mirrors and strap rows
// ============================================================================

#[test]
fn current_mirror_refusals_are_placed() {
    refused_at(&[
        ("refuse_mirror_not_diode", 47, "group.mirror.devices", "MREF, the first device of a current mirror, has drain IREF and gate"),
        ("refuse_mirror_second_diode", 47, "group.mirror.devices", "MOUT has its drain on IREF, the drain of the reference, so it is a"),
        ("refuse_mirror_length", 44, "group.mirror", "MREF and MOUT differ in length (0.5 um and 0.6 um); the devices of a"),
        ("refuse_mirror_finger_width", 44, "group.mirror", "MREF and MOUT differ in finger width (1 um and 1.1 um); the devices"),
        ("refuse_mirror_source", 44, "group.mirror", "MREF and MOUT differ in source (VSS and OUT); the devices of a"),
        ("refuse_mirror_off_centre", 48, "group.mirror.pattern", "pattern \"ABB\" is not common-centroid; the slots of MREF centre on"),
        ("refuse_mirror_units", 48, "group.mirror.pattern", "\"BBABB\" gives MREF slots of 2 fingers and MOUT slots of 1; the finger"),
        ("refuse_mirror_slots_divide", 48, "group.mirror.pattern", "3 slots of MOUT in \"BBAB\" do not divide its 4 fingers"),
        ("refuse_mirror_odd_unit", 48, "group.mirror.pattern", "\"BAB\" gives each slot 1 finger(s); a current mirror shares its"),
        ("refuse_mirror_no_dummies", 49, "group.mirror.dummies", "no end dummies; a matched group needs at least one dummy at each end"),
        ("refuse_mirror_letter", 48, "group.mirror.pattern", "pattern \"BCB\" must be made of A and B; a current mirror is drawn in"),
        ("refuse_mirror_one_side", 48, "group.mirror.pattern", "pattern \"AA\" must give both A and B a slot"),
        ("refuse_mirror_kind", 46, "group.mirror.kind", "unknown variant `current`, expected `matched` or `mirror`"),
    ]);
}

#[test]
fn strap_row_refusals_are_placed() {
    refused_at(&[
        ("refuse_strap_columns_zero", 71, "strap.columns", "zero columns; a strap row needs at least one"),
        ("refuse_strap_columns_max", 71, "strap.columns", "121 columns pass the 120 that keep a strap row's GDS view under 51200"),
        ("refuse_strap_pitch_long", 72, "strap.pitch", "pitch 40.005 um passes the 40 um at which every point of a column"),
        ("refuse_strap_pitch_short", 72, "strap.pitch", "pitch 2.005 um is under the 2.01 um that a well window of 0.89 um"),
        ("refuse_strap_pitch_grid", 72, "strap.pitch", "pitch 2.962 um is off the 0.005 um grid"),
        ("refuse_strap_well_three", 73, "strap.well", "the well window is given as [x0, x1] in um, and 3 numbers are given"),
        ("refuse_strap_well_empty", 73, "strap.well", "well window [2.08, 0.88] um is empty; its left edge comes first"),
        ("refuse_strap_well_outside", 73, "strap.well", "well window [0.88, 3] um reaches outside the column, which runs from"),
        ("refuse_strap_well_narrow", 73, "strap.well", "well window [0.88, 1.765] um is 0.885 um wide, under the 0.89 um that"),
        ("refuse_strap_well_left", 73, "strap.well", "well window [0.555, 2.08] um leaves 0.555 um to the left column"),
        ("refuse_strap_well_right", 73, "strap.well", "well window [0.88, 2.405] um leaves 0.555 um to the right column"),
        ("refuse_strap_net_not_pin", 74, "strap.ground", "net VSUB of the strap row is no pin of the cell"),
        ("refuse_strap_same_nets", 75, "strap.power", "ground and power are both VDD; the substrate and well taps would"),
        ("refuse_strap_guard", 70, "guard[0]", "the strap row ties a strap cell; a guard has no place beside it"),
        ("refuse_strap_two_nmos", 53, "device.MP", "MP is a second sg13_lv_nmos beside MN; a strap cell holds one device"),
        ("refuse_strap_terminal_rail", 50, "device.MN.s", "net VSS is a net of the strap row; a strap cell labels every drain,"),
    ]);
}

// The least pitch and window, the longest pitch and the most columns build
#[test]
fn strap_rows_at_their_bounds_build() {
    for name in ["case_strap_at_least", "case_strap_pitch_at_max", "case_strap_columns_at_max"] {
        let out = scratch(name);
        let (ok, message) = thicket_in(&root(), &[&case(name)], &out);
        assert!(ok, "{name}: {message}");
        assert!(out.join("gds").join(format!("{name}.gds")).is_file(), "{name}: no GDS");
    }
}
