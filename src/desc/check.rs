// ----------------------------------------------------------------------------
// check.rs : refusals of descriptions that cannot be built
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use super::{CROSS, VIEW_LIMIT, CellKind, Description, Device, Group, GuardKind, MosType, Row, is_name, name_rule};
use crate::Error;
use crate::tech::{Rules, Tech};

// Every device and every end dummy is one SPICE line of at least 43 bytes
// ("XA a a a a sg13_lv_nmos w=1u l=1u ng=1 m=1"), and the SPICE view must stay
// under the view limit, so a cell holds at most this many of them
pub const MAX_INSTANCES: usize = VIEW_LIMIT / 43;

// A group adds at least two dummies for each one asked at an end
pub const MAX_DUMMIES: u32 = (MAX_INSTANCES / 2) as u32;

// Generated dummies are named DUM_group_index, so no device may start so
pub const DUMMY_PREFIX: &str = "DUM_";

// Nets that ngspice takes as its global ground
pub const GLOBAL_NETS: [&str; 2] = ["0", "gnd"];

// Four terminals of every device and the nets of the two guards
pub const MAX_NETS: usize = 4 * MAX_INSTANCES + 2;

impl Description {
    pub fn check(&self, tech: &Tech) -> Result<(), Error> {
        self.check_kit()?;
        self.check_lists()?;
        self.check_names(tech)?;
        self.check_counts(&tech.rules)?;
        let pins = self.check_pins()?;
        for device in &self.devices {
            self.check_device(device, &tech.rules)?;
        }
        self.check_guards()?;
        let grouped = self.check_groups()?;
        self.check_rows(&grouped)?;
        self.check_nets(&pins)?;
        self.check_mirror()
    }

    // List lengths, before any check compares their entries
    fn check_lists(&self) -> Result<(), Error> {
        if self.devices.len() > MAX_INSTANCES {
            return Err(self.refuse("device", format!("the cell holds {} devices, past the {MAX_INSTANCES} that a SPICE view under {VIEW_LIMIT} bytes can list", self.devices.len())));
        }
        let mut lists = vec![("pin", self.pins.len())];
        if let Some(mirror) = &self.mirror {
            lists.extend([("mirror.pairs", 2 * mirror.pairs.len()), ("mirror.own", mirror.own.len()), ("mirror.apart", 2 * mirror.apart.len())]);
        }
        for (key, count) in lists {
            if count > MAX_NETS {
                return Err(self.refuse(key, format!("{count} nets are listed, past the {MAX_NETS} that a cell of at most {MAX_INSTANCES} devices can have")));
            }
        }
        Ok(())
    }

    // ========================================================================
    // Mirror declarations
    // ========================================================================

