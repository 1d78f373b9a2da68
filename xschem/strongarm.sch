v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
strongarm.sch  Four-input StrongARM comparator with output latch
----------------------------------------------------------------} -420 -420 0 0 0.3 0.3 {}
T {OUTP is high when INP - INN exceeds REFP - REFN.
The decision holds until the next LATCH.} -420 -340 0 0 0.25 0.25 {}

C {ipin.sym} -680 -300 0 0 {name=p0 lab=INP}
C {ipin.sym} -680 -270 0 0 {name=p1 lab=INN}
C {ipin.sym} -680 -240 0 0 {name=p2 lab=REFP}
C {ipin.sym} -680 -210 0 0 {name=p3 lab=REFN}
C {ipin.sym} -680 -180 0 0 {name=p4 lab=LATCH}
C {opin.sym} 1540 140 0 0 {name=p5 lab=OUTP}
C {opin.sym} 1540 100 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -680 -150 0 1 {name=p7 lab=VDDA}
C {iopin.sym} -680 -120 0 1 {name=p8 lab=VSS}

P 4 5 -420 -150 840 -150 840 150 -420 150 -420 -150 {dash=4}
T {latch and reset} -415 -145 0 0 0.25 0.25 {}
P 4 5 -420 160 840 160 840 360 -420 360 -420 160 {dash=4}
T {input pairs, one tail each} -415 340 0 0 0.25 0.25 {}
P 4 5 860 -150 1100 -150 1100 360 860 360 860 -150 {dash=4}
T {buffers} 865 -145 0 0 0.25 0.25 {}
P 4 5 1120 -150 1500 -150 1500 360 1120 360 1120 -150 {dash=4}
T {output latch} 1125 -145 0 0 0.25 0.25 {}

