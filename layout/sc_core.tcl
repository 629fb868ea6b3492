# sc_core layout: the cap_cmim array of C and Ch and the servo OTA below it (Magic, IHP SG13G2)

# device sizes, w and l in um
set size(unit)        {12.8 12.8}    ;# XCS XCH, XCZ XCC XC2
set size(switch)      {0.5 0.45}     ;# MS1 MS2 of the array, MSZ1 MSZ2, MBCJ MHN
set size(hold)        {1.0 0.45}     ;# MSH
set size(pair)        {60 10}        ;# M1 M2 and their dummies
set size(tail)        {30 10}        ;# MT
set size(sinkbias)    {16.2 10}      ;# MSBP
set size(sink)        {4.8 10}       ;# MS1 MS2 MSB of the OTA and their dummies
set size(gear)        {2.4 10}       ;# MSF1 MSF2
set size(gearswitch)  {1 0.45}       ;# MSW1 MSW2
set size(fold)        {1 2}          ;# MC1 MC2 MBNT
set size(mirror)      {0.5 10}       ;# MD1 MD2 MPX MOP MBP MDN MON MBN MBNC, each unit
set size(cascode)     {1 1}          ;# MDC1 MDC2 MPXC MOPC MDNC MONC, each unit
set size(cbias)       {1.5 10}       ;# MBCP

# bias start-up: a size is the whole width of the schematic device, drawn as parallel
# fingers no wider than $finger
set size(tailcharge)  {90 2}         ;# MTB
set size(tailfollow)  {180 2}        ;# MTD
set size(tailswitch)  {16 0.45}      ;# MTBS MTDS
set size(sinkcharge)  {48.6 2}       ;# MSBPH
set size(gearcharge)  {16.2 2}       ;# MSBPB
set size(geardiode)   {4.4 10}       ;# MSBB
set size(sinkswitch)  {4 0.45}       ;# MSBPHS MSBBS MSBJ
set size(cbiascopy)   {4.5 2}        ;# MBCPB
set size(foldcopy)    {30 2}         ;# MBNTB
set size(mirrorcopy)  {15 10}        ;# MBNB MBNCB
set size(cascodecopy) {6 10}         ;# MBPB
set size(release)     {1 0.45}       ;# MBNBS MBNCBS MBPJ MTBC MSBPHC MBCPBC MTDC MHP
set finger 16.2

# The centre column gap of a unit block is 2.4 um wider than the others, so the Metal5
# islands of its drops fit between the MIM edges with 0.6 um to the sheet and to each MIM.
set pitch 14.6
set channel 2.4
set half 7.0
set strap 0.82
set south -4

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# one via and its two pads for each level from metal $from up to metal $to
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        square m$level $x $y 0.6
        square m[expr {$level + 1}] $x $y 0.6
        square via$level $x $y 0.3
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# a vertical line from the south edge up to y, with its pin at the edge
proc trunk {name layer x width y} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $::south [expr {$x + $h}] $y
    pin $name $layer [expr {$x - $h}] $::south [expr {$x + $h}] [expr {$::south + 0.6}]
}

proc cx {col cols} { expr {$col * $::pitch + $::half + ($col >= $cols / 2 ? $::channel : 0)} }
proc cy {row} { expr {$row * $::pitch + $::half} }

