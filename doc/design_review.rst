Design review status
====================

The design review of the architecture found thirteen faults (F1 to F13) in the
plan. The table below gives, for each of them, the failing case, what the
project did about it and the test or run that covers it. A fault that is not
built yet names the stage that builds it and the rows of ``signoff/pending``
that hold it, and CI prints that list on every run. Every figure below was
measured on sky130hd at the tt corner unless it names another kit or corner.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - The kits index three-state tables by the whole net capacitance, the
       output's own pin included, while the plan placed that index as the
       external capacitor. Every three-state table was therefore about 28%
       slow at its first load column.
     - high
     - Fixed. The deck places an external capacitor equal to the index less
       the pin's own driver-off capacitance of that edge, and an index below
       that capacitance is refused. The extracted Z pin of ebufn_2 holds
       5.22 fF rising and 4.77 fF falling, and both exceed the kit's first
       index of 3.2537 fF. For this reason ``grids/sky130hd.toml`` raises
       every load below Z's own capacitance to it, so the first load is
       5.3 fF on ebufn_2 and 2.9 fF on einvp_1. The arcs check of ``signoff``
       still places the index as the external capacitor, so its delay and
       slew items on three-state outputs stand in ``signoff/pending`` under
       ``tool:`` rows. The own unseen-point check (``imzed check``) stands in
       for them.
     - ``tests/test_direct_runs.py`` runs the hand-written deck
       ``tests/cases/ebufn_2_direct.sp`` at a slew of 0.0531329 ns and loads
       of 5.3 and 10.6732 fF. Its external capacitors are fixed values
       written into the deck, with the subtraction shown in its comments, so
       they do not depend on the flow's own arithmetic. It covers the data
       and enable arcs on both edges with a bound of 3%, and the largest
       error measured is 1.6%. The same deck
       with the full index as the external capacitor misses the A to Z
       delays by +30.3% and +10.8%, and the test requires that miss. The
       errors are printed by ``python -m pytest -s tests/test_direct_runs.py``.
       The reference check of ``signoff`` gives
       ``kit_median_error_tt_extracted_pct`` = 9.501 (from
       ``signoff run signoff/sky130hd.toml``).
   * - F2
     - A fixed 10 kΩ pull resistor can hold an enabled output well away from
       its rail, so the disable measure times a level that is no logic level.
       With 1 kΩ the output never crosses and the whole cell is lost.
     - high
     - Built. The resistor is chosen for each cell and corner from a DC
       operating point, as the smallest of the 1, 2, 5 series that keeps the
       enabled output within 10% of VDD of its rail at both levels. At tt
       this gives 50 kΩ for ebufn_2 (driven levels 0.050 V and 1.646 V) and
       100 kΩ for einvp_1 (0.050 V and 1.651 V). A run whose output sits
       further than 10% of VDD from its rail before the edge is refused, and
       a failed measure fails only its own arc.
     - ``tests/test_pull.py`` tests the choice just past 10% on either level
       and with the worst state in either order, and plants a 100 Ω
       resistor on ebufn_2 in ngspice, which must be refused (it holds the
       driven 0 at 1.765 V). ``tests/test_disable_direct.py`` compares one
       disable point per edge with a hand-written deck. The convention is
       studied in ``doc/disable_convention.rst``.
   * - F3
     - OpenSTA's ``read_sdf`` annotates only the first and last value of a
       triple. A writer that puts the wrong corner in the typical slot still
       passes the read-back.
     - high
     - The project's own reader will compare every slot with ``report_dcalc``
       on the Liberty of that slot's corner. OpenSTA will read the file once,
       with ff as minimum and ss as maximum.
     - Built. ``imzed sdf slots`` compares every slot of the written file,
       read by the project's reader, with ``report_dcalc`` on its own
       corner's libraries: min with ``-min`` on fast, typ with ``-max`` on
       typical, max with ``-max`` on slow, within 0.5% or 0.1 ps. The fault
       ``sdf_typical_from_fast`` of ``signoff/sg13g2.toml`` writes typ from
       the fast corner and fails the typ parts; ``tests/test_sdf_writer.py``
       holds the bound on both sides, unordered triples in both orders, a
       part without a report, and a missing slow library that fails the max
       parts alone.
   * - F4
     - OpenSTA ignores a bus SPEF that holds capacitance without resistance
       and gives no warning. A SPEF with resistance adds its capacitance on
       top of the pins, so the writer and ``report_dcalc`` disagreed by 59% to
       67%.
     - high
     - The bus wire capacitance will be set with ``set_load`` in the SDC. The
       writer will add every pin on the net to it, the driver's own pin
       included, as OpenSTA does.
     - Built. The writer sums every pin on the net, each driver's own
       three-state pin included, with the net's and the port's
       ``set_load``, per output edge. ``tests/test_sdf_writer.py``
       (``test_one_slot_by_hand``) works the load out pin by pin and
       interpolates the Liberty table by hand, and the slot check agrees with
       ``report_dcalc`` on every slot of both kits' bus designs.
   * - F5
     - ``write_path_spice`` needs a subcircuit for every X card, the kit's
       device subcircuits included, and those exist only inside the model
       library. No path deck could be written.
     - high
     - The subcircuit file will be assembled at run time in ``build/`` with
       the device wrappers of the corner's model section. Release 2 will
       prove this on one path first.
     - Built. ``imzed.paths`` gives ``write_path_spice`` stubs of each cell's
       port list, because its scanner reads the line after each X card as
       a subcircuit name, and puts the characterised netlists and the
       corner's model lines in the deck. OpenSTA 3.1.0 stops with a
       segmentation fault on three-state arcs, so enable paths are played on
       the data path's deck (``imzed:sdf:enable-path-decks``).
       ``python3 -m imzed.paths`` plays 14 sky130hd and 48 SG13G2 paths in
       CI; ``tests/test_paths.py`` keeps the crash as a case.
   * - F6
     - The path decks contain only the input pins beside the path. The 14 fF
       of the disabled drivers on the bus was missing (about 190 ps on a
       250 ps stage), and nothing held the bus at the other rail before an
       enable edge.
     - high
     - Each path deck will be completed with the other bus drivers, disabled,
       and a switch that holds the bus at the other rail until 100 ps before
       an enable edge.
     - Built. Every deck gets the other drivers, switched off with their
       data inputs at the level that would drive the rail the bus leaves,
       the bus's and the output's ``set_load``, and for an enable path the
       hold switch. Every listed path is within 10% of its stages added up.
       The fault ``paths_without_other_drivers`` of ``signoff/sky130hd.toml``
       drops the drivers, and d0_y_fall, which it plays, then misses by 38%.
   * - F7
     - Refining the grids tests about 120 midpoints per 7x7 table, so the
       69 arc-corners of Release 1 took about 61 minutes on two cores, more
       than the 60 minutes that CI is allowed.
     - high
     - Built. ``imzed refine`` runs outside CI and commits its grids in
       ``grids/sky130hd.toml`` and ``grids/ihp-sg13g2.toml``, and CI
       measures on the committed grids without searching. At tt it added 4
       index values to einvp_1's A to Z table (two passes), 5 to its enable
       table (three passes) and 2 to ebufn_2's disable table (two passes).
       A table refined to the end is not refined again, and none gets more
       than six passes (three before J1). Even on the committed grids the
       whole of Release 1 does not fit the CI budget, so CI characterises
       the sample of ``.ci/sample.toml`` (every cell at every written
       corner) and ``signoff`` judges the committed libraries, as the
       architecture plan, section CI and budgets, allows.
     - ``tests/test_refine.py`` tests the choice of midpoints on tables whose
       corners all differ, cases just past 5% and 2 ps, and a table that
       still misses after six passes, which is left out. The CI wall time
       is recorded in the closing note of each stage.
   * - F8
     - A transient on the pin with the driver on measures contention current
       (ebufn_2 at tt gave -127 fF to +384 fF depending on A). The finding
       about driver-on capacitance either never fired or followed the ramp
       speed.
     - high
     - Built. The driver-off charge is integrated until the node settles,
       and the audit takes a driver-off AC figure at 21 bias levels over the
       swing for every data-input state. The driver-on figure is the charge
       of an ideal 1 ns ramp against the enabled driver, kept apart as
       evidence (ebufn_2 at tt: +157.3 fF at A=0 rising, -48.2 fF at A=1
       rising), and the action fires only when the kit's value lies nearer
       it than the driver-off figure.
     - ``tests/test_findings.py::test_planted_driver_on_capacitance`` plants
       a kit value equal to the driver-on figure, which must raise
       "capacitance measured with the driver on", and the rule is tested just
       past its midpoint on either side.
       ``tests/test_driver_on_second.py`` checks the driver-on figure of
       ebufn_2 at tt by a second simulation, a DC sweep of the enabled
       driver's current integrated over the ramp. At A=0 it gives 153.0 fF
       rising and -153.0 fF falling against 157.3 and -149.0 fF (-2.70% and
       -2.73%, bound 5%). At A=1 the two differ by -6.70% and -6.00%, which
       the test prints and does not judge. The sweep leaves out the charge of
       the pin's own capacitance, 3 to 4 fF on every entry.
   * - F9
     - A single AC figure cannot tell a pin's rise and fall capacitance from
       the same pair swapped, because both values can lie within 30% of it.
     - medium
     - Built. ``imzed check --only capacitance`` measures each edge a second
       way, with a constant current of 20 µA charging the pin, and requires
       agreement within 10%. On ebufn_2 Z the constant-current values are
       5.148 fF rising and 4.610 fF falling against 5.223 and 4.766 fF in the
       written Liberty (+1.45% and +3.39%). A swap puts the fall edge off by
       +13.3%, so it is caught. The figures come from
       ``imzed check --kit sky130hd --corner tt --only capacitance``.
     - The ``[[fault]]`` ``swapped_pin_capacitance`` in
       ``signoff/sky130hd.toml`` applies
       ``tests/faults/swap_pin_capacitance.patch``, and the check must then
       fail on ebufn_2 Z. On einvp_1 Z (2.879 and 2.704 fF written, 2.823 and
       2.836 fF by constant current) the two methods disagree by more than
       the rise and fall values differ. A swap there moves the edges by only
       -4.2% and +1.5%, and no 10% bound can catch it. This is a listed miss,
       kept as an xfail test in ``tests/test_owncheck.py``. The audit's AC
       figure adds a third method: on all six written pins the rise value
       lies above it and the fall value below it, so
       ``compare_written`` in ``imzed/audit/capacitance.py`` refuses a swapped
       pair on einvp_1 too (``tests/test_audit_capacitance.py``). That
       ordering is observed on these pins and not explained, so the einvp_1
       row stays on the pending list.
   * - F10
     - The kit's ``.spiceinit`` and the project's one-thread setting were
       planned as two files of the same name, so SG13G2 would either lose its
       OSDI models or run two threads. The cache key also left
       ``.spiceinit`` out.
     - medium
     - Built. Each run folder holds one ``.spiceinit`` with the kit's lines
       and ``set num_threads=1``, and its content, the OSDI files it loads
       among them, is part of the cache key. On SG13G2 the kit's own
       ``.spiceinit`` is copied whole and ``PDK=ihp-sg13g2`` is set for every
       run.
     - ``tests/test_run.py`` requires a cache miss after the ``.spiceinit``
       or the netlist changes. Every SG13G2 library in ``lib/ihp-sg13g2/``
       was written by runs with the PSP models loaded this way.
   * - F11
     - Later work and kept misses leave rows on the pending list for good,
       so the list never empties and no release can be cut.
     - medium
     - None, as the design review of the architecture also concludes. The
       rule is the specification's, and the releases of the architecture
       plan, section Pending list, are stages of work.
     - No test is needed. CI prints the pending list on every run, and no
       version is tagged while it holds a row.
   * - F12
     - The hd and hdll twins were to be compared at each kit's middle grid
       point, but the two grids differ (10.67 fF against 9.49 fF at tt). Part
       of the rise difference (5.8%) was load mismatch.
     - medium
     - Both twins run directly on one common grid per arc and condition (hd
       slews at equal physical 20-80% time, external loads cut at hdll's
       largest), with neither pin's own capacitance taken off the loads, and
       are compared at equal slew and external load
       (``python3 -m imzed.twin``).
     - ``tests/test_twin.py``: the common grid, the cut and the slew
       conversion by each kit's derate; one delta at tt recomputed from the
       two twins' libraries at the index that gives the same external load
       on each, which a pin capacitance counted twice on either twin or the
       hdll table read at hd's derate moves by more than twice its 3 ps
       tolerance.
   * - F13
     - The kit median on ebufn_2 A to Z at tt came to 10.5% on the extracted
       netlist, above the 10% bound.
     - high
     - Fixed by F1 for every corner characterised. ebufn_2 on its own stays
       above 10% at tt: its extracted Z pin holds 5.22 fF rising and 4.77 fF
       falling, against 2.754 fF in the kit's Liberty, and the kit's rising
       tables are 9% to 10% slower than the runs even at the largest load,
       where the pin capacitance hardly matters.
     - The reference check of ``signoff run signoff/sky130hd.toml`` and
       ``signoff run signoff/sg13g2.toml`` gives
       ``kit_median_error_CORNER_extracted_pct`` and ``_plain_pct`` for every
       corner, each within its bound (10% extracted, 25% plain). The figures
       of the last run are in the README, section Accuracy.

