# Placement and wiring procedures shared by the drawn cells

crashbackups stop
drc off
locking disable
units microns

# new top cell; the GDS goes to LAYOUT_GDS when make sets it
proc start {name} {
    global env
    cellname create $name
    load $name
    if {[info exists env(LAYOUT_GDS)]} { return $env(LAYOUT_GDS) }
    return build/layout/$name.gds
}

proc q {value} { return [format %.3f [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

proc via {kind x y {w 0.2} {h 0.2}} {
    box [q [expr {$x - $w / 2}]] [q [expr {$y - $h / 2}]] [q [expr {$x + $w / 2}]] [q [expr {$y + $h / 2}]]
    kit_via $kind
}

# the kit's via procedures read the box in internal units
proc kit_via {kind} {
    units internal
    sg13g2::${kind}_draw
    units microns
}

# A row of devices standing on y = base, gates at the top, with its channel of
# Metal3 tracks below. Tracks are listed top to bottom: width, then the nets
# that share it (their spans must not overlap).
set base 0.0
set rows {}
proc row {y list} {
    global base tracks track_y track_w span cursor last rows channel_bottom
    if {[info exists tracks]} {
        lappend rows [list $tracks [array get track_y] [array get track_w] [array get span]]
        unset track_y track_w span
    }
    set base $y
    set tracks $list
    set y [expr {$base - 1.6}]
    foreach track $tracks {
        set width [lindex $track 0]
        foreach net [lrange $track 1 end] {
            set track_y($net) [q [expr {$y - $width / 2}]]
            set track_w($net) $width
        }
        set y [expr {$y - $width - 0.4}]
    }
    set channel_bottom $y
    set cursor 0.0
    set last ""
}

# the track of a net runs over every x that connects to it
proc reach {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# a Metal2 stub from (x, top) down to the net's track, and its Via2
proc drop {net x top} {
    global track_y
    set y $track_y($net)
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $top
    via via2 $x $y
    reach $net $x
}

# a generated cell, moved so that one of its labels lands on (x, y); returns its origin
proc place {name cell label x y} {
    getcell $cell child 0 0 parent $x $y
    identify $name
    findlabel $name/$label
    lassign [box values] at_x at_y
    select cell $name
    foreach direction {e n} distance [list [expr {$x - $at_x}] [expr {$y - $at_y}]] {
        if {abs($distance) > 0.001} { move $direction [q $distance] }
    }
    return [list [expr {2 * $x - $at_x}] [expr {2 * $y - $at_y}]]
}

# a MOS in its guard ring, placed right of the last device; nets as in the schematic
set cursor 0.0
set last ""
set strip_vias top
proc mos {name type w l nf d g s b} {
    global cursor last base strip_vias

    # The generator's strips are l + 0.38 um apart and 0.59 um inside the ring's
    # outer edge. Two PMOS wells need the wider gap (NW.b).
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2}]
    set gap [expr {($last eq "p" && [string match *pmos $type]) ? 1.6 : 1.2}]
    set x [q [expr {$cursor + $gap + $half + 0.59}]]

    # The ring stands 0.38 um further off than the generator's default, so that its
    # implant clears the gate ends by the 0.3 um of pSD.i and pSD.j. On 0.5 um
    # fingers the generator's drain and source vias sit too close to the gate via
    # (M2.b), so they are drawn here, lower on the contact. On gates of 0.5 um and
    # longer the gate contact's Metal2 reaches out over the strips' vias, so those
    # are drawn here too, below it. With strip_vias set to bottom, every strip
    # gets one Via1 at its lower end, and no Metal2 runs along the strips.
    set narrow [expr {$w < 0.6}]
    set long [expr {$l >= 0.5}]
    set bottom [expr {!$narrow && $strip_vias eq "bottom"}]
    set options [list guard 1 topc 1 botc 0 conn_gates 1 set_y_to_guard 0.6]
    if {$narrow || $long || $bottom} { lappend options viasrc 0 viadrn 0 }
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf {*}$options]
    set middle [lindex [place $name $cell B $x [expr {$base + 0.08}]] 1]
    findlabel $name/G
    set gate_y [lindex [box values] 1]
    set stub [expr {$gate_y - 0.6}]
    if {$long} { set stub [expr {$gate_y - 0.85}] }
    if {$narrow} {
        findlabel $name/D
        set stub [expr {[lindex [box values] 1] - 0.03}]
    }

    # the strips end w + 0.15 um below the gate label
    if {$bottom} { set stub [expr {$gate_y - $w + 0.1}] }

    # drains on even strips, sources on odd ones
    set left [expr {$x - $half}]
    for {set i 0} {$i <= $nf} {incr i} {
        set strip [expr {$left + $i * $pitch}]
        if {$narrow || $long || $bottom} { via via1 $strip $stub }
        drop [expr {$i % 2 ? $s : $d}] $strip $stub
    }
    set ring_left [expr {$left - 0.59}]
    set ring_right [expr {$x + $half + 0.59}]
    gate $g [expr {$left + $pitch / 2}] $gate_y [expr {2 * $middle - $base}] $ring_left
    body $b $ring_right
    set cursor $ring_right
    set last [expr {[string match *pmos $type] ? "p" : "n"}]
}

# a gate (or a resistor's upper head): up over the ring, left, and down beside the device
proc gate {net x y ring_top ring_left} {
    set route [expr {$ring_top + 0.35}]
    set column [expr {$ring_left - 0.5}]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$route + 0.1}]
    rect m2 [expr {$column - 0.1}] [expr {$route - 0.1}] [expr {$x + 0.1}] [expr {$route + 0.1}]
    drop $net $column [expr {$route + 0.1}]
}

