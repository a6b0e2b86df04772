# run from the project root with the kit's magicrc (make layout)

set pdk $env(PDK_ROOT)/ihp-sg13g2
set build build/layout
file mkdir $build

drc off
locking disable
gds readonly true
gds read $pdk/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

source layout/paint.tcl

# dummy unit: the kit cell without its emitter and base, so it extracts as no device
load npn13G2
flatten npn13G2_dummy
load npn13G2_dummy
box -4um -4um 4um 4um
foreach type {gemitterc nemitter pbasec pbase} {
    erase $type
}
rect metal1 -0.925 -1.26 0.925 1.25

load ptat
box values 0 0 0 0

# npn13G2 array: 27 x 27 units in 9 x 9 tiles of 3 x 3, Q1 at each tile centre,
# inside a ring of dummies
set pitch 7.5
set array_x 6.0
set array_y 6.0
set units 29

# channel of metal4 tracks between the lower blocks and the mirror
set track_q2 222.0
set track_va 224.0
set track_vb 226.0
set track_vptat 228.0
set track_r2 230.0

# VSS bars left and right of the array
set vss_left 1.0
set vss_right 221.0

proc substrate_ties {x y} {
    # the kit cell's ring carries no contacts; tie it on all four sides
    rect psd [expr {$x - 3.15}] [expr {$y - 0.375}] [expr {$x - 2.65}] [expr {$y + 0.825}]
    rect psc [expr {$x - 2.98}] [expr {$y - 0.275}] [expr {$x - 2.82}] [expr {$y + 0.725}]
    rect metal1 [expr {$x - 3.15}] [expr {$y - 0.375}] [expr {$x - 2.65}] [expr {$y + 0.825}]
    rect psd [expr {$x + 2.65}] [expr {$y - 0.375}] [expr {$x + 3.15}] [expr {$y + 0.825}]
    rect psc [expr {$x + 2.82}] [expr {$y - 0.275}] [expr {$x + 2.98}] [expr {$y + 0.725}]
    rect metal1 [expr {$x + 2.65}] [expr {$y - 0.375}] [expr {$x + 3.15}] [expr {$y + 0.825}]
    rect psd [expr {$x - 0.6}] [expr {$y - 3.13}] [expr {$x + 0.6}] [expr {$y - 2.63}]
    rect psc [expr {$x - 0.5}] [expr {$y - 2.96}] [expr {$x + 0.5}] [expr {$y - 2.80}]
    rect metal1 [expr {$x - 0.6}] [expr {$y - 3.13}] [expr {$x + 0.6}] [expr {$y - 2.63}]
    rect psd [expr {$x - 0.6}] [expr {$y + 3.08}] [expr {$x + 0.6}] [expr {$y + 3.58}]
    rect psc [expr {$x - 0.5}] [expr {$y + 3.25}] [expr {$x + 0.5}] [expr {$y + 3.41}]
    rect metal1 [expr {$x - 0.6}] [expr {$y + 3.08}] [expr {$x + 0.6}] [expr {$y + 3.58}]
    via 1 [expr {$x - 2.9}] $y
    via 1 [expr {$x + 2.9}] $y
}