Planted faults
--------------

Each fault below is a ``[[fault]]`` entry in ``signoff/sky130hd.toml``.
``signoff run signoff/sky130hd.toml`` plants it in a copy of the project and
its build, and the run fails unless the named check or test fails on that
copy. ``.ci/run`` runs all three.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - fault
     - how it is planted
     - what must fail, and what was seen
   * - ``swapped_pin_capacitance``
     - ``tests/faults/swap_pin_capacitance.patch`` writes the rise and fall
       capacitance and capacitance ranges of every three-state pin swapped.
     - ``imzed check --only capacitance`` on ebufn_2 Z, whose fall edge
       moves to +13.29% against the constant-current value.
   * - ``inverted_enable_polarity``
     - ``tests/faults/invert_enable_polarity.patch`` takes the three_state
       expression as the enable condition in ``imzed/arcs.py``, so TE_B of
       ebufn_2 becomes active high.
     - ``tests/test_arcs.py::test_ebufn_2``, on the timing senses of the TE_B
       arcs. ``signoff`` logic cannot see this fault, because the Liberty
       function and three_state are copied from the kit unchanged.
   * - ``doubled_pullup_length``
     - ``tests/faults/double_pullup_length.py`` doubles the length of the two
       pfets on Z in ``build/extracted/sky130_fd_sc_hd__ebufn_2.spice`` after
       characterisation.
     - ``signoff`` arcs on ``sky130_fd_sc_hd__ebufn_2/tt/delay/A-Z/rise``.
       At slew 23.05 ps and 128.2 fF the table gives 1060 ps and ngspice
       1747 ps on the planted netlist (1103 ps on the real one).

