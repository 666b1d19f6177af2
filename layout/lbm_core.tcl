# All figures are in um. The core is mirror-symmetric about x = 0: the p side (rfp, gate_p, dp) is on the left.

drc off
units microns
file mkdir build/layout

source layout/drawing.tcl

# DEVICES

# Every unit keeps the schematic's finger width: 4 um in M1, M2 and the quad, 2 um in the mirror and bleeds.
device gm_unit sg13_lv_nmos w 4 l 0.13 nf 2 conn_gates 1
device mirror_half sg13_lv_pmos w 2 l 0.13 nf 3 conn_gates 1
# At l 0.5 the generator's full-length Metal2 stripes end 0.15 um from the gate strap (M2.b): shorten them.
device bleed_fixed sg13_lv_pmos w 2 l 0.5 nf 44 conn_gates 1 viasrc 80 viadrn 80
device bleed_trim sg13_lv_pmos w 2 l 0.5 nf 20 conn_gates 1 viasrc 80 viadrn 80
device bleed_diode sg13_lv_pmos w 2 l 0.5 nf 4 conn_gates 1 viasrc 80 viadrn 80
# Draw the quad gates on the channel side only, so no LO strap faces the mirror. Take the sources (the generator's
# drain stripes) out at the gate end and the drains at the far end, so that no sp or sn Metal2 stripe runs beside an
# ifp or ifn one.
device quad_upper sg13_lv_pmos w 4 l 0.13 nf 20 conn_gates 1 topc 0 botc 1 viadrn +35 viasrc -35
device quad_lower sg13_lv_pmos w 4 l 0.13 nf 20 conn_gates 1 topc 1 botc 0 viadrn -35 viasrc +35
device termination rppd w 8 l 1.27 bar 0 guard 0
device degeneration rppd w 12 l 5.7 bar 0 guard 0
device gate_bias_resistor rppd w 0.5 l 19 bar 0 guard 0
device coupling cap_cmim w 25.8 l 25.8

cellname create lbm_core
load lbm_core

# FLOORPLAN
# Rows from the bottom: coupling caps, resistors, transconductor, fixed bleed, trim bleed, mirror, quad.

set edge 28.5
set y_gm 71.0
set y_fixed 79.2
set y_trim 82.6
set y_mirror 87.4
set y_lower 93.0
set y_upper 99.25
set y_top 104.5
set well_bottom 75.8
set well_top 103.5

# Risers on Metal4: dp and dn through the rows beside the transconductor, sn and sp just outside the quad, vdd at
# the edges.
set x_dp -13.8
set x_dn 13.8
set x_sn -12.6
set x_sp 12.6
set x_vdd 28.0

# COUPLING CAPS
# Top plates (TopMetal1) are rfp and rfn, bottom plates (Metal5) gate_p and gate_n.

# The two units of a side join their top plates on the outer half and their bottom plates at the inner corner.
foreach {side x} {-1 -15.0 1 15.0} {
    place coupling $x 13.5
    place coupling $x 42.5
    rect m6 [expr {$x + $side * 12.7}] 26.0 [expr {$x - $side * 9.0}] 30.0
    rect m5 [expr {$x - $side * 11.0}] 26.5 [expr {$x - $side * 13.5}] 29.5
    rect m6 [expr {$x - 1.0}] -2.0 [expr {$x + 1.0}] 1.0
}
pin rfp m6 -15.0 -1.8
pin rfn m6 15.0 -1.8

# RESISTORS
# RB1 and RB2 lie end to end with gate_bias between them; RT and RS share the vss line.

set y_bias 56.5
set y_termination 58.9
set y_degeneration 62.865
set y_vss 59.775
foreach side {-1 1} {
    place gate_bias_resistor [expr {$side * 10.6}] $y_bias 90
    place termination [expr {$side * 24.0}] $y_termination
    place degeneration [expr {$side * 7.5}] $y_degeneration
}
foreach x {-20.34 -0.86 0.86 20.34} { square m2 $x $y_bias 0.45 }
hwire m3 -1.1 1.1 $y_bias 0.3
cut via2 -0.86 $y_bias
cut via2 0.86 $y_bias
cut via3 0.0 $y_bias
vwire m4 0.0 -2.0 [expr {$y_bias + 0.2}] 0.4
pin gate_bias m4 0.0 -1.8

