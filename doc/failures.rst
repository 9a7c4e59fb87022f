Design failures
===============

Each failure met while the first cut was built, with its cause and the fix that was made.
Every figure here is from the schematic, in a run of the named bench at one corner while the
design was changing (block benches in benches/blocks, or the sign-off benches).

Log stage
---------

Diode-connected source lift
   A diode-connected lift on the shared source of MA and MB spread from 0.05 V (ff_hot,
   3 nA) to 0.36 V (ss_cold, 300 nA) and pushed the IIN pin to 1.39 V at ss_cold.
   The lift is now MV, a device of 1/100 of MA's W/L on MA's gate, which holds the source
   at U_T ln 100 (0.14 V to 0.21 V at every corner and input).

pMOS follower on the B side
   A pMOS source follower with its gate on nb puts nb below gb, which left MB with only
   30 mV to 40 mV of drain-source voltage. A level-shifting nMOS follower (MS) now drives the
   pMOS follower, and nb sits near the IIN pin.

Hold stack switched at the bottom
   With its switch at the ground end, the released hold stack kept charging its floating
   nodes from the pin for hundreds of microseconds and showed as a slow creep of Iref.
   The switches are now pMOS devices between the pin and the stack.

Power-down current through the log devices
   With EN low, leakage into ga and gb had no path to ground, so both gates floated up to
   VDD. MB then conducted from nb (parked high by MKN) into the shared source and out
   through MA into the input pin's hold stack: 455 nA from VDD at ff_hot (leakage bench). The clamps MKA
   and MKB now hold ga and gb at VSS while EN is low (0.03 nA for the stage).

Reference stage header always on
   The reference stage had its restart input tied low, so its header stayed on in
   power-down and 3.2 uA flowed from VDD through the follower into the ga clamp at ff_hot.
   (3.2 uA in the leakage bench.) Its restart input now follows en_b, so the header opens in power-down only and the
   stage still runs through the input stage's restart.

Loop-gain break at ga
   The IIN loop also closes through vs, because MV's gate is on ga, so a break at the ga
   wire alone showed no crossover. The stability bench breaks the IIN loops at the wire
   between la_core and la_stage on the pin node instead.

Stage mirrors and reference pair over mismatch
   Over the transfer bench's 30 samples at tt the first cut's slope spread from 42.0 to
   58.0 nA/dec (sigma 7.3%). The stage mirrors ran in weak inversion, where a threshold
   offset moves the copied current by about 3% per millivolt of n U_T, and the reference pair
   carried its offset on only n U_T ln 2. The mirrors are now two 8/8 units a side behind
   2 MOhm (pMOS) and 1.5 MOhm (nMOS) of res_high_po, which divides the copy error by
   1 + I R / n U_T, and the core units are 8/8. The reference pair's drains are cascoded to
   one level (MCA, two units against one of MCB), and it runs at 45 nA and 22.5 nA. With the
   repaired multiplier the slope sigma is 1.52 nA/dec (3.0%), and the worst error over the
   sweep is 8.4% of full scale at mean plus 3 sigma (transfer, tt, 30 samples, extracted core).

Start-up at 3 nA from a discharged pin
   With the cascoded, degenerated stages the supply ramp at 3 nA with the pin starting at 0 V
   (startup_3n at ss_cold) settled in 233 us, where the first cut took 108 us. Probes of that
   run showed the input loop and the pin at their levels about 25 us after restart; what
   stayed slow was the multiplier's gate node ix. During the ramp the gates of M9 to M12
   (about 15 pF on ix) rise with VDD through their gate capacitance to about 1.5 V, and
   nothing sinks current from them during restart: the input stage's mirrors are off behind
   their restart header, and at ss_cold the reference stage runs only from about 40 us. After
   restart, ix then fell to its 0.56 V level at the rate Ix (about 25 nA) allows.
   Attempts, each a startup_3n run at ss_cold: la_bias without the nb_in precharge (216 us),
   without both 1 nA precharges (476 us) and without the pg4 pull-down (248 us); then, in
   copies of the deck with the settling read from the waveform, la_stage without the ga-gb
   restart switch (about 240 us), also without the hold stack's restart switch (about 230 us),
   with the mirror header on en_b instead of restart (about 225 us), and with a 22 nA
   keep-alive sink from la_bias on the stage mirror during restart (about 170 us). The fix holds the
   multiplier in its power-down state during restart as well: M18 (the switch of s1) and M19
   (the gate clamp) now follow restart, so the gates start below their levels after any ramp,
   and the diodes pull them up in a few microseconds. The multiplier then wakes at the end of
   restart, which put 2.7 pC above 130 nA into IOUT at ff_hot (wakeup); la_out's output switch
   now opens on an RC of 18 res_high_po units and four pMOS
   capacitors (IOUT reaches half its value 13 us to 15 us after restart falls in the model
   bench), and wakeup_output_charge reads 0 pC. startup_3n at ss_cold: 130 us
   (signoff sim, schematic with la_core extracted).

