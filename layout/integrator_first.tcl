# ------------------------------------------------------------------------------
# integrator_first.tcl   Magic layout of the first integrator
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout integrator_first]
file mkdir $out
foreach old [glob -nocomplain [file join $out *.mag] [file join $out *.gds]] {
    file delete $old
}
cd $out

drc off
cellname rename (UNNAMED) integrator_first
load integrator_first

source [file join $root layout common.tcl]

# ------------------------------------------------------------------------------
# Transistor stack
# ------------------------------------------------------------------------------
#
# Bands from the bottom: NMOS rows in a p-tap ring over the VSS rail, then PMOS
# rows in one n-well with an n-tap ring under the VDD rail. Each entry is
# {band width, kind, source/drain slots, gate slots, rows}, a row being
# {name model w l x strips gates}. The rows hold:
#
#   MSINK     M7 and M8, ABBA twice
#   MMIRROR   MTAIL, MTAILCM and MB3 about the centre
#   MPAIR     M1 and M2, ABBA twice
#   MCMFB     MC1 and MC2
#   MCMLEFT   MLC1 and MC3
#   MCMRIGHT  MC4 and MLC2
#   MBIAS1    MB1
#   MBIAS2    MB2
#   MLOAD     ML1 and ML2, ABBAAB
#   MDRIVE    M5 and M6, ABBA twice

set ring 24.4
set left  [expr {-$ring - 0.5}]
set right [expr {$ring + 0.5}]

set nbands {
    {10 n {OUTP VSS OUTN} {VBN} {
        {MSINK nfet_01v8 10 2 0
            {VSS VSS OUTP VSS OUTN VSS OUTN VSS OUTP VSS OUTP VSS OUTN VSS OUTN VSS OUTP VSS VSS}
            {- VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN -}}}}
    {10 n {VSS TAIL TAILC VBN} {VBN} {
        {MMIRROR nfet_01v8 10 2 0
            {VSS VSS TAIL VSS TAIL VSS TAILC VSS TAIL VSS VBN VSS TAIL VSS TAILC VSS TAIL VSS TAIL VSS VSS}
            {- VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN -}}}}
    {10 n {AP TAIL AN} {XP XN} {
        {MPAIR nfet_01v8_lvt 10 2 0
            {TAIL TAIL AP TAIL AN TAIL AN TAIL AP TAIL TAIL}
            {- XP XP XN XN XN XN XP XP -}}}}
    {4 n {CMC TAILC CMD} {CMS VCM} {
        {MCMFB nfet_01v8_lvt 4 1 0
            {CMC CMC TAILC CMD CMD}
            {- CMS VCM -}}}}
}

set pbands {
    {7.5 p {AP CMC VDD CMD AN} {CMC CMD} {
        {MCMLEFT pfet_01v8_lvt 7.5 2 -6
            {AP AP VDD CMC CMC}
            {- CMC CMC -}}
        {MCMRIGHT pfet_01v8_lvt 7.5 2 6
            {CMD CMD VDD AN AN}
            {- CMD CMC -}}}}
    {10 p {IBIAS VDD VBN} {IBIAS} {
        {MBIAS1 pfet_01v8_lvt 10 4 -9.5
            {IBIAS IBIAS VDD IBIAS VDD VDD}
            {- IBIAS IBIAS IBIAS -}}
        {MBIAS2 pfet_01v8_lvt 7.5 4 12
            {VDD VDD VBN VDD VDD}
            {- IBIAS IBIAS -}}}}
    {10 p {AP VDD AN} {IBIAS} {
        {MLOAD pfet_01v8_lvt 10 4 0
            {AP AP VDD AN VDD AP VDD AN AN}
            {- IBIAS IBIAS IBIAS IBIAS IBIAS IBIAS -}}}}
    {12 p {OUTP VDD OUTN} {AP AN} {
        {MDRIVE pfet_01v8 12 0.8 0
            {VDD VDD OUTP VDD OUTN VDD OUTN VDD OUTP VDD OUTP VDD OUTN VDD OUTN VDD OUTP VDD VDD}
            {- AP AP AN AN AN AN AP AP AP AP AN AN AN AN AP AP -}}}}
}

# NMOS
set vss_y 0.0
set ntaps [tap_bands p $nbands $vss_y]
set ntop [lindex $ntaps end]

