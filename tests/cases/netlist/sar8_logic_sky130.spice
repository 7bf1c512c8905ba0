* sar8_logic_sky130.spice   written for tests/netlist.test, a stand-in of the flow's netlist
* The ports run in reverse order with the bus as D0 to D7, which the
* netlister must map to the symbol's pins by name.
.subckt sar8_logic VSS VDD DONE D7 D6 D5 D4 D3 D2 D1 D0 T_VCMB
+ T_VCM C0_VCMB C0_VCM C0_DNB C0_DN C0_UPB C0_UP C1_VCMB C1_VCM C1_DNB C1_DN C1_UPB
+ C1_UP C2_VCMB C2_VCM C2_DNB C2_DN C2_UPB C2_UP C3_VCMB C3_VCM C3_DNB C3_DN C3_UPB
+ C3_UP C4_VCMB C4_VCM C4_DNB C4_DN C4_UPB C4_UP C_VCMB C_VCM C_DNB C_DN C_UPB
+ C_UP B_VCMB B_VCM B_DNB B_DN B_UPB B_UP A_VCMB A_VCM A_DNB A_DN A_UPB
+ A_UP LOOP_END LOOP_START FIRST_END FIRST_START SAMPLE CMPCLK VALID OUTN OUTP CLK
XCLK_INVERTER CLK VSS VSS VDD VDD CMPCLK sky130_fd_sc_hd__inv_1
.ends sar8_logic
