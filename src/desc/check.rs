// ----------------------------------------------------------------------------
// check.rs : refusals of descriptions that cannot be built
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use super::{CROSS, VIEW_LIMIT, CellKind, Description, Device, Group, GroupKind, GuardKind, MosType, Row, Strap, is_name, name_rule};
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

// Columns of a strap row. A column takes 380 bytes of GDS, so this count
// leaves about 5 KB of the view limit for the cell's devices.
pub const MAX_COLUMNS: u32 = 120;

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
        self.check_strap(&pins, &tech.rules)?;
        let grouped = self.check_groups()?;
        self.check_guards()?;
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
        let straps = self.strap.iter().flat_map(|s| [s.ground.as_str(), s.power.as_str()]);
        self.pins.iter().map(|p| p.name.as_str()).chain(terminals).chain(self.guards.iter().map(|g| g.net.as_str())).chain(straps).collect()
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
        if let Some(strap) = &self.strap {
            nets.push(("strap.ground".to_string(), &strap.ground));
            nets.push(("strap.power".to_string(), &strap.power));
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
        if let Some(strap) = &self.strap {
            if strap.columns > MAX_COLUMNS {
                return Err(self.refuse("strap.columns", format!("{} columns pass the {MAX_COLUMNS} that keep a strap row's GDS view under {VIEW_LIMIT} bytes with room for its devices", strap.columns)));
            }
            let most = longest_pitch(rules);
            if !strap.pitch.is_finite() {
                return Err(self.refuse("strap.pitch", format!("pitch {} is no finite length in um", strap.pitch)));
            }
            if strap.pitch * 1000.0 > most as f64 + 1e-6 {
                return Err(self.refuse(
                    "strap.pitch",
                    format!("pitch {} um passes the {} um at which every point of a column stays within the kit's latch-up distance of its taps (LU.a, LU.b)", strap.pitch, most as f64 / 1000.0),
                ));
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
            let strapped = self.strap.as_ref().is_some_and(|strap| match device.mos {
                MosType::Nmos => strap.ground == device.b,
                MosType::Pmos => strap.power == device.b,
            });
            let tied = strapped || self.guards.iter().any(|g| g.diffusion.biases() == device.mos && g.net == device.b);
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
        if group.kind == GroupKind::Mirror {
            return self.check_current_mirror(group);
        }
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

    // ========================================================================
    // Current mirrors
    // ========================================================================

    // A diode-connected reference and an output that differ in finger count
    // only, drawn in one row of equal unit slots about one centroid
    fn check_current_mirror(&self, group: &Group) -> Result<(), Error> {
        let key = format!("group.{}", group.name);
        let reference = self.device(&group.devices[0]).unwrap();
        let output = self.device(&group.devices[1]).unwrap();
        if self.mirror.is_some() {
            return Err(self.refuse(format!("{key}.kind"), format!("a current mirror is drawn in a plain row, which a cell with [mirror] does not have ({} is such a group)", group.name)));
        }
        if reference.d != reference.g {
            return Err(self.refuse(
                format!("{key}.devices"),
                format!("{}, the first device of a current mirror, has drain {} and gate {}; the reference must be diode-connected", reference.name, reference.d, reference.g),
            ));
        }
        if output.d == reference.d {
            return Err(self.refuse(format!("{key}.devices"), format!("{} has its drain on {}, the drain of the reference, so it is a second diode and no output", output.name, output.d)));
        }

        // alike but for the finger count
        let um = |nm: i64| format!("{} um", nm as f64 / 1000.0);
        let length = |device: &Device| (device.l * 1000.0).round() as i64;
        let differences = [
            ("type", reference.mos != output.mos, reference.mos.model().to_string(), output.mos.model().to_string()),
            ("gate", reference.g != output.g, reference.g.clone(), output.g.clone()),
            ("source", reference.s != output.s, reference.s.clone(), output.s.clone()),
            ("bulk", reference.b != output.b, reference.b.clone(), output.b.clone()),
            ("finger width", self.finger_width(reference) != self.finger_width(output), um(self.finger_width(reference)), um(self.finger_width(output))),
            ("length", length(reference) != length(output), um(length(reference)), um(length(output))),
        ];
        if let Some((what, _, a, b)) = differences.iter().find(|difference| difference.1) {
            return Err(self.refuse(key, format!("{} and {} differ in {what} ({a} and {b}); the devices of a current mirror differ in finger count only", reference.name, output.name)));
        }
        if group.dummies == 0 {
            return Err(self.refuse(format!("{key}.dummies"), "no end dummies; a matched group needs at least one dummy at each end".into()));
        }

        // unit slots about one centroid
        let pattern = &group.pattern;
        let pattern_key = format!("{key}.pattern");
        if pattern.is_empty() || pattern.chars().any(|c| c != 'A' && c != 'B') {
            return Err(self.refuse(pattern_key, format!("pattern {pattern:?} must be made of A and B; a current mirror is drawn in one row of unit slots")));
        }
        let slots = |letter: char| pattern.chars().filter(|&c| c == letter).count() as u32;
        let (slots_a, slots_b) = (slots('A'), slots('B'));
        if slots_a == 0 || slots_b == 0 {
            return Err(self.refuse(pattern_key, format!("pattern {pattern:?} must give both A and B a slot")));
        }
        for (device, count) in [(reference, slots_a), (output, slots_b)] {
            if device.fingers % count != 0 {
                return Err(self.refuse(pattern_key, format!("{count} slots of {} in {pattern:?} do not divide its {} fingers", device.name, device.fingers)));
            }
        }
        let (unit_a, unit_b) = (reference.fingers / slots_a, output.fingers / slots_b);
        if unit_a != unit_b {
            return Err(self.refuse(
                pattern_key,
                format!(
                    "{pattern:?} gives {} slots of {unit_a} fingers and {} slots of {unit_b}; the finger counts of a current mirror are whole numbers of one unit",
                    reference.name, output.name
                ),
            ));
        }
        let index_sum = |letter: char| -> u32 { pattern.char_indices().filter(|&(_, c)| c == letter).map(|(i, _)| i as u32).sum() };
        if index_sum('A') * slots_b != index_sum('B') * slots_a {
            let centre = |letter: char, count: u32| index_sum(letter) as f64 / count as f64;
            return Err(self.refuse(
                pattern_key,
                format!(
                    "pattern {pattern:?} is not common-centroid; the slots of {} centre on slot {} and those of {} on slot {}",
                    reference.name,
                    centre('A', slots_a),
                    output.name,
                    centre('B', slots_b)
                ),
            ));
        }
        if unit_a % 2 != 0 {
            return Err(self.refuse(
                pattern_key,
                format!("{pattern:?} gives each slot {unit_a} finger(s); a current mirror shares its source, so a slot needs an even count to keep its drain an inner diffusion"),
            ));
        }
        Ok(())
    }

    // ========================================================================
    // Strap rows
    // ========================================================================

    // Pitch and well window against the tap and well rules, and the two nets
    fn check_strap(&self, pins: &BTreeSet<&str>, r: &Rules) -> Result<(), Error> {
        let Some(strap) = &self.strap else { return Ok(()) };
        if strap.columns == 0 {
            return Err(self.refuse("strap.columns", "zero columns; a strap row needs at least one".into()));
        }
        let least = StrapLeast::new(r);
        let um = |nm: i64| nm as f64 / 1000.0;
        let pitch = self.strap_length("strap.pitch", "pitch", strap.pitch, r)?;
        if pitch <= 0 {
            return Err(self.refuse("strap.pitch", format!("pitch {} um is no positive length", strap.pitch)));
        }
        if pitch < least.pitch() {
            return Err(self.refuse(
                "strap.pitch",
                format!(
                    "pitch {} um is under the {} um that a well window of {} um (NW.a, NW.e, Act.d) and {} um on each side for half a substrate tap and its space to the well (pSD.k, NW.f) need",
                    strap.pitch,
                    um(least.pitch()),
                    um(least.window),
                    um(least.side)
                ),
            ));
        }

        // well window
        if strap.well.len() != 2 {
            return Err(self.refuse("strap.well", format!("the well window is given as [x0, x1] in um, and {} numbers are given", strap.well.len())));
        }
        let x0 = self.strap_length("strap.well", "well edge", strap.well[0], r)?;
        let x1 = self.strap_length("strap.well", "well edge", strap.well[1], r)?;
        let window = format!("well window [{}, {}] um", strap.well[0], strap.well[1]);
        if x0 >= x1 {
            return Err(self.refuse("strap.well", format!("{window} is empty; its left edge comes first")));
        }
        if x0 < 0 || x1 > pitch {
            return Err(self.refuse("strap.well", format!("{window} reaches outside the column, which runs from 0 to {} um", strap.pitch)));
        }
        if x1 - x0 < least.window {
            return Err(self.refuse(
                "strap.well",
                format!("{window} is {} um wide, under the {} um that the n-well needs round a well tap (NW.a, NW.e, Act.d)", um(x1 - x0), um(least.window)),
            ));
        }
        for (side, room) in [("left", x0), ("right", pitch - x1)] {
            if room < least.side {
                return Err(self.refuse(
                    "strap.well",
                    format!(
                        "{window} leaves {} um to the {side} column boundary, under the {} um that half a substrate tap and its space to the well need (pSD.k, NW.f)",
                        um(room),
                        um(least.side)
                    ),
                ));
            }
        }

        // nets
        for (key, net) in [("strap.ground", &strap.ground), ("strap.power", &strap.power)] {
            if !pins.contains(net.as_str()) {
                return Err(self.refuse(key, format!("net {net} of the strap row is no pin of the cell")));
            }
        }
        if strap.ground == strap.power {
            return Err(self.refuse("strap.power", format!("ground and power are both {}; the substrate and well taps would short them", strap.power)));
        }
        self.check_strap_cell(strap)
    }

    // A strap cell holds its strap row and, for LVS, at most one device of
    // each type, whose drain, gate and source are labelled as pins where they
    // are drawn and so must be pins of their own
    fn check_strap_cell(&self, strap: &Strap) -> Result<(), Error> {
        if !self.guards.is_empty() {
            return Err(self.refuse("guard[0]", "the strap row ties a strap cell; a guard has no place beside it".into()));
        }
        if let Some(group) = self.groups.first() {
            return Err(self.refuse(format!("group.{}", group.name), format!("a strap cell draws its devices one by one; group {} has no place in it", group.name)));
        }
        if self.mirror.is_some() {
            return Err(self.refuse("mirror", "a strap cell is drawn without a mirror axis".into()));
        }
        for (index, device) in self.devices.iter().enumerate() {
            let key = format!("device.{}", device.name);
            if let Some(first) = self.devices[..index].iter().find(|d| d.mos == device.mos) {
                return Err(self.refuse(key, format!("{} is a second {} beside {}; a strap cell holds one device of each type", device.name, device.mos.model(), first.name)));
            }
            for (terminal, net) in [("d", &device.d), ("g", &device.g), ("s", &device.s)] {
                let rule = "a strap cell labels every drain, gate and source as a pin of its own";
                if !self.pins.iter().any(|p| &p.name == net) {
                    return Err(self.refuse(format!("{key}.{terminal}"), format!("net {net} is no pin; {rule}")));
                }
                if *net == strap.ground || *net == strap.power {
                    return Err(self.refuse(format!("{key}.{terminal}"), format!("net {net} is a net of the strap row; {rule}")));
                }
                let uses = self.devices.iter().flat_map(|d| [&d.d, &d.g, &d.s]).filter(|n| *n == net).count();
                if uses > 1 {
                    return Err(self.refuse(format!("{key}.{terminal}"), format!("net {net} reaches {uses} terminals; {rule}")));
                }
            }
        }
        Ok(())
    }

    // A length of the strap table in nm, finite, whole and on the grid
    fn strap_length(&self, key: &str, what: &str, value: f64, r: &Rules) -> Result<i64, Error> {
        if !value.is_finite() {
            return Err(self.refuse(key, format!("{what} {value} is no finite length in um")));
        }
        let nm = (value * 1000.0).round();
        if (value * 1000.0 - nm).abs() > 1e-6 {
            return Err(self.refuse(key, format!("{what} {value} um is not a whole number of nanometres")));
        }
        let nm = nm as i64;
        if nm % r.grid != 0 {
            return Err(self.refuse(key, format!("{what} {value} um is off the {} um grid", r.grid as f64 / 1000.0)));
        }
        Ok(nm)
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
        if let Some(strap) = &self.strap {
            for net in [&strap.ground, &strap.power] {
                uses.entry(net.as_str()).or_default().push("the strap row".into());
            }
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
// Least sizes of a strap row
// ============================================================================

// Narrowest well window, and least room from a column boundary to the
// window, that hold taps of one contact row under the kit's rules
pub struct StrapLeast {
    pub window: i64,
    pub side: i64,
}

impl StrapLeast {
    pub fn new(r: &Rules) -> StrapLeast {
        let tap = r.cont_size + 2 * r.activ_over_cont;
        // a well tap one contact high meets the active area rule by its length
        let well_tap = round_up(tap.max(divide_up(r.activ_area, tap)), r.grid);
        // a substrate tap meets the pSD area rule with its implant, and its half lands on the grid
        let implant = tap + 2 * r.psd_over_ptap;
        let substrate_tap = tap.max(divide_up(r.activ_area, tap)).max(divide_up(r.psd_area, implant) - 2 * r.psd_over_ptap);
        StrapLeast {
            window: r.nwell_width.max(well_tap + 2 * r.nwell_over_ntap),
            side: round_up(substrate_tap, 2 * r.grid) / 2 + r.nwell_ptap_space,
        }
    }

    pub fn pitch(&self) -> i64 {
        self.window + 2 * self.side
    }
}

// Every point of a column lies within half a pitch of its taps across the
// row, so the pitch keeps that half within the kit's latch-up distances
pub fn longest_pitch(r: &Rules) -> i64 {
    2 * r.latchup_tie.min(r.latchup_substrate)
}

fn divide_up(value: i64, by: i64) -> i64 {
    (value + by - 1) / by
}

fn round_up(value: i64, step: i64) -> i64 {
    divide_up(value, step) * step
}

// Where a net is first listed under [mirror]: in a pair, with its partner, or under own
#[derive(Clone, Copy)]
enum Place<'a> {
    Pair(&'a str),
    Own,
}
