# Charge pump cp, drawn from the kit's device generators and wired by coordinates

# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cp.tcl
# Writes the cells under $CP_OUT (default build/layout) and $CP_GDS (default build/gds/cp.gds).

set root [file normalize [file join [file dirname [info script]] ..]]
set out [expr {[info exists env(CP_OUT)] ? $env(CP_OUT) : "$root/build/layout"}]
set gds [expr {[info exists env(CP_GDS)] ? $env(CP_GDS) : "$root/build/gds/cp.gds"}]
file mkdir $out [file dirname $gds]
file delete {*}[glob -nocomplain -directory $out *.mag *.ext]
cd $out
snap internal
drc off

# Every figure below is in um. Magic's internal grid is 5 nm.
set track_pitch 0.7
set track_height 0.32
set column_width 0.2
set column_pitch 0.8
set device_y 1.4

proc grid {x} { return [expr {round($x / 0.005)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Vias with square pads that hold the kit's widest enclosure on every side
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4 {x y} {
    rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# ---------------------------------------------------------------------------
# Schematic

# Device lists come from analog/cp.spice, so that sizes and nets are never typed twice.
proc read_schematic {file} {
    global subckt ports
    set handle [open $file]
    set name ""
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set name [lindex $words 1]
            set ports($name) [lrange $words 2 end]
            set subckt($name) {}
        } elseif {$key eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string index $key 0] eq "x"} {
            lappend subckt($name) $words
        } elseif {$name ne ""} {
            error "$name: no layout for the element $line"
        }
    }
    close $handle
}

proc flatten {lines prefix netmap} {
    global subckt ports
    set result {}
    foreach words $lines {
        set params {}
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first "=" $word] > 0} {
                lassign [split $word "="] key value
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        set name [lindex $words 0]
        set renamed {}
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend renamed [dict get $netmap $node]
            } else {
                lappend renamed "$prefix$node"
            }
        }
        if {[info exists subckt($model)]} {
            set inner {}
            foreach port $ports($model) node $renamed { dict set inner $port $node }
            lappend result {*}[flatten $subckt($model) "$prefix${name}_" $inner]
        } else {
            set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
            lappend result [list "$prefix$name" $model [dict get $params w] [dict get $params l] $m $renamed]
        }
    }
    return $result
}

# Devices of a subcircuit, its ports keeping their names
proc cell_devices {cell} {
    global subckt ports
    set netmap {}
    foreach port $ports($cell) { dict set netmap $port $port }
    return [flatten $subckt($cell) "" $netmap]
}

# Named devices of the top cell, on the top cell's nets
proc top_devices {names} {
    global subckt
    set lines {}
    foreach name $names {
        set found 0
        foreach words $subckt(cp) {
            if {[lindex $words 0] eq $name} { lappend lines $words; set found 1 }
        }
        if {!$found} { error "no device $name in cp" }
    }
    return [flatten $lines "" {}]
}

# ---------------------------------------------------------------------------
# Devices

# One generated device: its cell and, relative to its origin, its outline, the
# diffusion contact strips {x y1 y2} from left to right and the gate contacts {x1 y1 x2 y2}
proc device {model w l nf} {
    global geometry
    set key "$model/$w/$l/$nf"
    if {[info exists geometry($key)]} { return $geometry($key) }
    if {[string match "*cap_mim*" $model]} {
        set cell [magic::gencell_makecell sky130::$model w $w l $l nx $nf ny $nf]
    } else {
        set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf m 1 \
            guard 0 topc 1 botc 0]
    }
    load $cell
    save $cell
    set section ""
    set contacts {}
    set channel {}
    set via3s {}
    set mimtop {}
    set outline {1e9 1e9 -1e9 -1e9}
    set handle [open $cell.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {[regexp {^string FIXED_BBOX (\S+) (\S+)} $line -> x1 y1]} {
            set anchor [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]]
        }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} continue
        set box [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        if {$section ne "checkpaint"} {
            lassign $outline a b c d
            set outline [list [expr {min($a, [lindex $box 0])}] [expr {min($b, [lindex $box 1])}] \
                [expr {max($c, [lindex $box 2])}] [expr {max($d, [lindex $box 3])}]]
        }
        switch -glob -- $section {
            viali { lappend contacts $box }
            *mos* { lappend channel $box }
            via3 { lappend via3s $box }
            mimcapcontact { lappend mimtop $box }
        }
    }
    close $handle
    if {![info exists anchor]} { set anchor [lrange $outline 0 1] }
    set strips {}
    set gates {}
    set low_gates {}
    if {$channel ne {}} {
        set top [lindex [lindex $channel 0] 3]
        set bottom [lindex [lindex $channel 0] 1]
        foreach box $channel {
            set top [expr {max($top, [lindex $box 3])}]
            set bottom [expr {min($bottom, [lindex $box 1])}]
        }
        foreach box $contacts {
            lassign $box x1 y1 x2 y2
            set y [expr {($y1 + $y2) / 2.0}]
            if {$y > $top} {
                lappend gates $box
            } elseif {$y < $bottom} {
                lappend low_gates $box
            } else {
                lappend strips [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
            }
        }
        set strips [lsort -real -index 0 $strips]
        if {[llength $strips] != $nf + 1 || $gates eq {}} { error "$cell: contacts not found" }
    }
    set geometry($key) [dict create cell $cell outline $outline anchor $anchor strips $strips gates $gates \
        low_gates $low_gates via3 $via3s mimtop $mimtop]
    return $geometry($key)
}

