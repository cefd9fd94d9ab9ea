Design review
=============

The read-path plan was reviewed before design work by three reviews that had only the requirements and the plan, and once more by a second review of the plan. Each finding below was a failing case that its review could show. The table keeps what was changed and which test or run covers it. "Not built yet" means the covering test does not exist yet, and the part is listed in ``signoff/pending``.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - O1
     - One buffered output with a fixed precharge level never crosses 50% for one cell state, and one buffer loads one latch node.
     - high
     - Two matched buffers, ``OUT`` and ``OUTB``, both low while ``PRE`` is high. LRS is timed on ``OUT`` and HRS on ``OUTB``.
     - ``delay`` bench, which prints both states; ``tests/test_delay.py``
   * - O2
     - Switching the clamp gates with ``EN`` draws about 92 fC from the ``VCLAMP`` line at the start of a read, and all-1 reads fail.
     - high
     - The clamp gate stays on ``VCLAMP``. The read switch is the source switch of ``MP_CELL`` (see N1). ``VCLAMP`` decoupling belongs to the reference block.
     - ``clamp_block`` bench in the sign-off (eight slices reading together on the reference block's schematic, ``VCLAMP`` moved 4.70 mV at most at ``tt_27``); ``pattern`` bench, not built yet
   * - O3
     - The Pelgrom bug (sigma times W·L) moves the total offset by less than a factor of 2, so a test on the total misses it.
     - high
     - The prediction test holds the area law at 0.25 and 16 um2 against a two-device Monte Carlo.
     - ``test_area_law_at_small_and_large_pairs`` in ``tests/test_tables.py`` and the fault ``pelgrom_sqrt_area`` in ``signoff/readpath.toml``
   * - O4
     - A patch of generated sizing output stops applying, and a halved reference copy moves the trip outside a narrow search.
     - medium
     - The fault patches one line of the sizing rule. The offset search runs from 0 to 3·I_REF and prints the range edge.
     - ``offset`` bench (0 to 3·I_REF, ``range_edge`` printed) and the fault ``mirror_ref_half_width`` in ``signoff/readpath.toml``, caught by ``spec:offset_3sigma``
   * - O5
     - Magic writes ``rppd`` without EXTBlock, so the kit's LVS sees no resistor; without ``bar 0`` CntB.h1 fails.
     - medium
     - ``bar 0`` and EXTBlock over every resistor body, with an own layout check. The slice has no resistor, so this applies to the reference block.
     - LVS and DRC of the reference block, not built yet

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - At -40 C the bandgap diodes conduct only above about 1.4 uA per branch, so a start-up that lets go too early falls back to zero current.
     - high
     - Release on a copied branch current between the zero-state current and the operating current at every corner.
     - ``python -m akaread powerup`` (``make powerup``), outside CI: 40 of 40 mismatch samples started at ``ff_m40`` and at ``ss_m40``; ``test_startup_threshold_outside_one_corner_is_refused`` in ``tests/test_bandgap.py``
   * - L2
     - The cell-side gate line slews from a collapsed level for about 1 ns, so ``SAE`` must wait 2.6 ns and energy passes the limit at ``ff_m40``.
     - high
     - ``gcell`` is tied to ``VPREF`` while ``EN`` is low, with ``MP_CELL`` switched off at its source, so a read starts from the reference level and only the difference settles.
     - ``delay`` bench; ``energy`` bench in the sign-off at three corners, where the row is still open
   * - L3
     - The bandgap taps halve the amplifier input, so its offset moves the clamp centre by 24 mV.
     - medium
     - Input pair sized for a 3-sigma offset under 2.3 mV, and the replica source regulated to 0.2 V.
     - ``test_amplifier_offset_against_its_monte_carlo`` in ``tests/test_bandgap.py``; ``clamp_block`` bench in the sign-off on the block's schematic (LRS bitline 0.1605 V at ``ss_125``); the binding ``clamp`` row keeps the stand-in until the block is laid out (``akaread:clamp_with_block``)
   * - L4
     - A DC current source in place of the cell drives the bitline to -0.55 V while ``EN`` is low.
     - medium
     - The offset bench keeps the access device and its ``WL`` pulse and steps a current source in place of the ``rppd`` only.
     - ``offset`` bench, 40 mismatch samples in the sign-off
   * - L5
     - ``EN`` falling while ``WL`` is high discharges the bitline by 200 mV inside any kickback window.
     - medium
     - ``kick_mv`` is the largest bitline difference between a slice strobed by ``SAE`` and one whose ``SAE`` stays low, from ``SAE`` to the end of the read. ``EN`` falls at the engine's resolve time after ``SAE``, once the output has crossed at ``ss_125``.
     - ``kickback`` bench in the sign-off at three corners (at most 4.06 mV extracted, at ``ff_m40``)

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - A per-slice reference diode pulled to 0 V between reads recharges on every read, for 0.31 pJ at ``ff_m40``.
     - high
     - The reference diode is always on. Since the second review (R2) it is split into one finger per slice, each always on, and the slice keeps only its ``EN``-gated copy.
     - ``energy`` bench in the sign-off at three corners, where the row is still open
   * - B2
     - At ``ss_125`` the clamp error passes 40 mV while the switch criterion tests the follower spread alone.
     - medium
     - The clamp criterion is the sum of centre shift, spread, 3-sigma mismatch and loop offset.
     - ``clamp`` bench in the sign-off at three corners; ``test_clamp_error_is_the_largest_of_every_corner_and_state`` and ``test_unmet_clamp_target_is_refused_with_the_best_figure``
   * - B3
     - With the real copy area and all mismatch terms, mean plus 3 sigma reaches 3.9 uA.
     - medium
     - Real copy area, all four terms, stage and latch referred by 1/k, target sigma 0.9 uA.
     - ``test_offset_prediction_against_the_signoff_monte_carlo`` in ``tests/test_montecarlo.py`` (0.88 uA predicted, 0.93 uA over the sign-off's 40 samples)
   * - B4
     - About 1440 transients of offset Monte Carlo and array start-up cannot be shown to end within 60 minutes on 2 cores.
     - medium
     - Prediction tests read the clean run's Monte Carlo, and every step's time on 2 cores is recorded.
     - ``doc/ci_budget.md``
   * - B5
     - With 200 fF on the bitline, access reaches 3.1 ns at a 1 ns sensing delay.
     - low
     - Sensing at ``ss_125`` held at 0.7 ns or less. The extracted slice gives 0.564 ns.
     - ``access`` bench, not built yet

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Tying ``gcell`` to ``VPREF`` while ``PRE`` is high puts every ``MP_CELL`` in parallel with the reference diode during a read, so the reference depends on the neighbours' data.
     - high
     - No tie during a read. The tie is on only while ``EN`` is low, when ``MP_CELL`` is switched off at its source and carries no current.
     - ``neighbours`` bench at three corners (``tests/test_neighbours.py``); offset bench with seven neighbours in each state not built yet
   * - R2
     - The reference diode in the reference block and its copy in the slice cannot be common-centroid, and the supply drop between blocks shifts the copy by 1.6 uA.
     - high
     - ``MP_REF`` is split into one finger per slice, drawn in the mirror row beside ``MP_REF_COPY`` and joined on ``VPREF``. The supply drop along the slices goes into the offset budget.
     - A one-off run of a modified copy of the ``neighbours`` deck with eight cells at ``I_REF`` and 1 ohm of rail between neighbouring slices (2.7 mV down at the far end) moved the integrated difference by -1.7 mV in the nearest slice and +0.9 mV in the farthest, about -0.34 and +0.18 uA at 4.9 mV/uA. The mirror group is common-centroid (G1 to G5) and the offset budget carries the rail term (D5). A ``VDD`` strap of the group's own is not drawn (``akaread:supply_drop_budget``).

Findings from design work
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - The tie of R1 needs ``MP_CELL`` to carry no current while ``EN`` is low, so we first put the NMOS read switch inside the diode loop, between the drain of ``MP_CELL`` and ``gcell``. Its source sits near 0.64 V, its gate-source voltage is 0.56 V with the threshold raised by body effect, and it dropped 0.5 V at ``tt_27``. ``MP_CELL`` went into triode and an HRS read gave LRS. Outside the loop, as planned, ``MP_CELL`` would conduct through the tie.
     - high
     - The read switch is a PMOS in the source of ``MP_CELL``, gated by the local inverse of ``EN``. Each mirror leg has a source switch in the same proportion, so the drops match.
     - ``delay`` bench, both states at three corners
   * - N2
     - The bitline idles near 0.31 V, so a read first discharges it to the clamp level while ``MP_CELL`` has no load and ``gcell`` drifts 0.12 V above the reference level. With 1 ns from ``EN`` to ``PRE`` falling, a one-slice current sweep put the trip 3 uA above ``I_REF`` at ``tt_27`` and 6 uA above at ``ss_125``, and the ``neighbours`` bench read a cell 4.5 uA above ``I_REF`` as HRS at ``ss_125``.
     - medium
     - ``PRE`` falls 1.6 ns after ``EN`` and ``EN`` falls 0.7 ns after ``SAE``. The trip is then within 1 uA of ``I_REF`` at both corners. The longer read costs energy, which the energy bench must show.
     - ``neighbours`` bench at three corners; ``offset`` and ``energy`` benches in the sign-off
   * - N3
     - A lone PMOS tie with its gate at 0 V passes a level near 0.6 V badly, because its source sits 0.6 V below its body. The clamp pulled ``gcell`` down to 0.35 to 0.43 V between reads at ``tt_27`` instead of holding it at ``VPREF``.
     - medium
     - The tie is a transmission gate (``MP_TIE`` and ``MN_TIE``, the NMOS on the local inverse of ``EN``). ``gcell`` then idles within 10 mV of ``VPREF``.
     - ``delay`` and ``neighbours`` benches
   * - N4
     - The first engine run centred ``I_REF`` on the window at 0.2 V across the cells (26.0 uA at ``tt_27``). The clamp holds an LRS cell near 0.17 V and an HRS cell near 0.22 V, so the cells' own window is centred lower, and the ``neighbours`` bench read a cell 2 uA above ``I_REF`` beside seven LRS cells as HRS at ``ss_125``.
     - medium
     - The engine centres ``I_REF`` on the currents that the two cells draw at their clamped levels (23.75 uA at ``tt_27``), and the ``neighbours`` bench takes its cells 2 uA from ``I_REF`` at their clamped levels.
     - ``tests/test_neighbours.py`` at three corners
   * - N5
     - With the follower clamp, the LRS bitline at ``ss_125`` sits 32.5 mV below 0.2 V before mismatch, and 3 sigma of replica and clamp mismatch (10.5 mV) takes it to 0.157 V, under the clamp row. Cell pairs of smaller ratio reach 41.0 mV at best, and a 20 um follower (34 to 36 mV) makes the slice 200.8 um2.
     - high
     - Open. The plan's next step is a regulated clamp. A first five-transistor prototype on the schematic held both bitlines near 0.18 V (its load's drain voltages differ by 0.2 V), and longer loads left the loop unsettled within the read and moved the offset by 2 to 9 uA. It needs its own design and review.
     - the engine's clamp error; ``clamp`` bench in the sign-off (0.1629 V at ``ss_125`` before mismatch); ``akaread:regulated_clamp`` in ``signoff/pending``

Review of the changed slice
---------------------------

The slice departs from the plan (read switch, tie, reference fingers, integrating stage, bitline hold), so it was reviewed again in the same way, on the schematic and the bench deck of commit 0776fdd.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - With one reference finger at full ``I_REF`` in every slice (R2), the always-on finger alone takes 0.186 pJ of a 5 ns cycle at ``ff_m40``. The slice supply integrated over one cycle of the delay deck gave 0.451 pJ (LRS) and 0.363 pJ (HRS) at ``ff_m40``, against 0.3 pJ. With ``PRE`` at 1.6 ns and the bitline hold (F2) the same integration gives 0.488 and 0.384 pJ.
     - high
     - Still open. Fingers at ``I_REF``/8 leave ``VPREF`` with one eighth of the transconductance, and a trial showed the copies' source switches then kick ``VPREF`` by 0.1 V at every read, and 1 ns later it was still 39 mV off. The fix needs a stiffer ``VPREF`` from the reference block or copies that are not switched, and goes with the sizing engine and the energy bench.
     - ``energy`` bench in the sign-off; listed in ``signoff/pending``
   * - F2
     - With the wordline low, the clamp charges the floating bitline through the tie, to 0.5 V after a long idle. The first read then starts with the clamp off, ``gcell`` slews 0.18 V above the reference level, and the first-read trip sat 11 uA above ``I_REF`` at ``tt_27`` with a current source in place of the cell.
     - high
     - ``MN_BL_HOLD`` holds the bitline at ``VBL`` (0.2 V) while ``EN`` is low, and ``MN_BL_SW`` between the clamp and the bitline keeps the clamp from drawing current from the tie. With ``PRE`` falling 1.6 ns after ``EN``, a first read from idle trips within 1 uA of ``I_REF`` at ``tt_27`` and ``ss_125``.
     - ``delay`` bench (its first read starts from idle); ``offset`` bench in the sign-off

Review of the extracted slice
-----------------------------

Two defects of the first slice were found at review on the RC-extracted netlist that ``signoff run`` writes, with copies of the ``delay`` bench. Neither shows on the schematic. They were not a review of a changed architecture, so no separate plan review was run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - ``X`` and ``Y`` carried equal totals (12.8 and 13.1 fF), but the nets that switch during a read coupled onto them unevenly (``SAE`` 0.63 and 0.14 fF, ``saeb`` 0.09 and 0.72 fF, ``PRE`` 0.54 and 0.07 fF, ``clampsrc`` 1.17 and 0.01 fF). ``SAE`` rising and ``saeb`` falling pushed ``X`` above ``Y`` as the latch started, and the extracted trip sat 4.9 uA below the schematic's at ``tt_27`` and 4.2 uA below at ``ss_125``. A cell at ``I_REF`` less 4 uA misread in about half of 40 mismatch samples.
     - high
     - ``X`` and ``Y`` run on adjacent rows above the PMOS Metal1, faced over their whole length by the copy sources. Every switching column near them crosses both, twins are wired alike, the ``PRE`` and tail gate wires leave symmetrically, and the mirror row is drawn as mirror twins. The extracted trip is now 0.37 uA (``tt_27``) and 0.38 uA (``ss_125``) from the schematic's. The cost is 21.2 fF of wiring on each of ``X`` and ``Y``, which slows the latch: reads within -1.7 and +1.0 uA of ``I_REF`` at ``tt_27``, and within -4.1 and +3.8 uA at ``ss_125``, do not resolve before ``EN`` falls, so a cell 4 uA below ``I_REF`` at ``ss_125`` is not read in time. That stays open until the latch is sized for the extracted load.
     - ``python -m akaread coupling`` after every sign-off (``make``), with ``tests/test_coupling.py``; ``python -m akaread trip``, run once outside CI. The latch was sized by the engine for the extracted load since, and the offset bench prints the band that neither state reads at the sampling time, which the ``unresolved_band`` goal holds under the engine's 3 uA (0.10 to 0.42 uA over the sign-off's 40 samples at ``tt_27``)
   * - E2
     - The extracted LRS bitline at ``SAE`` read 0.1587 V at ``ss_125``, below the clamp row's 0.16 V, against 0.169 V on the schematic. The layout draws ``MN_CLAMP`` in 12 fingers of 0.83 um, while the schematic and the bench's clamp replica had 4 fingers of 2.5 um. The narrow fingers need more gate-source voltage at the same current, so clamp and replica no longer matched after extraction, and both states fell by 10 to 13 mV.
     - medium
     - ``MN_CLAMP`` has 12 fingers in the sizes, as drawn, and the replica takes the clamp's sizes. The extracted LRS bitline at ``ss_125`` is 0.1665 V, 1.7 mV below the schematic's.
     - ``python -m akaread trip`` (bitline at ``SAE``), run once outside CI; ``clamp`` bench in the sign-off

