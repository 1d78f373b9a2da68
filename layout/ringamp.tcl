# -----------------------------------------------------------------------------
# ringamp.tcl  Ring amplifier layout for one stage half
# -----------------------------------------------------------------------------
load ringamp -silent

# A ringamp.mag left by an earlier run is loaded with its contents, which
# are cleared before drawing.
select top cell
select area
delete
box 0 0 0 0

# ---------------------------------------------------------------- drawing helpers
proc grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    if {$xa == $xb || $ya == $yb} { return }
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Via cuts are drawn 0.2 um square, with 0.3 um pads on both metals.
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# A via onto a track has pads only as wide as the wires, so that pads on
# neighbouring tracks keep their spacing.
proc track_via {cut vertical horizontal x y} {
    rect $vertical   [expr {$x - 0.1}]  [expr {$y - 0.15}] [expr {$x + 0.1}]  [expr {$y + 0.15}]
    rect $horizontal [expr {$x - 0.15}] [expr {$y - 0.1}]  [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect $cut        [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# Stacked vias from metal1 up to metal4, with pads large enough for the
# Metal2 and Metal3 area rule.
proc stack {x y} {
    foreach {cut lower upper} {via1 metal1 metal2 via2 metal2 metal3 via3 metal3 metal4} {
        rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $cut   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc vwire {layer x y1 y2 {width 0.2}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hwire {layer y x1 x2 {width 0.2}} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

# ---------------------------------------------------------------- devices
# Devices are drawn without their guard ring, because the ring that the
# generator puts on the side away from a single gate contact comes within
# 0.3 um of the gate (pSD.i, pSD.j). The ring's outline still sets the
# placement, and a tap column is drawn on each side where the ring stood.
set pins {}
set drawn_cells {}

proc tap {type x y1 y2} {
    if {$type eq "pmos"} { set diff nsubdiff } else { set diff psubdiff }
    rect $diff [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect ${diff}cont [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    rect metal1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Bounding box of one layer inside a generated cell, in the cell's own um.
proc layer_box {def layer} {
    load $def
    select top cell
    set whole [box values]
    select clear
    if {$layer eq "*"} { return $whole }
    box {*}$whole
    select area $layer
    set area [select bbox]
    select clear
    return $area
}

# The ring's top (or bottom) centre line is put on align_y.
proc device {name type w l cx align_y align gate_side drain gate source sd_ch g_ch {spread 0}} {
    global pins drawn_cells
    if {$type eq "pmos"} { set bulk VDDA } else { set bulk VSS }
    set topc [expr {$gate_side ne "down"}]
    set botc [expr {$gate_side eq "down"}]

    # ring outline, from a throwaway ringed copy
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type ${name}_probe w $w l $l nf 1 m 1 guard 1 \
        topc $topc botc $botc viadrn 0 viasrc 0 viagate 0
    select cell ${name}_probe
    set probe [instance list celldef]
    delete
    load $probe
    set fixed [property FIXED_BBOX]
    load ringamp
    set rx [lindex $fixed 2]
    set ry [lindex $fixed 3]
    if {$align eq "top"} { set cy [expr {$align_y - $ry}] } else { set cy [expr {$align_y + $ry}] }

    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 guard 0 \
        topc $topc botc $botc viadrn 0 viasrc 0 viagate 0
    select cell $name
    set def [instance list celldef]
    lappend drawn_cells $def
    set cell [layer_box $def "*"]
    set poly_contact [layer_box $def polycont]
    set diff_contact [layer_box $def [string index $type 0]diffc]
    load ringamp
    select cell $name
    move to [grid [expr {$cx + [lindex $cell 0]}]]um [grid [expr {$cy + [lindex $cell 1]}]]um
    select clear

    # terminal centres
    lassign $poly_contact px1 py1 px2 py2
    lassign $diff_contact dx1 dy1 dx2 dy2
    set gy [expr {$cy + ($py1 + $py2) / 2}]
    set dy [expr {$cy + ($dy1 + $dy2) / 2}]
    set dx [expr {$dx2 - 0.08}]
    set up [expr {$gy > $dy ? 1 : -1}]

    # Gate pad grows away from the channel, and the drain and source vias
    # step away from it when the device is too narrow to hold both.
    set inner [expr {$gy - $up * 0.08}]
    set gate_y [expr {$inner + $up * 0.16}]
    rect metal1 [expr {$cx - 0.15}] $inner [expr {$cx + 0.15}] [expr {$inner + $up * 0.32}]
    via via1 metal1 metal2 $cx $gate_y
    # Drain and source vias sit at the far end of a wide device, to keep the
    # stubs into the channel short.
    set far [expr {$up > 0 ? $cy + $dy1 + 0.15 : $cy + $dy2 - 0.15}]
    set sd_y [expr {$up > 0 ? min($dy, $far) : max($dy, $far)}]
    if {$up * ($inner - $sd_y) < 0.36} { set sd_y [expr {$inner - $up * 0.36}] }

    tap $type [expr {$cx - $rx}] [expr {$cy - $ry - 0.15}] [expr {$cy + $ry + 0.15}]
    tap $type [expr {$cx + $rx}] [expr {$cy - $ry - 0.15}] [expr {$cy + $ry + 0.15}]

    foreach {net side} [list $drain -1 $source 1] {
        set x [expr {$cx + $side * $dx}]
        rect metal1 [expr {$x - 0.13}] $sd_y [expr {$x + 0.13}] $dy
        if {$net eq $bulk} {
            rect metal1 [expr {$x - $side * 0.15}] [expr {$sd_y - 0.15}] \
                [expr {$cx + $side * $rx}] [expr {$sd_y + 0.15}]
        } else {
            via via1 metal1 metal2 $x $sd_y
            if {$spread > 0} {
                set moved [expr {$x + $side * $spread}]
                hwire metal2 $sd_y $x [expr {$moved + $side * 0.1}] 0.3
                set x $moved
            }
            lappend pins [list $net $x $sd_y $sd_ch]
        }
    }
    lappend pins [list $gate $cx $gate_y $g_ch]
    return [list $rx $ry $cy]
}

# ---------------------------------------------------------------- channels
# Every net in a channel owns one metal3 track, in the order listed. Nets
# joined by + share a track, end to end. No track of X, VA, BP or BN has a
# neighbour that overlaps it, so these nets need no shield tracks.
set pitch 0.5
array set tracks {
    ch0 {FENB+X+CP+PHSE+CLR+AZB+RA_EN  CN+ENB  RA_FEN+VP2}
    ch1 {VA+BP+BN  CP+CN  net1+net7+net9  net2+VN2  net3+net8+AZB  FENB  net4+ENB  AZ  OUT}
    ch2 {VA  DZH+AZB  CLR  RA_FEN+DZP+DZN  PHSE  RA_EN  AZ  CP  CN  BP  X  BN}
    ch3 {G AZB PHSE CLR DZP DZN net5 net6 VDDA}
}

proc channel_height {ch} {
    global tracks pitch
    return [expr {[llength $tracks($ch)] * $pitch + 0.6}]
}

# ---------------------------------------------------------------- rows and columns
# Inverter pairs share a column: the pmos above, the nmos offset to the right
# so their drain and source stubs never meet in the channel between them.
set columns {
    {MP1E  4     0.13   net1  FENB   VDDA   MN1E  2     0.13   net4  RA_FEN VSS  {FENB RA_FEN}}
    {MP1B  3.6   0.5    net2  X      net1   MN1B  1.8   0.5    net3  X      net4 {X}}
    {MP1A  3.6   0.5    VA    X      net2   MN1A  1.8   0.5    VA    X      net3 {VA}}
    {MPFI  0.6   0.13   FENB  RA_FEN VDDA   MNFI  0.3   0.13   FENB  RA_FEN VSS  {BP}}
    {MP2P  1.2   0.13   CP    BP     VP2    MN2P  0.6   0.25   CP    BP     VN2  {CP}}
    {MP2PD 0.3   0.17   CP    CP     VP2    MN2PD 0.45  1.5    CP    CP     VN2  {BN}}
    {MP2N  0.6   0.25   CN    BN     VP2    MN2N  1.2   0.13   CN    BN     VN2  {CN}}
    {MP2ND 0.45  1.5    CN    CN     VP2    MN2ND 0.3   0.17   CN    CN     VN2  {}}
    {MCP   2     0.13   OUT   CP     net7   MCN   1.5   0.13   OUT   CN     net8 {}}
    {MPOE  0.67  0.13   net7  ENB    VDDA   MNOE  0.5   0.13   net8  RA_EN  VSS  {}}
    {MP2E1 4     0.13   VP2   ENB    VDDA   MN2E1 2     0.13   VN2   RA_EN  VSS  {}}
    {MP2E2 4     0.13   VP2   AZB    VDDA   MN2E2 2     0.13   VN2   AZ     VSS  {PHSE}}
    {MPZ1  0.6   0.13   net9  PHSE   VDDA   MNZ1  0.3   0.13   AZB   PHSE   VSS  {CLR}}
    {MPZ2  0.6   0.13   AZB   CLR    net9   MNZ2  0.3   0.13   AZB   CLR    VSS  {AZB}}
    {MPZI  0.6   0.13   AZ    AZB    VDDA   MNZI  0.3   0.13   AZ    AZB    VSS  {RA_EN AZ}}
    {MPEI  0.6   0.13   ENB   RA_EN  VDDA   MNEI  0.3   0.13   ENB    RA_EN VSS  {ENB}}
}

# The INV2 pmos turn their gates down into ch1, so that BP and BN need not
# climb to ch0, and their drains and sources up into ch0, spread apart
# because nothing else in ch0 is near them.
set flipped {MP2P MP2PD MP2N MP2ND MP2E1 MP2E2}

# The INV2 input pmos also sit at the bottom of the row, next to ch1.
set sunk {MP2P MP2N}

# Links between channels, each in the gap to the right of its column:
# net, then the channels it joins.
array set link_channels {
    FENB   {ch0 ch1}
    X      {ch0 ch2}
    VA     {ch1 ch2}
    RA_FEN {ch0 ch2}
    BP     {ch1 ch2}
    CP     {ch0 ch1 ch2}
    BN     {ch1 ch2}
    CN     {ch0 ch1 ch2}
    PHSE   {ch0 ch2}
    CLR    {ch0 ch2}
    AZB    {ch0 ch1 ch2}
    RA_EN  {ch0 ch2}
    AZ     {ch1 ch2}
    ENB    {ch0 ch1}
}

# ---------------------------------------------------------------- floorplan
set links {}
proc link_at {net x} {
    global links
    lappend links [list $net $x]
}

# The resistors' ring outline sits above the bottom rail, so that their
# drain and source pads, which step down from the long gate contact, clear it.
set rail      0.8
set n3_ring   0.8
set ch3_low   2.2
set ch3_high  [expr {$ch3_low + [channel_height ch3]}]
set n2_ring   [expr {$ch3_high + 1.8}]
set ch2_low   [expr {$n2_ring + 0.6}]
set ch2_high  [expr {$ch2_low + [channel_height ch2]}]
set n1_ring   [expr {$ch2_high + 0.3 + 0.15 + 2 * 1.59}]
set ch1_low   [expr {$n1_ring + 0.45}]
set ch1_high  [expr {$ch1_low + [channel_height ch1]}]
set p_bottom  [expr {$ch1_high + 0.45}]
set p_ring    [expr {$p_bottom + 2 * 2.59}]
set ch0_low   [expr {$p_ring + 0.45}]
set ch0_high  [expr {$ch0_low + [channel_height ch0]}]
set top       [expr {$ch0_high + $rail}]

proc track_y {ch net} {
    global tracks pitch ch0_low ch1_low ch2_low ch3_low
    set index -1
    foreach entry $tracks($ch) {
        incr index
        if {$net in [split $entry +]} break
    }
    if {$net ni [split [lindex $tracks($ch) $index] +]} { error "no track for $net in $ch" }
    set low [set ${ch}_low]
    return [expr {$low + 0.5 + $index * $pitch}]
}

proc half {w l} {
    if {$w <= 0.15} { return [list [expr {$l / 2 + 0.73}] 0.675] }
    return [list [expr {$l / 2 + 0.70}] [expr {$w / 2 + 0.59}]]
}

# ---------------------------------------------------------------- inverter columns
set cursor 1.0
set p_low  $p_ring
foreach column $columns {
    lassign $column pname pw pl pd pg ps nname nw nl nd ng ns after
    lassign [half $pw $pl] prx pry
    lassign [half $nw $nl] nrx nry
    set pdx [expr {$prx - 0.51}]
    set ndx [expr {$nrx - 0.51}]
    set shift [expr {$pdx + $ndx + 0.6}]
    set cxp [expr {$cursor + 0.15 + max($prx, $nrx - $shift)}]
    set cxn [expr {$cxp + $shift}]

    if {$pname in $sunk} {
        lassign [device $pname pmos $pw $pl $cxp $p_bottom bottom down $pd $pg $ps ch0 ch1 0.35] prx pry pcy
    } elseif {$pname in $flipped} {
        lassign [device $pname pmos $pw $pl $cxp $p_ring top down $pd $pg $ps ch0 ch1 0.35] prx pry pcy
    } else {
        lassign [device $pname pmos $pw $pl $cxp $p_ring top up $pd $pg $ps ch1 ch0] prx pry pcy
    }
    lassign [device $nname nmos $nw $nl $cxn $n1_ring top down $nd $ng $ns ch1 ch2] nrx nry
    set p_low [expr {min($p_low, $pcy - $pry)}]

    # tap ties
    foreach side {-1 1} {
        set xp [expr {$cxp + $side * $prx}]
        set xn [expr {$cxn + $side * $nrx}]
        rect metal1 [expr {$xp - 0.15}] [expr {$pcy - $pry}] [expr {$xp + 0.15}] $ch0_high
        rect metal1 [expr {$xn - 0.15}] [expr {$n1_ring - 2 * $nry}] [expr {$xn + 0.15}] $n2_ring
    }

    set right [expr {max($cxp + $prx, $cxn + $nrx) + 0.15}]
    set x [expr {$right + 0.5}]
    foreach net $after {
        link_at $net $x
        set x [expr {$x + 0.6}]
    }
    set cursor [expr {$x + 0.2}]
}
set row_right $cursor

# one well over the pmos row
rect nwell [expr {1.0 - 0.46}] [expr {$p_low - 0.6}] [expr {$row_right + 0.3}] [expr {$p_ring + 0.6}]

# ---------------------------------------------------------------- switch and dead-zone row
# Drain and source face up into ch2, the gate faces down into ch3. The
# auto-zero switches spread their drain and source stubs apart, because the
# two run side by side up to the ring nets' tracks.
foreach {name w cx drain gate source spread} {
    MAZ1  0.15  11.7  VA   G     X     0.35
    MAZP  0.15  24.72 CP   G     BP    0.35
    MAZN  0.15  35.72 BN   G     CN    0.35
    MDHP  0.3   50.6  DZH  PHSE  DZP   0
    MDH0  0.15  54.9  DZH  AZB   VSS   0
    MDHN  0.3   59.4  DZH  CLR   DZN   0
} {
    device $name nmos $w 0.13 $cx $n2_ring top down $drain $gate $source ch2 ch3 $spread
}
link_at DZP 47.5
link_at DZN 63.5
foreach net {PHSE CLR AZB} { lappend link_channels($net) ch3 }
set link_channels(DZP) {ch2 ch3}
set link_channels(DZN) {ch2 ch3}

# The dead-zone resistors stand on the rail with all three terminals up, so
# their length can change without moving anything else.
foreach {name cx drain source} {
    MRDP  7.0   DZP   net5
    MRDN  20.0  net6  DZN
} {
    device $name nmos 0.15 10 $cx $n3_ring bottom up $drain VDDA $source ch3 ch3
}

# ---------------------------------------------------------------- rails
set right_edge [expr {$row_right + 1.0}]
rect metal1 0 0 $right_edge $rail
rect metal1 0 $ch0_high $right_edge $top
rect metal1 0 [expr {$n2_ring - 0.08}] $right_edge [expr {$n2_ring + 0.4}]
foreach x [list 0.3 [expr {$right_edge - 0.3}]] {
    rect metal1 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$n2_ring + 0.4}]
}

# VDDA down the left edge to the resistor gates
set vdda_x 1.0
via via1 metal1 metal2 $vdda_x [expr {$ch0_high + 0.4}]
vwire metal2 $vdda_x [track_y ch3 VDDA] [expr {$ch0_high + 0.4}]
lappend pins [list VDDA $vdda_x [track_y ch3 VDDA] ch3]

# ---------------------------------------------------------------- links between channels
foreach entry $links {
    lassign $entry net x
    set ys {}
    foreach ch $link_channels($net) {
        lappend ys [track_y $ch $net]
        lappend pins [list $net $x [track_y $ch $net] $ch]
    }
    vwire metal2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# ---------------------------------------------------------------- capacitors
# The top plate leaves on TopMetal1 to an island of Metal5, above the plate
# (side 1) or below it (side -1), and the bottom plate's via sits at the
# opposite edge. Both drop on Metal4 to their tracks.
proc mim {name w cx bottom_y side top_net bottom_net} {
    global pins drawn_cells
    set plate [expr {$w / 2 + 0.6}]
    set cy [expr {$bottom_y + $side * ($plate - 0.3)}]
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $w wmin 1.14 lmin 1.14
    select cell $name
    set def [instance list celldef]
    lappend drawn_cells $def
    set cell [layer_box $def "*"]
    load ringamp
    select cell $name
    move to [grid [expr {$cx + [lindex $cell 0]}]]um [grid [expr {$cy + [lindex $cell 1]}]]um
    select clear

    # Below about 1.5 um the generator's contact area is too small for a
    # Vmim cut (MIM.h), so the contact is widened to the whole plate here.
    if {$w < 1.5} {
        set half [expr {$w / 2}]
        rect mimcc [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    }

    # An island that can sit on the top net's own track does so, to save the drop.
    set island [expr {$cy + $side * ($plate + 1.0)}]
    if {$top_net ni {net5 net6}} {
        set ty [track_y ch2 $top_net]
        if {$side * ($ty - $island) >= 0} {
            set island $ty
            rect metal4 [expr {$cx - 0.2}] [expr {$island - 0.2}] [expr {$cx + 0.2}] [expr {$island + 0.2}]
        }
    }
    rect metal6 [expr {$cx - 0.82}] $cy [expr {$cx + 0.82}] [expr {$island + $side * 0.82}]
    rect metal5 [expr {$cx - 0.6}] [expr {$island - 0.6}] [expr {$cx + 0.6}] [expr {$island + 0.6}]
    rect via5 [expr {$cx - 0.31}] [expr {$island - 0.31}] [expr {$cx + 0.31}] [expr {$island + 0.31}]
    via via4 metal4 metal5 $cx $island
    drop $top_net $cx $island

    set xb [expr {$cx + 0.7}]
    via via4 metal4 metal5 $xb $bottom_y
    rect metal4 [expr {$xb - 0.2}] [expr {$bottom_y - 0.2}] [expr {$xb + 0.2}] [expr {$bottom_y + 0.2}]
    drop $bottom_net $xb $bottom_y
}

proc drop {net x y} {
    global pins
    if {$net eq "VSS"} {
        vwire metal4 $x 0.4 $y
        stack $x 0.4
        return
    }
    if {$net in {net5 net6}} { set ch ch3 } else { set ch ch2 }
    set ty [track_y $ch $net]
    vwire metal4 $x $y $ty
    track_via via3 metal4 metal3 $x $ty
    lappend pins [list $net $x $ty $ch-m4]
}

# Dead-zone and injection capacitors sit over ch2 beside INV1 and INV2, with
# the bottom plate's via on its own track, so that VA, BP and BN stay short.
# The supply-side pair stays on the rail.
foreach {name w cx track side top_net bottom_net} {
    CDZP   1.83   16.0  VA  1   BP    VA
    CDZN   1.83   20.0  VA  1   BN    VA
    CINJP  1.15   24.0  BP  -1  net5  BP
    CINJN  1.15   31.0  BN  -1  net6  BN
} {
    mim $name $w $cx [track_y ch2 $track] $side $top_net $bottom_net
}
set rail_via [expr {$rail + 0.6}]
foreach {name w cx top_net} {
    CDDP   1.826  36.0  net5
    CDDN   1.826  40.0  net6
} {
    mim $name $w $cx $rail_via 1 $top_net VSS
}

# ---------------------------------------------------------------- refresh booster
# XBOOT hangs upside down below the bottom rail, so that the two VSS rails
# overlap. Its pins leave its right edge on metal2 and climb to their tracks
# in ch3 and ch2, each higher pin turning up first.
set boost_x      9.0
set boost_top    0.48  ;# top of its VSS rail once flipped

# booster size and pin heights, read from its own cell
load raboost
select top cell
lassign [box values] x1 boost_bottom x2 y2
set boost_width  [expr {$x2 - $x1}]
set boost_height [expr {$y2 - $boost_bottom}]
foreach pin {S G CK CKB VDDA} {
    findlabel $pin
    lassign [box values] x1 y1 x2 y2
    set boost_pin($pin) [expr {($y1 + $y2) / 2 - $boost_bottom}]
}
load ringamp

box 0 0 0 0
getcell raboost
identify XBOOT
select cell XBOOT
upsidedown
move to ${boost_x}um [grid [expr {$boost_top - $boost_height}]]um
select clear

set boost_right [expr {$boost_x + $boost_width}]
foreach {pin net x ch} {
    S    DZH  27.65 ch2
    G    G    28.15 ch3
    CK   AZ   28.65 ch2
    CKB  AZB  29.15 ch3
} {
    set y [expr {$boost_top - $boost_pin($pin)}]
    hwire metal2 $y [expr {$boost_right - 0.3}] [expr {$x + 0.1}] 0.24
    lappend pins [list $net $x $y $ch]
}

# VDDA reaches the booster's rail from the left edge
set boost_vdda [expr {$boost_top - $boost_pin(VDDA)}]
rect metal1 0.6 [expr {$boost_vdda - 0.2}] [expr {$boost_x + 1.0}] [expr {$boost_vdda + 0.2}]
via via1 metal1 metal2 $vdda_x $boost_vdda
lappend pins [list VDDA $vdda_x $boost_vdda ch3]

# ---------------------------------------------------------------- ports on the edges
set ports {
    X       ch2  left
    RA_FEN  ch2  left
    OUT     ch1  left
    PHSE    ch2  right
    CLR     ch2  right
    RA_EN   ch2  right
    DZP     ch3  right
    DZN     ch3  right
}
set edge_pins {}
foreach {net ch side} $ports {
    if {$side eq "left"} { set x 0.15 } else { set x [expr {$right_edge - 0.15}] }
    lappend edge_pins [list $net $x [track_y $ch $net] $ch]
}

# ---------------------------------------------------------------- channel wiring
# Each pin drops a metal2 stub onto its own net's track.
foreach pin $pins {
    lassign $pin net x y ch
    if {[string match *-m4 $ch]} {
        lappend span([string range $ch 0 2],$net) $x
        continue
    }
    set ty [track_y $ch $net]
    if {abs($ty - $y) > 0.01} { vwire metal2 $x $y $ty }
    track_via via2 metal2 metal3 $x $ty
    lappend span($ch,$net) $x
}
foreach pin $edge_pins {
    lassign $pin net x y ch
    lappend span($ch,$net) $x
}
foreach key [lsort [array names span]] {
    lassign [split $key ,] ch net
    set xs $span($key)
    hwire metal3 [track_y $ch $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {[llength $xs] < 2} { puts "WARNING single pin $ch $net" }
}

# nets sharing a track must keep metal3 spacing end to end
foreach ch [array names tracks] {
    foreach entry $tracks($ch) {
        set ends {}
        foreach net [split $entry +] {
            set xs $span($ch,$net)
            lappend ends [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
        }
        set ends [lsort -real -index 0 $ends]
        for {set i 1} {$i < [llength $ends]} {incr i} {
            lassign [lindex $ends [expr {$i - 1}]] a1 a2 left
            lassign [lindex $ends $i] b1 b2 right
            if {$b1 - $a2 < 0.6} { puts "WARNING $ch $left and $right overlap on one track" }
        }
    }
}

# ---------------------------------------------------------------- labels
foreach pin $edge_pins {
    lassign $pin net x y ch
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c metal3
    port make
}
box 0.1um 0.2um 0.5um 0.6um
label VSS c metal1
port make
box 0.1um [grid [expr {$top - 0.6}]]um 0.5um [grid [expr {$top - 0.2}]]um
label VDDA c metal1
port make
puts "SIZE $right_edge x $top"
# Only this script's own cells are written. Writing XBOOT's cells back from
# here would store them at a different scale.
writeall force ringamp {*}[lsort -unique $drawn_cells]
quit -noprompt
