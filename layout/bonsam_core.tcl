# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bonsam_core.tcl
# Coordinates are in um. Cell k has its mirror axis at x = 28 k, and the
# lowest dummy row starts at y = 0.

set out build/layout
file mkdir $out
drc off
crashbackups stop
load bonsam_core -force
catch {cellname delete (UNNAMED)}

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc at {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# kit via procs paint the cut and both metals from a centred box
proc via {n x y} {
    set x [grid $x]
    set y [grid $y]
    set s [dict get {1 0.26 2 0.28 3 0.32 4 1.18} $n]
    set h [expr {$s / 2.0}]
    at [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sky130::via${n}_draw
}

# vias from metal a up to metal b at one point
proc stack {x y a b} {
    for {set n $a} {$n < $b} {incr n} { via $n $x $y }
    if {$a < 3 && $b > 3} { rect m3 [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}] }
}

# ports are numbered in the schematic's order
set port_order {vdd vss inp inn rop ron rip rin vcm ibw fast}
foreach kind {wr smp rd} {
    for {set k 0} {$k < 16} {incr k} { lappend port_order $kind$k }
}

proc label_on {name layer x y} {
    global port_order
    at $x $y $x $y
    label $name c $layer
    port make [expr {[lsearch $port_order $name] + 1}]
}

# one definition for each device size, placed with its centre at (x, y)
array set made {}
proc device {model w l x y} {
    global made
    set key $model/$w/$l
    if {![info exists made($key)]} {
        box values 0 0 0 0
        set name [string map {. p / _} d_$key]
        magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0
        set made($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box values 0 0 0 0
    getcell $made($key)
    set bb [box values]
    set wd [magic::i2u [expr {[lindex $bb 2] - [lindex $bb 0]}]]
    set ht [magic::i2u [expr {[lindex $bb 3] - [lindex $bb 1]}]]
    delete
    at [expr {$x - $wd / 2.0}] [expr {$y - $ht / 2.0}] [expr {$x - $wd / 2.0}] [expr {$y - $ht / 2.0}]
    set instance [getcell $made($key)]

    # the kit's gate pads are under the metal1 minimum area
    foreach side {1 -1} {
        set g [gate_y $model $w $y $side]
        rect m1 [expr {$x - 0.145}] [expr {$g - $side * 0.115}] [expr {$x + 0.145}] [expr {$g + $side * 0.315}]
    }
    return $instance
}

# gate contact centre above or below a device of width w
proc gate_y {model w y side} {
    set reach [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    return [expr {$y + $side * ($w / 2.0 + $reach)}]
}

# source and drain strips sit half a contact pitch either side of the gate
proc strip {l x side} {
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

# capacitors

set cells 16
set pitch 28.0
set row 12.6
set unit 11.02

box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 capunit w $unit l $unit
set capdef [instance list celldef capunit]
select cell capunit
delete

# the 11.42 um bottom plate square of a unit goes at (x, y), and its
# contact sticks out right of an unflipped unit and left of a flipped one
proc capunit {x y flip} {
    global capdef
    at $x $y $x $y
    if {$flip} { getcell $capdef h } else { getcell $capdef }
}

proc left_unit {k r} {
    global pitch row
    capunit [expr {$pitch * $k - 13.18}] [expr {$row * $r}] 0
}
proc right_unit {k r} {
    global pitch row
    capunit [expr {$pitch * $k + 1.76}] [expr {$row * $r}] 1
}

# dummy plates: each dummy top plate is bridged to its own contact, and
# the ring is joined on metal4 across every gap
proc dummy {k r side} {
    global pitch row
    set x [expr {$pitch * $k}]
    set y [expr {$row * $r}]
    if {$side eq "L"} {
        left_unit $k $r
        rect m4 [expr {$x - 2.4}] [expr {$y + 1.0}] [expr {$x - 0.4}] [expr {$y + 10.42}]
    } else {
        right_unit $k $r
        rect m4 [expr {$x + 0.4}] [expr {$y + 1.0}] [expr {$x + 2.4}] [expr {$y + 10.42}]
    }
}

for {set k 0} {$k < $cells} {incr k} {
    foreach r {1 2} {
        left_unit $k $r
        right_unit $k $r
    }
}
for {set k 0} {$k < $cells} {incr k} {
    foreach r {0 3} {
        dummy $k $r L
        dummy $k $r R
    }
}
# the end columns are the right unit of a cell -1 and the left unit of a
# cell 16
foreach r {0 1 2 3} {
    dummy -1 $r R
    dummy $cells $r L
}
set xleft [expr {-$pitch + 1.76}]
set xright [expr {$pitch * $cells - 1.76}]

foreach r {0 3} {
    set y [expr {$row * $r + 5.71}]
    hwire m4 [expr {$xleft - 1.3}] [expr {$xright + 1.3}] $y 2.0
}
foreach side [list [expr {$xleft - 1.1}] [expr {$xright + 1.1}]] {
    vwire m4 $side 5.71 [expr {3 * $row + 5.71}] 0.6
}

# plate wiring
# P is the top left and bottom right unit of a cell, N the other two

set yc -13.5
set yc1 [expr {$row + 5.71}]
set yc2 [expr {2 * $row + 5.71}]

for {set k 0} {$k < $cells} {incr k} {
    set x [expr {$pitch * $k}]

    # bottom plates down to the lower strip on metal2
    via 2 [expr {$x - 1.5}] [expr {$yc2 + 1}]
    via 2 [expr {$x + 1.5}] [expr {$yc2 - 1}]
    via 2 [expr {$x - 1.5}] [expr {$yc1 + 1}]
    via 2 [expr {$x + 1.5}] [expr {$yc1 - 1}]
    hwire m2 [expr {$x - 1.5}] [expr {$x + 7}] [expr {$yc2 + 1}] 0.3
    hwire m2 [expr {$x - 7}] [expr {$x + 1.5}] [expr {$yc2 - 1}] 0.3
    hwire m2 [expr {$x - 7}] [expr {$x - 1.5}] [expr {$yc1 + 1}] 0.3
    hwire m2 [expr {$x + 1.5}] [expr {$x + 7}] [expr {$yc1 - 1}] 0.3
    vwire m2 [expr {$x + 7}] [expr {$yc - 4.0}] [expr {$yc2 + 1.15}] 0.3
    vwire m2 [expr {$x - 7}] [expr {$yc - 4.0}] [expr {$yc2 + 1.15}] 0.3

    # top plates up to the upper strip on metal5, joined there on metal4
    foreach {dx y top} [list -4 $yc2 51.0 -10 $yc1 53.0 4 $yc2 53.0 10 $yc1 51.0] {
        via 4 [expr {$x + $dx}] $y
        via 4 [expr {$x + $dx}] $top
        vwire m5 [expr {$x + $dx}] [expr {$y - 0.8}] [expr {$top + 0.8}] 1.6
    }
    hwire m4 [expr {$x - 4}] [expr {$x + 10}] 51.0 1.0
    hwire m4 [expr {$x - 10}] [expr {$x + 4}] 53.0 1.0
}

# wells and taps

set xdl -31.0
set xdr [expr {$pitch * $cells + 3.0}]
set ydb -26.5
set ydt 69.0

at $xdl $ydb $xdr $ydt
sky130::deep_nwell_draw

# pmos rows outside the isolated well share the ring's nwell
rect nwell [expr {$xdl - 0.4}] -33.0 [expr {$xdr + 0.4}] [expr {$ydb + 1.0}]
rect nwell [expr {$xdl - 0.4}] [expr {$ydt - 1.0}] [expr {$xdr + 0.4}] 75.3

proc taprow {kind x1 x2 y} {
    set diff [dict get {p psd n nsd} $kind]
    set cont [dict get {p psc n nsc} $kind]
    rect $diff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
}

set xtap1 [expr {$xdl + 3.5}]
set xtap2 [expr {$xdr - 3.5}]
set ytapb -24.7
set ytapt 66.9
set yvddb [expr {$ydb - 0.03}]
set yvddt [expr {$ydt + 0.03}]
set yvssb -40.5
set yvsst 79.5

taprow p $xtap1 $xtap2 $ytapb
taprow p $xtap1 $xtap2 $ytapt
taprow p [expr {$xdl - 1.0}] [expr {$xdr + 1.0}] $yvssb
taprow p [expr {$xdl - 1.0}] [expr {$xdr + 1.0}] $yvsst
foreach y [list $yvddb $yvddt] {
    rect mcon [expr {$xdl + 0.2}] [expr {$y - 0.085}] [expr {$xdr - 0.2}] [expr {$y + 0.085}]
}

# supply and vcm rails on metal1, trunks on metal4 at the left end
set xvcm -30.0
set xvdd -33.0
set xvss -35.5
hwire m1 $xvcm $xtap2 $ytapb 0.4
hwire m1 $xvcm $xtap2 $ytapt 0.4
hwire m1 $xvdd [expr {$xdr + 0.2}] $yvddb 0.4
hwire m1 $xvdd [expr {$xdr + 0.2}] $yvddt 0.4
hwire m1 $xvss [expr {$xdr + 1.0}] $yvssb 0.4
hwire m1 $xvss [expr {$xdr + 1.0}] $yvsst 0.4

vwire m4 $xvcm $ytapb $ytapt 1.0
vwire m4 $xvdd $yvddb $yvddt 1.0
vwire m4 $xvss $yvssb $yvsst 1.0
stack $xvcm $ytapb 1 4
stack $xvcm $ytapt 1 4
foreach y [list $yvddb $yvddt] { stack $xvdd $y 1 4 }
foreach y [list $yvssb $yvsst] { stack $xvss $y 1 4 }

# dummy capacitors to vss through metal5
set xring [expr {$xleft - 1.1}]
rect m4 [expr {$xring - 0.59}] 17.71 [expr {$xring + 0.59}] 18.89
via 4 $xring 18.3
via 4 $xvss 18.3
hwire m5 [expr {$xvss - 0.8}] [expr {$xring + 0.8}] 18.3 1.6

# buses

set yd 60.5
set xw0 -40.0
set xw1 [expr {$pitch * ($cells - 1) + 9.0}]
set xr0 -9.0
set xr1 [expr {$pitch * $cells + 12.0}]

# P and N of a pair see the same crossings and, mirrored, the same
# neighbours. Every vertical that crosses one line of a pair crosses both.
set ywbp [expr {$yc - 6.0}]
set ywbn [expr {$yc - 8.0}]
set yrop [expr {$yc + 1.4}]
set yron [expr {$yc - 1.4}]
set yrip [expr {$yd + 1.2}]
set yrin [expr {$yd - 1.2}]
hwire m3 $xw0 $xw1 $ywbp 0.3
hwire m3 $xw0 $xw1 $ywbn 0.3
foreach y [list $yrop $yron $yrip $yrin] { hwire m3 $xr0 $xr1 $y 0.3 }

# switches

# a via1 on a 0.23 um source or drain strip, without the kit's metal1 flaps
proc slim {x y} {
    set x [grid $x]
    set y [grid $y]
    at [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# a strip up to metal3
proc tap3 {x y} {
    slim $x $y
    via 2 $x $y
}

# inverter: pmos at yp, nmos at yn, source strips left, drains right,
# input on a metal1 tab left of the gate at ytab
proc inverter {x pw nw yp yn ytab yvdd yvss} {
    device sky130_fd_pr__pfet_01v8 $pw 0.15 $x $yp
    device sky130_fd_pr__nfet_01v8 $nw 0.15 $x $yn
    set side [expr {$yn > $yp ? 1 : -1}]
    set gp [gate_y pfet $pw $yp $side]
    set gn [gate_y nfet $nw $yn [expr {-$side}]]
    vwire m1 $x $gp $gn 0.26
    hwire m1 [expr {$x - 0.93}] $x $ytab 0.26
    via 1 [expr {$x - 0.8}] $ytab
    set s [strip 0.15 $x -1]
    set d [strip 0.15 $x 1]
    slim $d $yp
    slim $d $yn
    vwire m2 $d $yp $yn 0.26
    slim $s $yp
    vwire m2 $s $yp $yvdd 0.26
    via 1 $s $yvdd
    slim $s $yn
    vwire m2 $s $yn $yvss 0.26
    via 1 $s $yvss
    return $d
}

for {set k 0} {$k < $cells} {incr k} {
    set x [expr {$pitch * $k}]

    # upper strip: S, its dummy and RB of both sides, body at vcm
    foreach side {1 -1} {
        device sky130_fd_pr__nfet_01v8_lvt 2 0.15 [expr {$x + $side * 2.5}] $yd
        device sky130_fd_pr__nfet_01v8_lvt 5 0.15 [expr {$x + $side * 5.5}] $yd
        device sky130_fd_pr__nfet_01v8_lvt 10 0.15 [expr {$x + $side * 8.5}] $yd
        set inner [expr {$x + $side * 2.72}]
        set outer [expr {$x + $side * 8.28}]
        hwire m2 $inner $outer $yd 0.3
        slim $inner $yd
        slim $outer $yd
        rect m1 [expr {$x + $side * 5.165}] [expr {$yd - 0.13}] [expr {$x + $side * 5.835}] [expr {$yd + 0.13}]
        via 1 [expr {$x + $side * 5.5}] $yd

        # S source up to the vcm tap rail, from below the read input bus
        set xs [expr {$x + $side * 8.72}]
        slim $xs $yd
        vwire m2 $xs [expr {$yd - 2.0}] $ytapt 0.26
        via 1 $xs $ytapt

        # RB to its read input line through a short metal2 step
        set xs [expr {$x + $side * 2.28}]
        slim $xs [expr {$yd + $side * 0.6}]
        vwire m2 $xs [expr {$yd + $side * 0.6}] [expr {$yd + $side * 1.2}] 0.26
        via 2 $xs [expr {$yd + $side * 1.2}]
    }

    # top plates from the metal4 joins down to the bars
    vwire m2 [expr {$x + 4}] 51.0 [expr {$yd + 2.0}] 0.3
    stack [expr {$x + 4}] 51.0 2 4
    vwire m2 [expr {$x - 4}] 53.0 [expr {$yd + 2.0}] 0.3
    stack [expr {$x - 4}] 53.0 2 4

    # gate lines of the upper strip, at both ends of every gate so that
    # the read input lines see the same metal above and below
    set yrb [gate_y nfet 2 $yd -1]
    foreach {w reach} {2 2.5 5 5.5 10 8.5} {
        foreach side {1 -1} {
            hwire m1 [expr {$x - $reach}] [expr {$x + $reach}] [gate_y nfet $w $yd $side] 0.23
        }
    }

    # sampling drivers: smp to smpb to smpd to smpx
    set ytab 75.0
    set o1 [inverter [expr {$x - 4}] 2 1 72.0 77.0 $ytab $yvddt $yvsst]
    set o2 [inverter [expr {$x - 1}] 4 2 72.0 77.0 $ytab $yvddt $yvsst]
    set o3 [inverter [expr {$x + 2}] 2 1 72.0 77.0 $ytab $yvddt $yvsst]
    hwire m2 $o1 [expr {$x - 1.8}] $ytab 0.26
    hwire m2 $o2 [expr {$x + 1.2}] $ytab 0.26
    vwire m2 $o2 [gate_y nfet 10 $yd 1] 72.0 0.26
    via 1 $o2 [gate_y nfet 10 $yd 1]
    vwire m2 $o3 [gate_y nfet 5 $yd 1] 72.0 0.26
    via 1 $o3 [gate_y nfet 5 $yd 1]
    vwire m3 [expr {$x - 4.8}] $ytab 80.5 0.3
    via 2 [expr {$x - 4.8}] $ytab
    label_on smp$k m3 [expr {$x - 4.8}] 80.3

    # lower strip: W and RA of both sides
    foreach side {1 -1} {
        device sky130_fd_pr__nfet_01v8_lvt 20 0.15 [expr {$x + $side * 5.5}] $yc
        device sky130_fd_pr__pfet_01v8_lvt 20 0.35 [expr {$x + $side * 8.5}] $yc
        device sky130_fd_pr__pfet_01v8_lvt 4 0.35 [expr {$x + $side * 2.5}] $yc
        device sky130_fd_pr__nfet_01v8_lvt 4 0.15 [expr {$x + $side * 2.5}] -36.5
        set inner [expr {$x + $side * 2.82}]
        set outer [expr {$x + $side * 8.18}]
        set yplate [expr {$yc - 4.0}]
        hwire m2 $inner $outer $yplate 0.3
        slim [expr {$x + $side * 5.28}] $yplate
        slim $outer $yplate
        # RA pmos down to RA nmos, from above the read output pair; the rop
        # strip takes its via from the bus tap, 0.3 um lower
        foreach dx {2.18 2.82} {
            set xs [expr {$x + $side * $dx}]
            if {$dx > 2.5 || $side < 0} { slim $xs [expr {$yc + 1.7}] }
            vwire m2 $xs [expr {$yc + 1.7}] -36.5 0.26
            via 1 $xs -36.5
        }
        set ym [expr {$side > 0 ? $ywbp : $ywbn}]
        tap3 [expr {$x + $side * 5.72}] $ym
        tap3 [expr {$x + $side * 8.82}] $ym
        tap3 [expr {$x + $side * 2.18}] [expr {$side > 0 ? $yrop : $yron}]
    }

    # gate lines of the lower strip
    set ywn [gate_y nfet 20 $yc 1]
    set ywp [gate_y pfet 20 $yc 1]
    set yra [gate_y pfet 4 $yc 1]
    set yrn [gate_y nfet 4 -36.5 1]
    hwire m1 [expr {$x - 5.5}] [expr {$x + 5.5}] $ywn 0.23
    foreach side {1 -1} { vwire m1 [expr {$x + $side * 8.5}] $ywp -2.3 0.26 }
    hwire m1 [expr {$x - 8.5}] [expr {$x + 8.5}] -2.3 0.26
    hwire m1 [expr {$x - 2.5}] [expr {$x + 2.5}] $yra 0.23
    hwire m1 [expr {$x - 2.5}] [expr {$x + 2.5}] [gate_y pfet 4 $yc -1] 0.23
    hwire m1 [expr {$x - 2.5}] [expr {$x + 2.5}] $yrn 0.23

    # well taps of the lower strip: vcm at the top of the isolated well, and
    # an n-tap column in each pmos island, both taken down on metal2
    rect li [expr {$x - 13.4}] -1.285 [expr {$x + 13.4}] -1.115
    rect psd [expr {$x - 13.5}] -1.4 [expr {$x + 13.5}] -1.0
    rect psc [expr {$x - 13.3}] -1.285 [expr {$x + 13.3}] -1.115
    rect mcon [expr {$x + 13.4}] -1.285 [expr {$x + 14.6}] -1.115
    rect m1 [expr {$x + 13.35}] -1.4 [expr {$x + 14.65}] -1.0
    via 1 [expr {$x + 14}] -1.2
    vwire m2 [expr {$x + 14}] $ytapb -1.2 0.26
    via 1 [expr {$x + 14}] $ytapb
    foreach side {1 -1} {
        foreach {dx y1 y2 yvia inner outer} {9.7 -22.5 -4.5 -22.3 7.7 10.3 1.45 -15.0 -12.0 -12.2 0.9 3.2} {
            set xt [expr {$x + $side * $dx}]
            rect nwell [expr {$x + $side * $inner}] [expr {$y1 - 1.5}] [expr {$x + $side * $outer}] [expr {$y2 + 1.5}]
            rect nsd [expr {$xt - 0.2}] $y1 [expr {$xt + 0.2}] $y2
            rect nsc [expr {$xt - 0.085}] [expr {$y1 + 0.1}] [expr {$xt + 0.085}] [expr {$y2 - 0.1}]
            rect li [expr {$xt - 0.085}] $y1 [expr {$xt + 0.085}] $y2
            rect mcon [expr {$xt - 0.085}] [expr {$y1 + 0.1}] [expr {$xt + 0.085}] [expr {$y2 - 0.1}]
            rect m1 [expr {$xt - 0.15}] $y1 [expr {$xt + 0.15}] $y2
            via 1 $xt $yvia
            vwire m2 $xt $yvddb $yvia 0.26
            via 1 $xt $yvddb
        }
    }

    # write and read drivers
    set ytab -33.8
    set w1 [inverter [expr {$x + 5}] 2 1 -30.0 -36.5 $ytab $yvddb $yvssb]
    set w2 [inverter [expr {$x + 8}] 4 2 -30.0 -36.5 $ytab $yvddb $yvssb]
    set r1 [inverter [expr {$x - 8}] 1 0.5 -30.0 -36.5 $ytab $yvddb $yvssb]
    set r2 [inverter [expr {$x - 5}] 2 1 -30.0 -36.5 $ytab $yvddb $yvssb]
    hwire m2 $w1 [expr {$x + 7.2}] $ytab 0.26
    hwire m2 $r1 [expr {$x - 5.8}] $ytab 0.26
    foreach {from to y top} [list $w1 [expr {$x + 0.9}] -31.5 -2.3 \
            $w2 [expr {$x + 0.3}] -32.5 $ywn \
            $r1 [expr {$x - 0.9}] -31.5 [gate_y pfet 4 $yc -1] \
            $r2 [expr {$x - 0.3}] -33.1 -1.0] {
        hwire m3 $from $to $y 0.3
        via 2 $from $y
        via 2 $to $y
        vwire m2 $to $y $top 0.26
        via 1 $to $top
    }
    vwire m2 [expr {$x - 0.3}] $yrn -33.1 0.26
    via 1 [expr {$x - 0.3}] $yrn
    hwire m1 [expr {$x - 0.43}] [expr {$x + 0.13}] -1.0 0.26
    vwire m1 $x -1.0 54.5 0.26
    via 1 $x 54.5
    vwire m2 $x 54.5 [expr {$yd + 2.0}] 0.26
    via 1 $x $yrb
    vwire m3 [expr {$x + 4.2}] -41.5 $ytab 0.3
    via 2 [expr {$x + 4.2}] $ytab
    label_on wr$k m3 [expr {$x + 4.2}] -41.3
    vwire m3 [expr {$x - 8.8}] -41.5 $ytab 0.3
    via 2 [expr {$x - 8.8}] $ytab
    label_on rd$k m3 [expr {$x - 8.8}] -41.3
}

# write buffer

# One line a device: name, model, W, L, fingers and mult as in the schematic,
# its nets (drain gate source, or the two ends with the top or top plate
# first) and its place, a list of segments and how many fingers, bodies or
# plates go into each. Every drawn finger is W/fingers wide, so a mirror
# family keeps its unit finger and its ratios. A resistor's fingers are equal
# pieces in series, which LVS merges again.
set buffer_devices {
    MT    nfet_01v8_lvt  4     0.5   1  78  {tail ibw vss}     {tail_a 39 tail_b 39}
    MTF   nfet_01v8_lvt  4     0.5   1  118 {tailf ibw vss}    {tail_a 59 tail_b 59}
    MB0   nfet_01v8_lvt  4     0.5   1  5   {ibw ibw vss}      {bias 5}
    ML1   nfet_01v8_lvt  4     0.5   1  16  {vbp ibw vss}      {bias 16}
    ML2   nfet_01v8_lvt  4     0.5   1  4   {vbpc ibw vss}     {bias 4}
    MST   nfet_01v8      20    0.15  4  1   {tail fastd tailf} {tail_switch 4}
    MI1N  nfet_01v8      4     0.15  1  1   {fastb fast vss}   {inv1n 1}
    MI2N  nfet_01v8      4     0.15  1  1   {fastd fastb vss}  {inv2n 1}
    M9    nfet_01v8      3.4   0.25  1  4   {s1 vcmc vss}      {sink 4}
    M10   nfet_01v8      3.4   0.25  1  4   {s2 vcmc vss}      {sink 4}
    M9F   nfet_01v8      3.4   0.25  1  15  {s1f vcmc vss}     {sink 15}
    M10F  nfet_01v8      3.4   0.25  1  15  {s2f vcmc vss}     {sink 15}
    MC3   nfet_01v8      3.4   0.25  1  1   {cd1s cd1 vss}     {sink_cmfb 1}
    MC4   nfet_01v8      3.4   0.25  1  1   {vcms vcmc vss}    {sink_cmfb 1}
    MS9   nfet_01v8      20    0.15  4  1   {s1 fastd s1f}     {sink_switch_a 4}
    MS10  nfet_01v8      20    0.15  4  1   {s2 fastd s2f}     {sink_switch_b 4}
    MBNC  nfet_01v8      0.84  0.6   1  1   {vbnc vbnc vss}    {nbias 1}
    M7    nfet_01v8      5     0.25  1  12  {outp vbnc s1}     {ncas_a 6 ncas_d 6}
    M8    nfet_01v8      5     0.25  1  12  {outn vbnc s2}     {ncas_b 6 ncas_c 6}
    MC3K  nfet_01v8      5     0.25  1  1   {cd1 vbnc cd1s}    {ncas_k3 1}
    MC4K  nfet_01v8      5     0.25  1  1   {vcmc vbnc vcms}   {ncas_k4 1}
    M5    pfet_01v8      5     0.25  1  48  {outp vbpc f1}     {pcas_a 24 pcas_d 24}
    M6    pfet_01v8      5     0.25  1  48  {outn vbpc f2}     {pcas_b 24 pcas_c 24}
    MBPK  pfet_01v8      5     0.25  1  5   {vbp vbpc bpx}     {pcas_k 5}
    MBPC  pfet_01v8      1     0.22  1  1   {vbpc vbpc vdd}    {pbias 1}
    MI1P  pfet_01v8      8     0.15  1  1   {fastb fast vdd}   {inv1p 1}
    MI2P  pfet_01v8      8     0.15  1  1   {fastd fastb vdd}  {inv2p 1}
    MS3   pfet_01v8      120   0.15  24 1   {f1 fastb f1f}     {top_switch_a 12 top_switch_d 12}
    MS4   pfet_01v8      120   0.15  24 1   {f2 fastb f2f}     {top_switch_b 12 top_switch_c 12}
    M3    pfet_01v8      4     0.25  1  45  {f1 vbp vdd}       {source1 21 source2 24}
    M4    pfet_01v8      4     0.25  1  45  {f2 vbp vdd}       {source1 21 source2 24}
    M3F   pfet_01v8      4     0.25  1  100 {f1f vbp vdd}      {source1 50 source2 50}
    M4F   pfet_01v8      4     0.25  1  100 {f2f vbp vdd}      {source1 50 source2 50}
    MCT   pfet_01v8      4     0.25  1  6   {ctail vbp vdd}    {source2 6}
    MBP   pfet_01v8      4     0.25  1  16  {bpx vbp vdd}      {source1 8 source2 8}
    ML3   pfet_01v8      4     0.25  1  4   {vbnc vbp vdd}     {source1 4}
    M1    nfet_01v8_lvt  200   0.25  20 1   {f1 gp tail}       {pair 20}
    M2    nfet_01v8_lvt  200   0.25  20 1   {f2 gn tail}       {pair 20}
    MC1   pfet_01v8_lvt  200   0.35  20 1   {cd1 ocm ctail}    {cmfb 20}
    MC2   pfet_01v8_lvt  200   0.35  20 1   {vcmc vcm ctail}   {cmfb 20}
    RIN1  res_high_po    1.41  22.02 1  1   {gp inp}           {feedback 1}
    RIN2  res_high_po    1.41  22.02 1  1   {gn inn}           {feedback 1}
    RF1   res_high_po    1.41  22.02 1  1   {gp outp}          {feedback 1}
    RF2   res_high_po    1.41  22.02 1  1   {gn outn}          {feedback 1}
    RC1   res_high_po    0.35  214   2  1   {outp ocm}         {sense 2}
    RC2   res_high_po    0.35  214   2  1   {ocm outn}         {sense 2}
    CIN1  cap_mim_m3_1   15.5  21    1  1   {gp inp}           {cin1 1}
    CF1   cap_mim_m3_1   15.5  21    1  1   {gp outp}          {cf1 1}
    CF2   cap_mim_m3_1   15.5  21    1  1   {gn outn}          {cf2 1}
    CIN2  cap_mim_m3_1   15.5  21    1  1   {gn inn}           {cin2 1}
    CC1   cap_mim_m3_1   5     5     1  1   {ocm outp}         {cc1 1}
    CC2   cap_mim_m3_1   5     5     1  1   {ocm outn}         {cc2 1}
}

# rows from the bottom up, segments from left to right; the sense resistors
# stand alone over the whole height
set buffer_rows {
    tail   {tail_a}
    tail   {tail_b}
    bias   {inv1n inv2n tail_switch bias}
    sink   {nbias sink_cmfb sink_switch_a sink sink_switch_b}
    ncas   {ncas_k3 ncas_a ncas_b ncas_c ncas_d ncas_k4}
    pcas   {pcas_k pcas_a pcas_b pcas_c pcas_d}
    switch {inv1p inv2p pbias top_switch_a top_switch_b top_switch_c top_switch_d}
    source {source1}
    source {source2}
    input  {cin1 cf1 feedback cf2 cin2 pair}
    cmfb   {cc1 cmfb cc2}
}
set sense_segment sense

# segments whose order is drawn as written; pair and feedback get dummies
set buffer_patterns {
    feedback {dummy RIN1 RF1 dummy RF2 RIN2 dummy}
    sense {RC1 RC1 RC2 RC2}
}
set dummy_segments {pair}

# Tracks of a row go in this order, so that the P and N nets of the output
# and the feedback see mirrored neighbours. Trunks of the channel between the
# rows and the array go in trunk_order from the right.
set track_order {ocm vcm cd1 cd1s bpx ctail vbp gp inp f1f f1 s1f s1 outp tail vss vdd outn s2 s2f f2 f2f inn gn vcms vcmc vbnc}
set trunk_order {vss outn outp vdd vcm inp inn ibw fast}
set wide_trunks {vdd vss}

array set dev {}
array set seg_devices {}
array set seg_count {}
foreach {name model w l fingers mult nets place} $buffer_devices {
    set dev($name) [list $model $w $l $fingers $mult $nets]
    set drawn 0
    foreach {seg n} $place {
        lappend seg_devices($seg) $name
        set seg_count($seg,$name) $n
        incr drawn $n
    }
    if {$drawn != $fingers * $mult} { error "$name places $drawn of [expr {$fingers * $mult}] fingers" }
}

proc is_pfet {model} { return [string match pfet* $model] }
proc is_local {net} { return [string match *.* $net] }

# order of the fingers in a segment
proc segment_fingers {seg} {
    global seg_devices seg_count dev buffer_patterns dummy_segments
    if {[dict exists $buffer_patterns $seg]} { return [dict get $buffer_patterns $seg] }
    set names $seg_devices($seg)
    if {[llength $names] == 1} {
        set name [lindex $names 0]
        return [lrepeat $seg_count($seg,$name) $name]
    }

    # Odd devices go to the ends. The pairs of every device are spread evenly
    # over one half and mirrored into the other, so that each device has its
    # centroid in the middle; a pair left over from an odd pair count goes in
    # between.
    set odd {}
    set pairs {}
    foreach name $names {
        set n $seg_count($seg,$name)
        if {$n % 2} { lappend odd $name }
        lappend pairs [list $name [expr {$n / 2}]]
    }
    if {[llength $odd] > 2} { error "segment $seg holds more than two odd devices" }
    set pairs [lsort -integer -decreasing -index 1 $pairs]
    set size 0
    set middle {}
    foreach item $pairs {
        lassign $item name n
        incr size [expr {$n / 2}]
        if {$n % 2} { lappend middle $name $name }
    }
    array set placed {}
    set half {}
    for {set slot 1} {$slot <= $size} {incr slot} {
        set best ""
        foreach item $pairs {
            lassign $item name n
            if {![info exists placed($name)]} { set placed($name) 0 }
            if {$placed($name) >= $n / 2} { continue }
            set lag [expr {double($slot) * ($n / 2) / $size - $placed($name)}]
            if {$best eq "" || $lag > $most + 1e-9} {
                set best $name
                set most $lag
            }
        }
        incr placed($best)
        lappend half $best $best
    }
    set block [concat $half $middle [lreverse $half]]
    set fingers [concat [lrange $odd 0 0] $block [lrange $odd 1 1]]
    if {$seg in $dummy_segments} { set fingers [concat dummy $fingers dummy] }
    return $fingers
}

# nets of the strips between fingers: neighbours share a strip, so each
# finger is turned to meet the strip on its left. A dummy has all three
# terminals on the common net, which LVS drops.
proc segment_strips {seg fingers} {
    global dev seg_devices
    set common {}
    set names $seg_devices($seg)
    if {[llength $names] > 1} {
        set common [lrange [lindex $dev([lindex $names 0]) 5] 0 2]
        foreach name $names {
            lassign [lindex $dev($name) 5] d g s
            set keep {}
            foreach net $common { if {$net eq $d || $net eq $s} { lappend keep $net } }
            set common $keep
        }
        set common [lindex $common end]
    }
    set first [lindex $fingers 0]
    if {$first eq "dummy"} {
        set left $common
    } else {
        lassign [lindex $dev($first) 5] d g s
        if {$common eq ""} {
            set left $s
        } elseif {[llength [lsearch -all $fingers $first]] % 2} {
            set left [expr {$d eq $common ? $s : $d}]
        } else {
            set left $common
        }
    }
    set strips [list $left]
    set gates {}
    foreach finger $fingers {
        if {$finger eq "dummy"} {
            if {$left ne $common} { error "dummy in $seg beside $left" }
            set right $common
            lappend gates $common
        } else {
            lassign [lindex $dev($finger) 5] d g s
            if {$left eq $d} {
                set right $s
            } elseif {$left eq $s} {
                set right $d
            } else {
                error "finger $finger in $seg meets strip $left"
            }
            lappend gates $g
        }
        lappend strips $right
        set left $right
    }
    return [list $strips $gates]
}

# Each segment is one kit generator cell. Its terminals are kept in local
# coordinates as {net side x y}: side in lands on a track inside the
# diffusion, above and below on a track beyond the guard ring.
array set segment {}
proc make_segment {seg} {
    global dev seg_devices segment
    set fingers [segment_fingers $seg]
    set first [lindex $seg_devices($seg) 0]
    lassign $dev($first) model w l nf mult
    set resistor [string match res* $model]
    set fw [expr {$resistor ? double($w) : double($w) / $nf}]
    set fl [expr {$resistor ? double($l) / $nf : double($l)}]
    foreach name $seg_devices($seg) {
        lassign $dev($name) their_model their_w their_l their_nf
        set their_fw [expr {$resistor ? double($their_w) : double($their_w) / $their_nf}]
        set their_fl [expr {$resistor ? double($their_l) / $their_nf : double($their_l)}]
        if {$their_model ne $model || abs($their_fw - $fw) > 1e-6 || abs($their_fl - $fl) > 1e-6} {
            error "$name does not fit segment $seg"
        }
    }
    set count [llength $fingers]
    set terminals {}
    box values 0 0 0 0

    if {[string match res* $model]} {
        set cell sky130_fd_pr__${model}_[string map {. p} [format %.2f $w]]
        magic::gencell sky130::$cell buffer_$seg w $w l $fl nx $count m 1 guard 1 viagl 100 viagr 100

        # Bodies 0.48 um apart, end contacts centred 1 um beyond the body.
        # Pieces of one resistor follow each other, and both of its ends are
        # at the bottom when the count is even. The joints are local nets.
        set pitch [expr {$w + 0.48}]
        set yend [expr {$fl / 2.0 + 1.0}]
        set k 0
        array set piece {}
        foreach finger $fingers {
            set x [expr {($k - ($count - 1) / 2.0) * $pitch}]
            if {$finger eq "dummy"} {
                lappend terminals [list vss above $x $yend] [list vss below $x [expr {-$yend}]]
            } else {
                set pieces [lindex $dev($finger) 3]
                if {![info exists piece($finger)]} { set piece($finger) 0 }
                foreach j [list $piece($finger) [expr {$piece($finger) + 1}]] {
                    if {$j == 0} {
                        set net [lindex $dev($finger) 5 0]
                    } elseif {$j == $pieces} {
                        set net [lindex $dev($finger) 5 1]
                    } else {
                        set net $finger.$j
                    }
                    if {($pieces - $j) % 2} {
                        lappend terminals [list $net above $x $yend]
                    } else {
                        lappend terminals [list $net below $x [expr {-$yend}]]
                    }
                }
                incr piece($finger)
            }
            incr k
        }
        set body vss
        set mode ends
    } elseif {[string match cap* $model]} {
        magic::gencell sky130::sky130_fd_pr__$model buffer_$seg w $w l $l

        # the plate sits 0.73 um left of the cell origin, and the bottom plate
        # comes up to metal4 in a strip 0.67 um right of its edge
        set nets [lindex $dev($first) 5]
        lappend terminals [list [lindex $nets 0] above -0.73 [expr {$l / 2.0 - 0.5}]]
        lappend terminals [list [lindex $nets 1] below [expr {$w / 2.0 + 0.67}] [expr {-$l / 2.0 + 0.5}]]
        set body ""
        set mode plate
    } else {
        set pfet [is_pfet $model]
        set tie [expr {$pfet ? "vdd" : "vss"}]
        lassign [segment_strips $seg $fingers] strips gates
        set alternate [expr {$count > 1 && $l < 0.26}]
        magic::gencell sky130::sky130_fd_pr__$model buffer_$seg w $fw l $l nf $count m 1 \
            guard 1 botc $alternate viagl 100 viagr 100

        # Below 0.26 um the generator puts gate contacts top and bottom in
        # turn. Otherwise they are top only, and the generator then centres
        # the cell rather than the diffusion, which sits lower by this shift.
        set shift [expr {$alternate ? 0.0 : ($pfet ? -0.18 : -0.155)}]
        set reach [expr {$pfet ? 0.32 : 0.275}]
        set pitch [expr {($count > 1 ? max($l, 0.185) : $l) + 0.29}]
        set mode [expr {$fw >= 3.0 ? "in" : "below"}]
        if {$mode eq "below" && $alternate} { error "segment $seg is too narrow" }
        for {set k 0} {$k <= $count} {incr k} {
            set x [expr {($k - $count / 2.0) * $pitch}]
            lappend terminals [list [lindex $strips $k] $mode $x $shift]
        }
        for {set k 0} {$k < $count} {incr k} {
            set x [expr {($k + 0.5 - $count / 2.0) * $pitch}]
            if {$alternate && $k % 2 == 0} {
                lappend terminals [list [lindex $gates $k] below $x [expr {$shift - $fw / 2.0 - $reach}]]
            } else {
                lappend terminals [list [lindex $gates $k] above $x [expr {$shift + $fw / 2.0 + $reach}]]
            }
        }
        set body $tie
        set diffusion [list [expr {$shift - $fw / 2.0}] [expr {$shift + $fw / 2.0}]]
    }

    set def [instance list celldef buffer_$seg]
    select cell buffer_$seg
    delete
    box values 0 0 0 0
    getcell $def child 0 0 parent 0 0
    set bb [box values]
    delete
    set box {}
    foreach v $bb { lappend box [magic::i2u $v] }
    set segment($seg) [dict create def $def model $model box $box terminals $terminals body $body mode $mode]
    if {$mode eq "in"} { dict set segment($seg) diffusion $diffusion }
}

# rows: segments side by side, right-aligned to the channel

set track_pitch 0.5
set segment_gap 1.6
set xchannel -68.5

proc row_tracks {segs} {
    global segment
    set nets [dict create above {} in {} below {}]
    foreach seg $segs {
        foreach t [dict get $segment($seg) terminals] {
            lassign $t net side
            if {$side eq "in" || $side eq "above" || $side eq "below"} {
                if {$net ni [dict get $nets $side]} { dict lappend nets $side $net }
            }
        }
    }
    # every guard ring reaches its body on some track of the row
    foreach seg $segs {
        set body [dict get $segment($seg) body]
        if {$body eq ""} { continue }
        if {$body in [concat {*}[dict values $nets]]} { continue }
        set side [expr {[llength [dict get $nets in]] ? "in" : "below"}]
        dict lappend nets $side $body
    }
    foreach side {above in below} {
        dict set nets $side [lsort -command track_rank [dict get $nets $side]]
    }
    return $nets
}

proc track_rank {a b} {
    global track_order
    set ra [lsearch $track_order $a]
    set rb [lsearch $track_order $b]
    if {$ra < 0} { set ra 999 }
    if {$rb < 0} { set rb 999 }
    return [expr {$ra - $rb}]
}

# local vertical extent of a row: tracks above and below its rings
proc row_extent {segs nets} {
    global segment track_pitch
    set top -1e9
    set bottom 1e9
    foreach seg $segs {
        lassign [dict get $segment($seg) box] x1 y1 x2 y2
        set top [expr {max($top, $y2)}]
        set bottom [expr {min($bottom, $y1)}]
    }
    set above [expr {$top + 0.7}]
    set below [expr {$bottom - 0.7}]
    set top [expr {$above + $track_pitch * max(0, [llength [dict get $nets above]] - 1) + 0.2}]
    set bottom [expr {$below - $track_pitch * max(0, [llength [dict get $nets below]] - 1) - 0.2}]
    return [list $bottom $top $below $above]
}

# in-tracks spread over the diffusion that every in-mode segment shares
proc in_tracks {segs nets} {
    global segment
    set lo -1e9
    set hi 1e9
    foreach seg $segs {
        if {[dict get $segment($seg) mode] ne "in"} { continue }
        lassign [dict get $segment($seg) diffusion] a b
        set lo [expr {max($lo, $a + 0.25)}]
        set hi [expr {min($hi, $b - 0.25)}]
    }
    set n [llength $nets]
    set ys {}
    if {$n == 1} { return [list [expr {($lo + $hi) / 2.0}]] }
    set step [expr {($hi - $lo) / ($n - 1)}]
    if {$step < 0.42} { error "no room for $n tracks in $segs" }
    for {set k 0} {$k < $n} {incr k} { lappend ys [expr {$hi - $k * $step}] }
    return $ys
}

# trunk x of every net, in the channel left of the array
array set trunk_x {}
proc trunk {net} {
    global trunk_x trunk_order xchannel
    if {![info exists trunk_x($net)]} {
        set k [lsearch $trunk_order $net]
        if {$k < 0} {
            lappend trunk_order $net
            set k [expr {[llength $trunk_order] - 1}]
        }
        set trunk_x($net) [expr {-41.3 - 0.85 * $k}]
    }
    return $trunk_x($net)
}
array set trunk_span {}
proc reach_trunk {net y} {
    global trunk_span
    if {[info exists trunk_span($net)]} {
        lassign $trunk_span($net) lo hi
        set trunk_span($net) [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        set trunk_span($net) [list $y $y]
    }
}

# place one row with its lowest extent at ybase, return its top
proc draw_row {segs ybase xright} {
    global segment segment_gap track_pitch
    set nets [row_tracks $segs]
    lassign [row_extent $segs $nets] bottom top below above
    set yc [expr {$ybase - $bottom}]

    # segment centres from the right
    set x $xright
    set centres {}
    foreach seg [lreverse $segs] {
        lassign [dict get $segment($seg) box] x1 y1 x2 y2
        set cx [expr {$x - $x2}]
        set centres [linsert $centres 0 $cx]
        set x [expr {$cx + $x1 - $segment_gap}]
    }

    # track heights
    set ty [dict create]
    set k 0
    foreach net [dict get $nets above] {
        dict set ty above,$net [expr {$yc + $above + $track_pitch * $k}]
        incr k
    }
    set k 0
    foreach net [dict get $nets below] {
        dict set ty below,$net [expr {$yc + $below - $track_pitch * $k}]
        incr k
    }
    if {[llength [dict get $nets in]]} {
        foreach net [dict get $nets in] y [in_tracks $segs [dict get $nets in]] {
            dict set ty in,$net [expr {$yc + $y}]
        }
    }

    # instances, wells and terminals
    array set from {}
    array set to {}
    set pwell {}
    foreach seg $segs cx $centres {
        set def [dict get $segment($seg) def]
        getcell $def child 0 0 parent ${cx}um ${yc}um
        lassign [dict get $segment($seg) box] x1 y1 x2 y2
        if {[is_pfet [dict get $segment($seg) model]]} {
            lappend pwell [expr {$cx + $x1}] [expr {$cx + $x2}]
        }
        foreach t [dict get $segment($seg) terminals] {
            lassign $t net side tx tyl
            set x [expr {$cx + $tx}]
            set y [expr {$yc + $tyl}]
            set model [dict get $segment($seg) model]
            if {[string match cap* $model]} {
                set track [dict get $ty $side,$net]
                vwire m4 $x $y $track 0.5
                stack $x $track 2 4
            } elseif {$side eq "in"} {
                set track [dict get $ty in,$net]
                slim $x $track
            } else {
                set track [dict get $ty $side,$net]
                vwire m1 $x $y $track 0.26
                if {![is_local $net]} { slim $x $track }
            }
            set key $side,$net
            if {![info exists from($key)] || $x < $from($key)} { set from($key) $x }
            if {![info exists to($key)] || $x > $to($key)} { set to($key) $x }
        }

        # guard ring sides to the body track
        set body [dict get $segment($seg) body]
        if {$body ne ""} {
            foreach side {in below above} {
                if {[dict exists $ty $side,$body]} { break }
            }
            set track [dict get $ty $side,$body]
            foreach rx [list [expr {$cx + $x1 + 0.265}] [expr {$cx + $x2 - 0.265}]] {
                if {$side ne "in"} { vwire m1 $rx $yc $track 0.26 }
                slim $rx $track
                set key $side,$body
                if {![info exists from($key)] || $rx < $from($key)} { set from($key) $rx }
            }
        }
    }

    # one nwell over the pmos segments of the row, so that neighbours merge
    if {[llength $pwell]} {
        set lo [lindex $pwell 0]
        set hi [lindex $pwell end]
        set h 0
        foreach seg $segs {
            if {[is_pfet [dict get $segment($seg) model]]} {
                lassign [dict get $segment($seg) box] x1 y1 x2 y2
                set h [expr {max($h, $y2)}]
            }
        }
        rect nwell $lo [expr {$yc - $h}] $hi [expr {$yc + $h}]
    }

    # tracks to the trunks, and local joints on metal1
    foreach key [array names from] {
        lassign [split $key ,] side net
        set y [dict get $ty $key]
        if {[is_local $net]} {
            hwire m1 [expr {$from($key) - 0.13}] [expr {$to($key) + 0.13}] $y 0.26
            continue
        }
        set xt [trunk $net]
        hwire m2 [expr {$from($key) - 0.13}] [expr {$xt + 0.15}] $y 0.26
        via 2 $xt $y
        reach_trunk $net $y
    }
    return [expr {$yc + $top}]
}

foreach {row segs} $buffer_rows {
    foreach seg $segs { make_segment $seg }
}
make_segment $sense_segment

# The sense resistors stand between the rows and the channel, so that their
# output tracks stay short. Their end tracks run below every row. The joints
# at their top are metal1, so rows may rise past them; a track to the channel
# up there would stop the rows below it.
lassign [dict get $segment($sense_segment) box] x1 y1 x2 y2
set xrows [expr {$xchannel - 1.0 - ($x2 - $x1) - $segment_gap}]

set ybase -36.6
foreach {row segs} $buffer_rows {
    set ytop [draw_row $segs $ybase $xrows]
    puts "row $row: $ybase to $ytop"
    set ybase [expr {$ytop + 0.6}]
}

set ytop [draw_row [list $sense_segment] -41.2 [expr {$xchannel - 1.0}]]
puts "sense resistors: -41.2 to $ytop, rows up to $ybase"
set crossing [lsearch -all -inline -not -glob [dict get [row_tracks [list $sense_segment]] above] *.*]
if {[llength $crossing] && $ybase > $ytop - 2.0} { error "the buffer rows reach the sense resistor track" }

# outputs onto the write bus over the trunks on metal4
foreach {net y} [list outp $ywbp outn $ywbn] {
    reach_trunk $net $y
    stack [trunk $net] $y 3 4
    hwire m4 [trunk $net] [expr {$xw0 + 0.25}] $y 0.4
    via 3 [expr {$xw0 + 0.25}] $y
}

# supplies strap across to the array's trunks on metal5
foreach {net xa y} [list vss $xvss 5.0 vdd $xvdd 35.0 vcm $xvcm 45.0] {
    reach_trunk $net $y
    stack [trunk $net] $y 3 5
    hwire m5 [expr {[trunk $net] - 0.8}] [expr {$xa + 0.8}] $y 1.6
    via 4 $xa $y
}

# trunks
foreach net [array names trunk_span] {
    lassign $trunk_span($net) lo hi
    set width [expr {$net in $wide_trunks ? 0.6 : 0.3}]
    set mid [expr {($lo + $hi) / 2.0}]
    vwire m3 [trunk $net] [expr {min($lo - 0.2, $mid - 0.5)}] [expr {max($hi + 0.2, $mid + 0.5)}] $width
}
foreach net {inp inn ibw fast} {
    lassign $trunk_span($net) lo hi
    label_on $net m3 [trunk $net] $hi
}
foreach net {outp outn} {
    lassign $trunk_span($net) lo hi
    puts "$net run: [expr {$hi - $lo + $xw0 - [trunk $net]}] um of trunk and link"
}

# ports

label_on rop m3 [expr {$xr1 - 0.3}] $yrop
label_on ron m3 [expr {$xr1 - 0.3}] $yron
label_on rip m3 [expr {$xr1 - 0.3}] $yrip
label_on rin m3 [expr {$xr1 - 0.3}] $yrin
label_on vcm m4 $xvcm 20.0
label_on vdd m4 $xvdd 20.0
label_on vss m4 $xvss 10.0
foreach {name layer x y} [list wbp m3 [expr {$xw0 + 1.0}] $ywbp wbn m3 [expr {$xw0 + 1.0}] $ywbn] {
    at $x $y $x $y
    label $name c $layer
}
# inner nets named as the flattened schematic has them, for the testbench probes
for {set k 0} {$k < 16} {incr k} {
    set x [expr {28 * $k}]
    foreach {side layer dx y} {ap m2 7 5.0 an m2 -7 5.0 bp m5 -4 40.0 bn m5 -10 40.0} {
        at [expr {$x + $dx}] $y [expr {$x + $dx}] $y
        label x${k}_$side c $layer
    }
}
foreach net {gp gn ocm vbp} {
    lassign $trunk_span($net) lo hi
    at [trunk $net] $lo [trunk $net] $lo
    label xwrite_$net c m3
}

# output

select top cell
cd $out
writeall force
gds write bonsam_core.gds

# Own extraction with the parallel fingers of a device merged into one
# instance (Magic's merge). Magic keeps the junction areas of one finger, or
# of a whole node, on the merged device, so each one gets the areas and
# perimeters of its fingers from an unmerged pass, divided by the count. The
# count is written as mult and m like the schematic's, because the kit scales
# mismatch by mult. Dummies with every terminal on one net are left out.
# The input pair's dummies have their body on vss, so they stay in and load
# the tail with their junctions, although LVS drops them.
flatten bonsam_core_flat
load bonsam_core_flat
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o bonsam_core.fingers.spice
ext2spice merge conservative
ext2spice -o bonsam_core.merged.spice

proc read_lines {name} {
    set file [open $name]
    set lines [split [read $file] \n]
    close $file
    file delete $name
    return $lines
}

proc split_device {line} {
    if {![regexp {^(X\S+) (.*) (sky130_fd_pr__\S+) (.*)$} $line -> name nets model values]} { return {} }
    set parameters [dict create]
    foreach item $values {
        lassign [split $item =] key value
        dict set parameters $key $value
    }
    return [list $name $nets $model $parameters]
}

proc finger_key {nets model parameters} {
    lassign $nets d g s b
    return [list $model [dict get $parameters w] [dict get $parameters l] $g $b [lsort [list $d $s]]]
}

array set junction {}
foreach line [read_lines bonsam_core.fingers.spice] {
    set device [split_device $line]
    if {$device eq "" || ![string match *fet* [lindex $device 2]]} { continue }
    lassign $device name nets model parameters
    set key [finger_key $nets $model $parameters]
    foreach {net area perimeter} [list [lindex $nets 0] ad pd [lindex $nets 2] as ps] {
        foreach what [list $area $perimeter] {
            set slot $key,$net,[string index $what 0]
            if {![info exists junction($slot)]} { set junction($slot) 0.0 }
            set junction($slot) [expr {$junction($slot) + [dict get $parameters $what]}]
        }
    }
}

# Magic writes the wiring capacitors in another order, and each one's two
# nets either way round, from one run to the next. They are written here with
# their two nets in order, sorted by the second net and then the first, so
# that every build of the same layout gives the same netlist and the same
# simulation.
set file [open bonsam_core.spice w]
set wiring {}
foreach line [read_lines bonsam_core.merged.spice] {
    if {[regexp {^C\S+ (\S+) (\S+) (.+)$} $line -> a b value]} {
        lappend wiring [list {*}[lsort [list $a $b]] $value]
        continue
    }
    if {[string match .ends* $line]} {
        set index 0
        foreach capacitor [lsort -index 1 [lsort -index 0 $wiring]] {
            lassign $capacitor a b value
            puts $file "C$index $a $b $value"
            incr index
        }
    }
    set device [split_device $line]
    if {$device ne ""} {
        lassign $device name nets model parameters
        if {[llength [lsort -unique $nets]] == 1} { continue }
        if {[dict exists $parameters M]} {
            set count [dict get $parameters M]
            dict unset parameters M
            set key [finger_key $nets $model $parameters]
            lassign $nets d g s
            set share [expr {$d eq $s ? 2.0 * $count : double($count)}]
            foreach {net area perimeter} [list $d ad pd $s as ps] {
                dict set parameters $area [format %.6g [expr {$junction($key,$net,a) / $share}]]
                dict set parameters $perimeter [format %.6g [expr {$junction($key,$net,p) / $share}]]
            }
            dict set parameters mult $count
            dict set parameters m $count
        }
        set values {}
        dict for {key value} $parameters { lappend values $key=$value }
        set line "$name $nets $model [join $values]"
    }
    puts $file [string map {bonsam_core_flat bonsam_core} $line]
}
close $file
file delete bonsam_core_flat.ext
quit -noprompt
