BOUND cold start from 0 V without load

.include ../spice/bound_top.spice

.param vpk=1.8
.param vstop=1.52
.csparam vstop={vstop}

* Harvester
vharvest hsrc INN sin(0 {vpk} 200)
rsource hsrc hcoil 2k
rcoil hcoil hl 0.63
lcoil hl INP 5m

* Empty storage
cstore VSTORE 0 100n
.ic v(VSTORE)=0

* Static inputs
ren VSTORE EN 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

xtop INP INN VSTORE VSTORE 0 EN TRIM1 TRIM0 PGOOD bound_top

.save v(VSTORE) v(PGOOD)
.tran 10u 45m 0 10u

.control
set num_threads=1
echo "cold_start: VSTORE from 0 V on 100 nF, run stops past $&vstop V or at 45 ms"

* Stop once VSTORE passes the last level timed
stop when v(VSTORE) > $&vstop
run
let tend = time[length(time) - 1]
let v_end = v(VSTORE)[length(time) - 1]
echo "run ended at $&tend s"
echo "v_end = $&v_end"

* Time the thresholds
let t_store = -1
let t_active = -1
let t_floor = -1
let t_pgood = -1
meas tran t_store when v(VSTORE)=1.2 rise=1
meas tran t_active when v(VSTORE)=1.5 rise=1

* Time PGOOD once the supply is above 0.6 V
meas tran t_floor when v(VSTORE)=0.6 rise=1
let pgood_margin = v(PGOOD) - v(VSTORE) / 2
if t_floor > 0
  meas tran t_pgood when pgood_margin=0 rise=1 td=$&t_floor
end

* Print only what was measured
let t_ms = 1e3 * t_store
let t_active_ms = 1e3 * t_active
let t_pgood_ms = 1e3 * t_pgood
if t_store > 0
  echo "t_ms = $&t_ms"
end
if t_active > 0
  echo "t_active_ms = $&t_active_ms"
end
if t_pgood > 0
  echo "t_pgood_ms = $&t_pgood_ms"
end
.endc

.end
