// ----------------------------------------------------------------------------
// merge.rs : the merged library holds the manifest's cells only
// ----------------------------------------------------------------------------

mod common;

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

// Cell names of the descriptions under the folder's cells/, in make's order
fn described_cells(folder: &Path) -> Vec<String> {
    let mut paths: Vec<PathBuf> = std::fs::read_dir(folder.join("cells"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .collect();
    paths.sort();
    paths.iter().map(|p| thicket::desc::Description::read(p).unwrap_or_else(|e| panic!("{e}")).cell.name).collect()
}

// Cell names in file order, from the merged SPICE, GDS and LEF
fn merged_cells(build: &Path) -> [(&'static str, Vec<String>); 3] {
    let spice = std::fs::read_to_string(build.join("thicket.spice")).unwrap();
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
    let structs = gds21::GdsLibrary::open(build.join("thicket.gds")).unwrap().structs.into_iter().map(|s| s.name).collect();
    let macros = lef21::LefLibrary::open(build.join("thicket.lef")).unwrap().macros.into_iter().map(|m| m.name).collect();
    [("thicket.spice", subcircuits), ("thicket.gds", structs), ("thicket.lef", macros)]
}

#[test]
fn deleted_description_leaves_the_library() {
    let folder = scratch("merge_deleted");
    std::fs::create_dir_all(folder.join("cells")).unwrap();
    for path in descriptions() {
        std::fs::copy(&path, folder.join("cells").join(path.file_name().unwrap())).unwrap();
    }
    assert!(folder.join("cells/tap_n.toml").exists(), "cells/tap_n.toml is gone from the project");

    make(&folder);
    let every = described_cells(&folder);
    assert!(every.iter().any(|c| c == "tap_n"));
    for (file, cells) in merged_cells(&folder.join("build")) {
        assert_eq!(cells, every, "{file} after the first make");
    }

    std::fs::remove_file(folder.join("cells/tap_n.toml")).unwrap();
    make(&folder);
    let remaining = described_cells(&folder);
    assert_eq!(remaining.len(), every.len() - 1);
    for (file, cells) in merged_cells(&folder.join("build")) {
        assert!(!cells.iter().any(|c| c == "tap_n"), "{file} still holds tap_n: {cells:?}");
        assert_eq!(cells, remaining, "{file} after the deletion");
    }

    // an unchanged list of descriptions leaves the library alone
    let library = folder.join("build/thicket.gds");
    let before = std::fs::metadata(&library).unwrap().modified().unwrap();
    make(&folder);
    assert_eq!(std::fs::metadata(&library).unwrap().modified().unwrap(), before, "make rebuilt an unchanged library");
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
    assert!(!out.join("thicket.gds").exists());
}

#[test]
fn garbled_manifest_or_missing_view_names_the_file() {
    let (out, manifest) = built_mos_n("merge_garbled");
    let written = std::fs::read_to_string(&manifest).unwrap();
    let header = written.lines().next().unwrap();
    assert_eq!(written.lines().skip(1).map(|l| l.split_whitespace().next().unwrap()).collect::<Vec<_>>(), ["mos_n"]);

    for text in ["mos_n\tcells/mos_n.toml\n".to_string(), format!("{header}\nmos_n\n"), format!("{header}\n"), format!("{header}\nmos_n\tcells/mos_n.toml\nmos_n\tcells/mos_n.toml\n")] {
        std::fs::write(&manifest, &text).unwrap();
        let (ok, message) = merge(&out);
        assert!(!ok, "merged from {text:?}");
        assert!(message.contains(&manifest.display().to_string()) && message.contains("garbled"), "{text:?}: {message}");
    }

    std::fs::write(&manifest, format!("{header}\nmos_n\tcells/mos_n.toml\nghost\tcells/ghost.toml\n")).unwrap();
    let (ok, message) = merge(&out);
    assert!(!ok, "merged a cell without views");
    assert!(message.contains(&out.join("spice/ghost.spice").display().to_string()), "{message}");
    assert!(!out.join("thicket.gds").exists());
}
