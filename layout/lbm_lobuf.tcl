# All figures are in um. The plus path (gp) is on the right of x = 0, the minus path (gn) its mirror image on the
# left; the minus path has one inverter fewer, so x = -4.35 stays empty in the chain.

drc off
units microns
file mkdir build/layout

source layout/drawing.tcl

# DEVICES

# The chain's PMOS have their gate contact on top and NMOS below, facing each other across the gate tracks;
# the bias rows face the other way. A one-sided gate contact moves the active area by 0.095 um from the origin.
device chain_p2 sg13_lv_pmos w 2 l 0.13 nf 1 topc 1 botc 0
device chain_p21 sg13_lv_pmos w 2.1 l 0.13 nf 1 topc 1 botc 0
device chain_p11 sg13_lv_pmos w 1.1 l 0.13 nf 1 topc 1 botc 0
device chain_p1 sg13_lv_pmos w 1 l 0.13 nf 1 topc 1 botc 0
# At w 0.5 the generator's Metal2 stripes come within 0.12 um of the gate contact (M2.b): no Metal2 on them.
device chain_p05 sg13_lv_pmos w 0.5 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0
device chain_p2x2 sg13_lv_pmos w 2 l 0.13 nf 2 topc 1 botc 0 conn_gates 1
device chain_n2 sg13_lv_nmos w 2 l 0.13 nf 1 topc 0 botc 1
device chain_n1 sg13_lv_nmos w 1 l 0.13 nf 1 topc 0 botc 1
device chain_n12 sg13_lv_nmos w 1.2 l 0.13 nf 1 topc 0 botc 1
device chain_n05 sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 0 botc 1 viasrc 0 viadrn 0
device driver_p sg13_lv_pmos w 2 l 0.13 nf 7 conn_gates 1
device keeper_p sg13_lv_pmos w 2 l 0.13 nf 4 conn_gates 1
device driver_n sg13_lv_nmos w 2.2 l 0.13 nf 4 conn_gates 1
device keeper_n sg13_lv_nmos w 2 l 0.13 nf 2 conn_gates 1
# Long devices: shorten the Metal2 stripes (viasrc, viadrn) so that they keep clear of the gate contact.
device bias_diode sg13_lv_pmos w 4 l 1 nf 3 topc 0 botc 1 conn_gates 1 viasrc 80 viadrn 80
device bias_copy sg13_lv_pmos w 4.8 l 1 nf 1 topc 0 botc 1 viasrc 80 viadrn 80
device bias_p2 sg13_lv_pmos w 2 l 0.13 nf 1 topc 0 botc 1
device replica sg13_lv_pmos w 4.5 l 0.13 nf 2 topc 0 botc 1 conn_gates 1
device load_p sg13_lv_pmos w 2 l 0.5 nf 1 topc 0 botc 1 viasrc 80 viadrn 80
device pullup_p sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 botc 1
device sink4 sg13_lv_nmos w 4 l 2 nf 1 topc 1 botc 0 viasrc 80 viadrn 80
device sink2 sg13_lv_nmos w 2 l 2 nf 1 topc 1 botc 0 viasrc 80 viadrn 80
device sink_m4 sg13_lv_nmos w 3.3 l 2 nf 2 topc 1 botc 0 conn_gates 1 viasrc 80 viadrn 80
device pair sg13_lv_nmos w 2 l 1 nf 2 topc 1 botc 0 conn_gates 1 viasrc 80 viadrn 80
device follower sg13_lv_nmos w 2 l 0.13 nf 2 topc 1 botc 0 conn_gates 1
device gate_resistor rppd w 0.5 l 38.4 bar 0 guard 0
device vbq_resistor rppd w 0.5 l 31 bar 0 guard 0
device reference_resistor rppd w 0.5 l 26.5 bar 0 guard 0
device gate_coupling cap_cmim w 17 l 17
device loop_cap cap_cmim w 18 l 18

cellname create lbm_lobuf
load lbm_lobuf

# FLOORPLAN
# From the bottom: vss rail; coupling caps at the corners with the drivers and keepers between them; n-well tie;
# the chain; vss rail; vbq track and the four resistors; vss rail; bias NMOS, gate tracks, bias PMOS; vdd rail.