Second review
-------------

A second review of the plan raised four more cases. You can find each one
either in the tests named below or on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - case
     - status
     - what was done or which pending row holds it
   * - 1\. The unseen points repeat the acceptance test of the refinement.
     - fixed
     - The own unseen-point check tests one half and three quarters of every
       interval on a linear scale, in each axis and in both
       (``check_points`` in ``imzed/accuracy.py``). These points never fall
       on a geometric midpoint, which lies below the linear half of every
       interval and is where ``imzed refine`` tests.
       ``tests/test_accuracy.py`` covers the check points.
   * - 2\. The data and enable tables have no second simulation.
     - fixed for sky130, pending for SG13G2
     - ``tests/test_direct_runs.py`` runs one point per edge at the smallest
       and at the second load, as described under F1. SG13G2 is held by
       ``imzed:direct:ihp-sg13g2``.
   * - 3\. The audit loses arcs that were left out of a library.
     - not built yet
     - Held by ``imzed:audit:left-out-rows``. Findings rows of left-out arcs
       will be filled from the cached measurements and the kit's Liberty and
       marked "not in library" with the reason and the measured error.
   * - 4\. The SDF minimum is taken from the slowest driver's slew.
     - not built yet
     - Held by ``imzed:sdf:driver-slews``. The first value will use the
       smallest slew over the net's drivers, the last value the largest, and
       the typical value a stated one. Each will be checked against OpenSTA's
       own minimum and maximum slews.

