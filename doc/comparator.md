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
| M1, M2         | input pair               | cmp_pair_w, cmp_pair_l    | 6.73 / 0.5      | 6.73 / 0.5      |
| M3, M4         | latch NMOS               | cmp_latn_w, cmp_latn_l    | 1 / 0.15        | 2 / 0.26        |
| M5, M6         | latch PMOS               | cmp_latp_w, cmp_latp_l    | 1 / 0.15        | 1 / 0.13        |
| MR1 to MR4     | reset of latch and drains | cmp_rst_w, cmp_rst_l     | 0.5 / 0.15      | 0.5 / 0.13      |
| MBN1, MBN2, MVN | inverter NMOS           | cmp_invn_w, cmp_logic_l   | 0.5 / 0.15      | 0.5 / 0.13      |
| MBP1, MBP2, MVP | inverter PMOS           | cmp_invp_w, cmp_logic_l   | 1 / 0.15        | 1 / 0.13        |
| MNA, MNB       | NOR pull-down            | cmp_norn_w, cmp_logic_l   | 0.5 / 0.15      | 0.5 / 0.13      |
| MPA, MPB       | NOR pull-up stack        | cmp_norp_w, cmp_logic_l   | 2 / 0.15        | 2 / 0.13        |

The input pair and the latch NMOS are sized by `make size` (sizer report, section 2), the pair for noise from .noise and the latch NMOS for offset by Monte Carlo. The other devices keep the sizes set by hand from the calculation of section 3.

## 2 Operation

While CLK is low, MT is off and MR1 to MR4 hold both latch nodes (latn, latp) and both pair drains (xn, xp) at VDD. Both inverters then drive OUTP and OUTN low, and VALID is low.

When CLK rises, MT turns on and the input pair discharges xn and xp at rates set by INP and INN. Once the drains have fallen by about a threshold, M3 and M4 conduct, the latch nodes follow, and the cross-coupled pair regenerates. When INP is above INN, latn falls to VSS and latp returns to VDD, so OUTP rises. VALID is the OR of OUTP and OUTN, built as a NOR and an inverter, so it rises one gate delay after the output that won, and the SAR logic can store the decision on its rising edge.

When CLK falls, the reset switches restore all internal nodes and VALID falls within about 250 ps at typical.

## 3 Hand calculation

The converter's LSB is 2 VREF/256 with VREF equal to VDD, so it is 14.1 mV on SKY130 and 9.4 mV on SG13G2 at the nominal supplies. The comparator is sized for an input-referred noise of at most 0.1 LSB at every corner, so that the 64-point SNDR of the converter keeps its margin over 120 noisy runs.

### 3.1 Noise

During the integration phase each drain node of capacitance Cx is discharged by one device of the pair. An input difference vin moves the difference of the two integrated charges by gm vin T after a time T. The thermal noise current of each device has a one-sided density of 4kT gamma gm, so the difference of the two integrated noise charges has a variance of 4kT gamma gm T. Integration ends at T_int, when the latch NMOS turn on, and the input-referred noise is then

    vn^2 = 4 k T gamma / (gm T_int)

with gamma taken as 1. The noise of the latch after integration is divided by the integration gain and is left out of this estimate, so the target is met with margin left for it. gm is the small-signal transconductance of one pair device at the start of evaluation, with its drain at VDD and its gate at VDD/2, taken from two operating points with both gates 1 mV apart. T_int is measured in a transient of the schematic, from the CLK edge to the moment the common mode of the latch nodes has fallen 50 mV.

The estimate at every locked corner of SKY130, at the sizes of section 1, is given below. It was made by `tclsh benches/hand/comparator.tcl sky130` at commit bacd74e, on the schematic netlist.

| Corner       | VDD (V) | T (C) | ID (uA) | gm (uS) | gm/ID (1/V) | T_int (ps) | noise (mV) | noise (LSB) | decision, 0.5 LSB (ps) | decision, 0.01 LSB (ps) |
|--------------|---------|-------|---------|---------|-------------|------------|------------|-------------|------------------------|-------------------------|
| tt           | 1.80    | 27    | 104.5   | 581     | 5.6         | 81         | 0.59       | 0.042       | 334                    | 421                     |
| ss_hot_low   | 1.62    | 125   | 53.3    | 351     | 6.6         | 143        | 0.66       | 0.052       | 519                    | 655                     |
| ss_cold_low  | 1.62    | -40   | 36.8    | 423     | 11.5        | 172        | 0.42       | 0.033       | 616                    | 1028                    |
| ff_cold_high | 1.98    | -40   | 201.8   | 921     | 4.6         | 46         | 0.55       | 0.036       | 226                    | 276                     |

