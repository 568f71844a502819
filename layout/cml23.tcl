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
set GAP 1.5          ;# between devices in a row: the gate strap's via pad and a link slot
set PITCH 0.8        ;# metal3 track pitch (0.42 track, 0.3 rule + via pads)
set TW 0.42          ;# metal3 track width (via3's metal3 pad)
set DW 0.2           ;# metal2 drop width
set CHM 0.7          ;# channel margin to the rows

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
set devs {}
array set dev {}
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

# Terminals: {net chan x y layer}: layer m1 (a via1 pad, then a metal2 drop) or m4 (a metal4
# drop); the drop runs to the net's track in channel chan.
set terms {}
set placed {}
set rowx(A) 0.0
set rowx(B) 0.0
set rowh(A) 0.0
set rowh(B) 0.0

# place NAME on ROW after the last device there; returns the offset of its origin
proc put {row name type params} {
    global rowx rowh placed GAP
    lassign [gen $name $type $params] cd r
    lassign [bbox_of $r] x1 y1 x2 y2
    set ox [expr {$rowx($row) - $x1}]
    set rowx($row) [expr {$ox + $x2 + $GAP}]
    set rowh($row) [expr {max($rowh($row), 2*max(abs($y1),abs($y2)))}]
    lappend placed [list $name $cd $row $ox]
    return [list $ox $r $x1 $y1 $x2 $y2]
}
proc term {net chan x y layer row} {
    global terms
    lappend terms [list $net $chan $x $y $layer $row]
}

# A MOS: d g s nets; sources down, drains up (flip = 1 on row B: sources up, drains down).
# Gates: the poly contacts of each side strapped in metal1 out to a via pad left of the device.
proc mos {row name type w l nf d g s {flip 0}} {
    global GAP
    set topc 1; set botc 0
    if {$flip} { set topc 0; set botc 1 }
    set p [list w $w l $l nf $nf guard 0 topc $topc botc $botc full_metal 1]
    lassign [put $row $name $type $p] ox r x1 y1 x2 y2
    if {$row eq "A"} { set up 1a; set dn 0 } else { set up 2; set dn 1b }
    set cols [concat [of_type $r ndiffc] [of_type $r pdiffc]]
    set cols [lsort -real -index 0 $cols]
    set k 0
    foreach c $cols {
        lassign $c a b cc dd
        set x [expr {$ox + ($a+$cc)/2.0}]
        set isd [expr {$k % 2}]
        if {$flip} { set isd [expr {1 - $isd}] }
        if {$isd} {
            # drain (row A: up) / row B flipped: the drain column goes down
            if {$flip} { term $d $dn $x [expr {$b + 0.18}] m1 $row } else { term $d $up $x [expr {$dd - 0.18}] m1 $row }
        } else {
            if {$flip} { term $s $up $x [expr {$dd - 0.18}] m1 $row } else { term $s $dn $x [expr {$b + 0.18}] m1 $row }
        }
        incr k
    }
    # gate straps, one a side that has poly contacts
    set pcs [of_type $r polycont]
    foreach side {top bot} {
        set xs {}; set yc {}
        foreach c $pcs {
            lassign $c a b cc dd
            set y [expr {($b+$dd)/2.0}]
            if {($side eq "top" && $y > 0) || ($side eq "bot" && $y < 0)} { lappend xs [expr {($a+$cc)/2.0}]; set yc $y }
        }
        if {$xs eq ""} continue
        set xp [expr {$ox + $x1 - 0.45}]
        set xe [expr {$ox + [lindex $xs end] + 0.145}]
        lappend ::straps [list metal1 $xp [expr {$yc-0.115}] $xe [expr {$yc+0.115}] $row]
        if {$side eq "top"} { term $g $up $xp $yc m1 $row } else { term $g $dn $xp $yc m1 $row }
    }
}

# A resistor (res_high_po_*): top head on net a (up), bottom head on net b (down)
proc res {name type l a b} {
    lassign [put B $name $type [list l $l guard 0]] ox r
    set heads [of_type $r xpolycontact]
    foreach h $heads {
        lassign $h x1 y1 x2 y2
        set x [expr {$ox + ($x1+$x2)/2.0}]
        if {$y1 > 0} { term $a 2 $x [expr {($y1+$y2)/2.0}] m1 B } else { term $b 1b $x [expr {($y1+$y2)/2.0}] m1 B }
    }
}

