* ---------------------------------------------------------------------------
* sample_resistance.sp   on-resistance of the bootstrapped switch
* ---------------------------------------------------------------------------
* The sizer puts the model header of one corner and the netlist of the
* switch cell ahead of this file, with one instance of the cell. VIN sits
* at one level of the input range, TOP 10 mV from it towards mid-rail,
* and BOT at the level. The operating point is taken in hold, CLK rises
* at t_rise and the track phase runs for the track time, so the gate is
* bootstrapped as in the converter. The on-resistance is the drop over
* the current into TOP at the end of the track phase. Levels run from VSS
* to VDD in level_count equal steps, and the bench prints each level, its
* on-resistance and the gate's boost over VIN.
* ---------------------------------------------------------------------------

.param t_rise = 2n
.param t_edge = 100p
.param level  = 0
.param drop   = 10m
.csparam supply     = {vdd}
.csparam drop_volts = {drop}

VDD  vdd 0 {vdd}
VCLK clk 0 pwl(0 0 {t_rise} 0 {t_rise + t_edge} {vdd})
VIN  vin 0 {level}
VTOP top 0 {level < vdd / 2 ? level + drop : level - drop}
VBOT bot 0 {level}

* The trapezoidal rule rings in the currents of the boosted nodes, by
* microamps at the end of a track phase, so these runs integrate by Gear.
.options method=gear

.control
set noaskquit
set num_threads=1
set noinit
set t_step = "$&t_step"
set t_stop = "$&t_stop"
echo "resistance_w = $&switch_width"

let index = 0
while index < level_count
  set i = "$&index"
  let level = supply * index / (level_count - 1)
  set level = "$&level"
  alterparam level = $level
  reset
  tran $t_step $t_stop
  let last = length(time) - 1
  set last = "$&last"
  let ron = drop_volts / abs(i(vtop)[$last])
  let boost = v(xsample.gate)[$last] - v(vin)[$last]
  echo "resistance_{$i}_level = $level"
  echo "resistance_{$i}_ron = $&ron"
  echo "resistance_{$i}_boost = $&boost"
  destroy all
  let index = index + 1
end
.endc

.end
