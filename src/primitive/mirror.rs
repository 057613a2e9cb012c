// ----------------------------------------------------------------------------
// mirror.rs : current mirror with a diode device and ratio
// ----------------------------------------------------------------------------

use super::pair::with_dummies;
use super::{Unit, alternate};
use crate::desc::{Description, Group};

// A diode-connected reference and its output on one gate and one source. Each
// slot holds one unit of fingers, running source, drain, source, so the
// ratio is the ratio of slot counts and every drain is an inner diffusion.
pub struct CurrentMirror<'a> {
    pub desc: &'a Description,
    pub group: &'a Group,
}

impl CurrentMirror<'_> {
    pub fn devices(&self) -> Vec<String> {
        self.group.devices.clone()
    }

    // Slot units in pattern order, with dummies at each end
    pub fn plain(&self) -> Vec<Unit> {
        let mut units: Vec<Unit> = self.group.pattern.chars().map(|letter| self.slot(if letter == 'A' { 0 } else { 1 }, letter)).collect();
        with_dummies(self.desc, self.group, &mut units);
        units
    }

    // Each device gives its own slots its own unit, so that a description
    // with unequal units is drawn as written and the view tests can see it
    fn slot(&self, member: usize, letter: char) -> Unit {
        let device = self.desc.device(&self.group.devices[member]).unwrap();
        let slots = self.group.pattern.chars().filter(|&c| c == letter).count() as u32;
        let mut unit = Unit::of(self.desc, device, alternate(&device.s, &device.d, device.fingers / slots), false);
        unit.group = Some(self.group.name.clone());
        unit
    }
}
