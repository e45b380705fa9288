Design review
=============

We keep here the findings of the review of the plan. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so.

The library core and the delay path are built:

- units, the description dataclasses and the kit facts
- the SPICE writer, the row-cell generator (leaf cells in tiers of one row height with rails on their edges, resistors as SG13_dev PCells) and the LEF writer
- the inverter and the matched and cross-coupled pair primitives
- the LEF-order check
- the Makefile, CI and the sign-off configuration
- the delay path and its cells, the ``path`` and ``bias_start`` benches, ``prairie.duty`` and ``prairie.measure``

The flip-flop, the top cell ``clkgen`` placed in its guard ring, the ``phases`` and ``reset`` benches, the placement of subcells and the guard-ring check are built too (``doc/flipflop.md``, ``doc/layout.md``). The chosen steered ramp is drawn as the block's path, the tap path is drawn beside it as ``delay_path_taps``, and the supply step and the glitch scan run on the block (``doc/delay_path.md``, ``doc/supply_and_glitch.md``). The ``codes`` bench sweeps the codes on the block and ``gaps_mc`` takes its gaps under mismatch (``doc/clkgen.md``), and the crossings run outside CI (``make crossings``, ``doc/crossings.md``). The jitter bench is not built, so the rows that it covers are marked not built yet.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 20 16 16

   * - ID
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - The chain and the tap selector delay both edges of ``clk``, so the pull-down release is as late as its turn-on.
     - An 8-inverter chain gave 285 ps on one edge and 279 ps on the other at tt. Rising taps gave 21.9, 21.7 and 20.4 % duty against 36 to 42 % from equation (1) of the Karlsson paper.
     - serious
     - A restoring gate ANDs the delayed signal with ``clk``. The release then follows ``clk`` falling within one gate at every code and reaches the pull-down gates before ``clk`` crosses vdd/2 at ff.
     - Release delay per code and corner in the delay path study, and the ``duty_error`` and ``duty_monotonic`` rows.
     - Built as ``pd = NOR(dlb, clkb)`` from the buffer's inverted node. The ``path`` bench measures the release at 0.15 to 0.22 gate delays, the latest code at each corner (doc/delay_path.md). On the ``codes`` bench after extraction ``duty_monotonic`` is met at every corner. ``duty_error`` is 3.63 points at tt, 6.77 at ss and 1.56 at ff against 2, so it is met at ff only and listed as ``clkgen:spec:duty_error`` (R2). The monotonic test is also run on the Figure 19 table of the Mazraani report (Design of a Clock Generator Chip, section 9), where ``tests/test_figure19.py`` finds the DA column (20.34, 22.75, 15.38 and 17.86 ns) not monotonic and DB and DC monotonic.
   * - R2
     - The flip-flop's rise and fall skew goes straight into ``duty_error``, because the duty moves by (t_f - t_r) / 2 ns and 2 points are 40 ps.
     - At ss with a 333 ps clock edge and a 2 x 8 um pull-up stack, t_r was 155 to 182 ps against t_f of 28 to 40 ps (-5.7 to -7.7 points). A 2 x 32 um stack met 2 points, but a 10 um pull-down then fell in 39 ps before wiring.
     - serious
     - One sharpened clock node drives the master, the slave and the delay path. Rise and fall delays t_r and t_f are budgeted within 25 ps of each other at every corner, and the stack and a pull-down of about 14 um are sized together at ss.
     - t_r and t_f per corner in the flip-flop study and on the ``codes`` bench, and the ``duty_error`` and ``fall_time`` rows.
     - Missed, listed as ``open:case:rise_fall_budget``. The stretch row ``rise_fall_skew`` now reads the ``codes`` bench, which takes t_r from ``ckb`` rising and t_f from ``pd`` rising. After extraction the means of t_r - t_f are 58 to 75 ps at tt, 94 to 134 ps at ss and 40 to 41 ps at ff, against 25 ps. ``studies/flipflop.py`` and the ``phases`` bench take t_r from ``clk``, where t_r - t_f was 112 to 274 ps after extraction, since t_r holds the input buffer, the slave's NAND and the output PMOS (``doc/flipflop.md``). ``fall_time`` is met at every corner. ``duty_error`` is 3.63 points at tt and 6.77 at ss against 2 (1.56 at ff, met) and is listed as ``clkgen:spec:duty_error``.
   * - R3
     - An asynchronous reset release gives a short pulse or the wrong first phase.
     - A release in the ``clk``-low half started a phase at once through the transparent slave, up to 500 ps short. With ``clk2`` held low, ``phi2`` came first after every release.
     - serious
     - The release is retimed to a rising edge of ``clk``, where the master first sets ``clk2`` high, so ``phi1`` comes first.
     - The reset bench, with releases in mid-half and within 20 ps of each ``clk`` edge, and the ``reset_align`` row.
     - Built as ``rsync`` and the reset path of ``dcvs_ff_out``. The ``reset`` bench releases ``rst`` twelve times a corner and after two short pulses, 15 releases in all with the first, and counts 0 misaligned at tt, ss and ff after extraction (``doc/flipflop.md``).
   * - R4
     - Wildcard spec rows in the locked pending list let a met row regress.
     - With ``clkgen:spec:*`` locked, an open ``gap12_mc`` kept the wildcard legal. A later landing broke ``fall_time`` and signoff ended OPEN with exit 0.
     - serious
     - The locked list names each binding row and each fault, with no wildcard over spec rows, and is narrowed at each review. The project's ``signoff/pending`` is a copy of it.
     - The locked list and signoff's lock check, which compares the project's copy against it.
     - Handled by the locked list and signoff's lock check, not by a test of ours.
   * - R5
     - The own checks ran only on the small cases in ``tests/cases/`` and never on the built product.
     - A gap in the top's P+ ring passes DRC and LVS, since the NMOS rows carry their own ties, and lands.
     - serious
     - ``make checks`` runs the own checks on every built cell, ``.ci/run`` runs it, and the guard-ring fault uses the same target.
     - ``make checks`` in CI and the ``guard_ring_removed`` fault.
     - ``make checks`` runs the LEF-order check on every built cell and the guard-ring check on ``clkgen``, which declares a ring. The ``guard_ring_removed`` fault is caught by it. It runs the wide-metal measurement on every built cell too. The LU.b check is not built yet.
   * - R6
     - The current budget counted only the phase loads.
     - At 1.2 V the output stage with a 2 x 32 um stack and 50 fF drew 150 uA, not 60 uA. At ff a release 50 ps late raised it to 182 uA and 100 ps late to 278 uA, and the total came to 414 uA against 400 uA.
     - serious
     - The budget is re-based on the simulated stage, about 350 uA in total and worst at ff. The release must be on time at ff.
     - The ``supply_current`` row at ff and the release delay in the delay path study.
     - Measured on the extracted block: 873 to 948 uA at 1.2 V over the corners and codes, against 400 uA. Listed as ``clkgen:spec:supply_current``. At tt, where the supply is 1.2 V in both, the schematic block draws 687 to 735 uA (``studies/flipflop.py``) and the extracted one 874 to 918 uA, so about 185 uA goes to the routed wiring, 42 fF of it on ``ckb`` alone at af8a900.
   * - R7
     - The CI time was half of what the plan's own scaling gives.
     - A 100-transistor deck over 64 ns took 81 to 86 s at a 1 ps step, so 24 phases runs need about 32 core-minutes. With the pull-down fault rerunning ``fall_time`` at 12 points the total was about 115 core-minutes, 58 minutes on 2 cores.
     - serious
     - A 5 ps step (19 s for the same deck) for benches judged by interpolated edges, checked once against a 1 ps run within 1 ps. A re-based table of about 81 core-minutes, with named cuts that never touch corners, samples, codes or rows.
     - The first bench issue times one extracted run of each bench. CI prints its wall time.
     - ``doc/ci_budget.md`` re-bases the table on a timed sign-off run, about 47 core-minutes. ``studies/step_check.py`` compared the 5 ps step with 1 ps on ``phases`` and ``reset``, within 0.19 ps. CI prints its wall time.
   * - R8
     - The top's GDS goes over 50 KB.
     - At about 64 bytes a rectangle, one row of single contacts around the ring is about 30 KB and each PCell variant adds 1.5 to 6.4 KB, so ``clkgen.gds`` reached about 58 KB before any wire.
     - serious
     - Contact and via rows are placed as arrays of one small cell, few PCell variants are used, and GDS is written without context information.
     - ``tests/test_views.py::test_every_view_under_50kb``, which holds every built view of every cell under 50 KB.
     - Every leaf cell and the placed ``delay_path`` (48.1 KB) are under 50 KB. ``clkgen`` (79.8 KB) and ``delay_path_taps`` (67.2 KB) are known misses in ``tests/test_views.py``, listed as ``open:test:clkgen_gds_size`` and ``open:test:delay_path_taps_gds_size``, with four recorded attempts in ``doc/layout.md``. Transistors are now drawn as whole units with arrays of fingers, strips and contacts, and stubs are arrays of one cell, but the leaf cells and the placement still hold about 1400 records.
   * - R9
     - Lengths held as floats break the grid test.
     - ``0.13e-6 % 5e-9`` is not zero, so the kit minimum L raises for the wrong reason.
     - minor
     - Lengths are integer nanometres.
     - Cases in ``tests/test_description.py`` of 125 nm (under the minimum), 130 nm (legal) and 132 nm (off the 5 nm grid), each failing or passing for its own reason.
     - In the core.
   * - R10
     - The plan's example square of 45 um exceeds the area limit.
     - A 45 um square is 2025 um2 against 2000 um2.
     - minor
     - The budget is a 41.8 um square. Its middle lies about 19 um from the ring, so NMOS rows keep their own ties.
     - The ``area`` row and the LU.b measurement.
     - Fixed at 3d7a7f2. The placed ``clkgen`` covers 1545.8 um2 with its ring (62.71 x 24.65 um), against 2000 um2, and ``clkgen:spec:area`` left the list. ``make checks`` measures LU.b on every cell, 2.330 um on ``clkgen``, set by the rows' own ties.
   * - R11
     - A missing SG13_dev library gives a near-empty GDS without an error.
     - With KLAYOUT_PATH unset and an empty HOME, KLayout wrote a 104-byte GDS.
     - minor
     - The Makefile sets KLAYOUT_PATH, and the drawing raises when SG13_dev or a PCell is missing.
     - ``tests/test_draw.py::test_draw_fails_without_klayout_path``.
     - In the core.
   * - R12
     - ``duty_error`` was defined with a sign.
     - A largest signed value hides -5 behind +0.5, and signoff fails a negative figure even where it meets a lone maximum.
     - minor
     - The figure is the largest absolute difference.
     - Measurement tests with errors of both signs in both orders.
     - Built. The ``codes`` bench takes ``duty_error`` as the largest distance of either phase's duty from equation (1), without sign. After extraction it is 3.63 points at tt, 6.77 at ss and 1.56 at ff, listed as ``clkgen:spec:duty_error``. At tt, code 3, the bench's duty agrees within 0.0001 point with an ngspice ``meas`` on every phase edge of the same deck (``studies/duty_check.py``), and equation (1) evaluated from the printed D of 423.22 ps gives the printed 46.161 % (``doc/clkgen.md``).
   * - R13
     - ``duty_reach`` was described at tt only.
     - The locked row runs at tt, ss and ff, so the plan's text and the limits disagreed.
     - minor
     - The plan now says every corner.
     - The ``duty_reach`` row of the codes bench at every corner.
     - Built. After extraction ``duty_reach`` (stretch, at least 40 %) reads 42.53 % at tt, 38.55 % at ss and 42.11 % at ff, so it misses at ss.

