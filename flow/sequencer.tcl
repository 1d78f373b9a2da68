# -----------------------------------------------------------------------------
# sequencer.tcl  Map the sequencer to sg13g2_stdcell
# -----------------------------------------------------------------------------
yosys -import

set kit     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     build/sequencer
file mkdir $out

# ---------------------------------------------------------------- read
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/sequencer_cells.sv rtl/sequencer.sv --top sequencer

# ---------------------------------------------------------------- map
# Every cell is instanced and kept, so ABC finds nothing to map. It still
# runs so that any gate written as plain logic is mapped to kit cells.
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
check -assert
tee -o $out/sequencer.stat stat -liberty $liberty

# ---------------------------------------------------------------- write
write_verilog -noattr -noexpr $out/sequencer.v
write_json $out/sequencer.json
