Crossings
=========

The locked corners hold the process, supply and temperature together. The runs below cross them, each once and outside
CI, so that you can see where a block would stop working inside the specification's ranges. Every figure is on the
schematic of the control blocks, with the core on its layout's extraction where the bench uses the core. Each table
names the command that made it, run from the project's root on 2026-12-25.

The crossing corners are defined in ``benches/crossings.toml``, which includes ``signoff/bound.toml`` and adds these:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_hot_low
     - ss
     - 1.1
     - 70
     - typical
   * - ff_cold_low
     - ff
     - 1.1
     - 0
     - typical
   * - ss_cold_high
     - ss
     - 1.8
     - 0
     - typical
   * - ff_hot_low
     - ff
     - 1.1
     - 70
     - typical
   * - ss_cold_rclow
     - ss
     - 1.1
     - 0
     - low
   * - ff_hot_rchigh
     - ff
     - 1.8
     - 70
     - high

``make crossings`` runs the block benches below at these corners.

Power-on detector and reference
-------------------------------

Command: ``signoff sim benches/crossings.toml por reference --corner ss_hot_low,ff_cold_low,ss_cold_high,ff_hot_low,ss_cold_rclow,ff_hot_rchigh --samples 0``.
The runs were made on commit 06b58c3. The power-on figures give the 100 ms and the 5 ms rising ramp, and the 5 ms fall
(0.36 V/ms).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising threshold (V)
     - Falling threshold (V)
     - Hysteresis (mV)
     - Glitch (V)
     - Reference settling (ms)
     - Reference current (nA)
   * - ss_hot_low
     - 0.892 to 0.918
     - 0.786
     - 106 to 132
     - 0.005
     - 0.027
     - 10.37
   * - ff_cold_low
     - 0.862 to 0.890
     - 0.769
     - 94 to 122
     - 0.010
     - 0.032
     - 8.03
   * - ss_cold_high
     - 0.882 to 0.898
     - 0.776 to 0.804
     - 94 to 105
     - 0.019
     - 0.025
     - 10.27
   * - ff_hot_low
     - 0.894 to 0.897
     - 0.824
     - 70 to 73
     - 0.003
     - 0.026
     - 10.25
   * - ss_cold_rclow
     - 0.885 to 0.902
     - 0.773 to 0.806
     - 95 to 112
     - 0.020
     - 0.029
     - 9.56
   * - ff_hot_rchigh
     - 0.894 to 0.897
     - 0.824 to 0.825
     - 71 to 72
     - 0.003
     - 0.026
     - 10.77

Every figure meets its row. The detector switches exactly once each way at every crossing, and its current held at
1.5 V stays at or below 15.5 nA.

The reference was also run at 1.05 V of supply at ss, 0 C, below the specification's range, as a margin on its
headroom (``signoff sim signoff/bound.toml reference --corner ss_cold --at vdd=1.05 --samples 0``, commit 06b58c3). It settles in
0.035 ms to 7.00 nA, against 7.16 nA at 1.1 V.

Core
----

Commands: ``signoff sim benches/crossings.toml holdoff offset --corner ss_hot_low,ff_cold_low,ss_cold_high,ff_hot_low,ss_cold_rclow,ff_hot_rchigh --samples 0``
and ``signoff sim benches/crossings.toml efficiency --corner`` (the same corners) ``--samples 0 --at vdd=1.1,1.5 --at
vpk=1.8 --at trim=0 --at early=0``, on commit a0b9e65 with the resized comparator and the core on its layout's
extraction. The efficiency columns are at 1.8 V peak with VSTORE held at 1.1 V and at 1.5 V. The offset is the
nominal part's, read from each run's log, since the offset row judges 30 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Hold-off (us)
     - Efficiency (%)
     - Delivered power (uW)
     - Turn-ons per cycle
   * - ss_hot_low
     - 1.59
     - 466 to 466
     - 87.9 and 96.8
     - 107.1 and 45.2
     - 1
   * - ff_cold_low
     - 1.85
     - 446 to 446
     - 89.7 and 97.6
     - 113.7 and 47.9
     - 1
   * - ss_cold_high
     - 1.63
     - 185 to 186
     - 88.0 and 97.2
     - 107.3 and 46.4
     - 1
   * - ff_hot_low
     - 0.75
     - 381 to 381
     - 89.6 and 97.1
     - 113.4 and 46.8
     - 1
   * - ss_cold_rclow
     - 1.74
     - 189 to 189
     - 88.0 and 97.1
     - 107.3 and 46.4
     - 1
   * - ff_hot_rchigh
     - 0.03
     - 388 to 389
     - 89.6 and 97.1
     - 113.4 and 46.8
     - 1

Every figure meets its row. The hold-off runs from 185 us to 466 us over the crossings, inside the rows' 150 us to
600 us. It is shortest at ss, 0 C with the supply at 1.8 V.

Cold start from a weak source
-----------------------------

