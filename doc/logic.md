# sar8_logic datasheet

## 1 Design

sar8_logic is the asynchronous SAR logic of the 8-bit converter. It runs the asymmetric binary search, clocks the comparator, drives the bottom-plate switches of both capacitor arrays and maps the decisions to an offset-binary code. The logic is written once in Verilog (rtl/sar8_logic.v) and built as a macro of kit cells on both kits by the OpenROAD flow, with sky130_fd_sc_hd on SKY130 and sg13g2_stdcell on SG13G2.

Every transistor of the logic is evaluated at every time point of every transistor-level bench, so the logic is written for few transistors. The state is nine flip-flops with reset and seven latches, the short delays are chains of one kit delay cell, the first and loop delays are the top's current-starved delay cells outside the macro, and the asynchronous control and the plate drivers are kit cells instantiated by name through small wrapper modules (rtl/sar8_cells_sky130.v, rtl/sar8_cells_sg13g2.v), so that synthesis keeps their structure. Only the next-state logic of the flip-flops and the code mapping are synthesised.

## 2 Ports

The macro has the following ports.

| Port                | Direction | Description                                                        |
|---------------------|-----------|--------------------------------------------------------------------|
| CLK                 | input     | sample clock, high tracks, the falling edge starts a conversion    |
| OUTP, OUTN          | input     | comparator outputs, OUTP high when the top plate p is above n      |
| VALID               | input     | comparator decision made                                           |
| CMPCLK              | output    | comparator clock, high evaluates                                   |
| SAMPLE              | output    | bootstrapped input switch control, equal to CLK                    |
| FIRST_START         | output    | end of the reset pulse, into the top's first delay                 |
| FIRST_END           | input     | the first delay's output, which fires the sign compare             |
| LOOP_START          | output    | a decision made or timed out, into the top's loop delay            |
| LOOP_END            | input     | the loop delay's output, which resets the comparator and fires the next compare |
| g_UP, g_UPB         | output    | group g to VREF on side p and to VSS on side n, and its complement |
| g_DN, g_DNB         | output    | group g to VSS on side p and to VREF on side n, and its complement |
| g_VCM, g_VCMB       | output    | group g at VCM on both sides, and its complement, which drives the VCM switch; g_VCM is open in the top |
| T_VCM, T_VCMB       | output    | termination unit at VCM, and its complement, as for the groups     |
| D[7:0]              | output    | code, offset binary                                                |
| DONE                | output    | conversion done                                                    |
| VDD, VSS            | supply    | 1.8 V on SKY130, 1.2 V on SG13G2                                   |

The group g is one of A, B, C, C4, C3, C2, C1 and C0. Each switch of the array has its own driver inverter in the top schematic, so each output drives the input of one or two drivers.

The parameters of the module are set from the kit's parameter file by the flow. The top chains dly_first_cells delay cells from FIRST_START to FIRST_END and dly_loop_cells from LOOP_START to LOOP_END.

| Parameter      | Source                | Meaning                                                    |
|----------------|-----------------------|------------------------------------------------------------|
| RESET_LENGTH   | fixed, 3              | delay cells of the reset pulse after the falling edge of CLK |
| TIMEOUT_LENGTH | logic_timeout_length  | delay cells after which an open compare is taken as it stands |
| K              | cdac_k                | bottom-sampled units, which set the sampled groups          |

## 3 Operation

While CLK is high the input is tracked. CMPCLK is low, every group but the bottom-sampled ones rests at VCM, and D and DONE hold the code of the last conversion.

The falling edge of CLK starts a conversion. A reset pulse of three delay cells clears the state, and only then may a plate leave VCM, so the plates never see the state of the last conversion. When the pulse ends, the bottom-sampled groups (T, C0 and C1 for k = 4) return from the input to VCM, and the sign compare fires once the first delay has passed, when that step has settled.

