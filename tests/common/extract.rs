// ----------------------------------------------------------------------------
// extract.rs : gates, diffusions and nets read back from GDS
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use thicket::desc::MosType;
use thicket::emit::DEVICE_ATTRIBUTE;
use thicket::geom::Rect;
use thicket::tech::{Layer, Purpose, Tech};

const METALS: [Layer; 3] = [Layer::Metal1, Layer::Metal2, Layer::Metal3];

// ============================================================================
// Shapes of one cell
// ============================================================================

pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

pub struct Drawn {
    pub shapes: BTreeMap<Layer, Vec<Rect>>,
    // device property of each GatPoly shape, in the order of shapes[GatPoly]
    pub poly_devices: Vec<Option<String>>,
    pub labels: Vec<Label>,
}

impl Drawn {
    pub fn read(gds: &[u8], tech: &Tech) -> Result<Drawn, String> {
        let library = flatten(gds)?;
        let mut drawing = BTreeMap::new();
        for layer in Layer::ALL {
            drawing.insert(tech.gds_layer(layer, Purpose::Drawing).map_err(|e| e.to_string())?, layer);
        }
        let mut text = BTreeMap::new();
        for metal in METALS {
            for purpose in [Purpose::Drawing, Purpose::Pin, Purpose::Text] {
                text.insert(tech.gds_layer(metal, purpose).map_err(|e| e.to_string())?, metal);
            }
        }

        let mut drawn = Drawn { shapes: BTreeMap::new(), poly_devices: Vec::new(), labels: Vec::new() };
        for element in &library.structs[0].elems {
            match element {
                gds21::GdsElement::GdsBoundary(b) => {
                    let Some(&layer) = drawing.get(&(b.layer, b.datatype)) else { continue };
                    let rect = read_rectangle(&b.xy).ok_or(format!("boundary on {} is not a rectangle", layer.kit_name()))?;
                    drawn.shapes.entry(layer).or_default().push(rect);
                    if layer == Layer::GatPoly {
                        let device = b.properties.iter().find(|p| p.attr == DEVICE_ATTRIBUTE).map(|p| p.value.clone());
                        drawn.poly_devices.push(device);
                    }
                }
                gds21::GdsElement::GdsTextElem(t) => {
                    if let Some(&layer) = text.get(&(t.layer, t.texttype)) {
                        drawn.labels.push(Label { text: t.string.clone(), layer, x: t.xy.x as i64, y: t.xy.y as i64 });
                    }
                }
                other => return Err(format!("element {other:?} is not read; the reader takes boundaries, labels and references")),
            }
        }
        Ok(drawn)
    }

    pub fn rects(&self, layer: Layer) -> &[Rect] {
        self.shapes.get(&layer).map(|v| v.as_slice()).unwrap_or(&[])
    }
}

pub fn read_rectangle(points: &[gds21::GdsPoint]) -> Option<Rect> {
    if points.len() != 5 || points[0] != points[4] {
        return None;
    }
    let xs: Vec<i64> = points.iter().map(|p| p.x as i64).collect();
    let ys: Vec<i64> = points.iter().map(|p| p.y as i64).collect();
    let rect = Rect::new(*xs.iter().min()?, *ys.iter().min()?, *xs.iter().max()?, *ys.iter().max()?);
    let twice: i64 = points.windows(2).map(|w| w[0].x as i64 * w[1].y as i64 - w[1].x as i64 * w[0].y as i64).sum();
    (rect.area() > 0 && rect.area() * 2 == twice.abs()).then_some(rect)
}

// ============================================================================
// References
// ============================================================================

// The one top cell of a library, with each reference replaced by the
// boundaries of the cell it places. A referenced cell may hold boundaries and
// references of its own, down to a fixed depth, but no labels; a placement
// may mirror and turn by multiples of 90 degrees but not magnify; anything
// else is refused.
pub fn flatten(gds: &[u8]) -> Result<gds21::GdsLibrary, String> {
    let mut library = gds21::GdsLibrary::from_bytes(gds).map_err(|e| format!("GDS not readable: {e:?}"))?;
    let mut cells: BTreeMap<String, &gds21::GdsStruct> = BTreeMap::new();
    for cell in &library.structs {
        if cells.insert(cell.name.clone(), cell).is_some() {
            return Err(format!("GDS holds two cells named {}", cell.name));
        }
    }
    let referenced: BTreeSet<&str> = library
        .structs
        .iter()
        .flat_map(|c| &c.elems)
        .filter_map(|e| match e {
            gds21::GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
            gds21::GdsElement::GdsArrayRef(r) => Some(r.name.as_str()),
            _ => None,
        })
        .collect();
    let tops: Vec<&gds21::GdsStruct> = library.structs.iter().filter(|c| !referenced.contains(c.name.as_str())).collect();
    if tops.len() != 1 {
        return Err(format!("GDS holds {} top cells; a cell view holds one", tops.len()));
    }
    let top = tops[0];

    let mut elems = Vec::new();
    for element in &top.elems {
        match element {
            gds21::GdsElement::GdsBoundary(_) | gds21::GdsElement::GdsTextElem(_) => elems.push(element.clone()),
            _ => elems.extend(placed(&cells, element, 1)?.into_iter().map(gds21::GdsElement::GdsBoundary)),
        }
    }

    let mut flat = top.clone();
    flat.elems = elems;
    library.structs = vec![flat];
    Ok(library)
}

