* -----------------------------------------------------------------------------
* stage.spice  Orcet 1.5-bit pipeline stage and its input load
* -----------------------------------------------------------------------------
* Needs the leaf cells mdac, ringamp, bootswitch and strongarm.

.subckt stage INP INN OUTP OUTN VRP VRN REF_HI REF_LO DZP DZN PHS PHSE PHA
+ LATCH RA_EN RA_FEN CLR H L VDDA VDDD VSS

* ---------------------------------------------------------------- residue path
xmdac INP INN OUTP OUTN XP XN VRP VRN H L PHS PHSE PHA CLR VDDA VDDD VSS mdac
xrap  XP OUTP DZP DZN PHSE RA_FEN RA_EN CLR VDDA VSS ringamp
xran  XN OUTN DZP DZN PHSE RA_FEN RA_EN CLR VDDA VSS ringamp

* ---------------------------------------------------------------- sub-ADC
* H fires above +(REF_HI - REF_LO), L above -(REF_HI - REF_LO), so d = H + L - 1.
x_h INP INN REF_HI REF_LO LATCH H HB VDDA VSS strongarm
x_l INP INN REF_LO REF_HI LATCH L LB VDDA VSS strongarm
.ends stage

* ---------------------------------------------------------------- dummy input load
* What a stage input presents while it samples, hung after stage 6: the input
* switch as its on-resistance (about 1 kohm in rppd) and Cf + Cs as four units a
* half. A ringamp driving these caps with no series resistance rings, so the
* resistor must stay.
.subckt stageload INP INN VSS
xrp  INP INPS VSS rppd w=1u l=4u m=1 b=0
xcp1 INPS VSS cap_cmim w=5.8u l=5.8u m=1
xcp2 INPS VSS cap_cmim w=5.8u l=5.8u m=1
xcp3 INPS VSS cap_cmim w=5.8u l=5.8u m=1
xcp4 INPS VSS cap_cmim w=5.8u l=5.8u m=1
xrn  INN INNS VSS rppd w=1u l=4u m=1 b=0
xcn1 INNS VSS cap_cmim w=5.8u l=5.8u m=1
xcn2 INNS VSS cap_cmim w=5.8u l=5.8u m=1
xcn3 INNS VSS cap_cmim w=5.8u l=5.8u m=1
xcn4 INNS VSS cap_cmim w=5.8u l=5.8u m=1
.ends stageload
