// ----------------------------------------------------------------------------
// offset_bench.rs : the offset bench, run on a stand-in comparator
// ----------------------------------------------------------------------------
//
// benches/offset.sp is run by ngspice with a stand-in sense_amp made of
// ideal sources and capacitors, whose offset, history and regeneration speed
// are set here, so that the bisection and its edge rules are tested apart
// from the amplifier. The stand-in is a test part only; the sign-off runs the
// deck on the extracted amplifier.

mod common;

use common::*;

const VDD: f64 = 1.2;

// Regeneration time constants of the stand-in, in ps
const FAST: f64   = 50.0;
const NARROW: f64 = 230.0;
const SLOW: f64   = 5000.0;

// Tolerance of a read offset, in mV. The bisection ends on a bracket of
// 300 mV / 2^12 = 0.073 mV.
const TOLERANCE_MV: f64 = 0.2;

// Steps of a bisection that runs to the end, both ends included
const FULL_STEPS: usize = 14;

// ============================================================================
// Stand-in
// ============================================================================

#[derive(Clone, Copy, PartialEq)]
enum Fault {
    None,
    OutAtHalf,
    NoSa0,
    NoSab0,
    Swapped,
}

// SA0 and SAB0 follow BL and BLB in the lower half of the SAEN swing and
// regenerate in the upper half, so that the held state cannot move the offset
// while SAEN rises. Each node then charges toward its rail at a rate set by
// SA0 - SAB0, so a small split resolves late. The offset is subtracted on the
// BL side and moves by `change_mv` from a low to a high held state.
fn stand_in(offset_mv: f64, change_mv: f64, regeneration_ps: f64, fault: Fault) -> String {
    let (a, b) = match fault {
        Fault::NoSa0 => ("sp", "sab0"),
        Fault::NoSab0 => ("sa0", "sbp"),
        Fault::Swapped => ("sab0", "sa0"),
        _ => ("sa0", "sab0"),
    };
    let out = if fault == Fault::OutAtHalf { "v(VDD) / 2".to_string() } else { "v(q)".to_string() };
    let tau = format!("{regeneration_ps}p");
    let offset = offset_mv / 1000.0;
    let change = change_mv / 1000.0;
    [
        ".subckt sense_amp BL BLB SAEN OUT OUTB VDD VSS".to_string(),
        "BEN  en   VSS V = max(0, min(1, v(SAEN) / v(VDD)))".to_string(),
        "BFOL fol  VSS V = max(0, 1 - 2 * v(en))".to_string(),
        "BACT act  VSS V = max(0, 2 * v(en) - 1)".to_string(),
        format!("BOS  os   VSS V = {offset} + {change} * v(q) / v(VDD)"),
        format!("CA   {a:<4} VSS 1f"),
        format!("CB   {b:<4} VSS 1f"),
        format!(
            "BA   VSS  {a:<4} I = 1f * (v(fol) * (v(BL) - v(os) - v({a})) / 50p + v(act) * (v({a}) - v({b})) / {tau} * ((v({a}) > v({b})) ? v(VDD) - v({a}) : v({a})) / v(VDD))"
        ),
        format!(
            "BB   VSS  {b:<4} I = 1f * (v(fol) * (v(BLB) - v({b})) / 50p + v(act) * (v({b}) - v({a})) / {tau} * ((v({b}) > v({a})) ? v(VDD) - v({b}) : v({b})) / v(VDD))"
        ),
        "CQ   q    VSS 1f".to_string(),
        format!("BQ   VSS  q    I = 1f * v(act) * (v(VDD) * (1 + tanh((v({a}) - v({b})) / 10m)) / 2 - v(q)) / 20p"),
        format!("BO   OUT  VSS V = {out}"),
        "BOB  OUTB VSS V = v(VDD) - v(q)".to_string(),
        ".ends sense_amp".to_string(),
        String::new(),
    ]
    .join("\n")
}

fn comparator(offset_mv: f64) -> String {
    stand_in(offset_mv, 0.0, FAST, Fault::None)
}

// Offsets after a low and after a high result
fn with_history(low_mv: f64, high_mv: f64) -> String {
    stand_in(low_mv, high_mv - low_mv, FAST, Fault::None)
}

// ============================================================================
// Runs
// ============================================================================

fn steps(run: &DeckRun, prior: u32) -> usize {
    let tag = format!(" prior {prior} dv ");
    run.stdout.lines().filter(|l| l.starts_with("step ") && l.contains(&tag)).count()
}

fn run(case: &str, cell: &str) -> DeckRun {
    run_deck("offset.sp", case, cell, VDD)
}

// Prior low, prior high and history figures of a run that must succeed
fn figures(case: &str, cell: &str) -> (f64, f64, f64) {
    let run = run(case, cell);
    assert!(run.status.success(), "{case}: ngspice failed\n{}", run.show());
    let figure = |name| run.figure(name).unwrap_or_else(|| panic!("{case}: no {name}\n{}", run.show()));
    (figure("prior_low_mv"), figure("prior_high_mv"), figure("history_mv"))
}

fn near(value: f64, expected: f64, tolerance: f64) -> bool {
    (value - expected).abs() <= tolerance
}

