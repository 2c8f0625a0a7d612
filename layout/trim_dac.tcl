# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/trim_dac.tcl

set top trim_dac
source [file join [file dirname [info script]] common.tcl]

# m2 track from a trunk or from x1 to x2, dropped onto the trunk where the net has one
proc track {net x1 x2 y} {
    global trunk vias
    if {[info exists trunk($net)]} {
        set x1 [expr {$trunk($net) - 0.3}]
        via via2 $trunk($net) $y 0.28
        lappend vias($net) $y
    }
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# tap strip from the rail's trunk to xend, centred on y
proc tap {y xend rail diff contact} {
    global trunk vias xstart
    rect $diff [expr {$xstart - 1.0}] [expr {$y - 0.205}] $xend [expr {$y + 0.205}]
    rect locali [expr {$xstart - 0.96}] [expr {$y - 0.085}] [expr {$xend - 0.04}] [expr {$y + 0.085}]
    rect $contact [expr {$xstart - 0.88}] [expr {$y - 0.085}] [expr {$xend - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$xstart - 0.88}] [expr {$y - 0.085}] [expr {$xend - 0.12}] [expr {$y + 0.085}]
    rect metal1 $trunk($rail) [expr {$y - 0.115}] [expr {$xend - 0.06}] [expr {$y + 0.115}]
    foreach layer {metal1 metal2} { via $layer $trunk($rail) $y 0.4 }
    via via1 $trunk($rail) $y 0.26
    via via2 $trunk($rail) $y 0.28
    lappend vias($rail) $y
    return [expr {$y + 0.205}]
}

# one row of small transistors {cell {source drain gate}} on the previous row's top:
# sources and drains dropped onto m2 tracks below, gates onto tracks above, a tap strip on top
proc row {ybase units below above tap} {
    global geom xstart
    set y [expr {$ybase + 0.5 * [llength $below] + 0.6}]
    set x $xstart
    set previous {}
    set pins {}
    foreach unit $units {
        lassign $unit cell nets
        set g $geom($cell)
        if {$previous ne {}} { set x [expr {$x + [dict get $previous x2] - [dict get $g x1] + 0.35}] }
        set previous $g
        lassign [dict get $g diff] dx1 dy1 dx2 dy2
        lassign [dict get $g gate] gx1 gy1 gx2 gy2
        set y0 [expr {$y - $dy1}]
        getcell $cell child 0 0 parent [u $x] [u $y0]
        lassign $nets source drain gate
        set ymid [expr {$y0 + ($dy1 + $dy2) / 2.0}]
        set sx [expr {$x + $dx1 + 0.085}]
        set dx [expr {$x + $dx2 - 0.085}]
        lappend pins [list $sx $ymid down $source]
        if {$source eq $drain && $drain eq $gate} {
            rect metal1 [expr {$sx - 0.115}] [expr {$y0 + $dy1 - 0.06}] [expr {$dx + 0.115}] [expr {$y0 + $gy2 + 0.03}]
        } else {
            lappend pins [list $dx $ymid down $drain]
            lappend pins [list [expr {$x + ($gx1 + $gx2) / 2.0}] [expr {$y0 + ($gy1 + $gy2) / 2.0}] up $gate]
        }
    }
    set xend [expr {$x + [dict get $previous x2]}]

    set ytop $y
    foreach pin $pins {
        lassign $pin px py side
        if {$side eq "up"} { set ytop [expr {max($ytop, $py + 0.6)}] }
    }
    set i 0
    foreach net $below { set level(down,$net) [expr {$y - 0.6 - 0.5 * $i}]; incr i }
    set i 0
    foreach net $above { set level(up,$net) [expr {$ytop + 0.5 * $i}]; incr i }

    foreach pin $pins {
        lassign $pin px py side net
        set ty $level($side,$net)
        set end [expr {$side eq "down" ? -0.2 : 0.2}]
        rect metal1 [expr {$px - 0.13}] [expr {min($py, $ty + $end)}] [expr {$px + 0.13}] [expr {max($py, $ty + $end)}]
        via via1 $px $ty 0.26
        lappend xs($side,$net) $px
    }
    foreach key [array names xs] {
        set net [lindex [split $key ,] 1]
        track $net [expr {[tcl::mathfunc::min {*}$xs($key)] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs($key)] + 0.3}] $level($key)
    }
    return [list $xend [tap [expr {$ytop + 0.5 * [llength $above] + 0.4}] $xend {*}$tap]]
}

