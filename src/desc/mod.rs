// ----------------------------------------------------------------------------
// desc/mod.rs : typed cell description
// ----------------------------------------------------------------------------

use std::path::Path;

use serde::Deserialize;
use toml::de::{DeTable, DeValue};

mod check;

use crate::Error;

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
    #[serde(skip)]
    pub source: String,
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
    pub devices: Vec<String>,
    pub pattern: String,
    pub dummies: u32,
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
    pub pairs: Vec<[String; 2]>,
    #[serde(default)]
    pub own: Vec<String>,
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
        Description::parse(&text, &file)
    }

    pub fn parse(text: &str, file: &str) -> Result<Description, Error> {
        let mut desc: Description = toml::from_str(text).map_err(|e| toml_error(&e, text, file))?;
        desc.source = file.to_string();
        Ok(desc)
    }

    fn refuse(&self, key: impl Into<String>, reason: String) -> Error {
        Error::new(self.source.clone(), key, reason)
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
    let line = text.as_bytes()[..start].iter().filter(|&&byte| byte == b'\n').count() + 1;
    // A text that does not parse has no trustworthy table to name
    let mut key = DeTable::parse(text).ok().and_then(|document| locate(document.get_ref(), start)).unwrap_or_default();
    if let Some(field) = message.strip_prefix("missing field `").and_then(|rest| rest.split('`').next()) {
        key = if key.is_empty() { field.to_string() } else { format!("{key}.{field}") };
    }
    Error::new(file, key, format!("{message} (line {line})"))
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
                    Some(DeValue::String(entry_name)) => format!(".{entry_name}"),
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

pub fn is_name(text: &str) -> bool {
    !text.is_empty()
        && text.chars().next().is_some_and(|c| c.is_ascii_alphabetic())
        && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}
