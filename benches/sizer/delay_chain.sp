* ---------------------------------------------------------------------------
* delay_chain.sp   rise and fall delay of the kit delay cell
* ---------------------------------------------------------------------------
* The sizer puts the model header of one corner, the kit's cell library
* and the generated chain ahead of this file. The chain is chain_length
* delay cells from tap0 to tap<chain_length>, each loaded by the next and
* the last by one more cell, so every cell sees the input of one cell.
* tap0 is driven by an ideal pulse. The measured cell runs from tap
* measured_cell - 1 to tap measured_cell, in the middle of the chain, so
* its input edge is the edge of a delay cell.
*
* Delays run from the input's crossing of VDD/2 to the output's, and the
* transitions from 20 % to 80 % of VDD, the thresholds of the kit's
* Liberty. Prints cell_rise, cell_fall, input_rise, input_fall,
* output_rise and output_fall in s.
* ---------------------------------------------------------------------------

.param t_start = 1n
.param t_edge  = 50p
.param t_high  = 15n
.csparam half_supply = {vdd/2}
.csparam low_level   = {0.2 * vdd}
.csparam high_level  = {0.8 * vdd}

VDD  vdd  0 {vdd}
VIN  tap0 0 pulse(0 {vdd} {t_start} {t_edge} {t_edge} {t_high} {4 * t_high})

.control
set noaskquit
set num_threads=1
set half = "$&half_supply"
set low = "$&low_level"
set high = "$&high_level"
let before = measured_cell - 1
set input = "tap$&before"
let after = measured_cell
set output = "tap$&after"

tran 2p 32n

meas tran input_half_rise when v($input) = $half rise = 1
meas tran output_half_rise when v($output) = $half rise = 1
meas tran input_half_fall when v($input) = $half fall = 1
meas tran output_half_fall when v($output) = $half fall = 1
let cell_rise = output_half_rise - input_half_rise
let cell_fall = output_half_fall - input_half_fall
print cell_rise cell_fall

meas tran input_low_rise when v($input) = $low rise = 1
meas tran input_high_rise when v($input) = $high rise = 1
meas tran input_high_fall when v($input) = $high fall = 1
meas tran input_low_fall when v($input) = $low fall = 1
meas tran output_low_rise when v($output) = $low rise = 1
meas tran output_high_rise when v($output) = $high rise = 1
meas tran output_high_fall when v($output) = $high fall = 1
meas tran output_low_fall when v($output) = $low fall = 1
let input_rise = input_high_rise - input_low_rise
let input_fall = input_low_fall - input_high_fall
let output_rise = output_high_rise - output_low_rise
let output_fall = output_low_fall - output_high_fall
print input_rise input_fall output_rise output_fall
.endc

.end
