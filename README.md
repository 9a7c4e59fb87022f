# dampen-logamp: current-mode logarithmic amplifier for sky130A

This is a hard macro for a wearable electrochemical sensor chip. It takes the potentiostat's
sunk electrode current, 3 nA to 300 nA, and returns a current of 15 nA x log2(Iin / 1 nA),
which is 49.8 nA per decade from 23.8 nA to 123.4 nA. It runs from 1.6 V to 2.0 V over 0 C
to 70 C, powers down between samples, and raises READY once its output is valid.

Two matched log stages follow Hart's extended translinear principle: a res_high_po resistor
sits in a weak-inversion loop, so its current is (n U_T / R) ln(Iin / Ib2). A reference
stage at a 2:1 ratio gives (n U_T / R) ln 2, and a pMOS translinear multiplier-divider forms
Ib4 x Ix / Iref, which cancels n, U_T and R. Gain is set by IB4 (15 nA) and the intercept by
IB2 (1 nA).

```
           IB2  IB4                                         EN  CLK  WAKE[4:0]
            |    |                                           |    |     |
        +---v----v---+  bias copies, 2:1 pair       +--------v----v-----v---+
        |  la_bias   |------------------------+     | la_pwr    wake_seq    |
        +--+-----+---+                        |     | header    (sky130_fd  |
           |     |   restart pull-up          |     | detector  _sc_hd)     |
   IIN  +--v-----v--+   Ix   +-----------+    |     | isolation             |
  ----->| la_stage  |------->|           |<---+     +--+------------+-------+
        |  input    |        | la_muldiv |  Ib4        | en, restart| READY
        +-----+-----+  Iref  |  Ib4·Ix   |             v            v
              | core |------>|  ------   |       every block
        +-----+-----+        |   Iref    |
        | la_stage  |        +-----+-----+
        | reference |              | Iout      +--------+
        +-----------+              +---------->| la_out |-----> IOUT
           la_core: log devices and R array    +--------+
```

## Getting started

The project needs the machine's EDA tools where they are installed: ngspice, xschem, Yosys
(with read_slang), Icarus Verilog, Magic, Netgen, KLayout, the sky130A kit under `$PDK_ROOT`,
the OpenROAD flow under `$FLOW_HOME`, and `signoff`, the project's sign-off command. Both commands
below first run `make setup`, which installs Tcl, tcllib, patch, time and gnuplot-nox from Debian
where they are missing and stops if one of the tools is absent. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the main job, which builds the netlists, the gate-level sequencer and the sequencer's RTL
for co-simulation from source and prints the typical-corner transfer curve as a table. It
exits 0 once the simulation has run and written its figures, also when a row misses (the
transfer bench at tt carries the slope_spread row, which is open), and fails when the run
wrote none:

```
make transfer
```

Run the tests, which build everything (netlists, the gate-level sequencer, its RTL for
co-simulation and the layout of la_core), run the measurement tests and the sequencer's testbench around the model (closing on
a line `N passed, N failed`), and run `signoff run` on every configuration in `signoff/`
(`core.toml`, `crossings.toml` and `logamp.toml`) at once, printing each log in turn. The
logamp configuration also runs the model bench (block benches, the fit, the model in Icarus
and the comparison with the transistors), the sequencer's testbench and its OpenROAD flow:

```
make check
```

While designing, `make sim BENCH=wakeup CORNER=ss_cold` runs one bench at one corner, and
`make seq_sim` runs the sequencer's self-checking bench around the model. `make seq_flow` takes the
sequencer through the stock OpenROAD flow on sky130hd at the slow and fast corners
(scripts/seq_flow.tcl, about 1.5 minutes, into build/seq_flow). `make layout` draws la_core in
Magic, `make layout_plot` draws its picture, `make plots RUN=folder` draws the datasheet's
plots from a sign-off run (datasheet, section Plots), and `make crossings` runs the whole-IP benches
once at the crossing corners, outside CI (doc/crossings.rst). `make model_sweep RUN=folder`
runs the model from 100 pA to 10 uA at each corner's parameters from a sign-off run and
records it in doc/model_sweep.csv, and `make results SIGNOFF_RUNS=folder LABEL=...` writes the
datasheet's tables from the runs' own tables. `make range` runs the out-of-range benches at tt, ss_cold
and ff_hot (DC points, recovery with EN held high and recovery by an EN pulse), outside CI,
since no row of the specification judges them (datasheet, section Input out of range).

