// ----------------------------------------------------------------------------
// refusals.rs : descriptions and kits that the command must refuse
// ----------------------------------------------------------------------------

mod common;

use std::path::Path;
use std::process::Command;

use common::*;

fn thicket(inputs: &[&Path], out: &Path, pdk_root: Option<&Path>) -> (bool, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_thicket"));
    command.arg("build").args(inputs).arg("--out").arg(out);
    if let Some(root) = pdk_root {
        command.env("PDK_ROOT", root);
    }
    let output = command.output().expect("thicket runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

// Refused with the file, the key and the reason, and nothing written; gives back the message
fn refused(case: &str, key: &str, reason: &str, pdk_root: Option<&Path>) -> String {
    let input = root().join("tests/cases").join(format!("{case}.toml"));
    let out = scratch(case);
    let (ok, message) = thicket(&[&input], &out, pdk_root);
    assert!(!ok, "{case} was built");
    for part in [format!("{case}.toml"), key.to_string(), reason.to_string()] {
        assert!(message.contains(&part), "{case}: {part:?} missing from {message:?}");
    }
    assert!(files_under(&out).is_empty(), "{case}: files were written");
    message
}

#[test]
fn unknown_key() {
    let message = refused("refuse_unknown_key", "cell.colour", "unknown field `colour`", None);
    assert!(message.contains("refuse_unknown_key.toml:9: cell.colour: "), "{message}");
}

#[test]
fn width_given_as_string() {
    let message = refused("refuse_w_string", "device.M1.w", "invalid type: string", None);
    assert!(message.contains("refuse_w_string.toml:29: device.M1.w: "), "{message}");
}

#[test]
fn garbled_toml() {
    let message = refused("refuse_garbled", "", "unclosed array table", None);
    assert!(message.contains("refuse_garbled.toml:26: device[0]: "), "{message}");
}

#[test]
fn width_under_minimum() {
    refused("refuse_w_min", "device.M1.w", "under the kit's minimum", None);
}

// Two fingers of 0.145 um; mos_n_narrow builds fingers of exactly 0.15 um
#[test]
fn finger_under_minimum() {
    refused("refuse_finger_min", "device.M1.w", "finger width 0.145 um (w 0.29 um over 2 fingers) is under the kit's minimum 0.150 um", None);
}

#[test]
fn finger_off_grid() {
    refused("refuse_finger_grid", "device.M1.w", "off the 0.005 um grid", None);
}

#[test]
fn zero_fingers() {
    refused("refuse_zero_fingers", "device.M1.fingers", "zero fingers", None);
}

#[test]
fn dangling_net() {
    refused("refuse_dangling_net", "net.FLOAT", "reaches nothing", None);
}

#[test]
fn device_twice_in_group() {
    refused("refuse_group_twice", "group.pair.devices", "named twice", None);
}

#[test]
fn one_finger_abba_slot() {
    refused("refuse_abba_one_finger", "group.pair.pattern", "even count per slot", None);
}

#[test]
fn pattern_does_not_divide_fingers() {
    refused("refuse_pattern_divide", "group.pair.pattern", "do not divide", None);
}

#[test]
fn pattern_neither_centroid_nor_interdigitated() {
    refused("refuse_aabb", "group.pair.pattern", "\"AABB\" is neither common-centroid (ABBA) nor interdigitated", None);
}

#[test]
fn group_without_dummies() {
    refused("refuse_no_dummies", "group.pair.dummies", "no end dummies", None);
}

#[test]
fn first_device_has_more_fingers() {
    refused("refuse_fingers_a_more", "group.pair", "MA has 4 fingers and MB has 2", None);
}

#[test]
fn second_device_has_more_fingers() {
    refused("refuse_fingers_b_more", "group.pair", "MA has 2 fingers and MB has 4", None);
}

#[test]
fn group_of_unequal_widths() {
    refused("refuse_width_unequal", "group.pair", "MA has w 2 um and MB has w 4 um", None);
}

#[test]
fn second_guard_of_one_diffusion() {
    refused("refuse_second_guard", "guard[1]", "a second P guard", None);
}

#[test]
fn kit_not_on_this_machine() {
    refused("refuse_nokit", "cell.kit", "kit nokit is not supported; thicket draws for ihp-sg13g2", None);
}

#[test]
fn empty_pdk_root() {
    let empty = scratch("empty_pdk_root");
    let input = root().join("tests/cases/refuse_empty_pdk_root.toml");
    let out = scratch("refuse_empty_pdk_root_out");
    let (ok, text) = thicket(&[&input], &out, Some(&empty));
    assert!(!ok, "{text}");
    let folder = format!("kit ihp-sg13g2 is not installed under PDK_ROOT {}", empty.display());
    for part in ["refuse_empty_pdk_root.toml:7: cell.kit", folder.as_str()] {
        assert!(text.contains(part), "{part:?} missing from {text:?}");
    }
    assert!(files_under(&out).is_empty());
}

// An empty PDK_ROOT counts as unset
#[test]
fn pdk_root_unset() {
    let input = root().join("tests/cases/refuse_empty_pdk_root.toml");
    let out = scratch("pdk_root_unset_out");
    let (ok, text) = thicket(&[&input], &out, Some(Path::new("")));
    assert!(!ok && text.contains("refuse_empty_pdk_root.toml:7: cell.kit: PDK_ROOT is not set"), "{text}");
    assert!(files_under(&out).is_empty());
}

// A kit whose rule table lacks a rule stops the build with the rule's name
#[test]
fn missing_rule_is_named() {
    let kit = thicket::pdk_root().unwrap().join("ihp-sg13g2");
    let fake = scratch("kit_without_rule");
    let lyp = "libs.tech/klayout/tech/sg13g2.lyp";
    let json = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json";
    for file in [lyp, json] {
        std::fs::create_dir_all(fake.join("ihp-sg13g2").join(file).parent().unwrap()).unwrap();
    }
    std::fs::copy(kit.join(lyp), fake.join("ihp-sg13g2").join(lyp)).unwrap();
    let mut table: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(kit.join(json)).unwrap()).unwrap();
    table["drc_rules"].as_object_mut().unwrap().remove("Cnt_f").expect("the kit has Cnt_f");
    std::fs::write(fake.join("ihp-sg13g2").join(json), table.to_string()).unwrap();
    let out = scratch("kit_without_rule_out");
    let (ok, text) = thicket(&[&root().join("cells/mos_n.toml")], &out, Some(&fake));
    assert!(!ok && text.contains("drc_rules.Cnt_f"), "{text}");
    assert!(files_under(&out).is_empty());
}

// One refused description in a batch stops the whole batch before anything is written
#[test]
fn batch_writes_nothing_on_one_refusal() {
    let good = root().join("cells/mos_n.toml");
    let bad = root().join("tests/cases/refuse_zero_fingers.toml");
    let out = scratch("batch");
    let (ok, _) = thicket(&[&good, &bad], &out, None);
    assert!(!ok);
    assert!(files_under(&out).is_empty());
}

#[test]
fn sound_description_builds() {
    let out = scratch("sound");
    let (ok, text) = thicket(&[&root().join("cells/mos_n.toml")], &out, None);
    assert!(ok, "{text}");
    for view in ["spice/mos_n.spice", "gds/mos_n.gds", "lef/mos_n.lef"] {
        assert!(out.join(view).is_file(), "{view} was not written");
    }
}

#[test]
fn view_size_limit() {
    for kind in ["spice", "gds", "lef"] {
        assert_eq!(thicket::check_view_size("pair_n", kind, thicket::VIEW_LIMIT - 1), Ok(()));
        let error = thicket::check_view_size("pair_n", kind, thicket::VIEW_LIMIT).unwrap_err();
        assert_eq!((error.file.as_str(), error.key.as_str()), ("pair_n", kind));
        let error = thicket::check_view_size("pair_n", kind, 60_000).unwrap_err();
        assert!(error.reason.contains("60000 bytes") && error.reason.contains("51200 bytes"), "{error}");
    }
}

// ============================================================================
// Mirrored cells
// ============================================================================

#[test]
fn block_name_with_a_space() {
    refused("refuse_block_name", "cell.block", "not a plain block name", None);
}

#[test]
fn mirrored_row_with_a_slot_missing() {
    refused("refuse_mirror_slots", "row[2]", "left has 4 slots and right has 2", None);
}

#[test]
fn split_device_with_an_odd_finger_count() {
    refused("refuse_mirror_split_odd", "row[0]", "NI is split across the axis and needs an even finger count", None);
}

#[test]
fn cross_with_one_finger_per_slot() {
    refused("refuse_cross_fingers", "group.n_pair.pattern", "a two-row cross gives each slot half of 2 fingers", None);
}

#[test]
fn crossing_without_a_pmos_section() {
    refused("refuse_mirror_one_section", "mirror.pairs", "lacks one of them", None);
}

#[test]
fn horizontal_mirror_axis() {
    let message = refused("refuse_mirror_axis", "mirror.axis", "unknown variant `horizontal`", None);
    assert!(message.contains("refuse_mirror_axis.toml:43: mirror.axis: "), "{message}");
}
