# Ring oscillator with its 8-bit bank (cells/ring.sp), drawn with the kit's device generators.
# Run by `make layout`: magic -dnull -noconsole -rcfile sky130A.magicrc layout/ring.tcl
# Coordinates are in um. Three stage columns sit side by side, each with its bank below its core,
# the bank drivers sit on the left, and the bank bit lines run in metal 1 through all three columns.

drc off
snap internal
cellname rename (UNNAMED) ring

# primitives

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# vertical and horizontal wires of width 0.32 (metal 2 and 3) between two points
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x-0.16}] [expr {min($y1,$y2)-0.16}] [expr {$x+0.16}] [expr {max($y1,$y2)+0.16}]
}
proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1,$x2)-0.16}] [expr {$y-0.16}] [expr {max($x1,$x2)+0.16}] [expr {$y+0.16}]
}

# substrate and well taps as strips, with metal 1 over their contacts
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psubstratepdiff; set cont psubstratepcontact} \
    else {set diff nsubstratendiff; set cont nsubstratencontact}
    # contacts 0.12 in from the ends and 0.1 from the sides, metal 0.07 round them
    if {$x2 - $x1 > $y2 - $y1} {set ax 0.12; set ay 0.1} else {set ax 0.1; set ay 0.12}
    rect $diff $x1 $y1 $x2 $y2
    rect locali [expr {$x1+0.02}] [expr {$y1+0.02}] [expr {$x2-0.02}] [expr {$y2-0.02}]
    foreach layer [list $cont viali] {
        rect $layer [expr {$x1+$ax}] [expr {$y1+$ay}] [expr {$x2-$ax}] [expr {$y2-$ay}]
    }
    rect metal1 [expr {$x1+$ax-0.07}] [expr {$y1+$ay-0.07}] [expr {$x2-$ax+0.07}] [expr {$y2-$ay+0.07}]
}

# A device from the kit's generator, lower-left corner at (x, y), gate contacts on top, or at
# the bottom when flipped. Returns its geometry, read from the generator's fixed offsets:
# sd = x of each source/drain pad centre, dlo/dhi = diffusion (and pad) extent,
# glo/ghi = gate pad extent, x1/x2 = outline.
proc device {name type w l nf x y {flip 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$type $name w $w l $l nf $nf guard 0 topc 1 botc 0 full_metal 1
    if {[string match *pfet* $type]} {
        set edge 0.325; set below 0.31; set above 0.5; set gap 0.205; set side 0.36
    } else {
        set edge 0.145; set below 0.13; set above 0.44; set gap 0.16; set side 0
    }
    set height [expr {$below + $w + $above}]
    set dlo [expr {$y + $below}]
    set dhi [expr {$dlo + $w}]
    set glo [expr {$dhi + $gap}]
    set ghi [expr {$glo + 0.23}]
    if {$flip} {
        select cell $name
        upsidedown
        select clear
        set top [expr {$y + $height}]
        lassign [list [expr {$y + $top - $dhi}] [expr {$y + $top - $dlo}]] dlo dhi
        lassign [list [expr {$y + $top - $ghi}] [expr {$y + $top - $glo}]] glo ghi
    }
    set sd {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend sd [expr {$x + $edge + $k*($l + 0.29)}]
    }
    set x2 [expr {$x + $nf*($l + 0.29) + 0.29 + $side}]
    return [dict create sd $sd dlo $dlo dhi $dhi glo $glo ghi $ghi x1 $x x2 $x2 y1 $y y2 [expr {$y + $height}]]
}

# from metal 1 at (x, y) down metal 2 to a metal 3 track at ytrack
proc drop {x y ytrack} {
    via1 $x $y
    vwire metal2 $x $y $ytrack
    via2 $x $ytrack
}

# metal 1 from a pad down or up to a rail
proc padwire {dev k y} {
    set x [lindex [dict get $dev sd] $k]
    set mid [expr {([dict get $dev dlo] + [dict get $dev dhi])/2}]
    rect metal1 [expr {$x-0.115}] [expr {min($mid,$y)}] [expr {$x+0.115}] [expr {max($mid,$y)}]
}

# A pull-down under a pull-up with their pads in line: even pads run to the rails at ylow and yhigh, and each odd
# pad gets a via at ynmos and ypmos. Returns the x of the odd pads.
proc fingers {n p nf ylow yhigh ynmos ypmos} {
    set odd {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            padwire $n $k $ylow
            padwire $p $k $yhigh
        } else {
            set x [lindex [dict get $n sd] $k]
            via1 $x $ynmos
            via1 $x $ypmos
            lappend odd $x
        }
    }
    return $odd
}

