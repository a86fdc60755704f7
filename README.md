# BOUND

BOUND is an active full-wave rectifier with cold start in SKY130, for a wrist-worn medical patch that harvests body motion
with a 200 Hz electromagnetic generator. It charges a 100 nF storage capacitor on VSTORE from a coil of 1.4 V to 1.8 V peak
behind 2 kOhm and 5 mH, and powers its own control from that capacitor. The power stage is a cross-coupled PMOS pair to
VSTORE and two nfet_01v8 low-side switches. Each switch is driven by an active diode, a common-gate comparator biased at
nanoamperes and sized by geometric programming, so that it conducts only while current flows from the coil into VSTORE.
From 0 V the control is unpowered, and the PMOS pair with the switches' body diodes and MOS-diode channels charges VSTORE
passively. A MOS-only power-on detector then raises PGOOD and, with the beta-multiplier reference's BIAS_OK, enables the
comparators.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the control logic is SystemVerilog
taken through the kit's stock OpenROAD flow. A real-number SystemVerilog model (model/bound.sv) stands in for the
whole rectifier in the patch's top-level simulations in Icarus Verilog, with its parameters taken from block runs. The core (bound_core: the PMOS pair, both switches,
both comparators and the hold-off) is drawn by `layout/core.py` with klayout.db, and every bench that uses the core runs
on its layout's extraction. The reference, the power-on detector and the control logic are not drawn, and run as
schematics with junction areas and estimated wire loads.

## Block diagram

```
 coil (2 kOhm + 5 mH)      bound_top
 INP ──┬──────────────┬── MP1 ──┬─────────────── VSTORE ── 100 nF + load
       │   bound_core │   MP2 ──┘
 INN ──┼──────────────┤
       │  MN1, MN2 low-side switches, each driven by bound_comparator,
       │  bound_holdoff shared by both, minimum on-time in each comparator
       │       ▲ IB1, IB2, IB3          ▲ COMP_EN, TRIM_T[2:0]
       │  bound_bias (beta multiplier, start-up, BIAS_OK) ◄── BIAS_EN
       │  bound_por (MOS-only, hysteresis) ── POR_OK ──► bound_ctrl ──► PGOOD
 VSS ──┘                        BIAS_OK, EN, TRIM[1:0] ──┘
 VDDC (control supply, tied to VSTORE on the patch)
```

| Block | File | Contents |
|---|---|---|
| bound_top | spice/bound_top.spice | Wires the blocks below |
| bound_core | spice/bound_core.spice | MP1, MP2, MN1, MN2, two comparators, the hold-off |
| bound_comparator | spice/bound_comparator.spice | Common-gate pair, gain stage, minimum on-time that a reverse current of about 250 uA ends, hold input, one turn-on a half-cycle that a turn-on uses up as soon as it starts, trim legs, bias detector, starved gate driver, and a drain-high break that opens the switch without bias |
| bound_holdoff | spice/bound_holdoff.spice | Blocks both comparators' turn-on for about 300 us after either gate falls |
| bound_bias | spice/bound_bias.spice | Weak-inversion beta multiplier (K = 4), start-up, three 10 nA outputs, and BIAS_OK from a replica output compared with a threshold current |
| bound_por | spice/bound_por.spice | Power-on detector: an NMOS on a PMOS diode ladder against a native NMOS current, with hysteresis |
| bound_ctrl | rtl/bound_ctrl.sv, spice/bound_ctrl.spice | COMP_EN = EN and POR_OK and BIAS_OK, BIAS_EN = EN and POR_OK, PGOOD = POR_OK, trim decode. The SPICE view is the stock OpenROAD flow's synthesised netlist in sky130_fd_sc_hd cells at VDDC, written by flow/netlist.py |

## Ports of bound_top

| Port | Direction | Description |
|---|---|---|
| INP, INN | analog | Coil terminals |
| VSTORE | power | Rectified output, supply of the PMOS pair and its n-well, 1.1 V to 1.8 V in operation |
| VDDC | power | Control supply, tied to VSTORE on the patch |
| VSS | ground | Substrate, switches and control |
| EN | input | Static enable. Low keeps the rectifier passive and cuts the comparators and the reference. The power-on detector still runs, so the control then draws 2.2 nA at tt and 1.5 V and 33.7 nA at ff_hot and 1.8 V (the quiescent bench with EN tied low, on commit 6b373b0). Take it low only while the source is idle (see the Datasheet, section Peak device voltage). |
| TRIM1, TRIM0 | input | Static trim of both comparators' turn-off threshold: 00 untrimmed, 01 one step (about 4 mV) earlier, 10 one step later, 11 two steps earlier |
| PGOOD | output | High while VDDC is above the power-on threshold |

