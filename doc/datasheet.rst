Logarithmic amplifier datasheet
===============================

The macro converts an input current of 3 nA to 300 nA into an output current of
15 nA x log2(Iin / 1 nA), 49.8 nA per decade from 23.8 nA to 123.4 nA. It runs from
1.6 V to 2.0 V over 0 C to 70 C. With EN low every branch from VDD is open, the input pin is
held near its operating level and IOUT is 0. When EN rises, a restart pulse sets the loop
nodes, the output settles, and READY rises once after the number of clock cycles that WAKE
sets (at least 21).

Every figure below comes from the schematic (xschem netlists with estimated wire loads and
junction areas, simulated in ngspice with the sky130A models) in the sign-off run named under
the table. None comes from an extracted layout or from a model, because neither exists yet.

Results
-------

Every figure is from the schematic (xschem netlists with estimated wire loads), simulated by
``signoff run signoff/logamp.toml`` in ``.ci/run`` on a fresh clone on 2026-12-23. The row of the
specification applies at the corner named in parentheses; the other corners are printed by the
same bench. The intercept spread over 30 fixed-seed mismatch samples at tt is 1.52 dB at
3 sigma (limit 4 dB). Nothing here comes from an extracted layout or from a model: la_core is
not drawn yet, and the real-number model is not written yet.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Log conformance, 3 nA to 300 nA
     - at most 1.5 dB
     - 0.169 dB
     - 0.166 dB
     - 0.269 dB
     - transfer
   * - Slope per decade (analog blocks, DC)
     - printed
     - 48.5 nA
     - 49.3 nA
     - 48.7 nA
     - transfer
   * - Intercept (nominal)
     - within ±4 dB (3σ of mismatch at tt: 1.52 dB)
     - 0.159 dB
     - 0.355 dB
     - 0.289 dB
     - transfer
   * - Slope change, 0 C and 70 C against 27 C
     - at most 3 %
     - 1.22 %
     - 1.66 %
     - 0.527 %
     - tempco
   * - Supply power at 30 nA (tt row)
     - at most 4 uW
     - 0.96 uW
     - 0.715 uW
     - 1.44 uW
     - power
   * - Supply current with EN low (ff_hot row)
     - at most 20 nA
     - 3.08 nA
     - 2.83 nA
     - 3.4 nA
     - pd
   * - Wake-up at 3 nA to within 2.47 nA (ss_cold row)
     - at most 200 us
     - 89.7 us
     - 99.9 us
     - 95.7 us
     - wakeup
   * - Whole-IP slope per decade (tt row)
     - 47.3 nA to 52.3 nA
     - 48.7 nA
     - 49.5 nA
     - 48.9 nA
     - function
   * - Whole-IP error at 3, 30, 300 nA
     - at most 10 % of 123.4 nA
     - 2.66 %
     - 1.53 %
     - 2.42 %
     - function
   * - Worst phase margin of every loop
     - at least 45 deg
     - 72.1 deg
     - 71.5 deg
     - 72.8 deg
     - stability
   * - Supply ramp in 10 us, 30 nA
     - at most 200 us
     - 166 us
     - 160 us
     - 181 us
     - startup
   * - Supply ramp in 10 us, 3 nA, pin from 0 V
     - at most 200 us
     - 94.2 us
     - 108 us
     - 100 us
     - startup_3n
   * - READY after EN, WAKE = 24
     - 242 us to 270 us
     - 245 us
     - 255 us
     - 245 us
     - wakeup
   * - READY after a 10 us supply ramp
     - 242 us to 270 us
     - 249 us
     - 259 us
     - 249 us
     - startup
   * - READY margin after settling, 1 ms supply ramp
     - at least 0 us
     - 198 us
     - 197 us
     - 199 us
     - startup_slow
   * - V(IIN) when restart falls, 3 nA
     - printed
     - 1.04 V
     - 1.13 V
     - 0.933 V
     - wakeup

Operation
---------

The input stage holds the IIN pin with a source follower (MF) on the gate of the input log
device MA. MF carries the resistor current alone, and a pMOS and an nMOS mirror copy it into
the multiplier as Ix. The reference stage is the same cell at 15 nA against 7.5 nA and gives
Iref. The multiplier-divider's four pfet_01v8_lvt units of one size form Iout = Ib4 Ix / Iref,
and a self-cascoded nMOS mirror sinks Iout at the IOUT pin.

The wake-up sequence after EN rises is:

.. list-table::
   :header-rows: 1

   * - Time after EN
     - Event
   * - below 1 us
     - biases and the sequencer rail are on, restart is asserted, IIN is pulled up to the hold level
   * - 4 us to 6 us
     - la_pwr releases the sequencer's reset (after the supply detector reports VDD above 1.24 V to 1.46 V)
   * - 25 us to 45 us
     - restart ends on the fourth clock edge after the reset release
   * - below 100 us
     - output within 2.47 nA of its final value at 3 nA
   * - 242 us to 270 us
     - READY rises on the clock edge after WAKE edges (WAKE = 24)

Power-down and supply ramps
---------------------------

Series switches on the ground side open every branch from VDD, the log devices' gates are
clamped, and the sequencer's rail is switched off by a pfet_01v8_hvt header. The IB2 and IB4
input devices stay on from the bench currents, so the slowest bias nodes are ready at wake-up.
On a supply ramp with EN tied to VDD the supply detector keeps the sequencer in reset and
restart asserted until VDD has passed its threshold.

At EN rising the multiplier's gates start from VSS, where power-down holds them, so IOUT
carries a current spike of a few hundred nanoamperes for about 2 us. READY is low then.

Crossings
---------

The corners were also crossed once, by hand and outside CI, on the schematic. At ff_hot with
VDD at 1.6 V the transfer, tempco, stability and block DC benches meet every row (slope
47.95 nA a decade, conformance 0.28 dB, worst phase margin 73 deg, supply detector at
1.24 V). With the resistors' corner against the transistors' the transfer deck gives 51.6 nA
a decade and 0.23 dB (ss devices, low resistors, 0 C, 1.6 V) and 45.8 nA a decade and
0.13 dB (ff devices, high resistors, 70 C, 2.0 V). The slope moves because Iref follows R and
the multiplier's ratio depends on how far Iref is from Ib4.

Plots
-----

.. image:: plots/transfer.png

.. image:: plots/wakeup.png
