# sar8_comparator datasheet

## 1 Design

sar8_comparator is the clocked comparator of the 8-bit SAR converter. It is a StrongARM latch with an NMOS input pair, a clocked tail, a cross-coupled latch, four reset switches, two output inverters and a gate that asserts VALID once a decision is made. The same schematic is netlisted for SKY130 and SG13G2, and the SKY130 cell is laid out in Magic inside two closed guard rings.

The cell has the following ports.

| Port  | Direction | Description                                              |
|-------|-----------|----------------------------------------------------------|
| CLK   | input     | low resets the latch, high evaluates                     |
| INP   | input     | positive input, common mode at VCM                       |
| INN   | input     | negative input, common mode at VCM                       |
| OUTP  | output    | high when INP was above INN at the decision              |
| OUTN  | output    | high when INN was above INP at the decision              |
| VALID | output    | asserted once OUTP or OUTN is high, cleared by reset     |
| VDD   | supply    | 1.8 V on SKY130, 1.2 V on SG13G2                         |
| VSS   | supply    | ground and substrate                                     |

The devices and their sizes are listed below. Each size is a parameter of the kit's parameter file, and no device is multiplied.

| Device         | Role                     | Parameter W, L            | SKY130 W/L (um) | SG13G2 W/L (um) |
|----------------|--------------------------|---------------------------|-----------------|-----------------|
| MT             | clocked tail             | cmp_tail_w, cmp_tail_l    | 4 / 0.15        | 4 / 0.13        |
| M1, M2         | input pair               | cmp_pair_w, cmp_pair_l    | 8 / 0.5         | 8 / 0.5         |
| M3, M4         | latch NMOS               | cmp_latn_w, cmp_latn_l    | 1 / 0.15        | 1 / 0.13        |
| M5, M6         | latch PMOS               | cmp_latp_w, cmp_latp_l    | 1 / 0.15        | 1 / 0.13        |
| MR1 to MR4     | reset of latch and drains | cmp_rst_w, cmp_rst_l     | 0.5 / 0.15      | 0.5 / 0.13      |
| MBN1, MBN2, MVN | inverter NMOS           | cmp_invn_w, cmp_logic_l   | 0.5 / 0.15      | 0.5 / 0.13      |
| MBP1, MBP2, MVP | inverter PMOS           | cmp_invp_w, cmp_logic_l   | 1 / 0.15        | 1 / 0.13        |
| MNA, MNB       | NOR pull-down            | cmp_norn_w, cmp_logic_l   | 0.5 / 0.15      | 0.5 / 0.13      |
| MPA, MPB       | NOR pull-up stack        | cmp_norp_w, cmp_logic_l   | 2 / 0.15        | 2 / 0.13        |

The sizes are set by hand from the calculation of section 3. The sizer of the converter replaces them later, from .noise, the kit's mismatch model and the settling benches.

## 2 Operation

While CLK is low, MT is off and MR1 to MR4 hold both latch nodes (latn, latp) and both pair drains (xn, xp) at VDD. Both inverters then drive OUTP and OUTN low, and VALID is low.

When CLK rises, MT turns on and the input pair discharges xn and xp at rates set by INP and INN. Once the drains have fallen by about a threshold, M3 and M4 conduct, the latch nodes follow, and the cross-coupled pair regenerates. When INP is above INN, latn falls to VSS and latp returns to VDD, so OUTP rises. VALID is the OR of OUTP and OUTN, built as a NOR and an inverter, so it rises one gate delay after the output that won, and the SAR logic can store the decision on its rising edge.

When CLK falls, the reset switches restore all internal nodes and VALID falls within about 250 ps at typical.

## 3 Hand calculation

The converter's LSB is 2 VREF/256 with VREF equal to VDD, so it is 14.1 mV on SKY130 and 9.4 mV on SG13G2 at the nominal supplies. The comparator is sized for an input-referred noise of at most 0.1 LSB at every corner, so that the 64-point SNDR of the converter keeps its margin over 120 noisy runs.

### 3.1 Noise

