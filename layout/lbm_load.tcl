# All figures are in um. The IF loads and the sense dividers are mirror-symmetric about x = 0: ifp on the left.

drc off
units microns
file mkdir build/layout

source layout/drawing.tcl

# DEVICES

# At l 0.5 and 1 the generator's full-length Metal2 stripes end 0.15 um from the gate strap (M2.b): shorten them.
device load_pair_unit sg13_lv_nmos w 2 l 1 nf 1 conn_gates 1 viasrc 80 viadrn 80
device load_tail sg13_lv_nmos w 2.5 l 1 nf 8 conn_gates 1 topc 1 botc 0 viasrc 80 viadrn 80
device load_nb_diode sg13_lv_nmos w 2.5 l 1 nf 4 conn_gates 1 topc 1 botc 0 viasrc 80 viadrn 80
# MNB's 0.5 um stripes are too small for Metal2 (M2.d): it is wired on Metal1.
device load_nb_pull sg13_lv_nmos w 0.5 l 0.13 nf 1 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0
device load_mirror_unit sg13_lv_pmos w 2 l 1 nf 2 conn_gates 1 topc 0 botc 1 viasrc 80 viadrn 80
device load_bias_four sg13_lv_pmos w 2 l 0.5 nf 4 conn_gates 1 topc 0 botc 1 viasrc 80 viadrn 80
device load_bias_two sg13_lv_pmos w 2 l 0.5 nf 2 conn_gates 1 topc 0 botc 1 viasrc 80 viadrn 80
device load_switch sg13_lv_pmos w 2 l 0.13 nf 4 conn_gates 1 topc 0 botc 1
device load_trim_pull sg13_lv_pmos w 1 l 0.13 nf 1 conn_gates 1 topc 0 botc 1
# Long resistors are straight segments in series: RT 4 x 29.5, RS and RST 2 x 38.55, RB and RBT 3 x 34.1.
device load_rl rppd w 4 l 11.29 bar 0 guard 0
device load_rt rppd w 4 l 29.5 bar 0 guard 0
device load_r38 rppd w 1 l 38.55 bar 0 guard 0
device load_r34 rppd w 1 l 34.1 bar 0 guard 0
device load_cc cap_cmim w 22.4 l 22.4
device load_c_side cap_cmim w 11.55 l 11.55
device load_cb cap_cmim w 13.4 l 13.4
device load_cbt cap_cmim w 9.3 l 9.3

cellname create lbm_load
load lbm_load

# FLOORPLAN
# From the bottom: vss rail, resistor field (RL and RT in the middle, the 1 um dividers either side) with the MIM
# caps over it, substrate ties, NMOS row, PMOS row, n-well ties under the vdd rail.

set edge 26.0
set y_vss 0.7
set y_low 3.5
set y_tap 48.2
set y_n 50.4
set y_p 53.9
set y_vdd 56.1

# NMOS tracks (Metal3) and PMOS tracks
set n_plus [expr {$y_n + 0.5}]
set n_mid $y_n
set n_minus [expr {$y_n - 0.5}]
set n_gate [expr {$y_n + 1.375}]
set pair_top [expr {$y_n + 1.22}]
set pair_bottom [expr {$y_n - 1.22}]
set y_en [expr {$y_n + 1.875}]
set p_gate [expr {$y_p - 1.125}]
set p_low [expr {$y_p - 0.3}]
set p_high [expr {$y_p + 0.4}]

# Interface tracks between the field and the rows
set y_cmt 46.4
set y_div 47.1
set y_tab 47.0

# Metal4 risers
set x_vss -25.2
set x_vtrim 23.7
set x_div_left -23.7
set x_div_right 22.34
set x_cmt_left -19.27
set x_cmt_right 15.54
set x_tgt -15.19
set x_div_up -22.0
set x_vdd 10.0
set x_md 7.0
set x_nb -8.5
set x_disable -24.2

# RESISTOR FIELD
# Heads: a segment's Metal2 pad lies 0.24 um beyond its body. Segments of one length stand 0.36 um apart, so that
# their pSD and EXTBlock merge (EXTB.b, EXTB.c); where the length changes, a head faces the next body's SalBlock
# (Sal.d) and the gap is 0.71 um.

