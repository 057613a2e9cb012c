// ----------------------------------------------------------------------------
// lib.rs : thicket, typed layout primitives for IHP SG13G2
// ----------------------------------------------------------------------------

pub mod desc;
pub mod emit;
pub mod floorplan;
pub mod geom;
pub mod layout;
pub mod primitive;
pub mod tech;

use std::fmt;
use std::fs;
use std::io::Write as _;
use std::path::{Path, PathBuf};

// A refusal, written as FILE:LINE: KEY: REASON with the line and key left out where there is none
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Error {
    pub file: String,
    pub line: Option<usize>,
    pub key: String,
    pub reason: String,
}

impl Error {
    pub fn new(file: impl Into<String>, key: impl Into<String>, reason: String) -> Error {
        Error { file: file.into(), line: None, key: key.into(), reason }
    }

    pub fn at(mut self, line: Option<usize>) -> Error {
        self.line = self.line.or(line);
        self
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.file)?;
        if let Some(line) = self.line {
            write!(f, ":{line}")?;
        }
        if !self.key.is_empty() {
            write!(f, ": {}", self.key)?;
        }
        write!(f, ": {}", self.reason)
    }
}

impl std::error::Error for Error {}

pub struct Views {
    pub name: String,
    pub spice: String,
    pub gds: Vec<u8>,
    pub lef: String,
}

pub struct Built {
    pub description: desc::Description,
    pub tech: tech::Tech,
    pub layout: layout::Layout,
    pub views: Views,
}

pub fn pdk_root() -> Result<PathBuf, Error> {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => Ok(PathBuf::from(root)),
        _ => Err(Error::new("PDK_ROOT", "", "not set; point it at the folder that holds ihp-sg13g2".into())),
    }
}

pub use desc::VIEW_LIMIT;

pub fn check_view_size(cell: &str, kind: &str, bytes: usize) -> Result<(), Error> {
    if bytes >= VIEW_LIMIT {
        return Err(Error::new(cell, kind, format!("view is {bytes} bytes; a view must stay under {VIEW_LIMIT} bytes (50 KB)")));
    }
    Ok(())
}

// The kit is checked against the description before it is loaded, so that a refusal names the description
fn kit_root(description: &desc::Description) -> Result<PathBuf, Error> {
    description.check_kit()?;
    let kit = &description.cell.kit;
    let refuse = |reason: String| Error::new(description.source.clone(), "cell.kit", reason);
    let root = pdk_root().map_err(|_| refuse(format!("PDK_ROOT is not set; point it at the folder that holds {kit}")))?;
    if !root.join(kit).is_dir() {
        return Err(refuse(format!("kit {kit} is not installed under PDK_ROOT {}", root.display())));
    }
    Ok(root)
}

// Build one description in memory; nothing is written
pub fn build(path: &Path) -> Result<Built, Error> {
    let description = desc::Description::read(path)?;
    let place = |error: Error| description.place(error);
    let tech = tech::Tech::load(&kit_root(&description).map_err(place)?, &description.cell.kit)?;
    let layout = floorplan::build(&description, &tech).map_err(place)?;

    // a view that cannot be written is refused as the description's
    let view_error = |error: Error| Error::new(description.source.clone(), error.key, format!("cell {}: {}", layout.name, error.reason));
    let views = Views {
        name: layout.name.clone(),
        spice: emit::spice(&layout, &description),
        gds: emit::gds(&layout, &tech).map_err(view_error)?,
        lef: emit::lef(&layout).map_err(view_error)?,
    };
    for (kind, bytes) in [("spice", views.spice.len()), ("gds", views.gds.len()), ("lef", views.lef.len())] {
        check_view_size(&views.name, kind, bytes).map_err(view_error)?;
    }
    Ok(Built { description, tech, layout, views })
}

