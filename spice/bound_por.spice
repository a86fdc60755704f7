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
* At 450 fF each they swamp the gate loads on D1 and D4
XC8 VDDC D8 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC7 D8 D7 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC6 D7 D6 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC5 D6 D5 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC4 D5 D4 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC3 D4 D3 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC2 D3 D2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC1 D2 D1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC0 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Compare an NMOS VGS with a PMOS VSG
* The NMOS sees VDDC/9 and the PMOS 5/9 VDDC, so the trip sits near 2.25 (VSG - VGS)
* The low NMOS tap lets its current grow only about 20 times from the trip to 1.8 V, which bounds the supply current at ff, 70 C
* W/L of 6 against 0.76 adds a rising n UT ln 8 to the difference and flattens the trip over the corners
* The trip moves about 25 mV for every 0.1 um of PMOS length, and W of 0.42 um is part of the PMOS threshold
XMNA DET D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB DET D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPA DET D4 VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=1.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB DET D4 VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=1.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Add hysteresis while POR_OK is high
* Two slightly longer PMOS nearly double the pull-up and lower the falling trip by 60 to 120 mV
XMS HYST DETB VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHA DET D4 HYST VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=1.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHB DET D4 HYST VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=1.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffer the detector
* The lvt pull-up against a long NMOS keeps DETB high while VDDC is below 0.5 V and DET only follows it through capacitance
* L of 1 um holds the lvt pull-up's off current near 1 nA at ff, 70 C
XMI1P DETB DET VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N DETB DET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P POR_OK DETB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N POR_OK DETB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold POR_OK low on fast ramps
* Below about 0.3 V at ss, 0 C no device conducts, and without this 18 fF capacitor POR_OK rides at half of VDDC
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
CW10 DETB VSS 1f

.ends bound_por
