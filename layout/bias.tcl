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
tap_rail p VSS $west $east $vss_y
set slots {VSS IB1 IBIAS IB2}
set gates {G IBIAS VSS}
set top [finger_band 0.5 n $slots $gates [unit_row A {
    D {MOUT1 IB1 G} {MREF IBIAS IBIAS} {MOUT2 IB2 G} D}]]
tap_rail p VSS $west $east [expr {$top + 0.6}]
set top [finger_band [expr {$top + 1.1}] n $slots $gates [unit_row B {
    D {MOUT2 IB2 G} {MREF IBIAS IBIAS} {MOUT1 IB1 G} D}]]
tap_rail p VSS $west $east [expr {$top + 0.6}]

# ------------------------------------------------------------------------------
# Power-down switches
# ------------------------------------------------------------------------------

set top [finger_band [expr {$top + 1.1}] n {VSS G IBIAS ENB} {EN ENB} {
    {MPASS nfet_01v8 1   0.15 3.0 IBIAS G   EN}
    {MGOFF nfet_01v8 1   0.15 6.0 G     VSS ENB}
    {MENN  nfet_01v8 0.5 0.15 9.0 ENB   VSS EN}}]
tap_rail p VSS $west $east [expr {$top + 0.6}]

set well_y [expr {$top + 1.6}]
set vdd_y  [expr {$well_y + 0.9}]
tap_rail n VDD $west $east $vdd_y
set top [finger_band [expr {$vdd_y + 0.5}] p {VDD IB1 IB2 ENB} {EN} {
    {MOFF1 pfet_01v8 1 0.15 3.0 VDD IB1 EN}
    {MOFF2 pfet_01v8 1 0.15 6.0 VDD IB2 EN}
    {MENP  pfet_01v8 1 0.15 9.0 VDD ENB EN}}]
set vdd_top [expr {$top + 0.6}]
tap_rail n VDD $west $east $vdd_top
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
