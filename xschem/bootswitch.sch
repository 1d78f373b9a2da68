v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bootswitch.sch  Bootstrapped gate driver referred to S
------------------------------------------------------------} -420 -520 0 0 0.4 0.4 {}
T {CK high: G = S + VDDD x CB/(CB + load). MQN ties the gate of MPT to B,
so no device sees more than VDDD once G has settled.} -420 -420 0 0 0.25 0.25 {}

C {ipin.sym} -400 -300 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=CKB}
C {iopin.sym} -360 140 0 1 {name=p3 lab=S}
C {opin.sym} 760 -90 0 0 {name=p4 lab=G}
C {iopin.sym} -400 -240 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -400 -210 0 1 {name=p6 lab=VDDD}
C {iopin.sym} -400 -180 0 1 {name=p7 lab=VSS}

P 4 5 -350 -30 -90 -30 -90 190 -350 190 -350 -30 {dash=4}
T {bottom plate to S} -345 -25 0 0 0.25 0.25 {}
P 4 5 -50 -340 130 -340 130 110 -50 110 -50 -340 {dash=4}
T {boost capacitor} -45 -335 0 0 0.25 0.25 {}
P 4 5 140 -340 320 -340 320 -20 140 -20 140 -340 {dash=4}
T {MPT gate} 145 -335 0 0 0.25 0.25 {}
P 4 5 360 -340 780 -340 780 150 360 150 360 -340 {dash=4}
T {pass and cascoded pull-down} 365 -335 0 0 0.25 0.25 {}

C {lvp.sym} 0 -200 0 0 {name=MPC w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=G}
N 20 -200 50 -200 {}
N 50 -200 50 -260 {}
N 50 -260 420 -260 {}
N 420 -260 420 -180 {}
N 50 -200 50 -150 {}
N 50 -150 20 -150 {}
N 20 -170 20 -130 {}
C {lab_wire.sym} 20 -140 0 1 {name=l3 lab=T}
T {MPC 0.5u: recharges CB from VDDD,
well on T} -240 -250 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 20 -100 0 0 {name=CB model=cap_cmim w=7.303e-6 l=7.303e-6 m=1 spiceprefix=X}
T {CB 80 fF: charges the three
input switches of a half} -240 -120 0 0 0.2 0.2 {}

N 20 -70 20 -10 {}
C {lab_wire.sym} 20 -20 0 1 {name=l4 lab=B}
C {lvn.sym} 0 20 0 0 {name=MB0 w=0.15u l=1u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} 20 50 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l7 lab=VSS}
T {MB0 1u long and weak:
B falls after G, or S
is pulled down} -40 70 0 0 0.2 0.2 {}

C {lvp.sym} 200 -200 0 0 {name=MQP w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l8 lab=VDDD}
C {lab_pin.sym} 220 -200 0 1 {name=l9 lab=VDDD}
C {lvn.sym} 200 -100 0 0 {name=MQN w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -100 0 1 {name=l10 lab=VSS}
N 180 -200 160 -200 {}
N 180 -100 160 -100 {}
N 160 -200 160 -100 {}
N 160 -150 140 -150 {}
C {lab_pin.sym} 140 -150 0 0 {name=l11 lab=CK}
N 220 -170 220 -130 {}
N 220 -150 380 -150 {}
C {lab_wire.sym} 300 -150 0 0 {name=l12 lab=Q}
N 220 -70 220 -40 {}
N 220 -40 20 -40 {}
N 20 -40 -280 -40 {}
T {MQP: holds MPT off while idle} 150 -305 0 0 0.2 0.2 {}
T {MQN: MPT gate to B,
so its Vsg stays at VDDD} 150 -80 0 0 0.2 0.2 {}

C {lvp.sym} 400 -150 0 0 {name=MPT w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
N 420 -150 450 -150 {}
N 450 -150 450 -220 {}
N 450 -220 420 -220 {}
T {MPT 1u: passes T to G,
well on T} 470 -200 0 0 0.2 0.2 {}

N 420 -120 420 -60 {}
N 420 -90 760 -90 {}
C {lvn.sym} 400 -30 0 0 {name=MGC w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 420 -30 0 1 {name=l14 lab=VSS}
T {MGC 1u: cascode,
G may reach S + VDD} 440 -75 0 0 0.2 0.2 {}
N 420 0 420 30 {}
N 420 15 620 15 {}
N 620 15 620 0 {}
C {lab_wire.sym} 480 15 0 0 {name=l15 lab=GM}
C {lvn.sym} 400 60 0 0 {name=MGD w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l16 lab=CKB}
C {lab_pin.sym} 420 90 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l18 lab=VSS}
T {MGD 0.3u: weaker than MGC,
GM falls no faster than G} 440 100 0 0 0.2 0.2 {}
C {lvp.sym} 640 -30 0 1 {name=MGP w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 620 -30 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 660 -30 0 1 {name=l21 lab=CKB}
T {MGP 0.15u: GM at VDDA while
boosted, MGC drops at most S} 600 40 0 0 0.2 0.2 {}

C {lvn.sym} -300 60 0 0 {name=MBC w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 60 0 0 {name=l22 lab=CK}
C {lab_pin.sym} -280 60 0 1 {name=l23 lab=VSS}
C {lvn.sym} -180 60 0 0 {name=MBS w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 60 0 0 {name=l24 lab=G}
C {lab_pin.sym} -160 60 0 1 {name=l25 lab=VSS}
N -280 -40 -280 30 {}
N -160 -40 -160 30 {}
N -280 90 -280 140 {}
N -160 90 -160 140 {}
N -360 140 -160 140 {}
T {MBC 0.3u: B held at S while G rises,
or B goes below VSS} -350 200 0 0 0.2 0.2 {}
T {MBS 0.3u: B on S while boosted} -350 250 0 0 0.2 0.2 {}
