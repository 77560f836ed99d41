# ------------------------------------------------------------------------------
# common.tcl   drawing procedures shared by the layout scripts
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Geometry helpers, all in micrometres
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect_box {x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    rect_box $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.19
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.19
    square metal4 $x $y 0.19
    square via3 $x $y 0.16
}

proc via4 {x y} {
    square metal4 $x $y 0.8
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

# metal2 at (x, y) up to metal4 at (x + 0.8, y)
proc up24 {x y} {
    via2 $x $y
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.99}] [expr {$y + 0.19}]
    via3 [expr {$x + 0.8}] $y
    return [expr {$x + 0.8}]
}

# metal1 at (x, y) up to metal4 at (x + 1.6, y)
proc up14 {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.99}] [expr {$y + 0.2}]
    return [up24 [expr {$x + 0.8}] $y]
}

proc hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc mark {net layer x y {port 0}} {
    rect_box [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    if {$port} {
        port make $port
    }
}

# generator cell with its origin, the centre of its bounding box, at (x, y)
proc place {name cell parameters x y} {
    box values 0 0 0 0
    magic::gencell $cell $name {*}$parameters
    select clear
    select cell $name
    # select bbox answers in internal units of 5 nm
    lassign [lmap v [select bbox] {expr {$v * 0.005}}] x1 y1 x2 y2
    rect_box $x1 $y1 $x2 $y2
    set width  [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    move to [um [expr {$x - $width / 2.0}]] [um [expr {$y - $height / 2.0}]]
    select clear
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

# tap strip over a diffusion box, its metal1 at least `wide` across
proc tap {type x1 y1 x2 y2 {wide 0}} {
    if {$type eq "p"} {
        set diffusion psubstratepdiff
        set contact   psubstratepcontact
    } else {
        set diffusion nsubstratendiff
        set contact   nsubstratencontact
    }
    rect $diffusion $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    set half [expr {max(0.3, $wide / 2.0)}]
    if {abs($x2 - $x1) >= abs($y2 - $y1)} {
        set cuts  [list [expr {$x1 + 0.3}] [expr {$ym - 0.085}] [expr {$x2 - 0.3}] [expr {$ym + 0.085}]]
        set local [list [expr {$x1 + 0.22}] [expr {$ym - 0.085}] [expr {$x2 - 0.22}] [expr {$ym + 0.085}]]
        set metal [list $x1 [expr {$ym - $half}] $x2 [expr {$ym + $half}]]
    } else {
        set cuts  [list [expr {$xm - 0.085}] [expr {$y1 + 0.3}] [expr {$xm + 0.085}] [expr {$y2 - 0.3}]]
        set local [list [expr {$xm - 0.085}] [expr {$y1 + 0.22}] [expr {$xm + 0.085}] [expr {$y2 - 0.22}]]
        set metal [list [expr {$xm - $half}] $y1 [expr {$xm + $half}] $y2]
    }
    rect $contact {*}$cuts
    rect locali {*}$local
    rect viali {*}$cuts
    rect metal1 {*}$metal
}

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
#
# A row is one generator cell with every finger's strips and gates listed. Each
# source/drain net gets a metal2 track over the diffusion, each gate net a metal2
# track above the top gate contacts. A dummy finger ("-") sits at a row end
# between two strips of the same net and has its gate tied to the outer strip.

array set PAD {n {0.16 0.39} p {0.205 0.435}}
array set TRACK {}

proc mos {name model w l x y strips gates sdslots gslots bandw} {
    global PAD TRACK
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} {
        error "$name: [llength $strips] strips for $nf fingers"
    }
    place $name sky130::sky130_fd_pr__$model \
        [list w $w l $l nf $nf guard 0 topc 1 botc 1] $x $y
    lassign $PAD([string index $model 0]) padlow padhigh
    set pitch [expr {$l + 0.29}]
    set half  [expr {$w / 2.0}]

    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend xs [expr {$x + ($i - $nf / 2.0) * $pitch}]
    }

    # source and drain tracks
    set count [llength $sdslots]
    foreach net [lsort -unique $strips] {
        set k [lsearch -exact $sdslots $net]
        if {$k < 0} { error "$name: no track slot for $net" }
        set ty [expr {$y + ($k - ($count - 1) / 2.0) * 1.0}]
        set xmin 1e9
        set xmax -1e9
        foreach sx $xs snet $strips {
            if {$snet ne $net} continue
            via1 $sx $ty
            set xmin [expr {min($xmin, $sx)}]
            set xmax [expr {max($xmax, $sx)}]
        }
        hline metal2 [expr {$xmin - 0.2}] [expr {$xmax + 0.2}] $ty 0.4
        lappend TRACK($net) [list $ty [expr {$xmin - 0.2}] [expr {$xmax + 0.2}]]
    }

    # gate tracks
    set top [expr {$y + $half}]
    set base [expr {$y + $bandw / 2.0 + $padhigh + 0.5}]
    array unset span
    for {set j 0} {$j < $nf} {incr j} {
        set gx  [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}]
        set net [lindex $gates $j]
        if {$net eq "-"} {
            if {$j == 0 && [lindex $strips 0] eq [lindex $strips 1]} {
                rect metal1 [expr {[lindex $xs 0] - 0.115}] [expr {$top - 0.3}] \
                            [expr {$gx - $l / 2.0 + 0.22}] [expr {$top + $padhigh}]
            } elseif {$j == $nf - 1 && [lindex $strips $nf] eq [lindex $strips $nf-1]} {
                rect metal1 [expr {$gx + $l / 2.0 - 0.22}] [expr {$top - 0.3}] \
                            [expr {[lindex $xs $nf] + 0.115}] [expr {$top + $padhigh}]
            } else {
                error "$name: dummy finger $j is not a shorted row end"
            }
            continue
        }
        set k [lsearch -exact $gslots $net]
        if {$k < 0} { error "$name: no gate slot for $net" }
        set ty [expr {$base + $k * 0.8}]
        rect metal1 [expr {$gx - 0.13}] [expr {$top + $padlow}] [expr {$gx + 0.13}] $ty
        via1 $gx $ty
        lappend span($net) $gx
    }
    foreach net [array names span] {
        set ty [expr {$base + [lsearch -exact $gslots $net] * 0.8}]
        set xmin [expr {[tcl::mathfunc::min {*}$span($net)] - 0.2}]
        set xmax [expr {[tcl::mathfunc::max {*}$span($net)] + 0.2}]
        hline metal2 $xmin $xmax $ty 0.4
        lappend TRACK($net) [list $ty $xmin $xmax]
    }
}

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
#
# Vertical metal3 trunks run beside the transistor rings. Every track of a net
# is carried out to its trunk on metal2, and passives reach a trunk on metal4.

