v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -70 100 30 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=CK dir=in}
L 4 -120 -50 -100 -50 {}
T {CK} -95 -56 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=CKB dir=in}
L 4 -120 -30 -100 -30 {}
T {CKB} -95 -36 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=S dir=in}
L 4 -120 -10 -100 -10 {}
T {S} -95 -16 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=G dir=out}
L 4 -120 10 -100 10 {}
T {G} -95 4 0 0 0.15 0.15 {}
B 5 117.5 -52.5 122.5 -47.5 {name=VDDA dir=inout}
L 4 100 -50 120 -50 {}
T {VDDA} 95 -56 0 1 0.15 0.15 {}
B 5 117.5 -12.5 122.5 -7.5 {name=VSS dir=inout}
L 4 100 -10 120 -10 {}
T {VSS} 95 -16 0 1 0.15 0.15 {}
T {@symname} -60 35 0 0 0.2 0.2 {}
T {@name} -60 -90 0 0 0.2 0.2 {}
