BOUND datasheet
===============

BOUND is an active full-wave rectifier for a wrist-worn patch that harvests body motion with a 200 Hz electromagnetic
generator. It charges a 100 nF storage capacitor on VSTORE from a coil of 1.4 V to 1.8 V peak behind about 2 kOhm and
5 mH, and powers its own control from that capacitor. It is built in SKY130 from the kit's 1.8 V devices and
sky130_fd_sc_hd cells.

The power stage is a cross-coupled PMOS pair to VSTORE and two low-side NMOS switches (MN1 on INP, MN2 on INN). Each
switch is driven by an active diode, a common-gate comparator biased at about 10 nA, which turns the switch on when its
drain falls below VSS and off when the current through it falls to zero. From 0 V the control is unpowered, and VSTORE
charges through the PMOS pair and the switches' body diodes and MOS-diode channels. Once VSTORE passes the power-on
threshold, PGOOD is asserted and the reference starts, and once the reference's current is up (BIAS_OK) the comparators
are enabled if EN is high.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - INP, INN
     - analog
     - Coil terminals. They swing from about -0.7 V to VSTORE plus 50 mV.
   * - VSTORE
     - power
     - Rectified output and supply of the PMOS pair and its n-well. Connect the 100 nF storage capacitor here.
   * - VDDC
     - power
     - Control supply. Tie it to VSTORE. It is a pin of its own so that the control's current can be measured.
   * - VSS
     - ground
     - Substrate, switches and control.
   * - EN
     - input
     - Static enable at VDDC levels. Low keeps the rectifier passive and the reference and comparators off. Take it
       low only while the source is idle (see Peak device voltage).
   * - TRIM1, TRIM0
     - input
     - Static trim of both comparators' turn-off threshold at VDDC levels (see Trim).
   * - PGOOD
     - output
     - High while VDDC is above the power-on threshold.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Source amplitude, 200 Hz, behind 2 kOhm and 5 mH (Q 10)
     - 1.4
     -
     - 1.8
     - V peak
   * - VSTORE and VDDC in operation
     - 1.1
     - 1.5
     - 1.8
     - V
   * - Storage capacitor on VSTORE
     -
     - 100
     -
     - nF
   * - Temperature
     - 0
     - 25
     - 70
     - C

The figures below hold at five corners: tt (1.5 V, 25 C), ss_cold (ss, 1.1 V, 0 C, passives high), ff_hot (ff, 1.8 V,
70 C, passives low), sf_hot (sf, 1.1 V, 70 C) and fs_cold (fs, 1.1 V, 0 C).

Electrical characteristics
--------------------------

