# All figures are in um, about lbm_core's origin. lbm_load sits on the core's IF side and lbm_lobuf above it;
# lbm_gmbias is beside the transconductor with lbm_bias below it. The bias lines rise in one Metal4 channel on
# the left, gp and gn on TopMetal1 down the two sides; Metal3 crosses Metal4 and nothing else shares a layer.

drc off
units microns
file mkdir build/layout

source layout/drawing.tcl

# Keep the cells' own GDS, EXTBlock over the resistors included.
gds readonly true
foreach cell {lbm_core lbm_gmbias lbm_load lbm_lobuf lbm_bias} {
    gds read build/layout/$cell.gds
}

cellname create lbm_mixer
load lbm_mixer

# FLOORPLAN

set y_load 108.5
set y_lobuf 167.5
set x_gmbias -101.5
set x_bias -85.0
set y_bias -19.2

place lbm_core 0 0
place lbm_load 0 $y_load
place lbm_lobuf 0 $y_lobuf
place lbm_gmbias $x_gmbias 0
place lbm_bias $x_bias $y_bias

# Rings: vss inside, vdd outside, on Metal5 over nothing but the crossing pins.
set left -110.0
set right 44.0
set bottom -32.0
set top 220.0
set vss_x1 [expr {$left + 5.0}]
set vss_x2 [expr {$right - 5.0}]
set vss_y1 [expr {$bottom + 5.0}]
set vss_y2 [expr {$top - 5.0}]
set vdd_x1 [expr {$left + 1.0}]
set vdd_x2 [expr {$right - 1.0}]
set vdd_y1 [expr {$bottom + 1.0}]
set vdd_y2 [expr {$top - 1.0}]
ring m5 $vss_x1 $vss_y1 $vss_x2 $vss_y2 2.0
ring m5 $vdd_x1 $vdd_y1 $vdd_x2 $vdd_y2 2.0

# Each cell's Metal3 rail runs left to its ring.
proc rail {x y width x_ring} {
    hwire m3 $x_ring $x $y $width
    stack $x_ring $y 3 4
    cut via4 $x_ring $y
    square m5 $x_ring $y 0.8
}
foreach {x y width} [list \
        [expr {$x_bias - 14.8}] [expr {$y_bias - 1.6}] 0.4 \
        [expr {$x_gmbias + 0.3}] 0.8 1.0 \
        -28.3 59.78 0.4 \
        -25.9 [expr {$y_load + 0.7}] 1.0 \
        -27.9 [expr {$y_lobuf + 0.6}] 0.8] {
    rail $x $y $width $vss_x1
}
foreach {x y width} [list \
        [expr {$x_bias - 14.8}] [expr {$y_bias + 9.2}] 0.4 \
        [expr {$x_gmbias + 0.3}] 31.6 1.0 \
        -28.3 104.0 1.0 \
        -25.9 [expr {$y_load + 56.1}] 0.8 \
        -27.9 [expr {$y_lobuf + 43.0}] 0.8] {
    rail $x $y $width $vdd_x1
}

# BIAS LINES
# lbm_bias's outputs rise to Metal3 tracks below lbm_gmbias; ib_gm and disable turn left into lbm_gmbias's pins,
# the rest run right into the channel.
set track_top [expr {$y_bias + 10.2}]
proc turn {x1 y1 y_track x2 y2} {
    vwire m4 $x1 $y1 [expr {$y_track + ($y1 < $y_track ? 0.2 : -0.2)}] 0.4
    cut via3 $x1 $y_track
    hwire m3 [expr {min($x1, $x2) - 0.1}] [expr {max($x1, $x2) + 0.1}] $y_track 0.3
    cut via3 $x2 $y_track
    vwire m4 $x2 [expr {$y_track + ($y2 < $y_track ? 0.2 : -0.2)}] $y2 0.4
}
set x_channel_disable -37.0
set x_channel_mirror -38.0
set x_channel_load -39.0
set x_channel_lobuf -40.0
set x_channel_en -41.0
set y_disable_load [expr {$y_load + 52.77}]
set y_ib_load [expr {$y_load + 54.3}]
set y_en_load [expr {$y_load + 52.27}]
set y_ib_lobuf [expr {$y_lobuf + 35.0}]
set y_en_lobuf [expr {$y_lobuf + 34.4}]

