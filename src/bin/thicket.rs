// ----------------------------------------------------------------------------
// thicket.rs : command line for building and merging views
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use thicket::{Error, emit};

const USAGE: &str = "usage: thicket build DESCRIPTION... --out DIR\n       thicket merge --out DIR";

const MANIFEST: &str = "cells.manifest";
const MANIFEST_HEADER: &str = "# thicket cells.manifest : cell name and description, in merge order";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("thicket: {message}");
            ExitCode::FAILURE
        }
    }
}

fn run(args: &[String]) -> Result<(), String> {
    let (command, rest) = args.split_first().ok_or(USAGE)?;
    let mut inputs = Vec::new();
    let mut out: Option<PathBuf> = None;
    let mut words = rest.iter();
    while let Some(word) = words.next() {
        if word == "--out" {
            out = Some(PathBuf::from(words.next().ok_or(USAGE)?));
        } else if word.starts_with('-') {
            return Err(format!("unknown option {word}\n{USAGE}"));
        } else {
            inputs.push(PathBuf::from(word));
        }
    }
    let out = out.ok_or(USAGE)?;
    match command.as_str() {
        "build" if !inputs.is_empty() => build(&inputs, &out).map_err(|e| e.to_string()),
        "merge" if inputs.is_empty() => merge(&out).map_err(|e| e.to_string()),
        _ => Err(USAGE.to_string()),
    }
}

// Every description is built before anything is written
fn build(inputs: &[PathBuf], out: &Path) -> Result<(), Error> {
    let mut built = Vec::new();
    let mut sources: BTreeMap<String, &PathBuf> = BTreeMap::new();
    for input in inputs {
        let cell = thicket::build(input)?;
        if let Some(first) = sources.insert(cell.views.name.clone(), input) {
            let reason = format!("cell {} is also built from {}", cell.views.name, first.display());
            return Err(Error::new(input.display().to_string(), "cell.name", reason));
        }
        built.push(cell);
    }
    for cell in &built {
        thicket::write_views(&cell.views, out)?;
    }

    // manifest last, so that merge sees only a batch whose views are all written
    let mut manifest = format!("{MANIFEST_HEADER}\n");
    for (cell, input) in built.iter().zip(inputs) {
        manifest.push_str(&format!("{}\t{}\n", cell.views.name, input.display()));
    }
    thicket::write_file(&out.join(MANIFEST), manifest.as_bytes())
}

// Cell names of the manifest, in its order
fn read_manifest(out: &Path) -> Result<Vec<String>, Error> {
    let path = out.join(MANIFEST);
    let file = path.display().to_string();
    let text = std::fs::read_to_string(&path).map_err(|e| Error::new(&file, "", format!("cannot read: {e}; thicket build writes it")))?;
    let mut lines = text.lines().enumerate();
    if lines.next().map(|(_, line)| line) != Some(MANIFEST_HEADER) {
        return Err(Error::new(&file, "", "garbled: the first line is not the manifest header".into()));
    }
    let mut cells: Vec<String> = Vec::new();
    for (index, line) in lines {
        let garbled = |reason: &str| Error::new(&file, "", format!("garbled: line {}: {reason}", index + 1));
        let (name, description) = line.trim().split_once(char::is_whitespace).ok_or_else(|| garbled("want a cell name and a description"))?;
        if !thicket::desc::is_name(name) {
            return Err(garbled(&format!("{name:?} is not a plain cell name")));
        }
        if description.trim().is_empty() {
            return Err(garbled("no description"));
        }
        if cells.iter().any(|c| c == name) {
            return Err(garbled(&format!("cell {name} listed twice")));
        }
        cells.push(name.to_string());
    }
    if cells.is_empty() {
        return Err(Error::new(&file, "", "garbled: lists no cell".into()));
    }
    Ok(cells)
}

fn merge(out: &Path) -> Result<(), Error> {
    let cells = read_manifest(out)?;
    let view = |cell: &str, kind: &str| out.join(kind).join(format!("{cell}.{kind}"));
    let unreadable = |path: &Path, reason: String| Error::new(path.display().to_string(), "", format!("{reason}; listed in {MANIFEST}"));

    let mut spice = String::from("* thicket library : merged by thicket merge\n");
    let mut structs = Vec::new();
    let mut macros = Vec::new();
    for cell in &cells {
        // a missing view is named before the readers run, as lef21 buries the reason
        for kind in ["spice", "gds", "lef"] {
            let path = view(cell, kind);
            std::fs::metadata(&path).map_err(|e| unreadable(&path, format!("cannot read: {e}")))?;
        }

        let path = view(cell, "spice");
        let text = std::fs::read_to_string(&path).map_err(|e| unreadable(&path, format!("cannot read: {e}")))?;
        spice.push('\n');
        spice.push_str(&text);

        let path = view(cell, "gds");
        let library = gds21::GdsLibrary::open(&path).map_err(|e| unreadable(&path, format!("cannot read as GDS: {e:?}")))?;
        if !library.structs.iter().any(|s| s.name == *cell) {
            return Err(unreadable(&path, format!("holds no struct {cell}")));
        }
        structs.extend(library.structs);

        let path = view(cell, "lef");
        let library = lef21::LefLibrary::open(&path).map_err(|e| unreadable(&path, format!("cannot read as LEF: {e:?}")))?;
        if !library.macros.iter().any(|m| m.name == *cell) {
            return Err(unreadable(&path, format!("holds no macro {cell}")));
        }
        macros.extend(library.macros);
    }

    let mut gds = Vec::new();
    emit::gds_library("thicket", structs).write(&mut gds).map_err(|e| Error::new("thicket.gds", "", format!("cannot write: {e:?}")))?;
    let lef = emit::lef_text(emit::lef_library(macros)).map_err(|reason| Error::new("thicket.lef", "", reason))?;

    thicket::write_file(&out.join("thicket.spice"), spice.as_bytes())?;
    thicket::write_file(&out.join("thicket.gds"), &gds)?;
    thicket::write_file(&out.join("thicket.lef"), lef.as_bytes())
}
