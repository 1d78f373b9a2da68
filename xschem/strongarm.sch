v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
strongarm.sch  Four-input StrongARM comparator with output latch
----------------------------------------------------------------} 40 -1100 0 0 0.3 0.3 {}
C {ipin.sym} 40 -900 0 0 {name=p0 lab=INP}
C {ipin.sym} 40 -870 0 0 {name=p1 lab=INN}
C {ipin.sym} 40 -840 0 0 {name=p2 lab=REFP}
C {ipin.sym} 40 -810 0 0 {name=p3 lab=REFN}
C {ipin.sym} 40 -780 0 0 {name=p4 lab=LATCH}
C {opin.sym} 40 -750 0 0 {name=p5 lab=OUTP}
C {opin.sym} 40 -720 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 40 -690 0 0 {name=p7 lab=VDDA}
C {iopin.sym} 40 -660 0 0 {name=p8 lab=VSS}
C {lvn.sym} 200 -600 0 0 {name=MIP
w=8u
l=0.4u
ng=1
m=1
ad=2.72p
as=2.72p
pd=16.68u
ps=16.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l1 lab=P}
C {lab_pin.sym} 180 -600 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 220 -570 0 1 {name=l3 lab=SINP}
C {lab_pin.sym} 220 -600 0 1 {name=l4 lab=VSS}
C {lvn.sym} 460 -600 0 0 {name=MTIP
w=2u
l=1u
ng=1
m=1
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -630 0 1 {name=l6 lab=SINP}
C {lab_pin.sym} 440 -600 0 0 {name=l7 lab=LATCH}
C {lab_pin.sym} 480 -570 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 480 -600 0 1 {name=l9 lab=VSS}
C {lvn.sym} 720 -600 0 0 {name=MIN
w=8u
l=0.4u
ng=1
m=1
ad=2.72p
as=2.72p
pd=16.68u
ps=16.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -630 0 1 {name=l11 lab=Q}
C {lab_pin.sym} 700 -600 0 0 {name=l12 lab=INN}
C {lab_pin.sym} 740 -570 0 1 {name=l13 lab=SINN}
C {lab_pin.sym} 740 -600 0 1 {name=l14 lab=VSS}
C {lvn.sym} 980 -600 0 0 {name=MTIN
w=2u
l=1u
ng=1
m=1
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 1 {name=l16 lab=SINN}
C {lab_pin.sym} 960 -600 0 0 {name=l17 lab=LATCH}
C {lab_pin.sym} 1000 -570 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1000 -600 0 1 {name=l19 lab=VSS}
C {lvn.sym} 1240 -600 0 0 {name=MRN
w=8u
l=0.4u
ng=1
m=1
ad=2.72p
as=2.72p
pd=16.68u
ps=16.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1260 -630 0 1 {name=l21 lab=P}
C {lab_pin.sym} 1220 -600 0 0 {name=l22 lab=REFN}
C {lab_pin.sym} 1260 -570 0 1 {name=l23 lab=SREFN}
C {lab_pin.sym} 1260 -600 0 1 {name=l24 lab=VSS}
C {lvn.sym} 1500 -600 0 0 {name=MTRN
w=2u
l=1u
ng=1
m=1
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l26 lab=SREFN}
C {lab_pin.sym} 1480 -600 0 0 {name=l27 lab=LATCH}
C {lab_pin.sym} 1520 -570 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1520 -600 0 1 {name=l29 lab=VSS}
C {lvn.sym} 200 -420 0 0 {name=MRP
w=8u
l=0.4u
ng=1
m=1
ad=2.72p
as=2.72p
pd=16.68u
ps=16.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -450 0 1 {name=l31 lab=Q}
C {lab_pin.sym} 180 -420 0 0 {name=l32 lab=REFP}
C {lab_pin.sym} 220 -390 0 1 {name=l33 lab=SREFP}
C {lab_pin.sym} 220 -420 0 1 {name=l34 lab=VSS}
C {lvn.sym} 460 -420 0 0 {name=MTRP
w=2u
l=1u
ng=1
m=1
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -450 0 1 {name=l36 lab=SREFP}
C {lab_pin.sym} 440 -420 0 0 {name=l37 lab=LATCH}
C {lab_pin.sym} 480 -390 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 480 -420 0 1 {name=l39 lab=VSS}
C {lvn.sym} 720 -420 0 0 {name=MNL
w=2u
l=0.13u
ng=1
m=1
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -450 0 1 {name=l41 lab=DN}
C {lab_pin.sym} 700 -420 0 0 {name=l42 lab=DP}
C {lab_pin.sym} 740 -390 0 1 {name=l43 lab=P}
C {lab_pin.sym} 740 -420 0 1 {name=l44 lab=VSS}
C {lvn.sym} 980 -420 0 0 {name=MNR
w=2u
l=0.13u
ng=1
m=1
ad=0.68p
as=0.68p
pd=4.68u
ps=4.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -450 0 1 {name=l46 lab=DP}
C {lab_pin.sym} 960 -420 0 0 {name=l47 lab=DN}
C {lab_pin.sym} 1000 -390 0 1 {name=l48 lab=Q}
C {lab_pin.sym} 1000 -420 0 1 {name=l49 lab=VSS}
C {lvp.sym} 1240 -420 0 0 {name=MPL
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -390 0 1 {name=l51 lab=DN}
C {lab_pin.sym} 1220 -420 0 0 {name=l52 lab=DP}
C {lab_pin.sym} 1260 -450 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 1260 -420 0 1 {name=l54 lab=VDDA}
C {lvp.sym} 1500 -420 0 0 {name=MPR
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 -390 0 1 {name=l56 lab=DP}
C {lab_pin.sym} 1480 -420 0 0 {name=l57 lab=DN}
C {lab_pin.sym} 1520 -450 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 1520 -420 0 1 {name=l59 lab=VDDA}
C {lvp.sym} 200 -240 0 0 {name=MS1
w=0.5u
l=0.13u
ng=1
m=1
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l61 lab=P}
C {lab_pin.sym} 180 -240 0 0 {name=l62 lab=LATCH}
C {lab_pin.sym} 220 -270 0 1 {name=l63 lab=VDDA}
C {lab_pin.sym} 220 -240 0 1 {name=l64 lab=VDDA}
C {lvp.sym} 460 -240 0 0 {name=MS2
w=0.5u
l=0.13u
ng=1
m=1
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 480 -210 0 1 {name=l66 lab=Q}
C {lab_pin.sym} 440 -240 0 0 {name=l67 lab=LATCH}
C {lab_pin.sym} 480 -270 0 1 {name=l68 lab=VDDA}
C {lab_pin.sym} 480 -240 0 1 {name=l69 lab=VDDA}
C {lvp.sym} 720 -240 0 0 {name=MS3
w=0.5u
l=0.13u
ng=1
m=1
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 -210 0 1 {name=l71 lab=DN}
C {lab_pin.sym} 700 -240 0 0 {name=l72 lab=LATCH}
C {lab_pin.sym} 740 -270 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 740 -240 0 1 {name=l74 lab=VDDA}
C {lvp.sym} 980 -240 0 0 {name=MS4
w=0.5u
l=0.13u
ng=1
m=1
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1000 -210 0 1 {name=l76 lab=DP}
C {lab_pin.sym} 960 -240 0 0 {name=l77 lab=LATCH}
C {lab_pin.sym} 1000 -270 0 1 {name=l78 lab=VDDA}
C {lab_pin.sym} 1000 -240 0 1 {name=l79 lab=VDDA}
C {lvp.sym} 1240 -240 0 0 {name=MBPN
w=0.5u
l=0.13u
ng=1
m=1
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -210 0 1 {name=l81 lab=SN}
C {lab_pin.sym} 1220 -240 0 0 {name=l82 lab=DN}
C {lab_pin.sym} 1260 -270 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 1260 -240 0 1 {name=l84 lab=VDDA}
C {lvn.sym} 1500 -240 0 0 {name=MBNN
w=0.3u
l=0.13u
ng=1
m=1
ad=0.102p
as=0.102p
pd=1.28u
ps=1.28u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l86 lab=SN}
C {lab_pin.sym} 1480 -240 0 0 {name=l87 lab=DN}
C {lab_pin.sym} 1520 -210 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1520 -240 0 1 {name=l89 lab=VSS}
C {lvp.sym} 200 -60 0 0 {name=MBPP
w=0.5u
l=0.13u
ng=1
m=1
ad=0.17p
as=0.17p
pd=1.68u
ps=1.68u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l91 lab=SP}
C {lab_pin.sym} 180 -60 0 0 {name=l92 lab=DP}
C {lab_pin.sym} 220 -90 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 220 -60 0 1 {name=l94 lab=VDDA}
C {lvn.sym} 460 -60 0 0 {name=MBNP
w=0.3u
l=0.13u
ng=1
m=1
ad=0.102p
as=0.102p
pd=1.28u
ps=1.28u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -90 0 1 {name=l96 lab=SP}
C {lab_pin.sym} 440 -60 0 0 {name=l97 lab=DP}
C {lab_pin.sym} 480 -30 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 480 -60 0 1 {name=l99 lab=VSS}
C {lvp.sym} 720 -60 0 0 {name=MUP
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l101 lab=OUTP}
C {lab_pin.sym} 700 -60 0 0 {name=l102 lab=DN}
C {lab_pin.sym} 740 -90 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 740 -60 0 1 {name=l104 lab=VDDA}
C {lvn.sym} 980 -60 0 0 {name=MDP
w=0.6u
l=0.13u
ng=1
m=1
ad=0.204p
as=0.204p
pd=1.88u
ps=1.88u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -90 0 1 {name=l106 lab=OUTP}
C {lab_pin.sym} 960 -60 0 0 {name=l107 lab=SP}
C {lab_pin.sym} 1000 -30 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1000 -60 0 1 {name=l109 lab=VSS}
C {lvp.sym} 1240 -60 0 0 {name=MUN
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l111 lab=OUTN}
C {lab_pin.sym} 1220 -60 0 0 {name=l112 lab=DP}
C {lab_pin.sym} 1260 -90 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 1260 -60 0 1 {name=l114 lab=VDDA}
C {lvn.sym} 1500 -60 0 0 {name=MDN
w=0.6u
l=0.13u
ng=1
m=1
ad=0.204p
as=0.204p
pd=1.88u
ps=1.88u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -90 0 1 {name=l116 lab=OUTN}
C {lab_pin.sym} 1480 -60 0 0 {name=l117 lab=SN}
C {lab_pin.sym} 1520 -30 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1520 -60 0 1 {name=l119 lab=VSS}
C {lvp.sym} 200 120 0 0 {name=MKPP
w=0.3u
l=0.5u
ng=1
m=1
ad=0.102p
as=0.102p
pd=1.28u
ps=1.28u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=l121 lab=OUTP}
C {lab_pin.sym} 180 120 0 0 {name=l122 lab=OUTN}
C {lab_pin.sym} 220 90 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 220 120 0 1 {name=l124 lab=VDDA}
C {lvn.sym} 460 120 0 0 {name=MKNP
w=0.3u
l=0.5u
ng=1
m=1
ad=0.102p
as=0.102p
pd=1.28u
ps=1.28u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 90 0 1 {name=l126 lab=OUTP}
C {lab_pin.sym} 440 120 0 0 {name=l127 lab=OUTN}
C {lab_pin.sym} 480 150 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 480 120 0 1 {name=l129 lab=VSS}
C {lvp.sym} 720 120 0 0 {name=MKPN
w=0.3u
l=0.5u
ng=1
m=1
ad=0.102p
as=0.102p
pd=1.28u
ps=1.28u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 150 0 1 {name=l131 lab=OUTN}
C {lab_pin.sym} 700 120 0 0 {name=l132 lab=OUTP}
C {lab_pin.sym} 740 90 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 740 120 0 1 {name=l134 lab=VDDA}
C {lvn.sym} 980 120 0 0 {name=MKNN
w=0.3u
l=0.5u
ng=1
m=1
ad=0.102p
as=0.102p
pd=1.28u
ps=1.28u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 90 0 1 {name=l136 lab=OUTN}
C {lab_pin.sym} 960 120 0 0 {name=l137 lab=OUTP}
C {lab_pin.sym} 1000 150 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1000 120 0 1 {name=l139 lab=VSS}
T {MIP 8u/0.4u: L well above minimum keeps it in strong inversion at 0.55 V, ss, -40 C} 140 -560 0 0 0.15 0.15 {}
T {MTIP 2u/1u: triode tail per device, degenerates it so the threshold ignores input common mode} 400 -560 0 0 0.15 0.15 {}
T {MNL, MNR 2u and MPL, MPR 1u: latch for 1.1 ns decisions at ss, 1.08 V, -40 C} 660 -380 0 0 0.15 0.15 {}
T {MS1-MS4 0.5u: reset of P, Q, DN, DP within 1 ns at ss} 140 -200 0 0 0.15 0.15 {}
T {MBxx 0.5u/0.3u: equal loads on DN and DP whatever the stored decision, to avoid hysteresis} 400 -20 0 0 0.15 0.15 {}
T {MUx 1u, MDx 0.6u: both outputs driven at once from DN and DP} 1440 -20 0 0 0.15 0.15 {}
T {MKxx 0.3u/0.5u: weak keeper holds the decision while LATCH is low} 920 160 0 0 0.15 0.15 {}
T {OUTP is high when INP - INN exceeds REFP - REFN. The decision holds until the next LATCH.} 1900 -980 0 0 0.25 0.25 {}
T {Generated by python3 tools/comparator_cells.py; edit the generator, not this file} 40 -1160 0 0 0.2 0.2 {}
