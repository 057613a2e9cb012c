# thicket

thicket is a Rust library of typed layout primitives for the IHP SG13G2 1.2 V devices `sg13_lv_nmos` and `sg13_lv_pmos`. Each cell is written once, as a TOML description under `cells/`, and the `thicket` command emits its SPICE subcircuit, GDS cell and LEF abstract from that one description, so that netlist and layout cannot drift. The first release builds the latch-type sense amplifier of *Analytical Study of Sense Amplifier* (Section I), the 6T bitcell that drives it and an 8x4 column test array.

## 1. Set-up and use

The following tools must be on the machine. The kit is read from `$PDK_ROOT/ihp-sg13g2` at run time.

| Tool | Used for |
|---|---|
| Rust (cargo) | the generator and its tests |
| `signoff` | the sign-off: DRC, LVS, extraction, LEF and the specification rows |
| KLayout, Magic, netgen, ngspice | called by `signoff`; ngspice also by the bench tests, and KLayout by the guard ring check and the PCell comparison |
| GNU make, patch | the build, and the planted faults |
| Python 3.11 or later | the capacitance balance check `checks/cap_balance.py`, and the cell list of `make check-rings` |
| numpy, scipy, pytest | the sizing package `sizing/` and its tests; `.ci/run` installs them into a virtual environment under `$TMPDIR` |

Two commands do all the work on a fresh machine.

| Command | Does |
|---|---|
| `make` | builds every cell into `build/spice`, `build/gds` and `build/lef`, and merges the cells of each block into `build/BLOCK.spice`, `.gds` and `.lef` (`build/primitives.gds`, `build/sense_amp.gds`) |
| `make check` | runs the Rust tests, the Python tests (`$(PYTHON) -m pytest tests/sizing tests/checks`, `PYTHON` defaulting to `python3`), `make check-rings`, `make check-pcell` and then `signoff run signoff/thicket.toml` |

`thicket build cells/NAME.toml --out build` builds single cells. A description that cannot be built is refused as `FILE:LINE: KEY: REASON`, the line being that of the key (a net, which has no key, is placed at its first use), and nothing is written. Every view of every cell of a batch, and the manifest, goes first to a fresh temporary file beside its target, created so that it never writes through a link, and all are renamed into place only when every one is written. A failure removes the temporary files and the folders the batch made. The SPICE header names the description relative to the project root, the nearest folder above it that holds `Cargo.toml`, so one description gives the same bytes from any working folder. Each build writes `build/cells.manifest`, which lists every cell of the build with its block, and `thicket merge --out build` writes one library for each block listed there, so a single-cell build followed by a merge gives a block of that cell alone until the next `make`. A cell belongs to the block named by `block` under `[cell]`. Without that key, test cells go to `primitives` and any other cell to a block of its own name. The merge refuses a block file of 50 KB or more and then writes nothing.

The bounds of a description are checked before anything is drawn. They are listed in the following table.

| Item | Bound | Reason |
|---|---|---|
| `w` of a device | 10 um | the kit's largest width of one device (`nmos_maxW`, `pmos_maxW` in its cell table) |
| `l` of a device | 10 um | the kit's largest length (`nmos_maxL`, `pmos_maxL`) |
| `fingers` of a device | 100 | the kit's largest gate count (`nmos_maxNG`, `pmos_maxNG`) |
| `dummies` of a group, at each end | 595 | half of the instance bound, as a group adds two dummies or more for each one asked |
| devices and dummies of a cell | 1190 | one SPICE line of 43 bytes or more each, and the SPICE view must stay under 50 KB |
| pins, and nets listed under `pairs`, `own` or `apart` of `[mirror]` | 4762 | four terminals of each of 1190 devices and the nets of the two guards |
| `columns` of a strap row | 120 | a column takes 380 bytes of GDS, which leaves about 5 KB of the 50 KB view for the cell's devices |
| `pitch` of a strap row | 40 um | every point of a column stays within the kit's latch-up distance (`LU.a`, `LU.b`) of its taps |
| every name | 64 characters | file names of the views stay far inside the 255 bytes of common file systems |

