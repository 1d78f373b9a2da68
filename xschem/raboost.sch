v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
raboost.sch  ringamp refresh booster, referred to S
------------------------------------------------------------} 1200 160 0 0 0.4 0.4 {}
T {CK high: G = S + VDDA x CB/(CB + load). The bootswitch with a strong bottom-plate pull-down,
so CB recharges in the 0.5 ns between a clear and the next refresh at ss_cold.} 1200 240 0 0 0.25 0.25 {}

C {ipin.sym} 1200 500 0 0 {name=p1 lab=S}
C {ipin.sym} 1200 860 0 0 {name=p2 lab=CK}
C {ipin.sym} 1200 900 0 0 {name=p3 lab=CKB}
C {opin.sym} 1900 515 0 0 {name=p4 lab=G}
C {iopin.sym} 1200 300 0 1 {name=p5 lab=VDDA}
C {iopin.sym} 1200 940 0 1 {name=p6 lab=VSS}
N 1200 500 1300 500 {lab=S}
C {lab_wire.sym} 1400 620 0 0 {name=l3 lab=B}
C {lab_wire.sym} 1700 420 0 0 {name=l4 lab=T}
C {lab_wire.sym} 1740 490 0 0 {name=l5 lab=Q}
C {lab_wire.sym} 1960 620 0 0 {name=l6 lab=GM}
C {lvn.sym} 1280 560 2 1 {name=MBC w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 560 0 0 {name=l98 lab=CK}
C {lab_pin.sym} 1300 560 0 1 {name=l99 lab=VSS}
C {lvn.sym} 1380 560 2 1 {name=MBS w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 560 0 0 {name=l100 lab=G}
C {lab_pin.sym} 1400 560 0 1 {name=l101 lab=VSS}
N 1300 500 1300 530 {lab=S}
N 1300 500 1400 500 {lab=S}
N 1400 500 1400 530 {lab=S}
N 1300 590 1300 620 {lab=B}
N 1300 620 1400 620 {lab=B}
N 1400 590 1400 620 {lab=B}
N 1400 620 1500 620 {lab=B}
N 1500 620 1600 620 {lab=B}
N 1600 620 1700 620 {lab=B}
C {lvn.sym} 1480 680 0 0 {name=MB0 w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 680 0 0 {name=l102 lab=CKB}
C {lab_pin.sym} 1500 680 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1500 710 0 1 {name=l104 lab=VSS}
N 1500 620 1500 650 {lab=B}
T {MB0 0.5u/0.13u: empties B within the 0.5 ns
between a clear and the next refresh at ss_cold;
S may be pulled down meanwhile, harmless on a dead-zone line.
MBC, MBS: hold B at S while boosted} 1200 740 0 0 0.2 0.2 {}

C {lvp.sym} 1580 440 0 0 {name=MQP w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 410 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 1600 440 0 1 {name=l106 lab=VDDA}
C {lab_pin.sym} 1560 440 0 0 {name=l107 lab=CK}
C {lvn.sym} 1580 540 0 0 {name=MQN w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 540 0 0 {name=l108 lab=CK}
C {lab_pin.sym} 1600 540 0 1 {name=l109 lab=VSS}
N 1600 470 1600 490 {lab=Q}
N 1600 490 1600 510 {lab=Q}
N 1600 570 1600 620 {lab=B}
N 1600 490 1740 490 {lab=Q}
N 1740 490 1740 470 {lab=Q}
N 1740 470 1760 470 {lab=Q}
T {MQP/MQN: MPT gate to B while
boosted, so its Vsg is VDDA} 1500 340 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1700 590 0 0 {name=CB model=cap_cmim w=7.303e-6 l=7.303e-6 m=1 spiceprefix=X}
T {CB 80 fF: G reaches DZH + 0.95 VDDA
over the three switch gates} 1720 640 0 0 0.2 0.2 {}
C {lvp.sym} 1680 360 0 0 {name=MPC w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 330 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} 1660 360 0 0 {name=l111 lab=G}
N 1700 360 1700 390 {lab=T}
N 1700 390 1700 420 {lab=T}
N 1700 420 1700 560 {lab=T}
N 1700 420 1800 420 {lab=T}
N 1800 420 1800 440 {lab=T}
N 1800 440 1800 470 {lab=T}
C {lvp.sym} 1780 470 0 0 {name=MPT w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
T {MPC charges CB; MPT 1u passes T to G.
Both wells ride on T} 1820 330 0 0 0.2 0.2 {}

C {lvn.sym} 1780 560 0 0 {name=MGC w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 560 0 0 {name=l112 lab=VDDA}
C {lab_pin.sym} 1800 560 0 1 {name=l113 lab=VSS}
N 1800 500 1800 515 {lab=G}
N 1800 515 1800 530 {lab=G}
N 1800 515 1900 515 {lab=G}
C {lvn.sym} 1780 680 0 0 {name=MGD w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 680 0 0 {name=l115 lab=CKB}
C {lab_pin.sym} 1800 680 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1800 710 0 1 {name=l117 lab=VSS}
N 1800 590 1800 620 {lab=GM}
N 1800 620 1800 650 {lab=GM}
N 1800 620 1960 620 {lab=GM}
N 1960 620 1960 730 {lab=GM}
N 1960 730 1920 730 {lab=GM}
C {lvp.sym} 1900 700 0 0 {name=MGP w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 670 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 1920 700 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 1880 700 0 0 {name=l120 lab=CKB}
T {MGC cascode, G falls to 0; MGD weaker than
MGC; MGP holds GM at VDDA while boosted,
so no device sees more than VDDA} 1840 760 0 0 0.2 0.2 {}
