v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------
flash.sym  Three-comparator flash on an rppd ladder
------------------------------------------------} -80 180 0 0 0.15 0.15 {hide=instance}
P 4 5 -80 -20 80 -20 80 140 -80 140 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
L 4 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VRP dir=in}
L 4 -100 40 -80 40 {}
T {VRP} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VRN dir=in}
L 4 -100 60 -80 60 {}
T {VRN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=LATCH dir=in}
L 4 -100 80 -80 80 {}
T {LATCH} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=EN dir=in}
L 4 -100 100 -80 100 {}
T {EN} -75 94 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=F2 dir=out}
L 4 80 0 100 0 {}
T {F2} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=F1 dir=out}
L 4 80 20 100 20 {}
T {F1} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=F0 dir=out}
L 4 80 40 100 40 {}
T {F0} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=REF_HI dir=out}
L 4 80 60 100 60 {}
T {REF_HI} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=REF_LO dir=out}
L 4 80 80 100 80 {}
T {REF_LO} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VDDA dir=inout}
L 4 80 100 100 100 {}
T {VDDA} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=VSS dir=inout}
L 4 80 120 100 120 {}
T {VSS} 75 114 0 1 0.2 0.2 {}
T {@symname} 0 145 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
