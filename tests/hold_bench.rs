// ----------------------------------------------------------------------------
// hold_bench.rs : the count of the hold bench, run on stand-in outputs
// ----------------------------------------------------------------------------
//
// benches/hold.sp is run by ngspice with a stand-in sense_amp whose OUT and
// OUTB are sources with set levels at the bench's six check times, so that
// the count is tested apart from the amplifier. The stand-in is a test part
// only; the sign-off runs the deck on the extracted amplifier.

mod common;

use common::*;

const VDD: f64 = 1.2;
const CHECKS_NS: [f64; 6] = [3.9, 13.9, 15.9, 19.9, 29.9, 31.9];

// A source that holds each level for 0.8 ns around its check time
fn pwl(levels: &[f64; 6]) -> String {
    let mut points = vec![format!("0 {}", levels[0])];
    for (t, v) in CHECKS_NS.iter().zip(levels) {
        points.push(format!("{:.2}n {v}", t - 0.4));
        points.push(format!("{:.2}n {v}", t + 0.4));
    }
    format!("PWL({})", points.join(" "))
}

fn stand_in(out: &[f64; 6], outb: &[f64; 6]) -> String {
    format!(
        ".subckt sense_amp BL BLB SAEN OUT OUTB VDD VSS\nVO OUT VSS {}\nVOB OUTB VSS {}\n.ends sense_amp\n",
        pwl(out),
        pwl(outb)
    )
}

fn run(case: &str, cell: &str) -> DeckRun {
    run_deck("hold.sp", case, cell, VDD)
}

// None when ngspice succeeds but prints no count
fn count(case: &str, cell: &str) -> Option<f64> {
    let run = run(case, cell);
    assert!(run.status.success(), "{case}: ngspice exited with {}\n{}", run.status, run.stderr);
    run.figure("wrong")
}

fn nominal() -> ([f64; 6], [f64; 6]) {
    ([VDD, VDD, VDD, 0.0, 0.0, 0.0], [0.0, 0.0, 0.0, VDD, VDD, VDD])
}

#[test]
fn held_outputs_count_nothing() {
    let (out, outb) = nominal();
    assert_eq!(count("hold_nominal", &stand_in(&out, &outb)), Some(0.0));
}

#[test]
fn high_output_just_past_the_band_counts() {
    let (mut out, outb) = nominal();
    out[1] = 0.89 * VDD;
    assert_eq!(count("hold_high_past", &stand_in(&out, &outb)), Some(1.0));
    out[1] = 0.91 * VDD;
    assert_eq!(count("hold_high_inside", &stand_in(&out, &outb)), Some(0.0));
}

#[test]
fn low_output_just_past_the_band_counts() {
    let (out, mut outb) = nominal();
    outb[1] = 0.11 * VDD;
    assert_eq!(count("hold_low_past", &stand_in(&out, &outb)), Some(1.0));
    outb[1] = 0.09 * VDD;
    assert_eq!(count("hold_low_inside", &stand_in(&out, &outb)), Some(0.0));
}

// An overwrite in either direction counts both outputs
#[test]
fn overwrite_counts_in_both_directions() {
    let (mut out, mut outb) = nominal();
    out[1] = 0.0;
    outb[1] = VDD;
    assert_eq!(count("hold_overwrite_one", &stand_in(&out, &outb)), Some(2.0));
    let (mut out, mut outb) = nominal();
    out[4] = VDD;
    outb[4] = 0.0;
    assert_eq!(count("hold_overwrite_zero", &stand_in(&out, &outb)), Some(2.0));
}

// A read that never set the state counts at its own check
#[test]
fn unset_prior_state_counts() {
    let (mut out, outb) = nominal();
    out[0] = 0.5 * VDD;
    assert_eq!(count("hold_unset", &stand_in(&out, &outb)), Some(1.0));
}

#[test]
fn missing_cell_prints_no_count() {
    let run = run("hold_missing_cell", "");
    assert!(!run.status.success(), "ngspice ran the deck without sense_amp");
    assert!(run.stderr.contains("unknown subckt"), "{}\n{}", run.stdout, run.stderr);
    assert_eq!(run.figure("wrong"), None);
}
