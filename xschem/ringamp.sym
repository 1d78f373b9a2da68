v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 20 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=X dir=in}
L 4 -120 -80 -100 -80 {}
T {X} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=OUT dir=out}
L 4 -120 -60 -100 -60 {}
T {OUT} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=DZP dir=in}
L 4 -120 -40 -100 -40 {}
T {DZP} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=DZN dir=in}
L 4 -120 -20 -100 -20 {}
T {DZN} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=PHSE dir=in}
L 4 -120 0 -100 0 {}
T {PHSE} -95 -6 0 0 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=RA_FEN dir=in}
L 4 100 -80 120 -80 {}
T {RA_FEN} 95 -86 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=RA_EN dir=in}
L 4 100 -60 120 -60 {}
T {RA_EN} 95 -66 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=CLR dir=in}
L 4 100 -40 120 -40 {}
T {CLR} 95 -46 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VDDA dir=inout}
L 4 100 -20 120 -20 {}
T {VDDA} 95 -26 0 1 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=VSS dir=inout}
L 4 100 0 120 0 {}
T {VSS} 95 -6 0 1 0.15 0.15 {}
T {@symname} -60 25 0 0 0.2 0.2 {}
T {@name} -60 -120 0 0 0.2 0.2 {}
