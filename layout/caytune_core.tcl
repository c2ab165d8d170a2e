# ----------------------------------------------------------------------------
# caytune_core.tcl   Magic layout of the tank core (pair, tail, bank, varactor)
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/caytune_core.tcl
# Run from the project's root, after `make netlist`, by scripts/layout.sh.
# Writes caytune_core.mag with its device cells, and caytune_core.gds, in
# build/layout/caytune_core/. The drawing procedures are in layout/draw.tcl.
#
# Devices come from the kit's generators (magic::gencell). Every size is read
# from the netlisted leaf cells below, so a size change in xschem needs no edit
# here (the tail is read whole, finger sets and all). Wiring is explicit: each
# device row has one horizontal Metal3 line a net, over the fingers (straps, in
# rows of wide fingers) or under the row (buses reached by Metal2 drops), and
# gate buses over the row; Metal4 trunks join the rows, at the sides or, for
# the bank's bottom plates, straight under their MIM group, and for the
# varactors' gate bias on x = 0; the MIM plates are joined on Metal5 (bottom)
# and TopMetal1 (top); outp and outn are TopMetal1 spines over the outer MIM
# columns, mirrored about x = 0, that end at the top edge (the inductor's
# pins). Rows from the bottom: tail mirror, tail switches, tail PMOS, the
# replica's sink mirror, its enable inverter and reference switch, reference
# resistor with the mirror footers, gate resistors, varactors with
# the replica, pair, the bank bit by bit (bias NMOS, switch, bias PMOS; bit 0
# nearest the MIM arrays), then the MIM arrays, the fixed caps and the
# varactors' coupling caps.

set root [pwd]
set xs   $root/build/xschem

source $root/layout/draw.tcl
set TOP caytune_core

# ----------------------------------------------------------------------------
# Sizes, read from the netlisted cells: w per finger, l, fingers
# ----------------------------------------------------------------------------
set TAIL  [devices caytune_tail]            ;# the tail is read whole: its finger sets change
set PAIR  [netsize caytune_pair M1]         ;# M2 is the same
set MR    [netsize caytune_tail MR]
set MV    [netsize caytune_varactor MVP]    ;# MVN is the same
set RV    [capsize caytune_varactor RP]     ;# rppd w l (RN the same)
set CC    [capsize caytune_varactor CCP]    ;# coupling MIM (CCN the same)
set MREP  [netsize caytune_varactor MRA]    ;# replica (MRB the same)
set MREF  [netsize caytune_varactor MREF]   ;# sink mirror (MSK the same)
set RREF  [capsize caytune_varactor RREF]   ;# reference rppd
set MFV   [netsize caytune_varactor MFR]    ;# mirror footers (MF the same)
set MBS   [netsize caytune_varactor MBS]    ;# reference switch
set MIPV  [netsize caytune_varactor MIP]    ;# enable inverter
set MINV  [netsize caytune_varactor MIN]
set CF    [capsize caytune_bank CF1]        ;# fixed MIM (CF2 the same)
set CU    [capsize caytune_bank CP0]        ;# unit MIM of the bank, bit 0 the largest
for {set k 0} {$k < 5} {incr k} {
    set CUB($k) [capsize caytune_bank CP$k]
    set MSW($k) [netsize caytune_bank MS$k]
    set MPB($k) [netsize caytune_bank MPP$k]
    set MNB($k) [netsize caytune_bank MNP$k]
}
set NBITS 5

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------
file mkdir $root/build/layout/caytune_core
cd $root/build/layout/caytune_core
foreach f [glob -nocomplain *.mag *.gds] {file delete $f}
load caytune_core
snap internal