proc slot {side k} {
    set step [expr {($side < 0 && $k >= 8) || ($side > 0 && $k >= 4) ? 0.35 : 0.0}]
    expr {$side * (9.75 + 1.36 * $k + $step)}
}

set half38 19.275
set half34 17.05
set y38 [expr {$y_low + $half38 + 0.24}]
set y34 [expr {$y_low + $half34 + 0.24}]
set top38 [expr {$y38 + $half38 + 0.24}]
set top34 [expr {$y34 + $half34 + 0.24}]

# Left: RS1 RS2 (ifp to cms), RST1 RST2 (tgt to cmt), RB (cms to divider_supply).
# Right: RS3 RS4 (ifn to cms), RBT1 RBT2 (cmt to divider_supply).
foreach side {-1 1} {
    for {set k 0} {$k < 4} {incr k} { place load_r38 [slot $side $k] $y38 }
}
for {set k 4} {$k < 8} {incr k} { place load_r38 [slot -1 $k] $y38 }
for {set k 8} {$k < 11} {incr k} { place load_r34 [slot -1 $k] $y34 }
for {set k 4} {$k < 10} {incr k} { place load_r34 [slot 1 $k] $y34 }

# Series joints on Metal1, alternating top and bottom
foreach side {-1 1} {
    foreach {k y} [list 0 $top38 1 $y_low 2 $top38] { hwire m1 [slot $side $k] [slot $side [expr {$k + 1}]] $y 0.29 }
}
foreach {k y} [list 4 $y_low 5 $top38 6 $y_low 8 $top34 9 $y_low] { hwire m1 [slot -1 $k] [slot -1 [expr {$k + 1}]] $y 0.29 }
foreach {k y} [list 4 $y_low 5 $top34 6 $y_low 7 $top34 8 $y_low] { hwire m1 [slot 1 $k] [slot 1 [expr {$k + 1}]] $y 0.29 }

# RL pair between dummies, RT above them
set y_rl 8.5
set x_centre {-6.54 -2.18 2.18 6.54}
set y_rt 30.68
set rl_low [expr {$y_rl - 5.885}]
set rl_high [expr {$y_rl + 5.885}]
set rt_low [expr {$y_rt - 14.99}]
set rt_high [expr {$y_rt + 14.99}]
foreach x $x_centre {
    place load_rl $x $y_rl
    place load_rt $x $y_rt
}
hwire m1 -6.54 -2.18 $rt_low 0.29
hwire m1 -2.18 2.18 $rt_high 0.29
hwire m1 2.18 6.54 $rt_low 0.29

# vss rail; RL's low ends and both ends of the dummies
hwire m3 [expr {-$edge}] $edge $y_vss 1.0
foreach x $x_centre {
    vwire m2 $x 0.5 $rl_low 0.4
    cut via2 $x $y_vss
}
foreach x {-6.54 6.54} { vwire m2 $x $rl_low $rl_high 0.4 }
pin vss m3 -20.0 $y_vss

# ifp, ifn: RL's high end, RS1 or RS3, the sense cap's bottom plate and the pin, on Metal4
foreach {side net} {-1 ifp 1 ifn} {
    set x [expr {$side * 3.0}]
    set x_rs [slot $side 0]
    stack $x $rl_high 2 4
    vwire m4 $x 0.0 [expr {$rl_high + 0.2}] 0.4
    vwire m2 $x_rs 2.0 $y_low 0.4
    stack $x_rs 2.2 2 4
    hwire m4 $x_rs $x 2.2 0.4
    stack $x 12.0 4 5
    pin $net m4 $x 0.2
}

# cms: RS2, RS4 and RB on a Metal3 track along the low heads, up the middle on Metal4 to M2's gates
hwire m3 [expr {[slot -1 8] - 0.25}] [expr {[slot 1 3] + 0.25}] $y_low 0.3
foreach x [list [slot -1 3] [slot -1 8] [slot 1 3]] { cut via2 $x $y_low }
cut via3 0.0 $y_low
vwire m4 0.0 [expr {$y_low - 0.2}] [expr {$pair_top + 0.2}] 0.4

# tgt: RST1, RT's first segment and CST's bottom plate
hwire m3 [expr {$x_tgt - 0.25}] -6.29 $rt_high 0.3
cut via2 -6.54 $rt_high
stack $x_tgt $top38 2 4
cut via3 $x_tgt $rt_high
stack $x_tgt 28.8 4 5
vwire m4 $x_tgt 28.6 [expr {$p_low + 0.2}] 0.4

