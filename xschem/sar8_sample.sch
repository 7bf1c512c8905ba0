v {xschem version=3.4.6 file_version=1.2
* ---------------------------------------------------------------------------
* sar8_sample.sch   bootstrapped input switch of one side
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {CLK high tracks. CBOOT, charged to VDD in hold, lifts the gate to about VIN + VDD.} -700 -500 0 0 0.3 0.3 {}
T {MPROT keeps every device within VDD while the gate sits above it.} -700 -470 0 0 0.3 0.3 {}
T {One bottom switch a bottom-sampled group, since T, C0 and C1 each move on their own in the loop.} -700 -440 0 0 0.3 0.3 {}
C {devices/ipin.sym} -860 -340 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -860 -300 0 0 {name=p2 lab=VIN}
C {devices/iopin.sym} -880 -240 0 1 {name=p3 lab=TOP}
C {devices/iopin.sym} -880 -200 0 1 {name=p4 lab=BOT_T}
C {devices/iopin.sym} -880 -160 0 1 {name=p5 lab=BOT_C0}
C {devices/iopin.sym} -880 -120 0 1 {name=p6 lab=BOT_C1}
C {devices/iopin.sym} -880 -60 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} -880 -20 0 1 {name=p8 lab=VSS}
C {symbols/pmos.sym} -600 -300 0 0 {name=MINVP W=smp_invp_w L=smp_dev_l}
C {symbols/nmos.sym} -600 -100 0 0 {name=MINVN W=smp_invn_w L=smp_dev_l}
C {symbols/pmos.sym} -300 -300 0 0 {name=MBCHG W=smp_chg_w L=smp_dev_l}
C {symbols/cap.sym} -280 -180 0 0 {name=CBOOT W=smp_boot_w L=smp_boot_l}
C {symbols/nmos.sym} -300 -30 0 0 {name=MBDIS W=smp_dis_w L=smp_dev_l}
C {symbols/pmos.sym} 0 -180 0 0 {name=MGATE W=smp_gate_w L=smp_dev_l}
C {symbols/nmos.sym} 0 -30 0 0 {name=MPROT W=smp_prot_w L=smp_dev_l}
C {symbols/nmos.sym} 0 70 0 0 {name=MGDIS W=smp_prot_w L=smp_dev_l}
C {symbols/pmos.sym} 300 -300 0 0 {name=MZUP W=smp_z_w L=smp_dev_l}
C {symbols/nmos.sym} 300 -100 0 0 {name=MZSTART W=smp_z_w L=smp_dev_l}
C {symbols/nmos.sym} 450 -100 0 0 {name=MZKEEP W=smp_z_w L=smp_dev_l}
C {symbols/nmos.sym} 700 -300 0 0 {name=MBIN W=smp_in_w L=smp_l}
C {symbols/nmos.sym} 700 -130 0 0 {name=MSW W=smp_w L=smp_l}
C {symbols/nmos.sym} 700 30 0 0 {name=MBOT_T W=smp_bot_w L=smp_l}
C {symbols/nmos.sym} 700 190 0 0 {name=MBOT_C0 W=smp_bot_w L=smp_l}
C {symbols/nmos.sym} 700 350 0 0 {name=MBOT_C1 W=smp_bot_w L=smp_l}
N -700 -400 -580 -400 {}
N -580 -400 -280 -400 {}
N -280 -400 320 -400 {}
C {devices/lab_pin.sym} -700 -400 0 0 {name=l1 lab=VDD}
N -700 200 -580 200 {}
N -580 200 -280 200 {}
N -280 200 20 200 {}
C {devices/lab_pin.sym} -700 200 0 0 {name=l2 lab=VSS}
N -580 -400 -580 -330 {}
N -580 -270 -580 -200 {}
N -580 -200 -580 -130 {}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l3 lab=clkb}
N -580 -70 -580 200 {}
N -620 -300 -620 -200 {}
N -620 -200 -620 -100 {}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l4 lab=CLK}
C {devices/lab_pin.sym} -580 -300 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l6 lab=VSS}
N -280 -400 -280 -330 {}
N -280 -270 -280 -240 {}
N -280 -240 -280 -210 {}
N -280 -150 -280 -100 {}
N -280 -100 -280 -60 {}
N -280 0 -280 200 {}
C {devices/lab_wire.sym} -280 -240 0 0 {name=l7 lab=boot_top}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l8 lab=boot_bot}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l9 lab=gate}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l10 lab=boot_top}
C {devices/lab_pin.sym} -320 -30 0 0 {name=l11 lab=clkb}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l12 lab=VSS}
N -280 -240 20 -240 {}
N 20 -240 20 -210 {}
N 20 -150 20 -100 {}
N 20 -100 20 -60 {}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l13 lab=gate}
N 20 0 20 20 {}
N 20 20 20 40 {}
C {devices/lab_wire.sym} 20 20 0 0 {name=l14 lab=mid}
N 20 100 20 200 {}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l15 lab=z}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l16 lab=boot_top}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -20 70 0 0 {name=l19 lab=clkb}
C {devices/lab_pin.sym} 20 70 0 1 {name=l20 lab=VSS}
N 320 -400 320 -330 {}
N 320 -270 320 -200 {}
N 320 -200 320 -160 {}
N 320 -160 320 -130 {}
N 320 -160 470 -160 {}
N 470 -160 470 -130 {}
C {devices/lab_wire.sym} 320 -200 0 0 {name=l21 lab=z}
N 320 -70 320 -40 {}
N 470 -70 470 -40 {}
N 320 -40 470 -40 {}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l22 lab=boot_bot}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l23 lab=CLK}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l25 lab=CLK}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l27 lab=gate}
C {devices/lab_pin.sym} 470 -100 0 1 {name=l28 lab=VSS}
N 720 -330 720 -360 {}
N 720 -360 800 -360 {}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l29 lab=gate}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l30 lab=boot_bot}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l31 lab=VSS}
N 720 -160 720 -190 {}
N 720 -190 800 -190 {}
C {devices/lab_pin.sym} 680 -130 0 0 {name=l32 lab=gate}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l33 lab=TOP}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l34 lab=VSS}
N 720 0 720 -30 {}
N 720 -30 800 -30 {}
C {devices/lab_pin.sym} 680 30 0 0 {name=l35 lab=gate}
C {devices/lab_pin.sym} 720 60 0 1 {name=l36 lab=BOT_T}
C {devices/lab_pin.sym} 720 30 0 1 {name=l37 lab=VSS}
N 720 160 720 130 {}
N 720 130 800 130 {}
C {devices/lab_pin.sym} 680 190 0 0 {name=l39 lab=gate}
C {devices/lab_pin.sym} 720 220 0 1 {name=l40 lab=BOT_C0}
C {devices/lab_pin.sym} 720 190 0 1 {name=l41 lab=VSS}
N 720 320 720 290 {}
N 720 290 800 290 {}
C {devices/lab_pin.sym} 680 350 0 0 {name=l42 lab=gate}
C {devices/lab_pin.sym} 720 380 0 1 {name=l43 lab=BOT_C1}
C {devices/lab_pin.sym} 720 350 0 1 {name=l44 lab=VSS}
N 800 -360 800 -190 {}
N 800 -190 800 -30 {}
N 800 -30 800 130 {}
N 800 130 800 290 {}
C {devices/lab_pin.sym} 800 -360 0 1 {name=l38 lab=VIN}
