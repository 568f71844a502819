# cml23 layout
# Magic batch script for make layout; the README's layout section gives the floor plan, the
# wiring scheme and their reasons.

set out [lindex $argv end]
if {$out eq "" || ![file isdirectory $out]} { error "cml23.tcl: give the output folder as the last argument" }
cd $out
drc off
snap internal
cellname create cml23
load cml23

# ---- sizes (um) ----
set GAP 0.9          ;# between devices in a row: the gate strap's via pad
set RGAP 0.9         ;# between the segments of one bias resistor (joined by a metal1 jumper)
set PITCH 0.72       ;# metal3 track pitch (0.42 track and via pads, 0.3 rule)
set TW 0.42          ;# metal3 track width (via3's metal3 pad)
set DW 0.2           ;# metal2 drop width
set CHM 0.4          ;# channel margin to the rows
set QLEN 6.0         ;# a clock net's or F's track run beyond which it has a spare track beside it
set QGAP 1.5         ;# a clock net's or F's link to the links beside it

# ---- the sizes of circuits/cml23.spice that the drawing takes: a re-size is a change here ----
# MOS: total width split into units (w a unit, fingers a unit); resistors: length; MIM: side.
set S(tail_u)   {2 0.5}      ;# tail unit w l (the reference diode XMNB is one unit)
set S(mt1) 13; set S(mt2) 18; set S(mt3) 13; set S(mt4) 13     ;# tail units a latch
set S(mc1) {10 1}            ;# clock pair of LF1: w nf of a unit [units a side, 2 unless given] (20 um)
set S(mc2) {12.5 1}          ;# LF2's (25 um)
set S(mc3) {10 1}            ;# LD1's (20 um)
set S(mc4) {10 1}            ;# LD2's (20 um)
set S(md2) {2 1}; set S(mh2) {4 1}     ;# LF2 data and hold: w nf a unit, 2 units a side
set S(mh1) {3 1}                       ;# LF1 hold
set S(md3) {1.5 1}; set S(mh3) {3 1}   ;# LD1
set S(md4) {1.5 1}; set S(mh4) {3 1}   ;# LD2
set S(ma1) {2 3}; set S(ma2) {2 2}; set S(ma2p) {2 2}; set S(ma3) {1.5 2}; set S(mb1) {1.5 2}
set S(mb2) {2 4}; set S(mb3) {2 4}; set S(mb4) {2 4}
set S(mna) {3 1}; set S(mpa) {3 2}     ;# mpb inverter (of modin), NMOS and PMOS: w nf (PMOS 6 um in
                                       ;# two fingers: one of 6 um would reach the n-well's tap row)
set S(mnp) 0.5; set S(mpp) 1           ;# pb inverter (of p): NMOS and PMOS widths
set S(mpbias) {2 1}                    ;# the three bias PMOS (XMPB, XMPM, XMPV): w l
set S(mnv) 3.08                        ;# vg replica width
set S(rl1) 5.5; set S(rl2) 3.9; set S(rl3) 5.5; set S(rl4) 5.5   ;# loads, res_high_po_1p41
set S(rbias) 19.1                      ;# XRCp, XRCn, XRV: res_high_po_0p35, in three segments
set S(cc) 15; set S(cv) 8              ;# coupling MIMs and vb's MIM