# RT's last segment to the substrate ties
vwire m2 6.54 $rt_high [expr {$y_tap + 0.2}] 0.4
cut via1 6.54 $y_tap

# cmt: RST2, RBT1, the caps' top plates, M1's gates
hwire m3 [expr {$x_cmt_left - 0.25}] [expr {$x_cmt_right + 0.25}] $y_cmt 0.3
stack $x_cmt_left $top38 2 4
vwire m4 $x_cmt_left $top38 $y_tab 0.4
cut via3 $x_cmt_left $y_cmt
stack $x_cmt_right $top34 2 4
vwire m4 $x_cmt_right $top34 [expr {$pair_bottom + 0.2}] 0.4
cut via3 $x_cmt_right $y_cmt

# divider_supply: RB, RBT2 and MSW
hwire m3 [expr {$x_div_left - 0.25}] [expr {$x_div_right + 0.25}] $y_div 0.3
foreach x [list $x_div_left $x_div_right] {
    stack $x $top34 2 4
    vwire m4 $x $top34 [expr {$y_div + 0.2}] 0.4
    cut via3 $x $y_div
}
cut via3 $x_div_up $y_div
vwire m4 $x_div_up [expr {$y_div - 0.2}] [expr {$p_low + 0.2}] 0.4

# MIM CAPS
# Over the field. Bottom plates (Metal5): CS1 ifp, CS2 ifn, CST tgt, and CB, CBT, CC on vdd, joined on Metal5.
# Top plates (TopMetal1): cms joins CS1, CS2 and CB, cmt joins CST and CBT; each comes down once.

place load_c_side -7.225 8.975
place load_c_side 7.225 8.975
place load_c_side -19.025 23.175
place load_cb -6.8 38.3
place load_cbt -20.15 40.35
place load_cc 13.7 33.8
rect m5 -15.0 38.0 -14.0 40.0
rect m5 0.4 38.0 2.0 40.0
stack $x_vdd 44.8 4 5

rect m6 -2.5 8.0 2.5 10.0
rect m6 -2.0 8.0 -0.2 32.6
rect m6 -23.0 28.0 -21.0 36.6
rect m6 [expr {$x_cmt_left - 1.0}] 44.0 [expr {$x_cmt_left + 1.0}] 47.7
rect m6 [expr {$x_vtrim - 1.0}] 44.0 [expr {$x_vtrim + 1.0}] 47.7

# A top plate down to Metal4 beside the bottom plates
proc plate_down {x y} {
    square via5 $x $y 0.62
    square m5 $x $y 0.8
    cut via4 $x $y
    square m4 $x $y 0.4
}
plate_down 0.0 9.0
plate_down $x_cmt_left $y_tab
plate_down $x_vtrim $y_tab

# SUBSTRATE AND WELL TIES

hwire psd -25.6 25.6 $y_tap 0.6
hwire psc -25.3 25.3 $y_tap 0.3
hwire m1 -25.4 25.4 $y_tap 0.3
stack $x_vss $y_tap 1 4
vwire m4 $x_vss [expr {$y_vss - 0.2}] [expr {$y_tap + 0.2}] 0.4
cut via3 $x_vss $y_vss

rect nwell -25.9 [expr {$y_n + 2.0}] 25.9 57.0
hwire nsd -25.4 25.4 $y_vdd 1.0
hwire nsc -24.5 24.5 $y_vdd 0.3
hwire m1 -25.2 25.2 $y_vdd 0.3
hwire m3 [expr {-$edge}] $edge $y_vdd 0.8
foreach x {-25.0 -20.0 -10.3 0.0 20.0 25.0} { stack $x $y_vdd 1 3 }
vwire m4 $x_vdd 44.6 [expr {$y_vdd + 0.2}] 0.4
cut via3 $x_vdd $y_vdd
pin vdd m3 -20.0 $y_vdd

# A source stripe down to the substrate ties (NMOS) or up to the well ties (PMOS) on Metal1
# The generator narrows a stripe's free end to 0.26 um; a stub of that width leaves no notch (M1.b).
proc to_vss {x y {width 0.26}} {
    global y_tap
    vwire m1 $x [expr {$y_tap - 0.15}] $y $width
}
proc to_vdd {x y} {
    global y_vdd
    vwire m1 $x $y [expr {$y_vdd + 0.15}] 0.26
}

