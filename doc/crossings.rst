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
stage_dc) at the four crossings in every CI run, with every leaf simulated from its schematic
(la_core included). The table gives each row's figure at each crossing, or its range where a
row has several items (the loops of stability); muldiv_ratio_worst is open at every crossing
(signoff/pending).

.. include:: results_crossing_corners.rst

Whole-IP benches, once
----------------------

``make crossings`` runs function, wakeup, startup and pd once at the crossings, outside CI.
The figures below are on the schematic with la_core extracted, from three sets of runs on
2026-12-23, after the multiplier was held off through restart:

* ``make crossings`` at 17:00 (``signoff sim build/crossings/whole.toml function wakeup
  startup pd --corner ff_hot_lv,ss_cold_hv,ss_rlow,ff_rhigh``): function, pd, and wakeup at
  ff_hot_lv, ss_cold_hv and ss_rlow, startup at ss_cold_hv and ss_rlow. In that run la_out's
  release delay was drawn with res_xhigh_po units; they were replaced by res_high_po units of
  the same resistance after its startup runs at ff_hot_lv and ff_rhigh ended with a node of
  the delay at 14.9 V and restart never falling, a solution that is not physical.
* ``signoff sim build/crossings/whole.toml startup --corner C`` at ff_hot_lv and ff_rhigh,
  with the res_high_po delay.
* ``signoff sim build/crossings/whole.toml wakeup --corner ff_rhigh`` with the res_high_po
  delay and the whole-IP decks at a relative tolerance of 1e-4 (see below).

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
     - 51.09 nA
     - 49.43 nA
     - 51.51 nA
     - 48.35 nA
   * - function, error at 3, 30, 300 nA
     - at most 10 %
     - 2.10 %
     - 2.25 %
     - 2.21 %
     - 1.82 %
   * - wakeup, settling at 3 nA
     - at most 200 us (ss_cold)
     - 164.9 us
     - 137.5 us
     - 142.3 us
     - 155.6 us
   * - wakeup, READY after EN
     - 242 us to 270 us
     - 245 us
     - 255 us
     - 245 us
     - 255 us
   * - startup, settling at 30 nA
     - at most 200 us
     - 91.3 us
     - 102.7 us
     - 93.2 us
     - 107.3 us
   * - pd, supply current with EN low
     - at most 20 nA (ff_hot)
     - 1.74 nA
     - 1.95 nA
     - 1.79 nA
     - 1.81 nA

Every whole-IP figure at the crossings is within its limit. The two misses of the first
crossings run are mended: the start-up at ss_cold_hv (215 us) by holding the multiplier off
through restart (doc/failures.rst, start-up at 3 nA), and the wake-up at ff_rhigh (364 us),
which came from a one-cycle restart pulse when READY rose. In that run the restart flip-flop
of the gate-level sequencer (kit cell sky130_fd_sc_hd__dfstp_1 at transistor level) switched
to 1 at a clock edge with its D input held at 0 and its set input high, while the sequencer
rail dipped by 60 mV to 90 mV. A copy of the deck with ngspice's relative tolerance at 1e-4
kept the flip-flop at 0 and took no longer (186 s against 194 s for 300 us); a copy with a
10 ns step limit and the default tolerance still flipped it, one cycle later. The whole-IP
fixture now sets the relative tolerance to 1e-4.