Slope spread over mismatch, three attempts
   The row asks for the slope within 47.3 to 52.3 nA/dec at mean plus and minus 3 sigma,
   which needs a sigma of about 1.6%. First cut: 42.0 to 58.0 nA/dec (sigma 7.3%). Multiplier
   at equal unit density with the first-cut stages: sigma 7.7%, since the stages dominate.
   Degenerated stage mirrors, 8/8 core units and the repaired multiplier: 45.8 to
   54.9 nA/dec (sigma 3.0%). What remains is the stage mirrors (two units a side), the six
   against three pMOS units that set the 2:1 reference currents, and the multiplier
   (about 1.5%). The row stays open with its best figure.

Multiplier ratio over Iref and Ix, three attempts
   The first cut, all four devices 16/8, gave 7.2% to 8.0% over Iref of 10 to 18 nA and Ix of
   15 to 140 nA. Units at equal density (M9, M11, M10, M12 as 4, 5, 8 and 10 units of 7/14)
   with cascoded M11 and M12 give 2.6% to 3.7% over the seven corners. A search over unit
   sizes, unit ratios, M13 and M14 bottomed out at 3.6% to 5%, and W/L of 100 or more per
   device put the diodes M9 and M10 out of saturation at ff_hot (0.0 V to 0.1 V of V_SG, ratio
   error +50% to +290%). The exponent of pfet_01v8_lvt still falls by about 0.1 a decade
   between 0.1 nA and 1 nA a square, and equal density cannot hold over a 17:1 span of
   Ix / Iref. A deck that forced all four drains to one V_SD left 1.0% to 1.6%, so 2% needs a
   level shift on every diode gate, which changes the ix and iref interface. At each corner's
   own Iref and Ix the error is 0.1% to 3.0%, and the row stays open.

