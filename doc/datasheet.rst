Logarithmic amplifier datasheet
===============================

The macro takes the sunk electrode current of a potentiostat, 3 nA to 300 nA, and sinks an
output current of 15 nA x log2(Iin / 1 nA) at its IOUT pin, which is 49.8 nA per decade from
23.8 nA to 123.4 nA. It runs from one supply of 1.6 V to 2.0 V over 0 C to 70 C in sky130A.
You power it down between samples with EN. When EN rises, the macro restarts its loops and
raises READY once its output has settled, after the number of clock cycles that you strap on
WAKE.

Two matched log stages follow Hart's extended translinear principle. Each stage holds a
res_high_po resistor in a weak-inversion loop, so the resistor current is
(n U_T / R) ln(I1 / I2). The input stage runs at Iin against IB2 and gives Ix, the reference
stage runs at a 2:1 ratio of IB4 copies and gives Iref = (n U_T / R) ln 2, and a pMOS
translinear multiplier-divider forms Ib4 Ix / Iref, which cancels n, U_T and R. The gain is
set by IB4 and the intercept by IB2.

::

               IB2  IB4                                         EN  CLK  WAKE[4:0]
                |    |                                           |    |     |
            +---v----v---+  bias copies, 2:1 pair       +--------v----v-----v---+
            |  la_bias   |------------------------+     | la_pwr    wake_seq    |
            +--+-----+---+                        |     | header    (sky130_fd  |
               |     |   restart pull-up          |     | detector  _sc_hd)     |
       IIN  +--v-----v--+   Ix   +-----------+    |     | isolation             |
      ----->| la_stage  |------->|           |<---+     +--+------------+-------+
            |  input    |        | la_muldiv |  Ib4        | en, restart| READY
            +-----+-----+  Iref  |  Ib4 Ix   |             v            v
                  | core |------>|  ------   |       every block
            +-----+-----+        |   Iref    |
            | la_stage  |        +-----+-----+
            | reference |              | Iout      +--------+
            +-----------+              +---------->| la_out |-----> IOUT
               la_core: log devices and R array    +--------+

Every figure in this datasheet names the run that made it. Unless a row says otherwise, the
figures come from ``signoff run`` in the clean-clone CI run named in the results section, on
the schematics of la_stage, la_muldiv, la_out, la_bias and la_pwr (xschem netlists with
junction areas and estimated wire loads) with la_core simulated from its extracted layout
(Magic, capacitance only), in ngspice with the sky130A models. Figures marked "model" come
from the real-number model, whose parameters the model bench extracts from block benches at
the same corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 16 30 40

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD, VSS
     - supply
     - 1.6 V to 2.0 V
     - one supply for the analog blocks and the sequencer
   * - IIN
     - current into the pin
     - 3 nA to 300 nA; the pin sits at 0.59 V to 1.14 V over the sign-off corners
       (transfer, iin_pin_low_v and iin_pin_high_v)
     - electrode current; see "Input out of range" for 0 and above 300 nA
   * - IOUT
     - current into the pin
     - 0 to 130 nA, with the pin between 0.5 V and VDD - 0.2 V
     - log-coded output; 0 while EN is low and until 12.8 us to 13.5 us after restart ends
   * - IB2
     - current into the pin
     - 1 nA
     - intercept bias
   * - IB4
     - current into the pin
     - 15 nA
     - gain bias and the source of every internal bias
   * - EN
     - CMOS input
     - 0 or VDD
     - 1 runs the macro, 0 powers it down
   * - CLK
     - CMOS input
     - 100 kHz
     - sequencer clock; it may stop while EN is high
   * - WAKE[4:0]
     - static CMOS inputs
     - 0 to 31, used as at least 21
     - clock cycles from the reset release to READY
   * - READY
     - CMOS output
     - 0 or VDD
     - 1 once the output has settled, 0 while powered down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Sign-off corners
   * - Supply
     - 1.6 V to 2.0 V
     - 1.8 V (tt), 1.6 V (ss_cold), 2.0 V (ff_hot)
   * - Temperature
     - 0 C to 70 C
     - 27 C (tt), 0 C (ss_cold), 70 C (ff_hot)
   * - Process
     - sky130A tt, ss, ff
     - devices, resistors and capacitors at tt, at ss with high passives, at ff with low
       passives; the crossings pair them the other way (doc/crossings.rst)
   * - Input source
     - 100 GOhm or more, 2 pF to 2.5 pF on IIN for the wake-up row
     - 100 GOhm and 2 pF in every bench, 5 pF in wakeup_pin
   * - Bias sources
     - 100 GOhm and 0.2 pF each, to VSS
     - as in every bench
   * - IOUT load
     - a diode-connected pMOS from VDD, or any sink that holds the pin between 0.5 V and
       VDD - 0.2 V
     - pfet_01v8 of W = 1 um, L = 1 um with 0.5 pF
   * - EN and CLK
     - CMOS levels, edges of 10 ns
     - driven through 1 kOhm