hwire m3 [expr {-$edge}] $edge $y_vss 0.4
foreach x {-27.0 -24.0 -21.0 -12.5 -7.5 -2.5 2.5 7.5 12.5 21.0 24.0 27.0} {
    cut via2 $x $y_vss
}
pin vss m3 [expr {-$edge + 0.2}] $y_vss

foreach side {-1 1} {
    # gate_p, gate_n: cap bottom plate, RB's outer end and the riser to the transconductor
    set x [expr {$side * 16.0}]
    rect m5 [expr {$x - 0.3}] 55.9 [expr {$x + 0.3}] [expr {$y_bias + 0.2}]
    hwire m3 [expr {$side * 20.54}] [expr {$x - $side * 0.2}] $y_bias 0.3
    cut via2 [expr {$side * 20.34}] $y_bias
    cut via3 $x $y_bias
    cut via4 $x $y_bias
    vwire m4 $x [expr {$y_bias - 0.2}] [expr {$y_gm - 2.22 + 0.2}] 0.4
    # rfp, rfn: top plate up to RT's lower contact
    set x [expr {$side * 24.0}]
    vwire m6 $x 54.0 58.7 2.0
    square via5 $x 58.025 0.62
    square m5 $x 58.025 0.8
    cut via4 $x 58.025
    square m4 $x 58.025 0.4
    cut via3 $x 58.025
    hwire m3 [expr {$x - 3.5}] [expr {$x + 3.5}] 58.025 0.3
    foreach dx {-3.0 0.0 3.0} { cut via2 [expr {$x + $dx}] 58.025 }
}

# TRANSCONDUCTOR
# M1 (A) and M2 (B) as 2-finger units in common centroid. The end dummies lie wholly on vss, since LVS drops
# a dummy only when its drain, gate and source share one net.

set gm_pattern {D A B B A A B B A A B B A D}
set gm_pitch 1.8
set track_dp [expr {$y_gm + 1.6}]
set track_source_p [expr {$y_gm + 0.45}]
set track_source_n [expr {$y_gm - 0.45}]
set track_dn [expr {$y_gm - 1.6}]
set track_gate_p [expr {$y_gm - 2.22}]
set track_gate_n [expr {$y_gm - 2.9}]
set index 0
foreach kind $gm_pattern {
    set x [expr {($index - 6.5) * $gm_pitch}]
    place gm_unit $x $y_gm
    switch $kind {
        A {
            cut via2 $x $track_dp
            cut via2 [expr {$x - 0.51}] $track_source_p
            cut via2 [expr {$x + 0.51}] $track_source_p
            cut via2 $x $track_gate_p
        }
        B {
            cut via2 $x $track_dn
            cut via2 [expr {$x - 0.51}] $track_source_n
            cut via2 [expr {$x + 0.51}] $track_source_n
            # Take the gate down past the gate_p track.
            rect m2 [expr {$x - 0.355}] [expr {$track_gate_n - 0.15}] [expr {$x - 0.155}] [expr {$y_gm - 2.3}]
            cut via2 [expr {$x - 0.255}] $track_gate_n
        }
        D { rect m1 [expr {$x - 0.64}] [expr {$y_gm + 1.5}] [expr {$x + 0.64}] [expr {$y_gm + 3.3}] }
    }
    incr index
}
hwire m3 [expr {$x_dp - 0.2}] 10.1 $track_dp 0.2
hwire m3 -12.4 12.4 $track_source_p 0.4
hwire m3 -8.8 11.2 $track_source_n 0.4
hwire m3 -8.3 [expr {$x_dn + 0.2}] $track_dn 0.2
hwire m3 -16.2 10.1 $track_gate_p 0.3
hwire m3 -10.1 16.2 $track_gate_n 0.3
cut via3 $x_dp $track_dp
cut via3 $x_dn $track_dn
cut via3 -16.0 $track_gate_p
cut via3 16.0 $track_gate_n
pin dp m3 -1.8 $track_dp
pin dn m3 1.8 $track_dn
pin source_p m3 -3.0 $track_source_p
pin source_n m3 3.0 $track_source_n
pin gate_p m3 -3.0 $track_gate_p
pin gate_n m3 3.0 $track_gate_n

