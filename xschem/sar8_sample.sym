v {xschem version=3.4.6 file_version=1.2
* ---------------------------------------------------------------------------
* sar8_sample.sym   bootstrapped input switch of one side
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -28 -70 -20 {}
L 4 -70 -20 -80 -12 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CLK dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VIN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=TOP dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=BOT_T dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=BOT_C0 dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=BOT_C1 dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {CLK} -65 -26 0 0 0.2 0.2 {}
T {VIN} -75 14 0 0 0.2 0.2 {}
T {TOP} 75 -46 0 1 0.2 0.2 {}
T {BOT_T} 75 -6 0 1 0.2 0.2 {}
T {BOT_C0} 75 14 0 1 0.2 0.2 {}
T {BOT_C1} 75 34 0 1 0.2 0.2 {}
T {VDD} -10 -56 0 0 0.2 0.2 {}
T {VSS} -10 40 0 0 0.2 0.2 {}
T {@symname} 0 -95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.25 0.25 {hcenter=true}