Review of the changed reference distribution
--------------------------------------------

The energy of the first slice forced a change to how the reference reaches the slices, and the changed plan was reviewed once more. The findings and the plan's fixes are those of the plan's review record. The last column names what covers each in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A 0.22 pJ read assumed a 1.45 ns window, but the slice needs 1.6 ns of settle alone. With the real window, k = 1/4 and a finger at ``I_REF``/8, the LRS read at ``ff_m40`` still comes to about 0.31 pJ before extraction.
     - high
     - The read ends at ``SAE`` plus the engine's resolve time at ``ss_125`` (0.61 ns). ``EN`` and ``WL`` fall then, and the drain switches ``MP_DRAIN_X`` and ``MP_DRAIN_Y`` hold the copies off ``X`` and ``Y``. The engine predicts the energy per window. The row is still open: the settle of ``VPREF`` sets a 3.75 ns window, and the read costs 0.534 pJ at ``ff_m40`` extracted. A shorter settle, a lower cell pair and k = 1/4 were each tried and stay above 0.37 pJ on the schematic.
     - ``energy`` bench against the engine's prediction at ``tt_27`` and ``ff_m40`` (``test_energy_against_a_supply_integration``); ``doc/energy_attempts.py``; the energy row stays in ``signoff/pending``
   * - D2
     - At k = 1/4 the transimpedance halves, so the latch's offset needs about 0.7 mV sigma or a much longer integration. Reducing k where the energy is over pushes the offset out of reach.
     - high
     - k is fixed at 1/2, because no preamplifier divides the latch offset. The share, latch width and integration are chosen in one sweep in which the offset and the energy are both predicted, and k = 1/4 is shown to take the offset sigma from 0.88 to 1.51 uA (sizing note, Energy).
     - the engine's offset budget; one 40-sample Monte Carlo outside CI (sigma 0.80 uA schematic, 1.04 uA extracted, against 1.15 uA predicted); the test against the sign-off Monte Carlo comes with the offset row
   * - D3
     - At ``I_REF``/8 per finger ``VPREF`` is about eight times softer, and seven HRS neighbours lift it by about 0.1 V through the copies' gate-drain overlap while a slice near its trip is still regenerating.
     - medium
     - Drain switches isolate the copies from ``X`` and ``Y`` at the end of the read. The finger share is the engine's choice (1/4, the only one within the area target). ``VPREF`` is recorded at ``PRE`` falling and from ``SAE`` to the end of the read. With seven HRS neighbours it swings about 60 mV after ``SAE``, and a cell 2 uA from ``I_REF`` is read correctly at every corner.
     - ``tests/test_neighbours.py`` at three corners, which records ``VPREF``
   * - D4
     - In a one-row interdigitated group only one device can have an odd unit count, and 13 units with dummies add about 5 um of row against 12.5 um2 of area margin.
     - medium
     - The engine's unit counts (4, 2, 1 and 2 with two dummies) leave one odd count, and it refuses counts with two. Its area estimate of every candidate is held against the area target before one is accepted (197 um2 since the group is drawn, see G5), and within 10% of the drawn outline.
     - ``test_mirror_group_allows_a_centred_row`` and ``test_two_odd_unit_counts_are_refused``; the area test in ``tests/test_layout.py``; ``slice_area`` row; ``python -m akaread check`` on the ``MIRROR`` group before every sign-off (``make``)
   * - D5
     - ``VPREF`` follows the average of eight local supplies, so a per-slice finger does not make the reference pair local. At about 1 ohm per slice pitch an all-LRS row spreads the copies by -0.25 to +0.15 uA.
     - low
     - The offset budget carries a rail term, -0.34 uA for the slice nearest the feed and +0.20 uA for the farthest at 1 ohm per pitch, against -0.34 and +0.18 uA from a one-off simulation. The ``neighbours`` bench runs on a rail of 1 ohm per slice with the read slice at the far end. The group's own ``VDD`` strap comes with the common-centroid layout.
     - the engine's offset budget; ``tests/test_neighbours.py``

