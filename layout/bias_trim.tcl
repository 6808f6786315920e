# ==============================================================================
# bias_trim.tcl   layout of the trimmed bias source
# ==============================================================================

set build [expr {[info exists env(LAYOUT_BUILD)] ? $env(LAYOUT_BUILD) : "build/layout"}]
file mkdir $build
units microns
drc off
snap internal

# ---------------------------------------------------------------- floorplan
# Rows stack upwards, each with its supply rail and taps at the bottom, the
# source and drain tracks above the rail, the devices, then the gate tracks.
# The unit array comes last, in bands of fingers stood on end.
set top_cell       bias_trim
set pitch          0.5
set wire_width     0.2
set column_pitch   0.6
set device_gap     0.7
set finger_gap     0.4
set resistor_gap   2.0
set lane_gap       1.0
set margin         1.8
set rail_height    0.6
set row_gap        1.0
set spine_width    1.0

# ---------------------------------------------------------------- unit array
# Units of three PMOS fingers in series: device, drain net, unit count.
set array_rows     3
set array_columns  53
set unit_w         0.5
set unit_l         10
set unit_levels    3
set units {
    MPREF  pref   36
    MBASE  vbn    50
    MU5    unit5  32
    MU4    unit4  16
    MU3    unit3  8
    MU2    unit2  4
    MU1    unit1  2
    MU0    unit0  1
}

# ---------------------------------------------------------------- other rows
# Columns: name, fingers in series, w, l, drain, gate, source, as in
# build/xschem/bias_trim.spice. A stack is drawn as NAME1 to NAMEn from the
# drain down, joined by the nets name_1 to name_(n-1). A gate of "-" marks a
# resistor, whose ends take the drain and source nets.
set nmos_misc {
    MCASR     1  4     4     ncas    ncas  nref
    MREF      4  8     10    nref    nref  vss
    MCLREF    1  0.15  0.13  nref    en_b  vss
    MCLCAS    1  0.15  0.13  ncas    en_b  vss
    MCASC     1  4     4     nsw     ncas  ncopy
    MCOPY     4  8     10    ncopy   nref  rdeg
    MCLCOPY   1  0.15  0.13  ncopy   en_b  vss
    MCLSW     1  0.15  0.13  nsw     en_b  vss
    MVBN      6  1     10    vbn     vbn   vss
    MCLVBN    1  0.15  0.13  vbn     en_b  vss
    MMIRN     6  0.8   10    nmir    vbn   vss
    MCLMIR    1  0.15  0.13  nmir    en_b  vss
    MENN      1  0.15  0.13  en_b    en    vss
    MINVN0    1  0.15  0.13  t0_b    t0    vss
    MINVN1    1  0.15  0.13  t1_b    t1    vss
    MINVN2    1  0.15  0.13  t2_b    t2    vss
    MINVN3    1  0.15  0.13  t3_b    t3    vss
    MINVN4    1  0.15  0.13  t4_b    t4    vss
    MINVN5    1  0.15  0.13  t5_b    t5    vss
}
set pmos_misc {
    MSW       1  0.5   0.5   ncas    en_b  iref
    MPDREF    1  0.5   0.5   nsw     en_b  pref
    MCLPREF   1  0.15  0.5   pref    en    vdd
    MVBP      1  8     8     vbp     vbp   vdd
    MCLVBP    1  0.15  0.5   vbp     en    vdd
    MPDVBP    1  0.5   0.5   nmir    en_b  vbp
    MENP      1  0.15  0.5   en_b    en    vdd
    MINVP0    1  0.15  0.5   t0_b    t0    vdd
    MINVP1    1  0.15  0.5   t1_b    t1    vdd
    MINVP2    1  0.15  0.5   t2_b    t2    vdd
    MINVP3    1  0.15  0.5   t3_b    t3    vdd
    MINVP4    1  0.15  0.5   t4_b    t4    vdd
    MINVP5    1  0.15  0.5   t5_b    t5    vdd
}

# steering switches and degeneration
set switch_row {}
for {set bit 0} {$bit < 6} {incr bit} {
    lappend switch_row MON$bit   1 0.15 0.13 unit$bit t$bit     vbn
    lappend switch_row MDUMP$bit 1 0.15 0.13 unit$bit t${bit}_b vss
}
lappend switch_row RDEG1 1 0.5 100 rdeg   - rdeg_1
lappend switch_row RDEG2 1 0.5 100 rdeg_1 - vss