Every name (cell, block, pin, device, group and net) starts with a letter and holds letters, digits and underscores only. Names are also checked as SPICE reads them, without regard to case. Two nets, devices, groups or cells of one batch that differ only in case are refused, as are a group named like a device, a net named `0` or `gnd`, a cell named like a subcircuit or model of the kit's MOS library, and a device whose name begins with `DUM_`, which the generated dummies take. GDS coordinates are 32-bit, and a point beyond them is refused, never wrapped. The cases are in `tests/cases/` and their tests in `tests/bad_descriptions.rs` and `tests/refusals.rs`.

Shapes of one layer and net are joined where they continue each other in a row or a column or where one lies inside another, until no rule applies. Row and column joins are sorted passes, and shapes inside another are found by a sweep on x over a segment tree on y, whose candidates are the shapes over one corner, so a merge takes n log n time plus the number of shapes stacked over one point. `cargo test --release --test merge_scaling -- --nocapture` prints the times of the following table, measured on one core (`taskset -c 2`) on a clean clone of commit `101c41c`. The pairs are `cells/pair_n.toml` with each device at the finger count given, drawn without the description's bounds. The build time covers drawing and merging.

| Cell | Shapes drawn | Build, ms | Build per shape, us | Merge, ms | Merge per shape, us |
|---|---|---|---|---|---|
| pair of 500 fingers   | 18264 |  7.7 | 0.42 |  4.6 | 0.25 |
| pair of 1000 fingers  | 36442 | 13.2 | 0.36 |  8.0 | 0.22 |
| pair of 2000 fingers  | 72794 | 26.7 | 0.37 | 16.5 | 0.23 |
| sense amplifier       |  1012 |  0.7 | 0.74 |  0.4 | 0.38 |
| 4000 rails of one net with 4 pads each | 20000 | | | 6.1 | 0.31 |

The former pairwise scan took 0.42, 3.0 and 24.5 s at 500, 1000 and 2000 fingers in the review of the first landing. `tests/shape_merge.rs` keeps that scan as a reference and requires the same shapes, in the same order, for every cell under `cells/`.

A finger may be as narrow as the kit's narrowest active (0.15 um). A finger narrower than a contact with its enclosure (0.30 um) gets contact columns of that width beside it, stepped down to the finger the poly-to-active space before the gate, with the contact 0.14 um from the gate instead of 0.11 um, as the kit's MOS cell draws it. The test cell `mos_n_narrow` holds fingers of 0.15 um beside a 0.6 um finger.

Cuts (Cont, Via1 and Via2) are written as references to the contact cells `_thicket_cont`, `_thicket_via1` and `_thicket_via2`, which are alike in every library, so a merged block holds each once. A mirrored cell writes its left half once, as `_thicket_half_CELL`, and places it twice, the second time mirrored about the axis. Gate poly, shapes under a pin or a label and shapes without a mirror image stay in the top cell. These names begin with an underscore, which no cell name may.

## 2. Sizing

The sizing package `sizing/` chooses the amplifier's sizes from the kit's models and the extracted wiring, and writes `cells/sense_amp.toml`. It runs outside CI, because a search takes minutes, and its tests run in CI. Each command below takes `--help`.

| Command | Does |
|---|---|
| `python -m sizing search --netlist N` | greedy joint search on the generator's netlist with the wiring of the extraction `N` added as capacitors, coupling kept as coupling; writes `build/sizing/search/best.json` |
| `python -m sizing write --sizes sizing/sizes.json` | writes `cells/sense_amp.toml` from a search's sizes, headed as generated by that command |
| `python -m sizing report --netlist N` | the models and the simulations after extraction, written as `docs/sizing.md` |
| `python -m sizing.characterise` | device tables of `sg13_lv_nmos` and `sg13_lv_pmos` at the three corners |
| `python -m sizing.offset` | offset sensitivities, predicted sigma and a Monte Carlo at one corner |