// ============================================================================
// Bisection
// ============================================================================

#[test]
fn offset_reads_back_after_both_prior_states() {
    for (case, offset) in [("offset_plus_40", 40.0), ("offset_minus_40", -40.0)] {
        let (low, high, history) = figures(case, &comparator(offset));
        assert!(near(low, offset, TOLERANCE_MV), "{case}: prior_low_mv {low}");
        assert!(near(high, offset, TOLERANCE_MV), "{case}: prior_high_mv {high}");
        assert!(near(history, 0.0, TOLERANCE_MV), "{case}: history_mv {history}");
    }
}

// Both orders, so that swapped figures cannot pass
#[test]
fn held_state_offset_gives_history_with_its_sign() {
    for (case, low_mv, high_mv) in [("offset_history_down", 10.0, -6.0), ("offset_history_up", -6.0, 10.0)] {
        let (low, high, history) = figures(case, &with_history(low_mv, high_mv));
        assert!(near(low, low_mv, TOLERANCE_MV), "{case}: prior_low_mv {low}");
        assert!(near(high, high_mv, TOLERANCE_MV), "{case}: prior_high_mv {high}");
        assert!(near(history, (high_mv - low_mv) / 2.0, TOLERANCE_MV), "{case}: history_mv {history}");
    }
}

// ============================================================================
// Edge rules
// ============================================================================

// Low and high priors carry the two signs, so each run tests both ends
#[test]
fn offsets_inside_the_ends_read_back() {
    let (low, high, _) = figures("offset_inside_ends", &with_history(149.0, -149.0));
    assert!(near(low, 149.0, TOLERANCE_MV), "prior_low_mv {low}");
    assert!(near(high, -149.0, TOLERANCE_MV), "prior_high_mv {high}");
}

#[test]
fn offsets_past_the_ends_print_the_bound() {
    let (low, high, _) = figures("offset_past_ends", &with_history(151.0, -151.0));
    assert_eq!(low, 150.0);
    assert_eq!(high, -150.0);
}

#[test]
fn swapped_decision_prints_the_upper_bound() {
    let (low, high, _) = figures("offset_swapped", &stand_in(0.0, 0.0, FAST, Fault::Swapped));
    assert_eq!(low, 150.0);
    assert_eq!(high, 150.0);
}

#[test]
fn unresolved_ends_void_the_run() {
    let run = run("offset_slow", &stand_in(0.0, 0.0, SLOW, Fault::None));
    assert!(!run.status.success(), "a run without resolution passed\n{}", run.show());
    assert!(run.stdout.contains("error: the sense at a +-150 mV end did not resolve"), "{}", run.show());
    assert_eq!(run.figure("prior_low_mv"), None);
}

#[test]
fn prior_state_off_its_rail_stops_the_run() {
    let run = run("offset_out_at_half", &stand_in(0.0, 0.0, FAST, Fault::OutAtHalf));
    assert!(!run.status.success(), "a run without a held state passed\n{}", run.show());
    assert!(run.stdout.contains("error: the prior state is not at a rail before the measured sense"), "{}", run.show());
    assert_eq!(run.figure("prior_low_mv"), None);
}

// SA0 and SAB0 split by VDD/2 within the window from 1 mV, and not from 0.3 mV
#[test]
fn narrow_bracket_ends_the_bisection_early() {
    let run = run("offset_narrow", &stand_in(25.0, 0.0, NARROW, Fault::None));
    assert!(run.status.success(), "ngspice failed\n{}", run.show());
    for (name, prior) in [("prior_low_mv", 0), ("prior_high_mv", 1)] {
        let value = run.figure(name).unwrap_or_else(|| panic!("no {name}\n{}", run.show()));
        assert!(near(value, 25.0, 0.5), "{name} {value}\n{}", run.show());
        let steps = steps(&run, prior);
        assert!(steps > 2 && steps < FULL_STEPS, "prior {prior}: {steps} steps\n{}", run.show());
    }
}

// ============================================================================
// Missing and garbled cells
// ============================================================================

fn assert_void(run: &DeckRun) {
    assert!(!run.status.success() || run.figure("prior_low_mv").is_none(), "figures from a broken cell\n{}", run.show());
}

#[test]
fn missing_cell_is_refused() {
    let run = run("offset_missing_cell", "");
    assert_void(&run);
    assert!(run.stderr.contains("unknown subckt"), "{}", run.show());
}

// The stop source names both nodes, so a missing one must still reach the deck's own message
#[test]
fn cell_without_sa0_or_sab0_is_refused() {
    for (case, fault) in [("offset_no_sa0", Fault::NoSa0), ("offset_no_sab0", Fault::NoSab0)] {
        let run = run(case, &stand_in(0.0, 0.0, FAST, fault));
        assert_void(&run);
        assert!(run.stdout.contains("error: SA0 or SAB0 of the amplifier cannot be read"), "{case}\n{}", run.show());
    }
}

#[test]
fn garbled_cell_is_refused() {
    let cell = std::fs::read_to_string(root().join("tests/cases/offset/garbled.sp")).expect("garbled stand-in");
    assert_void(&run("offset_garbled", &cell));
}
