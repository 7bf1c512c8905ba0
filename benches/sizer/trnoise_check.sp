* ---------------------------------------------------------------------------
* trnoise_check.sp   trnoise source on the linearised pair at one corner
* ---------------------------------------------------------------------------
* The sizer puts the corner's model header, the subcircuit noise_pair (the
* tail and input pair as drawn) and the source and window constants ahead
* of this file, and types out the noise sweep at the marked line.
*
* The static pair of comparator_noise.sp, with the trnoise source of the
* corner in VIN. The transient runs window_stop, one window more than the
* check needs, and the differential drain current is averaged over
* consecutive windows of T_int. The first window, where the source starts
* from zero, is dropped. .noise of the same bench follows, so the check
* reads the pair's noise and gain from the same log.
*
* Prints noise_rms, noise_step, window, window_count and window_rms (A),
* then the spectrum as comparator_noise.sp does.
* ---------------------------------------------------------------------------

VDD   VDD      0        {vdd}
VSS   VSS      0        0
VCM   cm       0        {vdd/2}

VIN   vin      0        dc 0 ac 1 trnoise({noise_rms} {noise_step} 0 0)
EP    pair_inp cm       vin 0  0.5
EN    pair_inn cm       vin 0 -0.5
VXN   VDD      pair_xn  0
VXP   VDD      pair_xp  0
XPAIR VDD pair_inp pair_inn pair_xn pair_xp VSS noise_pair
HOUT  out      0        poly(2) VXN VXP 0 1 -1

.control
set noaskquit
set num_threads=1
print noise_rms noise_step window

* ---------------------------------------------------------------------------
* Window means of the transient
* ---------------------------------------------------------------------------

set window = "$&window"
set window_stop = "$&window_stop"
set noise_step = "$&noise_step"
tran $window $window_stop 0 $noise_step
let charge = integ(v(out))
linearize charge
let edges = length(charge)
let means = (charge[2, edges - 1] - charge[1, edges - 2]) / window
let window_count = length(means)
let centred = means - mean(means)
let window_rms = sqrt(mean(centred * centred))
print window_count window_rms
destroy all

* ---------------------------------------------------------------------------
* Noise of the static pair
* ---------------------------------------------------------------------------

* @spectrum
.endc

.end