A search step scales one group of devices (the pairs, the tail, the pull-downs, the pull-ups, both drivers together, the inverters or the SAENB inverter) by 1.5, 1.2, 0.83 or 0.67. While the delay to the later output at ss_hot misses its target of 255 ps, the step that saves the most delay for its energy at tt, 1.32 V and 125 C is taken; once the target is met, steps that lower the energy and keep the delay are taken. A candidate whose GDS would reach the amplifier's 25 KB, or which the generator refuses, is dropped. The wiring grows with the devices, so each search starts from the extraction of the sizes before it, and the sizes are kept once the extracted delay meets the target (`docs/sizing.md`, Section 3). `sizing/sizes.json` holds the chosen sizes, and `sizing/forms/` the sizes of the output stages that were compared and rejected. The extracted netlist comes from `signoff run signoff/thicket.toml --only drc,lvs,pex`, in `build/signoff/thicket/netlists/sense_amp.spice`, and must be copied out before the next run empties that folder. `docs/sizing.md` was last generated at commit `399146a`, on the layout before the mos primitive took the PCell's geometry, and has not been generated again since. The figures of the present layout are in the design review table, Section 10.

A sizes file is read entry by entry before anything runs. Each device of the form must have `w` and `l` as finite numbers above zero in um, at most four decimals, and `fingers` as a whole number above zero, with no other field and no key given twice. A refusal reads `sizing: FILE: DEVICE.FIELD: REASON`, or `sizing: FILE: REASON` for a missing, unreadable or garbled file, and exits with 1. A size that the generator refuses is named the same way against the sizes file that gave it, with the generator's reason after `thicket:`. Descriptions read by the sizing are checked alike, keyed as the generator keys them (`device.N1.w`). Every file that the sizing writes (descriptions, `best.json`, `docs/sizing.md`, the kept results and the CSV tables) goes to a fresh temporary file beside its target, opened so that it follows no link, and is renamed into place once written. A target that is a folder or a link is refused before any run, with nothing written and the link left as it is.

The energy and standby probes `benches/energy_probe.sp` and `benches/standby_probe.sp` measure the extracted amplifier with `signoff sim signoff/crosscheck.toml energy_probe --corner tt` and likewise, until the locked rows `energy` and `standby` have benches of their own.

## 3. Sign-off

`signoff` is the project's sign-off and a required tool. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list `signoff/pending`, which CI prints at the end of every run. The configuration is `signoff/thicket.toml`, and it includes the locked limits `signoff/thicket.limits.toml`.

Besides the rows of the specification, the configuration holds the project's own rows, listed in the following table.

| Row | Bench | Limit |
|---|---|---|
| `hold` | `benches/hold.sp` reads a result, drives the opposite bitline to 0 V with SAEN low, as a write would, and counts the outputs that leave their rail | 0 |
| `cap_balance_net` | `checks/cap_balance.py` reads the capacitors of the extracted amplifier and takes, over every other net, the largest difference between the capacitance from SA0 to that net and from SAB0 to its partner | 0.01 fF |
| `cap_balance_total` | the same command, difference of the total capacitance of SA0 and SAB0 | 0.01 fF |
| `systematic_offset_low` | `benches/offset.sp` without mismatch, offset after a low result, at each corner | within +-5 mV |
| `systematic_offset_high` | the same, after a high result | within +-5 mV |
| `history` | the same, half the difference of the two, printed only (stretch) | within +-2 mV |

The offset bench also serves the locked rows `offset_prior_low` and `offset_prior_high`, with 30 samples of mismatch at each corner. Each transient sets the prior result by a full-swing sense, lets SA0 and SAB0 precharge back through R1 and R2 for 1.95 ns, requires OUT and OUTB at their rails, and then senses BL - BLB = dv. The step is decided by the sign of SA0 - SAB0 1.8 ns after SAEN crosses 50 %, and dv is bisected from +-150 mV in 12 steps after each prior state. The edge rules of the deck's header decide what a run prints when an end does not resolve or decides the wrong way. One sample, both bisections of 27 or 28 transients, took 5.7 to 6.9 s on one thread at tt, against a target of 10 s (samples 1 and 2 and the run without mismatch, design review table, Section 5.3). `tests/offset_bench.rs` runs the deck on a stand-in comparator made of ideal sources, with set offsets inside and just past the +-150 mV ends, an offset that moves with the held state, a regeneration too slow to resolve, a latch that stays off its rails and broken or missing cells. The bisected figure was compared once with a linear sweep of dv in 1 mV steps, `benches/offset_sweep.sp`, which `signoff sim signoff/crosscheck.toml offset_sweep` runs outside CI (design review table, Section 5).

