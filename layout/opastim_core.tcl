# ---------------------------------------------------------------------------
# opastim_core.tcl               layout of the DAC, mirror and switches
# ---------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/opastim_core.tcl
# The GDS goes to build/layout/opastim_core.gds. Every length is in um.

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------
set main_n_w    20
set main_n_l    0.5
set main_p_w    40
set main_p_l    0.5
set weak_n_w    1
set weak_n_l    0.5
set weak_p_w    2
set weak_p_l    0.5
set weak_r_l    60
set steer_n_w   4
set steer_n_l   0.5
set steer_p_w   8
set steer_p_l   0.5

set source_w    6
set source_l    6
set cascode_w   6
set cascode_l   1
set steering_w  1
set steering_l  0.5
set filter_r_l  100
set filter_c_w  12

# Cells are saved next to the GDS. Old ones are removed first, because
# load would read them back and the drawing would land on top of them.
set out_dir  build/layout
file mkdir $out_dir
cd $out_dir
file delete {*}[glob -nocomplain *.mag]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc ongrid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc setbox {x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    setbox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

proc place {cell x y} {
    setbox $x $y $x $y
    getcell $cell child 0 0
    select clear
}

# Substrate tap strip under a device row, metal 1 on top
proc ptap_strip {x1 x2 y} {
    rect mvpsd  $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect li     $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect mvpsc  [expr {$x1 + 0.3}] [expr {$y - 0.17}] [expr {$x2 - 0.3}] [expr {$y + 0.17}]
    rect mcon   [expr {$x1 + 0.3}] [expr {$y - 0.17}] [expr {$x2 - 0.3}] [expr {$y + 0.17}]
    rect m1     $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
}

# Well tap strip of a PMOS row
proc ntap_strip {x1 x2 y} {
    rect mvnsd  $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect li     $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect mvnsc  [expr {$x1 + 0.3}] [expr {$y - 0.17}] [expr {$x2 - 0.3}] [expr {$y + 0.17}]
    rect mcon   [expr {$x1 + 0.3}] [expr {$y - 0.17}] [expr {$x2 - 0.3}] [expr {$y + 0.17}]
    rect m1     $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------
# Each size is drawn once, with the gate contact on top only, so that the
# source and drain strips can be reached from below. The generator centres
# the device on the box; the offsets below place its terminals.
proc mos_cell {name kind w l} {
    load $name -quiet
    box 0 0 0 0
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw [dict merge \
        [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w $w l $l nf 1 guard 0 botc 0 topc 1]]
    save $name
}

proc res_cell {name l} {
    load $name -quiet
    box 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w 0.35 l $l guard 0]]
    save $name
}

