v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
flash.sch  Three-comparator flash on an rppd ladder
----------------------------------------------------------------} 40 -1100 0 0 0.3 0.3 {}
C {ipin.sym} 40 -900 0 0 {name=p0 lab=INP}
C {ipin.sym} 40 -870 0 0 {name=p1 lab=INN}
C {ipin.sym} 40 -840 0 0 {name=p2 lab=VRP}
C {ipin.sym} 40 -810 0 0 {name=p3 lab=VRN}
C {ipin.sym} 40 -780 0 0 {name=p4 lab=LATCH}
C {ipin.sym} 40 -750 0 0 {name=p5 lab=EN}
C {opin.sym} 40 -720 0 0 {name=p6 lab=F2}
C {opin.sym} 40 -690 0 0 {name=p7 lab=F1}
C {opin.sym} 40 -660 0 0 {name=p8 lab=F0}
C {opin.sym} 40 -630 0 0 {name=p9 lab=REF_HI}
C {opin.sym} 40 -600 0 0 {name=p10 lab=REF_LO}
C {iopin.sym} 40 -570 0 0 {name=p11 lab=VDDA}
C {iopin.sym} 40 -540 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=R1
w=1u
l=28.75u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 200 -630 0 1 {name=l1 lab=VRP}
C {lab_pin.sym} 200 -570 0 1 {name=l2 lab=T775}
C {sg13g2_pr/rppd.sym} 460 -600 0 0 {name=R2
w=1u
l=28.75u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 460 -630 0 1 {name=l4 lab=T775}
C {lab_pin.sym} 460 -570 0 1 {name=l5 lab=T700}
C {sg13g2_pr/rppd.sym} 720 -600 0 0 {name=R3
w=1u
l=28.75u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l7 lab=T700}
C {lab_pin.sym} 720 -570 0 1 {name=l8 lab=REF_HI}
C {sg13g2_pr/rppd.sym} 980 -600 0 0 {name=R4
w=1u
l=28.75u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 980 -630 0 1 {name=l10 lab=REF_HI}
C {lab_pin.sym} 980 -570 0 1 {name=l11 lab=T550}
C {sg13g2_pr/rppd.sym} 1240 -600 0 0 {name=R5
w=1u
l=28.75u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 1240 -630 0 1 {name=l13 lab=T550}
C {lab_pin.sym} 1240 -570 0 1 {name=l14 lab=REF_LO}
C {sg13g2_pr/rppd.sym} 1500 -600 0 0 {name=R6
w=1u
l=28.75u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 1 {name=l16 lab=REF_LO}
C {lab_pin.sym} 1500 -570 0 1 {name=l17 lab=T400}
C {sg13g2_pr/rppd.sym} 200 -420 0 0 {name=R7
w=1u
l=28.75u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 200 -450 0 1 {name=l19 lab=T400}
C {lab_pin.sym} 200 -390 0 1 {name=l20 lab=T325}
C {sg13g2_pr/rppd.sym} 460 -420 0 0 {name=R8
w=1u
l=28.75u
m=1
b=0
body=VSS
model=rppd
spiceprefix=X}
C {lab_pin.sym} 460 -450 0 1 {name=l22 lab=T325}
C {lab_pin.sym} 460 -390 0 1 {name=l23 lab=BOTTOM}
C {lvn.sym} 720 -420 0 0 {name=MEN
w=20u
l=0.5u
ng=4
m=1
ad=3.4p
as=3.4p
pd=21.36u
ps=21.36u
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -450 0 1 {name=l25 lab=BOTTOM}
C {lab_pin.sym} 700 -420 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 740 -390 0 1 {name=l27 lab=VRN}
C {lab_pin.sym} 740 -420 0 1 {name=l28 lab=VSS}
C {strongarm.sym} 980 -420 0 0 {name=x2}
C {lab_pin.sym} 880 -420 0 0 {name=l30 lab=INP}
C {lab_pin.sym} 880 -400 0 0 {name=l31 lab=INN}
C {lab_pin.sym} 880 -380 0 0 {name=l32 lab=T700}
C {lab_pin.sym} 880 -360 0 0 {name=l33 lab=T400}
C {lab_pin.sym} 880 -340 0 0 {name=l34 lab=LATCH}
C {lab_pin.sym} 1080 -420 0 1 {name=l35 lab=F2}
C {lab_pin.sym} 1080 -400 0 1 {name=l36 lab=F2_N}
C {lab_pin.sym} 1080 -380 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1080 -360 0 1 {name=l38 lab=VSS}
C {strongarm.sym} 1240 -420 0 0 {name=x1}
C {lab_pin.sym} 1140 -420 0 0 {name=l40 lab=INP}
C {lab_pin.sym} 1140 -400 0 0 {name=l41 lab=INN}
C {lab_pin.sym} 1140 -380 0 0 {name=l42 lab=T550}
C {lab_pin.sym} 1140 -360 0 0 {name=l43 lab=T550}
C {lab_pin.sym} 1140 -340 0 0 {name=l44 lab=LATCH}
C {lab_pin.sym} 1340 -420 0 1 {name=l45 lab=F1}
C {lab_pin.sym} 1340 -400 0 1 {name=l46 lab=F1_N}
C {lab_pin.sym} 1340 -380 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1340 -360 0 1 {name=l48 lab=VSS}
C {strongarm.sym} 1500 -420 0 0 {name=x0}
C {lab_pin.sym} 1400 -420 0 0 {name=l50 lab=INP}
C {lab_pin.sym} 1400 -400 0 0 {name=l51 lab=INN}
C {lab_pin.sym} 1400 -380 0 0 {name=l52 lab=T400}
C {lab_pin.sym} 1400 -360 0 0 {name=l53 lab=T700}
C {lab_pin.sym} 1400 -340 0 0 {name=l54 lab=LATCH}
C {lab_pin.sym} 1600 -420 0 1 {name=l55 lab=F0}
C {lab_pin.sym} 1600 -400 0 1 {name=l56 lab=F0_N}
C {lab_pin.sym} 1600 -380 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1600 -360 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -240 0 0 {name=CT700
w=25.8u
l=25.8u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 200 -270 0 1 {name=l60 lab=T700}
C {lab_pin.sym} 200 -210 0 1 {name=l61 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 460 -240 0 0 {name=CT550
w=25.8u
l=25.8u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 460 -270 0 1 {name=l63 lab=T550}
C {lab_pin.sym} 460 -210 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 -240 0 0 {name=CT400
w=25.8u
l=25.8u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 720 -270 0 1 {name=l66 lab=T400}
C {lab_pin.sym} 720 -210 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 980 -240 0 0 {name=CREF_HI
w=25.8u
l=25.8u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 980 -270 0 1 {name=l69 lab=REF_HI}
C {lab_pin.sym} 980 -210 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 -240 0 0 {name=CREF_LO
w=25.8u
l=25.8u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1240 -270 0 1 {name=l72 lab=REF_LO}
C {lab_pin.sym} 1240 -210 0 1 {name=l73 lab=VSS}
C {capa.sym} 1500 -240 0 0 {name=CW_HI m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 -270 0 1 {name=l75 lab=REF_HI}
C {lab_pin.sym} 1500 -210 0 1 {name=l76 lab=VSS}
C {capa.sym} 200 -60 0 0 {name=CW_LO m=1 value=60f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 -90 0 1 {name=l78 lab=REF_LO}
C {lab_pin.sym} 200 -30 0 1 {name=l79 lab=VSS}
T {R1-R8 1u/28.75u: 7.5 kohm each, 60 kohm and 10 uA from 0.6 V} 140 -560 0 0 0.15 0.15 {}
T {MEN 20u/0.5u: opens the ladder in power-down, long L for low leakage, about 3 mV drop at 10 uA} 660 -380 0 0 0.15 0.15 {}
T {CT700 ... CREF_LO 25.8u square, 1 pF: hold the taps against comparator kickback} 140 -200 0 0 0.15 0.15 {}
T {CW_HI, CW_LO: wire estimate of REF_HI and REF_LO along six stages} 1440 -200 0 0 0.15 0.15 {}
T {Thresholds: F2 above +0.3 V, F1 above 0 V, F0 above -0.3 V differential.} 1900 -980 0 0 0.25 0.25 {}
T {Generated by python3 tools/comparator_cells.py; edit the generator, not this file} 40 -1160 0 0 0.2 0.2 {}
