# ------------------------------------------------------------------------------
# integrator_second.tcl   Magic layout of the second integrator
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout integrator_second]
file mkdir $out
foreach old [glob -nocomplain [file join $out *.mag] [file join $out *.gds]] {
    file delete $old
}
cd $out

drc off
cellname rename (UNNAMED) integrator_second
load integrator_second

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
#   MSINK     M7 and M8, ABBAAB
#   MMIRROR   MTAIL, MTAILCM and MNB
#   MPAIR     M1 and M2, ABBA twice, four 2.5 um fingers a side
#   MCMFB1    MC1
#   MCMFB2    MC2
#   MCM       MC3 and MC4
#   MBIAS1    MPB, two 2 um fingers
#   MBIAS2    MPM
#   MLOAD     M3 and M4, ABBAAB
#   MDRIVE    M5 and M6, ABBAAB
#
# Rows narrower than three metal2 tracks (1 um apart) get a band each.

set ring 12.5
set left  [expr {-$ring - 0.5}]
set right [expr {$ring + 0.5}]

set nbands {
    {6 n {OUTP VSS OUTN} {NBIAS} {
        {MSINK nfet_01v8 6 1 0
            {VSS VSS OUTP VSS OUTN VSS OUTN VSS OUTP VSS OUTP VSS OUTN VSS VSS}
            {- NBIAS NBIAS NBIAS NBIAS NBIAS NBIAS NBIAS NBIAS NBIAS NBIAS NBIAS NBIAS -}}}}
    {6 n {VSS TAIL CMTAIL NBIAS} {NBIAS} {
        {MMIRROR nfet_01v8 6 1 0
            {VSS VSS TAIL VSS TAIL VSS CMTAIL VSS TAIL VSS NBIAS NBIAS}
            {- NBIAS NBIAS NBIAS NBIAS NBIAS NBIAS NBIAS NBIAS NBIAS -}}}}
    {2.5 n {MIDP TAIL MIDN} {XP XN} {
        {MPAIR nfet_01v8_lvt 2.5 0.5 0
            {TAIL TAIL MIDP TAIL MIDN TAIL MIDN TAIL MIDP TAIL TAIL}
            {- XP XP XN XN XN XN XP XP -}}}}
    {2 n {PLOAD CMTAIL} {CMS} {
        {MCMFB1 nfet_01v8_lvt 2 1 0
            {PLOAD PLOAD CMTAIL CMTAIL}
            {- CMS -}}}}
    {2 n {CMTAIL CMREF} {VCM} {
        {MCMFB2 nfet_01v8_lvt 2 1 0
            {CMTAIL CMTAIL CMREF CMREF}
            {- VCM -}}}}
}

