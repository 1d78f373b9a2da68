v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
flash.sch  Three-comparator flash on an rppd ladder
----------------------------------------------------------------} -300 -620 0 0 0.3 0.3 {}
T {Thresholds: F2 above +0.3 V, F1 above 0 V and F0 above -0.3 V differential.
Taps are 75 mV apart from VRP = 0.85 V down to VRN = 0.25 V.} -300 -540 0 0 0.25 0.25 {}

C {ipin.sym} -300 -460 0 0 {name=p0 lab=INP}
C {ipin.sym} -300 -430 0 0 {name=p1 lab=INN}
C {ipin.sym} -80 -420 0 0 {name=p2 lab=VRP}
C {ipin.sym} -80 630 0 0 {name=p3 lab=VRN}
C {ipin.sym} -300 -400 0 0 {name=p4 lab=LATCH}
C {ipin.sym} -80 570 0 0 {name=p5 lab=EN}
C {opin.sym} 880 -220 0 0 {name=p6 lab=F2}
C {opin.sym} 880 20 0 0 {name=p7 lab=F1}
C {opin.sym} 880 260 0 0 {name=p8 lab=F0}
C {opin.sym} 340 -60 0 0 {name=p9 lab=REF_HI}
C {opin.sym} 340 180 0 0 {name=p10 lab=REF_LO}
C {iopin.sym} -300 -370 0 1 {name=p11 lab=VDDA}
C {iopin.sym} -300 -340 0 1 {name=p12 lab=VSS}

P 4 5 -120 -440 380 -440 380 660 -120 660 -120 -440 {dash=4}
T {ladder} -115 -435 0 0 0.25 0.25 {}
P 4 5 400 -280 920 -280 920 400 400 400 400 -280 {dash=4}
T {comparators} 405 -275 0 0 0.25 0.25 {}

N -80 -420 0 -420 {}
N 0 -420 0 -390 {}
C {sg13g2_pr/rppd.sym} 0 -360 0 0 {name=R1 w=1u l=28.75u m=1 b=0 body=VSS model=rppd spiceprefix=X}
N 0 -330 0 -270 {}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R2 w=1u l=28.75u m=1 b=0 body=VSS model=rppd spiceprefix=X}
N 0 -210 0 -150 {}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R3 w=1u l=28.75u m=1 b=0 body=VSS model=rppd spiceprefix=X}
N 0 -90 0 -30 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R4 w=1u l=28.75u m=1 b=0 body=VSS model=rppd spiceprefix=X}
N 0 30 0 90 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R5 w=1u l=28.75u m=1 b=0 body=VSS model=rppd spiceprefix=X}
N 0 150 0 210 {}
C {sg13g2_pr/rppd.sym} 0 240 0 0 {name=R6 w=1u l=28.75u m=1 b=0 body=VSS model=rppd spiceprefix=X}
N 0 270 0 330 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=R7 w=1u l=28.75u m=1 b=0 body=VSS model=rppd spiceprefix=X}
N 0 390 0 450 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R8 w=1u l=28.75u m=1 b=0 body=VSS model=rppd spiceprefix=X}
N 0 510 0 540 {}
T {R1-R8 1u/28.75u: 7.5 kohm each,
60 kohm and 10 uA across 0.6 V} -300 -300 0 0 0.2 0.2 {}

C {lvn.sym} -20 570 0 0 {name=MEN w=20u l=0.5u ng=4 m=1 ad=3.4p as=3.4p pd=21.36u ps=21.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l1 lab=VSS}
N -80 570 -40 570 {}
N 0 600 0 630 {}
N -80 630 0 630 {}
T {MEN 20u/0.5u: opens the ladder
in power-down, long L for low
leakage, about 3 mV drop at 10 uA} 60 540 0 0 0.2 0.2 {}

N 0 -180 600 -180 {}
C {lab_wire.sym} 320 -180 0 0 {name=l2 lab=T700}
C {sg13g2_pr/cap_cmim.sym} 120 -150 0 0 {name=CT700 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 120 -120 0 0 {name=l3 lab=VSS}

N 0 -60 340 -60 {}
C {sg13g2_pr/cap_cmim.sym} 120 -30 0 0 {name=CREF_HI w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
C {capa.sym} 260 -30 0 0 {name=CW_HI m=1 value=60f}
C {lab_pin.sym} 260 0 0 0 {name=l5 lab=VSS}

N 0 60 600 60 {}
C {lab_wire.sym} 320 60 0 0 {name=l6 lab=T550}
C {sg13g2_pr/cap_cmim.sym} 120 90 0 0 {name=CT550 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 120 120 0 0 {name=l7 lab=VSS}

N 0 180 340 180 {}
C {sg13g2_pr/cap_cmim.sym} 120 210 0 0 {name=CREF_LO w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 120 240 0 0 {name=l8 lab=VSS}
C {capa.sym} 260 210 0 0 {name=CW_LO m=1 value=60f}
C {lab_pin.sym} 260 240 0 0 {name=l9 lab=VSS}

N 0 300 600 300 {}
C {lab_wire.sym} 320 300 0 0 {name=l10 lab=T400}
C {sg13g2_pr/cap_cmim.sym} 120 330 0 0 {name=CT400 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 120 360 0 0 {name=l11 lab=VSS}
T {CT700, CT550, CT400, CREF_HI, CREF_LO
25.8u square, 1 pF: hold the taps
against comparator kickback} 60 400 0 0 0.2 0.2 {}
T {CW_HI, CW_LO: wire estimate of
REF_HI and REF_LO along six stages} 60 470 0 0 0.2 0.2 {}

N 440 -180 440 320 {}
N 440 320 600 320 {}
N 480 300 480 -160 {}
N 480 -160 600 -160 {}
N 580 60 580 80 {}
N 580 80 600 80 {}

C {strongarm.sym} 700 -220 0 0 {name=x2}
C {lab_pin.sym} 600 -220 0 0 {name=l12 lab=INP}
C {lab_pin.sym} 600 -200 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 600 -140 0 0 {name=l14 lab=LATCH}
N 800 -220 880 -220 {}
C {lab_pin.sym} 800 -180 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 800 -160 0 1 {name=l16 lab=VSS}

C {strongarm.sym} 700 20 0 0 {name=x1}
C {lab_pin.sym} 600 20 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 600 40 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 600 100 0 0 {name=l19 lab=LATCH}
N 800 20 880 20 {}
C {lab_pin.sym} 800 60 0 1 {name=l20 lab=VDDA}
C {lab_pin.sym} 800 80 0 1 {name=l21 lab=VSS}

C {strongarm.sym} 700 260 0 0 {name=x0}
C {lab_pin.sym} 600 260 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 600 280 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 600 340 0 0 {name=l24 lab=LATCH}
N 800 260 880 260 {}
C {lab_pin.sym} 800 300 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 800 320 0 1 {name=l26 lab=VSS}
T {x2: T700 against T400
x1: T550 against itself
x0: T400 against T700} 720 -350 0 0 0.2 0.2 {}
