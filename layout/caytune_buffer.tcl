# ----------------------------------------------------------------------------
# caytune_buffer.tcl   Magic layout of the differential-to-CMOS buffer
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/caytune_buffer.tcl
# Run from the project's root, after `make netlist`, by scripts/layout.sh
# caytune_buffer. Writes caytune_buffer.mag with its device cells, and
# caytune_buffer.gds, in build/layout/caytune_buffer/. The drawing procedures
# are in layout/draw.tcl.
#
# The inp chain is drawn on the left of x = 0 and copied, flipped, to the
# right as the inn chain, so the two sides load the tank alike by
# construction: mirrored devices, wiring and input wires. Every size is read
# from the netlisted cell (the inp side's devices; the inn side's must be
# equal, or the script stops). Each side is an inverter chain laid out for
# the least wiring on the chain nodes, which set the duty at the slow corner:
# one column a stage, stage 1 outermost and the clk driver next to x = 0,
# each NMOS under its PMOS with the stage's input link and output bar in the
# gap between them, the footers under their NMOS, the clamp beside stage 1,
# the vss rail (substrate tie) below and the vdd rail (n-well tie) above. The
# feedback resistor stands in three series segments (LVS joins them) outside
# stage 1, its o1p end level with stage 1's output bar and its gp end at the
# top; the coupling cap sits over the vdd rail, its bottom plate (Metal5, the
# input) running straight up to the top edge (inp, inn), its top plate
# (TopMetal1) reaching the gp trunk beside it. The two sides face each other
# across a band of trunks on x = 0 (vss on x = 0; vdd, en and clk mirrored
# about it), which their surroundings mirror as well, so no dummy is needed
# for the two sides to match. The clkd dummy load (MNL, MPL) sits between the
# band and the inn side's cap; clk, vdd, vss and en are labelled at the
# bottom edge.

set root [pwd]
set xs   $root/build/xschem

source $root/layout/draw.tcl
set TOP caytune_buffer
set CELL caytune_buffer

# ----------------------------------------------------------------------------
# Sizes, read from the netlisted cell: w per finger, l, fingers
# ----------------------------------------------------------------------------
foreach dev {MP1 MN1 MF1 MC1 MP2 MN2 MF2 MP3 MN3 MP4 MN4 MLP MLN MFL} {
    set S($dev) [netsize $CELL ${dev}P]
    if {[netsize $CELL ${dev}N] ne $S($dev)} {
        error "caytune_buffer: ${dev}N is not the size of ${dev}P; the two sides are drawn as mirror images"
    }
}
set CC [capsize $CELL CCP]     ;# coupling MIM, w l
set RF [capsize $CELL RFP]     ;# feedback rppd, w l
if {[capsize $CELL CCN] ne $CC || [capsize $CELL RFN] ne $RF} {
    error "caytune_buffer: CCN or RFN is not the size of CCP or RFP"
}
set MPL [netsize $CELL MPL]    ;# clkd dummy load, inn side only
set MNL [netsize $CELL MNL]

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
file mkdir $root/build/layout/caytune_buffer
cd $root/build/layout/caytune_buffer
foreach f [glob -nocomplain *.mag *.gds] {file delete $f}
load caytune_buffer
snap internal

# trunks of the centre band, inp side (x < 0); the inn side mirrors them
set BAND [dict create vss 0.0 vdd -1.5 en -2.7 clk -3.7]
set SHARED {vss vdd en}
set TWIDE [dict create vss 1.0 vdd 1.0]   ;# supply trunks, the rest 0.3
# the inn side's name of each inp-side net
set MIRROR [dict create gp gn o1p o1n clk clkd vss vss vdd vdd en en]
set XIN -5.0      ;# inner edge of the inp side's device columns
set CGAP 0.8      ;# between device columns
set YB  -3.0      ;# bottom edge: trunk ends and port labels
set YMAIN 0.0     ;# bottom of the chains

