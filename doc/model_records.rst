Real-number model
=================

``model/bound.sv`` is a real-number SystemVerilog model of BOUND that runs in Icarus Verilog 13. It solves the coil
loop and both bridge nodes at a fixed step, drives each low-side switch from a behavioural comparator, and runs the
control logic ``bound_ctrl`` of ``rtl/bound_ctrl.sv`` unchanged. You compile the two files together:

.. code-block:: shell

   iverilog -g2012 -s bound_model -o build/model/bound_model.vvp model/bound.sv rtl/bound_ctrl.sv
   vvp -n build/model/bound_model.vvp

Every parameter of ``bound_model`` can be set with ``-Pbound_model.NAME=VALUE`` when you compile. A run prints
``pin_uw``, ``pout_uw`` and ``eta_pct`` over the window from 2.5 ms to 7.5 ms, the turn-ons of each switch in that
window, the final VSTORE, and the times at which PGOOD rose and a switch first turned on. With ``TRACE_STEP`` above
zero it also writes a trace to the file named by ``+trace=PATH``.

Equations
---------

The source is a sine of ``VPK`` at 200 Hz behind 2 kOhm, 5 mH and 0.63 ohm. The coil is integrated by backward
Euler, and each step solves both bridge nodes by Newton's method, because each node is the gate of the other
node's PMOS. Every channel (MP1, MP2, MN1, MN2) follows the EKV interpolation between weak and strong inversion, with
its gain set so that its resistance at zero drain voltage equals the one measured at its gate drive. The same
expression then gives a switch whose gate sits at VSS, which conducts as a MOS diode at about its threshold and
below its body diode, and the subthreshold tails of the PMOS pair. Each drain has its body diode and a leak of
1 nS to VSS, which stands for its junctions and the comparator's sense input and holds an idle drain near VSS.

Each comparator turns its switch on once its drain has stayed below the turn-on threshold for the turn-on delay,
provided that its half-cycle is free and no hold-off runs. It turns the switch off once the drain has stayed above
the turn-off threshold for the turn-off delay, but not inside the minimum on-time, which a reverse current above
``IREVERSE`` ends early. A drain above half of VDDC opens the switch at once. Either gate's fall starts the shared
hold-off, which blocks both turn-ons. A turn-on uses up the half-cycle, which is freed again only when the drain is
pulled above half of VDDC outside a hold-off, or while COMP_EN is low. The trim code moves both thresholds by
``TRIM_STEP`` (00 untrimmed, 01 one step earlier, 10 one step later, 11 two steps earlier).

``bound_por_model`` raises POR_OK above ``VRISE`` and drops it below ``VFALL``. ``bound_bias_model`` raises
BIAS_OK ``TSTART`` after BIAS_EN while VDDC is above ``VMIN``, and drops it at once when either goes away. Both
outputs are 0 from time 0. The control draws ``IQ_ON`` from VSTORE while BIAS_EN is high and ``IQ_OFF`` otherwise.
VSTORE is either held at ``VHELD`` or, with ``VHELD`` below zero, starts at ``VSTART`` on ``CSTORE`` into
``RLOAD``.

The step is 1 us. The conduction edges follow the comparators' delays of 5 us to 8 us, and the coil's current
changes by at most 1.1 uA in one step at 1.8 V peak. At tt, 1.8 V peak into 1.5 V, the efficiency moved by 0.0003
points and the delivered power by 0.006 uW between steps of 0.25 us and 2 us. The cold starts run at 2 us.

Parameters
----------