Review of the shared-source mirror group
----------------------------------------

Drawing the four mirror devices as one common-centroid group changed the slice. ``P_CELL`` and both copies now share one source node (``msrc``) behind a single read switch, the copies' own source switches are gone, and a dummy finger with every terminal on ``VDD`` closes each end of the group. The changed plan was reviewed once more by a review that had only the requirements and the changed plan. G1 to G5 are its findings. G6 came up while the group was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The reference block of the plan sinks one ``I_REF`` from ``VPREF``, but eight fingers at the engine's share each carry the current of one ``P_CELL`` unit at the trip. With one ``I_REF`` shared by eight fingers of one unit, each finger carries ``I_REF``/8 and the trip moves away from ``I_REF``.
     - high
     - Not a fault of the slice as built, whose benches stand the reference in per slice with the finger's own share. At the engine's share of 1/4 the column's fingers need 2 ``I_REF`` in all (eight fingers of ``I_REF``/4), so the reference block must sink 8 times the share times ``I_REF``. This is carried to the reference block.
     - the reference block's sink, eight fingers of the finger share of ``I_REF`` (``isink_ua`` of the ``tempco`` bench, ``test_vref_and_reference_current_against_the_block`` in ``tests/test_bandgap.py``)
   * - G2
     - With the copies behind the read switch, the switch carries the cell current and both copy currents. Sized for the cell diode alone, its drop at the trip is larger than that of the finger's switch, so ``msrc`` and the finger's source sit at different levels and the copies no longer copy at ratio ``k``.
     - high
     - The read switch is sized for the sum of the units behind it (8 units of 1 um), and the finger's switch gets 1 um per unit, so every switch carries the same current per um at the trip.
     - ``test_read_switch_covers_the_shared_units`` in ``tests/test_sizing.py``; ``offset`` bench in the sign-off
   * - G3
     - If ``EN`` opens the read switch before or after the bitline switch at the end of the read, the bitline or ``gcell`` is left driven for part of the resolve time and kicks the latch.
     - medium
     - ``EN``, the read switch and the bitline switch fall together at ``SAE`` plus the resolve time, and the drain switches hold the copies off ``X`` and ``Y`` from then on.
     - ``kickback`` bench in the sign-off
   * - G4
     - The copy drains (``xdrn``, ``ydrn``) leave the group at different places, so their wires differ in length, and the difference loads ``X`` and ``Y`` unequally through the drain switches.
     - medium
     - The plan pairs ``xdrn`` with ``ydrn``, so their tracks are drawn equally long. The extracted totals on ``X`` and ``Y`` are held within 5% of each other and printed by the coupling check.
     - ``python -m akaread coupling`` after every sign-off; the layout section of the slice's design note
   * - G5
     - Thirteen units with two dummies lengthen the PMOS row, and the slice may not fit in 200 um2.
     - medium
     - The engine models the group's islands in its area estimate and chose the share of 1/4 against a 197 um2 target. The row orders of the plan were searched for the smallest outline that also passes the coupling check and keeps the offset row (G7). The slice measures 198.62 um2.
     - ``slice_area`` row; the area comparison in ``test_tcl_draws_every_device_once`` (``tests/test_layout.py``)
   * - G6
     - The coupling check compared the cell diode's gate (``gcell``) onto ``X`` with ``VPREF`` onto ``Y``, as twins. ``VPREF`` is held during a read, so it puts no charge on ``Y``, and the comparison said nothing about the charge that ``gcell`` puts on ``X`` against ``Y``. In the group both gate lines run under both tracks, and a layout in which ``gcell`` loaded ``X`` 0.05 fF more than ``Y`` could pass.
     - low
     - A switching net whose twin is static is compared with itself, onto ``X`` against onto ``Y``. The limits are unchanged.
     - ``test_switching_net_with_a_static_twin_is_held_against_itself`` and the case just past its limit in ``tests/test_coupling.py``
   * - G7
     - With the group drawn and every switching net within the coupling check's limits, the extracted offset still moved with the order of the NMOS row. The trip found with resistive cells at ``tt_27`` (``python -m akaread trip``) lay between -0.64 and +3.56 uA from ``I_REF`` over 14 orders that fit in 200 um2, against -0.15 uA on the schematic, and the first order kept gave a mean offset of +0.73 uA over the 40 samples, which took mean plus 3 sigma to 4.23 uA. Trial extractions with the capacitors of one net group left out showed the cause. The copy drains and the two gate lines are loaded unequally (``xdrn`` 15.1 fF against ``ydrn`` 12.2 fF, ``gcell`` 23 fF against ``VPREF`` 11 fF), and the nets that move while the read integrates (``PRE``, the copy drains) kick ``gcell`` and ``VPREF`` by different fractions of their swing. Without the capacitors on the copy drains the trip moved by -1.5 uA, and without those on ``gcell`` by +1.0 uA.
     - high
     - The plan keeps a row order that passes the coupling check and keeps the offset row, chosen by drawing, extracting and running the offset bench. The sign-off gave a mean of +0.85 uA and a sigma of 1.03 uA, so mean plus 3 sigma was 3.92 uA against 4 uA, with little margin. Since the offset bench counts a read with neither output past half the supply as unresolved instead of HRS, it reports the middle of the unresolved band, and the same layout gives +0.77 uA, 1.03 uA and 3.87 uA. The coupling check prints the totals of the copy drains but does not judge them, because the offset bench judges what they do. The copy drains are balanced by the longer drain switch of ``Y`` (G9), and the gate lines are not balanced.
     - ``offset`` bench in the sign-off; ``akaread:offset_margin`` in ``signoff/pending``
   * - G8
     - Both copies next to ``MP_REF`` balance the copy drains and take the mean offset to -0.13 uA at ``tt_27``, but the slice grows to 227.66 um2.
     - medium
     - None fits 200 um2 over the row orders tried, so the group keeps its order.
     - ``offset_fresh`` bench in the sign-off
   * - G9
     - Fresh samples reached 4.15 uA at ``ff_m40``: ``xdrn`` carries about 4 fF more than ``ydrn``, and the latch dominates sigma.
     - high
     - ``MP_DRAIN_Y`` at L = 0.19 um, NMOS latch pair at 0.5 um, 0.4 ns integration.
     - ``offset_fresh``

