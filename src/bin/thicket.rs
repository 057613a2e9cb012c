// ----------------------------------------------------------------------------
// thicket.rs : command line for building and merging views
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use thicket::{Error, emit};

const USAGE: &str = "usage: thicket build DESCRIPTION... --out DIR\n       thicket merge --out DIR";

const MANIFEST: &str = "cells.manifest";
const MANIFEST_HEADER: &str = "# thicket cells.manifest : cell name, block and description, in merge order";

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

// Every description is built before anything is written, and the batch is written as one
fn build(inputs: &[PathBuf], out: &Path) -> Result<(), Error> {
    let mut built = Vec::new();
    let mut sources: BTreeMap<String, (String, &PathBuf)> = BTreeMap::new();
    for input in inputs {
        let cell = thicket::build(input)?;
        let name = cell.views.name.clone();
        if let Some((first, path)) = sources.insert(name.to_ascii_lowercase(), (name.clone(), input)) {
            let reason = if first == name {
                format!("cell {name} is also built from {}", path.display())
            } else {
                format!("cell {name} and cell {first} of {} differ only in case; SPICE reads them as one", path.display())
            };
            return Err(Error::new(input.display().to_string(), "cell.name", reason).at(cell.description.line("cell.name")));
        }
        let block = cell.description.cell.block();
        if !thicket::desc::is_name(&block) {
            let reason = thicket::desc::name_rule("block", &block);
            return Err(Error::new(input.display().to_string(), "cell.block", reason).at(cell.description.line("cell.block")));
        }
        built.push((cell, block));
    }

    // manifest last, so that merge sees only a batch whose views are all written
    let mut files = Vec::new();
    let mut manifest = format!("{MANIFEST_HEADER}\n");
    for (cell, block) in &built {
        files.extend(thicket::view_files(&cell.views, out));
        manifest.push_str(&format!("{}\t{block}\t{}\n", cell.views.name, cell.description.label));
    }
    files.push((out.join(MANIFEST), manifest.into_bytes()));
    thicket::write_batch(&files)
}

// Blocks of the manifest in the order of their first cell, each with its cells in manifest order
fn read_manifest(out: &Path) -> Result<Vec<(String, Vec<String>)>, Error> {
    let path = out.join(MANIFEST);
    let file = path.display().to_string();
    let text = std::fs::read_to_string(&path).map_err(|e| Error::new(&file, "", format!("cannot read: {e}; thicket build writes it")))?;
    let mut lines = text.lines().enumerate();
    if lines.next().map(|(_, line)| line) != Some(MANIFEST_HEADER) {
        return Err(Error::new(&file, "", "garbled: the first line is not the manifest header".into()));
    }
    let mut blocks: Vec<(String, Vec<String>)> = Vec::new();
    for (index, line) in lines {
        let garbled = |reason: &str| Error::new(&file, "", format!("garbled: line {}: {reason}", index + 1));
        let mut words = line.trim().splitn(3, char::is_whitespace);
        let (Some(name), Some(block), Some(description)) = (words.next(), words.next(), words.next()) else {
            return Err(garbled("want a cell name, a block and a description"));
        };
        for (what, word) in [("cell", name), ("block", block)] {
            if !thicket::desc::is_name(word) {
                return Err(garbled(&format!("{word:?} is not a plain {what} name")));
            }
        }
        if description.trim().is_empty() {
            return Err(garbled("no description"));
        }
        if blocks.iter().any(|(_, cells)| cells.iter().any(|c| c == name)) {
            return Err(garbled(&format!("cell {name} listed twice")));
        }
        match blocks.iter_mut().find(|(b, _)| b == block) {
            Some((_, cells)) => cells.push(name.to_string()),
            None => blocks.push((block.to_string(), vec![name.to_string()])),
        }
    }
    if blocks.is_empty() {
        return Err(Error::new(&file, "", "garbled: lists no cell".into()));
    }
    Ok(blocks)
}

