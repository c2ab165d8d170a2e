# ----------------------------------------------------------------------------
# draw.tcl   Magic drawing procedures shared by the layout scripts
# ----------------------------------------------------------------------------
# Sourced by each block's script after it sets root, xs (the netlisted cells)
# and TOP (its top cell). Sizes come from the netlisted cells; devices come
# from the kit's generators; rows join each net on a Metal3 bus to a Metal4
# trunk at x = dict get TRUNK net, which the block's script chooses.

# ----------------------------------------------------------------------------
# Sizes read from the netlisted cells: w per finger, l, fingers
# ----------------------------------------------------------------------------
proc netsize {cell dev} {
    global xs
    set f [open $xs/$cell.spice]; set text [read $f]; close $f
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "X$dev"} continue
        set p [dict create ng 1 m 1]
        foreach tok $line {
            if {[regexp {^(w|l|ng|m)=([0-9.eE+-]+)(u?)$} $tok -> k v u]} {
                if {$u eq "u"} {set v [expr {$v * 1e-6}]}
                dict set p $k $v
            }
        }
        set ng [dict get $p ng]
        return [list [expr {[dict get $p w] * 1e6 / $ng}] [expr {[dict get $p l] * 1e6}] $ng]
    }
    error "netsize: no X$dev in $cell.spice"
}
proc capsize {cell dev} {
    global xs
    set f [open $xs/$cell.spice]; set text [read $f]; close $f
    foreach line [split $text \n] {
        if {![string match "X$dev*" [lindex $line 0]]} continue
        regexp {w=([0-9.eE+-]+)} $line -> w
        regexp {l=([0-9.eE+-]+)} $line -> l
        return [list [expr {$w * 1e6}] [expr {$l * 1e6}]]
    }
    error "capsize: no X$dev in $cell.spice"
}

# every device of a cell: name {d g s b} model {w_finger l ng}
proc devices {cell} {
    global xs
    set f [open $xs/$cell.spice]; set text [read $f]; close $f
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s} $line -> n d g s b model]} continue
        lappend out [list $n [list $d $g $s $b] $model [netsize $cell $n]]
    }
    return $out
}

