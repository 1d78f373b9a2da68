v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -170 100 30 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=INP dir=in}
L 4 -120 -150 -100 -150 {}
T {INP} -95 -156 0 0 0.15 0.15 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=INN dir=in}
L 4 -120 -130 -100 -130 {}
T {INN} -95 -136 0 0 0.15 0.15 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=OUTP dir=inout}
L 4 -120 -110 -100 -110 {}
T {OUTP} -95 -116 0 0 0.15 0.15 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=OUTN dir=inout}
L 4 -120 -90 -100 -90 {}
T {OUTN} -95 -96 0 0 0.15 0.15 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=XP dir=inout}
L 4 -120 -70 -100 -70 {}
T {XP} -95 -76 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=XN dir=inout}
L 4 -120 -50 -100 -50 {}
T {XN} -95 -56 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=VRP dir=inout}
L 4 -120 -30 -100 -30 {}
T {VRP} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VRN dir=inout}
L 4 -120 -10 -100 -10 {}
T {VRN} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=H dir=in}
L 4 -120 10 -100 10 {}
T {H} -95 4 0 0 0.15 0.15 {}
B 5 117.5 -152.5 122.5 -147.5 {name=L dir=in}
L 4 100 -150 120 -150 {}
T {L} 95 -156 0 1 0.15 0.15 {}
B 5 117.5 -132.5 122.5 -127.5 {name=PHS dir=in}
L 4 100 -130 120 -130 {}
T {PHS} 95 -136 0 1 0.15 0.15 {}
B 5 117.5 -112.5 122.5 -107.5 {name=PHSE dir=in}
L 4 100 -110 120 -110 {}
T {PHSE} 95 -116 0 1 0.15 0.15 {}
B 5 117.5 -92.5 122.5 -87.5 {name=PHA dir=in}
L 4 100 -90 120 -90 {}
T {PHA} 95 -96 0 1 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=CLR dir=in}
L 4 100 -70 120 -70 {}
T {CLR} 95 -76 0 1 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=VDDA dir=inout}
L 4 100 -50 120 -50 {}
T {VDDA} 95 -56 0 1 0.15 0.15 {}
B 5 117.5 -32.5 122.5 -27.5 {name=VDDD dir=inout}
L 4 100 -30 120 -30 {}
T {VDDD} 95 -36 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VSS dir=inout}
L 4 100 -10 120 -10 {}
T {VSS} 95 -16 0 1 0.15 0.15 {}
T {@symname} -60 35 0 0 0.2 0.2 {}
T {@name} -60 -190 0 0 0.2 0.2 {}
T {------------------------------------------------
mdac.sym  Flip-around MDAC, both halves
------------------------------------------------} -100 60 0 0 0.15 0.15 {hide=instance}