# A block of units on one Metal5 sheet, with TopMetal1 straps between neighbours of one
# net and the dummies tied down to the sheet. A net with a drop crosses the centre channel
# only there, where a Metal5 island in a hole of the sheet takes it down.
proc unit_block {plan cols rows x0 y0 sheet drops} {
    set mid [expr {$cols / 2}]
    set xc [expr {$x0 + ([cx [expr {$mid - 1}] $cols] + [cx $mid $cols]) / 2.0}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            getcell $::unit child 0 0 parent [expr {$x0 + [cx $col $cols]}]um [expr {$y0 + [cy $row]}]um
        }
    }

    rect m5 $x0 $y0 [expr {$x0 + [cx [expr {$cols - 1}] $cols] + $::half}] [expr {$y0 + [cy [expr {$rows - 1}]] + $::half}]
    foreach {net row} $drops {
        set y [expr {$y0 + [cy $row]}]
        box values [expr {$xc - 1.5}]um [expr {$y - 1.5}]um [expr {$xc + 1.5}]um [expr {$y + 1.5}]um
        erase m5
        square m5 $xc $y 1.8
        square via5 $xc $y 0.62
        if {[$plan $row [expr {$mid - 1}]] eq $net} {
            rect m6 [expr {$x0 + [cx [expr {$mid - 1}] $cols]}] [expr {$y - $::strap}] [expr {$xc + $::strap}] [expr {$y + $::strap}]
        }
        if {[$plan $row $mid] eq $net} {
            rect m6 [expr {$xc - $::strap}] [expr {$y - $::strap}] [expr {$x0 + [cx $mid $cols]}] [expr {$y + $::strap}]
        }
    }

    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set net [$plan $row $col]
            set x [expr {$x0 + [cx $col $cols]}]
            set y [expr {$y0 + [cy $row]}]
            set crossing [expr {$col == $mid - 1 && [dict exists $drops $net]}]
            if {$col < $cols - 1 && [$plan $row [expr {$col + 1}]] eq $net && !$crossing} {
                set next [expr {$x0 + [cx [expr {$col + 1}] $cols]}]
                rect m6 $x [expr {$y - $::strap}] $next [expr {$y + $::strap}]
                if {$net eq $sheet} { square via5 [expr {($x + $next) / 2.0}] $y 0.62 }
            }
            if {$row < $rows - 1 && [$plan [expr {$row + 1}] $col] eq $net} {
                rect m6 [expr {$x - $::strap}] $y [expr {$x + $::strap}] [expr {$y + $::pitch}]
                if {$net eq $sheet} { square via5 $x [expr {$y + $::pitch / 2.0}] 0.62 }
            }
        }
    }
    return $xc
}

# kit devices, one generated cell for each set of parameters. Each TopMetal1 of a unit is
# a 1.64 um stripe rather than the whole plate, because Magic counts capacitance from that
# TopMetal1 to the sheet and the substrate below it, which the plate itself shields.
set unit [magic::gencell_makecell sg13g2::cap_cmim w [lindex $size(unit) 0] l [lindex $size(unit) 1] ccov 10]

proc device {kind w l segments {east 1}} {
    global generated
    set name $kind/$w/$l/$segments/$east
    if {![info exists generated($name)]} {
        set generated($name) [magic::gencell_makecell sg13g2::sg13_hv_${kind}mos w $w l $l \
            nf $segments guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 0 grc $east]
    }
    return $generated($name)
}

# ---------------------------------------------------------------------------------------
# sc_switch_array: 16 x 16 units, C at the centre, a dummy ring, Ch, the outer dummies
proc array_net {row col} {
    set r [expr {abs(2 * $row - 15)}]
    set c [expr {abs(2 * $col - 15)}]
    if {$r == 15 || $c == 15 || $r + $c >= 24} { return VSS }
    if {$r <= 3 && $c <= 1} { return vx }
    if {$r <= 5 && $c <= 3} { return VSS }
    return vsc
}

load sc_switch_array
box values 0 0 0 0

# C and Ch must come out as 8 and 160 units on one centroid
array set count {vx 0 vsc 0 VSS 0}
array set weight {vx 0.125 vsc -0.00625 VSS 0}
set offset_x 0.0
set offset_y 0.0
for {set row 0} {$row < 16} {incr row} {
    for {set col 0} {$col < 16} {incr col} {
        set net [array_net $row $col]
        incr count($net)
        set offset_x [expr {$offset_x + $weight($net) * [cx $col 16]}]
        set offset_y [expr {$offset_y + $weight($net) * [cy $row]}]
    }
}
if {$count(vx) != 8 || $count(vsc) != 160} { error "unit plan gives C $count(vx), Ch $count(vsc)" }
if {abs($offset_x) > 1e-6 || abs($offset_y) > 1e-6} { error "centroids of C and Ch differ by $offset_x, $offset_y um" }

set vx_drop [cy 7]
set vsc_drop [cy 4]
set xc [unit_block array_net 16 16 0 0 VSS {vx 7 vsc 4}]