The model bench sets the parameters in the first part of the table from block runs at its corner. The others keep
their defaults, which are the design's own figures.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
     - tt
   * - ``RON_N``, ``DRIVE_N``
     - Switch resistance at its gate drive
     - Drain of each switch held 20 mV below VSS while its comparator holds it on, the higher of the two
     - 272.2 ohm at 1.5 V
   * - ``RON_P``, ``DRIVE_P``
     - PMOS resistance at its gate drive
     - 10 mV across MP1 with its gate at VSS
     - 99.65 ohm at 1.5 V
   * - ``VTH_N``
     - Threshold of the switch as a MOS diode
     - Drain drop at 1 uA with the gate at VSS (0.350 V)
     - 0.404 V
   * - ``VON1``, ``TON1``, ``VON2``, ``TON2``
     - Turn-on threshold and delay of each comparator
     - Drain ramps of 200 V/s and 1000 V/s falling through VSS, gate crossing half of VDDC
     - -0.58 mV, 7.9 us
   * - ``VOFF1``, ``TOFF1``, ``VOFF2``, ``TOFF2``
     - Turn-off threshold and delay of each comparator
     - The same ramps rising through VSS
     - 0.65 mV, 5.4 us
   * - ``IQ_ON``
     - Control current with the comparators enabled
     - bound_top idle at the corner's supply, averaged from 5 ms to 6 ms
     - 95.25 nA
   * - ``TSTART``
     - Reference start-up
     - BIAS_EN to BIAS_OK in the same run
     - 57 us
   * - ``VRISE``, ``VFALL``
     - Power-on thresholds. A slower fall raises VFALL
     - bound_por on a ramp of 18 mV/ms up and 0.36 V/ms down
     - 0.877 V, 0.766 V
   * - ``VTH_P``, ``SLOPE``
     - PMOS threshold, subthreshold slope factor
     - Default
     - 0.45 V, 1.3
   * - ``IS_BODY_N``, ``IS_BODY_P``, ``GLEAK``
     - Body-diode saturation currents, drain leak
     - Default
     - 1e-16 A, 1 nS
   * - ``TRIM_STEP``, ``TMIN``, ``IREVERSE``, ``THOLD``
     - Trim step, minimum on-time, its reverse-current end, hold-off
     - Default
     - 4 mV, 150 us, 250 uA, 300 us
   * - ``IQ_OFF``, ``VMIN_BIAS``
     - Control current with EN or POR_OK low, reference's lowest supply
     - Default
     - 2 nA, 0.7 V

The two comparators of the drawn core gave the same turn-on edge within the bench's printed digits and turn-off
thresholds 2.5 uV apart.

Model bench
-----------

The bench ``model`` (``python3 model/bench.py``) runs its block decks and the efficiency bench's own deck
(``benches/efficiency.sp`` at VSTORE 1.5 V, 1.8 V peak, trim 0, early 0) on the configured netlists of the corner,
two at a time. It then runs the model with the parameters that it found and prints both efficiencies, both
delivered powers, both switch resistances and ``eta_error_pts``. It writes the parameters to
``model_parameters.json`` in its run folder. Any failed simulation, unparsed figure or implausible block figure
makes it exit non-zero.

.. list-table:: Model bench at tt (``signoff sim signoff/bound.toml model --corner tt --samples 0 -j 2``, run by ``make model-sweep`` on commit e8a7827)
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Row
   * - Efficiency at the terminals
     - 97.29 %
     - 97.25 %
     - ``model_agreement``: 0.046 points (at most 3)
   * - Power delivered into VSTORE
     - 46.82 uW
     - 46.78 uW
     - ``model_function`` and ``model_function_transistors`` (at least 35 uW)

The bench took 111 CPU seconds (52 s of wall time on two cores). The transistor efficiency run is the longest part.

The planted fault ``switch_minimum_width`` draws both switches at 0.42 um in one finger. In a copy of commit
18d729c with the fault's patch applied and the core redrawn (``make -B layout``), the bench read 2735 ohm for the switch, 23.60 uW delivered in the model and 23.12 uW in
the transistors, so both ``model_function`` and ``model_function_transistors`` fail, while the model still agreed
within 0.19 points.

Efficiency sweep
----------------

