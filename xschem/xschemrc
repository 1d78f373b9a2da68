# -----------------------------------------------------------------------------
# xschemrc  Orcet xschem setup on the IHP kit
# -----------------------------------------------------------------------------
set orcet_dir [file dirname [file normalize [info script]]]
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$orcet_dir
set undo_type memory
set top_is_subckt 1
