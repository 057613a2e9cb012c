===========================
thicket design review table
===========================

thicket emits the SPICE, GDS and LEF views of its SG13G2 cells from typed descriptions, and each review of the project has looked for cases in which a faulty cell or a faulty check could still pass. This table holds every such finding with its failing case, a severity of high, medium or low, the fix or the reason for none, and the test or run that covers it. A run is ``signoff run signoff/thicket.toml``, which CI runs whole through ``.ci/run`` and ``make check``. Where the covering part is not built yet, the part and its row in ``signoff/pending`` are named instead. The figures in Section 1 are those of the design review, each under the finding of the same number in Design review of the thicket architecture, unless a commit and command are given beside them.

1. Design review of the thicket architecture
============================================

The findings of the design review are listed below in its order.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 27 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1, the latch's held state moves the offset
     - With SA0 and SAB0 on the output-side NMOS of the NAND2 latch, the offset moved by about 23 mV either way with the prior result. Benches left to the operating point could settle in either state or at the metastable point.
     - high
     - SA0 and SAB0 drive the ground-side NMOS of each NAND2 stack (NL2, NL4) and the VDD-side PMOS of each series pull-up (PL1, PL3). Benches set the prior state by an earlier sense, and the offset row is split by prior state.
     - The topology test builds ``cells/sense_amp.toml`` and compares the emitted netlist with ``tests/cases/sense_amp.topology``. The benches are not built, pending ``thicket:spec:offset_prior_*``, ``thicket:spec:standby*`` and ``thicket:spec:pattern*``.
   * - DR2, a one-finger ABBA slot loads SA0 more than SAB0
     - The drain of N1 on the outer diffusions gave SA0 about 0.2 um^2 more junction than SAB0, and 0.3 fF of imbalance moved the offset by about 20 mV. The pattern and dummy check passed that layout.
     - high
     - Common-source pairs use finger groups with the drain inside, and the generator refuses the one-finger slot. Invariant 2 compares drain area, drain perimeter and neighbouring gates in the emitted GDS.
     - ``one_finger_abba_slot`` with case ``refuse_abba_one_finger.toml``, and ``matched_groups_refuse_a_wider_drain_in_both_orders``. The balance and systematic offset checks are not built, pending ``plan:check:capacitance_balance`` and ``plan:check:systematic_offset``.
   * - DR3, Monte Carlo rows ran at the typical corner only
     - An amplifier inside the offset limit at tt and outside it at ss_hot would have signed off.
     - high
     - The locked Monte Carlo rows name all three corners.
     - The run compares the copy of the limits in ``signoff/`` with the locked one. The offset and bounce benches are not built, pending ``thicket:spec:offset_prior_*`` and ``thicket:spec:bounce_*``.
   * - DR4, a bare bitcell or an untapped test cell fails DRC or LVS
     - Without a tap the latch-up rules of the deck flag the devices, and LVS finds bulks with no tie.
     - medium
     - The signed-off bitcell is ``bitcell_tile``, between two half strap rows. Each primitive test cell carries a tap or a ring.
     - The drc and lvs steps of the run take the cells listed in ``signoff/thicket.toml``, and ``every_bulk_is_tied_and_analog_cells_are_ringed`` requires a tie on each bulk. ``bitcell_tile`` is not built, pending ``plan:cell:bitcell_tile``.
   * - DR5, the layer map lacks the front-end layers
     - A generator that takes its layers from ``sg13g2.map`` stops on the first transistor.
     - medium
     - Layers are read by name from ``sg13g2.lyp`` and rule values from the ``drc_rules`` table of ``sg13g2_tech_mod.json``.
     - ``missing_rule_is_named`` and ``empty_pdk_root`` stop the build on a missing rule or kit.
   * - DR6, the worse of two bounce shifts hides a failure
     - A droop shift that fails on its own passed in about half of the sample sets whenever a steadier ground shift was the larger one.
     - high
     - Both shifts are printed and judged by separate locked rows, ``bounce_droop`` and ``bounce_ground``.
     - The bounce bench is not built, pending ``thicket:spec:bounce_*``.
   * - DR7, bisection edges void sound runs and hide a planted fault
     - A fixed window voids a sound run near the trip point. With N2 at half width a sample past the bracket would void the run, and the fault would count as missed.
     - medium
     - Each step is decided by the sign of SA0 minus SAB0 at a window sized at ss_hot. A sample that decides alike at both ends prints its bound, which fails the row.
     - The offset bench is not built, pending ``thicket:spec:offset_prior_*``.
   * - DR8, locked fault rows turn the first CI red
     - A fault row with no fault under it fails the run, and a dropped row could not be listed again.
     - low
     - ``signoff/pending`` holds a subset of the locked rows. The row of a fault is restored from the locked list in the commit that adds the fault while it is not caught.
     - The fault entries ``sa0_sab0_short`` (lvs), ``poly_spacing_cut`` (drc) and ``latch_set_ungated`` (spec:hold) must fail as stated, and none is listed as a miss. The faults not built are pending ``plan:fault:n2_half_width`` and ``plan:fault:guard_ring_removed``.
   * - DR9, delay at ss_hot and energy at 1.32 V collide
     - The cheap delay fixes of the trial sizing left under 10 % of the energy limit for parasitics.
     - medium
     - Delay and energy are sized together, each with a margin under its limit.
     - ``cells/sense_amp.toml`` holds a first hand sizing. The sizing is not built, pending ``plan:sizing``.
   * - DR10, the rise time study overran a session
     - The planned sweep needed 4 to 6 hours of CPU, more than one session on 2 cores.
     - low
     - Each study is a separate piece of work with a 60 minute budget, and the rise time sweep takes 5 rise times and 30 samples per point.
     - The studies are not run, pending ``plan:study:offset_vs_rise``, ``plan:study:delay_vs_differential`` and ``plan:study:leakage_vs_supply_temp``.
   * - DR11, the array's LEF outgrows 50 KB
     - Writing each non-pin metal shape as an obstruction gives a LEF over the limit for the later 16x16 array.
     - low
     - Obstructions are merged per layer. ``check_view_size`` in the library refuses an emitted view of 50 KB or more.
     - ``view_size_limit`` one byte under the limit, at it and over it, and ``every_view_is_under_50_kb`` on the emitted views. The arrays are not built, pending ``plan:cell:array8x4`` and ``plan:later:array16x16_mux``.
   * - DR12, the symmetry refusal stops the fault ``n2_half_width``
     - A generator that refuses any asymmetric description also refuses the copy of the fault, and the offset row is not reached.
     - medium
     - Each device is drawn from its own entry in a mirrored slot. Symmetry is held by a Rust test on the descriptions and an XOR test on the GDS, not by a refusal.
     - The mirror-symmetric amplifier is not built. Its fault is pending ``plan:fault:n2_half_width`` and its offset rows ``thicket:spec:offset_prior_*``.
   * - DR13, a fixed schematic margin cannot hold delay and energy after extraction
     - Extraction about doubled the energy at tt. A schematic sized 15 % under its limits would then miss both rows once extracted.
     - high
     - The sizing takes the extracted capacitance of each net, scaled with the finger counts, and holds the delay to the later output and the energy under their limits with that wiring.
     - Pending ``plan:sizing``, ``thicket:spec:delay*`` and ``thicket:spec:energy*``.
   * - DR14, the pattern bench reads its differential where the amplifier does not sample
     - While the word line is high, SA0 lags the bitline by the cell current through R1. A read that just meets the pattern threshold on the bitlines leaves the amplifier less than its offset and bounce.
     - high
     - The pattern bench reads the differential on SA0 and SAB0 of each column at SAEN 50 %.
     - The array and its pattern bench are not built, pending ``thicket:spec:pattern*``.
   * - DR15, a mirrored layout can still fail the balance rows
     - Unlabelled inner nets get coordinate names and no partner. Two crossings at different heights on the axis see different neighbours, several times the 0.01 fF limit.
     - medium
     - Each net of the description is labelled in the top cell on the text layer, and the check fails on a net without a declared partner. Both crossings are drawn as one unit, held by the XOR test.
     - The capacitance balance check is not built, pending ``plan:check:capacitance_balance``.
   * - DR16, the merged GDS outgrows the view limit
     - One merged library grows past the limit while each cell keeps its budget. At commit ``beaadab``, ``make`` wrote a ``build/thicket.gds`` of 103,456 bytes and a ``build/gds/sense_amp.gds`` of 46,712 bytes, the latter above the 25 KB allowance of the amplifier (thicket architecture, Section 9). With the device names on the gate polys, ``make`` at the commit that brought this table here writes 47,272 bytes for the amplifier and 104,448 bytes for the merged library.
     - medium
     - ``make`` merges per block and each block file is held under the limit. Per-block merging comes with the compact amplifier.
     - Pending ``review:dr16_merged_size``.

