# -----------------------------------------------------------------------------
# leaf.awk  keep only the top subcircuit of an xschem netlist
# -----------------------------------------------------------------------------
# Sub-cells are listed cells of their own, so their copies are dropped here.
/^\.subckt / { depth++; keep = ($2 == top) }
depth == 0 || keep { print }
/^\.ends/ { depth--; keep = 0 }
