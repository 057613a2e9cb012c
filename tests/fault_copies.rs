// ----------------------------------------------------------------------------
// fault_copies.rs : planted bugs built in a copy of the crate
// ----------------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use common::*;

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap().flatten() {
        let target = to.join(entry.file_name());
        if entry.path().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

fn run(command: &mut Command, what: &str) {
    let output = command.output().unwrap_or_else(|e| panic!("{what}: {e}"));
    assert!(
        output.status.success(),
        "{what} failed ({}):\n{}{}",
        output.status,
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
}

// The copy shares one target folder across runs, apart from the crate's own,
// so that its build does not replace target/release/thicket
fn build_patched(patch: &str, cell: &str) -> PathBuf {
    let copy = scratch(&format!("fault-{patch}"));
    for file in ["Cargo.toml", "Cargo.lock"] {
        std::fs::copy(root().join(file), copy.join(file)).unwrap();
    }
    for folder in ["src", "cells"] {
        copy_tree(&root().join(folder), &copy.join(folder));
    }
    let patch_file = root().join("tests/faults").join(format!("{patch}.patch"));
    run(Command::new("patch").args(["-p1", "--forward", "--batch", "-i"]).arg(&patch_file).current_dir(&copy), &format!("{patch}.patch no longer applies and must be renewed;"));

    let target = root().join("target/fault-copies");
    let cargo = std::env::var("CARGO").unwrap_or_else(|_| "cargo".into());
    run(
        Command::new(cargo).args(["build", "--release", "--locked", "--bin", "thicket"]).arg("--manifest-path").arg(copy.join("Cargo.toml")).env("CARGO_TARGET_DIR", &target),
        "building the patched copy",
    );
    run(
        Command::new(target.join("release/thicket")).arg("build").arg(format!("cells/{cell}.toml")).args(["--out", "build"]).current_dir(&copy),
        "the patched generator",
    );
    copy.join("build")
}

#[test]
fn swapped_widths_fault_is_caught() {
    let built = build_patched("spice_widths_swapped", "sense_amp");
    let spice = std::fs::read_to_string(built.join("spice/sense_amp.spice")).unwrap();
    let gds = std::fs::read(built.join("gds/sense_amp.gds")).unwrap();
    let tech = thicket::tech::Tech::load(&thicket::pdk_root().unwrap(), thicket::tech::KIT).unwrap();
    let error = check_device_views(&spice, &gds, &tech).expect_err("the swapped widths passed invariant 1");
    assert!(error.contains("PU1"), "{error}");
}