    // Every net of the cell maps onto itself or onto one partner, shields are
    // supply nets that map onto themselves, and nets kept apart are two of the cell's own
    fn check_mirror(&self) -> Result<(), Error> {
        let Some(mirror) = &self.mirror else { return Ok(()) };
        let nets = self.nets();

        // each net once across pairs and own
        let mut first: BTreeMap<&str, Place> = BTreeMap::new();
        let listed = mirror.pairs.iter().flat_map(|[a, b]| [(a, Place::Pair(b)), (b, Place::Pair(a))]);
        let listed = listed.chain(mirror.own.iter().map(|net| (net, Place::Own)));
        for (net, place) in listed {
            let key = match place {
                Place::Pair(_) => "mirror.pairs",
                Place::Own => "mirror.own",
            };
            if !nets.contains(net.as_str()) {
                return Err(self.refuse(key, format!("{net} is no net of the cell")));
            }
            if let Place::Pair(partner) = place {
                if partner == net {
                    return Err(self.refuse(key, format!("the pair of {net} with itself; a net that maps onto itself is listed under own")));
                }
                let pin = |name: &str| self.pins.iter().any(|p| p.name == name);
                if pin(net) && !pin(partner) {
                    return Err(self.refuse(key, format!("pin {net} is paired with {partner}, which is no pin; the mirror maps pins onto pins")));
                }
            }
            let Some(earlier) = first.insert(net, place) else { continue };
            let reason = match (earlier, place) {
                (Place::Pair(a), Place::Pair(b)) if a == b => format!("the pair of {net} and {a} is listed twice"),
                (Place::Pair(a), Place::Pair(b)) => format!("{net} is paired with both {a} and {b}"),
                (Place::Pair(a), Place::Own) => format!("{net} is paired with {a} and also listed under own"),
                (Place::Own, _) => format!("{net} is listed twice under own"),
            };
            return Err(self.refuse(key, reason));
        }

        // shields
        if mirror.shield.len() > 2 {
            return Err(self.refuse("mirror.shield", format!("{} shields are given; one goes between the partners and a second beside the axis", mirror.shield.len())));
        }
        for (index, net) in mirror.shield.iter().enumerate() {
            if !nets.contains(net.as_str()) {
                return Err(self.refuse("mirror.shield", format!("shield {net} is no net of the cell")));
            }
            if !mirror.own.contains(net) {
                return Err(self.refuse("mirror.shield", format!("shield {net} is not listed under own, so it does not map onto itself")));
            }
            if !self.guards.iter().any(|g| &g.net == net) {
                return Err(self.refuse("mirror.shield", format!("shield {net} is no ring's net, so it is no supply")));
            }
            if mirror.shield[..index].contains(net) {
                return Err(self.refuse("mirror.shield", format!("shield {net} is given twice")));
            }
        }

        // nets kept apart
        let used = |net: &str| self.devices.iter().any(|d| [&d.d, &d.g, &d.s, &d.b].iter().any(|n| n.as_str() == net));
        for [a, b] in &mirror.apart {
            if a == b {
                return Err(self.refuse("mirror.apart", format!("{a} is kept apart from itself; apart names two different nets")));
            }
            for net in [a, b] {
                if !used(net) {
                    return Err(self.refuse("mirror.apart", format!("net {net} kept apart is on no device")));
                }
            }
        }

        // every net mapped
        if let Some(net) = nets.iter().find(|net| !first.contains_key(*net)) {
            return Err(self.refuse("mirror.own", format!("net {net} of the cell is in no pair and not under own, so the mirror does not map it")));
        }
        Ok(())
    }

    // Nets of the cell: its pins, the terminals of its devices and the nets of its guards
    fn nets(&self) -> BTreeSet<&str> {
        let terminals = self.devices.iter().flat_map(|d| [d.d.as_str(), d.g.as_str(), d.s.as_str(), d.b.as_str()]);
        self.pins.iter().map(|p| p.name.as_str()).chain(terminals).chain(self.guards.iter().map(|g| g.net.as_str())).collect()
    }

    // ========================================================================
    // Names, by one rule, and their clashes as SPICE reads them
    // ========================================================================

