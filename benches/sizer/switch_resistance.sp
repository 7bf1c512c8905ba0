* ---------------------------------------------------------------------------
* switch_resistance.sp   on-resistance of the rail and VCM switches
* ---------------------------------------------------------------------------
* The sizer puts the model header of one corner and the generated switches
* ahead of this file. The rail switch to VSS sits where its step ends, with
* its gate at VDD as its driver leaves it, its source and bulk at VSS, and
* 10 mV across it, at every width of the grid. Two VCM switches of the
* probe width, gates at VDD and bulks at VSS, carry current from a plate
* x above VCM into VCM (side p) and from VCM into a plate x below it
* (side n), for x from 0 to 0.5 V in steps of 1 mV. The imaginary part of
* the plate's admittance at VCM gives the switch's capacitance from the
* plate to the fixed nodes, whatever its channel conducts.
* ---------------------------------------------------------------------------

.param drain_volts = 10m
.csparam drain = {drain_volts}

.csparam supply = {vdd}

VDRAIN hand_drain 0 {drain_volts}
VGATE  hand_gate  0 {vdd}
VCM    vcm        0 {vdd / 2}
VABOVE hand_above 0 {vdd / 2} ac 1
VBELOW hand_below 0 {vdd / 2}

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
  reset
  op
  let ron = drain / abs(i(vdrain))
  echo "hand_{$i}_w = $width"
  echo "hand_{$i}_ron = $&ron"
  destroy all
  let index = index + 1
end

* VCM switch capacitance on its plate at VCM, and currents against x
setplot const
ac lin 1 1meg 1meg
let capacitance = abs(imag(i(vabove))) / (2 * pi * 1e6)
echo "hand_hold_probe_c = $&capacitance"
destroy all
setplot const
let middle = supply / 2
let top = supply / 2 + 0.5
let bottom = supply / 2 - 0.5
echo "hand_hold_probe_w = $&probe_w"
dc vabove $&middle $&top 1m
let amps = abs(i(vabove))
let count = length(amps)
let k = 0
while k < count
  set point = "$&k"
  let value = amps[$point]
  echo "hand_hold_p_{$point} = $&value"
  let k = k + 1
end
destroy all
setplot const
dc vbelow $&bottom $&middle 1m
let amps = abs(i(vbelow))
let count = length(amps)
let k = 0
while k < count
  let x = count - 1 - k
  set point = "$&k"
  set millivolts = "$&x"
  let value = amps[$point]
  echo "hand_hold_n_{$millivolts} = $&value"
  let k = k + 1
end
.endc

.end