The same estimate for SG13G2 follows, made by `tclsh benches/hand/comparator.tcl sg13g2` at commit bacd74e.

| Corner       | VDD (V) | T (C) | ID (uA) | gm (uS) | gm/ID (1/V) | T_int (ps) | noise (mV) | noise (LSB) | decision, 0.5 LSB (ps) | decision, 0.01 LSB (ps) |
|--------------|---------|-------|---------|---------|-------------|------------|------------|-------------|------------------------|-------------------------|
| tt           | 1.20    | 27    | 181.7   | 809     | 4.5         | 61         | 0.58       | 0.062       | 377                    | 486                     |
| ss_hot_low   | 1.08    | 125   | 96.7    | 459     | 4.7         | 96         | 0.71       | 0.084       | 638                    | 835                     |
| ss_cold_low  | 1.08    | -40   | 85.9    | 646     | 7.5         | 99         | 0.45       | 0.053       | 660                    | 1002                    |
| ff_cold_high | 1.32    | -40   | 324.6   | 1210    | 3.7         | 42         | 0.50       | 0.049       | 238                    | 296                     |

The estimate first sized the hand pair of 8 um. `make size` now takes the pair from .noise instead, as the least width on its grid whose decision noise stays within 0.0707 LSB at every corner (sizer report, section 2.1). That gives 6.73 um on both kits, limited at ss_hot_low.

The .noise result and this estimate part for two reasons. The estimate moves both gates together, so the tail, a switch in triode, lets the common source follow and its gm reads low, by 28 % on SKY130 and 33 % on SG13G2 at tt against the gm that .noise sees for a differential input. And the excess noise factor gamma that .noise gives is near 2 in the SKY130 models and near 0.85 in the SG13G2 models, not 1. At tt this estimate gives 0.59 mV on SKY130 and 0.58 mV on SG13G2, where .noise gives 0.718 mV and 0.450 mV. Noise is hot-limited while speed is cold-limited, which is why both slow corners are run.

### 3.2 Decision time

The decision time, from the CLK edge to VALID at half the supply, is longest at the slow-cold corner, where the input pair has the least overdrive at VCM. For an input of 0.01 LSB it is 1028 ps on SKY130 and 1002 ps on SG13G2 (section 3.1). A search of at most 9 decisions therefore spends under 10 ns in the comparator, a small part of the 1 us period, and the loop's delay element is set by the DAC settling. Smaller inputs take longer without bound, which is what the timeout of the SAR loop is for.

### 3.3 Offset

The threshold mismatch of both SKY130 NMOS pairs was measured in 40 operating points of the kit's mismatch library with fixed seeds, by `tclsh benches/hand/pair_mismatch.tcl` at commit bacd74e. The results follow.

| Pair       | W (um) | L (um) | sigma of dVT (mV) | A_VT (mV um) |
|------------|--------|--------|-------------------|--------------|
| input pair | 6.73   | 0.5    | 3.53              | 6.48         |
| latch NMOS | 1      | 0.15   | 30.28             | 11.73        |

The input pair alone gives an offset of 3.5 mV, or 0.25 LSB, one sigma. The latch NMOS mismatch acts after integration and is divided by the integration gain, gm T_int/Cx, which is about (gm/ID) times the 0.6 V drop at which the latch turns on, or about 3 at typical. This bounds its share at about 10 mV, and the measured total of section 5 shows that the bound is loose. The stretch row allows 2 LSB.

On SG13G2 the latch NMOS set the worst sample at the fast, hot, low-supply crossing. At the hand size of 1 um by 0.13 um it reached 2.15 LSB there. A longer device of the same width left it at 1.82 LSB from 0.26 um to 0.37 um, so `make size` scales the width with the length, and 2 um by 0.26 um holds it to 1.42 LSB (sizer report, section 2.2).

## 4 Layout

The SKY130 cell is drawn by a Magic Tcl generator from the sizes of the parameter file, with the kit's device rules but no kit cell. The NMOS devices sit in the lower half inside a closed ring of p+ taps tied to VSS, and the PMOS devices sit in an n-well in the upper half inside a closed ring of n+ taps tied to VDD. The rows are mirrored about the vertical axis of the input pair, with the tail on the axis. Every port is labelled on metal in the cell.

