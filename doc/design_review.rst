Design review
=============

The plan was reviewed before any design work by reading and hand calculation against the specification and its locked
limits. A second reading of the plan added one case (R12). Each row gives the failing case, its severity, the fix that
the design carries and the run that covers it. Where that run does not exist yet, the row says so, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 1.5 V and 1.8 V peak a switch opens with about 17 uA left in the 5 mH coil. The drain rings at about 4 MHz
       between the body-diode clamps for some 20 us and turns the switch on again. Ringing at INP can also fire
       comparator 1 while MP1 conducts.
     - Blocks the specification
     - Shared hold-off (``bound_holdoff``) that blocks the turn-on of both comparators after either switch opens, and a
       gate fall of about 1 us.
     - Row ``stability`` (one turn-on per cycle) at every corner, at 1.1 V and 1.5 V, with junction areas and wire loads.
       The planted fault ``holdoff_disconnected`` ties both comparators' HOLD inputs to VSS and should fail
       ``stability``; since the one-turn-on-a-half-cycle logic was added it does not, and it stands as a listed miss in
       ``signoff/pending``. The planted fault ``free_unconnected`` removes that logic and fails ``stability_early``.
   * - R2
     - A comparator that turns off early (a -2 sigma part) opens while forward current still flows, the drain falls to the
       body diode and the switch chatters. A trim that only moves the threshold earlier cannot mend it.
     - Costs yield
     - Hold-off, a minimum on-time so that the small current just after turn-on cannot open the switch, a trim in
       both directions, and one turn-on a half-cycle: a comparator may turn on again only after its drain has been pulled
       high by the other half of the bridge.
     - Row ``stability_mismatch``: the efficiency bench over the offset row's 30 seeds at tt, at trim 00 and 11.
   * - R3
     - At ss, 0 C and 1.4 V peak the body-diode ceiling is about 0.85 V, below the control's minimum supply, so the
       rectifier never leaves passive mode.
     - Blocks the source range
     - Switch gates held at VSS while unpowered, so that the channels conduct at about Vth. Rising threshold near
       0.85 V, reference that starts from 0.8 V, comparators allowed to run starved below 1.1 V.
     - A cold start from 1.4 V peak at every corner, outside CI. Not run yet.
   * - R4
     - A 5 mV systematic offset plus three sigma of 5 mV sits exactly on the 20 mV limit, and a sigma from 30 samples
       scatters by about 13 %.
     - Blocks the offset row
     - Sigma of at most 3.5 mV and a systematic offset of at most 3 mV, as constraints of the geometric program.
     - Row ``offset``. The 300-sample run outside CI is not made yet.
   * - R5
     - An offset bench that feeds the drain through 2 kOhm reads the switch's rising Ron as offset, 2.6 times the
       true threshold.
     - Blocks the offset row
     - The offset bench drives the drain through 1 Ohm.
     - ``benches/offset.sp``.
   * - R6
     - A linear transconductance misses the common-gate stage's response to a 10 mV step by more than 15 %.
     - Blocks ``sizing_delay``
     - The stage's drive is its large-signal step current with the source transconductance fitted, and each edge has its
       own delay constraint.
     - Rows ``sizing_delay`` and ``sizing_current`` on both edges, and the stage test in ``tests/test_sizing.py``.
   * - R7
     - EN rising while a body diode conducts, with no bias yet, turns a switch on and drains VSTORE through MP and the
       coil.
     - Blocks the specification on the patch
     - BIAS_OK from a current comparator on a reference mirror, COMP_EN = EN and POR_OK and BIAS_OK, and in each
       comparator a bias detector that holds the gate driver off until the comparator's own bias is up.
     - Rows ``en_step_ons`` and ``en_step_droop``, EN rising at the conduction peak, every corner.
   * - R8
     - Passive charging alone reaches 1.2 V at every corner, so the cold-start row passes even with a dead power-on
       detector, and the reference bench ramps a hundred times faster than a cold start.
     - Costs margin
     - The cold-start bench runs on to 1.5 V and prints that time and PGOOD's, and the reference bench also ramps in 5 ms.
     - Row ``cold_start_active`` at every corner, and the planted fault ``reference_no_startup``, which must fail
       ``reference_startup``.
   * - R9
     - At ss, 0 C and 1.1 V the reference's PMOS diode, NMOS and resistor drop leave 20 mV of headroom.
     - Costs margin
     - pfet_01v8_lvt mirrors or a wide PMOS diode, K = 4, the stack within 0.95 V at ss, 0 C.
     - Rows ``reference_settling`` and ``reference_startup`` at ss_cold. The run at 1.05 V outside CI is not made yet.
   * - R10
     - A configuration of kind analog cannot include the locked limits of kind models.
     - Blocks CI
     - A second locked limits file of kind analog for the drawn core.
     - ``signoff validate`` on every configuration. The core is not drawn yet.
   * - R11
     - Into 1.5 V, amplitudes under about 1.55 V peak never conduct, so the model's efficiency at 1.4 V is 0/0.
     - Cosmetic
     - The model's sweep runs into 1.1 V and 1.5 V and prints delivered power beside efficiency.
     - The model's sweep in the datasheet. The model is not built yet.
   * - R12
     - A comparator 14 mV early (3 sigma) at 1.8 V peak into 1.5 V opens when a 30 us minimum on-time ends, turns on
       again after a 60 us hold-off, opens again near 100 mV of excess, and the drain is still below VSS when the
       hold-off ends, so it turns on a third time.
     - Blocks the stability row under mismatch
     - Minimum on-time of about 150 us and hold-off of about 300 us, and one turn-on a half-cycle as for R2.
     - Row ``stability_early``: the efficiency bench with both sense devices 17.5 mV early, at every trim code, at tt;
       and row ``stability_mismatch`` (seeds at trim 00 and 11).
