# Integrator core layout

set root [pwd]
set magdir $root/build/layout/mag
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

# Bootstrapped switch

# name      w     l     ng  drain   gate   source
set sw_boot_nmos {
    Mmain     8     0.13  4   A       GATE   B
    Mtrack    0.15  0.5   1   REF     GATE   BOTTOM
    Mbottom   4     0.13  2   BOTTOM  OFF    AVSS
    Mkick     0.3   0.13  1   PGATE   EN     BOTTOM
    Mfollow   0.5   0.13  1   PGATE   GATE   BOTTOM
    Mcascode  2     0.13  1   GATE    AVDD   ON
    Mpulldown 0.6   0.13  1   ON      OFF    AVSS
    Minvn     0.15  0.5   1   OFF     EN     AVSS
}
# name      w     l     ng  drain   gate   source  well
set sw_boot_pmos {
    Mcharge   1     0.13  1   TOP     GATE   AVDD    TOP
    Mboost    1.5   0.13  1   GATE    PGATE  TOP     TOP
    Mrelease  0.3   0.3   1   PGATE   ON     AVDD    AVDD
    Mpullup   1     0.13  1   ON      OFF    AVDD    AVDD
    Minvp     0.3   0.25  1   OFF     EN     AVDD    AVDD
}
# name   top  bottom  size
set sw_boot_caps {
    Cboot  TOP  BOTTOM  {w 14 l 14}
}
set sw_boot_ports {A B EN AVDD AVSS REF}

# Common-mode feedback amplifier

# name      w     l     ng  drain   gate    source
set cmfb_nmos {
    Mbiasn    1     2     1   BIASN   BIASN   AVSS
    Mtail     2     2     1   TAIL    BIASN   AVSS
    Msense    2     2     1   VCMFB   SENSE   TAIL
    Mref      2     2     1   MIRROR  VCM     TAIL
}
# name      w     l     ng  drain   gate    source  well
set cmfb_pmos {
    Mbiasp    8     1     2   IBP     IBP     AVDD    AVDD
    Mfeed     4     2     1   BIASN   IBP     AVDD    AVDD
    Mdiode    2     0.5   1   VCMFB   VCMFB   AVDD    AVDD
    Mdummy    2     0.5   1   MIRROR  MIRROR  AVDD    AVDD
}
# name      type   w    l     segments  ends
set cmfb_resistors {
    Rsensep   rhigh  0.5  150   10        OUTP  SENSE
    Rsensem   rhigh  0.5  150   10        OUTM  SENSE
}
# name      top    bottom  size
set cmfb_caps {
    Cbypassp  SENSE  OUTP  {w 11.5 l 11.5}
    Cbypassm  SENSE  OUTM  {w 11.5 l 11.5}
}
set cmfb_ports {OUTP OUTM VCM VCMFB IBP AVDD AVSS}

# Operational amplifier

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

# input pair:  w    l    ng  parts
set ota_input_pair {256 0.5  64  4}
set ota_aux_pair   {4   2    2   2}

# The amplifier is drawn as two blocks, its first stage with the cascode
# bias and its second stage with the bias mirrors, the power-down detector and
# the compensation. They meet through the spine on STAGEP and STAGEM.

