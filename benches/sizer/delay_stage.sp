* ---------------------------------------------------------------------------
* delay_stage.sp   rise and fall delay of the top's delay cell
* ---------------------------------------------------------------------------
* The sizer puts the model header of one corner, the delay cell's netlist
* and three instances of it, from tap0 through tap1 and tap2 to tap3,
* ahead of this file. tap0 is driven by a pulse, the first cell shapes
* the edge, the second is measured and the third is its load. Delays run
* from the input's crossing of VDD/2 to the output's. Prints stage_rise
* and stage_fall in s.
* ---------------------------------------------------------------------------

.param t_start = 1n
.param t_edge  = 200p
.param t_high  = 40n
.csparam half_supply = {vdd/2}

VDD  vdd  0 {vdd}
VIN  tap0 0 pulse(0 {vdd} {t_start} {t_edge} {t_edge} {t_high} {2 * t_high})

.control
set noaskquit
set num_threads=1
set half = "$&half_supply"

tran 20p 85n

meas tran input_half_rise when v(tap1) = $half rise = 1
meas tran output_half_rise when v(tap2) = $half rise = 1
meas tran input_half_fall when v(tap1) = $half fall = 1
meas tran output_half_fall when v(tap2) = $half fall = 1
let stage_rise = output_half_rise - input_half_rise
let stage_fall = output_half_fall - input_half_fall
print stage_rise stage_fall
.endc

.end