The whole-IP benches (benches/*.sp at the top level) hold the macro's netlist with the chip
around it: bias sources, the input pin's capacitance, EN and CLK through 1 kOhm, and a
diode-connected pMOS as the next stage. function, startup, startup_3n, startup_bias,
startup_slow, wakeup_fs (wake-up at 300 nA), wakeup_pin (wake-up at 3 nA with 5 pF on IIN),
wakeup_bias (IB2 and IB4 stepping on at EN), pd_cycle (EN low after a pulse that ends inside
restart and after a completed wake-up) and recovery_en_pulse run the sequencer as its
RTL in Icarus through ngspice's d_cosim, with kit cells at its pins
(spice/wake_seq_rtl.spice); pd, power, the leakage bench and wakeup, at the wake-up row's
corner ss_cold, run its gate-level netlist of kit cells. analog_op prints the operating
points of the signal path from la_analog at 3 nA and 300 nA.
Each transient ends once its rows are decided: 310 us for a wake-up or a 10 us supply ramp,
longer where input steps (function, 570 us), the power average (power, 400 us), two EN pulses
(pd_cycle, 601 us) or the slow supply ramp (startup_slow, 1.35 ms) need it.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.6 V to 2.0 V | one supply for the analog blocks and the sequencer |
| IIN | current into the pin | 3 nA to 300 nA | electrode current; the pin sits at 0.59 V to 1.14 V over the sign-off corners (transfer in the CI run below, la_core extracted) |
| IOUT | current into the pin | 0 to 130 nA, pin at 0.5 V to VDD - 0.2 V | log-coded output, 0 while powered down and until 12.8 us to 13.5 us after restart ends (ReleaseUs of the model bench in the CI run below, la_out on its schematic) |
| IB2 | current into the pin | 1 nA | intercept bias |
| IB4 | current into the pin | 15 nA | gain bias and the source of every internal bias |
| EN | CMOS input | | 1 runs the IP, 0 powers it down |
| CLK | CMOS input | 100 kHz | sequencer clock |
| WAKE[4:0] | static CMOS inputs | 0 to 31, used as at least 21 | cycles from reset release to READY |
| READY | CMOS output | | 1 once the output has settled, 0 while powered down |

## Results

The figures below are from the clean-clone CI run of commit 62e3dbd (`.ci/run` with an empty
HOME, started 2026-12-24 23:32 UTC), on the schematics of the leaves with la_core simulated
from its extracted layout, except where a row names the model. The datasheet
(doc/datasheet.rst) holds every row with its bench and corner.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| conformance, 3 nA to 300 nA | at most 1.5 dB | 0.460 dB | ff_hot |
| function, whole IP at 3, 30 and 300 nA | at most 10% of 123.4 nA | 2.29% | ss_cold |
| function_tt, whole-IP slope | 47.3 to 52.3 nA/dec | 50.10 nA/dec | tt |
| slope_tempco, 0 C and 70 C against 27 C | at most 3% | 0.97% | ff_hot |
| intercept_spread, mean +- 3 sigma of 30 samples | -4 dB to 4 dB | -0.65 dB to 2.11 dB | tt |
| slope_spread, mean +- 3 sigma of 30 samples | 47.3 to 52.3 nA/dec | 45.4 to 55.8 nA/dec, **not met** | tt |
| power at 30 nA | at most 4 uW | 1.14 uW | tt |
| pd_current, supply current with EN low | at most 20 nA | 2.11 nA (and 16 nA into IB2 and IB4, no row) | ff_hot |
| pd_after_restart and pd_after_ready, supply current with EN low after a 1 us EN pulse inside restart and after a completed wake-up | at most 20 nA | 1.97 nA and 2.36 nA | ff_hot |
| wakeup, EN to output within 2.47 nA at 3 nA | at most 200 us | 112.0 us | ss_cold |
| wakeup_fs_peak, IOUT peak of a wake-up at 300 nA | at most 130 nA | 126.9 nA, no charge above 130 nA | ff_hot |
| wakeup_bias, wake-up with IB2 and IB4 stepping on at EN | at most 200 us | 142.1 us | ss_cold |
| wakeup_pin, wake-up at 3 nA with 5 pF on IIN | at most 200 us | 268.6 us, **not met** | ss_cold |
| signal_path_vds, smallest V_DS of the signal path | at least 100 mV | 103.0 mV | ss_cold |
| model_settling, model against la_analog through EN and restart | at most 10 us | 1.27 us | tt (model) |
| startup, supply ramp at 30 nA | at most 200 us | 110.4 us | ss_cold |
| stability, phase margin of every loop | at least 45 deg | 65.7 deg (48.3 deg at the crossing ff_hot_lv) | tt |
| model_agreement, model against transistors | at most 3% of 123.4 nA | 0.87% | ss_cold (model) |
| conformance_wide, 300 pA to 1 uA (stretch, gates nothing) | at most 1.5 dB | 7.78 dB, not met | ff_hot, 70 C (model) |
| muldiv_ratio_worst, multiplier over its grid | at most 2% | 3.66% (3.77% at ff_hot_lv), **not met** | ff_hot |
| seq_bench and seq_reset | 0 failures, 0 unknown outputs | 0 and 0 | RTL and model in Icarus |
| seq_setup_slack, seq_hold_slack, seq_route | at least 0 ns, 0 violations | 7996.87 ns, 0.13 ns, 0 | OpenROAD, slow and fast |

The rows marked not met stand in signoff/pending with their analysis and three recorded
attempts in doc/failures.rst, so `signoff run` ends in SIGNOFF OPEN for logamp and crossings
and SIGNOFF PASS for core. The drawn core passes DRC and LVS (core.toml).

That CI run took 2184 s (36.4 minutes) on 8 cores, with 13842 s of user and 151 s of system
CPU time (233 minutes in all), against the specification's aim of 30 minutes and the 100
minutes of CPU that a 2-core machine allows (/usr/bin/time around `.ci/run`, nothing else of
this project running). It does not meet that bound on this machine. The machine ran about
four times slower than on the day before: `make transfer` on the clone took 117 s, where the
same command on the clone of commit 56a63c0 had taken 29 s, and the same bench on commit
3accf50 and on 62e3dbd, run side by side, took the same time (transfer at tt, 27.0 s and
26.6 s; wakeup_fs at tt, 207 s and 198 s). The previous clean-clone runs, 713 s to 956 s with
4330 s to 5848 s of CPU (72 to 99 minutes), were already near the bound. pd_cycle, the one
bench that 62e3dbd adds, ran for 175 s of the 2184 s. A repeat on commit 4d98a3e, which
changes only a helper of the pd_cycle post script, was green in 1945 s with 13133 s of user
and 143 s of system CPU (221 minutes), with the same pd_cycle figures, and `make transfer` on
that clone exited 0 in 84 s. The longest single runs were the
gate-level wakeup at ss_cold (630 s), startup_slow at each corner (481 s to 506 s) and power at
each corner (391 s to 462 s), and the planted faults took 462 s. The earlier runs of commits
71aa9d0 (643 s, 3506 s of CPU) and a658c03 (3435 s, 13258 s of CPU) are described in
doc/failures.rst, Sign-off time.

## Files

| Folder | Contents |
|---|---|
| xschem | leaf schematics (la_core, la_stage, la_muldiv, la_out, la_bias, la_pwr) and xschemrc |
| layout | la_core.tcl (Magic) and the script that draws its picture |
| spice | la_analog.spice and logamp.spice, the levels above the leaves |
| rtl | wake_seq.sv |
| model | the real-number model logamp.sv, its transfer testbench and the parameter fit (fit.tcl) |
| flow | config.mk and constraint.sdc of wake_seq for the stock OpenROAD flow (sky130hd) |
| benches | the sign-off benches, their fixtures, block benches in benches/blocks, and the model bench's block decks in benches/model |
| scripts | Tcl measurements, the command benches (stability, leakage, model, seq_sim, seq_flow), synthesis, the gate-level SPICE writer, plots and datasheet tables |
| signoff | logamp.toml, crossings.toml, core.toml, the copied limits, and the pending list |
| tests | tcltest suites, the sequencer's testbench around the model, cases, planted faults |
| doc | datasheet and its generated tables, design review, design failures, layout, crossings, the model sweep record, plots |
