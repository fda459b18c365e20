# Integrator core layout

set root [pwd]
set layout_dir $root/build/layout/integrator
source $root/layout/blocks.tcl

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
    Cbypassp  SENSE  OUTP  {w 14 l 14}
    Cbypassm  SENSE  OUTM  {w 14 l 14}
}
set cmfb_ports {OUTP OUTM VCM VCMFB IBP AVDD AVSS}

# Operational amplifier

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
set blocks_dir $layout_dir/blocks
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
gds write $layout_dir/integrator.gds
puts "layout: finished, [join [lmap value $::fixed(integrator) {format %.1f $value}]] um"
quit -noprompt
