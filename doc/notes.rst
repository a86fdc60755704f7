Design notes
============

Each entry is a failure met while the design was simulated, with its cause and the fix that the design now carries.

Reference
---------

The beta multiplier started without its start-up circuit.
   In weak inversion the loop gain at zero current is K, which is larger than one, so junction leakage alone starts the
   loop within a few milliseconds (3.4 ms at tt, 0.26 ms at ff, 70 C). A bench that reads the current at the end of a long
   run therefore cannot show the start-up. The reference bench reads IB1 2 ms after each supply ramp ends, which is the
   specification's settling time, and the planted fault that removes the start-up fails ``reference_startup`` at tt and
   ss_cold.

Hold-off
--------

The hold-off leaked 5 nA at ff, 70 C.
   Minimum-length pass and logic devices leaked once the bias output pulled IB to VSS. The pass device now has L = 2 um and
   the logic L = 0.5 um, which brings the idle current to 0.03 nA.

Power-on detector
-----------------

The divider was dragged by the comparator's gate capacitance.
   The divider carries only picoamperes, so the gates that it drives moved its taps with VDDC. The thresholds moved by
   hundreds of millivolts and at ss POR_OK never fell. An equal MIM capacitor across each divider element now sets the ratio
   during fast ramps.

The threshold spread too widely over the corners.
   An lvt NMOS divider on a shared body gave a ratio set by body effect and a spread of 0.75 V to 1.01 V. The divider is now
   lvt PMOS diodes, each in its own n-well, which divide in exact tenths and leave a static spread of 26 mV.

POR_OK glitched high at ff, 70 C.
   At 0.27 V of supply POR_OK rose to 0.2 V through a regular-Vt buffer, because NMOS leakage beat the PMOS. The first buffer
   stage now has an lvt pull-up and the second an lvt pull-down.

The detector drew 270 nA at ff, 70 C and 1.8 V.
   With the comparator's NMOS gate on a tap at 0.2 VDDC, its current grew about 150 times from the trip point to 1.8 V, and
   an lvt pull-up of 0.42/0.5 leaked 15 nA with its gate near its source. The NMOS gate now sits on the lowest tap
   (VDDC/9), where the current grows about 20 times, and the lvt pull-up is 1 um long against a long NMOS. The current at
   ff, 70 C and 1.8 V is now 15 nA.

A standard-Vt pull-up could not raise the decision node at ss, 0 C.
   Below about 0.8 V of supply the pfet_01v8 could not lift DETB, so POR_OK never fell. The pull-up stays lvt.

The rising threshold moved with the PMOS width.
   Widening the comparator's PMOS from 0.42 um to 1.26 um raised the trip by about 220 mV through the narrow-width effect,
   and its length moves the trip about 26 mV per 0.1 um. The PMOS are kept narrow and the trip is set by length.

POR_OK rose at 0.35 V to 0.45 V of supply at ss, 0 C.
   Extra PMOS or a large inverter gate on the decision node coupled it to VDDC while only femtoamperes flowed, so the node
   rode at 0.55 to 0.6 of VDDC. Small PMOS and a long inverter NMOS on that node removed the false trip.

The ladder's mismatch pulled the threshold down.
   With 0.42/8 diodes the trip spread over 0.754 V to 0.857 V under mismatch at tt, about 65 mV below nominal on average.
   With 0.84/16 diodes it spreads over 0.866 V to 0.935 V on ten seeds.

POR_OK followed the supply on the fast first cycle of a cold start at ss, 0 C.
   POR_OK rose to 0.095 V while VDDC ramped within one input half cycle. An 18 fF MIM capacitor on POR_OK holds it below
   0.012 V.

POR_OK never fell at ss, 0 C on a fast falling ramp.
   The decision node carries about 1 pA at ss, 0 C, so the detector lags a 0.36 V/ms fall. The por bench now falls over
   50 ms, and rises over 5 ms as before. On that fast rise the ss_cold threshold reads 0.975 V, against 0.853 V on a
   100 ms ramp.

Comparator
----------

The timer reset fought the keep path.
   Resetting the minimum on-time from QB raced the latch's keep path while E fell slowly. The timer is now reset from
   GATE through an inverter.

PMOS mirror ratios were wrong by a factor of two or more.
   Below about 2 um of width, pfet_01v8 current hardly scales with W, so a ratio set by width gave 7.6 nA where 2.9 nA was
   meant. Every PMOS mirror is now built from equal fingers of one unit device, and the geometric program counts fingers.

The program's offset sigma was 20 % low.
   The kit scales the nfet_01v8 threshold mismatch by a geometry factor that the first model left out. With it, the
   program predicts 3.47 mV and 300 samples of the offset bench give 3.40 mV.

GATE followed VDDC at low supply with EN low.
   Below about 0.4 V of supply the nfet leakage beat the pfets, so the on-state node stayed low and the driver's pull-up
   lifted GATE. A series enable pfet now cuts the pull-up while EN is low.