# A schematic device as drawn units {model w l nf nets}: long devices at least 1 um wide and
# the devices named in fingered as fingers of one diffusion, every other device as single-finger
# units side by side
set fingered {}

proc units {devices} {
    global fingered
    set result {}
    foreach device $devices {
        lassign $device name model w l m nets
        if {[string match "*cap_mim*" $model]} continue
        if {$name in $fingered} {
            lappend result [list $model $w $l $m $nets]
        } elseif {$l >= 0.26 && $w >= 1 && $m > 1} {
            set most [expr {max(1, min(16, int(50.0 / ($l + 0.5))))}]
            while {$m > 0} {
                set nf [expr {min($m, $most)}]
                lappend result [list $model $w $l $nf $nets]
                incr m -$nf
            }
        } else {
            for {set k 0} {$k < $m} {incr k} { lappend result [list $model $w $l 1 $nets] }
        }
    }
    return $result
}

# Magic puts a cell's fixed outline, or else its bounding box, at the box corner.
proc place {cell anchor ox oy} {
    lassign $anchor ax ay
    box values [grid [expr {$ox + $ax}]] [grid [expr {$oy + $ay}]] \
        [grid [expr {$ox + $ax}]] [grid [expr {$oy + $ay}]]
    getcell $cell
}

proc is_pfet {model} { return [string match "*pfet*" $model] }

# ---------------------------------------------------------------------------
# Row cell: taps, one row of devices, and above them one metal2 track per net. Every
# terminal rises on its own metal1 column to the track of its net.

proc tap {group x1 x2 {y 0.3}} {
    set y2 [expr {$y + 0.34}]
    if {$group eq "p"} {
        rect nsd $x1 $y $x2 $y2
        rect nsc [expr {$x1 + 0.15}] [expr {$y + 0.085}] [expr {$x2 - 0.15}] [expr {$y2 - 0.085}]
    } else {
        rect psd $x1 $y $x2 $y2
        rect psc [expr {$x1 + 0.15}] [expr {$y + 0.085}] [expr {$x2 - 0.15}] [expr {$y2 - 0.085}]
    }
    rect locali $x1 $y $x2 $y2
}

# Bottom tap with its metal1 strip, and for devices taller than 12 um a second tap strip
# above them (latch-up keeps every diffusion within 15 um of a tap). The upper strip is left
# on local interconnect under the columns and meets metal1 only at the tap column.
proc taps {group x1 x2 column top} {
    global device_y
    tap $group $x1 $x2
    rect viali [expr {$x1 + 0.15}] 0.385 [expr {$x2 - 0.15}] 0.555
    rect metal1 $x1 0.33 $x2 0.61
    if {$top - $device_y <= 12} { return $top }
    set y [expr {$top + 0.6}]
    tap $group $x1 $x2 $y
    rect viali [expr {$column - 0.085}] [expr {$y + 0.085}] [expr {$column + 0.085}] [expr {$y + 0.255}]
    rect metal1 [expr {$column - 0.145}] [expr {$y + 0.025}] [expr {$column + 0.145}] [expr {$y + 0.315}]
    return [expr {$y + 0.34}]
}

# Options: abut 1 for copies that abut, inner {nets} for tracks that end at their last column,
# spaced {nets} for tracks with a free pitch on either side, direct 1 for long fingers whose
# sources fall straight to the tap and whose drains rise on metal2 to the lowest track, pitch
# for the track pitch.
# Metal2 bars joining the sources (even strips) and drains (odd strips) of a multi-finger device
proc finger_bars {left right ys yd last_even first_odd source drain} {
    rect metal2 [expr {$left - 0.16}] [expr {$ys - 0.16}] [expr {$last_even + 0.16}] [expr {$ys + 0.16}]
    via1 $left $ys
    rect metal2 [expr {$first_odd - 0.16}] [expr {$yd - 0.16}] [expr {$right + 0.16}] [expr {$yd + 0.16}]
    via1 $right $yd
    return [list [list $left $ys $source] [list $right $yd $drain]]
}

# One metal1 bar over the gate contacts of a multi-finger device, and its column
proc gate_bar {gates ox oy net} {
    set gx1 1e9
    set gx2 -1e9
    foreach g $gates {
        set gx1 [expr {min($gx1, [lindex $g 0])}]
        set gx2 [expr {max($gx2, [lindex $g 2])}]
        set gy1 [lindex $g 1]
        set gy2 [lindex $g 3]
    }
    rect metal1 [expr {$ox + $gx1 - 0.03}] [expr {$oy + $gy1 - 0.03}] \
        [expr {$ox + $gx2 + 0.03}] [expr {$oy + $gy2 + 0.03}]
    return [list [expr {$ox + ($gx1 + $gx2) / 2}] [expr {$oy + ($gy1 + $gy2) / 2}] $net]
}

