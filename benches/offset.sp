* BOUND offset of comparator 2 at turn-off

.include ../spice/bound_top.spice

.param vdd=1.5

* Supplies
vstore VSTORE 0 {vdd}
vddc VDDC 0 {vdd}
vss VSS 0 0

* Static inputs through 1 kOhm
ven en_drive 0 {vdd}
ren en_drive EN 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive TRIM1 1k
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive TRIM0 1k

* INP sits at VSTORE so that comparator 1 stays off
vinp INP VSTORE 0

* INN high for 50 us, which frees the comparator as the other half-cycle would, then below VSS for turn-on and
* the minimum on-time, then a 0.2 mV/us ramp through 0 V
vramp inn_drive 0 pwl(0 {vdd} 50u {vdd} 51u -30m 1m -30m 1.25m 20m)
rinn inn_drive INN 1

xtop INP INN VSTORE VDDC VSS EN TRIM1 TRIM0 PGOOD bound_top

.save v(INN) v(VSS) v(xtop.xcore.gate2)
.tran 0.5u 1.25m
.meas tran vos_mv find par('1000*(v(INN)-v(VSS))') when v(xtop.xcore.gate2)='vdd/2' td=1m fall=1

.end