# half-width of the device area and of the MIM arrays, for the spines and trunks
set GAP   0.6
set CP    [expr {[lindex $CU 0] + 2.2}]   ;# unit MIM pitch
set NCOL  8
set XARR  [expr {2.0 + $NCOL * $CP}]       ;# outer edge of a MIM array
# widest device row: the b4 switch with its bias devices
set wsw4 [lindex [devheight {*}[mos nmos $MSW(4)]] 1]
set wnb4 [lindex [devheight {*}[mos nmos $MNB(4)]] 1]
set XDEV [expr {max($wsw4 / 2.0, $wnb4 + 2.0) + 1.0}]
set XL   [expr {max($XDEV, $XARR) + 4.0}]
# spines over the outermost MIM column
set XSP [expr {$XARR - 2.0 - 0.5 * $CP}]
dict set SPINE outp [expr {-$XSP}]
dict set SPINE outn $XSP
# MIM array rows: groups of {bit first-col ncols}, each row NCOL units wide
# groups per array row: {bit first-col ncols}
set arows {}
set units {}
for {set k 0} {$k < $NBITS} {incr k} {lappend units $k [expr {1 << $k}]}
set cur {}; set col 0
foreach {k n} $units {
    while {$n > 0} {
        set take [expr {min($n, $NCOL - $col)}]
        lappend cur [list $k $col $take]
        incr col $take; incr n -$take
        if {$col == $NCOL} {lappend arows $cur; set cur {}; set col 0}
    }
}
if {$cur ne {}} {lappend arows $cur}
# sp_k and sn_k rise on Metal4 straight under their MIM group: a column of the
# lowest of its rows that no other bit uses
set used {}
foreach ar $arows {
    foreach grp $ar {
        lassign $grp k c0 nc
        if {[info exists tcol($k)]} continue
        for {set c $c0} {$c < $c0 + $nc} {incr c} {
            if {[lsearch $used $c] < 0} {set tcol($k) $c; lappend used $c; break}
        }
    }
}
for {set k 0} {$k < $NBITS} {incr k} {
    if {![info exists tcol($k)]} {error "no free column for bit $k"}
}
for {set k 0} {$k < $NBITS} {incr k} {
    set x [expr {2.0 + ($tcol($k) + 0.5) * $CP - 1.5}]
    dict set TRUNK sp$k [expr {-$x}]
    dict set TRUNK sn$k $x
}
set left  {gp iref en}
set right {gn vtune vmid vdd vss b0 b1 b2 b3 b4 src}
set i 0
foreach n $left  {dict set TRUNK $n [expr {-$XL - 4.0 - $i * 1.0}]; incr i}
set i 0
foreach n $right {dict set TRUNK $n [expr {$XL + 4.0 + $i * 1.0}]; incr i}
# the varactors' gate bias rises on the centre line, to RP and RN alike
dict set TRUNK bias 0.0

# ----------------------------------------------------------------------------
# Tail: mirror row (interdigitated with dummies), switch row, PMOS row
# ----------------------------------------------------------------------------
# mirror: every NMOS whose gate is the mirror's gate net (sources on the foot
# switches), as 2-finger units
# (one 1-finger unit for an odd count), spread through the row so that each
# finger set is interdigitated with the others; dummies at both ends
set mgate gate
set units {}
set others {}
set pmos {}
foreach dv $TAIL {
    lassign $dv n nets model size
    lassign $nets d g sn b
    lassign $size w l ng
    if {$model eq "sg13_lv_pmos"} {lappend pmos $dv; continue}
    if {$g ne $mgate} {lappend others $dv; continue}
    set nu [expr {($ng + 1) / 2}]
    for {set i 0} {$i < $nu} {incr i} {
        set pos [expr {($i + 0.5) / $nu}]
        if {$ng == 1} {
            lappend units [list $pos [item nmos $size $g $sn $d]]
        } elseif {$i == $nu - 1 && $ng % 2 == 1} {
            lappend units [list [expr {0.5 + 1e-6 * $i}] [item nmos [list $w $l 1] $g $sn $d]]
        } else {
            lappend units [list $pos [unit2 nmos $size $g $sn $d]]
        }
    }
}
set mirror {}
foreach u [lsort -real -index 0 $units] {lappend mirror [lindex $u 1]}
lassign $MR mrw mrl
set dummy [unit2 nmos [list $mrw $mrl 2] vss vss vss]
set mirror [concat [list $dummy] $mirror [list $dummy]]
row [centred $mirror $GAP] 0
# switches and the enable logic (NMOS), then the PMOS
set sw {}
foreach dv $others {
    lassign $dv n nets model size
    lassign $nets d g sn b
    lappend sw [item nmos $size $g $d $sn]
}
row [centred $sw 1.0] 0
set pw {}
foreach dv $pmos {
    lassign $dv n nets model size
    lassign $nets d g sn b
    lappend pw [item pmos $size $g $d $sn]
}
row [centred $pw 1.0] 1

