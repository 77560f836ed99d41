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
    global SUPPLY TRACK PARTNER ring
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

    # shields: supply slots across the ring, tied to its sides
    foreach slots [list $sdslots $gslots] base [list [expr {$y0 + 1.0}] $gbase] {
        for {set k 0} {$k < [llength $slots]} {incr k} {
            if {[lindex $slots $k] ne $supply} continue
            set ty [expr {$base + 0.8 * $k}]
            hline metal2 [expr {-$ring}] $ring $ty 0.4
            via1 [expr {-$ring}] $ty
            via1 $ring $ty
        }
    }

    # A net whose partner has its own slot in this band reaches down (strips)
    # or up (gates) to the farther of the two levels, so both carry the same metal.
    foreach net [array names sdx] {
        set k [slot $sdslots $net]
        if {$k < 0} { error "no track slot for $net at $y0" }
        set ty [expr {$y0 + 1.0 + 0.8 * $k}]
        set reach $ty
        if {[info exists PARTNER($net)] && [info exists sdx($PARTNER($net))]} {
            set reach [expr {min($ty, $y0 + 1.0 + 0.8 * [slot $sdslots $PARTNER($net)])}]
        }
        foreach px $sdx($net) {
            vline metal1 $px [expr {$reach - 0.16}] [expr {$ybot + 0.1}] 0.23
            via1 $px $ty
        }
        set x1 [expr {[tcl::mathfunc::min {*}$sdx($net)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$sdx($net)] + 0.2}]
        hline metal2 $x1 $x2 $ty 0.4
        lappend TRACK($net) [list $ty $x1 $x2]
    }
    foreach net [array names gx] {
        set k [slot $gslots $net]
        if {$k < 0} { error "no gate slot for $net at $y0" }
        set ty [expr {$gbase + 0.8 * $k}]
        set reach $ty
        if {[info exists PARTNER($net)] && [info exists gx($PARTNER($net))]} {
            set reach [expr {max($ty, $gbase + 0.8 * [slot $gslots $PARTNER($net)])}]
        }
        foreach x $gx($net) {
            vline metal1 $x [expr {[lindex $gtop($net,$x) 0] + 0.2}] [expr {$reach + 0.16}] 0.26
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

set partners {P1 P2 INP INN OM OP XM XP SM SP SQ SQB NS1 NS2 MA MAN MAB MAF
              SA SAB SAX SBX Q QB DXB DX DXBN DXN}
foreach {first second} $partners {
    set PARTNER($first) $second
    set PARTNER($second) $first
}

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
    [pair {M0L M0R} nfet_01v8 2 0.15 0.7 {VSS CK TAIL} {VSS CK TAIL}] \
    [pair {M3 M4} nfet_01v8 1 0.15 2.1 {OM OP P1} {OP OM P2}] \
    [pair {MB1 MB5} nfet_01v8 0.5 0.15 3.5 {XM OM VSS} {XP OP VSS}] \
    [pair {MB3 MB7} nfet_01v8 0.5 0.15 4.9 {SM XM VSS} {SP XP VSS}] \
    [dummies n {MDSAL MDSAR} 0.5 6.3]]

set sa_p [concat \
    [pair {M9 M10} pfet_01v8 0.5 0.15 2.1 {VDD CK P1} {VDD CK P2}] \
    [pair {M5 M6} pfet_01v8 1 0.15 3.5 {VDD OP OM} {VDD OM OP}] \
    [pair {M7 M8} pfet_01v8 0.5 0.15 4.9 {VDD CK OM} {VDD CK OP}] \
    [pair {MB2 MB6} pfet_01v8 1 0.15 6.3 {XM OM VDD} {XP OP VDD}] \
    [pair {MB4 MB8} pfet_01v8 1 0.15 7.7 {SM XM VDD} {SP XP VDD}] \
    [dummies p {MDSPL MDSPR} 1 9.1]]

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
    [pair {MO2 MO4} pfet_01v8 3 0.15 1.4 {Q SA VDD} {QB SAB VDD}] \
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
    [list {TAIL {P1 P2} {OM OP} {XM XP} {SM SP}} {CK {XM XP} VSS OM OP VSS} $sa_n]]]
set top [group p [expr {$top + $gap}] [list \
    [list {{P1 P2} {OM OP} {XM XP} {SM SP}} {CK {XM XP} VDD OP OM VDD} $sa_p] \
    [list {{SQ SQB}} {{SM SP} VDD SQB SQ VDD} $sr_p]]]
set top [group n [expr {$top + $gap}] [list \
    [list {{NS1 NS2} {SQ SQB}} {{SM SP} VSS SQ SQB VSS} $sr_n] \
    [list {{SQ SQB} {MA MAN} MAB MAF} {{MA MAN} CK CKB} $master_n]]]
set top [group p [expr {$top + $gap}] [list \
    [list {{SQ SQB} {MA MAN} MAF MAB} {{MA MAN} CKB CK} $master_p] \
    [list {{MAB MAF} {SA SAB} SAX SBX} {{SA SAB} CK CKB} $slave_p]]]
set top [group n [expr {$top + $gap}] [list \
    [list {{MAB MAF} {SA SAB} SBX SAX} {{SA SAB} CKB CK} $slave_n] \
    [list {DOUT {Q QB} {DXB DX} {DXBN DXN}} {{SA SAB} EN DX} $out_n]]]
