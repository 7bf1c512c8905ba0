# sar8 datasheet

## 1 Design

sar8 is an 8-bit differential successive-approximation ADC with asymmetric binary search switching, at 1 MS/s, drawn for SKY130 at 1.8 V and SG13G2 at 1.2 V. Each side holds 128 units of the kit's MIM capacitor in the groups A, B and C of 32 units, C4 to C0 and T, with a padding capacitor from the top plate to VSS. The top plates sample the input through bootstrapped switches, and T, C0 and C1 sample it on their bottom plates too, so that the DAC covers 2 VREF p-p. A StrongARM comparator decides each compare, and the asynchronous logic macro moves the bottom plates among VREF, VCM and VSS through one switch and one driver each. The first and loop delays of the logic are chains of a current-starved delay cell of the top.

The top is typed out by xschem/generate_sar8.tcl into xschem/sar8.sch, one schematic for both kits, and `make netlist KIT=sky130` or `KIT=sg13g2` writes build/netlist/KIT/sar8.spice. Neither kit's top is laid out yet, so every figure below is of the schematic, with the unit step's routing estimate as a capacitor on each top plate in the benches.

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

The CLK high time may lie anywhere in the window below. Its least value is the sizer's t_track, the longest settling of the sampling and of the VCM restore at both slow corners (sizer report, section 6), rounded up to 10 ns. Its greatest value leaves the loop 300 ns, which the loop budget of the logic datasheet, section 5, fits at both slow corners.

| Kit    | Least CLK high time (ns) | Set at      | Greatest CLK high time (ns) |
|--------|--------------------------|-------------|-----------------------------|
| SKY130 | 150                      | ss_cold_low | 500                         |
| SG13G2 | 130                      | ss_cold_low | 500                         |

The busy time is the time from the rising edge of CLK to the rising edge of DONE, as a share of the period. With the greatest high time it stays below 80 % at every locked corner, as the sweep prints it (section 5).

The sweep bench drives the greatest high time at every locked corner. It was run once more at each slow corner with the least high time of SKY130, 150 ns, by `tclsh benches/sweep.tcl --kit sky130 --corner CORNER --high 150` on the tree of commit 650d6e6, whose SKY130 top equals that of this release. The results follow.

| Corner      | CLK high time (ns) | busy (%) | dac_energy_ratio | Code errors | Hold errors |
|-------------|--------------------|----------|------------------|-------------|-------------|
| ss_hot_low  | 150                | 25.5     | 0.868            | 0           | 0           |
| ss_cold_low | 150                | 26.6     | 0.810            | 18          | 0           |

At ss_hot_low every code equals the model's and holds, with a busy time of 255 ns. At ss_cold_low 18 codes are off. Fifteen of them are the VCM-hold errors that the run at 500 ns shows too (section 5), but three are gross, 171 as 68, 187 as 91 and 124 as 102, and the first conversion gives 6 for the model's 4. The array has not returned to VCM within 150 ns there, although the sizer's restore bench settled in 148.3 ns, which points to the same weak VCM switches. The least CLK high time therefore holds at ss_hot_low only, and the case stays listed as shoal:miss:clock_high_time.

## 4 Sweep bench

The sweep bench (benches/sweep.tcl, shoal/sweep.tcl) is the bench of the busy, dac_energy and energy rows, and signoff runs it at every locked corner as the command `tclsh benches/sweep.tcl --kit KIT` on the netlist and model header that it supplies. `make sweep KIT=sky130 CORNER=tt` runs it alone on build/netlist/KIT/sar8.spice.

The bench first measures the capacitances of both arrays in AC (benches/array.sp, shoal/array.tcl). Every top plate and bottom plate is held at VDD/2 by a source, and one net at a time is driven at 1 MHz, which gives each group's capacitance to its top plate, each bottom plate's capacitance to everything else, and Cp, the top plate's capacitance to all but the groups. ngspice finds no DC operating point of the SG13G2 logic by Newton's method or by stepping, so on both kits a transient of 200 ns from zero settles the circuit first, and its node voltages are the nodesets of the AC run.

