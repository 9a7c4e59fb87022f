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
and `signoff`, the project's sign-off command. Both commands below first run `make setup`, which installs Tcl,
tcllib and patch from Debian where they are missing and stops if one of the tools is absent. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the main job, which builds the netlists and the gate-level sequencer from source and
prints the typical-corner transfer curve as a table:

```
make transfer
```

Run the tests, which build everything (netlists, the gate-level sequencer and the layout of
la_core), run the measurement tests and the sequencer's RTL bench (closing on a line
`N passed, N failed`), and run `signoff run` on every configuration in `signoff/`
(`core.toml`, `crossings.toml` and `logamp.toml`):

```
make check
```

While designing, `make sim BENCH=wakeup CORNER=ss_cold` runs one bench at one corner, and
`make seq_sim` runs the sequencer's self-checking bench around the model. `make seq_flow` takes the
sequencer through the stock OpenROAD flow on sky130hd at the slow and fast corners
(scripts/seq_flow.tcl, about 1.5 minutes, into build/seq_flow). `make layout` draws la_core in
Magic, `make layout_plot` draws its picture, `make plots RUN=folder` draws the datasheet's
plots from a sign-off run (datasheet, section Plots), and `make crossings` runs the whole-IP benches
once at the crossing corners, outside CI (doc/crossings.rst).

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.6 V to 2.0 V | one supply for the analog blocks and the sequencer |
| IIN | current into the pin | 3 nA to 300 nA | electrode current; the pin sits at 0.59 V to 1.14 V over the sign-off corners (transfer) |
| IOUT | current into the pin | 0 to 130 nA, pin at 0.5 V to VDD - 0.2 V | log-coded output, 0 while powered down and until about 20 us after restart ends |
| IB2 | current into the pin | 1 nA | intercept bias |
| IB4 | current into the pin | 15 nA | gain bias and the source of every internal bias |
| EN | CMOS input | | 1 runs the IP, 0 powers it down |
| CLK | CMOS input | 100 kHz | sequencer clock |
| WAKE[4:0] | static CMOS inputs | 0 to 31, used as at least 21 | cycles from reset release to READY |
| READY | CMOS output | | 1 once the output has settled, 0 while powered down |

## Results

Every figure below is from `signoff run` in the clean-clone CI run (`.ci/run`, empty HOME, 3858 s
on 8 cores) of commit 3666c7a on 2026-12-23, on the schematics of la_stage, la_muldiv, la_out, la_bias and la_pwr with la_core
simulated from its extracted layout (Magic, parasitics "c"). The row applies at the corner in
parentheses, and the other corners are printed by the same bench. Nothing here comes from a
model, which is not written yet. The crossing corners are in doc/crossings.rst and the drawn
core in doc/layout.rst.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Log conformance, 3 nA to 300 nA | at most 1.5 dB | 0.424 dB | 0.450 dB | 0.459 dB | transfer |
| Slope per decade (analog blocks, DC) | printed | 50.13 nA | 49.22 nA | 51.19 nA | transfer |
| Intercept (nominal) | within ±4 dB at 3σ (tt) | 0.59 dB | 0.51 dB | 0.76 dB | transfer |
| Intercept, mean ± 3σ of 30 samples | within ±4 dB | -0.66 dB to 2.02 dB | | | transfer |
| Error against the ideal law, mean + 3σ of 30 samples | at most 10 % | 8.59 % | | | transfer |
| Slope, mean ± 3σ of 30 samples | 47.3 nA to 52.3 nA | 45.7 nA to 54.9 nA (open) | | | transfer |
| Slope change, 0 C and 70 C against 27 C | at most 3 % | 0.90 % | 0.98 % | 0.97 % | tempco |
| Supply power at 30 nA (tt row) | at most 4 uW | 1.14 uW | 0.87 uW | 1.64 uW | power |
| Supply current with EN low (ff_hot row) | at most 20 nA | 1.80 nA | 1.63 nA | 2.06 nA | pd |
| Wake-up at 3 nA to within 2.47 nA (ss_cold row) | at most 200 us | 133.5 us | 135.8 us | 156.3 us | wakeup |
| Charge of IOUT above 130 nA after EN | at most 0.1 pC | 0 pC | 0 pC | 0 pC | wakeup |
| Whole-IP slope per decade (tt row) | 47.3 nA to 52.3 nA | 50.18 nA | 49.30 nA | 51.21 nA | function |
| Whole-IP error at 3, 30, 300 nA | at most 10 % of 123.4 nA | 1.31 % | 2.21 % | 2.20 % | function |
| Worst phase margin of every loop | at least 45 deg | 65.7 deg | 67.3 deg | 66.4 deg | stability |
| Supply ramp in 10 us, 30 nA | at most 200 us | 98.2 us | 94.5 us | 104.8 us | startup |
| Supply, IB2 and IB4 ramp in 10 us, 30 nA | at most 200 us | 99.2 us | 114.9 us | 104.9 us | startup_bias |
| Supply ramp in 10 us, 3 nA, pin from 0 V | at most 200 us | 140.6 us | 134 us | 160.7 us | startup_3n |
| READY after EN, WAKE = 24 | 242 us to 270 us | 245 us | 255 us | 245 us | wakeup |
| Multiplier ratio, worst over Iref and Ix | at most 2 % | 3.12 % (open) | 2.83 % (open) | 3.61 % (open) | muldiv_dc |
| Reference pair drain difference | at most 27 mV | 1.66 mV | 0.19 mV | 3.39 mV | stage_dc |
| IIN pin at 3 nA and 300 nA | printed | 0.74 V to 1.05 V | 0.85 V to 1.14 V | 0.59 V to 0.93 V | transfer |

IOUT is held at 0 while EN is low and until about 20 us after restart falls; restart holds the
multiplier off, and the delay in la_out covers its wake-up. The wakeup bench reads 0 pC above
130 nA at every sign-off corner. After a supply ramp at 30 nA the output overshoots while the
stages settle: startup prints a peak of 107 nA at tt and 162.7 nA at ff_hot, 0.21 pC above
130 nA (0.36 pC in startup_bias at ff_hot), before READY.

### Not met or not built yet

signoff/pending lists what is open, and `signoff run` prints it: the slope spread over
mismatch and the multiplier ratio over its grid (each with three recorded attempts in
doc/failures.rst), the real-number model and its rows, and the sequencer's command benches and
flow. Every whole-IP bench at the crossings is within its limit (doc/crossings.rst).

## Files

| Folder | Contents |
|---|---|
| xschem | leaf schematics (la_core, la_stage, la_muldiv, la_out, la_bias, la_pwr) and xschemrc |
| layout | la_core.tcl (Magic) and the script that draws its picture |
| spice | la_analog.spice and logamp.spice, the levels above the leaves |
| rtl | wake_seq.sv |
| flow | config.mk and constraint.sdc of wake_seq for the stock OpenROAD flow (sky130hd) |
| benches | the sign-off benches, their fixtures, and block benches in benches/blocks |
| scripts | Tcl measurements, the stability and leakage benches, synthesis and the gate-level SPICE writer |
| signoff | logamp.toml, crossings.toml, core.toml, the copied limits, and the pending list |
| tests | tcltest suites, the sequencer's RTL bench, cases |
| doc | datasheet, design review, design failures, layout, crossings |
