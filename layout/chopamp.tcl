# run from the project root with the kit's magicrc (make layout)

set build build/layout
file mkdir $build

drc off
locking disable

source layout/paint.tcl

load chopamp
box values 0 0 0 0

# metal3 spines in the bus, one for each net. VSS separates the clock spines from the signal
# spines, and OUT is kept off G1 and INN, whose spines run beside it for up to 140 um.
set spine_nets {VDD ENH ENHB PB P1 P1B P2 P2B Q QB VSS INP INN G1 G2 T D1 D2 NO ND SL S5 OUT}
set bus_x 128.0
set spine_pitch 1.0
set spine_x {}
set k 0
foreach net $spine_nets {
    dict set spine_x $net [expr {$bus_x + 0.5 + $k * $spine_pitch}]
    incr k
}
set spine_span {}
set spine_taps {}

proc reach_spine {net y} {
    global spine_span spine_taps
    dict lappend spine_taps $net $y
    if {![dict exists $spine_span $net]} {
        dict set spine_span $net [list $y $y]
        return
    }
    lassign [dict get $spine_span $net] low high
    dict set spine_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# transistor column right of the bus
set column_left 153.0
set column_right 279.0
set column_mid [expr {($column_left + $column_right) / 2}]
set track_pitch 0.8
set strip_gap 3.0

# tracks: "row side" -> net -> y, and the furthest x that each track must reach
set tracks {}
set reach {}

proc track_y {row side net} {
    global tracks
    return [dict get $tracks "$row $side" $net]
}

proc stretch {row side net x} {
    global reach
    set key "$row $side $net"
    if {![dict exists $reach $key] || [dict get $reach $key] < $x} {
        dict set reach $key $x
    }
}

proc strip_length {gates length} {
    set count [llength $gates]
    return [expr {1.0 + $count * $length + ($count - 1) * 0.6}]
}

# one diffusion with its gates side by side: contacted poly below, diffusion contacts up to the
# tracks above
proc strip {row kind x y width length gates diffusions} {
    set diffusion [expr {$kind eq "n" ? "hvndiff" : "hvpdiff"}]
    set contact [expr {$kind eq "n" ? "hvndc" : "hvpdc"}]
    set count [llength $gates]
    rect $diffusion $x $y [expr {$x + [strip_length $gates $length]}] [expr {$y + $width}]

    set half [expr {max(0.08, min($length / 2 - 0.12, 1.0))}]
    for {set g 0} {$g < $count} {incr g} {
        set left [expr {$x + 0.5 + $g * ($length + 0.6)}]
        set centre [expr {$left + $length / 2}]
        rect poly $left [expr {$y - 0.85}] [expr {$left + $length}] [expr {$y + $width + 0.2}]
        rect pc [expr {$centre - $half}] [expr {$y - 0.7}] [expr {$centre + $half}] [expr {$y - 0.54}]
        rect metal1 [expr {$centre - $half - 0.05}] [expr {$y - 0.75}] [expr {$centre + $half + 0.05}] [expr {$y - 0.49}]
        set net [lindex $gates $g]
        set track [track_y $row gate $net]
        rect metal1 [expr {$centre - 0.15}] [expr {$track - 0.2}] [expr {$centre + 0.15}] [expr {$y - 0.6}]
        via 1 $centre $track
        stretch $row gate $net $centre
    }

    for {set c 0} {$c <= $count} {incr c} {
        if {$c == 0} {
            set centre [expr {$x + 0.25}]
        } else {
            set centre [expr {$x + 0.5 + $c * ($length + 0.6) - 0.3}]
        }
        if {$c == $count} {
            set centre [expr {$x + [strip_length $gates $length] - 0.25}]
        }
        rect $contact [expr {$centre - 0.08}] [expr {$y + 0.15}] [expr {$centre + 0.08}] [expr {$y + $width - 0.15}]
        set net [lindex $diffusions $c]
        set track [track_y $row diffusion $net]
        rect metal1 [expr {$centre - 0.15}] [expr {$y + 0.1}] [expr {$centre + 0.15}] [expr {$track + 0.2}]
        via 1 $centre $track
        stretch $row diffusion $net $centre
    }
}

proc unique {items} {
    set seen {}
    foreach item $items {
        if {$item ni $seen} {
            lappend seen $item
        }
    }
    return $seen
}

# a row from its base: tie row, gate tracks, strips centred on the column, diffusion tracks.
# Each strip is {gates diffusions width length}. Returns the base of the next row.
proc row {row kind base strips {well VDD}} {
    global tracks column_left column_right column_mid track_pitch strip_gap spine_x shielded_rows

    set gate_nets {}
    set diffusion_nets {}
    set widest 0
    set total [expr {-$strip_gap}]
    foreach strip $strips {
        lassign $strip gates diffusions width length
        lappend gate_nets {*}$gates
        lappend diffusion_nets {*}$diffusions
        set widest [expr {max($widest, $width)}]
        set total [expr {$total + [strip_length $gates $length] + $strip_gap}]
    }
    set gate_nets [unique $gate_nets]
    set diffusion_nets [unique $diffusion_nets]

    # tie row on VSS or VDD, joined to its spine through the bus
    set tie [expr {$base + 0.5}]
    if {$kind eq "n"} {
        lassign {hvpsd hvpsc VSS} diffusion contact net
    } else {
        lassign [list hvnsd hvnsc $well] diffusion contact net
    }
    rect $diffusion $column_left [expr {$tie - 0.25}] $column_right [expr {$tie + 0.25}]
    rect $contact [expr {$column_left + 0.3}] [expr {$tie - 0.08}] [expr {$column_right - 0.3}] [expr {$tie + 0.08}]
    set x [dict get $spine_x $net]
    rect metal1 [expr {$x - 0.2}] [expr {$tie - 0.25}] $column_right [expr {$tie + 0.25}]
    via 1 $x $tie

    # the tie's Metal2 shields the rows' tracks from each other: unshielded, the Q gate track
    # ran 2.3 um above the D1 track of the loads, and the 0.8 fF that D1 saw more from Q than
    # from QB gave 1.3 mV of chopped residual at ff_hot. It starts at the spine, because the
    # tracks face each other in the bus gap as well.
    rect metal2 [expr {$x - 0.2}] [expr {$tie - 0.25}] $column_right [expr {$tie + 0.25}]
    foreach x_via [list [expr {$column_left + 0.5}] [expr {$column_mid}] [expr {$column_right - 0.5}]] {
        via 1 $x_via $tie
    }
    via 2 $x $tie
    reach_spine $net $tie
    set tie_net $net

    set y [expr {$base + 1.5}]
    foreach net $gate_nets {
        dict set tracks "$row gate" $net $y
        set y [expr {$y + $track_pitch}]
    }
    set bottom [expr {$y - $track_pitch + 1.5}]
    set y [expr {$bottom + $widest + 0.8}]

    # in a switch row the gate channel carries the clocks, and with nothing between them its top
    # track faced the first diffusion track for 70 um (QB to D1, 1.2 fF), so a line on the tie's
    # net is run between the channels
    if {$row in $shielded_rows} {
        set x [dict get $spine_x $tie_net]
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] $column_right [expr {$y + 0.2}]
        via 2 $x $y
        reach_spine $tie_net $y
        set y [expr {$y + $track_pitch}]
    }
    foreach net $diffusion_nets {
        dict set tracks "$row diffusion" $net $y
        set y [expr {$y + $track_pitch}]
    }

    set x [expr {$column_mid - $total / 2}]
    foreach strip $strips {
        lassign $strip gates diffusions width length
        strip $row $kind $x $bottom $width $length $gates $diffusions
        set x [expr {$x + [strip_length $gates $length] + $strip_gap}]
    }
    return [expr {$y - $track_pitch + 0.6}]
}