Findings after the first landing
--------------------------------

These faults were found in the own checks and in the cost of CI after the
first landing, from a fresh-clone CI run, independent decks and the code. The
tests of G1, G2 and G4 fail on commit c2b323a, before the fix, and pass after
it. G3 needed no fix, and its tests fail when ``max`` is replaced by ``min``
or ``>`` by ``<`` in a copy of the code.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - ``imzed check`` dropped the skip list of its planning, so an arc of a
       written library that it could not plan had no line and the check
       still passed. Two cases: the pull deck of ebufn_2 fails while the
       library holds the TE_B disable arc, or a written arc has no
       counterpart in the kit's cell.
     - high
     - Every table of every timing arc on a three-state output of a written
       library must have its line. A table without measured points is a FAIL
       line that gives the planning's reason, or says that no run was
       planned for the arc.
     - ``tests/test_unseen_coverage.py`` runs ``imzed check --only unseen``
       on ebufn_2 with ngspice stood in by exact points. A failed pull deck
       and an enable arc written with the wrong sense must each make it exit
       non-zero, and the unchanged library must pass.
   * - G2
     - ``largest_charge`` kept 2 fF from the states ``[2e-15, nan]`` and
       failed on ``[nan, 2e-15]``, because ``max`` keeps or drops a NaN by
       its position. ``arc_tables`` took a NaN measure as a number in the
       same way.
     - medium
     - A charge or a measure that is not a finite number fails in any
       position. The capacitance check turns it into a FAIL line, and the
       characteriser into an arc error.
     - ``tests/test_owncheck.py`` (NaN and infinity in both orders) and
       ``tests/test_slowest_state.py`` (NaN in either state).
   * - G3
     - Replacing ``max`` by ``min`` in the slowest-state choice, or ``>`` by
       ``<`` in the deck's largest pin capacitance over the driver-off
       states, passed every test, since every arc built before had one state
       per edge.
     - medium
     - Tests with unequal values in both orders.
     - ``tests/test_slowest_state.py`` drives the default A0 arc of mux2i_1
       with two states per edge through ``arc_tables`` and ``collect``, with
       delay and slew picking different states, and runs the deck's own
       ``if`` block in ngspice with the largest state first, last and in the
       middle. Both mutations fail it.
   * - G4
     - Magic ran under a 120 s wall-clock limit, so a loaded machine could
       fail an input that passes on an idle one.
     - medium
     - No wall-clock limit in the product or the tests. A hung tool is ended
       by the time limit of CI and fails there.
     - ``tests/test_netlist.py::test_magic_has_no_wall_clock_limit``.
   * - G5
     - The unseen-point check ran one deck per cell, so CI kept two of eight
       cores busy, and each deck simulated every grid point again.
     - medium
     - One deck per cell, arc and output edge. Each deck measures the
       unseen points of its arc as two experiments, every slew at the new
       loads and the new slews at the grid loads, and parks the instances of
       an experiment during the transients it does not measure. The
       characterisation decks are unchanged byte for byte.
     - ``tests/test_unseen_coverage.py::test_unseen_parts_hold_every_unseen_point_once``.
       The committed reports were written again with the new decks
       (``imzed characterise`` at sky130hd tt and at the three SG13G2
       corners, then ``make samples``). The libraries came out byte for
       byte, and every verdict, point count and miss count of the 44
       report lines came out equal. The reference at the worst point moved
       by at most 0.021 ps, because each transient's time step follows the
       instances that switch in it. In two lines of sky130hd tt the worst
       point moved to another point of equal ratio (0.42 on the ebufn_2
       enable cell_fall, 0.45 on the einvp_1 disable cell_rise). In that
       run the six decks of ebufn_2 took 43 to 56 s each, against 475 s for
       its one deck in the CI run of c2b323a.
   * - G6
     - The kits' three-state pin capacitance (sky130 ebufn_2 Z 2.754 fF,
       einvp_1 1.926 fF) fits the plain netlist without junctions, at 0.53
       and 0.67 of the extracted driver-off value.
     - medium
     - Built. The audit measures the driver-off AC figure on the extracted
       netlist, the kit's plain netlist and the plain netlist with its
       junction capacitance switched off, and names the nearest. At tt the
       kit's ebufn_2 value is 0.54 of the extracted figure (2.754 against
       5.117 fF) and lies between the plain figures with and without
       junctions (3.102 and 2.056 fF), nearest the plain one.
     - ``tests/test_audit_capacitance.py`` and ``tests/test_findings.py``
       (the rule just past its midpoint on either side).