# switches under C, beside the vx drop; clocks leave southwards on Metal2 under the sheet
set ys [expr {$vx_drop - 2.5}]
set x2 [expr {$xc - 3}]
set x1 [expr {$xc + 3}]
set xh [expr {$xc + 8}]
set switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w [lindex $size(switch) 0] l [lindex $size(switch) 1] nf 1 guard 1]
set hold [magic::gencell_makecell sg13g2::sg13_hv_nmos w [lindex $size(hold) 0] l [lindex $size(hold) 1] nf 1 guard 1]
getcell $switch child 0 0 parent ${x2}um ${ys}um
getcell $switch child 0 0 parent ${x1}um ${ys}um
getcell $hold child 0 0 parent ${xh}um ${ys}um

# vx: from MS2 and MS1 up to the C straps
rect m2 [expr {$x2 + 0.3}] [expr {$ys - 0.15}] [expr {$x1 - 0.3}] [expr {$ys + 0.15}]
rect m2 [expr {$xc - 0.15}] [expr {$ys - 0.15}] [expr {$xc + 0.15}] $vx_drop
stack $xc $vx_drop 2 5
box values ${xc}um ${ys}um ${xc}um ${ys}um
label vx c m2

# vsc: MS1 and MSH to the trunk, and the drop from the Ch straps
set xsc [expr {$xc + 5}]
set xref [expr {$xc + 10.5}]
rect m2 [expr {$x1 + 0.3}] [expr {$ys - 0.15}] [expr {$xh - 0.3}] [expr {$ys + 0.15}]
stack $xsc $ys 2 3
stack $xc $vsc_drop 4 5
rect m4 $xc [expr {$vsc_drop - 0.3}] $xsc [expr {$vsc_drop + 0.3}]
stack $xsc $vsc_drop 3 4

# VREF from MSH
rect m2 [expr {$xh + 0.3}] [expr {$ys - 0.15}] [expr {$xref + 0.3}] [expr {$ys + 0.15}]
stack $xref $ys 2 3

# VSS: MS2 drain to its ring, the three rings joined, and a drop from the sheet
rect m1 [expr {$x2 - 0.9}] [expr {$ys - 0.18}] [expr {$x2 - 0.4}] [expr {$ys + 0.18}]
rect m1 [expr {$xc - 6.3}] [expr {$ys - 1.3}] [expr {$xh - 0.9}] [expr {$ys - 0.8}]
stack [expr {$xc - 6}] [expr {$ys - 1.05}] 1 5

# the generator's Metal2 pads that stay unconnected are below the minimum area
rect m2 [expr {$x2 - 0.715}] [expr {$ys - 0.22}] [expr {$x2 - 0.315}] [expr {$ys + 0.22}]
foreach x [list $x2 $x1] { rect m2 [expr {$x - 0.115}] [expr {$ys + 0.325}] [expr {$x + 0.115}] [expr {$ys + 0.96}] }
rect m2 [expr {$xh - 0.115}] [expr {$ys + 0.575}] [expr {$xh + 0.115}] [expr {$ys + 1.21}]

# pins at the south edge
trunk phi2 m2 $x2 0.23 [expr {$ys - 0.4}]
trunk phi1 m2 $x1 0.23 [expr {$ys - 0.4}]
trunk sc_hold m2 $xh 0.23 [expr {$ys - 0.65}]
trunk vsc m3 $xsc 0.4 $ys
trunk VREF m3 $xref 0.4 $ys
pin VSS m5 0 0 2 2
set array_pins [list phi2 $x2 m2 phi1 $x1 m2 sc_hold $xh m2 vsc $xsc m3 VREF $xref m3]

