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

# A generated transistor without its ring, and the placing of a generated
# cell with its origin on (x, y), from its bounding box.
proc gen_fet {name type w l topc botc} {
    global drawn_cells
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 m 1 guard 0 \
        topc $topc botc $botc viadrn 0 viasrc 0 viagate 0
    select cell $name
    set def [instance list celldef]
    lappend drawn_cells $def
    return $def
}

proc place_at {name cell x y} {
    load ringamp
    select cell $name
    move to [grid [expr {$x + [lindex $cell 0]}]]um [grid [expr {$y + [lindex $cell 1]}]]um
    select clear
}

# The ring's top (or bottom) centre line is put on align_y.
proc device {name type w l cx align_y align gate_side drain gate source sd_ch g_ch {spread 0}} {
    global pins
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

    set def [gen_fet $name $type $w $l $topc $botc]
    set cell [layer_box $def "*"]
    set poly_contact [layer_box $def polycont]
    set diff_contact [layer_box $def [string index $type 0]diffc]
    place_at $name $cell $cx $cy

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
# joined by + share a track, end to end. The ring nets BP, BN, CP and CN
# have no track: they are wired inside the INV2 block (see below). The four
# lowest tracks of ch1 are the only ones that pass under that block.
set pitch 0.5
array set tracks {
    ch0 {FENB+X+net7+PHSE+CLR+AZB+RA_EN  RA_FEN+VP2}
    ch1 {OUT  net1+VN2  net2+net8  net3+G+AZB  net4+ENB  FENB  AZ  VA+net9}
    ch2 {VA  DZH+AZB  CLR  RA_FEN+DZP+DZN  PHSE  RA_EN  AZ  X}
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
    {MPFI  0.6   0.13   FENB  RA_FEN VDDA   MNFI  0.3   0.13   FENB  RA_FEN VSS  {}}
    INV2
    {MPOE  0.67  0.13   net7  ENB    VDDA   MNOE  0.5   0.13   net8  RA_EN  VSS  {}}
    {MP2E1 4     0.13   VP2   ENB    VDDA   MN2E1 2     0.13   VN2   RA_EN  VSS  {}}
    {MP2E2 4     0.13   VP2   AZB    VDDA   MN2E2 2     0.13   VN2   AZ     VSS  {PHSE}}
    {MPZ1  0.6   0.13   net9  PHSE   VDDA   MNZ1  0.3   0.13   AZB   PHSE   VSS  {CLR}}
    {MPZ2  0.6   0.13   AZB   CLR    net9   MNZ2  0.3   0.13   AZB   CLR    VSS  {AZB}}
    {MPZI  0.6   0.13   AZ    AZB    VDDA   MNZI  0.3   0.13   AZ    AZB    VSS  {RA_EN AZ}}
    {MPEI  0.6   0.13   ENB   RA_EN  VDDA   MNEI  0.3   0.13   ENB    RA_EN VSS  {}}
}

# The output enable and the INV2 supply switches turn their gates down into
# ch1 and their drains and sources up into ch0, where VP2 and net7 run.
set flipped {MPOE MP2E1 MP2E2}

# Links between channels, each in the gap to the right of its column:
# net, then the channels it joins.
array set link_channels {
    FENB   {ch0 ch1}
    X      {ch0 ch2}
    VA     {ch1 ch2}
    RA_FEN {ch0 ch2}
    G      {ch1 ch3}
    PHSE   {ch0 ch2}
    CLR    {ch0 ch2}
    AZB    {ch0 ch1 ch2}
    RA_EN  {ch0 ch2}
    AZ     {ch1 ch2}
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

# ---------------------------------------------------------------- INV2 block
# INV2 and the output stage are drawn as one block with their own wiring,
# because BP, BN, CP and CN are the nodes whose capacitance sets how fast
# the ring settles (design notes, section 7). Each INV2 is a pmos over an
# nmos with their gate pads facing across a 2.2 um gap that holds every
# ring net: the two gates of an input inverter are joined on poly, a diode
# load's gates and drain by one metal1 patch, and the ring nets run across
# the gap on two short metal2 tracks, BP and BN low, CP and CN 1.3 um above.
# Supplies, outputs and gates of the switches leave through the far ends of
# the devices to the channel tracks. The dead-zone caps stand on the block
# over BP's and BN's drops (cap_pair below).

# A device of the block: its gap-side diffusion edge on edge_y, with the
# gate contact above (gate 1) or below (gate -1) the diffusion. Returns the
# centres of its gate pad and via, its source and drain contact offset and
# the y of its far-end vias.
proc bdevice {name type w l cx edge_y anchor gate} {
    set def [gen_fet $name $type $w $l [expr {$gate > 0}] [expr {$gate < 0}]]
    set cell [layer_box $def "*"]
    lassign [layer_box $def polycont] px1 py1 px2 py2
    lassign [layer_box $def [string index $type 0]diffc] cx1 cy1 cx2 cy2
    lassign [layer_box $def [string index $type 0]diff] dx1 dy1 dx2 dy2
    if {$anchor eq "top"} { set oy [expr {$edge_y - $dy2}] } else { set oy [expr {$edge_y - $dy1}] }
    place_at $name $cell $cx $oy

    set gy [expr {$oy + ($py1 + $py2) / 2}]
    # gate pad, 0.32 um tall, growing away from the diffusion
    set inner [expr {$gy - $gate * 0.08}]
    rect metal1 [expr {$cx - 0.15}] $inner [expr {$cx + 0.15}] [expr {$inner + $gate * 0.32}]
    set dyc [expr {$oy + ($cy1 + $cy2) / 2}]
    if {$gate > 0} {
        set far [expr {min($dyc, $oy + $cy1 + 0.15)}]
    } else {
        set far [expr {max($dyc, $oy + $cy2 - 0.15)}]
    }
    if {$gate * ($inner - $far) < 0.36} { set far [expr {$inner - $gate * 0.36}] }
    return [dict create cx $cx gy $gy via [expr {$inner + $gate * 0.16}] \
        pad_lo [expr {min($inner, $inner + $gate * 0.32)}] \
        pad_hi [expr {max($inner, $inner + $gate * 0.32)}] \
        dx [expr {$cx2 - 0.08}] dyc $dyc far $far]
}

# Source or drain to a via at the device's far end, moved out on metal1 by
# spread; returns its x and y.
proc far_via {d side {spread 0}} {
    set x [expr {[dict get $d cx] + $side * [dict get $d dx]}]
    set y [dict get $d far]
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [dict get $d dyc]
    if {$spread > 0} {
        set moved [expr {$x + $side * $spread}]
        rect metal1 [expr {min($x, $moved) - 0.13}] [expr {$y - 0.15}] \
            [expr {max($x, $moved) + 0.15}] [expr {$y + 0.15}]
        set x $moved
    }
    via via1 metal1 metal2 $x $y
    return [list $x $y]
}

# The gates of an inverter's nmos and pmos joined on poly between their
# contact pads, so that the ring nets crossing the gap on metal2 pass over
# poly rather than metal1.
proc poly_join {n p} {
    set cx [dict get $n cx]
    rect poly [expr {$cx - 0.15}] [dict get $n gy] [expr {$cx + 0.15}] [dict get $p gy]
}

# Source or drain contact strip extended on metal1 to y (into the gap).
proc strip_to {d side y} {
    set x [expr {[dict get $d cx] + $side * [dict get $d dx]}]
    rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [dict get $d dyc]
}

proc tap_strip {type x y1 y2 tie_to} {
    tap $type $x $y1 $y2
    rect metal1 [expr {$x - 0.15}] [expr {min($y1, $tie_to)}] [expr {$x + 0.15}] [expr {max($y2, $tie_to)}]
}

# Wires of the block reach over their end points by the half-width of
# what they join, so that corners leave no notch.
proc hw {layer y x1 x2 {width 0.2}} {
    hwire $layer $y [expr {min($x1, $x2) - 0.1}] [expr {max($x1, $x2) + 0.1}] $width
}
proc vw {layer x y1 y2 {width 0.2}} {
    vwire $layer $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}] $width
}

