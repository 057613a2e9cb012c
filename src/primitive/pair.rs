// ----------------------------------------------------------------------------
// pair.rs : matched pair with pattern and end dummies
// ----------------------------------------------------------------------------

use super::{Unit, alternate};
use crate::desc::{Description, Group};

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
        let (desc, group) = (self.desc, self.group);
        let a = desc.device(&group.devices[0]).unwrap();
        let b = desc.device(&group.devices[1]).unwrap();
        let slots = group.pattern.chars().filter(|&c| c == 'A').count() as u32;
        let per_slot = a.fingers / slots;
        let mut units: Vec<Unit> = group
            .pattern
            .chars()
            .map(|letter| {
                let device = if letter == 'A' { a } else { b };
                let mut unit = Unit::of(desc, device, alternate(&device.s, &device.d, per_slot), false);
                unit.group = Some(group.name.clone());
                unit
            })
            .collect();
        with_dummies(desc, group, &mut units);
        units
    }

    // One half of a two-row cross, outer end first. The upper row holds the
    // first device on the left and the second on the right, the lower row the
    // reverse, and the source on the axis is shared with the mirrored slot.
    pub fn cross_half(&self, upper: bool, left: bool, first_dummy: usize) -> Vec<Unit> {
        let (desc, group) = (self.desc, self.group);
        let first = upper == left;
        let device = desc.device(&group.devices[if first { 0 } else { 1 }]).unwrap();
        let mut slot = Unit::of(desc, device, alternate(&device.s, &device.d, device.fingers / 2), false);
        slot.group = Some(group.name.clone());
        slot.axis_end = true;
        let mut units: Vec<Unit> = (0..group.dummies as usize).map(|index| Unit::dummy(desc, device, &group.name, first_dummy + index, slot.first())).collect();
        units.push(slot);
        units
    }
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