# first stage
# name          w     l     ng  drain      gate     source
set ota_first_nmos [concat {
    Msinkp        200   2     50  FOLDP      IBN      AVSS
    Mcascnp       18    0.5   6   STAGEP     CASCN    FOLDP
    Mauxtail      16    2     4   AUXTAIL    IBN      AVSS
} [common_centroid Mauxp Mauxm {*}$ota_aux_pair TOPP AUXP TOPM AUXM AUXTAIL] {
    Mcascnm       18    0.5   6   STAGEM     CASCN    FOLDM
    Msinkm        200   2     50  FOLDM      IBN      AVSS
    Mcascnbottom  4     2     1   REFN       REFN     AVSS
    Mcascnref     3     0.5   1   CASCN      CASCN    REFN
    Mcascpfeed    2     2     1   CASCP      IBN      AVSS
}]
# name          w     l     ng  drain         gate     source        well
set ota_first_pmos [concat {
    Mtail         180   1     45  TAIL          IBP      AVDD          AVDD
    Mcascnfeed    2     1     1   CASCN         IBP      AVDD          AVDD
    Mloadfixp     4     1     1   TOPP          IBP      AVDD          AVDD
    Mloadcmp      10    0.5   2   TOPP          VCMFB    AVDD          AVDD
    Mcascpp       18    0.5   6   STAGEP        CASCP    TOPP          AVDD
} [common_centroid Minp Minm {*}$ota_input_pair FOLDP INP FOLDM INM TAIL TAIL] {
    Mcascpm       18    0.5   6   STAGEM        CASCP    TOPM          AVDD
    Mloadcmm      10    0.5   2   TOPM          VCMFB    AVDD          AVDD
    Mloadfixm     4     1     1   TOPM          IBP      AVDD          AVDD
    Mcascpref     1.5   0.5   1   REFP          REFP     AVDD          AVDD
}]
# name      type   w    l    segments  ends
set ota_first_resistors {
    Rcascp    rppd   0.5  340  20        REFP   CASCP
}
set ota_first_ports {INP INM AUXP AUXM VCMFB IBP IBN AVDD AVSS STAGEP STAGEM}

# second stage
# name          w     l     ng  drain      gate     source
set ota_second_nmos {
    Mbiasn        16    2     4   IBN        IBN      AVSS
    Msecondp      112   2     28  OUTP       IBN      AVSS
    Msecondm      112   2     28  OUTM       IBN      AVSS
    Minvertn      0.5   2     1   ABSENT     PRESENT  AVSS
}
# name          w     l     ng  drain         gate     source        well
set ota_second_pmos {
    Mbiasp        8     1     2   IBP           IBP      AVDD          AVDD
    Moutp         64    0.5   16  OUTP          STAGEP   SECONDSOURCE  AVDD
    Moutm         64    0.5   16  OUTM          STAGEM   SECONDSOURCE  AVDD
    Mheader       80    0.25  16  SECONDSOURCE  ABSENT   AVDD          AVDD
    Mdetect       8     1     2   PRESENT       IBP      AVDD          AVDD
    Minvertp      0.5   0.5   1   ABSENT        PRESENT  AVDD          AVDD
    Mrelease      1     0.5   1   VCMFB         PRESENT  AVDD          AVDD
}
# name      type   w    l    segments  ends
set ota_second_resistors {
    Rzerop    rppd   1    6    2         ZEROP  OUTP
    Rzerom    rppd   1    6    2         ZEROM  OUTM
    Rdetect   rhigh  0.5  150  10        PRESENT AVSS
}
# name      top     bottom  size
set ota_second_caps {
    Cmillerp  STAGEP  ZEROP   {w 57.7 l 57.7}
    Cmillerm  STAGEM  ZEROM   {w 57.7 l 57.7}
}
set ota_second_ports {OUTP OUTM VCMFB IBP IBN AVDD AVSS STAGEP STAGEM}

# Capacitor array
#
# The six DAC and integrating units sit in the middle, point-symmetric about
# the array centre, and the storage units and dummies make the ring. Every
# unit is drawn the same way up, with its bottom plate tab and its top plate
# via both below it, in the channel that runs out to the array's right edge.

set unit_cap {w 57.7 l 57.7}
set unit_gap 4.0
# top row first: name top_plate bottom_plate
set cap_rows {
    {dummy AVSS AVSS}  {cs1_p CSP AVSS}  {dummy AVSS AVSS}  {cs2_p CSP AVSS}  {dummy AVSS AVSS}
    {cs3_p CSP AVSS}   {c1 N1 AVSS}      {c2 N2 R2}         {cintp SP OM}     {dummy AVSS AVSS}
    {dummy AVSS AVSS}  {cintm SM OP}     {c4 N4 R4}         {c3 N3 AVSS}      {cs3_m CSM AVSS}
    {dummy AVSS AVSS}  {cs2_m CSM AVSS}  {dummy AVSS AVSS}  {cs1_m CSM AVSS}  {dummy AVSS AVSS}
}
set cap_columns 5
# trunk order in each channel, bottom first, so that every charge-sharing node lies between quiet ones
# and no right plate lies beside an output
set cap_channel_order {OM OP SP SM R2 R4 AVSS N1 N3 shield:N1 shield:N3 N2 N4 CSP CSM}

