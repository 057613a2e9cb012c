# thicket

thicket is a Rust library of typed layout primitives for the IHP SG13G2 1.2 V devices `sg13_lv_nmos` and `sg13_lv_pmos`. Each cell is written once, as a TOML description under `cells/`, and the `thicket` command emits its SPICE subcircuit, GDS cell and LEF abstract from that one description, so that netlist and layout cannot drift. The first release builds the latch-type sense amplifier of *Analytical Study of Sense Amplifier* (Section I), the 6T bitcell that drives it and an 8x4 column test array.

## 1. Set-up and use

The following tools must be on the machine. The kit is read from `$PDK_ROOT/ihp-sg13g2` at run time.

| Tool | Used for |
|---|---|
| Rust (cargo) | the generator and its tests |
| `signoff` | the sign-off: DRC, LVS, extraction, LEF and the specification rows |
| KLayout, Magic, netgen, ngspice | called by `signoff`; ngspice also by the bench tests |
| GNU make, patch | the build, and the planted faults |

Two commands do all the work on a fresh machine.

| Command | Does |
|---|---|
| `make` | builds every cell into `build/spice`, `build/gds` and `build/lef`, and merges them into `build/thicket.spice`, `.gds` and `.lef` |
| `make check` | runs the Rust tests and then `signoff run signoff/thicket.toml` |

`thicket build cells/NAME.toml --out build` builds single cells. A description that cannot be built is refused with its file, key and reason, and nothing is written.

## 2. Sign-off

`signoff` is the project's sign-off and a required tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list `signoff/pending`, which CI prints at the end of every run. The configuration is `signoff/thicket.toml`, and it includes the locked limits `signoff/thicket.limits.toml`.

Besides the rows of the specification, the configuration holds the project's own row `hold`. Its bench `benches/hold.sp` reads a result, drives the opposite bitline to 0 V with SAEN low, as a write would, and counts the outputs that leave their rail.

`.ci/run` installs what it uses, runs `make check` and exits non-zero when the tests or `signoff` fail.

## 3. CI time

The times below are from `.ci/run` on a clean clone, on an 8-core machine, on 2026-12-25.

| Step | Seconds |
|---|---|
| cargo build, release, with the registry fetch | 28 |
| cargo test | 3 |
| signoff drc (10 cells) | 8 |
| signoff lvs | 2 |
| signoff pex | 2 |
| signoff lef | 0 |
| signoff faults (2 faults, each rebuilt with `make`) | 18 |
| whole `.ci/run` | 58 |

## 4. Layout

| Folder | Contents |
|---|---|
| `src/` | the library (technology, description, layout, emitters) and `src/bin/thicket.rs` |
| `cells/` | cell descriptions |
| `benches/` | ngspice decks that `signoff` runs on the extracted cells |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | Rust tests, `cases/` (inputs written here) and `faults/` (planted bugs) |
| `docs/` | the review table and reports |
