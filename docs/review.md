# thicket review table

This table follows the findings of the design review of the thicket architecture. For each finding it names the test, the run or the design rule that holds it now. Where the part is not built yet, it names the pending row that keeps the finding open. A "run" is `signoff run signoff/thicket.toml`, which CI runs whole. The test names are Rust tests under `tests/`.

## 1. Design review findings

The findings are listed below in the review's order.

| Finding | Held by | State |
|---|---|---|
| DR1, the latch's held state moves the offset | SA0 and SAB0 drive the ground-side NMOS of each NAND2 stack (NL2, NL4 in `cells/sense_amp.toml`). The test `amplifier_topology_matches_the_fixture` compares the emitted netlist with `tests/cases/sense_amp.topology`, which places them there. The prior-state benches, the split offset rows, standby in both held states and the `history` row come with the amplifier's benches. | layout done; benches pending (`thicket:spec:offset_prior_*`, `standby*`, `pattern*`) |
| DR2, a one-finger ABBA slot loads SA0 more than SAB0 | The generator refuses an odd finger count per slot in a common-source pair (test `one_finger_abba_slot`, case `refuse_abba_one_finger.toml`). Invariant 2 compares drain area, drain perimeter and neighbouring gates of both devices (tests `matched_groups_hold` and `matched_groups_refuse_unequal_drains_in_both_orders`). | generator and invariant done; capacitance balance and `systematic_offset` pending (`plan:check:capacitance_balance`, `plan:check:systematic_offset`) |
| DR3, Monte Carlo rows ran at the typical corner only | The locked limits name all three corners on every row with samples, and the run's lock check holds the project's copy equal to the lock. | rows locked; benches pending |
| DR4, a bare bitcell or an untapped test cell fails DRC or LVS | Every test cell carries its own ring or tap. The tap and ring test cells each hold one transistor, so that LVS sees the tie reach its bulk. The run passes drc and lvs on all ten cells, and the test `every_bulk_is_tied_and_analog_cells_are_ringed` requires a tie on every bulk. | done for the primitives; `bitcell_tile` pending (`plan:cell:bitcell_tile`) |
| DR5, the layer map lacks the front-end layers | Layers are read by name from `sg13g2.lyp` and rule values from the `drc_rules` table of `sg13g2_tech_mod.json` (`src/tech.rs`). The tests `missing_rule_is_named` and `empty_pdk_root` stop the build on a missing rule or kit. | done |
| DR6, the worse of two bounce shifts hides a failure | The two shifts have their own locked rows, `bounce_droop` and `bounce_ground`. | bench pending (`thicket:spec:bounce_*`) |
| DR7, bisection edges void sound runs | Belongs to the offset bench. | pending (`thicket:spec:offset_prior_*`) |
| DR8, locked fault rows turn the first CI red | `signoff/pending` holds only rows under which something fails. `sa0_sab0_short` and `poly_spacing_cut` are caught by the run (lvs and drc), so their rows are left out. The rows of `n2_half_width` and `guard_ring_removed` are left out until those faults exist. | done for the two faults built |
| DR9, delay at ss_hot and energy at 1.32 V collide | `cells/sense_amp.toml` holds a first hand sizing with its reasons. The joint sizing replaces it. | pending (`plan:sizing`) |
| DR10, the rise time study overran a session | Belongs to the studies. | pending (`plan:study:offset_vs_rise`) |
| DR11, the array's LEF outgrows 50 KB | The LEF emitter covers each lower metal with one obstruction rectangle and merges the shapes of the pin layer. The test `every_view_is_under_50_kb` fails any cell view of 50 KB or more, and `size_limit_edges` checks the limit's edge. The sense amplifier's views are 39.0 KB (GDS), 1.6 KB (LEF) and 1.4 KB (SPICE). The merged library files under `build/` are not held to the limit. | done for the cells built; the array is pending |
