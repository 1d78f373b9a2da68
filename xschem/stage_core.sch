v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
stage_core.sch  MDAC with both ring amplifiers
------------------------------------------------------------------------------} -560 -640 0 0 0.3 0.3 {}
T {The drawn core of a stage. Each ringamp closes its loop through the MDAC:
X is the bottom of Cf and the INV1 input, OUT is the top of Cf and the stage output.} -560 -540 0 0 0.25 0.25 {}
T {P half} -560 -460 0 0 0.3 0.3 {}
T {N half} -560 400 0 0 0.3 0.3 {}
C {mdac.sym} 0 0 0 0 {name=xmdac}
C {ringamp.sym} -400 -300 0 1 {name=xrap}
C {ringamp.sym} -400 300 0 1 {name=xran}
N -280 -380 -200 -380 {lab=XP}
N -200 -380 -200 -70 {lab=XP}
N -200 -70 -120 -70 {lab=XP}
N -280 -360 -240 -360 {lab=OUTP}
N -240 -420 -240 -360 {lab=OUTP}
N -240 -360 -240 -110 {lab=OUTP}
N -240 -110 -120 -110 {lab=OUTP}
N -280 220 -180 220 {lab=XN}
N -180 220 -180 -50 {lab=XN}
N -180 -50 -120 -50 {lab=XN}
N -280 240 -240 240 {lab=OUTN}
N -240 -90 -240 240 {lab=OUTN}
N -240 240 -240 420 {lab=OUTN}
N -240 -90 -120 -90 {lab=OUTN}
N -160 -150 -120 -150 {lab=INP}
N -160 -130 -120 -130 {lab=INN}
N -160 -30 -120 -30 {lab=VRP}
N -160 -10 -120 -10 {lab=VRN}
N -160 10 -120 10 {lab=H}
N 120 -150 160 -150 {lab=L}
N 120 -130 160 -130 {lab=PHS}
N 120 -110 160 -110 {lab=PHSE}
N 120 -90 160 -90 {lab=PHA}
N 120 -70 160 -70 {lab=CLR}
N 120 -50 160 -50 {lab=VDDA}
N 120 -30 160 -30 {lab=VDDD}
N 120 -10 160 -10 {lab=VSS}
N -580 -380 -520 -380 {lab=RA_FEN}
N -580 -360 -520 -360 {lab=RA_EN}
N -280 -340 -260 -340 {lab=DZP}
N -280 -320 -260 -320 {lab=DZN}
C {ipin.sym} -160 -150 0 0 {name=p1 lab=INP}
C {ipin.sym} -160 -130 0 0 {name=p2 lab=INN}
C {iopin.sym} -240 -420 3 0 {name=p3 lab=OUTP}
C {iopin.sym} -240 420 1 0 {name=p4 lab=OUTN}
C {iopin.sym} -160 -30 0 1 {name=p5 lab=VRP}
C {iopin.sym} -160 -10 0 1 {name=p6 lab=VRN}
C {ipin.sym} -160 10 0 0 {name=p7 lab=H}
C {ipin.sym} 160 -150 0 1 {name=p8 lab=L}
C {ipin.sym} -260 -340 0 1 {name=p9 lab=DZP}
C {ipin.sym} -260 -320 0 1 {name=p10 lab=DZN}
C {ipin.sym} 160 -130 0 1 {name=p11 lab=PHS}
C {ipin.sym} 160 -110 0 1 {name=p12 lab=PHSE}
C {ipin.sym} 160 -90 0 1 {name=p13 lab=PHA}
C {ipin.sym} 160 -70 0 1 {name=p14 lab=CLR}
C {ipin.sym} -580 -380 0 0 {name=p15 lab=RA_FEN}
C {ipin.sym} -580 -360 0 0 {name=p16 lab=RA_EN}
C {iopin.sym} 160 -50 0 0 {name=p17 lab=VDDA}
C {iopin.sym} 160 -30 0 0 {name=p18 lab=VDDD}
C {iopin.sym} 160 -10 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} -280 -300 0 1 {name=l1 lab=PHSE}
C {lab_pin.sym} -520 -340 0 0 {name=l2 lab=CLR}
C {lab_pin.sym} -520 -320 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} -520 -300 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} -520 220 0 0 {name=l5 lab=RA_FEN}
C {lab_pin.sym} -520 240 0 0 {name=l6 lab=RA_EN}
C {lab_pin.sym} -520 260 0 0 {name=l7 lab=CLR}
C {lab_pin.sym} -520 280 0 0 {name=l8 lab=VDDA}
C {lab_pin.sym} -520 300 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -280 260 0 1 {name=l10 lab=DZP}
C {lab_pin.sym} -280 280 0 1 {name=l11 lab=DZN}
C {lab_pin.sym} -280 300 0 1 {name=l12 lab=PHSE}
C {lab_wire.sym} -200 -380 0 0 {name=l13 lab=XP}
C {lab_wire.sym} -180 220 0 0 {name=l14 lab=XN}
