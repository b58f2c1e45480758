# run by make layout, which gives Magic the kit's magicrc
# writes cacus_core.mag, its device cells and cacus_core.gds into $LAYOUT_DIR (default build/layout)

# device sizes as in the schematics, w per finger
set sizes {
    tail      {kind sg13_lv_pmos w 20  l 5    nf 1}
    pair      {kind sg13_lv_pmos w 10  l 10   nf 1}
    comp      {kind sg13_lv_pmos w 12.2 l 6   nf 1}
    unit      {kind sg13_lv_pmos w 4   l 20   nf 1}
    cascode   {kind sg13_lv_pmos w 2   l 1    nf 1}
    switch    {kind sg13_lv_pmos w 4   l 0.13 nf 1}
    dswitch   {kind sg13_lv_pmos w 0.5 l 0.13 nf 1}
    driver_p  {kind sg13_lv_pmos w 1   l 0.13 nf 1}
    driver_n  {kind sg13_lv_nmos w 0.5 l 0.13 nf 1}
}

# the generator's full source and drain vias come within 0.12 um of the gate via on a 0.5 um nmos
set generator_options {
    driver_n  {viasrc -1 viadrn -1}
    dswitch   {viasrc -1 viadrn -1}
}

# spacings in um
set device_gap 1.0
set group_gap 3.0
set ring_margin 0.8
set well_margin 0.4
set pitch 0.9
set track_width 0.5
set edge_margin 2.2
set inner_margin 1.0
set strap_pitch 1.2
set via_size 0.3

if {[info exists env(LAYOUT_DIR)]} {set out $env(LAYOUT_DIR)} else {set out build/layout}
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag *.gds]

