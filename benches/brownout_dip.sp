BOUND brown-out dip inside a conduction

.include ../spice/bound_top.spice

.param vpk=1.8
.param vstart=1.3
.param rl=100k

* Harvester
vharvest hsrc INN sin(0 {vpk} 200)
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
echo "brownout_dip: VSTORE from 1.3 V into 100 kOhm, dipped inside the second conduction of MN2"

* Stop at MN2's turn-on in the second cycle
stop when time > 5m when v(xtop.xcore.GATE2) > 0.6
tran 2u 25m 0 2u
let t_gate = time[length(time) - 1]
echo "brownout_dip: GATE2 rose at $&t_gate s"
delete all

* Start the dip 300 us after the turn-on, near the conduction peak
let t_start = t_gate + 300u
stop when time > $&t_start
resume
delete all
alter idip dc = 1m

* End the dip at 0.5 V, or after 300 us if the source keeps VSTORE up
let t_limit = t_start + 300u
stop when v(VSTORE) < 0.5
stop when time > $&t_limit
resume
let t_end = time[length(time) - 1]
delete all
alter idip dc = 0
resume

* Read the dip
let v_dip = -1
meas tran v_dip min v(VSTORE) from=$&t_start to=$&t_end
let dip_us = 1e6 * (t_end - t_start)
echo "brownout_dip: 1 mA drawn for $&dip_us us"

* Take the largest current from VSTORE into the power stage
* Only reverse conduction through a switch and the PMOS pair draws from VSTORE, so its positive part is the short.
let i_short = -1
meas tran i_short max i(vpower) from=$&t_start to=25m
let short_ua = 1e6 * i_short

* Count the turn-ons of each switch in each cycle
* A gate still falling through mid-rail when its drain snaps up is lifted a few tens of mV by the switch's own
* gate-drain capacitance, which is no new turn-on. A gate therefore counts once it rises above half VSTORE, and
* again only after it has fallen below a quarter.
let gate1 = v(xtop.xcore.GATE1)
let gate2 = v(xtop.xcore.GATE2)
let store = v(VSTORE)
let count1 = vector(2) * 0
let count2 = vector(2) * 0
let armed1 = 1
let armed2 = 1
let index = 0
while index < length(time)
  let cycle = floor((time[index] - 15m) / 5m)
  let inside = (cycle ge 0) * (cycle lt 2)
  if armed1 * (gate1[index] gt store[index] / 2)
    let armed1 = 0
    if inside
      let count1[cycle] = count1[cycle] + 1
    end
  end
  if gate1[index] lt store[index] / 4
    let armed1 = 1
  end
  if armed2 * (gate2[index] gt store[index] / 2)
    let armed2 = 0
    if inside
      let count2[cycle] = count2[cycle] + 1
    end
  end
  if gate2[index] lt store[index] / 4
    let armed2 = 1
  end
  let index = index + 1
end

* Count the turn-ons in the last two cycles
let worst = 1
let cycle = 0
while cycle < 2
  let ons1 = count1[cycle]
  let ons2 = count2[cycle]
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
let v_end = -1
meas tran v_end find v(VSTORE) at=25m
meas tran pgood_min min v(PGOOD) from=$&t_start to=$&t_end
echo "brownout_dip: PGOOD at least $&pgood_min V during the dip, VSTORE ends at $&v_end V"

* Print only what was measured
if v_dip > 0
  echo "vdip_v = $&v_dip"
end
if i_short > -1
  echo "short_ua = $&short_ua"
end
if v_end > 0
  echo "ons_after = $&ons_after"
end
.endc

.end
