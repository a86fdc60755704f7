BOUND power-on detector

* Ramp VDDC from 0 to 1.8 V and back through 1 kOhm
VRAMP RAMP 0 PWL(0 0 5m 1.8 6m 1.8 11m 0)
RSUPPLY RAMP DD 1k
VIQ DD VDDC 0

XDUT VDDC 0 POR_OK bound_por

* Load POR_OK with logic inputs
CLOAD POR_OK 0 5f

* Take mid-supply for the crossings
EHALF HALF 0 VDDC 0 0.5

.save v(VDDC) v(POR_OK) v(HALF) i(VIQ)

.control
set num_threads=1
tran 2u 11m 0 5u

* Find where POR_OK crosses VDDC/2
meas tran trise when v(POR_OK)=v(HALF) rise=1 td=1m
meas tran tfall when v(POR_OK)=v(HALF) fall=1 td=6m
meas tran vrise_v find v(VDDC) at=trise
meas tran vfall_v find v(VDDC) at=tfall

* Check POR_OK stays low below 0.7 V on the way up
meas tran tlow when v(VDDC)=0.7 rise=1
meas tran glitch_v max v(POR_OK) from=0 to=tlow

* Average the current around 1.5 V on the way up
meas tran tiq when v(VDDC)=1.5 rise=1
let tiqstart = tiq - 50e-6
let tiqend = tiq + 50e-6
meas tran iq avg i(VIQ) from=$&tiqstart to=$&tiqend

let hyst_mv = (vrise_v - vfall_v) * 1000
let iq_na = iq * 1e9
print vrise_v hyst_mv glitch_v iq_na
.endc

.end