set edge 28.0
set top 43.9
set y_vss_bottom 0.6
set y_driver_n 3.0
set y_driver_p 8.0
set y_ntap 10.2
set y_chain_p 12.7
set y_chain_n 18.0
set y_vss_chain 20.3
set y_vbq 21.2
set y_r1 22.0
set y_r2 23.4
set y_r3 24.8
set y_r4 26.2
set y_vss_bias 27.5
set y_bias_n 30.5
set y_bias_p 38.5
set y_vdd 43.0

# Metal2 from a stripe to a track or rail, ending in a cut there; from Metal1 where the stripe has no Metal2.
proc drop {x from to via {metal1 0}} {
    set step [expr {$to > $from ? 0.15 : -0.15}]
    if {$metal1} {
        cut via1 $x $from
        rect m2 [expr {$x - 0.15}] [expr {$from - 0.1}] [expr {$x + 0.15}] [expr {$from + 0.1}]
    }
    vwire m2 $x $from [expr {$to + $step}] 0.2
    cut $via $x $to
}

# A riser on Metal4 with a Metal3 landing at each of its tracks.
proc riser {x tracks} {
    set low [expr {[tcl::mathfunc::min {*}$tracks] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$tracks] + 0.2}]
    vwire m4 $x $low $high 0.4
    foreach y $tracks { cut via3 $x $y }
}

proc stripe {centre nf l k} {
    expr {$centre + ($k - $nf / 2.0) * ($l + 0.38)}
}

# RAILS
# vss below, between the chain and the resistors, and under the bias NMOS; vdd on top. Substrate ties run along
# each vss rail, the n-well ties along the vdd rail and between the driver and chain PMOS rows.

