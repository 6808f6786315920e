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
set top_cell       bias_trim
set pitch          0.5
set wire_width     0.2
set column_pitch   0.6
set device_gap     0.7
set margin         1.8
set rail_height    0.6
set row_gap        1.0
set spine_width    1.0

# ---------------------------------------------------------------- unit array
# Fingers of the mirror, 1u x 25u each: device, drain net, finger count.
set array_rows     13
set array_columns  17
set array_w        1
set array_l        25
set units {
    MPREF  pref   24
    MBASE  vbn    80
    MU5    unit5  32
    MU4    unit4  16
    MU3    unit3  8
    MU2    unit2  4
    MU1    unit1  2
    MU0    unit0  1
}

# ---------------------------------------------------------------- other rows
# Columns: name, w, l, drain, gate, source, as in build/xschem/bias_trim.spice.
# Multi-finger devices are drawn finger by finger.
set nmos_misc {
    MCASR     4     4     ncas    ncas  nref
    MREF      16    40    nref    nref  vss
    MCLREF    0.15  0.13  nref    en_b  vss
    MCLCAS    0.15  0.13  ncas    en_b  vss
    MCASC     4     4     nsw     ncas  ncopy
    MCOPY     16    40    ncopy   nref  vss
    MCLCOPY   0.15  0.13  ncopy   en_b  vss
    MCLSW     0.15  0.13  nsw     en_b  vss
    MVBN      16    16    vbn     vbn   vss
    MCLVBN    0.15  0.13  vbn     en_b  vss
    MMIRN     10    16    nmir    vbn   vss
    MCLMIR    0.15  0.13  nmir    en_b  vss
    MENN      0.15  0.13  en_b    en    vss
    MINVN0    0.15  0.13  t0_b    t0    vss
    MINVN1    0.15  0.13  t1_b    t1    vss
    MINVN2    0.15  0.13  t2_b    t2    vss
    MINVN3    0.15  0.13  t3_b    t3    vss
    MINVN4    0.15  0.13  t4_b    t4    vss
    MINVN5    0.15  0.13  t5_b    t5    vss
}
set pmos_misc {
    MSW       0.5   0.5   ncas    en_b  iref
    MPDREF    0.5   0.5   nsw     en_b  pref
    MCLPREF   0.15  0.5   pref    en    vdd
    MVBP      16    8     vbp     vbp   vdd
    MCLVBP    0.15  0.5   vbp     en    vdd
    MPDVBP    0.5   0.5   nmir    en_b  vbp
    MENP      0.15  0.5   en_b    en    vdd
    MINVP0    0.15  0.5   t0_b    t0    vdd
    MINVP1    0.15  0.5   t1_b    t1    vdd
    MINVP2    0.15  0.5   t2_b    t2    vdd
    MINVP3    0.15  0.5   t3_b    t3    vdd
    MINVP4    0.15  0.5   t4_b    t4    vdd
    MINVP5    0.15  0.5   t5_b    t5    vdd
}

# steering switches, 0.15u fingers
set switches {}
for {set bit 0} {$bit < 6} {incr bit} {
    for {set finger 0} {$finger < (1 << $bit)} {incr finger} {
        lappend switches MON${bit}_$finger   0.15 0.13 unit$bit t$bit   vbn
    }
    for {set finger 0} {$finger < (1 << $bit)} {incr finger} {
        lappend switches MDUMP${bit}_$finger 0.15 0.13 unit$bit t${bit}_b vss
    }
}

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

proc place {def x y {name ""}} {
    getcell $def child 0 0 parent [snap $x] [snap $y]
    if {$name ne ""} {identify $name}
}

proc via {bottom top x y} {
    place [kit_cell via metalbot $bottom metaltop $top] $x $y
}