turn [expr {$x_bias - 6.0}] $track_top -2.0 [expr {$x_gmbias + 1.0}] 0.2
turn [expr {$x_bias + 10.0}] $track_top -3.0 [expr {$x_gmbias + 2.0}] 0.2
hwire m3 [expr {$x_bias + 9.9}] [expr {$x_channel_disable + 0.1}] -3.0 0.3
cut via3 $x_channel_disable -3.0
vwire m4 $x_channel_disable -3.2 [expr {$y_disable_load + 0.2}] 0.4
turn [expr {$x_bias - 2.0}] $track_top -4.0 $x_channel_mirror 80.62
turn [expr {$x_bias + 2.0}] $track_top -5.0 $x_channel_load [expr {$y_ib_load + 0.2}]
turn [expr {$x_bias + 6.0}] $track_top -6.0 $x_channel_lobuf [expr {$y_ib_lobuf + 0.2}]

# en from the left edge into lbm_bias, and up the channel to lbm_load and lbm_lobuf
set y_en_bias [expr {$y_bias + 6.38}]
set x_en_riser [expr {$x_bias - 16.0}]
hwire m3 $left [expr {$x_bias - 14.8}] $y_en_bias 0.2
turn $x_en_riser [expr {$y_en_bias - 0.2}] -7.0 $x_channel_en [expr {$y_en_lobuf + 0.2}]
cut via3 $x_en_riser $y_en_bias
pin en m3 [expr {$left + 0.1}] $y_en_bias

set y_iref [expr {$y_bias + 2.72}]
hwire m3 $left [expr {$x_bias - 14.8}] $y_iref 0.2
pin iref m3 [expr {$left + 0.1}] $y_iref

# Channel to the cells' left pins
foreach {x y width x_pin} [list \
        $x_channel_mirror 80.42 0.3 -28.3 \
        $x_channel_disable $y_disable_load 0.2 -25.9 \
        $x_channel_load $y_ib_load 0.2 -25.9 \
        $x_channel_en $y_en_load 0.2 -25.9 \
        $x_channel_lobuf $y_ib_lobuf 0.3 -27.8 \
        $x_channel_en $y_en_lobuf 0.3 -27.8] {
    cut via3 $x $y
    hwire m3 [expr {$x - 0.15}] $x_pin $y $width
}

# gate_bias: from lbm_gmbias's bottom right under the core to its pin between rfp and rfn
turn [expr {$x_gmbias + 55.0}] 0.2 -8.0 0.0 -1.8

# SIGNAL PINS
# rfp and rfn straight down on TopMetal1
foreach {net x} {rfp -15.0 rfn 15.0} {
    vwire m6 $x $bottom -1.0 2.0
    pin $net m6 $x [expr {$bottom + 0.5}]
}

vwire m4 0.0 [expr {$y_lobuf + 43.5}] $top 0.4
pin lo m4 0.0 [expr {$top - 0.2}]

# IF: bridged from the core to lbm_load, and out to the right edge on Metal3
foreach {net x y} {ifp -3.0 105.5 ifn 3.0 107.0} {
    vwire m4 $x 104.3 [expr {$y_load + 0.2}] 0.4
    cut via3 $x $y
    hwire m3 [expr {$x - 0.1}] $right $y 0.3
    pin $net m3 [expr {$right - 0.1}] $y
}

# vtrim: lbm_load's pin at its bottom right round the core's corner to the core's pin
set x_vtrim 30.5
vwire m4 23.7 106.05 [expr {$y_load + 0.2}] 0.4
hwire m4 23.5 [expr {$x_vtrim + 0.2}] 106.25 0.4
vwire m4 $x_vtrim 83.62 106.45 0.4
cut via3 $x_vtrim 83.82
hwire m3 28.3 [expr {$x_vtrim + 0.1}] 83.82 0.3

# gp and gn: equal TopMetal1 lines down the two sides from lbm_lobuf's coupling caps to the quad's gate lines
set x_gate 33.5
foreach side {1 -1} {
    set x [expr {$side * $x_gate}]
    set y_tab [expr {$y_lobuf + 1.5}]
    hwire m6 [expr {$side * 26.2}] [expr {$x + $side * 1.0}] $y_tab 2.0
    vwire m6 $x 96.12 [expr {$y_tab + 1.0}] 2.0
    square via5 $x 97.12 0.62
    square m5 $x 97.12 0.8
    stack $x 97.12 3 4
    cut via4 $x 97.12
    hwire m3 [expr {$side * 28.3}] $x 97.12 0.3
}

# Supply pins at the left edge: vdd on its ring, vss on a Metal4 tab under the vdd ring
pin vdd m5 [expr {$left + 0.5}] 100.0
hwire m4 $left [expr {$vss_x1 + 0.2}] 90.0 0.4
cut via4 $vss_x1 90.0
pin vss m4 [expr {$left + 0.1}] 90.0

# OUTPUT

select top cell
gds write build/layout/lbm_mixer.gds
quit -noprompt