proc row_cell {name units {options {}}} {
    global track_pitch track_height column_width device_y cells
    set abut 0
    set inner {}
    set spaced {}
    set direct 0
    set pitch $track_pitch
    dict for {key value} $options { set $key $value }
    set shapes {}
    foreach unit $units {
        lassign $unit model w l nf nets
        lappend shapes [device $model $w $l $nf]
    }
    load $name
    set columns {}
    set x 0.3
    set top $device_y
    foreach group {n p} {
        set members {}
        foreach unit $units shape $shapes {
            if {([is_pfet [lindex $unit 0]] ? "p" : "n") eq $group} { lappend members [list $unit $shape] }
        }
        if {$members eq {}} continue
        set start $x
        set group_top $device_y
        lappend columns [list [expr {$x + 0.4}] 0.47 [expr {$group eq "p" ? "vdd" : "vss"}]]
        set x [expr {$x + 0.9}]
        foreach member $members {
            lassign $member unit shape
            lassign $unit model w l nf nets
            lassign $nets drain gate source bulk
            if {$bulk ne ($group eq "p" ? "vdd" : "vss")} { error "$name: bulk $bulk of $model" }
            lassign [dict get $shape outline] bx1 by1 bx2 by2
            set margin [expr {$nf == 1 ? 0.45 : 0.5}]
            set left [expr {$x + 0.2}]
            set ox [expr {$left + $margin - $bx1}]
            set oy [expr {$device_y - $by1}]
            set right [expr {$ox + $bx2 + $margin}]
            place [dict get $shape cell] [dict get $shape anchor] $ox $oy
            set strips [dict get $shape strips]
            set gates [dict get $shape gates]
            set group_top [expr {max($group_top, $oy + $by2)}]
            if {$nf == 1} {
                lassign [lindex $strips 0] sx sy1 sy2
                rect metal1 [expr {$left - 0.1}] [expr {$oy + $sy1}] [expr {$ox + $sx}] [expr {$oy + $sy2}]
                lappend columns [list $left [expr {$oy + ($sy1 + $sy2) / 2}] $source]
                lassign [lindex $strips 1] sx sy1 sy2
                rect metal1 [expr {$ox + $sx}] [expr {$oy + $sy1}] [expr {$right + 0.1}] [expr {$oy + $sy2}]
                lappend columns [list $right [expr {$oy + ($sy1 + $sy2) / 2}] $drain]
                lassign [lindex $gates 0] gx1 gy1 gx2 gy2
                lappend columns [list [expr {$ox + ($gx1 + $gx2) / 2}] [expr {$oy + ($gy1 + $gy2) / 2}] $gate]
            } elseif {[dict get $shape low_gates] ne {}} {
                # Short fingers get their gate contacts above and below the diffusion in turn.
                # Both rows are joined on metal1 at the right edge, and on metal2 the drains rise
                # to a bar above the device and the sources fall to a bar below it.
                set bars {}
                foreach row [list $gates [dict get $shape low_gates]] {
                    set gx1 1e9
                    set gx2 -1e9
                    foreach g $row {
                        set gx1 [expr {min($gx1, [lindex $g 0])}]
                        set gx2 [expr {max($gx2, [lindex $g 2])}]
                        set gy1 [expr {$oy + [lindex $g 1] - 0.03}]
                        set gy2 [expr {$oy + [lindex $g 3] + 0.03}]
                    }
                    rect metal1 [expr {$ox + $gx1 - 0.03}] $gy1 [expr {$right + 0.1}] $gy2
                    lappend bars [list [expr {$ox + $gx1}] $gy1 $gy2]
                }
                lassign $bars high low
                rect metal1 [expr {$right - 0.1}] [lindex $low 1] [expr {$right + 0.1}] [lindex $high 2]
                set yd [expr {[lindex $high 2] + 0.36}]
                set ys [expr {[lindex $low 1] - 0.36}]
                set last_even 0
                set first_odd ""
                set index 0
                foreach strip $strips {
                    lassign $strip sx sy1 sy2
                    set sx [expr {$ox + $sx}]
                    set cy [expr {$oy + ($sy1 + $sy2) / 2}]
                    via1 $sx $cy
                    if {$index % 2 == 0} {
                        rect metal2 [expr {$sx - 0.1}] $ys [expr {$sx + 0.1}] $cy
                        set last_even $sx
                    } else {
                        rect metal2 [expr {$sx - 0.1}] $cy [expr {$sx + 0.1}] $yd
                        if {$first_odd eq ""} { set first_odd $sx }
                    }
                    incr index
                }
                lappend columns {*}[finger_bars $left $right $ys $yd $last_even $first_odd $source $drain]
                set gate_x [expr {([lindex $high 0] + $right) / 2}]
                lappend columns [list $gate_x [expr {([lindex $high 1] + [lindex $high 2]) / 2}] $gate]
                set group_top [expr {max($group_top, $yd + 0.16)}]
            } elseif {$direct && $source eq $bulk} {
                set index 0
                foreach strip $strips {
                    lassign $strip sx sy1 sy2
                    set sx [expr {$ox + $sx}]
                    if {$index % 2 == 0} {
                        rect metal1 [expr {$sx - 0.115}] 0.33 [expr {$sx + 0.115}] [expr {$oy + $sy1}]
                    } else {
                        set cy [expr {$oy + ($sy1 + $sy2) / 2}]
                        via1 $sx $cy
                        lappend columns [list $sx $cy $drain metal2]
                    }
                    incr index
                }
                lappend columns [gate_bar $gates $ox $oy $gate]
            } else {
                lassign [lindex $strips 0] sx sy1 sy2
                set ys [expr {$oy + $sy1 + 0.16}]
                set yd [expr {$oy + $sy2 - 0.16}]
                set last_even 0
                set first_odd ""
                set index 0
                foreach strip $strips {
                    set sx [expr {$ox + [lindex $strip 0]}]
                    if {$index % 2 == 0} {
                        via1 $sx $ys
                        set last_even $sx
                    } else {
                        via1 $sx $yd
                        if {$first_odd eq ""} { set first_odd $sx }
                    }
                    incr index
                }
                lappend columns {*}[finger_bars $left $right $ys $yd $last_even $first_odd $source $drain]
                lappend columns [gate_bar $gates $ox $oy $gate]
            }
            set x [expr {$right + 0.4}]
        }
        set end [expr {$x - 0.2}]
        set top [expr {max($top, [taps $group $start $end [expr {$start + 0.4}] $group_top])}]
        if {$group eq "p"} { lappend wells [list [expr {$start - 0.3}] [expr {$end + 0.3}]] }
        set x [expr {$x + 2.0}]
    }
    set width [expr {$x - 1.9}]

    # Tracks in order of first use, supplies last. A track starts at its first column and runs
    # to the right edge, where the spine is met, or across the cell where copies abut. The
    # tracks of inner nets, which never leave the cell, end at their last column.
    set nets {}
    set starts {}
    set ends {}
    foreach column $columns {
        lassign $column cx cy net
        if {$net ni {vdd vss} && $net ni $nets} { lappend nets $net }
        if {![dict exists $starts $net] || $cx < [dict get $starts $net]} { dict set starts $net $cx }
        if {![dict exists $ends $net] || $cx > [dict get $ends $net]} { dict set ends $net $cx }
    }
    foreach net {vdd vss} {
        if {[dict exists $starts $net]} { lappend nets $net }
    }
    set base [expr {$top + 0.9}]
    set tracks {}
    set index 0
    set free 1
    foreach net $nets {
        if {$net in $spaced && !$free} { incr index }
        set free [expr {$net in $spaced}]
        set y [expr {$base + $index * $pitch}]
        dict set tracks $net $y
        set start [expr {$abut ? 0 : [dict get $starts $net] - 0.16}]
        set end [expr {$net in $inner ? [dict get $ends $net] + 0.16 : $width}]
        rect metal2 $start [expr {$y - $track_height / 2}] $end [expr {$y + $track_height / 2}]
        incr index $free
        incr index
    }
    foreach column $columns {
        lassign $column cx cy net layer
        set y [dict get $tracks $net]
        if {$layer eq "metal2"} {
            if {$net ne [lindex $nets 0]} { error "$name: $net rises on metal2 past a lower track" }
            rect metal2 [expr {$cx - $column_width / 2}] $cy [expr {$cx + $column_width / 2}] $y
            continue
        }
        rect metal1 [expr {$cx - $column_width / 2}] $cy [expr {$cx + $column_width / 2}] $y
        via1 $cx $y
    }
    if {[info exists wells]} {
        foreach well $wells {
            rect nwell [lindex $well 0] 0 [lindex $well 1] [expr {$top + 0.3}]
        }
    }
    save $name
    set cells($name) [dict create width $width tracks $tracks]
    return $name
}