The sense amplifier's description `cells/sense_amp.toml` is written by the sizing package (Section 2). Its output stage drives both outputs at once. Inverters on SA0 and SAB0 make S and SB, S pulls OUT down through ND1 and its SAEN device NG1, and SA0 pulls OUTB up through PU1 and its SAENB device PG1, with the mirror images on the BLB side. A weak cross-coupled pair holds the result while SAEN is low, when the gating devices are off, so a write on the bitlines cannot reach the outputs. SA0 and SAB0 see the same gates in both held states, because S and SB are low and the pull-ups are off whenever SAEN is low. SA0 and SAB0 are restored from the bitlines through R1 and R2 while SAEN is low. Every figure here was measured with SAEN low for at least 1.95 ns before each read and the bitlines driven by ideal sources, and a weaker bitline drive needs longer.

The locked row `delay` is served by `benches/delay.sp`. It reads data 1 after a full-swing sense of data 0 and data 0 after one of data 1, at 100 mV of differential, with OUT and OUTB required at their rails before each read. SAEN is driven by an ideal source that rises from 0 to VDD in 50 ps at the pin, and the row is met for that edge. A slower edge lengthens the delay. Each of the four delays runs from SAEN at 50 % to an output's 50 % crossing in its own direction, and `delay_ps` is the greatest, the later output of the slower read. An output that does not cross, crosses ahead of SAEN or crosses back stops the run without a figure. `tests/delay_bench.rs` runs the delay deck on stand-in outputs made of ideal sources. Set delays must read back within 0.1 ps, each of the four delays must be taken as the greatest in turn, and a stuck, reverting, early or swapped output, a prior state off its rail and a missing or garbled cell must each fail. The NAND2 latch of commit `36422ef` took 694 ps at tt, 1133 ps at ss_hot and 450 ps at ff_cold to its later output (design review table, Section 6.4). The present amplifier takes 166 ps at tt, 254 ps at ss_hot and 114 ps at ff_cold in the `.ci/run` of commit `42d8d39`, and the row is met. The 163, 249 and 112 ps of `docs/sizing.md`, Section 4, were measured on the layout before the mos primitive took the PCell's geometry (design review table, Section 10).

The partners come from the `[mirror]` table of the description, and the command refuses any extracted net that has no declared partner. Magic extracts one netlist for every corner, so `signoff` runs the command once (`no_corners`). The planted faults are `n2_half_width` (`offset_prior_low`), `sa0_sab0_short` (LVS), `poly_spacing_cut` (DRC), `output_ungated` (`hold`), `cap_stub_sab0` (`cap_balance_net`) and `metal1_pad_sa0` (`cap_balance_total`).

The sense amplifier is drawn mirror-symmetric about a vertical axis. Its description declares the axis (vertical) and the net pairs that the mirror exchanges, each row lists the slots of each half from the axis outward, and the right half is built from its own devices with their nets exchanged. Every net of the cell is listed exactly once under `[mirror]`, in a pair of two different nets or under `own`, a pin is paired only with a pin, and `apart` names two different nets. A row of a mirrored cell centres at most one device or group on the axis, and a cell without `[mirror]` places its devices in `items` only. The two-row cross `AB/BA` is drawn only for a common-source group centred alone in a row of a mirrored cell, and a description that places it anywhere else is refused, because the slot code of a plain row would read the row separator as a slot of the second device. `tests/patterns.rs` builds every pattern of up to six letters over `A`, `B` and `/`, at six finger counts and two dummy counts, on the pair cells and on both groups of the amplifier, and requires each description that builds to draw every device with exactly its fingers, width and length. The two halves share the heights of each row and the contacts on the axis, so a description whose halves differ, such as the copy of the fault `n2_half_width`, still builds, passes DRC and LVS and reaches the offset rows. Partner nets cross the axis in one channel between the two sections, where each pair's second track is the first turned about the channel centre with Metal1 and Metal2 exchanged, and a line of the substrate ring's net runs on the centre between the innermost pair's tracks. `shield` under `[mirror]` names the supply whose trunk lies between the trunks of the first crossing pair, with a free slot on each side, and `apart` names nets whose trunks never take neighbouring slots. The amplifier puts VDD between SA0 and SAB0 and keeps SAEN and SAENB apart. Tests hold the netlist of every description to its exchange, and the emitted GDS to its mirror image outside the channel and to its turn inside it.