Review of the reference block
-----------------------------

The reference block as built departs from the plan in three places. The clamp bias is a diode-connected replica whose source is held at 0.2 V by a shunt regulator, where the plan had an amplifier drive the replica's gate. The start-up releases on a copy of ``Q1``'s collector current. The amplifier has a second stage whose drive devices match its load, and ``VREF`` is 0.5 V with the 0.2 V tap in its resistor. The changed plan and a prototype netlist were reviewed once by a review that had only the requirements and the changed plan, with ngspice at the locked corners and the crossings. R1 to R5 are its findings, on the prototype's sizes. The loop gains of the prototype were first computed with a wrong sign in the current ratio of Middlebrook's double injection, which the ``loop`` bench's hand-case test found (R6).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The shunt loop at the replica's source (then ``VBL``) has two low-frequency poles, at ``sh_g`` and at its output, and nothing between them. Broken at ``sh_g`` it had 11 to 16 degrees of phase margin, 7 to 11 degrees with eight 200 fF bitlines tied on, and a 3 uA step on ``VBL`` rang for 11 swings.
     - high
     - A ``cap_cmim`` from ``sh_g`` to ``VBL`` splits the poles. The review's 0.5 pF gave 68 to 84 degrees in its own runs, but our ``loop`` bench found 28 to 32 degrees with the block's larger shunt devices, and the capacitor was raised to 45 by 45 um (about 3 pF). Broken at its amplifier's input the loop has 72 to 73 degrees.
     - ``loop`` bench and the ``replica_phase_margin`` goal in the sign-off
   * - R2
     - With the replica at the geometric mean of the two cell currents the bitline spans 172.8 to 228.2 mV before mismatch over the corners and crossings, and 40 samples put ``VBL`` at a sigma of about 10 mV, so mean plus or minus 3 sigma leaves the 0.2 V plus or minus 40 mV row.
     - high
     - The shunt amplifier was enlarged (input pair 8/2 um, load 4/4 um). The systematic spread needs a regulated clamp in each slice, which is not designed. The sign-off's clamp row has no mismatch samples, so it does not show this.
     - ``clamp`` bench with the block; ``akaread:regulated_clamp`` in ``signoff/pending``
   * - R3
     - The sink current has a sigma of 4.0 to 4.5 % over 40 samples, about 2.9 uA at 3 sigma, and no budget takes it. Most of it comes from the one ``Q1`` instance (10 % area sigma per instance) and the amplifier's offset, which counts twice at the diodes.
     - medium
     - The amplifier grew to 12 fingers of 5/4 um per input device (1.82 mV at 3 sigma predicted at the taps). ``Q1`` stays one instance as the plan's reference block section asks. The engine predicts the spread, and the sign-off measures it over 40 samples (``vref_spread`` and ``reference_current_spread``). The offset budget of the slice does not take the reference's spread yet.
     - ``test_spread_against_the_sign_off_monte_carlo`` in ``tests/test_bandgap.py``; ``akaread:reference_spread`` in ``signoff/pending``
   * - R4
     - The core loop had 49 degrees at ``ff_m40`` and 53 degrees at ``ss_m40``, and a 5 nA kick on ``amp_o`` overshot ``VREF`` by 23 % at ``ff_m40``.
     - medium
     - A 50 kohm ``rppd`` in series with the ``amp_o`` capacitor adds a zero, and the capacitor grew to 45 by 45 um. The core loop has 59 to 88 degrees at the three corners.
     - ``loop`` bench and the ``core_phase_margin`` goal in the sign-off
   * - R5
     - The block idles about 0.45 us after ``EN`` while the start PMOS charges the ``amp_o`` capacitor, then the sink current overshoots to about twice its final value, and it settles to 1 % in 1.66 to 1.98 us against the 1 us stretch row.
     - low
     - The start PMOS was widened (1/2 um instead of 0.5/8 um), which brought the settling to 1.0 to 1.8 us. The slow corner is limited by the core loop's time constant (0.43 us at ``ss_125``), so the row stays missed.
     - ``settle`` bench; ``akaread:reference_settling`` in ``signoff/pending``
   * - R6
     - The loop gain of the prototype used Ti = -I(into driver)/I(into load). With both currents taken away from the injection point the ratio is positive, and the wrong sign gave 72.9 degrees for a loop that has 58.0 degrees and 150 degrees for one that has 12 degrees.
     - high
     - The ``loop`` bench uses the positive ratio, and a hand case of ideal elements holds the combination to the analytic loop gain.
     - ``tests/test_loop.py``
   * - R7
     - At ``EN``'s 50 ps edge the collector of ``Q_DET`` (then on ``dp``, which rests near ``VDD`` while the block is off) reached 1.61 to 1.73 V, above the 1.6 V rating of ``npn13G2``.
     - high
     - ``MN_DET_CAS`` (gate on ``EN``) now sits between ``dp`` and the collector. The highest collector-emitter voltage is 1.11 to 1.25 V in the ``settle`` bench and 1.01 V over the power-up runs.
     - ``vce_max_v`` of the ``tempco`` and ``settle`` benches and of ``python -m akaread powerup``

