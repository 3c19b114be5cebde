#------------------------------------------------------------------------------
# dline.tcl   Magic layout of the delay line
#------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dline.tcl
# writes build/layout/dline.gds. Devices come from the kit's generators; every
# wire, via, tap and label below is drawn here.
#
# Floorplan, bottom to top: VSS rail with substrate taps, NMOS row, gate
# channel, PMOS row in one n-well, VDD rail with n-well taps. Metal1 leaves
# each device column, metal2 runs in numbered tracks over the rows and in the
# gate channel, metal3 risers join a net's tracks. Left to right: MIM
# capacitors of the replica bias, resistor bank, bias, replica stages, mux,
# five ring stages drawn alike and abutted.

drc off
snap internal
units microns
cellname create dline
load dline

#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------
set yn_top  12.0     ;# top of every NMOS diffusion
set yp_bot  20.4     ;# bottom of every PMOS diffusion
set y_vss   0.0      ;# VSS rail 0 to 1
set y_vdd   29.9     ;# VDD rail 29.9 to 30.9

proc track_y {row index} {
    switch $row {
        n { return [expr {11.6 - 0.6 * $index}] }
        g { return [expr {13.0 + 0.6 * $index}] }
        p { return [expr {20.8 + 0.6 * $index}] }
    }
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# square contact centred at x y
proc cut {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

#------------------------------------------------------------------------------
# Book-keeping of connections
#------------------------------------------------------------------------------
# points(row,net) holds the x of every via on that net's track; stubs and
# risers are kept to check that no two nets meet.
array set points {}
array set track  {}
set stubs  {}
set risers {}

proc connect {row net x} {
    global points
    lappend points($row,$net) $x
}

proc track_of {row net} {
    global track
    if {![info exists track($row,$net)]} {
        error "net $net has no track in row $row"
    }
    return $track($row,$net)
}

#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------
# dev NAME MODEL ROW X W L NF D G S
# Columns alternate source and drain from the left, so an even column is S.
# NMOS have their gate contacts on top, PMOS at the bottom, both facing the
# gate channel. A diode joins its drain columns to the gate bar.
array set devices {}

proc dev {name model row x w l nf d g s {diode 0}} {
    global yn_top yp_bot devices
    set pitch [expr {$l + 0.29}]
    if {$row eq "n"} {
        set y [expr {$yn_top - 0.13 - $w}]
        set params [list w $w l $l nf $nf guard 0 topc 1 botc 0]
        set col0 [expr {$x + 0.145}]
        set width [expr {$nf * $pitch + 0.29}]
    } else {
        set y [expr {$yp_bot - 0.5}]
        set params [list w $w l $l nf $nf guard 0 topc 0 botc 1]
        set col0 [expr {$x + 0.325}]
        set width [expr {$nf * $pitch + 0.65}]
    }
    box values $x $y $x $y
    magic::gencell_create sky130_fd_pr__$model sky130 $params
    units microns

    # columns
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$col0 + $k * $pitch}]
        set net [expr {$k % 2 == 0 ? $s : $d}]
        column $row $xc $w $net
    }

    # gate bar over every finger's contact, one stub into the channel
    set first [expr {$col0 + 0.5 * $pitch - 0.145}]
    set last  [expr {$col0 + ($nf - 0.5) * $pitch + 0.145}]
    if {$row eq "n"} {
        rect metal1 $first [expr {$yn_top + 0.16}] $last [expr {$yn_top + 0.39}]
    } else {
        rect metal1 $first [expr {$yp_bot - 0.435}] $last [expr {$yp_bot - 0.205}]
    }
    set xg [expr {($first + $last) / 2.0}]
    if {$diode} {
        for {set k 1} {$k <= $nf} {incr k 2} {
            set xc [expr {$col0 + $k * $pitch}]
            if {$row eq "n"} {
                rect metal1 [expr {$xc - 0.115}] [expr {$yn_top - 0.1}] [expr {$xc + 0.115}] [expr {$yn_top + 0.25}]
            } else {
                rect metal1 [expr {$xc - 0.115}] [expr {$yp_bot - 0.3}] [expr {$xc + 0.115}] [expr {$yp_bot + 0.1}]
            }
        }
    }
    stub $row $xg $g
    set devices($name) [list $x [expr {$x + $width}] $col0 $pitch]
    return [expr {$x + $width}]
}