# ----------------------------------------------------------------------------
# The inp side: an inverter chain, stage 1 outermost. Each stage is a column:
# its NMOS (gate contacts up) under its PMOS (turned upside down, gate
# contacts down), stages 1 and 2 with their footer under the NMOS. In the gap
# between NMOS and PMOS, a Metal2 link at the column's left joins the two
# gate bars (the stage's input), and a Metal2 bar at y = YD joins the drains
# (its output) and runs on to the next column's link. Sources reach the
# Metal1 rails by stubs (vss under the footers, vdd over the PMOS), or the
# footer's drains by Metal2 through the footer bar at y = YF.
# ----------------------------------------------------------------------------
# relative geometry of a generated MOS: width, height, stripe 0 from the left
# edge, stripe pitch, stripe centre and gate bar from the bottom edge
set GEOM [dict create]
proc geom {type size} {
    global GEOM
    set key "$type $size"
    if {![dict exists $GEOM $key]} {
        lassign [mos $type $size] kind p
        set d [device $kind $p 0 0]
        lassign [dict get $d bbox] x1 y1 x2 y2
        set st [dict get $d stripes]
        dict set GEOM $key [list [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {[lindex $st 0] - $x1}] \
            [expr {[lindex $st 1] - [lindex $st 0]}] [expr {[dict get $d sy] - $y1}] [expr {[dict get $d gy] - $y1}]]
        select cell [dict get $d name]
        delete
    }
    return [dict get $GEOM $key]
}
# places a MOS with stripe 0 at x0 and its gate bar at y = yg (flip: turned
# upside down, gate bar at the bottom); nets: one a stripe. Returns a dict:
# xs (stripe x), sy (stripe centre y), gy, ybot ytop, x1 x2, w (finger), nets
proc mosat {type size x0 yg flip nets} {
    lassign [geom $type $size] ww hh off p sy gy
    lassign $size w
    set x [expr {$x0 - $off}]
    if {$flip} {set y [expr {$yg - ($hh - $gy)}]} else {set y [expr {$yg - $gy}]}
    lassign [mos $type $size] kind params
    set d [device $kind $params $x $y]
    if {$flip} {
        select cell [dict get $d name]
        upsidedown
        select clear
        set sy [expr {$hh - $sy}]; set gy [expr {$hh - $gy}]
    }
    set xs {}
    foreach k [dict get $d stripes] {lappend xs $k}
    return [dict create xs $xs sy [expr {$y + $sy}] gy [expr {$y + $gy}] ybot $y ytop [expr {$y + $hh}] \
                x1 $x x2 [expr {$x + $ww}] w $w nets $nets gx [dict get $d gx]]
}
# column extents of a set of sizes aligned on stripe 0: left and right of x0
proc colspan {items} {
    set l 0.0; set r 0.0
    foreach it $items {
        lassign $it type size
        lassign [geom $type $size] ww hh off
        set l [expr {max($l, $off)}]; set r [expr {max($r, $ww - $off)}]
    }
    return [list $l $r]
}
# the x of the stripes of dev on net
proc on {dev net} {
    set out {}
    foreach x [dict get $dev xs] n [dict get $dev nets] {if {$n eq $net} {lappend out $x}}
    return $out
}
# Metal2 from each stripe of dev on net (a via at its centre) to y
proc drop2 {dev net y} {
    set sy [dict get $dev sy]
    foreach x [on $dev $net] {
        via 1 $x $sy 0.2 0.3
        vwire metal2 $x $sy $y 0.2
    }
    return [on $dev $net]
}
# Metal1 from each stripe of dev on net to a rail at y
proc stub1 {dev net y} {
    foreach x [on $dev $net] {vwire metal1 $x [dict get $dev sy] $y 0.2}
}
# the gate bar (or a single finger's contact) carried on Metal1 to x, with a
# via there
proc gatevia {dev x} {
    set gy [dict get $dev gy]
    hwire metal1 $gy $x [dict get $dev gx] 0.16
    via 1 $x $gy 0.3 0.3
}