Each rising edge of VALID stores the decision and moves the next group. The loop delay then passes VALID on, and when it arrives CMPCLK falls and the comparator resets. When the falling edge of VALID has passed the loop delay too, CMPCLK rises for the next compare. The DAC therefore settles for two loop delays and the comparator reset, while OUTP stays valid for one loop delay after VALID rises, which is when the latches that store it close. A compare that has not resolved TIMEOUT_LENGTH delay cells after CMPCLK rose is taken as it stands.

The search follows the table below, with s the sign and v the magnitude of the input as a fraction of VREF.

| Compare | Moved before it         | Direction of the move           | Flag set at the decision |
|---------|-------------------------|---------------------------------|--------------------------|
| 1       | none                    |                                 | moved_a                  |
| 2       | A                       | towards s                       | moved_b if above, else moved_c4 |
| 3       | B, when v above 1/4     | towards s                       | moved_c if above, else moved_c4 |
| 4       | C, when v above 1/2     | towards s                       | moved_c4                 |
| next    | C4, then C3 to C0       | OUTP of the decision before it  | moved_c3 to moved_c0, then done |

The direction of every move is the OUTP of the decision that makes it. Plate p goes to VSS and plate n to VREF when OUTP was high, which lowers the residue, and the reverse when it was low. For A, B and C that decision agreed with the sign, so they all move towards s. Region [0, 1/4) takes 7 compares, [1/4, 1/2) takes 8 and [1/2, 1) takes 9.

The code is offset binary. D[7] is the sign. Each latch of a Vcm-based group holds OUTP of the decision that moved it, and once the sign is applied that OUTP is the code bit itself, so D[4] to D[1] are the latches of C3 to C0 and D[0] is the last decision. D[6] and D[5] come from the region, as the table below gives.

| Region of v   | Flags              | D[6]         | D[5]          |
|---------------|--------------------|--------------|---------------|
| [0, 1/4)      | none               | not s        | not s         |
| [1/4, 1/2)    | moved_b            | not s        | s             |
| [1/2, 1)      | moved_b, moved_c   | s            | OUTP of compare 4 |

DONE rises after the last decision, once the comparator has reset and the falling edge of VALID has passed the loop delay, so D has settled one loop delay before. D and DONE hold until the reset pulse that follows the next falling edge of CLK, so a register clocked by DONE, or by the next rising edge of CLK, captures the new code.

## 4 Plate drivers

Each group has one driver block of kit cells for both sides. UP, DN and VCM form a loop of three NOR gates, so a rail output rises only after VCM has fallen, and VCM rises only after both rail outputs have fallen. No two switches of a plate are therefore on together, whichever way the group moves. The block's inverters give the complements that the switch drivers of the other polarity need. The top's VCM switch is a single NMOS whose driver takes VCM_B, so the VCM output itself drives nothing outside the block. A bottom-sampled group's VCM output is also held low while CLK is high and during the reset pulse, while its plate follows the input.

## 5 Delays and loop budget

The logic has two kinds of delay. The reset chain, the timeout chain and the state delay are chains of one kit delay cell inside the macro, sky130_fd_sc_hd__clkdlybuf4s50_1 on SKY130 and sg13g2_dlygate4sd3_1 on SG13G2. SKY130's dlygate4sd3_1 is not used, because the kit's ss models give its slow pfet_01v8_hvt a threshold near -0.1 V, so it runs faster at ss than at tt. The first and loop delays are chains of the top's current-starved delay cell (xschem/sar8_delay.sch), between the ports FIRST_START and FIRST_END and between LOOP_START and LOOP_END. That cell switches a ramp node through a current limited by long devices that are always on, and squares the ramp again with a long restoring inverter, so one slow edge gives about 4 ns at tt. A chain of kit cells of the same delay takes about a dozen cell transitions, each of which a transistor-level bench must follow with its time step (section 9). The sizer's `delays` step sets every length at ss_hot_low and at ss_cold_low and takes the larger (sizer report, section 8).

