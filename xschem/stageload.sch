v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
stageload.sch  dummy stage input after stage 6
------------------------------------------------------------} -720 -520 0 0 0.4 0.4 {}
T {The input half-circuits of an mdac, run on the phases of a stage 7 (PH1S, PH1E).
Cf bottoms are held at an inverter trip point while PHSE is high, F is joined across the halves.} -720 -420 0 0 0.25 0.25 {}

C {ipin.sym} -720 -100 0 0 {name=p1 lab=INP}
C {ipin.sym} -720 640 0 0 {name=p2 lab=INN}
C {ipin.sym} -720 900 0 0 {name=p3 lab=PHS}
C {ipin.sym} -720 1000 0 0 {name=p4 lab=PHSE}
C {ipin.sym} -720 1100 0 0 {name=p8 lab=RA_FEN}
C {iopin.sym} -720 -340 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -720 -300 0 1 {name=p6 lab=VDDD}
C {iopin.sym} -720 1200 0 1 {name=p7 lab=VSS}

T {P half} -300 -40 0 0 0.3 0.3 {}

C {bootswitch.sym} -440 -240 0 0 {name=XBSP}
C {lab_pin.sym} -560 -290 0 0 {name=l1 lab=PHS}
C {lab_pin.sym} -560 -270 0 0 {name=l2 lab=PHSB}
C {lab_pin.sym} -320 -290 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} -320 -270 0 1 {name=l4 lab=VDDD}
C {lab_pin.sym} -320 -250 0 1 {name=l5 lab=VSS}
T {XBSP, XBSN: the mdac's input booster, one a half} -520 -360 0 0 0.2 0.2 {}
N -720 -100 -580 -100 {lab=INP}
N -580 -100 -230 -100 {lab=INP}
N -560 -250 -580 -250 {lab=INP}
N -580 -250 -580 -100 {lab=INP}
N -560 -230 -540 -230 {lab=GSP}
N -540 -230 -540 -180 {lab=GSP}
N -540 -180 -200 -180 {lab=GSP}
N -200 -180 -200 -140 {lab=GSP}

C {lvn.sym} -200 -120 1 0 {name=MSIP w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -100 3 0 {name=l6 lab=VSS}
T {MSIP, MSIN 4u: the three input switches of a half
(2u, 1u, 1u) as one, since their tops charge alike} -300 -240 0 0 0.2 0.2 {}
N -170 -100 0 -100 {lab=TP}
N 0 -100 200 -100 {lab=TP}

C {sg13g2_pr/cap_cmim.sym} 0 -70 0 0 {name=CSP model=cap_cmim w=5.8e-6 l=5.8e-6 m=2 spiceprefix=X}
T {Cs_a + Cs_b, 2 C_u} 20 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -70 0 0 {name=CFP model=cap_cmim w=5.8e-6 l=5.8e-6 m=2 spiceprefix=X}
T {Cf, 2 C_u} 220 -80 0 0 0.2 0.2 {}
N 200 -40 200 0 {lab=XP}
N 200 0 330 0 {lab=XP}

C {lvn.sym} 360 -20 1 0 {name=MAZP w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -40 1 0 {name=l7 lab=GZ}
C {lab_pin.sym} 360 0 3 0 {name=l8 lab=VSS}
T {MAZP, MAZN: minimum, as the ringamp's autozero switch} 300 -120 0 0 0.2 0.2 {}
N 390 0 480 0 {lab=VTP}
N 480 -30 480 0 {lab=VTP}
N 480 0 480 215 {lab=VTP}
N 480 215 660 215 {lab=VTP}

N 0 -40 0 240 {lab=FP}
C {lvn.sym} -20 270 0 0 {name=MFJ w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 270 0 0 {name=l9 lab=GZ}
C {lab_pin.sym} 0 270 0 1 {name=l10 lab=VSS}
T {MFJ: minimum, as the mdac's F join} -260 300 0 0 0.2 0.2 {}
N 0 300 0 580 {lab=FN}

T {N half} -300 520 0 0 0.3 0.3 {}

C {bootswitch.sym} -440 780 0 0 {name=XBSN}
C {lab_pin.sym} -560 730 0 0 {name=l11 lab=PHS}
C {lab_pin.sym} -560 750 0 0 {name=l12 lab=PHSB}
C {lab_pin.sym} -320 730 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} -320 750 0 1 {name=l14 lab=VDDD}
C {lab_pin.sym} -320 770 0 1 {name=l15 lab=VSS}
N -720 640 -580 640 {lab=INN}
N -580 640 -230 640 {lab=INN}
N -560 770 -580 770 {lab=INN}
N -580 770 -580 640 {lab=INN}
N -560 790 -540 790 {lab=GSN}
N -540 790 -540 720 {lab=GSN}
N -540 720 -200 720 {lab=GSN}
N -200 720 -200 680 {lab=GSN}

C {lvn.sym} -200 660 3 0 {name=MSIN w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 640 1 0 {name=l16 lab=VSS}
N -170 640 0 640 {lab=TN}
N 0 640 200 640 {lab=TN}

C {sg13g2_pr/cap_cmim.sym} 0 610 2 0 {name=CSN model=cap_cmim w=5.8e-6 l=5.8e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 610 2 0 {name=CFN model=cap_cmim w=5.8e-6 l=5.8e-6 m=2 spiceprefix=X}
N 200 580 200 540 {lab=XN}
N 200 540 330 540 {lab=XN}

C {lvn.sym} 360 560 3 0 {name=MAZN w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 580 3 0 {name=l17 lab=GZ}
C {lab_pin.sym} 360 540 1 0 {name=l18 lab=VSS}
N 390 540 480 540 {lab=VTN}
N 480 540 480 485 {lab=VTN}
N 480 485 660 485 {lab=VTN}

T {Trip levels and their booster} 560 -180 0 0 0.3 0.3 {}

C {bootswitch.sym} 720 -20 0 0 {name=XBZ}
C {lab_pin.sym} 600 -70 0 0 {name=l19 lab=PHSE}
C {lab_pin.sym} 600 -50 0 0 {name=l20 lab=PHSEB}
C {lab_pin.sym} 600 -10 0 0 {name=l21 lab=GZ}
C {lab_pin.sym} 840 -70 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 840 -50 0 1 {name=l23 lab=VDDD}
C {lab_pin.sym} 840 -30 0 1 {name=l24 lab=VSS}
N 600 -30 480 -30 {lab=VTP}
T {XBZ: one booster for MAZP, MAZN and MFJ, referred to VTP} 600 -150 0 0 0.2 0.2 {}

C {lvp.sym} 700 170 0 0 {name=MPTP w=3.6u l=1u ng=1 m=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 140 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 720 170 0 1 {name=l26 lab=VDDA}
C {lvn.sym} 700 260 0 0 {name=MNTP w=1.8u l=1u ng=1 m=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 260 0 1 {name=l27 lab=VSS}
N 720 200 720 215 {lab=VTP}
N 720 215 720 230 {lab=VTP}
N 680 170 660 170 {lab=VTP}
N 660 170 660 215 {lab=VTP}
N 660 215 660 260 {lab=VTP}
N 660 260 680 260 {lab=VTP}
N 660 215 720 215 {lab=VTP}
N 720 290 800 290 {lab=NT}
T {MPTP/MNTP, MPTN/MNTN: INV1 with each stack
as one device of twice the length, self-biased.
X of a real stage is held through its own INV1,
and that hold damps the driver's ring} 860 170 0 0 0.2 0.2 {}

C {lvp.sym} 700 440 0 0 {name=MPTN w=3.6u l=1u ng=1 m=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 410 0 1 {name=l28 lab=VDDA}
C {lab_pin.sym} 720 440 0 1 {name=l29 lab=VDDA}
C {lvn.sym} 700 530 0 0 {name=MNTN w=1.8u l=1u ng=1 m=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l30 lab=VSS}
N 720 470 720 485 {lab=VTN}
N 720 485 720 500 {lab=VTN}
N 680 440 660 440 {lab=VTN}
N 660 440 660 485 {lab=VTN}
N 660 485 660 530 {lab=VTN}
N 660 530 680 530 {lab=VTN}
N 660 485 720 485 {lab=VTN}
N 720 560 800 560 {lab=NT}
N 800 290 800 560 {lab=NT}
N 800 560 800 590 {lab=NT}

C {lvn.sym} 780 620 0 0 {name=MNTE w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 620 0 0 {name=l41 lab=RA_FEN}
C {lab_pin.sym} 800 620 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 800 650 0 1 {name=l43 lab=VSS}
T {MNTE: both trip inverters on with RA_FEN, as INV1,
so each hold is at its trip point when PHSE rises
and the dummy draws nothing in power-down} 860 600 0 0 0.2 0.2 {}


T {Phase complements} -720 840 0 0 0.3 0.3 {}
C {lvp.sym} -400 870 0 0 {name=MPPI w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 840 0 1 {name=l31 lab=VDDD}
C {lab_pin.sym} -380 870 0 1 {name=l32 lab=VDDD}
C {lvn.sym} -400 930 0 0 {name=MNPI w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 930 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -380 960 0 1 {name=l34 lab=VSS}
N -720 900 -440 900 {lab=PHS}
N -420 870 -440 870 {lab=PHS}
N -440 870 -440 900 {lab=PHS}
N -440 900 -440 930 {lab=PHS}
N -440 930 -420 930 {lab=PHS}
N -380 900 -300 900 {lab=PHSB}
C {lab_pin.sym} -300 900 0 1 {name=l35 lab=PHSB}
T {minimum-length logic from VDDD, as in the mdac} -400 1060 0 0 0.2 0.2 {}

C {lvp.sym} -100 970 0 0 {name=MPEI w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 940 0 1 {name=l36 lab=VDDD}
C {lab_pin.sym} -80 970 0 1 {name=l37 lab=VDDD}
C {lvn.sym} -100 1030 0 0 {name=MNEI w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1030 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} -80 1060 0 1 {name=l39 lab=VSS}
N -720 1000 -140 1000 {lab=PHSE}
N -120 970 -140 970 {lab=PHSE}
N -140 970 -140 1000 {lab=PHSE}
N -140 1000 -140 1030 {lab=PHSE}
N -140 1030 -120 1030 {lab=PHSE}
N -80 1000 0 1000 {lab=PHSEB}
C {lab_pin.sym} 0 1000 0 1 {name=l40 lab=PHSEB}
