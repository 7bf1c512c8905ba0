# sar8 datasheet

## 1 Design

sar8 is an 8-bit differential successive-approximation ADC with asymmetric binary search switching, at 1 MS/s, drawn for SKY130 at 1.8 V and SG13G2 at 1.2 V. Each side holds 128 units of the kit's MIM capacitor in the groups A, B and C of 32 units, C4 to C0 and T, with a padding capacitor from the top plate to VSS. The top plates sample the input through bootstrapped switches, and T, C0 and C1 sample it on their bottom plates too, so that the DAC covers 2 VREF p-p. A StrongARM comparator decides each compare, and the asynchronous logic macro moves the bottom plates among VREF, VCM and VSS through one switch and one driver each. The first and loop delays of the logic are chains of a current-starved delay cell of the top.

The top is typed out by xschem/generate_sar8.tcl into xschem/sar8.sch, one schematic for both kits, and `make netlist KIT=sky130` or `KIT=sg13g2` writes build/netlist/KIT/sar8.spice. Neither kit's top is laid out yet, so every figure below is of the schematic, with the unit step's routing estimate as a capacitor on each top plate in the benches. The kit cells of the logic run from the kit's plain cell netlists, which carry no junction areas and no wiring, so the VDD energy and the total energy below are lower than the laid-out converter draws.

The top holds the following blocks.

| Block                     | Cell            | Datasheet                  |
|---------------------------|-----------------|----------------------------|
| capacitor arrays          | kit MIM units   | sizer report, section 5    |
| bottom-plate switches     | kit transistors | sizer report, section 6    |
| bootstrapped input switch | sar8_sample     | sizer report, section 7    |
| comparator                | sar8_comparator | comparator datasheet       |
| SAR logic                 | sar8_logic      | logic datasheet            |
| first and loop delays     | sar8_delay      | logic datasheet, section 5 |

## 2 Pins

The converter has the following pins.

| Pin       | Direction | Description                                                   |
|-----------|-----------|---------------------------------------------------------------|
| VINP VINN | input     | differential input, common mode at VCM, 2 VREF p-p full scale |
| CLK       | input     | 1 MHz sample clock, high for tracking, high time as in section 3 |
| D[7:0]    | output    | output code, offset binary, settled before DONE rises         |
| DONE      | output    | rises after D has settled, falls at the next falling edge of CLK |
| VREF      | supply    | reference, equal to VDD                                       |
| VCM       | supply    | common-mode reference, VREF/2                                 |
| VDD VSS   | supply    | 1.8 V on SKY130, 1.2 V on SG13G2                              |

Every group's bottom-plate net is labelled bp_g on side p and bn_g on side n (g one of a, b, c, c4, c3, c2, c1, c0, t), and the top plates top_p and top_n, so that benches probe them by name.


## 3 Timing

A period of 1 us starts at the rising edge of CLK, and the input is tracked while CLK is high. The falling edge starts the asynchronous loop, which runs the first delay, up to nine compares and the code mapping, and DONE rises once D has settled. D and DONE hold until the next falling edge of CLK, so a register clocked by DONE and one clocked by the next rising edge of CLK both take the new code.

The CLK high time is 500 ns on both kits. It leaves the loop 300 ns, which the loop budget of the logic datasheet, section 5, fits at both slow corners, and the sweep bench drives it at every locked corner.

No shorter high time is given. The sampling figures of the sizer report, section 7, are of a step from VCM to one end of the range, half the largest step between two samples, since the top plates start each track phase from the previous sample once the bottom plates are back at VCM. A full-scale step needs more time to settle to the same 1/4 LSB than those figures give. The sweep also ran at each slow corner with a CLK high time of 130 ns, by `tclsh benches/sweep.tcl --kit sky130 --corner CORNER --high 130` with the bench of commit 38644f6 on the netlist of commit 15eef80, whose top equals that of this release. Its inputs rise by 1/32 of the range a period, so only its first step after the start-up is large. The results follow.

| Corner      | CLK high time (ns) | Code errors | Hold errors |
|-------------|--------------------|-------------|-------------|
| ss_hot_low  | 130                | 1           | 0           |
| ss_cold_low | 130                | 0           | 0           |

At ss_hot_low the first conversion after the start-up gives 5 for the model's 4, so SKY130 fails at 130 ns. SG13G2 has no sweep run at any high time (section 8). The case stays listed as shoal:miss:clock_high_time.

