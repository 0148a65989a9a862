# Four-pixel slice of the dashcolumn: pixel, limiter and sense cells, and the slice above them.
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl

# device sizes (um), as in spice/pixel.spice, spice/limiter.spice and spice/sense.spice
set M1_W 0.42 ;  set M1_L 0.5
set PD_SIDE 6.5
set M3_W 1.5 ;  set M3_L 1
set M4_W 0.5 ;   set M4_L 2
set M5_W 0.42 ;  set M5_L 0.3
set M6_W 0.42 ;  set M6_L 0.5
set M7_W 1 ;     set M7_L 1 ;    set M7_UNITS 140
set M8_W 8 ;     set M8_L 0.15 ; set M8_FINGERS 4
set M9_W 1 ;     set M9_L 1 ;    set M9_UNITS 200
set UNITS_PER_ROW 6
set MPRE  {pmoslvt 1    0.35}
set MGATE {pmoslvt 1    0.35}
set MLOAD {pmoslvt 1    1} ;   set LOAD_UNITS 12
set MCAS  {nmoslvt 1    0.5}
set MBIAS {nmoslvt 2    1} ;   set BIAS_UNITS 2
set MSP   {pmoslvt 0.84 1}
set MSN   {nmoslvt 0.42 1}
set MCP   {pmoslvt 0.42 1}
set MCN   {nmoslvt 0.42 0.15}
set MLN1  {nmoslvt 2    0.15}
set MLN2  {nmoslvt 2    0.15}
set MLP1  {pmos     0.42 2}
set MLP2  {pmos     0.42 2}
set MOP   {pmos     1    0.35}
set MON   {nmoslvt 0.42 0.15}

# pixel pitch and column lines (metal2, x centres)
set PIXEL_W 12.2
set PIXEL_H 11.2
set X_VDD 7.62
set X_VSS 8.82
set X_BL 10.0
set X_VSC 10.635
set X_VRST 11.135
set X_VDC 11.635
# lines of the limiter and sense cells only: the feedback gate and the bias lines
set X_FB 9.3
set X_BN 2.98
set X_BP 3.645
set X_BN_SENSE 1.5
set LINE 0.3

set SD 0.29
set OUT build/layout
file mkdir $OUT
cd $OUT
foreach cell {pixel limiter sense slice} { file delete -force $cell.mag }

# drawing primitives

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# a piece of metal of the top cell over a child's wire, labelled as a port
proc pin {name layer x y} {
    r $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    port_label $name $layer $x $y
}

