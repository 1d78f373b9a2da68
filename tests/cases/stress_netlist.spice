* stress_netlist.spice  two instances of a small cell for the stress tests

.subckt boost S VSS
XMG S G T VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 G T cap_cmim w=5u l=5u
.ends boost

.subckt cell IN OUT VDD VSS
XMN1 OUT IN MID VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP1 OUT IN VDD
+ VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xb MID VSS boost
.ends cell

xs1 in out1 vdd 0 cell
xs2 in out2 vdd 0 cell
vdd vdd 0 1.2