for {set i 0} {$i < $units} {incr i} {
    set x [expr {$array_x + $i * $pitch}]
    for {set j 0} {$j < $units} {incr j} {
        set y [expr {$array_y + $j * $pitch}]
        substrate_ties $x $y
        if {$i == 0 || $j == 0 || $i == $units - 1 || $j == $units - 1} {
            place npn13G2_dummy $x $y
            continue
        }
        place npn13G2 $x $y

        # base to collector on both sides of the emitter
        rect metal1 [expr {$x - 0.925}] [expr {$y - 1.26}] [expr {$x - 0.6}] [expr {$y + 1.25}]
        rect metal1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
        rect metal1 [expr {$x - 2.0}] [expr {$y - 2.35}] [expr {$x + 2.0}] [expr {$y - 1.02}]

        # Q1 units go to the VA line right of the centre, Q2 units to the q2 line left of it
        if {($i - 1) % 3 == 1 && ($j - 1) % 3 == 1} {
            set line [expr {$x + 1.5}]
        } else {
            set line [expr {$x - 1.5}]
        }
        via 1 $line [expr {$y - 1.9}]
        via 2 $line [expr {$y - 1.9}]
    }

    # emitters and ties on metal2 rows
    set y [expr {$array_y + $i * $pitch}]
    rect metal2 $vss_left [expr {$y - 0.785}] $vss_right [expr {$y + 0.77}]
}
set array_top [expr {$array_y + ($units - 1) * $pitch}]
rect metal2 $vss_left [expr {$array_y - 0.785}] [expr {$vss_left + 1.4}] [expr {$array_top + 0.77}]
rect metal2 [expr {$vss_right - 1.4}] [expr {$array_y - 0.785}] $vss_right [expr {$array_top + 0.77}]
tag VSS metal2 [expr {$vss_left + 0.7}] [expr {$array_y + 100.0}]

# metal3 column lines up to the channel
for {set i 1} {$i < $units - 1} {incr i} {
    set x [expr {$array_x + $i * $pitch}]
    set bottom [expr {$array_y + $pitch - 2.1}]
    rect metal3 [expr {$x - 1.68}] $bottom [expr {$x - 1.32}] [expr {$track_q2 + 0.2}]
    via 3 [expr {$x - 1.5}] $track_q2
    if {($i - 1) % 3 == 1} {
        set bottom [expr {$array_y + 2 * $pitch - 2.1}]
        rect metal3 [expr {$x + 1.32}] $bottom [expr {$x + 1.68}] [expr {$track_va + 0.2}]
        via 3 [expr {$x + 1.5}] $track_va
    }
}

# resistor strips as tall as the array and the mirror, interdigitated about the block centre.
# Each strip beyond the first adds two contacted ends (9 ohm each in the kit's model, together
# 1.337 um of strip), so each chain is that much shorter and keeps the schematic's resistance.
set strip_pitch 0.68
set strip_x 226.5
set strip_y 127.2
set lengths {R1 240.51 R2 241.34 RM 237.58}
set halves {R1 22 R2 35 RM 27}
set half_count [tcl::mathop::+ {*}[dict values $halves]]

# first half by largest remainder, second half its mirror image
set order {}
set placed {R1 0 R2 0 RM 0}
for {set k 1} {$k <= $half_count} {incr k} {
    set best ""
    set lead -1e9
    foreach name {R1 R2 RM} {
        set due [expr {[dict get $halves $name] * $k / double($half_count) - [dict get $placed $name]}]
        if {$due > $lead} {
            set lead $due
            set best $name
        }
    }
    lappend order $best
    dict incr placed $best
}
set order [concat dummy dummy $order [lreverse $order] dummy dummy]

set top_track {R1 249.4 R2 250.2 RM 251.0}
set bottom_track {R1 5.0 R2 4.2 RM 3.4}
set terminal_y 252.0
set longest 241.34

proc head_stub {x from to} {
    if {$from > $to} {
        rect metal1 [expr {$x - 0.15}] [expr {$to - 0.2}] [expr {$x + 0.15}] $from
    } else {
        rect metal1 [expr {$x - 0.15}] $from [expr {$x + 0.15}] [expr {$to + 0.2}]
    }
}

