Logarithmic amplifier datasheet
===============================

The macro converts an input current of 3 nA to 300 nA into an output current of
15 nA x log2(Iin / 1 nA), 49.8 nA per decade from 23.8 nA to 123.4 nA. It runs from
1.6 V to 2.0 V over 0 C to 70 C. With EN low every branch from VDD is open, the input pin is
held near its operating level and IOUT is 0. When EN rises, a restart pulse sets the loop
nodes, the output settles, and READY rises once after the number of clock cycles that WAKE
sets (at least 21).

The figures come from the sign-off benches in the clean-clone CI run of commit 3666c7a on 2026-12-23, with
la_core simulated from its extracted layout and every other leaf from its schematic (xschem
netlists with estimated wire loads and junction areas, in ngspice with the sky130A models).
None comes from a model, which is not written yet.

Results
-------

The row of the specification applies at the corner in parentheses, and the other corners are
printed by the same bench. Rows marked open stand on signoff/pending with their reasons.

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
     - 0.424 dB
     - 0.450 dB
     - 0.459 dB
     - transfer
   * - Slope per decade (analog blocks, DC)
     - printed
     - 50.13 nA
     - 49.22 nA
     - 51.19 nA
     - transfer
   * - Intercept (nominal)
     - within ±4 dB at 3σ (tt)
     - 0.59 dB
     - 0.51 dB
     - 0.76 dB
     - transfer
   * - Intercept, mean ± 3σ of 30 samples
     - within ±4 dB
     - -0.66 dB to 2.02 dB
     -
     -
     - transfer
   * - Error against the ideal law, mean + 3σ of 30 samples
     - at most 10 %
     - 8.59 %
     -
     -
     - transfer
   * - Slope, mean ± 3σ of 30 samples
     - 47.3 nA to 52.3 nA
     - 45.7 nA to 54.9 nA (open)
     -
     -
     - transfer
   * - Slope change, 0 C and 70 C against 27 C
     - at most 3 %
     - 0.90 %
     - 0.98 %
     - 0.97 %
     - tempco
   * - Supply power at 30 nA (tt row)
     - at most 4 uW
     - 1.14 uW
     - 0.87 uW
     - 1.64 uW
     - power
   * - Supply current with EN low (ff_hot row)
     - at most 20 nA
     - 1.80 nA
     - 1.63 nA
     - 2.06 nA
     - pd
   * - Wake-up at 3 nA to within 2.47 nA (ss_cold row)
     - at most 200 us
     - 133.5 us
     - 135.8 us
     - 156.3 us
     - wakeup
   * - Charge of IOUT above 130 nA after EN
     - at most 0.1 pC
     - 0 pC
     - 0 pC
     - 0 pC
     - wakeup
   * - Whole-IP slope per decade (tt row)
     - 47.3 nA to 52.3 nA
     - 50.18 nA
     - 49.30 nA
     - 51.21 nA
     - function
   * - Whole-IP error at 3, 30, 300 nA
     - at most 10 % of 123.4 nA
     - 1.31 %
     - 2.21 %
     - 2.20 %
     - function
   * - Worst phase margin of every loop
     - at least 45 deg
     - 65.7 deg
     - 67.3 deg
     - 66.4 deg
     - stability
   * - Supply ramp in 10 us, 30 nA
     - at most 200 us
     - 98.2 us
     - 94.5 us
     - 104.8 us
     - startup
   * - Supply, IB2 and IB4 ramp in 10 us, 30 nA
     - at most 200 us
     - 99.2 us
     - 114.9 us
     - 104.9 us
     - startup_bias
   * - Supply ramp in 10 us, 3 nA, pin from 0 V
     - at most 200 us
     - 140.6 us
     - 134 us
     - 160.7 us
     - startup_3n
   * - READY after EN, WAKE = 24
     - 242 us to 270 us
     - 245 us
     - 255 us
     - 245 us
     - wakeup
   * - Multiplier ratio, worst over Iref and Ix
     - at most 2 %
     - 3.12 % (open)
     - 2.83 % (open)
     - 3.61 % (open)
     - muldiv_dc
   * - Reference pair drain difference
     - at most 27 mV
     - 1.66 mV
     - 0.19 mV
     - 3.39 mV
     - stage_dc
   * - IIN pin at 3 nA and 300 nA
     - printed
     - 0.74 V to 1.05 V
     - 0.85 V to 1.14 V
     - 0.59 V to 0.93 V
     - transfer
   * - Folder
     - Contents
   * - xschem
     - leaf schematics (la_core, la_stage, la_muldiv, la_out, la_bias, la_pwr) and xschemrc
   * - layout
     - la_core.tcl (Magic) and the script that draws its picture
   * - spice
     - la_analog.spice and logamp.spice, the levels above the leaves
   * - rtl
     - wake_seq.sv
   * - benches
     - the sign-off benches, their fixtures, and block benches in benches/blocks
   * - scripts
     - Tcl measurements, the stability and leakage benches, synthesis and the gate-level SPICE writer
   * - signoff
     - logamp.toml, crossings.toml, core.toml, the copied limits, and the pending list
   * - tests
     - tcltest suites, the sequencer's RTL bench, cases
   * - doc
     - datasheet, design review, design failures, layout, crossings

Operation
---------

