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
     - SA0 and SAB0 drove the ground-side NMOS of each NAND2 stack and the VDD-side PMOS of each series pull-up. The output stage of Section 8, which replaced the latch, presents them only inverters whose outputs are low and pull-ups that are off whenever SAEN is low, in either held state. Benches set the prior state by an earlier sense, and the offset row is split by prior state.
     - The topology test builds ``cells/sense_amp.toml`` and compares the emitted netlist with ``tests/cases/sense_amp.topology``. ``benches/offset.sp`` sets the prior state by a full-swing sense in each transient and stops the run when OUT is off its rail before the measured sense. The rows ``offset_prior_low`` and ``offset_prior_high`` and the stretch row ``history`` are judged in the run (Section 5), and ``prior_state_off_its_rail_stops_the_run`` and ``held_state_offset_gives_history_with_its_sign`` in ``tests/offset_bench.rs`` hold the deck. The standby and pattern benches are not built, pending ``thicket:spec:standby*`` and ``thicket:spec:pattern*``.
   * - DR2, a one-finger ABBA slot loads SA0 more than SAB0
     - The drain of N1 on the outer diffusions gave SA0 about 0.2 um^2 more junction than SAB0, and 0.3 fF of imbalance moved the offset by about 20 mV. The pattern and dummy check passed that layout.
     - high
     - Common-source pairs use finger groups with the drain inside, and the generator refuses the one-finger slot. Invariant 2 compares drain area, drain perimeter and neighbouring gates in the emitted GDS.
     - ``one_finger_abba_slot`` with case ``refuse_abba_one_finger.toml``, and ``matched_groups_refuse_a_wider_drain_in_both_orders``. The rows ``cap_balance_net`` and ``cap_balance_total`` hold SA0 against SAB0 after extraction (Section 4), and ``systematic_offset_low`` and ``systematic_offset_high`` hold the offset without mismatch within +-5 mV at each corner (Section 5).
   * - DR3, Monte Carlo rows ran at the typical corner only
     - An amplifier inside the offset limit at tt and outside it at ss_hot would have signed off.
     - high
     - The locked Monte Carlo rows name all three corners.
     - The run compares the copy of the limits in ``signoff/`` with the locked one, and judges ``offset_prior_low`` and ``offset_prior_high`` with 30 samples at each of the three corners (Section 5). The bounce bench is not built, pending ``thicket:spec:bounce_*``.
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
     - ``benches/offset.sp`` applies these rules, and ``tests/offset_bench.rs`` holds them on a stand-in comparator: ``offsets_past_the_ends_print_the_bound`` (151 mV prints 150 mV, in both signs), ``offsets_inside_the_ends_read_back`` (149 mV), ``unresolved_ends_void_the_run``, ``narrow_bracket_ends_the_bisection_early`` and ``swapped_decision_prints_the_upper_bound``. The fault ``n2_half_width`` is caught in the run (Section 5).
   * - DR8, locked fault rows turn the first CI red
     - A fault row with no fault under it fails the run, and a dropped row could not be listed again.
     - low
     - ``signoff/pending`` holds a subset of the locked rows. The row of a fault is restored from the locked list in the commit that adds the fault while it is not caught.
     - The fault entries ``n2_half_width`` (spec:offset_prior_low), ``sa0_sab0_short`` (lvs), ``poly_spacing_cut`` (drc), ``output_ungated`` (spec:hold), ``cap_stub_sab0`` (spec:cap_balance_net), ``metal1_pad_sa0`` (spec:cap_balance_total) and ``guard_ring_removed`` (``make check-rings``) must fail as stated, and none is listed as a miss.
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
     - Each device is drawn from its own entry in a mirrored slot, the right half from its own devices with their nets exchanged. Symmetry is held by tests on the descriptions and the GDS, not by a refusal.
     - ``every_description_maps_onto_itself``, ``every_spice_view_maps_onto_itself`` and ``every_mirrored_layout_matches_its_mirror_image`` in ``tests/symmetry.rs``, with ``n2_at_half_width_is_named``. N2 at half width has fingers of 0.25 um, and the mos primitive now draws a finger narrower than 0.30 um with a contact column of 0.30 um beside it. The halves of a mirrored cell share the heights of each row and the contacts of a diffusion on the axis, and a mirrored cross may hold devices of unequal width. ``n2_at_half_width_still_builds`` and ``halves_of_unequal_width_share_their_axis_contacts`` hold the copy, and the fault ``n2_half_width`` builds, passes DRC and LVS and fails ``offset_prior_low`` in the run (Section 5).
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
     - Each net of the description is labelled in the top cell on the text layer, and the check fails on a net without a declared partner. The crossings of each pair are drawn as one unit, the pairs nest in one channel between the two sections, and the XOR test holds the channel to its turn.
     - The rows ``cap_balance_net`` and ``cap_balance_total`` in the run at each corner, figures in Section 4. The fault ``cap_stub_sab0`` adds a Metal3 stub to SAB0 and must fail ``cap_balance_net``. ``tests/cap_balance.rs`` holds the command to its refusals and to cases just past the limit, and ``amplifier_with_a_shape_added_in_a_crossing_fails`` and ``inner_net_label_is_written_on_the_text_layer_only`` hold the channel and the labels.
   * - DR16, the merged GDS outgrows the view limit
     - One merged library grows past the limit while each cell keeps its budget. At commit ``beaadab``, ``make`` wrote a ``build/thicket.gds`` of 103,456 bytes and a ``build/gds/sense_amp.gds`` of 46,712 bytes, the latter above the 25 KB allowance of the amplifier (thicket architecture, Section 9). With the device names on the gate polys, ``make`` at the commit that brought this table here writes 47,272 bytes for the amplifier and 104,448 bytes for the merged library.
     - medium
     - ``make`` merges per block and each block file is held under the limit. Cuts are references to one contact cell per cut layer, and a mirrored cell writes its left half once and places it twice.
     - ``every_merged_block_is_under_50_kb`` and ``amplifier_gds_is_under_25_kb`` in ``tests/sizes.rs``. ``contact_cells_extract_like_flat_contacts`` extracts ``pair_n`` and ``sense_amp`` with ``signoff extract`` as written and flattened and requires the same netlist (Section 4).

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
     - ``benches/delay.sp`` times the later output of each read, and ``later_output_is_taken_in_either_order`` and ``slower_read_is_taken_either_way`` in ``tests/delay_bench.rs`` hold the choice. The row ``delay`` is judged in the run at each corner, and since the sizing of Section 8 it is met.
   * - 2.2, a write overwrites the held result
     - With SAEN low, R1 and R2 tie SA0 and SAB0 to the bitlines, so a write that drives one bitline low sets the latch.
     - high
     - The latch took SA0 and SAB0 only while SAEN was high, through devices on SAENB. The output stage of Section 8 pulls down through NG1 and NG2 on SAEN and up through PG1 and PG2 on SAENB, so no driver reaches OUT or OUTB while SAEN is low.
     - The row ``hold`` (``benches/hold.sp``, limit 0) is judged in the run at each corner on the extracted netlist. The fault ``output_ungated`` ties the gates of NG1 and NG2 to VDD and of PG1 and PG2 to VSS, and the fault run of the sized amplifier found 8 checks wrong at each corner. ``tests/hold_bench.rs`` runs the deck on a stand-in cell and fails on a non-zero ngspice status.
   * - 2.3, a small bitline differential passes the pattern row
     - A read with too little differential for the offset and bounce of the amplifier can still come out right and count as correct.
     - medium
     - A read whose correctly signed differential at SAEN 50 % is under 100 mV counts as wrong at each corner, with the differential read on SA0 and SAB0 (DR14).
     - The array and its pattern bench are not built, pending ``thicket:spec:pattern*``.
   * - 2.4, offset of the extracted amplifier (observed)
     - The extracted amplifier could not read a 1 at the pattern threshold. A bisection probe without mismatch placed its offset far outside the 60 mV limit, from unequal wiring capacitance on SA0 and SAB0.
     - high
     - The amplifier is redrawn mirror-symmetric (thicket architecture, Section 3.4), with systematic offset and capacitance balance rows.
     - The balance rows pass in the run (Section 4), and the offset and systematic offset rows in Section 5.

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
     - The rows stand in ``signoff/pending``, which the run checks against the locked list. ``n2_half_width`` and ``guard_ring_removed`` are built and caught, and their rows have left the list (Sections 5 and 10).``plan:fault:guard_ring_removed`` remains.
   * - 9, ring contacts deleted by the draw
     - Three edits each deleted one contact of a ring, and the run passed them.
     - low
     - None, because the ring stays contacted.
     - None needed. Invariant 3 in ``tests/invariants.rs`` requires each ring to be contacted, which these edits leave true.
   * - 9, unbalancing edits from the draw
     - A Metal3 stub on SAB0, a Metal1 pad on SA0 and a grown diffusion on the latch node X each passed the run while adding capacitance to one side only.
     - medium
     - The rows ``cap_balance_net`` and ``cap_balance_total`` compare SA0 with SAB0 after extraction, within 0.01 fF. They compare SA0 with SAB0 only. The diffusion on X is left to the mirror test, because its junction is extracted into device parameters and not as capacitance.
     - The Metal3 stub is planted as the fault ``cap_stub_sab0`` on the mirrored amplifier and is caught (Section 4). The Metal1 pad is planted as the fault ``metal1_pad_sa0`` and fails both balance rows. The diffusion on X passes every row and is caught by the mirror test (Section 6.1).

