# -----------------------------------------------------------------------------
# raboost.tcl  Magic layout of the ringamp refresh booster
# -----------------------------------------------------------------------------
load raboost -silent
box 0 0 0 0

# ---------------------------------------------------------------- drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias from metal $low up to metal $high at one point, with landing pads on
# the metals between them. Pads are 0.4 um square for the Metal2-4 area rule.
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        pad via$level $x $y 0.1
        if {$level > $low} {
            pad metal$level $x $y 0.2
        }
    }
    if {$low == 1} {
        pad metal1 $x $y 0.15
    }
    if {$high < 5} {
        pad metal$high $x $y 0.15
    }
}

proc hwire {layer x1 x2 y {width 0.24}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Corner of a label inside a generated device, in the device's own um.
proc terminal {def name} {
    load $def
    findlabel $name
    set area [box values]
    return [lrange $area 0 1]
}

# Place a device from the kit generator so that its gate contact centre
# lands on (x, y), and return the centres of its D, S and G contacts.
proc device {name type x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name nf 1 m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$args
    set def [instance list celldef $name]
    load $def
    select top cell
    set origin [lrange [box values] 0 1]
    set places {}
    foreach port {D S G} {
        set corner [terminal $def $port]
        lappend places $port [list \
            [expr {[lindex $corner 0] - [lindex $origin 0]}] \
            [expr {[lindex $corner 1] - [lindex $origin 1]}]]
    }
    load raboost
    set dx [expr {$x - [lindex [dict get $places G] 0]}]
    set dy [expr {$y - [lindex [dict get $places G] 1]}]
    select cell $name
    move to $dx $dy
    select clear
    set result {}
    dict for {port place} $places {
        dict set result $port [list \
            [expr {round(([lindex $place 0] + $dx) * 200) / 200.0}] \
            [expr {round(([lindex $place 1] + $dy) * 200) / 200.0}]]
    }
    return $result
}

proc px {terminals port} { return [lindex [dict get $terminals $port] 0] }
proc py {terminals port} { return [lindex [dict get $terminals $port] 1] }

# ---------------------------------------------------------------- floorplan
set width        17.9
set height       8.5

set col1         10.1
set col2         11.3
set col3         12.9
set col4         14.6
set col5         15.8
set col6         17.0

set gate_n       4.22
set gate_p       5.88

set track_gm     0.9
set track_s      1.36
set track_b      1.82
set riser_foot   2.5
set track_g      4.9
set track_ck     5.36
set track_q      5.82
set riser_head   6.75
set track_t      7.55

set vss_top      0.48
set vdda_bottom  7.98

# ---------------------------------------------------------------- devices
set mbs [device mbs sg13_lv_nmos $col1 $gate_n w 0.3 l 0.13 topc 1 botc 0]
set mgc [device mgc sg13_lv_nmos $col2 $gate_n w 1.0 l 0.13 topc 1 botc 0]
set mbc [device mbc sg13_lv_nmos $col3 $gate_n w 0.3 l 0.13 topc 1 botc 0]
set mqn [device mqn sg13_lv_nmos $col4 $gate_n w 0.3 l 0.13 topc 1 botc 0]
set mb0 [device mb0 sg13_lv_nmos $col5 $gate_n w 0.5 l 0.13 topc 1 botc 0]
set mgd [device mgd sg13_lv_nmos $col6 $gate_n w 0.3 l 0.13 topc 1 botc 0]

set mpc [device mpc sg13_lv_pmos $col1 $gate_p w 0.5 l 0.13 topc 0 botc 1]
set mpt [device mpt sg13_lv_pmos $col2 $gate_p w 1.0 l 0.13 topc 0 botc 1]
set mqp [device mqp sg13_lv_pmos $col4 $gate_p w 0.3 l 0.13 topc 0 botc 1]
set mgp [device mgp sg13_lv_pmos $col6 $gate_p w 0.15 l 0.13 topc 0 botc 1]

box 0 0 0 0
magic::gencell sg13g2::cap_cmim cb w 7.303 l 7.303

# ---------------------------------------------------------------- wells and ties
# MPC and MPT sit in their own well on T. The VDDA well is 1.87 um away,
# above the 1.8 um the deck asks between wells on different nets.
rect nwell 8.74 5.79 [expr {$col2 + 0.715}] 7.5
rect nwell [expr {$col4 - 0.715}] 5.79 [expr {$col6 + 0.715}] $height

rect nsubdiff 8.98 6.05 9.28 6.95
rect nsubdiffcont 9.05 6.12 9.21 6.88
rect metal1 9.0 6.07 9.26 6.93

rect nsubdiff [expr {$col4 - 0.4}] 7.96 [expr {$col6 + 0.4}] 8.26
rect nsubdiffcont [expr {$col4 - 0.33}] 8.03 [expr {$col6 + 0.33}] 8.19

rect psubdiff 8.8 0.09 [expr {$width - 0.2}] 0.39
rect psubdiffcont 8.87 0.16 [expr {$width - 0.27}] 0.32

# ---------------------------------------------------------------- rails
rect metal1 0 0 $width $vss_top
rect metal1 0 $vdda_bottom $width $height

# ---------------------------------------------------------------- boost capacitor
# The top plate leaves the cap on TopMetal1 and comes down beside it onto
# the well tie of T. The bottom plate drops from its margin onto the B track.
set t_x 9.13
set t_y 6.45
rect metal6 6.5 [expr {$t_y - 0.82}] 9.86 [expr {$t_y + 0.82}]
pad via5 $t_x $t_y 0.31
stack $t_x $t_y 1 5
vwire metal2 $t_x $t_y $track_t 0.24

stack 8.2 $track_b 2 5

# ---------------------------------------------------------------- NMOS terminals
foreach {terminals port level} [list \
        $mbs D $track_b  $mbs S $track_s \
        $mbc D $track_b  $mbc S $track_s \
        $mqn S $track_b  $mb0 D $track_b \
        $mgc S $track_gm $mgd D $track_gm] {
    vwire metal1 [px $terminals $port] [py $terminals $port] [expr {$level - 0.15}]
    pad metal1 [px $terminals $port] $level 0.15
    pad via1 [px $terminals $port] $level 0.1
}
foreach {terminals port} [list $mb0 S $mgd S] {
    vwire metal1 [px $terminals $port] [py $terminals $port] 0.2
}

hwire metal2 8.0 [expr {[px $mb0 D] + 0.15}] $track_b
hwire metal2 [expr {[px $mbs S] - 0.15}] $width $track_s
hwire metal2 [expr {[px $mgc S] - 0.15}] [expr {[px $mgd D] + 0.15}] $track_gm

# ---------------------------------------------------------------- risers
# G, Q and GM climb from the NMOS row to the PMOS row on Metal3.
set g_x [px $mgc D]
vwire metal1 $g_x [py $mgc D] [expr {$riser_foot - 0.15}]
stack $g_x $riser_foot 1 3
vwire metal3 $g_x $riser_foot [py $mpt D] 0.2
stack $g_x [py $mpt D] 1 3
pad via2 $g_x $track_g 0.1

set q_x [px $mqn D]
vwire metal1 $q_x [py $mqn D] [expr {$riser_foot - 0.15}]
stack $q_x $riser_foot 1 3
vwire metal3 $q_x $riser_foot $riser_head 0.2
vwire metal1 [px $mqp D] [py $mqp D] [expr {$riser_head + 0.15}]
stack $q_x $riser_head 1 3
pad via2 $q_x $track_q 0.1

set gm_x [px $mgd D]
pad via2 $gm_x $track_gm 0.1
pad metal3 $gm_x $track_gm 0.15
vwire metal3 $gm_x $track_gm $riser_head 0.2
vwire metal1 [px $mgp D] [py $mgp D] [expr {$riser_head + 0.15}]
stack $gm_x $riser_head 1 3

# ---------------------------------------------------------------- gates
vwire metal1 $col1 [py $mbs G] [py $mpc G]
pad via1 $col1 $track_g 0.1
vwire metal1 $col4 [py $mqn G] [py $mqp G]
pad via1 $col4 $track_ck 0.1
vwire metal1 $col6 [py $mgd G] [py $mgp G]
pad metal1 $col6 $track_q 0.15
pad via1 $col6 $track_q 0.1

vwire metal1 $col3 [py $mbc G] [expr {$track_ck + 0.15}]
pad via1 $col3 $track_ck 0.1
vwire metal1 $col5 [py $mb0 G] [expr {$track_q + 0.15}]
pad via1 $col5 $track_q 0.1

pad metal1 $col2 $track_q 0.15
pad via1 $col2 $track_q 0.1

# MGC is held on by VDDA, brought down from the top rail on Metal3.
set vdda_x [expr {$col2 + 0.25}]
rect metal1 [expr {$col2 - 0.13}] [expr {[py $mgc G] - 0.08}] [expr {$vdda_x + 0.15}] 4.45
stack $vdda_x 4.3 1 3
vwire metal3 $vdda_x 4.3 8.24 0.2
stack $vdda_x 8.24 1 3

hwire metal2 [expr {$col1 - 0.15}] $width $track_g
hwire metal2 [expr {$col3 - 0.15}] $width $track_ck
hwire metal2 [expr {$col2 - 0.15}] [expr {$q_x + 0.15}] $track_q
hwire metal2 [expr {$col5 - 0.15}] $width $track_q

# ---------------------------------------------------------------- PMOS terminals
foreach {terminals port} [list $mpc D $mpt S] {
    vwire metal1 [px $terminals $port] [py $terminals $port] [expr {$track_t + 0.15}]
    pad metal1 [px $terminals $port] $track_t 0.15
    pad via1 [px $terminals $port] $track_t 0.1
}
hwire metal2 [expr {$t_x - 0.12}] [expr {[px $mpt S] + 0.15}] $track_t

foreach {terminals port} [list $mpc S $mqp S $mgp S] {
    vwire metal1 [px $terminals $port] [py $terminals $port] $vdda_bottom
}

# ---------------------------------------------------------------- ports
pin S    metal2 [expr {$width - 0.3}] [expr {$track_s - 0.12}] $width [expr {$track_s + 0.12}]
pin G    metal2 [expr {$width - 0.3}] [expr {$track_g - 0.12}] $width [expr {$track_g + 0.12}]
pin CK   metal2 [expr {$width - 0.3}] [expr {$track_ck - 0.12}] $width [expr {$track_ck + 0.12}]
pin CKB  metal2 [expr {$width - 0.3}] [expr {$track_q - 0.12}] $width [expr {$track_q + 0.12}]
pin VSS  metal1 0 0 0.5 $vss_top
pin VDDA metal1 0 $vdda_bottom 0.5 $height

select top cell
puts "raboost bbox [box values]"
writeall force
quit -noprompt