# NMOS rows, bottom up
set shielded_rows {output_chopper input_chopper_n input_chopper_p}
set column_bottom 10.0
set base $column_bottom

# M5 in two rows of the 9.7 um units whose VGS sets NO against ND; wider units sat 2.7 mV lower
set base [row m5_lower n $base {
    {{NO NO NO NO} {OUT S5 OUT S5 OUT} 9.7 30}
}]
set base [row m5_upper n $base {
    {{NO NO NO NO} {OUT S5 OUT S5 OUT} 9.7 30}
}]
set base [row enable n $base {
    {{ENH ENH ENH ENH ENH} {SL VSS S5 VSS S5 VSS} 10 0.45}
}]

# loads in two rows crossed over (ML1 ML2 / ML2 ML1), each unit 5u/30u. No end dummies: a dummy
# with its gate on D1 or D2 adds its gate capacitance to the drains, and the output chopper turns
# that charge into a residual offset of about 1 mV.
set base [row load_lower n $base {
    {{ND ND} {D1 SL D2} 5 30}
}]
set base [row load_upper n $base {
    {{ND ND} {D2 SL D1} 5 30}
}]

# output chopper SO1 SO3 SO4 SO2 and input chopper SIN1 SIN3 SIN4 SIN2: identical switches,
# each with its drain side on the left
set base [row output_chopper n $base {
    {Q {D1 NO} 1 0.45}
    {QB {D2 NO} 1 0.45}
    {QB {D1 ND} 1 0.45}
    {Q {D2 ND} 1 0.45}
}]
set base [row input_chopper_n n $base {
    {P1 {INP G1} 1 0.45}
    {P2 {INP G2} 1 0.45}
    {P2 {INN G1} 1 0.45}
    {P1 {INN G2} 1 0.45}
}]