# ---------------------------------------------------------------------------------------
# servo_ota, drawn in the frame of sc_core below the array's pins
#
# Rows run from north to south, each below its routing channel. The first list of a row
# gives the channel's tracks from south to north. A device is its kind, size, segments,
# the nets of its diffusions from west to east ("-" where two series segments share one),
# its gate and its guard ring; "gap" starts a new well. A device given "*" segments is one
# wide device of the schematic, drawn as parallel fingers between the two nets given.
# Devices in one well step down in height from west to east, because a short device
# between two tall ones leaves a notch in the well (NW.b).
#
# The pair is common centroid, M1 as two halves either side of M2. M2 is drawn as two
# devices too, because four 60 um segments in one ring put P+ more than 20 um from the well
# tie (LU.a). The folding sinks take four rows between one set of dummies, a quarter of
# each chain in a row. MS1 and MS2 swap sides from row to row, so their centroids meet on
# MSB, and each gear chain MSF1 or MSF2 sits beside its own sink. The last row has two gear
# segments a side, then the switch and a dummy segment, so that MSB has a gear-size
# neighbour in every row.
set rows {
    {
        {VDD vt a1 a2 f1 f2 vbn vgp vsc VREF sc_hold phi2 phi1}
        {p tail 2 {VDD - vt} vgp VDD}
        {p sinkbias 2 {VDD - vbn} vgp VDD}
        gap
        {p pair 1 {vt vt} vt vt}
        {p pair 2 {a1 - vt} vsc vt}
        {p pair 2 {vt - a2} VREF vt}
        {p pair 2 {a2 - f2} VREF vt}
        {p pair 2 {f1 - a1} vsc vt}
        {p pair 1 {vt vt} vt vt}
    }
    {
        {VDD VSS tds VREF vt tb sbh sbb sbs cb bnb bns ncs pbd vcn vcp vbn sc_hold_n vgp sc_hold fast_hv}
        {p tailfollow * {VSS tds} VREF tds}
        gap
        {p sinkcharge * {sbh VDD} vgp VDD}
        {p gearcharge * {sbb VDD} vgp VDD}
        {p tailcharge * {tb VDD} vgp VDD}
        {p cascodecopy 1 {pbd VDD} pbd VDD}
        {p cbiascopy * {cb VDD} vgp VDD}
        {p release 1 {tb VDD} sc_hold VDD}
        {p release 1 {sbh VDD} sc_hold VDD}
        {p release 1 {cb VDD} sc_hold VDD}
        {p release 1 {vcp pbd} sc_hold_n VDD}
        {p release 1 {sc_hold_n VDD} sc_hold VDD}
        gap
        {n switch 1 {sc_hold_n VSS} sc_hold VSS}
        {n release 1 {tds VSS} sc_hold_n VSS}
        {n tailswitch * {vt tds} sc_hold VSS}
        {n tailswitch * {vt tb} sc_hold VSS}
        {n sinkswitch * {vbn sbh} sc_hold VSS}
        {n sinkswitch * {vbn sbb} fast_hv VSS}
        {n geardiode * {sbb sbs} sbb VSS}
        {n sinkswitch * {sbs VSS} fast_hv VSS}
        {n switch 1 {vcn cb} sc_hold VSS}
        {n foldcopy * {cb bnb} cb VSS}
        {n mirrorcopy * {bnb bns} bnb VSS}
        {n release 1 {bns VSS} sc_hold VSS}
        {n mirrorcopy * {pbd ncs} bnb VSS}
        {n release 1 {ncs VSS} sc_hold VSS}
    }
    {
        {VSS vbn f1 f2 s1.1 sf1.1 sb.1 sf2.1 s2.1}
        {n sink 1 {VSS VSS} VSS VSS}
        {n sink 3 {f1 - - s1.1} vbn VSS}
        {n gear 3 {f1 - - sf1.1} vbn VSS}
        {n sink 3 {vbn - - sb.1} vbn VSS}
        {n gear 3 {f2 - - sf2.1} vbn VSS}
        {n sink 3 {f2 - - s2.1} vbn VSS}
        {n sink 1 {VSS VSS} VSS VSS}
    }
    {
        {VSS vbn s1.1 sf1.1 sb.1 sf2.1 s2.1 s1.2 sf1.2 sb.2 sf2.2 s2.2}
        {n sink 1 {VSS VSS} VSS VSS}
        {n sink 3 {s2.1 - - s2.2} vbn VSS}
        {n gear 3 {sf2.1 - - sf2.2} vbn VSS}
        {n sink 3 {sb.1 - - sb.2} vbn VSS}
        {n gear 3 {sf1.1 - - sf1.2} vbn VSS}
        {n sink 3 {s1.1 - - s1.2} vbn VSS}
        {n sink 1 {VSS VSS} VSS VSS}
    }
    {
        {VSS vbn s1.2 sf1.2 sb.2 sf2.2 s2.2 s1.3 sf1.3 sb.3 sf2.3 s2.3}
        {n sink 1 {VSS VSS} VSS VSS}
        {n sink 3 {s1.2 - - s1.3} vbn VSS}
        {n gear 3 {sf1.2 - - sf1.3} vbn VSS}
        {n sink 3 {sb.2 - - sb.3} vbn VSS}
        {n gear 3 {sf2.2 - - sf2.3} vbn VSS}
        {n sink 3 {s2.2 - - s2.3} vbn VSS}
        {n sink 1 {VSS VSS} VSS VSS}
    }
    {
        {VSS vbn fast_hv sfs1 sfs2 s1.3 sf1.3 sb.3 sf2.3 s2.3}
        {n sink 1 {VSS VSS} VSS VSS}
        {n sink 3 {s2.3 - - VSS} vbn VSS}
        {n gear 2 {sf2.3 - sfs2} vbn VSS}
        {n gearswitch 1 {sfs2 VSS} fast_hv VSS}
        {n gear 1 {VSS VSS} VSS VSS}
        {n sink 3 {sb.3 - - VSS} vbn VSS}
        {n gear 1 {VSS VSS} VSS VSS}
        {n gearswitch 1 {VSS sfs1} fast_hv VSS}
        {n gear 2 {sfs1 - sf1.3} vbn VSS}
        {n sink 3 {s1.3 - - VSS} vbn VSS}
        {n sink 1 {VSS VSS} VSS VSS}
    }
    {
        {VDD d1 d2 x1 op m1 m2 n1 vcp vcn vgp vota}
        {p mirror 3 {d1 VDD d1 VDD} m1 VDD}
        {p cascode 3 {m1 d1 m1 d1} vcp VDD}
        {p mirror 3 {d2 VDD d2 VDD} m2 VDD}
        {p cascode 3 {m2 d2 m2 d2} vcp VDD}
        {p mirror 3 {x1 VDD x1 VDD} m2 VDD}
        {p cascode 3 {n1 x1 n1 x1} vcp VDD}
        {p mirror 2 {op - VDD} m1 VDD}
        {p cascode 2 {vota - op} vcp VDD}
        {p mirror 3 {vcp - - VDD} vcp VDD}
        {p cbias 2 {vcn - VDD} vgp VDD}
    }
    {
        {phi2 phi1 VSS vota bn dn ono f1 f2 m1 m2 n1 vcp vcn cz vcz}
        {n fold 1 {m1 f1} vcn VSS}
        {n fold 1 {m2 f2} vcn VSS}
        {n fold 1 {vcn bn} vcn VSS}
        {n mirror 1 {bn VSS} bn VSS}
        {n mirror 1 {vcp VSS} bn VSS}
        {n cascode 1 {n1 dn} vcn VSS}
        {n mirror 6 {dn - VSS - dn - VSS} n1 VSS}
        gap
        {n switch 1 {vota cz} phi1 VSS}
        {n switch 1 {cz vcz} phi2 VSS}
        gap
        {n mirror 4 {ono - - - VSS} n1 VSS}
        {n cascode 6 {vota - - - - - ono} vcn VSS}
    }
}