set pbands {
    {10 p {PLOAD VDD CMREF} {PLOAD CMREF} {
        {MCM pfet_01v8_lvt 10 1 0
            {PLOAD PLOAD VDD CMREF CMREF}
            {- PLOAD CMREF -}}}}
    {2 p {VDD IBIAS} {IBIAS} {
        {MBIAS1 pfet_01v8_lvt 2 1 0
            {VDD VDD IBIAS VDD VDD}
            {- IBIAS IBIAS -}}}}
    {2 p {VDD NBIAS} {IBIAS} {
        {MBIAS2 pfet_01v8_lvt 2 1 0
            {VDD VDD NBIAS NBIAS}
            {- IBIAS -}}}}
    {10 p {MIDP VDD MIDN} {PLOAD} {
        {MLOAD pfet_01v8_lvt 10 1 0
            {MIDP MIDP VDD MIDN VDD MIDP VDD MIDN MIDN}
            {- PLOAD PLOAD PLOAD PLOAD PLOAD PLOAD -}}}}
    {9 p {OUTP VDD OUTN} {MIDP MIDN} {
        {MDRIVE pfet_01v8_lvt 9 0.8 0
            {VDD VDD OUTP VDD OUTN VDD OUTN VDD OUTP VDD OUTP VDD OUTN VDD VDD}
            {- MIDP MIDP MIDN MIDN MIDN MIDN MIDP MIDP MIDP MIDP MIDN MIDN -}}}}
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

# Two-track rows leave a 0.04 um notch between the end strip's via and the
# dummy's gate tie above it, so the strip is filled up to the tie.
proc fill_ends {bands y0} {
    set y $y0
    foreach band $bands {
        lassign $band bandw kind sdslots gslots rows
        set cy [expr {$y + 0.3 + 0.6 + $bandw / 2.0 + 0.5}]
        if {[llength $sdslots] == 2} {
            foreach row $rows {
                lassign $row name model w l x strips gates
                set nf [llength $gates]
                set pitch [expr {$l + 0.29}]
                foreach end [list 0 $nf] sign {-1 1} {
                    set xe [expr {$x + ($end - $nf / 2.0) * $pitch}]
                    set ty [expr {$cy + [lsearch -exact $sdslots [lindex $strips $end]] - 0.5}]
                    rect metal1 [expr {$xe - $sign * 0.16}] $ty [expr {$xe + $sign * 0.115}] [expr {$cy + $w / 2.0}]
                }
            }
        }
        lassign $::PAD($kind) padlow padhigh
        set top [expr {$cy + $bandw / 2.0 + $padhigh + 0.5 + ([llength $gslots] - 1) * 0.8 + 0.2}]
        set y [expr {$top + 0.7 + 0.3}]
    }
}
fill_ends $nbands $vss_y
fill_ends $pbands $pbottom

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

set left_nets  {TAIL CMTAIL NBIAS PLOAD CMREF VCM IBIAS CMS OUTP OUTN XP XN}
set right_nets {MIDP MIDN OUTP OUTN XP XN CMS}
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
# Resistor rows
# ------------------------------------------------------------------------------

# RIN holds R21P, R21N, RD2P and RD2N as A to D, 13 and 25 units of 26.54 um,
# mirrored about its centre around the odd units CABD. RS, right-aligned under
# it, holds RSP and RSN as E and F, twenty 21.5 um units each.
#
# Keep unit lengths on the 10 nm grid. At 26.535 um the link levels fell on
# 2.5 nm, the via1 squares rounded below the cut size and Magic wrote no cuts.
set unit_length 26.54
set rin_half    [string repeat CADCBD 6]
set rin_pattern "${rin_half}CABD[string reverse $rin_half]"
set rin_last -29.0
set rin_x0   [expr {$rin_last - 77 * $rpitch}]
set rin_y    60.5
set rs_x0    [expr {$rin_last - 41 * $rpitch}]
set rs_y     20.0
set west     [expr {$rin_x0 - 2.0}]
set stack_x  -27.0

set rin_ends [res_row RIN $unit_length $rin_x0 $rin_y $rin_pattern \
    {A {INP XP} B {INN XN} C {D2P XP} D {D2N XN}} \
    {INP 0 INN 1 D2P 2 D2N 3 XP 0 XN 1}]
set rs_ends [res_row RS 21.5 $rs_x0 $rs_y [string repeat EFFE 10] \
    {E {OUTP CMS} F {OUTN CMS}} \
    {CMS 0 OUTP 1 OUTN 2}]

foreach net {XP XN} {
    set y [gather [dict get $rin_ends $net] $stack_x]
    m4_to left $net [up24 $stack_x $y] $y
}
foreach net {CMS OUTP OUTN} {
    set y [gather [dict get $rs_ends $net] $stack_x]
    m4_to left $net [up24 $stack_x $y] $y
}
set port_y {}
foreach net {INP INN D2P D2N} {
    dict set port_y $net [gather [dict get $rin_ends $net] $west]
}

# dummies down to the VSS rail
vline metal1 $rin_x0 $vss_y $rin_y 0.25
vline metal1 $rs_x0 $vss_y $rs_y 0.25
vline metal1 $rin_last $vss_y $rin_y 0.25

# ------------------------------------------------------------------------------
# Zero resistors
# ------------------------------------------------------------------------------
#
# RZP and RZN, one 61.83 um unit each between two dummies, stand between the
# trunks and the C2 array. The X ends face down to their lines over the VSS
# rail, the Z ends up to the C2 top-plate lines.

set escape  [expr {$TRUNK(right,CMS) + 2.0}]
set rz_length 61.83
set rz_x0   [expr {$escape + 1.5}]
set rz_bottom 4.6
set rz_y    [expr {$rz_bottom + 1.0 + $rz_length / 2.0}]
set rz_top  [expr {$rz_y + $rz_length / 2.0 + 1.0}]
place RZ sky130::sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rz_length nx 4 guard 0] \
    [expr {$rz_x0 + 1.5 * $rpitch}] $rz_y
