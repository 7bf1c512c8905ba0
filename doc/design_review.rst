..
   ---------------------------------------------------------------------------
   design_review.rst   findings on the plan and where they stand
   ---------------------------------------------------------------------------

=============================
shoal-sizer design review
=============================

1 Scope
=======

This table follows the findings of the design review of the architecture,
section 1, the cases of the second review of the plan and the findings
of its third review (section 4 of the design review). Each row gives
the finding's severity, the fix that the project adopts, the test or run
that covers it, and its state in this repository. A state of *not run*
means that the part the test needs is not built yet, and the row of
``signoff/pending`` that holds the part is named.

The severities follow the order in which the review lists its findings.
Findings that would let a wrong design sign off, or keep CI from ending,
are *high*. Findings that would fail a correct design, or let one planted
fault go uncaught, are *medium*. The rest are *low*.

2 Findings of the review
========================

The nine findings are listed below in the review's order.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 30 20

   * - No
     - Finding
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - CI cannot end within 60 minutes as first budgeted
     - high
     - budget kept in conversions of at most 10 s, fewest logic cells, no
       decap cells, per-conversion time measured on the first extracted top
     - CPU time per conversion printed by the first top-level bench, and
       the CI wall time in each closing note
     - run on the schematic tops, unmet. One conversion at tt takes
       98.6 s of CPU on SKY130 and 121.6 s on SG13G2 (logic datasheet,
       section 8), against limits of 6 s and 12 s
       (``shoal:miss:conversion_cpu_sky130``,
       ``shoal:miss:conversion_cpu_sg13g2``). The extracted top is not
       built (``shoal:layout:sky130_top``)
   * - 2
     - the unit rule returns the kit minimum and the top-plate parasitic
       clips the input
     - high
     - a fourth bound in the unit step keeps Cp/Cu within the window of
       k bottom-sampled units (finding 13 corrects the sense)
     - a sizer case in which this bound wins, and cp_ratio printed by the
       linearity bench
     - partly run. The window bound wins the unit step on both kits, and
       tests/unit.test has a case in which each of the four bounds wins
       (sizer report, section 3). Cp is an estimate until the array is
       extracted, and the linearity bench is not built
       (``sar8_sky130:spec:dnl``)
   * - 3
     - top-plate sampling alone cannot reach a 2 VREF p-p input
     - high
     - T, C0 and C1 sample the input on their bottom plates
     - tcltest cases at Cp of 1 % and 3 %, and range_ratio printed by the
       linearity bench
     - partly run. The energy model's input range clips a full-scale input
       at Cp of 1 % and 3 % under top-plate sampling alone, and holds it
       with two and four bottom-sampled units (tests/energy.test,
       energy-5.1 to 5.4). The linearity bench is not built
       (``sar8_sky130:spec:sndr``)
   * - 4
     - the VCM switches, the comparator pair and the timeout were sized
       only at the slow hot corner
     - high
     - every mid-rail device, delay and timeout sized at -40 C and 125 C
       at the low supply, with the slow-cold corner in the locked corners
     - picker tests with hot and cold values in both orders, the group A
       reset residue at ss and -40 C, carry and sweep at ss_cold_low
     - partly run. The comparator's hand calculation covers both slow
       corners and finds the slowest decision at ss_cold_low (comparator
       datasheet, section 3). The picker is tested with hot and cold values
       in both orders (tests/pick.test), and every array switch, the VCM
       switches among them, is sized at ss_hot_low and ss_cold_low with the
       picker taking the larger width (sizer report, section 4). The group
       A restore is sized to leave at most VREF/1016 on each bottom plate
       within 150 ns at both corners, and its restore time at each corner
       is printed there, not the residue itself. The timeout and the comparator
       pair wait for the second part of the sizer and the logic
       (``shoal:sizer:comparator``), and carry and sweep for the top
   * - 5
     - the energy ratio charged bottom-plate parasitics in the numerator
       only
     - medium
     - each group's bottom-plate capacitance is charged from VREF in both
       schemes, model against transistor level held to 3 %
     - a model case at 5 % expecting 0.840, and the one-point comparison
       at typical
     - partly run. The model case runs and misses. It gives 0.843 with the
       share in both schemes, against 0.840, and 0.907 with the share in
       the asymmetric scheme alone, which fails the row of 0.9 as the
       finding says (tests/energy.test, ``shoal:miss:energy_bottom_share``).
       The model's charge accounting agrees with an ngspice testbench of
       ideal switches within 0.002 % on three conversions
       (tests/energy_spice.test). The sweep bench measures each group's
       bottom-plate capacitance in AC and runs the model on it in both
       schemes. On the SKY130 schematic top at tt, in the signoff run at
       commit abd4f98, the transistor-level VREF energy is 1.009 of the
       model's asymmetric energy, and the ratio is 0.853; the bench
       fails a run at tt outside 3 % (sar8 datasheet, sections 5 and 6).
       The ratio at ss_cold_low and ff_cold_high waits for the code check
       there (``sar8_sky130:spec:dac_energy/schematic``)
   * - 6
     - LVS of the top cannot match a schematic taken from the Yosys
       netlist
     - medium
     - the logic schematic is the flow's final netlist with power pins,
       and the flow adds no decap cells
     - lvs of the first built top, and a test comparing the logic
       subcircuit with the routed DEF
     - not run (``shoal:layout:sky130_top``)
   * - 7
     - the first-compare fault, planted the simplest way, lowers the
       energy
     - medium
     - the patch moves B and C together at compare 2 and continues in
       binary order
     - the model run on the patched order, and the faults check
     - partly run. The model gives 1.000 for B and C together at compare 2
       followed by binary order, and 0.825 for A and B together
       (tests/energy.test, energy-4.5 and 4.6). The patch is written, and
       the Icarus test of the logic catches it on both kits and finds its
       moves equal to the model's Vcm-based order on every code
       (tests/logic.test, logic-3.9). Its target, the dac_energy row,
       fails on the SKY130 schematic at ss_cold_low and ff_cold_high, so
       the entry waits (``shoal:fault:first_compare_half``). A trial at
       commit abd4f98 planted it against an own dac_energy row at tt: the
       patched converter drew 1.19 times the model's VREF energy, and the
       bench stopped on its 3 % check rather than print the ratio, so
       signoff did not count it caught. The locked pending list takes no
       own row, so the trial entry was removed (sar8 datasheet, section 5)
   * - 8
     - fault entries added before their target passes make CI fail
     - low
     - each entry lands with the first clean pass of its target, and group
       and top-plate nets are labelled on metal in the top cell
     - signoff's faults check on the landing of each entry
     - run for the removed guard ring, which landed with the comparator
       layout and the rule script. The other four entries wait for their
       targets (``shoal:fault:*``)
   * - 9
     - the 64-point SNDR leaves under 2 dB at an unlucky phase
     - low
     - fixed bin and phase, noise drawn from the sample's seed, comparator
       sized for 0.1 LSB
     - loop cases at 0.15 and 0.1 LSB at the worst phase, and two runs
       with the same seeds
     - not run (``sar8_sky130:spec:sndr``). The comparator's noise
       estimate stays under 0.1 LSB at every corner of both kits
       (comparator datasheet, section 3)

