v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -80 100 40 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in}
L 4 -120 -60 -100 -60 {}
T {INP} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INN dir=in}
L 4 -120 -40 -100 -40 {}
T {INN} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=PHS dir=in}
L 4 -120 -20 -100 -20 {}
T {PHS} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=PHSE dir=in}
L 4 -120 0 -100 0 {}
T {PHSE} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=RA_FEN dir=in}
L 4 -120 20 -100 20 {}
T {RA_FEN} -95 14 0 0 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VDDA dir=inout}
L 4 100 -60 120 -60 {}
T {VDDA} 95 -66 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=VDDD dir=inout}
L 4 100 -40 120 -40 {}
T {VDDD} 95 -46 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VSS dir=inout}
L 4 100 -20 120 -20 {}
T {VSS} 95 -26 0 1 0.15 0.15 {}
T {@symname} -60 45 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