During the integration phase each drain node of capacitance Cx is discharged by one device of the pair. An input difference vin moves the difference of the two integrated charges by gm vin T after a time T. The thermal noise current of each device has a one-sided density of 4kT gamma gm, so the difference of the two integrated noise charges has a variance of 4kT gamma gm T. Integration ends at T_int, when the latch NMOS turn on, and the input-referred noise is then

    vn^2 = 4 k T gamma / (gm T_int)

with gamma taken as 1. The noise of the latch after integration is divided by the integration gain and is left out of this estimate, so the target is met with margin left for it. gm is the small-signal transconductance of one pair device at the start of evaluation, with its drain at VDD and its gate at VDD/2, taken from two operating points 1 mV apart. T_int is measured in a transient of the schematic, from the CLK edge to the moment the common mode of the latch nodes has fallen 50 mV.

The estimate at every locked corner of SKY130 is given below. It was made by `tclsh benches/hand/comparator.tcl sky130` at commit 5fe0f29, on the schematic netlist.

| Corner       | VDD (V) | T (C) | ID (uA) | gm (uS) | gm/ID (1/V) | T_int (ps) | noise (mV) | noise (LSB) | decision, 0.5 LSB (ps) | decision, 0.01 LSB (ps) |
|--------------|---------|-------|---------|---------|-------------|------------|------------|-------------|------------------------|-------------------------|
| tt           | 1.80    | 27    | 118.7   | 645     | 5.4         | 84         | 0.55       | 0.039       | 330                    | 415                     |
| ss_hot_low   | 1.62    | 125   | 60.4    | 390     | 6.4         | 147        | 0.62       | 0.049       | 512                    | 642                     |
| ss_cold_low  | 1.62    | -40   | 42.6    | 478     | 11.2        | 172        | 0.40       | 0.031       | 595                    | 959                     |
| ff_cold_high | 1.98    | -40   | 228.3   | 1019    | 4.5         | 48         | 0.51       | 0.033       | 230                    | 279                     |

The same estimate for SG13G2 follows, made by `tclsh benches/hand/comparator.tcl sg13g2` at commit 5fe0f29.

| Corner       | VDD (V) | T (C) | ID (uA) | gm (uS) | gm/ID (1/V) | T_int (ps) | noise (mV) | noise (LSB) | decision, 0.5 LSB (ps) | decision, 0.01 LSB (ps) |
|--------------|---------|-------|---------|---------|-------------|------------|------------|-------------|------------------------|-------------------------|
| tt           | 1.20    | 27    | 207.5   | 887     | 4.3         | 72         | 0.51       | 0.054       | 367                    | 505                     |
| ss_hot_low   | 1.08    | 125   | 111.5   | 507     | 4.6         | 115        | 0.61       | 0.073       | 618                    | 873                     |
| ss_cold_low  | 1.08    | -40   | 100.0   | 718     | 7.2         | 122        | 0.38       | 0.046       | 673                    | 1300                    |
| ff_cold_high | 1.32    | -40   | 365.1   | 1306    | 3.6         | 49         | 0.45       | 0.044       | 234                    | 311                     |

The worst estimate is 0.049 LSB on SKY130 and 0.073 LSB on SG13G2, both at the slow hot corner, where the thermal noise is largest and gm/ID is lowest. A pair of 4 um had given 0.064 and 0.094 LSB, which left SG13G2 too little room for the latch noise, so the pair was widened to 8 um on both kits. Noise is hot-limited while speed is cold-limited, which is why both slow corners are run.

### 3.2 Decision time

The decision time, from the CLK edge to VALID at half the supply, is longest at the slow-cold corner, where the input pair has the least overdrive at VCM. For an input of 0.01 LSB it is 959 ps on SKY130 and 1300 ps on SG13G2 (section 3.1). A search of at most 9 decisions therefore spends under 12 ns in the comparator, a small part of the 1 us period, and the loop's delay element is set by the DAC settling. Smaller inputs take longer without bound, which is what the timeout of the SAR loop is for.

### 3.3 Offset

The threshold mismatch of both NMOS pairs was measured in 40 operating points of the SKY130 mismatch library with fixed seeds, by `tclsh benches/hand/pair_mismatch.tcl` at commit 5fe0f29. The results follow.

