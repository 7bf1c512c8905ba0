v {xschem version=3.4.6 file_version=1.2
* ---------------------------------------------------------------------------
* sar8_delay.sym   current-starved delay cell of the SAR loop
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -50 -6 0 0 0.2 0.2 {}
T {X} 50 -6 0 1 0.2 0.2 {}
T {VDD} -10 -36 0 0 0.2 0.2 {}
T {VSS} -10 20 0 0 0.2 0.2 {}
T {@symname} 0 -75 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