# PMOS
set pbottom [expr {$ntop + 0.3 + 0.8 + 0.6}]
set ptaps [tap_bands n $pbands $pbottom]
set ptop [lindex $ptaps end]
rect nwell [expr {$left - 0.4}] [expr {$pbottom - 0.7}] [expr {$right + 0.4}] [expr {$ptop + 0.7}]

# sources onto the ring sides
foreach net {VSS VDD} {
    foreach track $TRACK($net) {
        lassign $track ty x1 x2
        hline metal2 [expr {-$ring - 0.2}] [expr {$ring + 0.2}] $ty 0.4
        via1 [expr {-$ring}] $ty
        via1 $ring $ty
    }
}

# ------------------------------------------------------------------------------
# Trunks beside the rings
# ------------------------------------------------------------------------------

set left_nets  {TAIL TAILC VBN CMC CMD VCM IBIAS CMS OUTP OUTN XP XN}
set right_nets {AP AN OUTP OUTN XP XN CMS}
set k 1
foreach net $left_nets {
    trunk left $net [expr {-$ring - 0.5 - $k}]
    incr k
}
set k 1
foreach net $right_nets {
    trunk right $net [expr {$ring + 0.5 + $k}]
    incr k
}
foreach net $left_nets { tracks_to left $net }
foreach net $right_nets { tracks_to right $net }

# ------------------------------------------------------------------------------
# Supply rails
# ------------------------------------------------------------------------------

# The VSS rail runs the whole width, under the resistor rows and the C1 array,
# and is drawn once the east edge is known.
set west  -70.9
set vdd_y $ptop
foreach layer {metal1 metal2} {
    rect $layer $left [expr {$vdd_y - 0.4}] $right [expr {$vdd_y + 2.6}]
}
rect via1 [expr {$left + 0.3}] [expr {$vdd_y - 0.1}] [expr {$right - 0.3}] [expr {$vdd_y + 2.3}]

# RIN holds RINP, RINN, RD1P and RD1N as A to D, eight 45.03 um units each.
# RS, right-aligned under it, holds RSP and RSN as E and F, twelve 44.75 um
# units each.
set rin_x0  -69.39
set rin_y   89.0
set rs_x0   [expr {$rin_x0 + 8 * $rpitch}]
set rs_y    29.6

set rin_ends [res_row RIN 45.03 $rin_x0 $rin_y [string repeat ABCDDCBA 4] \
    {A {VINP XP} B {VINN XN} C {D1P XP} D {D1N XN}} \
    {VINP 0 XP 0 VINN 1 XN 1 D1P 2 D1N 3}]
set rs_ends [res_row RS 44.75 $rs_x0 $rs_y [string repeat EFFE 6] \
    {E {OUTP CMS} F {OUTN CMS}} \
    {CMS 0 OUTP 1 OUTN 2}]

set stack_x -40.6
foreach net {XP XN} {
    set y [gather [dict get $rin_ends $net] $stack_x]
    m4_to left $net [up24 $stack_x $y] $y
}
foreach net {CMS OUTP OUTN} {
    set y [gather [dict get $rs_ends $net] $stack_x]
    m4_to left $net [up24 $stack_x $y] $y
}
set port_y {}
foreach net {VINP VINN D1P D1N} {
    dict set port_y $net [gather [dict get $rin_ends $net] $west]
}

# dummies down to the VSS rail
set rin_last [expr {$rin_x0 + 33 * $rpitch}]
vline metal1 $rin_x0 $vss_y $rin_y 0.25
vline metal1 $rs_x0 $vss_y $rs_y 0.25
vline metal1 $rin_last $vss_y $rin_y 0.25

# ------------------------------------------------------------------------------
# Capacitor column
# ------------------------------------------------------------------------------
#
# Right of the trunks, from the bottom: the C1 array, the CMFB sense capacitors
# and the Miller capacitors, with the nulling resistors at the far side. Every
# capacitor line reaches its trunk on metal4. Where one net has to cross
# another's risers, it does so on metal5, or on metal3 kept 1.34 um clear of
# every top plate.

set column_x [expr {$TRUNK(right,CMS) + 3.6}]
set escape   [expr {$column_x - 1.5}]

# ------------------------------------------------------------------------------
# C1 array
# ------------------------------------------------------------------------------
#
# Four generator columns of four 11.7 um units, C1P in the outer two and C1N in
# the inner two, between two dummy columns. A column has its top plates joined
# on metal4 up to both of its ends, and its bottom plate on a metal4 strip
# along its right side. Top plates (XP, XN) come out above, bottom plates
# (OUTN, OUTP) below. A dummy has its top plate bridged to its strip at the top
# and its bottom plate taken down to the VSS rail on metal2.

