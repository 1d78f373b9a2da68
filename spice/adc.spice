* -----------------------------------------------------------------------------
* adc.spice  Orcet converter: six stages, flash, bias, sequencer
* -----------------------------------------------------------------------------
* Needs the leaf cells, spice/stage.spice, the mapped sequencer and the kit's
* sg13g2_stdcell netlist.

.subckt adc VINP VINN VRP VRN CLK ENABLE RESET_N
+ H1 H2 H3 H4 H5 H6 L1 L2 L3 L4 L5 L6 F2 F1 F0 VDDA VDDD VSS

* ---------------------------------------------------------------- timing and bias
xseq   CLK ENABLE RESET_N PH1 PH2 PH1E PH2E PH1S PH2S LATCH1 LATCH2
+      RA_EN1 RA_EN2 CLR1 CLR2 RA_FEN BIAS_EN VDDD VSS sequencer
xbias  BIAS_EN PH1E PH2E DZP1 DZN1 DZP2 DZN2 VDDA VSS bias

* ---------------------------------------------------------------- pipeline
* Odd stages sample in phase 1 and amplify in phase 2, even stages the reverse.
xs1 VINP VINN O1P O1N VRP VRN REF_HI REF_LO DZP1 DZN1 PH1S PH1E PH2 LATCH1
+   RA_EN1 RA_FEN CLR1 H1 L1 VDDA VDDD VSS stage
xs2 O1P O1N O2P O2N VRP VRN REF_HI REF_LO DZP2 DZN2 PH2S PH2E PH1 LATCH2
+   RA_EN2 RA_FEN CLR2 H2 L2 VDDA VDDD VSS stage
xs3 O2P O2N O3P O3N VRP VRN REF_HI REF_LO DZP1 DZN1 PH1S PH1E PH2 LATCH1
+   RA_EN1 RA_FEN CLR1 H3 L3 VDDA VDDD VSS stage
xs4 O3P O3N O4P O4N VRP VRN REF_HI REF_LO DZP2 DZN2 PH2S PH2E PH1 LATCH2
+   RA_EN2 RA_FEN CLR2 H4 L4 VDDA VDDD VSS stage
xs5 O4P O4N O5P O5N VRP VRN REF_HI REF_LO DZP1 DZN1 PH1S PH1E PH2 LATCH1
+   RA_EN1 RA_FEN CLR1 H5 L5 VDDA VDDD VSS stage
xs6 O5P O5N O6P O6N VRP VRN REF_HI REF_LO DZP2 DZN2 PH2S PH2E PH1 LATCH2
+   RA_EN2 RA_FEN CLR2 H6 L6 VDDA VDDD VSS stage

* ---------------------------------------------------------------- back end
* Stage 6 drives the flash and a dummy stage input, sampled on the phases a
* stage 7 would use, so its ringamps see the same load as every other stage.
xload  O6P O6N PH1S PH1E RA_FEN VDDA VDDD VSS stageload
xflash O6P O6N VRP VRN LATCH1 BIAS_EN F2 F1 F0 REF_HI REF_LO VDDA VSS flash

.ends adc