4. Mirror-symmetric amplifier
=============================

The amplifier is drawn as two halves about a vertical axis, the BL side on the left. Its description lists, row by row, the slots of each half from the axis outward and the items centred on it, and declares the axis (vertical) and the net pairs that the mirror exchanges. The left half is built from its own devices and the right half from its own devices with their nets exchanged, so both halves read alike to the floorplan and are drawn alike, and the right half is then mirrored. N1 and N2, and P1 and P2, each form a two-row cross (A B over B A) whose rows share their source on the axis. N3 and PI are centred on the axis, and NI is split into one finger on each side. PL1, PE1, PL2 and PI share one diffusion, which steps from the 1 um fingers of PL1 and PE1 to the 0.5 um fingers of PL2 and PI, the poly-to-active space before the narrower gate. Supplies reach their own ring on Metal2, and the other nets run on Metal2 tracks over their rows to Metal3 trunks. SA0 and SAB0, and OUT and OUTB, cross the axis in one channel between the two sections. Each pair runs on two tracks, the lower the upper turned about the channel centre with Metal1 and Metal2 exchanged, every track is drawn on both metals, and a VSS line on both metals bounds the channel above and below. The GDS holds the left half once as ``_thicket_half_sense_amp`` and places it twice, the second time mirrored. Gate poly, shapes under a pin or label and the crossing channel stay in the top cell.

4.1 Figures after extraction
----------------------------

The figures below come from ``.ci/run`` on a clean clone of commit ``6b20267``, with an empty HOME and two cores, on 2026-12-25. The verdict was SIGNOFF OPEN with DRC, LVS, PEX, LEF and the faults (4 of 4) passing and only pending rows open. The balance command runs once, because Magic extracts one netlist for every corner, and ``signoff`` judges its figures at tt, ss_hot and ff_cold alike.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Bounding box
     - 6.24 x 18.70 um, 116.7 um^2
   * - ``cap_balance_net``
     - 0.000068 fF, at OUT (SA0 to OUT 0.844072 fF, SAB0 to OUTB 0.844140 fF)
   * - ``cap_balance_total``
     - 0.000004 fF
   * - Extracted total of SA0 and of SAB0
     - 17.373268 fF and 17.373272 fF
   * - Wiring capacitance of the cell (``sense_amp.wiring_fF``)
     - 57.2 fF
   * - ``hold``
     - 0 at each corner
   * - Fault ``cap_stub_sab0``
     - caught, ``cap_balance_net`` 0.037240 fF
   * - ``build/gds/sense_amp.gds`` and ``build/sense_amp.gds``
     - 20,868 bytes
   * - ``build/primitives.gds``
     - 34,080 bytes

The first layout of commit ``beaadab`` measured 9.34 x 32.01 um, with 17.5 fF on SA0 and 19.5 fF on SAB0.

4.2 Balance figure against a hand sum
-------------------------------------

The balance figure was compared once with a hand sum of the capacitors of SA0 in the extracted file of the same run. The subcircuit ``sense_amp`` was cut from ``build/signoff/thicket/spec/cap_balance/tt/cells.spice`` into ``sa_ext.spice``, and each capacitor was summed when exactly one of its two nodes belongs to the net, a node being taken as the net before ``__``, compared case-blind:

.. code-block:: sh

   awk -v net=SA0 'toupper(substr($1,1,1)) == "C" {
       a = toupper($2); sub(/__.*/, "", a); b = toupper($3); sub(/__.*/, "", b)
       if ((a == net) != (b == net)) { sum += $4; count++ } }
       END { printf "%d capacitors, %.6f fF\n", count, sum * 1e15 }' sa_ext.spice

The sum gives 52 capacitors and 17.373268 fF for SA0, and 52 capacitors and 17.373272 fF for SAB0, equal to the command's ``sa0_total`` and ``sab0_total``. The same comparison on the first, asymmetric layout of commit ``0b99868`` gave 56 capacitors and 17.476212 fF for SA0 and 52 capacitors and 19.457750 fF for SAB0, again equal to the command's totals, with ``net = 2.420868`` (SA0 couples 2.509932 fF to VDD against 4.930800 fF for SAB0) and ``total = 1.981538``.

4.3 Contact cells and the half cell against flat shapes
-------------------------------------------------------

Magic forms contact types from the layers inside one cell, so a cut in a contact cell could extract otherwise than the same cut drawn flat (DR16). Before the contact cells were adopted, ``pair_n`` and ``sense_amp`` were built from one tree (commit ``0b99868`` with the working changes of the mirrored amplifier) once with flat cuts and once with the contact cells, and ``signoff extract signoff/thicket.toml pair_n sense_amp`` gave byte-identical netlists for both. The figures of that run are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Resistors
     - Capacitors
     - Sum of capacitors (fF)
     - GDS, flat (bytes)
     - GDS, contact cells (bytes)
   * - ``pair_n``
     - 10
     - 56
     - 52
     - 7.872
     - 12,072
     - 7,726
   * - ``sense_amp``
     - 40
     - 190
     - 238
     - 59.073
     - 47,272
     - 28,434

As a control, the Via1 references were deleted from the ``pair_n`` GDS with contact cells, and ``signoff extract`` then refused the cell because its layout no longer matched the schematic. The test ``contact_cells_extract_like_flat_contacts`` repeats the comparison on every ``cargo test`` for ``pair_n`` and ``sense_amp``, between the GDS as written and the same GDS flattened by the test reader. It requires the same ports, the same devices and sizes on the same nets, capacitance within 0.01 fF for every pair of nets and every resistor within 0.1 %. The first draft of the half cell failed it, because Magic splits a net's resistance at a label only where label and shape lie in one cell, and the trunk under the BLB pin extracted as one resistor of 22.6252 Ohm instead of 9.0005 and 13.6252 Ohm. Shapes under a pin or a label therefore stay in the top cell, and the test passes.

4.4 Area
--------

The area stays above the 100 um^2 that the compact amplifier was to reach, and ``review:amplifier_area`` holds it. The attempts are listed below, each measured by ``signoff run signoff/thicket.toml --only drc,lvs`` on a working tree that was not committed, with DRC and LVS clean at each step.

.. list-table::
   :header-rows: 1

   * - Step
     - Bounding box (um)
     - Area (um^2)
   * - First mirrored draft, rows routed as in the first layout (a channel below and above every row)
     - 9.55 x 35.70
     - 340.9
   * - Tracks over the active and on the gate pads, rows stacked by their layer clearances
     - 9.55 x 24.22
     - 231.3
   * - Supplies reach their ring without trunks, trunks of disjoint heights share a slot
     - 8.10 x 24.21
     - 196.1
   * - End dummies tied to the ring side, PL2 and PL4 beside the pass pair, N rows reordered
     - 7.59 x 23.46
     - 178.1
   * - Ring margin from the active, select and Metal1 spaces alone, trunks over the rings
     - 7.17 x 22.45
     - 161.0
   * - Gate pads as close to the active as the straps allow, strap length from the strap's own width
     - 7.17 x 20.96
     - 150.3
   * - Both partner pairs in one channel between the sections
     - 7.17 x 20.28
     - 145.4
   * - P rows reordered, the best of the 36 orders of the N and P rows
     - 7.17 x 19.975
     - 143.2
   * - Islands of mixed finger widths, so PL2 and PL4 join the latch row; the two rows of each cross share their source on the axis, where the earlier steps gave each half its own; trunks over the well
     - 6.24 x 18.70
     - 116.7

The last step is in commit ``6b20267``, whose run gave the figures of Section 4.1. The width is now set by the crosses, 4.38 um of active and dummies in each row. In height, the six rows without extra tracks take 1.18 to 1.23 um each, while the latch rows, with three and four gate nets and up to three source and drain nets, take 2.4 and 3.0 um. The rings with their margins take about 2 um, the crossing channel 2.8 um and the well's overhang at the top 0.24 um. Reaching 100 um^2 at this width needs some 2.7 um less height. Drawing the channel's lower bound on the substrate ring would save about 0.45 um, and the latch rows cannot lose their tracks while each of their gate nets needs its own, so the compact amplifier needs a latch with fewer nets per row or an output stage chosen with the sizing.

