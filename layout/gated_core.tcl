# ==============================================================================
# gated_core.tcl   layout of the gated ring, filter, delay and detector
# ==============================================================================

set build [expr {[info exists env(LAYOUT_BUILD)] ? $env(LAYOUT_BUILD) : "build/layout"}]
file mkdir $build
units microns
drc off
snap internal

# ---------------------------------------------------------------- floorplan
# Every leaf cell uses the same rows and channels, so rails and wells meet
# when the cells abut in the row of gated_core.
set pitch          0.5
set wire_width     0.2
set column_pitch   0.6
set device_gap     0.7
set margin         0.8
set rail_height    0.6
set pin_bottom    -0.6
set tracks(bottom) 8
set tracks(middle) 9
set tracks(top)    7

# ---------------------------------------------------------------- devices
# Columns of each leaf: name, type, w, l, drain, gate, source and turn, nets
# as in build/xschem/<cell>.spice. Bulk goes to the rail of its type.
# The 10 um fingers stand on end to keep the stacks narrow (turn 90 puts the
# drain on top, 270 at the bottom). A stack alternates the two, so every inner
# net joins two neighbouring fingers in one channel. Note that the gate stub of
# a turned finger passes its facing contact at 0.19 um (M1.b asks 0.18 um).
set devices(cs_stage) {
    MPS   pmos  8     8     psource  vbp     vdd      0
    MNS1  nmos  1     10    nsource  vbn     mns_1    270
    MNS2  nmos  1     10    mns_1    vbn     mns_2    90
    MNS3  nmos  1     10    mns_2    vbn     mns_3    270
    MNS4  nmos  1     10    mns_3    vbn     mns_4    90
    MNS5  nmos  1     10    mns_4    vbn     mns_5    270
    MNS6  nmos  1     10    mns_5    vbn     vss      90
    MPI   pmos  0.6   0.13  out      in      psource  0
    MNI   nmos  0.3   0.13  out      in      nsource  0
    MPR   pmos  0.3   0.13  out      set_b   vdd      0
    MNR   nmos  0.15  0.13  out      clr     vss      0
}
set devices(sq_buf) {
    MPL0  pmos  9     8     psource  vbp     vdd      0
    MPL1  pmos  9     8     psource  vbp     vdd      0
    MPL2  pmos  9     8     psource  vbp     vdd      0
    MNL   nmos  2     10    nsource  vbn     vss      90
    MPI   pmos  0.15  0.13  first    in      psource  0
    MNI   nmos  0.15  0.39  first    in      nsource  0
    MPH   pmos  0.15  0.13  psource  en      vdd      0
    MNH   nmos  0.15  0.13  nsource  en_b    vss      0
    MNO   nmos  0.3   0.13  first    en_b    vss      0
    MPE   pmos  0.3   0.13  en_b     en      vdd      0
    MNE   nmos  0.15  0.13  en_b     en      vss      0
    MPS   pmos  0.15  0.13  second   first   vdd      0
    MNS   nmos  0.15  0.13  second   first   vss      0
    MPD   pmos  1.8   0.13  out      second  vdd      0
    MND   nmos  0.9   0.13  out      second  vss      0
}
# The clock squarer is sq_buf with a long MNI.
set devices(sq_clock) [string map {"MNI   nmos  0.15  0.39" "MNI   nmos  0.15  3.5 "} $devices(sq_buf)]
set devices(edge_xnor) {
    MP1   pmos  0.15  0.13  din_b    din     vdd      0
    MN1   nmos  0.15  0.13  din_b    din     vss      0
    MP2   pmos  0.15  0.13  ddin_b   ddin    vdd      0
    MN2   nmos  0.15  0.13  ddin_b   ddin    vss      0
    MP3   pmos  0.15  0.13  pullup   din     vdd      0
    MP4   pmos  0.15  0.13  pullup   ddin    vdd      0
    MP5   pmos  0.15  0.13  differ   din_b   pullup   0
    MP6   pmos  0.15  0.13  differ   ddin_b  pullup   0
    MN3   nmos  0.15  0.13  differ   din     stack1   0
    MN4   nmos  0.15  0.13  stack1   ddin    vss      0
    MN5   nmos  0.15  0.13  differ   din_b   stack2   0
    MN6   nmos  0.15  0.13  stack2   ddin_b  vss      0
    MP7   pmos  0.15  0.13  run      done    vdd      0
    MP8   pmos  0.15  0.13  run      differ  vdd      0
    MN7   nmos  0.15  0.13  run      done    stack3   0
    MN8   nmos  0.15  0.13  stack3   differ  vss      0
    MP9   pmos  0.15  0.13  gate_b   osc_en  vdd      0
    MP10  pmos  0.15  0.13  gate_b   run     vdd      0
    MN9   nmos  0.15  0.13  gate_b   osc_en  stack4   0
    MN10  nmos  0.15  0.13  stack4   run     vss      0
    MP11  pmos  0.15  0.13  gate     gate_b  vdd      0
    MN11  nmos  0.15  0.13  gate     gate_b  vss      0
}
set devices(din_filter) {
    MPS   pmos  4     8     psource  vbp     vdd      0
    MNS1  nmos  0.5   10    nsource  vbn     mns_1    270
    MNS2  nmos  0.5   10    mns_1    vbn     mns_2    90
    MNS3  nmos  0.5   10    mns_2    vbn     mns_3    270
    MNS4  nmos  0.5   10    mns_3    vbn     mns_4    90
    MNS5  nmos  0.5   10    mns_4    vbn     mns_5    270
    MNS6  nmos  0.5   10    mns_5    vbn     vss      90
    MPI   pmos  0.6   0.13  node     din     psource  0
    MNI   nmos  0.3   0.13  node     din     nsource  0
    MPR   pmos  0.3   0.13  node     en      vdd      0
    MPT   pmos  0.6   2     first    node    vdd      0
    MNT   nmos  0.15  2     first    node    vss      0
    MPA   pmos  0.15  0.13  second   first   vdd      0
    MNA   nmos  0.15  0.13  second   first   vss      0
    MPD   pmos  0.6   0.13  dinf     second  vdd      0
    MND   nmos  0.3   0.13  dinf     second  vss      0
}

