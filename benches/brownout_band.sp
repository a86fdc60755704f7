BOUND starved band below 1.1 V

.include ../spice/bound_top.spice

.param vpk=1.8
.param vband=0.95

* Harvester
vharvest hsrc INN sin(0 {vpk} 200)
rsource hsrc hcoil 2k
rcoil hcoil hl 0.63
lcoil hl INP 5m

* Hold VSTORE above every rising threshold, then lower it into the band
vstore VSTORE 0 pwl(0 0 100u 1.3 1m 1.3 2m {vband})
cstore VSTORE 0 100n

* Meter the power stage and the control apart
vpower VSTORE VSTORE_PIN 0
vcontrol VSTORE VDDC_PIN 0

* Static inputs at VDDC levels
ren VDDC_PIN EN 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

xtop INP INN VSTORE_PIN VDDC_PIN 0 EN TRIM1 TRIM0 PGOOD bound_top

.save v(VSTORE) i(vpower) v(INP) v(INN) v(xtop.xcore.GATE1) v(xtop.xcore.GATE2) v(PGOOD) v(xtop.COMP_EN)
.tran 2u 22.5m 0 2u

.control
set num_threads=1
echo "brownout_band: VSTORE held at 1.3 V, lowered into the band by 2 ms, four cycles measured from 2.5 ms"
run

* Integrate the charge drawn from VSTORE by the power stage
* Only reverse conduction through a switch and the PMOS pair draws from VSTORE.
let drawn = i(vpower) * (i(vpower) gt 0)
let q_drawn = -1
let i_short = -1
meas tran q_drawn integ drawn from=2.5m to=22.5m
meas tran i_short max i(vpower) from=2.5m to=22.5m
let reverse_nc = 1e9 * q_drawn / 4
let short_ua = 1e6 * i_short

* Mark each gate high while its own drain is high
let npoints = length(time)
let half = v(VSTORE) / 2
let stuck1 = (v(xtop.xcore.GATE1) gt half) * (v(INP) gt half)
let stuck2 = (v(xtop.xcore.GATE2) gt half) * (v(INN) gt half)
let enter1 = (stuck1[1,npoints-1] - stuck1[0,npoints-2]) gt 0.5
let enter2 = (stuck2[1,npoints-1] - stuck2[0,npoints-2]) gt 0.5
let on1 = v(xtop.xcore.GATE1) gt half
let on2 = v(xtop.xcore.GATE2) gt half
let rise1 = (on1[1,npoints-1] - on1[0,npoints-2]) gt 0.5
let rise2 = (on2[1,npoints-1] - on2[0,npoints-2]) gt 0.5
let tnext = time[1,npoints-1]
let window = (tnext ge 2.5m) * (tnext lt 22.5m)
let stuck_count = (mean(enter1 * window) + mean(enter2 * window)) * length(window)
let ons1 = mean(rise1 * window) * length(window) / 4
let ons2 = mean(rise2 * window) * length(window) / 4
echo "brownout_band: $&ons1 turn-ons of MN1 and $&ons2 of MN2 per cycle"

* Read the enables at the end
meas tran pgood_end find v(PGOOD) at=22.5m
meas tran comp_en_end find v(xtop.COMP_EN) at=22.5m
echo "brownout_band: PGOOD $&pgood_end V and COMP_EN $&comp_en_end V at the end"

* Print only what was measured
if q_drawn > -1
  echo "reverse_nc = $&reverse_nc"
end
if i_short > -1
  echo "short_ua = $&short_ua"
end
echo "stuck_count = $&stuck_count"
.endc

.end