Findings after the second landing
---------------------------------

These were found with independent decks and by trying the landed work as a
new user would, not in a review round of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - J1
     - sg13g2_ebufn_2's enable and disable arcs were left out at every
       corner after three passes of refinement. Near the slow-slew corner
       the enable delay crosses zero and grows with the logarithm of the
       load (230 to 375 ps per e-fold), so loads 1.31 times apart still
       missed by up to 11.7 ps.
     - high
     - Built. ``imzed refine`` stops after six passes, a count kept in the
       grids file, and a table that still misses goes on from its last
       pass. A table that passes refinement but misses an unseen point
       gets the geometric midpoint of the interval that holds the miss
       (``imzed refine --unseen REPORT``) and is refined again.
     - ``tests/test_refine.py``: a table stops after exactly six passes and
       is never written, a seventh pass is refused, refinement goes on from
       pass 1 and from pass 3, and an unseen miss adds the midpoint of its
       interval in either axis or both. The passes and values added per
       table are in the README, section Grids.
   * - J2
     - The sky130 ff and ss corners miss the kit median (15.36% and
       17.08%) while every unseen point at ff passes.
     - medium
     - No fix in the decks, which are not the cause. Both corners stay out
       of the written libraries and stand in ``signoff/pending`` with
       their medians and the cause, which ``doc/kit_corners.rst`` gives.
       Later built: inv_1 and buf_1 are characterised at every corner as
       the audit's reference cells, the audit writes the findings of the
       left-out corners, and the action "kit corner unlike the device
       models" flags each row of a corner that spreads from the typical
       one further than the device models do.
     - ``python3 -m imzed.audit.spread --kit sky130hd`` and its committed
       report ``reports/kit_corner_spread.sky130hd.md``, and
       ``tests/test_spread.py``, whose one point is checked against the
       hand-written deck ``tests/cases/inv_1_tt_point.sp``.
   * - J3
     - ``imzed characterise`` run outside the repository root silently
       uses the kit's grids, refuses the cell and exits 0. A negative grid
       load also exits 0.
     - high
     - Built. Grids are read from the repository that holds the package,
       or from ``--grids FILE``, and every table is checked before any
       simulation. A command exits 1 when an item asked for is left out,
       naming each last, and 2 with one line on standard error for bad
       input.
     - ``tests/test_command_line.py``: every bad input from a folder
       outside the repository, loads of zero and of -1e-18, equal and
       descending index values, NaN, a garbled grids file, and a run with
       one refused cell beside a good one, which exits 1.
   * - J4
     - The audit compares the kit's three-state tables with Imzed's at
       equal index, but each library's own Z capacitance enters the index
       that a timing run reads, so the error mixes in the capacitance
       difference.
     - medium
     - Built. Every table of a three-state output is compared at the same
       index and at equal external load, where Imzed's table is read at the
       kit's load index less the kit's pin capacitance plus Imzed's, each of
       the table's output edge; a kit point whose shifted load leaves
       Imzed's index is dropped and counted. Re-characterise, disable
       convention differs and the histograms take the equal-load errors on
       three-state outputs; the entries CSV keeps both comparisons.
     - ``tests/test_equal_load.py``: one entry of ebufn_2 A to Z cell_rise
       at tt worked out by hand from both Liberty files, with the shift of
       the wrong sign and the wrong edge's capacitance reading other values;
       shifts just inside and just past both ends of the index; rise and fall
       capacitances unequal in both orders; a kit pin with one capacitance and
       one with rise and fall; the fault ``equal_load_shift_reversed`` of
       ``signoff/sky130hd.toml``.
   * - J5
     - ``abc -liberty`` still fails once the inverter and the buffer give
       ABC three cell classes: with inv_1, buf_1 and mux2i_1 (or
       sg13g2_a21oi_1) none is a two-input gate, and ABC's mapper stops on
       an assertion (``Nf_ManCutMatch``, no match for both phases of a
       node). Given one file per cell, ABC also reads each on its own and
       stops with "Current library is not available".
     - high
     - Built. nand2_1 of each kit joins the release, characterised and
       judged like every other cell, and ``imzed.synth`` merges a corner's
       libraries into one for ABC, refusing libraries whose headers or
       templates differ. The ``abc -g`` path and the gate maps are removed.
     - ``tests/test_synth.py``: the mapping of both kits with ``abc
       -liberty``, simulated against the RTL; the libraries without
       nand2_1, on which ABC stops; the merge of three libraries, and of
       libraries whose headers or templates differ, which fails.