2. Second review
================

The second review of the plan raised three cases by reading it, and the extracted amplifier showed a fourth. The probe decks that first showed these cases ran outside the repository and were not kept, so their figures are left out and the cases are stated in words. The cases are listed below with the rule or part that now holds each.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 27 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 2.1, delay to the later output
     - In the NAND2 latch the falling output follows the rising one by a loaded NAND2 delay. A delay timed to the first output understates the sense time by a wide margin.
     - high
     - ``delay_ps`` runs from SAEN at 50 % to the later of the OUT and OUTB crossings at 50 %, for each data value. The sizing and the Liberty entry use the same definition.
     - The delay bench is not built, pending ``thicket:spec:delay*``.
   * - 2.2, a write overwrites the held result
     - With SAEN low, R1 and R2 tie SA0 and SAB0 to the bitlines, so a write that drives one bitline low sets the latch.
     - high
     - The latch takes SA0 and SAB0 only while SAEN is high, through a PMOS on SAENB in series with each input PMOS and an NMOS on SAENB across each input NMOS.
     - The row ``hold`` (``benches/hold.sp``, limit 0) is judged in the run at each corner on the extracted netlist. The fault ``latch_set_ungated`` ties the SAENB gates to VSS, and ``.ci/run`` on a clean clone of commit ``2184086`` found 8 checks wrong at each corner. ``tests/hold_bench.rs`` runs the deck on a stand-in cell and fails on a non-zero ngspice status.
   * - 2.3, a small bitline differential passes the pattern row
     - A read with too little differential for the offset and bounce of the amplifier can still come out right and count as correct.
     - medium
     - A read whose correctly signed differential at SAEN 50 % is under 100 mV counts as wrong at each corner, with the differential read on SA0 and SAB0 (DR14).
     - The array and its pattern bench are not built, pending ``thicket:spec:pattern*``.
   * - 2.4, offset of the extracted amplifier (observed)
     - The extracted amplifier could not read a 1 at the pattern threshold. A bisection probe without mismatch placed its offset far outside the 60 mV limit, from unequal wiring capacitance on SA0 and SAB0.
     - high
     - The amplifier is redrawn mirror-symmetric (thicket architecture, Section 3.4), with systematic offset and capacitance balance rows.
     - Pending ``thicket:spec:offset_prior_*``, ``plan:check:systematic_offset`` and ``plan:check:capacitance_balance``.