proc q {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}
proc sq {layer x y s} { set h [expr {$s / 2.0}]; rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc via1 {x y} { sq metal1 $x $y 0.36; sq metal2 $x $y 0.36; sq via1 $x $y 0.26 }
proc via2 {x y} { sq metal2 $x $y 0.38; sq metal3 $x $y 0.42; sq via2 $x $y 0.28 }
proc via3 {x y} { sq metal3 $x $y 0.42; sq metal4 $x $y 0.42; sq via3 $x $y 0.32 }

# ---- device generation: one kit PCell a device, its contacts read back from the cell ----
# Each device is generated, its cell saved and read (contacts: diffusion, poly, resistor heads,
# MIM plates), and placed later by its own centre. dev(NAME) = {cell row x rects}.
proc gen {name type params} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type tmp_$name {*}$params
    set cd [instance list celldef tmp_$name]
    select cell tmp_$name
    delete
    select clear
    load $cd
    save $cd
    load cml23
    set f [open $cd.mag]
    set layer ""
    set r {}
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend r $layer [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]
        }
    }
    close $f
    return [list $cd $r]
}
proc bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach {l a b c d} $rects {
        if {$l eq "checkpaint"} continue
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
proc of_type {rects types} {
    set o {}
    foreach {l a b c d} $rects { if {[lsearch $types $l] >= 0} { lappend o [list $a $b $c $d] } }
    return [lsort -real -index 0 $o]
}

# Rows, bottom to top: T and T2 the tails (each latch's in two parallel pieces, one a row) and
# the bias NMOS; L1 the inverters' NMOS and LD2; C the four
# clock pairs; L2 LF1, LF2 and LD1 (all that F drives); R the PMOS, the loads and the bias
# resistors, with the three MIMs over them. Each row has a channel below (ROWd) and above
# (ROWu); a terminal's metal2 drop runs to its net's metal3 track in one of them.
set ROWS {T T2 L1 C L2 R}
set chans {}
foreach r $ROWS { lappend chans ${r}d ${r}u; set rowx($r) 0.0; set rowh($r) 0.0 }

# Terminals: {net chan x y layer row}: layer m1 (a via1 pad, then a metal2 drop) or m4 (a metal4
# drop); the drop runs to the net's track in channel chan.
set terms {}
set placed {}
set straps {}
set jumpers {}

# place NAME on ROW after the last device there, GAP after it; returns the offset of its origin
proc put {row name type params {gap ""}} {
    global rowx rowh placed GAP
    if {$gap eq ""} { set gap $GAP }
    lassign [gen $name $type $params] cd r
    lassign [bbox_of $r] x1 y1 x2 y2
    set ox [expr {$rowx($row) - $x1}]
    set rowx($row) [expr {$ox + $x2 + $gap}]
    set rowh($row) [expr {max($rowh($row), 2*max(abs($y1),abs($y2)))}]
    lappend placed [list $name $cd $row $ox 0.0]
    return [list $ox $r $x1 $y1 $x2 $y2]
}
proc term {net chan x y layer row} {
    global terms
    lappend terms [list $net $chan $x $y $layer $row]
}

# A MOS: d g s nets; sources down and drains up (flip 1: sources up, drains down); the gates'
# poly contacts on the side gside (top or bot), strapped in metal1 out to a via pad left of the
# device. The outer diffusion columns are sources (one more of them than of drains when nf is
# even); par 1 makes them drains, which keeps the net s on the fewer columns (s still down).
proc mos {row name type w l nf d g s {flip 0} {gside top} {par 0}} {
    set topc [expr {$gside eq "top"}]
    set botc [expr {$gside eq "bot"}]
    set p [list w $w l $l nf $nf guard 0 topc $topc botc $botc full_metal 1]
    lassign [put $row $name $type $p] ox r x1 y1 x2 y2
    set up ${row}u; set dn ${row}d
    set cols [concat [of_type $r ndiffc] [of_type $r pdiffc]]
    set cols [lsort -real -index 0 $cols]
    set k 0
    foreach c $cols {
        lassign $c a b cc dd
        set x [expr {$ox + ($a+$cc)/2.0}]
        set isd [expr {($k + $par) % 2}]
        if {$flip} { set isd [expr {1 - $isd}] }
        set net [expr {$isd ? $d : $s}]
        # drains go up unless flipped, sources down unless flipped
        # on a diffusion too short for the two columns' via pads side by side (under 0.6 um: the
        # pb inverter's 0.5 um NMOS), the up-going pad sits above the diffusion, 0.14 um clear of
        # the other, on a metal1 strap from its column
        set yu [expr {$dd - 0.18}]
        if {$dd - $b < 0.6} {
            set yu [expr {$b + 0.68}]
            lappend ::straps [list metal1 [expr {$x - 0.115}] [expr {$dd - 0.1}] [expr {$x + 0.115}] $yu $row]
        }
        if {$isd != $flip} { term $net $up $x $yu m1 $row } else { term $net $dn $x [expr {$b + 0.18}] m1 $row }
        incr k
    }
    # the gate: the kit alternates a multi-finger device's poly contacts between its top and
    # bottom; each side's contacts are strapped in metal1 to x = xp, left of the device, and a
    # metal1 bar there joins the sides, so that the gate has one terminal, on side gside
    set ys {}
    foreach side {1 -1} {
        set xs {}; set yc {}
        foreach c [of_type $r polycont] {
            lassign $c a b cc dd
            set y [expr {($b+$dd)/2.0}]
            if {$y * $side > 0} { lappend xs [expr {($a+$cc)/2.0}]; set yc $y }
        }
        if {$xs eq ""} continue
        set xp [expr {$ox + $x1 - 0.45}]
        set xe [expr {$ox + [lindex $xs end] + 0.145}]
        lappend ::straps [list metal1 [expr {$xp - 0.18}] [expr {$yc-0.115}] $xe [expr {$yc+0.115}] $row]
        lappend ys $yc
    }
    if {$ys eq ""} { error "$name: no gate contact" }
    set yg [expr {$gside eq "top" ? max([lindex $ys 0], $y2 - 0.3) : min([lindex $ys end], $y1 + 0.3)}]
    set ya [tcl::mathfunc::min $yg {*}$ys]; set yb [tcl::mathfunc::max $yg {*}$ys]
    if {$yb > $ya} { lappend ::straps [list metal1 [expr {$xp - 0.18}] $ya [expr {$xp + 0.18}] $yb $row] }
    term $g [expr {$gside eq "top" ? $up : $dn}] $xp $yg m1 $row
}

# A resistor (res_high_po_*) in row R: top head on net a (up), bottom head on net b (down).
# With segs > 1 it is drawn as segs equal pieces in series, RGAP apart, their heads joined by
# metal1 jumpers (alternately at the top and the bottom), net a on the last piece's top head.
proc res {name type l a b {segs 1}} {
    global RGAP
    set ls [q [expr {$l / $segs}]]
    set heads {}
    for {set k 0} {$k < $segs} {incr k} {
        set gap [expr {$k < $segs - 1 ? $RGAP : ""}]
        lassign [put R ${name}_$k $type [list l $ls guard 0] $gap] ox r
        set hs {}
        foreach h [of_type $r xpolycontact] {
            lassign $h x1 y1 x2 y2
            lappend hs [list [expr {$ox + ($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}] [expr {$y1 > 0}]]
        }
        lappend heads $hs
    }
    for {set k 0} {$k < $segs} {incr k} {
        foreach h [lindex $heads $k] {
            lassign $h x y top
            if {$k == 0 && !$top} { term $b Rd $x $y m1 R; set ::resb($name) $x }
            if {$k == $segs - 1 && $top && ($segs % 2 == 1)} { term $a Ru $x $y m1 R }
            if {$k == $segs - 1 && !$top && ($segs % 2 == 0)} { error "$name: an even count of pieces" }
            # jumper to the next piece: the top heads after an even piece, the bottom after an odd one
            if {$k < $segs - 1 && $top == ($k % 2 == 0)} {
                foreach h2 [lindex $heads [expr {$k + 1}]] {
                    lassign $h2 x2 y2 top2
                    if {$top2 == $top} { lappend ::jumpers [list $x $x2 $y] }
                }
            }
        }
    }
}

# A MIM (cap_mim_m3_1) over row R at x (its centre): both plates drop in metal4 to channel Rd,
# the top plate from its lower edge, the bottom plate from its via3 strap at the right.
set mims {}
set mimports {}
proc mim {name w l top bot x {tx ""}} {
    lassign [gen $name cap_mim_m3_1 [list w $w l $l]] cd r
    lassign [bbox_of $r] x1 y1 x2 y2
    set ox [expr {$x - ($x1 + $x2) / 2.0}]
    lappend ::placed [list $name $cd R $ox 0.0]
    lappend ::mims [list $ox $x1 $y1 $x2 $y2]
    lassign [lindex [of_type $r mimcapcontact] 0] a b c d
    # the top plate drops at tx (clamped to the plate), above the net's other terminal there
    set xt [expr {$ox + ($a+$c)/2.0}]
    if {$tx ne ""} { set xt [expr {min(max($tx, $ox + $a + 0.4), $ox + $c - 0.4)}] }
    term $top Rd $xt [expr {$b + 0.3}] m4 R
    lassign [lindex [of_type $r via3] end] a b c d
    # a port's bottom plate (clkp, clkn) has no other terminal: its label goes on the strap
    if {$bot in {clkp clkn}} {
        lappend ::mimports [list $bot [expr {$ox + ($a+$c)/2.0}] [expr {($b+$d)/2.0}]]
    } else {
        term $bot Rd [expr {$ox + ($a+$c)/2.0}] [expr {$b + 0.3}] m4 R
    }
    return [expr {$y2 - $y1}]
}

# Matched pairs in units placed a b b a (common centroid in x).
proc abba {row pfx type w l nf da ga sa db gb sb {flip 0} {gside top}} {
    mos $row ${pfx}a1 $type $w $l $nf $da $ga $sa $flip $gside
    mos $row ${pfx}b1 $type $w $l $nf $db $gb $sb $flip $gside
    mos $row ${pfx}b2 $type $w $l $nf $db $gb $sb $flip $gside
    mos $row ${pfx}a2 $type $w $l $nf $da $ga $sa $flip $gside
}
# Hold pairs (cross-coupled: their offset only shifts the latch's hysteresis) side by side, one
# device a side with the fingers of two units.
proc ab {row pfx type w l nf da ga sa db gb sb {flip 0} {gside top}} {
    mos $row ${pfx}a $type $w $l [expr {2*$nf}] $da $ga $sa $flip $gside
    mos $row ${pfx}b $type $w $l [expr {2*$nf}] $db $gb $sb $flip $gside
}
proc tail {row name units d} {
    global S
    lassign $S(tail_u) w l
    mos $row $name nfet_01v8 $w $l $units $d nbd vss
}

# ---- row C: the clock pairs in one cluster, in latch order LF1, LF2, LD1, LD2; gates up,
# drains up (to the latches above, and LD2's down past the row), sources down (the tails) ----
set cx {}
foreach {pfx sa sb ga gb t} {
    XMC1 s1 h1 ckn ckp t1
    XMC2 s2 h2 ckp ckn t2
    XMC3 s3 h3 ckn ckp t3
    XMC4 s4 h4 ckp ckn t4
} {
    lappend cx $rowx(C)
    lassign $S([string tolower [string range $pfx 1 end]]) w nf n
    if {$n eq ""} { set n 2 }
    for {set i 0} {$i < $n / 2} {incr i} {
        abba C [expr {$n > 2 ? "${pfx}_$i" : $pfx}] nfet_01v8 $w 0.15 $nf $sa $ga $t $sb $gb $t
    }
}

# ---- rows T and T2: each tail in two pieces, one a row, under its clock pair; the reference
# diode and the vg replica between the F latches' and the D latches' tails ----
foreach {name units d} [list XMT1 $S(mt1) t1 XMT2 $S(mt2) t2] {
    tail T ${name}a [expr {($units + 1) / 2}] $d
}
lassign $S(tail_u) w l
mos T XMNB nfet_01v8 $w $l 1 nbd nbd vss
mos T XMNV nfet_01v8 $S(mnv) 0.15 1 vg vg vss
foreach {name units d} [list XMT3 $S(mt3) t3 XMT4 $S(mt4) t4] {
    tail T ${name}a [expr {($units + 1) / 2}] $d
}
foreach {name units d} [list XMT1 $S(mt1) t1 XMT2 $S(mt2) t2 XMT3 $S(mt3) t3 XMT4 $S(mt4) t4] {
    tail T2 ${name}b [expr {$units / 2}] $d
}

# ---- row L2: LF1, LF2 and LD1 (F runs from LF2 to its two neighbours), gates and drains up,
# sources down (to the clock pairs) ----
# LF1: its hold pair, then the swallow chain (b1, b2), then the five devices on s1 side by side
# (s1 short), XMB1 and XMA1 (F's gates) next to LF2
set latx(LF1) $rowx(L2)
lassign $S(mh1) w nf; ab L2 XMH1 nfet_01v8_lvt $w 0.15 $nf g1p g1n h1 g1n g1p h1
# (s1, a clock net, on the fewer columns of the devices that share it: par 1)
foreach {name d g s par} {XMB2 g1p modout b1 0  XMB3 b1 modin b2 0  XMB4 b2 p s1 1  XMA3 a1 dn s1 1
                          XMA2 a1 mpb s1 1  XMA2P a1 pb s1 1  XMB1 g1p outp s1 1  XMA1 g1n outn a1 0} {
    lassign $S([string tolower [string range $name 1 end]]) w nf
    mos L2 $name nfet_01v8_lvt $w 0.15 $nf $d $g $s 0 top $par
}
set latx(LF2) $rowx(L2)
lassign $S(md2) w nf; ab L2 XMD2 nfet_01v8_lvt $w 0.15 $nf outn g1p s2 outp g1n s2
lassign $S(mh2) w nf; ab L2 XMH2 nfet_01v8_lvt $w 0.15 $nf outp outn h2 outn outp h2
set latx(LD1) $rowx(L2)
lassign $S(md3) w nf; ab L2 XMD3 nfet_01v8_lvt $w 0.15 $nf g3n outp s3 g3p outn s3
lassign $S(mh3) w nf; ab L2 XMH3 nfet_01v8_lvt $w 0.15 $nf g3p g3n h3 g3n g3p h3

# ---- row L1: the inverters' NMOS under LF1, LD2 under its clock pair; sources up (towards the
# clock pairs), drains and gates down ----
lassign $S(mna) w nf; mos L1 XMNA1 nfet_01v8 $w 0.15 $nf mpb modin vss 1 bot
mos L1 XMNP nfet_01v8 $S(mnp) 0.15 1 pb p vss 1 bot
set rowx(L1) [expr {max($rowx(L1), [lindex $cx 3])}]
set latx(LD2) $rowx(L1)
lassign $S(md4) w nf; abba L1 XMD4 nfet_01v8_lvt $w 0.15 $nf dn g3p s4 modout g3n s4 1 bot
lassign $S(mh4) w nf; ab L1 XMH4 nfet_01v8_lvt $w 0.15 $nf modout dn h4 dn modout h4 1 bot

# ---- row R: the PMOS (one n-well) at the left, over LF1's hold pair and swallow chain, under
# vb's MIM (its bottom plate, vss, shields ib and the PMOS from the clock); LF1's loads and the
# bias resistors under the coupling MIMs (each latch's pair of loads sees one plate, so the clock
# it picks up is common to both sides); each latch's loads over that latch; sources and the
# loads' tops up (vdd), all else down ----
set pmos_x0 $rowx(R)
lassign $S(mpa) w nf; mos R XMPA1 pfet_01v8 $w 0.15 $nf mpb modin vdd 1 bot
mos R XMPP pfet_01v8 $S(mpp) 0.15 1 pb p vdd 1 bot
lassign $S(mpbias) w l
mos R XMPM pfet_01v8 $w $l 1 nbd ib vdd 1 bot
mos R XMPB pfet_01v8 $w $l 1 ib ib vdd 1 bot
mos R XMPV pfet_01v8 $w $l 1 vb ib vdd 1 bot
set pmos_x1 [expr {$rowx(R) - $GAP}]
set rowx(R) [expr {$rowx(R) + 0.6}]
set rowx(R) [expr {max($rowx(R), $latx(LF2) - 12.0)}]
res XRL1p res_high_po_1p41 $S(rl1) vdd g1p
res XRL1n res_high_po_1p41 $S(rl1) vdd g1n
res XRCp res_high_po_0p35 $S(rbias) vb ckp 3
res XRV res_high_po_0p35 $S(rbias) vb vg 3
res XRCn res_high_po_0p35 $S(rbias) vb ckn 3
set rowx(R) [expr {max($rowx(R), $latx(LF2) + 1.0)}]
res XRL2p res_high_po_1p41 $S(rl2) vdd outp
res XRL2n res_high_po_1p41 $S(rl2) vdd outn
set rowx(R) [expr {max($rowx(R), $latx(LD1) + 1.0)}]
res XRL3p res_high_po_1p41 $S(rl3) vdd g3p
res XRL3n res_high_po_1p41 $S(rl3) vdd g3n
res XRL4p res_high_po_1p41 $S(rl4) vdd modout
res XRL4n res_high_po_1p41 $S(rl4) vdd dn
# the MIMs over the row, 2 um apart (capm.11: 1.34 um from other metal3): vb's over the PMOS,
# then the coupling pair. Top plate (the smaller parasitic) on the gate side, bottom plate on
# the tank (R-17).
set wcc [expr {$S(cc) + 1.86}]
set wcv [expr {$S(cv) + 1.86}]
set xv [expr {max(($pmos_x0 + $pmos_x1) / 2.0, $wcv / 2.0 - 0.5)}]
mim XCV $S(cv) $S(cv) vb vss $xv
set hm [mim XCCp $S(cc) $S(cc) ckp clkp [expr {$xv + $wcv/2.0 + 2.0 + $wcc/2.0}] [expr {$resb(XRCp) + 0.6}]]
mim XCCn $S(cc) $S(cc) ckn clkn [expr {$xv + $wcv/2.0 + 4.0 + 1.5*$wcc}] [expr {$resb(XRCn) + 0.6}]
set rowh(R) [expr {max($rowh(R), $hm)}]
set rowx(R) [expr {max($rowx(R), $xv + $wcv/2.0 + 4.0 + 2*$wcc)}]

# ---- the vertical plan ----
# The ring's vss taps and the n-well tap's vdd join the terminals (their x is known now).
set xmax 0.0
foreach r $ROWS { set xmax [expr {max($xmax, $rowx($r))}] }
set rl -1.2
set rr [expr {$xmax + 0.2}]
set gx1 [expr {$rl - 1.0}]
set gx2 [expr {$rr + 1.0}]
set gy1 -1.0
foreach x [list [expr {$gx1 + 0.6}] [expr {$gx2 - 0.6}]] { lappend terms [list vss Td $x $gy1 m1 ring] }
lappend terms [list vdd Ru [expr {$pmos_x0 - 0.45}] 2.4 m1 R]
array set span {}
foreach t $terms {
    lassign $t net ch x
    lappend span($ch,$net) $x
}
set quiet {ckp ckn outp outn}
# A net in more than one channel gets one metal4 link (via3 at each of its tracks), at the free x
# that lengthens its tracks least: 0.75 um at least from the links beside it and from the MIMs' metal4
# drops. Metal4 passes over the rows' metal1 and the channels' metal2 drops and metal3 tracks.
array set link {}
set links {}
proc chidx {ch} { return [lsearch $::chans $ch] }
set m4x {}
foreach t $terms { if {[lindex $t 4] eq "m4"} { lappend m4x [lindex $t 2] } }
set allnets {}
foreach t $terms { set n [lindex $t 0]; if {[lsearch $allnets $n] < 0} { lappend allnets $n } }
foreach net [lsort $allnets] {
    set chs {}
    foreach ch $chans { if {[info exists span($ch,$net)]} { lappend chs $ch } }
    if {[llength $chs] < 2} continue
    set i1 [chidx [lindex $chs 0]]; set i2 [chidx [lindex $chs end]]
    # a clock net's or F's link keeps 1.5 um from the others, as their tracks keep a spare track
    set q [expr {[lsearch $quiet $net] >= 0}]
    set near {}
    foreach x $m4x { lappend near $x 0.75 }
    foreach l $links {
        lassign $l lx j1 j2 lq
        if {$j1 <= $i2 && $j2 >= $i1} { lappend near $lx [expr {($q || $lq) ? $QGAP : 0.75}] }
    }
    # the slot that lengthens the net's tracks least
    set xs {}
    foreach ch $chs { lappend xs {*}$span($ch,$net) }
    set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
    set xl ""; set best 1e9
    for {set x -0.5} {$x <= $xmax} {set x [q [expr {$x + 0.05}]]} {
        if {$x < -0.5 || $x > $xmax} continue
        set ok 1
        foreach {nx d} $near { if {abs($nx - $x) < $d} { set ok 0; break } }
        # a link across row R keeps off the MIMs' metal4 plates
        if {$i1 <= [chidx Rd] && $i2 >= [chidx Ru]} {
            foreach m $mims { lassign $m ox a b c d; if {$x > $ox + $a - 0.6 && $x < $ox + $c + 0.6} { set ok 0 } }
        }
        if {!$ok} continue
        set cost 0.0
        foreach ch $chs {
            set a [tcl::mathfunc::min {*}$span($ch,$net)]; set b [tcl::mathfunc::max {*}$span($ch,$net)]
            set cost [expr {$cost + max(0.0, $a - $x) + max(0.0, $x - $b)}]
        }
        if {$cost < $best - 1e-9} { set best $cost; set xl $x }
    }
    if {$xl eq ""} { error "no link slot for $net" }
    set link($net) [list $xl $chs]
    lappend links [list $xl $i1 $i2 $q]
    foreach ch $chs { lappend span($ch,$net) $xl }
}
# Tracks: each net's metal3 runs from its first to its last drop (0.7 um at least: metal3's least
# area). Nets share a track where their runs leave 0.4 um between them (left edge first). The
# clock nets and F each take a track of their own with an empty one beside it where their run is
# longer than QLEN: their neighbours' coupling was most of their wiring load.
array set tk {}
foreach ch $chans {
    set iv {}
    foreach key [array names span $ch,*] {
        set net [lindex [split $key ,] 1]
        set x1 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.21}]
        set x2 [expr {max([tcl::mathfunc::max {*}$span($key)] + 0.21, $x1 + 0.7)}]
        lappend iv [list $net $x1 $x2]
    }
    set iv [lsort -real -index 1 $iv]
    set n 0
    foreach i $iv {
        lassign $i net x1 x2
        if {[lsearch $quiet $net] >= 0 && $x2 - $x1 > $QLEN} { set tk($ch,$net) [list [expr {$n + 1}] $x1 $x2]; incr n 2 }
    }
    if {$n > 0} { incr n }
    set ends {}
    foreach i $iv {
        lassign $i net x1 x2
        if {[info exists tk($ch,$net)]} continue
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.4 > $x1} { incr k }
        if {$k == [llength $ends]} { lappend ends $x2 } else { lset ends $k $x2 }
        set tk($ch,$net) [list [expr {$n + $k}] $x1 $x2]
    }
    set ntk($ch) [expr {$n + [llength $ends]}]
}
proc chh {ch} { global ntk PITCH CHM; if {$ntk($ch) == 0} { return 0.0 }; return [expr {2*$CHM + $ntk($ch) * $PITCH}] }

