# ---------------------------------------------------------------------------
# opastim_core.tcl               layout of the DAC, mirror and switches
# ---------------------------------------------------------------------------
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/opastim_core.tcl
# The GDS goes to build/layout/opastim_core.gds. Every length is in um.

# ---------------------------------------------------------------------------
# Device sizes
# ---------------------------------------------------------------------------
set main_n_w    30
set main_n_l    0.5
set main_p_w    30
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
set short_r_w   1
set short_r_l   80

set source_w    6
set source_l    6
set cascode_w   6
set cascode_l   1
set steering_w  1
set steering_l  0.5
set filter_r_l  100
set filter_c_w  12

set mirror_w        8
set mirror_l        3.5
set cascode_p_w     20
set cascode_p_l     0.5
set trim_n_w        1
set trim_n_l        0.5
set trim_p_w        2
set trim_p_l        0.5
set pass_p_w        1
set pass_p_l        0.5
set release_w       1
set release_l       0.5
set clamp_w         2
set clamp_l         0.5
set vpco_r_l        40

# mirror composition: single units and stacks of four in series
set mirror_in_units    27
set mirror_in_stacks   9
set mirror_out_units   27
set mirror_out_stacks  1
set mirror_trim_stacks {1 2 4 8}
set mirror_cascodes    8
set mirror_rows        9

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

# Tap strip under a device row, metal 1 on top: substrate taps (mvpsd,
# mvpsc) under NMOS rows, well taps (mvnsd, mvnsc) in PMOS rows
proc tap_strip {diffusion contact x1 x2 y} {
    rect $diffusion $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect li         $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact   [expr {$x1 + 0.3}] [expr {$y - 0.17}] [expr {$x2 - 0.3}] [expr {$y + 0.17}]
    rect mcon       [expr {$x1 + 0.3}] [expr {$y - 0.17}] [expr {$x2 - 0.3}] [expr {$y + 0.17}]
    rect m1         $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
}

proc ptap_strip {x1 x2 y} { tap_strip mvpsd mvpsc $x1 $x2 $y }
proc ntap_strip {x1 x2 y} { tap_strip mvnsd mvnsc $x1 $x2 $y }

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------
# Each kind and size is drawn once into a cell named after it, with the gate
# contact on top only, so that the source and drain strips can be reached
# from below. The generator centres the device on the box; the offsets of
# mos_geometry place its terminals.
proc mos_name {kind w l} {
    return [string map {. p} ${kind}_${w}x${l}]
}

proc mos_cell {kind w l} {
    global drawn
    set name [mos_name $kind $w $l]
    if {[info exists drawn($name)]} return
    load $name -quiet
    box 0 0 0 0
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw [dict merge \
        [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w $w l $l nf 1 guard 0 botc 0 topc 1]]
    save $name
    set drawn($name) 1
}

proc res_name {l} {
    return [string map {. p} res_0.35x$l]
}

proc res_cell {l} {
    global drawn
    set name [res_name $l]
    if {[info exists drawn($name)]} return
    set drawn($name) 1
    load $name -quiet
    box 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge \
        [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w 0.35 l $l guard 0]]
    save $name
}

# The shorting path's resistor is generic poly: its sheet resistance
# spreads less over the corners than the high-resistance poly's.
proc generic_name {w l} {
    return [string map {. p} rpo_${w}x$l]
}

proc generic_cell {w l} {
    set name [generic_name $w $l]
    load $name -quiet
    box 0 0 0 0
    sky130::sky130_fd_pr__res_generic_po_draw [dict merge \
        [sky130::sky130_fd_pr__res_generic_po_defaults] \
        [list w $w l $l guard 0]]
    save $name
}

proc cap_name {w} {
    return [string map {. p} mim_${w}x$w]
}

