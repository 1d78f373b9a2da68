v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ringamp.sch  three-inverter ring amplifier, one half
------------------------------------------------------------} -200 -640 0 0 0.4 0.4 {}
T {Refresh (PHSE or CLR) autozeroes INV1, INV2P and INV2N. The DZP and DZN steps reach BP and BN through a 2 ns RC,
after the refresh switches have opened, and leave INV2P VOS below and INV2N VOS above their trip points.} -200 -560 0 0 0.25 0.25 {}

C {iopin.sym} -200 -460 0 1 {name=p9 lab=VDDA}
C {iopin.sym} -200 800 0 1 {name=p10 lab=VSS}

T {INV1} 40 -400 0 0 0.3 0.3 {}
C {lvp.sym} 100 -300 0 0 {name=MP1E w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 120 -300 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 80 -300 0 0 {name=l3 lab=FENB}
C {lvp.sym} 100 -200 0 0 {name=MP1B w=3.6u l=0.5u ng=1 m=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -200 0 1 {name=l4 lab=VDDA}
C {lvp.sym} 100 -100 0 0 {name=MP1A w=3.6u l=0.5u ng=1 m=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -100 0 1 {name=l5 lab=VDDA}
C {lvn.sym} 100 0 0 0 {name=MN1A w=1.8u l=0.5u ng=1 m=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 0 0 1 {name=l6 lab=VSS}
C {lvn.sym} 100 100 0 0 {name=MN1B w=1.8u l=0.5u ng=1 m=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 100 0 1 {name=l7 lab=VSS}
C {lvn.sym} 100 200 0 0 {name=MN1E w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l8 lab=RA_FEN}
C {lab_pin.sym} 120 200 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 120 230 0 1 {name=l10 lab=VSS}
N 120 -270 120 -230 {lab=VP1}
N 120 -170 120 -130 {lab=P1M}
N 120 -70 120 -50 {lab=VA}
N 120 -50 120 -30 {lab=VA}
N 120 30 120 70 {lab=N1M}
N 120 130 120 170 {lab=VN1}
N 80 -200 60 -200 {lab=X}
N 60 -200 60 -100 {lab=X}
N 80 -100 60 -100 {lab=X}
N 60 -100 60 -50 {lab=X}
N 60 -50 60 0 {lab=X}
N 80 0 60 0 {lab=X}
N 60 0 60 100 {lab=X}
N 80 100 60 100 {lab=X}
N 60 100 60 260 {lab=X}
T {MN1A/B 1.8u, MP1A/B 3.6u, L = 0.5u, stacked:
15 uA and a gain of about 50 at tt. Twice the
width locks closer at ss_cold, but the 12 ringamps
then overrun the power row.} 160 -400 0 0 0.2 0.2 {}
T {MN1E/MP1E: RA_FEN enable,
wide so that they drop little} 150 230 0 0 0.2 0.2 {}

C {ipin.sym} -200 -50 0 0 {name=p1 lab=X}
N -200 -50 -60 -50 {lab=X}
N -60 -50 60 -50 {lab=X}

C {lvp.sym} -100 -400 0 0 {name=MPFI w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -430 0 1 {name=l12 lab=VDDA}
C {lab_pin.sym} -80 -400 0 1 {name=l13 lab=VDDA}
C {lvn.sym} -100 -320 0 0 {name=MNFI w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -320 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -80 -290 0 1 {name=l15 lab=VSS}
N -80 -370 -80 -360 {lab=FENB}
N -80 -360 -80 -350 {lab=FENB}
N -80 -360 -20 -360 {lab=FENB}
C {lab_pin.sym} -20 -360 0 1 {name=l16 lab=FENB}
N -120 -400 -140 -400 {lab=RA_FEN}
N -140 -400 -140 -360 {lab=RA_FEN}
N -140 -360 -140 -320 {lab=RA_FEN}
N -140 -320 -120 -320 {lab=RA_FEN}
N -200 -360 -140 -360 {lab=RA_FEN}
C {ipin.sym} -200 -360 0 0 {name=p6 lab=RA_FEN}
T {minimum inverter for the PMOS enable} -200 -290 0 0 0.2 0.2 {}

C {lvn.sym} 260 100 0 0 {name=MAZ1 w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 100 0 0 {name=l17 lab=G}
C {lab_pin.sym} 280 100 0 1 {name=l18 lab=VSS}
N 120 -50 280 -50 {lab=VA}
N 280 -50 280 70 {lab=VA}
N 280 130 280 260 {lab=X}
N 60 260 280 260 {lab=X}
T {MAZ1: minimum, its charge lands on X} 300 130 0 0 0.2 0.2 {}
N 280 -50 340 -50 {lab=VA}
N 340 -50 420 -50 {lab=VA}
N 420 -50 420 -200 {lab=VA}
N 420 -50 420 200 {lab=VA}

T {Dead-zone storage and injection} 420 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 450 -200 1 0 {name=CDZP model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 450 200 1 0 {name=CDZN model=cap_cmim w=1.83e-6 l=1.83e-6 m=1 spiceprefix=X}
T {CDZP/CDZN 5 fF: the smallest that keeps
k near 0.5, so INV1 drives little at VA} 430 -160 0 0 0.2 0.2 {}
N 480 -200 560 -200 {lab=BP}
N 560 -200 700 -200 {lab=BP}
N 480 200 560 200 {lab=BN}
N 560 200 700 200 {lab=BN}

C {sg13g2_pr/cap_cmim.sym} 560 -260 2 0 {name=CINJP model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
N 560 -230 560 -200 {lab=BP}
C {sg13g2_pr/cap_cmim.sym} 560 260 0 0 {name=CINJN model=cap_cmim w=1.15e-6 l=1.15e-6 m=1 spiceprefix=X}
N 560 230 560 200 {lab=BN}
T {CINJP/CINJN 2 fF: VOS 16 mV at ss_cold,
23 mV at ff_hot, from the dead-zone sweep;
bottom plate (second pin) on the driven side} 580 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 500 -260 0 0 {name=CDDP model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l20 lab=VSS}
N 500 -290 560 -290 {lab=DZPD}
N 560 -290 600 -290 {lab=DZPD}
C {lvn.sym} 630 -310 1 0 {name=MRDP w=0.15u l=10u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 -330 1 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 630 -290 3 0 {name=l22 lab=VSS}
C {ipin.sym} 660 -290 0 1 {name=p3 lab=DZP}
T {MRDP/MRDN 0.15u/10u with CDDP/CDDN 5 fF:
about 2 ns, so each step lands after the
refresh switches have opened} 420 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 500 260 2 0 {name=CDDN model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l23 lab=VSS}
N 500 290 560 290 {lab=DZND}
N 560 290 600 290 {lab=DZND}
C {lvn.sym} 630 310 3 0 {name=MRDN w=0.15u l=10u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 330 3 0 {name=l24 lab=VDDA}
C {lab_pin.sym} 630 290 1 0 {name=l25 lab=VSS}
C {ipin.sym} 660 290 0 1 {name=p4 lab=DZN}

T {INV2P} 740 -460 0 0 0.3 0.3 {}
C {lvp.sym} 760 -250 0 0 {name=MP2P w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -280 0 1 {name=l26 lab=VP2}
C {lab_pin.sym} 780 -250 0 1 {name=l27 lab=VDDA}
C {lvn.sym} 760 -150 0 0 {name=MN2P w=0.6u l=0.25u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -120 0 1 {name=l28 lab=VN2}
C {lab_pin.sym} 780 -150 0 1 {name=l29 lab=VSS}
N 780 -220 780 -200 {lab=CP}
N 780 -200 780 -180 {lab=CP}
N 740 -250 720 -250 {lab=BP}
N 720 -250 720 -200 {lab=BP}
N 720 -200 720 -150 {lab=BP}
N 720 -150 740 -150 {lab=BP}
N 700 -200 720 -200 {lab=BP}
C {lvp.sym} 880 -250 0 0 {name=MP2PD w=0.3u l=0.17u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -280 0 1 {name=l30 lab=VP2}
C {lab_pin.sym} 900 -250 0 1 {name=l31 lab=VDDA}
C {lvn.sym} 880 -150 0 0 {name=MN2PD w=0.45u l=1.5u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -120 0 1 {name=l32 lab=VN2}
C {lab_pin.sym} 900 -150 0 1 {name=l33 lab=VSS}
N 900 -220 900 -200 {lab=CP}
N 900 -200 900 -180 {lab=CP}
N 860 -250 840 -250 {lab=CP}
N 840 -250 840 -200 {lab=CP}
N 840 -200 840 -150 {lab=CP}
N 840 -150 860 -150 {lab=CP}
N 780 -200 820 -200 {lab=CP}
N 820 -200 840 -200 {lab=CP}
N 840 -200 900 -200 {lab=CP}
N 900 -200 1000 -200 {lab=CP}
N 1000 -200 1000 -50 {lab=CP}
N 1000 -50 1080 -50 {lab=CP}
T {MP2P 1.2u/0.13u, MN2P 0.6u/0.25u: skewed high,
four times the first width, so INV2P is fast at ss_cold} 700 -430 0 0 0.2 0.2 {}
T {MP2PD/MN2PD diode loads: lower the INV2 gain,
so the ring settles; the strong pull-up side is
nearly unclamped} 920 -330 0 0 0.2 0.2 {}

C {lvn.sym} 750 -360 1 0 {name=MAZP w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 750 -380 1 0 {name=l34 lab=G}
C {lab_pin.sym} 750 -340 3 0 {name=l35 lab=VSS}
N 720 -340 720 -250 {lab=BP}
N 780 -340 820 -340 {lab=CP}
N 820 -340 820 -200 {lab=CP}
T {MAZP/MAZN: minimum
refresh switches} 620 -380 0 0 0.2 0.2 {}

T {INV2N} 740 420 0 0 0.3 0.3 {}
C {lvp.sym} 760 150 0 0 {name=MP2N w=0.6u l=0.25u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 120 0 1 {name=l36 lab=VP2}
C {lab_pin.sym} 780 150 0 1 {name=l37 lab=VDDA}
C {lvn.sym} 760 250 0 0 {name=MN2N w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 280 0 1 {name=l38 lab=VN2}
C {lab_pin.sym} 780 250 0 1 {name=l39 lab=VSS}
N 780 180 780 200 {lab=CN}
N 780 200 780 220 {lab=CN}
N 740 150 720 150 {lab=BN}
N 720 150 720 200 {lab=BN}
N 720 200 720 250 {lab=BN}
N 720 250 740 250 {lab=BN}
N 700 200 720 200 {lab=BN}
C {lvp.sym} 880 150 0 0 {name=MP2ND w=0.45u l=1.5u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 120 0 1 {name=l40 lab=VP2}
C {lab_pin.sym} 900 150 0 1 {name=l41 lab=VDDA}
C {lvn.sym} 880 250 0 0 {name=MN2ND w=0.3u l=0.17u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 280 0 1 {name=l42 lab=VN2}
C {lab_pin.sym} 900 250 0 1 {name=l43 lab=VSS}
N 900 180 900 200 {lab=CN}
N 900 200 900 220 {lab=CN}
N 860 150 840 150 {lab=CN}
N 840 150 840 200 {lab=CN}
N 840 200 840 250 {lab=CN}
N 840 250 860 250 {lab=CN}
N 780 200 820 200 {lab=CN}
N 820 200 840 200 {lab=CN}
N 840 200 900 200 {lab=CN}
N 900 200 1000 200 {lab=CN}
N 1000 200 1000 50 {lab=CN}
N 1000 50 1080 50 {lab=CN}
T {MN2N 1.2u/0.13u, MP2N 0.6u/0.25u: skewed low,
the mirror of INV2P} 700 440 0 0 0.2 0.2 {}
T {MN2ND 0.3u/0.17u sets the output NMOS
current as a mirror of MP2N's pull-up} 920 300 0 0 0.2 0.2 {}

C {lvn.sym} 750 360 3 0 {name=MAZN w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 750 380 3 0 {name=l44 lab=G}
C {lab_pin.sym} 750 340 1 0 {name=l45 lab=VSS}
N 720 340 720 250 {lab=BN}
N 780 340 820 340 {lab=CN}
N 820 340 820 200 {lab=CN}

T {Output pair} 1080 -260 0 0 0.3 0.3 {}
C {lvp.sym} 1100 -150 0 0 {name=MPOE w=0.67u l=0.13u ng=1 m=1 ad=0.228p as=0.228p pd=2.02u ps=2.02u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 1120 -150 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1080 -150 0 0 {name=l48 lab=ENB}
C {lvp.sym} 1100 -50 0 0 {name=MCP w=2u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 1 {name=l49 lab=VDDA}
C {lvn.sym} 1100 50 0 0 {name=MCN w=1.5u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=3.68u ps=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 50 0 1 {name=l50 lab=VSS}
C {lvn.sym} 1100 150 0 0 {name=MNOE w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 150 0 0 {name=l51 lab=RA_EN}
C {lab_pin.sym} 1120 150 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1120 180 0 1 {name=l53 lab=VSS}
N 1120 -120 1120 -80 {lab=SP}
N 1120 -20 1120 0 {lab=OUT}
N 1120 0 1120 20 {lab=OUT}
N 1120 80 1120 120 {lab=SN}
N 1120 0 1200 0 {lab=OUT}
N 1200 0 1260 0 {lab=OUT}
C {opin.sym} 1260 0 0 0 {name=p2 lab=OUT}
T {MCP 2u, MCN 1.5u: a 0.6 V step in about 8 ns
at ss_cold, no more current, so the ring locks.
MPOE/MNOE: own enables, the pair stays off in refresh} 1160 -200 0 0 0.2 0.2 {}

T {INV2 supply enables} 1330 -420 0 0 0.3 0.3 {}
C {lvp.sym} 1350 -300 0 0 {name=MP2E1 w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -330 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1370 -300 0 1 {name=l56 lab=VDDA}
C {lab_pin.sym} 1330 -300 0 0 {name=l57 lab=ENB}
C {lvp.sym} 1450 -300 0 0 {name=MP2E2 w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -330 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 1470 -300 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1430 -300 0 0 {name=l60 lab=AZB}
N 1370 -270 1370 -250 {lab=VP2}
N 1370 -250 1470 -250 {lab=VP2}
N 1470 -270 1470 -250 {lab=VP2}
C {lab_pin.sym} 1370 -250 0 0 {name=l61 lab=VP2}
C {lvn.sym} 1350 300 0 0 {name=MN2E1 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 300 0 0 {name=l62 lab=RA_EN}
C {lab_pin.sym} 1370 300 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1370 330 0 1 {name=l64 lab=VSS}
C {lvn.sym} 1450 300 0 0 {name=MN2E2 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1430 300 0 0 {name=l65 lab=AZ}
C {lab_pin.sym} 1470 300 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1470 330 0 1 {name=l67 lab=VSS}
N 1370 270 1370 250 {lab=VN2}
N 1370 250 1470 250 {lab=VN2}
N 1470 270 1470 250 {lab=VN2}
C {lab_pin.sym} 1370 250 0 0 {name=l68 lab=VN2}
T {on in amplification (RA_EN) and in
refresh (AZ), wide for INV2 at four
times the first width} 1520 -300 0 0 0.2 0.2 {}

T {Refresh request AZ = PHSE or CLR, output enable} -200 400 0 0 0.3 0.3 {}
C {ipin.sym} -200 480 0 0 {name=p5 lab=PHSE}
C {ipin.sym} -200 580 0 0 {name=p8 lab=CLR}
N -200 480 80 480 {lab=PHSE}
N -200 580 80 580 {lab=CLR}
C {lvp.sym} 100 480 0 0 {name=MPZ1 w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 120 480 0 1 {name=l70 lab=VDDA}
C {lvp.sym} 100 580 0 0 {name=MPZ2 w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 580 0 1 {name=l71 lab=VDDA}
N 120 510 120 550 {lab=NZ}
C {lvn.sym} 220 680 0 0 {name=MNZ1 w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 680 0 0 {name=l72 lab=PHSE}
C {lab_pin.sym} 240 680 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 240 710 0 1 {name=l74 lab=VSS}
C {lvn.sym} 320 680 0 0 {name=MNZ2 w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 680 0 0 {name=l75 lab=CLR}
C {lab_pin.sym} 340 680 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 340 710 0 1 {name=l77 lab=VSS}
N 120 610 120 630 {lab=AZB}
N 120 630 240 630 {lab=AZB}
N 240 630 240 650 {lab=AZB}
N 240 630 340 630 {lab=AZB}
N 340 630 340 650 {lab=AZB}
N 340 630 440 630 {lab=AZB}
N 440 630 440 610 {lab=AZB}
N 440 610 460 610 {lab=AZB}
C {lab_pin.sym} 440 630 0 0 {name=l78 lab=AZB}
C {lvp.sym} 500 560 0 0 {name=MPZI w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 520 560 0 1 {name=l80 lab=VDDA}
C {lvn.sym} 500 660 0 0 {name=MNZI w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 660 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 520 690 0 1 {name=l82 lab=VSS}
N 520 590 520 610 {lab=AZ}
N 520 610 520 630 {lab=AZ}
N 520 610 580 610 {lab=AZ}
C {lab_pin.sym} 580 610 0 1 {name=l83 lab=AZ}
N 480 560 460 560 {lab=AZB}
N 460 560 460 610 {lab=AZB}
N 460 610 460 660 {lab=AZB}
N 460 660 480 660 {lab=AZB}
C {lvp.sym} 700 560 0 0 {name=MPEI w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l84 lab=VDDA}
C {lab_pin.sym} 720 560 0 1 {name=l85 lab=VDDA}
C {lvn.sym} 700 660 0 0 {name=MNEI w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 660 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 720 690 0 1 {name=l87 lab=VSS}
N 720 590 720 610 {lab=ENB}
N 720 610 720 630 {lab=ENB}
N 720 610 780 610 {lab=ENB}
C {lab_pin.sym} 780 610 0 1 {name=l88 lab=ENB}
N 680 560 660 560 {lab=RA_EN}
N 660 560 660 610 {lab=RA_EN}
N 660 610 660 660 {lab=RA_EN}
N 660 660 680 660 {lab=RA_EN}
N 620 610 660 610 {lab=RA_EN}
C {ipin.sym} 620 610 0 0 {name=p7 lab=RA_EN}
T {minimum-size logic} 100 740 0 0 0.2 0.2 {}

T {Refresh booster, referred to the dead-zone line DZH} 940 400 0 0 0.3 0.3 {}
C {lvn.sym} 940 560 0 0 {name=MDHP w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 560 0 0 {name=l89 lab=PHSE}
C {lab_pin.sym} 960 560 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 960 590 0 1 {name=l91 lab=DZP}
C {lvn.sym} 1040 560 0 0 {name=MDHN w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 560 0 0 {name=l92 lab=CLR}
C {lab_pin.sym} 1060 560 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1060 590 0 1 {name=l94 lab=DZN}
C {lvn.sym} 1140 560 0 0 {name=MDH0 w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 560 0 0 {name=l95 lab=AZB}
C {lab_pin.sym} 1160 560 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1160 590 0 1 {name=l97 lab=VSS}
N 960 530 960 500 {lab=DZH}
N 960 500 1060 500 {lab=DZH}
N 1060 500 1060 530 {lab=DZH}
N 1060 500 1160 500 {lab=DZH}
N 1160 500 1160 530 {lab=DZH}
N 1160 500 1240 500 {lab=DZH}
N 1240 500 1240 550 {lab=DZH}
N 1240 550 1300 550 {lab=DZH}
T {MDHP/MDHN: DZH follows DZP in refresh and
DZN in a clear, the line at V_DZ either way,
so G stays below VDDA + V_DZ} 900 620 0 0 0.2 0.2 {}

C {raboost.sym} 1420 560 0 0 {name=XBOOT}
C {lab_pin.sym} 1300 510 0 0 {name=l98 lab=AZ}
C {lab_pin.sym} 1300 530 0 0 {name=l99 lab=AZB}
C {lab_pin.sym} 1300 570 0 0 {name=l100 lab=G}
C {lab_pin.sym} 1540 510 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 1540 550 0 1 {name=l102 lab=VSS}
C {lab_wire.sym} 1240 500 0 0 {name=l103 lab=DZH}
T {XBOOT: booster for the three refresh switches,
referred to DZH. It recharges within the 0.5 ns
between a clear and the next refresh at ss_cold.} 1360 620 0 0 0.2 0.2 {}
C {lab_wire.sym} 340 -50 0 0 {name=l121 lab=VA}
C {lab_wire.sym} 560 -200 0 0 {name=l122 lab=BP}
C {lab_wire.sym} 560 200 0 0 {name=l123 lab=BN}
C {lab_wire.sym} 1000 -200 0 0 {name=l124 lab=CP}
C {lab_wire.sym} 1000 200 0 0 {name=l125 lab=CN}
