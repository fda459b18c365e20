# Comparator input filter layout
#
# Two equal RC low-passes, one a side, drawn as one block: the two resistors in
# a row, the channel, and the two capacitors beyond its end. Both sides are
# drawn alike, so that their poles match.

set root [pwd]
set layout_dir $root/build/layout/cmpfilter
source $root/layout/blocks.tcl

# name     type  w  l  segments  ends
set cmpfilter_resistors {
    Rfiltp   rppd  1  9  2         INP  OUTP
    Rfiltm   rppd  1  9  2         INM  OUTM
}
# name     top   bottom  size
set cmpfilter_caps {
    Cfiltp   OUTP  AVSS  {w 54 l 54}
    Cfiltm   OUTM  AVSS  {w 54 l 54}
}
set cmpfilter_ports {INP INM OUTP OUTM AVSS}

draw_block cmpfilter {} {} $cmpfilter_resistors $cmpfilter_caps $cmpfilter_ports
gds write $layout_dir/cmpfilter.gds
puts "layout: finished, [join [lmap value $::fixed(cmpfilter) {format %.1f $value}]] um"
quit -noprompt