set rzp [expr {$rz_x0 + $rpitch}]
set rzn [expr {$rz_x0 + 2 * $rpitch}]
set xp_y 2.0
set xn_y 3.2
set zn_y [expr {$rz_top + 1.8}]
set zp_y [expr {$rz_top + 3.6}]

vline metal1 $rzp $xp_y $rz_bottom 0.25
m4_to right XP [up14 $rzp $xp_y] $xp_y
vline metal1 $rzn $xn_y $rz_bottom 0.25
m4_to right XN [up14 $rzn $xn_y] $xn_y
vline metal1 $rzp $rz_top $zp_y 0.25
set zp_west [up14 $rzp $zp_y]
vline metal1 $rzn $rz_top $zn_y 0.25
set zn_west [expr {[up14 $rzn $zn_y] + 0.6}]
via4 $zn_west $zn_y

# dummies straight down to the VSS rail
foreach unit {0 3} {
    set x [expr {$rz_x0 + $unit * $rpitch}]
    vline metal1 $x $vss_y [expr {$rz_top + 1.0}] 0.25
}

# ------------------------------------------------------------------------------
# C2 array
# ------------------------------------------------------------------------------
#
# Four generator columns of 11.19 um units between two dummy columns, bottom
# aligned: C2P in the first and fourth (four and three units), C2N in the
# second and third (four and three). Both sides then share their centroid in y
# and sit a seventh of a column pitch apart in x. Top plates (ZP, ZN) come out
# above and run west to the zero resistors, bottom plates (OUTN, OUTP) below to
# the trunks. A dummy has its top plate bridged to its strip at the top and
# its bottom plate taken down to the VSS rail on metal2.

set c2_step  14.55
set c2_x0    [expr {$rz_x0 + 3 * $rpitch + 13.0}]
set c2_pitch 12.79
set bottom_edge 9.0
set c2_cols {{C2DL VSS VSS 4} {C2PA ZP OUTN 4} {C2NA ZN OUTP 4} {C2NB ZN OUTP 3} {C2PB ZP OUTN 3} {C2DR VSS VSS 4}}
set bottom_near [expr {$bottom_edge - 1.0}]
set bottom_far  [expr {$bottom_edge - 2.5}]

