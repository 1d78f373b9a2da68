# -----------------------------------------------------------------------------
# mdac.tcl  Flip-around MDAC with its capacitor array
# -----------------------------------------------------------------------------
# Units are um, with the P half left of the axis.

# ---------------------------------------------------------------- bootstrapped switch cell
# Its ports are read from build/layout/bootswitch.mag, which its own script
# writes first.
load bootswitch -silent
select top cell
lassign [box values] bx1 by1 bx2 by2
set boot_w [expr {$bx2 - $bx1}]
set boot_h [expr {$by2 - $by1}]
foreach port {S G CK CKB VDDD} {
    findlabel $port
    lassign [box values] a b c d
    dict set boot_pin $port [expr {($b + $d) / 2.0 - $by1}]
}

load mdac -silent
select top cell
snap internal

# ---------------------------------------------------------------- channel order
# In the switch channel the input, X and F are kept from every switching
# track and from each other by a grounded track, or by spare tracks where
# those add less to them, and the port tracks (X, OUT, IN and the references)
# keep their heights. F keeps a spare track below its shield as well: F joins
# X through the amplification, and a grounded track at the minimum spacing
# along it lowered the feedback factor. Gate lines run next to the switch
# row, so that their drops stay short and never cross the input. The F
# switches are driven from a channel over the row instead, so that no F drop
# runs beside their gates.
set sw_rows {
    {XP XN}
    {}
    {FP FN}
    {}
    {VSS}
    {OUTP OUTN TBP TBN}
    {VSS}
    {TAP TAN}
    {}
    {}
    {INP INN}
    {VSS}
    {VRN}
    {VRP}
    {VSS}
    {DA DB DAB DBB}
    {VSS}
    {UAB UBB UA UB}
    {VSS}
    {GSP GSN}
    {VSS}
    {}
}
set gt_rows {
    {GFJ}
    {GFX}
}

# Logic tracks are 0.2 um wide and lie next to each other with no grounded
# track between them, because every logic net is charged from VDDD each
# cycle: a grounded neighbour on each side and a 0.42 um width would double
# that charge, and a taller channel would lengthen every drop across it.
# The drops of a gate's input and output run side by side, so inputs take
# the upper tracks and outputs the lower ones to keep those runs short.
# PHACB and PHAC take the lowest tracks, next to the NMOS row and the risers
# from XBFX, because the F-to-X switch must open within about 0.3 ns of PHA
# falling.
set lg_rows {
    {PHACB}
    {PHAC}
    {PHSB}
    {PHSEB HB}
    {DA}
    {UAB}
    {UBB DBB}
    {LB net3 net5 net6}
    {net1 net2 net4 net7}
    {DB}
    {DAB}
    {H}
    {L UA}
    {CLR}
    {PHA}
    {PHSE UB}
    {PHS}
}

# ---------------------------------------------------------------- floorplan
# The switch row needs two bootstrapped cells with their fan-out and six
# risers in each half.
set axis   [expr {max(51.0, ceil(13.8 + 2 * $boot_w))}]
set width  [expr {2 * $axis}]
set pitch  9.0

set y_row_low   9.0
set y_row_unit 17.0
set y_row_high 25.0

set sw_tracks [llength $sw_rows]
set lg_tracks [llength $lg_rows]
set track     0.7

set sw_base  32.3
set sw_top   [expr {$sw_base + $track * ($sw_tracks - 1)}]
set y_sw     [expr {$sw_top + 2.3}]
set y_tap    [expr {$y_sw + 1.95}]
set gt_base  [expr {$y_sw + 1.2}]
set vdda_lo  [expr {$y_sw + 2.6}]
set vdda_hi  [expr {$vdda_lo + 2.0}]
set boot_lo  [expr {$vdda_hi - 0.48}]
set vss_lo   [expr {$boot_lo + $boot_h - 0.48}]
set vss_hi   [expr {$vss_lo + 2.0}]
set y_n      [expr {$vss_hi + 1.4}]
set lg_base  [expr {$y_n + 1.6}]
set lg_top   [expr {$lg_base + $track * ($lg_tracks - 1)}]
set y_p      [expr {$lg_top + 1.9}]
set vddd_lo  [expr {$y_p + 1.35}]
set vddd_hi  [expr {$vddd_lo + 2.0}]
set height   $vddd_hi

