BOUND enable step at the conduction peak

.include ../spice/bound_top.spice

.param vpk=1.8
.param tedge=6.25m

* Harvester of the stepped rectifier
vharvest hsrc INN sin(0 {vpk} 200)
rsource hsrc hcoil 2k
rcoil hcoil hl 0.63
lcoil hl INP 5m

* Storage without load
cstore VSTORE 0 100n
.ic v(VSTORE)={vdd}

* Enable step to the VDDC level
vramp en_ramp 0 pwl(0 0 {tedge} 0 {tedge + 1u} 1)
ben en_level 0 v = v(en_ramp) * v(VSTORE)
ren en_level EN 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

xtop INP INN VSTORE VSTORE 0 EN TRIM1 TRIM0 PGOOD bound_top

* Same rectifier with EN held low
* The droop is read against this copy over the same time points, so that the passive charging cancels.
vharvest_ref hsrc_ref INN_REF sin(0 {vpk} 200)
rsource_ref hsrc_ref hcoil_ref 2k
rcoil_ref hcoil_ref hl_ref 0.63
lcoil_ref hl_ref INP_REF 5m
cstore_ref VSTORE_REF 0 100n
.ic v(VSTORE_REF)={vdd}
ren_ref 0 EN_REF 1k
rtrim1_ref 0 TRIM1_REF 1k
rtrim0_ref 0 TRIM0_REF 1k
xref INP_REF INN_REF VSTORE_REF VSTORE_REF 0 EN_REF TRIM1_REF TRIM0_REF PGOOD_REF bound_top

.save v(VSTORE) v(VSTORE_REF) v(xtop.xcore.GATE1) v(xtop.xcore.GATE2)
.tran 10u 16.5m 0 2u

.control
set num_threads=1
echo "en_step: EN rises at 6.25 ms beside a copy held disabled, the run ends two cycles later"
run

* Measure the droop against the disabled copy
let v_edge = -1
let v_edge_ref = -1
let droop = -1
meas tran v_edge find v(VSTORE) at=6.25m
meas tran v_edge_ref find v(VSTORE_REF) at=6.25m
let shortfall = v(VSTORE_REF) - v(VSTORE)
meas tran droop max shortfall from=6.25m to=16.25m
let droop_mv = 1e3 * droop
echo "VSTORE at the edge: $&v_edge V stepped, $&v_edge_ref V disabled"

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
  let cycle = floor((time[index] - 5m) / 5m)
  let inside = (cycle ge 0) * (cycle lt 2) * (time[index] ge 6.25m)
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

* Keep the largest count in one input cycle
* Cycles are counted from the source's zero crossings, so that each holds one conduction of each switch.
* The first one runs from the edge to the end of its cycle.
let ons_max = 0
let cycle = 0
while cycle < 2
  let ons1 = count1[cycle]
  let ons2 = count2[cycle]
  echo "cycle $&cycle after the edge: $&ons1 turn-ons of MN1, $&ons2 of MN2"
  if ons1 > ons_max
    let ons_max = ons1
  end
  if ons2 > ons_max
    let ons_max = ons2
  end
  let cycle = cycle + 1
end

* Print only what was measured
if v_edge > 0
  if droop > -1
    echo "droop_mv = $&droop_mv"
  end
end
echo "ons_max = $&ons_max"
.endc

.end
