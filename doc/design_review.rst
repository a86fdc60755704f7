Design review
=============

The plan was reviewed before any design work by reading and hand calculation against the specification and its locked
limits. A second reading of the plan added one case (R12), and a review of the first circuit, with runs at the skewed
corners, added five more (R13 to R17). A review of the drawn core from a fresh clone, with runs on its extraction,
added R18 to R25. Taking the control logic through the stock flow added R26. Each row gives the failing case, its severity, the fix that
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
     - Row ``cold_start_weak`` (VSTORE to 1.2 V within 40 ms from 1.4 V peak, which only the active path reaches; see
       R23) at every corner, and the lowest starting amplitude
       at each corner in Crossings, section Cold start from a weak source (1.35 V peak at tt, ff_hot and sf_hot, 1.4 V at ss_cold and fs_cold).
   * - R4
     - A 5 mV systematic offset plus three sigma of 5 mV sits exactly on the 20 mV limit, and a sigma from 30 samples
       scatters by about 13 %.
     - Blocks the offset row
     - Sigma of at most 3.5 mV and a systematic offset of at most 3 mV, as constraints of the geometric program.
     - Row ``offset``, and 300 samples outside CI in Crossings, section Offset over 300 samples (sigma 3.51 mV, -9.39 mV to 11.68 mV).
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
     - Rows ``en_step_ons`` and ``en_step_droop``, EN rising at the first conduction peak with VSTORE released from
       1.1 V (see R24), every corner.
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
     - Rows ``reference_settling`` and ``reference_startup`` at ss_cold, and a run at 1.05 V in Crossings, section Power-on detector and reference
       (7.00 nA, settled in 0.035 ms).
   * - R10
     - A configuration of kind analog cannot include the locked limits of kind models.
     - Blocks CI
     - A second locked limits file of kind analog for the drawn core.
     - ``signoff/bound_core.toml`` includes the locked ``bound_core.limits.toml``, and ``signoff run`` validates it.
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
   * - R13
     - At sf, 70 C the power-on detector's rising threshold read 1.12 V on a 100 ms ramp and 1.11 V on a 5 ms ramp,
       against 0.8 V to 1.05 V, and a start from 1.4 V peak never raised PGOOD there. The trip compared an NMOS VGS
       with a PMOS VSG, which the skewed corners move apart.
     - Blocks the specification
     - The trip is now 9/4 of an NMOS VGS at the current of a native NMOS, so both sides move together at a skewed
       corner, and the native's temperature slope offsets the VGS's.
     - Rows ``por_rise`` and ``por_hysteresis`` at all five corners on a 100 ms and a 5 ms ramp (0.857 V to 0.940 V).
   * - R14
     - At ss, 0 C the detector's decision node carried about 1 pA, so POR_OK lagged any fall faster than about
       0.05 V/ms. With 1 mA drawn for 170 us VSTORE fell to 0.26 V and PGOOD stayed high.
     - Blocks the specification in use
     - Three mirrored copies of the native current drive the decision node (0.11 nA at fs, 0 C), within 30 nA at tt.
     - The por bench falls from 1.8 V in 5 ms (0.36 V/ms), and rows ``por_fall`` (at least 0.7 V) and
       ``por_current`` (at most 30 nA at tt) hold the falling threshold and the current.
   * - R15
     - A switch that is on when its bias collapses had no way off that needs no bias, and the bias flags reset only
       when EN fell.
     - Costs margin
     - BIAS_EN = EN and POR_OK, so that a power-on cycle re-arms the reference. BIAS_OK is a current comparison that
       also falls when the replica starves. The drain-high detector breaks the on state and bypasses the gate's
       starved pull-down, with no bias. A run in the starved band at ff_hot showed the failure before this fix (78.5 uA
       drawn from VSTORE through both halves).
     - Rows ``brownout_dip_depth``, ``brownout_dip_short`` and ``brownout_dip_ons`` (VSTORE pulled to 0.5 V inside a
       conduction, timed from the gate's rise) and ``brownout_band_stuck`` and ``brownout_band_reverse`` (VSTORE held
       at 0.85 V, 0.95 V and 1.05 V with the source running), all at every corner.
   * - R16
     - The enable-step bench started VSTORE at the corner's supply, so at ff_hot no diode conducted when EN rose and
       the droop was the control's own current.
     - Costs margin
     - The bench starts from VSTORE 1.1 V at every corner and reads the droop against a copy held with EN low.
     - Rows ``en_step_ons`` and ``en_step_droop`` at every corner.
   * - R17
     - After a turn-off at 1.8 V the drain was expected to ring to VSTORE plus a diode drop, about 2.3 V across MN and
       the PMOS pair.
     - Costs margin
     - None needed for a nominal part, which peaks at 1.83 V across MP at ff_hot and VSTORE 1.7 V, within the 1.95 V
       for which the kit's models are valid. At VSTORE 1.8 V no switch conducts. Parts three sigma early or late go
       past it (R21).
     - The peak table in Crossings, section Peak device voltages, and row ``peak_voltage``.
   * - R18
     - On a machine whose CPU has AVX-512, CI failed the rebuilt check: the geometric program wrote its predicted
       figures with every bit, and OpenBLAS picks its kernel by CPU, so the rebuilt sizing file differed in its last
       digits.
     - Blocks CI
     - The program writes every figure at six significant digits, and CI pins numpy and scipy.
     - The rebuilt check of the first configuration, and the pytest that the written file does not move when every
       figure moves in its last bits. With five OpenBLAS kernels on this machine the old program wrote two different
       files and the new one the same file.
   * - R19
     - CI took 2918 s and 314 CPU-minutes on 8 cores, about 160 minutes on a machine of 2 cores, past CI's limit.
     - Blocks CI
     - Benches shortened with the same corners, samples, trims and conditions (one settled cycle in the efficiency
       bench, the enable step's droop from a second run in place of a second copy, stops once a figure is decided), and
       the hold-off and comparator mended so that no state depends on the step, which let the first configuration run
       at ngspice's default relative tolerance.
     - ``.ci/run`` on a fresh clone of commit 5b6c14f with an empty HOME: 921 s and 103.3 CPU-minutes on 8 cores. Each
       shortening and the change of tolerance were run side by side with the old setting (Design notes, section
       Benches).
   * - R20
     - A part three sigma early at VSTORE 1.7 V turned each switch on twice a cycle at ff_hot and sf_hot untrimmed,
       and at tt, ff_hot and sf_hot at trim 11. Its drain stepped above the early turn-off level at turn-on, so the
       turn-on aborted before ARM, and FREE, cleared only by ARM, allowed a second turn-on when the hold-off ended.
     - Costs yield
     - Q clears FREE as soon as the gate turns on, and FREEOK follows through two pair devices into 130 fF, about
       5.7 us at tt and 10.9 us at ss_cold and 1.1 V, six to eight times the arming delay. An aborted turn-on has
       then used up its half-cycle.
     - Row ``stability_early_high``: both comparators 17.5 mV early at VSTORE 1.7 V, untrimmed and at trim 11, at
       every corner, beside ``stability_early`` at tt and 1.5 V at every trim code. The planted fault
       ``free_unconnected`` fails it.
   * - R21
     - A part three sigma late at VSTORE 1.7 V opens its switch with about 60 uA flowing back in the coil, and the
       ring with the drain capacitance clamps a drain 0.65 V below VSS, so the off PMOS of the pair sees 2.36 V. An
       early part reaches 2.0 V the same way.
     - Costs margin
     - None found yet, and the row is open. A trim table that never moves a late part later helps only a trimmed part
       (2.21 V). 300 fF on each gate lets the coil's current die in the channel (1.71 V to 1.82 V) but doubles the
       turn-off delay that ``sizing_delay`` holds. A capacitor switched onto a gate below 0.72 V reached 1.71 V only
       with 20 ns steps, because the drain-high break gives the turn-off a second solution. Design notes has each
       attempt.
     - Row ``peak_voltage`` (at most 1.95 V, the voltage to which the kit's documentation gives its 1.8 V devices'
       models as valid), with a three-sigma early and late part untrimmed at VSTORE 1.7 V, at every corner. It is
       unmet and stands in ``signoff/pending`` with its attempts.
   * - R22
     - With the source stopped 55 us into a conduction, the minimum on-time held the switch on while VSTORE drove about
       0.5 mA back through the PMOS pair, the coil and the switch, 27.6 nC at tt.
     - Costs margin
     - A one-finger copy of the sense branch trips at about 75 mV of drain, some 250 uA of reverse current, and ends
       the timer. The switch now opens within 10 us of the cut and 2.4 nC to 3.6 nC returns (CI run on commit 5b6c14f).
     - Row ``source_stop`` (at most 4 nC, about 5 % of one conduction's charge) at every corner.
   * - R23
     - The weak cold-start row timed PGOOD, which at 1.4 V peak rises on the passive path alone, so it passed with the
       comparators dead.
     - Costs margin
     - The row times VSTORE to 1.2 V, which only the active path reaches from 1.4 V peak.
     - Row ``cold_start_weak`` on VSTORE at 1.2 V at every corner. Before the repairs of R20 to R22 it read 38.5 ms
       at ss_cold, and the CI run on commit 5b6c14f reads 13.6 ms there (8.5 ms to 11.1 ms elsewhere). A run with EN
       tied low stalled at 0.94 V (tt) and 0.99 V (ff_hot), so it fails the row.
   * - R24
     - The enable step let VSTORE charge passively, so EN rose at 1.21 V to 1.29 V rather than 1.1 V, and the turn-on
       row passed with no turn-on at all.
     - Costs margin
     - The bench holds VSTORE at 1.1 V and releases it as EN rises at the first source peak, with 31 uA to 42 uA in
       the coil (1.10003 V to 1.10005 V at the edge). The row asks for exactly one turn-on. The droop is read against a
       second run of the same deck with EN low.
     - Rows ``en_step_ons`` (exactly one turn-on) and ``en_step_droop`` at every corner.
   * - R25
     - With both HOLD inputs tied to VSS, or FREE tied to VDDC, every row still passed.
     - Costs margin
     - ``free_unconnected`` is aimed at ``stability_early_high`` and fails it. ``holdoff_disconnected`` does not fail
       ``peak_voltage`` or ``stability`` with a late part, because the ring after its turn-off dies within about 3 us
       and each lobe below VSS lasts at most 0.25 us, far shorter than the comparator's 3.75 us turn-on delay. The
       hold-off bench therefore pulls MN1's drain below VSS 40 us into MN2's hold-off, and row ``holdoff_blocks``
       (MN1 waits at least 150 us) catches the fault, which reads 50 us.
     - The faults of the first configuration, both caught in the CI run on commit 5b6c14f.
   * - R26
     - The flow times the control logic against sky130_fd_sc_hd's slow library at 1.28 V and -40 C, while VDDC runs
       the cells from the falling power-on threshold (about 0.77 V) to 1.8 V, so no library covers the lower part of
       that range.
     - Cosmetic
     - None. The logic is combinational and its inputs are static, so only its function matters below 1.28 V, and the
       rows ``logic_setup_slack`` and ``logic_hold_slack`` judge the flow's own corners.
     - The transistor benches simulate the flow's cells in ``spice/bound_ctrl.spice`` at every supply that they run:
       rows ``brownout_band_stuck`` and ``brownout_band_reverse`` hold VSTORE at 0.85 V to 1.05 V, and ``en_step_ons``
       raises EN at 1.1 V, at every corner.
   * - R27
     - EN falling inside a conduction opens the switch with current flowing, lifting the PMOS pair above 1.95 V.
     - Costs margin
     - None in the circuit; the Datasheet says to take EN low only with the source idle.
     - No bench.