5. Offset bench
===============

``benches/offset.sp`` measures the input offset of the extracted amplifier, BL - BLB at which the decision changes, after a low and after a high result. Each transient sets the prior result by a full-swing sense, with the bitline at 0 V 0.5 ns before SAEN rises and SAEN high for 1.5 ns. SA0 and SAB0 then precharge through R1 and R2 for 1.95 ns, OUT and OUTB must sit at their rails, and the measured sense starts with BL - BLB = dv. The step is decided by the sign of SA0 - SAB0 1.8 ns after SAEN crosses 50 %, the time that the amplifier took at ss_hot without mismatch to split SA0 and SAB0 by VDD/2 from 1 mV past its trip point. A transient stops once SA0 and SAB0 are VDD/2 apart. The bisection runs from +-150 mV over 12 steps with the edge rules of DR7, and the deck prints ``prior_low_mv``, ``prior_high_mv`` and ``history_mv``.

5.1 Figures after extraction
----------------------------

The figures below come from ``.ci/run`` on a clean clone of commit ``d3f9bad``, with an empty HOME and two cores, on 2026-12-25. The verdict was SIGNOFF OPEN, with DRC, LVS, PEX, LEF and the faults (5 of 5) passing and only pending rows open. The mean and the sigma are taken over the 30 samples of each corner in ``build/signoff/thicket/spec/offset/``, sigma being the sample standard deviation, which reproduces the bound that ``signoff`` prints.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 16

   * - Row
     - Corner
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
   * - ``offset_prior_low``
     - tt
     - -1.18
     - 6.13
     - -19.57
     - 17.21
   * - ``offset_prior_low``
     - ss_hot
     - -1.39
     - 6.04
     - -19.50
     - 16.73
   * - ``offset_prior_low``
     - ff_cold
     - -0.63
     - 6.20
     - -19.23
     - 17.97
   * - ``offset_prior_high``
     - tt
     - -1.14
     - 6.17
     - -19.64
     - 17.37
   * - ``offset_prior_high``
     - ss_hot
     - -1.09
     - 6.07
     - -19.29
     - 17.11
   * - ``offset_prior_high``
     - ff_cold
     - -1.41
     - 6.27
     - -20.23
     - 17.41

Both rows are met at every corner against +-60 mV. The worst bound is -19.57 mV at tt for ``offset_prior_low`` and -20.23 mV at ff_cold for ``offset_prior_high``. Without mismatch the bench gave 0.18 and 0.18 mV at tt, 0.29 and 0.29 mV at ss_hot, and 0.77 and -0.04 mV at ff_cold, after a low and a high result, so ``systematic_offset_low`` and ``systematic_offset_high`` are met within +-5 mV and ``history`` is at most 0.40 mV in size (-0.40 mV at ff_cold) against 2 mV.

5.2 Bisection against a linear sweep
------------------------------------

The bisected figure was compared once with a second method at tt, on samples 1 and 2 of the mismatch draw (``.option seed=1`` and ``seed=2`` with the same library lines in both runs). ``benches/offset_sweep.sp`` uses the stimulus of the offset bench, steps dv from -30 to +30 mV in 1 mV steps after each prior state, decides each step by OUT after the sense has completed (8 ns), and prints the first dv that reads 1. It reported no step out of order. The commands, run in ``/work/main`` on the views of commit ``d3f9bad``, were:

.. code-block:: sh

   make
   signoff sim signoff/thicket.toml offset --corner tt --samples 2
   signoff sim signoff/crosscheck.toml offset_sweep --corner tt --samples 2

The figures of each sample were read from ``tt_sample_1/run.log`` and ``tt_sample_2/run.log`` of each run and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 16

   * - Sample
     - Figure
     - Bisection (mV)
     - Sweep, first 1 (mV)
   * - 1
     - after a low result
     - 4.797
     - 5
   * - 1
     - after a high result
     - 4.797
     - 5
   * - 2
     - after a low result
     - 7.178
     - 8
   * - 2
     - after a high result
     - 7.361
     - 8

Every sweep figure lies at or above the bisected one and less than 1 mV above it, with the same sign, as a first reading of 1 on a 1 mV grid must.

5.3 Numerical settings
----------------------

The transient runs with a 40 ps step limit. The comparisons of this section ran ``ngspice -b`` on the model lines, seeds and extracted netlist that ``signoff`` wrote for samples 1 and 2 of each corner (``run.sp`` and ``cells.spice`` of the ``.ci/run`` of commit ``29d6e63``, whose views are those of ``d3f9bad``), with the deck of commit ``d3f9bad``. A 2 ps limit gave figures within 0.15 mV of the 40 ps limit at every corner and sample (at most 0.073 mV at tt, none at ss_hot and 0.147 mV at ff_cold), and took 51 to 60 s per sample with six running at once, against 6 to 9 s one at a time. One sample, both bisections, took 5.7 to 6.9 s on one thread at tt (samples 1 and 2 and the run without mismatch), against the 10 s target.

The precharge was tested by starting the measured sense 1 ns later on the same kind of deck at ss_hot, samples 1 to 3. Five of the six figures were unchanged, and one moved by 0.59 mV, two steps of the bracket at which the last unresolved step ends the bisection at ss_hot.

5.4 Prior sense at ss_hot
-------------------------

The first draft of the bench dropped the bitline 50 ps before SAEN rose. In the copy of the fault ``n2_half_width``, sample 23 at ss_hot started from the latch's metastable point (OUT and OUTB near 0.53 V), and SAB0 had not fallen far enough through R2 when SAEN rose, so the prior sense of a high result resolved low. The deck stopped on its rail check, and ``signoff`` counted the fault as not caught (``.ci/run`` on a clean clone of commit ``29d6e63``). The bitline now falls 0.5 ns ahead of SAEN, and the same sample, run with ``ngspice -b`` on that run's model lines and extracted netlist and the deck of commit ``d3f9bad``, reads 93.5 mV after a low result and 92.9 mV after a high one.

5.5 Fault ``n2_half_width``
---------------------------

The patch halves N2's width in ``cells/sense_amp.toml`` (2.0 to 1.0 um over four fingers, so 0.25 um fingers). The copy of commit ``d3f9bad`` with the patch applied builds and passes ``signoff run signoff/thicket.toml --only drc,lvs`` (118.19 um^2, the right half wider by its narrow fingers), and in the run of Section 5.1 it failed ``offset_prior_low`` at 100.49 mV (mean + 3 sigma at ss_hot). The 30 samples gave means of 80.96 mV at tt, 83.36 mV at ss_hot and 81.70 mV at ff_cold, the smallest sample reading 68.81 mV.

6. Third review
===============