# Bottom to top: Td, the substrate tap row, T, Tu, then each row between its two channels.
set y 0.0
set tapys {}
foreach r $ROWS {
    set base(${r}d) $y
    set y [expr {$y + [chh ${r}d]}]
    # a substrate tap row under each NMOS row (latch-up: every NMOS within 15 um of a tap)
    if {$r ne "R" && $r ne "T2"} { lappend tapys [expr {$y + 0.25}]; set y [expr {$y + 0.9}] }
    set g [expr {$r eq "R" ? 0.8 : 0.3}]
    set y [expr {$y + $g}]
    set rowc($r) [expr {$y + $rowh($r)/2.0}]
    set y [expr {$y + $rowh($r) + $g}]
    set base(${r}u) $y
    set y [expr {$y + [chh ${r}u]}]
}
set ytop $y
foreach ch $chans { set l {}; foreach key [array names tk $ch,*] { lappend l "[lindex [split $key ,] 1]:[lindex $tk($key) 0]" }; puts "cml23 channel $ch: [lsort -dictionary $l]" }
foreach r $ROWS { puts "cml23 plan: row $r at [format %.2f $rowc($r)] ($rowh($r) tall, [format %.1f $rowx($r)] long); tracks below $ntk(${r}d), above $ntk(${r}u)" }
proc tracky {ch net} {
    global base tk CHM PITCH
    if {![info exists tk($ch,$net)]} { error "net $net has no track in channel $ch" }
    return [expr {$base($ch) + $CHM + ([lindex $tk($ch,$net) 0] + 0.5) * $PITCH}]
}

