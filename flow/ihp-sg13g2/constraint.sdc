# ---------------------------------------------------------------------------
# constraint.sdc   relaxed timing of the asynchronous SAR logic, SG13G2
# ---------------------------------------------------------------------------

# The logic times itself with its delay chains, so nothing here is a
# requirement. Virtual clocks of 1 us give every port a bound without a
# clock tree on CLK or on the decision strobe.
#
# The plate drivers are NOR loops for break-before-make, and the timeout
# joins the compare strobe to the decision. OpenSTA cuts each of these
# 17 loops where it finds it and warns once, which is expected.

create_clock -name clk   -period 1000
create_clock -name valid -period 1000

set_input_delay  0 -clock clk   [get_ports {CLK}]
set_input_delay  0 -clock valid [get_ports {OUTP OUTN VALID}]
set_output_delay 0 -clock clk   [all_outputs]
