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

proc label_on {name layer x y} {
    at $x $y $x $y
    label $name c $layer
    port make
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

# ports

label_on wbp m3 [expr {$xw0 + 0.3}] $ywbp
label_on wbn m3 [expr {$xw0 + 0.3}] $ywbn
label_on rop m3 [expr {$xr1 - 0.3}] $yrop
label_on ron m3 [expr {$xr1 - 0.3}] $yron
label_on rip m3 [expr {$xr1 - 0.3}] $yrip
label_on rin m3 [expr {$xr1 - 0.3}] $yrin
label_on vcm m4 $xvcm 20.0
label_on vdd m4 $xvdd 20.0
label_on vss m4 $xvss 10.0
foreach {name layer x y} {x0_ap m2 7 5.0 x0_an m2 -7 5.0 x0_bp m5 -4 40.0 x0_bn m5 -10 40.0} {
    at $x $y $x $y
    label $name c $layer
}

# output

select top cell
cd $out
writeall force
gds write bonsam_core.gds
quit -noprompt
