The input stage can only sink the pin's current into its log device. When the input falls
below 3 nA, the loop turns the log device off and the IIN pin falls to where the leakage on
the pin balances. Above 300 nA the pin rises steeply and IOUT passes its 130 nA range, and at
ss_cold the pin rises above VDD from 1 uA, so a source that must drive more than 300 nA needs
the compliance that the table gives. No clamp holds the pin at zero input, and the
recovery figures below and the EN pulse that shortens the recovery are the macro's behaviour
as built. A clamp at a fixed level would have to sit below the lowest pin level in range
(0.59 V at ff_hot at 3 nA, iin_pin_low_v of the transfer bench) so that it never feeds the
pin while the input is in range. At ss_cold, where the pin sits at 0.85 V at 3 nA and falls
to 0.22 V at zero input, such a clamp would still leave 0.26 V of the 0.64 V recharge to the
input current. A clamp that follows the stage's own level was not designed.

The range bench solves the operating point of la_analog (schematic, la_core extracted) with
the bench's source and load at 0, 300 pA, 1 uA and 3 uA, and reaches the 1 uA point also by
a step from 3 nA that it reads 280 us later.

.. list-table:: Operating points out of range (range bench, ``make range`` (signoff sim of range, recovery_en_high and recovery_en_pulse at tt, ss_cold and ff_hot) on the tree of commit 53fac72, 2026-12-24, schematic with la_core extracted)
   :header-rows: 1

   * - Input
     - tt IOUT
     - tt IIN pin
     - ss_cold IOUT
     - ss_cold IIN pin
     - ff_hot IOUT
     - ff_hot IIN pin
   * - 0
     - 0.0227 nA
     - 0.174 V
     - 0.0141 nA
     - 0.217 V
     - 0.520 nA
     - 0.125 V
   * - 300 pA
     - 0.0232 nA
     - 0.340 V
     - 0.0141 nA
     - 0.387 V
     - 0.538 nA
     - 0.278 V
   * - 1 uA
     - 152.8 nA
     - 1.178 V
     - 144.5 nA
     - 1.885 V
     - 155.6 nA
     - 1.071 V
   * - 3 uA
     - 189.1 nA
     - 1.391 V
     - 144.3 nA
     - 2.033 V
     - 186.3 nA
     - 1.294 V

The supplies are 1.8 V at tt, 1.6 V at ss_cold and 2.0 V at ff_hot, so at ss_cold the pin
sits above VDD from 1 uA. The 1 uA point reached by the step reads the same IOUT and pin
voltage as the operating point at every corner.

Recovery with EN held high
~~~~~~~~~~~~~~~~~~~~~~~~~~

When the input returns to 3 nA with EN held high, the 3 nA must first recharge the pin from
its collapsed level, and IOUT stays near 0 until the pin has reached its operating level.
The recovery_en_high bench starts la_analog from its operating point at zero input, steps the
input to 3 nA at 20 us, and reads the time from the step to the last exit of IOUT from the
band of 2.47 nA around the DC output at 3 nA.

.. list-table:: Recovery with EN held high, 0 to 3 nA (recovery_en_high bench, ``make range`` (signoff sim of range, recovery_en_high and recovery_en_pulse at tt, ss_cold and ff_hot) on the tree of commit 53fac72, 2026-12-24, schematic with la_core extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Time from the step until IOUT is within 2.47 nA of its DC value
     - 796.5 us
     - 932.5 us
     - 649.4 us
   * - IIN pin at the step
     - 0.1742 V
     - 0.2175 V
     - 0.1254 V
   * - IIN pin 2 ms after the step
     - 0.7401 V
     - 0.8543 V
     - 0.5865 V

Recovery by an EN pulse
~~~~~~~~~~~~~~~~~~~~~~~

Pulse EN low once the input is back in range to recover faster. EN low by itself does not
charge the pin, since the hold stack only sinks current and the restart pull-up is off in
power-down. The pulse resets the sequencer, and the restart that follows EN rising turns on
the pull-up, which lifts the pin to its hold level before restart ends. The output then
settles as in a wake-up, and READY rises after the WAKE count as usual: wait for READY before
you read IOUT.

The recovery_en_pulse bench runs the whole macro (la_analog with la_pwr and the gate-level
sequencer at transistor level, WAKE = 24): EN rises at 10 us with the input at 0, the input
steps to 3 nA at 300 us, and EN is low for 1 us from 310 us. Times are from EN rising again.
``make range`` runs it at tt, ss_cold and ff_hot with the other two benches, outside CI
(about 10 minutes); no pulse shorter than 1 us was run.

.. list-table:: Recovery by a 1 us EN pulse (recovery_en_pulse bench, ``make range`` (signoff sim of range, recovery_en_high and recovery_en_pulse at tt, ss_cold and ff_hot) on the tree of commit 53fac72, 2026-12-24, schematic with la_core extracted)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - IIN pin when the input steps
     - 0.6185 V
     - 0.7422 V
     - 0.4642 V
   * - Restart after EN rises
     - 44 us
     - 44.01 us
     - 44 us
   * - IIN pin when restart ends
     - 0.9309 V
     - 1.013 V
     - 0.8311 V
   * - IOUT within 2.47 nA of its DC value after EN rises
     - 146.6 us
     - 124.5 us
     - 165.7 us
   * - READY after EN rises
     - 254 us
     - 254 us
     - 254 us
   * - Peak of IOUT after EN rises
     - 75.86 nA
     - 32.44 nA
     - 79.59 nA

In this bench the pin has fallen only to 0.46 V to 0.74 V by the time the input steps, as it
decays slowly after the first wake-up. The run's first wake-up starts from the power-down
operating point at zero input, where the pin is 0.1545 V at tt, 0.1869 V at ss_cold and
0.02866 V at ff_hot, as low as after a long time at zero input, and its restart lifts the pin
to 0.8973 V, 1.057 V and 0.8234 V: a collapsed pin is charged within restart as well.
