# aqc24 core: the divider's and combiner's HBTs and rbal, drawn as one cell.
# Run from the project's root by make layout (magic -dnull -noconsole -rcfile <kit magicrc> layout/core.tcl).

# rbal sizes in um, copied from the rbal schematic. Every unit is drawn from Runit, Munit and Rgate.
set rbal_sizes {
    Rfix  {w 8    l 1.765 model rppd}
    Runit {w 1    l 1.98 model rppd}
    Munit {w 5    l 0.45 ng 2}
    Rgate {w 0.5  l 20   model rppd}
}

# the gate that switches each unit, row by row from the bottom; Rfix opens the bottom row
set rbal_rows {
    {gate1 gate2 gate5 gate5 gate3}
    {gate4 gate6 gate6 gate7 gate7}
}

# cascode base grounds, copied from the div_hbt and comb_hbt schematics
set base_sizes {
    cbase_div  {w 25.77 l 25.77 model cmim}
    cbase_comb {w 20    l 20    model cmim}
    rstop      {w 4     l 0.5   model rppd}
    rdamp      {w 40    l 0.5   model rppd}
}

# HBT arrays. A is the NA side's device of a pair (Q2, Q4, Q6) and B the NB side's; the column
# pattern swaps A and B under the mirror and puts both centroids on the antenna axis.
set pitch_x 5.8
set pitch_y 6.21
set columns {B A A B A B B A}
set pair_rows 10
set cascode_rows 5
set line_inner 1.75
set line_outer 2.25
set emitter_half 0.3
set track_width 1.5
set track_end 25.0
set ground_x 23.2

# rbal's corner on NB's side, and its dummy's on NA's side
set rbal_x 28.0
set rbal_y 13.0

set out_dir build/layout
file mkdir $out_dir

proc size {device key} {
    return [dict get [dict get $::rbal_sizes $device] $key]
}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# kit devices

set specs [list "npn_nx1 npn13G2 Nx=1" "npn_nx10 npn13G2 Nx=10"]
foreach device [dict keys $rbal_sizes] {
    set cell [string tolower $device]
    if {[string match M* $device]} {
        set finger [expr {[size $device w] / [size $device ng]}]
        if {abs($finger * 100 - round($finger * 100)) > 1e-6} {
            error "$device: a finger of $finger um is no multiple of 10 nm, and the PCell would draw it without contacts"
        }
        lappend specs "$cell nmosHV w=[size $device w]u l=[size $device l]u ng=[size $device ng]"
    } else {
        lappend specs "$cell [size $device model] w=[size $device w]u l=[size $device l]u b=0"
    }
}
dict for {cell sizes} $base_sizes {
    set spec "$cell [dict get $sizes model] w=[dict get $sizes w]u l=[dict get $sizes l]u"
    if {[dict get $sizes model] eq "rppd"} {append spec " b=0"}
    lappend specs $spec
}
set env(KLAYOUT_PATH) $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
exec klayout -zz -r layout/devices.py -rd out=$out_dir/devices.gds -rd cells=[join $specs ";"] >@ stdout 2>@ stderr

gds readonly true
gds read $out_dir/devices.gds
cellname create core
load core

# Drawing primitives. Local coordinates go through an offset and a mirror in x, so that rbal's
# wiring can be drawn again as its dummy; with devices off, only metal and vias are painted. A flip
# in y (upside down, devices and all) draws rbal's upper row.

set origin_x 0.0
set origin_y 0.0
set mirror 1
set flip 1
set devices on

proc frame {x y m d} {
    set ::origin_x $x
    set ::origin_y $y
    set ::mirror $m
    set ::devices $d
}

proc box_at {x1 y1 x2 y2} {
    set xa [snap [expr {$::origin_x + $::mirror * $x1}]]
    set xb [snap [expr {$::origin_x + $::mirror * $x2}]]
    set ya [snap [expr {$::origin_y + $::flip * $y1}]]
    set yb [snap [expr {$::origin_y + $::flip * $y2}]]
    if {$xa > $xb} {lassign [list $xb $xa] xa xb}
    if {$ya > $yb} {lassign [list $yb $ya] ya yb}
    box ${xa}um ${ya}um ${xb}um ${yb}um
}