proc cap_cell {w} {
    set name [cap_name $w]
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

foreach {kind w l} [list \
    nfet $source_w    $source_l     nfet $cascode_w   $cascode_l \
    nfet $steering_w  $steering_l   nfet $main_n_w    $main_n_l \
    pfet $main_p_w    $main_p_l     nfet $weak_n_w    $weak_n_l \
    pfet $weak_p_w    $weak_p_l     nfet $steer_n_w   $steer_n_l \
    pfet $steer_p_w   $steer_p_l    pfet $mirror_w    $mirror_l \
    pfet $cascode_p_w $cascode_p_l  nfet $trim_n_w    $trim_n_l \
    pfet $trim_p_w    $trim_p_l     pfet $pass_p_w    $pass_p_l \
    nfet $release_w   $release_l    pfet $release_w   $release_l \
    pfet $clamp_w     $clamp_l] {
    mos_cell $kind $w $l
}
res_cell $filter_r_l
res_cell $weak_r_l
res_cell $vpco_r_l
generic_cell $short_r_w $short_r_l
cap_cell $filter_c_w

# ---------------------------------------------------------------------------
# DAC unit cell
# ---------------------------------------------------------------------------
# Source, cascode and the two steering devices in one row over a tap strip.
# The source's drain joins the cascode's source in metal 1 here; every other
# terminal is a pin that the array wires per instance.
set unit_w  16.0
set unit_h  25.0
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

place [mos_name nfet $source_w $source_l]     $x_source  $unit_y  ;# source, matched over the array
place [mos_name nfet $cascode_w $cascode_l]   $x_cascode $unit_y  ;# cascode, same place in every unit
place [mos_name nfet $steering_w $steering_l] $x_on      $unit_y  ;# steering to xn
place [mos_name nfet $steering_w $steering_l] $x_dump    $unit_y  ;# steering to the dump, twin of the one to xn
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
    input output tg0 tg1 tg2 tg3 vpc vpco vprel en arel arelb
    trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3
    vret short shortb smid
}
set port_nets {
    out vbn vcn vpc en b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 s0 s1 s2 s3 s4
    trim0 trim1 trim2 trim3 steer steerb cweak cweakb cmain cmainb
    aweak aweakb amain amainb arel arelb vret short shortb vdd vss
}

# The output nodes' own capacitance slows the equalisation through the
# weak switches, so their trunks and tracks keep an empty place each side.
set isolated_nets {xn xp out}

# Inner nets that the benches probe or set, labelled but not ports
set probed_nets {xn xp}

# trunk positions; the supplies are wide
set x 0.0
foreach net $bus_nets {
    set width [expr {$net eq "vss" ? 6.0 : $net eq "vdd" ? 4.0 : 0.5}]
    set space [expr {$net in $isolated_nets ? 2.0 : 0.7}]
    if {$net in $isolated_nets} {set x [expr {$x + 1.3}]}
    set trunk_x($net) [expr {$x + $width / 2.0}]
    set trunk_w($net) $width
    set trunk_lo($net) 1e9
    set trunk_hi($net) -1e9
    set x [expr {$x + $width + $space}]
}
set block_x [expr {$x + 2.0}]
set track_pitch 1.0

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
    global trunk_x trunk_w bus_nets track_pitch isolated_nets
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

    # tracks in trunk order, the isolated nets last, each after an empty track
    set ordered {}
    foreach net $bus_nets {
        if {$net in $globals && $net ni $isolated_nets} {lappend ordered $net}
    }
    foreach net $isolated_nets {
        if {$net in $globals} {lappend ordered "" $net}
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
    set ordered [lsearch -all -inline -not -exact $ordered ""]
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

# A row of single devices over a tap strip. devices: {kind w l left gate
# right} each, left and right being the nets of the two strips. Tap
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
        lassign $device kind w l left gate right
        set geo [mos_geometry $kind $w $l]
        set x [expr {$x + 1.6 + [dict get $geo half]}]
        set y0 [expr {$bottom - [dict get $geo bottom]}]
        place [mos_name $kind $w $l] $x $y0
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
        place dac_unit $x $y  ;# its bit's partner sits opposite the centre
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

    # Common source line: the units' tap strip (0.7 um of metal 1), a 2 um
    # rail to the 6 um vss trunk, and the vss port at the trunk's foot. At
    # 0.125 Ohm/sq and 100 uA the far unit of the fullest row sees about
    # 0.3 mV along its strip, 0.1 mV on the rail and 0.35 mV in the trunk.
    rail vss $block_x [expr {$y + 0.95}] 2.0
}
set dac_right [expr {$block_x + $dac_cols * $unit_w}]
set y [expr {$dac_y + $dac_rows * $unit_h + 1.0}]

# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------
# Steering, cathodic weak and main, anodic weak and main, then the shorting
# gate. The NMOS halves form one row and the PMOS halves a row in a well
# above, each over its own NMOS half, so both output paths see the same
# surroundings.
lassign [device_row $y [list \
    [list nfet $steer_n_w $steer_n_l xn steer  vg] \
    [list nfet $weak_n_w  $weak_n_l  xn cweak  cwmid] \
    [list nfet $main_n_w  $main_n_l  xn cmain  out] \
    [list nfet $weak_n_w  $weak_n_l  xp aweak  awmid] \
    [list nfet $main_n_w  $main_n_l  xp amain  out] \
    [list nfet $main_n_w  $main_n_l  smid short vret]]] pins base right
ptap_strip $block_x $right [expr {$y + 0.45}]
rail vss $block_x [expr {$y + 0.45}] 0.7
set y [expr {[channel $base $pins] + 3.0}]

lassign [device_row $y [list \
    [list pfet $steer_p_w $steer_p_l xn steerb vg] \
    [list pfet $weak_p_w  $weak_p_l  xn cweakb cwmid] \
    [list pfet $main_p_w  $main_p_l  xn cmainb out] \
    [list pfet $weak_p_w  $weak_p_l  xp aweakb awmid] \
    [list pfet $main_p_w  $main_p_l  xp amainb out] \
    [list pfet $main_p_w  $main_p_l  smid shortb vret]]] pins base right
rect nwell [expr {$block_x - 0.6}] [expr {$y - 0.6}] [expr {$right + 0.6}] [expr {$base - 0.2}]
ntap_strip $block_x $right [expr {$y + 0.45}]
rail vdd $block_x [expr {$y + 0.45}] 0.7
set y [expr {[channel [expr {$base + 0.4}] $pins] + 1.5}]

# ---------------------------------------------------------------------------
# Resistors
# ---------------------------------------------------------------------------
# weak switch resistors, the bit line filters' resistors, then the
# shorting path's. Both kinds have their contacts 1 um past each end.
set resistors [list [res_name $weak_r_l] $weak_r_l cwmid out [res_name $weak_r_l] $weak_r_l awmid out]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend resistors [res_name $filter_r_l] $filter_r_l b$bit s$bit [res_name $filter_r_l] $filter_r_l bb$bit sb$bit
}
lappend resistors [res_name $vpco_r_l] $vpco_r_l vprel vpco
lappend resistors [generic_name $short_r_w $short_r_l] $short_r_l smid out
set pins {}
set x [expr {$block_x + 1.0}]
set bottom [expr {$y + 1.0}]
foreach {cell l lower upper} $resistors {
    set y0 [expr {$bottom + $l / 2.0 + 2.1}]
    place $cell $x $y0  ;# one row, one orientation, so the filters match each other
    set y_low [expr {$y0 - $l / 2.0 - 1.0}]
    set y_high [expr {$y0 + $l / 2.0 + 1.0}]
    via1 $x $y_low
    rect m2 [expr {$x - 0.1}] [expr {$y_low - 0.1}] [expr {$x + 0.9}] [expr {$y_low + 0.1}]
    via1 $x $y_high
    lappend pins [list [expr {$x + 0.8}] $y_low m2 $lower] [list $x $y_high m2 $upper]
    set x [expr {$x + 3.0}]
}
set y [expr {[channel [expr {$bottom + max($filter_r_l, $weak_r_l, $vpco_r_l) + 5.0}] $pins] + 1.5}]

