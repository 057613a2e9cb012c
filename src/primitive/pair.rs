// ----------------------------------------------------------------------------
// pair.rs : matched pair with pattern and end dummies
// ----------------------------------------------------------------------------

use super::{Unit, alternate};
use crate::desc::{Description, Device, Group};

// A matched pair with a common source. Every slot runs source, drain, source,
// so both drains are inner diffusions and the end dummies touch only the source.
pub struct Pair<'a> {
    pub desc: &'a Description,
    pub group: &'a Group,
}

impl Pair<'_> {
    pub fn devices(&self) -> Vec<String> {
        self.group.devices.clone()
    }

    // Slot units of one row in pattern order, with dummies at each end
    pub fn plain(&self) -> Vec<Unit> {
        let mut units = slot_units(self.desc, self.group, false);
        with_dummies(self.desc, self.group, &mut units);
        units
    }

    // One half of a two-row cross, outer end first. The upper row holds the
    // first device on the left and the second on the right, the lower row the
    // reverse, and the source on the axis is shared with the mirrored slot.
    pub fn cross_half(&self, upper: bool, left: bool, first_dummy: usize) -> Vec<Unit> {
        let device = self.desc.device(&self.group.devices[if upper == left { 0 } else { 1 }]).unwrap();
        let mut units = half_slot(self.desc, self.group, device, device.fingers / 2, first_dummy);
        units.last_mut().unwrap().axis_end = true;
        units
    }
}

// Slot units in pattern order, each slot from its source; with `turned`, the
// slots of the second half of the pattern read from their other end
pub fn slot_units(desc: &Description, group: &Group, turned: bool) -> Vec<Unit> {
    let a = desc.device(&group.devices[0]).unwrap();
    let b = desc.device(&group.devices[1]).unwrap();
    let slots = group.pattern.chars().filter(|&c| c == 'A').count() as u32;
    let per_slot = a.fingers / slots;
    let half = group.pattern.len() / 2;
    group
        .pattern
        .chars()
        .enumerate()
        .map(|(index, letter)| {
            let device = if letter == 'A' { a } else { b };
            let mut nets = alternate(&device.s, &device.d, per_slot);
            if turned && index >= half {
                nets.reverse();
            }
            let mut unit = Unit::of(desc, device, nets, false);
            unit.group = Some(group.name.clone());
            unit
        })
        .collect()
}

// One slot of a device at the outer end of a half row, with its end dummies outside it
pub fn half_slot(desc: &Description, group: &Group, device: &Device, fingers: u32, first_dummy: usize) -> Vec<Unit> {
    let mut slot = Unit::of(desc, device, alternate(&device.s, &device.d, fingers), false);
    slot.group = Some(group.name.clone());
    let mut units: Vec<Unit> = (0..group.dummies as usize).map(|index| Unit::dummy(desc, device, &group.name, first_dummy + index, slot.first())).collect();
    units.push(slot);
    units
}

// End dummies on both ends of a plain row of slots
pub fn with_dummies(desc: &Description, group: &Group, units: &mut Vec<Unit>) {
    let a = desc.device(&group.devices[0]).unwrap();
    let count = group.dummies as usize;
    let left = units[0].first().to_string();
    let right = units.last().unwrap().last().to_string();
    let mut row: Vec<Unit> = (0..count).map(|index| Unit::dummy(desc, a, &group.name, index, &left)).collect();
    row.append(units);
    row.extend((0..count).map(|index| Unit::dummy(desc, a, &group.name, count + index, &right)));
    *units = row;
}