set top [group p [expr {$top + $gap}] [list \
    [list {DOUT {Q QB} {DXB DX}} {{SA SAB} EN DX} $out_p]]]

# the clock buffer sits in its own rings, away from the input pair
set top [group n [expr {$top + $gap}] [list [list {CKN CK CKB} {EN CLK CKB} $clock_n]]]
set top [group p [expr {$top + $gap}] [list [list {CK CKB} {EN CLK CKB} $clock_p]]]

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
#
# Each net that has more than one track is joined by a metal3 column over the
# devices. A net of the left half takes the cheapest free column in that half
# and its partner the mirror image, so the two see the same metal. TAIL and CK
# run on the centre line, which is its own mirror image.

array set COLUMNS {}
set COLUMN_LIST {}

proc span {net} {
    global TRACK
    set ys [lmap track $TRACK($net) {lindex $track 0}]
    return [list [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]]
}

proc free {x y1 y2} {
    global COLUMN_LIST
    foreach column $COLUMN_LIST {
        lassign $column cx cy1 cy2
        if {abs($cx - $x) < 0.8 && $cy1 < $y2 + 0.4 && $y1 < $cy2 + 0.4} { return 0 }
    }
    return 1
}

proc extension {net x} {
    global TRACK
    set cost 0
    foreach track $TRACK($net) {
        lassign $track ty x1 x2
        set cost [expr {$cost + max(0, $x1 - $x + 0.2) + max(0, $x - 0.2 - $x2)}]
    }
    return $cost
}

proc column {net xs y1 y2} {
    global TRACK COLUMNS COLUMN_LIST
    foreach x $xs {
        foreach track $TRACK($net) {
            lassign $track ty x1 x2
            hline metal2 [expr {min($x1, $x - 0.2)}] [expr {max($x2, $x + 0.2)}] $ty 0.4
            via2 $x $ty
        }
        vline metal3 $x $y1 $y2 0.4
        lappend COLUMN_LIST [list $x $y1 $y2]
    }
    set COLUMNS($net) $xs
}

# left net at the cheapest free place, its partner mirrored
proc mirror_columns {left right} {
    lassign [span $left] y1 y2
    lassign [span $right] z1 z2
    set y1 [expr {min($y1, $z1)}]
    set y2 [expr {max($y2, $z2)}]
    set best {}
    for {set i 8} {$i <= 200} {incr i} {
        set x [expr {-$i * 0.05}]
        if {![free $x $y1 $y2] || ![free [expr {-$x}] $y1 $y2]} continue
        set cost [expr {[extension $left $x] + [extension $right [expr {-$x}]]}]
        if {$best eq "" || $cost < [lindex $best 1] - 1e-6} {
            set best [list $x $cost]
        }
    }
    if {$best eq ""} { error "no free column for $left" }
    set x [lindex $best 0]
    column $left [list $x] $y1 $y2
    column $right [list [expr {-$x}]] $y1 $y2
}

# the cheapest free place on either side, for nets that only the flip-flop
# and the output stage see
proc single_column {net} {
    lassign [span $net] y1 y2
    set best {}
    for {set i -200} {$i <= 200} {incr i} {
        set x [expr {$i * 0.05}]
        if {![free $x $y1 $y2]} continue
        set cost [expr {[extension $net $x] + 0.01 * abs($x)}]
        if {$best eq "" || $cost < [lindex $best 1] - 1e-6} {
            set best [list $x $cost]
        }
    }
    if {$best eq ""} { error "no free column for $net" }
    column $net [list [lindex $best 0]] $y1 $y2
}

foreach net {TAIL CK} {
    column $net {0} {*}[span $net]
}
foreach {first second} {P1 P2 OM OP XM XP SM SP SQ SQB MA MAN MAB MAF
                      SA SAB SAX SBX Q QB DXB DX INP INN} {
    mirror_columns $first $second
}
foreach net {CKB EN DOUT CLK} {
    single_column $net
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

set vss_x [expr {$ring + 1.2}]
set vdd_x [expr {$ring + 2.8}]
foreach {net x} [list VSS $vss_x VDD $vdd_x] {
    foreach side {-1 1} {
        set edge [expr {$side * $right}]
        set cx [expr {$side * $x}]
        foreach ty $TAPS($net) {
            hline metal1 $edge $cx $ty 0.8
            via1 $cx $ty
            via2 $cx $ty
        }
        set ys $TAPS($net)
        vline metal3 $cx [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}] 1.2
    }
}

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------

proc middle {net} {
    global TRACK
    set ys [lmap track $TRACK($net) {lindex $track 0}]
    return [expr {round(([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) * 100.0) / 200.0}]
}

set number 1
foreach net {INP INN CLK EN Q QB DOUT} {
    mark $net metal3 [lindex $COLUMNS($net) 0] [middle $net] $number
    incr number
}
mark VDD metal3 [expr {-$vdd_x}] [lindex $TAPS(VDD) 0] $number
incr number
mark VSS metal3 [expr {-$vss_x}] [lindex $TAPS(VSS) 0] $number

foreach net {SQ SQB OP OM SA SAB CK CKB P1 P2 XM XP SM SP MA MAN MAB MAF SAX SBX DXB DX TAIL} {
    mark $net metal3 [lindex $COLUMNS($net) 0] [middle $net]
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write comparator.gds
quit -noprompt