# ---------------------------------------------------------------------------
# Filter capacitors
# ---------------------------------------------------------------------------
# The bottom plates all sit at vss and share one metal 3 bar. The generator
# puts the top plate's centre 0.73 um left of the cell origin and a metal 4
# strip on the bottom plate 0.67 um right of the plate's half width.
set half [expr {$filter_c_w / 2.0 + 0.2}]
set pitch [expr {2 * $half + 3.0}]
set yc [expr {$y + 1.5 + $half}]
set pins {}
set x [expr {$block_x + 1.0 + $half}]
foreach net {s0 sb0 s1 sb1 s2 sb2 s3 sb3 s4 sb4} {
    place [cap_name $filter_c_w] $x $yc  ;# bit pairs side by side, same kind as the resistors' load
    lappend pins [list [expr {$x - 0.73}] $yc m4 $net]
    set x [expr {$x + $pitch}]
}
set bar_y [expr {$yc - $half - 0.5}]
rect m3 [expr {$trunk_x(vss) - $trunk_w(vss) / 2.0}] [expr {$bar_y - 0.6}] [expr {$x - $pitch + $half}] [expr {$bar_y + 0.6}]
trunk_tap3 vss $bar_y

# The output cascode gate's capacitor returns to vpc instead, through the
# bottom plate's own metal 4 strip at the right.
place [cap_name $filter_c_w] $x $yc  ;# same device as the bit filters, so both edges track
lappend pins [list [expr {$x - 0.73}] $yc m4 vpco]
lappend pins [list [expr {$x + $filter_c_w / 2.0 + 0.67}] $yc m4 vpc]
set y [expr {[channel [expr {$yc + $half + 1.0}] $pins] + 1.5}]

# ---------------------------------------------------------------------------
# Mirror cascodes, trim gates and cascode gate switches
# ---------------------------------------------------------------------------
# input and output cascodes alternate along one row, so a gradient moves
# both sides alike
set devices {}
for {set i 0} {$i < $mirror_cascodes} {incr i} {
    lappend devices [list pfet $cascode_p_w $cascode_p_l input vpc vg]
    lappend devices [list pfet $cascode_p_w $cascode_p_l output vpco xp]
}
lassign [device_row $y $devices] pins base right
rect nwell [expr {$block_x - 0.6}] [expr {$y - 0.6}] [expr {$right + 0.6}] [expr {$base - 0.2}]
ntap_strip $block_x $right [expr {$y + 0.45}]
rail vdd $block_x [expr {$y + 0.45}] 0.7
set y [expr {[channel [expr {$base + 0.4}] $pins] + 3.0}]

# cascode gate release and the trim inverters; nothing here is matched
set devices [list [list nfet $release_w $release_l vprel arel vpc]]
for {set bit 0} {$bit < 4} {incr bit} {
    lappend devices [list nfet $trim_n_w $trim_n_l trimb$bit trim$bit vss]
}
lassign [device_row $y $devices] pins base right
ptap_strip $block_x $right [expr {$y + 0.45}]
rail vss $block_x [expr {$y + 0.45}] 0.7
set y [expr {[channel $base $pins] + 3.0}]

# cascode gate release and hold, mirror gate clamp, trim inverters and
# trim gate switches
set devices [list \
    [list pfet $release_w $release_l vprel arelb vpc] \
    [list pfet $release_w $release_l vprel arel  vdd] \
    [list pfet $clamp_w   $clamp_l   vg    en    vdd]]
for {set bit 0} {$bit < 4} {incr bit} {
    lappend devices [list pfet $trim_p_w $trim_p_l trimb$bit trim$bit vdd]
    lappend devices [list pfet $pass_p_w $pass_p_l tg$bit trimb$bit vg]
    lappend devices [list pfet $pass_p_w $pass_p_l tg$bit trim$bit vdd]
}
lassign [device_row $y $devices] pins base right
rect nwell [expr {$block_x - 0.6}] [expr {$y - 0.6}] [expr {$right + 0.6}] [expr {$base - 0.2}]
ntap_strip $block_x $right [expr {$y + 0.45}]
rail vdd $block_x [expr {$y + 0.45}] 0.7
set y [expr {[channel [expr {$base + 0.4}] $pins] + 3.0}]

