* BOUND nanoamp reference

.subckt bound_bias VDDC VSS BIAS_EN IB1 IB2 IB3 BIAS_OK

* Invert the enable
* Switches and logic use L of 0.5 um to keep their off leakage low at ff, 70 C
XMI1 ENB BIAS_EN VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2 ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Mirror the two branches
* lvt devices at W/L 0.25 keep the stack within 0.95 V at ss, 0 C
XMP3 VGN VGP VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP4 VGP VGP VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Set the unit and K = 4 devices
* W/L 0.25 at 5 nA keeps both deep in weak inversion
XMN1 VGN VGN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2A VGP VGN NS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2B VGP VGN NS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2C VGP VGN NS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMN2D VGP VGN NS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Degenerate the K = 4 side
* n UT ln 4 over 5 nA needs about 10 MOhm, so twelve 0.35 um poly segments are placed in series
XR1 NS R1 VSS sky130_fd_pr__res_high_po_0p35 l=870
XR2 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=870
XR3 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=870
XR4 R3 R4 VSS sky130_fd_pr__res_high_po_0p35 l=870
XR5 R4 R5 VSS sky130_fd_pr__res_high_po_0p35 l=870
XR6 R5 R6 VSS sky130_fd_pr__res_high_po_0p35 l=870
XR7 R6 R7 VSS sky130_fd_pr__res_high_po_0p35 l=870
XR8 R7 R8 VSS sky130_fd_pr__res_high_po_0p35 l=870
XR9 R8 R9 VSS sky130_fd_pr__res_high_po_0p35 l=870
XR10 R9 R10 VSS sky130_fd_pr__res_high_po_0p35 l=870
XR11 R10 R11 VSS sky130_fd_pr__res_high_po_0p35 l=870
XR12 R11 VSS VSS sky130_fd_pr__res_high_po_0p35 l=870

* Cut both mirrors while disabled
XME1 VGP BIAS_EN VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME2 VGN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Kick the loop out of its zero state
* SENSE rests low, so the injector feeds VGN until the mirror copy lifts SENSE to VDDC and turns it off
* The 70 fF on SENSE keeps it low against coupling while VDDC ramps, and the regular-Vt injector leaks little once off
XMS1 INJ ENB VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 VGN SENSE INJ VDDC sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 SENSE VGP VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS4 SENSE ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCS SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Sink 10 nA at each output
* Two units each mirror XMN1 at twice its 5 nA
XMO1A IB1 VGN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO1B IB1 VGN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO2A IB2 VGN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO2B IB2 VGN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO3A IB3 VGN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO3B IB3 VGN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Copy an output into a comparator's bias diode
* The replica has the comparators' own headroom, so BIAS_OK waits until an output can deliver its current
XMR1 RD VGN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMR2 RD RD VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=5.05 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* Compare half the replica with a third of a unit
* BIAS_OK rises only once the replica carries about two thirds of a unit. A leakage floor (an lvt device
* twice XMP3's size, mirrored) is added to the threshold, so the loop's own leakage state cannot raise it.
* The comparison never stops, so BIAS_OK also falls when a sagging supply starves the replica
XMK1 OKS RD VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=5.05 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKT1 OKS VGN KT1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMKT2 KT1 VGN KT2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMKT3 KT2 VGN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMKL1 FLOOR VDDC VDDC VDDC sky130_fd_pr__pfet_01v8_lvt W=3 L=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKL2 FLOOR FLOOR VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMKL3 OKS FLOOR VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK2 OKS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Filter the start-up transient
XCK OKS VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Buffer BIAS_OK
* The first stage is long to limit its crossover current while OKS ramps
XMB1 OKB OKS VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 OKB OKS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3 BIAS_OK OKB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4 BIAS_OK OKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Add wire loads
CW1 SENSE VSS 2f
CW2 OKS VSS 2f
CW3 NS VSS 2f
CW4 VGN VSS 2f
CW5 VGP VSS 2f
CW6 ENB VSS 1f
CW7 OKB VSS 1f
CW8 RD VSS 2f
CW9 KT1 VSS 1f
CW10 KT2 VSS 1f
CW11 FLOOR VSS 1f

.ends bound_bias