Input pin over-charged by the restart pull-up (open)
   With 5 pF on IIN (wakeup_pin at ss_cold, 3 nA) the output settles 280.8 us after EN and READY
   rises 25.8 us before it, because the restart pull-up lifts the pin to 1.069 V against an
   operating level of about 0.85 V, and 3 nA removes the excess at 1.7 us a millivolt. After
   the multiplier's restart repair the figure is 268.7 us with the pin at 1.00 V. The
   pull-up pre-pays a charge that the log device MA takes from the pin once restart ends: MA's
   gate, joined to MB's through restart, sits at the level that MB takes from the IB2 copy
   and the two precharge currents MU2 and MU3 (about 25 nA at tt), so MA sinks 10 nA to 80 nA
   for 5 us to 10 us after restart falls, 0.1 pC to 0.35 pC over the cases below. That
   charge is fixed while the voltage that pays for it goes as 1 / C, so at ss_cold the 2 pF
   supply ramp (startup_3n) needs the pin about 105 mV above its operating level when restart
   ends and the 5 pF wake-up tolerates about 40 mV. Three attempts, each a copy of the
   whole-IP deck (3 nA, RTL sequencer), did not close it:

   1. An ideal source holding the pin at its 3 nA operating level (0.854 V) through restart
      gave 229.5 us at ss_cold with 5 pF, as MA's sink after release left the pin 21 mV low
      and the loop's tail took about 100 us to refill it; 19 mV above, 127.6 us. At tt the
      same source 14 mV above gave 280 us, as the pin dipped 45 mV after release. Without MU3
      the figure stayed at 229.4 us; with MU2 and MU3 both off the dip was gone but gb rose so
      slowly that IOUT ran to 104 nA and had not settled at 300 us.
   2. A follower pull-up from a replica stack, fading out at the operating level, with the hold
      replica MH3 cut from 50/0.5 to 5/0.5 so that the hold level tracks the 3 nA operating
      level within 12 mV over the corners: wakeup_pin at ss_cold settled in 117.3 us with READY
      137.7 us later, but wakeup_pin at tt and ff_hot and startup_3n at ss_cold and tt read
      300 us to 304 us, and the function bench at tt read 61.35 nA/dec, because the pull-up
      no longer pre-paid MA's drag after release and MA pulled the pin down through MCA during
      restart after a supply ramp. Replica stacks including a copy of MV were pinned by VDD at
      ss_cold, and two-diode stacks at about 100 nA drifted 200 mV against the operating level
      over the corners.
   3. A clamp of nb to gb + |Vtp| during restart, to keep the B loop off its limit at ss_cold,
      had no effect (startup_3n at ss_cold, 304 us), since |Vtp| at nanoamperes is about 1 V
      there; startup_3n without MU2 and MU3 left the ib2 pin near 0 V.

   The fix needs the B side's loop regulating at its 1 nA level when restart ends, so that MA
   sinks no more than Iin, while the precharge currents still bring the IB2 chain up after a
   supply ramp; the follower and the 5/0.5 hold replica of attempt 2 can then hold the pin.
   wakeup_pin and wakeup_pin_ready_late stand in signoff/pending, and the datasheet gives the
   pin capacitance that the wake-up holds with.

Multiplier and bias
-------------------

Multiplier gates left at VDD in power-down
   The four translinear gates add up to about 500 um2. From VDD the reference stage's
   12.5 nA had slewed them only halfway by the end of a 30 us restart. They are now held low
   in power-down, so the diodes charge them up, and Iout sits near Ib4 about 20 us after EN.

Boost of the 1 nA chain
   A start-up boost brought the 1 nA copy of IB2 up in 245 us instead of 616 us to 800 us
   after IB2 itself starts, but disturbed IB4 as it switched off, so it was removed. The
   IB2 chain has no switch and stays on through power-down instead.

Slow 1 nA mirror after a supply ramp
   The 1 nA copy of IB2 came from a pMOS diode carrying 1 nA on about 2 pF of gate. After a
   10 us supply ramp that node took about 400 us to settle, and the output sat at 171 nA
   until then (startup bench, 440 us at tt). The diode now carries 10 nA in ten units against one
   output unit, fed by twenty units of the IB2 copy, so the node settles in a few
   microseconds. A first try with wider devices instead of units read 2.6 nA in bias_dc, because
   narrow and wide devices do not match, and was replaced by unit devices.

Bias chain after a ramp of supply and bias currents
   With IB2 and IB4 ramping with the supply in 10 us (startup_bias at tt, 30 nA), the output
   sat near 171 nA and settled only after about 1000 us, while READY rose at 249 us. Three
   nodes were charged by small currents: the IB2 input node (22 copy gates, 1 nA), the IB4
   input node (about 1.7 pF of cascode gates, 15 nA) and the pg4 pMOS diode (about 3 pF,
   30 nA), which held the reference stage off until about 110 us. The fix has four parts.
   An nMOS follower (MBF, about 100 nA) now drives the IB2 copy gates, so the 1 nA charges
   only the pin. The cascode gates on ib4 are short devices of the same W/L, which halves its
   load. During restart a diode-limited pull-down (MKPS, MKPE, MKPD) brings pg4 to its level,
   and about 12 nA from the restart pull-up precharges the ib2 pin (MU2) and nb_in (MU3).
   startup_bias at tt then settles in 64 us.

