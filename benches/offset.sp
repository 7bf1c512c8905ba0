* offset.sp   comparator trip point by bisection
* ---------------------------------------------------------------------------
* The comparator alone, with its inputs at VCM. Each trial holds the
* differential input steady while the clock is low, so the input has settled
* before the decision, then reads OUTP at the end of the evaluate phase. The
* search window of 16 LSB, centred on zero, is first checked to bracket the
* trip point, and a window that does not bracket it voids the run.
* ---------------------------------------------------------------------------

.param vcm    = {vdd/2}
.param vdiff  = 0

VDD   VDD   0  {vdd}
VSS   VSS   0  0
VINP  INP   0  {vcm + vdiff/2}
VINN  INN   0  {vcm - vdiff/2}
VCLK  CLK   0  pulse(0 {vdd} 4n 50p 50p 4n 10n)

XDUT  CLK INP INN OUTP OUTN VALID VDD VSS sar8_comparator

COUTP OUTP  0  5f
COUTN OUTN  0  5f
CVAL  VALID 0  5f

.control
set noaskquit
set num_threads=1

* Vectors live in the plot of the last analysis, so the search state is kept
* in shell variables between the transients.
let supply = @VDD[dc]
let lsb    = 2 * supply / 256
let edge   = 8 * lsb
set supply = "$&supply"
set lsb    = "$&lsb"
set low    = "-$&edge"
set high   = "$&edge"

* bracket check at both ends, the first transient timed for the CI budget
alterparam vdiff = $low
reset
tran 10p 8n
let out = v(OUTP)[length(v(OUTP)) - 1] gt $supply / 2
set out_low = "$&out"
rusage trantime tranpoints
destroy all

alterparam vdiff = $high
reset
tran 10p 8n
let out = v(OUTP)[length(v(OUTP)) - 1] gt $supply / 2
set out_high = "$&out"
destroy all

if $out_low = $out_high
  echo "offset bench: the window of 16 LSB does not bracket the trip point"
  quit 1
end

* bisection
repeat 16
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vdiff = $middle
  reset
  tran 10p 8n
  let out = v(OUTP)[length(v(OUTP)) - 1] gt $supply / 2
  if out = $out_high
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy all
end

let trip_mv    = 500 * ($low + $high)
let offset_lsb = abs(($low + $high) / 2) / $lsb
print trip_mv
print offset_lsb
.endc

.end
