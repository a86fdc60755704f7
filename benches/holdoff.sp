BOUND hold-off timer

.param vdd=1.5

* Meter the supply
VDD SUPPLY 0 {vdd}
VIQ SUPPLY DD 0

* Drive the gates with 1 us edges through 1 kOhm
VG1 G1S 0 PWL(0 0 200u 0 201u {vdd} 400u {vdd} 401u 0 2000u 0 2001u {vdd} 2050u {vdd} 2051u 0)
VG2 G2S 0 PWL(0 0 1000u 0 1001u {vdd} 1200u {vdd} 1201u 0 2150u 0 2151u {vdd} 2200u {vdd} 2201u 0)
RG1 G1S G1 1k
RG2 G2S G2 1k

* Sink 10 nA from IB through an NMOS mirror
IREF SUPPLY NREF 10n
XMREF NREF NREF 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSINK IB NREF 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=6 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Place the timer
.include ../spice/bound_holdoff.spice
XDUT G1 G2 HOLD DD 0 IB bound_holdoff

* Take mid-supply for the crossings
EHALF HALF 0 SUPPLY 0 0.5

* Load HOLD with both comparator inputs
CHOLD HOLD 0 10f

.save v(G1) v(G2) v(HOLD) v(HALF) i(VIQ)

.control
set num_threads=1
tran 1u 3m 0 2u
let half = v(HALF)[0]

* Time the hold after GATE1 falls
meas tran fall1 when v(G1)=$&half fall=1
meas tran end1 when v(HOLD)=$&half fall=1 td=410u

* Time the hold after GATE2 falls
meas tran fall2 when v(G2)=$&half fall=1
meas tran end2 when v(HOLD)=$&half fall=1 td=1210u

* Time the hold after GATE2 rises and falls inside a hold-off
meas tran fall3 when v(G2)=$&half fall=2
meas tran end3 when v(HOLD)=$&half fall=1 td=2210u

* Read the idle current and level at the end
meas tran iidle avg i(VIQ) from=2.8m to=3m
meas tran hold_end_v find v(HOLD) at=3m

let hold1 = (end1 - fall1) * 1e6
let hold2 = (end2 - fall2) * 1e6
let hold_retrigger_us = (end3 - fall3) * 1e6
let hold_us = hold1
let hold_max_us = hold2
if hold2 lt hold1
  let hold_us = hold2
  let hold_max_us = hold1
end
let iq_na = iidle * 1e9
print hold_us hold_max_us hold_retrigger_us hold_end_v iq_na
.endc

.end