``make model-sweep`` runs the model bench at tt for the parameters, the efficiency bench at tt on VSTORE of 1.1 V
and 1.5 V and 1.4 V to 1.8 V peak in steps of 0.1 V, and the model on the same VSTORE levels in steps of 0.02 V.
The files below are from ``make model-sweep`` on commit ec17462. The efficiency bench's rows miss their limits at
the lower amplitudes, which is expected of a sweep.

.. list-table:: Efficiency and delivered power at tt
   :header-rows: 1

   * - VSTORE
     - Peak
     - Model
     - Transistors
   * - 1.1 V
     - 1.4 V
     - 95.14 %, 35.98 uW
     - 94.18 %, 33.70 uW
   * - 1.1 V
     - 1.6 V
     - 92.60 %, 73.29 uW
     - 91.42 %, 69.58 uW
   * - 1.1 V
     - 1.8 V
     - 90.21 %, 115.56 uW
     - 88.92 %, 110.73 uW
   * - 1.5 V
     - 1.4 V
     - no conduction, -0.15 uW
     - no conduction, -0.15 uW
   * - 1.5 V
     - 1.6 V
     - 97.65 %, 9.35 uW
     - 97.49 %, 9.35 uW
   * - 1.5 V
     - 1.8 V
     - 97.29 %, 46.82 uW
     - 97.25 %, 46.78 uW

Into 1.5 V nothing conducts up to 1.50 V peak in the model and in the transistors, and the delivered power is then
the control's own draw. Into 1.1 V the model reads 1.0 to 1.3 points and 4 % to 7 % of power high.

``doc/model/sweep_model.csv`` and ``doc/model/sweep_transistors.csv`` have the columns ``vstore_v``, ``vpk_v``,
``pin_uw`` (power into the bridge over the window), ``pout_uw`` (power delivered into VSTORE, less the control's
draw) and ``eta_pct``. ``eta_pct`` is empty where less than 0.1 uW enters the bridge, since it is then a ratio of
leakages. Powers are given to 0.01 uW and efficiencies to 0.01 %.

Cold starts
-----------

``make model-cold-start`` runs the model from VSTORE at 0 V on 100 nF into 1 MOhm (1.5 uA at 1.5 V, a patch that
sleeps) for 3 s, at 1.4 V and 1.8 V peak, with a step of 2 us. The files below are from ``make model-cold-start``
on commit ec17462.

.. list-table:: Cold starts in the model at tt, 100 nF into 1 MOhm
   :header-rows: 1

   * - Peak
     - PGOOD rises
     - First turn-on
     - VSTORE passes 1.2 V
     - VSTORE at 3 s
     - Turn-ons in 3 s
   * - 1.4 V
     - 3.842 ms
     - 3.908 ms
     - within 6 ms
     - 1.360 V
     - 1199
   * - 1.8 V
     - 1.056 ms
     - 1.122 ms
     - within 2 ms
     - 1.751 V
     - 1200

At both amplitudes the passive path carries VSTORE past the rising power-on threshold within a few milliseconds,
BIAS_OK follows 57 us later, and the first turn-on comes in the next conduction. From then on each switch turns on
once a cycle for the rest of the 3 s (1199 and 1200 turn-ons of both switches in 600 cycles), and VSTORE holds its
final level with a ripple of 30 mV to 40 mV between the samples.

``doc/model/cold_start_1.4.csv`` and ``doc/model/cold_start_1.8.csv`` hold one row per millisecond with the
columns ``time_s``, ``vstore_v`` (to 0.1 mV), ``pgood`` and ``comp_en`` (0 or 1) and ``turn_ons`` (of both switches
since the start). ``doc/model/cold_start_summary.csv`` has one row per amplitude with ``vpk_v``, ``load_ohm``,
``stop_s``, ``t_pgood_ms`` and ``t_first_on_ms`` (empty if the event never came) and ``vstore_end_v``. Each
``.run`` file beside them names the command and the commit that wrote them.