| Delay   | Rule at each slow corner                                              |
|---------|-----------------------------------------------------------------------|
| first   | dly_first_cells top cell delays cover the settling of the bottom-sampled step |
| loop    | two passes of dly_loop_cells top cells and the comparator reset, less the logic latency, cover the slowest rail step |
| timeout | TIMEOUT_LENGTH kit cell delays outlast a decision at 1/4 LSB, and the chain is no longer than the loop delay |

The lengths of both kits follow, from `tclsh bin/shoal size --kit sky130 --step delays` and `--kit sg13g2` at commit 8ad607f. The reset chain, the timeout chain and the state delay hold the kit cells of the macro.

| Kit    | Reset | Timeout | State | Kit cells | First (top cells) | Loop (top cells) | Transistors in kit cells | Transistors in top cells |
|--------|-------|---------|-------|-----------|-------------------|------------------|--------------------------|--------------------------|
| SKY130 | 3     | 2       | 1     | 6         | 2                 | 1                | 48                       | 36                       |
| SG13G2 | 3     | 2       | 1     | 6         | 2                 | 1                | 48                       | 36                       |

The loop budget at both slow corners is given below in ns. A compare takes the decision at 1/2 LSB, the logic latency from VALID to a switch driver's input, both edges through the loop delay and the comparator reset. The DAC settles in the window from the end of the logic latency to the next compare, which must cover the slowest rail step of the switch step. The first delay is the reset chain and the first delay. With a CLK high time of 500 ns the loop has 300 ns for the first delay and up to nine compares.

| Kit    | Corner      | First delay | Decision | Logic | Loop delay | Reset | DAC window | Slowest DAC step | One compare | First and nine compares |
|--------|-------------|-------------|----------|-------|------------|-------|------------|------------------|-------------|-------------------------|
| SKY130 | ss_hot_low  | 16.95       | 0.52     | 3.25  | 13.75      | 0.39  | 10.89      | 7.39             | 17.90       | 178.1                   |
| SKY130 | ss_cold_low | 13.01       | 0.62     | 3.59  | 11.81      | 0.41  | 8.63       | 7.51             | 16.43       | 160.9                   |
| SG13G2 | ss_hot_low  | 20.02       | 0.64     | 1.98  | 16.23      | 0.52  | 14.78      | 7.95             | 19.37       | 194.4                   |
| SG13G2 | ss_cold_low | 12.16       | 0.66     | 1.98  | 10.91      | 0.49  | 9.42       | 7.01             | 14.03       | 138.5                   |

The top cell's delay is set by a current, so it spreads over the corners more than a kit cell's. Its two edges at ss_hot_low are 5.98 and 7.77 ns on SKY130 and 7.07 and 9.16 ns on SG13G2, and with one cell a pass the DAC window can only move in steps of a whole cell, so the loop keeps 3.4 to 6.8 ns more window than the slowest rail step needs.

The logic latency is the sum of the slow Liberty delays of the cells on the path, each at the slew that the one before it leaves. SG13G2 has no slow Liberty at -40 C, so both of its corners take the one at 125 C. The kit delay cell's delay is simulated at each corner, and at tt the simulation gives 0.82 and 0.77 of the Liberty delay of sky130_fd_sc_hd__clkdlybuf4s50_1 for the rising and falling edge, and 0.97 of that of sg13g2_dlygate4sd3_1 (sizer report, section 8). The top cell has no Liberty. Its delays in a transient of the whole SKY130 top at tt, between LOOP_START and LOOP_END, are 3.82 ns for the rising edge and 2.21 ns for the falling edge, against 3.84 and 4.41 ns in the stage bench (tests/delays.test). In the loop the cell's input stays high for about one delay, so its ramp has not reached the rail when the falling edge comes, and the second pass of each compare is about half as long as the sizer counts it. The stage bench's edges come 40 ns apart and do not show this, so the DAC windows of the table above are about 2 ns too long at tt, and the case is listed as a miss.

## 6 Macro

