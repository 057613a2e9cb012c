// ----------------------------------------------------------------------------
// desc.rs : typed cell description and its checks
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use serde::Deserialize;
use toml::de::{DeTable, DeValue};

use crate::Error;
use crate::tech::Tech;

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
    #[serde(skip)]
    pub source: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Header {
    pub name: String,
    pub kit: String,
    pub kind: CellKind,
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
    pub items: Vec<String>,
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

    pub fn check(&self, tech: &Tech) -> Result<(), Error> {
        let rules = &tech.rules;
        self.check_kit()?;
        if !is_name(&self.cell.name) {
            return Err(self.refuse("cell.name", format!("{:?} is not a plain cell name", self.cell.name)));
        }

        // pins
        let mut pins = BTreeSet::new();
        for pin in &self.pins {
            if !is_name(&pin.name) {
                return Err(self.refuse(format!("pin.{}", pin.name), "not a plain net name".into()));
            }
            if !pins.insert(pin.name.as_str()) {
                return Err(self.refuse(format!("pin.{}", pin.name), "pin listed twice".into()));
            }
        }
        if pins.is_empty() {
            return Err(self.refuse("pin", "the cell has no pin".into()));
        }

        // devices
        let mut names = BTreeSet::new();
        for device in &self.devices {
            let key = format!("device.{}", device.name);
            if !is_name(&device.name) {
                return Err(self.refuse(key, "not a plain device name".into()));
            }
            if !names.insert(device.name.as_str()) {
                return Err(self.refuse(key, "device named twice".into()));
            }
            if device.fingers == 0 {
                return Err(self.refuse(format!("{key}.fingers"), "zero fingers; a device needs at least one".into()));
            }
            let w = (device.w * 1000.0).round() as i64;
            let l = (device.l * 1000.0).round() as i64;
            if !(device.w.is_finite() && device.l.is_finite()) || w <= 0 || l <= 0 {
                return Err(self.refuse(key, "w and l must be positive lengths in um".into()));
            }
            if ((device.w * 1000.0) - w as f64).abs() > 1e-6 || ((device.l * 1000.0) - l as f64).abs() > 1e-6 {
                return Err(self.refuse(key, "w and l must be whole nanometres".into()));
            }
            if w < rules.activ_width {
                return Err(self.refuse(
                    format!("{key}.w"),
                    format!("w {} um is under the kit's minimum {} um (Act_a)", device.w, rules.activ_width as f64 / 1000.0),
                ));
            }
            if l < rules.gate_length {
                return Err(self.refuse(
                    format!("{key}.l"),
                    format!("l {} um is under the kit's minimum {} um (Gat_a)", device.l, rules.gate_length as f64 / 1000.0),
                ));
            }
            let fingers = device.fingers as i64;
            if w % fingers != 0 || (w / fingers) % rules.grid != 0 {
                return Err(self.refuse(
                    format!("{key}.w"),
                    format!(
                        "finger width {:.4} um (w {} um over {} fingers) is off the {} um grid",
                        device.w / device.fingers as f64,
                        device.w,
                        device.fingers,
                        rules.grid as f64 / 1000.0
                    ),
                ));
            }
            if l % rules.grid != 0 {
                return Err(self.refuse(format!("{key}.l"), format!("l {} um is off the {} um grid", device.l, rules.grid as f64 / 1000.0)));
            }
            let contacted = 2 * rules.activ_over_cont + rules.cont_size;
            if w / fingers < contacted {
                return Err(self.refuse(
                    format!("{key}.w"),
                    format!(
                        "finger width {:.3} um is under the contacted width {:.3} um (Cnt_a and twice Cnt_c); use fewer fingers",
                        (w / fingers) as f64 / 1000.0,
                        contacted as f64 / 1000.0
                    ),
                ));
            }
            for (terminal, net) in [("d", &device.d), ("g", &device.g), ("s", &device.s), ("b", &device.b)] {
                if !is_name(net) {
                    return Err(self.refuse(format!("{key}.{terminal}"), format!("{net:?} is not a plain net name")));
                }
            }
        }

        // guards
        for (index, guard) in self.guards.iter().enumerate() {
            if !is_name(&guard.net) {
                return Err(self.refuse(format!("guard[{index}].net"), format!("{:?} is not a plain net name", guard.net)));
            }
            if self.guards[..index].iter().any(|g| g.diffusion == guard.diffusion) {
                return Err(self.refuse(format!("guard[{index}]"), format!("a second {:?} guard; each diffusion type takes one ring or tap", guard.diffusion)));
            }
        }
        for device in &self.devices {
            let tied = self.guards.iter().any(|g| g.diffusion.biases() == device.mos && g.net == device.b);
            if !tied {
                return Err(self.refuse(
                    format!("device.{}.b", device.name),
                    format!("bulk {} has no {} tie on that net; every bulk needs one", device.b, match device.mos {
                        crate::desc::MosType::Nmos => "p+ substrate",
                        crate::desc::MosType::Pmos => "n+ well",
                    }),
                ));
            }
        }
        if self.cell.kind == CellKind::Analog {
            for mos in [MosType::Nmos, MosType::Pmos] {
                let present = self.devices.iter().any(|d| d.mos == mos);
                let ring = self.guards.iter().any(|g| g.kind == GuardKind::Ring && g.diffusion.biases() == mos);
                if present && !ring {
                    return Err(self.refuse("guard", format!("an analog cell needs a guard ring around its {mos:?} devices")));
                }
            }
        }

        // groups
        let mut grouped: BTreeMap<&str, &str> = BTreeMap::new();
        for group in &self.groups {
            let key = format!("group.{}", group.name);
            if group.devices.len() != 2 {
                return Err(self.refuse(format!("{key}.devices"), "a matched group names exactly two devices".into()));
            }
            if group.devices[0] == group.devices[1] {
                return Err(self.refuse(format!("{key}.devices"), format!("device {} is named twice in the group", group.devices[0])));
            }
            for name in &group.devices {
                let Some(_) = self.device(name) else {
                    return Err(self.refuse(format!("{key}.devices"), format!("no device named {name}")));
                };
                if let Some(other) = grouped.insert(name, &group.name) {
                    return Err(self.refuse(format!("{key}.devices"), format!("device {name} is already in group {other}")));
                }
            }
            let a = self.device(&group.devices[0]).unwrap();
            let b = self.device(&group.devices[1]).unwrap();
            if a.fingers != b.fingers {
                return Err(self.refuse(
                    key,
                    format!("{} has {} fingers and {} has {}; a matched group needs equal devices", a.name, a.fingers, b.name, b.fingers),
                ));
            }
            if (a.w * 1000.0).round() != (b.w * 1000.0).round() {
                return Err(self.refuse(key, format!("{} has w {} um and {} has w {} um; a matched group needs equal devices", a.name, a.w, b.name, b.w)));
            }
            if a.mos != b.mos || a.l != b.l || a.b != b.b {
                return Err(self.refuse(key, format!("{} and {} differ in type, length or bulk; a matched group needs equal devices", a.name, b.name)));
            }
            if group.dummies == 0 {
                return Err(self.refuse(
                    format!("{key}.dummies"),
                    "no end dummies; a matched group needs at least one dummy at each end".into(),
                ));
            }
            if group.pattern.is_empty() || group.pattern.chars().any(|c| c != 'A' && c != 'B') {
                return Err(self.refuse(format!("{key}.pattern"), format!("pattern {:?} must be made of A and B", group.pattern)));
            }
            let slots_a = group.pattern.chars().filter(|&c| c == 'A').count() as u32;
            let slots_b = group.pattern.chars().filter(|&c| c == 'B').count() as u32;
            if slots_a == 0 || slots_b == 0 || slots_a != slots_b {
                return Err(self.refuse(format!("{key}.pattern"), format!("pattern {:?} must give A and B the same number of slots", group.pattern)));
            }
            // With equal slot counts, equal sums of slot indices mean a shared centroid
            let index_sum = |letter: char| -> usize { group.pattern.char_indices().filter(|&(_, c)| c == letter).map(|(i, _)| i).sum() };
            let common_centroid = index_sum('A') == index_sum('B');
            let interdigitated = group.pattern.as_bytes().windows(2).all(|pair| pair[0] != pair[1]);
            if !common_centroid && !interdigitated {
                return Err(self.refuse(
                    format!("{key}.pattern"),
                    format!("pattern {:?} is neither common-centroid (ABBA) nor interdigitated (ABAB)", group.pattern),
                ));
            }
            if a.fingers % slots_a != 0 {
                return Err(self.refuse(
                    format!("{key}.pattern"),
                    format!("{} slots per device in {:?} do not divide {} fingers", slots_a, group.pattern, a.fingers),
                ));
            }
            if a.s == b.s && (a.fingers / slots_a) % 2 != 0 {
                return Err(self.refuse(
                    format!("{key}.pattern"),
                    format!(
                        "{:?} gives {} a slot of {} finger(s); a common-source pair needs an even count per slot so that each drain is an inner diffusion",
                        group.pattern,
                        a.name,
                        a.fingers / slots_a
                    ),
                ));
            }
        }

        // rows place every device exactly once
        let mut placed: BTreeSet<&str> = BTreeSet::new();
        for (index, row) in self.rows.iter().enumerate() {
            let mut types = BTreeSet::new();
            for item in &row.items {
                let members: Vec<&str> = if let Some(group) = self.group(item) {
                    group.devices.iter().map(|s| s.as_str()).collect()
                } else if self.device(item).is_some() {
                    if grouped.contains_key(item.as_str()) {
                        return Err(self.refuse(format!("row[{index}].items"), format!("{item} belongs to group {}; place the group", grouped[item.as_str()])));
                    }
                    vec![item.as_str()]
                } else {
                    return Err(self.refuse(format!("row[{index}].items"), format!("no device or group named {item}")));
                };
                for name in members {
                    if !placed.insert(name) {
                        return Err(self.refuse(format!("row[{index}].items"), format!("{name} is placed twice")));
                    }
                    types.insert(self.device(name).unwrap().mos);
                }
            }
            if types.len() > 1 {
                return Err(self.refuse(format!("row[{index}]"), "a row holds one device type".into()));
            }
        }
        for device in &self.devices {
            if !placed.contains(device.name.as_str()) {
                return Err(self.refuse(format!("device.{}", device.name), "the device is in no row".into()));
            }
        }

        // every net reaches something
        let mut uses: BTreeMap<&str, Vec<String>> = BTreeMap::new();
        for pin in &self.pins {
            uses.entry(pin.name.as_str()).or_default().push(format!("pin {}", pin.name));
        }
        for guard in &self.guards {
            uses.entry(guard.net.as_str()).or_default().push("a guard".into());
        }
        for device in &self.devices {
            for (terminal, net) in [("d", &device.d), ("g", &device.g), ("s", &device.s), ("b", &device.b)] {
                uses.entry(net.as_str()).or_default().push(format!("device {} terminal {terminal}", device.name));
            }
        }
        for (net, places) in &uses {
            if places.len() < 2 {
                let key = if pins.contains(net) { format!("pin.{net}") } else { format!("net.{net}") };
                return Err(self.refuse(key, format!("net {net} reaches nothing beyond {}", places[0])));
            }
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