# Ports of a subcircuit cell, labelled on their tracks at the right edge
proc label_ports {name} {
    global cells ports
    load $name
    set tracks [dict get $cells($name) tracks]
    set index 1
    foreach port $ports($name) {
        set y [dict get $tracks $port]
        set x [dict get $cells($name) width]
        box values [grid [expr {$x - 0.2}]] [grid [expr {$y - 0.1}]] [grid $x] [grid [expr {$y + 0.1}]]
        label $port c metal2
        port make $index
        incr index
    }
    save $name
}

# Devices on the nets in last go to the end of their group, next to the spine, which keeps
# those tracks short, and the tracks of those nets are spaced. Nets other than the ports are
# inner nets.
proc subcircuit_cell {name {last {}}} {
    global ports
    set early {}
    set late {}
    set inner {}
    foreach unit [units [cell_devices $name]] {
        set touches 0
        foreach net [lindex $unit 4] {
            if {$net in $last} { set touches 1 }
            if {$net ni $ports($name) && $net ni $inner} { lappend inner $net }
        }
        lappend [expr {$touches ? "late" : "early"}] $unit
    }
    row_cell $name [concat $early $late] [list spaced $last inner $inner]
    label_ports $name
}

# Devices of the top cell in rows of at most max_width, as cells base_0, base_1 and so on
proc group_cells {base names {max_width 150}} {
    set list {}
    set part {}
    set width 0
    foreach unit [units [top_devices $names]] {
        lassign $unit model w l nf nets
        lassign [dict get [device $model $w $l $nf] outline] x1 y1 x2 y2
        set unit_width [expr {$x2 - $x1 + 1.6}]
        if {$part ne {} && $width + $unit_width > $max_width} {
            lappend list [row_cell "${base}_[llength $list]" $part]
            set part {}
            set width 0
        }
        lappend part $unit
        set width [expr {$width + $unit_width}]
    }
    lappend list [row_cell "${base}_[llength $list]" $part]
    return $list
}

