# ----------------------------------------------------------------------------
# caytune_prescaler.tcl   Magic layout of the divide-by-8 prescaler
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/caytune_prescaler.tcl
# Run from the project's root by scripts/layout.sh, after `make netlist`.
#
# The three caytune_tspc stages are stacked from the bottom and drawn alike.
# Each is drawn like a standard cell, NMOS under PMOS in columns that share a
# gate net. Gates meet on Metal1 in the channel between the rows, and drains
# go outwards to Metal3 tracks that Metal4 links join over the devices. Sizes
# come from the netlisted stage, and the column table is checked against it.

set root [pwd]
set xs   $root/build/xschem

source $root/layout/draw.tcl
set TOP caytune_prescaler

# ----------------------------------------------------------------------------
# Stage plan
# ----------------------------------------------------------------------------
# columns, left to right, each a gate net and {device left-net right-net} of
# its PMOS and its NMOS. Series pairs sit side by side with the shared node
# between them.
set COLUMNS {
    {en     {M1  vdd    enb}    {M2  vss    enb}}
    {enb    {M6  vdd    stack2} {M8  vss    stage2}}
    {clk    {M7  stack2 stage2} {M10 vss    stack3}}
    {stage1 {}                  {M9  stack3 stage2}}
    {stage2 {M11 vdd    qb}     {M12 qb     stack4}}
    {clk    {M4  stage1 stack1} {M13 stack4 vss}}
    {qb     {M3  stack1 vdd}    {M5  stage1 vss}}
    {qb     {M14 vdd    q}      {M15 vss    q}}
}
set PITCH 1.6
# Metal4 links from the NMOS drains to the PMOS drains, x in pitches from
# the first column (clk rises from the stage's foot to its channel track)
set LINKS [dict create enb 0.5 stage2 2.5 qb 4.4 stage1 5.0 q 7.5]
set CLKX  5.5
# channel tracks over the NMOS gates, from the bottom
set TRACK [dict create en 0 enb 0 clk 0 stage2 1 qb 1 stage1 2]
set NTRACK 3
set TRACKP 0.8
# shared trunks left of the first column
set SHARED [dict create en -1.0 vss -1.5 vdd -2.0]

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
file mkdir $root/build/layout/caytune_prescaler
cd $root/build/layout/caytune_prescaler
foreach f [glob -nocomplain *.mag *.gds] {file delete $f}
load caytune_prescaler
snap internal

# every device of the stage: name -> {nets model size}, checked against the plan
set STAGE [dict create]
foreach dv [devices caytune_tspc] {
    lassign $dv name nets model size
    dict set STAGE $name [list $nets $model $size]
}
set planned {}
foreach col $COLUMNS {
    lassign $col gate pdev ndev
    foreach dev [list $pdev $ndev] {
        if {$dev eq {}} continue
        lassign $dev name left right
        if {![dict exists $STAGE $name]} {error "caytune_tspc has no $name"}
        lassign [dict get $STAGE $name] nets
        lassign $nets d g s b
        if {$g ne $gate || [lsort [list $d $s]] ne [lsort [list $left $right]]} {
            error "$name is $nets in caytune_tspc, not gate $gate between $left and $right"
        }
        lappend planned $name
    }
}
if {[llength $planned] != [dict size $STAGE]} {error "the column table leaves out a device of caytune_tspc"}

# generator parameters: PMOS gate contacts at the bottom, so that both rows
# meet in the channel
proc params {name} {
    global STAGE
    lassign [dict get $STAGE $name] nets model size
    set type [string range $model end-3 end]
    lassign [mos $type $size] kind p
    if {$type eq "pmos" && [lindex $size 0] >= 1.0} {
        dict set p botc 1
        dict set p topc 0
    }
    return [list $kind $p $type [lindex $size 0]]
}

# heights below (NMOS) and above (PMOS) the gate contacts, from the widest device
set DOWN 0.0
set UP   0.0
foreach col $COLUMNS {
    lassign $col gate pdev ndev
    foreach dev [list $pdev $ndev] {
        if {$dev eq {}} continue
        lassign [params [lindex $dev 0]] kind p type w
        lassign [devheight $kind $p] h
        if {$type eq "nmos"} {
            set DOWN [expr {max($DOWN, $w >= 1.0 ? $h - 0.15 : $h / 2.0 + $w / 2.0 + 0.6)}]
        } else {
            set UP [expr {max($UP, $w >= 1.0 ? $h - 0.15 : $h / 2.0 + $w / 2.0 + 0.6)}]
        }
    }
}

# stage heights from its foot
set YVSS  0.4
set YA    1.2
set YGN   [expr {$YA + 0.6 + $DOWN}]
set YT0   [expr {$YGN + 0.7}]
set YGP   [expr {$YT0 + ($NTRACK - 1) * $TRACKP + 0.7}]
set YC    [expr {$YGP + $UP + 0.6}]
set YVDD  [expr {$YC + 0.8}]
set HSTAGE [expr {$YVDD + 0.75 + 1.0}]

