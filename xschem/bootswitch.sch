v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bootswitch.sch  bootstrapped gate driver, referred to S
------------------------------------------------------------} -400 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 30 0 0 {name=p2 lab=CKB}
C {iopin.sym} -400 60 0 0 {name=p3 lab=S}
C {opin.sym} -400 90 0 0 {name=p4 lab=G}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 150 0 0 {name=p6 lab=VDDD}
C {iopin.sym} -400 180 0 0 {name=p7 lab=VSS}
T {CK high: G = S + VDDD x CB/(CB + load). MQN holds the gate of MPT at B,
so no device sees more than VDDD across it once G has settled.} -400 250 0 0 0.25 0.25 {}
C {lvn.sym} 0 0 0 0 {name=MB0 w=0.15u l=1u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=CKB}
C {lab_pin.sym} 20 30 0 0 {name=l0_S lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0_B lab=VSS}
T {MB0 weak: B must fall after G, or S is pulled down} -80 60 0 0 0.2 0.2 {}
C {lvn.sym} 400 0 0 0 {name=MBS w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1_D lab=B}
C {lab_pin.sym} 380 0 0 0 {name=l1_G lab=G}
C {lab_pin.sym} 420 30 0 0 {name=l1_S lab=S}
C {lab_pin.sym} 420 0 0 0 {name=l1_B lab=VSS}
T {MBS: bottom plate to S while boosted} 320 60 0 0 0.2 0.2 {}
C {lvn.sym} 800 0 0 0 {name=MBC w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l2_D lab=B}
C {lab_pin.sym} 780 0 0 0 {name=l2_G lab=CK}
C {lab_pin.sym} 820 30 0 0 {name=l2_S lab=S}
C {lab_pin.sym} 820 0 0 0 {name=l2_B lab=VSS}
T {MBC: holds B at S while G rises, or B goes below VSS} 720 60 0 0 0.2 0.2 {}
C {lvp.sym} 1200 0 0 0 {name=MPC w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l3_D lab=T}
C {lab_pin.sym} 1180 0 0 0 {name=l3_G lab=G}
C {lab_pin.sym} 1220 -30 0 0 {name=l3_S lab=VDDD}
C {lab_pin.sym} 1220 0 0 0 {name=l3_B lab=T}
T {MPC: charges T, well on T} 1120 60 0 0 0.2 0.2 {}
C {lvp.sym} 1600 0 0 0 {name=MPT w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l4_D lab=G}
C {lab_pin.sym} 1580 0 0 0 {name=l4_G lab=Q}
C {lab_pin.sym} 1620 -30 0 0 {name=l4_S lab=T}
C {lab_pin.sym} 1620 0 0 0 {name=l4_B lab=T}
T {MPT 1u: passes T to G, well on T} 1520 60 0 0 0.2 0.2 {}
C {lvp.sym} 2000 0 0 0 {name=MQP w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l5_D lab=Q}
C {lab_pin.sym} 1980 0 0 0 {name=l5_G lab=CK}
C {lab_pin.sym} 2020 -30 0 0 {name=l5_S lab=VDDD}
C {lab_pin.sym} 2020 0 0 0 {name=l5_B lab=VDDD}
T {MQP: holds MPT off while idle} 1920 60 0 0 0.2 0.2 {}
C {lvn.sym} 2400 0 0 0 {name=MQN w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l6_D lab=Q}
C {lab_pin.sym} 2380 0 0 0 {name=l6_G lab=CK}
C {lab_pin.sym} 2420 30 0 0 {name=l6_S lab=B}
C {lab_pin.sym} 2420 0 0 0 {name=l6_B lab=VSS}
T {MQN: MPT gate to B, limits its Vsg to VDD} 2320 60 0 0 0.2 0.2 {}
C {lvn.sym} 2800 0 0 0 {name=MGC w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l7_D lab=G}
C {lab_pin.sym} 2780 0 0 0 {name=l7_G lab=VDDA}
C {lab_pin.sym} 2820 30 0 0 {name=l7_S lab=GM}
C {lab_pin.sym} 2820 0 0 0 {name=l7_B lab=VSS}
T {MGC: cascode, G reaches S+VDD} 2720 60 0 0 0.2 0.2 {}
C {lvn.sym} 0 300 0 0 {name=MGD w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l8_D lab=GM}
C {lab_pin.sym} -20 300 0 0 {name=l8_G lab=CKB}
C {lab_pin.sym} 20 330 0 0 {name=l8_S lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l8_B lab=VSS}
T {MGD: weaker than MGC, so GM falls no faster than G} -80 360 0 0 0.2 0.2 {}
C {lvp.sym} 400 300 0 0 {name=MGP w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l9_D lab=GM}
C {lab_pin.sym} 380 300 0 0 {name=l9_G lab=CKB}
C {lab_pin.sym} 420 270 0 0 {name=l9_S lab=VDDA}
C {lab_pin.sym} 420 300 0 0 {name=l9_B lab=VDDA}
T {MGP: holds GM at VDDA while boosted, so MGC drops at most S} 320 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CB model=cap_cmim w=7.303e-6 l=7.303e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l10_c0 lab=T}
C {lab_pin.sym} 800 330 0 0 {name=l10_c1 lab=B}
T {CB 80 fF: sized for the three input switches of a half} 720 360 0 0 0.2 0.2 {}