The Rust tests hold the views of every cell to four invariants, read back from the emitted files as another tool would read them. Devices are compared one by one between the SPICE view and the gates of the GDS view, matched groups are measured in the GDS (pattern, end dummies, drain area, drain perimeter and neighbouring gates), and every gate must have a tie on its bulk net and, in an analog cell, lie inside a closed and contacted ring on that net. Each gate poly carries its device's name as GDS property 1, which DRC and LVS ignore. The test `swapped_widths_fault_is_caught` applies `tests/faults/spice_widths_swapped.patch` to a copy of the crate, builds it in `target/fault-copies` and requires the device comparison to fail.

The mos primitive draws its active, gate poly, contacts and source and drain Metal1 as the kit's `SG13_dev` nmos and pmos PCells draw them for the same W, L and fingers. Each source and drain column carries Metal1 one contact wide with the kit's end cover over the contacts, a finger narrower than a contact with its enclosure is centred in its contacted column, and the gate poly runs past the active to pads above it. Neighbouring gates on one net share one pad and one Metal1 strap, and the Via1 pads of the sources and drains lie below the active. `make check-pcell` runs `checks/pcell_peer.py` in KLayout with the kit's library loaded. It builds a one-device cell at each of 31 sizes as nmos and as pmos, places the PCell on the device's active, and requires the XOR of Activ, GatPoly and Cont to be empty within the PCell's bounding box and that of Metal1 within the box of the PCell's Metal1. The Metal1 window stops at the PCell's own Metal1 because the link from each column to its Via1 pad crosses the band that the PCell leaves empty below a narrow finger. The check fails when the library, a PCell or a compared layer is missing, and its tests in `tests/checks/test_pcell_peer.py` include `tests/faults/mos_contact_shifted.patch`, which moves one contact by 5 nm.

`make check-rings` runs `checks/guard_ring.py` in KLayout on the GDS of every cell whose description says `kind = "analog"`, at present the amplifier. Every NMOS gate must lie inside a closed p+ ring on VSS and every PMOS gate inside a closed n+ ring on VDD, and the check names the cell and the gate that is not. The fault `guard_ring_removed` leaves the p+ ring out of the amplifier and is caught by `make check-rings`. The cases of its tests are shape lists under `tests/cases/guard_ring/`, which the tests write to GDS.

A current mirror is a group with `kind = "mirror"`. It holds a diode-connected reference and an output that differ in finger count only. Each slot of its pattern holds one unit of an even number of fingers, drawn source, drain, source, so the ratio is the ratio of slot counts, and the pattern must be common-centroid. `mirror_n` is a 1:2 mirror at L = 0.5 um in the pattern BAB, and the invariant compares the drains of a mirror per finger. A strap row (`[strap]`) draws p+ substrate taps centred on the column boundaries and an n+ well tap in each column's well window, under a VSS and a VDD rail on Metal1. The least pitch and window follow from the well, implant and area rules (2.01 um with a 0.89 um window), and the longest pitch, 40 um, keeps every point of a column within the kit's 20 um latch-up distance of its taps. A strap cell may add one NMOS and one PMOS, whose drain, gate and source are pins of their own. `strap_row` has four columns at a provisional pitch of 2.96 um, that of the kit's SRAM cell, with such a pair above the row so that LVS sees a bulk on each rail. The bitcell will set the pitch. Strap rows at the least pitch, the longest pitch and 120 columns (`tests/cases/case_strap_*.toml`) passed DRC and LVS in a run of `signoff run --only drc,lvs` on a scratch configuration of commit `0675885`; that run is not repeated in CI.