The busy time is the time from the rising edge of CLK to the rising edge of DONE, as a share of the period. At the high time of 500 ns it stays below 80 % at every locked corner, as the sweep prints it (section 5).

## 4 Sweep bench

The sweep bench (benches/sweep.tcl, shoal/sweep.tcl) is the bench of the busy, dac_energy and energy rows, and signoff runs it at every locked corner as the command `tclsh benches/sweep.tcl --kit KIT` on the netlist and model header that it supplies. `make sweep KIT=sky130 CORNER=tt` runs it alone on build/netlist/KIT/sar8.spice.

The bench first measures the capacitances of both arrays in AC (benches/array.sp, shoal/array.tcl). Every top plate and bottom plate is held at VDD/2 by a source, and one net at a time is driven at 1 MHz, which gives each group's capacitance to its top plate, each bottom plate's capacitance to everything else, and Cp, the top plate's capacitance to all but the groups. ngspice finds no DC operating point of the SG13G2 logic by Newton's method or by stepping, so on both kits a transient of 200 ns from zero settles the circuit first, and its node voltages are the nodesets of the AC run.

One ngspice run then converts a start-up input at mid-scale and the midpoints of 32 equal slices of 2 VREF p-p, one a period, with a CLK high time of 500 ns, from zero and with KLU. The steps are a print and maximum step of 1 ns with trtol 1, without device bypass (section 8). SG13G2 runs take Gear's method and a shunt of 10 Gohm from every node to ground (section 8). The bench reads, for each conversion, the rising edge of DONE, D at that edge, D 1 ns before the next falling edge of CLK, and the charge that VREF, VDD and VCM deliver over the period.

It prints the following figures.

| Figure                    | Meaning                                                                 |
|---------------------------|-------------------------------------------------------------------------|
| busy_pct                  | latest DONE over the 32 conversions, from the rising edge of CLK, in % of the period |
| dac_energy_ratio          | energy from VREF over the 32 conversions, over the energy model's Vcm-based scheme on the measured capacitances for the same inputs |
| energy_pj                 | energy delivered by VDD, VREF and VCM, each with its sign, per conversion |
| vref_energy_pj, vdd_energy_pj, vcm_energy_pj | the same by pin                                      |
| model_vref_ratio          | VREF energy over the energy model's asymmetric energy on the same capacitances |
| code_errors               | conversions whose code differs from the energy model's on the measured capacitances |
| hold_errors               | conversions whose D at DONE differs from D 1 ns before the next falling edge of CLK |
| least_margin_lsb          | least distance of an input from a transition of the model, in LSB       |
| cpu_per_conversion_s      | CPU seconds of the transient over its 33 periods                        |
| timepoints_per_conversion | time points of the transient over its 33 periods                        |

The energy model charges every group's bottom-plate capacitance from VREF in both schemes, so the ratio compares the two schemes on the same array. The input sources are not counted in energy_pj. A code or hold count above zero, a bit read between 10 % and 90 % of VDD, a failed measure or, at tt, a model_vref_ratio more than 3 % from 1 fails the bench, with a message that names the conversion.

The midpoints do not lie 4 LSB from a transition of this array. The held full scale is 128 - k + Cp/Cu units, about 127.5, so the inputs drift against the codes, and the two slices next to mid-scale lie only 0.017 LSB from a transition of the model on SKY130 and 0.016 LSB on SG13G2. The code check is kept as it is, so a transistor-level offset of that size at mid-scale shows as a code error.


## 5 Results of the sweep

The sweep ran on the SKY130 schematic top at the four locked corners, by `tclsh benches/sweep.tcl --kit sky130 --corner CORNER` with the bench of commit 38644f6 on the netlist of commit 15eef80, whose top equals that of this release. The nine runs of this section and of sections 3 and 7 ran side by side on a machine of 8 cores. The top-plate wiring is the routing estimate of 136.9 fF a side.

| Corner       | busy (%) | dac_energy_ratio | energy (pJ) | VREF (pJ) | VDD (pJ) | VCM (pJ) | model_vref_ratio | Code errors | Hold errors | Least margin (LSB) |
|--------------|----------|------------------|-------------|-----------|----------|----------|------------------|-------------|-------------|--------------------|
| tt           | 56.8     | 0.867            | 16.90       | 6.77      | 10.25     | -0.12     | 1.027            | 1           | 0           | 0.017              |
| ss_hot_low   | 60.5     | 0.872            | 14.79       | 6.35      | 8.54     | -0.10     | 1.032            | 0           | 0           | 0.028              |
| ss_cold_low  | 61.6     | 0.857            | 13.76       | 6.27      | 7.56     | -0.07     | 1.014            | 0           | 0           | 0.028              |
| ff_cold_high | 54.5     | 0.861            | 19.59       | 7.08      | 12.66     | -0.14     | 1.020            | 0           | 0           | 0.004              |