proc by_order {order first second} {
    set a [lsearch $order $first]
    set b [lsearch $order $second]
    if {$a < 0} {set a [llength $order]}
    if {$b < 0} {set b [llength $order]}
    if {$a != $b} {return [expr {$a - $b}]}
    return [string compare $first $second]
}
# trunks that are drawn as long as their partner's, so each pair sees the same wire
set cap_matched {N1 N2 N4 N3}
# trunks that run the whole row, so both storage nodes lie beside their sharing nodes alike
set cap_full_span {CSP CSM}
# AVSS trunks between the nodes of each charge-sharing pair. N1 floats while C2 is reset, so any
# capacitance from N1 to N2 lowers every bit cycle's ratio by about its own share of C1 plus C2.
set cap_shields {N1 shield:N1 N3 shield:N3}

proc draw_cap_array {} {
    puts "layout: drawing the capacitor array"
    load cap_array
    set cell [device_cell cap_cmim {*}$::unit_cap]
    lassign $::fixed($cell) x1 y1 x2 y2
    set plate [expr {$x2 - $x1}]
    set pitch_x [expr {$plate + $::unit_gap}]
    set rows [expr {[llength $::cap_rows] / $::cap_columns}]
    set right [expr {$::cap_columns * $pitch_x}]
    set ::cap_ports {}

    set y 0.0
    for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
        set units [lrange $::cap_rows [expr {$row * $::cap_columns}] [expr {($row + 1) * $::cap_columns - 1}]]
        set nets {}
        foreach unit $units {
            lappend nets [lindex $unit 1] [lindex $unit 2]
        }
        set nets [lsort -unique $nets]
        foreach {net shield} $::cap_shields {
            if {$net in $nets} {lappend nets $shield}
        }
        set nets [lsort -command [list by_order $::cap_channel_order] $nets]

        # place the row over its channel
        set channel_height [expr {[llength $nets] * 0.6 + 0.6}]
        set centre_y [expr {$y + $channel_height + 5.5 - $y1}]
        set column 0
        foreach unit $units {
            lassign $unit name top bottom
            set centre_x [expr {$column * $pitch_x + $::unit_gap / 2.0 - $x1}]
            place $cell $centre_x $centre_y
            set plate_bottom [expr {$centre_y + $y1}]

            # bring the bottom plate out on a tab
            set tab_x [expr {$centre_x + 20.0}]
            rect m5 [expr {$tab_x - 1.0}] $plate_bottom [expr {$tab_x + 1.0}] [expr {$plate_bottom - 2.5}]
            set tab_y [expr {$plate_bottom - 2.2}]
            cut via4 $tab_x $tab_y
            lappend ::stubs [list $bottom $tab_x $tab_y m4]

            # bring the top plate down to its own Metal5 island
            set via_x [expr {$centre_x - 20.0}]
            set via_y [expr {$plate_bottom - 3.6}]
            vwire m6 $via_x [expr {$plate_bottom + 1.5}] $via_y 1.64
            topvia $via_x $via_y
            cut via4 $via_x $via_y
            lappend ::stubs [list $top $via_x $via_y m4]
            lappend ::unit_x($name) $via_x
            incr column
        }
        # keep the ground stubs, which the shields tie to where they cross
        set grounds {}
        foreach stub $::stubs {
            if {[lindex $stub 0] eq "AVSS"} {lappend grounds [lindex $stub 1]}
        }
        set ports [lsearch -all -inline -not -glob $nets shield:*]
        channel $y $nets $right $ports m5
        foreach net $::cap_full_span {
            if {$net in $nets} {
                hwire m5 $::trunk($net) 0.5 $right
            }
        }
        foreach {long short} $::cap_matched {
            if {$long in $nets && $short in $nets} {
                set start [lindex $::unit_x([dict get {N1 c1 N2 c2 N3 c3 N4 c4} $long]) 0]
                hwire m5 $::trunk($short) [expr {$start - 0.15}] $right
            }
        }

        # draw each shield over its pair's span, tied to every ground stub that crosses it
        foreach {net shield} $::cap_shields {
            if {$shield ni $nets} continue
            if {$::trunk(AVSS) > $::trunk($shield)} {error "$shield lies under the AVSS trunk"}
            set pair [dict get {N1 {c1 c2} N3 {c3 c4}} $net]
            set start [tcl::mathfunc::min {*}[lmap unit $pair {lindex $::unit_x($unit) 0}]]
            hwire m5 $::trunk($shield) [expr {$start - 0.15}] $right
            set tied 0
            foreach x $grounds {
                if {$x > $start} {
                    cut via4 $x $::trunk($shield)
                    incr tied
                }
            }
            if {$tied == 0} {error "$shield crosses no ground stub"}
        }
        foreach net $ports {
            lappend ::cap_ports $net $::trunk($net)
            port_label $net m5 [expr {$right - 0.1}] $::trunk($net)
        }
        set y [expr {$centre_y - $y1 + 1.0}]
    }
    finish_cell cap_array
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