set positions {R1 {} R2 {} RM {}}
set p 0
foreach name $order {
    set x [expr {$strip_x + $p * $strip_pitch}]
    incr p
    if {$name eq "dummy"} {
        # plain poly: no resistor marker, so no device
        set half [expr {$longest / 2 + 0.35}]
        rect poly [expr {$x - 0.25}] [expr {$strip_y - $half}] [expr {$x + 0.25}] [expr {$strip_y + $half}]
        continue
    }
    dict lappend positions $name $x
    set half [expr {[dict get $lengths $name] / 2}]
    set top [expr {$strip_y + $half}]
    set bottom [expr {$strip_y - $half}]
    rect nres [expr {$x - 0.25}] $bottom [expr {$x + 0.25}] $top
    rect poly [expr {$x - 0.25}] $top [expr {$x + 0.25}] [expr {$top + 0.35}]
    rect poly [expr {$x - 0.25}] [expr {$bottom - 0.35}] [expr {$x + 0.25}] $bottom
    rect pc [expr {$x - 0.08}] [expr {$top + 0.12}] [expr {$x + 0.08}] [expr {$top + 0.28}]
    rect pc [expr {$x - 0.08}] [expr {$bottom - 0.28}] [expr {$x + 0.08}] [expr {$bottom - 0.12}]
    rect metal1 [expr {$x - 0.23}] [expr {$top + 0.095}] [expr {$x + 0.23}] [expr {$top + 0.305}]
    rect metal1 [expr {$x - 0.23}] [expr {$bottom - 0.305}] [expr {$x + 0.23}] [expr {$bottom - 0.095}]
}

# series joins: strip k leaves at the bottom when k is even and at the top when k is odd
set ends {}
foreach name {R1 R2 RM} {
    set xs [dict get $positions $name]
    set half [expr {[dict get $lengths $name] / 2}]
    set top [expr {$strip_y + $half + 0.1}]
    set bottom [expr {$strip_y - $half - 0.1}]
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set a [lindex $xs $k]
        set b [lindex $xs [expr {$k + 1}]]
        if {$k % 2 == 0} {
            set y [dict get $bottom_track $name]
            head_stub $a $bottom $y
            head_stub $b $bottom $y
        } else {
            set y [dict get $top_track $name]
            head_stub $a $top $y
            head_stub $b $top $y
        }
        via 1 $a $y
        via 1 $b $y
        rect metal2 [expr {$a - 0.2}] [expr {$y - 0.2}] [expr {$b + 0.2}] [expr {$y + 0.2}]
    }

    # both ends leave at the top, through a stack to metal3
    foreach x [list [lindex $xs 0] [lindex $xs end]] {
        head_stub $x $top $terminal_y
        via 1 $x $terminal_y
        via 2 $x $terminal_y
    }
    dict set ends $name [list [lindex $xs 0] [lindex $xs end]]
}

proc riser {x from to} {
    set low [expr {min($from, $to) - 0.2}]
    set high [expr {max($from, $to) + 0.2}]
    rect metal3 [expr {$x - 0.18}] $low [expr {$x + 0.18}] $high
    via 3 $x $to
}

# R1 from VB to q2, R2 from VPTAT to r2, RM from VA to VAM
lassign [dict get $ends R1] first last
riser $first $terminal_y $track_vb
riser $last $terminal_y $track_q2
set r1_ends [list $first $last]
lassign [dict get $ends R2] first last
riser $first $terminal_y $track_vptat
riser $last $terminal_y $track_r2
set r2_ends [list $first $last]
lassign [dict get $ends RM] first last
riser $first $terminal_y $track_va
rect metal3 [expr {$last - 0.18}] [expr {$terminal_y - 2.2}] [expr {$last + 0.18}] $terminal_y
tag VAM metal3 $last [expr {$terminal_y - 1.5}]
set rm_ends [list $first $last]