# ---------------------------------------------------------------------------
# Top cell

# Instance of a subcircuit cell: its ports on the top cell's nets
proc instance_of {name} {
    global subckt ports placed
    foreach words $subckt(cp) {
        if {[lindex $words 0] ne $name} continue
        set model [lindex $words end]
        set netmap {}
        foreach port $ports($model) node [lrange $words 1 end-1] { dict set netmap $port $node }
        lappend placed $name
        return [list $model $netmap]
    }
    error "no instance $name in cp"
}

proc group {base names {max_width 150}} {
    global placed
    lappend placed {*}$names
    set list {}
    foreach cell [group_cells $base $names $max_width] { lappend list [list $cell {}] }
    return $list
}

# A placement is {cell netmap} or {cell netmap copies}
proc copies {spec} {
    return [expr {[llength $spec] > 2 ? [lindex $spec 2] : 1}]
}

proc cell_box {cell} {
    load $cell
    select top cell
    set box [box values]
    return [list [expr {[lindex $box 0] * 0.005}] [expr {[lindex $box 1] * 0.005}] \
        [expr {[lindex $box 2] * 0.005}] [expr {[lindex $box 3] * 0.005}]]
}

# Rows of a left and a right cell, the right one mirrored, from the top down. The rows listed
# in first take the spine slots nearest to the cells, and the columns of the nets in spaced
# have a free slot on either side.
proc assemble {rows mims first spaced} {
    global cells ports track_height column_pitch

    # outlines
    set left_width 0
    set right_width 0
    foreach row $rows {
        lassign $row left right
        foreach side {left right} spec [list $left $right] {
            if {$spec eq {}} continue
            set box [cell_box [lindex $spec 0]]
            dict set cells([lindex $spec 0]) box $box
            set width [expr {([lindex $box 2] - [lindex $box 0]) * [copies $spec]}]
            set ${side}_width [expr {max([set ${side}_width], $width)}]
        }
    }

    # rows from the top down, and the sides that use each net
    set uses {}
    set y 0
    set placements {}
    foreach row $rows {
        set height 0
        foreach spec $row {
            if {$spec eq {}} continue
            set box [dict get $cells([lindex $spec 0]) box]
            set height [expr {max($height, [lindex $box 3] - [lindex $box 1])}]
        }
        set y [expr {$y - $height - 1.5}]
        lappend placements [list $row $y]
    }
    set bottom $y

    set nets {}
    foreach placement $placements {
        lassign $placement row y
        foreach side {left right} spec $row {
            if {$spec eq {}} continue
            lassign $spec cell netmap
            foreach {net track} [dict get $cells($cell) tracks] {
                if {$netmap ne {} && ![dict exists $netmap $net]} continue
                set top_net [expr {[dict exists $netmap $net] ? [dict get $netmap $net] : $net}]
                dict lappend uses $top_net $side
                if {$top_net ni $nets} { lappend nets $top_net }
            }
        }
    }
    foreach net $ports(cp) {
        if {$net ni $nets} { error "port $net reaches no cell" }
    }
    set mim_nets {}
    foreach mim $mims {
        foreach net [lindex [lindex $mim 0] 5] {
            if {$net ni $mim_nets} { lappend mim_nets $net }
        }
    }

    # Spine of metal3 columns, one per net that leaves its cell. Nets of the left cells only
    # fill slots from the left edge and those of the right cells from the right edge, row by
    # row, so a pair of mirrored cells gets mirrored wires. Shared nets take the middle in the
    # same way, and nets that both cells of a row bring in sit at the centre.
    set seen {}
    foreach part {outer_left inner_left centre inner_right outer_right} { set $part {} }
    set order {}
    foreach index $first { lappend order [lindex $placements $index] }
    foreach placement $placements {
        if {$placement ni $order} { lappend order $placement }
    }
    foreach placement $order {
        set fresh [dict create left {} right {}]
        foreach side {left right} spec [lindex $placement 0] {
            if {$spec eq {}} continue
            lassign $spec cell netmap
            foreach {net track} [dict get $cells($cell) tracks] {
                if {$netmap ne {} && ![dict exists $netmap $net]} continue
                set top_net [expr {[dict exists $netmap $net] ? [dict get $netmap $net] : $net}]
                if {!($top_net in $ports(cp) || $top_net in $mim_nets
                        || [llength [dict get $uses $top_net]] > 1)} continue
                if {$top_net in $seen} continue
                dict lappend fresh $side $top_net
            }
        }
        set row_parts [dict create outer_left {} inner_left {} centre {} inner_right {} outer_right {}]
        foreach side {left right} {
            foreach net [dict get $fresh $side] {
                if {$net in $seen} continue
                lappend seen $net
                set sides [lsort -unique [dict get $uses $net]]
                if {$net in [dict get $fresh left] && $net in [dict get $fresh right]} {
                    dict lappend row_parts centre $net
                } elseif {[llength $sides] == 1} {
                    dict lappend row_parts outer_$side $net
                } else {
                    dict lappend row_parts inner_$side $net
                }
            }
        }
        lappend centre {*}[dict get $row_parts centre]
        foreach part {outer inner} {
            set left_part [dict get $row_parts ${part}_left]
            set right_part [dict get $row_parts ${part}_right]
            set count [expr {max([llength $left_part], [llength $right_part])}]
            for {set k 0} {$k < $count} {incr k} {
                lappend ${part}_left [lindex $left_part $k]
                lappend ${part}_right [lindex $right_part $k]
            }
        }
    }
    # The register clocks get a free slot on either side, on both sides of the spine alike.
    foreach part {outer inner} {
        set left_part {}
        set right_part {}
        set free 1
        foreach left [set ${part}_left] right [set ${part}_right] {
            set wide [expr {$left in $spaced || $right in $spaced}]
            if {$wide && !$free} { lappend left_part ""; lappend right_part "" }
            lappend left_part $left
            lappend right_part $right
            if {$wide} { lappend left_part ""; lappend right_part "" }
            set free $wide
        }
        set ${part}_left $left_part
        set ${part}_right $right_part
    }
    set slots [concat $outer_left $inner_left $centre [lreverse $inner_right] [lreverse $outer_right]]
    set spine_start [expr {$left_width + 1.5}]
    set x $spine_start
    set columns {}
    foreach net $slots {
        set half [expr {$net in {vdd vss} ? 0.5 : 0.2}]
        set x [expr {$x + $half}]
        if {$net ne ""} { dict set columns $net $x }
        set x [expr {$x + $half + $column_pitch - 0.4}]
    }
    set right_start [expr {$x + 1.5}]

    foreach mim $mims {
        lassign [lindex $mim 0] name model w l m
        device $model $w $l [expr {int(sqrt($m) + 0.5)}]
    }

    load cp
    set reach {}
    foreach placement $placements {
        lassign $placement row y
        foreach side {left right} spec $row {
            if {$spec eq {}} continue
            lassign $spec cell netmap
            lassign [dict get $cells($cell) box] bx1 by1 bx2 by2
            set width [dict get $cells($cell) width]
            if {$side eq "left"} {
                set x0 [expr {$spine_start - 1.5 - ($bx2 - $bx1)}]
            } else {
                set x0 $right_start
            }
            # copies abut outwards, so that their tracks run on as one
            for {set copy 0} {$copy < [copies $spec]} {incr copy} {
                set shift [expr {($side eq "left" ? -$copy : $copy) * ($bx2 - $bx1)}]
                box values [grid [expr {$x0 + $shift}]] [grid $y] [grid [expr {$x0 + $shift}]] [grid $y]
                set instance [getcell $cell]
                if {$side eq "right"} {
                    select cell $instance
                    sideways
                }
            }
            foreach {net track} [dict get $cells($cell) tracks] {
                set top_net [expr {[dict exists $netmap $net] ? [dict get $netmap $net] : $net}]
                if {$netmap ne {} && ![dict exists $netmap $net]} continue
                if {![dict exists $columns $top_net]} continue
                set cx [dict get $columns $top_net]
                set ty [expr {$y - $by1 + $track}]
                set h [expr {$track_height / 2}]
                if {$side eq "left"} {
                    rect metal2 [expr {$x0 - $bx1 + $width - 0.5}] [expr {$ty - $h}] $cx [expr {$ty + $h}]
                    via2 $cx $ty
                } else {
                    set stack [expr {$right_start - 0.8}]
                    set end [expr {$right_start + ($bx2 - $bx1) - $width + 0.5}]
                    rect metal2 $stack [expr {$ty - $h}] $end [expr {$ty + $h}]
                    via2 $stack $ty
                    via3 $stack $ty
                    rect metal3 [expr {$stack - 0.35}] [expr {$ty - 0.2}] [expr {$stack + 0.35}] [expr {$ty + 0.2}]
                    rect metal4 $cx [expr {$ty - 0.16}] $stack [expr {$ty + 0.16}]
                    via3 $cx $ty
                }
                dict lappend reach $top_net $ty
            }
        }
    }

    # capacitors below the rows, wired through metal5 lanes
    set lane_y [expr {$bottom - 4}]
    set lanes {}
    foreach net $mim_nets {
        dict set lanes $net $lane_y
        dict lappend reach $net $lane_y
        set lane_y [expr {$lane_y - 3.6}]
    }
    set mim_top [expr {$lane_y - 2}]
    set left_x [expr {$spine_start - 3}]
    set right_x [expr {$right_start + 3}]
    set straps {}
    foreach mim $mims {
        lassign $mim device side
        lassign $device name model w l m nets
        set shape [device $model $w $l [expr {int(sqrt($m) + 0.5)}]]
        lassign [dict get $shape outline] ox1 oy1 ox2 oy2
        set oy [expr {$mim_top - $oy2}]
        if {$side eq "left"} {
            set ox [expr {$left_x - $ox2}]
            set left_x [expr {$left_x - ($ox2 - $ox1) - 4}]
        } else {
            set ox [expr {$right_x - $ox1}]
            set right_x [expr {$right_x + ($ox2 - $ox1) + 4}]
        }
        place [dict get $shape cell] [dict get $shape anchor] $ox $oy
        # The generator joins the units of a column only, so every column gets its own straps.
        lassign $nets top_plate bottom_plate
        foreach net [list $top_plate $bottom_plate] layer {mimtop via3} {
            set boxes [dict get $shape $layer]
            set top_row [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
            foreach box $boxes {
                lassign $box x1 y1 x2 y2
                if {$y2 < $top_row - 0.01} continue
                set sx [expr {$ox + ($x1 + $x2) / 2}]
                set ly [dict get $lanes $net]
                rect metal4 [expr {$sx - 0.4}] [expr {$oy + $y2 - 0.5}] [expr {$sx + 0.4}] $ly
                via4 $sx $ly
                dict lappend straps $net $sx
            }
        }
    }
    foreach net $mim_nets {
        set ly [dict get $lanes $net]
        set cx [dict get $columns $net]
        set xs [concat [dict get $straps $net] $cx]
        rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$ly - 0.8}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$ly + 0.8}]
        via3 $cx $ly
        via4 $cx $ly
    }

    # columns and port labels
    foreach {net x} $columns {
        set half [expr {$net in {vdd vss} ? 0.5 : 0.2}]
        set ys [dict get $reach $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$net in $ports(cp)} { set y2 2.0 }
        rect metal3 [expr {$x - $half}] [expr {$y1 - 0.2}] [expr {$x + $half}] [expr {$y2 + 0.2}]
    }
    set index 1
    foreach net $ports(cp) {
        set x [dict get $columns $net]
        box values [grid [expr {$x - 0.15}]] [grid 1.7] [grid [expr {$x + 0.15}]] [grid 2.2]
        label $net c metal3
        port make $index
        incr index
    }
    save cp
}