One ngspice run then converts a start-up input at mid-scale and the midpoints of 32 equal slices of 2 VREF p-p, one a period, with a CLK high time of 500 ns, from zero and with KLU. The steps are those of the logic datasheet, section 8, a print and maximum step of 2 ns with trtol 1, with device bypass. SG13G2 runs take Gear's method and a shunt of 10 Gohm from every node to ground (section 8). The bench reads, for each conversion, the rising edge of DONE, D at that edge, D 1 ns before the next falling edge of CLK, and the charge that VREF, VDD and VCM deliver over the period.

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

The sweep ran on the SKY130 schematic top at the four locked corners in the signoff run of `bash .ci/run` on a fresh clone at commit c1e7c68, on 6 cores of a machine shared with other runs. An earlier signoff run at commit abd4f98, whose SKY130 top is the same, gave the same figures but the CPU times. The top-plate wiring is the routing estimate of 136.9 fF a side.

| Corner       | busy (%) | dac_energy_ratio | energy (pJ) | VREF (pJ) | VDD (pJ) | VCM (pJ) | model_vref_ratio | Code errors | Hold errors | Least margin (LSB) |
|--------------|----------|------------------|-------------|-----------|----------|----------|------------------|-------------|-------------|--------------------|
| tt           | 56.8     | 0.853            | 17.28       | 6.65      | 10.65    | -0.03    | 1.009            | 0           | 0           | 0.017              |
| ss_hot_low   | 60.5     | 0.863            | 15.23       | 6.28      | 9.00     | -0.05    | 1.020            | 0           | 0           | 0.028              |
| ss_cold_low  | 61.6     | 0.762            | 13.51       | 5.57      | 7.72     | 0.22     | 0.901            | 15          | 0           | 0.028              |
| ff_cold_high | 54.5     | 0.851            | 20.14       | 6.93      | 13.26    | -0.05    | 1.008            | 8           | 0           | 0.004              |

At tt and ss_hot_low every code equals the model's, D holds from DONE to the next falling edge of CLK in every conversion, busy stays below 80 %, the DAC energy ratio below 0.9, and the energy at tt below 30 pJ. The energy model's asymmetric energy on the measured capacitances lies within 1 % of the transistor-level VREF energy at tt. At the other two corners the bench fails its code check, so signoff takes no figure there and the busy and dac_energy rows stay open. The first-compare fault of the shoal-sizer architecture, section 8, lands with the first dac_energy row that holds at every corner, so its patch is not planted by signoff yet. A trial run at commit abd4f98 planted it against an own row of dac_energy at tt, and the patched converter drew 1.19 times the model's VREF energy, which stops the bench on its own check at tt. The figures of those corners are printed by the bench before it fails, and are given here as printed.

At ff_cold_high the held full scale is 127.9 units, so the midpoints lie 0.004 to 0.11 LSB from the model's transitions, and 8 codes come out one code off, each away from mid-scale. That is a gain difference of about 0.1 % between the transistor level and the model, not a fault of the converter, but the check has no room for it. The test sweep_code_margin of tests/sweep.test holds the midpoints to 1/4 LSB from a transition at every corner and is listed as a miss.

At ss_cold_low the codes near the major carries come out up to 5 LSB off (28 as 32, 60 as 64, 116 as 111, 131 as 136). A run that wrote the plates of the fourth conversion, on a trial version with a slower delay cell, found the cause. The groups that rest at VCM are joined to the top plate by their units and held by their VCM switches, so each step of the top plate moves their bottom plates too. At ss_cold_low the VCM switches, sized to restore the array within 150 ns while CLK is high, pull those plates back with a time constant of 13 to 22 ns. Group C's plate still sat 0.16 V above VCM when the compare after A's move fired, about 10 ns later, and 0.20 V above it at the compare after B's. The switch step's rail bench holds the other groups at VCM by ideal sources, so it does not see this. Two longer loops were tried at ss_cold_low. A loop of two cells, 2.3 times the bench's settling, held the first four codes, where one cell gave 28 as 32, and one cell slowed to 1.5 times the bench's settling still gave 28 as 32 and 60 as 64 in the first eight. A loop long enough for the plates to return would not fit the 300 ns that the loop has, so the VCM switches must hold the plates during the loop, which makes A, B and C's VCM switches several times wider, or another VCM switch is needed. This is listed as shoal:miss:vcm_hold_cold.

The latest DONE at tt comes 568 ns after the rising edge of CLK, 68 ns into the conversion, for the first delay and nine compares.