array set TRUNK {}
array set REACH {}

proc trunk {side net x} {
    global TRUNK REACH
    set TRUNK($side,$net) $x
    set REACH($side,$net) {}
}

proc tracks_to {side net} {
    global TRACK TRUNK REACH
    set x $TRUNK($side,$net)
    foreach track $TRACK($net) {
        lassign $track ty x1 x2
        hline metal2 [expr {min($x1, $x - 0.2)}] [expr {max($x2, $x + 0.2)}] $ty 0.4
        via2 $x $ty
        lappend REACH($side,$net) $ty
    }
}

# metal4 line from (x, y) to a trunk
proc m4_to {side net x y} {
    global TRUNK REACH
    set tx $TRUNK($side,$net)
    hline metal4 $x $tx $y 0.4
    via3 $tx $y
    lappend REACH($side,$net) $y
}

proc draw_trunks {} {
    global TRUNK REACH
    foreach key [array names TRUNK] {
        set ys $REACH($key)
        if {[llength $ys] == 0} continue
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        vline metal3 $TRUNK($key) $y1 $y2 0.4
    }
}

# bands stacked over a tap strip at y0, returning every tap strip's centre
proc band_rows {bands y0} {
    set y $y0
    set taps [list $y]
    foreach band $bands {
        lassign $band bandw kind sdslots gslots rows
        set cy [expr {$y + 0.3 + 0.6 + $bandw / 2.0 + 0.5}]
        foreach row $rows {
            lassign $row name model w l x strips gates
            mos $name $model $w $l $x $cy $strips $gates $sdslots $gslots $bandw
        }
        lassign $::PAD($kind) padlow padhigh
        set top [expr {$cy + $bandw / 2.0 + $padhigh + 0.5 + ([llength $gslots] - 1) * 0.8 + 0.2}]
        set y [expr {$top + 0.7 + 0.3}]
        lappend taps $y
    }
    return $taps
}