proc mcon {x y} {
    r viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r li [expr {$x - 0.175}] [expr {$y - 0.085}] [expr {$x + 0.175}] [expr {$y + 0.085}]
    r m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    r m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc poly_contact {x y} {
    r poly [expr {$x - 0.185}] [expr {$y - 0.165}] [expr {$x + 0.185}] [expr {$y + 0.165}]
    r polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

proc diff_types {type} {
    if {$type eq "nmoslvt"} { return {ndiff ndiffc} }
    return {pdiff pdiffc}
}

# contacted source or drain column, centre x, over the diffusion from y to y + w
proc sd_column {type x y w} {
    lassign [diff_types $type] diff contact
    r $contact [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
    r li [expr {$x - 0.085}] [expr {$y - 0.02}] [expr {$x + 0.085}] [expr {$y + $w + 0.02}]
    r viali [expr {$x - 0.085}] [expr {$y + 0.06}] [expr {$x + 0.085}] [expr {$y + $w - 0.06}]
    r m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y + $w}]
}

# One transistor, source on the left. The gate contact sits beside the diffusion on the
# side given by face, under the source column, so that the drain column can run past it.
# Returns the source x, drain x and the gate pad centre.
proc mos {type x0 y0 w l face} {
    global SD
    lassign [diff_types $type] diff contact
    set gate [expr {$x0 + $SD}]
    set xs [expr {$x0 + $SD / 2.0}]
    set xd [expr {$gate + $l + $SD / 2.0}]
    r $diff $x0 $y0 [expr {$gate + $l + $SD}] [expr {$y0 + $w}]
    r $type $gate $y0 [expr {$gate + $l}] [expr {$y0 + $w}]
    sd_column $type $xs $y0 $w
    sd_column $type $xd $y0 $w
    if {$face eq "down"} {
        set pad [expr {$y0 - 0.35}]
        r poly $gate [expr {$y0 - 0.515}] [expr {$gate + $l}] $y0
        r poly $gate [expr {$y0 + $w}] [expr {$gate + $l}] [expr {$y0 + $w + 0.13}]
    } else {
        set pad [expr {$y0 + $w + 0.35}]
        r poly $gate [expr {$y0 + $w}] [expr {$gate + $l}] [expr {$y0 + $w + 0.515}]
        r poly $gate [expr {$y0 - 0.13}] [expr {$gate + $l}] $y0
    }
    r poly [expr {$xs - 0.185}] [expr {$pad - 0.165}] [expr {$gate + $l}] [expr {$pad + 0.165}]
    r polycont [expr {$xs - 0.085}] [expr {$pad - 0.085}] [expr {$xs + 0.085}] [expr {$pad + 0.085}]
    mcon $xs $pad
    return [list $xs $xd $pad]
}

# One row of n unit fingers sharing their diffusion, sources at both ends, with a tied-off
# dummy finger beyond each end when dummy is 1. Sources run down to a bar at yb - 0.47,
# drains up to a bar at yb + w + 0.85, and the gates join in a poly bar above the
# diffusion, with a metal pad over the first gate (over the end source without dummies). Returns the column x centres, the
# source and drain bar centres and the gate pad centre.
proc unit_row {type x0 yb w l n dummy} {
    global SD
    lassign [diff_types $type] diff contact
    set pitch [expr {$l + $SD}]
    set gates [expr {$n + 2 * $dummy}]
    set columns {}
    for {set j 0} {$j <= $gates} {incr j} {
        lappend columns [expr {$x0 + $j * $pitch + $SD / 2.0}]
    }
    r $diff $x0 $yb [expr {$x0 + $gates * $pitch + $SD}] [expr {$yb + $w}]
    set sbar [expr {$yb - 0.47}]
    set dbar [expr {$yb + $w + 0.85}]

    for {set i 0} {$i < $gates} {incr i} {
        set left [expr {$x0 + $SD + $i * $pitch}]
        r $type $left $yb [expr {$left + $l}] [expr {$yb + $w}]
        set real [expr {$i >= $dummy && $i < $gates - $dummy}]
        if {$real} {
            r poly $left [expr {$yb - 0.13}] [expr {$left + $l}] $yb
            r poly $left [expr {$yb + $w}] [expr {$left + $l}] [expr {$yb + $w + 0.15}]
        } else {
            # dummy gate tied to its outer column, which carries the source net
            set centre [expr {$left + $l / 2.0}]
            set outer [lindex $columns [expr {$i == 0 ? 0 : $gates}]]
            r poly $left [expr {$yb - 0.515}] [expr {$left + $l}] $yb
            r poly $left [expr {$yb + $w}] [expr {$left + $l}] [expr {$yb + $w + 0.13}]
            r polycont [expr {$centre - 0.085}] [expr {$yb - 0.435}] [expr {$centre + 0.085}] [expr {$yb - 0.265}]
            set lo [expr {min($outer - 0.085, $centre - 0.165)}]
            set hi [expr {max($outer + 0.085, $centre + 0.165)}]
            r li $lo [expr {$yb - 0.435}] $hi [expr {$yb - 0.265}]
            r li [expr {$outer - 0.085}] [expr {$yb - 0.435}] [expr {$outer + 0.085}] $yb
        }
    }
    set first [expr {$x0 + $SD + $dummy * $pitch}]
    set last [expr {$first + $n * $pitch - $SD}]
    if {$dummy} {
        set gate_x [expr {$first + $l / 2.0}]
    } else {
        set gate_x [lindex $columns 0]
        set first [expr {$gate_x - 0.185}]
    }
    r poly $first [expr {$yb + $w + 0.15}] $last [expr {$yb + $w + 0.55}]
    r polycont [expr {$first + 0.08}] [expr {$yb + $w + 0.265}] [expr {$last - 0.08}] [expr {$yb + $w + 0.435}]
    r li $first [expr {$yb + $w + 0.265}] $last [expr {$yb + $w + 0.435}]

    for {set j 0} {$j <= $gates} {incr j} {
        set x [lindex $columns $j]
        sd_column $type $x $yb $w
        set k [expr {min(max($j - $dummy, 0), $n)}]
        if {$k % 2 == 0} {
            r m1 [expr {$x - 0.115}] [expr {$sbar - 0.15}] [expr {$x + 0.115}] $yb
        } else {
            r m1 [expr {$x - 0.115}] $yb [expr {$x + 0.115}] [expr {$dbar + 0.15}]
        }
    }
    set gate_y [expr {$yb + $w + 0.35}]
    r viali [expr {$gate_x - 0.085}] [expr {$gate_y - 0.085}] [expr {$gate_x + 0.085}] [expr {$gate_y + 0.085}]
    r m1 [expr {$gate_x - 0.145}] [expr {$gate_y - 0.145}] [expr {$gate_x + 0.145}] [expr {$gate_y + 0.145}]
    return [list $columns $sbar $dbar $gate_x $gate_y]
}

# metal1 bar across a row, y centre, 0.3 um wide
proc bar {y x1 x2} {
    r m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# metal2 track, y centre, 0.4 um wide
proc track {y x1 x2} {
    r m2 [expr {$x1 - 0.18}] [expr {$y - 0.2}] [expr {$x2 + 0.18}] [expr {$y + 0.2}]
}

# metal1 from a device terminal at (x, from) to a via on a track at y
proc drop {x from y} {
    r m1 [expr {$x - 0.115}] [expr {min($from, $y)}] [expr {$x + 0.115}] [expr {max($from, $y)}]
    via1 $x $y
}

# tap strip under a bar: substrate tap (psubdiff) or well tap (nsubdiff) with contacts to the bar
proc tap_strip {kind x1 x2 y} {
    if {$kind eq "p"} { set diff psubdiff ; set contact psubdiffcont } else { set diff nsubdiff ; set contact nsubdiffcont }
    r $diff $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    r $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    r li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    r viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc column_line {x y1 y2} {
    global LINE
    r m2 [expr {$x - $LINE / 2.0}] $y1 [expr {$x + $LINE / 2.0}] $y2
}

proc new_cell {name} {
    load $name
    select top cell
    erase *
    box 0 0 0 0
}

proc write_cell {name} {
    save $name
    gds write $name.gds
}

# pixel

new_cell pixel
set H $PIXEL_H
set W $PIXEL_W

foreach x [list $X_VDD $X_VSS $X_BL $X_VSC $X_VRST $X_VDC] {
    column_line $x 0 $H
}

# photodiode and comparator PMOS in one n-well at vdd
r nwell 0 4.2 $W $H
set pd_bottom 4.45
r pdiode 0.5 $pd_bottom [expr {0.5 + $PD_SIDE}] [expr {$pd_bottom + $PD_SIDE}]
r pdiodec 6.26 4.6 6.43 5.4
r nsubdiff 7.45 5.0 7.79 9.5
r nsubdiffcont 7.535 5.12 7.705 9.38
r li 7.535 5.04 7.705 9.46
r viali 7.535 5.12 7.705 9.38
r m1 7.505 5.0 7.735 9.5
via1 $X_VDD 7.25

# M3, source column under the vdc line
set m3_bottom 5.0
set m3_right [expr {$X_VDC + $SD / 2.0}]
set m3_gate [expr {$m3_right - $SD - $M3_L}]
set m3_drain [expr {$m3_gate - $SD / 2.0}]
r pdiff [expr {$m3_gate - $SD}] $m3_bottom $m3_right [expr {$m3_bottom + $M3_W}]
r pmoslvt $m3_gate $m3_bottom [expr {$m3_gate + $M3_L}] [expr {$m3_bottom + $M3_W}]
r poly $m3_gate [expr {$m3_bottom + $M3_W}] [expr {$m3_gate + $M3_L}] [expr {$m3_bottom + $M3_W + 0.13}]
r poly $m3_gate 3.4 [expr {$m3_gate + $M3_L}] $m3_bottom
sd_column pmoslvt $m3_drain $m3_bottom $M3_W
sd_column pmoslvt $X_VDC $m3_bottom $M3_W
via1 $X_VDC [expr {$m3_bottom + $M3_W / 2.0}]

# ramp gate contact, between the vss and bl lines
set x_stack 9.41
r poly [expr {min($x_stack - 0.185, $m3_gate)}] 3.4 [expr {max($x_stack + 0.185, $m3_gate + 0.01)}] 3.77
poly_contact $x_stack 3.585
via1 $x_stack 3.585
via2 $x_stack 3.585
r m3 0 3.395 $W 3.775

# M4, drain column under the M3 drain when M3 is long, source under the vsc line
set m4_bottom 2.0
set m4_left [expr {$X_VSC + $SD / 2 - 2 * $SD - $M4_L}]
set m4_gate [expr {$m4_left + $SD}]
set m4_drain [expr {$m4_left + $SD / 2.0}]
r ndiff $m4_left $m4_bottom [expr {$X_VSC + $SD / 2.0}] [expr {$m4_bottom + $M4_W}]
r nmoslvt $m4_gate $m4_bottom [expr {$m4_gate + $M4_L}] [expr {$m4_bottom + $M4_W}]
r poly $m4_gate [expr {$m4_bottom - 0.13}] [expr {$m4_gate + $M4_L}] $m4_bottom
r poly $m4_gate [expr {$m4_bottom + $M4_W}] [expr {$m4_gate + $M4_L}] [expr {$m4_bottom + $M4_W + 0.13}]
r ndiffc [expr {$m4_drain - 0.085}] [expr {$m4_bottom + 0.06}] [expr {$m4_drain + 0.085}] [expr {$m4_bottom + 0.23}]
r li [expr {$m4_drain - 0.085}] [expr {$m4_bottom - 0.02}] [expr {$m4_drain + 0.085}] [expr {$m4_bottom + 0.31}]
sd_column nmoslvt $X_VSC $m4_bottom $M4_W
via1 $X_VSC [expr {$m4_bottom + $M4_W / 2.0}]

# cmp: M3 drain down to the M4 drain on metal1
# The M4 drain carries li alone and the metal1 run steps off to its left, clear of the M4
# gate, because metal1 over the drain contacts added a third of the cmp to pd coupling.
set cmp_x [expr {$m4_drain - 0.2}]
set cmp_y [expr {$m4_bottom + 0.145}]
r li [expr {$cmp_x - 0.175}] [expr {$cmp_y - 0.085}] $m4_drain [expr {$cmp_y + 0.085}]
mcon $cmp_x $cmp_y
r m1 [expr {$m3_drain - 0.115}] 4.0 [expr {$m3_drain + 0.115}] $m3_bottom
r m1 [expr {min($m3_drain, $cmp_x) - 0.115}] 4.0 [expr {max($m3_drain, $cmp_x) + 0.115}] 4.3
r m1 [expr {$cmp_x - 0.115}] $cmp_y [expr {$cmp_x + 0.115}] 4.3

# read port: M6 from vss, M5 to the bitline, one diffusion
set rp_bottom 0.7
set rp_left [expr {$X_VSS - $SD / 2.0}]
set m6_gate [expr {$rp_left + $SD}]
set m5_gate [expr {$m6_gate + $M6_L + $SD}]
set rp_right [expr {$m5_gate + $M5_L + $SD}]
r ndiff $rp_left $rp_bottom $rp_right [expr {$rp_bottom + $M5_W}]
r nmoslvt $m6_gate $rp_bottom [expr {$m6_gate + $M6_L}] [expr {$rp_bottom + $M6_W}]
r nmoslvt $m5_gate $rp_bottom [expr {$m5_gate + $M5_L}] [expr {$rp_bottom + $M5_W}]
r poly $m6_gate [expr {$rp_bottom - 0.13}] [expr {$m6_gate + $M6_L}] $rp_bottom
r poly $m5_gate [expr {$rp_bottom + $M5_W}] [expr {$m5_gate + $M5_L}] [expr {$rp_bottom + $M5_W + 0.13}]
sd_column nmoslvt $X_VSS $rp_bottom $M6_W
sd_column nmoslvt [expr {$rp_right - $SD / 2.0}] $rp_bottom $M5_W
via1 $X_VSS [expr {$rp_bottom + $M6_W / 2.0}]
via1 $X_BL [expr {$rp_bottom + $M5_W / 2.0}]

# M6 gate (cmp) led left on poly to a contact under the M4 drain, out from under the M4 gate
set m6_y [expr {$rp_bottom + $M6_W + 0.33}]
r poly $m6_gate [expr {$rp_bottom + $M6_W}] [expr {$m6_gate + $M6_L}] [expr {$m6_y - 0.005}]
r poly [expr {$m4_drain - 0.185}] [expr {$m6_y - 0.165}] [expr {$m6_gate + $M6_L}] [expr {$m6_y - 0.005}]
r poly [expr {$m4_drain - 0.185}] [expr {$m6_y - 0.165}] [expr {$m4_drain + 0.185}] [expr {$m6_y + 0.165}]
r polycont [expr {$m4_drain - 0.085}] [expr {$m6_y - 0.085}] [expr {$m4_drain + 0.085}] [expr {$m6_y + 0.085}]
r li [expr {$m4_drain - 0.085}] [expr {$m6_y - 0.165}] [expr {$m4_drain + 0.085}] $m4_bottom

# M5 gate (rwl) below the diffusion, stacked up to metal3 beside it
set m5_x [expr {$m5_gate + $M5_L / 2.0}]
set rwl_y 0.405
r poly $m5_gate $rwl_y [expr {$m5_gate + $M5_L}] $rp_bottom
r poly [expr {$m5_x - 0.185}] [expr {$rwl_y - 0.165}] [expr {$m5_x + 0.185}] [expr {$rwl_y + 0.165}]
r polycont [expr {$m5_x - 0.085}] [expr {$rwl_y - 0.085}] [expr {$m5_x + 0.085}] [expr {$rwl_y + 0.085}]
r li [expr {$x_stack - 0.175}] [expr {$rwl_y - 0.085}] [expr {$m5_x + 0.165}] [expr {$rwl_y + 0.085}]
mcon $x_stack $rwl_y
via1 $x_stack $rwl_y
via2 $x_stack $rwl_y
r m3 0 [expr {$rwl_y - 0.19}] $W [expr {$rwl_y + 0.19}]

# substrate tap beside the M6 source
set tap_right [expr {$rp_left - 0.27}]
r psubdiff [expr {$tap_right - 0.41}] 0.75 $tap_right 1.09
r psubdiffcont [expr {$tap_right - 0.29}] 0.835 [expr {$tap_right - 0.12}] 1.005
r li [expr {$tap_right - 0.37}] 0.835 $X_VSS 1.005

# M1 reset device, drain to the vrst line over a metal1 run
set m1_left 6.2
set m1_bottom 2.0
set m1_gate [expr {$m1_left + $SD}]
set m1_source [expr {$m1_left + $SD / 2.0}]
set m1_drain [expr {$m1_gate + $M1_L + $SD / 2.0}]
r ndiff $m1_left $m1_bottom [expr {$m1_gate + $M1_L + $SD}] [expr {$m1_bottom + $M1_W}]
r nmoslvt $m1_gate $m1_bottom [expr {$m1_gate + $M1_L}] [expr {$m1_bottom + $M1_W}]
r poly $m1_gate [expr {$m1_bottom + $M1_W}] [expr {$m1_gate + $M1_L}] [expr {$m1_bottom + $M1_W + 0.13}]
set rst_y 1.7
r poly $m1_gate [expr {$rst_y - 0.165}] [expr {$m1_gate + $M1_L}] $m1_bottom
set m1_x [expr {$m1_gate + $M1_L / 2.0}]
r polycont [expr {$m1_x - 0.085}] [expr {$rst_y - 0.085}] [expr {$m1_x + 0.085}] [expr {$rst_y + 0.085}]
r li 5.725 [expr {$rst_y - 0.085}] [expr {$m1_x + 0.165}] [expr {$rst_y + 0.085}]
mcon 5.9 $rst_y
via1 5.9 $rst_y
via2 5.9 $rst_y
r m3 0 [expr {$rst_y - 0.19}] $W [expr {$rst_y + 0.19}]
sd_column nmoslvt $m1_source $m1_bottom $M1_W
sd_column nmoslvt $m1_drain $m1_bottom $M1_W
r m1 [expr {$m1_drain - 0.115}] 1.5 [expr {$m1_drain + 0.115}] $m1_bottom
r m1 [expr {$m1_drain - 0.115}] 1.5 [expr {$X_VRST + 0.18}] 1.8
via1 $X_VRST 1.65

# pd: photodiode contact and M1 source on li, with a metal pad for the port
r li 6.26 [expr {$m1_bottom - 0.02}] 6.43 5.48
set pd_pad [expr {$m1_bottom + 0.3}]
r m1 6.23 $m1_bottom 6.46 [expr {$m1_bottom + 0.7}]

# pd reaches the M4 gate on poly and joins it at the source end, away from the drain.
# A gate contact over the M4 drain and a pd wire on li under the cmp run coupled cmp
# into the floating photodiode, which slows the comparator at the dark end.
set pd_y 2.925
set neck [expr {$m4_gate + $M4_L - 0.15}]
r poly 6.16 [expr {$pd_y - 0.165}] 6.53 [expr {$pd_y + 0.165}]
r polycont 6.26 [expr {$pd_y - 0.085}] 6.43 [expr {$pd_y + 0.085}]
r poly 6.16 [expr {$pd_y - 0.075}] [expr {$m4_gate + $M4_L}] [expr {$pd_y + 0.075}]
r poly $neck [expr {$m4_bottom + $M4_W}] [expr {$m4_gate + $M4_L}] [expr {$pd_y + 0.075}]

port_label bl m2 $X_BL 6.0
port_label ramp m3 1.0 3.585
port_label rst m3 1.0 $rst_y
port_label rwl m3 1.0 $rwl_y
port_label vrst m2 $X_VRST 6.0
port_label vdc m2 $X_VDC 3.0
port_label vsc m2 $X_VSC 6.0
port_label pd m1 6.345 $pd_pad
port_label vdd m2 $X_VDD 3.0
port_label vss m2 $X_VSS 6.0
write_cell pixel

# limiter

# rows of unit devices: full rows of UNITS_PER_ROW and one shorter row for the rest
proc unit_array {type w l units x0 y0 pitch} {
    global UNITS_PER_ROW
    if {$units % 2 || $UNITS_PER_ROW % 2} {
        error "unit counts must be even, so that every row ends on its source"
    }
    set rows {}
    set y $y0
    while {$units > 0} {
        set n [expr {min($units, $UNITS_PER_ROW)}]
        lappend rows [unit_row $type $x0 $y $w $l $n 1]
        set units [expr {$units - $n}]
        set y [expr {$y + $pitch}]
    }
    return $rows
}

# vertical tap strip at the left of an array, with contacts at each source bar
proc tap_column {kind x1 x2 y1 y2 bars} {
    if {$kind eq "p"} { set diff psubdiff ; set contact psubdiffcont } else { set diff nsubdiff ; set contact nsubdiffcont }
    set xc [expr {($x1 + $x2) / 2.0}]
    r $diff $x1 $y1 $x2 $y2
    r $contact [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    r li [expr {$xc - 0.085}] [expr {$y1 + 0.04}] [expr {$xc + 0.085}] [expr {$y2 - 0.04}]
    foreach y $bars {
        r viali [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
    }
}

# source bars to one line, drain bars to another, gate pads to a third; returns the bar y list
proc wire_rows {rows source_x drain_x} {
    set bars {}
    foreach row $rows {
        lassign $row columns sbar dbar gate_x gate_y
        set last [lindex $columns end]
        bar $sbar 0.25 [expr {max($last + 0.115, $source_x + 0.18)}]
        bar $dbar [expr {[lindex $columns 2] - 0.115}] [expr {max([lindex $columns end-2] + 0.115, $drain_x + 0.18)}]
        via1 $source_x $sbar
        via1 $drain_x $dbar
        via1 $gate_x $gate_y
        lappend bars $sbar
    }
    return $bars
}

new_cell limiter
set array_x 0.9
set X_TAIL [expr {$array_x + 4 * ($M9_L + $SD) + $SD / 2.0}]
set pitch9 [expr {$M9_W + 1.8}]
set pitch7 [expr {$M7_W + 1.8}]

# M9 units from vss to tail
set rows9 [unit_array nmoslvt $M9_W $M9_L $M9_UNITS $array_x 0.9 $pitch9]
set bars9 [wire_rows $rows9 $X_VSS $X_TAIL]
set top9 [lindex $rows9 end 2]
tap_column p 0.25 0.59 [expr {[lindex $bars9 0] - 0.17}] [expr {[lindex $bars9 end] + 0.17}] $bars9
set gate9 [lindex $rows9 0 3]
column_line $gate9 0 [lindex $rows9 end 4]

# M8 from vsc to tail, its gate pad on the fb line from the sense stage
set fingers8 [expr {$M8_W / double($M8_FINGERS)}]
set y8 [expr {$top9 + 1.8}]
set row8 [unit_row nmoslvt [expr {$X_FB - $SD / 2.0}] $y8 $fingers8 $M8_L $M8_FINGERS 0]
lassign $row8 columns8 sbar8 dbar8 gate8_x gate8_y
bar $sbar8 [expr {$X_TAIL - 0.18}] [expr {[lindex $columns8 end] + 0.115}]
bar $dbar8 [expr {[lindex $columns8 1] - 0.115}] [expr {max([lindex $columns8 end-1] + 0.115, $X_VSC + 0.18)}]
via1 $X_TAIL $sbar8
via1 $X_VSC $dbar8
via1 $gate8_x $gate8_y
column_line $X_TAIL [lindex $bars9 0] $sbar8
column_line $X_FB 0 $gate8_y

# M7 units from vdd to vdc, in their own n-well
set y7 [expr {$y8 + $fingers8 + 2.4}]
set rows7 [unit_array pmoslvt $M7_W $M7_L $M7_UNITS $array_x $y7 $pitch7]
set bars7 [wire_rows $rows7 $X_VDD $X_VDC]
set last7 [lindex $rows7 end]
set top7 [expr {[lindex $last7 2] - 0.85}]
tap_column n 0.25 0.59 [expr {[lindex $bars7 0] - 0.17}] [expr {[lindex $bars7 end] + 0.17}] $bars7
r nwell 0.07 [expr {[lindex $bars7 0] - 0.35}] [expr {$array_x + ($UNITS_PER_ROW + 2) * ($M7_L + $SD) + $SD + 0.18}] [expr {$top7 + 0.4}]
set gate7 [lindex $rows7 0 3]
set bp_jog [expr {$y8 + $fingers8 + 1.4}]
column_line $gate7 $bp_jog [lindex $rows7 end 4]
r m2 [expr {$gate7 - $LINE / 2.0}] [expr {$bp_jog - 0.15}] [expr {$X_BP + $LINE / 2.0}] [expr {$bp_jog + 0.15}]
column_line $X_BP 0 $bp_jog

set LIMITER_H [expr {$top7 + 1.3}]
foreach x [list $X_VDD $X_VSS $X_BL] {
    column_line $x 0 $LIMITER_H
}
column_line $X_VSC $dbar8 $LIMITER_H
column_line $X_VDC [lindex $rows7 0 2] $LIMITER_H

port_label vdd m2 $X_VDD [expr {$LIMITER_H - 0.5}]
port_label vss m2 $X_VSS [expr {$LIMITER_H - 0.5}]
port_label vdc m2 $X_VDC [expr {$LIMITER_H - 0.5}]
port_label vsc m2 $X_VSC [expr {$LIMITER_H - 0.5}]
port_label bl m2 $X_BL [expr {$LIMITER_H - 0.5}]
port_label bp m2 $gate7 [lindex $rows7 0 4]
port_label bn m2 $gate9 [lindex $rows9 0 4]
port_label fb m2 $X_FB [expr {$gate8_y - 0.5}]
write_cell limiter

# sense

new_cell sense

# output PMOS at VDDL, facing up into the lower channel
set yq 1.2
set lp1 [mos pmos 0.5 $yq [lindex $MLP1 1] [lindex $MLP1 2] up]
set lp2 [mos pmos 3.5 $yq [lindex $MLP2 1] [lindex $MLP2 2] up]
set op [mos pmos 6.5 $yq [lindex $MOP 1] [lindex $MOP 2] up]
set vddl_y [expr {$yq - 0.47}]
tap_strip n 0.3 7.2 $vddl_y
bar $vddl_y 0.3 7.2
foreach device [list $lp1 $lp2 $op] {
    set x [lindex $device 0]
    r m1 [expr {$x - 0.115}] $vddl_y [expr {$x + 0.115}] $yq
}
r nwell 0.1 [expr {$vddl_y - 0.35}] 7.65 [expr {$yq + max([lindex $MLP1 1], [lindex $MLP2 1], [lindex $MOP 1]) + 0.6}]

# lower channel: shift_n, shift, hit
set top_pad [expr {$yq + max([lindex $MLP1 1], [lindex $MLP2 1], [lindex $MOP 1]) + 0.495}]
set y_hit [expr {$top_pad + 0.4}]
set y_shift [expr {$y_hit + 0.7}]
set y_shiftn [expr {$y_shift + 0.7}]

# output NMOS, facing down into the lower channel
set ym [expr {$y_shiftn + 0.9}]
set on [mos [lindex $MON 0] 8.5 $ym [lindex $MON 1] [lindex $MON 2] down]
set vss_y [expr {$ym + [lindex $MON 1] + 0.47}]

drop [lindex $lp1 0] [lindex $lp1 2] $y_shift
drop [lindex $lp1 1] $yq $y_shiftn
drop [lindex $lp2 0] [lindex $lp2 2] $y_shiftn
drop [lindex $lp2 1] $yq $y_shift
drop [lindex $op 0] [lindex $op 2] $y_shiftn
drop [lindex $op 1] $yq $y_hit
drop [lindex $on 0] [lindex $on 2] $y_shiftn
drop [lindex $on 1] $ym $y_hit
r m1 [expr {[lindex $on 0] - 0.115}] [expr {$ym + [lindex $MON 1]}] [expr {[lindex $on 0] + 0.115}] $vss_y

# bias pair, cascode, inverters and level-shifter pull-downs at VDDC, facing up into
# the upper channel. The cascode sits higher and faces down, so both its terminals can
# rise to the channel, and its gate leaves on metal3 from the pad below it.
set yn [expr {$vss_y + 0.5}]
set bias [unit_row [lindex $MBIAS 0] [expr {$X_BN_SENSE - $SD / 2.0}] $yn [lindex $MBIAS 1] [lindex $MBIAS 2] $BIAS_UNITS 0]
lassign $bias bias_columns - - bias_gate_x bias_gate_y
set cas [mos [lindex $MCAS 0] 5.0 [expr {$yn + 0.9}] [lindex $MCAS 1] [lindex $MCAS 2] down]
set sn [mos [lindex $MSN 0] 7.2 $yn [lindex $MSN 1] [lindex $MSN 2] up]
set cn [mos [lindex $MCN 0] 9.1 $yn [lindex $MCN 1] [lindex $MCN 2] up]
set ln1 [mos [lindex $MLN1 0] 10.15 $yn [lindex $MLN1 1] [lindex $MLN1 2] up]
set ln2 [mos [lindex $MLN2 0] 11.2 $yn [lindex $MLN2 1] [lindex $MLN2 2] up]
tap_strip p 0.3 12.0 $vss_y
bar $vss_y 0.3 12.0
foreach device [list $sn $cn $ln1 $ln2] {
    set x [lindex $device 0]
    r m1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] $yn
}

# upper channel: bl, shift, shift_n, fb, sense, s, the cascode gate
set top_n [expr {$yn + max([lindex $MCAS 1] + 0.9, [lindex $MBIAS 1] + 1.0, [lindex $MSN 1], [lindex $MCN 1], [lindex $MLN1 1], [lindex $MLN2 1]) + 0.495}]
set y_bl [expr {$top_n + 0.4}]
set y_shift_a [expr {$y_bl + 0.7}]
set y_shiftn_a [expr {$y_shift_a + 0.7}]
set y_fb [expr {$y_shiftn_a + 0.7}]
set y_sense [expr {$y_fb + 0.7}]
set y_s [expr {$y_sense + 0.7}]
set y_gate [expr {$y_s + 0.7}]

# precharge, load switch, inverter and complement PMOS at VDDC, facing down
set pmax [expr {max([lindex $MPRE 1], [lindex $MGATE 1], [lindex $MSP 1], [lindex $MCP 1])}]
set yp [expr {$y_gate + 0.9 + $pmax}]
set pre [mos [lindex $MPRE 0] 0.3 [expr {$yp - [lindex $MPRE 1]}] [lindex $MPRE 1] [lindex $MPRE 2] down]
set gate [mos [lindex $MGATE 0] 1.53 [expr {$yp - [lindex $MGATE 1]}] [lindex $MGATE 1] [lindex $MGATE 2] down]
set sp [mos [lindex $MSP 0] 3.41 [expr {$yp - [lindex $MSP 1]}] [lindex $MSP 1] [lindex $MSP 2] down]
set cp [mos [lindex $MCP 0] 5.29 [expr {$yp - [lindex $MCP 1]}] [lindex $MCP 1] [lindex $MCP 2] down]
set vdd_y [expr {$yp + 0.47}]
tap_strip n 0.3 6.9 $vdd_y
bar $vdd_y 0.3 [expr {$X_VDD + 0.18}]
foreach device [list $pre $gate $sp $cp] {
    set x [lindex $device 0]
    r m1 [expr {$x - 0.115}] $yp [expr {$x + 0.115}] $vdd_y
}

# load: LOAD_UNITS units on bp in rows of six above the vdd rail, sources on the switch
# drain (load), drains on s, in the n-well of the PMOS row
set load_x 3.5
set x_load [lindex $gate 1]
set x_s 6.3
set load_rows {}
set yb [expr {$vdd_y + 1.45}]
for {set left $LOAD_UNITS} {$left > 0} {incr left -6} {
    set row [unit_row [lindex $MLOAD 0] $load_x $yb [lindex $MLOAD 1] [lindex $MLOAD 2] [expr {min($left, 6)}] 0]
    lassign $row columns sbar dbar gate_x gate_y
    bar $sbar [expr {$x_load - 0.18}] [expr {[lindex $columns end] + 0.115}]
    bar $dbar [expr {[lindex $columns 1] - 0.115}] [expr {[lindex $columns end-1] + 0.115}]
    via1 $x_load $sbar
    via1 $x_s $dbar
    via1 $gate_x $gate_y
    lappend load_rows $row
    set yb [expr {$yb + [lindex $MLOAD 1] + 1.8}]
}
set load_top [expr {[lindex $load_rows end 2] + 0.15}]
r nwell 0.1 [expr {$yp - $pmax - 0.18}] [expr {[lindex $load_rows 0 0 end] + 0.4}] [expr {$load_top + 0.35}]

# device terminals to the channel
drop [lindex $pre 1] [expr {$yp - [lindex $MPRE 1]}] $y_s
drop [lindex $gate 0] [lindex $gate 2] $y_sense
drop [lindex $sp 0] [lindex $sp 2] $y_s
drop [lindex $sp 1] [expr {$yp - [lindex $MSP 1]}] $y_sense
drop [lindex $cp 0] [lindex $cp 2] $y_sense
drop [lindex $cp 1] [expr {$yp - [lindex $MCP 1]}] $y_fb
drop [lindex $bias_columns 1] [expr {$yn + [lindex $MBIAS 1]}] $y_bl
drop [lindex $cas 0] [expr {$yn + 0.9 + [lindex $MCAS 1]}] $y_bl
drop [lindex $cas 1] [expr {$yn + 0.9 + [lindex $MCAS 1]}] $y_s
drop [lindex $sn 0] [lindex $sn 2] $y_s
drop [lindex $sn 1] [expr {$yn + [lindex $MSN 1]}] $y_sense
drop [lindex $cn 0] [lindex $cn 2] $y_sense
drop [lindex $cn 1] [expr {$yn + [lindex $MCN 1]}] $y_fb
drop [lindex $ln1 0] [lindex $ln1 2] $y_sense
drop [lindex $ln1 1] [expr {$yn + [lindex $MLN1 1]}] $y_shiftn_a
drop [lindex $ln2 0] [lindex $ln2 2] $y_fb
drop [lindex $ln2 1] [expr {$yn + [lindex $MLN2 1]}] $y_shift_a

track $y_bl [lindex $bias_columns 1] $X_BL
track $y_s [lindex $pre 1] [lindex $sn 0]
track $y_gate [lindex $cas 0] $X_VDD
track $y_sense [lindex $gate 0] [lindex $ln1 0]
track $y_fb [lindex $cp 1] [lindex $ln2 0]
track $y_shiftn_a [lindex $ln1 1] [lindex $ln1 1]
track $y_shift_a [lindex $ln2 1] [lindex $ln2 1]
track $y_shiftn [lindex $lp1 1] [lindex $ln1 1]
track $y_shift [lindex $lp1 0] [lindex $ln2 1]
track $y_hit [lindex $op 1] [lindex $on 1]

# shift_n and shift cross the vss rail on metal3
foreach {x upper lower} [list [lindex $ln1 1] $y_shiftn_a $y_shiftn [lindex $ln2 1] $y_shift_a $y_shift] {
    via2 $x $upper
    via2 $x $lower
    r m3 [expr {$x - 0.15}] $lower [expr {$x + 0.15}] $upper
}

# lines from above reach their tracks on metal3, over the channel
proc hop {x from to} {
    via2 $x $from
    via2 $x $to
    r m3 [expr {$x - 0.15}] [expr {min($from, $to)}] [expr {$x + 0.15}] [expr {max($from, $to)}]
}
set SENSE_H [expr {$load_top + 0.8}]
set y_hop [expr {$y_gate + 0.72}]
column_line $X_BL $y_hop $SENSE_H
hop $X_BL $y_hop $y_bl
column_line $X_FB $y_hop $SENSE_H
hop $X_FB $y_hop $y_fb
column_line $x_s $y_hop [lindex $load_rows end 2]
hop $x_s $y_hop $y_s
column_line $x_load [lindex $load_rows end 1] [expr {$yp - 0.5}]
via1 $x_load [expr {$yp - 0.5}]
column_line $X_BP [lindex $load_rows 0 4] $SENSE_H

# bn steps left off the load array at the top, then down to the bias gates
set bn_jog [expr {$SENSE_H - 0.4}]
column_line $X_BN $bn_jog $SENSE_H
r m2 [expr {$X_BN_SENSE - $LINE / 2.0}] [expr {$bn_jog - 0.15}] [expr {$X_BN + $LINE / 2.0}] [expr {$bn_jog + 0.15}]
column_line $X_BN_SENSE $y_hop $bn_jog
via1 $bias_gate_x $bias_gate_y
hop $X_BN_SENSE $y_hop $bias_gate_y

# the cascode gate from its pad up to the gate track, which the vdd rail feeds on metal3
set cas_pad [lindex $cas 2]
via1 [lindex $cas 0] $cas_pad
hop [lindex $cas 0] $cas_pad $y_gate
column_line $X_VDD $vdd_y $SENSE_H
via1 $X_VDD $vdd_y
hop $X_VDD [expr {$vdd_y + 0.6}] $y_gate

# vss steps right of the fb hop at the top of the PMOS row, then down over the channel
set vss_x 8.45
set vss_jog [expr {$vdd_y + 0.9}]
column_line $X_VSS $vss_jog $SENSE_H
r m2 [expr {$vss_x - $LINE / 2.0}] [expr {$vss_jog - 0.15}] [expr {$X_VSS + $LINE / 2.0}] [expr {$vss_jog + 0.15}]
column_line $vss_x $y_hop $vss_jog
hop $vss_x $y_hop $vss_y
via1 $vss_x $vss_y

# pre_n on its gate pad, clear of the bitline's climb below it
set pre_x [lindex $pre 0]
set pre_y [lindex $pre 2]

port_label vdd m2 $X_VDD [expr {$SENSE_H - 0.3}]
port_label vddl m1 3.0 $vddl_y
port_label vss m2 $X_VSS [expr {$SENSE_H - 0.3}]
port_label bl m2 $X_BL [expr {$SENSE_H - 0.3}]
port_label pre_n m1 $pre_x $pre_y
port_label hit m2 [expr {[lindex $on 1] - 0.6}] $y_hit
port_label bp m2 $X_BP [expr {$SENSE_H - 0.3}]
port_label bn m2 $X_BN [expr {$SENSE_H - 0.2}]
port_label fb m2 $X_FB [expr {$SENSE_H - 0.3}]
write_cell sense

# slice: sense at the foot of the bitline, the limiter above it, four pixels at the pixel pitch

new_cell slice
getcell sense child 0 0 parent 0 0
getcell limiter child 0 0 parent 0 ${SENSE_H}um
set pixel0 [expr {$SENSE_H + $LIMITER_H}]
for {set k 0} {$k < 4} {incr k} {
    set y [expr {$pixel0 + $k * $PIXEL_H}]
    getcell pixel child 0 0 parent 0 ${y}um
    pin ramp$k m3 1.0 [expr {$y + 3.585}]
    pin rst$k m3 1.0 [expr {$y + $rst_y}]
    pin rwl$k m3 1.0 [expr {$y + $rwl_y}]
    pin pd$k m1 6.345 [expr {$y + $pd_pad}]
}

pin vdd m2 $X_VDD [expr {$pixel0 + 3.0}]
pin vss m2 $X_VSS [expr {$pixel0 + 6.0}]
pin bl m2 $X_BL [expr {$pixel0 + 6.0}]
pin vrst m2 $X_VRST [expr {$pixel0 + 6.0}]
pin vdc m2 $X_VDC [expr {$pixel0 + 3.0}]
pin vsc m2 $X_VSC [expr {$pixel0 + 6.0}]
pin bp m2 $gate7 [expr {$SENSE_H + [lindex $rows7 0 4]}]
pin bn m2 $gate9 [expr {$SENSE_H + [lindex $rows9 0 4]}]
pin vddl m1 3.0 $vddl_y
pin pre_n m1 $pre_x $pre_y
pin hit m2 [expr {[lindex $on 1] - 0.6}] $y_hit
write_cell slice
puts [format "pixel pitch %.2f x %.2f um, slice %.2f x %.2f um" $PIXEL_W $PIXEL_H $PIXEL_W [expr {$pixel0 + 4 * $PIXEL_H}]]
quit -noprompt
