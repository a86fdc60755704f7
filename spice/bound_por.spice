* BOUND power-on detector

.subckt bound_por VDDC VSS POR_OK

* Divide VDDC into ninths
* Each diode sits in its own n-well, so the nine drops are equal at every corner
* W/L of 0.84/16 keeps the chain near 2 nA at 1.8 V, ff, 70 C
* The large area matters because diode mismatch sets the taps wherever the chain is faster than the ramp (tt and ff)
XMD8 D8 D8 VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD7 D7 D7 D8 D8 sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD6 D6 D6 D7 D7 sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD5 D5 D5 D6 D6 sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD4 D4 D4 D5 D5 sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD3 D3 D3 D4 D4 sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2 D2 D2 D3 D3 sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1 D1 D1 D2 D2 sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD0 VSS VSS D1 D1 sky130_fd_pr__pfet_01v8_lvt W=0.84 L=16 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Hold the division during ramps
* The diodes carry only fA at ss, 0 C, so equal MIM capacitors set the ratio there on any ramp shorter than a second
* At 450 fF each they swamp the comparator's gate on D4
XC8 VDDC D8 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC7 D8 D7 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC6 D7 D6 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC5 D6 D5 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC4 D5 D4 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC3 D4 D3 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC2 D3 D2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC1 D2 D1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC0 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Set the detector current
* A native NMOS with its gate on its source conducts from 0 V and needs no bias
* Its current rises with temperature, which cancels most of the fall of the comparator's VGS with temperature
* W/L of 2/24 gives 37 pA at fs, 0 C, 0.4 nA at tt and 3 nA at ff, 70 C, within 2 % from 1.1 V to 1.8 V
XMB M VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt W=2 L=24 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mirror it three times onto DET
* The gain of three puts most of the current on the decision node, which gets 0.11 nA at fs, 0 C
* lvt devices, because a pfet_01v8 diode needs about 0.75 V at ss, 0 C and would leave the native no headroom near the trip
* Equal copies of W/L 1/4 for matching and output resistance, because width ratios do not hold at narrow width
XMPM M M VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO1 DET M VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO2 DET M VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPO3 DET M VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Double the pull-up while POR_OK is low
* The falling trip then meets half the rising trip's current, a hysteresis of about n UT ln 2 times 9/4
* The switch is a regular-Vt PMOS of W/L 2, which still passes the mirror current at the 0.88 V trip at ss, 0 C
XMPH1 HY M VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPH2 HY M VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPH3 HY M VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW DET POR_OK HY VDDC sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Compare 4/9 of VDDC with the native
* DET falls once this NMOS sinks more than the mirror, so the trip is 9/4 of its VGS at the native's current
* Both devices are NMOS, so a skewed corner moves them together
* W/L of 1.4/1 puts the trip near 0.88 V at tt, and the 1.4 um2 gate stays small against the ladder capacitors
XMN DET D4 VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* Invert DET onto POR_OK
* L of 0.5 um keeps the off leakage low at ff, 70 C
XMIP POR_OK DET VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN POR_OK DET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold POR_OK low on fast ramps
* Without this 18 fF capacitor POR_OK reached 50 mV on the 5 ms ramp at ss, 0 C, against 14 mV with it
XCO POR_OK VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Add wire loads
CW1 D1 VSS 1f
CW2 D2 VSS 1f
CW3 D3 VSS 1f
CW4 D4 VSS 1f
CW5 D5 VSS 1f
CW6 D6 VSS 1f
CW7 D7 VSS 1f
CW8 D8 VSS 1f
CW9 DET VSS 1f
CW10 M VSS 1f
CW11 HY VSS 1f

.ends bound_por