# Heights in the gap, set by inv2_block: nmos diffusion tops (ndt), pmos
# diffusion bottoms (pdb), the BP and BN track (yb, through the nmos gate
# vias) and the CP and CN track (yc).
proc gap_levels {} {
    global gap
    return [list $gap(ndt) $gap(pdb) $gap(yb) $gap(yc)]
}

# A diode load: gate pads, the strips on the ring side (side 1 right, -1
# left) and the strap between them are one metal1 patch, on the CP or CN
# track; the supply strips leave at the far ends.
proc diode_load {pname pw pl nname nw nl cx side} {
    global pins
    lassign [gap_levels] ndt pdb yb yc
    set p [bdevice $pname pmos $pw $pl $cx $pdb bottom -1]
    set n [bdevice $nname nmos $nw $nl $cx $ndt top 1]
    rect metal1 [expr {$cx - 0.15}] [dict get $n pad_lo] [expr {$cx + 0.15}] [dict get $p pad_hi]
    strip_to $p $side [dict get $p pad_lo]
    strip_to $n $side [dict get $n pad_hi]
    rect metal1 $cx [dict get $p pad_lo] [expr {$cx + $side * [dict get $p dx]}] [dict get $p pad_hi]
    rect metal1 $cx [dict get $n pad_lo] [expr {$cx + $side * [dict get $n dx]}] [dict get $n pad_hi]
    via via1 metal1 metal2 $cx $yc
    lassign [far_via $p [expr {-$side}]] x y ; lappend pins [list VP2 $x $y ch0]
    lassign [far_via $n [expr {-$side}]] x y ; lappend pins [list VN2 $x $y ch1]
}

