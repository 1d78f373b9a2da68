v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias.sch  Dead-zone step bias with switched lines
----------------------------------------------------------------} 40 -1100 0 0 0.3 0.3 {}
C {ipin.sym} 40 -900 0 0 {name=p0 lab=EN}
C {ipin.sym} 40 -870 0 0 {name=p1 lab=PH1E}
C {ipin.sym} 40 -840 0 0 {name=p2 lab=PH2E}
C {opin.sym} 40 -810 0 0 {name=p3 lab=DZP1}
C {opin.sym} 40 -780 0 0 {name=p4 lab=DZN1}
C {opin.sym} 40 -750 0 0 {name=p5 lab=DZP2}
C {opin.sym} 40 -720 0 0 {name=p6 lab=DZN2}
C {iopin.sym} 40 -690 0 0 {name=p7 lab=VDDA}
C {iopin.sym} 40 -660 0 0 {name=p8 lab=VSS}
C {lvp.sym} 200 -600 0 0 {name=MPE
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
C {lab_pin.sym} 220 -570 0 1 {name=l1 lab=EN_N}
C {lab_pin.sym} 180 -600 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 220 -630 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 220 -600 0 1 {name=l4 lab=VDDA}
C {lvn.sym} 460 -600 0 0 {name=MNE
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
C {lab_pin.sym} 480 -630 0 1 {name=l6 lab=EN_N}
C {lab_pin.sym} 440 -600 0 0 {name=l7 lab=EN}
C {lab_pin.sym} 480 -570 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 480 -600 0 1 {name=l9 lab=VSS}
C {lvp.sym} 720 -600 0 0 {name=MTOP
w=4u
l=0.13u
ng=1
m=1
ad=1.36p
as=1.36p
pd=8.68u
ps=8.68u
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 -570 0 1 {name=l11 lab=TOP}
C {lab_pin.sym} 700 -600 0 0 {name=l12 lab=EN_N}
C {lab_pin.sym} 740 -630 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 740 -600 0 1 {name=l14 lab=VDDA}
C {sg13g2_pr/rppd.sym} 980 -600 0 0 {name=R11
w=0.5u
l=96u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 980 -630 0 1 {name=l16 lab=TOP}
C {lab_pin.sym} 980 -570 0 1 {name=l17 lab=S1A}
C {sg13g2_pr/rppd.sym} 1240 -600 0 0 {name=R12
w=0.5u
l=96u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 1240 -630 0 1 {name=l19 lab=S1A}
C {lab_pin.sym} 1240 -570 0 1 {name=l20 lab=S1B}
C {sg13g2_pr/rppd.sym} 1500 -600 0 0 {name=R13
w=0.5u
l=96u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 1 {name=l22 lab=S1B}
C {lab_pin.sym} 1500 -570 0 1 {name=l23 lab=VDZ1}
C {sg13g2_pr/rppd.sym} 200 -420 0 0 {name=R14
w=0.5u
l=96u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 200 -450 0 1 {name=l25 lab=VDZ1}
C {lab_pin.sym} 200 -390 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/rppd.sym} 460 -420 0 0 {name=R21
w=0.5u
l=96u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 460 -450 0 1 {name=l28 lab=TOP}
C {lab_pin.sym} 460 -390 0 1 {name=l29 lab=S2A}
C {sg13g2_pr/rppd.sym} 720 -420 0 0 {name=R22
w=0.5u
l=96u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 720 -450 0 1 {name=l31 lab=S2A}
C {lab_pin.sym} 720 -390 0 1 {name=l32 lab=S2B}
C {sg13g2_pr/rppd.sym} 980 -420 0 0 {name=R23
w=0.5u
l=96u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 980 -450 0 1 {name=l34 lab=S2B}
C {lab_pin.sym} 980 -390 0 1 {name=l35 lab=VDZ2}
C {sg13g2_pr/rppd.sym} 1240 -420 0 0 {name=R24
w=0.5u
l=96u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 1240 -450 0 1 {name=l37 lab=VDZ2}
C {lab_pin.sym} 1240 -390 0 1 {name=l38 lab=VSS}
C {lvp.sym} 1500 -420 0 0 {name=MPI1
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
C {lab_pin.sym} 1520 -390 0 1 {name=l40 lab=PH1E_N}
C {lab_pin.sym} 1480 -420 0 0 {name=l41 lab=PH1E}
C {lab_pin.sym} 1520 -450 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 1520 -420 0 1 {name=l43 lab=VDDA}
C {lvn.sym} 200 -240 0 0 {name=MNI1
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
C {lab_pin.sym} 220 -270 0 1 {name=l45 lab=PH1E_N}
C {lab_pin.sym} 180 -240 0 0 {name=l46 lab=PH1E}
C {lab_pin.sym} 220 -210 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 220 -240 0 1 {name=l48 lab=VSS}
C {lvp.sym} 460 -240 0 0 {name=MPI2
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
C {lab_pin.sym} 480 -210 0 1 {name=l50 lab=PH2E_N}
C {lab_pin.sym} 440 -240 0 0 {name=l51 lab=PH2E}
C {lab_pin.sym} 480 -270 0 1 {name=l52 lab=VDDA}
C {lab_pin.sym} 480 -240 0 1 {name=l53 lab=VDDA}
C {lvn.sym} 720 -240 0 0 {name=MNI2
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
C {lab_pin.sym} 740 -270 0 1 {name=l55 lab=PH2E_N}
C {lab_pin.sym} 700 -240 0 0 {name=l56 lab=PH2E}
C {lab_pin.sym} 740 -210 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 740 -240 0 1 {name=l58 lab=VSS}
C {lvn.sym} 980 -240 0 0 {name=MAP1
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -270 0 1 {name=l60 lab=DZP1}
C {lab_pin.sym} 960 -240 0 0 {name=l61 lab=PH1E}
C {lab_pin.sym} 1000 -210 0 1 {name=l62 lab=VDZ1}
C {lab_pin.sym} 1000 -240 0 1 {name=l63 lab=VSS}
C {lvn.sym} 1240 -240 0 0 {name=MBP1
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1260 -270 0 1 {name=l65 lab=DZP1}
C {lab_pin.sym} 1220 -240 0 0 {name=l66 lab=PH1E_N}
C {lab_pin.sym} 1260 -210 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1260 -240 0 1 {name=l68 lab=VSS}
C {lvn.sym} 1500 -240 0 0 {name=MAN1
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -270 0 1 {name=l70 lab=DZN1}
C {lab_pin.sym} 1480 -240 0 0 {name=l71 lab=PH1E_N}
C {lab_pin.sym} 1520 -210 0 1 {name=l72 lab=VDZ1}
C {lab_pin.sym} 1520 -240 0 1 {name=l73 lab=VSS}
C {lvn.sym} 200 -60 0 0 {name=MBN1
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -90 0 1 {name=l75 lab=DZN1}
C {lab_pin.sym} 180 -60 0 0 {name=l76 lab=PH1E}
C {lab_pin.sym} 220 -30 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 220 -60 0 1 {name=l78 lab=VSS}
C {lvn.sym} 460 -60 0 0 {name=MAP2
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -90 0 1 {name=l80 lab=DZP2}
C {lab_pin.sym} 440 -60 0 0 {name=l81 lab=PH2E}
C {lab_pin.sym} 480 -30 0 1 {name=l82 lab=VDZ2}
C {lab_pin.sym} 480 -60 0 1 {name=l83 lab=VSS}
C {lvn.sym} 720 -60 0 0 {name=MBP2
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -90 0 1 {name=l85 lab=DZP2}
C {lab_pin.sym} 700 -60 0 0 {name=l86 lab=PH2E_N}
C {lab_pin.sym} 740 -30 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 740 -60 0 1 {name=l88 lab=VSS}
C {lvn.sym} 980 -60 0 0 {name=MAN2
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -90 0 1 {name=l90 lab=DZN2}
C {lab_pin.sym} 960 -60 0 0 {name=l91 lab=PH2E_N}
C {lab_pin.sym} 1000 -30 0 1 {name=l92 lab=VDZ2}
C {lab_pin.sym} 1000 -60 0 1 {name=l93 lab=VSS}
C {lvn.sym} 1240 -60 0 0 {name=MBN2
w=1u
l=0.13u
ng=1
m=1
ad=0.34p
as=0.34p
pd=2.68u
ps=2.68u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1260 -90 0 1 {name=l95 lab=DZN2}
C {lab_pin.sym} 1220 -60 0 0 {name=l96 lab=PH2E}
C {lab_pin.sym} 1260 -30 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1260 -60 0 1 {name=l98 lab=VSS}
C {capa.sym} 1500 -60 0 0 {name=CW_P1 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -90 0 1 {name=l100 lab=DZP1}
C {lab_pin.sym} 1500 -30 0 1 {name=l101 lab=VSS}
C {capa.sym} 200 120 0 0 {name=CW_N1 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 90 0 1 {name=l103 lab=DZN1}
C {lab_pin.sym} 200 150 0 1 {name=l104 lab=VSS}
C {capa.sym} 460 120 0 0 {name=CW_P2 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 90 0 1 {name=l106 lab=DZP2}
C {lab_pin.sym} 460 150 0 1 {name=l107 lab=VSS}
C {capa.sym} 720 120 0 0 {name=CW_N2 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 90 0 1 {name=l109 lab=DZN2}
C {lab_pin.sym} 720 150 0 1 {name=l110 lab=VSS}
T {MPE, MNE, MPIx, MNIx: small inverters, no static current} 140 -560 0 0 0.15 0.15 {}
T {MTOP: cuts both strings in power-down, VDZ1 and VDZ2 then rest at 0 V} 660 -560 0 0 0.15 0.15 {}
T {R11-R24 0.5u/96u: 49.5 kohm each, 12 uA in all at 1.2 V, V_DZ = VDDA/4} 920 -560 0 0 0.15 0.15 {}
T {MAxx, MBxx 1u/0.13u: line to V_DZ or to VSS, ron well below the string} 920 -200 0 0 0.15 0.15 {}
T {CW_xx: wire estimate of each step line along six stages} 1440 -20 0 0 0.15 0.15 {}
T {Generated by python3 tools/comparator_cells.py; edit the generator, not this file} 40 -1160 0 0 0.2 0.2 {}