pub fn view_files(views: &Views, out: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    vec![
        (out.join("spice").join(format!("{}.spice", views.name)), views.spice.as_bytes().to_vec()),
        (out.join("gds").join(format!("{}.gds", views.name)), views.gds.clone()),
        (out.join("lef").join(format!("{}.lef", views.name)), views.lef.as_bytes().to_vec()),
    ]
}

// ============================================================================
// Writing
// ============================================================================

// Every file of a batch goes to a fresh temporary file beside its target,
// created without following links, and the temporaries are renamed into place
// in order only once all are written. A failure removes the temporaries and
// the folders that the batch made.
pub fn write_batch(files: &[(PathBuf, Vec<u8>)]) -> Result<(), Error> {
    let mut made = Made::default();
    let result = stage(files, &mut made).and_then(|staged| {
        for (done, ((target, _), temporary)) in files.iter().zip(&staged).enumerate() {
            fs::rename(temporary, target).map_err(|e| {
                let reason = format!("cannot rename into place: {e}; {done} earlier file(s) of this batch are already in place and the rest were not written");
                Error::new(target.display().to_string(), "", reason)
            })?;
            made.files.retain(|f| f != temporary);
        }
        Ok(())
    });
    if result.is_err() {
        made.remove();
    }
    result
}

#[derive(Default)]
struct Made {
    folders: Vec<PathBuf>,
    files: Vec<PathBuf>,
}

impl Made {
    fn remove(&self) {
        for file in &self.files {
            let _ = fs::remove_file(file);
        }
        for folder in self.folders.iter().rev() {
            let _ = fs::remove_dir(folder);
        }
    }
}

fn write_error(path: &Path, what: &str, error: &std::io::Error) -> Error {
    Error::new(path.display().to_string(), "", format!("{what}: {error}; nothing of this batch was written"))
}

fn stage(files: &[(PathBuf, Vec<u8>)], made: &mut Made) -> Result<Vec<PathBuf>, Error> {
    // a target that is a folder is found before any file is renamed
    let mut targets = std::collections::BTreeSet::new();
    for (target, _) in files {
        if !targets.insert(target) {
            return Err(Error::new(target.display().to_string(), "", "written twice in one batch".into()));
        }
        if fs::symlink_metadata(target).is_ok_and(|m| m.is_dir()) {
            return Err(Error::new(target.display().to_string(), "", "is a folder; nothing of this batch was written".into()));
        }
    }

    let mut staged = Vec::new();
    for (target, bytes) in files {
        let folder = target.parent().filter(|f| !f.as_os_str().is_empty()).unwrap_or(Path::new("."));
        let mut missing: Vec<&Path> = folder.ancestors().take_while(|f| !f.as_os_str().is_empty() && fs::symlink_metadata(f).is_err()).collect();
        missing.reverse();
        for new_folder in missing {
            fs::create_dir(new_folder).map_err(|e| write_error(new_folder, "cannot make the folder", &e))?;
            made.folders.push(new_folder.to_path_buf());
        }
        let (temporary, mut file) = create_temporary(target, folder, made)?;
        file.write_all(bytes).and_then(|()| file.sync_all()).map_err(|e| write_error(target, "cannot write", &e))?;
        staged.push(temporary);
    }
    Ok(staged)
}

// A fresh name that nothing else holds; create_new refuses a link placed at it
fn create_temporary(target: &Path, folder: &Path, made: &mut Made) -> Result<(PathBuf, fs::File), Error> {
    let name = target.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    for attempt in 0..100 {
        let temporary = folder.join(format!(".{name}.{}.{attempt}.tmp", std::process::id()));
        match fs::OpenOptions::new().write(true).create_new(true).open(&temporary) {
            Ok(file) => {
                made.files.push(temporary.clone());
                return Ok((temporary, file));
            }
            Err(e) if e.kind() == std::io::ErrorKind::AlreadyExists => continue,
            Err(e) => return Err(write_error(target, "cannot make a temporary file", &e)),
        }
    }
    Err(Error::new(target.display().to_string(), "", "no free temporary name beside it after 100 tries; nothing of this batch was written".into()))
}