The OpenROAD flow builds the macro from the RTL on sky130hd and on ihp-sg13g2 (flow/sky130hd/, flow/ihp-sg13g2/), on two cores in about a minute a kit. `make netlist` runs the flow and turns its final netlist, written again from the final database with supply pins, into the subcircuit build/netlist/KIT/sar8_logic.spice of kit cells, with D as D[7] to D[0]. A test compares the subcircuit's instances with the routed DEF of the same run, cell by cell.

The flow is set so that it adds as little as it can. It places no decap cells, only fill cells, buffers no port and runs no timing repair, since the logic is self-timed and its loops are cut by OpenSTA at points of its own choosing. Every cell of the wrappers and every net on them is dont_touch, so that repair neither resizes a cell nor buffers a net of the asynchronous control. Each port's shape is drawn in metal of its net, so that LVS sees every port on a wire.

The macros of both kits are described below, from the flow runs of `make netlist` at commit d82d846. Fill and tap cells hold no transistor of the subcircuit and are not counted. The top's delay cells lie outside the macro.

| Kit    | Cells | Transistors | In kit delay cells | Cell area (um^2) | Core (um^2) | Die (um^2) |
|--------|-------|-------------|--------------------|------------------|-------------|------------|
| SKY130 | 131   | 842         | 48                 | 886              | 1,772       | 2,264      |
| SG13G2 | 128   | 888         | 48                 | 1,506            | 3,012       | 3,825      |

The cells by type follow.

| Cells                         | SKY130 | SG13G2 |
|-------------------------------|--------|--------|
| delay cell                    | 6      | 6      |
| inverter                      | 49     | 48     |
| NOR3                          | 24     | 24     |
| NAND2                         | 20     | 19     |
| flip-flop with reset          | 9      | 9      |
| latch                         | 7      | 7      |
| other gates and ties          | 16     | 15     |

The SKY130 macro is a cell of the SKY130 signoff configuration, so signoff runs DRC in Magic and in the kit's KLayout deck, LVS and extraction on it. The SG13G2 macro is not laid out for sign-off until the next release.

## 7 Logic test

tests/logic.test runs the final netlist of each kit's flow in Icarus Verilog with the kit's cell models and an SDF that OpenSTA writes from the typical Liberty and the flow's extracted parasitics. The kit models carry no delays of their own, and the self-timed loop needs them. The testbench tests/logic/sar8_logic_tb.v holds a behavioural comparator, which decides 0.3 ns after CMPCLK rises and resets 0.2 ns after it falls, and an ideal array that sums the moved groups' units. It converts the centre of every one of the 256 codes, so both signs, with a CLK high time of 500 ns in a period of 1 us.

For each conversion the test requires the following.

| Check                  | Requirement                                                                  |
|------------------------|------------------------------------------------------------------------------|
| code                   | D equals the code exactly                                                    |
| DONE rise              | after the last change of D                                                   |
| DONE fall              | only after the falling edge of CLK, and within 5 ns of it                    |
| hold                   | D at the rise of DONE equals D 1 ns before the next falling edge of CLK     |
| compares               | 7, 8 or 9, as the search table gives for the code                            |
| moves                  | each group, its direction and its compare equal the energy model's sequence |
| break-before-make      | no two of UP, DN and VCM of a group high together                            |
| outputs                | no unknown value after the first conversion                                  |

The Yosys netlist of the RTL takes the same test, and so does the Yosys netlist of each of four copies of the RTL with a deliberate test bug from tests/faults/. Each copy must add failures that the clean netlist does not show. The results follow, from the logic test in `make check` in a fresh clone at commit 695fc34. The test takes a few seconds once the flows have run.

| Netlist                            | SKY130 codes exact | SG13G2 codes exact | Compares 7/8/9 | Failures, SKY130 and SG13G2 |
|------------------------------------|--------------------|--------------------|----------------|-----------------------------|
| final netlist of the flow          | 256                | 256                | 64/64/128      | 0 and 0                     |
| Yosys netlist of the RTL           | 256                | 256                | 64/64/128      | 0 and 0                     |
| D[2] and D[3] swapped              | 128                | 128                | 64/64/128      | 128 and 128                 |
| sign applied the wrong way         | 0                  | 0                  | 64/64/128      | 256 and 256                 |
| DONE cleared at the rising edge of CLK | 256            | 256                | 64/64/128      | 831 and 895                 |
| first compare at 1/2               | 256                | 256                | 0/256/0        | 448 and 448                 |

