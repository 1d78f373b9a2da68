# -----------------------------------------------------------------------------
# stage_core.tcl  Magic layout of the MDAC with both ringamps
# -----------------------------------------------------------------------------
# Units are um. The P ringamp sits left of the MDAC, mirrored so that its X
# faces the MDAC, and the N ringamp right of it. Every wire of the left half
# is drawn once more mirrored about the cell's axis.

# ---------------------------------------------------------------- subcell ports
# Label centres and bounding boxes are read from the .mag files that the
# cells' own scripts wrote (internal units of 5 nm).
proc ports {cell} {
    set found {}
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[lindex $line 0] eq "rlabel"} {
            lassign $line - layer x1 y1 x2 y2 - name
            dict set found $name [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        }
    }
    close $file
    return $found
}

proc size {cell} {
    load $cell -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list $x1 $y1 $x2 $y2]
}

set ra_port [ports ringamp]
set md_port [ports mdac]
lassign [size ringamp] rx1 ry1 rx2 ry2
lassign [size mdac] mx1 my1 mx2 my2
set ra_w [expr {$rx2 - $rx1}]
set ra_h [expr {$ry2 - $ry1}]
set md_w [expr {$mx2 - $mx1}]
set md_h [expr {$my2 - $my1}]

proc rx {port} { global ra_port rx1; expr {[lindex [dict get $ra_port $port] 0] - $rx1} }
proc ry {port} { global ra_port ry1; expr {[lindex [dict get $ra_port $port] 1] - $ry1} }
proc my {port} { global md_port my1; expr {[lindex [dict get $md_port $port] 1] - $my1} }
proc mx {port} { global md_port mx1; expr {[lindex [dict get $md_port $port] 0] - $mx1} }

load stage_core -silent
select top cell
snap internal

# ---------------------------------------------------------------- floorplan
# outer channel: two supply straps, five control lines and two ground
# shields that keep the dead-zone lines apart from each other and from RA_EN
# inner gap: OUT, RA_FEN, a ground shield, the input and the two references
# The control columns sit 1.8 um apart and the 0.2 um buses 2.5 um apart,
# because the clock lines that run the cell's height and width are charged
# from VDDD every cycle, and at the minimum pitch their coupling to each
# other would be about half of the load that the sequencer drives.
set pitch   1.8
set outer   15.0
set gap     8.0
set ra_x    $outer
set md_x    [expr {$ra_x + $ra_w + $gap}]
set width   [expr {2 * $md_x + $md_w}]
set ra_y    [expr {[my XP] - [ry X]}]
set top_ra  [expr {$ra_y + $ra_h}]
set bus_y0  [expr {max($md_h, $top_ra) + 1.5}]
set buses   {PHSE CLR RA_EN RA_FEN GND1 DZP GND2 DZN}
set bus_dy  2.5
set height  [expr {$bus_y0 + $bus_dy * [llength $buses]}]

proc bus_y {net} {
    global bus_y0 bus_dy buses
    expr {$bus_y0 + $bus_dy * [lsearch $buses $net]}
}

# ---------------------------------------------------------------- drawing helpers
# Every shape of the left half goes through mirror, which draws it as given
# for side 1 and mirrored about the axis for side -1.
set side 1

proc mirror {x} {
    global side width
    expr {$side > 0 ? $x : $width - $x}
}

proc rect {layer x1 y1 x2 y2} {
    set a [mirror $x1]
    set b [mirror $x2]
    box [format %.3f [expr {min($a, $b)}]] [format %.3f $y1] \
        [format %.3f [expr {max($a, $b)}]] [format %.3f $y2]
    paint $layer
}