set port_order {iref t0 t1 t2 t3 t4 t5 en vbp vbn}

# ---------------------------------------------------------------- helpers
source [file join [file dirname [info script]] common.tcl]

# A stub starts flush at the terminal and overshoots only its far end, as a
# square end at the terminal violates M1.b against the next contact.
proc stub {x y1 y2} {
    global wire_width
    set half [expr {$wire_width / 2.0}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] \
                [expr {$y2 > $y1 ? $y2 + $half : $y2 - $half}]
}

proc kit_cell {generator args} {
    global kit_cells top_cell
    set key [list $generator {*}$args]
    if {![info exists kit_cells($key)]} {
        set kit_cells($key) [magic::gencell_makecell sg13g2::$generator {*}$args]
    }
    load $top_cell
    return $kit_cells($key)
}

proc place {def x y {name ""} {turn 0}} {
    getcell $def $turn child 0 0 parent [snap $x] [snap $y]
    if {$name ne ""} {identify $name}
}

proc via {bottom top x y} {
    place [kit_cell via metalbot $bottom metaltop $top] $x $y
}

proc label_net {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name center $layer
}

proc label_port {name layer x y} {
    label_net $name $layer $x $y
    port make
}

# Generator terminal vias and guard rings stay off, as in gated_core.tcl:
# the vias break V1.b and M2.b on short devices, the ring's pSD edge breaks
# pSD.i and pSD.j. Gates face up, so the contact sits on top.
proc device {type w l} {
    global shapes top_cell
    set def [kit_cell sg13_lv_$type w $w l $l nf 1 guard 0 topc 1 botc 0 \
                 viasrc 0 viadrn 0 viagate 0]
    if {![info exists shapes($def)]} {
        device_shape $def
        load $top_cell
    }
    return $def
}

# Bar contacts are off (CntB.h1), and so are the vias on the ends, whose
# metal2 pads are under M2.d's area. The bar is drawn upright with its ends
# labelled R1 and R2; D and S stand for the two ends.
proc resistor {w l} {
    global shapes top_cell
    set def [kit_cell rppd w $w l $l bar 0 guard 0 vias 0]
    if {![info exists shapes($def)]} {
        load $def
        select top cell
        set shape [dict create bbox [box values]]
        findlabel R1
        lassign [box values] x y
        dict set shape D [list $x [expr {-$y}]]
        dict set shape S [list $x $y]
        select clear
        set shapes($def) $shape
        load $top_cell
    }
    return $def
}

# bounding box and terminals after a clockwise turn of 0, 90 or 270
proc frame {def turn} {
    global shapes
    set frame [dict create]
    foreach terminal {D G S} {
        if {![dict exists $shapes($def) $terminal]} continue
        lassign [dict get $shapes($def) $terminal] x y
        switch -- $turn {
            0   {set point [list $x $y]}
            90  {set point [list $y [expr {-$x}]]}
            270 {set point [list [expr {-$y}] $x]}
        }
        dict set frame $terminal $point
    }
    lassign [dict get $shapes($def) bbox] x1 y1 x2 y2
    switch -- $turn {
        0   {dict set frame bbox [list $x1 $y1 $x2 $y2]}
        90  {dict set frame bbox [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]}
        270 {dict set frame bbox [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]}
    }
    return $frame
}

# Table rows with a series count become one entry per finger: name, w, l,
# drain, gate, source.
proc expand {table} {
    set entries {}
    foreach {name series w l drain gate source} $table {
        set inner [string tolower $name]
        for {set level 1} {$level <= $series} {incr level} {
            set upper [expr {$level == 1 ? $drain : "${inner}_[expr {$level - 1}]"}]
            set lower [expr {$level == $series ? $source : "${inner}_$level"}]
            lappend entries [expr {$series > 1 ? "$name$level" : $name}] $w $l $upper $gate $lower
        }
    }
    return $entries
}

