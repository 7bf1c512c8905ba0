* array.sp   capacitances of both capacitor arrays of sar8
* ---------------------------------------------------------------------------
* shoal::array puts the model header, the netlist of sar8, the kit's cells,
* any top-plate wiring and the nodesets of a settling run ahead of this
* body. The settling run is this body with its own control block, a
* transient from zero that leaves the logic in a steady state, without
* which SG13G2 finds no operating point. Each AC run solves its own
* operating point, starting from the nodesets.
*
* Every top plate and bottom plate is held at VDD/2 by its own source, so
* the state of the logic changes only the capacitance of the switches. One AC
* run drives one net at 1 V and 1 MHz with every other source at 0 V, and
* each source's current is j w C of what it holds against the driven net.
* A source's current flows into its + node, so a driven source reads
* negative. The real parts, the conductance of the switches that are on,
* are left unused.
*
* With a top plate driven, each bottom-plate source of that side reads its
* group's capacitance to the top plate, and the top-plate source reads the
* total. With a bottom plate driven, its own current, less the part that
* reaches the top-plate source, is the bottom plate's capacitance to
* everything else.
*
* CLK is low, so the converter holds and the input switches are open. A
* source on a net that the netlist lacks makes a new, empty node and reads
* zero, which the reader rejects.
* ---------------------------------------------------------------------------

Xdut     vinp vinn clk d7 d6 d5 d4 d3 d2 d1 d0 done vref vcm vdd 0 sar8

VDD      vdd          0  {vdd}
VREF     vref         0  {vdd}
VCM      vcm          0  {vdd/2}
VCLK     clk          0  0
VINP     vinp         0  {vdd/2}
VINN     vinn         0  {vdd/2}

* top plates
Vtop_p   xdut.top_p   0  dc {vdd/2} ac 0
Vtop_n   xdut.top_n   0  dc {vdd/2} ac 0

* bottom plates, side p
Vbp_a    xdut.bp_a    0  dc {vdd/2} ac 0
Vbp_b    xdut.bp_b    0  dc {vdd/2} ac 0
Vbp_c    xdut.bp_c    0  dc {vdd/2} ac 0
Vbp_c4   xdut.bp_c4   0  dc {vdd/2} ac 0
Vbp_c3   xdut.bp_c3   0  dc {vdd/2} ac 0
Vbp_c2   xdut.bp_c2   0  dc {vdd/2} ac 0
Vbp_c1   xdut.bp_c1   0  dc {vdd/2} ac 0
Vbp_c0   xdut.bp_c0   0  dc {vdd/2} ac 0
Vbp_t    xdut.bp_t    0  dc {vdd/2} ac 0

* bottom plates, side n
Vbn_a    xdut.bn_a    0  dc {vdd/2} ac 0
Vbn_b    xdut.bn_b    0  dc {vdd/2} ac 0
Vbn_c    xdut.bn_c    0  dc {vdd/2} ac 0
Vbn_c4   xdut.bn_c4   0  dc {vdd/2} ac 0
Vbn_c3   xdut.bn_c3   0  dc {vdd/2} ac 0
Vbn_c2   xdut.bn_c2   0  dc {vdd/2} ac 0
Vbn_c1   xdut.bn_c1   0  dc {vdd/2} ac 0
Vbn_c0   xdut.bn_c0   0  dc {vdd/2} ac 0
Vbn_t    xdut.bn_t    0  dc {vdd/2} ac 0

.control
set noaskquit
set num_threads=1

op

* side p, top plate
alter vtop_p acmag=1
ac lin 1 1e6 1e6
foreach group a b c c4 c3 c2 c1 c0 t
  let top_p_$group = imag(i(vbp_$group)) / (2 * pi * 1e6)
  print top_p_$group
end
let total_p = -imag(i(vtop_p)) / (2 * pi * 1e6)
print total_p
alter vtop_p acmag=0

* side p, bottom plates
foreach group a b c c4 c3 c2 c1 c0 t
  alter vbp_$group acmag=1
  ac lin 1 1e6 1e6
  let bottom_p_$group = -imag(i(vbp_$group) + i(vtop_p)) / (2 * pi * 1e6)
  print bottom_p_$group
  alter vbp_$group acmag=0
end

* side n, top plate
alter vtop_n acmag=1
ac lin 1 1e6 1e6
foreach group a b c c4 c3 c2 c1 c0 t
  let top_n_$group = imag(i(vbn_$group)) / (2 * pi * 1e6)
  print top_n_$group
end
let total_n = -imag(i(vtop_n)) / (2 * pi * 1e6)
print total_n
alter vtop_n acmag=0

* side n, bottom plates
foreach group a b c c4 c3 c2 c1 c0 t
  alter vbn_$group acmag=1
  ac lin 1 1e6 1e6
  let bottom_n_$group = -imag(i(vbn_$group) + i(vtop_n)) / (2 * pi * 1e6)
  print bottom_n_$group
  alter vbn_$group acmag=0
end
.endc

.end
