BOUND source stopped inside the minimum on-time

.include ../spice/bound_top.spice

.param vpk=1.8
.param vstart=1.5
.param rl=100k
.param after=55u

* Harvester, which the control block stops by taking RUN to 0 V
vrun run 0 dc 1
bharvest hsrc INN v = {vpk} * sin(6.283185307 * 200 * time) * v(run)
rsource hsrc hcoil 2k
rcoil hcoil hl 0.63
lcoil hl INP 5m
vafter afterlevel 0 {after}

* Storage with its load
cstore VSTORE 0 100n
.ic v(VSTORE)={vstart}
rload VSTORE 0 {rl}

* Meter the power stage and the control apart
vpower VSTORE VSTORE_PIN 0
vcontrol VSTORE VDDC_PIN 0

* Static inputs at VDDC levels
ren VDDC_PIN EN 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

xtop INP INN VSTORE_PIN VDDC_PIN 0 EN TRIM1 TRIM0 PGOOD bound_top

.save v(VSTORE) i(vpower) v(xtop.xcore.GATE1) v(afterlevel)

.control
set num_threads=1
echo "source_stop: VSTORE into 100 kOhm, source stopped inside the second conduction, that of MN1"

* Stop at MN1's turn-on in the second half-cycle
* FREE of comparator 1 has then been set by MN2's conduction in the first.
* Steps of 0.2 us resolve the reverse current's ramp. With 2 us steps the returned charge read up to 40 % low and
* moved with the solver's tolerance.
stop when time > 2.5m when v(xtop.xcore.GATE1) > 0.75
tran 2u 4m 0 0.2u
let t_on = time[length(time) - 1]
let after = v(afterlevel)[0]
delete all

* Stop the source
let t_cut = 4m
if t_on < 3.9m
  let t_cut = t_on + after
  stop when time > $&t_cut
  resume
  delete all
  alter vrun dc = 0
  let t_cut = time[length(time) - 1]
end

* Run until GATE1 has fallen, then while the coil's current settles through the body diodes
let t_open = 4m
let t_end = 4m
if t_cut < 3.9m
  stop when v(xtop.xcore.GATE1) < 0.3
  resume
  delete all
  let t_open = time[length(time) - 1]
end
if t_open < 3.9m
  let t_end = t_open + 20u
  stop when time > $&t_end
  resume
end

* Take the charge that VSTORE drives back into the power stage after the cut
let back = i(vpower) * (i(vpower) gt 0)
let returned = -1
let store_cut = -1
if t_cut < 3.9m
  meas tran returned integ back from=$&t_cut to=$&t_end
  meas tran store_cut find v(VSTORE) at=$&t_cut
end
let returned_nc = 1e9 * returned
let open_us = 1e6 * (t_open - t_cut)

* Print only what was measured
* A gate that never fell leaves the charge cut short at the end of the run, so nothing is printed then.
if returned > -1
  if t_open < 3.9m
    echo "source_stop: VSTORE $&store_cut V at the cut, GATE1 fell $&open_us us after it"
    echo "returned_nc = $&returned_nc"
    echo "open_us = $&open_us"
  else
    echo "source_stop: GATE1 was still high at the end of the run"
  end
else
  echo "source_stop: MN1 did not turn on, so nothing was measured"
end
.endc

.end