# ---------------------------------------------------------------- channels
# One metal2 track per entry, counted away from the devices. Nets sharing an
# entry must stay apart in x, or the leaf stops with an error. Nets in the
# column list get a metal3 column at the right edge, which ties channels
# together and, for ports, runs down below the vss rail as the pin.
set channels(cs_stage) {
    bottom  {{mns_2 mns_4} out nsource}
    middle  {{mns_1 mns_3 mns_5} in vbn clr vbp set_b}
    top     {out psource}
}
set columns(cs_stage)  {out in set_b clr vbp vbn}
set ports(cs_stage)    {in out set_b clr vbp vbn}

set channels(sq_buf) {
    bottom  {out second en_b nsource first}
    middle  {nsource vbn in en first second en_b vbp}
    top     {out second en_b first psource}
}
set columns(sq_buf)    {in out en vbp vbn first en_b second nsource}
set ports(sq_buf)      {in out en vbp vbn}

set channels(sq_clock) $channels(sq_buf)
set columns(sq_clock)  $columns(sq_buf)
set ports(sq_clock)    $ports(sq_buf)

set channels(edge_xnor) {
    bottom  {gate gate_b run {stack2 stack4} {stack1 stack3} differ ddin_b din_b}
    middle  {din ddin din_b ddin_b done differ osc_en run gate_b}
    top     {gate gate_b run differ pullup ddin_b din_b}
}
set columns(edge_xnor) {din ddin osc_en done gate gate_b din_b ddin_b differ run}
set ports(edge_xnor)   {din ddin osc_en done gate gate_b}

set channels(din_filter) {
    bottom  {{mns_2 mns_4} dinf second first node nsource}
    middle  {{mns_1 mns_3 mns_5} din vbn en vbp node first second}
    top     {dinf second first node psource}
}
set columns(din_filter) {node din en vbp vbn first second dinf}
set ports(din_filter)   {din dinf en vbp vbn}

# ---------------------------------------------------------------- helpers
source [file join [file dirname [info script]] common.tcl]

