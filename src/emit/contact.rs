// ----------------------------------------------------------------------------
// contact.rs : cuts written as arrays of contact cells
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use gds21::{GdsArrayRef, GdsElement, GdsPoint, GdsStruct, GdsStructRef};

use super::{boundary, stamp};
use crate::Error;
use crate::geom::Rect;
use crate::tech::{Layer, Purpose, Rules, Tech};

// One cell per cut layer, holding one cut with its lower left corner at the
// origin. The names begin with an underscore, which no description may give
// a cell, and the cells are written alike in every library, so that a merged
// library holds each once.
pub const CONTACT_CELLS: [(Layer, &str); 3] = [(Layer::Cont, "_thicket_cont"), (Layer::Via1, "_thicket_via1"), (Layer::Via2, "_thicket_via2")];

pub(super) struct ContactCell {
    pub(super) layer: Layer,
    name: &'static str,
    size: i64,
    pitch: i64,
    // lower left corners, as (y, x)
    pub(super) corners: BTreeSet<(i64, i64)>,
    // referenced from some cell of the library
    pub(super) used: bool,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(super) struct Array {
    x: i64,
    y: i64,
    columns: i64,
    rows: i64,
    step_x: i64,
    step_y: i64,
}

impl ContactCell {
    pub(super) fn new(layer: Layer, name: &'static str, rules: &Rules) -> ContactCell {
        let (size, space) = match layer {
            Layer::Cont => (rules.cont_size, rules.cont_space),
            Layer::Via1 => (rules.via1_size, rules.via1_space),
            _ => (rules.vian_size, rules.vian_space),
        };
        ContactCell { layer, name, size, pitch: size + space, corners: BTreeSet::new(), used: false }
    }

    pub(super) fn fits(&self, rect: &Rect) -> bool {
        rect.width() == self.size && rect.height() == self.size
    }

    pub(super) fn cell(&self, tech: &Tech) -> Result<GdsStruct, Error> {
        let (layer, datatype) = tech.gds_layer(self.layer, Purpose::Drawing)?;
        let mut cell = GdsStruct::new(self.name);
        cell.dates = stamp();
        let square = boundary(layer, datatype, &Rect::new(0, 0, self.size, self.size)).map_err(|reason| Error::new(self.name, "gds", reason))?;
        cell.elems.push(square);
        Ok(cell)
    }