# resistors laid along x and stacked {cell left right}, each end run on m2 to its trunk
proc bank {ybase resistors tap} {
    global geom xstart
    set y [expr {$ybase + 1.5}]
    set xend $xstart
    foreach resistor $resistors {
        lassign $resistor cell left right
        lassign [dict get $geom($cell) head] hx1 hy1 hx2 hy2
        set x [expr {$xstart - $hy1}]
        getcell $cell 90 child 0 0 parent [u $x] [u $y]
        set xl [expr {$x + $hy1 + 0.6}]
        set xr [expr {$x + $hy2 - 0.6}]
        set xend [expr {max($xend, $x + $hy2)}]
        foreach {net xh dy} [list $left $xl 0.35 $right $xr -0.35] {
            rect metal1 [expr {$xh - 0.2}] [expr {$y + $dy - 0.2}] [expr {$xh + 0.2}] [expr {$y + $dy + 0.2}]
            via via1 $xh [expr {$y + $dy}] 0.26
            track $net 0 [expr {$xh + 0.3}] [expr {$y + $dy}]
        }
        set y [expr {$y + 2.2}]
    }
    return [tap [expr {$y - 0.7}] $xend {*}$tap]
}

# cascode unit of two fingers centred on (x, y): outer diffusions on casc, the middle one on
# its drain net; both gate pads joined by a loop of metal1 round its right side, which runs on
# to the gate track at ytrack
proc unit {cell x y drain gate ytrack} {
    global geom strap_edge strap_outer pad_step
    set g $geom($cell)
    lassign [dict get $g diff] dx1 dy1 dx2 dy2
    lassign [dict get $g gate] gx1 gy1 gx2 gy2
    set nf [dict get [dict get $g args] nf]
    set pitch [expr {($dx2 - $dx1 - 0.17) / $nf}]
    set shift [expr {($dy1 + $dy2) / 2.0}]
    getcell $cell child 0 0 parent [u $x] [u [expr {$y - $shift}]]
    set half [expr {($dy2 - $dy1) / 2.0}]
    set low [expr {$y + $gy1 - $shift + 0.085}]
    set high [expr {$y + $gy2 - $shift - 0.085}]
    set xs [expr {$x + $dx1 + 0.085}]
    if {$gate eq "vss"} {
        rect metal1 [expr {$xs - 0.115}] [expr {$y + $half - 0.3}] [expr {$xs + $nf * $pitch + 0.115}] [expr {$high + 0.115}]
        rect metal1 [expr {$xs - 0.115}] [expr {$low - 0.115}] [expr {$xs + $nf * $pitch + 0.115}] [expr {$y - $half + 0.3}]
        rect metal1 [expr {$x - 0.3}] [expr {$ytrack < $y ? $low : $high}] [expr {$x + 0.3}] $ytrack
        return
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set xj [expr {$xs + $j * $pitch}]
        set on_drain [expr {$j % 2 == 1}]
        set upper [expr {$on_drain == ($drain eq "out")}]
        set extent [expr {min($half - 0.15, $strap_outer - 0.05)}]
        set y1 [expr {$upper ? $y + $strap_edge + 0.05 : $y - $extent}]
        set y2 [expr {$upper ? $y + $extent : $y - $strap_edge - 0.05}]
        rect metal1 [expr {$xj - 0.13}] [expr {$y1 - 0.05}] [expr {$xj + 0.13}] [expr {$y2 + 0.05}]
        rect via1 [expr {$xj - 0.13}] $y1 [expr {$xj + 0.13}] $y2
    }

    # every finger contacted at both ends: the generator's pads alternate, so the missing ones are
    # added, and each pad gets a second row of contacts on its outer side under a poly and li bar
    # that joins the pads of the unit. The upper row's metal1 stays off the left finger's pads,
    # which keeps it clear of the strip beside them, and those pads reach the metal through the
    # bars.
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} { lappend fingers [expr {$xs + ($i + 0.5) * $pitch}] }
    set f1 [expr {[lindex $fingers 0] - 0.165}]
    set f2 [expr {[lindex $fingers end] + 0.165}]
    set upper_left [expr {$nf == 1 ? $x - 0.145 : $x + 0.095}]
    set outer_low [expr {$low - $pad_step}]
    set outer_high [expr {$high + $pad_step}]
    rect poly $f1 [expr {$outer_low - 0.165}] $f2 [expr {$low + 0.165}]
    rect poly $f1 [expr {$high - 0.165}] $f2 [expr {$outer_high + 0.165}]
    foreach ypad [list $outer_low $low $high $outer_high] {
        rect li $f1 [expr {$ypad - 0.085}] $f2 [expr {$ypad + 0.085}]
        foreach xf $fingers {
            rect pc [expr {$xf - 0.085}] [expr {$ypad - 0.085}] [expr {$xf + 0.085}] [expr {$ypad + 0.085}]
            if {$ypad < $y || $xf > $upper_left} {
                rect viali [expr {$xf - 0.085}] [expr {$ypad - 0.085}] [expr {$xf + 0.085}] [expr {$ypad + 0.085}]
            }
        }
    }
    set xg [expr {$x + 0.845}]
    rect metal1 $upper_left [expr {$high - 0.115}] [expr {$x + 0.93}] [expr {$outer_high + 0.115}]
    rect metal1 [expr {$nf == 1 ? $x - 0.145 : $x - 0.385}] [expr {$outer_low - 0.115}] [expr {$x + 0.93}] [expr {$low + 0.115}]
    rect metal1 [expr {$x + 0.76}] [expr {min($low, $ytrack)}] [expr {$x + 0.93}] [expr {max($high, $ytrack)}]
    rect metal1 [expr {$xg - 0.13}] [expr {$ytrack - 0.2}] [expr {$xg + 0.13}] [expr {$ytrack + 0.2}]
    via via1 $xg $ytrack 0.26
}