# trunks on Metal4 join a net's tracks in several channels: these run west of the rows,
# those of the capacitor nets rise from their drops. The clocks keep to the west edge with
# the VSS trunk between them and vgp: beside phi1 the vgp trunk took 10 fF from it, whose
# 3.5 V step moved the source mirrors by 3 mV every half period.
set trunk_order {
    phi2 phi1 sc_hold fast_hv VSS vgp VREF vt vbn f1 f2 m1 m2 VDD n1 vcp vcn
    s1.1 s1.2 s1.3 sf1.1 sf1.2 sf1.3 sb.1 sb.2 sb.3 sf2.1 sf2.2 sf2.3 s2.1 s2.2 s2.3
}
set x 1.0
foreach net $trunk_order {
    set trunk_x($net) $x
    set x [expr {$x + 0.8}]
}
array set drop_offset {vota -2.0 cz 0.0 vcz 2.0}

# ports: the channel whose track runs out to the west edge
set ports {phi1 1 phi2 1 sc_hold 1 fast_hv 2 vsc 1 VREF 1 vgp 1 VDD 1 VSS 2 vota 8 vcz 8}

# OTA capacitors: Cz, Cc and C2 inside a ring of dummies, on a Metal5 sheet on VDD. Ten
# columns by eleven rows: C2 takes four units as a square west of the centre channel, and
# five spare units of the top inner row stay dummies.
set ota_rows 11
proc ota_net {row col} {
    set top [expr {$::ota_rows - 1}]
    if {$row == 0 || $row == $top || $col == 0 || $col == 9} { return VDD }
    if {$row == 9 && ($col == 4 || $col == 5) || $row == 8 && $col == 5} { return cz }
    if {($row == 8 || $row == 7) && ($col == 3 || $col == 4)} { return vota }
    if {$row == 9 && $col != 6} { return VDD }
    return vcz
}
set ota_drops {cz 9 vota 8 vcz 5}
set block_x 8.0

