# ==============================================================================
# core.tcl : Magic placement and wiring of the talvo core
# ==============================================================================

# make layout runs this from the project root, in batch
# (magic -dnull -noconsole -rcfile .../ihp-sg13g2.magicrc layout/core.tcl).

set out build/layout
file mkdir $out
cd $out
addpath .

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Every routed net gets a horizontal metal3 track in a channel and a vertical
# metal2 jumper from each terminal. Channels whose nets meet are joined by
# metal4 columns at the right-hand side.
set track_pitch  0.6
set jumper_width 0.2
set via_size     0.2

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device cell from a kit generator, placed with its origin at (x, y)
proc place {generator name x y params} {
    set cell [magic::gencell_makecell sg13g2::$generator {*}$params]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    return $cell
}

proc terminal {name pin} {
    findlabel $name/$pin
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

proc instance_box {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

# ------------------------------------------------------------------------------
# Channel bookkeeping
# ------------------------------------------------------------------------------

# channel_y(channel) is the lowest track; tracks(channel,net) its net's row
array set channel_y {}
array set tracks {}
array set track_x {}

proc track_of {channel net} {
    global tracks channel_y track_pitch
    if {![info exists tracks($channel,$net)]} {
        set used [llength [array names tracks $channel,*]]
        set tracks($channel,$net) [expr {$channel_y($channel) + $used * $track_pitch}]
    }
    return $tracks($channel,$net)
}

# vertical metal2 from a terminal to its net's track, with via1 at the
# terminal and via2 at the track
proc jumper {channel net x y {via1 1}} {
    global track_x jumper_width via_size
    set ty [track_of $channel $net]
    set hw [expr {$jumper_width / 2.0}]
    set hv [expr {$via_size / 2.0}]
    # metal2 overruns each via by 0.05 um at the ends
    if {$via1} {square via1 $x $y $hv}
    rect metal2 [expr {$x - $hw}] [expr {min($y, $ty) - $hv - 0.05}] [expr {$x + $hw}] [expr {max($y, $ty) + $hv + 0.05}]
    square via2 $x $ty $hv
    lappend track_x($channel,$net) $x
}

# Without its own vias a resistor head keeps only a small metal1 cross, under
# the 0.09 um2 area rule, so a head that takes a jumper gets the head's full
# metal1 back.
proc head_jumper {channel net name pin} {
    lassign [terminal $name $pin] x y
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.145}] [expr {$x + 0.23}] [expr {$y + 0.145}]
    jumper $channel $net $x $y
}