The third review read the plan's facts on the extracted amplifier, the bitcell's form and the array's placement, and raised DR17 to DR21 of Design review of the thicket architecture. The review of the offset bench's landing added three repairs, recorded as issue 19. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 27 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR17, the array's GDS cannot hold the amplifier's size allowance
     - The array holds the amplifier once beside the bitcell, the strap rows, the column cells and the routing under one 50 KB limit, so an amplifier near its own 25 KB allowance breaks the array's limit first.
     - medium
     - The amplifier's GDS stays under 25 KB at every sizing, and a Rust test holds the array's GDS under 50 KB from its first build.
     - ``amplifier_gds_is_under_25_kb`` and ``every_view_is_under_50_kb`` in ``tests/sizes.rs`` hold every sizing that is built. The array and its test are not built, pending ``plan:cell:array8x4``.
   * - DR18, an array of tiles puts a strap row after every bitcell
     - Thirty-two copies of ``bitcell_tile`` share no contact between rows. Placing the bare bitcell instead fails the tie invariant, because the bitcell has no tie by design.
     - medium
     - The array places the bare bitcell, mirrored into a two-by-two unit under one array reference, with strap rows above, below and after every fourth row. The bitcell is declared a leaf cell, whose ties are held in the tile and the array.
     - Not built. The bitcell and its tile are issue 21, pending ``plan:primitive:bitcell`` and ``plan:cell:bitcell_tile``. The strap row is built (Section 10). The array is pending ``plan:cell:array8x4``.
   * - DR19, the write bench starts from an unset cell
     - The tile is symmetric, so a sweep of BL may start from either state or the metastable point and print a trip point near VDD or none at all.
     - medium
     - The write bench sets Q high by a transient write or a node set, and the run is void unless Q sits at its rail before the sweep.
     - Not built. The write bench is issue 21, pending ``plan:stretch:write_margin``.
   * - DR20, the bitcell is drawn on a primitive that the PCell comparison will change
     - The mos primitive's source and drain Metal1, gate pad reach and narrow finger placement differ from the kit's PCell, so a bitcell compacted around them must be redrawn when the comparison lands.
     - low
     - The bitcell follows the PCell comparison, and its finger widths join the comparison's list of sizes. The primitive now draws the PCell's geometry (Section 10).
     - ``make check-pcell`` and ``tests/checks/test_pcell_peer.py`` (Section 10). The bitcell is issue 21.
   * - DR21, survivors of a layout draw that a project test would catch stay listed
     - A draw of 33 layout edits (seed 9090) on the flattened amplifier of commit ``36422ef`` left two edits that passed DRC, LVS, extraction, the balance command and the offset bench without mismatch (Figures measured at the reviews, Section 3). The draw did not run the project's tests.
     - low
     - Each survivor is written as an edited-GDS case of the mirror test. A survivor that the project's tests also miss stays listed.
     - ``crossing_track_without_its_metal1_copy_fails`` and ``track_grown_across_the_axis_fails`` in ``tests/symmetry.rs`` (Section 6.2).
   * - 19.2, the layout data calls the floorplan
     - ``src/layout.rs`` called ``crate::floorplan::build``, while the floorplan and the mos, tap and guard ring primitives import ``layout.rs``, a circle of nine files.
     - low
     - ``thicket::build`` calls ``floorplan::build`` itself, and ``layout.rs`` imports only the geometry, the technology and the description's kinds.
     - ``every_module_imports_only_modules_below_it`` in ``tests/layering.rs`` reads every source file and fails on a ``crate::`` import of a module above the importer, in the order geometry, technology, description, layout, primitives, floorplan, emitters. Planted imports in the same file must fail.
   * - 19.3, the offset deck's own message is not reached for a cell without SA0
     - The stop source names ``v(x1.sa0)``, which makes a floating node when the cell has none. The operating point then fails and the deck stops with "the transient stopped before the measured sense began".
     - low
     - A 1 TOhm path from each of ``x1.sa0`` and ``x1.sab0`` to ground holds a missing node at 0 V, and the deck requires both above VDD/2 before the measured sense, or stops with "SA0 or SAB0 of the amplifier cannot be read, or is not precharged before the measured sense".
     - ``cell_without_sa0_or_sab0_is_refused`` in ``tests/offset_bench.rs``, on stand-ins that lack each node in turn. The figures without mismatch of the extracted amplifier were unchanged at all three corners (Section 6.3).

6.1 Seed 4242 cases planted again
---------------------------------

The two edits of the seed 4242 draw that the balance rows could not see were planted again on the amplifier of commit ``36422ef``, each as a patch of ``src/floorplan/mirror.rs`` under ``tests/faults/``. ``metal1_pad_sa0.patch`` runs the leftmost SA0 Metal1, the gate pad of PL1, on by 65 nm upward, which adds (1.185, 12.600; 1.485, 12.665) um of Metal1 to SA0. Its height was chosen by extraction, 60, 65 and 70 nm adding 0.0165, 0.0179 and 0.0193 fF to SA0. ``diffusion_x.patch`` grows the active of the X drain between NL4 and NL3 by 0.24 x 0.50 um downward, (4.275, 4.835; 4.515, 5.335) um, clear of both gates. Neither has a counterpart on the other side of the axis.

Each case and an unpatched copy were built in their own folders from commit ``36422ef`` (``rsync`` of the project, ``patch -p1 < tests/faults/NAME.patch``, ``make``) and run with the commands below, the delay with the deck of Section 6.4 added to the copy.

.. code-block:: sh

   signoff run signoff/thicket.toml --only drc,lvs,pex
   signoff sim signoff/thicket.toml cap_balance
   signoff sim signoff/thicket.toml offset --corner tt        # and ss_hot, ff_cold
   signoff sim signoff/thicket.toml delay --corner tt
   signoff extract signoff/thicket.toml sense_amp            # net totals, summed as in Section 4.2
   cargo test --release --test symmetry every_mirrored_layout_matches_its_mirror_image

The figures are listed below. The offsets are without mismatch, after a low and after a high result.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - As built
     - Metal1 pad on SA0
     - Diffusion on X
   * - DRC and LVS of ``sense_amp``
     - clean, 31 devices and 7 ports match
     - clean, the same
     - clean, the same
   * - ``cap_balance_net`` (fF)
     - 0.000068
     - 0.012512, missed
     - 0.00045
   * - ``cap_balance_total`` (fF)
     - 0.000004
     - 0.0179, missed
     - 0.0005
   * - Total of SA0 and of SAB0 (fF)
     - 17.373268 and 17.373272
     - 17.391172 and 17.373272
     - 17.372722 and 17.372222
   * - Total of X and of XB (fF)
     - 0.875651 and 0.875650
     - 0.875651 and 0.875650
     - 0.876240 and 0.875650
   * - Offset at tt (mV)
     - 0.18 and 0.18
     - 0.26 and 0.26
     - 0.18 and 0.18
   * - Offset at ss_hot (mV)
     - 0.29 and 0.29
     - 0.29 and 0.29
     - -0.29 and 0.29
   * - Offset at ff_cold (mV)
     - 0.77 and -0.04
     - 0.84 and 0.04
     - 0.77 and -0.04
   * - Delay at tt, read 1, OUT and OUTB (ps)
     - 375.92 and 693.35
     - 375.99 and 693.45
     - 376.77 and 694.22
   * - Delay at tt, read 0, OUT and OUTB (ps)
     - 693.61 and 375.93
     - 693.59 and 375.91
     - 693.53 and 375.93
   * - Mirror test
     - passes
     - fails, Metal1 at (1.185, 12.600; 1.485, 12.665) um has no mirror image
     - fails, Activ at (4.275, 4.835; 4.515, 5.335) um has no mirror image

The pad fails both balance rows and is now the planted fault ``metal1_pad_sa0``, which must fail ``cap_balance_total`` in every run. Most of its added capacitance couples to SAENB (0.0126 fF) and VDD (0.0048 fF). The offset moved by one step of the bisection's bracket (0.073 mV) at tt and ff_cold.

The diffusion on X passes every row. Its extra junction appears in the device parameters of the extracted netlist and not as capacitors (NL4's drain area grows from 0.095 to 0.155 um^2 and its perimeter from 0.88 to 1.38 um, with NL3's source alike), so a balance check of X against XB on capacitor sums would also pass it. It moved the later output at tt by 0.6 ps. The sign of the ss_hot figure after a low result is not a shift, because the step at dv = 0 does not resolve within the window in either copy and the bisection then ends at +-0.29 mV. The mirror test catches the diffusion, and ``diffusion_grown_on_x_fails`` and ``metal1_pad_on_sa0_fails`` in ``tests/symmetry.rs`` plant the shape of each patch on the emitted GDS on every ``cargo test``, so both review rows have left ``signoff/pending``. ``diffusion_x.patch`` is kept for this record and is not a fault entry, because no row fails on it.

6.2 Survivors of the seed 9090 draw
-----------------------------------

The reviewers' draw of 33 edits was caught 31 times by the run and its checks, without the project's tests. Both survivors were written as edits of the emitted amplifier GDS, flattened by the test reader, and run through the mirror test. Each test finds its shape by kind and nearest place, and on the views of commit ``36422ef`` it finds the shape of the draw. With the project's tests counted, the draw scores 32 of 33. The outcomes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Edit
     - Test
     - Outcome
   * - Metal1 copy of the channel's lower VSS bound line removed, (3.120, 7.775; 5.345, 7.985) um
     - ``crossing_track_without_its_metal1_copy_fails``
     - Caught. The mirror test reports the Metal1 as missing at the mirror image of the left half of the line, and inside the crossing unit as missing at the turned place of the Metal2 of the upper bound line.
   * - Metal2 track (0.105, 12.760; 3.120, 12.960) um grown 0.245 um across the axis
     - ``track_grown_across_the_axis_fails``
     - Missed, and run as a listed miss. The grown part lies on the Metal2 of the same track's right half, (3.120, 12.760; 6.135, 12.960) um, so no drawn layer changes in area and the mask is the one as built. The mirror test compares drawn areas and passes it. Pending ``review:seed9090_grown_metal2``.

6.3 Offset deck with the 1 TOhm paths
-------------------------------------

