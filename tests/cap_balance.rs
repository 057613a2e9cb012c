// ----------------------------------------------------------------------------
// cap_balance.rs : the capacitance balance check on small netlists
// ----------------------------------------------------------------------------
//
// The unbalanced netlists are the balanced case with capacitors added, sized
// from the limits of the rows in signoff/thicket.toml, so that they stay just
// past or just under whatever the rows hold.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const SCRIPT: &str = "checks/cap_balance.py";
const CASES: &str = "tests/cases/cap_balance";
const DESCRIPTION: &str = "tests/cases/cap_balance/amp.toml";

// Printed resolution of the script, in fF; a figure may be rounded by half
const STEP: f64 = 1e-6;

// Totals of SA0 and SAB0 in balanced.spice, in fF
const BALANCED_TOTAL: f64 = 0.668;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join(CASES).join(name)
}

struct Run {
    code: Option<i32>,
    stdout: String,
    stderr: String,
}

impl Run {
    fn figures(&self) -> BTreeMap<String, f64> {
        self.stdout
            .lines()
            .filter_map(|line| line.split_once(" = "))
            .map(|(name, value)| (name.trim().to_string(), value.trim().parse().unwrap_or_else(|_| panic!("{name} = {value} is no number"))))
            .collect()
    }

    fn show(&self) -> String {
        format!("exit {:?}\nstdout:\n{}stderr:\n{}", self.code, self.stdout, self.stderr)
    }
}

// ============================================================================
// Runs
// ============================================================================

fn finish(mut command: Command, netlist: Option<&Path>) -> Run {
    command.current_dir(root()).env_remove("SIGNOFF_NETLIST");
    if let Some(path) = netlist {
        command.env("SIGNOFF_NETLIST", path);
    }
    let output = command.output().expect("python3 runs");
    Run {
        code: output.status.code(),
        stdout: String::from_utf8_lossy(&output.stdout).to_string(),
        stderr: String::from_utf8_lossy(&output.stderr).to_string(),
    }
}

fn check(description: &str, netlist: Option<&Path>, max: Option<f64>) -> Run {
    let mut command = Command::new("python3");
    command.arg(SCRIPT).arg(description);
    if let Some(limit) = max {
        command.arg("--max").arg(limit.to_string());
    }
    finish(command, netlist)
}

// The sign-off configuration, as the tests read it
fn configuration() -> toml::Table {
    let path = root().join("signoff/thicket.toml");
    std::fs::read_to_string(&path).expect("signoff/thicket.toml").parse().expect("signoff/thicket.toml is TOML")
}

fn entry<'a>(configuration: &'a toml::Table, array: &str, name: &str) -> &'a toml::Table {
    configuration[array]
        .as_array()
        .and_then(|entries| entries.iter().filter_map(|e| e.as_table()).find(|e| e.get("name").and_then(|n| n.as_str()) == Some(name)))
        .unwrap_or_else(|| panic!("no [[{array}]] named {name} in signoff/thicket.toml"))
}

fn limit(row: &str) -> f64 {
    let configuration = configuration();
    let spec = entry(&configuration, "spec", row);
    assert_eq!(spec.get("unit").and_then(|u| u.as_str()), Some("fF"), "row {row} is not in fF");
    assert!(spec.get("min").is_none(), "row {row} has a min");
    let max = &spec["max"];
    max.as_float().or(max.as_integer().map(|m| m as f64)).unwrap_or_else(|| panic!("row {row} max is no number"))
}

