v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias.sch  Dead-zone step bias with switched lines
----------------------------------------------------------------} -420 -460 0 0 0.3 0.3 {}
T {Each string sets V_DZ = VDDA/4 (0.3 V at 1.2 V). DZPk follows PHkE
and DZNk its complement, both stepping between VSS and V_DZ.} -420 -380 0 0 0.25 0.25 {}

C {ipin.sym} -380 -150 0 0 {name=p0 lab=EN}
C {ipin.sym} 280 -110 0 0 {name=p1 lab=PH1E}
C {ipin.sym} 280 290 0 0 {name=p2 lab=PH2E}
C {opin.sym} 1400 -200 0 0 {name=p3 lab=DZP1}
C {opin.sym} 1400 -60 0 0 {name=p4 lab=DZN1}
C {opin.sym} 1400 200 0 0 {name=p5 lab=DZP2}
C {opin.sym} 1400 340 0 0 {name=p6 lab=DZN2}
C {iopin.sym} -400 -300 0 1 {name=p7 lab=VDDA}
C {iopin.sym} -400 -270 0 1 {name=p8 lab=VSS}

P 4 5 -400 -250 -60 -250 -60 -20 -400 -20 -400 -250 {dash=4}
T {enable} -395 -245 0 0 0.25 0.25 {}
P 4 5 -60 -120 260 -120 260 280 -60 280 -60 -120 {dash=4}
T {strings} -55 260 0 0 0.25 0.25 {}
P 4 5 270 -250 1380 -250 1380 100 270 100 270 -250 {dash=4}
T {parity 1 step lines} 275 -245 0 0 0.25 0.25 {}
P 4 5 270 150 1380 150 1380 500 270 500 270 150 {dash=4}
T {parity 2 step lines} 275 475 0 0 0.25 0.25 {}