# NMOS ROW
# MNB, MN0, MNT, then the CMFB pair M1 (A) and M2 (B) in common centroid between dummies.

set x_mnb -24.2
set x_mn0 -17.0
set x_mnt -7.5

place load_nb_pull $x_mnb $y_n
to_vss [expr {$x_mnb - 0.26}] [expr {$y_n - 0.2}] 0.3
hwire m1 [expr {$x_mnb + 0.26}] [expr {$x_mn0 - 2.76}] [expr {$y_n - 0.1}] 0.2
cut via2 $x_mnb [expr {$y_n + 0.375}]
hwire m2 [expr {$x_mnb - 0.4}] [expr {$x_mnb + 0.4}] [expr {$y_n + 0.375}] 0.2
square m3 $x_mnb [expr {$y_n + 0.375}] 0.4
cut via3 $x_mnb [expr {$y_n + 0.375}]
vwire m4 $x_disable [expr {$y_n + 0.175}] [expr {$p_gate + 0.2}] 0.4

place load_nb_diode $x_mn0 $y_n
foreach k {0 2 4} { cut via2 [expr {$x_mn0 + ($k - 2) * 1.38}] $n_plus }
foreach k {1 3} { to_vss [expr {$x_mn0 + ($k - 2) * 1.38}] [expr {$y_n - 1.2}] }
rect m3 [expr {$x_mn0 - 3.0}] [expr {$n_plus - 0.1}] [expr {$x_mn0 + 3.0}] [expr {$n_gate + 0.1}]

place load_tail $x_mnt $y_n
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$x_mnt + ($k - 4) * 1.38}]
    if {$k % 2} { cut via2 $x $n_minus } else { to_vss $x [expr {$y_n - 1.2}] }
}
foreach x [list [expr {$x_mn0 - 0.69}] [expr {$x_mn0 + 0.69}] [expr {$x_mnt - 2.07}] [expr {$x_mnt + 2.07}]] {
    cut via2 $x $n_gate
}
hwire m3 [expr {$x_mn0 - 3.0}] [expr {$x_mnt + 2.3}] $n_gate 0.2
cut via3 $x_nb $n_gate
vwire m4 $x_nb [expr {$n_gate - 0.2}] [expr {$p_low + 0.2}] 0.4

set index 0
foreach kind {D A B B A D} {
    set x [expr {6.0 + 2.0 * $index}]
    place load_pair_unit $x $y_n
    switch $kind {
        A {
            cut via2 [expr {$x - 0.69}] $n_plus
            cut via2 [expr {$x + 0.69}] $n_minus
            cut via2 $x $pair_bottom
        }
        B {
            cut via2 [expr {$x - 0.69}] $n_mid
            cut via2 [expr {$x + 0.69}] $n_minus
            cut via2 $x $pair_top
        }
        D { rect m1 [expr {$x - 0.84}] [expr {$y_tap - 0.15}] [expr {$x + 0.84}] [expr {$y_n + 1.325}] }
    }
    incr index
}
hwire m3 [expr {$x_mnt - 4.39}] 14.94 $n_minus 0.2
hwire m3 [expr {$x_md - 0.25}] 13.56 $n_plus 0.2
hwire m3 9.06 [expr {$x_vtrim + 0.25}] $n_mid 0.2
hwire m3 -0.25 12.25 $pair_top 0.2
hwire m3 7.85 [expr {$x_cmt_right + 0.25}] $pair_bottom 0.2
cut via3 0.0 $pair_top
cut via3 $x_cmt_right $pair_bottom
cut via3 $x_md $n_plus
cut via3 $x_vtrim $n_mid

# PMOS ROW
# MSW, MP0, MPT, MPN, the CMFB mirror M3 (A) and M4 (B) as A B B A, MVT.

set x_msw -22.0
set x_mp0 -17.5
set x_mpt -12.5
set x_mpn -8.5
set x_mvt 21.5

place load_switch $x_msw $y_p
foreach k {0 1 2 3 4} {
    set x [expr {$x_msw + ($k - 2) * 0.51}]
    if {$k % 2} { to_vdd $x [expr {$y_p + 0.9}] } else { cut via2 $x $p_low }
}
foreach k {0 1 2 3} { cut via2 [expr {$x_msw + ($k - 1.5) * 0.51}] $p_gate }

