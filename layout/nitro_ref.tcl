# nitro_ref layout: kit devices in rows, wired by straight tracks
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/nitro_ref.tcl
#
# Every device comes from the kit's generator and sits in a row over its substrate or well tie strip.
# Each signal pin goes up on Metal2 to a Metal3 track in the channel above its row, and a net that
# leaves its row climbs to a Metal4 trunk at the left edge. Supplies reach the rows through the strips.

set spice_dir spice
set out build/layout/nitro_ref.gds
set pitch 1.5
set track 0.6
set max_row 145.0

# netlist

proc read_subckts {file} {
    set cells {}
    set name ""
    set handle [open $file]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        switch -glob -- [lindex $words 0] {
            .subckt { set name [lindex $words 1]; dict set cells $name ports [lrange $words 2 end]
                      dict set cells $name items {} }
            .ends   { set name "" }
            x*      { if {$name ne ""} { dict set cells $name items \
                          [concat [dict get $cells $name items] [list $words]] } }
        }
    }
    return $cells
}

proc size_of {value} {
    return [expr {[string map {u ""} $value] * 1.0}]
}

# Flat devices of nitro_ref: name -> {type w l d g s b}
proc flatten {cells} {
    set devices {}
    foreach item [dict get $cells nitro_ref items] {
        set block [lindex $item end]
        set map {}
        foreach port [dict get $cells $block ports] net [lrange $item 1 end-1] {
            dict set map $port $net
        }
        foreach device [dict get $cells $block items] {
            lassign $device name d g s b model
            set params {}
            foreach pair [lrange $device 6 end] {
                lassign [split $pair =] key value
                dict set params $key [size_of $value]
            }
            # one finger of w by l is drawn for each device, in a row tied to its rail
            set type [string map {sg13_lv_ ""} $model]
            if {$type ni {nmos pmos}} { error "$block $name: $model is not drawn" }
            dict for {key value} $params {
                if {$key ni {w l} && !($key in {m nf} && $value == 1)} {
                    error "$block $name: $key=$value is not drawn"
                }
            }
            set nets {}
            foreach net [list $d $g $s $b] {
                lappend nets [expr {[dict exists $map $net] ? [dict get $map $net] : "[lindex $item 0].$net"}]
            }
            if {[lindex $nets 3] ne [expr {$type eq "nmos" ? "vss" : "vdda"}]} {
                error "$block $name: body [lindex $nets 3] is not its row's rail"
            }
            dict set devices [lindex $item 0].$name [list $type [dict get $params w] [dict get $params l] {*}$nets]
        }
    }
    return $devices
}

set cells {}
foreach file [glob $spice_dir/nitro_*.spice] {
    set cells [dict merge $cells [read_subckts $file]]
}
set devices [flatten $cells]

# unit cells from the generator, one for each size

cellname create scratch
load scratch
set units {}
proc unit {type w l} {
    global units
    set key "$type $w $l"
    if {![dict exists $units $key]} {
        load scratch
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$type unit w $w l $l nf 1 guard 0 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0
        set def [instance list celldef unit]
        select cell unit
        delete
        load $def
        select top cell
        set geometry [list def $def bbox [box values]]
        foreach pin {D S G} {
            goto $pin
            lappend geometry $pin [lrange [box values] 0 1]
        }
        dict set units $key $geometry
    }
    return [dict get $units $key]
}

# rows, bottom to top
# A name ending in :h is mirrored (source on the left). A dummy takes the size of the device after it,
# or before it at the end of a row, and has every terminal on the row's supply. auto:BLOCK fills rows
# with the devices of that block and type that no row names.