# ----------------------------------------------------------------------------
# One stage: devices, drains, stack nodes, gates, tracks and links
# ----------------------------------------------------------------------------
# mos draws a narrow device without gate contacts, so it gets a poly contact
# of its own beyond the gate's end (dir 1 above the device, -1 below)
proc gatecontact {d w l dir} {
    lassign [dict get $d stripes] s0 s1
    set x [expr {($s0 + $s1) / 2.0}]
    set sy [dict get $d sy]
    set y [expr {$sy + $dir * ($w / 2.0 + 0.6)}]
    rect poly [expr {$x - $l / 2.0}] [expr {$sy + $dir * ($w / 2.0 + 0.1)}] [expr {$x + $l / 2.0}] $y
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    return [list $x $y]
}

proc stage {y0 x0 clkfoot} {
    global COLUMNS PITCH LINKS CLKX TRACK TRACKP SHARED
    global YVSS YA YGN YT0 YGP YC YVDD
    set yvss [expr {$y0 + $YVSS}]; set ya [expr {$y0 + $YA}]
    set ygn [expr {$y0 + $YGN}];   set ygp [expr {$y0 + $YGP}]
    set yc [expr {$y0 + $YC}];     set yvdd [expr {$y0 + $YVDD}]
    array set low {}; array set high {}; array set mid {}; array set stack {}
    set xmin 1e9; set xmax -1e9; set pmin 1e9; set pmax -1e9

    # devices, column by column
    set k 0
    foreach col $COLUMNS {
        lassign $col gate pdev ndev
        set xg [expr {$x0 + $k * $PITCH}]
        set pads {}
        foreach dev [list $ndev $pdev] {
            if {$dev eq {}} continue
            lassign $dev name left right
            lassign [params $name] kind p type w
            lassign [devheight $kind $p] h wd
            if {$type eq "nmos"} {
                set yll [expr {$w >= 1.0 ? $ygn - $h + 0.15 : $ygn - $h / 2.0 - $w / 2.0 - 0.6}]
            } else {
                set yll [expr {$w >= 1.0 ? $ygp - 0.15 : $ygp - $h / 2.0 + $w / 2.0 + 0.6}]
            }
            set d [device $kind $p [expr {$xg - $wd / 2.0}] $yll]
            lassign [dict get $d bbox] bx1 by1 bx2 by2
            set xmin [expr {min($xmin, $bx1)}]; set xmax [expr {max($xmax, $bx2)}]
            if {$type eq "pmos"} {set pmin [expr {min($pmin, $bx1)}]; set pmax [expr {max($pmax, $bx2)}]}
            if {$w < 1.0} {
                lassign [gatecontact $d $w [dict get $p l] [expr {$type eq "nmos" ? 1 : -1}]] gx gy
            } else {
                set gx [dict get $d gx]; set gy [dict get $d gy]
            }
            if {abs($gx - $xg) > 0.01 || abs($gy - ($type eq "nmos" ? $ygn : $ygp)) > 0.01} {
                error "$name: gate contact at ($gx, $gy), not on its column"
            }
            lappend pads $gy

            # source and drain stripes: rails and drains outwards, stack
            # nodes kept for their strap
            set sy [dict get $d sy]
            set far [expr {$type eq "nmos" ? $by1 - 0.45 : $by2 + 0.45}]
            foreach sx [dict get $d stripes] net [list $left $right] {
                if {$net eq "vss"} {
                    vwire metal1 $sx $sy $yvss 0.26
                } elseif {$net eq "vdd"} {
                    vwire metal1 $sx $sy $yvdd 0.26
                } elseif {[string match stack* $net]} {
                    lappend stack($net) $sx
                } else {
                    set yt [expr {$type eq "nmos" ? $ya : $yc}]
                    drop3 $sx $sy $far $yt [expr {$w < 1.0}]
                    if {$type eq "nmos"} {lappend low($net) $sx} else {lappend high($net) $sx}
                }
            }
            # series node: a Metal1 strap between the two stripes, near the gate
            foreach net [list $left $right] {
                if {[string match stack* $net] && [llength $stack($net)] == 2} {
                    set yj [expr {$type eq "nmos" ? $ygn - 0.55 : $ygp + 0.55}]
                    hwire metal1 $yj {*}$stack($net) 0.2
                }
            }
        }

        # the column's gate: Metal1 from the NMOS contact to the PMOS contact
        # (or to its track), a via stack where its track crosses
        set top [tcl::mathfunc::max {*}$pads]
        if {[dict exists $TRACK $gate]} {
            set yt [expr {$y0 + $YT0 + [dict get $TRACK $gate] * $TRACKP}]
            set top [expr {max($top, $yt)}]
            via 1 $xg $yt 0.3 0.5
            via 2 $xg $yt 0.3 0.5
            lappend mid($gate) $xg
        }
        vwire metal1 $xg $ygn $top 0.2
        incr k
    }

    # drain tracks under the NMOS and over the PMOS, channel tracks, links
    set linkx {}
    foreach {net at} $LINKS {dict set linkx $net [expr {$x0 + $at * $PITCH}]}
    foreach {net at} $SHARED {dict set linkx $net [expr {$x0 + $at * $PITCH}]}
    dict set linkx clk [expr {$x0 + $CLKX * $PITCH}]
    foreach {net xl} $linkx {
        set ymid [expr {$y0 + $YT0 + ([dict exists $TRACK $net] ? [dict get $TRACK $net] : 0) * $TRACKP}]
        foreach arr {low high mid} y [list $ya $yc $ymid] {
            if {![info exists ${arr}($net)]} continue
            set pts [set ${arr}($net)]
            hwire metal3 $y [expr {min($xl, [tcl::mathfunc::min {*}$pts])}] [expr {max($xl, [tcl::mathfunc::max {*}$pts])}] 0.3
            via 3 $xl $y 0.4 0.4
        }
    }
    foreach {net at} $LINKS {
        set xl [dict get $linkx $net]
        set ytop [expr {$net eq "q" ? $y0 + $::HSTAGE - 0.5 : $yc}]
        vwire metal4 $xl $ya $ytop 0.3
    }
    # the clock rises from the foot, where the previous stage or the port
    # meets it
    set yclk [expr {$y0 + $YT0 + [dict get $TRACK clk] * $TRACKP}]
    vwire metal4 [dict get $linkx clk] $clkfoot $yclk 0.3

    # rails: substrate tie under the NMOS, n-well tie over the PMOS
    set x1 [expr {$xmin - 0.3}]; set x2 [expr {$xmax + 0.3}]
    rect psd $x1 [expr {$yvss - 0.25}] $x2 [expr {$yvss + 0.25}]
    rect psc [expr {$x1 + 0.1}] [expr {$yvss - 0.1}] [expr {$x2 - 0.1}] [expr {$yvss + 0.1}]
    hwire metal1 $yvss [dict get $linkx vss] $x2 0.4
    stack [dict get $linkx vss] $yvss 1 4
    set p1 [expr {$pmin - 0.3}]; set p2 [expr {$pmax + 0.3}]
    rect nwell [expr {$p1 - 0.6}] [expr {$ygp - 0.4}] [expr {$p2 + 0.6}] [expr {$yvdd + 0.75}]
    rect nsd $p1 [expr {$yvdd - 0.25}] $p2 [expr {$yvdd + 0.25}]
    rect nsc [expr {$p1 + 0.1}] [expr {$yvdd - 0.1}] [expr {$p2 - 0.1}] [expr {$yvdd + 0.1}]
    hwire metal1 $yvdd [dict get $linkx vdd] $p2 0.4
    stack [dict get $linkx vdd] $yvdd 1 4
    return $linkx
}

