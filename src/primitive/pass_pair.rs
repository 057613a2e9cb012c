// ----------------------------------------------------------------------------
// pass_pair.rs : two pass gates with a common gate
// ----------------------------------------------------------------------------

use super::{Unit, alternate, pair};
use crate::desc::{Description, Group};

// Two pass gates that share their gate and no diffusion
pub struct PassPair<'a> {
    pub desc: &'a Description,
    pub group: &'a Group,
}

impl PassPair<'_> {
    pub fn devices(&self) -> Vec<String> {
        self.group.devices.clone()
    }

    // Slot units in one row; the second half of the pattern is turned, so the
    // pattern reads the same from either end
    pub fn plain(&self) -> Vec<Unit> {
        let (desc, group) = (self.desc, self.group);
        let a = desc.device(&group.devices[0]).unwrap();
        let b = desc.device(&group.devices[1]).unwrap();
        let slots = group.pattern.chars().filter(|&c| c == 'A').count() as u32;
        let per_slot = a.fingers / slots;
        let half = group.pattern.len() / 2;
        let mut units: Vec<Unit> = group
            .pattern
            .chars()
            .enumerate()
            .map(|(index, letter)| {
                let device = if letter == 'A' { a } else { b };
                let mut nets = alternate(&device.s, &device.d, per_slot);
                if index >= half {
                    nets.reverse();
                }
                let mut unit = Unit::of(desc, device, nets, false);
                unit.group = Some(group.name.clone());
                unit
            })
            .collect();
        pair::with_dummies(desc, group, &mut units);
        units
    }

    // One half of a mirrored pass pair, outer end first: the dummies on the
    // source side and the drain towards the axis
    pub fn mirrored_half(&self, left: bool, first_dummy: usize) -> Vec<Unit> {
        let (desc, group) = (self.desc, self.group);
        let device = desc.device(&group.devices[if left { 0 } else { 1 }]).unwrap();
        let mut slot = Unit::of(desc, device, alternate(&device.s, &device.d, device.fingers), false);
        slot.group = Some(group.name.clone());
        let mut units: Vec<Unit> = (0..group.dummies as usize).map(|index| Unit::dummy(desc, device, &group.name, first_dummy + index, slot.first())).collect();
        units.push(slot);
        units
    }
}