# metal1 from a device column to its net's track or rail, with the via
proc column {row xc w net} {
    global yn_top yp_bot y_vss y_vdd
    set x1 [expr {$xc - 0.13}]
    set x2 [expr {$xc + 0.13}]
    if {$net eq "VSS"} {
        if {$row ne "n"} { error "VSS on a PMOS column at $xc" }
        rect metal1 $x1 [expr {$y_vss + 0.9}] $x2 [expr {$yn_top - $w + 0.1}]
        return
    }
    if {$net eq "VDD"} {
        if {$row ne "p"} { error "VDD on an NMOS column at $xc" }
        rect metal1 $x1 [expr {$yp_bot + $w - 0.1}] $x2 [expr {$y_vdd + 0.1}]
        return
    }
    set yt [track_y $row [track_of $row $net]]
    if {$row eq "n"} {
        if {$yt > $yn_top - 0.3} { error "track above the NMOS row" }
        if {$yt - 0.16 < $yn_top - $w} {
            rect metal1 $x1 [expr {$yt - 0.16}] $x2 [expr {$yn_top - $w + 0.1}]
        }
    } else {
        if {$yt + 0.16 > $yp_bot + $w} {
            rect metal1 $x1 [expr {$yp_bot + $w - 0.1}] $x2 [expr {$yt + 0.16}]
        }
    }
    rect metal1 $x1 [expr {$yt - 0.16}] $x2 [expr {$yt + 0.16}]
    cut via1 $xc $yt 0.26
    connect $row $net $xc
}

# metal1 from a gate bar into the gate channel
proc stub {row xg net} {
    global yn_top yp_bot stubs
    set yt [track_y g [track_of g $net]]
    if {$row eq "n"} {
        set y1 [expr {$yn_top + 0.2}]
        set y2 [expr {$yt + 0.16}]
    } else {
        set y1 [expr {$yt - 0.16}]
        set y2 [expr {$yp_bot - 0.25}]
    }
    rect metal1 [expr {$xg - 0.13}] $y1 [expr {$xg + 0.13}] $y2
    cut via1 $xg $yt 0.26
    connect g $net $xg
    lappend stubs [list $net [expr {$xg - 0.13}] $y1 [expr {$xg + 0.13}] $y2]
}