# sizes: stage k's NMOS, PMOS and footer (or {})
set STAGES [list \
    [list $S(MN1) $S(MP1) $S(MF1) en] \
    [list $S(MN2) $S(MP2) $S(MF2) vdd] \
    [list $S(MN3) $S(MP3) {} {}] \
    [list $S(MN4) $S(MP4) {} {}]]
set OUT {o1p o2p o3p clk}
set IN  {gp o1p o2p o3p}
# x of stripe 0 of each column, from the inner edge outwards; the clamp has a
# column of its own between stages 1 and 2
set mc1 [geom pmos $S(MC1)]
set x $XIN
set X0 {}
for {set k 3} {$k >= 0} {incr k -1} {
    lassign [lindex $STAGES $k] sn sp sf
    set its [list [list nmos $sn] [list pmos $sp]]
    if {$sf ne {}} {lappend its [list nmos $sf]}
    lassign [colspan $its] l r
    set X0 [linsert $X0 0 [expr {$x - $r}]]
    set x [expr {$x - $r - $l - $CGAP}]
    if {$k == 3} {
        # the latch half, between stages 3 and 4
        lassign [colspan [list [list nmos $S(MLN)] [list pmos $S(MLP)] [list nmos $S(MFL)]]] l r
        set XLATCH [expr {$x - $r}]
        set x [expr {$x - $r - $l - $CGAP}]
    }
    if {$k == 1} {
        # the clamp: its source stub 0.6 left of stripe 0, its drain's via
        # 0.6 right of stripe 1
        set XC [expr {$x - 0.95 - [lindex $mc1 3]}]
        set x [expr {$XC - 0.7 - $CGAP}]
    }
}
# heights: vss rail, footers, footer bar, NMOS gate bars, drain bar, PMOS
# gate bars, vdd rail
set YVSS [expr {$YMAIN + 0.6}]
set hf 0.0; set hn 0.0; set hp 0.0
foreach st $STAGES {
    lassign $st sn sp sf
    if {$sf ne {}} {set hf [expr {max($hf, [lindex [geom nmos $sf] 5])}]}
    set hn [expr {max($hn, [lindex [geom nmos $sn] 5])}]
    lassign [geom pmos $sp] - hh - - - gy
    set hp [expr {max($hp, $gy)}]
}
set YGF [expr {$YVSS + 1.2 + $hf}]
set YF  [expr {$YGF + 0.55}]
set YGN [expr {$YF + 0.5 + $hn}]
set YD  [expr {$YGN + 0.8}]
set YGP [expr {$YGN + 1.6}]
set YVDD [expr {$YGP + $hp + 0.9}]

set NDEV {}; set PDEV {}; set FDEV {}
set xlink {}
set DBAR [dict create]
set LINE [dict create]
foreach st $STAGES x0 $X0 out $OUT in $IN k {1 2 3 4} {
    lassign $st sn sp sf fg
    set src [expr {$sf ne {} ? "f${k}p" : "vss"}]
    set n [mosat nmos $sn $x0 $YGN 0 [stripes [lindex $sn 2] $src $out]]
    set p [mosat pmos $sp $x0 $YGP 1 [stripes [lindex $sp 2] vdd $out]]
    lappend NDEV $n; lappend PDEV $p
    # input: the gate link
    set xl [expr {$x0 - 0.45}]
    lappend xlink $xl
    gatevia $n $xl
    gatevia $p $xl
    vwire metal2 $xl $YGN $YGP 0.2
    # output: the drain bar, on to the next column's link (the last to clk's trunk)
    set xd [concat [drop2 $n $out $YD] [drop2 $p $out $YD]]
    dict set DBAR $out [list [tcl::mathfunc::min {*}$xd] [tcl::mathfunc::max {*}$xd]]
    # sources
    stub1 $p vdd $YVDD
    if {$sf eq {}} {
        stub1 $n vss $YVSS
    } else {
        set f [mosat nmos $sf $x0 $YGF 0 [stripes [lindex $sf 2] vss $src]]
        lappend FDEV $f
        set xf [concat [drop2 $n $src $YF] [drop2 $f $src $YF]]
        hwire metal2 $YF [tcl::mathfunc::min {*}$xf] [tcl::mathfunc::max {*}$xf] 0.3
        stub1 $f vss $YVSS
        # footer gate: to the left, then up on a via stack to its Metal3 line
        # (en at YGF, vdd 0.8 lower)
        set xg [expr {$x0 - 0.8}]
        if {$fg eq "en"} {
            gatevia $f $xg
            stack $xg $YGF 2 3
            dict lappend LINE en [list $YGF $xg]
        } else {
            hwire metal1 [dict get $f gy] $xg [dict get $f gx] 0.16
            vwire metal1 $xg $YGF [expr {$YGF - 0.8}] 0.2
            stack $xg [expr {$YGF - 0.8}] 1 3
            dict lappend LINE vdd [list [expr {$YGF - 0.8}] $xg]
        }
    }
}
# drain bars: each to the next stage's link, clk to its trunk
foreach out $OUT k {1 2 3 4} {
    lassign [dict get $DBAR $out] xa xb
    set xe [expr {$k < 4 ? [lindex $xlink $k] : [dict get $BAND clk]}]
    hwire metal2 $YD $xa $xe 0.3
}
stack [dict get $BAND clk] $YD 2 4
dict lappend TRUNKY clk $YD

