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

Kit geometries
--------------

Some device geometries fail the model's parameter checks.
   pfet_01v8 with W = 1 um and L of 2 um or more, and nfet_01v8_lvt with W = 4 um in four fingers, stop ngspice with BSIM4
   parameter errors. Finger count and narrow widths also change a pfet's behaviour beyond its W/L. The power-on detector
   therefore uses separate single-finger devices.
