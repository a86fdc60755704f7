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
let gate1 = v(xtop.xcore.GATE1)
let gate2 = v(xtop.xcore.GATE2)
let store = v(VSTORE)
let window_start = 2.5m
let window_end = 7.5m
let cycle_origin = 2.5m
let cycles = 1
source $ROOT/benches/count_turn_ons.inc

* Keep the count furthest from one
let ons1 = ons[0]
let ons2 = ons[1]
echo "efficiency: $&ons1 turn-ons of MN1, $&ons2 of MN2"
let ons_per_cycle = ons1
if abs(ons2 - 1) > abs(ons1 - 1)
  let ons_per_cycle = ons2
end

* Print only what was measured
* Below the level at which a diode conducts, both powers are leakage and the control's draw, and their ratio means
* nothing, so only the delivered power is printed.
if pin_avg > 0
  if pload_avg > 0
    echo "eta_pct = $&eta_pct"
  else
    echo "efficiency: no power was delivered, so no efficiency is printed"
  end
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