proc label_port {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name center $layer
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

# ---------------------------------------------------------------- row
# Devices are given as name, w, l, drain, gate, source; a name of "-" leaves
# its slot empty. With a slot width every device starts on the slot grid,
# otherwise devices follow each other. Returns the height used.
proc draw_row {type base devices {slot 0}} {
    global shapes pitch margin device_gap rail_height spans rails wells right_end
    set rail [expr {$type eq "nmos" ? "vss" : "vdd"}]

    # tracks
    set sd_nets {}
    set gate_nets {}
    foreach {name w l drain gate source} $devices {
        if {$name eq "-"} continue
        foreach net [list $drain $source] {
            if {$net ne $rail && $net ni $sd_nets} {lappend sd_nets $net}
        }
        if {$gate ni $gate_nets} {lappend gate_nets $gate}
    }
    set y [expr {$base + $rail_height + $pitch}]
    foreach net $sd_nets {
        set track(sd,$net) $y
        set y [expr {$y + $pitch}]
    }
    set device_bottom $y

    # devices and stubs
    set x $margin
    set index 0
    set device_top $device_bottom
    set terminals {}
    foreach {name w l drain gate source} $devices {
        if {$slot > 0} {set x [expr {$margin + $index * $slot}]}
        incr index
        if {$name eq "-"} continue
        set def [device $type $w $l]
        lassign [dict get $shapes($def) bbox] x1 y1 x2 y2
        set origin_x [snap [expr {$x - $x1}]]
        set origin_y [snap [expr {$device_bottom - $y1}]]
        place $def $origin_x $origin_y $name
        set device_top [expr {max($device_top, $origin_y + $y2)}]
        foreach {terminal net} [list D $drain G $gate S $source] {
            lassign [dict get $shapes($def) $terminal] tx ty
            lappend terminals $terminal $net [snap [expr {$origin_x + $tx}]] \
                [snap [expr {$origin_y + $ty}]]
        }
        set x [expr {$origin_x + $x2 + $device_gap}]
    }
    set right_end [expr {max($right_end, $x)}]

    set y [expr {$device_top + $pitch}]
    foreach net $gate_nets {
        set track(gate,$net) $y
        set y [expr {$y + $pitch}]
    }
    set height [expr {$y - $base}]

    foreach {terminal net tx ty} $terminals {
        if {$terminal eq "G"} {
            set end $track(gate,$net)
        } elseif {$net eq $rail} {
            stub $tx $ty [expr {$base + $rail_height / 2.0}]
            continue
        } else {
            set end $track(sd,$net)
        }
        stub $tx $ty $end
        via metal1 metal2 $tx $end
        dict lappend spans [list $net $end] $tx
    }

    lappend rails $rail $base
    if {$type eq "pmos"} {
        lappend wells [expr {$base - 0.4}] [expr {$device_top + 0.4}]
    }
    return $height
}

# ---------------------------------------------------------------- array plan
# The slots are filled point-symmetrically about the array centre, so every
# device has its centroid there and linear gradients cancel in x and y. The
# one device with an odd count takes the centre; the spare pairs sit at the
# start of the bottom row and the end of the top row. The other pairs are
# dealt by largest deficit, which interleaves the devices along each row.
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
if {$spare < 0} {error "bias_trim: $slots slots hold too few fingers"}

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

# ---------------------------------------------------------------- bias_trim
cellname create $top_cell
load $top_cell
set spans     [dict create]
set rails     {}
set wells     {}
set right_end 0

set y 0
set y [expr {$y + [draw_row nmos $y $nmos_misc] + $row_gap}]
set y [expr {$y + [draw_row nmos $y $switches] + $row_gap}]
set y [expr {$y + [draw_row pmos $y $pmos_misc] + $row_gap}]

lassign [dict get $shapes([device pmos $array_w $array_l]) bbox] x1 y1 x2 y2
set slot_width [expr {$x2 - $x1 + $device_gap}]
set finger 0
for {set row 0} {$row < $array_rows} {incr row} {
    set entries {}
    for {set column 0} {$column < $array_columns} {incr column} {
        set name $owner([expr {$row * $array_columns + $column}])
        if {$name eq "-"} {
            lappend entries - 0 0 - - -
            continue
        }
        lappend entries ${name}_$finger $array_w $array_l $drain_of($name) pref vdd
        incr finger
    }
    set y [expr {$y + [draw_row pmos $y $entries $slot_width] + $row_gap}]
}
set block_top [expr {$y - $row_gap}]

# columns
# Every signal net gets a metal3 column right of the rows; it joins the
# net's tracks and carries the port label.
set nets {}
dict for {key xs} $spans {
    set net [lindex $key 0]
    if {$net ni $nets} {lappend nets $net}
}
set ordered $port_order
foreach net [lsort $nets] {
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
dict for {key xs} $spans {
    lassign $key net track_y
    via metal2 metal3 $column_x($net) $track_y
    lappend reach($net) $track_y
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - $wire_width / 2.0}] \
                [expr {$track_y - $wire_width / 2.0}] \
                [expr {$column_x($net) + $wire_width / 2.0}] \
                [expr {$track_y + $wire_width / 2.0}]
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

# The PMOS rows are adjacent, so one well covers them all.
rect nwell $vdd_spine [tcl::mathfunc::min {*}$wells] \
           [expr {$vss_spine - $column_pitch + 0.3}] [tcl::mathfunc::max {*}$wells]
rect metal1 $vdd_spine $vdd_low [expr {$vdd_spine + $spine_width}] $vdd_high
rect metal1 $vss_spine $vss_low $width $vss_high
label_port vdd metal1 [expr {$vdd_spine + $spine_width / 2.0}] [expr {$vdd_low + $rail_height / 2.0}]
label_port vss metal1 [expr {$vss_spine + $spine_width / 2.0}] [expr {$vss_low + $rail_height / 2.0}]

puts [format "bias_trim: %.2f x %.2f um, %d unit fingers" $width $block_top $finger]

# ---------------------------------------------------------------- output
load $top_cell
select top cell
gds write $build/$top_cell.gds
quit -noprompt
