// ----------------------------------------------------------------------------
// shape_merge.rs : joined shapes against the pairwise reference
// ----------------------------------------------------------------------------

mod common;

use std::collections::{BTreeMap, BTreeSet};

use common::*;
use thicket::geom::Rect;
use thicket::layout::{Shape, join_rects, merge_shapes};
use thicket::tech::{Layer, Tech};

// ============================================================================
// Reference: the pairwise scan that merge_shapes replaced
// ============================================================================

// Restarts after every join, so it takes time of the cube of the count
fn reference_join(rects: &mut Vec<Rect>) {
    loop {
        let mut joined = false;
        'scan: for i in 0..rects.len() {
            for j in (i + 1)..rects.len() {
                let (a, b) = (rects[i], rects[j]);
                let column = a.x0 == b.x0 && a.x1 == b.x1 && a.touches(&b);
                let row = a.y0 == b.y0 && a.y1 == b.y1 && a.touches(&b);
                if a.contains(&b) || b.contains(&a) || column || row {
                    rects[i] = a.union(&b);
                    rects.remove(j);
                    joined = true;
                    break 'scan;
                }
            }
        }
        if !joined {
            break;
        }
    }
}

fn reference_merge(shapes: Vec<Shape>) -> Vec<Shape> {
    let mut merged = Vec::new();
    let mut order: Vec<(Layer, Option<String>)> = Vec::new();
    let mut buckets: BTreeMap<(Layer, Option<String>), Vec<Rect>> = BTreeMap::new();
    for shape in shapes {
        let key = (shape.layer, shape.net.clone());
        if !buckets.contains_key(&key) {
            order.push(key.clone());
        }
        buckets.entry(key).or_default().push(shape.rect);
    }
    for key in order {
        let mut rects = buckets.remove(&key).unwrap();
        if !is_cut(key.0) {
            reference_join(&mut rects);
        }
        let mut seen = BTreeSet::new();
        for rect in rects {
            if seen.insert(rect) {
                merged.push(Shape { layer: key.0, rect, net: key.1.clone() });
            }
        }
    }
    merged
}

// ============================================================================
// Helpers
// ============================================================================

fn is_cut(layer: Layer) -> bool {
    matches!(layer, Layer::Cont | Layer::Via1 | Layer::Via2)
}

// Small generator of fixed seed, so that every run sees the same cases
struct Random(u64);

impl Random {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    fn below(&mut self, n: i64) -> i64 {
        (self.next() % n as u64) as i64
    }
}

const GRID: i64 = 40;

// Rectangles on a 40 x 40 grid, with corners often on a coarse pitch so that
// rows, columns and containment turn up often
fn random_rects(random: &mut Random, count: usize) -> Vec<Rect> {
    let corner = |random: &mut Random| if random.below(3) == 0 { random.below(GRID) } else { random.below(GRID / 5) * 5 };
    (0..count)
        .map(|_| {
            let (x, y) = (corner(random), corner(random));
            let (w, h) = (1 + random.below(12), 1 + random.below(12));
            Rect::new(x.min(GRID - 1), y.min(GRID - 1), (x + w).min(GRID), (y + h).min(GRID))
        })
        .collect()
}

// One flag for each unit square of the grid
fn raster(rects: &[Rect]) -> Vec<bool> {
    let mut cells = vec![false; (GRID * GRID) as usize];
    for r in rects {
        for x in r.x0..r.x1 {
            for y in r.y0..r.y1 {
                cells[(x * GRID + y) as usize] = true;
            }
        }
    }
    cells
}

// Exact comparison of two unions on the grid cut by every edge of both sets
fn same_union(a: &[Rect], b: &[Rect]) -> bool {
    let edges = |pick: fn(&Rect) -> [i64; 2]| {
        let mut cuts: Vec<i64> = a.iter().chain(b).flat_map(pick).collect();
        cuts.sort_unstable();
        cuts.dedup();
        cuts
    };
    let xs = edges(|r| [r.x0, r.x1]);
    let ys = edges(|r| [r.y0, r.y1]);
    let paint = |rects: &[Rect]| {
        let (w, h) = (xs.len(), ys.len());
        let at = |cuts: &[i64], v: i64| cuts.binary_search(&v).unwrap();
        let mut count = vec![0i32; w * h];
        for r in rects {
            let (i0, i1, j0, j1) = (at(&xs, r.x0), at(&xs, r.x1), at(&ys, r.y0), at(&ys, r.y1));
            count[i0 * h + j0] += 1;
            count[i1 * h + j0] -= 1;
            count[i0 * h + j1] -= 1;
            count[i1 * h + j1] += 1;
        }
        for i in 0..w {
            for j in 1..h {
                count[i * h + j] += count[i * h + j - 1];
            }
        }
        for i in 1..w {
            for j in 0..h {
                count[i * h + j] += count[(i - 1) * h + j];
            }
        }
        count.into_iter().map(|c| c > 0).collect::<Vec<bool>>()
    };
    paint(a) == paint(b)
}