Follower on the IB2 pin without a pin capacitance
   The first follower (about 30 nA, copy units of 2/16) oscillated in the DC reference copy
   of the settling benches, whose IB2 source has no capacitance: the pin pole sat above the
   follower's pole and the cascode pole. The copy units are now 2/4, which makes the copy
   gates light (the 1 nA copy only moves the intercept), the follower runs at about 100 nA,
   and 0.1 pF on the pin (CB2) keeps the loop stable on a bare pin.

Current precharge of the IB2 pin overshooting
   A precharge that pushed about 20 nA into the ib2 pin held the copy gates at the 21 nA level
   when restart ended. The diode then pulled the pin to ground before the follower had slewed
   the copy gates down, and 1 nA needed about 200 us to bring the pin back. With the light
   copy gates and the 100 nA follower the gates now fall within a few microseconds, and the
   precharge is about 12 nA.

Start-up kick drawing current in power-down
   The pg4 pull-down was gated by restart alone, which stays high through power-down, and the
   pd bench at ff_hot read 826 nA. It is now gated by EN as well (3.5 nA).

Bias leakage with the larger reference copies
   Six and three pMOS units now set the reference pair's 45 nA and 22.5 nA, and with pg4 kept
   warm at about 1 nA they leaked 3.87 nA against the 3 nA line of la_bias (leakage at
   ff_hot). A warm device of 0.42/40 in two 0.42/20 halves left their middle node without a
   DC level, and the wakeup deck at ss_cold found no operating point. The warm device is
   removed, because the restart pull-down now brings pg4 to its level at EN, and la_bias leaks
   0.99 nA. The leakage bench itself failed on the new la_stage, whose input instance has two
   pins on vdd, so it now finds each leaf's supply pin by its port name.

Power-down current of the bias copies
   Nineteen of the twenty IB2 copy units open in power-down. With all twenty on one node the
   one unit left on carried the current of all twenty (10 nA in bias_leak at ff_hot), so the kept-warm unit now has
   its own node. The follower bias outputs had no switch, and with the stages' gb clamps they
   drew 2 nA in power-down; nMOS switches now open them.

Multiplier nodes driven away from their levels by restart
   Restart pulled iref to ground through M19, the joined gates took ix with them, and M18
   opened s1, so M11 and M12 ran fully on and s2 and d11 sat 0.5 V to 0.65 V below their
   working levels. When restart ended the gates jumped by 1.1 V (tt) to 1.5 V (ff_hot) in
   about 1 us, which lifted fb through MC11 to 1.81 V to 1.89 V and held M14 off for about
   30 us. After the output opened, IOUT peaked at 265.3 nA and put 1.764 pC above 130 nA
   (wakeup_fs at ff_hot). M18 and M19 now act in power-down only, and during restart a
   switched nMOS (MRK, gate on la_out's diode) sinks about 2 Ib4 from the joined gates, which
   is what M12 carries while they are joined, so iref, ix, fb, s2, d11 and d12 stay within
   about 50 mV of their working levels (tt, 30 nA). wakeup_fs then peaks at 126.9 nA against
   its final 126.0 nA at ff_hot, with no charge above 130 nA.

Reference stage kicked too hard through restart
   The first attempt above, with the header on through restart and M19 for power-down only
   but no sink, left the joined gates 145 mV above iref's level at ff_hot, because the old
   pg4 kick (MKPS, MKPE, MKPD) ran the reference stage 15 to 19 times high during restart
   and Iref was near 0 there; IOUT then peaked at 541 nA. With the sink added and the kick
   an Ib4 copy of about 3.4 times, Iref dipped when pg4 stepped back (258 nA). A clamp on pg4
   from a replica diode and a follower, fed by a 1 nA copy, brought pg4 down too slowly
   (334 nA and 358 nA), and releasing the old kick slowly on 0.2 pF let Iref sag by about 25%
   while its bias fell (166 nA and a tail past 150 us). A diagnostic run with pg4 forced to
   its level by an ideal source still peaked at 240 nA, which showed that the reference
   stage's own start-up, with gb_ref rising on its 15 nA tail alone, was the limit. The kick
   is now a restart-only diode (MDK) with a matching restart-only Ib4 sink (MFK), which
   brings pg4 to its own level within 10 mV, and a restart-only boost of about nine times the
   MGR tail (MGRK) brings the reference stage up before restart ends. With CK4 still on en_b
   ib4 dipped about 30 mV at EN and every copy started late (196 nA); CK4, now 12 um by 12 um
   on en, lifts ib4 towards its level at EN. All figures are wakeup_fs at ff_hot.

Output spike when the output gate opens
   While restart holds la_out's output gate open, M5 sinks the multiplier's restart current
   from d5 and pulls it to ground, so opening the gate moved d5's charge into IOUT as a spike
   of about 3 ns, 56 nA to 60 nA high at 3 nA (function at tt and ff_hot) although it carried
   well under 1 fC. It was the IOUT peak that the benches printed at 3 nA. A switched pMOS
   diode (MPK, MPKS) now takes M5's current until the gate opens and holds d5 near the pin's
   level. A diode of 1/1, a copy of the bench's load, still left a 40 nA spike of 1 ns
   (wakeup_bias at tt), because at zero current the pin sits above the load's level at
   30 nA; the diode of 10/1 left none above the output's own overshoot (27.6 nA against a
   final 23.4 nA).