A test whose case is known to fail runs as a listed miss: it prints its result, does not fail the run, and has its row in `signoff/pending` until it passes. The one listed miss at present is `track_grown_across_the_axis_fails` in `tests/symmetry.rs`, a Metal2 track grown across the axis over the Metal2 of its own net, which leaves every drawn area unchanged and so passes the mirror test (design review table, Section 6.2).

The library's modules import only modules below them, in the order geometry, technology, description, layout data, primitives, floorplan and emitters, and `tests/layering.rs` reads the sources to hold that order. Only `thicket::build` at the top of the crate joins the description to the floorplan.

`.ci/run` installs what it uses, runs `make check` and exits non-zero when the tests or `signoff` fail.

## 4. CI time

The times below are from `.ci/run` on a clean clone of commit `42d8d39` with an empty HOME, held to two cores with `taskset -c 0,1`, on 2026-12-26. The sign-off checks run side by side, so their times add up to more than their share of the run. The bench and fault times are read from the first and last files of each folder under `build/signoff/thicket/`, and the two layout checks, which print no time, were timed outside CI on the working tree that followed that commit. The virtual environment of the Python tests is made before `make check` starts, and its time is not in the table.

| Step | Seconds |
|---|---|
| cargo build, release | 52 |
| cargo test, compile | 31 |
| cargo test, `swapped_widths_fault_is_caught` (builds a patched copy of the crate) | 55 |
| cargo test, the 14 tests of `tests/views.rs` | 5 |
| cargo test, the 11 tests of `tests/offset_bench.rs` and the 10 of `tests/delay_bench.rs` (ngspice runs on stand-ins) | 1 |
| cargo test, the pattern sweep of `tests/patterns.rs` | 2 |
| cargo test, the other 179 tests | 4 |
| pytest, the 229 tests of `tests/sizing/` and `tests/checks/`, of which the PCell comparison's build of a patched copy takes about 55 | 181 |
| `make check-rings` and `make check-pcell` | 6 |
| signoff drc (13 cells) | 18 |
| signoff lvs | 6 |
| signoff pex | 7 |
| signoff lef | 0 |
| signoff spec | 304 |
| of which the offset bench (30 samples and one run without mismatch at each of three corners) | 296 |
| of which the hold bench (one run at each corner) | 12 |
| of which the delay bench (one run at each corner) | 5 |
| signoff faults (7 faults, each rebuilt with `make`) | 593 |
| of which `n2_half_width` (the copy's `offset_prior_low`, 90 samples) | 590 |
| of which `guard_ring_removed` (the copy's `make check-rings`) | 23 |
| whole `.ci/run` (`make check`) | 1235 |

The offset bench and the fault that it guards take 886 s, 72 % of the run. The fault copies keep `target/`, so only the thicket crate is compiled again. Run `make check` with the same `CARGO_HOME` as the build, because another one makes every fault copy compile all dependencies again, which took the faults from 27 s to 128 s before the offset fault was added. Leave `CARGO_TARGET_DIR` unset as well, because the fault copies then build into that shared folder while `make` in each copy runs the copy's own, unpatched `target/release/thicket`, and the layout faults go uncaught.

## 5. Layout

| Folder | Contents |
|---|---|
| `src/` | the library: technology, description (`src/desc/`), primitives (`src/primitive/`), floorplans (`src/floorplan/`), layout data and emitters, and `src/bin/thicket.rs` |
| `checks/` | the capacitance balance check that `signoff` runs as a command bench, the guard ring check and the PCell comparison |
| `cells/` | cell descriptions, of which `sense_amp.toml` is written by the sizing |
| `sizing/` | the sizing package, the chosen sizes (`sizes.json`), the rejected output stages (`forms/`) and the record of the iterations (`iterations.csv`) |
| `benches/` | ngspice decks that `signoff` runs on the extracted cells, and the probes that `signoff/crosscheck.toml` names |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | Rust tests, the sizing tests (`tests/sizing/`) and those of the layout checks (`tests/checks/`), `cases/` (inputs written here) and `faults/` (planted bugs, for `signoff` and for the tests) |
| `docs/` | the sizing report (`docs/sizing.md`), generated by `python -m sizing report` |
| `doc/` | the design review table (`doc/design_review.rst`) |