# PMOS rows in three NWells: the pair's well is on its tail node T, as its bodies are
proc well {bottom top} {
    global column_left column_right
    rect nwell [expr {$column_left - 1.0}] [expr {$bottom - 0.5}] [expr {$column_right + 1.0}] [expr {$top - 0.3}]
}

set base [expr {$base + 1.5}]
set well_bottom $base
set base [row input_chopper_p p $base {
    {P1B {INP G1} 1 0.4}
    {P2B {INP G2} 1 0.4}
    {P2B {INN G1} 1 0.4}
    {P1B {INN G2} 1 0.4}
}]

well $well_bottom $base

# input pair crossed over (M1 M2 / M2 M1), each unit 10u/15u on a shared tail node, without end
# dummies for the same reason as the loads
set base [expr {$base + 1.2}]
set well_bottom $base
set base [row pair_lower p $base {
    {{G1 G2} {D1 T D2} 10 15}
} T]
set base [row pair_upper p $base {
    {{G2 G1} {D2 T D1} 10 15}
} T]
well $well_bottom $base
set base [expr {$base + 1.2}]
set well_bottom $base

# tail (4 units) and second-stage load (16 units) interleaved on PB, VDD dummies at the ends;
# then the power-down switches MPND, MPNO and MPO
set base [row tail p $base {
    {{VDD PB PB PB PB PB PB PB PB PB PB PB PB PB PB PB PB PB PB PB PB VDD} {VDD VDD OUT VDD OUT VDD T VDD OUT VDD OUT VDD OUT VDD OUT VDD T VDD OUT VDD OUT VDD VDD} 2 4}
    {ENH {VDD ND} 1 0.4}
    {ENH {VDD NO} 1 0.4}
    {ENH {VDD OUT} 1 0.4}
}]
set column_top $base
well $well_bottom $column_top

# one thick-oxide region over the whole column, so no slivers are left between rows
set hint [list [expr {$column_left - 0.5}] [expr {$column_bottom - 0.5}] [expr {$column_right + 0.5}] [expr {$column_top + 0.5}]]
property MASKHINTS_THKOX $hint

# tracks out to the spines. Every track of a channel runs to the channel's last stub, so that the
# two nets of a switch pair (G1 and G2, D1 and D2, NO and ND) carry the same length of metal2.
dict for {key nets} $tracks {
    lassign $key row side
    set end 0
    dict for {net y} $nets {
        set end [expr {max($end, [dict get $reach "$row $side $net"])}]
    }
    dict for {net y} $nets {
        set x [dict get $spine_x $net]
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$end + 0.2}] [expr {$y + 0.2}]
        via 2 $x $y
        reach_spine $net $y
    }
}

# passives left of the bus: CINP and CINN as four 58 um units crossed over on one VSS plate,
# CC above them, RZ beside CC
set unit 58.0
set unit_gap 3.0
set cin_x 2.0
set cin_y 14.0
set plate_margin 0.6

