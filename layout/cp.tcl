# Charge pump cp, drawn from the kit's device generators and wired by coordinates

# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cp.tcl
# Writes the cells under $CP_OUT (default build/layout) and $CP_GDS (default build/gds/cp.gds).

set root [file normalize [file join [file dirname [info script]] ..]]
set out [expr {[info exists env(CP_OUT)] ? $env(CP_OUT) : "$root/build/layout"}]
set gds [expr {[info exists env(CP_GDS)] ? $env(CP_GDS) : "$root/build/gds/cp.gds"}]
file mkdir $out [file dirname $gds]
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

# Square pads of 0.32 (0.085 around a via1 cut) and contact areas of the kit's minimum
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
        } elseif {$name ne "" && [string index $key 0] eq "c"} {
            error "ideal capacitor $line in $name"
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
    set strips {}
    set gates {}
    if {$channel ne {}} {
        set top [lindex [lindex $channel 0] 3]
        foreach box $channel { set top [expr {max($top, [lindex $box 3])}] }
        foreach box $contacts {
            lassign $box x1 y1 x2 y2
            if {($y1 + $y2) / 2.0 < $top} {
                lappend strips [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
            } else {
                lappend gates $box
            }
        }
        set strips [lsort -real -index 0 $strips]
    }
    set geometry($key) [dict create cell $cell outline $outline strips $strips gates $gates \
        via3 $via3s mimtop $mimtop]
    return $geometry($key)
}

# A schematic device as drawn units {model w l nf nets}: long devices of 1 um or more as
# fingers of one diffusion, every other device as single-finger units side by side
proc units {devices} {
    set result {}
    foreach device $devices {
        lassign $device name model w l m nets
        if {[string match "*cap_mim*" $model]} continue
        if {$l >= 0.26 && $w >= 1 && $m > 1} {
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

proc is_pfet {model} { return [string match "*pfet*" $model] }

# ---------------------------------------------------------------------------
# Row cell: taps, one row of devices, and above them one metal2 track per net. Every
# terminal rises on its own metal1 column to the track of its net.

proc tap {group x1 x2} {
    if {$group eq "p"} {
        rect nsd $x1 0.3 $x2 0.64
        rect nsc [expr {$x1 + 0.15}] 0.385 [expr {$x2 - 0.15}] 0.555
    } else {
        rect psd $x1 0.3 $x2 0.64
        rect psc [expr {$x1 + 0.15}] 0.385 [expr {$x2 - 0.15}] 0.555
    }
    rect locali $x1 0.3 $x2 0.64
    rect viali [expr {$x1 + 0.15}] 0.385 [expr {$x2 - 0.15}] 0.555
    rect metal1 $x1 0.33 $x2 0.61
}

proc row_cell {name units} {
    global track_pitch track_height column_width device_y cells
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
            box values [grid [expr {$ox + $bx1}]] [grid [expr {$oy + $by1}]] \
                [grid [expr {$ox + $bx1}]] [grid [expr {$oy + $by1}]]
            getcell [dict get $shape cell]
            set strips [dict get $shape strips]
            set gates [dict get $shape gates]
            set top [expr {max($top, $oy + $by2)}]
            if {$nf == 1} {
                lassign [lindex $strips 0] sx sy1 sy2
                rect metal1 [expr {$left - 0.1}] [expr {$oy + $sy1}] [expr {$ox + $sx}] [expr {$oy + $sy2}]
                lappend columns [list $left [expr {$oy + ($sy1 + $sy2) / 2}] $source]
                lassign [lindex $strips 1] sx sy1 sy2
                rect metal1 [expr {$ox + $sx}] [expr {$oy + $sy1}] [expr {$right + 0.1}] [expr {$oy + $sy2}]
                lappend columns [list $right [expr {$oy + ($sy1 + $sy2) / 2}] $drain]
                lassign [lindex $gates 0] gx1 gy1 gx2 gy2
                lappend columns [list [expr {$ox + ($gx1 + $gx2) / 2}] [expr {$oy + ($gy1 + $gy2) / 2}] $gate]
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
                rect metal2 [expr {$left - 0.16}] [expr {$ys - 0.16}] [expr {$last_even + 0.16}] [expr {$ys + 0.16}]
                via1 $left $ys
                lappend columns [list $left $ys $source]
                rect metal2 [expr {$first_odd - 0.16}] [expr {$yd - 0.16}] [expr {$right + 0.16}] [expr {$yd + 0.16}]
                via1 $right $yd
                lappend columns [list $right $yd $drain]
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
                lappend columns [list [expr {$ox + ($gx1 + $gx2) / 2}] [expr {$oy + ($gy1 + $gy2) / 2}] $gate]
            }
            set x [expr {$right + 0.4}]
        }
        set end [expr {$x - 0.2}]
        tap $group $start $end
        if {$group eq "p"} { lappend wells [list [expr {$start - 0.3}] [expr {$end + 0.3}]] }
        set x [expr {$x + 2.0}]
    }
    set width [expr {$x - 1.7}]

    # tracks in order of first use, supplies last
    set nets {}
    foreach column $columns {
        set net [lindex $column 2]
        if {$net ni {vdd vss} && $net ni $nets} { lappend nets $net }
    }
    lappend nets vdd vss
    set base [expr {$top + 0.9}]
    set tracks {}
    set index 0
    foreach net $nets {
        set y [expr {$base + $index * $track_pitch}]
        dict set tracks $net $y
        rect metal2 0 [expr {$y - $track_height / 2}] $width [expr {$y + $track_height / 2}]
        incr index
    }
    foreach column $columns {
        lassign $column cx cy net
        set y [dict get $tracks $net]
        rect metal1 [expr {$cx - $column_width / 2}] $cy [expr {$cx + $column_width / 2}] $y
        via1 $cx $y
    }
    set height [expr {$base + $index * $track_pitch}]
    if {[info exists wells]} {
        foreach well $wells {
            rect nwell [lindex $well 0] 0 [lindex $well 1] [expr {$top + 0.3}]
        }
    }
    save $name
    set cells($name) [dict create width $width height $height tracks $tracks]
    return $name
}

# Ports of a subcircuit cell, labelled on their tracks at the left edge
proc label_ports {name} {
    global cells ports
    load $name
    set tracks [dict get $cells($name) tracks]
    set index 1
    foreach port $ports($name) {
        set y [dict get $tracks $port]
        box values 0 [grid [expr {$y - 0.1}]] [grid 0.2] [grid [expr {$y + 0.1}]]
        label $port c metal2
        port make $index
        incr index
    }
    save $name
}

proc subcircuit_cell {name} {
    row_cell $name [units [cell_devices $name]]
    label_ports $name
}