# ---------------------------------------------------------------- lanes
# Tracks are packed into lanes. A net with a column runs from its first
# terminal to the right edge and keeps its lane from there. A net with a
# single track runs only between its own terminals, so such nets can share
# a lane side by side. Takes net and x pairs, returns the lane of each net
# and the lane count.
proc pack_lanes {pairs} {
    global lane_gap column_nets
    set low  [dict create]
    set high [dict create]
    foreach {net x} $pairs {
        if {![dict exists $low $net] || $x < [dict get $low $net]} {dict set low $net $x}
        if {![dict exists $high $net] || $x > [dict get $high $net]} {dict set high $net $x}
    }
    set order {}
    dict for {net x} $low {lappend order [list $net $x]}
    set ends {}
    set lane_of [dict create]
    foreach item [lsort -real -index 1 $order] {
        lassign $item net start
        set end [expr {$net in $column_nets ? 1e9 : [dict get $high $net]}]
        set lane 0
        while {$lane < [llength $ends] && [lindex $ends $lane] + $lane_gap > $start} {incr lane}
        if {$lane == [llength $ends]} {lappend ends $end} else {lset ends $lane $end}
        dict set lane_of $net $lane
    }
    return [list $lane_of [llength $ends]]
}

proc connect {net x y1 y2} {
    global spans
    stub $x $y1 $y2
    via metal1 metal2 $x $y2
    dict lappend spans [list $net $y2] $x
}

# ---------------------------------------------------------------- row
# Devices are given as name, w, l, drain, gate, source, and follow each
# other along the row. Returns the height used.
proc draw_row {type base devices} {
    global shapes pitch margin device_gap resistor_gap rail_height rails wells \
        right_end resistors

    set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]

    # placement along the row
    set x $margin
    set placed {}
    set sd_pairs {}
    set gate_pairs {}
    foreach {name w l drain gate source} $devices {
        if {$gate eq "-"} {
            set def  [resistor $w $l]
            set turn 90
            set gap  $resistor_gap
            set x    [expr {$x + $resistor_gap - $device_gap}]
        } else {
            set def  [device $type $w $l]
            set turn 0
            set gap  $device_gap
        }
        set frame [frame $def $turn]
        lassign [dict get $frame bbox] x1 y1 x2 y2
        set origin_x [snap [expr {$x - $x1}]]
        lappend placed $name $def $turn $origin_x [list D $drain G $gate S $source]
        foreach {terminal net} [list D $drain G $gate S $source] {
            if {$net eq "-" || $net eq $rail} continue
            set tx [expr {$origin_x + [lindex [dict get $frame $terminal] 0]}]
            if {$terminal eq "G"} {lappend gate_pairs $net $tx} else {lappend sd_pairs $net $tx}
        }
        set x [expr {$origin_x + $x2 + $gap}]
    }
    set right_end [expr {max($right_end, $x)}]

    # source and drain lanes
    lassign [pack_lanes $sd_pairs] sd_lane sd_count
    set first_lane [expr {$base + $rail_height + $pitch}]
    set device_bottom [expr {$first_lane + $sd_count * $pitch}]

    # devices and stubs
    set device_top $device_bottom
    set terminals {}
    foreach {name def turn origin_x nets} $placed {
        set frame [frame $def $turn]
        lassign [dict get $frame bbox] x1 y1 x2 y2
        set origin_y [snap [expr {$device_bottom - $y1}]]
        place $def $origin_x $origin_y $name $turn
        set device_top [expr {max($device_top, $origin_y + $y2)}]
        if {$turn == 90} {
            lappend resistors [expr {$origin_x + $x1}] [expr {$origin_y + $y1}] \
                              [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]
        }
        foreach {terminal net} $nets {
            if {$net eq "-"} continue
            lassign [dict get $frame $terminal] tx ty
            lappend terminals $terminal $net [snap [expr {$origin_x + $tx}]] \
                [snap [expr {$origin_y + $ty}]]
        }
    }

    # gate lanes
    lassign [pack_lanes $gate_pairs] gate_lane gate_count
    set first_gate [expr {$device_top + $pitch}]
    set height [expr {$first_gate + $gate_count * $pitch - $base}]

    foreach {terminal net tx ty} $terminals {
        if {$terminal eq "G"} {
            connect $net $tx $ty [expr {$first_gate + [dict get $gate_lane $net] * $pitch}]
        } elseif {$net eq $rail} {
            stub $tx $ty [expr {$base + $rail_height / 2.0}]
        } else {
            connect $net $tx $ty [expr {$first_lane + [dict get $sd_lane $net] * $pitch}]
        }
    }

    lappend rails $rail $base
    if {$type eq "pmos"} {
        lappend wells [expr {$base - 0.4}] [expr {$device_top + 0.4}]
    }
    return $height
}