// Whether any of the three rules still joins two of the rectangles
fn still_joining(rects: &[Rect]) -> Option<(Rect, Rect)> {
    for (i, a) in rects.iter().enumerate() {
        for b in &rects[i + 1..] {
            let column = a.x0 == b.x0 && a.x1 == b.x1 && a.touches(b);
            let row = a.y0 == b.y0 && a.y1 == b.y1 && a.touches(b);
            if a.contains(b) || b.contains(a) || column || row {
                return Some((*a, *b));
            }
        }
    }
    None
}

fn joined(rects: &[Rect]) -> Vec<Rect> {
    let mut rects = rects.to_vec();
    join_rects(&mut rects);
    rects
}

fn sorted(mut rects: Vec<Rect>) -> Vec<Rect> {
    rects.sort();
    rects
}

fn by_bucket(shapes: &[Shape]) -> BTreeMap<(Layer, Option<String>), Vec<Rect>> {
    let mut buckets: BTreeMap<(Layer, Option<String>), Vec<Rect>> = BTreeMap::new();
    for shape in shapes {
        buckets.entry((shape.layer, shape.net.clone())).or_default().push(shape.rect);
    }
    buckets
}

// ============================================================================
// Fixed cases
// ============================================================================

#[test]
fn row_joins() {
    let rects = [Rect::new(0, 0, 10, 5), Rect::new(8, 0, 20, 5), Rect::new(20, 0, 30, 5)];
    assert_eq!(joined(&rects), vec![Rect::new(0, 0, 30, 5)]);
}

#[test]
fn column_joins() {
    let rects = [Rect::new(0, 0, 5, 10), Rect::new(0, 6, 5, 20), Rect::new(0, 20, 5, 30)];
    assert_eq!(joined(&rects), vec![Rect::new(0, 0, 5, 30)]);
}

#[test]
fn containment_joins_both_ways() {
    let (outer, inner) = (Rect::new(0, 0, 20, 20), Rect::new(5, 5, 10, 10));
    assert_eq!(joined(&[outer, inner]), vec![outer]);
    assert_eq!(joined(&[inner, outer]), vec![outer]);
    assert_eq!(joined(&[outer, outer]), vec![outer]);
}

#[test]
fn shared_edge_joins() {
    assert_eq!(joined(&[Rect::new(0, 0, 10, 5), Rect::new(10, 0, 20, 5)]), vec![Rect::new(0, 0, 20, 5)]);
    assert_eq!(joined(&[Rect::new(0, 0, 5, 10), Rect::new(0, 10, 5, 20)]), vec![Rect::new(0, 0, 5, 20)]);
}

#[test]
fn gap_of_one_nanometre_stays_open() {
    let row = [Rect::new(0, 0, 10, 5), Rect::new(11, 0, 20, 5)];
    let column = [Rect::new(0, 0, 5, 10), Rect::new(0, 11, 5, 20)];
    assert_eq!(joined(&row), row.to_vec());
    assert_eq!(joined(&column), column.to_vec());
}

#[test]
fn unequal_sides_stay_apart() {
    // a shared edge of unequal length, a shared corner and a partial overlap
    let cases = [
        [Rect::new(0, 0, 10, 5), Rect::new(10, 0, 20, 6)],
        [Rect::new(0, 0, 10, 10), Rect::new(10, 10, 20, 20)],
        [Rect::new(0, 0, 10, 10), Rect::new(5, 5, 15, 15)],
    ];
    for rects in cases {
        assert_eq!(joined(&rects), rects.to_vec());
    }
}

#[test]
fn order_of_input_does_not_change_a_column() {
    let column = [Rect::new(0, 0, 5, 10), Rect::new(0, 10, 5, 20), Rect::new(0, 20, 5, 30)];
    let mut reversed = column;
    reversed.reverse();
    assert_eq!(joined(&column), vec![Rect::new(0, 0, 5, 30)]);
    assert_eq!(joined(&reversed), joined(&column));

    // two separate columns and a nested pair come back as one set in any order
    let mixed = [
        Rect::new(0, 0, 5, 10),
        Rect::new(20, 0, 25, 10),
        Rect::new(0, 10, 5, 20),
        Rect::new(21, 1, 24, 9),
        Rect::new(20, 10, 25, 12),
    ];
    let mut reversed = mixed;
    reversed.reverse();
    assert_eq!(sorted(joined(&mixed)), sorted(joined(&reversed)));
    assert_eq!(sorted(joined(&mixed)), vec![Rect::new(0, 0, 5, 20), Rect::new(20, 0, 25, 12)]);
}