3 Cases of the second review
============================

The second review of the plan found five cases by reading, without
simulation. None of the parts they concern is built yet, so each case is
recorded below as the rule that its part must follow, and stays on the
pending list as a ``shoal:miss`` row until a test of that part holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 40 20

   * - No
     - Case
     - Rule for the part
     - Pending row
   * - 1
     - the carry bisection saturates inside its 1 LSB window, so an error
       of several LSB passes both carry rows
     - the carry bench converts at the ends of its window whenever a
       result lies in an end eighth, widens the window until the
       transition is bracketed, and fails the run when it cannot
     - ``shoal:miss:carry_window``
   * - 2
     - no row checks most output codes, so a wrong code mapping in the SAR
       logic passes
     - CI simulates the final logic netlist with a behavioural comparator
       and array at the centre of all 256 codes and requires D to match
       exactly, for both signs of the input. It holds on both kits, and
       copies with D[2] and D[3] swapped or with the sign applied the
       wrong way fail (tests/logic.test, logic-1.1, 1.2, 3.1, 3.2, 3.5
       and 3.6)
     - none
   * - 3
     - the CLK high time is set by the sizer but not given to the user, so
       an ordinary 50 % clock breaks the conversion
     - the converter's pin table gives the least and greatest CLK high
       time, the settling benches run at the least and the busy benches
       at the greatest. The sizer now sets t_track from the VCM restore at
       both slow corners and fails when it exceeds 250 ns (sizer report,
       section 6). The sampling switch adds its settling in the second
       part of the sizer, and the pin table comes with the top
     - ``shoal:miss:clock_high_time``. The sizer's sampling bench steps
       from VCM, half the largest step between two samples, so the sar8
       datasheet, section 3, gives only a CLK high time of 500 ns, which
       the sweep bench drives at every locked corner
   * - 4
     - the range rule for Cp leaves the end codes unreachable at full-scale
       input
     - k and the layout keep Cp/Cu between (k - 1) Cu + 0.1 Cu and
       k Cu - 0.1 Cu at every corner, and the linearity bench fails when
       code 0 or 255 needs an input beyond VREF. The energy model's input
       range holds both ends of the window (tests/energy.test, energy-5.5
       to 5.7). The sizer now chooses k and the top-plate padding so that
       every locked corner lies in the window, and checks both end codes
       and clipping through the model's input range (tests/unit.test,
       unit-2.1 to 2.5 and 4.1). Its Cp is an estimate, and the check on
       the extracted array waits for the linearity bench
     - ``shoal:miss:end_codes``
   * - 5
     - the valid window of D is undefined at both edges of DONE
     - DONE rises only after D has settled, and both hold until CLK falls.
       The pin table states this, and the benches capture D at the DONE
       rise and at the next CLK rise. The Icarus test of the logic holds
       both edges on both kits (tests/logic.test, logic-1.1 and 1.2). The
       sweep bench reads D at the rising edge of DONE and 1 ns before the
       next falling edge of CLK, and on the SKY130 schematic top no
       conversion differed at any of the four locked corners (sar8
       datasheet, section 5)
     - none