# ----------------------------------------------------------------------------
# Three stages, the q of each to the clock of the next by a Metal4 jog
# ----------------------------------------------------------------------------
set NSTAGE 3
set X0     0.0
set Y0     0.5
set YBOT   0.0
set foot $YBOT
for {set s 1} {$s <= $NSTAGE} {incr s} {
    set y0 [expr {$Y0 + ($s - 1) * $HSTAGE}]
    set linkx [stage $y0 $X0 $foot]
    set foot [expr {$y0 + $HSTAGE - 0.5}]
    if {$s < $NSTAGE} {
        hwire metal4 $foot [dict get $linkx q] [dict get $linkx clk] 0.3
    }
}
set YTOP $foot

# shared trunks over the whole height
set ends [dict create en [expr {$Y0 + ($NSTAGE - 1) * $HSTAGE + $YT0}] \
                      vss [expr {$Y0 + ($NSTAGE - 1) * $HSTAGE + $YVSS}] \
                      vdd [expr {$Y0 + ($NSTAGE - 1) * $HSTAGE + $YVDD}]]
foreach {net at} $SHARED {
    set x [expr {$X0 + $at * $PITCH}]
    vwire metal4 $x $YBOT [dict get $ends $net] 0.3
    portlabel $net metal4 $x $YBOT
}
portlabel clk  metal4 [expr {$X0 + $CLKX * $PITCH}] $YBOT
portlabel div8 metal4 [expr {$X0 + [dict get $LINKS q] * $PITCH}] $YTOP

select top cell
puts "caytune_prescaler: [box values]"
writeall force
gds write caytune_prescaler.gds
quit -noprompt
