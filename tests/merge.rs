// ----------------------------------------------------------------------------
// merge.rs : merged blocks hold the manifest's cells only
// ----------------------------------------------------------------------------

mod common;

use std::collections::{BTreeMap, BTreeSet};
use std::ffi::OsStr;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::*;

fn thicket<I: AsRef<OsStr>>(args: impl IntoIterator<Item = I>) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_thicket")).args(args).output().expect("thicket runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

// The outer make's flags are dropped, because under `make test` they name a
// jobserver and overrides that belong to the project's own build.
fn make(folder: &Path) {
    let output = Command::new("make")
        .arg("-C")
        .arg(folder)
        .arg("-f")
        .arg(root().join("Makefile"))
        .arg(format!("THICKET={}", env!("CARGO_BIN_EXE_thicket")))
        .arg("SOURCES=")
        .env("PDK_ROOT", thicket::pdk_root().unwrap_or_else(|e| panic!("{e}")))
        .env_remove("MAKEFLAGS")
        .env_remove("MFLAGS")
        .env_remove("MAKELEVEL")
        .output()
        .expect("make runs");
    assert!(
        output.status.success(),
        "make in {} exited with {}\n{}",
        folder.display(),
        output.status,
        String::from_utf8_lossy(&output.stderr)
    );
}

// Blocks of the descriptions under the folder's cells/, each with its cells, in make's order
fn described_blocks(folder: &Path) -> BTreeMap<String, Vec<String>> {
    let mut paths: Vec<PathBuf> = std::fs::read_dir(folder.join("cells"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .collect();
    paths.sort();
    let mut blocks: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for path in paths {
        let header = thicket::desc::Description::read(&path).unwrap_or_else(|e| panic!("{e}")).cell;
        blocks.entry(header.block()).or_default().push(header.name);
    }
    blocks
}

// Cell names in file order, from the merged SPICE, GDS and LEF of one block;
// the contact cells are left out of the GDS list and returned apart
fn merged_cells(build: &Path, block: &str) -> ([(String, Vec<String>); 3], Vec<String>) {
    let file = |kind: &str| build.join(format!("{block}.{kind}"));
    let spice = std::fs::read_to_string(file("spice")).unwrap();
    let subcircuits = spice
        .lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            match words.next() {
                Some(word) if word.eq_ignore_ascii_case(".subckt") => words.next().map(str::to_string),
                _ => None,
            }
        })
        .collect();
    let (structs, contacts): (Vec<String>, Vec<String>) =
        gds21::GdsLibrary::open(file("gds")).unwrap().structs.into_iter().map(|s| s.name).partition(|n| thicket::desc::is_name(n));
    let macros = lef21::LefLibrary::open(file("lef")).unwrap().macros.into_iter().map(|m| m.name).collect();
    ([(format!("{block}.spice"), subcircuits), (format!("{block}.gds"), structs), (format!("{block}.lef"), macros)], contacts)
}

fn merged_files(build: &Path) -> BTreeSet<String> {
    std::fs::read_dir(build)
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().to_string())
        .filter(|n| [".spice", ".gds", ".lef"].iter().any(|x| n.ends_with(x)))
        .collect()
}

// Every block has its three files and nothing else is merged
fn assert_blocks(folder: &Path, when: &str) {
    let build = folder.join("build");
    let blocks = described_blocks(folder);
    let expected: BTreeSet<String> = blocks.keys().flat_map(|b| ["spice", "gds", "lef"].map(|k| format!("{b}.{k}"))).collect();
    assert_eq!(merged_files(&build), expected, "merged files {when}");
    let contact_names: Vec<&str> = thicket::emit::CONTACT_CELLS.iter().map(|(_, name)| *name).collect();
    for (block, cells) in &blocks {
        let (lists, contacts) = merged_cells(&build, block);
        for (file, merged) in lists {
            assert_eq!(&merged, cells, "{file} {when}");
        }
        let halves: Vec<String> = cells.iter().map(|c| thicket::emit::half_cell_name(c)).collect();
        assert!(contacts.iter().all(|c| contact_names.contains(&c.as_str()) || halves.contains(c)), "{block}.gds {when} holds {contacts:?}");
        let once: BTreeSet<&String> = contacts.iter().collect();
        assert_eq!(once.len(), contacts.len(), "{block}.gds {when} holds a contact cell twice: {contacts:?}");
    }
}