Results
-------

Every table in this section comes from the clean-clone CI run of commit 62e3dbd (``.ci/run``
with an empty HOME, started 2026-12-24 23:32 UTC), on the schematics with la_core extracted
in signoff/logamp.toml, the extracted core alone in signoff/core.toml, and every leaf's
schematic in signoff/crossings.toml. The table lists every row of the specification and the
project's own rows, each with its
limit, its worst figure over the corners that the row names and the corner where it lies. The
status says whether the row was met and whether it was judged on the schematic with la_core
extracted or on the model. Each bench prints the other corners as well. The whole-IP benches
function, startup, startup_3n, startup_bias, startup_slow, wakeup_fs, wakeup_pin,
wakeup_bias and pd_cycle run the sequencer as its RTL in
Icarus through ngspice's d_cosim, with kit cells on its pins; pd, power and wakeup run its
gate-level netlist of kit cells, wakeup at its row's corner ss_cold alone. Simulate the
gate-level sequencer on transistors with ngspice's reltol at 1e-5, since at 1e-3 or 1e-4 its
flip-flops can take wrong states on CLK edges of 10 ns and the count goes wrong.

.. include:: results_logamp.rst

The main figures at each corner from the same run:

.. include:: results_corners.rst

The drawn core is judged on its own in signoff/core.toml (zero DRC errors, an LVS match and
the resistor ratio of the two interleaved strings):

.. include:: results_core.rst

Crossings
~~~~~~~~~

The crossing corners (fast devices hot at 1.6 V, slow devices cold at 2.0 V, and each device
corner against the other resistor corner) are judged by signoff/crossings.toml on the DC
benches, with the whole-IP benches run once by ``make crossings`` (doc/crossings.rst):

.. include:: results_crossings.rst

Power-down and wake-up
----------------------

With EN low, series switches on the ground side open every branch from VDD except one
kept-warm copy of IB2, the output mirror is clamped, the input pin is held near its operating
level, and the sequencer's rail is switched off by a pfet_01v8_hvt header. The IB2 and IB4
input devices stay on from the bias currents, so the bench sources keep sinking 1.0 nA into
IB2 and 15 nA into IB4 with EN low (pd bench, 16 nA at every corner), beside the supply
current of the results. The IB2 input pair is joined into a plain diode while EN is low, so
the gates of the IB2 copies hold the level at which they sink IB2, whatever state EN
interrupted, and the kept-warm copy draws only its working current.

EN can therefore fall at any time. The supply current from 50 us to 150 us after EN falls
reads, at ff_hot with 3 nA in (pd_cycle, rows pd_after_restart and pd_after_ready):

.. list-table::
   :header-rows: 1

   * - EN high before it falls
     - Supply current
   * - never (pd, 300 nA in, gate-level sequencer)
     - 2.107 nA
   * - 1 us, ending inside restart
     - 1.972 nA
   * - until READY has risen (280 us)
     - 2.356 nA

pd_cycle runs the sequencer's RTL, which leaves out the kit cells behind the header. The
same deck with the gate-level sequencer read 3.213 nA and 3.599 nA, and with 300 nA in it read
1.973 nA and 2.393 nA (signoff sim of pd_cycle at ff_hot, schematics with la_core extracted,
on the tree of the CI run of the results). The wake-up also holds when the chip's reference powers
down with the macro and its two currents step on with EN (wakeup_bias below).

When EN rises the sequence at ss_cold, 1.6 V and 0 C with 3 nA in is:

.. list-table::
   :header-rows: 1

   * - Time after EN
     - Event
   * - below 1 us
     - biases and the sequencer rail are on, restart is asserted, IIN is pulled up to its
       hold level, and the multiplier's and the reference bias's nodes are held near their
       working levels
   * - 4 us to 6 us
     - la_pwr releases the sequencer's reset, once its supply detector sees VDD above
       about 1.45 V
   * - 25 us to 45 us
     - restart ends on the fourth clock edge after the reset release
   * - 13.3 us to 16.5 us after restart ends
     - IOUT reaches half its 30 nA level behind la_out's output gate (ReleaseUs of the model
       bench at tt, ss_cold and ff_hot; IOUT is 0 until the gate opens)
   * - 106.0 us to 153.6 us
     - IOUT within 2.47 nA of its final value at 3 nA (function bench, with the sequencer's
       RTL, at tt, ss_cold and ff_hot; wakeup bench, with the gate-level sequencer, 112.0 us at
       ss_cold)
   * - 242 us to 270 us
     - READY rises on the clock edge after WAKE edges (WAKE = 24)