# straight wire of the given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Stubs start flush at the terminal centre: a wire end extended by half its
# width there comes within 0.18 um of the neighbouring contact (M1.b).
proc stub {layer width x y1 y2} {
    set half [expr {$width / 2.0}]
    set end  [expr {$y2 > $y1 ? $y2 + $half : $y2 - $half}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $end
}

proc place {def x y {turn 0}} {
    getcell $def $turn child 0 0 parent [snap $x] [snap $y]
}

# Kit cells are made once and reused; makecell returns to no edit cell, so
# the caller's cell is loaded again.
proc kit_cell {parent generator args} {
    global kit_cells
    set key [list $generator {*}$args]
    if {![info exists kit_cells($key)]} {
        set kit_cells($key) [magic::gencell_makecell sg13g2::$generator {*}$args]
    }
    load $parent
    return $kit_cells($key)
}

proc via {parent bottom top x y} {
    place [kit_cell $parent via metalbot $bottom metaltop $top] $x $y
}

proc label_port {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name center $layer
    port make
}

proc device_def {parent type w l} {
    if {$type eq "nmos"} {
        set contacts {topc 1 botc 0}
    } else {
        set contacts {topc 0 botc 1}
    }
    # Terminal vias of the generator collide on short devices (V1.b, M2.b), so
    # they are off and the wiring places its own. The guard ring is off as
    # well: its pSD edge sits 0.255 um from the gate (pSD.i, pSD.j), so the
    # bodies are tied by the tap strips under the rails instead.
    return [kit_cell $parent sg13_lv_$type w $w l $l nf 1 guard 0 {*}$contacts \
                viasrc 0 viadrn 0 viagate 0]
}

# Magic turns a cell clockwise.
proc turned {turn x y} {
    switch -- $turn {
        0   {return [list $x $y]}
        90  {return [list $y [expr {-$x}]]}
        270 {return [list [expr {-$y}] $x]}
    }
    error "turn $turn is not 0, 90 or 270"
}

# terminals and extent of a device after its turn, and its terminal that
# faces the middle channel
proc device_frame {def type turn} {
    set shape [device_shape $def]
    foreach terminal {D G S} {
        dict set frame $terminal [turned $turn {*}[dict get $shape $terminal]]
    }
    lassign [dict get $shape bbox] x1 y1 x2 y2
    lassign [turned $turn $x1 $y1] ax ay
    lassign [turned $turn $x2 $y2] bx by
    dict set frame bbox [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
                              [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
    if {$turn == 0} {
        dict set frame facing G
    } elseif {($turn == 90) == ($type eq "nmos")} {
        dict set frame facing D
    } else {
        dict set frame facing S
    }
    return $frame
}

# ---------------------------------------------------------------- row heights
# Row offsets come from the tallest device of all leaves, measured on the
# generated cells before any leaf is drawn. Each row is lined up on the
# terminals that face the middle channel.
cellname create scratch
set reach(nmos_down) 0
set reach(nmos_up)   0
set reach(pmos_down) 0
set reach(pmos_up)   0
foreach cell {cs_stage sq_buf sq_clock edge_xnor din_filter} {
    foreach {name type w l drain gate source turn} $devices($cell) {
        set frame [device_frame [device_def scratch $type $w $l] $type $turn]
        lassign [dict get $frame bbox] x1 y1 x2 y2
        set face_y [lindex [dict get $frame [dict get $frame facing]] 1]
        set reach(${type}_down) [expr {max($reach(${type}_down), $face_y - $y1)}]
        set reach(${type}_up)   [expr {max($reach(${type}_up), $y2 - $face_y)}]
    }
}

set track_y(bottom,0) [expr {$rail_height + $pitch}]
for {set i 1} {$i < $tracks(bottom)} {incr i} {
    set track_y(bottom,$i) [expr {$track_y(bottom,0) + $i * $pitch}]
}
set nmos_face_y [snap [expr {$track_y(bottom,[expr {$tracks(bottom) - 1}]) + $pitch + $reach(nmos_down)}]]
set track_y(middle,0) [expr {$nmos_face_y + $reach(nmos_up) + $pitch}]
for {set i 1} {$i < $tracks(middle)} {incr i} {
    set track_y(middle,$i) [expr {$track_y(middle,0) + $i * $pitch}]
}
set middle_top [expr {$track_y(middle,[expr {$tracks(middle) - 1}])}]
set pmos_face_y [snap [expr {$middle_top + $pitch + $reach(pmos_down)}]]
set track_y(top,0) [expr {$pmos_face_y + $reach(pmos_up) + $pitch}]
for {set i 1} {$i < $tracks(top)} {incr i} {
    set track_y(top,$i) [expr {$track_y(top,0) + $i * $pitch}]
}
set vdd_bottom [expr {$track_y(top,[expr {$tracks(top) - 1}]) + $pitch}]
set vdd_top    [expr {$vdd_bottom + $rail_height}]

# ---------------------------------------------------------------- leaf cell
# Devices stand in columns, PMOS above and NMOS below the middle channel,
# which takes every gate and the facing end of each turned finger. Metal1
# stubs run from each terminal to its track or rail, metal2 tracks run along
# the channels, metal3 columns join them.
proc draw_leaf {cell {min_width 0}} {
    global devices channels columns ports tracks track_y pitch wire_width \
        column_pitch device_gap margin rail_height pin_bottom \
        nmos_face_y pmos_face_y vdd_bottom vdd_top

    cellname create $cell
    load $cell

    # track of each net per channel
    foreach {channel nets} $channels($cell) {
        set i 0
        foreach entry $nets {
            foreach net $entry {set track($channel,$net) $i}
            incr i
        }
    }

    # devices and stubs
    set x $margin
    set spans [dict create]
    foreach {name type w l drain gate source turn} $devices($cell) {
        set def   [device_def $cell $type $w $l]
        set frame [device_frame $def $type $turn]
        load $cell
        lassign [dict get $frame bbox] x1 y1 x2 y2
        set facing [dict get $frame facing]
        set face_y [lindex [dict get $frame $facing] 1]
        set origin_x [snap [expr {$x - $x1}]]
        if {$type eq "nmos"} {
            set origin_y [expr {$nmos_face_y - $face_y}]
            set rail vss
            set side bottom
        } else {
            set origin_y [expr {$pmos_face_y - $face_y}]
            set rail vdd
            set side top
        }
        place $def $origin_x $origin_y $turn
        identify $name

        foreach {terminal net} [list D $drain G $gate S $source] {
            lassign [dict get $frame $terminal] tx ty
            set tx [snap [expr {$origin_x + $tx}]]
            set ty [snap [expr {$origin_y + $ty}]]
            set channel [expr {$terminal in [list G $facing] ? "middle" : $side}]
            if {$net eq $rail} {
                if {$channel eq "middle"} {
                    error "$cell: $name has $rail on the side that faces the middle channel"
                }
                set end_y [expr {$rail eq "vss" ? $rail_height / 2.0 : ($vdd_bottom + $vdd_top) / 2.0}]
                stub metal1 $wire_width $tx $ty $end_y
                continue
            }
            if {![info exists track($channel,$net)]} {
                error "$cell: net $net has no track in the $channel channel"
            }
            set index $track($channel,$net)
            if {$channel eq "bottom"} {
                set end_y $track_y(bottom,[expr {$tracks(bottom) - 1 - $index}])
            } else {
                set end_y $track_y($channel,$index)
            }
            stub metal1 $wire_width $tx $ty $end_y
            via $cell metal1 metal2 $tx $end_y
            dict lappend spans "$channel $net $end_y" $tx
        }
        set x [expr {$origin_x + $x2 + $device_gap}]
    }

    # columns
    set x [expr {$x + $column_pitch}]
    foreach net $columns($cell) {
        set column_x($net) [snap $x]
        set x [expr {$x + $column_pitch}]
    }
    set width [snap [expr {max($x - $column_pitch + $margin, $min_width)}]]

    # tracks
    set reach_y [dict create]
    set taken [dict create]
    dict for {key xs} $spans {
        lassign $key channel net y
        if {[info exists column_x($net)]} {
            lappend xs $column_x($net)
            via $cell metal2 metal3 $column_x($net) $y
            dict lappend reach_y $net $y
        }
        set xs    [lsort -real $xs]
        set left  [lindex $xs 0]
        set right [lindex $xs end]
        if {[dict exists $taken $y]} {
            foreach {other other_left other_right} [dict get $taken $y] {
                if {$left < $other_right + $pitch && $other_left < $right + $pitch} {
                    error "$cell: nets $net and $other overlap on one $channel track"
                }
            }
        }
        dict lappend taken $y $net $left $right
        wire metal2 $wire_width $left $y $right $y
    }
    foreach net $columns($cell) {
        set ys [lsort -real [dict get $reach_y $net]]
        set low [lindex $ys 0]
        if {$net in $ports($cell)} {
            set low $pin_bottom
            label_port $net metal3 $column_x($net) [expr {$pin_bottom + 0.1}]
        }
        wire metal3 $wire_width $column_x($net) $low $column_x($net) [lindex $ys end]
    }

    # rails and taps
    rect metal1        0 0 $width $rail_height
    rect psubdiff      0.3 0.1 [expr {$width - 0.3}] [expr {$rail_height - 0.1}]
    rect psubdiffcont  0.4 0.2 [expr {$width - 0.4}] [expr {$rail_height - 0.2}]
    rect metal1        0 $vdd_bottom $width $vdd_top
    rect nsubdiff      0.3 [expr {$vdd_bottom + 0.1}] [expr {$width - 0.3}] [expr {$vdd_top - 0.1}]
    rect nsubdiffcont  0.4 [expr {$vdd_bottom + 0.2}] [expr {$width - 0.4}] [expr {$vdd_top - 0.2}]
    rect nwell         0 [expr {$pmos_face_y - 0.6}] $width [expr {$vdd_top + 0.4}]
    label_port vss metal1 0.3 [expr {$rail_height / 2.0}]
    label_port vdd metal1 0.3 [expr {($vdd_bottom + $vdd_top) / 2.0}]

    return [list $width [array get column_x]]
}

# ---------------------------------------------------------------- cs_stage
# The cap_cmim load sits above the vdd rail. Its top plate comes down to the
# out column through a stack, its bottom plate to the vss rail through a
# metal5 strap at the left.
set cap_size   14.8
set cap_reach  [expr {$cap_size / 2.0 + 0.6}]
lassign [draw_leaf cs_stage [expr {2 * $cap_reach + 2 * $margin}]] stage_width stage_columns
cellname delete scratch
load cs_stage
set out_x    [dict get $stage_columns out]
# The plate sits over the out column, 2 um inside its right edge, so the stack
# lands on the top plate however wide the devices make the cell.
set cap_x [snap [expr {min($out_x - $cap_size / 2.0 + 2.0, $stage_width - $cap_reach - $margin)}]]
if {$cap_x - $cap_reach < $margin} {
    error "cs_stage: the cap_cmim plate does not fit left of the out column"
}
set cap_y [snap [expr {$vdd_top + 3.0 + $cap_reach}]]
place [kit_cell cs_stage cap_cmim w $cap_size l $cap_size] $cap_x $cap_y
identify C1

set stack_y  [expr {$vdd_top + 1.2}]
wire metal3 $wire_width $out_x $track_y(top,0) $out_x $stack_y
via cs_stage metal3 metal6 $out_x $stack_y
wire metal6 1.64 $out_x $stack_y $out_x $cap_y

set strap_x  [expr {$cap_x - $cap_reach + 0.6}]
via cs_stage metal1 metal5 $strap_x [expr {$rail_height / 2.0}]
wire metal5 1.0 $strap_x [expr {$rail_height / 2.0}] $strap_x [expr {$cap_y - $cap_reach + 0.6}]

# ---------------------------------------------------------------- squarer, XNOR
lassign [draw_leaf sq_buf]    buffer_width buffer_columns
lassign [draw_leaf sq_clock]  clock_width clock_columns
lassign [draw_leaf edge_xnor] xnor_width xnor_columns

# ---------------------------------------------------------------- din filter
# The filter's smaller cap_cmim is joined as in cs_stage: top plate to the
# node column through a stack, bottom plate to the vss rail by a metal5 strap.
set filter_cap    8.4
set filter_reach  [expr {$filter_cap / 2.0 + 0.6}]
lassign [draw_leaf din_filter [expr {2 * $filter_reach + 2 * $margin}]] filter_width filter_columns
load din_filter
set node_x [dict get $filter_columns node]
set filter_cap_x [snap [expr {min($node_x - $filter_cap / 2.0 + 2.0, $filter_width - $filter_reach - $margin)}]]
if {$filter_cap_x - $filter_reach < $margin} {
    error "din_filter: the cap_cmim plate does not fit left of the node column"
}
set filter_cap_y [snap [expr {$vdd_top + 3.0 + $filter_reach}]]
place [kit_cell din_filter cap_cmim w $filter_cap l $filter_cap] $filter_cap_x $filter_cap_y
identify C1

wire metal3 $wire_width $node_x $track_y(top,0) $node_x $stack_y
via din_filter metal3 metal6 $node_x $stack_y
wire metal6 1.64 $node_x $stack_y $node_x $filter_cap_y

set filter_strap_x [expr {$filter_cap_x - $filter_reach + 0.6}]
via din_filter metal1 metal5 $filter_strap_x [expr {$rail_height / 2.0}]
wire metal5 1.0 $filter_strap_x [expr {$rail_height / 2.0}] $filter_strap_x \
    [expr {$filter_cap_y - $filter_reach + 0.6}]

# ---------------------------------------------------------------- gated_core
# One row: dummy, three ring stages, delay stage, dummy, the two squarers, the
# XNOR and the din filter. The delay stage shares the ring's row and dummies,
# so it matches the ring stages. Pins of the leaves drop on metal3 to metal4
# tracks under the row.
set row {
    dummy_left   cs_stage   {in vss  out dummy_left   set_b vdd     clr vdd     vbp vdd  vbn vss}
    stage1       cs_stage   {in o3   out o1           set_b gate    clr vss     vbp vbp  vbn vbn}
    stage2       cs_stage   {in o1   out o2           set_b vdd     clr gate_b  vbp vbp  vbn vbn}
    stage3       cs_stage   {in o2   out o3           set_b gate    clr vss     vbp vbp  vbn vbn}
    delay        cs_stage   {in dinf out delayed      set_b en      clr vss     vbp vbp  vbn vbn}
    dummy_right  cs_stage   {in vss  out dummy_right  set_b vdd     clr vdd     vbp vdd  vbn vss}
    square_ring  sq_clock   {in o3   out clk          en gate       vbp vbp     vbn vbn}
    square_delay sq_buf     {in delayed out ddin      en en         vbp vbp     vbn vbn}
    detect       edge_xnor  {din dinf ddin ddin       osc_en osc_en done done   gate gate  gate_b gate_b}
    filter       din_filter {din din  dinf dinf       en en         vbp vbp     vbn vbn}
}
set core_nets  {vss vdd vbp vbn o1 o2 o3 gate gate_b din en delayed clk ddin osc_en done dinf}
set core_ports {din en osc_en done vbp vbn clk ddin vdd vss}
set core_left  -3.0
set vss_tie_x  -1.0
set vdd_tie_x  -2.0

set widths(cs_stage)   $stage_width
set widths(sq_buf)     $buffer_width
set widths(sq_clock)   $clock_width
set widths(edge_xnor)  $xnor_width
set widths(din_filter) $filter_width
set pins(cs_stage)     $stage_columns
set pins(sq_buf)       $buffer_columns
set pins(sq_clock)     $clock_columns
set pins(edge_xnor)    $xnor_columns
set pins(din_filter)   $filter_columns

cellname create gated_core
load gated_core
set i 0
foreach net $core_nets {
    set core_track($net) [expr {$pin_bottom - 0.6 - $i * $pitch}]
    incr i
}

set x 0
foreach {name cell map} $row {
    load gated_core
    place $cell $x 0
    identify $name
    foreach {pin net} $map {
        if {![info exists core_track($net)]} continue
        set pin_x [expr {$x + [dict get $pins($cell) $pin]}]
        wire metal3 $wire_width $pin_x $pin_bottom $pin_x $core_track($net)
        via gated_core metal3 metal4 $pin_x $core_track($net)
        lappend core_xs($net) $pin_x
    }
    set x [expr {$x + $widths($cell)}]
}
set core_width $x

# supply ties
rect metal1 [expr {$vss_tie_x - 0.5}] 0 0 $rail_height
via gated_core metal1 metal3 $vss_tie_x [expr {$rail_height / 2.0}]
wire metal3 $wire_width $vss_tie_x [expr {$rail_height / 2.0}] $vss_tie_x $core_track(vss)
via gated_core metal3 metal4 $vss_tie_x $core_track(vss)
lappend core_xs(vss) $vss_tie_x

rect metal1 [expr {$vdd_tie_x - 0.5}] $vdd_bottom 0 $vdd_top
via gated_core metal1 metal3 $vdd_tie_x [expr {($vdd_bottom + $vdd_top) / 2.0}]
wire metal3 $wire_width $vdd_tie_x [expr {($vdd_bottom + $vdd_top) / 2.0}] $vdd_tie_x $core_track(vdd)
via gated_core metal3 metal4 $vdd_tie_x $core_track(vdd)
lappend core_xs(vdd) $vdd_tie_x

# tracks and ports
foreach net $core_nets {
    set xs [lsort -real $core_xs($net)]
    set left [lindex $xs 0]
    if {$net in $core_ports} {
        set left $core_left
        label_port $net metal4 [expr {$core_left + 0.1}] $core_track($net)
    } else {
        # inner nets keep their schematic names for probes in the extraction
        set label_x [snap [expr {$left + 0.1}]]
        box values $label_x [snap $core_track($net)] $label_x [snap $core_track($net)]
        label $net center metal4
    }
    wire metal4 $wire_width $left $core_track($net) [lindex $xs end] $core_track($net)
}

# ---------------------------------------------------------------- output
foreach cell {cs_stage sq_buf sq_clock edge_xnor din_filter gated_core} {
    load $cell
    select top cell
    gds write $build/$cell.gds
}

# Magic views keep the port declarations that extraction needs.
file mkdir $build/mag
cd $build/mag
writeall force
quit -noprompt