// References nest at most this deep: a half cell that places contact cells
const DEPTH: usize = 2;

// Boundaries that one reference places, in the coordinates of the cell that holds it
fn placed(cells: &BTreeMap<String, &gds21::GdsStruct>, element: &gds21::GdsElement, depth: usize) -> Result<Vec<gds21::GdsBoundary>, String> {
    let (name, strans, origins) = match element {
        gds21::GdsElement::GdsStructRef(r) => (&r.name, &r.strans, vec![(r.xy.x as i64, r.xy.y as i64)]),
        gds21::GdsElement::GdsArrayRef(r) => (&r.name, &r.strans, lattice(r)?),
        other => return Err(format!("element {other:?} is not read; the reader takes boundaries, labels and references")),
    };
    if depth > DEPTH {
        return Err(format!("reference to {name} nests deeper than {DEPTH} levels"));
    }
    let cell = cells.get(name).ok_or(format!("reference to cell {name}, which the GDS does not hold"))?;
    let turn = Turn::read(strans.as_ref()).map_err(|e| format!("reference to {name}: {e}"))?;
    let mut inside = Vec::new();
    for child in &cell.elems {
        match child {
            gds21::GdsElement::GdsBoundary(b) => inside.push(b.clone()),
            gds21::GdsElement::GdsStructRef(_) | gds21::GdsElement::GdsArrayRef(_) => inside.extend(placed(cells, child, depth + 1)?),
            _ => return Err(format!("cell {name} holds {child:?}; a referenced cell may hold boundaries and references only")),
        }
    }
    let mut boundaries = Vec::new();
    for b in &inside {
        for &(x, y) in &origins {
            let mut moved = b.clone();
            moved.xy = b.xy.iter().map(|p| turn.place(p, x, y)).collect::<Result<_, _>>()?;
            boundaries.push(moved);
        }
    }
    Ok(boundaries)
}

// Origins of every instance of an array reference
fn lattice(array: &gds21::GdsArrayRef) -> Result<Vec<(i64, i64)>, String> {
    let (columns, rows) = (array.cols as i64, array.rows as i64);
    if columns < 1 || rows < 1 {
        return Err(format!("array of {} has {columns} columns and {rows} rows", array.name));
    }
    let [origin, column_end, row_end] = &array.xy;
    let (x0, y0) = (origin.x as i64, origin.y as i64);
    let column = (column_end.x as i64 - x0, column_end.y as i64 - y0);
    let row = (row_end.x as i64 - x0, row_end.y as i64 - y0);
    if column.0 % columns != 0 || column.1 % columns != 0 || row.0 % rows != 0 || row.1 % rows != 0 {
        return Err(format!("array of {} has steps off the database grid", array.name));
    }
    let (column, row) = ((column.0 / columns, column.1 / columns), (row.0 / rows, row.1 / rows));
    let mut origins = Vec::new();
    for j in 0..rows {
        for i in 0..columns {
            origins.push((x0 + i * column.0 + j * row.0, y0 + i * column.1 + j * row.1));
        }
    }
    Ok(origins)
}

// Mirror about x, then a counter-clockwise turn of quarter turns
struct Turn {
    mirrored: bool,
    quarters: u8,
}

impl Turn {
    fn read(strans: Option<&gds21::GdsStrans>) -> Result<Turn, String> {
        let Some(s) = strans else { return Ok(Turn { mirrored: false, quarters: 0 }) };
        if s.abs_mag || s.abs_angle {
            return Err("absolute magnification or angle is not read".into());
        }
        if s.mag.is_some_and(|m| m != 1.0) {
            return Err(format!("magnification {} is not read", s.mag.unwrap()));
        }
        let angle = s.angle.unwrap_or(0.0);
        let quarters = match angle {
            a if a == 0.0 => 0,
            a if a == 90.0 => 1,
            a if a == 180.0 => 2,
            a if a == 270.0 => 3,
            _ => return Err(format!("angle {angle} is not a multiple of 90 degrees from 0 to 270")),
        };
        Ok(Turn { mirrored: s.reflected, quarters })
    }

