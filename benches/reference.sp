BOUND reference start-up

.param vdd=1.5

* Ramp one supply fast and one slow
VFAST FAST 0 PWL(0 0 10u {vdd})
VSLOW SLOW 0 PWL(0 0 5m {vdd})
VIQF FAST DDF 0
VIQS SLOW DDS 0

* Tie each enable to its ramp
RENF FAST ENF 1k
RENS SLOW ENS 1k

* Place both references
XFAST DDF 0 ENF F1 F2 F3 OKF bound_bias
XSLOW DDS 0 ENS S1 S2 S3 OKS bound_bias

* Load the outputs with comparator input diodes and meter IB1
VMF1 FL1 F1 0
VMS1 SL1 S1 0
XLF1 FL1 FL1 FAST FAST sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF2 F2 F2 FAST FAST sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF3 F3 F3 FAST FAST sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS1 SL1 SL1 SLOW SLOW sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS2 S2 S2 SLOW SLOW sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS3 S3 S3 SLOW SLOW sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load BIAS_OK with logic inputs
CLF OKF 0 5f
CLS OKS 0 5f

.save i(VMF1) i(VMS1) i(VIQS)

.control
set num_threads=1
tran 1u 7m 0 5u

* Read IB1 at each run's deadline, 2 ms after its ramp ends
meas tran ideadfast find i(VMF1) at=2.01m
meas tran ideadslow find i(VMS1) at=7m
let iref = abs(ideadfast)
if abs(ideadslow) lt iref
  let iref = abs(ideadslow)
end
let iref_na = iref * 1e9

* Flag every point outside 5 % of the final current
let ifast = i(VMF1)
let islow = i(VMS1)
let nend = length(time) - 1
let ffast = ifast[nend]
let fslow = islow[nend]
let outfast = abs(ifast - ffast) gt 0.05 * abs(ffast)
let outslow = abs(islow - fslow) gt 0.05 * abs(fslow)

* Time the fast run from its start and the slow run from the end of its ramp
let settle_fast_ms = vecmax(time * outfast) * 1e3
let settle_slow_ms = vecmax(time * outslow) * 1e3 - 5
if settle_slow_ms lt 0
  let settle_slow_ms = 0
end
let settle_ms = settle_fast_ms
if settle_slow_ms gt settle_ms
  let settle_ms = settle_slow_ms
end

* Read the settled current of the slow reference
let iq_na = i(VIQS)[nend] * 1e9
print settle_fast_ms settle_slow_ms settle_ms iref_na iq_na
.endc

.end