# Plain NMOS switches and the autozero capacitors

# name     w     l     ng  drain  gate   source
set switch_nmos {
    Mpk1_p   0.3   0.5   1   N1     PARK   AVSS
    Mpk2_p   0.3   0.5   1   N2     PARK   AVSS
    Mrv_p    2     0.13  1   R2     S_RV   VCMI
    Mis_p    4     0.13  1   R2     S_IS   SP
    Mix_p    4     0.13  1   R2     S_IX   SM
    Msz_p    2     0.13  1   SP     S_SZ   VCMI
    Mpko_p   0.3   0.5   1   OM     PARK   AVSS
    Mpka_p   0.3   0.5   1   CAP    PARK   AVSS
    Mpks_p   0.3   0.5   1   CSP    PARK   AVSS
    Mpk1_m   0.3   0.5   1   N3     PARK   AVSS
    Mpk2_m   0.3   0.5   1   N4     PARK   AVSS
    Mrv_m    2     0.13  1   R4     S_RV   VCMI
    Mis_m    4     0.13  1   R4     S_IS   SM
    Mix_m    4     0.13  1   R4     S_IX   SP
    Msz_m    2     0.13  1   SM     S_SZ   VCMI
    Mpko_m   0.3   0.5   1   OP     PARK   AVSS
    Mpka_m   0.3   0.5   1   CAM    PARK   AVSS
    Mpks_m   0.3   0.5   1   CSM    PARK   AVSS
}
# trunk order, bottom first, with quiet trunks between the charge-sharing nodes and the outputs away from the right plates
set channel_order(switches) {AVSS N1 CSP N2 VCMI N3 CSM N4 PARK R2 R4 SM SP S_IS S_IX S_RV S_SZ CAM CAP OM OP}
# name   top  bottom  size
set switch_caps {
    Ca_p   CAP  AVSS  {w 19 l 19}
    Ca_m   CAM  AVSS  {w 19 l 19}
}

# Integrator core
#
# The capacitor array sits on the left with the amplifier under it and some
# switches over it, all mirrored. The other blocks are stacked in a column on
# the right. Each block brings its nets out on Metal3 trunks at the edge that
# faces the spine, a row of vertical Metal4 trunks, one a net, between the
# array and the right column.

set integrator_ports {VINP VINM VREFP VREFM VCM VCMI S_SMP S_RV S_CM S_SH S_IS S_IX S_SZ S_OV S_OO
    S_AZ S_AS S_AC PARK IBP_OTA IBN_OTA IBP_CMFB OUTP OUTM FBP FBM AVDD AVSS}