proc cap_cell {name w} {
    load $name -quiet
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge \
        [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    save $name
}

# terminal offsets from the placement point: drain and source strip x,
# strip centre y, gate contact y, diffusion half width
proc mos_geometry {kind w l} {
    if {$kind eq "nfet"} {set shift -0.155; set gate 0.12} else {set shift -0.18; set gate 0.14}
    return [dict create \
        sd   [expr {$l / 2.0 + 0.145}] \
        mid  $shift \
        gate [expr {$w / 2.0 + $gate}] \
        half [expr {$l / 2.0 + 0.29}] \
        bottom [expr {$shift - $w / 2.0}]]
}

mos_cell nsource   nfet $source_w   $source_l
mos_cell ncascode  nfet $cascode_w  $cascode_l
mos_cell nsteering nfet $steering_w $steering_l
mos_cell nmain     nfet $main_n_w   $main_n_l
mos_cell pmain     pfet $main_p_w   $main_p_l
mos_cell nweak     nfet $weak_n_w   $weak_n_l
mos_cell pweak     pfet $weak_p_w   $weak_p_l
mos_cell nsteer    nfet $steer_n_w  $steer_n_l
mos_cell psteer    pfet $steer_p_w  $steer_p_l
res_cell rfilter   $filter_r_l
res_cell rweak     $weak_r_l
cap_cell cfilter   $filter_c_w

# ---------------------------------------------------------------------------
# DAC unit cell
# ---------------------------------------------------------------------------
# Source, cascode and the two steering devices in one row over a tap strip.
# The source's drain joins the cascode's source in metal 1 here; every other
# terminal is a pin that the array wires per instance.
set unit_w  16.0
set unit_h  22.0
set unit_y  4.9
set unit_pins {}

load dac_unit -quiet
set geo_s [mos_geometry nfet $source_w $source_l]
set geo_c [mos_geometry nfet $cascode_w $cascode_l]
set geo_t [mos_geometry nfet $steering_w $steering_l]
set x_source   [expr {1.0 + [dict get $geo_s half]}]
set x_cascode  [expr {$x_source + [dict get $geo_s half] + 1.0 + [dict get $geo_c half]}]
set x_on       [expr {$x_cascode + [dict get $geo_c half] + 1.2 + [dict get $geo_t half]}]
set x_dump     [expr {$x_on + 2 * [dict get $geo_t half] + 1.2}]
set y_mid      [expr {$unit_y + [dict get $geo_s mid]}]

place nsource   $x_source  $unit_y
place ncascode  $x_cascode $unit_y
place nsteering $x_on      $unit_y
place nsteering $x_dump    $unit_y
ptap_strip 0 $unit_w 0.45

# source to the tap strip
set xs [expr {$x_source - [dict get $geo_s sd]}]
rect m1 [expr {$xs - 0.115}] 0.45 [expr {$xs + 0.115}] [expr {$y_mid}]

# source drain to cascode source
set x_middle [expr {$x_source + [dict get $geo_s sd]}]
set xc [expr {$x_cascode - [dict get $geo_c sd]}]
rect m1 [expr {$x_middle - 0.115}] [expr {$y_mid - 0.25}] [expr {$xc + 0.115}] [expr {$y_mid + 0.25}]

# steering sources, the on device's right strip to the dump's left one
set x_shared [expr {$x_on + [dict get $geo_t sd]}]
set xd [expr {$x_dump - [dict get $geo_t sd]}]
rect m1 [expr {$x_shared - 0.115}] [expr {$y_mid - 0.25}] [expr {$xd + 0.115}] [expr {$y_mid + 0.25}]

# pins: name, x, start y, layer of the line up to the channel
set x_cdrain [expr {$x_cascode + [dict get $geo_c sd]}]
set x_ondrain [expr {$x_on - [dict get $geo_t sd]}]
set x_dumpdrain [expr {$x_dump + [dict get $geo_t sd]}]
foreach {pin x} [list middle $x_middle cdrain $x_cdrain ondrain $x_ondrain \
                     shared $x_shared dumpdrain $x_dumpdrain] {
    via1 $x $y_mid
    lappend unit_pins $pin $x $y_mid m2
}
lappend unit_pins sgate $x_source  [expr {$unit_y + [dict get $geo_s gate]}] m1
lappend unit_pins cgate $x_cascode [expr {$unit_y + [dict get $geo_c gate]}] m1
lappend unit_pins ongate $x_on     [expr {$unit_y + [dict get $geo_t gate]}] m1
lappend unit_pins dumpgate $x_dump [expr {$unit_y + [dict get $geo_t gate]}] m1
save dac_unit

# ---------------------------------------------------------------------------
# Top cell, bus and channels
# ---------------------------------------------------------------------------
# Every net that leaves a block runs on a vertical metal 2 trunk at the left.
# Each row of devices has a channel of metal 3 tracks above it; a pin rises
# to its net's track, and a track runs left to its trunk.
load opastim_core -quiet

set bus_nets {
    vss vdd vbn vcn xn vg xp out
    s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4
    b0 bb0 b1 bb1 b2 bb2 b3 bb3 b4 bb4
    steer steerb cweak cweakb cmain cmainb aweak aweakb amain amainb
    cwmid awmid
    vpc vpco en arel arelb trim0 trim1 trim2 trim3
}
set port_nets {
    out vbn vcn vpc en b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 s0 s1 s2 s3 s4
    trim0 trim1 trim2 trim3 steer steerb cweak cweakb cmain cmainb
    aweak aweakb amain amainb arel arelb vdd vss
}

# trunk positions; the supplies are wide
set x 0.0
foreach net $bus_nets {
    set width [expr {$net in {vss vdd} ? 4.0 : 0.5}]
    set trunk_x($net) [expr {$x + $width / 2.0}]
    set trunk_w($net) $width
    set trunk_lo($net) 1e9
    set trunk_hi($net) -1e9
    set x [expr {$x + $width + 0.7}]
}
set block_x [expr {$x + 2.0}]
set track_pitch 0.8

proc trunk_reach {net y} {
    global trunk_lo trunk_hi
    if {$y < $trunk_lo($net)} {set trunk_lo($net) $y}
    if {$y > $trunk_hi($net)} {set trunk_hi($net) $y}
}

# vias from a metal 3 track onto a trunk
proc trunk_tap3 {net y} {
    global trunk_x trunk_w
    set n [expr {max(1, int(($trunk_w($net) - 0.2) / 0.6))}]
    for {set i 0} {$i < $n} {incr i} {
        via2 [expr {$trunk_x($net) - ($n - 1) * 0.3 + $i * 0.6}] $y
    }
    trunk_reach $net $y
}

# vias from a metal 1 rail onto a trunk
proc trunk_tap1 {net y1 y2} {
    global trunk_x trunk_w
    set n [expr {max(1, int(($trunk_w($net) - 0.2) / 0.6))}]
    for {set y [expr {$y1 + 0.2}]} {$y <= $y2 - 0.2} {set y [expr {$y + 0.6}]} {
        for {set i 0} {$i < $n} {incr i} {
            via1 [expr {$trunk_x($net) - ($n - 1) * 0.3 + $i * 0.6}] $y
        }
    }
    trunk_reach $net $y1
    trunk_reach $net $y2
}

# A supply rail in metal 1 from a row to its trunk
proc rail {net x_right y height} {
    global trunk_x trunk_w
    set x_left [expr {$trunk_x($net) - $trunk_w($net) / 2.0}]
    rect m1 $x_left [expr {$y - $height / 2.0}] $x_right [expr {$y + $height / 2.0}]
    trunk_tap1 $net [expr {$y - $height / 2.0}] [expr {$y + $height / 2.0}]
}

# Channel above a row. pins: {x start_y layer net} each; a net named
# local:NAME joins its pins on a short segment and goes to no trunk.
# Returns the top of the channel.
proc channel {y_base pins} {
    global trunk_x trunk_w bus_nets track_pitch
    set globals {}
    set locals {}
    foreach pin $pins {
        lassign $pin x y layer net
        if {[string match local:* $net]} {
            dict lappend locals $net $x
        } elseif {$net ni $globals} {
            lappend globals $net
        }
    }
    set ordered {}
    foreach net $bus_nets {
        if {$net in $globals} {lappend ordered $net}
    }
    foreach net $globals {
        if {$net ni $bus_nets} {error "net $net has no trunk"}
    }

    # local segments packed on shared tracks
    set local_tracks {}
    set local_track_of [dict create]
    dict for {net xs} $locals {
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set placed -1
        for {set i 0} {$i < [llength $local_tracks]} {incr i} {
            if {[lindex $local_tracks $i] < $lo - 0.4} {set placed $i; break}
        }
        if {$placed < 0} {
            lappend local_tracks $hi
            set placed [expr {[llength $local_tracks] - 1}]
        } else {
            lset local_tracks $placed $hi
        }
        dict set local_track_of $net [list $placed $lo $hi]
    }

    set track 0
    foreach net $ordered {
        set track_y($net) [expr {$y_base + 0.4 + $track * $track_pitch}]
        incr track
    }
    set first_local $track
    dict for {net spec} $local_track_of {
        lassign $spec index lo hi
        set y [expr {$y_base + 0.4 + ($first_local + $index) * $track_pitch}]
        set track_y($net) $y
        rect m3 $lo [expr {$y - 0.2}] $hi [expr {$y + 0.2}]
    }
    set tracks [expr {$first_local + [llength $local_tracks]}]

    # pin lines and vias; a pin close to the one before it on the same
    # track shares that pin's via through a metal 2 bridge, because two
    # via2 cuts would sit closer than their spacing
    set right [dict create]
    set ordered_pins [lsort -real -index 0 $pins]
    set last_x -1e9
    set last_net ""
    foreach pin $ordered_pins {
        lassign $pin x y layer net
        set ty $track_y($net)
        set bridged 0
        if {$layer ne "m4" && $net eq $last_net && $x - $last_x < 0.8} {
            set bridged 1
            rect m2 $last_x [expr {$ty - 0.2}] $x [expr {$ty + 0.2}]
        }
        switch $layer {
            m1 {
                rect m1 [expr {$x - 0.115}] [expr {$y - 0.1}] [expr {$x + 0.115}] [expr {$ty + 0.13}]
                via1 $x $ty
            }
            m2 {
                rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.14}]
            }
            m4 {
                rect m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$ty + 0.17}]
                via3 $x $ty
            }
        }
        if {$layer ne "m4" && !$bridged} {via2 $x $ty}
        set last_x $x
        set last_net $net
        if {![dict exists $right $net] || [dict get $right $net] < $x} {
            dict set right $net $x
        }
    }

    # global tracks to their trunks
    foreach net $ordered {
        set y $track_y($net)
        rect m3 [expr {$trunk_x($net) - $trunk_w($net) / 2.0 + 0.05}] [expr {$y - 0.2}] [expr {[dict get $right $net] + 0.3}] [expr {$y + 0.2}]
        trunk_tap3 $net $y
    }
    return [expr {$y_base + 0.4 + $tracks * $track_pitch}]
}