The deck of this commit and the deck of commit ``36422ef`` were run side by side without mismatch on the extracted amplifier of commit ``36422ef``, with ``signoff sim`` at each corner in a copy of the project in which the older deck was added as a second bench of ``signoff/crosscheck.toml``. Both gave the same figures after a low and a high result, 0.18 and 0.18 mV at tt, 0.29 and 0.29 mV at ss_hot, and 0.77 and -0.04 mV at ff_cold. The same runs of the new deck gave 3-sigma bounds of -19.57 and -19.64 mV at tt, -19.50 and -19.29 mV at ss_hot and -19.23 and -20.23 mV at ff_cold with 30 samples, as in Section 5.1.

6.4 Delay bench
---------------

``benches/delay.sp`` reads data 1 after a full-swing sense of data 0 and data 0 after one of data 1, each at 100 mV of differential with 10 fF on each output, in one transient of 13.15 ns at a 5 ps step. OUT and OUTB must sit within VDD/10 of their rails 50 ps before each measured SAEN edge, SAEN is held 2.5 ns in each read, and each delay runs from SAEN at 50 % to the output's 50 % crossing in its own direction. The figures of the extracted amplifier of commit ``36422ef`` came from ``signoff sim signoff/thicket.toml delay --corner C`` in a copy of the project and are listed below.

.. list-table::
   :header-rows: 1

   * - Figure (ps)
     - tt
     - ss_hot
     - ff_cold
   * - ``read1_out_ps`` (OUT rises)
     - 375.92
     - 612.16
     - 241.91
   * - ``read1_outb_ps`` (OUTB falls)
     - 693.35
     - 1132.82
     - 450.05
   * - ``read0_out_ps`` (OUT falls)
     - 693.61
     - 1133.47
     - 450.14
   * - ``read0_outb_ps`` (OUTB rises)
     - 375.93
     - 612.58
     - 241.75
   * - ``delay_ps``
     - 693.61
     - 1133.47
     - 450.14

The row misses its 300 ps at every corner, and the sizing is to bring it down. One deck run at tt took 2.6 to 2.8 s on one thread.

The figures at tt were compared once with a second reading of the same stimulus. The ``run.sp`` that ``signoff sim`` wrote for tt was copied with its control block replaced by ``tran 5p 13.15n`` and ``wrdata wave_tt.txt v(SAEN) v(OUT) v(OUTB)``, run with ``ngspice -b`` beside the kit's ``.spiceinit``, and the 50 % crossings were read from the waveform file by linear interpolation with the script below (``python3 crossings.py wave_tt.txt 1.2``).

.. code-block:: python

   import sys

   rows = [list(map(float, line.split())) for line in open(sys.argv[1]) if line.strip()]
   time = [r[0] for r in rows]
   wave = {"SAEN": [r[1] for r in rows], "OUT": [r[3] for r in rows], "OUTB": [r[5] for r in rows]}
   half = float(sys.argv[2]) / 2

   def crossings(name, start, stop):
       v = wave[name]
       found = []
       for i in range(1, len(time)):
           if time[i] <= start or time[i - 1] >= stop:
               continue
           a, b = v[i - 1] - half, v[i] - half
           if (a < 0 <= b) or (a >= 0 > b):
               t = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
               if start <= t <= stop:
                   found.append((t, "rise" if b > a else "fall"))
       return found

   for read, start, stop in [(1, 4.05e-9, 6.6e-9), (0, 10.6e-9, 13.15e-9)]:
       enable = [t for t, d in crossings("SAEN", start, stop) if d == "rise"][0]
       for name in ("OUT", "OUTB"):
           edges = crossings(name, start, stop)
           text = ", ".join(f"{d} at {(t - enable) * 1e12:.3f} ps" for t, d in edges)
           print(f"read {read} {name:4}: {text}")

The waveform gave 375.917 ps (read 1, OUT rising), 693.353 ps (read 1, OUTB falling), 693.608 ps (read 0, OUT falling) and 375.926 ps (read 0, OUTB rising), each edge crossing once and in its expected direction, within 0.004 ps of the deck. The same copy at a 1 ps step moved every figure by 0.09 ps or less. The figures agree with those measured at the third review (Figures measured at the reviews, Section 1), 694, 1136 and 451 ps to the later output.

7. Bad descriptions
===================

The review of the first landing also ran 49 bad or hostile descriptions through ``thicket build``, each one change from a valid cell, and 25 were refused cleanly. The rest fell into the seven classes below, recorded as issue 12. The review's own cases are kept outside the project, so the cases named here were written for each class under ``tests/cases/``, with both orders wherever a check compares two names and a case just past and at each bound. Every case is refused as ``FILE:LINE: KEY: REASON`` with nothing written, except the cases at a bound, which pass it and meet the next check or build.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 27 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1, numbers without an upper bound
     - An L of 2.2 m built with exit 0 and wrote a 414 MB GDS whose coordinates wrapped in the 32-bit casts of the GDS emitter, while the LEF gave the true size. A W of 2.2 m aborted on a failed allocation, and 100000 fingers or dummies ran past 60 s.
     - high
     - W, L and fingers are held to the kit's largest device (10 um, 10 um and 100 gates, from its cell table), dummies to 595 at each end and devices with dummies to 1190 a cell, the most that a SPICE view under 50 KB can list. The bounds are checked before any number is used. GDS points go through a checked conversion that refuses instead of wrapping.
     - ``numbers_past_their_bounds``, ``numbers_at_their_bounds``, ``devices_past_the_instance_bound`` and ``coordinates_beyond_gds_are_refused`` in ``tests/bad_descriptions.rs``, on ``refuse_w_max``, ``refuse_w_max_pmos``, ``refuse_w_metres``, ``refuse_l_max``, ``refuse_l_metres``, ``refuse_fingers_max``, ``refuse_fingers_huge``, ``refuse_w_nan``, ``refuse_l_infinite``, ``refuse_dummies_max``, ``refuse_dummies_huge``, ``refuse_instances``, ``case_w_l_at_max``, ``case_fingers_at_max``, ``case_dummies_at_max`` and ``case_instances_at_max``.
   * - 2, shape merging grows with the cube of the count
     - 500, 1000 and 2000 fingers took 0.42, 3.0 and 24.5 s.
     - medium
     - Column and row joins are sorted passes, and rectangles inside another are found by a sweep on x over a segment tree on y, whose candidates are the shapes over one corner. The passes repeat until none of the three rules applies, and each result keeps the place of its first rectangle, as before.
     - ``cells_merge_as_the_reference_does`` in ``tests/shape_merge.rs`` merges the drawn shapes of every cell both ways, with the former pairwise scan kept there as the reference, and requires the same shapes in the same order and the same GDS bytes. Random cases hold the union of each layer and net and the fixpoint. ``tests/merge_scaling.rs`` prints the times (README, Section 1).
   * - 3, group names not checked
     - A group name with a newline put a line such as ``.include`` into the netlist through the dummies' instance names, and a name with a space gave an instance that ngspice refuses.
     - high
     - Every name of a description, group names included, passes one rule: a letter, then letters, digits and underscores, at most 64 characters.
     - ``names_break_the_rule`` and ``names_at_the_longest_build``, on ``refuse_group_newline``, ``refuse_group_space``, ``refuse_group_long``, ``refuse_device_newline``, ``refuse_pin_space``, ``refuse_cell_long`` and ``case_names_at_length``.
   * - 4, names that clash in SPICE
     - Two nets that differ only in case, a net named ``gnd``, a cell named like the kit's model and a device named like a generated dummy each built with exit 0 and a netlist that no longer matched the layout.
     - high
     - Names are compared without regard to case among nets, devices, groups and the cells of one batch, a group may not take a device's name, ``0`` and ``gnd`` are refused, a cell may not take a subcircuit or model name of the kit's MOS library (read from the library), and ``DUM_`` is kept for the generated dummies.
     - ``names_that_clash_in_spice`` and ``batch_with_one_name_twice``, on ``refuse_net_case_upper_first``, ``refuse_net_case_lower_first``, ``refuse_net_gnd``, ``refuse_net_gnd_upper``, ``refuse_net_zero``, ``refuse_cell_model``, ``refuse_cell_model_case``, ``refuse_cell_model_card``, ``refuse_device_dummy``, ``refuse_device_dummy_case``, ``refuse_device_case_upper_first``, ``refuse_device_case_lower_first``, ``refuse_device_twice``, ``refuse_group_named_twice``, ``refuse_pin_twice``, ``refuse_group_case_lower_first``, ``refuse_group_case_upper_first``, ``refuse_group_like_device``, ``refuse_group_like_device_case``, ``case_mos_n_upper`` and ``case_mos_n_again``.
   * - 5, "nothing is written" holds only until writing starts
     - A write that failed on the second view left the first view and a ``.partial`` file behind. The temporary name was fixed, so a link placed at it sent the write outside the output folder. A cell name too long for the file system left an empty folder. Two cells of one name in one batch kept only the last.
     - medium
     - Every file of a batch is written to a fresh temporary file opened with ``create_new``, which refuses a link at its name, and renamed into place only when all are written. A failure removes the temporary files and the folders that the batch made. A target that is a folder is found before any rename. A second cell of one name is refused before anything is written.
     - ``second_view_failing_leaves_nothing``, ``view_target_taken_by_a_folder``, ``links_in_the_output_are_not_followed``, ``link_at_the_temporary_name``, ``name_too_long_for_the_file_system`` and ``batch_with_one_name_twice``. A rename that fails after an earlier one of the batch succeeded is not undone; no case reaches it.
   * - 6, refusals not placed
     - TOML errors gave a line but no key, one line short for a key in the first column (``refuse_unknown_key.toml``, line 8 for a key on line 9). Errors of the checks gave a key but no line. ``nokit`` did not name the description.
     - low
     - The reader records the line of every key, spelt as the checks spell them, and every refusal of a description takes the line of its key, or of the first use of a net. A text that does not parse is read line by line for the key of the faulty line.
     - ``refusals_name_the_line_of_their_key`` on ``refuse_unknown_key``, ``refuse_indented_key``, ``refuse_syntax_value``, ``refuse_zero_fingers``, ``refuse_dangling_net``, ``refuse_second_guard`` and ``refuse_nokit``, and every case above, whose line is checked.
   * - 7, the SPICE header quotes the input path as typed
     - ``./cells/mos_n.toml`` and ``cells/mos_n.toml`` gave different bytes.
     - low
     - The header and the manifest name the description relative to the project root, the nearest folder above it that holds ``Cargo.toml``, or by file name outside a project.
     - ``header_is_independent_of_the_working_folder`` builds one description from the root by two paths and from another folder, and requires the same bytes in every view and the manifest.