load servo_ota
box values 0 0 0 0

set track_pitch 0.8
set row_x 28.0
set well_gap 4.0
set stubs {}

# Metal2 from a terminal to its track, with the via at each end
proc stub {x y net track {via1 1}} {
    lappend ::stubs [list $x [expr {min($y, $track)}] [expr {max($y, $track)}] $net]
    lappend ::span($::channel_no,$net) $x
    if {$via1} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        square via1 $x $y 0.2
    }
    rect m2 [expr {$x - 0.1}] [expr {min($y, $track) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $track) + 0.15}]
    square via2 $x $track 0.2
}

# a row entry as drawn: kind, finger width, length, segments, columns, gate and ring
proc drawn {device} {
    lassign $device kind key segments columns gate ring
    lassign $::size($key) w l
    if {$segments eq "*"} {
        set segments [expr {int(ceil($w / $::finger - 1e-6))}]
        set w [expr {$w / $segments}]
        set ends $columns
        set columns {}
        for {set k 0} {$k <= $segments} {incr k} { lappend columns [lindex $ends [expr {$k % 2}]] }
    }
    return [list $kind $w $l $segments $columns $gate $ring]
}

set y [expr {$south - 1.0}]
set channel_no 0
foreach row $rows {
    incr channel_no
    set tracks [lindex $row 0]
    set devices [lrange $row 1 end]

    # channel
    set y [expr {$y - 0.5 - [llength $tracks] * $track_pitch}]
    foreach net $tracks {
        set track($channel_no,$net) [expr {$y + 0.5 + [lsearch $tracks $net] * $track_pitch}]
    }

    # row height from its widest device
    set height 0
    foreach device $devices {
        if {$device eq "gap"} continue
        set height [expr {max($height, [lindex [drawn $device] 1] / 2.0 + 1.4)}]
    }
    set center [expr {$y - 1.0 - $height}]
    set y [expr {$center - $height - 1.0}]

    # devices abutted on their guard rings; the shared side keeps the contacts of its east device
    set x $row_x
    set previous ""
    for {set i 0} {$i < [llength $devices]} {incr i} {
        set device [lindex $devices $i]
        if {$device eq "gap"} {
            set x [expr {$x + $well_gap}]
            set previous ""
            continue
        }
        lassign [drawn $device] kind w l segments columns gate ring
        set step [expr {$l + 0.38}]
        set reach [expr {$segments * $step / 2.0 + 0.51}]
        set east [expr {$i == [llength $devices] - 1 || [lindex $devices [expr {$i + 1}]] eq "gap"}]
        set xd [expr {$x + $reach}]
        getcell [device $kind $w $l $segments $east] child 0 0 parent ${xd}um ${center}um
        set x [expr {$xd + $reach}]

        set sd_y [expr {$center + max(0, $w / 2.0 - 0.25)}]
        for {set k 0} {$k <= $segments} {incr k} {
            set net [lindex $columns $k]
            if {$net ne "-"} { stub [expr {$xd + ($k - $segments / 2.0) * $step}] $sd_y $net $track($channel_no,$net) }
        }
        stub [expr {$xd + (0.5 - $segments / 2.0) * $step}] [expr {$center + $w / 2.0 + 0.22}] $gate $track($channel_no,$gate)
        if {$previous ne $ring} {
            stub [expr {$xd - $reach}] [expr {$center + $w / 2.0 + 0.59}] $ring $track($channel_no,$ring)
        }
        set previous $ring
    }

    # the array's pins come down into the first channel
    if {$channel_no == 1} {
        foreach {net xp layer} $array_pins {
            set yp [expr {$south - 0.35}]
            if {$layer eq "m3"} {
                rect m3 [expr {$xp - 0.2}] [expr {$south - 0.5}] [expr {$xp + 0.2}] [expr {$south + 0.1}]
                stub $xp $yp $net $track(1,$net) 0
                square via2 $xp $yp 0.2
            } else {
                stub $xp [expr {$south + 0.1}] $net $track(1,$net) 0
            }
        }
    }
}
set band_bottom $y

