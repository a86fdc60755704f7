* BOUND active-diode comparator

.subckt bound_comparator SENSE REF GATE HOLD VDDC VSS EN IB T0 T1 T2

* Bias diode and enable
* four fingers of the program's PMOS unit carry IB, and every mirror counts whole fingers
XMPBIAS PB PB VDDC VDDC sky130_fd_pr__pfet_01v8 W=4 L=2 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
* EN low opens the IB path and pulls PB to VDDC, which cuts every branch
XMNBIAS PB EN IB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPBIASOFF PB EN VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPENB ENB EN VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNENB ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bias detector
* BIASLOW holds the driver off until half a finger of the bias has charged UP, so the gate cannot
* drift up through the pull-up's leakage while the starved pull-down still has no current
XMPUPA UPA PB VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPUPB UP PB UPA VDDC sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long to keep its leakage well under the half-finger current at ff, 70 C
XMNUP UP ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPBIASLOW BIASLOW UP VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNBIASLOW BIASLOW UP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Common-gate pair
* PMOS sources: finger size and count from the program (sigma, headroom)
XMPREF G PB VDDC VDDC sky130_fd_pr__pfet_01v8 W=8 L=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
* input pair: W and L from the program (offset area against drain capacitance)
XMNREF G G REF VSS sky130_fd_pr__nfet_01v8 W=1.86 L=1.03 nf=1 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
XMPSENSE D PB VDDC VDDC sky130_fd_pr__pfet_01v8 W=8 L=2 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
XMNSENSE D G SENSE VSS sky130_fd_pr__nfet_01v8 W=1.86 L=1.03 nf=1 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
* keeps D within a diode drop of VSS while the body diode conducts
XMNCLAMP VSS VSS D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gain stage
* finger count and MNGAIN from the program, which trips near the pair's own VGS
XMPGAIN E PB VDDC VDDC sky130_fd_pr__pfet_01v8 W=3 L=2 nf=3 ad=0.87 as=0.87 pd=7.74 ps=7.74
XMNGAIN E D VSS VSS sky130_fd_pr__nfet_01v8 W=1.01 L=1.49 nf=1 ad=0.2929 as=0.2929 pd=2.6 ps=2.6

* Trim legs
* one program unit finger against the pair's source transconductance, about 4 mV a step
XMPTRIM0 X0 PB VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNTRIM0 X0 T0 D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTRIM1 X1 PB VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNTRIM1 X1 T1 D VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPTRIM2 X2 PB VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNTRIM2 X2 T2 G VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Turn-off push
* while Q is low and READY is still low, two fingers into D make the turn-off regenerative, so the
* rising switch resistance cannot pull the comparator back on; the leg is off when idle and when on
XMPPUSH PUSHA PB VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=2 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMPPUSHQ PUSHB Q PUSHA VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPPUSHREADY D READY PUSHB VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold and on-state logic
XMPHOLD HB HOLD VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNHOLD HB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* QB falls on E while HOLD is low, READY is high and the half-cycle is free. Once armed, some 0.3 us after
* GATE rises, it stays low while E is high or the timer runs. Both keep terms wait for ARM, so the off state
* is never a latch that a disturbance (or a long simulator step across the HOLD edge) can flip
* FREEOK sits next to QB, so that while it blocks, no charge in the stack below it is shared with QB
* when HB rises at the end of a hold-off
XMNSETFREE QB FREEOK NFREE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSET NFREE E NSET VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSETHOLD NSET HB NREADY VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSETREADY NREADY READY NEN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNKEEP QB Q NKEEP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNKEEPARM NKEEP ARM NK2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNKEEPE NK2 E NEN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNKEEPT NK2 TB NEN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNENABLE NEN EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSET PSET E VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSETHOLD PSET HB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSETREADY PSET READY VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSETFREE PSET FREEOK VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPKEEP QB Q PSET VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPKEEPARM QB ARM PSET VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPKEEPE PKEEP E PSET VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPKEEPT QB TB PKEEP VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPENABLE QB EN VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPQ Q QB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNQ Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Minimum on-time
* timer reset follows GATE, which falls only after QB has settled high
* GLOW falls through 0.7 of the pair device on G, about 14 nA, which sets the arming delay. Half the pair current
* armed too late to hold a three-sigma early comparator on at the drain's step after turn-on, and the whole of it
* let one long simulator step at the end of a hold-off land in the on state.
XMPGATELOW GLOW GATE VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNGATELOW GLOW GATE NGLOW VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNGLOWSTARVE NGLOW G VSS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=1.03 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPARMINV ARM GLOW VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNARMINV ARM GLOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* READY returns about 1 us after GATE is down (9 to 24 us with the drawn wiring), so the switch's own turn-off
* transient cannot set the comparator again before the hold-off has seen the gate fall
XMPREADYSRC RS PB VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPREADY READY ARM RS VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* READY falls only through a starve device on G, reaching half supply about 1 us after ARM at tt, so that ARM is
* at the rail and the keep stack holds QB before the set stack lets go. A plain pull-down beat the half-finger
* pull-up at ARM of 0.55 V at ff, 70 C, and QB went back high.
XMNREADY READY ARM NREADYFALL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4 um long, so that READY stays slower than ARM with 20 nA in the pair
XMNREADYSTARVE NREADYFALL G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low holds READY high, where its source has no current, so the gate that it drives draws none
XMPREADYOFF READY EN VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half a finger into 400 fF gives about 150 us
XMPTIMERA TSA PB VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPTIMERB TS PB TSA VDDC sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPTIMERON CT GLOW TS VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNTIMERRESET CT GLOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 14.5 um long to keep the on-time that CT had when FREE fell after the reset released it. FREE now falls
* while the reset still holds CT, so its 5 fF no longer pulls CT down by about 17 mV.
XCTIMER CT VSS sky130_fd_pr__cap_mim_m3_1 W=14 L=14.5