Second review of the plan
-------------------------

A second review found four more cases by reading the plan alone. We read each case against the plan and found its reasoning sound for the plan as written. Nothing was simulated, because none of the parts exists yet. The fix column gives the rule that each part is built to, and each case stands as an ``open:case`` row in ``signoff/pending`` until its part and bench exist.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 20 16 16

   * - ID
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - C1
     - The reset bench never releases ``rst`` where the retiming stage samples it.
     - The retiming runs from the sharpened clock, which rises 93 ps (ff), 123 ps (tt) or 164 ps (ss) after ``clk``, while the bench releases within 20 ps of each ``clk`` edge and in mid-half. A release about 120 ps after ``clk`` rises at tt could resolve late and leave the master half set when the slave opens. The first ``phi1`` or ``phi2`` is then short, yet ``reset_align`` prints 0.
     - serious
     - The reset bench steps the release through a whole input period in 10 ps steps, bisects to 1 ps where the start moves by a cycle, and counts misaligned starts and short pulses at every point.
     - The reset bench and the ``reset_align`` row.
     - Partly built. The ``reset`` bench adds releases 60, 100, 140 and 180 ps after ``clk`` rises, where the retiming clock falls at the corners, and counts 0 misaligned. The 10 ps sweep with bisection is not built, so the case stays listed.
   * - C2
     - A block whose duty hardly changes with the code passes every binding row.
     - D of 200, 201, 202 and 203 ps gives 35.00 to 35.15 % duty, monotonic and on equation (1). Only the stretch row ``duty_reach`` looks at reach, and at the top code alone.
     - serious
     - A project row ``duty_step`` for the least duty step between neighbouring codes, for both phases at every corner, of at least 1 point (20 ps of D). It stands in the sign-off configuration as a stretch row until the codes bench exists, and then turns binding.
     - That project row, from the codes bench.
     - Missed, listed as ``open:case:duty_step``. The ``codes`` bench gives a least step of 0.50 points at tt, 0.18 at ss and 1.17 at ff after extraction. At tt and ss t_r grows with the code (147 ps at code 0 to 190 ps at code 3 at ss), because the phase that ends late holds the other phase's enable (F2). The row stays a stretch row, since the locked pending list cannot carry ``clkgen:spec:duty_step``.
   * - C3
     - The divider cannot start from two low phases.
     - The master's inputs are the phases. In reset both are low with ``clk2`` low, so at the first rising edge the master holds ``clk2`` low and ``phi2`` comes first. Forcing only the master in reset and letting ``phi2`` pulse passes ``reset_align`` and ``overlap``, while ``phi2`` clocks the front end during reset and no row reads it.
     - serious
     - A device sets the master at the first rising edge after release. The reset bench also counts any high level on ``phi1``, ``phi2`` or ``clk2`` while ``rst`` is asserted.
     - The reset bench with its count of high levels during reset, and the ``reset_align`` row.
     - Built. ``rs`` holds the master with ``m`` high, so the first falling edge after the release raises ``phi1``. The ``reset`` bench counts any high ``phi1``, ``phi2`` or ``clk2`` later than 1.5 ns into a hold, and finds none.
   * - C4
     - D includes the clock buffer, while t_r is budgeted from the sharpened node.
     - D runs from the ``clk`` port to ``pd`` with the buffer inside. Joined, the duty at ss would lie 164 ps / 2 ns = 8.2 points below equation (1), 6.2 at tt and 4.7 at ff, against a limit of 2.
     - serious
     - D and t_r are both measured from the sharpened node, in the studies, ``prairie.duty`` and the codes bench. The lone path is driven through an identically loaded buffer, and ``fall_shift`` stays measured from the ``clk`` port.
     - The ``duty_error`` row of the codes bench and the delay path study.
     - Partly fixed. The ``codes`` bench takes D from ``ckb`` falling to ``pd`` rising on a lone copy of the block's path placed beside the block, driven by a copy of the block's clock buffer and loaded by copies of its other subcells, and t_r from ``ckb`` rising. That D lies 1.4 to 1.7 ps under D of the block's own path at every code and corner. At code 3 it is 423.3 ps at tt, 406.4 ps at ss and 372.3 ps at ff. The ``path`` bench still takes D from ``ck`` (F1), so the case stays listed as ``open:case:d_from_sharpened_node``.

Review of the delay path changes
--------------------------------