8. Sizing and output stage
==========================

Issue 20 replaced the NAND2 latch by an output stage that drives both outputs at once and sized the amplifier from the kit's models and its extracted wiring. The sizing, its models and the comparison of the forms are in ``docs/sizing.md``, generated by ``python -m sizing report``. The cases below were found while the stage was laid out and sized, each by a run on a working copy, and each is held by the test or run named.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 27 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1, partner trunks side by side
     - The Metal3 trunks of SA0 and SAB0 took neighbouring slots over the whole height of both halves, 27.5 um at 0.21 um, which gave most of the 8.9 fF between them in the amplifier of commit ``36422ef``. With the first parallel stage the coupling was 9.8 fF.
     - high
     - ``[mirror] shield = ["VDD"]`` lays a VDD trunk between the two partners, with a free slot on each side of it, and a VDD line on both metals runs on the centre of the crossing channel between the innermost pair's tracks. The coupling is 3.00 fF, most of it inside the cross-coupled pairs.
     - ``docs/sizing.md``, Section 8, and ``vdd_trunk_lies_between_sa0_and_sab0_in_each_half`` in ``tests/symmetry.rs``.
   * - 2, SAEN and SAENB trunks side by side
     - The two trunks took neighbouring slots at the outer edge of each half and coupled by 6.9 fF. SAENB falls as SAEN rises, so the inverter paid for twice that charge each sense.
     - medium
     - ``[mirror] apart = [["SAEN", "SAENB"]]`` keeps the two out of neighbouring slots, new slots beyond the edge included. The coupling fell to 3.7 fF.
     - ``saen_and_saenb_trunks_never_take_neighbouring_slots`` in ``tests/symmetry.rs``.
   * - 3, a net of one half with a single tap
     - Z and QP, each shared by both halves and tapped once in each, got no track and split into two nets, so LVS failed.
     - high
     - In a half, a net that maps onto itself and has no trunk gets a track to the axis even with one tap.
     - LVS in every ``signoff run``.
   * - 4, tracks across the whole half
     - Every track of a net that maps onto itself ran to the axis, so SAENB had three Metal2 tracks of 8.5 um and its wiring was 13.7 fF.
     - medium
     - A net that maps onto itself and has a trunk meets its mirror on its lowest track alone, or where its taps come near the axis anyway.
     - LVS and the capacitance balance rows in every ``signoff run``.
   * - 5, pSD notches between stacked PMOS rows
     - Wider devices stacked the PMOS rows closer than the pSD space, 0.205 um against 0.31 um, and DRC flagged ``pSD.b``.
     - high
     - The pSD of the rows of one section is drawn as one region.
     - DRC in every ``signoff run``.
   * - 6, a channel wider than the ring
     - With more trunk slots the crossing channel grew wider than the substrate ring, so the straps that tie its bound lines missed the ring, the bounds floated and DRC flagged ``M1.b``.
     - high
     - A channel wider than the ring reaches the ring's corners along its top side.
     - DRC and LVS in every ``signoff run``.
   * - 7, the GDS budget binds the sizing
     - With wide fingers the amplifier's GDS was 25.0 KB and every larger driver passed the 25 KB that the array leaves it. Gate pads without a channel stayed in the top cell.
     - medium
     - Gate poly without a channel goes into the half cell, which took the same sizes to 23.4 KB. The search drops a candidate whose GDS would reach the limit.
     - ``amplifier_gds_is_under_25_kb`` in ``tests/sizes.rs`` and the GDS limit test of ``tests/sizing/test_amplifier.py``.
   * - 8, the search bought delay on SAEN
     - The energy row leaves the SAEN source out, so the first searches grew the SAENB inverter, whose gates load SAEN alone, to 4.56 and 7.62 um.
     - medium
     - The devices on SAEN are held to a total width in the search (3 um for each device of the SAENB inverter, 6 um for the tail).
     - ``tests/sizing/test_search.py``.
   * - 9, one driver at a time
     - The later output changes from OUT to OUTB when one driver outgrows the other, so single-group steps of the search stalled at 306 ps while wider pull-ups and pull-downs together gave 263 ps.
     - medium
     - The search also scales both drivers together.
     - ``tests/sizing/test_search.py`` and the iterations of ``docs/sizing.md``, Section 3.
   * - 10, energy restore at 125 C and 1.08 V
     - In the first draft of the energy probe the window closed 1.5 ns after SAEN fell, and at tt, 1.08 V, 125 C the discharged node was still 10 mV under its bitline and rising, so the run stopped.
     - low
     - The window closes 3 ns after SAEN falls, and every point of the row's range passes the 1 % restore check.
     - ``tests/sizing/test_energy_probe.py`` and the nine energy points of ``docs/sizing.md``, Section 5.
   * - 11, narrow fingers in a cross
     - The search took P1 and P2 to four fingers of 0.15 um. DRC and LVS passed, but ``matched_groups_hold`` failed, because an end dummy and its neighbour then meet through a widened contact column and not in one piece of active. Whether the check or the layout should give way was not settled.
     - medium
     - The search keeps the fingers of the pairs at 0.30 um or wider, and the sizes were taken again with P1 and P2 at four fingers of 0.30 um (iteration 4 of ``docs/sizing.md``). A description with narrower fingers in a cross still builds and is caught by the invariant.
     - ``matched_groups_hold`` in ``tests/invariants.rs`` and ``tests/sizing/test_search.py``.

8.1 Targets of the sizing
-------------------------

The sizing aimed at a delay to the later output at ss_hot 15 % under the 300 ps of the row and an energy at tt, 1.32 V and 125 C under 100 fJ, both after extraction. The delay target is met, at 249 ps on the extracted netlist (``docs/sizing.md``, Section 4). The energy target is not, at 226.6 fJ, and the budget of ``docs/sizing.md``, Section 5, puts half of it in the extracted wiring. Three attempts are recorded against it. The first kept SA0 and SAB0 apart and moved SAEN and SAENB apart (findings 1, 2 and 4), which took the energy at tt and 1.2 V of the first parallel layout from 140 to 124 fJ at the same sizes. The second tried the four output stages of ``docs/sizing.md``, Section 2, on the same core, where the NAND2 latch draws the least energy and misses the delay by a factor of four, and every stage that meets the delay draws over 200 fJ. The third ran the search's energy steps from a sizing that met the delay (the drivers widened on a grid, 244.6 ps after extraction), with factors of 0.83 and 0.67 on every group, and no step lowered the energy without passing the target. The floor is set by the restore of the sense node (73 fJ) and the gating through SAENB (57 fJ), each about half wiring. Lowering it needs a floorplan with shorter trunks than the row stack gives, which is left to a later issue, so the energy row stays pending with these figures.

8.2 Figures after extraction
----------------------------