READY rises on the (N + 1)-th rising clock edge after the reset release, where N is WAKE or
21, whichever is larger. With a 100 kHz clock and the release 4 us to 6 us after EN, READY
comes N x 10 us + 5 us to N x 10 us + 15 us after EN. The smallest setting, 21, still leaves
READY at least 55 us after the slowest wake-up of the results. If you stop CLK, the count
holds and READY waits for the missing edges. If EN falls at any time, READY falls and
restart is asserted at once, and the next rising edge of EN starts the whole sequence again.

The wake-up is shown with these conditions (schematics with la_core extracted, sequencer as
RTL except in wakeup):

.. list-table::
   :header-rows: 1

   * - Case
     - Bench
     - Settling after EN
     - IOUT peak after EN
   * - 3 nA, 2 pF on IIN, biases on through power-down
     - function at tt, ss_cold, ff_hot
     - 134.5 us, 106.0 us, 153.6 us
     - 27.98 nA, 30.74 nA, 31.43 nA (final 23.37 nA, 23.17 nA, 23.58 nA)
   * - 300 nA, 2 pF on IIN
     - wakeup_fs at tt, ss_cold, ff_hot
     - 72.4 us, 89.2 us, 70.9 us
     - 124.0 nA, 124.3 nA, 126.9 nA (final 123.7 nA, 121.8 nA, 126.0 nA), no charge above 130 nA
   * - 3 nA, IB2 and IB4 stepping on at EN through 100 GOhm and 0.2 pF
     - wakeup_bias at tt, ss_cold, ff_hot
     - 122.2 us, 142.1 us, 139.4 us
     - 27.64 nA, 31.38 nA, 29.62 nA
   * - 3 nA, 5 pF on IIN
     - wakeup_pin at ss_cold
     - 268.6 us, **not met**, READY 13.6 us before the output has settled
     - 38.37 nA

The input pin's capacitance sets how long 3 nA takes to remove the charge that the restart
pull-up leaves on it, so the wake-up row holds with up to 2.5 pF on IIN at every sign-off
corner: with 2.5 pF at ff_hot the output settles in 184.0 us, with 3 pF in 188.9 us at tt and
178.6 us at ss_cold but in 212.4 us at ff_hot, and with 4 pF in 237.6 us at tt and 224.8 us at
ss_cold (signoff sim of wakeup_pin at commit a862071 with the added capacitance set to 0.5 pF,
1 pF and 2 pF in place of 3 pF, schematics with la_core extracted). Keep the potentiostat's
output and its wiring within 2.5 pF, or allow more time before the first sample.

IOUT is held at 0 until the output gate opens, and no bench reads charge above 130 nA after EN
rises. Once the gate opens, IOUT overshoots by 4.3 nA to 8.2 nA at 3 nA and by at most 2.5 nA at
300 nA before it settles. After a supply ramp with EN tied high the output overshoots
while the stages settle, before READY rises (startup prints the peak and the charge above
130 nA). On a slow supply ramp the supply detector keeps the sequencer in reset and restart
asserted until VDD has passed its threshold, so READY still rises once, after the output has
settled (startup_slow).

Input out of range
------------------

.. include:: range.rst

Using the model in a chip simulation
------------------------------------

model/logamp.sv is a real-number SystemVerilog model of the macro with the macro's pins.
IIN, IB2, IB4 and IOUT are currents in amps as ``real`` ports (IOUT is the current that the
pin sinks), VDD is the supply in volts, and EN, CLK, WAKE and READY are logic. READY comes from
the sequencer's own RTL (rtl/wake_seq.sv), which the model instantiates. Compile both files
with Icarus Verilog (``iverilog -g2012``) or any simulator with real ports.

The model follows the circuit's equations:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Model
   * - Input stage
     - Ix = SlopeRatio (IrefNa / ln 2) ln(IIN / IB2) + OffsetNa, at 0 below the intercept and at
       most IxMaxNa
   * - Output
     - IOUT = Mirror MulGain BiasCopy IB4 (Ix / IrefNa)^MulExponent, at most OutMaxNa
   * - Wake-up
     - from the output's release until the recovery starts, IOUT = Bump Ifinal
       exp(-t / BumpTau); from the recovery's start, Delay after restart falls,
       IOUT = Ifinal (1 - (1 + Spike + Tail) exp(-t / Rise) + Spike exp(-t / SpikeTau) +
       Tail exp(-t / TailTau)), each parameter given at 3 nA, 30 nA and 300 nA (Rise3nUs,
       Rise30nUs, Rise300nUs and so on) and interpolated on log(IIN)
   * - Timing
     - the sequencer's reset is released ResetUs after EN rises with VDD above 1.45 V, and
       IOUT is released ReleaseUs after restart falls
   * - Power-down
     - IOUT is 0 and READY is 0 while EN is low or VDD is below 1.45 V

