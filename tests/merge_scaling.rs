// ----------------------------------------------------------------------------
// merge_scaling.rs : shape merge times of large cells, printed
// ----------------------------------------------------------------------------

use std::path::PathBuf;
use std::time::Instant;

use thicket::desc::Description;
use thicket::geom::Rect;
use thicket::layout::{Shape, merge_shapes};
use thicket::tech::{Layer, Tech};

fn cell_text(name: &str) -> String {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("cells").join(format!("{name}.toml"));
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

// Build time is drawing and merging. Descriptions go straight to the
// floorplan, because the check refuses devices of this many fingers.
fn measure(title: &str, text: &str, tech: &Tech) -> Result<(), thicket::Error> {
    let desc = Description::parse(text, title)?;

    let start = Instant::now();
    let mut layout = thicket::floorplan::draw(&desc, tech)?;
    let drawn = start.elapsed().as_secs_f64() * 1e3;
    let count = layout.shapes.len();

    let start = Instant::now();
    layout.normalise();
    let merge = start.elapsed().as_secs_f64() * 1e3;

    assert!(layout.shapes.len() < count, "{title}: nothing was merged");
    let build = drawn + merge;
    let per_shape = |ms: f64| ms * 1e3 / count as f64;
    println!(
        "{title}: {count} shapes, build {build:.1} ms ({:.2} us per shape), of which merge {merge:.1} ms ({:.2} us per shape)",
        per_shape(build),
        per_shape(merge)
    );
    Ok(())
}

#[test]
fn merge_times_of_large_cells() -> Result<(), thicket::Error> {
    let tech = Tech::load(&thicket::pdk_root()?, "ihp-sg13g2")?;
    let pair = cell_text("pair_n");
    assert!(pair.contains("fingers = 4"), "pair_n no longer draws 4 fingers a device");
    for fingers in [500, 1000, 2000] {
        let text = pair.replace("fingers = 4", &format!("fingers = {fingers}"));
        measure(&format!("pair of {fingers} fingers"), &text, &tech)?;
    }
    measure("sense amplifier", &cell_text("sense_amp"), &tech)
}

// Rails of one net that all span the cell, each carrying pads inside it that
// must be dropped. Every rail crosses the sweep line at once, which would slow
// a containment search that scanned the shapes across the line.
#[test]
fn merge_times_of_overlapping_rails() {
    for rails in [500, 1000, 2000, 4000] {
        let mut shapes = Vec::new();
        for index in 0..rails {
            let y = index * 400;
            shapes.push(Shape { layer: Layer::Metal2, rect: Rect::new(0, y, 100_000, y + 200), net: Some("VSS".into()) });
            for pad in 0..4 {
                let x = 1000 + pad * 20_000 + (index % 1000) * 10;
                shapes.push(Shape { layer: Layer::Metal2, rect: Rect::new(x, y, x + 300, y + 200), net: Some("VSS".into()) });
            }
        }
        let count = shapes.len();
        let start = Instant::now();
        let merged = merge_shapes(shapes);
        let merge = start.elapsed().as_secs_f64() * 1e3;
        assert_eq!(merged.len(), rails as usize, "only the rails stay");
        println!("{rails} rails spanning the cell: {count} shapes, merge {merge:.1} ms ({:.2} us per shape)", merge * 1e3 / count as f64);
    }
}