# A row of single devices over a tap strip. devices: {cell kind w l left
# gate right} each, left and right being the nets of the two strips. Tap
# stripes stand between the devices, because the tallest ones reach past
# the 15 um that latch-up allows from the strip. Returns the pins, the y
# where the row's channel may start and the row's right end.
proc device_row {y devices} {
    global block_x
    set x [expr {$block_x + 1.6}]
    set top $y
    set pins {}
    set stripes [list $x]
    set bottom [expr {$y + 2.0}]
    set tallest 0
    foreach device $devices {
        lassign $device cell kind w l left gate right
        set geo [mos_geometry $kind $w $l]
        set x [expr {$x + 1.6 + [dict get $geo half]}]
        set y0 [expr {$bottom - [dict get $geo bottom]}]
        place $cell $x $y0
        set ym [expr {$y0 + [dict get $geo mid]}]
        set xl [expr {$x - [dict get $geo sd]}]
        set xr [expr {$x + [dict get $geo sd]}]
        via1 $xl $ym
        via1 $xr $ym
        lappend pins [list $xl $ym m2 $left] [list $xr $ym m2 $right]
        set yg [expr {$y0 + [dict get $geo gate]}]
        lappend pins [list $x $yg m1 $gate]
        set top [expr {max($top, $yg + 0.4)}]
        set tallest [expr {max($tallest, $w)}]
        set x [expr {$x + [dict get $geo half] + 1.6}]
        lappend stripes $x
    }
    set tap [expr {$kind eq "nfet" ? "mvpsd" : "mvnsd"}]
    set contact [expr {$kind eq "nfet" ? "mvpsc" : "mvnsc"}]
    foreach xs $stripes {
        rect $tap [expr {$xs - 0.3}] [expr {$y + 0.45}] [expr {$xs + 0.3}] [expr {$bottom + $tallest}]
        rect li [expr {$xs - 0.2}] [expr {$y + 0.45}] [expr {$xs + 0.2}] [expr {$bottom + $tallest - 0.1}]
        rect $contact [expr {$xs - 0.145}] [expr {$y + 0.9}] [expr {$xs + 0.145}] [expr {$bottom + $tallest - 0.2}]
    }
    return [list $pins [expr {$top + 0.4}] [expr {$x + 1.6}]]
}