# mim placed with its bounding box from (x, y); turned half round, the bottom-plate strip is on
# its left and the top plate on its right. Returns the top plate's centre and the m3 plate.
proc mim {cell x y turn} {
    global geom
    lassign [dict get $geom($cell) bbox] bx1 by1 bx2 by2
    lassign [dict get $geom($cell) plate] px1 py1 px2 py2
    if {$turn} {
        set xc [expr {$x + $bx2}]
        set yc [expr {$y + $by2}]
        getcell $cell 180 child 0 0 parent [u $xc] [u $yc]
        set xp [expr {$xc - ($px1 + $px2) / 2.0}]
    } else {
        set xc [expr {$x - $bx1}]
        set yc [expr {$y - $by1}]
        getcell $cell child 0 0 parent [u $xc] [u $yc]
        set xp [expr {$xc + ($px1 + $px2) / 2.0}]
    }
    return [list $xp $yc [expr {$x + $bx2 - $bx1}] [expr {$y + $by2 - $by1}]]
}

# top plate dropped on m4 to its gate track, through a via stack on the track
proc drop {xp yfrom ytrack} {
    set reach [expr {$yfrom > $ytrack ? -0.3 : 0.3}]
    rect metal4 [expr {$xp - 0.5}] [expr {$ytrack + $reach}] [expr {$xp + 0.5}] $yfrom
    rect metal3 [expr {$xp - 0.3}] [expr {$ytrack - 0.3}] [expr {$xp + 0.3}] [expr {$ytrack + 0.3}]
    via via2 $xp $ytrack 0.28
    via via3 $xp $ytrack 0.32
}

# bottom plates of a mim row joined to the vss trunk on m4 from the first mim's strip
proc plate_link {cell x y} {
    global geom trunk vias
    lassign [dict get $geom($cell) bbox] bx1 by1 bx2 by2
    lassign [dict get $geom($cell) strip] sx1 sy1 sx2 sy2
    set xc [expr {$x + $bx2}]
    set yc [expr {$y + $by2}]
    rect metal4 [expr {$trunk(vss) - 0.25}] [expr {$yc - 0.5}] [expr {$xc - $sx1}] [expr {$yc + 0.5}]
    via via3 $trunk(vss) $yc 0.32
    lappend vias(vss) $yc
}

cellname create trim_dac
load trim_dac

# trunks on metal3, one a net, down the left side
set nets {vss vdd trim0 trim1 trim2 trim3 nb0 nb1 nb2 nb3 b0 b1 b2 b3 gfix gon0 gon1 gon2 gon3 goff0 goff1 goff2 goff3}
set i 0
foreach net $nets { set trunk($net) [expr {0.5 + 0.75 * $i}]; incr i }
set xstart [expr {$trunk(goff3) + 1.8}]