# MOS terminals carry the generator's own via1 and metal2, so their jumpers
# start on that metal2
proc device_jumpers {name pins} {
    foreach {pin channel net xoffset} $pins {
        lassign [terminal $name $pin] x y
        jumper $channel $net [expr {$x + $xoffset}] $y 0
    }
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

load talvo_bias -silent
box 0 0 0 0
snap internal

# ------------------------------------------------------------------------------
# Resistor array
# ------------------------------------------------------------------------------

# One row of equal rppd segments (0.5 x 12.8 um), with a dummy at each end
# whose terminals are both tied to gnd. The chains are Rs (4), Rc (9) and the
# canary (35), joined top and bottom in turn with metal1 straps.
set segment_pitch 1.0
set resistor_y    0.0
set chains {
    rs 4  src   gnd
    rc 9  ncas  nbias
    rn 35 cgate cmid
}
set resistor_params {w 0.5 l 12.8 bar 0 guard 0 vias 0}

set resistor_x0 4.0
proc strip_x {index} {
    global resistor_x0 segment_pitch
    return [expr {$resistor_x0 + $index * $segment_pitch}]
}

place rppd rdummy0 [strip_x 0] $resistor_y $resistor_params
set strip 1
foreach {prefix count first last} $chains {
    for {set i 1} {$i <= $count} {incr i} {
        place rppd x$prefix$i [strip_x $strip] $resistor_y $resistor_params
        incr strip
    }
}
set last_strip $strip
place rppd rdummy1 [strip_x $last_strip] $resistor_y $resistor_params

set resistor_top [lindex [instance_box rdummy0] 3]
set channel_y(0) [expr {$resistor_top + 1.0}]

# Resistor terminals all route up to channel 0, so the bottom terminals of
# the chain ends and dummies send their jumper up over their own segment.
foreach {prefix count first last} $chains {
    for {set i 1} {$i < $count} {incr i} {
        set a x$prefix$i
        set b x$prefix[expr {$i + 1}]
        set pin [expr {($i % 2) ? "R2" : "R1"}]
        lassign [terminal $a $pin] xa ya
        lassign [terminal $b $pin] xb yb
        rect metal1 [expr {$xa - 0.23}] [expr {$ya - 0.145}] [expr {$xb + 0.23}] [expr {$ya + 0.145}]
    }
    head_jumper 0 $first x${prefix}1 R1
    head_jumper 0 $last x$prefix$count [expr {($count % 2) ? "R2" : "R1"}]
}
foreach dummy {rdummy0 rdummy1} {
    head_jumper 0 gnd $dummy R2
    head_jumper 0 gnd $dummy R1
}

# ------------------------------------------------------------------------------
# Rows of devices
# ------------------------------------------------------------------------------

# name W L drain gate source, in placement order. The K devices sit two on
# each side of the diode xm1, and the mirror pairs of each row are adjacent.
set nmos_row {
    xmei  1   0.45 enb    en     gnd
    xmri  1   0.45 enr    enb    gnd
    xmnb  1   0.45 nbias  enb    gnd
    xmsc  1   0.45 sense  enb    gnd
    xmbe  1   0.45 bsense enb    gnd
    xmgn1 1   0.45 bgood  enb    gnd
    xmgn2 1   0.45 bgood  sense  gnd
    xmgn3 1   0.45 bgood  bbad   gnd
    xmin  1   0.45 bbad   bsense gnd
    xmsu  0.5 3.3  pbias  sense  gnd
    xmsn  2   2    sense  nbias  gnd
    xm2a  2   2    kdrain nbias  src
    xm2b  2   2    kdrain nbias  src
    xm1   2   2    nbias  nbias  gnd
    xm2c  2   2    kdrain nbias  src
    xm2d  2   2    kdrain nbias  src
    xm2k  8   2    pbias  ncas   kdrain
    xmcc  2   2    cmid   ncas   ccas
    xmcn  2   8    ccas   nbias  gnd
    xmkn  2   8    bsense nbias  gnd
    xmsk  0.5 50   nbias  sense  gnd
}

set pmos_row {
    xmep  2   0.4  enb    en     vin
    xmrp  2   0.4  enr    enb    vin
    xmpb  1   0.4  pbias  enr    vin
    xm3   4   2    pbias  pbias  vin
    xm4   4   2    ncas   pbias  vin
    xmcp  4   8    cgate  cgate  vin
    xmkp  4.4 8    bsense cgate  vin
    xmhp  1   8    bsense cgate  hys
    xmhs  1   0.4  hys    bbad   vin
    xmip  1   0.4  bbad   bsense vin
    xmgp1 2   0.4  bg1    enb    vin
    xmgp2 2   0.4  bg2    sense  bg1
    xmgp3 2   0.4  bgood  bbad   bg2
    xmsp  0.5 16.7 sense  enb    vin
}

# Each device has its own guard ring (p+ to gnd, n+ to vin), which ties its
# body. Drains, sources and gates keep the generator's via1 and metal2, and
# the rings carry metal1 only, so that jumpers cross them freely.
set device_gap 1.0
set mos_params {guard 1 viagb 0 viagt 0 viagl 0 viagr 0}

proc place_row {generator row y0 gap params} {
    set x 0.0
    set top $y0
    foreach {name w l drain gate source} $row {
        place $generator $name 0 0 [concat [list w $w l $l] $params]
        set b [instance_box $name]
        set width  [expr {[lindex $b 2] - [lindex $b 0]}]
        set height [expr {[lindex $b 3] - [lindex $b 1]}]
        # move so that the lower-left corner sits at (x, y0)
        select cell $name
        move [expr {$x - [lindex $b 0]}]um [expr {$y0 - [lindex $b 1]}]um
        select clear
        set x [expr {$x + $width + $gap}]
        if {$y0 + $height > $top} {set top [expr {$y0 + $height}]}
    }
    return [list $x $top]
}

# Channels from the bottom: 0 the resistor nets, 1 the NMOS drains, sources
# and bodies, 2 the NMOS gates, 3 the PMOS drains, sources and bodies, 4 the
# PMOS gates. A channel is fed from one side only, so no two jumpers of
# different nets overlap.
array set channel_height {0 5.0 1 10.0 2 6.0 3 10.0 4 6.0}
set channel_y(1) [expr {$channel_y(0) + $channel_height(0)}]
set nmos_y [expr {$channel_y(1) + $channel_height(1)}]
lassign [place_row sg13_hv_nmos $nmos_row $nmos_y $device_gap $mos_params] nmos_right nmos_top

set channel_y(2) [expr {$nmos_top + 1.0}]
set channel_y(3) [expr {$channel_y(2) + $channel_height(2)}]
set pmos_y [expr {$channel_y(3) + $channel_height(3)}]
lassign [place_row sg13_hv_pmos $pmos_row $pmos_y $device_gap $mos_params] pmos_right pmos_top
set channel_y(4) [expr {$pmos_top + 1.0}]

# D and S go down, G up. The drain and source jumpers stand 0.07 um outward
# of the generator's strips, because in line with them they pass the lower
# gate contact's metal2 under the 0.21 um space rule. The body tap leaves from
# the middle of the ring's left-hand side, whose centre line lies 0.46 um
# (NMOS) or 0.77 um (PMOS, n-well included) inside the cell's box, on a
# metal1 pad, since the ring's own metal1 is narrower than a via.
proc body_jumper {name channel net margin} {
    set b [instance_box $name]
    lassign [terminal $name D] dx dy
    set x [expr {[lindex $b 0] + $margin}]
    rect metal1 [expr {$x - 0.15}] [expr {$dy - 0.25}] [expr {$x + 0.15}] [expr {$dy + 0.25}]
    jumper $channel $net $x $dy
}

# Short gates leave the unused lower contact with too little metal2. No
# device is narrower than 0.5 um, since a 0.3 um drain keeps too little
# metal1 and has no room to grow between its gate contacts.
proc small_metal {name l} {
    lassign [terminal $name D] dx dy
    lassign [terminal $name G] gx gy
    if {$l < 1.0} {
        set yb [expr {2.0 * $dy - $gy}]
        rect metal2 [expr {$gx - 0.13}] [expr {$yb - 0.455}] [expr {$gx + 0.13}] [expr {$yb + 0.145}]
    }
}

foreach {name w l drain gate source} $nmos_row {
    device_jumpers $name [list D 1 $drain -0.07 S 1 $source 0.07 G 2 $gate 0]
    body_jumper $name 1 gnd 0.46
    small_metal $name $l
}
foreach {name w l drain gate source} $pmos_row {
    device_jumpers $name [list D 3 $drain -0.07 S 3 $source 0.07 G 4 $gate 0]
    body_jumper $name 3 vin 0.77
    small_metal $name $l
}

# ------------------------------------------------------------------------------
# Tracks and columns
# ------------------------------------------------------------------------------

set right 0.0
foreach edge [list $nmos_right $pmos_right [strip_x [expr {$last_strip + 1}]]] {
    if {$edge > $right} {set right $edge}
}
set column_x [expr {$right + 2.0}]
set column_pitch 0.8

# nets that appear in more than one channel
array set channels_of {}
foreach key [array names tracks] {
    lassign [split $key ,] channel net
    lappend channels_of($net) $channel
}
array set net_column {}
foreach net [lsort [array names channels_of]] {
    set net_column($net) $column_x
    set column_x [expr {$column_x + $column_pitch}]
}

foreach key [array names tracks] {
    lassign [split $key ,] channel net
    set y $tracks($key)
    set xs [lsort -real $track_x($key)]
    set x1 [expr {[lindex $xs 0] - 0.15}]
    set x2 [expr {$net_column($net) + 0.15}]
    rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    square via3 $net_column($net) $y 0.1
}
foreach net [array names channels_of] {
    set ys {}
    foreach channel $channels_of($net) {lappend ys $tracks($channel,$net)}
    set ys [lsort -real $ys]
    set x $net_column($net)
    # at least 0.6 um long for the metal4 area rule
    set y1 [expr {min([lindex $ys 0] - 0.15, [lindex $ys end] - 0.45)}]
    rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# ------------------------------------------------------------------------------
# Core guard ring and ports
# ------------------------------------------------------------------------------

set core_bottom [expr {$resistor_y - 8.5}]
set core_top    [expr {$channel_y(4) + $channel_height(4)}]
set core_left   -2.0
set core_right  [expr {$column_x + 1.0}]
set ring_params [dict merge $sg13g2::ruleset {
    plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub guard_sub_type psub
    full_metal 1 diff_width 0.4
}]
set ring_x [expr {($core_left + $core_right) / 2.0}]
set ring_y [expr {($core_bottom + $core_top) / 2.0}]
box ${ring_x}um ${ring_y}um ${ring_x}um ${ring_y}um
sg13g2::guard_ring [expr {$core_right - $core_left}] [expr {$core_top - $core_bottom}] $ring_params

# the ring joins gnd through the gnd column
set ring_bottom $core_bottom
set x $net_column(gnd)
rect metal4 [expr {$x - 0.15}] [expr {$ring_bottom - 0.25}] [expr {$x + 0.15}] $tracks(0,gnd)
rect metal1 [expr {$x - 0.3}] [expr {$ring_bottom - 0.15}] [expr {$x + 0.3}] [expr {$ring_bottom + 0.15}]
foreach layer {metal2 metal3} {square $layer $x $ring_bottom 0.2}
square via3 $x $ring_bottom 0.1
square via2 $x $ring_bottom 0.1
square via1 $x $ring_bottom 0.1

set port_index 1
foreach net {vin gnd en enb bgood pbias nbias} {
    set x $net_column($net)
    set ys {}
    foreach channel $channels_of($net) {lappend ys $tracks($channel,$net)}
    set y [lindex [lsort -real $ys] end]
    box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    label $net c metal4
    port make $port_index
    incr port_index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write talvo_bias
quit -noprompt
