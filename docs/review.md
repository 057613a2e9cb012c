# thicket review table

This table follows the findings of the design review of the thicket architecture. For each finding it names the test, the run or the design rule that holds it now. Where the part is not built yet, it names the pending row that keeps the finding open. A "run" is `signoff run signoff/thicket.toml`, which CI runs whole. The test names are Rust tests under `tests/`.

## 1. Design review findings

The findings are listed below in the review's order.

| Finding | Held by | State |
|---|---|---|
| DR1, the latch's held state moves the offset | SA0 and SAB0 drive the ground-side NMOS of each NAND2 stack (NL2, NL4 in `cells/sense_amp.toml`), and the VDD-side PMOS of each series pull-up (PL1, PL3). The test `amplifier_topology_matches_the_fixture` compares the emitted netlist with `tests/cases/sense_amp.topology`, which places them there. The prior-state benches, the split offset rows, standby in both held states and the `history` row come with the amplifier's benches. | layout done; benches pending (`thicket:spec:offset_prior_*`, `standby*`, `pattern*`) |
| DR2, a one-finger ABBA slot loads SA0 more than SAB0 | The generator refuses an odd finger count per slot in a common-source pair (test `one_finger_abba_slot`, case `refuse_abba_one_finger.toml`). Invariant 2 compares drain area, drain perimeter and neighbouring gates of both devices (tests `matched_groups_hold` and `matched_groups_refuse_unequal_drains_in_both_orders`). | generator and invariant done; capacitance balance and `systematic_offset` pending (`plan:check:capacitance_balance`, `plan:check:systematic_offset`). The routing is not balanced yet, see Section 2.4. |
| DR3, Monte Carlo rows ran at the typical corner only | The locked limits name all three corners on every row with samples, and the run's lock check holds the project's copy equal to the lock. | rows locked; benches pending |
| DR4, a bare bitcell or an untapped test cell fails DRC or LVS | Every test cell carries its own ring or tap. The tap and ring test cells each hold one transistor, so that LVS sees the tie reach its bulk. The run passes drc and lvs on all ten cells, and the test `every_bulk_is_tied_and_analog_cells_are_ringed` requires a tie on every bulk. | done for the primitives; `bitcell_tile` pending (`plan:cell:bitcell_tile`) |
| DR5, the layer map lacks the front-end layers | Layers are read by name from `sg13g2.lyp` and rule values from the `drc_rules` table of `sg13g2_tech_mod.json` (`src/tech.rs`). The tests `missing_rule_is_named` and `empty_pdk_root` stop the build on a missing rule or kit. | done |
| DR6, the worse of two bounce shifts hides a failure | The two shifts have their own locked rows, `bounce_droop` and `bounce_ground`. | bench pending (`thicket:spec:bounce_*`) |
| DR7, bisection edges void sound runs | Belongs to the offset bench. | pending (`thicket:spec:offset_prior_*`) |
| DR8, locked fault rows turn the first CI red | `signoff/pending` holds only rows under which something fails. `sa0_sab0_short` and `poly_spacing_cut` are caught by the run (lvs and drc), and so is the project's own `latch_set_ungated` (spec:hold), so no row of theirs is listed. The rows of `n2_half_width` and `guard_ring_removed` are left out until those faults exist. | done for the three faults built |
| DR9, delay at ss_hot and energy at 1.32 V collide | `cells/sense_amp.toml` holds a first hand sizing with its reasons. The joint sizing replaces it. | pending (`plan:sizing`) |
| DR10, the rise time study overran a session | Belongs to the studies. | pending (`plan:study:offset_vs_rise`) |
| DR11, the array's LEF outgrows 50 KB | The LEF emitter covers each lower metal with one obstruction rectangle and merges the shapes of the pin layer. The test `every_view_is_under_50_kb` fails any cell view of 50 KB or more, and `size_limit_edges` checks the limit's edge. The sense amplifier's views are 46.7 KB (GDS), 1.6 KB (LEF) and 1.7 KB (SPICE), so its GDS has little room left for larger sizes. The merged library files under `build/` are not held to the limit. | done for the cells built; the array is pending |

## 2. Second review

The second review of the plan raised three cases by reading, without simulation. Each was run as a short transient on the sense amplifier's emitted netlist (`build/spice/sense_amp.spice`) with the kit's `cornerMOSlv.lib` sections `mos_tt`, `mos_ss` and `mos_ff` at the three corners of the specification, 10 fF on each output, one ngspice 45 thread per run. These probe decks ran outside the repository on 2026-12-25 and are not kept. The figures below are theirs, except where a sign-off run is named.