set column 0
set zn_plates {}
foreach spec $c2_cols {
    lassign $spec name top bottom units
    set x [expr {$c2_x0 + $column * $c2_step}]
    set height [expr {$units * $c2_pitch}]
    set top_edge [expr {$bottom_edge + $height}]
    place $name sky130::sky130_fd_pr__cap_mim_m3_1 \
        [list w 11.19 l 11.19 nx 1 ny $units tconnect 1 bconnect 1] $x [expr {$bottom_edge + $height / 2.0}]
    set plate [expr {$x - 0.73}]
    set strip [expr {$x + 6.265}]
    switch $top {
        ZN {
            vline metal4 $plate $top_edge $zn_y 0.52
            via4 $plate $zn_y
            lappend zn_plates $plate
            vline metal4 $strip [expr {$bottom_near - 0.2}] $bottom_edge 0.52
            via3 $strip $bottom_near
            set inner $x
        }
        ZP {
            vline metal4 $plate $top_edge [expr {$zp_y + 0.2}] 0.52
            vline metal4 $strip [expr {$bottom_far - 0.2}] $bottom_edge 0.52
            set last $x
        }
        VSS {
            rect metal4 [expr {$plate - 0.26}] [expr {$top_edge - 0.3}] [expr {$strip + 0.26}] $top_edge
            set tie_x [expr {$x + 5.265}]
            set tie_y [expr {$bottom_edge + 2.6}]
            via2 $tie_x $tie_y
            vline metal2 $tie_x [expr {$vss_y - 0.2}] $tie_y 0.4
        }
    }
    incr column
}
set c2_east [expr {$c2_x0 + ([llength $c2_cols] - 1) * $c2_step + 6.525}]
hline metal5 [expr {$zn_west - 0.8}] [expr {[tcl::mathfunc::max {*}$zn_plates] + 0.8}] $zn_y 1.6
hline metal4 [expr {$zp_west - 0.2}] [expr {$last - 0.47}] $zp_y 0.4
hline metal3 [expr {$escape - 0.19}] [expr {$inner + 6.265 + 0.19}] $bottom_near 0.4
via3 $escape $bottom_near
m4_to right OUTP $escape $bottom_near
m4_to right OUTN [expr {$last + 6.525}] $bottom_far

# ------------------------------------------------------------------------------
# CMFB sense capacitors
# ------------------------------------------------------------------------------

set cs_y [expr {$zp_y + 5.5}]
set cs_x [expr {$rz_x0 + 3 * $rpitch + 6.0}]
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
# Miller capacitors and nulling resistors
# ------------------------------------------------------------------------------
#
# CCP and CCN, one 21 um unit each, with RCP and RCN between two dummies at
# their east side. Top plates (COMPP, COMPN) go east to the resistors, whose
# other ends (MIDP, MIDN) and the bottom plates (OUTP, OUTN) go west to the
# trunks on lines under the capacitors.

set cc_size 21
set cc_step [expr {$cc_size + 3.86}]
set cc_x0   [expr {$rz_x0 + 3 * $rpitch + 14.0}]
set cc_y    [expr {$cs_y + 3.6 + 0.2 + 6.0 + $cc_size / 2.0 + 0.2}]
set cc_bottom [expr {$cc_y - $cc_size / 2.0}]
set cc_top    [expr {$cc_y + $cc_size / 2.0 - 1.0}]
set outp_y  [expr {$cc_bottom - 1.8}]
set outn_y  [expr {$cc_bottom - 2.8}]
set midp_y  [expr {$cc_bottom - 3.8}]
set midn_y  [expr {$cc_bottom - 4.8}]
set compn_y [expr {$cc_top + 1.8}]
set compp_y [expr {$cc_top + 3.6}]

set rc_length 5
set rc_x0 [expr {$cc_x0 + $cc_step + $cc_size / 2.0 + 2.93}]
set rc_y  $cc_y
set rcp [expr {$rc_x0 + $rpitch}]
set rcn [expr {$rc_x0 + 2 * $rpitch}]
set rc_top    [expr {$rc_y + $rc_length / 2.0 + 1.0}]
set rc_bottom [expr {$rc_y - $rc_length / 2.0 - 1.0}]