# Sources down to RS1 and RS2
foreach {x track} [list -11.0 $track_source_p 11.0 $track_source_n] {
    cut via3 $x $track
    vwire m4 $x [expr {$y_degeneration + 3.09 - 0.2}] [expr {$track + 0.2}] 0.4
    stack $x [expr {$y_degeneration + 3.09}] 2 4
}

# SUBSTRATE TIES
# The ring around M1 and M2 is vss; it reaches the vss line through two Metal4 straps.

set ring_x 13.5
set ring_bottom [expr {$y_gm - 3.3}]
set ring_top [expr {$y_gm + 3.3}]
ring psd [expr {-$ring_x}] $ring_bottom $ring_x $ring_top 0.6
ring psc [expr {-$ring_x}] $ring_bottom $ring_x $ring_top 0.3
foreach side {-1 1} {
    set x [expr {$side * $ring_x}]
    vwire m1 $x [expr {$ring_bottom - 0.8}] $ring_bottom 0.3
    stack $x [expr {$ring_bottom - 0.6}] 1 4
    vwire m4 $x [expr {$y_vss - 0.2}] [expr {$ring_bottom - 0.4}] 0.4
    cut via3 $x $y_vss
}

# N-well ties along every PMOS row, 1 um wide, each tied to the vdd rails at both edges.
set ntap_rows [list [expr {$well_bottom + 1.0}] [expr {$y_trim + 2.4}] [expr {$y_mirror + 2.4}] [expr {$y_upper + 3.2}]]
rect nwell -28.9 $well_bottom 28.9 $well_top
foreach y $ntap_rows {
    hwire nsd -28.4 28.4 $y 1.0
    hwire nsc -27.5 27.5 $y 0.3
    hwire m1 -28.2 28.2 $y 0.3
    foreach side {-1 1} { stack [expr {$side * $x_vdd}] $y 1 4 }
}

# BLEEDS
# MBF3/MBF5 share one 44-finger stripe and MBT3/MBT5 one 20-finger stripe; the drains alternate dp, dn, dn, dp.
# The generator's Metal2 gate straps carry ib_mirror and vtrim along the rows: Metal3 gate tracks there would
# sit beside dp only.

proc bleed {name x y fingers} {
    global bleed_offset
    place $name $x $y
    for {set k 0} {$k <= $fingers} {incr k} {
        set xs [expr {$x + ($k - $fingers / 2.0) * 0.88}]
        if {$k % 2 == 0} {
            cut via2 $xs $y
        } elseif {(($k - 1) / 2) % 4 == 0 || (($k - 1) / 2) % 4 == 3} {
            cut via2 $xs [expr {$y + $bleed_offset}]
        } else {
            cut via2 $xs [expr {$y - $bleed_offset}]
        }
    }
}

proc bleed_gate {x y fingers gates} {
    foreach k $gates { cut via2 [expr {$x + ($k - $fingers / 2.0 + 0.5) * 0.88}] [expr {$y + 1.22}] }
}

set bleed_offset 0.6
bleed bleed_fixed 0.0 $y_fixed 44
hwire m3 -18.7 18.7 [expr {$y_fixed + $bleed_offset}] 0.2
hwire m3 -18.7 18.7 [expr {$y_fixed - $bleed_offset}] 0.2
hwire m3 -28.2 28.2 $y_fixed 0.2
bleed_gate 0.0 $y_fixed 44 {0 1 33 34}
hwire m3 [expr {-$edge}] -17.84 [expr {$y_fixed + 1.22}] 0.3
hwire m3 9.92 11.2 [expr {$y_fixed + 1.22}] 0.3
pin ib_mirror m3 [expr {-$edge + 0.2}] [expr {$y_fixed + 1.22}]

bleed bleed_trim -2.5 $y_trim 20
hwire m3 [expr {$x_dp - 0.2}] 3.9 [expr {$y_trim + $bleed_offset}] 0.2
hwire m3 -9.6 [expr {$x_dn + 0.2}] [expr {$y_trim - $bleed_offset}] 0.2
hwire m3 -28.2 28.2 $y_trim 0.2
bleed_gate -2.5 $y_trim 20 {18 19}
hwire m3 4.78 $edge [expr {$y_trim + 1.22}] 0.3
pin vtrim m3 [expr {$edge - 0.2}] [expr {$y_trim + 1.22}]

