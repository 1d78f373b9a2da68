v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
mdac.sch  flip-around MDAC, both halves
------------------------------------------------------------} -400 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 30 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 60 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 90 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 120 0 0 {name=p5 lab=XP}
C {iopin.sym} -400 150 0 0 {name=p6 lab=XN}
C {iopin.sym} -400 180 0 0 {name=p7 lab=VRP}
C {iopin.sym} -400 210 0 0 {name=p8 lab=VRN}
C {ipin.sym} -400 240 0 0 {name=p9 lab=H}
C {ipin.sym} -400 270 0 0 {name=p10 lab=L}
C {ipin.sym} -400 300 0 0 {name=p11 lab=PHS}
C {ipin.sym} -400 330 0 0 {name=p12 lab=PHSE}
C {ipin.sym} -400 360 0 0 {name=p13 lab=PHA}
C {ipin.sym} -400 390 0 0 {name=p14 lab=CLR}
C {iopin.sym} -400 420 0 0 {name=p15 lab=VDDA}
C {iopin.sym} -400 450 0 0 {name=p16 lab=VDDD}
C {iopin.sym} -400 480 0 0 {name=p17 lab=VSS}
T {C_u = 50 fF (5.8 x 5.8 um). Cf = 2 C_u from OUT to X, Cs_a and Cs_b = C_u each from the tops to F.
DAC: P half Cs_a on VRP when L, Cs_b on VRP when H. N half the mirror. CLR puts the tops on the d = 0 levels.} -400 550 0 0 0.25 0.25 {}
T {Phase and decision gates: minimum-length logic from VDDD, NMOS 0.3u and PMOS 0.6u per input, doubled in series stacks; they drive only DAC and booster gates.} -400 610 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CFP1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0_c0 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l0_c1 lab=XP}
T {C_u 50 fF, Cf = 2 units} -80 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CFP2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l1_c0 lab=OUTP}
C {lab_pin.sym} 400 30 0 0 {name=l1_c1 lab=XP}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CSAP model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l2_c0 lab=TAP}
C {lab_pin.sym} 800 30 0 0 {name=l2_c1 lab=FP}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CSBP model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l3_c0 lab=TBP}
C {lab_pin.sym} 1200 30 0 0 {name=l3_c1 lab=FP}
C {lvn.sym} 1600 0 0 0 {name=MSOP w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l4_D lab=OUTP}
C {lab_pin.sym} 1580 0 0 0 {name=l4_G lab=GSP}
C {lab_pin.sym} 1620 30 0 0 {name=l4_S lab=INP}
C {lab_pin.sym} 1620 0 0 0 {name=l4_B lab=VSS}
T {MSO 2u, MSA and MSB 1u: input switches on GS, gate about VDDD above IN; width follows the capacitance each one charges, so all tops track alike} 1520 60 0 0 0.2 0.2 {}
C {lvn.sym} 2000 0 0 0 {name=MSAP w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l5_D lab=TAP}
C {lab_pin.sym} 1980 0 0 0 {name=l5_G lab=GSP}
C {lab_pin.sym} 2020 30 0 0 {name=l5_S lab=INP}
C {lab_pin.sym} 2020 0 0 0 {name=l5_B lab=VSS}
C {lvn.sym} 2400 0 0 0 {name=MSBP w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l6_D lab=TBP}
C {lab_pin.sym} 2380 0 0 0 {name=l6_G lab=GSP}
C {lab_pin.sym} 2420 30 0 0 {name=l6_S lab=INP}
C {lab_pin.sym} 2420 0 0 0 {name=l6_B lab=VSS}
C {bootswitch.sym} 2800 0 0 0 {name=XBSP}
C {lab_pin.sym} 2680 -50 0 0 {name=l7_CK lab=PHS}
C {lab_pin.sym} 2680 -30 0 0 {name=l7_CKB lab=PHSB}
C {lab_pin.sym} 2680 -10 0 0 {name=l7_S lab=INP}
C {lab_pin.sym} 2680 10 0 0 {name=l7_G lab=GSP}
C {lab_pin.sym} 2920 -50 0 0 {name=l7_VDDA lab=VDDA}
C {lab_pin.sym} 2920 -30 0 0 {name=l7_VDDD lab=VDDD}
C {lab_pin.sym} 2920 -10 0 0 {name=l7_VSS lab=VSS}
C {lvn.sym} 0 300 0 0 {name=MFXP w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l8_D lab=FP}
C {lab_pin.sym} -20 300 0 0 {name=l8_G lab=GFX}
C {lab_pin.sym} 20 330 0 0 {name=l8_S lab=XP}
C {lab_pin.sym} 20 300 0 0 {name=l8_B lab=VSS}
T {MFX 0.6u/0.13u: small, so little charge is left on F} -80 360 0 0 0.2 0.2 {}
C {capa.sym} 400 300 0 0 {name=CWXP value=2f m=1}
C {lab_pin.sym} 400 270 0 0 {name=l9_p lab=XP}
C {lab_pin.sym} 400 330 0 0 {name=l9_m lab=VSS}
T {wire estimate} 320 360 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=CWFP value=2f m=1}
C {lab_pin.sym} 800 270 0 0 {name=l10_p lab=FP}
C {lab_pin.sym} 800 330 0 0 {name=l10_m lab=VSS}
C {capa.sym} 1200 300 0 0 {name=CWOP value=4f m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l11_p lab=OUTP}
C {lab_pin.sym} 1200 330 0 0 {name=l11_m lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CFN1 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l12_c0 lab=OUTN}
C {lab_pin.sym} 1600 330 0 0 {name=l12_c1 lab=XN}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CFN2 model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l13_c0 lab=OUTN}
C {lab_pin.sym} 2000 330 0 0 {name=l13_c1 lab=XN}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=CSAN model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l14_c0 lab=TAN}
C {lab_pin.sym} 2400 330 0 0 {name=l14_c1 lab=FN}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=CSBN model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l15_c0 lab=TBN}
C {lab_pin.sym} 2800 330 0 0 {name=l15_c1 lab=FN}
C {lvn.sym} 0 600 0 0 {name=MSON w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l16_D lab=OUTN}
C {lab_pin.sym} -20 600 0 0 {name=l16_G lab=GSN}
C {lab_pin.sym} 20 630 0 0 {name=l16_S lab=INN}
C {lab_pin.sym} 20 600 0 0 {name=l16_B lab=VSS}
C {lvn.sym} 400 600 0 0 {name=MSAN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l17_D lab=TAN}
C {lab_pin.sym} 380 600 0 0 {name=l17_G lab=GSN}
C {lab_pin.sym} 420 630 0 0 {name=l17_S lab=INN}
C {lab_pin.sym} 420 600 0 0 {name=l17_B lab=VSS}
C {lvn.sym} 800 600 0 0 {name=MSBN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l18_D lab=TBN}
C {lab_pin.sym} 780 600 0 0 {name=l18_G lab=GSN}
C {lab_pin.sym} 820 630 0 0 {name=l18_S lab=INN}
C {lab_pin.sym} 820 600 0 0 {name=l18_B lab=VSS}
C {bootswitch.sym} 1200 600 0 0 {name=XBSN}
C {lab_pin.sym} 1080 550 0 0 {name=l19_CK lab=PHS}
C {lab_pin.sym} 1080 570 0 0 {name=l19_CKB lab=PHSB}
C {lab_pin.sym} 1080 590 0 0 {name=l19_S lab=INN}
C {lab_pin.sym} 1080 610 0 0 {name=l19_G lab=GSN}
C {lab_pin.sym} 1320 550 0 0 {name=l19_VDDA lab=VDDA}
C {lab_pin.sym} 1320 570 0 0 {name=l19_VDDD lab=VDDD}
C {lab_pin.sym} 1320 590 0 0 {name=l19_VSS lab=VSS}
C {lvn.sym} 1600 600 0 0 {name=MFXN w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l20_D lab=FN}
C {lab_pin.sym} 1580 600 0 0 {name=l20_G lab=GFX}
C {lab_pin.sym} 1620 630 0 0 {name=l20_S lab=XN}
C {lab_pin.sym} 1620 600 0 0 {name=l20_B lab=VSS}
C {capa.sym} 2000 600 0 0 {name=CWXN value=2f m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l21_p lab=XN}
C {lab_pin.sym} 2000 630 0 0 {name=l21_m lab=VSS}
C {capa.sym} 2400 600 0 0 {name=CWFN value=2f m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l22_p lab=FN}
C {lab_pin.sym} 2400 630 0 0 {name=l22_m lab=VSS}
C {capa.sym} 2800 600 0 0 {name=CWON value=4f m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l23_p lab=OUTN}
C {lab_pin.sym} 2800 630 0 0 {name=l23_m lab=VSS}
C {lvn.sym} 0 900 0 0 {name=MFJ w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l24_D lab=FP}
C {lab_pin.sym} -20 900 0 0 {name=l24_G lab=GFJ}
C {lab_pin.sym} 20 930 0 0 {name=l24_S lab=FN}
C {lab_pin.sym} 20 900 0 0 {name=l24_B lab=VSS}
T {MFJ 0.15u/0.13u: minimum, as it only carries the DAC mean and its charge lands on F} -80 960 0 0 0.2 0.2 {}
C {bootswitch.sym} 400 900 0 0 {name=XBFJ}
C {lab_pin.sym} 280 850 0 0 {name=l25_CK lab=PHSE}
C {lab_pin.sym} 280 870 0 0 {name=l25_CKB lab=PHSEB}
C {lab_pin.sym} 280 890 0 0 {name=l25_S lab=VRN}
C {lab_pin.sym} 280 910 0 0 {name=l25_G lab=GFJ}
C {lab_pin.sym} 520 850 0 0 {name=l25_VDDA lab=VDDA}
C {lab_pin.sym} 520 870 0 0 {name=l25_VDDD lab=VDDD}
C {lab_pin.sym} 520 890 0 0 {name=l25_VSS lab=VSS}
T {F lines referred to VRN, so no charge reaches F} 320 960 0 0 0.2 0.2 {}
C {bootswitch.sym} 800 900 0 0 {name=XBFX}
C {lab_pin.sym} 680 850 0 0 {name=l26_CK lab=PHAC}
C {lab_pin.sym} 680 870 0 0 {name=l26_CKB lab=PHACB}
C {lab_pin.sym} 680 890 0 0 {name=l26_S lab=VRN}
C {lab_pin.sym} 680 910 0 0 {name=l26_G lab=GFX}
C {lab_pin.sym} 920 850 0 0 {name=l26_VDDA lab=VDDA}
C {lab_pin.sym} 920 870 0 0 {name=l26_VDDD lab=VDDD}
C {lab_pin.sym} 920 890 0 0 {name=l26_VSS lab=VSS}
C {lvn.sym} 1200 900 0 0 {name=MNPHS w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l27_D lab=PHSB}
C {lab_pin.sym} 1180 900 0 0 {name=l27_G lab=PHS}
C {lab_pin.sym} 1220 930 0 0 {name=l27_S lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l27_B lab=VSS}
C {lvp.sym} 1600 900 0 0 {name=MPPHS w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l28_D lab=PHSB}
C {lab_pin.sym} 1580 900 0 0 {name=l28_G lab=PHS}
C {lab_pin.sym} 1620 870 0 0 {name=l28_S lab=VDDD}
C {lab_pin.sym} 1620 900 0 0 {name=l28_B lab=VDDD}
C {lvn.sym} 2000 900 0 0 {name=MNPHSE w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l29_D lab=PHSEB}
C {lab_pin.sym} 1980 900 0 0 {name=l29_G lab=PHSE}
C {lab_pin.sym} 2020 930 0 0 {name=l29_S lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l29_B lab=VSS}
C {lvp.sym} 2400 900 0 0 {name=MPPHSE w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l30_D lab=PHSEB}
C {lab_pin.sym} 2380 900 0 0 {name=l30_G lab=PHSE}
C {lab_pin.sym} 2420 870 0 0 {name=l30_S lab=VDDD}
C {lab_pin.sym} 2420 900 0 0 {name=l30_B lab=VDDD}
C {lvp.sym} 2800 900 0 0 {name=MPPACA w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l31_D lab=PACM}
C {lab_pin.sym} 2780 900 0 0 {name=l31_G lab=PHA}
C {lab_pin.sym} 2820 870 0 0 {name=l31_S lab=VDDD}
C {lab_pin.sym} 2820 900 0 0 {name=l31_B lab=VDDD}
C {lvp.sym} 0 1200 0 0 {name=MPPACB w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l32_D lab=PHACB}
C {lab_pin.sym} -20 1200 0 0 {name=l32_G lab=CLR}
C {lab_pin.sym} 20 1170 0 0 {name=l32_S lab=PACM}
C {lab_pin.sym} 20 1200 0 0 {name=l32_B lab=VDDD}
C {lvn.sym} 400 1200 0 0 {name=MNPACA w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l33_D lab=PHACB}
C {lab_pin.sym} 380 1200 0 0 {name=l33_G lab=PHA}
C {lab_pin.sym} 420 1230 0 0 {name=l33_S lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l33_B lab=VSS}
C {lvn.sym} 800 1200 0 0 {name=MNPACB w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l34_D lab=PHACB}
C {lab_pin.sym} 780 1200 0 0 {name=l34_G lab=CLR}
C {lab_pin.sym} 820 1230 0 0 {name=l34_S lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l34_B lab=VSS}
C {lvn.sym} 1200 1200 0 0 {name=MNPAC w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l35_D lab=PHAC}
C {lab_pin.sym} 1180 1200 0 0 {name=l35_G lab=PHACB}
C {lab_pin.sym} 1220 1230 0 0 {name=l35_S lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l35_B lab=VSS}
C {lvp.sym} 1600 1200 0 0 {name=MPPAC w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l36_D lab=PHAC}
C {lab_pin.sym} 1580 1200 0 0 {name=l36_G lab=PHACB}
C {lab_pin.sym} 1620 1170 0 0 {name=l36_S lab=VDDD}
C {lab_pin.sym} 1620 1200 0 0 {name=l36_B lab=VDDD}
C {lvn.sym} 2000 1200 0 0 {name=MNLB w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l37_D lab=LB}
C {lab_pin.sym} 1980 1200 0 0 {name=l37_G lab=L}
C {lab_pin.sym} 2020 1230 0 0 {name=l37_S lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l37_B lab=VSS}
C {lvp.sym} 2400 1200 0 0 {name=MPLB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 0 {name=l38_D lab=LB}
C {lab_pin.sym} 2380 1200 0 0 {name=l38_G lab=L}
C {lab_pin.sym} 2420 1170 0 0 {name=l38_S lab=VDDD}
C {lab_pin.sym} 2420 1200 0 0 {name=l38_B lab=VDDD}
C {lvn.sym} 2800 1200 0 0 {name=MNHB w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l39_D lab=HB}
C {lab_pin.sym} 2780 1200 0 0 {name=l39_G lab=H}
C {lab_pin.sym} 2820 1230 0 0 {name=l39_S lab=VSS}
C {lab_pin.sym} 2820 1200 0 0 {name=l39_B lab=VSS}
C {lvp.sym} 0 1500 0 0 {name=MPHB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l40_D lab=HB}
C {lab_pin.sym} -20 1500 0 0 {name=l40_G lab=H}
C {lab_pin.sym} 20 1470 0 0 {name=l40_S lab=VDDD}
C {lab_pin.sym} 20 1500 0 0 {name=l40_B lab=VDDD}
C {lvn.sym} 400 1500 0 0 {name=MNUAA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l41_D lab=UAB}
C {lab_pin.sym} 380 1500 0 0 {name=l41_G lab=PHA}
C {lab_pin.sym} 420 1530 0 0 {name=l41_S lab=UAM}
C {lab_pin.sym} 420 1500 0 0 {name=l41_B lab=VSS}
C {lvn.sym} 800 1500 0 0 {name=MNUAB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l42_D lab=UAM}
C {lab_pin.sym} 780 1500 0 0 {name=l42_G lab=L}
C {lab_pin.sym} 820 1530 0 0 {name=l42_S lab=VSS}
C {lab_pin.sym} 820 1500 0 0 {name=l42_B lab=VSS}
C {lvn.sym} 1200 1500 0 0 {name=MNUAC w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l43_D lab=UAB}
C {lab_pin.sym} 1180 1500 0 0 {name=l43_G lab=CLR}
C {lab_pin.sym} 1220 1530 0 0 {name=l43_S lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l43_B lab=VSS}
C {lvp.sym} 1600 1500 0 0 {name=MPUAA w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l44_D lab=UAQ}
C {lab_pin.sym} 1580 1500 0 0 {name=l44_G lab=PHA}
C {lab_pin.sym} 1620 1470 0 0 {name=l44_S lab=VDDD}
C {lab_pin.sym} 1620 1500 0 0 {name=l44_B lab=VDDD}
C {lvp.sym} 2000 1500 0 0 {name=MPUAB w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l45_D lab=UAQ}
C {lab_pin.sym} 1980 1500 0 0 {name=l45_G lab=L}
C {lab_pin.sym} 2020 1470 0 0 {name=l45_S lab=VDDD}
C {lab_pin.sym} 2020 1500 0 0 {name=l45_B lab=VDDD}
C {lvp.sym} 2400 1500 0 0 {name=MPUAC w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 0 {name=l46_D lab=UAB}
C {lab_pin.sym} 2380 1500 0 0 {name=l46_G lab=CLR}
C {lab_pin.sym} 2420 1470 0 0 {name=l46_S lab=UAQ}
C {lab_pin.sym} 2420 1500 0 0 {name=l46_B lab=VDDD}
C {lvn.sym} 2800 1500 0 0 {name=MNUA w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l47_D lab=UA}
C {lab_pin.sym} 2780 1500 0 0 {name=l47_G lab=UAB}
C {lab_pin.sym} 2820 1530 0 0 {name=l47_S lab=VSS}
C {lab_pin.sym} 2820 1500 0 0 {name=l47_B lab=VSS}
C {lvp.sym} 0 1800 0 0 {name=MPUA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l48_D lab=UA}
C {lab_pin.sym} -20 1800 0 0 {name=l48_G lab=UAB}
C {lab_pin.sym} 20 1770 0 0 {name=l48_S lab=VDDD}
C {lab_pin.sym} 20 1800 0 0 {name=l48_B lab=VDDD}
C {lvn.sym} 400 1800 0 0 {name=MNDAA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l49_D lab=DAB}
C {lab_pin.sym} 380 1800 0 0 {name=l49_G lab=PHA}
C {lab_pin.sym} 420 1830 0 0 {name=l49_S lab=DAM}
C {lab_pin.sym} 420 1800 0 0 {name=l49_B lab=VSS}
C {lvn.sym} 800 1800 0 0 {name=MNDAB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l50_D lab=DAM}
C {lab_pin.sym} 780 1800 0 0 {name=l50_G lab=LB}
C {lab_pin.sym} 820 1830 0 0 {name=l50_S lab=VSS}
C {lab_pin.sym} 820 1800 0 0 {name=l50_B lab=VSS}
C {lvp.sym} 1200 1800 0 0 {name=MPDAA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 0 {name=l51_D lab=DAB}
C {lab_pin.sym} 1180 1800 0 0 {name=l51_G lab=PHA}
C {lab_pin.sym} 1220 1770 0 0 {name=l51_S lab=VDDD}
C {lab_pin.sym} 1220 1800 0 0 {name=l51_B lab=VDDD}
C {lvp.sym} 1600 1800 0 0 {name=MPDAB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 0 {name=l52_D lab=DAB}
C {lab_pin.sym} 1580 1800 0 0 {name=l52_G lab=LB}
C {lab_pin.sym} 1620 1770 0 0 {name=l52_S lab=VDDD}
C {lab_pin.sym} 1620 1800 0 0 {name=l52_B lab=VDDD}
C {lvn.sym} 2000 1800 0 0 {name=MNDA w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l53_D lab=DA}
C {lab_pin.sym} 1980 1800 0 0 {name=l53_G lab=DAB}
C {lab_pin.sym} 2020 1830 0 0 {name=l53_S lab=VSS}
C {lab_pin.sym} 2020 1800 0 0 {name=l53_B lab=VSS}
C {lvp.sym} 2400 1800 0 0 {name=MPDA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 0 {name=l54_D lab=DA}
C {lab_pin.sym} 2380 1800 0 0 {name=l54_G lab=DAB}
C {lab_pin.sym} 2420 1770 0 0 {name=l54_S lab=VDDD}
C {lab_pin.sym} 2420 1800 0 0 {name=l54_B lab=VDDD}
C {lvn.sym} 2800 1800 0 0 {name=MNUBA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 0 {name=l55_D lab=UBB}
C {lab_pin.sym} 2780 1800 0 0 {name=l55_G lab=PHA}
C {lab_pin.sym} 2820 1830 0 0 {name=l55_S lab=UBM}
C {lab_pin.sym} 2820 1800 0 0 {name=l55_B lab=VSS}
C {lvn.sym} 0 2100 0 0 {name=MNUBB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l56_D lab=UBM}
C {lab_pin.sym} -20 2100 0 0 {name=l56_G lab=H}
C {lab_pin.sym} 20 2130 0 0 {name=l56_S lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l56_B lab=VSS}
C {lvp.sym} 400 2100 0 0 {name=MPUBA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2130 0 0 {name=l57_D lab=UBB}
C {lab_pin.sym} 380 2100 0 0 {name=l57_G lab=PHA}
C {lab_pin.sym} 420 2070 0 0 {name=l57_S lab=VDDD}
C {lab_pin.sym} 420 2100 0 0 {name=l57_B lab=VDDD}
C {lvp.sym} 800 2100 0 0 {name=MPUBB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2130 0 0 {name=l58_D lab=UBB}
C {lab_pin.sym} 780 2100 0 0 {name=l58_G lab=H}
C {lab_pin.sym} 820 2070 0 0 {name=l58_S lab=VDDD}
C {lab_pin.sym} 820 2100 0 0 {name=l58_B lab=VDDD}
C {lvn.sym} 1200 2100 0 0 {name=MNUB w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l59_D lab=UB}
C {lab_pin.sym} 1180 2100 0 0 {name=l59_G lab=UBB}
C {lab_pin.sym} 1220 2130 0 0 {name=l59_S lab=VSS}
C {lab_pin.sym} 1220 2100 0 0 {name=l59_B lab=VSS}
C {lvp.sym} 1600 2100 0 0 {name=MPUB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2130 0 0 {name=l60_D lab=UB}
C {lab_pin.sym} 1580 2100 0 0 {name=l60_G lab=UBB}
C {lab_pin.sym} 1620 2070 0 0 {name=l60_S lab=VDDD}
C {lab_pin.sym} 1620 2100 0 0 {name=l60_B lab=VDDD}
C {lvn.sym} 2000 2100 0 0 {name=MNDBA w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l61_D lab=DBB}
C {lab_pin.sym} 1980 2100 0 0 {name=l61_G lab=PHA}
C {lab_pin.sym} 2020 2130 0 0 {name=l61_S lab=DBM}
C {lab_pin.sym} 2020 2100 0 0 {name=l61_B lab=VSS}
C {lvn.sym} 2400 2100 0 0 {name=MNDBB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 0 {name=l62_D lab=DBM}
C {lab_pin.sym} 2380 2100 0 0 {name=l62_G lab=HB}
C {lab_pin.sym} 2420 2130 0 0 {name=l62_S lab=VSS}
C {lab_pin.sym} 2420 2100 0 0 {name=l62_B lab=VSS}
C {lvn.sym} 2800 2100 0 0 {name=MNDBC w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 0 {name=l63_D lab=DBB}
C {lab_pin.sym} 2780 2100 0 0 {name=l63_G lab=CLR}
C {lab_pin.sym} 2820 2130 0 0 {name=l63_S lab=VSS}
C {lab_pin.sym} 2820 2100 0 0 {name=l63_B lab=VSS}
C {lvp.sym} 0 2400 0 0 {name=MPDBA w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l64_D lab=DBQ}
C {lab_pin.sym} -20 2400 0 0 {name=l64_G lab=PHA}
C {lab_pin.sym} 20 2370 0 0 {name=l64_S lab=VDDD}
C {lab_pin.sym} 20 2400 0 0 {name=l64_B lab=VDDD}
C {lvp.sym} 400 2400 0 0 {name=MPDBB w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l65_D lab=DBQ}
C {lab_pin.sym} 380 2400 0 0 {name=l65_G lab=HB}
C {lab_pin.sym} 420 2370 0 0 {name=l65_S lab=VDDD}
C {lab_pin.sym} 420 2400 0 0 {name=l65_B lab=VDDD}
C {lvp.sym} 800 2400 0 0 {name=MPDBC w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2430 0 0 {name=l66_D lab=DBB}
C {lab_pin.sym} 780 2400 0 0 {name=l66_G lab=CLR}
C {lab_pin.sym} 820 2370 0 0 {name=l66_S lab=DBQ}
C {lab_pin.sym} 820 2400 0 0 {name=l66_B lab=VDDD}
C {lvn.sym} 1200 2400 0 0 {name=MNDB w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l67_D lab=DB}
C {lab_pin.sym} 1180 2400 0 0 {name=l67_G lab=DBB}
C {lab_pin.sym} 1220 2430 0 0 {name=l67_S lab=VSS}
C {lab_pin.sym} 1220 2400 0 0 {name=l67_B lab=VSS}
C {lvp.sym} 1600 2400 0 0 {name=MPDB w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 0 {name=l68_D lab=DB}
C {lab_pin.sym} 1580 2400 0 0 {name=l68_G lab=DBB}
C {lab_pin.sym} 1620 2370 0 0 {name=l68_S lab=VDDD}
C {lab_pin.sym} 1620 2400 0 0 {name=l68_B lab=VDDD}
C {lvp.sym} 2000 2400 0 0 {name=MUAP w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 0 {name=l69_D lab=TAP}
C {lab_pin.sym} 1980 2400 0 0 {name=l69_G lab=UAB}
C {lab_pin.sym} 2020 2370 0 0 {name=l69_S lab=VRP}
C {lab_pin.sym} 2020 2400 0 0 {name=l69_B lab=VDDA}
T {DAC: plain switches, PMOS 1u to VRP and NMOS 0.5u to VRN, the PMOS twice as wide for a similar on-resistance into one 50 fF unit} 1920 2460 0 0 0.2 0.2 {}
C {lvn.sym} 2400 2400 0 0 {name=MDAP w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l70_D lab=TAP}
C {lab_pin.sym} 2380 2400 0 0 {name=l70_G lab=DA}
C {lab_pin.sym} 2420 2430 0 0 {name=l70_S lab=VRN}
C {lab_pin.sym} 2420 2400 0 0 {name=l70_B lab=VSS}
C {lvp.sym} 2800 2400 0 0 {name=MUBP w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2430 0 0 {name=l71_D lab=TBP}
C {lab_pin.sym} 2780 2400 0 0 {name=l71_G lab=UBB}
C {lab_pin.sym} 2820 2370 0 0 {name=l71_S lab=VRP}
C {lab_pin.sym} 2820 2400 0 0 {name=l71_B lab=VDDA}
C {lvn.sym} 0 2700 0 0 {name=MDBP w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l72_D lab=TBP}
C {lab_pin.sym} -20 2700 0 0 {name=l72_G lab=DB}
C {lab_pin.sym} 20 2730 0 0 {name=l72_S lab=VRN}
C {lab_pin.sym} 20 2700 0 0 {name=l72_B lab=VSS}
C {lvp.sym} 400 2700 0 0 {name=MUAN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2730 0 0 {name=l73_D lab=TAN}
C {lab_pin.sym} 380 2700 0 0 {name=l73_G lab=DAB}
C {lab_pin.sym} 420 2670 0 0 {name=l73_S lab=VRP}
C {lab_pin.sym} 420 2700 0 0 {name=l73_B lab=VDDA}
C {lvn.sym} 800 2700 0 0 {name=MDAN w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l74_D lab=TAN}
C {lab_pin.sym} 780 2700 0 0 {name=l74_G lab=UA}
C {lab_pin.sym} 820 2730 0 0 {name=l74_S lab=VRN}
C {lab_pin.sym} 820 2700 0 0 {name=l74_B lab=VSS}
C {lvp.sym} 1200 2700 0 0 {name=MUBN w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2730 0 0 {name=l75_D lab=TBN}
C {lab_pin.sym} 1180 2700 0 0 {name=l75_G lab=DBB}
C {lab_pin.sym} 1220 2670 0 0 {name=l75_S lab=VRP}
C {lab_pin.sym} 1220 2700 0 0 {name=l75_B lab=VDDA}
C {lvn.sym} 1600 2700 0 0 {name=MDBN w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l76_D lab=TBN}
C {lab_pin.sym} 1580 2700 0 0 {name=l76_G lab=UB}
C {lab_pin.sym} 1620 2730 0 0 {name=l76_S lab=VRN}
C {lab_pin.sym} 1620 2700 0 0 {name=l76_B lab=VSS}
T {Generated by python3 tools/ringamp_cells.py; edit the generator, not this file} -400 -180 0 0 0.2 0.2 {}