The first-compare copy moves B and C together at the second compare and then runs in binary order with A decided next, as the Vcm-based scheme does. Its moves equal the energy model's Vcm-based sequence on every code, and the model puts that order at 1.000 of the Vcm-based energy over the sweep's 32 inputs, against 0.846 for the asymmetric search. The patch is kept for the fault of the dac_energy row, which needs the sweep bench.

The test found one race in the first RTL. The flip-flops of the search state decode their next state from OUTP, which the comparator raises together with VALID, so a state clocked by VALID itself could take the old decision. The state clock now comes one delay cell after VALID.

The test runs at the typical Liberty only, and Icarus checks no setup or hold time, so a margin below a flip-flop's setup time would still pass. The timeout is not exercised, since the behavioural comparator always decides.

## 8 First conversions at transistor level

The first draft of the top schematic, xschem/sar8.sch, holds both arrays of kit capacitors with the k bottom-sampled units and the padding, every group's switches with their drivers, both bootstrapped input switches, the comparator and the logic macro's subcircuit. It is typed out by xschem/generate_sar8.tcl for both kits, and `make netlist` writes build/netlist/KIT/sar8.spice. The top-plate wiring is still a capacitor of the unit step's routing estimate in the bench, 136.9 fF a side on SKY130, until the top is laid out.

The bench benches/conversion.tcl (`make conversion KIT=sky130` or `KIT=sg13g2`) converts eight fixed inputs at tt in one ngspice run with KLU, after one start-up period, with a CLK high time of 500 ns in a period of 1 us. The inputs are the centres of codes 6, 40, 77, 109, 146, 178, 215 and 249, which cover the three regions of the search on both signs. Each code is read at the rising edge of DONE. The .tran print step and maximum step are both 1 ns since commit 38644f6, and were 2 ns in the runs below, with trtol set to 1. At ss_cold_low a step of 2 ns let held states flip (sar8 datasheet, section 8).

The results of both kits follow, from `make conversion KIT=sky130` and `make conversion KIT=sg13g2` on the tree of commit 8639e0c on this machine, with 8 cores shared with other runs. Every code equals the behavioural model's. The busy share runs from the rising edge of CLK to DONE, and the charge is drawn from VREF over the conversion's period.

| Code | SKY130 busy (%) | SKY130 VREF charge (pC) | SG13G2 busy (%) | SG13G2 VREF charge (pC) |
|------|-----------------|-------------------------|-----------------|-------------------------|
| 6    | 58.5            | 3.006                   | 58.3            | 1.482                   |
| 40   | 58.5            | 4.339                   | 58.3            | 2.149                   |
| 77   | 57.7            | 3.859                   | 57.6            | 1.915                   |
| 109  | 56.8            | 2.854                   | 56.8            | 1.412                   |
| 146  | 56.8            | 2.858                   | 56.7            | 1.414                   |
| 178  | 57.7            | 3.855                   | 57.6            | 1.908                   |
| 215  | 58.7            | 4.335                   | 58.5            | 2.146                   |
| 249  | 58.7            | 3.012                   | 58.5            | 1.487                   |

The cost of the runs follows.

| Kit    | Transistors | Logic | Of the logic in delay cells | Time points | CPU (s) | CPU a conversion (s) | Limit (s) |
|--------|-------------|-------|-----------------------------|-------------|---------|----------------------|-----------|
| SKY130 | 1,321       | 1,066 | 272                         | 45,174      | 887.2   | 98.6                 | 6         |
| SG13G2 | 1,399       | 1,144 | 304                         | 38,170      | 1094.4  | 121.6                | 12        |

The CPU time is divided by the nine periods of the run, the start-up included. Both kits are far over their limits, by a factor of 16 on SKY130 and 10 on SG13G2, and the figures are listed as misses in the pending list.

