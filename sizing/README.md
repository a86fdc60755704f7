# Comparator sizing

The active-diode comparator (bound_comparator) is sized by a geometric program in the manner of Hershenson, "CMOS analog circuit design via geometric programming" (sections III-A and III-B). Monomial models of the devices are fitted to an ngspice sweep of nfet_01v8 and pfet_01v8 in weak inversion at tt, 25 C. The comparator's delays, offset and current are then written in terms of those monomials, and scipy minimizes the idle current in log space.

## Regenerating the sizes

Run these from the project's root. Each command prints its progress.

| Command | Writes | Notes |
|---|---|---|
| `python3 sizing/sweep.py` | sizing/sweep_tt.csv | Runs ngspice once, about 5 s |
| `python3 sizing/program.py` | sizing/comparator_sizes.json | Exits with 1 when the specification is infeasible and 2 when the sweep file is bad |
| `python3 -m pytest tests/test_sizing.py` | nothing | Fails if spice/bound_comparator.spice does not carry the sizes in the JSON file |

After the program has run, you must copy the sizes of its `devices` table into spice/bound_comparator.spice by hand. The sign-off bench `sizing` (sizing/check.py) then simulates comparator 2 inside bound_core, on the layout's extraction where the core is drawn, and compares it with the program's `prediction`.

## Models

Each quantity is fitted as c W^a L^b I^g by least squares on the logarithms. The small-signal quantities (VGS, gm, the source transconductance gms = gm + gmbs + gds, gds and the weak-inversion gate capacitance) are fitted where the comparator's devices sit, at W and L from 1 to 8 um and I from 2 to 20 nA. The drain junction and the fully-on gate capacitance are fitted over the whole sweep. The program's variables are bounded to the same region.

The PMOS mirrors are built from equal fingers (nf) of one unit device, four of which carry the 10 nA of IB. Below about 2 um the pfet_01v8 current does not scale with W, so a ratio set by width alone is wrong by a factor of two or more.

| Figure | Model |
|---|---|
| Turn-on delay | The drain node D swings from VDDC to the pair's VGS under the common-gate stage's large-signal step current I (exp(Vov gms/I) - 1) at Vov = 20 mV, then the gain node charges to VDDC/2 |
| Turn-off delay | D lags the 0.2 mV/us ramp by C_D/(gds_n + gds_p), the gain stage's current then grows exponentially and empties its node, and the starved driver pulls GATE to VDDC/2 |
| Offset sigma | Threshold mismatch of the pair (with the kit's geometry factor for nfet_01v8) and of the PMOS sources, each referred to SENSE through gm/gms |
| Systematic offset | Ramp times turn-off delay |
| Idle current | IB plus the reference branch and the gain stage, with each mirror's drain voltage through gds |

The delay of each edge is held to 8 us so that the model's error stays inside the budget of 10 us. The sigma limit is 3.5 mV, the systematic limit 3 mV, the active current limit 60 nA and the PMOS VSG at most 0.85 V for headroom at 1.1 V.

## Results at tt, 1.5 V, 25 C

| Figure | Program | Schematic | Extracted core |
|---|---|---|---|
| Idle current, IB included | 22.6 nA | 23.3 nA | 23.3 nA |
| Turn-on delay | 3.10 us | 2.48 us | 12.1 us |
| Turn-off delay | 7.93 us | 5.75 us | 20.6 us |
| Offset sigma | 3.47 mV | 3.51 mV (300 samples of the offset bench) | |

The simulated delays and currents come from `signoff sim signoff/bound.toml sizing --corner tt --samples 0`, with
`--schematic` for the schematic column. The schematic column is from commit 59c7fa4 and the extracted column from
commit 78dd73a. The schematic carries no estimated wire loads since the core was drawn.

## Limits

The fits hold at tt alone. At the other corners the bench still runs, and its errors then only show how far the corners
move the comparator. The logic threshold of the on-state gate is taken as VDDC/2 on both edges.

## Delay on the drawn core

The drawn core misses the delay row (at most 15 %), because the wiring of the comparator is far above the program's
estimates of 2 fF on D, 2 fF on E and 5 fF on the switch gate. These attempts are recorded.

| Attempt | Commit | D, E, GATE wiring | Turn-on, turn-off | Delay error |
|---|---|---|---|---|
| Program rerun with the extracted wiring in place of the estimates | 78dd73a | 33.5, 37.0, 29.3 fF | 12.1 us, 20.6 us | 291 %, and the program finds no sizing within its 8 us delay limits |
| Comparator floor plan redrawn so that every device on D, E and G sits in the pair's row or the PMOS array, with shared channels (not kept) | cd5708a | 18.0, 10.4, 20.9 fF | 6.67 us, 14.94 us | 115 % |

The second floor plan was not kept. With the set stack split between the pair's row and the logic rows, its inner
nodes coupled and a comparator turned on at the end of a hold-off, and with the stack gathered beside E, QB grew to
51 fF and the band bench counted gates still above half of VSTORE when their drains rose (8 times at ss_cold with
VSTORE at 1.05 V). The drawn core is therefore the first floor plan again, and a third floor plan must keep QB and
the set stack's nodes as small as before while it shortens D, E and GATE.

The second attempt also shows where the model stands. With the extracted wiring in place of the estimates, and with
the fits taken at the drain voltages that the devices see during a turn-off (0.3 V on the NMOS pair and 1.1 V across
the PMOS sources, against 0.5 V in the committed sweep), the model gives 6.79 us and 16.35 us for the drawn sizes,
within 3.1 % and 10.6 % of the extraction of commit e86c9da (6.58 us and 14.62 us, with E at 9.8 fF before the set
stack was gathered). With the committed fits it gives 6.76 us and 18.24 us. Those figures were
computed with a copy of `sizing/sweep.py` whose drain voltages were changed, outside the repository. With the new fits
and the extracted wiring the program finds no sizing with whole PMOS fingers at 18 fF on D. At 14 fF it picks 17.5 nA
in the pair with seven PMOS fingers in each source, which the 3 x 3 Latin square of the present array cannot hold. With
the delay limit at 9 us, which an error of about 11 % would still keep inside the budget of 10 us, it finds sizings up
to 22 fF on D, with 20 nA in the pair and eight PMOS fingers a source. The next attempt is therefore to take the fits
at the operating drain voltages, resize for the drawn wiring, and give the PMOS array a common-centroid plan for eight
fingers a source. Because the pair current sets the starve devices that time READY, FREE and the gate's fall, a resize
needs every corner run again before it lands.