The input stage holds the IIN pin with a source follower (MF) on the gate of the input log
device MA. MF carries the resistor current alone, and a pMOS and an nMOS mirror, each of two units a side
behind about 2 MOhm of source resistance, copy it into the multiplier as Ix. Cascodes hold the
drains of each log pair at one level. The reference stage is the same cell at 45 nA against
22.5 nA and gives Iref. The multiplier-divider's pfet_01v8_lvt units (4, 8, 5 and 10 of one size
for M9, M10, M11 and M12, so both pairs run at equal density) form Iout = Ib4 Ix / Iref, and a
cascoded nMOS mirror sinks Iout at the IOUT pin through a gate that opens about 20 us after
restart ends. Restart holds the multiplier as in power-down (s1 open, M9 to M12 gates low), so
after a supply ramp its gates start below their levels and rise to them within microseconds.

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
   * - about 20 us after restart ends
     - la_out's output gate opens (IOUT is 0 until then)
   * - 134 us to 157 us
     - output within 2.47 nA of its final value at 3 nA (wakeup at tt, ss_cold and ff_hot)
   * - 242 us to 270 us
     - READY rises on the clock edge after WAKE edges (WAKE = 24)

Power-down and supply ramps
---------------------------

Series switches on the ground side open every branch from VDD, the log devices' gates are
clamped, and the sequencer's rail is switched off by a pfet_01v8_hvt header. The IB2 and IB4
input devices stay on from the bench currents, so the slowest bias nodes are ready at wake-up.
A follower drives the IB2 copy gates, so the 1 nA charges only its own pin, and during restart
the 1 nA nodes are precharged and the IB4 pMOS gates pulled to their level, so the macro also
starts when IB2 and IB4 ramp with the supply (startup_bias).
On a supply ramp with EN tied to VDD the supply detector keeps the sequencer in reset and
restart asserted until VDD has passed its threshold.

At EN rising IOUT is held at 0 until about 20 us after restart ends (an RC delay in la_out),
while the multiplier, held off through restart, comes up. The wakeup bench reads 0 pC above
130 nA at tt, ss_cold and ff_hot.

Crossings
---------

The crossing corners (fast devices hot at 1.6 V, slow devices cold at 2.0 V, and each device
corner against the other resistor corner) are in doc/crossings.rst, with the short benches
that CI runs there and the whole-IP benches run once by ``make crossings``.

Plots
-----

The plots are drawn by ``make plots`` from the files that one sign-off run leaves in its run
folder. Each plot has a caption file next to it in doc/plots (its name with ``.txt``), which
names the run folder, the bench, each corner with its conditions, and whether each cell was
simulated from its schematic, from its extracted layout or as the model. The run folder and
netlist are also printed under each plot.

.. image:: plots/transfer.png

IOUT against IIN at tt, ss_cold and ff_hot from the transfer bench, with the ideal law
15 nA x log2(Iin / 1 nA) dashed.

.. image:: plots/error.png

IOUT minus the ideal law in % of 123.4 nA at the same corners, with the model's IOUT dashed in
the colour of its corner.

.. image:: plots/slope_spread.png

The slope per decade of every mismatch sample at tt, by the same least-squares log fit as the
sign-off figure, with the mean, the mean ± 3σ and the window of 47.3 nA to 52.3 nA.

.. image:: plots/wakeup.png

IOUT, its DC reference and READY against the time after EN rises at ss_cold with 3 nA in.

.. image:: plots/la_core.png

The layout is drawn from ``build/layout/la_core.gds`` by ``make layout_plot``.

Until the plots are redrawn from the next sign-off run, the transfer and wake-up plots in the
repository are from the first cut's run, and the error and slope plots are not drawn yet.

Drawing the plots
~~~~~~~~~~~~~~~~~

Run ``make plots`` after ``signoff run signoff/logamp.toml``. It installs gnuplot-nox from
Debian where gnuplot is missing, and writes the plots and their captions to doc/plots. You can
name another run folder that holds ``spec/`` with RUN, the model bench's run folder with MODEL
(RUN by default) and the output folder with PLOTS:

::

    make plots RUN=build/signoff/logamp MODEL=build/signoff/logamp PLOTS=doc/plots

The script reads every file below before it draws anything, and stops with an error on a file
that is missing, garbled or short of its range (a sweep that does not reach from 3 nA to
300 nA, or a wave that ends less than 400 us after EN rises). Each transistor-level folder must
also hold the deck ``run.sp`` and the netlist ``cells.spice`` that signoff writes there, which
give the conditions and the source of each cell.

.. list-table::
   :header-rows: 1

   * - Plot
     - Files
   * - transfer.png
     - RUN/spec/transfer/tt/transfer.dat, and the same for ss_cold and ff_hot
   * - error.png
     - the transfer files, and MODEL/spec/model/tt/model_transfer.dat and the same for ss_cold
       and ff_hot
   * - slope_spread.png
     - RUN/spec/transfer/tt_sample_1/transfer.dat to tt_sample_N, numbered without a gap
   * - wakeup.png
     - RUN/spec/wakeup/ss_cold/wave.dat

The transfer bench writes transfer.dat as the sweep index, iin_a, iout_a and pin_a, and the
wakeup bench writes wave.dat as the time, IOUT, the DC reference, EN, READY, restart and the
IIN pin. The model bench's model_transfer.dat holds the columns iin_a, iout_model and
iout_transistor in amps, with no header and one row per input point from 3 nA to 300 nA.