# the latch half MLNP, MLPP with its footer MFLP: a stage column whose output
# is o3p, its drains on o3p's drain bar; its gate (o3n, from the inn side)
# rises on Metal3 over the bar, so that it cannot touch it
set ln [mosat nmos $S(MLN) $XLATCH $YGN 0 [stripes [lindex $S(MLN) 2] flp o3p]]
set lp [mosat pmos $S(MLP) $XLATCH $YGP 1 [stripes [lindex $S(MLP) 2] vdd o3p]]
lappend NDEV $ln; lappend PDEV $lp
set XLG [expr {$XLATCH - 0.45}]
foreach d [list $ln $lp] y [list $YGN $YGP] {
    gatevia $d $XLG
    via 2 $XLG $y 0.4 0.4
}
vwire metal3 $XLG $YGN $YGP 0.3
drop2 $ln o3p $YD
drop2 $lp o3p $YD
stub1 $lp vdd $YVDD
set f [mosat nmos $S(MFL) $XLATCH $YGF 0 [stripes [lindex $S(MFL) 2] vss flp]]
lappend FDEV $f
set xf [concat [drop2 $ln flp $YF] [drop2 $f flp $YF]]
hwire metal2 $YF [tcl::mathfunc::min {*}$xf] [tcl::mathfunc::max {*}$xf] 0.3
stub1 $f vss $YVSS
set xg [expr {$XLATCH - 0.8}]
gatevia $f $xg
stack $xg $YGF 2 3
dict lappend LINE en [list $YGF $xg]

# the clamp MC1, upright between stages 1 and 2: source (left) up to vdd,
# drain (right) down to o1p's bar, gate contact on top to its en line
lassign $S(MC1) cw cl
set ysc [expr {$YGP + 0.9}]
set c [mosat pmos $S(MC1) $XC [expr {$ysc - [lindex $mc1 4] + [lindex $mc1 5]}] 0 {vdd o1p}]
lassign [dict get $c xs] cs cd
set csy [dict get $c sy]
hwire metal1 $csy [expr {$cs - 0.6}] $cs 0.2
vwire metal1 [expr {$cs - 0.6}] $csy $YVDD 0.2
hwire metal1 $csy $cd [expr {$cd + 0.6}] 0.2
via 1 [expr {$cd + 0.6}] $csy 0.26 0.3
vwire metal2 [expr {$cd + 0.6}] $csy $YD 0.2
set cgx [expr {($cs + $cd) / 2.0}]
set cgy [expr {$csy + $cw / 2.0 + 0.6}]
rect poly [expr {$cgx - $cl / 2.0}] [expr {$csy + $cw / 2.0 + 0.1}] [expr {$cgx + $cl / 2.0}] $cgy
rect poly [expr {$cgx - 0.15}] [expr {$cgy - 0.15}] [expr {$cgx + 0.15}] [expr {$cgy + 0.15}]
rect polycont [expr {$cgx - 0.08}] [expr {$cgy - 0.08}] [expr {$cgx + 0.08}] [expr {$cgy + 0.08}]
rect metal1 [expr {$cgx - 0.15}] [expr {$cgy - 0.2}] [expr {$cgx + 0.15}] [expr {$cgy + 0.45}]
stack $cgx [expr {$cgy + 0.2}] 1 3
dict lappend LINE en [list [expr {$cgy + 0.2}] $cgx]
lappend PDEV $c