Review of the VBL buffer
------------------------

``VBL`` has a buffer of its own, apart from the replica's source (B0). The changed plan, with the block's netlist and the ``clamp_repeat`` deck, was reviewed once by a review that had only the requirements and the plan, with ngspice on schematic slices at the locked corners, the crossings and 40 mismatch seeds. B1 to B5 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B0
     - Only the replica's feed could lift ``VBL``, so bitlines drawing charge read after read walked it down, and ``VCLAMP`` with it.
     - high
     - The replica's source is a node of its own, and a follower with its own loop drives ``VBL``.
     - ``clamp_repeat`` bench and its goal in the sign-off
   * - B1
     - Over 40 mismatch seeds with three LRS reads, 14 seeds at ``ss_125`` and 11 at ``tt_27`` put a bitline under 0.16 V (worst 0.1483 V). The column's bitline level follows ``v02`` (sigma 6.2 mV), and slice to slice the sigma is only 1.4 mV.
     - high
     - None in this change. The spread of ``v02`` and of the replica sets the bitline level of every slice alike, and the clamp is not designed for it yet (R2).
     - ``akaread:regulated_clamp`` in ``signoff/pending``
   * - B2
     - At ``ss_125`` with bcs passives the least LRS bitline level is 0.1588 V in the first read, because the LRS current rises faster than the replica's (22.2 against 18.4 uA).
     - high
     - None in this change. The crossing is run outside CI, and the case stands as failing.
     - ``akaread:crossings`` in ``signoff/pending``
   * - B3
     - At slow corners with a 1.08 V supply the least LRS bitline level is 0.1577 V at 125 C and 0.1595 V at -40 C, as the clamp's drain-source voltage falls to 0.32 V.
     - low
     - None. The binding table holds the slice at 1.2 V, and the crossings take a low supply only fast and hot.
     - not run in CI
   * - B4
     - The plan said the sinks take the charge that HRS bitlines return. The falling ``EN`` and wordline kick every bitline about 100 mV below ``VBL`` just as the hold switch closes, so every read draws charge, and ``VBL`` is still about 10 mV low when the next read starts.
     - low
     - The reference block note says what the buffer does. No row of ``clamp_block`` or ``clamp_repeat`` moves. The delay bench holds the stand-in's ``VBL`` at 0.2 V, so it does not see the lower start level.
     - ``clamp_repeat`` bench (``VBL`` before each read)
   * - B5
     - After ``EN`` rises, ``VCLAMP`` comes within 2 mV of its final level only after 1.11 to 1.54 us, and ``rsrc`` and ``VBL`` overshoot to 0.30 to 0.40 V.
     - low
     - None. The stretch row for settling is already missed on the sink current.
     - ``settle`` bench; ``akaread:reference_settling`` in ``signoff/pending``