# ----------------------------------------------------------------------------
# Varactor gate bias: the replica's sink mirror, reference and footers
# ----------------------------------------------------------------------------
# mirror: MREF and MSK as 2-finger units in ABBA order, dummies at both ends
set sink [abba nmos $MREF {refn reffoot refn} {refn sinkfoot bias}]
set dummy [unit2 nmos $MREF vss vss vss]
row [centred [concat [list $dummy] $sink [list $dummy]] $GAP] 0

# venb is the varactor's own enable inverse: a trunk named enb would short it
# to the tail's
row [centred [list [item pmos $MIPV en venb vdd] [item pmos $MBS venb vdd top]] 1.0] 1

# RREF lies on its side, so that its row is no taller than the switch
lassign $RREF width length
set rref [list rppd90 [list w [g $width] l [g $length] guard 0 bar 0] top {refn}]
row [centred [list $rref [item nmos $MFV en reffoot vss] [item nmos $MFV en sinkfoot vss] [item nmos $MINV en venb vss]] 1.0] 0

# ----------------------------------------------------------------------------
# Varactor: gate resistors, then the PMOS pair and replica on the centre line
# ----------------------------------------------------------------------------
lassign $RV rw rl
set rp [list rppd [list w [g $rw] l [g $rl] guard 0 bar 0] gp {bias}]
set rn [list rppd [list w [g $rw] l [g $rl] guard 0 bar 0] gn {bias}]
row [mirrored [list $rp] [list $rn] $GAP 4.0] 0

# replica beside the varactors, same well and fingers
# dummies have every terminal on vdd: off, and dropped by LVS as shorted
set varp    [item pmos $MV gp vtune vtune]
set varn    [item pmos $MV gn vtune vtune]
set replica [item pmos $MREP bias bias vmid]
set dummy   [unit2 pmos $MV vdd vdd vdd]
row [mirrored [list $varp $replica $dummy] [list $varn $replica $dummy] $GAP $GAP] 1

# ----------------------------------------------------------------------------
# Cross-coupled pair: 2-finger units in ABBA order, dummies at both ends
# ----------------------------------------------------------------------------
set pr [abba nmos $PAIR {outn src outp} {outp src outn}]
set pd [unit2 nmos $PAIR src src src]   ;# dummy: gate, drain and source on src, so it is off and shorted
row [centred [concat [list $pd] $pr [list $pd]] $GAP] 0 {outp src outn} {outn src outp}

# ----------------------------------------------------------------------------
# Bank switches and bias devices: for each bit an NMOS row (bias P | switch |
# bias N) and a PMOS row (bias P | bias N), mirrored about x = 0
# ----------------------------------------------------------------------------
# The rows sit right under the MIM arrays, bit 0 nearest, and the arrays fill
# from bit 0 up: a bit's switch node carries the wire to its group, and that
# fixed load costs the small bits most of their step.
for {set k [expr {$NBITS - 1}]} {$k >= 0} {incr k -1} {
    set wsw [lindex [devheight {*}[mos nmos $MSW($k)]] 1]
    row [mirrored [list [item nmos $MNB($k) b$k sp$k vss]] [list [item nmos $MNB($k) b$k sn$k vss]] $GAP 4.0] 0
    row [centred [list [item nmos $MSW($k) b$k sp$k sn$k]] $GAP] 0
    row [mirrored [list [item pmos $MPB($k) b$k sp$k vdd]] [list [item pmos $MPB($k) b$k sn$k vdd]] $GAP 4.0] 1
}