# ---- place the devices ----
foreach p $placed {
    lassign $p name cd row ox
    box 0 0 0 0
    getcell $cd child 0 0 parent [q $ox]um [q $rowc($row)]um
    identify $name
}
foreach s $straps {
    lassign $s layer x1 y1 x2 y2 row
    rect $layer $x1 [expr {$y1 + $rowc($row)}] $x2 [expr {$y2 + $rowc($row)}]
}
foreach j $jumpers {
    lassign $j x1 x2 y
    rect metal1 [expr {$x1 - 0.125}] [expr {$y + $rowc(R) - 0.15}] [expr {$x2 + 0.125}] [expr {$y + $rowc(R) + 0.15}]
}

# ---- the guard ring (the kit's guard_ring procedure), tapped into vss ----
# drawn first: the procedure paints the substrate type (psub) over all it encloses ...
set gy2 [expr {$ytop + 1.0}]
box [q [expr {($gx1+$gx2)/2.0}]]um [q [expr {($gy1+$gy2)/2.0}]]um [q [expr {($gx1+$gx2)/2.0}]]um [q [expr {($gy1+$gy2)/2.0}]]um
sky130::guard_ring [expr {$gx2 - $gx1}] [expr {$gy2 - $gy1}] [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_type psub full_metal 1 \
     glc 1 grc 1 gtc 1 gbc 1 rlcov 100 tbcov 100 viagb 0 viagt 0 viagl 0 viagr 0}]
