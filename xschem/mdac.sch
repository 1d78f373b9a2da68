v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
mdac.sch  Flip-around MDAC, both halves
------------------------------------------------------------} -820 -1620 0 0 0.4 0.4 {}
T {C_u = 50 fF (5.8 x 5.8 um). Cf = 2 C_u from OUT to X, Cs_a and Cs_b = C_u each from their tops to F.
DAC: in the P half Cs_a goes to VRP when L and Cs_b when H, the N half is the mirror. CLR puts the tops on the d = 0 levels.} -820 -1520 0 0 0.25 0.25 {}

C {ipin.sym} -100 -1200 0 0 {name=p1 lab=INP}
C {ipin.sym} -100 1200 0 0 {name=p2 lab=INN}
C {iopin.sym} 120 -1080 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 120 1080 0 0 {name=p4 lab=OUTN}
C {iopin.sym} 600 -1000 0 0 {name=p5 lab=XP}
C {iopin.sym} 600 1000 0 0 {name=p6 lab=XN}
C {iopin.sym} -800 -1380 0 1 {name=p7 lab=VRP}
C {iopin.sym} -800 -1350 0 1 {name=p8 lab=VRN}
C {ipin.sym} -800 -1320 0 0 {name=p9 lab=H}
C {ipin.sym} -800 -1290 0 0 {name=p10 lab=L}
C {ipin.sym} -800 -1260 0 0 {name=p11 lab=PHS}
C {ipin.sym} -800 -1230 0 0 {name=p12 lab=PHSE}
C {ipin.sym} -800 -1200 0 0 {name=p13 lab=PHA}
C {ipin.sym} -800 -1170 0 0 {name=p14 lab=CLR}
C {iopin.sym} -800 -1140 0 1 {name=p15 lab=VDDA}
C {iopin.sym} -800 -1110 0 1 {name=p16 lab=VDDD}
C {iopin.sym} -800 -1080 0 1 {name=p17 lab=VSS}

P 4 5 -480 -1240 660 -1240 660 -420 -480 -420 -480 -1240 {dash=4}
T {P half: input switches, capacitors and DAC} -475 -1235 0 0 0.25 0.25 {}
P 4 5 -80 -100 680 -100 680 220 -80 220 -80 -100 {dash=4}
T {F join} -75 -95 0 0 0.25 0.25 {}
P 4 5 700 -400 2640 -400 2640 400 700 400 700 -400 {dash=4}
T {phase and DAC-control logic} 705 -395 0 0 0.25 0.25 {}
P 4 5 -480 420 660 420 660 1240 -480 1240 -480 420 {dash=4}
T {N half, mirror of the P half} -475 1215 0 0 0.25 0.25 {}

T {MSOP, MSON 2u, MSAx and MSBx 1u:
gates about VDDD above IN. The width
follows the capacitance each one
charges, so all tops track alike.} -460 -1020 0 0 0.2 0.2 {}
T {XBSP, XBSN: one booster drives
the three input switches of a half} -460 -930 0 0 0.2 0.2 {}
T {CFx1, CFx2: C_u each, Cf = 2 units} 380 -1120 0 0 0.2 0.2 {}
T {MFXP, MFXN 0.6u/0.13u: small,
so little charge is left on F} 520 -900 0 0 0.2 0.2 {}
T {MUxx 1u to VRP, MDxx 0.5u to VRN:
plain DAC switches, the PMOS twice
as wide for a similar on-resistance
into one 50 fF unit} 400 -790 0 0 0.2 0.2 {}