4 Findings of the third review
==============================

The third review of the plan reported seven findings. Finding 18 changes
no part, and the others are entered below with the test or run that
covers each, or will.

.. list-table::
   :header-rows: 1
   :widths: 4 26 40 20

   * - No
     - Finding
     - Covered by, and state
     - Pending row
   * - 15
     - the residue carry bench cannot bracket a transition that the
       comparator moves
     - carry-search cases on stored conversions with an offset of 0.2 LSB
       and a transition 3 LSB away. Not run, the carry bench is not built
     - ``shoal:miss:carry_window``
   * - 16
     - the k bottom-sampled units settle from VIN to VCM inside the loop
       through switches sized only for tracking
     - the sizer's settling bench of the k bottom-sampled units at
       ss_hot_low and ss_cold_low sizes their VCM switches to settle to
       1/16 LSB within the delay before the sign compare, and prints that
       delay (sizer report, section 4; tests/switches.test). Run. The
       carry rows at both slow corners wait for the top
     - ``sar8_sky130:spec:dnl_carry``
   * - 17
     - the CI budget did not close
     - the per-conversion figures of the logic step and of the first
       extracted top, and the CI wall time in every closing note. Run on
       the schematic tops by ``make conversion`` at tt, eight conversions
       and a start-up in one ngspice run with KLU: 98.6 s of CPU a
       conversion on SKY130 (1,321 transistors, 45,174 time points) and
       121.6 s on SG13G2 (1,399 transistors, 38,170 time points), against
       6 s and 12 s. Shorter delay chains took SKY130 from 139.1 s, and
       looser time steps gave wrong codes (logic datasheet, section 8).
       The first and loop delays moved to a current-starved delay cell of
       the top, and device bypass was added: 25.9 s a conversion in
       ``make conversion`` and 27.8 to 29.3 s in the sweep on SKY130. The
       SG13G2 top stops ngspice and takes about 140 s a conversion
       (logic datasheet, section 9). The CI run was measured on 2 cores
       (sar8 datasheet, section 8). The extracted top is not built
     - ``shoal:miss:conversion_cpu_sky130``,
       ``shoal:miss:conversion_cpu_sg13g2``, ``shoal:miss:ci_budget``,
       ``shoal:layout:sky130_top``
   * - 18
     - the end codes ignore comparator offset
     - no change to the window. The offset row holds the offset, and the
       end-code check of the linearity bench is made on the DAC alone. The
       offset row runs, the end-code check waits for the linearity bench
     - ``shoal:miss:end_codes``
   * - 19
     - the sweep read D at the very edge that it guards
     - the sweep bench reads D at the rising edge of DONE and 1 ns before
       the next falling edge of CLK, and the Icarus code test checks the
       same window. The Icarus test runs on the final netlist of each kit
       with its SDF: all 256 codes exact on both kits, D at the rise of
       DONE equal to D 1 ns before the next falling edge of CLK in every
       conversion, and a copy whose DONE clears at the rising edge of CLK
       fails (tests/logic.test, logic-1.1, 1.2, 3.3 and 3.7). The sweep
       bench counts the conversions whose two readings differ, and found
       none on the SKY130 schematic top at the four locked corners in the
       signoff run at commit abd4f98 (sar8 datasheet, section 5)
     - ``sar8_sky130:spec:busy/schematic``
   * - 20
     - the weights of A, B and C were given as fractions of the
       differential full scale
     - the weights are fractions of VREF, so A, B and C are steps of
       32 LSB. The energy model and the sizer's rail settling bench use
       this step. The quartered-switch fault waits for the carry rows
     - ``shoal:fault:msb_switch_quarter``
   * - 21
     - a fault planted in the parameter file could be overwritten by the
       build
     - only ``make size`` rewrites a parameter file. tests/sizer.test
       applies a deliberate-bug patch that quarters group B's rail switch
       to VREF in a copy of the project, builds the copy, and requires the
       planted line to survive. Run
     - none

