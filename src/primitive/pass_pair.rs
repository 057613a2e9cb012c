// ----------------------------------------------------------------------------
// pass_pair.rs : two pass gates with a common gate
// ----------------------------------------------------------------------------

use super::Unit;
use super::pair::{half_slot, slot_units, with_dummies};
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
        let mut units = slot_units(self.desc, self.group, true);
        with_dummies(self.desc, self.group, &mut units);
        units
    }

    // One half of a mirrored pass pair, outer end first: the dummies on the
    // source side and the drain towards the axis
    pub fn mirrored_half(&self, left: bool, first_dummy: usize) -> Vec<Unit> {
        let device = self.desc.device(&self.group.devices[if left { 0 } else { 1 }]).unwrap();
        half_slot(self.desc, self.group, device, device.fingers, first_dummy)
    }
}
