# ------------------------------------------------------------------------------
# comparator.tcl   Magic layout of the StrongARM comparator
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout comparator]
file mkdir $out
foreach old [glob -nocomplain [file join $out *.mag] [file join $out *.gds]] {
    file delete $old
}
cd $out

drc off
cellname rename (UNNAMED) comparator
load comparator

source [file join $root layout common.tcl]

# ------------------------------------------------------------------------------
# Single-finger devices in bands
# ------------------------------------------------------------------------------
#
# Every transistor is its own one-finger generator cell, because at L = 0.15
# the generator puts the gate contacts of neighbouring fingers on alternate
# sides. A band holds one row of devices with their diffusions bottom-aligned.
# Source and drain strips run down on metal1 to one metal2 track a net under
# the row, gates run up to one metal2 track a net over it. Supply strips and
# dummy gates go straight to the tap strips. A device is
# {name model w l x left-strip gate right-strip}.

set ring 10.6
set left  [expr {-$ring - 0.5}]
set right [expr {$ring + 0.5}]

array set SUPPLY {n VSS p VDD}

proc device {kind name model w l x ybot} {
    if {$kind eq "p"} {
        set low 0.31
        set high [expr {$w + 0.81}]
    } else {
        set low 0.13
        set high [expr {$w + 0.57}]
    }
    place $name sky130::sky130_fd_pr__$model \
        [list w $w l $l nf 1 guard 0 topc 1 botc 0] $x [expr {$ybot - $low + $high / 2.0}]
}

# a slot may hold nets that never overlap, such as the two halves' stack nodes
proc slot {slots net} {
    for {set k 0} {$k < [llength $slots]} {incr k} {
        if {$net in [lindex $slots $k]} { return $k }
    }
    return -1
}

proc band {kind y0 sdslots gslots devices} {
    global SUPPLY TRACK
    set supply $SUPPLY($kind)
    set ybot [expr {$y0 + 1.9 + 0.8 * ([llength $sdslots] - 1)}]
    set wmax 0
    foreach spec $devices {
        set wmax [expr {max($wmax, [lindex $spec 2])}]
    }
    set gbase [expr {$ybot + $wmax + 0.99}]
    set ytop [expr {$gbase + 0.8 * ([llength $gslots] - 1) + 1.0}]

    array set sdx {}
    array set gx {}
    foreach spec $devices {
        lassign $spec name model w l x lnet gate rnet
        device $kind $name $model $w $l $x $ybot
        set sx [expr {$l / 2.0 + 0.145}]
        foreach net [list $lnet $rnet] side {-1 1} {
            set px [expr {$x + $side * $sx}]
            if {$net eq $supply} {
                vline metal1 $px $y0 [expr {$ybot + 0.1}] 0.23
            } else {
                lappend sdx($net) $px
            }
        }
        set top [expr {$ybot + $w}]
        if {$gate eq $supply} {
            vline metal1 $x [expr {$top + 0.2}] $ytop 0.26
        } else {
            lappend gx($gate) $x
            lappend gtop($gate,$x) $top
        }
    }

    foreach net [array names sdx] {
        set k [slot $sdslots $net]
        if {$k < 0} { error "no track slot for $net at $y0" }
        set ty [expr {$y0 + 1.0 + 0.8 * $k}]
        foreach px $sdx($net) {
            vline metal1 $px [expr {$ty - 0.16}] [expr {$ybot + 0.1}] 0.23
            via1 $px $ty
        }
        set x1 [expr {[tcl::mathfunc::min {*}$sdx($net)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$sdx($net)] + 0.2}]
        hline metal2 $x1 $x2 $ty 0.4
        lappend TRACK($net) [list $ty $x1 $x2]
    }
    foreach net [array names gx] {
        set k [lsearch -exact $gslots $net]
        if {$k < 0} { error "no gate slot for $net at $y0" }
        set ty [expr {$gbase + 0.8 * $k}]
        foreach x $gx($net) {
            vline metal1 $x [expr {[lindex $gtop($net,$x) 0] + 0.2}] [expr {$ty + 0.16}] 0.26
            via1 $x $ty
        }
        set x1 [expr {[tcl::mathfunc::min {*}$gx($net)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$gx($net)] + 0.2}]
        hline metal2 $x1 $x2 $ty 0.4
        lappend TRACK($net) [list $ty $x1 $x2]
    }
    return $ytop
}