The figures below come from ``.ci/run`` on a clean clone of commit ``23e64eb``, with an empty HOME and two cores, on 2026-12-25. The verdict was SIGNOFF OPEN, with DRC, LVS, PEX, LEF and the faults (6 of 6) passing and only pending rows open. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Row
     - Figure
     - Where
   * - ``offset_prior_low``
     - 24.85 mV, 3 sigma bound of 30 samples
     - ss_hot, the worst of three corners
   * - ``offset_prior_high``
     - 22.87 mV
     - ff_cold, the worst of three corners
   * - ``delay``
     - 249.4 ps
     - ss_hot; 112.0 ps at ff_cold
   * - ``systematic_offset_low`` and ``systematic_offset_high``
     - 1.79 mV and -2.09 mV
     - ss_hot, the worst corner of each
   * - ``history`` (stretch)
     - -1.94 mV
     - ss_hot
   * - ``hold``
     - 0
     - every corner
   * - ``cap_balance_net`` and ``cap_balance_total``
     - 0.00004 fF and 0.000086 fF
     - one extraction for every corner
   * - ``area`` (stretch)
     - 278.8 um^2
     - layout

The faults were caught as follows: ``n2_half_width`` by ``offset_prior_low``, ``sa0_sab0_short`` by LVS, ``poly_spacing_cut`` by DRC, ``output_ungated`` by ``hold``, ``cap_stub_sab0`` by ``cap_balance_net`` and ``metal1_pad_sa0`` by ``cap_balance_total``.

9. Bad inputs of the fourth review
==================================

The fourth review ran a second batch of 40 bad inputs on commit ``2bed8ec``, aimed at the ``[mirror]`` table, the pattern grammar and the sizing's files. Twenty-seven were handled cleanly, 10 were accepted, 2 ended in a Python traceback and 1 wrote through a link to a file outside the output folder. The review's cases are kept outside the project, so the cases named below were written for each class of issue 26, under ``tests/cases/`` for the generator and in ``tests/sizing/`` for the sizing. Every refusal by the generator reads ``FILE:LINE: KEY: REASON`` with nothing written, and every refusal by the sizing reads ``sizing: FILE: DEVICE.FIELD: REASON`` or ``sizing: FILE: REASON``, exits with 1 and writes nothing.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 27 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1, the ``[mirror]`` table checked only in part
     - A net under ``own`` and in a pair, a pair listed twice in either order, a pair of a net with itself, a net of the cell left out and a net that is no net of the cell each built. A pair of three nets built as the pair of its first two, because a fixed-length array takes the first two entries of a longer list. ``checks/cap_balance.py`` refused some of these after extraction.
     - high
     - The description's check reads the table before anything is drawn. Every net named in ``pairs``, ``own``, ``shield`` and ``apart`` is a net of the cell, every net of the cell is listed once across ``pairs`` and ``own``, a pair names two different nets, a pin is paired only with a pin, and ``apart`` names two different nets. Each pair is read as a list and its length checked. ``pins``, ``pairs``, ``own`` and ``apart`` are held to 4762 nets, four terminals of each of 1190 devices and the nets of the two guards, before any check compares their entries.
     - ``pairs_and_own_map_every_net_once``, ``shields_and_nets_kept_apart`` and ``net_lists_past_their_bounds`` in ``tests/bad_descriptions.rs``, on ``refuse_mirror_pair_unknown``, ``refuse_mirror_own_unknown``, ``refuse_mirror_shield_unknown``, ``refuse_mirror_in_both``, ``refuse_mirror_pair_twice``, ``refuse_mirror_pair_turned``, ``refuse_mirror_pair_self``, ``refuse_mirror_pair_three``, ``refuse_mirror_pair_one``, ``refuse_mirror_own_twice``, ``refuse_mirror_paired_twice``, ``refuse_mirror_undeclared``, ``refuse_mirror_pin_inner``, ``refuse_mirror_apart_same`` and ``refuse_mirror_apart_three``, and lists one net past the bound and at it.
   * - 2, a cross pattern drawn as a plain row
     - A pair with the pattern ``AB/BA`` in a cell without ``[mirror]`` built, the slot code read the separator as a slot of the second device, and the GDS held six fingers of MB against four in the SPICE view, which only LVS saw.
     - high
     - The cross is drawn only for a common-source group centred alone in a row of a mirrored cell, and any other place is refused at the group's pattern. The sweep below also found the cross accepted for a pass pair (R1 and R2) centred in the amplifier, where it shares one source on the axis between BL and BLB and drew a Via1 that joins no metal; a cross now needs both devices on one source. Rows that the floorplan would read in part are refused too: ``centre``, ``left`` and ``right`` in a cell without ``[mirror]``, and more than one centred item in a row of a mirrored cell, of which only the first was drawn.
     - ``every_pattern_that_builds_draws_its_fingers`` in ``tests/patterns.rs`` builds every pattern of up to six letters over ``A``, ``B`` and ``/`` at six finger counts and two dummy counts on ``pair_n``, ``pass_pair_p`` and both groups of the amplifier, and compares each device of the SPICE view with the gates of the GDS view. With the new refusal of the cross taken out, it fails on ``pair_n`` with six fingers of MB against four. ``rows_place_only_what_their_floorplan_draws`` covers ``refuse_cross_plain``, ``refuse_cross_in_side_slots``, ``refuse_cross_with_sides``, ``refuse_cross_pass``, ``refuse_centre_two``, ``refuse_plain_centre`` and ``refuse_mirror_items``.
   * - 3, bad sizes files
     - A width given as a string ended in a Python traceback, a NaN or negative value reached the generator, and a width that the generator refused was reported against a scratch description in a temporary folder.
     - medium
     - One reader checks every entry of a sizes file (``w`` and ``l`` finite numbers above zero with at most four decimals, ``fingers`` a whole number above zero, no other field, no key given twice, every device of the form and no other) and refuses with the file, the device and the field. The descriptions that the sizing reads are checked alike. The generator's refusal of a written description is named against the sizes file that gave it, by device and field, with the generator's reason after ``thicket:``, and so is a GDS past the amplifier's 25 KB. A garbled ``results.pickle`` under ``report --reuse`` is refused.
     - ``tests/sizing/test_sizes_file.py``: 6 values of the wrong type, 6 out of range and one integer width that is read, 6 faults of devices and fields, 5 malformed files, a garbled and a missing file, 4 sizes that the generator refuses and 2 of its messages, 8 bad, garbled or missing descriptions, the GDS limit and 3 garbled results.
   * - 4, the sizing wrote through links
     - ``python -m sizing write --out`` at a link wrote into the file outside the output folder that the link named.
     - medium
     - Every output of the sizing goes to a fresh temporary file beside its target, opened with ``O_EXCL`` and ``O_NOFOLLOW``, synced and renamed into place. A target that is a folder or a link is refused before any run, the link is left as it is, and a failure removes the temporary file and the folders made for it. The generator's own writer replaces a link at a view instead of refusing it, so the two differ there.
     - ``tests/sizing/test_output.py``: 8 tests of the writer (a file replaced, folders made, a folder and an outside link refused, a link at the temporary name, failures at the sync and the rename, ``search.save``) and 7 of the commands (``write`` at a folder, a link and a path under a file, and ``search``, ``report``, ``python -m sizing.characterise`` and ``python -m sizing.offset`` at a folder).
   * - 5, refusals of ``w`` and ``l`` placed at their table
     - A NaN, infinite, negative or zero length, or one finer than a nanometre, was refused at the line of the device's table.
     - low
     - Each such refusal names ``device.NAME.w`` or ``device.NAME.l`` and the line of that key.
     - ``numbers_past_their_bounds`` on ``refuse_w_nan`` and ``refuse_l_infinite``, and ``lengths_are_refused_at_their_own_key`` on ``refuse_w_negative``, ``refuse_l_zero`` and ``refuse_w_fraction``.

No case written for this issue fails.

10. Primitives and layout checks of the second part
===================================================