    fn check_names(&self, tech: &Tech) -> Result<(), Error> {
        if !is_name(&self.cell.name) {
            return Err(self.refuse("cell.name", name_rule("cell", &self.cell.name)));
        }
        if let Some(model) = tech.models.iter().find(|m| m.eq_ignore_ascii_case(&self.cell.name)) {
            return Err(self.refuse("cell.name", format!("cell {} is named like the kit's model {model}; SPICE would read one for the other", self.cell.name)));
        }
        if let Some(block) = &self.cell.block {
            if !is_name(block) {
                return Err(self.refuse("cell.block", name_rule("block", block)));
            }
        }

        // instances
        for (index, device) in self.devices.iter().enumerate() {
            if !is_name(&device.name) {
                return Err(self.refuse(format!("device[{index}].name"), name_rule("device", &device.name)));
            }
            let key = format!("device.{}", device.name);
            if device.name.len() >= DUMMY_PREFIX.len() && device.name[..DUMMY_PREFIX.len()].eq_ignore_ascii_case(DUMMY_PREFIX) {
                return Err(self.refuse(format!("{key}.name"), format!("{DUMMY_PREFIX} begins the names of generated dummies, so no device may be named {}", device.name)));
            }
            let earlier = self.devices[..index].iter().map(|d| d.name.as_str());
            if let Some(error) = self.clash("device", key, earlier, &device.name, "SPICE reads them as one") {
                return Err(error);
            }
        }
        for (index, group) in self.groups.iter().enumerate() {
            if !is_name(&group.name) {
                return Err(self.refuse(format!("group[{index}].name"), name_rule("group", &group.name)));
            }
            let key = format!("group.{}", group.name);
            let earlier = self.groups[..index].iter().map(|g| g.name.as_str());
            if let Some(error) = self.clash("group", key.clone(), earlier, &group.name, "their dummies would share names in SPICE") {
                return Err(error);
            }
            if let Some(device) = self.devices.iter().find(|d| d.name.eq_ignore_ascii_case(&group.name)) {
                return Err(self.refuse(key, format!("group {} is named like device {}; a row names each by its own name", group.name, device.name)));
            }
        }

        // nets
        let mut nets: Vec<(String, &str)> = Vec::new();
        for (index, pin) in self.pins.iter().enumerate() {
            let key = if is_name(&pin.name) { format!("pin.{}", pin.name) } else { format!("pin[{index}].name") };
            nets.push((key, &pin.name));
        }
        for device in &self.devices {
            for (terminal, net) in [("d", &device.d), ("g", &device.g), ("s", &device.s), ("b", &device.b)] {
                nets.push((format!("device.{}.{terminal}", device.name), net));
            }
        }
        for (index, guard) in self.guards.iter().enumerate() {
            nets.push((format!("guard[{index}].net"), &guard.net));
        }
        if let Some(mirror) = &self.mirror {
            for net in mirror.pairs.iter().flatten() {
                nets.push(("mirror.pairs".to_string(), net));
            }
            for net in &mirror.own {
                nets.push(("mirror.own".to_string(), net));
            }
            for net in &mirror.shield {
                nets.push(("mirror.shield".to_string(), net));
            }
            for net in mirror.apart.iter().flatten() {
                nets.push(("mirror.apart".to_string(), net));
            }
        }
        let mut spelt: BTreeMap<String, &str> = BTreeMap::new();
        for (key, net) in nets {
            if let Some(global) = GLOBAL_NETS.iter().find(|g| g.eq_ignore_ascii_case(net)) {
                return Err(self.refuse(key, format!("net {net} is ngspice's global ground {global}; name the cell's ground otherwise (VSS)")));
            }
            if !is_name(net) {
                return Err(self.refuse(key, name_rule("net", net)));
            }
            match spelt.get(&net.to_ascii_lowercase()) {
                Some(first) if *first != net => {
                    return Err(self.refuse(key, format!("nets {first} and {net} differ only in case; SPICE reads them as one net")));
                }
                Some(_) => {}
                None => {
                    spelt.insert(net.to_ascii_lowercase(), net);
                }
            }
        }
        Ok(())
    }

    // ========================================================================
    // Upper bounds, before any number is used
    // ========================================================================

    fn check_counts(&self, rules: &Rules) -> Result<(), Error> {
        for device in &self.devices {
            let key = format!("device.{}", device.name);
            let limit = match device.mos {
                MosType::Nmos => rules.nmos_max,
                MosType::Pmos => rules.pmos_max,
            };
            let model = device.mos.model();
            if device.fingers > limit.fingers {
                return Err(self.refuse(format!("{key}.fingers"), format!("{} fingers pass the kit's {} gates of one {model}", device.fingers, limit.fingers)));
            }
            for (name, value, most) in [("w", device.w, limit.w), ("l", device.l, limit.l)] {
                if !value.is_finite() {
                    return Err(self.refuse(format!("{key}.{name}"), format!("{name} {value} is no finite length in um")));
                }
                if value * 1000.0 > most as f64 + 1e-6 {
                    return Err(self.refuse(format!("{key}.{name}"), format!("{name} {value} um passes the kit's largest {} um of one {model}", most as f64 / 1000.0)));
                }
            }
        }
        let mut instances = self.devices.len();
        for group in &self.groups {
            let key = format!("group.{}.dummies", group.name);
            if group.dummies > MAX_DUMMIES {
                return Err(self.refuse(key, format!("{} dummies at each end pass the {MAX_DUMMIES} that a SPICE view under {} bytes can list", group.dummies, VIEW_LIMIT)));
            }
            let rows = if group.pattern == CROSS { 2 } else { 1 };
            instances += 2 * rows * group.dummies as usize;
            if instances > MAX_INSTANCES {
                return Err(self.refuse(key, format!("the cell reaches {instances} devices and dummies, past the {MAX_INSTANCES} that a SPICE view under {} bytes can list", VIEW_LIMIT)));
            }
        }
        Ok(())
    }