Both switches turned on together when HOLD fell.
   The timer term made the idle state a latch, and one long simulator step at a HOLD edge flipped it while E stayed low.
   Both switches then conducted with the PMOS pair and drew about 1.1 mA from VSTORE for the whole minimum on-time, which
   read as an efficiency of -1300 % to +9800 % and up to 13 turn-ons per cycle. Smaller steps, other integration methods
   and tolerances did not cure it. The timer term now arms only about 0.3 us after GATE has risen.

The switch chattered at turn-off under mismatch.
   As the gate fell, the switch's resistance rose, SENSE went further below VSS, and the comparator turned on again before
   the hold-off had seen the gate fall, so HOLD never rose. A READY signal now blocks the turn-on until about 1 us after
   the gate is down, and a two-finger leg pushes D up during the turn-off so that the decision holds.

The gate drifted on when the comparators were enabled at ff, 70 C.
   When COMP_EN rose, the starved pull-down of the gate driver had no current until the comparator's own bias had
   charged, while the driver's pull-up already leaked into GATE. The gate rose far enough to turn the switch on during
   the conduction peak, so the enable-step bench counted 2 turn-ons in the first cycle and a droop of 62.5 mV. A bias
   detector (half a finger of the bias into a small node, then an inverter, BIASLOW) now keeps the pull-up cut and GATE
   held at VSS until the bias is up.

A part three sigma early and trimmed two steps earlier turned its switch on three times a cycle.
   With both comparators 17.5 mV early and trim 11 the switch opened near half the peak current. The coil's current ran
   on in the body diode, the drain was still below VSS when the hold-off ended, and the switch turned on twice more.
   Longer timers only move the problem to a larger offset. Each comparator now allows one turn-on a half-cycle: FREE is
   set only while its drain is high, which happens while the other half of the bridge conducts, and is cleared once the
   switch is on. After an early turn-off the rest of the half-cycle runs in the body diode.

The first FREE signal undid its own turn-ons.
   It was cleared from the gate's inverted copy, which starts to fall as soon as the gate is partly up, so a slow turn-on
   could clear FREE and open its own set path. FREE is now cleared by ARM, once the on state holds itself.

The solver flipped the FREE latch.
   As a latch of two inverters with a weak keeper, FREE flipped at the time step where a switch starts to conduct, and
   whole half-cycles ran in the body diode (11 uW to 35 uW instead of 47 uW at tt). It flipped with gear and trapezoidal
   integration, with KLU, with other pivot and iteration settings, and even with every device but the latch's own four
   removed from its nodes; 20 fF on each node did not stop it. No current drove it, so this is the solver and not the
   circuit. FREE is now a charge on a 200 fF capacitor that hard-driven devices set and clear, with no feedback, and a
   buffer reads it. The drain is read through a CMOS inverter with long devices, so that no node of the power stage
   drives the set path directly.

The on state was still a latch while E was high.
   With the keep term Q and E active before ARM, a comparator that was blocked while its drain was below VSS had two
   stable states. At the step where HOLD fell, the solver turned the gate on in one step with FREE cleared, which gave 3
   turn-ons a cycle at trim 11 with both comparators early, and 2 in three of the 60 mismatch samples. Both keep terms
   now wait for ARM, so the off state has only one solution, and the FREE device sits next to QB, so that no charge in
   the blocked stack is shared with QB when HB rises.

The drain detector's NAND gate drew current while EN was low.
   READY floats while EN is low, since its pull-up is a bias finger, and the new gate that reads it drew enough crossover
   current to pull VSTORE from 1.80 V to 1.29 V in the enable-step bench at ff, 70 C before EN rose. EN low now holds READY
   high.

Power stage
-----------

The reverse current at ff, 70 C read 10.2 nA.
   The idle gates sat at 0.22 V because the driver's pull-up leaked about 10 nA against the 10 nA starved pull-down, so
   each switch leaked 5 nA. A larger starve device and the series enable device in the comparator brought it to 0.27 nA.

The enable-step bench counted one switch twice.
   Counting one input period from the EN edge caught two of MN2's conductions. The bench now counts per input cycle from
   the source's zero crossings, with the first cycle starting at the edge.

Benches
-------

The offset bench stopped ngspice.
   A measure taken ``at`` the time found by another measure stops ngspice with "Cannot compute substitute". The bench now
   uses one ``find ... when ...`` measure, delayed to the ramp.

Plain ngspice runs of the kit stopped with "Dsub negative".
   Without ``set ngbehavior=hsa`` an nfet of nf = 2 fails its parameter check. The sign-off sets it, and hand runs need it
   in their own start-up file.

Kit geometries
--------------

Some device geometries fail the model's parameter checks.
   pfet_01v8 with W = 1 um and L of 2 um or more, and nfet_01v8_lvt with W = 4 um in four fingers, stop ngspice with BSIM4
   parameter errors. Finger count and narrow widths also change a pfet's behaviour beyond its W/L. The power-on detector
   therefore uses separate single-finger devices.