Every figure below is from the CI run on commit 138b016 (``.ci/run``, which runs ``signoff run`` on every
configuration), and the README's results table gives every row of that run. The value is the worst over the five
corners unless a corner is named. "Extracted core" means that the core ran on its layout's extraction with the
reference, the power-on detector and the control logic's cells as schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 24 26 12 20 8 10

   * - Parameter
     - Conditions
     - Limit
     - Value
     - Unit
     - From
   * - Efficiency at the terminals
     - 1.8 V peak, VSTORE held at 1.5 V
     - at least 75
     - 96.99 (sf_hot), 97.25 at tt
     - %
     - extracted core
   * - Delivered power
     - 1.8 V peak into 1.5 V, tt
     - at least 35
     - 46.78
     - uW
     - extracted core
   * - Delivered power
     - 1.8 V peak into 1.1 V and 1.5 V, every corner
     - at least 35
     - 46.22 (sf_hot, 1.5 V) to 113.3 (1.1 V)
     - uW
     - extracted core
   * - Turn-ons of each switch
     - each input cycle, every corner, 1.1 V and 1.5 V
     - exactly 1
     - 1
     - per cycle
     - extracted core
   * - Control quiescent current
     - VSTORE 1.5 V, tt
     - at most 240
     - 95.3
     - nA
     - extracted core
   * - Reverse current into the inputs
     - input idle, VSTORE 1.8 V, 70 C
     - at most 10
     - 0.155 (ff_hot)
     - nA
     - extracted core
   * - Cold start to 1.2 V
     - 1.8 V peak, no load
     - at most 40
     - 1.55 (tt)
     - ms
     - extracted core
   * - Cold start to 1.5 V
     - 1.8 V peak, no load
     - at most 40
     - 3.44 (tt)
     - ms
     - extracted core
   * - Cold start to 1.2 V
     - 1.4 V peak, no load
     - at most 40
     - 13.6 (ss_cold)
     - ms
     - extracted core
   * - Offset before trim, mean and 3 sigma
     - 30 mismatch samples, tt
     - -20 to 20
     - -7.99 to 11.46
     - mV
     - extracted core
   * - Power-on rising threshold
     - VDDC ramp, every corner
     - 0.8 to 1.05
     - 0.857 (fs_cold) to 0.939 (sf_hot)
     - V
     - schematic
   * - Power-on hysteresis
     - every corner, rising on a 100 ms or 5 ms ramp, falling at 0.36 V/ms
     - at least 40
     - 70.8 (ff_hot)
     - mV
     - schematic
   * - Power-on falling threshold
     - fall of 0.36 V/ms
     - at least 0.7
     - 0.765 (tt)
     - V
     - schematic
   * - Reference settling to 5 %
     - after power-up
     - at most 2
     - 0.90 (fs_cold)
     - ms
     - schematic
   * - Reference current
     - after power-up
     - at least 5
     - 7.16 (ss_cold) to 14.2
     - nA
     - schematic
   * - Peak voltage across a power device
     - part 14 mV early or late, untrimmed, VSTORE 1.7 V
     - at most 1.95
     - 2.41 (fs_cold, late part), not met
     - V
     - extracted core
   * - Model efficiency against the transistors
     - 1.8 V peak into 1.5 V, tt
     - at most 3
     - 0.046
     - points
     - model and extracted core
   * - Control logic bench failures
     - every input and the power-on sequence
     - 0
     - 0
     - 
     - RTL in Icarus
   * - Control logic setup and hold slack
     - slow and fast library corners, 5 % derate
     - at least 0
     - 990.25 and 0.588
     - ns
     - stock flow
   * - Control logic routing and DRC violations
     - routed block
     - 0
     - 0
     - 
     - stock flow

Every row is met except the peak device voltage (see Peak device voltage and Unmet rows).

Power-on and start-up
---------------------

From 0 V, VSTORE charges through the passive path until VDDC passes the power-on detector's rising threshold. PGOOD
then rises, BIAS_EN starts the reference, and once BIAS_OK follows, COMP_EN enables both comparators if EN is high. If
VDDC falls below the falling threshold, PGOOD, BIAS_EN and COMP_EN fall together, and the next rise starts the reference
again.

.. image:: figures/por.png
   :alt: Rising and falling power-on thresholds at the five corners

The thresholds below were read on a ramp of VDDC from 0 V to 1.8 V in 100 ms and in 5 ms, each followed by a fall to
0 V, on the schematic of the power-on detector (``make plots-por``, which runs ``signoff sim signoff/bound.toml por
--corner tt,ss_cold,ff_hot,sf_hot,fs_cold --samples 0``, on commit 488bcae). A slower fall raises the falling
threshold, so the hysteresis of a slowly discharging store is smaller than this table gives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising, 100 ms ramp (V)
     - Rising, 5 ms ramp (V)
     - Falling (V)
     - Hysteresis (mV)
   * - tt
     - 0.877
     - 0.901
     - 0.765 to 0.767
     - 112 to 134
   * - ss_cold
     - 0.879
     - 0.894
     - 0.779 to 0.802
     - 93 to 100
   * - ff_hot
     - 0.894
     - 0.898
     - 0.824 to 0.825
     - 71 to 73
   * - sf_hot
     - 0.922
     - 0.939
     - 0.787 to 0.805
     - 134 to 135
   * - fs_cold
     - 0.857
     - 0.887
     - 0.767
     - 89 to 120

A source weaker than 1.4 V peak can still start the rectifier. The table gives the lowest amplitude, in steps of
0.05 V, from which VSTORE reaches 1.2 V within 40 ms with no load, on the core's layout extraction and the schematics of
the other blocks (``make plots-start``, on commit 488bcae). No corner starts from 1.25 V peak, where VSTORE stays
between 0.84 V and 0.87 V. At ss_cold and 1.30 V peak, PGOOD rises at 31 ms but VSTORE is still 0.90 V at 45 ms, so
PGOOD alone does not tell you that the rectifier has started.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest amplitude (V peak)
     - Time to 1.2 V at 1.30 / 1.35 / 1.40 V peak (ms)
   * - tt
     - 1.30
     - 31.3 / 16.2 / 11.1
   * - ss_cold
     - 1.35
     - no start / 23.6 / 13.6
   * - ff_hot
     - 1.30
     - 38.6 / 16.1 / 8.5
   * - sf_hot
     - 1.35
     - 41.1 / 18.7 / 11.0
   * - fs_cold
     - 1.30
     - 26.3 / 13.7 / 8.6

