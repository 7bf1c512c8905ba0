v {xschem version=3.4.6 file_version=1.2
* ---------------------------------------------------------------------------
* nmos_vcm.sym   NMOS of the VCM switches for both kits
* ---------------------------------------------------------------------------
* Device name and length unit come from the kit file that xschemrc sources.
* The four backslashes end the attribute name before the closing bracket.
}
G {}
K {type=nmos
format="tcleval(X@name @pinlist $shoal_vcm_nmos w=[shoal_length @W\\\\] l=[shoal_length @L\\\\] )"
template="name=M1 W=1 L=1"}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 10 0 20 0 {}
L 4 5 -5 10 0 {}
L 4 5 5 10 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -32.5 0 0 0.15 0.15 {}
T {@W} 25 10 0 0 0.12 0.12 {}
T {@L} 25 20 0 0 0.12 0.12 {}