### 2.1 Delay to the later output

In the NAND2 latch the output that rises switches first, and the one that falls follows one loaded NAND2 delay later. The probe confirmed the case. Each sense followed one of the opposite data, with 100 mV of differential, and the times run from SAEN at 50 % to each output at 50 %.

| Netlist | Corner | First output (ps) | Later output (ps) |
|---|---|---|---|
| hand sizing, ungated latch | tt | 205 | 366 |
| hand sizing, ungated latch | ss_hot | 325 | 588 |
| hand sizing, ungated latch | ff_cold | 137 | 243 |
| hand sizing, gated latch (Section 2.2) | tt | 218 | 398 |
| hand sizing, gated latch (Section 2.2) | ss_hot | 344 | 639 |
| hand sizing, gated latch (Section 2.2) | ff_cold | 143 | 263 |

Both data give the same times on the schematic. The delay bench is not built yet, so the rule is set for it here: `delay_ps` is, for each data value, the time from SAEN at 50 % to the later of the OUT and OUTB crossings at 50 %, and the sizing and the Liberty entry use the same definition. The later output needs about twice the margin that the first output needed, so the sizing must take the latch with the core. The row stays pending under `thicket:spec:delay*`.

### 2.2 A write overwrites the held result

With SAEN low, R1 and R2 connect SA0 and SAB0 to the bitlines, so a write that drives one bitline low pulls SA0 or SAB0 down to about the PMOS threshold and sets the latch. The probe read a 1 (200 mV), let SAEN fall, and drove BL to 0 V, 0.3 V and 0.6 V for 20 ns, and the mirror with BLB. With the ungated latch the held result flipped at every corner and for both data when the bitline went to 0 V or 0.3 V. At 0.6 V it flipped at ff_cold for both data, and at tt one data value was pulled to 0.35 V during the write.

The latch now takes SA0 and SAB0 only while SAEN is high. An inverter makes SAENB. In each NAND2 a PMOS on SAENB is placed in series with the SA0 or SAB0 PMOS, and an NMOS on SAENB across the SA0 or SAB0 NMOS, so that both inputs see the same load. With this latch the probe held both results through every write level at every corner, on the emitted and on the extracted netlist.

The project's own row `hold` (bench `benches/hold.sp`, limit 0) holds the case in every run at every corner on the extracted netlist. It sets the state with a full-swing read, drives the opposite bitline to 0 V for 10 ns with SAEN low, and counts the checks where OUT or OUTB is more than VDD/10 from its rail. The planted fault `latch_set_ungated` ties the SAENB gates to VSS in the description, and the run catches it by this row (8 checks wrong at each corner in `.ci/run` on a clean clone of commit 2184086). The pattern bench, once built, also checks that OUT holds through a write of the opposite data. The tests in `tests/hold_bench.rs` run the deck on a stand-in cell with set output levels, just past and just inside the band on each side.

### 2.3 A small bitline differential passes the pattern row

The pattern bench and the array are not built yet, so the rule is set for them here: the pattern bench counts a read as wrong when its correctly signed bitline differential at SAEN 50 % is under 100 mV, at every corner, besides the rules of the plan. The row stays pending under `thicket:spec:pattern*`.

### 2.4 Offset of the extracted amplifier

Running case 2 on the extracted netlist showed that it could not read a 1 at 100 mV. A bisection probe over 10 steps (prior sense of 150 mV, tt) gives these offsets.

| Netlist | Offset after a low result (mV) | Offset after a high result (mV) |
|---|---|---|
| emitted schematic, gated latch | -2.5 | +2.5 |
| extracted, ungated latch (commit 44bf591) | +45.0 | +45.6 |
| extracted, gated latch (commit 2184086) | +120.3 | +118.8 |

The routing is not balanced. In the extracted gated latch SA0 carries 17.5 fF of wiring capacitance and SAB0 19.5 fF, with its coupling to VDD, VSS, SAEN, SAENB and TAIL all unequal. Both extracted offsets are beyond the 60 mV limit, so the offset rows cannot be met until the routing is balanced to the 0.05 fF of the capacitance balance check. That belongs to the amplifier's benches, with the offset rows pending under `thicket:spec:offset_prior_*`.
