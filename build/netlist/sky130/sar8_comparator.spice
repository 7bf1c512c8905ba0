* reference netlist of sar8_comparator for SKY130, written by hand for the layout work
.subckt sar8_comparator CLK INP INN OUTP OUTN VALID VDD VSS
XMT   tail  CLK   VSS  VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15
XM1   xn    INP   tail VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5
XM2   xp    INN   tail VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5
XM3   latn  latp  xn   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15
XM4   latp  latn  xp   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15
XM5   latn  latp  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15
XM6   latp  latn  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15
XMR1  latn  CLK   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMR2  latp  CLK   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMR3  xn    CLK   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMR4  xp    CLK   VDD  VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XMBP1 OUTP  latn  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15
XMBN1 OUTP  latn  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMBP2 OUTN  latp  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15
XMBN2 OUTN  latp  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMNA  validb OUTP VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMNB  validb OUTN VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMPA  nor   OUTP  VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15
XMPB  validb OUTN nor  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15
XMVN  VALID validb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMVP  VALID validb VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15
.ends