# MB0: a diode, its drains up to a local strip and down to ib_mirror on the bottom gate strap
place bleed_diode 10.5 $y_trim
foreach k {0 2 4} { cut via2 [expr {10.5 + ($k - 2) * 0.88}] $y_trim }
foreach k {1 3} { cut via2 [expr {10.5 + ($k - 2) * 0.88}] [expr {$y_trim + $bleed_offset}] }
foreach k {0 1 2 3} { cut via2 [expr {10.5 + ($k - 1.5) * 0.88}] [expr {$y_trim - 1.22}] }
hwire m3 8.64 12.36 [expr {$y_trim + $bleed_offset}] 0.2
hwire m3 8.98 12.02 [expr {$y_trim - 1.22}] 0.3
rect m3 10.0 [expr {$y_fixed + 1.07}] 11.0 [expr {$y_trim - 1.07}]
cut via3 10.5 [expr {$y_trim + $bleed_offset}]
cut via3 10.5 [expr {$y_trim - 1.22}]
vwire m4 10.5 [expr {$y_trim - 1.42}] [expr {$y_trim + $bleed_offset + 0.2}] 0.4

foreach y [list [expr {$y_fixed + $bleed_offset}] [expr {$y_trim + $bleed_offset}]] { cut via3 $x_dp $y }
foreach y [list [expr {$y_fixed - $bleed_offset}] [expr {$y_trim - $bleed_offset}]] { cut via3 $x_dn $y }

# MIRROR
# Sixteen half units (w 6, ng 3) in one row, each group symmetric about x = 0; Dp, Dn are M3, M5 and Op, On M4, M6.
# vdd runs down the middle, sp and sn on either side of it at equal spacing; the diode units join their drains to
# their gate straps on Metal2.

set mirror_pattern {X Op On Op On Dp Dn Op On On Op Dn Dp On Op On Op X}
set mirror_pitch 2.3
set track_sp [expr {$y_mirror + 0.665}]
set track_vdd $y_mirror
set track_sn [expr {$y_mirror - 0.665}]
set gate_dp [expr {$y_mirror + 1.22}]
set gate_dn [expr {$y_mirror - 1.22}]
set index 0
foreach kind $mirror_pattern {
    set x [expr {($index - 8.5) * $mirror_pitch}]
    place mirror_half $x $y_mirror
    # Left units have their sources on stripes 0 and 2, right units on 1 and 3.
    set flip [expr {$index > 8}]
    for {set k 0} {$k < 4} {incr k} {
        set xs [expr {$x + ($k - 1.5) * 0.51}]
        if {$kind eq "X" || ($k + $flip) % 2 == 0} {
            cut via2 $xs $track_vdd
        } else {
            switch $kind {
                Op { cut via2 $xs $track_sp }
                On { cut via2 $xs $track_sn }
                Dp { rect m2 [expr {$xs - 0.16}] [expr {$y_mirror + 0.8}] [expr {$xs + 0.16}] [expr {$gate_dp + 0.145}] }
                Dn { rect m2 [expr {$xs - 0.16}] [expr {$gate_dn - 0.145}] [expr {$xs + 0.16}] [expr {$y_mirror - 0.8}] }
            }
        }
    }
    switch $kind {
        Op - Dp { cut via2 $x $gate_dp }
        On - Dn { cut via2 $x $gate_dn }
        X { vwire m1 $x [expr {$y_mirror + 1.15}] [expr {$y_mirror + 2.4}] 0.3 }
    }
    incr index
}
hwire m3 -17.8 17.8 $track_sp 0.2
hwire m3 -17.8 17.8 $track_sn 0.2
hwire m3 -28.2 28.2 $track_vdd 0.3
hwire m3 -17.6 17.6 $gate_dp 0.2
hwire m3 -17.6 17.6 $gate_dn 0.2
cut via3 $x_dp $gate_dp
cut via3 $x_dn $gate_dn
cut via3 $x_sp $track_sp
cut via3 $x_sn $track_sn
vwire m4 $x_dp [expr {$track_dp - 0.2}] [expr {$gate_dp + 0.2}] 0.4
vwire m4 $x_dn [expr {$track_dn - 0.2}] [expr {$gate_dn + 0.2}] 0.4
pin sp m3 1.0 $track_sp
pin sn m3 -1.0 $track_sn