#[test]
fn joins_chain_through_passes() {
    // the two columns become one row only after each is joined
    let rects = [Rect::new(0, 0, 5, 5), Rect::new(5, 0, 10, 5), Rect::new(0, 5, 5, 10), Rect::new(5, 5, 10, 10)];
    let result = joined(&rects);
    assert_eq!(result.len(), 1);
    assert_eq!(result[0], Rect::new(0, 0, 10, 10));
}

#[test]
fn results_keep_the_place_of_their_first_rectangle() {
    let rects = [Rect::new(50, 0, 60, 5), Rect::new(0, 0, 5, 5), Rect::new(55, 0, 70, 5), Rect::new(1, 1, 2, 2)];
    assert_eq!(joined(&rects), vec![Rect::new(50, 0, 70, 5), Rect::new(0, 0, 5, 5)]);
}

// The innermost comes first, so the outermost takes its place
#[test]
fn nested_rectangles_keep_the_outermost() {
    let inner = Rect::new(4, 4, 6, 6);
    let middle = Rect::new(2, 2, 8, 8);
    let outer = Rect::new(0, 0, 10, 10);
    let apart = Rect::new(20, 0, 23, 3);
    for rects in [[inner, apart, middle, outer], [outer, middle, apart, inner], [apart, middle, inner, outer]] {
        let first_of = |r: Rect| rects.iter().position(|&x| x == r).unwrap();
        let mut expected = vec![(first_of(inner).min(first_of(middle)).min(first_of(outer)), outer), (first_of(apart), apart)];
        expected.sort();
        assert_eq!(joined(&rects), expected.into_iter().map(|(_, r)| r).collect::<Vec<_>>(), "{rects:?}");
    }
}

// Two overlapping containers of one pad, and a pad touching a rail only at its corner
#[test]
fn pad_under_two_containers_and_a_corner_touch() {
    let left = Rect::new(0, 0, 10, 4);
    let right = Rect::new(5, 2, 20, 30);
    let pad = Rect::new(6, 2, 9, 4);
    for rects in [vec![pad, left, right], vec![right, left, pad]] {
        let result = joined(&rects);
        assert_eq!(sorted(result.clone()), sorted(vec![left, right]), "{rects:?}");
    }
    let rail = Rect::new(0, 0, 10, 2);
    let corner = Rect::new(10, 2, 12, 4);
    assert_eq!(sorted(joined(&[corner, rail])), sorted(vec![rail, corner]));
}

#[test]
fn cuts_stay_as_drawn() {
    let via = |x0: i64| Shape { layer: Layer::Via1, rect: Rect::new(x0, 0, x0 + 10, 10), net: Some("A".into()) };
    let metal = |x0: i64| Shape { layer: Layer::Metal1, rect: Rect::new(x0, 0, x0 + 10, 10), net: Some("A".into()) };
    let shapes = vec![via(10), metal(0), via(0), via(10), metal(10)];
    let merged = merge_shapes(shapes);
    let expected = vec![via(10), via(0), Shape { layer: Layer::Metal1, rect: Rect::new(0, 0, 20, 10), net: Some("A".into()) }];
    assert_eq!(merged, expected);
}

// ============================================================================
// Random cases
// ============================================================================

#[test]
fn random_rectangles_keep_their_union() {
    let mut random = Random(0x5eed_0001);
    let mut differing = 0;
    for case in 0..3000 {
        let rects = random_rects(&mut random, 1 + case % 40);
        let result = joined(&rects);
        assert!(raster(&result) == raster(&rects), "case {case}: union changed\n{rects:?}\n{result:?}");
        if let Some((a, b)) = still_joining(&result) {
            panic!("case {case}: {a:?} and {b:?} still join\n{rects:?}");
        }
        assert_eq!(result, joined(&rects), "case {case}: two runs differ");

        let mut reference = rects.clone();
        reference_join(&mut reference);
        assert!(raster(&reference) == raster(&result), "case {case}: the reference has another union");
        differing += usize::from(sorted(reference) != sorted(result.clone()));
    }
    println!("random cases whose fixpoint differs from the reference's: {differing} of 3000");
}

