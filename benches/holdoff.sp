BOUND hold-off through the comparators

.include ../spice/bound_top.spice

.param vdd=1.5

* Supplies
* Both pass 1.3 V before settling at the corner's supply, so that the power-on detector is up even where its
* rising threshold lies above 1.1 V
vstore VSTORE 0 pwl(0 0 50u 1.3 150u 1.3 200u {vdd})
vddc VDDC 0 pwl(0 0 50u 1.3 150u 1.3 200u {vdd})

* Static inputs at VDDC levels
ren VDDC EN 1k
rtrim1 0 TRIM1 1k
rtrim0 0 TRIM0 1k

* Drive both switch drains through 1 ohm
* A drain at -50 mV turns its switch on, +20 mV turns it off after the minimum on-time, and a high drain frees
* the comparator for its next turn-on, as the other half of the bridge would. INP falls some 40 us after GATE2,
* inside its hold-off, so MN1 must wait for the hold-off to end. The last pair overlaps, so the hold-off must be
* timed from the later fall.
vinp inp_drive 0 pwl(0 0 50u 1.3 150u 1.3 200u {vdd} 650u {vdd} 651u -50m 1700u -50m 1701u 20m 1750u 20m 1751u {vdd}
+ 2500u {vdd} 2501u -50m 2800u -50m 2801u 20m 2850u 20m 2851u {vdd})
vinn inn_drive 0 pwl(0 0 50u 1.3 150u 1.3 200u {vdd} 300u {vdd} 301u -50m 600u -50m 601u 20m 650u 20m 651u {vdd}
+ 2600u {vdd} 2601u -50m 3000u -50m 3001u 20m 3050u 20m 3051u {vdd})
rinp inp_drive INP 1
rinn inn_drive INN 1

xtop INP INN VSTORE VDDC 0 EN TRIM1 TRIM0 PGOOD bound_top

.save v(VDDC) v(xtop.xcore.GATE1) v(xtop.xcore.GATE2) v(xtop.xcore.HOLD)
.tran 1u 4m 0 1u

.control
set num_threads=1
echo "holdoff: MN2, then MN1 asked to turn on inside its hold-off, then both overlapping, each gate driven through its comparator"
run
let half = v(VDDC)[length(time) - 1] / 2

* Preset every time, so that a failed measure prints nothing
let fall1 = -1
let fall2 = -1
let fall3 = -1
let end1 = -1
let end2 = -1
let end3 = -1
let hold_end = -1

* Time the hold after GATE2 falls alone
meas tran fall2 when v(xtop.xcore.GATE2)=$&half fall=1
meas tran end2 when v(xtop.xcore.HOLD)=$&half fall=1 td=610u

* Time MN1's turn-on against GATE2's fall
let rise1 = -1
meas tran rise1 when v(xtop.xcore.GATE1)=$&half rise=1

* Time the hold after GATE1 falls alone
meas tran fall1 when v(xtop.xcore.GATE1)=$&half fall=1
meas tran end1 when v(xtop.xcore.HOLD)=$&half fall=1 td=1710u

* Time the hold after the later of two overlapping gates
let fall_first = -1
meas tran fall_first when v(xtop.xcore.GATE1)=$&half fall=2
meas tran fall3 when v(xtop.xcore.GATE2)=$&half fall=2
meas tran end3 when v(xtop.xcore.HOLD)=$&half fall=1 td=3010u

* Check that the earlier fall of the pair started no hold-off
let hold_overlap_v = -1
meas tran hold_overlap_v max v(xtop.xcore.HOLD) from=2810u to=2990u
echo "holdoff: HOLD reaches $&hold_overlap_v V while GATE2 is still on"

* Read HOLD long after the last gate fell
meas tran hold_end find v(xtop.xcore.HOLD) at=4m

* Print only what was measured
if fall1 > 0
  if fall2 > 0
    if end1 > fall1
      if end2 > fall2
        let hold1 = (end1 - fall1) * 1e6
        let hold2 = (end2 - fall2) * 1e6
        let hold_us = min(hold1, hold2)
        let hold_max_us = max(hold1, hold2)
        echo "holdoff: $&hold2 us after GATE2, $&hold1 us after GATE1"
        echo "hold_us = $&hold_us"
        echo "hold_max_us = $&hold_max_us"
      end
    end
  end
end
if fall2 > 0
  if rise1 > fall2
    let blocked_us = (rise1 - fall2) * 1e6
    echo "blocked_us = $&blocked_us"
  end
end
if fall_first > 0
  if fall3 > fall_first
    if end3 > fall3
      let hold_retrigger_us = (end3 - fall3) * 1e6
      echo "hold_retrigger_us = $&hold_retrigger_us"
    end
  end
end
if hold_end > -1
  echo "hold_end_v = $&hold_end"
end
.endc

.end