# tap strips between the bands and ring sides over their height
proc tap_bands {kind bands bottom} {
    global left right ring
    set taps [band_rows $bands $bottom]
    foreach ty $taps {
        tap $kind $left [expr {$ty - 0.3}] $right [expr {$ty + 0.3}] 0.8
    }
    set top [lindex $taps end]
    foreach x [list [expr {-$ring}] $ring] {
        tap $kind [expr {$x - 0.3}] [expr {$bottom - 0.3}] [expr {$x + 0.3}] [expr {$top + 0.3}] 1.0
    }
    return $taps
}

# ------------------------------------------------------------------------------
# Resistor rows
# ------------------------------------------------------------------------------
#
# Equal res_high_po units at the generator's pitch, a shorted dummy at each end
# tied down to the VSS rail. Chains run from their leftmost unit to their
# rightmost, linked alternately over the top and under the bottom on one metal2
# level a chain. Both ends of a chain of even length come out at the bottom,
# on the levels below the links. A chain of odd length leaves its last unit at
# the top, on terminal levels above the links. levels gives each end net its
# terminal level, counted away from the row on its own side.

set rpitch 0.83

proc res_row {name l x0 y pattern chains levels} {
    global rpitch
    set count [expr {[string length $pattern] + 2}]
    set xc [expr {$x0 + ($count - 1) / 2.0 * $rpitch}]
    place $name sky130::sky130_fd_pr__res_high_po_0p35 \
        [list w 0.35 l $l nx $count guard 0] $xc $y
    set top [expr {$y + $l / 2.0 + 1.0}]
    set bottom [expr {$y - $l / 2.0 - 1.0}]
    set toplevel [expr {$y + $l / 2.0 + 2.75}]
    set botlevel [expr {$y - $l / 2.0 - 2.75}]

    set index 0
    set ends {}
    foreach {chain nets} $chains {
        set units {}
        for {set p 0} {$p < [string length $pattern]} {incr p} {
            if {[string index $pattern $p] eq $chain} { lappend units [expr {$p + 1}] }
        }
        set ty [expr {$toplevel + $index * 0.8}]
        set by [expr {$botlevel - $index * 0.8}]
        for {set k 0} {$k < [llength $units] - 1} {incr k} {
            set xa [expr {$x0 + [lindex $units $k] * $rpitch}]
            set xb [expr {$x0 + [lindex $units $k+1] * $rpitch}]
            if {$k % 2 == 0} {
                set from $top
                set ly $ty
            } else {
                set from $bottom
                set ly $by
            }
            foreach xu [list $xa $xb] {
                vline metal1 $xu $from $ly 0.25
                via1 $xu $ly
            }
            hline metal2 [expr {$xa - 0.2}] [expr {$xb + 0.2}] $ly 0.4
        }
        lassign $nets first last
        set side [expr {[llength $units] % 2 ? "top" : "bottom"}]
        lappend ends $first [lindex $units 0] bottom $last [lindex $units end] $side
        incr index
    }

    # chain ends on the terminal levels
    set result {}
    foreach {net unit side} $ends {
        set xu [expr {$x0 + $unit * $rpitch}]
        if {$side eq "bottom"} {
            set ly [expr {$botlevel - ($index + [dict get $levels $net]) * 0.8}]
            vline metal1 $xu $bottom $ly 0.25
        } else {
            set ly [expr {$toplevel + ($index + [dict get $levels $net]) * 0.8}]
            vline metal1 $xu $top $ly 0.25
        }
        via1 $xu $ly
        dict lappend result $net [list $xu $ly]
    }

    # dummies
    foreach unit [list 0 [expr {$count - 1}]] {
        set xu [expr {$x0 + $unit * $rpitch}]
        vline metal1 $xu [expr {$bottom - 1.0}] [expr {$top + 1.0}] 0.25
    }
    return $result
}