    fn place(&self, point: &gds21::GdsPoint, dx: i64, dy: i64) -> Result<gds21::GdsPoint, String> {
        let (x, mut y) = (point.x as i64, point.y as i64);
        if self.mirrored {
            y = -y;
        }
        let (x, y) = match self.quarters {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        match (i32::try_from(x + dx), i32::try_from(y + dy)) {
            (Ok(x), Ok(y)) => Ok(gds21::GdsPoint::new(x, y)),
            _ => Err(format!("placed point ({}, {}) is off the GDS range", x + dx, y + dy)),
        }
    }
}

// ============================================================================
// Region arithmetic on a compressed grid
// ============================================================================

struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    covered: Vec<Vec<bool>>,
}

impl Grid {
    fn new(rects: &[Rect], extra: &[Rect]) -> Grid {
        let mut xs: BTreeSet<i64> = BTreeSet::new();
        let mut ys: BTreeSet<i64> = BTreeSet::new();
        for r in rects.iter().chain(extra) {
            xs.extend([r.x0, r.x1]);
            ys.extend([r.y0, r.y1]);
        }
        // one free margin all round, so that a flood can start outside
        if let (Some(&x0), Some(&x1), Some(&y0), Some(&y1)) = (xs.first(), xs.last(), ys.first(), ys.last()) {
            xs.extend([x0 - 1, x1 + 1]);
            ys.extend([y0 - 1, y1 + 1]);
        }
        let xs: Vec<i64> = xs.into_iter().collect();
        let ys: Vec<i64> = ys.into_iter().collect();
        let columns = xs.len().saturating_sub(1);
        let rows = ys.len().saturating_sub(1);
        let mut covered = vec![vec![false; rows]; columns];
        for r in rects {
            for i in xs.partition_point(|&x| x < r.x0)..xs.partition_point(|&x| x < r.x1) {
                for j in ys.partition_point(|&y| y < r.y0)..ys.partition_point(|&y| y < r.y1) {
                    covered[i][j] = true;
                }
            }
        }
        Grid { xs, ys, covered }
    }

    fn cells(&self, r: &Rect) -> impl Iterator<Item = (usize, usize)> + '_ {
        let columns = self.xs.partition_point(|&x| x < r.x0)..self.xs.partition_point(|&x| x < r.x1);
        let rows = self.ys.partition_point(|&y| y < r.y0)..self.ys.partition_point(|&y| y < r.y1);
        columns.flat_map(move |i| rows.clone().map(move |j| (i, j)))
    }
}

// Area and perimeter of a union of rectangles
pub fn union_measure(rects: &[Rect]) -> (i64, i64) {
    let grid = Grid::new(rects, &[]);
    let (columns, rows) = (grid.covered.len(), grid.covered.first().map_or(0, |c| c.len()));
    let free = |i: isize, j: isize| i < 0 || j < 0 || i as usize >= columns || j as usize >= rows || !grid.covered[i as usize][j as usize];
    let (mut area, mut perimeter) = (0, 0);
    for i in 0..columns {
        for j in 0..rows {
            if !grid.covered[i][j] {
                continue;
            }
            let (w, h) = (grid.xs[i + 1] - grid.xs[i], grid.ys[j + 1] - grid.ys[j]);
            area += w * h;
            let (i, j) = (i as isize, j as isize);
            perimeter += h * (free(i - 1, j) as i64 + free(i + 1, j) as i64) + w * (free(i, j - 1) as i64 + free(i, j + 1) as i64);
        }
    }
    (area, perimeter)
}

// Whether the union of rects covers the target completely
pub fn covers(rects: &[Rect], target: &Rect) -> bool {
    let grid = Grid::new(rects, std::slice::from_ref(target));
    grid.cells(target).all(|(i, j)| grid.covered[i][j])
}