# metal3 riser at x joining the net's tracks in the listed rows
proc riser {net x rows} {
    global risers
    set ys {}
    foreach row $rows {
        set yt [track_y $row [track_of $row $net]]
        lappend ys $yt
        cut metal2 $x $yt 0.38
        cut via2 $x $yt 0.28
        connect $row $net $x
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    rect metal3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
    lappend risers [list $net [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2]
}

# resistor bar: bottom end at y 1.4, nets of its two ends; "" leaves an end
# to a jumper
proc bar {name x l bottom top} {
    global yres bars
    box values $x $yres $x $yres
    magic::gencell_create sky130_fd_pr__res_high_po_0p35 sky130 [list l $l nx 1 guard 0]
    units microns
    set height [expr {$l + 4.16}]
    set xc [expr {$x + 0.175}]
    set bars($name) [list $xc $height]
    if {$bottom ne ""} { bar_end $xc [expr {$yres + 2.13}] up $bottom }
    if {$top ne ""}    { bar_end $xc [expr {$yres + $height - 2.13}] down $top }
}

proc bar_end {xc yend direction net} {
    global y_vdd
    if {$net eq "VDD"} {
        rect metal1 [expr {$xc - 0.13}] [expr {$yend - 0.2}] [expr {$xc + 0.13}] [expr {$y_vdd + 0.1}]
        return
    }
    foreach row {n g p} {
        global track
        if {[info exists track($row,$net)]} break
    }
    set yt [track_y $row [track_of $row $net]]
    if {$direction eq "up"} {
        rect metal1 [expr {$xc - 0.13}] [expr {$yend - 0.2}] [expr {$xc + 0.13}] [expr {$yt + 0.16}]
    } else {
        rect metal1 [expr {$xc - 0.13}] [expr {$yt - 0.16}] [expr {$xc + 0.13}] [expr {$yend + 0.2}]
    }
    cut via1 $xc $yt 0.26
    connect $row $net $xc
}

# metal1 jumper between two bars' bottom or top contacts
proc jumper {a b end} {
    global bars yres
    lassign $bars($a) xa height
    lassign $bars($b) xb
    if {$end eq "bottom"} {
        rect metal1 [expr {$xa - 0.125}] [expr {$yres + 0.03}] [expr {$xb + 0.125}] [expr {$yres + 0.45}]
    } else {
        set ytop [expr {$yres + $height}]
        rect metal1 [expr {$xa - 0.125}] [expr {$ytop - 0.45}] [expr {$xb + 0.125}] [expr {$ytop - 0.03}]
    }
}

#------------------------------------------------------------------------------
# Tracks
#------------------------------------------------------------------------------
# rows n (over the NMOS), g (gate channel), p (over the PMOS); a track index
# is shared by nets that never overlap along x, which the end checks

proc tracks {row args} {
    global track
    foreach {net index} $args { set track($row,$net) $index }
}

tracks g VBN 0 vbn_replica 1 VBP 10 vbp_replica 11

#------------------------------------------------------------------------------
# Replica bias capacitors
#------------------------------------------------------------------------------
# 20 x 20 um MIM filters of the replica stages' bias; the top plate leaves
# on metal4 at the left, clear of the plates, and drops to its gate-channel
# track
set x_mim 3.0
set y_mim 5.0
foreach {name x net bottom} [list Cbn $x_mim vbn_replica VSS Cbp [expr {$x_mim + 26.0}] vbp_replica VDD] {
    box values $x $y_mim $x $y_mim
    magic::gencell_create sky130_fd_pr__cap_mim_m3_1 sky130 {w 20 l 20}
    units microns
    set yt [track_y g [track_of g $net]]
    rect metal4 [expr {$x - 2.6}] [expr {$yt - 0.5}] [expr {$x + 1.0}] [expr {$yt + 0.5}]
    cut via3 [expr {$x - 1.8}] $yt 0.32
    rect metal3 [expr {$x - 2.2}] [expr {$yt - 0.3}] [expr {$x - 1.4}] [expr {$yt + 0.3}]
    cut metal2 [expr {$x - 1.8}] $yt 0.38
    cut via2 [expr {$x - 1.8}] $yt 0.28
    connect g $net [expr {$x - 1.8}]
    if {$bottom eq "VSS"} {
        rect metal3 [expr {$x + 8.0}] 0.3 [expr {$x + 9.0}] [expr {$y_mim + 1.0}]
        cut via2 [expr {$x + 8.5}] 0.5 0.28
        rect metal2 [expr {$x + 8.2}] 0.3 [expr {$x + 8.8}] 0.7
        cut via1 [expr {$x + 8.5}] 0.5 0.26
    } else {
        rect metal3 [expr {$x + 8.0}] [expr {$y_mim + 19.0}] [expr {$x + 9.0}] [expr {$y_vdd + 0.8}]
        cut via2 [expr {$x + 8.5}] [expr {$y_vdd + 0.5}] 0.28
        rect metal2 [expr {$x + 8.2}] [expr {$y_vdd + 0.3}] [expr {$x + 8.8}] [expr {$y_vdd + 0.7}]
        cut via1 [expr {$x + 8.5}] [expr {$y_vdd + 0.5}] 0.26
    }
}
set x_bank [expr {$x_mim + 50.0}]

#------------------------------------------------------------------------------
# Resistor bank
#------------------------------------------------------------------------------
# Long resistors are split into series bars of one height or less; an even
# number of bars brings both ends to the bottom. Bars stand 0.83 um apart.
tracks n tail 1 s1 2 s2 3 s3 4 v0 5 v1 6 v2 7 v3 8 x 9
tracks g vg 2
set yres 1.4
array set bars {}
set x $x_bank
proc next_bar {} { global x; set here $x; set x [expr {$x + 0.83}]; return $here }

bar rbn   [next_bar] 20     VBN         vbn_replica
bar rbp   [next_bar] 20     VBP         vbp_replica
bar rt1   [next_bar] 19.665 vg          ""
bar rt2   [next_bar] 19.665 ""          ""
bar rt3   [next_bar] 19.665 ""          VDD
jumper rt1 rt2 top
jumper rt2 rt3 bottom
bar rb1   [next_bar] 14.75  tail        ""
bar rb2   [next_bar] 14.75  ""          ""
bar rb3   [next_bar] 14.75  ""          ""
bar rb4   [next_bar] 14.75  vg          ""
jumper rb1 rb2 top
jumper rb2 rb3 bottom
jumper rb3 rb4 top
bar rr1   [next_bar] 14.9   ""          VDD
bar rr2   [next_bar] 14.9   ""          ""
bar rr3   [next_bar] 14.9   ""          ""
bar rr4   [next_bar] 14.9   ""          ""
bar rr5   [next_bar] 14.9   x           ""
jumper rr1 rr2 bottom
jumper rr2 rr3 top
jumper rr3 rr4 bottom
jumper rr4 rr5 top
bar rbv1  [next_bar] 10.15  tail        ""
bar rbv2  [next_bar] 10.15  v0          ""
jumper rbv1 rbv2 top
foreach {name net} {r1v s1 r2v s2 r2vb s2 r4v s3 r4vb s3 r4vc s3 r4vd s3} {
    set vnet [string map {s v} $net]
    bar ${name}1 [next_bar] 11.5 $net  ""
    bar ${name}2 [next_bar] 11.5 $vnet ""
    jumper ${name}1 ${name}2 top
}
set x_bias [expr {$x + 2.0}]

#------------------------------------------------------------------------------
# Bias
#------------------------------------------------------------------------------
# Wide devices are repeated single fingers: a generator finger pitch of
# 0.44 um staggers the gate contacts, which the stubs cannot follow.
tracks n VBP 0 VBN 10 enb 11
tracks g x 3 VCTRL 4 B0 5 B1 6 B2 7 BEN 8 enb 9
tracks p VBP 0 VBN 1 enb 2

set x $x_bias
proc n_dev {name model w l nf d g s {diode 0}} {
    global x
    set x [expr {[dev $name $model n $x $w $l $nf $d $g $s $diode] + 0.5}]
}
foreach k {1 2 3 4} { n_dev mt$k   nfet_01v8 10    0.15 1 tail BEN  VSS }
foreach k {1 2}     { n_dev ms1$k  nfet_01v8 4     0.15 1 s1   B0   tail }
foreach k {1 2}     { n_dev ms2$k  nfet_01v8 8     0.15 1 s2   B1   tail }
foreach k {1 2 3 4} { n_dev ms3$k  nfet_01v8 8     0.15 1 s3   B2   tail }
n_dev m3    nfet_01v8 2.2   2.5  1 x    vg   tail
n_dev mb1   nfet_01v8 5     2.5  1 VBP  vg   tail
n_dev mb2   nfet_01v8 1.925 2.5  1 VBP  x    tail
n_dev m11   nfet_01v8 2     2.5  1 VBP  vg   s1
n_dev m12   nfet_01v8 0.77  2.5  1 VBP  x    s1
n_dev m1v   nfet_01v8 7     0.15 1 VBP  VCTRL v1
n_dev mbv   nfet_01v8 7.875 0.15 1 VBP  VCTRL v0
n_dev m21   nfet_01v8 4     2.5  1 VBP  vg   s2
n_dev m22   nfet_01v8 1.54  2.5  1 VBP  x    s2
foreach k {1 2}     { n_dev m2v$k  nfet_01v8 7     0.15 1 VBP  VCTRL v2 }
n_dev m41   nfet_01v8 4     2.5  2 VBP  vg   s3
n_dev m42   nfet_01v8 3.08  2.5  1 VBP  x    s3
foreach k {1 2 3 4} { n_dev m4v$k  nfet_01v8 7     0.15 1 VBP  VCTRL v3 }
n_dev mnd   nfet_01v8 6.43  0.3  2 VBN  VBN  VSS 1
n_dev mpl   nfet_01v8 1     0.15 1 VBN  enb  VSS
n_dev min   nfet_01v8 0.42  0.15 1 enb  BEN  VSS
set x_nend $x

# PMOS mirror and enable over the right end
set x [expr {$x_nend - 11.5}]
proc p_dev {name model w l nf d g s {diode 0}} {
    global x
    set x [dev $name $model p $x $w $l $nf $d $g $s $diode]
}
p_dev mpd   pfet_01v8 6.43 0.3  4 VBP  VBP  VDD 1
p_dev mpm   pfet_01v8 6.43 0.3  4 VBN  VBP  VDD
p_dev mpu   pfet_01v8 1    0.15 1 VBP  BEN  VDD
p_dev mip   pfet_01v8 0.84 0.15 1 enb  BEN  VDD
set x [expr {max($x, $x_nend)}]
riser VBP [expr {$x + 0.4}] {n g p}
riser VBN [expr {$x + 1.2}] {n g p}
riser enb [expr {$x + 2.0}] {n g p}
riser x   [expr {$x + 2.8}] {n g}
set x_rep [expr {$x + 3.6}]

#------------------------------------------------------------------------------
# Stages
#------------------------------------------------------------------------------
# One starved stage on a 7.4 um pitch: left slot for a dummy tap inverter,
# current source, the two inputs, output riser at the right edge.
set stage_pitch 7.4
proc stage {name x in out vbn vbp {dummy ""}} {
    tracks n nn_$name 0 $out 1
    tracks p np_$name 0 $out 1
    if {$dummy ne ""} {
        tracks n $dummy 2
        tracks p $dummy 2
        dev ${name}_dp pfet_01v8     p [expr {$x + 0.0}] 0.84 0.15 1 $dummy $in VDD
        dev ${name}_dn nfet_01v8     n [expr {$x + 0.2}] 0.42 0.15 1 $dummy $in VSS
        riser $dummy [expr {$x + 1.05}] {n p}
    }
    dev ${name}_m1  pfet_01v8     p [expr {$x + 1.3}]  9 0.3  4 np_$name $vbp VDD
    dev ${name}_m2a pfet_01v8     p [expr {$x + 4.31}] 3 0.15 1 $out $in np_$name
    dev ${name}_m2b pfet_01v8     p [expr {$x + 5.40}] 3 0.15 1 $out $in np_$name
    dev ${name}_m4  nfet_01v8     n [expr {$x + 1.5}]  9 0.3  2 nn_$name $vbn VSS
    dev ${name}_m3  nfet_01v8_lvt n [expr {$x + 3.7}]  3 0.15 1 $out $in nn_$name
    riser $out [expr {$x + 7.0}] {n g p}
}

# replica stages shape REF into REFM on their own filtered bias
# REFM keeps off the tracks beside VBP and FB: 3.9 fF to VBP let REFM's
# fall shorten the ring's period by 25 ps at ff_cold once per reference
tracks g REF 9 refb 9 REFM 7
stage r1 $x_rep                              REF  refb vbn_replica vbp_replica
stage r2 [expr {$x_rep + $stage_pitch}]      refb REFM vbn_replica vbp_replica
set x_mux [expr {$x_rep + 2 * $stage_pitch}]

#------------------------------------------------------------------------------
# Mux
#------------------------------------------------------------------------------
# TAPB = NAND(na, nb); na passes REFM while SEL is high, nb passes FB while
# SEL is low, and EN low pulls both high so the ring stops with TAPB low.
tracks n na 0 a1 1 a2 2 nb 3 b1 4 b2 5 o1 6 TAPB 7 selb 8
# EN, static in lock, takes the track beside VBP, so no node that switches
# at the injection kicks the ring's bias
tracks g FB 3 SEL 4 na 5 selb 6 nb 8 EN 9 TAPB 11
tracks p na 0 nb 1 TAPB 2 selb 3

# Groups along the row: REFM half, output pair, FB half, select inverter.
# Each internal node then stays within two neighbouring groups; a long selb
# or na let the window's close reach TAPB before FB's own falling edge.
# shift sets the PMOS of a group against its NMOS so that no gate stubs meet.
proc mux_group {shift nlist plist} {
    global x
    set start $x
    foreach device $nlist { n_dev {*}$device }
    set n_end $x
    set x [expr {$start + $shift}]
    foreach device $plist { p_dev {*}$device }
    set x [expr {max($x, $n_end)}]
}
set x $x_mux
mux_group -0.1 {
    {ma4  nfet_01v8 4 0.15 1 na REFM a1}
    {ma51 nfet_01v8 2 0.15 1 a1 SEL  a2}
    {ma52 nfet_01v8 2 0.15 1 a1 SEL  a2}
    {ma61 nfet_01v8 4 0.15 1 a2 EN   VSS}
    {ma62 nfet_01v8 4 0.15 1 a2 EN   VSS}
} {
    {ma1  pfet_01v8 5    0.15 1 na REFM VDD}
    {ma2  pfet_01v8 2    0.15 1 na SEL  VDD}
    {ma3  pfet_01v8 0.42 0.15 1 na EN   VDD}
}
riser na [expr {$x + 0.4}] {n g p}
set x [expr {$x + 0.8}]
mux_group 0.5 {
    {mo3  nfet_01v8 4 0.15 1 TAPB na o1}
    {mo4  nfet_01v8 4 0.15 1 o1   nb VSS}
} {
    {mo11 pfet_01v8 4.5 0.15 1 TAPB na VDD}
    {mo12 pfet_01v8 4.5 0.15 1 TAPB na VDD}
    {mo21 pfet_01v8 4.5 0.15 1 TAPB nb VDD}
    {mo22 pfet_01v8 4.5 0.15 1 TAPB nb VDD}
}
riser TAPB [expr {$x + 0.4}] {n g p}
riser nb   [expr {$x + 1.2}] {n g p}
set x [expr {$x + 1.6}]
mux_group 0.5 {
    {mb4  nfet_01v8 4 0.15 1 nb FB   b1}
    {mb51 nfet_01v8 4 0.15 1 b1 selb b2}
    {mb52 nfet_01v8 4 0.15 1 b1 selb b2}
    {mb61 nfet_01v8 4 0.15 1 b2 EN   VSS}
    {mb62 nfet_01v8 4 0.15 1 b2 EN   VSS}
} {
    {mb1  pfet_01v8 5    0.15 1 nb FB   VDD}
    {mb2  pfet_01v8 2    0.15 1 nb selb VDD}
    {mb3  pfet_01v8 0.42 0.15 1 nb EN   VDD}
}
riser selb [expr {$x + 0.4}] {n g p}
set x [expr {$x + 0.8}]
mux_group -0.1 {
    {mi2  nfet_01v8 2 0.15 1 selb SEL VSS}
} {
    {mi1  pfet_01v8 4 0.15 1 selb SEL VDD}
}
set x_ring [expr {$x + 3.6}]

#------------------------------------------------------------------------------
# Ring
#------------------------------------------------------------------------------
tracks g CKO 11 TAP 11 ring3 11 ring4 11
set ring {TAPB CKO TAP ring3 ring4 FB}
foreach k {1 2 3 4 5} {
    set dummy [expr {$k == 4 ? "dummy3" : ($k == 5 ? "dummy4" : "")}]
    stage s$k [expr {$x_ring + ($k - 1) * $stage_pitch}] \
        [lindex $ring [expr {$k - 1}]] [lindex $ring $k] VBN VBP $dummy
}
set x_end [expr {$x_ring + 5 * $stage_pitch + 0.6}]

# REFM's track runs on over the ring until it carries as much wiring as FB's
# return, so the detector's two inputs keep the same edge
connect g REFM [expr {$x_ring + 2 * $stage_pitch + 7.0}]

#------------------------------------------------------------------------------
# Tracks and checks
#------------------------------------------------------------------------------
set faults {}
array set spans {}
foreach key [array names points] {
    lassign [split $key ,] row net
    set xs $points($key)
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    set yt [track_y $row [track_of $row $net]]
    rect metal2 $x1 [expr {$yt - 0.13}] $x2 [expr {$yt + 0.13}]
    lappend spans($row,[track_of $row $net]) [list $net $x1 $x2]
}
foreach key [array names spans] {
    set list [lsort -real -index 1 $spans($key)]
    for {set k 1} {$k < [llength $list]} {incr k} {
        lassign [lindex $list [expr {$k - 1}]] net_a a1 a2
        lassign [lindex $list $k] net_b b1 b2
        if {$b1 < $a2 + 0.14} { lappend faults "track $key: $net_a and $net_b overlap" }
    }
}
# two nets closer than the gap, or one net's pieces apart by less than it
proc overlap {a b gap} {
    lassign $a net_a ax1 ay1 ax2 ay2
    lassign $b net_b bx1 by1 bx2 by2
    set near [expr {$ax1 < $bx2 + $gap && $bx1 < $ax2 + $gap \
                    && $ay1 < $by2 + $gap && $by1 < $ay2 + $gap}]
    if {$net_a ne $net_b} { return $near }
    set apart [expr {$ax1 > $bx2 || $bx1 > $ax2 || $ay1 > $by2 || $by1 > $ay2}]
    expr {$near && $apart}
}
foreach {list gap what} [list $stubs 0.14 stub $risers 0.3 riser] {
    for {set i 0} {$i < [llength $list]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $list]} {incr j} {
            if {[overlap [lindex $list $i] [lindex $list $j] $gap]} {
                lappend faults "$what [lindex $list $i] meets [lindex $list $j]"
            }
        }
    }
}
if {[llength $faults]} {
    foreach fault $faults { puts stderr "dline.tcl: $fault" }
    exit 1
}