set floorplan {
    {pmos auto:xstartup}
    {nmos auto:xstartup}
    {pmos dummy xbias.xmp1_0 xcore.xmp4_0 xbias.xmp2_0 xcore.xmp7_0 xcore.xmp6_0 xbias.xmp2_1
          xcore.xmp7_1 xbias.xmp1_1 dummy}
    {pmos dummy xbias.xmp1_2 xcore.xmp6_1 xbias.xmp2_2 xcore.xmp7_2 xcore.xmp4_1 xbias.xmp2_3
          xcore.xmp4_2 xbias.xmp1_3 dummy
          xcore.xsw_m3 xcore.xsw_m5 auto:xcore}
    {nmos dummy xcore.xmt2_0 xcore.xmt1_0 xcore.xmt2_1 xcore.xmt2_2 xbias.xm2_0 xbias.xm1
          xbias.xm2_1 xcore.xmt2_3 xcore.xmt2_4 xcore.xmt1_1 xcore.xmt2_5 xcore.xmt1_2 dummy}
    {nmos dummy xcore.xmr2a_0 xcore.xmr2b_0 xcore.xmr2c_0 xbias.xmr1_0 xcore.xm4_0 xcore.xm4_1
          xcore.xmr2a_1 xcore.xmr2b_1 xcore.xmr2c_1 xbias.xmr1_1 xcore.xm4_2 xcore.xm4_3 dummy}
    {nmos dummy xcore.xm4_4 xcore.xm4_5 xbias.xmr1_2 xcore.xmr2c_2 xcore.xmr2b_2 xcore.xmr2a_2
          xcore.xm4_6 xcore.xm4_7 xbias.xmr1_3 xcore.xmr2c_3 xcore.xmr2b_3 xcore.xmr2a_3 dummy}
    {nmos centre dummy xcore.xm3_0 xcore.xm6 xcore.xm3_1 dummy dummy xcore.xm5_0 xcore.xm7
          xcore.xm5_1 dummy auto:xcore auto:xbias}
    {pmos auto:xpower}
    {nmos auto:xpower}
    {pmos auto:xboost}
    {nmos auto:xboost}
}

proc expand_rows {floorplan devices max_row pitch} {
    set named {}
    foreach row $floorplan {
        foreach item [lrange $row 1 end] {
            if {![string match auto:* $item] && $item ne "dummy" && $item ne "centre"} {
                dict set named [lindex [split $item :] 0] 1
            }
        }
    }
    set rows {}
    foreach row $floorplan {
        set type [lindex $row 0]
        set centre [expr {[lindex $row 1] eq "centre"}]
        set items {}
        set fill 0
        foreach item [lrange $row [expr {1 + $centre}] end] {
            if {[string match auto:* $item]} {
                set fill 1
                set block [string range $item 5 end]
                foreach name [lsort -dictionary [dict keys $devices $block.*]] {
                    if {[lindex [dict get $devices $name] 0] eq $type && ![dict exists $named $name]} {
                        lappend items $name
                        dict set named $name 1
                    }
                }
            } else {
                lappend items $item
            }
        }
        if {!$fill} { lappend rows [list $type $items $centre]; continue }
        if {[llength $items] == 0} continue

        # rows that take automatic items wrap into rows of about equal length
        set sizes {}
        foreach name $items {
            if {$name eq "dummy"} { lappend sizes 0.0; continue }
            set geometry [unit {*}[lrange [dict get $devices [lindex [split $name :] 0]] 0 2]]
            lappend sizes [expr {[lindex [dict get $geometry S] 0] - [lindex [dict get $geometry D] 0] + $pitch}]
        }
        set total [tcl::mathop::+ {*}$sizes]
        set count [expr {int(ceil($total / $max_row))}]
        set target [expr {$total / $count}]
        set current {}
        set length 0.0
        foreach name $items size $sizes {
            if {$length + 0.5 * $size > $target && [llength $current] > 0 && [incr count -1] > 0} {
                lappend rows [list $type $current $centre]
                set centre 0
                set current {}
                set length 0.0
            }
            lappend current $name
            set length [expr {$length + $size}]
        }
        if {[llength $current] > 0} { lappend rows [list $type $current $centre] }
    }
    foreach name [dict keys $devices] {
        if {![dict exists $named $name]} { error "device $name is in no row" }
    }
    return $rows
}

set rows [expand_rows $floorplan $devices $max_row $pitch]

# placement along each row

set strip_height 0.30
set device_base 0.90

# Magic writes nBuLay under every tied NWell, and reading that GDS back it takes an NWell under
# 2.28 um across for a PNP's base, so the PMOS in it lose their body. A PMOS row of small devices
# is made taller to keep its well 2.5 um high (a row is always longer than that).
set well_min 2.5

set ports {vdda vss en boost vref}

proc rail {type} { return [expr {$type eq "nmos" ? "vss" : "vdda"}] }