proc hwire {layer x1 x2 y {wide 0.24}} {
    set half [expr {$wide / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {wide 0.3}} {
    set half [expr {$wide / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Vias from metal low to metal high at one point, with 0.4 um landing pads
# for the Metal2-5 area rule.
proc via {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    for {set level $low} {$level <= $high} {incr level} {
        set half [expr {$level == 1 ? 0.15 : 0.2}]
        rect metal$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc pin {name layer x1 y1 x2 y2 dir} {
    set a [mirror $x1]
    set b [mirror $x2]
    box [format %.3f [expr {min($a, $b)}]] [format %.3f $y1] \
        [format %.3f [expr {max($a, $b)}]] [format %.3f $y2]
    label $name $dir $layer
    port make
}

# ---------------------------------------------------------------- cells
box [format %.3f $md_x] 0 [format %.3f $md_x] 0
getcell mdac
identify xmdac

foreach {name x flip} [list xrap $ra_x 1 xran [expr {$width - $ra_x - $ra_w}] 0] {
    box [format %.3f $x] [format %.3f $ra_y] [format %.3f $x] [format %.3f $ra_y]
    getcell ringamp
    identify $name
    if {$flip} {
        select cell $name
        sideways
        move to [format %.3f $x] [format %.3f $ra_y]
        select clear
    }
}

# ---------------------------------------------------------------- supplies
# Full-width rails under the ringamps, continuing the MDAC's own.
set side 1
rect metal1 0 0 $width 2.0
rect metal1 0 2.5 $width 4.5

# ---------------------------------------------------------------- one half
# x of the outer-channel columns, counted inward from the cell edge
proc outer_x {k} { global pitch; expr {1.2 + $k * $pitch} }
# x of the inner-gap columns, counted from the ringamp's inner edge, 1 um
# apart to keep the input's coupling low
proc inner_x {k} { global ra_x ra_w; expr {$ra_x + $ra_w + 1.0 + $k * 1.0} }

proc half {s x_port out_port in_port} {
    global side ra_x ra_w ra_y top_ra md_x height
    set side $s
    set edge_out $ra_x
    set edge_in [expr {$ra_x + $ra_w}]

    # X straight across the gap
    set y [expr {$ra_y + [ry X]}]
    hwire metal3 [expr {$edge_in - 0.3}] [expr {$md_x + 0.3}] $y 0.2

    # OUT, on the ringamp's inner edge, along the first inner column into the
    # MDAC
    if {[rx OUT] > $ra_w / 2.0} { error "stage_core: the ringamp's OUT must face the MDAC" }
    set y [expr {$ra_y + [ry OUT]}]
    set ym [my $out_port]
    hwire metal3 [expr {$edge_in - 0.3}] [inner_x 0] $y 0.2
    via [inner_x 0] $y 3 4
    vwire metal4 [inner_x 0] $y $ym
    via [inner_x 0] $ym 3 4
    hwire metal3 [inner_x 0] [expr {$md_x + 0.3}] $ym 0.2
    pin $out_port metal4 [expr {[inner_x 0] - 0.15}] [expr {$ym - 0.15}] \
        [expr {[inner_x 0] + 0.15}] [expr {$ym + 0.15}] c

    # control lines from the outer edge up to their buses; ports 0.5 um
    # apart get their vias nudged apart so a pad clears the next stub
    foreach {net k nudge} {DZP 1 -0.1 DZN 3 0.1 RA_EN 5 0.1 PHSE 6 -0.1 CLR 7 0} {
        set y [expr {$ra_y + [ry $net]}]
        set xc [outer_x $k]
        hwire metal3 $xc [expr {$edge_out + 0.3}] $y 0.2
        via $xc [expr {$y + $nudge}] 3 4
        vwire metal4 $xc [expr {$y + $nudge}] [bus_y $net]
        via $xc [bus_y $net] 4 5
    }

    # ground shields from the bottom rail up to both shield buses
    foreach k {2 4} {
        set xc [outer_x $k]
        via $xc 1.0 1 4
        vwire metal4 $xc 1.0 [bus_y GND2]
        via $xc [bus_y GND1] 4 5
        via $xc [bus_y GND2] 4 5
    }

    # RA_FEN from the inner edge up the second inner column
    set y [expr {$ra_y + [ry RA_FEN]}]
    hwire metal3 [expr {$edge_in - 0.3}] [inner_x 1] $y 0.2
    set y [expr {$y - 0.1}]
    via [inner_x 1] $y 3 4
    vwire metal4 [inner_x 1] $y [bus_y RA_FEN]
    via [inner_x 1] [bus_y RA_FEN] 4 5

    # grounded column between RA_FEN and the input, from the bottom rail up
    # past the input's entry
    via [inner_x 2] 1.0 1 4
    vwire metal4 [inner_x 2] 1.0 $height

    # input from the top edge down the fourth inner column
    set ym [my $in_port]
    hwire metal3 [inner_x 3] [expr {$md_x + 0.3}] $ym 0.2
    via [inner_x 3] $ym 3 4
    vwire metal4 [inner_x 3] $ym $height
    pin $in_port metal4 [expr {[inner_x 3] - 0.15}] [expr {$height - 0.4}] \
        [expr {[inner_x 3] + 0.15}] $height n

    # ringamp rails to the full-width rails, on metal2 in the outer channel
    set y [expr {$ra_y + [ry VSS]}]
    hwire metal1 1.2 [expr {$edge_out + 0.5}] $y 0.4
    via 1.2 $y 1 2
    vwire metal2 1.2 1.0 $y 0.4
    via 1.2 1.0 1 2
    set y [expr {$ra_y + [ry VDDA]}]
    hwire metal1 0.1 [expr {$edge_out + 0.5}] $y 0.4
    via 0.3 $y 1 2
    vwire metal2 0.3 3.5 $y 0.4
    via 0.3 3.5 1 2
}

half 1 X OUTP INP
half -1 X OUTN INN

# ---------------------------------------------------------------- left only
set side 1
foreach {net k} {VRN 4 VRP 5} {
    set ym [my $net]
    hwire metal3 [inner_x $k] [expr {$md_x + 0.3}] $ym 0.2
    via [inner_x $k] $ym 3 4
    vwire metal4 [inner_x $k] $ym $height
    pin $net metal4 [expr {[inner_x $k] - 0.15}] [expr {$height - 0.4}] \
        [expr {[inner_x $k] + 0.15}] $height n
}

# MDAC control ports: PHSE and CLR to their buses, the rest to the top edge
foreach net {PHS PHSE PHA CLR L H} {
    set x [expr {$md_x + [mx $net]}]
    if {$net in $buses} {
        vwire metal4 $x $md_h [bus_y $net]
        via $x [bus_y $net] 4 5
    } else {
        vwire metal4 $x $md_h $height
        pin $net metal4 [expr {$x - 0.15}] [expr {$height - 0.4}] [expr {$x + 0.15}] $height n
    }
}

# buses across the whole cell, labelled at their left ends
foreach net $buses {
    hwire metal5 [outer_x 0] [expr {$width - [outer_x 0]}] [bus_y $net] 0.2
    if {[string match GND* $net]} { continue }
    pin $net metal5 [expr {[outer_x 0] - 0.2}] [expr {[bus_y $net] - 0.2}] \
        [expr {[outer_x 0] + 0.2}] [expr {[bus_y $net] + 0.2}] w
}

# ---------------------------------------------------------------- supply ports
pin VSS  metal1 0 0 $width 2.0 s
pin VDDA metal1 0 2.5 $width 4.5 s
set y [expr {[my VDDD]}]
rect metal1 $md_x [expr {$y - 0.5}] [expr {$md_x + 2.0}] [expr {$y + 0.5}]
pin VDDD metal1 $md_x [expr {$y - 0.5}] [expr {$md_x + 2.0}] [expr {$y + 0.5}] n

box 0 0 [format %.3f $width] [format %.3f $height]
puts "cell: $width x $height um"

# ---------------------------------------------------------------- write
# Only this cell: Magic writes loaded subcells back at the wrong scale.
save stage_core
quit -noprompt
