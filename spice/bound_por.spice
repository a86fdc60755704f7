* BOUND power-on detector

.subckt bound_por VDDC VSS POR_OK

* Divide VDDC into tenths
* Each diode sits in its own n-well, so the ten drops are equal at every corner
* L of 4 um keeps the chain well under 1 nA at 1.5 V, tt
XMD9 D9 D9 VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD8 D8 D8 D9 D9 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD7 D7 D7 D8 D8 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6 D6 D6 D7 D7 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5 D5 D5 D6 D6 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4 D4 D4 D5 D5 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 D3 D3 D4 D4 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 D2 D2 D3 D3 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 D1 D1 D2 D2 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0 VSS VSS D1 D1 sky130_fd_pr__pfet_01v8_lvt W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold the division during ramps
* The diodes carry only pA near the threshold, so equal MIM capacitors set the ratio while VDDC moves
* At 450 fF each they swamp the comparator's gate load, which otherwise drags D3 along with VDDC
XC9 VDDC D9 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC8 D9 D8 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC7 D8 D7 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC6 D7 D6 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC5 D6 D5 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC4 D5 D4 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC3 D4 D3 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC2 D3 D2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC1 D2 D1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XC0 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Compare an NMOS VGS with a PMOS VSG
* The NMOS sees 0.2 VDDC and the PMOS 0.7 VDDC, so the trip sits near 2 (VSG - VGS) and the corners move it little
* Three NMOS against one PMOS place the trip near 0.87 V
XMNA DET D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB DET D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC DET D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP DET D3 VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Add hysteresis while POR_OK is high
* The two extra PMOS lower the falling trip by about 100 mV
XMS HYST DETB VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHA DET D3 HYST VDDC sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHB DET D3 HYST VDDC sky130_fd_pr__pfet_01v8 W=1 L=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Buffer the detector
* The lvt pull-up and lvt pull-down keep POR_OK low while VDDC is still too low for the comparator
* The wide first NMOS makes DETB rise early when DET falls slowly at ss, 0 C
XMI1P DETB DET VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N DETB DET VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P POR_OK DETB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N POR_OK DETB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Add wire loads
CW1 D1 VSS 1f
CW2 D2 VSS 1f
CW3 D3 VSS 1f
CW4 D4 VSS 1f
CW5 D5 VSS 1f
CW6 D6 VSS 1f
CW7 D7 VSS 1f
CW8 D8 VSS 1f
CW9 D9 VSS 1f
CW10 DET VSS 1f
CW11 DETB VSS 1f

.ends bound_por