# Each placed device: name def mirror x bottom_offset pins, with pins as {net side x y} relative to
# the row's left end and base. Side is left, right or gate.
# a row item as {name type w l nets mirror}
proc resolve {item items index type} {
    global devices
    if {$item eq "dummy"} {
        foreach other [concat [lrange $items $index end] [lreverse [lrange $items 0 $index]]] {
            if {$other ne "dummy"} { break }
        }
        lassign [dict get $devices [lindex [split $other :] 0]] unit_type w l
        return [list dummy $unit_type $w $l [lrepeat 4 [rail $type]] 0]
    }
    set name [lindex [split $item :] 0]
    lassign [dict get $devices $name] unit_type w l d g s b
    return [list $name $unit_type $w $l [list $d $g $s $b] [string match *:h $item]]
}

# Each placed device: name def mirror x lift pins, with pins as {net side x y} relative to the row's
# left end and base. Side is left, right or gate. A centred row lines up the middles of the channels,
# so a small device sits at the centroid of the large ones around it.
set placed {}
set row_top {}
foreach row $rows {
    lassign $row type items centre
    set resolved [lmap item $items index [lsearch -all $items *] {resolve $item $items $index $type}]
    set middle 0.0
    foreach unit_item $resolved {
        lassign $unit_item name unit_type w l
        set geometry [unit $unit_type $w $l]
        set middle [expr {max($middle, [lindex [dict get $geometry D] 1] - [lindex [dict get $geometry bbox] 1])}]
    }
    set cursor 0.0
    set devices_in_row {}
    set top 0.0
    foreach unit_item $resolved {
        lassign $unit_item name unit_type w l nets mirror
        set geometry [unit $unit_type $w $l]
        set sign [expr {$mirror ? -1 : 1}]
        set bbox [dict get $geometry bbox]
        lassign [dict get $geometry D] dx dy
        lassign [dict get $geometry S] sx sy
        lassign [dict get $geometry G] gx gy
        if {$centre} {
            set lift [expr {$device_base + $middle - $dy}]
        } else {
            set lift [expr {$device_base - [lindex $bbox 1]}]
        }
        set left [expr {$mirror ? -$sx : $dx}]
        set origin [expr {$cursor - $left}]
        set pins {}
        foreach net [lrange $nets 0 2] pin {D G S} {
            lassign [dict get $geometry $pin] px py
            set x [expr {$origin + $sign * $px}]
            if {$pin eq "G"} {
                lappend pins [list $net gate $x [expr {$py + $lift}]]
            } else {
                lappend pins [list $net [expr {$x < $origin ? "left" : "right"}] $x [expr {$py + $lift}]]
            }
        }
        lappend devices_in_row [list $name [dict get $geometry def] $mirror $origin $lift $pins]
        set right [expr {$mirror ? -$dx : $sx}]
        set cursor [expr {$origin + $right + $pitch}]
        set top [expr {max($top, [lindex $bbox 3] + $lift, $gy + $lift + 0.6)}]
    }
    if {$type eq "pmos"} { set top [expr {max($top, $well_min + 0.1)}] }
    puts "row [llength $placed]: $type, [llength $resolved] devices, [format %.1f $cursor] um"
    lappend placed $devices_in_row
    lappend row_top $top
}

# pins that go to the channel: {net x y}, relative to the row
# Source and drain pins step 0.45 um out of the device on Metal1, gates rise 0.38 um above the head.
set channel_pins {}
set row_nets {}
foreach devices_in_row $placed row $rows {
    set pins_in_row {}
    foreach device $devices_in_row {
        foreach pin [lindex $device 5] {
            lassign $pin net side x y
            if {$side ne "gate" && $net eq [rail [lindex $row 0]]} continue
            switch $side {
                left  { lappend pins_in_row [list $net [expr {$x - 0.45}] $y] }
                right { lappend pins_in_row [list $net [expr {$x + 0.45}] $y] }
                gate  { lappend pins_in_row [list $net $x [expr {$y + 0.38}]] }
            }
        }
    }
    lappend channel_pins $pins_in_row
    lappend row_nets [lsort -unique [lmap pin $pins_in_row {lindex $pin 0}]]
}

# nets that leave their row, or are ports, get a trunk
# The boost control lines swing the full supply at every release of boost, so their trunks go last, as
# far as the trunk column allows from the loop nodes and the replica lines. on and on_n hold still then,
# but they gate every clamp on the loop nodes, so they keep an empty track on each side as well.
set noisy {pre pre_n on on_n}
set trunks $ports
set late {}
foreach net [lsort [concat {*}$row_nets]] {
    if {[lsearch -exact $trunks $net] < 0 && [lsearch -exact $late $net] < 0 &&
            [llength [lsearch -all [concat {*}$row_nets] $net]] > 1} {
        if {[lsearch -exact $noisy $net] >= 0} { lappend late $net } else { lappend trunks $net }
    }
}
set trunks [concat $trunks $late]