# capacitors, their drops and the bottom plate tie
set block_y [expr {$band_bottom - 3.0 - [cy [expr {$ota_rows - 1}]] - $half}]
array set count {cz 0 vota 0 vcz 0 VDD 0}
for {set row 0} {$row < $ota_rows} {incr row} {
    for {set col 0} {$col < 10} {incr col} { incr count([ota_net $row $col]) }
}
if {$count(cz) != 3 || $count(vcz) != 60 || $count(vota) != 4} { error "unit plan gives Cz $count(cz), Cc $count(vcz), C2 $count(vota)" }
set ota_xc [unit_block ota_net 10 $ota_rows $block_x $block_y VDD $ota_drops]

foreach {net row} $ota_drops {
    set trunk_x($net) [expr {$ota_xc + $drop_offset($net)}]
    set yd [expr {$block_y + [cy $row]}]
    stack $ota_xc $yd 4 5
    rect m4 [expr {min($ota_xc, $trunk_x($net)) - 0.15}] [expr {$yd - 0.15}] [expr {max($ota_xc, $trunk_x($net)) + 0.15}] [expr {$yd + 0.15}]
    set trunk_end($net) $yd
}
set trunk_end(VDD) [expr {$block_y + [cy [expr {$ota_rows - 1}]] + 4.0}]
stack $trunk_x(VDD) $trunk_end(VDD) 4 5
set trunk_end(VSS) 1.0
stack $trunk_x(VSS) $trunk_end(VSS) 4 5

# trunks, and the tracks out to them and to the ports
foreach net [array names trunk_x] {
    set ys {}
    if {[info exists trunk_end($net)]} { lappend ys $trunk_end($net) }
    for {set ch 1} {$ch <= $channel_no} {incr ch} {
        if {[info exists track($ch,$net)]} {
            lappend ys $track($ch,$net)
            lappend span($ch,$net) $trunk_x($net)
            square via3 $trunk_x($net) $track($ch,$net) 0.2
        }
    }
    set ys [lsort -real $ys]
    rect m4 [expr {$trunk_x($net) - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$trunk_x($net) + 0.15}] [expr {[lindex $ys end] + 0.15}]
}
foreach {net ch} $ports { lappend span($ch,$net) 0.15 }
foreach key [array names span] {
    set xs [lsort -real $span($key)]
    set yt $track($key)
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$yt - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$yt + 0.15}]
}

# no two Metal2 stubs of different nets may meet
foreach a $stubs {
    foreach b $stubs {
        lassign $a xa lowa higha neta
        lassign $b xb lowb highb netb
        if {$neta ne $netb && abs($xa - $xb) < 0.41 && $lowa < $highb + 0.3 && $lowb < $higha + 0.3} {
            error "stubs of $neta and $netb meet at x $xa, $xb"
        }
    }
}

# ---------------------------------------------------------------------------------------
# sc_core: both cells in one frame, and every port labelled at the west edge
load sc_core
box values 0 0 0 0
getcell sc_switch_array child 0 0 parent 0 0
getcell servo_ota child 0 0 parent 0 0
foreach {net ch} $ports {
    rect m3 0 [expr {$track($ch,$net) - 0.15}] 0.6 [expr {$track($ch,$net) + 0.15}]
    pin $net m3 0 [expr {$track($ch,$net) - 0.15}] 0.6 [expr {$track($ch,$net) + 0.15}]
}

select top cell
puts "sc_core: [box values] um"
gds write sc_core.gds

# a lone unit, whose extraction shows what Magic puts on every top plate
load cap_unit
box values 0 0 0 0
getcell $unit child 0 0 parent ${half}um ${half}um
rect m6 [expr {$half - $strap}] [expr {$half - 1}] [expr {$half + $strap}] [expr {$half + 1}]
pin top m6 [expr {$half - $strap}] [expr {$half - 1}] [expr {$half + $strap}] [expr {$half + 1}]
rect m5 0 0 1 1
pin VSS m5 0 0 1 1
gds write cap_unit.gds
quit -noprompt
