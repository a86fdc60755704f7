BOUND offset of comparator 2 of the drawn core at turn-off

.param vdd=1.5

* Supplies
vstore VSTORE 0 {vdd}
vddc VDDC 0 {vdd}
vss VSS 0 0

* Enable through 1 kOhm, trim legs off through 1 kOhm
ven en_drive 0 {vdd}
ren en_drive COMP_EN 1k
rtrim2 VSS TRIM_T2 1k
rtrim1 VSS TRIM_T1 1k
rtrim0 VSS TRIM_T0 1k

* Sink 10 nA from each bias input through an NMOS mirror
iref VDDC NREF 10n
xmref NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsink1 IB1 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsink2 IB2 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsink3 IB3 NREF VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* INP sits at VSTORE so that comparator 1 stays off
vinp INP VSTORE 0

* INN high for 50 us, which frees the comparator as the other half-cycle would, then below VSS for turn-on and
* the minimum on-time, then a 0.2 mV/us ramp through 0 V
vramp inn_drive 0 pwl(0 {vdd} 50u {vdd} 51u -30m 1m -30m 1.25m 20m)
rinn inn_drive INN 1

.include ../spice/bound_core.spice
xcore INP INN VSTORE VDDC VSS COMP_EN IB1 IB2 IB3 TRIM_T2 TRIM_T1 TRIM_T0 bound_core

.save v(INN) v(VSS) v(xcore.gate2)
.tran 0.5u 1.25m
.meas tran vos_mv find par('1000*(v(INN)-v(VSS))') when v(xcore.gate2)='vdd/2' td=1m fall=1

.end