# Bias lines and vref keep an empty track on each side, in every channel and among the trunks. Tracks at
# the minimum pitch coupled the boost control lines into them, and each release of boost kicked the loop.
set quiet {vref pbias nbias nrep prep replica on on_n xcore.m4_gate xcore.m6_gate xcore.pair1 xcore.pair2 xbias.vr1 xcore.vr2}
proc spaced {nets} {
    global quiet
    set slots {}
    foreach net $nets {
        set alone [expr {[lsearch -exact $quiet $net] >= 0}]
        if {$alone && [llength $slots] > 0 && [lindex $slots end] ne ""} { lappend slots "" }
        lappend slots $net
        if {$alone} { lappend slots "" }
    }
    return $slots
}
foreach net $quiet {
    if {[lsearch -exact [concat {*}$row_nets] $net] < 0} { error "quiet net $net is on no track" }
}
set trunk_slots [spaced $trunks]
proc trunk_x {net} {
    global trunk_slots track
    return [expr {([lsearch -exact $trunk_slots $net] + 0.5) * $track}]
}
set rows_x [expr {[llength $trunk_slots] * $track + 2.0}]

# tracks of each channel: trunk nets and quiet row-local nets one a track, then the other row-local
# nets packed left to right
set row_tracks {}
foreach pins_in_row $channel_pins nets $row_nets {
    set tracks {}
    set alone [lmap net $trunks {expr {[lsearch -exact $nets $net] >= 0 ? $net : [continue]}}]
    foreach net $nets {
        if {[lsearch -exact $quiet $net] >= 0 && [lsearch -exact $alone $net] < 0} { lappend alone $net }
    }
    foreach net [spaced $alone] {
        lappend tracks [expr {$net eq "" ? {} : [list $net]}]
    }
    set spans {}
    foreach net $nets {
        if {[lsearch -exact $alone $net] >= 0} continue
        set xs {}
        foreach pin $pins_in_row {
            if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] }
        }
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set local_tracks {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set placed_on -1
        foreach index [lsearch -all $local_tracks *] {
            if {[lindex $local_tracks $index 1] + $track + 0.3 < $left} { set placed_on $index; break }
        }
        if {$placed_on < 0} {
            lappend local_tracks [list [list $net] $right]
        } else {
            lset local_tracks $placed_on [list [concat [lindex $local_tracks $placed_on 0] $net] $right]
        }
    }
    foreach local $local_tracks { lappend tracks [lindex $local 0] }
    lappend row_tracks $tracks
}

# row heights
set row_y {}
set y 0.0
foreach row $rows top $row_top tracks $row_tracks {
    if {[lindex $row 0] eq "pmos"} { set y [expr {$y + 0.5}] }
    lappend row_y $y
    set y [expr {$y + $top + 0.6 + [llength $tracks] * $track + 0.6}]
}
set height $y

# drawing