set c1_step 15.06
set c1_x0   [expr {$column_x + 6.78}]
set c1_y    26.7
set c1_edge 26.6
set c1_cols {{C1DL VSS VSS} {C1PA XP OUTN} {C1NA XN OUTP} {C1NB XN OUTP} {C1PB XP OUTN} {C1DR VSS VSS}}

set top_edge    [expr {$c1_y + $c1_edge}]
set bottom_edge [expr {$c1_y - $c1_edge}]
set top_near    [expr {$top_edge + 1.8}]
set top_far     [expr {$top_edge + 3.6}]
set bottom_near [expr {$bottom_edge - 1.0}]
set bottom_far  [expr {$bottom_edge - 2.5}]

set column 0
foreach spec $c1_cols {
    lassign $spec name top bottom
    set x [expr {$c1_x0 + $column * $c1_step}]
    place $name sky130::sky130_fd_pr__cap_mim_m3_1 \
        {w 11.7 l 11.7 nx 1 ny 4 tconnect 1 bconnect 1} $x $c1_y
    set plate [expr {$x - 0.73}]
    set strip [expr {$x + 6.52}]
    switch $top {
        XN {
            vline metal4 $plate $top_edge $top_near 0.52
            via4 $plate $top_near
            vline metal4 $strip [expr {$bottom_near - 0.2}] $bottom_edge 0.52
            via3 $strip $bottom_near
            set inner $x
        }
        XP {
            vline metal4 $plate $top_edge [expr {$top_far + 0.2}] 0.52
            vline metal4 $strip [expr {$bottom_far - 0.2}] $bottom_edge 0.52
            set last $x
        }
        VSS {
            rect metal4 [expr {$plate - 0.26}] [expr {$top_edge - 0.3}] [expr {$strip + 0.26}] $top_edge
            set tie_x [expr {$x + 5.52}]
            set tie_y [expr {$c1_y - 24.0}]
            via2 $tie_x $tie_y
            vline metal2 $tie_x [expr {$vss_y - 0.2}] $tie_y 0.4
        }
    }
    incr column
}
set c1_east [expr {$c1_x0 + ([llength $c1_cols] - 1) * $c1_step + 6.78}]
hline metal5 [expr {$escape - 0.8}] [expr {$inner - 0.73 + 0.8}] $top_near 1.6
via4 $escape $top_near
m4_to right XN $escape $top_near
hline metal3 [expr {$escape - 0.19}] [expr {$inner + 6.52 + 0.19}] $bottom_near 0.4
via3 $escape $bottom_near
m4_to right OUTP $escape $bottom_near
m4_to right XP [expr {$last - 0.47}] $top_far
m4_to right OUTN [expr {$last + 6.78}] $bottom_far

# ------------------------------------------------------------------------------
# CMFB sense capacitors
# ------------------------------------------------------------------------------

set cs_y [expr {$top_edge + 8.7}]
set cs_x [expr {$column_x + 3.43}]
set cs_step 8.36
foreach {name bottom drop} {CSP OUTP 3.6 CSN OUTN 4.4} {
    place $name sky130::sky130_fd_pr__cap_mim_m3_1 {w 5 l 5} $cs_x $cs_y
    set strip [expr {$cs_x + 3.17}]
    vline metal4 $strip [expr {$cs_y - $drop - 0.2}] [expr {$cs_y - 2.5}] 0.48
    m4_to right $bottom [expr {$strip + 0.24}] [expr {$cs_y - $drop}]
    set plate [expr {$cs_x - 0.73}]
    vline metal4 $plate [expr {$cs_y + 2.0}] [expr {$cs_y + 3.6}] 0.4
    set cs_last $plate
    set cs_x [expr {$cs_x + $cs_step}]
}
m4_to right CMS [expr {$cs_last + 0.2}] [expr {$cs_y + 3.4}]

# ------------------------------------------------------------------------------
# Miller capacitors
# ------------------------------------------------------------------------------
#
# Six 20 um units in two rows, ABA over BAB (A is CCP). Three and three cannot
# share a centroid, and this checkerboard leaves them a third of a row apart in
# y only. The upper row leaves upwards and the lower row downwards. Bottom
# plates (OUTP, OUTN) go west to the trunks, top plates (ZP, ZN) east to the
# nulling resistors. In each group the net with two units runs on metal5 (top
# plates) or metal4 (bottom plates), the net with one on metal3.