# ---------------------------------------------------------------- band
# A band is one row of units. The fingers of a unit stand on end side by
# side, turned 90 and 270 in turn, so the drain and the second inner net of
# the stack come out on top and the first inner net and the vdd source at
# the bottom. The gates meet on a metal2 line across the middle. Every band
# has its own vdd rail and taps, which keeps each finger within the 20 um of
# LU.a.

# turn, net and terminal on top, net and terminal at the bottom
proc finger {owner level} {
    global unit_levels drain_of
    set inner  [string tolower $owner]
    set drain  [expr {$level == 1 ? $drain_of($owner) : "${inner}_[expr {$level - 1}]"}]
    set source [expr {$level == $unit_levels ? "vdd" : "${inner}_$level"}]
    if {$level % 2} {
        return [list 90 $drain D $source S]
    }
    return [list 270 $source S $drain D]
}

# Returns the height used.
proc draw_band {base owners} {
    global shapes pitch margin finger_gap rail_height rails wells right_end \
        unit_w unit_l unit_levels spans finger_count

    set def [device pmos $unit_w $unit_l]
    foreach turn {90 270} {set frames($turn) [frame $def $turn]}
    lassign [dict get $frames(90) bbox] x1 y1 x2 y2
    set finger_pitch [expr {$x2 - $x1 + $finger_gap}]

    # fingers along the band
    set fingers {}
    set top_pairs {}
    set bottom_pairs {}
    set count 0
    foreach owner $owners {
        for {set level 1} {$level <= $unit_levels} {incr level} {
            set x [expr {$margin + $count * $finger_pitch}]
            incr count
            if {$owner eq "-"} continue
            lassign [finger $owner $level] turn top top_terminal bottom bottom_terminal
            set frame $frames($turn)
            set origin_x [snap [expr {$x - [lindex [dict get $frame bbox] 0]}]]
            set name ${owner}${level}_[incr finger_count]
            lappend fingers $name $turn $origin_x $top $top_terminal $bottom $bottom_terminal
            set tx [expr {$origin_x + [lindex [dict get $frame $top_terminal] 0]}]
            lappend top_pairs $top $tx
            if {$bottom ne "vdd"} {lappend bottom_pairs $bottom $tx}
        }
    }
    set right_end [expr {max($right_end, $margin + $count * $finger_pitch)}]

    # lanes below and above the fingers
    lassign [pack_lanes $bottom_pairs] bottom_lane bottom_count
    lassign [pack_lanes $top_pairs] top_lane top_count
    set first_bottom [expr {$base + $rail_height + $pitch}]
    set finger_bottom [expr {$first_bottom + $bottom_count * $pitch}]
    set origin_y [snap [expr {$finger_bottom - [lindex [dict get $frames(90) bbox] 1]}]]
    set finger_top [expr {$origin_y + [lindex [dict get $frames(90) bbox] 3]}]
    set first_top [expr {$finger_top + $pitch}]

    foreach {name turn origin_x top top_terminal bottom bottom_terminal} $fingers {
        set frame $frames($turn)
        place $def $origin_x $origin_y $name $turn
        lassign [dict get $frame $top_terminal] tx ty
        connect $top [snap [expr {$origin_x + $tx}]] [snap [expr {$origin_y + $ty}]] \
            [expr {$first_top + [dict get $top_lane $top] * $pitch}]
        lassign [dict get $frame $bottom_terminal] tx ty
        set tx [snap [expr {$origin_x + $tx}]]
        set ty [snap [expr {$origin_y + $ty}]]
        if {$bottom eq "vdd"} {
            stub $tx $ty [expr {$base + $rail_height / 2.0}]
        } else {
            connect $bottom $tx $ty [expr {$first_bottom + [dict get $bottom_lane $bottom] * $pitch}]
        }
        lassign [dict get $frame G] gx gy
        set gx [snap [expr {$origin_x + $gx}]]
        set gy [snap [expr {$origin_y + $gy}]]
        via metal1 metal2 $gx $gy
        dict lappend spans [list pref $gy] $gx
    }

    lappend rails vdd $base
    lappend wells [expr {$base - 0.4}] [expr {$finger_top + 0.4}]
    return [expr {$first_top + $top_count * $pitch - $base}]
}