At ss_hot_low, ss_cold_low and ff_cold_high every code equals the model's, D holds from DONE to the next falling edge of CLK in every conversion, busy stays below 80 % and the DAC energy ratio below 0.9. At tt one conversion is off, the 30th, which gives code 233 for the model's 235 with its input 0.458 LSB from a transition. The bench fails there, so signoff takes no figure at tt, and the busy, dac_energy and energy rows stay open on the schematic. The figures at tt are given as the bench printed them before it failed. A run of the same deck that wrote the waveforms of that conversion found the bit. The comparator decided all nine compares the right way. The kit latch that holds C0's direction, closed by the state flip-flop after the eighth compare, held 1 until the ninth compare started, 5 ns later, and then took the comparator's output in reset, 0, so C0 went to its other rail and D[1] read 0. At a step of 2 ns the same input converted correctly. A second run that wrote the latch's enable showed it high, the latch closed, from the eighth compare to the end of the conversion, so the latch's held state flipped in the simulation, as the comparator's did with device bypass (section 8), at the first activity after 2.5 ns of quiet.

The latest DONE at tt comes 56.8 % of the period after the rising edge of CLK, for a CLK high time of 500 ns, the first delay and nine compares.

One fault of the converter and two of the simulation were found on the way, each at ss_cold_low. The groups that rest at VCM ride up with the top plate at every step of the loop, and the VCM switches, then sized only to restore the array while CLK was high, pulled them back with a time constant of 13 to 22 ns, so codes near the major carries came out up to 5 LSB off. The VCM switch is now a single NMOS of the kit's VCM device, nfet_01v8_lvt on SKY130, sized by the sizer's hold bench so that the top plates settle within 4 ns of each DAC step with the resting groups on their switches (sizer report, section 6). A transmission gate's PMOS is off at mid-rail there and was dropped. Device bypass let the comparator's latch flip into its other state 5 ns into a held decision, and a maximum step of 2 ns still let held states flip now and then, giving codes 32 to 192 off in 4 to 6 of the 32 conversions. Both are removed (section 8). The design review, section 5, enters these as findings P1 and P2.

The VDD energy and the total energy of the table take the logic's kit cells from their plain netlists, without junction areas or wiring (section 1), so both are lower than the laid-out converter draws. The transistor-level VREF energy at tt is 1.027 times the energy model's asymmetric energy on the measured capacitances, within the bench's 3 %.

SG13G2 has no sweep figures. Its top stops ngspice with a time step too small (logic datasheet, section 9), and a run of the deck of `make conversion KIT=sg13g2` with Gear's method and the shunt, on the netlist of commit 8ad607f, gave the model's codes in the first six of its eight conversions before it stopped: 6, 40, 77, 109, 146 and 178, with busy from 55.5 to 56.6 % and VREF charges of 1.476, 2.149, 1.913, 1.413, 1.414 and 1.910 pC. That netlist predates the VCM switches of this release.

## 6 Second simulations and hand checks

Each figure of the sweep that signoff does not re-simulate is set beside a hand calculation or a second simulation once.

| Figure                              | Compared with                                                        | Result |
|-------------------------------------|----------------------------------------------------------------------|--------|
| capacitance of group A to its top plate | 32 units of the kit's MIM model from the unit size of the parameter file, by hand (tests/array.test) | 1764.0 fF on SKY130 and 1324.5 fF on SG13G2, equal to the hand figures within 0.01 % |
| DAC energy from VREF                | the energy model's asymmetric energy on the measured capacitances, held to 3 % at tt by the bench | 1.027 at tt (section 5) |
| codes                               | the energy model's codes on the measured capacitances                | equal at ss_hot_low, ss_cold_low and ff_cold_high, one code off at tt (section 5) |
| step of the transient               | Gear's method in place of the trapezoidal rule, the 32 conversions at ss_cold_low with a maximum step of 2 ns (section 8) | the same 32 codes |
| settling of the VCM hold            | the integral of C dx / I(x) over the resting plates' return, from a DC sweep of the VCM switch (sizer report, section 6) | 0.995 on side p and 1.084 on side n on SKY130 |
| delay of the top delay cell         | its delays between LOOP_START and LOOP_END in a transient of the top at tt, against the sizer's stage bench | rising 3.82 against 3.84 ns, falling 2.21 against 4.41 ns, a listed miss (logic datasheet, section 5) |