Command: ``signoff sim signoff/bound.toml cold_start_weak --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --at vpk=1.2,1.25,1.3,1.35,1.4 --samples 0``.
The rows from 1.20 V to 1.30 V were made on commit 06b58c3, where no corner starts. The rows at 1.35 V and 1.40 V were
made again with ``--at vpk=1.35,1.4`` on commit a0b9e65, with the resized comparator. VSTORE starts at 0 V on 100 nF with no load, and the run lasts 45 ms. A start means that PGOOD rises. The table gives the
time to PGOOD and, in parentheses, the time to 1.2 V. Where the part does not start, it gives VSTORE at 45 ms, which is
the passive path's ceiling.

.. list-table::
   :header-rows: 1

   * - Peak (V)
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - 1.20
     - 0.745 V
     - 0.712 V
     - 0.789 V
     - 0.807 V
     - 0.695 V
   * - 1.25
     - 0.794 V
     - 0.761 V
     - 0.838 V
     - 0.855 V
     - 0.744 V
   * - 1.30
     - 0.843 V
     - 0.811 V
     - 0.886 V
     - 0.903 V
     - 0.793 V
   * - 1.35
     - 26.5 ms (28.7 ms)
     - 0.860 V
     - 18.9 ms (21.1 ms)
     - 21.3 ms (23.6 ms)
     - 0.842 V
   * - 1.40
     - 12.8 ms (13.6 ms)
     - 21.3 ms (38.5 ms)
     - 8.9 ms (11.0 ms)
     - 11.2 ms (11.7 ms)
     - 18.9 ms (21.1 ms)

The lowest amplitude that starts is 1.35 V peak at tt, ff_hot and sf_hot, and 1.4 V peak at ss_cold and fs_cold, where
the passive ceiling at 1.35 V sits just under the rising threshold. Every corner starts from 1.4 V peak, so the start
from 1.4 V peak is kept as the row ``cold_start_weak`` at every corner. That row times VSTORE to 1.2 V, because PGOOD
rises on the passive path alone at 1.4 V peak. At ss_cold, VSTORE reached 1.2 V only after 38.5 ms in these runs, close to the
row's 40 ms. After the repairs of the comparator and the hold-off (Design review, R20 to R22) the CI run on commit
5b6c14f reads 13.6 ms there, and 8.5 ms to 11.1 ms at the other corners. Which of those changes brought the gain was
not traced.

A later run of the same sweep without 1.2 V peak, on commit 488bcae (``make plots-start``), starts one step lower at
every corner: from 1.30 V peak at tt, ff_hot and fs_cold, and from 1.35 V peak at ss_cold and sf_hot. From 1.25 V peak
VSTORE now stays between 0.84 V and 0.87 V, 15 mV to 101 mV higher than above. The Datasheet (section Power-on and
start-up) has that run's table.

Offset over 300 samples
-----------------------

Command: ``signoff sim signoff/bound.toml offset --corner tt --samples 300``, on commit 2b86832, with the schematic of
the core before it was drawn. It has not been run again on the resized comparator, whose program gives a sigma of 3.46 mV. The 300 samples spread from -8.23 mV to 9.90 mV with a sigma of 3.51 mV, so the mean plus and minus three
sigma reads -9.39 mV and 11.68 mV, against the row's 20 mV. The sigma matches the geometric program's 3.47 mV.

Peak device voltages
--------------------

The switches and the PMOS pair are 1.8 V devices. SkyWater's documentation of the kit (Device Details, sections 1.8V
NMOS FET and 1.8V PMOS FET) states that their models are valid for drain-source and gate-source voltages up to 1.95 V,
and the project takes that as the limit. The efficiency bench prints ``peak_v``, the largest voltage across any two
terminals of MP1, MP2, MN1 or MN2 over its measured cycles, and the row ``peak_voltage`` holds it to 1.95 V with both
comparators three sigma early or late, untrimmed, at VSTORE 1.7 V.

Command: ``signoff sim signoff/bound.toml efficiency --corner tt,ff_hot --samples 0 --at vdd=1.7 --at vpk=1.8 --at
trim=0 --at early=0.0175,-0.0175``, on commit 28ecac7 with the core on its layout's extraction. An early value of
0.0175 V moves each turn-off about 14 mV earlier, and -0.0175 V as much later.

.. list-table::
   :header-rows: 1

   * - Corner
     - Part
     - Peak (V)
     - Where
   * - tt
     - late
     - 2.365
     - MP1 gate to drain
   * - tt
     - early
     - 2.003
     - MP1 gate to drain
   * - ff_hot
     - late
     - 2.349
     - MP1 gate to drain
   * - ff_hot
     - early
     - 1.992
     - MP1 gate to drain

Both parts are over the limit at both corners. A late part opens its switch with current flowing back from VSTORE,
and the coil then drives the other drain about 0.65 V below VSS through that switch's body diode, while the first drain
is held at VSTORE by its PMOS. The off PMOS of the pair then carries VSTORE plus a diode drop from source to drain, and
the on PMOS as much from gate to source. An early part opens with forward current, which reaches the same drop through
its own switch's body diode. Every voltage across MN1 and MN2 stays below 1.73 V.

An earlier reading on nominal parts, at ff_hot on commit 2b86832 with the schematic of the core before it was drawn,
gave 1.83 V across MP at VSTORE 1.7 V and 1.60 V at 1.5 V. A nominal part opens close to zero current, so no body
diode conducts, and the 4 MHz ring of about 2 V that the plan expected after a turn-off does not appear.
