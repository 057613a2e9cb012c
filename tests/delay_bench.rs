// ----------------------------------------------------------------------------
// delay_bench.rs : the delay bench, run on stand-in outputs
// ----------------------------------------------------------------------------

mod common;

use common::*;

const VDD: f64 = 1.2;

// SAEN at 50 % in the two reads of benches/delay.sp, in ps. The stand-ins
// are timed to these edges, so they must follow any change to the deck's
// stimulus.
const READ_ONE: f64  = 4125.0;
const READ_ZERO: f64 = 10675.0;

const EDGE: f64      = 20.0;
const TOLERANCE: f64 = 0.1;

const FIGURES: [&str; 5] = ["read1_out_ps", "read1_outb_ps", "read0_out_ps", "read0_outb_ps", "delay_ps"];

// ============================================================================
// Stand-in
// ============================================================================

// A level from t = 0, then moves to new levels, each a linear edge of EDGE
// centred on its time in ps
fn pwl(start: f64, moves: &[(f64, f64)]) -> String {
    let mut points = vec![format!("0 {start}")];
    let mut level = start;
    for &(time, to) in moves {
        points.push(format!("{}p {level}", time - EDGE / 2.0));
        points.push(format!("{}p {to}", time + EDGE / 2.0));
        level = to;
    }
    format!("PWL({})", points.join(" "))
}

fn stand_in(out: &str, outb: &str) -> String {
    format!(".subckt sense_amp BL BLB SAEN OUT OUTB VDD VSS\nVO  OUT  VSS {out}\nVOB OUTB VSS {outb}\n.ends sense_amp\n")
}

// Delays in ps, in the order of FIGURES
fn timed(delays: [f64; 4]) -> String {
    stand_in(
        &pwl(0.0, &[(READ_ONE + delays[0], VDD), (READ_ZERO + delays[2], 0.0)]),
        &pwl(VDD, &[(READ_ONE + delays[1], 0.0), (READ_ZERO + delays[3], VDD)]),
    )
}

// ============================================================================
// Runs
// ============================================================================

fn run(case: &str, cell: &str) -> DeckRun {
    run_deck("delay.sp", case, cell, VDD)
}

fn figures(case: &str, cell: &str) -> Vec<f64> {
    let run = run(case, cell);
    assert!(run.status.success(), "{case}: ngspice failed\n{}", run.show());
    FIGURES.iter().map(|name| run.figure(name).unwrap_or_else(|| panic!("{case}: no {name}\n{}", run.show()))).collect()
}

fn assert_error(case: &str, cell: &str, message: &str) {
    let run = run(case, cell);
    assert!(!run.status.success(), "{case}: the run passed\n{}", run.show());
    assert!(run.stdout.contains(message), "{case}: no \"{message}\"\n{}", run.show());
    for name in FIGURES {
        assert_eq!(run.figure(name), None, "{case}: {name} printed\n{}", run.show());
    }
}

// delay_ps must be the named figure and the greatest set delay
fn assert_greatest(case: &str, delays: [f64; 4], expected: &str) {
    let read = figures(case, &timed(delays));
    let index = FIGURES.iter().position(|name| *name == expected).unwrap();
    let greatest = delays.iter().cloned().fold(f64::MIN, f64::max);
    assert_eq!(read[4], read[index], "{case}: delay_ps is not {expected}: {read:?}");
    assert!((read[4] - greatest).abs() <= TOLERANCE, "{case}: delay_ps {} against {greatest}", read[4]);
}

// ============================================================================
// Delays
// ============================================================================

#[test]
fn set_delays_read_back() {
    let delays = [310.0, 587.5, 642.25, 295.0];
    let read = figures("delay_set", &timed(delays));
    for (index, set) in delays.iter().enumerate() {
        assert!((read[index] - set).abs() <= TOLERANCE, "{} {} against {set}", FIGURES[index], read[index]);
    }
    assert!((read[4] - 642.25).abs() <= TOLERANCE, "delay_ps {}", read[4]);
}

#[test]
fn later_output_is_taken_in_either_order() {
    assert_greatest("delay_out_later", [520.0, 300.0, 400.0, 380.0], "read1_out_ps");
    assert_greatest("delay_outb_later", [300.0, 350.0, 380.0, 610.0], "read0_outb_ps");
}