5 Findings of the project's own runs
====================================

The sweep bench found two faults that no review had named. They are
entered below in the order found, with the fix and the run that covers
each.

.. list-table::
   :header-rows: 1
   :widths: 4 26 40 20

   * - No
     - Finding
     - Fix, covered by, and state
     - Pending row
   * - P1
     - the plan takes the loop's settling to be the rail switches' alone,
       and the VCM switches to restore the array only while CLK is high,
       but the groups that rest at VCM ride up with the top plate at
       every step and return through their VCM switches, which at
       ss_cold_low held them with a time constant of 13 to 22 ns, so
       codes near the major carries came out up to 5 LSB off
     - the VCM switch is one NMOS of the kit's VCM device, nfet_01v8_lvt
       on SKY130 and sg13_lv_nmos on SG13G2, and the sizer's hold bench
       sizes it so that the top plates settle within t_hold of the DAC
       step, with the groups below the moving one on their VCM switches.
       The rail bench takes the rest of t_dac, and the delays step sizes
       the loop for both. Covered by the hold bench and its hand check
       (sizer report, section 6; tests/switches.test) and by the sweep at
       ss_cold_low (sar8 datasheet, section 5). Run
     - none
   * - P2
     - a held state of the comparator's latch or of the logic flips in
       the simulation at ss_cold_low on a long time step, so a correct
       converter gives codes 32 to 192 off
     - device bypass is off and the maximum step is 1 ns. A transient of
       the comparator's latch with bypass showed the flip 5 ns into a
       held decision, and without bypass it held. Without bypass, a
       maximum step of 2 ns still gave 6 gross errors in 32 conversions
       at ss_cold_low and 1 ns gave none (sar8 datasheet, section 8).
       Run. At 1 ns the kit latch that holds C0's direction flipped in
       one conversion at tt with its enable held off, where 2 ns held
       it, so the trapezoidal rule still flips held states now and then
       (sar8 datasheet, section 5)
     - ``sar8_sky130:spec:busy/schematic``,
       ``shoal:miss:conversion_cpu_sky130``