proc mim {x y size} {
    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $size - 0.2}] [expr {$y + $size - 0.2}]
    rect metal6 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $size - 0.2}] [expr {$y + $size - 0.2}]
}

# a TopVia1 down to a metal5 island, and Via4 beside it to metal4; returns the Via4 place
proc drop {x y} {
    rect metal6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect metal5 [expr {$x - 1.2}] [expr {$y - 3.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    rect via5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    via 4 $x [expr {$y - 2.6}]
    return [list $x [expr {$y - 2.6}]]
}

# a metal4 line from a point to its spine, with a via3 at the spine
proc to_spine {net x y} {
    global spine_x
    set end [dict get $spine_x $net]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$end + 0.25}] [expr {$y + 0.25}]
    via 3 $end $y
    reach_spine $net $y
}

proc riser4 {x from to} {
    rect metal4 [expr {$x - 0.25}] [expr {min($from, $to) - 0.25}] [expr {$x + 0.25}] [expr {max($from, $to) + 0.25}]
}

set pitch [expr {$unit + $unit_gap}]
set cin_right [expr {$cin_x + 2 * $unit + $unit_gap}]
set cin_top [expr {$cin_y + 2 * $unit + $unit_gap}]
rect metal5 [expr {$cin_x - $plate_margin}] [expr {$cin_y - $plate_margin}] [expr {$cin_right + $plate_margin}] [expr {$cin_top + $plate_margin}]
foreach {i j} {0 0 1 0 0 1 1 1} {
    mim [expr {$cin_x + $i * $pitch}] [expr {$cin_y + $j * $pitch}] $unit
}

# top plates leave below the lower units and above the upper ones; INP takes the outer metal4
# line below and INN the outer one above, so the lines do not cross
foreach {i j net line} {0 0 INP 2.0 1 0 INN 4.0 0 1 INN 0 1 1 INP 0} {
    set x [expr {$cin_x + $i * $pitch + $unit / 2}]
    if {$j == 0} {
        set y [expr {$cin_y - 3.5}]
        rect metal6 [expr {$x - 1.5}] $y [expr {$x + 1.5}] [expr {$cin_y + 0.5}]
        lassign [drop $x $y] x4 y4
        riser4 $x4 $y4 $line
        to_spine $net $x4 $line
    } else {
        set y [expr {$cin_top + 6.5}]
        rect metal6 [expr {$x - 1.5}] [expr {$cin_top - 0.5}] [expr {$x + 1.5}] $y
        lassign [drop $x $y] x4 y4
        set line [expr {$net eq "INN" ? $cin_top + 10.0 : $cin_top + 8.0}]
        riser4 $x4 $y4 $line
        to_spine $net $x4 $line
    }
}

# the VSS plate on a tab at its right side
set tab_y [expr {($cin_y + $cin_top) / 2}]
set tab_x [expr {$cin_right + $plate_margin + 1.5}]
rect metal5 [expr {$cin_right + $plate_margin - 0.1}] [expr {$tab_y - 2.0}] [expr {$tab_x + 1.2}] [expr {$tab_y + 2.0}]
via 4 $tab_x $tab_y
to_spine VSS $tab_x $tab_y

# CC: top plate CZ, bottom plate NO on a tab to the right
set cc 68.0
set cc_x 2.0
set cc_y [expr {$cin_top + 14.0}]
set cc_right [expr {$cc_x + $cc}]
set cc_top [expr {$cc_y + $cc}]
rect metal5 [expr {$cc_x - $plate_margin}] [expr {$cc_y - $plate_margin}] [expr {$cc_right + $plate_margin}] [expr {$cc_top + $plate_margin}]
mim $cc_x $cc_y $cc
set tab_y [expr {$cc_y + 10.0}]
set tab_x [expr {$cc_right + $plate_margin + 1.5}]
rect metal5 [expr {$cc_right + $plate_margin - 0.1}] [expr {$tab_y - 2.0}] [expr {$tab_x + 1.2}] [expr {$tab_y + 2.0}]
via 4 $tab_x $tab_y
to_spine NO $tab_x $tab_y