# mirrored pair at -x and x, each listed {outer gate inner}
proc pair {names model w l x left right} {
    lassign $names lname rname
    lassign $left louter lgate linner
    lassign $right router rgate rinner
    return [list \
        [list $lname $model $w $l [expr {-$x}] $louter $lgate $linner] \
        [list $rname $model $w $l $x $rinner $rgate $router]]
}

proc dummies {kind names w x} {
    global SUPPLY
    set net $SUPPLY($kind)
    set model [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    return [pair $names $model $w 0.15 $x [list $net $net $net] [list $net $net $net]]
}

# one tap ring around bands of one kind, returning the top tap's centre
proc group {kind y0 bands} {
    global left right ring SUPPLY TAPS
    set y $y0
    set taps [list $y]
    foreach spec $bands {
        lassign $spec sdslots gslots devices
        set y [band $kind $y $sdslots $gslots $devices]
        lappend taps $y
    }
    set type [expr {$kind eq "n" ? "p" : "n"}]
    foreach ty $taps {
        tap $type $left [expr {$ty - 0.3}] $right [expr {$ty + 0.3}] 0.8
        lappend TAPS($SUPPLY($kind)) $ty
    }
    foreach x [list [expr {-$ring}] $ring] {
        tap $type [expr {$x - 0.3}] [expr {$y0 - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] 1.0
    }
    if {$kind eq "p"} {
        rect nwell [expr {$left - 0.4}] [expr {$y0 - 0.7}] [expr {$right + 0.4}] [expr {$y + 0.7}]
    }
    return $y
}

# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------
#
# The left half carries the INP side (P1, OM, XM, SM, SQ, MA, MAB, SA, Q) and
# the right half its mirror image, so every pair sees the same wiring. From
# the bottom: the input quad and the StrongARM, the SR latch, the master and
# slave latches, the output drivers, then the clock buffer in its own rings.

set lvt nfet_01v8_lvt

# input pair, ABBA over BAAB, one 2 um finger a unit
proc quad {first second} {
    global lvt
    set units [dummies n {MQDL MQDR} 2 4.5]
    foreach x {2.7 0.9} kind [list $first $second] {
        if {$kind eq "A"} {
            lappend units [list M1 $lvt 2 0.5 [expr {-$x}] P1 INP TAIL] \
                          [list M1 $lvt 2 0.5 $x TAIL INP P1]
        } else {
            lappend units [list M2 $lvt 2 0.5 [expr {-$x}] P2 INN TAIL] \
                          [list M2 $lvt 2 0.5 $x TAIL INN P2]
        }
    }
    set index 0
    set named {}
    foreach unit $units {
        lset unit 0 "[lindex $unit 0]_$first$index"
        lappend named $unit
        incr index
    }
    return $named
}
set quad_a [quad A B]
set quad_b [quad B A]

set sa_n [concat \
    [list [list M0 nfet_01v8 4 0.15 0 TAIL CK VSS]] \
    [pair {M3 M4} nfet_01v8 1 0.15 1.4 {OM OP P1} {OP OM P2}] \
    [pair {MB1 MB5} nfet_01v8 0.5 0.15 2.8 {XM OM VSS} {XP OP VSS}] \
    [pair {MB3 MB7} nfet_01v8 0.5 0.15 4.2 {SM XM VSS} {SP XP VSS}] \
    [dummies n {MDSAL MDSAR} 0.5 5.6]]

set sa_p [concat \
    [pair {M5 M6} pfet_01v8 1 0.15 1.4 {VDD OP OM} {VDD OM OP}] \
    [pair {M7 M8} pfet_01v8 0.5 0.15 2.8 {VDD CK OM} {VDD CK OP}] \
    [pair {M9 M10} pfet_01v8 0.5 0.15 4.2 {VDD CK P1} {VDD CK P2}] \
    [pair {MB2 MB6} pfet_01v8 1 0.15 5.6 {XM OM VDD} {XP OP VDD}] \
    [pair {MB4 MB8} pfet_01v8 1 0.15 7.0 {SM XM VDD} {SP XP VDD}] \
    [dummies p {MDSPL MDSPR} 1 8.4]]

set sr_p [concat \
    [pair {MS2 MS6} pfet_01v8 1 0.15 1.4 {SQ SQB VDD} {SQB SQ VDD}] \
    [pair {MS1 MS5} pfet_01v8 1 0.15 2.8 {SQ SM VDD} {SQB SP VDD}] \
    [dummies p {MDRPL MDRPR} 1 4.2]]

set sr_n [concat \
    [pair {MS4 MS8} nfet_01v8 1 0.15 1.4 {NS1 SQB VSS} {NS2 SQ VSS}] \
    [pair {MS3 MS7} nfet_01v8 1 0.15 2.8 {SQ SM NS1} {SQB SP NS2}] \
    [dummies n {MDRNL MDRNR} 1 4.2]]

set master_n [concat \
    [pair {MF3 MF5} nfet_01v8 1 0.15 1.4 {MAB MA VSS} {MAF MAN VSS}] \
    [pair {MF7 MF27} nfet_01v8 0.5 0.15 2.8 {MAF CKB MA} {MAB CKB MAN}] \
    [pair {MF1 MF25} nfet_01v8 0.5 0.15 4.2 {SQ CK MA} {SQB CK MAN}] \
    [dummies n {MDMNL MDMNR} 0.5 5.6]]

set master_p [concat \
    [pair {MF4 MF6} pfet_01v8 2 0.15 1.4 {MAB MA VDD} {MAF MAN VDD}] \
    [pair {MF8 MF28} pfet_01v8 1 0.15 2.8 {MAF CK MA} {MAB CK MAN}] \
    [pair {MF2 MF26} pfet_01v8 1 0.15 4.2 {SQ CKB MA} {SQB CKB MAN}] \
    [dummies p {MDMPL MDMPR} 1 5.6]]

set slave_p [concat \
    [pair {MF12 MF14} pfet_01v8 1 0.15 1.4 {SAX SA VDD} {SBX SAB VDD}] \
    [pair {MF16 MF20} pfet_01v8 1 0.15 2.8 {SBX CKB SA} {SAX CKB SAB}] \
    [pair {MF10 MF18} pfet_01v8 1 0.15 4.2 {MAB CK SA} {MAF CK SAB}] \
    [dummies p {MDSLPL MDSLPR} 1 5.6]]

set slave_n [concat \
    [pair {MF11 MF13} nfet_01v8 0.5 0.15 1.4 {SAX SA VSS} {SBX SAB VSS}] \
    [pair {MF15 MF19} nfet_01v8 0.5 0.15 2.8 {SBX CK SA} {SAX CK SAB}] \
    [pair {MF9 MF17} nfet_01v8 0.5 0.15 4.2 {MAB CKB SA} {MAF CKB SAB}] \
    [dummies n {MDSLNL MDSLNR} 0.5 5.6]]

set out_n [concat \
    [list [list MO7 nfet_01v8 1 0.15 0 DOUT DX VSS]] \
    [pair {MO1 MO3} nfet_01v8 1 0.15 1.4 {Q SA VSS} {QB SAB VSS}] \
    [pair {MO9 MO5} nfet_01v8 0.5 0.15 2.8 {DXB SA DXBN} {DX SAB DXN}] \
    [pair {MO9E MO5E} nfet_01v8 0.5 0.15 4.2 {DXBN EN VSS} {DXN EN VSS}] \
    [dummies n {MDONL MDONR} 1 5.6]]

set out_p [concat \
    [list [list MO8 pfet_01v8 2 0.15 0 DOUT DX VDD]] \
    [pair {MO2 MO4} pfet_01v8 2 0.15 1.4 {Q SA VDD} {QB SAB VDD}] \
    [pair {MO10 MO6} pfet_01v8 1 0.15 2.8 {DXB SA VDD} {DX SAB VDD}] \
    [pair {MO10E MO6E} pfet_01v8 1 0.15 4.2 {DXB EN VDD} {DX EN VDD}] \
    [dummies p {MDOPL MDOPR} 2 5.6]]

set clock_n [list \
    [list MC1E nfet_01v8 2 0.15 -2.1 VSS EN CKN] \
    [list MC1 nfet_01v8 2 0.15 -0.7 CKN CLK CKB] \
    [list MC3 nfet_01v8 2 0.15 0.7 CK CKB VSS]]

set clock_p [list \
    [list MC2E pfet_01v8 2 0.15 -2.1 VDD EN CKB] \
    [list MC2 pfet_01v8 2 0.15 -0.7 CKB CLK VDD] \
    [list MC4 pfet_01v8 4 0.15 0.7 VDD CKB CK]]

# ------------------------------------------------------------------------------
# Tap rings
# ------------------------------------------------------------------------------

set gap 1.7
set top [group n 0.0 [list \
    [list {P1 TAIL P2} {INP INN} $quad_a] \
    [list {P2 TAIL P1} {INN INP} $quad_b] \
    [list {P1 OM XM SM TAIL SP XP OP P2} {XM OM CK OP XP} $sa_n]]]
set top [group p [expr {$top + $gap}] [list \
    [list {P2 OP XP SP SM XM OM P1} {XP OP CK OM XM} $sa_p] \
    [list {SQ SQB} {SM SQ SQB SP} $sr_p]]]
set top [group n [expr {$top + $gap}] [list \
    [list {SQB {NS1 NS2} SQ} {SP SQB SQ SM} $sr_n] \
    [list {SQ MA MAB MAF MAN SQB} {MA CK CKB MAN} $master_n]]]
set top [group p [expr {$top + $gap}] [list \
    [list {SQB MAN MAF MAB MA SQ} {MAN CKB CK MA} $master_p] \
    [list {MAB SA SAX SBX SAB MAF} {SA CK CKB SAB} $slave_p]]]
set top [group n [expr {$top + $gap}] [list \
    [list {MAF SAB SBX SAX SA MAB} {SAB CKB CK SA} $slave_n] \
    [list {DOUT DXB Q {DXBN DXN} QB DX} {SA EN DX SAB} $out_n]]]
set top [group p [expr {$top + $gap}] [list \
    [list {DOUT DX QB Q DXB} {SAB EN DX SA} $out_p]]]

# the clock buffer sits in its own rings, away from the input pair
set top [group n [expr {$top + $gap}] [list [list {CKN CK CKB} {EN CLK CKB} $clock_n]]]
set top [group p [expr {$top + $gap}] [list [list {CK CKB} {EN CLK CKB} $clock_p]]]

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
#
# Every net but the stack nodes has a trunk on both sides, so every track
# spans the whole width. A pair takes two places, swapped on the right, and
# the band above reverses a pair's track order, so each half of a pair sees
# the same neighbours.

set nets {CK CKB {P1 P2} {OM OP} {XM XP} {SM SP} {SQ SQB} {MA MAN} {MAB MAF}
          {SA SAB} {SAX SBX} {Q QB} {DXB DX} {INP INN} EN TAIL CLK DOUT}
set k 0
foreach entry $nets {
    if {[llength $entry] == 1} {
        trunk left $entry [expr {-$ring - 1.5 - $k}]
        trunk right $entry [expr {$ring + 1.5 + $k}]
        incr k
    } else {
        lassign $entry first second
        trunk left $first [expr {-$ring - 1.5 - $k}]
        trunk right $second [expr {$ring + 1.5 + $k}]
        incr k
        trunk left $second [expr {-$ring - 1.5 - $k}]
        trunk right $first [expr {$ring + 1.5 + $k}]
        incr k
    }
}
set vss_x [expr {-$ring - 1.5 - $k - 0.3}]
set vdd_x [expr {$ring + 1.5 + $k + 0.3}]
foreach net [concat {*}$nets] {
    tracks_to left $net
    tracks_to right $net
}

# supplies: every tap strip out to a wide trunk on the outer edge
foreach {net x edge} [list VSS $vss_x $left VDD $vdd_x $right] {
    foreach ty $TAPS($net) {
        hline metal1 $edge $x $ty 0.8
        via1 $x $ty
        via2 $x $ty
    }
    set ys $TAPS($net)
    vline metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}] 1.2
}

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------

set pin_y [expr {$top + 1.5}]
foreach net {INP CLK EN} {
    lappend REACH(left,$net) $pin_y
}
foreach net {INN DOUT} {
    lappend REACH(right,$net) $pin_y
}
draw_trunks

proc middle {side net} {
    global REACH
    set ys $REACH($side,$net)
    return [expr {round(([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) * 100.0) / 200.0}]
}

set number 1
foreach {net side} {INP left INN right CLK left EN left Q left QB right DOUT right} {
    if {$net in {Q QB}} {
        set y [middle $side $net]
    } else {
        set y [expr {$pin_y - 0.1}]
    }
    mark $net metal3 $TRUNK($side,$net) $y $number
    incr number
}
mark VDD metal3 $vdd_x [lindex $TAPS(VDD) 0] $number
incr number
mark VSS metal3 $vss_x [lindex $TAPS(VSS) 0] $number

foreach {net side} {SA left SAB right OM left OP right CK left CKB left} {
    mark $net metal3 $TRUNK($side,$net) [middle $side $net]
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write comparator.gds
quit -noprompt