Bias copy gates left floating by power-down
   MBFS opened the only pull-down of the IB2 follower's output g2 when EN fell, so g2 kept
   the level that it had then. When EN fell inside restart, where MU2 lifts the IB2 pin and
   the follower drives g2 up, g2 stayed at about 0.76 V; after a completed wake-up the
   follower still lifted it from 0.25 V to about 0.40 V as its bias opened. MI2 then held the
   IB2 pin near 0 V, the follower stayed off and nothing discharged g2, so the kept-warm copy
   MW2_1 drew current from VDD through the pg2 diodes: 31.61 nA after a 1 us EN pulse and
   13.62 nA after READY had risen, against the specification's 20 nA (pd_cycle at ff_hot,
   sequencer as RTL). pd and the leakage bench hold EN low from time 0, where g2 starts near
   its working level, so they read about 2 nA and never saw it. A switch MBFD (0.42/1, gate
   on en_b) now joins g2 to the IB2 pin while EN is low, so the input pair becomes a plain
   diode and g2 sits where MI2 sinks IB2, whatever EN interrupted. The same runs read
   1.97 nA and 2.36 nA. With IB4 off, as when the chip's reference powers down with the
   macro, the warm copy's cascode MWC2_1 is off and the copy carries only leakage.

Sequencer
---------

Flip-flops in the transient runs
   With a pulse clock of 10 ns edges, the solver stepped across the edges in steps of
   several nanoseconds and landed the kit's flip-flops in wrong states: the counter ran
   fast, and at one edge every register reset at once with rst_n high. The floating stack
   nodes inside the flip-flops sat at mid-rail with no DC path. The whole-IP benches now
   build each 10 ns clock edge from a stack of 20 pulse sources, each rising 1/20 of the
   swing in 0.5 ns, so every edge carries a breakpoint every 0.5 ns in every period (a
   repeated PWL loses its breakpoints after the first period), and set rshunt to 1e12 Ohm. With both, the gate-level counter matches the RTL edge for edge.
   The same fault had made a lone dfrtp_1 seem to miss a rising edge that came less than
   about 1.5 us after its reset was released. With the fix it takes an edge 0.5 us after
   the release, so the RTL keeps READY on the edge that brings the count to WAKE.

Testbenches
-----------

DC reference sharing the bias pins
   The copy of the analog blocks that gives the settling benches their DC reference was
   first connected to the same IB2 and IB4 sources as the device under test, so each took
   part of the bias current and the reference read 19.8 nA instead of 23.1 nA at 3 nA (wakeup at tt).
   The reference copy now has its own bias sources.

Flip-flops flipping at the default tolerance
   At ff_rhigh the gate-level sequencer's restart flip-flop switched to 1 at one clock edge
   with its D input at 0 (wakeup, one restart pulse when READY rose, settling 364 us), and
   after an unrelated change in la_out READY rose 240 us early at tt (wakeup, 4.8 us after EN). A copy of the
   ff_rhigh deck at a relative tolerance of 1e-4 kept the flip-flop at 0 in the same time;
   the whole-IP fixture now sets it, and signoff sim runs of wakeup at ff_rhigh (crossings) and
   at tt then read a settling of 155.6 us and READY at 245 us.