# RZ: rppd 0.5u x 48u standing right of CC, CZ at the top end and OUT at the bottom
set rz_x [expr {$cc_right + 12.0}]
set rz_top [expr {$cc_top - 6.0}]
set rz_bottom [expr {$rz_top - 48.0}]
rect pres [expr {$rz_x - 0.25}] $rz_bottom [expr {$rz_x + 0.25}] $rz_top
rect poly [expr {$rz_x - 0.25}] $rz_top [expr {$rz_x + 0.25}] [expr {$rz_top + 0.43}]
rect poly [expr {$rz_x - 0.25}] [expr {$rz_bottom - 0.43}] [expr {$rz_x + 0.25}] $rz_bottom
rect pc [expr {$rz_x - 0.08}] [expr {$rz_top + 0.2}] [expr {$rz_x + 0.08}] [expr {$rz_top + 0.36}]
rect pc [expr {$rz_x - 0.08}] [expr {$rz_bottom - 0.36}] [expr {$rz_x + 0.08}] [expr {$rz_bottom - 0.2}]
rect metal1 [expr {$rz_x - 0.23}] [expr {$rz_top + 0.175}] [expr {$rz_x + 0.23}] [expr {$rz_top + 0.385}]
rect metal1 [expr {$rz_x - 0.23}] [expr {$rz_bottom - 0.385}] [expr {$rz_x + 0.23}] [expr {$rz_bottom - 0.175}]

# Magic writes no EXTBlock over rppd; a mask hint puts it in (0.18 um beyond the poly)
set hint [list [expr {$rz_x - 0.43}] [expr {$rz_bottom - 0.61}] [expr {$rz_x + 0.43}] [expr {$rz_top + 0.61}]]
property MASKHINTS_EXTBLOCK $hint

proc stack {x y top} {
    for {set level 1} {$level <= $top} {incr level} {
        via $level $x $y
    }
}

set cz_y [expr {$rz_top + 1.5}]
rect metal1 [expr {$rz_x - 0.15}] [expr {$rz_top + 0.2}] [expr {$rz_x + 0.15}] [expr {$cz_y + 0.2}]
stack $rz_x $cz_y 4
rect metal5 [expr {$rz_x - 0.6}] [expr {$cz_y - 0.6}] [expr {$rz_x + 1.2}] [expr {$cz_y + 5.2}]
set via_y [expr {$cz_y + 4.0}]
rect via5 [expr {$rz_x - 0.4}] [expr {$via_y - 1.0}] [expr {$rz_x + 1.0}] [expr {$via_y + 1.0}]
rect metal6 [expr {$cc_right - 0.5}] [expr {$via_y - 1.5}] [expr {$rz_x + 1.5}] [expr {$via_y + 1.5}]

set out_y [expr {$rz_bottom - 1.5}]
rect metal1 [expr {$rz_x - 0.15}] [expr {$out_y - 0.2}] [expr {$rz_x + 0.15}] [expr {$rz_bottom - 0.2}]
stack $rz_x $out_y 3
to_spine OUT $rz_x $out_y

# spines and the port labels on them
dict set spine_span ENHB [list [expr {$column_bottom}] [expr {$column_bottom + 10.0}]]
dict for {net span} $spine_span {
    lassign $span low high
    if {$high - $low < 2.0} {
        set high [expr {$low + 2.0}]
        dict set spine_span $net [list $low $high]
    }
    set x [dict get $spine_x $net]
    rect metal3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
}

# each label on bare metal3 between two taps, where no via is
foreach net {VDD VSS ENH ENHB PB P1 P1B P2 P2B Q QB INP INN OUT} {
    lassign [dict get $spine_span $net] low high
    set y [expr {$low + 1.2}]
    if {[dict exists $spine_taps $net]} {
        set taps [lsort -real [dict get $spine_taps $net]]
        set best 0
        foreach below [lrange $taps 0 end-1] above [lrange $taps 1 end] {
            if {$above - $below > $best} {
                set best [expr {$above - $below}]
                set y [expr {($above + $below) / 2}]
            }
        }
    }
    tag $net metal3 [dict get $spine_x $net] $y
}

cd $build
save chopamp
gds write chopamp.gds

puts "chopamp written"
quit -noprompt
