# ------------------------------------------------------------------------------
# feedback_dac.tcl   Magic layout of the feedback DAC switches
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set out  [file join $root build layout feedback_dac]
file mkdir $out
foreach old [glob -nocomplain [file join $out *.mag] [file join $out *.gds]] {
    file delete $old
}
cd $out

drc off
cellname rename (UNNAMED) feedback_dac
load feedback_dac

source [file join $root layout common.tcl]

# the QB half of a row: x and strips mirrored, names and nets mapped
proc mirrored {devices names nets} {
    set result {}
    foreach device $devices {
        lassign $device name model w l x left right gate
        lappend result [list [string map $names $name] $model $w $l [expr {-$x}] \
            [dict get $nets $right] [dict get $nets $left] [dict get $nets $gate]]
    }
    return [concat $devices $result]
}

set driver_names {MD10E MD12E MD10 MD12 MD9E MD11E MD9 MD11 MD1 MD5 MD2 MD6 MD3E MD7E MD3 MD7 MD4E MD8E MD4 MD8}
set driver_nets  [dict create Q QB QX QBX QN QBN QNM QBNM QBP QP QBPM QPM VDD VDD VSS VSS EN EN ENB ENB]
set switch_names {MT1 MT9 MT2 MT10 MT3 MT11 MT4 MT12 MT5 MT13 MT6 MT14 MT7 MT15 MT8 MT16}
set switch_nets  [dict create YP1 YP2 YN1 YN2 VREFP VREFP VREFN VREFN QN QN QBN QBN QP QP QBP QBP]

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
#
# From the bottom: the nmos switches, the nmos drivers, then in one n-well the
# pmos drivers and the pmos switches. The Q chain is drawn west of the centre
# line and the QB chain is its mirror image east of it, with the ENB inverter
# on the line. The YP1 and YN1 switches sit west, YP2 and YN2 are their mirror
# image east, so each gate net drives one device at each of four mirrored
# places.
#
#   x      9.6   8.0   6.4   4.8   3.2   0
#   nmos   MT1   MT3   MT5   MT7         (YP1, YN1)
#   ndrv   MD1   MD3   MD3E  MD9   MD9E  MD13
#   pdrv   MD2   MD4   MD4E  MD10  MD10E MD14
#   pmos   MT2   MT4   MT6   MT8

set half  16.8
set west  [expr {-$half}]
set east  $half
set gspan {-9.8 9.8}

set nswitch [mirrored {
    {MT1 nfet_01v8 2 0.15 -9.6 VREFP YP1   QN}
    {MT3 nfet_01v8 2 0.15 -8.0 YP1   VREFN QBN}
    {MT5 nfet_01v8 2 0.15 -6.4 VREFN YN1   QN}
    {MT7 nfet_01v8 2 0.15 -4.8 YN1   VREFP QBN}} $switch_names $switch_nets]

set pswitch [mirrored {
    {MT2 pfet_01v8 6 0.15 -9.6 VREFP YP1   QP}
    {MT4 pfet_01v8 6 0.15 -8.0 YP1   VREFN QBP}
    {MT6 pfet_01v8 6 0.15 -6.4 VREFN YN1   QP}
    {MT8 pfet_01v8 6 0.15 -4.8 YN1   VREFP QBP}} $switch_names $switch_nets]

set ndriver [mirrored {
    {MD1  nfet_01v8 1 0.15 -9.6 VSS  QX   Q}
    {MD3  nfet_01v8 1 0.15 -8.0 VSS  QN   QX}
    {MD3E nfet_01v8 1 0.15 -6.4 QN   VSS  ENB}
    {MD9  nfet_01v8 6 0.15 -4.8 QBP  QBPM QX}
    {MD9E nfet_01v8 6 0.15 -3.2 QBPM VSS  EN}} $driver_names $driver_nets]
lappend ndriver {MD13 nfet_01v8 1 0.15 0 VSS ENB EN}