set cc_step 23.36
set cc_x0   [expr {$column_x + 10.93}]
set cc_low  [expr {$cs_y + 3.6 + 0.3 + 7.6 + 10.0}]
set cc_high [expr {$cc_low + 21.9}]
set cc_east [expr {$cc_x0 + 2 * $cc_step + 10.93}]

# levels, counted away from the row: pads, metal3 top plate, metal3 bottom
# plate, metal4 bottom plates, then the two AP and AN lines under the lower row
set levels {1.8 3.6 4.6 5.6 6.6 7.4}

set zp_east [expr {$cc_east + 5.3}]
set zn_east [expr {$zp_east + 1.8}]
set zn_via  [expr {$cc_east + 2.0}]
set zp_ends {}
set zn_ends {}

foreach {row y sign pattern} [list 0 $cc_high 1 ABA 1 $cc_low -1 BAB] {
    set edge [expr {$y + $sign * 10.0}]
    lassign [lmap level $levels {expr {$edge + $sign * $level}}] \
        pad one_top one_bottom two_bottom
    set pairs {}
    set singles {}
    set column 0
    foreach kind [split $pattern ""] {
        set x [expr {$cc_x0 + $column * $cc_step}]
        set name [expr {$kind eq "A" ? "CCP$row$column" : "CCN$row$column"}]
        place $name sky130::sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} $x $y
        set plate [expr {$x - 0.73}]
        set strip [expr {$x + 10.67}]
        set plate_edge [expr {$y + $sign * 9.0}]
        set strip_edge [expr {$y + $sign * 10.0}]
        if {$kind eq [string index $pattern 0]} {
            vline metal4 $plate $plate_edge $pad 1.0
            via4 $plate $pad
            vline metal4 $strip $strip_edge [expr {$two_bottom + $sign * 0.2}] 0.48
            lappend pairs $plate $strip
        } else {
            vline metal4 $plate $plate_edge [expr {$one_top + $sign * 0.2}] 1.0
            via3 $plate $one_top
            vline metal4 $strip $strip_edge [expr {$one_bottom + $sign * 0.2}] 0.48
            via3 $strip $one_bottom
            lappend singles $plate $strip
        }
        incr column
    }
    lassign $pairs plate_a strip_a plate_b strip_b
    lassign $singles plate_s strip_s
    if {$row == 0} {
        lassign {ZP ZN OUTP OUTN} pair_top single_top pair_bottom single_bottom
    } else {
        lassign {ZN ZP OUTN OUTP} pair_top single_top pair_bottom single_bottom
    }

    # bottom plates west to the trunks
    hline metal4 [expr {$strip_a - 0.24}] [expr {$strip_b + 0.24}] $two_bottom 0.4
    m4_to right $pair_bottom [expr {$strip_a - 0.24}] $two_bottom
    hline metal3 [expr {$escape - 0.19}] [expr {$strip_s + 0.19}] $one_bottom 0.4
    via3 $escape $one_bottom
    m4_to right $single_bottom $escape $one_bottom

    # top plates east
    if {$row == 0} {
        hline metal3 [expr {$plate_s - 0.19}] [expr {$zn_east + 0.19}] $one_top 0.4
        hline metal5 [expr {$plate_a - 0.8}] [expr {$zp_east + 0.8}] $pad 1.6
        via3 $zn_east $one_top
        lappend zp_ends $pad
        lappend zn_ends $one_top
    } else {
        hline metal5 [expr {$plate_a - 0.8}] [expr {$zn_via + 0.8}] $pad 1.6
        via4 $zn_via $pad
        hline metal4 $zn_via [expr {$zn_east + 0.2}] $pad 0.4
        # the lone ZP line stops short of the ZN vertical and climbs to metal5
        set zp_via [expr {$zp_east - 1.2}]
        hline metal3 [expr {$plate_s - 0.19}] [expr {$zp_via + 0.19}] $one_top 0.4
        via3 $zp_via $one_top
        hline metal4 $zp_via $zp_east $one_top 0.4
        via4 $zp_east $one_top
        lappend zp_ends $one_top
        lappend zn_ends $pad
        set ap_y [expr {$edge - 6.6}]
        set an_y [expr {$edge - 7.4}]
    }
}
vline metal5 $zp_east [expr {[tcl::mathfunc::min {*}$zp_ends] - 0.8}] \
    [expr {[tcl::mathfunc::max {*}$zp_ends] + 0.8}] 1.6
