* ---------------------------------------------------------------------------
* sample_gate.sp   gate capacitance per width of the switch NMOS
* ---------------------------------------------------------------------------
* The sizer puts the model header of one corner and the generated probe
* device ahead of this file. The probe is an NMOS of probe_width at the
* switch length, its gate at VDD over source, drain and bulk at VSS, the
* state of a switch that tracks. Its gate capacitance is the imaginary
* part of the gate source's current over 2 pi f at 1 MHz, per um of width.
* ---------------------------------------------------------------------------

VGATE gate_probe 0 dc {vdd} ac 1

.control
set noaskquit
set num_threads=1
ac lin 1 1meg 1meg
let gate_cap = abs(imag(i(vgate))) / (2 * pi * 1e6) / probe_width
echo "gate_cap = $&gate_cap"
.endc

.end