The model bench (``signoff sim signoff/logamp.toml model --corner C``) runs the blocks at the
corner through the sign-off netlists: la_stage with la_core and la_bias in place at 3 nA, 30 nA
and 300 nA with the reference stage, la_muldiv over a grid of Ix and Iref around the corner's
own Iref, la_out over its input range and its release after restart, la_pwr's reset release,
and la_analog's IOUT through EN and restart at 3 nA, 30 nA and 300 nA (benches/model/wake.sp),
with EN and restart on the edges that the model's own sequencer gives, so that the
multiplier's and the output mirror's recovery is in the fit. It fits the parameters and
writes them to ``params.svh`` in its run folder, as a parameter override list. Instantiate the
model with the corner that your chip simulation runs at:

::

    logamp #(
    `include "params.svh"
    ) u_logamp (
      .IIN(iin), .IB2(ib2), .IB4(ib4), .VDD(vdd), .IOUT(iout),
      .EN(en), .CLK(clk), .WAKE(wake), .READY(ready)
    );

The model bench prints each parameter as ``param_*``. At the sign-off corners, in the CI run
of the results (model bench, fitted on the schematics with la_core extracted):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - IrefNa
     - 13.53
     - 11.36
     - 17.10
   * - SlopeRatio
     - 1.0003
     - 1.0058
     - 0.9923
   * - OffsetNa
     - -0.884
     - -1.059
     - -0.578
   * - IxMaxNa
     - 182.0
     - 111.0
     - 327.3
   * - BiasCopy
     - 1.0010
     - 0.9993
     - 1.0021
   * - MulGain
     - 0.9978
     - 1.0062
     - 0.9893
   * - MulExponent
     - 1.0016
     - 0.9898
     - 1.0153
   * - Mirror
     - 1.0004
     - 0.9999
     - 1.0007
   * - OutMaxNa
     - 2998
     - 1701
     - 3001
   * - Bump3n, Bump30n, Bump300n
     - 0.326, 0.169, 0
     - 0.359, 0.304, 0
     - 0.301, 0.123, 0
   * - BumpTau3nUs, BumpTau30nUs, BumpTau300nUs
     - 6.32, 1.54, 1
     - 27.7, 5.48, 1
     - 4.12, 1.76, 1
   * - Delay3nUs, Delay30nUs, Delay300nUs
     - 38.9, 28.7, 14.3
     - 49.4, 30.8, 15.3
     - 29.5, 24, 11.7
   * - Rise3nUs, Rise30nUs, Rise300nUs
     - 4.81, 2.56, 5.84
     - 6.29, 2.85, 3.46
     - 4.33, 3.56, 6.2
   * - Spike3n, Spike30n, Spike300n
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - SpikeTau3nUs, SpikeTau30nUs, SpikeTau300nUs
     - 4.81, 2.56, 5.84
     - 6.29, 2.85, 3.46
     - 4.33, 3.56, 6.2
   * - Tail3n, Tail30n, Tail300n
     - 0.314, 0.387, 0
     - 0.119, 0.66, 1.61e+04
     - 0.486, 0.281, 0.0282
   * - TailTau3nUs, TailTau30nUs, TailTau300nUs
     - 55.8, 11.7, 5.84
     - 52.5, 11.1, 3.46
     - 58.1, 14.7, 11.2
   * - ResetUs, ReleaseUs
     - 4.84, 16.47
     - 5.89, 13.30
     - 4.40, 15.76

At ss_cold and 300 nA the fit ends on a tail with the rise's own time constant, so Tail300n and
the rise's term cancel into a first-order rise (doc/failures.rst).

At ss_cold the input stage clips Ix at about 111 nA, so IOUT stops near 144 nA from about
1 uA, as the range bench reads on the transistors. The model's defaults are round values
near tt. The bench then runs the model
over the transfer sweep and compares it with the transistor transfer of la_analog at the same
corner (model_agreement). It also runs the model from 300 pA to 1 uA at 0 C and 70 C for the
stretch row conformance_wide, and prints the same range on the transistors
(circuit_conformance_wide_db) and the model's distance from them there (agreement_wide_pct).

The wake-up fit reads the rise, the overshoot's peak and its tail from 0.5 us means of
la_analog's IOUT, and then trims the time constant that decides the last exit from the band
of 2.47 nA, so that the model settles when the transistors do at each input. The bench prints
settle_circuit_us, settle_model_us and their difference settle_agreement_us at 3 nA (row
model_settling, at most 10 us), which checks the model's equations and edges against the
transistors through the same sequence. It does not test the law's shape away from the fitted
inputs.

The model does not model noise, supply rejection, the pin voltages, mismatch, the output
overshoot after a supply ramp, the recovery from an input at 0, the wake-up with more than
2 pF on IIN or with the bias currents starting at EN, or the transistor-level timing of EN and
CLK.

``make model_sweep RUN=folder`` runs the model from 100 pA to 10 uA at each corner's
parameters from a model bench run folder, and records the transfer and its error in
doc/model_sweep.csv with the date and command, with the plot doc/plots/model_sweep.png.

.. image:: plots/model_sweep.png

The model's IOUT from 100 pA to 10 uA at the parameters of each sign-off corner (solid) with
the ideal law dashed, and its error in % of 123.4 nA dotted on the right axis (model only, from
the model bench of the CI run of the results). Below about 1 nA the output is 0; above 1 uA
at ss_cold it stops at the input stage's clip.

Sequencer layout
----------------

.. include:: sequencer.rst

Not met or not built
--------------------

signoff/pending lists every row that is open, and ``signoff run`` prints it. Each open row
has three recorded attempts and its analysis in doc/failures.rst:

- slope_spread: the slope over 30 mismatch samples at tt, mean plus and minus 3 sigma, is
  wider than 47.3 nA to 52.3 nA per decade (figure in the results). The remaining spread
  comes from the stage mirrors and the 2:1 bias pair.
- muldiv_ratio_worst: the multiplier's ratio over its grid of Iref and Ix misses 2%, at every
  corner and crossing, because the lvt slope factor still moves with current density. At the
  currents that each corner actually uses, the error is 0.1% to 3.0%.
- wakeup_pin and wakeup_pin_ready_late: with 5 pF on IIN the wake-up at ss_cold and 3 nA
  takes longer than 200 us and READY rises before the output has settled (figures in the
  results). The restart pull-up leaves the pin above its operating level, and the excess
  charge is removed by the input current alone. Keep the pin's capacitance within the limit
  given under Power-down and wake-up.

The stretch row conformance_wide (300 pA to 1 uA on the model) is printed and gates nothing.
With IB2 = 1 nA the output clips at 0 below about 1 nA, so the model and the transistors both
read about 7.5 dB to 7.8 dB there. A wide-range mode (IB2 = 100 pA and IB4 = 9 nA) is not
built.

Noise is not characterised, because ngspice has no periodic noise analysis. The recovery of
the input pin after the input falls to 0 is not repaired in the circuit (see "Input out of
range").

Plots
-----

The plots below were drawn by ``make plots`` and ``make model_sweep`` from the CI run of
the results (commit 62e3dbd, folder build/signoff/logamp of its clean clone), except the
layout, which ``make layout_plot`` draws from the layout that the build writes. Each plot is
drawn from the files of one sign-off run, and has a caption
file next to it in doc/plots (its name with ``.txt``), which names the run folder, the bench,
each corner with its conditions, and whether each cell was simulated from its schematic, from
its extracted layout or as the model.

.. image:: plots/transfer.png

IOUT against IIN at tt, ss_cold and ff_hot from the transfer bench, with the ideal law
15 nA x log2(Iin / 1 nA) dashed.

.. image:: plots/error.png

IOUT minus the ideal law in % of 123.4 nA at the same corners, with the model's IOUT from
the model bench of the same run dashed in the colour of its corner.

.. image:: plots/slope_spread.png

The slope per decade of every mismatch sample at tt, by the same least-squares log fit as the
sign-off figure, with the mean, the mean plus and minus 3 sigma, and the window of 47.3 nA to
52.3 nA.

.. image:: plots/wakeup.png

IOUT, its DC reference and READY against the time after EN rises at ss_cold with 3 nA in.

.. image:: plots/la_core.png

The layout of la_core, drawn from ``build/layout/la_core.gds`` by ``make layout_plot``.

Run ``make plots RUN=folder`` on a folder that holds a sign-off run's ``spec/``. The target
installs gnuplot-nox from Debian where gnuplot is missing. The script reads every file before
it draws anything, and stops with an error on a file that is missing, garbled or short of its
range.
