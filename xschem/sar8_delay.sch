v {xschem version=3.4.6 file_version=1.2
* ---------------------------------------------------------------------------
* sar8_delay.sch   current-starved delay cell of the SAR loop
* ---------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {MLIMP and MLIMN, long and always on, limit the current that MSWP and MSWN switch onto the ramp node, so one slow edge sets the delay.} -500 -300 0 0 0.3 0.3 {}
T {MLOADP and MLOADN load the ramp node about evenly on both edges. MREST restores the ramp to a sharp edge, and MOUT drives the output, so X follows A.} -500 -270 0 0 0.3 0.3 {}
C {devices/ipin.sym} -640 -180 0 0 {name=p1 lab=A}
C {devices/opin.sym} 560 -180 0 0 {name=p2 lab=X}
C {devices/iopin.sym} -660 -140 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -660 -100 0 1 {name=p4 lab=VSS}
C {symbols/pmos.sym} -400 -100 0 0 {name=MINP W=dly_wp L=dly_l}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -380 -130 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -380 -70 0 1 {name=l3 lab=a_b}
C {devices/lab_pin.sym} -380 -100 0 1 {name=l4 lab=VDD}
C {symbols/nmos.sym} -400 100 0 0 {name=MINN W=dly_wn L=dly_l}
C {devices/lab_pin.sym} -420 100 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} -380 70 0 1 {name=l6 lab=a_b}
C {devices/lab_pin.sym} -380 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -380 100 0 1 {name=l8 lab=VSS}
C {symbols/pmos.sym} -200 -200 0 0 {name=MLIMP W=dly_limit_w L=dly_limit_lp}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l11 lab=limit_p}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l12 lab=VDD}
C {symbols/pmos.sym} -200 -100 0 0 {name=MSWP W=dly_wp L=dly_l}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l13 lab=a_b}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l14 lab=limit_p}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l15 lab=ramp}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l16 lab=VDD}
C {symbols/nmos.sym} -200 100 0 0 {name=MSWN W=dly_wn L=dly_l}
C {devices/lab_pin.sym} -220 100 0 0 {name=l17 lab=a_b}
C {devices/lab_pin.sym} -180 70 0 1 {name=l18 lab=ramp}
C {devices/lab_pin.sym} -180 130 0 1 {name=l19 lab=limit_n}
C {devices/lab_pin.sym} -180 100 0 1 {name=l20 lab=VSS}
C {symbols/nmos.sym} -200 200 0 0 {name=MLIMN W=dly_limit_w L=dly_limit_ln}
C {devices/lab_pin.sym} -220 200 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} -180 170 0 1 {name=l38 lab=limit_n}
C {devices/lab_pin.sym} -180 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -180 200 0 1 {name=l40 lab=VSS}
C {symbols/pmos.sym} 0 -100 0 0 {name=MLOADP W=dly_load_w L=dly_load_l}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l41 lab=ramp}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l44 lab=VDD}
C {symbols/nmos.sym} 0 100 0 0 {name=MLOADN W=dly_load_w L=dly_load_l}
C {devices/lab_pin.sym} -20 100 0 0 {name=l45 lab=ramp}
C {devices/lab_pin.sym} 20 70 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 20 130 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l48 lab=VSS}
C {symbols/pmos.sym} 200 -100 0 0 {name=MRESTP W=dly_limit_w L=dly_restore_l}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l21 lab=ramp}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l23 lab=ramp_b}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l24 lab=VDD}
C {symbols/nmos.sym} 200 100 0 0 {name=MRESTN W=dly_limit_w L=dly_restore_l}
C {devices/lab_pin.sym} 180 100 0 0 {name=l25 lab=ramp}
C {devices/lab_pin.sym} 220 70 0 1 {name=l26 lab=ramp_b}
C {devices/lab_pin.sym} 220 130 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l28 lab=VSS}
C {symbols/pmos.sym} 400 -100 0 0 {name=MOUTP W=dly_wp L=dly_l}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l29 lab=ramp_b}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l31 lab=X}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l32 lab=VDD}
C {symbols/nmos.sym} 400 100 0 0 {name=MOUTN W=dly_wn L=dly_l}
C {devices/lab_pin.sym} 380 100 0 0 {name=l33 lab=ramp_b}
C {devices/lab_pin.sym} 420 70 0 1 {name=l34 lab=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l36 lab=VSS}