SG13G2 has no sweep figures. Its top stops ngspice with a time step too small (section 8), and a run of the deck of `make conversion KIT=sg13g2` with Gear's method and the shunt, on the netlist of commit 8ad607f, gave the model's codes in the first six of its eight conversions before it stopped: 6, 40, 77, 109, 146 and 178, with busy from 55.5 to 56.6 % and VREF charges of 1.476, 2.149, 1.913, 1.413, 1.414 and 1.910 pC.

## 6 Second simulations and hand checks

Each figure of the sweep that signoff does not re-simulate is set beside a hand calculation or a second simulation once.

| Figure                              | Compared with                                                        | Result |
|-------------------------------------|----------------------------------------------------------------------|--------|
| capacitance of group A to its top plate | 32 units of the kit's MIM model from the unit size of the parameter file, by hand (tests/array.test) | 1764.0 fF on SKY130 and 1324.5 fF on SG13G2, equal to the hand figures within 0.01 % |
| DAC energy from VREF                | the energy model's asymmetric energy on the measured capacitances, held to 3 % at tt by the bench | 1.009 at tt (section 5) |
| codes                               | the energy model's codes on the measured capacitances                | equal at tt and ss_hot_low |
| step of the transient               | a run at a quarter of both steps, four conversions at tt (section 8)  | same codes, VREF energy within 0.13 % |
| delay of the top delay cell         | its delays between LOOP_START and LOOP_END in a transient of the top at tt, against the sizer's stage bench | rising 3.82 against 3.84 ns, falling 2.21 against 4.41 ns, a listed miss (logic datasheet, section 5) |

The hand figure of a SKY130 unit is 2 fF/um^2 over the unit widened by 0.15 um on each side, as the kit's MIM model draws it, and of an SG13G2 unit 1.5 fF/um^2 over the area and 40 aF/um over the perimeter.

## 7 Crossings

The sweep ran outside CI at the crossings that the specification's ranges allow on SKY130, with `tclsh benches/sweep.tcl --kit sky130` and the crossing options on the tree of commit 650d6e6, whose SKY130 top equals that of this release. Slow transistors at -40 C and the low supply is the locked ss_cold_low, and the kit's corner files carry the passives, so the passives are crossed by the options --res and --cap.

The three crossing runs gave the following. Each is a full sweep of 32 conversions with a CLK high time of 500 ns.

| Crossing                                   | Options                                | busy (%) | dac_energy_ratio | energy (pJ) | VCM (pJ) | model_vref_ratio | Code errors | Least margin (LSB) |
|--------------------------------------------|----------------------------------------|----------|------------------|-------------|----------|------------------|-------------|--------------------|
| fast transistors at 125 C, low supply      | ff_cold_high --temp 125 --vdd 1.62     | 57.1     | 1.456            | 25.39       | -1.10    | 1.722            | 2           | 0.003              |
| slow transistors, low resistors and capacitors | ss_cold_low --res low --cap low    | 61.6     | 0.781            | 12.16       | 0.14     | 0.923            | 15          | 0.003              |
| fast transistors, high resistors and capacitors | ff_cold_high --res high --cap high | 54.5     | 0.843            | 22.52       | -0.04    | 0.997            | 0           | 0.028              |

Busy stays below 80 % at every crossing. The fast crossing with high passives holds every figure. The slow crossing with low passives shows the code errors of ss_cold_low (section 5), 15 of them.

At the fast transistors, 125 C and the low supply, the converter draws 1.46 times the Vcm-based reference from VREF, over the row's 0.9, and 1.72 times the model's asymmetric energy. VCM takes back 0.95 to 1.54 pJ every conversion where it takes back about 0.03 pJ at tt, so the excess looks like a current from VREF to VCM through the switches that are off, which leak most at that crossing. That was not traced further. The dac_energy row fails there, and the case is listed as shoal:miss:dac_energy_fast_hot. Its two code errors lie 0.010 and 0.023 LSB from a model transition, the margin case of section 5.

SG13G2 has no crossing runs, since its sweep does not run (section 8).

## 8 Simulation and cost

SKY130 runs take the trapezoidal rule, a print and maximum step of 2 ns and trtol 1, the steps that the logic datasheet, section 8, showed fine enough, and device bypass. A sweep of four conversions at tt at a quarter of both steps gave the same codes, busy within 0.03 points and VREF energies within 0.13 % of the run at the full step, for 1.7 times the CPU (52.6 against 31.3 s a conversion, on a machine shared with other runs).