C {bootswitch.sym} -320 -1100 0 1 {name=XBSP}
C {lab_pin.sym} -200 -1150 0 1 {name=lp1 lab=PHS}
C {lab_pin.sym} -200 -1130 0 1 {name=lp2 lab=PHSB}
C {lab_pin.sym} -440 -1150 0 0 {name=lp3 lab=VDDA}
C {lab_pin.sym} -440 -1130 0 0 {name=lp4 lab=VDDD}
C {lab_pin.sym} -440 -1110 0 0 {name=lp5 lab=VSS}
N -200 -1110 -100 -1110 {}
N -100 -1200 -100 -1110 {}
N -100 -1110 -100 -1000 {}
N -100 -1000 -100 -800 {}
N -100 -800 -100 -580 {}
N -200 -1090 -140 -1090 {}
N -140 -1090 -140 -1040 {}
N -140 -1040 -140 -840 {}
N -140 -840 -140 -620 {}
N -140 -1040 0 -1040 {}
N -140 -840 0 -840 {}
N -140 -620 0 -620 {}
C {lab_wire.sym} -60 -1040 0 0 {name=lp6 lab=GSP}

C {lvn.sym} 0 -1020 1 0 {name=MSOP w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
N 0 -1000 0 -960 {}
C {lab_pin.sym} 0 -960 0 0 {name=lp7 lab=VSS}
N -100 -1000 -30 -1000 {}
N 30 -1000 80 -1000 {}
N 80 -1000 120 -1000 {}
N 120 -1000 200 -1000 {}
N 120 -1000 120 -1080 {}
C {sg13g2_pr/cap_cmim.sym} 260 -1000 3 0 {name=CFP1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 260 -940 3 0 {name=CFP2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
N 200 -1000 230 -1000 {}
N 200 -1000 200 -940 {}
N 200 -940 230 -940 {}
N 290 -1000 340 -1000 {}
N 290 -940 340 -940 {}
N 340 -1000 340 -940 {}
N 340 -1000 440 -1000 {}
N 440 -1000 500 -1000 {}
N 500 -1000 600 -1000 {}

C {lvn.sym} 460 -870 2 0 {name=MFXP w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -870 0 1 {name=lp10 lab=GFX}
C {lab_pin.sym} 440 -870 0 0 {name=lp11 lab=VSS}
N 440 -1000 440 -900 {}
N 440 -840 440 -800 {}
N 340 -800 440 -800 {}

C {lvn.sym} 0 -820 1 0 {name=MSAP w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
N 0 -800 0 -760 {}
C {lab_pin.sym} 0 -760 0 0 {name=lp12 lab=VSS}
N -100 -800 -30 -800 {}
N 30 -800 120 -800 {}
N 120 -800 230 -800 {}
C {lvp.sym} 100 -860 0 0 {name=MUAP w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -890 0 1 {name=lp13 lab=VRP}
C {lab_pin.sym} 80 -860 0 0 {name=lp14 lab=UAB}
C {lab_pin.sym} 120 -860 0 1 {name=lp15 lab=VDDA}
C {lvn.sym} 100 -740 0 0 {name=MDAP w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -740 0 0 {name=lp16 lab=DA}
C {lab_pin.sym} 120 -740 0 1 {name=lp17 lab=VSS}
C {lab_pin.sym} 120 -710 0 1 {name=lp18 lab=VRN}
N 120 -830 120 -800 {}
N 120 -800 120 -770 {}
C {lab_wire.sym} 180 -800 0 0 {name=lp19 lab=TAP}
C {sg13g2_pr/cap_cmim.sym} 260 -800 3 0 {name=CSAP model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
N 290 -800 340 -800 {}

C {lvn.sym} 0 -600 1 0 {name=MSBP w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
N 0 -580 0 -540 {}
C {lab_pin.sym} 0 -540 0 0 {name=lp20 lab=VSS}
N -100 -580 -30 -580 {}
N 30 -580 120 -580 {}
N 120 -580 230 -580 {}
C {lvp.sym} 100 -640 0 0 {name=MUBP w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -670 0 1 {name=lp21 lab=VRP}
C {lab_pin.sym} 80 -640 0 0 {name=lp22 lab=UBB}
C {lab_pin.sym} 120 -640 0 1 {name=lp23 lab=VDDA}
C {lvn.sym} 100 -520 0 0 {name=MDBP w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -520 0 0 {name=lp24 lab=DB}
C {lab_pin.sym} 120 -520 0 1 {name=lp25 lab=VSS}
C {lab_pin.sym} 120 -490 0 1 {name=lp26 lab=VRN}
N 120 -610 120 -580 {}
N 120 -580 120 -550 {}
C {lab_wire.sym} 180 -580 0 0 {name=lp27 lab=TBP}
C {sg13g2_pr/cap_cmim.sym} 260 -580 3 0 {name=CSBP model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
N 290 -580 340 -580 {}
N 340 -800 340 -580 {}
N 340 -580 340 -500 {}
N 340 -500 340 -30 {}
N 340 -500 420 -500 {}
C {lab_wire.sym} 340 -700 0 1 {name=lp28 lab=FP}

C {lvn.sym} 320 0 0 0 {name=MFJ w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 1 {name=lm1 lab=VSS}
N 220 0 300 0 {}
C {lab_wire.sym} 260 0 0 0 {name=lm2 lab=GFJ}
T {MFJ 0.15u/0.13u: minimum, as it
only carries the DAC mean and
its charge lands on F} 400 -60 0 0 0.2 0.2 {}
C {bootswitch.sym} 100 -10 0 1 {name=XBFJ}
C {lab_pin.sym} 220 -60 0 1 {name=lm3 lab=PHSE}
C {lab_pin.sym} 220 -40 0 1 {name=lm4 lab=PHSEB}
C {lab_pin.sym} 220 -20 0 1 {name=lm5 lab=VRN}
C {lab_pin.sym} -20 -60 0 0 {name=lm6 lab=VDDA}
C {lab_pin.sym} -20 -40 0 0 {name=lm7 lab=VDDD}
C {lab_pin.sym} -20 -20 0 0 {name=lm8 lab=VSS}
C {bootswitch.sym} 100 150 0 1 {name=XBFX}
C {lab_pin.sym} 220 100 0 1 {name=lm9 lab=PHAC}
C {lab_pin.sym} 220 120 0 1 {name=lm10 lab=PHACB}
C {lab_pin.sym} 220 140 0 1 {name=lm11 lab=VRN}
C {lab_pin.sym} -20 100 0 0 {name=lm12 lab=VDDA}
C {lab_pin.sym} -20 120 0 0 {name=lm13 lab=VDDD}
C {lab_pin.sym} -20 140 0 0 {name=lm14 lab=VSS}
N 220 160 260 160 {}
C {lab_pin.sym} 260 160 0 1 {name=lm15 lab=GFX}
T {XBFJ, XBFX: referred to VRN,
so no charge reaches F} 400 60 0 0 0.2 0.2 {}

N 340 30 340 500 {}
N 340 500 340 580 {}
N 340 580 340 800 {}
N 340 500 420 500 {}
C {lab_wire.sym} 340 700 0 1 {name=ln1 lab=FN}

C {lvn.sym} 0 560 1 0 {name=MSBN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
N 0 580 0 620 {}
C {lab_pin.sym} 0 620 0 0 {name=ln3 lab=VSS}
N -100 580 -30 580 {}
N 30 580 120 580 {}
N 120 580 230 580 {}
C {lvp.sym} 100 520 0 0 {name=MUBN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 490 0 1 {name=ln4 lab=VRP}
C {lab_pin.sym} 80 520 0 0 {name=ln5 lab=DBB}
C {lab_pin.sym} 120 520 0 1 {name=ln6 lab=VDDA}
C {lvn.sym} 100 640 0 0 {name=MDBN w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 640 0 0 {name=ln7 lab=UB}
C {lab_pin.sym} 120 640 0 1 {name=ln8 lab=VSS}
C {lab_pin.sym} 120 670 0 1 {name=ln9 lab=VRN}
N 120 550 120 580 {}
N 120 580 120 610 {}
C {lab_wire.sym} 180 580 0 0 {name=ln10 lab=TBN}
C {sg13g2_pr/cap_cmim.sym} 260 580 3 0 {name=CSBN model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
N 290 580 340 580 {}

C {lvn.sym} 0 780 1 0 {name=MSAN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
N 0 800 0 840 {}
C {lab_pin.sym} 0 840 0 0 {name=ln11 lab=VSS}
N -100 800 -30 800 {}
N 30 800 120 800 {}
N 120 800 230 800 {}
C {lvp.sym} 100 740 0 0 {name=MUAN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=ln12 lab=VRP}
C {lab_pin.sym} 80 740 0 0 {name=ln13 lab=DAB}
C {lab_pin.sym} 120 740 0 1 {name=ln14 lab=VDDA}
C {lvn.sym} 100 860 0 0 {name=MDAN w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 860 0 0 {name=ln15 lab=UA}
C {lab_pin.sym} 120 860 0 1 {name=ln16 lab=VSS}
C {lab_pin.sym} 120 890 0 1 {name=ln17 lab=VRN}
N 120 770 120 800 {}
N 120 800 120 830 {}
C {lab_wire.sym} 180 800 0 0 {name=ln18 lab=TAN}
C {sg13g2_pr/cap_cmim.sym} 260 800 3 0 {name=CSAN model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
N 290 800 340 800 {}

C {lvn.sym} 420 870 0 0 {name=MFXN w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=ln19 lab=GFX}
C {lab_pin.sym} 440 870 0 1 {name=ln20 lab=VSS}
N 340 800 440 800 {}
N 440 800 440 840 {}
N 440 900 440 1000 {}

C {lvn.sym} 0 980 1 0 {name=MSON w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
N 0 1000 0 1040 {}
C {lab_pin.sym} 0 1040 0 0 {name=ln21 lab=VSS}
N -100 1000 -30 1000 {}
N 30 1000 80 1000 {}
N 80 1000 120 1000 {}
N 120 1000 200 1000 {}
N 120 1000 120 1080 {}
C {sg13g2_pr/cap_cmim.sym} 260 1000 3 0 {name=CFN1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 260 940 3 0 {name=CFN2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
N 200 1000 230 1000 {}
N 200 1000 200 940 {}
N 200 940 230 940 {}
N 290 1000 340 1000 {}
N 290 940 340 940 {}
N 340 940 340 1000 {}
N 340 1000 440 1000 {}
N 440 1000 500 1000 {}
N 500 1000 600 1000 {}

C {bootswitch.sym} -320 1100 2 0 {name=XBSN}
C {lab_pin.sym} -200 1150 0 1 {name=ln24 lab=PHS}
C {lab_pin.sym} -200 1130 0 1 {name=ln25 lab=PHSB}
C {lab_pin.sym} -440 1150 0 0 {name=ln26 lab=VDDA}
C {lab_pin.sym} -440 1130 0 0 {name=ln27 lab=VDDD}
C {lab_pin.sym} -440 1110 0 0 {name=ln28 lab=VSS}
N -200 1110 -100 1110 {}
N -100 1200 -100 1110 {}
N -100 1110 -100 1000 {}
N -100 1000 -100 800 {}
N -100 800 -100 580 {}
N -200 1090 -140 1090 {}
N -140 1090 -140 960 {}
N -140 960 -140 760 {}
N -140 760 -140 540 {}
N -140 960 0 960 {}
N -140 760 0 760 {}
N -140 540 0 540 {}
C {lab_wire.sym} -60 960 0 0 {name=ln29 lab=GSN}

T {Minimum-length logic from VDDD, NMOS 0.3u and PMOS 0.6u per input,
doubled in series stacks. The gates drive only DAC and booster gates.
PHA sits at the bottom of each NMOS stack, so the stack node is held
high, not kicked below VSS, when a decision line falls while PHA is low.} 720 -480 0 0 0.2 0.2 {}

C {lvp.sym} 800 -250 0 0 {name=MPPHS w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 1 {name=lg1 lab=VDDD}
C {lab_pin.sym} 820 -250 0 1 {name=lg2 lab=VDDD}
C {lvn.sym} 800 -150 0 0 {name=MNPHS w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=lg3 lab=VSS}
C {lab_pin.sym} 820 -120 0 1 {name=lg4 lab=VSS}
N 820 -220 820 -180 {}
N 780 -250 760 -250 {}
N 780 -150 760 -150 {}
N 760 -250 760 -150 {}
N 740 -200 760 -200 {}
C {lab_pin.sym} 740 -200 0 0 {name=lg5 lab=PHS}
N 820 -200 880 -200 {}
C {lab_pin.sym} 880 -200 0 1 {name=lg6 lab=PHSB}

C {lvp.sym} 1080 -250 0 0 {name=MPPHSE w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -280 0 1 {name=lg7 lab=VDDD}
C {lab_pin.sym} 1100 -250 0 1 {name=lg8 lab=VDDD}
C {lvn.sym} 1080 -150 0 0 {name=MNPHSE w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -150 0 1 {name=lg9 lab=VSS}
C {lab_pin.sym} 1100 -120 0 1 {name=lg10 lab=VSS}
N 1100 -220 1100 -180 {}
N 1060 -250 1040 -250 {}
N 1060 -150 1040 -150 {}
N 1040 -250 1040 -150 {}
N 1020 -200 1040 -200 {}
C {lab_pin.sym} 1020 -200 0 0 {name=lg11 lab=PHSE}
N 1100 -200 1160 -200 {}
C {lab_pin.sym} 1160 -200 0 1 {name=lg12 lab=PHSEB}

C {lvp.sym} 1340 -330 0 0 {name=MPPACA w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -360 0 1 {name=lg13 lab=VDDD}
C {lab_pin.sym} 1320 -330 0 0 {name=lg14 lab=PHA}
C {lab_pin.sym} 1360 -330 0 1 {name=lg15 lab=VDDD}
C {lvp.sym} 1340 -250 0 0 {name=MPPACB w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -250 0 0 {name=lg16 lab=CLR}
C {lab_pin.sym} 1360 -250 0 1 {name=lg17 lab=VDDD}
N 1360 -300 1360 -280 {}
C {lvn.sym} 1340 -150 0 0 {name=MNPACA w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -150 0 0 {name=lg18 lab=PHA}
C {lab_pin.sym} 1360 -150 0 1 {name=lg19 lab=VSS}
C {lab_pin.sym} 1360 -120 0 1 {name=lg20 lab=VSS}
C {lvn.sym} 1480 -150 0 0 {name=MNPACB w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -150 0 0 {name=lg21 lab=CLR}
C {lab_pin.sym} 1500 -150 0 1 {name=lg22 lab=VSS}
C {lab_pin.sym} 1500 -120 0 1 {name=lg23 lab=VSS}
N 1360 -220 1360 -180 {}
N 1360 -200 1500 -200 {}
N 1500 -200 1500 -180 {}
N 1500 -200 1660 -200 {}
C {lab_wire.sym} 1580 -200 0 0 {name=lg24 lab=PHACB}

C {lvp.sym} 1700 -250 0 0 {name=MPPAC w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -280 0 1 {name=lg25 lab=VDDD}
C {lab_pin.sym} 1720 -250 0 1 {name=lg26 lab=VDDD}
C {lvn.sym} 1700 -150 0 0 {name=MNPAC w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -150 0 1 {name=lg27 lab=VSS}
C {lab_pin.sym} 1720 -120 0 1 {name=lg28 lab=VSS}
N 1720 -220 1720 -180 {}
N 1680 -250 1660 -250 {}
N 1680 -150 1660 -150 {}
N 1660 -250 1660 -150 {}
N 1720 -200 1780 -200 {}
C {lab_pin.sym} 1780 -200 0 1 {name=lg29 lab=PHAC}

C {lvp.sym} 1940 -250 0 0 {name=MPLB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1960 -280 0 1 {name=lg30 lab=VDDD}
C {lab_pin.sym} 1960 -250 0 1 {name=lg31 lab=VDDD}
C {lvn.sym} 1940 -150 0 0 {name=MNLB w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 -150 0 1 {name=lg32 lab=VSS}
C {lab_pin.sym} 1960 -120 0 1 {name=lg33 lab=VSS}
N 1960 -220 1960 -180 {}
N 1920 -250 1900 -250 {}
N 1920 -150 1900 -150 {}
N 1900 -250 1900 -150 {}
N 1880 -200 1900 -200 {}
C {lab_pin.sym} 1880 -200 0 0 {name=lg34 lab=L}
N 1960 -200 2060 -200 {}
C {lab_wire.sym} 2010 -200 0 0 {name=lg35 lab=LB}

C {lvp.sym} 2140 -260 0 0 {name=MPDAB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -290 0 1 {name=lg36 lab=VDDD}
C {lab_pin.sym} 2160 -260 0 1 {name=lg37 lab=VDDD}
C {lvp.sym} 2300 -260 0 0 {name=MPDAA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -290 0 1 {name=lg38 lab=VDDD}
C {lab_pin.sym} 2280 -260 0 0 {name=lg39 lab=PHA}
C {lab_pin.sym} 2320 -260 0 1 {name=lg40 lab=VDDD}
C {lvn.sym} 2140 -150 0 0 {name=MNDAA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -70 0 0 {name=lg41 lab=PHA}
C {lab_pin.sym} 2160 -150 0 1 {name=lg42 lab=VSS}
C {lvn.sym} 2140 -70 0 0 {name=MNDAB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -70 0 1 {name=lg43 lab=VSS}
C {lab_pin.sym} 2160 -40 0 1 {name=lg44 lab=VSS}
N 2160 -230 2160 -180 {}
N 2160 -200 2320 -200 {}
N 2320 -230 2320 -200 {}
N 2320 -200 2440 -200 {}
N 2160 -120 2160 -100 {}
N 2120 -260 2060 -260 {}
N 2060 -260 2060 -150 {}
N 2060 -150 2120 -150 {}
C {lab_wire.sym} 2380 -200 0 0 {name=lg45 lab=DAB}

C {lvp.sym} 2480 -250 0 0 {name=MPDA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 -280 0 1 {name=lg46 lab=VDDD}
C {lab_pin.sym} 2500 -250 0 1 {name=lg47 lab=VDDD}
C {lvn.sym} 2480 -150 0 0 {name=MNDA w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 -150 0 1 {name=lg48 lab=VSS}
C {lab_pin.sym} 2500 -120 0 1 {name=lg49 lab=VSS}
N 2500 -220 2500 -180 {}
N 2460 -250 2440 -250 {}
N 2460 -150 2440 -150 {}
N 2440 -250 2440 -150 {}
N 2500 -200 2560 -200 {}
C {lab_pin.sym} 2560 -200 0 1 {name=lg50 lab=DA}

C {lvp.sym} 900 60 0 0 {name=MPUAB w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=lg51 lab=VDDD}
C {lab_pin.sym} 920 60 0 1 {name=lg52 lab=VDDD}
C {lvp.sym} 1060 60 0 0 {name=MPUAA w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 30 0 1 {name=lg53 lab=VDDD}
C {lab_pin.sym} 1040 60 0 0 {name=lg54 lab=PHA}
C {lab_pin.sym} 1080 60 0 1 {name=lg55 lab=VDDD}
N 920 90 920 110 {}
N 1080 90 1080 110 {}
N 920 110 1080 110 {}
C {lvp.sym} 1060 150 0 0 {name=MPUAC w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 150 0 0 {name=lg56 lab=CLR}
C {lab_pin.sym} 1080 150 0 1 {name=lg57 lab=VDDD}
N 1080 110 1080 120 {}
C {lvn.sym} 900 250 0 0 {name=MNUAA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 330 0 0 {name=lg58 lab=PHA}
C {lab_pin.sym} 920 250 0 1 {name=lg59 lab=VSS}
C {lvn.sym} 900 330 0 0 {name=MNUAB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=lg60 lab=VSS}
C {lab_pin.sym} 920 360 0 1 {name=lg61 lab=VSS}
C {lvn.sym} 1060 250 0 0 {name=MNUAC w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 250 0 0 {name=lg62 lab=CLR}
C {lab_pin.sym} 1080 250 0 1 {name=lg63 lab=VSS}
C {lab_pin.sym} 1080 280 0 1 {name=lg64 lab=VSS}
N 1080 180 1080 200 {}
N 1080 200 1080 220 {}
N 920 200 1080 200 {}
N 920 200 920 220 {}
N 920 280 920 300 {}
N 880 60 820 60 {}
N 820 60 820 250 {}
N 820 250 880 250 {}
N 780 200 820 200 {}
C {lab_pin.sym} 780 200 0 0 {name=lg65 lab=L}
N 1080 200 1160 200 {}
C {lab_wire.sym} 1120 200 0 0 {name=lg66 lab=UAB}

C {lvp.sym} 1200 150 0 0 {name=MPUA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=lg67 lab=VDDD}
C {lab_pin.sym} 1220 150 0 1 {name=lg68 lab=VDDD}
C {lvn.sym} 1200 250 0 0 {name=MNUA w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=lg69 lab=VSS}
C {lab_pin.sym} 1220 280 0 1 {name=lg70 lab=VSS}
N 1220 180 1220 220 {}
N 1180 150 1160 150 {}
N 1180 250 1160 250 {}
N 1160 150 1160 250 {}
N 1220 200 1280 200 {}
C {lab_pin.sym} 1280 200 0 1 {name=lg71 lab=UA}

C {lvp.sym} 1480 140 0 0 {name=MPUBB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 110 0 1 {name=lg72 lab=VDDD}
C {lab_pin.sym} 1500 140 0 1 {name=lg73 lab=VDDD}
C {lvp.sym} 1640 140 0 0 {name=MPUBA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 110 0 1 {name=lg74 lab=VDDD}
C {lab_pin.sym} 1620 140 0 0 {name=lg75 lab=PHA}
C {lab_pin.sym} 1660 140 0 1 {name=lg76 lab=VDDD}
C {lvn.sym} 1480 250 0 0 {name=MNUBA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 0 {name=lg77 lab=PHA}
C {lab_pin.sym} 1500 250 0 1 {name=lg78 lab=VSS}
C {lvn.sym} 1480 330 0 0 {name=MNUBB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 330 0 1 {name=lg79 lab=VSS}
C {lab_pin.sym} 1500 360 0 1 {name=lg80 lab=VSS}
N 1500 170 1500 220 {}
N 1500 200 1660 200 {}
N 1660 170 1660 200 {}
N 1660 200 1720 200 {}
N 1500 280 1500 300 {}
N 1460 140 1400 140 {}
N 1400 140 1400 250 {}
N 1400 250 1460 250 {}
N 1360 200 1400 200 {}
C {lab_pin.sym} 1360 200 0 0 {name=lg81 lab=H}
C {lab_wire.sym} 1690 200 0 0 {name=lg82 lab=UBB}

C {lvp.sym} 1760 150 0 0 {name=MPUB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 120 0 1 {name=lg83 lab=VDDD}
C {lab_pin.sym} 1780 150 0 1 {name=lg84 lab=VDDD}
C {lvn.sym} 1760 250 0 0 {name=MNUB w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 250 0 1 {name=lg85 lab=VSS}
C {lab_pin.sym} 1780 280 0 1 {name=lg86 lab=VSS}
N 1780 180 1780 220 {}
N 1740 150 1720 150 {}
N 1740 250 1720 250 {}
N 1720 150 1720 250 {}
N 1780 200 1840 200 {}
C {lab_pin.sym} 1840 200 0 1 {name=lg87 lab=UB}

C {lvp.sym} 2000 150 0 0 {name=MPHB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=lg88 lab=VDDD}
C {lab_pin.sym} 2020 150 0 1 {name=lg89 lab=VDDD}
C {lvn.sym} 2000 250 0 0 {name=MNHB w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=lg90 lab=VSS}
C {lab_pin.sym} 2020 280 0 1 {name=lg91 lab=VSS}
N 2020 180 2020 220 {}
N 1980 150 1960 150 {}
N 1980 250 1960 250 {}
N 1960 150 1960 250 {}
N 1940 200 1960 200 {}
C {lab_pin.sym} 1940 200 0 0 {name=lg92 lab=H}
N 2020 200 2120 200 {}
C {lab_wire.sym} 2070 200 0 0 {name=lg93 lab=HB}

C {lvp.sym} 2200 60 0 0 {name=MPDBB w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=lg94 lab=VDDD}
C {lab_pin.sym} 2220 60 0 1 {name=lg95 lab=VDDD}
C {lvp.sym} 2360 60 0 0 {name=MPDBA w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 30 0 1 {name=lg96 lab=VDDD}
C {lab_pin.sym} 2340 60 0 0 {name=lg97 lab=PHA}
C {lab_pin.sym} 2380 60 0 1 {name=lg98 lab=VDDD}
N 2220 90 2220 110 {}
N 2380 90 2380 110 {}
N 2220 110 2380 110 {}
C {lvp.sym} 2360 150 0 0 {name=MPDBC w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 150 0 0 {name=lg99 lab=CLR}
C {lab_pin.sym} 2380 150 0 1 {name=lg100 lab=VDDD}
N 2380 110 2380 120 {}
C {lvn.sym} 2200 250 0 0 {name=MNDBA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 330 0 0 {name=lg101 lab=PHA}
C {lab_pin.sym} 2220 250 0 1 {name=lg102 lab=VSS}
C {lvn.sym} 2200 330 0 0 {name=MNDBB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 330 0 1 {name=lg103 lab=VSS}
C {lab_pin.sym} 2220 360 0 1 {name=lg104 lab=VSS}
C {lvn.sym} 2360 250 0 0 {name=MNDBC w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 250 0 0 {name=lg105 lab=CLR}
C {lab_pin.sym} 2380 250 0 1 {name=lg106 lab=VSS}
C {lab_pin.sym} 2380 280 0 1 {name=lg107 lab=VSS}
N 2380 180 2380 200 {}
N 2380 200 2380 220 {}
N 2220 200 2380 200 {}
N 2220 200 2220 220 {}
N 2220 280 2220 300 {}
N 2180 60 2120 60 {}
N 2120 60 2120 250 {}
N 2120 250 2180 250 {}
N 2380 200 2460 200 {}
C {lab_wire.sym} 2420 200 0 0 {name=lg108 lab=DBB}

C {lvp.sym} 2500 150 0 0 {name=MPDB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 120 0 1 {name=lg109 lab=VDDD}
C {lab_pin.sym} 2520 150 0 1 {name=lg110 lab=VDDD}
C {lvn.sym} 2500 250 0 0 {name=MNDB w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 250 0 1 {name=lg111 lab=VSS}
C {lab_pin.sym} 2520 280 0 1 {name=lg112 lab=VSS}
N 2520 180 2520 220 {}
N 2480 150 2460 150 {}
N 2480 250 2460 250 {}
N 2460 150 2460 250 {}
N 2520 200 2580 200 {}
C {lab_pin.sym} 2580 200 0 1 {name=lg113 lab=DB}