# instance  A      B      EN     REF
set boot_switches {
    xsref_p   VREFP  N1     S_SMP  VREFP
    xssh_p    N2     N1     S_SH   VCM
    xdmb1_p   VCM    N1     AVSS   VCM
    xdma1_p   N1     VCM    AVSS   N1
    xsin_p    VINP   N2     S_SMP  VINP
    xscm_p    VCM    N2     S_CM   VCM
    xdmb2_p   VCM    N2     AVSS   VCM
    xsoo_p    FBM    OM     S_OO   FBM
    xsov_p    VCM    OM     S_OV   VCM
    xsoa_p    FBM    CAP    S_AZ   FBM
    xsaa_p    CAP    GAP    S_AZ   VCM
    xsas_p    CSP    GAP    S_AS   VCM
    xsac_p    CAP    CSP    S_AC   VCM
    xsref_m   VREFM  N3     S_SMP  VREFM
    xssh_m    N4     N3     S_SH   VCM
    xdmb1_m   VCM    N3     AVSS   VCM
    xdma1_m   N3     VCM    AVSS   N3
    xsin_m    VINM   N4     S_SMP  VINM
    xscm_m    VCM    N4     S_CM   VCM
    xdmb2_m   VCM    N4     AVSS   VCM
    xsoo_m    FBP    OP     S_OO   FBP
    xsov_m    VCM    OP     S_OV   VCM
    xsoa_m    FBP    CAM    S_AZ   FBP
    xsaa_m    CAM    GAM    S_AZ   VCM
    xsas_m    CSM    GAM    S_AS   VCM
    xsac_m    CAM    CSM    S_AC   VCM
}
set block_gap 1.5
# spine trunks drawn alike, so each charge-sharing pair sees the same wire
set spine_matched {N1 N2 N3 N4}
# spine order, left first, with every charge-sharing node between quiet trunks
set spine_order {AVSS N1 shield:N1 N2 shield:N2 VREFP VREFM shield:N3 N3 shield:N4 N4 shield:N4.outer VCM}
# bootstrapped switches in the left column, over the array; none of them is on a charge-sharing node
set left_switches {xsoo_m xsov_m xsoa_m xsaa_m xsas_m xsac_m}

proc draw_integrator {blocks} {
    puts "layout: assembling the integrator core"
    load integrator
    place cap_array 0 0
    lassign $::fixed(cap_array) - - array_right array_top

    # stack the blocks, mirroring those under and over the array so that their ports face the spine
    set links {}
    set column_y(under) 0.0
    set column_y(left) [expr {$array_top + $::block_gap}]
    foreach {cell nets side} $blocks {
        if {$nets eq "-"} {
            set nets [dict keys $::ports($cell)]
        }
        lassign $::fixed($cell) x1 y1 x2 y2
        set height [expr {$y2 - $y1}]
        if {$side eq "under"} {
            set column_y(under) [expr {$column_y(under) - $height - $::block_gap}]
            lappend links [list $cell $nets left $column_y(under)]
        } elseif {$side eq "left"} {
            lappend links [list $cell $nets left $column_y(left)]
            set column_y(left) [expr {$column_y(left) + $height + $::block_gap}]
        }
    }
    set column_y(right) $column_y(under)
    foreach {cell nets side} $blocks {
        if {$side ne "right"} continue
        if {$nets eq "-"} {
            set nets [dict keys $::ports($cell)]
        }
        lassign $::fixed($cell) x1 y1 x2 y2
        lappend links [list $cell $nets right $column_y(right)]
        set column_y(right) [expr {$column_y(right) + ($y2 - $y1) + $::block_gap}]
    }
    set spine_nets {}
    foreach link $links {
        lappend spine_nets {*}[lindex $link 1]
    }
    foreach {net y} $::cap_ports {
        lappend spine_nets $net
    }
    set spine_nets [lsort -unique [concat $spine_nets $::integrator_ports]]
    set slots {}
    foreach slot $::spine_order {
        if {[string match shield:* $slot]} {lappend slots $slot}
    }
    set spine_nets [concat $slots $spine_nets]
    set spine_nets [lsort -command [list by_order $::spine_order] $spine_nets]
    set spine_left [expr {$array_right + 2.0}]
    set spine_right [expr {$spine_left + ([llength $spine_nets] - 1) * 0.6}]
    set ground_lines {}
    set x $spine_left
    foreach net $spine_nets {
        set spine($net) $x
        set reach($net) {}
        set x [expr {$x + 0.6}]
    }

    # join the array to the spine on Metal5
    foreach {net y} $::cap_ports {
        hwire m5 $y $array_right $spine($net)
        cut via4 $spine($net) $y
        lappend reach($net) $y
    }

    # join the blocks to the spine, on Metal3 from the right and on Metal5 from the left, so the two never cross
    foreach link $links {
        lassign $link cell nets side base
        lassign $::fixed($cell) x1 y1 x2 y2
        if {$side eq "right"} {
            set edge [expr {$spine_right + 2.0}]
            place $cell [expr {$edge - 0.4}] [expr {$base - $y1}]
        } else {
            set edge [expr {$spine_left - 2.0}]
            set x [expr {$edge + 0.4 - $x2}]
            box values [g $x]um [g $base]um [g $x]um [g $base]um
            getcell $cell h
        }
        foreach {port y} $::ports($cell) net $nets {
            set y [expr {$y + $base - $y1}]
            if {$side eq "right"} {
                hwire m3 $y $spine($net) $edge
                cut via3 $spine($net) $y
            } else {
                stack [expr {$edge + 0.4}] $y 3 5
                hwire m5 $y $spine($net) [expr {$edge + 0.4}]
                cut via4 $spine($net) $y
            }
            lappend reach($net) $y
            if {$net eq "AVSS" && $side eq "right"} {lappend ground_lines $y}
        }
    }

    # stretch each matched pair and its shields over one span
    foreach {first second} $::spine_matched {
        set both [concat $reach($first) $reach($second)]
        set reach($first) $both
        set reach($second) $both
    }
    foreach slot $spine_nets {
        if {[regexp {^shield:([^.]+)} $slot - net]} {
            set reach($slot) $reach($net)
        }
    }

    # draw the AVSS shields, tied wherever a ground line from the right crosses them
    foreach net $spine_nets {
        if {![string match shield:* $net]} continue
        set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 1.0}]
        set high [tcl::mathfunc::max {*}$reach($net)]
        vwire m4 $spine($net) $low $high 0.3
        set tied 0
        foreach y $ground_lines {
            if {$y > $low && $y < $high} {
                cut via3 $spine($net) $y
                incr tied
            }
        }
        if {$tied == 0} {error "$net crosses no ground line"}
    }

    # draw the spine trunks and label the core's ports
    foreach net $spine_nets {
        if {[string match shield:* $net]} continue
        if {[llength $reach($net)] == 0} {error "spine net $net reaches nothing"}
        set low [expr {[tcl::mathfunc::min {*}$reach($net)] - 1.0}]
        set high [tcl::mathfunc::max {*}$reach($net)]
        vwire m4 $spine($net) $low $high 0.3
        if {$net in $::integrator_ports} {
            port_label $net m4 $spine($net) $low
        }
    }
    finish_cell integrator
}