#[test]
fn deleted_description_leaves_its_block() {
    let folder = scratch("merge_deleted");
    std::fs::create_dir_all(folder.join("cells")).unwrap();
    for path in descriptions() {
        std::fs::copy(&path, folder.join("cells").join(path.file_name().unwrap())).unwrap();
    }
    for name in ["tap_n", "sense_amp"] {
        assert!(folder.join(format!("cells/{name}.toml")).exists(), "cells/{name}.toml is gone from the project");
    }

    make(&folder);
    let blocks = described_blocks(&folder);
    assert!(blocks.len() >= 2 && blocks["primitives"].iter().any(|c| c == "tap_n"), "{blocks:?}");
    assert_blocks(&folder, "after the first make");
    assert!(!folder.join("build/thicket.gds").exists());

    std::fs::remove_file(folder.join("cells/tap_n.toml")).unwrap();
    make(&folder);
    assert!(!described_blocks(&folder)["primitives"].iter().any(|c| c == "tap_n"));
    assert_blocks(&folder, "after tap_n was deleted");

    // an unchanged list of descriptions leaves every block alone
    let library = folder.join("build/primitives.gds");
    let before = std::fs::metadata(&library).unwrap().modified().unwrap();
    make(&folder);
    assert_eq!(std::fs::metadata(&library).unwrap().modified().unwrap(), before, "make rebuilt an unchanged block");

    // the last description of a block takes the block's files with it
    std::fs::remove_file(folder.join("cells/sense_amp.toml")).unwrap();
    make(&folder);
    assert!(!folder.join("build/sense_amp.gds").exists(), "build/sense_amp.gds outlived its description");
    assert_blocks(&folder, "after sense_amp was deleted");
}

#[test]
fn block_key_groups_cells_and_refuses_a_path() {
    let folder = scratch("merge_block_key");
    let edited = |name: &str, block: &str| {
        let mut description: toml::Table = std::fs::read_to_string(root().join(format!("cells/{name}.toml"))).unwrap().parse().unwrap();
        description["cell"].as_table_mut().unwrap().insert("block".into(), block.into());
        let path = folder.join(format!("{name}.toml"));
        std::fs::write(&path, toml::to_string(&description).unwrap()).unwrap();
        path
    };
    let (first, second) = (edited("mos_n", "devices"), edited("tap_p", "devices"));
    let out = folder.join("out");
    let (ok, message) = thicket([OsStr::new("build"), first.as_os_str(), second.as_os_str(), OsStr::new("--out"), out.as_os_str()]);
    assert!(ok, "{message}");
    let (ok, message) = merge(&out);
    assert!(ok, "{message}");
    let (lists, _) = merged_cells(&out, "devices");
    for (file, cells) in lists {
        assert_eq!(cells, ["mos_n", "tap_p"], "{file}");
    }
    assert!(!out.join("primitives.gds").exists());

    let bad = edited("mos_p", "../up");
    let out = folder.join("refused");
    let (ok, message) = thicket([OsStr::new("build"), bad.as_os_str(), OsStr::new("--out"), out.as_os_str()]);
    assert!(!ok, "block ../up was built");
    assert!(message.contains(&bad.display().to_string()) && message.contains("cell.block"), "{message}");
    assert!(files_under(&out).is_empty(), "files were written");
}

#[test]
fn one_cell_name_twice_in_a_batch_is_refused() {
    let folder = scratch("merge_same_name");
    let first = root().join("cells/mos_n.toml");
    let second = folder.join("mos_n_copy.toml");
    std::fs::copy(&first, &second).unwrap();
    let out = folder.join("out");
    let (ok, message) = thicket([OsStr::new("build"), first.as_os_str(), second.as_os_str(), OsStr::new("--out"), out.as_os_str()]);
    assert!(!ok, "a batch with cell mos_n twice was built");
    for part in [first.display().to_string(), second.display().to_string(), "cell.name".to_string()] {
        assert!(message.contains(&part), "{part:?} missing from {message:?}");
    }
    assert!(files_under(&out).is_empty(), "files were written");
}