# ---------------------------------------------------------------------------
# Floorplan

read_schematic "$root/analog/cp.spice"
set placed {}

subcircuit_cell cp_flop {ck ckn}
subcircuit_cell cp_latch {ck ckn}
foreach cell {cp_code_drive cp_select cp_narrow cp_cross cp_merge cp_late} {
    subcircuit_cell $cell
}

# Gate drivers without their delay, which is a cell of its own
foreach cell {cp_drive_up cp_drive_dn} {
    set netmap {}
    foreach port $ports($cell) { dict set netmap $port $port }
    row_cell ${cell}_core [units [flatten [lsearch -all -inline -not -index 0 $subckt($cell) xlate] "" $netmap]]
}

proc driver {name} {
    global subckt ports
    lassign [instance_of $name] model netmap
    set words [lsearch -inline -index 0 $subckt($model) xlate]
    set delay {}
    foreach port $ports(cp_late) node [lrange $words 1 end-1] {
        if {![dict exists $netmap $node]} { dict set netmap $node "$name/$node" }
        dict set delay $port [dict get $netmap $node]
    }
    return [list [list cp_late $delay] [list ${model}_core $netmap]]
}

# The DAC beside its steering pair. Each bit's code switch and dump are one diffusion of 2^k
# fingers, and they share a row with the steering pair, so the DAC drain node (ndac, pdac)
# joins six switches and the pair within that row and never reaches the spine. The dumps sit
# at the far end, where only the legs run past them. The current sources are 1 LSB cells of
# four long fingers, 2^k of them for bit k in abutted rows of four.
proc dac {side node steer} {
    global placed cells fingered
    set unit [top_devices [list x${side}_sw0 x${side}_dump0 x${side}_cs0]]
    foreach bit {0 1 2 3 4 5} {
        set count [expr {1 << $bit}]
        foreach device [top_devices [list x${side}_sw$bit x${side}_dump$bit x${side}_cs$bit]] base $unit {
            lassign $device name model w l m
            if {[list $model $w $l $m] ne [lreplace [lrange $base 1 4] 3 3 [expr {[lindex $base 4] * $count}]]} {
                error "$name is not $count units of [lindex $base 0]"
            }
        }
        lappend placed x${side}_cs$bit
    }

    # Bit 3 carries the lowest fired code, so its dump is nearest the switches and its sources
    # come first.
    set names {}
    foreach bit {5 4 1 0 2 3} { lappend names x${side}_dump$bit }
    foreach bit {5 4 3 2 1 0} { lappend names x${side}_sw$bit }
    lappend fingered {*}$names
    lappend names {*}$steer
    lappend placed {*}$names
    set rows [list [list [row_cell cp_dac_$side [units [top_devices $names]] [list inner $node]] {}]]

    set source cp_dac_${side}_source
    row_cell $source [units [top_devices [list x${side}_cs0]]] {abut 1 direct 1 pitch 1.4}
    foreach bit {3 2 4 5 1 0} {
        set count [expr {1 << $bit}]
        set netmap {}
        foreach {net track} [dict get $cells($source) tracks] {
            dict set netmap $net [expr {$net eq "${side}_leg0" ? "${side}_leg$bit" : $net}]
        }
        for {set done 0} {$done < $count} {incr done 4} {
            lappend rows [list $source $netmap [expr {min(4, $count - $done)}]]
        }
    }
    return $rows
}