* Reverse-current end of the minimum on-time
* A copy of the sense device with one finger against the pair's eight trips with its source n UT ln 8 above
* VSS (about 75 mV, some 250 uA of reverse current in the switch). REVERSE then rises, and TS pulled to VDDC
* ends the timer, so that a switch whose source has stopped opens within a few microseconds rather than
* holding VSTORE against the coil for the rest of the minimum on-time. Normal conduction keeps the drain
* below VSS, and a late part opens near 40 uA, both far from the trip.
XMPREVERSESRC REVERSE PB VDDC VDDC sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNREVERSE REVERSE G SENSE VSS sky130_fd_pr__nfet_01v8 W=1.86 L=1.03 nf=1 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
* long, for low leakage against the one finger at ff, 70 C
XMNREVERSEOFF REVERSE ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long devices limit the crossover current while REVERSE moves slowly
XMPREVERSEINV REVERSEB REVERSE VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNREVERSEINV REVERSEB REVERSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reaches CT only through XMPTIMERON, so it cannot fight the reset while GATE is low. It is 2 um long because at
* 0.15 um its leakage at ff, 70 C added to the half finger and cut the minimum on-time to 87 us.
XMPTIMEREND TS REVERSEB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long devices limit the crossover current on the slow CT ramp
XMPTIMEOUT TB CT VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNTIMEOUT TB CT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drain-high detector
* SH rises once SENSE is above the inverter's threshold, which, outside the ring inside a hold-off, only
* a drain pulled up by the other half of the bridge reaches. Long devices limit the crossover current while the drain swings slowly.
XMPSHEN SHP ENB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSH SHB SENSE SHP VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSH SHB SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN low cuts the pull-up and holds SHB low, so the detector draws nothing while the control is off
XMNSHOFF SHB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSHINV SH SHB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSHINV SH SHB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A conducting switch never sees its drain high, so a high drain breaks the on state and opens the gate's
* pull-down past the starve device. Neither path needs bias, so a switch left on by a starved or collapsed
* bias still opens once the other half pulls its drain up
XMPSHBREAK QB SHB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* One turn-on a half-cycle
* FREE allows a turn-on. It is set while the drain is high (SH), which happens while the other half of
* the bridge conducts, and while EN is low; it is cleared as soon as Q rises. A turn-on that aborts before
* it is armed has therefore still used up the half-cycle, and after an early turn-off the coil's current
* runs on in the body diode and cannot turn the switch on again. HOLD and READY keep the ring after a
* turn-off from setting it.
* FREE is a charge on a capacitor, not a latch: the solver flipped a latch, even one with nothing else on
* its nodes, at the step where the power stage starts to conduct
XMPSETB1 SETB SH VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSETB2 SETB HB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPSETB3 SETB READY VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSETB1 SETB SH NSB1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSETB2 NSB1 HB NSB2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSETB3 NSB2 READY VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* set, enable-set and clear devices 1 um long, for low leakage off the capacitor
XMPFREESET FREE SETB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPFREEEN FREE EN VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Q clears FREE at once, so an abort before ARM cannot leave it set. Clearing from ARM let a gate that
* fell before it was armed turn on again when the hold-off ended.
XMNFREECLEAR FREE Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about 200 fF, so that 20 pA of leakage moves it by only 0.25 V in a 2.5 ms half-cycle
XCFREE FREE VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* buffer, long at the input for the slow leakage drift
XMPFREEB FREEB FREE VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNFREEB FREEB FREE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPFREEOK FREEOK FREEB VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* FREEOK falls through two pair devices in series on G into XCFREEOK, some 20 us, so that the set stack
* still holds QB until ARM and READY have taken over. It rises at full strength.
XMNFREEOK FREEOK FREEB NFREEOK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNFREESTARVEA NFREEOK G NFREESTARVE VSS sky130_fd_pr__nfet_01v8 W=1.86 L=1.03 nf=1 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
XMNFREESTARVEB NFREESTARVE G VSS VSS sky130_fd_pr__nfet_01v8 W=1.86 L=1.03 nf=1 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
* about 130 fF
XCFREEOK FREEOK VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* Gate driver
* fast pull-up for turn-on
* the series enable device keeps the pull-up off until the bias is up, even when VDDC is too low for the logic
XMPDRIVEEN DRIVE BIASLOW VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPDRIVE GATE QB DRIVE VDDC sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-down starved by one copy of the pair device (program), about 1.5 us gate fall
XMNDRIVE GATE QB NSTARVE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSTARVE NSTARVE G VSS VSS sky130_fd_pr__nfet_01v8 W=1.86 L=1.03 nf=1 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
XMNSHPULL NSTARVE SH VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds GATE at VSS while EN is low and the bias is still settling
XMNOFF GATE BIASLOW VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bound_comparator