#[test]
fn random_shapes_keep_their_union_per_layer_and_net() {
    let mut random = Random(0x5eed_0002);
    let layers = [Layer::Metal1, Layer::Via1, Layer::Metal2];
    let nets = [Some("A".to_string()), Some("B".to_string()), None];
    for case in 0..500 {
        let rects = random_rects(&mut random, 60);
        let shapes: Vec<Shape> = rects
            .into_iter()
            .map(|rect| Shape { layer: layers[random.below(3) as usize], rect, net: nets[random.below(3) as usize].clone() })
            .collect();
        let merged = merge_shapes(shapes.clone());
        let (before, after) = (by_bucket(&shapes), by_bucket(&merged));
        assert_eq!(before.keys().collect::<Vec<_>>(), after.keys().collect::<Vec<_>>(), "case {case}");
        for (key, rects) in &before {
            let result = &after[key];
            assert!(raster(rects) == raster(result), "case {case}: union of {key:?} changed");
            if is_cut(key.0) {
                let mut seen = BTreeSet::new();
                let drawn: Vec<Rect> = rects.iter().copied().filter(|r| seen.insert(*r)).collect();
                assert_eq!(&drawn, result, "case {case}: cuts of {key:?} changed");
            } else if let Some((a, b)) = still_joining(result) {
                panic!("case {case}: {a:?} and {b:?} of {key:?} still join");
            }
        }
    }
}

// ============================================================================
// Cells under cells/ against the reference
// ============================================================================

#[test]
fn cells_merge_as_the_reference_does() {
    let tech = Tech::load(&thicket::pdk_root().unwrap_or_else(|e| panic!("{e}")), "ihp-sg13g2").unwrap_or_else(|e| panic!("{e}"));
    let mut faults = Vec::new();
    for path in descriptions() {
        let desc = thicket::desc::Description::read(&path).unwrap_or_else(|e| panic!("{e}"));
        let drawn = thicket::floorplan::draw(&desc, &tech).unwrap_or_else(|e| panic!("{e}"));
        let cell = drawn.name.clone();
        let merged = merge_shapes(drawn.shapes.clone());
        let reference = reference_merge(drawn.shapes.clone());

        // every layer and net keeps its union, and nothing joins further
        let (before, after) = (by_bucket(&drawn.shapes), by_bucket(&merged));
        for (key, rects) in &before {
            if !same_union(rects, &after[key]) {
                faults.push(format!("{cell}: union of {key:?} changed"));
            }
            if let Some((a, b)) = still_joining(&after[key]).filter(|_| !is_cut(key.0)) {
                faults.push(format!("{cell}: {a:?} and {b:?} of {key:?} still join"));
            }
        }

        // the same shapes as the reference, in the same order
        let set = |shapes: &[Shape]| shapes.iter().map(|s| (s.layer, s.net.clone(), s.rect)).collect::<BTreeSet<_>>();
        let (ours, theirs) = (set(&merged), set(&reference));
        for only in ours.difference(&theirs) {
            faults.push(format!("{cell}: {only:?} is not in the reference"));
        }
        for only in theirs.difference(&ours) {
            faults.push(format!("{cell}: {only:?} of the reference is missing"));
        }
        if merged != reference && ours == theirs {
            faults.push(format!("{cell}: the shapes of the reference come in another order"));
        }

        // the obstructions of the LEF view join all nets of a metal but its pins
        for layer in [Layer::Metal1, Layer::Metal2, Layer::Metal3] {
            let is_pin = |rect: &Rect| drawn.pins.iter().any(|p| p.layer == layer && p.rect == *rect);
            let rects: Vec<Rect> = merged.iter().filter(|s| s.layer == layer && !is_pin(&s.rect)).map(|s| s.rect).collect();
            let mut reference = rects.clone();
            reference_join(&mut reference);
            if joined(&rects) != reference {
                faults.push(format!("{cell}: obstructions on {layer:?} differ from the reference's"));
            }
        }

        // and so the same GDS bytes, which are also those of a plain build
        let gds = |shapes: Vec<Shape>| {
            let mut layout = drawn.clone();
            layout.shapes = shapes;
            layout.move_to_origin();
            thicket::emit::gds(&layout, &tech).unwrap_or_else(|e| panic!("{e}"))
        };
        let bytes = gds(merged.clone());
        if bytes != gds(reference) {
            faults.push(format!("{cell}: GDS differs from the reference's"));
        }
        if bytes != thicket::build(&path).unwrap_or_else(|e| panic!("{e}")).views.gds {
            faults.push(format!("{cell}: GDS differs from that of thicket::build"));
        }
        println!("{cell}: {} shapes drawn, {} merged", drawn.shapes.len(), merged.len());
    }
    assert!(faults.is_empty(), "{}", faults.join("\n"));
}
