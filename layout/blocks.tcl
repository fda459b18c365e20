# Drawing procedures shared by the layout scripts: geometry, kit device cells,
# rows of transistors, channels of trunks and blocks.
#
# The caller sets root (the project) and layout_dir (its build folder) and sources this file.

set magdir $layout_dir/mag
file mkdir $magdir
cd $magdir

# start from no cells, since load would read back the last run's
foreach file [glob -nocomplain *.mag] {file delete $file}
crashbackups stop
drc off
box values 0 0 0 0


# Geometry helpers

proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.36}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# A via with landing pads on both metals, long along y for the end enclosure
proc cut {layer x y} {
    set level [string index $layer end]
    rect m$level [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m[expr {$level + 1}] [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc topvia {x y} {
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Stack vias from metal $from up to metal $to, with pads big enough for the minimum area
proc stack {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [expr {$x - 0.25}] [expr {$y - 0.18}] [expr {$x + 0.25}] [expr {$y + 0.18}]
    }
    for {set level $from} {$level < $to} {incr level} {
        cut via$level $x $y
    }
}

proc port_label {name layer x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
    port make
}

# Kit device cells, with their labels read back from the written cell

proc device_cell {generator args} {
    set key [list $generator {*}$args]
    if {[info exists ::made($key)]} {return $::made($key)}

    # draw each device cell once, since a second call would draw over it
    box values 0 0 0 0
    set cell [magic::gencell_makecell sg13g2::$generator {*}$args]
    set ::made($key) $cell
    if {![info exists ::fixed($cell)]} {
        writeall force $cell
        set file [open $cell.mag]
        set ::labels($cell) {}
        set layer ""
        set xs {}
        set ys {}
        set unit 0.01
        foreach line [split [read $file] \n] {
            if {[lindex $line 0] eq "magscale"} {
                set unit [expr {0.01 * [lindex $line 1] / [lindex $line 2]}]
            } elseif {[lindex $line 0] eq "<<"} {
                set layer [lindex $line 1]
            } elseif {[lindex $line 0] eq "rect" && $layer ne "checkpaint"} {
                lappend xs [lindex $line 1] [lindex $line 3]
                lappend ys [lindex $line 2] [lindex $line 4]
            } elseif {[lindex $line 0] eq "rlabel"} {
                lassign $line - - x1 y1 x2 y2 - name
                lappend ::labels($cell) $name [expr {($x1 + $x2) * $unit / 2.0}] [expr {($y1 + $y2) * $unit / 2.0}]
            } elseif {[lrange $line 0 1] eq "string FIXED_BBOX"} {
                set fixed [lrange $line 2 5]
            }
        }
        close $file
        if {![info exists fixed]} {
            set fixed [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        }
        set ::fixed($cell) [lmap value $fixed {expr {$value * $unit}}]
    }
    return $cell
}

proc label_at {cell name} {
    foreach {label x y} $::labels($cell) {
        if {$label eq $name} {return [list $x $y]}
    }
    error "no label $name in $cell"
}

# Place a cell so that its own origin lands on x y
proc place {cell x y} {
    lassign $::fixed($cell) x1 y1
    box values [g [expr {$x + $x1}]]um [g [expr {$y + $y1}]]um [g [expr {$x + $x1}]]um [g [expr {$y + $y1}]]um
    getcell $cell
}

# Rows of transistors
#
# A row is drawn left to right. Each transistor has its source and drain
# columns brought down on Metal2 to two Metal3 straps under the row, and its
# gate brought up on Metal1 to a Metal2 bar over the row. Every terminal ends
# on a stub point, which the channel joins to its net's trunk. Stubs of the
# row under a channel run on Metal4 and those of the row over it on Metal2, so
# the two never meet.

set mos_pitch 0.8
set stubs {}

proc row_begin {y height side} {
    set ::row_side $side
    set ::row_y $y
    set ::row_half $height
    set ::row_via [expr {$y - $height - 0.45}]
    set ::row_drain [expr {$::row_via - 0.6}]
    set ::row_source [expr {$::row_via - 1.2}]
    set ::row_gate [expr {$y + $height + 0.7}]
}

proc mos {type w l ng x drain gate source} {
    set finger [expr {double($w) / $ng}]
    set options [list w [g $finger] l $l nf $ng guard 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    if {$ng > 1} {lappend options conn_gates 1}
    set cell [device_cell sg13_lv_$type {*}$options]
    set names [expr {$ng == 1 ? {D S G} : {D0 S1 G}}]
    lassign [label_at $cell [lindex $names 0]] first center
    lassign [label_at $cell [lindex $names 1]] second -
    lassign [label_at $cell G] gate_x gate_y
    set pitch [expr {$second - $first}]
    set dx [expr {$x - $first}]
    set dy [expr {$::row_y - $center}]
    place $cell $dx $dy
    set half [expr {max($finger / 2.0, 0.15)}]
    if {$half > $::row_half} {error "$type w=$w ng=$ng is taller than its row"}

    # bring the columns down to the straps
    for {set k 0} {$k <= $ng} {incr k} {
        set column [expr {$x + $k * $pitch}]
        vwire m1 $column [expr {$::row_y - 0.1}] $::row_via 0.2
        cut via1 $column $::row_via
        set strap [expr {$k % 2 ? $::row_source : $::row_drain}]
        vwire m2 $column $::row_via $strap 0.2
        cut via2 $column $strap
    }
    set last [expr {$x + $ng * $pitch}]
    set drain_last [expr {$x + 2 * ($ng / 2) * $pitch}]
    set source_last [expr {$x + (2 * (($ng - 1) / 2) + 1) * $pitch}]
    hwire m3 $::row_drain [expr {$x - 0.3}] $drain_last
    hwire m3 $::row_source [expr {$x + $pitch}] [expr {$source_last + 0.3}]

    # bring the gate up to its bar
    set gate_x [expr {$gate_x + $dx}]
    set gate_y [expr {$gate_y + $dy}]
    set stub [expr {$last + 0.6}]
    vwire m1 $gate_x [expr {$gate_y + 0.1}] $::row_gate 0.2
    cut via1 $gate_x $::row_gate
    hwire m2 $::row_gate $gate_x $stub

    # leave stub points, on Metal4 under the channel and on Metal2 over it
    if {$::row_side eq "lower"} {
        stack $stub $::row_gate 2 4
        cut via3 $x $::row_drain
        cut via3 [expr {$x + $pitch}] $::row_source
        set layer m4
    } else {
        set layer m2
    }
    lappend ::stubs [list $drain $x $::row_drain $layer] \
        [list $source [expr {$x + $pitch}] $::row_source $layer] [list $gate $stub $::row_gate $layer]
    return [expr {$stub + $::mos_pitch}]
}

# Substrate and well ties along a row, each with its own stub point
proc ptap_strip {x1 x2 y net} {
    box values [g $x1]um [g [expr {$y - 0.15}]]um [g $x2]um [g [expr {$y + 0.15}]]um
    sg13g2::subconn_draw
    set x [expr {$x1 + 0.15}]
    stack $x $y 1 4
    lappend ::stubs [list $net $x $y m4]
}

proc ntap_strip {x1 x2 y net} {
    rect nsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.13}] [expr {$x2 + 0.05}] [expr {$y + 0.13}]
    set x [expr {$x1 + 0.15}]
    stack $x $y 1 2
    lappend ::stubs [list $net $x $y m2]
}

# Channel of trunks, one a net, joined to the stub points; port trunks run on to the edge.
# A shield slot only keeps its place in the channel, and the caller draws its trunk.
proc channel {bottom nets edge ports {trunk_layer m3}} {
    set y [expr {$bottom + 0.5}]
    set level [string index $trunk_layer end]
    foreach net $nets {
        if {[string match shield:* $net]} {
            set ::trunk($net) $y
            set y [expr {$y + 0.6}]
            continue
        }
        set xs {}
        foreach stub $::stubs {
            lassign $stub name x from layer
            if {$name ne $net} continue
            vwire $layer $x $from $y 0.26
            cut via[expr {min($level, [string index $layer end])}] $x $y
            lappend xs $x
        }
        if {$net in $ports} {lappend xs $edge}
        if {[llength $xs] == 0} {error "net $net has no stub"}
        hwire $trunk_layer $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        set ::trunk($net) $y
        set ::trunk_end($net) [tcl::mathfunc::max {*}$xs]
        set y [expr {$y + 0.6}]
    }
    set ::stubs {}
    return [expr {$y - 0.1}]
}

# Blocks
#
# A block has an NMOS row with substrate ties under it, a channel, and a PMOS
# row with one well for each body net, followed by its resistors. Its
# capacitors sit to the right of the channel. Every net has a trunk in the
# channel, and the trunks of the ports end on the block's left edge.

proc row_height {table stride} {
    set half 0.15
    for {set k 0} {$k < [llength $table]} {incr k $stride} {
        lassign [lrange $table $k end] - w - ng
        set half [expr {max($half, double($w) / $ng / 2.0)}]
    }
    return $half
}

proc draw_block {cell nmos pmos resistors caps ports} {
    puts "layout: drawing $cell"
    load $cell
    set start 1.5
    set nets {}
    foreach {name w l ng d gate s} $nmos {lappend nets $d $gate $s}
    foreach {name w l ng d gate s body} $pmos {lappend nets $d $gate $s $body}
    foreach {name type w l nx a b} $resistors {lappend nets $a $b}
    foreach {name top bottom size} $caps {lappend nets $top $bottom}
    if {$ports eq "*"} {set ports [lsort -unique $nets]}
    set nets [lsort -unique [concat $nets $ports AVSS]]
    if {[info exists ::channel_order($cell)]} {
        set nets [lsort -command [list by_order $::channel_order($cell)] $nets]
    }

    # draw the NMOS row and its substrate ties
    set x $start
    row_begin 4.0 [row_height $nmos 7] lower
    foreach {name w l ng d gate s} $nmos {
        set x [mos nmos $w $l $ng $x $d $gate $s]
    }
    ptap_strip [expr {$start - 1.0}] $x [expr {$::row_source - 0.8}] AVSS
    set channel_bottom [expr {$::row_gate + 0.5}]
    set right $x

    # draw the PMOS row, one well for each body net, then the resistors
    set channel_height [expr {[llength $nets] * 0.6 + 0.6}]
    set half [row_height $pmos 8]
    row_begin [expr {$channel_bottom + $channel_height + 1.8 + 0.45 + $half}] $half upper
    set x $start
    set well_start $x
    set well_net ""
    foreach {name w l ng d gate s body} [concat $pmos {end - - - - - - -}] {
        if {$body ne $well_net} {
            if {$well_net ne ""} {
                set tie_y [expr {$::row_gate + 0.7}]
                ntap_strip [expr {$well_start - 1.0}] [expr {$x - 0.6}] $tie_y $well_net
                rect nwell [expr {$well_start - 1.4}] [expr {$::row_y - $half - 0.4}] \
                    [expr {$x - 0.2}] [expr {$tie_y + 0.5}]
                set x [expr {$x + 4.0}]
            }
            set well_start $x
            set well_net $body
        }
        if {$name eq "end"} break
        set x [mos pmos $w $l $ng $x $d $gate $s]
    }
    foreach {name type w l segments a b} $resistors {
        if {$segments % 2} {error "$name needs an even number of segments to end at the bottom twice"}
        set res [device_cell $type w $w l [g [expr {double($l) / $segments}]] nx 1 bar 0 guard 0]
        lassign [label_at $res R1] x1 y1
        lassign [label_at $res R2] - y2
        if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
        set pitch [expr {$w + 1.0}]
        set dy [expr {$::row_source - $y1}]
        set top [expr {$y2 + $dy}]

        # join straight segments in series, alternately at the top and the bottom
        for {set k 0} {$k < $segments} {incr k} {
            set column [expr {$x + 0.5 + $k * $pitch}]
            place $res [expr {$column - $x1}] $dy
            if {$k % 2 == 0} {
                hwire m2 $top $column [expr {$column + $pitch}]
            } elseif {$k < $segments - 1} {
                hwire m2 $::row_source $column [expr {$column + $pitch}]
            }
        }
        lappend ::stubs [list $a [expr {$x + 0.5}] $::row_source m2] [list $b $column $::row_source m2]
        set x [expr {$column + 2.0}]
    }
    set right [expr {max($right, $x)}]

    # lay the channel between the rows, with the capacitors beyond its end
    set channel_top [channel $channel_bottom $nets 0.0 $ports]
    set plate_left [expr {$right + 3.0}]
    foreach {name top bottom size} $caps {
        set plate_left [expr {[side_cap $size $top $bottom $plate_left [expr {($channel_bottom + $channel_top) / 2.0}]] + 4.0}]
    }

    # label the ports on the trunk ends
    foreach net $ports {
        port_label $net m3 0.1 $::trunk($net)
    }
    keep_ports $cell $ports
    finish_cell $cell
}

# Split a matched pair into parts interleaved as ABBA, so both share one centroid
proc common_centroid {first second w l ng parts first_drain first_gate second_drain second_gate source {body -}} {
    set part_w [expr {double($w) / $parts}]
    set part_ng [expr {$ng / $parts}]
    if {$ng % $parts} {error "$first and $second: $ng fingers do not split into $parts parts"}
    set rows {}
    for {set k 0} {$k < $parts} {incr k} {
        set order [expr {$k % 2 ? {second first} : {first second}}]
        foreach which $order {
            set name [expr {$which eq "first" ? $first : $second}]
            set drain [expr {$which eq "first" ? $first_drain : $second_drain}]
            set gate [expr {$which eq "first" ? $first_gate : $second_gate}]
            lappend rows ${name}_$k $part_w $l $part_ng $drain $gate $source
            if {$body ne "-"} {lappend rows $body}
        }
    }
    return $rows
}

# Sort nets by a given order, the rest after them by name
proc by_order {order first second} {
    set a [lsearch $order $first]
    set b [lsearch $order $second]
    if {$a < 0} {set a [llength $order]}
    if {$b < 0} {set b [llength $order]}
    if {$a != $b} {return [expr {$a - $b}]}
    return [string compare $first $second]
}

# A capacitor beside a channel, its bottom plate on a stacked via and its top plate on a TopVia1 island
proc side_cap {size top bottom plate_left centre_y} {
    set cell [device_cell cap_cmim {*}$size]
    lassign $::fixed($cell) x1 y1 x2 y2
    set cap_x [expr {$plate_left - $x1}]
    place $cell $cap_x $centre_y
    set bottom_x [expr {$plate_left + 0.3}]
    hwire m3 $::trunk($bottom) $::trunk_end($bottom) $bottom_x
    stack $bottom_x $::trunk($bottom) 3 5
    set top_x [expr {$plate_left - 2.0}]
    hwire m3 $::trunk($top) $::trunk_end($top) $top_x
    stack $top_x $::trunk($top) 3 5
    topvia $top_x $::trunk($top)
    hwire m6 $::trunk($top) $top_x $cap_x 1.64
    set ::trunk_end($top) $top_x
    set ::trunk_end($bottom) $bottom_x
    return [expr {$plate_left + $x2 - $x1}]
}

# Keep a drawn cell's box, so that place puts its lower left corner where asked
proc finish_cell {name} {
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    set ::fixed($name) [list $x1 $y1 $x2 $y2]
    property FIXED_BBOX [join $::fixed($name)]
    save $name
}

# Record the trunks that a cell brings to its edge
proc keep_ports {name ports} {
    set ::ports($name) {}
    foreach net $ports {
        lappend ::ports($name) $net $::trunk($net)
    }
}