# ---------------------------------------------------------------------------
# Mirror unit cell
# ---------------------------------------------------------------------------
set geo_m [mos_geometry pfet $mirror_w $mirror_l]
set munit_w [expr {ceil(2 * [dict get $geo_m half] + 2.0)}]
set munit_h 20.0
set munit_y [expr {2.0 - [dict get $geo_m bottom]}]
set munit_x [expr {$munit_w / 2.0}]
set munit_mid [expr {$munit_y + [dict get $geo_m mid]}]
load mirror_unit -quiet
place [mos_name pfet $mirror_w $mirror_l] $munit_x $munit_y  ;# the one unit of every mirror source
ntap_strip 0 $munit_w 0.45
set munit_pins {}
foreach {pin x} [list left [expr {$munit_x - [dict get $geo_m sd]}] right [expr {$munit_x + [dict get $geo_m sd]}]] {
    via1 $x $munit_mid
    lappend munit_pins $pin $x $munit_mid m2
}
lappend munit_pins gate $munit_x [expr {$munit_y + [dict get $geo_m gate]}] m1
save mirror_unit
load opastim_core

# ---------------------------------------------------------------------------
# Mirror array
# ---------------------------------------------------------------------------
# Each row holds stack slots (four units in series, left to right) and
# single units in a mirror-symmetric pattern, so that every slot has a
# partner through the array's centre. Each group takes whole pairs, nearest
# the centre first and in turn by its share left, so that the input and the
# output see the same gradients. A group with an odd count puts its odd
# member at the centre (the smallest trim bit) or shares one pair with
# another odd group. Unused slots and a ring round the array are dummies.
set stack_groups [list in_stack $mirror_in_stacks out_stack $mirror_out_stacks]
set bit 0
foreach count $mirror_trim_stacks {
    lappend stack_groups trim$bit $count
    incr bit
}
set unit_groups [list in_unit $mirror_in_units out_unit $mirror_out_units]
set group_nets {
    in_stack {input vg} out_stack {output vg} in_unit {input vg} out_unit {output vg}
    trim0 {output tg0} trim1 {output tg1} trim2 {output tg2} trim3 {output tg3}
}

proc total {groups} {
    set sum 0
    foreach {name count} $groups {incr sum $count}
    return $sum
}
set stacks_per_row [expr {int(ceil([total $stack_groups] / double($mirror_rows)))}]
set units_per_row [expr {int(ceil([total $unit_groups] / double($mirror_rows)))}]
if {$units_per_row % 2} {incr units_per_row}

# slot pattern of one row: {kind first_column}
set pattern {}
set col 0
for {set i 0} {$i < $stacks_per_row / 2} {incr i} {lappend pattern [list stack $col]; incr col 4}
for {set i 0} {$i < $units_per_row / 2} {incr i} {lappend pattern [list unit $col]; incr col}
if {$stacks_per_row % 2} {lappend pattern [list stack $col]; incr col 4}
for {set i 0} {$i < $units_per_row / 2} {incr i} {lappend pattern [list unit $col]; incr col}
for {set i 0} {$i < $stacks_per_row / 2} {incr i} {lappend pattern [list stack $col]; incr col 4}
set mirror_cols $col
set slots_per_row [llength $pattern]

