# dc block side and feed width (um), as in spice/portis_arm.sp
set block 10
set feed 3

# half-width of a block out to its guard ring (um)
# the generator draws no block smaller than 7 um, so the size is clamped here as well
set guard [expr {max($block, 7) / 2.0 + 5.6}]

crashbackups stop
drc off
units microns
snap internal

# floorplan (um)
set bus 5.0
set ring 10.6
set pitch 21.2
set xc [expr {$bus + 1.65 + $ring}]
set xd [expr {$xc + $ring + 4.15}]
set spine [expr {$xd + 21.0}]
set half [expr {$pitch + $ring}]
set height [expr {2 * $half}]
set middle [expr {$spine + 18.2}]
set width [expr {2 * $middle}]
set port_y $half

set unit_pitch 1.43
set row_y 3.3
set bypass_y 14.6
set out_y 2.1

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# a cut with both of its metals grown around it, since Magic draws them flush
array set below {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5}
array set above {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6}
proc via {cut x0 y0 x1 y1 {grow 0.06}} {
    global below above
    set top_grow [expr {$cut eq "via5" ? 0.32 : $grow}]
    rect $below($cut) [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    rect $above($cut) [expr {$x0 - $top_grow}] [expr {$y0 - $top_grow}] [expr {$x1 + $top_grow}] [expr {$y1 + $top_grow}]
    rect $cut $x0 $y0 $x1 $y1
}

proc stack {x0 y0 x1 y1 cuts} {
    foreach cut $cuts {via $cut $x0 $y0 $x1 $y1}
}

proc generate {generator args} {
    box values 0 0 0 0
    magic::gencell $generator scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def name x y {orient 0}} {
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc pin {name layer x y {dx 0.3} {dy 0.3}} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# devices
gds readonly true
gds read build/layout/npn13g2_nx10.gds

load portis_core_arm
set cap_def [generate sg13g2::cap_rfcmim w $block l $block tabwidth $feed]
set base_def [generate sg13g2::rppd w 1 l 3.7 bar 0]
set bleed_def [generate sg13g2::rppd w 0.5 l 10 bar 0]
set pmos_def [generate sg13g2::sg13_lv_pmos w 1 l 0.13 nf 1 botc 0]
set bypass_def [generate sg13g2::cap_cmim w 26 l 26]

# arm, drawn on the tx side with the port at y = 0
set rows [list [expr {-$pitch}] 0.0 $pitch]

# rf bus on TopMetal2 over the vss plane
# the plane stays on Metal1 and Metal2, since one reaching TopMetal1 doubles the bus capacitance
rect m7 0 [expr {-$pitch - 2.5}] $bus [expr {$pitch + 2.5}]
rect m1 0 -$half [expr {$xc - $guard + 1.6}] $half
rect m2 0 -$half $bus $half
foreach x {0.6 2.2 3.8} {
    via via1 $x [expr {-$half + 0.6}] [expr {$x + 0.6}] [expr {$half - 0.6}]
}

# pad under the vss label
stack 0.6 -2.4 1.4 -1.6 {via2 via3 via4 via5}

set n 0
foreach y $rows {
    incr n
    place $cap_def xcb$n $xc $y 90
    place npn13G2 xq$n $xd [expr {$y - 2.0}]
    place $base_def xrb$n [expr {$xd + 14.0}] [expr {$y - 7.0}] 90
    place $bleed_def xrc$n [expr {$xd + 10.0}] [expr {$y + 4.5}] 90

    # finger from the bus onto the block's top plate feed
    set edge [expr {$xc - $guard}]
    rect m7 $bus [expr {$y - 2.5}] [expr {$edge + 3.0}] [expr {$y + 2.5}]
    rect via6 [expr {$edge + 0.2}] [expr {$y - 2.0}] [expr {$edge + 2.8}] [expr {$y + 2.0}]

    # collector: Metal5 from the block's bottom plate down to the near end of the bar
    # the bar is fed from this end only, so no collector metal runs beside the emitter rail
    rect m5 [expr {$xc + $guard - 5.6}] [expr {$y - 0.5}] [expr {$xd + 1.26}] [expr {$y + 0.5}]
    rect m1 [expr {$xd - 0.925}] [expr {$y - 0.98}] [expr {$xd + 1.26}] [expr {$y + 0.36}]
    stack [expr {$xd - 0.8}] [expr {$y - 0.2}] [expr {$xd + 1.2}] [expr {$y + 0.3}] {via1 via2 via3 via4}

    # emitter rail on to the block's guard ring
    rect m2 [expr {$xc + $guard - 1.6}] [expr {$y - 2.785}] [expr {$xd - 0.925}] [expr {$y - 1.23}]
    via via1 [expr {$xc + $guard - 1.4}] [expr {$y - 2.6}] [expr {$xc + $guard - 0.4}] [expr {$y - 1.4}]

    # base through its feed resistor to the spine, from the far end of the device's base rail
    # the rail is drawn again over the device's own, so the far-end contact lands for any Nx
    rect m1 [expr {$xd - 0.975}] [expr {$y - 3.26}] [expr {$xd + 17.625}] [expr {$y - 3.02}]
    rect m1 [expr {$xd + 17.3}] [expr {$y - 3.26}] [expr {$xd + 18.0}] [expr {$y - 3.02}]
    rect m1 [expr {$xd + 17.7}] [expr {$y - 7.2}] [expr {$xd + 18.0}] [expr {$y - 3.02}]
    via via1 [expr {$xd + 17.7}] [expr {$y - 7.2}] [expr {$xd + 17.95}] [expr {$y - 6.8}]
    rect m2 [expr {$xd + 15.95}] [expr {$y - 7.2}] [expr {$xd + 18.0}] [expr {$y - 6.8}]
    rect m2 [expr {$xd + 11.67}] [expr {$y - 9.5}] [expr {$xd + 12.07}] [expr {$y - 6.6}]
    rect m2 [expr {$xd + 11.67}] [expr {$y - 9.5}] [expr {$spine + 0.3}] [expr {$y - 9.1}]

    # collector bleed: one end down to the far end of the collector rail, drawn again like the base rail,
    # the other end and its ring to the block's ring
    rect m1 [expr {$xd - 0.925}] [expr {$y - 0.98}] [expr {$xd + 17.575}] [expr {$y - 0.54}]
    rect m2 [expr {$xd + 15.095}] [expr {$y - 0.98}] [expr {$xd + 15.465}] [expr {$y + 4.68}]
    via via1 [expr {$xd + 15.18}] [expr {$y - 0.91}] [expr {$xd + 15.38}] [expr {$y - 0.61}] 0
    rect m1 [expr {$xc + $guard - 1.6}] [expr {$y + 4.3}] [expr {$xd + 4.72}] [expr {$y + 4.7}]
    rect m2 [expr {$xd + 4.535}] [expr {$y + 4.2}] [expr {$xd + 4.905}] [expr {$y + 4.8}]
}

# guard rings of neighbouring blocks closed on Metal1
foreach y [list [expr {-$pitch / 2}] [expr {$pitch / 2}]] {
    rect m1 [expr {$xc - 10.53}] [expr {$y - 0.3}] [expr {$xc + 10.53}] [expr {$y + 0.3}]
}

# feed spine
rect m2 [expr {$spine - 0.3}] [expr {-$pitch - 9.5}] [expr {$spine + 0.3}] [expr {$pitch - 9.1}]

# switch array: one row under its bypass, weights interleaved about the centre, a dummy at each end
load portis_core_array
set order {dummy 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 dummy}
set index 0
foreach bit $order {
    set x [expr {($index - 8) * $unit_pitch}]
    incr index
    place $pmos_def xm$index $x $row_y
    set low [expr {$row_y - 0.4}]

    # source to the well tie
    rect m2 [expr {$x + 0.155}] 1.3 [expr {$x + 0.355}] $low
    via via1 [expr {$x + 0.155}] 1.35 [expr {$x + 0.355}] 1.65 0

    if {$bit eq "dummy"} {
        rect m2 [expr {$x - 0.355}] 1.3 [expr {$x - 0.155}] $low
        via via1 [expr {$x - 0.355}] 1.35 [expr {$x - 0.155}] 1.65 0
        rect m1 [expr {$x + 0.125}] [expr {$row_y + 0.2}] [expr {$x + 0.385}] [expr {$row_y + 0.73}]
        rect m2 [expr {$x - 0.1}] [expr {$row_y + 0.48}] [expr {$x + 0.1}] [expr {$row_y + 1.3}]
        continue
    }

    # drain to the out rail, gate to its bit's track
    rect m2 [expr {$x - 0.355}] $out_y [expr {$x - 0.155}] $low
    via via2 [expr {$x - 0.355}] [expr {$out_y + 0.06}] [expr {$x - 0.155}] [expr {$out_y + 0.34}] 0
    set track [expr {$row_y + 1.2 + 0.72 * $bit}]
    rect m2 [expr {$x - 0.1}] [expr {$row_y + 0.5}] [expr {$x + 0.1}] [expr {$track + 0.42}]
    via via2 [expr {$x - 0.1}] [expr {$track + 0.06}] [expr {$x + 0.1}] [expr {$track + 0.36}] 0
}
foreach bit {0 1 2 3} {
    set track [expr {$row_y + 1.2 + 0.72 * $bit}]
    rect m3 -10.3 $track 12.6 [expr {$track + 0.42}]
}
rect m3 -16.6 $out_y 10.3 [expr {$out_y + 0.4}]

# well and its tie, joined to the other array's across the centre line
rect nwell -12.6 0 12.6 [expr {$row_y + 0.715}]
rect nsd -12.3 1.0 12.3 2.0
rect nsc -12.2 1.3 12.2 1.7
rect m1 -12.3 1.05 13.6 1.95
rect m1 -0.3 0 0.3 1.1

# bypass: bottom plate to vdd, top plate through an island down to the out rail
place $bypass_def xcbp 0 $bypass_y
rect m5 12.3 0.2 13.6 1.5
rect m1 12.3 0.2 13.6 1.95
stack 12.4 0.3 13.5 0.75 {via1 via2 via3 via4}
rect m6 -16.9 1.8 -12.0 5.0
rect m5 -16.6 2.0 -14.4 4.8
stack -16.5 2.2 -14.5 4.6 {via3 via4 via5}
via via2 -16.4 [expr {$out_y + 0.05}] -15.1 [expr {$out_y + 0.35}] 0
rect m2 -16.6 [expr {$out_y - 0.1}] -14.9 [expr {$out_y + 0.5}]

# core
load portis_core
place portis_core_arm arm_tx 0 $port_y
place portis_core_arm arm_rx $width $port_y h
place portis_core_array array_tx $middle $port_y
place portis_core_array array_rx $middle $port_y 180

# feeds from the arrays to the spines
set feed_y0 [expr {$port_y + $out_y - 0.1}]
set feed_y1 [expr {$port_y + $out_y + 0.5}]
rect m2 [expr {$spine - 0.3}] $feed_y0 [expr {$middle - 14.9}] $feed_y1
rect m2 [expr {$middle + 14.9}] [expr {2 * $port_y - $feed_y1}] [expr {$width - $spine + 0.3}] [expr {2 * $port_y - $feed_y0}]

# ports
pin tx m7 1.0 $port_y 1.0 1.0
pin vss m6 1.0 [expr {$port_y - 2.0}] 0.82 0.82
pin rx m7 [expr {$width - 1.0}] $port_y 1.0 1.0
pin vss m6 [expr {$width - 1.0}] [expr {$port_y - 2.0}] 0.82 0.82
pin vdd m1 $middle $port_y
pin ftx m2 [expr {$spine + 3.0}] [expr {$port_y + $out_y + 0.2}] 0.3 0.3
pin frx m2 [expr {$width - $spine - 3.0}] [expr {$port_y - $out_y - 0.2}] 0.3 0.3
foreach bit {0 1 2 3} {
    set track [expr {$row_y + 1.41 + 0.72 * $bit}]
    pin gtx_n$bit m3 [expr {$middle + 12.3}] [expr {$port_y + $track}] 0.3 0.21
    pin grx_n$bit m3 [expr {$middle - 12.3}] [expr {$port_y - $track}] 0.3 0.21
}

select top cell
puts "portis_core: [format %.2f $width] x [format %.2f $height] um"
gds write build/layout/portis_core_magic.gds
quit -noprompt
