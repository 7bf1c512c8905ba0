* top_plate.sp   top-plate parasitics and unit capacitance at one corner
* ---------------------------------------------------------------------------
* The sizer puts the corner's model header and the comparator netlist ahead
* of this deck, and types out the unit grid at the two marked lines. Every
* device under test sits behind its own 0 V source, so its capacitance is
* the imaginary part of that source's current over 2 pi f at 1 MHz.
*
* The comparator is held in reset (CLK low), the state in which the top
* plates open and in which the array settles before each compare. Its
* INP carries the top plate of the positive side, with INN at VCM.
*
* The sampling switch is the main NMOS of the bootstrapped input switch,
* off (gate at VSS), with its source on the input at VCM and its drain on
* the top plate. The sizer writes its device and size at the marked line,
* a provisional width on the first pass and then the width that the input
* switch step sized, until the two agree.
* ---------------------------------------------------------------------------

.param vcm    = {vdd/2}

VDD   VDD    0  {vdd}
VSS   VSS    0  0
VCLK  CLK    0  0
VCM   CM     0  {vcm}
VTOP  TOP    0  dc {vcm} ac 1

* comparator input
VSCMP TOP    INP   0
XDUT  CLK INP CM OUTP OUTN VALID VDD VSS sar8_comparator

* sampling switch drain
VSSMP TOP    DRAIN 0
XSMP  DRAIN  VSS   CM  VSS  @switch

* unit grid
* @grid

.control
set noaskquit
set num_threads=1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let c_comparator = imag(i(VSCMP)) / w
let c_switch     = imag(i(VSSMP)) / w
print c_comparator
print c_switch
* @prints
.endc

.end