# slot pairs through the centre, nearest first, for each kind
foreach kind {stack unit} {
    set pairs($kind) {}
    set centre($kind) {}
}
for {set row 0} {$row < $mirror_rows} {incr row} {
    for {set i 0} {$i < $slots_per_row} {incr i} {
        set prow [expr {$mirror_rows - 1 - $row}]
        set pi [expr {$slots_per_row - 1 - $i}]
        if {$prow * $slots_per_row + $pi < $row * $slots_per_row + $i} continue
        lassign [lindex $pattern $i] kind col
        set width [expr {$kind eq "stack" ? 4 : 1}]
        set dx [expr {($col + $width / 2.0 - $mirror_cols / 2.0) * $munit_w}]
        set dy [expr {($row - ($mirror_rows - 1) / 2.0) * $munit_h}]
        set distance [expr {hypot($dx, $dy)}]
        if {$prow == $row && $pi == $i} {
            set centre($kind) [list $row $i]
        } else {
            lappend pairs($kind) [list $distance $row $i $prow $pi]
        }
    }
}

# A group's claim on the next pair: its lag behind an even spread over the
# distances, then its size, then the time since its last pair.
proc ahead {key other} {
    foreach a $key b $other {
        if {$a > $b} {return 1}
        if {$a < $b} {return 0}
    }
    return 0
}

# assignment of groups to slots
foreach {kind groups} [list stack $stack_groups unit $unit_groups] {
    set ordered [lsort -real -index 0 $pairs($kind)]
    set left [dict create {*}$groups]
    set odd {}
    foreach {name count} $groups {
        if {$count % 2} {lappend odd $name}
    }
    if {[llength $centre($kind)] && [llength $odd]} {
        set name [lindex $odd end]
        if {"trim0" in $odd} {set name trim0}
        set slot_group([join $centre($kind) ,]) $name
        dict incr left $name -1
        set odd [lsearch -all -inline -not -exact $odd $name]
    }
    if {[llength $odd] % 2} {lappend odd dummy}
    foreach {first second} $odd {
        lassign [lindex $ordered 0] distance row i prow pi
        set ordered [lrange $ordered 1 end]
        set slot_group($row,$i) $first
        set slot_group($prow,$pi) $second
        if {$first ne "dummy"} {dict incr left $first -1}
        if {$second ne "dummy"} {dict incr left $second -1}
    }
    # Pairs are dealt column by column (a slot and its mirror image form
    # one column class), each class sharing out its pairs in proportion to
    # the groups' sizes, so that input and output meet every column alike.
    set totals $left
    set needed [expr {[total $left] / 2}]
    set classes [dict create]
    foreach pair $ordered {
        lassign $pair distance row i prow pi
        dict lappend classes [expr {min($i, $slots_per_row - 1 - $i)}] $pair
    }
    set taken [dict create]
    set last_use [dict create]
    dict for {name count} $left {
        dict set last_use $name -1
    }
    set k 0
    foreach class [lsort -integer -decreasing [dict keys $classes]] {
        set members [dict get $classes $class]
        set share [expr {min(1.0, [llength $members] / double(max(1, $needed)))}]
        dict for {name count} $left {dict set taken $name 0}
        foreach pair $members {
            lassign $pair distance row i prow pi
            set best dummy
            set best_key {}
            dict for {name count} $left {
                if {$count < 2} continue
                set deficit [expr {[dict get $totals $name] / 2.0 * $share - [dict get $taken $name]}]
                set key [list [format %.6f $deficit] $count [expr {-[dict get $last_use $name]}]]
                if {$best_key eq "" || [ahead $key $best_key]} {
                    set best $name
                    set best_key $key
                }
            }
            set slot_group($row,$i) $best
            set slot_group($prow,$pi) $best
            if {$best ne "dummy"} {
                dict incr left $best -2
                dict incr taken $best
                dict set last_use $best $k
                incr k
            }
        }
    }
    dict for {name count} $left {
        if {$count != 0} {error "mirror group $name left with $count"}
    }
}

# the map goes to the log, top row first
set letters {in_stack I out_stack O in_unit i out_unit o trim0 0 trim1 1 trim2 2 trim3 3 dummy d}
for {set row [expr {$mirror_rows - 1}]} {$row >= 0} {incr row -1} {
    set line "mirror row $row:"
    for {set i 0} {$i < $slots_per_row} {incr i} {
        set letter [dict get $letters $slot_group($row,$i)]
        if {[lindex $pattern $i 0] eq "stack"} {set letter [string repeat $letter 4]}
        append line " " $letter
    }
    puts $line
}