The same eight conversions were run again at a quarter of both steps, and once with the default solver in place of KLU, by `make conversion KIT=... RUNS="quarter default"` on the same tree. The table below sets each against the run above. Every code is the same in all three runs on both kits.

| Kit    | Run            | Largest VREF charge difference | CPU a conversion (s) |
|--------|----------------|--------------------------------|----------------------|
| SKY130 | quarter step   | 0.008 %                        | 152.8                |
| SKY130 | default solver | 0.001 %                        | 174.3                |
| SG13G2 | quarter step   | 0.229 %                        | 176.2                |
| SG13G2 | default solver | 0.191 %                        | 166.6                |

The codes and the VREF charge therefore stay within 1 % of the run at a quarter of the step. The quarter-step and default-solver runs shared the machine with more runs than the KLU runs did, so their CPU figures compare only roughly, but KLU was the faster solver on both kits.

The busy share gives a hand check of the loop at tt. Codes 109 and 146 take 7 compares, 77 and 178 take 8, and the rest 9, and each compare more adds 0.8 to 0.9 % of the period, or 8 to 9 ns. By hand, one compare is two passes of the loop chain, 22 cell delays of about 0.35 ns at tt, plus the decision and the comparator reset of about 0.3 ns each, which gives 8.3 ns.

## 9 Cost of a conversion

A run's CPU time follows the product of transistors and time points, since evaluating the devices takes most of it. The logic holds 81 % of the transistors on both kits, so it costs most of the time, and its delay chains set most of the time points, because every edge ripples through them one cell at a time and the time step must follow each cell. The array's capacitors and the switches add few equations. Two runs of three periods on SKY130 stand-ins of the logic that differ only in the first chain show it. With 4 cells in place of 43 the run took 247 s of CPU against 419 s, and 14,175 time points against 18,142, so those 39 cells alone cost 41 % of the run.

Three ways to cut the cost were tried on the SKY130 top, and the first on both kits. Each figure is the CPU time of one conversion over the nine periods of the bench at tt.

| Attempt | Change                                                                 | SKY130 (s) | SG13G2 (s) | Codes                 |
|---------|------------------------------------------------------------------------|------------|------------|-----------------------|
| start   | chains of 43, 11 and 3 cells on SKY130, 80, 21 and 2 on SG13G2          | 139.1      | 346.1      | all exact             |
| 1       | switches sized for 8 ns a rail step and 10 ns for the bottom-sampled step, chains of 17, 11 and 2 and of 22, 10 and 2 cells | 98.6 | 121.6 | all exact |
| 2       | the default trtol of 7 in place of 1                                   | 44.2       | not run    | off by up to 5 codes  |
| 3       | the Gear method with a print step of 10 ns and no maximum step        | 75.5       | not run    | four of eight off by one |

The wider switches cost no simulation time, since the transistor count stays the same, and they shortened the chains because the DAC now settles faster. Attempts 2 and 3 move codes by up to 5 LSB and by 1 LSB. That is an error of the integration and not of the circuit, since the run at a quarter of the step agrees with attempt 1 (section 8), but where in the circuit it arises was not traced. Neither can serve a bench. The start figures of both kits ran on the same draft top before the resize, SKY130 with 1,537 transistors and SG13G2 with 1,951.

The figures of attempt 1 stayed 16 times over the limit on SKY130 and 10 times on SG13G2. The plan's proxy of about 1,000 transistors took 4.2 s with a print step of 2 ns and no maximum step. This top needs a maximum step of 2 ns and trtol 1 to hold its codes, and took about 5,000 time points a conversion on SKY130 and 4,200 on SG13G2, against the proxy's 882.

A histogram of the time points of one SKY130 conversion showed them spread evenly over the loop, about 36 a nanosecond from the falling edge of CLK to DONE, because some cell of a delay chain was always switching. Two further attempts followed on the SKY130 top, each measured by `make conversion KIT=sky130` on the eight inputs of section 8, and both are in the design now.

