BOUND enable step at the conduction peak

.include ../spice/bound_top.spice

.param vpk=1.8
.param tedge=1.25m
.csparam tedge={tedge}

* Harvester
vharvest hsrc INN sin(0 {vpk} 200)
rsource hsrc hcoil 2k
rcoil hcoil hl 0.63
lcoil hl INP 5m

* Storage without load, held at the row's level until the edge
* The passive path alone lifts a free VSTORE by some 60 mV before the first source peak, so VSTORE is held and then
* released as EN rises, while a diode conducts.
cstore VSTORE 0 100n
.ic v(VSTORE)={vdd}
vhold hold 0 {vdd}
shold VSTORE hold release 0 hold_switch
.model hold_switch sw vt=0.5 ron=1 roff=1e12
vrelease release 0 pwl(0 1 {tedge} 1 {tedge + 1u} 0)

* Enable step to the VDDC level
vramp en_ramp 0 pwl(0 0 {tedge} 0 {tedge + 1u} 1)
ben en_level 0 v = v(en_ramp) * v(VSTORE)
ren en_level EN 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

xtop INP INN VSTORE VSTORE 0 EN TRIM1 TRIM0 PGOOD bound_top

.save v(VSTORE) i(lcoil) v(xtop.xcore.GATE1) v(xtop.xcore.GATE2)
.tran 10u 10m 0 2u

.control
set num_threads=1
echo "en_step: VSTORE released and EN raised at the first source peak, then the same run with EN held low"

* Run with the step
run
set stepped = $curplot

* Run again with EN held low
alter @vramp[pwl] = [ 0 0 1 0 ]
run
set held = $curplot
setplot $stepped

* Read the state at the edge
let v_edge = -1
let i_edge = 0
meas tran v_edge find v(VSTORE) at=$&tedge
meas tran i_edge find i(lcoil) at=$&tedge
let i_edge_ua = 1e6 * i_edge
echo "en_step: $&i_edge_ua uA in the coil at the edge"

* Measure the shortfall against the run held low
* The held run's VSTORE is interpolated onto this run's time points, where it is smooth, so the error is a few uV.
let vstore_held = interpolate({$held}.v(VSTORE))
let shortfall = vstore_held - v(VSTORE)
let droop = -1
meas tran droop max shortfall from=$&tedge to=10m
let droop_mv = 1e3 * droop

* Count the turn-ons of each switch in each input cycle after the edge
* Cycles run between the source's zero crossings, so that each holds one conduction of each switch, and the first
* one runs from the edge to 5 ms.
let gate1 = v(xtop.xcore.GATE1)
let gate2 = v(xtop.xcore.GATE2)
let store = v(VSTORE)
let window_start = tedge
let window_end = 10m
let cycle_origin = 0
let cycles = 2
source $ROOT/benches/count_turn_ons.inc

* Keep the largest count in one cycle
let ons_max = vecmax(ons)
let cycle = 0
while cycle < 2
  let ons1 = ons[cycle]
  let ons2 = ons[2 + cycle]
  echo "cycle $&cycle: $&ons1 turn-ons of MN1, $&ons2 of MN2"
  let cycle = cycle + 1
end

* Print only what was measured
if v_edge > 0
  echo "vedge_v = $&v_edge"
  if droop > -1
    echo "droop_mv = $&droop_mv"
  end
end
echo "ons_max = $&ons_max"
.endc

.end
