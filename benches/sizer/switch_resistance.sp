* ---------------------------------------------------------------------------
* switch_resistance.sp   on-resistance of the rail and VCM switches
* ---------------------------------------------------------------------------
* The sizer puts the model header of one corner and the generated switches
* ahead of this file. The rail switch to VSS sits where its step ends, with
* its gate at VDD as its driver leaves it, its source and bulk at VSS, and
* 10 mV across it. The VCM switch has its source at VCM, its gate at VDD,
* its bulk at VSS and 10 mV across it. One operating point a width of the
* grid.
* ---------------------------------------------------------------------------

.param drain_volts = 10m
.csparam drain = {drain_volts}

VDRAIN hand_drain     0 {drain_volts}
VGATE  hand_gate      0 {vdd}
VCM    vcm            0 {vdd / 2}
VHOLD  hand_vcm_drain 0 {vdd / 2 + drain_volts}

.control
set noaskquit
set num_threads=1
setplot const
let index = 0
while index < sweep_count
  set i = "$&index"
  let width = grid_$i
  set width = "$&width"
  alterparam w_vss = $width
  alterparam w_vcm = $width
  reset
  op
  let ron = drain / abs(i(vdrain))
  let vcm_ron = drain / abs(i(vhold))
  echo "hand_{$i}_w = $width"
  echo "hand_{$i}_ron = $&ron"
  echo "hand_{$i}_vcm_ron = $&vcm_ron"
  destroy all
  let index = index + 1
end
.endc

.end
