# ---------------------------------------------------------------------------
# sar8_comparator.tcl   Magic layout generator of the StrongARM comparator
# ---------------------------------------------------------------------------
# Run from the repository root:
#
#   magic -dnull -noconsole \
#         -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/sky130/sar8_comparator.tcl
#
# Writes build/layout/sky130/sar8_comparator.mag and .gds: one flat cell,
# no subcells, every device painted here. Device sizes come from
# params/sky130.param through the project's package; none is written in
# this file. A missing or malformed parameter stops the script with exit
# status 1 before anything is drawn.
#
# Floorplan, bottom to top (rows are symmetric about x = 0 except the
# NOR pull-up stack, and MVN and MVP, which sit on the right):
#
#   substrate ring of p+ taps (VSS rail on its bottom side)
#     MT        tail row over VSS row, gate horizontal, CLK at both ends
#     M1 | M2   [xn  |INP |tail|INN |xp  ]      pads below
#     M3 | M4   [latn|latp|xn]  [xp|latn|latp]  pads above
#               latch crossing, three met1 tracks
#     MBN1|MBN2 [OUTP|latn|VSS |latp|OUTN]
#     MNA | MNB [validb|OUTP|VSS|OUTN|validb]   MVN [VALID|validb|VSS]
#   n-well with a ring of n+ taps (VDD rail on its top side)
#     MPA - MPB [VDD |OUTP|nor |OUTN|validb]    MVP [VALID|validb|VDD]
#     MBP1|MBP2 [OUTP|latn|VDD |latp|OUTN]
#     MR3 | MR4 [xn  |CLK |VDD |CLK |xp  ]
#     MR1 | MR2 [latn|CLK |VDD |CLK |latp]
#     M5 | M6   [latn|latp|VDD |latn|latp]
#
# Wiring: li1 inside devices, along the tail and xn/xp columns and to
# the rings; met1 horizontal stubs; met2 vertical buses beside the core
# at x = -B(i) (left) and +B(i) (right):
#
#   bus      0      1      2       3      4     5
#   left     xn     latn   latpg   OUTP   CLK   validb
#   right    xp     latp   latng   OUTN   CLK   validb
#
# latpg and latng carry the cross-coupled gates (M3 M5, M4 M6). They
# meet latp and latn in an X across the core, where each net runs on
# the lower track on its own side of the axis and on the upper track on
# the other. VALID has its own bus over the drains of MVN and MVP.
#
# Any difference between the capacitance of latn and latp, or of xn and
# xp, is offset. The wiring of each of these nets is therefore the
# mirror image of its partner's, and CLK is routed on both sides. The
# left validb bus, with a dummy stub at MPB's height, gives both halves
# the same validb wiring. The layout is still not symmetric in these
# places.
#
#   X at the axis      latn climbs on one met2 jog on the axis, latp
#                      passes under it between two met2 jogs
#   NOR pull-up stack  MPA's source is VDD, MPB's drain is validb
#   MVN, MVP           beyond the right validb bus, with the VALID bus
#   rings              wider on the right, around MVN and MVP
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Setup
# ---------------------------------------------------------------------------

set script_dir [file dirname [file normalize [info script]]]
set repo       [file dirname [file dirname $script_dir]]
set cell       sar8_comparator
set out_dir    [file join $repo build layout sky130]

lappend auto_path $repo

# Stop with a clear message and a non-zero status (Magic would otherwise
# stay at its prompt)
proc fail {message} {
    puts stderr "sar8_comparator.tcl: $message"
    exit 1
}

if {[catch {package require shoal} err]} {
    fail "cannot load the shoal package from $repo: $err"
}
if {[catch {set params [shoal::params::read sky130]} err]} {
    fail $err
}

# One size in nm from a parameter in um; sizes must sit on the 5 nm grid
proc size_nm {name} {
    global params
    if {[catch {set um [shoal::params::lookup $params $name]} err]} {
        fail $err
    }
    set nm [expr {round($um * 1000.0)}]
    if {$nm <= 0 || $nm % 5 != 0 || abs($nm - $um * 1000.0) > 1e-6} {
        fail "parameter '$name' = $um um is not a positive multiple of 5 nm"
    }
    return $nm
}