| Attempt | Change                                                                 | SKY130 (s) | Time points | Codes     |
|---------|------------------------------------------------------------------------|------------|-------------|-----------|
| 4       | the first and loop chains replaced by the top's current-starved delay cells (section 5), 1,133 transistors | 36.1 | 20,551 | all exact |
| 5       | device bypass as well                                                  | 25.9       | 20,659      | all exact |

Attempt 4 ran on the tree of commit 8ad607f, and attempt 5 on the same tree with the bypass option that commit 50a5fe0 added to the bench. A prototype of attempt 4 had first shown the effect on one conversion: replacing the loop chain alone took the time points of the conversion's period from 3,825 to 2,214, and both chains cut the Newton iterations by 46 %. Bypass skips the devices whose terminals have not moved since the last iteration. On one SKY130 conversion at tt it gave the same iterations, a VREF charge within 0.013 % and 21 % less CPU, and across the eight conversions the VREF charges moved by at most 0.03 %. SG13G2's compiled PSP models take no bypass, and gave the same iterations and CPU with it.

Attempt 5 was withdrawn. In the sweep at ss_cold_low on the top of commit 15eef80, the comparator's latch, holding a decision with CMPCLK high, settled into its other state about 5 ns after the decision, on a time step of 0.4 ns, and the conversion of an input with code 12 gave code 0. The same run without bypass held the decision. The benches run without bypass since commit a3dc6c2, at about 40 s a conversion in the sweep (sar8 datasheet, section 8), so SKY130 stays about seven times over its limit.

On SG13G2 the top with the delay cells stops ngspice with a time step too small. The log names the first gate that OUTP drives in the logic, but that is the first node of ngspice's matrix, and a netlist with that cell moved to the end names the new first cell instead, which OUTP does not drive. This is also why synthesis without the kit's XNOR moved the stop to the inverter that took its place. The trapezoidal rule stopped 16 ns into the first conversion at steps of 2 ns and in the second at 1 ns. Gear's method at steps of 2 and 0.5 ns, gmin of 1e-10, tighter and looser tolerances, a shunt of 10 or 1 Gohm and shunt capacitors of 0.1 and 1 fF on every node stopped between the first and the seventh conversion. Iteration limits of 50 and 100 were tried too, but by a reading of its source ngspice raises any limit below 100 to 100, so they changed nothing. Backward Euler ran three periods without stopping and was not run further. Gear's method with a shunt of 10 Gohm ran furthest, six exact conversions with 8.6 Newton iterations a time point. The CPU figures of those runs, 140 s a conversion and 242 s a period, were read from runs that stopped, where ngspice prints its transient analysis time at twice the total, so they may be twice the true figures.

A trace of the stop under a debugger showed its mechanism. Within about 50 ns after the falling edge of CLK, while the comparator and the flip-flops switch, Newton's method diverges inside one time step, with iterates of 10^6 V and more on the comparator's latch and the flip-flops' internal nodes. The compiled PSP model limits no voltage from one iteration to the next, where SKY130's BSIM4 does, and at those voltages its junction model takes the square root of a number rounded below zero. The NaN that results stays, because after a rejected step ngspice evaluates the compiled devices at the failed solution, and the step is cut until it is too small. Changes without a physical meaning, such as the order of the netlist, the matrix solver or the path of the model file, move the stop or remove it over a short run, and each stopped again over nine periods. No setting of the project's decks cures it, and both rows stay listed as misses.

## 10 Not yet done

The following parts are not built or not run yet, and each stands in the pending list.

- The conversion cost stays over its limits on both kits, and the SG13G2 top stops ngspice (section 9).
- The top is drawn for k = 4, and its top-plate wiring is a capacitor in the benches.
- The logic test runs at the typical Liberty only, with no setup or hold check and no case of a comparator that never decides.
- The SG13G2 macro is built by the flow but not signed off, since SG13G2 is laid out in the next release.
- The delay cell's falling edge in the loop is about half that of the sizer's stage bench (section 5).
