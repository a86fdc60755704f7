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

* Mark the gate rising edges
let npoints = length(time)
let half = v(VSTORE) / 2
let on1 = v(xtop.xcore.GATE1) gt half
let on2 = v(xtop.xcore.GATE2) gt half
let rise1 = (on1[1,npoints-1] - on1[0,npoints-2]) gt 0.5
let rise2 = (on2[1,npoints-1] - on2[0,npoints-2]) gt 0.5
let tnext = time[1,npoints-1]

* Keep the largest count in one input cycle
* Cycles are counted from the source's zero crossings, so that each holds one conduction of each switch.
* The first one runs from the edge to the end of its cycle.
let ons_max = 0
let cycle = 0
while cycle < 2
  let tstart = 5m + cycle * 5m
  let window = (tnext ge max(tstart, 6.25m)) * (tnext lt tstart + 5m)
  let count1 = mean(rise1 * window) * length(window)
  let count2 = mean(rise2 * window) * length(window)
  echo "cycle $&cycle after the edge: $&count1 turn-ons of MN1, $&count2 of MN2"
  if count1 > ons_max
    let ons_max = count1
  end
  if count2 > ons_max
    let ons_max = count2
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