# ---------------------------------------------------------------------------
# DAC array
# ---------------------------------------------------------------------------
# Common centroid: each bit's units pair up through the array's centre, and
# the three reference units sit on it. Bit 0 has one unit and cannot pair;
# it sits next to the centre, opposite a dummy. A ring of dummies closes the
# array so that every active unit sees the same neighbours. Top row first.
set dac_map {
    D D D D D D D D D
    D 4 3 4 2 4 3 4 D
    D 3 4 4 0 2 4 3 D
    D 4 1 R R R 1 4 D
    D 3 4 2 D 4 4 3 D
    D 4 3 4 2 4 3 4 D
    D D D D D D D D D
}
set dac_cols 9
set dac_rows 7
set dac_y 0.0
set unit 0
for {set row 0} {$row < $dac_rows} {incr row} {
    set y [expr {$dac_y + ($dac_rows - 1 - $row) * $unit_h}]
    set pins {}
    for {set col 0} {$col < $dac_cols} {incr col} {
        set role [lindex $dac_map [expr {$row * $dac_cols + $col}]]
        set x [expr {$block_x + $col * $unit_w}]
        place dac_unit $x $y
        switch $role {
            D {
                set nets {middle vss cdrain vss ondrain vss shared vss dumpdrain vss
                          sgate vss cgate vss ongate vss dumpgate vss}
            }
            R {
                set nets {cdrain vbn ondrain vss shared vss dumpdrain vss
                          sgate vbn cgate vcn ongate vss dumpgate vss}
            }
            default {
                set nets [list cdrain local:u$unit shared local:u$unit ondrain xn dumpdrain vdd \
                              sgate vbn cgate vcn ongate s$role dumpgate sb$role]
                incr unit
            }
        }
        foreach {pin px py layer} $unit_pins {
            if {[dict exists $nets $pin]} {
                lappend pins [list [expr {$x + $px}] [expr {$y + $py}] $layer [dict get $nets $pin]]
            }
        }
    }
    set top [channel [expr {$y + 8.4}] $pins]
    if {$top > $y + $unit_h - 0.3} {error "DAC row $row channel too tall"}
    rail vss $block_x [expr {$y + 0.45}] 0.7
}
set dac_right [expr {$block_x + $dac_cols * $unit_w}]
set y [expr {$dac_y + $dac_rows * $unit_h + 1.0}]

# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------
# NMOS halves in one row, PMOS halves in a well above
lassign [device_row $y [list \
    [list nsteer nfet $steer_n_w $steer_n_l xn steer  vg] \
    [list nweak  nfet $weak_n_w  $weak_n_l  xn cweak  cwmid] \
    [list nmain  nfet $main_n_w  $main_n_l  xn cmain  out] \
    [list nweak  nfet $weak_n_w  $weak_n_l  xp aweak  awmid] \
    [list nmain  nfet $main_n_w  $main_n_l  xp amain  out]]] pins base right
ptap_strip $block_x $right [expr {$y + 0.45}]
rail vss $block_x [expr {$y + 0.45}] 0.7
set y [expr {[channel $base $pins] + 3.0}]

lassign [device_row $y [list \
    [list psteer pfet $steer_p_w $steer_p_l xn steerb vg] \
    [list pweak  pfet $weak_p_w  $weak_p_l  xn cweakb cwmid] \
    [list pmain  pfet $main_p_w  $main_p_l  xn cmainb out] \
    [list pweak  pfet $weak_p_w  $weak_p_l  xp aweakb awmid] \
    [list pmain  pfet $main_p_w  $main_p_l  xp amainb out]]] pins base right
rect nwell [expr {$block_x - 0.6}] [expr {$y - 0.6}] [expr {$right + 0.6}] [expr {$base - 0.2}]
ntap_strip $block_x $right [expr {$y + 0.45}]
rail vdd $block_x [expr {$y + 0.45}] 0.7
set y [expr {[channel [expr {$base + 0.4}] $pins] + 1.5}]

# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------
# weak switch resistors, then the bit line filters' resistors
set resistors {rweak cwmid out rweak awmid out}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend resistors rfilter b$bit s$bit rfilter bb$bit sb$bit
}
set pins {}
set x [expr {$block_x + 1.0}]
set bottom [expr {$y + 1.0}]
foreach {cell lower upper} $resistors {
    set l [expr {$cell eq "rweak" ? $weak_r_l : $filter_r_l}]
    set y0 [expr {$bottom + $l / 2.0 + 2.1}]
    place $cell $x $y0
    set y_low [expr {$y0 - $l / 2.0 - 1.0}]
    set y_high [expr {$y0 + $l / 2.0 + 1.0}]
    via1 $x $y_low
    rect m2 [expr {$x - 0.1}] [expr {$y_low - 0.1}] [expr {$x + 0.9}] [expr {$y_low + 0.1}]
    via1 $x $y_high
    lappend pins [list [expr {$x + 0.8}] $y_low m2 $lower] [list $x $y_high m2 $upper]
    set x [expr {$x + 3.0}]
}
set y [expr {[channel [expr {$bottom + $filter_r_l + 5.0}] $pins] + 1.5}]

# ---------------------------------------------------------------------------
# Filter capacitors
# ---------------------------------------------------------------------------
# The bottom plates all sit at vss and share one metal 3 bar.
set half [expr {$filter_c_w / 2.0 + 0.2}]
set pitch [expr {2 * $half + 3.0}]
set yc [expr {$y + 1.5 + $half}]
set pins {}
set x [expr {$block_x + 1.0 + $half}]
foreach net {s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4} {
    place cfilter $x $yc
    lappend pins [list [expr {$x - 0.73}] $yc m4 $net]
    set x [expr {$x + $pitch}]
}
set bar_y [expr {$yc - $half - 0.5}]
rect m3 [expr {$trunk_x(vss) - $trunk_w(vss) / 2.0}] [expr {$bar_y - 0.6}] [expr {$x - $pitch + $half}] [expr {$bar_y + 0.6}]
trunk_tap3 vss $bar_y
set y [expr {[channel [expr {$yc + $half + 1.0}] $pins] + 1.5}]

# ---------------------------------------------------------------------------
# Trunks and ports
# ---------------------------------------------------------------------------
set y_top [expr {$y + 2.0}]
foreach net $bus_nets {
    if {$trunk_hi($net) < $trunk_lo($net) && $net ni $port_nets} continue
    set lo [expr {min($trunk_lo($net), $y_top) - 1.0}]
    set x1 [expr {$trunk_x($net) - $trunk_w($net) / 2.0}]
    set x2 [expr {$trunk_x($net) + $trunk_w($net) / 2.0}]
    rect m2 $x1 $lo $x2 $y_top
    if {$net in $port_nets} {
        setbox $x1 [expr {$y_top - 1.0}] $x2 $y_top
        label $net c metal2
        port make
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
save opastim_core
gds write opastim_core.gds
quit -noprompt