.. image:: figures/start.png
   :alt: Time to 1.2 V against the source amplitude at the five corners

Offset and trim
---------------

The turn-off threshold of each comparator sets when its switch opens. A threshold above zero lets a reverse current
build up before the switch opens, and a threshold below zero opens it early and leaves the rest of the half-cycle to the
body diode. Over 30 mismatch samples at tt, on the core's layout extraction, the offset has a mean of 1.74 mV and a
sigma of 3.25 mV, so the mean plus and minus three sigma spans -8.00 mV to 11.48 mV (``make plots-offset``, which runs
``signoff sim signoff/bound.toml offset --corner tt --samples 30``, on commit 488bcae).

.. image:: figures/offset.png
   :alt: Offset of each of the 30 mismatch samples at tt

TRIM1 and TRIM0 move both comparators' turn-off thresholds together, in steps of about 4 mV.

.. list-table::
   :header-rows: 1

   * - TRIM1 TRIM0
     - Turn-off threshold
   * - 00
     - untrimmed
   * - 01
     - one step earlier
   * - 10
     - one step later
   * - 11
     - two steps earlier

The table gives the delivered power at each code for a part whose comparators turn off about 14 mV early or late
(three sigma of the offset budget), at tt, into VSTORE held at 1.5 V from 1.8 V peak, on the core's layout extraction
(``make plots-trim``, which runs ``signoff sim signoff/bound.toml efficiency --corner tt --samples 0 --at vdd=1.5 --at
vpk=1.8 --at trim=0,1,2,3 --at early=0.0175,-0.0175,0``, on commit 488bcae). Every run turned each switch on exactly
once a cycle, and the efficiency stayed between 97.0 % and 97.2 %.

.. list-table::
   :header-rows: 1

   * - Part
     - 00 (uW)
     - 01 (uW)
     - 10 (uW)
     - 11 (uW)
     - Peak device voltage (V)
   * - 14 mV early
     - 45.3
     - 44.1
     - 46.1
     - 42.8
     - 1.75 to 1.91
   * - 14 mV late
     - 45.3
     - 45.9
     - 44.5
     - 46.3
     - 2.12 to 2.17
   * - nominal
     - 46.8
     - 46.7
     - 46.6
     - 46.5
     - 1.55 to 1.67

Trim against the sign of the offset. An early part gains most at code 10 (one step later) and loses most at code 11,
which moves it further early. A late part gains most at code 11. Leave a nominal part at 00. The spread across codes
is small, about 3.5 uW at tt, and an early part at code 11 still delivers 42.8 uW, since its switch turns on only once
a half-cycle and the body diode carries the rest of the conduction. A late part's switch opens with current flowing back from
VSTORE, and the coil's ring then drives the opposite drain below VSS, which lifts the voltage across the PMOS pair above
2.1 V at every code (see Peak device voltage).

Efficiency against amplitude
----------------------------

The curves below compare the real-number model with the transistors at tt, with VSTORE held at 1.1 V and 1.5 V (``make
model-sweep`` on commit ec17462, drawn by ``make plots-model``). The transistor points are the efficiency bench on the
core's layout extraction, and the lines are the model with its parameters taken from block runs at tt. Into 1.5 V
nothing conducts up to 1.5 V peak, so only the control's own draw (-0.15 uW) is delivered there and no efficiency is
shown. Into 1.1 V the model reads 1.0 to 1.3 points and 4 % to 7 % of power above the transistors.

.. image:: figures/efficiency.png
   :alt: Delivered power and efficiency against source amplitude at tt, model and transistors

Long cold start
---------------

The model starts BOUND from 0 V on 100 nF into 1 MOhm (about 1.5 uA, a patch that sleeps) and runs for 3 s at tt
(``make model-cold-start`` on commit ec17462). After the first turn-on, each switch turns on exactly once a cycle for the
rest of the run.