3. Review of the first landing
==============================

The review of the first landing was recorded as issue 9, and each of its items was shown by a run or by a patch on a copy of the project. Item 9 comes from a random draw of 32 layout edits with seed 4242 on the GDS of commit ``beaadab``, of which the edits below passed the run. The items are listed below in the order of the issue.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 27 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1, invariant 1 counts fingers per device type
     - A patch that swaps the widths of two devices of one type passed the tests.
     - high
     - Invariant 1 compares device by device (name, type, W, L, fingers and multiplier) between the emitted SPICE and the gates read back from the emitted GDS. Each gate poly carries its device name as a GDS property.
     - ``device_views_agree``, and ``swapped_widths_fault_is_caught``, which applies ``tests/faults/spice_widths_swapped.patch`` to a copy, builds it and requires invariant 1 to fail.
   * - 2, a matched group drawn ``AABB`` with no dummies is accepted
     - The generator built ``AABB`` with ``dummies = 0``, and the invariant tests passed it.
     - high
     - The generator refuses ``AABB``, ``dummies = 0`` and unequal devices, naming the file, the group and the reason. The description holds one dummy count for both ends. A dummy missing on one side can only arise in the layout and is left to invariant 2.
     - Tests in ``tests/refusals.rs`` on ``refuse_aabb.toml``, ``refuse_no_dummies.toml``, ``refuse_fingers_a_more.toml``, ``refuse_fingers_b_more.toml`` and ``refuse_width_unequal.toml``, and ``matched_groups_refuse_a_missing_dummy_on_either_side``.
   * - 3, invariants 2 and 3 read the layout model and not the GDS
     - A patch to the GDS emitter that dropped the Activ and Cont shapes of the ring passed the Rust tests.
     - high
     - Invariant 2 measures drains, dummies and neighbouring gates in the emitted GDS. Invariant 3 traces each ring in the emitted GDS as a closed loop of Activ contacted to Metal1 on its net around each gate.
     - On edited copies of emitted GDS files, ``matched_groups_refuse_a_missing_dummy_on_either_side``, ``matched_groups_refuse_a_wider_drain_in_both_orders``, ``guards_refuse_a_ring_with_a_gap``, ``guards_refuse_a_ring_without_contacts`` and ``guards_refuse_a_gate_outside_the_ring``.
   * - 4, refusals do not name their input
     - With ``kit = "nokit"`` the kit was looked up before the description was named. A TOML type error named no key, and a parse error gave a line one off.
     - low
     - The description is read before the kit. A refusal names the file, the key or cell, and the reason, with the correct line.
     - ``kit_not_on_this_machine`` requires ``cell.kit`` in the case file to be named. Tests in ``tests/refusals.rs`` check the key and line of TOML errors.
   * - 5, ``make`` merges any file under ``build/``
     - A deleted description left its stale cell in the merged GDS, LEF and SPICE. Two descriptions with one cell name overwrote each other without a message.
     - medium
     - ``make`` merges only the cells of a manifest written by ``thicket build``. A second description with a cell name already built is refused.
     - ``tests/merge.rs`` deletes a description and requires its cell to leave the merged files, and ``one_cell_name_twice_in_a_batch_is_refused`` checks the refusal.
   * - 6, three tests that checked nothing
     - ``tests/hold_bench.rs`` ignored the ngspice exit status, the topology test compared a fixture with itself, and the size test checked a helper written in the test file.
     - medium
     - The hold test fails on a non-zero ngspice status. The topology test builds ``cells/sense_amp.toml``. The size limit is ``check_view_size`` in the library.
     - ``tests/hold_bench.rs``, ``swapped_net_in_a_built_copy_fails_the_topology`` in ``tests/views.rs``, and ``view_size_limit`` in ``tests/refusals.rs``, one byte under the limit, at it and over it.
   * - 7, the former review table claimed more than was built
     - The thicket review table stated that the bitcell and array were covered, and several of its figures named no run.
     - low
     - The table moved to this document. A part not built is named with its pending row, a figure names its commit and command, and probe figures whose decks were not kept are left out.
     - No test reads this document. Its figures name their commits and commands beside them.
   * - 8, faults not built had no pending rows
     - ``signoff/pending`` named neither ``n2_half_width`` nor ``guard_ring_removed``.
     - low
     - ``plan:fault:n2_half_width`` and ``plan:fault:guard_ring_removed`` are taken from the locked list.
     - The rows stand in ``signoff/pending``, which the run checks against the locked list.
   * - 9, ring contacts deleted by the draw
     - Three edits each deleted one contact of a ring, and the run passed them.
     - low
     - None, because the ring stays contacted.
     - None needed. Invariant 3 in ``tests/invariants.rs`` requires each ring to be contacted, which these edits leave true.
   * - 9, unbalancing edits from the draw
     - A Metal3 stub on SAB0, a Metal1 pad on SA0 and a grown diffusion on the latch node X each passed the run while adding capacitance to one side only.
     - medium
     - None yet. The two edits on SA0 and SAB0 are expected to fail ``cap_balance_net`` and ``cap_balance_total`` once the mirror-symmetric amplifier has them. Those rows compare SA0 with SAB0 only, so the diffusion on X stays open until a check compares X with XB.
     - Pending ``review:mutation_metal3_stub_sab0``, ``review:mutation_metal1_pad_sa0`` and ``review:mutation_diffusion_x``.