# placement, a ring of dummies round the slots
set mirror_x $block_x
set mirror_y [expr {$y + 1.0}]
set ring_cols [expr {$mirror_cols + 2}]
set ring_rows [expr {$mirror_rows + 2}]
set stack 0
for {set r 0} {$r < $ring_rows} {incr r} {
    set ry [expr {$mirror_y + $r * $munit_h}]
    set roles [lrepeat $ring_cols [list dummy 0 0]]
    if {$r > 0 && $r < $ring_rows - 1} {
        set row [expr {$r - 1}]
        for {set i 0} {$i < $slots_per_row} {incr i} {
            lassign [lindex $pattern $i] kind col
            set group $slot_group($row,$i)
            if {$kind eq "unit"} {
                lset roles [expr {$col + 1}] [list $group 0 0]
            } else {
                for {set j 0} {$j < 4} {incr j} {
                    lset roles [expr {$col + 1 + $j}] [list $group $j $stack]
                }
                incr stack
            }
        }
    }
    set pins {}
    for {set c 0} {$c < $ring_cols} {incr c} {
        lassign [lindex $roles $c] group position index
        set x [expr {$mirror_x + $c * $munit_w}]
        place mirror_unit $x $ry  ;# its group's partner sits opposite the centre
        if {$group eq "dummy"} {
            set nets {left vdd gate vdd right vdd}
        } else {
            lassign [dict get $group_nets $group] drain gate
            if {[string match *stack $group] || [string match trim* $group]} {
                set source [expr {$position == 0 ? "vdd" : "local:s${index}n$position"}]
                set sink [expr {$position == 3 ? $drain : "local:s${index}n[expr {$position + 1}]"}]
            } else {
                set source vdd
                set sink $drain
            }
            set nets [list left $source gate $gate right $sink]
        }
        foreach {pin px py layer} $munit_pins {
            lappend pins [list [expr {$x + $px}] [expr {$ry + $py}] $layer [dict get $nets $pin]]
        }
    }
    set top [channel [expr {$ry + $munit_y + [dict get $geo_m gate] + 0.5}] $pins]
    if {$top > $ry + $munit_h - 0.3} {error "mirror row $r channel too tall"}
    rail vdd $block_x [expr {$ry + 0.45}] 0.7
}
set mirror_right [expr {$mirror_x + $ring_cols * $munit_w}]
rect nwell [expr {$mirror_x - 1.0}] [expr {$mirror_y - 0.6}] [expr {$mirror_right + 1.0}] [expr {$mirror_y + $ring_rows * $munit_h - 0.2}]
set y [expr {$mirror_y + $ring_rows * $munit_h + 1.0}]

# ---------------------------------------------------------------------------
# Trunks and ports
# ---------------------------------------------------------------------------
set y_top [expr {$y + 2.0}]
foreach net $bus_nets {
    if {$trunk_hi($net) < $trunk_lo($net) && $net ni $port_nets} continue
    set lo [expr {min($trunk_lo($net), $y_top) - 0.5}]
    set hi [expr {$net in $port_nets ? $y_top : $trunk_hi($net) + 0.5}]
    if {$net eq "vss"} {
        set lo [expr {$lo - 0.5}]
        set hi [expr {$trunk_hi($net) + 0.5}]
    }
    set x1 [expr {$trunk_x($net) - $trunk_w($net) / 2.0}]
    set x2 [expr {$trunk_x($net) + $trunk_w($net) / 2.0}]
    rect m2 $x1 $lo $x2 $hi
    if {$net eq "vss"} {
        setbox $x1 $lo $x2 [expr {$lo + 1.0}]
    } else {
        setbox $x1 [expr {$hi - 1.0}] $x2 $hi
    }
    if {$net in $port_nets} {
        label $net c metal2
        port make
    } elseif {$net in $probed_nets} {
        label $net c metal2
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
save opastim_core
gds write opastim_core.gds
quit -noprompt