# metal1 only over the half of each diffusion that carries its via1 column: full strips put
# 80 fF between lna_out and casc, and that capacitive divider with ld made the output
# negative-resistance near 20 GHz
set on [device nfet_01v8 w 4 l 0.15 nf 2 topc 1 botc 1 viasrc -50 viadrn +50]
set off [device nfet_01v8 w 3.55 l 0.15 nf 2 topc 1 botc 1 viasrc +50 viadrn -50]
set halfunit [device nfet_01v8 w 4 l 0.15 nf 1 topc 1 botc 1 viasrc -50 viadrn +50]
set on_dummy [device nfet_01v8 w 4 l 0.15 nf 2 topc 1 botc 1]
set off_dummy [device nfet_01v8 w 3.55 l 0.15 nf 2 topc 1 botc 1]
set pn [device pfet_01v8 w 1 l 0.15 nf 1 topc 1 botc 0]
set nn [device nfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0]
set rg [device res_high_po_0p69 w 0.69 l 20]
set ptap {vss psd psc}
set ntap {vdd nsd nsc}

# gate resistors, a dummy at each end of the bank
set resistors [list [list $rg vss vss] [list $rg vdd gfix]]
for {set k 0} {$k < 4} {incr k} {
    lappend resistors [list $rg b$k gon$k] [list $rg nb$k goff$k]
}
lappend resistors [list $rg vss vss]
set ytop [bank 1.0 $resistors $ptap]

# inverter pairs of the four bits, from trim to nb and from nb to b
set nunits [list [list $nn {vss vss vss}]]
set punits [list [list $pn {vdd vdd vdd}]]
for {set k 0} {$k < 4} {incr k} {
    lappend nunits [list $nn "vss nb$k trim$k"] [list $nn "vss b$k nb$k"]
    lappend punits [list $pn "vdd nb$k trim$k"] [list $pn "vdd b$k nb$k"]
}
lappend nunits [list $nn {vss vss vss}]
lappend punits [list $pn {vdd vdd vdd}]
set outputs {nb0 nb1 nb2 nb3 b0 b1 b2 b3}
set inputs {trim0 trim1 trim2 trim3 nb0 nb1 nb2 nb3}
lassign [row $ytop $nunits [concat vss $outputs] $inputs $ptap] xend ytop
set nwell_bottom [expr {$ytop + 0.6}]
lassign [row $ytop $punits [concat vdd $outputs] $inputs $ntap] xend ytop
rect nwell [expr {$xstart - 1.5}] $nwell_bottom [expr {$xend + 0.5}] [expr {$ytop + 0.5}]

# cascode array: one row of 8 um units on lna_out, the fixed slice and the on side of every bit,
# and below it one row of 7.1 um units on vdd, the off side; a dummy at each end of both.
# Each bit is spread symmetrically about the centre, so its share holds under a gradient, and
# the one unit of bit 0 on lna_out is split into its two fingers either side of the centre.
set pitch 1.7
set strap_edge 0.5
set strap_outer 1.6
set pad_step 0.425
set x0 [expr {$xstart + 1.0}]
set upper [lrepeat 23 gfix]
foreach p {4 10 15 20} { lset upper $p gon3 }
foreach p {7 17} { lset upper $p gon2 }
lset upper 12 gon1
lset upper 1 half
set lower [lrepeat 9 {}]
foreach p {1 3 5 7} { lset lower $p goff3 }
foreach p {2 6} { lset lower $p goff2 }
lset lower 4 goff1
lset lower 0 goff0
set center 23

# levels from the off row's gate tracks up
lassign [dict get $geom($rg) head] hx1 hy1 hx2 hy2
set xperiph [expr {max($xend, $xstart + $hy2 - $hy1)}]
set coff_top $ytop
set ytb [expr {$coff_top + 1.8}]
foreach net {goff0 goff1 goff2 goff3} { set level($net) $ytb; set ytb [expr {$ytb + 0.5}] }
set ytap_low [expr {$level(goff0) - 0.7}]
# the off units' lower gate bars end 0.2 um clear of the goff3 via landings, where a narrower
# gap is a metal1 notch
set yb [expr {$level(goff3) + 0.6 + 2.415}]
set ya [expr {$yb + 5.75}]
set yt [expr {$ya + 3.0}]
foreach net {gfix gon3 gon2 gon1 gon0} { set level($net) $yt; set yt [expr {$yt + 0.5}] }
set ytap_high [expr {$level(gon0) + 0.6}]

