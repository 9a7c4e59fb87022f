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
`make seq_sim` runs the sequencer's self-checking RTL bench. `make layout` draws la_core in
Magic, `make layout_plot` draws its picture, and `make crossings` runs the whole-IP benches
once at the crossing corners, outside CI (doc/crossings.rst).

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.6 V to 2.0 V | one supply for the analog blocks and the sequencer |
| IIN | current into the pin | 3 nA to 300 nA | electrode current, pin held near 0.8 V to 1.2 V |
| IOUT | current into the pin | 0 to 130 nA, pin at 0.5 V to VDD - 0.2 V | log-coded output, 0 while powered down |
| IB2 | current into the pin | 1 nA | intercept bias |
| IB4 | current into the pin | 15 nA | gain bias and the source of every internal bias |
| EN | CMOS input | | 1 runs the IP, 0 powers it down |
| CLK | CMOS input | 100 kHz | sequencer clock |
| WAKE[4:0] | static CMOS inputs | 0 to 31, used as at least 21 | cycles from reset release to READY |
| READY | CMOS output | | 1 once the output has settled, 0 while powered down |

## Results

Every figure is from the schematic (xschem netlists with estimated wire loads), simulated by
`signoff run signoff/logamp.toml` in `.ci/run` on a fresh clone on 2026-12-23. The row of the
specification applies at the corner named in parentheses; the other corners are printed by the
same bench. The intercept spread over 30 fixed-seed mismatch samples at tt is 1.52 dB at
3 sigma (limit 4 dB). Nothing here comes from an extracted layout or from a model: la_core is
not drawn yet, and the real-number model is not written yet.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Log conformance, 3 nA to 300 nA | at most 1.5 dB | 0.169 dB | 0.166 dB | 0.269 dB | transfer |
| Slope per decade (analog blocks, DC) | printed | 48.5 nA | 49.3 nA | 48.7 nA | transfer |
| Intercept (nominal) | within ±4 dB (3σ of mismatch at tt: 1.52 dB) | 0.159 dB | 0.355 dB | 0.289 dB | transfer |
| Slope change, 0 C and 70 C against 27 C | at most 3 % | 1.22 % | 1.66 % | 0.527 % | tempco |
| Supply power at 30 nA (tt row) | at most 4 uW | 0.96 uW | 0.715 uW | 1.44 uW | power |
| Supply current with EN low (ff_hot row) | at most 20 nA | 3.08 nA | 2.83 nA | 3.4 nA | pd |
| Wake-up at 3 nA to within 2.47 nA (ss_cold row) | at most 200 us | 89.7 us | 99.9 us | 95.7 us | wakeup |
| Whole-IP slope per decade (tt row) | 47.3 nA to 52.3 nA | 48.7 nA | 49.5 nA | 48.9 nA | function |
| Whole-IP error at 3, 30, 300 nA | at most 10 % of 123.4 nA | 2.66 % | 1.53 % | 2.42 % | function |
| Worst phase margin of every loop | at least 45 deg | 72.1 deg | 71.5 deg | 72.8 deg | stability |
| Supply ramp in 10 us, 30 nA | at most 200 us | 166 us | 160 us | 181 us | startup |
| Supply ramp in 10 us, 3 nA, pin from 0 V | at most 200 us | 94.2 us | 108 us | 100 us | startup_3n |
| READY after EN, WAKE = 24 | 242 us to 270 us | 245 us | 255 us | 245 us | wakeup |
| READY after a 10 us supply ramp | 242 us to 270 us | 249 us | 259 us | 249 us | startup |
| READY margin after settling, 1 ms supply ramp | at least 0 us | 198 us | 197 us | 199 us | startup_slow |
| V(IIN) when restart falls, 3 nA | printed | 1.04 V | 1.13 V | 0.933 V | wakeup |

The time of each run, one ngspice thread on a machine shared with the other runs, is read
from the timestamps of its run folder in the same sign-off run. That whole CI run took 21 minutes (1287 s) on 8 cores: 16 minutes in the spec
check and 5 minutes in the two planted faults, each of which reruns its row at every corner.

| Bench | What it runs | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| transfer | DC sweep, 11 points (and 30 mismatch samples at tt) | 2 s | 2 s | 2 s |
| tempco | DC sweep at 0 C, 27 C, 70 C | 7 s | 7 s | 7 s |
| stability | 15 loop-gain runs | 15 s | 14 s | 16 s |
| muldiv_dc | DC operating points of la_muldiv and la_out | 0 s | 0 s | 0 s |
| leakage | 150 us transient, EN low |  |  | 40 s |
| function | 820 us whole-IP transient | 200 s | 214 s | 199 s |
| power | 400 us whole-IP transient | 106 s | 85 s | 104 s |
| pd | 150 us whole-IP transient, EN low | 35 s | 28 s | 46 s |
| wakeup | 1.01 ms whole-IP transient with DC reference | 313 s | 353 s | 344 s |
| startup | 1.01 ms whole-IP transient with DC reference | 352 s | 343 s | 366 s |
| startup_3n | 1.01 ms whole-IP transient with DC reference | 334 s | 319 s | 318 s |
| startup_slow | 1.7 ms whole-IP transient with DC reference | 507 s | 533 s | 552 s |

### Not met or not built yet

signoff/pending lists what is open, and `signoff run` prints it: the real-number model and its
rows, the sequencer's flow and its rows, the drawn core and its extracted conformance, and the
planted faults that come with those parts. Every row of the specification that has a bench is
met on the schematic at every corner where it applies.

## Files

| Folder | Contents |
|---|---|
| xschem | leaf schematics (la_core, la_stage, la_muldiv, la_out, la_bias, la_pwr) and xschemrc |
| layout | la_core.tcl (Magic) and the script that draws its picture |
| spice | la_analog.spice and logamp.spice, the levels above the leaves |
| rtl | wake_seq.sv |
| benches | the sign-off benches, their fixtures, and block benches in benches/blocks |
| scripts | Tcl measurements, the stability and leakage benches, synthesis and the gate-level SPICE writer |
| signoff | logamp.toml, crossings.toml, core.toml, the copied limits, and the pending list |
| tests | tcltest suites, the sequencer's RTL bench, cases |
| doc | datasheet, design review, design failures, layout, crossings |
