// ----------------------------------------------------------------------------
// layering.rs : no module imports a module above it
// ----------------------------------------------------------------------------

mod common;

use std::path::Path;

use common::*;

// Bottom to top. lib.rs and the command line sit above all of them, and
// only the error type of lib.rs may be imported from below.
const ORDER: [&str; 7] = ["geom", "tech", "desc", "layout", "primitive", "floorplan", "emit"];

fn rank(module: &str) -> Option<usize> {
    ORDER.iter().position(|&m| m == module)
}

// First path segment of every crate:: import, grouped imports included
fn imports(text: &str) -> Vec<String> {
    let mut found = Vec::new();
    for (at, _) in text.match_indices("crate::") {
        let rest = &text[at + "crate::".len()..];
        if let Some(group) = rest.strip_prefix('{') {
            let body = &group[..group.find('}').unwrap_or(group.len())];
            found.extend(body.split(',').map(|item| segment(item.trim())).filter(|s| !s.is_empty()));
        } else {
            found.push(segment(rest));
        }
    }
    found
}

fn segment(path: &str) -> String {
    path.chars().take_while(|c| c.is_alphanumeric() || *c == '_').collect()
}

// The module of a file under src/, None for lib.rs and the command line
fn module_of(file: &str) -> Result<Option<&str>, String> {
    if file == "lib.rs" || file.starts_with("bin/") {
        return Ok(None);
    }
    let module = file.split('/').next().unwrap().trim_end_matches(".rs");
    rank(module).map(|_| Some(module)).ok_or(format!("{file}: module {module} has no place in the layer order"))
}

fn check_layers(files: &[(String, String)]) -> Result<(), String> {
    let mut faults = Vec::new();
    for (file, text) in files {
        let module = match module_of(file) {
            Ok(Some(module)) => module,
            Ok(None) => continue,
            Err(e) => {
                faults.push(e);
                continue;
            }
        };
        for import in imports(text) {
            if import == "Error" {
                continue;
            }
            match rank(&import) {
                Some(r) if r <= rank(module).unwrap() => {}
                Some(_) => faults.push(format!("{file}: {module} imports crate::{import}, which sits above it")),
                None => faults.push(format!("{file}: {module} imports crate::{import} from the top of the crate")),
            }
        }
    }
    if faults.is_empty() { Ok(()) } else { Err(faults.join("\n")) }
}

fn sources(folder: &Path, prefix: &str, files: &mut Vec<(String, String)>) {
    for entry in std::fs::read_dir(folder).unwrap_or_else(|e| panic!("{}: {e}", folder.display())) {
        let path = entry.unwrap().path();
        let name = format!("{prefix}{}", path.file_name().unwrap().to_string_lossy());
        if path.is_dir() {
            sources(&path, &format!("{name}/"), files);
        } else if name.ends_with(".rs") {
            files.push((name, std::fs::read_to_string(&path).unwrap()));
        }
    }
}

fn file(name: &str, text: &str) -> Vec<(String, String)> {
    vec![(name.to_string(), text.to_string())]
}

// ============================================================================
// The crate
// ============================================================================

#[test]
fn every_module_imports_only_modules_below_it() {
    let mut files = Vec::new();
    sources(&root().join("src"), "", &mut files);
    assert!(files.iter().any(|(name, _)| name == "layout.rs"), "src/layout.rs not found");
    check_layers(&files).unwrap();
}

// ============================================================================
// Planted imports
// ============================================================================

#[test]
fn layout_calling_the_floorplan_fails() {
    let error = check_layers(&file("layout.rs", "pub fn build() { crate::floorplan::build(desc, tech) }")).unwrap_err();
    assert!(error.contains("layout.rs: layout imports crate::floorplan, which sits above it"), "{error}");
}

#[test]
fn primitive_importing_an_emitter_fails() {
    let error = check_layers(&file("primitive/mos.rs", "use crate::emit::boundary;")).unwrap_err();
    assert!(error.contains("primitive imports crate::emit"), "{error}");
}

#[test]
fn grouped_import_is_read() {
    let error = check_layers(&file("desc/mod.rs", "use crate::{Error, geom::Rect, layout::Layout};")).unwrap_err();
    assert!(error.contains("desc imports crate::layout"), "{error}");
    assert!(!error.contains("crate::geom"), "{error}");
}

#[test]
fn import_from_the_top_of_the_crate_fails() {
    let error = check_layers(&file("tech.rs", "let root = crate::pdk_root()?;")).unwrap_err();
    assert!(error.contains("tech imports crate::pdk_root from the top of the crate"), "{error}");
}

#[test]
fn module_outside_the_order_fails() {
    let error = check_layers(&file("study/mod.rs", "use crate::geom::Rect;")).unwrap_err();
    assert!(error.contains("module study has no place in the layer order"), "{error}");
}

#[test]
fn downward_imports_and_the_error_type_pass() {
    check_layers(&file("floorplan/row.rs", "use crate::Error;\nuse crate::layout::Layout;\nuse crate::geom::Rect;")).unwrap();
    check_layers(&file("lib.rs", "pub fn build() { floorplan::build(); crate::emit::gds(); }")).unwrap();
}