Release delay on res_xhigh_po
   The first RC delay for la_out's output switch used res_xhigh_po units; in the startup runs
   at ff_hot_lv and ff_rhigh its node ended at 14.9 V and restart_b at -1.1 V, and restart
   never fell. The delay now uses res_high_po units of L=500 (about 9 MOhm in all), the kind
   that la_pwr's reset delay uses, and those runs settle in 91 us and 107 us.

Block benches naming a removed device
   bias_dc, bias_leak and pwr_leak read the current of a warm pg4 device (MW4) that had been
   removed from la_bias, so ngspice stopped on them. No row reads those benches and signoff run
   leaves such benches out, so nothing in CI ran them (make blocks runs every block bench). They now read the IB4 diode MD4 and
   list the restart devices that replaced the kick.

Ringing on the model's settling currents
   The model bench first read the input loop's time constant from the ammeter in the Ix
   wire with ngspice's trapezoidal integration. At ss_cold and 70 C the current at 3 nA
   alternated between 18.3 nA and 24.2 nA every 0.5 us to the end of the run, so no
   time constant could be read. The settling deck now integrates with Gear, as the
   stage's own wake-up bench does.

Model settling fit stopping on an overflow
   The first wake-up fit of the model, once the multiplier's restart repair was in, stopped
   at ss_cold with a domain error on the 300 nA wave (model bench in the CI run of commit
   a862071): the search that trims the tail's time constant tried one far below the delay
   from the recovery's start to the peak, and the tail's amplitude, carried back to the start,
   overflowed. A law that overflows now reads as never settling and as an unbounded peak, so
   the search passes it by; the fit at ss_cold then settles 0.66 us from the transistors at
   3 nA (signoff sim of the model bench at ss_cold). At 300 nA, where the output overshoots by
   about its band, the fit ends on a tail with the rise's own time constant, which cancels
   into a first-order rise.

Model grid read from its own label
   The first multiplier grid of the model bench printed its heading as "grid around
   Iref = ...", which the reader of the "grid Ix Iref Iout" lines took for a garbled point
   and stopped on (model bench in a copy with the missing_output_unit fault). The heading
   now reads "sweeping the multiplier around Iref".

Datasheet tables read from signoff's own files
   The first corner table of the datasheet took the first value that signoff's values.csv
   listed for a row at a corner, so stability read 84.93 deg at tt where its worst loop reads
   65.67 deg; it now prints the range of a row's items at each corner. The results table
   stopped on a row whose text holds an escaped pipe (muldiv_ratio_worst), and the corner
   table on a quoted place with a comma (the mismatch rows). Both were met on the CI run of
   commit 53fac72 and each has a case in tests/results.test.

Sign-off time
-------------

