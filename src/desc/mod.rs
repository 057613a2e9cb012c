// ----------------------------------------------------------------------------
// desc/mod.rs : typed cell description
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use serde::de::Error as _;
use serde::{Deserialize, Deserializer};
use toml::de::{DeTable, DeValue};

pub mod check;

use crate::Error;

// Every view of a cell, and every merged block, stays under 50 KB
pub const VIEW_LIMIT: usize = 50 * 1024;

// Pattern of a matched pair drawn as two rows, A B over B A
pub const CROSS: &str = "AB/BA";

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Description {
    pub cell: Header,
    #[serde(default, rename = "pin")]
    pub pins: Vec<Pin>,
    #[serde(default, rename = "device")]
    pub devices: Vec<Device>,
    #[serde(default, rename = "group")]
    pub groups: Vec<Group>,
    #[serde(default, rename = "row")]
    pub rows: Vec<Row>,
    #[serde(default, rename = "guard")]
    pub guards: Vec<Guard>,
    #[serde(default)]
    pub mirror: Option<Mirror>,
    #[serde(default)]
    pub strap: Option<Strap>,
    // The file as given, for refusals
    #[serde(skip)]
    pub source: String,
    // The file as the views name it, relative to the project root
    #[serde(skip)]
    pub label: String,
    // Lines of every key, spelt as the checks spell them, in file order
    #[serde(skip)]
    pub lines: BTreeMap<String, Vec<usize>>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Header {
    pub name: String,
    pub kit: String,
    pub kind: CellKind,
    // Library file that `thicket merge` puts the cell in; by default the
    // primitive test cells share "primitives" and any other cell has its own
    #[serde(default)]
    pub block: Option<String>,
}

impl Header {
    pub fn block(&self) -> String {
        match (&self.block, self.kind) {
            (Some(block), _) => block.clone(),
            (None, CellKind::Test) => "primitives".to_string(),
            (None, CellKind::Analog) => self.name.clone(),
        }
    }
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum CellKind {
    Analog,
    Test,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Direction {
    Input,
    Output,
    Inout,
    Power,
    Ground,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq, PartialOrd, Ord, Hash)]
#[serde(rename_all = "lowercase")]
pub enum MosType {
    Nmos,
    Pmos,
}

impl MosType {
    pub fn model(&self) -> &'static str {
        match self {
            MosType::Nmos => "sg13_lv_nmos",
            MosType::Pmos => "sg13_lv_pmos",
        }
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub name: String,
    #[serde(rename = "type")]
    pub mos: MosType,
    pub w: f64,
    pub l: f64,
    pub fingers: u32,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Group {
    pub name: String,
    #[serde(default)]
    pub kind: GroupKind,
    pub devices: Vec<String>,
    pub pattern: String,
    pub dummies: u32,
}

// A matched group holds two equal devices. A current mirror holds a
// diode-connected reference and an output whose fingers are a whole number
// of the reference's unit slots.
#[derive(Clone, Copy, Debug, Default, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum GroupKind {
    #[default]
    Matched,
    Mirror,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Row {
    // A plain row, left to right
    #[serde(default)]
    pub items: Vec<String>,
    // A row of a mirrored cell: items centred on the axis, and the slots of
    // each half listed from the axis outward, so that left[i] and right[i]
    // are mirror images
    #[serde(default)]
    pub centre: Vec<String>,
    #[serde(default)]
    pub left: Vec<String>,
    #[serde(default)]
    pub right: Vec<String>,
}

// The mirror of a symmetric cell, about an axis through the middle of the
// cell. `pairs` are the net pairs that the mirror exchanges; `own` are the
// nets that map onto themselves. Every net of the cell is in exactly one.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mirror {
    pub axis: Axis,
    #[serde(deserialize_with = "two_nets")]
    pub pairs: Vec<[String; 2]>,
    #[serde(default)]
    pub own: Vec<String>,
    // supply nets whose trunks shield the first crossing pair, the first
    // beside the axis and the second between the two partners
    #[serde(default)]
    pub shield: Vec<String>,
    // pairs of nets whose trunks never take neighbouring slots
    #[serde(default, deserialize_with = "two_nets")]
    pub apart: Vec<[String; 2]>,
}

// A fixed-length array would take the first two nets of a longer list and
// drop the rest, so each list is read whole and its length checked
fn two_nets<'de, D: Deserializer<'de>>(deserializer: D) -> Result<Vec<[String; 2]>, D::Error> {
    let lists = Vec::<Vec<String>>::deserialize(deserializer)?;
    lists
        .into_iter()
        .map(|list| <[String; 2]>::try_from(list).map_err(|list| D::Error::custom(format!("a pair names exactly two nets, and {list:?} names {}", list.len()))))
        .collect()
}

// Mirrored cells are drawn about a vertical axis only, the left half being the BL side
#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Axis {
    Vertical,
}

impl Mirror {
    // The partner of a net under the exchange, or None for an undeclared net
    pub fn partner<'a>(&'a self, net: &'a str) -> Option<&'a str> {
        if self.own.iter().any(|n| n == net) {
            return Some(net);
        }
        self.pairs.iter().find_map(|[a, b]| {
            if a == net {
                Some(b.as_str())
            } else if b == net {
                Some(a.as_str())
            } else {
                None
            }
        })
    }
}

// A row of substrate and well taps at the column pitch of an array. The
// well window runs from well[0] to well[1] within each column, in um from the
// column's left boundary; the p+ taps sit on the boundaries.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Strap {
    pub columns: u32,
    pub pitch: f64,
    pub well: Vec<f64>,
    pub ground: String,
    pub power: String,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum GuardKind {
    Ring,
    Tap,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Diffusion {
    P,
    N,
}

impl Diffusion {
    // The device type whose bulk this tie biases
    pub fn biases(&self) -> MosType {
        match self {
            Diffusion::P => MosType::Nmos,
            Diffusion::N => MosType::Pmos,
        }
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Guard {
    pub kind: GuardKind,
    pub diffusion: Diffusion,
    pub net: String,
}

// ============================================================================
// Reading
// ============================================================================

impl Description {
    pub fn read(path: &Path) -> Result<Description, Error> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| Error::new(file.clone(), "", format!("cannot read: {e}")))?;
        let mut description = Description::parse(&text, &file)?;
        description.label = label(path);
        Ok(description)
    }

    pub fn parse(text: &str, file: &str) -> Result<Description, Error> {
        let mut desc: Description = toml::from_str(text).map_err(|e| toml_error(&e, text, file))?;
        desc.source = file.to_string();
        desc.label = file.to_string();
        if let Ok(document) = DeTable::parse(text) {
            key_lines(document.get_ref(), text, "", &mut desc.lines);
        }
        desc.add_net_lines();
        Ok(desc)
    }

    // A net has no key of its own, so it is placed at its first use
    fn add_net_lines(&mut self) {
        let mut uses: Vec<(String, String)> = Vec::new();
        for pin in &self.pins {
            uses.push((pin.name.clone(), format!("pin.{}", pin.name)));
        }
        for device in &self.devices {
            for (terminal, net) in [("d", &device.d), ("g", &device.g), ("s", &device.s), ("b", &device.b)] {
                uses.push((net.clone(), format!("device.{}.{terminal}", device.name)));
            }
        }
        for (index, guard) in self.guards.iter().enumerate() {
            uses.push((guard.net.clone(), format!("guard[{index}].net")));
        }
        if let Some(strap) = &self.strap {
            uses.push((strap.ground.clone(), "strap.ground".into()));
            uses.push((strap.power.clone(), "strap.power".into()));
        }
        let mut first: BTreeMap<String, usize> = BTreeMap::new();
        for (net, key) in uses {
            if let Some(&line) = self.lines.get(&key).and_then(|lines| lines.first()) {
                let entry = first.entry(format!("net.{net}")).or_insert(line);
                *entry = (*entry).min(line);
            }
        }
        for (key, line) in first {
            self.lines.entry(key).or_insert_with(|| vec![line]);
        }
    }

    // Line of a key, or of the nearest enclosing key that has one
    pub fn line(&self, key: &str) -> Option<usize> {
        let mut key = key;
        loop {
            if let Some(line) = self.lines.get(key).and_then(|lines| lines.first()) {
                return Some(*line);
            }
            key = &key[..key.rfind(['.', '['])?];
        }
    }

    // A refusal of this description, placed at its key's line where it has one
    pub fn place(&self, error: Error) -> Error {
        if error.file != self.source {
            return error;
        }
        let line = self.line(&error.key);
        error.at(line)
    }

    fn refuse(&self, key: impl Into<String>, reason: String) -> Error {
        self.place(Error::new(self.source.clone(), key, reason))
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }

    pub fn group(&self, name: &str) -> Option<&Group> {
        self.groups.iter().find(|g| g.name == name)
    }

    // Finger width in nm; callers run check() first
    pub fn finger_width(&self, device: &Device) -> i64 {
        (device.w * 1000.0).round() as i64 / device.fingers as i64
    }

    // ========================================================================
    // Checks that refuse a description before anything is drawn
    // ========================================================================

    pub fn check_kit(&self) -> Result<(), Error> {
        if self.cell.kit != crate::tech::KIT {
            return Err(self.refuse("cell.kit", format!("kit {} is not supported; thicket draws for {}", self.cell.kit, crate::tech::KIT)));
        }
        Ok(())
    }
}

// ============================================================================
// TOML errors, placed by line and key
// ============================================================================

fn toml_error(error: &toml::de::Error, text: &str, file: &str) -> Error {
    let message = error.message().trim_end();
    let Some(span) = error.span() else {
        return Error::new(file, "", message.to_string());
    };
    let start = span.start.min(text.len());
    let mut line = line_of(text, start);
    let (mut key, known) = match DeTable::parse(text) {
        Ok(document) => {
            let mut lines = BTreeMap::new();
            key_lines(document.get_ref(), text, "", &mut lines);
            let key = locate(document.get_ref(), start).unwrap_or_default();
            let known = lines.get(&key).and_then(|l| l.first()).copied();
            (key, known)
        }
        // A text that does not parse is read line by line for the key
        Err(_) => (key_on_line(text, line), None),
    };
    if let Some(field) = message.strip_prefix("missing field `").and_then(|rest| rest.split('`').next()) {
        key = if key.is_empty() { field.to_string() } else { format!("{key}.{field}") };
    }
    if let Some(known) = known {
        line = known;
    }
    Error::new(file, key, message.to_string()).at(Some(line))
}

fn line_of(text: &str, at: usize) -> usize {
    text.as_bytes()[..at.min(text.len())].iter().filter(|&&byte| byte == b'\n').count() + 1
}

// Every key below `table`, spelt as the checks spell them, with the lines where it is given
fn key_lines(table: &DeTable, text: &str, prefix: &str, lines: &mut BTreeMap<String, Vec<usize>>) {
    for (key, value) in table.iter() {
        let name = format!("{prefix}{}", key.get_ref());
        lines.entry(name.clone()).or_default().push(line_of(text, key.span().start));
        match value.get_ref() {
            DeValue::Table(inner) => key_lines(inner, text, &format!("{name}."), lines),
            DeValue::Array(items) => {
                for (index, item) in items.iter().enumerate() {
                    let DeValue::Table(entry) = item.get_ref() else { continue };
                    let label = match entry.get("name").map(|n| n.get_ref()) {
                        Some(DeValue::String(entry_name)) if is_name(entry_name) => format!("{name}.{entry_name}"),
                        _ => format!("{name}[{index}]"),
                    };
                    lines.entry(label.clone()).or_default().push(line_of(text, item.span().start));
                    key_lines(entry, text, &format!("{label}."), lines);
                }
            }
            _ => {}
        }
    }
}

// The key on one line of a text that does not parse, from the last table header above it
fn key_on_line(text: &str, line: usize) -> String {
    let mut table = String::new();
    let mut counts: BTreeMap<String, usize> = BTreeMap::new();
    let mut found = String::new();
    for (number, raw) in text.lines().enumerate().take(line) {
        let trimmed = raw.trim();
        let header = trimmed.strip_prefix("[[").and_then(|rest| rest.split("]]").next());
        if let Some(array) = header {
            let array = array.trim().to_string();
            let index = counts.entry(array.clone()).and_modify(|c| *c += 1).or_insert(0);
            table = format!("{array}[{index}]");
            found = table.clone();
        } else if let Some(plain) = trimmed.strip_prefix('[').and_then(|rest| rest.split(']').next()) {
            table = plain.trim().to_string();
            found = table.clone();
        } else if let Some((key, value)) = trimmed.split_once('=') {
            let key = key.trim();
            if key == "name" && table.ends_with(']') {
                let entry_name = value.trim().trim_matches('"');
                if is_name(entry_name) {
                    table = format!("{}.{entry_name}", &table[..table.rfind('[').unwrap()]);
                }
            }
            if number + 1 == line {
                found = if table.is_empty() { key.to_string() } else { format!("{table}.{key}") };
            }
        }
    }
    found
}

// Key at byte offset `at`, spelt as the checks spell it: cell.kit, device.M1.w, guard[0].net.
// The span of a [table] or [[array]] entry covers only its header, so search its body as well.
fn locate(table: &DeTable, at: usize) -> Option<String> {
    table.iter().find_map(|(key, value)| {
        let name = key.get_ref();
        if key.span().contains(&at) {
            return Some(name.to_string());
        }
        let below = match value.get_ref() {
            DeValue::Table(inner) => locate(inner, at).map(|rest| format!(".{rest}")),
            DeValue::Array(items) => items.iter().enumerate().find_map(|(index, item)| {
                let DeValue::Table(entry) = item.get_ref() else {
                    return item.span().contains(&at).then(String::new);
                };
                let label = match entry.get("name").map(|n| n.get_ref()) {
                    Some(DeValue::String(entry_name)) if is_name(entry_name) => format!(".{entry_name}"),
                    _ => format!("[{index}]"),
                };
                match locate(entry, at) {
                    Some(rest) => Some(format!("{label}.{rest}")),
                    None => item.span().contains(&at).then_some(label),
                }
            }),
            _ => None,
        };
        match below {
            Some(rest) => Some(format!("{name}{rest}")),
            None => value.span().contains(&at).then(|| name.to_string()),
        }
    })
}

// Names are held to 64 characters, so that a cell's view files stay far inside
// the 255-byte file names of common file systems
pub const NAME_LENGTH: usize = 64;

pub fn is_name(text: &str) -> bool {
    text.len() <= NAME_LENGTH
        && text.chars().next().is_some_and(|c| c.is_ascii_alphabetic())
        && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

// Reason given when a name fails is_name
pub fn name_rule(what: &str, name: &str) -> String {
    format!("{name:?} is not a plain {what} name; a name starts with a letter, holds letters, digits and underscores, and has at most {NAME_LENGTH} characters")
}

// The description as the views name it: relative to the project root, the
// nearest folder above it that holds Cargo.toml, or by file name outside a project
fn label(path: &Path) -> String {
    let Ok(full) = path.canonicalize() else {
        return path.display().to_string();
    };
    let root = full.ancestors().skip(1).find(|folder| folder.join("Cargo.toml").is_file());
    let relative = match root {
        Some(root) => full.strip_prefix(root).unwrap_or(&full),
        None => full.file_name().map(Path::new).unwrap_or(&full),
    };
    relative.display().to_string()
}
