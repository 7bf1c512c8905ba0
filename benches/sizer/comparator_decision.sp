* ---------------------------------------------------------------------------
* comparator_decision.sp   decision probability under a trnoise source
* ---------------------------------------------------------------------------
* The sizer puts the model header of the typical corner, the comparator
* netlist, the trnoise source constants, the clock and the list of inputs
* ahead of this file.
*
* The comparator runs from reset with CLK clocked at sample_period, and
* the trnoise source of the corner in series with INP. Each static
* differential input runs sample_count decisions in its own transient, all
* in one ngspice run. OUTP and VALID are read where each evaluate phase
* ends, at sample_first and every period after, by linearize at the
* clock period.
*
* Prints for each input K decision_K_input (V), decision_K_count,
* decision_K_high (OUTP high) and decision_K_resolved (VALID high).
* ---------------------------------------------------------------------------

.csparam half_supply = {vdd/2}

VDD    VDD      0        {vdd}
VSS    VSS      0        0
VCM    cm       0        {vdd/2}
VD     vd       0        dc 0
EP     inp_s    cm       vd 0  0.5
EN     INN      cm       vd 0 -0.5
VNOISE INP      inp_s    dc 0 trnoise({noise_rms} {noise_step} 0 0)
VCLK   CLK      0        pulse(0 {vdd} {clock_delay} {clock_edge} {clock_edge}
+                        {clock_evaluate - clock_edge} {clock_evaluate + clock_reset})
XDUT   CLK INP INN OUTP OUTN VALID VDD VSS sar8_comparator
COUTP  OUTP     0        5f
COUTN  OUTN     0        5f
CVAL   VALID    0        5f

.control
set noaskquit
set num_threads=1
set period = "$&sample_period"
set first = "$&sample_first"
set last = "$&sample_last"
set step = "$&noise_step"

setplot const
let index = 0
while index < input_count
  set i = "$&index"
  let input = input_$i
  set input = "$&input"
  alter vd dc = $input
  tran $period $last $first $step
  linearize v(outp) v(valid)
  let decisions = length(time)
  let high = mean(v(outp) gt half_supply) * decisions
  let resolved = mean(v(valid) gt half_supply) * decisions
  echo "decision_{$i}_input = $input"
  echo "decision_{$i}_count = $&decisions"
  echo "decision_{$i}_high = $&high"
  echo "decision_{$i}_resolved = $&resolved"
  destroy all
  let index = index + 1
end
.endc

.end