for {set p -22} {$p <= 22} {incr p} {
    set x [expr {$x0 + ($center + $p) * $pitch}]
    set gate [lindex $upper [expr {abs($p)}]]
    if {$gate eq "half"} {
        unit $halfunit $x $ya out gon0 $level(gon0)
    } else {
        unit $on $x $ya out $gate $level($gate)
    }
}
foreach p {-23 23} { unit $on_dummy [expr {$x0 + ($center + $p) * $pitch}] $ya out vss $ytap_high }
for {set p -7} {$p <= 7} {incr p} {
    set gate [lindex $lower [expr {abs($p)}]]
    unit $off [expr {$x0 + ($center + $p) * $pitch}] $yb vdd $gate $level($gate)
}
foreach p {-8 8} { unit $off_dummy [expr {$x0 + ($center + $p) * $pitch}] $yb vdd vss $ytap_low }

# lna_out strap over the upper row, casc over the lower half of it and the upper half of the
# off row, vdd over the lower half of the off row; the lna_out and casc straps end 1.6 um from
# their row's centre line, clear of the gate pads
set xa1 [expr {$x0 + $pitch}]
set xa2 [expr {$x0 + 45 * $pitch}]
set xb1 [expr {$x0 + ($center - 7) * $pitch}]
set xb2 [expr {$x0 + ($center + 7) * $pitch}]
foreach layer {metal2 metal3} {
    rect $layer [expr {$xa1 - 0.61}] [expr {$ya + $strap_edge}] [expr {$xa2 + 0.61}] [expr {$ya + $strap_outer}]
}
for {set p -22} {$p < 22} {incr p} {
    set x [expr {$x0 + ($center + $p) * $pitch + 0.845}]
    rect via2 [expr {$x - 0.14}] [expr {$ya + $strap_edge + 0.05}] [expr {$x + 0.14}] [expr {$ya + $strap_outer - 0.05}]
}
label_port out metal3 [expr {$xa1 - 0.61}] [expr {$ya + $strap_edge}] [expr {$xa2 + 0.61}] [expr {$ya + $strap_outer}]
rect metal2 [expr {$xa1 - 0.61}] [expr {$ya - $strap_outer}] [expr {$xa2 + 0.61}] [expr {$ya - $strap_edge}]
rect metal2 [expr {$xb1 - 0.61}] [expr {$yb + $strap_edge}] [expr {$xb2 + 0.61}] [expr {$yb + $strap_outer}]
label_port casc metal2 [expr {$xb1 - 0.61}] [expr {$yb + $strap_edge}] [expr {$xb2 + 0.61}] [expr {$yb + $strap_outer}]

# the two casc straps joined by narrow bridges between the units, clear of their gate pads
for {set p -8} {$p < 8} {incr p} {
    set x [expr {$x0 + ($center + $p) * $pitch}]
    rect metal2 [expr {$x + 1.0}] [expr {$yb + $strap_outer - 0.3}] [expr {$x + 1.3}] [expr {$ya - $strap_outer + 0.3}]
}
rect metal2 [expr {$trunk(vdd) - 0.2}] [expr {$yb - 1.675}] [expr {$xb2 + 0.61}] [expr {$yb - $strap_edge}]
rect via2 [expr {$trunk(vdd) - 0.2}] [expr {$yb - 1.675}] [expr {$trunk(vdd) + 0.2}] [expr {$yb - $strap_edge}]
lappend vias(vdd) [expr {$yb - 1.675}] [expr {$yb - $strap_edge}]