# An input inverter: gates joined on poly, under the CP or CN track, the
# ring input leaving from the nmos gate's via on the BP or BN track; its
# output down the ring side (side) on metal2, 0.9 um out.
proc input_inverter {pname pw pl nname nw nl cx side} {
    global pins
    lassign [gap_levels] ndt pdb yb yc
    set p [bdevice $pname pmos $pw $pl $cx $pdb bottom -1]
    set n [bdevice $nname nmos $nw $nl $cx $ndt top 1]
    poly_join $n $p
    via via1 metal1 metal2 $cx $yb
    set xr [expr {$cx + $side * 0.9}]
    lassign [far_via $p $side] x y1
    hw metal2 $y1 $xr $x 0.3
    lassign [far_via $n $side] x y2
    hw metal2 $y2 $xr $x 0.3
    vw metal2 $xr $y2 $y1
    lassign [far_via $p [expr {-$side}]] x y ; lappend pins [list VP2 $x $y ch0]
    lassign [far_via $n [expr {-$side}]] x y ; lappend pins [list VN2 $x $y ch1]
}

# An auto-zero switch between an inverter's input (on side) and its output,
# vias moved apart on metal1, its gate down to G in ch1. Returns the x of
# the input's riser.
proc az_switch {name cx side} {
    global pins
    lassign [gap_levels] ndt pdb yb yc
    set s [bdevice $name nmos 0.15 0.13 $cx $ndt top -1]
    lassign [far_via $s $side 0.35] xb y
    vw metal2 $xb $y $yb 0.3
    lassign [far_via $s [expr {-$side}] 0.35] xc y
    vw metal2 $xc $y $yc
    via via1 metal1 metal2 $cx [dict get $s via]
    lappend pins [list G $cx [dict get $s via] ch1]
    return $xb
}

