Kit corners unlike the device models
====================================

The sky130hd ff and ss libraries miss the kit median (15.36% at ff and
20.80% at ss, against a bound of 10% and 8.68% at tt), although every
three-state table of the four cells passed the unseen-point check at both
corners. The
tables agree with ngspice and disagree with the kit's. This note gives the
cause, measured on cells that Imzed does not characterise.

Both libraries are therefore left out of the written corners and stand in
``signoff/pending`` with their medians. ``signoff``'s ``unlike_kit`` setting
is not used for them, because that would turn a measured miss into a pass.

What was run
------------

``python3 -m imzed.audit.spread --kit sky130hd`` runs the kit's own plain
netlists of inv_1 and buf_1 through the decks that characterise every cell,
at the first, middle and last point of the diagonal of the kit's own table at
each corner, on two sets of device models:

.. list-table::
   :header-rows: 1

   * - model set
     - file
     - used by
   * - combined
     - ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
     - Imzed's characterisation and ``signoff``
   * - ngspice
     - ``$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice``
     - this comparison only

It prints, for each cell, model set, corner and table, the kit's value over
the measured one, and the same ratio at ff and ss divided by its value at
tt. The generated report is ``reports/kit_corner_spread.sky130hd.md``. The
corners' supply, temperature, thresholds and slew derate in the kit's
``ff_n40C_1v95`` and ``ss_100C_1v60`` headers match the decks.

What it shows
-------------

On the combined set, which Imzed must use because ``signoff`` simulates with
it, the kit's ff tables are 5% to 16% faster relative to tt than the models
make them, and its ss tables 3% to 21% slower. The ratios of corner over tt
are 0.84 to 0.95 at ff (inv_1 fall_transition alone at 1.01) and 1.03 to
1.21 at ss. The same shift on an inverter and a buffer that Imzed never
touches rules out the three-state decks, the extraction and the load
convention as the cause.

On the older ngspice set the kit's corners spread as the models do. Its
corner over tt ratios are 0.97 to 1.05 at ff and 0.88 to 1.07 at ss, and the
inverter's own delays spread from tt about as far as the kit's do (tt over ff
cell_fall 1.50 measured against 1.43 in the kit, against 1.28 on the combined
set). The kit's corner tables therefore follow models that spread like the
older set, and the combined set narrows the ff and ss corners.

Switching to the older set is no cure. At tt it already differs from the kit
by up to 27% at the middle point (kit over measured 0.93 to 1.27), and it is
not the set that ``signoff`` judges with. Mixing the two sets between corners
would not be an honest characterisation either.

On the extracted reference cells
--------------------------------

Since inv_1 and buf_1 are in the release, ``imzed audit`` measures the same
shift on their extracted netlists, as characterised, over every kit grid point
of their tables rather than three points, and flags each row of a corner whose
table moved by more than 10% from the typical corner in the row's direction
(action "kit corner unlike the device models"). On commit 93fbf04 the pooled
kit over measured ratio of the two cells moved from tt by -10.7% (cell_rise),
-6.4%, -10.4% (rise_transition) and -2.9% at ff, and by +10.6% to +21.6% on
all four tables at ss. The SG13G2 kit's fast and slow corners moved by at most
0.7% from typ. ``reports/findings.sky130hd.md``, section Corners, gives the
ratios per cell and table.
