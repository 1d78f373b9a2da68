v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -200 100 20 {}
T {stage_core} -40 -220 0 0 0.2 0.2 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=INP dir=in}
L 4 -120 -180 -100 -180 {}
T {INP} -95 -186 0 0 0.15 0.15 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=INN dir=in}
L 4 -120 -160 -100 -160 {}
T {INN} -95 -166 0 0 0.15 0.15 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=OUTP dir=inout}
L 4 -120 -140 -100 -140 {}
T {OUTP} -95 -146 0 0 0.15 0.15 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=OUTN dir=inout}
L 4 -120 -120 -100 -120 {}
T {OUTN} -95 -126 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VRP dir=inout}
L 4 -120 -100 -100 -100 {}
T {VRP} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VRN dir=inout}
L 4 -120 -80 -100 -80 {}
T {VRN} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=H dir=in}
L 4 -120 -60 -100 -60 {}
T {H} -95 -66 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=L dir=in}
L 4 -120 -40 -100 -40 {}
T {L} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=DZP dir=in}
L 4 -120 -20 -100 -20 {}
T {DZP} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=DZN dir=in}
L 4 -120 0 -100 0 {}
T {DZN} -95 -6 0 0 0.15 0.15 {}
B 5 117.5 -182.5 122.5 -177.5 {name=PHS dir=in}
L 4 100 -180 120 -180 {}
T {PHS} 95 -186 0 1 0.15 0.15 {}
B 5 117.5 -162.5 122.5 -157.5 {name=PHSE dir=in}
L 4 100 -160 120 -160 {}
T {PHSE} 95 -166 0 1 0.15 0.15 {}
B 5 117.5 -142.5 122.5 -137.5 {name=PHA dir=in}
L 4 100 -140 120 -140 {}
T {PHA} 95 -146 0 1 0.15 0.15 {}
B 5 117.5 -122.5 122.5 -117.5 {name=CLR dir=in}
L 4 100 -120 120 -120 {}
T {CLR} 95 -126 0 1 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=RA_FEN dir=in}
L 4 100 -100 120 -100 {}
T {RA_FEN} 95 -106 0 1 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=RA_EN dir=in}
L 4 100 -80 120 -80 {}
T {RA_EN} 95 -86 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VDDA dir=inout}
L 4 100 -60 120 -60 {}
T {VDDA} 95 -66 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=VDDD dir=inout}
L 4 100 -40 120 -40 {}
T {VDDD} 95 -46 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VSS dir=inout}
L 4 100 -20 120 -20 {}
T {VSS} 95 -26 0 1 0.15 0.15 {}