The delay path departs from the plan in its chain, its restoring gate, its bias and its layout. One fresh reviewer got only the requirements, the plan and a list of the changes, and worked the cases below with small schematic ngspice runs. Where a case is reasoning only, the table says so. The fix column gives what we did, or why nothing was done.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 20 16 16

   * - ID
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - N1
     - The flat layout breaks the area and GDS budgets.
     - The flat delay path covered 3000 um2 with a 94 KB GDS, against 2000 um2 for the whole block and 50 KB a cell (arithmetic on the team's figures).
     - serious
     - Track sharing and gate columns in the row generator brought it to about 2100 um2 and 86 KB. A placement with local wiring and fewer PCell variants is still needed.
     - The ``area`` row and ``tests/test_views.py``.
     - Area fixed, GDS open. In row cells (8a99c7b) the placed ``delay_path`` covered 1617 um2 and ``open:layout:delay_path_area`` left the list. In flipped rows (3d7a7f2) ``delay_path`` covers 1009.8 um2 with a 47.2 KB GDS and ``clkgen`` 1545.8 um2 with a 90.9 KB GDS, which stays under ``open:test:clkgen_gds_size``.
   * - N2
     - A NAND and an inverter after the sharpened clock release ``pd`` late.
     - ``pd`` fell 138, 219 and 92 ps (tt, ss, ff) after the sharpened clock, and the phase rise moved by about 130 ps across corners, 6.5 points of ``duty_error``.
     - serious
     - ``pd = NOR(dlb, clkb)`` from the buffer's inverted node.
     - ``path`` bench, release in gate delays.
     - Fixed. The release is 0.15 to 0.22 gate delays (doc/delay_path.md).
   * - N3
     - D at code 3 is far above 400 ps at ss.
     - With the NAND restore and a chain of two-inverter units, D reached about 600 ps at ss, and ``pd`` never rose for the higher codes.
     - serious
     - The code became capacitance on the starved node, and the restore became the NOR.
     - ``path`` bench, ``path_d3``.
     - Fixed. D at code 3 is 330 ps at ss.
   * - N4
     - The path's supply shift cannot reach its target with a flat bias.
     - A starved stage gave -0.85, -0.65 and -0.40 ps/mV (ss, tt, ff) with a flat bias. A bias falling 0.2 %/mV gave only +0.4 at ss, and the slope needed at ss overshoots at ff.
     - serious
     - Three recorded attempts and a slope study (doc/delay_path.md). The flat bias was kept.
     - ``path`` bench, ``path_shift``.
     - Open. Best 0.70 ps/mV at ss, listed as ``open:study:path_shift``.
   * - N5
     - Levers the team had missed.
     - Reasoning and runs: set the code on the starved node, cascode the sink, sharpen the clock more, subtract a supply-proportional current.
     - serious
     - The code on the starved node was taken. The others were not tried.
     - ``path`` bench.
     - Partly taken.
   * - N6
     - The 50 fF stand-in on the sharpened node is too light.
     - At 90 fF the buffer gave 276 ps and -0.41 ps/mV at ss, against 227 ps and -0.34 ps/mV at 50 fF.
     - serious
     - The ``path`` bench now puts 90 fF on the sharpened node.
     - ``path`` bench.
     - Fixed for the study. The real load comes with the flip-flop.
   * - N7
     - t_r must be measured from the sharpened clock, as D now is.
     - If t_r is measured from the ``clk`` port, the buffer's fall of 225 to 270 ps at ss is about 11 points of ``duty_error``.
     - serious
     - t_r will be measured from the sharpened clock in the flip-flop study.
     - Flip-flop study.
     - Partly built. The ``codes`` bench takes t_r from ``ckb`` rising, the node that its D starts from. The flip-flop study and the ``phases`` bench still take t_r from ``clk`` (F1), and the case stays listed under ``open:case:d_from_sharpened_node``.
   * - N8
     - The current budget is short.
     - The bias and its reference draw about 39 uA against 30 uA, and the buffer at 90 fF drew 136 uA at tt (arithmetic and one run).
     - minor
     - Not re-based yet.
     - ``supply_current``.
     - Re-based in ``doc/current_budget.md`` on each part of the block's schematic. The current itself stays over the row, under ``clkgen:spec:supply_current``.
   * - N9
     - Splitting the mirror into two-finger units spoils its ratio.
     - A one-finger reference beside two-finger outputs has other diffusion edges (reasoning only).
     - minor
     - ``current_mirror`` now draws equal one-finger units with the reference in the middle.
     - ``tests/test_primitives.py``.
     - Fixed. The placed ``delay_path`` places ``source_mirror`` as its own cell, with the reference in the middle of equal units.

Review of the plan after the first landing
------------------------------------------

One reviewer read the plan, the landed project and the next four work items, and found five serious faults (S1 to S5 in the plan's review). Each is fixed in the plan, and the table gives where each stands in the project.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 20 16 16

   * - ID
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - S1
     - The path's shift target lets the block fail while the path passes.
     - The pull-down alone moves -0.12 ps/mV at ss, so a path at -0.25 ps/mV from ``clk`` to ``pd`` gives a block at -0.37 against 0.3, and a path at +0.30 is refused although its block would read +0.18.
     - serious
     - The path bench carries the output pull-down and a precharged 50 fF phase, and its shift is taken at the phase's falling edge, signed, per corner and code, within 0.25 ps/mV.
     - The path bench's figure at the phase edge, and the block's ``supply`` bench.
     - Built. The ``path`` bench takes the signed shift at a precharged 50 fF phase per code (``doc/delay_path.md``), and the block's ``supply`` bench reads within 0.03 ps/mV of it at every corner (``doc/supply_and_glitch.md``).
   * - S2
     - No work item owned ``supply_current``, and the candidate fixes raise it.
     - The best studied path drew 200, 168 and 240 uA (tt, ss, ff), and the output stages, pull-down gates and ``clk2`` loads take about 207 uA, so ff reaches at least 447 uA before the flip-flop core.
     - serious
     - The path's current at 1.2 V, standing current included, is an acceptance figure of every path attempt, capped at 400 uA less the block's other lines as measured on the block.
     - The path bench's current figure, and the ``supply_current`` row.
     - Built. The path bench prints the path's current at 1.2 V, and every path studied draws 278 to 555 uA while the block's other lines leave the cap below zero (``doc/delay_path.md``, ``open:study:path_current``).
   * - S3
     - Tuning the path before the block is placed makes the placement undo it.
     - 41 to 49 fF of wiring on the starved node against 24 fF decided whether ``pd`` rose at all.
     - serious
     - The block is placed inside its ring first, on the present path, and the path is chosen and drawn once inside the placed block.
     - The order of the work, and the figures before and after placement in ``doc/layout.md``.
     - Done for this landing. ``clkgen`` is placed in its ring on the present path. Drawn flat, the same block gave no figure at ss and over 960 uA at tt, and placed it meets the gaps and the fall time at every corner (``doc/layout.md``).
   * - S4
     - Three binding rows had no bench in any work item: ``overlap``, ``gap12_mc`` and ``gap21_mc``.
     - A selector switched live from code 3 to 0 while ``clk`` is high can leave no tap or two taps driving for a few picoseconds, so a phase falls early or a pull-down stays on.
     - serious
     - The ``glitch`` bench comes with the chosen path, and ``gaps_mc`` with the code sweep.
     - The ``overlap``, ``gap12_mc`` and ``gap21_mc`` rows.
     - Built. The ``glitch`` bench runs on the block's present path and ``overlap`` is met at 3.1 % of vdd at every corner (``doc/supply_and_glitch.md``). It is to be rerun when the chosen path is drawn. ``gaps_mc`` runs 30 fixed-seed mismatch samples at code 3 at tt, ss and ff. 9 samples fail at tt, 6 at ss and 5 at ff, where ``pd`` never rises or gives runts. The least gaps of the other samples are 140.5, 217.9 and 100.7 ps for gap12 and 142.7, 223.6 and 100.5 ps for gap21 (tt, ss, ff), against 50 ps. A failing sample fails the row and is never dropped, so ``gap12_mc`` and ``gap21_mc`` are listed.
   * - S5
     - The code sweep could compare the block against the wrong path's D.
     - If the block takes the tap path while the ``codes`` deck measures D on the capacitance path, a block 2.5 points off equation (1) reads 0.5 points and passes.
     - serious
     - The ``codes`` deck takes its lone path from the path instance inside ``clkgen``'s description, a test fails if they differ, and the decoder fault is planted in the decoder that ``clkgen`` uses.
     - That test and the ``decoder_msb_inverted`` fault.
     - Built. ``prairie/benches.py`` writes the ``codes`` deck from ``clkgen``'s description, with the instance that drives ``pd`` as its lone path. ``make views`` writes ``build/benches/codes.sp``, and signoff's ``rebuilt`` check holds the committed deck equal to it. ``tests/test_benches.py`` fails if the committed deck differs from the one written from ``clkgen``, and shows that a block with another path (``delay_path_taps``) gets that path in its deck. The ``decoder_msb_inverted`` fault is planted in ``decoder2``, the decoder that ``clkgen`` uses. Its high bit reaches the gates through an added inverter, so codes 0 to 3 select the banks of codes 2, 3, 0 and 1, and the fault is declared to fail ``spec:duty_monotonic``. ``signoff run signoff/clkgen.toml`` on the tree of e2783f2 catches it (faults 4 of 4).

Review of the flip-flop and the placed block
--------------------------------------------

One fresh reviewer got the requirements, the plan, ``doc/flipflop.md``, ``doc/layout.md`` and the cells of this landing, and ran small schematic ngspice cases against them. Its written report was lost when the machine that held it was shut down. The rows below are restated from our working notes of it, in their order there, so a failing case is given as far as the notes hold it. Where a case was reasoned and not run, the row says so. Rows F2, F4, F8, F11 and F14 were changed in the cells, and the measurement of F1 was changed; the others are listed in ``signoff/pending`` as ``open:review`` rows.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 20 16 16

   * - ID
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - F1
     - t_r and D were taken from different references.
     - The ``phases`` bench took t_r from the sharpened clock ``ck``, while the plan takes both t_r and D from ``clk``. The input buffer's delay then sat in D but not in t_r, and t_r - t_f read -14 to +23 ps where the plan's definition gives 112 to 274 ps after extraction.
     - serious
     - ``prairie.measure`` takes t_r from ``clk`` falling, as the plan defines it, and a test places ``ck`` 60 ps after ``clk`` so that the wrong reference fails. The budget itself is missed (R2). The ``path`` bench still takes D from ``ck``; ``open:case:d_from_sharpened_node`` holds it.
     - ``tests/test_measure_phases.py::test_command_prints_the_bench_figures`` and the ``rise_fall_skew`` stretch row.
     - The measurement is fixed. The budget is open as ``open:case:rise_fall_budget``.
   * - F2
     - The slave's enables did not look at the other phase.
     - With ``e1 = NOR(mb, rs)``, a ``pd`` pulse that comes late or not at all leaves ``phi2`` high while the slave raises ``phi1``, so the phases overlap. ``studies/missing_pd.py`` holds one ``pd`` pulse off in the schematic block at code 3: the lower phase then peaks at 105.6 to 105.7 % of vdd at tt, ss and ff.
     - serious
     - ``e1 = NOR3(phi2, rs, mb)`` and ``e2 = NOR3(phi1, rs, m)``: a phase is enabled only while the other is low, so a missing ``pd`` no longer overlaps the phases.
     - ``studies/missing_pd.py`` (0.5 to 0.6 % with the interlock), the ``phases`` and ``reset`` benches after extraction, and the ``glitch`` bench when it is built.
     - Fixed in ``dcvs_ff_out``. It costs 47 ps of t_r at ss, code 3, where ``phi2`` falls late (``doc/flipflop.md``).
   * - F3
     - At power-up the delay path's bias starts later than a short reset.
     - Until the bias has started, ``pd`` does not rise, so a release before that starts the divider with no third state (reasoning on the ``bias_start`` bench's figure).
     - moderate
     - None in the circuit. ``rst`` must be held until the bias has started; the minimum reset time at power-up is to be stated in the datasheet from the ``bias_start`` bench.
     - The ``bias_start`` bench.
     - Stated in ``doc/flipflop.md`` (Reset): hold ``rst`` at least 124 ns from the start of the supply ramp, from the ``bias_start`` figure at ss (123.7 ns, b68bd4a). No bench releases ``rst`` at power-up, so it stays open.
   * - F4
     - ``clk2_b`` was not the complement of ``clk2``.
     - ``clk2 = NOR(mb, rs)`` and ``clk2_b = NAND(m, run)`` switch from different master nodes and different reset nets, so the two skew at each edge and can be high together around a release (reasoning on the netlist).
     - moderate
     - ``clk2_b`` is an inverter of ``clk2``. ``run`` left ``rsync``, and ``clkin`` of the ``dcvs_ff`` variant makes its own from ``rs``.
     - The ``phases`` and ``reset`` benches; the hold windows check ``clk2`` low in reset.
     - Fixed.
   * - F5
     - A rare short first pulse after a release.
     - A release within a few picoseconds of the retiming edge can give a first ``phi1`` shorter than the code's (the second review's C1). The ``reset`` bench's twelve points do not land there.
     - serious
     - None yet. The 10 ps sweep with bisection of C1.
     - ``open:case:reset_release_sweep``.
     - Open.
   * - F6
     - An assertion of ``rst`` just as the slave opens can leave a runt.
     - A variant of the ``reset`` bench with a 130 ps pulse starting at 134.30 ns, as ``ckb`` opens the slave, counted 1 misaligned at ss and ff (schematic run on the cells before their last sizing, not rerun since). The pulses kept in ``benches/reset.sp`` start at 127.48 and 134.48 ns, and the extracted block passes them at every corner. While sizing, a 100 ps pulse that came as ``phi1`` was still rising left a runt after the release at ss, and the block met it only once its rise was fast enough.
     - moderate
     - None yet. The plan names no minimum ``rst`` pulse; ours is to be stated in the datasheet.
     - That variant, not committed.
     - Open.
   * - F7
     - The idle phase is held low only while ``pd`` is high.
     - Between the fall of ``pd`` and the phase's next rise, a low phase is held by no device and floats on its 50 fF, so a coupled edge from the other phase or ``clk2`` moves it (reasoning).
     - moderate
     - None yet. A weak keeper on each phase, gated by its own enable, is the candidate.
     - The ``glitch`` bench's ``overlap``.
     - Open.
   * - F8
     - The clock buffer's second stage was small for the master and the retiming.
     - With ``ck`` from a 1/2 um inverter, the master evaluated late at ss (schematic runs).
     - moderate
     - Stage 2 of ``clkbuf`` is 2/4 um, and stage 1, which drives ``ckb``, is 8/16 um. Partly fixed: the buffer is still the largest part of t_r (F1, R2).
     - The ``phases`` bench's ``rise_fall_skew`` and, later, ``duty_error``.
     - Partly fixed.
   * - F9
     - A release just after the rising edge of ``clk`` at ff races the retiming clock.
     - At ff the retiming edge follows ``clk`` by less than at ss, so the reset bench's points at +60 to +180 ps cover ss and tt better than ff (reasoning; the bench counts 0 misaligned at ff).
     - minor
     - None yet; the sweep of C1 covers it.
     - ``open:case:reset_release_sweep``.
     - Open.
   * - F10
     - The flip-flop study did not carry every figure that chose the slave.
     - The study compares gaps, fall time, current and t_r against t_f, but not the duty error or the supply shift of the two slaves.
     - minor
     - None yet; the ``codes`` and ``supply`` benches will give both.
     - ``studies/flipflop.py``.
     - Open.
   * - F11
     - SPICE folds case in device names.
     - Two devices named ``MNa`` and ``MNA`` are one device to ngspice, while the description took them as two.
     - moderate
     - The description refuses names that differ only in case.
     - ``tests/test_description.py::test_device_names_that_differ_only_in_case``.
     - Fixed.
   * - F12
     - Metal5 columns run over sensitive nodes of the subcells.
     - A column of a clock net crosses the delay path's starved node and the detector inside ``PATH``, and adds coupling that the path's tuning did not see (reasoning on the layout).
     - moderate
     - The Metal5 columns are gone: the nets between cells run over the rows on Metal3 and Metal4, and ``ramp_stage`` declares ``s`` quiet, so the router charges a toll on every node over its metal and the gates that it drives (``doc/layout.md``).
     - ``python3 studies/coupling.py`` on the extracted ``clkgen`` against ``ramp_stage`` alone, and the extracted ``codes`` and ``phases`` figures.
     - Open, under ``open:review:f12_coupling_onto_the_path``. At 3d7a7f2 the block adds 0.30 fF of clock coupling onto ``s`` (0.13 fF from ``ckb``), a worst step of 7.9 mV at code 0, and 3.6 fF from ``ckb`` onto the detector output ``dlb``, which runs beside it to the restoring gate. No keep-out is drawn (R17-1).
   * - F13
     - One supply column a rail, and the block's ``vss`` pin is on the ring.
     - All the ground current of the rows reaches the pin through one spine and the ring's Metal1 (reasoning; no IR-drop run).
     - minor
     - The supplies reach every rail line from a Metal5 strap through stacks about every 5 um, the ``vss`` pin is on its spine, and the ring is tied to the spine by three stacks of two cuts.
     - ``python3 studies/ir_drop.py`` on ``clkgen`` extracted with wire resistance (``signoff/ir.toml``).
     - Open, under ``open:review:f13_supply_resistance``. On the ``phases`` bench at ff, 1.2 V and code 3, on the layout of 3d7a7f2, ``vdd`` drops at most 29.9 mV (2.5 %) at a peak of 4.06 mA and ``vss`` rises at most 23.4 mV at a peak of 3.59 mA. The sign-off benches read an extraction without supply resistance, so no row sees the drop (R17-4).
   * - F14
     - Wide-metal spacing.
     - The placement spaced different nets 230 nm apart, which Mn.e of the kit (240 nm where one line is wider than 0.39 um over more than 1 um) refuses next to a supply or a wide pad. DRC passed only because no such pair was drawn.
     - moderate
     - The placement spaces different nets by 240 nm everywhere.
     - ``signoff run``'s drc on ``clkgen``.
     - Fixed.
   * - F15
     - The rows are not flipped, so neighbouring rows do not share their rails.
     - Each row has its own rails and a channel on both sides, which the issue's placement (alternate rows flipped) would save (reasoning on ``doc/layout.md``).
     - moderate
     - The leaf cells are drawn in tiers of one row height with their rails on the edges (``prairie/rowcell.py``), so cells abut and a flipped tier shares a rail, as ``dcvs_ff``, ``dcvs_ff_out`` and ``ramp_stage`` already do inside. ``prairie/place.py`` places the block's leaf cells in flipped rows (issue 17).
     - The ``area`` row, ``tests/test_rowcell.py`` for the rails on the edges, and ``tests/test_draw.py`` for the mirrored rows.
     - Fixed at 3d7a7f2. The placer puts the leaf cells in rows of one width, odd rows mirrored onto shared rails, and ``clkgen`` measures 1545.8 um2 against 2000 (``doc/layout.md``).

Review of the transistors drawn as whole units
----------------------------------------------

The leaf generator stopped drawing transistors with the SG13_dev PCells and draws each device itself as one unit with all its fingers (``doc/layout.md``). One fresh reviewer got the requirements, the plan and the diff of ``prairie/draw.py``. It drew cases with the changed library in a copy of the tree, ran the kit's KLayout deck on them (inverters at l of 0.13 to 2 um, w of 0.3 to 10 um and 1 to 8 fingers, a transmission gate, a series NMOS row, narrow-finger PCell units beside drawn ones, an rppd in the NMOS row and cells of one device), extracted some with Magic, and compared the drawn unit with the PCell in 80 combinations of polarity, l, w and fingers. The deck found no errors on those cases. Where a row below was reasoned and not run, it says so.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 20 16 16

   * - ID
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - G1
     - A gate length with an odd 5 nm half was drawn off the grid.
     - At l = 0.135 um the finger cell floored its half width, so the gate came out 140 nm long and 2 nm off the grid. The kit's deck flagged Cnt.f and off-grid poly, and Magic extracted 0.14 um (drawn, run on the deck and extracted by the reviewer).
     - moderate
     - Bar cells are drawn from their lower left corner and placed by their left edge, so no half width is taken.
     - ``tests/test_draw.py::test_mos_unit_body_is_the_pcell_body`` with l = 0.135 um, which fails on the code before the fix.
     - Fixed. The cells of the block use no such length, and their GDS is unchanged by XOR.
   * - G2
     - One gate contact now drives every finger through the poly bar.
     - An 8-finger unit at l = 0.13 um puts about 165 ohm of salicided poly (7 ohm/sq, 180 nm bar) before its far finger, against about 45 ohm with a contact every two fingers. For the 16 um pull-downs that is about 2.5 ps of Elmore delay at the far finger, and Magic gives gate poly no resistance, so pex does not show it (estimate from the kit's sheet resistance; not simulated).
     - moderate
     - The row-cell generator takes the gates of a part in runs of at most eight slots, each with a contact on the middle half of the run (R16-7). The farthest finger is then at most six fingers of 130 nm bar from a contact, about 165 ohm at 7 ohm/sq, the figure above, where a contact every two fingers would give about 45 ohm.
     - ``tests/test_rowcell.py::test_long_devices_get_a_contact_every_run``. A study run at ss with the bar as an RC ladder is not made yet.
     - Open, as ``open:review:g2_gate_bar_resistance``, with the bound above. Magic still gives gate poly no resistance.
   * - G3
     - Matched devices of unequal finger count no longer see the same diffusion edges.
     - A one-finger reference beside a multi-finger output has Activ edges on both sides while the output's inner fingers share diffusion, so stress shifts their thresholds differently and the ratio moves. The models take no SA or SB and Magic extracts none, so no bench shows it (reasoning only). The mirror is still drawn in one-finger units by its own rows, but the beta multiplier in ``bias`` now draws its 2 and 12 finger devices as whole units.
     - moderate
     - None yet in ``bias``. The row-cell generator keeps the units of a cell with its own matched arrangement on diffusion of their own (R16-6), but the beta multiplier has no such arrangement, and its 2 and 12 finger devices share diffusion with their neighbours where the nets allow. The bias sized for matching, with dummies, is part of the path's rework (issue 18).
     - A drawing test that every matched finger has the same distance to its Activ edges, not written yet.
     - Open, as ``open:review:g3_matched_diffusion``.
   * - G4
     - Shared diffusion lowers the source capacitance of signal nodes.
     - Magic splits a shared strip evenly between fingers, so a source on a signal net loses its end diffusion (1.36 to 1.06 um2 for four fingers of 1 um), and stack nodes, the starved node and the transmission gates lose a few fF (checked with Magic by the reviewer on three cells).
     - minor
     - None to the drawing. The path and flip-flop figures of ``doc/delay_path.md`` and ``doc/flipflop.md`` were taken before the change, and ``doc/layout.md`` gives the figures after it.
     - The extracted benches of ``signoff run``.
     - Recorded.
   * - G5
     - The block still breaks the 50 KB budget.
     - ``clkgen.gds`` is 89 KB and ``delay_path.gds`` 57 KB against 50 KB.
     - moderate
     - Listed with their figures and three recorded attempts (``doc/layout.md``).
     - ``tests/test_views.py::test_every_view_under_50kb``, which holds both as known misses.
     - Open for ``clkgen``, as ``open:test:clkgen_gds_size``. ``delay_path`` is under 50 KB since the ramp was drawn in one row cell.
   * - G6
     - The plan no longer says how devices are drawn.
     - The plan's table of views names SG13_dev PCells, multi-finger devices were to use the PCell's ng, and the budget counts about ten PCell variants. The PCell's HeatTrans, TEXT and Substrate shapes, its NWell and its Metal1 pin shapes are no longer drawn. The kit's Magic rules ignore HeatTrans and make a tap from Substrate only on P+ outside an NWell, and the KLayout deck has no rule on either (read in the kit's rule files by the reviewer).
     - minor
     - The departure is written in ``doc/layout.md`` and the README, and a stale comment in ``Drawing.draw`` was corrected.
     - This row.
     - Fixed in the project's documents.
   * - G7
     - ``nmos_activ`` changed meaning from the Activ bottom to its top.
     - A reader outside ``draw.py`` that took it as the bottom would be off by the tallest unit (reasoning only).
     - minor
     - It is now a local ``nmos_activ_top``. A search of the tree found no other reader.
     - The search, and the build of every cell.
     - Fixed.
   * - G8
     - The first strip's Metal1 keeps M1.b from the gate head by 5 nm.
     - The strip is 185 nm from the gate head's Metal1 against 180 nm, so a change of the gate offset, the strip width or the head would break M1.b on every device (checked with a space check by the reviewer).
     - minor
     - ``Drawing.mos_unit`` raises when the gate offset leaves less than M1.b.
     - ``signoff run``'s drc on every cell.
     - Fixed.

Review of the path choice
-------------------------

One fresh reviewer got the requirements, the plan, ``doc/delay_path.md`` as it stood after the study, the study circuits, the benches, ``studies/path_bench.py`` and ``studies/ramp_probe.py``. It ran schematic cases on a copy of the tree (``ramp4`` and ``ramp6`` at the sign-off and crossing corners, added capacitance on the ramp node, 40 ns runs, live code changes and a larger stand-in on ``ckb``). Rows that it reasoned and did not run say so. After P2 every row of the choice was rerun on the settled bench. A helper then resized ``ramp4`` against P1, P3 and P6 (``ramp7`` and ``ramp7b``), and the choice in ``doc/delay_path.md`` is restated on those figures.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 20 16 16

   * - ID
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - P1
     - ``ramp4``'s D has little margin to the clock's high time, and a few fF on the ramp node use it up.
     - With 5 fF added on ``s``, D at code 3 was 428 ps at tt and 414 ps at ff. With 10 fF, ``pd`` never rose at tt code 3 and the phase did not fall at tt code 2. D moves about 9.5 ps per fF at tt. At ff with wcs resistors ``pd`` at code 3 is a pulse of 3 to 20 ps and the phase misses cycles, with no added capacitance. D is longest at tt and ff for this path, not at ss.
     - serious
     - None yet. The source current and the ramp's own capacitance are to be scaled together so that wiring is a small part of the node, D judged against 400 ps at every corner and crossing, and ``pd`` required to rise a set margin before ``ck`` falls.
     - The path bench with the placed block's wiring on ``s`` at tt, ss, ff and ff with wcs.
     - Answered at schematic level by ``ramp7b``. Drawn as three subcells, its ramp node carried 36.5 fF of wiring and ``pd`` never rose after extraction, so the ramp was redrawn as one row cell (14 fF), with a 40 um source and 1.2 um banks. After extraction D at code 3 is 346 to 383 ps on the path bench. The fresh review of the drawn ramp (R13-3, R13-4) found the margin gone from ``clk`` and at slow-cold, so the row stays open as ``open:review:p1_ramp_margin``.
   * - P2
     - The path bench measured before the ramp's bias settled.
     - In 40 ns runs at ss the source's Vsg climbed from 0.555 to 0.573 V over about 20 ns. At the third edge, where the bench measured, D at code 3 was 319 ps against 287 ps settled, and the shift at code 3 read -0.09 ps/mV against +0.12 settled.
     - serious
     - The bench runs 26 ns at a 5 ps step and measures after 20 ns, and ``prairie.measure`` refuses a shift whose last two cycles differ by more than 0.01 ps/mV. Every row of the choice was rerun.
     - ``tests/test_measure_path.py::test_shift_not_settled_fails`` and the rerun in ``doc/delay_path.md``.
     - Fixed.
   * - P3
     - ``ramp4``'s positive term comes from a clamp that is still discharging the ramp when it lets go.
     - At ss code 3 ``s`` read 0.242, 0.191 and 0.180 V at 300, 400 and 450 ps after ``ckb`` rose, so the ramp starts from a level that depends on the supply by accident. Raising the clamp's threshold by 30 mV (an assumption for spread and mismatch, not a simulated figure) moved the ss shift to -0.11 to +0.41 ps/mV.
     - serious
     - None yet. A clamp that settles at every corner and code, and a positive term with a controlled coefficient.
     - A probe that ``s`` has settled within a few mV before ``ckb`` falls, and a 30-sample mismatch run of the shift at ss code 3.
     - The settling check is in ``studies/ramp_probe.py``, and ``ramp7b`` and the drawn ramp's schematic pass it (4.2 mV at ss against 5 mV). With the start settled no studied path meets the ss shift (``doc/delay_path.md``). The mismatch run is not made, so the row stays open as ``open:review:p3_clamp_start``.
   * - P4
     - The ranking counted crossing failures instead of weighing them.
     - ``ramp6`` works at ff with wcs resistors, where ``ramp4`` loses phases, and its failures elsewhere are shift misses only (run by the reviewer).
     - moderate
     - The choice is restated on the settled figures and the settling check. ``ramp6`` misses the shift at ss (+0.38 ps/mV), ``ramp4`` meets it only through its unsettled clamp and loses phases at ff with wcs, and ``ramp7b``, which settles and keeps its phases, is chosen as the best although it misses the shift at ss.
     - ``doc/delay_path.md``, Choosing the path.
     - Fixed in the document.
   * - P5
     - The probe does not show the source's current held through the ramp.
     - vdss plus 50 mV lies on the knee, where the drain current is 96 % of its saturated value, the ramp's slope at 0.5 V rose about 2 % for +50 mV of supply, and the source current still follows vdd by about 0.04 %/mV. The probe stops at the detector's switching and does not look at the clamp (run in part by the reviewer).
     - moderate
     - None yet. Compare the mean source current over the ramp between the two supply levels against a stated limit, next to P3's settling probe.
     - ``studies/ramp_probe.py`` at every corner and crossing.
     - Open, as ``open:review:p5_probe_current``.
   * - P6
     - Disabled bank nodes go below ground.
     - In live code changes at ss, tt and ff no run showed a double or missing ``pd``, but a bank node that is switched off floats and reached -0.55 V, which forward-biases its junction and turns the off switch on next to the ramp (run by the reviewer).
     - moderate
     - None yet. Hold a disabled bank node at a set level, for example with a PMOS to vdd.
     - The ``glitch`` bench on the placed block, with a probe on the bank nodes.
     - The drawn ramp drives each bank node from an inverter at all times, and the ``glitch`` bench changes its code live with an overlap of 2.9 to 3.3 % of vdd. The bank nodes are not probed, and R13-6 found D outside both codes' values when the code changes while the ramp runs, so the row stays open as ``open:review:p6_bank_nodes``.
   * - P7
     - The tap path was not given the best starved stage.
     - It used the library's switched starved stage, which the plan found in triode at ss, and units of 55 to 100 ps against the 20 ps that one point needs. The starved-unit chain never ran on the path bench (reasoned).
     - moderate
     - The conclusion is argued in ``doc/delay_path.md``: the tap path's negative shift grows by about 0.1 ps/mV a code at tt and ff, which a fixed stage after the selector cannot cancel. A bench run with ``ramp4``'s stage after the selector is still to be made.
     - ``studies/path_bench.py`` on such a variant.
     - Open, as ``open:review:p7_tap_path_stage``.
   * - P8
     - The stand-in loads of the path bench are stale, and ``ramp4`` is sensitive to them.
     - The 55 fF on ``ckb`` dates from af8a900. At 80 fF the ss shift at code 3 moved from -0.09 to +0.06 ps/mV (run by the reviewer on the unsettled bench).
     - moderate
     - None yet. The stand-ins are to be taken from the placed block's extraction before the chosen path is confirmed.
     - The path bench with the new stand-ins.
     - Open, as ``open:review:p8_stand_ins``.
   * - P9
     - Start-up and a stopped clock are not covered.
     - In the first cycles after the bias starts, D at ss code 3 was up to 60 ps longer than settled (350 against 287 ps), so the first phases after power-up at a marginal corner can run into the release. With the clock stopped low the source sinks about 66 uA into the clamp (reasoned).
     - moderate
     - None yet.
     - The ``reset`` bench with ``rst`` released soon after the supply ramp, at ff with wcs.
     - Open, as ``open:review:p9_start_up``.
   * - P10
     - The study's document contradicted itself in places.
     - The ``ramp5`` row said the run stopped at ff although each corner runs alone, a level of "about 25 mV" did not match the run, the chain section subtracted an extracted D from a schematic one, and the 150 uA estimate for the ``pd`` load was not measured.
     - minor
     - Corrected when the rows were rerun.
     - ``doc/delay_path.md``.
     - Fixed.

Review of the drawn ramp
------------------------

One fresh reviewer got the requirements, the plan, the earlier review and the netlists of the drawn ramp (``ramp_stage``, ``delay_path``, ``decoder2``, ``restore``, ``bias``, ``clkgen``) and of the tap path cell, with our figures as claims to test. It ran its own schematic ngspice decks on the cells of ``build/prairie.spice`` as they stood while the ramp was being tuned (a 40 um source and 1.2 um banks, detector NMOS 4 um), some with 14 fF added on ``s`` for the extracted wiring. Its D is taken from ``clk``. Rows that it reasoned or worked out by arithmetic say so. The detector NMOS was doubled to 8 um after these runs, and none of them was repeated on it.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 20 16 16

   * - ID
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R13-1
     - The block took the ramp before every figure that should choose between it and the tap path was measured.
     - On one lone-path bench at tt, with D from ``clk``, the ramp gave 344 / 374 / 404 / 434 ps and 302 to 307 uA, the tap path 345 / 405 / 463 / 519 ps and 481 to 504 uA. Neither meets the path's budget.
     - serious
     - Both paths are drawn and run after extraction on the same ``path`` bench (``path`` and ``path_taps``). Mismatch, the crossing corners, a live code change inside the ramp and the start-up are not run on either. The ramp's source has no dummies, though the specification names a mirror with dummies.
     - ``signoff run``, bench ``path``, and ``make study``, bench ``path_taps``.
     - Open, as ``open:review:r13_1_choice_figures``. Only the block with the drawn ramp is run under mismatch (``gaps_mc``) and at the crossings (``make crossings``). The ``path_taps`` bench now runs outside CI from ``signoff/study.toml``.
   * - R13-2
     - The current is about twice the row.
     - The source averages 117 to 140 uA and about half of it flows through the clamp while ``clkb`` is high (arithmetic). The bias takes 40 uA. The block drew 685 uA at ss, 772 at tt and 908 to 914 at ff on the schematic (run).
     - serious
     - None yet. A smaller source with banks and wiring on ``s`` scaled down with it was proposed.
     - ``supply_current`` and ``doc/current_budget.md``.
     - Open, under ``clkgen:spec:supply_current`` and ``open:study:path_current``.
   * - R13-3
     - D from ``clk`` at code 3 is past the 400 ps of the gap budget.
     - With 14 fF on ``s`` D was 429 / 458 / 488 / 517 ps at tt and 447 to 520 ps at ss (run). The gaps are met only because the phases rise late (t_r 167 to 261 ps against t_f 30 to 46 ps); with t_r within 25 ps of t_f the gap at code 3 would be below zero (arithmetic).
     - serious
     - None yet.
     - ``path`` bench (D from ``ck``), ``phases``.
     - Open, under ``open:case:d_from_sharpened_node`` and ``open:case:rise_fall_budget``.
   * - R13-4
     - The block stops at the slow-cold crossing.
     - At ss, 1.08 V and -40 C with 14 fF on ``s``, ``pd`` peaked at 0.60 V at code 2 and 0.29 V at code 3, ``phi1`` stayed high and ``phi2`` never rose (run). From 125 C to -40 C at ss, D at code 3 grew by 104 ps.
     - serious
     - None yet.
     - The crossing runs (``make crossings``, ``signoff/crossings.toml``), outside CI.
     - Open, as ``open:review:r13_4_slow_cold``. At slow_cold (ss, 1.08 V, -40 C) the block never leaves reset at codes 0 and 3, and at code 3 and 1.2 V ``pd`` peaks at 0.41 V (``doc/crossings.md``). Each failure is listed as an ``open:crossings:`` row.
   * - R13-5
     - Under mismatch the bias current sets D, and some samples stall.
     - 30 seeds at tt, code 3, 14 fF on ``s``: D 446 to 582 ps and 2 samples never raised ``pd``. At ss D was 443 to 600 ps. Sixteen operating points of the bias alone gave 9.0 to 14.7 uA (about 11 % sigma), from 1 um2 devices (runs).
     - serious
     - None yet. Larger bias and reference devices were proposed.
     - ``gaps_mc``.
     - Open, as ``open:review:r13_5_bias_mismatch``. On ``gaps_mc`` at code 3, 9 of 30 samples fail at tt, 6 at ss and 5 at ff. At tt ``pd`` never rises in 5 of them (peak 0.19 to 0.37 V, with ``phi1`` held high) and gives runts of 0.68 to 0.81 V in 4, and at ss and ff it gives runts of 0.51 to 0.83 V. ``gap12_mc`` and ``gap21_mc`` are listed.
   * - R13-6
     - A live code change moves the bank plates while ``s`` ramps.
     - At tt with 14 fF, a code stepped 150 to 400 ps after ``clk`` rose gave D of 539 to 577 ps for 3 to 0 and 380 to 430 ps for 0 to 3 (run). Overlap peaked at 2.0 % of vdd only because the phases rise late. A change from 1 to 2 may pass through 0 or 3 (reasoned).
     - serious
     - None yet. Latching the decoder's outputs while ``clkb`` is low was proposed.
     - ``glitch`` bench, which changes the code at set phases of each half period.
     - Open, as ``open:review:r13_6_live_code``.
   * - R13-7
     - The shift misses, and the ramp runs past the detector's trip point with the source near the knee.
     - ``s`` reached 0.76 to 0.83 V when ``pd`` crossed half supply, against a trip point of 0.47 to 0.52 V (runs), with 0.25 to 0.3 V across the source at ss.
     - serious
     - The detector NMOS was doubled to 8 um, which sharpens ``dlb``. The ramp probe checks saturation only up to the detector's output.
     - ``path`` and ``supply`` benches, ``studies/ramp_probe.py``.
     - Open, under ``clkgen:spec:fall_shift``, ``open:study:path_shift`` and ``open:review:p5_probe_current``.
   * - R13-8
     - The bias starts slowly.
     - After a 1 ns supply step the ramp current was zero for about 10 ns at tt and 30 ns at slow-cold, and within 1 % only at 54 and 70 ns (run). ``ibias`` carries 36 um2 of gate.
     - minor
     - None yet.
     - ``reset`` bench with a supply ramp, not built.
     - Open, under ``open:review:p9_start_up`` and ``open:review:f3_reset_at_power_up``.
   * - R13-9
     - Switching on ``s`` couples onto ``ibias``.
     - ``ibias`` ripples 43 to 72 mV peak to peak every cycle at tt, and the source current peaks at 308 to 855 uA just after the clamp fires (run).
     - minor
     - None yet.
     - None.
     - Open, as ``open:review:r13_9_ibias_ripple``.
   * - R13-10
     - The release is later than the plan's rule.
     - ``pd`` fell 97 ps after ``clk`` crossed half supply at ff, 133 ps at tt and 178 ps at ss (run). The tap path shares the restoring gate.
     - minor
     - None yet. The ``path`` bench takes the release from ``ck``, where it is within one gate.
     - ``path`` bench, ``path_release`` row.
     - Open, as ``open:review:r13_10_release_from_clk``.

Review of the plan after the second landing
-------------------------------------------

After the block was measured at review, one fresh reviewer read the requirements and the whole plan. It found five faults, and each was fixed in the plan and in the work items.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 20 16 16

   * - ID
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - T1
     - The fail-safe ended a late phase on the same ``ckb`` edge that starts the next one, so the two phases overlap.
     - ``ckb`` rising starts the next phase after t_r and would end a late phase after one gate and t_f. With t_r and t_f within 25 ps of each other the gap at vdd/2 is about 0 ps, and the lower phase peaks near half supply against 10 % of vdd. Without the fail-safe the same overlap appears for D between about 425 and 500 ps, which the stress case reaches (source halved, D at code 3 from about 340 ps to 480 ps or more). With one pull-down gate node for both phases, firing it at ``ckb`` rising also turns on the new phase's pull-down, which is R1 again.
     - serious
     - Each phase has its own pull-down gate node, and the new phase's pull-up enable waits until the other phase is under 10 % of vdd. A ramp that has not tripped when ``ckb`` rises still ends its phase then, and a late ramp shortens the next phase instead of overlapping it.
     - The stress case on the ``glitch`` bench at codes 2 and 3, with the ramp's source halved in a copy of the deck, which must show alternating phases and an overlap under 10 % of vdd, and the ``overlap`` row.
     - Partly fixed (issue 26): a clamp on ``ckb`` and the other phase's master node ends a late phase at the clock's fall; lower phase at most 5.3 % at slow-cold (``make crossings``, b68bd4a). The stress case is not written.
   * - T2
     - ``duty_error`` already misses at ss, and every cut in current makes it worse.
     - With D from ``ckb``, the landed block lies -1.3 to -2.2 points from equation (1) at ss in schematic, with t_r - t_f up to 44 ps. A bare output stage at ss (14 um pull-down, 50 fF) gave t_r - t_f of 19.0, 32.6 and 49.5 ps for pull-up stacks of 2 x 32, 2 x 23 and 2 x 16 um, drawing 158, 137 and 119 uA. Cutting the output stages by a quarter adds about 0.7 points.
     - serious
     - t_r - t_f within 25 ps at ss after extraction is an acceptance figure of every current cut, beside the fall time and the gaps. The rise and fall paths get the same number of gates from ``ckb``, and the output stages keep 110 uA.
     - The t_r and t_f figures of the ``codes`` bench (t_r from ``ckb`` rising, t_f from ``pd`` rising) and the ``duty_error`` row.
     - Open, listed as ``open:case:rise_fall_budget`` and ``clkgen:spec:duty_error``. The ``codes`` bench now measures t_r from ``ckb`` rising and t_f from ``pd`` rising, and the stretch row ``rise_fall_skew`` reads it. After extraction the means of t_r - t_f are 58 to 75 ps at tt, 94 to 134 ps at ss and 40 to 41 ps at ff, against 25 ps, and ``duty_error`` is 3.63 points at tt, 6.77 at ss and 1.56 at ff, against 2. At tt and ss t_r grows with the code (147 ps at code 0 to 190 ps at code 3 at ss), because the phase that ends late holds the other phase's enable (F2). The fix waits for the work item "The clock node and the flip-flop at their current lines" (issue 19).
   * - T3
     - The current budget left 2 uA of margin, and its layout target could not bring the wiring down to its share.
     - The schematic lines added up to 328 uA and the wiring to 70 uA, 2 uA under the row. Halving the wiring on ``ckb`` (42 fF) and ``pd`` (31 fF) alone saves 43.8 uA of the 135 to 156 uA that the wiring draws, which leaves 91 to 112 uA.
     - serious
     - Every switched net has a wiring target (``ckb`` at most 15 fF, the pull-down gate nodes at most 10 fF together, the other nets at most 25 uA together), reported per net on every extraction. The schematic lines are re-cut to 323 uA, which leaves about 17 uA of margin after extraction.
     - The per-net report of ``studies/current_budget.py`` and the ``supply_current`` row.
     - Open, under ``clkgen:spec:supply_current`` and ``open:study:path_current``. The per-net report waits for the work item "The block in flipped rows" (issue 17), and the re-cut lines for "The clock node and the flip-flop at their current lines" (issue 19). Neither is built yet. ``studies/current_budget.py`` splits the schematic block's current by part and gives C V f of the phase and ``clk2`` loads, but reports no wiring capacitance or current per net, and its lines are still those of the earlier budget of about 350 uA.
   * - T4
     - Switching the ramp source at its gate puts the gate's charge on the bias line every cycle.
     - A PMOS source at L = 0.5 um carries 0.27 to 0.33 fC of gate charge per uA. The ramp needs at least 112 uA (40 fF to a trip point near 0.56 V in 200 ps), so 31 to 37 fC a cycle. Without decoupling the line jumps by about 0.3 V, and 80 mV already stalled the divider. Holding it to 10 mV takes 3.1 to 3.7 pF (550 to 650 um2), and an active buffer needs about 300 uA.
     - serious
     - The gate that sets the current stays on the bias line, and a switch between the source and the ramp node, driven from ``ckb``, interrupts the current outside the ramp. Any decoupling counts in the area.
     - The ramp probe's figures for the source's saturation through the ramp and for the bias line's ripple (at most 10 mV a cycle), at every corner and crossing.
     - Open, under ``open:review:r13_9_ibias_ripple`` and ``open:review:p5_probe_current``. It waits for the work item "A delay path that trips at every crossing and mismatch sample, a pull-down gate node a phase, and a quarter of the path's current" (issue 18), and nothing of it is built yet. The drawn ramp's source still conducts at all times. ``studies/ramp_probe.py`` checks the source's saturation up to the detector's switching and the clamp's settling, but gives no ripple figure for the bias line.
   * - T5
     - Redrawing the leaf cells after the path is reworked would tune the path twice.
     - Every landing passes LVS, so each change to the circuit lands on the sparse layout, where the ramp node carries 41 to 49 fF of wiring. A source sized for the dense node (about 62 fF) lands on about 84 fF, and D at code 3 rises by about 35 % to about 470 ps at slow-cold. The redraw then moves the duty steps and the shift after they were tuned.
     - serious
     - The leaf cells are redrawn and the block is placed in flipped rows before the path is reworked, and the extracted node capacitances are carried into the path's schematic study.
     - The order of the work items, and the node capacitances in the closing figures of the layout work item.
     - The order is set in the work items, where "Leaf cells that abut" (issue 16) and "The block in flipped rows" (issue 17) come before the path's rework (issue 18). The leaf cells are redrawn in row cells: by ``signoff extract`` at 8a99c7b the ramp node ``s`` carries 10.8 fF of wiring in ``clkgen`` (14.8 fF at 3113589), ``ckb`` 32.1 fF (45.1) and ``pd`` 13.9 fF (22.4) (``doc/layout.md``). In the flipped rows of 3d7a7f2 the wiring report gives 11.2 fF on ``s``, 29.8 fF on ``ckb`` and 13.2 fF on ``pd`` (``doc/current_budget.md``), the node capacitances for the path's rework.

Review of the row-cell generator
--------------------------------

The leaf cells are drawn by the row-cell generator (``prairie/rowcell.py``, ``doc/layout.md``). One fresh reviewer got the requirements, the plan and the diff from 3113589 to a8a847c. It built the views, ran signoff's drc, lvs, pex and lef on the project's cells and on nine probe cells that it added in its own copy of the tree (narrow fingers, one input at two gate lengths, 40 fingers, 16 pins, an NMOS-only cell, resistors, a flipped first tier), extracted ``dcvs_ff_out`` once with ``parasitics = "rc"``, and read the GDS and the tier plans with small scripts. Where a row below was reasoned and not run, it says so. Every fix below was made at 7809011.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 20 16 16

   * - ID
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R16-1
     - Folding a device added fingers until the width divided on the 5 nm grid, which can take fingers of 5 nm or under 300 nm.
     - ``split_width(1145, 1140)`` gave 229 fingers of 5 nm, and 1175 nm gave five of 235 nm. An inverter with a 1.165 um NMOS failed drc with 233 Act.a errors and still passed lvs (run by the reviewer).
     - serious
     - A device folds into equal fingers of at least 300 nm (or its own width) within three more than the least count, or the drawing stops and names the nearest width that folds.
     - ``tests/test_rowcell.py::test_every_width_folds_exactly_or_is_refused`` over every width from 150 nm to 20 um.
     - Fixed. No device of the library changes.
   * - R16-2
     - The upper rail of a two-tier cell reached its pin only through the router's wiring.
     - In ``dcvs_ff_out`` the upper ``vss`` rail, which carries the phi2 pull-down, met the pin through one Metal2 column of about 10 um and one Via1 at each end. Magic's rc netlist gave 30.4 ohm from the port to MNP2's sources against 7.4 ohm to MNP1's (run by the reviewer). About 55 mV of ground bounce on phi2 alone at 2.5 mA was reasoned, not simulated.
     - serious
     - Every rail is a shape of its supply pin, one LEF pin with a rectangle a rail, and the placer gives each rail a supply column to the channel on its own side.
     - ``tests/test_rowcell.py::test_leaf_lef_sizes_are_whole_tiers_with_rails_on_the_edges``, and signoff's lef and lvs on every cell.
     - Fixed. The rc extraction of ``dcvs_ff_out`` was not rerun after the fix.
   * - R16-3
     - The outline was the bounding box, so the N-well overhang and route nodes on the edge rows moved the rails off the edges.
     - LEF heights of 6.21 um for single tiers, 12.025 and 12.05 um for two, and a ``vss`` pin from 0.025 to 0.385 um (run by the reviewer).
     - moderate
     - A row cell is placed and written to LEF by its outline of whole tiers. Wiring is clipped to the outline, and only the N-well reaches past it.
     - The same LEF test.
     - Fixed.
   * - R16-4
     - A gate contact was kept clear only of other nets' poly.
     - One input at l = 2 um on the NMOS and 0.5 um on the PMOS put the PMOS pad 115 nm from the NMOS bar, and drc failed Gat.b (run by the reviewer).
     - moderate
     - A contact place is kept clear of all poly outside its own joined part.
     - ``tests/test_rowcell.py::test_one_input_at_two_gate_lengths_keeps_gat_b``, a space check of 180 nm on the drawn poly.
     - Fixed.
   * - R16-5
     - A resistor's height was not checked against its bay, and its bay cut only its own tier's N-well.
     - An rppd of 4 um made a cell 6.37 um tall, and under a flipped tier it failed pSD.b and EXTB.c (run by the reviewer).
     - moderate
     - A resistor taller than the bay (3.88 um) or in a cell of more than one tier stops the drawing with its reason.
     - ``tests/test_rowcell.py::test_resistors_that_do_not_fit_are_refused``.
     - Fixed. ``bias`` has one tier and its resistors fit.
   * - R16-6
     - Matched devices no longer saw equal diffusion edges.
     - ``source_mirror`` went from 20 equal islands to five, with the reference on an island end, and ``pair_n`` (ABBA ABBA) to one island with two of A's fingers at its ends and none of B's. The source tier of ``ramp_stage`` has the reference in the middle but no dummies, so 2 of its 20 source fingers stand at island ends. No extraction carries diffusion edges, so no bench shows it (reasoning and a count of islands by the reviewer).
     - moderate
     - The units of a cell with its own matched arrangement (``pair_n``, ``xpair_p``, ``source_mirror``) keep diffusion of their own, as before the change. Dummies for the ramp's source come with the bias and source sized for matching (issue 18).
     - ``tests/test_rowcell.py::test_matched_units_keep_diffusion_of_their_own``.
     - Fixed for the pair and mirror cells. Open for ``ramp_stage`` as ``open:review:r16_6_ramp_source_dummies``.
   * - R16-7
     - One gate contact fed a whole device through a minimum poly bar, often from its end.
     - In ``dcvs_ff`` MPC1 (``ck``, 16 fingers) was contacted at one end of a 7.65 um bar, about 412 ohm at 7 ohm/sq, and the far finger was reasoned to lag by 12 to 14 ps. Magic gives the bar no resistance, so no run shows it.
     - moderate
     - The gates of a part are taken in runs of at most eight slots, each with its own contact on the middle half of the run, so no finger is more than six fingers of bar (about 165 ohm) from a contact.
     - ``tests/test_rowcell.py::test_long_devices_get_a_contact_every_run``.
     - Fixed to the bound above. The remaining bar resistance is not extracted, as in G2.
   * - R16-8
     - The GDS grew against the 50 KB target.
     - ``clkgen.gds`` went from 79.8 to 97.6 KB and ``delay_path_taps.gds`` from 67.2 to 82.4 KB, mostly one instance a Via1 and gate contact and route polygons of many corners (run by the reviewer).
     - moderate
     - Strips and fingers are arrays of one cell, cell names are short, and the figures are recorded in ``signoff/pending`` and ``doc/layout.md``. The rest goes with the placement in flipped rows (issue 17).
     - ``tests/test_views.py::test_every_view_under_50kb``.
     - Open, as ``open:test:clkgen_gds_size`` and ``open:test:delay_path_taps_gds_size``.
   * - R16-9
     - Some comments claimed what the code did not do.
     - The contact places' docstring, "clear of the N-well" for resistors, ``first_flipped`` after the shift by the bounding box, and a retry with wider breaks on cells that have none (read by the reviewer).
     - minor
     - The comments are corrected, and a cell without diffusion breaks is not planned again.
     - This row and the tests of R16-3 to R16-5.
     - Fixed.

Review of the block in flipped rows
-----------------------------------

The block is placed by the new placer (``prairie/place.py``, ``doc/layout.md``). A first fresh review was made on the issue, the plan and a summary of the intended design before the placer was written, and its report was lost when the machine that held it was shut down. One fresh reviewer then got the same brief again after the work: the requirements (issue 17 and the locked specification), the plan, the earlier reviews and a summary of the design as built, with no code. It read the kit's rule tables and reasoned every case by hand; it ran nothing. The rows below are its findings in its order, and the status column gives what we ran against each.

.. list-table::
   :header-rows: 1
   :widths: 4 16 22 6 20 16 16

   * - ID
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R17-1
     - The ramp node is kept clear by a toll, not by a rule.
     - A clock route beside the ramp node on the next track pays no toll and couples about 0.085 fF/um. ``clk2`` and ``clk2_b`` toggle as the ramp starts, so a 10 um run beside ``clk2`` would move D by about 9 ps in alternate cycles, about 0.9 points between the phases (reasoning).
     - high
     - A keep-out around the ramp node and the detector input on the routing layers, with the router failing where no route exists, and the quiet set open to more nets.
     - ``studies/coupling.py`` on the extracted ``clkgen`` against ``ramp_stage`` alone.
     - Open, under ``open:review:f12_coupling_onto_the_path``. At 3d7a7f2 the block adds 0.30 fF of clock coupling onto ``s`` (0.13 fF from ``ckb``, 0.12 fF from the stage's own output ``dlb``, 0.04 fF from ``clk``), a worst step of 7.9 mV at code 0 over the least 44.9 fF of ``s`` by an AC run, and 3.6 fF from ``ckb`` onto ``dlb`` (``doc/layout.md``, Coupling onto the ramp node). The toll stays; no keep-out is drawn, and no router test of a net forced over a quiet node exists. The study fails on a netlist without the victim, not on one without any coupling capacitor.
   * - R17-2
     - The block's GDS is 91 KB against 50 KB.
     - Every cell's file with its hierarchy must be under 50 KB (reasoning on the size given).
     - high
     - A census by layer and kind, one shape a straight run, one cell a stack kind, arrays along the rails.
     - ``tests/test_views.py``.
     - Open, under ``open:test:clkgen_gds_size``. A census of ``build/gds/clkgen.gds`` at 3d7a7f2, writing each cell's own shapes alone, gives 58 cells, 655 instances and 56.4 KB of shapes, so the instances take most of the other 34 KB. ``dcvs_ff_out`` has 17.4 KB of shapes and 207 instances, ``bias`` 7.0 KB and 83, ``ramp_stage`` 6.9 KB and 79, the block's own placement 6.4 KB and 105, ``rsync`` 5.4 KB and 68, and the two resistor PCells 7.2 KB. The routes are merged per layer and the stacks are one cell placed by reference already. ``clkgen.gds`` is 90.9 KB and ``delay_path_taps.gds`` 80.1 KB.
   * - R17-3
     - The lone delay path no longer has the block's layout.
     - The ``codes`` deck's lone path and the block's path carry different wiring on the ramp node, ``ckb`` and ``pd``; each fF on the ramp node moves D by about 1.6 %, about 0.2 points of duty (reasoning).
     - high
     - D also measured inside the extracted block, and the lone path held to it within 5 ps.
     - The ``codes`` bench.
     - Open, under ``open:review:r17_3_lone_path``. The ``codes`` bench also measures D of the block's own path (``d_blockN_ps``). A lone copy made of the block's extracted leaf cells of the path, without the routes between them, gave a block D longer by 10.6 to 15.0 ps in the sign-off run of 3d7a7f2 (1.4 to 1.7 ps in the placement before), and it made ``duty_error`` read 1.97 points at tt, which flattered the block. The copy is again ``delay_path`` drawn alone, and on the flipped rows the block's D is longer by 3.2 to 4.9 ps at every code and corner (``signoff sim`` of ``codes`` on db01c96 with that copy), within the 5 ps asked for but not measured against the reviewer's 0.5 fF comparison of the nodes.
   * - R17-4
     - One single-cut stack may feed a rail piece that carries an output stage.
     - A single-cut stack of four cuts is about 36 ohm; an output stage's 1.5 to 2 mA peak through one would drop 54 to 72 mV on the edge being timed. The benches read an extraction without supply resistance (reasoning).
     - high
     - Stacks sized for each rail piece's peak current, both spines near the output stages, and the benches rerun with the extracted supply resistance.
     - The IR-drop run (``studies/ir_drop.py``), which fails on a netlist whose supplies are not split into pieces.
     - Open, under ``open:review:f13_supply_resistance``. The IR-drop run on the layout of 3d7a7f2 (``phases`` at ff, 1.2 V, code 3, ``signoff/ir.toml``) gives at most 29.9 mV on ``vdd`` at a peak of 4.06 mA and 23.4 mV on ``vss`` at 3.59 mA, over 95 and 190 pieces of the two nets, each piece's worst instant. The study fails when the supplies are not split into pieces. The stacks were not resized, and ``phases`` and ``codes`` were not rerun with the supply resistance.
   * - R17-5
     - Clocked cells abut the starved stage and the bias, and the bias line is not quiet.
     - ``IN`` (the clock buffer) abuts ``PATH/ST`` and ``SYNC`` abuts ``PATH/BIAS``, sharing rail pieces and leaving cross-boundary coupling that the toll does not see; the bias line allows about 0.9 fF from a full-swing net for 10 mV of ripple (reasoning).
     - high
     - A tie column with shields between the clocked cells and the path, the bias line and the detector output in the quiet set.
     - The coupling report extended to the bias line, and the bias ripple on the extracted block.
     - Open, under ``open:review:r17_5_path_neighbours``. The floorplan is unchanged and no shield column is drawn. The coupling study gives ``ckb`` 0.35 fF and ``clk`` 0.04 fF onto ``s``; no coupling figure or ripple run was made for the bias line on the extracted block.
   * - R17-6
     - The wiring of ``ckb`` and the pull-down gate nodes is left to the routing order.
     - T3's targets (``ckb`` at most 15 fF, the pull-down gate nodes at most 10 fF) are missed if ``ckb`` is routed late across the block (reasoning).
     - medium
     - Route ``ckb`` and ``pd`` first at double space, with ``IN`` in the middle of its sinks, and try a four-row floorplan.
     - ``python3 studies/current_budget.py wiring``.
     - Open, under ``open:review:t3_wiring``. At 3d7a7f2 ``ckb`` carries 29.81 fF (32.12 at 28099d2), ``pd`` 13.21 fF (13.92), the other switched nets 68.0 uA (65.7) and all of them 119.7 uA (121.0) against 15 fF, 10 fF, 25 uA and 60 uA (``doc/current_budget.md``). Most of ``ckb``'s wiring is inside the leaf cells that it drives, so the routing order alone cannot reach 15 fF.
   * - R17-7
     - Paired nets are not routed as pairs.
     - ``phi1`` and ``phi2``, and ``clk2`` and ``clk2_b``, are routed one at a time; 3 fF more on one phase costs about 2 ps of fall time on it alone (reasoning).
     - medium
     - Route each pair together with equal layers, lengths and neighbours.
     - The wiring table of each pair.
     - Open, under ``open:review:r17_7_paired_nets``. At 3d7a7f2 ``phi1`` carries 16.40 fF and ``phi2`` 14.90 fF (1.50 fF, 10 % apart), ``clk2`` 3.80 fF and ``clk2_b`` 2.17 fF. Pairs are not routed together.
   * - R17-8
     - The mirror is split across two cells, two wells and free turns.
     - The reference in ``PATH/BIAS`` and the source in ``PATH/ST`` stand 14 um apart in different wells, and a turn may reverse one half (reasoning).
     - medium
     - The reference, the source and their dummies in one matched cell of fixed orientation.
     - ``gaps_mc`` at code 3, and the extracted ramp-to-bias current ratio.
     - Not taken as stated. The 1 : 10 mirror of the ramp has its reference and its source in the upper tier of ``ramp_stage``, one cell, one well, which turns as a whole; ``bias`` only makes ``ibias``. Its lack of dummies stands under ``open:review:r16_6_ramp_source_dummies``.
   * - R17-9
     - The area row leaves the list with 454 um2 left for the path rework.
     - Once ``clkgen:spec:area`` leaves the list, any later miss fails CI, and the path rework adds devices and possibly decoupling of the bias line (550 to 650 um2, T4) (reasoning).
     - medium
     - The closing note gives the leaf cell area, each row's fill and the ring, and the floorplan keeps a reserve.
     - The ``area`` row.
     - Figures given in ``doc/layout.md`` (Area): 1545.8 um2, of which leaf cells 1170.1, empty row ends 84.7 and the ring, spines and stubs 291.0. The row leaves the list, so the path rework must stay within 2000 um2 or fail CI; the empty row ends are the reserve.
   * - R17-10
     - The LU.b measurement can pass on the ring and on fill.
     - On a block 24.7 um tall every point is within 12.4 um of the ring, so the rows' own ties are never tested; uncontacted Activ fill could count as a tie (reasoning).
     - medium
     - Count only contacted ties, measure every point, and report the block with its ring removed.
     - ``tests/test_lu_b.py`` and ``make checks``.
     - Fixed. ``prairie.checks.lu_b`` counts pSD Activ outside NWell with a Cont under Metal1 only (cases ``floating_tie`` and ``bare_tie`` fail), measures the Euclidean distance from every point (case ``hand``, 15 um, and the just-past case at 20.1 um), and runs on every cell. On the ``guard_ring_removed`` copy of 3d7a7f2 ``clkgen`` measures 2.330 um, as with the ring, so the rows' ties set the figure.
   * - R17-11
     - The layout faults are written against fixed geometry.
     - A strap at fixed coordinates may short other nets or none once the routes move (reasoning).
     - medium
     - Each layout fault names its nets and acts on the routed shapes.
     - signoff's ``faults`` check.
     - Fixed. ``phi1_short_clk2`` joins the drawn pin stubs of ``phi1`` and ``clk2`` past the outline, and lvs reports ``the ports phi1 and clk2 are shorted``; ``guard_ring_removed`` leaves the declared rings out of the drawing and the guard-ring check reports the open ring. Both were run on patched copies of 3d7a7f2. The mirror drain open is not planted yet (``open:fault:mirror_drain_open``).
   * - R17-12
     - The router and the placer need determinism, count limits and a new time estimate.
     - Iteration over strings in a set would change the routes with the hash seed, and a met row could flip between CI runs (reasoning).
     - medium
     - Nets ordered by name, ties broken by insertion count, count limits, and CI timed again.
     - A build with two hash seeds compared.
     - Checked by a run: ``make views`` with ``PYTHONHASHSEED=0`` and ``1`` on copies of 3d7a7f2 gave every one of the 22 GDS files geometrically equal (KLayout's ``LayoutDiff``), and equal to the main build. The fixed point and the router are limited by count. No committed test repeats the comparison. CI's time is in ``doc/ci_budget.md``.
   * - R17-13
     - The router's rule model on a half-pitch grid.
     - Lone via landings under Mn.d, wide merged lines under Mn.e, cells off the grid, and antennas on long routes to small gates (reasoning).
     - low
     - Model each rule in the router and snap cells to the 255 nm grid.
     - drc on the block.
     - Fixed but for antennas. No Via3 is placed on a pin's own node, cells are whole slots wide from a first strip at 510 nm, and signoff's drc passes on every cell at 3d7a7f2. signoff does not run the antenna rules, and no own antenna check exists; listed as ``open:review:r17_13_antenna``.
   * - R17-14
     - The LEF supply pins and pin access.
     - A ``vss`` pin on the ring's Metal1 lets a top-level router return the block's current through the ring (reasoning).
     - low
     - Supply pins on Metal5 only, and the LEF obstructs Metal1 to Metal5 over the rows.
     - signoff's ``lef`` check.
     - Fixed. The ``vss`` pin is on the Metal5 spine alone, and the ring carries a label without a pin for the guard-ring check and LVS. The LEF's obstructions cover Metal1 to Metal5 over the block and leave the pin stubs open. Checked by signoff's ``lef``, ``lvs`` and ``drc`` and by ``make checks`` on the change.
