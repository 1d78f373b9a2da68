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
bias.sym  Dead-zone step bias with switched lines
------------------------------------------------} -80 160 0 0 0.15 0.15 {hide=instance}
P 4 5 -80 -20 80 -20 80 120 -80 120 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
L 4 -100 0 -80 0 {}
T {EN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PH1E dir=in}
L 4 -100 20 -80 20 {}
T {PH1E} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PH2E dir=in}
L 4 -100 40 -80 40 {}
T {PH2E} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=DZP1 dir=out}
L 4 80 0 100 0 {}
T {DZP1} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=DZN1 dir=out}
L 4 80 20 100 20 {}
T {DZN1} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=DZP2 dir=out}
L 4 80 40 100 40 {}
T {DZP2} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=DZN2 dir=out}
L 4 80 60 100 60 {}
T {DZN2} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=VDDA dir=inout}
L 4 80 80 100 80 {}
T {VDDA} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VSS dir=inout}
L 4 80 100 100 100 {}
T {VSS} 75 94 0 1 0.2 0.2 {}
T {@symname} 0 125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -40 0 0 0.25 0.25 {hcenter=true}
