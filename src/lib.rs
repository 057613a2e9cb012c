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
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Error {
    pub file: String,
    pub key: String,
    pub reason: String,
}

impl Error {
    pub fn new(file: impl Into<String>, key: impl Into<String>, reason: String) -> Error {
        Error { file: file.into(), key: key.into(), reason }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        if self.key.is_empty() {
            write!(f, "{}: {}", self.file, self.reason)
        } else {
            write!(f, "{}: {}: {}", self.file, self.key, self.reason)
        }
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

pub const VIEW_LIMIT: usize = 50 * 1024;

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
    let tech = tech::Tech::load(&kit_root(&description)?, &description.cell.kit)?;
    let layout = floorplan::build(&description, &tech)?;
    let views = Views {
        name: layout.name.clone(),
        spice: emit::spice(&layout, &description),
        gds: emit::gds(&layout, &tech)?,
        lef: emit::lef(&layout)?,
    };
    for (kind, bytes) in [("spice", views.spice.len()), ("gds", views.gds.len()), ("lef", views.lef.len())] {
        check_view_size(&views.name, kind, bytes)?;
    }
    Ok(Built { description, tech, layout, views })
}

pub fn write_views(views: &Views, out: &Path) -> Result<(), Error> {
    let files = [
        (out.join("spice").join(format!("{}.spice", views.name)), views.spice.as_bytes()),
        (out.join("gds").join(format!("{}.gds", views.name)), views.gds.as_slice()),
        (out.join("lef").join(format!("{}.lef", views.name)), views.lef.as_bytes()),
    ];
    for (path, bytes) in files {
        write_file(&path, bytes)?;
    }
    Ok(())
}

// Write beside the target and rename, so that a failed write leaves no half file
pub fn write_file(path: &Path, bytes: &[u8]) -> Result<(), Error> {
    let fail = |e: std::io::Error| Error::new(path.display().to_string(), "", format!("cannot write: {e}"));
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).map_err(fail)?;
    }
    let temporary = path.with_extension("partial");
    fs::write(&temporary, bytes).map_err(fail)?;
    fs::rename(&temporary, path).map_err(fail)
}