foreach {y x1 x2} [list $y_vss_bottom -27.6 27.6 $y_vss_chain -27.6 27.6 $y_vss_bias -27.6 8.0] {
    hwire psd $x1 $x2 $y 0.6
    hwire psc [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $y 0.3
    hwire m1 $x1 $x2 $y 0.3
    hwire m3 [expr {-$edge}] $edge $y 0.8
    for {set x [expr {$x1 + 1.5}]} {$x < $x2 - 1.0} {set x [expr {$x + 6.0}]} { stack $x $y 1 3 }
}
rect nwell -27.95 35.3 -2.5 $top
hwire nsd -27.6 -2.9 $y_vdd 1.0
hwire nsc -27.4 -3.1 $y_vdd 0.3
hwire m1 -27.6 -2.9 $y_vdd 0.3
hwire m3 [expr {-$edge}] $edge $y_vdd 0.8
foreach x {-25.0 -19.8 -13.8 -9.0 -4.9} { stack $x $y_vdd 1 3 }
pin vss m3 -20.0 $y_vss_bottom
pin vdd m3 -20.0 $y_vdd

# vss joins its three rails at both edges, under the caps' bottom plates.
foreach side {-1 1} {
    vwire m3 [expr {$side * 27.7}] $y_vss_bottom $y_vss_bias 0.4
}

rect nwell -9.0 6.4 9.0 14.4
hwire nsd -8.7 8.7 $y_ntap 1.0
hwire nsc -8.5 8.5 $y_ntap 0.3
hwire m1 -8.9 8.9 $y_ntap 0.3

# vdd reaches the drivers and the chain on Metal5 at x = +-7.8, clear of the caps' plates by 0.7 um or more.
foreach side {-1 1} {
    set x [expr {$side * 7.8}]
    vwire m5 $x [expr {$y_driver_p + 0.45 - 0.3}] [expr {$y_vdd + 0.3}] 0.6
    stack $x [expr {$y_driver_p + 0.45}] 3 5
    stack $x $y_vdd 3 5
    stack [expr {$side * 8.6}] $y_ntap 1 5
    hwire m5 $x [expr {$side * 8.8}] $y_ntap 0.4
}

# COUPLING CAPS
# Bottom plates (Metal5) on the drivers, top plates (TopMetal1) are gp and gn, with tabs down to the pins and up
# to R1 and R2.

set y_cap 10.5
foreach {side net y_r} [list 1 gp $y_r1 -1 gn $y_r2] {
    set x [expr {$side * 18.9}]
    place gate_coupling $x $y_cap
    vwire m6 [expr {$side * 26.2}] 0.0 3.0 2.0
    pin $net m6 [expr {$side * 26.2}] 0.5
    set x [expr {$side * 20.14}]
    vwire m6 $x 18.0 [expr {$y_r + 0.7}] 2.0
    square via5 $x $y_r 0.62
    square m5 $x $y_r 0.8
    stack $x $y_r 2 4
    cut via4 $x $y_r
}

# DRIVERS AND OUTPUT KEEPERS
# M15/M16 (plus_pre to plus_drive) outside, the keepers M21/M22 (gate minus_drive) beside the axis; mirrored on the
# minus side. Sources on the even stripes.

foreach side {-1 1} {
    place driver_n [expr {$side * 6.45}] $y_driver_n
    place keeper_n [expr {$side * 2.35}] $y_driver_n
    place driver_p [expr {$side * 6.45}] $y_driver_p
    place keeper_p [expr {$side * 2.35}] $y_driver_p
    for {set k 0} {$k <= 4} {incr k} {
        set x [stripe [expr {$side * 6.45}] 4 0.13 $k]
        cut via2 $x [expr {$y_driver_n + ($k % 2 ? 0.45 : -0.45)}]
    }
    for {set k 0} {$k <= 2} {incr k} {
        set x [stripe [expr {$side * 2.35}] 2 0.13 $k]
        cut via2 $x [expr {$y_driver_n + ($k % 2 ? 0.45 : -0.45)}]
    }
    for {set k 0} {$k <= 7} {incr k} {
        set x [stripe [expr {$side * 6.45}] 7 0.13 $k]
        cut via2 $x [expr {$y_driver_p + ($k % 2 ? -0.45 : 0.45)}]
    }
    for {set k 0} {$k <= 4} {incr k} {
        set x [stripe [expr {$side * 2.35}] 4 0.13 $k]
        cut via2 $x [expr {$y_driver_p + ($k % 2 ? -0.45 : 0.45)}]
    }
    # plus_drive, minus_drive: both rows to a riser beside the cap, onto its bottom plate
    set inner [expr {$side * 1.6}]
    set outer [expr {$side * 9.2}]
    hwire m3 $inner $outer [expr {$y_driver_n + 0.45}] 0.3
    hwire m3 $inner $outer [expr {$y_driver_p - 0.45}] 0.3
    set x [expr {$side * 9.0}]
    riser $x [list [expr {$y_driver_n + 0.45}] [expr {$y_driver_p - 0.45}]]
    rect m5 [expr {$side * 8.75}] [expr {$y_driver_n + 0.2}] [expr {$side * 10.0}] [expr {$y_driver_p - 0.2}]
    cut via4 $x [expr {$y_driver_n + 1.3}]
    cut via4 $x [expr {$y_driver_p - 1.3}]
    # keeper gates: one Metal2 line from the NMOS strap to the PMOS strap, on a finger's contact
    vwire m2 [expr {$side * 2.605}] [expr {$y_driver_n + 1.22}] [expr {$y_driver_p - 1.22}] 0.2
    # plus_pre, minus_pre onto both driver gates
    set x [expr {$side * 5.7}]
    cut via2 $x [expr {$y_driver_n + 1.32}]
    square m3 $x [expr {$y_driver_n + 1.32}] 0.4
    cut via2 $x [expr {$y_driver_p + 1.22}]
    riser $x [list [expr {$y_driver_n + 1.32}] [expr {$y_driver_p + 1.22}]]
    hwire m3 [expr {$side * 1.45}] [expr {$side * 5.9}] [expr {$y_driver_p + 1.22}] 0.3
    # vss down to the bottom rail
    vwire m3 [expr {$side * 4.2}] $y_vss_bottom [expr {$y_driver_n - 0.45}] 0.4
}
hwire m3 -7.7 7.7 [expr {$y_driver_n - 0.45}] 0.3
hwire m3 -8.4 8.4 [expr {$y_driver_p + 0.45}] 0.3
vwire m3 0.0 $y_vss_bottom [expr {$y_driver_n - 0.45}] 0.4
# Cross-coupling: plus_drive to the left keepers' gates, minus_drive to the right ones'.
set track_cross_a 5.1
set track_cross_b 5.9
hwire m3 -2.8 9.2 $track_cross_a 0.3
hwire m3 -9.2 2.8 $track_cross_b 0.3
cut via2 -2.605 $track_cross_a
cut via2 2.605 $track_cross_b
cut via3 9.0 $track_cross_a
cut via3 -9.0 $track_cross_b
pin plus_drive m3 8.0 [expr {$y_driver_p - 0.45}]
pin minus_drive m3 -8.0 [expr {$y_driver_p - 0.45}]


# CHAIN
# Each column holds a PMOS above the NMOS it pairs with, gates joined by one Metal2 line: keepers M13/M14 beside
# the axis, predriver, second inverter (plus path only), the NAND gate's lo input and its en input. PMOS drains go
# to tracks below their row, NMOS drains to tracks above theirs; the NAND stacks join on Metal1.

set track_p [expr {$y_chain_p - 1.5}]
set track_n [expr {$y_chain_n + 1.5}]
set track_en 14.5
set track_lo 15.1
set track_cross_plus 15.7
set track_cross_minus 16.3

# side x PMOS w NMOS w; then per x the stripe offsets: PMOS drain, PMOS sources, NMOS drain to its track, NMOS
# source to the tie, NMOS stripes to the stack bridge, and the NMOS and gate line offsets. The predriver's NMOS
# sits under one of M7's two gate contacts, so that the gate line lies on both.
set columns {
    1 0.75 chain_p1 1 chain_n05 0.5    1 2.55 chain_p2x2 2 chain_n2 2    1 4.35 chain_p21 2.1 chain_n12 1.2
    1 6.0 chain_p2 2 chain_n2 2        1 7.65 chain_p05 0.5 chain_n2 2
    -1 0.75 chain_p1 1 chain_n05 0.5   -1 2.55 chain_p2x2 2 chain_n2 2
    -1 6.0 chain_p11 1.1 chain_n1 1    -1 7.65 chain_p05 0.5 chain_n1 1
}
set stripes {
    0.75 {0.255 -0.255 0.255 -0.255 {} 0.0}
    2.55 {0.0 {-0.51 0.51} -0.255 0.255 {} 0.255}
    4.35 {-0.255 0.255 -0.255 0.255 {} 0.0}
    6.0 {-0.255 0.255 -0.255 {} 0.255 0.0}
    7.65 {-0.255 0.255 {} 0.255 -0.255 0.0}
}
foreach {side x p_cell wp n_cell wn} $columns {
    lassign [dict get $stripes $x] p_drain p_sources n_drain n_source n_bridge gate
    set x [expr {$side * $x}]
    set x_gate [expr {$x + $side * $gate}]
    place $p_cell $x [expr {$y_chain_p + 0.095}]
    place $n_cell $x_gate [expr {$y_chain_n - 0.095}]
    # narrow devices: from Metal1, a little away from the gate contact
    set p_from [expr {$wp < 1 ? $y_chain_p - 0.025 : $y_chain_p}]
    set n_from [expr {$wn < 1 ? $y_chain_n + 0.025 : $y_chain_n}]
    drop [expr {$x + $side * $p_drain}] $p_from $track_p via2 [expr {$wp < 1}]
    foreach s $p_sources { drop [expr {$x + $side * $s}] $p_from $y_ntap via1 [expr {$wp < 1}] }
    foreach s $n_drain { drop [expr {$x_gate + $side * $s}] $n_from $track_n via2 [expr {$wn < 1}] }
    foreach s $n_source { drop [expr {$x_gate + $side * $s}] $n_from $y_vss_chain via1 [expr {$wn < 1}] }
    foreach s $n_bridge { vwire m1 [expr {$x + $side * $s}] $y_chain_n [expr {$y_chain_n + 1.33}] 0.26 }
    vwire m2 $x_gate [expr {$y_chain_p + $wp / 2.0 + 0.22}] [expr {$y_chain_n - $wn / 2.0 - 0.22}] 0.2
}
foreach side {-1 1} {
    hwire m1 [expr {$side * 6.125}] [expr {$side * 7.525}] [expr {$y_chain_n + 1.2}] 0.26
}

# Drain tracks: plus_pre, plus_mid, lo_inv on the right; minus_pre, minus_mid on the left.
foreach {x1 x2 x3 x4} {0.9 2.65 0.9 2.65  3.25 4.2 3.25 4.2  4.9 7.5 4.9 5.85  -2.65 -0.9 -2.65 -0.9  -7.5 -4.9 -5.85 -4.9} {
    hwire m3 $x1 $x2 $track_p 0.3
    hwire m3 $x3 $x4 $track_n 0.3
}
# Gate tracks
hwire m3 -7.75 7.75 $track_en 0.3
hwire m3 -6.1 6.1 $track_lo 0.3
foreach x {-7.65 7.65} { cut via2 $x $track_en }
foreach x {-6.0 6.0} { cut via2 $x $track_lo }
foreach {x1 x2 gate} {-0.85 1.75 -0.75  2.45 3.55 2.805  4.25 5.2 4.35  -5.2 -2.45 -2.805} {
    hwire m3 $x1 $x2 $track_cross_plus 0.3
    cut via2 $gate $track_cross_plus
}
hwire m3 -1.75 0.85 $track_cross_minus 0.3
cut via2 0.75 $track_cross_minus

riser 1.65 [list [expr {$y_driver_p + 1.22}] $track_p $track_cross_plus $track_n]
riser -1.65 [list [expr {$y_driver_p + 1.22}] $track_p $track_cross_minus $track_n]
riser 3.45 [list $track_p $track_cross_plus $track_n]
riser 5.1 [list $track_p $track_cross_plus $track_n]
riser -5.1 [list $track_p $track_cross_plus $track_n]
pin plus_pre m3 1.2 $track_p
pin minus_pre m3 -1.2 $track_p

# lo from the top edge
riser 0.0 [list $track_lo]
vwire m4 0.0 $track_lo $top 0.4
pin lo m4 0.0 [expr {$top - 0.2}]

# RESISTORS
# R1 and R2 lie 0.7 um either side of the axis, so that each one's vbq end clears the other's gate end; vbq joins
# them on a track below R1.

place gate_resistor 0.7 $y_r1 90
place gate_resistor -0.7 $y_r2 90
foreach {x y} [list -18.74 $y_r1 18.74 $y_r2] {
    square m2 $x $y 0.4
    square m3 $x $y 0.4
    cut via2 $x $y
    vwire m3 $x $y_vbq $y 0.3
}
hwire m3 -18.89 18.89 $y_vbq 0.3
pin vbq m3 -10.0 $y_vbq

# R3: replica_drain on the right, vss on the left; R4: reference on the right, vdd on the left.
place vbq_resistor -11.49 $y_r3 90
place reference_resistor -12.74 $y_r4 90
square m2 -27.23 $y_r3 0.4
square m3 -27.23 $y_r3 0.4
cut via2 -27.23 $y_r3
hwire m3 -27.7 -27.23 $y_r3 0.4
foreach {x y} [list 4.25 $y_r3 0.75 $y_r4 -26.23 $y_r4] {
    square m2 $x $y 0.4
    square m3 $x $y 0.4
    cut via2 $x $y
}

# BIAS
# NMOS row: the nbias sinks M25 M36 M28 M35 M33, the pair M31 M32, the follower M34 under the vdd strap.
# PMOS row: M23 M24 (ibias), M37 M26 (m4_bias), the replica M27, M42, the amplifier load M29 M30.
# Tracks below the NMOS (n1 to n3), gate tracks g1 to g5 between the rows, tracks above the PMOS (p1, p2).

set n1 28.4
set n2 29.0
set n3 29.6
set g1 33.2
set g2 33.8
set g3 34.4
set g4 35.0
set g5 35.55
set p1 41.3
set p2 41.9

# NMOS row as {cell x}, then its stripes as {x track}
foreach {cell x} {sink4 -26.26 sink_m4 -21.4 sink4 -16.6 sink4 -12.9 sink2 -9.2 pair -5.3 pair -1.2
        follower 5.8} {
    place $cell $x [expr {$y_bias_n + 0.095}]
}
foreach {x y} [list -27.45 $y_vss_bias -25.07 $n2 -23.78 $y_vss_bias -21.4 $n1 -19.02 $y_vss_bias \
        -17.79 $y_vss_bias -15.41 $n1 -14.09 $y_vss_bias -11.71 $n2 -10.39 $y_vss_bias -8.01 $n1 \
        -6.68 $n1 -5.3 $n3 -3.92 $n1 -2.58 $n1 -1.2 $n3 0.18 $n1 5.29 $n2 5.8 $n3 6.31 $n2] {
    drop $x $y_bias_n $y [expr {$y == $y_vss_bias ? "via1" : "via2"}]
}
foreach {x1 x2 y} [list -21.5 -18.1 $n1 -15.7 -15.1 $n1 -8.11 0.28 $n1 -25.17 -20.0 $n2 -11.81 6.41 $n2 \
        -5.6 -5.0 $n3 -3.1 -1.1 $n3 5.7 8.0 $n3] {
    hwire m3 $x1 $x2 $y 0.3
}
stack 7.8 $n3 3 5

foreach {cell x} {bias_diode -25.38 bias_copy -21.0 bias_p2 -18.6 bias_p2 -16.9 replica -14.9 pullup_p -12.6
        load_p -5.9 load_p -3.9} {
    place $cell $x [expr {$y_bias_p - 0.095}]
}
foreach {x y} [list -27.45 $p1 -26.07 $y_vdd -24.69 $p1 -23.31 $y_vdd -21.69 $y_vdd -20.31 $p1 -18.855 $y_vdd \
        -18.345 $p1 -17.155 $y_vdd -16.645 $p1 -15.41 $p1 -14.9 $p2 -14.39 $p1 -12.855 $y_vdd -12.345 $p1 \
        -6.34 $y_vdd -5.46 $p1 -4.34 $y_vdd -3.46 $p1] {
    drop $x $y_bias_p $y [expr {$y == $y_vdd ? "via1" : "via2"}]
}
foreach {x1 x2 y} [list -27.55 -24.4 $p1 -20.6 -20.0 $p1 -18.6 -18.0 $p1 -16.745 -14.29 $p1 -12.445 -11.51 $p1 \
        -5.7 -5.06 $p1 -3.56 -2.8 $p1 -15.0 4.35 $p2] {
    hwire m3 $x1 $x2 $y 0.3
}

# Gates: Metal2 from each contact (one finger's, on multi-finger devices) to its gate track.
foreach {x from to} [list -26.26 32.72 $g1 -20.21 32.37 $g1 -16.6 32.72 $g1 -12.9 32.72 $g1 -9.2 31.72 $g1 \
        -4.61 31.72 $g2 -1.89 31.72 $g5 6.055 31.72 $g1 \
        -25.38 36.28 $g4 -21.0 35.88 $g4 -18.6 37.28 $g4 -16.9 37.28 $g4 -14.645 36.03 $g4 -12.6 37.78 $g3 \
        -5.9 37.28 $g4 -3.9 37.28 $g4] {
    drop $x $from $to via2
}
foreach {x1 x2 y} [list -26.36 -9.1 $g1 -3.1 6.2 $g1 -15.51 0.85 $g2 -28.0 -6.8 $g3 -28.0 -20.9 $g4 -18.7 -16.8 $g4 \
        -15.0 -11.51 $g4 -6.0 -3.8 $g4 -16.1 -1.6 $g5] {
    hwire m3 $x1 $x2 $y 0.3
}
pin ibias m3 -27.8 $g4
pin en m3 -27.8 $g3
pin nbias m3 -24.0 $g1
pin amp_out m3 3.0 $g1

riser -20.31 [list $n2 $g1 $p1]
riser -18.345 [list $n1 $g4 $p1]
riser -15.41 [list $n1 $g2]
riser 0.75 [list $y_r4 $g2]
riser -11.71 [list $y_vbq $n2 $g4 $p1]
riser -5.4 [list $n3 $g4 $p1]
riser -3.0 [list $n3 $g1 $p1]
riser -16.0 [list $g5 $p1]
riser -24.69 [list $g4 $p1]
riser -7.0 [list $track_en $g3]
riser 4.25 [list $y_r3 $p2]
riser -26.23 [list $y_r4 $y_vdd]

# LOOP CAP
# C3's top plate is amp_out, reached by a TopMetal1 tab over the vdd strap; its bottom plate is vss.

place loop_cap 18.4 33.2
hwire m6 5.0 10.6 $g1 2.0
square via5 6.0 $g1 0.62
square m5 6.0 $g1 0.8
stack 6.0 $g1 3 4
cut via4 6.0 $g1
foreach x {12.0 18.0 24.0} {
    stack $x $y_vss_bias 3 4
    cut via4 $x $y_vss_bias
}

# OUTPUT

select top cell
gds write build/layout/lbm_lobuf.gds
quit -noprompt
