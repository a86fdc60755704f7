BOUND power-on detector

* Ramp one detector up over 100 ms and the other over 5 ms, each through 1 kOhm
* Both supplies then fall from 1.8 V to 0 V in 5 ms, which is the patch's fastest discharge of 0.36 V/ms
VSLOW SLOW 0 PWL(0 0 100m 1.8 101m 1.8 106m 0)
RSLOW SLOW VDDS 1k
XSLOW VDDS 0 OKS bound_por

VFAST FAST 0 PWL(0 0 5m 1.8 6m 1.8 11m 0)
RFAST FAST VDDF 1k
XFAST VDDF 0 OKF bound_por

* Hold a third detector at the corner supply
VHOLD HOLD 0 PWL(0 0 1m {vdd})
RHOLD HOLD DDH 1k
VIQH DDH VDDCH 0
XHOLD VDDCH 0 OKH bound_por

* Load each POR_OK with logic inputs
CLOADS OKS 0 5f
CLOADF OKF 0 5f
CLOADH OKH 0 5f

* Take mid-supply for the crossings
EHALFS HALFS 0 VDDS 0 0.5
EHALFF HALFF 0 VDDF 0 0.5

.save v(VDDS) v(OKS) v(HALFS) v(VDDF) v(OKF) v(HALFF) i(VIQH)

.control
set num_threads=1
tran 5u 106m 0 5u

* Average the settled current of the held detector
let iq = -1
meas tran iq avg i(VIQH) from=90m to=100m
if iq > 0
  let iq_na = iq * 1e9
  print iq_na
end

* Read each ramp the same way
foreach ramp 1 2
  if $ramp = 1
    set name = slow
    let vdd_ramp = v(VDDS)
    let ok_ramp = v(OKS)
    let half_ramp = v(HALFS)
    let t_top = 100m
  else
    set name = fast
    let vdd_ramp = v(VDDF)
    let ok_ramp = v(OKF)
    let half_ramp = v(HALFF)
    let t_top = 5m
  end
  echo "por: $name rising ramp"

  * Count the crossings above 0.3 V
  let above = ok_ramp gt half_ramp
  let valid = vdd_ramp gt 0.3
  let points = length(above)
  let change = abs(above[1,points-1] - above[0,points-2]) * valid[1,points-1]
  let edges = mean(change) * (points - 1)
  print edges

  * Preset the measured times so that a failed measure reads as zero
  let trise = 0
  let tfall = 0
  let tlow = 0

  * Find where POR_OK crosses VDDC/2, rising before the top and falling after it
  meas tran trise when ok_ramp=half_ramp rise=1 td=0.5m
  meas tran tfall when ok_ramp=half_ramp fall=1 td=$&t_top

  * Read the thresholds only where both crossings exist
  * A failed meas keeps its preset, so the figures below are never taken at time 0
  if trise > 0
    meas tran vrise_v find vdd_ramp at=trise

    * Check POR_OK stays low up to 50 mV below the trip
    let vlow = vrise_v - 0.05
    meas tran tlow when vdd_ramp=$&vlow rise=1
    if tlow > 0
      meas tran glitch_v max ok_ramp from=0 to=tlow
    end

    if tfall > 0
      meas tran vfall_v find vdd_ramp at=tfall
      let hyst_mv = (vrise_v - vfall_v) * 1000
      print vrise_v vfall_v hyst_mv
    else
      echo "por: POR_OK never fell on the $name ramp"
    end
  else
    echo "por: POR_OK never rose on the $name ramp"
  end
end
.endc

.end