Whole-IP transients longer than the CI budget, four attempts
   The CI run is meant to finish within 30 minutes on 8 cores, but one whole-IP transient
   alone takes about that long: startup_3n at ff_hot took 1796 s on one core (signoff sim of
   startup_3n at ff_hot, the tree of commit 7ca6f37, with other runs beside it). Its 1.011 ms
   run holds 40439 time points: 9975 in the first 50 us of the supply ramp, then about 310
   in each clock period, most of them the breakpoints of the 20-step clock edges that keep
   the kit's flip-flops in their right states (Flip-flops in the transient runs). ngspice's
   accounting of the first 100 us of that deck (run by hand with rusage, one thread) reads
   368508 iterations for 13145 accepted and 3498 rejected points, 22 to 28 Newton
   iterations a point, with 70% of the time in loading the BSIM4 devices. Attempts: the KLU
   solver took about 8% off; a maximum step of 1 us in place of the 100 ns print step
   changed neither the time (1852 s beside the baseline's 1796 s) nor a figure by more than
   0.2 us; Gear integration cut the iterations of the first 100 us by 9% (334556). A fourth
   attempt built each clock edge from 5 steps of 2 ns in place of 20 of 0.5 ns: the first
   100 us of the profiled deck took 4817 accepted points in place of 13145, but in the wakeup
   bench at ff_hot READY rose at 195 us in place of 245 us, five cycles early, as the counter
   ran fast again (signoff sim of wakeup and startup_3n at the three corners on a copy with
   that clock, stopped before startup_3n at ff_hot had finished; the runs at tt and ss_cold
   kept their READY and settling times). None of the four brought the run near half its
   time without the flip-flop errors, and looser tolerances were not taken, since reltol 1e-3
   let the flip-flops flip. The clean-clone CI run of commit a658c03 took 3435 s. The entries
   below are the repair.

Where the Newton iterations went
   The same accounting of the first 100 us (rusage, one thread, run by hand) on three decks:
   startup_3n at ff_hot with the gate-level sequencer, 22 iterations a point (above); the
   same deck with the sequencer as its RTL (next entry), 11476 iterations for 2579 accepted
   and 607 rejected points, 3.6 a point, in 19 s; wakeup at ss_cold with the gate-level
   sequencer and the supply steady, 11347 iterations for 3242 accepted and 150 rejected
   points, 3.3 a point, in 70 s (47 s of it loading the devices). The iterations come from
   the kit's flip-flops on the sequencer's switched rail while the supply ramps at ff_hot,
   not from the analog blocks. The node inside the kit cells was not traced further and
   nothing in them was changed: the supply-ramp benches now carry the RTL, and the benches
   that keep the gate-level sequencer (pd, power, the leakage bench, wakeup at ss_cold) hold
   the supply steady.

Sequencer as its RTL in the whole-IP benches
   function, startup, startup_3n, startup_bias, startup_slow and recovery_en_pulse now run
   wake_seq as its RTL in Icarus through ngspice's d_cosim (spice/wake_seq_rtl.spice, same
   pins as the gate-level netlist): kit input cells on the switched rail take CLK and rst_n,
   bridges at half the supply pass them to the RTL, and kit output cells on the rail drive
   restart and READY into la_pwr. pd, power, the leakage bench and wakeup at ss_cold, the
   row's own corner, keep the gate-level netlist. Both ways, wakeup at ss_cold over 1.01 ms
   (signoff sim, schematic leaves): gate-level 289 s, settling 135.8 us, READY 255 us after
   EN, peak 30.98 nA; RTL at reltol 1e-4 133 s, settling 138.6 us, READY 255 us, peak
   33.13 nA; RTL at reltol 1e-3 63 s, settling 138.4 us but peak 27.47 nA, so the RTL
   fixture keeps 1e-4. startup_3n at ff_hot: gate-level 1.011 ms about 1796 s, settling
   160.7 us; RTL 1.011 ms 133 s; RTL 310 us 42 s, settling 160.9 us.

Reset missed by the co-simulated RTL
   The first d_cosim run of wakeup at ss_cold read restart unknown and falling 1.7 us after
   EN, and settling 125.1 us. d_cosim sets the RTL's inputs to 0 before time 0, so rst_n
   never fell inside the simulation and the RTL, which resets on the falling edge, was never
   reset, where the kit's flip-flops take the low level. The d_cosim top
   (model/wake_seq_cosim.sv) passes rst_n on 1 ps late, so the RTL sees the edge; the run
   then read restart at 45.01 us and READY at 255 us, as the gate-level netlist does. A
   second trap: d_cosim maps a vector's bits MSB first within a port, so the bridge lists
   wake4 first (a strap of 24 read 24 in a trial deck with [wake4 .. wake0]).

