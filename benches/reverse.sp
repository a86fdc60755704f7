BOUND reverse current from VSTORE with the input idle

.include ../spice/bound_top.spice

.param vpk=0

* Idle harvester
vharvest hsrc INN sin(0 {vpk} 200)
rsource hsrc hcoil 2k
rcoil hcoil hl 0.63
lcoil hl INP 5m

* Supplies on their own sources, the control ramped up
vstore VSTORE 0 {vdd}
vddc VDDC 0 pwl(0 0 100u {vdd})

* Static inputs
ren VDDC EN 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

xtop INP INN VSTORE VDDC 0 EN TRIM1 TRIM0 PGOOD bound_top

.save v(INP) i(vstore)
.tran 10u 6m 0 50u

.control
set num_threads=1
echo "reverse: control ramped in 100 us, current compared over 3 to 4 ms and 5 to 6 ms"
run

* Check that the floating inputs have settled
let irev_early = 1
let irev_late = 1
let vin_late = -1
meas tran irev_early avg i(vstore) from=3m to=4m
meas tran irev_late avg i(vstore) from=5m to=6m
meas tran vin_late avg v(INP) from=5m to=6m
let irev_na = -1e9 * irev_late
let drift_na = 1e9 * abs(irev_late - irev_early)
echo "inputs settle at $&vin_late V, drift $&drift_na nA over 2 ms"

* Print only a settled current
if irev_late > 0.5
  echo "reverse current was not measured"
else
  if drift_na < 0.01 + 0.05 * abs(irev_na)
    echo "irev_na = $&irev_na"
  else
    echo "reverse current has not settled"
  end
end
.endc

.end