.. list-table::
   :header-rows: 1

   * - Source
     - PGOOD rises
     - First active cycle
     - VSTORE at 3 s
   * - 1.4 V peak
     - 3.842 ms
     - 3.908 ms
     - 1.360 V
   * - 1.8 V peak
     - 1.056 ms
     - 1.122 ms
     - 1.751 V

.. image:: figures/cold_start.png
   :alt: VSTORE against time in the model from 0 V at 1.4 V and 1.8 V peak

Peak device voltage
-------------------

MP1, MP2, MN1 and MN2 are the kit's 1.8 V devices, whose models SkyWater's Device Details (sections 1.8V NMOS FET and
1.8V PMOS FET) give as valid up to 1.95 V across any two terminals. A nominal part stays under that limit while EN is
held. Taking EN low at the peak of a conduction exceeds it, because the conducting switch then opens with current
flowing. A part whose comparators turn off late exceeds it too. Its switch opens with current flowing back from VSTORE,
the coil then drives the opposite drain about 0.65 V below VSS through a body diode, and the PMOS pair sees VSTORE plus
that drop. At tt the trim run above reads 1.55 V to 1.67 V for a nominal part, 1.75 V to 1.91 V for a part 14 mV early
and 2.12 V to 2.17 V for a part 14 mV late, into 1.5 V, at every trim code. The row ``peak_voltage`` judges this at
VSTORE 1.7 V and is not met (see Unmet rows). Keep VSTORE as low as your load allows, and trim a late part to code 11,
to reduce the stress.

Control logic
-------------

The control logic is combinational and runs from VDDC. It is written in SystemVerilog (``rtl/bound_ctrl.sv``) and
goes through the PDK's stock OpenROAD flow on sky130_fd_sc_hd (``flow/``), whose synthesised netlist is turned into
``spice/bound_ctrl.spice`` by ``flow/netlist.py``, so every transistor bench simulates the flow's own cells.

.. list-table::
   :header-rows: 1

   * - Output
     - Function
   * - BIAS_EN
     - EN and POR_OK
   * - COMP_EN
     - EN and POR_OK and BIAS_OK
   * - PGOOD
     - POR_OK
   * - TRIM_T0, TRIM_T1, TRIM_T2
     - TRIM0, TRIM1 and TRIM0, TRIM1 and not TRIM0 (the early, second early and late legs)

BIAS_EN waits for POR_OK, so that a power-on cycle starts the reference again, and COMP_EN waits for BIAS_OK, because a
comparator without bias would turn its switch on whenever its drain is below VSS. The flow times the logic with a
virtual clock of 1 us at the library's slow (1.28 V, -40 C) and fast (1.95 V, -40 C) corners with a 5 % derate. VDDC
runs the cells from the falling power-on threshold (about 0.77 V) upward, below the slow library's supply, which is
harmless because every input is static and the transistor benches run these cells at those supplies.

Real-number model
-----------------

``model/bound.sv`` is a real-number SystemVerilog model of BOUND for the patch's top-level simulations in Icarus
Verilog. It holds the source and coil, the PMOS pair and the switches as channels fitted to their measured
resistance, the body diodes, both comparators with their thresholds, delays, offset, trim, minimum on-time, hold-off
and one turn-on a half-cycle, the power-on detector, the reference's start-up, the control's current and the storage
capacitor with its load. It runs the control logic's RTL unchanged. The document Real-number model, in doc/, lists its
parameters and the block runs that set them.

Layout
------

The core (the PMOS pair, both switches, both comparators and the hold-off) measures 185.5 um by 116.1 um and is drawn
by ``layout/core.py``. Each comparator's input pair and PMOS sources are common-centroid with dummies, and the
comparator is drawn once and placed twice, mirrored. The reference, the power-on detector and the control logic are
not drawn.

.. image:: bound_core_layout.png
   :alt: Layout of bound_core

Unmet rows
----------

One row of the specification's table is not met. ``peak_voltage`` holds the largest voltage across any two terminals of
MP1, MP2, MN1 or MN2 to 1.95 V for a part whose comparators are about 14 mV early or late, untrimmed, at VSTORE 1.7 V
and 1.8 V peak. Its best figure is 2.41 V, for a late part at fs_cold (2.39 V at tt, and 1.96 V to 2.01 V for an early
part), in the CI run on commit 138b016. Three attempts to bring it down are recorded in the design review (R21) and the
design notes: a trim table, 300 fF on each gate, and a capacitor switched onto a falling gate. None met the row without
breaking another, and the row stays open in ``signoff/pending``.