# ---------------------------------------------------------------- array plan
# The slots are filled point-symmetrically about the array centre, so every
# device has its centroid there and linear gradients cancel in x and y. The
# one device with an odd count takes the centre; the spare pairs sit at the
# start of the bottom band and the end of the top band. The other pairs are
# dealt by largest deficit, which interleaves the devices along each band.
# The fingers of every unit stand in the same order, so each stack level of
# every device has its centroid at one common point too.
set slots      [expr {$array_rows * $array_columns}]
set centre     [expr {($slots - 1) / 2}]
set pair_total 0
set odd        {}
foreach {name net count} $units {
    set pairs($name) [expr {$count / 2}]
    set dealt($name) 0
    incr pair_total $pairs($name)
    if {$count % 2} {lappend odd $name}
}
if {[llength $odd] != 1 || $slots % 2 == 0} {
    error "bias_trim: a point-symmetric array needs one odd device and an odd slot count"
}
set spare [expr {$centre - $pair_total}]
if {$spare < 0} {error "bias_trim: $slots slots hold too few units"}

for {set s 0} {$s < $spare} {incr s} {
    set owner($s) -
    set owner([expr {$slots - 1 - $s}]) -
}
for {set k 0} {$k < $pair_total} {incr k} {
    set best ""
    set best_deficit -1e9
    foreach {name net count} $units {
        if {$dealt($name) >= $pairs($name)} continue
        set deficit [expr {($k + 1.0) * $pairs($name) / $pair_total - $dealt($name)}]
        if {$deficit > $best_deficit} {
            set best $name
            set best_deficit $deficit
        }
    }
    incr dealt($best)
    set s [expr {$spare + $k}]
    set owner($s) $best
    set owner([expr {$slots - 1 - $s}]) $best
}
set owner($centre) [lindex $odd 0]

foreach {name net count} $units {set drain_of($name) $net}

for {set row 0} {$row < $array_rows} {incr row} {
    set band($row) {}
    for {set column 0} {$column < $array_columns} {incr column} {
        lappend band($row) $owner([expr {$row * $array_columns + $column}])
    }
}

# ---------------------------------------------------------------- net plan
# A net gets a metal3 column if it is a port or has more than one track:
# tracks in several rows, or source and drain and gate tracks in one row.
set rows [list nmos [expand $nmos_misc] \
               nmos [expand $switch_row] \
               pmos [expand $pmos_misc]]
set places [dict create]
set row_index 0
foreach {type entries} $rows {
    set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]
    foreach {name w l drain gate source} $entries {
        foreach net [list $drain $source] {
            if {$net ne $rail} {dict set places $net "$row_index sd" 1}
        }
        if {$gate ne "-"} {dict set places $gate "$row_index gate" 1}
    }
    incr row_index
}
for {set row 0} {$row < $array_rows} {incr row} {
    foreach device $band($row) {
        if {$device eq "-"} continue
        for {set level 1} {$level <= $unit_levels} {incr level} {
            lassign [finger $device $level] turn top top_terminal bottom bottom_terminal
            dict set places $top "band$row top" 1
            if {$bottom ne "vdd"} {dict set places $bottom "band$row bottom" 1}
        }
        dict set places pref "band$row gate" 1
    }
}
set column_nets {}
dict for {net where} $places {
    if {$net in $port_order || [dict size $where] > 1} {lappend column_nets $net}
}

# ---------------------------------------------------------------- bias_trim
cellname create $top_cell
load $top_cell
set spans        [dict create]
set rails        {}
set wells        {}
set resistors    {}
set right_end    0
set finger_count 0

set y 0
foreach {type entries} $rows {
    set y [expr {$y + [draw_row $type $y $entries] + $row_gap}]
}
for {set row 0} {$row < $array_rows} {incr row} {
    set y [expr {$y + [draw_band $y $band($row)] + $row_gap}]
}
set block_top [expr {$y - $row_gap}]

# columns
# Every net with a column gets it right of the rows; the column joins the
# net's tracks and carries the port label.
set ordered {}
foreach net $port_order {
    if {$net in $column_nets} {lappend ordered $net}
}
foreach net [lsort $column_nets] {
    if {$net ni $ordered} {lappend ordered $net}
}
set x [expr {$right_end + $column_pitch}]
foreach net $ordered {
    set column_x($net) [snap $x]
    set x [expr {$x + $column_pitch}]
}
set vss_spine [snap [expr {$x + $column_pitch}]]
set width     [snap [expr {$vss_spine + $spine_width}]]