foreach {x track} [list $x_mp0 $p_high $x_mpt $p_low] {
    place load_bias_four $x $y_p
    foreach k {0 1 2 3 4} {
        set xs [expr {$x + ($k - 2) * 0.88}]
        if {$k % 2} { to_vdd $xs [expr {$y_p + 0.9}] } else { cut via2 $xs $track }
    }
    foreach k {0 1 2 3} { cut via2 [expr {$x + ($k - 1.5) * 0.88}] $p_gate }
}
place load_bias_two $x_mpn $y_p
cut via2 [expr {$x_mpn - 0.88}] $p_low
cut via2 [expr {$x_mpn + 0.88}] $p_low
to_vdd $x_mpn [expr {$y_p + 0.9}]
foreach dx {-0.44 0.44} { cut via2 [expr {$x_mpn + $dx}] $p_gate }

set index 0
foreach kind {A B B A} {
    set x [expr {5.0 + 4.0 * $index}]
    place load_mirror_unit $x $y_p
    set track [expr {$kind eq "A" ? $p_high : $p_low}]
    cut via2 [expr {$x - 1.38}] $track
    cut via2 [expr {$x + 1.38}] $track
    to_vdd $x [expr {$y_p + 0.9}]
    cut via2 [expr {$x - 0.69}] $p_gate
    cut via2 [expr {$x + 0.69}] $p_gate
    incr index
}

# MVT sits 0.5 um low so that its gate strap is on the row's gate track.
place load_trim_pull $x_mvt [expr {$y_p - 0.5}]
cut via2 [expr {$x_mvt - 0.26}] $p_low
to_vdd [expr {$x_mvt + 0.26}] [expr {$y_p - 0.1}]
cut via2 $x_mvt $p_gate
hwire m2 [expr {$x_mvt - 0.4}] [expr {$x_mvt + 0.4}] $p_gate 0.2
vwire m3 $x_mvt $y_en $p_gate 0.2

# PMOS tracks
hwire m3 [expr {-$edge}] [expr {$x_msw + 1.4}] $p_gate 0.2
hwire m3 -20.15 [expr {$x_mpn + 1.4}] $p_gate 0.2
hwire m3 3.2 18.8 $p_gate 0.2
hwire m3 [expr {$x_mvt - 0.25}] [expr {$x_mvt + 0.25}] $p_gate 0.2
hwire m3 [expr {-$edge}] [expr {$x_mvt + 0.1}] $y_en 0.2
hwire m3 [expr {$x_msw - 1.27}] [expr {$x_msw + 1.27}] $p_low 0.2
hwire m3 [expr {$x_tgt - 0.25}] [expr {$x_mpt + 2.01}] $p_low 0.2
hwire m3 [expr {$x_mpn - 1.13}] [expr {$x_mpn + 1.13}] $p_low 0.2
hwire m3 7.37 [expr {$x_vtrim + 0.25}] $p_low 0.2
hwire m3 [expr {-$edge}] [expr {$x_mp0 + 2.01}] $p_high 0.2
hwire m3 3.37 18.63 $p_high 0.2

# MP0's diode joint
vwire m3 -20.0 [expr {$p_gate - 0.1}] [expr {$p_high + 0.1}] 0.2

# Rows to risers
cut via3 $x_disable $p_gate
cut via3 $x_div_up $p_low
cut via3 $x_tgt $p_low
cut via3 $x_nb $p_low
cut via3 $x_md $p_gate
cut via3 $x_md $p_high
vwire m4 $x_md [expr {$n_plus - 0.2}] [expr {$p_high + 0.2}] 0.4
cut via3 $x_vtrim $p_low

# vtrim: the pair's and the mirror's drains, MVT, CC's top plate and the pin at the bottom right
vwire m4 $x_vtrim 0.0 [expr {$p_low + 0.2}] 0.4
pin vtrim m4 $x_vtrim 0.2

pin ibias m3 [expr {-$edge + 0.1}] $p_high
pin disable m3 [expr {-$edge + 0.1}] $p_gate
pin en m3 [expr {-$edge + 0.1}] $y_en

# OUTPUT

select top cell
gds write build/layout/lbm_load.gds
quit -noprompt
