# Comparator sizing

The active-diode comparator (bound_comparator) is sized by a geometric program in the manner of Hershenson, "CMOS analog circuit design via geometric programming" (sections III-A and III-B). Monomial models of the devices are fitted to an ngspice sweep of nfet_01v8 and pfet_01v8 in weak inversion at tt, 25 C. The comparator's delays, offset and current are then written in terms of those monomials, and scipy minimizes the idle current in log space.

## Regenerating the sizes

Run these from the project's root. Each command prints its progress.

| Command | Writes | Notes |
|---|---|---|
| `python3 sizing/sweep.py` | sizing/sweep_tt.csv | Runs ngspice once, about 5 s |
| `python3 sizing/stacks.py` | nothing | Prints the trip points of the set and keep stacks that the program uses |
| `python3 sizing/program.py` | sizing/comparator_sizes.json | Exits with 1 when the specification is infeasible and 2 when the sweep file is bad |
| `python3 -m pytest tests/test_sizing.py` | nothing | Fails if spice/bound_comparator.spice does not carry the sizes in the JSON file |

After the program has run, you must copy the sizes of its `devices` table into spice/bound_comparator.spice by hand, and
redraw the core with `make layout`. The sign-off bench `sizing` (sizing/check.py) then simulates comparator 2 inside
bound_core, on the layout's extraction, and compares it with the program's `prediction`.

## Models

Each quantity is fitted as c W^a L^b I^g by least squares on the logarithms. The small-signal quantities (VGS, gm, the
source transconductance gms = gm + gmbs + gds, gds and the weak-inversion gate capacitance) are fitted where the
comparator's devices sit, at W and L from 1 to 8 um and I from 2 to 20 nA. The drain junction and the fully-on gate
capacitance are fitted over the whole sweep. The sweep holds the drains where the devices sit during a turn-off at
1.5 V, 0.3 V across the NMOS and 1.1 V across the PMOS, because gds at those voltages sets the drain node's lag.

The PMOS mirrors are built from equal fingers (nf) of one unit device, four of which carry the 10 nA of IB. Below about
2 um the pfet_01v8 current does not scale with W, so a ratio set by width alone is wrong by a factor of two or more. The
unit is at most 2 um long, which keeps the array and the wiring on D short. The array draws the fingers in pairs that
share a drain, so the model gives each finger half a unit drain.

| Figure | Model |
|---|---|
| Turn-on delay | The drain node D swings from VDDC to the pair's VGS under the common-gate stage's large-signal step current I (exp(Vov gms/I) - 1) at Vov = 20 mV, then the gain node E charges to the set stack's trip point |
| Turn-off delay | D lags the 0.2 mV/us ramp by C_D/(gds_n + gds_p), the gain stage's current then grows as exp(t/tau) and empties E down to the keep stack's trip point, and the starved driver pulls GATE to VDDC/2 |
| Offset sigma | Threshold mismatch of the pair (with the kit's geometry factor for nfet_01v8) and of the PMOS sources, each referred to SENSE through gm/gms |
| Systematic offset | Ramp times turn-off delay |
| Idle current | IB plus the reference branch and the gain stage, with each mirror's drain voltage through gds |

The set and keep stacks, four NMOS against two PMOS, trip with E at 0.605 V rising and 0.603 V falling (DC sweeps by
`sizing/stacks.py`), and the program takes 0.60 V for both. The wiring on D, E and the switch gate is taken from the
extraction of comparator 2 on the drawn core.

| Limit | Value |
|---|---|
| Delay of each edge | 9 us, so that a model error of up to 11 % stays inside the budget of 10 us |
| Offset sigma | 3.5 mV |
| Systematic offset | 3 mV |
| Active current | 60 nA |
| PMOS VSG, for headroom at 1.1 V | 0.85 V |

The gate's pull-down is starved by one copy of the pair device and the FREE clearing leg by two copies in series, so
that the gate's fall and FREE's clearing stay close to those of the first sizing, whose pair carried 7.5 nA. The arming
leg is 0.7 of the pair device (about 14 nA). With half the pair current a comparator three sigma early let its gate go
on the drain's step right after turn-on, before the on state was armed, and with the whole of it one 2 us simulator
step at the end of a hold-off landed in the on state in one of the 60 mismatch samples.

## Results at tt, 1.5 V, 25 C

| Figure | Program | Extracted core |
|---|---|---|
| Idle current, IB included | 37.7 nA | 38.8 nA |
| Turn-on delay | 3.75 us | 3.80 us |
| Turn-off delay | 8.92 us | 8.34 us |
| Offset sigma | 3.46 mV | |

The simulated delays and currents come from `signoff sim signoff/bound.toml sizing --corner tt --samples 0` on commit
e98c8e8, which reads errors of 3.0 % on the current and 6.5 % on the delay. The offset bench has not been run on these
sizes for its 300-sample sigma.

| Net | Program's wiring | Extracted wiring |
|---|---|---|
| D | 19.7 fF | 17.9 fF |
| E | 16.4 fF | 16.3 fF |
| Switch gate | 23.6 fF | 23.5 fF |

The program's wiring is the extraction of the floor plan below with the sizes of the loop before, and the redrawn core
meets it on every net.

## Limits

The fits hold at tt alone. At the other corners the bench still runs, and its errors then only show how far the corners
move the comparator. The logic threshold of the driver is taken as VDDC/2. Half a unit drain per finger leaves out half
of the fingers' gate-drain overlap, which the sweep does not give apart from the junction.

## Delay on the drawn core

The first drawn core missed the delay row (at most 15 %), because the wiring of the comparator was far above the
program's estimates of 2 fF on D, 2 fF on E and 5 fF on the switch gate. Three attempts are recorded.

| Attempt | Commit | D, E, GATE wiring | Turn-on, turn-off | Delay error |
|---|---|---|---|---|
| Program rerun with the extracted wiring in place of the estimates | 78dd73a | 33.5, 37.0, 29.3 fF | 12.1 us, 20.6 us | 291 %, and the program finds no sizing within its 8 us delay limits |
| Comparator floor plan redrawn so that every device on D, E and G sits in the pair's row or the PMOS array, with shared channels (not kept) | cd5708a | 18.0, 10.4, 20.9 fF | 6.67 us, 14.94 us | 115 % |
| Fits at the operating drain voltages, a resize for the drawn wiring, and a third floor plan | e98c8e8 | 17.9, 16.3, 23.5 fF | 3.80 us, 8.34 us | 6.5 % |

The second floor plan was not kept. With the set stack split between the pair's row and the logic rows, its inner
nodes coupled and a comparator turned on at the end of a hold-off, and with the stack gathered beside E, QB grew to
51 fF and the band bench counted gates still above half of VSTORE when their drains rose (8 times at ss_cold with
VSTORE at 1.05 V).

The third attempt changes the sizing and the drawing together. The sweep is taken at the drain voltages of a turn-off,
and the model's gain node trips at the stacks' measured point and empties exponentially. The program then finds 20 nA
in the pair, 7.5 nA in the gain stage, 1.86 um by 1.03 um in the pair and eight PMOS fingers of 1 um by 2 um in each
source, within its 9 us limit. The floor plan keeps the whole set and keep stacks, Q's inverter and the driver in two
facing rows around one channel, so that QB (17.5 fF) and the stacks' inner nodes stay short, and the pair's row faces
the first row of the PMOS array, which holds REF, SENSE, the gain fingers and the push leg, so that D and G need no
trunk. Every channel packs nets whose tracks do not overlap onto one level, and each trunk sits as near its pins as the
trunks that share its channels allow.