proc inv2_block {x0} {
    global pins ch1_high ch0_high n2_ring gap
    set gap(ndt) [expr {$ch1_high - 1.24}]   ;# in ch1, below the well
    set gap(pdb) [expr {$gap(ndt) + 2.2}]
    set gap(yb)  [expr {$gap(ndt) + 0.3}]
    set gap(yc)  [expr {$gap(ndt) + 1.6}]
    lassign [gap_levels] ndt pdb yb yc

    # column centres, each device clear of the next by its ring outline
    set cxA  [expr {$x0 + 0.45 + 1.45}]
    set cxB  [expr {$cxA + 1.45 + 0.825 + 0.3}]
    set cxS1 [expr {$cxB + 0.825 + 0.765 + 0.2}]
    set cxCp [expr {$cxS1 + 0.765 + 0.765 + 0.3}]
    set cxCn [expr {$cxCp + 1.2}]
    set cxS2 [expr {$cxCn + 0.765 + 0.765 + 0.3}]
    set cxD  [expr {$cxS2 + 0.765 + 0.825 + 0.2}]
    set cxE  [expr {$cxD + 0.825 + 1.45 + 0.3}]
    set right [expr {$cxE + 1.45 + 0.45}]

    # taps at both ends, tied up to the VDDA rail and down to the VSS rail
    foreach x [list [expr {$x0 + 0.3}] [expr {$right - 0.15}]] {
        tap_strip pmos $x $pdb [expr {$pdb + 2.0}] $ch0_high
        tap_strip nmos $x [expr {$ndt - 1.5}] $ndt $n2_ring
    }

    # ---- P half: diode load A, inverter B, auto-zero switch S1; sizes as
    # in xschem/ringamp.sch, where their reasons stand
    diode_load MP2PD 0.3 0.17 MN2PD 0.45 1.5 $cxA 1
    input_inverter MP2P 1.2 0.13 MN2P 0.6 0.25 $cxB -1
    set xbl [az_switch MAZP $cxS1 -1]

    # ---- output stage: MCP over the gap's left, MCN shifted right so that
    # CP and CN reach their gates from opposite sides
    set pC [bdevice MCP pmos 2 0.13 $cxCp $pdb bottom -1]
    set nC [bdevice MCN nmos 1.5 0.13 $cxCn $ndt top 1]
    via via1 metal1 metal2 $cxCp [dict get $pC via]
    vw metal2 $cxCp $yc [dict get $pC via] 0.3
    via via1 metal1 metal2 $cxCn [dict get $nC via]
    vw metal2 $cxCn $yc [dict get $nC via]
    lassign [far_via $pC -1] x y ; lappend pins [list net7 $x $y ch0]
    set xout [expr {$cxCp + 0.605}]
    lassign [far_via $pC 1] x y1
    hw metal2 $y1 $x $xout 0.3
    lassign [far_via $nC -1] x y2
    hw metal2 $y2 $xout $x 0.3
    vw metal2 $xout $y2 $y1
    lappend pins [list OUT $x $y2 ch1]
    lassign [far_via $nC 1] x y ; lappend pins [list net8 $x $y ch1]

    # ---- N half, the P half mirrored: S2, inverter D, diode load E
    set xbr [az_switch MAZN $cxS2 1]
    input_inverter MP2N 0.6 0.25 MN2N 1.2 0.13 $cxD 1
    diode_load MP2ND 0.45 1.5 MN2ND 0.3 0.17 $cxE -1

    # ---- ring-net tracks across the gap
    hw metal2 $yc $cxA $cxCp
    hw metal2 $yc $cxCn $cxE
    hw metal2 $yb $cxB $xbl
    hw metal2 $yb $xbr $cxD

    # ---- dead-zone caps on the block
    set xbp [expr {$cxB + 0.35}]
    set xbn [expr {$cxD - 0.35}]
    global cap_pairs
    set cap_pairs [list [list P $xbp $yb 1 net5] [list N $xbn $yb -1 net6]]
    link_at G $cxS2
    return $right
}