# ----------------------------------------------------------------------------
# MIM caps. Bank arrays: left outp-side units (top plate outp, bottom sp_k),
# right the mirror image (outn, sn_k). Rows of NCOL units from the centre out.
# ----------------------------------------------------------------------------
proc cap {w l x y} {
    # centre at (x, y)
    set p [list w [g $w] l [g $l]]
    lassign [devheight cap_cmim $p] hh ww
    set d [device cap_cmim $p [expr {$x - $ww / 2.0}] [expr {$y - $hh / 2.0}]]
    return [dict get $d name]
}
set y [expr {$ROWTOP + 6.0}]
lassign $CU cuw cul
set cu5 [expr {$cuw + 1.2}]   ;# Metal5 bottom plate of a unit
foreach ar $arows {
    set j 0
    foreach grp $ar {
        lassign $grp k c0 nc
        foreach side {-1 1} pn {p n} out {outp outn} {
            for {set c $c0} {$c < $c0 + $nc} {incr c} {
                cap {*}$CUB($k) [expr {$side * (2.0 + ($c + 0.5) * $CP)}] $y
            }
            # bottom plates of the group joined on Metal5
            set xa [expr {$side * (2.0 + ($c0 + 0.5) * $CP)}]
            set xb [expr {$side * (2.0 + ($c0 + $nc - 0.5) * $CP)}]
            hwire metal5 $y $xa $xb $cu5
            # down to Metal3 under the group, out to the trunk of s$pn$k; up to
            # four groups a row, all of them tapped inside the Metal5 plate
            set yl [expr {$y - 2.25 + 1.5 * $j}]
            set xt [dict get $TRUNK s$pn$k]
            if {$xt >= min($xa, $xb) - 3.0 && $xt <= max($xa, $xb) + 3.0} {
                stack $xt $yl 3 5
            } else {
                stack $xa $yl 3 5
                hwire metal3 $yl $xa $xt 0.3
                via 3 $xt $yl 0.4 0.4
            }
            dict lappend TRUNKY s$pn$k $yl
        }
        incr j
    }
    # top plates of the row joined on TopMetal1, out to the spines
    foreach side {-1 1} out {outp outn} {
        hwire metal6 $y [expr {$side * 2.0}] [dict get $SPINE $out] 2.0
        dict lappend SPINEY $out $y
    }
    set y [expr {$y + $CP}]
}

# Fixed caps on the centre line, antiparallel: CF1 top outp, bottom outn; CF2
# the mirror image
lassign $CF cfw cfl
set cfx [expr {$cfw / 2.0 + 2.5}]
set y [expr {$y + $cfl / 2.0}]
foreach side {-1 1} top {outp outn} bot {outn outp} {
    set x [expr {$side * $cfx}]
    cap $cfw $cfl $x $y
    hwire metal6 $y $x [dict get $SPINE $top] 2.0
    dict lappend SPINEY $top $y
    set yl [expr {$y + $side * 3.0}]
    stack $x $yl 3 5
    set xs [dict get $SPINE $bot]
    hwire metal3 $yl $x $xs 0.3
    stack $xs $yl 3 6
    dict lappend SPINEY $bot $yl
}
set y [expr {$y + $cfl / 2.0 + 4.0}]

# Varactor coupling caps: CCP top outp, bottom gp; CCN the mirror image
lassign $CC ccw ccl
set ccx [expr {$ccw / 2.0 + 2.5}]
set y [expr {$y + $ccl / 2.0}]
foreach side {-1 1} top {outp outn} bot {gp gn} {
    set x [expr {$side * $ccx}]
    cap $ccw $ccl $x $y
    hwire metal6 $y $x [dict get $SPINE $top] 2.0
    dict lappend SPINEY $top $y
    stack $x $y 3 5
    set xt [dict get $TRUNK $bot]
    hwire metal3 $y $x $xt 0.3
    via 3 $xt $y 0.4 0.4
    dict lappend TRUNKY $bot $y
}
set YTOP [expr {$y + $ccl / 2.0 + 4.0}]

# ----------------------------------------------------------------------------
# Trunks (Metal4) and spines (TopMetal1), port labels
# ----------------------------------------------------------------------------
set ybot 0.5
foreach {n x} $TRUNK {
    if {![dict exists $TRUNKY $n]} continue
    set ys [dict get $TRUNKY $n]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]; set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {[lsearch {iref en vtune vmid b0 b1 b2 b3 b4 vdd vss} $n] >= 0} {
        set y1 $ybot
        vwire metal4 $x $y1 $y2 0.3
        portlabel $n metal4 $x $y1
    } else {
        vwire metal4 $x $y1 $y2 0.3
    }
}
foreach {n x} $SPINE {
    set y1 [tcl::mathfunc::min {*}[dict get $SPINEY $n]]
    rect metal6 [expr {$x - 1.25}] [expr {$y1 - 1.25}] [expr {$x + 1.25}] $YTOP
    portlabel $n metal6 $x [expr {$YTOP - 1.0}]
}

select top cell
puts "caytune_core: [box values]"
writeall force
gds write caytune_core.gds
quit -noprompt
