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
| `make` | builds every cell into `build/spice`, `build/gds` and `build/lef`, and merges the cells of each block into `build/BLOCK.spice`, `.gds` and `.lef` (`build/primitives.gds`, `build/sense_amp.gds`) |
| `make check` | runs the Rust tests and then `signoff run signoff/thicket.toml` |

`thicket build cells/NAME.toml --out build` builds single cells. A description that cannot be built is refused with its file, key and reason, and nothing is written. Each build writes `build/cells.manifest`, which lists every cell of the build with its block, and `thicket merge --out build` writes one library for each block listed there, so a single-cell build followed by a merge gives a block of that cell alone until the next `make`. A cell belongs to the block named by `block` under `[cell]`. Without that key, test cells go to `primitives` and any other cell to a block of its own name. The merge refuses a block file of 50 KB or more and then writes nothing.

Cuts (Cont, Via1 and Via2) are written as references to the contact cells `_thicket_cont`, `_thicket_via1` and `_thicket_via2`, which are alike in every library, so a merged block holds each once. Their names begin with an underscore, which no cell name may.

## 2. Sign-off

`signoff` is the project's sign-off and a required tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list `signoff/pending`, which CI prints at the end of every run. The configuration is `signoff/thicket.toml`, and it includes the locked limits `signoff/thicket.limits.toml`.

Besides the rows of the specification, the configuration holds the project's own row `hold`. Its bench `benches/hold.sp` reads a result, drives the opposite bitline to 0 V with SAEN low, as a write would, and counts the outputs that leave their rail.

The Rust tests hold the views of every cell to four invariants, read back from the emitted files as another tool would read them. Devices are compared one by one between the SPICE view and the gates of the GDS view, matched groups are measured in the GDS (pattern, end dummies, drain area, drain perimeter and neighbouring gates), and every gate must have a tie on its bulk net and, in an analog cell, lie inside a closed and contacted ring on that net. Each gate poly carries its device's name as GDS property 1, which DRC and LVS ignore. The test `swapped_widths_fault_is_caught` applies `tests/faults/spice_widths_swapped.patch` to a copy of the crate, builds it in `target/fault-copies` and requires the device comparison to fail.

`.ci/run` installs what it uses, runs `make check` and exits non-zero when the tests or `signoff` fail.

## 3. CI time

The times below are from `.ci/run` on a clean clone of commit 1c86c99 with an empty HOME, held to two cores with `taskset -c 0,1`, on 2026-12-25. The sign-off checks run side by side, so their times add up to more than their share of the run.

| Step | Seconds |
|---|---|
| cargo build, release, with the registry fetch | 57 |
| cargo test, compile | 13 |
| cargo test, `swapped_widths_fault_is_caught` (builds a patched copy of the crate) | 52 |
| cargo test, the other 60 tests | 1 |
| signoff drc (10 cells) | 16 |
| signoff lvs | 5 |
| signoff pex | 6 |
| signoff lef | 0 |
| signoff spec (the `hold` row at three corners) | 16 |
| signoff faults (3 faults, each rebuilt with `make`) | 33 |
| whole `.ci/run` | 172 |

The fault copies keep `target/`, so only the thicket crate is compiled again. Run `make check` with the same `CARGO_HOME` as the build, because another one makes every fault copy compile all dependencies again, which took the faults from 27 s to 128 s.

## 4. Layout

| Folder | Contents |
|---|---|
| `src/` | the library (technology, description, layout, emitters) and `src/bin/thicket.rs` |
| `cells/` | cell descriptions |
| `benches/` | ngspice decks that `signoff` runs on the extracted cells |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | Rust tests, `cases/` (inputs written here) and `faults/` (planted bugs, for `signoff` and for the tests) |
| `doc/` | the design review table (`doc/design_review.rst`) |