// Whether the union of rects shuts the target off from the outside
pub fn encloses(rects: &[Rect], target: &Rect) -> bool {
    let grid = Grid::new(rects, std::slice::from_ref(target));
    let (columns, rows) = (grid.covered.len(), grid.covered.first().map_or(0, |c| c.len()));
    if columns == 0 || rows == 0 {
        return false;
    }
    let mut reached = vec![vec![false; rows]; columns];
    let mut stack = vec![(0usize, 0usize)];
    reached[0][0] = true;
    while let Some((i, j)) = stack.pop() {
        let mut next = Vec::new();
        if i > 0 {
            next.push((i - 1, j));
        }
        if j > 0 {
            next.push((i, j - 1));
        }
        if i + 1 < columns {
            next.push((i + 1, j));
        }
        if j + 1 < rows {
            next.push((i, j + 1));
        }
        for (a, b) in next {
            if !reached[a][b] && !grid.covered[a][b] {
                reached[a][b] = true;
                stack.push((a, b));
            }
        }
    }
    grid.cells(target).all(|(i, j)| !reached[i][j])
}

// Shapes of one layer join when they overlap or share an edge of positive length
pub fn joined(a: &Rect, b: &Rect) -> bool {
    let x = a.x1.min(b.x1) - a.x0.max(b.x0);
    let y = a.y1.min(b.y1) - a.y0.max(b.y0);
    (x > 0 && y >= 0) || (x >= 0 && y > 0)
}

// A diffusion piece borders a gate along the gate's source or drain edge
pub fn borders(piece: &Rect, gate: &Rect) -> bool {
    let y = piece.y1.min(gate.y1) - piece.y0.max(gate.y0);
    y > 0 && (piece.x1 == gate.x0 || piece.x0 == gate.x1)
}

fn subtract(rect: Rect, cuts: &[Rect]) -> Vec<Rect> {
    let mut pieces = vec![rect];
    for cut in cuts {
        let mut next = Vec::new();
        for p in pieces {
            let Some(c) = p.intersect(cut) else {
                next.push(p);
                continue;
            };
            let parts = [
                Rect::new(p.x0, p.y0, c.x0, p.y1),
                Rect::new(c.x1, p.y0, p.x1, p.y1),
                Rect::new(c.x0, p.y0, c.x1, c.y0),
                Rect::new(c.x0, c.y1, c.x1, p.y1),
            ];
            next.extend(parts.into_iter().filter(|r| r.area() > 0));
        }
        pieces = next;
    }
    pieces
}

// ============================================================================
// Connectivity
// ============================================================================

struct Sets(Vec<usize>);

impl Sets {
    fn find(&mut self, mut a: usize) -> usize {
        while self.0[a] != a {
            self.0[a] = self.0[self.0[a]];
            a = self.0[a];
        }
        a
    }
    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.0[a.max(b)] = a.min(b);
        }
    }
}

pub struct Gate {
    pub device: Option<String>,
    pub mos: MosType,
    pub rect: Rect,
    pub net: usize,
}

pub struct Piece {
    pub rect: Rect,
    pub net: usize,
    // connected diffusion, not counting what metal joins
    pub region: usize,
    pub in_psd: bool,
    pub in_nwell: bool,
}

pub struct Extraction {
    pub drawn: Drawn,
    pub gates: Vec<Gate>,
    pub pieces: Vec<Piece>,
    pub labels: BTreeMap<String, usize>,
    // nwell region of each NWell shape
    pub wells: Vec<usize>,
}

