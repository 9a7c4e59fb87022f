Crossing corners
================

The sign-off corners put slow devices with a low supply and cold, and fast devices with a high
supply and hot. The crossings pair them the other way and set the passives against the devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_lv
     - ff
     - 1.6 V
     - 70 C
     - low
   * - ss_cold_hv
     - ss
     - 2.0 V
     - 0 C
     - high
   * - ss_rlow
     - ss
     - 1.8 V
     - 27 C
     - low
   * - ff_rhigh
     - ff
     - 1.8 V
     - 27 C
     - high

DC rows in CI
-------------

``signoff/crossings.toml`` runs the short benches (transfer, tempco, stability, muldiv_dc,
stage_dc) at the four crossings in every CI run, with the schematic of every leaf. The figures
below are from the clean-clone CI run of 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_lv
     - ss_cold_hv
     - ss_rlow
     - ff_rhigh
   * - Log conformance
     - at most 1.5 dB
     - 0.460 dB
     - 0.452 dB
     - 0.472 dB
     - 0.377 dB
   * - Slope per decade
     - 47.3 to 52.3 nA
     - 51.03 nA
     - 49.30 nA
     - 51.41 nA
     - 48.91 nA
   * - Error against the ideal law
     - at most 10 % of 123.4 nA
     - 1.91 %
     - 2.43 %
     - 2.02 %
     - 2.11 %
   * - Slope change, 0 C and 70 C against 27 C
     - at most 3 %
     - 1.02 %
     - 0.94 %
     - 1.24 %
     - 0.50 %
   * - Worst phase margin
     - at least 45 deg
     - 48.3 deg
     - 61.8 deg
     - 59.4 deg
     - 56.63 deg
   * - Multiplier ratio, worst over the grid
     - at most 2 %
     - 3.73 % (open)
     - 2.62 % (open)
     - 3.20 % (open)
     - 3.31 % (open)

Whole-IP benches, once
----------------------

``make crossings`` runs function, wakeup, startup and pd once at the crossings, outside CI.
The figures below are from ``signoff sim build/crossings/whole.toml function wakeup startup pd
--corner ff_hot_lv,ss_cold_hv,ss_rlow,ff_rhigh -j 3`` on 2026-12-23 (the command that
``make crossings`` runs, with three cores), on the schematic with la_core extracted.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit at the sign-off corners
     - ff_hot_lv
     - ss_cold_hv
     - ss_rlow
     - ff_rhigh
   * - function, slope per decade
     - 47.3 to 52.3 nA (tt)
     - 51.04 nA
     - 49.39 nA
     - 51.47 nA
     - 48.29 nA
   * - function, error at 3, 30, 300 nA
     - at most 10 %
     - 2.01 %
     - 2.31 %
     - 2.12 %
     - 1.89 %
   * - wakeup, settling at 3 nA
     - at most 200 us (ss_cold)
     - 166 us
     - 135 us
     - 143 us
     - 364 us (missed)
   * - wakeup, READY after EN
     - 242 us to 270 us
     - 245 us
     - 255 us
     - 245 us
     - 255 us
   * - startup, settling at 30 nA
     - at most 200 us
     - 93.7 us
     - 215 us (missed)
     - 139 us
     - 126.8 us
   * - pd, supply current with EN low
     - at most 20 nA (ff_hot)
     - 4.51 nA
     - 4.39 nA
     - 4.06 nA
     - 4.85 nA

Two crossings miss the settling limit. At ff_rhigh the wake-up at 3 nA settles after READY,
and at ss_cold_hv the start-up at 30 nA takes 215 us. Both are listed on signoff/pending with
their figures and are not yet mended.