foreach {name x bottom_y bottom top_y top rx} [list \
        CCP $cc_x0 $outp_y OUTP $compp_y COMPP $rcp \
        CCN [expr {$cc_x0 + $cc_step}] $outn_y OUTN $compn_y COMPN $rcn] {
    place $name sky130::sky130_fd_pr__cap_mim_m3_1 [list w $cc_size l $cc_size] $x $cc_y
    set plate [expr {$x - 0.73}]
    set strip [expr {$x + $cc_size / 2.0 + 0.67}]
    vline metal4 $strip [expr {$bottom_y - 0.2}] $cc_bottom 0.48
    m4_to right $bottom [expr {$strip + 0.24}] $bottom_y
    vline metal4 $plate [expr {$cc_top - 0.5}] [expr {$top_y + 0.2}] 1.0
    vline metal1 $rx $rc_top $top_y 0.25
    hline metal4 [expr {$plate - 0.5}] [up14 $rx $top_y] $top_y 0.4
}

place RC sky130::sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $rc_length nx 4 guard 0] \
    [expr {$rc_x0 + 1.5 * $rpitch}] $rc_y
vline metal1 $rcp $midp_y $rc_bottom 0.25
m4_to right MIDP [up14 $rcp $midp_y] $midp_y
vline metal1 $rcn $midn_y $rc_bottom 0.25
m4_to right MIDN [up14 $rcn $midn_y] $midn_y

# dummies down to the VSS rail along the east edge
set east [expr {max($rc_x0 + 3 * $rpitch + 2.6, $c2_east + 1.0)}]
foreach unit {0 3} {
    set x [expr {$rc_x0 + $unit * $rpitch}]
    vline metal1 $x [expr {$rc_bottom - 1.0}] [expr {$rc_top + 1.0}] 0.25
}
set strap [expr {$east - 0.5}]
set tie [expr {$rc_top + 1.0}]
vline metal1 $strap [expr {$vss_y - 2.6}] [expr {$tie + 0.2}] 1.0
hline metal1 [expr {$rc_x0 + 3 * $rpitch - 0.125}] $strap $tie 0.3
via1 $rc_x0 $tie
via1 $strap $tie
hline metal2 $rc_x0 $strap $tie 0.4

# ------------------------------------------------------------------------------
# Supply rails
# ------------------------------------------------------------------------------

set vdd_y $ptop
foreach layer {metal1 metal2} {
    rect $layer $left [expr {$vdd_y - 0.4}] $right [expr {$vdd_y + 2.6}]
}
rect via1 [expr {$left + 0.3}] [expr {$vdd_y - 0.1}] [expr {$right - 0.3}] [expr {$vdd_y + 2.3}]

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
foreach net {INP INN D2P D2N} {
    mark $net metal2 [expr {$west + 0.2}] [dict get $port_y $net] $number
    incr number
}
foreach net {OUTP OUTN} {
    mark $net metal3 $TRUNK(right,$net) $bottom_near $number
    incr number
}
foreach net {VCM IBIAS} {
    mark $net metal3 $TRUNK(left,$net) $pin_y $number
    incr number
}
mark VDD metal2 0 [expr {$vdd_y + 1.0}] $number
incr number
mark VSS metal2 0 [expr {$vss_y - 1.0}] $number

foreach net {XP XN CMS TAIL CMTAIL NBIAS PLOAD CMREF} {
    mark $net metal3 $TRUNK(left,$net) [expr {[tcl::mathfunc::max {*}$REACH(left,$net)] - 0.1}]
}
foreach net {MIDP MIDN} {
    mark $net metal3 $TRUNK(right,$net) [expr {[tcl::mathfunc::max {*}$REACH(right,$net)] - 0.1}]
}
mark ZP metal4 [expr {$zp_west + 1.0}] $zp_y
mark ZN metal5 [expr {$zn_west + 1.0}] $zn_y
mark COMPP metal4 [expr {$rcp + 1.6}] $compp_y
mark COMPN metal4 [expr {$rcn + 1.6}] $compn_y

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
#
# The GDS is written before any DRC runs here: a GDS written after switching to
# the full DRC style lost the high-resistance poly marker.

select top cell
writeall force
gds write integrator_second.gds
quit -noprompt
