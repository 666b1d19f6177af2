# All figures are in um. The sink row is symmetric about x = 0; the power-down switches sit in a row above it.

drc off
units microns
file mkdir build/layout

source layout/drawing.tcl

# DEVICES

# Each 10 um sink is two single fingers, one either side of the centre.
# At l 1 the generator's full-length Metal2 stripes end 0.15 um from the gate strap (M2.b): shorten them.
device sink_finger sg13_lv_nmos w 5 l 1 nf 1 conn_gates 1 viasrc 80 viadrn 80
device pull_up sg13_lv_pmos w 1 l 0.13 nf 1 conn_gates 1 topc 0 botc 1
device switch_low sg13_lv_nmos w 1 l 0.13 nf 1 conn_gates 1 topc 0 botc 1
device switch_high sg13_lv_nmos w 1 l 0.13 nf 1 conn_gates 1 topc 1 botc 0

cellname create lbm_bias
load lbm_bias

# FLOORPLAN

set y_sink 0.0
set y_switch 7.0
set y_top [expr {$y_switch + 3.2}]
set edge 15.0
set ring_x 14.0
set ring_y 3.8

set track_vss -1.6
set track_gate 2.72
# The generator centres a one-sided gate contact's device off its own origin: the strap lies 0.625 um out.
set strap_low [expr {$y_switch - 0.625}]
set strap_high [expr {$y_switch + 0.625}]
set track_disable [expr {$y_switch + 1.5}]
set track_vdd [expr {$y_switch + 2.2}]

# output net, its Metal3 track along the sinks and its Metal4 riser to the top edge
set outputs {ib_gm -0.8 -6.0 ib_mirror 0.0 -2.0 ib_load 0.8 2.0 ib_lobuf 1.6 6.0}
foreach {net track riser} $outputs { dict set track_of $net $track }

# SINKS
# MR (R) and the four sinks in common centroid, a dummy (X) at each end. Left of the centre each finger has its
# source on the left stripe, right of it on the right one.

# A stripe joined to the gate strap on Metal2, reaching in from the stripe to past the strap's end.
proc bridge {x stripe} {
    set inner [expr {$x + 0.55 * ($stripe - $x)}]
    rect m2 [expr {min($stripe - 0.1, $stripe + 0.1, $inner)}] 1.8 [expr {max($stripe - 0.1, $stripe + 0.1, $inner)}] 2.82
}

set pattern {X ib_gm ib_mirror R ib_load ib_lobuf ib_lobuf ib_load R ib_mirror ib_gm X}
set pitch 2.2
set index 0
foreach kind $pattern {
    set x [expr {($index - 5.5) * $pitch}]
    place sink_finger $x $y_sink
    set side [expr {$index < 6 ? -1 : 1}]
    set source [expr {$x + $side * 0.69}]
    set drain [expr {$x - $side * 0.69}]
    cut via2 $source $track_vss
    switch $kind {
        X {
            foreach stripe [list $source $drain] { bridge $x $stripe }
        }
        R {
            bridge $x $drain
            cut via2 $x $track_gate
        }
        default {
            cut via2 $drain [dict get $track_of $kind]
            cut via2 $x $track_gate
        }
    }
    incr index
}
hwire m3 [expr {-$edge}] [expr {$ring_x + 0.2}] $track_vss 0.3
hwire m3 [expr {-$edge}] 11.5 $track_gate 0.2
foreach {net track riser} $outputs {
    hwire m3 -12.5 12.5 $track 0.2
    cut via3 $riser $track
}

# SUBSTRATE TIES
ring psd [expr {-$ring_x}] [expr {-$ring_y}] $ring_x $ring_y 0.6
ring psc [expr {-$ring_x}] [expr {-$ring_y}] $ring_x $ring_y 0.3
foreach side {-1 1} { stack [expr {$side * $ring_x}] $track_vss 1 3 }

# POWER-DOWN SWITCHES

# The one-sided gate straps are too small for Metal2's minimum area once a via lands on them.
proc gate_pad {x y} {
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.1}] [expr {$x + 0.4}] [expr {$y + 0.1}]
    cut via2 $x $y
}
# Pull-ups with their drains under the risers, gates on the en track below them and sources up to the n-well tie.

foreach {net x} {ib_gm -6.0 ib_mirror -2.0 ib_load 2.0 ib_lobuf 6.0 disable 10.0} {
    place pull_up [expr {$x - 0.255}] $y_switch
    stack $x $y_switch 2 4
    gate_pad [expr {$x - 0.255}] $strap_low
    rect m1 [expr {$x - 0.64}] [expr {$y_switch + 0.3}] [expr {$x - 0.38}] $track_vdd
}
rect nwell -7.6 [expr {$y_switch - 1.5}] 11.6 [expr {$track_vdd + 0.9}]
hwire nsd -7.1 11.1 $track_vdd 1.0
hwire nsc -6.8 10.8 $track_vdd 0.3
hwire m1 -7.0 11.0 $track_vdd 0.3
stack -6.8 $track_vdd 1 3
hwire m3 [expr {-$edge}] -6.6 $track_vdd 0.3

# MINVN: disable from en, its source down to the vss track on Metal4
set x_invert -11.0
place switch_low $x_invert $y_switch
gate_pad $x_invert $strap_low
stack [expr {$x_invert - 0.255}] $y_switch 2 4
vwire m4 [expr {$x_invert - 0.255}] [expr {$track_vss - 0.2}] [expr {$y_switch + 0.2}] 0.4
cut via3 [expr {$x_invert - 0.255}] $track_vss
cut via2 [expr {$x_invert + 0.255}] $y_switch
vwire m3 [expr {$x_invert + 0.255}] [expr {$y_switch - 0.2}] [expr {$track_disable + 0.1}] 0.2
hwire m3 [expr {-$edge}] 10.2 $strap_low 0.2

# MSHUNT: iref to vss with disable on its gate; its source down to the tie ring on Metal1
set x_shunt -9.3
place switch_high $x_shunt $y_switch
gate_pad $x_shunt $strap_high
vwire m3 $x_shunt [expr {$strap_high - 0.2}] [expr {$track_disable + 0.1}] 0.2
rect m1 [expr {$x_shunt - 0.385}] $ring_y [expr {$x_shunt - 0.125}] [expr {$y_switch - 0.3}]
stack [expr {$x_shunt + 0.255}] $y_switch 2 4
vwire m4 [expr {$x_shunt + 0.255}] [expr {$track_gate - 0.2}] [expr {$y_switch + 0.2}] 0.4
cut via3 [expr {$x_shunt + 0.255}] $track_gate

hwire m3 [expr {$x_invert + 0.155}] 10.2 $track_disable 0.2
cut via3 10.0 $track_disable

# RISERS AND PINS
foreach {net track riser} $outputs {
    vwire m4 $riser [expr {$track - 0.2}] $y_top 0.4
    pin $net m4 $riser [expr {$y_top - 0.2}]
}
vwire m4 10.0 [expr {$y_switch - 0.2}] $y_top 0.4
pin disable m4 10.0 [expr {$y_top - 0.2}]
pin iref m3 [expr {-$edge + 0.2}] $track_gate
pin en m3 [expr {-$edge + 0.2}] $strap_low
pin vss m3 [expr {-$edge + 0.2}] $track_vss
pin vdd m3 [expr {-$edge + 0.2}] $track_vdd

# OUTPUT

select top cell
gds write build/layout/lbm_bias.gds
quit -noprompt