The two latch gate wires cross the axis as an X on three tracks, so that each latch node runs the same length beside the same neighbours, and the bus of the VALID gate's internal node runs on both sides. The remaining asymmetries are the X itself, the series pull-up stack of the NOR, and the output inverter of VALID, which sits on the right. The cell measures 11.65 um by 26.97 um as drawn at the sizes of section 1, and signoff reports an area of 315.79 um^2 with 54.40 fF of extracted wiring capacitance, in the run of section 5.

The project's rule script checks that each ring is closed and holds all devices of its kind. A copy of the generator with the substrate ring removed is a planted fault, and the rule script must fail on it.

## 5 Verification

The results below come from `make signoff-sky130` and `make signoff-sg13g2` at commit bacd74e on 8 cores, which run `signoff run signoff/sar8_sky130.toml` and `signoff run signoff/sar8_sg13g2.toml` on the sizes of section 1. signoff runs the SKY130 offset on the extracted layout and the SG13G2 offset on the schematic, since SG13G2 is not laid out.

| Check or figure                                   | SKY130                         | SG13G2                       |
|---------------------------------------------------|--------------------------------|------------------------------|
| DRC, Magic full rules and the kit's KLayout deck  | pass, no violation             | not laid out                 |
| LVS with sizes                                    | pass, 21 devices and 8 ports   | not laid out                 |
| extraction                                        | pass, 54.40 fF of wiring       | not laid out                 |
| guard-ring fault caught by the rule script        | pass                           | not laid out                 |
| offset row, worst of 40 samples at tt             | 1.02 LSB, sample 30            | 0.95 LSB, sample 34          |
| offset_crossing row, worst of 40 samples          | 1.16 LSB, sample 30            | 1.42 LSB, sample 34          |

Both rows are stretch rows of 2 LSB, and both hold on both kits. The SG13G2 figures equal those of `make size` sample for sample (sizer report, section 2.2), since the sizer runs the same bench with the same seeds on the same schematic.

The extracted SKY130 offset at every locked corner and at the crossing follows. It was made by `signoff sim signoff/sar8_sky130.toml offset --corner tt,ss_hot_low,ss_cold_low,ff_cold_high` at commit e82a49c, whose comparator sizes and layout are those of section 1, and the crossing is the ff_cold_high line of its offset_crossing row.

| Point        | sigma (mV) | mean (mV) | worst (LSB) | worst sample |
|--------------|------------|-----------|-------------|--------------|
| tt           | 5.46       | 1.63      | 1.02        | 30           |
| ss_hot_low   | 5.16       | 1.52      | 1.04        | 30           |
| ss_cold_low  | 3.98       | 1.14      | 0.77        | 1            |
| ff_cold_high | 6.03       | 1.82      | 1.08        | 30           |
| crossing     | 5.54       | 1.63      | 1.16        | 30           |

The schematic of the same sizes gives a sigma of 5.44 mV at tt and a worst sample of 0.90 LSB, sample 18 (sizer report, section 2.2). The sigma agrees within 1 %, while the worst samples differ because the extracted netlist orders its devices differently and so draws each sample's mismatch in another order. The extracted sample 30 stands 2.3 sigma above the mean. With the hand sizes, the extracted worst at tt had been 1.42 LSB, also at sample 30.

The offset bench bisects the trip point of the comparator alone, 16 steps in a window of 16 LSB that it first checks to bracket the trip point. It holds each trial input steady through the reset phase and reads OUTP at the end of the evaluation. Without mismatch, the trip point of the extracted SKY130 layout lies between 0.05 mV and 0.10 mV at the four corners, by `signoff sim signoff/sar8_sky130.toml offset --samples 0` at commit 3ea5437.

The bench also prints the CPU time and the time points of its first transient, 8 ns of the extracted cell. In the run of the corner table above this took from 0.067 s to 0.157 s over the 40 samples at tt for 814 time points of 21 transistors, which is 3.9 to 9.2 us of CPU per transistor and time point, against the 7.5 us that the plan's budget assumes. The runs shared the machine with other simulations, so this is a reading of the budget and not yet a measurement of it.

The following are not yet done. The noise is checked by a decision-probability run with a trnoise source at the input (sizer report, section 3.1), and no transient-noise simulation of the comparator's own devices has been run. The latch noise is not included in the estimate of section 3.1. SG13G2 is not laid out, so its figures are from the schematic.