// The two cases differ only in the OUT delay of the read of 0
#[test]
fn slower_read_is_taken_either_way() {
    assert_greatest("delay_read_one_slower", [300.0, 540.0, 500.0, 250.0], "read1_outb_ps");
    assert_greatest("delay_read_zero_slower", [300.0, 540.0, 560.0, 250.0], "read0_out_ps");
}

// ============================================================================
// Errors
// ============================================================================

// Moves of a healthy OUT and OUTB, 300 and 500 ps after SAEN
fn out_moves() -> Vec<(f64, f64)> {
    vec![(READ_ONE + 300.0, VDD), (READ_ZERO + 500.0, 0.0)]
}

fn outb_moves() -> Vec<(f64, f64)> {
    vec![(READ_ONE + 500.0, 0.0), (READ_ZERO + 300.0, VDD)]
}

#[test]
fn output_that_never_switches_is_an_error() {
    let outb_stuck = stand_in(&pwl(0.0, &out_moves()), &pwl(VDD, &[]));
    assert_error("delay_outb_stuck", &outb_stuck, "error: OUTB did not fall in the read of 1");

    let out_stuck = stand_in(&pwl(0.0, &out_moves()[..1]), &pwl(VDD, &outb_moves()));
    assert_error("delay_out_stuck", &out_stuck, "error: OUT did not fall in the read of 0");
}

// A latch that flips and is then flipped back, once on a rising and once on
// a falling output
#[test]
fn output_that_switches_back_is_an_error() {
    let mut moves = out_moves();
    moves.insert(1, (READ_ONE + 700.0, 0.0));
    moves.insert(2, (READ_ONE + 900.0, VDD));
    let rises_back = stand_in(&pwl(0.0, &moves), &pwl(VDD, &outb_moves()));
    assert_error("delay_out_back_read_one", &rises_back, "error: OUT crossed the wrong way after switching in the read of 1");

    let mut moves = out_moves();
    moves.push((READ_ZERO + 800.0, VDD));
    let falls_back = stand_in(&pwl(0.0, &moves), &pwl(VDD, &outb_moves()));
    assert_error("delay_out_back_read_zero", &falls_back, "error: OUT crossed the wrong way after switching in the read of 0");
}

// Swapped outputs hold the wrong state after the prior sense
#[test]
fn swapped_outputs_are_an_error() {
    let swapped = stand_in(&pwl(VDD, &outb_moves()), &pwl(0.0, &out_moves()));
    assert_error("delay_swapped", &swapped, "error: the prior state is not at a rail before the read of 1 (OUT not low)");
}

#[test]
fn output_switching_ahead_of_saen_is_an_error() {
    let mut moves = out_moves();
    moves[0].0 = READ_ONE - 40.0;
    let early = stand_in(&pwl(0.0, &moves), &pwl(VDD, &outb_moves()));
    assert_error("delay_early", &early, "error: OUT crossed 50 % ahead of SAEN in the read of 1");
}

// Past VDD/10 from the rail fails, and inside it passes
#[test]
fn prior_state_off_its_rail_is_an_error() {
    let outb_from = |level: f64| stand_in(&pwl(0.0, &out_moves()), &pwl(level, &outb_moves()));
    assert_error("delay_outb_off_rail", &outb_from(0.88 * VDD), "error: the prior state is not at a rail before the read of 1 (OUTB not high)");
    figures("delay_outb_inside_band", &outb_from(0.92 * VDD));

    let mut moves = out_moves();
    moves[0].1 = 0.88 * VDD;
    let out_sagged = stand_in(&pwl(0.0, &moves), &pwl(VDD, &outb_moves()));
    assert_error("delay_out_off_rail", &out_sagged, "error: the prior state is not at a rail before the read of 0 (OUT not high)");
}

// ============================================================================
// Missing and garbled cells
// ============================================================================

#[test]
fn missing_cell_is_refused() {
    let run = run("delay_missing_cell", "");
    assert!(!run.status.success(), "ngspice ran the deck without sense_amp\n{}", run.show());
    assert!(run.stderr.contains("unknown subckt"), "{}", run.show());
    assert_eq!(run.figure("delay_ps"), None);
}

#[test]
fn garbled_cell_is_refused() {
    let cell = std::fs::read_to_string(root().join("tests/cases/delay/garbled.sp")).expect("garbled stand-in");
    let run = run("delay_garbled", &cell);
    assert!(!run.status.success(), "ngspice ran a garbled cell\n{}", run.show());
    assert_eq!(run.figure("delay_ps"), None);
}