| Pair       | W (um) | L (um) | sigma of dVT (mV) | A_VT (mV um) |
|------------|--------|--------|-------------------|--------------|
| input pair | 8      | 0.5    | 2.79              | 5.59         |
| latch NMOS | 1      | 0.15   | 31.48             | 12.19        |

The input pair alone gives an offset of 2.8 mV, or 0.20 LSB, one sigma. The latch NMOS mismatch acts after integration and is divided by the integration gain, gm T_int/Cx, which is about (gm/ID) times the 0.6 V drop at which the latch turns on, or about 3 at typical. This bounds its share at about 10 mV, and the measured total of section 5 shows that the bound is loose. The stretch row allows 2 LSB.

## 4 Layout

The SKY130 cell is drawn by a Magic Tcl generator from the sizes of the parameter file, with the kit's device rules but no kit cell. The NMOS devices sit in the lower half inside a closed ring of p+ taps tied to VSS, and the PMOS devices sit in an n-well in the upper half inside a closed ring of n+ taps tied to VDD. The rows are mirrored about the vertical axis of the input pair, with the tail on the axis. Every port is labelled on metal in the cell.

The two latch gate wires cross the axis as an X on three tracks, so that each latch node runs the same length beside the same neighbours, and the bus of the VALID gate's internal node runs on both sides. The remaining asymmetries are the X itself, the series pull-up stack of the NOR, and the output inverter of VALID, which sits on the right. The cell measures 11.65 um by 28.24 um as drawn, and signoff reports an area of 330.59 um^2 with 54.96 fF of extracted wiring capacitance, in the run of section 5.

The project's rule script checks that each ring is closed and holds all devices of its kind. A copy of the generator with the substrate ring removed is a planted fault, and the rule script must fail on it.

## 5 Verification

The results below come from `bash .ci/run` at commit 71a67ed, in a fresh clone on 8 cores, which runs `signoff run signoff/sar8_sky130.toml` and `signoff run signoff/sar8_sg13g2.toml`.

| Check or figure                                   | SKY130                         | SG13G2                       |
|---------------------------------------------------|--------------------------------|------------------------------|
| DRC, Magic full rules and the kit's KLayout deck  | pass, no violation             | not laid out                 |
| LVS with sizes                                    | pass, 21 devices and 8 ports   | not laid out                 |
| extraction                                        | pass, 54.96 fF of wiring       | not laid out                 |
| guard-ring fault caught by the rule script        | pass                           | not laid out                 |
| offset, worst of 40 samples at tt                 | 1.42 LSB, extracted            | 1.52 LSB, schematic          |
| offset, sigma and mean of 40 samples              | 5.23 mV and -0.92 mV           | 6.54 mV and 0.32 mV          |

The offset bench bisects the trip point of the comparator alone, 16 steps in a window of 16 LSB that it first checks to bracket the trip point. It holds each trial input steady through the reset phase and reads OUTP at the end of the evaluation. Without mismatch, the trip point is within 2 uV of zero on the schematic, and between 0.05 mV and 0.08 mV at the four corners on the extracted SKY130 layout, by `signoff sim signoff/sar8_sky130.toml offset --samples 0` at commit 71a67ed. An earlier layout, whose latch wires crossed at two heights and whose VALID bus ran on one side only, tripped at -2.1 mV at tt by the same command at commit 5fe0f29.

The worst SKY130 sample is 19.9 mV, nearly four times the sigma, and the hand estimate of section 3.3 puts most of the spread in the latch NMOS of 1 um by 0.15 um. A longer latch NMOS is the first change to make if the offset row is to gain margin.

The bench also prints the CPU time and the time points of its first transient, 8 ns of the extracted cell. In the SKY130 run above this took 0.119 s for 814 time points of 21 transistors, which is 7.0 us of CPU per transistor and time point, against the 7.5 us that the plan's budget assumes. The run shared the machine with other simulations, so this is a first reading of the budget and not yet a measurement of it.

The following are not yet done. The noise estimate has not been checked against a transient-noise simulation, which is part of the sizer. SG13G2 is not laid out, so its figures are from the schematic. The latch noise is not included in the estimate of section 3.1.
