// ----------------------------------------------------------------------------
// check.rs : refusals of descriptions that cannot be built
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use super::{CROSS, CellKind, Description, Device, Group, GuardKind, MosType, is_name};
use crate::Error;
use crate::tech::{Rules, Tech};

impl Description {
    pub fn check(&self, tech: &Tech) -> Result<(), Error> {
        self.check_kit()?;
        if !is_name(&self.cell.name) {
            return Err(self.refuse("cell.name", format!("{:?} is not a plain cell name", self.cell.name)));
        }
        if let Some(block) = &self.cell.block {
            if !is_name(block) {
                return Err(self.refuse("cell.block", format!("{block:?} is not a plain block name")));
            }
        }
        let pins = self.check_pins()?;
        let mut names = BTreeSet::new();
        for device in &self.devices {
            let key = format!("device.{}", device.name);
            if !is_name(&device.name) {
                return Err(self.refuse(key, "not a plain device name".into()));
            }
            if !names.insert(device.name.as_str()) {
                return Err(self.refuse(key, "device named twice".into()));
            }
            self.check_device(device, &tech.rules)?;
        }
        self.check_guards()?;
        let grouped = self.check_groups()?;
        self.check_rows(&grouped)?;
        self.check_nets(&pins)
    }

    fn check_pins(&self) -> Result<BTreeSet<&str>, Error> {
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

        Ok(pins)
    }

    fn check_device(&self, device: &Device, rules: &Rules) -> Result<(), Error> {
        let key = format!("device.{}", device.name);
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
        if w / fingers < rules.activ_width {
            return Err(self.refuse(
                format!("{key}.w"),
                format!(
                    "finger width {:.3} um (w {} um over {} fingers) is under the kit's minimum {:.3} um (Act_a)",
                    (w / fingers) as f64 / 1000.0,
                    device.w,
                    device.fingers,
                    rules.activ_width as f64 / 1000.0
                ),
            ));
        }
        for (terminal, net) in [("d", &device.d), ("g", &device.g), ("s", &device.s), ("b", &device.b)] {
            if !is_name(net) {
                return Err(self.refuse(format!("{key}.{terminal}"), format!("{net:?} is not a plain net name")));
            }
        }
        Ok(())
    }

    fn check_guards(&self) -> Result<(), Error> {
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

        Ok(())
    }

    fn check_groups(&self) -> Result<BTreeMap<&str, &str>, Error> {
        let mut grouped: BTreeMap<&str, &str> = BTreeMap::new();
        for group in &self.groups {
            let key = format!("group.{}", group.name);
            self.check_group_members(group)?;
            for name in &group.devices {
                let Some(_) = self.device(name) else {
                    return Err(self.refuse(format!("{key}.devices"), format!("no device named {name}")));
                };
                if let Some(other) = grouped.insert(name, &group.name) {
                    return Err(self.refuse(format!("{key}.devices"), format!("device {name} is already in group {other}")));
                }
            }
            self.check_group(group)?;
        }
        Ok(grouped)
    }

    fn check_group_members(&self, group: &Group) -> Result<(), Error> {
        let key = format!("group.{}", group.name);
        if group.devices.len() != 2 {
            return Err(self.refuse(format!("{key}.devices"), "a matched group names exactly two devices".into()));
        }
        if group.devices[0] == group.devices[1] {
            return Err(self.refuse(format!("{key}.devices"), format!("device {} is named twice in the group", group.devices[0])));
        }
        Ok(())
    }

    fn check_group(&self, group: &Group) -> Result<(), Error> {
        let key = format!("group.{}", group.name);
        let a = self.device(&group.devices[0]).unwrap();
        let b = self.device(&group.devices[1]).unwrap();
        if a.fingers != b.fingers {
            return Err(self.refuse(
                key,
                format!("{} has {} fingers and {} has {}; a matched group needs equal devices", a.name, a.fingers, b.name, b.fingers),
            ));
        }
        // A mirrored cross draws each device from its own entry, and the symmetry
        // test holds its widths equal, so that a copy with one width changed
        // still builds for the offset bench (design review DR12)
        let drawn_apart = group.pattern == crate::desc::CROSS && self.mirror.is_some();
        if !drawn_apart && (a.w * 1000.0).round() != (b.w * 1000.0).round() {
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
        if group.pattern == CROSS {
            if a.s == b.s && (a.fingers % 4 != 0) {
                return Err(self.refuse(
                    format!("{key}.pattern"),
                    format!("a two-row cross gives each slot half of {} fingers; a common-source pair needs an even count per slot", a.fingers),
                ));
            }
            if a.fingers % 2 != 0 {
                return Err(self.refuse(format!("{key}.pattern"), format!("a two-row cross needs an even finger count, not {}", a.fingers)));
            }
            return Ok(());
        }
        if group.pattern.is_empty() || group.pattern.chars().any(|c| c != 'A' && c != 'B') {
            return Err(self.refuse(format!("{key}.pattern"), format!("pattern {:?} must be made of A and B, or be the cross {CROSS:?}", group.pattern)));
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
        Ok(())
    }

    fn check_rows(&self, grouped: &BTreeMap<&str, &str>) -> Result<(), Error> {
    // rows place every device exactly once; a device named in both mirrored slots is split across the axis
    let mut placed: BTreeSet<&str> = BTreeSet::new();
    for (index, row) in self.rows.iter().enumerate() {
        let mut types = BTreeSet::new();
        let split = |item: &String, at: usize| row.left.get(at) == Some(item) && row.right.get(at) == Some(item);
        let members = row.items.iter().chain(&row.centre).chain(&row.left).chain(row.right.iter().enumerate().filter(|(at, item)| !split(item, *at)).map(|(_, item)| item));
        for item in members {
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

        Ok(())
    }

    fn check_nets(&self, pins: &BTreeSet<&str>) -> Result<(), Error> {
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