# One dead-zone pair on the block, stacked over the ring net's drop: an
# island that takes the ring net from its metal2 track up to TopVia1, CINJ
# above it and CDZ below it, both with their top plates on the ring net and
# joined by one TopMetal1 bar across the island. Their bottom plates, with
# their substrate capacitance, are on the driven nets: CINJ's on the
# resistor side, which drops on metal4 to ch3, CDZ's on VA.
proc cap_pair {tag xb yb side top_net} {
    global va_plates
    foreach {cut lower upper} {via2 metal2 metal3 via3 metal3 metal4} {
        rect $lower [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
        rect $upper [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
        rect $cut   [expr {$xb - 0.1}] [expr {$yb - 0.1}] [expr {$xb + 0.1}] [expr {$yb + 0.1}]
    }
    via via4 metal4 metal5 $xb $yb
    cap_island $xb $yb

    set yi [expr {$yb + 0.6 + 0.5 + 1.175}]
    set yd [expr {$yb - 0.6 - 0.5 - 1.515}]
    place_cap CINJ$tag 1.15 $xb $yi
    place_cap CDZ$tag 1.83 $xb $yd
    rect metal6 [expr {$xb - 0.82}] $yd [expr {$xb + 0.82}] $yi

    # CINJ's plate drops from a tab on its outer side, clear of the island
    set xo [expr {$xb + $side * 1.75}]
    rect metal5 [expr {$xb + $side * 1.0}] [expr {$yi - 0.3}] [expr {$xo + $side * 0.3}] [expr {$yi + 0.3}]
    via via4 metal4 metal5 $xo $yi
    drop $top_net $xo $yi
    lappend va_plates $xb $yd
}

proc place_cap {name w cx cy} {
    global drawn_cells
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $w wmin 1.14 lmin 1.14
    select cell $name
    set def [instance list celldef]
    lappend drawn_cells $def
    place_at $name [layer_box $def "*"] $cx $cy
    # Below about 1.5 um the generator's contact area is too small for a
    # Vmim cut (MIM.h), so the contact is widened to the whole plate here.
    if {$w < 1.5} {
        set half [expr {$w / 2}]
        rect mimcc [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
    }
}

proc cap_island {x y} {
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# ---------------------------------------------------------------- inverter columns
set cursor 1.0
set p_low  $p_ring
set va_plates {}
set cap_pairs {}
foreach column $columns {
    if {$column eq "INV2"} {
        set block_left $cursor
        set cursor [expr {[inv2_block $cursor] + 0.5}]
        continue
    }
    lassign $column pname pw pl pd pg ps nname nw nl nd ng ns after
    lassign [half $pw $pl] prx pry
    lassign [half $nw $nl] nrx nry
    set pdx [expr {$prx - 0.51}]
    set ndx [expr {$nrx - 0.51}]
    set shift [expr {$pdx + $ndx + 0.6}]
    set cxp [expr {$cursor + 0.15 + max($prx, $nrx - $shift)}]
    set cxn [expr {$cxp + $shift}]

    if {$pname in $flipped} {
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
# Drain and source face up into ch2, the gate faces down into ch3. INV1's
# auto-zero switch spreads its drain and source stubs apart, because the two
# run side by side up to the tracks of VA and X.
foreach {name w cx drain gate source spread} {
    MAZ1  0.15  11.7  VA   G     X     0.35
    MDHP  0.3   44.8  DZH  PHSE  DZP   0
    MDH0  0.15  49.1  DZH  AZB   VSS   0
    MDHN  0.3   53.6  DZH  CLR   DZN   0
} {
    device $name nmos $w 0.13 $cx $n2_ring top down $drain $gate $source ch2 ch3 $spread
}
link_at DZP 41.7
link_at DZN 57.7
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
    set plate [expr {$w / 2 + 0.6}]
    set cy [expr {$bottom_y + $side * ($plate - 0.3)}]
    place_cap $name $w $cx $cy

    set island [expr {$cy + $side * ($plate + 1.0)}]
    rect metal6 [expr {$cx - 0.82}] $cy [expr {$cx + 0.82}] [expr {$island + $side * 0.82}]
    cap_island $cx $island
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

# The dead-zone and injection capacitors sit on the INV2 block (above); the
# supply-side pair stays on the rail.
foreach pair $cap_pairs { cap_pair {*}$pair }

# VA joins the two CDZ plates on metal5 and runs left on it to a drop onto
# its ch1 track, left of the block.
lassign $va_plates xvp yva xvn
set xva [expr {$block_left - 0.6}]
hwire metal5 $yva $xva $xvn 0.3
via via4 metal4 metal5 $xva $yva
vwire metal4 $xva $yva [track_y ch1 VA]
track_via via3 metal4 metal3 $xva [track_y ch1 VA]
lappend pins [list VA $xva [track_y ch1 VA] ch1-m4]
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
