Design review
=============

We keep here the findings of the review of the plan. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so.

The library core and the delay path are built:

- units, the description dataclasses and the kit facts
- the SPICE writer, the drawing with SG13_dev PCells and the LEF writer
- the inverter and the matched and cross-coupled pair primitives
- the LEF-order check
- the Makefile, CI and the sign-off configuration
- the delay path and its cells, the ``path`` and ``bias_start`` benches, ``prairie.duty`` and ``prairie.measure``

The flip-flop, the block's benches, the guard ring and the top cell do not exist yet, so most rows below are marked not built yet.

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
     - Built as ``pd = NOR(dlb, clkb)`` from the buffer's inverted node. The ``path`` bench measures the release at 0.15 to 0.22 gate delays, the latest code at each corner (doc/delay_path.md). The ``duty_error`` and ``duty_monotonic`` rows wait for the block.
   * - R2
     - The flip-flop's rise and fall skew goes straight into ``duty_error``, because the duty moves by (t_f - t_r) / 2 ns and 2 points are 40 ps.
     - At ss with a 333 ps clock edge and a 2 x 8 um pull-up stack, t_r was 155 to 182 ps against t_f of 28 to 40 ps (-5.7 to -7.7 points). A 2 x 32 um stack met 2 points, but a 10 um pull-down then fell in 39 ps before wiring.
     - serious
     - One sharpened clock node drives the master, the slave and the delay path. Rise and fall delays t_r and t_f are budgeted within 25 ps of each other at every corner, and the stack and a pull-down of about 14 um are sized together at ss.
     - t_r and t_f per corner in the flip-flop study, and the ``duty_error`` and ``fall_time`` rows.
     - not built yet
   * - R3
     - An asynchronous reset release gives a short pulse or the wrong first phase.
     - A release in the ``clk``-low half started a phase at once through the transparent slave, up to 500 ps short. With ``clk2`` held low, ``phi2`` came first after every release.
     - serious
     - The release is retimed to a rising edge of ``clk``, where the master first sets ``clk2`` high, so ``phi1`` comes first.
     - The reset bench, with releases in mid-half and within 20 ps of each ``clk`` edge, and the ``reset_align`` row.
     - not built yet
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
     - Only the LEF-order check exists, and ``make checks`` runs it on every built cell, the delay path's cells included. The guard-ring, LU.b and wide-metal checks and the fault are not built yet.
   * - R6
     - The current budget counted only the phase loads.
     - At 1.2 V the output stage with a 2 x 32 um stack and 50 fF drew 150 uA, not 60 uA. At ff a release 50 ps late raised it to 182 uA and 100 ps late to 278 uA, and the total came to 414 uA against 400 uA.
     - serious
     - The budget is re-based on the simulated stage, about 350 uA in total and worst at ff. The release must be on time at ff.
     - The ``supply_current`` row at ff and the release delay in the delay path study.
     - The bias and its mirror reference draw about 39 uA against the 30 uA line (N8). The block's current is not measured yet.
   * - R7
     - The CI time was half of what the plan's own scaling gives.
     - A 100-transistor deck over 64 ns took 81 to 86 s at a 1 ps step, so 24 phases runs need about 32 core-minutes. With the pull-down fault rerunning ``fall_time`` at 12 points the total was about 115 core-minutes, 58 minutes on 2 cores.
     - serious
     - A 5 ps step (19 s for the same deck) for benches judged by interpolated edges, checked once against a 1 ps run within 1 ps. A re-based table of about 81 core-minutes, with named cuts that never touch corners, samples, codes or rows.
     - The first bench issue times one extracted run of each bench. CI prints its wall time.
     - One extracted ``path`` run (12 transients at a 1 ps step) took 89 s of one core. The other benches and the re-based table are not built yet. CI prints its wall time.
   * - R8
     - The top's GDS goes over 50 KB.
     - At about 64 bytes a rectangle, one row of single contacts around the ring is about 30 KB and each PCell variant adds 1.5 to 6.4 KB, so ``clkgen.gds`` reached about 58 KB before any wire.
     - serious
     - Contact and via rows are placed as arrays of one small cell, few PCell variants are used, and GDS is written without context information.
     - ``tests/test_views.py::test_every_view_under_50kb``, which holds every built view of every cell under 50 KB.
     - Every cell but ``delay_path`` is under 50 KB. The flat ``delay_path`` is about 86 KB, a known miss in ``tests/test_views.py`` listed as ``open:test:delay_path_gds_size``. The top cell is not built yet.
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
     - not built yet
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
     - not built yet
   * - R13
     - ``duty_reach`` was described at tt only.
     - The locked row runs at tt, ss and ff, so the plan's text and the limits disagreed.
     - minor
     - The plan now says every corner.
     - The ``duty_reach`` row of the codes bench at every corner.
     - not built yet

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
     - not built yet, listed in ``signoff/pending``
   * - C2
     - A block whose duty hardly changes with the code passes every binding row.
     - D of 200, 201, 202 and 203 ps gives 35.00 to 35.15 % duty, monotonic and on equation (1). Only the stretch row ``duty_reach`` looks at reach, and at the top code alone.
     - serious
     - A project row ``duty_step`` for the least duty step between neighbouring codes, for both phases at every corner, of at least 1 point (20 ps of D). It stands in the sign-off configuration as a stretch row until the codes bench exists, and then turns binding.
     - That project row, from the codes bench.
     - not built yet, listed in ``signoff/pending``
   * - C3
     - The divider cannot start from two low phases.
     - The master's inputs are the phases. In reset both are low with ``clk2`` low, so at the first rising edge the master holds ``clk2`` low and ``phi2`` comes first. Forcing only the master in reset and letting ``phi2`` pulse passes ``reset_align`` and ``overlap``, while ``phi2`` clocks the front end during reset and no row reads it.
     - serious
     - A device sets the master at the first rising edge after release. The reset bench also counts any high level on ``phi1``, ``phi2`` or ``clk2`` while ``rst`` is asserted.
     - The reset bench with its count of high levels during reset, and the ``reset_align`` row.
     - not built yet, listed in ``signoff/pending``
   * - C4
     - D includes the clock buffer, while t_r is budgeted from the sharpened node.
     - D runs from the ``clk`` port to ``pd`` with the buffer inside. Joined, the duty at ss would lie 164 ps / 2 ns = 8.2 points below equation (1), 6.2 at tt and 4.7 at ff, against a limit of 2.
     - serious
     - D and t_r are both measured from the sharpened node, in the studies, ``prairie.duty`` and the codes bench. The lone path is driven through an identically loaded buffer, and ``fall_shift`` stays measured from the ``clk`` port.
     - The ``duty_error`` row of the codes bench and the delay path study.
     - not built yet, listed in ``signoff/pending``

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
     - Open, listed as ``open:layout:delay_path_area`` and ``open:test:delay_path_gds_size``.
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
     - Not built yet, listed under ``open:case:d_from_sharpened_node``.
   * - N8
     - The current budget is short.
     - The bias and its reference draw about 39 uA against 30 uA, and the buffer at 90 fF drew 136 uA at tt (arithmetic and one run).
     - minor
     - Not re-based yet.
     - ``supply_current``.
     - Open, listed as ``open:review:n8_current_budget``.
   * - N9
     - Splitting the mirror into two-finger units spoils its ratio.
     - A one-finger reference beside two-finger outputs has other diffusion edges (reasoning only).
     - minor
     - ``current_mirror`` now draws equal one-finger units with the reference in the middle.
     - ``tests/test_primitives.py``.
     - Fixed in the standalone mirror cell. The flat ``delay_path`` still draws it in device order, listed as ``open:review:n9_mirror_in_flat_path``.
