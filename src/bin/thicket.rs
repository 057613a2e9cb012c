// ----------------------------------------------------------------------------
// thicket.rs : command line for building and merging views
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use thicket::{Error, emit};

const USAGE: &str = "usage: thicket build DESCRIPTION... --out DIR\n       thicket merge --out DIR";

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
    for input in inputs {
        built.push(thicket::build(input)?);
    }
    for cell in &built {
        thicket::write_views(&cell.views, out)?;
    }
    Ok(())
}

fn merge(out: &Path) -> Result<(), Error> {
    let list = |folder: &str, extension: &str| -> Result<Vec<PathBuf>, Error> {
        let path = out.join(folder);
        let entries = std::fs::read_dir(&path).map_err(|e| Error::new(path.display().to_string(), "", format!("cannot read: {e}")))?;
        let mut files: Vec<PathBuf> = entries.filter_map(|e| e.ok()).map(|e| e.path()).filter(|p| p.extension().is_some_and(|x| x == extension)).collect();
        files.sort();
        if files.is_empty() {
            return Err(Error::new(path.display().to_string(), "", format!("no .{extension} file to merge")));
        }
        Ok(files)
    };
    let read = |path: &Path| std::fs::read_to_string(path).map_err(|e| Error::new(path.display().to_string(), "", format!("cannot read: {e}")));

    let mut spice = String::from("* thicket library : merged by thicket merge\n");
    for path in list("spice", "spice")? {
        spice.push('\n');
        spice.push_str(&read(&path)?);
    }

    let mut structs = Vec::new();
    for path in list("gds", "gds")? {
        let library = gds21::GdsLibrary::open(&path).map_err(|e| Error::new(path.display().to_string(), "", format!("not GDS: {e:?}")))?;
        structs.extend(library.structs);
    }
    let mut gds = Vec::new();
    emit::gds_library("thicket", structs).write(&mut gds).map_err(|e| Error::new("thicket.gds", "", format!("cannot write: {e:?}")))?;

    let mut macros = Vec::new();
    for path in list("lef", "lef")? {
        let library = lef21::LefLibrary::open(&path).map_err(|e| Error::new(path.display().to_string(), "", format!("not LEF: {e:?}")))?;
        macros.extend(library.macros);
    }
    let lef = emit::lef_text(emit::lef_library(macros)).map_err(|reason| Error::new("thicket.lef", "", reason))?;

    thicket::write_file(&out.join("thicket.spice"), spice.as_bytes())?;
    thicket::write_file(&out.join("thicket.gds"), &gds)?;
    thicket::write_file(&out.join("thicket.lef"), lef.as_bytes())
}