impl Extraction {
    pub fn read(gds: &[u8], tech: &Tech) -> Result<Extraction, String> {
        let drawn = Drawn::read(gds, tech)?;
        let active = drawn.rects(Layer::Activ);
        let poly = drawn.rects(Layer::GatPoly);
        let psd = drawn.rects(Layer::PSd);
        let nwell = drawn.rects(Layer::NWell);

        // gates, where poly crosses active from edge to edge
        let mut gate_rects: Vec<(Rect, usize)> = Vec::new();
        for a in active {
            for (k, p) in poly.iter().enumerate() {
                let Some(gate) = a.intersect(p) else { continue };
                if gate.y0 != a.y0 || gate.y1 != a.y1 || p.y0 >= a.y0 || p.y1 <= a.y1 {
                    return Err(format!("poly {p} does not cross active {a} cleanly"));
                }
                gate_rects.push((gate, k));
            }
        }
        let cuts: Vec<Rect> = gate_rects.iter().map(|(r, _)| *r).collect();
        let piece_rects: Vec<Rect> = active.iter().flat_map(|a| subtract(*a, &cuts)).collect();

        // nodes: diffusion pieces, poly, then the three metals
        let mut offsets = vec![0, piece_rects.len(), piece_rects.len() + poly.len()];
        for metal in METALS {
            offsets.push(offsets.last().unwrap() + drawn.rects(metal).len());
        }
        let layers: Vec<&[Rect]> =
            vec![&piece_rects, poly, drawn.rects(Layer::Metal1), drawn.rects(Layer::Metal2), drawn.rects(Layer::Metal3)];
        let mut nets = Sets((0..*offsets.last().unwrap()).collect());
        for (index, rects) in layers.iter().enumerate() {
            join_touching(&mut nets, offsets[index], rects);
        }
        let mut regions = Sets((0..piece_rects.len()).collect());
        join_touching(&mut regions, 0, &piece_rects);

        // cuts join the layers above and below
        for cont in drawn.rects(Layer::Cont) {
            let metal: Vec<usize> = overlapping(drawn.rects(Layer::Metal1), cont).map(|k| offsets[2] + k).collect();
            let mut below: Vec<usize> = overlapping(&piece_rects, cont).collect();
            if below.is_empty() {
                below = overlapping(poly, cont).map(|k| offsets[1] + k).collect();
            }
            if metal.is_empty() || below.is_empty() {
                return Err(format!("contact {cont} does not join Metal1 to diffusion or poly"));
            }
            for node in metal.iter().chain(&below) {
                nets.join(metal[0], *node);
            }
        }
        for (via, lower, upper) in [(Layer::Via1, 2, 3), (Layer::Via2, 3, 4)] {
            for cut in drawn.rects(via) {
                let nodes: Vec<usize> = overlapping(layers[lower], cut)
                    .map(|k| offsets[lower] + k)
                    .chain(overlapping(layers[upper], cut).map(|k| offsets[upper] + k))
                    .collect();
                let both = overlapping(layers[lower], cut).next().is_some() && overlapping(layers[upper], cut).next().is_some();
                if !both {
                    return Err(format!("{} cut {cut} does not join two metals", via.kit_name()));
                }
                for node in &nodes {
                    nets.join(nodes[0], *node);
                }
            }
        }

        let mut gates = Vec::new();
        for (rect, k) in gate_rects {
            let (p, n) = (covers(psd, &rect), covers(nwell, &rect));
            let mos = match (p, n) {
                (true, true) => MosType::Pmos,
                (false, false) => MosType::Nmos,
                _ => return Err(format!("gate {rect} has pSD {p} and NWell {n}")),
            };
            gates.push(Gate { device: drawn.poly_devices[k].clone(), mos, rect, net: nets.find(offsets[1] + k) });
        }
        let pieces = piece_rects
            .iter()
            .enumerate()
            .map(|(k, r)| Piece {
                rect: *r,
                net: nets.find(k),
                region: regions.find(k),
                in_psd: covers(psd, r),
                in_nwell: covers(nwell, r),
            })
            .collect();

        let mut labels = BTreeMap::new();
        for label in &drawn.labels {
            let index = METALS.iter().position(|m| *m == label.layer).unwrap();
            let point = Rect::new(label.x, label.y, label.x, label.y);
            let Some(k) = drawn.rects(label.layer).iter().position(|r| r.contains(&point)) else {
                return Err(format!("label {} lies on no {} shape", label.text, label.layer.kit_name()));
            };
            let net = nets.find(offsets[2 + index] + k);
            if labels.insert(label.text.clone(), net).is_some_and(|old| old != net) {
                return Err(format!("label {} names two nets", label.text));
            }
        }

        let mut well_sets = Sets((0..nwell.len()).collect());
        join_touching(&mut well_sets, 0, nwell);
        let wells = (0..nwell.len()).map(|k| well_sets.find(k)).collect();
        Ok(Extraction { drawn, gates, pieces, labels, wells })
    }

    // Diffusion pieces that border a gate
    pub fn beside<'a>(&'a self, gate: &'a Gate) -> impl Iterator<Item = &'a Piece> + 'a {
        self.pieces.iter().filter(move |p| borders(&p.rect, &gate.rect))
    }

    // Nwell regions that a rectangle overlaps
    pub fn wells_of(&self, rect: &Rect) -> BTreeSet<usize> {
        overlapping(self.drawn.rects(Layer::NWell), rect).map(|k| self.wells[k]).collect()
    }
}

fn join_touching(sets: &mut Sets, offset: usize, rects: &[Rect]) {
    for i in 0..rects.len() {
        for j in (i + 1)..rects.len() {
            if joined(&rects[i], &rects[j]) {
                sets.join(offset + i, offset + j);
            }
        }
    }
}

fn overlapping<'a>(rects: &'a [Rect], cut: &'a Rect) -> impl Iterator<Item = usize> + 'a {
    rects.iter().enumerate().filter(move |(_, r)| r.overlaps(cut)).map(|(k, _)| k)
}
