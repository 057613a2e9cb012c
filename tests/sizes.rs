// ----------------------------------------------------------------------------
// sizes.rs : size limits of views and merged blocks
// ----------------------------------------------------------------------------

mod common;

use std::ffi::OsStr;
use std::path::Path;
use std::process::Command;

use common::*;
use thicket::VIEW_LIMIT;

// Sense amplifier GDS at the first sizing, so that the sizing can double its fingers
const AMPLIFIER_GDS_LIMIT: usize = 25 * 1024;

fn thicket<I: AsRef<OsStr>>(args: impl IntoIterator<Item = I>) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_thicket")).args(args).output().expect("thicket runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).to_string())
}

fn merge(out: &Path) -> (bool, String) {
    thicket([OsStr::new("merge"), OsStr::new("--out"), out.as_os_str()])
}

// ============================================================================
// Limits
// ============================================================================

#[test]
fn size_limit_refuses_at_and_over_50_kb() {
    assert_eq!(VIEW_LIMIT, 51_200);
    assert!(thicket::check_view_size("cell", "gds", VIEW_LIMIT - 1).is_ok());
    for bytes in [VIEW_LIMIT, VIEW_LIMIT + 1] {
        let error = thicket::check_view_size("cell", "gds", bytes).expect_err("a view at or over the limit passed");
        assert!(error.to_string().contains(&bytes.to_string()), "{error}");
    }
}

#[test]
fn every_view_is_under_50_kb() {
    for built in build_all() {
        let v = &built.views;
        for (kind, size) in [("spice", v.spice.len()), ("gds", v.gds.len()), ("lef", v.lef.len())] {
            thicket::check_view_size(&v.name, kind, size).unwrap_or_else(|e| panic!("{e}"));
        }
    }
}

#[test]
fn amplifier_gds_is_under_25_kb() {
    let built = thicket::build(&root().join("cells/sense_amp.toml")).unwrap_or_else(|e| panic!("{e}"));
    let bytes = built.views.gds.len();
    assert!(bytes < AMPLIFIER_GDS_LIMIT, "sense_amp GDS is {bytes} bytes; it must stay under {AMPLIFIER_GDS_LIMIT} bytes (25 KB)");
}

// ============================================================================
// Merged blocks
// ============================================================================

#[test]
fn every_merged_block_is_under_50_kb() {
    let out = scratch("sizes_blocks");
    let mut args = vec![OsStr::new("build").to_os_string()];
    args.extend(descriptions().into_iter().map(|p| p.into_os_string()));
    args.extend([OsStr::new("--out").to_os_string(), out.clone().into_os_string()]);
    let (ok, message) = thicket(&args);
    assert!(ok, "{message}");
    let (ok, message) = merge(&out);
    assert!(ok, "{message}");

    let mut blocks: Vec<String> = descriptions().iter().map(|p| thicket::desc::Description::read(p).unwrap().cell.block()).collect();
    blocks.sort();
    blocks.dedup();
    assert!(blocks.len() >= 2, "{blocks:?}");
    for block in blocks {
        for kind in ["spice", "gds", "lef"] {
            let path = out.join(format!("{block}.{kind}"));
            let bytes = std::fs::metadata(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display())).len() as usize;
            thicket::check_view_size(&path.display().to_string(), kind, bytes).unwrap_or_else(|e| panic!("{e}"));
        }
    }
}

// The cell's SPICE view is padded with comment lines so that the merged
// SPICE of its block comes to the limit less one, the limit and one more
#[test]
fn merge_refuses_a_block_at_and_over_50_kb() {
    let out = scratch("sizes_merge_limit");
    let description = root().join("cells/mos_n.toml");
    let (ok, message) = thicket([OsStr::new("build"), description.as_os_str(), OsStr::new("--out"), out.as_os_str()]);
    assert!(ok, "{message}");
    let view = out.join("spice/mos_n.spice");
    let text = std::fs::read_to_string(&view).unwrap();
    let (ok, message) = merge(&out);
    assert!(ok, "{message}");
    let merged = out.join("primitives.spice");
    let overhead = std::fs::read_to_string(&merged).unwrap().len() - text.len();

    for target in [VIEW_LIMIT - 1, VIEW_LIMIT, VIEW_LIMIT + 1] {
        let mut padded = text.clone();
        while padded.len() + overhead < target {
            let length = (target - padded.len() - overhead).min(80);
            padded.push_str(&("*".repeat(length - 1) + "\n"));
        }
        assert_eq!(padded.len() + overhead, target);
        std::fs::write(&view, &padded).unwrap();
        for kind in ["spice", "gds", "lef"] {
            let _ = std::fs::remove_file(out.join(format!("primitives.{kind}")));
        }
        let (ok, message) = merge(&out);
        if target < VIEW_LIMIT {
            assert!(ok, "{target} bytes: {message}");
            assert_eq!(std::fs::metadata(&merged).unwrap().len() as usize, target);
        } else {
            assert!(!ok, "a merged block of {target} bytes was written");
            assert!(message.contains(&merged.display().to_string()) && message.contains(&target.to_string()), "{message}");
            assert!(!merged.exists() && !out.join("primitives.gds").exists(), "files were written for {target} bytes");
        }
    }
}