proc label_port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Bank drivers: two inverters a bit, the second scaled with the bit's weight. The pmos are
# flipped over the nmos so both gate rows meet in one metal 1 bar. Returns the x of the output's drain pads
# and the extent of the input bar.
proc inverter {name x y nf wp wn l} {
    set n [device ${name}n sky130_fd_pr__nfet_01v8 $wn $l $nf $x [expr {$y+0.55}]]
    set p [device ${name}p sky130_fd_pr__pfet_01v8 $wp $l $nf [expr {$x-0.18}] [expr {$y+1.75}] 1]
    rect metal1 [dict get $n x1] [dict get $n glo] [dict get $n x2] [dict get $p ghi]
    set out [fingers $n $p $nf [expr {$y+0.2}] [expr {$y+3.6}] [expr {$y+0.89}] [expr {[dict get $p dlo]+0.42}]]
    foreach xs $out {
        vwire metal2 $xs [expr {$y+0.89}] [expr {[dict get $p dlo]+0.42}]
    }
    hwire metal2 [expr {$y+1.75}] [lindex $out 0] [lindex $out end]
    return [dict create out $out gx1 [dict get $n x1] gx2 [dict get $n x2] gy [expr {$y+1.6}] \
        x2 [dict get $p x2]]
}

# floorplan
set x0s {24.0 46.0 68.0}           ;# stage columns, each strap on its left edge
set xend 89.1                      ;# right end of the bank rows
set xright 90.5                    ;# outer edge of the guard ring
set ybank {1.5 3.95 6.4 8.85 11.3} ;# bank row pairs, 2.45 um apart
set ytrack [dict create n1 13.2 n2 14.4 n3 15.6]   ;# node tracks, 0.88 um apart to keep the stages apart
set yc 16.7                        ;# core: vss rail, then switch and pull-down
set yu [expr {$yc + 5.75}]         ;# pull-up row, in its own n-well
set ytop [expr {$yu + 5.6}]        ;# outer edge of the guard ring
set yvbn [expr {$yc + 4.205}]      ;# bias tracks on the pull-down and pull-up gate bars
set yvbp [expr {$yu + 0.18}]

# Bank rows in pairs: the lower row is flipped so the two rows share one node bar and keep
# their gate bars, which are the bit lines, on the outside.
# Each entry: pair, row (0 lower, 1 upper), bit, fingers, unit length.
set rows {
    0 0 0 1 0.31   0 1 1 1 0.58
    1 0 2 1 1.13   1 1 3 1 2.22
    2 0 4 1 4.44   2 1 5 2 4.44
    3 0 6 4 4.44   3 1 7 4 4.44
    4 0 7 4 4.44
}
set bitbar [dict create]
foreach {pair row bit nf l} $rows {
    set yb [lindex $ybank $pair]
    if {$row == 0} {set yg [expr {$yb + 0.05}]} else {set yg [expr {$yb + 1.92}]}
    dict lappend bitbar $bit $yg
}

foreach x0 $x0s stage {1 2 3} {
    set width [dict create]
    foreach {pair row bit nf l} $rows {
        set yb [lindex $ybank $pair]
        set dev [device s${stage}_b${bit}_$pair sky130_fd_pr__nfet_01v8_lvt 0.42 $l $nf \
            [expr {$x0 + 0.7}] [expr {$yb + 1.21*$row}] [expr {$row == 0}]]
        if {![dict exists $width $pair] || [dict get $dev x2] > [dict get $width $pair]} {
            dict set width $pair [dict get $dev x2]
        }
    }
    foreach pair {0 1 2 3 4} {
        set yb [lindex $ybank $pair]
        set top [expr {$pair == 4 ? $yb + 1.12 : $yb + 1.4}]
        rect metal1 $x0 [expr {$yb + 0.8}] [expr {[dict get $width $pair] - 0.05}] $top
        via1 [expr {$x0 + 0.16}] [expr {$pair == 4 ? $yb + 0.96 : $yb + 1.1}]
    }
}

# bit lines across the three columns, tied where one bit has two rows
dict for {bit ys} $bitbar {
    foreach yg $ys {
        rect metal1 [expr {18.3 + 0.7*$bit - 0.16}] $yg $xend [expr {$yg + 0.23}]
    }
    if {[llength $ys] == 2} {
        rect metal1 [expr {18.3 + 0.7*$bit - 0.16}] [lindex $ys 0] $xend [expr {[lindex $ys 1] + 0.23}]
    }
}