proc rect {layer x1 y1 x2 y2} {
    if {$::devices eq "off" && $layer in {poly pc psc}} return
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y} {
    if {$::devices eq "off"} return
    set gx [snap [expr {$::origin_x + $::mirror * $x}]]
    set gy [snap [expr {$::origin_y + $::flip * $y}]]
    box ${gx}um ${gy}um ${gx}um ${gy}um
    if {$::flip < 0} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
}

proc pin {name layer x y} {
    if {$::devices eq "off"} return
    box_at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# a via of one layer over the overlap of two wires, inset so both metals enclose it
proc via {layer x1 y1 x2 y2 {inset 0.05}} {
    rect $layer [expr {min($x1,$x2) + $inset}] [expr {min($y1,$y2) + $inset}] \
        [expr {max($x1,$x2) - $inset}] [expr {max($y1,$y2) - $inset}]
}

# Tracks: horizontal Metal3 buses across the arrays. A crossed pair swaps its two tracks at the
# antenna axis, so the NA net's bus is the mirror image of the NB net's (less the Metal4 bridge).

proc track {name y} {
    set half [expr {$::track_width / 2}]
    rect metal3 -$::track_end [expr {$y - $half}] $::track_end [expr {$y + $half}]
    pin $name metal3 [expr {-$::track_end + 0.5}] $y
    set ::track_of($name) [list $y $y]
}

proc crossed_pair {na_net nb_net low high} {
    set w $::track_width
    set half [expr {$w / 2}]
    set jog 0.4
    set gap 0.65
    set end $::track_end

    rect metal3 -$end [expr {$low - $half}] $jog [expr {$low + $half}]
    rect metal3 -$jog [expr {$low - $half}] $jog [expr {$high + $half}]
    rect metal3 -$jog [expr {$high - $half}] $end [expr {$high + $half}]

    rect metal3 -$end [expr {$high - $half}] -$gap [expr {$high + $half}]
    rect metal4 [expr {-$gap - $w}] [expr {$high - $half}] [expr {$gap + $w}] [expr {$high + $half}]
    rect metal4 $gap [expr {$low - $half}] [expr {$gap + $w}] [expr {$high + $half}]
    rect metal3 $gap [expr {$low - $half}] $end [expr {$low + $half}]
    via via3 [expr {-$gap - $w}] [expr {$high - $half}] -$gap [expr {$high + $half}] 0.1
    via via3 $gap [expr {$low - $half}] [expr {$gap + $w}] [expr {$low + $half}] 0.1

    pin $na_net metal3 [expr {-$end + 0.5}] $low
    pin $nb_net metal3 [expr {$end - 0.5}] $low
    set ::track_of($na_net) [list $low $high]
    set ::track_of($nb_net) [list $high $low]
}

# the y of a net's track at x (left or right of the axis)
proc track_y {net x} {
    lassign $::track_of($net) left right
    return [expr {$x < 0 ? $left : $right}]
}

# a column line meets its net's track
proc tap {net xa xb} {
    set y [track_y $net [expr {($xa + $xb) / 2}]]
    set half [expr {$::track_width / 2}]
    via via2 $xa [expr {$y - $half + 0.05}] $xb [expr {$y + $half - 0.05}]
}

proc track_bottom {net} {
    return [expr {min([lindex $::track_of($net) 0], [lindex $::track_of($net) 1]) - $::track_width / 2}]
}

proc track_top {net} {
    return [expr {max([lindex $::track_of($net) 0], [lindex $::track_of($net) 1]) + $::track_width / 2}]
}

# HBT columns. Every column carries three Metal2 lines: emitter in the middle over the cells'
# plates, collector on the side away from the axis and base on the side toward it, so a column
# and its mirror are wired alike.

proc column_x {k} {
    return [expr {($k - ([llength $::columns] - 1) / 2.0) * $::pitch_x}]
}

proc side {x} {
    return [expr {$x < 0 ? -1 : 1}]
}

proc collector_line {x} {
    set s [side $x]
    return [list [expr {$x + $s * $::line_inner}] [expr {$x + $s * $::line_outer}]]
}

proc base_line {x} {
    set s [side $x]
    return [list [expr {$x - $s * $::line_inner}] [expr {$x - $s * $::line_outer}]]
}

proc emitter_line {x} {
    return [list [expr {$x - $::emitter_half}] [expr {$x + $::emitter_half}]]
}

# One Nx=1 HBT. The cell brings its emitter up to a Metal2 plate; collector and base go out
# sideways on Metal1 to lines that pass beside the plates.
proc hbt {x y} {
    set s [side $x]
    set middle [expr {($::line_inner + $::line_outer) / 2}]
    place npn_nx1 $x $y
    rect metal1 [expr {$x + $s * 0.75}] [expr {$y + 1.01}] [expr {$x + $s * ($::line_outer + 0.05)}] [expr {$y + 1.7}]
    via via1 [expr {$x + $s * ($middle - 0.2)}] [expr {$y + 1.15}] [expr {$x + $s * ($middle + 0.2)}] [expr {$y + 1.6}] 0
    rect metal1 [expr {$x - $s * 0.75}] [expr {$y - 1.7}] [expr {$x - $s * ($::line_outer + 0.05)}] [expr {$y - 1.01}]
    via via1 [expr {$x - $s * ($middle - 0.2)}] [expr {$y - 1.6}] [expr {$x - $s * ($middle + 0.2)}] [expr {$y - 1.15}] 0
}

# Substrate ties: contacts and Metal1 along every ring segment of an array (the rings of
# neighbouring HBTs overlap at this pitch), all on gnd.
proc ring_ties {xs ys} {
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    foreach x $xs {
        rect psc [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
        rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    }
    foreach y $ys {
        rect psc [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        rect metal1 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    }
}

# rows of HBTs from y0 up, with their substrate ties
proc hbt_array {y0 rows} {
    set ys {}
    for {set r 0} {$r < $rows} {incr r} {
        foreach k [lsearch -all $::columns *] {
            hbt [column_x $k] [expr {$y0 + $r * $::pitch_y}]
        }
        lappend ys [expr {$y0 + $r * $::pitch_y - 2.88}]
    }
    lappend ys [expr {$y0 + ($rows - 1) * $::pitch_y + 3.33}]
    set xs {}
    for {set k 0} {$k <= [llength $::columns]} {incr k} {
        lappend xs [expr {[column_x $k] - $::pitch_x / 2}]
    }
    ring_ties $xs $ys
}

# common centroid check: types alternate under the mirror and share one centroid
set sum(A) 0.0
set sum(B) 0.0
set count [llength $columns]
for {set k 0} {$k < $count} {incr k} {
    set type [lindex $columns $k]
    set sum($type) [expr {$sum($type) + [column_x $k]}]
    if {$type eq [lindex $columns [expr {$count - 1 - $k}]]} {
        error "column $k and its mirror are of one type"
    }
}
if {abs($sum(A) - $sum(B)) > 1e-6} {
    error "columns A and B do not share a centroid"
}

# Rows and tracks are placed from the bottom up, in um; tracks are 1.5 um wide on a 2 um pitch.

frame 0 0 1 on

# Q1, Nx=10, centred on the antenna axis; its emitters share one Metal2 plate in the cell

set q1_x [expr {-4.5 * 1.85}]
place npn_nx10 $q1_x 0
rect metal1 [expr {$q1_x - 0.925}] 1.01 [expr {-$q1_x + 0.925}] 2.2
rect metal2 [expr {$q1_x - 0.925}] 1.1 [expr {-$q1_x + 0.925}] 2.2
via via1 [expr {$q1_x - 0.7}] 1.3 [expr {-$q1_x + 0.7}] 1.9 0
rect metal1 [expr {$q1_x - 0.975}] -2.2 [expr {-$q1_x + 0.975}] -1.01
rect metal2 [expr {$q1_x - 0.975}] -2.2 [expr {-$q1_x + 0.975}] -1.1
via via1 [expr {$q1_x - 0.7}] -1.9 [expr {-$q1_x + 0.7}] -1.3 0
pin e1 metal2 0 0
pin c1 metal2 0 1.6
pin b1 metal2 0 -1.6
set q1_ring [expr {-$q1_x + 3.15 - 0.25}]
ring_ties [list -$q1_ring $q1_ring] {-2.88 3.33}
rect metal1 -[expr {$ground_x + 0.15}] -3.03 [expr {$ground_x + 0.15}] -2.73

# Q2/Q3: one row, collectors up to the na/nb pair, bases and emitters down

track vbcbase 5.5
crossed_pair e2 e3 7.5 9.5
set row_y 14.13
crossed_pair na nb 19.5 21.5

# a column's base and emitter lines from its top device down to their tracks
proc base_and_emitter {x top base_track emitter_track base emitter} {
    lassign [base_line $x] xa xb
    rect metal2 $xa [expr {$top - 1.1}] $xb [track_bottom $base_track]
    tap $base $xa $xb
    lassign [emitter_line $x] xa xb
    rect metal2 $xa $top $xb [track_bottom $emitter_track]
    tap $emitter $xa $xb
}

hbt_array $row_y 1
set names {A {na vbcbase e2} B {nb vbcbase e3}}
foreach k [lsearch -all $columns *] {
    set x [column_x $k]
    lassign [dict get $names [lindex $columns $k]] collector base emitter
    lassign [collector_line $x] xa xb
    rect metal2 $xa [expr {$row_y + 1.1}] $xb [track_top na]
    tap $collector $xa $xb
    base_and_emitter $x $row_y vbcbase e2 $base $emitter
}

# Q4/Q5 below, Q6/Q7 above; a column's collector line climbs to its cascode's emitter

crossed_pair b4 b5 24.0 26.0
crossed_pair e4 e5 28.0 30.0
set pair_y 34.63
set pair_top [expr {$pair_y + ($pair_rows - 1) * $pitch_y}]
crossed_pair x4 x5 96.0 98.0
set cascode_y 102.63
set cascode_top [expr {$cascode_y + ($cascode_rows - 1) * $pitch_y}]
crossed_pair c6 c7 133.0 135.0
track vbcascbase 137.0

hbt_array $pair_y $pair_rows
hbt_array $cascode_y $cascode_rows
set names {A {x4 b4 e4 c6} B {x5 b5 e5 c7}}
set jog 99.15
foreach k [lsearch -all $columns *] {
    set x [column_x $k]
    lassign [dict get $names [lindex $columns $k]] middle base emitter collector

    base_and_emitter $x $pair_top b4 e4 $base $emitter

    lassign [collector_line $x] xa xb
    rect metal2 $xa [expr {$pair_y + 1.1}] $xb [expr {$jog + 0.25}]
    tap $middle $xa $xb
    lassign [emitter_line $x] ea eb
    rect metal2 [expr {min($xa, $xb, $ea, $eb)}] [expr {$jog - 0.25}] [expr {max($xa, $xb, $ea, $eb)}] [expr {$jog + 0.25}]
    rect metal2 $ea [expr {$jog - 0.25}] $eb $cascode_top

    lassign [collector_line $x] xa xb
    rect metal2 $xa [expr {$cascode_y + 1.1}] $xb [track_top c6]
    tap $collector $xa $xb
    lassign [base_line $x] xa xb
    rect metal2 $xa [expr {$cascode_y - 1.65}] $xb [track_top vbcascbase]
    tap vbcascbase $xa $xb
}

# Cascode base grounds. Each shared base track gets a stopper at its left end, whose lower head is
# the bias pin, and a local MIM centred over it on Metal5 and TopMetal1. The MIM's top plate is a pin
# of its own: the level above joins it to the track through the track's estimated inductance,
# because the extraction would otherwise merge plate and bases at 0 pH.

proc base_size {cell key} {
    return [dict get [dict get $::base_sizes $cell] $key]
}

# stopper body upright, upper head under the track's extension, lower head down to the bias pin
proc base_stopper {track bias} {
    set x0 -30.0
    set w [base_size rstop w]
    set y [lindex $::track_of($track) 0]
    set top [expr {$y - 0.5}]
    set y0 [expr {$top - [base_size rstop l]}]
    place rstop $x0 $y0

    rect metal3 $x0 [expr {$y - 0.75}] -$::track_end [expr {$y + 0.75}]
    via via1 [expr {$x0 + 0.07}] [expr {$top + 0.18}] [expr {$x0 + $w - 0.07}] [expr {$top + 0.38}] 0
    rect metal2 $x0 [expr {$top + 0.13}] [expr {$x0 + $w}] [expr {$y + 0.75}]
    via via2 [expr {$x0 + 0.1}] [expr {$y + 0.05}] [expr {$x0 + $w - 0.1}] [expr {$y + 0.65}] 0

    via via1 [expr {$x0 + 0.07}] [expr {$y0 - 0.38}] [expr {$x0 + $w - 0.07}] [expr {$y0 - 0.18}] 0
    rect metal2 $x0 [expr {$y0 - 2.0}] [expr {$x0 + $w}] [expr {$y0 - 0.13}]
    pin $bias metal2 [expr {$x0 + $w / 2}] [expr {$y0 - 1.5}]
}

# MIM centred on the antenna axis at y, its top plate labelled
proc base_mim {cell y plate} {
    set half [expr {[base_size $cell w] / 2}]
    place $cell -$half [expr {$y - [base_size $cell l] / 2}]
    pin $plate metal6 0 $y
}

# Metal5 down to a gnd line at x, vias staggered outward (s = 1 on the right, -1 on the left)
proc ground_stack {x y s} {
    set y1 [expr {$y + 1.2}]
    rect metal1 [expr {$x - 0.35}] $y [expr {$x + 0.35}] $y1
    rect metal2 [expr {$x - $s * 0.35}] $y [expr {$x + $s * 0.9}] $y1
    rect metal3 [expr {$x + $s * 0.3}] $y [expr {$x + $s * 1.5}] $y1
    rect metal4 [expr {$x + $s * 0.9}] $y [expr {$x + $s * 2.1}] $y1
    foreach layer {via1 via2 via3 via4} step {0 0.6 1.2 1.8} {
        set xv [expr {$x + $s * $step}]
        rect $layer [expr {$xv - 0.2}] [expr {$y + 0.2}] [expr {$xv + 0.2}] [expr {$y + 1.0}]
    }
}

# divider: the MIM's bottom plate is gnd, strapped on Metal5 to both gnd lines
base_stopper vbcbase vbc
base_mim cbase_div 5.5 vbcmim
set strap_y 11.0
set strap_end [expr {$ground_x + 2.1}]
rect metal5 -$strap_end $strap_y $strap_end [expr {$strap_y + 1.2}]
ground_stack $ground_x $strap_y 1
ground_stack -$ground_x $strap_y -1

# Combiner: the MIM's bottom plate goes to gnd through Rdamp, laid above it. Metal2 to Metal5 bars
# under Rdamp's lower head carry the plate, their vias staggered so that none stack.
base_stopper vbcascbase vbcasc
set mim_y 139.5
base_mim cbase_comb $mim_y vbcascmim
set damp_half [expr {[base_size rdamp w] / 2}]
set damp_y0 [expr {$mim_y + [base_size cbase_comb l] / 2 + 3.0}]
place rdamp -$damp_half $damp_y0
set bar_bottom [expr {$damp_y0 - 2.2}]
set bar_top [expr {$damp_y0 - 0.6}]
rect metal5 -$damp_half [expr {$bar_bottom - 1.0}] $damp_half $bar_top
rect metal4 -$damp_half $bar_bottom $damp_half $bar_top
rect metal3 -$damp_half $bar_bottom $damp_half $bar_top
rect metal2 -$damp_half $bar_bottom $damp_half [expr {$damp_y0 - 0.13}]
via via1 [expr {-$damp_half + 0.07}] [expr {$damp_y0 - 0.38}] [expr {$damp_half - 0.07}] [expr {$damp_y0 - 0.18}] 0
foreach layer {via2 via3 via4} inner {13.5 6.0 0.0} outer {19.5 12.0 4.0} {
    foreach s {-1 1} {
        via $layer [expr {$s * $inner}] [expr {$bar_bottom + 0.2}] [expr {$s * $outer}] [expr {$bar_top - 0.2}] 0
    }
}
set damp_top [expr {$damp_y0 + [base_size rdamp l]}]
rect metal1 [expr {-$ground_x - 0.15}] [expr {$damp_top + 0.13}] [expr {$ground_x + 0.15}] [expr {$damp_top + 0.43}]

# gnd: Metal1 down both sides of the arrays, up to Rdamp's upper head
set top [expr {$damp_top + 0.43}]
rect metal1 [expr {-$ground_x - 0.15}] -3.03 [expr {-$ground_x + 0.15}] $top
rect metal1 [expr {$ground_x - 0.15}] -3.03 [expr {$ground_x + 0.15}] $top
pin gnd metal1 -$ground_x 0

# rbal: two rows of unit branches on one rb bus, the upper row drawn upside down, with Rfix at the
# left of the lower row. A unit is Runit over its switch, with Rgate hanging below. In local um, y = 0 at the
# bottom row's diffusion. The nmosHV cell puts its first gate 0.34 um in and its fingers l + 0.38 um
# apart.

proc finger {} {
    return [expr {double([size Munit w]) / [size Munit ng]}]
}

proc finger_pitch {} {
    return [expr {[size Munit l] + 0.38}]
}

proc unit_pitch {} {
    return [expr {max([size Munit ng] * [finger_pitch] + 0.3, [size Runit w]) + 2.5}]
}

# Runit clears its switch's thick-oxide edge by 0.5 um, and the gnd band must fit the finger.
proc rbal_top {} {
    return [expr {ceil(([finger] + 1.63 + [size Runit l]) * 20) / 20.0}]
}

# one unit at x0: Runit up to the rb bus, switch sources to the gnd band, Rgate down to its pad
proc rbal_unit {x0 top band} {
    set fingers [size Munit ng]
    set pitch [finger_pitch]
    set height [finger]
    set w [size Runit w]
    set y0 [expr {$top - [size Runit l]}]

    place runit $x0 $y0
    rect metal1 [expr {$x0 + 0.02}] [expr {$top + 0.13}] [expr {$x0 + $w - 0.02}] [expr {$top + 0.43}]
    via via1 [expr {$x0 + 0.07}] [expr {$top + 0.18}] [expr {$x0 + $w - 0.07}] [expr {$top + 0.38}] 0

    place munit $x0 0
    set last_drain 0
    for {set f 0} {$f <= $fingers} {incr f} {
        set cx [expr {$x0 + 0.15 + $f * $pitch}]
        if {$f % 2 == 0} {
            rect metal1 [expr {$cx - 0.15}] 0.55 [expr {$cx + 0.15}] [expr {$band - 0.05}]
            via via1 [expr {$cx - 0.1}] 0.6 [expr {$cx + 0.1}] [expr {$band - 0.1}] 0
        } else {
            rect metal1 [expr {$cx - 0.08}] [expr {$height - 0.14}] [expr {$cx + 0.08}] [expr {$height + 0.86}]
            set last_drain $cx
        }
    }
    set bar [expr {$height + 0.46}]
    rect metal1 [expr {$x0 + 0.02}] $bar [expr {max($last_drain + 0.08, $x0 + $w - 0.02)}] [expr {$bar + 0.4}]
    rect metal1 [expr {$x0 + 0.02}] $bar [expr {$x0 + $w - 0.02}] [expr {$y0 - 0.13}]

    # gates: each finger to a poly contact below, one Metal1 bar to Rgate
    for {set g 0} {$g < $fingers} {incr g} {
        set gx [expr {$x0 + 0.34 + [size Munit l] / 2 + $g * $pitch}]
        rect poly [expr {$gx - 0.225}] -0.95 [expr {$gx + 0.225}] -0.1
        rect pc [expr {$gx - 0.18}] -0.9 [expr {$gx + 0.18}] -0.54
    }
    rect metal1 [expr {$x0 + 0.02}] -0.9 [expr {$gx + 0.18}] -0.54

    set length [size Rgate l]
    set width [size Rgate w]
    set yg [expr {-1.3 - $length - 0.61}]
    place rgate $x0 $yg
    rect metal1 [expr {$x0 + 0.02}] [expr {$yg + $length + 0.13}] [expr {$x0 + $width - 0.02}] -0.54
    rect metal1 [expr {$x0 + 0.02}] [expr {$yg - 0.43}] [expr {$x0 + $width - 0.02}] [expr {$yg - 0.13}]
    via via1 [expr {$x0 + $width / 2 - 0.1}] [expr {$yg - 0.38}] [expr {$x0 + $width / 2 + 0.1}] [expr {$yg - 0.18}] 0
    rect metal2 $x0 [expr {$yg - 0.13}] [expr {$x0 + $width}] [expr {$yg - 2.0}]

    # substrate tie left of the switch
    rect psc [expr {$x0 - 1.2}] 0 [expr {$x0 - 0.84}] [expr {$band + 0.5}]
    rect metal1 [expr {$x0 - 1.2}] 0 [expr {$x0 - 0.84}] [expr {$band + 0.5}]
    via via1 [expr {$x0 - 1.12}] 0.6 [expr {$x0 - 0.92}] [expr {$band - 0.1}] 0
    return $yg
}

# a row's units from x, under an rb bus from start; the units of one gate sit side by side and
# share one gate pad
proc rbal_row {gates x right top band start} {
    rect metal2 $start [expr {$top + 0.13}] $right [expr {$top + 1.13}]
    rect metal2 -2.0 0.5 [expr {$right + 2.0}] $band
    set previous ""
    foreach gate $gates {
        set yg [rbal_unit $x $top $band]
        if {$gate eq $previous} {
            rect metal2 [expr {$x - [unit_pitch]}] [expr {$yg - 2.0}] [expr {$x + [size Rgate w]}] [expr {$yg - 1.5}]
        } else {
            pin $gate metal2 [expr {$x + [size Rgate w] / 2}] [expr {$yg - 1.8}]
        }
        set previous $gate
        set x [expr {$x + [unit_pitch]}]
    }
    foreach x [list [expr {$right + 0.84}] -1.2] {
        rect psc $x 0 [expr {$x + 0.36}] [expr {$band + 0.5}]
        rect metal1 $x 0 [expr {$x + 0.36}] [expr {$band + 0.5}]
        via via1 [expr {$x + 0.08}] 0.6 [expr {$x + 0.28}] [expr {$band - 0.1}] 0
    }

    # gnd band across to the arrays' gnd line
    set reach [expr {$::rbal_x - $::ground_x + 0.15}]
    rect metal2 -2.0 0.5 -$reach $band
    via via1 [expr {-$reach + 0.05}] 0.6 [expr {-$reach + 0.25}] [expr {$band - 0.1}] 0
}

proc rbal {} {
    set top [rbal_top]
    if {[finger] < 1.5} {
        error "rbal: switch fingers of [format %.2f [finger]] um leave no room for the gnd band"
    }
    set band [expr {[finger] - 0.5}]
    set first [expr {[size Rfix w] + 2.5}]
    set count [llength [lindex $::rbal_rows 0]]
    set right [expr {$first + $count * [unit_pitch] - 2.5}]

    set base_y $::origin_y
    if {[llength $::rbal_rows] != 2} {
        error "rbal: the rows share one rb bus, so there must be exactly two"
    }

    # Rfix straight from rb to gnd in the lower row
    set w [size Rfix w]
    place rfix 0 [expr {$top - [size Rfix l]}]
    rect metal1 0.02 [expr {$top + 0.13}] [expr {$w - 0.02}] [expr {$top + 0.43}]
    via via1 0.07 [expr {$top + 0.18}] [expr {$w - 0.07}] [expr {$top + 0.38}] 0
    rect metal1 0.02 0.6 [expr {$w - 0.02}] [expr {$top - [size Rfix l] - 0.13}]
    via via1 0.2 0.7 [expr {$w - 0.2}] [expr {$band - 0.2}] 0
    pin rb metal2 -1.5 [expr {$top + 0.63}]

    # The upper row is the lower one flipped about a line 0.3 um above the bus's centre, so that the
    # two rows' Runit heads keep their EXTBlock spacing and their buses overlap into one.
    lassign $::rbal_rows lower upper
    rbal_row $lower $first $right $top $band -2.0
    set ::flip -1
    set ::origin_y [expr {$base_y + 2 * ($top + 0.93)}]
    rbal_row $upper $first $right $top $band [expr {$first - 2.0}]
    set ::flip 1
    set ::origin_y $base_y
}

frame $rbal_x $rbal_y 1 on
rbal
frame -$rbal_x $rbal_y -1 off
rbal
frame 0 0 1 on

select top cell
gds write $out_dir/core.gds
quit -noprompt
