* -----------------------------------------------------------------------------
* stage.spice  Orcet 1.5-bit pipeline stage and its input load
* -----------------------------------------------------------------------------
* Needs the cells stage_core (mdac with both ringamps) and strongarm. The dummy
* stage input that follows stage 6 is the leaf cell stageload.

.subckt stage INP INN OUTP OUTN VRP VRN REF_HI REF_LO DZP DZN PHS PHSE PHA
+ LATCH RA_EN RA_FEN CLR H L VDDA VDDD VSS

* ---------------------------------------------------------------- residue path
xcore INP INN OUTP OUTN VRP VRN H L DZP DZN PHS PHSE PHA CLR RA_FEN RA_EN
+     VDDA VDDD VSS stage_core

* ---------------------------------------------------------------- sub-ADC
* H fires above +(REF_HI - REF_LO), L above -(REF_HI - REF_LO), so d = H + L - 1.
x_h INP INN REF_HI REF_LO LATCH H HB VDDA VSS strongarm
x_l INP INN REF_LO REF_HI LATCH L LB VDDA VSS strongarm
.ends stage