# Stage cores. The switch sits next to the pull-down and both drains of the stage node
# meet the bank strap in one metal 2 bar over the pull-up.
foreach x0 $x0s stage {1 2 3} node {n1 n2 n3} previous {n3 n1 n2} {
    set sw [device s${stage}_sw sky130_fd_pr__nfet_01v8_lvt 4 0.15 1 [expr {$x0 + 1.2}] [expr {$yc + 0.8}]]
    set dn [device s${stage}_dn sky130_fd_pr__nfet_01v8_lvt 3 0.3 8 [expr {$x0 + 2.4}] [expr {$yc + 0.8}]]
    set up [device s${stage}_up sky130_fd_pr__pfet_01v8 3 0.3 8 [expr {$x0 + 2.22}] $yu 1]

    # pull-down sources to vss, drains with the switch source on the foot bar
    fingers $dn $up 8 [expr {$yc + 0.25}] [expr {$yu + 4.25}] [expr {$yc + 2.0}] [expr {$yu + 2.0}]
    set xs [lindex [dict get $sw sd] 0]
    via1 $xs [expr {$yc + 2.0}]
    hwire metal2 [expr {$yc + 2.0}] $xs [lindex [dict get $dn sd] 7]

    # stage node: switch drain, pull-up drains and the bank strap
    set xd [lindex [dict get $sw sd] 1]
    via1 $xd [expr {$yc + 4.4}]
    vwire metal2 $xd [expr {$yc + 4.4}] [expr {$yu + 2.0}]
    hwire metal2 [expr {$yu + 2.0}] [expr {$x0 + 0.16}] [lindex [dict get $up sd] 7]
    vwire metal2 [expr {$x0 + 0.16}] [expr {[lindex $ybank 0] + 1.1}] [expr {$yu + 2.0}]
    via2 [expr {$x0 + 0.16}] [dict get $ytrack $node]

    # switch gate from the previous stage's node track
    rect metal1 [expr {$x0 + 0.55}] [dict get $sw glo] [expr {[lindex [dict get $sw sd] 0] + 0.1}] [dict get $sw ghi]
    drop [expr {$x0 + 0.71}] [expr {[dict get $sw glo] + 0.115}] [dict get $ytrack $previous]

    # bias gates
    rect metal1 [expr {$x0 + 2.4}] [dict get $dn glo] [expr {$x0 + 8.16}] [dict get $dn ghi]
    via1 [expr {$x0 + 8.0}] $yvbn
    via2 [expr {$x0 + 8.0}] $yvbn
    rect metal1 [expr {$x0 + 2.22}] [dict get $up glo] [expr {$x0 + 8.81}] [dict get $up ghi]
    via1 [expr {$x0 + 8.65}] $yvbp
    via2 [expr {$x0 + 8.65}] $yvbp
}

# Start aid on outb (first column) and on mid (second column), and the dummy buffer input on
# mid, which gives mid the load that the clock buffer and its dummy give out and outb.
set x0 [lindex $x0s 0]
set st [device start_n sky130_fd_pr__nfet_01v8 0.42 1 1 [expr {$x0 + 9.5}] [expr {$yc + 0.8}]]
padwire $st 0 [expr {$yc + 0.25}]
set xd [lindex [dict get $st sd] 1]
drop $xd [expr {([dict get $st dlo] + [dict get $st dhi])/2}] [dict get $ytrack n1]
set xg [expr {$x0 + 10.29}]
rect metal1 [expr {$xg - 0.16}] [dict get $st glo] [expr {$xg + 0.16}] [expr {[dict get $st ghi] + 0.46}]
drop $xg [expr {[dict get $st ghi] + 0.3}] $yvbp

set x0 [lindex $x0s 1]
set st [device start_p sky130_fd_pr__pfet_01v8 0.42 1 1 [expr {$x0 + 9.5}] $yu 1]
padwire $st 0 [expr {$yu + 4.25}]
set xd [lindex [dict get $st sd] 1]
drop $xd [expr {([dict get $st dlo] + [dict get $st dhi])/2}] [dict get $ytrack n2]
set xg [expr {$x0 + 10.47}]
rect metal1 [expr {$xg - 0.16}] [expr {$yu - 0.45}] [expr {$xg + 0.16}] [dict get $st ghi]
drop $xg [expr {$yu - 0.29}] $yvbn

set dp [device dummy_p sky130_fd_pr__pfet_01v8 2 0.15 1 [expr {$x0 + 12.5}] $yu 1]
set dn [device dummy_n sky130_fd_pr__nfet_01v8 1 0.15 1 [expr {$x0 + 12.68}] [expr {$yc + 0.8}]]
foreach k {0 1} {
    padwire $dp $k [expr {$yu + 4.25}]
    padwire $dn $k [expr {$yc + 0.25}]
}
set xg [expr {$x0 + 13.045}]
rect metal1 [expr {$xg - 0.16}] [expr {$yu - 0.45}] [expr {$xg + 0.16}] [dict get $dp ghi]
via1 $xg [expr {$yu - 0.29}]
rect metal1 [expr {$xg - 0.16}] [dict get $dn glo] [expr {$xg + 0.16}] [expr {[dict get $dn ghi] + 0.24}]
via1 $xg [expr {[dict get $dn ghi] + 0.08}]
vwire metal2 $xg [expr {$yu - 0.29}] [dict get $ytrack n2]
via2 $xg [dict get $ytrack n2]