# QUAD
# M9 (gn) and M7 (gp) above, M10 (gp) and M8 (gn) below: sn feeds the left column, sp the right one.

set source_upper [expr {$y_upper - 1.0}]
set drain_upper [expr {$y_upper + 1.2}]
set source_lower [expr {$y_lower + 1.0}]
set drain_lower [expr {$y_lower - 1.2}]
set gate_upper [expr {$y_upper - 2.125}]
set gate_lower [expr {$y_lower + 2.125}]
foreach x {-6.0 6.0} {
    place quad_upper $x $y_upper
    place quad_lower $x $y_lower
    for {set k 0} {$k <= 20} {incr k} {
        set xs [expr {$x + ($k - 10) * 0.51}]
        if {$k % 2 == 0} {
            cut via2 $xs $source_upper
            cut via2 $xs $source_lower
        } else {
            cut via2 $xs $drain_upper
            cut via2 $xs $drain_lower
        }
    }
}
foreach {side x_riser} [list -1 $x_sn 1 $x_sp] {
    foreach y [list $source_upper $source_lower] {
        hwire m3 [expr {$side * 0.8}] [expr {$x_riser + $side * 0.2}] $y 0.4
        cut via3 $x_riser $y
    }
}
vwire m4 $x_sn [expr {$track_sn - 0.2}] [expr {$source_upper + 0.2}] 0.4
vwire m4 $x_sp [expr {$track_sp - 0.2}] [expr {$source_upper + 0.2}] 0.4
hwire m3 -11.3 11.3 $drain_upper 0.4
hwire m3 -11.3 11.3 $drain_lower 0.4

# Quad gate straps: gp crosses on Metal4 at x = 0, gn bridges on Metal5.
foreach x {-6.0 6.0} {
    for {set k 0} {$k < 20} {incr k} {
        cut via2 [expr {$x + ($k - 9.5) * 0.51}] $gate_upper
        cut via2 [expr {$x + ($k - 9.5) * 0.51}] $gate_lower
    }
}
hwire m3 [expr {-$edge}] -0.9 $gate_upper 0.3
hwire m3 -0.3 $edge $gate_upper 0.3
hwire m3 -11.3 0.3 $gate_lower 0.3
hwire m3 0.9 11.3 $gate_lower 0.3
cut via3 0.0 $gate_upper
cut via3 0.0 $gate_lower
vwire m4 0.0 [expr {$gate_lower - 0.2}] [expr {$gate_upper + 0.2}] 0.3
set gate_middle [expr {($gate_upper + $gate_lower) / 2.0}]
stack -1.5 $gate_upper 3 5
stack 1.5 $gate_lower 3 5
vwire m5 -1.5 [expr {$gate_middle - 0.15}] $gate_upper 0.3
hwire m5 -1.65 1.65 $gate_middle 0.3
vwire m5 1.5 $gate_lower [expr {$gate_middle + 0.15}] 0.3
pin gn m3 [expr {-$edge + 0.2}] $gate_upper
pin gp m3 [expr {$edge - 0.2}] $gate_upper

# IF outputs up to the top edge
cut via3 -3.0 $drain_upper
cut via3 3.0 $drain_lower
vwire m4 -3.0 [expr {$drain_upper - 0.2}] $y_top 0.4
vwire m4 3.0 [expr {$drain_lower - 0.2}] $y_top 0.4
pin ifp m4 -3.0 [expr {$y_top - 0.2}]
pin ifn m4 3.0 [expr {$y_top - 0.2}]

# SUPPLY
# vdd rails on Metal4 at both edges, joined by a Metal3 rail along the top; every PMOS row's source track lands on them.

foreach side {-1 1} {
    set x [expr {$side * $x_vdd}]
    vwire m4 $x $well_bottom $y_top 0.8
    foreach y [list $y_fixed $y_trim $track_vdd] { cut via3 $x $y }
    cut via3 $x [expr {$y_top - 0.5}]
}
hwire m3 [expr {-$edge}] $edge [expr {$y_top - 0.5}] 1.0
pin vdd m3 -10.0 [expr {$y_top - 0.5}]

# OUTPUT

select top cell
gds write build/layout/lbm_core.gds
quit -noprompt