// One cell built into a fresh folder; returns the folder and its manifest
fn built_mos_n(case: &str) -> (PathBuf, PathBuf) {
    let out = scratch(case);
    let (ok, message) = thicket([OsStr::new("build"), root().join("cells/mos_n.toml").as_os_str(), OsStr::new("--out"), out.as_os_str()]);
    assert!(ok, "{message}");
    let manifest = out.join("cells.manifest");
    assert!(manifest.exists(), "thicket build wrote no cells.manifest");
    (out, manifest)
}

fn merge(out: &Path) -> (bool, String) {
    thicket([OsStr::new("merge"), OsStr::new("--out"), out.as_os_str()])
}

#[test]
fn merge_without_manifest_names_it() {
    let (out, manifest) = built_mos_n("merge_no_manifest");
    std::fs::remove_file(&manifest).unwrap();
    let (ok, message) = merge(&out);
    assert!(!ok, "merged without a manifest");
    assert!(message.contains(&manifest.display().to_string()), "{message}");
    assert!(!out.join("primitives.gds").exists());
}

#[test]
fn garbled_manifest_or_missing_view_names_the_file() {
    let (out, manifest) = built_mos_n("merge_garbled");
    let written = std::fs::read_to_string(&manifest).unwrap();
    let header = written.lines().next().unwrap();
    let rows: Vec<Vec<&str>> = written.lines().skip(1).map(|l| l.split('\t').collect()).collect();
    assert_eq!(rows.len(), 1);
    assert_eq!(rows[0][..2], ["mos_n", "primitives"]);

    let row = "mos_n\tprimitives\tcells/mos_n.toml\n";
    for text in [
        row.to_string(),
        format!("{header}\nmos_n\tcells/mos_n.toml\n"),
        format!("{header}\nmos_n\tprimitives\n"),
        format!("{header}\nmos_n\t../up\tcells/mos_n.toml\n"),
        format!("{header}\n"),
        format!("{header}\n{row}{row}"),
        format!("{header}\n{row}mos_n\tother\tcells/mos_n.toml\n"),
    ] {
        std::fs::write(&manifest, &text).unwrap();
        let (ok, message) = merge(&out);
        assert!(!ok, "merged from {text:?}");
        assert!(message.contains(&manifest.display().to_string()) && message.contains("garbled"), "{text:?}: {message}");
    }

    std::fs::write(&manifest, format!("{header}\n{row}ghost\tprimitives\tcells/ghost.toml\n")).unwrap();
    let (ok, message) = merge(&out);
    assert!(!ok, "merged a cell without views");
    assert!(message.contains(&out.join("spice/ghost.spice").display().to_string()), "{message}");
    assert!(!out.join("primitives.gds").exists());
}

// Two copies of one contact cell that differ cannot both be kept
#[test]
fn differing_contact_cells_are_refused() {
    let out = scratch("merge_contact_differs");
    let cells = [root().join("cells/mos_n.toml"), root().join("cells/tap_p.toml")];
    let (ok, message) = thicket([OsStr::new("build"), cells[0].as_os_str(), cells[1].as_os_str(), OsStr::new("--out"), out.as_os_str()]);
    assert!(ok, "{message}");
    let path = out.join("gds/tap_p.gds");
    let mut library = gds21::GdsLibrary::open(&path).unwrap();
    let contact = library.structs.iter_mut().find(|s| s.name == thicket::emit::CONTACT_CELLS[0].1).expect("tap_p holds a contact cell");
    let gds21::GdsElement::GdsBoundary(cut) = &mut contact.elems[0] else { panic!("contact cell holds no boundary") };
    cut.xy[2].x += 10;
    cut.xy[1].x += 10;
    library.save(&path).unwrap();
    let (ok, message) = merge(&out);
    assert!(!ok, "merged two different contact cells");
    assert!(message.contains(&path.display().to_string()) && message.contains(thicket::emit::CONTACT_CELLS[0].1), "{message}");
    assert!(!out.join("primitives.gds").exists());
}