set pdriver [mirrored {
    {MD2   pfet_01v8 2 0.15 -9.6 VDD QX   Q}
    {MD4   pfet_01v8 4 0.15 -8.0 QNM QN   QX}
    {MD4E  pfet_01v8 4 0.15 -6.4 VDD QNM  ENB}
    {MD10  pfet_01v8 6 0.15 -4.8 VDD QBP  QX}
    {MD10E pfet_01v8 6 0.15 -3.2 QBP VDD  EN}} $driver_names $driver_nets]
lappend pdriver {MD14 pfet_01v8 2 0.15 0 VDD ENB EN}

# nmos switches and drivers
set top 0.0
tap_rail p VSS $west $east $top
set top [finger_band 0.5 n {VREFP VREFN YP1|YP2 YN1|YN2} {QN QBN} $nswitch $gspan]
tap_rail p VSS $west $east [expr {$top + 0.6}]
set top [finger_band [expr {$top + 1.1}] n {VSS QX|QBX QN|QBN QBP|QP QBPM|QPM ENB} \
    {Q|QB QX|QBX ENB EN} $ndriver]
tap_rail p VSS $west $east [expr {$top + 0.6}]

# pmos drivers and switches
set well_y [expr {$top + 1.6}]
set vdd_y  [expr {$well_y + 0.9}]
tap_rail n VDD $west $east $vdd_y
set top [finger_band [expr {$vdd_y + 0.5}] p {VDD QX|QBX QN|QBN QNM|QBNM QBP|QP ENB} \
    {Q|QB QX|QBX ENB EN} $pdriver]
tap_rail n VDD $west $east [expr {$top + 0.6}]
set top [finger_band [expr {$top + 1.1}] p {VREFP VREFN YP1|YP2 YN1|YN2} {QP QBP} $pswitch $gspan]
set vdd_top [expr {$top + 0.6}]
tap_rail n VDD $west $east $vdd_top
rect nwell [expr {$west - 0.4}] $well_y [expr {$east + 0.4}] [expr {$vdd_top + 0.7}]

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
#
# Mirrored nets take mirrored trunks. VREFP and VREFN have one on each side, so
# both halves see the same strap. Each reference carries under 2 uA, and its
# longest path (a 27 um metal2 track and a 42 um metal3 trunk, both 0.4 um
# wide) is under 15 ohm, so the drop stays below 0.1 mV.

set trunks {
    Q     -12.0  QB    12.0
    QX    -10.4  QBX   10.4
    YP1    -8.8  YP2    8.8
    QN     -7.2  QBN    7.2
    YN1    -5.6  YN2    5.6
    QBP    -4.0  QP     4.0
    EN     -0.8  ENB    0.0
}
foreach {net x} $trunks {
    trunk centre $net $x
}
foreach {net x} {VREFP 13.6 VREFN 14.4 VSS 15.2 VDD 16.0} {
    trunk left $net [expr {-$x}]
    trunk right $net $x
}
foreach {net x} $trunks {
    tracks_to centre $net
}
foreach net {VREFP VREFN VSS VDD} {
    tracks_to left $net
    tracks_to right $net
}
draw_trunks

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------

set number 1
foreach net {Q QB EN} {
    mark $net metal3 $TRUNK(centre,$net) [lindex $REACH(centre,$net) 0] $number
    incr number
}
foreach net {VREFP VREFN} {
    mark $net metal3 $TRUNK(left,$net) [lindex $REACH(left,$net) 0] $number
    incr number
}
foreach net {YP1 YN1 YP2 YN2} {
    mark $net metal3 $TRUNK(centre,$net) [lindex $REACH(centre,$net) 0] $number
    incr number
}
foreach net {VDD VSS} {
    mark $net metal3 $TRUNK(left,$net) [lindex $REACH(left,$net) 0] $number
    incr number
}
foreach net {QN QBN QP QBP QX QBX ENB} {
    mark $net metal3 $TRUNK(centre,$net) [lindex $REACH(centre,$net) 0]
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

select top cell
writeall force
gds write feedback_dac.gds
quit -noprompt
