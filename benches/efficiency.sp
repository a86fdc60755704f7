BOUND efficiency into a held VSTORE

.include ../spice/bound_top.spice

.param vpk=1.8
.param trim=0
.param early=0

* Harvester
vharvest hsrc INN sin(0 {vpk} 200)
rsource hsrc hcoil 2k
rcoil hcoil hl 0.63
lcoil hl INP 5m

* Storage held by the load
vstore VSTORE 0 {vdd}
cstore VSTORE 0 100n

* Static inputs at VDDC levels
ren VSTORE EN 1k
etrim1 trim1_level 0 VSTORE 0 {floor(trim/2)}
etrim0 trim0_level 0 VSTORE 0 {trim - 2*floor(trim/2)}
rtrim1 trim1_level TRIM1 1k
rtrim0 trim0_level TRIM0 1k

xtop INP INN VSTORE VSTORE 0 EN TRIM1 TRIM0 PGOOD bound_top

* Threshold shift of both sense devices, read back by the control block
vearly early 0 {early}
rearly early 0 1meg

.save v(INP) v(INN) v(VSTORE) i(lcoil) i(vstore) v(xtop.xcore.GATE1) v(xtop.xcore.GATE2) v(early)
.tran 2u 7.5m 0 2u

.control
set num_threads=1
echo "efficiency: half an input cycle to settle, then one cycle measured"

* Raise both sense devices' threshold on top of any mismatch draw
* A stress run sets early to about 17.5 mV, which moves each turn-off some 14 mV earlier (three sigma of the offset budget).
* An extraction renumbers the devices, so its sense devices are found by their nets (the comparator's D and G and the
* switch drain). ngspice lowercases these lines and takes $ and & for its own, hence grep -i and the suffix added
* through rev.
op
let early = v(early)
set stressed = 0
set shifted = 0
if early ne 0
  set stressed = 1
  echo "efficiency: both sense devices $&early V above their threshold"
  set sense = ( @m.xtop.xcore.xcomp1.xmnsense.msky130_fd_pr__nfet_01v8[delvto] @m.xtop.xcore.xcomp2.xmnsense.msky130_fd_pr__nfet_01v8[delvto] )
  set found = `grep -iw xcomp._g cells.spice | grep -iw xcomp._d | grep -iwc in[pn]`
  if $found > 0
    set sense = ( `grep -iw xcomp._g cells.spice | grep -iw xcomp._d | grep -iw in[pn] | grep -oi ^x[0-9]* | tr [:upper:] [:lower:] | sed s/^/@m.xtop.xcore./ | rev | sed s/^/]otvled[8v10_tefn__rp_df_031yksm./ | rev` )
  end
  foreach parameter $sense
    let threshold = $parameter
    alter $parameter = threshold + early
    echo "efficiency: shifted $parameter"
    set shifted = 1
  end
end
run

* Average the powers over the cycle from 2.5 ms
* The first half-cycle only settles, since each comparator's FREE flag starts from the operating point and is set
* only while its own drain is high.
* Each energy is divided by the window, since meas avg divides by a span that starts at the first point inside the
* window and read a 5 ms window some 0.04 % high. Both powers are near zero at the window's edges.
let pin = (v(INP) - v(INN)) * i(lcoil)
let pload = v(VSTORE) * i(vstore)
let ein = 0
let eload = 0
meas tran ein integ pin from=2.5m to=7.5m
meas tran eload integ pload from=2.5m to=7.5m
let pin_avg = ein / 5m
let pload_avg = eload / 5m
let eta_pct = 100 * pload_avg / pin_avg
let pout_uw = 1e6 * pload_avg

* Find the largest voltage across a power device
* Each pair of terminals is read both ways, so a drain driven below VSS or above VSTORE counts as well.
let across_mp1_ds = abs(v(VSTORE) - v(INP))
let across_mp1_gs = abs(v(VSTORE) - v(INN))
let across_mp1_gd = abs(v(INN) - v(INP))
let across_mp2_ds = abs(v(VSTORE) - v(INN))
let across_mp2_gs = abs(v(VSTORE) - v(INP))
let across_mn1_ds = abs(v(INP))
let across_mn1_dg = abs(v(INP) - v(xtop.xcore.GATE1))
let across_mn2_ds = abs(v(INN))
let across_mn2_dg = abs(v(INN) - v(xtop.xcore.GATE2))
let peak_v = -1
let peak_one = -1
foreach pair across_mp1_ds across_mp1_gs across_mp1_gd across_mp2_ds across_mp2_gs across_mn1_ds across_mn1_dg across_mn2_ds across_mn2_dg
  let peak_one = -1
  meas tran peak_one max $pair from=2.5m to=7.5m
  echo "efficiency: $pair peaks at $&peak_one V"
  if peak_one > peak_v
    let peak_v = peak_one
  end
end
if peak_v > 0
  echo "peak_v = $&peak_v"
end

* Count the turn-ons of each switch in the cycle
* A gate still falling through mid-rail when its drain snaps up is lifted a few tens of mV by the switch's own
* gate-drain capacitance, which is no new turn-on. A gate therefore counts once it rises above half VSTORE, and
* again only after it has fallen below a quarter. Each rise above half is taken in turn, and it counts if a point
* below a quarter lies between it and the rise before.
* Running sums are trapezoids of integ over the point index, which are exact on 0/1 vectors.
let npoints = length(time)
let index = vector(npoints)
let inside = (time ge 2.5m) * (time lt 7.5m)
let inside_next = inside[1,npoints-1]
let ons = vector(2) * 0
let store = v(VSTORE)
let side = 0
while side < 2
  if side eq 0
    let gate = v(xtop.xcore.GATE1)
  else
    let gate = v(xtop.xcore.GATE2)
  end
  let high = gate gt store / 2
  let low = gate lt store / 4
  let rise = high[1,npoints-1] * (1 - high[0,npoints-2])
  setscale index
  let low_sum = integ(low)
  let rise_sum = integ(rise)
  setscale time
  let low_sum = low_sum + (low[0] + low) / 2
  let low_next = low_sum[1,npoints-1]
  let rise_sum = rise_sum + (rise[0] + rise) / 2 + high[0]
  let rises = rise_sum[npoints-2]
  let ons[side] = high[0] * inside[0]
  let lows_before = -1
  let rank = 1
  while rank < rises + 0.5
    let pick = rise * (abs(rise_sum - rank) lt 0.5)
    let lows = vecmax(pick * low_next)
    if lows > lows_before + 0.5
      let ons[side] = ons[side] + vecmax(pick * inside_next)
    end
    let lows_before = lows
    let rank = rank + 1
  end
  let side = side + 1
end

* Keep the count furthest from one
let ons1 = ons[0]
let ons2 = ons[1]
echo "efficiency: $&ons1 turn-ons of MN1, $&ons2 of MN2"
let ons_per_cycle = ons1
if abs(ons2 - 1) > abs(ons1 - 1)
  let ons_per_cycle = ons2
end

* Print only what was measured
if pin_avg > 0
  echo "eta_pct = $&eta_pct"
  echo "pout_uw = $&pout_uw"
else
  echo "no input power was measured"
end
* A stress run that found no sense device gives no figure
if $stressed > $shifted
  echo "efficiency: no sense device was found to shift"
else
  echo "ons_per_cycle = $&ons_per_cycle"
end
.endc

.end
