# BOUND

BOUND is an active full-wave rectifier with cold start in SKY130, for a wrist-worn medical patch that harvests body motion
with a 200 Hz electromagnetic generator. It charges a 100 nF storage capacitor on VSTORE from a coil of 1.4 V to 1.8 V peak
behind 2 kOhm and 5 mH, and powers its own control from that capacitor. The power stage is a cross-coupled PMOS pair to
VSTORE and two nfet_01v8 low-side switches. Each switch is driven by an active diode, a common-gate comparator biased at
nanoamperes and sized by geometric programming, so that it conducts only while current flows from the coil into VSTORE.
From 0 V the control is unpowered, and the PMOS pair with the switches' body diodes and MOS-diode channels charges VSTORE
passively. A MOS-only power-on detector then raises PGOOD and, with the beta-multiplier reference's BIAS_OK, enables the
comparators.

Every block is a hand-written SPICE subcircuit on the kit's devices. No block is drawn yet, so every figure below is from
the schematic, with junction areas and estimated wire loads.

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
| bound_comparator | spice/bound_comparator.spice | Common-gate pair, gain stage, minimum on-time, hold input, one turn-on a half-cycle, trim legs, bias detector, starved gate driver |
| bound_holdoff | spice/bound_holdoff.spice | Blocks both comparators' turn-on for about 300 us after either gate falls |
| bound_bias | spice/bound_bias.spice | Weak-inversion beta multiplier (K = 4), start-up, three 10 nA outputs, BIAS_OK |
| bound_por | spice/bound_por.spice | Power-on detector from a PMOS diode ladder, with hysteresis |
| bound_ctrl | spice/bound_ctrl.spice | sky130_fd_sc_hd cells at VDDC: COMP_EN = EN and POR_OK and BIAS_OK, trim decode |

## Ports of bound_top

| Port | Direction | Description |
|---|---|---|
| INP, INN | analog | Coil terminals |
| VSTORE | power | Rectified output, supply of the PMOS pair and its n-well, 1.1 V to 1.8 V in operation |
| VDDC | power | Control supply, tied to VSTORE on the patch |
| VSS | ground | Substrate, switches and control |
| EN | input | Static enable. Low keeps the rectifier passive and the control at zero current |
| TRIM1, TRIM0 | input | Static trim of both comparators' turn-off threshold: 00 untrimmed, 01 one step (about 4 mV) earlier, 10 one step later, 11 two steps earlier |
| PGOOD | output | High while VDDC is above the power-on threshold |

## Results

RESULTS

## Running it

You need ngspice, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`, which this project needs as
a tool and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | The project's test command: pytest, then `signoff run` on every configuration in signoff/ |
| `make sim` | The whole circuit at tt: the efficiency bench (1.8 V peak into 1.5 V) and the cold start |
| `make all` | Rebuilds the comparator sizes from the committed sweep, which the sign-off compares with the committed file |
| `make sweeps` | Re-runs the device sweeps behind the geometric program |
| `make sizing` | Re-runs the geometric program into sizing/comparator_sizes.json |
| `signoff sim signoff/bound.toml BENCH --corner tt --samples 0` | One bench at one corner while you design |

CI runs `.ci/run`, which installs the Python packages, runs `make all` and `make test`, and prints signoff/pending.

## Documents

The comparator's sizing is described in sizing/README.md. The design review of the plan, with the run that covers each
finding, is in doc/design_review.rst, and the failures met in simulation, with their causes and fixes, are in
doc/notes.rst. The method follows M. Hershenson, "CMOS analog circuit design via geometric programming" (sections III-A
and III-B), and T. Mukherjee, L. R. Carley and R. A. Rutenbar, "Efficient handling of operating range and manufacturing
line variations in analog cell synthesis" (section VI, offset under intrachip variation).