# Draw the blocks, each also written alone for its own checks
set blocks_dir $root/build/layout/blocks
file mkdir $blocks_dir
draw_block sw_boot $sw_boot_nmos $sw_boot_pmos {} $sw_boot_caps $sw_boot_ports
gds write $blocks_dir/sw_boot.gds
draw_block cmfb $cmfb_nmos $cmfb_pmos $cmfb_resistors $cmfb_caps $cmfb_ports
gds write $blocks_dir/cmfb.gds
draw_block ota_first $ota_first_nmos $ota_first_pmos $ota_first_resistors {} $ota_first_ports
draw_block ota_second $ota_second_nmos $ota_second_pmos $ota_second_resistors $ota_second_caps $ota_second_ports
draw_cap_array
draw_block switches $switch_nmos {} {} $switch_caps *

# Assemble the core
set blocks [list ota_first {SP SM GAP GAM VCMFB IBP_OTA IBN_OTA AVDD AVSS STAGEP STAGEM} under \
    ota_second {OUTP OUTM VCMFB IBP_OTA IBN_OTA AVDD AVSS STAGEP STAGEM} under \
    switches - right cmfb {FBP FBM VCM VCMFB IBP_CMFB AVDD AVSS} right]
foreach {name a b enable ref} $boot_switches {
    set side [expr {$name in $left_switches ? "left" : "right"}]
    lappend blocks sw_boot [list $a $b $enable AVDD AVSS $ref] $side
}
draw_integrator $blocks
gds write $root/build/layout/integrator.gds
puts "layout: finished, [join [lmap value $::fixed(integrator) {format %.1f $value}]] um"
quit -noprompt