# ----------------------------------------------------------------------------
# Drawing helpers (microns)
# ----------------------------------------------------------------------------
proc g {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# a via square of side s at (x, y) with pads of the two metals
array set VIA {1 {via1 metal1 metal2} 2 {via2 metal2 metal3} 3 {via3 metal3 metal4}
               4 {via4 metal4 metal5} 5 {via5 metal5 metal6}}
proc via {n x y {pw 0.3} {ph 0.3}} {
    # cut of the kit's size (Magic draws 0.2 for a 0.19 um cut), metal pads pw x ph
    global VIA
    set x [g $x]; set y [g $y]
    lassign $VIA($n) cut lo hi
    if {$n == 5} {set s 0.9; set pw 1.9; set ph 1.9} else {set s 0.2}
    set h [expr {$s / 2.0}]
    set a [expr {$pw / 2.0}]; set b [expr {$ph / 2.0}]
    rect $lo [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect $hi [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# a stripe at (sx, sy) down to a Metal3 pad at yb; a narrow finger (no
# generator via, V1.c) goes by a Metal1 stub to ys and a via1 there
proc drop3 {sx sy ys yb narrow} {
    if {$narrow} {
        vwire metal1 $sx $sy $ys 0.2
        via 1 $sx $ys 0.26 0.3
        vwire metal2 $sx $ys $yb 0.2
    } else {
        via 1 $sx $sy 0.2 0.3
        vwire metal2 $sx $sy $yb 0.2
    }
    via 2 $sx $yb 0.2 0.3
    rect metal3 [expr {$sx - 0.15}] [expr {$yb - 0.15}] [expr {$sx + 0.15}] [expr {$yb + 0.15}]
}
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y 0.4 0.4}
}
proc hwire {layer y x1 x2 w} {
    set y [g $y]; set x1 [g $x1]; set x2 [g $x2]
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 w} {
    set x [g $x]; set y1 [g $y1]; set y2 [g $y2]
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}
proc portlabel {name layer x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Devices: place one generated device with its lower-left corner at (x, y)
# ----------------------------------------------------------------------------
set GEO [dict create]
set NINST 0
proc findlab {lab} {
    box 9999um 9999um 9999um 9999um
    findlabel $lab
    set b [box values]
    if {[lindex $b 0] > 9000} {return {}}
    return [list [lindex $b 0] [lindex $b 1]]
}
# returns a dict: bbox (absolute), stripes (x list), sy (stripe y), gx gy (gate pad),
# for rppd: r1 r2 (x y each); kind rppd90 is an rppd turned 90 degrees clockwise
proc device {kind params x y} {
    global GEO NINST
    incr NINST
    set name I$NINST
    set turn [expr {$kind eq "rppd90"}]
    if {$turn} {set kind rppd}
    box 0 0 0 0
    magic::gencell sg13g2::$kind $name {*}$params
    select cell $name
    if {$turn} {rotate 90}
    set bb [box values]
    set mx [g [expr {$x - [lindex $bb 0]}]]; set my [g [expr {$y - [lindex $bb 1]}]]
    if {$mx >= 0} {move e ${mx}um} else {move w [g [expr {-$mx}]]um}
    if {$my >= 0} {move n ${my}um} else {move s [g [expr {-$my}]]um}
    select cell $name
    set bb [box values]
    set cd [instance list celldef $name]
    load $cd
    select top cell
    set cb [box values]
    set dx [expr {[lindex $bb 0] - [lindex $cb 0]}]
    set dy [expr {[lindex $bb 1] - [lindex $cb 1]}]
    set d [dict create name $name bbox $bb kind $kind]
    if {$kind eq "rppd"} {
        foreach r {r1 r2} lab {R1 R2} {
            lassign [findlab $lab] ax ay
            if {$turn} {
                set at [list [expr {[lindex $bb 0] + $ay - [lindex $cb 1]}] [expr {[lindex $bb 1] + [lindex $cb 2] - $ax}]]
            } else {
                set at [list [expr {$ax + $dx}] [expr {$ay + $dy}]]
            }
            dict set d $r $at
        }
    } elseif {$kind eq "cap_cmim"} {
    } else {
        set nf [dict get $params nf]
        if {$nf == 1} {
            lassign [findlab D] x0 sy; lassign [findlab S] x1 -
        } else {
            lassign [findlab D0] x0 sy; lassign [findlab S1] x1 -
        }
        set p [expr {$x1 - $x0}]
        set st {}
        for {set k 0} {$k <= $nf} {incr k} {lappend st [expr {$x0 + $k * $p + $dx}]}
        dict set d stripes $st
        dict set d sy [expr {$sy + $dy}]
        lassign [findlab G] gx gy
        if {$gx eq ""} {lassign [findlab G0] gx gy}
        if {$gx eq ""} {
            set gx [expr {$x0 + $p / 2.0}]; set gy 9999
        }
        dict set d gx [expr {$gx + $dx}]
        dict set d gy [expr {$gy + $dy}]
    }
    global TOP
    load $TOP
    return $d
}
proc mos {type size} {
    lassign $size w l nf
    # no generator vias on the contacts: a finger's Metal2 would run its whole
    # length beside the next one's, which couples a switch's two sides; the
    # rows put one via where they reach a finger
    set p [list w [g $w] l [g $l] nf $nf m 1 botc 0 guard 0 viagate 0 viasrc 0 viadrn 0]
    if {$nf > 1} {lappend p conn_gates 1}
    # narrow fingers: no generator vias on the contacts (they break V1.c); the
    # rows reach them through a Metal1 stub instead
    # and no generator gate contacts either: the row draws them over the device
    if {$w < 1.0} {lappend p topc 0 conn_gates 0}
    return [list sg13_lv_$type $p]
}
# ----------------------------------------------------------------------------
# Rows. A row is a list of items {type size gate {stripe nets} x}; the row is
# placed with its stripe centre at y; buses are drawn under and over it.
# ----------------------------------------------------------------------------
set BUSW   0.3       ;# Metal3 bus width
set BUSP   0.8       ;# bus pitch
set TRUNK  [dict create]   ;# net -> x of its Metal4 trunk
set TRUNKY [dict create]   ;# net -> list of y where buses join it
set SPINE  [dict create]   ;# outp / outn -> x of the TopMetal1 spine
set SPINEY [dict create]
set ROWTOP 0.0

proc join_net {net y xlist} {
    # a Metal3 bus at y over the points xlist, out to its trunk (or spine)
    global TRUNK TRUNKY SPINE SPINEY BUSW
    set xa [tcl::mathfunc::min {*}$xlist]; set xb [tcl::mathfunc::max {*}$xlist]
    if {[dict exists $SPINE $net]} {
        set x [dict get $SPINE $net]
        hwire metal3 $y [expr {min($xa, $x)}] [expr {max($xb, $x)}] $BUSW
        stack $x $y 3 6
        dict lappend SPINEY $net $y
    } else {
        global XL
        if {![dict exists $TRUNK $net]} {
            dict set TRUNK $net [expr {-$XL - 4.0 - [dict size $TRUNK] * 1.0}]
        }
        set x [dict get $TRUNK $net]
        hwire metal3 $y [expr {min($xa, $x)}] [expr {max($xb, $x)}] $BUSW
        via 3 $x $y 0.4 0.4
        dict lappend TRUNKY $net $y
    }
}

# items: list of {kind params gatenet stripenets x}; nwell 1 for PMOS rows
proc row {items nwell {sdorder {}} {gorder {}}} {
    global ROWTOP BUSP BUSW TRUNK
    # heights first, to find the stripe centre
    set hmax 0.0
    foreach it $items {
        lassign $it kind params
        lassign [devheight $kind $params] hh
        set hmax [expr {max($hmax, $hh)}]
    }
    # S/D nets and gate nets of the row
    set sdn {}; set gn {}
    foreach it $items {
        lassign $it kind params gnet snets
        foreach n $snets {if {[lsearch $sdn $n] < 0} {lappend sdn $n}}
        foreach n $gnet {if {[lsearch $gn $n] < 0} {lappend gn $n}}
    }
    # an order given for the buses (a quiet net between outp and outn)
    if {$sdorder ne {}} {
        if {[lsort $sdorder] ne [lsort $sdn]} {error "row: S/D order $sdorder is not $sdn"}
        set sdn $sdorder
    }
    if {$gorder ne {}} {
        if {[lsort $gorder] ne [lsort $gn]} {error "row: gate order $gorder is not $gn"}
        set gn $gorder
    }
    # strap mode: every device a MOS of one finger width, wide enough to carry
    # one Metal3 strap a S/D net over its fingers (no drops beside the fingers,
    # which would couple the nets, such as a switch's two sides)
    set ns [llength $sdn]
    set ws {}
    foreach it $items {
        lassign $it kind params
        if {[string match rppd* $kind]} {set ws {}; break}
        if {[lsearch $ws [dict get $params w]] < 0} {lappend ws [dict get $params w]}
    }
    set strap [expr {[llength $ws] == 1 && [lindex $ws 0] >= 1.5 && $ns * 0.6 <= [lindex $ws 0] - 0.3}]
    set ybus0 [expr {$ROWTOP + 1.0}]
    if {$strap} {
        set yc [expr {$ROWTOP + 1.0 + $hmax / 2.0}]
    } else {
        set yc [expr {$ybus0 + ($ns - 1) * $BUSP + 1.6 + $hmax / 2.0}]
    }
    # place
    set devs {}
    foreach it $items {
        lassign $it kind params gnet snets x
        lassign [devheight $kind $params] hh ww
        lappend devs [device $kind $params $x [expr {$yc - $hh / 2.0}]]
    }
    # buses under the row (one a S/D net), in sdn order from the bottom
    set i 0
    if {$strap} {
        set sy0 [dict get [lindex $devs 0] sy]
        # spread over the finger, as far apart as it allows
        set span [expr {[lindex $ws 0] - 0.8}]
        set step [expr {$ns > 1 ? $span / ($ns - 1) : 0.0}]
        foreach n $sdn {set ysd($n) [expr {$sy0 + ($i - ($ns - 1) / 2.0) * $step}]; incr i}
    } else {
        foreach n $sdn {set ysd($n) [expr {$ybus0 + $i * $BUSP}]; incr i}
    }
    set ytop -1e9; set xmin 1e9; set xmax -1e9; set ybot 1e9
    foreach d $devs {
        lassign [dict get $d bbox] a b c e
        set ytop [expr {max($ytop, $e)}]; set ybot [expr {min($ybot, $b)}]
        set xmin [expr {min($xmin, $a)}]; set xmax [expr {max($xmax, $c)}]
    }
    # tap strip over the row
    set ytap [expr {$ytop + 1.3}]
    # gate buses over the tap strip
    set i 0
    foreach n $gn {set yg($n) [expr {$ytap + 1.0 + $i * $BUSP}]; incr i}
    # drops and risers; xs(net) collects where each bus is reached
    array set xs {}
    set k 0
    foreach it $items d $devs {
        lassign $it kind params gnet snets
        set wfin [dict get $params w]
        if {[string match rppd* $kind]} {
            lassign [dict get $d r1] x1 y1; lassign [dict get $d r2] x2 y2
            lappend xs($gnet) $x1
            lappend xs([lindex $snets 0]) $x2
            vwire metal2 $x1 $y1 $yg($gnet) 0.2
            via 2 $x1 $yg($gnet) 0.2 0.3
            vwire metal2 $x2 $y2 $ysd([lindex $snets 0]) 0.2
            via 2 $x2 $ysd([lindex $snets 0]) 0.2 0.3
            continue
        }
        set sy [dict get $d sy]
        foreach sx [dict get $d stripes] n $snets {
            set yb $ysd($n)
            lappend xs($n) $sx
            if {$strap} {
                # vias on the finger's Metal1, under the strap
                via 1 $sx $yb 0.2 0.3
                # Metal2 pad of the area rule, kept off the gate contacts above
                set pt [expr {min($yb + 0.375, $sy + $wfin / 2.0 - 0.25)}]
                rect metal2 [expr {$sx - 0.1}] [expr {$pt - 0.75}] [expr {$sx + 0.1}] $pt
                via 2 $sx $yb 0.2 0.3
                rect metal3 [expr {$sx - 0.15}] [expr {$yb - 0.15}] [expr {$sx + 0.15}] [expr {$yb + 0.15}]
                continue
            }
            drop3 $sx $sy [expr {$ybot - 0.45}] $yb [expr {$wfin < 1.0}]
        }
        set gx [dict get $d gx]; set gy [dict get $d gy]
        # a via on every finger's gate contact (the generator's is left out),
        # joined by a Metal2 bar over the device, then up to the gate bus
        set st [dict get $d stripes]
        set nfg [expr {[llength $st] - 1}]
        set pitch [expr {([lindex $st end] - [lindex $st 0]) / $nfg}]
        if {$wfin < 1.0} {
            # narrow fingers: poly carried up from the gate to a contact of our own
            set gx [expr {([lindex $st 0] + [lindex $st 1]) / 2.0}]
            set gy [expr {$sy + $wfin / 2.0 + 0.6}]
            set lg [dict get $params l]
            for {set f 0} {$f < $nfg} {incr f} {
                set xf [expr {$gx + $f * $pitch}]
                rect poly [expr {$xf - $lg / 2.0}] [expr {$sy + $wfin / 2.0 + 0.1}] [expr {$xf + $lg / 2.0}] $gy
                rect poly [expr {$xf - 0.15}] [expr {$gy - 0.15}] [expr {$xf + 0.15}] [expr {$gy + 0.15}]
                rect polycont [expr {$xf - 0.08}] [expr {$gy - 0.08}] [expr {$xf + 0.08}] [expr {$gy + 0.08}]
            }
            set gy [expr {$gy - 0.1}]
        }
        set ybar [expr {$gy + 0.75}]
        for {set f 0} {$f < $nfg} {incr f} {
            set xf [expr {$gx + $f * $pitch}]
            rect metal1 [expr {$xf - 0.15}] [expr {$gy - 0.1}] [expr {$xf + 0.15}] [expr {$gy + 0.35}]
            rect via1 [expr {$xf - 0.1}] [expr {$gy + 0.1}] [expr {$xf + 0.1}] [expr {$gy + 0.3}]
            rect metal2 [expr {$xf - 0.1}] [expr {$gy + 0.05}] [expr {$xf + 0.1}] [expr {$ybar + 0.1}]
        }
        hwire metal2 $ybar $gx [expr {$gx + ($nfg - 1) * $pitch}] 0.2
        lappend xs($gnet) $gx
        vwire metal2 $gx $ybar $yg($gnet) 0.2
        via 2 $gx $yg($gnet) 0.2 0.3
        rect metal3 [expr {$gx - 0.15}] [expr {$yg($gnet) - 0.15}] [expr {$gx + 0.15}] [expr {$yg($gnet) + 0.15}]
    }
    # buses, each to its trunk
    # each bus spans only the devices on its net, out to its trunk
    foreach n $sdn {
        join_net $n $ysd($n) $xs($n)
    }
    foreach n $gn {
        join_net $n $yg($n) $xs($n)
    }
    # tap strip: substrate tie (vss) or n-well tie (vdd), Metal1 to the trunk
    set x1 [expr {$xmin - 0.3}]; set x2 [expr {$xmax + 0.3}]
    if {$nwell} {
        rect nwell [expr {$x1 - 0.6}] [expr {$ybot - 0.4}] [expr {$x2 + 0.6}] [expr {$ytap + 0.75}]
        rect nsd $x1 [expr {$ytap - 0.25}] $x2 [expr {$ytap + 0.25}]
        rect nsc [expr {$x1 + 0.1}] [expr {$ytap - 0.1}] [expr {$x2 - 0.1}] [expr {$ytap + 0.1}]
        set tnet vdd
    } else {
        rect psd $x1 [expr {$ytap - 0.25}] $x2 [expr {$ytap + 0.25}]
        rect psc [expr {$x1 + 0.1}] [expr {$ytap - 0.1}] [expr {$x2 - 0.1}] [expr {$ytap + 0.1}]
        set tnet vss
    }
    rect metal1 $x1 [expr {$ytap - 0.2}] $x2 [expr {$ytap + 0.2}]
    set xt [dict get $TRUNK $tnet]
    hwire metal1 $ytap $x2 $xt 0.4
    stack $xt $ytap 1 4
    global TRUNKY
    dict lappend TRUNKY $tnet $ytap
    set ROWTOP [expr {$ytap + 1.0 + [llength $gn] * $BUSP + 1.0}]
    if {$nwell} {set ROWTOP [expr {$ROWTOP + 0.8}]}
}

set HCACHE [dict create]
proc devheight {kind params} {
    global HCACHE
    set key "$kind $params"
    if {![dict exists $HCACHE $key]} {
        box 0 0 0 0
        magic::gencell sg13g2::[string map {rppd90 rppd} $kind] probe {*}$params
        select cell probe
        set b [box values]
        delete
        set hw [list [expr {[lindex $b 3] - [lindex $b 1]}] [expr {[lindex $b 2] - [lindex $b 0]}]]
        if {$kind eq "rppd90"} {set hw [lreverse $hw]}
        dict set HCACHE $key $hw
    }
    return [dict get $HCACHE $key]
}

# lays items out left to right from x0 with a gap; returns items with x set
proc lineup {items x0 gap} {
    set out {}
    set x $x0
    foreach it $items {
        lassign $it kind params
        lassign [devheight $kind $params] hh ww
        lappend out [concat [lrange $it 0 3] [list $x]]
        set x [expr {$x + $ww + $gap}]
    }
    return $out
}
proc rowwidth {items gap} {
    set x 0
    foreach it $items {
        lassign $it kind params
        lassign [devheight $kind $params] hh ww
        set x [expr {$x + $ww + $gap}]
    }
    return [expr {$x - $gap}]
}
# centred on x = 0
proc centred {items gap} {
    return [lineup $items [expr {-[rowwidth $items $gap] / 2.0}] $gap]
}
# mirrored halves: left items placed from the centre outwards to the left
proc mirrored {left right gap centregap} {
    set wl [rowwidth $left $gap]
    set l [lineup [lreverse $left] [expr {-$centregap / 2.0 - $wl}] $gap]
    set r [lineup $right [expr {$centregap / 2.0}] $gap]
    return [concat $l $r]
}
proc stripes {nf a b} {
    # nets of nf+1 stripes alternating a, b, a, ...
    set s {}
    for {set k 0} {$k <= $nf} {incr k} {lappend s [expr {$k % 2 ? $b : $a}]}
    return $s
}
proc item {type size gate a b} {
    lassign [mos $type $size] kind p
    lassign $size w l nf
    return [list $kind $p $gate [stripes $nf $a $b]]
}
proc unit2 {type size gate ends mid} {
    # one 2-finger unit of an interdigitated device: ends, mid, ends
    lassign $size w l nf
    lassign [mos $type [list $w $l 2]] kind p
    return [list $kind $p $gate [list $ends $mid $ends]]
}
# two devices of one size as 2-finger units in ABBA order; each of a and b
# is {gate ends mid}
proc abba {type size a b} {
    set units {}
    for {set i 0} {$i < [lindex $size 2]} {incr i} {
        set pick [expr {($i % 4 == 0) || ($i % 4 == 3) ? $a : $b}]
        lappend units [unit2 $type $size {*}$pick]
    }
    return $units
}
