BOUND power-on detector

* Ramp VDDC up in 5 ms and down in 50 ms through 1 kOhm
* The fall is ten times slower than the rise because DET carries only about 1 pA at ss, 0 C and would trail a 0.36 V/ms fall to 0 V
VRAMP RAMP 0 PWL(0 0 5m 1.8 6m 1.8 56m 0)
RSUPPLY RAMP VDDC 1k
XDUT VDDC 0 POR_OK bound_por

* Hold a second detector at the corner supply
VHOLD HOLD 0 PWL(0 0 1m {vdd})
RHOLD HOLD DDH 1k
VIQH DDH VDDCH 0
XHOLD VDDCH 0 OKH bound_por

* Load each POR_OK with logic inputs
CLOAD POR_OK 0 5f
CLOADH OKH 0 5f

* Take mid-supply for the crossings
EHALF HALF 0 VDDC 0 0.5

.save v(VDDC) v(POR_OK) v(HALF) i(VIQH)

.control
set num_threads=1
tran 5u 56m 0 5u

* Preset the measured times so that a failed measure reads as zero
let trise = 0
let tfall = 0
let tlow = 0
let iq = -1

* Find where POR_OK crosses VDDC/2
meas tran trise when v(POR_OK)=v(HALF) rise=1 td=1m
meas tran tfall when v(POR_OK)=v(HALF) fall=1 td=6m

* Count the crossings above 0.3 V
let above = v(POR_OK) gt v(HALF)
let valid = v(VDDC) gt 0.3
let points = length(above)
let change = abs(above[1,points-1] - above[0,points-2]) * valid[1,points-1]
let edges = mean(change) * (points - 1)
print edges

* Average the settled current of the held detector
meas tran iq avg i(VIQH) from=46m to=56m
if iq > 0
  let iq_na = iq * 1e9
  print iq_na
end

* Read the thresholds only where both crossings exist
* A failed meas keeps its preset, so the figures below are never taken at time 0
if trise > 0
  meas tran vrise_v find v(VDDC) at=trise

  * Check POR_OK stays low up to 50 mV below the trip
  let vlow = vrise_v - 0.05
  meas tran tlow when v(VDDC)=$&vlow rise=1
  if tlow > 0
    meas tran glitch_v max v(POR_OK) from=0 to=tlow
  end

  if tfall > 0
    meas tran vfall_v find v(VDDC) at=tfall
    let hyst_mv = (vrise_v - vfall_v) * 1000
    print vrise_v hyst_mv
  else
    echo "por: POR_OK never fell"
  end
else
  echo "por: POR_OK never rose"
end
.endc

.end