proc snap {value} {expr {round($value * 200.0) / 200.0}}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via_at {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# device cells
set cell_box [dict create]
foreach {name size} $sizes {
    set kind [dict get $size kind]
    set params [dict merge [sg13g2::${kind}_defaults] \
        [dict remove $size kind] {guard 0 topc 1 botc 0 gate_ring 0 doports 0}]
    if {[dict exists $generator_options $name]} {
        set params [dict merge $params [dict get $generator_options $name]]
    }
    load cacus_core_$name
    box values 0 0 0 0
    sg13g2::${kind}_draw $params
    select top cell
    dict set cell_box $name [box values]
    select clear
}

load cacus_core
box values 0 0 0 0

# placement
# a device is {size mirror drain gate source}; a row is a list of groups {well devices}
set devices {}

proc size_of {name key} {
    global sizes
    dict get [dict get $sizes $name] $key
}

proc width_of {name} {
    global cell_box
    lassign [dict get $cell_box $name] x1 y1 x2 y2
    expr {$x2 - $x1}
}

proc height_of {name} {
    global cell_box
    lassign [dict get $cell_box $name] x1 y1 x2 y2
    expr {$y2 - $y1}
}

proc extra_gap {group} {
    if {[llength $group] > 2} {return [lindex $group 2]} else {return 0}
}

proc group_width {members} {
    global device_gap
    set total [expr {-$device_gap}]
    foreach member $members {
        set total [expr {$total + [width_of [lindex $member 0]] + $device_gap}]
    }
    return $total
}

# places a row with its bottom at y; flip puts the gates at the bottom
# a group's optional third item widens the gap before it, as two wells of different nets need
proc place_row {groups y flip {centres {}}} {
    global devices group_gap device_gap
    set height 0
    set total [expr {-$group_gap}]
    foreach group $groups {
        set total [expr {$total + [group_width [lindex $group 1]] + $group_gap + [extra_gap $group]}]
        foreach member [lindex $group 1] {
            set height [expr {max($height, [height_of [lindex $member 0]])}]
        }
    }
    set x [expr {-$total / 2.0}]
    set placed {}
    set index 0
    foreach group $groups {
        set x [expr {$x + [extra_gap $group]}]
        set first [llength $devices]
        foreach member [lindex $group 1] {
            lassign $member name mirror drain gate source
            set width [width_of $name]
            if {$centres ne {}} {
                set x [expr {[lindex $centres $index] - $width / 2.0}]
            }
            set bottom [expr {$y + ($height - [height_of $name]) / 2.0}]
            box position [snap $x]um [snap $bottom]um
            set orient [lindex {{} h v 180} [expr {$mirror + 2 * $flip}]]
            if {$orient eq {}} {getcell cacus_core_$name} else {getcell cacus_core_$name $orient}
            lappend devices [dict create name $name bbox [box values] flip $flip mirror $mirror \
                drain $drain gate $gate source $source]
            set x [expr {$x + $width + $device_gap}]
            incr index
        }
        lappend placed [list [lindex $group 0] [lrange $devices $first end]]
        set x [expr {$x - $device_gap + $group_gap}]
    }
    return [list $height $placed]
}

# source and drain stripes, left to right, as {x net}
proc stripes {device} {
    set name [dict get $device name]
    lassign [dict get $device bbox] x1 y1 x2 y2
    set rules $::sg13g2::ruleset
    set inset [expr {[dict get $rules diff_surround] + [dict get $rules contact_size] / 2.0}]
    if {[size_of $name kind] eq "sg13_lv_pmos"} {
        set inset [expr {$inset + [dict get $rules sub_surround]}]
    }
    set fingers [size_of $name nf]
    set step [expr {($x2 - $x1 - 2 * $inset) / $fingers}]
    set found {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set role [expr {[dict get $device mirror] ? $fingers - $k : $k}]
        set net [dict get $device [expr {$role % 2 ? "source" : "drain"}]]
        lappend found [list [expr {$x1 + $inset + $k * $step}] $net]
    }
    return $found
}

proc gates {device} {
    set found {}
    set previous {}
    foreach stripe [stripes $device] {
        set x [lindex $stripe 0]
        if {$previous ne {}} {lappend found [expr {($previous + $x) / 2.0}]}
        set previous $x
    }
    return $found
}

# tracks: horizontal metal3, one net each
set tracks [dict create]
set track_x [dict create]

# a band of tracks listed top to bottom, starting at y and growing upwards
proc band {names y} {
    global tracks pitch
    set count [llength $names]
    foreach name $names {
        incr count -1
        dict set tracks $name [expr {$y + $count * $pitch}]
    }
    return [expr {$y + ([llength $names] - 1) * $pitch}]
}

proc reach {track x} {
    global track_x
    dict lappend track_x $track $x
}

proc net_of {track} {
    regsub {_.*$} $track {} net
    return $net
}

# metal2 stub from a device to a track, with the via onto the track
proc stub {track x from} {
    global tracks via_size
    set y [dict get $tracks $track]
    paint_box m2 [expr {$x - 0.1}] [expr {min($y, $from)}] [expr {$x + 0.1}] [expr {max($y, $from)}]
    via_at via2 $x $y $via_size
    reach $track $x
}

# the gate via sits 0.15 um inside the device's gate edge
proc wire_device {device source_tracks gate_tracks} {
    lassign [dict get $device bbox] x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    set pad [expr {[dict get $device flip] ? $y1 + 0.15 : $y2 - 0.15}]
    foreach stripe [stripes $device] {
        lassign $stripe x net
        stub [dict get $source_tracks $net] $x $middle
    }
    foreach x [gates $device] {
        stub [dict get $gate_tracks [dict get $device gate]] $x $pad
    }
}

proc wire_row {placed source_tracks gate_tracks} {
    foreach group $placed {
        foreach device [lindex $group 1] {
            wire_device $device $source_tracks $gate_tracks
        }
    }
}

# guard rings, drawn by the kit's generator
set rings {}

proc ring {kind net devices {offset 0}} {
    global ring_margin well_margin rings
    lassign [dict get [lindex $devices 0] bbox] a b c d
    set spur [snap [expr {($b + $d) / 2.0 + $offset}]]
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach device $devices {
        lassign [dict get $device bbox] a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    set x1 [snap [expr {$x1 - $ring_margin}]]; set x2 [snap [expr {$x2 + $ring_margin}]]
    set y1 [snap [expr {$y1 - $ring_margin}]]; set y2 [snap [expr {$y2 + $ring_margin}]]
    if {$kind eq "n"} {
        set params [dict merge $::sg13g2::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
    } else {
        set params [dict merge $::sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
    }
    box position [snap [expr {($x1 + $x2) / 2.0}]]um [snap [expr {($y1 + $y2) / 2.0}]]um
    sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
    if {$kind eq "n"} {
        set grow [expr {0.15 + $well_margin}]
        paint_box nwell [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    lappend rings [list $net $x1 $y1 $x2 $y2 $spur]
}

# rows from the bottom up
# in a band, the tracks that the row above reaches lie above those that the row below reaches
set y 0.0

# unit sources in a three by three array with a dummy at each end of a row; the dither unit sits
# at the centre and the eight dac units around it, so both have their centroid at the centre in x and y
# each row has a ring of its own, because one ring round all three leaves the middle row more than
# 20 um from a well tie (LU.a)
set unit_rows {
    {{unit 0 vdda vdda vdda} {unit 0 src vbpd vdda} {unit 0 src vbpd vdda} {unit 1 src vbpd vdda} {unit 1 vdda vdda vdda}}
    {{unit 0 vdda vdda vdda} {unit 0 src vbpd vdda} {unit 0 srcd vbpd vdda} {unit 1 src vbpd vdda} {unit 1 vdda vdda vdda}}
    {{unit 0 vdda vdda vdda} {unit 0 src vbpd vdda} {unit 0 src vbpd vdda} {unit 1 src vbpd vdda} {unit 1 vdda vdda vdda}}
}
set unit_row_placed {}
set cascode_row_placed {}
set level 0
set top [band {vdda_ug1 vbpd_1} $y]
set y [expr {$top + $edge_margin}]
foreach row $unit_rows {
    incr level
    set unit_row [place_row [list [list n $row]] $y 1]
    set placed [lindex $unit_row 1 0 1]
    lappend unit_row_placed [lindex $unit_row 1]
    set y [expr {$y + [lindex $unit_row 0] + $inner_margin}]

    # cascodes stand over their unit sources
    set cascodes {}
    set centres {}
    foreach member $row device $placed {
        lassign [dict get $device bbox] a b c d
        lappend centres [expr {($a + $c) / 2.0}]
        lassign $member name mirror drain gate source
        switch $drain {
            src {lappend cascodes [list cascode $mirror com vbpc src]}
            srcd {lappend cascodes [list cascode $mirror comd vbpc srcd]}
            default {lappend cascodes [list cascode $mirror vdda vdda vdda]}
        }
    }
    if {$level == 2} {
        set top [band [list com_cascode$level comd_cascode src_$level srcd vdda_unit$level] $y]
    } else {
        set top [band [list com_cascode$level src_$level vdda_unit$level] $y]
    }
    set y [expr {$top + $inner_margin}]
    set cascode_row [place_row [list [list n $cascodes]] $y 0 $centres]
    lappend cascode_row_placed [lindex $cascode_row 1]
    ring n vdda [concat $placed [lindex $cascode_row 1 0 1]]
    set y [expr {$y + [lindex $cascode_row 0] + $inner_margin}]
    if {$level < [llength $unit_rows]} {
        set next [expr {$level + 1}]
        set top [band [list vdda_ug$next vbpd_$next vdda_cgate$level vbpc_$level] $y]
        set y [expr {$top + $inner_margin}]
    }
}
set y [expr {$y - $inner_margin + $edge_margin}]

set top [band {dd ddb dump d db vdda_cgate3 vbpc_3} $y]
set y [expr {$top + $edge_margin}]
set driver_row [place_row {
    {p {{driver_n 0 gdump dump vlow} {driver_n 0 gdp ddb vlow} {driver_n 0 gp db vlow}}}
    {n {{driver_p 0 gdump dump vdda} {driver_p 0 gdp ddb vdda} {driver_p 0 gp db vdda}
        {driver_p 1 gn d vdda} {driver_p 1 gdn dd vdda}}}
    {p {{driver_n 1 gn d vlow} {driver_n 1 gdn dd vlow}}}
} $y 1]
set y [expr {$y + [lindex $driver_row 0] + $edge_margin}]

set top [band {vssa_top gp_steer gn_steer gdp_steer gdn_steer gdump_steer vssa_middle
    gp_driver gn_driver gdp_driver gdn_driver gdump_driver vdda_driver vlow_driver vssa_driver} $y]
set y [expr {$top + $edge_margin}]
set steer_row [place_row {
    {n {{switch 0 foldp gp com} {switch 1 foldn gn com}}}
    {n {{dswitch 0 foldp gdp comd} {dswitch 1 foldn gdn comd} {dswitch 1 vssa gdump comd}} 3.0}
} $y 1]
set y [expr {$y + [lindex $steer_row 0] + $edge_margin}]

set top [band {s_pair foldp_pair foldn_pair s_shield com_steer comd_steer vssa_dump} $y]
set y [expr {$top + $edge_margin}]
set pair_row [place_row {
    {n {{pair 0 foldp inn s} {pair 0 foldn inp s} {pair 0 foldn inp s} {pair 0 foldp inn s}
        {pair 1 foldp inn s} {pair 1 foldn inp s} {pair 1 foldn inp s} {pair 1 foldp inn s}}}
} $y 0]
set y [expr {$y + [lindex $pair_row 0] + $inner_margin}]

set top [band {inp_comp inn_comp inn_pair inp_pair} $y]
set y [expr {$top + $inner_margin}]
set comp_row [place_row {
    {n {{comp 0 mid1 inp s} {comp 0 foldp inn mid1} {comp 0 mid2 inn s} {comp 0 foldp inp mid2}
        {comp 1 foldn inn mid3} {comp 1 mid3 inp s} {comp 1 foldn inp mid4} {comp 1 mid4 inn s}}}
} $y 1]
ring n s [concat [lindex $pair_row 1 0 1] [lindex $comp_row 1 0 1]]
set y [expr {$y + [lindex $comp_row 0] + $edge_margin}]

set top [band {vdda_tail s_tail foldp_comp foldn_comp s_comp mid} $y]
set y [expr {$top + $edge_margin}]
set tail_row [place_row {
    {n {{tail 0 vdda vdda vdda} {tail 0 s vbp vdda} {tail 0 s vbp vdda} {tail 0 s vbp vdda}
        {tail 1 s vbp vdda} {tail 1 s vbp vdda} {tail 1 s vbp vdda} {tail 1 vdda vdda vdda}}}
} $y 0]
ring n vdda [lindex $tail_row 1 0 1]
set y [expr {$y + [lindex $tail_row 0] + $edge_margin}]
band {vdda_tgate vbp} $y

foreach group [lindex $driver_row 1] {
    lassign $group kind members
    ring $kind [expr {$kind eq "n" ? "vdda" : "vssa"}] $members [expr {$kind eq "n" ? 0.5 : -0.5}]
}
ring n com [lindex $steer_row 1 0 1]
ring n comd [lindex $steer_row 1 1 1] 0.8

# wiring
set level 0
foreach placed $unit_row_placed {
    incr level
    wire_row $placed [list src src_$level srcd srcd vdda vdda_unit$level] [list vbpd vbpd_$level vdda vdda_ug$level]
}
set level 0
foreach placed $cascode_row_placed {
    incr level
    wire_row $placed [list com com_cascode$level comd comd_cascode src src_$level srcd srcd vdda vdda_unit$level] \
        [list vbpc vbpc_$level vdda vdda_cgate$level]
}
wire_row [lindex $driver_row 1] {gn gn_driver gp gp_driver gdn gdn_driver gdp gdp_driver gdump gdump_driver
    vdda vdda_driver vlow vlow_driver} {d d db db dd dd ddb ddb dump dump}
wire_row [lindex $steer_row 1] {foldp foldp_pair foldn foldn_pair com com_steer comd comd_steer vssa vssa_dump} \
    {gp gp_steer gn gn_steer gdp gdp_steer gdn gdn_steer gdump gdump_steer}
wire_row [lindex $pair_row 1] {s s_pair foldp foldp_pair foldn foldn_pair} {inp inp_pair inn inn_pair}
set mid_tracks {}
foreach index {1 2 3 4} {
    dict set tracks mid$index [dict get $tracks mid]
    lappend mid_tracks mid$index mid$index
}
wire_row [lindex $comp_row 1] [concat {s s_comp foldp foldp_comp foldn foldn_comp} $mid_tracks] {inp inp_comp inn inn_comp}
dict unset tracks mid
wire_row [lindex $tail_row 1] {s s_tail vdda vdda_tail} {vbp vbp vdda vdda_tgate}

# straps: vertical metal4 on both sides, joined to their net's tracks and rings
# each differential pair of straps lies between two straps of one supply, so both see the same neighbours
set edge 0
foreach device $devices {
    lassign [dict get $device bbox] a b c d
    set edge [expr {max($edge, -$a, $c)}]
}
foreach entry $rings {
    set edge [expr {max($edge, -[lindex $entry 1], [lindex $entry 3])}]
}
set edge [expr {$edge + 2.0}]
set strap_slots {vdda foldp foldn vdda vssa gp gn vssa inp inn s com comd src vbpd vbpc vssa gdp gdn vssa gdump}
set strap_x [dict create]
set index 0
foreach net $strap_slots {
    dict lappend strap_x $net [snap [expr {$edge + $index * $strap_pitch}]]
    incr index
}
set strap_nets [dict keys $strap_x]

proc outermost {net} {
    global strap_x
    tcl::mathfunc::max {*}[dict get $strap_x $net]
}

# rings join their net's straps through a metal3 spur across their first device
foreach entry $rings {
    lassign $entry net x1 y1 x2 y2 spur_y
    foreach {side x} [list -1 $x1 1 $x2] {
        paint_box m1 [expr {$x - 0.2}] [expr {$spur_y - 0.2}] [expr {$x + 0.2}] [expr {$spur_y + 0.2}]
        paint_box m2 [expr {$x - 0.2}] [expr {$spur_y - 0.2}] [expr {$x + 0.2}] [expr {$spur_y + 0.2}]
        via_at via1 $x $spur_y
        via_at via2 $x $spur_y
        set far [expr {$side * [outermost $net]}]
        paint_box m3 [expr {min($x, $far) - 0.25}] [expr {$spur_y - $track_width / 2.0}] \
            [expr {max($x, $far) + 0.25}] [expr {$spur_y + $track_width / 2.0}]
        lappend strap_y($net) $spur_y
    }
}

foreach track [dict keys $tracks] {
    set net [net_of $track]
    if {[dict exists $strap_x $net]} {
        reach $track [outermost $net]
        reach $track [expr {-[outermost $net]}]
        lappend strap_y($net) [dict get $tracks $track]
    }
}

# differential straps get equal lengths
foreach net $strap_nets {
    set strap_span($net) [lsort -real $strap_y($net)]
}
foreach {first second} {inp inn foldp foldn} {
    set strap_span($first) [lsort -real [concat $strap_y($first) $strap_y($second)]]
    set strap_span($second) $strap_span($first)
}

dict for {net places} $strap_x {
    set low [lindex $strap_span($net) 0]
    set high [lindex $strap_span($net) end]
    foreach place $places {
        foreach x [list [expr {-$place}] $place] {
            paint_box m4 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$high + 0.25}]
            foreach y $strap_y($net) {via_at via3 $x $y}
        }
    }
}

# differential tracks get equal spans
proc span {track} {
    global track_x
    set xs [lsort -real [dict get $track_x $track]]
    list [lindex $xs 0] [lindex $xs end]
}
foreach {first second} {inp_comp inn_comp inp_pair inn_pair foldp_comp foldn_comp foldp_pair foldn_pair} {
    lassign [span $first] a b
    lassign [span $second] c d
    dict set track_x $first [list [expr {min($a, $c)}] [expr {max($b, $d)}]]
    dict set track_x $second [dict get $track_x $first]
}

dict for {track y} $tracks {
    lassign [span $track] a b
    paint_box m3 [expr {$a - 0.25}] [expr {$y - $track_width / 2.0}] [expr {$b + 0.25}] [expr {$y + $track_width / 2.0}]
}

# port labels on metal3
foreach {port track} {vdda vdda_tgate vssa vssa_driver inp inp_pair inn inn_pair d d db db
        dd dd ddb ddb dump dump foldp foldp_pair foldn foldn_pair vbp vbp vbpd vbpd_1 vbpc vbpc_3
        vlow vlow_driver} {
    set y [dict get $tracks $track]
    set x [lindex [span $track] 0]
    box values [snap $x]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.2}]]um [snap [expr {$y + 0.1}]]um
    label $port c m3
    port make
}

select top cell
puts "CORE_BBOX [box values]"
foreach name [concat [lmap {name size} $sizes {string cat cacus_core_ $name}] cacus_core] {
    load $name
    save $name
}
load cacus_core
gds write cacus_core.gds
quit -noprompt