#------------------------------------------------------------------------------
# Rails, taps and well
#------------------------------------------------------------------------------
# VSS rail over a substrate tap along the whole block, VDD rail over an
# n-well tap along the transistor rows; the resistor bank stays out of the
# well, so its bodies sit on the substrate.
rect metal1        0.0 $y_vss $x_end [expr {$y_vss + 1.0}]
rect psubdiff      0.2 0.2 [expr {$x_end - 0.2}] 0.8
rect locali        0.2 0.2 [expr {$x_end - 0.2}] 0.8
rect psubdiffcont  0.4 0.36 [expr {$x_end - 0.4}] 0.64
rect viali         0.4 0.36 [expr {$x_end - 0.4}] 0.64

set x_well [expr {$x_bias - 1.0}]
rect metal1        0.0 $y_vdd $x_end [expr {$y_vdd + 1.0}]
rect nwell         $x_well [expr {$yp_bot - 1.0}] $x_end [expr {$y_vdd + 1.4}]
rect nsubdiff      [expr {$x_well + 0.4}] [expr {$y_vdd + 0.2}] [expr {$x_end - 0.4}] [expr {$y_vdd + 0.8}]
rect locali        [expr {$x_well + 0.4}] [expr {$y_vdd + 0.2}] [expr {$x_end - 0.4}] [expr {$y_vdd + 0.8}]
rect nsubdiffcont  [expr {$x_well + 0.6}] [expr {$y_vdd + 0.36}] [expr {$x_end - 0.6}] [expr {$y_vdd + 0.64}]
rect viali         [expr {$x_well + 0.6}] [expr {$y_vdd + 0.36}] [expr {$x_end - 0.6}] [expr {$y_vdd + 0.64}]

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------
# each label sits on its net's gate-channel track, beside the first via
proc port_label {name row} {
    global points
    set x [tcl::mathfunc::min {*}$points($row,$name)]
    set yt [track_y $row [track_of $row $name]]
    box values [expr {$x - 0.2}] [expr {$yt - 0.13}] [expr {$x + 0.2}] [expr {$yt + 0.13}]
    label $name c metal2
    port make
}
foreach name {REF SEL EN BEN B2 B1 B0 VCTRL REFM FB TAP TAPB CKO} {
    port_label $name g
}
box values 0.2 [expr {$y_vdd + 0.1}] 1.0 [expr {$y_vdd + 0.9}]
label VDD c metal1
port make
box values 0.2 [expr {$y_vss + 0.1}] 1.0 [expr {$y_vss + 0.9}]
label VSS c metal1
port make

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------
select top cell
set out [file join [pwd] build layout]
file mkdir $out
gds write [file join $out dline.gds]
puts "dline: [format %.2f $x_end] x [format %.2f [expr {$y_vdd + 1.4}]] um"
quit -noprompt