# ... which Magic then extracts as a region apart from the devices' substrate: erased, so that
# the ring and the tap row tie the one substrate under every NMOS
box [q [expr {$gx1 - 1.0}]]um [q [expr {$gy1 - 1.0}]]um [q [expr {$gx2 + 1.0}]]um [q [expr {$gy2 + 1.0}]]um
erase psub
# ---- the substrate tap rows under the NMOS rows, each joined to the ring at both ends; the
# PMOS n-well and its tap ----
foreach tapy $tapys {
    rect psubdiff $gx1 [expr {$tapy - 0.25}] $gx2 [expr {$tapy + 0.25}]
    rect psubdiffcont [expr {$rl + 0.5}] [expr {$tapy - 0.085}] [expr {$rr - 0.5}] [expr {$tapy + 0.085}]
    rect locali $gx1 [expr {$tapy - 0.145}] $gx2 [expr {$tapy + 0.145}]
}
set nwy1 [expr {$rowc(R) - 2.2}]
set nwy2 [expr {$rowc(R) + 3.0}]
rect nwell [expr {$pmos_x0 - 1.0}] $nwy1 [expr {$pmos_x1 + 0.5}] $nwy2
set ny [expr {$nwy2 - 0.6}]
rect nsubdiff [expr {$pmos_x0 - 0.7}] [expr {$ny - 0.25}] [expr {$pmos_x1 + 0.2}] [expr {$ny + 0.25}]
rect nsubdiffcont [expr {$pmos_x0 - 0.5}] [expr {$ny - 0.085}] [expr {$pmos_x1}] [expr {$ny + 0.085}]
rect locali [expr {$pmos_x0 - 0.7}] [expr {$ny - 0.145}] [expr {$pmos_x1 + 0.2}] [expr {$ny + 0.145}]
rect mcon [expr {$pmos_x0 - 0.5}] [expr {$ny - 0.085}] [expr {$pmos_x1}] [expr {$ny + 0.085}]
rect metal1 [expr {$pmos_x0 - 0.7}] [expr {$ny - 0.15}] [expr {$pmos_x1 + 0.2}] [expr {$ny + 0.15}]