# the guard ring, tied at its lower right corner
proc body {net ring_right} {
    global base
    set x [expr {$ring_right - 0.08}]
    via via1 $x [expr {$base + 0.08}]
    drop $net $x [expr {$base + 0.18}]
}

# rppd or rhigh in its ring, as an odd number of strips in series joined on Metal2
# at alternate ends; a leaves at the top of the first strip, b at the bottom of the last
proc resistor {name type w l strips a b body} {
    global cursor last base
    set pitch [expr {$w + 0.48}]
    set half [expr {$w / 2.0 + 0.64}]
    set first [q [expr {$cursor + 1.2 + $half}]]
    set middle [expr {$first + ($strips - 1) * $pitch / 2}]
    set cell [magic::gencell_makecell sg13g2::$type w $w l $l nx $strips bar 0]
    place $name $cell B $middle [expr {$base + 0.08}]

    for {set i 0} {$i < $strips} {incr i} {
        set suffix [expr {$strips > 1 ? "_$i" : ""}]
        findlabel $name/R1$suffix
        lassign [box values] x($i) top
        findlabel $name/R2$suffix
        set bottom [lindex [box values] 1]
    }
    for {set i 0} {$i < $strips - 1} {incr i} {
        set y [expr {$i % 2 ? $top : $bottom}]
        rect m2 [expr {$x($i) - 0.1}] [expr {$y - 0.1}] [expr {$x([expr {$i + 1}]) + 0.1}] [expr {$y + 0.1}]
    }

    set ring_right [expr {$x([expr {$strips - 1}]) + $half}]
    drop $b $x([expr {$strips - 1}]) $bottom
    gate $a $x(0) $top [expr {$top + 0.79}] [expr {$x(0) - $half}]
    body $body $ring_right
    set cursor $ring_right
    set last n
}

# MIM capacitor with its bottom edge on the row's; the top plate leaves on TopMetal1
# below the bottom plate and comes down through Metal5 and Metal4, the bottom plate
# through a Via4 at its right edge (or left, for a mirrored pair)
proc mim {name size top bottom {side right}} {
    global cursor last track_y base
    set half [expr {$size / 2.0 + 0.6}]
    set x [q [expr {$cursor + 1.2 + $half}]]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    place $name $cell C1 $x [expr {$base + $half}]

    rect m6 [expr {$x - 0.9}] [expr {$base - 1.35}] [expr {$x + 0.9}] [expr {$base + 1.2}]
    via via5 $x [expr {$base - 0.69}] 0.62 0.62
    via via4 $x [expr {$base - 0.69}]
    rect m4 [expr {$x - 0.15}] $track_y($top) [expr {$x + 0.15}] [expr {$base - 0.69}]
    via via3 $x $track_y($top)

    set plate [expr {$side eq "right" ? $x + $half - 0.3 : $x - $half + 0.3}]
    via via4 $plate [expr {$base + 0.3}]
    rect m4 [expr {$plate - 0.15}] $track_y($bottom) [expr {$plate + 0.15}] [expr {$base + 0.3}]
    via via3 $plate $track_y($bottom)

    reach $top $x
    reach $bottom $plate
    set cursor [expr {$x + $half}]
    set last n
}