Findings in the SDF checks and the writer
-----------------------------------------

These were shown by reading the code and by small runs on patched copies of the
SDF writer and its checks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 29 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - The slot check and the read-back took their map of corners to triple
       parts from the writer. With the writer's map reversed (ff to max, ss
       to min), ``sdf write``, ``sdf slots`` and ``sdf readback --kit
       ihp-sg13g2`` all exited 0; the file said ``(PROCESS "slow:typ:fast")``
       and the 30 unordered triples were only listed.
     - high
     - Built. The checks keep their own map from the process of the kit's
       corners, check the header's PROCESS, VOLTAGE and TEMPERATURE part by
       part against it, and fail an unordered triple unless a row
       ``imzed:sdf:unordered:...`` of ``signoff/pending`` gives its measured
       reason (the sg13g2_ebufn_2 1Z slots stand there). The read-back
       checks the header the same way.
     - ``tests/test_sdf_slots.py`` (the map whatever the order of the kit's
       corners, a kit without one corner per part, header triples reversed
       or off by 1e-7 V, unordered triples in both orders with and without
       their row); the fault ``sdf_corner_map_reversed`` of
       ``signoff/sg13g2.toml``.
   * - K2
     - The slot check asked only about what the file held. With ``IOPATH S
       Y`` deleted from the sky130hd file, ``imzed sdf slots`` exited 0 with
       "90 slot parts, 0 failed" (run on the bus design of that time); with
       an INTERCONNECT added to the SG13G2 file, both ``sdf slots`` and
       ``sdf readback`` exited 0.
     - high
     - Built. Every arc edge of every ``report_dcalc`` report must have its
       slot in the file, and a wholly empty slot where an arc exists fails
       unless a pending row lists it. Any INTERCONNECT, PORT, DEVICE,
       NETDELAY, PATHPULSE, INCREMENT, timing check, TIMINGENV or LABEL entry
       fails, as do a CELLTYPE unlike the netlist's cell and a path written
       twice, the default arc as CONDELSE and as a plain IOPATH included.
     - ``tests/test_sdf_slots.py``; ``tests/test_sdf_writer.py`` runs the
       slot check on the edited files ``tests/cases/sdf/sky130hd.bus.*.sdf``
       (IOPATH S Y deleted, a COND IOPATH of A0 deleted, einvp_1's Z1 and
       Z0 emptied) and the slot check and read-back on
       ``ihp-sg13g2.bus.interconnect.sdf``, each of which must fail.
   * - K3
     - The writer took the input edge of a three-state arc as for a data
       arc, so a negative_unate enable arc read Z0 at TE_B's rising slew and
       a positive_unate disable arc read 1Z at TE_B's falling slew, although
       one enable edge drives both Z1 and Z0. It stayed hidden while every
       enable of both bus designs was a port with equal rise and fall
       transitions. With driver0's TE_B driven by sg13g2_inv_1, 6 slot parts
       failed (Z0 typ 108.265 ps in the SDF against 104.977 ps in
       ``report_dcalc``, 1Z max +2.417 ps), and the bus's least fall slew
       took the same wrong edge.
     - high
     - Built. A three-state arc takes its input edge from its sense alone,
       rising for positive_unate and falling for negative_unate, for both
       output edges. Both bus designs decode driver0's enable from port oe0
       through the kit's inv_1 (en0), so the writer, the slot check, the
       read-back and the path playback see a gate-driven enable on every
       run, and the playback plays en0 in driver0's enable decks.
     - ``tests/test_sdf_writer.py``: the enable and disable arcs of ebufn_2
       and einvp_1 at enable slews of 50 and 400 ps in both orders, in the
       min and max analyses, which fail on the former edge choice, and
       driver0's slots through en0 against ``report_dcalc``.
       ``imzed sdf slots`` on both kits, and ``tests/test_paths.py``, whose
       stage sum of oe0_z1 through en0 is worked out by hand.
   * - K4
     - Whether a negative INCREMENT sum was reported depended on
       ``--state``: a plain IOPATH at 100 ps, a COND IOPATH at 200 ps and a
       plain INCREMENT of -150 ps gave the -50 ps sum with no state and with
       ``--state u1/B=0``, and "INCREMENT sums below zero: none" with
       ``--state u1/B=1``. A negative INCREMENT inside a COND that did not
       hold was never reported.
     - medium
     - Built. The plain entries, each COND and the CONDELSE entries of a
       path are judged each on their own; the state only chooses the value
       printed.
     - ``tests/test_sdf_model.py`` on
       ``tests/cases/sdf/increment_plain_under_cond.sdf`` and
       ``increment_in_cond.sdf``, with no state and with each level of B.
   * - K5
     - The three-corner sky130hd SDF carries ``(:v:)`` while ff and ss are
       left out, and OpenSTA annotates nothing from it, so sky130hd had no
       read-back at all.
     - medium
     - Built. One SDF per written corner, ``bus.KIT.CORNER.sdf``, with
       (early::late) triples from that corner alone and six delvals on
       enable pins, slot-checked (early against ``report_dcalc -min`` with
       the least bus slew, late against ``-max``) and read back with
       ``read_sdf -scene CORNER`` into a scene of that corner's libraries.
       sky130hd tt reads back 18 of 18 cell arcs.
     - ``tests/test_sdf_slots.py`` (early and late swapped, a typical part
       written); ``tests/test_sdf_writer.py`` swaps early and late in the
       sky130hd tt file, which must fail; the fault
       ``sdf_early_from_another_corner`` of ``signoff/sg13g2.toml``.
   * - K7
     - One Ctrl-C in a terminal killed the running ngspice decks, which were
       reported as ``FAILED ngspice exited with -2``, and the queued decks
       started anyway; sky130hd einvp_1 at tt took three presses, two
       tracebacks and left two ngspice running (exit 130). One SIGINT to the
       Python process was not acted on, and the run ended with exit 0 after
       every deck (127 s). The library was written before the unseen-point
       check, so a run killed by SIGTERM during the check left an unchecked
       einvp_1.lib beside the left-out and unseen reports of an earlier run.
       The progress estimate averaged per deck: "about 14 s left" stood for
       the 40 s characterisation deck, the pull deck was counted twice (1/8
       then 3/9), and a resumed run had no estimate until a deck ended.
     - high
     - Built. ngspice runs in its own session; the first SIGINT, SIGTERM or
       SIGHUP to any ``imzed`` command kills every ngspice process group,
       starts no queued deck, caches nothing from a killed deck, removes the
       run folders, prints one line and exits 128 plus the signal. A run
       removes the libraries, results and reports it will write again,
       writes each library to ``OUT/unchecked`` and moves it into
       ``OUT/lib`` only when no failed check names its cell; the reports are
       written atomically after that. The estimate weighs decks by instances
       times output time points, counts a deck once by its cache key, counts
       cached decks as done with their stored run time, and waits for 5% of
       the planned work.
     - ``tests/test_interrupt.py`` (SIGINT and SIGTERM to a pool of four
       slow decks and to ``imzed characterise``, SIGINT to the process
       group; a planted failing, passing and raising unseen-point check);
       ``tests/test_progress.py`` (weights, cached decks, a deck counted
       once, decks without a weight, the 5% limit just below, at and past
       it); ``tests/test_corner_failing.py`` (a committed verdict on another
       library leaves no library in place).
   * - K8
     - A switched-off driver's Z charge depends on its data input; the
       library gave the largest, so sky130hd tt d1_y_fall ran 13.7% below
       its early SDF sum.
     - high
     - Built: capacitance ranges, least in min analyses.
     - Path window judgement; fault ``sdf_early_load_from_largest``.