# ---- drops, links, tracks ----
foreach t $terms {
    lassign $t net ch x y layer row
    if {$row ne "ring"} { set y [expr {$y + $rowc($row)}] }
    set ty [tracky $ch $net]
    if {$layer eq "m1"} {
        # the ring's side is local interconnect only: an mcon under the via pad
        if {$row eq "ring"} { sq mcon $x $y 0.17 }
        via1 $x $y
        rect metal2 [expr {$x - $DW/2}] [expr {min($y,$ty)}] [expr {$x + $DW/2}] [expr {max($y,$ty)}]
        via2 $x $ty
    } else {
        rect metal4 [expr {$x - 0.21}] [expr {min($y,$ty)}] [expr {$x + 0.21}] [expr {max($y,$ty)}]
        via3 $x $ty
    }
}
foreach net [array names link] {
    lassign $link($net) xl chs
    set ys {}
    foreach ch $chs { lappend ys [tracky $ch $net] }
    rect metal4 [expr {$xl - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$xl + 0.15}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via3 $xl $y }
}
foreach key [array names tk] {
    lassign [split $key ,] ch net
    lassign $tk($key) k x1 x2
    set ty [tracky $ch $net]
    rect metal3 $x1 [expr {$ty - $TW/2}] $x2 [expr {$ty + $TW/2}]
}

# ---- ports: a label on metal3 on each port's track, in this cell ----
set k 1
foreach p {vdd vss ib clkp clkn p modin outp outn modout} {
    set done 0
    foreach ch [lreverse $chans] {
        if {$done || ![info exists span($ch,$p)]} continue
        set x [tcl::mathfunc::min {*}$span($ch,$p)]
        set ty [tracky $ch $p]
        box [q [expr {$x - 0.15}]]um [q [expr {$ty - 0.15}]]um [q [expr {$x + 0.15}]]um [q [expr {$ty + 0.15}]]um
        label $p c metal3
        port make $k
        incr k
        set done 1
    }
    foreach m $mimports {
        lassign $m net x y
        if {$done || $net ne $p} continue
        box [q [expr {$x - 0.15}]]um [q [expr {$y + $rowc(R) - 0.15}]]um [q [expr {$x + 0.15}]]um [q [expr {$y + $rowc(R) + 0.15}]]um
        label $p c metal4
        port make $k
        incr k
        set done 1
    }
    if {!$done} { error "port $p has no track" }
}

select top cell
puts "cml23: [box size] (internal units)"
save cml23
gds write cml23.gds
quit -noprompt
