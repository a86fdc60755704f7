BOUND brown-out dip inside a conduction

.include ../spice/bound_top.spice

.param vpk=1.8
.param vstart=1.3
.param rl=100k

* Harvester, inverted so that MN1 conducts first and MN2's first conduction follows a half-cycle of settling
vharvest hsrc INN sin(0 {vpk} 200 0 0 180)
rsource hsrc hcoil 2k
rcoil hcoil hl 0.63
lcoil hl INP 5m

* Storage with its load and the dip load
cstore VSTORE 0 100n
.ic v(VSTORE)={vstart}
rload VSTORE 0 {rl}
idip VSTORE 0 dc 0

* Meter the power stage and the control apart
vpower VSTORE VSTORE_PIN 0
vcontrol VSTORE VDDC_PIN 0

* Static inputs at VDDC levels
ren VDDC_PIN EN 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

xtop INP INN VSTORE_PIN VDDC_PIN 0 EN TRIM1 TRIM0 PGOOD bound_top

.save v(VSTORE) i(vpower) v(xtop.xcore.GATE1) v(xtop.xcore.GATE2) v(PGOOD)

.control
set num_threads=1
echo "brownout_dip: VSTORE from 1.3 V into 100 kOhm, dipped inside the first settled conduction of MN2"

* Stop at MN2's turn-on in the second half-cycle
stop when time > 2.5m when v(xtop.xcore.GATE2) > 0.6
tran 2u 40m 0 2u
let t_gate = time[length(time) - 1]
echo "brownout_dip: GATE2 rose at $&t_gate s"
delete all

* Start the dip 300 us after the turn-on, near the conduction peak
let t_start = t_gate + 300u
stop when time > $&t_start
resume
delete all
let n_start = length(time)
let v_start = v(VSTORE)[n_start - 1]
alter idip dc = 1m

* End the dip at 0.5 V, or after 300 us if the source keeps VSTORE up
let t_limit = t_start + 300u
stop when v(VSTORE) < 0.5
stop when time > $&t_limit
resume
let n_end = length(time)
let t_end = time[n_end - 1]
delete all
alter idip dc = 0

* Run until VSTORE is back at its level before the dip
stop when v(VSTORE) > $&v_start
resume
let t_back = time[length(time) - 1]
delete all

* Run two more input cycles from the next zero crossing of the source
let t_count = 2.5m * ceil(t_back / 2.5m)
let t_stop = t_count + 10m
stop when time > $&t_stop
resume
let t_last = time[length(time) - 1]

* Read the dip
* The dip and the short are read by point index, because a time passed to meas as text is rounded to six digits and
* can drop the last point of the dip.
let npoints = length(time)
let v_dip = vecmin(v(VSTORE)[n_start - 1, n_end - 1])
let dip_us = 1e6 * (t_end - t_start)
let back_ms = 1e3 * (t_back - t_end)
echo "brownout_dip: 1 mA drawn for $&dip_us us, VSTORE back at $&v_start V $&back_ms ms after the dip"

* Take the largest current from VSTORE into the power stage
* Only reverse conduction through a switch and the PMOS pair draws from VSTORE, so its positive part is the short.
let i_short = vecmax(i(vpower)[n_start - 1, npoints - 1])
let short_ua = 1e6 * i_short

* Count the turn-ons of each switch in each cycle after the recovery
let gate1 = v(xtop.xcore.GATE1)
let gate2 = v(xtop.xcore.GATE2)
let store = v(VSTORE)
let window_start = t_count
let window_end = t_stop
let cycle_origin = t_count
let cycles = 2
source $ROOT/benches/count_turn_ons.inc

* Keep the count furthest from one
let worst = 1
let cycle = 0
while cycle < 2
  let ons1 = ons[cycle]
  let ons2 = ons[2 + cycle]
  echo "cycle $&cycle after recovery: $&ons1 turn-ons of MN1, $&ons2 of MN2"
  if abs(ons1 - 1) > abs(worst - 1)
    let worst = ons1
  end
  if abs(ons2 - 1) > abs(worst - 1)
    let worst = ons2
  end
  let cycle = cycle + 1
end
let ons_after = worst

* Read the recovered level
let v_end = v(VSTORE)[npoints - 1]
let pgood_min = vecmin(v(PGOOD)[n_start - 1, n_end - 1])
echo "brownout_dip: PGOOD at least $&pgood_min V during the dip, VSTORE ends at $&v_end V"

* Print only what was measured
echo "vdip_v = $&v_dip"
echo "short_ua = $&short_ua"
if t_last > t_stop
  echo "ons_after = $&ons_after"
end
.endc

.end
