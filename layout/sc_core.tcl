# sc_core layout: the cap_cmim unit array of C and Ch with its switches (Magic, IHP SG13G2)

# The centre column gap is 2.4 um wider than the others, so the Metal5 islands of the
# vx and vsc drops fit between the MIM edges with 0.6 um to the sheet and to each MIM.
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

# unit plan: 16 x 16 units, C at the centre, a dummy ring, Ch, the outer dummies
proc unit_net {row col} {
    set r [expr {abs(2 * $row - 15)}]
    set c [expr {abs(2 * $col - 15)}]
    if {$r == 15 || $c == 15 || $r + $c >= 24} { return VSS }
    if {$r <= 3 && $c <= 1} { return vx }
    if {$r <= 5 && $c <= 3} { return VSS }
    return vsc
}

proc cx {col} { expr {$col * $::pitch + $::half + ($col >= 8 ? $::channel : 0)} }
proc cy {row} { expr {$row * $::pitch + $::half} }

set xc [expr {([cx 7] + [cx 8]) / 2.0}]
set top [expr {[cy 15] + $half}]
set right [expr {[cx 15] + $half}]

# devices from the kit's generators. Each unit's TopMetal1 is a 1.64 um stripe rather than
# the whole plate, because Magic counts capacitance from that TopMetal1 to the sheet and the
# substrate below it, which the plate itself shields.
set unit [magic::gencell_makecell sg13g2::cap_cmim w 12.8 l 12.8 ccov 10]
set switch [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.5 l 0.45 nf 1 guard 1]
set hold [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1.0 l 0.45 nf 1 guard 1]

load sc_switch_array
box values 0 0 0 0

# capacitor units; C and Ch must come out as 8 and 160 units on one centroid
array set count {vx 0 vsc 0 VSS 0}
array set weight {vx 0.125 vsc -0.00625 VSS 0}
set offset_x 0.0
set offset_y 0.0
for {set row 0} {$row < 16} {incr row} {
    for {set col 0} {$col < 16} {incr col} {
        set net [unit_net $row $col]
        getcell $unit child 0 0 parent [cx $col]um [cy $row]um
        incr count($net)
        set offset_x [expr {$offset_x + $weight($net) * [cx $col]}]
        set offset_y [expr {$offset_y + $weight($net) * [cy $row]}]
    }
}
if {$count(vx) != 8 || $count(vsc) != 160} { error "unit plan gives C $count(vx), Ch $count(vsc)" }
if {abs($offset_x) > 1e-6 || abs($offset_y) > 1e-6} { error "centroids of C and Ch differ by $offset_x, $offset_y um" }

# bottom plates: one Metal5 sheet on VSS, with holes for the vx and vsc drops
set vx_drop [cy 7]
set vsc_drop [cy 4]
rect m5 0 0 $right $top
foreach y [list $vx_drop $vsc_drop] {
    box values [expr {$xc - 1.5}]um [expr {$y - 1.5}]um [expr {$xc + 1.5}]um [expr {$y + 1.5}]um
    erase m5
    square m5 $xc $y 1.8
    square via5 $xc $y 0.62
}

# top plates: TopMetal1 straps between neighbours of one net, dummies tied down to the sheet.
# C crosses the channel only at its drop, to keep the switched net small.
for {set row 0} {$row < 16} {incr row} {
    for {set col 0} {$col < 16} {incr col} {
        set net [unit_net $row $col]
        set x [cx $col]
        set y [cy $row]
        if {$col < 15 && [unit_net $row [expr {$col + 1}]] eq $net && ($net ne "vx" || $y == $vx_drop)} {
            set next [cx [expr {$col + 1}]]
            rect m6 $x [expr {$y - $strap}] $next [expr {$y + $strap}]
            if {$net eq "VSS"} { square via5 [expr {($x + $next) / 2.0}] $y 0.62 }
        }
        if {$row < 15 && [unit_net [expr {$row + 1}] $col] eq $net} {
            rect m6 [expr {$x - $strap}] $y [expr {$x + $strap}] [cy [expr {$row + 1}]]
            if {$net eq "VSS"} { square via5 $x [expr {$y + $pitch / 2.0}] 0.62 }
        }
    }
}

# switches under C, beside the vx drop; clocks leave southwards on Metal2 under the sheet
set ys [expr {$vx_drop - 2.5}]
set x2 [expr {$xc - 3}]
set x1 [expr {$xc + 3}]
set xh [expr {$xc + 8}]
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

select top cell
puts "sc_switch_array: [box values] um"
gds write sc_switch_array.gds
quit -noprompt
