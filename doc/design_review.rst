Design review
=============

The plan was reviewed before design work by reading the kit's model cards and Liberty and
by arithmetic, with no simulation. A second review of the plan added three cases on start-up
and wake-up. Each finding below is kept with the run that covers it. No requirement was eased.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
   * - 1
     - Multiplier-divider at ss_cold and 1.6 V. With M9 and M10 on VDD the common node of M11
       and M12 needs an area ratio near 100 for 100 mV of headroom, and the slope factor
       changes over that span of current density, which gives about 110 nA a decade. Mixed
       device types make Iout go as a power of Ix / Iref.
     - blocks function and conformance
     - Four pfet_01v8_lvt units of one size at nearly equal current density, M9 and M10 on a
       shared node s1 held below VDD by a diode carrying Iref + Ix, one power-down switch on
       that node.
     - muldiv_dc at each corner with the rows muldiv_ratio_low, muldiv_ratio_high and
       muldiv_headroom, and at 0 C and 70 C; transfer and function
   * - 2
     - Log stage at ff_hot. MB's gate sits 0.08 V to 0.16 V above its source at 1 nA, so an
       nMOS sinking Ix from that node leaves saturation and reads high at 70 C only.
     - risks slope tempco at ff_hot
     - Ix and Iref are read at the follower's drain, where they are sourced from VDD, and the
       shared source of MA and MB is lifted.
     - make blocks (operating points of every leaf at ss_cold and ff_hot); tempco at ff_hot
   * - 3
     - Wake-up at ss_cold and 3 nA. A restart that precharges MA's gate to a mid-scale level
       makes MA sink about 30 nA while 3 nA refills 2 pF, so the input pin falls 0.4 V to 0.7 V.
     - blocks wakeup
     - During restart MA's gate is joined to MB's gate (no resistor current, MA sinks about
       Ib2), the follower is off and a hold stack keeps the pin at its level.
     - wakeup at ss_cold, printing V(IIN) when restart falls
   * - 4
     - Power-down at ff_hot, 2.0 V, 70 C. Off pMOS of minimum length leak about 1.4 nA a
       micron, and one flip-flop leaks 2 nA to 3.4 nA.
     - risks pd_current
     - Ground-side nfet_01v8 series switches, a pfet_01v8_hvt header on the sequencer's rail,
       long-channel always-on gates.
     - pd at ff_hot; the leakage bench at ff_hot with one row for each leaf's budget line
   * - 5
     - A reversed WAKE bus, READY held high while powered down, or a READY glitch at power-up
       passes every row, because no row reads READY on transistors.
     - risks the ready flag
     - wakeup and startup print ready_us; rows require one rising edge, after settling and
       inside the window that WAKE sets; pd checks READY low and IOUT near 0; function reads
       Iout only while READY is high.
     - wakeup, startup and pd rows wakeup_ready_*, startup_ready_*, pd_ready_low,
       pd_output_off; the planted fault reversed_wake_bus must fail wakeup_ready_window
   * - 6
     - Settling with the final value taken from the last 20 us of a 400 us run reads 170 us for
       a tail whose true figure is 210 us, and a steady wrong state passes.
     - false pass on wakeup and startup
     - The final value taken from a DC reference of the same corner and input in the same run;
       settling is the last exit from the band around it, and a run whose last 20 us average
       outside the band reads as never settled. A run without a reference keeps the drift check
       against the 20 us that end 200 us earlier. With the reference the runs no longer need
       1 ms and end at about 310 us (doc/failures.rst, Sign-off time).
     - tests/measure.test (settle-tail, settle-stuck, settle-short-reference, settle-late-exit,
       settle-short-wrong-level); wakeup at ss_cold
   * - 7
     - WAKE below 21 raises READY too early, 2 raises it during restart, 0 or 31 can wrap.
     - risks the ready flag
     - WAKE clamped to at least 21, a saturating counter, READY set once until reset, restart
       ended on its own count.
     - seq_sim (the sequencer's testbench around the model) at WAKE = 0, 1, 2, 20, 21, 24, 31
       and changed mid-count, with EN dropped during restart and during the count and the
       clock stopped; the planted fault unclamped_wake must fail its row seq_bench
   * - 8
     - With Ib2 = 1 nA the output clips at 0 below 1 nA, so a model written as the ideal law
       prints 0 dB for the range from 300 pA to 1 uA.
     - printed figure would be false
     - The model takes its clip at the bottom (Ix at 0 below the stage's intercept) and its
       tops (the input stage's and the output mirror's) from block benches at the corner.
     - model bench at each corner and at 0 C and 70 C, printing conformance_wide_db as the
       model finds it (7.5 dB to 7.8 dB, stretch row) next to agreement_pct
   * - 9
     - A 10 GOhm shunt on the IB2 source shifts the intercept by up to 1.4 dB.
     - risks intercept spread
     - Bench bias sources have 100 GOhm to VSS.
     - transfer at tt
   * - 10
     - At ss_cold and 1.6 V an nMOS restart switch cannot pass the multiplier's gate levels
       near 1.1 V.
     - risks wakeup
     - Transmission gates for high levels.
     - wakeup at ss_cold

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Failing case
     - Fix
     - Covering run
   * - 1
     - A start-up that leaves the multiplier's loop at zero current passes, because the final
       value comes from the same run and is 0.
     - Settling is measured against the DC output of the same corner and input, computed in
       the same deck by a copy of the analog blocks with restart low; a run that does not end
       within 2.47 nA of it prints its length.
     - tests/measure.test (settle-stuck); startup and wakeup
   * - 2
     - After a supply ramp with 3 nA input and the pin at 0 V, READY rises before the output
       is valid, since the pin is refilled by 3 nA alone.
     - A weak pull-up of about 100 nA, which can only source, charges the pin during restart
       up to the hold stack's level.
     - startup_3n and its rows startup_low_input and startup_low_input_ready
   * - 3
     - On a 1 ms supply ramp restart and READY finish before VDD is usable.
     - A supply detector in la_pwr holds the sequencer in reset and restart high until VDD
       passes its threshold.
     - startup_slow and its rows startup_slow_ready_once and startup_slow_ready_late

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Effect
     - Handling
   * - The plan puts the leakage of an off pMOS of minimum length at about 1.4 nA a micron at
       ff_hot. In ngspice (a device bench of la_bias's design work at ff_hot) an off pfet_01v8
       of 1/0.15 with 2.0 V across it carries 31 nA, while pfet_01v8_hvt of 1/0.15 carries 30 pA and pfet_01v8 of 1/0.5 about 4 pA.
     - A budget line that counts on minimum-length pfet_01v8 is far too low.
     - No supply-side switch of minimum length is used; the header is pfet_01v8_hvt and the
       supply-side switches are 0.5 um long or more. The plan keeps the old figure.
   * - The plan's settling definition and its IIN loop estimate give 22 us to 26 us at 3 nA,
       but the follower's gain is only about 0.5 there, so the loop's time constant is about
       45 us (stage_wake, schematic, at tt).
     - Less margin on the wake-up row.
     - wakeup at ss_cold settles in 99.9 us against 200 us (schematic, sign-off run in CI).

Review of the first cut
-----------------------

A later review read the landed netlists and ran DC benches at the sign-off corners, at the
crossings and over the transfer bench's 30 mismatch samples, one start-up transient with the
bias sources ramped, and the wake-up waveforms of a sign-off run. Each finding is kept here with
its fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Failing case
     - Fix
     - Covering run
   * - 11
     - Over 30 samples at tt the slope spread from 42.0 to 58.0 nA/dec (sigma 7.3%), and 5 of 30
       samples missed 10% of full scale. The stage mirrors, la_muldiv and the reference pair's
       offset on n U_T ln 2 shared it.
     - Degenerated two-unit stage mirrors, 8/8 core units with the reference pair at 45 nA and
       22.5 nA, la_muldiv in 7/14 units.
     - transfer at tt, rows error_spread (met, 8.4%) and slope_spread (open, 45.8 to
       54.9 nA/dec, on signoff/pending)
   * - 12
     - la_muldiv's two pairs sat at different inversion levels, so Iout went as
       Ix (Ib4 / Iref)^0.83 and the gain moved with the resistor corner.
     - Units at equal density (4, 8, 5 and 10 units of 7/14 for M9, M10, M11, M12) and
       cascoded M11 and M12.
     - muldiv_dc over Iref 10, 13, 18 nA and Ix 15, 50, 140 nA, row muldiv_ratio_worst at every
       corner and crossing (open at 2.6% to 3.7% against 2%, on signoff/pending)
   * - 13
     - The reference pair's drains sat on different followers, 0.13 V to 0.30 V apart, which
       with DIBL offset the ln 2 signal and made the slope move with the corner.
     - Cascodes on every core drain, two units on MA against one on MB, L=8 in the core.
     - stage_dc, row ref_drain_diff (1.7 mV at tt against 16 mV) at every corner and crossing;
       crossings.toml rows on slope and error
   * - 14
     - With IB2 and IB4 ramped with the supply, the output settled after about 900 us and READY
       rose 659 us early, because 1 nA charged 22 copy gates.
     - A follower drives the IB2 copy gates, the 1 nA nodes are precharged and the IB4 pMOS
       gates pulled down during restart, and the ib4 cascode gates are lighter.
     - startup_bias at every corner with rows startup_bias, startup_bias_ready_once and
       startup_bias_ready_late
   * - 15
     - The pin table gave IIN as 0.8 V to 1.2 V, while the operating points reached 0.62 V and
       1.23 V.
     - The datasheet quotes the range that the benches print.
     - transfer printing iin_pin_low_v and iin_pin_high_v at every corner and crossing
   * - 16
     - At EN rising IOUT peaked at 2.1 uA (tt) and 4.15 uA (ff_hot), 2.4 pC to 2.9 pC above
       full scale.
     - A transmission gate in la_out holds IOUT at 0 until restart falls; since the multiplier
       is now held off through restart as well, the gate opens 12.8 us to 13.5 us after restart
       falls (RC delay in la_out; model bench at each corner).
     - wakeup at ss_cold and function at every corner printing iout_peak_na and iout_excess_pc,
       rows wakeup_output_charge and function_output_charge
   * - 17
     - Out-of-range inputs: the pin collapses at zero input and recovers slowly.
     - Not repaired. The datasheet gives the figures and the EN pulse that recovers the
       macro (section Input out of range); no pin clamp was added.
     - range, recovery_en_high and recovery_en_pulse at tt, ss_cold and ff_hot by make range,
       outside CI, as no row judges them

Review of the repaired circuit
-----------------------------

A third review read the netlists, layout script, model and benches with la_core extracted,
ran la_analog's operating points and wake-up transients, copies of the whole-IP wakeup deck
and the model in Icarus. Findings 18, 20, 21, 22 and 23 are repaired. Finding 19 is open:
its rows stand in signoff/pending with three recorded attempts (doc/failures.rst, Input pin
over-charged by the restart pull-up). The covering runs are in the clean-clone CI run of
commit 62e3dbd (README), on the schematics with la_core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Failing case
     - Fix
     - Covering run
   * - 18
     - Whole-IP wake-up at ff_hot and 300 nA: IOUT peaks at 265 nA and puts 1.76 pC above
       130 nA, as fb rises near VDD through restart and M14 stays off for about 30 us after.
       At 3 nA the benches printed IOUT peaks of 70 nA to 81 nA, which were a spike of about
       3 ns, well under 1 fC, when la_out's output gate opened onto d5 at 0 V.
     - Restart no longer pulls iref to ground or opens s1 (M18 and M19 act in power-down
       only); a restart-only sink of about 2 Ib4 on the joined gates (MRK, MRKS) holds iref,
       ix, fb, s2, d11 and d12 within about 50 mV of their working levels. pg4 is brought to
       its own level by a restart-only diode and Ib4 sink (MDK, MFK) in place of the kick
       that ran the reference stage 15 to 19 times high, and a restart-only tail boost
       (MGRK) starts the reference stage before restart ends. A switched diode (MPK, MPKS)
       holds d5 near the pin's level until the output gate opens.
     - wakeup_fs (300 nA, sequencer as RTL) at every corner, rows wakeup_fs_peak (at most
       130 nA), wakeup_fs_output_charge (at most 0.1 pC) and wakeup_fs_ready_late; planted
       fault restart_sink_off (wakeup_fs_peak)
   * - 19
     - With 5 pF on IIN the wake-up at ss_cold and 3 nA settles in 280.1 us and READY rises
       before the output is valid, as the restart pull-up lifts the pin above its operating level.
     - Open. The pull-up pre-pays a charge that MA takes from the pin after restart, since
       MA's gate is joined through restart to MB's, which the precharge currents hold at
       about 25 nA. The fix needs the B loop at its 1 nA level when restart ends.
     - wakeup_pin (5 pF, ss_cold), rows wakeup_pin and wakeup_pin_ready_late, in
       signoff/pending with their figures; the datasheet states the pin capacitance that
       the wake-up holds with
   * - 20
     - IB2 and IB4 sink 16 nA in power-down; with them starting at EN the output peaks at
       75.8 nA against 23.2 nA.
     - The repairs of finding 18 set pg4, ib4m and fb at their levels through restart, and
       CK4, now 12 um by 12 um on EN, lifts ib4 towards its level when EN rises. The 16 nA
       into the bias pins stays, as a figure beside the supply current.
     - wakeup_bias (IB2 and IB4 stepping on at EN) at every corner, rows wakeup_bias,
       wakeup_bias_ready_once and wakeup_bias_ready_late, iout_peak_na printed; pd printing
       ib2_pd_na, ib4_pd_na and ibias_pd_na
   * - 21
     - The model settles 30 us sooner than the transistors, as its time constant is fitted on
       the input stage alone.
     - The model's recovery is fitted on IOUT of la_analog through EN and restart at 3 nA,
       30 nA and 300 nA, with the same edges as the model's own sequencer (benches/model/wake.sp),
       as a rise, an overshoot and a tail after a delay, and a bump when the output opens.
       The fit trims one time constant at each input so that the model settles when the
       transistors do, so the row checks the model's implementation and edges against the
       transistors, not the law's shape alone.
     - model bench at every corner, row model_settling (settle_agreement_us, at most 10 us)
   * - 22
     - stage_dc biases s1 at VDD - 0.35 V where la_analog has VDD - 0.527 V at ss_cold and
       300 nA, so the tightest V_DS is read on a stand-in.
     - The operating points are read from la_analog at 3 nA and 300 nA (benches/analog_op.sp),
       over the signal path's saturated devices; diode-connected devices are left out, as
       their V_DS is their own V_GS (the top of the reference stage's self-cascode diode,
       MP1C_ref, reads 55 mV at ff_hot). At ss, 1.6 V, 0 C with low resistors and 300 nA (not
       a sign-off corner or crossing) MN2C_in has 97.4 mV, run once by signoff sim on the
       schematics after the restart repairs.
     - analog_op at every corner and crossing, rows signal_path_vds and signal_path_vds_crossing
       (at least 100 mV)
   * - 23
     - The clean-clone CI took 3435 s against the specification's aim of 30 minutes: every
       whole-IP transient ran 1.01 ms with the gate-level sequencer, and a supply-ramp run
       at ff_hot took 22 Newton iterations a point.
     - Each transient ends once its rows are decided; the sequencer runs as its RTL through
       d_cosim except in pd, power, the leakage bench and wakeup at ss_cold; the function
       deck carries the wake-up rows at every corner; the iterations traced to the kit's
       flip-flops during the supply ramp, which now runs with the RTL (doc/failures.rst,
       Sign-off time).
     - the clean-clone CI run of commit 71aa9d0: 643 s on 8 cores and 3506 s of CPU, every row,
       mismatch sample and planted fault of the run before kept, the gate-level wake-up rows at
       the wake-up row's corner ss_cold and their copies on the function bench, with the RTL, at
       every corner (README)
   * - 24
     - After EN had been high, g2 floated in power-down: 31.6 nA at ff_hot when EN fell inside
       restart.
     - MBFD joins g2 to the IB2 pin while EN is low.
     - pd_cycle at ff_hot, rows pd_after_restart and pd_after_ready

Planted faults
--------------

Each planted fault is a patch that a designer could make, applied by signoff to a copy of
the project. The clean design passes the row named here and the patched copy must fail it.

.. list-table::
   :header-rows: 1
   :widths: 22 44 34

   * - Fault
     - Slip
     - Caught by
   * - shared_gate_track
     - Every unit of side b of a core pair takes its gate from side a's gate track
       (layout/la_core.tcl), so the MB gates lose their resistor strings
     - LVS of la_core in signoff/core.toml
   * - reversed_wake_bus
     - The WAKE bus wired to the sequencer in reverse bit order (spice/logamp.spice), so a
       strap of 24 reads as 3
     - wakeup_ready_window (wakeup bench); 3 is clamped to 21, so READY comes three clock
       cycles before the window that 24 sets
   * - unclamped_wake
     - The sequencer compares its count with WAKE unclamped (rtl/wake_seq.sv), so WAKE below
       21 raises READY early
     - seq_bench (seq_sim around the model reports failures)
   * - missing_output_unit
     - One of the ten output units M12 of la_muldiv left out (xschem/la_muldiv.sch), so Iout
       is 10% low
     - muldiv_ratio_high (muldiv_dc); the model bench of the patched copy prints MulGain
       0.898 at tt against 0.998 (signoff sim of the model bench at tt on the patched copy),
       while its agreement stays at 0.70%, because the model takes the fault's gain