    pub(super) fn reference(&self, array: &Array) -> Result<GdsElement, String> {
        let point = |x: i64, y: i64| -> Result<GdsPoint, String> {
            match (i32::try_from(x), i32::try_from(y)) {
                (Ok(x), Ok(y)) => Ok(GdsPoint::new(x, y)),
                _ => Err(format!("{} array at ({x}, {y}) nm is off the GDS grid range", self.layer.kit_name())),
            }
        };
        if array.columns == 1 && array.rows == 1 {
            return Ok(GdsElement::GdsStructRef(GdsStructRef { name: self.name.to_string(), xy: point(array.x, array.y)?, ..Default::default() }));
        }

        // A single row or column still gets a nonzero step on its other axis,
        // because some readers divide the lattice vector by the count
        let step_x = if array.columns > 1 { array.step_x } else { self.pitch };
        let step_y = if array.rows > 1 { array.step_y } else { self.pitch };
        let count = |n: i64| i16::try_from(n).map_err(|_| format!("{} array of {n} cuts is too long for one GDS reference", self.layer.kit_name()));
        Ok(GdsElement::GdsArrayRef(GdsArrayRef {
            name: self.name.to_string(),
            xy: [
                point(array.x, array.y)?,
                point(array.x + array.columns * step_x, array.y)?,
                point(array.x, array.y + array.rows * step_y)?,
            ],
            cols: count(array.columns)?,
            rows: count(array.rows)?,
            ..Default::default()
        }))
    }
}

impl Array {
    fn transposed(self) -> Array {
        Array { x: self.y, y: self.x, columns: self.rows, rows: self.columns, step_x: self.step_y, step_y: self.step_x }
    }
}

// Corners, given as (y, x), covered by arrays of one step in x and one in y.
// Runs are formed along x and stacked along y, and also the other way about,
// and the shorter list is kept.
pub(super) fn arrays(corners: &BTreeSet<(i64, i64)>) -> Vec<Array> {
    let by_rows = stack(runs(corners));
    let turned: BTreeSet<(i64, i64)> = corners.iter().map(|&(y, x)| (x, y)).collect();
    let by_columns: Vec<Array> = stack(runs(&turned)).into_iter().map(Array::transposed).collect();
    let mut chosen = if by_columns.len() < by_rows.len() { by_columns } else { by_rows };
    chosen.sort_by_key(|a| (a.y, a.x, a.rows, a.columns));
    chosen
}

// Runs of one step along x, row by row
fn runs(corners: &BTreeSet<(i64, i64)>) -> Vec<Array> {
    let mut rows: BTreeMap<i64, Vec<i64>> = BTreeMap::new();
    for &(y, x) in corners {
        rows.entry(y).or_default().push(x);
    }
    let mut found = Vec::new();
    for (y, xs) in rows {
        let mut i = 0;
        while i < xs.len() {
            let step = if i + 1 < xs.len() { xs[i + 1] - xs[i] } else { 0 };
            let mut count = 1;
            while i + count < xs.len() && xs[i + count] - xs[i + count - 1] == step {
                count += 1;
            }
            found.push(Array { x: xs[i], y, columns: count as i64, rows: 1, step_x: if count > 1 { step } else { 0 }, step_y: 0 });
            i += count;
        }
    }
    found
}

// Runs of one start, length and step, stacked at one step along y
fn stack(runs: Vec<Array>) -> Vec<Array> {
    let mut shapes: BTreeMap<(i64, i64, i64), Vec<i64>> = BTreeMap::new();
    for run in runs {
        shapes.entry((run.x, run.columns, run.step_x)).or_default().push(run.y);
    }
    let mut found = Vec::new();
    for ((x, columns, step_x), ys) in shapes {
        let mut i = 0;
        while i < ys.len() {
            let step = if i + 1 < ys.len() { ys[i + 1] - ys[i] } else { 0 };
            let mut count = 1;
            while i + count < ys.len() && ys[i + count] - ys[i + count - 1] == step {
                count += 1;
            }
            found.push(Array { x, y: ys[i], columns, rows: count as i64, step_x, step_y: if count > 1 { step } else { 0 } });
            i += count;
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    fn expanded(arrays: &[Array]) -> Vec<(i64, i64)> {
        let mut corners: Vec<(i64, i64)> = arrays
            .iter()
            .flat_map(|a| (0..a.rows).flat_map(move |j| (0..a.columns).map(move |i| (a.y + j * a.step_y, a.x + i * a.step_x))))
            .collect();
        corners.sort();
        corners
    }

    #[test]
    fn arrays_cover_every_corner_once() {
        let lattice: BTreeSet<(i64, i64)> = (0..4).flat_map(|j| (0..3).map(move |i| (100 + 380 * j, 50 + 500 * i))).collect();
        assert_eq!(arrays(&lattice), [Array { x: 50, y: 100, columns: 3, rows: 4, step_x: 500, step_y: 380 }]);

        let column: BTreeSet<(i64, i64)> = (0..5).map(|j| (340 * j, 0)).collect();
        assert_eq!(arrays(&column).len(), 1);

        let mut mixed = lattice.clone();
        mixed.extend([(7, 9), (100, 1550), (480, 1550), (5000, -20), (5000, 400), (5020, 400)]);
        let found = arrays(&mixed);
        assert_eq!(expanded(&found), mixed.iter().copied().collect::<Vec<_>>());
        assert!(found.len() < mixed.len() / 2, "{found:?}");
    }
}