The hand figure of a SKY130 unit is 2 fF/um^2 over the unit widened by 0.15 um on each side, as the kit's MIM model draws it, and of an SG13G2 unit 1.5 fF/um^2 over the area and 40 aF/um over the perimeter. The quarter-step check of the last release, a sweep of four conversions at tt at a quarter of both steps of 2 ns, gave the same codes and VREF energies within 0.13 %. It was not run again at the step of 1 ns. The delay cell's edges were measured on the top of commit 8ad607f and not again.

## 7 Crossings

The sweep ran outside CI at three crossings of the specification's ranges on SKY130, with `tclsh benches/sweep.tcl --kit sky130` and the crossing options, with the bench of commit 38644f6 on the netlist of commit 15eef80. Slow transistors at -40 C and the low supply is the locked ss_cold_low, and the kit's corner files carry the passives, so the passives are crossed by the options --res and --cap.

The three crossing runs gave the following. Each is a full sweep of 32 conversions with a CLK high time of 500 ns.

| Crossing                                   | Options                                | busy (%) | dac_energy_ratio | energy (pJ) | VCM (pJ) | model_vref_ratio | Code errors | Least margin (LSB) |
|--------------------------------------------|----------------------------------------|----------|------------------|-------------|----------|------------------|-------------|--------------------|
| fast transistors at 125 C, low supply      | ff_cold_high --temp 125 --vdd 1.62     | 57.2     | 1.549            | 23.60       | -0.72    | 1.834            | 3           | 0.003              |
| slow transistors, low resistors and capacitors | ss_cold_low --res low --cap low    | 61.6     | 0.861            | 12.20       | -0.08     | 1.019            | 1           | 0.003              |
| fast transistors, high resistors and capacitors | ff_cold_high --res high --cap high | 54.5     | 0.857            | 21.90       | -0.14    | 1.015            | 0           | 0.028              |

Busy stays below 80 % at every crossing. Both crossings of the passives hold the DAC energy ratio, and the fast one with high passives every code. The slow crossing with low passives gives one code off, 123 for the model's 124, with its input 0.003 LSB from a transition, the margin case of section 4.

At the fast transistors, 125 C and the low supply the converter draws 1.549 times the Vcm-based reference from VREF, over the row's 0.9, and 1.834 times the model's asymmetric energy, and three codes lie one off, 0.003 to 0.016 LSB from a transition. Two runs of 8 conversions there on the top of the last release, one as it was and one with its VCM switches' PMOS removed and their NMOS of the kit's VCM device, took VCM's return from 1.21 to 0.35 pJ a conversion and the VREF energy from 1.75 to 1.43 times the model's, so part of the excess was the VCM PMOS's leakage from VREF into VCM. The rest was not traced. The rail switches to VREF are PMOS whose source sits at VREF while they are off, and this release's are twice as wide.

At fast transistors and 125 C the row fails at both ends of the supply range. The high supply, 1.98 V, was seen failing too, but the project's own sweep has not run there, so it has no figure here. The case stays listed as shoal:miss:dac_energy_fast_hot.

SG13G2 has no crossing runs, since its sweep does not run (section 8).

## 8 Simulation and cost

SKY130 runs take the trapezoidal rule, a print and maximum step of 1 ns and trtol 1, without device bypass. At ss_cold_low two settings of the last release gave codes far off on a correct converter, because a held state of the comparator's latch or of the logic flipped in the simulation. With device bypass the comparator's latch, holding a decision with CMPCLK high, settled into its other state about 5 ns after the decision, on a time step of 0.4 ns, and a run without bypass held it. Without bypass a maximum step of 2 ns still gave codes 32 to 192 off in 4 to 6 of the 32 conversions. The following runs of the whole sweep at ss_cold_low, with the bench of commit a3dc6c2 and its settings changed as given, on the netlist of commit 15eef80, show the choice.

| Settings at ss_cold_low                                    | Code errors | CPU a conversion (s) |
|------------------------------------------------------------|-------------|----------------------|
| trapezoidal, maximum step 2 ns, no bypass                   | 6           | 44.5                 |
| trapezoidal, maximum step 2 ns, no bypass, xmu 0.4          | 2           | 37.8                 |
| Gear's method, maximum step 2 ns, no bypass                 | 0           | 53.2                 |
| trapezoidal, maximum step 1 ns, no bypass                   | 0           | 42.5                 |