# Node tracks of equal length, each from its stage to the next stage's switch gate, and the
# bias tracks over the core rows they feed.
foreach name {n1 n2 n3} from {23.96 45.96 24.5} to {68.0 89.6 68.5} {
    hwire metal3 [dict get $ytrack $name] $from $to
}
foreach y [list $yvbn $yvbp] {
    hwire metal3 $y [expr {[lindex $x0s 0] - 0.04}] [expr {$xright - 0.9}]
}

# Bank drivers, bits 0 to 3 in the left column and 4 to 7 in the right one, a row each.
# Each output climbs to its own metal 3 jog, crosses to its channel track and drops onto
# the bit line.
set ydrv {1.5 5.7 9.9 14.1}
foreach bit {0 1 2 3 4 5 6 7} {
    set y [lindex $ydrv [expr {$bit % 4}]]
    if {$bit < 4} {set x 1.5; set yjog [expr {$y + 1.2}]} else {set x 5.6; set yjog [expr {$y + 2.6}]}
    set nf [expr {$bit < 4 ? 1 : 1 << ($bit - 3)}]
    set first [inverter d${bit}a $x $y 1 0.84 0.42 0.15]
    set second [inverter d${bit}b [expr {$x + 1.93}] $y $nf 0.84 0.42 0.3]

    # first inverter's output onto the second one's gate bar
    set xin [expr {$x + 1.65}]
    rect metal1 [expr {$xin - 0.16}] [expr {$y + 1.26}] [expr {$x + 1.93}] [expr {$y + 2.045}]
    via1 $xin [expr {$y + 1.75}]
    hwire metal2 [expr {$y + 1.75}] [lindex [dict get $first out] 0] $xin

    set xout [lindex [dict get $second out] end]
    set xtrack [expr {18.3 + 0.7*$bit}]
    set ybar [lindex [dict get $bitbar $bit] end]
    via2 $xout $yjog
    hwire metal3 $yjog $xout $xtrack
    via2 $xtrack $yjog
    vwire metal2 $xtrack $yjog [expr {$ybar + 0.115}]
    via1 $xtrack [expr {$ybar + 0.115}]

    label_port code$bit metal1 [expr {$x + 0.2}] [expr {$y + 1.4}] [expr {$x + 0.5}] [expr {$y + 1.9}]
}

# driver rails and wells
foreach y $ydrv {
    rect nwell 1.0 [expr {$y + 1.75}] 17.9 [expr {$y + 4.0}]
    tap p 0.0 $y 17.7 [expr {$y + 0.4}]
    tap n 1.2 [expr {$y + 3.4}] 17.5 [expr {$y + 3.8}]
    rect metal1 1.04 [expr {$y + 3.45}] 17.5 [expr {$y + 3.75}]
    via1 1.2 [expr {$y + 3.6}]
}

# core rails and well: vss under the switches, vdd over the pull-ups, and one metal 2 spine
# that brings vdd down to the driver rows
tap p [expr {[lindex $x0s 0] - 0.3}] $yc $xright [expr {$yc + 0.5}]
rect nwell [expr {[lindex $x0s 0] - 0.5}] $yu [expr {$xright - 0.7}] [expr {$yu + 4.9}]
tap n [expr {[lindex $x0s 0] - 0.3}] [expr {$yu + 4.0}] [expr {$xright - 1.0}] [expr {$yu + 4.5}]
rect metal1 1.04 [expr {$yu + 4.05}] [expr {$xright - 1.05}] [expr {$yu + 4.45}]
via1 1.2 [expr {$yu + 4.25}]
vwire metal2 1.2 [expr {[lindex $ydrv 0] + 3.6}] [expr {$yu + 4.25}]

# guard ring
tap p 0.0 0.0 $xright 0.5
tap p 0.0 [expr {$ytop - 0.5}] $xright $ytop
tap p 0.0 0.0 0.5 $ytop
tap p [expr {$xright - 0.5}] 0.0 $xright $ytop

# ports
foreach port {vbp vbn outb out} x [list [expr {$xright - 1.3}] [expr {$xright - 1.3}] 67.5 68.0] \
        y [list $yvbp $yvbn [dict get $ytrack n1] [dict get $ytrack n3]] {
    label_port $port metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
}
label_port vdd metal1 40.0 [expr {$yu + 4.1}] 40.3 [expr {$yu + 4.4}]
label_port vss metal1 40.0 0.1 40.3 0.4

select top cell
file mkdir build/layout
gds write build/layout/ring.gds
if {[info exists ::env(RING_DRC)]} {
    drc on
    drc check
    drc catchup
    puts "DRC [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "DRC $why: [llength $boxes] at [lrange $boxes 0 2]"
    }
}
quit -noprompt
