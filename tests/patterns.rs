// ----------------------------------------------------------------------------
// patterns.rs : every pattern that builds draws each device whole
// ----------------------------------------------------------------------------

mod common;

use common::*;
use thicket::desc::Description;
use thicket::tech::Tech;

// Letters of the pattern grammar, the row separator included
const LETTERS: [char; 3] = ['A', 'B', '/'];
const LONGEST: usize = 6;
const FINGERS: [u32; 6] = [1, 2, 3, 4, 6, 8];
const DUMMIES: [u32; 2] = [1, 2];

fn patterns() -> Vec<String> {
    let mut all = vec![String::new()];
    let mut last = vec![String::new()];
    for _ in 0..LONGEST {
        last = last.iter().flat_map(|p| LETTERS.iter().map(move |c| format!("{p}{c}"))).collect();
        all.extend(last.iter().cloned());
    }
    all
}

// Each pattern, finger count and dummy count on one group of a cell; a
// description that builds must give every device of the SPICE view exactly
// its fingers, width and length in the GDS. Gives the count of builds.
fn sweep(cell: &str, group: &str, tech: &Tech) -> (usize, Vec<String>) {
    let base = Description::read(&root().join("cells").join(format!("{cell}.toml"))).unwrap();
    let members = base.group(group).unwrap().devices.clone();
    let (mut built, mut failures) = (0, Vec::new());
    for pattern in patterns() {
        for fingers in FINGERS {
            for dummies in DUMMIES {
                let mut desc = base.clone();
                let entry = desc.groups.iter_mut().find(|g| g.name == group).unwrap();
                entry.pattern = pattern.clone();
                entry.dummies = dummies;
                for device in desc.devices.iter_mut().filter(|d| members.contains(&d.name)) {
                    device.fingers = fingers;
                    device.w = fingers as f64;
                }
                let Ok(layout) = thicket::floorplan::build(&desc, tech) else { continue };
                built += 1;
                let spice = thicket::emit::spice(&layout, &desc);
                let result = thicket::emit::gds(&layout, tech).map_err(|e| e.to_string()).and_then(|gds| check_device_views(&spice, &gds, tech));
                if let Err(error) = result {
                    failures.push(format!("{cell} {group} {pattern:?} fingers {fingers} dummies {dummies}: {error}"));
                }
            }
        }
    }
    (built, failures)
}

#[test]
fn every_pattern_that_builds_draws_its_fingers() {
    let tech = Tech::load(&thicket::pdk_root().unwrap(), "ihp-sg13g2").unwrap();
    let mut failures = Vec::new();
    for (cell, group, least) in [("pair_n", "pair", 10), ("pass_pair_p", "pass", 10), ("sense_amp", "n_pair", 2), ("sense_amp", "pass", 2)] {
        let (built, mut found) = sweep(cell, group, &tech);
        assert!(built >= least, "{cell} {group}: only {built} descriptions built");
        failures.append(&mut found);
    }
    assert!(failures.is_empty(), "{} builds disagree:\n{}", failures.len(), failures.join("\n"));
}
