* BOUND power stage and active diodes

.include bound_comparator.spice
.include bound_holdoff.spice

.subckt bound_core INP INN VSTORE VDDC VSS COMP_EN IB1 IB2 IB3 TRIM_T2 TRIM_T1 TRIM_T0

* Cross-coupled PMOS pair
* about 100 ohm at VSG 1.5 V; L of 0.35 um holds the off-state leakage at ff, 70 C to a few nA
XMP1 INP INN VSTORE VSTORE sky130_fd_pr__pfet_01v8 W=100 L=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMP2 INN INP VSTORE VSTORE sky130_fd_pr__pfet_01v8 W=100 L=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* Low-side switches
* about 300 ohm at VGS 1.5 V; kept narrow because a late offset drives a reverse current of V/Ron
XMN1 INP GATE1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=2 ad=0.51 as=1.02 pd=4.08 ps=8.16
XMN2 INN GATE2 VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=2 ad=0.51 as=1.02 pd=4.08 ps=8.16

* Active diodes
xcomp1 INP VSS GATE1 HOLD VDDC VSS COMP_EN IB1 TRIM_T0 TRIM_T1 TRIM_T2 bound_comparator
xcomp2 INN VSS GATE2 HOLD VDDC VSS COMP_EN IB2 TRIM_T0 TRIM_T1 TRIM_T2 bound_comparator

* Shared hold-off
xhold GATE1 GATE2 HOLD VDDC VSS IB3 bound_holdoff

.ends bound_core
