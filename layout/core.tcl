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
# Row helpers
# ------------------------------------------------------------------------------

proc place_row {generator row y0 gap params {x0 0.0}} {
    set x $x0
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

# Short gates leave the unused lower contact with too little metal2. A
# 0.3 um drain keeps too little metal1 and has no room to grow between its
# gate contacts, so the amplifier's one narrow device gets outer pads
# (narrow_metal).
proc small_metal {name l} {
    lassign [terminal $name D] dx dy
    lassign [terminal $name G] gx gy
    if {$l < 1.0} {
        set yb [expr {2.0 * $dy - $gy}]
        rect metal2 [expr {$gx - 0.13}] [expr {$yb - 0.455}] [expr {$gx + 0.13}] [expr {$yb + 0.145}]
    }
}

# ------------------------------------------------------------------------------
# Channel bookkeeping
# ------------------------------------------------------------------------------

# channel_y(channel) is the lowest track; tracks(channel,net) its net's row
array set channel_y {}
array set tracks {}
array set track_x {}
array set track_order {}
array set column_key {}

# track_order(channel) lists nets whose tracks a channel takes first, in
# that order, so that two nets that swing apart are not neighbours
proc seed_tracks {channel} {
    global track_order
    if {[info exists track_order($channel)]} {
        foreach net $track_order($channel) {track_of $channel $net}
    }
}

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
proc head_jumper {channel net name pin {half 0.23}} {
    lassign [terminal $name $pin] x y
    rect metal1 [expr {$x - $half}] [expr {$y - 0.145}] [expr {$x + $half}] [expr {$y + 0.145}]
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
# Columns, core ring and ports
# ------------------------------------------------------------------------------

# Each net gets one metal4 column right of $right, which its tracks in every
# channel reach. Returns the x past the last column.
proc join_channels {right} {
    global tracks track_x channels_of net_column column_key
    array unset channels_of
    array unset net_column
    set column_x [expr {$right + 2.0}]
    set column_pitch 0.8

    foreach key [array names tracks] {
        lassign [split $key ,] channel net
        lappend channels_of($net) $channel
    }
    # columns stand in the order of their nets' names, or of their keys in
    # column_key
    set keyed {}
    foreach net [array names channels_of] {
        set key $net
        if {[info exists column_key($net)]} {set key $column_key($net)}
        lappend keyed [list $key $net]
    }
    foreach pair [lsort -index 0 $keyed] {
        set net [lindex $pair 1]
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
    return $column_x
}

# p+ guard ring on the given centre-line box, 0.4 um wide, since the default
# 0.3 um leaves its thick-oxide strip under the 0.86 um TGO.f width
proc p_ring {left bottom right top} {
    set ring_params [dict merge $sg13g2::ruleset {
        plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub guard_sub_type psub
        full_metal 1 diff_width 0.4
    }]
    set ring_x [expr {($left + $right) / 2.0}]
    set ring_y [expr {($bottom + $top) / 2.0}]
    box ${ring_x}um ${ring_y}um ${ring_x}um ${ring_y}um
    sg13g2::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] $ring_params
}

# core ring, tied to gnd through the gnd column from its lower side
proc core_ring {left bottom right top} {
    global net_column tracks
    p_ring $left $bottom $right $top

    set x $net_column(gnd)
    rect metal4 [expr {$x - 0.15}] [expr {$bottom - 0.25}] [expr {$x + 0.15}] $tracks(0,gnd)
    rect metal1 [expr {$x - 0.3}] [expr {$bottom - 0.15}] [expr {$x + 0.3}] [expr {$bottom + 0.15}]
    foreach layer {metal2 metal3} {square $layer $x $bottom 0.2}
    square via3 $x $bottom 0.1
    square via2 $x $bottom 0.1
    square via1 $x $bottom 0.1
}

# Ports are labelled on their metal4 column, at the top track. A port that
# no device uses gets its own short column at $spare_x.
proc label_ports {nets spare_x} {
    global net_column channels_of tracks
    set top_y -1e9
    foreach key [array names tracks] {set top_y [expr {max($top_y, $tracks($key))}]}
    set port_index 1
    foreach net $nets {
        if {[info exists net_column($net)]} {
            set x $net_column($net)
            set ys {}
            foreach channel $channels_of($net) {lappend ys $tracks($channel,$net)}
            set y [lindex [lsort -real $ys] end]
        } else {
            set x $spare_x
            set y $top_y
            set spare_x [expr {$spare_x + 0.8}]
            rect metal4 [expr {$x - 0.15}] [expr {$y - 0.45}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        }
        box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
        label $net c metal4
        port make $port_index
        incr port_index
    }
}

# ------------------------------------------------------------------------------
# Bias top cell
# ------------------------------------------------------------------------------

load talvo_bias -silent
box 0 0 0 0
snap internal

# Each device has its own guard ring (p+ to gnd, n+ to vin), which ties its
# body. Drains, sources and gates keep the generator's via1 and metal2, and
# the rings carry metal1 only, so that jumpers cross them freely.
set device_gap 1.0
set mos_params {guard 1 viagb 0 viagt 0 viagl 0 viagr 0}

# ------------------------------------------------------------------------------
# bgood hold
# ------------------------------------------------------------------------------

# The hold's two 25 um halves stand alone at the left end of the NMOS row,
# and the resistors and both rows start right of them. Their neighbours'
# tracks then keep their length, since in a longer row every net's track grew
# by 50 um and the added 50 to 90 fF slowed bgood by about 1 us at slow_cold.
set hold_row {
    xmgh  0.5 25   bgood  vin    hold
    xmgi  0.5 25   hold   vin    gnd
}
lassign [place_row sg13_hv_nmos $hold_row 0 $device_gap $mos_params] bias_x0

# ------------------------------------------------------------------------------
# Bias resistor array
# ------------------------------------------------------------------------------

# One row of equal rppd segments (0.5 x 12.8 um), with a dummy at each end
# whose terminals are both tied to gnd. The chains are Rs (4), Rc (5) and the
# canary (15), joined top and bottom in turn with metal1 straps.
set segment_pitch 1.0
set resistor_y    0.0
set chains {
    rs 4  src   gnd
    rc 5  ncas  nbias
    rn 15 cgate cmid
}
set resistor_params {w 0.5 l 12.8 bar 0 guard 0 vias 0}

set resistor_x0 [expr {4.0 + $bias_x0}]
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
# Bias rows
# ------------------------------------------------------------------------------

# name W L drain gate source, in placement order. The K devices sit two on
# each side of the diode xm1, and the mirror pairs of each row are adjacent.
# The comparator on bsense ends both rows, next to the columns. With its
# tracks across the full rows bsense carried 150 fF of wiring, and on a 100 us
# ramp at ss, 85 C, bcs bgood rose 31 mV later than on the schematic (18 mV
# now).
set nmos_row {
    xmei  1   0.45 enb    en     gnd
    xmri  1   0.45 enr    enb    gnd
    xmnb  1   0.45 nbias  enb    gnd
    xmsc  1   0.45 sense  enb    gnd
    xmgn1 1   0.45 bgood  enb    gnd
    xmgn2 1   0.45 bgood  sense  gnd
    xmgn3 1   0.45 bgood  bbad   gnd
    xmsu  0.5 3.3  pbias  sense  gnd
    xmsn  2   2    sense  nbias  gnd
    xm2a  2   2    kdrain nbias  src
    xm2b  2   2    kdrain nbias  src
    xm1   2   2    nbias  nbias  gnd
    xm2c  2   2    kdrain nbias  src
    xm2d  2   2    kdrain nbias  src
    xm2k1 8   2    pbias  ncas   kdrain
    xm2k2 8   2    pbias  ncas   kdrain
    xm2k3 8   2    pbias  ncas   kdrain
    xm2k4 8   2    pbias  ncas   kdrain
    xmsk  0.5 50   nbias  sense  gnd
    xmcc  8   2    cmid   ncas   ccas
    xmcn  6   24   ccas   nbias  gnd
    xmkn  6   24   bsense nbias  gnd
    xmbe  1   0.45 bsense enb    gnd
    xmin  1   0.45 bbad   bsense gnd
}

set pmos_row {
    xmep  2   0.4  enb    en     vin
    xmrp  2   0.4  enr    enb    vin
    xmpb  1   0.4  pbias  enr    vin
    xm3   4   2    pbias  pbias  vin
    xm4   4   2    ncas   pbias  vin
    xmgp1 2   0.4  bg1    enb    vin
    xmgp2 2   0.4  bg2    sense  bg1
    xmgp3 2   0.4  bgood  bbad   bg2
    xmsp  0.5 16.7 sense  enb    vin
    xmcp  4   8    cgate  cgate  vin
    xmkp  4.4 8    bsense cgate  vin
    xmhp  1   8    bsense cgate  hys
    xmhs  1   0.4  hys    bbad   vin
    xmip  1   0.4  bbad   bsense vin
}

# Channels from the bottom: 0 the resistor nets, 1 the NMOS drains, sources
# and bodies, 2 the NMOS gates, 3 the PMOS drains, sources and bodies, 4 the
# PMOS gates. A channel is fed from one side only, so no two jumpers of
# different nets overlap.
array set channel_height {0 5.0 1 10.0 2 6.0 3 10.0 4 6.0}
set channel_y(1) [expr {$channel_y(0) + $channel_height(0)}]
set nmos_y [expr {$channel_y(1) + $channel_height(1)}]
foreach {name w l drain gate source} $hold_row {
    select cell $name
    move 0um ${nmos_y}um
    select clear
}
lassign [place_row sg13_hv_nmos $nmos_row $nmos_y $device_gap $mos_params $bias_x0] nmos_right nmos_top

set channel_y(2) [expr {$nmos_top + 1.0}]
set channel_y(3) [expr {$channel_y(2) + $channel_height(2)}]
set pmos_y [expr {$channel_y(3) + $channel_height(3)}]
lassign [place_row sg13_hv_pmos $pmos_row $pmos_y $device_gap $mos_params $bias_x0] pmos_right pmos_top
set channel_y(4) [expr {$pmos_top + 1.0}]

# bsense takes the lowest track of each channel. Beside bbad, the output of
# its own inverter, its tracks coupled 73 fF across that gain and held bgood
# back by 2.5 us after an enable edge.
foreach channel {1 2 3 4} {track_of $channel bsense}

foreach {name w l drain gate source} [concat $hold_row $nmos_row] {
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
# Bias columns, ring and ports
# ------------------------------------------------------------------------------

set right 0.0
foreach edge [list $nmos_right $pmos_right [strip_x [expr {$last_strip + 1}]]] {
    if {$edge > $right} {set right $edge}
}
set column_x [join_channels $right]
core_ring -2.0 [expr {$resistor_y - 8.5}] [expr {$column_x + 1.0}] [expr {$channel_y(4) + $channel_height(4)}]
label_ports {vin gnd en enb bgood pbias nbias} $column_x

select top cell
writeall force
gds write talvo_bias

# ------------------------------------------------------------------------------
# Amplifier sizes
# ------------------------------------------------------------------------------

# One line a schematic device of talvo_ea: kind, W and L in um, parts (MOS
# fingers or rppd segments in series), then its nets in the schematic's
# order. A MIM's first net is its top plate.
set ea_devices {
    xmt   pmos  0.8   2     1   {tail    pbias   vin     vin}
    xm1   pmos  40    2     4   {f1      fb      tail    tail}
    xm2   pmos  40    2     4   {f2      vref    tail    tail}
    xmsb  pmos  0.8   2     1   {sinkb   pbias   vin     vin}
    xmsd  nmos  16    4     2   {sinkb   sinkb   sd      gnd}
    xrsd  rppd  1     169   8   {sd      gnd}
    xmn1  nmos  80    4     8   {f1      sinkb   s1      gnd}
    xmn2  nmos  80    4     8   {f2      sinkb   s2      gnd}
    xrs1  rppd  4     135   6   {s1      gnd}
    xrs2  rppd  4     135   6   {s2      gnd}
    xmar  pmos  30    0.4   3   {replica gate    vin     vin}
    xmtl  pmos  5.6   2     1   {tail    pbias   replica vin}
    xmsl  pmos  3.2   2     1   {sinkb   pbias   replica vin}
    xmad  nmos  0.3   2     1   {replica nbias   gnd     gnd}
    xmc1  nmos  160   0.5   16  {mirror  ncasl   f1      gnd}
    xmc2  nmos  160   0.5   16  {gate    ncasl   f2      gnd}
    xrl1  rppd  4     82    4   {vin     l1}
    xrl2  rppd  4     82    4   {vin     l2}
    xml1  pmos  120   1     12  {a1      mirror  l1      vin}
    xml2  pmos  120   1     12  {a2      mirror  l2      vin}
    xmk1  pmos  80    0.5   8   {mirror  pcasl   a1      vin}
    xmk2  pmos  80    0.5   8   {gate    pcasl   a2      vin}
    xrbp  rppd  0.5   75    4   {vin     pk}
    xmbp  pmos  18    0.5   2   {pcasl   pcasl   pk      vin}
    xmbn  nmos  2     2     1   {pcasl   nbias   gnd     gnd}
    xmbq  pmos  4     2     1   {ncasl   pbias   vin     vin}
    xmbd  nmos  36    0.5   4   {ncasl   ncasl   nk      gnd}
    xrbn  rppd  0.5   173   8   {nk      gnd}
    xcbn  cmim  51.6  51.6  1   {ncasl   gnd}
    xcbp  cmim  25.8  25.8  1   {pcasl   vin}
    xcpb  cmim  25.8  25.8  1   {pbias   vin}
    xcc   cmim  49.0  49.0  1   {vout    f2}
    xcff  cmim  17.3  17.3  1   {f2      vin}
    xcsn  cmim  8.16  8.16  1   {ncasl   sinkb}
    xmri  nmos  1     0.45  1   {enr     enb     gnd     gnd}
    xmrp  pmos  2     0.4   1   {enr     enb     vin     vin}
    xmpe  pmos  2     0.4   1   {gate    enr     vin     vin}
    xmpb  pmos  2     0.4   1   {gate    bgood   vin     vin}
    xmqt  pmos  8     2     1   {qtail   pbias   vin     vin}
    xmqa  pmos  20    1     2   {qa      vref    qtail   qtail}
    xmqb  pmos  18    1     2   {qb      clamp   qtail   qtail}
    xrqa  rppd  0.5   115   10  {qa      gnd}
    xrqb  rppd  0.5   115   10  {qb      gnd}
    xmqs  pmos  6     0.4   1   {qsrc    gate    vin     vin}
    xmqr  pmos  2     0.4   1   {qref    gate    vin     vin}
    xmqm  nmos  2     1     1   {qref    qref    gnd     gnd}
    xmqn  nmos  2     1     1   {qn      qref    gnd     gnd}
    xmqk  pmos  20    0.4   2   {qn      qb      qsrc    qsrc}
    xmqd  pmos  20    0.4   2   {gnd     qa      qsrc    qsrc}
    xmqo  nmos  2     0.5   1   {qn      qn      gnd     gnd}
    xmqf  nmos  16    0.5   2   {f1      qn      gnd     gnd}
}

set ea_ports {vin gnd en enb bgood vref fb gate vout pbias nbias clamp}

# ------------------------------------------------------------------------------
# Amplifier placement
# ------------------------------------------------------------------------------

# Resistor groups from the left, then MOS rows from the bottom with the net
# of their dummies, then the capacitors from the left. A pair {A B} is
# interleaved ABBA ABBA over all fingers, and {A B n} takes n fingers of
# each. A bare name takes every remaining part of that device.
set ea_resistor_groups {
    {xrs1 xrs2}
    {xrl1 xrl2}
    xrsd
    xrbp
    xrbn
    xrqa
    xrqb
}

# A row whose first token is @X starts X um from the left. The clamp's rows
# start near the columns, since full-width tracks on its preamplifier's
# outputs delayed the clamp by 30 ns, and they are the lowest rows, over the
# end of the resistor row that holds xrqa and xrqb: with the clamp on top of
# the amplifier, qa and qb ran 174 um side by side on metal4 to their
# resistors, and deleting the clamp nets' 0.29 pF from the extraction took
# 36 mV off the release peak at slow_cold. The load replica xmar ends the clamp's PMOS row to share its
# replicas' gate track, because every femtofarad on the gate raises the
# release peak. xmad sits below it to keep the replica net short.
set ea_rows {
    nmos  gnd   {@170 dummy xmqm xmqn xmqo xmqf dummy xmad}
    pmos  qtail {@170 dummy {xmqa xmqb} dummy}
    pmos  vin   {@170 xmqt xmqr xmqs xmqk xmqd xmar}
    nmos  gnd   {dummy {xmn1 xmn2} dummy xmsd xmbd xmbn xmri}
    nmos  gnd   {dummy {xmc1 xmc2} dummy}
    pmos  tail  {dummy {xm1 xm2 2} dummy | xmt xmsb xmbq xmtl xmsl xmbp}
    pmos  tail  {dummy {xm2 xm1 2} dummy | xmrp xmpe xmpb}
    pmos  vin   {dummy {xml1 xml2} dummy dummy {xmk1 xmk2} dummy}
}

# In the pair rows the fingers left of | sit inside the pair's guard ring,
# and the rest stand clear of it to the right.
set pair_rows {5 6}
set ring_clearance 6.0

set ea_caps {xcbn xcc xcbp xcpb xcff xcsn}

# The clamp's nets swing apart on a release: qb and qref fall while qa, qn
# and the gate rise. A rising output outruns the clamp by 5 mV a nanosecond
# at 1 nF, and 29 fF between qa and qb counts twice, so no two nets that
# swing apart share a neighbouring track or column. Channels are numbered
# from the resistors' (0), two a row (below, above) from the lowest row.
array set track_order {
    0 {qa gnd qb}
    1 {qn gnd qref}
    2 {qref gnd qn}
    3 {qa qtail qb}
    6 {qb pbias qa gate}
}
array set column_key {qa q1 qn q2 qsrc q3 qref q4 qtail q5 qb q6}

# ------------------------------------------------------------------------------
# Amplifier top cell
# ------------------------------------------------------------------------------

load talvo_ea -silent
box 0 0 0 0
snap internal

array unset channel_y
array unset tracks
array unset track_x
array set channel_y {}
array set tracks {}
array set track_x {}

array set device {}
array set placed {}
foreach {name kind w l parts nets} $ea_devices {
    set device($name) [list $kind $w $l $parts $nets]
    set placed($name) 0
}
set dummy_count 0

# next finger or segment of a device, as {device instance w l}
proc next_part {name} {
    global device placed
    if {![info exists device($name)]} {error "core.tcl: no device $name in the size table"}
    lassign $device($name) kind w l parts nets
    if {$placed($name) >= $parts} {error "core.tcl: $name has only $parts parts"}
    incr placed($name)
    if {$kind eq "rppd"} {
        # on a 0.02 um step, so that the half length sits on the grid
        set l [expr {round(double($l) / $parts * 50.0) / 50.0}]
    } else {
        set w [expr {round(double($w) / $parts * 100.0) / 100.0}]
    }
    return [list $name ${name}_$placed($name) $w $l]
}

# ABBA ABBA order over n fingers of each
proc centroid {a b n} {
    set order {}
    for {set i 0} {$i < $n / 2} {incr i} {lappend order $a $b $b $a}
    if {$n % 2} {lappend order $a $b}
    return $order
}

# placement tokens to a list of {device instance w l}; a dummy has no device
# and takes the size of its neighbour
proc expand {tokens} {
    global device placed dummy_count
    set entries {}
    foreach token $tokens {
        if {$token eq "dummy"} {
            lappend entries [list {} dummy[incr dummy_count] 0 0]
        } elseif {[llength $token] > 1} {
            lassign $token a b n
            if {$n eq ""} {set n [expr {[lindex $device($a) 3] - $placed($a)}]}
            foreach name [centroid $a $b $n] {lappend entries [next_part $name]}
        } else {
            set n [expr {[lindex $device($token) 3] - $placed($token)}]
            for {set i 0} {$i < $n} {incr i} {lappend entries [next_part $token]}
        }
    }
    set count [llength $entries]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $entries $i] name instance
        if {$name ne ""} continue
        set next [lindex $entries [expr {$i + 1}]]
        if {$next ne "" && [lindex $next 0] ne ""} {
            set neighbour $next
        } else {
            set neighbour [lindex $entries [expr {$i - 1}]]
        }
        lset entries $i [list {} $instance [lindex $neighbour 2] [lindex $neighbour 3]]
    }
    return $entries
}

proc net_of {name index} {
    global device
    return [lindex $device($name) 4 $index]
}

# ------------------------------------------------------------------------------
# Amplifier resistors
# ------------------------------------------------------------------------------

# Chains have an even number of segments, so both of their ends come out on
# top heads, and joints alternate bottom and top. Neighbouring segments are
# strapped on metal1. Segments further apart are strapped on metal2 with
# via1, which crosses the heads between them untouched. In ABBA order the
# metal2 straps never span a chain end, whose jumper rises through that
# level.
set segment_gap 0.5
set group_gap   2.0
set resistor_y  0.0

proc head_half {w} {return [expr {$w / 2.0 - 0.02}]}

proc metal2_strap {a b pin half} {
    lassign [terminal $a $pin] xa ya
    lassign [terminal $b $pin] xb yb
    foreach x [list $xa $xb] {
        rect metal1 [expr {$x - $half}] [expr {$ya - 0.145}] [expr {$x + $half}] [expr {$ya + 0.145}]
        square via1 $x $ya 0.1
    }
    rect metal2 [expr {$xa - 0.15}] [expr {$ya - 0.15}] [expr {$xb + 0.15}] [expr {$ya + 0.15}]
}

set x 0.0
set resistor_top $resistor_y
set heads {}
foreach group $ea_resistor_groups {
    set entries [expand [concat dummy [list $group] dummy]]
    array unset chain
    set index 0
    foreach entry $entries {
        lassign $entry name instance w l
        place rppd $instance 0 0 [list w $w l $l bar 0 guard 0 vias 0]
        set b [instance_box $instance]
        select cell $instance
        move [expr {$x - [lindex $b 0]}]um [expr {$resistor_y - [lindex $b 1]}]um
        select clear
        set resistor_top [expr {max($resistor_top, $resistor_y + [lindex $b 3] - [lindex $b 1])}]
        set x [expr {$x + $w + $segment_gap}]
        if {$name eq ""} {
            lappend heads [list gnd $instance R1 [head_half $w]] [list gnd $instance R2 [head_half $w]]
        } else {
            lappend chain($name) [list $index $instance $w]
        }
        incr index
    }
    set x [expr {$x - $segment_gap + $group_gap}]

    foreach name [lsort [array names chain]] {
        set segments $chain($name)
        set count [llength $segments]
        if {$count % 2} {error "core.tcl: $name needs an even number of segments"}
        for {set k 0} {$k < $count - 1} {incr k} {
            lassign [lindex $segments $k] ia a w
            lassign [lindex $segments [expr {$k + 1}]] ib b
            set pin [expr {($k % 2) ? "R1" : "R2"}]
            set half [head_half $w]
            if {$ib == $ia + 1} {
                lassign [terminal $a $pin] xa ya
                lassign [terminal $b $pin] xb yb
                rect metal1 [expr {$xa - $half}] [expr {$ya - 0.145}] [expr {$xb + $half}] [expr {$ya + 0.145}]
            } else {
                metal2_strap $a $b $pin $half
            }
        }
        lassign [lindex $segments 0] i first w
        lassign [lindex $segments end] i last
        lappend heads [list [net_of $name 0] $first R1 [head_half $w]]
        lappend heads [list [net_of $name 1] $last R1 [head_half $w]]
    }
}
set resistor_right $x

set channel_y(0) [expr {$resistor_top + 1.0}]
seed_tracks 0
foreach head $heads {head_jumper 0 {*}$head}

# ------------------------------------------------------------------------------
# Amplifier rows
# ------------------------------------------------------------------------------

# A drain or source under 0.5 um keeps less metal1 than the 0.09 um2 area
# rule, and the gate contacts' metal1 spans the whole poly. Each gets a
# 0.25 x 0.6 um pad, mostly on its outer side, 0.18 um clear of the gate
# contacts and of the body tap's pad.
proc narrow_metal {name w} {
    if {$w >= 0.5} return
    foreach {pin left right} {D -0.18 0.07 S -0.07 0.18} {
        lassign [terminal $name $pin] x y
        rect metal1 [expr {$x + $left}] [expr {$y - 0.3}] [expr {$x + $right}] [expr {$y + 0.3}]
    }
}

# Every row has a channel below for drains, sources and bodies and one above
# for gates. A channel holds a track for each of its nets.
proc channel_depth {count} {
    global track_pitch
    return [expr {$count * $track_pitch + 1.0}]
}

set cursor [expr {$channel_y(0) + [channel_depth [llength [array names tracks 0,*]]]}]
set channel 1
set row_index 0
set rows_right 0.0
array set row_box {}
foreach {kind dummy_net tokens} $ea_rows {
    set start 0.0
    if {[string index [lindex $tokens 0] 0] eq "@"} {
        set start [string range [lindex $tokens 0] 1 end]
        set tokens [lrange $tokens 1 end]
    }
    set split [lsearch -exact $tokens |]
    if {$split < 0} {
        set parts [list $tokens]
    } else {
        set parts [list [lrange $tokens 0 [expr {$split - 1}]] [lrange $tokens [expr {$split + 1}] end]]
    }
    set groups {}
    set below {}
    set above {}
    foreach part $parts {
        set row {}
        foreach entry [expand $part] {
            lassign $entry name instance w l
            if {$name eq ""} {
                set nets [list $dummy_net $dummy_net $dummy_net $dummy_net]
            } else {
                set nets [lindex $device($name) 4]
            }
            lassign $nets drain gate source body
            lappend row $instance $w $l $drain $gate $source
            set finger_body($instance) $body
            lappend below $drain $source $body
            lappend above $gate
        }
        lappend groups $row
    }
    # the pair ring's tie lands in the first pair row's lower channel
    if {$row_index == [lindex $pair_rows 0]} {lappend below gnd}

    set lower $channel
    set upper [expr {$channel + 1}]
    set channel_y($lower) $cursor
    set row_y [expr {$cursor + [channel_depth [llength [lsort -unique $below]]]}]
    set x $start
    set row_top $row_y
    set first_group 1
    foreach row $groups {
        lassign [place_row sg13_hv_$kind $row $row_y $device_gap $mos_params $x] x top
        set row_top [expr {max($row_top, $top)}]
        if {$first_group} {
            set row_box($row_index) [list 0.0 $row_y [expr {$x - $device_gap}] $top]
            set first_group 0
        }
        set x [expr {$x - $device_gap + $ring_clearance}]
    }
    set rows_right [expr {max($rows_right, $x - $ring_clearance)}]
    set channel_y($upper) [expr {$row_top + 1.0}]
    set cursor [expr {$channel_y($upper) + [channel_depth [llength [lsort -unique $above]]]}]

    set margin [expr {$kind eq "nmos" ? 0.46 : 0.77}]
    seed_tracks $lower
    seed_tracks $upper
    foreach row $groups {
        foreach {instance w l drain gate source} $row {
            device_jumpers $instance [list D $lower $drain -0.07 S $lower $source 0.07 G $upper $gate 0]
            body_jumper $instance $lower $finger_body($instance) $margin
            small_metal $instance $l
            narrow_metal $instance $w
        }
    }
    set row_channel($row_index) $lower
    incr row_index
    incr channel 2
}

# ------------------------------------------------------------------------------
# Pair guard ring
# ------------------------------------------------------------------------------

# p+ ring to gnd around both pair rows, 2 um clear of their n-well. It is
# tied from the middle of its left side down to the gnd track of the first
# pair row's lower channel.
set first [lindex $pair_rows 0]
set last  [lindex $pair_rows end]
set pair_left   -2.0
set pair_bottom [expr {[lindex $row_box($first) 1] - 2.0}]
set pair_right  0.0
foreach index $pair_rows {set pair_right [expr {max($pair_right, [lindex $row_box($index) 2] + 2.0)}]}
set pair_top    [expr {[lindex $row_box($last) 3] + 2.0}]
p_ring $pair_left $pair_bottom $pair_right $pair_top

# one n-well under both pair rows and the channel between them
set well_right 0.0
foreach index $pair_rows {set well_right [expr {max($well_right, [lindex $row_box($index) 2])}]}
rect nwell 0.0 [lindex $row_box($first) 1] $well_right [lindex $row_box($last) 3]

set tie_y [expr {([lindex $row_box($first) 1] + [lindex $row_box($first) 3]) / 2.0}]
rect metal1 [expr {$pair_left - 0.15}] [expr {$tie_y - 0.25}] [expr {$pair_left + 0.15}] [expr {$tie_y + 0.25}]
jumper $row_channel($first) gnd $pair_left $tie_y

# ------------------------------------------------------------------------------
# Amplifier capacitors
# ------------------------------------------------------------------------------

# Each bottom plate is reached through a metal5 tab at its lower left, each
# top plate through a TopMetal1 strap down to a metal5 pad below the plate.
# Both drop on metal4 into the channel below the caps, which is fed from
# above only.
proc cap_stub {channel net x y} {
    global track_x
    set ty [track_of $channel $net]
    square via4 $x $y 0.1
    rect metal4 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    square via3 $x $ty 0.1
    lappend track_x($channel,$net) $x
}

set cap_channel $channel
set cap_nets {}
foreach name $ea_caps {lappend cap_nets {*}[lindex $device($name) 4]}
set channel_y($cap_channel) $cursor
set cap_y [expr {$cursor + [channel_depth [llength [lsort -unique $cap_nets]]] + 4.0}]
set cap_gap 3.0

set x 0.0
set cap_top $cap_y
foreach name $ea_caps {
    lassign $device($name) kind w l parts nets
    lassign $nets top_net bottom_net
    set half_w [expr {$w / 2.0 + 0.6}]
    set half_l [expr {$l / 2.0 + 0.6}]
    set cx [expr {$x + $half_w}]
    set cy [expr {$cap_y + $half_l}]
    place cap_cmim $name $cx $cy [list w $w l $l wmax 0 lmax 0 guard 0]
    incr placed($name)
    set x [expr {$x + 2.0 * $half_w + $cap_gap}]
    set cap_top [expr {max($cap_top, $cap_y + 2.0 * $half_l)}]

    set tab_x [expr {$cx - $half_w + 1.0}]
    rect metal5 [expr {$tab_x - 0.5}] [expr {$cap_y - 1.6}] [expr {$tab_x + 0.5}] [expr {$cap_y + 0.3}]
    cap_stub $cap_channel $bottom_net $tab_x [expr {$cap_y - 1.0}]

    set pad_y [expr {$cap_y - 2.5}]
    rect metal6 [expr {$cx - 0.82}] [expr {$pad_y - 0.82}] [expr {$cx + 0.82}] [expr {$cap_y + 1.4}]
    square metal5 $cx $pad_y 0.82
    square via5 $cx [expr {$pad_y + 0.3}] 0.31
    cap_stub $cap_channel $top_net $cx [expr {$pad_y - 0.4}]
}
set caps_right [expr {$x - $cap_gap}]

foreach name [lsort [array names device]] {
    set parts [lindex $device($name) 3]
    if {$placed($name) != $parts} {error "core.tcl: $name placed $placed($name) of $parts parts"}
}

# ------------------------------------------------------------------------------
# Amplifier columns, ring and ports
# ------------------------------------------------------------------------------

set right [expr {max($rows_right, $resistor_right, $caps_right)}]
set column_x [join_channels $right]
core_ring -6.0 [expr {$resistor_y - 2.0}] [expr {$column_x + 2.0}] [expr {$cap_top + 2.0}]
label_ports $ea_ports $column_x

select top cell
writeall force
gds write talvo_ea

quit -noprompt