struct Merged {
    spice: String,
    gds: Vec<u8>,
    lef: String,
}

// Every block is merged and held to the size limit before any file is written
fn merge(out: &Path) -> Result<(), Error> {
    let mut merged = Vec::new();
    for (block, cells) in read_manifest(out)? {
        let files = merge_block(out, &block, &cells)?;
        for (kind, bytes) in [("spice", files.spice.len()), ("gds", files.gds.len()), ("lef", files.lef.len())] {
            let path = out.join(format!("{block}.{kind}"));
            thicket::check_view_size(&path.display().to_string(), "merged block", bytes)?;
        }
        merged.push((block, files));
    }
    let mut written = Vec::new();
    for (block, files) in merged {
        written.push((out.join(format!("{block}.spice")), files.spice.into_bytes()));
        written.push((out.join(format!("{block}.gds")), files.gds));
        written.push((out.join(format!("{block}.lef")), files.lef.into_bytes()));
    }
    thicket::write_batch(&written)
}

fn merge_block(out: &Path, block: &str, cells: &[String]) -> Result<Merged, Error> {
    let view = |cell: &str, kind: &str| out.join(kind).join(format!("{cell}.{kind}"));
    let unreadable = |path: &Path, reason: String| Error::new(path.display().to_string(), "", format!("{reason}; listed in {MANIFEST}"));

    let mut spice = format!("* {block} : cells of block {block}, merged by thicket merge\n");
    let mut structs: Vec<gds21::GdsStruct> = Vec::new();
    let mut shared: BTreeMap<String, gds21::GdsStruct> = BTreeMap::new();
    let mut macros = Vec::new();
    for cell in cells {
        // a missing view is named before the readers run, as lef21 buries the reason
        for kind in ["spice", "gds", "lef"] {
            let path = view(cell, kind);
            std::fs::metadata(&path).map_err(|e| unreadable(&path, format!("cannot read: {e}")))?;
        }

        let path = view(cell, "spice");
        let text = std::fs::read_to_string(&path).map_err(|e| unreadable(&path, format!("cannot read: {e}")))?;
        spice.push('\n');
        spice.push_str(&text);

        // The cell's own struct is kept in manifest order. Contact cells come
        // in every library and are kept once, after the cells, provided that
        // every copy is the same.
        let path = view(cell, "gds");
        let library = gds21::GdsLibrary::open(&path).map_err(|e| unreadable(&path, format!("cannot read as GDS: {e:?}")))?;
        if !library.structs.iter().any(|s| s.name == *cell) {
            return Err(unreadable(&path, format!("holds no struct {cell}")));
        }
        for item in library.structs {
            if item.name == *cell {
                structs.push(item);
            } else if let Some(first) = shared.get(&item.name) {
                if *first != item {
                    return Err(unreadable(&path, format!("holds a struct {} that differs from the one of an earlier cell", item.name)));
                }
            } else {
                shared.insert(item.name.clone(), item);
            }
        }

        let path = view(cell, "lef");
        let library = lef21::LefLibrary::open(&path).map_err(|e| unreadable(&path, format!("cannot read as LEF: {e:?}")))?;
        if !library.macros.iter().any(|m| m.name == *cell) {
            return Err(unreadable(&path, format!("holds no macro {cell}")));
        }
        macros.extend(library.macros);
    }
    if let Some(clash) = structs.iter().find(|s| shared.contains_key(&s.name)) {
        return Err(Error::new(out.join(format!("{block}.gds")).display().to_string(), "", format!("cell {} is also a struct of another cell's library", clash.name)));
    }
    structs.extend(shared.into_values());

    let mut gds = Vec::new();
    let file = format!("{block}.gds");
    emit::gds_library(block, structs).write(&mut gds).map_err(|e| Error::new(&file, "", format!("cannot write: {e:?}")))?;
    let lef = emit::lef_text(emit::lef_library(macros)).map_err(|reason| Error::new(format!("{block}.lef"), "", reason))?;
    Ok(Merged { spice, gds, lef })
}
