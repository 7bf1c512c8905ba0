v {xschem version=3.4.6 file_version=1.2
* ---------------------------------------------------------------------------
* cap.sym   MIM capacitor for both kits
* ---------------------------------------------------------------------------
* Device name and length unit come from the kit file that xschemrc sources.
* The four backslashes end the attribute name before the closing bracket.
}
G {}
K {type=capacitor
format="tcleval(X@name @pinlist $shoal_cap w=[shoal_length @W\\\\] l=[shoal_length @L\\\\] )"
template="name=C1 W=1 L=1"}
V {}
S {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 -5 10 -5 {}
L 4 -10 5 10 5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@name} 15 -22.5 0 0 0.15 0.15 {}
T {@W} 15 -5 0 0 0.12 0.12 {}
T {@L} 15 5 0 0 0.12 0.12 {}
