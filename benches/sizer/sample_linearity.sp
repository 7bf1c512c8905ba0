* ---------------------------------------------------------------------------
* sample_linearity.sp   held differential value against the input
* ---------------------------------------------------------------------------
* The sizer puts the model header of one corner, the netlist of the
* switch cell and the generated array ahead of this file, the same array
* as the settling bench. The inputs hold one differential level about
* VCM. The operating point is taken in hold with the top plates and BOT
* nodes at VCM, which ideal switches release as CLK rises at t_rise. CLK
* stays high for the track time and falls, and t_read later both switches
* have opened and every plate floats.
*
* The held value counts the k units' own charge, as in the settling
* bench, held = top + share (top - bot) in differential volts. For each of
* level_count levels from -VREF to VREF the bench prints the differential
* input and the held value less the input, at the last sample before CLK
* falls (tracked) and t_read after it (held). The difference keeps its
* digits where the held value itself would lose them.
* ---------------------------------------------------------------------------

.param t_rise = 2n
.param t_edge = 100p
.param t_read = 10n
.param vcm    = {vdd/2}
.param differential = 0
.csparam supply = {vdd}
.csparam t_fall = {t_rise + t_track}
.csparam t_stop = {t_rise + t_track + t_edge + t_read}

VDD  vdd  0  {vdd}
VCM  vcm  0  {vcm}
VCLK clk  0  pwl(0 0 {t_rise} 0 {t_rise + t_edge} {vdd}
+                {t_rise + t_track} {vdd} {t_rise + t_track + t_edge} 0)
VREL release 0 pwl(0 1 {t_rise} 1 {t_rise + t_edge} 0)
VINP inp  0  {vcm + differential / 2}
VINN inn  0  {vcm - differential / 2}
VUNIT unit_probe 0 dc 0 ac 1

Stop_p tp vcm release 0 hold
Stop_n tn vcm release 0 hold
Sbot_p bp vcm release 0 hold
Sbot_n bn vcm release 0 hold
.model hold sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* The trapezoidal rule rings in the currents of the boosted nodes, by
* microamps at the end of a track phase, so these runs integrate by Gear.
.options method=gear

.control
set noaskquit
set num_threads=1
set noinit

* ---------------------------------------------------------------------------
* Capacitances at the corner
* ---------------------------------------------------------------------------

ac lin 1 1meg 1meg
let unit_cap = abs(imag(i(vunit))) / (2 * pi * 1e6)
let pad_cap = 0
if pad_present = 1
  let pad_cap = abs(imag(i(vpad_probe))) / (2 * pi * 1e6)
end
let top_cap = 128 * unit_cap + pad_cap + cp_rest
let share = sampled_units * unit_cap / (top_cap - sampled_units * unit_cap)
echo "linearity_share = $&share"
set share = "$&share"
destroy all

* ---------------------------------------------------------------------------
* Levels
* ---------------------------------------------------------------------------

set t_step = "$&t_step"
set t_stop = "$&t_stop"
echo "linearity_w = $&switch_width"
let index = 0
while index < level_count
  set i = "$&index"
  let differential = supply * (2 * index / (level_count - 1) - 1)
  set differential = "$&differential"
  alterparam differential = $differential
  reset
  tran $t_step $t_stop
  let last = length(time) - 1
  set last = "$&last"
  let samples = vector(length(time))
  let before = vecmax(samples * (time lt t_fall))
  set before = "$&before"
  let top = v(tp) - v(tn)
  let held = top + $share * (top - (v(bp) - v(bn)))
  let input = v(inp)[$last] - v(inn)[$last]
  let tracked = held[$before] - input
  let final = held[$last] - input
  echo "linearity_{$i}_input = $&input"
  echo "linearity_{$i}_tracked = $&tracked"
  echo "linearity_{$i}_held = $&final"
  destroy all
  let index = index + 1
end
.endc

.end