# off-side mims beside the inverters and gate resistors, below the off row's tracks, in two rows
# with bits 3 and 2 above; bits 1 and 0 reach their tracks on m4 lanes through the gap between
# the rows and up past the right-hand side
set cap(3) [device cap_mim_m3_1 w 21.75 l 21.75]
set cap(2) [device cap_mim_m3_1 w 15.3 l 15.3]
set cap(1) [device cap_mim_m3_1 w 10.8 l 10.8]
set cap(0) [device cap_mim_m3_1 w 7.6 l 7.6]
set capfix [device cap_mim_m3_1 w 30 l 30]
set xoff [expr {$xperiph + 2.5}]
set x $xoff
foreach k {3 2} {
    lassign [dict get $geom($cap($k)) bbox] bx1 by1 bx2 by2
    set y [expr {$coff_top - ($by2 - $by1)}]
    lassign [mim $cap($k) $x $y 1] xp yc xr yr
    drop $xp $yc $level(goff$k)
    if {$k == 3} { plate_link $cap($k) $x $y; set ygap_top $y }
    set x [expr {$xr + 1.5}]
}
set xlane [expr {$x - 0.5}]
set ygap [expr {$ygap_top - 2.6}]
set x $xoff
foreach k {1 0} lane {1.9 0.7} far {0.0 1.3} {
    lassign [dict get $geom($cap($k)) bbox] bx1 by1 bx2 by2
    set y [expr {$ygap - ($by2 - $by1)}]
    lassign [mim $cap($k) $x $y 1] xp yc xr yr
    set yl [expr {$ygap + $lane}]
    set xl [expr {$xlane + $far}]
    rect metal4 [expr {$xp - 0.5}] $yc [expr {$xp + 0.5}] [expr {$yl + 0.25}]
    rect metal4 [expr {$xp - 0.5}] [expr {$yl - 0.25}] [expr {$xl + 0.5}] [expr {$yl + 0.25}]
    drop $xl [expr {$yl - 0.25}] $level(goff$k)
    set x [expr {$xr + 1.5}]
    set ybottom $y
}
set x [expr {$xlane + 2.3}]
rect metal3 $xoff [expr {$coff_top - 2.0}] [expr {$xlane - 1.0}] $coff_top
rect metal3 $xoff [expr {$ygap - 2.0}] [expr {$xr - 0.1}] $ygap
rect metal3 $xoff $ybottom [expr {$xoff + 2.0}] $coff_top

# gate tracks and the row taps
set xend_array [expr {$x0 + 46 * $pitch + 1.0}]
foreach net {goff0 goff1 goff2 goff3} { track $net 0 [expr {max($xend_array, $x)}] $level($net) }
foreach net {gfix gon3 gon2 gon1 gon0} { track $net 0 $xend_array $level($net) }
tap $ytap_low [expr {max($xend_array, $x)}] {*}$ptap
tap $ytap_high $xend_array {*}$ptap

# on-side mims above the upper row's tracks, bottoms aligned, with a gap at the middle for the
# fixed slice's drop
set ycon [expr {$ytap_high + 2.2}]
set x [expr {$x0 - 0.6}]
set first 1
foreach k {3 2 1 0} {
    lassign [mim $cap($k) $x $ycon 1] xp yc xr yr
    drop $xp $yc $level(gon$k)
    if {$first} { plate_link $cap($k) $x $ycon; set first 0 }
    set x [expr {$xr + ($k == 2 ? 5.0 : 1.5)}]
    if {$k == 2} { set xgap [expr {$xr + 2.5}] }
}
rect metal3 [expr {$x0 - 0.6}] $ycon [expr {$x - 1.5}] [expr {$ycon + 2.0}]

# fixed slice's two mims above, plates facing, joined over the gap and dropped to gfix
set ycfix [expr {$ycon + 23.6 + 2.0}]
lassign [dict get $geom($capfix) bbox] bx1 by1 bx2 by2
set xa [expr {$xgap - 1.0 - ($bx2 - $bx1)}]
lassign [mim $capfix $xa $ycfix 1] xpa yca xra
lassign [mim $capfix [expr {$xgap + 1.0}] $ycfix 0] xpb ycb xrb
plate_link $capfix $xa $ycfix
rect metal4 $xpa [expr {$yca - 0.5}] $xpb [expr {$yca + 0.5}]
drop $xgap $yca $level(gfix)
rect metal3 $xa $ycfix $xrb [expr {$ycfix + 2.0}]

# trunks, ports labelled at their tops
foreach net $nets {
    set ys [lsort -real $vias($net)]
    rect metal3 [expr {$trunk($net) - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$trunk($net) + 0.2}] [expr {[lindex $ys end] + 0.3}]
}
foreach net {gfix gon0 gon1 gon2 gon3 goff0 goff1 goff2 goff3} {
    set y [lindex [lsort -real $vias($net)] end]
    box values [u [expr {$trunk($net) - 0.2}]] [u [expr {$y - 0.3}]] [u [expr {$trunk($net) + 0.2}]] [u [expr {$y + 0.3}]]
    label $net FreeSans [u 0.3] 0 0 0 c metal3
}
foreach net {vdd vss trim0 trim1 trim2 trim3} {
    set ys [lsort -real $vias($net)]
    label_port $net metal3 [expr {$trunk($net) - 0.2}] [expr {[lindex $ys end] - 0.3}] [expr {$trunk($net) + 0.2}] [expr {[lindex $ys end] + 0.3}]
}

gds write $out/trim_dac.gds
quit -noprompt
