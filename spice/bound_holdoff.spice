* BOUND switch hold-off timer

.subckt bound_holdoff GATE1 GATE2 HOLD VDDC VSS IB

* Detect either gate
* Long devices limit the crossover current on the 1 us gate edges
* The logic below uses L of 0.5 um, which keeps its leakage at ff, 70 C near 30 pA
XMNP1 NOR1 GATE1 VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNP2 NORG GATE2 NOR1 VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN1 NORG GATE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN2 NORG GATE2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP ANY NORG VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON ANY NORG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Take the bias only while timing
* The pass device lets the bias output fall to VSS when idle, so the block draws no current between hold-offs
* The pass device is 2 um long because the bias output pulls its source to VSS, and a short one leaks nA at 70 C
XMD DIODE DIODE VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPASS DIODE HOLD IB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF DIODE HOLD VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Mirror the ramp and threshold currents
* Against the diode's W/L of 2, these give about 0.6 nA for the ramp and 2.5 nA for the threshold
XMT RAMP DIODE VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ LIVE DIODE VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Time about 300 us
* 490 fF charged by 0.6 nA reaches the 0.4 V trip in about 300 us
XCT RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=15

* Clear the ramp while a gate is on
XMCLR RAMP ANY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSET LIVE NORG VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Compare the ramp with an NMOS threshold
* The trip point is VGS at 2.5 nA, so the time does not follow VDDC
XMCMP LIVE RAMP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold the expired ramp up
* XMK2 is held off, so the keeper passes only its leakage, under 1 pA to 3.8 nA over the corners. That outruns the clear
* device's leakage but cannot carry the 480 fF ramp to the trip within a solver step. A keeper of microamperes let
* one step at a gate's fall land in the expired state, so HOLD never rose.
XMK1 KEEP LIVE VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 RAMP VDDC KEEP VDDC sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* Drive HOLD while no gate is on and the ramp is live
XMAP1 HOLDB NORG VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP2 HOLDB LIVE VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN1 HOLDB NORG AND1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN2 AND1 LIVE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP HOLD HOLDB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bound_holdoff
