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
(with read_slang), Icarus Verilog, tclsh with tcllib, the sky130A kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the main job, which builds the netlists and the gate-level sequencer from source and
prints the typical-corner transfer curve as a table:

```
make transfer
```

Run the tests, which build everything, run the measurement tests and the sequencer's RTL bench
(closing on a line `N passed, N failed`), and run `signoff run` on `signoff/logamp.toml`:

```
make check
```

While designing, `make sim BENCH=wakeup CORNER=ss_cold` runs one bench at one corner, and
`make seq_sim` runs the sequencer's self-checking RTL bench.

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

RESULTS_TABLE

## Files

| Folder | Contents |
|---|---|
| xschem | leaf schematics (la_core, la_stage, la_muldiv, la_out, la_bias, la_pwr) and xschemrc |
| spice | la_analog.spice and logamp.spice, the levels above the leaves |
| rtl | wake_seq.sv |
| benches | the sign-off benches, their fixtures, and block benches in benches/blocks |
| scripts | Tcl measurements, the stability bench, synthesis and the gate-level SPICE writer |
| signoff | logamp.toml, the copied limits, and the pending list |
| tests | tcltest suites, the sequencer's RTL bench, cases |
| doc | datasheet, design review, design failures |
