BOUND control quiescent current

.include ../spice/bound_top.spice

.param vpk=0

* Idle harvester
vharvest hsrc INN sin(0 {vpk} 200)
rsource hsrc hcoil 2k
rcoil hcoil hl 0.63
lcoil hl INP 5m

* Supplies ramped up apart
vstore VSTORE 0 pwl(0 0 100u {vdd})
vddc VDDC 0 pwl(0 0 100u {vdd})

* Static inputs
ren VDDC EN 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

xtop INP INN VSTORE VDDC 0 EN TRIM1 TRIM0 PGOOD bound_top

.save i(vddc) v(PGOOD)
.tran 10u 6m 0 20u

.control
set num_threads=1
echo "quiescent: supplies ramped in 100 us, current averaged from 5 ms to 6 ms"
run

* Average the control current after start-up
let iq_mean = 1
let pgood_end = -1
meas tran iq_mean avg i(vddc) from=5m to=6m
meas tran pgood_end find v(PGOOD) at=6m
echo "PGOOD ends at $&pgood_end V"
let iq_na = -1e9 * iq_mean

* Print only what was measured
if iq_mean < 1
  echo "iq_na = $&iq_na"
end
.endc

.end
