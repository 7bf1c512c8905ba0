* ---------------------------------------------------------------------------
* sample_settle.sp   input settling of the bootstrapped switches
* ---------------------------------------------------------------------------
* The sizer puts the model header of one corner, the netlist of the
* switch cell at one width and the generated array ahead of this file.
* Each side has its switch cell, every unit as its own kit capacitor, the
* padding, the rest of Cp as a plain capacitor, and the k bottom-sampled
* units between the top plate and BOT with their share to ground. The
* other bottom plates sit on VCM.
*
* The operating point is taken in hold (CLK low), so the boot capacitors
* start charged. Ideal switches of the model 'hold' keep both top plates
* and both BOT nodes at VCM, as a conversion leaves them, until CLK rises
* at t_rise, and release them with the same edge. With it the inputs step
* to the ends of the full scale, VREF on p and VSS on n, and the track
* phase runs for twice the track time.
*
* The error is the held differential value less the differential input.
* The held value counts the k units' own charge, so
*
*   error = (top - input) + share (top - bot),  share = k Cu / (C - k Cu)
*
* in differential volts, with C the whole top-plate capacitance. The bench
* prints its band of 1/4 LSB (VREF / 512), the settling time from the
* middle of the CLK edge, where the error last enters the band, and the
* error at the end of the window, which the sizer holds to the band.
* ---------------------------------------------------------------------------

.param t_rise = 2n
.param t_edge = 100p
.param vcm    = {vdd/2}
.csparam edge_time = {t_rise + t_edge / 2}
.csparam supply    = {vdd}

VDD  vdd  0  {vdd}
VCM  vcm  0  {vcm}
VCLK clk  0  pwl(0 0 {t_rise} 0 {t_rise + t_edge} {vdd})
VREL release 0 pwl(0 1 {t_rise} 1 {t_rise + t_edge} 0)
VINP inp  0  pwl(0 {vcm} {t_rise} {vcm} {t_rise + t_edge} {vdd})
VINN inn  0  pwl(0 {vcm} {t_rise} {vcm} {t_rise + t_edge} 0)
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
echo "settle_unit_cap = $&unit_cap"
echo "settle_pad_cap = $&pad_cap"
echo "settle_share = $&share"
set share = "$&share"
destroy all

* ---------------------------------------------------------------------------
* Track phase
* ---------------------------------------------------------------------------

set t_step = "$&t_step"
set t_stop = "$&t_stop"
tran $t_step $t_stop
echo "settle_w = $&switch_width"

let input = v(inp) - v(inn)
let top = v(tp) - v(tn)
let bottom = v(bp) - v(bn)
let error = abs(top - input + $share * (top - bottom))
let band = supply / 512
let last = length(time) - 1
set last = "$&last"
let step = input[$last] - top[0]
echo "settle_step = $&step"
let boost_p = v(xsample_p.gate)[$last] - v(inp)[$last]
let boost_n = v(xsample_n.gate)[$last] - v(inn)[$last]
echo "settle_boost_p = $&boost_p"
echo "settle_boost_n = $&boost_n"

* last sample outside the band, then the crossing after it
let outside = error gt band
let samples = vector(length(time))
let after = vecmax(samples * outside)
let final = error[$last]
echo "settle_band = $&band"
echo "settle_final = $&final"
if after = $last
  let settle = time[$last] - edge_time
else
  set after = "$&after"
  let next = after + 1
  set next = "$&next"
  let fraction = (error[$after] - band) / (error[$after] - error[$next])
  let settle = time[$after] + fraction * (time[$next] - time[$after]) - edge_time
end
echo "settle_ts = $&settle"
.endc

.end