# R2T: the rppd trim segment of R2, from r2 down to VSS beside the array
set trim_x 223.5
set trim_top 213.5
set trim_terminal 217.8
set trim_bottom [expr {$trim_top - 28.3}]
rect pres [expr {$trim_x - 0.25}] $trim_bottom [expr {$trim_x + 0.25}] $trim_top
rect poly [expr {$trim_x - 0.25}] $trim_top [expr {$trim_x + 0.25}] [expr {$trim_top + 0.43}]
rect poly [expr {$trim_x - 0.25}] [expr {$trim_bottom - 0.43}] [expr {$trim_x + 0.25}] $trim_bottom
rect pc [expr {$trim_x - 0.08}] [expr {$trim_top + 0.2}] [expr {$trim_x + 0.08}] [expr {$trim_top + 0.36}]
rect pc [expr {$trim_x - 0.08}] [expr {$trim_bottom - 0.36}] [expr {$trim_x + 0.08}] [expr {$trim_bottom - 0.2}]
rect metal1 [expr {$trim_x - 0.23}] [expr {$trim_top + 0.175}] [expr {$trim_x + 0.23}] [expr {$trim_top + 0.385}]
rect metal1 [expr {$trim_x - 0.23}] [expr {$trim_bottom - 0.385}] [expr {$trim_x + 0.23}] [expr {$trim_bottom - 0.175}]

# Magic writes no EXTBlock over rppd; a mask hint puts it in (0.18 um beyond the poly)
set hint [list [expr {$trim_x - 0.43}] [expr {$trim_bottom - 0.61}] [expr {$trim_x + 0.43}] [expr {$trim_top + 0.61}]]
property MASKHINTS_EXTBLOCK $hint

head_stub $trim_x [expr {$trim_top + 0.18}] $trim_terminal
via 1 $trim_x $trim_terminal
via 2 $trim_x $trim_terminal
riser $trim_x $trim_terminal $track_r2
set y [expr {$trim_bottom - 0.28}]
rect metal1 [expr {$vss_right - 0.9}] [expr {$y - 0.15}] [expr {$trim_x + 0.15}] [expr {$y + 0.15}]
via 1 [expr {$vss_right - 0.7}] $y

# cascoded PMOS mirror: eleven strips, each a left and a right unit on a shared source, legs
# A : B : O : I = 8 : 1 : 8 : 1 placed about the centre, dummy strips at both ends
set mirror_x 23.8
set mirror_y 232.5
set columns {left {D A O A O I O A O A D} right {D A O A O B O A O A D}}
set side_sign {left -1 right 1}
set first_strip 2.1
set strip_step 12.3
set well_x 174.4
set well_y 137.2
set mid [expr {$well_x / 2}]
set inner {A a O o}
set output {A VA O VPTAT B VB I IBIAS}

# metal3 tracks over the gates, as distances from the centre; the spare track carries VB or IBIAS
set lanes {a 78.0 o 76.8 VA 75.6 VPTAT 74.4 spare 73.2 PG 72.0 PCAS 84.05}

proc mirror_rect {type x1 y1 x2 y2} {
    global mirror_x mirror_y
    rect $type [expr {$mirror_x + $x1}] [expr {$mirror_y + $y1}] [expr {$mirror_x + $x2}] [expr {$mirror_y + $y2}]
}