The gross errors of the last release's runs at a CLK high time of 150 ns at ss_cold_low, 171 as 68 among them, came from runs with device bypass and a step of 2 ns, and were not traced further. In these runs the step of 1 ns cost about the same CPU as 2 ns, and its 32 codes equal those of Gear's method.

SG13G2 runs take Gear's method with a shunt of 10 Gohm from every node to ground, because ngspice stops on the SG13G2 top with a time step too small under every setting tried (logic datasheet, section 9). That setting ran furthest, to the seventh conversion, so SG13G2's configuration holds no sweep bench.

The cost of a SKY130 sweep follows, from the runs of section 5, nine of them side by side on 8 cores, which slowed each. The same deck at tt, run again with the machine nearly idle to write its waveforms, took 40.9 s a conversion. A run is the array measurement, about 1.5 CPU minutes, and one transient of 33 periods.

| Corner       | CPU a conversion (s) | Time points a conversion | CPU of the run (min) |
|--------------|----------------------|--------------------------|----------------------|
| tt           | 52.9                 | 2,743                    | 30.6                 |
| ss_hot_low   | 51.0                 | 2,592                    | 29.6                 |
| ss_cold_low  | 56.6                 | 2,776                    | 32.6                 |
| ff_cold_high | 57.7                 | 2,880                    | 33.3                 |

The limit of the shoal-sizer architecture, section 10, is 6 s a conversion on SKY130, and the SKY130 figures are about seven times over it. The first-compare fault's target row now holds at every locked corner, but the fault would run the sweep at tt once more, about 30.6 CPU minutes beside the four sweeps, which a CI run of 60 minutes on 2 cores does not hold, so it is not planted yet.

The whole CI run of the last release was measured on a fresh clone at commit c1e7c68 with an empty HOME, by `bash .ci/run` with CI=true. It took 2489 s, 41.5 minutes, on 2 cores (`taskset -c 6,7`), with sweeps of 28.8 s a conversion at tt. The two signoff runs go side by side, and SKY130's four sweeps run two at a time on 2 cores, so they set the wall time. At this release's CPU a conversion, the four sweeps alone take about 126 CPU minutes.

The CPU minutes of the signoff benches follow, beside the lines of the shoal-sizer architecture, section 10. A sweep's figure is its bench's CPU figure and the array measurement, from the runs of section 5. The offset bench's and the guard-ring fault's are those of the CI run at commit c1e7c68.

| Step                                                | Plan (CPU min) | Measured (CPU min)       |
|-----------------------------------------------------|----------------|--------------------------|
| SKY130 sweep, 4 corners of 33 conversions            | 13             | 126                       |
| SKY130 carry, 4 corners of about 10 conversions      | 4              | not built                |
| first-compare fault, sweep at tt                     | 3              | not planted (about 30.6)   |
| quartered-switch fault, carry at two corners         | 2              | not planted              |
| SG13G2 sweep and carry on the schematic              | 35             | not run                  |
| offset, 40 samples a kit                             | 3              | at most 23               |
| guard-ring fault                                     | part of 22     | under 1                  |

Projected over the complete bench set of that section, with the SKY130 conversions at the 40.9 s of the run alone at tt and SG13G2's at its limit of 12 s, the 397 conversions alone take about 190 CPU minutes against the 120 minutes of a whole run. SG13G2's own figure is not known, since no run completes (logic datasheet, section 9). The projection stays over, and is listed as shoal:miss:ci_budget.

## 9 Not yet done

The following parts are open, and each stands in the pending list.

- The top is not laid out, so every figure is of the schematic with a routing estimate on the top plates, and no row of the sweep is signed off.
- The midpoints of the sweep lie as close as 0.004 LSB to the model's transitions, so its code check has almost no room (section 4).
- The top delay cell's falling edge in the loop is about half that of the sizer's stage bench (logic datasheet, section 5).
- The SG13G2 top stops ngspice, so SG13G2 has no sweep figures and no crossing runs (section 8).
- No CLK high time below 500 ns is given, since the sizer's sampling bench steps only half the largest step between two samples (section 3).
- A transistor-level conversion takes about seven times its limit on SKY130 (section 8), and the first-compare fault is not planted for want of CI time.
- At fast transistors and 125 C the converter fails the DAC energy row at both ends of the supply range. It draws about 1.5 times the Vcm-based reference from VREF at the low supply, and the high supply has not been run by the project's own sweep (section 7).