SG13G2 runs take Gear's method with a shunt of 10 Gohm from every node to ground, because ngspice stops on the SG13G2 top with a time step too small under every setting tried (logic datasheet, section 9). That setting ran furthest, to the seventh conversion, at about 140 s of CPU a conversion, so SG13G2's configuration holds no sweep bench. A full sweep would take about 80 CPU minutes a corner if it ran through, over the 60 minutes of a whole CI run.

The cost of a SKY130 sweep follows, from the CI run at commit c1e7c68 on 6 cores shared with other runs. A run is the array measurement, about 1.5 CPU minutes, and one transient of 33 periods.

| Corner       | CPU a conversion (s) | Time points a conversion | CPU of the run (min) |
|--------------|----------------------|--------------------------|----------------------|
| tt           | 28.8                 | 2,331                    | 17.3                 |
| ss_hot_low   | 27.8                 | 2,199                    | 16.8                 |
| ss_cold_low  | 28.5                 | 2,372                    | 17.2                 |
| ff_cold_high | 29.3                 | 2,440                    | 17.6                 |

The limit of the shoal-sizer architecture, section 10, is 6 s a conversion on SKY130. The SKY130 figures are about five times over it, and SG13G2's about twelve times over its 12 s. The first-compare fault, once its target holds, will add a flow run of the logic and one more sweep at tt, 815 s of wall time in a trial signoff run at commit abd4f98.

The whole CI run was measured on a fresh clone at commit c1e7c68 with an empty HOME, by `bash .ci/run` with CI=true. It took 2489 s, 41.5 minutes, on 2 cores (`taskset -c 6,7`) and 1402 s, 23.4 minutes, on 6 cores (`taskset -c 0-5`), both on a machine of 8 cores that other runs shared, so the bench set that runs now fits the 60 minutes of a CI run on 2 cores. The two signoff runs go side by side. SKY130's four sweeps run two at a time on 2 cores, and they set the wall time. The offset bench's 80 runs a kit are short transients, most of whose time is spent loading the models.

The CPU minutes of the signoff benches in that run follow, beside the lines of the shoal-sizer architecture, section 10. A sweep's figure is its bench's CPU figure and the array measurement. The offset bench's is the span of its run logs times the cores, an upper bound, and the fault's its wall time.

| Step                                                | Plan (CPU min) | This run (CPU min)       |
|-----------------------------------------------------|----------------|--------------------------|
| SKY130 sweep, 4 corners of 33 conversions            | 13             | 69                       |
| SKY130 carry, 4 corners of about 10 conversions      | 4              | not built                |
| first-compare fault, sweep at tt                     | 3              | not planted (about 19)   |
| quartered-switch fault, carry at two corners         | 2              | not planted              |
| SG13G2 sweep and carry on the schematic              | 35             | not run                  |
| offset, 40 samples a kit                             | 3              | at most 23               |
| guard-ring fault                                     | part of 22     | under 1                  |

Projected over the complete bench set of that section, with the conversions at the figures measured here, 28.8 s on SKY130 and 140 s on SG13G2, the 397 conversions alone take about 510 CPU minutes, 400 of them on SG13G2, against the 120 minutes of a whole run. Even at SG13G2's limit of 12 s the conversions would take about 140 minutes. The projection stays over, and is listed as shoal:miss:ci_budget.

## 9 Not yet done

The following parts are open, and each stands in the pending list.

- The top is not laid out, so every figure is of the schematic with a routing estimate on the top plates, and no row of the sweep is signed off.
- At ss_cold_low the VCM switches let the plates of the groups at VCM settle too slowly during the loop, and codes near the major carries come out up to 5 LSB off (section 5). The switch step needs a requirement for holding VCM during the loop.
- The code check of the sweep has no room for the midpoints' small distance from the model's transitions at ff_cold_high (section 5).
- The top delay cell's falling edge in the loop is about half that of the sizer's stage bench (logic datasheet, section 5).
- The SG13G2 top stops ngspice, so SG13G2 has no sweep figures, no crossing runs and no run at the least CLK high time (section 8).
- A transistor-level conversion takes about five times its limit on SKY130 and twelve times on SG13G2 (section 8).