C {lvp.sym} -240 -20 0 0 {name=MS3 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -50 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -260 -20 0 0 {name=l2 lab=LATCH}
C {lab_pin.sym} -220 -20 0 1 {name=l3 lab=VDDA}
N -220 10 -220 20 {}
N -220 20 0 20 {}
C {lab_wire.sym} -100 20 0 0 {name=l4 lab=DN}

C {lvp.sym} 20 -20 0 1 {name=MPL w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -50 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 0 -20 0 0 {name=l6 lab=VDDA}
C {lvn.sym} 20 80 0 1 {name=MNL w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 80 0 0 {name=l7 lab=VSS}
N 0 10 0 50 {}
N 0 110 0 140 {}
N 40 -20 60 -20 {}
N 40 80 60 80 {}
N 60 -20 60 80 {}

C {lvp.sym} 380 -20 0 0 {name=MPR w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -50 0 1 {name=l8 lab=VDDA}
C {lab_pin.sym} 400 -20 0 1 {name=l9 lab=VDDA}
C {lvn.sym} 380 80 0 0 {name=MNR w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 80 0 1 {name=l10 lab=VSS}
N 400 10 400 50 {}
N 400 110 400 140 {}
N 360 -20 340 -20 {}
N 360 80 340 80 {}
N 340 -20 340 80 {}

N 0 20 340 20 {}
N 400 40 60 40 {}
N 620 40 400 40 {}

C {lvp.sym} 640 -20 0 1 {name=MS4 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -50 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 660 -20 0 1 {name=l12 lab=LATCH}
C {lab_pin.sym} 620 -20 0 0 {name=l13 lab=VDDA}
N 620 10 620 40 {}
C {lab_wire.sym} 520 40 0 0 {name=l14 lab=DP}
T {MNL, MNR 2u and MPL, MPR 1u:
1.1 ns decisions at ss, 1.08 V, -40 C} 80 -130 0 0 0.2 0.2 {}
T {MS1-MS4 0.5u: P, Q, DN, DP
reset within 1 ns at ss} -410 -110 0 0 0.2 0.2 {}

C {lvp.sym} -360 100 0 0 {name=MS1 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -340 70 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} -380 100 0 0 {name=l16 lab=LATCH}
C {lab_pin.sym} -340 100 0 1 {name=l17 lab=VDDA}
N -340 130 -340 140 {}
N -340 140 80 140 {}
C {lab_wire.sym} -250 140 0 0 {name=l18 lab=P}

C {lvp.sym} 760 100 0 1 {name=MS2 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 70 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 780 100 0 1 {name=l20 lab=LATCH}
C {lab_pin.sym} 740 100 0 0 {name=l21 lab=VDDA}
N 740 130 740 140 {}
N 320 140 740 140 {}
C {lab_wire.sym} 650 140 0 0 {name=l22 lab=Q}

C {lvn.sym} -100 200 0 0 {name=MIP w=8u l=0.4u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 200 0 0 {name=l23 lab=INP}
C {lab_pin.sym} -80 200 0 1 {name=l24 lab=VSS}
C {lvn.sym} -100 300 0 0 {name=MTIP w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 300 0 0 {name=l25 lab=LATCH}
C {lab_pin.sym} -80 300 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} -80 330 0 1 {name=l27 lab=VSS}
N -80 170 -80 140 {}
N -80 230 -80 270 {}

C {lvn.sym} 60 200 0 0 {name=MRN w=8u l=0.4u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 200 0 0 {name=l28 lab=REFN}
C {lab_pin.sym} 80 200 0 1 {name=l29 lab=VSS}
C {lvn.sym} 60 300 0 0 {name=MTRN w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 300 0 0 {name=l30 lab=LATCH}
C {lab_pin.sym} 80 300 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 80 330 0 1 {name=l32 lab=VSS}
N 80 170 80 140 {}
N 80 230 80 270 {}

C {lvn.sym} 340 200 0 1 {name=MRP w=8u l=0.4u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 200 0 1 {name=l33 lab=REFP}
C {lab_pin.sym} 320 200 0 0 {name=l34 lab=VSS}
C {lvn.sym} 340 300 0 1 {name=MTRP w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 300 0 1 {name=l35 lab=LATCH}
C {lab_pin.sym} 320 300 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 320 330 0 0 {name=l37 lab=VSS}
N 320 170 320 140 {}
N 320 230 320 270 {}

C {lvn.sym} 500 200 0 1 {name=MIN w=8u l=0.4u ng=1 m=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 200 0 1 {name=l38 lab=INN}
C {lab_pin.sym} 480 200 0 0 {name=l39 lab=VSS}
C {lvn.sym} 500 300 0 1 {name=MTIN w=2u l=1u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 300 0 1 {name=l40 lab=LATCH}
C {lab_pin.sym} 480 300 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 480 330 0 0 {name=l42 lab=VSS}
N 480 170 480 140 {}
N 480 230 480 270 {}
T {MIP, MIN, MRP, MRN 8u/0.4u: L well above minimum
keeps them in strong inversion at 0.55 V, ss, -40 C} -410 380 0 0 0.2 0.2 {}
T {MTxx 2u/1u: triode tail per input device degenerates it,
so the threshold ignores input common mode} 200 380 0 0 0.2 0.2 {}

P 4 5 -420 460 840 460 840 770 -420 770 -420 460 {dash=4}
T {input kickback dummies} -415 465 0 0 0.25 0.25 {}

C {lvp.sym} -300 530 0 0 {name=MLBP w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 500 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} -280 530 0 1 {name=l70 lab=VDDA}
C {lvn.sym} -300 630 0 0 {name=MLBN w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 630 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} -280 660 0 1 {name=l72 lab=VSS}
N -320 530 -320 630 {}
N -360 580 -320 580 {}
C {lab_pin.sym} -360 580 0 0 {name=l73 lab=LATCH}
N -280 560 -280 600 {}
N -280 580 -160 580 {}
C {lab_wire.sym} -220 580 0 0 {name=l74 lab=LATCHB}

C {lvp.sym} -140 530 0 0 {name=MLDP w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 500 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} -120 530 0 1 {name=l76 lab=VDDA}
C {lvn.sym} -140 630 0 0 {name=MLDN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 630 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} -120 660 0 1 {name=l78 lab=VSS}
N -160 530 -160 630 {}
N -120 560 -120 600 {}
N -120 580 0 580 {}
N 0 580 0 500 {}
N 0 500 420 500 {}
N 120 500 120 550 {}
C {lab_wire.sym} 60 500 0 0 {name=l79 lab=LATCHD}

C {lvn.sym} 100 580 0 0 {name=MXIP w=4u l=0.4u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 580 0 0 {name=l80 lab=INP}
C {lab_pin.sym} 120 580 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 120 610 0 1 {name=l82 lab=LATCHD}

C {lvn.sym} 440 580 0 1 {name=MXIN w=4u l=0.4u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 580 0 1 {name=l83 lab=INN}
C {lab_pin.sym} 420 580 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 420 610 0 0 {name=l85 lab=LATCHD}
N 420 500 420 550 {}
T {MXIP, MXIN 4u/0.4u on LATCHD give back about the
channel charge that MIP and MIN draw from a floating
stage output as their tails turn on. Without them that
output fell 0.25 V and the thresholds of stages 2 to 6
and the flash nearly doubled.} 40 650 0 0 0.2 0.2 {}
T {MLBx, MLDx: local LATCH copy, so the
sequencer's LATCH does not drive the
dummy channels (about 50 fF). MLBx at
0.6u/0.3u load LATCH like one gate;
MLDx at 2u/1u drive the dummies.} -410 690 0 0 0.2 0.2 {}

N 340 -100 340 -20 {}
N 340 -100 880 -100 {}
N 880 -100 1160 -100 {}
N 880 -100 880 240 {}
N 880 240 960 240 {}
N 620 40 900 40 {}
N 900 40 960 40 {}
N 900 40 900 140 {}
N 900 140 1160 140 {}
N 1160 140 1160 200 {}
N 1160 200 1180 200 {}

C {lvp.sym} 1000 -40 0 0 {name=MBPP w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 1020 -40 0 1 {name=l44 lab=VDDA}
C {lvn.sym} 1000 40 0 0 {name=MBNP w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 40 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1020 70 0 1 {name=l46 lab=VSS}
N 980 -40 960 -40 {}
N 980 40 960 40 {}
N 960 -40 960 40 {}
N 1020 -10 1020 10 {}
N 1020 0 1140 0 {}
N 1140 0 1140 40 {}
N 1140 40 1180 40 {}
C {lab_wire.sym} 1080 0 0 0 {name=l47 lab=SP}

C {lvp.sym} 1000 200 0 0 {name=MBPN w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l48 lab=VDDA}
C {lab_pin.sym} 1020 200 0 1 {name=l49 lab=VDDA}
C {lvn.sym} 1000 280 0 0 {name=MBNN w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 280 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1020 310 0 1 {name=l51 lab=VSS}
N 980 200 960 200 {}
N 980 280 960 280 {}
N 960 200 960 280 {}
N 1020 230 1020 250 {}
N 1020 240 1140 240 {}
N 1140 240 1140 280 {}
N 1140 280 1180 280 {}
C {lab_wire.sym} 1080 240 0 0 {name=l52 lab=SN}
T {MBxx 0.5u/0.3u: equal loads
on DN and DP whatever the
stored decision, so no hysteresis} 870 380 0 0 0.2 0.2 {}

C {lvp.sym} 1200 -40 0 0 {name=MUP w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 1220 -40 0 1 {name=l54 lab=VDDA}
C {lvn.sym} 1200 40 0 0 {name=MDP w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 40 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 70 0 1 {name=l56 lab=VSS}
N 1160 -100 1160 -40 {}
N 1160 -40 1180 -40 {}
N 1220 -10 1220 10 {}
N 1220 0 1320 0 {}
N 1320 0 1400 0 {}

C {lvp.sym} 1200 200 0 0 {name=MUN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1220 200 0 1 {name=l58 lab=VDDA}
C {lvn.sym} 1200 280 0 0 {name=MDN w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 310 0 1 {name=l60 lab=VSS}
N 1220 230 1220 250 {}
N 1220 240 1340 240 {}
N 1340 240 1400 240 {}
T {MUx 1u, MDx 0.6u: both outputs
driven at once from DN and DP} 1130 380 0 0 0.2 0.2 {}

C {lvp.sym} 1420 -40 0 1 {name=MKPP w=0.3u l=0.5u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -70 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 1400 -40 0 0 {name=l62 lab=VDDA}
C {lvn.sym} 1420 40 0 1 {name=MKNP w=0.3u l=0.5u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 40 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1400 70 0 0 {name=l64 lab=VSS}
N 1400 -10 1400 10 {}
N 1440 -40 1460 -40 {}
N 1440 40 1460 40 {}
N 1460 -40 1460 100 {}

C {lvp.sym} 1420 200 0 1 {name=MKPN w=0.3u l=0.5u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 1400 200 0 0 {name=l66 lab=VDDA}
C {lvn.sym} 1420 280 0 1 {name=MKNN w=0.3u l=0.5u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 280 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1400 310 0 0 {name=l68 lab=VSS}
N 1400 230 1400 250 {}
N 1440 200 1460 200 {}
N 1440 280 1460 280 {}
N 1460 140 1460 280 {}

N 1320 0 1320 140 {}
N 1320 140 1460 140 {}
N 1460 140 1540 140 {}
N 1340 240 1340 100 {}
N 1340 100 1460 100 {}
N 1460 100 1540 100 {}
T {MKxx 0.3u/0.5u: weak keeper
holds the decision while
LATCH is low} 1350 380 0 0 0.2 0.2 {}