# A MIM (cap_mim_m3_1): top plate (metal4 over the contact) up, bottom plate (metal4 strap over
# the via3 row at its right) down
proc mim {name w l top bot} {
    lassign [put B $name cap_mim_m3_1 [list w $w l $l]] ox r
    lassign [lindex [of_type $r mimcapcontact] 0] a b c d
    term $top 2 [expr {$ox + ($a+$c)/2.0}] [expr {$d - 0.3}] m4 B
    lassign [lindex [of_type $r via3] end] a b c d
    term $bot 1b [expr {$ox + ($a+$c)/2.0}] [expr {$b + 0.3}] m4 B
}

# ---- row A: the NMOS ----
# Matched pairs in units placed a b b a (common centroid in x). The latches' logic stands in the
# order the data passes (LF2, LF1, LD2, LD1: F and D each run to their neighbour), the four clock
# pairs and their tails together at the right, under the coupling capacitors.
set straps {}
proc abba {pfx type w l nf da ga sa db gb sb} {
    mos A ${pfx}a1 $type $w $l $nf $da $ga $sa
    mos A ${pfx}b1 $type $w $l $nf $db $gb $sb
    mos A ${pfx}b2 $type $w $l $nf $db $gb $sb
    mos A ${pfx}a2 $type $w $l $nf $da $ga $sa
}
# the NAND (mpb), under its PMOS
mos A XMNA2 nfet_01v8 1.5 0.15 1 na p vss
mos A XMNA1 nfet_01v8 1.5 0.15 1 mpb modin na
# LF2's data and hold pairs
abba XMD2 nfet_01v8_lvt 2 0.15 1 outn g1p s2 outp g1n s2
abba XMH2 nfet_01v8_lvt 2 0.15 1 outp outn h2 outn outp h2
# LF1's logic and hold pair
abba XMH1 nfet_01v8_lvt 1.5 0.15 1 g1p g1n h1 g1n g1p h1
mos A XMB1 nfet_01v8_lvt 1.5 0.15 2 g1p outp s1
mos A XMA1 nfet_01v8_lvt 2 0.15 3 g1n outn a1
mos A XMA2 nfet_01v8_lvt 2 0.15 2 a1 mpb s1
mos A XMA3 nfet_01v8_lvt 1.5 0.15 2 a1 dn s1
mos A XMB2 nfet_01v8_lvt 2 0.15 4 g1p modout b1
mos A XMB3 nfet_01v8_lvt 2 0.15 4 b1 modin b2
mos A XMB4 nfet_01v8_lvt 2 0.15 4 b2 p s1
# LD2's and LD1's data and hold pairs
abba XMD4 nfet_01v8_lvt 1.5 0.15 1 dn g3p s4 modout g3n s4
abba XMH4 nfet_01v8_lvt 1.5 0.15 1 modout dn h4 dn modout h4
abba XMD3 nfet_01v8_lvt 1.5 0.15 1 g3n outp s3 g3p outn s3
abba XMH3 nfet_01v8_lvt 1.5 0.15 1 g3p g3n h3 g3n g3p h3
# the clock cluster: tails and clock pairs (S = sample half, H = hold half), the reference diode
# XMNB in its middle beside the tails it sets
set clk_x0 $rowx(A)
mos A XMT2 nfet_01v8 2 0.5 18 t2 nbd vss
abba XMC2 nfet_01v8 2.5 0.15 2 s2 ckp t2 h2 ckn t2
mos A XMT1 nfet_01v8 2 0.5 13 t1 nbd vss
abba XMC1 nfet_01v8 2 0.15 2 s1 ckn t1 h1 ckp t1
mos A XMNB nfet_01v8 2 0.5 1 nbd nbd vss
mos A XMNV nfet_01v8 1.23 0.15 1 vg vg vss
abba XMC4 nfet_01v8 2 0.15 2 s4 ckp t4 h4 ckn t4
mos A XMT4 nfet_01v8 2 0.5 13 t4 nbd vss
abba XMC3 nfet_01v8 2 0.15 2 s3 ckn t3 h3 ckp t3
mos A XMT3 nfet_01v8 2 0.5 13 t3 nbd vss
set clk_x1 $rowx(A)

