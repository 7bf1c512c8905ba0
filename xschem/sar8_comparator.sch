v {xschem version=3.4.6 file_version=1.2
* ---------------------------------------------------------------------------
* sar8_comparator.sch   StrongARM comparator with VALID detect
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 200 40 200 70 {}
N 120 -350 120 -320 {}
N 280 -350 280 -320 {}
N -20 -350 -20 -320 {}
N 420 -350 420 -320 {}
N -180 -190 -180 -160 {}
N 580 -190 580 -160 {}
N 800 -270 800 -240 {}
N 800 -80 800 -50 {}
N 1080 -270 1080 -240 {}
N 1080 -80 1080 -50 {}
N 1340 -40 1340 -10 {}
N 1500 -40 1500 -10 {}
N 1340 -350 1340 -320 {}
N 1600 -80 1600 -50 {}
N 1600 -270 1600 -240 {}
N 120 -400 120 -350 {}
N 280 -400 280 -350 {}
N -20 -400 -20 -350 {}
N 420 -400 420 -350 {}
N -180 -400 -180 -190 {}
N 580 -400 580 -190 {}
N 800 -400 800 -270 {}
N 1080 -400 1080 -270 {}
N 1340 -400 1340 -350 {}
N 1600 -400 1600 -270 {}
N 200 70 200 120 {}
N 800 -50 800 120 {}
N 1080 -50 1080 120 {}
N 1340 -10 1340 120 {}
N 1500 -10 1500 120 {}
N 1600 -50 1600 120 {}
N 120 -290 120 -230 {}
N 120 -230 120 -210 {}
N 280 -290 280 -250 {}
N 280 -250 280 -210 {}
N 160 -320 160 -250 {}
N 160 -250 160 -180 {}
N 240 -320 240 -230 {}
N 240 -230 240 -180 {}
N 160 -250 280 -250 {}
N 120 -230 240 -230 {}
N -20 -290 120 -290 {}
N 280 -290 420 -290 {}
N 120 -150 120 -130 {}
N 120 -130 120 -90 {}
N 280 -150 280 -130 {}
N 280 -130 280 -90 {}
N -180 -130 120 -130 {}
N 280 -130 580 -130 {}
N 120 -30 200 -30 {}
N 200 -30 280 -30 {}
N 200 -30 200 10 {}
N 40 -60 80 -60 {}
N 320 -60 360 -60 {}
N 100 40 160 40 {}
N 760 -240 760 -160 {}
N 760 -160 760 -80 {}
N 720 -160 760 -160 {}
N 800 -210 800 -160 {}
N 800 -160 800 -110 {}
N 800 -160 860 -160 {}
N 1040 -240 1040 -160 {}
N 1040 -160 1040 -80 {}
N 1000 -160 1040 -160 {}
N 1080 -210 1080 -160 {}
N 1080 -160 1080 -110 {}
N 1080 -160 1140 -160 {}
N 1340 -290 1340 -270 {}
N 1340 -270 1340 -250 {}
N 1340 -190 1340 -120 {}
N 1340 -120 1340 -70 {}
N 1340 -120 1500 -120 {}
N 1500 -120 1560 -120 {}
N 1500 -120 1500 -70 {}
N 1560 -240 1560 -120 {}
N 1560 -120 1560 -80 {}
N 1600 -210 1600 -160 {}
N 1600 -160 1600 -110 {}
N 1600 -160 1660 -160 {}
N -300 -400 -180 -400 {}
N -180 -400 -20 -400 {}
N -20 -400 120 -400 {}
N 120 -400 280 -400 {}
N 280 -400 420 -400 {}
N 420 -400 580 -400 {}
N 580 -400 800 -400 {}
N 800 -400 1080 -400 {}
N 1080 -400 1340 -400 {}
N 1340 -400 1600 -400 {}
N 1600 -400 1640 -400 {}
N -300 120 200 120 {}
N 200 120 800 120 {}
N 800 120 1080 120 {}
N 1080 120 1340 120 {}
N 1340 120 1500 120 {}
N 1500 120 1600 120 {}
N 1600 120 1640 120 {}
C {symbols/nmos.sym} 180 40 0 0 {name=MT W=cmp_tail_w L=cmp_tail_l}
C {symbols/nmos.sym} 100 -60 0 0 {name=M1 W=cmp_pair_w L=cmp_pair_l}
C {symbols/nmos.sym} 300 -60 0 1 {name=M2 W=cmp_pair_w L=cmp_pair_l}
C {symbols/nmos.sym} 140 -180 0 1 {name=M3 W=cmp_latn_w L=cmp_latn_l}
C {symbols/nmos.sym} 260 -180 0 0 {name=M4 W=cmp_latn_w L=cmp_latn_l}
C {symbols/pmos.sym} 140 -320 0 1 {name=M5 W=cmp_latp_w L=cmp_latp_l}
C {symbols/pmos.sym} 260 -320 0 0 {name=M6 W=cmp_latp_w L=cmp_latp_l}
C {symbols/pmos.sym} -40 -320 0 0 {name=MR1 W=cmp_rst_w L=cmp_rst_l}
C {symbols/pmos.sym} 440 -320 0 1 {name=MR2 W=cmp_rst_w L=cmp_rst_l}
C {symbols/pmos.sym} -200 -160 0 0 {name=MR3 W=cmp_rst_w L=cmp_rst_l}
C {symbols/pmos.sym} 600 -160 0 1 {name=MR4 W=cmp_rst_w L=cmp_rst_l}
C {symbols/pmos.sym} 780 -240 0 0 {name=MBP1 W=cmp_invp_w L=cmp_logic_l}
C {symbols/nmos.sym} 780 -80 0 0 {name=MBN1 W=cmp_invn_w L=cmp_logic_l}
C {symbols/pmos.sym} 1060 -240 0 0 {name=MBP2 W=cmp_invp_w L=cmp_logic_l}
C {symbols/nmos.sym} 1060 -80 0 0 {name=MBN2 W=cmp_invn_w L=cmp_logic_l}
C {symbols/nmos.sym} 1320 -40 0 0 {name=MNA W=cmp_norn_w L=cmp_logic_l}
C {symbols/nmos.sym} 1480 -40 0 0 {name=MNB W=cmp_norn_w L=cmp_logic_l}
C {symbols/pmos.sym} 1320 -320 0 0 {name=MPA W=cmp_norp_w L=cmp_logic_l}
C {symbols/pmos.sym} 1320 -220 0 0 {name=MPB W=cmp_norp_w L=cmp_logic_l}
C {symbols/nmos.sym} 1580 -80 0 0 {name=MVN W=cmp_invn_w L=cmp_logic_l}
C {symbols/pmos.sym} 1580 -240 0 0 {name=MVP W=cmp_invp_w L=cmp_logic_l}
C {devices/ipin.sym} 100 40 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 40 -60 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} 360 -60 0 1 {name=p3 lab=INN}
C {devices/opin.sym} 860 -160 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} 1140 -160 0 0 {name=p5 lab=OUTN}
C {devices/opin.sym} 1660 -160 0 0 {name=p6 lab=VALID}
C {devices/iopin.sym} -300 -400 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -300 120 0 1 {name=p8 lab=VSS}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 280 -180 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 1340 -220 0 1 {name=l5 lab=VDD}
C {devices/lab_wire.sym} 120 -230 0 0 {name=l6 lab=latn}
C {devices/lab_wire.sym} 280 -250 0 1 {name=l7 lab=latp}
C {devices/lab_wire.sym} 120 -130 0 0 {name=l8 lab=xn}
C {devices/lab_wire.sym} 280 -130 0 1 {name=l9 lab=xp}
C {devices/lab_wire.sym} 200 -30 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} -60 -320 0 0 {name=l11 lab=CLK}
C {devices/lab_pin.sym} 460 -320 0 1 {name=l12 lab=CLK}
C {devices/lab_pin.sym} -220 -160 0 0 {name=l13 lab=CLK}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l14 lab=CLK}
C {devices/lab_pin.sym} 720 -160 0 0 {name=l15 lab=latn}
C {devices/lab_pin.sym} 1000 -160 0 0 {name=l16 lab=latp}
C {devices/lab_wire.sym} 1340 -270 0 0 {name=l17 lab=nor}
C {devices/lab_wire.sym} 1500 -120 0 0 {name=l18 lab=validb}
C {devices/lab_pin.sym} 1300 -320 0 0 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=l20 lab=OUTN}
C {devices/lab_pin.sym} 1300 -40 0 0 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 1460 -40 0 0 {name=l22 lab=OUTN}