proc at {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }
proc paint_box {layer x1 y1 x2 y2} {
    box [at $x1] [at $y1] [at $x2] [at $y2]
    paint $layer
}
proc pad {layer x y {half_height 0.15}} {
    paint_box $layer [expr {$x - 0.15}] [expr {$y - $half_height}] [expr {$x + 0.15}] [expr {$y + $half_height}]
}
proc via {cut lower upper x y {half_height 0.15}} {
    pad $lower $x $y $half_height
    pad $upper $x $y $half_height
    paint_box $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

cellname create nitro_ref
load nitro_ref
snap internal
set trunk_ys {}

foreach row $rows devices_in_row $placed base $row_y top $row_top pins_in_row $channel_pins \
        tracks $row_tracks {
    set type [lindex $row 0]
    set supply [rail $type]
    set right_end $rows_x
    foreach device $devices_in_row {
        foreach pin [lindex $device 5] {
            set right_end [expr {max($right_end, $rows_x + [lindex $pin 2] + 1.0)}]
        }
    }
    set left_end [expr {$rows_x - 1.0}]

    # devices
    foreach device $devices_in_row {
        lassign $device name def mirror origin lift
        load $def
        select top cell
        lassign [box values] x1 y1 x2 y2
        load nitro_ref
        set corner [expr {$mirror ? $rows_x + $origin - $x2 : $rows_x + $origin + $x1}]
        set bottom [expr {$base + $lift + $y1}]
        box [at $corner] [at $bottom] [at $corner] [at $bottom]
        if {$mirror} { getcell $def h } else { getcell $def }
    }

    # tie strip, and the well of a PMOS row
    set strip_y [expr {$base + 0.15}]
    if {$type eq "nmos"} {
        paint_box ptap $left_end $base $right_end [expr {$base + $strip_height}]
        paint_box ptapc [expr {$left_end + 0.07}] [expr {$base + 0.07}] [expr {$right_end - 0.07}] \
            [expr {$base + 0.23}]
    } else {
        paint_box nwell [expr {$left_end - 0.5}] [expr {$base - 0.4}] [expr {$right_end + 0.5}] \
            [expr {$base + $top - 0.5}]
        paint_box ntap $left_end $base $right_end [expr {$base + $strip_height}]
        paint_box ntapc [expr {$left_end + 0.07}] [expr {$base + 0.07}] [expr {$right_end - 0.07}] \
            [expr {$base + 0.23}]
    }
    paint_box metal1 [expr {[trunk_x $supply] - 0.15}] [expr {$base + 0.07}] [expr {$right_end - 0.02}] \
        [expr {$base + 0.23}]
    # Metal2 and Metal3 here are lone pads, so they are drawn to the minimum area
    via via1 metal1 metal2 [trunk_x $supply] $strip_y 0.25
    via via2 metal2 metal3 [trunk_x $supply] $strip_y 0.25
    via via3 metal3 metal4 [trunk_x $supply] $strip_y 0.25

    # pins: supply straps to the strip, the rest out to a via
    foreach device $devices_in_row {
        foreach pin [lindex $device 5] {
            lassign $pin net side x y
            set x [expr {$rows_x + $x}]
            set y [expr {$base + $y}]
            if {$side eq "gate"} {
                paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {$y + 0.53}]
                via via1 metal1 metal2 $x [expr {$y + 0.38}]
            } elseif {$net eq $supply} {
                paint_box metal1 [expr {$x - 0.1}] [expr {$base + 0.07}] [expr {$x + 0.1}] $y
            } else {
                set site [expr {$side eq "left" ? $x - 0.45 : $x + 0.45}]
                # one 0.21 um band from contact to via, so no notch can form beside a small contact
                paint_box metal1 [expr {min($x, $site)}] [expr {$y - 0.105}] [expr {max($x, $site)}] \
                    [expr {$y + 0.105}]
                via via1 metal1 metal2 $site $y 0.105
            }
        }
    }

    # channel: stubs up to the tracks, tracks out to the trunks
    set channel [expr {$base + $top + 0.6}]
    foreach nets_on_track $tracks index [lsearch -all $tracks *] {
        set track_y [expr {$channel + ($index + 0.5) * $track}]
        foreach net $nets_on_track {
            set xs {}
            foreach pin $pins_in_row {
                lassign $pin pin_net x y
                if {$pin_net ne $net} continue
                set x [expr {$rows_x + $x}]
                paint_box metal2 [expr {$x - 0.15}] [expr {$base + $y - 0.15}] [expr {$x + 0.15}] \
                    [expr {$track_y + 0.15}]
                via via2 metal2 metal3 $x $track_y
                lappend xs $x
            }
            if {[lsearch -exact $trunks $net] >= 0} {
                lappend xs [trunk_x $net]
                via via3 metal3 metal4 [trunk_x $net] $track_y
                dict lappend trunk_ys $net $track_y
            }
            # a net with one pin in the channel still needs the minimum Metal3 area
            set track_left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set track_right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $track_left + 0.5)}]
            paint_box metal3 $track_left [expr {$track_y - 0.15}] $track_right [expr {$track_y + 0.15}]
        }
    }
    dict lappend trunk_ys $supply $strip_y
}

# trunks and port labels
foreach net $trunks {
    if {![dict exists $trunk_ys $net]} { error "trunk $net reaches no row" }
    set ys [dict get $trunk_ys $net]
    set x [trunk_x $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    paint_box metal4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    if {[lsearch -exact $ports $net] >= 0} {
        box [at $x] [at $y2] [at $x] [at $y2]
        label $net c metal4
        port make
    }
}

puts "nitro_ref: [llength $rows] rows, [llength $trunks] trunks, [format %.1f $height] um high"
select top cell
puts "nitro_ref: bounding box [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