# The tracks on Metal3, the ports labelled at their left ends, and the GDS. A net
# in more than one row has a Metal4 column beside the rows, on the right unless it
# is listed in left, which joins its tracks.
proc finish {ports out {left {}}} {
    global rows tracks track_y track_w span
    lappend rows [list $tracks [array get track_y] [array get track_w] [array get span]]

    # columns
    set low 0.0
    set high 0.0
    set count {}
    foreach row $rows {
        foreach {net range} [lindex $row 3] {
            set low [expr {min($low, [lindex $range 0])}]
            set high [expr {max($high, [lindex $range 1])}]
            dict incr count $net
        }
    }
    set joined {}
    set edge(left) [expr {$low - 1.0}]
    set edge(right) [expr {$high + 1.0}]
    foreach net [dict keys $count] {
        if {[dict get $count $net] < 2} { continue }
        set width 0.3
        foreach row $rows {
            set widths [lindex $row 2]
            if {[dict exists $widths $net]} { set width [expr {max($width, [dict get $widths $net])}] }
        }
        set side [expr {$net in $left ? "left" : "right"}]
        set sign [expr {$side eq "left" ? -1 : 1}]
        set x [expr {$edge($side) + $sign * $width / 2}]
        set edge($side) [expr {$x + $sign * ($width / 2 + 0.6)}]
        lappend joined $net $x $width
    }

    set labelled {}
    foreach row $rows {
        lassign $row tracks y_list w_list span_list
        unset -nocomplain track_y track_w span
        array set track_y $y_list
        array set track_w $w_list
        array set span $span_list
        foreach {net x width} $joined {
            if {![info exists span($net)]} { continue }
            reach $net $x
            lappend column($net) $track_y($net)
            set y $track_y($net)
            set h [expr {max(0.2, min($width, $track_w($net)) - 0.1)}]
            via via3 $x $y [expr {max(0.2, $width - 0.1)}] $h
        }

        foreach net [array names span] {
            lassign $span($net) low high
            set y $track_y($net)
            set w $track_w($net)
            rect m3 [expr {$low - 0.3}] [expr {$y - $w / 2}] [expr {$high + 0.3}] [expr {$y + $w / 2}]
        }
        foreach track $tracks {
            set nets [lsort -command {apply {{a b} {
                global span
                expr {[lindex $span($a) 0] < [lindex $span($b) 0] ? -1 : 1}
            }}} [lrange $track 1 end]]
            for {set i 1} {$i < [llength $nets]} {incr i} {
                set before [lindex $span([lindex $nets [expr {$i - 1}]]) 1]
                if {[lindex $span([lindex $nets $i]) 0] - $before < 1.2} {
                    error "[lindex $nets $i] runs into [lindex $nets [expr {$i - 1}]] on their shared track"
                }
            }
        }
        foreach net $ports {
            if {$net in $labelled || ![info exists span($net)]} { continue }
            set x [expr {[lindex $span($net) 0] - 0.2}]
            box [q $x] $track_y($net) [q $x] $track_y($net)
            label $net c metal3
            lappend labelled $net
        }
    }
    foreach {net x width} $joined {
        set ys [lsort -real $column($net)]
        set w [expr {$width / 2}]
        rect m4 [expr {$x - $w}] [expr {[lindex $ys 0] - $w}] [expr {$x + $w}] [expr {[lindex $ys end] + $w}]
    }

    select top cell
    expand
    file mkdir [file dirname $out]
    gds write $out
}