# ---- row B: the PMOS (one n-well) at the left over the NAND, the loads over their latches, the
# clock coupling and bias over the clock cluster ----
set pmos_x0 $rowx(B)
mos B XMPA1 pfet_01v8 3 0.15 1 mpb modin vdd 1
mos B XMPA2 pfet_01v8 3 0.15 1 mpb p vdd 1
mos B XMPM pfet_01v8 2 1 1 nbd ib vdd 1
mos B XMPB pfet_01v8 2 1 1 ib ib vdd 1
mos B XMPV pfet_01v8 2 1 1 vb ib vdd 1
set pmos_x1 [expr {$rowx(B) - $GAP}]
set rowx(B) [expr {$rowx(B) + 0.6}]
res XRL2p res_high_po_1p41 3.14 vdd outp
res XRL2n res_high_po_1p41 3.14 vdd outn
res XRL1p res_high_po_1p41 4.45 vdd g1p
res XRL1n res_high_po_1p41 4.45 vdd g1n
res XRL4p res_high_po_1p41 4.45 vdd modout
res XRL4n res_high_po_1p41 4.45 vdd dn
res XRL3p res_high_po_1p41 4.45 vdd g3p
res XRL3n res_high_po_1p41 4.45 vdd g3n
# the coupling group centred over the clock cluster
set wclk [expr {2 * 11.2 + 8 + 3 * 1.27 + 6 * 2.0 + 6 * $GAP}]
set rowx(B) [expr {max($rowx(B), ($clk_x0 + $clk_x1 - $wclk) / 2.0)}]
res XRCp res_high_po_0p35 19.1 vb ckp
mim XCCp 11.2 11.2 clkp ckp
res XRV res_high_po_0p35 19.1 vb vg
mim XCV 8 8 vb vss
mim XCCn 11.2 11.2 clkn ckn
res XRCn res_high_po_0p35 19.1 vb ckn

# ---- the vertical plan ----
# The ring's vss taps and the n-well tap's vdd join the terminals (their x is known now).
set xmax [expr {max($rowx(A), $rowx(B))}]
set rl -1.2
set rr [expr {$xmax + 0.2}]
set gx1 [expr {$rl - 1.0}]
set gx2 [expr {$rr + 1.0}]
set gy1 -1.0
foreach x [list [expr {$gx1 + 0.6}] [expr {$gx2 - 0.6}]] { lappend terms [list vss 0 $x $gy1 m1 ring] }
lappend terms [list vdd 2 [expr {$pmos_x0 - 0.45}] 2.4 m1 B]
set chans {0 1a 1b 2}
array set span {}
foreach t $terms {
    lassign $t net ch x
    lappend span($ch,$net) $x
}
# A net in more than one channel gets one metal2 link, at the free x nearest its first terminal:
# 0.54 um at least from every drop of the channels it passes and from the links beside it.
array set link {}
set links {}
proc chidx {ch} { return [lsearch {0 1a 1b 2} $ch] }
set allnets {}
foreach t $terms { set n [lindex $t 0]; if {[lsearch $allnets $n] < 0} { lappend allnets $n } }
foreach net [lsort $allnets] {
    set chs {}
    foreach ch $chans { if {[info exists span($ch,$net)]} { lappend chs $ch } }
    if {[llength $chs] < 2} continue
    set i1 [chidx [lindex $chs 0]]; set i2 [chidx [lindex $chs end]]
    set near {}
    foreach t $terms {
        set i [chidx [lindex $t 1]]
        if {$i >= $i1 && $i <= $i2} { lappend near [lindex $t 2] }
    }
    foreach l $links {
        lassign $l lx j1 j2
        if {$j1 <= $i2 && $j2 >= $i1} { lappend near $lx }
    }
    set x0 [lindex $span([lindex $chs 0],$net) 0]
    set xl ""
    for {set k 1} {$k < 4000} {incr k} {
        set dx [expr {($k / 2) * 0.05 * (($k % 2) ? 1 : -1)}]
        set x [q [expr {$x0 + $dx}]]
        if {$x < -0.5 || $x > $xmax} continue
        set ok 1
        foreach nx $near { if {abs($nx - $x) < 0.54} { set ok 0; break } }
        if {$ok} { set xl $x; break }
    }
    if {$xl eq ""} { error "no link slot for $net" }
    set link($net) [list $xl $chs]
    lappend links [list $xl $i1 $i2]
    foreach ch $chs { lappend span($ch,$net) $xl }
}
# Tracks: each net's metal3 runs from its first to its last drop (0.7 um at least: metal3's least
# area). Nets share a track where their runs leave 0.4 um between them (left edge first). The
# clock nets and F each take a track of their own with an empty one beside it: their
# neighbours' coupling was most of their wiring load.
set quiet {ckp ckn outp outn}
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
        if {[lsearch $quiet $net] >= 0} { set tk($ch,$net) [list [expr {$n + 1}] $x1 $x2]; incr n 2 }
    }
    if {$n > 0} { incr n }
    set ends {}
    foreach i $iv {
        lassign $i net x1 x2
        if {[lsearch $quiet $net] >= 0} continue
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 0.4 > $x1} { incr k }
        if {$k == [llength $ends]} { lappend ends $x2 } else { lset ends $k $x2 }
        set tk($ch,$net) [list [expr {$n + $k}] $x1 $x2]
    }
    set ntk($ch) [expr {$n + [llength $ends]}]
}
proc chh {ch} { global ntk PITCH CHM; return [expr {2*$CHM + $ntk($ch) * $PITCH}] }