# tracks
# A net without a column carries its name on its track, so that the
# extraction keeps the name where the match cannot give it, as between two
# resistors in series.
dict for {key xs} $spans {
    lassign $key net track_y
    set xs [lsort -real $xs]
    if {[info exists column_x($net)]} {
        via metal2 metal3 $column_x($net) $track_y
        lappend reach($net) $track_y
        set right $column_x($net)
    } else {
        set right [lindex $xs end]
        label_net $net metal2 [lindex $xs 0] $track_y
    }
    rect metal2 [expr {[lindex $xs 0] - $wire_width / 2.0}] [expr {$track_y - $wire_width / 2.0}] \
                [expr {$right + $wire_width / 2.0}] [expr {$track_y + $wire_width / 2.0}]
}
foreach net $ordered {
    set ys [lsort -real $reach($net)]
    # A net on one track would leave only the via pad, under M3.d's 0.144 um2.
    set high [expr {max([lindex $ys end], [lindex $ys 0] + 1.0)}]
    rect metal3 [expr {$column_x($net) - $wire_width / 2.0}] [expr {[lindex $ys 0] - $wire_width / 2.0}] \
                [expr {$column_x($net) + $wire_width / 2.0}] [expr {$high + $wire_width / 2.0}]
    if {$net in $port_order} {
        label_port $net metal3 $column_x($net) [lindex $ys 0]
    }
}

# rails, taps and wells
# vdd rails join a metal1 spine at the left edge, vss rails one at the
# right edge; each rail stops short of the other spine.
set vdd_spine 0
set vdd_low   1e9
set vdd_high  -1e9
set vss_low   1e9
set vss_high  -1e9
foreach {net base} $rails {
    set top [expr {$base + $rail_height}]
    if {$net eq "vdd"} {
        set left  $vdd_spine
        set right [expr {$vss_spine - $column_pitch}]
        set diff  nsubdiff
        set vdd_low  [expr {min($vdd_low, $base)}]
        set vdd_high [expr {max($vdd_high, $top)}]
    } else {
        set left  [expr {$vdd_spine + $spine_width + $column_pitch}]
        set right $width
        set diff  psubdiff
        set vss_low  [expr {min($vss_low, $base)}]
        set vss_high [expr {max($vss_high, $top)}]
    }
    rect metal1       $left $base $right $top
    rect $diff        [expr {$left + 0.3}] [expr {$base + 0.1}] [expr {$right - 0.3}] [expr {$top - 0.1}]
    rect ${diff}cont  [expr {$left + 0.4}] [expr {$base + 0.2}] [expr {$right - 0.4}] [expr {$top - 0.2}]
}

# The PMOS rows and bands are adjacent, so one well covers them all.
rect nwell $vdd_spine [tcl::mathfunc::min {*}$wells] \
           [expr {$vss_spine - $column_pitch + 0.3}] [tcl::mathfunc::max {*}$wells]
rect metal1 $vdd_spine $vdd_low [expr {$vdd_spine + $spine_width}] $vdd_high
rect metal1 $vss_spine $vss_low $width $vss_high
label_port vdd metal1 [expr {$vdd_spine + $spine_width / 2.0}] [expr {$vdd_low + $rail_height / 2.0}]
label_port vss metal1 [expr {$vss_spine + $spine_width / 2.0}] [expr {$vss_low + $rail_height / 2.0}]

# resistor blocks
# Magic writes rppd without EXTBlock, which the kit's deck needs over each
# bar (Rppd.d), so it goes out as a mask hint the size of the bar's pSD.
# The property takes the boxes as separate words in microns, because a
# single list word gives only its first box.
set hints {}
foreach {x1 y1 x2 y2} $resistors {
    lappend hints [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}
property MASKHINTS_EXTBLOCK {*}$hints

puts [format "bias_trim: %.2f x %.2f um, %d unit fingers" $width $block_top \
          [expr {($slots - 2 * $spare) * $unit_levels}]]

# ---------------------------------------------------------------- output
load $top_cell
select top cell
gds write $build/$top_cell.gds
quit -noprompt