vline metal4 $zn_east [expr {[tcl::mathfunc::min {*}$zn_ends] - 0.2}] \
    [expr {[tcl::mathfunc::max {*}$zn_ends] + 0.2}] 0.4

# ------------------------------------------------------------------------------
# Nulling resistors
# ------------------------------------------------------------------------------
#
# RZP and RZN between two dummies, east of the ZP and ZN verticals. The Z ends
# face up, the AP and AN ends down to their lines under the Miller capacitors.

set rz_length 3.5
set rz_x0 [expr {$zn_east + 2.0}]
set rz_y  [expr {($cc_low + $cc_high) / 2.0}]
place RZ sky130::sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rz_length nx 4 guard 0] \
    [expr {$rz_x0 + 1.5 * $rpitch}] $rz_y
set rzp [expr {$rz_x0 + $rpitch}]
set rzn [expr {$rz_x0 + 2 * $rpitch}]
set rz_top    [expr {$rz_y + $rz_length / 2.0 + 1.0}]
set rz_bottom [expr {$rz_y - $rz_length / 2.0 - 1.0}]
set zn_y [expr {$rz_y + 7.0}]
set zp_y [expr {$rz_y + 8.6}]

vline metal1 $rzn $rz_top $zn_y 0.25
hline metal4 $zn_east [up14 $rzn $zn_y] $zn_y 0.4
vline metal1 $rzp $rz_top $zp_y 0.25
set zp_pad [expr {[up14 $rzp $zp_y] + 0.6}]
via4 $zp_pad $zp_y
hline metal5 $zp_east $zp_pad $zp_y 1.6

vline metal1 $rzp $ap_y $rz_bottom 0.25
m4_to right AP [up14 $rzp $ap_y] $ap_y
vline metal1 $rzn $an_y $rz_bottom 0.25
m4_to right AN [up14 $rzn $an_y] $an_y

# dummies down to the VSS rail along the east edge
set east [expr {max($rz_x0 + 3 * $rpitch + 2.6, $c1_east + 1.0)}]
foreach unit {0 3} {
    set x [expr {$rz_x0 + $unit * $rpitch}]
    vline metal1 $x [expr {$rz_bottom - 1.0}] [expr {$rz_top + 1.0}] 0.25
}
set strap [expr {$east - 0.5}]
set tie [expr {$rz_top + 1.0}]
vline metal1 $strap [expr {$vss_y - 2.6}] [expr {$tie + 0.2}] 1.0
hline metal1 [expr {$rz_x0 + 3 * $rpitch - 0.125}] $strap $tie 0.3
via1 $rz_x0 $tie
via1 $strap $tie
hline metal2 $rz_x0 $strap $tie 0.4

# VSS rail
foreach layer {metal1 metal2} {
    rect $layer $west [expr {$vss_y - 2.6}] $east [expr {$vss_y + 0.4}]
}
rect via1 [expr {$west + 0.3}] [expr {$vss_y - 2.3}] [expr {$east - 0.3}] [expr {$vss_y + 0.1}]

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------

set pin_y [expr {$vdd_y + 4.0}]
foreach net {VCM IBIAS} {
    lappend REACH(left,$net) $pin_y
}
draw_trunks

set number 1
foreach net {VINP VINN D1P D1N} {
    mark $net metal2 [expr {$west + 0.2}] [dict get $port_y $net] $number
    incr number
}
foreach net {OUTP OUTN} {
    mark $net metal3 $TRUNK(right,$net) $c1_y $number
    incr number
}
foreach net {VCM IBIAS} {
    mark $net metal3 $TRUNK(left,$net) $pin_y $number
    incr number
}
mark VDD metal2 0 [expr {$vdd_y + 1.0}] $number
incr number
mark VSS metal2 0 [expr {$vss_y - 1.0}] $number

foreach net {XP XN CMS CMC CMD TAIL TAILC VBN} {
    mark $net metal3 $TRUNK(left,$net) [expr {[tcl::mathfunc::max {*}$REACH(left,$net)] - 0.1}]
}
foreach net {AP AN} {
    mark $net metal3 $TRUNK(right,$net) [expr {$c1_y + 20.0}]
}
mark ZP metal5 $zp_east $rz_y
mark ZN metal4 $zn_east $rz_y

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
#
# The GDS is written before any DRC runs here: a GDS written after switching to
# the full DRC style lost the high-resistance poly marker.

select top cell
writeall force
gds write integrator_first.gds
quit -noprompt