    // A second name that equals an earlier one, or differs from it only in
    // case, refused at the line of the second
    fn clash<'a>(&self, kind: &str, key: String, earlier: impl Iterator<Item = &'a str>, name: &str, consequence: &str) -> Option<Error> {
        let earlier: Vec<&str> = earlier.collect();
        let first = earlier.iter().find(|n| n.eq_ignore_ascii_case(name))?;
        let reason = if *first == name { format!("{kind} named twice") } else { format!("{kind}s {first} and {name} differ only in case; {consequence}") };
        let same = earlier.iter().filter(|n| **n == name).count();
        let line = self.lines.get(&key).and_then(|lines| lines.get(same)).copied();
        Some(Error::new(self.source.clone(), key, reason).at(line))
    }

    fn check_pins(&self) -> Result<BTreeSet<&str>, Error> {
        let mut pins = BTreeSet::new();
        for (index, pin) in self.pins.iter().enumerate() {
            let earlier = self.pins[..index].iter().map(|p| p.name.as_str());
            if let Some(error) = self.clash("pin", format!("pin.{}", pin.name), earlier, &pin.name, "SPICE reads them as one") {
                return Err(error);
            }
            pins.insert(pin.name.as_str());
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
        for (name, value) in [("w", device.w), ("l", device.l)] {
            let nm = (value * 1000.0).round();
            if !value.is_finite() || nm <= 0.0 {
                return Err(self.refuse(format!("{key}.{name}"), format!("{name} {value} um is no positive length")));
            }
            if (value * 1000.0 - nm).abs() > 1e-6 {
                return Err(self.refuse(format!("{key}.{name}"), format!("{name} {value} um is not a whole number of nanometres")));
            }
        }
        let w = (device.w * 1000.0).round() as i64;
        let l = (device.l * 1000.0).round() as i64;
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
        Ok(())
    }

    fn check_guards(&self) -> Result<(), Error> {
        for (index, guard) in self.guards.iter().enumerate() {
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
            if a.s != b.s {
                return Err(self.refuse(
                    format!("{key}.pattern"),
                    format!("a two-row cross shares one source on the axis, and {} and {} have sources {} and {}", a.name, b.name, a.s, b.s),
                ));
            }
            if a.fingers % 4 != 0 {
                return Err(self.refuse(
                    format!("{key}.pattern"),
                    format!("a two-row cross gives each slot half of {} fingers; a common-source pair needs an even count per slot", a.fingers),
                ));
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
            self.check_row_slots(index, row)?;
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

    // Slots that the floorplan of the cell draws: items in a plain cell, one
    // centre item and mirrored sides in a mirrored cell, and a cross only
    // alone in the centre, where it is drawn as two rows
    fn check_row_slots(&self, index: usize, row: &Row) -> Result<(), Error> {
        let key = format!("row[{index}]");
        let sides = !(row.centre.is_empty() && row.left.is_empty() && row.right.is_empty());
        if self.mirror.is_some() && !row.items.is_empty() {
            return Err(self.refuse(key, "a mirrored cell places its devices in centre, left and right, not items".into()));
        }
        if self.mirror.is_none() && sides {
            return Err(self.refuse(key, "centre, left and right are slots about a mirror axis; a cell without [mirror] places its devices in items".into()));
        }
        if row.centre.len() > 1 {
            return Err(self.refuse(format!("{key}.centre"), format!("{} items are centred; the axis takes one device or group", row.centre.len())));
        }
        let slots = row.items.iter().chain(&row.centre).chain(&row.left).chain(&row.right);
        for group in slots.filter_map(|item| self.group(item)).filter(|g| g.pattern == CROSS) {
            let alone = row.centre.len() == 1 && row.left.is_empty() && row.right.is_empty();
            if !(alone && row.centre[0] == group.name) {
                return Err(self.refuse(
                    format!("group.{}.pattern", group.name),
                    format!("pattern {CROSS:?} is a two-row cross, drawn only for a group centred alone in a row of a mirrored cell ({key} places {} otherwise)", group.name),
                ));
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

// Where a net is first listed under [mirror]: in a pair, with its partner, or under own
#[derive(Clone, Copy)]
enum Place<'a> {
    Pair(&'a str),
    Own,
}
