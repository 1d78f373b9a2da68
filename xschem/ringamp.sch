v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ringamp.sch  three-inverter ring amplifier, one half
------------------------------------------------------------} -400 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=X}
C {opin.sym} -400 30 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 60 0 0 {name=p3 lab=DZP}
C {ipin.sym} -400 90 0 0 {name=p4 lab=DZN}
C {ipin.sym} -400 120 0 0 {name=p5 lab=PHSE}
C {ipin.sym} -400 150 0 0 {name=p6 lab=RA_FEN}
C {ipin.sym} -400 180 0 0 {name=p7 lab=RA_EN}
C {ipin.sym} -400 210 0 0 {name=p8 lab=CLR}
C {iopin.sym} -400 240 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -400 270 0 0 {name=p10 lab=VSS}
T {Refresh (PHSE or CLR): INV1 and both INV2 are autozeroed. The DZP and DZN steps reach BP and BN through
a 2 ns RC, after the refresh switches have opened, which puts INV2P VOS below and INV2N VOS above their trip points.} -400 340 0 0 0.25 0.25 {}
C {lvn.sym} 0 0 0 0 {name=MN1A w=1.8u l=0.5u ng=1 m=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0_D lab=VA}
C {lab_pin.sym} -20 0 0 0 {name=l0_G lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l0_S lab=N1M}
C {lab_pin.sym} 20 0 0 0 {name=l0_B lab=VSS}
T {MN1A/B 1.8u/0.5u stacked: 15 uA and gain 52 at tt} -80 60 0 0 0.2 0.2 {}
C {lvn.sym} 400 0 0 0 {name=MN1B w=1.8u l=0.5u ng=1 m=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1_D lab=N1M}
C {lab_pin.sym} 380 0 0 0 {name=l1_G lab=X}
C {lab_pin.sym} 420 30 0 0 {name=l1_S lab=VN1}
C {lab_pin.sym} 420 0 0 0 {name=l1_B lab=VSS}
C {lvn.sym} 800 0 0 0 {name=MN1E w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l2_D lab=VN1}
C {lab_pin.sym} 780 0 0 0 {name=l2_G lab=RA_FEN}
C {lab_pin.sym} 820 30 0 0 {name=l2_S lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l2_B lab=VSS}
T {MN1E/MP1E: RA_FEN enables, wide so they drop little} 720 60 0 0 0.2 0.2 {}
C {lvp.sym} 1200 0 0 0 {name=MP1A w=3.6u l=0.5u ng=1 m=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l3_D lab=VA}
C {lab_pin.sym} 1180 0 0 0 {name=l3_G lab=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l3_S lab=P1M}
C {lab_pin.sym} 1220 0 0 0 {name=l3_B lab=VDDA}
T {MP1A/B 3.6u/0.5u stacked} 1120 60 0 0 0.2 0.2 {}
C {lvp.sym} 1600 0 0 0 {name=MP1B w=3.6u l=0.5u ng=1 m=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l4_D lab=P1M}
C {lab_pin.sym} 1580 0 0 0 {name=l4_G lab=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l4_S lab=VP1}
C {lab_pin.sym} 1620 0 0 0 {name=l4_B lab=VDDA}
C {lvp.sym} 2000 0 0 0 {name=MP1E w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l5_D lab=VP1}
C {lab_pin.sym} 1980 0 0 0 {name=l5_G lab=FENB}
C {lab_pin.sym} 2020 -30 0 0 {name=l5_S lab=VDDA}
C {lab_pin.sym} 2020 0 0 0 {name=l5_B lab=VDDA}
C {lvn.sym} 2400 0 0 0 {name=MNFI w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l6_D lab=FENB}
C {lab_pin.sym} 2380 0 0 0 {name=l6_G lab=RA_FEN}
C {lab_pin.sym} 2420 30 0 0 {name=l6_S lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l6_B lab=VSS}
C {lvp.sym} 2800 0 0 0 {name=MPFI w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l7_D lab=FENB}
C {lab_pin.sym} 2780 0 0 0 {name=l7_G lab=RA_FEN}
C {lab_pin.sym} 2820 -30 0 0 {name=l7_S lab=VDDA}
C {lab_pin.sym} 2820 0 0 0 {name=l7_B lab=VDDA}
C {lvp.sym} 0 300 0 0 {name=MPZ1 w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l8_D lab=NZ}
C {lab_pin.sym} -20 300 0 0 {name=l8_G lab=PHSE}
C {lab_pin.sym} 20 270 0 0 {name=l8_S lab=VDDA}
C {lab_pin.sym} 20 300 0 0 {name=l8_B lab=VDDA}
C {lvp.sym} 400 300 0 0 {name=MPZ2 w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l9_D lab=AZB}
C {lab_pin.sym} 380 300 0 0 {name=l9_G lab=CLR}
C {lab_pin.sym} 420 270 0 0 {name=l9_S lab=NZ}
C {lab_pin.sym} 420 300 0 0 {name=l9_B lab=VDDA}
C {lvn.sym} 800 300 0 0 {name=MNZ1 w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l10_D lab=AZB}
C {lab_pin.sym} 780 300 0 0 {name=l10_G lab=PHSE}
C {lab_pin.sym} 820 330 0 0 {name=l10_S lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l10_B lab=VSS}
C {lvn.sym} 1200 300 0 0 {name=MNZ2 w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l11_D lab=AZB}
C {lab_pin.sym} 1180 300 0 0 {name=l11_G lab=CLR}
C {lab_pin.sym} 1220 330 0 0 {name=l11_S lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l11_B lab=VSS}
C {lvn.sym} 1600 300 0 0 {name=MNZI w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l12_D lab=AZ}
C {lab_pin.sym} 1580 300 0 0 {name=l12_G lab=AZB}
C {lab_pin.sym} 1620 330 0 0 {name=l12_S lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l12_B lab=VSS}
C {lvp.sym} 2000 300 0 0 {name=MPZI w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l13_D lab=AZ}
C {lab_pin.sym} 1980 300 0 0 {name=l13_G lab=AZB}
C {lab_pin.sym} 2020 270 0 0 {name=l13_S lab=VDDA}
C {lab_pin.sym} 2020 300 0 0 {name=l13_B lab=VDDA}
C {lvn.sym} 2400 300 0 0 {name=MNEI w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l14_D lab=ENB}
C {lab_pin.sym} 2380 300 0 0 {name=l14_G lab=RA_EN}
C {lab_pin.sym} 2420 330 0 0 {name=l14_S lab=VSS}
C {lab_pin.sym} 2420 300 0 0 {name=l14_B lab=VSS}
C {lvp.sym} 2800 300 0 0 {name=MPEI w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l15_D lab=ENB}
C {lab_pin.sym} 2780 300 0 0 {name=l15_G lab=RA_EN}
C {lab_pin.sym} 2820 270 0 0 {name=l15_S lab=VDDA}
C {lab_pin.sym} 2820 300 0 0 {name=l15_B lab=VDDA}
C {lvn.sym} 0 600 0 0 {name=MN2E1 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l16_D lab=VN2}
C {lab_pin.sym} -20 600 0 0 {name=l16_G lab=RA_EN}
C {lab_pin.sym} 20 630 0 0 {name=l16_S lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l16_B lab=VSS}
C {lvn.sym} 400 600 0 0 {name=MN2E2 w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l17_D lab=VN2}
C {lab_pin.sym} 380 600 0 0 {name=l17_G lab=AZ}
C {lab_pin.sym} 420 630 0 0 {name=l17_S lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l17_B lab=VSS}
C {lvp.sym} 800 600 0 0 {name=MP2E1 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l18_D lab=VP2}
C {lab_pin.sym} 780 600 0 0 {name=l18_G lab=ENB}
C {lab_pin.sym} 820 570 0 0 {name=l18_S lab=VDDA}
C {lab_pin.sym} 820 600 0 0 {name=l18_B lab=VDDA}
C {lvp.sym} 1200 600 0 0 {name=MP2E2 w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l19_D lab=VP2}
C {lab_pin.sym} 1180 600 0 0 {name=l19_G lab=AZB}
C {lab_pin.sym} 1220 570 0 0 {name=l19_S lab=VDDA}
C {lab_pin.sym} 1220 600 0 0 {name=l19_B lab=VDDA}
C {lvn.sym} 1600 600 0 0 {name=MN2P w=0.15u l=0.25u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l20_D lab=CP}
C {lab_pin.sym} 1580 600 0 0 {name=l20_G lab=BP}
C {lab_pin.sym} 1620 630 0 0 {name=l20_S lab=VN2}
C {lab_pin.sym} 1620 600 0 0 {name=l20_B lab=VSS}
T {INV2P skewed high and INV2N low, which centres the lock on the trip point} 1520 660 0 0 0.2 0.2 {}
C {lvp.sym} 2000 600 0 0 {name=MP2P w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 0 {name=l21_D lab=CP}
C {lab_pin.sym} 1980 600 0 0 {name=l21_G lab=BP}
C {lab_pin.sym} 2020 570 0 0 {name=l21_S lab=VP2}
C {lab_pin.sym} 2020 600 0 0 {name=l21_B lab=VDDA}
C {lvn.sym} 2400 600 0 0 {name=MN2N w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l22_D lab=CN}
C {lab_pin.sym} 2380 600 0 0 {name=l22_G lab=BN}
C {lab_pin.sym} 2420 630 0 0 {name=l22_S lab=VN2}
C {lab_pin.sym} 2420 600 0 0 {name=l22_B lab=VSS}
C {lvp.sym} 2800 600 0 0 {name=MP2N w=0.15u l=0.25u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l23_D lab=CN}
C {lab_pin.sym} 2780 600 0 0 {name=l23_G lab=BN}
C {lab_pin.sym} 2820 570 0 0 {name=l23_S lab=VP2}
C {lab_pin.sym} 2820 600 0 0 {name=l23_B lab=VDDA}
C {lvn.sym} 0 900 0 0 {name=MN2PD w=0.15u l=1.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l24_D lab=CP}
C {lab_pin.sym} -20 900 0 0 {name=l24_G lab=CP}
C {lab_pin.sym} 20 930 0 0 {name=l24_S lab=VN2}
C {lab_pin.sym} 20 900 0 0 {name=l24_B lab=VSS}
T {diode loads lower the INV2 gain, or the ring does not settle} -80 960 0 0 0.2 0.2 {}
C {lvp.sym} 400 900 0 0 {name=MP2PD w=0.15u l=0.1667u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l25_D lab=CP}
C {lab_pin.sym} 380 900 0 0 {name=l25_G lab=CP}
C {lab_pin.sym} 420 870 0 0 {name=l25_S lab=VP2}
C {lab_pin.sym} 420 900 0 0 {name=l25_B lab=VDDA}
C {lvn.sym} 800 900 0 0 {name=MN2ND w=0.15u l=0.1667u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l26_D lab=CN}
C {lab_pin.sym} 780 900 0 0 {name=l26_G lab=CN}
C {lab_pin.sym} 820 930 0 0 {name=l26_S lab=VN2}
C {lab_pin.sym} 820 900 0 0 {name=l26_B lab=VSS}
C {lvp.sym} 1200 900 0 0 {name=MP2ND w=0.15u l=1.5u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l27_D lab=CN}
C {lab_pin.sym} 1180 900 0 0 {name=l27_G lab=CN}
C {lab_pin.sym} 1220 870 0 0 {name=l27_S lab=VP2}
C {lab_pin.sym} 1220 900 0 0 {name=l27_B lab=VDDA}
C {lvp.sym} 1600 900 0 0 {name=MCP w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l28_D lab=OUT}
C {lab_pin.sym} 1580 900 0 0 {name=l28_G lab=CP}
C {lab_pin.sym} 1620 870 0 0 {name=l28_S lab=SP}
C {lab_pin.sym} 1620 900 0 0 {name=l28_B lab=VDDA}
T {MCP/MCN 3u/1.5u: a 0.6 V step settles within 20 ns at ss} 1520 960 0 0 0.2 0.2 {}
C {lvp.sym} 2000 900 0 0 {name=MPOE w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l29_D lab=SP}
C {lab_pin.sym} 1980 900 0 0 {name=l29_G lab=ENB}
C {lab_pin.sym} 2020 870 0 0 {name=l29_S lab=VDDA}
C {lab_pin.sym} 2020 900 0 0 {name=l29_B lab=VDDA}
C {lvn.sym} 2400 900 0 0 {name=MCN w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l30_D lab=OUT}
C {lab_pin.sym} 2380 900 0 0 {name=l30_G lab=CN}
C {lab_pin.sym} 2420 930 0 0 {name=l30_S lab=SN}
C {lab_pin.sym} 2420 900 0 0 {name=l30_B lab=VSS}
C {lvn.sym} 2800 900 0 0 {name=MNOE w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l31_D lab=SN}
C {lab_pin.sym} 2780 900 0 0 {name=l31_G lab=RA_EN}
C {lab_pin.sym} 2820 930 0 0 {name=l31_S lab=VSS}
C {lab_pin.sym} 2820 900 0 0 {name=l31_B lab=VSS}
C {lvn.sym} 0 1200 0 0 {name=MAZ1 w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l32_D lab=VA}
C {lab_pin.sym} -20 1200 0 0 {name=l32_G lab=G}
C {lab_pin.sym} 20 1230 0 0 {name=l32_S lab=X}
C {lab_pin.sym} 20 1200 0 0 {name=l32_B lab=VSS}
T {MAZ: minimum size, charge injection onto X} -80 1260 0 0 0.2 0.2 {}
C {lvn.sym} 400 1200 0 0 {name=MAZP w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l33_D lab=CP}
C {lab_pin.sym} 380 1200 0 0 {name=l33_G lab=G}
C {lab_pin.sym} 420 1230 0 0 {name=l33_S lab=BP}
C {lab_pin.sym} 420 1200 0 0 {name=l33_B lab=VSS}
C {lvn.sym} 800 1200 0 0 {name=MAZN w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l34_D lab=CN}
C {lab_pin.sym} 780 1200 0 0 {name=l34_G lab=G}
C {lab_pin.sym} 820 1230 0 0 {name=l34_S lab=BN}
C {lab_pin.sym} 820 1200 0 0 {name=l34_B lab=VSS}
C {bootswitch.sym} 1200 1200 0 0 {name=XBOOT}
C {lab_pin.sym} 1080 1150 0 0 {name=l35_CK lab=AZ}
C {lab_pin.sym} 1080 1170 0 0 {name=l35_CKB lab=AZB}
C {lab_pin.sym} 1080 1190 0 0 {name=l35_S lab=DZH}
C {lab_pin.sym} 1080 1210 0 0 {name=l35_G lab=G}
C {lab_pin.sym} 1320 1150 0 0 {name=l35_VDDA lab=VDDA}
C {lab_pin.sym} 1320 1170 0 0 {name=l35_VDDD lab=VDDA}
C {lab_pin.sym} 1320 1190 0 0 {name=l35_VSS lab=VSS}
T {XBOOT: referred to the high dead-zone line, so G stays below VDD + V_DZ} 1120 1260 0 0 0.2 0.2 {}
C {lvn.sym} 1600 1200 0 0 {name=MDHP w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l36_D lab=DZH}
C {lab_pin.sym} 1580 1200 0 0 {name=l36_G lab=PHSE}
C {lab_pin.sym} 1620 1230 0 0 {name=l36_S lab=DZP}
C {lab_pin.sym} 1620 1200 0 0 {name=l36_B lab=VSS}
T {MDHP/MDHN: DZH follows DZP in refresh and DZN in a clear, the line at V_DZ} 1520 1260 0 0 0.2 0.2 {}
C {lvn.sym} 2000 1200 0 0 {name=MDHN w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l37_D lab=DZH}
C {lab_pin.sym} 1980 1200 0 0 {name=l37_G lab=CLR}
C {lab_pin.sym} 2020 1230 0 0 {name=l37_S lab=DZN}
C {lab_pin.sym} 2020 1200 0 0 {name=l37_B lab=VSS}
C {lvn.sym} 2400 1200 0 0 {name=MDH0 w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l38_D lab=DZH}
C {lab_pin.sym} 2380 1200 0 0 {name=l38_G lab=AZB}
C {lab_pin.sym} 2420 1230 0 0 {name=l38_S lab=VSS}
C {lab_pin.sym} 2420 1200 0 0 {name=l38_B lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 1200 0 0 {name=CDZP model=cap_cmim w=3.651e-6 l=3.651e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 0 {name=l39_c0 lab=VA}
C {lab_pin.sym} 2800 1230 0 0 {name=l39_c1 lab=BP}
T {CDZP/CDZN 20 fF: hold the trip-point difference} 2720 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CDZN model=cap_cmim w=3.651e-6 l=3.651e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l40_c0 lab=VA}
C {lab_pin.sym} 0 1530 0 0 {name=l40_c1 lab=BN}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CINJP model=cap_cmim w=1.033e-6 l=1.033e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l41_c0 lab=DZPD}
C {lab_pin.sym} 400 1530 0 0 {name=l41_c1 lab=BP}
T {CINJ 1.6 fF: VOS = 20 mV for a 0.3 V step} 320 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=CINJN model=cap_cmim w=1.033e-6 l=1.033e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l42_c0 lab=DZND}
C {lab_pin.sym} 800 1530 0 0 {name=l42_c1 lab=BN}
C {lvn.sym} 1200 1500 0 0 {name=MRDP w=0.15u l=10u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l43_D lab=DZPD}
C {lab_pin.sym} 1180 1500 0 0 {name=l43_G lab=VDDA}
C {lab_pin.sym} 1220 1530 0 0 {name=l43_S lab=DZP}
C {lab_pin.sym} 1220 1500 0 0 {name=l43_B lab=VSS}
T {MRDP/MRDN with CDDP/CDDN: about 2 ns, so the step lands after the refresh switches open} 1120 1560 0 0 0.2 0.2 {}
C {lvn.sym} 1600 1500 0 0 {name=MRDN w=0.15u l=10u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l44_D lab=DZND}
C {lab_pin.sym} 1580 1500 0 0 {name=l44_G lab=VDDA}
C {lab_pin.sym} 1620 1530 0 0 {name=l44_S lab=DZN}
C {lab_pin.sym} 1620 1500 0 0 {name=l44_B lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 1500 0 0 {name=CDDP model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l45_c0 lab=DZPD}
C {lab_pin.sym} 2000 1530 0 0 {name=l45_c1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 1500 0 0 {name=CDDN model=cap_cmim w=1.826e-6 l=1.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1470 0 0 {name=l46_c0 lab=DZND}
C {lab_pin.sym} 2400 1530 0 0 {name=l46_c1 lab=VSS}
C {capa.sym} 2800 1500 0 0 {name=CWX value=2f m=1}
C {lab_pin.sym} 2800 1470 0 0 {name=l47_p lab=X}
C {lab_pin.sym} 2800 1530 0 0 {name=l47_m lab=VSS}
T {wire estimate} 2720 1560 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=CWVA value=1f m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l48_p lab=VA}
C {lab_pin.sym} 0 1830 0 0 {name=l48_m lab=VSS}
T {wire estimate} -80 1860 0 0 0.2 0.2 {}
C {capa.sym} 400 1800 0 0 {name=CWOUT value=3f m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l49_p lab=OUT}
C {lab_pin.sym} 400 1830 0 0 {name=l49_m lab=VSS}
T {wire estimate} 320 1860 0 0 0.2 0.2 {}
T {Generated by python3 tools/ringamp_cells.py; edit the generator, not this file} -400 -180 0 0 0.2 0.2 {}