# ---------------------------------------------------------------- drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer x1 x2 y wide} {
    rect $layer $x1 [expr {$y - $wide / 2.0}] $x2 [expr {$y + $wide / 2.0}]
}

proc vwire {layer x y1 y2 wide} {
    rect $layer [expr {$x - $wide / 2.0}] $y1 [expr {$x + $wide / 2.0}] $y2
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via stack from metal$low up to metal$high, with pads large enough for the
# minimum-area rules of the thin metals.
proc via {x y low high} {
    for {set k $low} {$k < $high} {incr k} {
        if {$k < 5} {
            square metal$k $x $y 0.42
            square metal[expr {$k + 1}] $x $y 0.42
            square via$k $x $y 0.3
        } else {
            square metal5 $x $y 1.64
            square metal6 $x $y 1.64
            square via5 $x $y 1.0
        }
    }
}

# ---------------------------------------------------------------- channels
# A channel holds one metal3 track per net, listed bottom up. A pin is a
# vertical drop from a terminal to its net's track.
proc pin {chan net kind x y} {
    global pins
    lappend pins($chan) [list $net $kind $x $y]
}

proc route {chan base rows edges {wide 0.42} {narrow {}}} {
    global pins track width
    set lo [dict create]
    set hi [dict create]
    foreach p $pins($chan) {
        lassign $p net kind x y
        if {![dict exists $lo $net] || $x < [dict get $lo $net]} { dict set lo $net $x }
        if {![dict exists $hi $net] || $x > [dict get $hi $net]} { dict set hi $net $x }
    }
    foreach {net side} $edges {
        if {$side in {left both}}  { dict set lo $net 0.0 }
        if {$side in {right both}} { dict set hi $net $width }
    }

    # tracks
    set k 0
    foreach nets $rows {
        set y [expr {$base + $track * $k}]
        set spans {}
        foreach net $nets {
            set x1 [dict get $lo $net]
            set x2 [dict get $hi $net]
            if {$x1 > 0} { set x1 [expr {$x1 - 0.2}] }
            if {$x2 < $width} { set x2 [expr {$x2 + 0.2}] }
            foreach span $spans {
                if {$x1 < [lindex $span 1] + 0.5 && [lindex $span 0] < $x2 + 0.5} {
                    error "$net overlaps another net on track $k of $chan"
                }
            }
            lappend spans [list $x1 $x2]
            hwire metal3 $x1 $x2 $y [expr {$net in $narrow ? 0.2 : $wide}]
            dict set ys $net $y
        }
        incr k
    }

    # On a narrow track, via pads closer than the metal3 spacing are joined
    # into one, so that no notch is left between them.
    set xs [dict create]
    foreach p $pins($chan) {
        lassign $p net kind x y
        if {$wide < 0.42 || $net in $narrow} { dict lappend xs $net $x }
    }
    dict for {net list} $xs {
        set list [lsort -real $list]
        for {set i 1} {$i < [llength $list]} {incr i} {
            set a [lindex $list [expr {$i - 1}]]
            set b [lindex $list $i]
            if {$b - $a < 0.63} { hwire metal3 $a $b [dict get $ys $net] 0.42 }
        }
    }

    # drops
    foreach p $pins($chan) {
        lassign $p net kind x y
        set ty [dict get $ys $net]
        switch $kind {
            m2 {
                vwire metal2 $x $y $ty 0.2
                via $x $ty 2 3
            }
            m4 {
                vwire metal4 $x $y $ty 0.3
                via $x $ty 3 4
            }
            m6 {
                vwire metal6 $x $y $ty 1.64
                via $x $ty 3 6
            }
        }
    }
    return $ys
}

# ---------------------------------------------------------------- transistors
# Each terminal leaves sideways on metal1 to x = centre -/+ 0.6 (drain, source;
# the drain can reach farther) and the gate from its pad on the channel side. Rail terminals run straight
# to the rail on metal1. The pad on the far side is lengthened to meet the
# metal1 minimum area.
proc mos {name type w cx cy flip dir chan rail drain gate source {reach 0.6} {gate_chan ""}} {
    box $cx $cy $cx $cy
    magic::gencell sg13g2::sg13_lv_${type}mos $name w $w l 0.13 nf 1 m 1 \
        guard 0 viagate 0 viasrc 0 viadrn 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set hw [expr {($x2 - $x1) / 2.0}]
    set hh [expr {($y2 - $y1) / 2.0}]
    move w ${hw}um
    move s ${hh}um
    if {$flip} { sideways }
    select clear

    set pad [expr {$hh - 0.15}]
    set side [expr {$flip ? -1 : 1}]
    foreach {net sign} [list $drain -1 $source 1] {
        set inner [expr {$cx + $sign * $side * 0.30}]
        set x [expr {$cx + $sign * $side * ($sign < 0 ? $reach : 0.6)}]
        set half [expr {max(0.1, ($w - 0.14) / 2.0)}]
        rect metal1 $inner [expr {$cy - $half}] [expr {$x + $sign * $side * 0.2}] [expr {$cy + $half}]
        if {$rail ne "" && $net eq [lindex $rail 0]} {
            vwire metal1 $x $cy [lindex $rail 1] 0.3
        } else {
            square metal1 $x $cy 0.42
            via $x $cy 1 2
            pin $chan $net m2 $x $cy
        }
    }

    set gy [expr {$cy + $dir * $pad}]
    set gv [expr {$gy + $dir * 0.45}]
    vwire metal1 $cx $gy $gv 0.26
    via $cx $gv 1 2
    if {$gate_chan eq ""} { set gate_chan $chan }
    pin $gate_chan $gate m2 $cx $gv
    set far [expr {$cy - $dir * ($pad - 0.08)}]
    vwire metal1 $cx $far [expr {$far - $dir * 0.36}] 0.26
}

# ---------------------------------------------------------------- capacitor array
# One row of eight units, P half mirrored into N half so that Cf, Cs_a and
# Cs_b each have their centroid on the axis. Dummy units fill the row ends and
# the rows above and below, which sit half a pitch aside so that every top
# plate lead leaves between two dummies.
set units {CSAP TAP FP CFP1 OUTP XP CFP2 OUTP XP CSBP TBP FP
           CSBN TBN FN CFN2 OUTN XN CFN1 OUTN XN CSAN TAN FN}

proc cap {name x y cover} {
    box [expr {$x - 3.5}] [expr {$y - 3.5}] [expr {$x - 3.5}] [expr {$y - 3.5}]
    magic::gencell sg13g2::cap_cmim $name w 5.8 l 5.8 ccov $cover
}

set k 0
foreach {name top bottom} $units {
    set x [expr {$axis + ($k - 3.5) * $pitch}]
    cap $name $x $y_row_unit 100
    dict set unit_x $name $x
    incr k
}

set dummies {}
foreach k {-1 8} {
    lappend dummies [list [expr {$axis + ($k - 3.5) * $pitch}] $y_row_unit]
}
for {set k -5} {$k <= 5} {incr k} {
    set x [expr {$axis + $k * $pitch}]
    lappend dummies [list $x $y_row_low] [list $x $y_row_high]
}
set k 0
foreach d $dummies {
    lassign $d x y
    cap CD$k $x $y 50
    incr k
}

# dummy plates form one ring on metal5
set ring_lo [expr {$axis - 5 * $pitch - 3.5}]
set ring_hi [expr {$axis + 5 * $pitch + 3.5}]
rect metal5 $ring_lo [expr {$y_row_low - 3.5}] $ring_hi [expr {$y_row_low + 3.5}]
rect metal5 $ring_lo [expr {$y_row_high - 3.5}] $ring_hi [expr {$y_row_high + 3.5}]
rect metal5 $ring_lo [expr {$y_row_low + 3.5}] [expr {$axis - 4.5 * $pitch + 3.5}] [expr {$y_row_high - 3.5}]
rect metal5 [expr {$axis + 4.5 * $pitch - 3.5}] [expr {$y_row_low + 3.5}] $ring_hi [expr {$y_row_high - 3.5}]

# dummy top plates to the ring, away from the leads
foreach sign {-1 1} {
    set xd [expr {$axis + $sign * 4.5 * $pitch}]
    set xv [expr {$axis + $sign * (4.5 * $pitch + 5.5)}]
    hwire metal6 $xd $xv $y_row_unit 1.64
    via $xv $y_row_unit 5 6
}
for {set k -5} {$k <= 5} {incr k} {
    set x [expr {$axis + $k * $pitch}]
    vwire metal5 $x [expr {$y_row_high + 3.5}] [expr {$y_row_high + 5.7}] 1.64
    vwire metal6 $x $y_row_high [expr {$y_row_high + 5.7}] 1.64
    via $x [expr {$y_row_high + 4.9}] 5 6
    vwire metal6 $x 1.5 $y_row_low 1.64
    via $x 1.5 5 6
}

# ring to the bottom VSS rail
rect metal5 $ring_lo 0.0 $ring_hi [expr {$y_row_low - 3.5}]
for {set k -5} {$k < 5} {incr k} {
    via [expr {$axis + ($k + 0.5) * $pitch}] 1.0 1 5
}

# ---------------------------------------------------------------- array leads
# Top plates leave on TopMetal1 between the upper dummies. Bottom plates
# leave on metal4 under the upper dummies, which shield them.
foreach {name top bottom} $units {
    pin sw $top m6 [dict get $unit_x $name] $y_row_unit
}
# Via4 keeps 0.81 um from the MIM, so every plate gets a tab toward the
# next unit, on the side away from the axis. The Cf plates get their own
# tabs too, not a shared strip, because the strip gave the two Cf units
# 0.2 fF more top-to-bottom wiring than the Cs units, a 0.4 % ratio error.
set tabs {}
foreach name {CSAP CFP1 CFP2 CSBP} net {FP XP XP FP} {
    lappend tabs $net [expr {[dict get $unit_x $name] - 3.95}]
}
foreach name {CSBN CFN2 CFN1 CSAN} net {FN XN XN FN} {
    lappend tabs $net [expr {[dict get $unit_x $name] + 3.95}]
}
foreach {net x} $tabs {
    square metal5 $x $y_row_unit 0.9
    square via4 $x $y_row_unit 0.3
    square metal4 $x $y_row_unit 0.42
    pin sw $net m4 $x $y_row_unit
}

# ---------------------------------------------------------------- switches
# P half as name, type, w, offset from the axis, drain, gate and source.
# The N half is drawn as its mirror image. MFXP sits next to the F join,
# inboard of every DAC switch, so that no DAC gate track runs under the X
# and F drops. Each such crossing would couple about 0.03 fF of a line that
# swings by VDDD onto X or F, and the residue would move with the decision.
set switches {
    MSAP n 1.0 -34.0 TAP  GSP INP
    MUAP p 1.0 -31.0 TAP  UAB VRP
    MDAP n 0.5 -28.0 TAP  DA  VRN
    MSOP n 2.0 -22.0 OUTP GSP INP
    MFXP n 0.6  -2.0 FP   GFX XP
    MSBP n 1.0 -10.0 TBP  GSP INP
    MUBP p 1.0  -7.0 TBP  UBB VRP
    MDBP n 0.5  -4.0 TBP  DB  VRN
}
set mirror {
    MSAP MSAN TAP TAN GSP GSN INP INN UAB DAB DA UA
    MSOP MSON OUTP OUTN MFXP MFXN FP FN XP XN
    MSBP MSBN TBP TBN UBB DBB DB UB
    MUAP MUAN MDAP MDAN MUBP MUBN MDBP MDBN
}
foreach {name type w x drain gate source} $switches {
    if {$gate in {GFJ GFX}} {
        set dir 1
        set gate_chan gt
    } else {
        set dir -1
        set gate_chan sw
    }
    mos $name $type $w [expr {$axis + $x}] $y_sw 0 $dir sw "" $drain $gate $source 0.6 $gate_chan
    set nx [expr {$axis - $x}]
    mos [string map $mirror $name] $type $w $nx $y_sw 1 $dir sw "" \
        [string map $mirror $drain] [string map $mirror $gate] [string map $mirror $source] \
        0.6 $gate_chan
}
mos MFJ n 0.15 $axis $y_sw 0 1 sw "" FP GFJ FN 0.6 gt

# DAC PMOS wells on VDDA
foreach x {-31.0 -7.0} {
    foreach xc [list [expr {$axis + $x}] [expr {$axis - $x}]] {
        rect nwell [expr {$xc - 1.3}] [expr {$y_sw - 1.1}] [expr {$xc + 1.3}] [expr {$vdda_lo + 0.85}]
        rect ntap [expr {$xc - 0.6}] [expr {$vdda_lo + 0.1}] [expr {$xc + 0.6}] [expr {$vdda_lo + 0.6}]
        rect ntapc [expr {$xc - 0.4}] [expr {$vdda_lo + 0.2}] [expr {$xc + 0.4}] [expr {$vdda_lo + 0.5}]
    }
}

# ---------------------------------------------------------------- logic
# PMOS row over the NMOS row, as name, w, drain, gate and source. The PHAC
# gates sit at the axis, right under the clock pins of XBFX, to keep PHAC and
# PHACB short. Long tracks there delayed the F-to-X switch's turn-off until
# after the next stage's comparators had latched and pulled OUT, X and F
# down with their kickback, and F kept that charge.
set p_row {
    MPPHS   0.6 PHSB  PHS   VDDD
    MPPHSE  0.6 PHSEB PHSE  VDDD
    MPLB    0.6 LB    L     VDDD
    MPDAB   0.6 DAB   LB    VDDD
    MPDAA   0.6 DAB   PHA   VDDD
    MPDA    0.6 DA    DAB   VDDD
    MPUAB   1.2 net3  L     VDDD
    MPUAA   1.2 net3  PHA   VDDD
    MPUAC   1.2 UAB   CLR   net3
    MPUA    0.6 UA    UAB   VDDD
    MPPACA  1.2 net1  PHA   VDDD
    MPPACB  1.2 PHACB CLR   net1
    MPPAC   0.6 PHAC  PHACB VDDD
    MPUBB   0.6 UBB   H     VDDD
    MPUBA   0.6 UBB   PHA   VDDD
    MPUB    0.6 UB    UBB   VDDD
    MPHB    0.6 HB    H     VDDD
    MPDBB   1.2 net6  HB    VDDD
    MPDBA   1.2 net6  PHA   VDDD
    MPDBC   1.2 DBB   CLR   net6
    MPDB    0.6 DB    DBB   VDDD
}
set n_row {
    MNPHS   0.3 PHSB  PHS   VSS
    MNPHSE  0.3 PHSEB PHSE  VSS
    MNLB    0.3 LB    L     VSS
    MNDAA   0.6 DAB   LB    net2
    MNDAB   0.6 net2  PHA   VSS
    MNDA    0.3 DA    DAB   VSS
    MNUAA   0.6 UAB   L     net4
    MNUAB   0.6 net4  PHA   VSS
    MNUAC   0.3 UAB   CLR   VSS
    MNUA    0.3 UA    UAB   VSS
    MNPACA  0.3 PHACB PHA   VSS
    MNPACB  0.3 PHACB CLR   VSS
    MNPAC   0.3 PHAC  PHACB VSS
    MNUBA   0.6 UBB   H     net5
    MNUBB   0.6 net5  PHA   VSS
    MNUB    0.3 UB    UBB   VSS
    MNHB    0.3 HB    H     VSS
    MNDBA   0.6 DBB   HB    net7
    MNDBB   0.6 net7  PHA   VSS
    MNDBC   0.3 DBB   CLR   VSS
    MNDB    0.3 DB    DBB   VSS
}
set column 3.6
set x0 [expr {$axis - 10 * $column - $column / 4.0}]

# The PHS inverter's drains leave farther out, away from its own input, and
# so does the PHAC inverter's PMOS drain, whose drop runs the channel's height.
set reach {MPPHS 1.4 MNPHS 1.0 MPPAC 1.2}
set k 0
foreach {name w drain gate source} $p_row {
    set r [expr {[dict exists $reach $name] ? [dict get $reach $name] : 0.6}]
    mos $name p $w [expr {$x0 + $k * $column}] $y_p 0 -1 lg [list VDDD $vddd_hi] $drain $gate $source $r
    incr k
}
set k 0
foreach {name w drain gate source} $n_row {
    set r [expr {[dict exists $reach $name] ? [dict get $reach $name] : 0.6}]
    mos $name n $w [expr {$x0 + $k * $column + $column / 2.0}] $y_n 0 1 lg [list VSS $vss_lo] $drain $gate $source $r
    incr k
}

# logic well and taps
rect nwell [expr {$x0 - 1.5}] [expr {$y_p - 1.1}] [expr {$x0 + 20 * $column + 1.5}] $vddd_hi
rect ntap [expr {$x0 - 1.0}] [expr {$vddd_lo + 0.5}] [expr {$x0 + 20 * $column + 1.0}] [expr {$vddd_lo + 1.5}]
rect ntapc [expr {$x0 - 0.8}] [expr {$vddd_lo + 0.8}] [expr {$x0 + 20 * $column + 0.8}] [expr {$vddd_lo + 1.2}]

# ---------------------------------------------------------------- rails
hwire metal1 0 $width 1.0 2.0
hwire metal1 0 $width 3.5 2.0
hwire metal1 0 $width [expr {($vdda_lo + $vdda_hi) / 2.0}] 2.0
hwire metal1 0 $width [expr {($vss_lo + $vss_hi) / 2.0}] 2.0
hwire metal1 0 $width [expr {($vddd_lo + $vddd_hi) / 2.0}] 2.0

foreach y [list 1.0 [expr {$vss_lo + 1.4}]] {
    rect ptap 1.0 [expr {$y - 0.3}] [expr {$width - 1.0}] [expr {$y + 0.3}]
    rect ptapc 1.2 [expr {$y - 0.15}] [expr {$width - 1.2}] [expr {$y + 0.15}]
}

# Substrate ties over the switch row, broken at the VDDA wells, keep every
# switch within the 20 um latch-up distance.
hwire metal1 0 $width $y_tap 0.5
set cuts [list 0.0]
foreach x {-31.0 -7.0 7.0 31.0} {
    lappend cuts [expr {$axis + $x - 1.6}] [expr {$axis + $x + 1.6}]
}
lappend cuts $width
foreach {a b} $cuts {
    rect ptap [expr {$a + 1.0}] [expr {$y_tap - 0.25}] [expr {$b - 1.0}] [expr {$y_tap + 0.25}]
    rect ptapc [expr {$a + 1.15}] [expr {$y_tap - 0.15}] [expr {$b - 1.15}] [expr {$y_tap + 0.15}]
}

# VDDA up both sides on metal4 to the rail under the bootstrapped cells
foreach x [list 2.2 [expr {$width - 2.2}]] {
    vwire metal4 $x 3.5 [expr {($vdda_lo + $vdda_hi) / 2.0}] 0.3
    via $x 3.5 1 4
    via $x [expr {($vdda_lo + $vdda_hi) / 2.0}] 1 4
}

# VSS up both sides on metal4, through both channels
foreach x [list 1.0 [expr {$width - 1.0}]] {
    vwire metal4 $x 0.4 [expr {$lg_top + 0.21}] 0.6
    via $x 1.0 1 4
    via $x [expr {($vss_lo + $vss_hi) / 2.0}] 1 4
    via $x $y_tap 1 4
}

# ---------------------------------------------------------------- bootstrapped switches
# The cells are turned upside down so that their VDDA and VSS rails merge
# with the rails under and over them. Ports leave on metal2 and rise or drop
# on metal4 beside the cell, the N half mirrored.
set boot_x1 1.8
set boot_x2 [expr {$boot_x1 + $boot_w + 8.0}]
set boot_vddd [expr {$boot_lo + $boot_h - [dict get $boot_pin VDDD]}]

proc boot {name x side ck ckb source gate {gate_chan sw}} {
    global boot_lo boot_w boot_h boot_pin vss_lo vss_hi lg_top
    box $x $boot_lo $x $boot_lo
    getcell bootswitch
    identify $name
    select cell $name
    upsidedown
    if {$side < 0} { sideways }
    select clear

    set edge [expr {$side > 0 ? $x + $boot_w : $x}]
    set inner [expr {$edge - $side * 0.3}]
    set y_gate [expr {$boot_lo + $boot_h - [dict get $boot_pin G]}]
    set y_via [expr {$y_gate + 0.5}]
    foreach {port net step chan} [list S $source 0.7 sw G $gate 1.5 $gate_chan CK $ck 2.3 lg CKB $ckb 3.9 lg] {
        set y [expr {$boot_lo + $boot_h - [dict get $boot_pin $port]}]
        set xr [expr {$edge + $side * $step}]
        if {$port eq "CKB"} {
            # Drop two microns right at the pin, so that the complement does not
            # run beside the clock lead just above it.
            set xj [expr {$edge - $side * 0.05}]
            hwire metal2 $inner [expr {$xj + $side * 0.15}] $y 0.24
            vwire metal2 $xj [expr {$y + 0.12}] [expr {$y - 2.0}] 0.3
            set y [expr {$y - 2.0}]
            set inner [expr {$xj - $side * 0.15}]
        }
        hwire metal2 $inner [expr {$xr + $side * 0.12}] $y 0.24
        if {$port ne "S"} {
            vwire metal2 $xr $y $y_via 0.42
            set y $y_via
        }
        via $xr $y 2 4
        pin $chan $net m4 $xr $y
    }

    # grounded riser between the clock and its complement
    set xs [expr {$edge + $side * 3.1}]
    vwire metal4 $xs [expr {$boot_lo + 2.0}] $lg_top 0.3
    via $xs [expr {($vss_lo + $vss_hi) / 2.0}] 1 4
}

boot XBSP $boot_x1 1 PHS PHSB INP GSP
boot XBFJ $boot_x2 1 PHSE PHSEB VRN GFJ gt
boot XBFX [expr {$width - $boot_x2 - $boot_w}] -1 PHAC PHACB VRN GFX gt
boot XBSN [expr {$width - $boot_x1 - $boot_w}] -1 PHS PHSB INN GSN

# VDDD of the cells joined and taken up to the top rail
hwire metal1 $boot_x1 [expr {$width - $boot_x1}] $boot_vddd 0.48
foreach x [list $boot_x2 [expr {$width - $boot_x2}]] {
    vwire metal4 $x $boot_vddd [expr {($vddd_lo + $vddd_hi) / 2.0}] 0.3
    via $x $boot_vddd 1 4
    via $x [expr {($vddd_lo + $vddd_hi) / 2.0}] 1 4
}

# ---------------------------------------------------------------- links between channels
# Gate drives of the DAC switches come down from the logic on metal4,
# between the two bootstrapped cells of each half.
set k 0
foreach {net mate} {UAB DAB DA UA UBB DBB DB UB} {
    set x [expr {$boot_x1 + $boot_w + 4.8 + 0.8 * $k}]
    foreach {n xx} [list $net $x $mate [expr {$width - $x}]] {
        pin lg $n m4 $xx $y_sw
        pin sw $n m4 $xx $y_sw
    }
    incr k
}

# Logic inputs enter at the top edge on metal4.
set inputs {PHS -44.0 PHSE -43.2 PHA -42.4 CLR -41.6 L -40.8 H -40.0}
foreach {net x} $inputs {
    pin lg $net m4 [expr {$axis + $x}] $height
}

# ---------------------------------------------------------------- routing
set sw_y [route sw $sw_base $sw_rows \
    {XP left OUTP left INP left VRP left VRN left XN right OUTN right INN right VSS both} \
    0.42 {DA DB DAB DBB UAB UBB UA UB GSP GSN}]
set lg_y [route lg $lg_base $lg_rows {} 0.2]
route gt $gt_base $gt_rows {}

# Balance stub: without it Cs_a's lead sees about 0.11 fF less of F than
# Cs_b's, and the Cf pair sees as much more than the two Cs units together.
# The metal4 stub from the TA track laid along the F track makes up that
# coupling, so that both Cs units and the Cf pair carry the same wiring in
# parallel and neither the gain nor unit A's DAC step is off.
set trim_len 2.6
foreach {sign ta f} {-1 TAP FP 1 TAN FN} {
    set x [expr {$axis + $sign * 33.0}]
    set y_ta [dict get $sw_y $ta]
    set y_f [dict get $sw_y $f]
    via $x $y_ta 3 4
    vwire metal4 $x $y_f $y_ta 0.3
    hwire metal4 $x [expr {$x - $sign * $trim_len}] $y_f 0.3
}

# Under each switch the gate drop is short, so a grounded metal2 line takes
# its place between the drain and source drops, from shield track to shield
# track. The F joining switch goes without, because both its sides are F.
set sw_vss {}
set k 0
foreach nets $sw_rows {
    if {$nets eq "VSS"} { lappend sw_vss [expr {$sw_base + $track * $k}] }
    incr k
}
set sw_list {}
foreach {name type w x drain gate source} $switches {
    lappend sw_list [expr {$axis + $x}] $drain $gate $source
    lappend sw_list [expr {$axis - $x}] [string map $mirror $drain] \
        [string map $mirror $gate] [string map $mirror $source]
}
foreach {x drain gate source} $sw_list {
    # The F-to-X switch has none: it joins its two sides through the whole
    # amplification, and the line would only load X and F.
    if {$drain in {FP FN}} { continue }
    set low [expr {max([dict get $sw_y $drain], [dict get $sw_y $source])}]
    set high [expr {[dict exists $sw_y $gate] ? [dict get $sw_y $gate] : $y_sw}]
    set y1 ""
    set y2 ""
    foreach y $sw_vss {
        if {$y > $low && $y1 eq ""} { set y1 $y }
        if {$y < $high} { set y2 $y }
    }
    if {$y1 eq "" || $y2 <= $y1} { continue }
    if {![dict exists $sw_y $gate]} {
        # The gate is reached from above, so the line runs on up to the device.
        vwire metal2 $x $y2 $y_sw 0.2
    }
    vwire metal2 $x $y1 $y2 0.2
    via $x $y1 2 3
    via $x $y2 2 3
}

# shield tracks of the switch channel tied to the VSS risers at both ends
foreach y $sw_vss {
    foreach x [list 1.0 [expr {$width - 1.0}]] {
        via $x $y 3 4
    }
}

# ---------------------------------------------------------------- ports
proc port_label {name layer x1 y1 x2 y2 side} {
    box $x1 $y1 $x2 $y2
    label $name $side $layer
    port make
}

foreach net {XP OUTP INP VRP VRN} {
    set y [dict get $sw_y $net]
    port_label $net metal3 0 [expr {$y - 0.1}] 0.4 [expr {$y + 0.1}] w
}
foreach net {XN OUTN INN} {
    set y [dict get $sw_y $net]
    port_label $net metal3 [expr {$width - 0.4}] [expr {$y - 0.1}] $width [expr {$y + 0.1}] e
}
foreach {net x} $inputs {
    set x [expr {$axis + $x}]
    port_label $net metal4 [expr {$x - 0.15}] [expr {$height - 0.4}] [expr {$x + 0.15}] $height n
}
port_label VSS  metal1 0 0 $width 2.0 s
port_label VDDA metal1 0 2.5 $width 4.5 s
port_label VDDD metal1 0 $vddd_lo $width $vddd_hi n

box 0 0 $width $height
puts "cell: $width x $height um"

# The bootstrapped cell and its devices are left as their own script wrote
# them, because Magic writes them back at the wrong scale after this load.
set theirs [concat bootswitch [cellname list children bootswitch]]
set ours {}
foreach cell [cellname list allcells] {
    if {$cell ni $theirs && $cell ne "(UNNAMED)"} { lappend ours $cell }
}
writeall force {*}$ours
quit -noprompt