# metal2 from the ends of one net to x, which may lie on either side
proc gather {points x} {
    set xs [lmap point $points {lindex $point 0}]
    set y [lindex $points 0 1]
    set x1 [expr {min([tcl::mathfunc::min {*}$xs], $x) - 0.2}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x) + 0.2}]
    hline metal2 $x1 $x2 $y 0.4
    return $y
}

# ------------------------------------------------------------------------------
# Single-finger bands
# ------------------------------------------------------------------------------
#
# Every device is its own single-finger generator cell with its gate contact on
# top only. Its two strips drop on metal1 to metal2 tracks under the band, its
# gate rises to metal2 tracks over it. The generator puts the diffusion centre
# 0.155 um (nfet) or 0.18 um (pfet) under the cell origin, and the pfet's origin
# 0.085 um over its bounding-box centre. A slot "A|B" is one track level shared by two nets that never meet
# in x (the two halves of a mirrored pair). Gate tracks are drawn at least as
# wide as span, so that every gate net of a band carries the same metal.

proc slot_of {slots net} {
    set k 0
    foreach slot $slots {
        if {$net in [split $slot |]} { return $k }
        incr k
    }
    return -1
}

proc finger_band {bottom kind sdslots gslots devices {span {}}} {
    global TRACK
    set count [llength $sdslots]
    set floor [expr {$bottom + 0.5 + ($count - 1) * 0.7 + 0.6}]
    set widest 0
    foreach device $devices {
        set widest [expr {max($widest, [lindex $device 2])}]
    }
    set pad  [expr {$kind eq "n" ? 0.275 : 0.32}]
    set base [expr {$floor + $widest + $pad + 0.7}]
    array set pins {}

    foreach device $devices {
        lassign $device name model w l x left right gate
        set centre [expr {$floor + $w / 2.0}]
        if {$kind eq "n"} {
            set y [expr {$centre + 0.155}]
        } else {
            set y [expr {$centre + 0.18 - 0.085}]
        }
        place $name sky130::sky130_fd_pr__$model \
            [list w $w l $l nf 1 guard 0 topc 1 botc 0] $x $y
        set offset [expr {$l / 2.0 + 0.145}]
        foreach net [list $left $right] sx [list [expr {$x - $offset}] [expr {$x + $offset}]] {
            set k [slot_of $sdslots $net]
            if {$k < 0} { error "$name: no track slot for $net" }
            set ty [expr {$bottom + 0.5 + $k * 0.7}]
            vline metal1 $sx $ty $centre 0.2
            via1 $sx $ty
            lappend pins(sd,$net) $sx
        }
        set k [slot_of $gslots $gate]
        if {$k < 0} { error "$name: no gate slot for $gate" }
        set ty [expr {$base + $k * 0.8}]
        set padc [expr {$centre + $w / 2.0 + $pad}]
        vline metal1 $x $padc $ty 0.26
        via1 $x $ty
        lappend pins(g,$gate) $x
    }

    foreach key [array names pins] {
        lassign [split $key ,] group net
        set x1 [expr {[tcl::mathfunc::min {*}$pins($key)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$pins($key)] + 0.2}]
        if {$group eq "sd"} {
            set ty [expr {$bottom + 0.5 + [slot_of $sdslots $net] * 0.7}]
        } else {
            set ty [expr {$base + [slot_of $gslots $net] * 0.8}]
            if {[llength $span]} {
                set x1 [expr {min($x1, [lindex $span 0])}]
                set x2 [expr {max($x2, [lindex $span 1])}]
            }
        }
        hline metal2 $x1 $x2 $ty 0.4
        lappend TRACK($net) [list $ty $x1 $x2]
    }
    return [expr {$base + ([llength $gslots] - 1) * 0.8 + 0.5}]
}

# tap strip with its metal1 tied up to a metal2 track of the same net
proc tap_rail {kind net x1 x2 y} {
    global TRACK
    tap $kind $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] 0.8
    hline metal2 $x1 $x2 $y 0.4
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
        via1 $x $y
    }
    lappend TRACK($net) [list $y $x1 $x2]
}