Runs ended once their rows are decided
   Every whole-IP transient ran 1.01 ms, though READY rises by 270 us after EN and the
   output must settle within 200 us. Each now ends once its rows are decided, and the
   settling figure still fails a late drift: it is the last time the output leaves its band
   around the reference copy's DC value, and a run whose last 20 us average outside the band
   reads as never settled. Both ways at one corner (signoff sim, schematic leaves):

   - wakeup at ss_cold, gate-level, 1.01 ms 289 s against 310 us 108 s; settling 135.8 us,
     READY 255 us, restart 45.01 us and peak 30.98 nA in both.
   - startup, startup_3n and startup_bias at tt: 1.011 ms with the gate-level sequencer 515 s,
     524 s and 528 s; 310 us with the RTL 60 s, 54 s and 64 s. Settling 98.24, 140.6 and
     99.2 us against 98.27, 140.8 and 99.24 us; peaks 107.3, 90.81 and 136.6 nA against
     107.2, 90.81 and 136.5 nA; READY 249 us in the new runs.
   - startup_slow, where the supply takes 1.25 ms to reach 2.0 V: 1.7 ms with the RTL at
     ff_hot 284 s, settling 242.6 us and READY 409 us after the supply's midpoint, at ss_cold
     286 s, settling 520.7 us and READY 674 us; the run now ends at 1.35 ms. At tt over
     1.35 ms with the RTL, 185 s of CPU, settling 394.7 us, READY 561.5 us, peak 77.36 nA;
     the old form, 1.7 ms with the gate-level sequencer, 753 s of CPU, settling 395 us, READY
     561.5 us, peak 77.66 nA.
   - power at tt keeps the gate-level sequencer and its 400 us, since it averages the supply
     current over ten clock periods after READY (146 s); pd keeps 150 us (42 s).
   - function, where the wakeup deck and the function deck differed in the input source
     only: one deck now wakes at 3 nA with the reference copy, reads the wake-up figures and
     READY at every corner (rows function_output_charge and function_ready_*), and steps to
     30 nA at 300 us and 300 nA at 430 us, 570 us in all. At tt, 820 us with the gate-level
     sequencer 279 s, slope 50.18 nA/dec, error 1.312% (23.48, 71.98 and 123.84 nA); 570 us
     with the RTL 97 s, slope 50.11 nA/dec, error 1.395% (23.53, 71.88 and 123.75 nA),
     settling 133.8 us, READY 245 us after EN. The gate-level wakeup bench now runs at
     ss_cold alone, the wake-up row's corner, in place of every corner. startup and
     startup_3n stay two decks: their input sources differ in form as well as value (30 nA
     from time 0 against 3 nA ramped with the supply, so that the pin starts at 0 V), and one
     deck would run the same two transients.

Time step capped at the print step
   ngspice caps the time step at the print step (100 ns) unless a fourth tran argument says
   otherwise. A second clean-clone CI run (commit 2949383, with nothing else of this project
   on the machine) took 1036 s and 5668 s of CPU against 643 s and 3506 s for commit 71aa9d0,
   every whole-IP run about 1.8 times slower while the same startup run alone at tt took 67 s
   against 62 s, which leaves 94 minutes of CPU close to the 100-minute mark. The two longest
   decks now allow steps up to 1 us. Both ways at tt (signoff sim, schematic leaves, one
   at a time): startup_slow 185 s against 147 s, settling 394.7 us against 394.8 us, READY
   561.5 us in both, peak 77.36 nA against 77.45 nA; power 146 s against 129 s, 1.139 uW in
   both. The function deck gained nothing (97 s against 94 s, figures within 0.1 nA) and
   keeps the cap.

Planted fault on a short run
   reversed_wake_bus is caught by wakeup_ready_window, which now runs at ss_cold alone, so
   the patched copy reruns one 310 us gate-level wakeup (about 108 s) in place of three
   1.01 ms runs. A deck of la_pwr and the gate-level sequencer alone was not needed.


CPU time over the 2-core bound on a slower machine
   The clean-clone CI run of commit 62e3dbd took 2184 s and 13993 s of CPU (233 minutes)
   against the 100 minutes that a 2-core machine allows, where the runs of the day before had
   taken 72 to 99 minutes with one bench fewer. Every run on the machine was about four times
   slower that day (make transfer 117 s against 29 s), and the old and new trees ran the same
   bench in the same time side by side (README, Results), so pd_cycle (175 s) is not the
   cause. The run had no margin before that, so the bound needs savings in the whole-IP runs
   before more benches are added. Those savings are still open.