# rails with their ties: vss (substrate tie) under the footers, vdd (n-well
# tie) over the PMOS, Metal1 on to x = 0, where the inn side's meet them
set xo [expr {[dict get [lindex $NDEV 0] x1] - 1.0}]
foreach {y dl nw} [list $YVSS [concat $NDEV $FDEV] 0 $YVDD $PDEV 1] {
    set x1 1e9; set x2 -1e9
    foreach d $dl {set x1 [expr {min($x1, [dict get $d x1])}]; set x2 [expr {max($x2, [dict get $d x2])}]}
    set x1 [expr {$x1 - 0.3}]; set x2 [expr {$x2 + 0.3}]
    if {$nw} {
        rect nwell [expr {$x1 - 0.6}] [expr {$YD + 0.3}] [expr {$x2 + 0.6}] [expr {$y + 0.75}]
        rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect nsc [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    } else {
        rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect psc [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    }
    hwire metal1 $y $x1 0.0 0.6
}
stack 0.0 $YVSS 1 4
dict lappend TRUNKY vss $YVSS
stack [dict get $BAND vdd] $YVDD 1 4
dict lappend TRUNKY vdd $YVDD
# the footers' gate lines (Metal3) to the en and vdd trunks
dict for {n ls} $LINE {
    foreach l $ls {
        lassign $l y xa
        set xt [dict get $BAND $n]
        hwire metal3 $y $xa $xt 0.3
        via 3 $xt $y 0.4 0.4
        dict lappend TRUNKY $n $y
    }
}

# ----------------------------------------------------------------------------
# Feedback resistor: three segments in series (LVS joins them), upright left
# of stage 1; gp's end at the top of the outermost, o1p's at the foot of the
# innermost, level with the drain bar
# ----------------------------------------------------------------------------
set XL1 [lindex $xlink 0]
set XGP [expr {$XL1 - 1.1}]                 ;# gp trunk (Metal4)
lassign $RF rfw rfl
set rfp [list w [g $rfw] l [g [expr {$rfl / 3.0}]] guard 0 bar 0]
lassign [devheight rppd $rfp] rfh rfwid
set R {}
for {set i 0} {$i < 3} {incr i} {
    set xr [expr {$XGP - 1.0 - $rfwid - $i * 1.7}]   ;# EXTBlock 0.31 apart (EXTB.b)
    set d [device rppd $rfp $xr [expr {$YD - 0.15}]]
    set e [list [dict get $d r1] [dict get $d r2]]
    if {[lindex $e 0 1] < [lindex $e 1 1]} {set e [lreverse $e]}
    lappend R $e   ;# {top bottom} of the innermost first
}
set XRF $xr
lassign $R rc rb ra
# c-b joined at the top, b-a at the foot, on Metal2 between the heads (whose
# own Metal2 is under the area rule, M2.d)
hwire metal2 [lindex $rc 0 1] [lindex $rc 0 0] [lindex $rb 0 0] 0.37
hwire metal2 [lindex $rb 1 1] [lindex $rb 1 0] [lindex $ra 1 0] 0.37
set R1 [lindex $ra 0]   ;# gp end
set R2 [lindex $rc 1]   ;# o1p end
# gp: the link of stage 1 out to its trunk, which rises to the cap and the
# resistor's top end
set ygp $YGN
hwire metal2 $ygp $XGP $XL1 0.2
stack $XGP $ygp 2 4
dict lappend TRUNKY gp $ygp

# coupling cap over the vdd rail; its top plate (gp) reaches the gp trunk on
# TopMetal1 beside the Metal5 bottom plate, which is the input
lassign $CC ccw ccl
set ccp [list w [g $ccw] l [g $ccl]]
lassign [devheight cap_cmim $ccp] cch ccwid
set XCC [expr {$XGP + 0.95 + 0.8 + $ccwid / 2.0}]   ;# centre
if {$XCC + $ccwid / 2.0 > -0.4} {error "caytune_buffer: the coupling caps overlap at x = 0"}
set YCC [expr {$YVDD + 1.0 + $cch / 2.0}]
device cap_cmim $ccp [expr {$XCC - $ccwid / 2.0}] [expr {$YCC - $cch / 2.0}]
hwire metal6 $YCC $XCC $XGP 2.0
stack $XGP $YCC 4 6
dict lappend TRUNKY gp $YCC
set YTOP [expr {max($YCC + $cch / 2.0 + 1.5, [lindex $R1 1] + 1.0)}]
vwire metal5 $XCC $YCC [expr {$YTOP - 0.5}] 1.0
set TRUNK $BAND
dict set TRUNK gp $XGP

# ----------------------------------------------------------------------------
# The inn side: the inp side copied and flipped about x = 0
# ----------------------------------------------------------------------------
select top cell
unexpand
box [g [expr {$XRF - 5.0}]]um [g [expr {$YMAIN - 0.1}]]um 0.25um [g [expr {$YTOP + 1.0}]]um
select area
lassign [select bbox] xa - xb -
set d [g [expr {-($xa + $xb)}]]
if {$d >= 0} {copy e ${d}um} else {copy w [g [expr {-$d}]]um}
sideways
select clear

# x of every trunk, by net, both sides; o1p's is the left end of its drain bar
set TX [dict create]
dict set TRUNK o1p [lindex [dict get $DBAR o1p] 0]
dict for {n x} $TRUNK {
    dict set TX $n $x
    if {[lsearch $SHARED $n] < 0} {dict set TX [dict get $MIRROR $n] [expr {-$x}]}
}
dict for {n ys} $TRUNKY {
    if {[lsearch $SHARED $n] < 0} {dict set TRUNKY [dict get $MIRROR $n] $ys}
}

# feedback resistors: the top end on Metal3 to the side's gp (gn) trunk, the
# foot on Metal3 over stage 1 to the left end of its o1p (o1n) drain bar;
# sign 1 is the inp side as drawn, -1 its mirror image
proc rlink {sign end net} {
    global TX TRUNKY
    lassign $end x y
    set x [expr {$sign * $x}]
    set xt [dict get $TX $net]
    via 2 $x $y 0.36 0.5   ;# with the head's own Metal2, the area rule (M2.d)
    hwire metal3 $y $x $xt 0.3
    if {$net in {gp gn}} {
        via 3 $xt $y 0.4 0.4
        dict lappend TRUNKY $net $y
    } else {
        via 2 $xt $y 0.3 0.3
    }
}
foreach sign {1 -1} top {gp gn} bot {o1p o1n} {
    rlink $sign $R1 $top
    rlink $sign $R2 $bot
}

# latch crossings: each half's gate on Metal3 across x = 0 to the other side's
# stage-4 link (o3n to the inp half, o3p to the inn half), at two heights
# clear of the clk and clkd pads on the drain bars' line
set XE [lindex $xlink 3]
foreach xg [list $XLG [expr {-$XLG}]] xt [list [expr {-$XE}] $XE] y [list [expr {$YGN + 0.15}] [expr {$YGP - 0.15}]] {
    hwire metal3 $y $xg $xt 0.3
    via 2 $xt $y 0.3 0.3
}

# ----------------------------------------------------------------------------
# The clkd dummy load (MNL, MPL), inn side only: an inverter turned over,
# PMOS (gate contacts up) on the vdd rail, NMOS (gate contacts down) over it
# under a vss rail of its own, between the centre band and the inn side's cap;
# clkd's trunk rises to its gate link
# ----------------------------------------------------------------------------
lassign [colspan [list [list nmos $MNL] [list pmos $MPL]]] l r
set x0 [expr {[dict get $BAND clk] * -1 + 0.9 + 0.45}]
lassign [geom pmos $MPL] - - - - - gyl
set yPg [expr {$YVDD + 0.8 + $gyl}]
set yNg [expr {$yPg + 1.6}]
set lp [mosat pmos $MPL $x0 $yPg 0 [stripes [lindex $MPL 2] vdd clkl]]
set ln [mosat nmos $MNL $x0 $yNg 1 [stripes [lindex $MNL 2] vss clkl]]
set xl [expr {$x0 - 0.45}]
gatevia $lp $xl
gatevia $ln $xl
vwire metal2 $xl $yPg $yNg 0.2
set xtc [expr {-[dict get $BAND clk]}]
hwire metal2 $yPg $xtc $xl 0.2
stack $xtc $yPg 2 4
dict lappend TRUNKY clkd $yPg
set yl [expr {$yPg + 0.8}]
set xd [concat [drop2 $lp clkl $yl] [drop2 $ln clkl $yl]]
hwire metal2 $yl [tcl::mathfunc::min {*}$xd] [tcl::mathfunc::max {*}$xd] 0.3
stub1 $lp vdd $YVDD
set ylv [expr {[dict get $ln ytop] + 0.7}]
stub1 $ln vss $ylv
set x1 [expr {[dict get $ln x1] - 0.3}]; set x2 [expr {[dict get $ln x2] + 0.3}]
rect psd $x1 [expr {$ylv - 0.25}] $x2 [expr {$ylv + 0.25}]
rect psc [expr {$x1 + 0.1}] [expr {$ylv - 0.1}] [expr {$x2 - 0.1}] [expr {$ylv + 0.1}]
hwire metal1 $ylv 0.0 $x2 0.6
stack 0.0 $ylv 1 4
dict lappend TRUNKY vss $ylv
rect nwell [expr {[dict get $lp x1] - 0.6}] [expr {$YVDD}] [expr {[dict get $lp x2] + 0.6}] [expr {$yl + 0.2}]
if {$x2 + 0.6 > -$XCC - $ccwid / 2.0} {error "caytune_buffer: the dummy load meets the inn side's cap"}

# ----------------------------------------------------------------------------
# Trunks (Metal4): the rails, en and clk down to the bottom edge
# ----------------------------------------------------------------------------
dict for {n ys} $TRUNKY {
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {[lsearch {vss vdd en clk} $n] >= 0} {set y1 $YB}
    set w [expr {[dict exists $TWIDE $n] ? [dict get $TWIDE $n] : 0.3}]
    set x [dict get $TX $n]
    vwire metal4 $x $y1 $y2 $w
    if {[lsearch $SHARED $n] >= 0 && $x != 0.0} {vwire metal4 [expr {-$x}] $y1 $y2 $w}
}
# the two vdd and en trunks joined on Metal3 under the rows
foreach n {vdd en} y [list [expr {$YB + 1.0}] [expr {$YB + 2.0}]] {
    set x [dict get $BAND $n]
    hwire metal3 $y $x [expr {-$x}] 0.4
    via 3 $x $y 0.4 0.4
    via 3 [expr {-$x}] $y 0.4 0.4
}

# ----------------------------------------------------------------------------
# Port labels: inp and inn at the top edge (the tank), the rest at the bottom
# ----------------------------------------------------------------------------
portlabel inp metal5 $XCC [expr {$YTOP - 1.0}]
portlabel inn metal5 [expr {-$XCC}] [expr {$YTOP - 1.0}]
portlabel vss metal4 0.0 [expr {$YB + 0.2}]
portlabel vdd metal3 -0.75 [expr {$YB + 1.0}]
portlabel en  metal3 -2.1 [expr {$YB + 2.0}]
portlabel clk metal4 [dict get $BAND clk] [expr {$YB + 0.2}]

select top cell
puts "caytune_buffer: [box values]"
writeall force
gds write caytune_buffer.gds
quit -noprompt