Issue 4 brought the mos primitive to the geometry of the kit's PCell, added the current mirror and the strap row with their test cells ``mirror_n`` and ``strap_row``, and added the guard ring check and the PCell comparison. The findings met on the way are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 27 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1, the mos primitive against the PCell (DR20)
     - At commit ``36422ef`` the source and drain Metal1 was 210 nm wide against the PCell's 160 nm, the gate poly reached its pad 75 nm past the active against the PCell's 180 nm end cap, and a 0.15 um finger sat on the lower edge of its contact column (Figures measured at the reviews, Section 3).
     - medium
     - Each source and drain column carries Metal1 one contact wide (``M1.c`` over the contact) from the first contact's end cover to the last one's, or over the whole finger where that is longer. A narrow finger is centred in its column, the gate pads lie beyond the PCell's end cap, and the Via1 pads of the sources and drains lie below the active. Finger widths off the 5 nm grid, such as 0.74 um over three fingers, are still refused.
     - ``make check-pcell`` passes 62 devices (31 sizes as nmos and pmos, every device size of ``cells/``). In ``tests/checks/test_pcell_peer.py`` the copy built with ``tests/faults/mos_contact_shifted.patch`` fails at every device on Cont, and a missing library, a missing PCell, an empty layer and a garbled, truncated or missing view each fail.
   * - 2, one pad for each gate passes the amplifier's GDS limit
     - With a pad and a Metal1 strap for each gate at the PCell's end cap, the amplifier's GDS grew to 25890 bytes, past its limit of 25600.
     - medium
     - Neighbouring gates on one net share one poly pad and one Metal1 strap, which gives 25148 bytes.
     - ``amplifier_gds_is_under_25_kb`` in ``tests/sizes.rs``.
   * - 3, area of the amplifier
     - The PCell's end cap and the Via1 pads below each row took the amplifier from 278.8 to 307.6 um^2.
     - low
     - None yet. The compact floorplan of the plan, Section 2.1, is the remedy.
     - Pending ``review:amplifier_area``.
   * - 4, the offset bench stops on a copy of the fault ``n2_half_width``
     - In the run of commit ``73993f9`` the transient of ff_cold, sample 8, of the fault's copy stopped at 4.128 ns with a step of 5e-23 s at an extracted SA0 node, the row gave no figure and ``signoff`` counted the fault as not caught. The same deck without KLU stopped the same way.
     - high
     - The trapezoidal rule is damped with ``xmu`` 0.45 (Section 10.2).
     - The fault ``n2_half_width`` in the run. All 90 transients of its copy at the three corners gave figures with the new setting (71.6 mV the least), run with ``ngspice -b`` on the model lines and extracted netlists of the run of commit ``73993f9``.
   * - 5, weaknesses of the guard ring check
     - A ring whose Metal1 is cut but whose diffusion is closed passes, a ring shorted to another net through GatPoly passes, a ring with two gaps is reported as no ring, a gate half under NWell is reported without the phrase of the other failures, and a path with a space cannot be read.
     - medium
     - None yet. The check reads the ring's diffusion and follows nets through metal only.
     - Listed misses in ``tests/checks/test_guard_ring.py``, pending ``review:guard_ring_metal1_broken``, ``review:guard_ring_poly_short``, ``review:guard_ring_two_gaps``, ``review:guard_ring_gate_across_nwell`` and ``review:guard_ring_path_with_space``. The fault ``guard_ring_removed`` leaves 26 of the amplifier's 52 gates without a p+ ring and is caught by ``make check-rings``.
   * - 6, a mirror's drains differ by its ratio
     - Invariant 2 compared drain area, perimeter and neighbours of the two devices of a group as equal, so ``mirror_n`` failed with 380000 against 760000 nm^2.
     - medium
     - A current mirror's drains are compared per finger, each device's profile scaled by the other's gate count.
     - ``matched_groups_hold`` and ``current_mirror_refuses_a_wider_drain_in_both_orders`` in ``tests/invariants.rs``.
   * - 7, pins read on Metal3 only
     - The pin invariant read GDS labels on the Metal3 text layer, so the strap row's pins on Metal1 were not found.
     - low
     - Pins are read on the pin purpose of Metal1 to Metal3, where inner nets carry no label.
     - ``pins_agree_across_views`` in ``tests/invariants.rs``.
   * - 8, bounds of the strap row
     - A row of 128 columns with the test cell's devices came to 51860 bytes of GDS, past the view limit.
     - low
     - Rows are held to 120 columns, and the pitch and well window to the least that the well, implant and area rules allow (2.01 um with a 0.89 um window) and to the 40 um that keeps the latch-up distance. Rows at the least pitch, the longest pitch and 120 columns passed DRC and LVS in a run of ``signoff run --only drc,lvs`` on a scratch configuration of commit ``0675885``.
     - ``strap_row_refusals_are_placed`` and ``strap_rows_at_their_bounds_build`` in ``tests/bad_descriptions.rs``, with ``current_mirror_refusals_are_placed`` for the mirror.

10.1 Figures after extraction
-----------------------------

The figures below come from ``.ci/run`` on a clean clone of commit ``42d8d39``, with an empty HOME and two cores, on 2026-12-26, and are set beside those of commit ``23e64eb`` (Section 8.2). They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Row
     - ``42d8d39``
     - ``23e64eb``
     - Where
   * - ``offset_prior_low``
     - 30.30 mV
     - 24.85 mV
     - ss_hot, 3 sigma bound of 30 samples
   * - ``offset_prior_high``
     - -30.54 mV
     - 22.87 mV (ff_cold)
     - ss_hot, 3 sigma bound of 30 samples
   * - ``delay``
     - 254.0 ps
     - 249.4 ps
     - ss_hot; 166.4 ps at tt and 114.2 ps at ff_cold
   * - ``systematic_offset_low`` and ``systematic_offset_high``
     - 2.31 mV and -2.23 mV
     - 1.79 mV and -2.09 mV
     - ss_hot
   * - ``history`` (stretch)
     - -2.27 mV, missed
     - -1.94 mV
     - ss_hot
   * - ``hold``
     - 0
     - 0
     - every corner
   * - ``cap_balance_net`` and ``cap_balance_total``
     - 0.000068 fF and 0.00008 fF
     - 0.00004 fF and 0.000086 fF
     - one extraction for every corner
   * - ``area`` (stretch)
     - 307.6 um^2
     - 278.8 um^2
     - layout

The 52 devices of the two extractions (commits ``fb95a28`` and ``73993f9``, ``signoff run --only pex``) have the same W, L and source and drain areas and perimeters. The extracted capacitance grew on SA0 and SAB0 from 20.10 to 20.79 fF each and on OUT and OUTB from 15.72 to 16.73 fF each, the sums of the capacitors at each net's nodes. The rise of the offset bound by 5 mV at ss_hot has not been traced further. Every row of the specification is still met, and the stretch row ``history`` is pending as ``review:history_stretch``.

The run's verdict was SIGNOFF OPEN, with DRC, LVS, PEX and LEF passing on all 13 cells, the faults passing 7 of 7 and only pending rows open. The faults were caught as follows: ``n2_half_width`` by ``offset_prior_low`` (139.3 mV at ff_cold), ``sa0_sab0_short`` by LVS, ``poly_spacing_cut`` by DRC on ``pair_n``, ``pair_p``, ``pass_pair_p`` and ``mirror_n``, ``output_ungated`` by ``hold``, ``cap_stub_sab0`` by ``cap_balance_net`` (0.093 fF), ``metal1_pad_sa0`` by ``cap_balance_total`` (0.017 fF) and ``guard_ring_removed`` by ``make check-rings``. The amplifier's DRC passed in the copy of ``poly_spacing_cut``, and why its widened pads keep their spacing there was not examined.

10.2 Damped trapezoidal rule
----------------------------

The offset bench was run with ``ngspice -b`` on the model lines, seeds and extracted netlists that the run of commit ``73993f9`` wrote for the runs without mismatch and samples 1 to 3, plain and with ``xmu`` 0.45, against a 2 ps step limit as the reference. The figures at tt are listed in the following table, in mV after a low and after a high result.

.. list-table::
   :header-rows: 1

   * - Run
     - 2 ps reference
     - 40 ps, plain
     - 40 ps, ``xmu`` 0.45
     - 40 ps, Gear
   * - without mismatch
     - 0.037, 0.037
     - 0.110, -0.110
     - 0.037, -0.037
     - 0.476, -0.403
   * - sample 1
     - -0.769, -0.623
     - -0.696, -0.696
     - -0.769, -0.696
     - -0.403, -0.989
   * - sample 3
     - 3.333, 3.259
     - 3.479, 3.186
     - 3.406, 3.259
     - 3.772, 2.820

The damped rule stays within one step of the bisection (0.073 mV) of the reference, as the plain rule does within two, while Gear moved the figures by up to 0.44 mV. At ss_hot and ff_cold, without mismatch and at sample 2, the damped rule moved the plain figures by at most two steps, 0.146 mV (ff_cold without mismatch after a low result, -0.256 plain and -0.403 damped), and took 4.9 to 7.0 s per sample against 4.9 to 6.5 s, two runs at a time. The 2 ps reference was run at tt only.

11. Conditions of use of the amplifier
======================================

Issue 34 found two conditions of the amplifier's figures that the README did not state. The finding is listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 7 27 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1, SAEN edge and SAEN-low time not stated
     - A slower SAEN edge lengthens the delay, and a shorter SAEN-low time or weaker bitline drive gives wrong reads.
     - medium
     - The README, Section 3, states both.
     - No check, documents only.