C {lvp.sym} -300 -200 0 0 {name=MPE w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -280 -200 0 1 {name=l2 lab=VDDA}
C {lvn.sym} -300 -100 0 0 {name=MNE w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 -70 0 1 {name=l4 lab=VSS}
N -320 -200 -340 -200 {}
N -320 -100 -340 -100 {}
N -340 -200 -340 -100 {}
N -340 -150 -380 -150 {}
N -280 -170 -280 -130 {}
N -280 -150 -140 -150 {}
C {lab_wire.sym} -210 -150 0 0 {name=l5 lab=EN_N}
T {MPE, MNE, MPIk, MNIk:
small inverters,
no static current} -390 -10 0 0 0.2 0.2 {}

C {lvp.sym} -120 -150 0 0 {name=MTOP w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 -180 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} -100 -150 0 1 {name=l7 lab=VDDA}
N -100 -120 -100 -90 {}
N -100 -90 0 -90 {}
N 0 -90 160 -90 {}
N 0 -90 0 -70 {}
N 160 -90 160 -70 {}
C {lab_wire.sym} 80 -90 0 0 {name=l8 lab=TOP}
T {MTOP 4u: cuts both strings in
power-down, VDZ1 and VDZ2
then rest at 0 V} -200 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=R21 w=0.5u l=96u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=R22 w=0.5u l=96u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R23 w=0.5u l=96u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R24 w=0.5u l=96u m=1 b=0 body=VSS model=rppd spiceprefix=X}
N 0 -10 0 10 {}
N 0 70 0 90 {}
N 0 150 0 170 {}
C {lab_pin.sym} 0 230 0 0 {name=l9 lab=VSS}
N 0 160 -40 160 {}
N -40 160 -40 460 {}

C {sg13g2_pr/rppd.sym} 160 -40 0 0 {name=R11 w=0.5u l=96u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 160 40 0 0 {name=R12 w=0.5u l=96u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 160 120 0 0 {name=R13 w=0.5u l=96u m=1 b=0 body=VSS model=rppd spiceprefix=X}
C {sg13g2_pr/rppd.sym} 160 200 0 0 {name=R14 w=0.5u l=96u m=1 b=0 body=VSS model=rppd spiceprefix=X}
N 160 -10 160 10 {}
N 160 70 160 90 {}
N 160 150 160 170 {}
C {lab_pin.sym} 160 230 0 0 {name=l10 lab=VSS}
N 160 160 440 160 {}
C {lab_wire.sym} 300 160 0 0 {name=l11 lab=VDZ1}
T {R11-R24 0.5u/96u:
49.5 kohm each,
12 uA in all at 1.2 V} -50 300 0 0 0.2 0.2 {}

C {lvp.sym} 340 -160 0 0 {name=MPI1 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -190 0 1 {name=l12 lab=VDDA}
C {lab_pin.sym} 360 -160 0 1 {name=l13 lab=VDDA}
C {lvn.sym} 340 -60 0 0 {name=MNI1 w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -60 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 360 -30 0 1 {name=l15 lab=VSS}
N 320 -160 300 -160 {}
N 320 -60 300 -60 {}
N 300 -160 300 -60 {}
N 300 -110 280 -110 {}
N 360 -130 360 -90 {}
N 360 -110 420 -110 {}
C {lab_pin.sym} 420 -110 0 1 {name=l16 lab=PH1E_N}

C {lvn.sym} 500 0 0 0 {name=MAP1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=PH1E}
C {lab_pin.sym} 520 0 0 1 {name=l18 lab=VSS}
C {lvn.sym} 720 0 0 0 {name=MBP1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l19 lab=PH1E_N}
C {lab_pin.sym} 740 0 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 740 30 0 1 {name=l21 lab=VSS}
C {lvn.sym} 940 0 0 0 {name=MAN1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 0 0 0 {name=l22 lab=PH1E_N}
C {lab_pin.sym} 960 0 0 1 {name=l23 lab=VSS}
C {lvn.sym} 1160 0 0 0 {name=MBN1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 0 0 0 {name=l24 lab=PH1E}
C {lab_pin.sym} 1180 0 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1180 30 0 1 {name=l26 lab=VSS}
N 440 160 440 60 {}
N 440 60 960 60 {}
N 520 30 520 60 {}
N 960 30 960 60 {}
N 520 -30 520 -60 {}
N 740 -30 740 -60 {}
N 520 -60 740 -60 {}
N 600 -60 600 -200 {}
N 600 -200 1400 -200 {}
N 960 -30 960 -60 {}
N 1180 -30 1180 -60 {}
N 960 -60 1400 -60 {}
C {capa.sym} 1340 -170 0 0 {name=CW_P1 m=1 value=40f}
C {lab_pin.sym} 1340 -140 0 0 {name=l27 lab=VSS}
C {capa.sym} 1340 -30 0 0 {name=CW_N1 m=1 value=40f}
C {lab_pin.sym} 1340 0 0 0 {name=l28 lab=VSS}
T {MAxx, MBxx 1u/0.13u: line to V_DZ or VSS,
on-resistance well below the string} 640 -160 0 0 0.2 0.2 {}
T {CW: wire estimate of each step
line along six stages} 1200 110 0 0 0.2 0.2 {}

C {lvp.sym} 340 240 0 0 {name=MPI2 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 210 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 360 240 0 1 {name=l30 lab=VDDA}
C {lvn.sym} 340 340 0 0 {name=MNI2 w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 340 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 360 370 0 1 {name=l32 lab=VSS}
N 320 240 300 240 {}
N 320 340 300 340 {}
N 300 240 300 340 {}
N 300 290 280 290 {}
N 360 270 360 310 {}
N 360 290 420 290 {}
C {lab_pin.sym} 420 290 0 1 {name=l33 lab=PH2E_N}

C {lvn.sym} 500 400 0 0 {name=MAP2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l34 lab=PH2E}
C {lab_pin.sym} 520 400 0 1 {name=l35 lab=VSS}
C {lvn.sym} 720 400 0 0 {name=MBP2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 400 0 0 {name=l36 lab=PH2E_N}
C {lab_pin.sym} 740 400 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 740 430 0 1 {name=l38 lab=VSS}
C {lvn.sym} 940 400 0 0 {name=MAN2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 400 0 0 {name=l39 lab=PH2E_N}
C {lab_pin.sym} 960 400 0 1 {name=l40 lab=VSS}
C {lvn.sym} 1160 400 0 0 {name=MBN2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 400 0 0 {name=l41 lab=PH2E}
C {lab_pin.sym} 1180 400 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1180 430 0 1 {name=l43 lab=VSS}
N -40 460 960 460 {}
C {lab_wire.sym} 300 460 0 0 {name=l44 lab=VDZ2}
N 520 430 520 460 {}
N 960 430 960 460 {}
N 520 370 520 340 {}
N 740 370 740 340 {}
N 520 340 740 340 {}
N 600 340 600 200 {}
N 600 200 1400 200 {}
N 960 370 960 340 {}
N 1180 370 1180 340 {}
N 960 340 1400 340 {}
C {capa.sym} 1340 230 0 0 {name=CW_P2 m=1 value=40f}
C {lab_pin.sym} 1340 260 0 0 {name=l45 lab=VSS}
C {capa.sym} 1340 370 0 0 {name=CW_N2 m=1 value=40f}
C {lab_pin.sym} 1340 400 0 0 {name=l46 lab=VSS}