# Group A and the up path on the left, group B and the down path mirrored on the right
set rows {}
# Clock and pulse path rows get the shortest reach into the spine.
set first {0}
lappend fingered xck2p xck2n xck3p xck3n xck4p xck4n xck5n xck5p
lappend rows [list [lindex [group cp_clock {xck1 xck2p xck2n xck3p xck3n xck4p xck4n xck5n xck5p}] 0] \
    [lindex [group cp_control {xgbp0 xgbp1 xgbn0 xgbn1 xstp0 xstp1 xstn0 xstn1 xstop xholdn}] 0]]

# Every register and latch sits on the clock's side, so rq and rqb reach them from the edge of
# the spine instead of across it.
set registers {xra_s0 xra_s1 xra_swap xra_pr xra_run xrb_s0 xrb_s1 xrb_swap xrb_pr
    xra_c0 xra_c1 xra_c2 xra_c3 xra_c4 xra_c5}
set drivers {{} {} {} {} {} {} {} {} {} xdc0 xdc1 xdc2 xdc3 xdc4 xdc5}
foreach left $registers right $drivers {
    lappend rows [list [instance_of $left] [expr {$right eq "" ? {} : [instance_of $right]}]]
}

foreach {left right} {xga_la xgb_la xga_lb xgb_lb xna_la xnb_la xna_lb xnb_lb xxa xxb xmu xmd} {
    lappend first [llength $rows]
    lappend rows [list [instance_of $left] [instance_of $right]]
}

