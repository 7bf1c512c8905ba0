* ---------------------------------------------------------------------------
* comparator_noise.sp   input-pair noise and comparator timing at one corner
* ---------------------------------------------------------------------------
* The sizer puts the corner's model header, the comparator netlist and the
* subcircuit noise_pair ahead of this file. noise_pair holds the tail and
* input pair devices as the netlist draws them, so a candidate netlist is
* measured at its own sizes. The sizer also types out the noise sweep and
* the loop that prints its spectrum at the marked line.
*
* Static bench, the pair at the start of evaluation: tail gate at VDD, pair
* gates at VCM with the differential source VIN split by noiseless E
* sources, both drains held at VDD by 0 V sources. HOUT turns the
* differential drain current into a voltage of 1 V per A, so the .noise
* output is the current noise of the pair and the tail, and its gain is the
* transconductance of one pair device.
*
* Transient: the whole comparator, one evaluation from reset, at inputs of
* 0.5 and 0.01 LSB. The integration time runs from the CLK edge to the
* moment the common mode of the latch nodes has fallen 50 mV from VDD, and
* the decision time from the CLK edge to VALID at VDD/2.
*
* Prints pair_id, and for each input its decision time, the level of OUTP
* at the end and its integration time (decision_half, outp_half,
* integration_half and so on), then spectrum_points and one line a
* frequency:
*
*   spectrum INDEX FREQUENCY ONOISE INOISE
*
* with the output noise in A/sqrt(Hz) and the input noise in V/sqrt(Hz).
* ---------------------------------------------------------------------------

.csparam half_supply = {vdd/2}
.csparam latch_level = {vdd - 0.05}
.csparam input_half      = {0.5 * 2 * vdd / 256}
.csparam input_hundredth = {0.01 * 2 * vdd / 256}

VDD   VDD      0        {vdd}
VSS   VSS      0        0
VCM   cm       0        {vdd/2}

* static pair
VIN   vin      0        dc 0 ac 1
EP    pair_inp cm       vin 0  0.5
EN    pair_inn cm       vin 0 -0.5
VXN   VDD      pair_xn  0
VXP   VDD      pair_xp  0
XPAIR VDD pair_inp pair_inn pair_xn pair_xp VSS noise_pair
HOUT  out      0        poly(2) VXN VXP 0 1 -1

* comparator
VCD   cd       0        dc 0
ECP   INP      cm       cd 0  0.5
ECN   INN      cm       cd 0 -0.5
VCLK  CLK      0        pulse(0 {vdd} 0.5n 50p 50p 4.5n 10n)
XDUT  CLK INP INN OUTP OUTN VALID VDD VSS sar8_comparator
COUTP OUTP     0        5f
COUTN OUTN     0        5f
CVAL  VALID    0        5f

.control
set noaskquit
set num_threads=1
set half = "$&half_supply"
set latch = "$&latch_level"

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------

op
let pair_id = i(vxn)
print pair_id
destroy all

* ---------------------------------------------------------------------------
* Integration and decision times
* ---------------------------------------------------------------------------

foreach name half hundredth
  let input = input_{$name}
  set input = "$&input"
  alter vcd dc = $input
  tran 2p 5n
  meas tran clock_edge when v(clk) = $half rise = 1
  meas tran valid_edge when v(valid) = $half rise = 1
  let decision_{$name} = valid_edge - clock_edge
  print decision_{$name}
  let outp_{$name} = v(outp)[length(time) - 1]
  print outp_{$name}
  let latch_common = (v(xdut.latn) + v(xdut.latp)) / 2
  meas tran latch_start when latch_common = $latch fall = 1
  let integration_{$name} = latch_start - clock_edge
  print integration_{$name}
  destroy all
end

* ---------------------------------------------------------------------------
* Noise of the static pair
* ---------------------------------------------------------------------------

* @spectrum
.endc

.end