// balanced.spice with capacitors added before .ends, written to scratch
fn with_added(name: &str, added: &[(&str, &str, f64)]) -> PathBuf {
    let base = std::fs::read_to_string(case("balanced.spice")).expect("balanced.spice");
    let lines: String = added.iter().enumerate().map(|(i, (a, b, femto))| format!("Cadd{i} {a} {b} {femto:.9}f\n")).collect();
    let text = base.replacen(".ends amp", &format!("{lines}.ends amp"), 1);
    assert_ne!(text, base, "balanced.spice has no .ends amp");
    let path = scratch(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("cap_balance-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(format!("{name}.spice"))
}

fn assert_figures(run: &Run, net: f64, total: f64, sa0_total: f64, sab0_total: f64) {
    let figures = run.figures();
    for (name, expected) in [("net", net), ("total", total), ("sa0_total", sa0_total), ("sab0_total", sab0_total)] {
        let found = figures.get(name).unwrap_or_else(|| panic!("{name} not printed\n{}", run.show()));
        assert!((found - expected).abs() <= STEP / 2.0 + 1e-12, "{name} = {found}, expected {expected}\n{}", run.show());
    }
}

fn assert_passes(run: &Run) {
    assert_eq!(run.code, Some(0), "failed\n{}", run.show());
}

// Over the limit: exit 1, naming the figure and not the other
fn assert_over(run: &Run, figure: &str) {
    assert_eq!(run.code, Some(1), "not held to the limit\n{}", run.show());
    assert!(run.stderr.contains(&format!("cap_balance: {figure} over")), "{figure} not named\n{}", run.show());
}

// Refused: exit 2, the message holding every part
fn assert_refused(run: &Run, parts: &[&str]) {
    assert_eq!(run.code, Some(2), "not refused\n{}", run.show());
    assert!(run.stdout.is_empty(), "figures printed for a refused input\n{}", run.show());
    for part in parts {
        assert!(run.stderr.contains(part), "{part:?} missing\n{}", run.show());
    }
}

// ============================================================================
// Balanced
// ============================================================================

#[test]
fn balanced_netlist_passes() {
    let run = check(DESCRIPTION, Some(&case("balanced.spice")), Some(limit("cap_balance_net").min(limit("cap_balance_total"))));
    assert_passes(&run);
    assert_figures(&run, 0.0, 0.0, BALANCED_TOTAL, BALANCED_TOTAL);
}

// The bench's own command, on the amplifier's description
#[test]
fn bench_command_reads_the_amplifier_description() {
    let configuration = configuration();
    let bench = entry(&configuration, "bench", "cap_balance");
    let command = bench["command"].as_str().expect("cap_balance command");
    let base = std::fs::read_to_string(case("balanced.spice")).unwrap();
    let netlist = scratch("sense_amp");
    std::fs::write(&netlist, base.replace(".subckt amp ", ".subckt sense_amp ").replace(".ends amp", ".ends sense_amp")).unwrap();
    let mut shell = Command::new("bash");
    shell.arg("-e").arg("-c").arg(command);
    let run = finish(shell, Some(&netlist));
    assert_passes(&run);
    assert_figures(&run, 0.0, 0.0, BALANCED_TOTAL, BALANCED_TOTAL);
}

// ============================================================================
// Limits
// ============================================================================

#[test]
fn net_just_past_and_just_under() {
    let max = limit("cap_balance_net");
    for (name, excess) in [("net_past", max + STEP), ("net_under", max - STEP)] {
        let netlist = with_added(name, &[("SA0__extra", "SAEN", excess), ("SAB0__extra", "SAENB", excess)]);
        let run = check(DESCRIPTION, Some(&netlist), Some(max));
        assert_figures(&run, excess, 0.0, BALANCED_TOTAL + excess, BALANCED_TOTAL + excess);
        if excess > max {
            assert_over(&run, "net");
        } else {
            assert_passes(&run);
        }
    }
}

// Half the excess to each supply, so the net figure stays under
#[test]
fn total_just_past_and_just_under() {
    let max = limit("cap_balance_total");
    for (name, excess) in [("total_past", max + STEP), ("total_under", max - STEP)] {
        let netlist = with_added(name, &[("SA0__extra", "VDD", excess / 2.0), ("SA0__extra", "VSS__label4xt9", excess / 2.0)]);
        let run = check(DESCRIPTION, Some(&netlist), Some(max));
        assert_figures(&run, excess / 2.0, excess, BALANCED_TOTAL + excess, BALANCED_TOTAL);
        if excess > max {
            assert_over(&run, "total");
        } else {
            assert_passes(&run);
        }
    }
}

// ============================================================================
// Unbalanced, both orders
// ============================================================================

// Equal totals, each pair coupled more to one side. Coupling both halves
// equally to S is unbalanced, because the partner of S is SB.
#[test]
fn net_heavier_on_either_side() {
    let max = limit("cap_balance_net");
    let excess = 2.0 * max;
    let cases = [
        ("net_sa0_s", [("SA0__extra", "S"), ("SAB0__extra", "S__a_12_70t4")]),
        ("net_sab0_sb", [("SAB0__extra", "SB"), ("SA0__extra", "SB")]),
        ("net_sa0_saen", [("SA0__extra", "SAEN"), ("SAB0__extra", "SAENB")]),
        ("net_sab0_saen", [("SAB0__extra", "SAEN"), ("SA0__extra", "SAENB")]),
    ];
    for (name, [first, second]) in cases {
        let netlist = with_added(name, &[(first.0, first.1, excess), (second.0, second.1, excess)]);
        let run = check(DESCRIPTION, Some(&netlist), Some(max));
        assert_figures(&run, excess, 0.0, BALANCED_TOTAL + excess, BALANCED_TOTAL + excess);
        assert_over(&run, "net");
    }
}

#[test]
fn total_heavier_on_either_side() {
    let max = limit("cap_balance_total");
    let excess = 1.2 * max;
    for (name, net) in [("total_sa0", "SA0__extra"), ("total_sab0", "sab0__extra")] {
        let netlist = with_added(name, &[(net, "VDD", excess / 2.0), (net, "VSS", excess / 2.0)]);
        let run = check(DESCRIPTION, Some(&netlist), Some(max));
        let (sa0, sab0) = if name == "total_sa0" { (BALANCED_TOTAL + excess, BALANCED_TOTAL) } else { (BALANCED_TOTAL, BALANCED_TOTAL + excess) };
        assert_figures(&run, excess / 2.0, excess, sa0, sab0);
        assert_over(&run, "total");
    }
}

// Node 0 is its own partner
#[test]
fn ground_counts_on_one_side() {
    let max = limit("cap_balance_net");
    let run = check(DESCRIPTION, Some(&with_added("ground", &[("0", "SAB0__extra", 2.0 * max)])), Some(max));
    assert_figures(&run, 2.0 * max, 2.0 * max, BALANCED_TOTAL, BALANCED_TOTAL + 2.0 * max);
    assert_over(&run, "net and total");
}

// ============================================================================
// Refusals
// ============================================================================

#[test]
fn missing_netlist_is_refused() {
    let absent = case("absent.spice");
    assert_refused(&check(DESCRIPTION, Some(&absent), None), &["absent.spice", "cannot read the netlist"]);
    assert_refused(&check(DESCRIPTION, None, None), &["SIGNOFF_NETLIST is not set"]);
}

#[test]
fn missing_net_is_refused() {
    let run = check(DESCRIPTION, Some(&case("missing_sa0.spice")), None);
    assert_refused(&run, &["missing_sa0.spice:2-22", "net SA0 touches no capacitor"]);
}

#[test]
fn net_without_partner_is_refused() {
    let run = check(DESCRIPTION, Some(&case("unpaired.spice")), None);
    assert_refused(&run, &["no declared partner", "unpaired.spice:34: a_88_140#", "unpaired.spice:35: OUT (node OUT__label5xt0)"]);
}

#[test]
fn garbled_capacitor_is_refused() {
    let run = check(DESCRIPTION, Some(&case("garbled.spice")), None);
    assert_refused(&run, &["garbled.spice:25", "'7.5e-1.8' not read"]);
    let run = check(DESCRIPTION, Some(&case("no_value.spice")), None);
    assert_refused(&run, &["no_value.spice:25", "not read as NAME NODE NODE VALUE"]);
}

#[test]
fn missing_cell_is_refused() {
    let run = check(DESCRIPTION, Some(&case("other_cell.spice")), None);
    assert_refused(&run, &["other_cell.spice", "no .subckt amp"]);
}

#[test]
fn description_without_mirror_is_refused() {
    let run = check("tests/cases/cap_balance/no_mirror.toml", Some(&case("balanced.spice")), None);
    assert_refused(&run, &["no_mirror.toml", "no [mirror] table"]);
}

#[test]
fn pair_not_declared_is_refused() {
    let mut command = Command::new("python3");
    command.arg(SCRIPT).arg(DESCRIPTION).args(["--pair", "SA0", "S"]);
    let run = finish(command, Some(&case("balanced.spice")));
    assert_refused(&run, &["amp.toml:10", "does not pair SA0 with S"]);
}