foreach {left right} {xdu_v xdd_v xdu_d xdd_d} {
    lassign [driver $left] left_delay left_core
    lassign [driver $right] right_delay right_core
    lappend first [llength $rows] [expr {[llength $rows] + 1}]
    lappend rows [list $left_delay $right_delay] [list $left_core $right_core]
}

lappend first [llength $rows]
foreach left [dac up pdac {xst_uv xst_ud}] right [dac dn ndac {xst_dv xst_dd}] {
    lappend rows [list $left $right]
}

set bias_up [group cp_bias_up {xrp_sw xrp_cs xrp_st xbp_src xbp_dio}]
set bias_dn [group cp_bias_dn {xrn_sw xrn_cs xrn_st xrc_sw xrc_cs xrc_st xbn_src xbn_dio}]
foreach left $bias_up right $bias_dn { lappend rows [list $left $right] }

# The native pair sits in a row of its own, away from the thin-oxide devices.
set buffer [group cp_buffer {xbi_vn xbi_vp xbi_hn xbi_hp xba_l1 xba_l2 xba_t xba_o xba_s xhold_swn xhold_swp}]
set sink [concat [group cp_pair {xba_fb xba_in}] \
    [group cp_sink {xbs_src xbs_dio xbs_sw3 xbs_cs3 xbs_sw4 xbs_cs4 xbs_sw5 xbs_cs5}] \
    [group cp_ramp {xrt_src xrt_sw xrt_cs}]]
foreach left $buffer right $sink { lappend rows [list $left $right] }

set mims {}
foreach {name side} {xc_vcp left xc_vbp left xc_vbt left xc_miller left
        xc_vcn right xc_ibp right xc_dummy right xc_vbs right} {
    lappend placed $name
    lappend mims [list [lindex [top_devices $name] 0] $side]
}

foreach words $subckt(cp) {
    if {[lindex $words 0] ni $placed} { error "[lindex $words 0] is not placed" }
}

assemble $rows $mims $first {rq rqb}
load cp
select top cell
puts "cp outline [box values]"
gds write $gds
quit -noprompt
