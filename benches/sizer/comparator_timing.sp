* ---------------------------------------------------------------------------
* comparator_timing.sp   decision and reset times of the comparator
* ---------------------------------------------------------------------------
* The sizer puts the model header of one corner and the comparator netlist
* ahead of this file. The clock, the loads and the time step are those of
* the timing transient of comparator_noise.sp, so the decision times at
* 0.5 and 0.01 LSB repeat that bench's.
*
* One evaluation from reset a differential input, at 1/4, 1/2 and 1/100
* of an LSB. The decision time runs from the rising CLK edge to VALID
* rising through VDD/2, and the reset time from the falling CLK edge to
* VALID falling through VDD/2, both edges taken at VDD/2. The rise time
* of VALID runs from 20 % to 80 % of VDD, the thresholds of the kit's
* Liberty, for the logic that VALID drives.
*
* Prints for each input NAME (quarter, half, hundredth) decision_NAME,
* reset_NAME and valid_rise_NAME in s, and outp_NAME, the level of OUTP
* in V just before CLK falls.
* ---------------------------------------------------------------------------

.param t_delay = 0.5n
.param t_edge  = 50p
.param t_high  = 4.5n
.csparam half_supply     = {vdd/2}
.csparam low_level       = {0.2 * vdd}
.csparam high_level      = {0.8 * vdd}
.csparam outp_time       = {t_delay + t_edge + t_high - 0.1n}
.csparam input_quarter   = {0.25 * 2 * vdd / 256}
.csparam input_half      = {0.5 * 2 * vdd / 256}
.csparam input_hundredth = {0.01 * 2 * vdd / 256}

VDD   VDD   0  {vdd}
VSS   VSS   0  0
VCM   cm    0  {vdd/2}
VCD   cd    0  dc 0
ECP   INP   cm cd 0  0.5
ECN   INN   cm cd 0 -0.5
VCLK  CLK   0  pulse(0 {vdd} {t_delay} {t_edge} {t_edge} {t_high} 10n)
XDUT  CLK INP INN OUTP OUTN VALID VDD VSS sar8_comparator
COUTP OUTP  0  5f
COUTN OUTN  0  5f
CVAL  VALID 0  5f

.control
set noaskquit
set num_threads=1
set half = "$&half_supply"
set low = "$&low_level"
set high = "$&high_level"
set at = "$&outp_time"

foreach name quarter half hundredth
  let input = input_{$name}
  set input = "$&input"
  alter vcd dc = $input
  tran 2p 7n
  meas tran clock_rise when v(clk) = $half rise = 1
  meas tran clock_fall when v(clk) = $half fall = 1
  meas tran valid_rise_edge when v(valid) = $half rise = 1
  meas tran valid_fall_edge when v(valid) = $half fall = 1
  meas tran valid_low when v(valid) = $low rise = 1
  meas tran valid_high when v(valid) = $high rise = 1
  meas tran outp_level find v(outp) at = $at
  let decision_{$name} = valid_rise_edge - clock_rise
  let reset_{$name} = valid_fall_edge - clock_fall
  let valid_rise_{$name} = valid_high - valid_low
  let outp_{$name} = outp_level
  print decision_{$name} reset_{$name} valid_rise_{$name} outp_{$name}
  destroy all
end
.endc

.end
