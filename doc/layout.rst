Layout of la_core
=================

la_core is drawn by ``layout/la_core.tcl``, a Magic script that places the kit's device
generators and wires them by hand. ``make layout`` writes ``build/layout/la_core.gds``, which is
never committed, and ``make layout_plot`` draws ``doc/plots/la_core.png`` from it. The unit
sizes, unit counts, dummies, resistor units and port names are variables at the top of the
script, so a changed schematic needs new values there and nothing else.

.. image:: plots/la_core.png

Floorplan
---------

The log devices are nfet_01v8 units of W = 8 um and L = 8 um, four for each of MA_in, MB_in,
MA_ref and MB_ref, in two rows of ten with a dummy unit at each end. Each row reads
``D b a B A A B a b D`` or ``D a b A B B A b a D`` (A and B for the input pair, a and b for the
reference pair, D for a dummy), so both pairs share one centre. The script checks the centres
and stops if they differ. Below the rows, R_in and R_ref are 20 units each of
res_high_po_0p35 with L = 100 um, alternating unit by unit and mirrored about the middle, with
two dummy units at each end. A substrate tap ring tied to vss surrounds the cell, with tap
stripes between the rows, and each signal net rises on its own metal 3 spine to a port label in
the top cell.

Sign-off of the drawn cell
--------------------------

``signoff run signoff/core.toml`` checks la_core alone at tt, ss_cold and ff_hot. The figures
below are from that run in the clean-clone CI run of commit a658c03 (extracted layout, parasitics
"c").

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - Size
     - 122.5 um by 74.8 um, 9158 um2
   * - DRC
     - no violation in the kit's KLayout deck and in Magic's full rules
   * - LVS
     - match (Magic extraction, netgen)
   * - Extracted wiring capacitance
     - 398.6 fF over all nets
   * - R_in / R_ref (row resistor_ratio, 0.995 to 1.005)
     - 1.000 at every corner; no mismatch is simulated, so the row checks the unit count and
       length of each string, not gradients
   * - Planted fault shared_gate_track
     - every side-b unit wired to the side-a gate track; caught by lvs

In ``signoff/logamp.toml`` la_core carries its layout key, so every bench of the macro
simulates the extracted core together with the schematics of the other leaves. Antenna and
density rules are not run, and la_core has no LEF.
