# ------------------------------------------------------------------------------
# bias.tcl   Magic layout of the bias mirror
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout bias]
file mkdir $out
foreach old [glob -nocomplain [file join $out *.mag] [file join $out *.gds]] {
    file delete $old
}
cd $out

drc off
cellname rename (UNNAMED) bias
load bias

source [file join $root layout common.tcl]

# ------------------------------------------------------------------------------
# Single-finger bands
# ------------------------------------------------------------------------------
#
# Every device is its own single-finger generator cell with its gate contact on
# top only. Its two strips drop on metal1 to metal2 tracks under the band, its
# gate rises to metal2 tracks over it. The generator puts the diffusion centre
# 0.155 um (nfet) or 0.18 um (pfet) under the cell origin, and the pfet's origin
# 0.085 um over its bounding-box centre.

proc band {bottom kind sdslots gslots devices} {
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
            set k [lsearch -exact $sdslots $net]
            if {$k < 0} { error "$name: no track slot for $net" }
            set ty [expr {$bottom + 0.5 + $k * 0.7}]
            vline metal1 $sx $ty $centre 0.2
            via1 $sx $ty
            lappend pins(sd,$net) $sx
        }
        set k [lsearch -exact $gslots $gate]
        if {$k < 0} { error "$name: no gate slot for $gate" }
        set ty [expr {$base + $k * 0.8}]
        set padc [expr {$centre + $w / 2.0 + $pad}]
        vline metal1 $x $padc $ty 0.26
        via1 $x $ty
        lappend pins(g,$gate) $x
    }

    foreach key [array names pins] {
        lassign [split $key ,] group net
        if {$group eq "sd"} {
            set ty [expr {$bottom + 0.5 + [lsearch -exact $sdslots $net] * 0.7}]
        } else {
            set ty [expr {$base + [lsearch -exact $gslots $net] * 0.8}]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$pins($key)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$pins($key)] + 0.2}]
        hline metal2 $x1 $x2 $ty 0.4
        lappend TRACK($net) [list $ty $x1 $x2]
    }
    return [expr {$base + ([llength $gslots] - 1) * 0.8 + 0.5}]
}

# tap strip with its metal1 tied up to a metal2 track of the same net
proc rail {kind net x1 x2 y} {
    global TRACK
    tap $kind $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}] 0.8
    hline metal2 $x1 $x2 $y 0.4
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.3} {set x [expr {$x + 2.0}]} {
        via1 $x $y
    }
    lappend TRACK($net) [list $y $x1 $x2]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
#
# Two mirror rows of 4 um by 2 um units, each device split in two and crossed
# between the rows about one centre, a shorted dummy at each row end. Above
# them the nmos power-down switches, then the pmos switches in one n-well.
#
#   row B   D  MOUT2  MREF  MOUT1  D
#   row A   D  MOUT1  MREF  MOUT2  D

set pitch 5.4
set west  -2.0
set east  [expr {4 * $pitch + 4.58 + 0.5}]
set unit  {nfet_01v8 2 4}
set first [expr {4.58 / 2.0}]

proc unit_row {suffix order} {
    global pitch unit first
    set devices {}
    set index 0
    foreach device $order {
        set x [expr {$first + $index * $pitch}]
        lassign $device name drain gate
        if {$name eq "D"} {
            lappend devices [list DUM$suffix$index {*}$unit $x VSS VSS VSS]
        } else {
            lappend devices [list $name$suffix {*}$unit $x VSS $drain $gate]
        }
        incr index
    }
    return $devices
}

set vss_y 0.0
rail p VSS $west $east $vss_y
set slots {VSS IB1 IBIAS IB2}
set gates {G IBIAS VSS}
set top [band 0.5 n $slots $gates [unit_row A {
    D {MOUT1 IB1 G} {MREF IBIAS IBIAS} {MOUT2 IB2 G} D}]]
rail p VSS $west $east [expr {$top + 0.6}]
set top [band [expr {$top + 1.1}] n $slots $gates [unit_row B {
    D {MOUT2 IB2 G} {MREF IBIAS IBIAS} {MOUT1 IB1 G} D}]]
rail p VSS $west $east [expr {$top + 0.6}]

# ------------------------------------------------------------------------------
# Power-down switches
# ------------------------------------------------------------------------------

set top [band [expr {$top + 1.1}] n {VSS G IBIAS ENB} {EN ENB} {
    {MPASS nfet_01v8 1   0.15 3.0 IBIAS G   EN}
    {MGOFF nfet_01v8 1   0.15 6.0 G     VSS ENB}
    {MENN  nfet_01v8 0.5 0.15 9.0 ENB   VSS EN}}]
rail p VSS $west $east [expr {$top + 0.6}]

set well_y [expr {$top + 1.6}]
set vdd_y  [expr {$well_y + 0.9}]
rail n VDD $west $east $vdd_y
set top [band [expr {$vdd_y + 0.5}] p {VDD IB1 IB2 ENB} {EN} {
    {MOFF1 pfet_01v8 1 0.15 3.0 VDD IB1 EN}
    {MOFF2 pfet_01v8 1 0.15 6.0 VDD IB2 EN}
    {MENP  pfet_01v8 1 0.15 9.0 VDD ENB EN}}]
set vdd_top [expr {$top + 0.6}]
rail n VDD $west $east $vdd_top
rect nwell [expr {$west - 0.4}] $well_y [expr {$east + 0.4}] [expr {$vdd_top + 0.7}]

# ------------------------------------------------------------------------------
# Trunks west of the rows
# ------------------------------------------------------------------------------

set nets {VSS VDD IBIAS G IB1 IB2 EN ENB}
set k 1
foreach net $nets {
    trunk left $net [expr {$west - 0.5 - $k * 0.8}]
    incr k
}
foreach net $nets { tracks_to left $net }
draw_trunks

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------

set number 1
foreach net {IBIAS IB1 IB2 EN VDD VSS} {
    set ys $REACH(left,$net)
    mark $net metal3 $TRUNK(left,$net) [lindex $ys 0] $number
    incr number
}
mark G metal3 $TRUNK(left,G) [lindex $REACH(left,G) 0]
mark ENB metal3 $TRUNK(left,ENB) [lindex $REACH(left,ENB) 0]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write bias.gds
quit -noprompt