# Device sizes (nm)
set W(tail)   [size_nm cmp_tail_w]  ;  set L(tail)   [size_nm cmp_tail_l]
set W(pair)   [size_nm cmp_pair_w]  ;  set L(pair)   [size_nm cmp_pair_l]
set W(latn)   [size_nm cmp_latn_w]  ;  set L(latn)   [size_nm cmp_latn_l]
set W(latp)   [size_nm cmp_latp_w]  ;  set L(latp)   [size_nm cmp_latp_l]
set W(rst)    [size_nm cmp_rst_w]   ;  set L(rst)    [size_nm cmp_rst_l]
set W(invn)   [size_nm cmp_invn_w]  ;  set L(logic)  [size_nm cmp_logic_l]
set W(invp)   [size_nm cmp_invp_w]
set W(norn)   [size_nm cmp_norn_w]
set W(norp)   [size_nm cmp_norp_w]

foreach key [lsort [array names W]] {
    if {$W($key) < 420} {
        fail "width $key = $W($key) nm is under the 420 nm the devices allow"
    }
}

# ---------------------------------------------------------------------------
# Rules and pitches (nm)
# ---------------------------------------------------------------------------
# A contact column is 170 wide, 60 from its gate and 60 inside the diff.
# Gate pads sit 280 beyond the diff: pc to pdiff >= 235, and their li
# stays 170 from the li of the columns.

set CT            170   ;# licon and mcon size
set HC             85   ;# half of it
set CT_GATE        60   ;# licon to gate
set CT_DIFF        60   ;# diff and tap around a licon
set SD            290   ;# contacted source or drain: 60 + 170 + 60
set LI_END         80   ;# li past a licon, along the column
set GATE_END      130   ;# poly past the diff
set PAD_GAP       280   ;# diff edge to poly contact
set PAD_POLY_X     50   ;# poly around a poly contact, across the gate
set PAD_POLY_Y     80   ;# poly around a poly contact, along the gate
set PAD_M1_X       60   ;# met1 around the pad's mcon, across the gate
set PAD_M1_Y       30   ;# met1 around the pad's mcon, along the gate
set PAD_CLEAR     340   ;# pad centre to a middle column running through
set M1_HALF       130   ;# half height of a met1 stub
set M1_END        145   ;# met1 past an mcon centre at a stub's end
set M1_SPACE      140   ;# met1 spacing
set V1            260   ;# Magic's via1: the cut and 55 of metal around
set V1_M_END       30   ;# more metal past a via1 along its wire
set BUS_CLEAR     500   ;# widest core column to bus 0
set BUS_PITCH     500   ;# met2 bus pitch
set TAP           290   ;# width of a ring's tap: 60 + 170 + 60
set TAP_CT_END    400   ;# tap corner to the end of a contact row
set RING_GAP      400   ;# ring tap to any device diff
set RING_MARGIN   400   ;# outer bus metal to the ring tap
set ROW_GAP       900   ;# diff top of a row (pads above) to the next diff
set PAIR_GAP      700   ;# MT's diff to the pair's (pads between)
set LAT_GAP       600   ;# pair's diff to M3 | M4's
set CROSS_GAP     800   ;# M3 | M4's diff top to the first crossing track
set CROSS_PITCH   450   ;# crossing tracks, and the last one to MBN's diff
set CROSS_JOG     460   ;# axis to latp's met2 jogs, least for met1 spacing
set VALID_GAP     600   ;# validb bus to the VALID column
set RING_TOP      850   ;# last diff top (pads above) to the ring's tap
set NW_TAP        250   ;# n-well past the n-tap ring
set NW_PTAP       400   ;# p-tap ring to the n-well edge

# Half of a length, kept on the 5 nm grid (rounded down)
proc half {v} { return [expr {($v / 10) * 5}] }

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------
# Coordinates are nm. A transform maps a device's frame to the cell:
# R0 as is, MX mirrored about x = 0, SW x and y exchanged (horizontal
# gate).

set XF R0

proc um {nm} { return [format "%.3fum" [expr {$nm / 1000.0}]] }

proc xf_rect {x1 y1 x2 y2} {
    switch $::XF {
        R0 { return [list $x1 $y1 $x2 $y2] }
        MX { return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2] }
        SW { return [list $y1 $x1 $y2 $x2] }
    }
}

proc xf_point {x y} {
    switch $::XF {
        R0 { return [list $x $y] }
        MX { return [list [expr {-$x}] $y] }
        SW { return [list $y $x] }
    }
}