# x given as distances from the centre on one side
proc half_rect {type sign x1 y1 x2 y2} {
    global mid
    set a [expr {$mid + $sign * $x1}]
    set b [expr {$mid + $sign * $x2}]
    mirror_rect $type [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc half_via {level sign x y} {
    global mirror_x mirror_y mid
    via $level [expr {$mirror_x + $mid + $sign * $x}] [expr {$mirror_y + $y}]
}

proc lane {net sign} {
    global lanes
    if {$net in {VB IBIAS}} {
        set net spare
    }
    return [expr {$sign * [dict get $lanes $net]}]
}

# well and its tie ring on VDD
mirror_rect nwell 0 0 $well_x $well_y
foreach {x1 y1 x2 y2} [list 0.7 0.7 [expr {$well_x - 0.7}] 1.2 \
                            0.7 [expr {$well_y - 1.2}] [expr {$well_x - 0.7}] [expr {$well_y - 0.7}] \
                            0.7 0.7 1.2 [expr {$well_y - 0.7}] \
                            [expr {$well_x - 1.2}] 0.7 [expr {$well_x - 0.7}] [expr {$well_y - 0.7}]] {
    mirror_rect hvnsd $x1 $y1 $x2 $y2
    mirror_rect metal1 $x1 $y1 $x2 $y2
}
mirror_rect hvnsc 1.0 0.87 [expr {$well_x - 1.0}] 1.03
mirror_rect hvnsc 1.0 [expr {$well_y - 1.03}] [expr {$well_x - 1.0}] [expr {$well_y - 0.87}]
mirror_rect hvnsc 0.87 1.0 1.03 [expr {$well_y - 1.0}]
mirror_rect hvnsc [expr {$well_x - 1.03}] 1.0 [expr {$well_x - 0.87}] [expr {$well_y - 1.0}]

# one thick-oxide region over the whole block; Magic leaves slivers between the ring and the strips
set hint [list [expr {$mirror_x + 0.43}] [expr {$mirror_y + 0.43}] [expr {$mirror_x + $well_x - 0.43}] [expr {$mirror_y + $well_y - 0.43}]]
property MASKHINTS_THKOX $hint

# the strip's sources and every tie on one metal1 spine
mirror_rect metal1 [expr {$mid - 0.15}] 0.7 [expr {$mid + 0.15}] [expr {$well_y - 0.7}]

# unit along x from the centre: source contact, PG gate 0.25 to 80.25 (80 um), inner node contact,
# then a 2 um neck for the PCAS gate (2u/2u) and the leg output contact
for {set strip 0} {$strip < 11} {incr strip} {
    set y [expr {$first_strip + $strip * $strip_step}]
    set top [expr {$y + 10.0}]
    mirror_rect hvpdc [expr {$mid - 0.08}] [expr {$y + 0.2}] [expr {$mid + 0.08}] [expr {$y + 9.8}]

    # a tie row in the gap above every strip except the last, whose gap holds the ring
    if {$strip < 10} {
        mirror_rect hvnsd 0.7 [expr {$top + 0.9}] [expr {$well_x - 0.7}] [expr {$top + 1.4}]
        mirror_rect metal1 0.7 [expr {$top + 0.9}] [expr {$well_x - 0.7}] [expr {$top + 1.4}]
        mirror_rect hvnsc 1.0 [expr {$top + 1.07}] [expr {$well_x - 1.0}] [expr {$top + 1.23}]
    }

    foreach side {left right} {
        set sign [dict get $side_sign $side]
        set leg [lindex [dict get $columns $side] $strip]

        half_rect hvpdiff $sign 0 $y 80.95 $top
        half_rect hvpdiff $sign 80.95 [expr {$y + 4.0}] 83.85 [expr {$y + 6.0}]
        half_rect poly $sign 0.25 [expr {$y - 0.4}] 80.25 [expr {$top + 0.6}]
        half_rect poly $sign 81.35 [expr {$y + 3.6}] 83.35 [expr {$top + 0.6}]
        half_rect poly $sign 81.35 $top 84.5 [expr {$top + 0.6}]
        half_rect hvpdc $sign 80.47 [expr {$y + 0.2}] 80.63 [expr {$y + 9.8}]
        half_rect metal1 $sign 80.4 [expr {$y + 0.15}] 80.7 [expr {$y + 9.85}]
        half_rect hvpdc $sign 83.52 [expr {$y + 4.2}] 83.68 [expr {$y + 5.8}]
        half_rect metal1 $sign 83.45 [expr {$y + 4.15}] 83.75 [expr {$y + 5.85}]

        # gate contacts on flaps above the strip
        half_rect pc $sign 1.0 [expr {$top + 0.25}] 70.0 [expr {$top + 0.41}]
        half_rect pc $sign 81.5 [expr {$top + 0.25}] 82.6 [expr {$top + 0.41}]
        if {$leg eq "D"} {
            # every terminal on VDD: a bar to the spine, the gate contacts onto the tie row above
            half_rect metal1 $sign 0 [expr {$y + 4.6}] 83.75 [expr {$y + 5.4}]
            half_rect metal1 $sign 0.5 [expr {$top + 0.18}] 79.8 [expr {$top + 1.4}]
            half_rect metal1 $sign 81.4 [expr {$top + 0.18}] 84.45 [expr {$top + 1.4}]
            continue
        }
        half_rect metal1 $sign 0.5 [expr {$top + 0.18}] 79.8 [expr {$top + 0.48}]
        half_rect metal1 $sign 81.4 [expr {$top + 0.18}] 84.45 [expr {$top + 0.48}]
        foreach net {PG PCAS} {
            set x [expr {abs([lane $net $sign])}]
            half_via 1 $sign $x [expr {$top + 0.33}]
            half_via 2 $sign $x [expr {$top + 0.33}]
        }

        # inner node (not for the single B and I units) and leg output over to their tracks
        set stubs [list 83.6 [expr {$y + 5.0}] [dict get $output $leg]]
        if {[dict exists $inner $leg]} {
            lappend stubs 80.55 [expr {$y + 7.5}] [dict get $inner $leg]
        }
        foreach {x stub net} $stubs {
            set track [expr {abs([lane $net $sign])}]
            half_via 1 $sign $x $stub
            half_rect metal2 $sign [expr {$track - 0.2}] [expr {$stub - 0.2}] [expr {$x + 0.2}] [expr {$stub + 0.2}]
            half_via 2 $sign $track $stub
        }
    }
}

foreach side {left right} {
    set sign [dict get $side_sign $side]
    foreach x [dict values $lanes] {
        half_rect metal3 $sign [expr {$x - 0.18}] 0.7 [expr {$x + 0.18}] [expr {$well_y - 0.7}]
    }
}

# metal4 joins the two halves
set joins {PG 3.0 PCAS 4.5 a 6.0 o 7.5 VA 9.0 VPTAT 10.5}
foreach {net y} $joins {
    set x [dict get $lanes $net]
    half_via 3 -1 $x $y
    half_via 3 1 $x $y
    mirror_rect metal4 [expr {$mid - $x - 0.25}] [expr {$y - 0.25}] [expr {$mid + $x + 0.25}] [expr {$y + 0.25}]
}

# legs down to the channel from the right half, clear of the array's VA column lines
foreach {net track} [list VA $track_va VB $track_vb VPTAT $track_vptat] {
    set x [expr {$mirror_x + $mid + [lane $net 1]}]
    dict set drop $net $x
    rect metal3 [expr {$x - 0.18}] [expr {$track - 0.2}] [expr {$x + 0.18}] [expr {$mirror_y + 1.0}]
    via 3 $x $track
}

# channel tracks
proc track {net y x1 x2} {
    rect metal4 [expr {$x1 - 0.5}] [expr {$y - 0.5}] [expr {$x2 + 0.5}] [expr {$y + 0.5}]
}
track q2 $track_q2 [expr {$array_x + $pitch - 1.5}] [lindex $r1_ends 1]
track VA $track_va [expr {$array_x + 2 * $pitch + 1.5}] [lindex $rm_ends 0]
track VB $track_vb [dict get $drop VB] [lindex $r1_ends 0]
track VPTAT $track_vptat [dict get $drop VPTAT] [lindex $r2_ends 0]
track r2 $track_r2 $trim_x [lindex $r2_ends 1]

# ports and probed nets
tag q2 metal4 100.0 $track_q2
tag VA metal4 100.0 $track_va
tag VB metal4 [expr {[dict get $drop VB] + 3.0}] $track_vb
tag VPTAT metal4 [expr {[dict get $drop VPTAT] + 3.0}] $track_vptat
tag PG metal4 [expr {$mirror_x + $mid}] [expr {$mirror_y + 3.0}]
tag PCAS metal4 [expr {$mirror_x + $mid}] [expr {$mirror_y + 4.5}]
tag IBIAS metal3 [expr {$mirror_x + $mid + [lane IBIAS -1]}] [expr {$mirror_y + 20.0}]
tag VDD metal1 [expr {$mirror_x + $mid}] [expr {$mirror_y + 1.0}]

cd $build
save ptat
gds write ptat.gds

puts "ptat written"
quit -noprompt