set y [expr {0.0}]
set base(0) $y
set y [expr {$y + [chh 0]}]
set tapy [expr {$y + 0.25}]
set y [expr {$y + 0.9}]
set rowc(A) [expr {$y + $rowh(A)/2.0}]
set y [expr {$y + $rowh(A) + 0.2}]
set base(1a) $y
set y [expr {$y + [chh 1a]}]
set base(1b) $y
set y [expr {$y + [chh 1b]}]
set y [expr {$y + 0.8}]
set rowc(B) [expr {$y + $rowh(B)/2.0}]
set y [expr {$y + $rowh(B) + 0.8}]
set base(2) $y
set y [expr {$y + [chh 2]}]
set ytop $y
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
# ---- the substrate tap row under the NMOS, the PMOS n-well and its tap ----
rect psubdiff $rl [expr {$tapy - 0.25}] $rr [expr {$tapy + 0.25}]
rect psubdiffcont [expr {$rl + 0.5}] [expr {$tapy - 0.085}] [expr {$rr - 0.5}] [expr {$tapy + 0.085}]
rect locali $rl [expr {$tapy - 0.145}] $rr [expr {$tapy + 0.145}]
set nwy1 [expr {$rowc(B) - 2.2}]
set nwy2 [expr {$rowc(B) + 3.0}]
rect nwell [expr {$pmos_x0 - 1.0}] $nwy1 [expr {$pmos_x1 + 0.5}] $nwy2
set ny [expr {$nwy2 - 0.6}]
rect nsubdiff [expr {$pmos_x0 - 0.7}] [expr {$ny - 0.25}] [expr {$pmos_x1 + 0.2}] [expr {$ny + 0.25}]
rect nsubdiffcont [expr {$pmos_x0 - 0.5}] [expr {$ny - 0.085}] [expr {$pmos_x1}] [expr {$ny + 0.085}]
rect locali [expr {$pmos_x0 - 0.7}] [expr {$ny - 0.145}] [expr {$pmos_x1 + 0.2}] [expr {$ny + 0.145}]
rect mcon [expr {$pmos_x0 - 0.5}] [expr {$ny - 0.085}] [expr {$pmos_x1}] [expr {$ny + 0.085}]
rect metal1 [expr {$pmos_x0 - 0.7}] [expr {$ny - 0.15}] [expr {$pmos_x1 + 0.2}] [expr {$ny + 0.15}]

# the tap row joins the ring at both ends
rect psubdiff $gx1 [expr {$tapy - 0.25}] $rl [expr {$tapy + 0.25}]
rect psubdiff $rr [expr {$tapy - 0.25}] $gx2 [expr {$tapy + 0.25}]
rect locali $gx1 [expr {$tapy - 0.145}] $rl [expr {$tapy + 0.145}]
rect locali $rr [expr {$tapy - 0.145}] $gx2 [expr {$tapy + 0.145}]

# ---- drops, links, tracks ----
foreach t $terms {
    lassign $t net ch x y layer row
    if {$row eq "A" || $row eq "B"} { set y [expr {$y + $rowc($row)}] }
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
    rect metal2 [expr {$xl - $DW/2}] [tcl::mathfunc::min {*}$ys] [expr {$xl + $DW/2}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys { via2 $xl $y }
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
    foreach ch {2 1b 1a 0} {
        if {$done || ![info exists span($ch,$p)]} continue
        set x [tcl::mathfunc::min {*}$span($ch,$p)]
        set ty [tracky $ch $p]
        box [q [expr {$x - 0.15}]]um [q [expr {$ty - 0.15}]]um [q [expr {$x + 0.15}]]um [q [expr {$ty + 0.15}]]um
        label $p c metal3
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