## Layout of the core

![Layout of bound_core](doc/bound_core_layout.png)

The core measures 185.5 um by 116.1 um. Devices sit in rows inside their own tap rings, every terminal rises on a met2
stub to a met3 channel beside its row, which facing rows share, and nets that leave a row ride on met4 trunks. Tracks
of nets that do not overlap share a level, and D, E, G, GATE and QB keep a free level beside them. Each comparator's
input pair is drawn as dummy, REF, SENSE, SENSE, REF, dummy and faces the first row of its PMOS array. There the eight
unit fingers of each PMOS source are drawn in drain-sharing pairs as dummy, REF, SENSE, REF, dummy, with SENSE's
fingers in the middle, and the bias diode's fingers are split about the same centre in the second array row. The comparator is drawn once and placed
twice, mirrored, with the hold-off between the copies. The power stage sits below in its own ring, with the PMOS pair in
an n-well on VSTORE. `signoff/bound_core.toml` checks the drawn core alone: both DRC decks, LVS, and the turn-off
threshold of comparator 2 (row core_offset).

## Results

Every figure below is from the CI run on commit 138b016 on 2026-12-26 (`.ci/run` on a fresh clone with an empty HOME,
which runs `signoff run signoff/bound.toml` and `signoff run signoff/bound_core.toml`). That clone had no shared folder
beside it, so its lock check had nothing to compare with. Every row whose bench contains the core (the power path, the
comparators, the hold-off and the model bench's block runs) ran on the core's layout extraction. The reference, the
power-on detector and the control logic's cells ran as schematics with estimated wire loads, and the Status column,
which is the sign-off's wording, therefore reads "on the schematic" for every simulated row of the first
configuration. The model rows compare the real-number model in Icarus with those transistors, and the logic rows come
from Icarus and the stock OpenROAD flow. Worst is the worst value over the corners and samples that the row names, and
Where is where it fell. The last row is the drawn core's own configuration, which ended SIGNOFF PASS with zero DRC
errors in both decks and an LVS match.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Efficiency at the terminals, 1.8 V peak, VSTORE held at 1.5 V | at least 75 | 96.989 | % | sf_hot vdd=1.5 vpk=1.8 | 96.989 | 97.337 | met on the schematic |
| Efficiency at the terminals, typical (stretch) | at least 85 | 97.246 | % | tt vdd=1.5 vpk=1.8 | 97.246 | 97.246 | met on the schematic (stretch) |
| Power delivered into VSTORE at 1.5 V from 1.8 V peak, typical | at least 35 | 46.781 | uW | tt vdd=1.5 vpk=1.8 | 46.781 | 46.781 | met on the schematic |
| Power delivered into VSTORE held at 1.1 V and 1.5 V from 1.8 V peak | at least 35 | 46.217 | uW | sf_hot vdd=1.5 vpk=1.8 | 46.217 | 113.33 | met on the schematic |
| Turn-ons of each low-side switch in one input cycle (no chatter) | at least 1, at most 1 | 1 | per cycle | tt vdd=1.1 vpk=1.8 | 1 | 1 | met on the schematic |
| Current from VSTORE into the inputs, input idle, VSTORE 1.8 V, 70 C | at most 10 | 0.15513 | nA | ff_hot temp=70 vdd=1.8 | 0.026009 | 0.15513 | met on the schematic |
| Cold start from 0 V to 1.2 V, 1.8 V peak, no load | at most 40 | 1.5525 | ms | tt vpk=1.8 | 1.4111 | 1.5525 | met on the schematic |
| Control quiescent current at VSTORE 1.5 V | at most 240 | 95.253 | nA | tt vdd=1.5 | 95.253 | 95.253 | met on the schematic |
| Control quiescent current at VSTORE 1.5 V (stretch) | at most 120 | 95.253 | nA | tt vdd=1.5 | 95.253 | 95.253 | met on the schematic (stretch) |
| Active-diode offset before trim, mean and 3 sigma | at least -20, at most 20 | 11.457 | mV | tt, 3sigma of 30 samples | -7.9896 | 11.457 | met on the schematic |
| Power-on rising threshold | at least 0.8, at most 1.05 | 0.85658 | V | fs_cold | 0.85658 | 0.93902 | met on the schematic |
| Power-on hysteresis | at least 40 | 70.833 | mV | ff_hot | 70.833 | 134.67 | met on the schematic |
| Reference settling to within 5% after power-up | at most 2 | 0.9025 | ms | fs_cold | 0.016893 | 0.9025 | met on the schematic |
| Reference current after power-up (start-up shown) | at least 5 | 7.1567 | nA | ss_cold | 7.1567 | 14.24 | met on the schematic |
| Comparator current, simulation against the geometric program | at most 15 | 3.02 | % | tt | 3.02 | 3.02 | met |
| Comparator delay, simulation against the geometric program | at most 15 | 6.17 | % | tt | 6.17 | 6.17 | met |
| Model efficiency against the transistors | at most 3 | 0.0461 | points | tt | 0.0461 | 0.0461 | met on the schematic |
| Self-checking logic bench and reset test, failures and unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | 990.25 | ns | tt | 990.25 | 990.25 | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.588 | ns | tt | 0.588 | 0.588 | met |
| Routing and DRC violations of the logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Edges of POR_OK above 0.3 V of supply over one ramp up and down (it switches exactly once each way) | at least 2, at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| Highest POR_OK from 0 V up to 50 mV below the rising threshold | at most 0.1 | 0.02429 | V | fs_cold | 0.0005661 | 0.02429 | met on the schematic |
| Falling threshold read on a fall from 1.8 V to 0 V in 5 ms (0.36 V/ms), so that POR_OK follows the patch's fastest discharge | at least 0.7 | 0.76485 | V | tt | 0.76485 | 0.82492 | met on the schematic |
| Current of the power-on detector held at 1.5 V, the plan's allocation within the control's 240 nA | at most 30 | 1.9141 | nA | tt vdd=1.5 | 1.9141 | 1.9141 | met on the schematic |
| Shorter hold-off after either gate falls, longer than the drain's ring and the minimum on-time | at least 150 | 255.28 | us | ff_hot | 255.28 | 425.46 | met on the schematic |
| Longer hold-off after either gate falls, inside the shortest dead time of 1 ms | at most 600 | 425.96 | us | sf_hot | 255.84 | 425.96 | met on the schematic |
| Hold-off after the later of two overlapping gates, timed from the later fall (HOLD keeps a comparator from turning on inside a hold-off) | at least 150, at most 600 | 255.92 | us | ff_hot | 255.92 | 426.31 | met on the schematic |
| Time from GATE2's fall to MN1's turn-on when MN1's drain is pulled below VSS 40 us into the hold-off (HOLD holds the turn-on until the hold-off ends) | at least 150 | 255.28 | us | ff_hot | 255.28 | 425.46 | met on the schematic |
| HOLD at the end of the run, long after the last gate fell | at most 0.1 | 1.4376e-08 | V | ss_cold | 1.046e-08 | 1.4376e-08 | met on the schematic |
| Cold start from 0 V to 1.5 V, which only the active path reaches, 1.8 V peak, no load | at most 40 | 3.4375 | ms | tt vpk=1.8 | 1.6625 | 3.4375 | met on the schematic |
| Largest number of turn-ons of either switch in one cycle after EN rises at the first conduction peak, VSTORE released from 1.1 V at the edge (exactly one, so the comparators take over and do not chatter) | at least 1, at most 1 | 1 | per cycle | tt vdd=1.1 vpk=1.8 | 1 | 1 | met on the schematic |
| Largest shortfall of VSTORE on 100 nF after EN rises at the first conduction peak, against the same run with EN held low, VSTORE released from 1.1 V at the edge | at most 20 | 2.2176 | mV | ss_cold vdd=1.1 vpk=1.8 | 0.33343 | 2.2176 | met on the schematic |
| Lowest VSTORE while 1 mA is drawn inside a conduction of MN2, from 300 us after GATE2 rises until VSTORE reaches 0.5 V | at most 0.55 | 0.49961 | V | sf_hot vpk=1.8 | 0.4875 | 0.49961 | met on the schematic |
| Largest current from VSTORE into the power stage from the dip to the end of the run (a switch and the PMOS pair in series) | at most 100 | 4.701 | uA | tt vpk=1.8 | 1.1388 | 4.701 | met on the schematic |
| Turn-ons of each switch per cycle once VSTORE has recovered from the dip | at least 1, at most 1 | 1 | per cycle | tt vpk=1.8 | 1 | 1 | met on the schematic |
| Times a gate is still high when its own drain is pulled high, VSTORE held between the falling power-on threshold and 1.1 V | at most 0 | 0 |  | tt vband=0.85 vpk=1.8 | 0 | 0 | met on the schematic |
| Charge drawn from VSTORE by the power stage per cycle in the starved band (about 1 % of the charge delivered per cycle) | at most 2 | 0.042263 | nC per cycle | ss_cold vband=1.05 vpk=1.8 | 6.6736e-05 | 0.042263 | met on the schematic |
| Largest voltage across any two terminals of MP1, MP2, MN1 or MN2 with both comparators about 14 mV early or late (three sigma), untrimmed, VSTORE 1.7 V, against the 1.95 V to which SkyWater's Device Details (sections 1.8V NMOS FET and 1.8V PMOS FET) give the 1.8 V devices' models as valid | at most 1.95 | 2.4082 | V | fs_cold early=-0.0175 trim=0 vdd=1.7 vpk=1.8 | 1.9638 | 2.4082 | missed on the schematic |
| Charge driven back from VSTORE into the power stage after the source stops 55 us into a conduction, inside the minimum on-time (about 5 % of what one conduction delivers at 1.5 V) | at most 4 | 3.6395 | nC | ss_cold vpk=1.8 | 2.4137 | 3.6395 | met on the schematic |
| Turn-ons of each switch per cycle over the offset row's seeds, untrimmed and two steps early | at least 1, at most 1 | 1 | per cycle | tt trim=0 vdd=1.5 vpk=1.8 sample 1 | 1 | 1 | met on the schematic |
| Turn-ons of each switch per cycle with both comparators about 14 mV early (three sigma), at every trim code | at least 1, at most 1 | 1 | per cycle | tt early=0.0175 trim=0 vdd=1.5 vpk=1.8 | 1 | 1 | met on the schematic |
| Turn-ons of each switch per cycle with both comparators about 14 mV early (three sigma), VSTORE 1.7 V, untrimmed and two steps early | at least 1, at most 1 | 1 | per cycle | tt early=0.0175 trim=0 vdd=1.7 vpk=1.8 | 1 | 1 | met on the schematic |
| Cold start from 0 V to 1.2 V at the source's lowest amplitude, 1.4 V peak, no load, which the passive path alone does not reach | at most 40 | 13.555 | ms | ss_cold vpk=1.4 vstop=1.22 | 8.5297 | 13.555 | met on the schematic |
| Power delivered into VSTORE at 1.5 V from 1.8 V peak in the model, with parameters from block runs at the corner | at least 35 | 46.82 | uW | tt | 46.82 | 46.82 | met on the schematic |
| Power delivered into VSTORE at 1.5 V from 1.8 V peak in the transistors of the model bench | at least 35 | 46.78 | uW | tt | 46.78 | 46.78 | met on the schematic |
| Turn-off threshold of a comparator of the drawn core, drain ramped through 1 Ohm, bias and enable from the bench | at least -20, at most 20 | 1.813 | mV | ss_cold | 0.11571 | 1.813 | met |

Every row is met except the peak voltage across the power devices of a part three sigma early or late at VSTORE
1.7 V, which reads 2.41 V against the 1.95 V to which the kit's 1.8 V devices are modelled. Design review (R21) and
Design notes give its cause and the three attempts made on it, and it stands in `signoff/pending`. The first
configuration therefore ended SIGNOFF OPEN.

Seven planted faults are caught. In the first configuration:

| Fault | Slip | Caught by |
|---|---|---|
| reference_no_startup | The reference without its start-up | reference_startup, 0.0011 nA at ss_cold |
| holdoff_disconnected | Both comparators' HOLD inputs tied to VSS | holdoff_blocks, 49.5 us at ss_cold |
| free_unconnected | Each comparator's FREE input tied to the supply | stability_early_high, 2 turn-ons a cycle at tt |
| switch_minimum_width_model | Both switches drawn at 0.42 um in one finger | model_function, 23.6 uW in the model at tt |
| switch_minimum_width_transistors | The same patch | model_function_transistors, 23.1 uW in the transistors at tt |
| logic_comp_en_without_bias | COMP_EN no longer waits for BIAS_OK | logic_bench, 124 failures |

In the drawn core's configuration, a comparator drawn without its REF port fails LVS.

The CI run took 1467 s of wall time and 147.1 CPU-minutes on 8 cores. The first configuration runs at ngspice's default
relative tolerance of 1e-3, since a whole run at 1e-4 read the same turn-on counts and states (Design notes, section
Benches). The simulations' share by bench, from the same run, with eight runs at a time. Minutes add up each run's
wall time, from its command file to the last line of its log, and each run uses one thread:

| Bench | Runs | Minutes | Each, s |
|---|---|---|---|
| efficiency | 89 | 60.3 | 41 |
| brownout_band | 15 | 26.8 | 107 |
| free_unconnected fault (efficiency) | 10 | 13.2 | 79 |
| offset | 30 | 8.5 | 17 |
| source_stop | 5 | 7.8 | 94 |
| brownout_dip | 5 | 7.8 | 94 |
| en_step | 5 | 7.6 | 91 |
| holdoff | 5 | 4.7 | 56 |
| holdoff_disconnected fault (holdoff) | 5 | 4.3 | 52 |
| switch and logic faults (model and logic benches) | 3 | 2.0 | 41 |
| cold_start_weak | 5 | 1.4 | 17 |
| core_offset (drawn core) | 5 | 1.0 | 12 |
| cold_start | 5 | 1.0 | 11 |
| por, reverse, quiescent, reference and the reference fault | 22 | 1.6 | |
| all simulations | 210 | 148.2 | |

The model, logic, flow and sizing benches are commands, which this table does not count. The same efficiency run took
31 s alone on this machine, so most of the growth over the 28 s of the earlier run on commit 5b6c14f is the load of
eight runs at a time on this host.

## Running it

You need ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME,
Python 3 with numpy, scipy and pytest (matplotlib for the plots), and the sign-off command `signoff`, which this project needs as
a tool and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | The project's test command: pytest, then `signoff run` on every configuration in signoff/ |
| `make sim` | The whole circuit at tt in about two minutes: the nominal efficiency runs (1.8 V peak into 1.1 V and 1.5 V, with delivered power and turn-ons per cycle) and the cold start. `CORNER=ss_cold` picks another corner |
| `make all` | Rebuilds the comparator sizes from the committed sweep and the control logic's netlist from the flow's synthesis, which the sign-off compares with the committed files, and draws the core into build/layout/bound_core.gds |
| `make model-sweep` | Efficiency and delivered power against amplitude at tt, model and transistors, into doc/model (about 7 CPU-minutes) |
| `make model-cold-start` | Cold starts of 3 s in the model at 1.4 V and 1.8 V peak, into doc/model (about 11 CPU-minutes) |
| `make plots` | Re-runs the datasheet's simulations and redraws its figures and tables in doc/figures (about 20 CPU-minutes, with matplotlib 3.10.8) |
| `make layout` | Draws the core alone, with $PYTHON_EXE (a Python with the klayout module) |
| `make crossings` | Runs the block benches at the crossings of the specification's ranges, outside CI, recorded in the document Crossings |
| `make sweeps` | Re-runs the device sweeps behind the geometric program |
| `make sizing` | Re-runs the geometric program into sizing/comparator_sizes.json |
| `signoff sim signoff/bound.toml BENCH --corner tt --samples 0` | One bench at one corner while you design |

CI runs `.ci/run`, which installs the Python packages, runs `make all` and `make test`, and prints signoff/pending.

## Documents

The comparator's sizing is described in Comparator sizing, in the sizing folder. The documents in doc/ are the
Datasheet (the user's guide to BOUND, with its curves), Real-number model (the model, its parameters and its records),
Design review
(the review of the plan, with the run that covers each finding), Design notes (the failures met, with their causes and
fixes) and Crossings (the runs at the crossings of the specification's ranges, the cold starts from weak sources and the
peak device voltages). The method follows M. Hershenson, "CMOS analog circuit design via geometric programming" (sections III-A
and III-B), and T. Mukherjee, L. R. Carley and R. A. Rutenbar, "Efficient handling of operating range and manufacturing
line variations in analog cell synthesis" (section VI, offset under intrachip variation).