proc rect {layer x1 y1 x2 y2} {
    lassign [xf_rect [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                     [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] a b c d
    box values [um $a] [um $b] [um $c] [um $d]
    paint $layer
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# strip XF KIND XC Y0 W L NCOLS PADS
#   NCOLS contact columns on one diff, a gate between each two; XC is the
#   strip's centre and Y0 its diff's bottom edge, in the device's frame.
#   PADS gives, gate by gate, where its poly contact goes: t (above),
#   b (below), tb (both). In a strip of three columns the middle column
#   may run on through the pad rows, so both pads keep PAD_CLEAR from
#   it, the right one the exact mirror of the left.
#   Returns, in the cell's frame, a dict: cols (column x), pads (pad
#   centre points, in the order drawn), y0, top, mid (in the device's
#   frame).

proc strip {xf kind xc y0 w l ncols pads} {
    global CT HC CT_GATE CT_DIFF SD LI_END GATE_END PAD_GAP PAD_CLEAR
    global PAD_POLY_X PAD_POLY_Y PAD_M1_X PAD_M1_Y
    set ::XF $xf
    set pitch [expr {$SD + $l}]
    set c0    [expr {$xc - [half [expr {($ncols - 1) * $pitch}]]}]
    set cols  {}
    for {set i 0} {$i < $ncols} {incr i} {
        lappend cols [expr {$c0 + $i * $pitch}]
    }
    set diff  [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cont  [expr {$kind eq "n" ? "ndc"   : "pdc"}]
    set top   [expr {$y0 + $w}]

    # Diffusion, li columns, contacts
    rect $diff [expr {$c0 - $HC - $CT_DIFF}] $y0 \
               [expr {[lindex $cols end] + $HC + $CT_DIFF}] $top
    foreach c $cols {
        rect li    [expr {$c - $HC}] [expr {$y0 + $CT_DIFF - $LI_END}] \
                   [expr {$c + $HC}] [expr {$top - $CT_DIFF + $LI_END}]
        rect $cont [expr {$c - $HC}] [expr {$y0 + $CT_DIFF}] \
                   [expr {$c + $HC}] [expr {$top - $CT_DIFF}]
    }

    # Gates and their pads
    set pad_points {}
    for {set g 0} {$g < $ncols - 1} {incr g} {
        set gl  [expr {[lindex $cols $g] + $HC + $CT_GATE}]
        set gr  [expr {$gl + $l}]
        set gy1 [expr {$y0 - $GATE_END}]
        set gy2 [expr {$top + $GATE_END}]
        set px  [expr {$gl + [half $l]}]
        if {$ncols == 3} {
            set left [expr {min($c0 + $HC + $CT_GATE + [half $l], $xc - $PAD_CLEAR)}]
            set px   [expr {$g == 0 ? $left : 2 * $xc - $left}]
        }
        foreach side {t b} {
            if {[string first $side [lindex $pads $g]] < 0} { continue }
            if {$side eq "t"} {
                set pc1 [expr {$top + $PAD_GAP}]
                set pc2 [expr {$pc1 + $CT}]
                set gy2 [expr {$pc2 + $PAD_POLY_Y}]
            } else {
                set pc2 [expr {$y0 - $PAD_GAP}]
                set pc1 [expr {$pc2 - $CT}]
                set gy1 [expr {$pc1 - $PAD_POLY_Y}]
            }
            rect poly [expr {$px - $HC - $PAD_POLY_X}] [expr {$pc1 - $PAD_POLY_Y}] \
                      [expr {$px + $HC + $PAD_POLY_X}] [expr {$pc2 + $PAD_POLY_Y}]
            rect li   [expr {$px - $HC}] [expr {$pc1 - $LI_END}] \
                      [expr {$px + $HC}] [expr {$pc2 + $LI_END}]
            rect pc   [expr {$px - $HC}] $pc1 [expr {$px + $HC}] $pc2
            rect mcon [expr {$px - $HC}] $pc1 [expr {$px + $HC}] $pc2
            rect m1   [expr {$px - $HC - $PAD_M1_X}] [expr {$pc1 - $PAD_M1_Y}] \
                      [expr {$px + $HC + $PAD_M1_X}] [expr {$pc2 + $PAD_M1_Y}]
            lappend pad_points [xf_point $px [expr {($pc1 + $pc2) / 2}]]
        }
        rect poly $gl $gy1 $gr $gy2
    }

    set out_cols {}
    foreach c $cols { lappend out_cols [lindex [xf_point $c 0] 0] }
    set ::XF R0
    return [dict create cols $out_cols pads $pad_points \
                        y0 $y0 top $top mid [expr {$y0 + [half $w]}]]
}

proc col {dev i} { return [lindex [dict get $dev cols] $i] }
proc pad {dev i} { return [lindex [dict get $dev pads] $i] }
proc bot {dev}   { return [dict get $dev y0] }
proc top {dev}   { return [dict get $dev top] }
proc mid {dev}   { return [dict get $dev mid] }

# ---------------------------------------------------------------------------
# Wiring primitives
# ---------------------------------------------------------------------------

# met1 stub at height Y from X1 to X2, covering an mcon at either end
proc m1h {y x1 x2} {
    global M1_HALF M1_END
    rect m1 [expr {min($x1, $x2) - $M1_END}] [expr {$y - $M1_HALF}] \
            [expr {max($x1, $x2) + $M1_END}] [expr {$y + $M1_HALF}]
}

# mcon on an li column
proc mcon_at {x y} {
    global HC
    rect mcon [expr {$x - $HC}] [expr {$y - $HC}] [expr {$x + $HC}] [expr {$y + $HC}]
}

# via1 with its met1 and met2 landings
proc via_at {x y} {
    global V1 V1_M_END
    set h [expr {$V1 / 2}]
    set e [expr {$h + $V1_M_END}]
    rect m1   [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
    rect m2   [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# met2 jog at X from Y1 to Y2, between two via1 landings
proc m2v {x y1 y2} {
    global V1 V1_M_END
    set h [expr {$V1 / 2}]
    set e [expr {$h + $V1_M_END}]
    rect m2 [expr {$x - $h}] [expr {min($y1, $y2) - $e}] \
            [expr {$x + $h}] [expr {max($y1, $y2) + $e}]
}

# A connection to a bus; the buses and their vias are drawn at the end
array set bus_span {}
array set bus_vias {}
proc bus_via {name x y} {
    global bus_vias
    lappend bus_vias($name) $y
    bus_reach $name $x $y
}

# A bus run on to height Y, with no via there
proc bus_reach {name x y} {
    global bus_span
    if {![info exists bus_span($name)]} {
        set bus_span($name) [list $x $y $y]
    } else {
        lassign $bus_span($name) bx y1 y2
        set bus_span($name) [list $bx [expr {min($y1, $y)}] [expr {max($y2, $y)}]]
    }
}

# A source or drain column joined to a bus at height Y
proc col_to_bus {x y name bx} {
    mcon_at $x $y
    m1h $y $x $bx
    bus_via $name $bx $y
}

# A gate pad joined to a bus
proc pad_to_bus {point name bx} {
    lassign $point x y
    m1h $y $x $bx
    bus_via $name $bx $y
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

file mkdir $out_dir
file delete -force [file join $out_dir $cell.mag] [file join $out_dir $cell.gds]
load $cell -silent
drc off
units internal
snap internal
box values 0 0 0 0

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# y = 0 is the outer bottom edge of the substrate ring. pr_* and nr_*
# are the inner edges of the substrate ring and of the n-tap ring.

set pr_y1     $TAP

# MT: horizontal gate on the axis; VSS row below, tail row above
set y         [expr {$pr_y1 + $RING_GAP}]
set MT        [strip SW n [expr {$y + $SD / 2 + [half [expr {$SD + $L(tail)}]]}] \
                          [expr {-[half $W(tail)]}] $W(tail) $L(tail) 2 {tb}]
set mt_top    [expr {$y + 2 * $SD + $L(tail)}]
set mt_vss    [expr {$y + $CT_DIFF}]                ;# VSS row contact, bottom
set mt_tail   [expr {$mt_top - $CT_DIFF - $CT}]     ;# tail row contact, bottom

# M1 | M2: common-source strip, pads below
set y         [expr {$mt_top + $PAIR_GAP}]
set PAIR      [strip R0 n 0 $y $W(pair) $L(pair) 3 {b b}]
set xa        [col $PAIR 0]                         ;# xn column

# M3 | M4: mirrored single devices, source column over the pair's drain
set y         [expr {[top $PAIR] + $LAT_GAP}]
set p_lat     [expr {$SD + $L(latn)}]
set x_m3      [expr {$xa - $p_lat + [half $p_lat]}]
set M3        [strip R0 n $x_m3 $y $W(latn) $L(latn) 2 {t}]
set M4        [strip MX n $x_m3 $y $W(latn) $L(latn) 2 {t}]

# Crossing tracks of the latch (met1), above the pads of M3 | M4
set y_cross_a [expr {[top $M3] + $CROSS_GAP}]
set y_cross_m [expr {$y_cross_a + $CROSS_PITCH}]
set y_cross_b [expr {$y_cross_m + $CROSS_PITCH}]

# MBN1 | MBN2, then MNA | MNB
set y         [expr {$y_cross_b + $CROSS_PITCH}]
set INVN      [strip R0 n 0 $y $W(invn) $L(logic) 3 {t t}]
set y         [expr {[top $INVN] + $ROW_GAP}]
set NORN      [strip R0 n 0 $y $W(norn) $L(logic) 3 {t t}]

# Buses, from the widest column of the core outwards
set core_x 0
foreach dev [list $PAIR $M3 $INVN $NORN] {
    foreach c [dict get $dev cols] { set core_x [expr {max($core_x, abs($c))}] }
}
for {set i 0} {$i <= 5} {incr i} {
    set B($i) [expr {$core_x + $BUS_CLEAR + $i * $BUS_PITCH}]
}

# MVN beside MNB, its VALID column under the VALID bus
set p_logic   [expr {$SD + $L(logic)}]
set x_valid   [expr {$B(5) + $VALID_GAP}]
set x_mv      [expr {$x_valid + [half $p_logic]}]
set MVN       [strip R0 n $x_mv [bot $NORN] $W(invn) $L(logic) 2 {t}]

# Ring boxes and the n-well
set pr_x1     [expr {-($B(5) + $V1 / 2 + $RING_MARGIN)}]
set pr_x2     [expr {max([col $MVN 1] + $HC + $CT_DIFF + $RING_GAP,
                         $B(5) + $V1 / 2 + $RING_MARGIN)}]
set pr_y2     [expr {max([top $NORN], [top $MVN]) + $RING_TOP}]
set nw_y1     [expr {$pr_y2 + $TAP + $NW_PTAP}]
set nr_x1     $pr_x1
set nr_x2     $pr_x2
set nr_y1     [expr {$nw_y1 + $NW_TAP + $TAP}]

# MPA - MPB with MVP beside it, then MBP1 | MBP2, MR3 | MR4, MR1 | MR2,
# M5 | M6
set y         [expr {$nr_y1 + $RING_GAP}]
set NORP      [strip R0 p 0     $y $W(norp) $L(logic) 3 {t t}]
set MVP       [strip R0 p $x_mv $y $W(invp) $L(logic) 2 {t}]
set y         [expr {max([top $NORP], [top $MVP]) + $ROW_GAP}]
set INVP      [strip R0 p 0 $y $W(invp) $L(logic) 3 {t t}]
set y         [expr {[top $INVP] + $ROW_GAP}]
set RST34     [strip R0 p 0 $y $W(rst)  $L(rst)   3 {t t}]
set y         [expr {[top $RST34] + $ROW_GAP}]
set RST12     [strip R0 p 0 $y $W(rst)  $L(rst)   3 {t t}]
set y         [expr {[top $RST12] + $ROW_GAP}]
set LATP      [strip R0 p 0 $y $W(latp) $L(latp)  3 {t t}]
set nr_y2     [expr {[top $LATP] + $RING_TOP}]

# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------
# X1 Y1 X2 Y2 are a ring's inner edges. tap_ring draws four tap strips,
# with a contact row along each side; li_ring a closed li ring over the
# contact rows.

proc tap_ring {tap cont x1 y1 x2 y2} {
    global TAP CT CT_DIFF TAP_CT_END
    set o1x [expr {$x1 - $TAP}]  ;  set o1y [expr {$y1 - $TAP}]
    set o2x [expr {$x2 + $TAP}]  ;  set o2y [expr {$y2 + $TAP}]
    set in  [expr {$TAP - $CT_DIFF - $CT}]
    set e   $TAP_CT_END
    rect $tap  $o1x $o1y $o2x $y1
    rect $tap  $o1x $y2  $o2x $o2y
    rect $tap  $o1x $y1  $x1  $y2
    rect $tap  $x2  $y1  $o2x $y2
    rect $cont [expr {$o1x + $e}] [expr {$o1y + $CT_DIFF}] [expr {$o2x - $e}] [expr {$y1 - $in}]
    rect $cont [expr {$o1x + $e}] [expr {$y2 + $in}]       [expr {$o2x - $e}] [expr {$o2y - $CT_DIFF}]
    rect $cont [expr {$o1x + $CT_DIFF}] [expr {$o1y + $e}] [expr {$x1 - $in}] [expr {$o2y - $e}]
    rect $cont [expr {$x2 + $in}] [expr {$o1y + $e}] [expr {$o2x - $CT_DIFF}] [expr {$o2y - $e}]
}

proc li_ring {x1 y1 x2 y2} {
    global TAP CT CT_DIFF
    set o1x [expr {$x1 - $TAP + $CT_DIFF}]  ;  set o1y [expr {$y1 - $TAP + $CT_DIFF}]
    set o2x [expr {$x2 + $TAP - $CT_DIFF}]  ;  set o2y [expr {$y2 + $TAP - $CT_DIFF}]
    set i1x [expr {$o1x + $CT}]             ;  set i1y [expr {$o1y + $CT}]
    set i2x [expr {$o2x - $CT}]             ;  set i2y [expr {$o2y - $CT}]
    rect li $o1x $o1y $o2x $i1y
    rect li $o1x $i2y $o2x $o2y
    rect li $o1x $o1y $i1x $o2y
    rect li $i2x $o1y $o2x $o2y
}

# Supply rail: met1 over one side of a ring's li, with a row of mcons
proc rail {x1 x2 yc} {
    global HC TAP_CT_END M1_END
    rect mcon [expr {$x1 + $TAP_CT_END}] [expr {$yc - $HC}] \
              [expr {$x2 - $TAP_CT_END}] [expr {$yc + $HC}]
    rect m1   [expr {$x1 + $TAP_CT_END - $M1_END + $HC}] [expr {$yc - $HC - 30}] \
              [expr {$x2 - $TAP_CT_END + $M1_END - $HC}] [expr {$yc + $HC + 30}]
}

set ring_li   [expr {$TAP - $CT_DIFF - $CT}]        ;# ring li to its inner tap edge

# Substrate guard ring: p+ taps around every NMOS, tied to VSS by its li
# ring, which also carries the VSS rail
li_ring  $pr_x1 $pr_y1 $pr_x2 $pr_y2
tap_ring psd psc $pr_x1 $pr_y1 $pr_x2 $pr_y2
set vss_y [expr {$pr_y1 - $TAP / 2}]
rail [expr {$pr_x1 - $TAP}] [expr {$pr_x2 + $TAP}] $vss_y

# N-well, and its n+ tap ring around every PMOS, tied to VDD
rect nwell [expr {$nr_x1 - $TAP - $NW_TAP}] $nw_y1 \
           [expr {$nr_x2 + $TAP + $NW_TAP}] [expr {$nr_y2 + $TAP + $NW_TAP}]
li_ring  $nr_x1 $nr_y1 $nr_x2 $nr_y2
tap_ring nsd nsc $nr_x1 $nr_y1 $nr_x2 $nr_y2
set vdd_y [expr {$nr_y2 + $TAP / 2}]
rail [expr {$nr_x1 - $TAP}] [expr {$nr_x2 + $TAP}] $vdd_y

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

# -- VSS (li): MT's VSS row down to the ring; the middle columns of MBN
#    and MNA | MNB up to it; MVN's source right to it
rect li [expr {-[half $W(tail)] - 20}] [expr {$pr_y1 - $ring_li}] \
        [expr {$W(tail) - [half $W(tail)] + 20}] [expr {$mt_vss + $CT}]
rect li -$HC [expr {[top $INVN] - 40}] $HC [expr {$pr_y2 + $ring_li}]
rect li [expr {[col $MVN 1] - $HC}] [expr {[bot $MVN] - 20}] \
        [expr {$pr_x2 + $ring_li}] [expr {[top $MVN] + 20}]

# -- VDD (li): the middle columns of MBP, MR and M5 | M6 up to the ring;
#    MPA's source down to it; MVP's source right to it
rect li -$HC [expr {[bot $INVP] - 20}] $HC [expr {$nr_y2 + $ring_li}]
rect li [expr {[col $NORP 0] - $HC}] [expr {$nr_y1 - $ring_li}] \
        [expr {[col $NORP 0] + $HC}] [expr {[bot $NORP] + 40}]
rect li [expr {[col $MVP 1] - $HC}] [expr {[bot $MVP] - 20}] \
        [expr {$nr_x2 + $ring_li}] [expr {[top $MVP] + 20}]

# -- tail (li): the pair's middle column down to MT's drain row
rect li -$HC $mt_tail $HC [expr {[bot $PAIR] + 40}]

# -- xn, xp: the pair's drains up to M3 | M4's sources (li), and over
#    bus 0 to MR3 | MR4
rect li [expr {$xa - $HC}]  [expr {[top $PAIR] - 40}] [expr {$xa + $HC}]  [expr {[bot $M3] + 40}]
rect li [expr {-$xa - $HC}] [expr {[top $PAIR] - 40}] [expr {-$xa + $HC}] [expr {[bot $M4] + 40}]
col_to_bus [col $PAIR 0]  [mid $PAIR]  xn     [expr {-$B(0)}]
col_to_bus [col $PAIR 2]  [mid $PAIR]  xp     $B(0)
col_to_bus [col $RST34 0] [mid $RST34] xn     [expr {-$B(0)}]
col_to_bus [col $RST34 2] [mid $RST34] xp     $B(0)

# -- latn, latp (bus 1): drains of M3 M4, MR1 MR2, M5 M6; gates of the
#    output inverters
col_to_bus [col $M3 0]    [mid $M3]    latn   [expr {-$B(1)}]
col_to_bus [col $M4 0]    [mid $M4]    latp   $B(1)
col_to_bus [col $RST12 0] [mid $RST12] latn   [expr {-$B(1)}]
col_to_bus [col $RST12 2] [mid $RST12] latp   $B(1)
col_to_bus [col $LATP 0]  [mid $LATP]  latn   [expr {-$B(1)}]
col_to_bus [col $LATP 2]  [mid $LATP]  latp   $B(1)
pad_to_bus [pad $INVN 0]               latn   [expr {-$B(1)}]
pad_to_bus [pad $INVN 1]               latp   $B(1)
pad_to_bus [pad $INVP 0]               latn   [expr {-$B(1)}]
pad_to_bus [pad $INVP 1]               latp   $B(1)

# -- latpg, latng (bus 2): the cross-coupled gates, and the X across
#    the core that ties them to latp and latn. Each net takes the lower
#    track on its own side of the axis and the upper track on the other.
#    At the axis latn climbs on met2 and latp passes under it on the
#    middle track, between two met2 jogs.
pad_to_bus [pad $M3 0]                 latpg  [expr {-$B(2)}]
pad_to_bus [pad $M4 0]                 latng  $B(2)
pad_to_bus [pad $LATP 0]               latpg  [expr {-$B(2)}]
pad_to_bus [pad $LATP 1]               latng  $B(2)

set jog       $CROSS_JOG

# latn
m1h        $y_cross_a  [expr {-$B(1)}]  0
bus_via    latn        [expr {-$B(1)}]  $y_cross_a
via_at     0           $y_cross_a
m2v        0           $y_cross_a       $y_cross_b
via_at     0           $y_cross_b
m1h        $y_cross_b  0                $B(2)
bus_via    latng       $B(2)            $y_cross_b

# latp
m1h        $y_cross_a  $jog             $B(1)
bus_via    latp        $B(1)            $y_cross_a
via_at     $jog        $y_cross_a
m2v        $jog        $y_cross_a       $y_cross_m
via_at     $jog        $y_cross_m
m1h        $y_cross_m  -$jog            $jog
via_at     -$jog       $y_cross_m
m2v        -$jog       $y_cross_m       $y_cross_b
via_at     -$jog       $y_cross_b
m1h        $y_cross_b  [expr {-$B(2)}]  -$jog
bus_via    latpg       [expr {-$B(2)}]  $y_cross_b

# -- OUTP, OUTN (bus 3): inverter drains, NOR gates
col_to_bus [col $INVN 0]  [mid $INVN]  outp   [expr {-$B(3)}]
col_to_bus [col $INVN 2]  [mid $INVN]  outn   $B(3)
col_to_bus [col $INVP 0]  [mid $INVP]  outp   [expr {-$B(3)}]
col_to_bus [col $INVP 2]  [mid $INVP]  outn   $B(3)
pad_to_bus [pad $NORN 0]               outp   [expr {-$B(3)}]
pad_to_bus [pad $NORN 1]               outn   $B(3)
pad_to_bus [pad $NORP 0]               outp   [expr {-$B(3)}]
pad_to_bus [pad $NORP 1]               outn   $B(3)

# -- CLK (bus 4, both sides): MT's two pads; the reset gates, each row
#    on one met1 track across the core
pad_to_bus [pad $MT 0]                 clkr   $B(4)
pad_to_bus [pad $MT 1]                 clkl   [expr {-$B(4)}]
foreach dev [list $RST34 $RST12] {
    set y_clk [lindex [pad $dev 0] 1]
    m1h     $y_clk [expr {-$B(4)}] $B(4)
    bus_via clkl   [expr {-$B(4)}] $y_clk
    bus_via clkr   $B(4)           $y_clk
}

# -- validb (bus 5, both sides): both drains of MNA | MNB, MPB's drain,
#    the gates of MVN and MVP
col_to_bus [col $NORN 0]  [mid $NORN]  validbl  [expr {-$B(5)}]
m1h        [mid $NORN]    [col $NORN 0]         [col $NORN 2]
col_to_bus [col $NORN 2]  [mid $NORN]  validbr  $B(5)
col_to_bus [col $NORP 2]  [mid $NORP]  validbr  $B(5)
pad_to_bus [pad $MVN 0]                validbr  $B(5)
pad_to_bus [pad $MVP 0]                validbr  $B(5)

# The left bus spans the right one, and its stub at MPB's height is a
# dummy that ends over MPA's source with no contact. The nets of both
# halves then cross the same validb wiring.
lassign $bus_span(validbr) x_bus y_low y_high
bus_reach  validbl        [expr {-$B(5)}]       $y_low
bus_reach  validbl        [expr {-$B(5)}]       $y_high
m1h        [mid $NORP]    [col $NORP 0]         [expr {-$B(5)}]
bus_via    validbl        [expr {-$B(5)}]       [mid $NORP]

# -- VALID: its own bus straight over the drains of MVN and MVP
foreach dev [list $MVN $MVP] {
    mcon_at [col $dev 0] [mid $dev]
    bus_via valid [col $dev 0] [mid $dev]
}

# -- INP, INN: the pair's pads out to the ring's outer edges on met1
set x_edge_l  [expr {$pr_x1 - $TAP}]
set x_edge_r  [expr {$pr_x2 + $TAP}]
lassign [pad $PAIR 0] x_inp y_in
lassign [pad $PAIR 1] x_inn y_in
m1h $y_in $x_inp [expr {$x_edge_l + $M1_END}]
m1h $y_in $x_inn [expr {$x_edge_r - $M1_END}]

# -- Buses (met2) and their vias. A connection closer to the last via
#    of its bus than met1 spacing allows gets no via of its own: its met1
#    is joined to that via's landing.
foreach name [lsort [array names bus_span]] {
    lassign $bus_span($name) bx y1 y2
    set e [expr {$V1 / 2 + $V1_M_END}]
    rect m2 [expr {$bx - $V1 / 2}] [expr {$y1 - $e}] [expr {$bx + $V1 / 2}] [expr {$y2 + $e}]
    set last ""
    foreach y [lsort -integer -unique $bus_vias($name)] {
        if {$last ne "" && $y - $last < $V1 + $M1_SPACE} {
            rect m1 [expr {$bx - $e}] [expr {$last - $V1 / 2}] \
                    [expr {$bx + $e}] [expr {$y + $V1 / 2}]
            continue
        }
        via_at $bx $y
        set last $y
    }
}

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------
# Every port on metal in this cell, numbered in the schematic's order.

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# A port in the middle of a bus
proc bus_label {name bus index} {
    global V1
    lassign $::bus_span($bus) bx y1 y2
    set yc [expr {($y1 + $y2) / 2}]
    set h  [expr {$V1 / 2}]
    port_label $name metal2 [expr {$bx - $h}] [expr {$yc - $h}] \
                            [expr {$bx + $h}] [expr {$yc + $h}] $index
}

set in_y1     [expr {$y_in - $M1_HALF}]
set in_y2     [expr {$y_in + $M1_HALF}]

bus_label  CLK    clkl                                                       1
port_label INP    metal1 $x_edge_l $in_y1 [expr {$x_edge_l + $TAP}] $in_y2   2
port_label INN    metal1 [expr {$x_edge_r - $TAP}] $in_y1 $x_edge_r $in_y2   3
bus_label  OUTP   outp                                                       4
bus_label  OUTN   outn                                                       5
bus_label  VALID  valid                                                      6
port_label VDD    metal1 -300 [expr {$vdd_y - 115}] 300 [expr {$vdd_y + 115}] 7
port_label VSS    metal1 -300 [expr {$vss_y - 115}] 300 [expr {$vss_y + 115}] 8

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
lassign [box values] bx1 by1 bx2 by2
drc style drc(full)
drc on
drc check
drc catchup
puts [format "sar8_comparator: %.2f x %.2f um, Magic DRC errors (full): %s" \
          [expr {($bx2 - $bx1) * 0.005}] [expr {($by2 - $by1) * 0.005}] \
          [drc list count total]]

cd $out_dir
save $cell
gds write $cell.gds
exit 0
